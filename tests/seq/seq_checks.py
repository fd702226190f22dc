from collections import deque
from dataclasses import dataclass, field

GATES = ("h_smp", "a_smp", "b_smp")
SOURCES = ("in_on", "ref_on", "ped_on")
CELLS = ("h_on", "a_on", "b_on")
BUS = SOURCES + CELLS + ("cmp_on",)
CONTROLS = ("in_on", "ref_on", "ped_on", "h_on", "a_on", "b_on",
            "h_smp", "a_smp", "b_smp", "cmp_on", "cmp_rst", "cmp_strobe")
RESULTS = ("dout", "sout", "done", "sample", "start")
OUTPUTS = CONTROLS + RESULTS
EDGES = ("start", "rise", "fall", "reset", "release")

CLOCKS = 40  # ten bit cycles of four phases
BITS = 8
DONE_AT = 36  # cycle 9 P1, counted in rising edges from START


class CheckError(Exception):
    pass


@dataclass
class Sample:
    time_ns: float
    edge: str  # one of EDGES: time zero, clock edges, RST_N falling and rising
    rst_n: int
    values: dict  # output name to its value as a string of 0, 1, x or z, MSB first

    def __post_init__(self):
        if self.edge not in EDGES:
            raise CheckError(f"{self.time_ns:.0f} ns: unknown edge {self.edge!r}")
        missing = [name for name in OUTPUTS if name not in self.values]
        if missing:
            raise CheckError(f"{self.time_ns:.0f} ns: no value for {', '.join(missing)}")

    def unknown(self):
        return [name for name in OUTPUTS if not self.values[name] or set(self.values[name]) - {"0", "1"}]

    def level(self, name):
        return int(self.values[name], 2)


def bit_events(bit):
    first, second = ("A", "B") if bit % 2 else ("B", "A")
    return [f"H->{first}", f"H->{second}", "compare", "AB->H"]


CONVERSION_EVENTS = ["IN->A", "A+PED->H"] + [event for bit in range(1, BITS + 1) for event in bit_events(bit)]


def event_bit(position):
    return 0 if position < 2 else (position - 2) // 4 + 1


# BUS RULES

