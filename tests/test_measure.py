import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ribe import measure, spectrum
from ribe.spectrum import CARRIER_HZ

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PERIOD = 1 / CARRIER_HZ

HIGH_FIGURES = [
    "pout_dbm", "pdrain_mw", "pvdd_mw", "rail_discharge_mw", "pdc_mw", "eff_pct", "pin_mw", "pae_pct",
    "drain_eff_pct",
    "vds_peak_v", "zvs_pct", "zvs_segment", "gate_swing_v", "settle_db", "h2_dbc", "h3_dbc",
    "rfout_dc_mv", "drain_min_v", "bias_cross_v", "gate_high_v", "gate_overdrive_v", "tail_sideband_dbc",
]
LOW_FIGURES = [
    "pout_dbm", "pdrain_mw", "pvdd_mw", "rail_discharge_mw", "pdc_mw", "eff_pct", "pin_mw", "pae_pct",
    "zvs_pct", "zvs_segment", "gate_swing_v", "settle_db",
]
QUIET_FIGURES = [
    "max_line_dbm", "max_drain_line_dbm", "idle_ma", "idle_drain_ma", "idle_vdd_mw", "idle_drain_mw",
]


def uneven_time(cycles, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4, 1.6, int(1.2 * cycles * 100) + 100) * PERIOD / 100
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[: np.searchsorted(time, cycles * PERIOD) + 1]


def write_table(path, columns):
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.8e", header=" ".join(columns), comments="")
    return path


def gate_wave(phase, delay, swing=1.2):
    return 0.6 + swing / 2 * np.clip(3 * np.sin(phase - delay), -1, 1)


def drain_wave(phase, peak, floor):
    # half-sine while the switch is off, held at -floor * peak while it is on
    return peak * np.maximum(-np.sin(phase), -floor)


def write_high(path, delay_p=-0.1, delay_n=-0.05, peak_p=2.6, peak_n=2.4, floor=0.0, cycles=400,
               swing_p=1.2, swing_n=1.2, rfout=None, gates=None, delay_p2=None, delay_n2=None, supply=None):
    # segment 2 turns on with segment 1 unless told otherwise
    time = uneven_time(cycles)
    phase = 2 * np.pi * CARRIER_HZ * time
    level = np.ones_like(time)

    columns = {
        "time": time,
        "rfout": 0.6 * np.sin(phase + 0.4) if rfout is None else rfout(time),
        "drain_p": drain_wave(phase, peak_p, floor),
        "drain_n": drain_wave(phase + np.pi, peak_n, floor),
        "gate_p": gate_wave(phase, delay_p, swing_p),
        "gate_n": gate_wave(phase + np.pi, delay_n, swing_n),
        "vbias": 0.4 * level,
        "vdd_src": 1.2 * level,
        "idd": 2e-3 * level,
        "vdrain_src": 0.85 * level,
        "idrain": 10e-3 * level,
        "gate_p2": gate_wave(phase, delay_p if delay_p2 is None else delay_p2, swing_p),
        "gate_n2": gate_wave(phase + np.pi, delay_n if delay_n2 is None else delay_n2, swing_n),
        "vlocal_p": 1.19 * level,
        "vlocal_n": 1.19 * level,
        **input_columns(phase),
    }
    columns.update(supply(time) if supply else {})
    columns.update(gates(time) if gates else {})
    return write_table(path, columns)


def input_columns(phase, conductance_p=0.01, conductance_n=0.004):
    # square carriers 0 to 1.2 V into resistive pins: 7.2 mW and 2.88 mW
    square_p = np.where(np.sin(phase) > 0, 1.2, 0.0)
    square_n = np.where(np.sin(phase) > 0, 0.0, 1.2)
    return {
        "inp": square_p, "iinp": conductance_p * square_p,
        "inn": square_n, "iinn": conductance_n * square_n,
    }


def carrier_with_envelope(envelope):
    # envelope is the amplitude against the carrier cycle count
    def rfout(time):
        cycle = time / PERIOD
        return envelope(cycle) * np.sin(2 * np.pi * cycle + 0.4)
    return rfout


def write_quiet(path, idd=None, idrain=None, cycles=400, drain=0.85):
    time = uneven_time(cycles, seed=11)
    phase = 2 * np.pi * CARRIER_HZ * time
    level = np.ones_like(time)

    # kicked drains ring down at the carrier from 25 ns
    kicked = time > 25e-9
    ring = np.where(kicked, np.exp(-(time - 25e-9) / 2e-9), 0.0)

    columns = {
        "time": time,
        "rfout": 1e-6 * ring * np.sin(phase),
        "drain_p": drain + 0.02 * ring * np.sin(phase),
        "drain_n": drain - 0.01 * ring * np.sin(phase),
        "vdd_src": 1.2 * level,
        "idd": 1.5e-3 * level if idd is None else idd(time),
        "vdrain_src": drain * level,
        "idrain": 0.2e-3 * level if idrain is None else idrain(time),
    }
    return write_table(path, columns)


