"""The `model` bench: block runs at one corner, the model's parameters, and the transistor comparison."""

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import curve_fit

from ribe import measure
from ribe import model
from ribe.spectrum import CARRIER_HZ, TONE_HZ

ROOT = Path.cwd()
TEMPLATES = ROOT / "benches" / "model"
TOP_LEVEL = ROOT / "cells" / "ribe.spice"
BENCHES = ROOT / "benches"
TOP_INCLUDE = ".include cells/ribe.spice"

# ngspice runs at once, each on one thread; a fixed count, whatever the machine
WORKERS = 4

FIRST_HOLD_CYCLES = 80
HOLD_CYCLES = 40
STEP_S = 0.4e-9
SETTLED_V = 0.002
SETTLED_A = 2e-6
FIT_RMS = 0.01
# high range: down to 0.96 V, because the 10 ohm local rail sits near 1.02 V at ss_hot
RAIL_SWEEP_V = (0.96, 1.02, 1.08, 1.14, 1.17, 1.20, 1.26, 1.32)
# low range: its drive draws less, so its local rail sits within 60 mV of the pin
LOW_RAIL_STEPS_V = (-0.06, -0.03, 0.0)
# the moving runs' pin rails, high range: the sweeps' rail range and 20 mV beyond, so that the
# local rails of the sweep lie between them; the low range has its corner's rail alone
MOVING_PINS_V = (1.06, 1.34)
TONE_V = 0.05
TONE_CYCLES = round(CARRIER_HZ / TONE_HZ)
# the rail filters' own settling takes the first two tone periods, so the third is kept
TONE_FIRST_CYCLE = 2 * TONE_CYCLES
MOVING_FIRST_CYCLES = 80
MOVING_STILL_CYCLES = 40
MOVING_CYCLES = 40
# still again after the motion, where the bias has settled; the reference for the motion's charge
MOVING_LAST_CYCLES = 40
# the drains in the moving runs may differ from the model's waveform by the 0.2 ohm feeds' drop
MOVING_TRACK_V = 0.02
HARMONICS = 128
Z0_OHM = 50.0
DRIVE_PORTS = "inp inn en range vlocal_p vlocal_n drain_p drain_n vss"
FILTERED_PORTS = "inp inn en range vdd drain_p drain_n vss"
NETWORK_COLUMNS = ("frequency", "yp_re", "yp_im", "yn_re", "yn_im", "yo_re", "yo_im")
COUPLING_COLUMNS = ("frequency", "segment1_re", "segment1_im", "segments2to4_re", "segments2to4_im",
                    "drain_re", "drain_im")
ERROR_LINE = re.compile(r"^\s*(error|.*simulation interrupted|.*timestep too small)", re.IGNORECASE)


class BenchError(Exception):
    pass


class Corner:
    def __init__(self, environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.process = environ["SIGNOFF_PROCESS"]
            self.temp_c = float(environ["SIGNOFF_TEMP"])
            self.vdd_v = float(environ["SIGNOFF_VDD"])
            self.vdrain = {"high": float(environ["SIGNOFF_VDRAIN_HIGH"]),
                           "low": float(environ["SIGNOFF_VDRAIN_LOW"])}
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set; run this bench through signoff") from None
        except ValueError as error:
            raise BenchError(f"a corner value does not parse: {error}") from None

    def range_v(self, mode):
        """The range pin: high at the rail, low at ground."""
        return self.vdd_v if mode == "high" else 0.0


def echoed(log, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the log has {len(found)} lines '{name} = ...', expected one")
    return float(found[0])


def read_table(path, names):
    try:
        table = measure.read_wrdata(path, scale=names[0])
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in names if name not in table]
    if missing:
        raise BenchError(f"{path.name} lacks {', '.join(missing)}")
    return table


class Runner:
    """Writes a deck around one template and runs ngspice on it in a folder of its own."""

    def __init__(self, corner):
        self.corner = corner

    def folder(self, name):
        return self.corner.folder / name

    def run(self, name, template, params=None, top_level=False, extra=()):
        folder = self.folder(name)
        folder.mkdir(parents=True, exist_ok=True)
        lines = [
            f"* ribe model block run {name}, corner {self.corner.name}",
            f".include {self.corner.header}",
            f".include {self.corner.netlist}",
        ]
        if top_level:
            lines.append(f".include {TOP_LEVEL}")
        lines += [f".include {path}" for path in extra]
        lines += [f".param {key}={value}" for key, value in (params or {}).items()]
        lines += [f".include {TEMPLATES / template}", ".end", ""]
        deck = folder / f"{name}.sp"
        deck.write_text("\n".join(lines))
        return ngspice(deck)

    def write(self, name, file, text):
        """A file the run's deck includes, in the run's folder."""
        folder = self.folder(name)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / file).write_text(text)
        return folder / file


