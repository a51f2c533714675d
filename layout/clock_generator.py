"""Draws the clock generator with klayout.db and the kit's PCells (library SG13_dev).

    python3 layout/clock_generator.py

Writes build/gds/clock_generator.gds. Every coordinate is placed by hand, every wire is straight. The
cell is four sections side by side: the TEST gating with the clock inverters and the reset master,
phase 1, phase 2, and the other reset latches. Both phase sections are drawn by one function from one
slot table, so their devices, resistors, capacitors and wires sit at the same places.
"""
import klayout.db as db

from shapes import gate_contact, label, place, rect, strip_via, tap_column, top_via, via, write

RAIL = 2.0
HEIGHT = 86.0
TRACK_PITCH = 0.8
SLOT_BOTTOM = 8.0            # first slot of a phase section, above its passive lines
PASSIVE_WIDTH = 19.0
N_COLUMN, P_COLUMN = 4.5, 11.0
NMOS_L, PMOS_L = 0.45, 0.4

# Metal4 lines between the sections and out to the pins: (net, y, edge). Phase 1 leaves on the left
# edge and phase 2 on the right, so the lines of each cross one neighbouring section. A left pin and a
# right pin share a height where their lines do not meet.
BUSES = [
    ("CLK", 10.0, "left"), ("P1", 13.0, "left"), ("P1B", 16.0, "left"), ("P2", 19.0, "right"),
    ("RST", 22.0, "left"), ("TEST", 25.0, "left"), ("P1E", 28.0, "left"), ("P2E", 28.0, "right"),
    ("P1EB", 31.0, "left"), ("P2EB", 31.0, "right"), ("P1I", 34.0, "left"), ("P2B", 34.0, "right"),
    ("P1IB", 37.0, "left"), ("RSTI", 37.0, "right"), ("P1T", 40.0, "left"), ("RSTIB", 40.0, "right"),
    ("P1TB", 43.0, "left"), ("RSTL", 43.0, "right"),
    ("clock_b", 11.5, None), ("lead1", 14.5, None), ("reset_clock_b", 17.5, None), ("reset_master_b", 20.5, None),
]


# SLOT TABLES
# A slot holds one NMOS and the PMOS above it. A device is (width, gate, first strip, second strip)
# with an optional length last; a strip on VSS or AVDD runs out in Metal1 to its tap column. A device
# wider than its column is drawn as parallel slices in consecutive slots.

def inverter(a, y, wn, wp):
    return [((wn, a, y, "VSS"), (wp, a, y, "AVDD"))]


def sliced(n, p):
    # Pair the slices of an NMOS and a PMOS slot by slot
    count = max(len(n), len(p))
    return [(n[i] if i < len(n) else None, p[i] if i < len(p) else None) for i in range(count)]


