#!/usr/bin/env python3
"""Overrange recovery, abort by reset and enable of adc8, from whole-converter records."""

import math
import os
import sys

import measure
from measure import BITS, LSB_V, PERIOD, V_ZERO, MeasureError

CONVERSION = 40 * PERIOD
TOP_CODE = (1 << BITS) - 1
IDEAL_TOLERANCE_LSB = 1
SAME_INPUT_LSB = 0.25  # inputs closer than this are one input
SETTLE = 10e-9  # bridge delay and 2 ns edge after RST_N or a clock edge
LOW_SHARE = 0.1  # an open control is below this share of VDD
HIGH_SHARE = 0.9  # and the comparator's reset above this one
MINIMUM_PARKED = 4 * PERIOD  # a shorter parked window cannot show an extra conversion
WORD_COLUMNS = ["time", "v(vin)", "v(vdd)", "v(start)", "v(done)", "v(sout)"]
WORD_COLUMNS += [f"v(dout{bit})" for bit in range(BITS)]

# SWITCH CONTROLS
# Sequencer outputs after the bridges, with the level that opens each switch.
CONTROLS = {
    "in_on": 0, "ref_on": 0, "ped_on": 0,
    "h_on": 0, "a_on": 0, "b_on": 0,
    "h_smp": 0, "a_smp": 0, "b_smp": 0,
    "cmp_on": 0, "cmp_strobe": 0, "cmp_rst": 1,
}
CONTROL_COLUMNS = [f"v(xdut.{name})" for name in CONTROLS]


# RECORDS

def read_record(folder, name, extra_columns=()):
    """The bench's table, its conversion count and VDD."""
    table = measure.read_table(os.path.join(folder, f"{name}.dat"), WORD_COLUMNS + list(extra_columns))
    steps_path = os.path.join(folder, f"{name}_steps.txt")
    if not os.path.exists(steps_path):
        raise MeasureError(f"{steps_path}: no such file")
    with open(steps_path) as handle:
        text = handle.read().split()
    if len(text) != 1:
        raise MeasureError(f"{steps_path}: expected one conversion count")
    steps = measure.number(text[0], steps_path)
    if steps != int(steps) or steps < 1:
        raise MeasureError(f"{steps_path}: '{text[0]}' is not a conversion count")
    vdd = max(table["v(vdd)"])
    if vdd <= 0:
        raise MeasureError(f"{name}.dat: no supply")
    return table, int(steps), vdd


def falling_edges(times, values, threshold):
    return measure.rising_edges(times, [-value for value in values], -threshold)


def low_intervals(times, values, threshold):
    """(fall, rise) of every stretch where the signal is low; a record must not end low."""
    falls = falling_edges(times, values, threshold)
    rises = measure.rising_edges(times, values, threshold)
    intervals = []
    for fall in falls:
        later = [rise for rise in rises if rise > fall]
        if not later:
            raise MeasureError(f"the signal falls at {fall * 1e6:.3f} us and never rises again")
        intervals.append((fall, later[0]))
    return intervals


def record_end(table):
    return table["time"][-1]


# CONVERSIONS

class Conversion:
    def __init__(self, start, vin, code, serial, done_ok):
        self.start = start
        self.vin = vin
        self.code = code
        self.serial = serial
        self.done_ok = done_ok
        self.input_lsb = (vin - V_ZERO) / LSB_V
        self.ideal = min(max(math.floor(self.input_lsb), 0), TOP_CODE)
        self.in_range = 0 <= self.input_lsb < TOP_CODE + 1

    def correct(self):
        """Right serial word and done pulse, and a code at the ideal one (out of range: exactly)."""
        tolerance = IDEAL_TOLERANCE_LSB if self.in_range else 0
        return self.serial == self.code and self.done_ok and abs(self.code - self.ideal) <= tolerance

    def line(self, note):
        return (f"conversion start_us = {self.start * 1e6:.3f} vin_mv = {self.vin * 1e3:.3f} "
                f"ideal = {self.ideal} code = {self.code} serial = {self.serial} "
                f"done = {int(self.done_ok)} {note}")


def conversions(table, vdd):
    """Every conversion whose START is in the record, decoded as the staircase is."""
    starts = measure.rising_edges(table["time"], table["v(start)"], 0.5 * vdd)
    if not starts:
        raise MeasureError("no start pulse in the record")
    decoded = measure.decode_conversions(table, len(starts), vdd)
    return [Conversion(start, *fields) for start, fields in zip(starts, decoded)]