def ngspice(deck, environment=None):
    """Runs a deck in its own folder; its log, or BenchError on any ngspice error."""
    log_path = deck.with_suffix(".log")
    with log_path.open("w") as log:
        status = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT, env=environment
        ).returncode
    log = log_path.read_text(errors="replace")
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
    if status != 0 or errors:
        reason = errors[0] if errors else f"exit status {status}"
        raise BenchError(f"ngspice failed on {deck}: {reason}")
    return log


# drive blocks
def drive_block(top_level_text, filtered=False):
    """The top level less its output network, and less its rail filters unless filtered.

    Subcircuit ribe_drive has the local rails as ports; ribe_drive_filtered keeps both
    filters, so its rail is the 1.2 V pin.
    """
    body = re.search(r"^\.subckt ribe .*?$(.*?)^\.ends", top_level_text, re.MULTILINE | re.DOTALL)
    if not body:
        raise BenchError(f"{TOP_LEVEL} has no subcircuit ribe")
    joined = re.sub(r"\n\+", " ", body.group(1))
    left_out = ("ribe_network",) if filtered else ("ribe_rail", "ribe_network")

    kept = []
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        cell = [word for word in words if "=" not in word][-1]
        if cell in left_out:
            continue
        kept.append(line.strip())

    nets = {word for line in kept for word in line.split()[1:]}
    stray = nets & ({"vdrain", "rfout"} if filtered else {"vdd", "vdrain", "rfout"})
    if stray:
        raise BenchError(f"the drive block still reaches {', '.join(sorted(stray))}")
    name, ports = ("ribe_drive_filtered", FILTERED_PORTS) if filtered else ("ribe_drive", DRIVE_PORTS)
    return "\n".join([f".subckt {name} {ports}", *kept, f".ends {name}", ""])


def rail_points(mode, vdd_v):
    if mode == "high":
        points = set(RAIL_SWEEP_V) | {vdd_v}
    else:
        points = {vdd_v + step for step in LOW_RAIL_STEPS_V}
    return sorted(round(point, 4) for point in points)


def held_drains(vdrain):
    return f"vdp sdp 0 {vdrain:.6g}\nvdn sdn 0 {vdrain:.6g}\n"


def staircase(rails, range_v, vdrain):
    """The run's sources: a staircase of rails, the range pin and the drains held; the end of each hold, in cycles."""
    period = 1 / CARRIER_HZ
    ends = FIRST_HOLD_CYCLES + HOLD_CYCLES * np.arange(len(rails))
    points = [(0.0, rails[0])]
    for rail, start in zip(rails[1:], ends[:-1]):
        points += [(start * period, points[-1][1]), (start * period + STEP_S, rail)]
    corners = " ".join(f"{time:.9g} {rail:.6g}" for time, rail in points)
    source = (f"vrail srail 0 dc {rails[0]:.6g} pwl({corners})\nvrange srange 0 {range_v:.6g}\n"
              + held_drains(vdrain) + f".tran 2p {ends[-1] * period:.9g} 0 4p\n")
    return source, ends


def period_times():
    """The model's POINTS instants over one carrier period, in seconds."""
    return np.arange(model.POINTS) / model.POINTS / CARRIER_HZ


def last_period(time, values, end_cycle):
    grid = (end_cycle - 1 + np.arange(model.POINTS) / model.POINTS) / CARRIER_HZ
    return np.interp(grid, time, values)


