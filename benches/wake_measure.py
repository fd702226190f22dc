#!/usr/bin/env python3
"""Wake-up time of adc8 from back-to-back conversions after a supply ramp."""

import math
import os
import sys

import measure
from measure import MeasureError

SUPPLY_TOLERANCE_V = 1e-3  # the supply counts as final within this of its last value
MINIMUM_TAIL = 2  # correct conversions that must follow the wake-up point
IDEAL_TOLERANCE_LSB = 1
SAME_INPUT_LSB = 0.25  # inputs closer than this are one input


def supply_final_time(times, supply):
    """First time the supply comes within SUPPLY_TOLERANCE_V of its last value and stays there."""
    final = supply[-1]
    if final <= 0:
        raise MeasureError("the supply ends at or below 0 V")
    settled = None
    for time, value in zip(times, supply):
        if abs(value - final) <= SUPPLY_TOLERANCE_V:
            if settled is None:
                settled = time
        else:
            settled = None
    return settled


def input_group(inputs_lsb, index):
    """Index of the first conversion whose input lies within SAME_INPUT_LSB of this one."""
    for earlier in range(index + 1):
        if abs(inputs_lsb[earlier] - inputs_lsb[index]) < SAME_INPUT_LSB:
            return earlier
    return index


def judge(inputs_lsb, codes, serial_ok, done_ok):
    """Input group and verdict of each conversion.

    A conversion is correct when its serial word and done pulse are right and its code is
    the one the last conversion of the same input gave, which must itself lie within
    IDEAL_TOLERANCE_LSB of the ideal code.
    """
    count = len(codes)
    if not (len(inputs_lsb) == len(serial_ok) == len(done_ok) == count):
        raise MeasureError("conversion lists differ in length")
    groups = [input_group(inputs_lsb, index) for index in range(count)]
    settled = {}
    for group, code in zip(groups, codes):
        settled[group] = code
    settled_ok = {group: abs(code - math.floor(inputs_lsb[group])) <= IDEAL_TOLERANCE_LSB
                  for group, code in settled.items()}
    verdicts = [bool(serial and done and settled_ok[group] and code == settled[group])
                for group, code, serial, done in zip(groups, codes, serial_ok, done_ok)]
    return groups, verdicts


def wake_time(starts, inputs_lsb, codes, serial_ok, done_ok, supply_final):
    """Time from the final supply to the first conversion from which every one is correct.

    At least MINIMUM_TAIL correct conversions must follow, one input among them twice.
    Returns the time in seconds, 0 when a conversion started before the supply was final is
    already correct, and the verdicts.
    """
    count = len(starts)
    if len(codes) != count:
        raise MeasureError("conversion lists differ in length")
    if count < MINIMUM_TAIL:
        raise MeasureError(f"{count} conversions, at least {MINIMUM_TAIL} are needed")
    groups, verdicts = judge(inputs_lsb, codes, serial_ok, done_ok)

    first = count
    while first > 0 and verdicts[first - 1]:
        first -= 1
    if count - first < MINIMUM_TAIL:
        raise MeasureError(f"only {count - first} correct conversions at the end of the record, "
                           f"at least {MINIMUM_TAIL} are needed")
    tail = groups[first:]
    if len(set(tail)) == len(tail):
        raise MeasureError("no input is converted twice after the wake-up point, "
                           "so the settled codes are not confirmed")
    return max(0.0, starts[first] - supply_final), verdicts


def measure_wake(folder):
    columns = ["time", "v(vin)", "v(vdd)", "v(start)", "v(done)", "v(sout)"]
    columns += [f"v(dout{bit})" for bit in range(measure.BITS)]
    table = measure.read_table(os.path.join(folder, "wake.dat"), columns)
    steps_path = os.path.join(folder, "wake_steps.txt")
    if not os.path.exists(steps_path):
        raise MeasureError(f"{steps_path}: no such file")
    with open(steps_path) as handle:
        text = handle.read().split()
    if len(text) != 1:
        raise MeasureError(f"{steps_path}: expected one conversion count")
    steps = int(measure.number(text[0], steps_path))

    times = table["time"]
    supply = table["v(vdd)"]
    supply_final = supply_final_time(times, supply)
    vdd = supply[-1]
    starts = measure.rising_edges(times, table["v(start)"], 0.5 * vdd)[:steps]
    conversions = measure.decode_conversions(table, steps, vdd)
    inputs = [(vin - measure.V_ZERO) / measure.LSB_V for vin, _, _, _ in conversions]
    codes = [parallel for _, parallel, _, _ in conversions]
    serial_ok = [serial == parallel for _, parallel, serial, _ in conversions]
    done_ok = [done for _, _, _, done in conversions]
    if len(starts) != steps:
        raise MeasureError(f"{len(starts)} start pulses for {steps} conversions")

    # every conversion is printed before the verdict, so a failed record can be read
    print(f"supply_final_us = {supply_final * 1e6:.3f}")
    _, verdicts = judge(inputs, codes, serial_ok, done_ok)
    for start, x, (_, parallel, serial, done), good in zip(starts, inputs, conversions, verdicts):
        print(f"conversion start_us = {start * 1e6:.3f} ideal_lsb = {x:.2f} code = {parallel} "
              f"serial = {serial} done = {int(done)} correct = {int(good)}")
    wake, _ = wake_time(starts, inputs, codes, serial_ok, done_ok, supply_final)
    print(f"t_us = {wake * 1e6:.3f}")


def main(arguments):
    if len(arguments) > 1:
        print("usage: wake_measure.py [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    try:
        measure_wake(folder)
    except MeasureError as error:
        print(f"wake_measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
