#------------------------------------------------------------------------------
# test_post.py   tests of the bench post scripts
#------------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from inicasc import decision, headroom, post
from inicasc.residue import pin_code

CASES = Path(__file__).resolve().parent / "cases"

VDD    = 3.3
DVDD   = 1.2
LEVELS = [-1.0, -0.6, -0.1, 0.1, 0.6, 1.0]
CODES  = {+1: (DVDD, DVDD), 0: (0.0, DVDD), -1: (0.0, 0.0)}


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ideal(level):
    code = 1 if level > 0.25 else (-1 if level < -0.25 else 0)
    return code, 2 * level - code


def stage_columns(offset=0.0, gain=2.0, swap_pins=False, cm=0.0):
    # One sample every 0.5 ns, levels held for a whole period from t = 0
    periods = len(LEVELS) + 1
    t = np.arange(0, periods * post.PERIOD + 0.25e-9, 0.5e-9)
    period = np.minimum((t / post.PERIOD).astype(int), periods - 1)
    level = np.array([LEVELS[max(k - 1, 0)] for k in period])
    columns = {"time": t, "v(inp)": 1.6 + level / 2, "v(inn)": 1.6 - level / 2,
               "v(vcm)": np.full_like(t, 1.6)}
    residue = np.array([gain / 2 * ideal(x)[1] + offset for x in level])
    columns["v(outp)"] = 1.6 + cm + residue / 2
    columns["v(outn)"] = 1.6 + cm - residue / 2
    pins = np.array([CODES[ideal(x)[0]] for x in level])
    columns["v(dh)"], columns["v(dl)"] = (pins[:, 1], pins[:, 0]) if swap_pins else (pins[:, 0], pins[:, 1])
    columns["v(avdd)"] = np.full_like(t, VDD)
    columns["i(vsupply)"] = np.full_like(t, -1e-3)
    columns["v(dvdd)"] = np.full_like(t, DVDD)
    columns["i(vdsupply)"] = np.full_like(t, -10e-6)
    return columns


def share_columns(cmfb1, cmfb2, ntail):
    columns = stage_columns()
    t = columns["time"]
    columns["@n.xdut.xcore.xota.xcmfb1a.nsg13_hv_nmos[ids]"] = np.full_like(t, cmfb1)
    columns["@n.xdut.xcore.xota.xcmfb2a.nsg13_hv_nmos[ids]"] = np.full_like(t, cmfb2)
    columns["@n.xdut.xcore.xota.xntaila.nsg13_hv_nmos[ids]"] = np.full_like(t, ntail)
    return columns


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DVDD", str(DVDD))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    return tmp_path


def figures(capsys, bench):
    assert post.main([bench]) == 0
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


# -- stage ---------------------------------------------------------------------

