import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from ribe import model

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

CARRIER_HZ = 2.44e9
OMEGA = 2 * np.pi * CARRIER_HZ
POINTS = model.POINTS
FIGURES = [
    "pout_dbm", "drain_eff_pct", "eff_pct", "pdrain_mw", "prail_mw",
    "vds_peak_v", "zvs_pct", "h2_dbc", "h3_dbc", "sideband_dbc",
]

# Finite DC-feed class-E at q = 1.412, where the load needs no series reactance
# ("Analytical design equations for class-E power amplifiers", Acar, Annema and Nauta,
# IEEE Trans. Circuits and Systems I, 2007): P R / Vdd^2, w C R and w L / R.
POWER_FACTOR = 1.363
SHUNT_FACTOR = 0.684
FEED_FACTOR = 0.733

SIDE_OHM = 100.0
VDRAIN_V = 1.0
RAIL_V = 1.2
ON_OHM = 1e-3
FEED_DC_OHM = 1e-3
SHUNT_F = SHUNT_FACTOR / (OMEGA * SIDE_OHM)
FEED_H = FEED_FACTOR * SIDE_OHM / OMEGA


def ideal_admittance(order, feed_h=FEED_H):
    """Drains, feed coils and a lattice balun behind ideal series resonators, as a 3-port Y.

    The resonators are shorts at the carrier and open at every harmonic. At the carrier the
    lattice (L and C of sqrt(L/C) = sqrt(2 R 50)) turns the 50 ohm load into 2 R across the
    drains, which is R on each side in antiphase.
    """
    admittance = np.zeros((len(order), 3, 3), dtype=complex)
    feed = 1 / (1j * order * OMEGA * feed_h)
    admittance[:, 0, 0] = admittance[:, 1, 1] = feed

    # lattice at its own resonance, so its shunt arms cancel: drain_p to rfout by L, drain_n by C
    lattice = 1j / np.sqrt(2 * SIDE_OHM * model.LOAD_OHM)
    carrier = order == 1
    admittance[carrier, 0, 2] = admittance[carrier, 2, 0] = lattice
    admittance[carrier, 1, 2] = admittance[carrier, 2, 1] = -lattice
    return admittance


