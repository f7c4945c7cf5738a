#------------------------------------------------------------------------------
# test_spectrum.py   tests of the spectrum figures and pipeline bench
#------------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from inicasc import MeasurementError
from inicasc import pipeline, spectrum

SAMPLES   = 4096
CYCLES    = 409
AMPLITUDE = 480.0
MIDDLE    = 512.0

TYPICAL = {
    "VREF_V":            1.0,
    "THRESHOLD_HIGH_V":  0.2439,
    "THRESHOLD_LOW_V":   -0.2385,
    "OPEN_LOOP_GAIN_DB": 88.69,
    "FEEDBACK_FACTOR":   0.45,
    "CAP_RATIO":         1.0,
    "LINEAR_TAU_NS":     2.2,
    "SLEW_V_PER_NS":     0.19,
    "DELAY_NS":          0.6,
    "AMPLIFY_NS":        46.4,
    "OFFSET_MV":         0.1,
    "NOISE_UV":          133.0,
    "SEED":              1,
}

# infinite gain approximated by 200 dB, noise off
IDEAL = dict(TYPICAL, THRESHOLD_HIGH_V=0.25, THRESHOLD_LOW_V=-0.25, OPEN_LOOP_GAIN_DB=200.0,
             OFFSET_MV=0.0, NOISE_UV=0.0)

LSB_V = 2.0 / 1024


def tone(cycles, amplitude):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES)


def sine(cycles=CYCLES, amplitude=AMPLITUDE):
    return MIDDLE + tone(cycles, amplitude)


def sndr_of(noise_power, amplitude=AMPLITUDE):
    return 10 * math.log10(amplitude ** 2 / 2 / noise_power)


def write(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


# -- SNDR ----------------------------------------------------------------------

@pytest.mark.parametrize("sigma", [0.5, 2.0, 2.0 * math.sqrt(2)])
def test_sndr_of_white_noise(sigma):
    rng = np.random.default_rng(1)
    record = sine() + rng.normal(0, sigma, SAMPLES)
    result = spectrum.figures(record, CYCLES)
    assert result["sndr_db"] == pytest.approx(sndr_of(sigma ** 2), abs=0.25)


def test_sndr_of_quantised_record(tmp_path):
    rng = np.random.default_rng(2)
    codes = np.round(sine() + rng.normal(0, 1.0, SAMPLES)).astype(int)
    path = write(tmp_path / "codes.txt", codes)
    result = spectrum.figures(spectrum.read_codes(path, SAMPLES), CYCLES)
    assert result["sndr_db"] == pytest.approx(sndr_of(1.0 + 1 / 12), abs=0.25)


def test_ideal_quantiser():
    result = spectrum.figures(np.round(sine()), CYCLES)
    assert result["sndr_db"] == pytest.approx(sndr_of(1 / 12), abs=0.2)


def test_signal_and_enob():
    rng = np.random.default_rng(3)
    result = spectrum.figures(sine() + rng.normal(0, 1.0, SAMPLES), CYCLES)
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(AMPLITUDE / 512), abs=0.01)
    assert result["enob_bits"] == pytest.approx((result["sndr_db"] - 1.76) / 6.02)


def test_resolution_sets_full_scale():
    record = 2048 + tone(CYCLES, AMPLITUDE * 4)
    rng = np.random.default_rng(4)
    result = spectrum.figures(record + rng.normal(0, 4.0, SAMPLES), CYCLES, bits=12)
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(AMPLITUDE / 512), abs=0.01)
    assert result["sndr_db"] == pytest.approx(sndr_of(1.0), abs=0.25)


# -- SFDR ----------------------------------------------------------------------

@pytest.mark.parametrize("second, third", [(0.5, 0.2), (0.2, 0.5)])
def test_sfdr_picks_the_larger_spur(second, third):
    record = sine() + tone(2 * CYCLES, second) + tone(3 * CYCLES, third)
    result = spectrum.figures(record, CYCLES)
    assert result["sfdr_db"] == pytest.approx(20 * math.log10(AMPLITUDE / 0.5), abs=1e-6)
    expected = 10 * math.log10(AMPLITUDE ** 2 / (second ** 2 + third ** 2))
    assert result["sndr_db"] == pytest.approx(expected, abs=1e-6)


# -- coherence -----------------------------------------------------------------

@pytest.mark.parametrize("cycles", [409.5, 409.02])
def test_missed_coherent_bin(cycles):
    rng = np.random.default_rng(5)
    record = sine(cycles) + rng.normal(0, 0.5, SAMPLES)
    with pytest.raises(MeasurementError, match="not coherent|largest bin"):
        spectrum.figures(record, CYCLES)


