import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tb" / "logic_bench.py"
PATCH = ROOT / "tests" / "faults" / "counter_window_short.patch"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def run_script(folder, *arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done, {name: int(value) for name, value in figures.items()}


def require_tools(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    assert not missing, f"not on the PATH: {missing}"


# PARSING

def test_parse_reads_the_figure_among_other_lines():
    text = ("input 0.300 V, test 0\n37291 cycles, 18 windows started\nfailures = 3\n"
            "tb.sv:256: $finish called at 18208510515 (1ps)\n")
    assert logic_bench.parse_figure(text, "failures") == 3
    assert logic_bench.parse_figure("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_parse_ignores_longer_names():
    assert logic_bench.parse_figure("failures_seen = 9\nfailures = 0\n", "failures") == 0


@pytest.mark.parametrize("text", ["", "37291 cycles\n", "unknown_outputs = 0\n"])
def test_parse_fails_on_a_missing_line(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_figure(text, "failures")


@pytest.mark.parametrize("text", ["failures = \n", "failures = x\n", "failures = -1\n", "failures: 0\n",
                                  "failures = 2.5\n", "failures =0\n", "failures = 0 ones\n"])
def test_parse_fails_on_a_garbled_line(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_figure(text, "failures")


def test_parse_fails_on_a_repeated_line():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_figure("failures = 0\nfailures = 0\n", "failures")


# WHOLE BENCH

def test_bench_passes_the_counter(tmp_path):
    require_tools("iverilog", "vvp")
    done, figures = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_bench_catches_the_planted_window_fault(tmp_path):
    require_tools("iverilog", "vvp", "patch")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patched = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert (tmp_path / "rtl" / "ones_counter.sv").read_text() != (ROOT / "rtl" / "ones_counter.sv").read_text()
    done, figures = run_script(tmp_path / "run", "--rtl", str(tmp_path / "rtl"))
    assert done.returncode == 0, done.stderr
    assert figures["failures"] > 0


def test_bench_fails_when_the_counter_does_not_compile(tmp_path):
    require_tools("iverilog", "vvp")
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "ones_counter.sv").write_text("module ones_counter (input logic clk\n")
    done, figures = run_script(tmp_path / "run", "--rtl", str(tmp_path / "rtl"))
    assert done.returncode != 0
    assert figures == {}
