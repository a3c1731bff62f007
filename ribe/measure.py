"""Figures of the Ribe benches, read from the ngspice wrdata files."""

import os
import sys
import warnings
from pathlib import Path

import numpy as np

from ribe import spectrum
from ribe.spectrum import CARRIER_HZ

LOAD_OHM = 50.0
MIN_CROSSINGS = 100
MIN_GATE_SWING_V = 0.5
SETTLE_WINDOW_CYCLES = 40
QUIET_BAND_HZ = (50e6, 10e9)

# quiet bench at rest: first against last tenth of the kept window
REST_PARTS = 10
REST_TOLERANCE = 0.02
REST_FLOOR_A = 1e-6

# asleep: the last 320 cycles of an 800-cycle run, held still to a tenth of the 1 uA rows
SLEEP_RUN_CYCLES = 800
SLEEP_CYCLES = 320
SLEEP_REST_FLOOR_A = 0.1e-6

# waking: carrier amplitude cycle by cycle against its level over the last 40 cycles
WAKE_TOLERANCE_DB = 0.1
WAKE_DRIFT_DB = 0.02
FINAL_CYCLES = 40
ASLEEP_FROM_CYCLE = 10
EN_SWING_V = 0.5

# charge store of one ribe_rail at tt: 240 cap_cmim of 7.70 pF
# tests/test_measure.py holds this to the cell.
RAIL_FARAD = 1.85e-9
RAIL_SHARE_LIMIT = 0.05

SIDES = (("gate_p", "drain_p"), ("gate_n", "drain_n"))

# Segment 2 stands for segments 2 to 4, which share their drive and bias.
SEGMENT_SIDES = {
    1: SIDES,
    2: (("gate_p2", "drain_p"), ("gate_n2", "drain_n")),
}
RAILS = ("vlocal_p", "vlocal_n")

SWITCH_COLUMNS = (
    "rfout", "drain_p", "drain_n", "gate_p", "gate_n", "gate_p2", "gate_n2",
    "vlocal_p", "vlocal_n", "vdd_src", "idd", "vdrain_src", "idrain",
)
INPUT_COLUMNS = ("inp", "iinp", "inn", "iinn")
QUIET_COLUMNS = ("rfout", "drain_p", "drain_n", "vdd_src", "idd", "vdrain_src", "idrain")
SLEEP_COLUMNS = QUIET_COLUMNS + ("gate_p", "gate_n", "gate_p2", "gate_n2", "vbias", "vbias_aux")
WAKE_COLUMNS = ("rfout", "drain_p", "drain_n", "en", "vbias", "vbias_aux", "sense")
COLUMNS = {
    "high": SWITCH_COLUMNS + INPUT_COLUMNS + ("vbias",),
    "low": SWITCH_COLUMNS + INPUT_COLUMNS,
    "pushing": ("rfout",),
    "quiet": QUIET_COLUMNS,
    "quiet_low": QUIET_COLUMNS,
    "sleep": SLEEP_COLUMNS,
    "wake": WAKE_COLUMNS,
    "wake_low": WAKE_COLUMNS,
}


class MeasureError(Exception):
    pass


class NotSwitching(MeasureError):
    pass


def read_wrdata(path, scale="time"):
    path = Path(path)
    try:
        with path.open() as handle:
            header = handle.readline().split()
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                data = np.loadtxt(handle, comments=None, ndmin=2)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise MeasureError(f"{path.name}: a row does not parse ({error})") from None

    if not header:
        raise MeasureError(f"{path.name} is empty")
    names = [name.lower() for name in header]
    if names[0] != scale:
        raise MeasureError(f"{path.name}: first column is {header[0]}, not {scale}")
    if data.size == 0:
        raise MeasureError(f"{path.name} has a header but no rows")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path.name}: {len(names)} names but {data.shape[1]} values a row")

    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        row = int(np.argmin(finite)) + 2
        raise MeasureError(f"{path.name}: non-finite value on line {row}")
    if scale == "time" and np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path.name}: time goes backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


