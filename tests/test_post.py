import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
PERIOD = 1 / 2.048e6


def write_stream(folder, level, test, bits, vdd=3.3, dvdd=1.2, ramp=1e-6, step=2e-9):
    """A modulator_transfer table: sources that ramp up with the supply, reset released inside
    phase 2 of the seventh cycle, and DOUT taking each bit 20 ns after its rising clock edge."""
    released, first_edge = 6.75 * PERIOD, 7 * PERIOD
    time = np.arange(0, first_edge + (len(bits) + 0.9) * PERIOD, step)
    share = np.clip(time / ramp, 0, 1)
    clock = np.where((time % PERIOD) < PERIOD / 2, vdd, 0.0) * share
    reset = np.where(time < released, vdd, 0.0) * share
    dout = np.zeros_like(time)
    for k, bit in enumerate(bits):
        dout[time >= first_edge + k * PERIOD + 20e-9] = bit * dvdd
    columns = {"time": time, "v(clk)": clock, "v(rst)": reset, "v(dout)": dout,
               "v(test_source)": test * vdd * share, "v(inp_source)": (1.5 + level / 2) * share,
               "v(inn_source)": (1.5 - level / 2) * share, "v(dvdd)": dvdd * share}
    rows = np.column_stack(list(columns.values()))
    with open(folder / "modulator_transfer.txt", "w") as file:
        file.write(" " + " ".join(columns) + "\n")
        np.savetxt(file, rows, fmt="%.9e")


def run_post(folder, bench):
    done = subprocess.run([sys.executable, str(BENCHES / "post.py"), bench], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    return done.returncode, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("ones, error", [(26, 0), (28, 2), (23, 3)])
def test_transfer_error_against_the_ideal_count_at_minus_0_6(tmp_path, ones, error):
    bits = [0] + [1] * ones + [0] * (128 - ones) + [0]
    write_stream(tmp_path, -0.6, 0, bits)
    code, figures = run_post(tmp_path, "modulator_transfer")
    assert code == 0
    assert figures["expected_ones"] == 26
    assert figures["count_error"] == error


def test_transfer_with_test_expects_zero_input(tmp_path):
    bits = [0] + [1, 0] * 64 + [0]
    write_stream(tmp_path, -0.6, 1, bits)
    code, figures = run_post(tmp_path, "modulator_transfer")
    assert code == 0
    assert figures["expected_ones"] == 64
    assert figures["count_error"] == 0


def test_transfer_fails_on_a_missing_table(tmp_path):
    code, figures = run_post(tmp_path, "modulator_transfer")
    assert code != 0 and not figures


def write_steps(folder, gain, offset, vdd=3.3, step=1e-9):
    """An ota1_dc table: X1 held in each cycle at the level that the stimulus walks it to, and the
    summing nodes at offset + X1/gain, with the early phase 2 falling 4 ns after each rising clock edge."""
    released = 6.75 * PERIOD
    time = np.arange(0, 22.2 * PERIOD, step)
    cycle = np.floor(time / PERIOD)
    clock = np.where((time % PERIOD) < PERIOD / 2, vdd, 0.0)
    reset = np.where(time < released, vdd, 0.0)
    early = np.where((time % PERIOD) > PERIOD / 2 + 5e-9, vdd, 0.0)
    early[(time % PERIOD) < 4e-9] = vdd
    # X1 after the phase 2 of counted cycle k (k = 0 from the seventh rising edge).
    k = cycle - 7 - np.where((time % PERIOD) > PERIOD / 2 + 60e-9, 0, 1)
    level = np.where(k < 0, 0.0, np.where(k < 5, -0.14 * (k + 1), -0.7 + 0.14 * (k - 4)))
    error = offset + level / gain
    columns = {"time": time, "v(clk)": clock, "v(rst)": reset, "v(p2e)": early, "v(x1p)": 1.5 + level / 2,
               "v(x1n)": 1.5 - level / 2, "v(xi1.sum_p)": 1.1 - error / 2, "v(xi1.sum_n)": 1.1 + error / 2}
    with open(folder / "ota1_dc.txt", "w") as file:
        file.write(" " + " ".join(columns) + "\n")
        np.savetxt(file, np.column_stack(list(columns.values())), fmt="%.12e")


@pytest.mark.parametrize("gain_db, offset_mv", [(70, 0.8), (55, -1.2)])
def test_ota1_gain_and_offset_from_the_walk(tmp_path, gain_db, offset_mv):
    write_steps(tmp_path, 10 ** (gain_db / 20), offset_mv * 1e-3)
    code, figures = run_post(tmp_path, "ota1_dc")
    assert code == 0
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.05)
    assert figures["vos_mv"] == pytest.approx(offset_mv, abs=1e-3)
    assert figures["swing_low_v"] == pytest.approx(-0.7, abs=1e-6)
    assert figures["swing_high_v"] == pytest.approx(0.7, abs=1e-6)
    assert figures["span_v"] == pytest.approx(0.7, abs=1e-6)