def run_module(*arguments, folder=None, module="ribe.measure"):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", module, *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )


def test_high_figures(tmp_path):
    figures = measure.measure("high", write_high(tmp_path / "high.dat"))

    # 0.6 V peak into 50 ohm is 3.6 mW
    assert figures["pout_dbm"] == pytest.approx(10 * np.log10(3.6), abs=0.05)
    assert figures["pdrain_mw"] == pytest.approx(8.5, rel=1e-6)
    assert figures["pvdd_mw"] == pytest.approx(2.4, rel=1e-6)
    assert figures["pdc_mw"] == pytest.approx(10.9, rel=1e-6)
    assert figures["eff_pct"] == pytest.approx(100 * 3.6 / 10.9, rel=0.01)
    assert figures["drain_eff_pct"] == pytest.approx(100 * 3.6 / 8.5, rel=0.01)
    assert figures["vds_peak_v"] == pytest.approx(2.6, rel=0.005)
    assert figures["zvs_pct"] == pytest.approx(100 * np.sin(0.1), abs=0.3)
    assert figures["gate_high_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["gate_overdrive_v"] == pytest.approx(0.8, abs=1e-3)
    assert abs(figures["rfout_dc_mv"]) < 1.0
    # each pin is high half the time: 0.5 * 1.2^2 * (10 mS + 4 mS)
    assert figures["pin_mw"] == pytest.approx(10.08, rel=0.01)
    assert figures["pae_pct"] == pytest.approx(100 * (3.6 - 10.08) / 10.9, rel=0.01)


def test_input_power_counts_both_pins(tmp_path):
    path = write_high(tmp_path / "high.dat")
    table = measure.read_wrdata(path)
    table["iinn"] = np.zeros_like(table["iinn"])
    write_table(path, table)
    assert measure.measure("high", path)["pin_mw"] == pytest.approx(7.2, rel=0.01)

    # current drawn out of the pin gives negative power, never folded to positive
    table["iinp"] = -table["iinp"]
    write_table(path, table)
    assert measure.measure("high", path)["pin_mw"] == pytest.approx(-7.2, rel=0.01)


@pytest.mark.parametrize("delay_p, delay_n", [(-0.2, -0.05), (-0.05, -0.2)])
def test_worse_side_is_reported(tmp_path, delay_p, delay_n):
    path = write_high(tmp_path / "high.dat", delay_p=delay_p, delay_n=delay_n, peak_p=2.5, peak_n=2.5)
    assert measure.measure("high", path)["zvs_pct"] == pytest.approx(100 * np.sin(0.2), abs=0.3)


def test_drain_below_ground_reads_positive(tmp_path):
    # late turn-on while the drain rings down to -0.3 of its peak
    path = write_high(tmp_path / "high.dat", delay_p=0.15, delay_n=0.05, floor=0.3)
    assert measure.measure("high", path)["zvs_pct"] == pytest.approx(100 * np.sin(0.15), abs=0.3)


def test_idle_gate_is_refused(tmp_path):
    path = write_high(tmp_path / "high.dat")
    table = np.loadtxt(path, skiprows=1)
    table[:, 5] = 0.4
    header = path.read_text().split("\n", 1)[0]
    np.savetxt(path, table, fmt="%.8e", header=header, comments="")

    with pytest.raises(measure.MeasureError, match="not switching"):
        measure.measure("high", path)


def test_gate_swing(tmp_path):
    figures = measure.measure("high", write_high(tmp_path / "high.dat"))
    assert figures["gate_swing_v"] == pytest.approx(1.2, abs=0.01)


@pytest.mark.parametrize("swing_p, swing_n", [(1.0, 0.8), (0.8, 1.0)])
def test_smaller_gate_swing_is_reported(tmp_path, swing_p, swing_n):
    path = write_high(tmp_path / "high.dat", swing_p=swing_p, swing_n=swing_n)
    for bench in ("high", "low"):
        assert measure.measure(bench, path)["gate_swing_v"] == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("side", ["gate_p", "gate_n"])
def test_rippling_gate_is_refused(tmp_path, side):
    # driver stopped: the gate rides at its bias with 0.15 V of drain coupling,
    # and still crosses its own middle once a cycle
    def ripple(time):
        return {side: 0.4 + 0.075 * np.sin(2 * np.pi * CARRIER_HZ * time + 1.0)}

    path = write_high(tmp_path / "high.dat", gates=ripple)
    for bench in ("high", "low"):
        with pytest.raises(measure.MeasureError, match=rf"{side} swings 0\.15\d* V"):
            measure.measure(bench, path)


def test_swing_is_median_over_cycles(tmp_path):
    # a few cycles of a large glitch do not lift a rippling gate above the limit
    def ripple(time):
        cycle = time / PERIOD
        glitch = np.where((cycle > 200) & (cycle < 210), 1.0, 0.0)
        return {"gate_p": 0.4 + 0.075 * np.sin(2 * np.pi * cycle) + glitch * np.sin(np.pi * (cycle - 200))}

    with pytest.raises(measure.MeasureError, match="swings"):
        measure.measure("high", write_high(tmp_path / "high.dat", gates=ripple))


def test_steady_carrier_settles(tmp_path):
    def rfout(time):
        phase = 2 * np.pi * CARRIER_HZ * time
        return 0.15 + 0.6 * np.sin(phase + 0.4) + 0.1 * np.sin(2 * phase)

    for bench in ("high", "low"):
        assert measure.measure(bench, write_high(tmp_path / "high.dat", rfout=rfout))["settle_db"] < 0.01


@pytest.mark.parametrize("before, after", [(0.6, 0.66), (0.66, 0.6)])
def test_settle_of_a_step(tmp_path, before, after):
    envelope = carrier_with_envelope(lambda cycle: np.where(cycle < 200, before, after))
    path = write_high(tmp_path / "high.dat", rfout=envelope)

    # 10% apart, so 0.828 dB either way
    for bench in ("high", "low"):
        assert measure.measure(bench, path)["settle_db"] == pytest.approx(20 * np.log10(1.1), abs=0.01)


@pytest.mark.parametrize("start, end", [(0.5, 0.6), (0.6, 0.5)])
def test_settle_of_a_ramp(tmp_path, start, end):
    def amplitude(cycle):
        return start + (end - start) * (cycle - 80) / 320

    path = write_high(tmp_path / "high.dat", rfout=carrier_with_envelope(amplitude))

    # each window reads the amplitude at its centre, cycles 100 and 380
    expected = abs(20 * np.log10(amplitude(380) / amplitude(100)))
    assert measure.measure("high", path)["settle_db"] == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(1.385, abs=0.001)


def test_settle_needs_cycle_400(tmp_path):
    path = write_high(tmp_path / "high.dat", cycles=399.5)
    with pytest.raises(measure.MeasureError, match="run ends"):
        measure.measure("high", path)


def test_low_figures(tmp_path):
    figures = measure.measure("low", write_high(tmp_path / "low.dat"))

    assert list(figures) == LOW_FIGURES
    assert figures["pout_dbm"] == pytest.approx(10 * np.log10(3.6), abs=0.05)
    assert figures["zvs_pct"] == pytest.approx(100 * np.sin(0.1), abs=0.3)


def test_quiet_figures(tmp_path):
    figures = measure.measure("quiet", write_quiet(tmp_path / "quiet.dat"))

    assert list(figures) == QUIET_FIGURES
    assert figures["idle_ma"] == pytest.approx(1.5, rel=1e-6)
    assert figures["idle_drain_ma"] == pytest.approx(0.2, rel=1e-6)
    assert figures["idle_vdd_mw"] == pytest.approx(1.8, rel=1e-6)
    assert figures["idle_drain_mw"] == pytest.approx(0.17, rel=1e-6)
    assert figures["max_line_dbm"] < -150
    assert figures["max_drain_line_dbm"] < -60


@pytest.mark.parametrize("column", ["idd", "idrain"])
@pytest.mark.parametrize("sign", [1, -1])
def test_quiet_still_settling_is_refused(tmp_path, column, sign):
    # a rail that still charges with an 18 ns time constant through the window
    def current(time):
        return 1.5e-3 * (1 + sign * 0.5 * np.exp(-time / 18e-9))

    path = write_quiet(tmp_path / "quiet.dat", **{column: current})
    with pytest.raises(measure.MeasureError, match=f"{column} averages .* not at rest"):
        measure.measure("quiet", path)


def test_quiet_tolerance(tmp_path):
    # first and last tenths sit 0.72 of the drift apart: 1.4% and 0.43 uA pass, 2.9% does not
    def drift(share, level=1.5e-3):
        return lambda time: level * (1 + share * (1 - time / (400 * PERIOD)))

    measure.measure("quiet", write_quiet(tmp_path / "quiet.dat", idd=drift(0.02)))
    measure.measure("quiet", write_quiet(tmp_path / "quiet.dat", idrain=drift(6.0, level=0.1e-6)))

    with pytest.raises(measure.MeasureError, match="not at rest"):
        measure.measure("quiet", write_quiet(tmp_path / "quiet.dat", idd=drift(0.04)))


def test_quiet_command_prints_figures(tmp_path):
    write_quiet(tmp_path / "quiet.dat")
    result = run_module("quiet", folder=tmp_path)

    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == QUIET_FIGURES


def test_quiet_without_drain_supply_fails(tmp_path):
    result = run_module("quiet", str(CASES / "quiet_missing_column.dat"))

    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "missing column vdrain_src" in result.stderr


def test_quiet_low_record_is_read(tmp_path):
    write_quiet(tmp_path / "quiet_low.dat", idrain=lambda time: 50e-6 * np.ones_like(time), drain=0.3)
    result = run_module("quiet_low", folder=tmp_path)
    assert result.returncode == 0, result.stderr

    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == QUIET_FIGURES
    # 50 uA from the 0.30 V low-range drain supply
    assert float(figures["idle_drain_mw"]) == pytest.approx(0.015, rel=1e-5)
    assert float(figures["idle_vdd_mw"]) == pytest.approx(1.8, rel=1e-5)


def test_command_prints_figures(tmp_path):
    write_high(tmp_path / "high.dat")
    result = run_module("high", folder=tmp_path)

    assert result.returncode == 0, result.stderr
    names = []
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        float(value)
        names.append(name)
    assert names == HIGH_FIGURES


@pytest.mark.parametrize("case, reason", [
    ("missing", "cannot read"),
    ("empty", "empty"),
    ("garbled", "does not parse"),
    ("missing_column", "idrain"),
    ("short", "run ends"),
])
def test_bad_file_fails_quietly(tmp_path, case, reason):
    if case == "missing":
        path = tmp_path / "high.dat"
    elif case == "short":
        path = write_high(tmp_path / "high.dat", cycles=360)
    else:
        path = CASES / f"{case}.dat"
    result = run_module("high", str(path))

    assert result.returncode != 0
    assert "=" not in result.stdout
    assert reason in result.stderr


def test_non_finite_value_is_refused(tmp_path):
    path = tmp_path / "high.dat"
    lines = CASES.joinpath("missing_column.dat").read_text().splitlines()
    lines[0] += " idrain"
    lines[1:] = [line + " 1.0e-02" for line in lines[1:]]
    lines[2] = lines[2].replace("1.2000000e-01", "nan", 1)
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.measure("high", path)


# the gate rises through vbias (0.4 V) where 3 sin(phase - delay) = -1/3
BIAS_PHASE = np.arcsin(1 / 9)


@pytest.mark.parametrize("delay_p, delay_n", [(-0.1, -0.3), (-0.3, -0.1)])
def test_drain_at_bias_crossing_worse_side(tmp_path, delay_p, delay_n):
    path = write_high(tmp_path / "high.dat", delay_p=delay_p, delay_n=delay_n, peak_p=2.5, peak_n=2.5)
    figures = measure.measure("high", path)
    expected = 2.5 * np.sin(0.3 + BIAS_PHASE)
    assert figures["bias_cross_v"] == pytest.approx(expected, abs=0.01)
    # the drain falls monotonically up to the crossing, so its lowest point is there
    assert figures["drain_min_v"] == pytest.approx(expected, abs=0.01)


def test_drain_minimum_before_late_turn_on(tmp_path):
    # the drain reaches its -0.3 floor before the gate crosses vbias
    path = write_high(tmp_path / "high.dat", delay_p=0.8, delay_n=0.8, peak_p=2.5, peak_n=2.5, floor=0.3)
    figures = measure.measure("high", path)
    assert figures["drain_min_v"] == pytest.approx(-0.75, abs=0.01)
    assert figures["bias_cross_v"] == pytest.approx(-0.75, abs=0.01)


def test_stopped_gate_leaves_out_switching_figures(tmp_path):
    write_high(tmp_path / "high.dat", gates=lambda time: {"gate_p": np.full_like(time, 0.4)})

    result = run_module("high", str(tmp_path / "high.dat"))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert "pout_dbm" in names and "settle_db" in names
    for name in ("zvs_pct", "zvs_segment", "drain_min_v", "bias_cross_v"):
        assert name not in names
        assert f"left out {name}" in result.stderr


# segment groups
@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("late, expected_segment", [("segment 2", 2), ("segment 1", 1)])
def test_later_segment_sets_zvs(tmp_path, side, late, expected_segment):
    # turn-on 0.25 rad after the drain reached ground reads sin(0.25) of the peak, 0.05 rad reads sin(0.05)
    delays = {"delay_p": 0.05, "delay_n": 0.05, "delay_p2": 0.05, "delay_n2": 0.05}
    delays[f"delay_{side}" + ("2" if late == "segment 2" else "")] = 0.25
    path = write_high(tmp_path / "high.dat", peak_p=2.5, peak_n=2.5, floor=0.3, **delays)

    for bench in ("high", "low"):
        figures = measure.measure(bench, path)
        assert figures["zvs_pct"] == pytest.approx(100 * np.sin(0.25), abs=0.3)
        assert figures["zvs_segment"] == expected_segment


def test_zvs_is_mean_of_magnitudes(tmp_path):
    # gate_p turns on 0.2 rad early and 0.2 rad late in turn, so the drain reads
    # +sin(0.2) and -sin(0.2) of its peak and the signed mean is near zero
    def alternating(time):
        phase = 2 * np.pi * CARRIER_HZ * time
        # cycles counted from the gate's flat top, so the delay changes where the gate is clipped
        cycle = np.floor((phase - np.pi / 2) / (2 * np.pi))
        delay = np.where(cycle % 2 == 0, -0.2, 0.2)
        return {"gate_p": gate_wave(phase, delay)}

    path = write_high(tmp_path / "high.dat", delay_p=0.05, delay_n=0.05, peak_p=2.5, peak_n=2.5,
                      floor=0.3, gates=alternating)
    figures = measure.measure("high", path)
    assert figures["zvs_pct"] == pytest.approx(100 * np.sin(0.2), abs=0.3)
    assert figures["zvs_segment"] == 1


@pytest.mark.parametrize("side", ["gate_p2", "gate_n2"])
def test_stopped_segment_2(tmp_path, side):
    # The rippling gate crosses its middle at phase -1, where the drain is at
    # 0.84 of its peak, so reading it would give 84%.
    def ripple(time):
        return {side: 0.4 + 0.075 * np.sin(2 * np.pi * CARRIER_HZ * time + 1.0)}

    # the other side's segment 2 turns on exactly at the drain's minimum and reads 0
    path = write_high(tmp_path / "high.dat", delay_p=-0.1, delay_n=-0.05, delay_p2=0.0, delay_n2=0.0,
                      peak_p=2.5, peak_n=2.5, gates=ripple)

    # low range: segments 2 to 4 are off, and segment 1 alone sets the figure
    figures = measure.measure("low", path)
    assert figures["zvs_pct"] == pytest.approx(100 * np.sin(0.1), abs=0.3)
    assert figures["zvs_segment"] == 1

    # high range: every segment must switch
    figures, refused = measure.read_figures("high", path)
    assert "zvs_pct" not in figures and "zvs_segment" not in figures
    assert any(f"{side} swings 0.15" in reason for reason in refused)


def test_low_range_needs_segment_1(tmp_path):
    def stopped(time):
        level = np.full_like(time, 0.4)
        return {"gate_p": level, "gate_n": level, "gate_p2": level, "gate_n2": level}

    with pytest.raises(measure.NotSwitching, match="gate_p"):
        measure.measure("low", write_high(tmp_path / "low.dat", gates=stopped))


# vdd power at steady state
RAIL_TAU = 18e-9
STEP_TIME = 40 * PERIOD


def rail_supply(droop_p, droop_n, ripple_a=2e-3, ripple_v=0.05, load_a=10e-3):
    """Both rails droop from 1.19 V after a load step at cycle 40, and the 1.2 V source carries the
    load current less the charge the rail capacitors give up, with a carrier ripple in phase."""
    def supply(time):
        after = time > STEP_TIME
        decay = np.where(after, np.exp(-(time - STEP_TIME) / RAIL_TAU), 1.0)
        slope = np.where(after, -decay / RAIL_TAU, 0.0)
        load = np.where(after, load_a, 1e-3)
        carrier = np.sin(2 * np.pi * CARRIER_HZ * time)
        return {
            "vdd_src": 1.2 + ripple_v * carrier,
            "idd": load + ripple_a * carrier + measure.RAIL_FARAD * (droop_p + droop_n) * slope,
            "vlocal_p": 1.19 - droop_p * (1 - decay),
            "vlocal_n": 1.19 - droop_n * (1 - decay),
        }
    return supply


@pytest.mark.parametrize("droop_p, droop_n", [(10e-3, 6e-3), (6e-3, 10e-3)])
def test_vdd_power_at_steady_state(tmp_path, droop_p, droop_n):
    path = write_high(tmp_path / "high.dat", supply=rail_supply(droop_p, droop_n))
    figures = measure.measure("high", path)

    # 1.2 V x 10 mA, and 50 mV x 2 mA / 2 from the ripple
    assert figures["pvdd_mw"] == pytest.approx(12.05, abs=0.01)
    assert figures["pdc_mw"] == pytest.approx(8.5 + 12.05, abs=0.01)

    # the rails lose 16 mV x (exp(-40/(18 x 2.44)) - exp(-360/(18 x 2.44))) over 319 cycles
    start, stop = 80.5 * PERIOD, 399.5 * PERIOD
    drop = 16e-3 * (np.exp(-(start - STEP_TIME) / RAIL_TAU) - np.exp(-(stop - STEP_TIME) / RAIL_TAU))
    expected = 1e3 * 1.2 * measure.RAIL_FARAD * drop / (stop - start)
    assert figures["rail_discharge_mw"] == pytest.approx(expected, rel=0.01)
    assert expected / measure.RAIL_FARAD == pytest.approx(0.216 / 3.7e-9, rel=0.001)


def test_vdd_power_of_unsettled_rails_is_refused(tmp_path):
    # 60 mV of droop per rail is about 13% of the vdd power
    path = write_high(tmp_path / "high.dat", supply=rail_supply(60e-3, 60e-3))
    with pytest.raises(measure.MeasureError, match="have not settled"):
        measure.measure("high", path)


# rail capacitance against the cell
CMIM_FARAD_PER_UM2 = 1.5e-15
CMIM_FARAD_PER_UM = 40e-18

# sg13_hv_nmos in inversion at the 1.18 V rail, tt, 27 C, from an AC run at 30.5 MHz of one
# 1020 um x 4 um rail unit (17.03 pF)
HV_GATE_FARAD_PER_UM2 = 4.175e-15

SI_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def si_value(text):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnum]?)", text.lower())
    if not match or match.group(2) == "meg":
        raise ValueError(f"value {text!r} does not parse")
    return float(match.group(1)) * SI_SUFFIX[match.group(2)]


