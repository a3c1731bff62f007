"""Ribe at ff_cold into mismatched loads: the transistor runs of make ruggedness against the model."""

import os
import sys
import tomllib
from pathlib import Path

# The model's matrices are small, so BLAS threads only take cores from the other runs.
if __name__ == "__main__":
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from ribe import measure, model, spectrum, sweeps
from ribe.modes import commit_name
from ribe.measure import MeasureError
from ribe.spectrum import CARRIER_HZ

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("ruggedness/ribe_ruggedness.toml")
BENCH = "ruggedness"
GENERATOR = "ribe/ruggedness.py"
LOAD_OHM = 50.0
PEAK_LIMIT_V = 3.4
WORST_COUNT = 2

# settled: the carrier as in the settled row, and the drain peak held over the kept window
SETTLE_LIMIT_DB = 0.1
PEAK_DRIFT_LIMIT_V = 0.01

COLUMNS = (
    "rfout", "iload", "drain_p", "drain_n", "gate_p", "gate_n", "gate_p2", "gate_n2", "vbias",
    "vlocal_p", "vlocal_n", "vdd_src", "idd", "vdrain_src", "idrain",
)
FIGURES = (
    "pout_dbm", "carrier_dbm", "peak_p_v", "peak_n_v", "lowest_p_v", "lowest_n_v", "vds_peak_v",
    "idrain_ma", "idd_ma", "eff_pct", "zvs_pct", "settle_db", "peak_drift_v",
)
CSV_FIELDS = (
    "corner", "gamma_mag", "gamma_deg", "load_real_ohm", "load_imag_ohm", "vdrain_v",
    "peak_p_v", "peak_n_v", "lowest_p_v", "lowest_n_v", "vds_peak_v", "pout_dbm", "carrier_dbm",
    "idrain_ma", "idd_ma", "eff_pct", "zvs_pct", "settle_db", "peak_drift_v", "settled",
    "model_carrier_dbm", "model_vds_peak_v", "model_error_db", "model_peak_error_v",
    "model_peak_harmonics_50ohm_v", "model_out_of_table", "status", "reason",
)


# loads