def test_ones_and_power_of_the_counted_window(tmp_path):
    bits = [0] + [1, 1, 1, 0] * 32 + [1]
    write_stream(tmp_path, 0.5, 0, bits)
    table = np.loadtxt(tmp_path / "modulator_transfer.txt", skiprows=1)
    time = table[:, 0]
    # AVDD draws 265 uA and DVDD 2 uA once the ramp is over; ngspice reports them as negative source currents.
    avdd, dvdd = 3.3 * np.clip(time / 1e-6, 0, 1), table[:, 7]
    columns = {"time": time, "v(clk)": table[:, 1], "v(rst)": table[:, 2], "v(dout)": table[:, 3],
               "v(avdd)": avdd, "v(dvdd)": dvdd, "i(vavdd)": np.where(time > 2e-6, -265e-6, -1e-3),
               "i(vdvdd)": np.full_like(time, -2e-6)}
    with open(tmp_path / "modulator_dc.txt", "w") as file:
        file.write(" " + " ".join(columns) + "\n")
        np.savetxt(file, np.column_stack(list(columns.values())), fmt="%.9e")
    code, figures = run_post(tmp_path, "modulator_dc")
    assert code == 0
    assert figures["ones"] == 96
    assert figures["power_mw"] == pytest.approx(3.3 * 0.265 + 1.2 * 0.002, rel=1e-4)


def write_settling(folder, tau, edge_tau, kick, vdd=3.3, step=0.1e-9):
    """An integrator1_settle table: phases with 4 ns gaps, X1 settling exponentially from 0 to 0.5 V in the
    first phase 2 after reset, walked to -0.7 V, and stepped to -0.2 V in the fifth phase 2 after a
    triangular kick of the given depth from 1 to 6 ns into it."""
    time = np.arange(0, 12.4 * PERIOD, step)
    phase = time % PERIOD
    cycle = np.floor(time / PERIOD)
    one = np.where((phase > 2e-9) & (phase < PERIOD / 2 - 2e-9), vdd, 0.0)
    two = np.where((phase > PERIOD / 2 + 2e-9) & (phase < PERIOD - 2e-9), vdd, 0.0)
    since = phase - (PERIOD / 2 + 2e-9)
    output = np.zeros_like(time)
    levels = {7: (0.0, 0.5), 8: (0.5, 0.0), 9: (0.0, -0.5), 10: (-0.5, -0.7), 11: (-0.7, -0.2)}
    for k, (start, final) in levels.items():
        inside = (cycle == k) & (since >= 0)
        after = (cycle > k) | ((cycle == k + 1) & (since < 0))
        t = since[inside]
        if k == 7:
            output[inside] = final + (start - final) * np.exp(-t / tau)
        elif k == 11:
            dip = np.clip(np.minimum(t - 1e-9, 6e-9 - t) / 2.5e-9, 0, 1) * -kick
            output[inside] = np.where(t < 6e-9, start + dip, final + (start - final) * np.exp(-(t - 6e-9) / edge_tau))
        else:
            output[inside] = final + (start - final) * np.exp(-t / 1e-9)
        output[after & (cycle > k)] = final
    columns = {"time": time, "v(clk)": np.where(phase < PERIOD / 2, vdd, 0.0), "v(rst)": np.where(time < 6.75 * PERIOD, vdd, 0.0),
               "v(x1p)": 1.5 + output / 2, "v(x1n)": 1.5 - output / 2}
    for name in ("p1", "p1e", "p1i"):
        columns[f"v({name})"], columns[f"v({name}b)"] = one, vdd - one
    for name in ("p2", "p2e", "p2nd"):
        columns[f"v({name})"], columns[f"v({name}b)"] = two, vdd - two
    with open(folder / "integrator1_settle.txt", "w") as file:
        file.write(" " + " ".join(columns) + "\n")
        np.savetxt(file, np.column_stack(list(columns.values())), fmt="%.12e")


@pytest.mark.parametrize("tau, edge_tau", [(10e-9, 20e-9), (20e-9, 10e-9)])
def test_settling_of_both_steps(tmp_path, tau, edge_tau):
    write_settling(tmp_path, tau, edge_tau, kick=0.6)
    code, figures = run_post(tmp_path, "integrator1_settle")
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(tau * math.log(1000) * 1e9, abs=0.3)
    assert figures["edge_settle_ns"] == pytest.approx((6e-9 + edge_tau * math.log(1000)) * 1e9, abs=0.3)
    assert figures["step_v"] == pytest.approx(0.5, abs=3e-3)
    assert figures["edge_step_v"] == pytest.approx(0.5, abs=3e-3)
    assert figures["edge_start_v"] == pytest.approx(-0.7, abs=1e-3)
    assert figures["edge_kick_v"] == pytest.approx(-1.3, abs=0.015)
    assert figures["edge_side_low_v"] == pytest.approx(0.85, abs=0.01)
    assert figures["edge_side_high_v"] == pytest.approx(2.15, abs=0.01)
    assert figures["gap_ns"] == pytest.approx(4, abs=0.2)


def test_settling_fails_when_the_run_ends_early(tmp_path):
    write_settling(tmp_path, 10e-9, 20e-9, kick=0.6)
    path = tmp_path / "integrator1_settle.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:int(len(lines) * 0.8)]) + "\n")
    code, figures = run_post(tmp_path, "integrator1_settle")
    assert code != 0 and not figures
