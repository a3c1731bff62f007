"""Load-pull and sweeps of the Ribe model at its corners, and the model against transistor runs at tt."""

import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# The model's matrices are small, so BLAS threads only take cores from the other runs.
if __name__ == "__main__":
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from ribe import measure, model, model_bench

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
TOP_LEVEL = ROOT / "cells" / "ribe.spice"
CHECKS_FOLDER = ROOT / "build" / "checks"
GENERATOR = "ribe/sweeps.py"
LOAD_OHM = 50.0

# transistor runs at once, each ngspice on one thread
JOBS = 2

# reflection grid at rfout
MAGNITUDES = np.round(np.arange(0.0, 0.5001, 0.05), 3)
PHASES_DEG = np.arange(0, 360, 5)


# sweeps

@dataclass
class Record:
    variable: str
    values: np.ndarray
    label: str
    scale: float = 1.0
    mode: str = "high"
    sideband: bool = True


VDRAIN_V = np.round(np.arange(0.70, 1.0001, 0.01), 3)
VDRAIN_LOW_V = np.round(np.arange(0.25, 0.3501, 0.01), 3)
RAIL_V = np.round(np.arange(1.08, 1.3201, 0.01), 3)
FREQUENCY_HZ = np.append(np.arange(2.400e9, 2.4835e9, 2.5e6), 2.4835e9)
SWEEPS = {
    "vdrain": Record("vdrain_v", VDRAIN_V, "drain supply (V)"),
    # the tone run holds the rail at the corner's value, so the model has no sideband at another rail
    "rail": Record("rail_v", RAIL_V, "1.2 V rail at the pin (V)", sideband=False),
    "frequency": Record("frequency_hz", FREQUENCY_HZ, "carrier (GHz)", scale=1e-9),
    "vdrain_low": Record("vdrain_v", VDRAIN_LOW_V, "drain supply, low range (V)", mode="low", sideband=False),
}

HELD = {
    "vdrain_v": "the rail and the carrier",
    "rail_v": "the drain supply and the carrier",
    "frequency_hz": "the drain supply and the rail",
}

FIGURES = ("pout_dbm", "drain_eff_pct", "eff_pct", "vds_peak_v", "drain_min_v")
LOADPULL_COLUMNS = ("corner", "gamma_mag", "gamma_deg") + FIGURES + ("out_of_table", "status")
SWEEP_COLUMNS = ("corner", "vdrain_v", "rail_v", "frequency_hz") + FIGURES + ("sideband_dbc", "out_of_table",
                                                                              "status")

CHECK_FIGURES = ("pout_dbm", "eff_pct", "drain_eff_pct", "vds_peak_v", "sideband_dbc")
CHECK_ERRORS = {
    "pout_error_db": "pout_dbm",
    "eff_error_pct": "eff_pct",
    "drain_eff_error_pct": "drain_eff_pct",
    "vds_peak_error_v": "vds_peak_v",
    "sideband_error_db": "sideband_dbc",
}
CHECK_COLUMNS = (
    ("record", "point", "mode", "vdrain_v", "rail_v", "load_ohm")
    + tuple(f"model_{name}" for name in CHECK_FIGURES)
    + tuple(f"transistor_{name}" for name in CHECK_FIGURES)
    + tuple(CHECK_ERRORS)
    + ("model_drain_min_v", "out_of_table", "status")
)
CORNER_COLORS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}


class CheckError(Exception):
    pass


# points

def reflection_grid():
    """(magnitude, phase) of every load point, the matched load once."""
    points = [(0.0, 0.0)]
    for magnitude in MAGNITUDES[1:]:
        points += [(float(magnitude), float(phase)) for phase in PHASES_DEG]
    return points


def reflection(load_ohm):
    return (load_ohm - LOAD_OHM) / (load_ohm + LOAD_OHM)


def joined(*found):
    return "; ".join(part for part in found if part)


def solved(params, **point):
    """Figures of one model point with where it leaves a table, or its failure and the reason."""
    try:
        solution = model.solve(params, **point)
    except model.ModelError as error:
        return {"status": f"failed: {error}"}
    return {**{name: getattr(solution, name) for name in FIGURES}, "out_of_table": solution.out_of_table,
            "status": "ok"}


