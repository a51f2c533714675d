import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import characterise
import spectrum
from characterise import ROOT, CharacterisationError, post, reading

TONE_DBFS = -6.0
TONE_HZ = 1e3
# Sixteen periodograms of 65,536 samples, averaged. A single periodogram's largest in-band bin is a
# peak of the shaped noise near the band edge, at a place that changes from record to record;
# averaging brings those peaks down to the floor, so that a spur must stand above it to be seen.
RECORD = spectrum.SEGMENTS * spectrum.SAMPLES
SETTLING_CYCLES = 1024    # dropped ahead of the record
CYCLES = 128
SEED = 1
AMPLITUDES_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1, 0)


def corner_temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise CharacterisationError("SIGNOFF_TEMP is not set")
    return float(value)


# MODEL

def compile_model(folder):
    binary = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "modulator_model.sv"),
                           str(ROOT / "model" / "model_run.sv")], capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise CharacterisationError(f"the model does not compile: {done.stderr.strip()}")
    return binary


def run_model(binary, params, folder, name, cycles, dc=0.0, amplitude=0.0, frequency=0.0, test=0):
    """Runs the model from reset and returns its counted bits and the peaks of X1 and X2."""
    bits = folder / f"{name}.bits"
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+cycles={cycles}", f"+dc={dc!r}",
                           f"+amplitude={amplitude!r}", f"+frequency={frequency!r}", f"+test={test}",
                           f"+bits={bits}"], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    peaks = {}
    for line in done.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if key in ("x1_peak_v", "x2_peak_v"):
            peaks[key] = float(value)
    if done.returncode != 0 or len(peaks) != 2 or "error" in (done.stdout + done.stderr).lower():
        raise CharacterisationError(f"the model run {name} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return spectrum.read_bits(bits, minimum=cycles), peaks


def prepared(folder, noise, comparator=True):
    """Block figures at this corner, the model's parameter file and the compiled model."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise CharacterisationError("SIGNOFF_NETLIST is not set")
    values, points, figures = characterise.parameters(folder / "blocks", netlist, corner_temperature(), comparator)
    values |= {"noise": 1.0 if noise else 0.0, "seed": SEED}
    params = folder / "model.params"
    characterise.write_parameters(params, values, points)
    return params, figures, compile_model(folder)


def tone(binary, params, folder, level_dbfs, name):
    frequency = spectrum.coherent_frequency(TONE_HZ, spectrum.FS, spectrum.SAMPLES)
    amplitude = spectrum.FULL_SCALE * 10 ** (level_dbfs / 20)
    bits, peaks = run_model(binary, params, folder, name, RECORD + SETTLING_CYCLES, amplitude=amplitude,
                            frequency=frequency)
    result = spectrum.analyse(spectrum.bits_to_volts(bits[-RECORD:]), spectrum.FS, spectrum.BAND, tone_hz=frequency,
                              segments=spectrum.SEGMENTS)
    return result, peaks


# BENCHES

def sndr(folder):
    params, figures, binary = prepared(folder, noise=True)
    result, peaks = tone(binary, params, folder, TONE_DBFS, "tone")
    return {"sndr_db": result.sndr_db, "sfdr_db": result.sfdr_db, "signal_dbfs": result.signal_dbfs,
            "noise_uv": result.noise_uv, "spur_hz": result.spur_hz, "spur_over_floor_db": result.spur_over_floor_db,
            "spur_found": int(result.spur_found), **peaks, **figures}


def match(folder):
    """The 128-cycle transistor run of modulator_transfer and the model, noiseless as the transistors
    are in a transient, on the same DC input from reset."""
    level = float(os.environ.get("SIGNOFF_VIN", "0.5"))
    params, figures, binary = prepared(folder, noise=False)
    bits, _ = run_model(binary, params, folder, "match", CYCLES, dc=level)
    model_ones = int(bits.sum())
    transistors = folder / "transistors"
    characterise.run_deck(ROOT / "benches" / "modulator_transfer.sp", transistors,
                          params=f".param vin={level!r} test=0")
    with reading(transistors):
        counted = post.modulator_transfer()
    return {"transistor_ones": counted["ones"], "model_ones": model_ones,
            "count_error": abs(counted["ones"] - model_ones), "expected_ones": counted["expected_ones"],
            "ideal_error": counted["count_error"], **figures}


def amplitude(folder):
    """SNDR against the tone's level, for the datasheet."""
    params, figures, binary = prepared(folder, noise=True)
    lines, printed = ["level_dbfs,signal_dbfs,sndr_db,sfdr_db,noise_uv"], {}
    for level in AMPLITUDES_DBFS:
        result, _ = tone(binary, params, folder, level, f"tone_{-level}")
        lines.append(f"{level},{result.signal_dbfs:.3f},{result.sndr_db:.3f},{result.sfdr_db:.3f},{result.noise_uv:.3f}")
        printed[f"sndr_at_m{-level}_db"] = result.sndr_db
    (folder / "sndr_amplitude.csv").write_text("\n".join(lines) + "\n")
    return printed | figures


def counts(folder):
    """Ones in 128 cycles from reset against the DC input, noiseless as in model_match."""
    params, figures, binary = prepared(folder, noise=False)
    lines, printed = ["vin_v,model_ones,ideal_ones"], {}
    for level in np.round(np.arange(-0.95, 0.951, 0.05), 3):
        bits, _ = run_model(binary, params, folder, f"dc_{level:+.2f}", CYCLES, dc=float(level))
        ideal = post.measure.ideal_count(float(level), CYCLES)
        lines.append(f"{level:.3f},{int(bits.sum())},{ideal}")
        printed["worst_count_error"] = max(printed.get("worst_count_error", 0), abs(int(bits.sum()) - ideal))
    (folder / "model_counts.csv").write_text("\n".join(lines) + "\n")
    return printed | figures


BENCHES = {"sndr": sndr, "match": match, "amplitude": amplitude, "counts": counts}


def main(argv):
    parser = argparse.ArgumentParser(description="Block runs at the corner, then the model.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    bench = parser.parse_args(argv).bench
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = BENCHES[bench](folder)
    except (CharacterisationError, spectrum.SpectrumError, post.MeasureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
