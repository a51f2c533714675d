import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1 / 2.048e6


# TABLES

def test_table_reads_real_and_complex_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" frequency v(a) v(a) i(v1)\n 1.0 0.5 -0.25 3e-6\n 2.0 0.4 -0.5 4e-6\n")
    table = measure.read_table(path)
    assert table["v(a)"][1] == pytest.approx(0.4 - 0.5j)
    assert table["i(v1)"][0] == pytest.approx(3e-6)


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1\n 1\n", " time v(a)\n 0 nan\n", " time v(a)\n 0 x\n"])
def test_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")


def test_missing_column_is_an_error():
    with pytest.raises(MeasureError):
        measure.column({"time": np.zeros(2)}, "v(dout)")


# EDGES AND AVERAGES

def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-6, 10001)
    value = np.sin(2 * math.pi * 2e6 * time)
    assert measure.crossings(time, value, 0.5, +1) == pytest.approx([1 / 12 / 2e6, 13 / 12 / 2e6], abs=1e-12)
    assert measure.crossings(time, value, 0.5, -1)[0] == pytest.approx(5 / 12 / 2e6, abs=1e-12)


def test_average_of_a_ramp_and_a_window_outside():
    time = np.linspace(0, 1, 11)
    assert measure.average(time, 3 * time, 0.2, 0.6) == pytest.approx(1.2)
    with pytest.raises(MeasureError):
        measure.average(time, time, 0.5, 1.5)


# BIT STREAM

def stream(bits, released=3.75, dvdd=1.2, vdd=3.3, step=2e-9):
    """A clock, a reset released inside a low phase, and DOUT that takes each bit 20 ns after a rising edge.
    bits[0] is decided at the edge that ends reset, bits[1] is the first counted one."""
    first_edge = math.ceil(released) * PERIOD
    time = np.arange(0, first_edge + (len(bits) + 0.9) * PERIOD, step)
    clock = np.where((time % PERIOD) < PERIOD / 2, vdd, 0.0)
    reset = np.where(time < released * PERIOD, vdd, 0.0)
    dout = np.zeros_like(time)
    for k, bit in enumerate(bits):
        dout[time >= first_edge + k * PERIOD + 20e-9] = bit * dvdd
    return time, clock, reset, dout


def test_bit_count_takes_the_window_after_the_held_decision():
    bits = [1] + [0] * 32 + [1] * 96 + [1] * 3
    time, clock, reset, dout = stream(bits)
    ones, start, end = measure.bit_count(time, clock, reset, dout, 1.65, 1.2, 128)
    assert ones == 96
    assert end - start == pytest.approx(128 * PERIOD, rel=1e-3)


def test_bit_count_reads_an_alternating_stream_exactly():
    bits = [0] + [1, 0] * 64 + [0, 0]
    time, clock, reset, dout = stream(bits)
    assert measure.bit_count(time, clock, reset, dout, 1.65, 1.2, 128)[0] == 64
    assert measure.bit_count(time, clock, reset, dout, 1.65, 1.2, 127)[0] == 64


def test_bit_count_refuses_a_short_run_and_a_reset_never_released():
    time, clock, reset, dout = stream([0] * 100)
    with pytest.raises(MeasureError):
        measure.bit_count(time, clock, reset, dout, 1.65, 1.2, 128)
    with pytest.raises(MeasureError):
        measure.bit_count(time, clock, np.full_like(time, 3.3), dout, 1.65, 1.2, 10)


def test_bit_count_refuses_an_undecided_output():
    time, clock, reset, dout = stream([1] * 131)
    with pytest.raises(MeasureError):
        measure.bit_count(time, clock, reset, dout * 0.5, 1.65, 1.2, 128)


def test_ideal_loop_counts_of_the_plan():
    assert measure.ideal_count(0.5) == 96
    assert measure.ideal_count(-0.6) == 26
    assert measure.ideal_count(0) == 64
    assert measure.ideal_count(0, zero_decides=1) == 65
    assert measure.ideal_count(-0.5) == 32


# AMPLIFIER IN THE LOOP

def gain_curve(output, low_side):
    """A 70 dB amplifier whose gain falls to 50 dB over the last part of one side of its swing."""
    gain = np.full_like(output, 10 ** (70 / 20))
    weak = output > 0.5 if low_side == "top" else output < -0.5
    gain[weak] = 10 ** (50 / 20)
    steps = np.diff(output) / gain[1:]
    return np.concatenate(([0.0], np.cumsum(steps))) + 2e-3 - output[0] / gain[0] * 0


