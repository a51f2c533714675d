"""Measurements on ngspice waveform tables, shared by the benches' post scripts."""

import math
from fractions import Fraction
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from what the simulation wrote."""


# TABLES

def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: one array a name, complex where a name repeats."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path} has rows of unequal length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table, column = {}, 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name.lower()] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name.lower()] = data[:, column]
            column += 1
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the table has no column {name}; it has {', '.join(table)}") from None


# EDGES AND SAMPLES

def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1), interpolated linearly."""
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError(f"a sample at {at.max():.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(at, time, value)


def average(time, value, start, stop):
    """Mean of value over [start, stop], by the trapezoidal rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate((sample(time, value, start), value[inside], sample(time, value, stop)))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


# BIT STREAM

def counted_cycles(time, clock, reset, clock_level, cycles):
    """Start and end of each counted cycle: the integrators leave reset at the first rising clock edge after
    reset falls, and the first counted decision is made at the rising edge after that."""
    released = crossings(time, reset, clock_level, -1)
    if not released.size:
        raise MeasureError("reset is never released")
    rises = crossings(time, clock, clock_level, +1)
    rises = rises[rises > released[0]]
    if rises.size < cycles + 2:
        raise MeasureError(f"the run holds {max(rises.size - 2, 0)} counted cycles, not {cycles}")
    return rises[1:cycles + 1], rises[2:cycles + 2]


def bit_count(time, clock, reset, dout, clock_level, dout_high, cycles):
    """Ones in the counted window, each bit sampled at its cycle's falling clock edge.
    Returns (ones, window start, window end)."""
    starts, ends = counted_cycles(time, clock, reset, clock_level, cycles)
    at = first_falls(time, clock, clock_level, starts, ends)
    levels = sample(time, dout, at)
    if np.any((levels > 0.3 * dout_high) & (levels < 0.7 * dout_high)):
        bad = at[int(np.argmax((levels > 0.3 * dout_high) & (levels < 0.7 * dout_high)))]
        raise MeasureError(f"DOUT is between logic levels at {bad:.4g} s")
    return int(np.sum(levels > 0.5 * dout_high)), float(starts[0]), float(ends[-1])


def ideal_count(u, cycles=128, zero_decides=0):
    """Ones from the loop equations in exact arithmetic, started as the modulator leaves reset: the first
    cycle integrates with the decision held low, and the next decision is the first one counted.
    zero_decides is the bit taken where X2 is exactly zero."""
    u = Fraction(u).limit_denominator(10**6)
    x1 = x2 = Fraction(0)
    v = -1
    x1, x2 = x1 + Fraction(1, 4) * (u - v), x2 + x1 - Fraction(1, 2) * v
    ones = 0
    for _ in range(cycles):
        bit = zero_decides if x2 == 0 else int(x2 > 0)
        v = 1 if bit else -1
        ones += bit
        x1, x2 = x1 + Fraction(1, 4) * (u - v), x2 + x1 - Fraction(1, 2) * v
    return ones


# AMPLIFIER IN THE LOOP

def incremental_gain(output, error):
    """Smallest ratio of output step to input-error step over consecutive samples, and the input error
    extrapolated to zero output (a straight-line fit). Both are differential."""
    output, error = np.asarray(output, dtype=float), np.asarray(error, dtype=float)
    if output.size < 3 or output.size != error.size:
        raise MeasureError("the gain needs at least three paired samples")
    steps, moves = np.diff(output), np.diff(error)
    if np.any(moves == 0):
        raise MeasureError("the input error did not move on an output step")
    ratios = steps / moves
    if np.any(ratios <= 0):
        raise MeasureError("the input error moved with the output, not against the loop: the sign is wrong")
    slope, intercept = np.polyfit(output, error, 1)
    return float(ratios.min()), float(intercept)


def zero_output_error(output, error):
    """The input error on the straight line through two samples, at zero output, and the gain between
    them. Both are differential."""
    output, error = np.asarray(output, dtype=float), np.asarray(error, dtype=float)
    if output.size != 2 or error.size != 2:
        raise MeasureError("the offset needs exactly two paired samples")
    if error[1] == error[0] or (output[1] - output[0]) / (error[1] - error[0]) <= 0:
        raise MeasureError("the input error did not move against the output: the sign is wrong")
    slope = (error[1] - error[0]) / (output[1] - output[0])
    return float(error[0] - output[0] * slope), float(1 / slope)


def settling(time, value, start, stop, tolerance, held=None):
    """Time from start for value to stay within tolerance (a share of the step) of its value at stop,
    and the overshoot beyond that final value in percent of the step. The step is taken from the value
    at held (start if not given), a time before any edge of the phase can move it."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("the settling window holds too few points")
    t, v = time[inside], value[inside]
    final, initial = float(sample(time, value, stop)[0]), float(sample(time, value, start if held is None else held)[0])
    step = final - initial
    if step == 0:
        raise MeasureError("the output did not step")
    outside = np.nonzero(np.abs(v - final) > tolerance * abs(step))[0]
    if not outside.size:
        settled = 0.0
    else:
        last = outside[-1]
        if last + 1 >= t.size:
            raise MeasureError("the output had not settled by the end of the window")
        band = final + math.copysign(tolerance * abs(step), v[last] - final)
        settled = float(t[last] + (band - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])) - start
    beyond = np.max((v - final) * math.copysign(1.0, step))
    return settled, max(0.0, float(beyond) / abs(step) * 100)