def same_input(first, second):
    return abs(first.input_lsb - second.input_lsb) < SAME_INPUT_LSB


def differs_from_reference(subject, references):
    """True when a reference conversion of the same input gave another code."""
    return any(same_input(subject, reference) and reference.code != subject.code for reference in references)


def has_reference(subject, references):
    return any(same_input(subject, reference) for reference in references)


def expected_by(start, count):
    """Time by which the record must reach to hold count conversions from start, words included."""
    return start + (count - 1) * CONVERSION + 36.5 * PERIOD


# SWITCH STATES

def control_closed(table, name, when, vdd):
    level = measure.value_at(table["time"], table[f"v(xdut.{name})"], when)
    return level < 0.5 * vdd if CONTROLS[name] else level > 0.5 * vdd


def open_violations(table, begin, end, vdd):
    """Controls that leave their open level anywhere in [begin, end], ends included."""
    if end <= begin:
        raise MeasureError(f"an empty window from {begin * 1e6:.3f} to {end * 1e6:.3f} us")
    times = table["time"]
    inside = [index for index, time in enumerate(times) if begin < time < end]
    violations = []
    for name, open_level in CONTROLS.items():
        values = table[f"v(xdut.{name})"]
        levels = [values[index] for index in inside]
        levels += [measure.value_at(times, values, begin), measure.value_at(times, values, end)]
        if open_level:
            wrong = any(level < HIGH_SHARE * vdd for level in levels)
        else:
            wrong = any(level > LOW_SHARE * vdd for level in levels)
        if wrong:
            violations.append(name)
    return violations


def running_at(found, when):
    """The conversion whose bit cycles are under way at the given time, if any."""
    for conversion in found:
        if conversion.start + 4 * PERIOD <= when < conversion.start + 36 * PERIOD:
            return conversion
    return None


# OVERRANGE

def measure_overrange(folder):
    table, steps, vdd = read_record(folder, "overrange")
    found = conversions(table, vdd)
    if len(found) < steps:
        raise MeasureError(f"{len(found)} start pulses for {steps} conversions")
    found = found[:steps]

    if not any(conversion.input_lsb < 0 for conversion in found):
        raise MeasureError("no conversion below the input range")
    if not any(conversion.input_lsb >= TOP_CODE + 1 for conversion in found):
        raise MeasureError("no conversion above the input range")

    # references follow an in-range conversion, subjects follow an overrange
    references = [current for previous, current in zip(found, found[1:])
                  if previous.in_range and current.in_range]
    subjects = [current for previous, current in zip(found, found[1:])
                if not previous.in_range and current.in_range]
    if not subjects:
        raise MeasureError("no in-range conversion follows an overrange")
    for subject in subjects:
        if not has_reference(subject, references):
            raise MeasureError(f"the input {subject.vin * 1e3:.3f} mV is never converted after an in-range one")

    bad = 0
    shift = 0
    for previous, current in zip([None] + found, found):
        note = "after reset" if previous is None else ("after in range" if previous.in_range else "after overrange")
        wrong = not current.correct()
        if current in subjects:
            codes = [reference.code for reference in references if same_input(current, reference)]
            shift = max(shift, max(abs(current.code - code) for code in codes))
            wrong = wrong or differs_from_reference(current, references)
        bad += wrong
        print(current.line(note))
    print(f"shift_after_overrange = {shift}")
    print(f"bad_conversions = {bad}")


# ABORT

