"""Range changes and sleep with the whole circuit, measured from the modes benches' wrdata files."""

import csv
import subprocess
import sys
from pathlib import Path

import numpy as np

from ribe import measure, spectrum
from ribe.measure import MeasureError
from ribe.spectrum import CARRIER_HZ

CASES = ("range_down_running", "range_up_running", "range_down_stopped", "range_up_stopped", "sleep_running")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLUMNS = ("rfout", "drain_p", "drain_n", "event")

# every deck runs 600 cycles past its event and keeps 40 cycles before it
AFTER_CYCLES = 600
BEFORE_CYCLES = 40

# asleep: the carrier held 60 dB under its level over the 20 cycles before en falls
SLEEP_DEPTH_DB = 60.0
REFERENCE_CYCLES = 20

# The event source's 1 ps edge puts its half-way point a sliver into the cycle
# it starts, and that cycle is the first one counted.
EDGE_SLACK_CYCLES = 0.01

FIGURES = {
    "settle": ("settle_ns", "pout_dbm", "vds_peak_v", "drain_min_v"),
    "sleep": ("off_ns", "pout_dbm", "vds_peak_v", "drain_min_v"),
}
CSV_FIELDS = ("case", "corner", "status", "settle_ns", "off_ns", "pout_dbm", "vds_peak_v", "drain_min_v", "reason")


def kind(case):
    return "sleep" if case.startswith("sleep") else "settle"


def event_cycles(run):
    """The event's time, the first whole cycle after it and the last cycle of the run."""
    try:
        event_s = measure.rising_edge(run.time, run.column("event"))
    except MeasureError:
        raise MeasureError("the event column never rises, so the run has no event") from None

    first = int(np.ceil(event_s * CARRIER_HZ - EDGE_SLACK_CYCLES))
    last = int(np.floor(run.time[-1] * CARRIER_HZ + spectrum.END_SLACK_CYCLES))
    if first < BEFORE_CYCLES:
        raise MeasureError(f"the event comes at cycle {event_s * CARRIER_HZ:.1f}, before cycle {BEFORE_CYCLES}")
    if last - first < AFTER_CYCLES:
        raise MeasureError(f"the run ends {last - first} cycles after the event, short of {AFTER_CYCLES}")
    return event_s, first, last


def settle(run):
    """Time from the event until the carrier stays within 0.1 dB of its level over the last 40 cycles."""
    event_s, first, last = event_cycles(run)
    settled, final = measure.carrier_settle(run, first, last)
    return max(settled / CARRIER_HZ - event_s, 0.0), final


def fall_asleep(run):
    """Time from the event until the carrier stays 60 dB under its level just before it."""
    event_s, first, last = event_cycles(run)
    rfout = run.column("rfout")
    awake = measure.cycle_envelope(run.time, rfout, first - REFERENCE_CYCLES, first).mean()
    if awake <= 0:
        raise MeasureError(f"no carrier at the load over the {REFERENCE_CYCLES} cycles before the event")

    envelope = measure.cycle_envelope(run.time, rfout, first, last)
    final = envelope[-measure.FINAL_CYCLES:].mean()
    above = envelope > awake * 10 ** (-SLEEP_DEPTH_DB / 20)
    if above[-measure.FINAL_CYCLES:].any():
        depth = 20 * np.log10(awake / envelope[-measure.FINAL_CYCLES:].max())
        raise MeasureError(
            f"the carrier is only {depth:.1f} dB under its level before the event over the last "
            f"{measure.FINAL_CYCLES} cycles, short of {SLEEP_DEPTH_DB:g} dB, so the run has not settled"
        )

    late = np.flatnonzero(above)
    asleep = first + (late[-1] + 1 if late.size else 0)
    return max(asleep / CARRIER_HZ - event_s, 0.0), final


def measure_case(case, path):
    if case not in CASES:
        raise MeasureError(f"unknown case {case}, expected one of {', '.join(CASES)}")
    run = measure.Run(measure.read_wrdata(path), COLUMNS)

    timing = fall_asleep if kind(case) == "sleep" else settle
    seconds, final = timing(run)
    drains = np.concatenate((run.column("drain_p"), run.column("drain_n")))
    values = (1e9 * seconds, spectrum.dbm(final, measure.LOAD_OHM), drains.max(), drains.min())
    return measure.finite_figures(dict(zip(FIGURES[kind(case)], values)))


# collecting the runs
def run_folder(runs, case, corner):
    return Path(runs) / f"{case}_{corner}"


def read_run(runs, case, corner):
    """One row of the table: the figures of a run, or why it failed."""
    row = {"case": case, "corner": corner, "status": "failed"}
    status_file = Path(runs) / f"{case}_{corner}.status"
    dat = run_folder(runs, case, corner) / "spec" / case / corner / f"{case}.dat"

    if not status_file.exists():
        row["reason"] = "the run was not made"
        return row
    code = status_file.read_text().strip()

    try:
        figures = measure_case(case, dat)
    except MeasureError as error:
        row["reason"] = str(error)
        if code != "0":
            row["reason"] = f"signoff sim exited {code}, and {error}"
        return row

    if code != "0":
        row["reason"] = f"signoff sim exited {code}"
        return row
    row.update({name: measure.number(value) for name, value in figures.items()}, status="ok")
    return row


def commit_name(skip=("doc/modes.csv",)):
    """HEAD's short hash, and whether files other than the ones in skip are changed."""
    root = Path(__file__).resolve().parent.parent

    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not any(line.endswith(name) for name in skip)]
    return commit + (" with uncommitted changes" if changed else "")


def collect(runs, out):
    rows = [read_run(runs, case, corner) for case in CASES for corner in CORNERS]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        handle.write(
            f"# written by `make modes` (ribe/modes.py) from the runs in {runs} at commit {commit_name()}, "
            f"ribe_core extracted\n"
        )
        writer = csv.DictWriter(handle, CSV_FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)

    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"ribe.modes: {row['case']} at {row['corner']} failed: {row['reason']}", file=sys.stderr)
    print(f"wrote {out}: {len(rows) - len(failed)} of {len(rows)} runs measured")
    return 1 if failed else 0


USAGE = "usage: python3 -m ribe.modes measure CASE [FILE] | collect RUNS CSV"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 3 and argv[0] == "collect":
        return collect(argv[1], argv[2])
    if argv[:1] != ["measure"] or len(argv) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2

    case = argv[1]
    path = measure.data_path(argv[2:], case, "ribe.modes")
    if path is None:
        return 2

    try:
        figures = measure_case(case, path)
    except MeasureError as error:
        print(f"ribe.modes {case}: {error}", file=sys.stderr)
        return 1
    if kind(case) == "sleep":
        print(f"ribe.modes {case}: off_ns counts from en falling until the carrier stays "
              f"{SLEEP_DEPTH_DB:g} dB under its level before, and pout_dbm is the leak asleep", file=sys.stderr)
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
