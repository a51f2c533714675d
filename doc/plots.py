#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402
import record  # noqa: E402
import spectrum  # noqa: E402
from record import RecordError  # noqa: E402
from spectrum import SpectrumError  # noqa: E402

SIZE = (6.4, 4.0)   # inches at 100 dpi
DPI = 100
TONE_DBFS = round(model_bench.TONE_DBFS)
RECORD = model_bench.RECORD
SNDR_LIMIT_DB = 78
EXTRACTED = "transistors, OTA1 and integrator 1's network extracted"


class PlotError(Exception):
    pass


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


# SPECTRUM

def tone_spectrum(bits_path, table_path):
    """Level of every bin of the -6 dBFS record, scaled so that a tone's peak bin reads its level, and
    the measurement, which must match the table's row to its rounding."""
    bits = spectrum.read_bits(bits_path, RECORD)
    volts = spectrum.bits_to_volts(bits[-RECORD:])
    tone_hz = spectrum.coherent_frequency(model_bench.TONE_HZ, spectrum.FS, spectrum.SAMPLES)
    result = spectrum.analyse(volts, spectrum.FS, spectrum.BAND, tone_hz=tone_hz, segments=spectrum.SEGMENTS)
    parts = volts.reshape(spectrum.SEGMENTS, spectrum.SAMPLES)
    frequencies = spectrum.power_spectrum(parts[0], spectrum.FS)[0]
    power = np.mean([spectrum.power_spectrum(part, spectrum.FS)[1] for part in parts], axis=0)
    peak_power = spectrum.FULL_SCALE ** 2 / 2 * spectrum.lobe_fraction(0.0, spectrum.SAMPLES)
    level = 10 * np.log10(np.maximum(power, 1e-30) / peak_power)

    rows = [row for row in record.read_table(table_path, record.AMPLITUDE_COLUMNS) if row["level_dbfs"] == TONE_DBFS]
    if len(rows) != 1:
        raise PlotError(f"{table_path} holds {len(rows)} rows at {TONE_DBFS} dBFS, one is needed")
    if abs(rows[0]["sndr_db"] - result.sndr_db) > 0.001 or abs(rows[0]["sfdr_db"] - result.sfdr_db) > 0.001:
        raise PlotError(f"{bits_path} gives SNDR {result.sndr_db:.3f} dB and SFDR {result.sfdr_db:.3f} dB, "
                        f"{table_path} {rows[0]['sndr_db']} and {rows[0]['sfdr_db']} dB")
    return frequencies, level, result