@pytest.mark.parametrize("side", ["top", "bottom"])
@pytest.mark.parametrize("order", [1, -1])
def test_smallest_incremental_gain_is_found_on_either_side_and_order(side, order):
    output = np.linspace(-0.7, 0.7, 15)[::order]
    error = gain_curve(output, side)
    smallest, _ = measure.incremental_gain(output, error)
    assert 20 * math.log10(smallest) == pytest.approx(50, abs=0.01)


def test_offset_is_the_error_at_zero_output():
    output = np.linspace(-0.7, 0.7, 15)
    error = -0.8e-3 + output / 3000
    smallest, offset = measure.incremental_gain(output, error)
    assert offset == pytest.approx(-0.8e-3, abs=1e-9)
    assert smallest == pytest.approx(3000, rel=1e-6)


def test_gain_with_a_swapped_sign_or_no_movement_fails():
    output = np.linspace(-0.7, 0.7, 15)
    with pytest.raises(MeasureError):
        measure.incremental_gain(output, -output / 3000)
    with pytest.raises(MeasureError):
        measure.incremental_gain(output, np.zeros_like(output))
    with pytest.raises(MeasureError):
        measure.incremental_gain(output[:2], output[:2])


# SETTLING

@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_a_first_order_step(sign):
    tau = 5e-9
    time = np.linspace(0, 240e-9, 24001)
    value = 1.5 + sign * 0.5 * (1 - np.exp(-time / tau))
    settled, overshoot = measure.settling(time, value, 0, 240e-9, 1e-3)
    assert settled == pytest.approx(tau * math.log(1e3), rel=0.01)
    assert overshoot == pytest.approx(0, abs=1e-6)


def test_overshoot_of_a_second_order_step():
    zeta, omega = 0.5, 2 * math.pi * 30e6
    time = np.linspace(0, 240e-9, 48001)
    wd = omega * math.sqrt(1 - zeta ** 2)
    value = 1 - np.exp(-zeta * omega * time) * (np.cos(wd * time) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * time))
    settled, overshoot = measure.settling(time, value, 0, 240e-9, 1e-3)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=0.01)
    assert 0 < settled < 240e-9


def test_settling_fails_without_a_step_and_a_ramp_settles_only_at_the_end():
    time = np.linspace(0, 1e-7, 1001)
    with pytest.raises(MeasureError):
        measure.settling(time, np.ones_like(time), 0, 1e-7, 1e-3)
    assert measure.settling(time, time, 0, 1e-7, 1e-3)[0] == pytest.approx(0.999e-7, rel=1e-3)


# CLOCK PHASES

def phases(gap_12, gap_21, step=0.05e-9):
    time = np.arange(0, 3 * PERIOD, step)
    local = time % PERIOD
    high = PERIOD / 2
    phase1 = np.where((local > 0) & (local < high - gap_12), 3.3, 0.0)
    phase2 = np.where((local > high) & (local < PERIOD - gap_21), 3.3, 0.0)
    return time, phase1, phase2


@pytest.mark.parametrize("gaps", [(3e-9, 6e-9), (6e-9, 3e-9)])
def test_smallest_gap_in_either_handover(gaps):
    time, phase1, phase2 = phases(*gaps)
    gap = measure.smallest_gap(time, [phase1], [phase2], 1.65, PERIOD)
    gap = min(gap, measure.smallest_gap(time, [phase2], [phase1], 1.65, PERIOD))
    assert gap == pytest.approx(3e-9, abs=0.1e-9)


def test_overlap_reads_negative_and_idle_phases_are_passed_over():
    time, phase1, phase2 = phases(-2e-9, 5e-9)
    idle = np.zeros_like(time)
    assert measure.smallest_gap(time, [phase1, idle], [phase2], 1.65, PERIOD) == pytest.approx(-2e-9, abs=0.1e-9)
    with pytest.raises(MeasureError):
        measure.smallest_gap(time, [idle], [idle], 1.65, PERIOD)


# SOURCE EDGES

