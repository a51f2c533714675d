"""Figures of the modulator's benches, printed as 'name = value' from the tables that the decks wrote."""

import os
import re
import sys
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError, column, read_table

PERIOD = 1 / 2.048e6
CYCLES = 128
HELD_BEFORE = 5e-9     # X1 before a phase 2, inside the gap or the end of phase 1, where it holds


def table(name):
    return read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}.txt")


def supply_power(data, start, stop):
    """Average power drawn from AVDD and DVDD. ngspice gives a source's current into its positive node,
    so the current delivered to the circuit is the negative of it."""
    total = 0.0
    for rail in ("avdd", "dvdd"):
        volts, amps = column(data, f"v({rail})"), column(data, f"i(v{rail})")
        total += -measure.average(column(data, "time"), volts * amps, start, stop)
    return total


def counted(data):
    time, clock = column(data, "time"), column(data, "v(clk)")
    vdd, vddd = float(np.max(clock)), float(np.max(column(data, "v(dvdd)")))
    return measure.bit_count(time, clock, column(data, "v(rst)"), column(data, "v(dout)"), vdd / 2, vddd, CYCLES)


# BENCHES

def modulator_dc():
    data = table("modulator_dc")
    ones, start, stop = counted(data)
    return {"ones": ones, "power_mw": supply_power(data, start, stop) * 1e3}


def modulator_transfer():
    data = table("modulator_transfer")
    ones, start, stop = counted(data)
    # The sources ramp up with the supply, so their levels are read where the count begins.
    time = column(data, "time")
    test = float(measure.sample(time, column(data, "v(test_source)"), start)[0]) > float(np.max(column(data, "v(clk)"))) / 2
    level = float(measure.sample(time, column(data, "v(inp_source)") - column(data, "v(inn_source)"), start)[0])
    expected = measure.ideal_count(0 if test else round(level, 6), CYCLES)
    return {"ones": ones, "expected_ones": expected, "count_error": abs(ones - expected)}


def phase_two_ends(data, name="v(p2e)", after=0.0):
    """Sample times 1 ns before each early phase 2 falls, which opens the summing node, for the phases 2
    that begin after the given time."""
    time, early = column(data, "time"), column(data, name)
    rises = measure.crossings(time, early, 0.5 * float(np.max(early)), +1)
    rises = rises[rises > after]
    if not rises.size:
        raise MeasureError("no phase 2 begins in the window")
    falls = measure.crossings(time, early, 0.9 * float(np.max(early)), -1) - 1e-9
    return falls[falls > rises[0]]


def first_cycle(data):
    """The rising clock edge at which the integrators leave reset."""
    time, clock = column(data, "time"), column(data, "v(clk)")
    level = float(np.max(clock)) / 2
    released = measure.crossings(time, column(data, "v(rst)"), level, -1)
    if not released.size:
        raise MeasureError("reset is never released")
    rises = measure.crossings(time, clock, level, +1)
    rises = rises[rises > released[0]]
    if not rises.size:
        raise MeasureError("the clock never rises after reset")
    return float(rises[0])


def x1_and_error(data, ends):
    """X1, the error between OTA1's inputs and their common mode, sampled at each time of ends."""
    time, sum_p, sum_n = column(data, "time"), column(data, "v(xi1.sum_p)"), column(data, "v(xi1.sum_n)")
    output = measure.sample(time, column(data, "v(x1p)") - column(data, "v(x1n)"), ends)
    return output, measure.sample(time, sum_n - sum_p, ends), measure.sample(time, (sum_n + sum_p) / 2, ends)


