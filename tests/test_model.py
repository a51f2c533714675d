import math
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import measure  # noqa: E402
import spectrum  # noqa: E402

TONE_HZ = spectrum.coherent_frequency(1000.0)
HALF_SCALE = 0.5  # -6.02 dBFS


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(path), str(ROOT / "model" / "modulator_model.sv"),
                           str(ROOT / "model" / "model_run.sv")], capture_output=True, text=True)
    assert done.returncode == 0 and not done.stderr.strip(), done.stderr
    return path


def launch(binary, folder, params=None, cycles=128, dc=0.0, amplitude=0.0, frequency=0.0, test=0, timeout=60):
    arguments = ["vvp", "-n", str(binary), f"+cycles={cycles}", f"+dc={dc!r}", f"+amplitude={amplitude!r}",
                 f"+frequency={frequency!r}", f"+test={test}", f"+bits={folder / 'bits.txt'}"]
    if params is not None:
        arguments.append(f"+params={params}")
    return subprocess.run(arguments, capture_output=True, text=True, cwd=folder, timeout=timeout)


def run(binary, folder, params=None, **options):
    """Counted bits and the peaks of X1 and X2 of one run from reset."""
    done = launch(binary, folder, params, **options)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "FATAL" not in log, log
    peaks = dict(line.split(" = ") for line in done.stdout.splitlines() if line.startswith(("x1_peak_v", "x2_peak_v")))
    assert len(peaks) == 2, log
    bits = spectrum.read_bits(folder / "bits.txt", minimum=options.get("cycles", 128))
    assert bits.size == options.get("cycles", 128)
    return bits, {name: float(value) for name, value in peaks.items()}


def parameters(folder, values=(), gain=None):
    """A parameter file as characterise writes it, with OTA1 given a constant gain when asked."""
    points = {}
    if gain is not None:
        points["ota1_point"] = (np.array([-10.0, 10.0]), np.array([10.0, -10.0]) / gain)
    path = folder / "model.params"
    characterise.write_parameters(path, dict(values), points)
    return path


def reference_bits(u, cycles=128, offset=0.0):
    """The loop of measure.ideal_count in exact arithmetic, with an offset added to X2 at the comparator."""
    u, offset = Fraction(u).limit_denominator(10**6), Fraction(offset).limit_denominator(10**6)
    x1 = x2 = Fraction(0)
    v = -1
    x1, x2 = x1 + Fraction(1, 4) * (u - v), x2 + x1 - Fraction(1, 2) * v
    bits = []
    for _ in range(cycles):
        bits.append(x2 + offset > 0)
        v = 1 if bits[-1] else -1
        x1, x2 = x1 + Fraction(1, 4) * (u - v), x2 + x1 - Fraction(1, 2) * v
    return np.array(bits)


# IDEAL LOOP

@pytest.mark.parametrize("dc", [0.5, -0.6, 0.495, 0.3, -0.25])
def test_ideal_model_counts_the_exact_loop(binary, tmp_path, dc):
    bits, _ = run(binary, tmp_path, dc=dc)
    assert int(bits.sum()) == measure.ideal_count(dc)


def test_test_input_converts_zero(binary, tmp_path):
    bits, _ = run(binary, tmp_path, dc=0.7, test=1)
    assert int(bits.sum()) == measure.ideal_count(0) == 64


def test_ideal_sndr_at_minus_6_dbfs(binary, tmp_path):
    cycles = spectrum.SAMPLES + 1024
    bits, _ = run(binary, tmp_path, cycles=cycles, amplitude=HALF_SCALE, frequency=TONE_HZ)
    result = spectrum.analyse(spectrum.bits_to_volts(bits[-spectrum.SAMPLES:]), tone_hz=TONE_HZ)
    assert 80 < result.sndr_db < 90
    assert result.signal_dbfs == pytest.approx(-6.02, abs=0.05)


# FINITE GAIN

@pytest.mark.parametrize("dc", [0.5, -0.6])
def test_low_gain_moves_the_count_towards_half_scale(binary, tmp_path, dc):
    # Integrator 1 of gain A keeps (1 + 1/A) / (1 + (1 + Cs1/Ci1)/A) of X1 a cycle, and integrator 2
    # holds the mean of X1 at half the mean of V, so the loop converts u / (1 + 1/(2 A)).
    gain, cycles = 20.0, 4096
    bits, _ = run(binary, tmp_path, parameters(tmp_path, gain=gain), cycles=cycles, dc=dc)
    expected = cycles * (1 + dc / (1 + 1 / (2 * gain))) / 2
    assert int(bits.sum()) == pytest.approx(expected, abs=2)
    assert abs(int(bits.sum()) - measure.ideal_count(dc, cycles)) > 20


# The exact loop meets X2 = 0 at some inputs (0.3, -0.25, -0.6), where any leak decides the cycle either
# way, so these inputs keep X2 at least 1 mV from zero.
@pytest.mark.parametrize("dc", [0.5, 0.495, 0.37, -0.41, -0.577])
def test_high_gain_keeps_the_ideal_count(binary, tmp_path, dc):
    bits, _ = run(binary, tmp_path, parameters(tmp_path, gain=1e5), dc=dc)
    assert int(bits.sum()) == measure.ideal_count(dc)


