#------------------------------------------------------------------------------
# test_model.py   tests of the model parameter figures
#------------------------------------------------------------------------------

import math
import shutil
import subprocess

import numpy as np
import pytest

from inicasc import MeasurementError
from inicasc import model

# Step of the case: 0.2 V/ns slewing from 1.0 ns, then a 2 ns exponential
SLEW  = 0.2
DELAY = 1.0e-9
TAU   = 2.0e-9
STEP  = 1.0


def step_response(t, start, step=STEP, slew=SLEW, delay=DELAY, tau=TAU):
    """Slew-limited single-pole step, as the model describes it."""
    rate = slew * 1e9
    linear = rate * tau
    t_slew = (abs(step) - linear) / rate
    elapsed = t - start - delay
    out = np.where(elapsed <= 0, 0.0,
                   np.where(elapsed <= t_slew, rate * elapsed,
                            abs(step) - linear * np.exp(-(elapsed - t_slew) / tau)))
    return np.sign(step) * out


@pytest.fixture
def step():
    t = np.linspace(0, 200e-9, 20001)
    return t, step_response(t, 50e-9)


# -- slewing -------------------------------------------------------------------

def test_slew_rate_of_the_case(step):
    t, v = step
    assert model.slew_v_per_ns(t, v, 50e-9, 200e-9) == pytest.approx(SLEW, rel=1e-3)


def test_slew_rate_of_a_falling_step():
    t = np.linspace(0, 200e-9, 20001)
    v = step_response(t, 50e-9, step=-STEP, slew=0.1)
    assert model.slew_v_per_ns(t, v, 50e-9, 200e-9) == pytest.approx(0.1, rel=1e-3)


def test_delay_of_the_case(step):
    t, v = step
    assert model.delay_ns(t, v, 50e-9, 200e-9) == pytest.approx(DELAY * 1e9, abs=0.01)


def test_delay_counts_from_the_window_start(step):
    t, v = step
    assert model.delay_ns(t, v, 49e-9, 200e-9) == pytest.approx(2.0, abs=0.01)


def test_small_step_fails():
    t = np.linspace(0, 200e-9, 2001)
    v = step_response(t, 50e-9, step=0.05)
    with pytest.raises(MeasurementError, match="too small"):
        model.slew_v_per_ns(t, v, 50e-9, 200e-9)


def test_step_outside_the_window_fails(step):
    t, v = step
    with pytest.raises(MeasurementError):
        model.slew_v_per_ns(t, v, 150e-9, 250e-9)


def test_garbled_step_fails(step):
    t, v = step
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(MeasurementError):
        model.slew_v_per_ns(t, v, 50e-9, 200e-9)


# -- linear tail -------------------------------------------------------------------

def test_linear_tau_of_the_case(step):
    t, v = step
    assert model.linear_tau_ns(t, v, 50e-9, 200e-9) == pytest.approx(TAU * 1e9, rel=0.01)


def test_linear_tau_of_a_falling_slower_step():
    t = np.linspace(0, 200e-9, 20001)
    v = step_response(t, 50e-9, step=-STEP, tau=4e-9)
    assert model.linear_tau_ns(t, v, 50e-9, 200e-9) == pytest.approx(4.0, rel=0.01)


def test_linear_tau_of_a_step_that_starts_settled_fails():
    t = np.linspace(0, 200e-9, 20001)
    v = np.full_like(t, 1.0)
    with pytest.raises(MeasurementError, match="never"):
        model.linear_tau_ns(t, v, 50e-9, 200e-9)


def test_linear_tau_of_a_ringing_tail_fails():
    # the error crosses zero in the fit band, so it is no single exponential
    t = np.linspace(0, 200e-9, 20001)
    elapsed = np.clip(t - 50e-9, 0, None)
    v = 1 - 0.5 * np.exp(-elapsed / 10e-9) * np.cos(2 * np.pi * elapsed / 8e-9)
    with pytest.raises(MeasurementError, match="steadily"):
        model.linear_tau_ns(t, v, 50e-9, 200e-9)


