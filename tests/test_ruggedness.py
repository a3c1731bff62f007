from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ribe import measure, model, ruggedness, sweeps
from ribe.spectrum import CARRIER_HZ
from test_measure import run_module, uneven_time, write_table

PERIOD = 1 / CARRIER_HZ


def write_run(path, peak_p=3.2, peak_n=3.1, lowest=-0.3, load_ohm=100.0, amplitude=1.0, angle=0.3,
              cycles=400, seed=5):
    time = uneven_time(cycles, seed=seed)
    phase = 2 * np.pi * CARRIER_HZ * time
    level = np.ones_like(time)
    gate_p = 0.6 + 0.6 * np.clip(3 * np.sin(phase + 0.1), -1, 1)
    gate_n = 0.6 + 0.6 * np.clip(3 * np.sin(phase + np.pi + 0.1), -1, 1)
    columns = {
        "time": time,
        "rfout": amplitude * np.sin(phase),
        "iload": amplitude / load_ohm * np.sin(phase - angle),
        "drain_p": np.maximum(-peak_p * np.sin(phase), lowest),
        "drain_n": np.maximum(peak_n * np.sin(phase), lowest),
        "gate_p": gate_p,
        "gate_n": gate_n,
        "gate_p2": gate_p,
        "gate_n2": gate_n,
        "vbias": 0.4 * level,
        "vlocal_p": 1.3 * level,
        "vlocal_n": 1.3 * level,
        "vdd_src": 1.32 * level,
        "idd": 9e-3 * level,
        "vdrain_src": 0.9 * level,
        "idrain": 14e-3 * level,
    }
    return write_table(path, columns)


def write_made_run(runs, corner, status="0", **wave):
    dat, status_file = ruggedness.run_paths(runs, corner)
    dat.parent.mkdir(parents=True)
    write_run(dat, **wave)
    status_file.write_text(status + "\n")


# loads

@pytest.mark.parametrize("gamma, expected", [
    (0, 50), (1 / 3, 100), (-1 / 3, 25), (0.5, 150), (0.5j, 30 + 40j), (-0.5j, 30 - 40j),
])
def test_reflection_to_impedance(gamma, expected):
    assert ruggedness.impedance(gamma) == pytest.approx(expected)


def test_impedance_returns_its_reflection():
    for magnitude in (0.1, 1 / 3, 0.5, 0.9):
        for degrees in range(0, 360, 45):
            gamma = ruggedness.reflection(magnitude, degrees)
            z = ruggedness.impedance(gamma)
            assert (z - 50) / (z + 50) == pytest.approx(gamma)


def test_full_reflection_has_no_impedance():
    with pytest.raises(ValueError, match="magnitude"):
        ruggedness.impedance(-1)


@pytest.mark.parametrize("degrees", [0, 45, 135, 315])
def test_line_of_the_deck_turns_harmonics_by_their_order(degrees):
    # the deck's line: a delay of (360 - degrees) / (720 f0) seen twice, round trip
    delay = (360 - degrees) / (720 * CARRIER_HZ)
    order = np.arange(1, 8)
    through_line = (1 / 3) * np.exp(-2j * np.pi * order * CARRIER_HZ * 2 * delay)
    assert ruggedness.line_reflections(1 / 3, degrees)(order) == pytest.approx(through_line)
    assert ruggedness.line_reflections(1 / 3, degrees)(np.array([1]))[0] == pytest.approx(
        ruggedness.reflection(1 / 3, degrees))


def test_configuration_holds_every_phase_at_both_magnitudes():
    loads = ruggedness.corners()
    for prefix, magnitude in (("vswr2_", 1 / 3), ("vswr3_", 0.5)):
        chosen = {name: load for name, load in loads.items() if name.startswith(prefix)}
        assert sorted(load["gamma_deg"] for load in chosen.values()) == list(range(0, 360, 45))
        for name, load in chosen.items():
            assert name == f"{prefix}{load['gamma_deg']:03.0f}"
            assert load["gamma_mag"] == pytest.approx(magnitude, abs=1e-5)
            assert load["vdrain_v"] == 0.90


# one run

