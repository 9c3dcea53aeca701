#!/usr/bin/env python3
"""Noise estimate of a conversion from .noise."""
import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import PERIOD, MeasureError, read_header_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
ROWS = 16
INTEGRATE_CLOCKS = 32
DISCHARGE_CLOCKS = 2 * ROWS
LOWEST_HZ = 1.0
POINTS_PER_DECADE = 2000
EXACT_WINDOW_PERIODS = 20
FIGURES = ["rppd_ohm", "vrst_v", "integrate_current_na", "discharge_current_na", "c_int_f",
           "comparator_balance_mv"]
SPECTRA = {"rppd": 1, "integrate": 1, "discharge": 1, "comparator": 2}


def read_spectrum(path, columns):
    """Frequencies and noise densities of a wrdata table, rising in frequency and positive."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(header) != columns + 1 or header[0] != "frequency":
        raise MeasureError(f"{path} does not start with frequency and {columns} spectra")
    rows = read_header_table(path, header, least=1)
    frequencies = [row[0] for row in rows]
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise MeasureError(f"{path} frequencies do not rise")
    if frequencies[0] <= 0 or any(value <= 0 for row in rows for value in row[1:]):
        raise MeasureError(f"{path} holds a frequency or density that is not positive")
    return frequencies, [[row[index] for row in rows] for index in range(1, columns + 1)]


def log_interpolate(frequencies, densities, frequency):
    """Density at a frequency inside the table, straight between points on log axes."""
    if frequency <= frequencies[0]:
        return densities[0]
    for index in range(1, len(frequencies)):
        if frequency <= frequencies[index]:
            low, high = frequencies[index - 1], frequencies[index]
            share = math.log(frequency / low) / math.log(high / low)
            return math.exp((1 - share) * math.log(densities[index - 1]) + share * math.log(densities[index]))
    return densities[-1]


def dense_grid(frequencies, densities):
    """Frequencies and power densities on a fine log grid from LOWEST_HZ to the table's end."""
    if frequencies[0] > LOWEST_HZ:
        raise MeasureError(f"spectrum starts at {frequencies[0]:g} Hz, above {LOWEST_HZ:g} Hz")
    decades = math.log10(frequencies[-1] / LOWEST_HZ)
    count = max(2, int(decades * POINTS_PER_DECADE) + 1)
    grid = [LOWEST_HZ * 10 ** (decades * index / (count - 1)) for index in range(count)]
    power = [log_interpolate(frequencies, densities, frequency) ** 2 for frequency in grid]
    return grid, power


def window_weight(frequency, window_s):
    """Squared gain from current to charge of an integration over window_s."""
    if frequency * window_s > EXACT_WINDOW_PERIODS:
        return 1 / (2 * (math.pi * frequency) ** 2)
    return (math.sin(math.pi * frequency * window_s) / (math.pi * frequency)) ** 2


def trapezoid(grid, values):
    return sum((grid[index + 1] - grid[index]) * (values[index] + values[index + 1]) / 2
               for index in range(len(grid) - 1))


def window_variance(frequencies, densities, window_s):
    """Variance of a noise density integrated over window_s, in its unit squared times s^2."""
    grid, power = dense_grid(frequencies, densities)
    return trapezoid(grid, [value * window_weight(frequency, window_s) for frequency, value in zip(grid, power)])


def band_variance(frequencies, densities):
    """Variance of a noise density over the table's band from LOWEST_HZ."""
    grid, power = dense_grid(frequencies, densities)
    return trapezoid(grid, power)


def reset_variance(capacitance_f, temperature_c):
    """kT/C left on the integrator when the reset switch opens."""
    return BOLTZMANN * (temperature_c + 273.15) / capacitance_f


def read_figures(path):
    """'name = number' lines of the run's log, every name in FIGURES."""
    figures = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    for line in text.splitlines():
        if line.lower().startswith("error"):
            raise MeasureError(f"{path}: {line.strip()}")
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in FIGURES:
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                raise MeasureError(f"{path}: {words[0]} is not a number") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return figures


def estimate(figures, spectra, temperature_c):
    """Each part's rms on VINT in volts, the unit step in volts and the resistor's noise ratio."""
    capacitance = figures["c_int_f"]
    if capacitance <= 0 or figures["integrate_current_na"] <= 0:
        raise MeasureError("the integrator's capacitance and current must be positive")
    unit_v = figures["integrate_current_na"] * 1e-9 / ROWS * INTEGRATE_CLOCKS * PERIOD / capacitance

    frequencies, (density,) = spectra["rppd"]
    thermal = math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * figures["rppd_ohm"])
    rppd_ratio = density[0] / thermal

    parts = {}
    frequencies, (density,) = spectra["integrate"]
    parts["integrate"] = math.sqrt(window_variance(frequencies, density, INTEGRATE_CLOCKS * PERIOD)) / capacitance
    frequencies, (density,) = spectra["discharge"]
    parts["discharge"] = math.sqrt(window_variance(frequencies, density, DISCHARGE_CLOCKS * PERIOD)) / capacitance
    parts["reset"] = math.sqrt(reset_variance(capacitance, temperature_c))

    # The comparator's output noise is taken back to its input through the low-frequency gain.
    # It holds VRST's noise too, without the cancellation that the reset sample gives its slow part.
    frequencies, (output, referred) = spectra["comparator"]
    gain = output[0] / referred[0]
    parts["comparator"] = math.sqrt(band_variance(frequencies, output)) / gain
    return parts, unit_v, rppd_ratio


def write_deck(directory):
    body = (ROOT / "benches" / "noise.sp").read_text().splitlines(keepends=True)
    deck = directory / "noise_run.sp"
    deck.write_text("".join(["* noise bench at one corner\n",
                             f".include {os.environ['SIGNOFF_HEADER']}\n",
                             f".include {os.environ['SIGNOFF_NETLIST']}\n", *body[1:]]))
    return deck


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    deck = write_deck(directory)
    print(f"running {deck.name} at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    log = directory / "noise_run.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"error: ngspice exited {result.returncode}, see {log}", file=sys.stderr)
        return 1

    try:
        figures = read_figures(log)
        spectra = {name: read_spectrum(directory / f"{name}_noise.txt", columns) for name, columns in SPECTRA.items()}
        parts, unit_v, rppd_ratio = estimate(figures, spectra, temperature)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"rppd_noise_ratio = {rppd_ratio:.4f}")
    if abs(rppd_ratio - 1) > 0.1:
        print("error: the kit's poly resistor does not make its thermal noise in .noise", file=sys.stderr)
        return 1
    print(f"c_int_pf = {figures['c_int_f'] * 1e12:.4f}")
    print(f"unit_step_mv = {unit_v * 1e3:.4f}")
    for name, value in parts.items():
        print(f"{name}_noise_uv = {value * 1e6:.2f}")
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    print(f"noise_rms_uv = {total * 1e6:.2f}")
    print(f"noise_rms_unit = {total / unit_v:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
