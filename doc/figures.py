#!/usr/bin/env python3
import argparse
import csv
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLISTS = ("layout", "schematic", "configured")
HEADER = ("Row", "Limit", "Min", "Typ", "Max", "Source", "Run")
TYPICAL = "tt"

# SOURCES
MODEL = "model, parameters from block runs at each corner"
LEAVES = "transistors, OTA1, integrator 1's network, bias, clock generator and DAC driver extracted"
LEAVES_IN_MODULATOR = LEAVES + ", other blocks schematic"
LOOP1 = "transistors, OTA1, integrator 1's network and bias extracted, integrator 2's network schematic"
LOOP2 = "transistors, bias extracted, OTA2 and integrator 2's network schematic"
WHOLE = "transistors, integrator 1 extracted whole"

# A figure's own entry is looked up ahead of its bench's, because model_match reports both the
# transistors' error and the model's.
SOURCES = {
    "ota1_dc": LEAVES_IN_MODULATOR,
    "integrator1_loop": LOOP1,
    "integrator2_loop": LOOP2,
    "integrator_start": LEAVES_IN_MODULATOR,
    "integrator1_settle": LEAVES_IN_MODULATOR,
    "clock_phases": LEAVES_IN_MODULATOR,
    "modulator_dc": LEAVES_IN_MODULATOR,
    "modulator_transfer": LEAVES_IN_MODULATOR,
    "model_sndr": MODEL,
    "model_match": MODEL,
    "model_match.ideal_error": LEAVES_IN_MODULATOR,
    "logic_bench": "RTL in Icarus",
    "logic_flow": "routed layout, OpenROAD",
}
CONFIGURATION_SOURCES = {"integrator1": WHOLE}


class FigureError(Exception):
    pass


@dataclasses.dataclass
class Configuration:
    path: Path
    rows: list
    corners: list

    @property
    def name(self):
        return self.path.name.removesuffix(".toml")


@dataclasses.dataclass
class Value:
    number: float
    where: str
    netlist: str

    @property
    def corner(self):
        return self.where.split(",")[0].split()[0]


# CONFIGURATIONS

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise FigureError(f"{path}: {error}") from None


def read_configuration(path):
    """Spec rows and corner names, those of the included files first, as signoff reads them."""
    path = Path(path)
    config = read_toml(path)
    included = config.get("include", [])
    rows, corners = [], []
    for other in [included] if isinstance(included, str) else included:
        part = read_configuration(ROOT / other)  # signoff runs from the project's root
        rows += part.rows
        corners += part.corners
    rows += config.get("spec", [])
    corners += [entry["name"] for entry in config.get("corner", []) if "name" in entry]

    names = [row.get("name") for row in rows]
    if None in names:
        raise FigureError(f"{path}: a [[spec]] row has no name")
    if repeated := sorted({name for name in names if names.count(name) > 1}):
        raise FigureError(f"{path}: the row {repeated[0]} is written twice")
    return Configuration(path, rows, list(dict.fromkeys(corners)))


def bench_of(row):
    return row.get("figure", "").rpartition(".")[0]


def source_of(configuration, row):
    figure = row.get("figure", "")
    source = (CONFIGURATION_SOURCES.get(configuration.name) or SOURCES.get(figure)
              or SOURCES.get(bench_of(row)))
    if source is None:
        raise FigureError(f"{configuration.path}: no source netlist is known for the row {row['name']} "
                          f"({figure or 'no figure'}), add its bench to SOURCES in doc/figures.py")
    return source


# VALUES

