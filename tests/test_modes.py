import csv
from pathlib import Path

import numpy as np
import pytest

from ribe import measure, modes
from ribe.spectrum import CARRIER_HZ
from test_measure import run_module, uneven_time, write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PERIOD = 1 / CARRIER_HZ
PERIOD_NS = 1e9 * PERIOD


def write_mode(path, envelope, event_cycle=40, cycles=None, drain_peak=2.6, drain_floor=-0.05):
    cycles = event_cycle + 600 if cycles is None else cycles
    time = uneven_time(cycles, seed=23)
    cycle = time / PERIOD
    phase = 2 * np.pi * cycle
    columns = {
        "time": time,
        "rfout": envelope(cycle) * np.sin(phase + 0.4),
        "drain_p": np.maximum(drain_peak * np.sin(phase), drain_floor),
        "drain_n": np.maximum(0.9 * drain_peak * np.sin(phase + np.pi), drain_floor / 2),
        "vdrain": np.full_like(time, 0.85),
        # the event source's 1 ps edge, as in the decks
        "event": np.clip((time - event_cycle * PERIOD) / 1e-12, 0, 1),
    }
    return write_table(path, columns)


def exponential(start, end, tau_cycles, event_cycle=40):
    def envelope(cycle):
        moving = end + (start - end) * np.exp(-np.maximum(cycle - event_cycle, 0) / tau_cycles)
        return np.where(cycle < event_cycle, start, moving)
    return envelope


def run_modes(*arguments, folder=None):
    return run_module(*arguments, folder=folder, module="ribe.modes")


@pytest.mark.parametrize("start, end", [(0.6, 0.16), (0.16, 0.6)])
def test_settle_of_an_exponential(tmp_path, start, end):
    tau_cycles = 30.0
    figures = modes.measure_case("range_down_running", write_mode(tmp_path / "run.dat", exponential(start, end, tau_cycles)))
    assert list(figures) == list(modes.FIGURES["settle"])

    # within 0.1 dB once |start - end| exp(-t / tau) is under the band, read to whole cycles
    band = end * (10 ** (0.1 / 20) - 1 if start > end else 1 - 10 ** (-0.1 / 20))
    expected_cycles = tau_cycles * np.log(abs(start - end) / band)
    assert figures["settle_ns"] == pytest.approx(expected_cycles * PERIOD_NS, abs=PERIOD_NS)
    assert figures["pout_dbm"] == pytest.approx(10 * np.log10(1e3 * end**2 / 100), abs=0.01)
    assert figures["vds_peak_v"] == pytest.approx(2.6, rel=0.005)
    assert figures["drain_min_v"] == pytest.approx(-0.05, abs=1e-6)


def test_stopped_carrier_counts_from_its_start(tmp_path):
    # carrier off until cycle 236, then at its level by cycle 300 and 0.3 dB high from 400 to 410
    def envelope(cycle):
        level = np.where(cycle < 236, 0.0, np.where(cycle < 300, 0.3, 0.6))
        return np.where((cycle >= 400) & (cycle < 410), 0.6 * 10 ** (0.3 / 20), level)

    path = write_mode(tmp_path / "run.dat", envelope, event_cycle=236)
    figures = modes.measure_case("range_up_stopped", path)
    assert figures["settle_ns"] == pytest.approx((410 - 236) * PERIOD_NS, abs=0.01)


def test_unchanged_carrier_settles_at_once(tmp_path):
    figures = modes.measure_case("range_up_running", write_mode(tmp_path / "run.dat", lambda cycle: 0.6 + 0 * cycle))
    assert figures["settle_ns"] == pytest.approx(0.0, abs=0.01)


def test_sleep_time_to_60_db_under(tmp_path):
    # the carrier decays with tau = 10 cycles onto a leak 80 dB under its level before
    def envelope(cycle):
        decay = 0.6 * np.exp(-np.maximum(cycle - 40, 0) / 10.0)
        return np.maximum(decay, 0.6e-4)

    figures = modes.measure_case("sleep_running", write_mode(tmp_path / "run.dat", envelope))
    assert list(figures) == list(modes.FIGURES["sleep"])

    # 60 dB down at 10 ln(1000) = 69.1 cycles, read to whole cycles
    assert figures["off_ns"] == pytest.approx(10 * np.log(1000) * PERIOD_NS, abs=PERIOD_NS)
    assert figures["pout_dbm"] == pytest.approx(10 * np.log10(1e3 * 0.6e-4**2 / 100), abs=0.01)


