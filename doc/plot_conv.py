#!/usr/bin/env python3
"""Plot a conv run's staircase: codes against input and their error from the fitted line."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def main(arguments):
    if len(arguments) != 3:
        print("usage: plot_conv.py RUN_FOLDER TITLE OUTPUT.png", file=sys.stderr)
        return 2
    folder, title, output = arguments
    columns = ["time", "v(vin)", "v(vdd)", "v(start)", "v(done)", "v(sout)"]
    columns += [f"v(dout{bit})" for bit in range(measure.BITS)]
    table = measure.read_table(os.path.join(folder, "conv.dat"), columns)
    conversions = measure.decode_conversions(table, 8, max(table["v(vdd)"]))
    inputs = [(vin - measure.V_ZERO) / measure.LSB_V for vin, _, _, _ in conversions]
    codes = [parallel for _, parallel, _, _ in conversions]
    offset, slope = measure.line_fit(inputs, codes)
    errors = [code - (offset + slope * x) for x, code in zip(inputs, codes)]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(inputs, codes, "o", label="DOUT")
    upper.plot([0, 256], [offset, offset + 256 * slope], "-", linewidth=0.8, label="fitted line")
    upper.set_ylabel("code")
    upper.set_title(title, fontsize=9)
    upper.legend(fontsize=8)
    lower.axhspan(-1, 1, color="0.9")
    lower.plot(inputs, errors, "o-")
    lower.set_ylim(-1.5, 1.5)
    lower.set_xlabel("input (LSB above 0.08 V)")
    lower.set_ylabel("error (LSB)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