def test_figures_of_a_run(tmp_path):
    figures = ruggedness.measure_run(write_run(tmp_path / "run.dat", angle=0.3))
    assert list(figures) == list(ruggedness.FIGURES)

    # power into the load is the mean of v times i, not v^2 over 50 ohm
    expected_mw = 1e3 * np.cos(0.3) / (2 * 100.0)
    assert 10 ** (figures["pout_dbm"] / 10) == pytest.approx(expected_mw, rel=1e-3)
    assert figures["carrier_dbm"] == pytest.approx(figures["pout_dbm"], abs=0.01)

    assert figures["peak_p_v"] == pytest.approx(3.2, rel=1e-3)
    assert figures["peak_n_v"] == pytest.approx(3.1, rel=1e-3)
    assert figures["vds_peak_v"] == figures["peak_p_v"]
    assert figures["lowest_p_v"] == pytest.approx(-0.3)
    assert figures["lowest_n_v"] == pytest.approx(-0.3)
    assert figures["idrain_ma"] == pytest.approx(14.0)
    assert figures["idd_ma"] == pytest.approx(9.0)
    assert ruggedness.settled(figures)


def test_load_that_gives_power_back_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="not positive"):
        ruggedness.measure_run(write_run(tmp_path / "run.dat", angle=2.0))


def test_run_without_the_load_current_is_refused(tmp_path):
    path = write_run(tmp_path / "run.dat")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("iload", "iprobe")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="missing column iload"):
        ruggedness.measure_run(path)


def test_measure_command_prints_every_figure(tmp_path):
    write_run(tmp_path / "ruggedness.dat")
    result = run_module("measure", folder=tmp_path, module="ribe.ruggedness")
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == list(ruggedness.FIGURES)


# collecting

def test_collected_row_carries_its_load(tmp_path):
    write_made_run(tmp_path, "vswr2_090")
    load = ruggedness.corners()["vswr2_090"]
    row = ruggedness.read_run(tmp_path, "vswr2_090", load)
    assert row["status"] == "ok" and row["settled"] == "yes"
    assert complex(row["load_real_ohm"], row["load_imag_ohm"]) == pytest.approx(
        ruggedness.impedance(ruggedness.reflection(1 / 3, 90)), rel=1e-5)
    assert row["vds_peak_v"] == pytest.approx(3.2, rel=1e-3)


def test_missing_and_failed_runs_are_rows_with_reasons(tmp_path):
    load = ruggedness.corners()["vswr2_000"]
    row = ruggedness.read_run(tmp_path, "vswr2_000", load)
    assert row["status"] == "failed" and row["reason"] == "the run was not made"

    write_made_run(tmp_path, "vswr2_000", status="1")
    row = ruggedness.read_run(tmp_path, "vswr2_000", load)
    assert row["status"] == "failed" and "exited 1" in row["reason"]

    ruggedness.run_paths(tmp_path, "vswr2_000")[0].write_text("time rfout\n")
    row = ruggedness.read_run(tmp_path, "vswr2_000", load)
    assert row["status"] == "failed" and "no rows" in row["reason"]


def test_run_still_moving_is_not_settled(tmp_path):
    dat, status_file = ruggedness.run_paths(tmp_path, "vswr2_045")
    dat.parent.mkdir(parents=True)
    write_run(dat)
    table = measure.read_wrdata(dat)
    growing = 1 + 0.2 * table["time"] / table["time"][-1]
    table["drain_p"] = table["drain_p"] * growing
    write_table(dat, table)
    status_file.write_text("0\n")
    row = ruggedness.read_run(tmp_path, "vswr2_045", ruggedness.corners()["vswr2_045"])
    assert row["settled"] == "no" and row["status"] == "failed"


def test_worst_phases_by_drain_peak(tmp_path):
    for degrees, peak in ((0, 3.0), (45, 3.5), (90, 3.6), (135, 3.3)):
        write_made_run(tmp_path, f"vswr2_{degrees:03d}", peak_p=peak, peak_n=peak - 0.1, seed=degrees)
    write_made_run(tmp_path, "vswr2_180", status="1", peak_p=4.0)
    (ruggedness.run_paths(tmp_path, "vswr2_225")[1]).write_text("1\n")
    # a failed run's figures still count, a run with no figures does not
    assert ruggedness.worst(tmp_path) == [180, 90]

    result = run_module("worst", str(tmp_path), module="ribe.ruggedness")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["vswr3_180", "vswr3_090"]


