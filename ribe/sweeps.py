"""Load-pull and sweeps of the Ribe model at its corners, and the model against transistor runs at tt."""

import argparse
import csv
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# The model's matrices are small, so BLAS threads only take cores from the other runs.
if __name__ == "__main__":
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from ribe import measure, model, model_bench

ROOT = Path(__file__).resolve().parents[1]
HIGH_BENCH = ROOT / "benches" / "high.sp"
TOP_LEVEL = ROOT / "cells" / "ribe.spice"
CHECKS_FOLDER = ROOT / "build" / "checks"
GENERATOR = "ribe/sweeps.py"
LOAD_OHM = 50.0

# reflection grid at rfout
MAGNITUDES = np.round(np.arange(0.0, 0.5001, 0.05), 3)
PHASES_DEG = np.arange(0, 360, 5)

# sweeps
VDRAIN_V = np.round(np.arange(0.70, 1.0001, 0.01), 3)
RAIL_V = np.round(np.arange(1.08, 1.3201, 0.01), 3)
FREQUENCY_HZ = np.append(np.arange(2.400e9, 2.4835e9, 2.5e6), 2.4835e9)
SWEEPS = {
    "vdrain": ("vdrain_v", VDRAIN_V, "drain supply (V)", 1.0),
    "rail": ("rail_v", RAIL_V, "1.2 V rail at the pin (V)", 1.0),
    "frequency": ("frequency_hz", FREQUENCY_HZ, "carrier (GHz)", 1e-9),
}

FIGURES = ("pout_dbm", "drain_eff_pct", "eff_pct", "vds_peak_v", "zvs_pct")
LOADPULL_COLUMNS = ("corner", "gamma_mag", "gamma_deg") + FIGURES + ("status",)
SWEEP_COLUMNS = ("corner", "vdrain_v", "rail_v", "frequency_hz") + FIGURES + ("sideband_dbc", "status")
CHECK_COLUMNS = (
    "record", "point", "vdrain_v", "rail_v", "load_ohm",
    "model_pout_dbm", "model_eff_pct", "model_drain_eff_pct",
    "transistor_pout_dbm", "transistor_eff_pct", "transistor_drain_eff_pct",
    "pout_error_db", "status",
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


def solved(params, **point):
    """Figures of one model point, or its failure and the reason."""
    try:
        solution = model.solve(params, **point)
    except model.ModelError as error:
        return {"status": f"failed: {error}"}
    return {**{name: getattr(solution, name) for name in FIGURES}, "status": "ok"}


def loadpull_rows(params):
    rows = []
    for magnitude, phase in reflection_grid():
        gamma = magnitude * np.exp(1j * np.radians(phase))
        point = {"corner": params.corner, "gamma_mag": magnitude, "gamma_deg": phase}
        rows.append({**point, **solved(params, gamma=gamma)})
    return rows


def nominal(params):
    return {"vdrain_v": params.vdrain_v, "rail_v": params.vdd_v, "frequency_hz": params.carrier_hz}


def sweep_rows(params, variable, values):
    rows = []
    for value in values:
        point = {**nominal(params), variable: float(value)}
        row = {"corner": params.corner, **point, **solved(params, **point)}
        if row["status"] == "ok":
            try:
                row["sideband_dbc"] = model.sideband_dbc(params, **point)
            except model.ModelError as error:
                row["status"] = f"sideband failed: {error}"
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
            if failed:
                axis.plot([row["gamma_mag"] * np.cos(np.radians(row["gamma_deg"])) for row in failed],
                        [row["gamma_mag"] * np.sin(np.radians(row["gamma_deg"])) for row in failed],
                        "x", color="k", markersize=3, label="failed")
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


def plot_sweep(path, record, parameter_sets, rows):
    plt = pyplot()
    variable, _, label, scale = SWEEPS[record]
    panels = (("pout_dbm", "output power (dBm)"), ("eff_pct", "efficiency (%)\nsolid overall, dashed drain"),
              ("vds_peak_v", "peak drain voltage (V)"), ("sideband_dbc", "pushing sideband (dBc)"))

    figure, axes = plt.subplots(2, 2, figsize=(6, 4.2), dpi=100, sharex=True)
    for params in parameter_sets:
        corner_rows = [row for row in rows if row["corner"] == params.corner]
        x = scale * np.array([row[variable] for row in corner_rows])
        at_corner = np.isclose(x, scale * nominal(params)[variable])
        color = CORNER_COLORS.get(params.corner)
        for axis, (name, _) in zip(axes.flat, panels):
            y = np.array([row.get(name, np.nan) for row in corner_rows], dtype=float)
            axis.plot(x, y, color=color, linewidth=1.0, label=params.corner)
            axis.plot(x[at_corner], y[at_corner], "o", color=color, markersize=3)
            if name == "eff_pct":
                drain = np.array([row.get("drain_eff_pct", np.nan) for row in corner_rows], dtype=float)
                axis.plot(x, drain, "--", color=color, linewidth=1.0)

    for axis, (_, ylabel) in zip(axes.flat, panels):
        axis.set_ylabel(ylabel)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=6)
    for axis in axes[1]:
        axis.set_xlabel(label)
    axes[0, 0].legend(fontsize=6, frameon=False, title="corner (dot: its own value)", title_fontsize=5)

    footer(figure, parameter_sets)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path)
    plt.close(figure)


