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

import klayout.db as db

from shapes import (LAYERS, TAP, bands, device, gate_contact, gate_head, head_via, label, lines_beyond, name_net, place,
                    print_pairs, rect, snap, strap, strip_via, tap_column, tap_ring, top_via, trunk, turned_device, via,
                    via_stack, write)


# HELPERS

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
            rect(top, "Metal2", devs[1]["active"].left, line[0], width - 3.6, line[1])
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

    # TOP SOURCES
    # A is XTOPN (TOPN), B is XTOPP (TOPP), D a dummy tied to AVDD, in two rows like the sinks that
    # turn their gate heads towards each other onto one VBP line.
    source_x = [axis - 19.54 + i * 6.68 for i in range(6)]
    source_y = tail_dev["active"].top + 2.1
    sources = {}
    for row, pattern, y, up in (("bottom", "DBAABD", source_y, True), ("top", "DABBAD", source_y + 8.2, False)):
        devs = sources[row] = [device(top, "pmosHV", "6u", "4u", 1, x, y, mirror=i >= 3) for i, x in enumerate(source_x)]
        topp, avdd, topn = bands(devs[0], 3)
        rect(top, "Metal2", ring_x1, avdd[0], ring_x2, avdd[1])
        ring_via(avdd)
        for _, _, head in strap_row(top, devs, pattern, up, avdd, [0, 1], [0], [1], topp, topn):
            head_via(top, head)
    source_tracks = [bands(sources[row][0], 3) for row in ("bottom", "top")]
    source_top = sources["top"][0]["active"].top
    rect(top, "pSD", source_x[0] - 0.18, source_y - 0.4, sources["top"][5]["active"].right + 0.18, source_top + 0.4)

    # The VBP line between the rows meets the tail's VBP line through a Metal3 riser
    vbp_riser = axis + 18.0
    vbp_gap = (sources["bottom"][0]["active"].top + 0.3, sources["top"][0]["active"].bottom - 0.3)
    rect(top, "Metal2", sources["bottom"][1]["active"].left, vbp_gap[0], vbp_riser + 0.5, vbp_gap[1])
    trunk(top, vbp_riser, vbp_line[0], vbp_gap[1], [vbp_line, vbp_gap])

    # PMOS CASCODES
    cascode_y = source_top + 2.2
    cascodes = [(-1, device(top, "pmosHV", "20u", "0.8u", 2, axis - 4.66, cascode_y)),
                (1, device(top, "pmosHV", "20u", "0.8u", 2, axis + 2.0, cascode_y, mirror=True))]
    upper_out, upper_mid, _ = bands(cascodes[0][1], 3)
    (vbpc_line,) = lines_beyond(cascodes[0][1], False, [(0.3, 0.9)])
    rect(top, "Metal2", left_end, vbpc_line[0], cascodes[1][1]["active"].right, vbpc_line[1])
    for side, cascode in cascodes:
        strap(top, cascode, upper_mid, [0, 2], axis + side * 9.0, inner(cascode, side))
        strap(top, cascode, upper_out, [1], axis + side * 1.0, outer(cascode, side))
        head_via(top, gate_head(top, cascode, False))

        # Top source drain up to its cascode, both trunks from the lowest track so they match
        track = 2 if side < 0 else 0
        trunk(top, axis + side * 8.5, source_tracks[0][0][0], upper_mid[1],
              [source_tracks[0][track], source_tracks[1][track], upper_mid])
        name_net(top, "Metal3", "TOPN" if side < 0 else "TOPP", axis + side * 8.5, sum(upper_mid) / 2)
    avdd_ring_y2 = cascodes[0][1]["active"].top + 1.4 + TAP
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
    # The input trunks stand side by side beyond the pair's right dummies, where both gate lines of
    # each row reach them, so neither input feed crosses the pair.
    pins = {"VOP": middle + 16, "VIN": middle + 8, "CMC": middle, "VIP": middle - 8, "VON": middle - 16}
    feeds = {"VOP": axis + 1.5, "VIN": width - 5.7, "CMC": axis, "VIP": width - 4.1, "VON": axis - 1.5}
    for side in (-1, 1):
        trunk(top, axis + side * 12, pair_tracks[0][1][0], tail_net[1],
              [tail_net, pair_tracks[0][1], pair_tracks[1][1]])
        fold = 2 if side < 0 else 0
        trunk(top, axis + side * 5.5, sink_tracks[0][fold][0], pair_tracks[1][fold][1],
              [sink_tracks[0][fold], sink_tracks[1][fold], ncas_fold, pair_tracks[0][fold], pair_tracks[1][fold]])
        name_net(top, "Metal3", "FOLDN" if side < 0 else "FOLDP", axis + side * 5.5, sum(ncas_fold) / 2)
        out = pins["VON" if side < 0 else "VOP"]
        trunk(top, axis + side * 1.5, min(ncas_out[0], out - 0.5), upper_out[1], [ncas_out, upper_out])
        net, pin = ("B", "VIN") if side < 0 else ("A", "VIP")
        taps = [gate_lines[("bottom", net)], gate_lines[("top", net)]]
        trunk(top, feeds[pin], min(taps[0][0], pins[pin] - 0.5), max(taps[1][1], pins[pin] + 0.5), taps)
    trunk(top, axis, cmc_line[0], pins["VOP"] + 0.5, [cmc_line], width=0.8)

    # RIGHT PINS
    # Each feed of a pair starts at the trunk further from the edge, so the two are of one length
    # and each crosses the other's trunk once.
    starts = {"VOP": feeds["VON"], "VON": feeds["VON"], "VIN": feeds["VIN"], "VIP": feeds["VIN"], "CMC": feeds["CMC"]}
    for name, y in pins.items():
        x = feeds[name]
        via_stack(top, 3, 4, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        rect(top, "Metal4", starts[name] - 0.4, y - 0.5, width, y + 0.5)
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

    # The array is point symmetric about its centre with P and N exchanged. Ci1 fills rows 1 to 4 as
    # top-plate strips, P N P N, so each side has one row beside a mixed row and one inside, and
    # the same joiner length; the other groups share rows 0 and 5.
    plates = {
        "CIP": ("sum_p", "OUTP"), "CIN": ("sum_n", "OUTN"), "CSP": ("tp", "bp"), "CSN": ("tn", "bn"),
        "CCP": ("OUTP", "cmc"), "CCN": ("OUTN", "cmc"), "CMP": ("cma_p", "cmb_p"), "CMN": ("cma_n", "cmb_n"),
    }
    ci_rows = {1: "CIP", 2: "CIN", 3: "CIP", 4: "CIN"}
    upper_mix = ["CMP", "CCP", "CSP", "CSN", "CSP", "CSN", "CCN", "CMN"]
    lower_mix = upper_mix[::-1]

    # Nets in mirrored order, so each P net has the neighbours of its N twin
    channel = ["bp", "cmb_p", "cma_p", "OUTP", "tp", "cmc", "tn", "OUTN", "cma_n", "cmb_n", "bn"]
    # Joiners of a pair side by side, so their runs to the array differ by one joiner pitch
    joiners = {"OUTP": (3.0, mid + 16), "OUTN": (3.6, mid - 16), "sum_p": (4.2, mid + 8),
               "sum_n": (4.8, mid - 8), "cmc": (5.4, mid)}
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

        # The inner summing row of each side also feeds the top-plate and reset switches. Both feeds
        # run to the further summing track, so they are of one length and each crosses the other's.
        if row in (2, 3):
            x, y = x2 + gap_via, y0 + 3.0
            rect(top, "TopMetal1", x2 - 0.5, y - 0.82, x, y + 0.82)
            top_via(top, x, y)
            via(top, 4, 5, x, y)
            rect(top, "Metal4", x, y - 0.15, max(track_x["sum_p"], track_x["sum_n"]) + 0.2, y + 0.15)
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
        if net in ("tp", "tn", "bp", "bn"):
            name_net(top, "Metal3", net, x, (low + high) / 2)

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
    # Every other port is a pin of one leaf, labelled again here on a copy of its pin shape. A text
    # with no pin shape names an inner net of its leaf and stays there.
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
                box = next((pin.dbox for pin in pins if pin.dbox.contains(where)), None)
                if box is None:
                    continue
                box = box.moved(shift)
                label(top, metal, name, box.left, box.bottom, box.right, box.top)
                rect(top, metal, box.left, box.bottom, box.right, box.top)
    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    ota, network = draw_ota1(layout), draw_network(layout)
    write(layout, [ota, network, draw_integrator1(layout, ota, network)])
    print_pairs(layout, ota, [("VIP", "VIN"), ("VOP", "VON"), ("FOLDP", "FOLDN"), ("TOPP", "TOPN")])
    print_pairs(layout, network, [("sum_p", "sum_n"), ("OUTP", "OUTN"), ("INP", "INN"), ("tp", "tn"), ("bp", "bn")])


if __name__ == "__main__":
    main()
