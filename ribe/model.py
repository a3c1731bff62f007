"""Periodic steady state of the Ribe class-E pair, from the parameter file of the block runs."""

import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# The matrices are only 256 square, so BLAS threads add no speed and take every core of the machine.
if __name__ == "__main__":
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import skrf
from scipy import linalg
from scipy.interpolate import RectBivariateSpline

from ribe.measure import print_figures

FORMAT = "ribe model parameters 1"
PORTS = ["drain_p", "drain_n", "rfout"]
POINTS = 256
LOAD_OHM = 50.0
RAIL_STEP_V = 0.025
LOCAL_RAIL_STEPS = 50
LOCAL_RAIL_TOLERANCE_V = 1e-7

# Newton
MAX_STEPS = 60
MAX_STEP_V = 0.5
TOLERANCE_V = 1e-9
SMALLEST_DAMPING = 1 / 64
SMALLEST_RAMP = 1 / 256

# A symmetric network puts no even harmonic on the load at all, so harmonics and sidebands
# are floored here to keep every printed figure finite.
FLOOR_DBC = -300.0

GATE_STEP_V = 1e-4

# junction term continues on its tangent below half its built-in potential, as SPICE does (fc = 0.5)
JUNCTION_KNEE = 0.5


class ModelError(Exception):
    pass


# parameter file

class Fields:
    """One JSON object, naming its keys by their dotted path in every error."""

    def __init__(self, data, prefix=""):
        self.data = data
        self.prefix = prefix

    def name(self, key):
        return self.prefix + key

    def raw(self, key):
        if key not in self.data:
            raise ModelError(f"missing key {self.name(key)}")
        return self.data[key]

    def section(self, key):
        value = self.raw(key)
        if not isinstance(value, dict):
            raise ModelError(f"{self.name(key)} is not an object")
        return Fields(value, self.name(key) + ".")

    def text(self, key):
        value = self.raw(key)
        if not isinstance(value, str):
            raise ModelError(f"{self.name(key)} is not a string")
        return value

    def number(self, key, positive=False):
        value = self.raw(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"{self.name(key)} is not a number")
        if not np.isfinite(value):
            raise ModelError(f"{self.name(key)} is not finite ({value})")
        if positive and value <= 0:
            raise ModelError(f"{self.name(key)} is {value}, not positive")
        return float(value)

    def table(self, key, shape, meaning=None):
        """Array of the given shape; None in the shape takes any length of at least 2."""
        name = self.name(key)
        try:
            values = np.asarray(self.raw(key), dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"{name} is not a list of numbers of equal lengths") from None

        expected = " x ".join("N" if size is None else str(size) for size in shape)
        if meaning:
            expected += f" ({meaning})"
        if values.ndim != len(shape):
            raise ModelError(f"{name} has {values.ndim} dimensions, expected {expected}")
        for size, wanted in zip(values.shape, shape):
            if (wanted is None and size < 2) or (wanted is not None and size != wanted):
                raise ModelError(f"{name} is {' x '.join(map(str, values.shape))}, expected {expected}")
        if not np.isfinite(values).all():
            raise ModelError(f"{name} holds a non-finite value")
        return values

    def ascending(self, key):
        values = self.table(key, (None,))
        if np.any(np.diff(values) <= 0):
            raise ModelError(f"{self.name(key)} is not in ascending order")
        return values


