"""Behavioural model of the adc8 cyclic current-mode converter, in currents."""

import json
import math
from dataclasses import dataclass, fields

import numpy as np

BITS = 8
CODES = 1 << BITS
V_ZERO = 0.08
V_SPAN = 0.64
LSB_V = V_SPAN / CODES

# The doubling bench holds H for 250 ns more before each of its two reads than the converter
# does (H samples at P4's falling edge and is read at the next P1 and P2 falling edges).
EXTRA_HOLD_BENCH = 250e-9
DROOP_WINDOW = 500e-9  # the droop deck reads H 500 ns after its sample


class ModelError(Exception):
    pass


# PARAMETERS

@dataclass
class Parameters:
    """Fitted at one corner from block simulations; units in each name."""

    i_ref_ua: float = 25.6
    front_offset_lsb: float = 0.0
    front_gain_err_pct: float = 0.0
    # doubled residue A + B against 2r: error = inj + gain 2r + bow (2r/I_ref)^2
    doubled_inj_na: float = 0.0
    doubled_gain_err_pct: float = 0.0
    doubled_bow_na: float = 0.0
    # residue that H stores, against 2r - b I_ref, read back through one copy
    stored_b0_inj_na: float = 0.0
    stored_b0_gain_err_pct: float = 0.0
    stored_b1_inj_na: float = 0.0
    stored_b1_gain_err_pct: float = 0.0
    droop_copy_na: float = 0.0  # first copy over 750 ns, inside the doubling fit
    droop_hold_na: float = 0.0  # holder over 500 ns, positive: returns less
    cmp_offset_na: float = 0.0  # threshold of the current into the comparator
    noise_sample_in_na: float = 0.0  # A takes I_in
    noise_sample_pedestal_na: float = 0.0  # H takes A - I_ped
    noise_sample_copy_na: float = 0.0
    noise_sample_hold_na: float = 0.0
    noise_cmp_na: float = 0.0

    @property
    def i_ref(self):
        return self.i_ref_ua * 1e-6

    def save(self, path):
        with open(path, "w") as handle:
            json.dump({field.name: getattr(self, field.name) for field in fields(self)}, handle,
                      indent=1)
            handle.write("\n")

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except FileNotFoundError:
            raise ModelError(f"{path}: no such parameter file") from None
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not a parameter file ({error})") from None
        if not isinstance(data, dict):
            raise ModelError(f"{path}: not a parameter file")
        names = {field.name for field in fields(cls)}
        missing = sorted(names - data.keys())
        unknown = sorted(data.keys() - names)
        if missing or unknown:
            raise ModelError(f"{path}: missing {missing}, unknown {unknown}")
        for name, value in data.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise ModelError(f"{path}: {name} is not a finite number")
        if data["i_ref_ua"] <= 0:
            raise ModelError(f"{path}: i_ref_ua must be positive")
        if any(data[name] < 0 for name in names if name.startswith("noise_")):
            raise ModelError(f"{path}: a noise figure is negative")
        return cls(**data)


# EQUATIONS