def rail_farad(text):
    """Total capacitance of ribe_rail at tt: cap_cmim by area and perimeter, hv nmos by gate area."""
    body = []
    inside = False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            body[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[:2] == [".subckt", "ribe_rail"]:
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif inside:
            body.append(line)

    farad = 0.0
    for line in body:
        words = line.split()
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1].lower()
        if "m" in params:
            raise ValueError(f"m= on a rail device: {line}")
        if model == "cap_cmim":
            width, length = si_value(params["w"]) / 1e-6, si_value(params["l"]) / 1e-6
            farad += CMIM_FARAD_PER_UM2 * width * length + CMIM_FARAD_PER_UM * 2 * (width + length)
        elif model == "sg13_hv_nmos":
            missing = [key for key in ("ad", "as", "pd", "ps") if key not in params]
            if missing:
                raise ValueError(f"no {', '.join(missing)} on {words[0]}")
            farad += HV_GATE_FARAD_PER_UM2 * (si_value(params["w"]) / 1e-6) * (si_value(params["l"]) / 1e-6)
        elif model != "rppd":
            raise ValueError(f"unknown rail device: {line}")
    if farad == 0.0:
        raise ValueError("no capacitor in ribe_rail")
    return farad


def test_rail_farad_matches_the_cell():
    farad = rail_farad((ROOT / "cells" / "ribe_rail.spice").read_text())
    assert measure.RAIL_FARAD == pytest.approx(farad, rel=0.01), (
        f"RAIL_FARAD is {measure.RAIL_FARAD:.4g} F but cells/ribe_rail.spice holds {farad:.4g} F at tt"
    )


