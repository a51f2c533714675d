import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "modulator_model.sv"
TB = ROOT / "tb"
GUARD_SECONDS = 600  # a run this long has hung: each takes seconds

# top module, its figure, and its sources before the counter's
BENCHES = (("ones_counter_tb", "failures", [TB / "ones_counter_tb.sv", MODEL]),
           ("ones_counter_reset_tb", "unknown_outputs", [TB / "ones_counter_reset_tb.sv"]))


class BenchError(Exception):
    pass


def parse_figure(text, name):
    """The value of the one line "name = N" in a simulation's output, N a non-negative integer.
    Raises BenchError when there is no such line, when there are several, or when a line that begins
    with the name is in any other form."""
    values = []
    for line in text.splitlines():
        line = line.strip()
        if not re.match(rf"{re.escape(name)}\b", line):
            continue
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line)
        if match is None:
            raise BenchError(f"unreadable line for {name}: {line!r}")
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines for {name} where one was expected")
    return values[0]


def errors_in(text):
    """Lines in which a tool reports an error or an unsupported construct."""
    return [line for line in text.splitlines()
            if re.search(r"\berror\b|\bsorry\b|^\s*(FATAL|ERROR)\b", line, re.IGNORECASE)]


def run_bench(top, figure, sources, folder):
    """Compiles and runs one bench in folder; returns its figure."""
    compiled = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(compiled)] + [str(path) for path in sources]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or errors_in(done.stdout + done.stderr):
        raise BenchError(f"{top} does not compile (exit {done.returncode}):\n{done.stdout}{done.stderr}")

    try:
        done = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True,
                              timeout=GUARD_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} did not finish in {GUARD_SECONDS} s") from None
    output = done.stdout + done.stderr
    (folder / f"{top}.log").write_text(output)
    if done.returncode != 0 or errors_in(output):
        raise BenchError(f"{top} stopped with an error (exit {done.returncode}):\n{output[-2000:]}")
    return parse_figure(done.stdout, figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Runs the screening counter's Icarus benches and prints their figures.")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of ones_counter.sv")
    options = parser.parse_args(arguments)

    counter = options.rtl.resolve() / "ones_counter.sv"
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="logic_bench_"))
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on the PATH")
        if not counter.is_file():
            raise BenchError(f"no counter at {counter}")
        folder.mkdir(parents=True, exist_ok=True)
        figures = {figure: run_bench(top, figure, sources + [counter], folder)
                   for top, figure, sources in BENCHES}
    except BenchError as error:
        print(f"logic_bench: {error} (logs in {folder})", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