def add_sideband(row, params, **point):
    """The model's pushing sideband into a solved row; a failure keeps the row's other figures."""
    try:
        tone = model.pushing(params, **point)
    except model.ModelError as error:
        row["status"] = f"sideband failed: {error}"
        return
    row["sideband_dbc"] = tone.sideband_dbc
    if tone.out_of_table:
        row["out_of_table"] = joined(row.get("out_of_table"), f"sideband, {tone.out_of_table}")


def loadpull_rows(params):
    rows = []
    for magnitude, phase in reflection_grid():
        gamma = magnitude * np.exp(1j * np.radians(phase))
        point = {"corner": params.corner, "gamma_mag": magnitude, "gamma_deg": phase}
        rows.append({**point, **solved(params, gamma=gamma)})
    return rows


def nominal(params, mode="high"):
    return {"vdrain_v": params.modes[mode].vdrain_v, "rail_v": params.vdd_v, "frequency_hz": params.carrier_hz}


def sweep_rows(params, record):
    rows = []
    for value in record.values:
        point = {**nominal(params, record.mode), record.variable: float(value)}
        row = {"corner": params.corner, **point, **solved(params, mode=record.mode, **point)}
        if record.sideband and row["status"] == "ok":
            add_sideband(row, params, vdrain_v=point["vdrain_v"], frequency_hz=point["frequency_hz"])
        rows.append(row)
    return rows


# files

def text(value):
    if isinstance(value, (float, np.floating)):
        return f"{value:.6g}"
    return str(value)


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def command_line(argv):
    return " ".join(["python3 -m ribe.sweeps"] + [relative(word) if Path(word).exists() else word
                                                  for word in argv])


def sources(parameter_sets):
    return [f"{params.corner}: {relative(params.path)} (run folder {relative(params.path.parent)})"
            for params in parameter_sets]


def failure_count(rows):
    failed = [row for row in rows if row["status"] != "ok"]
    sideband = [row for row in failed if row["status"].startswith("sideband failed")]
    line = f"Failed points: {len(failed)} of {len(rows)}"
    if sideband:
        line += f", of which {len(sideband)} lack only the sideband"
    return line


def outside_count(rows):
    outside = [row for row in rows if row.get("out_of_table")]
    return (f"Points outside a table of the parameter file: {len(outside)} of {len(rows)}. Their figures are "
            "kept, and out_of_table names the table and how far the point leaves it.")