def test_rail_farad_refuses_a_stray_device():
    with pytest.raises(ValueError, match="unknown rail device"):
        rail_farad((CASES / "rail_stray_device.spice").read_text())


def test_rail_farad_counts_units():
    one = "XC1 vlocal vss cap_cmim w=71.6u l=71.6u\nXM1 vss vlocal vss vss sg13_hv_nmos w=1020u l=4u ng=15\n"
    one += "+ ad=204p as=204p pd=1094u ps=1094u\n"
    cell = ".subckt ribe_rail vdd vlocal vss\n" + one * 2 + ".ends ribe_rail\n"
    assert rail_farad(cell) == pytest.approx(2 * (7.7013e-12 + 17.034e-12), rel=1e-3)


@pytest.mark.parametrize("column", ["vlocal_p", "vlocal_n", "gate_p2", "gate_n2", "iinp", "inn"])
def test_new_columns_are_required(tmp_path, column):
    path = write_high(tmp_path / "high.dat")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    index = names.index(column)
    kept = [" ".join(field for number, field in enumerate(line.split()) if number != index) for line in lines]
    path.write_text("\n".join(kept) + "\n")

    for bench in ("high", "low"):
        with pytest.raises(measure.MeasureError, match=f"missing column {column}"):
            measure.measure(bench, path)


