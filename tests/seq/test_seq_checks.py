import copy
import importlib.util
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "..", "cases")
sys.path.insert(0, HERE)
import seq_checks as checks  # noqa: E402

spec = importlib.util.spec_from_file_location("seq_run", os.path.join(HERE, "run.py"))
seq_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_run)

CODE = 0xC5  # the recorded conversion, MSB first 1100 0101
VIN = 0.08 + (CODE + 0.5) * 0.0025


# RECORDED CONVERSION AND EDITS
# The case is the sequencer's own trace: reset from time zero, release at 1450 ns, START at
# 1625 ns and one conversion at the centre of code 0xC5, up to the next START. An edit sets one
# output to a value at every sample from one time to another, both in ns and inclusive.

def recorded():
    with open(os.path.join(CASES, "seq_conversion_c5.trace")) as handle:
        return checks.read_trace(handle)


def edited(edits):
    samples = copy.deepcopy(recorded())
    for name, begin, end, value in edits:
        hits = [sample for sample in samples if begin <= sample.time_ns <= end]
        assert hits, f"edit of {name} hits no sample"
        for sample in hits:
            sample.values[name] = value
    return samples


def run(samples, code=CODE):
    rules = checks.Rules()
    conversions = checks.Conversions(lambda vin: code if vin == VIN else 0, filler_vin=0.0)
    conversions.queue.append(VIN)
    for sample in samples:
        rules.step(sample)
        conversions.step(sample)
    return rules, conversions


def test_recorded_conversion_passes():
    samples = recorded()
    rules, conversions = run(samples)
    assert rules.violations == []
    assert conversions.errors == []
    assert rules.samples == len(samples) == 95
    [conversion] = conversions.finished
    assert conversion.dout == CODE
    assert conversion.serial == [1, 1, 0, 0, 0, 1, 0, 1]
    assert (conversion.start_ns, conversion.done_ns, conversion.end_ns) == (1625, 10625, 11625)


@pytest.mark.parametrize("code", [CODE - 1, CODE ^ 0x80, 0xA3, 0x00])
def test_other_codes_fail(code):
    _, conversions = run(recorded(), code=code)
    assert any(error.startswith("10625.0 ns (rise): DOUT 197") for error in conversions.errors)
    assert any("SOUT word [1, 1, 0, 0, 0, 1, 0, 1]" in error for error in conversions.errors)


BUS_FAULTS = {
    "a_b_order_kept": ([("a_on", 3625, 3750, "1"), ("b_on", 3625, 3750, "0"), ("a_smp", 3625, 3625, "1"),
                        ("b_smp", 3625, 3625, "0"), ("a_on", 3875, 4000, "0"), ("b_on", 3875, 4000, "1"),
                        ("b_smp", 3875, 3875, "1"), ("a_smp", 3875, 3875, "0")],
                       "3625.0 ns (rise): bit 2: H->A where H->B was due"),
    "gate_over_falling_edge": ([("b_smp", 2875, 3000, "1")], "3000.0 ns (fall): b_smp closed after a falling edge"),
    "two_gates": ([("h_smp", 2625, 2625, "1")], "2625.0 ns (rise): h_smp and a_smp closed together"),
    "sample_off_bus": ([("a_on", 2625, 2750, "0")], "a_smp closed with a_on open"),
    "input_and_reference": ([("ref_on", 2125, 2250, "1")], "2125.0 ns (rise): in_on and ref_on on the bus together"),
    "bus_at_falling_edge": ([("ped_on", 2500, 2500, "0")], "2500.0 ns (fall): ped_on moved at a falling edge"),
    "bus_under_gate": ([("h_smp", 2500, 2500, "1")], "2625.0 ns (rise): ped_on moved while h_smp was closed"),
    "comparator_in_p4": ([("cmp_on", 3375, 3375, "1")], "3375.0 ns (rise): comparator on the bus with h_on, h_smp"),
    "comparator_released_off_bus": ([("cmp_rst", 2625, 2750, "0")], "2625.0 ns (rise): comparator released off the bus"),
    "strobe_at_rising_edge": ([("cmp_strobe", 3125, 3125, "1")], "3125.0 ns (rise): cmp_strobe changed at a rising edge"),
    "strobe_two_clocks": ([("cmp_strobe", 3500, 3500, "1")], "3500.0 ns (fall): cmp_strobe high for more than one clock"),
    "holder_parked": ([("h_on", 2500, 2500, "0")], "2500.0 ns (fall): H parked while its residue is still to be read"),
    "switch_closed_in_reset": ([("a_on", 0, 250, "1")], "0.0 ns (start): in reset with a_on closed"),
    "comparator_released_in_reset": ([("cmp_rst", 500, 500, "0")], "500.0 ns (fall): in reset with the comparator"),
    "unknown_output": ([("sout", 5000, 5000, "x")], "5000.0 ns (fall): not 0 or 1: sout=x"),
    "floating_output": ([("dout", 0, 0, "zzzzzzzz")], "0.0 ns (start): not 0 or 1: dout=zzzzzzzz"),
    "change_at_release": ([("ref_on", 1450, 1450, "1")], "1450.0 ns (release): ref_on changed without a clock edge"),
}