def write_csv(path, comments, columns, rows):
    """Comment lines, then the table; a figure missing from a row stays empty."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, columns, restval="", lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: text(value) for name, value in row.items()})


def read_csv(path):
    with Path(path).open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def header(what, command, parameter_sets, rows, extra=()):
    return [
        f"{what}, generated by {GENERATOR} with: {command}",
        "Model parameters, one file per corner:",
        *[f"  {line}" for line in sources(parameter_sets)],
        *extra,
        failure_count(rows),
        "A failed point gives its reason in the status column, and the figures it lacks are left empty.",
        outside_count(rows),
    ]


# plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "axes.labelsize": 7})
    return plt


def footer(figure, parameter_sets):
    folders = ", ".join(relative(params.path.parent) for params in parameter_sets)
    figure.text(0.01, 0.005, f"{GENERATOR}, model parameters from {folders}", fontsize=5, color="0.4",
                va="bottom")


def polar_table(rows, name):
    """Figure on the magnitude x phase grid, the matched load copied to every phase, phase closed."""
    table = np.full((len(MAGNITUDES), len(PHASES_DEG)), np.nan)
    for row in rows:
        value = row.get(name, np.nan)
        radius = int(np.argmin(np.abs(MAGNITUDES - row["gamma_mag"])))
        if radius == 0:
            table[0, :] = value
        else:
            table[radius, int(np.argmin(np.abs(PHASES_DEG - row["gamma_deg"])))] = value
    return np.concatenate([table, table[:, :1]], axis=1)


def on_chart(rows):
    return ([row["gamma_mag"] * np.cos(np.radians(row["gamma_deg"])) for row in rows],
            [row["gamma_mag"] * np.sin(np.radians(row["gamma_deg"])) for row in rows])


def plot_loadpull(path, parameter_sets, rows):
    plt = pyplot()
    angles = np.radians(np.append(PHASES_DEG, 360))
    real = MAGNITUDES[:, None] * np.cos(angles)[None, :]
    imaginary = MAGNITUDES[:, None] * np.sin(angles)[None, :]
    circle = np.linspace(0, 2 * np.pi, 181)
    # figure, title, colour, contour step and the stride of the labelled contours
    panels = (("pout_dbm", "output power (dBm)", "tab:blue", 0.5, 2),
              ("eff_pct", "overall efficiency (%)", "tab:red", 2.0, 1))

    figure, axes = plt.subplots(len(panels), len(parameter_sets), figsize=(6.4, 4.6), dpi=100,
                                squeeze=False)
    for column, params in enumerate(parameter_sets):
        corner_rows = [row for row in rows if row["corner"] == params.corner]
        for line, (name, label, color, step, stride) in enumerate(panels):
            axis = axes[line, column]
            axis.plot(np.cos(circle), np.sin(circle), color="0.2", linewidth=0.8)
            axis.plot(MAGNITUDES[-1] * np.cos(circle), MAGNITUDES[-1] * np.sin(circle), ":", color="0.6",
                      linewidth=0.6)
            axis.axhline(0, color="0.8", linewidth=0.5)
            axis.axvline(0, color="0.8", linewidth=0.5)

            values = np.ma.masked_invalid(polar_table(corner_rows, name))
            if values.count():
                levels = np.arange(np.floor(values.min() / step) * step, values.max() + step, step)
                contours = axis.contour(real, imaginary, values, levels=levels, colors=color, linewidths=0.7)
                axis.clabel(contours, contours.levels[::stride], fontsize=5, fmt="%g", inline_spacing=1)
            failed = [row for row in corner_rows if row["status"] != "ok"]
            outside = [row for row in corner_rows if row.get("out_of_table")]
            if failed:
                axis.plot(*on_chart(failed), "x", color="k", markersize=3, label="failed")
            if outside:
                axis.plot(*on_chart(outside), "o", color="0.4", markersize=1.5, label="outside a table")
            if failed or outside:
                axis.legend(loc="lower right", fontsize=5, frameon=False)

            axis.set_xlim(-1.05, 1.05)
            axis.set_ylim(-1.05, 1.05)
            axis.set_aspect("equal")
            axis.set_xticks([-1, -0.5, 0, 0.5, 1])
            axis.set_yticks([-1, -0.5, 0, 0.5, 1])
            axis.tick_params(labelsize=6)
            if line == len(panels) - 1:
                axis.set_xlabel("Re Γ at rfout")
            if column == 0:
                axis.set_ylabel("Im Γ at rfout")
            axis.set_title(f"{params.corner}: {label}")

    footer(figure, parameter_sets)
    figure.tight_layout(rect=(0, 0.02, 1, 1), h_pad=0.6, w_pad=0.4)
    figure.savefig(path)
    plt.close(figure)


def sweep_panels(record):
    panels = [("pout_dbm", "output power (dBm)"), ("eff_pct", "efficiency (%)\nsolid overall, dashed drain"),
              ("vds_peak_v", "peak drain voltage (V)"), ("drain_min_v", "lowest drain voltage (V)")]
    if record.sideband:
        panels.append(("sideband_dbc", "pushing sideband (dBc)"))
    return panels


def plot_sweep(path, record, parameter_sets, rows):
    plt = pyplot()
    panels = sweep_panels(record)
    columns = (len(panels) + 1) // 2

    figure, axes = plt.subplots(2, columns, figsize=(3 * columns, 4.2), dpi=100, sharex=True, squeeze=False)
    used = axes.flat[:len(panels)]
    for axis in axes.flat[len(panels):]:
        axis.set_axis_off()
    for params in parameter_sets:
        corner_rows = [row for row in rows if row["corner"] == params.corner]
        x = record.scale * np.array([row[record.variable] for row in corner_rows])
        at_corner = np.isclose(x, record.scale * nominal(params, record.mode)[record.variable])
        outside = np.array([bool(row.get("out_of_table")) for row in corner_rows], dtype=bool)
        color = CORNER_COLORS.get(params.corner)
        for axis, (name, _) in zip(used, panels):
            y = np.array([row.get(name, np.nan) for row in corner_rows], dtype=float)
            axis.plot(x, y, color=color, linewidth=1.0, label=params.corner)
            axis.plot(x[at_corner], y[at_corner], "o", color=color, markersize=3)
            axis.plot(x[outside], y[outside], "s", markerfacecolor="none", markeredgecolor=color, markersize=4)
            if name == "eff_pct":
                drain = np.array([row.get("drain_eff_pct", np.nan) for row in corner_rows], dtype=float)
                axis.plot(x, drain, "--", color=color, linewidth=1.0)

    for index, (axis, (_, ylabel)) in enumerate(zip(used, panels)):
        axis.set_ylabel(ylabel)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=6)
        axis.ticklabel_format(axis="y", useOffset=False)
        # sharex hides the tick labels of a panel above an empty cell, so put them back
        if index >= len(panels) - columns:
            axis.set_xlabel(record.label)
            axis.tick_params(labelbottom=True)
    axes[0, 0].legend(fontsize=6, frameon=False, title="corner (dot: its own value,\nsquare: outside a table)",
                      title_fontsize=5)

    footer(figure, parameter_sets)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path)
    plt.close(figure)


# transistor checks

@dataclass
class Check:
    record: str
    point: str
    name: str
    mode: str = "high"
    vdrain_v: float = None
    rail_v: float = None
    load_ohm: float = LOAD_OHM

    def benches(self):
        """The transistor benches of this point.

        The pushing bench puts its tone on the corner's rail, as the model's tone run does, so it
        runs only where the rail is the corner's.
        """
        if self.mode == "low":
            return ("low",)
        return ("high",) if self.rail_v is not None else ("high", "pushing")


CHECKS = (
    Check("nominal", "corner values", "nominal"),
    Check("vdrain", "0.70 V", "vdrain_0.70", vdrain_v=0.70),
    Check("vdrain", "1.00 V", "vdrain_1.00", vdrain_v=1.00),
    Check("rail", "1.08 V", "rail_1.08", rail_v=1.08),
    Check("rail", "1.32 V", "rail_1.32", rail_v=1.32),
    Check("loadpull", "150 ohm, gamma +0.5", "load_150", load_ohm=150.0),
    Check("loadpull", "16.7 ohm, gamma -0.5", "load_16.7", load_ohm=50.0 / 3),
    Check("vdrain_low", "0.25 V", "vdrain_0.25", mode="low", vdrain_v=0.25),
    Check("vdrain_low", "0.30 V", "vdrain_0.30", mode="low", vdrain_v=0.30),
    Check("vdrain_low", "0.35 V", "vdrain_0.35", mode="low", vdrain_v=0.35),
)

# sources and load set in each bench; the pushing bench's vvdd carries the tone around {vdd}
DECK_VALUES = {
    "high": ("vvdrain", "vvdd", "rload"),
    "low": ("vvdrain", "vvdd", "rload"),
    "pushing": ("vvdrain", "rload"),
}
DECK_KEPT = {"high": (), "low": (), "pushing": ("vvdd",)}

VALUE = re.compile(r"\{[^{}]*\}|[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*", re.IGNORECASE)


def element_line(deck, name, element):
    """The deck's one line for this element, as a match of its last word."""
    pattern = re.compile(rf"^({re.escape(element)}[ \t].*[ \t])(\S+)[ \t]*$", re.MULTILINE | re.IGNORECASE)
    found = list(pattern.finditer(deck))
    if len(found) != 1:
        raise CheckError(f"{name} has {len(found)} lines for {element}, expected one")
    return found[0]


