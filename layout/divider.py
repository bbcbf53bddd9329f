# Divider leaf cells

from parts import Block

RAIL = 1.0


class Unit:
    """One MOS PCell in a row, with its stripe and gate x centres."""

    def __init__(self, block, w, l, ng, x, y, mirror=False):
        params = {"w": f"{round(w, 3)}u", "l": f"{l}u", "ng": ng}
        pitch = 0.16 + 2 * 0.11 + l
        self.width = 0.3 + ng * pitch
        self.x1, self.x2 = x, x + self.width
        self.y1, self.y2 = y, y + w / ng
        self.l = l
        if mirror:
            block.pcell("nmos", params, x + self.width, y, mirror=True, rotate=180)
            stripes = [x + self.width - 0.15 - i * pitch for i in range(ng + 1)]
            gates = [x + self.width - 0.34 - l / 2 - i * pitch for i in range(ng)]
        else:
            block.pcell("nmos", params, x, y)
            stripes = [x + 0.15 + i * pitch for i in range(ng + 1)]
            gates = [x + 0.34 + l / 2 + i * pitch for i in range(ng)]
        # stripe index as drawn by the PCell: even one terminal, odd the other
        self.stripes = list(enumerate(stripes))
        self.gates = sorted(gates)
        self.centre = (self.x1 + self.x2) / 2

    def even(self):
        return [x for i, x in self.stripes if i % 2 == 0]

    def odd(self):
        return [x for i, x in self.stripes if i % 2 == 1]


