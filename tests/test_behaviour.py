import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import behaviour  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
EDGE_US = 0.002


# RECORDS AND EDITS
# A case is a known good record of a bench, optionally with edit files. Each edit line sets one
# column to a level from one time to another (in us), with 2 ns edges either side.

def load(bench):
    with open(os.path.join(CASES, f"behaviour_{bench}.dat")) as handle:
        lines = [line.split() for line in handle if line.strip()]
    return lines[0], [[float(field) for field in fields] for fields in lines[1:]]


def level_at(rows, column, when):
    times = [row[0] for row in rows]
    return measure.value_at(times, [row[column] for row in rows], when)


def add_row(rows, when):
    if when < rows[0][0] or when > rows[-1][0] or any(row[0] == when for row in rows):
        return
    row = [when] + [level_at(rows, column, when) for column in range(1, len(rows[0]))]
    rows.append(row)
    rows.sort(key=lambda item: item[0])


def apply_edit(header, rows, name):
    with open(os.path.join(CASES, f"behaviour_{name}.edit")) as handle:
        for line in handle:
            if not line.strip():
                continue
            column_name, begin_us, end_us, level = line.split()
            column = header.index(column_name)
            begin, end = float(begin_us) * 1e-6, float(end_us) * 1e-6
            for when in (begin - EDGE_US * 1e-6, begin, end, end + EDGE_US * 1e-6):
                add_row(rows, when)
            for row in rows:
                if begin <= row[0] <= end:
                    row[column] = float(level)


