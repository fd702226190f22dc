import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from seq_checks import CLOCKS
from harness import PERIOD_NS, Bench, centre

# Reset points as (rising edges after START, clock level): cycle 0 P1 with START high, the input
# sample with A's gate closed, bit reads, the comparator released before and after its strobe,
# H's sample, and cycle 9 with DONE high.
POINTS = [(0, "high"), (2, "high"), (3, "low"), (4, "high"), (9, "low"), (14, "high"),
          (14, "low"), (19, "high"), (27, "low"), (35, "high"), (36, "high"), (38, "low")]
HOLD_NS = 2.3 * PERIOD_NS  # spans clock edges of both kinds


@cocotb.test()
async def reset_from_time_zero(dut):
    bench = Bench(dut, trace="reset_from_time_zero.trace")
    await bench.begin(en=1)
    assert bench.rules.samples == 1 and bench.last.time_ns == 0, "no sample at time zero"
    await bench.release(after_clocks=6)
    assert not bench.conversions.finished and not bench.conversions.aborted, "a conversion ran in reset"
    await bench.convert([centre(0xC5)])
    bench.verdict()


@cocotb.test()
async def reset_during_conversion(dut):
    bench = Bench(dut, trace="reset_during_conversion.trace")
    await bench.begin(en=1)
    await bench.release()
    for index, (count, level) in enumerate(POINTS):
        aborted_vin, next_vin = centre(17 * index + 3), centre(250 - 19 * index)
        bench.conversions.queue.append(aborted_vin)
        await bench.to_phase(count, level)
        dut.rst_n.value = 0
        await Timer(HOLD_NS, unit="ns")
        assert bench.conversions.current is None, f"conversion still running in reset ({count}, {level})"
        assert bench.conversions.aborted[-1].vin == aborted_vin
        dut.rst_n.value = 1
        released_ns = get_sim_time("ns")

        finished = await bench.convert([next_vin])
        assert finished[0].start_ns - released_ns < PERIOD_NS, "cycle 0 did not follow the release"
        assert sum(conversion.vin == aborted_vin for conversion in bench.conversions.finished) \
            == (count >= 36), f"DONE of the conversion reset at ({count}, {level})"
    assert len(bench.conversions.aborted) == len(POINTS)
    bench.verdict()