def slices(width, column, gate, first, second):
    count = -(-width // column)
    return [(round(width / count, 3), gate, first, second)] * int(count)


def nor2(a, b, y, stack, wn, wp):
    # Input a on the PMOS at AVDD and on the NMOS that holds the stack node, input b on the PMOS at the output
    n = [(wn, a, y, "VSS"), (wn, b, y, "VSS"), (1, a, stack, "VSS")]
    p = slices(wp, P_COLUMN, a, stack, "AVDD") + slices(wp, P_COLUMN, b, y, stack)
    return sliced(n, p)


def gate_pass(a, y, n_gate, p_gate):
    # Transmission gate from a to y
    return [((1, n_gate, a, y), (2, p_gate, a, y))]


def phase_slots(k, clock, other):
    # cells/clock_generator.spice, phase k; clock and other are the set gate's inputs
    early_b, slow, late_b = f"early{k}_b", f"early{k}_slow", f"early{k}_late_b"
    gap, lead, top = f"gap{k}", f"lead{k}", f"lead{k}_top"
    main, inverse, early, early_inverse = f"P{k}", f"P{k}B", f"P{k}E", f"P{k}EB"
    return (nor2(clock, other, f"set{k}", f"set{k}_stack", 1, 8)
            + [((1, clock, gap, "VSS"), None)]
            + inverter(gap, early_b, 1, 2.5)
            + [((0.35, early_b, slow, "VSS", 2.5), (2.5, early_b, slow, "AVDD"))]
            + inverter(slow, late_b, 4, 10)
            + inverter(late_b, early, 2, 5)
            + inverter(early, early_inverse, 3, 7.5)
            + [((1, gap, top, "VSS"), (4, gap, top, "AVDD")),
               ((4, gap, lead, "VSS"), (4, main, lead, top))]
            + sliced([(4, lead, main, "VSS")], slices(40, P_COLUMN, lead, main, "AVDD"))
            + sliced(slices(9, N_COLUMN, main, inverse, "VSS"), slices(22, P_COLUMN, main, inverse, "AVDD")))


TEST_AND_MASTER_SLOTS = (
    # TEST gating
    inverter("TEST", "test_b", 1, 2.5)
    + nor2("TEST", "lead1", "P1I", "p1i_stack", 1, 16)
    + inverter("P1I", "P1IB", 1.5, 4)
    + nor2("test_b", "lead1", "P1T", "p1t_stack", 1, 16)
    + inverter("P1T", "P1TB", 1.5, 4)
    # clock inverters
    + inverter("CLK", "clock_b", 1, 2.5)
    + inverter("CLK", "reset_clock_b", 1, 2.5)
    # reset master
    + gate_pass("RST", "reset_master", "reset_clock_b", "CLK")
    + inverter("reset_master", "reset_master_b", 1, 2.5)
    + inverter("reset_master_b", "reset_master_hold", 1, 2.5)
    + gate_pass("reset_master_hold", "reset_master", "CLK", "reset_clock_b")
)

RESET_LATCH_SLOTS = (
    # reset slave
    gate_pass("reset_master_b", "reset_slave", "CLK", "reset_clock_b")
    + inverter("reset_slave", "RSTI", 1.5, 4)
    + inverter("RSTI", "reset_slave_hold", 1, 2.5)
    + gate_pass("reset_slave_hold", "reset_slave", "reset_clock_b", "CLK")
    + inverter("RSTI", "RSTIB", 1.5, 4)
    # early latch
    + gate_pass("RSTI", "reset_early", "P1", "P1B")
    + inverter("reset_early", "reset_early_b", 1, 2.5)
    + inverter("reset_early_b", "reset_early_hold", 1, 2.5)
    + gate_pass("reset_early_hold", "reset_early", "P1B", "P1")
    # late master
    + gate_pass("reset_early_b", "late_master", "P2", "P2B")
    + inverter("late_master", "late_master_b", 1, 2.5)
    + inverter("late_master_b", "late_master_hold", 1, 2.5)
    + gate_pass("late_master_hold", "late_master", "P2B", "P2")
    # late slave
    + gate_pass("late_master_b", "reset_late", "P2B", "P2")
    + inverter("reset_late", "reset_late_b", 1, 2.5)
    + inverter("reset_late_b", "reset_late_hold", 1, 2.5)
    + gate_pass("reset_late_hold", "reset_late", "P2", "P2B")
    # RSTL
    + nor2("reset_early", "reset_late", "reset_any_b", "reset_stack", 1, 2.5)
    + inverter("reset_any_b", "RSTL", 1, 2.5)
)


# SECTION

class Section:
    """One band of Metal3 tracks, one per net, left of an NMOS column, its ptap column and a PMOS column
    between two ntap columns. Every terminal leaves its device on a Metal2 line to its net's track, the
    NMOS gate below the device and the PMOS gate above it, so the six lines of a slot never meet."""

    def __init__(self, top, x0, nets, slot_bottom):
        self.top = top
        self.x = {net: x0 + 0.5 + TRACK_PITCH * index for index, net in enumerate(nets)}
        self.ys = {net: [] for net in nets}
        self.n_x = x0 + 0.5 + TRACK_PITCH * len(nets) + 1.2
        self.ptap_x = self.n_x + N_COLUMN + 1.0
        self.p_x = self.ptap_x + 5.0
        self.ntap_x = self.p_x + P_COLUMN + 1.0
        self.right = self.ntap_x + 2.5
        self.y = slot_bottom

    def line(self, net, y, x_end):
        # Metal2 from a terminal to its net's track
        x = self.x[net]
        rect(self.top, "Metal2", x - 0.145, y - 0.1, x_end, y + 0.1)
        rect(self.top, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.ys[net].append(y)

    def device(self, kind, spec, x, y, tap_x):
        width, gate, first, second = spec[:4]
        length = spec[4] if len(spec) > 4 else (NMOS_L if kind == "nmosHV" else PMOS_L)
        place(self.top, kind, {"w": f"{width}u", "l": f"{length}u", "ng": "1"}, x + width, y, rotation=1)
        gate_y = y - 0.45 if kind == "nmosHV" else y + 0.34 + length + 0.72
        gate_contact(self.top, x, y + 0.34 + length / 2, length, gate_y)
        self.line(gate, gate_y, x - 0.275)
        for net, strip_y in ((first, y + 0.15), (second, y + 0.53 + length)):
            if net in ("VSS", "AVDD"):
                rect(self.top, "Metal1", x + width - 0.2, strip_y - 0.1, tap_x + 0.9, strip_y + 0.1)
            else:
                strip_via(self.top, x + width / 2, strip_y)
                if width < 1:
                    # M1.d: a narrow strip with its via pad is under the least Metal1 area
                    rect(self.top, "Metal1", x + width / 2 - 0.2, strip_y - 0.13, x + width / 2 + 0.2, strip_y + 0.13)
                self.line(net, strip_y, x + width / 2 + 0.145)
        return length

    def slots(self, table):
        for n_spec, p_spec in table:
            y = self.y
            length = self.device("nmosHV", n_spec, self.n_x, y, self.ptap_x) if n_spec else NMOS_L
            p_y = y + length + 0.85
            if p_spec:
                self.device("pmosHV", p_spec, self.p_x, p_y, self.ntap_x)
            self.y = p_y + 2.4
        return self

    def finish(self, buses):
        # Tracks, bus vias, wells and taps
        first, last = SLOT_BOTTOM - 6.0, self.y
        for net, ys in self.ys.items():
            if net in buses:
                ys.append(buses[net])
                via(self.top, 3, 4, self.x[net], buses[net])
            x = self.x[net]
            rect(self.top, "Metal3", x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)
        tap_column(self.top, "ptap1", self.ptap_x, first + 1.0, last, RAIL / 2)
        for x in (self.p_x - 2.2, self.ntap_x):
            tap_column(self.top, "ntap1", x, first + 1.0, last, HEIGHT - RAIL / 2)
        rect(self.top, "NWell", self.p_x - 2.9, first, self.ntap_x + 1.7, last + 1.0)


# PHASE SECTION

def draw_phase(top, x0, k, clock, other, lead_length, buses):
    """Phase k with its resistors and capacitors in a passive column left of the band. Each passive
    terminal drops on a Metal3 riser to a Metal2 line under the slots, which runs to its net's track."""
    gap, lead, lead_top, set_net = f"gap{k}", f"lead{k}", f"lead{k}_top", f"set{k}"
    table = phase_slots(k, clock, other)
    section = Section(top, x0 + PASSIVE_WIDTH, [lead, lead_top, gap, set_net] + nets_of(table), SLOT_BOTTOM)
    section.slots(table)

    # RESISTORS
    # Straight bars under the capacitors, each end on its own riser: the lower head drops straight
    # down, the upper head steps 1 um right in Metal2 first.
    risers = []
    for index, (length, low_net, high_net) in enumerate(((48.0, set_net, gap), (lead_length, lead_top, lead))):
        x = x0 + 2.0 + 2.0 * index
        place(top, "rppd", {"w": "0.5u", "l": f"{length}u", "b": "0"}, x, SLOT_BOTTOM)
        centre, low, high = x + 0.25, SLOT_BOTTOM - 0.28, SLOT_BOTTOM + length + 0.28
        via(top, 1, 3, centre, low)
        risers.append((low_net, centre, low))
        via(top, 1, 2, centre, high)
        rect(top, "Metal2", centre - 0.19, high - 0.19, centre + 1.19, high + 0.19)
        via(top, 2, 3, centre + 1.0, high)
        risers.append((high_net, centre + 1.0, high))

    # CAPACITORS
    # Bottom plates on VSS in one Metal5 plate strapped to the rail. Each top plate leaves to the right
    # on a TopMetal1 tab, the upper one 2.2 um further, so that the two risers never meet. The tabs sit
    # between the Metal4 lines that cross the column.
    unit, gap_via = 12.9, 1.51
    cap_x = x0 + 0.8
    cap_ys = (SLOT_BOTTOM + 20.0, SLOT_BOTTOM + 36.0)
    for index, (y, tab, net) in enumerate(zip(cap_ys, (1.5, 3.5), (gap, lead))):
        place(top, "cmim", {"w": "12.9u", "l": "12.9u"}, cap_x, y)
        x = cap_x + unit + gap_via + 2.2 * index
        rect(top, "TopMetal1", cap_x + unit - 0.5, y + tab - 0.82, x, y + tab + 0.82)
        top_via(top, x, y + tab)
        via(top, 3, 5, x, y + tab)
        risers.append((net, x, y + tab))
    rect(top, "Metal5", cap_x - 0.6, cap_ys[0] - 0.6, cap_x + unit + 0.6, cap_ys[1] + unit + 0.6)
    strap_x = cap_x + 6.0
    rect(top, "Metal5", strap_x - 0.5, RAIL / 2 - 0.5, strap_x + 0.5, cap_ys[0])
    via(top, 2, 5, strap_x, RAIL / 2)

    # PASSIVE LINES
    levels = {set_net: 3.2, gap: 4.0, lead_top: 4.8, lead: 5.6}
    for net, x, y in risers:
        level = levels[net]
        rect(top, "Metal3", x - 0.15, level - 0.2, x + 0.15, y + 0.2)
        via(top, 2, 3, x, level)
        rect(top, "Metal2", x - 0.19, level - 0.1, section.x[net] + 0.145, level + 0.1)
        rect(top, "Via2", section.x[net] - 0.095, level - 0.095, section.x[net] + 0.095, level + 0.095)
        section.ys[net].append(level)
    section.finish(buses)
    return section


def nets_of(table):
    found = []
    for pair in table:
        for spec in pair:
            for net in spec[1:4] if spec else ():
                if net not in ("VSS", "AVDD") and net not in found:
                    found.append(net)
    return found


# CLOCK GENERATOR

def draw_clock_generator(layout):
    # Every device takes its size from cells/clock_generator.spice, where the reason for it stands; LVS
    # holds the two within 1 %. A device wider than its column is split into equal parallel slices.
    top = layout.create_cell("clock_generator")
    buses = {net: y for net, y, _ in BUSES}
    # lead1 takes the last track of the first section, nearest phase 1, because its wire adds to the lead RC
    first = [net for net in nets_of(TEST_AND_MASTER_SLOTS) if net != "lead1"] + ["lead1"]
    sections = [Section(top, 3.0, first, 4.0).slots(TEST_AND_MASTER_SLOTS)]
    sections.append(draw_phase(top, sections[-1].right + 1.0, 1, "clock_b", "P2", 16.5, buses))
    sections.append(draw_phase(top, sections[-1].right + 1.0, 2, "CLK", "P1", 18.5, buses))
    sections.append(Section(top, sections[-1].right + 1.0, nets_of(RESET_LATCH_SLOTS), 4.0).slots(RESET_LATCH_SLOTS))
    for index in (0, 3):
        sections[index].finish(buses)
    width = round(sections[-1].right + 3.0)

    # BUSES AND PINS
    for net, y, edge in BUSES:
        xs = [section.x[net] for section in sections if net in section.x]
        if edge:
            pin_x = 1.0 if edge == "left" else width - 1.0
            xs.append(pin_x)
            via(top, 3, 4, pin_x, y)
            rect(top, "Metal3", pin_x - 1.0, y - 1.0, pin_x + 1.0, y + 1.0)
            label(top, "Metal3", net, pin_x - 1.0, y - 1.0, pin_x + 1.0, y + 1.0)
        rect(top, "Metal4", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)

    # RAILS
    for net, y in (("VSS", 0.0), ("AVDD", HEIGHT - RAIL)):
        rect(top, "Metal2", 0, y, width, y + RAIL)
        label(top, "Metal2", net, 0, y, width, y + RAIL)
    rect(top, "ThickGateOx", 0.5, 0.5, width - 0.5, HEIGHT - 0.5)
    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    write(layout, [draw_clock_generator(layout)])


if __name__ == "__main__":
    main()
