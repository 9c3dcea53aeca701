#!/usr/bin/env python3
"""Column figures from bench tables."""
import argparse
import math
import sys


class MeasureError(ValueError):
    pass


def read_table(path, columns):
    """Rows of floats from a whitespace table with exactly 'columns' fields a line (any count for None)."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not lines:
        raise MeasureError(f"{path} holds no rows")
    rows = []
    for number, words in enumerate(lines, 1):
        if columns is not None and len(words) != columns:
            raise MeasureError(f"{path} row {number} has {len(words)} fields, not {columns}")
        rows.append(numbers(path, f"row {number}", words))
    return rows


def numbers(path, place, words):
    """Finite floats of one table line, or a MeasureError that names its place."""
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path} {place} is not numeric: {' '.join(words)}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path} {place} is not finite")
    return values


def read_header_table(path, header, separator=None, least=2):
    """Rows of a table whose first line is exactly 'header', split on 'separator' (whitespace for
    None). A line equal to the header again is skipped, as ngspice's wrdata repeats it for each run
    that it appends."""
    try:
        with open(path) as stream:
            lines = [line.strip().split(separator) for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != header:
        raise MeasureError(f"{path} does not start with {' '.join(header)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if words == header:
            continue
        if len(words) != len(header):
            raise MeasureError(f"{path} line {number}: {len(words)} fields, not {len(header)}")
        rows.append(numbers(path, f"line {number}", words))
    if len(rows) < least:
        raise MeasureError(f"{path} holds {len(rows)} rows")
    return rows


def decode_code(bits, vdd):
    """Integer from bit voltages, most significant first; a level between the rails is an error."""
    code = 0
    for voltage in bits:
        if 0.3 * vdd < voltage < 0.7 * vdd:
            raise MeasureError(f"bit at {voltage:.3f} V is neither low nor high at VDD = {vdd:.3f} V")
        code = 2 * code + (1 if voltage >= 0.5 * vdd else 0)
    return code


def code_error_max(pairs):
    """Largest |code - 2k| over (k, code) pairs."""
    if not pairs:
        raise MeasureError("no conversions")
    return max(abs(code - 2 * k) for k, code in pairs)


def endpoint_inl(values):
    """INL in units of each point against the line through the first and last."""
    if len(values) < 3:
        raise MeasureError("an endpoint fit needs at least three points")
    steps = len(values) - 1
    unit = (values[-1] - values[0]) / steps
    if unit <= 0:
        raise MeasureError(f"the transfer does not rise from the first point to the last (unit {unit:.4g})")
    return [(value - (values[0] + k * unit)) / unit for k, value in enumerate(values)]


def worst_dnl(values):
    """Largest |step / mean step - 1| over consecutive points."""
    if len(values) < 2:
        raise MeasureError("DNL needs at least two points")
    unit = (values[-1] - values[0]) / (len(values) - 1)
    if unit <= 0:
        raise MeasureError(f"the transfer does not rise from the first point to the last (unit {unit:.4g})")
    return max(abs((values[k] - values[k - 1]) / unit - 1) for k in range(1, len(values)))


def ordered_by_k(rows):
    """Second column of rows keyed by a whole k in the first, which must run 0, 1, 2, ..."""
    table = {}
    for row in rows:
        k = row[0]
        if k != int(k) or int(k) in table:
            raise MeasureError(f"k = {k} is not a new whole number")
        table[int(k)] = row[1]
    if sorted(table) != list(range(len(table))):
        raise MeasureError(f"k runs {sorted(table)}, not 0 to {len(table) - 1}")
    return [table[k] for k in range(len(table))]


PERIOD = 100e-9
NO_CROSSING = -1


def crossing_error(k, t_discharge, t_cross, period=PERIOD):
    """Clocks from the DISCHARGE edge to VINT crossing VRST, less 2k. The comparator output
    switches one delay after that crossing, so this is its switching time less the delay."""
    if t_cross < t_discharge - 10 * period:
        raise MeasureError(f"k = {k}: crossing at {t_cross:.4e} s is long before the DISCHARGE edge")
    return (t_cross - t_discharge) / period - 2 * k


def crossing_margins(error, delay, period=PERIOD, early_switch=False):
    """Codes left before the code leaves 2k +- 1, late and early. The code is within 1 of 2k
    for crossing errors in (-1.5 - d/T, 1.5 - d/T]. A comparator whose offset exceeds its
    delay times the discharge slope switches ahead of the crossing, which only early_switch
    allows."""
    if delay < 0 and not early_switch:
        raise MeasureError(f"comparator delay {delay:.3e} s is negative")
    late = 1.5 - delay / period - error
    early = error + 1.5 + delay / period
    return late, early

def rail_distance(low, high, vdd):
    """How far a level held between 'low' and 'high' strays from the nearer rail."""
    from_ground = max(abs(low), abs(high))
    from_supply = max(abs(vdd - low), abs(vdd - high))
    return min(from_ground, from_supply)


def comparator_figures(rows):
    """Enabled current, disabled current and disabled output level, each the worst over its windows."""
    enabled, disabled, levels = [], [], []
    for state, supply, low, high, vdd in rows:
        if state not in (0, 1):
            raise MeasureError(f"window state {state} is neither 0 (disabled) nor 1 (enabled)")
        if vdd <= 0:
            raise MeasureError(f"supply of {vdd} V")
        if state:
            enabled.append(supply)
        else:
            disabled.append(supply)
            levels.append(rail_distance(low, high, vdd))
    if not enabled or not disabled:
        raise MeasureError("the table needs enabled and disabled windows")
    return max(enabled), max(disabled), max(levels)


EDGES = {1: "reset_off", 2: "integ_on", 3: "integ_off", 4: "disch_on", 5: "disch_off"}
EDGE_COUNTS = (0, 16)
MIRROR_CURRENTS_NA = (200, 1600, 3200)


def extrapolate(time_1, value_1, time_2, value_2, time):
    """Value at 'time' on the line through two samples."""
    if time_2 == time_1:
        raise MeasureError(f"two samples at one time, {time_1:g} s")
    return value_2 + (value_2 - value_1) / (time_2 - time_1) * (time - time_2)


def edge_step(row):
    """Step across an edge, each side's slope taken out: k, edge, edge time, then two (time, value) before and two after."""
    _, _, time, *samples = row
    before = samples[:4]
    after = samples[4:]
    if not before[0] < before[2] <= time <= after[0] < after[2]:
        raise MeasureError(f"samples at {samples[0::2]} do not lie two before and two after the edge at {time:g} s")
    return extrapolate(*after, time) - extrapolate(*before, time)


