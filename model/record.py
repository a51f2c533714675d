#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CYCLES = 128

AMPLITUDE_COLUMNS = {"level_dbfs": float, "signal_dbfs": float, "sndr_db": float, "sfdr_db": float,
                     "noise_uv": float}
MODEL_COUNT_COLUMNS = {"vin_v": float, "model_ones": int, "ideal_ones": int}
TRANSISTOR_COUNT_COLUMNS = {"vin_v": float, "transistor_ones": int, "ideal_ones": int}
EXTRACTED = ("ota1", "integrator1_network")


class RecordError(Exception):
    pass


# READING

def number(text, kind, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text!r} is not finite")
    if kind is int:
        if value != int(value):
            raise RecordError(f"{where}: {text!r} is not a whole number")
        return int(value)
    return value + 0.0  # no negative zero


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise RecordError(f"cannot read {path}: {error}") from None


def read_table(path, columns):
    """Rows of a CSV file as dicts of the named columns, numbers only. Lines that begin with # are
    comments, other columns are dropped."""
    lines = [(line_number, line) for line_number, line in enumerate(read_lines(path), 1)
             if not line.startswith("#")]
    if not lines:
        raise RecordError(f"{path} holds no header")
    header = [name.strip() for name in lines[0][1].split(",")]
    missing = [name for name in columns if name not in header]
    if missing:
        raise RecordError(f"{path} has no column {', '.join(missing)}")
    if len(set(header)) != len(header):
        raise RecordError(f"{path} repeats a column in its header")

    rows = []
    for line_number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(header):
            raise RecordError(f"{path} line {line_number}: {len(fields)} fields, the header has {len(header)}")
        named = dict(zip(header, (field.strip() for field in fields)))
        rows.append({name: number(named[name], kind, f"{path} line {line_number}, {name}")
                     for name, kind in columns.items()})
    if not rows:
        raise RecordError(f"{path} holds no rows")
    return rows


def read_log(path):
    """The 'name = value' lines of a post.log."""
    values = {}
    for line in read_lines(path):
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        name = name.strip()
        if name in values and values[name] != value.strip():
            raise RecordError(f"{path} gives {name} twice")
        values[name] = value.strip()
    return values


def log_count(values, name, path):
    if name not in values:
        raise RecordError(f"{path} holds no '{name} =' line")
    return number(values[name], int, f"{path}, {name}")


def deck_parameter(path, name):
    """The value of a .param in a deck. ngspice keeps the last definition, which is where sign-off
    writes the swept value, after the bench's own default."""
    pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE)
    found = []
    for line_number, line in enumerate(read_lines(path), 1):
        if line.lower().startswith(".param"):
            found += [(line_number, text) for text in pattern.findall(line)]
    if not found:
        raise RecordError(f"{path} sets no .param {name}")
    line_number, text = found[-1]
    return number(text, float, f"{path} line {line_number}, .param {name}")


def deck_corner(path):
    lines = read_lines(path)
    match = re.match(r"\*\s*run at (\w+)\b", lines[0]) if lines else None
    if not match:
        raise RecordError(f"{path} does not begin with '* run at <corner>'")
    return match.group(1)


def check_extracted(path):
    text = "\n".join(read_lines(path))
    for cell in EXTRACTED:
        if f"* {cell}, extracted by the project" not in text:
            raise RecordError(f"{path} does not hold {cell} from extraction")


# SWEEP RESULTS

def amplitude_source(sweeps, corner):
    return Path(sweeps) / "model_amplitude" / "spec" / "model_amplitude" / corner / "sndr_amplitude.csv"


def model_count_source(sweeps):
    return Path(sweeps) / "model_counts" / "spec" / "model_counts" / "tt" / "model_counts.csv"


def transfer_source(sweeps):
    return Path(sweeps) / "transfer_points" / "spec" / "modulator_transfer"


def check_ideal(rows, path):
    for row in rows:
        ideal = measure.ideal_count(row["vin_v"], CYCLES)
        if row["ideal_ones"] != ideal:
            raise RecordError(f"{path}: ideal_ones at {row['vin_v']} V is {row['ideal_ones']}, the loop "
                              f"equations give {ideal}")


