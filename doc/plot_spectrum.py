# Spectrum at the load from 0 to 10 GHz over the kept cycles of a high-range run, carrier and harmonics marked
# usage: python3 doc/plot_spectrum.py build/plots/high/spec/high/tt/high.dat doc/spectrum_tt.png
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from ribe import spectrum
from ribe.measure import LOAD_OHM, read_wrdata

TOP_HZ = 10e9
HARMONICS = (1, 2, 3, 4)

# lines below this are the run's numerical floor, not the circuit
FLOOR_DBM = -160
LABEL_FLOOR_DBM = -115


def main(dat, png):
    table = read_wrdata(dat)
    lines = spectrum.line_spectrum(table["time"], table["rfout"])

    shown = lines.frequencies <= TOP_HZ
    frequency_ghz = 1e-9 * lines.frequencies[shown]
    with np.errstate(divide="ignore"):
        level_dbm = np.maximum(spectrum.dbm(lines.amplitudes[shown], LOAD_OHM), FLOOR_DBM)

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.plot(frequency_ghz, level_dbm, color="tab:blue", linewidth=0.8)

    carrier = lines.line(spectrum.CARRIER_HZ)
    for order in HARMONICS:
        frequency = order * spectrum.CARRIER_HZ
        level = spectrum.dbm(lines.line(frequency), LOAD_OHM)
        if order == 1:
            text = f"f0 {level:+.2f} dBm"
        else:
            text = f"{order} f0 {spectrum.dbc(lines.line(frequency), carrier):.1f} dBc"
        axes.plot(1e-9 * frequency, level, "o", color="tab:red", markersize=4)
        # labels of lines under the floor's noise go above it, with an arrow
        label_dbm = max(level, LABEL_FLOOR_DBM) + 8
        right = frequency > 0.8 * TOP_HZ
        axes.annotate(text, (1e-9 * frequency, level), xytext=(1e-9 * frequency, label_dbm),
                      ha="right" if right else "center", fontsize=7,
                      arrowprops={"arrowstyle": "-", "color": "grey", "linewidth": 0.6} if level < LABEL_FLOOR_DBM else None)

    axes.set_xlim(0, 1e-9 * TOP_HZ)
    save_spectrum(figure, axes, png, FLOOR_DBM, "frequency (GHz)")


def save_spectrum(figure, axes, png, floor_dbm, xlabel):
    axes.set_ylim(floor_dbm, 20)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(f"line at the load (dBm, {LOAD_OHM:g} ohm)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_spectrum.py HIGH_DAT PNG")
    main(*sys.argv[1:])
