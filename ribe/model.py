"""Periodic steady state of the Ribe class-E pair, from the parameter file of the block runs.

The equations and the test of each term are in the model note (doc/notes/model.md).
"""

import json
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

# The matrices are only 256 square, so BLAS threads add no speed and take every core of the machine.
if __name__ == "__main__":
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import skrf
from scipy import linalg
from scipy.interpolate import RectBivariateSpline

from ribe.measure import print_figures

FORMAT = "ribe model parameters 2"
PORTS = ["drain_p", "drain_n", "rfout"]
MODES = ("high", "low")
POINTS = 256
LOAD_OHM = 50.0
LOCAL_RAIL_STEPS = 50
LOCAL_RAIL_TOLERANCE_V = 1e-7

# Newton
MAX_STEPS = 60
MAX_STEP_V = 0.5
TOLERANCE_V = 1e-9
SMALLEST_DAMPING = 1 / 64
SMALLEST_RAMP = 1 / 256

# A symmetric network puts no even harmonic on the load at all, so a sideband is floored
# here to keep every printed figure finite.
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

    def table(self, key, shape, meaning=None, shortest=2):
        """Array of the given shape; None in the shape takes any length of at least shortest."""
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
            if (wanted is None and size < shortest) or (wanted is not None and size != wanted):
                raise ModelError(f"{name} is {' x '.join(map(str, values.shape))}, expected {expected}")
        if not np.isfinite(values).all():
            raise ModelError(f"{name} holds a non-finite value")
        return values

    def ascending(self, key, shortest=2):
        values = self.table(key, (None,), shortest=shortest)
        if np.any(np.diff(values) <= 0):
            raise ModelError(f"{self.name(key)} is not in ascending order")
        return values


@dataclass
class Switch:
    """DC drain current of one side against gate and drain voltage.

    segment1_a is segment 1 with segments 2 to 4 off, so it holds the off segments' junction
    and leakage. segments2to4_a is what segments 2 to 4 add to that, so it is zero with their
    gate at the table's lowest gate voltage, and the off segments are counted once.
    """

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
        # A solution that ends there is flagged by outside().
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
    """Off-state drain of one side: a junction-law charge, the drive edges through Cgd and a linear rest.

    loss_s holds, at loss_frequency_hz, what the measured drain admittance at the drain supply has
    beyond j w C(vdrain): the gate network's resistance seen through Cgd, and the capacitance's fall
    with frequency. It is linear, so it joins the network's admittance at each harmonic.
    """

    fixed_f: float
    junction_f: float
    phi_v: float
    grading: float
    gate_drain_f: tuple = (0.0, 0.0)
    swept_v: tuple = (-np.inf, np.inf)
    loss_frequency_hz: np.ndarray = field(default_factory=lambda: np.array([1.0, 2.0]))
    loss_s: np.ndarray = field(default_factory=lambda: np.zeros(2, dtype=complex))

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

    def loss(self, frequencies):
        """The linear rest of the drain admittance at these frequencies, held beyond the stored ones."""
        stored = self.loss_frequency_hz
        return np.interp(frequencies, stored, self.loss_s.real) + 1j * np.interp(
            frequencies, stored, self.loss_s.imag)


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
        """Both local rails' current at this rail and carrier, drains held still."""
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
class Mode:
    """One range of the amplifier: its drain supply, drain capacitance, gate coupling and drive."""

    name: str
    vdrain_v: float
    drain_capacitance: DrainCapacitance
    coupling: GateCoupling
    drive: Drive
    moving_rail_v: np.ndarray
    moving_charge_c: np.ndarray

    def rail_current(self, local, frequency):
        """Both local rails' current: the drive with the drains still, and the charge their motion adds."""
        return self.drive.current(local, frequency) + self.moving_charge(local) * frequency

    def moving_charge(self, local):
        """Rail charge per cycle that the drains' motion adds, linear between the measured local rails.

        One measured rail gives the same charge at every rail.
        """
        return float(np.interp(local, self.moving_rail_v, self.moving_charge_c))


