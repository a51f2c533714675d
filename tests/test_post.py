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
    assert figures["vos_magnitude_uv"] == pytest.approx(abs(offset_mv) * 1e3, abs=1)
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


def write_settling(folder, tau, edge_tau, kick, vdd=3.3, step=0.1e-9, edges=(8.1, 10.1, 11.1), early=0.0):
    """An integrator1_settle table: phases with 4 ns gaps, X1 settling exponentially from 0 to 0.5 V in the
    first phase 2 after reset, walked to -0.7 V, and stepped to -0.2 V in the fifth phase 2 after a
    triangular kick of the given depth from 1 to 6 ns into it. The input sources change at the given
    times in periods. X1 starts to move the given time before the early phase 2 rises."""
    time = np.arange(0, 12.4 * PERIOD, step)
    phase = time % PERIOD
    cycle = np.floor(time / PERIOD)
    one = np.where((phase > 2e-9) & (phase < PERIOD / 2 - 2e-9), vdd, 0.0)
    two = np.where((phase > PERIOD / 2 + 2e-9) & (phase < PERIOD - 2e-9), vdd, 0.0)
    since = phase - (PERIOD / 2 + 2e-9) + early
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
    level = np.select([time < edges[0] * PERIOD, time < edges[1] * PERIOD, time < edges[2] * PERIOD], [1.0, -1.0, 0.2], 1.0)
    columns |= {"v(inp_source)": 1.5 + level / 2, "v(inn_source)": 1.5 - level / 2,
                "v(d_source)": np.where((time > 8.1 * PERIOD) & (time < 11.1 * PERIOD), vdd, 0.0)}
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


def test_a_step_that_begins_before_the_early_phase_is_read_whole(tmp_path):
    write_settling(tmp_path, 10e-9, 20e-9, kick=0.6, early=1.5e-9)
    code, figures = run_post(tmp_path, "integrator1_settle")
    assert code == 0
    assert figures["step_v"] == pytest.approx(0.5, abs=3e-3)
    assert figures["edge_step_v"] == pytest.approx(0.5, abs=3e-3)
    assert figures["edge_start_v"] == pytest.approx(-0.7, abs=1e-3)
    assert figures["settle_ns"] == pytest.approx(10 * math.log(1000) - 1.5, abs=0.3)


def test_settling_fails_on_an_input_edge_inside_a_measured_phase_2(tmp_path):
    write_settling(tmp_path, 10e-9, 20e-9, kick=0.6, edges=(7.75, 10.1, 11.1))
    code, figures = run_post(tmp_path, "integrator1_settle")
    assert code != 0 and not figures


def test_settling_fails_when_the_run_ends_early(tmp_path):
    write_settling(tmp_path, 10e-9, 20e-9, kick=0.6)
    path = tmp_path / "integrator1_settle.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:int(len(lines) * 0.8)]) + "\n")
    code, figures = run_post(tmp_path, "integrator1_settle")
    assert code != 0 and not figures


# CLOCK DRIVE

sys.path.insert(0, str(BENCHES))
import post  # noqa: E402


def test_every_net_of_the_clock_cells_is_named_as_the_bench_saves_it():
    names = post.cell_nets("clock_generator", "XCK") | post.cell_nets("dac_driver", "XDAC")
    assert {"clk", "rst", "test", "xdut.p1", "xdut.p2ndb", "xdut.d"} <= names
    assert not {"avdd", "vss", "xdut.avdd"} & names
    inner = {name for name in names if name.startswith(("xdut.xck.", "xdut.xdac."))}
    assert inner and all(name.count(".") == 2 for name in inner)


def write_cells(folder, gate):
    (folder / "top.spice").write_text(".subckt top AVDD VSS A Y\nXG AVDD VSS A mid driver\nXH AVDD VSS mid Y driver\n.ends top\n")
    (folder / "driver.spice").write_text(".subckt driver AVDD VSS IN OUT\nx1 IN inner AVDD VSS gate\n"
                                         "x2 inner OUT AVDD VSS gate\n" + gate + ".ends driver\n")


def test_nets_of_a_cell_with_plain_gates(tmp_path):
    write_cells(tmp_path, ".subckt gate a y vdd vss\nxp y a vdd vdd pm\nxn y a vss vss nm\n.ends gate\n")
    assert post.cell_nets("driver", "XH", "top", tmp_path) == {"xdut.mid", "y", "xdut.xh.inner"}