@dataclass
class Switch:
    gate_v: np.ndarray
    drain_v: np.ndarray
    segment1_a: np.ndarray
    segments2to4_a: np.ndarray

    def __post_init__(self):
        degrees = dict(kx=min(3, len(self.gate_v) - 1), ky=3, s=0)
        self.splines = [
            RectBivariateSpline(self.gate_v, self.drain_v, table, **degrees)
            for table in (self.segment1_a, self.segments2to4_a)
        ]

    def current(self, gates, drain):
        """Drain current of one side, its slope against the drain and against each gate."""
        # Beyond the drain sweep the current goes on along its edge slope, so Newton's
        # trial points outside the table still see a monotonic, differentiable switch.
        inside = np.clip(drain, self.drain_v[0], self.drain_v[-1])
        beyond = drain - inside
        current = np.zeros_like(drain)
        slope = np.zeros_like(drain)
        gate_slopes = []
        for spline, gate in zip(self.splines, gates):
            clipped = np.clip(gate, self.gate_v[0], self.gate_v[-1])
            edge_slope = spline.ev(clipped, inside, dy=1)
            current += spline.ev(clipped, inside) + edge_slope * beyond
            slope += edge_slope
            # by difference, because a two-point gate table is linear and has no spline slope
            lower = np.clip(gate - GATE_STEP_V, self.gate_v[0], self.gate_v[-1])
            upper = np.clip(gate + GATE_STEP_V, self.gate_v[0], self.gate_v[-1])
            span = np.maximum(upper - lower, GATE_STEP_V)
            gate_slopes.append((spline.ev(upper, inside) - spline.ev(lower, inside)) / span)
        return current, slope, gate_slopes


@dataclass
class DrainCapacitance:
    fixed_f: float
    junction_f: float
    phi_v: float
    grading: float
    gate_drain_f: tuple = (0.0, 0.0)

    def capacitance(self, drain):
        x = 1 + drain / self.phi_v
        m = self.grading
        knee = JUNCTION_KNEE
        junction = np.where(
            x >= knee,
            np.maximum(x, knee) ** -m,
            knee**-m * (1 + m * (knee - x) / knee),
        )
        return self.fixed_f + self.junction_f * junction

    def charge(self, drain):
        x = 1 + drain / self.phi_v
        m = self.grading
        knee = JUNCTION_KNEE

        # analytic integral of the fit from 0 V
        upper = np.maximum(x, knee)
        if abs(1 - m) < 1e-9:
            above = np.log(upper)
        else:
            above = (upper ** (1 - m) - 1) / (1 - m)
        depth = np.minimum(x - knee, 0.0)
        below = knee**-m * (depth - m * depth**2 / (2 * knee))
        return self.fixed_f * drain + self.junction_f * self.phi_v * (above + below)


@dataclass
class Drive:
    rail_v: np.ndarray
    phase: np.ndarray
    segment1_v: np.ndarray
    segments2to4_v: np.ndarray
    delay_s: np.ndarray
    high_v: np.ndarray
    charge_c: np.ndarray
    static_a: np.ndarray

    def weights(self, rail):
        """Linear weights of the stored rails at this rail."""
        low, high = self.rail_v[0], self.rail_v[-1]
        if not low - 1e-9 <= rail <= high + 1e-9:
            raise ModelError(f"rail {rail:g} V lies outside gate.rail_v ({low:g} to {high:g} V)")
        weights = np.zeros(len(self.rail_v))
        upper = int(np.clip(np.searchsorted(self.rail_v, rail), 1, len(self.rail_v) - 1))
        fraction = (rail - self.rail_v[upper - 1]) / (self.rail_v[upper] - self.rail_v[upper - 1])
        weights[upper - 1] = 1 - fraction
        weights[upper] = fraction
        return weights

    def at(self, name, rail):
        return self.weights(rail) @ getattr(self, name)

    def gates(self, rail, phase):
        """Both gate waveforms at these phases of the period."""
        return [
            np.interp(phase, self.phase, self.at(name, rail), period=1.0)
            for name in ("segment1_v", "segments2to4_v")
        ]

    def current(self, rail, frequency):
        """Both local rails' current at this rail and carrier."""
        return self.at("charge_c", rail) * frequency + self.at("static_a", rail)