def ota1_dc():
    data = table("ota1_dc")
    time = column(data, "time")
    # The stimulus walks X1 down to -0.72 V in five cycles and up to +0.72 V in ten.
    ends = phase_two_ends(data, after=first_cycle(data))[4:15]
    if ends.size != 11:
        raise MeasureError(f"the run holds {ends.size} of the 11 phase 2 samples")
    output, error, common_in = x1_and_error(data, ends)
    gain, offset = measure.incremental_gain(output, error)
    common_out = measure.sample(time, (column(data, "v(x1p)") + column(data, "v(x1n)")) / 2, ends)
    return {"gain_db": 20 * np.log10(gain), "vos_mv": offset * 1e3, "vos_magnitude_uv": abs(offset) * 1e6,
            "swing_low_v": float(output.min()),
            "swing_high_v": float(output.max()), "span_v": float(min(-output.min(), output.max())),
            "vcm_in_v": float(common_in.mean()), "vcm_out_v": float(common_out.mean())}


def integrator1_settle():
    data = table("integrator1_settle")
    time, vdd = column(data, "time"), float(np.max(column(data, "v(clk)")))
    first = first_cycle(data)
    starts = measure.crossings(time, column(data, "v(p2e)"), vdd / 2, +1)
    starts = starts[starts > first]
    ends = phase_two_ends(data, after=first)
    if not starts.size or not ends.size:
        raise MeasureError("no phase 2 follows the release of reset")
    if starts.size < 5 or ends.size < 5:
        raise MeasureError(f"the run holds {min(starts.size, ends.size)} of the 5 phases 2 after reset")
    for source in ("v(inp_source)", "v(inn_source)", "v(d_source)"):
        for k in (0, 4):
            measure.steady(time, column(data, source), starts[k], ends[k], 1e-3)
    # The step is taken from X1 held before the phase: the bottom plates may switch before the early
    # phase closes the summing node, and X1 moves from then on.
    held = starts - HELD_BEFORE
    output = column(data, "v(x1p)") - column(data, "v(x1n)")
    settle, overshoot = measure.settling(time, output, starts[0], ends[0], 1e-3, held[0])
    step = float(measure.sample(time, output, ends[0])[0] - measure.sample(time, output, held[0])[0])

    # The fifth phase 2 repeats the step from the edge of the swing, where the kick against the step
    # takes each output furthest from the common mode.
    edge_settle, edge_overshoot = measure.settling(time, output, starts[4], ends[4], 1e-3, held[4])
    window = (time >= starts[4]) & (time <= ends[4])
    sides = np.concatenate((column(data, "v(x1p)")[window], column(data, "v(x1n)")[window]))
    edge_step = float(measure.sample(time, output, ends[4])[0] - measure.sample(time, output, held[4])[0])
    edge_kick = float(output[window].min() if edge_step > 0 else output[window].max())

    # Gaps are taken once the supply is up, from the cycle before the integrators leave reset.
    running = time > first - PERIOD

    def phases(names):
        return [column(data, f"v({name})")[running] if not name.endswith("b") else vdd - column(data, f"v({name})")[running]
                for name in names]

    one = phases(["p1", "p1b", "p1e", "p1eb", "p1i", "p1ib"])
    two = phases(["p2", "p2b", "p2e", "p2eb", "p2nd", "p2ndb"])
    gap = min(measure.smallest_gap(time[running], one, two, vdd / 2, PERIOD),
              measure.smallest_gap(time[running], two, one, vdd / 2, PERIOD))
    return {"settle_ns": settle * 1e9, "overshoot_pct": overshoot, "step_v": step, "gap_ns": gap * 1e9,
            "edge_settle_ns": edge_settle * 1e9, "edge_overshoot_pct": edge_overshoot,
            "edge_start_v": float(measure.sample(time, output, held[4])[0]),
            "edge_kick_v": edge_kick, "edge_step_v": edge_step,
            "edge_side_low_v": float(sides.min()), "edge_side_high_v": float(sides.max())}