def steady(time, value, start, stop, tolerance):
    """Fails where value moves by more than tolerance between start and stop: a source edge inside a
    measured window."""
    inside = (time > start) & (time < stop)
    window = np.concatenate((sample(time, value, start), value[inside], sample(time, value, stop)))
    if window.max() - window.min() > tolerance:
        moved = time[inside][np.argmax(np.abs(value[inside] - window[0]) > tolerance)] if np.any(inside) else start
        raise MeasureError(f"a source moves by {window.max() - window.min():.4g} V at {moved:.4g} s, inside the"
                           f" window from {start:.4g} to {stop:.4g} s")


# CLOCK PHASES

def smallest_gap(time, leaving, entering, level, period):
    """Smallest time from the fall of any phase in leaving to the rise of any phase in entering; a negative
    figure is an overlap. Each rise is paired with the nearest fall of each leaving phase; a leaving phase
    that is still high at the rise and does not fall within a quarter period counts as that much overlap,
    and one that stays low (a gated phase that is idle) is passed over."""
    gaps = []
    for rising in entering:
        for rise in crossings(time, rising, level, +1):
            for falling in leaving:
                falls = crossings(time, falling, level, -1)
                near = falls[np.abs(falls - rise) < period / 4]
                if near.size:
                    gaps.append(rise - near[np.argmin(np.abs(near - rise))])
                elif sample(time, falling, rise)[0] > level:
                    gaps.append(-period / 4)
    if not gaps:
        raise MeasureError("the phases never hand over")
    return float(min(gaps))


def phase_leads(time, early, mains, level, period):
    """Time from the nearest fall of an early phase to each fall of its main phases, positive where the early
    phase falls first. A main phase that stays low (a gated phase that is idle) gives no lead, and a main
    fall with no early fall within a quarter period fails."""
    early_falls = crossings(time, early, level, -1)
    leads = []
    for main in mains:
        for fall in crossings(time, main, level, -1):
            before = early_falls[(early_falls <= fall + period / 4) & (early_falls >= fall - period / 4)]
            if not before.size:
                raise MeasureError(f"a main phase falls at {fall:.4g} s with no early phase falling near it")
            leads.append(fall - before[np.argmin(np.abs(before - fall))])
    if not leads:
        raise MeasureError("no main phase falls")
    return np.array(leads)


