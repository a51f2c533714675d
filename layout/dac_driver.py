"""Draws the DAC driver with klayout.db and the kit's PCells (library SG13_dev).

    python3 layout/dac_driver.py

Writes build/gds/dac_driver.gds. Every coordinate is placed by hand, every wire is straight. The P2 AND D
path fills the left half and the P2 AND NOT D path is its mirror image in the right half, so both
outputs see the same devices and wiring. The D inverter sits on the axis between them.
"""
import klayout.db as db

from shapes import LAYERS, device, gate_head, label, rect, strap, tap_ring, trunk, via, via_stack, write

WIDTH = 32.0
AXIS = WIDTH / 2
RAIL = 2.0

# Rows: NMOS tops and PMOS bottoms line up, so every gate head faces the channel between the rows
NMOS_TOP = 8.7
PMOS_BOTTOM = 16.3
NMOS_RING = (0.5, 11.0)
PMOS_RING = (12.7, 24.3)
HEIGHT = PMOS_RING[1] + 1.0

# Channel lines in Metal2, each on its pin's height at the side edge
OUT_B_LINE, DECISION_LINE, PHASE_LINE = 10.2, 12.6, 15.0
OUT_PIN = 6.0

# Bands in Metal2 over the devices
OUT_BAND, STACK_BAND, PMOS_BAND = (5.9, 6.5), (4.0, 4.6), (16.7, 17.3)
PULL_BAND = (16.6, 17.0)


# HELPERS

def riser(top, x, heads=(), lines=()):
    # Metal3 from gate heads to the Metal2 lines at x
    levels = [head.center().y for head in heads] + list(lines)
    for y in levels[:len(heads)]:
        via(top, 1, 3, x, y)
    for y in lines:
        via(top, 2, 3, x, y)
    rect(top, "Metal3", x - 0.15, min(levels), x + 0.15, max(levels))


def to_rail(top, strip, y):
    rect(top, "Metal1", strip.left, min(y, strip.bottom), strip.right, max(y, strip.top))


def finger_head(top, dev, finger, up):
    # Gate head of one finger where the fingers of a device take different gates
    return gate_head(top, {"fingers": [finger], "active": dev["active"], "strips": dev["strips"]}, up)


def edge_pin(top, name, x1, x2, y):
    rect(top, "Metal3", x1, y - 1.0, x2, y + 1.0)
    label(top, "Metal3", name, x1, y - 1.0, x2, y + 1.0)


# ONE PATH

def draw_path(top, side, out_b, out):
    """A NAND2 of P2 and the decision with its output inverter. Coordinates are those of the left half,
    and the right half (side +1) is drawn through X as the mirror image about the axis. A mirrored
    device lists its strips and fingers from the right, so on both sides they run from the cell's edge
    towards the axis."""
    def X(x):
        return x if side < 0 else WIDTH - x

    def span(x1, x2):
        return sorted((X(x1), X(x2)))

    def put(kind, width, length, fingers, x, y):
        params = {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)}
        if side > 0:
            pcell = top.layout().create_cell(kind, "SG13_dev", params)
            x = WIDTH - x - pcell.dbbox_per_layer(top.layout().layer(*LAYERS["Activ"])).width()
        return device(top, kind, params["w"], params["l"], fingers, x, y, mirror=side > 0)

    # DEVICES
    # The stack holds both series NMOS in one active, P2 next to the output strip and the decision next
    # to VSS, with the stack node in the shared middle strip. Each riser rises from an NMOS finger
    # centre, and the PMOS above it are placed to share that x.
    out_n = put("nmosHV", 8, 0.45, 2, 5.0, NMOS_TOP - 4)
    stack = put("nmosHV", 12, 0.45, 2, 8.4, NMOS_TOP - 6)
    out_p = put("pmosHV", 4, 0.4, 1, 5.025, PMOS_BOTTOM)
    phase_p = put("pmosHV", 12, 0.4, 2, 8.425, PMOS_BOTTOM)
    hold_p = put("pmosHV", 2, 0.4, 1, 11.0, PMOS_BOTTOM)
    pull_p = put("pmosHV", 1, 0.4, 1, 12.7, PMOS_BOTTOM)

    # GATES
    out_heads = [gate_head(top, out_n, True), gate_head(top, out_p, False)]
    phase_heads = [finger_head(top, stack, stack["fingers"][0], True), gate_head(top, phase_p, False)]
    decision_n = finger_head(top, stack, stack["fingers"][1], True)
    hold_head, pull_head = gate_head(top, hold_p, False), gate_head(top, pull_p, False)
    rect(top, "Metal1", min(hold_head.left, pull_head.left), hold_head.bottom,
         max(hold_head.right, pull_head.right), hold_head.top)
    riser(top, out_n["fingers"][0].center().x, out_heads, [OUT_B_LINE])
    riser(top, stack["fingers"][0].center().x, phase_heads, [PHASE_LINE])
    riser(top, stack["fingers"][1].center().x, [decision_n], [DECISION_LINE])
    riser(top, hold_p["fingers"][0].center().x, [hold_head], [DECISION_LINE])

    # SUPPLIES
    for strip in (out_n["strips"][0], out_n["strips"][2], stack["strips"][2]):
        to_rail(top, strip, NMOS_RING[0] + 1.0)
    for strip in (out_p["strips"][1], phase_p["strips"][0], phase_p["strips"][2], hold_p["strips"][1],
                  pull_p["strips"][1]):
        to_rail(top, strip, PMOS_RING[1] - 1.0)

    # NAND OUTPUT
    strap(top, stack, OUT_BAND, [0], *span(7.35, 8.7))
    strap(top, phase_p, PMOS_BAND, [1], *span(7.35, 11.3))
    strap(top, hold_p, PMOS_BAND, [0], *span(7.35, 11.3))
    trunk(top, X(7.6), OUT_BAND[0], PMOS_BAND[1], [OUT_BAND, PMOS_BAND, (OUT_B_LINE - 0.2, OUT_B_LINE + 0.2)], 0.5)
    x1, x2 = span(0.5, 7.85)
    rect(top, "Metal2", x1, OUT_B_LINE - 0.2, x2, OUT_B_LINE + 0.2)
    via(top, 2, 3, X(1.0), OUT_B_LINE)
    edge_pin(top, out_b, *span(0, 2), OUT_B_LINE)

    # STACK NODE
    strap(top, stack, STACK_BAND, [1], *span(9.23, 13.1))
    strap(top, pull_p, PULL_BAND, [0])
    trunk(top, X(12.85), STACK_BAND[0], PULL_BAND[1], [STACK_BAND, PULL_BAND], 0.5)

    # OUTPUT
    strap(top, out_n, OUT_BAND, [1], *span(3.95, 6.13))
    strap(top, out_p, PMOS_BAND, [0], *span(3.95, 5.4))
    trunk(top, X(4.2), OUT_PIN - 1.0, PMOS_BAND[1], [OUT_BAND, PMOS_BAND], 0.5)
    x1, x2 = span(0, 4.45)
    rect(top, "Metal3", x1, OUT_PIN - 1.0, x2, OUT_PIN + 1.0)
    edge_pin(top, out, *span(0, 2), OUT_PIN)


