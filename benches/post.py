"""Figures of the modulator's benches, printed as 'name = value' from the tables that the decks wrote."""

import os
import sys
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError, column, read_table

PERIOD = 1 / 2.048e6
CYCLES = 128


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


def ota1_dc():
    data = table("ota1_dc")
    time = column(data, "time")
    # The stimulus walks X1 down to -0.7 V in five cycles and up to +0.7 V in ten.
    ends = phase_two_ends(data, after=first_cycle(data))[4:15]
    if ends.size != 11:
        raise MeasureError(f"the run holds {ends.size} of the 11 phase 2 samples")
    output = measure.sample(time, column(data, "v(x1p)") - column(data, "v(x1n)"), ends)
    error = measure.sample(time, column(data, "v(xi1.sum_n)") - column(data, "v(xi1.sum_p)"), ends)
    gain, offset = measure.incremental_gain(output, error)
    common_in = measure.sample(time, (column(data, "v(xi1.sum_n)") + column(data, "v(xi1.sum_p)")) / 2, ends)
    common_out = measure.sample(time, (column(data, "v(x1p)") + column(data, "v(x1n)")) / 2, ends)
    return {"gain_db": 20 * np.log10(gain), "vos_mv": offset * 1e3, "swing_low_v": float(output.min()),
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
    output = column(data, "v(x1p)") - column(data, "v(x1n)")
    settle, overshoot = measure.settling(time, output, starts[0], ends[0], 1e-3)
    step = float(measure.sample(time, output, ends[0])[0] - measure.sample(time, output, starts[0])[0])

    # Gaps are taken once the supply is up, from the cycle before the integrators leave reset.
    running = time > first - PERIOD

    def phases(names):
        return [column(data, f"v({name})")[running] if not name.endswith("b") else vdd - column(data, f"v({name})")[running]
                for name in names]

    one = phases(["p1", "p1b", "p1e", "p1eb", "p1i", "p1ib"])
    two = phases(["p2", "p2b", "p2e", "p2eb", "p2nd", "p2ndb"])
    gap = min(measure.smallest_gap(time[running], one, two, vdd / 2, PERIOD),
              measure.smallest_gap(time[running], two, one, vdd / 2, PERIOD))
    return {"settle_ns": settle * 1e9, "overshoot_pct": overshoot, "step_v": step, "gap_ns": gap * 1e9}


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


BENCHES = {"modulator_dc": modulator_dc, "modulator_transfer": modulator_transfer, "ota1_dc": ota1_dc,
           "integrator1_settle": integrator1_settle, "integrator_start": integrator_start,
           "integrator1_loop": lambda: loop("integrator1_loop"), "integrator2_loop": lambda: loop("integrator2_loop")}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]]()
    except MeasureError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
