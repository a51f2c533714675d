"""Draws the bias block with klayout.db and the kit's PCells (library SG13_dev).

    python3 layout/bias.py

Writes build/gds/bias.gds. Every coordinate is placed by hand, every wire is straight.
"""
import math

import klayout.db as db

from shapes import (LAYERS, TAP, bands, device, gate_head, label, place, rect, snap, strap, tap_ring, top_via, trunk,
                    via, via_stack, write)

WIDTH = 54.0
RAIL = 2.0


# HELPERS

def edge_pin(top, name, x, y):
    # Metal4 from a trunk to a Metal3 pin at the right edge, over the trunks between
    via(top, 3, 4, x, y)
    rect(top, "Metal4", x - 0.3, y - 0.3, WIDTH, y + 0.3)
    via(top, 3, 4, WIDTH - 1.0, y)
    rect(top, "Metal3", WIDTH - 2.0, y - 1.0, WIDTH, y + 1.0)
    label(top, "Metal3", name, WIDTH - 2.0, y - 1.0, WIDTH, y + 1.0)


def joined_head(top, first, last, right=None):
    # Metal1 across the gate heads of neighbouring segments, out to `right` where a via lands
    x2 = max(last.right, right or last.right)
    rect(top, "Metal1", first.left, first.bottom, x2, first.top)
    return db.DBox(first.left, first.bottom, x2, first.top)


def diode(top, dev, head):
    # Drain strip run out to its own gate head
    strip = dev["strips"][1]
    rect(top, "Metal1", strip.left, min(head.bottom, strip.top), strip.right, max(head.top, strip.bottom))


def to_rail(top, dev, strips, y):
    # Source strips run out to a tap ring side at y
    for index in strips:
        strip = dev["strips"][index]
        rect(top, "Metal1", strip.left, min(y, strip.bottom), strip.right, max(y, strip.top))


# BIAS