def rising_middle(time, values):
    """Time at which one sampled period rises through its middle, by the model's own reading."""
    period = (time[1] - time[0]) * len(time)
    try:
        crossings = model.rising_middle((time - time[0]) / period, values, "a drive waveform")
    except model.ModelError as error:
        raise BenchError(str(error)) from None
    if crossings.size != 1:
        raise BenchError(f"{crossings.size} rising middle crossings in one period, expected one")
    return time[0] + crossings[0] * period


def hold_figures(table, static, rail, end):
    """Gates, delay and rail charge over the last cycle of one step."""
    waves = {name: last_period(table["time"], table[name], end) for name in ("inp", "gate1", "gate2", "rail_current")}
    drift = float(np.abs(waves["gate1"] - last_period(table["time"], table["gate1"], end - 1)).max())
    if drift > SETTLED_V:
        raise BenchError(f"segment 1's gate moves {1e3 * drift:.3g} mV between the last two cycles at {rail} V")
    held = float(last_period(table["time"], table["rail"], end).mean())
    if abs(held - rail) > 1e-4:
        raise BenchError(f"the rail reads {held:.5g} V in the cycle that should be at {rail} V")

    grid = period_times()
    static_a = float(np.interp(rail, static["v-sweep"], static["static_current"]))
    return {
        "segment1_v": waves["gate1"],
        "segments2to4_v": waves["gate2"],
        "delay_s": rising_middle(grid, waves["gate1"]) - rising_middle(grid, waves["inp"]),
        "high_v": float(waves["gate1"].max()),
        "charge_c": float((waves["rail_current"].mean() - static_a) / CARRIER_HZ),
        "static_a": static_a,
    }


def drive_run(runner, name, sources, cycles):
    """Runs the drive template with these sources; its transient table and static sweep."""
    block = runner.write(name, "drive_block.spice", drive_block(TOP_LEVEL.read_text()))
    source = runner.write(name, "drive_sources.spice", sources)
    runner.run(name, "drive.sp", extra=(block, source))
    folder = runner.folder(name)
    static = read_table(folder / "drive_static.dat", ("v-sweep", "static_current"))
    table = read_table(folder / "drive.dat", ("time", "inp", "gate1", "gate2", "rail", "rail_current", "drain"))
    if table["time"][-1] < cycles / CARRIER_HZ * (1 - 1e-6):
        raise BenchError(f"the {name} run stopped at {table['time'][-1]:.4g} s")
    return table, static


def gate_parameters(runner, mode):
    corner = runner.corner
    rails = rail_points(mode, corner.vdd_v)
    sources, ends = staircase(rails, corner.range_v(mode), corner.vdrain[mode])
    name = f"drive_{mode}"
    table, static = drive_run(runner, name, sources, ends[-1])
    if not (static["v-sweep"][0] <= rails[0] and rails[-1] <= static["v-sweep"][-1]):
        raise BenchError("the static sweep does not cover the rails")
    holds = [hold_figures(table, static, rail, end) for rail, end in zip(rails, ends)]

    gate = {"run": name, "rail_v": rails, "time_s": period_times().tolist()}
    for key in holds[0]:
        gate[key] = [np.asarray(hold[key]).tolist() for hold in holds]
    return gate