@pytest.mark.parametrize("name", sorted(BUS_FAULTS))
def test_bus_faults_are_flagged(name):
    edits, message = BUS_FAULTS[name]
    rules, _ = run(edited(edits))
    assert any(message in violation for violation in rules.violations), rules.violations[:5]


RESULT_FAULTS = {
    "done_one_clock_late": ([("done", 10625, 10750, "0"), ("done", 10875, 11000, "1")],
                            "10625.0 ns (rise): DONE low in cycle 9 P1"),
    "start_missing": ([("start", 1625, 1750, "0")], "2125.0 ns (rise): SAMPLE high while stopped"),
    "start_again": ([("start", 5625, 5750, "1")], "5625.0 ns (rise): START in cycle 4 P1"),
    "sample_in_p4": ([("sample", 2125, 2250, "0"), ("sample", 2375, 2500, "1")], "SAMPLE low in cycle 0 P3"),
    "serial_bit_flipped": ([("sout", 5375, 6250, "1")], "SOUT word [1, 1, 1, 0, 0, 1, 0, 1]"),
    "serial_glitch": ([("sout", 4000, 4000, "0")], "4000.0 ns (fall): SOUT changed while it carries bit 1"),
    "serial_late": ([("sout", 3375, 3375, "0")], "SOUT changed while it carries bit 1"),
    "dout_wrong": ([("dout", 10625, 11625, "11000100")], "10625.0 ns (rise): DOUT 196"),
    "dout_early": ([("dout", 9625, 11625, "11000101")], "9625.0 ns (rise): DOUT changed outside cycle 9 P1"),
    "result_at_falling_edge": ([("done", 10500, 10500, "1")], "10500.0 ns (fall): done changed without a rising edge"),
}


@pytest.mark.parametrize("name", sorted(RESULT_FAULTS))
def test_result_faults_are_flagged(name):
    edits, message = RESULT_FAULTS[name]
    _, conversions = run(edited(edits))
    assert any(message in error for error in conversions.errors), conversions.errors[:5]


def test_reset_aborts_the_conversion():
    samples = [sample for sample in recorded() if sample.time_ns <= 5000]
    samples[-1] = checks.Sample(5060, "reset", 0, {name: "0" for name in checks.OUTPUTS})
    samples[-1].values["cmp_rst"] = "1"
    samples[-1].values["dout"] = "00000000"
    rules, conversions = run(samples)
    assert rules.violations == [] and conversions.errors == []
    assert conversions.finished == [] and [conversion.vin for conversion in conversions.aborted] == [VIN]
    assert conversions.current is None and rules.position is None


# GARBLED INPUT

def trace_lines():
    with open(os.path.join(CASES, "seq_conversion_c5.trace")) as handle:
        return handle.read().splitlines()


@pytest.mark.parametrize("damage", ["short_line", "bad_time", "bad_edge", "bad_reset", "no_header", "empty"])
def test_garbled_trace_fails(damage):
    lines = trace_lines()
    if damage == "short_line":
        lines[20] = " ".join(lines[20].split()[:-1])
    elif damage == "bad_time":
        lines[20] = "t" + lines[20]
    elif damage == "bad_edge":
        lines[20] = lines[20].replace(" rise ", " edge ").replace(" fall ", " edge ")
    elif damage == "bad_reset":
        fields = lines[20].split()
        fields[2] = "x"
        lines[20] = " ".join(fields)
    elif damage == "no_header":
        lines = lines[1:]
    else:
        lines = []
    with pytest.raises(checks.CheckError):
        checks.read_trace(lines)


def test_missing_output_fails():
    values = {name: "0" for name in checks.OUTPUTS if name != "b_smp"}
    with pytest.raises(checks.CheckError, match="b_smp"):
        checks.Sample(0, "rise", 1, values)


# RESULTS FILES OF THE BENCH

EXPECTED = seq_run.TESTS["seq_bench"]


def results(name):
    return os.path.join(CASES, f"seq_results_{name}.xml")


def test_results_counted():
    assert seq_run.read_results(results("pass"), EXPECTED) == []
    assert seq_run.read_results(results("two_failed"), EXPECTED) == ["conversions_ideal", "enable_stop_and_resume"]
    assert seq_run.read_results(results("skipped"), EXPECTED) == ["conversions_nonideal"]


@pytest.mark.parametrize("name", ["missing", "truncated", "absent"])
def test_unusable_results_fail(name):
    with pytest.raises(seq_run.BenchError):
        seq_run.read_results(results(name), EXPECTED)


def test_unexpected_test_fails():
    with pytest.raises(seq_run.BenchError, match="unexpected"):
        seq_run.read_results(results("pass"), EXPECTED[:2])
