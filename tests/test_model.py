import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import adc8_model as model  # noqa: E402
import blocks  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
POINTS = 32


class SwappedComparator(model.Converter):
    """The comparator's output taken with the wrong sign."""

    def decide(self, i_ab, noise):
        return ~super().decide(i_ab, noise)


def ramp_figures(parameters, converter_class=model.Converter):
    converter = converter_class(parameters, noise=False)
    return model.linearity(converter.convert(model.ramp(POINTS)), POINTS)


# KNOWN ANSWERS

def test_ideal_converter_is_exact():
    figures = ramp_figures(model.Parameters())
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["missing_codes"] == 0


def test_ideal_codes_are_floor_of_input():
    vin = model.V_ZERO + (np.array([0.5, 1.5, 127.5, 128.5, 254.5]) * model.LSB_V)
    converter = model.Converter(model.Parameters(), noise=False)
    assert list(converter.convert(vin)) == [0, 1, 127, 128, 254]


def test_ideal_sndr_is_quantisation_limit():
    converter = model.Converter(model.Parameters(), noise=False)
    sine = model.coherent_sine(4096, 67)
    ideal = 6.02 * model.BITS + 1.76
    assert model.sndr_db(converter.convert(sine), 67) == pytest.approx(ideal, abs=0.5)


def test_noise_lowers_sndr():
    noisy = model.Parameters(noise_sample_hold_na=60.0, noise_cmp_na=60.0)
    converter = model.Converter(noisy, seed=3)
    sine = model.coherent_sine(4096, 67)
    assert model.sndr_db(converter.convert(sine), 67) < 47


def test_noise_draws_repeat_with_the_seed():
    noisy = model.Parameters(noise_sample_in_na=30.0)
    vin = model.ramp(4)
    first = model.Converter(noisy, seed=5).convert(vin)
    again = model.Converter(noisy, seed=5).convert(vin)
    other = model.Converter(noisy, seed=6).convert(vin)
    assert (first == again).all()
    assert (first != other).any()


# DOUBLING ERROR AT THE MAJOR CARRY
# With the stored residue's gain g = 1 + e in every bit, the last seven bits are all ones from
# r1 = I_ref (1/2 + 1/(4 g) + ... + 1/(128 g^6)), and r1 = 2 g r, so code 127 spans
# r = I_ref/2 minus that over 2 g, about 1 + 251 e LSB.

def carry_width_lsb(gain):
    ones_from = sum(1 / (2 ** k * gain ** (k - 1)) for k in range(1, 8))
    return model.CODES * (0.5 - ones_from / (2 * gain))


@pytest.mark.parametrize("error_pct", [0.3, -0.3])
def test_doubling_error_gives_carry_dnl(error_pct):
    parameters = model.Parameters(stored_b0_gain_err_pct=error_pct,
                                  stored_b1_gain_err_pct=error_pct)
    figures = ramp_figures(parameters)
    expected = carry_width_lsb(1 + error_pct / 100) - 1
    assert abs(expected) == pytest.approx(251 * 0.003, rel=0.05)
    assert figures["dnl"][127 - 1] == pytest.approx(expected, abs=0.03)
    assert figures["dnl_lsb"] == pytest.approx(abs(expected), abs=0.03)


def test_doubled_gain_error_moves_the_msb_decision():
    # A + B read 0.3 % high, so the MSB flips at r = I_ref / (2 x 1.003): code 128 gains
    # 128 x 0.003 / 1.003 LSB from code 127
    figures = ramp_figures(model.Parameters(doubled_gain_err_pct=0.3))
    assert figures["dnl"][128 - 1] == pytest.approx(0.383, abs=0.03)
    assert figures["dnl"][127 - 1] == pytest.approx(-0.383, abs=0.03)
    assert figures["missing_codes"] == 0


@pytest.mark.parametrize("offset_na, x, before, after", [(60.0, 127.9, 127, 128),
                                                         (-60.0, 128.1, 128, 127)])
