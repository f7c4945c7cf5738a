#------------------------------------------------------------------------------
# residue.py   residue, code and common-mode figures of the stage
#------------------------------------------------------------------------------

import numpy as np

from inicasc import MeasurementError
from inicasc.checks import number, positive, values

# Input-referred LSB of a 10-bit converter with a 2 V differential span
LSB = 2.0 / 1024

# Logic thresholds as fractions of vdd
LOGIC_HIGH = 0.7
LOGIC_LOW  = 0.3

PIN_CODES = {
    (True,  True):  +1,
    (False, True):   0,
    (False, False): -1,
    (True,  False): None,
}


# -- codes ---------------------------------------------------------------------

def ideal_code(vin, threshold=0.25):
    """Ideal 1.5-bit decision for a differential input in volts."""
    vin = number(vin, "vin")
    threshold = positive(threshold, "threshold")
    if vin > threshold:
        return +1
    if vin < -threshold:
        return -1
    return 0


def _bit(level, name):
    if isinstance(level, (bool, np.bool_)):
        return bool(level)
    if isinstance(level, (int, np.integer)) and level in (0, 1):
        return bool(level)
    raise MeasurementError(f"{name} must be a logic level (bool or 0/1), got {level!r}")


def pin_code(dh, dl):
    """Sub-ADC code from the dh and dl pins, None for the invalid pair."""
    return PIN_CODES[(_bit(dh, "dh"), _bit(dl, "dl"))]


def pin_level(volts, vdd):
    """Logic level of a pin voltage, None in the middle band."""
    volts = number(volts, "volts")
    vdd = positive(vdd, "vdd")
    if volts > LOGIC_HIGH * vdd:
        return True
    if volts < LOGIC_LOW * vdd:
        return False
    return None


def logic_level(volts, vdd):
    """Logic level of a pin voltage, with no decision in the middle band."""
    level = pin_level(volts, vdd)
    if level is not None:
        return level
    raise MeasurementError(f"pin at {volts:.3f} V is undecided (between {LOGIC_LOW * vdd:.3f} V "
                           f"and {LOGIC_HIGH * vdd:.3f} V)")


def _levels(vin, vres, codes):
    vin = values(vin, "vin")
    vres = values(vres, "vres")
    if isinstance(codes, (str, bytes)) or codes is None:
        raise MeasurementError("codes must be a sequence of pin codes")
    codes = list(codes)
    if not len(vin) == len(vres) == len(codes):
        raise MeasurementError(f"vin, vres and codes have {len(vin)}, {len(vres)} and "
                               f"{len(codes)} entries")
    for index, code in enumerate(codes):
        if code is not None and (isinstance(code, (bool, np.bool_)) or code not in (-1, 0, 1)):
            raise MeasurementError(f"code {code!r} at level {index} is not -1, 0, +1 or None")
    return vin, vres, codes


# -- residue -------------------------------------------------------------------

def residue_error_lsb(vin, vres, codes, vref=1.0):
    """Worst input-referred residue or code error over the levels, in LSB."""
    vin, vres, codes = _levels(vin, vres, codes)
    vref = positive(vref, "vref")

    worst = 0.0
    for level, residue, code in zip(vin, vres, codes):
        ideal = ideal_code(level)
        error = abs(residue - (2 * level - ideal * vref)) / 2 / LSB
        if code is None:
            error = max(error, 2 * vref / 2 / LSB)
        elif code != ideal:
            error = max(error, abs(code - ideal) * vref / 2 / LSB)
        worst = max(worst, error)
    return worst


def gain_error_pct(vin, vres, codes):
    """Worst deviation of the residue slope from two over the code regions, in %."""
    vin, vres, codes = _levels(vin, vres, codes)
    regions = np.array([ideal_code(level) for level in vin])

    errors = []
    for region in (-1, 0, +1):
        inside = regions == region
        if len(np.unique(vin[inside])) < 2:
            continue
        x = vin[inside] - vin[inside].mean()
        y = vres[inside] - vres[inside].mean()
        slope = np.sum(x * y) / np.sum(x * x)
        errors.append(abs(slope - 2) / 2 * 100)
    if not errors:
        raise MeasurementError("no code region holds two distinct input levels")
    return float(max(errors))


def offset_mv(vin, vres, codes):
    """Mean residue error over the levels, referred to the input, in mV."""
    vin, vres, codes = _levels(vin, vres, codes)
    ideal = np.array([2 * level - ideal_code(level) for level in vin])
    return float(np.mean(vres - ideal) / 2 * 1e3)


def held_residue(cs_p, cf_p, sum_p, cs_n, cf_n, sum_n):
    """Differential residue held on equal Cs and Cf units by their floating summing plates, in V."""
    plates = [number(value, name) for value, name in
              ((cs_p, "cs_p"), (cf_p, "cf_p"), (sum_p, "sum_p"),
               (cs_n, "cs_n"), (cf_n, "cf_n"), (sum_n, "sum_n"))]
    cs_p, cf_p, sum_p, cs_n, cf_n, sum_n = plates
    return ((cs_p + cf_p) / 2 - sum_p) - ((cs_n + cf_n) / 2 - sum_n)


# -- common mode ---------------------------------------------------------------

def cm_error_mv(vcm_out, vcm_target):
    """Worst output common-mode distance from its target, in mV."""
    vcm_out = values(vcm_out, "vcm_out")
    vcm_target = number(vcm_target, "vcm_target")
    return float(np.max(np.abs(vcm_out - vcm_target)) * 1e3)


def cm_offset_mv(vcm_out, vcm_target):
    """Mean output common-mode distance from its target over the levels, signed, in mV."""
    vcm_out = values(vcm_out, "vcm_out")
    vcm_target = number(vcm_target, "vcm_target")
    return float(np.mean(vcm_out - vcm_target) * 1e3)


def cmfb_share(i_cmfb, i_tail):
    """Fraction of the tail current carried by the CMFB devices."""
    i_tail = positive(i_tail, "i_tail")
    i_cmfb = positive(i_cmfb, "i_cmfb")
    if i_cmfb > i_tail:
        raise MeasurementError(f"CMFB current {i_cmfb:g} A exceeds the tail current {i_tail:g} A, "
                               f"so the two are likely swapped")
    return i_cmfb / i_tail
