# Drains, segment 1 gates and vbias over the last two carrier cycles of a high-range run
# usage: python3 doc/plot_waveforms.py build/plots/high/spec/high/tt/high.dat doc/waveforms_tt.png
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from ribe import spectrum
from ribe.measure import read_wrdata

CYCLES_SHOWN = 2

TRACES = (
    ("drain_p", "drain_p", "tab:red", "-"),
    ("drain_n", "drain_n", "tab:blue", "-"),
    ("gate_p", "gate of segment 1, p", "tab:red", "--"),
    ("gate_n", "gate of segment 1, n", "tab:blue", "--"),
    ("vbias", "vbias", "black", ":"),
)


def main(dat, png):
    table = read_wrdata(dat)
    time = table["time"]

    # the last whole cycles of the kept window, on a 1 ps grid
    period = 1 / spectrum.CARRIER_HZ
    stop = spectrum.kept_window(time)[1]
    start = stop - CYCLES_SHOWN * period
    grid = np.arange(start, stop, 1e-12)
    first_cycle = round(start / period)

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for name, label, colour, style in TRACES:
        axes.plot(1e12 * (grid - start), np.interp(grid, time, table[name]),
                  color=colour, linestyle=style, linewidth=1.2, label=label)

    axes.set_xlim(0, 1e12 * CYCLES_SHOWN * period)
    axes.set_ylim(top=1.25 * axes.get_ylim()[1])
    axes.set_xlabel(f"time from carrier cycle {first_cycle} (ps)")
    axes.set_ylabel("voltage (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper center", ncol=3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_waveforms.py HIGH_DAT PNG")
    main(*sys.argv[1:])
