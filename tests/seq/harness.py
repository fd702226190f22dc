import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, First, ReadOnly, RisingEdge, Timer

from adc8_model import CONTROLS, LSB_V, V_ZERO, AnalogCore, Converter, Parameters
from seq_checks import CLOCKS, OUTPUTS, TRACE_HEADER, Conversions, Rules, Sample, trace_line

PERIOD_NS = 250
CMP_DELAY_NS = 25  # latch output valid after the strobe


def centre(code):
    return V_ZERO + (code + 0.5) * LSB_V


class Bench:
    def __init__(self, dut, parameters=None, filler_vin=centre(128), trace=None):
        self.dut = dut
        parameters = parameters or Parameters()
        self.core = AnalogCore(parameters, seed=1, noise=False)
        equations = Converter(parameters, noise=False)
        self.rules = Rules()
        self.conversions = Conversions(lambda vin: equations.convert([vin])[0], filler_vin)
        self.cmp_level = 0
        self.last = None
        self.waiters = []
        self.trace = open(trace, "w") if trace else None
        if self.trace:
            self.trace.write(" ".join(TRACE_HEADER) + "\n")

    # CLOCK, RESET AND MONITOR
    # RST_N is driven low at the test's first instant, so every register is known from there on.
    async def begin(self, en=1):
        dut = self.dut
        dut.rst_n.value = 0
        dut.en.value = en
        dut.cmp.value = 0
        Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
        await ReadOnly()
        self.observe("start")
        cocotb.start_soon(self.monitor())

    async def monitor(self):
        dut = self.dut
        clock_moves = dut.clk.value_change
        reset_moves = dut.rst_n.value_change
        while True:
            fired = await First(clock_moves, reset_moves)
            await ReadOnly()
            if fired is clock_moves:
                edge = "rise" if str(dut.clk.value) == "1" else "fall"
            else:
                edge = "release" if str(dut.rst_n.value) == "1" else "reset"
            self.observe(edge)

    def observe(self, edge):
        dut = self.dut
        values = {name: str(getattr(dut, name).value).lower() for name in OUTPUTS}
        rst_n = 1 if str(dut.rst_n.value) == "1" else 0
        sample = Sample(get_sim_time("ns"), edge, rst_n, values)
        self.last = sample
        if self.trace:
            self.trace.write(trace_line(sample) + "\n")
        self.rules.step(sample)
        vin = self.conversions.step(sample)
        if vin is not None:
            self.core.set_input(vin)
        if not sample.unknown():
            decision = self.core.apply({name: sample.level(name) for name in CONTROLS})
            if decision != self.cmp_level:
                self.cmp_level = decision
                cocotb.start_soon(self.drive_cmp(decision))
        waiters, self.waiters = self.waiters, []
        for event in waiters:
            event.set()

    # Waiting tasks resume after the monitor has taken the sample, never before it.
    async def next_sample(self):
        event = Event()
        self.waiters.append(event)
        await event.wait()
        return self.last

    async def drive_cmp(self, level):
        await Timer(CMP_DELAY_NS, unit="ns")
        self.dut.cmp.value = level

    # STIMULUS
    async def release(self, after_clocks=2):
        for _ in range(after_clocks):
            await RisingEdge(self.dut.clk)
        await Timer(PERIOD_NS * 0.3, unit="ns")
        self.dut.rst_n.value = 1

    async def convert(self, vins):
        """Queues the inputs and returns their conversions once the last one has ended."""
        first = len(self.conversions.finished)
        self.conversions.queue.extend(vins)
        self.dut.en.value = 1
        finished = self.conversions.finished
        await self.clocks_until(lambda: len(finished) >= first + len(vins) and finished[-1].end_ns is not None,
                                (len(vins) + 1) * CLOCKS + 10, "conversions")
        return self.conversions.finished[first:first + len(vins)]

    async def clocks_until(self, condition, clocks, what):
        seen = 0
        while not condition():
            if seen >= clocks:
                raise AssertionError(f"{what} not reached within {clocks} clocks")
            sample = await self.next_sample()
            seen += sample.edge == "rise"

    async def to_phase(self, count, level, next_start=True):
        """Waits for the rising edge `count` clocks after START, then 60 ns into the level."""
        if next_start:
            start = self.conversions.current
            await self.clocks_until(lambda: self.conversions.current is not start, 2 * CLOCKS, "START")
        await self.clocks_until(lambda: self.conversions.count == count, count, "phase")
        if level == "low":
            while (await self.next_sample()).edge != "fall":
                pass
        await Timer(60, unit="ns")

    # VERDICT
    def verdict(self):
        if self.trace:
            self.trace.close()
        found = {"bus rule": self.rules.violations, "result": self.conversions.errors, "model": self.core.errors}
        for kind, items in found.items():
            if items:
                self.dut._log.error(f"{len(items)} {kind} problems")
            for item in items[:8]:
                self.dut._log.error(f"{kind}: {item}")
        summary = ", ".join(f"{len(items)} {kind}" for kind, items in found.items() if items)
        assert not summary, f"{summary} problems, first: {next(items[0] for items in found.values() if items)}"
        assert self.rules.samples >= 10, f"only {self.rules.samples} samples taken"
