"""Drawing helpers that every block's layout script uses: kit PCells placed by name, rectangles on
named layers, via stacks, tap rings and pin labels."""
import os
import shutil
import sys
import tempfile

if not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")):
    sys.exit(f"PDK_ROOT ({os.environ.get('PDK_ROOT', 'unset')}) holds no ihp-sg13g2 kit")
KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402

# The kit's PCell library writes its modules under fixed names into the temporary folder and deletes
# them, so two scripts that start together break each other. Each import gets a folder of its own.
_shared_tmp = tempfile.tempdir
tempfile.tempdir = tempfile.mkdtemp(prefix="pycells_")
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
shutil.rmtree(tempfile.tempdir, ignore_errors=True)
tempfile.tempdir = _shared_tmp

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


def write(layout, cells, folder="build/gds"):
    # One GDS a cell, each holding that cell's own tree only
    os.makedirs(folder, exist_ok=True)
    for cell in cells:
        options = db.SaveLayoutOptions()
        options.clear_cells()
        options.add_cell(cell.cell_index())
        layout.write(f"{folder}/{cell.name}.gds", options)
        box = cell.dbbox()
        print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um")


def name_net(cell, metal, text, x, y):
    # A text alone, with no pin shape: the extraction takes it as the net's name, not as a port
    layer, _ = LAYERS[metal]
    cell.shapes(cell.layout().layer(layer, 25)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


WIRING = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def net_areas(layout, cell):
    """Drawn area in um2 on each metal of every named net of a cell, from KLayout's connectivity of the
    metals and vias alone."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    stack = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]
    regions = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in stack}
    for lower, cut, upper in zip(stack[0::2], stack[1::2], stack[2::2]):
        l2n.connect(regions[lower])
        l2n.connect(regions[lower], regions[cut])
        l2n.connect(regions[cut], regions[upper])
    l2n.connect(regions["TopMetal1"])
    for metal in WIRING[:5]:
        texts = l2n.make_text_layer(layout.layer(LAYERS[metal][0], 25), f"{metal}_texts")
        l2n.connect(regions[metal], texts)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    scale = layout.dbu ** 2
    return {net.name: {metal: l2n.shapes_of_net(net, regions[metal], True).area() * scale for metal in WIRING}
            for net in circuit.each_net() if net.name}


def print_pairs(layout, cell, pairs):
    # The p and n wiring of each differential pair, for reading beside the layout
    areas = net_areas(layout, cell)
    for p, n in pairs:
        if p not in areas or n not in areas:
            raise SystemExit(f"{cell.name}: no drawn net named {p if p not in areas else n}")
        shown = [metal for metal in WIRING if areas[p][metal] or areas[n][metal]]
        each = ", ".join(f"{metal} {areas[p][metal]:.1f}/{areas[n][metal]:.1f}" for metal in shown)
        print(f"{cell.name} {p}/{n} um2: {each}")
