"""Noise estimate: window integrals, kT/C, the figures and garbled tables."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"


def flat_spectrum(density, highest=1e9, per_decade=20):
    decades = int(round(math.log10(highest)))
    frequencies = [10 ** (index / per_decade) for index in range(decades * per_decade + 1)]
    return frequencies, [density] * len(frequencies)


def flicker_spectrum(density_at_1hz, highest=1e9, per_decade=20):
    frequencies, _ = flat_spectrum(1.0, highest, per_decade)
    return frequencies, [density_at_1hz / math.sqrt(frequency) for frequency in frequencies]


# window integrals

def test_white_noise_over_a_window_is_half_its_density_times_the_window():
    print("white current noise integrated over 3.2 us")
    frequencies, densities = flat_spectrum(1e-12)
    variance = noise.window_variance(frequencies, densities, 3.2e-6)
    assert variance == pytest.approx(1e-24 * 3.2e-6 / 2, rel=0.01)


def test_a_window_twice_as_long_doubles_white_noise():
    print("white current noise over 1.6 and 3.2 us")
    frequencies, densities = flat_spectrum(1e-12)
    short = noise.window_variance(frequencies, densities, 1.6e-6)
    long = noise.window_variance(frequencies, densities, 3.2e-6)
    assert long / short == pytest.approx(2, rel=0.01)


def test_flicker_noise_grows_with_the_square_of_the_window():
    print("1/f current noise over 1.6 and 3.2 us")
    frequencies, densities = flicker_spectrum(1e-11)
    short = noise.window_variance(frequencies, densities, 1.6e-6)
    long = noise.window_variance(frequencies, densities, 3.2e-6)
    assert 3.5 < long / short < 4.0


def test_band_of_white_noise_is_density_squared_times_bandwidth():
    print("white voltage noise from 1 Hz to 1 MHz")
    frequencies, densities = flat_spectrum(1e-7, highest=1e6)
    assert noise.band_variance(frequencies, densities) == pytest.approx(1e-14 * (1e6 - 1), rel=0.005)


def test_a_spectrum_that_starts_above_one_hertz_fails():
    print("spectrum from 10 Hz")
    with pytest.raises(MeasureError, match="starts at"):
        noise.band_variance([10.0, 100.0], [1e-7, 1e-7])


def test_reset_noise_of_four_picofarads():
    print("kT/C of 4 pF at 27 C")
    assert math.sqrt(noise.reset_variance(4e-12, 27)) == pytest.approx(32.2e-6, rel=0.005)
    assert noise.reset_variance(2e-12, 27) == pytest.approx(2 * noise.reset_variance(4e-12, 27))


# the estimate

def known_spectra():
    integrate = flat_spectrum(1e-12)
    discharge = flat_spectrum(2e-12)
    output_frequencies, output = flat_spectrum(5e-7, highest=1e6)
    referred = [value / 5 for value in output]
    rppd = ([1e6, 1e7], [math.sqrt(4 * noise.BOLTZMANN * 300.15 * 1000)] * 2)
    return {"rppd": (rppd[0], [rppd[1]]), "integrate": (integrate[0], [integrate[1]]),
            "discharge": (discharge[0], [discharge[1]]),
            "comparator": (output_frequencies, [output, referred])}


def known_figures():
    return {"rppd_ohm": 1000.0, "vrst_v": 0.4, "integrate_current_na": 400.0,
            "discharge_current_na": -400.0, "c_int_f": 4e-12, "comparator_balance_mv": 0.0}


def test_estimate_of_known_parts():
    print("estimate from flat spectra")
    parts, unit_v, rppd_ratio = noise.estimate(known_figures(), known_spectra(), 27)
    assert unit_v == pytest.approx(0.020)
    assert rppd_ratio == pytest.approx(1.0, rel=1e-6)
    assert parts["integrate"] == pytest.approx(math.sqrt(1e-24 * 3.2e-6 / 2) / 4e-12, rel=0.01)
    assert parts["discharge"] == pytest.approx(2 * parts["integrate"], rel=0.01)
    assert parts["comparator"] == pytest.approx(5e-7 * 1e3 / 5, rel=0.01)
    assert parts["reset"] == pytest.approx(32.2e-6, rel=0.005)


def test_estimate_refuses_a_negative_capacitance():
    print("estimate with the capacitance's sign swapped")
    figures = known_figures()
    figures["c_int_f"] = -4e-12
    with pytest.raises(MeasureError, match="positive"):
        noise.estimate(figures, known_spectra(), 27)


# tables and logs

def test_spectrum_is_read_with_its_columns():
    print("reading a two-column spectrum")
    path = CASES / "two_columns.txt"
    frequencies, (output, referred) = noise.read_spectrum(path, 2)
    assert frequencies == [1.0, 10.0]
    assert output == [3e-4, 1e-4]
    assert referred == [5e-5, 2e-5]


@pytest.mark.parametrize("name", ["garbled.txt", "falling.txt", "zero.txt", "empty.txt", "missing.txt"])
def test_garbled_or_missing_spectrum_fails(name):
    print("reading", name)
    with pytest.raises(MeasureError):
        noise.read_spectrum(CASES / name, 1)


def test_spectrum_with_the_wrong_columns_fails():
    print("reading a one-column spectrum as two")
    with pytest.raises(MeasureError, match="spectra"):
        noise.read_spectrum(CASES / "garbled.txt", 2)


def test_figures_of_a_run_log():
    print("reading a run log")
    figures = noise.read_figures(CASES / "figures.log")
    assert figures["c_int_f"] == pytest.approx(4.10472e-12)
    assert figures["integrate_current_na"] == pytest.approx(397.143)


@pytest.mark.parametrize("name", ["figures_short.log", "figures_error.log", "missing.log"])
def test_short_or_failed_run_log_fails(name):
    print("reading", name)
    with pytest.raises(MeasureError):
        noise.read_figures(CASES / name)
