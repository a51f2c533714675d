import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parents[1] / "model"
sys.path.insert(0, str(MODEL))
import spectrum  # noqa: E402
from spectrum import SpectrumError  # noqa: E402

FS = 2.048e6
BAND = 8e3
N = 65536
STEP = FS / N
TIME = np.arange(N) / FS

# A single record of white noise reads its power in the 8 kHz band to about 0.6 dB (one sigma), so the
# tests that hold SNDR to 0.5 dB measure in a 128 kHz band, where the spread is near 0.13 dB.
WIDE = 128e3


def sine(amplitude, frequency, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency * TIME + phase)


def noise(rms, seed):
    return rms * np.random.default_rng(seed).standard_normal(N)


def band_rms(rms, band):
    return rms * math.sqrt(band / (FS / 2))


def dbc(level, amplitude=0.5):
    return amplitude * 10 ** (level / 20)


# TONE IN WHITE NOISE

@pytest.mark.parametrize("frequency", [1000.0, 1010.0, 1015.625])
@pytest.mark.parametrize("rms", [1e-3, 10e-6])
def test_sndr_of_a_tone_in_white_noise(frequency, rms):
    result = spectrum.analyse(sine(0.5, frequency) + noise(rms, 1), FS, WIDE)
    exact = 10 * math.log10(0.5 ** 2 / 2 / band_rms(rms, WIDE) ** 2)
    assert result.sndr_db == pytest.approx(exact, abs=0.5)
    assert result.signal_dbfs == pytest.approx(20 * math.log10(0.5), abs=0.02)
    assert result.signal_hz == pytest.approx(frequency, abs=0.1)


def test_off_bin_tone_leaks_far_below_a_converter_noise_floor():
    result = spectrum.analyse(sine(0.5, 1010.0), FS, BAND)
    assert result.sndr_db > 150


@pytest.mark.parametrize("amplitude", [0.25, 1.0])
def test_signal_level_against_one_volt(amplitude):
    result = spectrum.analyse(sine(amplitude, 2012.0) + noise(1e-5, 2), FS, BAND)
    assert result.signal_dbfs == pytest.approx(20 * math.log10(amplitude), abs=0.02)


def test_noise_in_the_band_matches_its_rms():
    rms = 200e-6
    powers = [spectrum.analyse(sine(0.5, 1010.0) + noise(rms, seed), FS, BAND).noise_uv ** 2 for seed in range(64)]
    assert math.sqrt(np.mean(powers)) * 1e-6 == pytest.approx(band_rms(rms, BAND), rel=0.03)

    wide = spectrum.analyse(sine(0.5, 1010.0) + noise(rms, 3), FS, WIDE)
    assert wide.noise_uv * 1e-6 == pytest.approx(band_rms(rms, WIDE), rel=0.03)


def test_tone_given_or_found_reads_the_same():
    samples = sine(0.5, 3010.0) + noise(20e-6, 4)
    found = spectrum.analyse(samples, FS, BAND)
    given = spectrum.analyse(samples, FS, BAND, tone_hz=3010.0)
    assert given.sndr_db == pytest.approx(found.sndr_db, abs=1e-9)
    with pytest.raises(SpectrumError):
        spectrum.analyse(samples, FS, BAND, tone_hz=9000.0)
    with pytest.raises(SpectrumError):
        spectrum.analyse(samples, FS, BAND, tone_hz=100.0)


# SPURS

@pytest.mark.parametrize("level", [-90, -70])
def test_second_harmonic_sets_the_sfdr(level):
    samples = sine(0.5, 1010.0) + sine(dbc(level), 2020.0, 1.1) + noise(1e-7, 5)
    result = spectrum.analyse(samples, FS, BAND)
    assert result.sfdr_db == pytest.approx(-level, abs=0.5)
    assert result.sndr_db == pytest.approx(-level, abs=0.5)
    assert result.spur_hz == pytest.approx(2020.0, abs=0.5)


def test_spur_half_a_bin_off_reads_its_full_power():
    samples = sine(0.5, 1010.0) + sine(dbc(-80), 96.5 * STEP) + noise(1e-7, 6)
    assert spectrum.analyse(samples, FS, BAND).sfdr_db == pytest.approx(80, abs=0.1)