# quiet bench
@pytest.mark.parametrize("frequency", [5e9, (655 + 0.5) / (320 * PERIOD)])
@pytest.mark.parametrize("side", ["drain_p", "drain_n"])
def test_quiet_reads_a_sustained_tone(tmp_path, frequency, side):
    path = write_quiet(tmp_path / "quiet.dat")
    table = measure.read_wrdata(path)
    table[side] = table[side] + 1e-3 * np.sin(2 * np.pi * frequency * table["time"] + 0.3)
    write_table(path, table)

    # 1 mV into 50 ohm is -50 dBm
    figures = measure.measure("quiet", path)
    assert figures["max_drain_line_dbm"] == pytest.approx(-50.0, abs=0.2)

    run = measure.Run(measure.read_wrdata(path), measure.QUIET_COLUMNS)
    found, level = run.lines(side).band_peak(*measure.QUIET_BAND_HZ)
    assert found == pytest.approx(frequency, abs=run.lines(side).bin_hz / 2)
    assert 20 * np.log10(level / 1e-3) == pytest.approx(0.0, abs=0.2)


def deck_line(text, keyword):
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{keyword}\b", line, re.IGNORECASE)]
    assert len(lines) == 1, f"expected one '{keyword}' line, found {lines}"
    return lines[0]


