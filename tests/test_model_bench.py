from types import SimpleNamespace

import numpy as np
import pytest

from ribe import model, model_bench
from ribe.model_bench import BenchError
from ribe.spectrum import CARRIER_HZ

PERIOD = 1 / CARRIER_HZ

TOP_LEVEL = """* top
.subckt ribe inp inn en range vdd vdrain rfout vss
xrail_p vdd vlocal_p vss ribe_rail
xrail_n vdd vlocal_n vss ribe_rail
xbias vlocal_p vlocal_n en range vbias vbias_aux en_main en_aux bank vss ribe_bias
xpre inp inn en_main en_aux a_p1 a_p2 a_p3 a_p4 a_n1 a_n2 a_n3 a_n4 vlocal_p vlocal_n vss ribe_predrive
xcore a_p1 vlocal_p vbias
+ drain_p drain_n vss ribe_core
xnet drain_p drain_n vdrain rfout vss ribe_network
.ends ribe
"""


class Runner:
    """Stands in for model_bench.Runner: the run's files are already in its folder."""

    def __init__(self, folder, log="", vdd_v=1.2, vdrain=(0.85, 0.3)):
        self.corner = SimpleNamespace(name="tt", vdd_v=vdd_v, vdrain=dict(zip(model.MODES, vdrain)), folder=folder,
                                      range_v=lambda mode: vdd_v if mode == "high" else 0.0)
        self.log = log
        self.runs = []

    def folder(self, name):
        path = self.corner.folder / name
        path.mkdir(parents=True, exist_ok=True)
        return path

    def run(self, name, template, params=None, top_level=False, extra=()):
        self.runs.append((name, template, params))
        return self.log


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row)
                                                             for row in rows) + "\n")


def write_sweep(path, drain, gate, current):
    rows = [f"{d:.9e} {i:.9e} {g:.9e}" for g, row in zip(gate, current) for d, i in zip(drain, row)]
    path.write_text(" v-sweep current gate\n" + "\n".join(rows) + "\n")