def plot_spectrum(frequencies, level, result, path):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequencies[1:], level[1:], linewidth=0.4, color="tab:blue")
    axes.axvline(spectrum.BAND, color="tab:red", linestyle="--", linewidth=1)
    axes.text(spectrum.BAND * 1.1, -15, "8 kHz band edge", color="tab:red", fontsize=8)
    axes.set_xlim(30, spectrum.FS / 2)
    axes.set_ylim(-180, 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Level (dBFS)")
    axes.set_title(f"Model output spectrum at tt, {TONE_DBFS} dBFS tone at {result.signal_hz:.0f} Hz")
    axes.grid(True, which="major", linewidth=0.4, alpha=0.5)
    bin_hz = spectrum.FS / spectrum.SAMPLES
    summary = (f"SNDR {result.sndr_db:.1f} dB\nSFDR {result.sfdr_db:.1f} dB\nin the 8 kHz band\n"
               f"{spectrum.SEGMENTS} averages of {spectrum.SAMPLES:,} points, {bin_hz:.2f} Hz bins\n"
               f"7-term Blackman-Harris")
    axes.text(0.03, 0.04, summary, transform=axes.transAxes, fontsize=8, va="bottom",
              bbox={"boxstyle": "round", "facecolor": "white", "edgecolor": "0.6"})
    figure.tight_layout()
    save(figure, path)


# SNDR AGAINST LEVEL

def plot_sndr(tables, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, rows in tables.items():
        axes.plot([row["level_dbfs"] for row in rows], [row["sndr_db"] for row in rows], marker="o",
                  markersize=3.5, linewidth=1.2, label=f"model, {corner}")
    axes.plot([TONE_DBFS], [SNDR_LIMIT_DB], marker="^", markersize=9, color="tab:red", linestyle="none",
              label=f"limit, at least {SNDR_LIMIT_DB} dB at {TONE_DBFS} dBFS")
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("Model SNDR in the 8 kHz band against the level of a 1 kHz tone")
    axes.set_xlim(-82, 2)
    axes.set_ylim(0, 100)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    save(figure, path)


# ONES AGAINST DC INPUT

def plot_counts(model, transistors, path):
    figure, (counts, errors) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    model_vin = [row["vin_v"] for row in model]
    transistor_vin = [row["vin_v"] for row in transistors]
    counts.plot(model_vin, [row["ideal_ones"] for row in model], color="0.75", linewidth=4,
                label="ideal loop")
    counts.plot(model_vin, [row["model_ones"] for row in model], color="tab:blue", linewidth=1.2, label="model")
    counts.plot(transistor_vin, [row["transistor_ones"] for row in transistors], color="tab:orange",
                marker="o", markersize=5, linestyle="none", label=EXTRACTED)
    counts.set_ylabel("Ones in 128 cycles")
    counts.set_ylim(0, 128)
    counts.set_title("Ones in 128 cycles from reset against DC input at tt")
    counts.legend(loc="upper left", fontsize=8)
    counts.grid(True, linewidth=0.4, alpha=0.5)

    errors.plot(model_vin, [row["model_ones"] - row["ideal_ones"] for row in model], color="tab:blue",
                marker="o", markersize=2.5, linestyle="none", zorder=3)
    errors.plot(transistor_vin, [row["transistor_ones"] - row["ideal_ones"] for row in transistors],
                color="tab:orange", marker="o", markersize=5, linestyle="none")
    errors.axhline(0, color="0.5", linestyle="--", linewidth=1)
    largest = max([abs(row["model_ones"] - row["ideal_ones"]) for row in model]
                  + [abs(row["transistor_ones"] - row["ideal_ones"]) for row in transistors] + [1])
    errors.set_ylim(-largest - 0.5, largest + 0.5)
    errors.yaxis.set_major_locator(MaxNLocator(integer=True, nbins=3))
    errors.set_ylabel("Count error\n(ones)")
    errors.set_xlabel("DC input (V)")
    errors.grid(True, linewidth=0.4, alpha=0.5)
    figure.tight_layout()
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's plots from the model and transfer runs.")
    parser.add_argument("sweeps", help="folder of the sweeps, build/sweeps")
    parser.add_argument("data", help="folder of the tables, doc/data")
    parser.add_argument("out", help="folder of the plots, doc")
    args = parser.parse_args(argv)
    data, out = Path(args.data), Path(args.out)

    try:
        bits = record.amplitude_source(args.sweeps, "tt").parent / f"tone_{-TONE_DBFS}.bits"
        frequencies, level, result = tone_spectrum(bits, data / "sndr_amplitude_tt.csv")
        amplitude = {corner: record.read_table(data / f"sndr_amplitude_{corner}.csv", record.AMPLITUDE_COLUMNS)
                     for corner in ("tt", "ss_hot")}
        model = record.read_table(data / "model_counts_tt.csv", record.MODEL_COUNT_COLUMNS)
        transistors = record.read_table(data / "transistor_counts_tt.csv", record.TRANSISTOR_COUNT_COLUMNS)
        if not out.is_dir():
            raise PlotError(f"{out} is not a folder")
    except (RecordError, SpectrumError, PlotError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    plot_spectrum(frequencies, level, result, out / "spectrum.png")
    plot_sndr(amplitude, out / "sndr_amplitude.png")
    plot_counts(model, transistors, out / "ones_count.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