class Converter:
    """One conversion per call, bit by bit, with seeded noise draws per sample."""

    def __init__(self, parameters, seed=1, noise=True):
        self.p = parameters
        self.rng = np.random.default_rng(seed)
        self.noise = noise

    def draw(self, sigma_na, size):
        if not self.noise or sigma_na == 0:
            return np.zeros(size)
        return self.rng.normal(0.0, sigma_na * 1e-9, size)

    # front end: r0 = I_ref/256 (1 + g)(x + o), x the ideal input in LSB
    def first_residue(self, vin):
        p = self.p
        x = (np.asarray(vin, dtype=float) - V_ZERO) / LSB_V
        gain = 1 + p.front_gain_err_pct / 100
        return p.i_ref / CODES * gain * (x + p.front_offset_lsb)

    # A + B = 2r (1 + gain) + inj + bow (2r/I_ref)^2, less H's droop over the bench's longer hold
    def doubled(self, r):
        p = self.p
        twice = 2 * r
        error = (p.doubled_inj_na * 1e-9 + twice * p.doubled_gain_err_pct / 100
                 + p.doubled_bow_na * 1e-9 * (twice / p.i_ref) ** 2)
        return twice + error - self.hold_droop_correction()

    # H's droop raises what its copies read; the bench's reads come later than the converter's
    def hold_droop_correction(self):
        return 2 * self.p.droop_hold_na * 1e-9 * EXTRA_HOLD_BENCH / DROOP_WINDOW

    # b = 1 when the current into the comparator, I_ref - (A + B), lies below its threshold
    def decide(self, i_ab, noise):
        into_comparator = self.p.i_ref - i_ab + noise
        return into_comparator < self.p.cmp_offset_na * 1e-9

    # r' = 2r - b I_ref + inj_b + gain_b (2r - b I_ref)
    def stored(self, r, bit):
        p = self.p
        ideal = 2 * r - bit * p.i_ref
        inj = np.where(bit, p.stored_b1_inj_na, p.stored_b0_inj_na) * 1e-9
        gain = np.where(bit, p.stored_b1_gain_err_pct, p.stored_b0_gain_err_pct) / 100
        return ideal + inj + gain * ideal - self.hold_droop_correction()

    def convert(self, vin):
        """Codes for an array of inputs."""
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        size = vin.shape
        r = self.first_residue(vin) + self.draw(self.p.noise_sample_in_na, size) \
            + self.draw(self.p.noise_sample_pedestal_na, size)
        code = np.zeros(size, dtype=int)
        for _ in range(BITS):
            copies = self.draw(self.p.noise_sample_copy_na, size) + \
                self.draw(self.p.noise_sample_copy_na, size)
            i_ab = self.doubled(r) + copies
            bit = self.decide(i_ab, self.draw(self.p.noise_cmp_na, size)).astype(int)
            code = (code << 1) | bit
            r = self.stored(r, bit) + copies + self.draw(self.p.noise_sample_hold_na, size)
        return code


def ideal_code(vin):
    x = (np.asarray(vin, dtype=float) - V_ZERO) / LSB_V
    return np.clip(np.floor(x), 0, CODES - 1).astype(int)


# LINEARITY

OVERRANGE_LSB = 16  # the ramp's reach past each end, so an offset still leaves both end codes


def ramp(points_per_code):
    """A fine, uniform input ramp over the input range and OVERRANGE_LSB past each end."""
    count = (CODES + 2 * OVERRANGE_LSB) * points_per_code
    start = V_ZERO - OVERRANGE_LSB * LSB_V
    return start + (np.arange(count) + 0.5) * LSB_V / points_per_code


def linearity(codes, points_per_code):
    """DNL and end-point INL in LSB from a ramp's code histogram, and the missing codes 1 to 254.

    The ramp must be uniform and run past both end codes, so codes 0 and 255 absorb the
    overrange and codes 1 to 254 each count their width in ramp points.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 16 * CODES:
        raise ModelError("the ramp needs at least 16 points a code")
    if codes.min() < 0 or codes.max() >= CODES:
        raise ModelError("a code lies outside 0 to 255")
    hits = np.bincount(codes, minlength=CODES)
    if hits[0] == 0 or hits[CODES - 1] == 0:
        raise ModelError("the ramp does not reach both end codes")
    inner = hits[1:CODES - 1]
    width = inner / points_per_code
    missing = int(np.count_nonzero(inner == 0))
    # transitions T_1 .. T_255 in LSB from the ramp's start, end points on a line
    transitions = np.cumsum(hits[:CODES - 1]) / points_per_code
    line = np.linspace(transitions[0], transitions[-1], CODES - 1)
    step = (transitions[-1] - transitions[0]) / (CODES - 2)
    if step <= 0:
        raise ModelError("every transition lies at one input: the transfer has no span")
    dnl = width / step - 1
    inl = (transitions - line) / step
    return {"dnl": dnl, "inl": inl, "dnl_lsb": float(np.max(np.abs(dnl))),
            "inl_lsb": float(np.max(np.abs(inl))), "missing_codes": missing}


# SPECTRUM

def coherent_sine(samples, cycles, amplitude_fraction=0.995):
    """A sine over the input range with a whole, odd number of cycles in the record."""
    if math.gcd(samples, cycles) != 1:
        raise ModelError("cycles and samples must be coprime for a coherent record")
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    middle = V_ZERO + V_SPAN / 2
    return middle + amplitude_fraction * V_SPAN / 2 * np.sin(phase + 0.1)


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 64:
        raise ModelError("a spectrum needs at least 64 samples")
    if not 0 < cycles < codes.size // 2:
        raise ModelError("the signal bin lies outside the spectrum")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise ModelError("no signal in the record")
    if rest <= 0:
        return math.inf
    return float(10 * np.log10(signal / rest))


def spectrum_db(codes):
    """Power of each bin in dB relative to the largest, for plots."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    return 10 * np.log10(power / power.max() + 1e-30)


