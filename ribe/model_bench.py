"""The `model` bench: block runs at one corner, the model's parameters, and the transistor comparison."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import curve_fit

from ribe import measure
from ribe import model
from ribe.spectrum import CARRIER_HZ

ROOT = Path.cwd()
TEMPLATES = ROOT / "benches" / "model"
TOP_LEVEL = ROOT / "cells" / "ribe.spice"
HIGH_BENCH = ROOT / "benches" / "high.sp"
HIGH_INCLUDE = ".include cells/ribe.spice"

FIRST_HOLD_CYCLES = 80
HOLD_CYCLES = 40
STEP_S = 0.4e-9
SETTLED_V = 0.002
FIT_RMS = 0.01
# down to 0.96 V, because the 10 ohm local rail sits near 1.02 V at ss_hot
RAIL_SWEEP_V = (0.96, 1.02, 1.08, 1.14, 1.20, 1.26, 1.32)
PUSH_STEP_V = 0.025
TONE_V = 0.05
TONE_HZ = 30.5e6
HARMONICS = 128
Z0_OHM = 50.0
DRIVE_PORTS = "inp inn en range vlocal_p vlocal_n drain_p drain_n vss"
LEFT_OUT = ("ribe_rail", "ribe_network")
NETWORK_COLUMNS = ("frequency", "yp_re", "yp_im", "yn_re", "yn_im", "yo_re", "yo_im")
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
            self.vdrain_v = float(environ["SIGNOFF_VDRAIN_HIGH"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set; run this bench through signoff") from None
        except ValueError as error:
            raise BenchError(f"a corner value does not parse: {error}") from None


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
    """Writes a deck around one template and runs ngspice on it in the bench's folder."""

    def __init__(self, corner):
        self.corner = corner

    def run(self, name, template, params=None, top_level=False, extra=()):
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
        deck = self.corner.folder / f"{name}.sp"
        deck.write_text("\n".join(lines))
        return ngspice(deck)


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


# drive block
def drive_block(top_level_text):
    """The top level less its rail filters and output network, as subcircuit ribe_drive."""
    body = re.search(r"^\.subckt ribe .*?$(.*?)^\.ends", top_level_text, re.MULTILINE | re.DOTALL)
    if not body:
        raise BenchError(f"{TOP_LEVEL} has no subcircuit ribe")
    joined = re.sub(r"\n\+", " ", body.group(1))

    kept = []
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        cell = [word for word in words if "=" not in word][-1]
        if cell in LEFT_OUT:
            continue
        kept.append(line.strip())

    nets = {word for line in kept for word in line.split()[1:]}
    stray = nets & {"vdd", "vdrain", "rfout"}
    if stray:
        raise BenchError(f"the drive block still reaches {', '.join(sorted(stray))}")
    return "\n".join([f".subckt ribe_drive {DRIVE_PORTS}", *kept, ".ends ribe_drive", ""])


def rail_points(vdd_v):
    points = set(RAIL_SWEEP_V) | {vdd_v + step * PUSH_STEP_V for step in (-2, -1, 0, 1)}
    return sorted(round(point, 4) for point in points)


def staircase(rails):
    """The rail source's steps, and the end of each hold, in carrier cycles."""
    period = 1 / CARRIER_HZ
    ends = FIRST_HOLD_CYCLES + HOLD_CYCLES * np.arange(len(rails))
    points = [(0.0, rails[0])]
    for rail, start in zip(rails[1:], ends[:-1]):
        points += [(start * period, points[-1][1]), (start * period + STEP_S, rail)]
    corners = " ".join(f"{time:.9g} {rail:.6g}" for time, rail in points)
    source = f"vrail srail 0 dc {rails[0]:.6g} pwl({corners})\n.tran 2p {ends[-1] * period:.9g} 0 4p\n"
    return source, ends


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

    grid = np.arange(model.POINTS) / model.POINTS / CARRIER_HZ
    static_a = float(np.interp(rail, static["v-sweep"], static["static_current"]))
    return {
        "segment1_v": waves["gate1"],
        "segments2to4_v": waves["gate2"],
        "delay_s": rising_middle(grid, waves["gate1"]) - rising_middle(grid, waves["inp"]),
        "high_v": float(waves["gate1"].max()),
        "charge_c": float((waves["rail_current"].mean() - static_a) / CARRIER_HZ),
        "static_a": static_a,
    }


