import numpy as np
import pytest

from ribe import model_bench
from ribe.model_bench import BenchError
from ribe.spectrum import CARRIER_HZ

PERIOD = 1 / CARRIER_HZ

TOP_LEVEL = """* top
.subckt ribe inp inn en range vdd vdrain rfout vss
xrail_p vdd vlocal_p vss ribe_rail
xbias vlocal_p vlocal_n en range vbias vbias_aux en_main en_aux bank vss ribe_bias
xpre inp inn en_main en_aux a_p1 a_p2 a_p3 a_p4 a_n1 a_n2 a_n3 a_n4 vlocal_p vlocal_n vss ribe_predrive
xcore a_p1 vlocal_p vbias
+ drain_p drain_n vss ribe_core
xnet drain_p drain_n vdrain rfout vss ribe_network
.ends ribe
"""


def write_sweep(path, drain, gate, current):
    rows = [f"{d:.6e} {i:.6e} {g:.6e}" for g, row in zip(gate, current) for d, i in zip(drain, row)]
    path.write_text(" v-sweep current gate\n" + "\n".join(rows) + "\n")


# drive block
def test_drive_block_keeps_the_chain_and_drops_rails_and_network():
    block = model_bench.drive_block(TOP_LEVEL)
    lines = block.splitlines()
    assert lines[0] == f".subckt ribe_drive {model_bench.DRIVE_PORTS}"
    assert lines[-1] == ".ends ribe_drive"
    assert "xpre inp inn en_main en_aux a_p1 a_p2 a_p3 a_p4 a_n1 a_n2 a_n3 a_n4 vlocal_p vlocal_n vss ribe_predrive" in lines
    assert "xcore a_p1 vlocal_p vbias  drain_p drain_n vss ribe_core" in lines
    assert not any(line.startswith(("xrail", "xnet")) for line in lines)


def test_drive_block_refuses_a_stray_supply():
    with pytest.raises(BenchError, match="vdd"):
        model_bench.drive_block(TOP_LEVEL.replace("xbias vlocal_p", "xbias vdd"))


def test_drive_block_needs_the_top_level():
    with pytest.raises(BenchError):
        model_bench.drive_block("* nothing here\n")


# echoed figures
def test_echoed_reads_one_line():
    assert model_bench.echoed("x\ndc_ohm = 4.94\n", "dc_ohm") == pytest.approx(4.94)


@pytest.mark.parametrize("log", ["", "dc_ohm = 1\ndc_ohm = 2\n", "dc_ohm =\n"])
def test_echoed_refuses_missing_or_repeated(log):
    with pytest.raises(BenchError):
        model_bench.echoed(log, "dc_ohm")


# switch tables
def test_switch_table_reshapes_gate_by_drain(tmp_path):
    drain = np.array([-0.2, 0.0, 0.5, 1.0])
    gate = np.array([0.0, 0.6, 1.2])
    current = np.outer(gate, drain) * 1e-2
    write_sweep(tmp_path / "switch_segment1.dat", drain, gate, current)
    drain_read, gate_read, current_read = model_bench.switch_table(tmp_path, "segment1")
    assert drain_read == pytest.approx(drain)
    assert gate_read == pytest.approx(gate)
    assert current_read[2, 3] == pytest.approx(1.2e-2)
    assert current_read[1, 0] == pytest.approx(-0.12e-2)


def test_switch_table_refuses_a_cut_sweep(tmp_path):
    drain = np.array([-0.2, 0.0, 0.5, 1.0])
    path = tmp_path / "switch_segment1.dat"
    write_sweep(path, drain, [0.0, 0.6], np.zeros((2, 4)))
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(BenchError, match="whole number"):
        model_bench.switch_table(tmp_path, "segment1")


def test_switch_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(BenchError):
        model_bench.switch_table(tmp_path, "segment1")


# drain capacitance
def test_fit_recovers_a_junction_curve():
    volts = np.linspace(-0.3, 3.9, 15)
    farad = model_bench.junction(volts, 20e-15, 280e-15, 1.2, 0.33)
    fit, rms = model_bench.fit_capacitance(volts, farad)
    assert rms < 1e-3
    assert model_bench.junction(0.85, *fit) == pytest.approx(model_bench.junction(0.85, 20e-15, 280e-15, 1.2, 0.33), rel=1e-3)


def test_fit_refuses_points_no_junction_can_follow():
    volts = np.linspace(-0.3, 3.9, 15)
    farad = 250e-15 * (1 + 0.3 * np.sin(4 * volts))
    with pytest.raises(BenchError):
        model_bench.fit_capacitance(volts, farad)


# drive run
def test_staircase_holds_each_rail_to_its_end():
    source, ends = model_bench.staircase([1.1, 1.2, 1.3])
    assert list(ends) == [80, 120, 160]
    assert source.startswith("vrail srail 0 dc 1.1 pwl(0 1.1 ")
    assert f".tran 2p {160 * PERIOD:.9g} 0 4p" in source
    steps = source.split("pwl(")[1].split(")")[0].split()
    times = [float(value) for value in steps[::2]]
    rails = [float(value) for value in steps[1::2]]
    assert times[1] == pytest.approx(80 * PERIOD) and rails[1] == 1.1
    assert rails[2] == 1.2 and times[2] - times[1] == pytest.approx(model_bench.STEP_S)


def test_rising_middle_of_a_sine():
    time = np.arange(256) / 256 * PERIOD
    wave = 0.8 + 0.5 * np.sin(2 * np.pi * (time / PERIOD - 0.1))
    assert model_bench.rising_middle(time, wave) == pytest.approx(0.1 * PERIOD, rel=1e-3)


def drive_table(delay, high=1.4, current=0.01, cycles=3):
    time = np.linspace(0, cycles * PERIOD, cycles * 1024 + 1)
    phase = time / PERIOD
    inp = 0.6 + 0.6 * np.sin(2 * np.pi * phase)
    gate = 0.9 + (high - 0.9) * np.sin(2 * np.pi * (phase - delay / PERIOD))
    return {
        "time": time, "inp": inp, "gate1": gate, "gate2": gate,
        "rail": np.full_like(time, 1.2), "rail_current": np.full_like(time, current),
    }


def test_hold_figures_read_delay_high_level_and_charge():
    static = {"v-sweep": np.array([1.0, 1.4]), "static_current": np.array([1e-3, 1e-3])}
    figures = model_bench.hold_figures(drive_table(delay=80e-12), static, 1.2, 3)
    assert figures["delay_s"] == pytest.approx(80e-12, rel=1e-2)
    assert figures["high_v"] == pytest.approx(1.4, abs=1e-3)
    assert figures["charge_c"] == pytest.approx(9e-3 * PERIOD, rel=1e-6)
    assert figures["static_a"] == pytest.approx(1e-3)


def test_hold_figures_refuse_an_unsettled_gate():
    table = drive_table(delay=80e-12)
    table["gate1"] = table["gate1"] + 0.01 * table["time"] / PERIOD
    static = {"v-sweep": np.array([1.0, 1.4]), "static_current": np.array([0.0, 0.0])}
    with pytest.raises(BenchError, match="moves"):
        model_bench.hold_figures(table, static, 1.2, 3)


def test_hold_figures_refuse_the_wrong_rail():
    static = {"v-sweep": np.array([1.0, 1.4]), "static_current": np.array([0.0, 0.0])}
    with pytest.raises(BenchError, match="rail"):
        model_bench.hold_figures(drive_table(delay=80e-12), static, 1.25, 3)


# corner
def test_corner_needs_signoff():
    with pytest.raises(BenchError, match="SIGNOFF_CORNER"):
        model_bench.Corner({})
