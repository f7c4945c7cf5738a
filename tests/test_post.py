#------------------------------------------------------------------------------
# test_post.py   tests of the bench post scripts
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from inicasc import post

VDD    = 3.3
LEVELS = [-1.0, -0.6, -0.1, 0.1, 0.6, 1.0]
CODES  = {+1: (VDD, VDD), 0: (0.0, VDD), -1: (0.0, 0.0)}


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
    assert found["power_mw"] == pytest.approx(3.3, rel=1e-6)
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


def test_stage_needs_vdd(run, capsys, monkeypatch):
    write_table(run / "stage.dat", stage_columns())
    monkeypatch.delenv("SIGNOFF_VDD")
    assert post.main(["stage"]) == 1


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
            "i(vsupply)": -current, "v(ibias)": np.where(t < rise, 0.9, 0.018)}


def test_powerdown(run, capsys):
    write_table(run / "powerdown.dat", powerdown_columns())
    found = figures(capsys, "powerdown")
    assert found["i_avdd_ua"] == pytest.approx(0.04, rel=1e-6)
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
    # conversion 5 is the first of the steady run, read at 597 ns, and pd
    # crosses half the supply at 100.15 ns
    found = figures(capsys, "wake")
    assert found["t_wake_ns"] == pytest.approx(597 - 100.15, rel=1e-6)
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
    assert post.main(["wake"]) == 1
    assert "did not wake" in capsys.readouterr().err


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