@dataclass
class Tone:
    """The gates over one period of the rail tone, one carrier cycle a row, from the tone run."""

    tone_hz: float
    tone_v: float
    rail_v: float
    phase: np.ndarray
    segment1_v: np.ndarray
    segments2to4_v: np.ndarray

    def gates(self, cycle, phase):
        return [np.interp(phase, self.phase, wave[cycle], period=1.0)
                for wave in (self.segment1_v, self.segments2to4_v)]


@dataclass
class Parameters:
    path: Path
    corner: str
    vdd_v: float
    carrier_hz: float
    runs: dict
    switch: Switch
    network: OutputNetwork
    rail_dc_ohm: float
    modes: dict
    tone: Tone

    @property
    def vdrain_v(self):
        return self.modes["high"].vdrain_v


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
    measured = fields.ascending("drain_v")
    fields.table("farad", (len(measured),), "one per drain_v")
    frequency = fields.ascending("frequency")
    shape = (len(frequency),)
    capacitance = DrainCapacitance(
        fixed_f=fields.number("fixed_f"),
        junction_f=fields.number("junction_f"),
        phi_v=fields.number("phi_v", positive=True),
        grading=fields.number("grading"),
        gate_drain_f=(fields.number("segment1_gate_drain_f"), fields.number("segments2to4_gate_drain_f")),
        swept_v=(float(measured[0]), float(measured[-1])),
        loss_frequency_hz=frequency,
        loss_s=fields.table("loss_re", shape, "one per frequency")
        + 1j * fields.table("loss_im", shape, "one per frequency"),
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


def one_period(fields, carrier_hz):
    """Phases of a time_s list that spans one carrier period, less a closing point."""
    time_s = fields.ascending("time_s")
    phase = time_s * carrier_hz
    closing = phase[-1] - phase[0] >= 1 - 1e-6
    if closing:
        phase = phase[:-1]
    if time_s[0] < 0 or phase[-1] - phase[0] >= 1:
        raise ModelError(f"{fields.name('time_s')} spans more than one carrier period")
    return phase, len(time_s), closing


def below_gate_table(fields, name, wave, switch):
    if wave.max() > switch.gate_v[-1] + 1e-3:
        raise ModelError(
            f"{fields.name(name)} reaches {wave.max():.4g} V, above the top of switch.gate_v "
            f"({switch.gate_v[-1]:.4g} V)"
        )


def read_gates(fields, rows, samples, closing, meaning, switch):
    """Both gate groups' waveforms, a row each of rows, less a closing point one period on."""
    waves = {}
    for name in ("segment1_v", "segments2to4_v"):
        wave = fields.table(name, (rows, samples), meaning)
        waves[name] = wave[:, :-1] if closing else wave
        below_gate_table(fields, name, waves[name], switch)
    return waves


def read_drive(fields, carrier_hz, switch):
    rail_v = fields.ascending("rail_v")
    phase, samples, closing = one_period(fields, carrier_hz)
    rails = len(rail_v)
    waves = read_gates(fields, rails, samples, closing, "rail_v by time_s", switch)

    per_rail = {name: fields.table(name, (rails,), "one per rail_v")
                for name in ("delay_s", "high_v", "charge_c", "static_a")}
    return Drive(rail_v=rail_v, phase=phase, **waves, **per_rail)


def read_tone(fields, carrier_hz, switch):
    phase, samples, closing = one_period(fields, carrier_hz)
    tone_hz = fields.number("tone_hz", positive=True)
    cycles = carrier_hz / tone_hz
    if abs(cycles - round(cycles)) > 1e-6:
        raise ModelError(f"{fields.name('tone_hz')}: the carrier is {cycles:.6g} tone periods, not a whole number")
    waves = read_gates(fields, int(round(cycles)), samples, closing,
                       "one carrier cycle a row over one tone period, by time_s", switch)
    return Tone(tone_hz=tone_hz, tone_v=fields.number("tone_v", positive=True),
                rail_v=fields.number("rail_v", positive=True), phase=phase, **waves)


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


def read_mode(name, fields, carrier_hz, switch):
    sections = {key: fields.section(key) for key in ("drain", "coupling", "gate", "moving")}
    moving = sections["moving"]
    mode = Mode(
        name=name,
        vdrain_v=fields.number("vdrain_v", positive=True),
        drain_capacitance=read_drain_capacitance(sections["drain"]),
        coupling=read_coupling(sections["coupling"]),
        drive=read_drive(sections["gate"], carrier_hz, switch),
        **read_moving(moving),
    )
    runs = {f"{name}.{key}": section.text("run") for key, section in sections.items()}
    return mode, runs


def read_moving(fields):
    """Local rails in ascending order, at least one, and the motion's charge at each."""
    rails = fields.ascending("rail_v", shortest=1)
    if np.any(rails <= 0):
        raise ModelError(f"{fields.name('rail_v')} holds a rail that is not positive")
    return {"moving_rail_v": rails,
            "moving_charge_c": fields.table("charge_c", (len(rails),), "one per rail_v")}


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

    sections = {key: top.section(key) for key in ("switch", "network", "rail_filter", "tone")}
    runs = {key: fields.text("run") for key, fields in sections.items()}
    switch = read_switch(sections["switch"])
    modes = {}
    for name in MODES:
        modes[name], mode_runs = read_mode(name, top.section(name), carrier_hz, switch)
        runs.update(mode_runs)

    return Parameters(
        path=path,
        corner=top.text("corner"),
        vdd_v=top.number("vdd_v", positive=True),
        carrier_hz=carrier_hz,
        runs=runs,
        switch=switch,
        network=read_network(sections["network"], path.parent, carrier_hz),
        rail_dc_ohm=rail_dc_ohm(sections["rail_filter"]),
        modes=modes,
        tone=read_tone(sections["tone"], carrier_hz, switch),
    )


def rail_dc_ohm(fields):
    value = fields.number("dc_ohm")
    if value < 0:
        raise ModelError(f"{fields.name('dc_ohm')} is {value}, below 0")
    return value


def parameters(source):
    return source if isinstance(source, Parameters) else load_parameters(source)


def mode_of(params, mode):
    if mode not in params.modes:
        raise ModelError(f"no range {mode!r}; the model has {', '.join(params.modes)}")
    return params.modes[mode]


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


def periodic_drain(params, capacitance, gates, followers, derivative, network, vdrain, start=None):
    """Drain waveform of one side at POINTS instants and the Newton steps it took.

    derivative and network are the circulant matrices of d/dt and of the drain's admittance.
    start, if given, is tried first as Newton's starting waveform (the previous cycle of a tone).
    """
    switch = params.switch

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

    total = 0
    for first in ([] if start is None else [start]) + [np.full(POINTS, vdrain)]:
        drain, steps = newton(system_at(vdrain), first)
        total += steps
        if drain is not None:
            return drain, total

    # ramp the drain supply up from a tenth, where the switch is nearly linear
    flat = np.full(POINTS, vdrain)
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


def outside(params, mode, drain, gates, local=None):
    """Where the solution leaves the block runs' tables, or '' if it stays inside them."""
    switch = params.switch
    capacitance = mode.drain_capacitance
    limits = [
        ("drain", drain, switch.drain_v[0], switch.drain_v[-1], "switch.drain_v"),
        ("drain", drain, *capacitance.swept_v, "the drain capacitance sweep"),
        ("segment 1's gate", gates[0], switch.gate_v[0], switch.gate_v[-1], "switch.gate_v"),
        ("the gate of segments 2 to 4", gates[1], switch.gate_v[0], switch.gate_v[-1], "switch.gate_v"),
    ]
    if local is not None and len(mode.moving_rail_v) > 1:
        rails = mode.moving_rail_v
        limits.append(("the local rail", np.array([local]), rails[0], rails[-1], f"{mode.name}.moving.rail_v"))
    found = []
    for name, wave, low, high, table in limits:
        if wave.min() < low - 1e-9:
            found.append(f"{name} reaches {wave.min():.3g} V, below {table} ({low:g} V)")
        if wave.max() > high + 1e-9:
            found.append(f"{name} reaches {wave.max():.3g} V, above {table} ({high:g} V)")
    return "; ".join(found)


# figures

@dataclass
class Solution:
    mode: str
    vdrain_v: float
    rail_v: float
    local_rail_v: float
    frequency_hz: float
    gamma: complex
    pout_dbm: float
    pout_mw: float
    load_v: complex
    output_phase_deg: float
    drain_admittance_s: complex
    drain_dc_ma: float
    pdrain_mw: float
    prail_mw: float
    prail_moving_mw: float
    drain_eff_pct: float
    eff_pct: float
    vds_peak_v: float
    drain_min_v: float
    out_of_table: str
    newton_steps: int
    time_s: np.ndarray
    drain_v: np.ndarray
    switch_a: np.ndarray
    segment1_gate_v: np.ndarray
    segments2to4_gate_v: np.ndarray
    rfout_v: np.ndarray


def local_rail(params, rail, frequency, mode="high"):
    """Local rail behind the filter's DC resistance, which carries half the chain's current."""
    mode = mode_of(params, mode)
    # from the top of the drive's rails, since the pin itself may lie above them
    local = min(rail, mode.drive.rail_v[-1])
    for _ in range(LOCAL_RAIL_STEPS):
        following = rail - params.rail_dc_ohm * mode.rail_current(local, frequency) / 2
        if abs(following - local) < LOCAL_RAIL_TOLERANCE_V:
            return following
        local = following
    raise ModelError(f"the local rail does not settle behind the filter at rail {rail:g} V")


@dataclass
class Setting:
    """One operating point, resolved against the parameter file."""

    mode: Mode
    vdrain: float
    rail: float
    frequency: float
    gamma: complex
    harmonics: Harmonics
    followers: list
    derivative: np.ndarray
    network: np.ndarray


def setting(params, mode, vdrain_v, rail_v, frequency_hz, gamma, reflections):
    mode = mode_of(params, mode)
    if reflections is not None:
        gamma = complex(reflections(np.array([1]))[0])
    vdrain = mode.vdrain_v if vdrain_v is None else float(vdrain_v)
    rail = params.vdd_v if rail_v is None else float(rail_v)
    frequency = params.carrier_hz if frequency_hz is None else float(frequency_hz)
    gamma = complex(gamma)
    if abs(gamma) >= 1:
        raise ModelError(f"load reflection {gamma:g} has a magnitude of 1 or more")
    if vdrain <= 0 or frequency <= 0:
        raise ModelError(f"vdrain {vdrain:g} V and frequency {frequency:g} Hz must be positive")

    # drain admittance per harmonic: the network, and the linear rest of the switch's own;
    # DC through the feed coil
    harmonics = params.network.harmonics(frequency, gamma, reflections)
    drain = harmonics.drain_admittance + mode.drain_capacitance.loss(harmonics.order * frequency)
    admittance = np.concatenate(([1 / params.network.dc_feed_ohm], drain))
    followers = [circulant(coupling) for coupling in mode.coupling.spectra(frequency)]
    derivative = circulant(1j * np.arange(POINTS // 2 + 1) * 2 * np.pi * frequency)
    return Setting(mode, vdrain, rail, frequency, gamma, harmonics, followers, derivative, circulant(admittance))


def load_voltage(harmonics, drain):
    """Carrier phasor at rfout, and every harmonic below Nyquist, from one side's drain waveform."""
    order = harmonics.order[:-1]
    drain_p = 2 * np.fft.rfft(drain)[1:-1] / POINTS
    drain_n = (-1.0) ** order * drain_p
    y = harmonics.three_port[:-1]
    load_admittance = harmonics.load_admittance[:-1]
    return -(y[:, 2, 0] * drain_p + y[:, 2, 1] * drain_n) / (y[:, 2, 2] + load_admittance)


def steady(params, point, gates, start=None):
    """Drain waveform under these drive gates, its Newton steps, the load's harmonics and the gates as coupled."""
    drain, steps = periodic_drain(params, point.mode.drain_capacitance, gates, point.followers,
                                  point.derivative, point.network, point.vdrain, start)
    coupled = [gate + follower @ drain for gate, follower in zip(gates, point.followers)]
    return drain, steps, load_voltage(point.harmonics, drain), coupled


def solve(params, vdrain_v=None, rail_v=None, frequency_hz=None, gamma=0j, local_rail_v=None, reflections=None,
          mode="high"):
    """Periodic steady state; reflections, if given, maps the harmonic orders to the load's reflection at each."""
    params = parameters(params)
    point = setting(params, mode, vdrain_v, rail_v, frequency_hz, gamma, reflections)
    mode = point.mode

    # gates keep their shape in phase
    local = local_rail(params, point.rail, point.frequency, mode.name) if local_rail_v is None else float(local_rail_v)
    phase = np.arange(POINTS) / POINTS
    gates = mode.drive.gates(local, phase)
    drain, steps, load, coupled = steady(params, point, gates)
    switch_a = params.switch.current(coupled, drain)[0]

    load_admittance = point.harmonics.load_admittance[:-1]
    power = np.abs(load) ** 2 * load_admittance.real / 2
    if power[0] <= 0:
        raise ModelError("no carrier reaches rfout")
    rfout_v = np.fft.irfft(np.concatenate(([0], load, [0])) * POINTS / 2, n=POINTS)

    # supplies, both sides
    drain_dc = switch_a.mean()
    pdrain = 2 * point.vdrain * drain_dc
    prail = point.rail * mode.rail_current(local, point.frequency)
    prail_moving = point.rail * mode.moving_charge(local) * point.frequency
    if pdrain <= 0:
        raise ModelError(f"the drain supply delivers {1e3 * pdrain:g} mW, not a positive power")

    return Solution(
        mode=mode.name,
        vdrain_v=point.vdrain,
        rail_v=point.rail,
        local_rail_v=local,
        frequency_hz=point.frequency,
        gamma=point.gamma,
        pout_dbm=float(10 * np.log10(power[0] / 1e-3)),
        pout_mw=float(1e3 * power[0]),
        load_v=complex(load[0]),
        output_phase_deg=float(np.degrees(np.angle(load[0]))),
        drain_admittance_s=complex(point.harmonics.drain_admittance[0]),
        drain_dc_ma=float(1e3 * drain_dc),
        pdrain_mw=float(1e3 * pdrain),
        prail_mw=float(1e3 * prail),
        prail_moving_mw=float(1e3 * prail_moving),
        drain_eff_pct=float(100 * power[0] / pdrain),
        eff_pct=float(100 * power[0] / (pdrain + prail)),
        vds_peak_v=float(drain.max()),
        drain_min_v=float(drain.min()),
        out_of_table=outside(params, mode, drain, coupled, local),
        newton_steps=steps,
        time_s=phase / point.frequency,
        drain_v=drain,
        switch_a=switch_a,
        segment1_gate_v=coupled[0],
        segments2to4_gate_v=coupled[1],
        rfout_v=rfout_v,
    )


# supply pushing

@dataclass
class Pushing:
    carrier_v: float
    upper_v: float
    lower_v: float
    sideband_dbc: float
    envelope_v: np.ndarray
    out_of_table: str


def pushing(params, vdrain_v=None, frequency_hz=None, gamma=0j, reflections=None):
    """Carrier sidebands of the rail tone, high range: the tone run's gates solved cycle by cycle.

    The tone run holds the rail at tone.rail_v, so the rail is not a free argument here. Each
    carrier cycle of one tone period is taken as a periodic steady state under that cycle's
    gates, which holds while the drain settles in a few cycles against the tone's 80. The
    carrier phasor at the load over the period is the envelope, and its first lines either side
    of DC are the sidebands.
    """
    params = parameters(params)
    tone = params.tone
    point = setting(params, "high", vdrain_v, tone.rail_v, frequency_hz, gamma, reflections)
    phase = np.arange(POINTS) / POINTS
    cycles = tone.segment1_v.shape[0]

    envelope = np.zeros(cycles, dtype=complex)
    reasons = []
    drain = None
    for cycle in range(cycles):
        gates = tone.gates(cycle, phase)
        drain, _, load, coupled = steady(params, point, gates, start=drain)
        envelope[cycle] = load[0]
        found = outside(params, point.mode, drain, coupled)
        if found:
            reasons.append(f"cycle {cycle}: {found}")

    lines = np.fft.fft(envelope) / cycles
    carrier, upper, lower = abs(lines[0]), abs(lines[1]), abs(lines[-1])
    if carrier <= 0:
        raise ModelError("no carrier reaches rfout in the tone run")
    level = max(upper, lower) / carrier
    sideband = FLOOR_DBC if level <= 0 else max(20 * np.log10(level), FLOOR_DBC)
    return Pushing(carrier_v=float(carrier), upper_v=float(upper), lower_v=float(lower),
                   sideband_dbc=float(sideband), envelope_v=envelope, out_of_table="; ".join(reasons[:1]))


def sideband_dbc(params, vdrain_v=None, frequency_hz=None, gamma=0j):
    return pushing(params, vdrain_v, frequency_hz, gamma).sideband_dbc


# command line

# every steady figure depends on the rail filter's run, since its DC drop sets the local rail
STEADY = ("switch", "network", "rail_filter")
HIGH = ("high.drain", "high.coupling", "high.gate")
LOW = ("low.drain", "low.coupling", "low.gate")
SOURCES = {
    "pout_dbm": STEADY + HIGH + ("high.moving",),
    "drain_eff_pct": STEADY + HIGH + ("high.moving",),
    "eff_pct": STEADY + HIGH + ("high.moving",),
    "pdrain_mw": STEADY + HIGH + ("high.moving",),
    "prail_mw": ("high.gate", "high.moving", "rail_filter"),
    "vds_peak_v": STEADY + HIGH + ("high.moving",),
    "drain_min_v": STEADY + HIGH + ("high.moving",),
    "sideband_dbc": ("switch", "network", "high.drain", "high.coupling", "tone"),
    "pout_low_dbm": STEADY + LOW + ("low.moving",),
    "eff_low_pct": STEADY + LOW + ("low.moving",),
    "vds_peak_low_v": STEADY + LOW + ("low.moving",),
}


def sources(params):
    """One line a figure, naming the block runs it was taken from."""
    lines = []
    for name, sections in SOURCES.items():
        runs = dict.fromkeys(params.runs[section] for section in sections)
        lines.append(f"{name} from runs {', '.join(runs)}")
    return lines


def corner_solutions(params):
    """The high and low ranges and the tone run at the corner's values; one that leaves the tables is refused."""
    solved = {"high": solve(params), "low": solve(params, mode="low"), "tone": pushing(params)}
    for name, solution in solved.items():
        if solution.out_of_table:
            raise ModelError(f"{name}: {solution.out_of_table}")
    return solved


def figures(params):
    """Every figure at the corner's values; a figure whose solution leaves the tables is refused."""
    solved = corner_solutions(params)
    high, low, tone = solved["high"], solved["low"], solved["tone"]
    values = {name: getattr(high, name) for name in
              ("pout_dbm", "drain_eff_pct", "eff_pct", "pdrain_mw", "prail_mw", "vds_peak_v", "drain_min_v")}
    values.update(sideband_dbc=tone.sideband_dbc, pout_low_dbm=low.pout_dbm, eff_low_pct=low.eff_pct,
                  vds_peak_low_v=low.vds_peak_v)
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
