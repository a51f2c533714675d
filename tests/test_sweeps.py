import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1 / 2.048e6


def run_post(folder, bench):
    done = subprocess.run([sys.executable, str(BENCHES / "post.py"), bench], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    return done.returncode, {name: float(value) for name, value in figures.items()}


def write_table(path, columns):
    with open(path, "w") as file:
        file.write(" " + " ".join(columns) + "\n")
        np.savetxt(file, np.column_stack(list(columns.values())), fmt="%.12e")


def ramp_to(time, at, level, edge=1e-9):
    """0 before at, level after at + edge, straight between."""
    return level * np.clip((time - at) / edge, 0, 1)


# DECISIONS

def clock_and_steps(rises, steps, vdd=3.3, end=None, step=0.1e-9):
    """A clock high for the first half of each cycle from rises[0], and an output that moves to each
    (time, level) of steps, all with 1 ns edges, so that each crossing of half the rail lies 0.5 ns into
    its edge."""
    end = end or rises[-1] + PERIOD
    time = np.arange(0, end, step)
    phase = (time - rises[0]) % PERIOD
    clock = np.where(time >= rises[0], vdd * np.clip(np.minimum(phase, PERIOD / 2 - phase) / 1e-9, 0, 1), 0.0)
    output, last = np.zeros_like(time), 0.0
    for at, level in steps:
        output = np.where(time >= at, last, output) + ramp_to(time, at, level - last)
        last = level
    return time, clock, output


def test_decisions_give_states_and_delays_from_each_edge():
    rises = np.arange(3) * PERIOD + 100e-9
    time, clock, output = clock_and_steps(rises, [(rises[1] + 6e-9, 3.3), (rises[2] + 13e-9, 0.0)])
    found, states, delays = measure.decisions(time, clock, output, 1.65, 0)
    assert found == pytest.approx(rises + 0.5e-9, abs=1e-12)
    assert list(states) == [0, 1, 0]
    assert math.isnan(delays[0])
    assert delays[1] == pytest.approx(6e-9, abs=1e-12)
    assert delays[2] == pytest.approx(13e-9, abs=1e-12)


def test_decisions_without_a_clock_edge_fail():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.decisions(time, np.zeros_like(time), np.zeros_like(time), 1.65, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_trip_point_lies_between_the_closest_opposite_decisions(order):
    inputs = np.array([0.0, -32e-3, -16e-3, -8e-3, -4e-3, -6e-3, -5e-3])[::order]
    states = (inputs > -5.5e-3).astype(int)
    trip, width = measure.trip_point(inputs, states)
    assert trip == pytest.approx(-5.5e-3, abs=1e-12)
    assert width == pytest.approx(1e-3, abs=1e-12)


@pytest.mark.parametrize("inputs, states", [([1e-3, 2e-3], [1, 1]), ([1e-3, 2e-3], [1, 0]), ([], [])])
def test_trip_point_fails_when_it_is_not_bracketed(inputs, states):
    with pytest.raises(MeasureError):
        measure.trip_point(inputs, states)


# RESET AND OUTPUT LEVELS

def test_retimed_cycles_start_at_the_edge_before_the_fall():
    time = np.arange(0, 14 * PERIOD, 1e-9)
    clock = np.where(time % PERIOD < PERIOD / 2, 3.3, 0.0)
    starts, ends = measure.retimed_cycles(time, clock, 5 * PERIOD + 3.5e-9, 1.65, 8)
    assert starts[0] == pytest.approx(5 * PERIOD, abs=1e-9)
    assert ends[-1] == pytest.approx(13 * PERIOD, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.retimed_cycles(time, clock, 5 * PERIOD + 3.5e-9, 1.65, 9)


@pytest.mark.parametrize("fall", [-0.5, 5.6])
def test_retimed_cycles_refuse_a_release_before_the_clock_or_late_in_a_cycle(fall):
    time = np.arange(0, 14 * PERIOD, 1e-9)
    clock = np.where(time % PERIOD < PERIOD / 2, 3.3, 0.0)
    with pytest.raises(MeasureError):
        measure.retimed_cycles(time, clock, fall * PERIOD, 1.65, 4)


@pytest.mark.parametrize("first, second", [(2e-9, 6e-9), (6e-9, 2e-9)])
def test_longest_between_takes_the_slower_edge(first, second):
    time = np.arange(0, 1e-6, 0.25e-9)
    value = ramp_to(time, 200e-9, 1.2, first) - ramp_to(time, 600e-9, 1.2, second)
    longest = measure.longest_between(time, value, 0.12, 1.08, 0, 1e-6 - 1e-9)
    assert longest == pytest.approx(0.8 * max(first, second), rel=1e-6)


def test_longest_between_counts_a_level_held_between():
    time = np.linspace(0, 1e-6, 1001)
    value = np.where((time > 300e-9) & (time < 350e-9), 0.6, 0.0)
    assert measure.longest_between(time, value, 0.12, 1.08, 0, 1e-6) == pytest.approx(51e-9, abs=2e-9)
    with pytest.raises(MeasureError):
        measure.longest_between(time, value, 0.12, 1.08, 0, 2e-6)


# POST: COMPARATOR

DECIDED = {"right": [(1, 8e-9, 1), (2, 11e-9, 0)], "high from the first": [(0, 8e-9, 1)], "stuck high": [(1, 8e-9, 1)]}


def write_decide(folder, decided="right", vdd=3.3):
    """A comparator_decide table: RSTL falls 3 ns after the rising edge at 5 periods, P1 rises 4 ns after
    each edge, and the inputs are -1, +1 and -1 mV for the decisions at 5, 6 and 7 periods. D moves as
    DECIDED says (decision, delay, level), with DB 1 ns behind it."""
    rises = np.array([5, 6, 7]) * PERIOD + 4e-9
    steps = [(rises[k] + delay, level * vdd) for k, delay, level in DECIDED[decided]]
    time, p1, d = clock_and_steps(rises, steps, vdd, end=7.45 * PERIOD)
    db = vdd - np.interp(time - 1e-9, time, d)
    rstl = vdd - ramp_to(time, 5 * PERIOD + 3e-9, vdd)
    difference = np.where(time < 5.75 * PERIOD, -1e-3, np.where(time < 6.75 * PERIOD, 1e-3, -1e-3))
    write_table(folder / "comparator_decide.txt", {"time": time, "v(p1)": p1, "v(rstl)": rstl, "v(d)": d, "v(db)": db,
                                                   "v(inp)": 1.5 + difference / 2, "v(inn)": 1.5 - difference / 2,
                                                   "v(avdd)": np.full_like(time, vdd)})


def test_comparator_decide_figures(tmp_path):
    write_decide(tmp_path)
    code, figures = run_post(tmp_path, "comparator_decide")
    assert code == 0
    assert figures["input_pos_mv"] == pytest.approx(1.0) and figures["input_neg_mv"] == pytest.approx(-1.0)
    assert (figures["decision_pos"], figures["decision_neg"], figures["wrong_decisions"]) == (1, 0, 0)
    assert figures["delay_pos_ns"] == pytest.approx(8, abs=0.01)
    assert figures["delay_pos_db_ns"] == pytest.approx(9, abs=0.01)
    assert figures["delay_neg_ns"] == pytest.approx(11, abs=0.01)
    assert figures["delay_neg_db_ns"] == pytest.approx(12, abs=0.01)
    assert figures["delay_ns"] == pytest.approx(12, abs=0.01)


@pytest.mark.parametrize("decided", ["high from the first", "stuck high"])
def test_comparator_decide_counts_wrong_decisions(tmp_path, decided):
    write_decide(tmp_path, decided)
    code, figures = run_post(tmp_path, "comparator_decide")
    assert code == 0
    assert figures["wrong_decisions"] == 1
    assert math.isnan(figures["delay_ns"])


def reset_in_a_ramp(folder, vdd=3.6, fall_after_ramp=True):
    """A table of AVDD ramping to vdd over the first period and RSTL following it, with a 0.2 ns dip
    through half of vdd in the ramp, as the 3.6 V runs show, and RSTL falling 3 ns after 5 periods
    (or, without fall_after_ramp, never falling once AVDD is up)."""
    dip = 0.55 * PERIOD
    time = np.sort(np.concatenate([np.linspace(0, 6 * PERIOD, 6001), dip + np.array([0.0, 0.1e-9, 0.2e-9])]))
    avdd = vdd * np.clip(time / PERIOD, 0, 1)
    rstl = avdd - (ramp_to(time, 5 * PERIOD + 3e-9, vdd) if fall_after_ramp else 0)
    rstl = np.where((time > dip) & (time < dip + 0.2e-9), 0.3 * vdd, rstl)
    write_table(folder / "reset.txt", {"time": time, "v(avdd)": avdd, "v(rstl)": rstl})
    return measure.read_table(folder / "reset.txt")


def test_release_is_the_fall_after_the_ramp_not_a_dip_in_it(tmp_path):
    sys.path.insert(0, str(BENCHES))
    import post
    release, level = post.released(reset_in_a_ramp(tmp_path), "v(rstl)")
    assert level == pytest.approx(1.8)
    assert release == pytest.approx(5 * PERIOD + 3.5e-9, abs=0.05e-9)


def test_release_fails_when_the_reset_falls_only_in_the_ramp(tmp_path):
    sys.path.insert(0, str(BENCHES))
    import post
    with pytest.raises(MeasureError):
        post.released(reset_in_a_ramp(tmp_path, fall_after_ramp=False), "v(rstl)")


def test_comparator_decide_fails_on_a_missing_table(tmp_path):
    code, figures = run_post(tmp_path, "comparator_decide")
    assert code != 0 and not figures


def write_offset(folder, after_high, after_low, steps=12, first=32e-3, vdd=3.3):
    """A comparator_offset table made by running the deck's schedule against a comparator that turns
    high above after_high when its last decision was high, and above after_low when it was low."""
    count = 4 * steps + 1
    rises = (5 + np.arange(count)) * PERIOD + 4e-9
    levels, difference, search = [], [], {1: 0.0, 3: 0.0}
    for k in range(count):
        place = k % 4
        value = {0: 0.1, 2: -0.1}.get(place, search.get(place))
        trip = after_high if place == 1 else after_low
        state = int(value > trip) if place in (1, 3) else int(place == 0)
        if place in (1, 3):
            search[place] -= first / 2 ** (k // 4) * (1 if state else -1)
        difference.append(value)
        levels.append((rises[k] + 10e-9, vdd * state))
    time, p1, d = clock_and_steps(rises, levels, vdd, end=rises[-1] + 0.45 * PERIOD, step=0.5e-9)
    applied = np.array(difference)[np.clip(np.searchsorted(rises - 0.25 * PERIOD, time) - 1, 0, count - 1)]
    rstl = vdd - ramp_to(time, 5 * PERIOD + 3e-9, vdd)
    write_table(folder / "comparator_offset.txt", {"time": time, "v(p1)": p1, "v(rstl)": rstl, "v(d)": d,
                                                   "v(inp)": 1.5 + applied / 2, "v(inn)": 1.5 - applied / 2,
                                                   "v(avdd)": np.full_like(time, vdd)})


@pytest.mark.parametrize("after_high, after_low", [(2.3e-3, 2.4e-3), (-7.1e-3, -7.4e-3)])
def test_comparator_offset_and_hysteresis_from_the_searches(tmp_path, after_high, after_low):
    write_offset(tmp_path, after_high, after_low)
    code, figures = run_post(tmp_path, "comparator_offset")
    assert code == 0
    assert figures["resolution_uv"] == pytest.approx(32e3 / 2 ** 10, rel=1e-6)
    assert figures["trip_after_high_mv"] == pytest.approx(after_high * 1e3, abs=0.016)
    assert figures["trip_after_low_mv"] == pytest.approx(after_low * 1e3, abs=0.016)
    assert figures["offset_mv"] == pytest.approx((after_high + after_low) / 2 * 1e3, abs=0.016)
    assert figures["hysteresis_mv"] == pytest.approx((after_low - after_high) * 1e3, abs=0.032)


def test_comparator_offset_fails_outside_the_search_range(tmp_path):
    write_offset(tmp_path, 80e-3, 80e-3)
    code, figures = run_post(tmp_path, "comparator_offset")
    assert code != 0 and not figures


# POST: RESET SWEEP

def write_reset(folder, reset_at, retimed_at, bits, slow_edge=None, vdd=3.3, dvdd=1.2):
    """A modulator_dc table with RSTL, on a 1 ns grid with 4 ns edges: DOUT takes bits[k] 20 ns after the
    rising edge of cycle k, counted from the edge at which RSTL falls (3 ns after it), and the edge of
    bit 5 takes slow_edge seconds."""
    time = np.arange(0, (retimed_at + len(bits) + 0.9) * PERIOD, 1e-9)
    phase = time % PERIOD
    clock = vdd * np.clip(np.minimum(phase, PERIOD / 2 - phase) / 4e-9, 0, 1)
    reset = vdd - ramp_to(time, reset_at * PERIOD, vdd, 4e-9)
    rstl = vdd - ramp_to(time, retimed_at * PERIOD + 3e-9, vdd, 4e-9)
    dout, last = np.zeros_like(time), 0
    for k, bit in enumerate(bits):
        at = (retimed_at + k) * PERIOD + 20e-9
        edge = slow_edge if slow_edge and k == 5 else 4e-9
        dout = np.where(time >= at, last * dvdd, dout) + ramp_to(time, at, (bit - last) * dvdd, edge)
        last = bit
    columns = {"time": time, "v(clk)": clock, "v(rst)": reset, "v(dout)": dout, "v(avdd)": np.full_like(time, vdd),
               "v(dvdd)": np.full_like(time, dvdd), "i(vavdd)": np.full_like(time, -265e-6),
               "i(vdvdd)": np.full_like(time, -2e-6), "v(xdut.rstl)": rstl}
    write_table(folder / "modulator_dc.txt", columns)


@pytest.mark.parametrize("reset_at, retimed_at, edges", [(6.75, 8, 2), (7.002, 9, 2)])
def test_reset_sweep_counts_from_the_retimed_reset(tmp_path, reset_at, retimed_at, edges):
    bits = [1, 1, 0, 1] * 32 + [0]
    write_reset(tmp_path, reset_at, retimed_at, bits)
    code, figures = run_post(tmp_path, "reset_sweep")
    assert code == 0
    assert figures["ones"] == 96
    assert figures["edges_to_count"] == edges
    assert figures["rst_after_clk_ns"] == pytest.approx((reset_at % 1) * PERIOD * 1e9, abs=0.05)
    assert figures["dout_undecided"] == 0
    assert figures["dout_between_ns"] == pytest.approx(3.2, abs=0.5)


def test_reset_sweep_reports_a_slow_output_edge(tmp_path):
    bits = [0, 1] * 64 + [0]
    write_reset(tmp_path, 6.75, 8, bits, slow_edge=300e-9)
    code, figures = run_post(tmp_path, "reset_sweep")
    assert code == 0
    assert figures["dout_between_ns"] == pytest.approx(240, abs=1)
    assert figures["dout_undecided"] == 1


def test_reset_sweep_fails_without_the_retimed_reset(tmp_path):
    write_reset(tmp_path, 6.75, 8, [1, 0] * 64 + [0])
    table = (tmp_path / "modulator_dc.txt").read_text().split("\n")
    names = table[0].split()
    keep = [k for k, name in enumerate(names) if name != "v(xdut.rstl)"]
    rows = [" ".join(line.split()[k] for k in keep) for line in table if line.strip()]
    (tmp_path / "modulator_dc.txt").write_text("\n".join(rows) + "\n")
    code, figures = run_post(tmp_path, "reset_sweep")
    assert code != 0 and not figures


# POST: OTA1 OFFSET

def write_walk(folder, gain, offset, vdd=3.3, step=1e-9):
    """An ota1_offset table: reset released inside the seventh phase 2, X1 at -0.14 V after the first
    phase 2 and +0.14 V after the second, and the summing nodes at offset + X1/gain, with the early
    phase 2 falling 4 ns after each rising clock edge."""
    time = np.arange(0, 9.2 * PERIOD, step)
    phase = time % PERIOD
    clock = np.where(phase < PERIOD / 2, vdd, 0.0)
    reset = np.where(time < 6.75 * PERIOD, vdd, 0.0)
    early = np.where((phase > PERIOD / 2 + 5e-9) | (phase < 4e-9), vdd, 0.0)
    k = np.floor(time / PERIOD) - 7 - np.where(phase > PERIOD / 2 + 60e-9, 0, 1)
    level = np.where(k < 0, 0.0, np.where(k < 1, -0.14, 0.14))
    error = offset + level / gain
    write_table(folder / "ota1_offset.txt", {"time": time, "v(clk)": clock, "v(rst)": reset, "v(p2e)": early,
                                             "v(x1p)": 1.5 + level / 2, "v(x1n)": 1.5 - level / 2,
                                             "v(xi1.sum_p)": 1.1 - error / 2, "v(xi1.sum_n)": 1.1 + error / 2})


@pytest.mark.parametrize("gain_db, offset_mv", [(80, 0.8), (60, -1.3)])
def test_ota1_offset_at_zero_output(tmp_path, gain_db, offset_mv):
    write_walk(tmp_path, 10 ** (gain_db / 20), offset_mv * 1e-3)
    code, figures = run_post(tmp_path, "ota1_offset")
    assert code == 0
    assert figures["vos_mv"] == pytest.approx(offset_mv, abs=1e-4)
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures["output_low_v"] == pytest.approx(-0.14, abs=1e-6)
    assert figures["output_high_v"] == pytest.approx(0.14, abs=1e-6)


def test_ota1_offset_refuses_an_error_that_follows_the_output(tmp_path):
    write_walk(tmp_path, -1e4, 0.5e-3)
    code, figures = run_post(tmp_path, "ota1_offset")
    assert code != 0 and not figures


def test_ota1_offset_fails_on_a_missing_table(tmp_path):
    code, figures = run_post(tmp_path, "ota1_offset")
    assert code != 0 and not figures

# MISMATCH SAMPLES

@pytest.mark.parametrize("values", [{1: 1.0, 2: -3.0, 3: 2.0}, {1: 2.0, 2: -3.0, 3: 1.0}])
def test_spread_takes_sigma_with_n_minus_one_and_the_worst_sample(values):
    spread = measure.spread(values)
    assert spread["samples"] == 3 and spread["mean"] == pytest.approx(0)
    assert spread["sigma"] == pytest.approx(math.sqrt(7))
    assert (spread["worst"], spread["worst_sample"]) == (-3.0, 2)
    assert (spread["least"], spread["greatest"]) == (-3.0, 2.0)


@pytest.mark.parametrize("values", [{1: 1.0}, {1: 1.0, 2: math.nan}])
def test_spread_refuses_too_few_or_missing_values(values):
    with pytest.raises(MeasureError):
        measure.spread(values)


def run_samples(folder, figure):
    done = subprocess.run([sys.executable, str(BENCHES / "post.py"), "samples", str(folder), figure],
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    return done.returncode, {name: float(value) for name, value in figures.items()}


def test_samples_read_every_post_log(tmp_path):
    for number, value in ((1, 0.5), (2, -1.5), (10, 0.1)):
        (tmp_path / f"tt_sample_{number}").mkdir()
        (tmp_path / f"tt_sample_{number}" / "post.log").write_text(f"gain_db = 80\nvos_mv = {value}\n")
    code, figures = run_samples(tmp_path, "vos_mv")
    assert code == 0
    assert figures["samples"] == 3
    assert figures["mean"] == pytest.approx(-0.3)
    assert figures["sigma"] == pytest.approx(math.sqrt((0.64 + 1.44 + 0.16) / 2))
    assert (figures["worst"], figures["worst_sample"]) == (-1.5, 2)


def test_samples_fail_on_a_sample_without_the_figure(tmp_path):
    for number in (1, 2, 3):
        (tmp_path / f"tt_sample_{number}").mkdir()
    (tmp_path / "tt_sample_1" / "post.log").write_text("vos_mv = 0.5\n")
    (tmp_path / "tt_sample_2" / "post.log").write_text("vos_mv = 0.7\n")
    code, figures = run_samples(tmp_path, "vos_mv")
    assert code != 0 and not figures
