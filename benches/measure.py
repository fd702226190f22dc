#!/usr/bin/env python3
"""Measurements on adc8 bench results: staircase and doubling."""

import math
import os
import sys

LSB_V = 2.5e-3
V_ZERO = 0.08
PERIOD = 250e-9  # clock period of the records that do not report their own
PERIOD_RANGE = (10e-9, 10e-6)  # a reported period outside this is taken as garbled
PHASES = 40
BITS = 8
SLOPE_TOLERANCE = 0.05  # fitted codes per LSB of input, beyond which the fit itself is bad
GROSS_LSB = 8.0  # a step this far from its ideal code is bad whatever the fit says


class MeasureError(Exception):
    pass


# DATA FILES

def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    table = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number")
        for name, value in zip(header, values):
            table[name].append(value)
    if len(table[header[0]]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return table


def read_csv(path, columns):
    """Read a comma-separated file with a header line."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        rows.append(dict(zip(header, fields)))
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: '{text}' is not finite")
    return value


def value_at(times, values, when):
    """Linear interpolation of a sampled waveform."""
    if when < times[0] or when > times[-1]:
        raise MeasureError(f"time {when:.4g} s is outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    share = (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def rising_edges(times, values, threshold):
    edges = []
    for index in range(1, len(times)):
        if values[index - 1] < threshold <= values[index]:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return edges


# STAIRCASE

def line_fit(xs, ys):
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise MeasureError("the staircase has no spread of input")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    return mean_y - slope * mean_x, slope


def staircase(inputs_lsb, codes, serial_ok, done_ok):
    """Fit codes against input in LSB, return max error and the count of bad steps.

    A step is bad when its code is more than 1 LSB off the fitted line, more than
    GROSS_LSB off its ideal code, or when its serial word or done pulse is wrong.
    A fitted slope off 1 code per LSB by more than SLOPE_TOLERANCE makes every step bad,
    because a line through stuck codes would otherwise fit perfectly.
    """
    if not (len(inputs_lsb) == len(codes) == len(serial_ok) == len(done_ok)):
        raise MeasureError("staircase lists differ in length")
    if len(codes) < 3:
        raise MeasureError("a staircase needs at least three steps")
    offset, slope = line_fit(inputs_lsb, codes)
    errors = [code - (offset + slope * x) for x, code in zip(inputs_lsb, codes)]
    slope_bad = abs(slope - 1.0) > SLOPE_TOLERANCE
    bad = 0
    for x, code, error, serial, done in zip(inputs_lsb, codes, errors, serial_ok, done_ok):
        gross = abs(code - math.floor(x)) > GROSS_LSB
        if slope_bad or gross or abs(error) > 1.0 or not serial or not done:
            bad += 1
    return max(abs(error) for error in errors), bad, slope, offset


def decode_conversions(table, steps, vdd, period=PERIOD):
    """Read each conversion's input, parallel word, serial word and done pulse."""
    times = table["time"]
    threshold = 0.5 * vdd
    starts = rising_edges(times, table["v(start)"], threshold)
    if len(starts) < steps:
        raise MeasureError(f"{len(starts)} start pulses for {steps} steps")
    dones = rising_edges(times, table["v(done)"], threshold)
    results = []
    for start in starts[:steps]:
        sample_time = start + 2.5 * period
        vin = value_at(times, table["v(vin)"], sample_time)
        done_time = start + 36 * period
        done_ok = any(abs(edge - done_time) < 0.25 * period for edge in dones)
        word_time = done_time + 0.5 * period
        parallel = 0
        for bit in range(BITS - 1, -1, -1):
            level = value_at(times, table[f"v(dout{bit})"], word_time)
            parallel = (parallel << 1) | (level > threshold)
        serial = 0
        for k in range(1, BITS + 1):
            when = start + (4 * k + 3.5) * period
            serial = (serial << 1) | (value_at(times, table["v(sout)"], when) > threshold)
        results.append((vin, parallel, serial, done_ok))
    return results


def read_steps(path):
    """Step count and clock period, as the staircase decks write them."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read().split()
    if len(text) != 2:
        raise MeasureError(f"{path}: expected a step count and a clock period")
    steps = number(text[0], path)
    if steps != int(steps) or steps < 1:
        raise MeasureError(f"{path}: '{text[0]}' is not a step count")
    period = number(text[1], path)
    if not PERIOD_RANGE[0] <= period <= PERIOD_RANGE[1]:
        raise MeasureError(f"{path}: clock period '{text[1]}' s is out of range")
    return int(steps), period


def check_spacing(table, steps, vdd, period):
    """Back-to-back conversions must start one conversion apart at the reported period."""
    starts = rising_edges(table["time"], table["v(start)"], 0.5 * vdd)[:steps]
    for earlier, later in zip(starts, starts[1:]):
        spacing = later - earlier
        if abs(spacing - PHASES * period) > 0.25 * period:
            raise MeasureError(f"conversions start {spacing * 1e6:.3f} us apart, "
                               f"not {PHASES} periods of {period * 1e9:.1f} ns")


def measure_conv(folder):
    columns = ["time", "v(vin)", "v(vdd)", "v(start)", "v(done)", "v(sout)"]
    columns += [f"v(dout{bit})" for bit in range(BITS)]
    table = read_table(os.path.join(folder, "conv.dat"), columns)
    steps, period = read_steps(os.path.join(folder, "conv_steps.txt"))
    vdd = max(table["v(vdd)"])
    check_spacing(table, steps, vdd, period)
    conversions = decode_conversions(table, steps, vdd, period)
    inputs = [(vin - V_ZERO) / LSB_V for vin, _, _, _ in conversions]
    codes = [parallel for _, parallel, _, _ in conversions]
    serial_ok = [serial == parallel for _, parallel, serial, _ in conversions]
    done_ok = [done for _, _, _, done in conversions]
    max_error, bad, slope, offset = staircase(inputs, codes, serial_ok, done_ok)
    for (vin, parallel, serial, done), x in zip(conversions, inputs):
        print(f"step vin_mv = {vin * 1e3:.3f} ideal_lsb = {x:.2f} code = {parallel} "
              f"serial = {serial} done = {int(done)}")
    print(f"fit_slope = {slope:.5f}")
    print(f"fit_offset_lsb = {offset:.3f}")
    print(f"max_err_lsb = {max_error:.4f}")
    print(f"bad_codes = {bad}")


# DOUBLING

def local_gain_error(residues, measured, ideal):
    """Worst local slope error over adjacent residues, in percent, signed."""
    if not (len(residues) == len(measured) == len(ideal)):
        raise MeasureError("doubling lists differ in length")
    if len(residues) < 2:
        raise MeasureError("a doubling sweep needs at least two residues")
    order = sorted(range(len(residues)), key=lambda index: residues[index])
    worst = 0.0
    for low, high in zip(order, order[1:]):
        step = ideal[high] - ideal[low]
        if step == 0:
            raise MeasureError("two residues with the same ideal output")
        error = ((measured[high] - measured[low]) / step - 1.0) * 100.0
        if abs(error) > abs(worst):
            worst = error
    return worst


def measure_dbl(folder):
    rows = read_csv(os.path.join(folder, "dbl.csv"), ["case", "residue", "measured", "ideal"])
    cases = {}
    for number_, row in enumerate(rows, start=2):
        where = f"dbl.csv:{number_}"
        cases.setdefault(row["case"], []).append(
            (number(row["residue"], where), number(row["measured"], where), number(row["ideal"], where)))
    if "doubled" not in cases:
        raise MeasureError("dbl.csv: no 'doubled' case")
    worst = 0.0
    for case, points in sorted(cases.items()):
        residues, measured, ideal = zip(*points)
        error = local_gain_error(list(residues), list(measured), list(ideal))
        print(f"gain_err_{case}_pct = {error:.4f}")
        if abs(error) > abs(worst):
            worst = error
    print(f"gain_err_pct = {abs(worst):.4f}")


# COMMAND LINE

def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in ("conv", "dbl"):
        print("usage: measure.py conv|dbl [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        if arguments[0] == "conv":
            measure_conv(folder)
        else:
            measure_dbl(folder)
    except MeasureError as error:
        print(f"measure.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