def reflection(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


def impedance(gamma, reference_ohm=LOAD_OHM):
    """Load impedance of a reflection against the reference."""
    gamma = complex(gamma)
    if abs(gamma) >= 1:
        raise ValueError(f"reflection {gamma:g} has a magnitude of 1 or more")
    return reference_ohm * (1 + gamma) / (1 - gamma)


def line_reflections(magnitude, degrees):
    """Reflection at harmonic k of a resistor behind a lossless line that turns the carrier by degrees."""
    return lambda order: magnitude * np.exp(1j * np.radians(degrees) * np.asarray(order))


# one run

def carrier_power_w(run):
    """Carrier power into the load, from the carrier lines of the voltage and current at rfout."""
    points = spectrum.KEPT_CYCLES * spectrum.POINTS_PER_CYCLE
    voltage = run.uniform(run.column("rfout"))
    current = run.uniform(run.column("iload"))
    bin_index = spectrum.KEPT_CYCLES
    v1 = 2 * np.fft.rfft(voltage)[bin_index] / points
    i1 = 2 * np.fft.rfft(current)[bin_index] / points
    return 0.5 * float(np.real(v1 * np.conj(i1)))


def peak_drift_v(run):
    """Change of the drain peak from the first to the last 40 kept cycles."""
    span = measure.SETTLE_WINDOW_CYCLES
    drift = 0.0
    for name in ("drain_p", "drain_n"):
        peaks = run.cycles(name).max(axis=1)
        drift = max(drift, abs(peaks[-span:].max() - peaks[:span].max()))
    return float(drift)


def measure_run(path):
    run = measure.Run(measure.read_wrdata(path), COLUMNS)

    # power into the load: mean of v times i, harmonics included
    pout_w = run.mean(run.column("rfout") * run.column("iload"))
    carrier_w = carrier_power_w(run)
    if min(pout_w, carrier_w) <= 0:
        raise MeasureError(f"the load takes {1e3 * pout_w:.4g} mW, carrier {1e3 * carrier_w:.4g} mW, not positive")

    pdrain = measure.supply_power_mw(run, "vdrain_src", "idrain")
    pvdd, _ = measure.steady_vdd_power_mw(run)
    drain_p = run.window("drain_p")
    drain_n = run.window("drain_n")
    figures = {
        "pout_dbm": 10 * np.log10(pout_w / 1e-3),
        "carrier_dbm": 10 * np.log10(carrier_w / 1e-3),
        "peak_p_v": drain_p.max(),
        "peak_n_v": drain_n.max(),
        "lowest_p_v": drain_p.min(),
        "lowest_n_v": drain_n.min(),
        "vds_peak_v": max(drain_p.max(), drain_n.max()),
        "idrain_ma": 1e3 * run.mean(run.column("idrain")),
        "idd_ma": 1e3 * run.mean(run.column("idd")),
        "eff_pct": 100 * 1e3 * pout_w / (pdrain + pvdd),
        "zvs_pct": measure.zvs_pct(run)[0],
        "settle_db": measure.settle_db(run),
        "peak_drift_v": peak_drift_v(run),
    }
    return measure.finite_figures({name: figures[name] for name in FIGURES})


def settled(figures):
    return figures["settle_db"] <= SETTLE_LIMIT_DB and figures["peak_drift_v"] <= PEAK_DRIFT_LIMIT_V


# the configuration's loads

def load_config(config):
    with (ROOT / config).open("rb") as handle:
        return tomllib.load(handle)


def corners(config=CONFIG):
    """Every corner of the configuration that sets a load, by name: magnitude, phase and drain supply."""
    found = {}
    for corner in load_config(config).get("corner", []):
        params = corner.get("params", {})
        if "gamma_mag" in params:
            found[corner["name"]] = {
                "gamma_mag": float(params["gamma_mag"]),
                "gamma_deg": float(params["gamma_deg"]),
                "vdrain_v": float(params["vdrain_high"]),
            }
    return found


def drawn_cells(config=CONFIG):
    """The cells that the configuration, or the one it includes, simulates extracted."""
    data = load_config(config)
    cells = [cell["name"] for cell in data.get("cell", [])]
    if not cells and "include" in data:
        return drawn_cells(Path(data["include"]))
    return cells


def run_paths(runs, corner):
    folder = Path(runs) / corner
    return folder / "spec" / BENCH / corner / f"{BENCH}.dat", Path(runs) / f"{corner}.status"


def read_run(runs, corner, load):
    """One row of the table: the load, and the figures of its run or why it failed."""
    gamma = reflection(load["gamma_mag"], load["gamma_deg"])
    z = impedance(gamma)
    row = {"corner": corner, **load, "load_real_ohm": round(z.real, 4), "load_imag_ohm": round(z.imag, 4) + 0.0,
           "status": "failed"}
    dat, status_file = run_paths(runs, corner)

    if not status_file.exists():
        row["reason"] = "the run was not made"
        return row
    code = status_file.read_text().strip()

    try:
        figures = measure_run(dat)
    except MeasureError as error:
        row["reason"] = str(error) if code == "0" else f"signoff sim exited {code}, and {error}"
        return row

    row.update(figures)
    row["settled"] = "yes" if settled(figures) else "no"
    if code != "0":
        row["reason"] = f"signoff sim exited {code}"
    elif row["settled"] == "no":
        row["reason"] = (f"the carrier moves {figures['settle_db']:.3g} dB or the drain peak "
                         f"{figures['peak_drift_v']:.3g} V over the kept window")
    else:
        row["status"] = "ok"
    return row


def made_runs(runs, prefix, config=CONFIG):
    return [(name, load) for name, load in corners(config).items()
            if name.startswith(prefix) and run_paths(runs, name)[1].exists()]


def worst(runs, prefix="vswr2_", count=WORST_COUNT, config=CONFIG):
    """Phases of the highest drain peaks among the runs of one magnitude that measured."""
    peaks = []
    for name, load in made_runs(runs, prefix, config):
        row = read_run(runs, name, load)
        if "vds_peak_v" in row:
            peaks.append((row["vds_peak_v"], load["gamma_deg"]))
    return [degrees for _, degrees in sorted(peaks, reverse=True)[:count]]


# supplies

def supply_summary(rows, magnitude=1 / 3, phases=8, limit_v=PEAK_LIMIT_V):
    """Lines on the highest drain peak at each supply at one magnitude, and the highest safe supply.

    A supply is safe when all of the eight phases were run and every run at it, those between
    the eight phases too, holds under the limit."""
    step_deg = 360 / phases
    supplies = {}
    for row in rows:
        if abs(row["gamma_mag"] - magnitude) < 1e-4 and "vds_peak_v" in row:
            supplies.setdefault(row["vdrain_v"], []).append((row["vds_peak_v"], row["gamma_deg"]))

    lines = []
    safe = []
    for supply in sorted(supplies):
        peak, degrees = max(supplies[supply])
        on_grid = sum(1 for _, phase in supplies[supply] if abs(phase / step_deg - round(phase / step_deg)) < 1e-6)
        between = len(supplies[supply]) - on_grid
        verdict = "over" if peak > limit_v else "under"
        extra = f" and {between} between them" if between else ""
        lines.append(f"VSWR {(1 + magnitude) / (1 - magnitude):g}:1 at {supply:.3g} V: highest drain peak "
                     f"{peak:.3f} V at {degrees:g} degrees over {on_grid} of {phases} phases{extra}, {verdict} {limit_v:g} V")
        if on_grid == phases and peak <= limit_v:
            safe.append(supply)
    if safe:
        lines.append(f"highest drain supply run with every phase under {limit_v:g} V: {max(safe):.3g} V")
    else:
        lines.append(f"no drain supply run holds every phase under {limit_v:g} V")
    return lines


# the model

def model_figures(params, load):
    """The model at a load, harmonics as the line gives them, and its peak with every harmonic at 50 ohm."""
    gamma = reflection(load["gamma_mag"], load["gamma_deg"])
    solution = model_at(params, load["gamma_mag"], load["gamma_deg"], load["vdrain_v"])
    matched = model.solve(params, vdrain_v=load["vdrain_v"], gamma=gamma)
    outside = [solution.out_of_table]
    if matched.out_of_table:
        outside.append(f"harmonics at 50 ohm, {matched.out_of_table}")
    return {
        "model_carrier_dbm": solution.pout_dbm,
        "model_vds_peak_v": solution.vds_peak_v,
        "model_peak_harmonics_50ohm_v": matched.vds_peak_v,
        "model_out_of_table": sweeps.joined(*outside),
    }


def model_at(params, magnitude, degrees, vdrain_v):
    """The model's solution at one load behind the line."""
    gamma = reflection(magnitude, degrees)
    line = line_reflections(magnitude, degrees)
    return model.solve(params, vdrain_v=vdrain_v, gamma=gamma, reflections=line)


def model_peak_map(params, vdrain_v=0.90, top_magnitude=0.55, steps=12, step_deg=10):
    """The model's drain peak over a polar grid of loads behind the line, and where it leaves a table."""
    magnitudes = np.linspace(0.0, top_magnitude, steps)
    phases = np.arange(0, 360 + step_deg, step_deg, dtype=float)
    peaks = np.empty((len(magnitudes), len(phases)))
    outside = np.zeros(peaks.shape, dtype=bool)
    for i, magnitude in enumerate(magnitudes):
        for j, degrees in enumerate(phases):
            solution = model_at(params, float(magnitude), float(degrees), vdrain_v)
            peaks[i, j] = solution.vds_peak_v
            outside[i, j] = bool(solution.out_of_table)
    grid = magnitudes[:, None] * np.exp(1j * np.radians(phases))[None, :]
    return grid, peaks, outside


def model_phase_sweep(params, magnitude=1 / 3, vdrain_v=0.90, step_deg=5):
    """The model's highest drain peak at one magnitude over the phase in fine steps, its phase, and
    where that solution leaves a table."""
    solutions = [(model_at(params, magnitude, float(degrees), vdrain_v), float(degrees))
                 for degrees in np.arange(0, 360, step_deg)]
    solution, degrees = max(solutions, key=lambda found: found[0].vds_peak_v)
    return solution.vds_peak_v, degrees, solution.out_of_table


def add_model(row, params):
    try:
        row.update(model_figures(params, row))
    except model.ModelError as error:
        row["status"] = "failed"
        row["reason"] = sweeps.joined(row.get("reason"), f"model: {error}")
        return
    if "carrier_dbm" in row:
        row["model_error_db"] = row["model_carrier_dbm"] - row["carrier_dbm"]
        row["model_peak_error_v"] = row["model_vds_peak_v"] - row["vds_peak_v"]


# files

def text(value):
    if isinstance(value, (float, np.floating)):
        return measure.number(float(value))
    return str(value)


def write_table(path, rows, comments):
    """The table's columns alone, each figure written as the benches print it."""
    sweeps.write_csv(path, comments, CSV_FIELDS,
                     [{name: text(value) for name, value in row.items() if name in CSV_FIELDS} for row in rows])


def smith_grid(axis):
    circle = np.linspace(0, 2 * np.pi, 361)
    axis.plot(np.cos(circle), np.sin(circle), color="0.2", linewidth=0.8)
    for resistance in (0.2, 0.5, 1.0, 2.0):
        centre, radius = resistance / (1 + resistance), 1 / (1 + resistance)
        axis.plot(centre + radius * np.cos(circle), radius * np.sin(circle), color="0.85", linewidth=0.5)
    for reactance in (0.2, 0.5, 1.0, 2.0):
        for sign in (1, -1):
            z = 1j * sign * reactance + np.linspace(0, 50, 2000) ** 2
            gamma = (z - 1) / (z + 1)
            axis.plot(gamma.real, gamma.imag, color="0.85", linewidth=0.5)
    axis.axhline(0, color="0.85", linewidth=0.5)
    for magnitude in (1 / 3, 0.5):
        axis.plot(magnitude * np.cos(circle), magnitude * np.sin(circle), ":", color="0.6", linewidth=0.6)


def plot(path, rows, footer, model_map=None):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import TwoSlopeNorm

    plt.rcParams.update({"font.size": 7})
    measured = [row for row in rows if "vds_peak_v" in row and row["corner"].startswith("vswr")]
    if not measured:
        raise MeasureError("no run at 0.90 V measured, so there is nothing to plot")
    peaks = np.array([row["vds_peak_v"] for row in measured])
    gammas = np.array([reflection(row["gamma_mag"], row["gamma_deg"]) for row in measured])
    low = min(peaks.min(), PEAK_LIMIT_V - 0.1)
    high = max(peaks.max(), PEAK_LIMIT_V + 0.1)

    figure, axis = plt.subplots(figsize=(5.2, 4.4), dpi=120)
    smith_grid(axis)
    points = axis.scatter(gammas.real, gammas.imag, c=peaks, cmap="coolwarm", s=36, zorder=3,
                          norm=TwoSlopeNorm(PEAK_LIMIT_V, low, high), edgecolors="k", linewidths=0.4)
    over = peaks > PEAK_LIMIT_V
    axis.scatter(gammas.real[over], gammas.imag[over], s=110, facecolors="none", edgecolors="tab:red",
                 linewidths=1.0, zorder=3, label=f"over {PEAK_LIMIT_V:g} V" if over.any() else None)
    for gamma, peak, row in zip(gammas, peaks, measured):
        label = f"{peak:.2f}" + ("" if row.get("settled") == "yes" else " (not settled)")
        offset = 0.09 * gamma / abs(gamma)
        axis.annotate(label, (gamma.real + offset.real, gamma.imag + offset.imag), ha="center", va="center",
                      fontsize=6)

    if model_map is not None:
        grid, model_peaks, outside = model_map
        levels = [level for level in (3.0, 3.2, 3.4, 3.6, 3.8) if model_peaks.min() < level < model_peaks.max()]
        contours = axis.contour(grid.real, grid.imag, model_peaks, levels=levels, colors="0.35", zorder=2,
                                linewidths=[1.4 if level == PEAK_LIMIT_V else 0.6 for level in levels])
        axis.clabel(contours, fmt="%.1f V", fontsize=5)
        if outside.any():
            axis.plot(grid.real[outside], grid.imag[outside], "+", color="0.5", markersize=3, zorder=2,
                      label="model outside a table")

    bar = figure.colorbar(points, ax=axis, shrink=0.8)
    bar.set_label(f"drain peak (V), transistors; limit {PEAK_LIMIT_V:g} V at the black line")
    bar.ax.axhline(PEAK_LIMIT_V, color="k", linewidth=1.5)
    if over.any() or (model_map is not None and model_map[2].any()):
        axis.legend(loc="lower right", fontsize=6, frameon=False)

    axis.set_xlim(-1.05, 1.05)
    axis.set_ylim(-1.05, 1.05)
    axis.set_aspect("equal")
    axis.set_xlabel("Re Γ at rfout (50 ohm)")
    axis.set_ylabel("Im Γ at rfout")
    axis.set_title("Drain peak at ff_cold, drain supply 0.90 V: transistors as points, the model as grey contours\n"
                   "load: resistor behind a 50 ohm line, dotted circles VSWR 2:1 and 3:1", fontsize=7)
    figure.text(0.01, 0.005, footer, fontsize=4.5, color="0.4", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path)
    plt.close(figure)

    # read back, so a figure that did not come out fails the target
    image = plt.imread(path)
    if image.ndim != 3 or min(image.shape[:2]) < 100 or np.ptp(image) == 0:
        raise MeasureError(f"{path} does not read back as a picture")


def collect(runs, parameters, out_csv, out_png, config=CONFIG):
    loads = corners(config)
    rows = [read_run(runs, name, load) for name, load in loads.items() if run_paths(runs, name)[1].exists()]
    if not any(row["corner"].startswith("vswr2_") for row in rows):
        print(f"ribe.ruggedness: no VSWR 2:1 run in {runs}", file=sys.stderr)
        return 1

    try:
        params = model.load_parameters(parameters)
    except model.ModelError as error:
        print(f"ribe.ruggedness: {error}", file=sys.stderr)
        return 1
    for row in rows:
        add_model(row, params)
    try:
        sweep_peak, sweep_deg, sweep_outside = model_phase_sweep(params)
        model_map = model_peak_map(params)
    except model.ModelError as error:
        print(f"ribe.ruggedness: model phase sweep and map: {error}", file=sys.stderr)
        return 1
    sweep = (f"The model's highest drain peak at VSWR 2:1 and 0.90 V over the phase in 5 degree steps: "
             f"{sweep_peak:.3f} V at {sweep_deg:g} degrees"
             + (f" (outside a table: {sweep_outside})." if sweep_outside else "."))
    outside = model_map[2]
    contours = (f"The plot's model contours leave a table of the parameter file at {outside.sum()} of "
                f"{outside.size} loads, marked +; model_out_of_table names it for each run's load.")

    commit = commit_name(skip=(str(out_csv), str(out_png)))
    extracted = ", ".join(drawn_cells(config)) or "no cell"
    source = (f"runs of {config} in {runs} at commit {commit}, {extracted} extracted; "
              f"model parameters {parameters}")
    comments = [
        f"generated by `make ruggedness` ({GENERATOR}) from the {source}",
        "Load: a resistor of reflection gamma_mag behind a lossless 50 ohm line that turns the carrier by "
        "gamma_deg, so harmonic k sees gamma_mag at k times gamma_deg, in the bench and in the model.",
        "pout_dbm is the mean of v times i at rfout, carrier_dbm its carrier alone; model_error_db and "
        "model_peak_error_v are the model less the transistors (carrier power and drain peak).",
        "model_peak_harmonics_50ohm_v is the model's peak with every harmonic at 50 ohm, as in doc/loadpull.csv.",
        f"settled: the carrier within {SETTLE_LIMIT_DB:g} dB and the drain peak within "
        f"{1e3 * PEAK_DRIFT_LIMIT_V:g} mV from kept cycles 80 to 120 to 360 to 400.",
        sweep,
        contours,
        *supply_summary(rows),
    ]
    write_table(out_csv, rows, comments)
    try:
        plot(out_png, rows, f"{GENERATOR} from {source}", model_map)
    except MeasureError as error:
        print(f"ribe.ruggedness: {error}", file=sys.stderr)
        return 1

    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"ribe.ruggedness: {row['corner']} failed: {row['reason']}", file=sys.stderr)
    for row in rows:
        if "vds_peak_v" in row:
            print(f"{row['corner']}: peak {row['vds_peak_v']:.3f} V (model {row.get('model_vds_peak_v', float('nan')):.3f}), "
                  f"{row['pout_dbm']:+.2f} dBm, settled {row['settled']}")
    for line in supply_summary(rows):
        print(line)
    print(f"wrote {out_csv} and {out_png}: {len(rows) - len(failed)} of {len(rows)} runs measured")
    return 1 if failed else 0