# transistor checks

@dataclass
class Check:
    record: str
    point: str
    folder: str
    vdrain_v: float = None
    rail_v: float = None
    load_ohm: float = LOAD_OHM


CHECKS = (
    Check("nominal", "corner values", "nominal"),
    Check("vdrain", "0.70 V", "vdrain_0.70", vdrain_v=0.70),
    Check("vdrain", "1.00 V", "vdrain_1.00", vdrain_v=1.00),
    Check("rail", "1.08 V", "rail_1.08", rail_v=1.08),
    Check("rail", "1.32 V", "rail_1.32", rail_v=1.32),
    Check("loadpull", "150 ohm, gamma +0.5", "load_150", load_ohm=150.0),
    Check("loadpull", "16.7 ohm, gamma -0.5", "load_16.7", load_ohm=50.0 / 3),
)


def set_value(deck, element, value):
    """The last word of the deck's one line for this element, replaced by value."""
    pattern = re.compile(rf"^({re.escape(element)}[ \t].*[ \t])\S+[ \t]*$", re.MULTILINE | re.IGNORECASE)
    found = pattern.findall(deck)
    if len(found) != 1:
        raise CheckError(f"{HIGH_BENCH.name} has {len(found)} lines for {element}, expected one")
    return pattern.sub(lambda match: match.group(1) + f"{value:.6g}", deck)


def check_deck(bench, includes, vdrain_v, rail_v, load_ohm):
    """The high-range bench around the given netlists, with its supplies and load set."""
    try:
        deck = model_bench.high_deck(bench, includes)
    except model_bench.BenchError as error:
        raise CheckError(str(error)) from None

    # The carrier and the range pin stay at the corner's vdd, as in the model's drive runs.
    deck = set_value(deck, "vvdrain", vdrain_v)
    deck = set_value(deck, "vvdd", rail_v)
    return set_value(deck, "rload", load_ohm)


def netlists(run):
    """The run's corner header and cell netlist, as the model bench includes them."""
    found = []
    for name in ("header.spice", "cells.spice"):
        if not (run / name).is_file():
            raise CheckError(f"the model run {relative(run)} has no {name}")
        found.append((run / name).resolve())
    return found + [TOP_LEVEL]


def ngspice(deck, userinit):
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(Path(userinit).resolve())}
    try:
        model_bench.ngspice(deck, environment)
    except model_bench.BenchError as error:
        raise CheckError(str(error)) from None


def transistor_figures(dat, load_ohm):
    """pout and efficiencies of a high-bench run into load_ohm."""
    try:
        figures, _ = measure.read_figures("high", dat)
    except measure.MeasureError as error:
        raise CheckError(f"{relative(dat)}: {error}") from None

    # ribe.measure reads the carrier into 50 ohm, so its power scales by 50 / R for another load.
    scale = LOAD_OHM / load_ohm
    return {
        "transistor_pout_dbm": figures["pout_dbm"] + 10 * np.log10(scale),
        "transistor_eff_pct": figures["eff_pct"] * scale,
        "transistor_drain_eff_pct": figures["drain_eff_pct"] * scale,
    }


