import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.special import jv

from ribe import model

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

CARRIER_HZ = 2.44e9
OMEGA = 2 * np.pi * CARRIER_HZ
POINTS = model.POINTS
PHASE = np.arange(POINTS) / POINTS
TONE_CYCLES = 80
TONE_PHASE = 2 * np.pi * np.arange(TONE_CYCLES) / TONE_CYCLES
FIGURES = [
    "pout_dbm", "drain_eff_pct", "eff_pct", "pdrain_mw", "prail_mw", "vds_peak_v", "drain_min_v",
    "sideband_dbc", "pout_low_dbm", "eff_low_pct", "vds_peak_low_v",
]

# Finite DC-feed class-E at q = 1.412, where the load needs no series reactance
# ("Analytical design equations for class-E power amplifiers", Acar, Annema and Nauta,
# IEEE Trans. Circuits and Systems I, 2007): P R / Vdd^2, w C R and w L / R.
POWER_FACTOR = 1.363
SHUNT_FACTOR = 0.684
FEED_FACTOR = 0.733

SIDE_OHM = 100.0
VDRAIN_V = 1.0
VDRAIN_LOW_V = 0.4
RAIL_V = 1.2
ON_OHM = 1e-3
FEED_DC_OHM = 1e-3
SHUNT_F = SHUNT_FACTOR / (OMEGA * SIDE_OHM)
FEED_H = FEED_FACTOR * SIDE_OHM / OMEGA

# linear switch of the known-answer cases
LINEAR_S = 4e-3
GATE_DRAIN_F = (40e-15, 90e-15)