def test_linear_tau_of_a_garbled_step_fails(step):
    t, v = step
    v = v.copy()
    v[5000] = np.nan
    with pytest.raises(MeasurementError):
        model.linear_tau_ns(t, v, 50e-9, 200e-9)


@pytest.mark.parametrize("model_ns, transistor_ns, error", [
    (16.4, 18.2, 9.890), (20.0, 18.2, 9.890), (18.2, 16.4, 10.976),
])
def test_settling_error_in_both_orders(model_ns, transistor_ns, error):
    assert model.settling_error_pct(model_ns, transistor_ns) == pytest.approx(error, abs=1e-3)


@pytest.mark.parametrize("times", [(0.0, 18.2), (18.2, -1.0), ("x", 18.2)])
def test_settling_error_of_a_bad_time_fails(times):
    with pytest.raises(MeasurementError):
        model.settling_error_pct(*times)


@pytest.mark.parametrize("rates", [(0.2, 0.3), (0.3, 0.2)])
def test_slower_slew_in_both_orders(rates):
    assert model.slower_slew(*rates) == 0.2


@pytest.mark.parametrize("delays", [(0.6, 0.9), (0.9, 0.6)])
def test_longer_delay_in_both_orders(delays):
    assert model.longer_delay(*delays) == 0.9


def test_no_slew_rate_fails():
    with pytest.raises(MeasurementError):
        model.slower_slew()


# -- loop and array --------------------------------------------------------------

def test_at_frequency_interpolates_in_log_frequency():
    freq = np.array([1e3, 1e4, 1e5])
    response = np.array([1 + 1j, 3 + 3j, 5 + 5j])
    assert model.at_frequency(freq, response, math.sqrt(1e3 * 1e4)) == pytest.approx(2 + 2j)


def test_at_frequency_outside_the_sweep_fails():
    with pytest.raises(MeasurementError, match="outside"):
        model.at_frequency(np.array([1e3, 1e4]), np.array([1.0, 2.0]), 1e5)


def test_cap_ratio_removes_the_loop_gain():
    loop_gain = 1000 * np.exp(-1j * 0.1)
    ratio = 0.75
    dac = -ratio * loop_gain / (1 + loop_gain)
    assert model.cap_ratio(dac, loop_gain) == pytest.approx(ratio, rel=1e-12)


def test_cap_ratio_of_a_missing_unit():
    # one Cf unit of four left off one side: the differential gain is the mean
    loop_gain = 5000.0
    dac = (4 / 3 + 1) / 2 * loop_gain / (1 + loop_gain)
    assert model.cap_ratio(dac, loop_gain) == pytest.approx(7 / 6, rel=1e-12)


def test_cap_ratio_of_zero_gain_fails():
    with pytest.raises(MeasurementError):
        model.cap_ratio(0, 1000)


def test_loaded_gain_takes_the_feedback_factor_off():
    assert model.loaded_gain_db(6760 * np.exp(-0.08j), 0.4) == pytest.approx(
        20 * math.log10(6760 / 0.4))


@pytest.mark.parametrize("loop_gain, beta", [(0.5, 0.4), (1000, 0.0), (1000, math.nan)])
def test_loaded_gain_without_a_loop_fails(loop_gain, beta):
    with pytest.raises(MeasurementError):
        model.loaded_gain_db(loop_gain, beta)


@pytest.mark.parametrize("beta, valid", [(0.45, True), (-0.45j, True), (1.2, False), (0, False)])
def test_feedback_factor_range(beta, valid):
    if valid:
        assert model.feedback_factor(beta) == pytest.approx(0.45)
    else:
        with pytest.raises(MeasurementError):
            model.feedback_factor(beta)


# -- offset and agreement -----------------------------------------------------------

