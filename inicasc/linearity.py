#------------------------------------------------------------------------------
# linearity.py   code-density DNL and INL of the model pipeline
#------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from inicasc import MeasurementError, model, pipeline
from inicasc.checks import values
from inicasc.spectrum import full_scale

# 104851 cycles in 2^20 samples (0.99994 MHz at 10 MS/s) visit every phase
# once. The sine overdrives the +/-1 V span by 2 % so both end codes are hit.
SAMPLES     = 2 ** 20
CYCLES      = 104851
AMPLITUDE_V = 1.02

FIGURES = ("dnl_min_lsb", "dnl_max_lsb", "inl_min_lsb", "inl_max_lsb", "missing_codes")


# -- code density --------------------------------------------------------------

def histogram(codes, bits=10):
    """Hits of every code of a record."""
    size = full_scale(bits)
    codes = values(codes, "codes")
    if not np.all(codes == np.round(codes)):
        raise MeasurementError("codes holds a value that is not a whole number")
    if codes.min() < 0 or codes.max() > size - 1:
        raise MeasurementError(f"codes run from {codes.min():g} to {codes.max():g}, "
                               f"outside 0 to {size - 1}")
    return np.bincount(codes.astype(int), minlength=size)


def sine_transitions(hits):
    """Transition levels of an overdriven sine histogram, in units of its amplitude.

    Level k lies between codes k - 1 and k, so the first is level 1.
    """
    if hits[0] == 0 or hits[-1] == 0:
        raise MeasurementError("the record misses an end code, so the sine does not "
                               "overdrive the converter")
    cumulative = np.cumsum(hits)[:-1]
    return -np.cos(np.pi * cumulative / hits.sum())


def dnl_inl(codes, bits=10):
    """DNL of the inner codes and endpoint INL of the transitions, in LSB."""
    levels = sine_transitions(histogram(codes, bits))
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(len(levels))
    return dnl, inl


def figures(codes, bits=10):
    """Extremes of DNL and INL and the count of missing inner codes."""
    dnl, inl = dnl_inl(codes, bits)
    return {
        "dnl_min_lsb":   float(dnl.min()),
        "dnl_max_lsb":   float(dnl.max()),
        "inl_min_lsb":   float(inl.min()),
        "inl_max_lsb":   float(inl.max()),
        "missing_codes": int(np.sum(histogram(codes, bits)[1:-1] == 0)),
    }


# -- command -------------------------------------------------------------------

def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m inicasc.linearity OUTDIR BENCH_LOG", file=sys.stderr)
        return 2
    folder, log = Path(argv[0]), Path(argv[1])
    try:
        parameters = dict(model.read_parameters(log), SEED=1)
        folder.mkdir(parents=True, exist_ok=True)
        codes = pipeline.simulate(folder, parameters, SAMPLES, CYCLES, AMPLITUDE_V,
                                  name="linearity")
        result = figures(codes, pipeline.BITS)
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{SAMPLES} samples, {CYCLES} cycles, {AMPLITUDE_V} V amplitude, "
          f"parameters of {log}")
    for name in FIGURES:
        print(f"{name} = {result[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
