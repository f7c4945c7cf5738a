#------------------------------------------------------------------------------
# spectrum.py   FFT figures of a coherently sampled code record
#------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from inicasc import MeasurementError
from inicasc.checks import number, positive, read_text, values

# Shortest record, so that the noise floor has bins enough for its median
MIN_SAMPLES = 64

# Leakage test of the signal bin. A coherent record leaves only noise in the
# two bins either side of the signal, so their mean power must stay within
# LEAKAGE_FACTOR of the floor. The floor is the median bin, but never less than
# the quantisation noise of an ideal converter spread over the bins, because a
# noise-free record has a structured spectrum whose median lies far below it.
NEIGHBOURS     = (-2, -1, 1, 2)
LEAKAGE_FACTOR = 30.0

# Bins of an ideal record can be exactly zero, so the file is floored here
FLOOR_DBFS = -300.0


def db(ratio):
    return 10 * math.log10(ratio)


def whole(value, name):
    """A whole number as an int."""
    result = number(value, name)
    if not result.is_integer():
        raise MeasurementError(f"{name} must be a whole number, got {result:g}")
    return int(result)


def full_scale(bits):
    bits = whole(bits, "bits")
    if bits < 1:
        raise MeasurementError(f"bits must be at least 1, got {bits}")
    return 2 ** bits


# -- records -------------------------------------------------------------------

def read_codes(path, samples, bits=10):
    """Output codes of a bench file, one integer a line."""
    samples = whole(samples, "samples")
    top = full_scale(bits) - 1
    lines = read_text(path).splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty")

    codes = []
    for row, line in enumerate(lines, start=1):
        try:
            codes.append(int(line))
        except ValueError:
            raise MeasurementError(f"{path}: line {row} is not an integer code ({line!r})") from None
    codes = np.array(codes)

    if len(codes) != samples:
        raise MeasurementError(f"{path}: {len(codes)} codes, {samples} expected")
    if codes.min() < 0 or codes.max() > top:
        raise MeasurementError(f"{path}: codes run from {codes.min()} to {codes.max()}, "
                               f"outside 0 to {top}")
    return codes


def record_values(record, bits):
    """A record of codes in the converter's range."""
    top = full_scale(bits) - 1
    record = values(record, "record", minimum=MIN_SAMPLES)
    if record.min() < 0 or record.max() > top:
        raise MeasurementError(f"record runs from {record.min():g} to {record.max():g}, "
                               f"outside 0 to {top}")
    return record


# -- spectrum ------------------------------------------------------------------

def power_spectrum(record, bits=10):
    """Power of every bin from DC to Nyquist, relative to a full-scale sine."""
    record = record_values(record, bits)
    samples = len(record)
    amplitude = full_scale(bits) / 2

    power = 2 * np.abs(np.fft.rfft(record) / samples) ** 2
    power[0] /= 2
    if samples % 2 == 0:
        power[-1] /= 2
    return power / (amplitude ** 2 / 2)


def spectrum_dbfs(record, sample_rate_hz, bits=10):
    """Bin frequencies in Hz and powers in dBFS, for a plot."""
    sample_rate_hz = positive(sample_rate_hz, "sample_rate_hz")
    power = power_spectrum(record, bits)
    freq = np.arange(len(power)) * sample_rate_hz / len(record)
    floor = 10 ** (FLOOR_DBFS / 10)
    return freq, 10 * np.log10(np.maximum(power, floor))


def write_spectrum(path, freq, dbfs):
    lines = ["frequency_hz power_dbfs"]
    lines += [f"{f:.9g} {p:.6f}" for f, p in zip(freq, dbfs)]
    Path(path).write_text("\n".join(lines) + "\n")


# -- coherence -----------------------------------------------------------------

def quantisation_floor(bits, bins):
    """Ideal quantisation noise of one bin, relative to a full-scale sine."""
    amplitude = full_scale(bits) / 2
    return (1 / 12) / (amplitude ** 2 / 2) / bins


def signal_bin(power, samples, cycles, bits=10):
    """Bin of the input, checked for coherent sampling."""
    cycles = number(cycles, "cycles")
    if not cycles.is_integer():
        raise MeasurementError(f"{cycles:g} cycles in the record is not a whole number, "
                               f"so the input is not coherent")
    cycles = int(cycles)
    if not 0 < cycles < samples / 2:
        raise MeasurementError(f"{cycles} cycles lies outside 1 to {(samples - 1) // 2} "
                               f"for {samples} samples")
    if math.gcd(cycles, samples) != 1:
        raise MeasurementError(f"{cycles} cycles shares a factor with {samples} samples, "
                               f"so its samples repeat within the record")

    if not np.any(power[1:] > 0):
        raise MeasurementError("the record is constant")
    largest = int(np.argmax(power[1:])) + 1
    if largest != cycles:
        raise MeasurementError(f"the largest bin is {largest}, not the input's bin {cycles}")

    signal = power[cycles]
    floor = max(np.median(np.delete(power[1:], cycles - 1)),
                quantisation_floor(bits, len(power) - 1))
    neighbours = [cycles + offset for offset in NEIGHBOURS if 0 < cycles + offset < len(power)]
    leakage = np.mean(power[neighbours])
    if leakage > LEAKAGE_FACTOR * floor:
        raise MeasurementError(f"the bins next to the signal hold {db(leakage / signal):.1f} dBc, "
                               f"{db(leakage / floor):.1f} dB over the floor, so the signal "
                               f"leaks from bin {cycles} and the record is not coherent")
    return cycles


# -- figures -------------------------------------------------------------------

def figures(record, cycles, bits=10):
    """Signal power, SNDR, SFDR and ENOB of a coherent record without a window."""
    power = power_spectrum(record, bits)
    index = signal_bin(power, len(record), cycles, bits)

    signal = power[index]
    rest = np.delete(power[1:], index - 1)
    if rest.sum() == 0:
        raise MeasurementError("the record holds no noise or distortion, so SNDR is unbounded")

    sndr = db(signal / rest.sum())
    return {
        "signal_dbfs": db(signal),
        "sndr_db":     sndr,
        "sfdr_db":     db(signal / rest.max()),
        "enob_bits":   (sndr - 1.76) / 6.02,
    }
