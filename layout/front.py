# Pulse generator front cells

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import Block  # noqa: E402

RAIL = 1.0
PITCH = 0.72


# supply rails
def rails(block, width, height, top=True):
    block.box("Metal1", 0, 0, width, RAIL)
    block.box("Metal2", 0, 0, width, RAIL)
    block.ptap(0.1, 0.11, width - 0.2, 0.78)
    stitch(block, width, RAIL / 2)
    block.pin("vss", "Metal2", 0, 0, width, RAIL)
    if not top:
        return
    block.box("Metal1", 0, height - RAIL, width, height)
    block.box("Metal2", 0, height - RAIL, width, height)
    # a 0.6 um tap keeps the buried layer above its 1 um minimum
    block.ntap(0.3, height - 0.84, width - 0.6, 0.6)
    stitch(block, width, height - RAIL / 2)
    block.pin("vdd_lo", "Metal2", 0, height - RAIL, width, height)


def stitch(block, width, y):
    x = 0.6
    while x + 0.6 < width:
        block.via(x, y, "Metal1", "Metal2", columns=2)
        x += 2.5


# signal port pad, returns the Metal2 landing point
def port(block, name, x, height=None):
    if height is None:
        pad, land = 0.9, 1.34
    else:
        pad, land = height - 1.5, height - 1.34
    block.box("Metal2", x - 0.4, land - 0.1, x + 0.4, land + 0.1)
    block.box("Via2", x - 0.095, land - 0.095, x + 0.095, land + 0.095)
    block.pin(name, "Metal3", x - 0.3, pad, x + 0.3, pad + 0.6)
    return x, land


# drain or source stripe up to Metal2
def tap(block, x, y):
    block.via(x, y, "Metal1", "Metal2")


# gate strap to Metal2
def strap_via(block, x, y):
    block.via(x, y, "Metal1", "Metal2", columns=2)


def stripe(block, x, y1, y2):
    block.box("Metal1", x - 0.08, y1, x + 0.08, y2)


# MIM cap with its lower left MIM corner at x, y
def mim(block, side, x, y):
    block.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)