# DAC DRIVER

def draw_dac_driver(layout):
    # Every device takes its size from cells/dac_driver.spice, where the reason for it stands; LVS holds
    # the two within 1 %.
    top = layout.create_cell("dac_driver")
    ring_x1, ring_x2 = 2.5, WIDTH - 2.5

    draw_path(top, -1, "P2DB", "P2D")
    draw_path(top, 1, "P2NDB", "P2ND")

    # D INVERTER
    n = device(top, "nmosHV", "1u", "0.45u", 1, AXIS - 0.5, NMOS_TOP - 1)
    p = device(top, "pmosHV", "2.5u", "0.4u", 1, AXIS - 0.475, PMOS_BOTTOM)
    riser(top, n["fingers"][0].center().x, [gate_head(top, n, True), gate_head(top, p, False)], [DECISION_LINE])
    to_rail(top, n["strips"][0], NMOS_RING[0] + 1.0)
    to_rail(top, p["strips"][0], PMOS_RING[1] - 1.0)
    inverse_band = (8.0, 8.4)
    strap(top, n, inverse_band, [1], AXIS + 0.3, AXIS + 1.35)
    strap(top, p, PMOS_BAND, [1], AXIS + 0.3, AXIS + 1.35)
    trunk(top, AXIS + 1.1, inverse_band[0], PMOS_BAND[1],
          [inverse_band, PMOS_BAND, (DECISION_LINE - 0.2, DECISION_LINE + 0.2)], 0.5)

    # CHANNEL LINES
    # D runs from its pin to the inverter's gate, and decision_b from the inverter's output to the
    # right path. P2 spans both paths.
    rect(top, "Metal2", 0.5, DECISION_LINE - 0.2, AXIS + 0.265, DECISION_LINE + 0.2)
    rect(top, "Metal2", AXIS + 0.85, DECISION_LINE - 0.2, WIDTH - 9.6, DECISION_LINE + 0.2)
    rect(top, "Metal2", 0.5, PHASE_LINE - 0.2, WIDTH - 8.7, PHASE_LINE + 0.2)
    for name, y in (("D", DECISION_LINE), ("P2", PHASE_LINE)):
        via(top, 2, 3, 1.0, y)
        edge_pin(top, name, 0, 2.0, y)

    # WELLS AND TAPS
    tap_ring(top, "ptap1", ring_x1, NMOS_RING[0], ring_x2, NMOS_RING[1])
    tap_ring(top, "ntap1", ring_x1, PMOS_RING[0], ring_x2, PMOS_RING[1])
    rect(top, "NWell", ring_x1 - 0.7, PMOS_RING[0] - 0.7, ring_x2 + 0.7, PMOS_RING[1] + 0.7)
    # One pSD over the row, because the devices' own pSD leave notches under pSD.b between them
    rect(top, "pSD", 4.825, PMOS_BOTTOM - 0.4, WIDTH - 4.825, PMOS_BOTTOM + 6.4)

    # RAILS
    rect(top, "Metal2", 0, 0, WIDTH, RAIL)
    via_stack(top, 1, 2, ring_x1, NMOS_RING[0], ring_x2, NMOS_RING[0] + 1.0)
    label(top, "Metal2", "VSS", 0, 0, WIDTH, RAIL)
    rect(top, "Metal2", 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    via_stack(top, 1, 2, ring_x1, PMOS_RING[1] - 1.0, ring_x2, PMOS_RING[1])
    label(top, "Metal2", "AVDD", 0, HEIGHT - RAIL, WIDTH, HEIGHT)

    # The oxide runs 0.3 um past the bottom of the ptap ring, because TGO.a wants 0.27 um beyond any active
    rect(top, "ThickGateOx", 0.5, NMOS_RING[0] - 0.3, WIDTH - 0.5, HEIGHT - 0.5)
    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    write(layout, [draw_dac_driver(layout)])


if __name__ == "__main__":
    main()