def moving_sources(rails, range_v, vdrain, drains):
    """The range held; at each local rail the drains still, then along that rail's drain waveform
    (both sides), then still again.

    The ends of each rail's motion and of its last still stretch, in cycles.
    """
    period = 1 / CARRIER_HZ
    samples = len(drains[0])
    step = period / samples
    rail_points, drain_points, ends = [], [[], []], []
    cycle = 0
    for index, (rail, drain) in enumerate(zip(rails, drains)):
        start = cycle + (MOVING_FIRST_CYCLES if index == 0 else MOVING_STILL_CYCLES)
        moving = start + MOVING_CYCLES
        still = moving + MOVING_LAST_CYCLES
        rail_points += [(cycle * period + (STEP_S if index else 0.0), rail), (still * period, rail)]
        for side, wave in enumerate((drain, np.roll(drain, samples // 2))):
            times = start * period + np.arange(MOVING_CYCLES * samples + 1) * step
            values = np.append(np.tile(wave, MOVING_CYCLES), wave[0])
            drain_points[side] += [(start * period - step, vdrain), *zip(times, values),
                                   (times[-1] + step, vdrain)]
        ends.append((moving, still))
        cycle = still

    def pwl(name, node, points, initial):
        pairs = [f"{time:.9g} {value:.6g}" for time, value in points]
        # continuation lines of a few pairs each, as a 10,000-pair line is no SPICE card
        return ([f"{name} {node} 0 dc {initial:.6g} pwl(0 {initial:.6g}"]
                + ["+ " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)] + ["+ )"])

    lines = pwl("vrail", "srail", rail_points[1:], rails[0])
    lines.append(f"vrange srange 0 {range_v:.6g}")
    for name, node, points in (("vdp", "sdp", drain_points[0]), ("vdn", "sdn", drain_points[1])):
        lines += pwl(name, node, points, vdrain)
    lines.append(f".tran 2p {cycle * period:.9g} 0 4p")
    return "\n".join(lines) + "\n", ends


def cycle_mean(table, name, end):
    return float(last_period(table["time"], table[name], end).mean())


def settled_current(table, end, run, what):
    """The rail current over the cycle that ends at end, refused if it still moves."""
    last, before = cycle_mean(table, "rail_current", end), cycle_mean(table, "rail_current", end - 1)
    if abs(last - before) > SETTLED_A:
        raise BenchError(f"{run}: the rail current moves {1e6 * abs(last - before):.3g} uA between the last two "
                         f"{what} cycles")
    return last


def moving_parameters(runner, mode, solutions):
    """The rail charge per cycle that the drains' motion adds, along the model's own drain waveform at each rail."""
    corner = runner.corner
    name = f"moving_{mode}"
    solutions = sorted(solutions, key=lambda solution: solution.local_rail_v)
    rails = [solution.local_rail_v for solution in solutions]
    if np.any(np.diff(rails) <= 0):
        raise BenchError(f"{name}: two moving runs share a local rail")
    sources, ends = moving_sources(rails, corner.range_v(mode), solutions[0].vdrain_v,
                                   [solution.drain_v for solution in solutions])
    table, _ = drive_run(runner, name, sources, ends[-1][1])

    moving, still = [], []
    for solution, (moving_end, still_end) in zip(solutions, ends):
        at = f"at {solution.local_rail_v:.4g} V"
        moving.append(settled_current(table, moving_end, name, f"moving {at}"))
        still.append(settled_current(table, still_end, name, f"still {at}"))
        followed = last_period(table["time"], table["drain"], moving_end)
        error = float(np.abs(followed - solution.drain_v).max())
        if error > MOVING_TRACK_V:
            raise BenchError(f"{name}: the drain strays {1e3 * error:.3g} mV from the model's waveform {at}")
    return {
        "run": name,
        "rail_v": rails,
        "still_a": still,
        "moving_a": moving,
        "charge_c": [(current - reference) / CARRIER_HZ for current, reference in zip(moving, still)],
    }


def tone_parameters(runner):
    """The gates over the third period of the rail tone, one row a carrier cycle."""
    corner = runner.corner
    block = runner.write("tone", "drive_filtered.spice", drive_block(TOP_LEVEL.read_text(), filtered=True))
    runner.run("tone", "tone.sp", params={"tone_v": TONE_V, "tone_hz": TONE_HZ}, extra=(block,))
    table = read_table(runner.folder("tone") / "tone.dat", ("time", "inp", "gate1", "gate2", "local"))
    last = TONE_FIRST_CYCLE + TONE_CYCLES
    if table["time"][-1] < last / CARRIER_HZ * (1 - 1e-6):
        raise BenchError(f"the tone run stopped at {table['time'][-1]:.4g} s")
    cycles = range(TONE_FIRST_CYCLE + 1, last + 1)
    waves = {key: [last_period(table["time"], table[column], end).tolist() for end in cycles]
             for key, column in (("segment1_v", "gate1"), ("segments2to4_v", "gate2"))}
    local = np.concatenate([last_period(table["time"], table["local"], end) for end in cycles])
    return {
        "run": "tone",
        "tone_hz": TONE_HZ,
        "tone_v": TONE_V,
        "rail_v": corner.vdd_v,
        "local_swing_v": float(local.max() - local.min()),
        "time_s": period_times().tolist(),
        **waves,
    }


# switch and drain capacitance
def switch_table(folder, name):
    table = read_table(folder / f"switch_{name}.dat", ("v-sweep", "current", "gate"))
    drain = table["v-sweep"]
    count = int(np.flatnonzero(np.diff(drain) < 0)[0]) + 1 if np.any(np.diff(drain) < 0) else drain.size
    if drain.size % count:
        raise BenchError(f"switch_{name}.dat has {drain.size} rows, not a whole number of {count}-point sweeps")
    drains = drain.reshape(-1, count)
    gates = table["gate"].reshape(-1, count)
    if not np.allclose(drains, drains[0]) or not np.allclose(gates, gates[:, :1]):
        raise BenchError(f"switch_{name}.dat is not a grid of drain sweeps at fixed gate voltages")
    if np.any(np.diff(drains[0]) <= 0) or np.any(np.diff(gates[:, 0]) <= 0):
        raise BenchError(f"switch_{name}.dat does not ascend in drain and gate voltage")
    return drains[0], gates[:, 0], table["current"].reshape(-1, count)


def switch_parameters(runner):
    runner.run("switch", "switch.sp")
    folder = runner.folder("switch")
    drain, gate, segment1 = switch_table(folder, "segment1")
    drain_other, gate_other, others = switch_table(folder, "segments2to4")
    if not (np.allclose(drain, drain_other) and np.allclose(gate, gate_other)):
        raise BenchError("the two switch sweeps have different grids")
    grounded = np.flatnonzero(np.isclose(gate, 0.0, atol=1e-9))
    if grounded.size != 1:
        raise BenchError("the switch sweeps have no gate at 0 V, where the other group is held")
    # Both sweeps hold every off segment's junction and leakage. Segments 2 to 4 are kept as
    # what they add to their own sweep's value with their gate at 0 V, so the model counts
    # the off segments once.
    return {
        "run": "switch",
        "gate_v": gate.tolist(),
        "drain_v": drain.tolist(),
        "segment1_a": segment1.tolist(),
        "segments2to4_a": (others - others[grounded[0]]).tolist(),
    }


def junction(volts, fixed, junction_f, phi, grading):
    return fixed + junction_f / (1 + volts / phi) ** grading


def fit_capacitance(volts, farad):
    """Junction fit of the drain capacitance; its parameters and rms error."""
    if len(volts) < 5:
        raise BenchError(f"cdrain printed {len(volts)} points, expected at least 5")
    scale = farad.mean()
    try:
        fit, _ = curve_fit(
            lambda v, fixed, junction_f, phi, grading: junction(v, fixed, junction_f, phi, grading) / scale,
            volts, farad / scale,
            p0=(0.5 * scale, 0.5 * scale, 0.8, 0.4),
            bounds=((0, 0, 0.55, 0.05), (2 * scale, 4 * scale, 5.0, 1.0)),
            maxfev=20000,
        )
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"the drain capacitance fit does not converge: {error}") from None
    rms = float(np.sqrt(np.mean((junction(volts, *fit) / farad - 1) ** 2)))
    if rms > FIT_RMS:
        raise BenchError(f"the drain capacitance fit is {100 * rms:.2g}% rms off its points")
    return fit, rms


def drain_parameters(runner, mode):
    """Drain capacitance fit, drive edges' Cgd, the linear rest of the admittance, and the gate coupling."""
    corner = runner.corner
    name = f"cdrain_{mode}"
    # the bank's control follows the range pin: on in the high range, off in the low
    log = runner.run(name, "cdrain.sp", params={"bank_v": corner.range_v(mode), "supply_v": corner.vdrain[mode]})
    lines = re.findall(r"^cdrain .*$", log, re.MULTILINE)
    try:
        points = np.array([[float(value) for value in line.split()[1:]] for line in lines]).reshape(-1, 2)
    except ValueError:
        raise BenchError("a cdrain line does not parse as a drain voltage and a capacitance") from None
    volts, farad = points[:, 0], points[:, 1]
    fit, rms = fit_capacitance(volts, farad)

    table = read_table(runner.folder(name) / "coupling.dat", COUPLING_COLUMNS)
    frequency = table["frequency"]
    if frequency.size != HARMONICS:
        raise BenchError(f"{name}/coupling.dat has {frequency.size} frequencies, expected {HARMONICS}")
    fitted = model.DrainCapacitance(*fit).capacitance(np.array([corner.vdrain[mode]]))[0]
    admittance = table["drain_re"] + 1j * table["drain_im"]
    loss = admittance - 2j * np.pi * frequency * fitted
    drain = {
        "run": name,
        "segment1_gate_drain_f": echoed(log, "gate_drain_segment1"),
        "segments2to4_gate_drain_f": echoed(log, "gate_drain_segments2to4"),
        "drain_v": volts.tolist(),
        "farad": farad.tolist(),
        "fixed_f": fit[0], "junction_f": fit[1], "phi_v": fit[2], "grading": fit[3],
        "fit_rms": rms,
        "frequency": frequency.tolist(),
        "loss_re": loss.real.tolist(),
        "loss_im": loss.imag.tolist(),
    }
    coupling = {"run": name, **{key: table[key].tolist() for key in COUPLING_COLUMNS[:5]}}
    return drain, coupling


# network and rail filter
def network_parameters(runner):
    log = runner.run("network", "network.sp")
    folder = runner.folder("network")
    frequency = None
    columns = []
    for port in ("vp", "vn", "vo"):
        paths = sorted(folder.glob(f"network_{port}_*.dat"))
        tables = [read_table(path, NETWORK_COLUMNS) for path in paths]
        if not tables:
            raise BenchError(f"no network_{port}_*.dat")
        stacked = {name: np.concatenate([table[name] for table in tables]) for name in tables[0]}
        # harmonics of two carriers can meet (61 x 2.40 GHz = 60 x 2.44 GHz), so keep each once
        order = np.unique(stacked["frequency"], return_index=True)[1]
        if frequency is None:
            frequency = stacked["frequency"][order]
        elif not np.allclose(frequency, stacked["frequency"][order]):
            raise BenchError("the three excitations of the network have different frequencies")
        columns.append(np.stack([
            stacked[f"{side}_re"][order] + 1j * stacked[f"{side}_im"][order] for side in ("yp", "yn", "yo")
        ], axis=1))

    admittance = np.stack(columns, axis=2)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                           s=skrf.network.y2s(admittance, Z0_OHM), z0=Z0_OHM, name="ribe_network")
    network.write_touchstone("network", dir=str(runner.corner.folder))
    return {
        "run": "network",
        "touchstone": "network.s3p",
        "ports": ["drain_p", "drain_n", "rfout"],
        "dc_feed_ohm": echoed(log, "dc_feed_ohm"),
    }