def test_worst_without_runs_fails(tmp_path):
    result = run_module("worst", str(tmp_path), module="ribe.ruggedness")
    assert result.returncode == 1 and "measured" in result.stderr


def test_table_reads_back(tmp_path):
    rows = [{"corner": "vswr2_000", "gamma_mag": 1 / 3, "gamma_deg": 0.0, "vds_peak_v": 3.25,
             "settled": "yes", "status": "ok", "ignored": 1}]
    path = tmp_path / "table.csv"
    ruggedness.write_table(path, rows, ["generated by a test"])
    assert path.read_text().startswith("# generated by a test\n")
    read = sweeps.read_csv(path)
    assert read[0]["corner"] == "vswr2_000" and float(read[0]["vds_peak_v"]) == 3.25
    assert "ignored" not in read[0]


def test_worst_names_the_corners_of_another_prefix(tmp_path):
    for degrees, peak in ((0, 3.3), (45, 3.6), (90, 3.5)):
        write_made_run(tmp_path, f"vswr2_{degrees:03d}", peak_p=peak, peak_n=peak - 0.1, seed=degrees)
    result = run_module("worst", str(tmp_path), "drain085_", "1", module="ribe.ruggedness")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["drain085_045"]

    result = run_module("worst", str(tmp_path), "vswr5_", "1", module="ribe.ruggedness")
    assert result.returncode == 1 and "no corner vswr5_045" in result.stderr
    result = run_module("worst", str(tmp_path), "drain085_", "none", module="ribe.ruggedness")
    assert result.returncode == 2


def supply_rows(supply, peaks):
    return [{"gamma_mag": 0.333333, "gamma_deg": float(degrees), "vdrain_v": supply, "vds_peak_v": peak}
            for degrees, peak in peaks.items()]


def test_highest_safe_supply():
    eight = dict(zip(range(0, 360, 45), (3.30, 3.39, 3.38, 3.29, 3.0, 2.7, 2.8, 3.1)))
    rows = supply_rows(0.84, eight) + supply_rows(0.85, {45: 3.42}) + supply_rows(0.90, {90: 3.62, 45: 3.64})
    lines = ruggedness.supply_summary(rows)
    assert lines[0] == ("VSWR 2:1 at 0.84 V: highest drain peak 3.390 V at 45 degrees over 8 of 8 phases, "
                        "under 3.4 V")
    assert lines[1].endswith("3.420 V at 45 degrees over 1 of 8 phases, over 3.4 V")
    assert lines[2].startswith("VSWR 2:1 at 0.9 V: highest drain peak 3.640 V at 45 degrees")
    assert lines[-1] == "highest drain supply run with every phase under 3.4 V: 0.84 V"

    # the highest peak is taken in either order, and VSWR 3:1 rows stay out
    reordered = supply_rows(0.84, dict(reversed(list(eight.items()))))
    reordered.append({"gamma_mag": 0.5, "gamma_deg": 45.0, "vdrain_v": 0.84, "vds_peak_v": 3.9})
    assert ruggedness.supply_summary(reordered)[0] == lines[0]


def test_supply_with_a_phase_missing_or_over_is_not_safe():
    seven = dict(zip(range(0, 315, 45), (3.30, 3.39, 3.38, 3.29, 3.0, 2.7, 2.8)))
    assert ruggedness.supply_summary(supply_rows(0.84, seven))[-1] == "no drain supply run holds every phase under 3.4 V"
    over = {**seven, 315: 3.41}
    assert ruggedness.supply_summary(supply_rows(0.84, over))[-1] == "no drain supply run holds every phase under 3.4 V"
    assert ruggedness.supply_summary([])[-1] == "no drain supply run holds every phase under 3.4 V"


