import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = measure.PERIOD
FAST_PERIOD = 125e-9
VDD = 1.8


# SYNTHETIC CONVERTER RECORDS

def conversion_record(codes, vins, serial_codes=None, skip_done=(), swap_edge=False, period=PERIOD,
                      input_after_sample=0.0):
    """An ngspice-like record of back-to-back conversions, ten rows a clock period.

    input_after_sample moves VIN by that many volts from cycle 0 P4 to the end of the
    conversion, which only a measurement that reads VIN at the sample instant ignores.
    """
    serial_codes = serial_codes or codes
    t0 = 375e-9
    stop = t0 + len(codes) * 40 * period + 2 * period
    columns = ["time", "v(vin)", "v(vdd)", "v(start)", "v(done)", "v(sout)"]
    columns += [f"v(dout{bit})" for bit in range(8)]
    rows = []
    row_time = period / 10
    steps = int(stop / row_time)
    for index in range(steps):
        time = index * row_time
        k = max(0, min(len(codes) - 1, int((time - t0) // (40 * period))))
        local = time - t0 - k * 40 * period
        start = 0 <= local < period and time >= t0
        done = 36 * period <= local < 37 * period and k not in skip_done
        word = codes[k] if local >= 36 * period else (codes[k - 1] if k else 0)
        bit_index = int((local - 7 * period) // (4 * period))
        serial = 0
        if 0 <= bit_index < 8 and local >= 7 * period:
            serial = (serial_codes[k] >> (7 - bit_index)) & 1
        vin = vins[k] + (input_after_sample if local >= 3 * period else 0.0)
        rows.append([time, vin, VDD, VDD * start, VDD * done, VDD * serial]
                    + [VDD * ((word >> bit) & 1) for bit in range(8)])
        if swap_edge:
            rows[-1][3] = VDD - rows[-1][3]
    return columns, rows


def write_record(folder, columns, rows, steps, period=PERIOD):
    with open(os.path.join(folder, "conv.dat"), "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    with open(os.path.join(folder, "conv_steps.txt"), "w") as handle:
        handle.write(f"{steps} {period:.6g}\n")


def ideal_staircase():
    centres = [21.5 + 29 * k for k in range(8)]
    vins = [0.08 + centre * 2.5e-3 for centre in centres]
    codes = [math.floor(centre) for centre in centres]
    return codes, vins


def figures(capsys):
    output = capsys.readouterr().out
    result = {}
    for line in output.splitlines():
        if line.startswith("step"):
            continue
        name, _, value = line.partition(" = ")
        result[name] = float(value)
    return result


# STAIRCASE

def test_ideal_staircase_has_no_bad_code(tmp_path, capsys):
    codes, vins = ideal_staircase()
    columns, rows = conversion_record(codes, vins)
    write_record(tmp_path, columns, rows, 8)
    measure.measure_conv(str(tmp_path))
    result = figures(capsys)
    assert result["bad_codes"] == 0
    assert result["max_err_lsb"] < 0.6
    assert result["fit_slope"] == pytest.approx(1.0, abs=0.01)


def test_one_code_two_off_is_one_bad_step(tmp_path, capsys):
    codes, vins = ideal_staircase()
    codes[3] += 2
    columns, rows = conversion_record(codes, vins)
    write_record(tmp_path, columns, rows, 8)
    measure.measure_conv(str(tmp_path))
    result = figures(capsys)
    assert result["bad_codes"] == 1
    assert 1.5 < result["max_err_lsb"] < 2.2


def test_low_bits_stuck_are_caught(tmp_path, capsys):
    codes, vins = ideal_staircase()
    stuck = [code & 0xF0 for code in codes]
    columns, rows = conversion_record(stuck, vins)
    write_record(tmp_path, columns, rows, 8)
    measure.measure_conv(str(tmp_path))
    assert figures(capsys)["bad_codes"] > 0


def test_halved_codes_fail_the_slope(tmp_path, capsys):
    codes, vins = ideal_staircase()
    columns, rows = conversion_record([code // 2 for code in codes], vins)
    write_record(tmp_path, columns, rows, 8)
    measure.measure_conv(str(tmp_path))
    assert figures(capsys)["bad_codes"] == 8


def test_wrong_serial_word_is_bad(tmp_path, capsys):
    codes, vins = ideal_staircase()
    serial = list(codes)
    serial[5] ^= 0x01
    columns, rows = conversion_record(codes, vins, serial_codes=serial)
    write_record(tmp_path, columns, rows, 8)
    measure.measure_conv(str(tmp_path))
    assert figures(capsys)["bad_codes"] == 1


def test_missing_done_pulse_is_bad(tmp_path, capsys):
    codes, vins = ideal_staircase()
    columns, rows = conversion_record(codes, vins, skip_done=(2, 6))
    write_record(tmp_path, columns, rows, 8)
    measure.measure_conv(str(tmp_path))
    assert figures(capsys)["bad_codes"] == 2


def test_inverted_start_pulse_is_not_a_pass(tmp_path, capsys):
    codes, vins = ideal_staircase()
    columns, rows = conversion_record(codes, vins, swap_edge=True)
    write_record(tmp_path, columns, rows, 8)
    try:
        measure.measure_conv(str(tmp_path))
    except measure.MeasureError:
        return
    assert figures(capsys)["bad_codes"] > 0


# CLOCK PERIOD

@pytest.mark.parametrize("period", [PERIOD, FAST_PERIOD])
def test_ideal_staircase_at_either_period(tmp_path, capsys, period):
    codes, vins = ideal_staircase()
    columns, rows = conversion_record(codes, vins, period=period)
    write_record(tmp_path, columns, rows, 8, period)
    measure.measure_conv(str(tmp_path))
    result = figures(capsys)
    assert result["bad_codes"] == 0
    assert result["max_err_lsb"] < 0.6
    assert result["fit_slope"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("period", [PERIOD, FAST_PERIOD])
def test_input_is_read_at_the_sample_instant(tmp_path, capsys, period):
    codes, vins = ideal_staircase()
    columns, rows = conversion_record(codes, vins, period=period, input_after_sample=0.025)
    write_record(tmp_path, columns, rows, 8, period)
    measure.measure_conv(str(tmp_path))
    result = figures(capsys)
    assert result["bad_codes"] == 0
    assert result["fit_offset_lsb"] == pytest.approx(-0.5, abs=0.05)


def test_one_code_two_off_at_the_fast_clock(tmp_path, capsys):
    codes, vins = ideal_staircase()
    codes[5] -= 2
    columns, rows = conversion_record(codes, vins, period=FAST_PERIOD)
    write_record(tmp_path, columns, rows, 8, FAST_PERIOD)
    measure.measure_conv(str(tmp_path))
    result = figures(capsys)
    assert result["bad_codes"] == 1
    assert 1.5 < result["max_err_lsb"] < 2.2


def test_serial_word_is_read_at_the_fast_clock(tmp_path, capsys):
    codes, vins = ideal_staircase()
    serial = list(codes)
    serial[2] ^= 0x80
    columns, rows = conversion_record(codes, vins, serial_codes=serial, period=FAST_PERIOD)
    write_record(tmp_path, columns, rows, 8, FAST_PERIOD)
    measure.measure_conv(str(tmp_path))
    assert figures(capsys)["bad_codes"] == 1


@pytest.mark.parametrize("recorded, reported", [(FAST_PERIOD, PERIOD), (PERIOD, FAST_PERIOD)])
def test_period_that_disagrees_with_the_record_fails(tmp_path, recorded, reported):
    codes, vins = ideal_staircase()
    columns, rows = conversion_record(codes, vins, period=recorded)
    write_record(tmp_path, columns, rows, 8, reported)
    with pytest.raises(measure.MeasureError, match="apart"):
        measure.measure_conv(str(tmp_path))


def test_reported_period_is_read():
    steps, period = measure.read_steps(os.path.join(CASES, "measure_steps_fast.txt"))
    assert steps == 8
    assert period == pytest.approx(125e-9, rel=1e-9)


@pytest.mark.parametrize("case, message", [
    ("measure_steps_no_period.txt", "a step count and a clock period"),
    ("measure_steps_garbled_period.txt", "not a number"),
    ("measure_steps_period_in_ns.txt", "out of range"),
    ("measure_steps_negative_period.txt", "out of range"),
    ("measure_steps_infinite_period.txt", "not finite"),
    ("measure_steps_fractional_count.txt", "not a step count"),
])
def test_missing_or_garbled_period_fails(tmp_path, case, message):
    codes, vins = ideal_staircase()
    columns, rows = conversion_record(codes, vins, period=FAST_PERIOD)
    write_record(tmp_path, columns, rows, 8, FAST_PERIOD)
    shutil.copy(os.path.join(CASES, case), tmp_path / "conv_steps.txt")
    with pytest.raises(measure.MeasureError, match=message):
        measure.measure_conv(str(tmp_path))


def test_truncated_staircase_fails():
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_table(os.path.join(CASES, "conv_truncated.dat"), ["time", "v(vin)"])


def test_record_shorter_than_the_steps_fails(tmp_path):
    codes, vins = ideal_staircase()
    columns, rows = conversion_record(codes, vins)
    write_record(tmp_path, columns, rows[: len(rows) // 2], 8)
    with pytest.raises(measure.MeasureError):
        measure.measure_conv(str(tmp_path))


def test_missing_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.measure_conv(str(tmp_path))


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "conv.dat"
    path.write_text("time v(vin)\n0 0.1\n1e-9 abc\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_table(str(path), ["time", "v(vin)"])


# DOUBLING

def test_known_doubling_error():
    rows = measure.read_csv(os.path.join(CASES, "dbl_known.csv"), ["residue", "measured", "ideal"])
    residues = [float(row["residue"]) for row in rows]
    measured = [float(row["measured"]) for row in rows]
    ideal = [float(row["ideal"]) for row in rows]
    assert measure.local_gain_error(residues, measured, ideal) == pytest.approx(-0.1, abs=1e-4)


def test_sign_flipped_doubling_fails(tmp_path, capsys):
    shutil.copy(os.path.join(CASES, "dbl_sign_flipped.csv"), tmp_path / "dbl.csv")
    measure.measure_dbl(str(tmp_path))
    result = figures(capsys)
    assert result["gain_err_pct"] == pytest.approx(200.0, rel=1e-6)
    assert result["gain_err_pct"] > 0.15


def test_halved_doubling_is_fifty_percent():
    residues = [k * 3.2e-6 for k in range(9)]
    assert measure.local_gain_error(residues, residues, [2 * r for r in residues]) == pytest.approx(-50.0)


def test_worst_is_picked_in_either_order():
    residues = [0.0, 1.0, 2.0, 3.0]
    ideal = [0.0, 2.0, 4.0, 6.0]
    big_first = [0.0, 2.02, 4.03, 6.03]  # +1.0 % then +0.5 % then 0
    big_last = [0.0, 2.0, 4.01, 6.03]  # 0 then +0.5 % then +1.0 %
    assert measure.local_gain_error(residues, big_first, ideal) == pytest.approx(1.0)
    assert measure.local_gain_error(residues, big_last, ideal) == pytest.approx(1.0)
    reversed_order = list(reversed(residues))
    assert measure.local_gain_error(reversed_order, list(reversed(big_last)),
                                    list(reversed(ideal))) == pytest.approx(1.0)


def test_negative_error_wins_when_larger():
    residues = [0.0, 1.0, 2.0]
    ideal = [0.0, 2.0, 4.0]
    assert measure.local_gain_error(residues, [0.0, 2.01, 3.97], ideal) == pytest.approx(-2.0)
    assert measure.local_gain_error(residues, [0.0, 1.96, 3.97], ideal) == pytest.approx(-2.0)


def test_garbled_doubling_file_fails():
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_csv(os.path.join(CASES, "dbl_garbled.csv"), ["case"])


def test_doubling_without_its_case_fails(tmp_path):
    (tmp_path / "dbl.csv").write_text("case,residue,measured,ideal\nstored_b0,0,0,0\nstored_b0,1,2,2\n")
    with pytest.raises(measure.MeasureError, match="doubled"):
        measure.measure_dbl(str(tmp_path))
