import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import wake_measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = measure.PERIOD
VDD = 1.8
T_FIRST = 375e-9
T_RAMP = 5e-6
MID = 128.5
HIGH = 224.5


# SYNTHETIC WAKE-UP RECORDS

def wake_record(codes, inputs_lsb, serial_codes=None, ramp=T_RAMP):
    """An ngspice-like record of back-to-back conversions from a supply ramp, 25 ns a row."""
    serial_codes = serial_codes or codes
    vins = [0.08 + x * 2.5e-3 for x in inputs_lsb]
    columns = ["time", "v(vin)", "v(vdd)", "v(start)", "v(done)", "v(sout)"]
    columns += [f"v(dout{bit})" for bit in range(8)]
    stop = T_FIRST + len(codes) * 40 * PERIOD - 0.5e-6
    rows = []
    for index in range(int(stop / 25e-9) + 1):
        time = index * 25e-9
        supply = VDD * min(1.0, time / ramp)
        k = max(0, min(len(codes) - 1, int((time - T_FIRST) // (40 * PERIOD))))
        local = time - T_FIRST - k * 40 * PERIOD
        start = 0 <= local < PERIOD and time >= T_FIRST
        done = 36 * PERIOD <= local < 37 * PERIOD
        word = codes[k] if local >= 36 * PERIOD else (codes[k - 1] if k else 0)
        bit_index = int((local - 7 * PERIOD) // (4 * PERIOD))
        serial = 0
        if 0 <= bit_index < 8 and local >= 7 * PERIOD:
            serial = (serial_codes[k] >> (7 - bit_index)) & 1
        rows.append([time, vins[k], supply, VDD * start, VDD * done, VDD * serial]
                    + [VDD * ((word >> bit) & 1) for bit in range(8)])
    return columns, rows


def write_record(folder, columns, rows, steps):
    with open(os.path.join(folder, "wake.dat"), "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    with open(os.path.join(folder, "wake_steps.txt"), "w") as handle:
        handle.write(f"{steps}\n")


def alternating(count):
    return [MID if k % 2 == 0 else HIGH for k in range(count)]


def figures(capsys):
    result = {}
    for line in capsys.readouterr().out.splitlines():
        if line.startswith("conversion"):
            continue
        name, _, value = line.partition(" = ")
        result[name] = float(value)
    return result


def run(tmp_path, capsys, codes, **options):
    columns, rows = wake_record(codes, alternating(len(codes)), **options)
    write_record(tmp_path, columns, rows, len(codes))
    wake_measure.measure_wake(str(tmp_path))
    return figures(capsys)


# WAKE-UP TIME

def test_first_conversion_wrong_gives_the_second_start(tmp_path, capsys):
    result = run(tmp_path, capsys, [0, 224, 128, 224, 128])
    assert result["supply_final_us"] == pytest.approx(5.0, abs=0.03)
    assert result["t_us"] == pytest.approx(10.375 - 5.0, abs=0.03)


def test_two_wrong_conversions_give_the_third_start(tmp_path, capsys):
    result = run(tmp_path, capsys, [0, 255, 128, 224, 128])
    assert result["t_us"] == pytest.approx(20.375 - 5.0, abs=0.03)


def test_late_wrong_conversion_moves_the_point_past_it(tmp_path, capsys):
    early = run(tmp_path, capsys, [0, 224, 128, 224, 128, 224])
    late = run(tmp_path, capsys, [128, 224, 127, 224, 128, 224])
    assert early["t_us"] == pytest.approx(5.375, abs=0.03)
    assert late["t_us"] == pytest.approx(25.375, abs=0.03)


def test_every_conversion_right_counts_as_zero(tmp_path, capsys):
    result = run(tmp_path, capsys, [128, 224, 128, 224, 128])
    assert result["t_us"] == 0.0


def test_slower_ramp_shortens_the_time(tmp_path, capsys):
    result = run(tmp_path, capsys, [0, 224, 128, 224, 128], ramp=8e-6)
    assert result["supply_final_us"] == pytest.approx(8.0, abs=0.03)
    assert result["t_us"] == pytest.approx(10.375 - 8.0, abs=0.03)


def test_wrong_serial_word_is_a_wrong_conversion(tmp_path, capsys):
    result = run(tmp_path, capsys, [128, 224, 128, 224, 128],
                 serial_codes=[128, 225, 128, 224, 128])
    assert result["t_us"] == pytest.approx(20.375 - 5.0, abs=0.03)


def test_settled_code_off_the_ideal_fails(tmp_path, capsys):
    with pytest.raises(measure.MeasureError, match="correct conversions"):
        run(tmp_path, capsys, [128, 226, 128, 226, 128])


def test_record_that_ends_unsettled_fails(tmp_path, capsys):
    with pytest.raises(measure.MeasureError, match="twice"):
        run(tmp_path, capsys, [0, 0, 0, 224, 128])


def test_wake_time_on_lists_in_seconds():
    starts = [T_FIRST + k * 10e-6 for k in range(4)]
    inputs = alternating(4)
    codes = [3, 224, 128, 224]
    wake, verdicts = wake_measure.wake_time(starts, inputs, codes, [True] * 4, [True] * 4, 5e-6)
    assert verdicts == [False, True, True, True]
    assert wake == pytest.approx(starts[1] - 5e-6)


def test_missing_done_pulse_is_wrong():
    starts = [T_FIRST + k * 10e-6 for k in range(5)]
    codes = [128, 224, 128, 224, 128]
    wake, verdicts = wake_measure.wake_time(starts, alternating(5), codes, [True] * 5,
                                            [True, False, True, True, True], 5e-6)
    assert verdicts == [True, False, True, True, True]
    assert wake == pytest.approx(starts[2] - 5e-6)


def test_supply_final_time_of_a_ramp():
    times = [k * 0.1e-6 for k in range(101)]
    supply = [VDD * min(1.0, t / 4e-6) for t in times]
    assert wake_measure.supply_final_time(times, supply) == pytest.approx(4e-6, abs=0.11e-6)


# BROKEN INPUTS

def test_missing_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        wake_measure.measure_wake(str(tmp_path))


def test_missing_step_count_fails(tmp_path):
    columns, rows = wake_record([0, 224, 128, 224, 128], alternating(5))
    write_record(tmp_path, columns, rows, 5)
    os.remove(tmp_path / "wake_steps.txt")
    with pytest.raises(measure.MeasureError, match="no such file"):
        wake_measure.measure_wake(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "wake_garbled.dat"), tmp_path / "wake.dat")
    (tmp_path / "wake_steps.txt").write_text("5\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        wake_measure.measure_wake(str(tmp_path))


def test_truncated_record_fails(tmp_path):
    columns, rows = wake_record([0, 224, 128, 224, 128], alternating(5))
    write_record(tmp_path, columns, rows[: len(rows) // 2], 5)
    with pytest.raises(measure.MeasureError):
        wake_measure.measure_wake(str(tmp_path))


def test_main_exits_non_zero_on_a_missing_record(tmp_path):
    assert wake_measure.main([str(tmp_path)]) == 1