@pytest.mark.parametrize("levels", [(-80, -86), (-86, -80)])
def test_largest_of_two_spurs_either_side_of_the_tone(levels):
    below, above = levels
    samples = sine(0.5, 3010.0) + sine(dbc(below), 1530.0) + sine(dbc(above), 6040.0, 2.0) + noise(1e-7, 7)
    result = spectrum.analyse(samples, FS, BAND)
    assert result.sfdr_db == pytest.approx(80, abs=0.5)
    assert result.spur_hz == pytest.approx(1530.0 if below > above else 6040.0, abs=0.5)


def test_offset_and_spurs_outside_the_band_are_ignored():
    samples = 0.1 + sine(0.5, 1010.0) + sine(dbc(-60), 9500.0) + sine(dbc(-85), 7010.0) + noise(1e-7, 8)
    result = spectrum.analyse(samples, FS, BAND)
    assert result.sfdr_db == pytest.approx(85, abs=0.5)
    assert result.spur_hz == pytest.approx(7010.0, abs=0.5)


# IDEAL LOOP

def ideal_loop(inputs):
    """Second-order loop with two delaying integrators and a single-bit quantizer, in volts."""
    x1 = x2 = 0.0
    outputs = np.empty(len(inputs))
    for index, u in enumerate(inputs.tolist()):
        v = 1.0 if x2 >= 0 else -1.0
        outputs[index] = v
        x2 += 0.5 * (x1 - v)
        x1 += 0.5 * (u - v)
    return outputs


@pytest.fixture(scope="module")
def loop_bits():
    frequency = spectrum.coherent_frequency(1000.0)
    return frequency, ideal_loop(sine(0.5, frequency, 0.0)) > 0


def test_ideal_loop_at_minus_6_dbfs(loop_bits):
    frequency, bits = loop_bits
    result = spectrum.analyse(spectrum.bits_to_volts(bits), FS, BAND)
    assert 80 < result.sndr_db < 95
    assert result.sfdr_db > result.sndr_db + 3
    assert result.signal_dbfs == pytest.approx(20 * math.log10(0.5), abs=0.05)
    assert result.signal_hz == pytest.approx(frequency, abs=0.1)