# top plate out through TopVia1 on a Metal5 island, down to a lower metal
def top_plate_exit(block, x, y, bottom):
    block.box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    block.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    block.box("TopMetal1", x - 0.82, y - 1.0, x + 0.82, y + 0.64)
    block.via(x, y, bottom, "Metal4")
    block.box("Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def rsil(block, length, segments, x, y, mirror=False, rotate=0):
    params = {"w": "0.5u", "l": f"{length}u", "NumberOfSegments": segments,
              "SegmentConnection": "Serial", "SegmentSpacing": f"{PITCH}u"}
    block.pcell("rsil", params, x, y, mirror, rotate)


def draw_cml_buf(layout):
    block = Block(layout, "cml_buf")
    width, height = 10.0, 41.0
    centre = width / 2
    rails(block, width, height)

    # tail
    t_stripes, t_gates, _ = block.mos("nmos", 26, 0.3, 4, centre - 1.51, 2.2)
    for x in t_stripes[0::2]:
        stripe(block, x, 0.5, 2.2)
    t_strap = block.gate_bar(t_gates, 0.3, 8.7)
    block.box("Metal1", t_gates[0], t_strap - 0.13, 7.45, t_strap + 0.13)
    strap_via(block, 7.1, t_strap)
    x, y = port(block, "vbn", 7.1)
    block.wire("Metal2", [(x, y), (7.1, t_strap)])
    for x in t_stripes[1::2]:
        tap(block, x, 5.5)
    block.wire("Metal2", [(t_stripes[1], 5.5), (t_stripes[3], 5.5)])

    # pair, ABBA
    bottom, top = 10.0, 15.0
    origins = {"m1a": 2.28, "m2a": 3.89, "m2b": 5.3, "m1b": 6.91}
    fingers = {}
    for name, x in origins.items():
        fingers[name] = block.mos("nmos", 5, 0.13, 1, x, bottom)
    m1_strap = 0
    for name in ("m1a", "m1b"):
        m1_strap = block.gate_bar(fingers[name][1], 0.13, bottom, above=False)
    m2_strap = 0
    for name in ("m2a", "m2b"):
        m2_strap = block.gate_bar(fingers[name][1], 0.13, top)
    drain = {"m1a": 0, "m2a": 1, "m2b": 0, "m1b": 1}

    # tail node
    y_tail = 11.0
    sources = [fingers[n][0][1 - drain[n]] for n in origins]
    for x in sources:
        tap(block, x, y_tail)
    block.wire("Metal2", [(sources[0], y_tail), (sources[-1], y_tail)])
    block.wire("Metal2", [(centre, 5.5), (centre, y_tail)])

    # inputs
    block.box("Metal1", 0.15, m1_strap - 0.13, fingers["m1b"][1][0] + 0.13, m1_strap + 0.13)
    strap_via(block, 0.5, m1_strap)
    x, y = port(block, "in_p", 0.5, height)
    block.wire("Metal2", [(0.5, m1_strap), (x, y)])
    block.box("Metal1", fingers["m2a"][1][0] - 0.13, m2_strap - 0.13, 9.85, m2_strap + 0.13)
    strap_via(block, 9.5, m2_strap)
    x, y = port(block, "in_n", 9.5, height)
    block.wire("Metal2", [(9.5, m2_strap), (x, y)])

    # loads, mirrored about the centre
    r_bottom = 16.2
    r_length = 22.8
    rsil(block, r_length, 5, centre - 1.2 - 4 * PITCH - 0.25, r_bottom + r_length, mirror=True)
    rsil(block, r_length, 5, centre + 1.2 + 4 * PITCH + 0.25, r_bottom + r_length, rotate=180)
    for x in (centre - 1.2 - 4 * PITCH, centre + 1.2 + 4 * PITCH):
        block.box("Metal1", x - 0.23, r_bottom + r_length + 0.07, x + 0.23, height - 0.5)
    r_end = r_bottom - 0.2

    # outputs
    y_n, y_p = 12.5, 14.0
    out_n = [fingers["m1a"][0][0], fingers["m1b"][0][1]]
    out_p = [fingers["m2a"][0][1], fingers["m2b"][0][0]]
    for x in out_n:
        tap(block, x, y_n)
    for x in out_p:
        tap(block, x, y_p)
    x_n, x_p = 1.4, 8.6
    block.wire("Metal2", [(x_n, y_n), (out_n[1], y_n)])
    block.wire("Metal2", [(out_p[0], y_p), (x_p, y_p)])
    tap(block, centre - 1.2, r_end)
    tap(block, centre + 1.2, r_end)
    block.wire("Metal2", [(centre - 1.2, r_end), (centre - 1.2, y_n)])
    block.wire("Metal2", [(centre + 1.2, r_end), (centre + 1.2, y_p)])
    x, y = port(block, "out_n", x_n)
    block.wire("Metal2", [(x, y), (x_n, y_n)])
    x, y = port(block, "out_p", x_p)
    block.wire("Metal2", [(x, y), (x_p, y_p)])
    return block.cell


def draw_trip_ref(layout):
    block = Block(layout, "trip_ref")
    width, height = 39.0, 18.1
    rails(block, width, height)

    # nmos, tops at 3.4
    m4, m4_gates, _ = block.mos("nmos", 0.5, 0.13, 1, 0.4, 2.9)
    m1, m1_gates, _ = block.mos("nmos", 1, 0.3, 1, 2.0, 2.4)
    stripe(block, m4[0], 0.5, 2.9)
    stripe(block, m1[0], 0.5, 2.4)
    m4_strap = block.gate_bar(m4_gates, 0.13, 3.4)
    block.gate_bar(m1_gates, 0.3, 3.4)

    # M4 diode
    block.box("Metal1", m4_gates[0] - 0.13, m4_strap - 0.13, m4[1] + 0.08, m4_strap + 0.13)
    stripe(block, m4[1], 3.3, m4_strap)

    # vbn
    block.box("Metal1", m1_gates[0] - 0.13, m4_strap - 0.13, 4.25, m4_strap + 0.13)
    strap_via(block, 3.9, m4_strap)
    x, y = port(block, "vbn", 3.9)
    block.wire("Metal2", [(x, y), (3.9, m4_strap)])

    # pmos, tops at height - 1.6
    p_top = height - 1.6
    m3, m3_gates, _ = block.mos("pmos", 1, 0.13, 1, 0.4, p_top - 1)
    m2, m2_gates, _ = block.mos("pmos", 1, 0.13, 1, 2.0, p_top - 1)
    stripe(block, m3[0], p_top, height - 0.5)
    stripe(block, m2[0], p_top, height - 0.5)
    block.gate_bar(m3_gates, 0.13, p_top - 1, above=False)
    p_strap = block.gate_bar(m2_gates, 0.13, p_top - 1, above=False)
    block.box("Metal1", m3_gates[0] - 0.13, p_strap - 0.13, m2[1] + 0.08, p_strap + 0.13)
    stripe(block, m2[1], p_strap, p_top - 0.9)
    block.box("NWell", 0.0, p_top - 2.2, 4.6, height)

    # bias_p
    tap(block, m1[1], 2.9)
    strap_via(block, 2.4, p_strap)
    x, y = port(block, "bias_p", m1[1])
    block.wire("Metal2", [(x, y), (m1[1], p_strap), (2.4, p_strap)])

    # bias_n
    tap(block, m4[1], 3.15)
    tap(block, m3[1], p_top - 0.5)
    x, y = port(block, "bias_n", m4[1])
    block.wire("Metal2", [(x, y), (m3[1], p_top - 0.5)])

    # C1, bias_n over vss
    c1_x, c2_x, c_y = 6.15, 23.05, 1.0
    mim(block, 15, c1_x, c_y)
    for x in (7.0, 12.0, 17.0):
        block.via(x, 0.7, "Metal2", "Metal5", columns=3)
    top_plate_exit(block, 4.41, 8.21, "Metal1")
    block.box("TopMetal1", 3.59, 7.21, c1_x + 1.0, 8.85)
    block.box("Metal1", m4[1] - 0.15, 8.21 - 0.13, 4.41, 8.21 + 0.13)
    tap(block, m4[1], 8.21)

    # C2, vdd_lo over bias_p
    mim(block, 15, c2_x, c_y)
    block.via(c2_x - 0.3, 5.0, "Metal2", "Metal5")
    block.wire("Metal2", [(m1[1], 5.0), (c2_x - 0.3, 5.0)])
    for x in (26.0, 30.5, 35.0):
        top_plate_exit(block, x, height - 0.65, "Metal2")
        block.box("TopMetal1", x - 0.82, c_y + 14.0, x + 0.82, height - 0.65)
    return block.cell


def draw_cml2cmos(layout):
    block = Block(layout, "cml2cmos")
    width, height = 15.2, 48.0
    rails(block, width, height)

    # nmos, tops at 7.0
    m5, m5_gates, _ = block.mos("nmos", 10, 0.13, 2, 0.4, 2.0)
    m3, m3_gates, _ = block.mos("nmos", 4, 0.13, 1, 3.3, 3.0)
    m1, m1_gates, _ = block.mos("nmos", 3, 0.13, 3, 5.3, 6.0)
    for x, y in ((m5[0], 2.0), (m5[2], 2.0), (m3[1], 3.0), (m1[1], 6.0), (m1[3], 6.0)):
        stripe(block, x, 0.5, y)
    n_strap = 0
    for gates in (m5_gates, m3_gates, m1_gates):
        n_strap = block.gate_bar(gates, 0.13, 7.0)

    # pmos, bottoms at 8.5
    m6, m6_gates, _ = block.mos("pmos", 20, 0.13, 4, 0.4, 8.5)
    m4, m4_gates, _ = block.mos("pmos", 8, 0.13, 2, 3.3, 8.5)
    m2, m2_gates, _ = block.mos("pmos", 6, 0.13, 3, 5.3, 8.5)
    for x, y in ((m6[0], 13.5), (m6[2], 13.5), (m6[4], 13.5), (m4[0], 12.5), (m4[2], 12.5),
                 (m2[1], 10.5), (m2[3], 10.5)):
        stripe(block, x, y, 14.5)
    p_strap = 0
    for gates in (m6_gates, m4_gates, m2_gates):
        p_strap = block.gate_bar(gates, 0.13, 8.5, above=False)

    # local vdd_lo bus
    block.box("Metal1", 0.2, 14.0, 7.2, 15.0)
    block.ntap(0.4, 14.2, 6.6, 0.6)
    block.box("NWell", 0.0, 7.9, 7.45, 15.04)

    # one pSD region over the row to avoid notches between devices
    block.box("pSD", 0.22, 8.2, 7.31, 13.8)
    # the bus takes the whole inverter chain current, so the strap is 1 um wide
    block.via(3.0, 14.5, "Metal1", "Metal2", columns=2, rows=2)
    block.wire("Metal2", [(3.0, 14.5), (3.0, height - 0.5)], width=1.0)

    # square
    block.box("Metal1", m5_gates[0] - 0.13, n_strap - 0.13, m5_gates[-1] + 0.13, p_strap + 0.13)
    strap_via(block, 2.2, p_strap)
    tap(block, m3[0], 5.0)
    tap(block, m4[1], 10.5)
    block.wire("Metal2", [(2.2, p_strap), (m3[0], p_strap)])
    block.wire("Metal2", [(m3[0], 5.0), (m3[0], 10.5), (m4[1], 10.5)])

    # out
    tap(block, m5[1], 4.5)
    tap(block, m6[1], 11.0)
    tap(block, m6[3], 11.0)
    x, y = port(block, "out", m5[1])
    block.wire("Metal2", [(x, y), (m5[1], 11.0), (m6[3], 11.0)])

    # decision
    block.box("Metal1", m3_gates[0] - 0.13, n_strap - 0.13, m3_gates[0] + 0.13, p_strap + 0.13)
    block.box("Metal1", m3_gates[0] - 0.13, n_strap - 0.13, 4.95, n_strap + 0.13)
    strap_via(block, 4.6, n_strap)
    for x in (m1[0], m1[2]):
        tap(block, x, 6.5)
    for x in (m2[0], m2[2]):
        tap(block, x, 9.5)
    x, y = port(block, "decision", m1[0])
    block.wire("Metal2", [(x, y), (m1[0], 9.5), (m2[2], 9.5)])
    block.wire("Metal2", [(m1[0], 6.5), (m1[2], 6.5)])
    block.wire("Metal2", [(4.6, n_strap), (m1[0], n_strap)])

    # coupling caps, in on both top plates
    mim(block, 6.5, 7.95, 1.4)
    mim(block, 5, 7.35, 10.25)
    block.box("TopMetal1", 8.5, 7.5, 12.0, 10.5)
    top_plate_exit(block, 9.81, 16.66, "Metal2")
    block.box("TopMetal1", 8.99, 15.0, 10.63, 16.5)

    # gate_n, M1 to C1
    block.box("Metal1", m1_gates[-1], n_strap - 0.13, 7.4, n_strap + 0.13)
    strap_via(block, 7.05, n_strap)
    block.wire("Metal2", [(7.05, n_strap), (7.05, 9.95)])
    block.via(7.05, 9.95, "Metal2", "Metal5")

    # gate_p, M2 to C2
    block.box("Metal1", m2_gates[-1], p_strap - 0.13, 7.695, p_strap + 0.13)
    block.via(7.55, p_strap, "Metal1", "Metal5")

    # bias resistors, ten folds each
    r_x, r_y = 0.4, 18.0
    rsil(block, 28, 10, r_x, r_y)
    rsil(block, 28, 10, r_x + 10 * PITCH, r_y)
    heads = [r_x + 0.25 + k * PITCH for k in (0, 9, 10, 19)]
    r_end = r_y - 0.2

    # bias_n, R1 to C1
    tap(block, heads[0], r_end)
    x, y = port(block, "bias_n", heads[0], height)
    block.wire("Metal2", [(heads[0], r_end), (x, y)])
    block.wire("Metal1", [(heads[1], r_end), (heads[1], 15.55)])
    block.via(heads[1], 15.55, "Metal1", "Metal5")

    # bias_p, R2 to C2
    tap(block, heads[2], r_end)
    x, y = port(block, "bias_p", heads[2], height)
    block.wire("Metal2", [(heads[2], r_end), (x, y)])
    tap(block, heads[3], r_end)
    block.wire("Metal2", [(heads[3], r_end), (heads[3], 8.2)])
    block.via(heads[3], 8.2, "Metal2", "Metal5")

    # in
    x, y = port(block, "in", 9.81, height)
    block.wire("Metal2", [(9.81, 16.66), (x, y)])
    return block.cell
