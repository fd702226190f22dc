#!/usr/bin/env python3
"""Plot a model run's DNL and INL against code, and its SNDR spectrum."""

import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import adc8_model as model  # noqa: E402
import run_model  # noqa: E402


def main(arguments):
    if len(arguments) != 4:
        print("usage: plot_model.py RUN_FOLDER TITLE LINEARITY.png SPECTRUM.png", file=sys.stderr)
        return 2
    folder, title, linearity_png, spectrum_png = arguments
    parameters = model.Parameters.load(os.path.join(folder, "parameters.json"))
    ramp, sndr = run_model.figures(parameters)

    # DNL AND INL
    codes = np.arange(1, model.CODES - 1)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.2), sharex=True)
    upper.axhspan(-0.5, 0.5, color="0.92")
    upper.plot(codes, ramp["dnl"], linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"{title}: DNL {ramp['dnl_lsb']:.3f}, INL {ramp['inl_lsb']:.3f} LSB",
                    fontsize=9)
    lower.axhspan(-1, 1, color="0.92")
    lower.plot(np.arange(1, model.CODES), ramp["inl"], linewidth=0.8)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axis, limit in ((upper, 0.6), (lower, 1.2)):
        axis.set_ylim(-limit, limit)
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(linearity_png, dpi=90)

    # SPECTRUM
    converter = model.Converter(parameters, seed=run_model.SEED)
    converter.convert(model.ramp(run_model.POINTS_PER_CODE))  # same draws as the figures
    sine = converter.convert(model.coherent_sine(run_model.SINE_SAMPLES, run_model.SINE_CYCLES))
    power = model.spectrum_db(sine)
    frequency = np.arange(power.size) / run_model.SINE_SAMPLES
    figure, axis = plt.subplots(figsize=(5.5, 3.0))
    axis.plot(frequency[1:], power[1:], linewidth=0.6)
    axis.set_xlabel("frequency (fraction of the sample rate)")
    axis.set_ylabel("dB relative to the signal")
    axis.set_ylim(-110, 5)
    axis.set_title(f"{title}: SNDR {sndr:.1f} dB, {run_model.SINE_SAMPLES} samples", fontsize=9)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(spectrum_png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
