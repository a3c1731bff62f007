from math import factorial

import numpy as np
import pytest

from ribe import spectrum
from ribe.spectrum import CARRIER_HZ, TONE_HZ

PERIOD = 1 / CARRIER_HZ
STOP = spectrum.RUN_CYCLES * PERIOD
BIN_HZ = CARRIER_HZ / spectrum.KEPT_CYCLES


def uneven_time(points_per_cycle=100, seed=1):
    rng = np.random.default_rng(seed)
    count = int(1.2 * spectrum.RUN_CYCLES * points_per_cycle)
    steps = rng.uniform(0.4, 1.6, count) * PERIOD / points_per_cycle
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[: np.searchsorted(time, STOP) + 1]


def error_db(measured, expected):
    return abs(20 * np.log10(measured / expected))


def bessel(order, x, terms=20):
    return sum(
        (-1) ** k * (x / 2) ** (2 * k + order) / (factorial(k) * factorial(k + order))
        for k in range(terms)
    )


def test_bins_fall_on_carrier_tone_and_harmonics():
    lines = spectrum.line_spectrum(uneven_time(), np.zeros(len(uneven_time())))
    assert lines.bin_hz == pytest.approx(7.625e6)
    assert lines.index(CARRIER_HZ) == 320
    assert lines.index(CARRIER_HZ - TONE_HZ) == 316
    assert lines.index(CARRIER_HZ + TONE_HZ) == 324
    assert lines.index(3 * CARRIER_HZ) == 960


@pytest.mark.parametrize("harmonic", [1, 2, 3])
def test_sine_amplitude_with_offset(harmonic):
    time = uneven_time()
    values = 0.25 + 0.37 * np.sin(2 * np.pi * harmonic * CARRIER_HZ * time + 0.3)
    lines = spectrum.line_spectrum(time, values)

    assert error_db(lines.line(harmonic * CARRIER_HZ), 0.37) < 0.1
    assert lines.line(0.0) == pytest.approx(0.25, rel=1e-3)


def test_am_sidebands():
    time = uneven_time()
    depth = 0.2
    values = 0.5 * (1 + depth * np.cos(2 * np.pi * TONE_HZ * time)) * np.cos(2 * np.pi * CARRIER_HZ * time)
    lines = spectrum.line_spectrum(time, values)

    expected = 20 * np.log10(depth / 2)
    for frequency in (CARRIER_HZ - TONE_HZ, CARRIER_HZ + TONE_HZ):
        assert abs(spectrum.dbc(lines.line(frequency), lines.line(CARRIER_HZ)) - expected) < 0.2
    assert abs(spectrum.sideband_dbc(lines) - expected) < 0.2


def test_pm_sidebands():
    time = uneven_time()
    index = 0.3
    values = 0.5 * np.cos(2 * np.pi * CARRIER_HZ * time + index * np.sin(2 * np.pi * TONE_HZ * time))
    lines = spectrum.line_spectrum(time, values)

    expected = 20 * np.log10(bessel(1, index) / bessel(0, index))
    assert abs(spectrum.sideband_dbc(lines) - expected) < 0.2
    assert error_db(lines.line(CARRIER_HZ), 0.5 * bessel(0, index)) < 0.1


@pytest.mark.parametrize("lower, upper", [(0.04, 0.01), (0.01, 0.04)])
def test_larger_sideband_is_taken(lower, upper):
    time = uneven_time()
    values = (
        0.5 * np.cos(2 * np.pi * CARRIER_HZ * time)
        + lower * np.cos(2 * np.pi * (CARRIER_HZ - TONE_HZ) * time)
        + upper * np.cos(2 * np.pi * (CARRIER_HZ + TONE_HZ) * time)
    )
    lines = spectrum.line_spectrum(time, values)
    assert abs(spectrum.sideband_dbc(lines) - 20 * np.log10(0.04 / 0.5)) < 0.2


def test_band_peak_ignores_lines_outside_band():
    time = uneven_time(200)
    inside_hz = 656 * BIN_HZ
    values = (
        0.01 * np.sin(2 * np.pi * inside_hz * time)
        + 0.05 * np.sin(2 * np.pi * 1600 * BIN_HZ * time)
        + 0.05 * np.sin(2 * np.pi * 2 * BIN_HZ * time)
    )
    frequency, amplitude = spectrum.line_spectrum(time, values).band_peak(50e6, 10e9)

    assert frequency == pytest.approx(inside_hz, abs=BIN_HZ / 2)
    assert error_db(amplitude, 0.01) < 0.1


def test_band_peak_between_bins():
    time = uneven_time(200)
    tone_hz = 700.5 * BIN_HZ
    lines = spectrum.line_spectrum(time, 0.02 * np.sin(2 * np.pi * tone_hz * time))
    frequency, amplitude = lines.band_peak(50e6, 10e9)

    assert frequency == pytest.approx(tone_hz, abs=0.1 * BIN_HZ)
    assert error_db(amplitude, 0.02) < 0.1
    assert error_db(lines.line(700 * BIN_HZ), 0.02) > 1.0


def test_coarse_then_fine_steps():
    coarse = np.linspace(0, STOP / 2, 200 * 30, endpoint=False)
    fine = np.linspace(STOP / 2, STOP, 200 * 300 + 1)
    time = np.concatenate((coarse, fine))
    values = 0.3 * np.sin(2 * np.pi * CARRIER_HZ * time) + 0.03 * np.sin(4 * np.pi * CARRIER_HZ * time)
    lines = spectrum.line_spectrum(time, values)

    assert error_db(lines.line(CARRIER_HZ), 0.3) < 0.1
    assert error_db(lines.line(2 * CARRIER_HZ), 0.03) < 0.1


@pytest.mark.parametrize("first_cycle", [80, 360])
def test_short_window_of_whole_cycles(first_cycle):
    time = uneven_time()
    values = 0.1 + 0.37 * np.sin(2 * np.pi * CARRIER_HZ * time + 0.3) + 0.05 * np.sin(4 * np.pi * CARRIER_HZ * time)
    start = first_cycle * PERIOD
    lines = spectrum.line_spectrum(time, values, start, start + 40 * PERIOD)

    assert lines.index(CARRIER_HZ) == 40
    assert error_db(lines.line(CARRIER_HZ), 0.37) < 0.005
    assert error_db(lines.line(2 * CARRIER_HZ), 0.05) < 0.05


def test_window_ends_on_rounded_stop_time():
    start, stop = spectrum.kept_window(np.array([0.0, 163.93e-9]))
    assert stop == pytest.approx(163.93e-9)
    assert stop - start == pytest.approx(spectrum.KEPT_CYCLES * PERIOD)


def test_short_run_is_refused():
    with pytest.raises(spectrum.WindowError):
        spectrum.kept_window(np.array([0.0, 150e-9]))