USAGE = ("usage: python3 -m ribe.ruggedness measure [FILE] | worst RUNS [PREFIX [COUNT]] "
         "| collect RUNS PARAMETERS CSV PNG")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["collect"] and len(argv) == 5:
        return collect(*argv[1:])

    # worst phases of VSWR 2:1 at 0.90 V, named as the corners of PREFIX
    if argv[:1] == ["worst"] and 2 <= len(argv) <= 4:
        prefix = argv[2] if len(argv) > 2 else "vswr3_"
        try:
            count = int(argv[3]) if len(argv) > 3 else WORST_COUNT
        except ValueError:
            count = 0
        if count < 1:
            print(f"ribe.ruggedness: the count must be a whole number of at least 1, not {argv[3]}", file=sys.stderr)
            return 2
        phases = worst(argv[1], count=count)
        if not phases:
            print(f"ribe.ruggedness: no VSWR 2:1 run in {argv[1]} measured", file=sys.stderr)
            return 1
        names = [f"{prefix}{degrees:03.0f}" for degrees in phases]
        unknown = [name for name in names if name not in corners()]
        if unknown:
            print(f"ribe.ruggedness: {CONFIG} has no corner {', '.join(unknown)}", file=sys.stderr)
            return 1
        print(" ".join(names))
        return 0

    if argv[:1] != ["measure"] or len(argv) > 2:
        print(USAGE, file=sys.stderr)
        return 2
    path = measure.data_path(argv[1:], BENCH, "ribe.ruggedness")
    if path is None:
        return 2
    try:
        figures = measure_run(path)
    except MeasureError as error:
        print(f"ribe.ruggedness: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
