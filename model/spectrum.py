#!/usr/bin/env python3
import argparse
import functools
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

FS = 2.048e6
BAND = 8e3
SAMPLES = 65536   # one periodogram
SEGMENTS = 16     # periodograms averaged for SFDR
VREF = 1.0        # differential reference, V
FULL_SCALE = 1.0  # amplitude of a 0 dBFS sine, V

# 7-term Blackman-Harris: sidelobes near -180 dB, main lobe 7 bins either side
WINDOW_TERMS = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                0.01081174209837, 0.00077658482522, 0.00001388721735)
LOBE_BINS = 7     # half-width of a tone's main lobe
DC_BINS = 8       # bins 0 to 7 hold the main lobe of DC
FILL_BINS = 16    # counted bins that stand in for an excluded stretch of the band
TONE_MARGIN_DB = 10.0  # the tone's lobe over the noise that the same bins would hold
TONE_FLOOR_DBFS = -200.0  # far above the FFT's own rounding, near -300 dBFS on a stream of one level
FLOOR_BINS = 16   # counted bins on each side, beyond a lobe, whose median is a bin's local floor
FALSE_SPUR_Z = 4.26  # a noise bin passes the spur threshold with a chance of 1e-5


class SpectrumError(Exception):
    pass


@dataclass(frozen=True)
class Measurement:
    sndr_db: float
    sfdr_db: float
    signal_dbfs: float
    noise_uv: float   # in-band noise and distortion, rms
    signal_hz: float
    spur_hz: float
    spur_dbfs: float
    spur_over_floor_db: float  # the largest component against the median of the bins around it
    spur_found: bool           # it stands above the floor by more than noise would


# BIT STREAM

def read_bits(path, minimum=SAMPLES):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"cannot read {path}: {error}") from error
    lines = text.splitlines()
    if not lines:
        raise SpectrumError(f"{path} is empty")
    for number, line in enumerate(lines, 1):
        if line not in ("0", "1"):
            raise SpectrumError(f"{path} line {number}: {line[:20]!r} is not 0 or 1")
    if len(lines) < minimum:
        raise SpectrumError(f"{path} holds {len(lines)} bits, at least {minimum} are needed")
    return np.array(lines) == "1"


def bits_to_volts(bits, vref=VREF):
    return np.where(bits, vref, -vref)


def coherent_frequency(requested, fs=FS, samples=SAMPLES):
    """The frequency nearest the requested one with an odd number of cycles in the record."""
    if not 0 < requested < fs / 2:
        raise SpectrumError(f"tone of {requested} Hz is outside 0 to fs/2")
    cycles = 2 * math.floor(requested * samples / fs / 2) + 1
    if cycles >= samples / 2:
        cycles -= 2
    return cycles * fs / samples


# SPECTRUM

@functools.lru_cache(maxsize=4)
def window(samples):
    phase = 2 * np.pi * np.arange(samples) / samples
    weights = sum((-1) ** k * term * np.cos(k * phase) for k, term in enumerate(WINDOW_TERMS))
    weights.flags.writeable = False
    return weights