def read_values(path, configuration):
    """The values of each row of the configuration, an empty list where the file has none."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None
    if not lines:
        raise FigureError(f"{path} is empty, it needs the header {','.join(COLUMNS)}")
    header = lines[0]
    if missing := [column for column in COLUMNS if column not in header]:
        raise FigureError(f"{path} lacks the column {', '.join(missing)}")

    rows = {row["name"]: row for row in configuration.rows}
    values = {name: [] for name in rows}
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        place = f"{path}, line {number}"
        if len(line) != len(header):
            raise FigureError(f"{place}: {len(line)} fields where the header has {len(header)}")
        entry = dict(zip(header, line))
        name = entry["row"]
        if name not in rows:
            raise FigureError(f"{place}: {configuration.path} has no row {name!r}")
        try:
            value = Value(float(entry["value"]), entry["where"], entry["netlist"])
        except ValueError:
            raise FigureError(f"{place}: {entry['value']!r} is not a number") from None
        if not math.isfinite(value.number):
            raise FigureError(f"{place}: {entry['value']!r} is not a finite number")
        if not value.where.strip() or value.corner not in configuration.corners:
            raise FigureError(f"{place}: {value.where!r} names no corner of {configuration.path}")
        if entry["unit"] != rows[name].get("unit", ""):
            raise FigureError(f"{place}: unit {entry['unit']!r}, where the row has {rows[name].get('unit', '')!r}")
        if value.netlist not in NETLISTS:
            raise FigureError(f"{place}: netlist {value.netlist!r} is none of {', '.join(NETLISTS)}")
        values[name].append(value)
    return values


# TABLE

def number(value):
    if value.is_integer():
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def quantity(value, unit):
    return f"{number(value)} {unit}".strip()


def limit(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(float(low))} to {quantity(float(high), unit)}"
    elif low is not None:
        text = f"at least {quantity(float(low), unit)}"
    elif high is not None:
        text = f"at most {quantity(float(high), unit)}"
    else:
        text = "no limit"
    return text + " (stretch)" * bool(row.get("stretch"))


def line(configuration, row, values):
    unit = row.get("unit", "")
    source = source_of(configuration, row)

    # signoff calls a value "schematic" whenever its bench holds one schematic block, so the bench's
    # own source stands: the drawn leaves are simulated from their extraction in every bench.

    if values:
        numbers = [value.number for value in values]
        typical = [quantity(value.number, unit) for value in values if value.corner == TYPICAL]
        low, typ, high = quantity(min(numbers), unit), " and ".join(typical) or "\\-", quantity(max(numbers), unit)
    else:
        low = typ = high = "not measured"
    run = f"``{bench_of(row)}`` ({configuration.name})" if bench_of(row) else configuration.name
    return [f"``{row['name']}``", limit(row), low, typ, high, source, run]


def table(pairs):
    """The rst text for (configuration path, values path) pairs."""
    cells = [list(HEADER)]
    for config_path, values_path in pairs:
        configuration = read_configuration(config_path)
        values = read_values(values_path, configuration)
        cells += [line(configuration, row, values[row["name"]]) for row in configuration.rows]

    files = [str(values_path) for _, values_path in pairs]
    named = files[0] if len(files) == 1 else ", ".join(files[:-1]) + " and " + files[-1]
    text = [f".. Generated by doc/figures.py from {named}. It must not be edited by hand.", "",
            ".. list-table::", "   :header-rows: 1", ""]
    for entry in cells:
        text += [f"   * - {entry[0]}", *(f"     - {cell}" for cell in entry[1:])]
    return "\n".join(text) + "\n"


def pair(argument):
    config, equals, values = argument.partition("=")
    if not (config and equals and values):
        raise argparse.ArgumentTypeError(f"{argument!r} is not CONFIG=VALUES.csv")
    return Path(config), Path(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's figure table from sign-off's values.csv files.")
    parser.add_argument("out", help="rst file to write")
    parser.add_argument("pairs", nargs="+", type=pair, metavar="CONFIG=VALUES.csv",
                        help="a sign-off configuration and the values.csv of its run")
    args = parser.parse_args(argv)

    try:
        text = table(args.pairs)
        Path(args.out).write_text(text)
    except (FigureError, OSError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