def test_a_source_edge_inside_a_window_fails_and_one_outside_passes():
    time = np.linspace(0, 100e-9, 1001)
    value = np.where(time < 40e-9, 1.0, 2.0)
    measure.steady(time, value, 50e-9, 90e-9, 1e-3)
    measure.steady(time, value, 0, 39e-9, 1e-3)
    with pytest.raises(MeasureError):
        measure.steady(time, value, 30e-9, 60e-9, 1e-3)


# RAILS AND EARLY PHASES

def pulse(time, start, width, height):
    return np.where((time >= start) & (time < start + width), height, 0.0)


def test_lasting_excursion_above_the_supply_and_below_ground():
    time = np.arange(0, 200e-9, 0.1e-9)
    value = 3.3 + pulse(time, 50e-9, 5e-9, 0.24) - pulse(time, 120e-9, 3e-9, 3.6)
    above, below = measure.sustained_excursion(time, value, 3.3, 1e-9, 0.02e-9)
    assert above == pytest.approx(0.24, abs=0.005)
    assert below == pytest.approx(0.30, abs=0.005)


def test_a_short_spike_is_passed_over_and_a_lower_plateau_is_taken():
    time = np.arange(0, 200e-9, 0.05e-9)
    value = 1.0 + pulse(time, 20e-9, 0.5e-9, 3.0) + pulse(time, 100e-9, 4e-9, 2.42)
    above, below = measure.sustained_excursion(time, value, 3.3, 1e-9, 0.02e-9)
    assert above == pytest.approx(0.12, abs=0.005)
    assert below == 0.0


def test_the_ceiling_follows_a_changing_supply():
    time = np.arange(0, 100e-9, 0.1e-9)
    supply = np.where(time < 50e-9, 3.0, 3.6)
    above, _ = measure.sustained_excursion(time, np.full(time.size, 3.4), supply, 1e-9, 0.02e-9)
    assert above == pytest.approx(0.4, abs=0.005)


@pytest.mark.parametrize("order", [0, 1])
def test_the_larger_of_two_excursions_is_found_in_either_order(order):
    time = np.arange(0, 300e-9, 0.1e-9)
    heights = (0.1, 0.3) if order else (0.3, 0.1)
    value = 3.3 + pulse(time, 50e-9, 10e-9, heights[0]) + pulse(time, 200e-9, 10e-9, heights[1])
    assert measure.sustained_excursion(time, value, 3.3, 1e-9, 0.02e-9)[0] == pytest.approx(0.3, abs=0.005)


@pytest.mark.parametrize("time, value, hold", [
    (np.array([0.0, 1e-9, 1e-9]), np.zeros(3), 0.5e-9),
    (np.linspace(0, 1e-6, 11), np.append(np.zeros(10), np.nan), 1e-9),
    (np.linspace(0, 1e-9, 11), np.zeros(11), 5e-9),
    (np.linspace(0, 1e-6, 11), np.zeros(10), 1e-9),
])
def test_excursion_refuses_garbled_waveforms(time, value, hold):
    with pytest.raises(MeasureError):
        measure.sustained_excursion(time, value, 3.3, hold, 0.02e-9)


def square(time, rise, fall, vdd=3.3):
    phase = time % PERIOD
    return np.where((phase >= rise) & (phase < fall), vdd, 0.0)


def test_leads_of_early_phases_over_their_main_phases():
    time = np.arange(0, 3 * PERIOD, 0.05e-9)
    early = square(time, 5e-9, 230e-9)
    mains = [square(time, 5e-9, 232.5e-9), square(time, 6e-9, 233.1e-9), np.zeros(time.size)]
    leads = measure.phase_leads(time, early, mains, 1.65, PERIOD)
    assert leads.min() == pytest.approx(2.5e-9, abs=0.05e-9)
    assert leads.max() == pytest.approx(3.1e-9, abs=0.05e-9)


def test_a_main_phase_that_falls_first_reads_negative():
    time = np.arange(0, 2 * PERIOD, 0.05e-9)
    leads = measure.phase_leads(time, square(time, 5e-9, 230e-9), [square(time, 5e-9, 228e-9)], 1.65, PERIOD)
    assert leads.max() == pytest.approx(-2e-9, abs=0.05e-9)


def test_leads_fail_without_an_early_fall_or_any_main_fall():
    time = np.arange(0, 2 * PERIOD, 0.05e-9)
    with pytest.raises(MeasureError):
        measure.phase_leads(time, np.zeros(time.size), [square(time, 5e-9, 228e-9)], 1.65, PERIOD)
    with pytest.raises(MeasureError):
        measure.phase_leads(time, square(time, 5e-9, 230e-9), [np.zeros(time.size)], 1.65, PERIOD)