def transfer_run(folder):
    """One transistor run of modulator_transfer: its DC input from the deck, its counts from post.log."""
    deck = folder / "run.sp"
    vin = deck_parameter(deck, "vin")
    named = re.search(r"_vin_([-+0-9.eE]+)$", folder.name)
    if named and number(named.group(1), float, f"{folder} name") != vin:
        raise RecordError(f"{folder} is named for vin {named.group(1)}, but its deck sets {vin}")
    check_extracted(folder / "cells.spice")

    # The expected count comes from the source levels in the waveform, so it also shows that the
    # simulated input was the deck's vin.
    log = folder / "post.log"
    values = read_log(log)
    row = {"vin_v": vin, "transistor_ones": log_count(values, "ones", log),
           "ideal_ones": log_count(values, "expected_ones", log)}
    check_ideal([row], log)
    return deck_corner(deck), row


def transfer_runs(path, corner="tt"):
    """Rows of the runs with TEST low, and the folders of the runs with TEST asserted, which hold the
    input at zero whatever vin is."""
    if not Path(path).is_dir():
        raise RecordError(f"{path} does not exist")
    folders = sorted(folder for folder in Path(path).iterdir() if folder.is_dir())
    rows, tested = [], []
    for folder in folders:
        if deck_parameter(folder / "run.sp", "test") != 0:
            tested.append(folder)
            continue
        found, row = transfer_run(folder)
        if found != corner:
            raise RecordError(f"{folder} ran at {found}, the table holds {corner} only")
        rows.append(row)
    if not rows:
        raise RecordError(f"{path} holds no runs with TEST low")
    levels = [row["vin_v"] for row in rows]
    if len(set(levels)) != len(levels):
        raise RecordError(f"{path} holds two runs at the same vin")
    return sorted(rows, key=lambda row: row["vin_v"]), tested


# WRITING

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def format_value(value):
    return str(value) if isinstance(value, int) else f"{value:.15g}"


def table_text(source, about, columns, rows):
    lines = [f"# Generated by model/record.py from {shown(source)} (make model_runs); {about}",
             ",".join(columns)]
    lines += [",".join(format_value(row[name]) for name in columns) for row in rows]
    return "\n".join(lines) + "\n"


def tables(sweeps):
    """The text of each file of doc/data by name, and the transfer runs left out."""
    texts = {}
    for corner in ("tt", "ss_hot"):
        source = amplitude_source(sweeps, corner)
        about = (f"SNDR, SFDR and in-band noise of the real-number model at {corner} against the level of "
                 "a tone near 1 kHz, in the 8 kHz band")
        texts[f"sndr_amplitude_{corner}.csv"] = table_text(source, about, AMPLITUDE_COLUMNS,
                                                           read_table(source, AMPLITUDE_COLUMNS))

    source = model_count_source(sweeps)
    rows = read_table(source, MODEL_COUNT_COLUMNS)
    check_ideal(rows, source)
    about = ("ones in 128 cycles from reset against the DC input, from the real-number model at tt without "
             "noise, and the ideal loop's count")
    texts["model_counts_tt.csv"] = table_text(source, about, MODEL_COUNT_COLUMNS, rows)

    source = transfer_source(sweeps)
    about = ("ones in 128 cycles from reset against the DC input, from transistors at tt with OTA1 and "
             "integrator 1's network extracted, and the ideal loop's count")
    rows, tested = transfer_runs(source)
    texts["transistor_counts_tt.csv"] = table_text(source, about, TRANSISTOR_COUNT_COLUMNS, rows)
    return texts, tested


def write_tables(texts, folder):
    """Every file goes to a temporary name first, so that a failed write leaves the old set whole."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for name, text in texts.items():
            temporary = folder / f".{name}.new"
            staged.append((temporary, folder / name))
            temporary.write_text(text)
    except OSError as error:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise RecordError(f"cannot write {folder}: {error}") from None
    for temporary, final in staged:
        temporary.replace(final)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy the model and transfer runs into the datasheet's tables.")
    parser.add_argument("sweeps", help="folder of the sweeps, build/sweeps")
    parser.add_argument("out", help="folder of the tables, doc/data")
    args = parser.parse_args(argv)

    try:
        texts, tested = tables(args.sweeps)
        write_tables(texts, args.out)
    except RecordError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    for folder in tested:
        print(f"record: {shown(folder)} asserts TEST, left out of transistor_counts_tt.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
