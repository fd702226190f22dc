"""Block simulations behind the model's parameters, run at signoff's corner, and their fits."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from adc8_model import ModelError, Parameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# deck, files it writes that the fit reads, parameters set apart from the deck's own
# The fit of the doubling needs five residues with b = 1 and three with b = 0, not nine and
# five, which takes dbl's run time from 14 transients to 8.
BLOCK_DECKS = {
    "dbl": ("benches/dbl.sp", ["dbl.csv"], {"stride": "2"}),
    "fe": ("benches/fe.sp", [], {}),
    "droop": ("benches/droop.sp", [], {}),
    "cmp_ofs": ("benches/cmp_ofs.sp", [], {}),
    "noise": ("benches/noise.sp", [], {}),
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


# DECKS

def inline(path, seen=()):
    """A deck's text with every .include of the project's own files put in place."""
    if path in seen:
        raise ModelError(f"{path} includes itself")
    with open(path) as handle:
        lines = handle.read().splitlines()
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            out.extend(inline(os.path.join(ROOT, match.group(1)), seen + (path,)))
        else:
            out.append(line.replace("$ROOT", ROOT))
    return out


def set_parameters(lines, parameters, source):
    """Each named .param line of the deck, given another value."""
    out = list(lines)
    for name, value in parameters.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=\s*\S+\s*$")
        places = [index for index, line in enumerate(out) if pattern.match(line)]
        if len(places) != 1:
            raise ModelError(f"{source}: expected one line '.param {name}=...'")
        out[places[0]] = f".param {name}={value}"
    return out


def write_deck(source, folder, header, netlist, parameters=None):
    """The deck as signoff runs it: title, the corner's header and cells, then the body."""
    os.makedirs(folder, exist_ok=True)
    lines = set_parameters(inline(os.path.join(ROOT, source)), parameters or {}, source)
    body = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(body) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    return path


def run_deck(name, source, folder, header, netlist, outputs, parameters=None):
    deck = write_deck(source, folder, header, netlist, parameters)
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        raise ModelError(f"{name}: ngspice exited with {status}, see {log}")
    if re.search(r"^\s*Error", text, re.MULTILINE):
        raise ModelError(f"{name}: ngspice reported an error, see {log}")
    for output in outputs:
        if not os.path.exists(os.path.join(folder, output)):
            raise ModelError(f"{name}: no {output}, see {log}")
    return text


def figures(text, name):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise ModelError(f"{name}: {match.group(1)} is not finite")
        values[match.group(1)] = value
    return values


def simulate(folder, names=tuple(BLOCK_DECKS), workers=2):
    """Run the block decks at the corner that signoff gives, each in its own folder."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner and the cells")
    for path in (header, netlist):
        if not os.path.exists(path):
            raise ModelError(f"{path}: no such file")

    def one(name):
        source, outputs, parameters = BLOCK_DECKS[name]
        where = os.path.join(folder, name)
        return name, where, run_deck(name, source, where, header, netlist, outputs, parameters)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, names))
    return {name: (where, figures(text, name)) for name, where, text in results}


# FITS

def need(values, name, deck):
    if name not in values:
        raise ModelError(f"{deck} printed no {name}")
    return values[name]


def read_doubling(path):
    """Rows of dbl.csv by case: residue, measured and ideal currents in A."""
    if not os.path.exists(path):
        raise ModelError(f"{path}: no such file")
    cases = {}
    with open(path) as handle:
        header = handle.readline().strip().split(",")
        if header != ["case", "residue", "measured", "ideal"]:
            raise ModelError(f"{path}: unexpected header {header}")
        for number, line in enumerate(handle, start=2):
            fields = line.strip().split(",")
            if len(fields) != 4:
                raise ModelError(f"{path}:{number}: expected 4 fields")
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise ModelError(f"{path}:{number}: not a number") from None
            cases.setdefault(fields[0], []).append(values)
    for case, least in (("doubled", 3), ("stored_b1", 2), ("stored_b0", 2)):
        if len(cases.get(case, [])) < least:
            raise ModelError(f"{path}: fewer than {least} rows of {case}")
    return {case: np.array(rows) for case, rows in cases.items()}


def fit_doubling(cases, i_ref):
    """Doubled error against 2r as inj + gain 2r + bow (2r/I_ref)^2, stored error as a line."""
    doubled = cases["doubled"]
    twice = doubled[:, 2]
    error = doubled[:, 1] - twice
    design = np.column_stack([np.ones_like(twice), twice, (twice / i_ref) ** 2])
    inj, gain, bow = np.linalg.lstsq(design, error, rcond=None)[0]
    fitted = {"doubled_inj_na": inj * 1e9, "doubled_gain_err_pct": gain * 100,
              "doubled_bow_na": bow * 1e9}

    # the stored residue is read back through one copy, whose own error is half the doubled one
    def copy_error(current):
        return 0.5 * (inj + gain * 2 * current + bow * (2 * current / i_ref) ** 2)

    for bit in (0, 1):
        rows = cases[f"stored_b{bit}"]
        ideal = rows[:, 2]
        error = rows[:, 1] - ideal - copy_error(rows[:, 1])
        gain_b, inj_b = np.polyfit(ideal, error, 1)
        fitted[f"stored_b{bit}_inj_na"] = inj_b * 1e9
        fitted[f"stored_b{bit}_gain_err_pct"] = gain_b * 100
    return fitted


def fit(results):
    """Parameters from the block decks' figures and files."""
    dbl_folder, dbl = results["dbl"]
    _, fe = results["fe"]
    _, droop = results["droop"]
    _, comparator = results["cmp_ofs"]
    _, noise = results["noise"]
    i_ref = need(dbl, "i_ref_ua", "dbl") * 1e-6
    values = fit_doubling(read_doubling(os.path.join(dbl_folder, "dbl.csv")), i_ref)
    values.update(
        i_ref_ua=i_ref * 1e6,
        front_offset_lsb=need(fe, "front_offset_lsb", "fe"),
        front_gain_err_pct=need(fe, "gain_err_pct", "fe"),
        cmp_offset_na=0.5 * (need(comparator, "offset_zero_na", "cmp_ofs")
                             + need(comparator, "offset_full_na", "cmp_ofs")),
        droop_copy_na=need(droop, "droop_copy_na", "droop"),
        droop_hold_na=need(droop, "droop_h_na", "droop"),
    )
    for name in ("noise_sample_in_na", "noise_sample_pedestal_na", "noise_sample_copy_na",
                 "noise_sample_hold_na", "noise_cmp_na"):
        values[name] = need(noise, name, "noise")
    return Parameters(**{name: float(value) for name, value in values.items()})


def parameters_at_corner(folder, workers=2):
    """Simulate the blocks in folder/blocks, fit, and keep the parameters in folder."""
    results = simulate(os.path.join(folder, "blocks"), workers=workers)
    parameters = fit(results)
    parameters.save(os.path.join(folder, "parameters.json"))
    return parameters


def print_parameters(parameters, stream=sys.stdout):
    for name, value in vars(parameters).items():
        print(f"{name} = {value:.6g}", file=stream)