def test_quiet_step_keeps_a_5ghz_ring(tmp_path):
    # Gear damps a ring numerically, so the quiet bench's step must keep a
    # lightly damped tank's decay over 30 ns within 10% of the true e^(-t/(2RC)).
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"

    case = (CASES / "quiet_tank.sp").read_text()
    bench = (ROOT / "benches" / "quiet_body.inc").read_text()
    assert deck_line(case, "tran") == deck_line(bench, "tran")
    assert deck_line(case, "ikick").split()[-7:] == deck_line(bench, "ikick").split()[-7:]
    options = tomllib.loads((ROOT / "signoff" / "ribe.toml").read_text())["spice"]["options"]
    assert deck_line(case, r"\.option") == f".option {options}"

    deck = tmp_path / "quiet_tank.sp"
    deck.write_text(case)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    table = measure.read_wrdata(tmp_path / "tank.dat")
    time, drain = table["time"], table["drain"]
    start, _ = spectrum.kept_window(time)
    span = 30e-9
    first = spectrum.line_spectrum(time, drain, start, start + span).band_peak(*measure.QUIET_BAND_HZ)
    last = spectrum.line_spectrum(time, drain, start + span, start + 2 * span).band_peak(*measure.QUIET_BAND_HZ)

    assert first[0] == pytest.approx(5e9, rel=0.01)
    true_decay = np.exp(-span / (2 * 10186 * 1e-12))
    assert true_decay == pytest.approx(0.229, abs=0.001)
    assert last[1] / first[1] == pytest.approx(true_decay, rel=0.10)