def gate_parameters(runner):
    folder = runner.corner.folder
    rails = rail_points(runner.corner.vdd_v)
    source, ends = staircase(rails)
    (folder / "drive_rail.spice").write_text(source)
    (folder / "drive_block.spice").write_text(drive_block(TOP_LEVEL.read_text()))
    runner.run("drive", "drive.sp", extra=(folder / "drive_block.spice", folder / "drive_rail.spice"))

    static = read_table(folder / "drive_static.dat", ("v-sweep", "static_current"))
    table = read_table(folder / "drive.dat", ("time", "inp", "gate1", "gate2", "rail", "rail_current"))
    if table["time"][-1] < ends[-1] / CARRIER_HZ * (1 - 1e-6):
        raise BenchError(f"the drive run stopped at {table['time'][-1]:.4g} s")
    if not (static["v-sweep"][0] <= rails[0] and rails[-1] <= static["v-sweep"][-1]):
        raise BenchError("the static sweep does not cover the rails")
    holds = [hold_figures(table, static, rail, end) for rail, end in zip(rails, ends)]

    gate = {"run": "drive", "rail_v": rails, "time_s": (np.arange(model.POINTS) / model.POINTS / CARRIER_HZ).tolist()}
    for key in holds[0]:
        gate[key] = [np.asarray(hold[key]).tolist() for hold in holds]
    return gate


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
    drain, gate, segment1 = switch_table(runner.corner.folder, "segment1")
    drain_other, gate_other, others = switch_table(runner.corner.folder, "segments2to4")
    if not (np.allclose(drain, drain_other) and np.allclose(gate, gate_other)):
        raise BenchError("the two switch sweeps have different grids")
    return {
        "run": "switch",
        "gate_v": gate.tolist(),
        "drain_v": drain.tolist(),
        "segment1_a": segment1.tolist(),
        "segments2to4_a": others.tolist(),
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
            bounds=((0, 0, 0.35, 0.05), (2 * scale, 4 * scale, 5.0, 1.0)),
            maxfev=20000,
        )
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"the drain capacitance fit does not converge: {error}") from None
    rms = float(np.sqrt(np.mean((junction(volts, *fit) / farad - 1) ** 2)))
    if rms > FIT_RMS:
        raise BenchError(f"the drain capacitance fit is {100 * rms:.2g}% rms off its points")
    return fit, rms


def capacitance_parameters(runner):
    log = runner.run("cdrain", "cdrain.sp")
    lines = re.findall(r"^cdrain .*$", log, re.MULTILINE)
    try:
        points = np.array([[float(value) for value in line.split()[1:]] for line in lines]).reshape(-1, 2)
    except ValueError:
        raise BenchError("a cdrain line does not parse as a drain voltage and a capacitance") from None
    volts, farad = points[:, 0], points[:, 1]
    fit, rms = fit_capacitance(volts, farad)
    return {
        "run": "cdrain",
        "segment1_gate_drain_f": echoed(log, "gate_drain_segment1"),
        "segments2to4_gate_drain_f": echoed(log, "gate_drain_segments2to4"),
        "drain_v": volts.tolist(),
        "farad": farad.tolist(),
        "fixed_f": fit[0], "junction_f": fit[1], "phi_v": fit[2], "grading": fit[3],
        "fit_rms": rms,
    }


