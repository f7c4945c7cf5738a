#------------------------------------------------------------------------------
# model.py   stage model parameters and its agreement bench
#------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from inicasc import MeasurementError, loop, noise, post, residue, threshold, wrdata
from inicasc.checks import axis_and_signal, number, positive, read_text, values, window
from inicasc.waveform import mean_between

ROOT  = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"

# Cells that signoff supplies in $SIGNOFF_NETLIST, extracted where drawn
LISTED_CELLS = ("ota_core", "bias", "strongarm", "decoder", "mdac")

# Frequencies of the AC parameter runs. At 1 kHz the loop gain is within
# 0.3 % of its DC value, and the summing-node inductors are still open.
LOW_FREQ     = 1e3
MIDBAND_FREQ = 1e6

# Step fractions that bound the slewing part of the full-scale step
SLEW_LOW  = 0.2
SLEW_HIGH = 0.6

# Error band, as fractions of the final value, over which the linear tail of
# the step is fitted. It ends above the 0.05 % band so that the final value's
# own ripple stays out of the fit.
TAIL_HIGH = 2e-2
TAIL_LOW  = 1e-3

# Read of the residue after the start of phi2 in the level benches
AMPLIFY_NS = (post.PHI2_SAMPLE - post.PHI2_START) * 1e9

# Agreement levels: the full-scale ends, two each side of both thresholds,
# and a fixed-seed draw kept 30 mV clear of the thresholds, because there
# the transistor comparator's kickback decides and not its static threshold.
LEVEL_SEED      = 20261225
LEVEL_FIXED     = (-1.0, 1.0, -0.28, -0.22, 0.22, 0.28)
LEVEL_DRAWN     = 10
THRESHOLD_CLEAR = 0.03
NOMINAL_THRESHOLDS = (-0.25, 0.25)

VREF = 1.0


# -- parameter figures -----------------------------------------------------------

def at_frequency(freq, response, target):
    """Complex response at a frequency of the sweep, interpolated log-linearly."""
    freq, response = axis_and_signal(freq, response, "freq", "response", complex_ok=True)
    target = positive(target, "target")
    if not freq[0] <= target <= freq[-1]:
        raise MeasurementError(f"{target:g} Hz is outside the sweep from {freq[0]:g} to "
                               f"{freq[-1]:g} Hz")
    position = np.log(target)
    logs = np.log(freq)
    real = np.interp(position, logs, response.real)
    imag = np.interp(position, logs, response.imag)
    return complex(real, imag)


def cap_ratio(dac_gain, loop_gain):
    """Cs / Cf from the closed-loop reference gain and the loop gain at one frequency."""
    dac_gain = complex(dac_gain)
    loop_gain = complex(loop_gain)
    if dac_gain == 0 or loop_gain == 0:
        raise MeasurementError("the reference gain and the loop gain must not be zero")
    return float(abs(dac_gain * (1 + loop_gain) / loop_gain))


def loaded_gain_db(loop_gain, beta):
    """Open-loop gain in dB behind a loop gain and its feedback factor."""
    loop_gain = abs(complex(loop_gain))
    beta = number(beta, "beta")
    if loop_gain <= 1 or beta <= 0:
        raise MeasurementError(f"a loop gain of {loop_gain:.4g} and a feedback factor of "
                               f"{beta:.4g} give no open-loop gain")
    return float(20 * np.log10(loop_gain / beta))


def feedback_factor(beta):
    """Magnitude of the summing-node to output ratio of the loop."""
    value = abs(complex(beta))
    if not 0 < value < 1:
        raise MeasurementError(f"a feedback factor of {value:.4g} is not between 0 and 1")
    return float(value)


def step_edges(t, v, start, stop, final_window=10e-9):
    """Start value, final value and the times of the low and high slewing fractions."""
    t, v = axis_and_signal(t, v)
    start, stop = window(t, start, stop)
    final = mean_between(t, v, stop - final_window, stop)
    inside = (t >= start) & (t <= stop)
    times, levels = t[inside], v[inside]
    if len(times) < 3:
        raise MeasurementError(f"window [{start:g}, {stop:g}] holds {len(times)} samples")
    initial = float(levels[0])
    step = final - initial
    if abs(step) < 0.1:
        raise MeasurementError(f"the window holds a step of {step * 1e3:.1f} mV, too small "
                               f"to show slewing")

    progress = (levels - initial) / step
    edges = []
    for fraction in (SLEW_LOW, SLEW_HIGH):
        above = np.flatnonzero(progress >= fraction)
        if len(above) == 0 or above[0] == 0:
            raise MeasurementError(f"the step never crosses {fraction:.0%} of its size "
                                   f"after the window starts")
        k = above[0]
        share = (fraction - progress[k - 1]) / (progress[k] - progress[k - 1])
        edges.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return initial, final, edges[0], edges[1]


