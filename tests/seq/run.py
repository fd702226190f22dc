#!/usr/bin/env python3
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = ROOT / "rtl" / "adc8_seq.sv"
TOP = "adc8_seq"

# Each module runs in a simulation of its own, so the reset test sees time zero.
TESTS = {
    "seq_reset": ("reset_from_time_zero", "reset_during_conversion"),
    "seq_bench": ("conversions_ideal", "conversions_nonideal", "enable_stop_and_resume"),
}


class BenchError(Exception):
    pass


# RESULTS
# A skipped test counts as failed, and a missing, unnamed or repeated one stops the bench.

def read_results(path, expected):
    """Failed test names of one results file, which must hold every expected test."""
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise BenchError(f"{path}: no results file") from None
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: unreadable results ({error})") from None
    seen = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a test case without a name")
        if name in seen:
            raise BenchError(f"{path}: {name} reported twice")
        verdicts = [child.tag for child in case if child.tag in ("failure", "error", "skipped")]
        seen[name] = verdicts
    missing = [name for name in expected if name not in seen]
    if missing:
        raise BenchError(f"{path}: {len(seen)} tests reported, {', '.join(missing)} missing")
    unknown = [name for name in seen if name not in expected]
    if unknown:
        raise BenchError(f"{path}: unexpected tests {', '.join(unknown)}")
    return [name for name in expected if seen[name]]


def failure_messages(path):
    root = ElementTree.parse(path).getroot()
    for case in root.iter("testcase"):
        for child in case:
            if child.tag in ("failure", "error", "skipped"):
                yield case.get("name"), (child.get("message") or child.tag).splitlines()[0][:300]


# BUILD AND RUN

def tail(path, lines=15):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"({path} unreadable)"


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq").resolve()
    work.mkdir(parents=True, exist_ok=True)
    sys.path[:0] = [str(HERE), str(ROOT / "model")]
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=work / "sim", clean=True,
                     timescale=("1ns", "1ps"), log_file=work / "build.log")
    except (RuntimeError, subprocess.CalledProcessError, SystemExit) as error:
        print(f"seq_tb: {RTL.name} did not compile ({error})")
        print(tail(work / "build.log"))
        return 2

    failed = []
    for module, expected in TESTS.items():
        results = work / module / "results.xml"
        results.unlink(missing_ok=True)
        try:
            runner.test(test_module=module, hdl_toplevel=TOP, build_dir=work / "sim",
                        test_dir=work / module, results_xml=str(results),
                        log_file=work / module / "sim.log", seed=1)
        except (RuntimeError, subprocess.CalledProcessError, SystemExit) as error:
            print(f"seq_tb: {module} simulation exited with {error}")
        try:
            failed_here = read_results(results, expected)
        except BenchError as error:
            print(f"seq_tb: {error}")
            print(tail(work / module / "sim.log"))
            return 2
        for name in expected:
            print(f"{module}.{name}: {'FAIL' if name in failed_here else 'pass'}")
        for name, message in failure_messages(results):
            print(f"  {name}: {message}")
        failed += failed_here

    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