def rising_middle(phase, gate, name):
    """Phases where a periodic waveform rises through the middle of its swing."""
    middle = (gate.max() + gate.min()) / 2
    following = np.roll(gate, -1)
    following_phase = np.append(phase[1:], phase[0] + 1)
    rising = np.flatnonzero((gate < middle) & (following >= middle))
    if rising.size == 0:
        raise ModelError(f"{name} does not rise through its middle")
    fraction = (middle - gate[rising]) / (following[rising] - gate[rising])
    return (phase[rising] + fraction * (following_phase[rising] - phase[rising])) % 1.0


@dataclass
class GateCoupling:
    """Each gate group's response to its drain, at the carrier's harmonics."""

    frequency_hz: np.ndarray
    segment1: np.ndarray
    segments2to4: np.ndarray

    def spectra(self, frequency):
        """Both transfers at k f for k = 0 .. POINTS / 2, nothing at DC."""
        wanted = np.arange(1, POINTS // 2 + 1) * frequency
        spectra = []
        for transfer in (self.segment1, self.segments2to4):
            # beyond the stored harmonics the transfer is held at its last value
            values = np.interp(wanted, self.frequency_hz, transfer.real) + 1j * np.interp(
                wanted, self.frequency_hz, transfer.imag)
            spectra.append(np.concatenate(([0.0], values)))
        return spectra


@dataclass
class Harmonics:
    """Output network at k f for k = 1 .. POINTS / 2, terminated at rfout."""

    order: np.ndarray
    drain_admittance: np.ndarray
    three_port: np.ndarray
    load_admittance: np.ndarray


@dataclass
class OutputNetwork:
    network: skrf.Network
    dc_feed_ohm: float

    def band(self):
        """Lowest and highest carrier of the touchstone's band."""
        stored = self.network.f
        carriers = stored[stored < 2 * stored[0]]
        return carriers[0], carriers[-1]

    def harmonics(self, frequency, gamma, reflections=None):
        low, high = self.band()
        if not low * (1 - 1e-9) <= frequency <= high * (1 + 1e-9):
            raise ModelError(f"{frequency:g} Hz lies outside the touchstone's band ({low:g} to {high:g} Hz)")
        order = np.arange(1, POINTS // 2 + 1)
        # clipped for rounding at the band edges
        wanted = np.clip(order * frequency, self.network.f[0], self.network.f[-1])
        grid = self.network.interpolate(skrf.Frequency.from_f(wanted, unit="hz"))

        # carrier sees gamma, every harmonic 50 ohm, unless reflections gives each harmonic's
        if reflections is None:
            reflection = np.zeros(len(order), dtype=complex)
            reflection[0] = gamma
        else:
            reflection = np.asarray(reflections(order), dtype=complex)
            if reflection.shape != order.shape or np.any(np.abs(reflection) >= 1):
                raise ModelError("the load's reflections must be one per harmonic, each of magnitude under 1")
        load = skrf.Network(frequency=grid.frequency, s=reflection.reshape(-1, 1, 1), z0=LOAD_OHM)
        drains = skrf.network.connect(grid, 2, load, 0).y

        sign = (-1.0) ** order
        return Harmonics(
            order=order,
            drain_admittance=drains[:, 0, 0] + sign * drains[:, 0, 1],
            three_port=grid.y,
            load_admittance=(1 - reflection) / (1 + reflection) / LOAD_OHM,
        )


@dataclass
class Parameters:
    path: Path
    corner: str
    vdd_v: float
    vdrain_v: float
    carrier_hz: float
    runs: dict
    switch: Switch
    drain_capacitance: DrainCapacitance
    coupling: GateCoupling
    drive: Drive
    network: OutputNetwork
    tone_hz: float
    tone_v: float
    rail_gain: complex
    rail_dc_ohm: float


def read_switch(fields):
    gate_v = fields.ascending("gate_v")
    drain_v = fields.ascending("drain_v")
    if len(drain_v) < 4:
        raise ModelError(f"{fields.name('drain_v')} has {len(drain_v)} points, fewer than the 4 of a cubic")
    shape = (len(gate_v), len(drain_v))
    meaning = "gate_v by drain_v"
    return Switch(
        gate_v=gate_v,
        drain_v=drain_v,
        segment1_a=fields.table("segment1_a", shape, meaning),
        segments2to4_a=fields.table("segments2to4_a", shape, meaning),
    )


def read_drain_capacitance(fields):
    measured = fields.table("drain_v", (None,))
    fields.table("farad", (len(measured),), "one per drain_v")
    capacitance = DrainCapacitance(
        fixed_f=fields.number("fixed_f"),
        junction_f=fields.number("junction_f"),
        phi_v=fields.number("phi_v", positive=True),
        grading=fields.number("grading"),
        gate_drain_f=(fields.number("segment1_gate_drain_f"), fields.number("segments2to4_gate_drain_f")),
    )
    if capacitance.grading < 0:
        raise ModelError(f"{fields.name('grading')} is {capacitance.grading}, below 0")
    if np.any(capacitance.capacitance(measured) <= 0):
        raise ModelError(f"{fields.prefix}fixed_f and junction_f give a capacitance that is not positive")
    return capacitance


def read_coupling(fields):
    frequency_hz = fields.ascending("frequency")
    shape = (len(frequency_hz),)
    transfer = {
        name: fields.table(f"{name}_re", shape, "one per frequency")
        + 1j * fields.table(f"{name}_im", shape, "one per frequency")
        for name in ("segment1", "segments2to4")
    }
    return GateCoupling(frequency_hz=frequency_hz, **transfer)


def read_drive(fields, carrier_hz, switch):
    rail_v = fields.ascending("rail_v")
    time_s = fields.ascending("time_s")
    rails = len(rail_v)
    waves = (rails, len(time_s))
    meaning = "rail_v by time_s"
    segment1_v = fields.table("segment1_v", waves, meaning)
    segments2to4_v = fields.table("segments2to4_v", waves, meaning)

    phase = time_s * carrier_hz
    if phase[-1] - phase[0] >= 1 - 1e-6:
        # a closing point one period on repeats the first
        phase = phase[:-1]
        segment1_v = segment1_v[:, :-1]
        segments2to4_v = segments2to4_v[:, :-1]
    if time_s[0] < 0 or phase[-1] - phase[0] >= 1:
        raise ModelError(f"{fields.name('time_s')} spans more than one carrier period")

    for name, wave in (("segment1_v", segment1_v), ("segments2to4_v", segments2to4_v)):
        if wave.max() > switch.gate_v[-1] + 1e-3:
            raise ModelError(
                f"{fields.name(name)} reaches {wave.max():.4g} V, above the top of switch.gate_v "
                f"({switch.gate_v[-1]:.4g} V)"
            )

    per_rail = {name: fields.table(name, (rails,), "one per rail_v")
                for name in ("delay_s", "high_v", "charge_c", "static_a")}
    return Drive(rail_v=rail_v, phase=phase, segment1_v=segment1_v, segments2to4_v=segments2to4_v, **per_rail)


def read_network(fields, folder, carrier_hz):
    ports = fields.raw("ports")
    if ports != PORTS:
        raise ModelError(f"{fields.name('ports')} is {ports}, expected {PORTS}")
    dc_feed_ohm = fields.number("dc_feed_ohm", positive=True)

    path = folder / fields.text("touchstone")
    if not path.is_file():
        raise ModelError(f"{fields.name('touchstone')}: no file {path}")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise ModelError(f"{fields.name('touchstone')}: {path.name} does not read ({reason})") from None

    if network.nports != 3:
        raise ModelError(f"{fields.name('touchstone')}: {path.name} has {network.nports} ports, expected 3")
    if not np.isfinite(network.s).all():
        raise ModelError(f"{fields.name('touchstone')}: {path.name} holds a non-finite value")
    network = OutputNetwork(network=network, dc_feed_ohm=dc_feed_ohm)
    low, high = network.band()
    if not low * (1 - 1e-9) <= carrier_hz <= high * (1 + 1e-9):
        raise ModelError(f"{fields.name('touchstone')}: {path.name} does not hold the carrier")
    if network.network.f[-1] < (POINTS // 2) * high * (1 - 1e-9):
        raise ModelError(f"{fields.name('touchstone')}: {path.name} stops below harmonic {POINTS // 2}")
    return network


def load_parameters(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, UnicodeDecodeError) as error:
        raise ModelError(f"{path.name} is not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path.name} does not hold a JSON object")

    top = Fields(data)
    if top.text("format") != FORMAT:
        raise ModelError(f"format is {data['format']!r}, expected {FORMAT!r}")
    for key in ("corner", "process"):
        top.text(key)
    top.number("temp_c")
    carrier_hz = top.number("carrier_hz", positive=True)

    sections = {key: top.section(key)
                for key in ("switch", "drain_capacitance", "gate_coupling", "gate", "network", "rail_filter")}
    runs = {key: fields.text("run") for key, fields in sections.items()}
    switch = read_switch(sections["switch"])
    rail = sections["rail_filter"]

    return Parameters(
        path=path,
        corner=top.text("corner"),
        vdd_v=top.number("vdd_v", positive=True),
        vdrain_v=top.number("vdrain_v", positive=True),
        carrier_hz=carrier_hz,
        runs=runs,
        switch=switch,
        drain_capacitance=read_drain_capacitance(sections["drain_capacitance"]),
        coupling=read_coupling(sections["gate_coupling"]),
        drive=read_drive(sections["gate"], carrier_hz, switch),
        network=read_network(sections["network"], path.parent, carrier_hz),
        tone_hz=rail.number("tone_hz", positive=True),
        tone_v=rail.number("tone_v", positive=True),
        rail_gain=complex(rail.number("gain_re"), rail.number("gain_im")),
        rail_dc_ohm=rail_dc_ohm(rail),
    )


def rail_dc_ohm(fields):
    value = fields.number("dc_ohm")
    if value < 0:
        raise ModelError(f"{fields.name('dc_ohm')} is {value}, below 0")
    return value


def parameters(source):
    return source if isinstance(source, Parameters) else load_parameters(source)


# periodic steady state

def circulant(spectrum):
    """Real matrix that multiplies each harmonic k of a waveform by spectrum[k]."""
    identity = np.fft.rfft(np.eye(POINTS), axis=0)
    # irfft drops the imaginary part of the Nyquist bin, so the derivative has no Nyquist line
    return np.fft.irfft(spectrum[:, None] * identity, n=POINTS, axis=0)


def newton(system, drain):
    """Damped Newton from drain; the solution and its step count, or None if it stalls."""
    residual, jacobian = system(drain)
    for count in range(1, MAX_STEPS + 1):
        step = linalg.solve(jacobian, -residual)
        largest = np.max(np.abs(step))
        if largest < TOLERANCE_V:
            return drain + step, count
        if largest > MAX_STEP_V:
            step *= MAX_STEP_V / largest

        # back off until the residual falls
        size = np.linalg.norm(residual)
        damping = 1.0
        while True:
            trial = drain + damping * step
            trial_residual, trial_jacobian = system(trial)
            if np.linalg.norm(trial_residual) <= (1 - 1e-4 * damping) * size:
                break
            damping /= 2
            if damping < SMALLEST_DAMPING:
                return None, count
        drain, residual, jacobian = trial, trial_residual, trial_jacobian
    return None, MAX_STEPS


def periodic_drain(params, gates, followers, admittance, omega, vdrain):
    """Drain waveform of one side at POINTS instants and the Newton steps it took."""
    switch = params.switch
    capacitance = params.drain_capacitance
    order = np.arange(POINTS // 2 + 1)
    derivative = circulant(1j * order * omega)
    network = circulant(admittance)

    # The drain capacitance was measured with the gates following the drain, so only the
    # drive's own edges are missing: they push current into the drain through Cgd.
    kick = sum(cgd * derivative @ gate for cgd, gate in zip(capacitance.gate_drain_f, gates))

    def system_at(supply):
        feed = supply / params.network.dc_feed_ohm

        def system(drain):
            coupled = [gate + follower @ drain for gate, follower in zip(gates, followers)]
            current, slope, gate_slopes = switch.current(coupled, drain)

            # KCL at the drain
            residual = current + derivative @ capacitance.charge(drain) - kick + network @ drain - feed
            jacobian = np.diag(slope) + derivative * capacitance.capacitance(drain) + network
            for gate_slope, follower in zip(gate_slopes, followers):
                jacobian += gate_slope[:, None] * follower
            return residual, jacobian

        return system

    flat = np.full(POINTS, vdrain)
    drain, steps = newton(system_at(vdrain), flat)
    if drain is not None:
        return drain, steps

    # ramp the drain supply up from a tenth, where the switch is nearly linear
    total = steps
    fraction, ramp = 0.0, 0.1
    drain = 0.1 * flat
    while fraction < 1.0:
        target = min(fraction + ramp, 1.0)
        trial, steps = newton(system_at(target * vdrain), drain)
        total += steps
        if trial is None:
            ramp /= 2
            if ramp < SMALLEST_RAMP:
                raise ModelError(
                    f"the drain waveform did not converge at vdrain {vdrain:g} V "
                    f"(stalled at {fraction * vdrain:.4g} V after {total} Newton steps)"
                )
            continue
        drain, fraction = trial, target
        ramp = min(2 * ramp, 0.5)
    return drain, total


# figures

@dataclass
class Solution:
    vdrain_v: float
    rail_v: float
    local_rail_v: float
    frequency_hz: float
    gamma: complex
    pout_dbm: float
    pout_mw: float
    h2_dbc: float
    h3_dbc: float
    load_v: complex
    output_phase_deg: float
    drain_admittance_s: complex
    drain_dc_ma: float
    pdrain_mw: float
    prail_mw: float
    drain_eff_pct: float
    eff_pct: float
    vds_peak_v: float
    turn_on_v: float
    zvs_pct: float
    newton_steps: int
    time_s: np.ndarray
    drain_v: np.ndarray
    switch_a: np.ndarray
    segment1_gate_v: np.ndarray
    segments2to4_gate_v: np.ndarray
    rfout_v: np.ndarray


def dbc(power, carrier):
    if power <= 0:
        return FLOOR_DBC
    return float(max(10 * np.log10(power / carrier), FLOOR_DBC))


def local_rail(params, rail, frequency):
    """Local rail behind the filter's DC resistance, which carries half the chain's current."""
    local = rail
    for _ in range(LOCAL_RAIL_STEPS):
        following = rail - params.rail_dc_ohm * params.drive.current(local, frequency) / 2
        if abs(following - local) < LOCAL_RAIL_TOLERANCE_V:
            return following
        local = following
    raise ModelError(f"the local rail does not settle behind the filter at rail {rail:g} V")


def solve(params, vdrain_v=None, rail_v=None, frequency_hz=None, gamma=0j, local_rail_v=None, reflections=None):
    """Periodic steady state; reflections, if given, maps the harmonic orders to the load's reflection at each."""
    params = parameters(params)
    if reflections is not None:
        gamma = complex(reflections(np.array([1]))[0])
    vdrain = params.vdrain_v if vdrain_v is None else float(vdrain_v)
    rail = params.vdd_v if rail_v is None else float(rail_v)
    frequency = params.carrier_hz if frequency_hz is None else float(frequency_hz)
    gamma = complex(gamma)
    if abs(gamma) >= 1:
        raise ModelError(f"load reflection {gamma:g} has a magnitude of 1 or more")
    if vdrain <= 0 or frequency <= 0:
        raise ModelError(f"vdrain {vdrain:g} V and frequency {frequency:g} Hz must be positive")

    # gates keep their shape in phase
    local = local_rail(params, rail, frequency) if local_rail_v is None else float(local_rail_v)
    phase = np.arange(POINTS) / POINTS
    gates = params.drive.gates(local, phase)
    followers = [circulant(coupling) for coupling in params.coupling.spectra(frequency)]

    # drain admittance per harmonic, DC through the feed coil
    harmonics = params.network.harmonics(frequency, gamma, reflections)
    admittance = np.concatenate(([1 / params.network.dc_feed_ohm], harmonics.drain_admittance))
    omega = 2 * np.pi * frequency

    drain, steps = periodic_drain(params, gates, followers, admittance, omega, vdrain)
    gates = [gate + follower @ drain for gate, follower in zip(gates, followers)]
    switch_a = params.switch.current(gates, drain)[0]

    # output at rfout, n side half a period later
    order = harmonics.order[:-1]
    drain_p = 2 * np.fft.rfft(drain)[1:-1] / POINTS
    drain_n = (-1.0) ** order * drain_p
    y = harmonics.three_port[:-1]
    load_admittance = harmonics.load_admittance[:-1]
    load = -(y[:, 2, 0] * drain_p + y[:, 2, 1] * drain_n) / (y[:, 2, 2] + load_admittance)
    power = np.abs(load) ** 2 * load_admittance.real / 2
    if power[0] <= 0:
        raise ModelError("no carrier reaches rfout")
    rfout_v = np.fft.irfft(np.concatenate(([0], load, [0])) * POINTS / 2, n=POINTS)

    # supplies, both sides
    drain_dc = switch_a.mean()
    pdrain = 2 * vdrain * drain_dc
    prail = rail * params.drive.current(local, frequency)
    if pdrain <= 0:
        raise ModelError(f"the drain supply delivers {1e3 * pdrain:g} mW, not a positive power")

    # turn-on, as the transistor bench reads it
    peak = drain.max()
    crossings = rising_middle(phase, gates[0], "segment 1's gate")
    turn_on = float(np.mean(np.interp(crossings, phase, drain, period=1.0)))

    return Solution(
        vdrain_v=vdrain,
        rail_v=rail,
        local_rail_v=local,
        frequency_hz=frequency,
        gamma=gamma,
        pout_dbm=float(10 * np.log10(power[0] / 1e-3)),
        pout_mw=float(1e3 * power[0]),
        h2_dbc=dbc(power[1], power[0]),
        h3_dbc=dbc(power[2], power[0]),
        load_v=complex(load[0]),
        output_phase_deg=float(np.degrees(np.angle(load[0]))),
        drain_admittance_s=complex(harmonics.drain_admittance[0]),
        drain_dc_ma=float(1e3 * drain_dc),
        pdrain_mw=float(1e3 * pdrain),
        prail_mw=float(1e3 * prail),
        drain_eff_pct=float(100 * power[0] / pdrain),
        eff_pct=float(100 * power[0] / (pdrain + prail)),
        vds_peak_v=float(peak),
        turn_on_v=turn_on,
        zvs_pct=float(100 * abs(turn_on) / peak),
        newton_steps=steps,
        time_s=phase / frequency,
        drain_v=drain,
        switch_a=switch_a,
        segment1_gate_v=gates[0],
        segments2to4_gate_v=gates[1],
        rfout_v=rfout_v,
    )


# supply pushing

@dataclass
class Pushing:
    rail_tone_v: float
    am_index: float
    pm_index_rad: float
    sideband_dbc: float


@dataclass
class Chain:
    rail_v: float
    delay_s: float
    high_v: float
    delay_slope_s_per_v: float
    high_slope: float


def chain(params, rail_v=None):
    """Chain delay and gate high level at the local rail behind a rail, and their slopes against it."""
    params = parameters(params)
    rail = local_rail(params, params.vdd_v if rail_v is None else float(rail_v), params.carrier_hz)
    drive = params.drive
    above, below = rail + RAIL_STEP_V, rail - RAIL_STEP_V
    span = 2 * RAIL_STEP_V
    return Chain(
        rail_v=rail,
        delay_s=float(drive.at("delay_s", rail)),
        high_v=float(drive.at("high_v", rail)),
        delay_slope_s_per_v=float(drive.at("delay_s", above) - drive.at("delay_s", below)) / span,
        high_slope=float(drive.at("high_v", above) - drive.at("high_v", below)) / span,
    )


def pushing(params, vdrain_v=None, rail_v=None, frequency_hz=None, gamma=0j):
    """Carrier AM and PM from the rail tone, quasi-static at the tone frequency."""
    params = parameters(params)
    carrier = solve(params, vdrain_v, rail_v, frequency_hz, gamma)
    above, below = (
        solve(params, vdrain_v, rail_v, frequency_hz, gamma, carrier.local_rail_v + sign * RAIL_STEP_V)
        for sign in (1, -1)
    )

    # the tone reaches the local rail through the rail filter
    tone = params.tone_v * abs(params.rail_gain)
    span = 2 * RAIL_STEP_V
    am = (abs(above.load_v) - abs(below.load_v)) / span / abs(carrier.load_v) * tone
    pm = np.angle(above.load_v / below.load_v) / span * tone

    level = 0.5 * np.hypot(am, pm)
    sideband = FLOOR_DBC if level <= 0 else max(20 * np.log10(level), FLOOR_DBC)
    return Pushing(rail_tone_v=tone, am_index=float(am), pm_index_rad=float(pm), sideband_dbc=float(sideband))


def sideband_dbc(params, vdrain_v=None, rail_v=None, frequency_hz=None, gamma=0j):
    return pushing(params, vdrain_v, rail_v, frequency_hz, gamma).sideband_dbc


# command line

# the rail filter's DC drop sets the local rail, so every figure depends on its run
STEADY_RUNS = ("switch", "drain_capacitance", "gate_coupling", "gate", "network", "rail_filter")
SOURCES = {
    "pout_dbm": STEADY_RUNS,
    "drain_eff_pct": STEADY_RUNS,
    "eff_pct": STEADY_RUNS,
    "pdrain_mw": STEADY_RUNS,
    "prail_mw": ("gate", "rail_filter"),
    "vds_peak_v": STEADY_RUNS,
    "zvs_pct": STEADY_RUNS,
    "h2_dbc": STEADY_RUNS,
    "h3_dbc": STEADY_RUNS,
    "sideband_dbc": STEADY_RUNS,
}


def sources(params):
    """One line a figure, naming the block runs it was taken from."""
    lines = []
    for name, sections in SOURCES.items():
        runs = dict.fromkeys(params.runs[section] for section in sections)
        lines.append(f"{name} from runs {', '.join(runs)}")
    return lines


def figures(params):
    solution = solve(params)
    values = {name: getattr(solution, name) for name in SOURCES if name != "sideband_dbc"}
    values["sideband_dbc"] = sideband_dbc(params)
    broken = [name for name, value in values.items() if not np.isfinite(value)]
    if broken:
        raise ModelError("non-finite figure " + ", ".join(broken))
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m ribe.model PARAMS.json", file=sys.stderr)
        return 2

    try:
        params = load_parameters(argv[0])
        values = figures(params)
    except ModelError as error:
        print(f"ribe.model: {error}", file=sys.stderr)
        return 1

    print(f"ribe.model: corner {params.corner}, parameters from {params.path}", file=sys.stderr)
    for line in sources(params):
        print(f"ribe.model: {line}", file=sys.stderr)

    # print only once every figure is known, so a failure leaves stdout empty
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
