"""Draws integrator 1 with klayout.db and the kit's PCells (library SG13_dev).

    python3 layout/integrator1.py      (make layout)

Writes build/gds/ota1.gds, build/gds/integrator1_network.gds and build/gds/integrator1.gds, the parent
that places the two leaves and wires them. Every coordinate is placed by hand, every wire is straight.
OTA1 holds its input pair and folding sinks as common-centroid arrays of four segments a device with a
dummy at each row end, its cascodes and top sources mirrored about the pair's axis, and guard rings.
The network holds Ci1, Cs1 and the CMFB capacitors as one common-centroid array of 250 fF units in a
ring of dummy units, with its switches in rows beside the array.
"""
import math
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
GRID = 0.005
TAP = 1.0                    # tap ring width, NBL.a wants 1 um of nBuLay under an ntap1


# HELPERS

def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def label(cell, metal, text, x1, y1, x2, y2):
    layer, _ = LAYERS[metal]
    cell.shapes(cell.layout().layer(layer, 2)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
    position = db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
    cell.shapes(cell.layout().layer(layer, 25)).insert(db.DText(text, position))


def cut_array(cell, layer, x1, y1, x2, y2, size, space, margin):
    pitch = size + space
    starts = []
    for low, high in ((x1, x2), (y1, y2)):
        count = max(1, int((high - low - 2 * margin + space) / pitch + 1e-6))
        used = count * pitch - space
        starts.append([snap(low + int((high - low - used) / 2 / GRID) * GRID + i * pitch)
                       for i in range(count)])
    for x in starts[0]:
        for y in starts[1]:
            rect(cell, layer, x, y, x + size, y + size)


def via_stack(cell, bottom, top, x1, y1, x2, y2):
    for level in range(bottom - 1, top):
        rect(cell, METALS[level], x1, y1, x2, y2)
        if level < top - 1:
            cut_array(cell, CUTS[level], x1, y1, x2, y2, 0.19, 0.29, 0.05)


def device(cell, kind, w, l, ng, x, y, mirror=False):
    layout = cell.layout()
    pcell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
    active = pcell.dbbox_per_layer(layout.layer(*LAYERS["Activ"]))
    orient = db.DTrans.M90 if mirror else db.DTrans.R0
    trans = db.DTrans(orient, db.DVector(x + (active.width() if mirror else 0), y))
    cell.insert(db.DCellInstArray(pcell.cell_index(), trans))

    def boxes(layer):
        region = db.Region(pcell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
        local = sorted((shape.bbox().to_dtype(layout.dbu) for shape in region.each()), key=lambda b: b.left)
        return [trans * box for box in local]
    return {"active": trans * active, "strips": boxes("Metal1"), "fingers": boxes("GatPoly")}


def gate_head(cell, dev, up, tie=False):
    # Poly bar with one contact row beyond the fingers' end caps, Metal1 bar on top
    fingers = dev["fingers"]
    x1, x2 = min(f.left for f in fingers), max(f.right for f in fingers)
    edge = dev["active"].top if up else dev["active"].bottom
    sign = 1 if up else -1

    def span(near, far):
        return sorted((edge + sign * near, edge + sign * far))
    low, high = span(0.18, 0.88)
    rect(cell, "GatPoly", x1, low, x2, high)
    low, high = span(0.45, 0.61)
    cut_array(cell, "Cont", x1 + 0.07, low, x2 - 0.07, high, 0.16, 0.20, 0.0)
    low, high = span(0.35, 0.71)
    if tie:
        x1, x2 = dev["strips"][0].left, dev["strips"][-1].right
        for strip in dev["strips"]:
            rect(cell, "Metal1", strip.left, min(edge, low), strip.right, max(edge, high))
    rect(cell, "Metal1", x1, low, x2, high)
    return db.DBox(x1, low, x2, high)


def bands(dev, count):
    # Equal Metal2 tracks over a device's active area, bottom first
    box = dev["active"]
    size = (box.height() - 0.4 * (count + 1)) / count
    return [(snap(box.bottom + 0.2 + i * (size + 0.4)), snap(box.bottom + 0.2 + i * (size + 0.4) + size))
            for i in range(count)]


def strap(cell, dev, track, strips, x1=None, x2=None):
    # Metal2 strap on a track, with a Via1 column on each listed source or drain strip
    box = dev["active"]
    x1, x2 = sorted((box.left if x1 is None else x1, box.right if x2 is None else x2))
    rect(cell, "Metal2", x1, track[0], x2, track[1])
    for index in strips:
        centre = dev["strips"][index].center().x
        via_stack(cell, 1, 2, centre - 0.145, track[0], centre + 0.145, track[1])


def strap_row(top, devs, pattern, up, common, dummy_strips, common_strips, fold_strips, foldp, foldn):
    """Straps one row of a common-centroid array of six segments: a dummy (D) wholly to the common net,
    A and B segments to it by their common strips and by their other strips to FOLDN (A) or FOLDP (B).
    Returns (role, device, gate head) of each A and B segment, whose gates the caller wires."""
    heads = []
    for role, dev in zip(pattern, devs):
        head = gate_head(top, dev, up, tie=role == "D")
        if role == "D":
            strap(top, dev, common, dummy_strips)
            continue
        strap(top, dev, common, common_strips)
        strap(top, dev, foldn if role == "A" else foldp, fold_strips, devs[1]["active"].left, devs[4]["active"].right)
        heads.append((role, dev, head))
    return heads


def tap_ring(cell, kind, x1, y1, x2, y2, rungs=()):
    # Side pieces stop short of the corners, because abutted pieces put their contacts too close
    layout = cell.layout()
    gap = 0.3

    def piece(x, y, w, l):
        tap = layout.create_cell(kind, "SG13_dev", {"w": f"{snap(w)}u", "l": f"{snap(l)}u"})
        cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
    piece(x1, y1, x2 - x1, TAP)
    piece(x1, y2 - TAP, x2 - x1, TAP)
    for x in (x1, x2 - TAP):
        piece(x, y1 + TAP + gap, TAP, y2 - y1 - 2 * (TAP + gap))
    for y in rungs:
        piece(x1 + TAP + gap, y, x2 - x1 - 2 * (TAP + gap), TAP)

    outline = [(x1, y1, x2, y1 + TAP), (x1, y2 - TAP, x2, y2), (x1, y1, x1 + TAP, y2), (x2 - TAP, y1, x2, y2)]
    outline += [(x1, y, x2, y + TAP) for y in rungs]
    for box in outline:
        rect(cell, "Metal1", *box)
        if kind == "ptap1":
            rect(cell, "pSD", box[0] - 0.03, box[1] - 0.03, box[2] + 0.03, box[3] + 0.03)


def trunk(cell, x, y1, y2, taps, width=1.0):
    # Vertical Metal3 with a Via2 onto each Metal2 track it serves
    rect(cell, "Metal3", x - width / 2, y1, x + width / 2, y2)
    for low, high in taps:
        via_stack(cell, 2, 3, x - width / 2, low, x + width / 2, high)


def head_via(cell, head):
    via_stack(cell, 1, 2, head.left, head.bottom, head.right, head.top)


def lines_beyond(dev, up, offsets):
    # Metal2 gate lines at the given distances beyond a row's gate heads
    edge = dev["active"].top if up else dev["active"].bottom
    sign = 1 if up else -1
    return [tuple(sorted((edge + sign * near, edge + sign * far))) for near, far in offsets]


def via(cell, bottom, top, x, y, size=0.38):
    # One cut a level, on square pads that meet the least metal area
    via_stack(cell, bottom, top, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def top_via(cell, x, y):
    # TopMetal1 down to Metal5 on a 0.62 um island; TV1.d wants the 1.64 um TopMetal1 pad
    rect(cell, "Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    rect(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect(cell, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def place(cell, kind, params, x, y, rotation=0):
    pcell = cell.layout().create_cell(kind, "SG13_dev", params)
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(rotation, False, db.DVector(snap(x), snap(y)))))


def turned_device(cell, kind, width, x, y):
    # Turned by 90 degrees: the channel spans x to x + width, the first strip is centred at
    # y + 0.15, the gate starts at y + 0.34 and the second strip follows it.
    length = "0.45u" if kind == "nmosHV" else "0.4u"
    place(cell, kind, {"w": f"{width}u", "l": length, "ng": "1"}, x + width, y, rotation=1)


def gate_contact(cell, x, y_gate, length, y_via):
    # Poly contact left of the channel, with a Metal1 jog to the Via1 of its gate line
    rect(cell, "GatPoly", x - 0.57, y_gate - length / 2, x, y_gate + length / 2)
    rect(cell, "Cont", x - 0.5, y_gate - 0.08, x - 0.34, y_gate + 0.08)
    rect(cell, "Metal1", x - 0.58, min(y_gate, y_via) - 0.16, x - 0.26, max(y_gate, y_via) + 0.16)
    rect(cell, "Via1", x - 0.515, y_via - 0.095, x - 0.325, y_via + 0.095)


def strip_via(cell, x, y):
    rect(cell, "Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def tap_column(cell, kind, x, y1, y2, rail_y):
    # One tap strip 1 um wide (NBL.a on ntap1), strapped in Metal1 to its Metal2 rail
    place(cell, kind, {"w": "1u", "l": f"{snap(y2 - y1)}u"}, x, y1)
    low, high = sorted((rail_y, (y1 + y2) / 2))
    rect(cell, "Metal1", x + 0.1, low - 0.55, x + 0.9, high + 0.55)
    for offset in (-0.3, 0.3):
        via(cell, 1, 2, x + 0.5, rail_y + offset)


# OTA1

def draw_ota1(layout):
    # Every device takes its size from cells/ota1.spice, where the reason for it stands; LVS holds the
    # two within 1 %. A dummy segment has the size of the segments beside it.
    top = layout.create_cell("ota1")
    width = 62.0
    axis = width / 2
    ring_x1, ring_x2 = 1.5, width - 1.5
    left_end = 0.5                                   # gate lines run out to the left pins

    def ring_via(track):
        for x in (ring_x1, ring_x2 - TAP):
            via_stack(top, 1, 2, x, track[0], x + TAP, track[1])

    def outer(dev, side):
        return dev["active"].left if side < 0 else dev["active"].right

    def inner(dev, side):
        return dev["active"].right if side < 0 else dev["active"].left

    # FOLDING SINKS
    # A is XSINKN (FOLDN), B is XSINKP (FOLDP), D a dummy tied to VSS.
    # The two rows turn their gate heads towards each other and share one CMC line.
    sink_x = [axis - 19.54 + i * 6.68 for i in range(6)]
    sinks = {}
    for row, pattern, y, up in (("bottom", "DBAABD", 3.5, True), ("top", "DABBAD", 15.7, False)):
        devs = sinks[row] = [device(top, "nmosHV", "10u", "5u", 1, x, y, mirror=i >= 3) for i, x in enumerate(sink_x)]
        foldp, vss, foldn = bands(devs[0], 3)
        rect(top, "Metal2", ring_x1, vss[0], ring_x2, vss[1])
        ring_via(vss)
        for _, _, head in strap_row(top, devs, pattern, up, vss, [0, 1], [0], [1], foldp, foldn):
            head_via(top, head)
    cmc_line = (sinks["bottom"][0]["active"].top + 0.3, sinks["top"][0]["active"].bottom - 0.3)
    rect(top, "Metal2", sinks["bottom"][1]["active"].left, cmc_line[0], sinks["bottom"][4]["active"].right, cmc_line[1])
    sink_tracks = [bands(sinks[row][0], 3) for row in ("bottom", "top")]

    # NMOS CASCODES
    rung_y = sinks["top"][0]["active"].top + 1.0
    ncas_y = rung_y + TAP + 1.0
    ncas = [device(top, "nmosHV", "32u", "0.8u", 4, axis - 8.02, ncas_y),
            device(top, "nmosHV", "32u", "0.8u", 4, axis + 3.0, ncas_y, mirror=True)]
    ncas_fold, ncas_out = bands(ncas[0], 2)
    (vbnc_line,) = lines_beyond(ncas[0], True, [(0.3, 0.9)])
    rect(top, "Metal2", left_end, vbnc_line[0], ncas[1]["active"].right, vbnc_line[1])
    for side, dev in zip((-1, 1), ncas):
        head_via(top, gate_head(top, dev, True))
        strap(top, dev, ncas_fold, [0, 2, 4])
        strap(top, dev, ncas_out, [1, 3], axis + side * 1.0, outer(dev, side))
    nmos_y2 = ncas[0]["active"].top + 1.5 + TAP
    tap_ring(top, "ptap1", ring_x1, 1.0, ring_x2, nmos_y2, rungs=[rung_y])

    # INPUT PAIR
    # A is XINP (VIP, FOLDN), B is XINN (VIN, FOLDP), D a dummy tied to TAIL. Each row has a near
    # and a far gate line, and the nets swap lines between the rows so that both see the same wiring.
    tail_well_y1 = nmos_y2 + 1.0
    pair_ring_y1 = tail_well_y1 + 0.7
    pair_y = pair_ring_y1 + TAP + 2.2
    pair_x = [axis - 24.1 + i * 8.2 for i in range(6)]
    pair, gate_lines = {}, {}
    for row, pattern, y, up in (("bottom", "DBAABD", pair_y, False), ("top", "DABBAD", pair_y + 10.6, True)):
        devs = pair[row] = [device(top, "pmosHV", "48u", "1u", 5, x, y, mirror=i >= 3) for i, x in enumerate(pair_x)]
        near, far = lines_beyond(devs[0], up, [(0.3, 0.9), (1.3, 1.9)])
        near_net = "A" if up else "B"
        gate_lines[(row, near_net)] = near
        gate_lines[(row, "B" if up else "A")] = far
        for line in (near, far):
            rect(top, "Metal2", devs[1]["active"].left, line[0], devs[4]["active"].right, line[1])
        foldp, tail, foldn = bands(devs[0], 3)
        rect(top, "Metal2", ring_x1, tail[0], ring_x2, tail[1])
        ring_via(tail)
        for role, dev, head in strap_row(top, devs, pattern, up, tail, range(6), [0, 2, 4], [1, 3, 5], foldp, foldn):
            if role == near_net:
                head_via(top, head)
                continue
            centre = dev["active"].center().x
            rect(top, "Metal1", centre - 0.25, min(head.bottom, far[0]), centre + 0.25, max(head.top, far[1]))
            via_stack(top, 1, 2, centre - 0.25, far[0], centre + 0.25, far[1])
    pair_top = pair["top"][0]["active"].top

    # One pSD over both rows, because the gap between the rows' own pSD is under pSD.b
    rect(top, "pSD", pair_x[0] - 0.18, pair_y - 0.4, pair_x[5] + 7.2 + 0.18, pair_top + 0.4)
    pair_ring_y2 = pair_top + 2.2 + TAP
    tap_ring(top, "ntap1", ring_x1, pair_ring_y1, ring_x2, pair_ring_y2)
    tail_well_y2 = pair_ring_y2 + 0.7
    rect(top, "NWell", ring_x1 - 0.7, tail_well_y1, ring_x2 + 0.7, tail_well_y2)
    pair_tracks = [bands(pair[row][0], 3) for row in ("bottom", "top")]

    # TAIL
    # The AVDD well keeps 3 um from the TAIL well, so that the rings' nBuLay meet NBL.c
    avdd_well_y1 = tail_well_y2 + 3.0
    avdd_ring_y1 = avdd_well_y1 + 0.7
    tail_dev = device(top, "pmosHV", "120u", "4u", 12, axis - 26.43, avdd_ring_y1 + TAP + 1.2)
    tail_net, tail_avdd = bands(tail_dev, 2)
    strap(top, tail_dev, tail_avdd, range(0, 13, 2), ring_x1, ring_x2)
    ring_via(tail_avdd)
    strap(top, tail_dev, tail_net, range(1, 13, 2))
    tail_head = gate_head(top, tail_dev, True)
    head_via(top, tail_head)
    (vbp_line,) = lines_beyond(tail_dev, True, [(0.3, 0.9)])
    rect(top, "Metal2", left_end, vbp_line[0], tail_head.right, vbp_line[1])

    # TOP SOURCES AND PMOS CASCODES
    # The top sources' heads drop in Metal1 onto the tail's head, which carries VBP
    upper_y = tail_dev["active"].top + 2.2
    upper = [(-1, device(top, "pmosHV", "24u", "4u", 3, axis - 19.6, upper_y),
              device(top, "pmosHV", "20u", "0.8u", 2, axis - 4.66, upper_y)),
             (1, device(top, "pmosHV", "24u", "4u", 3, axis + 6.16, upper_y, mirror=True),
              device(top, "pmosHV", "20u", "0.8u", 2, axis + 2.0, upper_y, mirror=True))]
    upper_out, upper_mid, upper_avdd = bands(upper[0][1], 3)
    (vbpc_line,) = lines_beyond(upper[0][2], False, [(0.3, 0.9)])
    rect(top, "Metal2", left_end, vbpc_line[0], upper[1][2]["active"].right, vbpc_line[1])
    for side, source, cascode in upper:
        strap(top, source, upper_avdd, [0, 2], ring_x1 if side < 0 else ring_x2, inner(source, side))
        strap(top, source, upper_mid, [1, 3], outer(source, side), inner(cascode, side))
        strap(top, cascode, upper_mid, [0, 2])
        strap(top, cascode, upper_out, [1], axis + side * 1.0, outer(cascode, side))
        head_via(top, gate_head(top, cascode, False))
        head = gate_head(top, source, False)
        centre = source["active"].center().x
        rect(top, "Metal1", centre - 0.5, tail_head.bottom, centre + 0.5, head.top)
    ring_via(upper_avdd)
    avdd_ring_y2 = upper[0][2]["active"].top + 1.4 + TAP
    tap_ring(top, "ntap1", ring_x1, avdd_ring_y1, ring_x2, avdd_ring_y2)
    rect(top, "NWell", ring_x1 - 0.7, avdd_well_y1, ring_x2 + 0.7, avdd_ring_y2 + 0.7)
    height = math.ceil(avdd_ring_y2 + 1.0)
    middle = height / 2

    # RAILS
    rect(top, "Metal2", 0, 0, width, 3.0)
    via_stack(top, 1, 2, ring_x1, 1.0, ring_x2, 1.0 + TAP)
    label(top, "Metal2", "VSS", 0, 0, width, 3.0)
    rect(top, "Metal2", 0, height - 3.0, width, height)
    via_stack(top, 1, 2, ring_x1, avdd_ring_y2 - TAP, ring_x2, avdd_ring_y2)
    label(top, "Metal2", "AVDD", 0, height - 3.0, width, height)

    # TRUNKS
    pins = {"VOP": middle + 16, "VIN": middle + 8, "CMC": middle, "VIP": middle - 8, "VON": middle - 16}
    feeds = {"VOP": axis + 1.5, "VIN": axis - 8, "CMC": axis, "VIP": axis + 8, "VON": axis - 1.5}
    for side in (-1, 1):
        trunk(top, axis + side * 12, pair_tracks[0][1][0], tail_net[1],
              [tail_net, pair_tracks[0][1], pair_tracks[1][1]])
        fold = 2 if side < 0 else 0
        trunk(top, axis + side * 5.5, sink_tracks[0][fold][0], pair_tracks[1][fold][1],
              [sink_tracks[0][fold], sink_tracks[1][fold], ncas_fold, pair_tracks[0][fold], pair_tracks[1][fold]])
        out = pins["VON" if side < 0 else "VOP"]
        trunk(top, axis + side * 1.5, min(ncas_out[0], out - 0.5), upper_out[1], [ncas_out, upper_out])
        net, pin = ("B", "VIN") if side < 0 else ("A", "VIP")
        taps = [gate_lines[("bottom", net)], gate_lines[("top", net)]]
        trunk(top, axis + side * 8, min(taps[0][0], pins[pin] - 0.5), max(taps[1][1], pins[pin] + 0.5), taps)
    trunk(top, axis, cmc_line[0], pins["CMC"] + 0.5, [cmc_line], width=0.8)

    # RIGHT PINS
    for name, y in pins.items():
        x = feeds[name]
        via_stack(top, 3, 4, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        rect(top, "Metal4", x - 0.4, y - 0.5, width, y + 0.5)
        via_stack(top, 3, 4, width - 2.0, y - 0.5, width, y + 0.5)
        rect(top, "Metal3", width - 2.0, y - 1.0, width, y + 1.0)
        label(top, "Metal3", name, width - 2.0, y - 1.0, width, y + 1.0)

    # LEFT PINS
    left = [("VBP", vbp_line, sum(vbp_line) / 2 - 4.5), ("VBPC", vbpc_line, sum(vbpc_line) / 2 + 4.5),
            ("VBNC", vbnc_line, sum(vbnc_line) / 2)]
    for name, line, y in left:
        via_stack(top, 2, 3, left_end, line[0], left_end + 1.0, line[1])
        rect(top, "Metal3", left_end, min(line[0], y - 1.0), left_end + 1.0, max(line[1], y + 1.0))
        rect(top, "Metal3", 0, y - 1.0, 2.0, y + 1.0)
        label(top, "Metal3", name, 0, y - 1.0, 2.0, y + 1.0)

    rect(top, "ThickGateOx", 0.5, 0.5, width - 0.5, height - 0.5)
    return top


# NETWORK

def draw_network(layout):
    # Every switch and capacitor unit takes its size from cells/integrator1_network.spice and
    # cells/sc_cmfb.spice, where the reason for it stands; LVS holds the two within 1 %.
    top = layout.create_cell("integrator1_network")
    width, height = 215.0, 130.0
    mid = height / 2

    # FLOORPLAN
    unit = 12.9                    # cap_cmim side, 250 fF
    pitch = 15.0                   # active units
    ring = 4.0                     # gap to the dummy ring, holds the plate vias
    gap_via = 1.51                 # plate via centre, from its MIM edge
    array_x = 9.0
    array_y = mid - (3 * unit + 2 * ring + 5 * pitch) / 2
    band_x, track_pitch = 163.0, 0.8
    nmos_x, pmos_x = 197.0, 205.0
    slot_y, slot_pitch = 38.0, 2.4

    # Every capacitor group is point symmetric about the array centre. Ci1 fills rows 1 to 4
    # as top-plate strips, P N N P; the other groups share rows 0 and 5.
    plates = {
        "CIP": ("sum_p", "OUTP"), "CIN": ("sum_n", "OUTN"), "CSP": ("tp", "bp"), "CSN": ("tn", "bn"),
        "CCP": ("OUTP", "cmc"), "CCN": ("OUTN", "cmc"), "CMP": ("cma_p", "cmb_p"), "CMN": ("cma_n", "cmb_n"),
    }
    ci_rows = {1: "CIP", 2: "CIN", 3: "CIN", 4: "CIP"}
    upper_mix = ["CMP", "CCP", "CSP", "CSN", "CSP", "CSN", "CCN", "CMN"]
    lower_mix = upper_mix[::-1]

    # Nets in mirrored order, so each P net has the neighbours of its N twin
    channel = ["bp", "cmb_p", "cma_p", "OUTP", "tp", "cmc", "tn", "OUTN", "cma_n", "cmb_n", "bn"]
    joiners = {"OUTP": (3.0, mid + 16), "sum_p": (4.0, mid + 8), "cmc": (5.0, mid),
               "sum_n": (6.0, mid - 8), "OUTN": (7.0, mid - 16)}
    ports = ["VCMI", "VCM", "VBN", "INP", "INN", "VREFP", "VREFN", "P1", "P1B", "P2", "P2B", "P1E", "P1EB",
             "P2E", "P2EB", "P1I", "P1IB", "P1T", "P1TB", "P2D", "P2DB", "P2ND", "P2NDB", "RSTI", "RSTIB"]
    tracks = channel[:4] + ["sum_p", "tp", "cmc", "tn", "sum_n"] + channel[7:] + ports

    # Switches as drain, gate, source, width; a PMOS half shares drain and source with its NMOS
    nmos = {
        "SIPN": ("bp", "P1I", "INP", 3), "SINN": ("bn", "P1I", "INN", 3),
        "STPN": ("bp", "P1T", "VCM", 1), "STNN": ("bn", "P1T", "VCM", 1),
        "RPHN": ("bp", "P2D", "VREFP", 3), "RPLN": ("bp", "P2ND", "VREFN", 3),
        "RNHN": ("bn", "P2ND", "VREFP", 3), "RNLN": ("bn", "P2D", "VREFN", 3),
        "TPS": ("tp", "P1E", "VCMI", 4), "TNS": ("tn", "P1E", "VCMI", 4),
        "TPI": ("tp", "P2E", "sum_p", 4), "TNI": ("tn", "P2E", "sum_n", 4),
        "RON": ("OUTP", "RSTI", "OUTN", 2), "RSP": ("sum_p", "RSTI", "VCMI", 2), "RSN": ("sum_n", "RSTI", "VCMI", 2),
        "MAPN": ("cma_p", "P2", "VCM", 1), "MANN": ("cma_n", "P2", "VCM", 1),
        "MBP": ("cmb_p", "P2", "VBN", 0.5), "MBN": ("cmb_n", "P2", "VBN", 0.5),
        "MOPN": ("cma_p", "P1", "OUTP", 1), "MONN": ("cma_n", "P1", "OUTN", 1),
        "MCP": ("cmb_p", "P1", "cmc", 0.5), "MCN": ("cmb_n", "P1", "cmc", 0.5),
    }
    pmos = {
        "SIPP": ("P1IB", 6), "SINP": ("P1IB", 6), "STPP": ("P1TB", 2), "STNP": ("P1TB", 2),
        "RPHP": ("P2DB", 6), "RPLP": ("P2NDB", 6), "RNHP": ("P2NDB", 6), "RNLP": ("P2DB", 6),
        "ROP": ("RSTIB", 4), "MAPP": ("P2B", 2), "MANP": ("P2B", 2), "MOPP": ("P1B", 2), "MONP": ("P1B", 2),
    }
    slots = [  # bottom up, N side below the output reset and P side above it
        ("MCN", None), ("MBN", None), ("MONN", "MONP"), ("MANN", "MANP"), ("RSN", None), ("TNI", None),
        ("TNS", None), ("SINN", "SINP"), ("STNN", "STNP"), ("RNHN", "RNHP"), ("RNLN", "RNLP"), ("RON", "ROP"),
        ("RPLN", "RPLP"), ("RPHN", "RPHP"), ("STPN", "STPP"), ("SIPN", "SIPP"), ("TPS", None), ("TPI", None),
        ("RSP", None), ("MAPN", "MAPP"), ("MOPN", "MOPP"), ("MBP", None), ("MCP", None),
    ]

    track_x = {net: band_x + track_pitch * index for index, net in enumerate(tracks)}
    track_ys = {net: [] for net in tracks}
    joiner_ys = {net: [y] for net, (x, y) in joiners.items()}

    def unit_at(start, index, last):
        # Lower edge of a unit along one axis: the dummy ring at index -1 and last + 1
        if index < 0:
            return start
        if index > last:
            return start + 2 * unit + 2 * ring + last * pitch
        return start + unit + ring + index * pitch

    def column_x(column):
        return unit_at(array_x, column, 7)

    def row_y(row):
        return unit_at(array_y, row, 5)

    def terminal_line(net, y1, y2, x_end):
        # Metal2 from a device terminal to its band track
        x = track_x[net]
        rect(top, "Metal2", x - 0.145, y1, x_end, y2)
        rect(top, "Via2", x - 0.095, (y1 + y2) / 2 - 0.095, x + 0.095, (y1 + y2) / 2 + 0.095)
        track_ys[net].append((y1 + y2) / 2)

    cmim = {"w": "12.9u", "l": "12.9u"}

    # DUMMY RING
    # Both plates on VSS, so LVS drops the dummies
    left, right = column_x(-1), column_x(8) + unit
    bottom, upper = row_y(-1), row_y(6) + unit
    for column in range(-1, 9):
        for row in range(-1, 7):
            if column in (-1, 8) or row in (-1, 6):
                place(top, "cmim", cmim, column_x(column), row_y(row))
    for x1, y1, x2, y2 in ((left, bottom, right, bottom + unit), (left, upper - unit, right, upper),
                           (left, bottom, left + unit, upper), (right - unit, bottom, right, upper)):
        rect(top, "Metal5", x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6)
        rect(top, "TopMetal1", x1 + 0.15, y1 + 0.15, x2 - 0.15, y2 - 0.15)
    rect(top, "TopVia1", left + unit + ring / 2 - 0.21, bottom + unit / 2 - 0.21,
         left + unit + ring / 2 + 0.21, bottom + unit / 2 + 0.21)
    for x in (left + 6.0, right - 6.0):
        rect(top, "Metal5", x - 0.4, 0.5, x + 0.4, bottom)
        via(top, 2, 5, x, 1.0)

    # INTEGRATING CAPACITOR ROWS
    for row, group in ci_rows.items():
        y0 = row_y(row)
        for column in range(8):
            place(top, "cmim", cmim, column_x(column), y0)
        x1, x2 = column_x(0), column_x(7) + unit
        rect(top, "Metal5", x1 - 0.6, y0 - 0.6, x2 + 0.6, y0 + unit + 0.6)
        rect(top, "TopMetal1", x1 + 0.15, y0 + 0.15, x2 - 0.15, y0 + unit - 0.15)
        top_net, bottom_net = plates[group]

        # top plate to its joiner
        x, y = x1 - gap_via, y0 + 3.0
        rect(top, "TopMetal1", x, y - 0.82, x1 + 0.5, y + 0.82)
        top_via(top, x, y)
        via(top, 3, 5, x, y)
        rect(top, "Metal3", joiners[top_net][0] - 0.2, y - 0.15, x, y + 0.15)
        joiner_ys[top_net].append(y)

        # bottom plate to its joiner
        y = y0 + 9.0
        rect(top, "Metal5", x - 0.31, y - 0.31, x1, y + 0.31)
        via(top, 3, 5, x, y)
        rect(top, "Metal3", joiners[bottom_net][0] - 0.2, y - 0.15, x, y + 0.15)
        joiner_ys[bottom_net].append(y)

        # one summing row of each side also feeds the top-plate and reset switches
        if row in (2, 4):
            x, y = x2 + gap_via, y0 + 3.0
            rect(top, "TopMetal1", x2 - 0.5, y - 0.82, x, y + 0.82)
            top_via(top, x, y)
            via(top, 4, 5, x, y)
            rect(top, "Metal4", x, y - 0.15, track_x[top_net] + 0.2, y + 0.15)
            via(top, 3, 4, track_x[top_net], y)
            track_ys[top_net].append(y)

    # SAMPLING AND CMFB CAPACITORS
    # Each unit drops both plates into the ring gap. Metal3 risers then reach Metal4 lines
    # that run under the dummy row, shielded by its grounded bottom plates.
    drops = {}
    for row, groups, side in ((5, upper_mix, 1), (0, lower_mix, -1)):
        y0 = row_y(row)
        edge = y0 + unit if side > 0 else y0
        y = edge + side * gap_via
        for column, group in enumerate(groups):
            x0 = column_x(column)
            place(top, "cmim", cmim, x0, y0)
            top_net, bottom_net = plates[group]
            x_top, x_bottom = x0 + 3.5, x0 + 9.5
            rect(top, "TopMetal1", x_top - 0.82, edge - side * 0.5, x_top + 0.82, y)
            top_via(top, x_top, y)
            via(top, 3, 5, x_top, y)
            rect(top, "Metal5", x_bottom - 0.31, edge - side * 0.5, x_bottom + 0.31, y + side * 0.31)
            via(top, 3, 5, x_bottom, y)
            drops.setdefault((side, top_net), []).append((x_top, y))
            drops.setdefault((side, bottom_net), []).append((x_bottom, y))

    for side in (1, -1):
        for index, net in enumerate(channel):
            line_y = row_y(6) + 1.0 + index if side > 0 else row_y(-1) + unit - 1.0 - index
            xs = [track_x[net]]
            for x, y in drops[(side, net)]:
                rect(top, "Metal3", x - 0.15, min(y, line_y) - 0.2, x + 0.15, max(y, line_y) + 0.2)
                via(top, 3, 4, x, line_y)
                xs.append(x)
            if net in joiners:
                xs.append(joiners[net][0])
                via(top, 2, 4, joiners[net][0], line_y)
                joiner_ys[net].append(line_y)
            rect(top, "Metal4", min(xs) - 0.2, line_y - 0.15, max(xs) + 0.2, line_y + 0.15)
            via(top, 3, 4, track_x[net], line_y)
            track_ys[net].append(line_y)

    # LEFT EDGE: JOINERS AND OTA PINS
    for net, (x, pin_y) in joiners.items():
        ys = joiner_ys[net]
        rect(top, "Metal2", x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)
        for y in ys:
            via(top, 2, 3, x, y)
        rect(top, "Metal3", 0, pin_y - 1, x + 0.2, pin_y + 1)
        label(top, "Metal3", net, 0, pin_y - 1, 2, pin_y + 1)

    # SWITCHES
    # One slot per transmission gate or lone NMOS. Its terminals leave on Metal2 lines,
    # NMOS gate below, then both strips, PMOS gate above.
    for index, (n_name, p_name) in enumerate(slots):
        y = slot_y + index * slot_pitch
        drain, gate, source, n_width = nmos[n_name]
        turned_device(top, "nmosHV", n_width, nmos_x, y)
        gate_contact(top, nmos_x, y + 0.565, 0.45, y - 0.45)
        terminal_line(gate, y - 0.55, y - 0.35, nmos_x - 0.275)
        strip_via(top, nmos_x + n_width / 2, y + 0.15)
        strip_via(top, nmos_x + n_width / 2, y + 0.98)
        x_end, second = nmos_x + n_width / 2 + 0.145, y + 0.88
        if p_name:
            p_gate, p_width = pmos[p_name]
            turned_device(top, "pmosHV", p_width, pmos_x, y)
            gate_contact(top, pmos_x, y + 0.54, 0.4, y + 1.45)
            terminal_line(p_gate, y + 1.35, y + 1.55, pmos_x - 0.275)
            strip_via(top, pmos_x + p_width / 2, y + 0.15)
            strip_via(top, pmos_x + p_width / 2, y + 0.93)
            x_end, second = pmos_x + p_width / 2 + 0.145, y + 0.83
        terminal_line(drain, y + 0.05, y + 0.25, x_end)
        terminal_line(source, second, y + 1.08, x_end)

    slot_top = slot_y + (len(slots) - 1) * slot_pitch
    rect(top, "ThickGateOx", nmos_x - 1.0, slot_y - 1.5, pmos_x + 7.0, slot_top + 2.5)
    rect(top, "NWell", pmos_x - 1.0, slot_y - 2.5, width - 0.5, slot_top + 2.7)
    tap_column(top, "ptap1", nmos_x - 2.5, slot_y - 1.5, slot_top + 1.7, 1.0)
    tap_column(top, "ntap1", width - 2.0, slot_y - 1.5, slot_top + 1.7, height - 1.0)

    # BAND TRACKS AND EDGE PINS
    # Port tracks run out to the top and bottom edges in turn, so pins on one edge are 1.6 um apart
    for index, net in enumerate(tracks):
        x = track_x[net]
        ys = track_ys[net]
        low, high = min(ys, default=height) - 0.2, max(ys, default=0.0) + 0.2
        if net in ports:
            to_top = index % 2 == 0
            low, high = (min(low, height - 4.0), height) if to_top else (0.0, max(high, 4.0))
            pin_y = height - 0.75 if to_top else 0.75
            rect(top, "Metal3", x - 0.3, pin_y - 0.75, x + 0.3, pin_y + 0.75)
            label(top, "Metal3", net, x - 0.3, pin_y - 0.75, x + 0.3, pin_y + 0.75)
        rect(top, "Metal3", x - 0.15, low, x + 0.15, high)

    # SUPPLY RAILS
    for net, y in (("VSS", 0.0), ("AVDD", height - 2.0)):
        rect(top, "Metal2", 0, y, width, y + 2.0)
        label(top, "Metal2", net, 0, y, width, y + 2.0)
    return top


# INTEGRATOR 1

def draw_integrator1(layout, ota, network):
    # OTA1 sits left of the network with its mid-height on the network's, so the five nets between
    # the leaves are straight Metal3 wires across the gap.
    top = layout.create_cell("integrator1")
    gap = 4.0
    ota_box, network_box = ota.dbbox(), network.dbbox()
    lift = snap((network_box.height() - ota_box.height()) / 2)
    left = ota_box.width() + gap
    top.insert(db.DCellInstArray(ota.cell_index(), db.DTrans(db.DVector(0, lift))))
    top.insert(db.DCellInstArray(network.cell_index(), db.DTrans(db.DVector(left, 0))))
    middle = network_box.height() / 2

    # NETS BETWEEN THE LEAVES
    for offset, name in ((16, "OUTP"), (8, None), (0, None), (-8, None), (-16, "OUTN")):
        y = middle + offset
        rect(top, "Metal3", ota_box.width() - 2.0, y - 1.0, left + 2.0, y + 1.0)
        if name:
            label(top, "Metal3", name, ota_box.width(), y - 1.0, left, y + 1.0)

    # SUPPLIES
    # Each rail of OTA1 meets the network's across the gap in Metal2.
    for name, ota_rail, network_rail in (("VSS", (lift, lift + 3.0), (0.0, 2.0)),
                                         ("AVDD", (lift + ota_box.height() - 3.0, lift + ota_box.height()),
                                          (network_box.height() - 2.0, network_box.height()))):
        low, high = min(ota_rail[0], network_rail[0]), max(ota_rail[1], network_rail[1])
        rect(top, "Metal2", ota_box.width() - 1.0, low, left + 1.0, high)
        label(top, "Metal2", name, ota_box.width(), low, left, high)

    # PORTS OF THE LEAVES
    # Every other port is a pin of one leaf, labelled again here on a copy of its pin shape.
    inner = {"VSS", "AVDD", "OUTP", "OUTN", "sum_p", "sum_n", "cmc", "VIP", "VIN", "VOP", "VON", "CMC"}
    for leaf, shift in ((ota, db.DVector(0, lift)), (network, db.DVector(left, 0))):
        for metal in ("Metal3", "Metal4"):
            number = LAYERS[metal][0]
            pins = list(leaf.shapes(layout.layer(number, 2)).each())
            for text in leaf.shapes(layout.layer(number, 25)).each():
                name = text.text_string
                if name in inner:
                    continue
                where = text.text_dpos
                box = next(pin.dbox for pin in pins if pin.dbox.contains(where))
                box = box.moved(shift)
                label(top, metal, name, box.left, box.bottom, box.right, box.top)
                rect(top, metal, box.left, box.bottom, box.right, box.top)
    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    ota, network = draw_ota1(layout), draw_network(layout)
    whole = draw_integrator1(layout, ota, network)
    os.makedirs("build/gds", exist_ok=True)
    for cell in (ota, network, whole):
        options = db.SaveLayoutOptions()
        options.clear_cells()
        options.add_cell(cell.cell_index())
        layout.write(f"build/gds/{cell.name}.gds", options)
        box = cell.dbbox()
        print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