def check_rows(params, userinit, folder=CHECKS_FOLDER, run_ngspice=ngspice):
    """One row a check; a failed transistor run is recorded and named in the returned list."""
    includes = netlists(params.path.parent)
    bench = HIGH_BENCH.read_text()
    rows, crashed = [], []
    for check in CHECKS:
        vdrain = params.vdrain_v if check.vdrain_v is None else check.vdrain_v
        rail = params.vdd_v if check.rail_v is None else check.rail_v
        row = {"record": check.record, "point": check.point, "vdrain_v": vdrain, "rail_v": rail,
               "load_ohm": check.load_ohm}

        model_point = solved(params, vdrain_v=vdrain, rail_v=rail, gamma=reflection(check.load_ohm))
        if model_point["status"] == "ok":
            row.update({"model_pout_dbm": model_point["pout_dbm"], "model_eff_pct": model_point["eff_pct"],
                        "model_drain_eff_pct": model_point["drain_eff_pct"]})
        status = [] if model_point["status"] == "ok" else [f"model {model_point['status']}"]

        try:
            run = folder / check.folder
            run.mkdir(parents=True, exist_ok=True)
            deck = run / "high.sp"
            deck.write_text(check_deck(bench, includes, vdrain, rail, check.load_ohm))
            (run / "high.dat").unlink(missing_ok=True)
            run_ngspice(deck, userinit)
            row.update(transistor_figures(run / "high.dat", check.load_ohm))
        except CheckError as error:
            status.append(f"transistor failed: {error}")
            crashed.append(check.folder)

        if "model_pout_dbm" in row and "transistor_pout_dbm" in row:
            row["pout_error_db"] = row["model_pout_dbm"] - row["transistor_pout_dbm"]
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


def sweep(parameter_sets, out, command):
    written = {}
    for record in SWEEPS:
        variable, values, _, _ = SWEEPS[record]
        rows = [row for params in parameter_sets for row in sweep_rows(params, variable, values)]
        extra = [f"Swept: {variable} from {values[0]:.6g} to {values[-1]:.6g}, {len(values)} points, "
                 "the other two at each corner's values, load 50 ohm.",
                 "The sideband needs the model at the local rail 25 mV either side, inside the parameter "
                 "file's gate.rail_v."]
        if record == "frequency":
            extra.append("The model interpolates the network between the touchstone's 2.400, 2.420, 2.440, "
                         "2.460 and 2.4835 GHz.")
        comments = header(f"Model sweep of {variable}", command, parameter_sets, rows, extra)
        write_csv(out / f"sweep_{record}.csv", comments, SWEEP_COLUMNS, rows)
        plot_sweep(out / f"sweep_{record}.png", record, parameter_sets, rows)
        written[record] = rows
    return written


def checks(params, out, userinit, command):
    if not (userinit / ".spiceinit").is_file():
        raise CheckError(f"{relative(userinit)} has no .spiceinit")
    rows, crashed = check_rows(params, userinit)
    extra = [
        f"Transistor runs: {relative(HIGH_BENCH)} around the model run's header.spice and cells.spice and "
        f"cells/ribe.spice, with the drain supply, rail or load set, in {relative(CHECKS_FOLDER)}/POINT, "
        f"SPICE_USERINIT_DIR={relative(userinit)}.",
        "pout_error_db is the model's output power less the transistors'. ribe.measure reads the carrier "
        "into 50 ohm, so the transistors' power and efficiencies are scaled by 50 ohm over the load "
        "resistor.",
        "At a resistive load the transistors' harmonics see that resistor, while the model's harmonics "
        "see 50 ohm.",
        "The frequency record is not checked, because the transistor benches' windows are fixed to "
        "2.44 GHz.",
    ]
    comments = header("Model against transistor runs at tt", command, [params], rows, extra)
    write_csv(out / "model_checks.csv", comments, CHECK_COLUMNS, rows)
    return rows, crashed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ribe.sweeps")
    parser.add_argument("command", choices=("loadpull", "sweep", "checks"))
    parser.add_argument("parameters", nargs="+", type=Path, help="model_parameters.json, one per corner")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--userinit", type=Path, help="SPICE_USERINIT_DIR of the model run (checks)")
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
        for record, rows in sweep(parameter_sets, arguments.out, command).items():
            print(f"ribe.sweeps: {arguments.out / f'sweep_{record}.csv'}: {failure_count(rows)}")
        return 0

    if len(parameter_sets) != 1 or parameter_sets[0].corner != "tt" or arguments.userinit is None:
        print("ribe.sweeps: checks take the tt parameter file alone and --userinit", file=sys.stderr)
        return 2
    try:
        rows, crashed = checks(parameter_sets[0], arguments.out, arguments.userinit, command)
    except CheckError as error:
        print(f"ribe.sweeps: {error}", file=sys.stderr)
        return 1
    for row in rows:
        error = row.get("pout_error_db")
        shown = "" if error is None else f"{error:+.2f} dB"
        print(f"ribe.sweeps: {row['record']} {row['point']}: {shown} {row['status']}")
    if crashed:
        print(f"ribe.sweeps: transistor runs failed: {', '.join(crashed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
