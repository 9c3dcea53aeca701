# Column model

import math
from dataclasses import dataclass

import numpy as np

ROWS = 16
PERIOD = 100e-9
INTEGRATE_CLOCKS = 32
LAST_CODE = 63

# Steps of the VINT integration over INTEGRATE and points of the discharge integral
INTEGRATION_STEPS = 64
DISCHARGE_POINTS = 400

# A table is read up to this far past its ends, for rounding in the printed points
EDGE_SLACK = 1e-9


class ModelError(ValueError):
    pass


def rising(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) < 2:
        raise ModelError(f"{name} needs at least two points")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    if not np.all(np.diff(array) > 0):
        raise ModelError(f"{name} does not rise from point to point")
    return array


def finite(values, name, shape=None):
    array = np.asarray(values, dtype=float)
    if shape is not None and array.shape != shape:
        raise ModelError(f"{name} has shape {array.shape}, not {shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    return array


def inside(points, x, name):
    """Check that x lies in the table; the model never extrapolates."""
    x = np.asarray(x, dtype=float)
    low, high = points[0] - EDGE_SLACK, points[-1] + EDGE_SLACK
    if np.any(x < low) or np.any(x > high) or not np.all(np.isfinite(x)):
        raise ModelError(f"{name} at {np.min(x):.4g} to {np.max(x):.4g} lies outside its table, "
                         f"{points[0]:.4g} to {points[-1]:.4g}")
    return x


def lookup(points, values, x, name):
    result = np.interp(inside(points, x, name), points, values)
    return float(result) if np.ndim(result) == 0 else result


class Branch:
    """One on cell's current and one off cell's leakage against the bitline voltage."""

    def __init__(self, voltage, unit_current, leakage):
        self.voltage = rising(voltage, "bitline voltage")
        shape = self.voltage.shape
        if len(self.voltage) < 3:
            raise ModelError("the bitline sweep needs at least three points for a slope")
        self.current = finite(unit_current, "unit current", shape)
        self.leakage = finite(leakage, "off-cell leakage", shape)
        self.conductance = np.gradient(self.current, self.voltage)
        if np.any(self.current <= 0) or np.any(self.conductance <= 0):
            raise ModelError("the unit branch does not sink a current that rises with the bitline")

    @classmethod
    def from_bitline(cls, voltage, current_row_on, current_rows_off):
        """One row on and fifteen off, then every row off: the off rows take (ROWS - 1) / ROWS of the second."""
        current_row_on = np.asarray(current_row_on, dtype=float)
        current_rows_off = np.asarray(current_rows_off, dtype=float)
        return cls(voltage, current_row_on - (ROWS - 1) / ROWS * current_rows_off, current_rows_off / ROWS)

    def on(self, voltage):
        return lookup(self.voltage, self.current, voltage, "unit current")

    def off(self, voltage):
        return lookup(self.voltage, self.leakage, voltage, "off-cell leakage")

    def rout_min(self, low, high):
        chosen = (self.voltage >= low - EDGE_SLACK) & (self.voltage <= high + EDGE_SLACK)
        if not np.any(chosen):
            raise ModelError(f"no bitline point from {low} to {high} V")
        return float(np.min(1 / self.conductance[chosen]))


class Mirror:
    """Bitline voltage and output current of the 8:1 mirror against its input current."""

    def __init__(self, input_current, output_voltage, output_current, bitline_current, bitline_voltage):
        self.input_current = rising(input_current, "mirror input current")
        self.output_voltage = rising(output_voltage, "mirror output voltage")
        self.output_current = finite(output_current, "mirror output current",
                                     (len(self.input_current), len(self.output_voltage)))
        self.bitline_current = rising(bitline_current, "bitline current")
        self.bitline_voltage = finite(bitline_voltage, "bitline voltage", self.bitline_current.shape)

    def bitline(self, current):
        return lookup(self.bitline_current, self.bitline_voltage, current, "mirror input")

    def output(self, current, voltage):
        inside(self.input_current, current, "mirror input")
        along = [np.interp(current, self.input_current, self.output_current[:, index])
                 for index in range(len(self.output_voltage))]
        return lookup(self.output_voltage, along, voltage, "mirror output")

    def ratio(self, current, voltage):
        return current / self.output(current, voltage)


class Curve:
    """A quantity against VINT."""

    name = "curve"

    def __init__(self, voltage, values):
        self.voltage = rising(voltage, f"{self.name} voltage")
        self.values = finite(values, self.name, self.voltage.shape)
        if np.any(self.values <= 0):
            raise ModelError(f"{self.name} is not positive at every point")

    def __call__(self, voltage):
        return lookup(self.voltage, self.values, voltage, self.name)


class Capacitor(Curve):
    name = "VINT capacitance"


class Reference(Curve):
    name = "reference current"

    def current(self, voltage):
        return self(voltage)


class Kick:
    """Step of VRST against time after the DISCHARGE edge; after the table it is taken as gone."""

    def __init__(self, time, step):
        self.time = rising(time, "kick time")
        self.step = finite(step, "VRST kick", self.time.shape)
        if self.time[0] != 0:
            raise ModelError("the VRST kick does not start at the DISCHARGE edge")

    def __call__(self, time):
        return np.interp(time, self.time, self.step, right=0.0)


NO_KICK = Kick([0.0, PERIOD], [0.0, 0.0])

# Time step at which the comparator's inputs are followed through the kick
KICK_STEP = 1e-9


@dataclass
class Comparator:
    offset: float
    delay: float


@dataclass
class Sigmas:
    """Relative sigmas, except the comparator's offset in volts."""

    NAMES = ("unit_cell", "unit_common", "mirror_ratio", "reference", "comparator_offset_v")

    unit_cell: float
    unit_common: float
    mirror_ratio: float
    reference: float
    comparator_offset_v: float

    def __post_init__(self):
        for name in self.NAMES:
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0:
                raise ModelError(f"sigma {name} is {value}")


def code_from_switch(switch_time, period=PERIOD):
    """Code of a comparator that switches at switch_time after the DISCHARGE edge. The first
    synchroniser flop samples on each falling edge, period / 2 + j * period, and the count
    that the controller keeps is the number of falling edges that saw the comparator above."""
    samples = np.ceil((np.asarray(switch_time, dtype=float) - period / 2) / period)
    return np.clip(samples, 0, LAST_CODE).astype(int)


class Column:
    def __init__(self, branch, mirror, capacitor, reference, comparator, vrst, injection, kick=NO_KICK):
        self.branch, self.mirror, self.capacitor = branch, mirror, capacitor
        self.reference, self.comparator = reference, comparator
        self.vrst, self.injection, self.kick = vrst, injection, kick

    # Bitline
    def current(self, k, voltage):
        if not 0 <= k <= ROWS:
            raise ModelError(f"k = {k} is outside 0 to {ROWS}")
        on = k * self.branch.on(voltage) if k else 0.0
        off = (ROWS - k) * self.branch.off(voltage) if k < ROWS else 0.0
        return on + off

    def bitline(self, k):
        """Bitline voltage where the cells' current meets the mirror input's."""
        voltage = self.mirror.bitline(self.current(k, float(np.median(self.branch.voltage))))
        for _ in range(50):
            following = self.mirror.bitline(self.current(k, voltage))
            if abs(following - voltage) < 1e-7:
                return following
            voltage = following
        raise ModelError(f"the bitline voltage at k = {k} does not settle")

    def column_current(self, k):
        return self.current(k, self.bitline(k))

    # Integration
    def rise(self, k, start):
        """VINT rise over INTEGRATE from start, dV/dt = I_out(I_column, V) / C(V)."""
        current = self.column_current(k)

        def slope(voltage):
            return self.mirror.output(current, voltage) / self.capacitor(voltage)

        step = INTEGRATE_CLOCKS * PERIOD / INTEGRATION_STEPS
        voltage = start
        for _ in range(INTEGRATION_STEPS):
            first = slope(voltage)
            second = slope(voltage + step * first / 2)
            third = slope(voltage + step * second / 2)
            fourth = slope(voltage + step * third)
            voltage += step * (first + 2 * second + 2 * third + fourth) / 6
        return voltage - start

    def start(self):
        return self.vrst + self.injection

    def vint_end(self, k):
        return self.start() + self.rise(k, self.start())

    # Discharge and code
    def charge_table(self):
        """Voltage and the integral of C / I_ref from the bottom of the tables, the discharge's clock."""
        low = max(self.reference.voltage[0], self.capacitor.voltage[0])
        high = min(self.reference.voltage[-1], self.capacitor.voltage[-1])
        voltage = np.linspace(low, high, DISCHARGE_POINTS)
        density = self.capacitor(voltage) / self.reference(voltage)
        return voltage, np.concatenate([[0.0], np.cumsum(np.diff(voltage) * (density[1:] + density[:-1]) / 2)])

    def discharge_time(self, start, trip):
        """Time for the reference to take VINT from start down to trip, the integral of C / I_ref."""
        voltage, charge = self.charge_table()
        return (lookup(voltage, charge, start, "discharge start")
                - lookup(voltage, charge, trip, "comparator trip point"))

    def crossing_error(self, k):
        """Clocks from the DISCHARGE edge until VINT falls to VRST, less 2k, as the codes bench reads it."""
        return float(self.discharge_time(self.vint_end(k), self.vrst)) / PERIOD - 2 * k

    def trip(self, offset=0.0):
        return self.vrst + self.comparator.offset + offset

    def code_at(self, start, trip, reference_scale=1.0):
        """Code of a conversion that starts DISCHARGE at VINT = start. The comparator sees VINT
        less VRST, and VRST steps at the DISCHARGE edge, so it switches its delay after the
        last time VINT falls through trip plus the kick. One that reads crossed from the edge
        on gives 0."""
        start, trip = np.broadcast_arrays(np.asarray(start, dtype=float), np.asarray(trip, dtype=float))
        voltage, charge = self.charge_table()
        lookup(voltage, charge, start, "discharge start")
        lookup(voltage, charge, trip, "comparator trip point")

        # Follow the comparator's input through the kick
        times = np.arange(0.0, self.kick.time[-1] + KICK_STEP / 2, KICK_STEP)
        spent = np.multiply.outer(times, np.broadcast_to(reference_scale, start.shape))
        left = np.interp(start, voltage, charge) - spent
        vint = np.interp(left, charge, voltage, left=voltage[0])
        above = vint - (trip + self.kick(times)[(...,) + (None,) * start.ndim]) > 0
        last = len(times) - 1 - np.argmax(above[::-1], axis=0)
        crossed_in_window = np.where(last < len(times) - 1, times[np.minimum(last + 1, len(times) - 1)], 0.0)

        # Crossing after the kick, inside it, or never above from the edge on
        later = self.discharge_time(start, trip) / reference_scale
        crossing = np.where(above[-1], later, crossed_in_window)
        switch = np.where(above.any(axis=0), crossing + self.comparator.delay, -PERIOD)
        return code_from_switch(switch)

    def code(self, k):
        return int(self.code_at(self.vint_end(k), self.trip()))

    # Mismatch
    def code_yield(self, sigmas, columns, seed):
        """Share of drawn columns whose code is within 1 of 2k for every k. Rows 0 to k - 1 are
        the active cells, as in the inl bench. The common part of the unit moves the cells and
        the reference together, because both copy the one diode reference."""
        generator = np.random.default_rng(seed)
        common = generator.normal(0, sigmas.unit_common, columns)
        cells = generator.normal(0, sigmas.unit_cell, (columns, ROWS))
        mirror = generator.normal(0, sigmas.mirror_ratio, columns)
        reference = generator.normal(0, sigmas.reference, columns)
        offset = generator.normal(0, sigmas.comparator_offset_v, columns)

        start = self.start()
        good = np.ones(columns, dtype=bool)
        for k in range(ROWS + 1):
            cell_sum = k + cells[:, :k].sum(axis=1)
            gain = (1 + common) * (cell_sum / k if k else 1.0) / (1 + mirror)
            vint = start + self.rise(k, start) * gain
            codes = self.code_at(vint, self.trip(offset), (1 + common) * (1 + reference))
            good &= np.abs(codes - 2 * k) <= 1
        return float(np.mean(good))