def rail_parameters(runner):
    log = runner.run("rail", "rail.sp")
    return {"run": "rail", "dc_ohm": echoed(log, "dc_ohm")}


# transistor comparison
def top_level_deck(bench, includes):
    """A top-level bench with its cell include replaced by these netlists."""
    if bench.count(TOP_INCLUDE) != 1:
        raise BenchError(f"the bench does not have the line '{TOP_INCLUDE}' once")
    return bench.replace(TOP_INCLUDE, "\n".join(f".include {path}" for path in includes))


def transistor_figures(runner, bench):
    folder = runner.folder(f"transistors_{bench}")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.sp"
    text = (BENCHES / f"{bench}.sp").read_text()
    deck.write_text(top_level_deck(text, (runner.corner.header, runner.corner.netlist, TOP_LEVEL)))
    ngspice(deck)
    try:
        return measure.measure(bench, folder / f"{bench}.dat")
    except measure.MeasureError as error:
        raise BenchError(f"transistor comparison, {bench}: {error}") from None


def write_parameters(path, parameters):
    path.write_text(json.dumps(parameters, indent=1))
    return model.load_parameters(path)


def parallel(jobs):
    """Runs (name, function, arguments) at once, WORKERS at a time; their results by name."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(function, *arguments) for name, function, arguments in jobs}
        return {name: future.result() for name, future in futures.items()}


def block_runs(runner):
    """Every block run and transistor run that needs nothing else: (parameter dict, transistor figures)."""
    jobs = [
        ("gate_high", gate_parameters, (runner, "high")),
        ("high", transistor_figures, (runner, "high")),
        ("pushing", transistor_figures, (runner, "pushing")),
        ("low", transistor_figures, (runner, "low")),
        ("tone", tone_parameters, (runner,)),
        ("gate_low", gate_parameters, (runner, "low")),
        ("switch", switch_parameters, (runner,)),
        ("drain_high", drain_parameters, (runner, "high")),
        ("drain_low", drain_parameters, (runner, "low")),
        ("network", network_parameters, (runner,)),
        ("rail", rail_parameters, (runner,)),
    ]
    done = parallel(jobs)
    corner = runner.corner
    parameters = {
        "format": model.FORMAT,
        "corner": corner.name,
        "process": corner.process,
        "temp_c": corner.temp_c,
        "vdd_v": corner.vdd_v,
        "carrier_hz": CARRIER_HZ,
        "switch": done["switch"],
        "network": done["network"],
        "rail_filter": done["rail"],
        "tone": done["tone"],
    }
    for mode in model.MODES:
        drain, coupling = done[f"drain_{mode}"]
        parameters[mode] = {
            "vdrain_v": corner.vdrain[mode],
            "drain": drain,
            "coupling": coupling,
            "gate": done[f"gate_{mode}"],
            # filled in by the moving runs, which need the model's own drain waveform
            "moving": {"run": "none yet", "rail_v": [corner.vdd_v], "charge_c": [0.0]},
        }
    transistors = {bench: done[bench] for bench in ("high", "low", "pushing")}
    return parameters, transistors


def build_parameters(runner):
    """The parameter file, in two passes: the block runs, then the drains' motion on the model's waveform."""
    parameters, transistors = block_runs(runner)
    path = runner.corner.folder / "model_parameters.json"
    still = write_parameters(path, parameters)
    pins = {"high": sorted({*MOVING_PINS_V, runner.corner.vdd_v}), "low": [runner.corner.vdd_v]}
    solutions = {mode: [model.solve(still, rail_v=pin, mode=mode) for pin in pins[mode]] for mode in model.MODES}
    moving = parallel([(mode, moving_parameters, (runner, mode, solutions[mode])) for mode in model.MODES])
    for mode in model.MODES:
        parameters[mode]["moving"] = moving[mode]
    return write_parameters(path, parameters), transistors


# printed name, the model's solution and its attribute, the transistor bench and its figure, the error's name
COMPARED = (
    ("pout_dbm", "high", "pout_dbm", "high", "pout_dbm", "pout_error_db"),
    ("drain_eff_pct", "high", "drain_eff_pct", "high", "drain_eff_pct", "drain_eff_error_pct"),
    ("eff_pct", "high", "eff_pct", "high", "eff_pct", "eff_error_pct"),
    ("vds_peak_v", "high", "vds_peak_v", "high", "vds_peak_v", "vds_peak_error_v"),
    ("sideband_dbc", "tone", "sideband_dbc", "pushing", "sideband_dbc", "sideband_error_db"),
    ("pout_low_dbm", "low", "pout_dbm", "low", "pout_dbm", "pout_low_error_db"),
    ("eff_low_pct", "low", "eff_pct", "low", "eff_pct", "eff_low_error_pct"),
)


def comparison(parameters, transistors):
    """The model's figures at the corner's values beside the transistors', and each error."""
    solved = model.corner_solutions(parameters)
    figures, beside = {}, {}
    for name, source, attribute, bench, figure, error in COMPARED:
        value = getattr(solved[source], attribute)
        figures[name] = value
        figures[error] = value - transistors[bench][figure]
        beside[f"transistor_{name}"] = transistors[bench][figure]
    figures["prail_moving_mw"] = solved["high"].prail_moving_mw
    return {**figures, **beside}


def main():
    try:
        corner = Corner(os.environ)
        parameters, transistors = build_parameters(Runner(corner))
        for line in model.sources(parameters):
            print(f"model: {line}", file=sys.stderr)
        figures = comparison(parameters, transistors)
    except (BenchError, model.ModelError) as error:
        print(f"ribe.model_bench: {error}", file=sys.stderr)
        return 1

    broken = [name for name, value in figures.items() if not np.isfinite(value)]
    if broken:
        print(f"ribe.model_bench: non-finite figure {', '.join(broken)}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
