#------------------------------------------------------------------------------
# post.py   figures of the inicasc benches from their ngspice output
#------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from inicasc import (MeasurementError, decision, headroom, loop, noise, power, powerdown,
                     residue, settle, stress, threshold, wrdata)
from inicasc.waveform import mean_between, value_at

# Clock of the stage benches. The input is read 1.5 ns before phi1e falls,
# because the summing switch kicks the input pins through Cs and Cf as it opens.
# The residue is read 0.1 ns before phi2e falls, the instant at which the next
# stage's summing switch freezes the charge that it holds.
PERIOD       = 100e-9
INPUT_SAMPLE = 45e-9
PHI2_START   = 50e-9
PHI2_SAMPLE  = 96.4e-9

# Settling bench, amplify phase lengthened to 200 ns, read as above
SETTLE_PERIOD = 250e-9
SETTLE_STOP   = 246.4e-9
SETTLE_CYCLES = (1, 2)

# Held residue, read just before phi2 falls. The load's summing plates float
# from phi2e on, so their charge is frozen, and the other plates still follow
# the outputs. Once the sampling switches open, their charge injection moves
# the plates of the small parasitic capacitance on each summing node, so a
# plate difference read later no longer gives the held charge.
HELD_LATE = 97.4e-9

# Start-up bench
STARTUP_SAMPLE = 4996.4e-9
STARTUP_CHECKS = 4

# The started stage draws 0.86 to 0.89 mA from the start-up supply over the
# five corners (CI run of 16b8816), ibias and the load's clock drivers
# included. A bias held in a wrong state drew 0.98 to
# 1.56 mA in the wake-up bench, so the band catches a gross error and the
# residues catch the rest.
STARTED_CURRENT = (0.6e-3, 1.1e-3)

# Power-down bench, current averaged from this long after pd rises to the end
PD_SETTLE = 1.75e-6

# Residue error of a right conversion, as in the function row
CONVERSION_MAX_LSB = 1.0

# Wake-up bench
WAKE_REFERENCE_PERIODS = 2
WAKE_CURRENT_TOLERANCE = 0.05

# Largest summing-node distance from vcmi in the AC and noise benches
MAX_SUM_OFFSET = 5e-3

# Sampling capacitance per side, Cs + Cf
C_SAMPLE = 1e-12


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder)


def corner_vdd():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasurementError("SIGNOFF_VDD is not set")
    return float(text)


def corner_dvdd():
    text = os.environ.get("SIGNOFF_DVDD")
    if text is None:
        raise MeasurementError("SIGNOFF_DVDD is not set")
    return float(text)


def corner_temp():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasurementError("SIGNOFF_TEMP is not set")
    return float(text)