def prepare(folder, bench, edits=(), stop_us=None):
    header, rows = load(bench)
    for name in edits:
        apply_edit(header, rows, name)
    if stop_us is not None:
        rows = [row for row in rows if row[0] <= stop_us * 1e-6]
    with open(os.path.join(folder, f"{bench}.dat"), "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    shutil.copy(os.path.join(CASES, f"behaviour_{bench}_steps.txt"), os.path.join(folder, f"{bench}_steps.txt"))


def figures(capsys):
    result = {}
    for line in capsys.readouterr().out.splitlines():
        name, separator, value = line.partition(" = ")
        if separator and " " not in name:
            result[name] = float(value)
    return result


def run(tmp_path, capsys, bench, edits=()):
    prepare(str(tmp_path), bench, edits)
    assert behaviour.main([bench, str(tmp_path)]) == 0
    return figures(capsys)


# OVERRANGE

def test_overrange_known_good(tmp_path, capsys):
    result = run(tmp_path, capsys, "overrange")
    assert result["bad_conversions"] == 0
    assert result["shift_after_overrange"] == 0


def test_overrange_trace_within_one_lsb_is_caught(tmp_path, capsys):
    result = run(tmp_path, capsys, "overrange", ["overrange_mid_plus_one"])
    assert result["bad_conversions"] == 1
    assert result["shift_after_overrange"] == 1


def test_overrange_top_code_must_be_exact(tmp_path, capsys):
    result = run(tmp_path, capsys, "overrange", ["overrange_top_254"])
    assert result["bad_conversions"] == 1
    assert result["shift_after_overrange"] == 0


@pytest.mark.parametrize("edits", [
    ["overrange_mid_plus_one", "overrange_low_minus_two"],
    ["overrange_mid_plus_two", "overrange_low_minus_one"],
])
def test_overrange_largest_shift_in_either_order(tmp_path, capsys, edits):
    result = run(tmp_path, capsys, "overrange", edits)
    assert result["shift_after_overrange"] == 2
    assert result["bad_conversions"] == 2


def test_overrange_needs_a_reference(tmp_path):
    prepare(str(tmp_path), "overrange", stop_us=50)
    with open(tmp_path / "overrange_steps.txt", "w") as handle:
        handle.write("5\n")
    with pytest.raises(measure.MeasureError, match="never converted after an in-range one"):
        behaviour.measure_overrange(str(tmp_path))


# ABORT

def test_abort_known_good(tmp_path, capsys):
    result = run(tmp_path, capsys, "abort")
    assert result["open_violations"] == 0
    assert result["aborted_done_pulses"] == 0
    assert result["changed_codes"] == 0
    assert result["bad_conversions"] == 0
    assert result["abort_phase"] == pytest.approx(18.24, abs=0.01)


def test_abort_closed_switch_is_caught(tmp_path, capsys):
    result = run(tmp_path, capsys, "abort", ["abort_switch_closed"])
    assert result["open_violations"] == 1
    assert result["bad_conversions"] == 0


def test_abort_done_pulse_is_caught(tmp_path, capsys):
    result = run(tmp_path, capsys, "abort", ["abort_done_pulse"])
    assert result["aborted_done_pulses"] == 1
    assert result["bad_conversions"] == 0


def test_abort_wrong_code_after_release_is_caught(tmp_path, capsys):
    result = run(tmp_path, capsys, "abort", ["abort_wrong_code"])
    assert result["bad_conversions"] == 1
    assert result["changed_codes"] == 1
    assert result["open_violations"] == 0


def test_abort_record_ending_early_fails(tmp_path):
    prepare(str(tmp_path), "abort", stop_us=24)
    assert behaviour.main(["abort", str(tmp_path)]) == 1


# ENABLE

def test_enable_known_good(tmp_path, capsys):
    result = run(tmp_path, capsys, "enable")
    assert result["park_violations"] == 0
    assert result["extra_conversions"] == 0
    assert result["changed_codes"] == 0
    assert result["bad_conversions"] == 0
    assert result["resume_periods"] == pytest.approx(0.76, abs=0.01)


def test_enable_extra_conversion_is_caught(tmp_path, capsys):
    result = run(tmp_path, capsys, "enable", ["enable_extra_start"])
    assert result["extra_conversions"] == 1
    assert result["bad_conversions"] == 0


def test_enable_closed_switch_while_parked_is_caught(tmp_path, capsys):
    result = run(tmp_path, capsys, "enable", ["enable_switch_closed"])
    assert result["park_violations"] == 1
    assert result["extra_conversions"] == 0


def test_enable_running_conversion_without_done_is_caught(tmp_path, capsys):
    result = run(tmp_path, capsys, "enable", ["enable_no_done"])
    assert result["bad_conversions"] == 1
    assert result["changed_codes"] == 0


def test_enable_wrong_code_after_resume_is_caught(tmp_path, capsys):
    result = run(tmp_path, capsys, "enable", ["enable_wrong_code"])
    assert result["bad_conversions"] == 1
    assert result["changed_codes"] == 1
    assert result["park_violations"] == 0


def test_enable_record_ending_early_fails(tmp_path):
    prepare(str(tmp_path), "enable", stop_us=30)
    assert behaviour.main(["enable", str(tmp_path)]) == 1


# MISSING AND GARBLED FILES

@pytest.mark.parametrize("bench", ["overrange", "abort", "enable"])
def test_missing_record_fails(tmp_path, bench):
    assert behaviour.main([bench, str(tmp_path)]) == 1


@pytest.mark.parametrize("bench", ["overrange", "abort", "enable"])
def test_missing_count_fails(tmp_path, bench):
    prepare(str(tmp_path), bench)
    os.remove(tmp_path / f"{bench}_steps.txt")
    assert behaviour.main([bench, str(tmp_path)]) == 1


@pytest.mark.parametrize("bench", ["overrange", "abort", "enable"])
def test_garbled_record_fails(tmp_path, bench):
    shutil.copy(os.path.join(CASES, "behaviour_garbled.dat"), tmp_path / f"{bench}.dat")
    shutil.copy(os.path.join(CASES, f"behaviour_{bench}_steps.txt"), tmp_path / f"{bench}_steps.txt")
    assert behaviour.main([bench, str(tmp_path)]) == 1


def test_unknown_bench_is_refused():
    assert behaviour.main(["staircase"]) == 2