# harmonics compared against a phasor solution, Nyquist left out
ORDER = np.arange(1, POINTS // 2)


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


def network_admittance(order):
    """What one drain sees of the ideal network with 50 ohm at rfout."""
    return 1 / (1j * order * OMEGA * FEED_H) + np.where(order == 1, 1 / SIDE_OHM, 0.0)


def square_gate(shift=0):
    # on for the first half period, moved later by shift samples
    return np.roll((np.arange(POINTS) < POINTS // 2).astype(float), shift)


def smooth_gate(delay_rad=0.0, scale=1.0):
    """A gate of three lines, so a delay of any fraction of a sample is exact."""
    phase = 2 * np.pi * PHASE - delay_rad
    return scale * (0.5 + 0.3 * np.cos(phase) + 0.08 * np.cos(3 * phase + 0.4))


def spectrum(wave):
    return np.fft.rfft(wave)[:POINTS // 2]


# parameter files

def drain_section(name, shunt_f):
    return {
        "run": f"cdrain_{name}",
        "segment1_gate_drain_f": 0.0,
        "segments2to4_gate_drain_f": 0.0,
        "drain_v": [-1.0, 5.0],
        "farad": [shunt_f, shunt_f],
        "fixed_f": shunt_f,
        "junction_f": 0.0,
        "phi_v": 0.7,
        "grading": 0.5,
        "fit_rms": 0.0,
        "frequency": [CARRIER_HZ, 2 * CARRIER_HZ],
        "loss_re": [0.0, 0.0],
        "loss_im": [0.0, 0.0],
    }


def coupling_section(name):
    return {
        "run": f"cdrain_{name}",
        "frequency": [CARRIER_HZ, 2 * CARRIER_HZ],
        "segment1_re": [0.0, 0.0],
        "segment1_im": [0.0, 0.0],
        "segments2to4_re": [0.0, 0.0],
        "segments2to4_im": [0.0, 0.0],
    }


def gate_section(name, segment1, segments2to4):
    return {
        "run": f"drive_{name}",
        "rail_v": [RAIL_V - 0.025, RAIL_V, RAIL_V + 0.025],
        "time_s": (PHASE / CARRIER_HZ).tolist(),
        "segment1_v": [list(segment1)] * 3,
        "segments2to4_v": [list(segments2to4)] * 3,
        "delay_s": [0.0, 0.0, 0.0],
        "high_v": [1.0, 1.0, 1.0],
        "charge_c": [0.0, 0.0, 0.0],
        "static_a": [0.0, 0.0, 0.0],
    }


def range_section(name, vdrain, gate, shunt_f):
    return {
        "vdrain_v": vdrain,
        "drain": drain_section(name, shunt_f),
        "coupling": coupling_section(name),
        "gate": gate_section(name, gate, np.zeros(POINTS)),
        "moving": {"run": f"moving_{name}", "rail_v": [RAIL_V], "charge_c": [0.0]},
    }


def tone_section(segment1, segments2to4=None):
    """One gate waveform a carrier cycle, over one period of the rail tone."""
    if segments2to4 is None:
        segments2to4 = np.zeros((TONE_CYCLES, POINTS))
    return {
        "run": "tone",
        "tone_hz": CARRIER_HZ / TONE_CYCLES,
        "tone_v": 0.05,
        "rail_v": RAIL_V,
        "time_s": (PHASE / CARRIER_HZ).tolist(),
        "segment1_v": np.asarray(segment1, dtype=float).tolist(),
        "segments2to4_v": np.asarray(segments2to4, dtype=float).tolist(),
    }


def ideal_case(delay=0, shunt_f=SHUNT_F):
    """Parameters of a lossless class-E pair, as the block runs would write them.

    The gate is a square wave delay samples late, the same at every rail, in both ranges and
    in every cycle of the tone.
    """
    gate = square_gate(delay)
    drain = np.linspace(-1.0, 5.0, 7)
    return {
        "format": model.FORMAT,
        "corner": "ideal",
        "process": "tt",
        "temp_c": 27,
        "vdd_v": RAIL_V,
        "carrier_hz": CARRIER_HZ,
        "switch": {
            "run": "switch",
            "gate_v": [0.0, 1.0],
            "drain_v": list(drain),
            "segment1_a": [[0.0] * len(drain), list(drain / ON_OHM)],
            "segments2to4_a": [[0.0] * len(drain)] * 2,
        },
        "network": {
            "run": "network",
            "touchstone": "network.s3p",
            "ports": model.PORTS,
            "dc_feed_ohm": FEED_DC_OHM,
        },
        "rail_filter": {"run": "rail", "dc_ohm": 0.0},
        "tone": tone_section([gate] * TONE_CYCLES),
        "high": range_section("high", VDRAIN_V, gate, shunt_f),
        "low": range_section("low", VDRAIN_LOW_V, gate, shunt_f),
    }


def linear_switch(conductance=LINEAR_S, transconductance=(0.0, 0.0)):
    """I = G v + gm1 g1 + gm2 (g2 - lowest gate), which the tables' splines hold exactly."""
    gate = np.array([-1.0, 2.0])
    drain = np.linspace(-1.0, 5.0, 7)
    gates, drains = np.meshgrid(gate, drain, indexing="ij")
    return {
        "run": "switch",
        "gate_v": gate.tolist(),
        "drain_v": drain.tolist(),
        "segment1_a": (conductance * drains + transconductance[0] * gates).tolist(),
        "segments2to4_a": (transconductance[1] * (gates - gate[0])).tolist(),
    }


def linear_case(segment1, segments2to4, **switch):
    parameters = ideal_case()
    parameters["switch"] = linear_switch(**switch)
    set_gates(parameters["high"], segment1, segments2to4)
    return parameters


def set_gates(section, segment1, segments2to4):
    section["gate"].update(segment1_v=[list(segment1)] * 3, segments2to4_v=[list(segments2to4)] * 3)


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

    others = current(gate, drain, gain=0.04)
    parameters["switch"].update(
        gate_v=list(gate), drain_v=list(drain),
        segment1_a=current(gate, drain).tolist(), segments2to4_a=(others - others[0]).tolist(),
    )

    phase = 2 * np.pi * PHASE
    wave = 0.75 + 0.55 * np.clip(2.5 * np.sin(phase - 0.3), -1, 1)
    for name, vdrain in (("high", 0.85), ("low", 0.3)):
        section = parameters[name]
        section["vdrain_v"] = vdrain
        section["drain"].update(fixed_f=0.2e-12, junction_f=0.2e-12, phi_v=0.8, grading=0.4)
        set_gates(section, wave, wave)
    parameters["tone"] = tone_section([wave] * TONE_CYCLES, [wave] * TONE_CYCLES)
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
    phase = 2 * np.pi * PHASE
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

def test_ideal_network_as_each_drain_sees_it(ideal):
    harmonics = ideal.network.harmonics(CARRIER_HZ, 0j)
    assert harmonics.drain_admittance == pytest.approx(network_admittance(harmonics.order), rel=1e-6)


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

    # the drain rises well above the supply while the switch is open, and barely below ground
    assert solution.vds_peak_v == solution.drain_v.max() > 3 * VDRAIN_V
    assert solution.drain_min_v == solution.drain_v.min()
    assert abs(solution.drain_min_v) < 0.01 * VDRAIN_V
    assert solution.drain_dc_ma == pytest.approx(solution.pdrain_mw / (2 * VDRAIN_V), rel=1e-9)
    assert solution.out_of_table == ""


@pytest.mark.parametrize("shunt, feed", [(1.1, 1.0), (0.9, 1.0), (1.0, 1.1), (1.0, 0.9)])
def test_detuned_class_e_leaves_zero_voltage(tmp_path, shunt, feed):
    path = write_case(tmp_path, ideal_case(shunt_f=shunt * SHUNT_F), feed_h=feed * FEED_H)
    level, slope = turn_on(model.solve(path))
    assert abs(level) > 0.1 * VDRAIN_V and abs(slope) > 0.2 * VDRAIN_V


# ranges

def test_low_range_takes_its_own_supply(ideal):
    # The ideal switch is linear in the drain for a given gate, so the waveform scales with the supply.
    high = model.solve(ideal)
    low = model.solve(ideal, mode="low")
    ratio = VDRAIN_LOW_V / VDRAIN_V
    assert (low.mode, low.vdrain_v) == ("low", VDRAIN_LOW_V)
    assert low.drain_v == pytest.approx(ratio * high.drain_v, rel=1e-6, abs=1e-9)
    assert low.pout_mw == pytest.approx(ratio**2 * high.pout_mw, rel=1e-6)


def test_low_range_takes_its_own_gate(tmp_path):
    parameters = ideal_case()
    set_gates(parameters["low"], square_gate(POINTS // 4), np.zeros(POINTS))
    path = write_case(tmp_path, parameters)
    high = model.solve(path)
    low = model.solve(path, mode="low")
    lag = (high.output_phase_deg - low.output_phase_deg) % 360
    assert lag == pytest.approx(90, abs=0.01)


def test_unknown_range_is_refused(ideal):
    with pytest.raises(model.ModelError, match="no range 'middle'"):
        model.solve(ideal, mode="middle")


# load and phase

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


def test_frequency_outside_the_band_is_refused(ideal):
    with pytest.raises(model.ModelError, match="band"):
        model.solve(ideal, frequency_hz=1.01 * CARRIER_HZ)


def test_output_phase_follows_the_gate(tmp_path):
    # a quarter period of delay at the gate is 90 degrees of lag at the load
    early = model.solve(write_case(tmp_path, ideal_case()))
    late = model.solve(write_case(tmp_path, ideal_case(delay=POINTS // 4)))
    lag = (early.output_phase_deg - late.output_phase_deg) % 360
    assert lag == pytest.approx(90, abs=0.01)
    assert late.pout_mw == pytest.approx(early.pout_mw, rel=1e-9)
    assert late.vds_peak_v == pytest.approx(early.vds_peak_v, rel=1e-9)


# known answers: drain terms against their phasor solution

def test_drive_edges_through_the_gate_drain_capacitance(tmp_path):
    segment1, segments2to4 = square_gate(), smooth_gate(delay_rad=1.0)
    parameters = linear_case(segment1, segments2to4)
    parameters["high"]["drain"].update(segment1_gate_drain_f=GATE_DRAIN_F[0],
                                       segments2to4_gate_drain_f=GATE_DRAIN_F[1])
    solution = model.solve(write_case(tmp_path, parameters))

    # Cgd dg/dt flows into the drain: (G + j k w C + Y_k) V_k = j k w (Cgd1 G1_k + Cgd2 G2_k)
    edges = 1j * ORDER * OMEGA * (GATE_DRAIN_F[0] * spectrum(segment1)[ORDER]
                                  + GATE_DRAIN_F[1] * spectrum(segments2to4)[ORDER])
    expected = edges / (LINEAR_S + 1j * ORDER * OMEGA * SHUNT_F + network_admittance(ORDER))
    drain = spectrum(solution.drain_v)
    assert drain[ORDER] == pytest.approx(expected, rel=1e-4, abs=1e-7 * np.abs(expected).max())
    assert drain[0] / POINTS == pytest.approx(VDRAIN_V / (1 + FEED_DC_OHM * LINEAR_S), rel=1e-9)


def test_gates_follow_the_drain_through_a_constant_coupling(tmp_path):
    transconductance = (0.02, 0.01)
    coupling = (0.4, -0.3)
    segment1, segments2to4 = smooth_gate(), smooth_gate(delay_rad=2.0)
    parameters = linear_case(segment1, segments2to4, transconductance=transconductance)
    parameters["high"]["coupling"].update(segment1_re=[coupling[0]] * 2, segments2to4_re=[coupling[1]] * 2)
    solution = model.solve(write_case(tmp_path, parameters))

    # the switch sees g + K v at every harmonic, and nothing at DC
    drive = transconductance[0] * spectrum(segment1)[ORDER] + transconductance[1] * spectrum(segments2to4)[ORDER]
    fed_back = transconductance[0] * coupling[0] + transconductance[1] * coupling[1]
    expected = -drive / (LINEAR_S + fed_back + 1j * ORDER * OMEGA * SHUNT_F + network_admittance(ORDER))
    drain = spectrum(solution.drain_v)
    assert drain[ORDER] == pytest.approx(expected, rel=1e-4, abs=1e-7 * np.abs(expected).max())

    switch_dc = transconductance[0] * segment1.mean() + transconductance[1] * (segments2to4.mean() + 1.0)
    dc = (VDRAIN_V / FEED_DC_OHM - switch_dc) / (LINEAR_S + 1 / FEED_DC_OHM)
    assert drain[0] / POINTS == pytest.approx(dc, rel=1e-9)

    # the coupled gates stay inside the switch table, so no term was clipped
    assert solution.segment1_gate_v - segment1 == pytest.approx(coupling[0] * (solution.drain_v - dc), abs=1e-9)
    assert solution.out_of_table == ""


@pytest.mark.parametrize("conductance", [0.0, 3e-3])
def test_drain_loss_joins_the_network_admittance(tmp_path, conductance):
    segment1, segments2to4 = square_gate(), smooth_gate(delay_rad=1.0)
    parameters = linear_case(segment1, segments2to4)
    parameters["high"]["drain"].update(segment1_gate_drain_f=GATE_DRAIN_F[0],
                                       segments2to4_gate_drain_f=GATE_DRAIN_F[1],
                                       loss_re=[conductance, conductance])
    solution = model.solve(write_case(tmp_path, parameters))

    edges = 1j * ORDER * OMEGA * (GATE_DRAIN_F[0] * spectrum(segment1)[ORDER]
                                  + GATE_DRAIN_F[1] * spectrum(segments2to4)[ORDER])
    admittance = LINEAR_S + conductance + 1j * ORDER * OMEGA * SHUNT_F + network_admittance(ORDER)
    expected = edges / admittance
    drain = spectrum(solution.drain_v)
    assert drain[ORDER] == pytest.approx(expected, rel=1e-4, abs=1e-7 * np.abs(expected).max())
    assert drain[0] / POINTS == pytest.approx(VDRAIN_V / (1 + FEED_DC_OHM * LINEAR_S), rel=1e-9)

    # the loss is the switch's own, so the network's admittance is reported without it
    assert solution.drain_admittance_s == pytest.approx(network_admittance(1), rel=1e-6)


def test_capacitive_drain_loss_is_a_larger_capacitance(tmp_path):
    # j 2 pi f dC at every harmonic adds to j k w C, which is the same as fixed_f + dC
    extra_f = 0.1 * SHUNT_F
    segment1, segments2to4 = square_gate(), smooth_gate(delay_rad=1.0)
    parameters = linear_case(segment1, segments2to4)
    parameters["high"]["drain"].update(segment1_gate_drain_f=GATE_DRAIN_F[0],
                                       segments2to4_gate_drain_f=GATE_DRAIN_F[1])
    larger = json.loads(json.dumps(parameters))
    larger["high"]["drain"].update(fixed_f=SHUNT_F + extra_f, farad=[SHUNT_F + extra_f] * 2)
    frequency = [CARRIER_HZ, POINTS // 2 * CARRIER_HZ]
    parameters["high"]["drain"].update(frequency=frequency, loss_im=[2 * np.pi * f * extra_f for f in frequency])

    lossy = model.solve(write_case(tmp_path, parameters))
    direct = model.solve(write_case(tmp_path, larger))
    assert lossy.drain_v == pytest.approx(direct.drain_v, abs=1e-9)


# known answers: supplies

def test_local_rail_and_rail_power_behind_the_filter(tmp_path):
    resistance = 10.0
    charge = np.array([3e-12, 4e-12, 5e-12])
    static = np.array([1e-4, 2e-4, 3e-4])
    moving = 0.8e-12
    parameters = ideal_case()
    parameters["rail_filter"]["dc_ohm"] = resistance
    parameters["high"]["gate"].update(rail_v=[1.1, 1.2, 1.3], charge_c=charge.tolist(), static_a=static.tolist())
    parameters["high"]["moving"]["charge_c"] = [moving]
    solution = model.solve(write_case(tmp_path, parameters))

    # Both rails draw I(l) = a + b l, linear over the rails, and each filter carries half,
    # so l = rail - R (a + b l) / 2.
    rails = parameters["high"]["gate"]["rail_v"]
    slope = ((charge[2] - charge[0]) * CARRIER_HZ + static[2] - static[0]) / (rails[2] - rails[0])
    offset = charge[0] * CARRIER_HZ + static[0] + moving * CARRIER_HZ - slope * rails[0]
    local = (RAIL_V - resistance * offset / 2) / (1 + resistance * slope / 2)
    current = offset + slope * local
    assert solution.local_rail_v == pytest.approx(local, abs=1e-7)
    assert RAIL_V - solution.local_rail_v == pytest.approx(resistance * current / 2, rel=1e-4)

    # the pin, not the local rail, supplies that current
    assert solution.prail_mw == pytest.approx(1e3 * RAIL_V * current, rel=1e-6)
    assert solution.eff_pct == pytest.approx(100 * solution.pout_mw / (solution.pdrain_mw + solution.prail_mw),
                                             rel=1e-9)


def test_rail_power_at_a_rail_between_the_stored_ones(tmp_path):
    parameters = ideal_case()
    parameters["high"]["gate"].update(charge_c=[3e-12, 4e-12, 5e-12], static_a=[1e-4, 2e-4, 3e-4])
    rail = RAIL_V + 0.0125
    solution = model.solve(write_case(tmp_path, parameters), rail_v=rail)
    expected_mw = 1e3 * rail * (4.5e-12 * CARRIER_HZ + 2.5e-4)
    assert solution.local_rail_v == rail
    assert solution.prail_mw == pytest.approx(expected_mw, rel=1e-9)


def test_moving_charge_adds_its_rail_power(tmp_path):
    moving = 0.8e-12
    parameters = ideal_case()
    parameters["high"]["gate"].update(charge_c=[4e-12] * 3, static_a=[2e-4] * 3)
    still = model.solve(write_case(tmp_path, parameters))
    parameters["high"]["moving"]["charge_c"] = [moving]
    solution = model.solve(write_case(tmp_path, parameters))

    added_mw = 1e3 * RAIL_V * moving * CARRIER_HZ
    assert still.prail_moving_mw == 0
    assert solution.prail_moving_mw == pytest.approx(added_mw, rel=1e-9)
    assert solution.prail_mw - still.prail_mw == pytest.approx(added_mw, rel=1e-9)
    assert solution.pout_mw == pytest.approx(still.pout_mw, rel=1e-9)
    assert solution.eff_pct == pytest.approx(100 * still.pout_mw / (still.pdrain_mw + still.prail_mw + added_mw),
                                             rel=1e-9)


def test_moving_charge_between_measured_rails(tmp_path):
    # three measured local rails: linear between them, and a local rail beyond them is flagged
    parameters = ideal_case()
    parameters["high"]["gate"].update(rail_v=[1.0, 1.2, 1.4], charge_c=[0.0] * 3, static_a=[0.0] * 3)
    parameters["high"]["moving"].update(rail_v=[1.1, 1.2, 1.3], charge_c=[3e-13, 2e-13, 1e-13])
    path = write_case(tmp_path, parameters)
    between = model.solve(path, rail_v=1.15)
    assert between.prail_moving_mw == pytest.approx(1e3 * 1.15 * 2.5e-13 * CARRIER_HZ, rel=1e-9)
    assert between.out_of_table == ""
    beyond = model.solve(path, rail_v=1.35)
    assert "the local rail reaches 1.35 V, above high.moving.rail_v (1.3 V)" in beyond.out_of_table


def test_descending_moving_rails_are_refused(tmp_path):
    parameters = ideal_case()
    parameters["high"]["moving"].update(rail_v=[1.2, 1.1], charge_c=[1e-13, 2e-13])
    with pytest.raises(model.ModelError, match=r"high\.moving\.rail_v is not in ascending order"):
        model.load_parameters(write_case(tmp_path, parameters))


def test_local_rail_outside_the_stored_rails_is_refused(tmp_path):
    parameters = ideal_case()
    parameters["rail_filter"]["dc_ohm"] = 100.0
    parameters["high"]["gate"]["static_a"] = [2e-3] * 3
    with pytest.raises(model.ModelError, match="outside gate.rail_v"):
        model.solve(write_case(tmp_path, parameters))


# known answers: supply pushing

def tone_case(segment1_rows):
    """The linear switch driven by the gate of its own transconductance, cycle by cycle."""
    parameters = linear_case(smooth_gate(), np.zeros(POINTS), transconductance=(0.02, 0.0))
    parameters["tone"] = tone_section(segment1_rows)
    return parameters


def test_steady_tone_run_gives_the_steady_carrier(tmp_path):
    path = write_case(tmp_path, tone_case([smooth_gate()] * TONE_CYCLES))
    pushing = model.pushing(path)
    carrier = model.solve(path).load_v
    assert pushing.envelope_v == pytest.approx(np.full(TONE_CYCLES, carrier), rel=1e-9)
    assert pushing.sideband_dbc < -200
    assert pushing.out_of_table == ""


def test_amplitude_modulated_gate_gives_its_sideband(tmp_path):
    depth = 0.05
    scale = 1 + depth * np.sin(TONE_PHASE)
    path = write_case(tmp_path, tone_case([smooth_gate(scale=value) for value in scale]))
    pushing = model.pushing(path)

    # the carrier follows the gate's amplitude, so each sideband is m / 2
    carrier = model.solve(path).load_v
    assert pushing.envelope_v == pytest.approx(scale * carrier, rel=1e-6)
    assert pushing.upper_v / pushing.carrier_v == pytest.approx(depth / 2, rel=1e-6)
    assert pushing.lower_v / pushing.carrier_v == pytest.approx(depth / 2, rel=1e-6)
    assert pushing.sideband_dbc == pytest.approx(20 * np.log10(depth / 2), abs=1e-3)


def test_phase_modulated_gate_gives_its_sideband(tmp_path):
    beta = 0.02
    delays = beta * np.sin(TONE_PHASE)
    path = write_case(tmp_path, tone_case([smooth_gate(delay_rad=delay) for delay in delays]))
    pushing = model.pushing(path)

    # A delay of d radians at the gate is exp(-j d) at the carrier. The sideband is
    # J1(beta) / J0(beta), which is beta / 2 to within beta^2 / 8.
    carrier = model.solve(path).load_v
    assert pushing.envelope_v == pytest.approx(np.exp(-1j * delays) * carrier, rel=1e-6)
    assert pushing.upper_v / pushing.carrier_v == pytest.approx(jv(1, beta) / jv(0, beta), rel=1e-6)
    assert pushing.sideband_dbc == pytest.approx(20 * np.log10(beta / 2), abs=1e-3)


@pytest.mark.parametrize("depth", [0.01, -0.01])
def test_sideband_is_the_larger_of_the_two(tmp_path, depth):
    # AM in quadrature with PM: (1 + m sin) exp(-j beta cos) has lines J1 (1 + m / beta)
    # above the carrier and J1 (1 - m / beta) below it, J0 at the carrier
    beta = 0.03
    scale = 1 + depth * np.sin(TONE_PHASE)
    delays = beta * np.cos(TONE_PHASE)
    rows = [smooth_gate(delay_rad=delay, scale=value) for delay, value in zip(delays, scale)]
    pushing = model.pushing(write_case(tmp_path, tone_case(rows)))

    ratio = jv(1, beta) / jv(0, beta)
    upper, lower = ratio * (1 + depth / beta), ratio * abs(1 - depth / beta)
    assert pushing.upper_v / pushing.carrier_v == pytest.approx(upper, rel=1e-6)
    assert pushing.lower_v / pushing.carrier_v == pytest.approx(lower, rel=1e-6)
    assert pushing.sideband_dbc == pytest.approx(20 * np.log10(max(upper, lower)), abs=1e-4)


def test_tone_gates_wrap_over_the_period():
    # a table coarser than the model's grid interpolates from its last sample back to its first
    phase = np.arange(64) / 64
    wave = np.sin(2 * np.pi * phase)[None, :]
    tone = model.Tone(tone_hz=1.0, tone_v=1.0, rail_v=1.0, phase=phase, segment1_v=wave, segments2to4_v=wave)
    drive = model.Drive(np.array([1.0, 2.0]), phase, np.repeat(wave, 2, axis=0), np.repeat(wave, 2, axis=0),
                        *[np.zeros(2)] * 4)
    gates = tone.gates(0, PHASE)
    assert gates[0] == pytest.approx(drive.gates(1.0, PHASE)[0], abs=1e-12)
    assert gates[0][-1] == pytest.approx(np.sin(2 * np.pi * PHASE[-1]), abs=2e-3)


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


def test_nonlinear_power_balance_counts_the_drain_loss(tmp_path):
    # a conductance at every harmonic but DC takes g (v - mean v) and so g var(v) a side
    conductance = 2e-3
    parameters = nonlinear_case()
    parameters["high"]["drain"]["loss_re"] = [conductance, conductance]
    solution = model.solve(write_case(tmp_path, parameters))

    switch_mw = 2e3 * np.mean(solution.switch_a * solution.drain_v)
    feed_mw = 2e3 * (solution.drain_dc_ma / 1e3) ** 2 * FEED_DC_OHM
    loss_mw = 2e3 * conductance * solution.drain_v.var()
    assert 0.1 < loss_mw / solution.pdrain_mw < 0.5
    assert solution.pdrain_mw == pytest.approx(solution.pout_mw + switch_mw + feed_mw + loss_mw, rel=1e-3)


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


def test_nonlinear_tone_run_is_solved_every_cycle(tmp_path):
    pushing = model.pushing(write_case(tmp_path, nonlinear_case()))
    steady = model.solve(write_case(tmp_path, nonlinear_case()))
    assert pushing.envelope_v == pytest.approx(np.full(TONE_CYCLES, steady.load_v), rel=1e-6)


# out of the tables

def test_solution_inside_every_table_is_not_flagged(ideal):
    assert model.solve(ideal).out_of_table == ""
    assert model.solve(ideal, mode="low").out_of_table == ""
    assert model.pushing(ideal).out_of_table == ""


def test_drain_below_the_switch_table_is_flagged(tmp_path):
    parameters = ideal_case()
    drain = np.linspace(0.5, 5.0, 7)
    parameters["switch"].update(drain_v=list(drain), segment1_a=[[0.0] * 7, list(drain / ON_OHM)])
    solution = model.solve(write_case(tmp_path, parameters))
    assert solution.drain_min_v < 0.5
    assert "below switch.drain_v (0.5 V)" in solution.out_of_table
    assert "capacitance" not in solution.out_of_table


@pytest.mark.parametrize("sweep, found", [
    ([0.2, 5.0], "below the drain capacitance sweep (0.2 V)"),
    ([-1.0, 3.0], "above the drain capacitance sweep (3 V)"),
])
def test_drain_outside_the_capacitance_sweep_is_flagged(tmp_path, sweep, found):
    parameters = ideal_case()
    parameters["high"]["drain"]["drain_v"] = sweep
    solution = model.solve(write_case(tmp_path, parameters))
    assert found in solution.out_of_table
    assert "switch.drain_v" not in solution.out_of_table


def test_figures_refuse_a_solution_outside_the_tables(tmp_path):
    parameters = ideal_case()
    parameters["low"]["drain"]["drain_v"] = [0.2, 5.0]
    with pytest.raises(model.ModelError, match=r"^low: drain reaches .* below the drain capacitance sweep"):
        model.figures(write_case(tmp_path, parameters))


def test_figures_refuse_a_tone_cycle_outside_the_tables(tmp_path):
    parameters = ideal_case()
    rows = [square_gate()] * TONE_CYCLES
    rows[17] = square_gate() - 0.2
    parameters["tone"] = tone_section(rows)
    path = write_case(tmp_path, parameters)
    found = model.pushing(path).out_of_table
    assert found.startswith("cycle 17: segment 1's gate reaches -0.2 V, below switch.gate_v")
    with pytest.raises(model.ModelError, match=r"^tone: cycle 17: "):
        model.figures(path)


# garbled parameter files

def place(parameters, path):
    *parents, key = path.split(".")
    for name in parents:
        parameters = parameters[name]
    return parameters, key


def drop(path):
    def change(parameters):
        section, key = place(parameters, path)
        del section[key]
    return change


def put(path, value):
    def change(parameters):
        section, key = place(parameters, path)
        section[key] = value
    return change


def drop_row(path):
    def change(parameters):
        section, key = place(parameters, path)
        section[key] = section[key][:-1]
    return change


def spoil(path, index, value):
    def change(parameters):
        section, key = place(parameters, path)
        section[key][index] = value
    return change


GARBLED = {
    "wrong format": (put("format", "ribe model parameters 1"), r"format is 'ribe model parameters 1'"),
    "missing section": (drop("tone"), r"missing key tone$"),
    "missing range": (drop("low"), r"missing key low$"),
    "range not an object": (put("high.drain", [1.0]), r"high\.drain is not an object"),
    "missing key": (drop("switch.drain_v"), r"missing key switch\.drain_v$"),
    "missing run": (drop("high.moving.run"), r"missing key high\.moving\.run$"),
    "missing loss": (drop("low.drain.loss_im"), r"missing key low\.drain\.loss_im$"),
    "short table": (drop_row("switch.segment1_a"), r"switch\.segment1_a is 1 x 7, expected 2 x 7"),
    "short gates": (drop_row("high.gate.segments2to4_v"), r"high\.gate\.segments2to4_v is 2 x 256, expected 3 x 256"),
    "short tone": (drop_row("tone.segment1_v"), r"tone\.segment1_v is 79 x 256, expected 80 x 256"),
    "short loss": (drop_row("high.drain.loss_re"), r"high\.drain\.loss_re is 1, expected 2"),
    "ragged table": (spoil("switch.segments2to4_a", 1, [0.0] * 6), r"switch\.segments2to4_a is not a list"),
    "short list": (drop_row("low.gate.static_a"), r"low\.gate\.static_a is 2, expected 3"),
    "nan in table": (spoil("low.drain.farad", 1, float("nan")), r"low\.drain\.farad holds a non-finite"),
    "nan in waveform": (
        lambda parameters: parameters["tone"]["segment1_v"][40].__setitem__(7, float("nan")),
        r"tone\.segment1_v holds a non-finite",
    ),
    "infinite number": (put("network.dc_feed_ohm", float("inf")), r"network\.dc_feed_ohm is not finite"),
    "text for a number": (put("high.moving.charge_c", ["none"]), r"high\.moving\.charge_c is not a list of numbers"),
    "null number": (put("carrier_hz", None), r"carrier_hz is not a number"),
    "descending rails": (put("low.gate.rail_v", [1.225, 1.2, 1.175]), r"low\.gate\.rail_v is not in ascending"),
    "descending loss frequencies": (
        put("high.drain.frequency", [2 * CARRIER_HZ, CARRIER_HZ]), r"high\.drain\.frequency is not in ascending",
    ),
    "ports": (put("network.ports", ["drain_n", "drain_p", "rfout"]), r"network\.ports is"),
    "missing touchstone": (put("network.touchstone", "absent.s3p"), r"network\.touchstone: no file"),
    "gate above the table": (put("switch.gate_v", [0.0, 0.8]), r"high\.gate\.segment1_v reaches 1 V, above"),
    "tone above the table": (
        spoil("tone.segments2to4_v", 3, [1.5] * POINTS), r"tone\.segments2to4_v reaches 1\.5 V, above",
    ),
    "tone not a carrier fraction": (put("tone.tone_hz", 31e6), r"tone\.tone_hz: the carrier is 78\.7\d* tone periods"),
    "tone over two periods": (
        put("tone.time_s", (2 * PHASE / CARRIER_HZ).tolist()), r"tone\.time_s spans more than one carrier period",
    ),
    "zero feed": (put("network.dc_feed_ohm", 0.0), r"network\.dc_feed_ohm is 0.0, not positive"),
    "zero supply": (put("low.vdrain_v", 0.0), r"low\.vdrain_v is 0.0, not positive"),
    "negative filter": (put("rail_filter.dc_ohm", -1.0), r"rail_filter\.dc_ohm is -1.0, below 0"),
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

def phase_modulated_case():
    # the tone run's gate moves by a sample either way
    parameters = ideal_case()
    shifts = np.round(np.sin(TONE_PHASE)).astype(int)
    parameters["tone"] = tone_section([square_gate(shift) for shift in shifts])
    return parameters


def test_command_line_prints_every_figure(tmp_path):
    path = write_case(tmp_path, phase_modulated_case())
    result = run_model(str(path))
    assert result.returncode == 0, result.stderr

    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURES
    values = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    high = model.solve(path)
    low = model.solve(path, mode="low")
    assert values["pout_dbm"] == pytest.approx(high.pout_dbm, abs=1e-4)
    assert values["drain_min_v"] == pytest.approx(high.drain_min_v, abs=1e-4)
    assert values["sideband_dbc"] == pytest.approx(model.sideband_dbc(path), abs=1e-4)
    assert -60 < values["sideband_dbc"] < -10
    assert values["pout_low_dbm"] == pytest.approx(low.pout_dbm, abs=1e-4)
    assert values["vds_peak_low_v"] == pytest.approx(low.vds_peak_v, abs=1e-4)

    # every figure says which block runs it came from
    assert "pout_dbm from runs switch, network, rail, cdrain_high, drive_high, moving_high" in result.stderr
    assert "prail_mw from runs drive_high, moving_high, rail" in result.stderr
    assert "sideband_dbc from runs switch, network, cdrain_high, tone" in result.stderr
    assert "pout_low_dbm from runs switch, network, rail, cdrain_low, drive_low, moving_low" in result.stderr


def test_sources_name_every_figure(ideal):
    lines = model.sources(ideal)
    assert [line.split(" from runs ")[0] for line in lines] == FIGURES
    assert "eff_low_pct from runs switch, network, rail, cdrain_low, drive_low, moving_low" in lines


@pytest.mark.parametrize("section, figures", [
    ("tone", {"sideband_dbc"}),
    ("low.moving", {"pout_low_dbm", "eff_low_pct", "vds_peak_low_v"}),
    ("rail_filter", set(FIGURES) - {"sideband_dbc"}),
    ("high.drain", {"pout_dbm", "drain_eff_pct", "eff_pct", "pdrain_mw", "vds_peak_v", "drain_min_v",
                    "sideband_dbc"}),
])
def test_sources_follow_each_run(tmp_path, section, figures):
    before = model.sources(model.load_parameters(write_case(tmp_path, ideal_case())))
    parameters = ideal_case()
    put(f"{section}.run", "renamed")(parameters)
    after = model.sources(model.load_parameters(write_case(tmp_path, parameters)))
    changed = {line.split(" from runs ")[0] for line, old in zip(after, before) if line != old}
    assert changed == figures
    assert all("renamed" in line for line in after if line.split(" from runs ")[0] in figures)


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


def test_command_line_refuses_a_solution_outside_the_tables(tmp_path):
    parameters = ideal_case()
    parameters["high"]["drain"]["drain_v"] = [-1.0, 3.0]
    result = run_model(str(write_case(tmp_path, parameters)))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("ribe.model: high: drain reaches")


@pytest.mark.parametrize("arguments", [[], ["missing.json"], [str(CASES / "model_truncated.json")]])
def test_command_line_fails_without_parameters(arguments):
    result = run_model(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