def sustained_excursion(time, value, ceiling, hold, step):
    """Largest excursions of value above ceiling and below zero that last at least hold: the greatest levels
    beyond the rail that value stays past for a whole window of length hold. The waveform is taken as
    straight between its points and sampled every step. Returns (above, below), each at least zero."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    ceiling = np.broadcast_to(np.asarray(ceiling, dtype=float), value.shape)
    if time.size < 2 or time.size != value.size or np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform needs two or more points at rising times")
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(ceiling)):
        raise MeasureError("the waveform holds a value that is not finite")
    if not 0 < step < hold:
        raise MeasureError("the sampling step must be positive and shorter than the hold time")
    if time[-1] - time[0] < hold:
        raise MeasureError("the waveform is shorter than the hold time")
    grid = np.arange(time[0], time[-1], step)
    width = int(math.ceil(hold / step)) + 1
    found = []
    for beyond in (np.interp(grid, time, value) - np.interp(grid, time, ceiling), -np.interp(grid, time, value)):
        lasting = np.lib.stride_tricks.sliding_window_view(beyond, width).min(axis=1)
        found.append(max(0.0, float(lasting.max())))
    return tuple(found)


def kept_at_decision(time, value, strobe, outputs, level, before, least):
    """Share of value that is left when a latch decides: value where the first of the latch's outputs
    falls through level after each rise of strobe, over value a time before that rise. Strobes where
    value lies within least of zero are passed over. Returns one share a decision."""
    shares = []
    falls = np.sort(np.concatenate([crossings(time, output, level, -1) for output in outputs]))
    rises = crossings(time, strobe, level, +1)
    for rise in rises[rises - before > time[0]]:
        start = float(sample(time, value, rise - before)[0])
        if abs(start) < least:
            continue
        after = falls[falls > rise]
        if not after.size or after[0] - rise > (rises[1] - rises[0]) / 2:
            raise MeasureError(f"the latch does not decide after the strobe at {rise:.4g} s")
        shares.append(float(sample(time, value, after[0])[0]) / start)
    if not shares:
        raise MeasureError(f"no strobe finds the input beyond {least:g} of zero")
    return np.array(shares)


# LOOP GAIN

def tian_loop_gain(forward_voltage, return_voltage, driver_current, network_current):
    """Loop gain from a voltage injection (the voltages on the amplifier side and the network side of the
    break) and a current injection (the currents into the amplifier side and into the network):
    T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v_amplifier / v_network and Ti = i_amplifier / i_network."""
    tv = -np.asarray(forward_voltage) / np.asarray(return_voltage)
    ti = np.asarray(driver_current) / np.asarray(network_current)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of a loop gain that is positive at low frequency,
    and the crossing frequency."""
    magnitude, phase = np.abs(gain), np.unwrap(np.angle(gain))
    if abs(phase[0]) > math.pi / 4:
        raise MeasureError(f"the loop gain starts at {math.degrees(phase[0]):.0f} degrees: not negative feedback")
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise MeasureError("the loop gain never falls to one")
    k = below[0]
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = -y0 / (y1 - y0)
    crossing = math.exp(x0 + share * (x1 - x0))
    angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180 + math.degrees(angle), crossing


# COMPARATOR

def decisions(time, clock, output, level, after):
    """The clock's rising edges after a time and, for each, the output's state half a cycle later (1 above
    level) and the time from the edge to the output's first crossing of level before the next edge, nan
    where the output stays."""
    rises = crossings(time, clock, level, +1)
    rises = rises[rises > after]
    if not rises.size:
        raise MeasureError("the clock never rises in the window")
    ends = np.append(rises[1:], time[-1])
    states = (sample(time, output, (rises + ends) / 2) > level).astype(int)
    edges = np.sort(np.concatenate((crossings(time, output, level, +1), crossings(time, output, level, -1))))
    delays = np.full(rises.size, np.nan)
    for k, (rise, end) in enumerate(zip(rises, ends)):
        inside = edges[(edges > rise) & (edges < end)]
        if inside.size:
            delays[k] = inside[0] - rise
    return rises, states, delays