# SWITCH-LEVEL CORE
# The same cells as switches on one bus, for the sequencer's bench. A cell whose gate switch
# opens stores what balances the bus at that instant, so the phases alone make the conversion.

CONTROLS = ("in_on", "ref_on", "ped_on", "h_on", "a_on", "b_on",
            "h_smp", "a_smp", "b_smp", "cmp_on", "cmp_rst", "cmp_strobe")


class AnalogCore:
    """The analog part seen by the sequencer: call apply() with every change of its outputs."""

    def __init__(self, parameters=None, seed=1, noise=False):
        self.p = parameters or Parameters()
        self.equations = Converter(self.p, seed=seed, noise=noise)
        self.vin = V_ZERO
        self.cells = {"h": math.nan, "a": math.nan, "b": math.nan}  # signal current each sinks
        self.levels = {name: 0 for name in CONTROLS}
        self.levels["cmp_rst"] = 1
        self.decision = 0
        self.errors = []

    def set_input(self, vin):
        self.vin = float(vin)

    def bus_sources(self, levels):
        """Signal currents pushed onto the bus by the sources that are on it."""
        p = self.p
        total = 0.0
        if levels["in_on"]:
            total += float(self.equations.first_residue(self.vin)) + p.i_ref / 8  # r0 + I_ped
        if levels["ped_on"]:
            total += p.i_ref / 8
        if levels["ref_on"]:
            total += p.i_ref
        return total

    def bus_cells(self, levels, exclude=None):
        return [name for name in self.cells if levels[f"{name}_on"] and name != exclude]

    def sample(self, name, levels):
        """The cell's gate switch opens: it keeps sinking what balances the bus at that instant."""
        if not levels[f"{name}_on"]:
            self.cells[name] = math.nan  # sampled on VPARK, holds nothing of use
            return
        others = self.bus_cells(levels, exclude=name)
        balance = self.bus_sources(levels) - sum(self.cells[other] for other in others)
        draw = self.equations.draw
        if name == "h" and others == ["a", "b"]:
            # H takes b I_ref - (A + B) = -r': the transfer into H on top of the copies' error
            r = 0.5 * (self.cells["a"] + self.cells["b"])
            bit = int(levels["ref_on"])
            transfer = self.equations.stored(r, bit) - (2 * r - bit * self.p.i_ref) \
                - (self.equations.doubled(r) - 2 * r)
            value = balance - float(transfer) + float(draw(self.p.noise_sample_hold_na, 1)[0])
        elif name == "h":
            value = balance + float(draw(self.p.noise_sample_pedestal_na, 1)[0])
        elif levels["in_on"]:
            value = balance + float(draw(self.p.noise_sample_in_na, 1)[0])
        elif others == ["h"]:
            # a copy of H carries half the doubled residue's error
            r = -self.cells["h"]
            value = balance + 0.5 * float(self.equations.doubled(r) - 2 * r)
            value += float(draw(self.p.noise_sample_copy_na, 1)[0])
        else:
            value = balance
        self.cells[name] = value

    def strobe(self, levels):
        if not levels["cmp_on"] or levels["cmp_rst"]:
            self.errors.append("strobe with the comparator off the bus or in reset")
            return
        i_ab = sum(self.cells[name] for name in self.bus_cells(levels))
        if math.isnan(i_ab):
            self.errors.append("the comparator reads a cell that holds nothing")
            self.decision = 0
            return
        noise = float(self.equations.draw(self.p.noise_cmp_na, 1)[0])
        into_comparator = self.bus_sources(levels) - i_ab + noise
        self.decision = int(into_comparator < self.p.cmp_offset_na * 1e-9)

    def apply(self, levels):
        """New control levels; gate switches act on falling edges, the strobe on its rising edge."""
        unknown = [name for name in CONTROLS if name not in levels]
        if unknown:
            raise ModelError(f"controls missing: {', '.join(unknown)}")
        before = self.levels
        for name in ("h", "a", "b"):
            if before[f"{name}_smp"] and not levels[f"{name}_smp"]:
                self.sample(name, before)
        if levels["cmp_strobe"] and not before["cmp_strobe"]:
            self.strobe(levels)
        self.levels = dict(levels)
        return self.decision
