#------------------------------------------------------------------------------
# pipeline.py   SNDR of a pipeline of stage models in Icarus
#------------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

from inicasc import MeasurementError, model, post, spectrum
from inicasc.checks import number

ROOT    = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / name for name in ("stage.sv", "pipeline.sv", "pipeline_tb.sv")]
TOP     = "pipeline_tb"
BITS    = 10

# stage parameters, as named in model/stage.sv
PARAMETERS = ("VREF_V", "THRESHOLD_HIGH_V", "THRESHOLD_LOW_V", "OPEN_LOOP_GAIN_DB",
              "FEEDBACK_FACTOR", "CAP_RATIO", "LINEAR_TAU_NS", "SLEW_V_PER_NS", "DELAY_NS",
              "AMPLIFY_NS", "OFFSET_MV", "NOISE_UV", "SEED")

# 409 cycles in 4096 samples at 10 MS/s is 0.9985 MHz, at -0.5 dBFS
SAMPLES     = 4096
CYCLES      = 409
AMPLITUDE_V = 0.9441
SAMPLE_RATE = 10e6

FIGURES  = ("sndr_db", "sfdr_db", "enob_bits")
SPECTRUM = "pipeline_spectrum.dat"

# A 2^20-sample record takes about 100 s, so this only stops a hung run.
TIMEOUT_S = 1200


def overrides(parameters):
    """Icarus -P options of the top for every stage parameter."""
    if not isinstance(parameters, dict):
        raise MeasurementError(f"parameters must be a dict, got {type(parameters).__name__}")
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasurementError(f"parameters lack {', '.join(missing)}")
    unknown = sorted(set(parameters) - set(PARAMETERS))
    if unknown:
        raise MeasurementError(f"parameters hold unknown names {', '.join(map(str, unknown))}")

    options = []
    for name in PARAMETERS:
        if name == "SEED":
            value = spectrum.whole(parameters[name], name)
        else:
            value = repr(number(parameters[name], name))
        options.append(f"-P{TOP}.{name}={value}")
    return options


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not on PATH, so the pipeline cannot be simulated")
    return path


def run(command, log):
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{Path(command[0]).name} ran over {TIMEOUT_S} s") from None
    with open(log, "a") as file:
        file.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise MeasurementError(f"{Path(command[0]).name} failed with exit code "
                               f"{result.returncode}: " + " | ".join(tail))


def simulate(folder, parameters, samples=SAMPLES, cycles=CYCLES, amplitude_v=AMPLITUDE_V,
             name="pipeline"):
    """Codes of a sine record through the pipeline, one per sample."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"run folder {folder} does not exist")
    options = overrides(parameters)
    options += [f"-P{TOP}.SAMPLES={spectrum.whole(samples, 'samples')}",
                f"-P{TOP}.CYCLES={spectrum.whole(cycles, 'cycles')}",
                f"-P{TOP}.AMPLITUDE_V={number(amplitude_v, 'amplitude_v')!r}",
                f"-P{TOP}.SAMPLE_RATE_MHZ={SAMPLE_RATE / 1e6!r}"]

    compiled = folder / f"{name}.vvp"
    codes    = folder / f"{name}_codes.txt"
    log      = folder / f"{name}.log"

    # Output of an earlier run would pass for this one.
    for path in (compiled, codes, log):
        path.unlink(missing_ok=True)

    run([tool("iverilog"), "-g2012", "-o", compiled, *options, *SOURCES], log)
    run([tool("vvp"), "-n", compiled, f"+codes={codes}"], log)
    return spectrum.read_codes(codes, samples, BITS)


def run_pipeline(folder, parameters):
    """Spectrum figures of the pipeline at 1 MHz, with the spectrum written beside."""
    codes = simulate(folder, parameters)
    result = spectrum.figures(codes, CYCLES, BITS)
    freq, dbfs = spectrum.spectrum_dbfs(codes, SAMPLE_RATE, BITS)
    spectrum.write_spectrum(Path(folder) / SPECTRUM, freq, dbfs)
    return result


def main():
    """Command bench of signoff, run in the project root."""
    try:
        folder = post.run_dir()
        parameters, _ = model.model_parameters(folder)
        result = run_pipeline(folder, dict(parameters, SEED=1))
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("the first stage takes its parameters from the block benches of this corner, "
          "and the later stages reuse them")
    for figure, name, scale in model.PRINTED:
        print(f"{figure} = {parameters[name] * scale:.6g}")
    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