# OUTPUT LIMITS

def test_integrator_outputs_stop_at_their_own_limits(binary, tmp_path):
    _, free = run(binary, tmp_path, dc=0.5)
    assert free["x1_peak_v"] > 0.4 and free["x2_peak_v"] > 0.4

    _, first = run(binary, tmp_path, parameters(tmp_path, {"x1_limit": 0.3}), dc=0.5)
    assert first["x1_peak_v"] == 0.3
    assert first["x2_peak_v"] > 0.4

    _, second = run(binary, tmp_path, parameters(tmp_path, {"x2_limit": 0.3}), dc=0.5)
    assert second["x2_peak_v"] == 0.3
    assert second["x1_peak_v"] > 0.4


# COMPARATOR

# A comparator offset is shaped like quantisation noise, so it moves the count only through the cycles
# it decides differently. At TEST, X2 runs through 0.5, 0.25, -0.25 and 0, so +0.2 V decides the X2 = 0
# cycles high (one more count in 128), while -0.2 V still decides 0.25 high and leaves the count at 64.
@pytest.mark.parametrize("offset, ones", [(0.2, 65), (-0.2, 64), (-0.3, 65), (0.3, 64)])
def test_comparator_offset_at_zero_input(binary, tmp_path, offset, ones):
    bits, _ = run(binary, tmp_path, parameters(tmp_path, {"comparator_offset": offset}), test=1)
    assert int(bits.sum()) == ones
    assert np.array_equal(bits, reference_bits(0.0, offset=offset))


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_comparator_offset_bit_by_bit(binary, tmp_path, offset):
    bits, _ = run(binary, tmp_path, parameters(tmp_path, {"comparator_offset": offset}), dc=0.5)
    expected = reference_bits(0.5, offset=offset)
    assert np.array_equal(bits, expected)
    assert not np.array_equal(expected, reference_bits(0.5, offset=-offset))


# PARAMETER FILE

@pytest.mark.parametrize("text", [
    "vref 1\nbogus 1\n",
    "Vref 1\n",
    "tau1 abc\n",
    "tau1\n",
    "x1_limit 0.3V\n",
    "vref 1,0\n",
    "tau1 1e-9 junk\n",
    "# comment\nvref 1\n",
    "ota1_point 0.1\n",
    "ota1_point 0.1 x\n",
])
def test_garbled_parameter_file_fails(binary, tmp_path, text):
    path = tmp_path / "model.params"
    path.write_text(text)
    done = launch(binary, tmp_path, path)
    assert done.returncode != 0
    assert "modulator_model:" in done.stdout
    assert "x1_peak_v" not in done.stdout


def test_missing_parameter_file_fails(binary, tmp_path):
    done = launch(binary, tmp_path, tmp_path / "absent.params")
    assert done.returncode != 0
    assert "modulator_model: cannot open" in done.stdout


def test_directory_as_parameter_file_fails(binary, tmp_path):
    done = launch(binary, tmp_path, tmp_path, timeout=3)
    assert done.returncode != 0


# NOISE

def test_noise_follows_the_seed(binary, tmp_path):
    noisy = {"noise": 1.0, "ota1_thermal": 73e-6, "ota1_flicker": 5.7e-12, "ota2_thermal": 82e-6}
    tone = {"cycles": 4096, "amplitude": HALF_SCALE, "frequency": TONE_HZ}
    first, _ = run(binary, tmp_path, parameters(tmp_path, {**noisy, "seed": 7}), **tone)
    again, _ = run(binary, tmp_path, parameters(tmp_path, {**noisy, "seed": 7}), **tone)
    other, _ = run(binary, tmp_path, parameters(tmp_path, {**noisy, "seed": 8}), **tone)
    quiet, _ = run(binary, tmp_path, **tone)
    assert np.array_equal(first, again)
    assert np.count_nonzero(first != other) > 400
    assert np.count_nonzero(first != quiet) > 400


def test_ota1_thermal_noise_is_referred_to_the_input(binary, tmp_path):
    # A short record keeps the run near 2 s. Its 8 kHz band holds about 40 counted bins, so the noise
    # reads to about 0.7 dB, and 2 mV rms swamps the quantisation and kT/C noise.
    samples, thermal = 16384, 2e-3
    frequency = spectrum.coherent_frequency(3000.0, spectrum.FS, samples)
    values = {"noise": 1.0, "seed": 1, "ota1_thermal": thermal}
    bits, _ = run(binary, tmp_path, parameters(tmp_path, values), cycles=samples + 1024, amplitude=HALF_SCALE,
                  frequency=frequency)
    result = spectrum.analyse(spectrum.bits_to_volts(bits[-samples:]), tone_hz=frequency)
    in_band = thermal * math.sqrt(spectrum.BAND / (spectrum.FS / 2))
    assert 20 * math.log10(result.noise_uv * 1e-6 / in_band) == pytest.approx(0.0, abs=1.5)