def trip_point(inputs, states):
    """The input at which the decisions change, midway between the highest input decided low and the
    lowest decided high, and the width of that bracket."""
    inputs, states = np.asarray(inputs, dtype=float), np.asarray(states)
    if inputs.size != states.size or not inputs.size:
        raise MeasureError("the trip point needs paired inputs and decisions")
    high, low = inputs[states == 1], inputs[states == 0]
    if not high.size or not low.size:
        raise MeasureError("every decision went one way: the trip point lies outside the inputs tried")
    if low.max() >= high.min():
        raise MeasureError(f"an input of {high.min():.6g} was decided high and one of {low.max():.6g} low:"
                           " the decisions do not follow the input")
    return float((low.max() + high.min()) / 2), float(high.min() - low.max())


# MISMATCH SAMPLES

def spread(values):
    """Count, mean, sigma (with n - 1, as signoff takes it), and the value furthest from zero with its key,
    of {sample number: value}."""
    if len(values) < 2:
        raise MeasureError(f"a spread needs two samples or more, not {len(values)}")
    numbers = sorted(values)
    array = np.array([values[number] for number in numbers], dtype=float)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"sample {numbers[int(np.argmin(np.isfinite(array)))]} has no finite value")
    worst = int(np.argmax(np.abs(array)))
    return {"samples": array.size, "mean": float(array.mean()), "sigma": float(array.std(ddof=1)),
            "worst": float(array[worst]), "worst_sample": numbers[worst], "least": float(array.min()),
            "greatest": float(array.max())}


# RESET AND OUTPUT LEVELS

def retimed_cycles(time, clock, release, clock_level, cycles):
    """Start and end of each counted cycle when the count begins at the decision that follows release,
    the fall of the retimed reset. That reset falls just after a rising clock edge, and the comparator
    decides at the same edge, so the first counted cycle starts at the last rising edge before the fall."""
    rises = crossings(time, clock, clock_level, +1)
    before = rises[rises <= release]
    if not before.size or release - before[-1] > (rises[1] - rises[0]) / 2:
        raise MeasureError(f"the retimed reset falls at {release:.4g} s, outside the first half of a clock cycle")
    rises = rises[rises >= before[-1]]
    if rises.size < cycles + 1:
        raise MeasureError(f"the run holds {max(rises.size - 1, 0)} counted cycles, not {cycles}")
    return rises[:cycles], rises[1:cycles + 1]


def first_falls(time, clock, clock_level, starts, ends):
    """The first falling clock edge inside each cycle from starts to ends."""
    falls = crossings(time, clock, clock_level, -1)
    at = []
    for start, end in zip(starts, ends):
        inside = falls[(falls > start) & (falls < end)]
        if not inside.size:
            raise MeasureError(f"the clock does not fall in the cycle from {start:.4g} s")
        at.append(inside[0])
    return at


def levels_at_falls(time, clock, dout, clock_level, starts, ends):
    """DOUT at the falling clock edge of each cycle, where the counter samples it."""
    return sample(time, dout, first_falls(time, clock, clock_level, starts, ends))


def longest_between(time, value, low, high, start, stop):
    """Longest stretch of time inside [start, stop] for which value lies strictly between low and high,
    with the value taken as straight between the points of the run."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate((sample(time, value, start), value[inside], sample(time, value, stop)))
    between = (v > low) & (v < high)
    longest = stretch = 0.0
    for k in range(t.size - 1):
        if v[k] == v[k + 1]:
            share = float(between[k])
        else:
            ends = sorted(((low - v[k]) / (v[k + 1] - v[k]), (high - v[k]) / (v[k + 1] - v[k])))
            share = max(0.0, min(1.0, ends[1]) - max(0.0, ends[0]))
        stretch = (stretch if between[k] else 0.0) + share * (t[k + 1] - t[k])
        longest = max(longest, stretch)
    return float(longest)