def power_spectrum(samples, fs):
    """One-sided power per bin in V^2, scaled by the window's noise power so that white noise sums to
    its variance and a sine's main lobe sums to its mean square."""
    samples = np.asarray(samples, dtype=float)
    weights = window(len(samples))
    power = np.abs(np.fft.rfft(samples * weights)) ** 2 / (len(samples) * np.sum(weights ** 2))
    power[1:(len(samples) + 1) // 2] *= 2
    return np.fft.rfftfreq(len(samples), 1 / fs), power


def lobe_fraction(offset, samples):
    """Share of a tone's power that lands in its nearest bin, for a tone offset bins from that bin."""
    weights = window(samples)
    response = np.dot(weights, np.exp(-2j * np.pi * offset * np.arange(samples) / samples))
    return abs(response) ** 2 / (samples * np.sum(weights ** 2))


def peak_offset(power, peak):
    """Offset of a tone from its largest bin. Log-parabolic interpolation fits this window's lobe to
    within 0.002 bins."""
    below, centre, above = np.log(np.maximum(power[peak - 1:peak + 2], 1e-300))
    curvature = 2 * centre - below - above
    if curvature <= 0:
        return 0.0
    return float(np.clip(0.5 * (above - below) / curvature, -0.5, 0.5))


def fill(power, counted, gaps):
    """Noise power of the excluded bins, taken from the density of the counted bins nearest each run."""
    total = 0.0
    indices = np.flatnonzero(counted)
    edges = np.flatnonzero(np.diff(np.concatenate(([0], gaps.astype(int), [0]))))
    for start, stop in zip(edges[::2], edges[1::2]):
        distance = np.maximum(start - indices, indices - (stop - 1))
        nearest = indices[np.argsort(distance, kind="stable")[:FILL_BINS]]
        total += np.mean(power[nearest]) * (stop - start)
    return total


def spur_threshold(segments):
    """Ratio to its mean that an average of this many periodogram bins of noise exceeds with a chance of
    1e-5: the chi-square quantile of 2 x segments degrees of freedom (Wilson and Hilferty)."""
    dof = 2 * segments
    return (1 - 2 / (9 * dof) + FALSE_SPUR_Z * math.sqrt(2 / (9 * dof))) ** 3


def local_floor(power, counted, bin_index):
    """Median of the counted bins near a bin, beyond its own lobe."""
    distance = np.abs(np.flatnonzero(counted) - bin_index)
    near = np.flatnonzero(counted)[(distance > LOBE_BINS) & (distance <= LOBE_BINS + FLOOR_BINS)]
    if not near.size:
        raise SpectrumError("no counted bins near the largest spur")
    return float(np.median(power[near]))


def analyse(samples, fs=FS, band=BAND, tone_hz=None, full_scale=FULL_SCALE, segments=1):
    """SNDR, SFDR, tone level and in-band noise of a record of volts, from the average of the periodograms
    of its equal segments, side by side. The noise of the bins left out for DC and the tone is filled in
    from the bins beside them, so that noise_uv covers 0 to band. SFDR is the tone over the largest
    in-band component as a tone would show it, whether a spur or the averaged noise floor, and the
    measurement says whether that component stands above the floor around it."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or segments < 1 or len(samples) % segments or len(samples) // segments < 1024:
        raise SpectrumError("the record must split into equal segments of at least 1024 samples")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("samples hold a value that is not finite")
    count = len(samples) // segments
    step = fs / count
    edge = int(math.floor(band / step + 1e-9))
    if band <= 0 or edge + LOBE_BINS >= count // 2:
        raise SpectrumError(f"band of {band} Hz is outside 0 to fs/2")
    if edge - DC_BINS - 2 * LOBE_BINS - 1 < FILL_BINS:
        raise SpectrumError(f"band of {band} Hz holds too few bins for {count} samples")

    power = np.mean([power_spectrum(part, fs)[1] for part in samples.reshape(segments, count)], axis=0)
    in_band = np.zeros(len(power), dtype=bool)
    in_band[1:edge + 1] = True
    above_dc = in_band.copy()
    above_dc[:DC_BINS] = False

    # TONE
    if tone_hz is None:
        tone = DC_BINS + int(np.argmax(power[DC_BINS:edge + 1]))
    else:
        if not 0 < tone_hz <= band:
            raise SpectrumError(f"tone of {tone_hz} Hz is outside the band")
        tone = int(round(tone_hz / step))
    if tone - LOBE_BINS < DC_BINS:
        raise SpectrumError(f"tone at {tone * step:.1f} Hz is too close to DC")
    lobe = np.zeros(len(power), dtype=bool)
    lobe[tone - LOBE_BINS:tone + LOBE_BINS + 1] = True
    signal = float(np.sum(power[lobe]))
    if signal <= 0:
        raise SpectrumError("no tone in the band")

    # NOISE AND DISTORTION
    counted = above_dc & ~lobe
    gaps = in_band & ~counted
    noise = float(np.sum(power[counted])) + fill(power, counted, gaps)
    if noise <= 0:
        raise SpectrumError("no noise in the band")
    if signal < 10 ** (TONE_MARGIN_DB / 10) * np.mean(power[counted]) * np.count_nonzero(lobe):
        raise SpectrumError(f"no tone stands {TONE_MARGIN_DB:g} dB above the noise in the band")
    if signal < full_scale ** 2 / 2 * 10 ** (TONE_FLOOR_DBFS / 10):
        raise SpectrumError(f"the tone is below {TONE_FLOOR_DBFS:g} dBFS: the band holds no signal")

    # LARGEST SPUR
    spur = int(np.flatnonzero(counted)[np.argmax(power[counted])])
    offset = peak_offset(power, spur)
    spur_power = power[spur] / lobe_fraction(offset, count)
    if spur_power <= 0:
        raise SpectrumError("no spur in the band")
    over_floor = power[spur] / local_floor(power, counted, spur)

    full_power = full_scale ** 2 / 2
    return Measurement(
        sndr_db=10 * math.log10(signal / noise),
        sfdr_db=10 * math.log10(signal / spur_power),
        signal_dbfs=10 * math.log10(signal / full_power),
        noise_uv=math.sqrt(noise) * 1e6,
        signal_hz=(tone + peak_offset(power, tone)) * step,
        spur_hz=(spur + offset) * step,
        spur_dbfs=10 * math.log10(spur_power / full_power),
        spur_over_floor_db=10 * math.log10(over_floor),
        spur_found=bool(over_floor > spur_threshold(segments)),
    )


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR and SFDR of a bit stream of 0/1 lines.")
    parser.add_argument("bits", help="bit-stream file, one 0 or 1 a line")
    parser.add_argument("--fs", type=float, default=FS, help="sample rate, Hz")
    parser.add_argument("--band", type=float, default=BAND, help="band edge, Hz")
    parser.add_argument("--tone", type=float, help="tone frequency, Hz (default: largest in-band bin)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="record length, the last bits of the file")
    parser.add_argument("--segments", type=int, default=1, help="equal segments whose periodograms are averaged")
    parser.add_argument("--vref", type=float, default=VREF, help="differential reference, V")
    args = parser.parse_args(argv)

    try:
        bits = read_bits(args.bits, args.samples)
        result = analyse(bits_to_volts(bits[-args.samples:], args.vref), args.fs, args.band, args.tone, segments=args.segments)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    for name, value in asdict(result).items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