# sleep and wake benches
SLEEP_FIGURES = ["idd_ua", "idrain_ua", "leak_dbm", "gate_swing_mv", "bias_mv"]
WAKE_FIGURES = [
    "settle_ns", "pout_dbm", "asleep_dbm", "vds_peak_v", "drain_min_v", "sense_v", "vbias_v", "vbias_aux_v",
]


def write_sleep(path, idd=None, idrain=None, cycles=800):
    time = uneven_time(cycles, seed=13)
    phase = 2 * np.pi * CARRIER_HZ * time
    level = np.ones_like(time)
    columns = {
        "time": time,
        "rfout": 1e-5 * np.sin(phase),
        "drain_p": 0.85 * level,
        "drain_n": 0.85 * level,
        "vdd_src": 1.2 * level,
        "idd": 0.3e-6 * level if idd is None else idd(time),
        "vdrain_src": 0.85 * level,
        "idrain": 0.02e-6 * level if idrain is None else idrain(time),
        "gate_p": 2e-3 * np.sin(phase),
        "gate_n": -2e-3 * np.sin(phase),
        "gate_p2": 1e-3 * np.sin(phase),
        "gate_n2": -1e-3 * np.sin(phase),
        "vbias": 1e-4 * level,
        "vbias_aux": -3e-4 * level,
    }
    return write_table(path, columns)


def test_sleep_figures(tmp_path):
    figures = measure.measure("sleep", write_sleep(tmp_path / "sleep.dat"))

    assert list(figures) == SLEEP_FIGURES
    assert figures["idd_ua"] == pytest.approx(0.3, rel=1e-6)
    assert figures["idrain_ua"] == pytest.approx(0.02, rel=1e-6)
    # 10 uV peak into 50 ohm
    assert figures["leak_dbm"] == pytest.approx(10 * np.log10(1e-10 / 100 / 1e-3), abs=0.05)
    assert figures["gate_swing_mv"] == pytest.approx(4.0, rel=0.01)
    assert figures["bias_mv"] == pytest.approx(0.3, rel=1e-6)