class Rules:
    def __init__(self):
        self.violations = []
        self.previous = None
        self.position = None  # index into CONVERSION_EVENTS, None outside a conversion
        self.lost = False  # order broken, not followed until the next START
        self.reads_due = 0  # reads of H still owed to the residue it holds
        self.samples = 0

    def flag(self, sample, message):
        self.violations.append(f"{sample.time_ns:.1f} ns ({sample.edge}): {message}")

    def step(self, sample):
        self.samples += 1
        unknown = sample.unknown()
        if unknown:
            self.flag(sample, f"not 0 or 1: {', '.join(f'{name}={sample.values[name]}' for name in unknown)}")
            self.previous = None
            self.lost = True
            return
        now = {name: sample.level(name) for name in CONTROLS + ("start",)}
        if sample.rst_n == 0:
            self.in_reset(sample, now)
        else:
            self.static(sample, now)
            if self.previous is not None:
                self.moves(sample, self.previous, now)
                self.order(sample, self.previous, now)
        self.previous = now

    # reset opens every switch and holds the comparator in reset
    def in_reset(self, sample, now):
        closed = [name for name in BUS + GATES if now[name]]
        if closed:
            self.flag(sample, f"in reset with {', '.join(closed)} closed")
        if not now["cmp_rst"] or now["cmp_strobe"]:
            self.flag(sample, "in reset with the comparator released or strobed")
        if sample.values["start"] != "0" or sample.values["done"] != "0" or sample.values["sample"] != "0":
            self.flag(sample, "START, DONE or SAMPLE high in reset")
        self.position = None
        self.reads_due = 0

    # one configuration at one instant
    def static(self, sample, now):
        closed = [name for name in GATES if now[name]]
        if len(closed) > 1:
            self.flag(sample, f"{' and '.join(closed)} closed together")
        for gate in closed:
            cell = gate.replace("_smp", "_on")
            if not now[cell]:
                self.flag(sample, f"{gate} closed with {cell} open, so the cell samples off the bus")
        sources = [name for name in SOURCES if now[name]]
        if len(sources) > 1:
            self.flag(sample, f"{' and '.join(sources)} on the bus together")
        if now["cmp_on"]:
            wrong = [name for name in ("in_on", "ped_on", "h_on") + GATES if now[name]]
            wrong += [f"no {name}" for name in ("a_on", "b_on", "ref_on") if not now[name]]
            if wrong:
                self.flag(sample, f"comparator on the bus with {', '.join(wrong)}")
        if now["cmp_rst"] == now["cmp_on"]:
            state = "released off" if now["cmp_on"] == 0 else "held in reset on"
            self.flag(sample, f"comparator {state} the bus")

    # what may change at which edge
    def moves(self, sample, before, now):
        changed = [name for name in CONTROLS if before[name] != now[name]]
        if sample.edge == "reset":
            return
        if sample.edge in ("release", "start"):
            if changed:
                self.flag(sample, f"{', '.join(changed)} changed without a clock edge")
            return
        if sample.edge == "fall":
            still = [name for name in GATES if now[name]]
            if still:
                self.flag(sample, f"{', '.join(still)} closed after a falling edge")
            moved = [name for name in BUS + ("cmp_rst",) if name in changed]
            if moved:
                self.flag(sample, f"{', '.join(moved)} moved at a falling edge")
            if now["cmp_strobe"] and not before["cmp_strobe"] and (not now["cmp_on"] or now["cmp_rst"]):
                self.flag(sample, "strobe with the comparator off the bus or in reset")
            if now["cmp_strobe"] and before["cmp_strobe"]:
                self.flag(sample, "cmp_strobe high for more than one clock")
            return
        opened = [name for name in GATES if before[name] and not now[name]]
        if opened:
            self.flag(sample, f"{', '.join(opened)} opened at a rising edge")
        held = [name for name in GATES if before[name]]
        moved = [name for name in BUS if name in changed]
        if held and moved:
            self.flag(sample, f"{', '.join(moved)} moved while {', '.join(held)} was closed")
        if "cmp_strobe" in changed:
            self.flag(sample, "cmp_strobe changed at a rising edge")

    # sample events against the phase table, A first on odd bits
    def order(self, sample, before, now):
        if now["start"] and not before["start"]:
            if self.position is not None and not self.lost and self.position < len(CONVERSION_EVENTS):
                self.flag(sample, f"START before {CONVERSION_EVENTS[self.position]} of bit "
                                  f"{event_bit(self.position)}")
            self.position = 0
            self.reads_due = 0
            self.lost = False
        events = []
        for gate in GATES:
            if now[gate] and not before[gate]:
                events.append(self.classify(gate, now))
        if now["cmp_on"] and not before["cmp_on"]:
            events.append("compare")
        for event in events:
            self.expect(sample, event)
        if self.reads_due and not now["h_on"]:
            self.flag(sample, "H parked while its residue is still to be read")
            self.reads_due = 0

    def classify(self, gate, now):
        cell = gate[0].upper()
        others = [name[0].upper() for name in CELLS if now[name] and name[0] != gate[0]]
        sources = {name for name in SOURCES if now[name]}
        if cell == "A" and not others and sources == {"in_on"}:
            return "IN->A"
        if cell == "H" and others == ["A"] and sources == {"ped_on"}:
            return "A+PED->H"
        if cell in "AB" and others == ["H"] and not sources:
            return f"H->{cell}"
        if cell == "H" and others == ["A", "B"] and sources <= {"ref_on"}:
            return "AB->H"
        with_what = ", ".join(others + sorted(sources)) or "nothing"
        return f"{cell} sampling with {with_what}"

    def expect(self, sample, event):
        if self.lost:
            return
        if self.position is None:
            self.flag(sample, f"{event} outside a conversion")
            return
        if self.position >= len(CONVERSION_EVENTS):
            self.flag(sample, f"{event} after the last bit")
            self.lost = True
            return
        wanted = CONVERSION_EVENTS[self.position]
        if event != wanted:
            self.flag(sample, f"bit {event_bit(self.position)}: {event} where {wanted} was due")
            self.lost = True
            self.reads_due = 0
            return
        if event.endswith("->H"):
            self.reads_due = 2 if self.position < len(CONVERSION_EVENTS) - 1 else 0
        elif event.startswith("H->"):
            self.reads_due -= 1
        self.position += 1


# CONVERSIONS

@dataclass
class Conversion:
    vin: float
    code: int
    start_ns: float
    serial: list = field(default_factory=list)
    dout: int = None
    done_ns: float = None
    end_ns: float = None  # rising edge after cycle 9 P4