def loop(name):
    """Phase margins of both networks from the Tian runs of one bench."""
    voltages, currents = table(f"{name}_voltage"), table(f"{name}_current")
    frequency = np.real(column(voltages, "frequency"))
    figures = {}
    for phase in ("1", "2"):
        def differential(data, prefix):
            return column(data, f"{prefix}p{phase})") - column(data, f"{prefix}n{phase})")

        gain = measure.tian_loop_gain(differential(voltages, "v(x"), differential(voltages, "v(y"),
                                      differential(currents, "i(vd"), differential(currents, "i(vr"))
        margin, crossing = measure.phase_margin(frequency, gain)
        figures[f"pm_phase{phase}_deg"] = margin
        figures[f"crossing_phase{phase}_mhz"] = crossing / 1e6
        figures[f"dc_loop_gain_phase{phase}_db"] = 20 * np.log10(np.abs(gain[0]))
    figures["pm_deg"] = min(figures["pm_phase1_deg"], figures["pm_phase2_deg"])
    return figures


def integrator_start():
    data = table("integrator_start")
    time, vdd = column(data, "time"), float(column(data, "v(avdd)")[-1])
    ramp_end = float(time[np.nonzero(column(data, "v(avdd)") >= 0.999 * vdd)[0][0]])
    ends = phase_two_ends(data, "v(xdut.p2e)")
    ends = ends[ends <= ramp_end + 20e-6]
    if not ends.size or ends[-1] < ramp_end + 19e-6:
        raise MeasureError("the run ends before 20 us after the ramp")
    at = ends[-1]
    common = float(measure.sample(time, column(data, "v(vcm)"), at)[0])
    errors = [abs(float(measure.sample(time, (column(data, f"v({p})") + column(data, f"v({n})")) / 2, at)[0]) - common)
              for p, n in (("xdut.x1p", "xdut.x1n"), ("xdut.x2p", "xdut.x2n"))]
    return {"cm_error_mv": max(errors) * 1e3, "cm_error1_mv": errors[0] * 1e3, "cm_error2_mv": errors[1] * 1e3}


# CLOCK DRIVE

CELLS = Path(__file__).resolve().parents[1] / "cells"
RAIL_HOLD = 1e-9       # a gate's overshoot at an edge is shorter than this
RAIL_STEP = 0.02e-9
STROBE_BEFORE = 2e-9   # X2 is taken this long before P1 rises, ahead of any kick


def element_nets(words):
    """Nets of one element line: every word after the name that is not a parameter, less the model."""
    nets = [word.lower() for word in words[1:] if "=" not in word]
    return nets[:-1]