def test_comparator_offset_moves_the_msb_transition(offset_na, x, before, after):
    # a threshold of 60 nA moves the MSB decision by 30 nA of residue, 0.3 LSB
    vin = model.V_ZERO + x * model.LSB_V
    plain = model.Converter(model.Parameters(), noise=False)
    offset = model.Converter(model.Parameters(cmp_offset_na=offset_na), noise=False)
    assert int(plain.convert(vin)[0]) == before
    assert int(offset.convert(vin)[0]) == after


def test_swapped_comparator_fails():
    with pytest.raises(model.ModelError):
        ramp_figures(model.Parameters(), SwappedComparator)


def test_swapped_comparator_fails_with_offset():
    converter = SwappedComparator(model.Parameters(cmp_offset_na=300.0), noise=False)
    codes = converter.convert(model.ramp(POINTS))
    try:
        figures = model.linearity(codes, POINTS)
    except model.ModelError:
        return
    assert figures["missing_codes"] > 0 or figures["dnl_lsb"] > 0.5


# LINEARITY MEASUREMENT

def test_linearity_finds_wide_code_in_both_orders():
    codes = list(np.repeat(np.arange(256), 16))
    wide = codes[:16 * 40] + [40] * 8 + codes[16 * 40:]
    figures = model.linearity(np.array(wide[:-8]), 16)
    assert figures["dnl"][40 - 1] == pytest.approx(0.5, abs=0.01)
    mirrored = 255 - np.array(wide[::-1][8:])
    figures = model.linearity(np.sort(mirrored), 16)
    assert figures["dnl"][215 - 1] == pytest.approx(0.5, abs=0.01)


def test_linearity_counts_missing_code():
    codes = np.repeat(np.arange(256), 16)
    codes[codes == 77] = 78
    figures = model.linearity(codes, 16)
    assert figures["missing_codes"] == 1
    assert figures["dnl"][77 - 1] == pytest.approx(-1, abs=0.01)


def test_linearity_rejects_short_ramp():
    with pytest.raises(model.ModelError):
        model.linearity(np.repeat(np.arange(256), 8), 8)


def test_linearity_rejects_ramp_short_of_full_scale():
    with pytest.raises(model.ModelError):
        model.linearity(np.repeat(np.arange(255), 20), 20)


def test_sndr_rejects_incoherent_record():
    with pytest.raises(model.ModelError):
        model.coherent_sine(4096, 64)


# PARAMETER FILES

def test_parameters_round_trip(tmp_path):
    parameters = model.Parameters(doubled_gain_err_pct=0.05, cmp_offset_na=-12.0)
    path = tmp_path / "parameters.json"
    parameters.save(path)
    assert model.Parameters.load(path) == parameters


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.Parameters.load(tmp_path / "none.json")


@pytest.mark.parametrize("case", ["model_garbled.json", "model_missing_field.json",
                                  "model_not_number.json"])
def test_garbled_parameter_file_fails(case):
    with pytest.raises(model.ModelError):
        model.Parameters.load(os.path.join(CASES, case))


# FITS

def test_doubling_fit_recovers_known_errors():
    i_ref = 25e-6
    residues = np.linspace(0, i_ref, 9)
    twice = 2 * residues
    doubled = twice + 3e-9 + 0.001 * twice + 2e-9 * (twice / i_ref) ** 2
    rows = {"doubled": np.column_stack([residues, doubled, twice])}

    def copy_error(current):
        return 0.5 * (3e-9 + 0.001 * 2 * current + 2e-9 * (2 * current / i_ref) ** 2)

    for bit, inj, gain in ((0, 1e-9, 0.0005), (1, -2e-9, -0.0008)):
        chosen = residues if bit else residues[:5]
        ideal = 2 * chosen - bit * i_ref
        stored = ideal + inj + gain * ideal
        rows[f"stored_b{bit}"] = np.column_stack([chosen, stored + copy_error(stored), ideal])
    fitted = blocks.fit_doubling(rows, i_ref)
    assert fitted["doubled_inj_na"] == pytest.approx(3.0, abs=1e-3)
    assert fitted["doubled_gain_err_pct"] == pytest.approx(0.1, abs=1e-4)
    assert fitted["doubled_bow_na"] == pytest.approx(2.0, abs=1e-3)
    assert fitted["stored_b0_gain_err_pct"] == pytest.approx(0.05, abs=1e-3)
    assert fitted["stored_b1_inj_na"] == pytest.approx(-2.0, abs=0.02)
    assert fitted["stored_b1_gain_err_pct"] == pytest.approx(-0.08, abs=1e-3)