def test_command_line_reads_a_bit_file(tmp_path, loop_bits):
    frequency, bits = loop_bits
    path = tmp_path / "bits.txt"
    path.write_text("".join("1\n" if bit else "0\n" for bit in bits))
    run = subprocess.run([sys.executable, str(MODEL / "spectrum.py"), str(path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    values = dict(line.split(" = ") for line in run.stdout.splitlines())
    expected = spectrum.analyse(spectrum.bits_to_volts(bits), FS, BAND)
    assert float(values["sndr_db"]) == pytest.approx(expected.sndr_db, abs=1e-3)
    assert float(values["sfdr_db"]) == pytest.approx(expected.sfdr_db, abs=1e-3)
    assert float(values["signal_dbfs"]) == pytest.approx(expected.signal_dbfs, abs=1e-3)
    assert float(values["noise_uv"]) == pytest.approx(expected.noise_uv, rel=1e-5)


# BIT-STREAM FILES

def test_one_reads_as_plus_vref(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n0\n1\n")
    assert list(spectrum.bits_to_volts(spectrum.read_bits(path, 4))) == [1.0, -1.0, -1.0, 1.0]


@pytest.mark.parametrize("text", ["", "\n", "0\n1\n2\n", "0\n\n1\n", "0\n1 \n1\n", "0\n1\nx\n", "01\n1\n0\n", "-1\n0\n1\n"])
def test_garbled_stream_fails(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(SpectrumError):
        spectrum.read_bits(path, 2)


def test_short_or_missing_stream_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0\n1\n" * (N // 2 - 1) + "0\n")
    with pytest.raises(SpectrumError):
        spectrum.read_bits(path)
    with pytest.raises(SpectrumError):
        spectrum.read_bits(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "0\n1\n" * 20, "0\n1\n" * (N // 2 - 1) + "2\n0\n"])
def test_command_line_fails_on_a_bad_stream(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    run = subprocess.run([sys.executable, str(MODEL / "spectrum.py"), str(path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "spectrum:" in run.stderr
    assert "sndr_db" not in run.stdout


# NO TONE

@pytest.mark.parametrize("stream", ["ones", "zeros", "alternating"])
@pytest.mark.parametrize("tone_hz", [None, 1000.0])
def test_a_stream_with_no_tone_fails(stream, tone_hz):
    bits = {"ones": np.ones(N, dtype=bool), "zeros": np.zeros(N, dtype=bool),
            "alternating": np.arange(N) % 2 == 0}[stream]
    with pytest.raises(SpectrumError):
        spectrum.analyse(spectrum.bits_to_volts(bits), FS, BAND, tone_hz)


def test_noise_alone_has_no_tone_and_a_small_tone_in_it_is_found():
    with pytest.raises(SpectrumError):
        spectrum.analyse(noise(1e-3, 5), FS, BAND)
    small = spectrum.analyse(noise(1e-3, 5) + sine(band_rms(1e-3, BAND) * math.sqrt(2), 1000.0), FS, BAND)
    assert small.sndr_db == pytest.approx(0.0, abs=1.0)


# AVERAGED PERIODOGRAMS

LONG = spectrum.SEGMENTS * N
LONG_TIME = np.arange(LONG) / FS
TONE = spectrum.coherent_frequency(1000.0, FS, N)


def shaped_noise(rms, seed):
    """White noise through (1 - z^-1)^2, the noise shaping of a second-order loop."""
    white = rms * np.random.default_rng(seed).standard_normal(LONG + 2)
    return white[2:] - 2 * white[1:-1] + white[:-2]


def long_sine(amplitude, frequency, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency * LONG_TIME + phase)


@pytest.mark.parametrize("level, frequency", [(-100, 2000.0), (-97, 3093.75), (-103, 4010.0)])
def test_a_spur_in_shaped_noise_is_found_within_1_db(level, frequency):
    samples = long_sine(0.5, TONE) + long_sine(dbc(level), frequency, 1.3) + shaped_noise(2e-6, 11)
    result = spectrum.analyse(samples, FS, BAND, TONE, segments=spectrum.SEGMENTS)
    assert result.sfdr_db == pytest.approx(-level, abs=1.0)
    assert result.spur_hz == pytest.approx(frequency, abs=1.0)
    assert result.spur_found


@pytest.mark.parametrize("seed", [12, 13, 14])
def test_shaped_noise_alone_gives_no_spur_above_the_averaged_floor(seed):
    result = spectrum.analyse(long_sine(0.5, TONE) + shaped_noise(20e-6, seed), FS, BAND, TONE, segments=spectrum.SEGMENTS)
    assert not result.spur_found
    assert result.spur_over_floor_db < 10 * math.log10(spectrum.spur_threshold(spectrum.SEGMENTS))
    assert result.spur_hz > 6000


def test_averaging_lowers_the_largest_noise_bin_but_not_the_noise():
    samples = long_sine(0.5, TONE) + shaped_noise(20e-6, 15)
    single = spectrum.analyse(samples[-N:], FS, BAND, TONE)
    averaged = spectrum.analyse(samples, FS, BAND, TONE, segments=spectrum.SEGMENTS)
    assert averaged.sfdr_db > single.sfdr_db + 2
    assert averaged.noise_uv == pytest.approx(single.noise_uv, rel=0.2)


def test_spur_threshold_of_one_and_many_periodograms():
    assert spectrum.spur_threshold(1) == pytest.approx(-math.log(1e-5), rel=0.1)
    assert 2.0 < spectrum.spur_threshold(spectrum.SEGMENTS) < 3.0


@pytest.mark.parametrize("segments", [0, 3, 1024])
def test_a_record_that_does_not_split_into_segments_fails(segments):
    with pytest.raises(SpectrumError):
        spectrum.analyse(sine(0.5, 1010.0), FS, BAND, segments=segments)


# COHERENT TONES

@pytest.mark.parametrize("requested", [1000.0, 990.0, 2000.0, 10.0])
def test_coherent_frequency_has_an_odd_number_of_cycles(requested):
    frequency = spectrum.coherent_frequency(requested, FS, N)
    cycles = frequency / STEP
    assert cycles == round(cycles) and round(cycles) % 2 == 1
    assert abs(frequency - requested) <= STEP


def test_coherent_frequency_outside_nyquist_fails():
    with pytest.raises(SpectrumError):
        spectrum.coherent_frequency(FS, FS, N)