class Run:
    def __init__(self, table, needed):
        missing = [name for name in needed if name not in table]
        if missing:
            raise MeasureError("missing column " + ", ".join(missing))
        self.table = table
        self.time = table["time"]
        try:
            self.start, self.stop = spectrum.kept_window(self.time)
        except spectrum.WindowError as error:
            raise MeasureError(str(error)) from None
        self.kept = (self.time >= self.start) & (self.time <= self.stop)
        self.refused = []

    def column(self, name):
        return self.table[name]

    def over(self, name, start, stop):
        """A column on a uniform grid of whole carrier cycles from start to stop."""
        points = int(round((stop - start) * CARRIER_HZ)) * spectrum.POINTS_PER_CYCLE
        return spectrum.resample(self.time, self.table[name], start, stop, points)

    def uniform(self, values):
        points = spectrum.KEPT_CYCLES * spectrum.POINTS_PER_CYCLE
        return spectrum.resample(self.time, values, self.start, self.stop, points)

    def mean(self, values):
        return float(self.uniform(values).mean())

    def cycles(self, name):
        return self.uniform(self.table[name]).reshape(spectrum.KEPT_CYCLES, -1)

    def window(self, name):
        return self.table[name][self.kept]

    def lines(self, name):
        return spectrum.line_spectrum(self.time, self.table[name], self.start, self.stop)


def supply_power_mw(run, voltage, current):
    return 1e3 * run.mean(run.column(voltage) * run.column(current))


def rail_discharge_mw(run):
    """Power the local rail capacitors give up over the kept window.

    The rails still droop after the carrier starts, so the 1.2 V supply
    delivers less than its steady current by the charge the capacitors lose.
    We add that charge at the supply voltage rather than fit the settling,
    because it needs only the rail voltages and RAIL_FARAD. The first and last
    cycle means are used so that the carrier ripple on the rails cancels.
    """
    charge = 0.0
    for name in RAILS:
        means = run.cycles(name).mean(axis=1)
        charge += RAIL_FARAD * (means[0] - means[-1])
    span = (spectrum.KEPT_CYCLES - 1) / CARRIER_HZ
    return 1e3 * run.mean(run.column("vdd_src")) * charge / span


def steady_vdd_power_mw(run):
    measured = supply_power_mw(run, "vdd_src", "idd")
    discharge = rail_discharge_mw(run)
    steady = measured + discharge

    # A large share means the rails are far from settled, and a stale RAIL_FARAD would matter.
    if abs(discharge) > RAIL_SHARE_LIMIT * abs(steady):
        raise MeasureError(
            f"the local rails give up {discharge:.3g} mW over the kept window, more than "
            f"{100 * RAIL_SHARE_LIMIT:g}% of the {steady:.4g} mW drawn from vdd, so they have not settled"
        )
    return steady, discharge


def gate_swing_v(run, name):
    cycles = run.cycles(name)
    return float(np.median(cycles.max(axis=1) - cycles.min(axis=1)))


def turn_on_pct(run, gate_name, drain_name):
    gate = run.window(gate_name)
    drain = run.window(drain_name)
    middle = (gate.max() + gate.min()) / 2
    rising = np.flatnonzero((gate[:-1] < middle) & (gate[1:] >= middle))
    if rising.size < MIN_CROSSINGS:
        raise NotSwitching(
            f"{gate_name} rises through its middle {rising.size} times, "
            f"fewer than {MIN_CROSSINGS}, so the switch is not switching"
        )

    # A gate whose driver is stopped still ripples through the switch's
    # gate-drain capacitance and crosses its own middle every cycle.
    swing = gate_swing_v(run, gate_name)
    if swing < MIN_GATE_SWING_V:
        raise NotSwitching(
            f"{gate_name} swings {swing:.3g} V peak to peak, less than {MIN_GATE_SWING_V:g} V, "
            f"so it only ripples and the switch is not switching"
        )

    fraction = (middle - gate[rising]) / (gate[rising + 1] - gate[rising])
    readings = drain[rising] + fraction * (drain[rising + 1] - drain[rising])
    peak = drain.max()
    if peak <= 0:
        raise MeasureError(f"{drain_name} never rises above ground")
    # a drain that rang below ground counts by its magnitude, cycle by cycle
    return 100 * np.abs(readings).mean() / peak


def turn_on_levels(run, gate_name, drain_name):
    """Drain at the gate's rising crossing of vbias, and its lowest point in the quarter period before."""
    time = run.time[run.kept]
    gate = run.window(gate_name)
    drain = run.window(drain_name)
    above = gate - run.window("vbias")
    rising = np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0))
    if rising.size < MIN_CROSSINGS:
        raise NotSwitching(f"{gate_name} rises through vbias {rising.size} times, fewer than {MIN_CROSSINGS}")

    fraction = -above[rising] / (above[rising + 1] - above[rising])
    crossing = time[rising] + fraction * (time[rising + 1] - time[rising])
    at_crossing = drain[rising] + fraction * (drain[rising + 1] - drain[rising])
    lowest = [
        min(drain[(time > when - 0.25 / CARRIER_HZ) & (time <= when)].min(), level)
        for when, level in zip(crossing, at_crossing)
    ]
    return float(np.mean(lowest)), float(np.mean(at_crossing))