def set_value(deck, element, value, name="the bench"):
    """The last word of the deck's one line for this element, replaced by value."""
    line = element_line(deck, name, element)
    if not VALUE.fullmatch(line.group(2)):
        raise CheckError(f"{name}: the line for {element} ends in '{line.group(2)}', not a plain value")
    return deck[:line.start()] + line.group(1) + f"{value:.6g}" + deck[line.end():]


def check_deck(bench, deck, includes, vdrain_v, rail_v, load_ohm):
    """A transistor bench around the given netlists, with its supplies and load set."""
    name = f"{bench}.sp"
    try:
        deck = model_bench.top_level_deck(deck, includes)
    except model_bench.BenchError as error:
        raise CheckError(f"{name}: {error}") from None

    # The carrier and the range pin stay at the corner's vdd, as in the model's drive runs.
    values = {"vvdrain": vdrain_v, "vvdd": rail_v, "rload": load_ohm}
    for element in DECK_KEPT[bench]:
        element_line(deck, name, element)
    for element in DECK_VALUES[bench]:
        deck = set_value(deck, element, values[element], name)
    return deck


def netlists(run):
    """The run's corner header and cell netlist, as the model bench includes them."""
    found = []
    for name in ("header.spice", "cells.spice"):
        if not (run / name).is_file():
            raise CheckError(f"the model run {relative(run)} has no {name}")
        found.append((run / name).resolve())
    return found + [TOP_LEVEL]


