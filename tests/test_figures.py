import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "figures.py"
CASES = Path("tests/cases")
CONFIG = CASES / "figures_modulator.toml"

spec = importlib.util.spec_from_file_location("figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def run_script(out, *pairs):
    return subprocess.run([sys.executable, str(SCRIPT), str(out), *pairs], cwd=ROOT, capture_output=True, text=True)


def table_rows(text):
    """Cells of each table line by its first cell, the row name without its literal quotes."""
    rows, cells = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            cells = [line.removeprefix("   * - ")]
            rows[cells[0].strip("`")] = cells
        elif line.startswith("     - "):
            cells.append(line.removeprefix("     - "))
    return {name: dict(zip(figures.HEADER, cells)) for name, cells in rows.items()}


@pytest.fixture(scope="module")
def modulator():
    return figures.table([(ROOT / CONFIG, ROOT / CASES / "figures_modulator.csv")])


# TABLE

def test_script_writes_the_expected_table(tmp_path):
    out = tmp_path / "figures.rst"
    done = run_script(out, f"{CONFIG}={CASES / 'figures_modulator.csv'}")
    assert done.returncode == 0, done.stderr
    assert out.read_text() == (ROOT / CASES / "figures_modulator.rst").read_text()


def test_rows_follow_the_limits_file_then_the_project(modulator):
    assert list(table_rows(modulator)) == ["Row", "ota1_gain", "integrator1_settle", "ota1_offset_extracted",
                                           "ones_count", "function_typical", "sndr", "cmfb_start_extremes",
                                           "near_zero_count", "logic_setup"]


def test_min_and_max_in_either_order(modulator):
    rows = table_rows(modulator)
    assert (rows["ota1_gain"]["Min"], rows["ota1_gain"]["Max"]) == ("64 dB", "91.25 dB")  # smaller first
    assert (rows["integrator1_settle"]["Min"], rows["integrator1_settle"]["Max"]) == ("98.12 ns", "150.6 ns")


def test_typ_is_the_tt_value_not_the_mean(modulator):
    rows = table_rows(modulator)
    assert rows["ota1_gain"]["Typ"] == "72.35 dB"
    assert rows["function_typical"]["Typ"] == "0 and 1"
    assert rows["cmfb_start_extremes"]["Typ"] == "\\-"


def test_a_row_without_values_is_not_measured(modulator):
    row = table_rows(modulator)["sndr"]
    assert [row["Min"], row["Typ"], row["Max"]] == ["not measured"] * 3
    assert row["Limit"] == "at least 78 dB"


def test_source_is_the_bench_own_whatever_signoff_calls_the_netlist(modulator):
    rows = table_rows(modulator)
    assert rows["ota1_offset_extracted"]["Source"] == figures.LEAVES_IN_MODULATOR
    assert rows["ota1_gain"]["Source"] == figures.LEAVES_IN_MODULATOR


def test_drawn_integrator_is_extracted_whole():
    text = figures.table([(ROOT / "signoff/integrator1.toml", ROOT / CASES / "figures_integrator1.csv")])
    row = table_rows(text)["integrator1_settle"]
    assert (row["Min"], row["Typ"], row["Max"]) == ("116.9 ns", "118.2 ns", "121.4 ns")
    assert row["Source"] == figures.WHOLE
    assert row["Run"] == "``integrator1_settle`` (integrator1)"


@pytest.mark.parametrize("config", ["signoff/modulator.toml", "signoff/integrator1.toml"])
def test_every_project_row_has_a_source(config):
    configuration = figures.read_configuration(ROOT / config)
    assert configuration.rows
    for row in configuration.rows:
        assert figures.source_of(configuration, row)


def test_numbers_keep_four_figures():
    assert [figures.number(value) for value in (96.0, 0.0, 87.2289, 0.5786568, 114.801, 12345.6, -0.01234)] == \
        ["96", "0", "87.23", "0.5787", "114.8", "12346", "-0.01234"]


# FAILURES

@pytest.mark.parametrize("values, message", [
    ("figures_garbled.csv", "'150.5.7' is not a number"),
    ("figures_unknown_row.csv", "has no row 'ones_total'"),
    ("figures_no_netlist.csv", "lacks the column netlist"),
    ("figures_missing.csv", "No such file"),
])
def test_bad_values_fail_and_write_nothing(tmp_path, values, message):
    out = tmp_path / "figures.rst"
    done = run_script(out, f"{CONFIG}={CASES / values}")
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()


def test_a_missing_configuration_fails(tmp_path):
    out = tmp_path / "figures.rst"
    done = run_script(out, f"{CASES / 'figures_missing.toml'}={CASES / 'figures_modulator.csv'}")
    assert done.returncode != 0 and "No such file" in done.stderr
    assert not out.exists()