def slew_v_per_ns(t, v, start, stop):
    """Mean slope of a large step between 20 % and 60 % of its size, in V/ns."""
    initial, final, low, high = step_edges(t, v, start, stop)
    return float(abs(final - initial) * (SLEW_HIGH - SLEW_LOW) / (high - low) * 1e-9)


def delay_ns(t, v, start, stop):
    """Start of slewing, extrapolated back from the 20 % point, after start, in ns."""
    initial, final, low, high = step_edges(t, v, start, stop)
    rate = abs(final - initial) * (SLEW_HIGH - SLEW_LOW) / (high - low)
    begin = low - abs(final - initial) * SLEW_LOW / rate
    return float(max(begin - start, 0.0) * 1e9)


def linear_tau_ns(t, v, start, stop, final_window=10e-9):
    """Time constant of the exponential tail of a step, fitted on its error band, in ns."""
    t, v = axis_and_signal(t, v)
    start, stop = window(t, start, stop)
    final = mean_between(t, v, stop - final_window, stop)
    if abs(final) < 0.1:
        raise MeasurementError(f"the final value is {final * 1e3:.1f} mV, too small for a step")
    inside = (t >= start) & (t <= stop - final_window)
    times, error = t[inside], np.abs(v[inside] - final) / abs(final)

    above = np.flatnonzero(error > TAIL_HIGH)
    if len(above) == 0:
        raise MeasurementError(f"the step is never {TAIL_HIGH:.0%} from its final value")
    tail = np.arange(above[-1] + 1, len(times))
    tail = tail[error[tail] >= TAIL_LOW]
    if len(tail) < 5 or np.any(np.diff(tail) != 1):
        raise MeasurementError(f"the error does not fall steadily from {TAIL_HIGH:.1%} "
                               f"to {TAIL_LOW:.1%}, so the tail is not one exponential")
    slope = np.polyfit(times[tail], np.log(error[tail]), 1)[0]
    if slope >= 0:
        raise MeasurementError("the error grows along the tail")
    return float(-1 / slope * 1e9)


def settling_error_pct(model_ns, transistor_ns):
    """Model settling time from the transistors', in % of the transistors'."""
    model_ns = positive(model_ns, "model settling time")
    transistor_ns = positive(transistor_ns, "transistor settling time")
    return float(abs(model_ns - transistor_ns) / transistor_ns * 100)


def slower_slew(*rates):
    """The smaller of the slew rates given."""
    if not rates:
        raise MeasurementError("no slew rate given")
    return min(positive(rate, f"slew rate {index + 1}") for index, rate in enumerate(rates))


def longer_delay(*delays):
    """The longer of the delays given."""
    if not delays:
        raise MeasurementError("no delay given")
    return max(number(delay, f"delay {index + 1}") for index, delay in enumerate(delays))


def residue_error_mv(model, transistors):
    """Largest difference of the model's residues from the transistors', in mV."""
    model = values(model, "model residues")
    transistors = values(transistors, "transistor residues")
    if len(model) != len(transistors):
        raise MeasurementError(f"{len(model)} model residues against {len(transistors)} "
                               f"transistor residues")
    return float(np.max(np.abs(model - transistors)) * 1e3)


def agreement_levels():
    """Fixed-seed input levels of the agreement run, in V."""
    generator = np.random.default_rng(LEVEL_SEED)
    drawn = []
    while len(drawn) < LEVEL_DRAWN:
        level = float(np.round(generator.uniform(-0.98, 0.98), 4))
        if all(abs(level - edge) >= THRESHOLD_CLEAR for edge in NOMINAL_THRESHOLDS):
            drawn.append(level)
    return list(LEVEL_FIXED) + drawn


# -- block decks -------------------------------------------------------------------