def ngspice(deck, userinit):
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(Path(userinit).resolve()), "OMP_NUM_THREADS": "1"}
    try:
        model_bench.ngspice(deck, environment)
    except model_bench.BenchError as error:
        raise CheckError(str(error)) from None


def transistor_figures(bench, dat, load_ohm):
    """The checked figures of one transistor run into load_ohm."""
    try:
        figures, _ = measure.read_figures(bench, dat)
        if bench == "pushing":
            # a ratio of two lines at the same load, so no scaling
            return {"transistor_sideband_dbc": figures["sideband_dbc"]}
        if bench == "low":
            # ribe.measure gives the low bench neither figure
            run = measure.Run(measure.read_wrdata(dat), measure.COLUMNS[bench])
            if figures["pdrain_mw"] <= 0:
                raise measure.MeasureError(f"drain supply power is {figures['pdrain_mw']:g} mW, not positive")
            carrier_mw = 10 ** (figures["pout_dbm"] / 10)
            figures["drain_eff_pct"] = 100 * carrier_mw / figures["pdrain_mw"]
            figures["vds_peak_v"] = float(max(run.window("drain_p").max(), run.window("drain_n").max()))
    except measure.MeasureError as error:
        raise CheckError(f"{relative(dat)}: {error}") from None

    # ribe.measure reads the carrier into 50 ohm, so its power scales by 50 / R for another load.
    scale = LOAD_OHM / load_ohm
    return {
        "transistor_pout_dbm": figures["pout_dbm"] + 10 * np.log10(scale),
        "transistor_eff_pct": figures["eff_pct"] * scale,
        "transistor_drain_eff_pct": figures["drain_eff_pct"] * scale,
        "transistor_vds_peak_v": figures["vds_peak_v"],
    }


def check_point(params, check):
    vdrain = params.modes[check.mode].vdrain_v if check.vdrain_v is None else check.vdrain_v
    rail = params.vdd_v if check.rail_v is None else check.rail_v
    return {"record": check.record, "point": check.point, "mode": check.mode, "vdrain_v": vdrain, "rail_v": rail,
            "load_ohm": check.load_ohm}


def model_check(params, check, point):
    """The model's figures at a check point, and the status words of anything it could not give."""
    gamma = reflection(check.load_ohm)
    found = solved(params, vdrain_v=point["vdrain_v"], rail_v=point["rail_v"], gamma=gamma, mode=check.mode)
    if found["status"] == "ok" and "pushing" in check.benches():
        add_sideband(found, params, vdrain_v=point["vdrain_v"], gamma=gamma)
    status = found.pop("status")
    row = {name if name == "out_of_table" else f"model_{name}": value for name, value in found.items()}
    return row, [] if status == "ok" else [f"model {status}"]