PARAMETERS = {"OPEN_LOOP_GAIN_DB": 60.0, "FEEDBACK_FACTOR": 0.5, "CAP_RATIO": 1.0}


def test_offset_takes_off_the_model_gain():
    gain = 2 * 500 / 501
    assert model.offset_mv(0.01, 0.01 * gain + 0.4e-3, PARAMETERS) == pytest.approx(0.4)


def test_offset_outside_the_middle_code_fails():
    with pytest.raises(MeasurementError, match="middle code"):
        model.offset_mv(0.4, -0.2, PARAMETERS)


@pytest.mark.parametrize("order", [1, -1])
def test_residue_error_in_both_orders(order):
    transistors = np.array([0.1, -0.5, 0.9])
    model_res = transistors + np.array([0.2e-3, -0.7e-3, 0.1e-3])
    assert model.residue_error_mv(model_res[::order], transistors[::order]) == pytest.approx(0.7)


def test_residue_error_of_unequal_lengths_fails():
    with pytest.raises(MeasurementError):
        model.residue_error_mv([0.1, 0.2], [0.1])


def test_agreement_levels_are_fixed_and_spread():
    levels = model.agreement_levels()
    assert levels == model.agreement_levels()
    assert len(levels) >= 16
    assert min(levels) == -1.0 and max(levels) == 1.0
    assert all(-1.0 <= level <= 1.0 for level in levels)
    near = [level for level in levels if abs(abs(level) - 0.25) <= 0.03 + 1e-9]
    assert len(near) == 4
    drawn = levels[len(model.LEVEL_FIXED):]
    assert all(abs(abs(level) - 0.25) >= 0.03 for level in drawn)


# -- decks ---------------------------------------------------------------------------