def square_gate(shift=0):
    # on for the first half period, moved later by shift samples
    return np.roll((np.arange(POINTS) < POINTS // 2).astype(float), shift)


def ideal_case(shift=0, delay=0, gain=0.3, shunt_f=SHUNT_F):
    """Parameters of a lossless class-E pair, as the block runs would write them.

    The gate is delay samples late at every rail. At the rails 25 mV below and above the
    middle one it is a further shift samples later and earlier, so a rail tone only moves
    the carrier's phase.
    """
    gates = [square_gate(delay + shift), square_gate(delay), square_gate(delay - shift)]
    drain = np.linspace(-1.0, 5.0, 7)
    return {
        "format": model.FORMAT,
        "corner": "ideal",
        "process": "tt",
        "temp_c": 27,
        "vdd_v": RAIL_V,
        "vdrain_v": VDRAIN_V,
        "carrier_hz": CARRIER_HZ,
        "switch": {
            "run": "switch",
            "gate_v": [0.0, 1.0],
            "drain_v": list(drain),
            "segment1_a": [[0.0] * len(drain), list(drain / ON_OHM)],
            "segments2to4_a": [[0.0] * len(drain)] * 2,
        },
        "drain_capacitance": {
            "run": "cdrain",
            "drain_v": [0.0, 2.0],
            "farad": [shunt_f, shunt_f],
            "fixed_f": shunt_f,
            "junction_f": 0.0,
            "phi_v": 0.7,
            "grading": 0.5,
            "segment1_gate_drain_f": 0.0,
            "segments2to4_gate_drain_f": 0.0,
        },
        "gate_coupling": {
            "run": "cdrain",
            "frequency": [CARRIER_HZ, 2 * CARRIER_HZ],
            "segment1_re": [0.0, 0.0],
            "segment1_im": [0.0, 0.0],
            "segments2to4_re": [0.0, 0.0],
            "segments2to4_im": [0.0, 0.0],
        },
        "gate": {
            "run": "drive",
            "rail_v": [RAIL_V - 0.025, RAIL_V, RAIL_V + 0.025],
            "time_s": list(np.arange(POINTS) / POINTS / CARRIER_HZ),
            "segment1_v": [list(gate) for gate in gates],
            "segments2to4_v": [[0.0] * POINTS] * 3,
            "delay_s": [0.0, 0.0, 0.0],
            "high_v": [1.0, 1.0, 1.0],
            "charge_c": [0.0, 0.0, 0.0],
            "static_a": [0.0, 0.0, 0.0],
        },
        "network": {
            "run": "network",
            "touchstone": "network.s3p",
            "ports": model.PORTS,
            "dc_feed_ohm": FEED_DC_OHM,
        },
        "rail_filter": {"run": "rail", "tone_hz": 30.5e6, "tone_v": 0.05, "gain_re": gain, "gain_im": 0.0,
                        "dc_ohm": 0.0},
    }


def nonlinear_case():
    """The ideal case with a square-law switch, a junction drain capacitance and a rounded gate."""
    parameters = ideal_case()
    gate = np.linspace(0.0, 1.6, 33)
    drain = np.linspace(-0.4, 4.0, 45)

    # symmetric long-channel law, smooth through threshold
    def current(gate, drain, threshold=0.55, slope=1.3, gain=0.02):
        width = 2 * slope * 0.0259
        level = lambda overdrive: np.log1p(np.exp(overdrive / width)) ** 2
        gate, drain = np.meshgrid(gate, drain, indexing="ij")
        return gain * width**2 * (level(gate - threshold) - level(gate - threshold - slope * drain))

    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    wave = list(0.75 + 0.55 * np.clip(2.5 * np.sin(phase - 0.3), -1, 1))
    parameters["vdrain_v"] = 0.85
    parameters["switch"].update(
        gate_v=list(gate), drain_v=list(drain),
        segment1_a=current(gate, drain).tolist(), segments2to4_a=current(gate, drain, gain=0.04).tolist(),
    )
    parameters["drain_capacitance"].update(fixed_f=0.2e-12, junction_f=0.2e-12, phi_v=0.8, grading=0.4)
    parameters["gate"].update(segment1_v=[wave] * 3, segments2to4_v=[wave] * 3)
    return parameters


def write_case(folder, parameters, feed_h=FEED_H):
    folder = Path(folder)
    order = np.arange(1, POINTS // 2 + 1)
    frequency = skrf.Frequency.from_f(order * CARRIER_HZ, unit="hz")
    scattering = skrf.network.y2s(ideal_admittance(order, feed_h), z0=model.LOAD_OHM)
    skrf.Network(frequency=frequency, s=scattering, z0=model.LOAD_OHM).write_touchstone(
        str(folder / "network.s3p")
    )
    path = folder / "model_parameters.json"
    path.write_text(json.dumps(parameters))
    return path


def side_powers(solution):
    """Carrier power into the network from both drains, from the drain waveform alone."""
    carrier = 2 * np.fft.rfft(solution.drain_v)[1] / POINTS
    return np.abs(carrier) ** 2 * solution.drain_admittance_s.real


def turn_on(solution):
    """Drain voltage and slope (per radian) as the switch closes, from a fit to the last off samples."""
    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    last = np.arange(POINTS - 16, POINTS)
    fit = np.polyfit(phase[last], solution.drain_v[last], 2)
    closing = 2 * np.pi * (POINTS - 0.5) / POINTS
    return np.polyval(fit, closing), np.polyval(np.polyder(fit), closing)


def run_model(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "ribe.model", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )


@pytest.fixture
def ideal(tmp_path):
    return model.load_parameters(write_case(tmp_path, ideal_case()))


# ideal class-E

def test_ideal_class_e_power(ideal):
    solution = model.solve(ideal)

    # two sides, each 1.363 Vdd^2 / R
    expected_mw = 1e3 * 2 * POWER_FACTOR * VDRAIN_V**2 / SIDE_OHM
    assert solution.pout_mw == pytest.approx(expected_mw, rel=0.01)
    assert solution.drain_admittance_s.real == pytest.approx(1 / SIDE_OHM, rel=1e-6)

    # lossless, so the drain supply's power all reaches the load
    assert solution.pdrain_mw == pytest.approx(solution.pout_mw, rel=1e-3)
    assert solution.drain_eff_pct == pytest.approx(100, abs=0.1)
    assert solution.prail_mw == 0
    assert solution.eff_pct == pytest.approx(solution.drain_eff_pct, rel=1e-9)
    assert 1e3 * side_powers(solution) == pytest.approx(solution.pout_mw, rel=1e-6)


def test_ideal_class_e_switches_at_zero_voltage_and_slope(ideal):
    solution = model.solve(ideal)
    level, slope = turn_on(solution)

    # 0.684 and 0.733 put the drain at ground with zero slope as the switch closes
    assert abs(level) < 0.01 * VDRAIN_V
    assert abs(slope) < 0.05 * VDRAIN_V
    assert solution.zvs_pct < 1.0
    assert abs(solution.turn_on_v) < 0.01 * VDRAIN_V

    # the drain rises well above the supply while the switch is open
    assert solution.vds_peak_v > 3 * VDRAIN_V
    assert solution.drain_dc_ma == pytest.approx(solution.pdrain_mw / (2 * VDRAIN_V), rel=1e-9)


@pytest.mark.parametrize("shunt, feed", [(1.1, 1.0), (0.9, 1.0), (1.0, 1.1), (1.0, 0.9)])
def test_detuned_class_e_leaves_zero_voltage(tmp_path, shunt, feed):
    path = write_case(tmp_path, ideal_case(shunt_f=shunt * SHUNT_F), feed_h=feed * FEED_H)
    level, slope = turn_on(model.solve(path))
    assert abs(level) > 0.1 * VDRAIN_V and abs(slope) > 0.2 * VDRAIN_V


# load, phase and pushing

@pytest.mark.parametrize("gamma, side_ohm", [(1 / 3, SIDE_OHM / 2), (-1 / 3, 2 * SIDE_OHM)])
def test_load_reflection_moves_output_power(ideal, gamma, side_ohm):
    # The lattice inverts the load, so 100 ohm at rfout (gamma 1/3) halves the drain's load
    # resistance and 25 ohm (gamma -1/3) doubles it.
    matched = model.solve(ideal)
    solution = model.solve(ideal, gamma=gamma)
    assert solution.drain_admittance_s.real == pytest.approx(1 / side_ohm, rel=1e-6)
    if side_ohm < SIDE_OHM:
        assert solution.pout_mw > 1.2 * matched.pout_mw
    else:
        assert solution.pout_mw < matched.pout_mw / 1.2

    # every watt into the drains' load reaches rfout through the lossless network
    assert 1e3 * side_powers(solution) == pytest.approx(solution.pout_mw, rel=1e-6)
    assert solution.pdrain_mw == pytest.approx(solution.pout_mw, rel=1e-3)


def test_reactive_reflection_keeps_power_balance(ideal):
    solution = model.solve(ideal, gamma=0.4j)
    assert solution.drain_admittance_s.real != pytest.approx(1 / SIDE_OHM, rel=0.05)
    assert 1e3 * side_powers(solution) == pytest.approx(solution.pout_mw, rel=1e-6)


def test_reflections_at_the_carrier_alone_match_gamma(ideal):
    gamma = 0.3 * np.exp(0.7j)
    alone = model.solve(ideal, reflections=lambda order: np.where(order == 1, gamma, 0))
    direct = model.solve(ideal, gamma=gamma)
    assert alone.gamma == gamma
    assert alone.pout_mw == pytest.approx(direct.pout_mw, rel=1e-9)
    assert alone.vds_peak_v == pytest.approx(direct.vds_peak_v, rel=1e-9)


def test_harmonic_reflections_reach_the_load(ideal):
    gamma = 0.3 * np.exp(0.7j)
    harmonics = ideal.network.harmonics(CARRIER_HZ, 0j, lambda order: 0.3 * np.exp(0.7j * order))
    expected = (1 - 0.3 * np.exp(0.7j * harmonics.order)) / (1 + 0.3 * np.exp(0.7j * harmonics.order)) / 50
    assert harmonics.load_admittance == pytest.approx(expected)
    assert model.solve(ideal, reflections=lambda order: 0.3 * np.exp(0.7j * order)).gamma == pytest.approx(gamma)


def test_reflection_of_one_at_a_harmonic_is_refused(ideal):
    with pytest.raises(model.ModelError, match="reflections"):
        model.solve(ideal, reflections=lambda order: np.where(order == 3, 1.0, 0.2))


def test_full_reflection_is_refused(ideal):
    with pytest.raises(model.ModelError, match="reflection"):
        model.solve(ideal, gamma=-1.0)


def test_output_phase_follows_the_gate(tmp_path):
    # a quarter period of delay at the gate is 90 degrees of lag at the load
    early = model.solve(write_case(tmp_path, ideal_case()))
    late = model.solve(write_case(tmp_path, ideal_case(delay=POINTS // 4)))
    lag = (early.output_phase_deg - late.output_phase_deg) % 360
    assert lag == pytest.approx(90, abs=0.01)
    assert late.pout_mw == pytest.approx(early.pout_mw, rel=1e-9)
    assert late.zvs_pct == pytest.approx(early.zvs_pct, abs=1e-6)


def test_pushing_of_a_gate_that_moves_with_the_rail(tmp_path):
    # 2 samples earlier per 25 mV is 4 / 256 of a period over 50 mV of rail
    gain = 0.3
    pushing = model.pushing(write_case(tmp_path, ideal_case(shift=2, gain=gain)))
    tone = 0.05 * gain
    beta = 2 * np.pi * 4 / POINTS / 0.05 * tone
    assert pushing.rail_tone_v == pytest.approx(tone, rel=1e-9)
    assert pushing.pm_index_rad == pytest.approx(beta, rel=1e-6)
    assert abs(pushing.am_index) < 1e-6
    assert pushing.sideband_dbc == pytest.approx(20 * np.log10(beta / 2), abs=0.01)


def test_chain_against_rail(tmp_path):
    parameters = ideal_case()
    parameters["gate"].update(delay_s=[80e-12, 78e-12, 77e-12], high_v=[1.30, 1.32, 1.35])
    chain = model.chain(write_case(tmp_path, parameters))
    assert chain.delay_s == pytest.approx(78e-12)
    assert chain.high_v == pytest.approx(1.32)
    assert chain.delay_slope_s_per_v == pytest.approx(-3e-12 / 0.05)
    assert chain.high_slope == pytest.approx(0.05 / 0.05)


def test_rail_power(tmp_path):
    parameters = ideal_case()
    parameters["gate"].update(charge_c=[3e-12, 4e-12, 5e-12], static_a=[1e-4, 2e-4, 3e-4])
    solution = model.solve(write_case(tmp_path, parameters), rail_v=RAIL_V + 0.0125)
    rail = RAIL_V + 0.0125
    expected_mw = 1e3 * rail * (4.5e-12 * CARRIER_HZ + 2.5e-4)
    assert solution.prail_mw == pytest.approx(expected_mw, rel=1e-9)
    total_mw = solution.pdrain_mw + expected_mw
    assert solution.eff_pct == pytest.approx(100 * solution.pout_mw / total_mw, rel=1e-9)


def test_frequency_outside_the_band_is_refused(ideal):
    with pytest.raises(model.ModelError, match="band"):
        model.solve(ideal, frequency_hz=1.01 * CARRIER_HZ)


# drain charge

@pytest.mark.parametrize("grading", [0.0, 0.3, 1.0, 1.5])
def test_charge_is_the_integral_of_the_capacitance(grading):
    capacitance = model.DrainCapacitance(fixed_f=50e-15, junction_f=200e-15, phi_v=0.8, grading=grading)
    drain = np.linspace(-0.7, 4.0, 4701)
    step = drain[1] - drain[0]
    slope = np.gradient(capacitance.charge(drain), step)
    assert slope[1:-1] == pytest.approx(capacitance.capacitance(drain)[1:-1], rel=1e-5)
    assert capacitance.charge(np.array([0.0]))[0] == 0
    assert capacitance.capacitance(np.array([0.0]))[0] == pytest.approx(250e-15, rel=1e-12)


# Newton

def test_nonlinear_switch_converges_with_power_balance(tmp_path):
    solution = model.solve(write_case(tmp_path, nonlinear_case()))
    assert solution.newton_steps < model.MAX_STEPS

    # DC in is carrier out plus switch and feed loss, both sides
    switch_mw = 2e3 * np.mean(solution.switch_a * solution.drain_v)
    feed_mw = 2e3 * (solution.drain_dc_ma / 1e3) ** 2 * FEED_DC_OHM
    assert solution.pdrain_mw == pytest.approx(solution.pout_mw + switch_mw + feed_mw, rel=1e-3)
    assert 0.05 < switch_mw / solution.pdrain_mw < 0.5
    assert solution.drain_v.min() < 0


def test_supply_ramp_reaches_the_direct_solution(tmp_path, monkeypatch):
    path = write_case(tmp_path, nonlinear_case())
    direct = model.solve(path)

    # refuse the first attempt from the flat start, so the ramp must take over
    attempts = []
    newton = model.newton

    def stall_first(system, drain):
        attempts.append(drain)
        return (None, 1) if len(attempts) == 1 else newton(system, drain)

    monkeypatch.setattr(model, "newton", stall_first)
    ramped = model.solve(path)
    assert len(attempts) > 2
    assert ramped.drain_v == pytest.approx(direct.drain_v, abs=1e-6)


def test_stalled_newton_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "MAX_STEPS", 1)
    with pytest.raises(model.ModelError, match="did not converge"):
        model.solve(write_case(tmp_path, nonlinear_case()))


# garbled parameter files

def drop(section, key):
    def change(parameters):
        del parameters[section][key]
    return change


def put(section, key, value):
    def change(parameters):
        parameters[section][key] = value
    return change


def put_top(key, value):
    def change(parameters):
        parameters[key] = value
    return change


def drop_row(section, key):
    def change(parameters):
        parameters[section][key] = parameters[section][key][:-1]
    return change


def spoil(section, key, value):
    def change(parameters):
        parameters[section][key][1] = value
    return change


GARBLED = {
    "wrong format": (put_top("format", "ribe model parameters 0"), r"format is 'ribe model parameters 0'"),
    "missing section": (lambda parameters: parameters.pop("rail_filter"), r"missing key rail_filter$"),
    "missing key": (drop("switch", "drain_v"), r"missing key switch\.drain_v$"),
    "missing run": (drop("network", "run"), r"missing key network\.run$"),
    "short table": (drop_row("switch", "segment1_a"), r"switch\.segment1_a is 1 x 7, expected 2 x 7"),
    "short gates": (drop_row("gate", "segments2to4_v"), r"gate\.segments2to4_v is 2 x 256, expected 3 x 256"),
    "ragged table": (spoil("switch", "segments2to4_a", [0.0] * 6), r"switch\.segments2to4_a is not a list"),
    "short list": (drop_row("gate", "static_a"), r"gate\.static_a is 2, expected 3"),
    "nan in table": (
        spoil("drain_capacitance", "farad", float("nan")), r"drain_capacitance\.farad holds a non-finite",
    ),
    "nan in waveform": (
        lambda parameters: parameters["gate"]["segment1_v"][1].__setitem__(7, float("nan")),
        r"gate\.segment1_v holds a non-finite",
    ),
    "infinite number": (put("network", "dc_feed_ohm", float("inf")), r"network\.dc_feed_ohm is not finite"),
    "text for a number": (put("rail_filter", "gain_re", "0.3"), r"rail_filter\.gain_re is not a number"),
    "null number": (put_top("carrier_hz", None), r"carrier_hz is not a number"),
    "descending rails": (put("gate", "rail_v", [1.225, 1.2, 1.175]), r"gate\.rail_v is not in ascending"),
    "ports": (put("network", "ports", ["drain_n", "drain_p", "rfout"]), r"network\.ports is"),
    "missing touchstone": (put("network", "touchstone", "absent.s3p"), r"network\.touchstone: no file"),
    "gate above the table": (put("switch", "gate_v", [0.0, 0.8]), r"gate\.segment1_v reaches 1 V, above"),
    "zero feed": (put("network", "dc_feed_ohm", 0.0), r"network\.dc_feed_ohm is 0.0, not positive"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_parameters_fail(tmp_path, name):
    change, message = GARBLED[name]
    parameters = ideal_case()
    change(parameters)
    path = write_case(tmp_path, parameters)
    with pytest.raises(model.ModelError, match=message):
        model.load_parameters(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load_parameters(tmp_path / "model_parameters.json")


def test_truncated_file_fails():
    with pytest.raises(model.ModelError, match="model_truncated.json is not JSON"):
        model.load_parameters(CASES / "model_truncated.json")


def test_touchstone_of_two_ports_fails(tmp_path):
    path = write_case(tmp_path, ideal_case())
    two_port = skrf.Network(str(tmp_path / "network.s3p")).subnetwork([0, 1])
    two_port.write_touchstone(str(tmp_path / "network"))
    parameters = ideal_case()
    parameters["network"]["touchstone"] = "network.s2p"
    path.write_text(json.dumps(parameters))
    with pytest.raises(model.ModelError, match="network.s2p has 2 ports, expected 3"):
        model.load_parameters(path)


# command line

def test_command_line_prints_every_figure(tmp_path):
    path = write_case(tmp_path, ideal_case(shift=2))
    result = run_model(str(path))
    assert result.returncode == 0, result.stderr

    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURES
    values = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    solution = model.solve(path)
    assert values["pout_dbm"] == pytest.approx(solution.pout_dbm, abs=1e-4)
    assert values["sideband_dbc"] == pytest.approx(model.sideband_dbc(path), abs=1e-4)

    # every figure says which block runs it came from
    assert "pout_dbm from runs switch, cdrain, drive, network" in result.stderr
    assert "prail_mw from runs drive" in result.stderr
    assert "sideband_dbc from runs switch, cdrain, drive, network, rail" in result.stderr


def test_sources_name_every_figure(ideal):
    lines = model.sources(ideal)
    assert [line.split(" from runs ")[0] for line in lines] == FIGURES
    assert "h3_dbc from runs switch, cdrain, drive, network, rail" in lines
    assert "prail_mw from runs drive, rail" in lines


@pytest.mark.parametrize("name", ["missing key", "short table", "nan in table", "missing touchstone"])
def test_command_line_fails_on_garbled_parameters(tmp_path, name):
    change = GARBLED[name][0]
    parameters = ideal_case()
    change(parameters)
    result = run_model(str(write_case(tmp_path, parameters)))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("ribe.model: ")
    assert len(result.stderr.splitlines()) == 1


@pytest.mark.parametrize("arguments", [[], ["missing.json"], [str(CASES / "model_truncated.json")]])
def test_command_line_fails_without_parameters(arguments):
    result = run_model(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