def transistor_run(bench, check, point, includes, folder, userinit, run_ngspice):
    """Writes one bench's deck in its own folder, runs it and reads its figures."""
    run = folder / f"{bench}_{check.name}"
    run.mkdir(parents=True, exist_ok=True)
    deck = run / f"{bench}.sp"
    text = (BENCHES / f"{bench}.sp").read_text()
    deck.write_text(check_deck(bench, text, includes, point["vdrain_v"], point["rail_v"], check.load_ohm))

    # a stale result must not pass for this run's
    dat = run / f"{bench}.dat"
    dat.unlink(missing_ok=True)
    run_ngspice(deck, userinit)
    return transistor_figures(bench, dat, check.load_ohm)


def check_rows(params, userinit, folder=CHECKS_FOLDER, run_ngspice=ngspice, jobs=JOBS):
    """One row a check point; a failed transistor run is recorded and its folder named in the returned list."""
    if jobs < 1:
        raise CheckError(f"--jobs is {jobs}, expected at least 1")
    includes = netlists(params.path.parent)
    points = [check_point(params, check) for check in CHECKS]

    # the model solves in this thread while the transistor runs go on
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {(check.name, bench): pool.submit(transistor_run, bench, check, point, includes, folder, userinit,
                                                 run_ngspice)
                for check, point in zip(CHECKS, points) for bench in check.benches()}
        models = [model_check(params, check, point) for check, point in zip(CHECKS, points)]

        rows, crashed = [], []
        for check, point, (model_row, status) in zip(CHECKS, points, models):
            row = {**point, **model_row}
            for bench in check.benches():
                try:
                    row.update(runs[check.name, bench].result())
                except CheckError as error:
                    status.append(f"transistor {bench} failed: {error}")
                    crashed.append(f"{bench}_{check.name}")
            for error, figure in CHECK_ERRORS.items():
                if f"model_{figure}" in row and f"transistor_{figure}" in row:
                    row[error] = row[f"model_{figure}"] - row[f"transistor_{figure}"]
            row["status"] = "; ".join(status) or "ok"
            rows.append(row)
    return rows, crashed


# commands

def loadpull(parameter_sets, out, command):
    rows = [row for params in parameter_sets for row in loadpull_rows(params)]
    grid = (f"Load reflection at rfout (50 ohm) at the carrier, magnitude {MAGNITUDES[0]:g} to "
            f"{MAGNITUDES[-1]:g} in steps of {MAGNITUDES[1]:g} and phase every {PHASES_DEG[1]:g} degrees "
            f"(the matched load once), harmonics into 50 ohm, drain supply and rail at each corner's values.")
    write_csv(out / "loadpull.csv", header("Model load-pull", command, parameter_sets, rows, [grid]),
              LOADPULL_COLUMNS, rows)
    plot_loadpull(out / "loadpull.png", parameter_sets, rows)
    return rows


def sweep_comments(name, record):
    values = record.values
    lines = [f"Swept: {record.variable} from {values[0]:.6g} to {values[-1]:.6g}, {len(values)} points, "
             f"{HELD[record.variable]} at each corner's values, load 50 ohm, {record.mode} range."]
    if record.mode == "low":
        lines.append("The low range switches segment 1 alone, with its own drive run and bank setting.")
    if record.sideband:
        lines.append("sideband_dbc is the model's pushing sideband: the gates of the tone run, which holds the "
                     "rail at the corner's value, solved cycle by cycle over one tone period.")
    elif name == "rail":
        lines.append("sideband_dbc is left empty, because the tone run holds the rail at the corner's value, "
                     "so the model has no sideband at another rail.")
    if name == "frequency":
        lines.append("The model interpolates the network between the touchstone's 2.400, 2.420, 2.440, "
                     "2.460 and 2.4835 GHz.")
    return lines


def sweep(parameter_sets, out, command):
    written = {}
    for name, record in SWEEPS.items():
        rows = [row for params in parameter_sets for row in sweep_rows(params, record)]
        what = f"Model sweep of {record.variable}" + (", low range" if record.mode == "low" else "")
        comments = header(what, command, parameter_sets, rows, sweep_comments(name, record))
        write_csv(out / f"sweep_{name}.csv", comments, SWEEP_COLUMNS, rows)
        plot_sweep(out / f"sweep_{name}.png", record, parameter_sets, rows)
        written[name] = rows
    return written