def block_deck(source, header, netlist):
    """A bench deck with signoff's corner and cells in place of its own."""
    lines = read_text(source).splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasurementError(f"{source} has no title line")

    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            name = Path(words[1]).name
            if words[1].startswith("$ROOT/spice/") and name[:-len(".spice")] in LISTED_CELLS:
                continue
        body.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def level_deck(levels, header, netlist):
    """The stage over the given levels, one a period after a start-up period."""
    inp, inn = ["0 1.6"], ["0 1.6"]
    for index, level in enumerate(levels):
        change = (index + 0.6) * post.PERIOD
        previous_p, previous_n = inp[-1].split()[1], inn[-1].split()[1]
        inp += [f"{change:.6g} {previous_p}", f"{change + 0.3e-9:.6g} {1.6 + level / 2:.5f}"]
        inn += [f"{change:.6g} {previous_n}", f"{change + 0.3e-9:.6g} {1.6 - level / 2:.5f}"]
    stop = (len(levels) + 1) * post.PERIOD

    return "\n".join([
        "* model_levels.sp   stage over the agreement levels",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/subadc.spice",
        f".include {ROOT}/spice/stage.spice",
        f".include {ROOT}/bench/stage_clocks.spice",
        "",
        "* one level a period, changed 60 ns in while the input switches are open",
        "vinp inp_src 0 pwl(" + " ".join(inp) + ")",
        "rinp inp_src inp 50",
        "vinn inn_src 0 pwl(" + " ".join(inn) + ")",
        "rinn inn_src inn 50",
        "",
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "optran 1 1 1 10n 30u 2u",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(inp) v(inn) v(vcm) v(outp) v(outn) v(dh) v(dl) v(avdd) i(vsupply) v(dvdd) i(vdsupply)",
        f"tran 0.1n {stop * 1e9:.0f}n",
        "wrdata stage.dat v(inp) v(inn) v(vcm) v(outp) v(outn) v(dh) v(dl) v(avdd) i(vsupply) v(dvdd) i(vdsupply)",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(folder, name, deck):
    """Run one deck in its own folder and fail on any ngspice error."""
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(deck)
    with open(where / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (where / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise MeasurementError(f"ngspice failed on {name}: {detail} ({where / 'run.log'})")
    return where


def corner_files():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return header, netlist


# -- parameters --------------------------------------------------------------------

def measure_parameters(folder):
    """Stage model parameters from the block benches at this corner."""
    folder = Path(folder)
    header, netlist = corner_files()
    bench = ROOT / "bench"
    parameters = {"VREF_V": VREF, "AMPLIFY_NS": AMPLIFY_NS}
    figures = {}

    # open-loop gain of the OTA alone, outputs at vcm, for comparison
    where = simulate(folder, "ota_gain", block_deck(bench / "ota_gain.sp", header, netlist))
    table = wrdata.read(where / "ota_gain.dat")
    figures["ota_gain_db"] = loop.dc_gain_db(table["frequency"].real, table["vod"])

    # loop gain, unity-gain frequency and feedback factor
    where = simulate(folder, "loop_dm", block_deck(bench / "loop_dm.sp", header, netlist))
    post.check_summing_nodes(where / "loop_dm_op.dat")
    freq, gain = post.probe_loop_gain(where, "loop_dm")
    figures["loop_ugf_mhz"] = loop.unity_gain_hz(freq, gain) / 1e6
    beta = wrdata.read(where / "loop_dm_irun.dat")["beta"]
    parameters["FEEDBACK_FACTOR"] = feedback_factor(at_frequency(freq, beta, MIDBAND_FREQ))
    figures["loop_pm_deg"] = loop.phase_margin_deg(freq, gain)

    # The amplify loop loads the OTA below its pole, so its open-loop gain
    # there is read from the loop gain and not from ota_gain.
    low_gain = at_frequency(freq, gain, LOW_FREQ)
    parameters["OPEN_LOOP_GAIN_DB"] = loaded_gain_db(low_gain, parameters["FEEDBACK_FACTOR"])

    # capacitor ratio from the reference gain
    where = simulate(folder, "dac_gain", block_deck(bench / "dac_gain.sp", header, netlist))
    post.check_summing_nodes(where / "dac_gain_op.dat")
    table = wrdata.read(where / "dac_gain.dat")
    dac = at_frequency(table["frequency"].real, table["vod"] / table["vref"], LOW_FREQ)
    parameters["CAP_RATIO"] = cap_ratio(dac, low_gain)

    # slew rate, delay and tail of the full-scale step, and its settling time
    where = simulate(folder, "settle", block_deck(bench / "settle.sp", header, netlist))
    table = wrdata.read(where / "settle.dat")
    t, vdiff = table["time"], post.differential(table)
    rates, delays, taus = [], [], []
    for cycle in post.SETTLE_CYCLES:
        begin = cycle * post.SETTLE_PERIOD
        start, stop = begin + post.PHI2_START, begin + post.SETTLE_STOP
        rates.append(slew_v_per_ns(t, vdiff, start, stop))
        delays.append(delay_ns(t, vdiff, start, stop))
        taus.append(linear_tau_ns(t, vdiff, start, stop))
    parameters["SLEW_V_PER_NS"] = slower_slew(*rates)
    parameters["DELAY_NS"] = longer_delay(*delays)
    parameters["LINEAR_TAU_NS"] = max(taus)
    times, _ = post.settle_cycles(table)
    figures["t_settle_transistor_ns"] = max(times)

    # comparator thresholds, no mismatch
    where = simulate(folder, "threshold", block_deck(bench / "threshold.sp", header, netlist))
    found = threshold.read(where / "threshold.txt")
    for name in ("high", "low"):
        if name not in found:
            raise MeasurementError(f"the threshold bench found no {name} threshold")
    parameters["THRESHOLD_HIGH_V"] = found["high"][0]
    parameters["THRESHOLD_LOW_V"] = found["low"][0]

    # input-referred noise, estimate from .noise
    where = simulate(folder, "noise", block_deck(bench / "noise.sp", header, netlist))
    parameters["NOISE_UV"] = noise.total_uv(*post.noise_parts(where))

    return parameters, figures


def stage_levels(folder, levels):
    """Input, residue and code of the transistor stage at each level."""
    header, netlist = corner_files()
    where = simulate(folder, "stage", level_deck(levels, header, netlist))
    vin, vres, codes, _, _ = post.stage_levels(wrdata.read(where / "stage.dat"))
    if len(vin) != len(levels):
        raise MeasurementError(f"the stage run holds {len(vin)} levels, {len(levels)} expected")
    return np.asarray(vin), np.asarray(vres), codes


def offset_mv(vin, vres, parameters):
    """Residue offset of a level in the middle code, with the model's gain taken off."""
    vin = number(vin, "vin")
    vres = number(vres, "vres")
    if residue.ideal_code(vin) != 0:
        raise MeasurementError(f"the offset level {vin:+.4f} V is outside the middle code")
    loop_gain = 10 ** (parameters["OPEN_LOOP_GAIN_DB"] / 20) * parameters["FEEDBACK_FACTOR"]
    gain = (1 + parameters["CAP_RATIO"]) * loop_gain / (1 + loop_gain)
    return (vres - gain * vin) * 1e3


# -- model run -----------------------------------------------------------------------

def parameter_flags(parameters, top):
    flags = []
    for name, value in sorted(parameters.items()):
        if name == "SEED":
            flags.append(f"-P{top}.{name}={int(value)}")
        else:
            flags.append(f"-P{top}.{name}={number(value, name)!r}")
    return flags


def run_model(folder, parameters, levels):
    """Residue and code of the model at each level, and its step settling time."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not iverilog or not vvp:
        raise MeasurementError("iverilog and vvp must be on PATH to run the model")

    where = Path(folder) / "model"
    where.mkdir(parents=True, exist_ok=True)
    (where / "levels.txt").write_text("".join(f"{level:.9f}\n" for level in levels))
    compile_command = [iverilog, "-g2012", "-o", str(where / "stage_run.vvp"),
                       *parameter_flags(parameters, "stage_run"),
                       str(MODEL / "stage.sv"), str(MODEL / "stage_run.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run([vvp, "-n", str(where / "stage_run.vvp"), "+levels=levels.txt",
                             "+out=residues.txt"], cwd=where, capture_output=True, text=True)
    (where / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"the model run failed: {(result.stdout + result.stderr).strip()}")
    return read_model_output(where / "residues.txt", len(levels))


def read_model_output(path, count):
    """Levels, residues, codes and settling time written by stage_run.sv."""
    text = read_text(path)
    rows, settling = [], None
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) == 2 and fields[0] == "t_settle_ns":
            settling = number(float_field(fields[1], path, line_number), "t_settle_ns")
            continue
        if len(fields) != 3:
            raise MeasurementError(f"{path}, line {line_number}: {len(fields)} fields where "
                                   f"level, residue and code are expected")
        level, res, code = (float_field(field, path, line_number) for field in fields)
        if code not in (-1, 0, 1):
            raise MeasurementError(f"{path}, line {line_number}: code {code:g} is not -1, 0 or 1")
        rows.append((level, res, int(code)))
    if len(rows) != count:
        raise MeasurementError(f"{path} holds {len(rows)} levels, {count} expected")
    if settling is None:
        raise MeasurementError(f"{path} holds no settling time")
    levels, residues, codes = zip(*rows)
    return np.array(levels), np.array(residues), list(codes), settling


def float_field(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{path}, line {line_number}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{path}, line {line_number}: {text} is not finite")
    return value


# -- bench -------------------------------------------------------------------------

PRINTED = (
    ("open_loop_gain_db", "OPEN_LOOP_GAIN_DB", 1),
    ("feedback_factor",   "FEEDBACK_FACTOR",   1),
    ("cap_ratio",         "CAP_RATIO",         1),
    ("linear_tau_ns",     "LINEAR_TAU_NS",     1),
    ("slew_v_per_ns",     "SLEW_V_PER_NS",     1),
    ("delay_ns",          "DELAY_NS",          1),
    ("offset_mv",         "OFFSET_MV",         1),
    ("noise_uv",          "NOISE_UV",          1),
    ("threshold_high_mv", "THRESHOLD_HIGH_V",  1e3),
    ("threshold_low_mv",  "THRESHOLD_LOW_V",   1e3),
)


def read_parameters(path):
    """Model parameters from the printed figures of a model or pipeline bench log."""
    text = read_text(path)
    printed = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            printed[fields[0]] = fields[2]

    parameters = {"VREF_V": VREF, "AMPLIFY_NS": AMPLIFY_NS}
    for figure, name, scale in PRINTED:
        if figure not in printed:
            raise MeasurementError(f"{path} prints no {figure}")
        try:
            value = float(printed[figure])
        except ValueError:
            raise MeasurementError(f"{path}: {figure} = {printed[figure]!r} is not a number") from None
        parameters[name] = number(value, figure) / scale
    return parameters


def model_parameters(folder):
    """Every model parameter, the offset from the stage's own nominal run at 0 V."""
    parameters, figures = measure_parameters(folder)
    vin, vres, codes = stage_levels(folder, [0.0])
    parameters["OFFSET_MV"] = offset_mv(vin[0], vres[0], parameters)
    return parameters, figures


def bench():
    folder = post.run_dir()
    parameters, figures = measure_parameters(folder)

    # transistor stage, the offset level first
    levels = agreement_levels()
    vin, vres, codes = stage_levels(folder, [0.0] + levels)
    parameters["OFFSET_MV"] = offset_mv(vin[0], vres[0], parameters)
    vin, vres, codes = vin[1:], vres[1:], codes[1:]

    # model on the same inputs, noise off
    _, model_res, model_codes, model_settling = run_model(
        folder, dict(parameters, NOISE_UV=0.0, SEED=1), vin)

    for level, res, code, mres, mcode in zip(vin, vres, codes, model_res, model_codes):
        print(f"level {level:+.4f} V  transistors {res:+.5f} V code {code}  "
              f"model {mres:+.5f} V code {mcode}")
    for figure, name, scale in PRINTED:
        post.emit(figure, parameters[name] * scale)
    post.emit("ota_gain_db", figures["ota_gain_db"])
    post.emit("loop_pm_deg", figures["loop_pm_deg"])
    post.emit("loop_ugf_mhz", figures["loop_ugf_mhz"])
    post.emit("t_settle_model_ns", model_settling)
    post.emit("t_settle_transistor_ns", figures["t_settle_transistor_ns"])
    post.emit("settling_error_pct",
              settling_error_pct(model_settling, figures["t_settle_transistor_ns"]))

    mismatched = [index for index, (code, mcode) in enumerate(zip(codes, model_codes))
                  if code != mcode]
    if mismatched:
        print(f"codes differ at levels {', '.join(f'{vin[i]:+.4f}' for i in mismatched)} V")
    post.emit("residue_error_mv", residue_error_mv(model_res, vres))
    post.emit("gain_error_pct", residue.gain_error_pct(vin, model_res, model_codes))


def main(argv):
    if argv:
        print("usage: python3 -m inicasc.model", file=sys.stderr)
        return 2
    try:
        bench()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