def test_small_miss_leaks():
    rng = np.random.default_rng(6)
    record = sine(CYCLES + 0.02) + rng.normal(0, 0.5, SAMPLES)
    with pytest.raises(MeasurementError, match="leaks from bin 409"):
        spectrum.figures(record, CYCLES)


@pytest.mark.parametrize("cycles, message", [
    (409.5, "not a whole number"),
    (410,   "shares a factor"),
    (0,     "outside"),
    (2048,  "outside"),
    (401,   "largest bin is 409"),
    (None,  "must be a number"),
])
def test_cycles_rejected(cycles, message):
    with pytest.raises(MeasurementError, match=message):
        spectrum.figures(np.round(sine()), cycles)


# -- bad records ---------------------------------------------------------------

def test_bad_records():
    record = np.round(sine())
    broken = record.copy()
    broken[100] = math.nan
    with pytest.raises(MeasurementError, match="nan"):
        spectrum.figures(broken, CYCLES)
    with pytest.raises(MeasurementError):
        spectrum.figures([], CYCLES)
    with pytest.raises(MeasurementError, match="at least"):
        spectrum.figures(record[:spectrum.MIN_SAMPLES - 1], 3)
    with pytest.raises(MeasurementError, match="real numbers"):
        spectrum.figures(record.astype(str), CYCLES)
    with pytest.raises(MeasurementError, match="one-dimensional"):
        spectrum.figures(record.reshape(64, 64), CYCLES)
    with pytest.raises(MeasurementError, match="outside 0 to 1023"):
        spectrum.figures(record + 100, CYCLES)
    with pytest.raises(MeasurementError, match="outside 0 to 1023"):
        spectrum.figures(record - 100, CYCLES)
    with pytest.raises(MeasurementError, match="constant"):
        spectrum.figures(np.full(SAMPLES, 512.0), CYCLES)


def test_read_codes(tmp_path):
    codes = np.round(sine()).astype(int)
    path = write(tmp_path / "codes.txt", codes)
    assert np.array_equal(spectrum.read_codes(path, SAMPLES), codes)


@pytest.mark.parametrize("lines, message", [
    ([],                    "empty"),
    (["512", "nan", "3"],   "line 2 is not an integer"),
    (["512", "51x", "3"],   "line 2 is not an integer"),
    (["512", "", "3"],      "line 2 is not an integer"),
    (["512", "12.0", "3"],  "line 2 is not an integer"),
    (["512", "3"],          "2 codes, 3 expected"),
    (["512", "1024", "3"],  "outside 0 to 1023"),
    (["512", "-1", "3"],    "outside 0 to 1023"),
])
def test_read_codes_rejects(tmp_path, lines, message):
    path = write(tmp_path / "codes.txt", lines)
    with pytest.raises(MeasurementError, match=message):
        spectrum.read_codes(path, 3)


def test_read_codes_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        spectrum.read_codes(tmp_path / "codes.txt", SAMPLES)


# -- spectrum file -------------------------------------------------------------

def test_spectrum_file(tmp_path):
    record = np.round(sine())
    freq, dbfs = spectrum.spectrum_dbfs(record, 10e6)
    spectrum.write_spectrum(tmp_path / "spectrum.dat", freq, dbfs)
    lines = (tmp_path / "spectrum.dat").read_text().splitlines()
    assert lines[0] == "frequency_hz power_dbfs"
    assert len(lines) == SAMPLES // 2 + 2
    table = np.loadtxt(tmp_path / "spectrum.dat", skiprows=1)
    assert table[CYCLES, 0] == pytest.approx(CYCLES * 10e6 / SAMPLES)
    assert table[CYCLES, 1] == pytest.approx(20 * math.log10(AMPLITUDE / 512), abs=0.01)


def test_spectrum_floor():
    _, dbfs = spectrum.spectrum_dbfs(np.full(SAMPLES, 300.0), 10e6)
    assert np.all(dbfs[1:] == spectrum.FLOOR_DBFS)


# -- pipeline bench ------------------------------------------------------------

def test_ideal_pipeline(tmp_path):
    # iverilog must be present: a missing tool fails here and never skips.
    result = pipeline.run_pipeline(tmp_path, IDEAL)
    quantisation = LSB_V ** 2 / 12
    expected = 10 * math.log10(pipeline.AMPLITUDE_V ** 2 / 2 / quantisation)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(pipeline.AMPLITUDE_V), abs=0.01)
    assert (tmp_path / pipeline.SPECTRUM).read_text().startswith("frequency_hz power_dbfs\n")


