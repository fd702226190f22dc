"""The conv bench: the whole converter on the staircase and, beside it, the model's block decks.

Both run at signoff's corner, one ngspice thread each, so the model's parameters come from the
same run as the staircase and the staircase's wall time does not grow.
"""

import io
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from contextlib import redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
sys.path.insert(0, HERE)

import adc8_model as model  # noqa: E402
import blocks  # noqa: E402
import measure  # noqa: E402

STEP = re.compile(r"^step vin_mv = (\S+) ideal_lsb = \S+ code = (\d+) ")


def staircase(folder):
    """measure.py's figures, printed, and the steps' inputs and codes."""
    text = io.StringIO()
    with redirect_stdout(text):
        measure.measure_conv(folder)
    steps = []
    for line in text.getvalue().splitlines():
        print(line)
        match = STEP.match(line)
        if match:
            steps.append((float(match.group(1)) * 1e-3, int(match.group(2))))
    if not steps:
        raise model.ModelError("measure.py printed no steps")
    return steps


def model_difference(parameters, steps):
    """Largest |model code - transistor code|; the transistors are noiseless, so is the model."""
    converter = model.Converter(parameters, noise=False)
    worst = 0
    for vin, code in steps:
        predicted = int(converter.convert(vin)[0])
        print(f"model vin_mv = {vin * 1e3:.3f} code = {code} model_code = {predicted}")
        worst = max(worst, abs(predicted - code))
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    converter_folder = os.path.join(folder, "conv")
    try:
        if not header or not netlist:
            raise model.ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        with ThreadPoolExecutor(max_workers=2) as pool:
            transistors = pool.submit(blocks.run_deck, "conv", "benches/conv.sp",
                                      converter_folder, header, netlist,
                                      ["conv.dat", "conv_steps.txt"])
            fitted = pool.submit(blocks.parameters_at_corner, folder, 1)
            transistors.result()
            parameters = fitted.result()
        steps = staircase(converter_folder)
        difference = model_difference(parameters, steps)
    except (model.ModelError, measure.MeasureError) as error:
        print(f"conv: {error}", file=sys.stderr)
        return 1
    blocks.print_parameters(parameters)
    print(f"model_diff_lsb = {difference}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