class Conversions:
    def __init__(self, code_of, filler_vin):
        self.code_of = code_of  # expected code for an input
        self.filler_vin = filler_vin  # converted when no input is queued
        self.queue = deque()
        self.current = None
        self.count = None  # rising edges since START, None while stopped
        self.finished = []
        self.aborted = []
        self.errors = []
        self.previous = None

    def flag(self, sample, message):
        self.errors.append(f"{sample.time_ns:.1f} ns ({sample.edge}): {message}")

    def step(self, sample):
        """Returns the input of a conversion that starts at this sample, else None."""
        if sample.unknown():
            self.previous = None
            return None
        now = {name: sample.level(name) for name in RESULTS}
        started = None
        if sample.rst_n == 0:
            if self.current is not None:
                self.aborted.append(self.current)
            self.current = None
            self.count = None
        else:
            if sample.edge == "rise":
                started = self.advance(sample, now)
            self.results(sample, now)
        self.changes(sample, now)
        self.previous = now
        return started

    def advance(self, sample, now):
        if self.count is not None:
            self.count += 1
            if self.count == CLOCKS and self.current is not None:
                self.current.end_ns = sample.time_ns
        if now["start"]:
            if self.count is not None and self.count < CLOCKS:
                self.flag(sample, f"START in cycle {self.count // 4} P{self.count % 4 + 1}")
            vin = self.queue.popleft() if self.queue else self.filler_vin
            self.current = Conversion(vin, int(self.code_of(vin)), sample.time_ns)
            self.count = 0
            return vin
        if self.count is not None and self.count >= CLOCKS:
            self.current = None
            self.count = None
        return None

    def results(self, sample, now):
        count = self.count
        for name, at in (("start", 0), ("sample", 2), ("done", DONE_AT)):
            if now[name] != int(count == at):
                where = "while stopped" if count is None else f"in cycle {count // 4} P{count % 4 + 1}"
                self.flag(sample, f"{name.upper()} {'high' if now[name] else 'low'} {where}")
        if count is None or self.current is None:
            return
        conversion = self.current
        if 7 <= count <= CLOCKS - 2:
            if sample.edge == "rise" and count % 4 == 3:
                conversion.serial.append(now["sout"])
            elif conversion.serial and now["sout"] != conversion.serial[-1]:
                self.flag(sample, f"SOUT changed while it carries bit {len(conversion.serial)}")
        if count == DONE_AT and sample.edge == "rise":
            conversion.dout = now["dout"]
            conversion.done_ns = sample.time_ns
            word = int("".join(str(bit) for bit in conversion.serial), 2) if conversion.serial else None
            if len(conversion.serial) != BITS or word != conversion.code:
                self.flag(sample, f"SOUT word {conversion.serial} at {conversion.vin:.6f} V, "
                                  f"expected {conversion.code:08b}")
            if now["dout"] != conversion.code:
                self.flag(sample, f"DOUT {now['dout']} at {conversion.vin:.6f} V, expected {conversion.code}")
            self.finished.append(conversion)

    def changes(self, sample, now):
        if self.previous is None:
            return
        changed = [name for name in RESULTS if now[name] != self.previous[name]]
        if sample.edge in ("fall", "release", "start") and changed:
            self.flag(sample, f"{', '.join(changed)} changed without a rising edge")
        if "dout" in changed and sample.edge == "rise" and self.count != DONE_AT:
            self.flag(sample, "DOUT changed outside cycle 9 P1")


# TRACES
# One line for each sample: time in ns, edge, RST_N, then every output in OUTPUTS order.

TRACE_HEADER = ("time_ns", "edge", "rst_n") + OUTPUTS


def trace_line(sample):
    return " ".join([f"{sample.time_ns:g}", sample.edge, str(sample.rst_n)]
                    + [sample.values[name] for name in OUTPUTS])


def read_trace(lines):
    lines = [line.split() for line in lines if line.strip()]
    if not lines or tuple(lines[0]) != TRACE_HEADER:
        raise CheckError("trace: header missing or wrong")
    samples = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(TRACE_HEADER):
            raise CheckError(f"trace line {number}: {len(fields)} fields, {len(TRACE_HEADER)} expected")
        try:
            time_ns = float(fields[0])
        except ValueError:
            raise CheckError(f"trace line {number}: time {fields[0]!r}") from None
        if fields[2] not in ("0", "1"):
            raise CheckError(f"trace line {number}: rst_n {fields[2]!r}")
        samples.append(Sample(time_ns, fields[1], int(fields[2]), dict(zip(OUTPUTS, fields[3:]))))
    return samples