def emit(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def differential(table):
    return table["v(outp)"] - table["v(outn)"]


def common_mode(table):
    return (table["v(outp)"] + table["v(outn)"]) / 2


def check_summing_nodes(path):
    """Void the run where a summing node is off vcmi (open-loop AC operating point)."""
    table = wrdata.read(path)
    for node in ("sump", "sumn"):
        offset = float(table[f"v({node})"][0] - table["v(vcmi)"][0])
        if abs(offset) > MAX_SUM_OFFSET:
            raise MeasurementError(f"{path.name}: v({node}) is {offset * 1e3:.2f} mV from vcmi, "
                                   f"more than {MAX_SUM_OFFSET * 1e3:g} mV, so the run is void")


# -- benches -------------------------------------------------------------------

def stage_levels(table):
    """Input level, residue, code and output common mode at the end of each phi2."""
    t = table["time"]
    dvdd = corner_dvdd()
    periods = int(round(t[-1] / PERIOD))
    if periods < 2:
        raise MeasurementError(f"the run holds {periods} periods, at least 2 needed")

    vin, vres, codes, vcm_out, ends = [], [], [], [], []
    for k in range(1, periods):
        start = k * PERIOD
        vin.append(value_at(t, table["v(inp)"] - table["v(inn)"], start + INPUT_SAMPLE))
        end = start + PHI2_SAMPLE
        vres.append(value_at(t, differential(table), end))
        vcm_out.append(value_at(t, common_mode(table), end))
        dh = residue.logic_level(value_at(t, table["v(dh)"], end), dvdd)
        dl = residue.logic_level(value_at(t, table["v(dl)"], end), dvdd)
        codes.append(residue.pin_code(dh, dl))
        ends.append(end)
    return vin, vres, codes, vcm_out, ends


def stage():
    table = wrdata.read(run_dir() / "stage.dat")
    t = table["time"]
    vin, vres, codes, vcm_out, _ = stage_levels(table)
    target = value_at(t, table["v(vcm)"], t[-1])

    for level, res, code in zip(vin, vres, codes):
        print(f"level {level:+.4f} V  residue {res:+.5f} V  code {code}")
    emit("residue_error_lsb", residue.residue_error_lsb(vin, vres, codes))
    emit("gain_error_pct", residue.gain_error_pct(vin, vres, codes))
    emit("offset_mv", residue.offset_mv(vin, vres, codes))
    emit("cm_error_mv", residue.cm_error_mv(vcm_out, target))
    emit("cm_offset_mv", residue.cm_offset_mv(vcm_out, target))
    avdd_mw = power.mean_power_mw(t, table["v(avdd)"], -table["i(vsupply)"], PERIOD, PERIOD)
    dvdd_mw = power.mean_power_mw(t, table["v(dvdd)"], -table["i(vdsupply)"], PERIOD, PERIOD)
    emit("power_avdd_mw", avdd_mw)
    emit("power_dvdd_mw", dvdd_mw)
    emit("power_mw", avdd_mw + dvdd_mw)


def share():
    table = wrdata.read(run_dir() / "share.dat")
    t = table["time"]
    _, _, _, _, ends = stage_levels(table)
    shares = []
    for end in ends:
        i_cmfb = sum(value_at(t, table[f"@n.xdut.xcore.xota.{device}.nsg13_hv_nmos[ids]"], end)
                     for device in ("xcmfb1a", "xcmfb2a"))
        i_ntail = value_at(t, table["@n.xdut.xcore.xota.xntaila.nsg13_hv_nmos[ids]"], end)
        shares.append(residue.cmfb_share(i_cmfb, i_cmfb + i_ntail))
    emit("cmfb_share_min", min(shares))
    emit("cmfb_share_max", max(shares))


def held():
    """Residue at the read instant, after phi2e and as the load holds it, at the end levels."""
    table = wrdata.read(run_dir() / "held.dat")
    t = table["time"]
    periods = int(round(t[-1] / PERIOD))
    if periods < 2:
        raise MeasurementError(f"the run holds {periods} periods, at least 2 needed")

    errors = {}
    for k in range(1, periods):
        start = k * PERIOD
        level = value_at(t, table["v(inp)"] - table["v(inn)"], start + INPUT_SAMPLE)
        if abs(abs(level) - 1.0) > 0.01:
            continue
        read = value_at(t, differential(table), start + PHI2_SAMPLE)
        late = value_at(t, differential(table), start + HELD_LATE)
        plates = [value_at(t, table[f"v(xload.{node})"], start + HELD_LATE)
                  for node in ("cs_p", "cf_p", "sum_p", "cs_n", "cf_n", "sum_n")]
        kept = residue.held_residue(*plates)
        sign = "plus" if level > 0 else "minus"
        print(f"level {level:+.4f} V  output at the read {read * 1e3:+.2f} mV  "
              f"before phi2 falls {late * 1e3:+.2f} mV  held {kept * 1e3:+.2f} mV")
        errors[sign] = (kept - read) * 1e3
    for sign in ("plus", "minus"):
        if sign not in errors:
            raise MeasurementError(f"the run holds no {sign} 1 V level")
        emit(f"held_error_{sign}_mv", errors[sign])


def settle_cycles(table):
    """Settling time in ns and start value in mV of each measured cycle."""
    t = table["time"]
    vdiff = differential(table)
    times, starts = [], []
    for cycle in SETTLE_CYCLES:
        begin = cycle * SETTLE_PERIOD
        times.append(settle.settling_time_ns(t, vdiff, begin + PHI2_START, begin + SETTLE_STOP))
        starts.append(value_at(t, vdiff, begin + PHI2_START) * 1e3)
    return times, starts


def settle_bench():
    times, starts = settle_cycles(wrdata.read(run_dir() / "settle.dat"))
    for cycle, time, start in zip(SETTLE_CYCLES, times, starts):
        print(f"cycle {cycle}: settled in {time:.3f} ns, {start:+.2f} mV at the start of phi2")
    emit("t_settle_ns", settle.worse_ns(*times))
    emit("v_start_mv", max(abs(start) for start in starts))


def probe_loop_gain(folder, name):
    """Loop gain from the voltage-probe and current-probe runs of a Tian probe."""
    voltage = wrdata.read(folder / f"{name}_vrun.dat")
    current = wrdata.read(folder / f"{name}_irun.dat")
    freq = voltage["frequency"].real
    if not np.array_equal(freq, current["frequency"].real):
        raise MeasurementError(f"{name}: the two probe runs have different frequencies")
    gain = loop.tian(voltage["vv"], voltage["iv"], current["vi"], current["ii"])
    return freq, gain


def loop_dm():
    folder = run_dir()
    check_summing_nodes(folder / "loop_dm_op.dat")
    freq, gain = probe_loop_gain(folder, "loop_dm")
    emit("pm_deg", loop.phase_margin_deg(freq, gain))
    emit("ugf_mhz", loop.unity_gain_hz(freq, gain) / 1e6)
    emit("dc_loop_gain_db", loop.dc_gain_db(freq, gain))


def loop_cm():
    folder = run_dir()
    check_summing_nodes(folder / "loop_cm_op1.dat")
    check_summing_nodes(folder / "loop_cm_op2.dat")
    margins = []
    for state in ("phi1", "phi2"):
        freq, gain = probe_loop_gain(folder, f"loop_cm_{state}")
        margin = loop.phase_margin_deg(freq, gain)
        margins.append(margin)
        emit(f"pm_{state}_deg", margin)
        emit(f"ugf_{state}_mhz", loop.unity_gain_hz(freq, gain) / 1e6)
        emit(f"lf_gain_{state}_db", loop.dc_gain_db(freq, gain))
    emit("pm_deg", loop.worse_pm(*margins))


def noise_parts(folder):
    """Sampled and amplify-phase noise referred to the input, in uV rms."""
    check_summing_nodes(folder / "noise_op2.dat")
    sampled = wrdata.read(folder / "noise_sampled.dat")
    amplify = wrdata.read(folder / "noise_amplify.dat")
    sampled_uv = noise.integrate_rms(sampled["frequency"].real,
                                     sampled["onoise_spectrum"].real) * 1e6
    amplify_uv = noise.refer_uv(noise.integrate_rms(amplify["frequency"].real,
                                                    amplify["onoise_spectrum"].real), 2.0)
    return sampled_uv, amplify_uv


def noise_bench():
    sampled_uv, amplify_uv = noise_parts(run_dir())
    emit("sampled_uv", sampled_uv)
    emit("ktc_uv", noise.ktc_uv(C_SAMPLE, corner_temp()))
    emit("amplify_uv", amplify_uv)
    emit("vn_in_uv", noise.total_uv(sampled_uv, amplify_uv))


def conversion(table, start, dvdd):
    """Input, residue and its error in LSB of the conversion in the period from start."""
    t = table["time"]
    read = start + PHI2_SAMPLE
    vin = value_at(t, table["v(inp)"] - table["v(inn)"], start + INPUT_SAMPLE)
    vres = value_at(t, differential(table), read)
    code = powerdown.read_code(value_at(t, table["v(dh)"], read), value_at(t, table["v(dl)"], read), dvdd)
    return vin, vres, code, powerdown.conversion_error_lsb(vin, vres, code)


def check_started(table, dvdd):
    """Fail the run where the supply current or the last residues show a dead stage."""
    t = table["time"]
    last = int(round(t[-1] / PERIOD))
    start = (last - STARTUP_CHECKS) * PERIOD
    current = mean_between(t, -table["i(vsupply)"], start, last * PERIOD)
    low, high = STARTED_CURRENT
    if not low <= current <= high:
        raise MeasurementError(f"the supply carries {current * 1e3:.3f} mA over the last "
                               f"{STARTUP_CHECKS} periods, outside {low * 1e3:g} to {high * 1e3:g} mA, "
                               f"so the stage did not start")
    for k in range(last - STARTUP_CHECKS, last):
        vin, vres, code, error = conversion(table, k * PERIOD, dvdd)
        print(f"level {vin:+.4f} V  residue {vres:+.5f} V  code {code}  error {error:.3f} LSB")
        if error > CONVERSION_MAX_LSB:
            raise MeasurementError(f"the residue at {vin:+.3f} V is {error:.1f} LSB off, "
                                   f"so the stage did not start")
    print(f"supply current {current * 1e3:.4f} mA")


def startup():
    table = wrdata.read(run_dir() / "startup.dat")
    t = table["time"]
    check_started(table, corner_dvdd())
    vcm_out = value_at(t, common_mode(table), STARTUP_SAMPLE)
    target = value_at(t, table["v(vcm)"], STARTUP_SAMPLE)
    emit("cm_error_mv", residue.cm_error_mv([vcm_out], target))


def held_gain_db(folder, name, level):
    """Low-frequency gain of an AC run whose operating point holds an output level."""
    point = wrdata.read(folder / f"{name}_op.dat")
    headroom.held_level(differential(point)[0], headroom.LEVELS[level], name)
    table = wrdata.read(folder / f"{name}.dat")
    return loop.dc_gain_db(table["frequency"].real, table["vod"])

def powerdown_bench():
    table = wrdata.read(run_dir() / "powerdown.dat")
    t = table["time"]
    rise = powerdown.edge(t, table["v(pd_pin)"], corner_vdd() / 2, rising=True)
    start = rise + PD_SETTLE
    emit("i_avdd_ua", powerdown.mean_current_ua(t, -table["i(vsupply)"], start, t[-1]))
    # leakage of the code-pin drivers alone, which may read at either sign
    emit("i_dvdd_ua", mean_between(t, -table["i(vdsupply)"], start, t[-1]) * 1e6)
    emit("v_ibias_mv", mean_between(t, table["v(ibias)"], start, t[-1]) * 1e3)


def wake():
    table = wrdata.read(run_dir() / "wake.dat")
    t = table["time"]
    fall = powerdown.edge(t, table["v(pd_pin)"], corner_vdd() / 2, rising=False)
    current = -table["i(vsupply)"]

    periods = int(round(t[-1] / PERIOD))
    reference_start = (periods - WAKE_REFERENCE_PERIODS) * PERIOD
    if reference_start <= fall:
        raise MeasurementError(f"the run ends {(t[-1] - fall) * 1e9:.1f} ns after pd falls, "
                               f"too short for its reference stretch")
    reference = mean_between(t, current, reference_start, periods * PERIOD)

    reads, stops, errors, currents = [], [], [], []
    for k in range(periods):
        start = k * PERIOD
        if start + PHI2_SAMPLE <= fall:
            continue
        vin, vres, code, error = conversion(table, start, corner_dvdd())
        period_current = mean_between(t, current, start, start + PERIOD)
        print(f"{(start + PHI2_SAMPLE) * 1e9:7.1f} ns  level {vin:+.4f} V  residue {vres:+.5f} V  "
              f"code {code}  error {error:9.3f} LSB  current {period_current * 1e3:.4f} mA")
        reads.append(start + PHI2_SAMPLE)
        stops.append(start + PERIOD)
        errors.append(error)
        currents.append(period_current)

    wake_up, awake = powerdown.wake_up_s(fall, reads, stops, errors, currents, reference,
                                         reference_start, CONVERSION_MAX_LSB, WAKE_CURRENT_TOLERANCE)
    if not awake:
        print("the last conversion of the run is still off, so the stage did not wake "
              "within the run and t_wake_ns is only a lower bound")
    emit("t_wake_ns", wake_up * 1e9)
    emit("i_avdd_ma", reference * 1e3)


def ota_gain():
    folder = run_dir()
    emit("gain_db", held_gain_db(folder, "ota_gain", "zero"))
    positive = held_gain_db(folder, "ota_gain_pos", "pos")
    negative = held_gain_db(folder, "ota_gain_neg", "neg")
    emit("gain_pos_db", positive)
    emit("gain_neg_db", negative)
    emit("gain_swing_db", headroom.worse_gain_db(positive, negative))


# Device groups of the headroom bench, by instance prefix
HEADROOM_GROUPS = {"stack": "xcore.xota.", "cmfb": "xcore.xcmfb.", "bias": "xbias."}

# Devices in triode by design, printed but left out of the least margins: the
# lower devices of the self-cascode CMFB load mirror, and the start-up sense
# device, which holds its drain at avss while the bias runs.
HEADROOM_TRIODE = ("xcore.xcmfb.xlsense", "xcore.xcmfb.xlmir", "xbias.xsusense")

# Power-down switches and their pd inverter, off or fully on in operation
HEADROOM_SWITCHES = ("xbias.xpd", "xbias.xsuen")


def headroom_bench():
    folder = run_dir()
    devices = {device.name: device.cell for device in stress.devices(folder / "run.sp")
               if device.name.startswith(tuple(HEADROOM_GROUPS.values()))}

    margins = {}
    for level, target in headroom.LEVELS.items():
        point = wrdata.read(folder / f"headroom_{level}.dat")
        headroom.held_level(differential(point)[0], target, f"headroom_{level}")
        margins[level] = headroom.margins(headroom.read_show(folder / f"headroom_{level}.txt"),
                                          devices)

    # margin table, worst first
    width = max(len(name) for name in devices)
    print(f"{'device':<{width}}  " + "  ".join(f"{f'{target:+.0f} V':>8}"
                                               for target in headroom.LEVELS.values()) + "   (mV)")
    order = sorted(devices, key=lambda name: (min(found[name] for found in margins.values()), name))
    for name in order:
        note = ""
        if name in HEADROOM_TRIODE:
            note = "  triode by design"
        elif name.startswith(HEADROOM_SWITCHES):
            note = "  switch"
        print(f"{name:<{width}}  " + "  ".join(f"{margins[level][name] * 1e3:8.1f}"
                                               for level in margins) + note)

    # least margin of each group and level
    for group, prefix in HEADROOM_GROUPS.items():
        for level, target in headroom.LEVELS.items():
            chosen = {name: value for name, value in margins[level].items()
                      if name.startswith(prefix) and name not in HEADROOM_TRIODE
                      and not name.startswith(HEADROOM_SWITCHES)}
            name, value = headroom.worst(chosen)
            print(f"{group} at {target:+.0f} V: least margin {value * 1e3:.1f} mV in {name}")
            emit(f"{group}_{level}_mv", value * 1e3)


def threshold_bench():
    found = threshold.read(run_dir() / "threshold.txt")
    for name, (level, nominal) in sorted(found.items()):
        print(f"{name}: {level * 1e3:+.1f} mV against {nominal * 1e3:+.1f} mV")
    levels = [level for level, _ in found.values()]
    nominals = [nominal for _, nominal in found.values()]
    emit("error_mv", threshold.error_mv(levels, nominals))


def decision_bench():
    folder = run_dir()
    vdd, dvdd = corner_vdd(), corner_dvdd()
    found = threshold.read(folder / "decision.txt")
    for name, (level, nominal) in found.items():
        print(f"{name}: own threshold {level * 1e3:+.2f} mV against {nominal * 1e3:+.1f} mV")

    decide, code, select = [], [], []
    for case in decision.CASES:
        table = wrdata.read(folder / f"decision_{case}.dat")
        decide_time, code_time, select_time = decision.case_times(table, case, vdd, dvdd)
        print(f"{case}: decision {decide_time:.3f} ns and code pins {code_time:.3f} ns after "
              f"phi1e, selects {select_time:.3f} ns after phi2")
        decide.append(decide_time)
        code.append(code_time)
        select.append(select_time)
    emit("t_decide_ns", decision.worst_ns(decide))
    emit("t_code_ns", decision.worst_ns(code))
    emit("t_select_ns", decision.worst_ns(select))


BENCHES = {
    "stage":     stage,
    "share":     share,
    "held":      held,
    "settle":    settle_bench,
    "loop_dm":   loop_dm,
    "loop_cm":   loop_cm,
    "noise":     noise_bench,
    "startup":   startup,
    "powerdown": powerdown_bench,
    "wake":      wake,
    "ota_gain":  ota_gain,
    "headroom":  headroom_bench,
    "threshold": threshold_bench,
    "decision":  decision_bench,
    "stress":    stress.bench,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m inicasc.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