def worse_turn_on_levels(run):
    levels = [turn_on_levels(run, *side) for side in SIDES]
    return max(lowest for lowest, _ in levels), max(crossing for _, crossing in levels)


def zvs_pct(run, optional=()):
    """Worst turn-on over both sides and every segment group, and that group's number.

    A stopped gate of a segment in optional (segments 2 to 4 in the low range)
    is left out, while one of any other segment refuses the figure.
    """
    readings = []
    for segment, sides in SEGMENT_SIDES.items():
        for gate_name, drain_name in sides:
            try:
                readings.append((turn_on_pct(run, gate_name, drain_name), segment))
            except NotSwitching:
                if segment not in optional:
                    raise
    return max(readings, key=lambda reading: reading[0])


def high_level(run, name):
    return float(run.cycles(name).max(axis=1).mean())


def settle_db(run, name="rfout"):
    span = SETTLE_WINDOW_CYCLES / CARRIER_HZ
    values = run.column(name)
    first = spectrum.line_spectrum(run.time, values, run.start, run.start + span).line(CARRIER_HZ)
    last = spectrum.line_spectrum(run.time, values, run.stop - span, run.stop).line(CARRIER_HZ)
    if min(first, last) <= 0:
        raise MeasureError(f"{name} has no carrier in the first or last {SETTLE_WINDOW_CYCLES} kept cycles")
    return abs(spectrum.dbc(last, first))


def switching(run, names, function):
    """Figures that need a switching gate; a stopped gate leaves them out and says why."""
    try:
        values = function(run)
    except NotSwitching as error:
        run.refused.extend(f"{name}: {error}" for name in names)
        return {}
    return dict(zip(names, values))


def drive_figures(run, optional=()):
    return {
        **switching(run, ("zvs_pct", "zvs_segment"), lambda run: zvs_pct(run, optional)),
        "gate_swing_v": min(gate_swing_v(run, "gate_p"), gate_swing_v(run, "gate_n")),
        "settle_db": settle_db(run),
    }


def switching_figures(run):
    rfout = run.lines("rfout")
    carrier = rfout.line(CARRIER_HZ)
    carrier_mw = 1e3 * carrier**2 / (2 * LOAD_OHM)

    pdrain = supply_power_mw(run, "vdrain_src", "idrain")
    pvdd, discharge = steady_vdd_power_mw(run)
    pdc = pdrain + pvdd
    if pdc <= 0:
        raise MeasureError(f"DC power is {pdc:g} mW, not positive")

    pin = supply_power_mw(run, "inp", "iinp") + supply_power_mw(run, "inn", "iinn")
    figures = {
        "pout_dbm": spectrum.dbm(carrier, LOAD_OHM),
        "pdrain_mw": pdrain,
        "pvdd_mw": pvdd,
        "rail_discharge_mw": discharge,
        "pdc_mw": pdc,
        "eff_pct": 100 * carrier_mw / pdc,
        "pin_mw": pin,
        "pae_pct": 100 * (carrier_mw - pin) / pdc,
    }
    return figures, rfout, carrier, carrier_mw


def measure_high(run):
    figures, rfout, carrier, carrier_mw = switching_figures(run)
    if figures["pdrain_mw"] <= 0:
        raise MeasureError(f"drain supply power is {figures['pdrain_mw']:g} mW, not positive")
    gate_high = min(high_level(run, "gate_p"), high_level(run, "gate_n"))

    figures.update({
        "drain_eff_pct": 100 * carrier_mw / figures["pdrain_mw"],
        "vds_peak_v": float(max(run.window("drain_p").max(), run.window("drain_n").max())),
        **drive_figures(run),
        "h2_dbc": spectrum.dbc(rfout.line(2 * CARRIER_HZ), carrier),
        "h3_dbc": spectrum.dbc(rfout.line(3 * CARRIER_HZ), carrier),
        "rfout_dc_mv": 1e3 * run.mean(run.column("rfout")),
        **switching(run, ("drain_min_v", "bias_cross_v"), worse_turn_on_levels),
        "gate_high_v": gate_high,
        "gate_overdrive_v": gate_high - run.mean(run.column("vbias")),
        "tail_sideband_dbc": spectrum.sideband_dbc(rfout),
    })
    return figures


