# Spectrum at the load within 100 MHz of the carrier in a pushing run, 30.5 MHz sidebands marked
# usage: python3 doc/plot_pushing.py build/plots/pushing/spec/pushing/tt/pushing.dat doc/pushing_tt.png
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from ribe import spectrum
from ribe.measure import LOAD_OHM, read_wrdata
from plot_spectrum import save_spectrum

SPAN_HZ = 100e6
FLOOR_DBM = -120


def main(dat, png):
    table = read_wrdata(dat)
    lines = spectrum.line_spectrum(table["time"], table["rfout"])

    offset_hz = lines.frequencies - spectrum.CARRIER_HZ
    shown = np.abs(offset_hz) <= SPAN_HZ
    with np.errstate(divide="ignore"):
        level_dbm = np.maximum(spectrum.dbm(lines.amplitudes[shown], LOAD_OHM), FLOOR_DBM)

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.vlines(1e-6 * offset_hz[shown], FLOOR_DBM, level_dbm, color="tab:blue", linewidth=1.2)
    axes.plot(1e-6 * offset_hz[shown], level_dbm, ".", color="tab:blue", markersize=3)

    carrier = lines.line(spectrum.CARRIER_HZ)
    carrier_dbm = spectrum.dbm(carrier, LOAD_OHM)
    axes.annotate(f"carrier {carrier_dbm:+.2f} dBm", (0, carrier_dbm), xytext=(6, -4),
                  textcoords="offset points", fontsize=7)
    for sign in (-1, 1):
        frequency = spectrum.CARRIER_HZ + sign * spectrum.TONE_HZ
        level = lines.line(frequency)
        axes.plot(1e-6 * sign * spectrum.TONE_HZ, spectrum.dbm(level, LOAD_OHM), "o", color="tab:red", markersize=4)
        axes.annotate(f"{sign * spectrum.TONE_HZ / 1e6:+.1f} MHz\n{spectrum.dbc(level, carrier):.1f} dBc",
                      (1e-6 * sign * spectrum.TONE_HZ, spectrum.dbm(level, LOAD_OHM)), xytext=(0, 8),
                      textcoords="offset points", ha="center", fontsize=7)

    axes.set_xlim(-1e-6 * SPAN_HZ, 1e-6 * SPAN_HZ)
    save_spectrum(figure, axes, png, FLOOR_DBM, f"offset from the {spectrum.CARRIER_HZ / 1e9:g} GHz carrier (MHz)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_pushing.py PUSHING_DAT PNG")
    main(*sys.argv[1:])