def test_sleep_reads_the_last_320_cycles(tmp_path):
    # 5 uA for the first 400 cycles, then 0.2 uA
    def current(time):
        return np.where(time < 400 * PERIOD, 5e-6, 0.2e-6)

    figures = measure.measure("sleep", write_sleep(tmp_path / "sleep.dat", idd=current))
    assert figures["idd_ua"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("column", ["idd", "idrain"])
@pytest.mark.parametrize("sign", [1, -1])
def test_sleep_still_moving_is_refused(tmp_path, column, sign):
    # 0.3 uA of drift over the window, three times what the rest check allows
    def current(time):
        return 0.5e-6 + sign * 0.3e-6 * (time - 480 * PERIOD) / (320 * PERIOD)

    with pytest.raises(measure.MeasureError, match=f"{column} averages .* not at rest"):
        measure.measure("sleep", write_sleep(tmp_path / "sleep.dat", **{column: current}))


def test_sleep_needs_800_cycles(tmp_path):
    with pytest.raises(measure.MeasureError, match="before cycle 800"):
        measure.measure("sleep", write_sleep(tmp_path / "sleep.dat", cycles=480))


def write_wake(path, envelope, wake_cycle=40.3, cycles=440, drain_peak=2.8):
    time = uneven_time(cycles, seed=17)
    cycle = time / PERIOD
    phase = 2 * np.pi * cycle
    level = np.ones_like(time)
    awake = np.clip((cycle - wake_cycle) * 50, 0, 1)
    columns = {
        "time": time,
        "rfout": envelope(cycle) * np.sin(phase + 0.4),
        "drain_p": drain_peak * np.maximum(np.sin(phase), -0.02) * awake + 0.85 * (1 - awake),
        "drain_n": drain_peak * np.maximum(-np.sin(phase), -0.02) * awake + 0.85 * (1 - awake),
        "en": 1.2 * awake,
        "vbias": 0.87 * awake,
        "vbias_aux": 0.88 * awake,
        "sense": 1.2 - 1.18 * awake,
    }
    return write_table(path, columns)


def exponential_wake(tau_cycles, wake_cycle=40.3, final=0.6, asleep=1e-5):
    def envelope(cycle):
        rising = final * (1 - np.exp(-np.maximum(cycle - wake_cycle, 0) / tau_cycles))
        return np.where(cycle < wake_cycle, asleep, np.maximum(rising, asleep))
    return envelope


@pytest.mark.parametrize("tau_cycles", [20.0, 40.0])
def test_wake_settle_of_an_exponential(tmp_path, tau_cycles):
    figures = measure.measure("wake", write_wake(tmp_path / "wake.dat", exponential_wake(tau_cycles)))

    assert list(figures) == WAKE_FIGURES
    # within 0.1 dB once exp(-t / tau) < 1 - 10^(-0.005), at 4.47 tau, read to whole cycles
    expected_ns = 4.47 * tau_cycles * PERIOD * 1e9
    assert figures["settle_ns"] == pytest.approx(expected_ns, abs=PERIOD * 1e9)
    assert figures["pout_dbm"] == pytest.approx(10 * np.log10(3.6), abs=0.01)
    assert figures["asleep_dbm"] == pytest.approx(10 * np.log10(1e-10 / 100 / 1e-3), abs=0.1)
    assert figures["vds_peak_v"] == pytest.approx(2.8, rel=0.005)
    assert figures["drain_min_v"] == pytest.approx(-0.056, abs=0.002)
    assert figures["sense_v"] == pytest.approx(0.02, abs=1e-6)
    assert figures["vbias_v"] == pytest.approx(0.87, abs=1e-6)


def test_wake_overshoot_counts(tmp_path):
    # at the level by cycle 50, then 0.3 dB high from cycle 150 to 160
    def envelope(cycle):
        level = np.where(cycle < 50, 1e-5, 0.6)
        return np.where((cycle >= 150) & (cycle < 160), 0.6 * 10 ** (0.3 / 20), level)

    figures = measure.measure("wake", write_wake(tmp_path / "wake.dat", envelope))
    assert figures["settle_ns"] == pytest.approx((160 - 40.3) * PERIOD * 1e9, abs=0.01)


@pytest.mark.parametrize("rise_db", [0.05, 0.2, -0.1])
def test_wake_not_settled_is_refused(tmp_path, rise_db):
    # still moving across the last 40 cycles
    def envelope(cycle):
        return np.where(cycle < 40.3, 1e-5, 0.6 * 10 ** (rise_db / 20 * (cycle - 440) / 40))

    with pytest.raises(measure.MeasureError, match="has not settled"):
        measure.measure("wake", write_wake(tmp_path / "wake.dat", envelope))


def test_wake_needs_en_to_rise(tmp_path):
    path = write_wake(tmp_path / "wake.dat", exponential_wake(20.0))
    table = measure.read_wrdata(path)
    table["en"] = np.zeros_like(table["en"])
    write_table(path, table)
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.measure("wake_low", path)


def test_wake_command_prints_figures(tmp_path):
    write_wake(tmp_path / "wake_low.dat", exponential_wake(20.0))
    result = run_module("wake_low", folder=tmp_path)

    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == WAKE_FIGURES