def measure_abort(folder):
    table, steps, vdd = read_record(folder, "abort", ["v(rst_n)"] + CONTROL_COLUMNS)
    found = conversions(table, vdd)
    times = table["time"]

    # the abort is the reset that falls while a conversion runs
    resets = low_intervals(times, table["v(rst_n)"], 0.5 * vdd)
    aborts = [(fall, rise) for fall, rise in resets if fall > found[0].start]
    if len(aborts) != 1:
        raise MeasureError(f"{len(aborts)} resets after the first conversion starts, expected one")
    fall, rise = aborts[0]
    aborted = running_at(found, fall)
    if aborted is None:
        raise MeasureError(f"the reset at {fall * 1e6:.3f} us falls outside the bit cycles of a conversion")
    if not any(control_closed(table, name, fall - 1e-9, vdd) for name in CONTROLS):
        raise MeasureError("no switch is closed as the reset falls, so nothing is aborted")

    violations = open_violations(table, fall + SETTLE, rise, vdd)

    # every done pulse after the abort belongs to a later conversion
    later = [conversion for conversion in found if conversion.start > rise]
    dones = measure.rising_edges(times, table["v(done)"], 0.5 * vdd)
    stray_dones = sum(1 for edge in dones if edge > aborted.start and not any(
        abs(edge - (conversion.start + 36 * PERIOD)) < 0.25 * PERIOD for conversion in later))

    # conversions after the release
    before = [conversion for conversion in found if conversion.start < fall]
    expected_after = steps - len(before)
    if expected_after < 1:
        raise MeasureError(f"{steps} conversions leave none after the release")
    if record_end(table) < expected_by(rise + PERIOD, expected_after):
        raise MeasureError("the record ends before the conversions after the release")
    bad = max(0, expected_after - len(later))
    changed = 0
    references = [conversion for conversion in before if conversion is not aborted]
    for conversion in found:
        if conversion is aborted:
            print(conversion.line("aborted"))
            continue
        wrong = not conversion.correct()
        if conversion in later and differs_from_reference(conversion, references):
            changed += 1
            wrong = True
        bad += wrong
        print(conversion.line("after abort" if conversion in later else "before abort"))

    print(f"abort_us = {fall * 1e6:.4f}")
    print(f"abort_phase = {(fall - aborted.start) / PERIOD:.2f}")
    if later:
        print(f"restart_periods = {(later[0].start - rise) / PERIOD:.2f}")
    print(f"open_violations = {len(violations)}")
    if violations:
        print(f"controls not open: {' '.join(violations)}")
    print(f"aborted_done_pulses = {stray_dones}")
    print(f"changed_codes = {changed}")
    print(f"bad_conversions = {bad}")


# ENABLE

def measure_enable(folder):
    table, steps, vdd = read_record(folder, "enable", ["v(en)"] + CONTROL_COLUMNS)
    found = conversions(table, vdd)

    lows = low_intervals(table["time"], table["v(en)"], 0.5 * vdd)
    if len(lows) != 1:
        raise MeasureError(f"EN goes low {len(lows)} times, expected once")
    fall, rise = lows[0]
    running = [conversion for conversion in found
               if conversion.start < fall < conversion.start + CONVERSION - SETTLE]
    if len(running) != 1:
        raise MeasureError(f"EN falls at {fall * 1e6:.3f} us outside a conversion")
    last = running[0]

    # parked from the end of the running conversion until EN rises
    parked_from = last.start + CONVERSION + SETTLE
    if rise - parked_from < MINIMUM_PARKED:
        raise MeasureError("EN rises too soon after the running conversion ends to show it parked")
    violations = open_violations(table, parked_from, rise, vdd)
    extra = [conversion for conversion in found if last.start < conversion.start < rise]

    # conversions after EN rises
    resumed = [conversion for conversion in found if conversion.start > rise]
    before = [conversion for conversion in found if conversion.start <= last.start]
    expected_after = steps - len(before)
    if expected_after < 1:
        raise MeasureError(f"{steps} conversions leave none after EN rises")
    if record_end(table) < expected_by(rise + PERIOD, expected_after):
        raise MeasureError("the record ends before the conversions after EN rises")
    bad = max(0, expected_after - len(resumed))
    changed = 0
    for conversion in found:
        if conversion in extra:
            print(conversion.line("while EN is low"))
            continue
        wrong = not conversion.correct()
        if conversion in resumed and differs_from_reference(conversion, before):
            changed += 1
            wrong = True
        bad += wrong
        note = "EN falls" if conversion is last else ("resumed" if conversion in resumed else "before")
        print(conversion.line(note))

    print(f"en_low_us = {fall * 1e6:.4f}")
    if resumed:
        print(f"resume_periods = {(resumed[0].start - rise) / PERIOD:.2f}")
    print(f"park_violations = {len(violations)}")
    if violations:
        print(f"controls not open: {' '.join(violations)}")
    print(f"extra_conversions = {len(extra)}")
    print(f"changed_codes = {changed}")
    print(f"bad_conversions = {bad}")


# COMMAND LINE

BENCHES = {"overrange": measure_overrange, "abort": measure_abort, "enable": measure_enable}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: behaviour.py {'|'.join(BENCHES)} [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"behaviour.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