def measure_low(run):
    figures = switching_figures(run)[0]
    figures.update(drive_figures(run, optional=(2,)))
    return figures


def measure_pushing(run):
    rfout = run.lines("rfout")
    return {
        "sideband_dbc": spectrum.sideband_dbc(rfout),
        "pout_dbm": spectrum.dbm(rfout.line(CARRIER_HZ), LOAD_OHM),
    }


def check_at_rest(run, name, window=None, floor=REST_FLOOR_A):
    parts = run.over(name, *(window or (run.start, run.stop))).reshape(REST_PARTS, -1).mean(axis=1)
    first, last = parts[0], parts[-1]
    allowed = max(REST_TOLERANCE * abs(last), floor)
    if abs(first - last) > allowed:
        raise MeasureError(
            f"{name} averages {1e3 * first:.5g} mA over the first tenth of the kept window but "
            f"{1e3 * last:.5g} mA over the last, a change of more than {1e6 * allowed:.3g} uA, "
            f"so the circuit is not at rest"
        )


def measure_quiet(run):
    # ngspice falls back to a transient operating point without a word, so a
    # run that is still settling is refused rather than read as idle current
    for name in ("idd", "idrain"):
        check_at_rest(run, name)

    load_line = run.lines("rfout").band_peak(*QUIET_BAND_HZ)[1]
    drain_line = max(run.lines(name).band_peak(*QUIET_BAND_HZ)[1] for name in ("drain_p", "drain_n"))
    return {
        "max_line_dbm": spectrum.dbm(load_line, LOAD_OHM),
        "max_drain_line_dbm": spectrum.dbm(drain_line, LOAD_OHM),
        "idle_ma": 1e3 * run.mean(run.column("idd")),
        "idle_drain_ma": 1e3 * run.mean(run.column("idrain")),
        "idle_vdd_mw": supply_power_mw(run, "vdd_src", "idd"),
        "idle_drain_mw": supply_power_mw(run, "vdrain_src", "idrain"),
    }


def measure_sleep(run):
    period = 1 / CARRIER_HZ
    stop = float(run.time[-1])
    if stop < (SLEEP_RUN_CYCLES - spectrum.END_SLACK_CYCLES) * period:
        raise MeasureError(f"run ends at {stop * 1e9:.4g} ns, before cycle {SLEEP_RUN_CYCLES}")
    window = (stop - SLEEP_CYCLES * period, stop)
    for name in ("idd", "idrain"):
        check_at_rest(run, name, window, SLEEP_REST_FLOOR_A)

    kept = (run.time >= window[0]) & (run.time <= window[1])
    def mean(name):
        return float(run.over(name, *window).mean())

    carrier = spectrum.line_spectrum(run.time, run.column("rfout"), *window).line(CARRIER_HZ)
    gates = ("gate_p", "gate_n", "gate_p2", "gate_n2")
    return {
        "idd_ua": 1e6 * mean("idd"),
        "idrain_ua": 1e6 * mean("idrain"),
        "leak_dbm": spectrum.dbm(carrier, LOAD_OHM),
        "gate_swing_mv": 1e3 * max(np.ptp(run.column(name)[kept]) for name in gates),
        "bias_mv": 1e3 * max(abs(mean("vbias")), abs(mean("vbias_aux"))),
    }


def rising_edge(time, values):
    """Time at which a pin that starts low and ends high first passes half way."""
    if values[-1] - values[0] < EN_SWING_V:
        raise MeasureError(f"en goes from {values[0]:.3g} V to {values[-1]:.3g} V, so it never rises")
    half = 0.5 * (values[0] + values[-1])
    index = int(np.argmax(values > half))
    before, after = values[index - 1], values[index]
    return float(time[index - 1] + (half - before) / (after - before) * (time[index] - time[index - 1]))


def cycle_envelope(time, values, first, last):
    """Carrier amplitude over each whole cycle from first up to last."""
    points = spectrum.POINTS_PER_CYCLE
    grid = (first + np.arange((last - first) * points) / points) / CARRIER_HZ
    samples = np.interp(grid, time, values).reshape(last - first, points)
    phasor = np.exp(-2j * np.pi * np.arange(points) / points)
    return 2 * np.abs(samples @ phasor) / points