def mirror_error_pct(rows, ratio=8):
    """Largest |input / output / ratio - 1| in percent over (current, input, output) rows."""
    errors = []
    for current, current_in, current_out in rows:
        if current_in <= 0 or current_out <= 0:
            raise MeasureError(f"mirror currents {current_in:g} A in and {current_out:g} A out at {current:g} A")
        errors.append(abs(current_in / current_out / ratio - 1) * 100)
    return errors


def report_codes(path, figure, early_switch=False):
    rows = read_table(path, None)
    widths = {len(row) for row in rows}
    if widths not in ({8}, {11}):
        raise MeasureError(f"{path} rows have {sorted(widths)} fields, not 8 or 11")
    pairs, lates, earlies = [], [], []
    for row in rows:
        k, vdd, bits = int(row[0]), row[1], row[2:8]
        code = decode_code(bits, vdd)
        print(f"code_k{k} = {code}")
        pairs.append((k, code))
        if len(row) == 8:
            continue
        t_discharge, t_cross, t_switch = row[8:11]
        if t_cross == NO_CROSSING:
            if k != 0:
                raise MeasureError(f"k = {k}: the comparator reads crossed at the DISCHARGE edge")
            print(f"crossing_k{k}: crossed before the DISCHARGE edge, no late error")
            continue
        delay = t_switch - t_cross
        error = crossing_error(k, t_discharge, t_cross)
        late, early = crossing_margins(error, delay, early_switch=early_switch)
        print(f"crossing_error_k{k} = {error:.4f}")
        print(f"delay_ns_k{k} = {delay * 1e9:.2f}")
        lates.append((late, error))
        earlies.append((early, error))
    print(f"{figure} = {code_error_max(pairs)}")
    if lates:
        late, error = min(lates)
        print(f"crossing_late_error_max = {max(error for _, error in lates):.4f}")
        print(f"crossing_early_error_min = {min(error for _, error in earlies):.4f}")
        early = min(earlies)[0]
        print(f"crossing_late_margin = {late:.4f}")
        print(f"crossing_early_margin = {early:.4f}")
        print(f"crossing_margin_balance = {abs(late - early):.4f}")


ROWS = 16


def read_weights(levels, vdd):
    """Weight pattern from the cells' Q levels, row 0 in the lowest bit; a level between the rails is an error."""
    if len(levels) != ROWS:
        raise MeasureError(f"{len(levels)} cell levels, not {ROWS}")
    pattern = 0
    for row, level in enumerate(levels):
        if 0.3 * vdd < level < 0.7 * vdd:
            raise MeasureError(f"cell {row} at {level:.3f} V is neither 0 nor 1 at VDD = {vdd:.3f} V")
        if level >= 0.5 * vdd:
            pattern |= 1 << row
    return pattern


def flipped_cells(written, read):
    """Cells whose read bit differs from the bit written last."""
    return bin((written ^ read) & 0xFFFF).count("1")