def test_doubling_file_must_hold_every_case():
    with pytest.raises(model.ModelError):
        blocks.read_doubling(os.path.join(CASES, "dbl_sign_flipped.csv"))


def test_figures_reject_non_finite():
    with pytest.raises(model.ModelError):
        blocks.figures("droop_h_na = nan\n", "droop")
    assert blocks.figures("x = 1.5\nnoise\n", "deck") == {"x": 1.5}


# SWITCH-LEVEL CORE AGAINST THE EQUATIONS

def phase_levels(bits_so_far):
    """Control levels of one conversion, phase by phase, from the phase table."""
    for cycle in range(10):
        for phase in range(4):
            levels = dict.fromkeys(model.CONTROLS, 0)
            levels["cmp_rst"] = 1
            sampler = None
            in_bit = 1 <= cycle <= 8
            first_a = cycle % 2 == 1
            if cycle == 0 and phase == 2:
                levels.update(in_on=1, a_on=1)
                sampler = "a"
            if cycle == 0 and phase == 3:
                levels.update(a_on=1, ped_on=1, h_on=1)
                sampler = "h"
            if in_bit and phase in (0, 1):
                sampler = "a" if (phase == 0) == first_a else "b"
                levels.update(h_on=1)
                levels[f"{sampler}_on"] = 1
            if in_bit and phase == 2:
                levels.update(a_on=1, b_on=1, ref_on=1, cmp_on=1, cmp_rst=0)
            if in_bit and phase == 3:
                levels.update(a_on=1, b_on=1, h_on=1, ref_on=bits_so_far[-1])
                sampler = "h"
            yield levels, sampler


def switch_level_code(core, vin):
    core.set_input(vin)
    bits = []
    for levels, sampler in phase_levels(bits):
        first_half = dict(levels)
        if sampler:
            first_half[f"{sampler}_smp"] = 1
        core.apply(first_half)
        second_half = dict(levels)
        second_half["cmp_strobe"] = levels["cmp_on"]
        decision = core.apply(second_half)
        if levels["cmp_on"]:
            bits.append(decision)
    return int("".join(str(bit) for bit in bits), 2)


@pytest.mark.parametrize("parameters", [
    model.Parameters(),
    model.Parameters(doubled_gain_err_pct=0.1, doubled_inj_na=4, stored_b1_inj_na=3,
                     stored_b0_gain_err_pct=-0.05, cmp_offset_na=20, front_offset_lsb=0.3,
                     front_gain_err_pct=0.4, droop_hold_na=2),
])
def test_switch_level_core_matches_equations(parameters):
    core = model.AnalogCore(parameters)
    converter = model.Converter(parameters, noise=False)
    for vin in model.ramp(2)[::9]:
        assert switch_level_code(core, vin) == int(converter.convert(vin)[0])
    assert core.errors == []


def test_switch_level_core_flags_parked_read():
    core = model.AnalogCore()
    levels = dict.fromkeys(model.CONTROLS, 0)
    core.apply(dict(levels, a_smp=1))
    core.apply(levels)
    core.apply(dict(levels, a_on=1, b_on=1, ref_on=1, cmp_on=1))
    core.apply(dict(levels, a_on=1, b_on=1, ref_on=1, cmp_on=1, cmp_strobe=1))
    assert core.errors


def test_deck_parameter_is_set_once():
    lines = ["title", ".param stride=1", ".param level=0 bit=1"]
    assert blocks.set_parameters(lines, {"stride": "2"}, "deck")[1] == ".param stride=2"
    with pytest.raises(model.ModelError):
        blocks.set_parameters(lines, {"bit": "0"}, "deck")
    with pytest.raises(model.ModelError):
        blocks.set_parameters(lines + [".param stride=3"], {"stride": "2"}, "deck")