def carrier_settle(run, first, last):
    """The cycle from which the carrier at the load stays within 0.1 dB of its level over the last 40 cycles, and that level."""
    envelope = cycle_envelope(run.time, run.column("rfout"), first, last)
    final = envelope[-FINAL_CYCLES:].mean()
    if final <= 0:
        raise MeasureError("no carrier at the load over the last cycles")
    level_db = 20 * np.log10(np.maximum(envelope, 1e-12 * final) / final)
    outside = np.abs(level_db) > WAKE_TOLERANCE_DB
    halves = level_db[-FINAL_CYCLES:].reshape(2, -1).mean(axis=1)
    if outside[-FINAL_CYCLES:].any() or abs(halves[1] - halves[0]) > WAKE_DRIFT_DB:
        raise MeasureError(
            f"the carrier leaves {WAKE_TOLERANCE_DB} dB of its level, or its two halves differ by more than "
            f"{WAKE_DRIFT_DB} dB, over the last {FINAL_CYCLES} cycles, so the run has not settled"
        )
    late = np.nonzero(outside)[0]
    return first + (late[-1] + 1 if late.size else 0), final


def measure_wake(run):
    wake_s = rising_edge(run.time, run.column("en"))
    first = int(np.ceil(wake_s * CARRIER_HZ))
    last = int(np.floor(run.time[-1] * CARRIER_HZ + spectrum.END_SLACK_CYCLES))
    if first <= ASLEEP_FROM_CYCLE or last - first <= FINAL_CYCLES:
        raise MeasureError(f"en rises at cycle {wake_s * CARRIER_HZ:.1f} of {last}, too early or too late")

    settled_cycle, final = carrier_settle(run, first, last)
    asleep = cycle_envelope(run.time, run.column("rfout"), ASLEEP_FROM_CYCLE, first - 1).mean()

    def final_mean(name):
        return float(run.over(name, (last - FINAL_CYCLES) / CARRIER_HZ, last / CARRIER_HZ).mean())

    drains = np.concatenate((run.column("drain_p"), run.column("drain_n")))
    return {
        "settle_ns": 1e9 * (settled_cycle / CARRIER_HZ - wake_s),
        "pout_dbm": spectrum.dbm(final, LOAD_OHM),
        "asleep_dbm": spectrum.dbm(asleep, LOAD_OHM),
        "vds_peak_v": float(drains.max()),
        "drain_min_v": float(drains.min()),
        "sense_v": final_mean("sense"),
        "vbias_v": final_mean("vbias"),
        "vbias_aux_v": final_mean("vbias_aux"),
    }


MEASURES = {
    "high": measure_high,
    "low": measure_low,
    "pushing": measure_pushing,
    "quiet": measure_quiet,
    "quiet_low": measure_quiet,
    "sleep": measure_sleep,
    "wake": measure_wake,
    "wake_low": measure_wake,
}


def read_figures(bench, path):
    """Every figure of a bench, and the switching figures left out because a gate did not switch."""
    if bench not in MEASURES:
        raise MeasureError(f"unknown bench {bench}, expected one of {', '.join(MEASURES)}")
    run = Run(read_wrdata(path), COLUMNS[bench])
    return finite_figures(MEASURES[bench](run)), run.refused


def finite_figures(figures):
    """The figures as floats, or MeasureError naming any that is not finite."""
    figures = {name: float(value) for name, value in figures.items()}
    broken = [name for name, value in figures.items() if not np.isfinite(value)]
    if broken:
        raise MeasureError("non-finite figure " + ", ".join(broken))
    return figures


def measure(bench, path):
    figures, refused = read_figures(bench, path)
    if refused:
        raise NotSwitching(refused[0])
    return figures


def number(value):
    return np.format_float_positional(value, precision=6, unique=False, fractional=False, trim="-")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {number(value)}")


def data_path(given, name, program):
    """The file given on the command line, or NAME.dat in the sign-off run's folder."""
    if given:
        return Path(given[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / f"{name}.dat"
    print(f"{program}: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
    return None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m ribe.measure BENCH [FILE]", file=sys.stderr)
        return 2

    bench = argv[0]
    path = data_path(argv[1:], bench, "ribe.measure")
    if path is None:
        return 2

    try:
        figures, refused = read_figures(bench, path)
    except MeasureError as error:
        print(f"ribe.measure {bench}: {error}", file=sys.stderr)
        return 1

    # A gate that does not switch leaves its switching figures out, so the rows
    # that read them fail for want of a value while the others are still judged.
    for reason in refused:
        print(f"ribe.measure {bench}: left out {reason}", file=sys.stderr)

    # print only once every figure is known, so a failure leaves stdout empty
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