def test_run_between_the_phases_counts_against_its_supply():
    eight = dict(zip(range(0, 360, 45), (3.30, 3.39, 3.38, 3.29, 3.0, 2.7, 2.8, 3.1)))
    lower = {degrees: peak - 0.04 for degrees, peak in eight.items()}
    rows = supply_rows(0.84, {**eight, 60: 3.402}) + supply_rows(0.83, {**lower, 60: 3.36, 70: 3.35})
    lines = ruggedness.supply_summary(rows)
    assert lines[0] == ("VSWR 2:1 at 0.83 V: highest drain peak 3.360 V at 60 degrees over 8 of 8 phases "
                        "and 2 between them, under 3.4 V")
    assert lines[1] == ("VSWR 2:1 at 0.84 V: highest drain peak 3.402 V at 60 degrees over 8 of 8 phases "
                        "and 1 between them, over 3.4 V")
    assert lines[-1] == "highest drain supply run with every phase under 3.4 V: 0.83 V"

    # a run between the phases does not stand in for a missing one
    seven = {degrees: peak for degrees, peak in lower.items() if degrees != 315}
    assert ruggedness.supply_summary(supply_rows(0.83, {**seven, 60: 3.36}))[-1] == (
        "no drain supply run holds every phase under 3.4 V")


def test_drawn_cells_come_from_the_included_configuration():
    assert ruggedness.drawn_cells() == ["ribe_core", "ribe_bias", "ribe_predrive"]


# the model

def fake_solve(calls):
    """model.solve of parameter format 2: the drain peak rises towards 60 degrees, and leaves the
    capacitance sweep there while the harmonics follow the line."""
    def solve(params, vdrain_v=None, rail_v=None, frequency_hz=None, gamma=0j, local_rail_v=None,
              reflections=None, mode="high"):
        calls.append((gamma, reflections is not None))
        degrees = np.degrees(np.angle(gamma)) % 360
        peak = 3.0 + vdrain_v * abs(gamma) * np.cos(np.radians(degrees - 60))
        outside = "drain reaches 4.1 V, above the drain capacitance sweep (3.9 V)"
        return SimpleNamespace(pout_dbm=6.0 - abs(gamma), vds_peak_v=peak, drain_min_v=-0.2,
                               out_of_table=outside if reflections is not None and abs(degrees - 60) < 1 else "")
    return solve


def test_model_figures_carry_where_the_model_leaves_a_table(monkeypatch):
    calls = []
    monkeypatch.setattr(model, "solve", fake_solve(calls))
    row = {"corner": "vswr2_060", "gamma_mag": 1 / 3, "gamma_deg": 60.0, "vdrain_v": 0.9, "carrier_dbm": 5.5,
           "vds_peak_v": 3.2, "status": "ok"}
    ruggedness.add_model(row, None)
    assert [line for _, line in calls] == [True, False]
    assert row["model_carrier_dbm"] == pytest.approx(6.0 - 1 / 3)
    assert row["model_vds_peak_v"] == pytest.approx(3.3)
    assert row["model_error_db"] == pytest.approx(0.5 - 1 / 3)
    assert row["model_out_of_table"].startswith("drain reaches 4.1 V")
    assert row["status"] == "ok"
    assert "model_out_of_table" in ruggedness.CSV_FIELDS


def test_model_phase_sweep_and_map_flag_the_tables(monkeypatch):
    calls = []
    monkeypatch.setattr(model, "solve", fake_solve(calls))
    peak, degrees, outside = ruggedness.model_phase_sweep(None)
    assert (peak, degrees) == (pytest.approx(3.3), 60.0)
    assert outside.startswith("drain reaches 4.1 V")

    grid, peaks, flagged = ruggedness.model_peak_map(None, steps=3)
    assert grid.shape == peaks.shape == flagged.shape
    assert np.angle(grid[1:][flagged[1:]], deg=True) == pytest.approx([60.0, 60.0])


def test_failed_model_point_is_named_in_the_reason(monkeypatch):
    def solve(params, **point):
        raise model.ModelError("the drain waveform did not converge at vdrain 0.9 V")

    monkeypatch.setattr(model, "solve", solve)
    row = {"corner": "vswr2_000", "gamma_mag": 1 / 3, "gamma_deg": 0.0, "vdrain_v": 0.9, "status": "ok"}
    ruggedness.add_model(row, None)
    assert row["status"] == "failed" and row["reason"] == "model: the drain waveform did not converge at vdrain 0.9 V"