def test_block_deck_takes_the_corner_cells(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("* bench.sp   a block\n"
                      ".include $ROOT/spice/ota_core.spice\n"
                      ".include $ROOT/spice/subadc.spice\n"
                      ".include $ROOT/bench/supplies.spice\n"
                      "x1 a b mdac\n")
    deck = model.block_deck(source, "/run/header.spice", "/run/cells.spice").splitlines()
    assert deck[0] == "* bench.sp   a block"
    assert deck[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {model.ROOT}/spice/subadc.spice" in deck
    assert f".include {model.ROOT}/bench/supplies.spice" in deck
    assert not any("ota_core.spice" in line for line in deck)


def test_block_deck_without_title_fails(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text(".include $ROOT/spice/ota_core.spice\n")
    with pytest.raises(MeasurementError, match="title"):
        model.block_deck(source, "h", "n")


def test_level_deck_steps_each_level(tmp_path):
    deck = model.level_deck([0.0, -1.0, 0.5], "h", "n")
    inp = next(line for line in deck.splitlines() if line.startswith("vinp"))
    assert "6e-08 1.6 6.03e-08 1.60000" in inp
    assert "1.6e-07 1.60000 1.603e-07 1.10000" in inp
    assert "2.603e-07 1.85000" in inp
    assert "tran 0.1n 400n" in deck


# -- model output --------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "residues.txt"
    path.write_text(text)
    return path


def test_model_output_is_read(tmp_path):
    path = write(tmp_path, "0.1 0.2 0\n0.3 -0.4 1\nt_settle_ns 15.5\n")
    levels, residues, codes, settling = model.read_model_output(path, 2)
    assert list(levels) == [0.1, 0.3]
    assert list(residues) == [0.2, -0.4]
    assert codes == [0, 1]
    assert settling == 15.5


@pytest.mark.parametrize("text, message", [
    ("0.1 0.2 0\n", "settling"),
    ("0.1 0.2 0\nt_settle_ns 15\n0.2 0.3 0\n", "levels"),
    ("0.1 0.2 2\nt_settle_ns 15\n", "code"),
    ("0.1 nan 0\nt_settle_ns 15\n", "finite"),
    ("0.1 x 0\nt_settle_ns 15\n", "not a number"),
    ("0.1 0.2\nt_settle_ns 15\n", "fields"),
])
def test_garbled_model_output_fails(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        model.read_model_output(write(tmp_path, text), 1)


def test_missing_model_output_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_model_output(tmp_path / "none.txt", 1)


# -- model in Icarus -----------------------------------------------------------------

IDEAL = {"VREF_V": 1.0, "THRESHOLD_HIGH_V": 0.25, "THRESHOLD_LOW_V": -0.25,
         "OPEN_LOOP_GAIN_DB": 200.0, "FEEDBACK_FACTOR": 0.5, "CAP_RATIO": 1.0,
         "LINEAR_TAU_NS": 1.6, "SLEW_V_PER_NS": 0.2, "DELAY_NS": 1.0,
         "AMPLIFY_NS": 46.4, "OFFSET_MV": 0.0, "NOISE_UV": 0.0, "SEED": 1}


def test_model_run_gives_the_ideal_residue(tmp_path):
    levels = [-1.0, -0.3, 0.1, 0.3, 1.0]
    _, residues, codes, settling = model.run_model(tmp_path, IDEAL, levels)
    assert codes == [-1, -1, 0, 1, 1]
    assert residues == pytest.approx([-1.0, 0.4, 0.2, -0.4, 1.0], abs=1e-6)

    # slewing to within SR x tau, then 7.6 time constants, after the delay
    tau = IDEAL["LINEAR_TAU_NS"]
    expected = 1.0 + (1.0 - 0.2 * tau) / 0.2 + tau * math.log(0.2 * tau / 5e-4)
    assert settling == pytest.approx(expected, abs=0.02)


def test_model_testbench_catches_a_wrong_gain(tmp_path):
    # deliberate test bug: a copy of the model with the signal gain of Cs / Cf
    source = (model.MODEL / "stage.sv").read_text()
    wrong = source.replace("SIGNAL_GAIN = (1.0 + CAP_RATIO) * CLOSED_LOOP",
                           "SIGNAL_GAIN = CAP_RATIO * CLOSED_LOOP")
    assert wrong != source
    (tmp_path / "stage.sv").write_text(wrong)
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    subprocess.run([iverilog, "-g2012", "-o", str(tmp_path / "tb.vvp"), str(tmp_path / "stage.sv"),
                    str(model.MODEL / "stage_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "FAIL ideal" in result.stdout


# -- parameters from a bench log -----------------------------------------------------

LOG = """open_loop_gain_db = 88.6908
feedback_factor = 0.40613
cap_ratio = 1
linear_tau_ns = 2.1812
slew_v_per_ns = 0.18626
delay_ns = 0.315231
offset_mv = 1.2e-05
noise_uv = 120.501
threshold_high_mv = 246.826
threshold_low_mv = -246.338
sndr_db = 61.15
"""


def test_parameters_are_read_back(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("a line of text\n" + LOG)
    parameters = model.read_parameters(path)
    assert parameters["THRESHOLD_HIGH_V"] == pytest.approx(0.246826)
    assert parameters["THRESHOLD_LOW_V"] == pytest.approx(-0.246338)
    assert parameters["OPEN_LOOP_GAIN_DB"] == pytest.approx(88.6908)
    assert parameters["LINEAR_TAU_NS"] == pytest.approx(2.1812)
    assert parameters["AMPLIFY_NS"] == pytest.approx(46.4)
    assert set(parameters) == set(IDEAL) - {"SEED"}


@pytest.mark.parametrize("text, message", [
    (LOG.replace("cap_ratio = 1\n", ""), "cap_ratio"),
    (LOG.replace("noise_uv = 120.501", "noise_uv = lots"), "not a number"),
    (LOG.replace("delay_ns = 0.315231", "delay_ns = nan"), "finite"),
])
def test_garbled_parameter_log_fails(tmp_path, text, message):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        model.read_parameters(path)


def test_missing_parameter_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_parameters(tmp_path / "none.log")