def via12(block, x, y, metal1="v", metal2="h"):
    """Single Via1 with pads only as wide as the lines it joins (v or h)."""
    block.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if metal1 == "v":
        block.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    else:
        block.box("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    if metal2 == "h":
        block.box("Metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    else:
        block.box("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def rails(block, width, height, top=True):
    block.ptap(0.05, 0.11, width - 0.1, 0.78)
    block.box("Metal1", 0, 0, width, RAIL)
    block.box("Metal2", 0, 0, width, RAIL)
    block.pin("vss", "Metal2", 0, 0, width, RAIL)
    if top:
        block.box("Metal1", 0, height - RAIL, width, height)
        block.box("Metal2", 0, height - RAIL, width, height)
        block.pin("vdd_lo", "Metal2", 0, height - RAIL, width, height)

    # rail vias every 2 um
    count = int((width - 1.0) / 2.0) + 1
    step = (width - 1.0) / max(count - 1, 1)
    for i in range(count):
        x = 0.5 + i * step
        block.via(x, RAIL / 2, "Metal1", "Metal2", columns=2)
        if top:
            block.via(x, height - RAIL / 2, "Metal1", "Metal2", columns=2)


def port(block, name, x, y_pad, y_via, bottom):
    """Metal3 port pad with its via stack down to the given metal."""
    lower, upper = sorted([bottom, "Metal3"], key=lambda name: int(name[-1]))
    block.via(x, y_via, lower, upper)
    block.wire("Metal3", [(x, y_pad), (x, y_via)], width=0.3)
    block.pin(name, "Metal3", x - 0.3, y_pad - 0.3, x + 0.3, y_pad + 0.3)


def tie_dummy(block, unit, strap_y):
    """Gate, source and drain of a dummy joined on Metal1 at the strap."""
    for _, x in unit.stripes:
        block.box("Metal1", x - 0.08, min(strap_y, unit.y1), x + 0.08, max(strap_y, unit.y2))
    left = min(x for _, x in unit.stripes)
    right = max(x for _, x in unit.stripes)
    block.box("Metal1", left - 0.08, strap_y - 0.13, right + 0.08, strap_y + 0.13)


def spine(block, x, y1, y2):
    """Substrate tap strip with Metal1 down to the vss rail."""
    block.ptap(x, y1, 0.5, y2 - y1)
    block.box("Metal1", x, RAIL - 0.1, x + 0.5, y2)


def resistor_pair(block, centre, gap, w, length, segments, y):
    """Two series rsil chains mirrored about the centre.

    Each chain starts low on its inner segment and ends high on its outer one.
    Returns, per side, the x centres of the inner and the outer segment."""
    pitch = w + 0.3
    heads = {}
    for side in (-1, 1):
        xs = []
        for i in range(segments):
            x = centre + gap / 2 + i * pitch if side > 0 else centre - gap / 2 - w - i * pitch
            block.pcell("rsil", {"w": f"{w}u", "l": f"{length}u"}, x, y)
            xs.append(x)
        lower = (y - 0.33, y - 0.07)
        upper = (y + length + 0.07, y + length + 0.33)
        # join heads in a meander, inner segment first
        for i in range(segments - 1):
            y1, y2 = upper if i % 2 == 0 else lower
            a, b = sorted([xs[i], xs[i + 1]])
            block.box("Metal1", a + 0.02, y1, b + w - 0.02, y2)
        heads[side] = (xs[0] + w / 2, xs[-1] + w / 2)
    return heads


def pair_row(block, units):
    """Gates, drains and sources of one ABBA pair row, A driving q_n and B
    q_p. Returns the heights of the q_n, source and q_p lines and of the A
    and B gate lines."""
    y = units[0].y1
    # q_n low and q_p high in both pair rows, which balances their extracted loads
    q_n, source, q_p = y + 0.7, y + 2.0, y + 3.3
    strap = units[0].y2 + 0.40
    gate_a, gate_b = strap + 0.7, strap + 1.4
    for unit in units:
        block.gate_bar(unit.gates, 0.2, unit.y2, above=True)
        if unit.kind == "dummy":
            tie_dummy(block, unit, strap)
            continue
        for x in unit.even():
            via12(block, x, source)
        for x in unit.odd():
            via12(block, x, q_n if unit.kind == "A" else q_p)
        target = gate_a if unit.kind == "A" else gate_b
        block.wire("Metal1", [(unit.centre, strap), (unit.centre, target)], width=0.21)
        via12(block, unit.centre, target)
    for line in (q_n, q_p, gate_a, gate_b):
        block.wire("Metal2", [(units[1].x1, line), (units[4].x2, line)])
    return q_n, source, q_p, gate_a, gate_b


def draw_cml_latch(layout):
    b = Block(layout, "cml_latch")
    width, height = 16.6, 42.6
    centre = width / 2

    # tail source, rotated so its long fingers lie flat
    tail = Block(layout, "cml_latch_tail")
    tail_unit = Unit(tail, 54, 0.3, 5, 0, 0)
    tail.gate_bar(tail_unit.gates, 0.3, 0, above=False)
    tail_x, tail_top = 3.2, 5.02
    b.place(tail.cell, tail_x, tail_top, rotate=270)
    tail_stripes = [tail_top - x for _, x in tail_unit.stripes]
    vss_stripes, tail_net_stripes = tail_stripes[0::2], tail_stripes[1::2]

    # clock pair, ABBA with the right half mirrored
    clock_y, clock_gap, clock_w = 7.8, 0.6, 4.0
    clock_width = 2 * 0.93 + 4 * 2.19 + 5 * clock_gap
    x = centre - clock_width / 2
    clock = []
    for kind, mirror in [("dummy", False), ("A", False), ("B", False),
                         ("B", True), ("A", True), ("dummy", True)]:
        if kind == "dummy":
            unit = Unit(b, clock_w, 0.25, 1, x, clock_y, mirror)
        else:
            unit = Unit(b, 12, 0.25, 3, x, clock_y, mirror)
        unit.kind = kind
        clock.append(unit)
        x = unit.x2 + clock_gap

    # cross and track pairs, ABBA
    pair_gap = 0.8
    pair_width = 2 * 0.88 + 4 * 1.46 + 5 * pair_gap
    rows = {}
    for name, y in [("cross", 12.8), ("track", 19.2)]:
        x = centre - pair_width / 2
        units = []
        for kind in ["dummy", "A", "B", "B", "A", "dummy"]:
            if kind == "dummy":
                unit = Unit(b, 4, 0.2, 1, x, y)
            else:
                unit = Unit(b, 8, 0.2, 2, x, y)
            unit.kind = kind
            units.append(unit)
            x = unit.x2 + pair_gap
        rows[name] = units
    cross, track = rows["cross"], rows["track"]

    # channels between units
    def channel(units, i):
        return (units[i].x2 + units[i + 1].x1) / 2

    c0, c1, c2, c3, c4 = [channel(cross, i) for i in range(5)]
    k1, k3 = channel(clock, 1), channel(clock, 3)

    # rails and substrate strips
    rails(b, width, height)
    spine(b, 0.15, 1.35, 23.2)
    spine(b, width - 0.65, 1.35, 23.2)

    # tail: sources to the rail, drains up on Metal2
    for x in [4.0, 6.9, 9.7, 12.6, 13.6]:
        b.wire("Metal2", [(x, 0.5), (x, vss_stripes[0])])
        for y in vss_stripes:
            via12(b, x, y, "h", "v")
    drop = 5.6
    for x in [k1, centre, k3]:
        b.wire("Metal2", [(x, tail_net_stripes[-1]), (x, drop)])
        for y in tail_net_stripes:
            via12(b, x, y, "h", "v")
    for x in [k1, k3]:
        via12(b, x, drop, "v", "v")
        b.wire("Metal1", [(x, drop), (x, clock_y + 0.7)], width=0.21)

    # vbn to the tail gate strap
    strap_x = tail_x - 0.40
    port(b, "vbn", strap_x, 1.2, 1.55, "Metal1")
    b.wire("Metal1", [(strap_x, 1.55), (strap_x, 2.5)])

    # clock gates: A to clk_p, B to clk_n
    clk_p_y, clk_n_y = 7.0, 6.3
    strap = clock_y - 0.40
    for unit in clock:
        b.gate_bar(unit.gates, 0.25, clock_y, above=False)
        if unit.kind == "dummy":
            tie_dummy(b, unit, strap)
            continue
        target = clk_p_y if unit.kind == "A" else clk_n_y
        b.wire("Metal1", [(unit.centre, strap), (unit.centre, target)], width=0.21)
        via12(b, unit.centre, target)
    clk_x = 1.1
    for name, x, y in [("clk_p", clk_x, clk_p_y), ("clk_n", width - clk_x, clk_n_y)]:
        port(b, name, x, 1.2, 1.55, "Metal1")
        b.wire("Metal1", [(x, 1.55), (x, clk_p_y)], width=0.21)
        via12(b, x, y)
    for y in (clk_p_y, clk_n_y):
        b.wire("Metal2", [(clk_x, y), (width - clk_x, y)])

    # clock row drains and sources
    tail_y, hold_y, track_y = clock_y + 0.7, clock_y + 2.0, clock_y + 3.3
    b.wire("Metal2", [(clock[1].x1, tail_y), (clock[4].x2, tail_y)])
    b.wire("Metal2", [(clock[1].x1, hold_y), (clock[4].x2, hold_y)])
    b.wire("Metal2", [(clock[1].x1, track_y), (clock[4].x2, track_y)])
    for unit in clock[1:5]:
        for x in unit.even():
            via12(b, x, tail_y)
        drain_y = track_y if unit.kind == "A" else hold_y
        for x in unit.odd():
            via12(b, x, drain_y)
    for x in [k1, k3]:
        via12(b, x, tail_y)

    # dummies of the clock row to the substrate strips
    for unit, edge in [(clock[0], 0.4), (clock[-1], width - 0.4)]:
        outer = min(x for _, x in unit.stripes) if edge < centre else max(x for _, x in unit.stripes)
        b.wire("Metal1", [(edge, hold_y), (outer, hold_y)], width=0.3)

    # cross row: A is M5 (gate q_p, drain q_n), B is M6 (gate q_n, drain q_p)
    cross_q_n, cross_hold, cross_q_p, gate_p, gate_n = pair_row(b, cross)
    b.wire("Metal2", [(cross[1].x1, cross_hold), (cross[4].x2, cross_hold)])

    # track row: A is M3 (gate d_p, drain q_n), B is M4 (gate d_n, drain q_p)
    track_q_n, track_source, track_q_p, d_p_y, d_n_y = pair_row(b, track)
    b.wire("Metal2", [(c0, track_source), (c4, track_source)])

    # dummies of both pair rows to the substrate strips
    for units in (cross, track):
        middle = (units[0].y1 + units[0].y2) / 2
        b.wire("Metal1", [(0.4, middle), (units[0].stripes[0][1], middle)], width=0.3)
        b.wire("Metal1", [(units[-1].stripes[-1][1], middle), (width - 0.4, middle)], width=0.3)

    # track node down the outer channels to the clock drains
    jump = clock_y + 4.0 + 0.44
    for x in (c0, c4):
        via12(b, x, track_source)
        b.wire("Metal1", [(x, track_source), (x, jump)], width=0.21)
        via12(b, x, jump, "v", "v")
        b.wire("Metal2", [(x, jump), (x, track_y)])

    # hold node down the centre channel
    via12(b, centre, cross_hold)
    b.wire("Metal1", [(centre, cross_hold), (centre, hold_y)], width=0.21)
    via12(b, centre, hold_y)

    # loads, q ends inner and low, supply ends outer and high
    res_y, res_length = 27.6, 11.36
    heads = resistor_pair(b, centre, 3.5, 1.0, res_length, 5, res_y)
    for side in (-1, 1):
        outer = heads[side][1]
        b.box("Metal1", outer - 0.48, res_y + res_length + 0.07, outer + 0.48, height - RAIL)

    # q and d lines, mirrored about the centre
    pad_y, pad_via = height - 1.2, height - 1.55
    lines = {"q_p": centre - 1.35, "d_p": centre - 0.45, "d_n": centre + 0.45, "q_n": centre + 1.35}
    for name, x in lines.items():
        port(b, name, x, pad_y, pad_via, "Metal2")
    jog = 26.4
    head_y = res_y - 0.2
    for name, channel_x, side, taps in [("q_p", c1, -1, (track_q_p, gate_p, cross_q_p)),
                                        ("q_n", c3, 1, (track_q_n, gate_n, cross_q_n))]:
        x = lines[name]
        inner = heads[side][0]
        b.box("Metal1", min(inner, x), head_y - 0.13, max(inner, x), head_y + 0.13)
        via12(b, x, head_y, "h", "v")
        b.wire("Metal2", [(x, pad_via), (x, jog), (channel_x, jog)])
        via12(b, channel_x, jog)
        b.wire("Metal1", [(channel_x, jog), (channel_x, min(cross_q_p, cross_q_n))], width=0.21)
        for y in taps:
            via12(b, channel_x, y)
    drop_y = 25.7
    for name, y in [("d_p", d_p_y), ("d_n", d_n_y)]:
        x = lines[name]
        b.wire("Metal2", [(x, pad_via), (x, drop_y)])
        via12(b, x, drop_y, "v", "v")
        b.wire("Metal1", [(x, drop_y), (x, d_p_y)], width=0.21)
        via12(b, x, y)

    return b.cell


class Mirror:
    """Draws on one side of a cell, mirrored about its vertical axis when flip is set."""

    def __init__(self, block, width, flip):
        self.block, self.width, self.flip = block, width, flip

    def x(self, x):
        return self.width - x if self.flip else x

    def box(self, name, x1, y1, x2, y2):
        self.block.box(name, self.x(x1), y1, self.x(x2), y2)

    def wire(self, name, points, width=None):
        self.block.wire(name, [(self.x(x), y) for x, y in points], width)

    def via(self, x, y, bottom, top):
        self.block.via(self.x(x), y, bottom, top)

    def via12(self, x, y, metal1="v", metal2="h"):
        via12(self.block, self.x(x), y, metal1, metal2)

    def pcell(self, kind, params, x, y, size):
        self.block.pcell(kind, params, self.x(x + size) if self.flip else x, y)

    def pin(self, name, metal, x, y):
        x = self.x(x)
        self.block.pin(name, metal, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def meander(side, xs, w, length, y, first_low):
    """Series rsil segments at xs joined head to head, the first free at its lower end if first_low."""
    for x in xs:
        side.pcell("rsil", {"w": f"{w}u", "l": f"{length}u"}, x, y, w)
    lower = (y - 0.33, y - 0.07)
    upper = (y + length + 0.07, y + length + 0.33)
    for i in range(len(xs) - 1):
        y1, y2 = upper if (i % 2 == 0) == first_low else lower
        a, b = sorted([xs[i], xs[i + 1]])
        side.box("Metal1", a + 0.02, y1, b + w - 0.02, y2)


def top_plate(side, x, y, cap_bottom):
    """TopMetal1 from a cap's top plate down to a TopVia1 on a Metal5 island at x, y."""
    side.box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, cap_bottom + 1.8)
    side.box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    side.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def draw_lo_buf(layout):
    b = Block(layout, "lo_buf")
    width, height = 57.0, 75.2
    centre = width / 2
    rails(b, width, height)

    # pair row, ABBA: A is M1 (gate g_p, drain d_n), B is M2 (gate g_n, drain d_p)
    row_y, gap = 34.0, 0.8
    row_width = 2 * 0.81 + 4 * 2.34 + 5 * gap
    x = centre - row_width / 2
    pair = []
    for kind in ["dummy", "A", "B", "B", "A", "dummy"]:
        if kind == "dummy":
            unit = Unit(b, 8, 0.13, 1, x, row_y)
        else:
            unit = Unit(b, 32, 0.13, 4, x, row_y)
        unit.kind = kind
        pair.append(unit)
        x = unit.x2 + gap
    c0, c1, c2, c3, c4 = [(pair[i].x2 + pair[i + 1].x1) / 2 for i in range(5)]

    # tail halves outside the pair
    tails = []
    for x in (pair[0].x1 - 1.0 - 3.02, pair[-1].x2 + 1.0):
        unit = Unit(b, 40, 0.3, 4, x, row_y)
        unit.kind = "tail"
        tails.append(unit)

    # gate zone below the row
    strap = row_y - 0.40
    g_p_y, g_n_y, vbn_y = row_y - 1.1, row_y - 1.8, row_y - 2.5
    turn = row_y - 3.1
    for unit in pair + tails:
        b.gate_bar(unit.gates, unit.l, row_y, above=False)
        if unit.kind == "dummy":
            tie_dummy(b, unit, strap)
            continue
        target = {"A": g_p_y, "B": g_n_y, "tail": vbn_y}[unit.kind]
        b.wire("Metal1", [(unit.centre, strap), (unit.centre, target)], width=0.21)
        via12(b, unit.centre, target)
    b.wire("Metal2", [(c0, g_p_y), (c4, g_p_y)])
    b.wire("Metal2", [(c0, g_n_y), (c4, g_n_y)])

    # row tracks: tail, drains, and vss over the tail halves
    tail_y, d_n_y, d_p_y = row_y + 1.0, row_y + 3.0, row_y + 5.0
    vss_rows = (row_y + 3.0, row_y + 7.0)
    b.wire("Metal2", [(tails[0].x1, tail_y), (tails[1].x2, tail_y)])
    b.wire("Metal2", [(pair[1].x1, d_n_y), (pair[4].x2, d_n_y)])
    b.wire("Metal2", [(pair[1].x1, d_p_y), (pair[4].x2, d_p_y)])
    for unit in pair[1:5]:
        for x in unit.even():
            via12(b, x, tail_y)
        drain = d_n_y if unit.kind == "A" else d_p_y
        for x in unit.odd():
            via12(b, x, drain)
    for unit in tails:
        for x in unit.odd():
            via12(b, x, tail_y)
        for x in unit.even():
            for y in vss_rows:
                via12(b, x, y)
    for unit in (pair[0], pair[-1]):
        for _, x in unit.stripes:
            via12(b, x, vss_rows[0])

    # caps and resistors, left side p and right side n
    strip_x = pair[0].x1 - 1.0 - 3.02 - 1.5
    for flip, p, n in [(False, "p", "n"), (True, "n", "p")]:
        side = Mirror(b, width, flip)

        # substrate strip beside the tail, tied to the rail
        side.pcell("ptap1", {"w": "0.8u", "l": "9.6u"}, strip_x, row_y - 0.2, 0.8)
        side.box("Metal1", strip_x, row_y - 0.2, strip_x + 0.8, row_y + 9.4)
        side.wire("Metal2", [(strip_x + 0.4, 0.5), (strip_x + 0.4, row_y + 9.0)], width=1.0)
        for y in vss_rows:
            side.wire("Metal2", [(strip_x + 0.4, y), (pair[0].stripes[-1][1], y)])
            side.via12(strip_x + 0.4, y, "v", "h")
        for y in (row_y + 1.0, row_y + 5.0, row_y + 9.0):
            side.via12(strip_x + 0.4, y, "v", "h")

        # input cap: top plate in_, bottom plate g_
        side.pcell("cmim", {"w": "26u", "l": "26u"}, 1.0, 3.2, 26.0)
        port(b, f"in_{p}", side.x(25.0), 1.2, 1.55, "Metal5")
        top_plate(side, 25.0, 1.55, 3.2)

        # gate bias resistor under the input cap, both ends high
        seg = [25.8, 25.0, 24.2, 23.4]
        meander(side, seg, 0.5, 14.3, 14.0, first_low=False)
        head = 14.0 + 14.3 + 0.2
        side.via(22.2, head, "Metal1", "Metal5")
        side.box("Metal1", 22.2, head - 0.13, 23.9, head + 0.13)
        side.box("Metal1", 25.8, head - 0.13, centre, head + 0.13)

        # g_ up the outer channel to its gate track
        gate_x = c0
        side.wire("Metal2", [(22.2, head), (22.2, turn), (gate_x, turn)])
        side.via12(gate_x, turn, "v", "h")
        side.wire("Metal1", [(gate_x, turn), (gate_x, g_p_y)], width=0.21)
        side.via12(gate_x, g_p_y if not flip else g_n_y)

        # d_ up its channel to the output cap's top plate and the load
        riser = c1
        rise = row_y + 8.7
        island = 45.0
        side.wire("Metal1", [(riser, d_n_y), (riser, rise)], width=0.21)
        side.via12(riser, d_p_y if not flip else d_n_y)
        side.via12(riser, rise, "v", "v")
        side.wire("Metal2", [(riser, rise), (riser, island), (21.6, island)])
        side.via(riser, island, "Metal2", "Metal5")
        top_plate(side, riser, island, 46.6)

        # output cap: top plate d_, bottom plate out_
        side.pcell("cmim", {"w": "26u", "l": "26u"}, 1.0, 46.6, 26.0)

        # load from vdd_lo, d_ end inner and low
        load_y, load_length = 45.8, 27.8
        seg = [20.5, 18.2, 15.9, 13.6, 11.3]
        meander(side, seg, 2.0, load_length, load_y, first_low=True)
        side.via12(21.6, island, "v", "h")
        side.wire("Metal1", [(21.6, island), (21.6, load_y - 0.2)], width=0.21)
        side.box("Metal1", 11.32, load_y + load_length + 0.07, 13.28, height - RAIL)

        # output bias resistor, vcm end inner and low
        bias_y, bias_length = 45.8, 25.72
        seg = [26.4, 25.6, 24.8, 24.0, 23.2]
        meander(side, seg, 0.5, bias_length, bias_y, first_low=True)
        side.box("Metal1", 26.42, bias_y - 0.33, centre, bias_y - 0.07)
        out_y = 72.6
        side.via(23.45, out_y, "Metal1", "Metal5")
        side.wire("Metal1", [(23.45, bias_y + bias_length + 0.2), (23.45, out_y)], width=0.26)
        side.wire("Metal3", [(23.45, out_y), (23.45, height - 1.2)], width=0.3)
        side.pin(f"out_{p}", "Metal3", 23.45, height - 1.2)

    # vcm up the centre, Metal1 where it crosses the row
    port(b, "vcm", centre, 1.2, 1.55, "Metal2")
    b.wire("Metal2", [(centre, 1.55), (centre, turn)])
    via12(b, centre, 14.0 + 14.3 + 0.2, "h", "v")
    via12(b, centre, turn, "v", "v")
    b.wire("Metal1", [(centre, turn), (centre, 45.8 - 0.2)], width=0.21)

    # vbn along the bottom, then up under each input cap to its tail half
    vbn_x, bus_y = centre - 1.3, 2.3
    port(b, "vbn", vbn_x, 1.2, 1.55, "Metal2")
    b.wire("Metal2", [(vbn_x, 1.55), (vbn_x, bus_y)])
    via12(b, vbn_x, bus_y, "h", "v")
    b.wire("Metal1", [(tails[0].centre, bus_y), (tails[1].centre, bus_y)], width=0.21)
    for unit in tails:
        via12(b, unit.centre, bus_y, "h", "v")
        b.wire("Metal2", [(unit.centre, bus_y), (unit.centre, vbn_y)])

    return b.cell