@pytest.mark.parametrize("drift_db", [0.05, 0.2, -0.1])
def test_not_settled_is_refused(tmp_path, drift_db):
    # still moving across the last 40 cycles
    def envelope(cycle):
        return 0.6 * 10 ** (drift_db / 20 * (cycle - 640) / 40)

    path = write_mode(tmp_path / "run.dat", envelope)
    with pytest.raises(measure.MeasureError, match="has not settled"):
        modes.measure_case("range_down_running", path)


def test_sleep_short_of_60_db_is_refused(tmp_path):
    envelope = exponential(0.6, 0.6e-2, 10.0)
    with pytest.raises(measure.MeasureError, match=r"only 40\.0 dB under .* not settled"):
        modes.measure_case("sleep_running", write_mode(tmp_path / "run.dat", envelope))


def test_falling_event_is_refused(tmp_path):
    path = write_mode(tmp_path / "run.dat", exponential(0.6, 0.16, 30.0))
    table = measure.read_wrdata(path)
    table["event"] = 1 - table["event"]
    write_table(path, table)
    with pytest.raises(measure.MeasureError, match="event column never rises"):
        modes.measure_case("range_down_running", path)


def test_short_run_is_refused(tmp_path):
    path = write_mode(tmp_path / "run.dat", exponential(0.6, 0.16, 30.0), cycles=600)
    with pytest.raises(measure.MeasureError, match="short of 600"):
        modes.measure_case("range_down_running", path)


def test_command_prints_figures(tmp_path):
    write_mode(tmp_path / "sleep_running.dat", exponential(0.6, 0.6e-4, 10.0))
    result = run_modes("measure", "sleep_running", folder=tmp_path)

    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == list(modes.FIGURES["sleep"])
    assert "60 dB" in result.stderr


def test_missing_column_fails(tmp_path):
    path = write_mode(tmp_path / "run.dat", exponential(0.6, 0.16, 30.0))
    table = measure.read_wrdata(path)
    del table["drain_n"]
    write_table(path, table)
    result = run_modes("measure", "range_up_running", str(path))

    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "missing column drain_n" in result.stderr


def test_garbled_file_fails():
    result = run_modes("measure", "range_up_running", str(CASES / "garbled.dat"))

    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "does not parse" in result.stderr


def test_collect_marks_failed_runs(tmp_path):
    runs = tmp_path / "runs"

    def place(case, corner, status, envelope=None):
        folder = runs / f"{case}_{corner}" / "spec" / case / corner
        folder.mkdir(parents=True)
        if envelope is not None:
            write_mode(folder / f"{case}.dat", envelope)
        (runs / f"{case}_{corner}.status").write_text(f"{status}\n")

    place("range_up_running", "tt", 0, exponential(0.16, 0.6, 20.0))
    place("range_up_running", "ss_cold", 1)
    place("range_down_running", "tt", 0, lambda cycle: 0.6 * 10 ** (0.2 / 20 * (cycle - 640) / 40))
    place("range_down_running", "ff_cold", 1, exponential(0.6, 0.16, 20.0))

    out = tmp_path / "modes.csv"
    result = run_modes("collect", str(runs), str(out))
    assert result.returncode == 1

    lines = out.read_text().splitlines()
    assert lines[0].startswith("# written by `make modes` (ribe/modes.py)")
    assert "commit" in lines[0]
    rows = {(row["case"], row["corner"]): row for row in csv.DictReader(lines[1:])}
    assert len(rows) == len(modes.CASES) * len(modes.CORNERS)

    good = rows["range_up_running", "tt"]
    assert good["status"] == "ok" and float(good["settle_ns"]) > 0 and good["off_ns"] == ""
    assert rows["range_up_running", "ss_cold"]["reason"].startswith("signoff sim exited 1, and cannot read")
    assert "not settled" in rows["range_down_running", "tt"]["reason"]
    assert rows["range_down_running", "ff_cold"]["reason"] == "signoff sim exited 1"
    assert rows["sleep_running", "tt"]["reason"] == "the run was not made"
    for row in rows.values():
        if row["status"] != "ok":
            assert row["status"] == "failed"
            assert row["settle_ns"] == row["off_ns"] == row["pout_dbm"] == ""