def test_share_of_the_input_left_when_the_latch_decides():
    time = np.arange(0, 3 * PERIOD, 0.05e-9)
    strobe = square(time, 10e-9, 240e-9)
    phase = time % PERIOD
    dip = np.where((phase > 10e-9) & (phase < 40e-9), 0.25 * (1 - (phase - 10e-9) / 30e-9), 0.0)
    value = np.select([time < PERIOD, time < 2 * PERIOD], [0.4, -0.2], 0.01) * (1 - dip)
    late = np.where((phase > 12e-9) & (phase < 240e-9), 0.0, 3.3)
    early = np.where((phase > 16e-9) & (phase < 240e-9), 0.0, 3.3)
    shares = measure.kept_at_decision(time, value, strobe, [late, early], 1.65, 2e-9, 0.05)
    assert shares == pytest.approx([1 - 0.25 * 28 / 30] * 2, abs=0.01)
    shares = measure.kept_at_decision(time, value, strobe, [early, late], 1.65, 2e-9, 0.05)
    assert shares.size == 2 and shares.min() == pytest.approx(1 - 0.25 * 28 / 30, abs=0.01)


def test_share_fails_when_the_latch_never_decides_or_the_input_stays_at_zero():
    time = np.arange(0, 2 * PERIOD, 0.05e-9)
    strobe = square(time, 10e-9, 240e-9)
    with pytest.raises(MeasureError):
        measure.kept_at_decision(time, np.full(time.size, 0.3), strobe, [np.full(time.size, 3.3)], 1.65, 2e-9, 0.05)
    with pytest.raises(MeasureError):
        measure.kept_at_decision(time, np.zeros(time.size), strobe, [1 - strobe], 1.65, 2e-9, 0.05)


# LOOP GAIN

def two_pole(frequency, t0, f1, f2):
    s = 1j * frequency
    return t0 / ((1 + s / f1) * (1 + s / f2))


def analytic_margin(t0, f1, f2):
    low, high = f1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, t0, f1, f2)) > 1 else (low, middle)
    return 180 + math.degrees(np.angle(two_pole(low, t0, f1, f2))), low


@pytest.mark.parametrize("loading", [0.0, 0.3, 3.0])
def test_tian_combination_recovers_a_loaded_loop(loading):
    frequency = np.logspace(1, 10, 901)
    ideal = two_pole(frequency, 3000, 3e4, 2e8)
    # Amplifier output impedance against the network's input impedance, as a ratio r.
    tv, ti = ideal + loading, (1 + ideal) / max(loading, 1e-9)
    found = measure.tian_loop_gain(-tv, np.ones_like(tv), ti, np.ones_like(ti))
    assert found == pytest.approx(ideal / (1 + loading), rel=1e-4)


@pytest.mark.parametrize("second_pole", [1e8, 2e8, 4e8])
def test_phase_margin_of_two_poles(second_pole):
    frequency = np.logspace(1, 10, 1801)
    margin, crossing = measure.phase_margin(frequency, two_pole(frequency, 3000, 3e4, second_pole))
    expected, at = analytic_margin(3000, 3e4, second_pole)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(at, rel=0.01)


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    frequency = np.logspace(1, 10, 901)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -two_pole(frequency, 3000, 3e4, 2e8))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 3e7, 1e12, 1e13))


def test_tian_break_matches_a_direct_break_in_ngspice(tmp_path):
    deck = Path(__file__).parent / "cases" / "tian_two_pole.sp"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    voltage, current = measure.read_table(tmp_path / "voltage.txt"), measure.read_table(tmp_path / "current.txt")
    frequency = np.real(voltage["frequency"])
    broken = measure.tian_loop_gain(voltage["v(x1)"], voltage["v(y1)"], current["i(vd1)"], current["i(vr1)"])
    direct = measure.read_table(tmp_path / "direct.txt")["direct"]
    margin, crossing = measure.phase_margin(frequency, broken)
    expected, at = measure.phase_margin(frequency, direct)
    assert margin == pytest.approx(expected, abs=0.05)
    assert crossing == pytest.approx(at, rel=1e-3)
    assert 60 < margin < 80