def coupling_parameters(runner):
    """Transfer from the drain to each gate group at the carrier's harmonics, from the cdrain run."""
    names = ("frequency", "segment1_re", "segment1_im", "segments2to4_re", "segments2to4_im")
    table = read_table(runner.corner.folder / "coupling.dat", names)
    if table["frequency"].size != HARMONICS:
        raise BenchError(f"coupling.dat has {table['frequency'].size} frequencies, expected {HARMONICS}")
    return {"run": "cdrain", **{name: table[name].tolist() for name in names}}


# network and rail filter
def network_parameters(runner):
    log = runner.run("network", "network.sp")
    folder = runner.corner.folder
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
    network.write_touchstone("network", dir=str(folder))
    return {
        "run": "network",
        "touchstone": "network.s3p",
        "ports": ["drain_p", "drain_n", "rfout"],
        "dc_feed_ohm": echoed(log, "dc_feed_ohm"),
    }


def rail_parameters(runner):
    log = runner.run("rail", "rail.sp", top_level=True)
    return {
        "run": "rail",
        "tone_hz": TONE_HZ,
        "tone_v": TONE_V,
        "gain_re": echoed(log, "gain_re"),
        "gain_im": echoed(log, "gain_im"),
        "dc_ohm": echoed(log, "dc_ohm"),
    }


def write_parameters(runner):
    corner = runner.corner
    parameters = {
        "format": model.FORMAT,
        "corner": corner.name,
        "process": corner.process,
        "temp_c": corner.temp_c,
        "vdd_v": corner.vdd_v,
        "vdrain_v": corner.vdrain_v,
        "carrier_hz": CARRIER_HZ,
        "switch": switch_parameters(runner),
        "drain_capacitance": capacitance_parameters(runner),
        "gate_coupling": coupling_parameters(runner),
        "network": network_parameters(runner),
        "rail_filter": rail_parameters(runner),
        "gate": gate_parameters(runner),
    }
    path = corner.folder / "model_parameters.json"
    path.write_text(json.dumps(parameters, indent=1))
    return path


# transistor comparison
def high_deck(bench, includes):
    """The high-range bench with its cell include replaced by these netlists."""
    if bench.count(HIGH_INCLUDE) != 1:
        raise BenchError(f"{HIGH_BENCH.name} does not have the line '{HIGH_INCLUDE}' once")
    return bench.replace(HIGH_INCLUDE, "\n".join(f".include {path}" for path in includes))


def transistor_figures(runner):
    deck = runner.corner.folder / "high.sp"
    deck.write_text(high_deck(HIGH_BENCH.read_text(), (runner.corner.header, runner.corner.netlist, TOP_LEVEL)))
    ngspice(deck)
    try:
        return measure.measure("high", runner.corner.folder / "high.dat")
    except measure.MeasureError as error:
        raise BenchError(f"transistor comparison: {error}") from None


def main():
    try:
        corner = Corner(os.environ)
        runner = Runner(corner)
        parameters = model.load_parameters(write_parameters(runner))
        for line in model.sources(parameters):
            print(f"model: {line}", file=sys.stderr)
        operating = model.solve(parameters)
        sideband = model.sideband_dbc(parameters)
        transistors = transistor_figures(runner)
    except (BenchError, model.ModelError) as error:
        print(f"ribe.model_bench: {error}", file=sys.stderr)
        return 1

    figures = {
        "pout_dbm": operating.pout_dbm,
        "pout_error_db": operating.pout_dbm - transistors["pout_dbm"],
        "drain_eff_pct": operating.drain_eff_pct,
        "eff_pct": operating.eff_pct,
        "sideband_dbc": sideband,
        "vds_peak_v": operating.vds_peak_v,
        "zvs_pct": operating.zvs_pct,
        "transistor_pout_dbm": transistors["pout_dbm"],
        "transistor_drain_eff_pct": transistors["drain_eff_pct"],
        "transistor_eff_pct": transistors["eff_pct"],
    }
    broken = [name for name, value in figures.items() if not np.isfinite(value)]
    if broken:
        print(f"ribe.model_bench: non-finite figure {', '.join(broken)}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
