import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from adc8_model import LSB_V, Parameters, ideal_code
from seq_checks import BUS, CLOCKS, GATES
from harness import PERIOD_NS, Bench, centre

# STIMULUS
# Ends and overrange, every code a little off its centre, and seeded random inputs.
ENDS = [0.0, 0.05, 0.08 + 0.2 * LSB_V, 0.72 - 0.2 * LSB_V, 0.74, 0.9]
NEAR_CENTRES = [centre(code) + (0.3 if code % 2 else -0.3) * LSB_V for code in range(256)]
RANDOM = list(np.random.default_rng(8).uniform(0.07, 0.73, 24))

# a front end, doubling and comparator near their budgets' limits
NONIDEAL = Parameters(i_ref_ua=21.0, front_offset_lsb=1.3, front_gain_err_pct=-1.1,
                      doubled_inj_na=8.0, doubled_gain_err_pct=0.13, doubled_bow_na=-4.0,
                      stored_b0_inj_na=5.0, stored_b0_gain_err_pct=-0.08,
                      stored_b1_inj_na=-6.0, stored_b1_gain_err_pct=0.11,
                      droop_copy_na=4.0, droop_hold_na=2.0, cmp_offset_na=30.0)


def bits_covered(codes):
    return all({(code >> bit) & 1 for code in codes} == {0, 1} for bit in range(8))


# CONVERSIONS

@cocotb.test()
async def conversions_ideal(dut):
    bench = Bench(dut, trace="conversions_ideal.trace")
    await bench.begin()
    await bench.release()
    inputs = ENDS + NEAR_CENTRES + RANDOM
    finished = await bench.convert(inputs)
    bench.verdict()

    assert [conversion.vin for conversion in finished] == inputs
    wrong = [(conversion.vin, conversion.code) for conversion in finished
             if conversion.code != ideal_code(conversion.vin)]
    assert not wrong, f"the ideal model's codes differ from floor((VIN - 0.08 V) / 2.5 mV): {wrong[:4]}"
    codes = [conversion.dout for conversion in finished]
    assert 0 in codes and 255 in codes and bits_covered(codes)


@cocotb.test()
async def conversions_nonideal(dut):
    bench = Bench(dut, parameters=NONIDEAL, trace="conversions_nonideal.trace")
    await bench.begin()
    await bench.release()
    inputs = ENDS + NEAR_CENTRES[::5] + list(np.random.default_rng(9).uniform(0.07, 0.73, 16))
    finished = await bench.convert(inputs)
    bench.verdict()

    moved = [conversion for conversion in finished if conversion.code != ideal_code(conversion.vin)]
    assert moved, "the non-ideal parameters moved no code, so they did not reach the model"
    assert bits_covered([conversion.dout for conversion in finished])


# ENABLE
# EN is sampled at the start of cycle 0, and a conversion in progress always completes.

async def stopped_for(bench, clocks):
    """Every switch must stay open and the comparator in reset while EN is low."""
    for _ in range(2 * clocks):
        sample = await bench.next_sample()
        closed = [name for name in BUS + GATES if sample.values[name] != "0"]
        assert not closed, f"{sample.time_ns} ns: {', '.join(closed)} closed while stopped"
        assert sample.values["cmp_rst"] == "1", f"{sample.time_ns} ns: comparator released while stopped"
        assert bench.conversions.count is None, f"{sample.time_ns} ns: a conversion started with EN low"


async def resume(bench, vin):
    """Raises EN between edges; cycle 0 must begin at the next rising edge."""
    bench.conversions.queue.append(vin)
    await Timer(PERIOD_NS * 0.4, unit="ns")
    raised_ns = get_sim_time("ns")
    bench.dut.en.value = 1
    done = len(bench.conversions.finished)
    await bench.clocks_until(lambda: len(bench.conversions.finished) > done, CLOCKS + 2, "resumed conversion")
    conversion = bench.conversions.finished[-1]
    assert conversion.vin == vin
    assert 0 < conversion.start_ns - raised_ns < PERIOD_NS, \
        f"EN rose at {raised_ns} ns, START at {conversion.start_ns} ns"


@cocotb.test()
async def enable_stop_and_resume(dut):
    bench = Bench(dut, trace="enable_stop_and_resume.trace")
    await bench.begin(en=0)
    await bench.release()
    await stopped_for(bench, 10)
    await resume(bench, centre(0x3C))

    # EN low in cycle 4: that conversion completes, the next never starts
    bench.conversions.queue.append(centre(0xC3))
    await bench.to_phase(16, "high")
    dut.en.value = 0
    await bench.clocks_until(lambda: bench.conversions.count is None, CLOCKS, "stop")
    assert bench.conversions.finished[-1].vin == centre(0xC3)
    await stopped_for(bench, 60)
    await resume(bench, centre(0x5A))

    # EN low from cycle 2 to cycle 7: no gap between conversions
    bench.conversions.queue.extend([centre(0xA5), centre(0x96)])
    await bench.to_phase(8, "low")
    dut.en.value = 0
    await bench.to_phase(28, "high", next_start=False)
    dut.en.value = 1
    await bench.clocks_until(lambda: bench.conversions.finished[-1].vin == centre(0x96), 2 * CLOCKS, "next")
    first, second = bench.conversions.finished[-2:]
    assert first.vin == centre(0xA5)
    assert second.start_ns - first.start_ns == CLOCKS * PERIOD_NS

    # EN low in cycle 9 P4, just before it is sampled
    await bench.to_phase(39, "high")
    dut.en.value = 0
    await bench.clocks_until(lambda: bench.conversions.count is None, 2, "stop")
    await stopped_for(bench, 45)
    await resume(bench, centre(0x69))
    bench.verdict()