def test_typical_pipeline_noise(tmp_path):
    # Noise of stage k is halved k - 1 times on the way back to the input.
    result = pipeline.run_pipeline(tmp_path, TYPICAL)
    stage_noise = (TYPICAL["NOISE_UV"] * 1e-6) ** 2 * 4 / 3
    expected = 10 * math.log10(pipeline.AMPLITUDE_V ** 2 / 2 / (LSB_V ** 2 / 12 + stage_noise))
    assert result["sndr_db"] == pytest.approx(expected, abs=0.15)


def test_pipeline_stops_on_nan(tmp_path):
    # 10^(1e6 / 20) overflows, so the closed-loop gain is inf / inf
    overflowed = dict(TYPICAL, OPEN_LOOP_GAIN_DB=1e6)
    with pytest.raises(MeasurementError, match="NaN"):
        pipeline.run_pipeline(tmp_path, overflowed)
    assert not (tmp_path / pipeline.SPECTRUM).exists()


def test_pipeline_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="iverilog is not on PATH"):
        pipeline.run_pipeline(tmp_path, TYPICAL)


@pytest.mark.parametrize("change, message", [
    ({"NOISE_UV": None},       "NOISE_UV must be a number"),
    ({"NOISE_UV": math.nan},   "not finite"),
    ({"SEED": 1.5},            "whole number"),
    ({"NOISE_MV": 0.1},        "unknown names NOISE_MV"),
])
def test_pipeline_parameters_rejected(tmp_path, change, message):
    parameters = dict(TYPICAL, **change)
    with pytest.raises(MeasurementError, match=message):
        pipeline.run_pipeline(tmp_path, parameters)


def test_pipeline_parameter_missing(tmp_path):
    parameters = dict(TYPICAL)
    del parameters["CAP_RATIO"]
    with pytest.raises(MeasurementError, match="lack CAP_RATIO"):
        pipeline.run_pipeline(tmp_path, parameters)
    with pytest.raises(MeasurementError, match="does not exist"):
        pipeline.run_pipeline(tmp_path / "absent", TYPICAL)


@pytest.fixture
def model(monkeypatch):
    """The model module with its block simulations replaced by given parameters."""
    without_seed = {name: value for name, value in TYPICAL.items() if name != "SEED"}
    monkeypatch.setattr(pipeline.model, "model_parameters", lambda folder: (without_seed, {}))
    return pipeline.model


def test_main(tmp_path, monkeypatch, capsys, model):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pipeline.main() == 0

    lines = capsys.readouterr().out.splitlines()
    found = [re.fullmatch(r"(\w+) = (\S+)", line) for line in lines]
    figures = {match[1]: float(match[2]) for match in found if match}
    printed = [figure for figure, _, _ in model.PRINTED]
    assert sorted(figures) == sorted(list(pipeline.FIGURES) + printed)
    assert figures["cap_ratio"] == TYPICAL["CAP_RATIO"]
    assert figures["sndr_db"] >= 57
    assert any("first stage" in line for line in lines)
    assert (tmp_path / pipeline.SPECTRUM).exists()


def test_main_failures(tmp_path, monkeypatch, capsys, model):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pipeline.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err

    def broken(folder):
        raise MeasurementError("stage bench failed")

    monkeypatch.setattr(model, "model_parameters", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pipeline.main() == 1
    captured = capsys.readouterr()
    assert "stage bench failed" in captured.err
    assert " = " not in captured.out


def test_pipeline_stops_on_unknown_code(tmp_path, monkeypatch):
    # A stage that never drives dh leaves every corrected code unknown.
    declarations = ",\n".join(f"    parameter integer {name} = 1" if name == "SEED"
                              else f"    parameter real {name} = 0.0"
                              for name in pipeline.PARAMETERS)
    stub = tmp_path / "stage.sv"
    stub.write_text(f"module stage #(\n{declarations}\n) (\n"
                    "    input logic clk, input real vin,\n"
                    "    output real residue, output logic dh, output logic dl\n);\n"
                    "    initial residue = 0.0;\n"
                    "    always @(posedge clk) begin\n"
                    "        residue <= 2.0 * vin;\n"
                    "        dl      <= 1'b1;\n"
                    "    end\n"
                    "endmodule\n")
    monkeypatch.setattr(pipeline, "SOURCES", [stub, *pipeline.SOURCES[1:]])
    with pytest.raises(MeasurementError, match="code of sample 0 is unknown"):
        pipeline.run_pipeline(tmp_path, TYPICAL)