def draw_bias(layout):
    # Every device takes its size from cells/bias.spice, where the reason for it stands; LVS holds the
    # two within 1 %. A dummy segment has the size of the segments beside it.
    top = layout.create_cell("bias")
    ring_x1, ring_x2 = 1.5, WIDTH - 1.5
    nmos_ring_y1 = 1.0

    # RESISTOR FIELD
    # Every resistor is four straight segments in series, the ends of a resistor on top. A bridge
    # joins each odd segment to the next at the bottom and each even one at the top, so every unit
    # is drawn alike. The end segments are dummies on VSS.
    pitch, field_x, field_top = 1.4, 3.5, 61.2
    long_segment, short_segment = 57.5, 52.75          # 230 um and 211 um over four
    lengths = [long_segment] * 33 + [short_segment]
    lengths[29:33] = [short_segment] * 4               # XRPC
    heads = []
    for index, length in enumerate(lengths):
        x, y = field_x + index * pitch, field_top - length
        place(top, "rppd", {"w": "0.5u", "l": f"{length}u", "b": "0"}, x, y)
        heads.append((db.DBox(x + 0.02, y - 0.43, x + 0.48, y - 0.13),
                      db.DBox(x + 0.02, field_top + 0.13, x + 0.48, field_top + 0.43)))
    for index in range(1, 32):
        end = 0 if index % 2 else 1
        left, right = heads[index][end], heads[index + 1][end]
        rect(top, "Metal1", left.left, left.bottom, right.right, left.top)
    nodes = {name: field_x + index * pitch + 0.95 for name, index in (("VSS", 4), ("VCMI", 12), ("AVDD", 28))}
    nodes["NCS"] = heads[1][1].center().x
    nodes["PCS"] = heads[32][1].center().x

    # The loop benches set node voltages on the divider taps by name, so each tap carries its
    # schematic name as a text, which Magic keeps as the net name without making it a port.
    for name, index in (("CM5", 8), ("CM3", 16), ("CM2", 20), ("CM1", 24)):
        x = field_x + index * pitch + 0.95
        place_text = db.DTrans(db.DVector(snap(x), snap(heads[index][1].center().y)))
        top.shapes(layout.layer(LAYERS["Metal1"][0], 25)).insert(db.DText(name, place_text))

    rung_y = field_top + 2.8
    for index in (0, 33):
        bottom, upper = heads[index]
        rect(top, "Metal1", bottom.left, nmos_ring_y1 + TAP, bottom.right, bottom.top)
        rect(top, "Metal1", upper.left, upper.bottom, upper.right, rung_y)
    rect(top, "Metal1", nodes["VSS"] - 0.4, field_top + 0.13, nodes["VSS"] + 0.4, rung_y)

    pad_y = field_top + 1.2
    for name in ("NCS", "AVDD", "PCS"):
        x = nodes[name]
        rect(top, "Metal1", x - 0.19, field_top + 0.13, x + 0.19, pad_y)
        via(top, 1, 3, x, pad_y)
    vcmi_y = field_top + 2.15
    x = nodes["VCMI"]
    rect(top, "Metal1", x - 0.19, field_top + 0.13, x + 0.19, vcmi_y)
    via(top, 1, 2, x, vcmi_y)
    rect(top, "Metal2", x - 0.19, vcmi_y - 0.25, WIDTH - 0.8, vcmi_y + 0.25)
    via(top, 2, 3, WIDTH - 1.0, vcmi_y)

    # VCMI CAPACITORS
    # Four units in a square over the field. The VSS bottom plates shield the resistors below, and
    # drop to the VSS rail in one Metal5 strap.
    unit, cap_pitch, gap_via = 12.9, 15.0, 1.51
    cap_x, cap_y = 21.0, 32.0
    for column in range(2):
        for row in range(2):
            place(top, "cmim", {"w": "12.9u", "l": "12.9u"}, cap_x + column * cap_pitch, cap_y + row * cap_pitch)
    cap_x2, cap_y2 = cap_x + cap_pitch + unit, cap_y + cap_pitch + unit
    rect(top, "Metal5", cap_x - 0.6, cap_y - 0.6, cap_x2 + 0.6, cap_y2 + 0.6)
    rect(top, "TopMetal1", cap_x + 0.15, cap_y + 0.15, cap_x2 - 0.15, cap_y2 - 0.15)
    x, y = cap_x2 + gap_via, cap_y2 - 3.0
    rect(top, "TopMetal1", cap_x2 - 0.5, y - 0.82, x, y + 0.82)
    top_via(top, x, y)
    via(top, 3, 5, x, y)
    rect(top, "Metal3", x - 0.19, y - 0.3, WIDTH, y + 0.3)
    rect(top, "Metal3", WIDTH - 2.0, y - 0.3, WIDTH, vcmi_y + 1.0)
    label(top, "Metal3", "VCMI", WIDTH - 2.0, vcmi_y - 1.0, WIDTH, vcmi_y + 1.0)
    strap_x = cap_x + 2.0
    rect(top, "Metal5", strap_x - 0.5, RAIL / 2 - 0.5, strap_x + 0.5, cap_y)
    via(top, 2, 5, strap_x, RAIL / 2)

    # IREF MIRROR ROW
    # D XREF1 XMIRP XMIRC XREF2 D, then XSINKR at the same size. Sources drop to the rung.
    mirror_y = rung_y + TAP + 1.2
    roles = ["D", "XREF1", "XMIRP", "XMIRC", "XREF2", "D", "XSINKR"]
    row = {role if role != "D" else f"D{index}": device(top, "nmosHV", "3u", "5u", 1, field_x + index * 6.68, mirror_y)
           for index, role in enumerate(roles)}
    mirror_heads = {name: gate_head(top, dev, True, tie=name.startswith("D")) for name, dev in row.items()}
    for name, dev in row.items():
        to_rail(top, dev, [0, 1] if name.startswith("D") else [0], rung_y + TAP)
    iref = joined_head(top, mirror_heads["XREF1"], mirror_heads["XREF2"], row["XREF2"]["strips"][1].right)
    for name in ("XREF1", "XREF2"):
        diode(top, row[name], iref)
    mirror_tracks = bands(row["XMIRP"], 3)
    vbn_head = mirror_heads["XSINKR"]

    # NMOS CASCODE DIODE AND REPLICA CASCODE
    # Their heads face the mirror row's heads, and the joined head runs right to the VBNC trunk.
    cascode_y = iref.top + 1.7
    xdionc = device(top, "nmosHV", "8u", "0.8u", 1, field_x, cascode_y)
    xcasnr = device(top, "nmosHV", "8u", "0.8u", 1, field_x + 2.48, cascode_y)
    vbnc_x = 12.0
    vbnc = joined_head(top, gate_head(top, xdionc, False), gate_head(top, xcasnr, False), vbnc_x + 0.5)
    diode(top, xdionc, vbnc)
    cascode_tracks = bands(xdionc, 3)
    nmos_ring_y2 = xdionc["active"].top + 1.0 + TAP
    tap_ring(top, "ptap1", ring_x1, nmos_ring_y1, ring_x2, nmos_ring_y2, rungs=[rung_y])

    # PMOS ROW
    # D XSRCNC XDIOP XSRCR D, then XDIOPC and XCASPR. Heads face down, sources rise to the ring.
    well_y1 = nmos_ring_y2 + 1.0
    pmos_ring_y1 = well_y1 + 0.7
    pmos_y = pmos_ring_y1 + TAP + 1.6
    roles = ["D", "XSRCNC", "XDIOP", "XSRCR", "D"]
    prow = {role if role != "D" else f"D{index}": device(top, "pmosHV", "6u", "4u", 1, field_x + index * 5.68, pmos_y)
            for index, role in enumerate(roles)}
    prow["XDIOPC"] = device(top, "pmosHV", "5u", "0.8u", 1, field_x + 28.4, pmos_y)
    prow["XCASPR"] = device(top, "pmosHV", "5u", "0.8u", 1, field_x + 30.88, pmos_y)
    pmos_heads = {name: gate_head(top, dev, False, tie=name.startswith("D")) for name, dev in prow.items()}
    vbp = joined_head(top, pmos_heads["XSRCNC"], pmos_heads["XSRCR"])
    diode(top, prow["XDIOP"], vbp)
    vbpc = joined_head(top, pmos_heads["XDIOPC"], pmos_heads["XCASPR"])
    diode(top, prow["XDIOPC"], vbpc)
    height = math.ceil(prow["XSRCNC"]["active"].top + 2.0 + TAP)
    pmos_ring_y2 = height - 1.0
    for name in ("D0", "XSRCNC", "XDIOP", "XSRCR", "D4"):
        to_rail(top, prow[name], [0, 1] if name.startswith("D") else [0], pmos_ring_y2 - TAP)
    pmos_tracks = bands(prow["XDIOPC"], 3)
    tap_ring(top, "ntap1", ring_x1, pmos_ring_y1, ring_x2, pmos_ring_y2)
    rect(top, "NWell", ring_x1 - 0.7, well_y1, ring_x2 + 0.7, pmos_ring_y2 + 0.7)

    # STRAPS
    trunk_x = {"VBP": 22.4, "VBPC": 33.5, "VBNC": vbnc_x, "VBN": 47.0, "REPF": 45.0}
    strap(top, row["XMIRP"], mirror_tracks[0], [1], trunk_x["VBP"] - 0.5, trunk_x["VBP"] + 0.5)
    strap(top, row["XMIRC"], mirror_tracks[1], [1], None, trunk_x["VBPC"] + 0.5)
    strap(top, row["XSINKR"], mirror_tracks[2], [1], trunk_x["REPF"] - 0.5, None)
    strap(top, xdionc, cascode_tracks[0], [0], None, nodes["NCS"] + 0.5)
    strap(top, xcasnr, cascode_tracks[1], [1], None, trunk_x["VBN"] + 0.5)
    strap(top, xcasnr, cascode_tracks[2], [0], None, trunk_x["REPF"] + 0.5)
    strap(top, prow["XSRCNC"], pmos_tracks[0], [1], trunk_x["VBNC"] - 0.5, None)
    repeat = prow["XSRCR"]["strips"][1].left - 0.15, prow["XCASPR"]["strips"][0].right + 0.15
    strap(top, prow["XSRCR"], pmos_tracks[0], [1], *repeat)
    strap(top, prow["XCASPR"], pmos_tracks[0], [0], *repeat)
    strap(top, prow["XDIOPC"], pmos_tracks[1], [0], None, nodes["PCS"] + 0.5)
    strap(top, prow["XCASPR"], pmos_tracks[2], [1], None, trunk_x["VBN"] + 0.5)

    # TRUNKS
    for name, head, track in (("VBP", vbp, mirror_tracks[0]), ("VBPC", vbpc, mirror_tracks[1])):
        via(top, 1, 3, trunk_x[name], head.center().y)
        trunk(top, trunk_x[name], track[0], head.top, [track])
    via(top, 1, 3, trunk_x["VBNC"], vbnc.center().y)
    trunk(top, trunk_x["VBNC"], vbnc.bottom, pmos_tracks[0][1], [pmos_tracks[0]])
    via(top, 1, 3, trunk_x["VBN"], vbn_head.center().y)
    trunk(top, trunk_x["VBN"], vbn_head.bottom, pmos_tracks[2][1], [cascode_tracks[1], pmos_tracks[2]])
    trunk(top, trunk_x["REPF"], mirror_tracks[2][0], cascode_tracks[2][1], [mirror_tracks[2], cascode_tracks[2]])
    trunk(top, nodes["NCS"], pad_y - 0.19, cascode_tracks[0][1], [cascode_tracks[0]])
    trunk(top, nodes["PCS"], pad_y - 0.19, pmos_tracks[1][1], [pmos_tracks[1]])
    trunk(top, nodes["AVDD"], pad_y - 0.19, height, [(height - RAIL, height)])

    # RIGHT PINS
    iref_x, iref_y = 27.0, iref.center().y
    via(top, 1, 3, iref_x, iref_y)
    edge_pin(top, "IREF", iref_x, iref_y)
    for index, name in enumerate(("VBN", "VBP", "VBPC", "VBNC")):
        edge_pin(top, name, trunk_x[name], iref_y + 3.3 + 3.0 * index)

    # RAILS
    rect(top, "Metal2", 0, 0, WIDTH, RAIL)
    via_stack(top, 1, 2, ring_x1, nmos_ring_y1, ring_x2, nmos_ring_y1 + TAP)
    label(top, "Metal2", "VSS", 0, 0, WIDTH, RAIL)
    rect(top, "Metal2", 0, height - RAIL, WIDTH, height)
    via_stack(top, 1, 2, ring_x1, pmos_ring_y2 - TAP, ring_x2, pmos_ring_y2)
    label(top, "Metal2", "AVDD", 0, height - RAIL, WIDTH, height)

    rect(top, "ThickGateOx", 0.5, 0.5, WIDTH - 0.5, height - 0.5)
    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    write(layout, [draw_bias(layout)])


if __name__ == "__main__":
    main()