def cards(text):
    """SPICE cards with their continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def pwl(card):
    values = [float(value) for value in card.split("pwl(")[1].split(")")[0].split()]
    return np.array(values[::2]), np.array(values[1::2])


# drive block

def test_drive_block_keeps_the_chain_and_drops_rails_and_network():
    block = model_bench.drive_block(TOP_LEVEL)
    lines = block.splitlines()
    assert lines[0] == f".subckt ribe_drive {model_bench.DRIVE_PORTS}"
    assert lines[-1] == ".ends ribe_drive"
    predrive = "xpre inp inn en_main en_aux a_p1 a_p2 a_p3 a_p4 a_n1 a_n2 a_n3 a_n4 vlocal_p vlocal_n vss ribe_predrive"
    assert predrive in lines
    assert "xcore a_p1 vlocal_p vbias  drain_p drain_n vss ribe_core" in lines
    assert not any(line.startswith(("xrail", "xnet")) for line in lines)


def test_filtered_drive_block_keeps_both_rail_filters():
    lines = model_bench.drive_block(TOP_LEVEL, filtered=True).splitlines()
    assert lines[0] == ".subckt ribe_drive_filtered inp inn en range vdd drain_p drain_n vss"
    assert lines[-1] == ".ends ribe_drive_filtered"
    assert "xrail_p vdd vlocal_p vss ribe_rail" in lines
    assert "xrail_n vdd vlocal_n vss ribe_rail" in lines
    assert not any(line.startswith("xnet") for line in lines)


@pytest.mark.parametrize("filtered, net", [(False, "vdd"), (True, "vdrain"), (True, "rfout"), (False, "rfout")])
def test_drive_block_refuses_a_stray_net(filtered, net):
    with pytest.raises(BenchError, match=net):
        model_bench.drive_block(TOP_LEVEL.replace("xbias vlocal_p", f"xbias {net}"), filtered=filtered)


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


SWITCH_DRAIN = np.array([-0.4, -0.2, 0.0, 0.5, 1.0, 2.0])
SWITCH_GATE = np.array([0.0, 0.6, 1.2])


def junction_a(drain):
    # every off segment's drain diode, which both sweeps carry in full
    return -1e-4 * np.expm1(-drain / 0.1)


def channel_a(gate, drain, gain):
    return gain * np.maximum(gate[:, None] - 0.4, 0) * drain[None, :]


def write_switch_runs(folder, gate=SWITCH_GATE, other_drain=SWITCH_DRAIN):
    runs = folder / "switch"
    runs.mkdir(exist_ok=True)
    junction = junction_a(SWITCH_DRAIN)[None, :]
    write_sweep(runs / "switch_segment1.dat", SWITCH_DRAIN, gate, junction + channel_a(gate, SWITCH_DRAIN, 0.01))
    write_sweep(runs / "switch_segments2to4.dat", other_drain, gate,
                junction_a(other_drain)[None, :] + channel_a(gate, other_drain, 0.03))


def test_switch_parameters_count_the_off_junction_once(tmp_path):
    write_switch_runs(tmp_path)
    runner = Runner(tmp_path)
    switch = model_bench.switch_parameters(runner)
    assert runner.runs == [("switch", "switch.sp", None)]
    assert switch["run"] == "switch"

    # segment 1 whole, segments 2 to 4 as what they add above their own gate at 0 V
    segment1 = np.array(switch["segment1_a"])
    others = np.array(switch["segments2to4_a"])
    assert segment1 == pytest.approx(junction_a(SWITCH_DRAIN) + channel_a(SWITCH_GATE, SWITCH_DRAIN, 0.01), abs=1e-9)
    assert others == pytest.approx(channel_a(SWITCH_GATE, SWITCH_DRAIN, 0.03), abs=1e-9)

    # with every segment off the model's switch carries the junction once, not twice
    keys = ("gate_v", "drain_v", "segment1_a", "segments2to4_a")
    table = model.Switch(**{key: np.array(switch[key]) for key in keys})
    off = np.zeros_like(SWITCH_DRAIN)
    current = table.current([off, off], SWITCH_DRAIN)[0]
    assert current == pytest.approx(junction_a(SWITCH_DRAIN), abs=1e-9)
    assert current[0] == pytest.approx(-1e-4 * np.expm1(4.0), rel=1e-5)

    on = np.full_like(SWITCH_DRAIN, 1.2)
    current = table.current([on, on], SWITCH_DRAIN)[0]
    expected = junction_a(SWITCH_DRAIN) + (0.01 + 0.03) * 0.8 * SWITCH_DRAIN
    assert current == pytest.approx(expected, abs=1e-9)


def test_switch_parameters_need_a_gate_at_ground(tmp_path):
    write_switch_runs(tmp_path, gate=SWITCH_GATE + 0.1)
    with pytest.raises(BenchError, match="no gate at 0 V"):
        model_bench.switch_parameters(Runner(tmp_path))


def test_switch_parameters_take_the_increment_from_the_grounded_row(tmp_path):
    # sweeps from below ground: the row at 0 V, not the first, is what segments 2 to 4 add to
    gate = np.array([-0.2, 0.0, 0.6, 1.2])
    write_switch_runs(tmp_path, gate=gate)
    leaking = junction_a(SWITCH_DRAIN)[None, :] + 1e-4 * gate[:, None] + 0 * SWITCH_DRAIN[None, :]
    write_sweep(tmp_path / "switch" / "switch_segments2to4.dat", SWITCH_DRAIN, gate, leaking)
    parameters = model_bench.switch_parameters(Runner(tmp_path))
    others = np.array(parameters["segments2to4_a"])
    assert others == pytest.approx(1e-4 * gate[:, None] + 0 * SWITCH_DRAIN[None, :], abs=1e-12)


def test_switch_parameters_need_one_grid(tmp_path):
    write_switch_runs(tmp_path, other_drain=SWITCH_DRAIN + 0.05)
    with pytest.raises(BenchError, match="different grids"):
        model_bench.switch_parameters(Runner(tmp_path))


# drain capacitance

JUNCTION = (20e-15, 280e-15, 1.2, 0.33)


def test_fit_recovers_a_junction_curve():
    volts = np.linspace(-0.3, 3.9, 15)
    farad = model_bench.junction(volts, *JUNCTION)
    fit, rms = model_bench.fit_capacitance(volts, farad)
    assert rms < 1e-3
    assert model_bench.junction(0.85, *fit) == pytest.approx(model_bench.junction(0.85, *JUNCTION), rel=1e-3)


def test_fit_refuses_points_no_junction_can_follow():
    volts = np.linspace(-0.3, 3.9, 15)
    farad = 250e-15 * (1 + 0.3 * np.sin(4 * volts))
    with pytest.raises(BenchError):
        model_bench.fit_capacitance(volts, farad)


def drain_runner(folder, mode, vdrain, conductance, extra_f):
    """A cdrain run whose drain admittance is g + j w (C(vdrain) + extra_f)."""
    volts = np.linspace(-0.3, 3.9, 15)
    farads = model_bench.junction(volts, *JUNCTION)
    log = "\n".join(f"cdrain {volt:.4g} {farad:.6e}" for volt, farad in zip(volts, farads))
    log += "\ngate_drain_segment1 = 4.7e-14\ngate_drain_segments2to4 = 9.8e-14\n"
    runner = Runner(folder, log=log, vdrain=(vdrain, vdrain) if mode == "high" else (0.85, vdrain))

    frequency = CARRIER_HZ * np.arange(1, model_bench.HARMONICS + 1)
    admittance = conductance + 2j * np.pi * frequency * (model_bench.junction(vdrain, *JUNCTION) + extra_f)
    write_table(runner.folder(f"cdrain_{mode}") / "coupling.dat", {
        "frequency": frequency,
        "segment1_re": np.full_like(frequency, 0.027), "segment1_im": np.full_like(frequency, 0.026),
        "segments2to4_re": np.full_like(frequency, 0.021), "segments2to4_im": np.full_like(frequency, 0.02),
        "drain_re": admittance.real, "drain_im": admittance.imag,
    })
    return runner, frequency, admittance


@pytest.mark.parametrize("mode, vdrain, bank_v", [("high", 0.85, 1.2), ("low", 0.3, 0.0)])
def test_drain_loss_is_the_admittance_beyond_the_fitted_capacitance(tmp_path, mode, vdrain, bank_v):
    conductance, extra_f = 2e-4, -20e-15
    runner, frequency, admittance = drain_runner(tmp_path, mode, vdrain, conductance, extra_f)
    drain, coupling = model_bench.drain_parameters(runner, mode)
    assert runner.runs == [(f"cdrain_{mode}", "cdrain.sp", {"bank_v": bank_v, "supply_v": vdrain})]

    # less j w C_fit at this range's own drain supply
    fitted = model.DrainCapacitance(drain["fixed_f"], drain["junction_f"], drain["phi_v"], drain["grading"])
    capacitance = fitted.capacitance(np.array([vdrain]))[0]
    assert capacitance == pytest.approx(model_bench.junction(vdrain, *JUNCTION), rel=1e-3)
    loss = np.array(drain["loss_re"]) + 1j * np.array(drain["loss_im"])
    assert loss == pytest.approx(admittance - 2j * np.pi * frequency * capacitance, rel=1e-9)

    # what is left is the conductance and the capacitance the junction fit does not hold
    assert np.array(drain["loss_re"]) == pytest.approx(conductance, rel=1e-9)
    assert np.array(drain["loss_im"]) / (2 * np.pi * frequency) == pytest.approx(extra_f, abs=1e-15)
    assert drain["frequency"] == pytest.approx(frequency)
    assert (drain["segment1_gate_drain_f"], drain["segments2to4_gate_drain_f"]) == (4.7e-14, 9.8e-14)

    assert set(coupling) == {"run", "frequency", "segment1_re", "segment1_im", "segments2to4_re", "segments2to4_im"}
    assert coupling["segment1_re"] == pytest.approx([0.027] * model_bench.HARMONICS)


def test_drain_parameters_need_every_harmonic(tmp_path):
    runner, _, _ = drain_runner(tmp_path, "high", 0.85, 2e-4, 0.0)
    path = runner.folder("cdrain_high") / "coupling.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(BenchError, match="127 frequencies, expected 128"):
        model_bench.drain_parameters(runner, "high")


# drive runs

def test_rail_points_of_each_range():
    assert model_bench.rail_points("high", 1.2) == [0.96, 1.02, 1.08, 1.14, 1.17, 1.2, 1.26, 1.32]
    assert model_bench.rail_points("high", 1.1) == [0.96, 1.02, 1.08, 1.1, 1.14, 1.17, 1.2, 1.26, 1.32]
    assert model_bench.rail_points("low", 1.2) == [1.14, 1.17, 1.2]


def test_staircase_holds_each_rail_to_its_end():
    source, ends = model_bench.staircase([1.1, 1.2, 1.3], 1.2, 0.85)
    assert list(ends) == [80, 120, 160]
    assert source.startswith("vrail srail 0 dc 1.1 pwl(0 1.1 ")
    assert f".tran 2p {160 * PERIOD:.9g} 0 4p" in source
    times, rails = pwl(source.splitlines()[0])
    assert times[1] == pytest.approx(80 * PERIOD) and rails[1] == 1.1
    assert rails[2] == 1.2 and times[2] - times[1] == pytest.approx(model_bench.STEP_S)
    assert times[3] == pytest.approx(120 * PERIOD) and rails[3] == 1.2 and rails[4] == 1.3


@pytest.mark.parametrize("range_v", [1.2, 0.0])
def test_staircase_sets_the_range_and_holds_the_drains(range_v):
    source, _ = model_bench.staircase([1.14, 1.17, 1.2], range_v, 0.3)
    lines = source.splitlines()
    assert f"vrange srange 0 {range_v:g}" in lines
    assert "vdp sdp 0 0.3" in lines
    assert "vdn sdn 0 0.3" in lines


def drain_wave():
    phase = 2 * np.pi * np.arange(model.POINTS) / model.POINTS
    return 0.85 + 1.2 * np.sin(phase) + 0.3 * np.cos(2 * phase)


def test_moving_sources_hold_then_follow_the_drain():
    drain = drain_wave()
    text, ends = model_bench.moving_sources([1.15], 1.2, 0.85, [drain])
    assert ends == [(120, 160)]
    found = cards(text)
    assert found[0].startswith("vrail srail 0 dc 1.15 pwl(")
    assert pwl(found[0])[1] == pytest.approx([1.15, 1.15])
    assert found[1] == "vrange srange 0 1.2"
    assert found[-1] == f".tran 2p {160 * PERIOD:.9g} 0 4p"

    samples = model.POINTS
    step = PERIOD / samples
    for name, wave in (("vdp sdp", drain), ("vdn sdn", np.roll(drain, samples // 2))):
        card = next(card for card in found if card.startswith(name))
        assert card.startswith(f"{name} 0 dc 0.85 pwl(")
        times, values = pwl(card)
        assert np.all(np.diff(times) > 0)

        # still at the supply, then the waveform from the start of cycle 80 to the end of cycle 119
        assert values[:2] == pytest.approx([0.85, 0.85])
        assert times[1] == pytest.approx(80 * PERIOD - step)
        following = np.arange(40 * samples + 1)
        assert times[2:-1] == pytest.approx(80 * PERIOD + following * step, rel=1e-9)
        assert values[2:-1] == pytest.approx(wave[following % samples], abs=1e-5)

        # and still again from one step after the end of cycle 119
        assert times[-1] == pytest.approx(120 * PERIOD + step, rel=1e-9)
        assert values[-1] == pytest.approx(0.85)


def test_moving_sources_step_the_rail_between_rails():
    drains = [drain_wave(), 0.9 * drain_wave()]
    text, ends = model_bench.moving_sources([1.1, 1.2], 1.2, 0.85, drains)
    assert ends == [(120, 160), (240, 280)]
    found = cards(text)
    times, rails = pwl(found[0])
    assert rails == pytest.approx([1.1, 1.1, 1.2, 1.2])
    assert times[1] == pytest.approx(160 * PERIOD)
    assert times[2] - times[1] == pytest.approx(model_bench.STEP_S)
    assert times[3] == pytest.approx(280 * PERIOD)

    # the second rail's motion starts after 40 still cycles, along its own waveform
    samples = model.POINTS
    times, values = pwl(next(card for card in found if card.startswith("vdp sdp")))
    start = int(np.argmin(np.abs(times - 200 * PERIOD)))
    assert values[start:start + samples] == pytest.approx(drains[1], abs=1e-5)


def test_moving_sources_split_the_waveform_over_continuation_lines():
    text, _ = model_bench.moving_sources([1.15], 1.2, 0.85, [drain_wave()])
    continued = [line for line in text.splitlines() if line.startswith("+")]
    assert len(continued) > 2 * 40 * model.POINTS / 8
    assert max(len(line) for line in text.splitlines()) < 300
    assert all(len(line[1:].split()) <= 16 for line in continued if line != "+ )")
    assert sum(line == "+ )" for line in continued) == 3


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


def test_corner_reads_both_drain_supplies(tmp_path):
    environment = {
        "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "125", "SIGNOFF_VDD": "1.08",
        "SIGNOFF_VDRAIN_HIGH": "0.85", "SIGNOFF_VDRAIN_LOW": "0.3", "SIGNOFF_HEADER": "header.spice",
        "SIGNOFF_NETLIST": "netlist.spice", "SIGNOFF_DIR": str(tmp_path),
    }
    corner = model_bench.Corner(environment)
    assert corner.vdrain == {"high": 0.85, "low": 0.3}
    assert (corner.range_v("high"), corner.range_v("low")) == (1.08, 0.0)
    del environment["SIGNOFF_VDRAIN_LOW"]
    with pytest.raises(BenchError, match="SIGNOFF_VDRAIN_LOW"):
        model_bench.Corner(environment)