def test_a_gate_with_an_inner_net_fails(tmp_path):
    write_cells(tmp_path, ".subckt gate a y vdd vss\nxp stack a vdd vdd pm\nxq y a stack vdd pm\n"
                          "xn y a vss vss nm\n.ends gate\n")
    with pytest.raises(post.MeasureError):
        post.cell_nets("driver", "XH", "top", tmp_path)


def write_clock_phases(folder, lifted=None, lift=0.0, dropped=None, vdd=3.3, step=0.05e-9):
    """A clock_phases table: every net of the clock generator and DAC driver at zero but the phases, which
    run with 3 ns gaps and fall 2.5 ns (phase 1) and 3.5 ns (phase 2) after their early phases, and one
    net lifted above AVDD for 20 ns."""
    time = np.arange(0, 6 * PERIOD, step)
    share = np.clip(time / 1e-6, 0, 1)
    phase = time % PERIOD
    half = PERIOD / 2

    def high(rise, fall):
        return np.where((phase >= rise) & (phase < fall), vdd, 0.0)
    columns = {"time": time, "v(avdd)": vdd * share}
    for name in sorted(post.cell_nets("clock_generator", "XCK") | post.cell_nets("dac_driver", "XDAC")):
        columns[f"v({name})"] = np.zeros(time.size)
    waves = {"p1e": high(3e-9, half - 2.5e-9), "p1": high(3e-9, half), "p1i": high(3e-9, half),
             "p2e": high(half + 3e-9, PERIOD - 3.5e-9), "p2": high(half + 3e-9, PERIOD),
             "p2d": high(half + 3e-9, PERIOD)}
    for name, wave in waves.items():
        columns[f"v(xdut.{name})"] = wave
        if f"v(xdut.{name}b)" in columns:
            columns[f"v(xdut.{name}b)"] = vdd - wave
    columns["v(xdut.x2p)"], columns["v(xdut.x2n)"] = np.full(time.size, 1.7), np.full(time.size, 1.3)
    columns["v(xdut.xq.outp)"] = vdd - high(5e-9, half)
    columns["v(xdut.xq.outn)"] = np.full(time.size, vdd)
    columns["v(xdut.p2ndb)"] = np.full(time.size, vdd)
    columns["v(xdut.p1tb)"] = np.full(time.size, vdd)
    if lifted:
        columns[f"v({lifted})"] = columns[f"v({lifted})"] + np.where((time > 2e-6) & (time < 2.02e-6), vdd + lift, 0.0)
    if dropped:
        del columns[f"v({dropped})"]
    with open(folder / "clock_phases.txt", "w") as file:
        file.write(" " + " ".join(columns) + "\n")
        np.savetxt(file, np.column_stack(list(columns.values())), fmt="%.9e")


def test_clock_phases_finds_a_lifted_node_and_the_leads(tmp_path):
    inner = sorted(name for name in post.cell_nets("dac_driver", "XDAC") if name.startswith("xdut.xdac."))
    write_clock_phases(tmp_path, lifted=inner[0], lift=0.24)
    code, figures = run_post(tmp_path, "clock_phases")
    assert code == 0
    assert figures["above_avdd_mv"] == pytest.approx(240, abs=5)
    assert figures["rail_excursion_mv"] == pytest.approx(240, abs=5)
    assert figures["lead1_min_ns"] == pytest.approx(2.5, abs=0.1)
    assert figures["lead2_min_ns"] == pytest.approx(3.5, abs=0.1)
    assert figures["lead_min_ns"] == pytest.approx(2.5, abs=0.1)
    assert figures["gap_ns"] == pytest.approx(3.0, abs=0.1)
    assert figures["x2_kept_pct"] == pytest.approx(100, abs=0.01)


def test_clock_phases_fails_on_a_net_that_was_not_saved(tmp_path):
    inner = sorted(name for name in post.cell_nets("clock_generator", "XCK") if name.startswith("xdut.xck."))
    write_clock_phases(tmp_path, dropped=inner[0])
    code, figures = run_post(tmp_path, "clock_phases")
    assert code != 0 and not figures
