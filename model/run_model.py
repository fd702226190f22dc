"""The model bench: block decks at signoff's corner, the fit, then linearity and SNDR."""

import os
import sys

import adc8_model as model
from blocks import parameters_at_corner, print_parameters

# With the noise draws, a code's count in the ramp scatters by about sqrt(points) / points;
# at 64 points a code that scatter alone read 0.3 LSB of DNL, at 1024 it stays under 0.05.
POINTS_PER_CODE = 1024
SINE_SAMPLES = 4096
SINE_CYCLES = 67
SEED = 20261223


def figures(parameters, seed=SEED):
    converter = model.Converter(parameters, seed=seed)
    ramp = model.linearity(converter.convert(model.ramp(POINTS_PER_CODE)), POINTS_PER_CODE)
    sine = converter.convert(model.coherent_sine(SINE_SAMPLES, SINE_CYCLES))
    return ramp, model.sndr_db(sine, SINE_CYCLES)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        parameters = parameters_at_corner(folder)
        ramp, sndr = figures(parameters)
    except model.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_parameters(parameters)
    print(f"dnl_lsb = {ramp['dnl_lsb']:.4f}")
    print(f"inl_lsb = {ramp['inl_lsb']:.4f}")
    print(f"missing_codes = {ramp['missing_codes']}")
    print(f"sndr_db = {sndr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