def test_stage_ideal(run, capsys):
    write_table(run / "stage.dat", stage_columns())
    found = figures(capsys, "stage")
    assert found["residue_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["gain_error_pct"] == pytest.approx(0, abs=1e-6)
    assert found["cm_error_mv"] == pytest.approx(0, abs=1e-6)
    assert found["power_avdd_mw"] == pytest.approx(3.3, rel=1e-6)
    assert found["power_dvdd_mw"] == pytest.approx(0.012, rel=1e-6)
    assert found["power_mw"] == pytest.approx(3.312, rel=1e-6)
    assert found["offset_mv"] == pytest.approx(0, abs=1e-6)
    assert found["cm_offset_mv"] == pytest.approx(0, abs=1e-6)
    assert "cmfb_share_min" not in found


def test_stage_offset_and_gain(run, capsys):
    write_table(run / "stage.dat", stage_columns(offset=3.906e-3, gain=2.004))
    found = figures(capsys, "stage")
    assert found["gain_error_pct"] == pytest.approx(0.2, rel=1e-3)
    # worst error at Vin = +/-1 V: 0.002 x 1 V of gain plus the offset, at the input
    assert found["residue_error_lsb"] == pytest.approx((0.002 + 3.906e-3) / 2 / (2 / 1024), rel=1e-3)
    # the gain term averages out over the symmetric levels
    assert found["offset_mv"] == pytest.approx(3.906 / 2, rel=1e-3)


@pytest.mark.parametrize("cm", [0.012, -0.031])
def test_stage_common_mode(run, capsys, cm):
    write_table(run / "stage.dat", stage_columns(cm=cm))
    found = figures(capsys, "stage")
    assert found["cm_offset_mv"] == pytest.approx(cm * 1e3, rel=1e-6)
    assert found["cm_error_mv"] == pytest.approx(abs(cm) * 1e3, rel=1e-6)
    assert found["residue_error_lsb"] == pytest.approx(0, abs=1e-6)


def test_stage_swapped_pins(run, capsys):
    write_table(run / "stage.dat", stage_columns(swap_pins=True))
    found = figures(capsys, "stage")
    assert found["residue_error_lsb"] > 200


def test_stage_missing(run, capsys):
    assert post.main(["stage"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_stage_needs_dvdd(run, capsys, monkeypatch):
    write_table(run / "stage.dat", stage_columns())
    monkeypatch.delenv("SIGNOFF_DVDD")
    assert post.main(["stage"]) == 1
    assert "SIGNOFF_DVDD" in capsys.readouterr().err


# Code pins at avdd levels read as high against a 1.2 V supply, so only the
# middle band catches them: a pin held at half of dvdd is undecided.
def test_stage_pin_between_levels(run, capsys):
    columns = stage_columns()
    columns["v(dl)"] = np.full_like(columns["time"], DVDD / 2)
    write_table(run / "stage.dat", columns)
    assert post.main(["stage"]) == 1
    assert "undecided" in capsys.readouterr().err


def test_stage_without_dvdd_current(run, capsys):
    columns = stage_columns()
    del columns["i(vdsupply)"]
    write_table(run / "stage.dat", columns)
    assert post.main(["stage"]) == 1
    assert "i(vdsupply)" in capsys.readouterr().err


# -- CMFB share ----------------------------------------------------------------

def test_share(run, capsys):
    write_table(run / "share.dat", share_columns(20e-6, 40e-6, 140e-6))
    found = figures(capsys, "share")
    assert found["cmfb_share_min"] == pytest.approx(60 / 200, rel=1e-6)
    assert found["cmfb_share_max"] == pytest.approx(60 / 200, rel=1e-6)


def test_share_reversed_current(run, capsys):
    write_table(run / "share.dat", share_columns(-20e-6, -40e-6, 140e-6))
    assert post.main(["share"]) == 1


def test_share_missing(run, capsys):
    write_table(run / "stage.dat", stage_columns())
    assert post.main(["share"]) == 1
    assert "no such file" in capsys.readouterr().err


# -- settle --------------------------------------------------------------------

def settle_columns(tau_first, tau_second):
    t = np.arange(0, 3 * post.SETTLE_PERIOD, 0.05e-9)
    vdiff = np.zeros_like(t)
    for cycle, tau, sign in ((1, tau_first, +1), (2, tau_second, -1)):
        begin = cycle * post.SETTLE_PERIOD + post.PHI2_START
        inside = (t >= begin) & (t < begin + 200e-9)
        vdiff[inside] = sign * (1 - np.exp(-(t[inside] - begin) / tau))
    return {"time": t, "v(outp)": 1.6 + vdiff / 2, "v(outn)": 1.6 - vdiff / 2}


@pytest.mark.parametrize("taus", [(2e-9, 3e-9), (3e-9, 2e-9)])
def test_settle_worse_polarity(run, capsys, taus):
    write_table(run / "settle.dat", settle_columns(*taus))
    found = figures(capsys, "settle")
    assert found["t_settle_ns"] == pytest.approx(3 * math.log(1 / 5e-4), rel=0.01)
    assert found["v_start_mv"] == pytest.approx(0, abs=1e-3)


# -- decision ------------------------------------------------------------------

# Latch and code-pin edge starts in ns after 106.35 ns, where phi1e falls,
# and select edge starts after 110.15 ns, where phi2 rises. Every edge is a
# 1 ns ramp, the code pins' on dvdd.
LATCH_STARTS  = {"high_plus": 1.0, "high_minus": 2.0, "low_plus": 1.5, "low_minus": 0.5}
CODE_STARTS   = {"high_plus": 3.0, "high_minus": 2.5, "low_plus": 4.0, "low_minus": 3.5}
SELECT_STARTS = {"high_plus": 0.4, "high_minus": 0.2, "low_plus": 0.7, "low_minus": 0.3}


def ramp(t_ns, start, first, last, length=1.0, supply=VDD):
    return supply * np.interp(t_ns, [start, start + length], [first, last])


def decision_columns(case):
    t_ns = np.round(np.arange(100, 125.005, 0.01), 6)
    columns = {"time": t_ns * 1e-9,
               "v(phi1e)": ramp(t_ns, 106.2, 1, 0, length=0.3),
               "v(phi2)": ramp(t_ns, 110.0, 0, 1, length=0.3)}
    before, after = decision.CASES[case]
    for pin, first, last in zip(decision.DECISION_PINS, before, after):
        columns[f"v({pin})"] = ramp(t_ns, 106.35 + LATCH_STARTS[case], first, last)
    for pin, first, last in zip(decision.CODE_PINS, before, after):
        columns[f"v({pin})"] = ramp(t_ns, 106.35 + CODE_STARTS[case], first, last, supply=DVDD)
    selected = decision.SELECTED[pin_code(*after)]
    for name in decision.SELECTS:
        complement = name.endswith("b")
        chosen = name.removesuffix("b") == selected
        first = 1 if complement else 0
        last = 1 - first if chosen else first
        columns[f"v({name})"] = ramp(t_ns, 110.15 + SELECT_STARTS[case], first, last)
    return columns


@pytest.fixture
def decision_run(run):
    (run / "decision.txt").write_text("high 0.2466 0.25\nlow -0.2459 -0.25\n")
    for case in decision.CASES:
        write_table(run / f"decision_{case}.dat", decision_columns(case))
    return run


def test_decision(decision_run, capsys):
    found = figures(capsys, "decision")
    assert found["t_decide_ns"] == pytest.approx(2.0 + 0.9, abs=1e-6)
    assert found["t_code_ns"] == pytest.approx(4.0 + 0.9, abs=1e-6)
    assert found["t_select_ns"] == pytest.approx(0.7 + 0.9, abs=1e-6)


@pytest.mark.parametrize("name", ["decision.txt", "decision_low_plus.dat"])
def test_decision_missing(decision_run, capsys, name):
    (decision_run / name).unlink()
    assert post.main(["decision"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_decision_garbled(decision_run, capsys):
    path = decision_run / "decision_high_minus.dat"
    path.write_text(path.read_text().replace("e-07", "x-07", 1))
    assert post.main(["decision"]) == 1
    assert "not a number" in capsys.readouterr().err


# -- summing-node check --------------------------------------------------------

@pytest.mark.parametrize("offset, good", [(4e-3, True), (6e-3, False), (-6e-3, False)])
def test_summing_nodes(run, offset, good):
    write_table(run / "op.dat", {"supply": [3.3], "v(vcmi)": [1.08],
                                 "v(sump)": [1.08 + offset], "v(sumn)": [1.08]})
    if good:
        post.check_summing_nodes(run / "op.dat")
    else:
        with pytest.raises(post.MeasurementError, match="void"):
            post.check_summing_nodes(run / "op.dat")


def test_unknown_bench(capsys):
    assert post.main(["nokit"]) == 2


# -- loop gain -----------------------------------------------------------------

def probe_runs(run, name, gain):
    # With the current run empty, the Tian relation gives T from v_v = T / (1 + T)
    freq = np.logspace(5, 10, 101)
    t = gain(freq)
    v_v = t / (1 + t)
    i_v = np.zeros_like(t)
    v_i = np.zeros_like(t)
    i_i = np.zeros_like(t)
    write_complex(run / f"{name}_vrun.dat", freq, {"vv": v_v, "iv": i_v})
    write_complex(run / f"{name}_irun.dat", freq, {"vi": v_i, "ii": i_i})
    return freq, t


def write_complex(path, freq, vectors):
    header = ["frequency"] + [name for name in vectors for _ in (0, 1)]
    rows = []
    for index, f in enumerate(freq):
        row = [f]
        for values in vectors.values():
            row += [values[index].real, values[index].imag]
        rows.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def two_pole(freq):
    return 1e4 / ((1 + 1j * freq / 1e4) * (1 + 1j * freq / 3e8))


def test_probe_loop_gain(run):
    freq, expected = probe_runs(run, "loop_dm", two_pole)
    read_freq, gain = post.probe_loop_gain(run, "loop_dm")
    assert np.allclose(read_freq, freq)
    assert np.allclose(gain, expected, rtol=1e-6)


def test_probe_loop_gain_missing_run(run):
    probe_runs(run, "loop_dm", two_pole)
    (run / "loop_dm_irun.dat").unlink()
    with pytest.raises(post.MeasurementError, match="no such file"):
        post.probe_loop_gain(run, "loop_dm")


def test_probe_loop_gain_frequencies_differ(run):
    probe_runs(run, "loop_dm", two_pole)
    freq = np.logspace(5, 10, 101) * 1.01
    write_complex(run / "loop_dm_irun.dat", freq, {"vi": np.zeros(101, complex), "ii": np.zeros(101, complex)})
    with pytest.raises(post.MeasurementError, match="different frequencies"):
        post.probe_loop_gain(run, "loop_dm")


# -- OTA gain at swing ---------------------------------------------------------

GAIN_RUNS = {"ota_gain": (0.0, 85.0), "ota_gain_pos": (1.0, 77.0), "ota_gain_neg": (-1.0, 74.5)}


def gain_runs(run, runs=GAIN_RUNS):
    freq = np.logspace(0, 9, 91)
    for name, (level, gain_db) in runs.items():
        write_table(run / f"{name}_op.dat", {"supply": [3.0], "v(outp)": [1.6 + level / 2],
                                             "v(outn)": [1.6 - level / 2]})
        vod = 10 ** (gain_db / 20) / (1 + 1j * freq / 1e3)
        write_complex(run / f"{name}.dat", freq, {"vod": vod})


@pytest.mark.parametrize("positive, negative", [(77.0, 74.5), (74.5, 77.0)])
def test_ota_gain_at_swing(run, capsys, positive, negative):
    gain_runs(run, {**GAIN_RUNS, "ota_gain_pos": (1.0, positive), "ota_gain_neg": (-1.0, negative)})
    found = figures(capsys, "ota_gain")
    assert found["gain_db"] == pytest.approx(85.0, abs=1e-3)
    assert found["gain_pos_db"] == pytest.approx(positive, abs=1e-3)
    assert found["gain_neg_db"] == pytest.approx(negative, abs=1e-3)
    assert found["gain_swing_db"] == pytest.approx(74.5, abs=1e-3)


def test_ota_gain_level_missed(run, capsys):
    # a search that failed leaves the negative run at the positive level
    gain_runs(run, {**GAIN_RUNS, "ota_gain_neg": (1.0, 74.5)})
    assert post.main(["ota_gain"]) == 1
    assert "offset search failed" in capsys.readouterr().err


def test_ota_gain_run_missing(run, capsys):
    gain_runs(run)
    (run / "ota_gain_pos.dat").unlink()
    assert post.main(["ota_gain"]) == 1
    assert "no such file" in capsys.readouterr().err


# -- headroom ------------------------------------------------------------------

# Margins in V of the case netlist's devices at each level, and their
# printed names
HEADROOM_MARGINS = {
    "xcore.xota.xntaila":  ("n.xcore.xota.xntaila.", {"zero": 0.110, "pos": 0.108, "neg": 0.109}),
    "xcore.xota.xpcas2b":  ("n.xcore.xota.xpcas2b.", {"zero": 0.450, "pos": -0.030, "neg": 0.900}),
    "xcore.xcmfb.xlsense": ("n.xcore.xcmfb.xlsense", {"zero": -0.200, "pos": -0.200, "neg": -0.200}),
    "xcore.xcmfb.xlsensc": ("n.xcore.xcmfb.xlsensc", {"zero": 0.700, "pos": 0.650, "neg": 0.750}),
    "xbias.xp2top":        ("n.xbias.xp2top.nsg13_", {"zero": 0.550, "pos": 0.550, "neg": 0.550}),
    "xbias.xreftl":        ("n.xbias.xreftl.nsg13_", {"zero": 0.115, "pos": 0.115, "neg": 0.115}),
}


def show_text(level):
    names = [printed for printed, _ in HEADROOM_MARGINS.values()]
    vdss = 0.2
    vds = [vdss + margins[level] for _, margins in HEADROOM_MARGINS.values()]
    return (" PSP103VA: A simulator independent device loaded with OSDI\n"
            "     device " + " ".join(names) + "\n"
            "        vds " + " ".join(f"{value:.6f}" for value in vds) + "\n"
            "       vdss " + " ".join(f"{vdss:.6f}" for _ in vds) + "\n")


@pytest.fixture
def headroom_run(run):
    shutil.copy(CASES / "headroom_run.sp", run / "run.sp")
    for level, target in headroom.LEVELS.items():
        write_table(run / f"headroom_{level}.dat", {"supply": [3.0], "v(outp)": [1.6 + target / 2],
                                                    "v(outn)": [1.6 - target / 2]})
        (run / f"headroom_{level}.txt").write_text(show_text(level))
    return run


def test_headroom_least_margins(headroom_run, capsys):
    found = figures(capsys, "headroom")
    assert found["stack_zero_mv"] == pytest.approx(110.0, abs=1e-3)
    assert found["stack_pos_mv"] == pytest.approx(-30.0, abs=1e-3)
    assert found["stack_neg_mv"] == pytest.approx(109.0, abs=1e-3)
    # xlsense is in triode by design, so the CMFB figure is xlsensc's
    assert found["cmfb_pos_mv"] == pytest.approx(650.0, abs=1e-3)
    assert found["bias_zero_mv"] == pytest.approx(115.0, abs=1e-3)


def test_headroom_names_the_worst_device(headroom_run, capsys):
    assert post.main(["headroom"]) == 0
    out = capsys.readouterr().out
    assert "stack at +1 V: least margin -30.0 mV in xcore.xota.xpcas2b" in out
    assert "xload" not in out


def test_headroom_device_missing(headroom_run, capsys):
    text = show_text("neg").replace("n.xbias.xreftl.nsg13_", "n.xbias.xrefin.nsg13_")
    (headroom_run / "headroom_neg.txt").write_text(text)
    assert post.main(["headroom"]) == 1
    assert "no device n.xbias.xreftl.nsg13_" in capsys.readouterr().err


def test_headroom_level_missed(headroom_run, capsys):
    write_table(headroom_run / "headroom_pos.dat", {"supply": [3.0], "v(outp)": [1.6], "v(outn)": [1.6]})
    assert post.main(["headroom"]) == 1
    assert "offset search failed" in capsys.readouterr().err

# -- start-up ------------------------------------------------------------------

STARTUP_LEVELS = [0.70, -0.10, -0.55, 0.15]


def startup_columns(started=True, current=0.8e-3):
    # the last four periods of the run, one level each
    t = np.arange(46 * post.PERIOD, 50 * post.PERIOD + 0.25e-9, 0.5e-9)
    period = np.minimum((t / post.PERIOD + 1e-9).astype(int) - 46, 3)
    level = np.array([STARTUP_LEVELS[k] for k in period])
    columns = {"time": t, "v(inp)": 1.6 + level / 2, "v(inn)": 1.6 - level / 2,
               "v(vcm)": np.full_like(t, 1.6)}
    if started:
        residue = np.array([ideal(x)[1] for x in level])
        pins = np.array([CODES[ideal(x)[0]] for x in level])
    else:
        # an unbiased OTA: one small residue and no decision from the latches
        residue = np.full_like(t, 0.02)
        pins = np.zeros((len(t), 2))
    columns["v(outp)"] = 1.6 + 0.004 + residue / 2
    columns["v(outn)"] = 1.6 + 0.004 - residue / 2
    columns["v(dh)"], columns["v(dl)"] = pins[:, 0], pins[:, 1]
    columns["i(vsupply)"] = np.full_like(t, -current)
    return columns


@pytest.mark.parametrize("current", [0.65e-3, 0.8e-3, 1.05e-3])
def test_startup_started(run, capsys, current):
    write_table(run / "startup.dat", startup_columns(current=current))
    found = figures(capsys, "startup")
    assert found["cm_error_mv"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("columns, message", [
    (lambda: startup_columns(current=0.03e-3), "did not start"),
    (lambda: startup_columns(current=1.5e-3), "did not start"),
    (lambda: startup_columns(started=False), "did not start"),
    (lambda: startup_columns(started=False, current=0.03e-3), "did not start"),
])
def test_startup_dead(run, capsys, columns, message):
    write_table(run / "startup.dat", columns())
    assert post.main(["startup"]) == 1
    assert message in capsys.readouterr().err


def test_startup_without_current(run, capsys):
    columns = startup_columns()
    del columns["i(vsupply)"]
    write_table(run / "startup.dat", columns)
    assert post.main(["startup"]) == 1
    assert "i(vsupply)" in capsys.readouterr().err


# -- power-down ----------------------------------------------------------------

def powerdown_columns(leak=40e-9, rise=250e-9):
    t = np.linspace(0, 4e-6, 4001)
    pd = np.interp(t, [0, rise, rise + 0.3e-9, 4e-6], [0, 0, VDD, VDD])
    current = np.where(t < rise + 100e-9, 0.8e-3, leak)
    return {"time": t, "v(pd_pin)": pd, "v(avdd)": np.full_like(t, VDD),
            "i(vsupply)": -current, "i(vdsupply)": np.full_like(t, -2e-9),
            "v(ibias)": np.where(t < rise, 0.9, 0.018)}


def test_powerdown(run, capsys):
    write_table(run / "powerdown.dat", powerdown_columns())
    found = figures(capsys, "powerdown")
    assert found["i_avdd_ua"] == pytest.approx(0.04, rel=1e-6)
    assert found["i_dvdd_ua"] == pytest.approx(0.002, rel=1e-6)
    assert found["v_ibias_mv"] == pytest.approx(18, rel=1e-6)


@pytest.mark.parametrize("columns, message", [
    (lambda: powerdown_columns(rise=3e-6), "not before its stop"),
    (lambda: {**powerdown_columns(), "v(pd_pin)": VDD - powerdown_columns()["v(pd_pin)"]}, "starts above"),
    (lambda: {**powerdown_columns(), "i(vsupply)": -powerdown_columns()["i(vsupply)"]}, "flowing out"),
])
def test_powerdown_fails(run, capsys, columns, message):
    write_table(run / "powerdown.dat", columns())
    assert post.main(["powerdown"]) == 1
    assert message in capsys.readouterr().err


# -- wake-up -------------------------------------------------------------------

@pytest.fixture
def wake_case(run, case):
    (run / "wake.dat").write_text(case("wake.txt").read_text())
    return run


def test_wake_case(wake_case, capsys):
    # conversion 5 is the first of the steady run, read at 596.4 ns, and pd
    # crosses half the supply at 100.15 ns
    found = figures(capsys, "wake")
    assert found["t_wake_ns"] == pytest.approx(596.4 - 100.15, rel=1e-6)
    assert found["i_avdd_ma"] == pytest.approx(0.8, rel=1e-6)


def test_wake_never(wake_case, capsys):
    table = (wake_case / "wake.dat").read_text().splitlines()
    names = table[0].split()
    rows = [[float(field) for field in line.split()] for line in table[1:]]
    # the outputs hold the dead residue and the supply its dead current throughout
    for row in rows:
        row[names.index("v(outp)")] = 1.615
        row[names.index("v(outn)")] = 1.585
        row[names.index("i(vsupply)")] = -0.02e-3
    write_table(wake_case / "wake.dat", {name: np.array([row[index] for row in rows])
                                          for index, name in enumerate(names)})
    # the figure is the lower bound from pd falling to the end of the run
    end = float(rows[-1][names.index("time")])
    found = figures(capsys, "wake")
    assert found["t_wake_ns"] == pytest.approx(end * 1e9 - 100.15, rel=1e-6)


def test_wake_short_run(wake_case, capsys):
    lines = (wake_case / "wake.dat").read_text().splitlines()
    # keep the run to 700 ns, so the steady stretch reaches into the reference
    times = [float(line.split()[0]) for line in lines[1:]]
    keep = [line for line, time in zip(lines[1:], times) if time <= 700e-9 + 1e-12]
    (wake_case / "wake.dat").write_text("\n".join([lines[0]] + keep) + "\n")
    assert post.main(["wake"]) == 1
    assert "too early" in capsys.readouterr().err


def test_wake_missing(run, capsys):
    assert post.main(["wake"]) == 1
    assert "no such file" in capsys.readouterr().err