def weight_reads(rows):
    """(read, written, pattern read) of each row 'read written vdd q0 ... q15', reads numbered from 0 up."""
    reads = []
    for row in rows:
        number, written, vdd = row[0], row[1], row[2]
        if number != int(number) or written != int(written) or not 0 <= written <= 0xFFFF:
            raise MeasureError(f"read {number:g} of pattern {written:g} is not a whole read of a 16-bit pattern")
        if vdd <= 0:
            raise MeasureError(f"supply of {vdd} V at read {number:g}")
        reads.append((int(number), int(written), read_weights(row[3:], vdd)))
    numbers = [number for number, _, _ in reads]
    if numbers != list(range(numbers[0], numbers[0] + len(numbers))) or numbers[0] not in (0, 1):
        raise MeasureError(f"reads run {numbers}, not one after another from 0 or 1")
    return reads


def report_weights(path):
    reads = weight_reads(read_table(path, 3 + ROWS))
    counts = []
    for number, written, read in reads:
        count = flipped_cells(written, read)
        print(f"weights_read_{number} = {read}")
        print(f"weights_flipped_{number} = {count}")
        counts.append(count)
    print(f"weights_flipped = {max(counts)}")


def report_inl(path):
    voltages = ordered_by_k(read_table(path, 2))
    inl = endpoint_inl(voltages)
    unit_mv = (voltages[-1] - voltages[0]) / (len(voltages) - 1) * 1e3
    print(f"unit_mv = {unit_mv:.4f}")
    print(f"inl_max_unit = {max(abs(value) for value in inl):.5f}")


def report_dnl(path):
    currents = ordered_by_k(read_table(path, 2))
    unit_na = (currents[-1] - currents[0]) / (len(currents) - 1) * 1e9
    print(f"unit_na = {unit_na:.4f}")
    print(f"dnl_worst_unit = {worst_dnl(currents):.5f}")


def report_comparator(path):
    enabled, disabled, level = comparator_figures(read_table(path, 5))
    print(f"enabled_ua = {enabled * 1e6:.5g}")
    print(f"disabled_na = {disabled * 1e9:.5g}")
    print(f"disabled_out_mv = {level * 1e3:.5g}")


def report_integrator(path, mirror_path):
    steps = []
    seen = set()
    for row in read_table(path, 11):
        k, edge = row[0], row[1]
        if edge not in EDGES or k != int(k) or (k, edge) in seen:
            raise MeasureError(f"edge {edge:g} at k = {k:g} is unknown or repeated")
        seen.add((k, edge))
        step = edge_step(row)
        print(f"step_{EDGES[int(edge)]}_k{int(k)}_mv = {step * 1e3:.5g}")
        steps.append(abs(step))
    missing = {(k, edge) for k in EDGE_COUNTS for edge in EDGES} - seen
    if missing:
        raise MeasureError(f"no step for (k, edge) {sorted(missing)}")
    print(f"step_max_mv = {max(steps) * 1e3:.5g}")

    rows = read_table(mirror_path, 3)
    currents = sorted(round(row[0] * 1e9) for row in rows)
    if currents != sorted(MIRROR_CURRENTS_NA):
        raise MeasureError(f"mirror currents {currents} nA, not {list(MIRROR_CURRENTS_NA)}")
    errors = mirror_error_pct(rows)
    for current, current_in, current_out in rows:
        print(f"mirror_ratio_{current * 1e9:.0f}na = {current_in / current_out:.5f}")
    print(f"mirror_error_pct = {max(errors):.5g}")


def main(argv):
    parser = argparse.ArgumentParser(description="Print a bench's figures from its table.")
    parser.add_argument("kind", choices=["codes", "weights", "inl", "dnl", "comparator", "integrator"])
    parser.add_argument("table")
    parser.add_argument("--mirror", help="mirror table of the integrator bench")
    parser.add_argument("--figure", default="code_error_max", help="name of the code error figure")
    parser.add_argument("--weights", help="table of the cells read back, for codes and inl")
    parser.add_argument("--early-switch", action="store_true",
                        help="allow the comparator to switch ahead of the crossing, as its offset can under mismatch")
    args = parser.parse_args(argv)
    print(f"reading {args.table}")
    try:
        if args.kind == "codes":
            report_codes(args.table, args.figure, args.early_switch)
            if args.weights:
                report_weights(args.weights)
        elif args.kind == "weights":
            report_weights(args.table)
        elif args.kind == "inl":
            report_inl(args.table)
            if args.weights:
                report_weights(args.weights)
        elif args.kind == "comparator":
            report_comparator(args.table)
        elif args.kind == "integrator":
            if not args.mirror:
                raise MeasureError("the integrator needs --mirror")
            report_integrator(args.table, args.mirror)
        else:
            report_dnl(args.table)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