def check_comments(userinit, jobs):
    benches = ", ".join(relative(BENCHES / f"{bench}.sp") for bench in DECK_VALUES)
    without = [check for check in CHECKS if "pushing" not in check.benches()]
    return [
        f"Transistor runs: {benches} around the model run's header.spice and cells.spice and "
        f"cells/ribe.spice, with the drain supply, rail (not in pushing.sp) and load set, each in its own "
        f"folder {relative(CHECKS_FOLDER)}/BENCH_POINT, {jobs} at a time, SPICE_USERINIT_DIR={relative(userinit)}.",
        "The errors are the model less the transistors. ribe.measure reads the carrier into 50 ohm, so the "
        "transistors' power and efficiencies are scaled by 50 ohm over the load resistor. The sideband is a "
        "ratio and is not scaled.",
        "The low range's drain efficiency and drain peak are read from low.dat here, because ribe.measure "
        "does not give them for that bench.",
        f"No pushing run at {', '.join(f'{check.record} {check.point}' for check in without)}, so their "
        "sideband columns are empty. The pushing bench puts its tone on the corner's rail, as the model's "
        "tone run does, and it runs the high range only.",
        "At a resistive load the transistors' harmonics see that resistor, while the model's harmonics "
        "see 50 ohm.",
        "The frequency record is not checked, because the transistor benches' windows are fixed to "
        "2.44 GHz.",
    ]


def checks(params, out, userinit, command, jobs=JOBS):
    if not (userinit / ".spiceinit").is_file():
        raise CheckError(f"{relative(userinit)} has no .spiceinit")
    rows, crashed = check_rows(params, userinit, jobs=jobs)
    comments = header("Model against transistor runs at tt", command, [params], rows,
                      check_comments(userinit, jobs))
    write_csv(out / "model_checks.csv", comments, CHECK_COLUMNS, rows)
    return rows, crashed


def shown(row, name, unit):
    value = row.get(name)
    return "" if value is None else f" {value:+.2f} {unit}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ribe.sweeps")
    parser.add_argument("command", choices=("loadpull", "sweep", "checks"))
    parser.add_argument("parameters", nargs="+", type=Path, help="model_parameters.json, one per corner")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--userinit", type=Path, help="SPICE_USERINIT_DIR of the model run (checks)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"transistor runs at once (checks, {JOBS})")
    argv = sys.argv[1:] if argv is None else argv
    arguments = parser.parse_args(argv)
    command = command_line(argv)

    try:
        parameter_sets = [model.load_parameters(path) for path in arguments.parameters]
    except model.ModelError as error:
        print(f"ribe.sweeps: {error}", file=sys.stderr)
        return 1
    corners = [params.corner for params in parameter_sets]
    if len(set(corners)) != len(corners):
        print(f"ribe.sweeps: a corner is given twice ({', '.join(corners)})", file=sys.stderr)
        return 1

    if arguments.command == "loadpull":
        rows = loadpull(parameter_sets, arguments.out, command)
        print(f"ribe.sweeps: {arguments.out / 'loadpull.csv'}: {failure_count(rows)}")
        return 0

    if arguments.command == "sweep":
        for name, rows in sweep(parameter_sets, arguments.out, command).items():
            print(f"ribe.sweeps: {arguments.out / f'sweep_{name}.csv'}: {failure_count(rows)}")
        return 0

    if len(parameter_sets) != 1 or parameter_sets[0].corner != "tt" or arguments.userinit is None:
        print("ribe.sweeps: checks take the tt parameter file alone and --userinit", file=sys.stderr)
        return 2
    if arguments.jobs < 1:
        print(f"ribe.sweeps: --jobs is {arguments.jobs}, expected at least 1", file=sys.stderr)
        return 2
    try:
        rows, crashed = checks(parameter_sets[0], arguments.out, arguments.userinit, command, arguments.jobs)
    except CheckError as error:
        print(f"ribe.sweeps: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"ribe.sweeps: {row['record']} {row['point']}:{shown(row, 'pout_error_db', 'dB')}"
              f"{shown(row, 'sideband_error_db', 'dB sideband')} {row['status']}")
    if crashed:
        print(f"ribe.sweeps: transistor runs failed: {', '.join(crashed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