def subcircuit(lines, name):
    """Ports and element lines of one subcircuit, and the inner nets of each gate defined inside it."""
    inside, found, ports, nested, gates = False, [], None, None, {}
    for line in lines:
        words = line.split("$")[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and not inside and words[1].lower() == name.lower():
            inside, ports = True, [word.lower() for word in words[2:] if "=" not in word]
        elif head == ".subckt" and inside:
            nested = (words[1].lower(), {word.lower() for word in words[2:] if "=" not in word}, set())
        elif head == ".ends" and inside and nested:
            gates[nested[0]] = nested[2] - nested[1]
            nested = None
        elif head == ".ends" and inside:
            return ports, found, gates
        elif inside and nested and head[0] in "xmrc":
            nested[2].update(element_nets(words))
        elif inside and head[0] in "xmrc":
            found.append(words)
    raise MeasureError(f"{name} has no complete subcircuit")


def cell_nets(cell, instance, parent="modulator", folder=CELLS):
    """Names under which a bench of the parent (instance XDUT, its ports on nets of the same names) saves
    every net of one of its cells: the parent's nets for the cell's ports, the instance's own names for its
    inner nets. Supplies are left out. A gate defined inside the cell must have no inner net, because
    its extraction and its schematic would name that net differently."""
    def logical(path):
        return (path.read_text().replace("\n+", " ")).splitlines()

    ports, lines, gates = subcircuit(logical(folder / f"{cell}.spice"), cell)
    hidden = {gate: sorted(nets) for gate, nets in gates.items() if nets}
    if hidden:
        raise MeasureError(f"gates inside {cell} have inner nets that no bench can name: "
                           + "; ".join(f"{gate} ({', '.join(nets)})" for gate, nets in hidden.items()))
    parent_ports, top, _ = subcircuit(logical(folder / f"{parent}.spice"), parent)
    calls = [words for words in top if words[0].lower() == instance.lower()]
    if len(calls) != 1:
        raise MeasureError(f"{parent} has {len(calls)} instances named {instance}")
    outer = element_nets(calls[0])
    if len(outer) != len(ports):
        raise MeasureError(f"{instance} connects {len(outer)} nets to the {len(ports)} ports of {cell}")
    nets = {net for words in lines for net in element_nets(words)}
    outside = dict(zip(ports, outer))
    names = set()
    for net in nets:
        if net not in outside:
            names.add(f"xdut.{instance.lower()}.{net}")
        elif outside[net] in parent_ports:
            names.add(outside[net])
        else:
            names.add(f"xdut.{outside[net]}")
    return names - {"avdd", "vss", "dvdd"}


def clock_phases():
    data = {name.removeprefix("v(").removesuffix(")"): values for name, values in table("clock_phases").items()}
    time, vdd = column(data, "time"), column(data, "avdd")
    level = float(vdd[-1]) / 2
    ramp_end = float(time[np.nonzero(vdd >= 0.999 * float(vdd[-1]))[0][0]])

    # NODES BEYOND THE RAILS
    wanted = cell_nets("clock_generator", "XCK") | cell_nets("dac_driver", "XDAC")
    missing = sorted(name for name in wanted if name not in data)
    if missing:
        raise MeasureError(f"the run saved no {', '.join(missing)}")
    after = time >= ramp_end
    each = {name: measure.sustained_excursion(time[after], data[name][after], vdd[after], RAIL_HOLD, RAIL_STEP)
            for name in sorted(wanted)}
    with open(Path(os.environ.get("SIGNOFF_DIR", ".")) / "rail_excursions.csv", "w") as out:
        out.write("net,above_avdd_mv,below_vss_mv\n")
        out.writelines(f"{name},{above * 1e3:.2f},{below * 1e3:.2f}\n" for name, (above, below) in each.items())
    above = max(value[0] for value in each.values())
    below = max(value[1] for value in each.values())

    # EARLY-PHASE LEADS AND GAPS
    running = time > ramp_end

    def phases(names):
        return [data[f"xdut.{name}"][running] if not name.endswith("b") else vdd[running] - data[f"xdut.{name}"][running]
                for name in names]

    t = time[running]
    lead1 = measure.phase_leads(t, *phases(["p1e"]), phases(["p1", "p1b", "p1i", "p1ib", "p1t", "p1tb"]), level, PERIOD)
    lead2 = measure.phase_leads(t, *phases(["p2e"]), phases(["p2", "p2b", "p2d", "p2db", "p2nd", "p2ndb"]), level, PERIOD)
    one = phases(["p1", "p1b", "p1e", "p1eb", "p1i", "p1ib", "p1t", "p1tb"])
    two = phases(["p2", "p2b", "p2e", "p2eb", "p2d", "p2db", "p2nd", "p2ndb"])
    gap = min(measure.smallest_gap(t, one, two, level, PERIOD), measure.smallest_gap(t, two, one, level, PERIOD))

    # X2 AS THE COMPARATOR DECIDES
    # Integrator 2's CMFB capacitors meet its outputs at the same P1 edge that strobes the comparator.
    kept = measure.kept_at_decision(t, (data["xdut.x2p"] - data["xdut.x2n"])[running], data["xdut.p1"][running],
                                    [data["xdut.xq.outp"][running], data["xdut.xq.outn"][running]], level,
                                    STROBE_BEFORE, 0.05)
    return {"x2_kept_pct": kept.min() * 100, "rail_excursion_mv": max(above, below) * 1e3, "above_avdd_mv": above * 1e3, "below_vss_mv": below * 1e3,
            "lead1_min_ns": lead1.min() * 1e9, "lead1_max_ns": lead1.max() * 1e9,
            "lead2_min_ns": lead2.min() * 1e9, "lead2_max_ns": lead2.max() * 1e9,
            "lead_min_ns": min(lead1.min(), lead2.min()) * 1e9, "lead_max_ns": max(lead1.max(), lead2.max()) * 1e9,
            "gap_ns": gap * 1e9}


# SWEEPS

# The comparator's inputs are read this long before each phase 1 edge, because the latch kicks them
# back through its 100 Ohm sources during the edge.
KICKBACK = 2e-9


def released(data, name):
    """The first fall of a reset through half of AVDD once AVDD is up. A reset that rises with AVDD in
    the ramp can touch half of the final AVDD and dip back (at 3.6 V, 0.2 ns at 1.8 V), which is not
    its release, so falls before AVDD reaches 99 % of its final level do not count."""
    time, avdd = column(data, "time"), column(data, "v(avdd)")
    top = float(np.max(avdd))
    up = time[np.argmax(avdd >= 0.99 * top)]
    level = top / 2
    falls = measure.crossings(time, column(data, name), level, -1)
    falls = falls[falls > up]
    if not falls.size:
        raise MeasureError(f"{name} never falls once AVDD is up")
    return float(falls[0]), level


def ota1_offset():
    """The offset as ota1_dc takes it, from the samples at X1 = -0.14 and +0.14 V."""
    data = table("ota1_offset")
    ends = phase_two_ends(data, after=first_cycle(data))[:2]
    if ends.size != 2:
        raise MeasureError(f"the run holds {ends.size} of the 2 phase 2 samples")
    output, error, common_in = x1_and_error(data, ends)
    offset, gain = measure.zero_output_error(output, error)
    return {"vos_mv": offset * 1e3, "gain_db": 20 * np.log10(gain), "output_low_v": float(output[0]),
            "output_high_v": float(output[1]), "vcm_in_v": float(common_in.mean())}


def comparator_decide():
    """The plus and minus decisions after the first one that follows the release of RSTL, which moves
    neither D nor DB."""
    data = table("comparator_decide")
    time = column(data, "time")
    release, level = released(data, "v(rstl)")
    rises, states, delays = measure.decisions(time, column(data, "v(p1)"), column(data, "v(d)"), level, release)
    _, inverse, inverse_delays = measure.decisions(time, column(data, "v(p1)"), column(data, "v(db)"), level, release)
    inputs = measure.sample(time, column(data, "v(inp)") - column(data, "v(inn)"), rises - KICKBACK)
    figures, wrong = {}, 0
    for name, sign in (("pos", 1), ("neg", -1)):
        found = np.nonzero(np.sign(inputs[1:]) == sign)[0]
        if not found.size:
            raise MeasureError(f"no decision after the first has a {'positive' if sign > 0 else 'negative'} input")
        k = found[0] + 1
        wrong += int(states[k] != (sign > 0) or inverse[k] != (sign < 0))
        figures |= {f"input_{name}_mv": inputs[k] * 1e3, f"decision_{name}": states[k],
                    f"decision_{name}_db": inverse[k], f"delay_{name}_ns": delays[k] * 1e9,
                    f"delay_{name}_db_ns": inverse_delays[k] * 1e9}
    figures["wrong_decisions"] = wrong
    # A decision that does not move D has no delay, and np.max keeps its nan where max would drop it.
    each = [figures[f"delay_{name}{side}_ns"] for name in ("pos", "neg") for side in ("", "_db")]
    figures["delay_ns"] = float(np.max(each))
    return figures


def comparator_offset():
    """Trip points of the two binary searches. After the release of RSTL the decisions run in groups of
    four: +prime, the search after a high decision, -prime, the search after a low one. A trip point is
    the input at which D turns high."""
    data = table("comparator_offset")
    time = column(data, "time")
    release, level = released(data, "v(rstl)")
    rises, states, _ = measure.decisions(time, column(data, "v(p1)"), column(data, "v(d)"), level, release)
    inputs = measure.sample(time, column(data, "v(inp)") - column(data, "v(inn)"), rises - KICKBACK)
    place = np.arange(rises.size) % 4
    if rises.size < 8:
        raise MeasureError(f"the run holds {rises.size} decisions, too few for two searches")
    if np.any(states[place == 0] != 1) or np.any(states[place == 2] != 0):
        raise MeasureError("a prime decision went the wrong way")
    after_high, width_high = measure.trip_point(inputs[place == 1], states[place == 1])
    after_low, width_low = measure.trip_point(inputs[place == 3], states[place == 3])
    return {"offset_mv": (after_high + after_low) / 2 * 1e3, "hysteresis_mv": (after_low - after_high) * 1e3,
            "trip_after_high_mv": after_high * 1e3, "trip_after_low_mv": after_low * 1e3,
            "resolution_uv": max(width_high, width_low) * 1e6}


def reset_sweep():
    """The modulator_dc run counted from the decision after the fall of the retimed reset inside the IP,
    wherever RST falls against the clock, with DOUT's longest stay between 10 and 90 % of DVDD and the
    bits sampled between those levels."""
    data = table("modulator_dc")
    time, clock, dout = column(data, "time"), column(data, "v(clk)"), column(data, "v(dout)")
    level, vddd = float(np.max(clock)) / 2, float(np.max(column(data, "v(dvdd)")))
    release, _ = released(data, "v(xdut.rstl)")
    starts, ends = measure.retimed_cycles(time, clock, release, level, CYCLES)
    bits = measure.levels_at_falls(time, clock, dout, level, starts, ends)
    reset = measure.crossings(time, column(data, "v(rst)"), level, -1)
    if not reset.size:
        raise MeasureError("reset is never released")
    rises = measure.crossings(time, clock, level, +1)
    before = rises[rises <= reset[0]]
    if not before.size:
        raise MeasureError("reset is released before the clock first rises")
    return {"ones": int(np.sum(bits > 0.5 * vddd)),
            "rst_after_clk_ns": (reset[0] - before[-1]) * 1e9,
            "edges_to_count": int(np.count_nonzero((rises > reset[0]) & (rises <= starts[0] + 1e-12))),
            "dout_between_ns": measure.longest_between(time, dout, 0.1 * vddd, 0.9 * vddd, reset[0], ends[-1]) * 1e9,
            "dout_undecided": int(np.count_nonzero((bits > 0.1 * vddd) & (bits < 0.9 * vddd)))}


def samples(folder, figure):
    """The spread of one figure over the mismatch samples that signoff sim left in a bench's folder, from
    each sample's post log. A sample without the figure fails the whole spread."""
    runs = sorted(Path(folder).glob("*_sample_*"))
    if not runs:
        raise MeasureError(f"{folder} holds no mismatch samples")
    values = {}
    for run in runs:
        log = run / "post.log"
        found = re.findall(rf"(?m)^{re.escape(figure)} = (\S+)$", log.read_text()) if log.is_file() else []
        if len(found) != 1:
            raise MeasureError(f"{log} does not give {figure} once")
        values[int(run.name.rsplit("_", 1)[1])] = float(found[0])
    return measure.spread(values)

BENCHES = {"modulator_dc": modulator_dc, "modulator_transfer": modulator_transfer, "ota1_dc": ota1_dc,
           "integrator1_settle": integrator1_settle, "integrator_start": integrator_start,
           "integrator1_loop": lambda: loop("integrator1_loop"), "integrator2_loop": lambda: loop("integrator2_loop"),
           "ota1_offset": ota1_offset, "comparator_decide": comparator_decide, "comparator_offset": comparator_offset,
           "reset_sweep": reset_sweep, "clock_phases": clock_phases}


def main(argv):
    if len(argv) == 4 and argv[1] == "samples":
        job = lambda: samples(argv[2], argv[3])  # noqa: E731
    elif len(argv) == 2 and argv[1] in BENCHES:
        job = BENCHES[argv[1]]
    else:
        print(f"usage: post.py {'|'.join(BENCHES)}, or post.py samples FOLDER FIGURE", file=sys.stderr)
        return 2
    try:
        figures = job()
    except MeasureError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
