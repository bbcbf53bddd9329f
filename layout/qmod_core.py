# qmod_core layout

import os
import sys

import pya

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))

from parts import LAYERS, METALS, Block  # noqa: E402
from divider import draw_cml_latch, draw_lo_buf  # noqa: E402
from front import draw_cml2cmos, draw_cml_buf, draw_trip_ref  # noqa: E402
from back import draw_cross_couple, draw_cross_couple_weak, draw_pulse_and, draw_switch_quad  # noqa: E402

LEAF_CELLS = ["lo_buf", "cml_latch", "cml_buf", "trip_ref", "cml2cmos",
              "cross_couple", "cross_couple_weak", "pulse_and", "switch_quad"]

TRACK_PITCH = 1.0
TRACK_WIDTH = 0.3
DROP_WIDTH = 0.3
CHANNEL_MARGIN = 1.2
RAIL = 1.0
TRUNK_WIDTH = 3.0
GAP = 3.6
CELL_GAP = 1.6


def cell_pins(layout, cell):
    """Labelled ports of a drawn cell: name to (x, y, metal) in its own um."""
    found = {}
    for metal in METALS:
        index = layout.find_layer(LAYERS[metal][0], 25)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                found[text.string] = (text.x, text.y, metal)
    return found


class Placed:
    """One instance of a leaf cell at the top level."""

    def __init__(self, top, cell, pins, x, y, flip_x=False, flip_y=False):
        width, height = cell.dbbox().width(), cell.dbbox().height()
        self.width, self.height = width, height
        self.flip_y = flip_y
        # mirror about the cell's own axes, keeping its lower left at x, y
        if flip_x and flip_y:
            trans = pya.DTrans(2, False, pya.DVector(x + width, y + height))
        elif flip_x:
            trans = pya.DTrans(2, True, pya.DVector(x + width, y))
        elif flip_y:
            trans = pya.DTrans(0, True, pya.DVector(x, y + height))
        else:
            trans = pya.DTrans(0, False, pya.DVector(x, y))
        top.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.x, self.y = x, y
        self.pins = {}
        for name, (px, py, metal) in pins.items():
            point = trans * pya.DPoint(px, py)
            self.pins[name] = (point.x, point.y, metal)

    def pin(self, name):
        if name not in self.pins:
            raise KeyError(f"no port {name} (has {', '.join(sorted(self.pins))})")
        return self.pins[name]

    def bottom_rail(self):
        return "vdd_lo" if self.flip_y else "vss"


def main():
    out = globals().get("out", "build/gds")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001

    cells = {
        "lo_buf": draw_lo_buf(layout),
        "cml_latch": draw_cml_latch(layout),
        "cml_buf": draw_cml_buf(layout),
        "trip_ref": draw_trip_ref(layout),
        "cml2cmos": draw_cml2cmos(layout),
        "cross_couple": draw_cross_couple(layout),
        "cross_couple_weak": draw_cross_couple_weak(layout),
        "pulse_and": draw_pulse_and(layout),
        "switch_quad": draw_switch_quad(layout),
    }
    pins = {name: cell_pins(layout, cell) for name, cell in cells.items()}
    top = Block(layout, "qmod_core")
    core = Core(top, cells, pins)
    core.build()

    os.makedirs(out, exist_ok=True)
    layout.write(os.path.join(out, "qmod_core.gds"))
    for name in LEAF_CELLS:
        options = pya.SaveLayoutOptions()
        options.add_cell(cells[name].cell_index())
        layout.write(os.path.join(out, f"{name}.gds"), options)
    print(f"wrote {out}/qmod_core.gds, {core.width:.1f} x {core.height:.1f} um")


class Core:
    def __init__(self, top, cells, pins):
        self.top = top
        self.cells = cells
        self.cell_pins = pins
        self.rows = []
        self.drops = []
        self.shields = []

    def place(self, name, x, y, flip_x=False, flip_y=False):
        return Placed(self.top, self.cells[name], self.cell_pins[name], x, y, flip_x, flip_y)

    def size(self, name):
        box = self.cells[name].dbbox()
        return box.width(), box.height()

    # Wiring

    def clash(self, x, y1, y2, owner):
        """Another net's vertical Metal4 run that this one would touch."""
        low, high = sorted((y1, y2))
        for other_x, other_low, other_high, other_owner in self.drops:
            if other_owner is owner and owner is not None:
                continue
            if abs(other_x - x) < DROP_WIDTH + 0.21 and low < other_high + 0.5 and other_low < high + 0.5:
                return (f"drop at x {x:.2f} ({low:.2f} to {high:.2f}) meets one at x "
                        f"{other_x:.2f} ({other_low:.2f} to {other_high:.2f})")
        return None

    def claim(self, x, y1, y2, owner):
        """Refuse a vertical Metal4 run that would touch another net's."""
        problem = self.clash(x, y1, y2, owner)
        if problem:
            raise ValueError(problem)
        self.drops.append((x, min(y1, y2), max(y1, y2), owner))

    def drop(self, pin, track_y, owner=None, via=True):
        """Vertical Metal4 from a cell's Metal3 port pad to a Metal3 track."""
        x, y, metal = pin
        if metal != "Metal3":
            raise ValueError(f"port at {x:.2f},{y:.2f} is on {metal}, not Metal3")
        self.claim(x, y, track_y, owner)
        if via:
            self.top.via(x, y, "Metal3", "Metal4")
        self.top.wire("Metal4", [(x, y), (x, track_y)], DROP_WIDTH)
        return x

    def net(self, track_y, pin_list, extra_x=(), owner=None):
        owner = owner or object()
        drops = sorted(self.drop(pin, track_y, owner) for pin in pin_list)
        # Land each drop on the track, sharing a via with a close neighbour
        landed = []
        for x in drops:
            if landed and x - landed[-1] < 0.65:
                # as tall as the via pad, which leaves no notch
                self.top.wire("Metal4", [(landed[-1], track_y), (x, track_y)], 0.52)
                continue
            self.top.via(x, track_y, "Metal3", "Metal4")
            landed.append(x)
        xs = drops + list(extra_x)
        self.top.wire("Metal3", [(min(xs), track_y), (max(xs), track_y)], TRACK_WIDTH)

    def matched(self, entries, channel, equalise=True):
        """Nets whose tracks must load their drivers alike. Every track gets
        the span of the widest, and every net the same length of drops: a
        net whose track lies nearer its ports carries the difference as
        drops continued past its track, which cross the same tracks as the
        longer drops of the others."""
        xs = [pin[0] for _, pins in entries for pin in pins]
        owners = [object() for _ in entries]
        for (track_y, pins), owner in zip(entries, owners):
            self.net(track_y, pins, extra_x=[min(xs), max(xs)], owner=owner)
        lengths = [sum(abs(pin[1] - track_y) for pin in pins) for track_y, pins in entries]
        low, high = channel
        for (track_y, pins), owner, length in zip(entries, owners, lengths):
            if not equalise:
                break
            deficit = max(lengths) - length
            if deficit < 0.05:
                continue
            # only drops with room beyond the track inside the channel
            room = [(x, high - track_y if y < track_y else low - track_y) for x, y, _ in pins]
            room = [(x, r) for x, r in room
                    if abs(r) > 0.05 and not self.clash(x, track_y, track_y + r, owner)]
            room.sort(key=lambda item: abs(item[1]))
            for index, (x, r) in enumerate(room):
                share = min(abs(r), deficit / (len(room) - index))
                deficit -= share
                end = track_y + (share if r > 0 else -share)
                self.claim(x, track_y, end, owner)
                self.top.wire("Metal4", [(x, track_y), (x, end)], DROP_WIDTH)
            if deficit > 0.05:
                raise ValueError(f"no room to continue the drops of the track at {track_y:.2f}")

    def channel(self, y, slots, pitch=TRACK_PITCH):
        """Track heights of a routing channel above y, the span from its
        first to its last slot, and the next row's y.
        A slot named shield becomes a Metal3 line on vss across the core, so
        that every signal track sees the same neighbours and no Miller
        coupling from a switching one."""
        tracks = []
        for index, slot in enumerate(slots):
            track_y = y + CHANNEL_MARGIN + pitch * index
            (self.shields if slot == "shield" else tracks).append(track_y)
        return tracks, (y + CHANNEL_MARGIN, track_y), track_y + CHANNEL_MARGIN + 0.5

    def pair(self, name, x_inner, y, flip_y=False):
        """A cell on the left of the axis and its mirror image on the right."""
        width, _ = self.size(name)
        left = self.place(name, -x_inner - width, y, flip_y=flip_y)
        right = self.place(name, x_inner, y, flip_x=True, flip_y=flip_y)
        return left, right

    def row(self, y, members):
        """Record a row of placed cells for the supply rails."""
        self.rows.append((y, members))

    def build(self):
        half_gap = GAP / 2
        self.converters_edge = (half_gap + 2 * self.size("cml2cmos")[0]
                                + self.size("cross_couple_weak")[0] + 2 * CELL_GAP)
        self.left = -(self.converters_edge + CELL_GAP + self.size("cross_couple")[0]) - 1.0

        # Summing channel, then the quads side by side
        sum_tracks, sum_span, y = self.channel(0.0, ["shield", "sum_p", "shield", "sum_n", "shield"])
        quad_i, quad_q = self.pair("switch_quad", half_gap, y)
        self.row(y, [quad_i, quad_q])
        quad_width, quad_height = self.size("switch_quad")

        # Pulse gates over the quads' gate inputs, ties at the ends
        gate_width, gate_height = self.size("pulse_and")
        y_gates = y + quad_height + 3.0
        # Gates stand apart so that their taps keep their spacing
        shift = CELL_GAP / 2
        gate_0 = self.place("pulse_and", quad_i.x - shift, y_gates)
        gate_180 = self.place("pulse_and", quad_i.x + gate_width + shift, y_gates)
        gate_90 = self.place("pulse_and", quad_q.x - shift, y_gates, flip_x=True)
        gate_270 = self.place("pulse_and", quad_q.x + gate_width + shift, y_gates, flip_x=True)
        # Phase ties stand beyond the outer converter, clear of its drops
        tie_phase_i, tie_phase_q = self.pair("cross_couple", self.converters_edge + CELL_GAP, y_gates)
        self.row(y_gates, [gate_0, gate_180, gate_90, gate_270, tie_phase_i, tie_phase_q])

        # Pulse wires down, each with the same jog
        for gate, quad, port in ((gate_0, quad_i, "on_a"), (gate_180, quad_i, "on_b"),
                                 (gate_90, quad_q, "on_b"), (gate_270, quad_q, "on_a")):
            self.pulse_wire(gate.pin("p"), quad.pin(port))

        # Summing node and baseband pins below the quads
        self.matched([(sum_tracks[0], [quad_i.pin("out_p"), quad_q.pin("out_p")]),
                      (sum_tracks[1], [quad_i.pin("out_n"), quad_q.pin("out_n")])], sum_span)
        self.top.pin("sum_p", "Metal3", -0.3, sum_tracks[0] - 0.15, 0.3, sum_tracks[0] + 0.15)
        self.top.pin("sum_n", "Metal3", -0.3, sum_tracks[1] - 0.15, 0.3, sum_tracks[1] + 0.15)
        for quad, suffix in ((quad_i, "i"), (quad_q, "q")):
            for port in ("bb_p", "bb_n"):
                x, pin_y, _ = quad.pin(port)
                self.drop(quad.pin(port), 0.3)
                self.top.pin(f"bb{suffix}_{port[-1]}", "Metal4", x - 0.15, 0.0, x + 0.15, 0.6)

        # Converters in one row, the I pair left and the Q pair right
        conv_width, conv_height = self.size("cml2cmos")
        y_phase = y_gates + gate_height
        phase_tracks, phase_span, y_conv = self.channel(y_phase, [
            "shield", "phase_i", "shield", "phase_ib", "shield", "phase_q", "shield",
            "phase_qb", "shield"])

        # The decision nodes are the slowest in the path, so each pair of
        # converters faces its decision ports across its weak tie
        weak_width, _ = self.size("cross_couple_weak")
        tie_gap = weak_width + 2 * CELL_GAP
        conv_i, conv_q = self.pair("cml2cmos", half_gap, y_conv)
        outer = half_gap + conv_width + tie_gap
        conv_ib = self.place("cml2cmos", -outer - conv_width, y_conv, flip_x=True)
        conv_qb = self.place("cml2cmos", outer, y_conv)
        tie_i, tie_q = self.pair("cross_couple_weak", half_gap + conv_width + CELL_GAP, y_conv)
        self.row(y_conv, [conv_i, conv_q, conv_ib, conv_qb, tie_i, tie_q])
        for conv, tie, port in ((conv_i, tie_i, "a"), (conv_ib, tie_i, "b"),
                                (conv_q, tie_q, "a"), (conv_qb, tie_q, "b")):
            self.decision_wire(conv.pin("decision"), tie.pin(port), y_conv + 2.5)

        # Phase bus: each phase feeds one gate's a, another's b and a tie
        self.matched([
            (phase_tracks[0], [conv_i.pin("out"), gate_0.pin("a"), gate_90.pin("b"),
                               tie_phase_i.pin("a")]),
            (phase_tracks[1], [conv_ib.pin("out"), gate_180.pin("a"), gate_270.pin("b"),
                               tie_phase_i.pin("b")]),
            (phase_tracks[2], [conv_q.pin("out"), gate_90.pin("a"), gate_180.pin("b"),
                               tie_phase_q.pin("a")]),
            (phase_tracks[3], [conv_qb.pin("out"), gate_270.pin("a"), gate_0.pin("b"),
                               tie_phase_q.pin("b")])], phase_span, equalise=False)

        # Buffers and the trip reference above the converters
        buf_width, buf_height = self.size("cml_buf")
        ref_width, ref_height = self.size("trip_ref")
        y_bias = y_conv + conv_height
        bias_tracks, bias_span, y_buf = self.channel(y_bias, [
            "bias_n", "bias_p", "shield", "buf", "shield", "buf_b", "shield", "vbn"])
        trip = self.place("trip_ref", -ref_width / 2, y_buf)
        buf_i, buf_q = self.pair("cml_buf", ref_width / 2 + CELL_GAP, y_buf)
        self.row(y_buf, [buf_i, trip, buf_q])
        self.net(bias_tracks[0], [trip.pin("bias_n")] + [c.pin("bias_n") for c in (conv_i, conv_ib, conv_q, conv_qb)])
        self.net(bias_tracks[1], [trip.pin("bias_p")] + [c.pin("bias_p") for c in (conv_i, conv_ib, conv_q, conv_qb)])
        self.matched([(bias_tracks[2], [buf_i.pin("out_p"), conv_ib.pin("in")]),
                      (bias_tracks[3], [buf_i.pin("out_n"), conv_i.pin("in")])], bias_span)
        self.matched([(bias_tracks[2], [buf_q.pin("out_p"), conv_qb.pin("in")]),
                      (bias_tracks[3], [buf_q.pin("out_n"), conv_q.pin("in")])], bias_span)
        self.vbn_taps = [(bias_tracks[4], [trip.pin("vbn"), buf_i.pin("vbn"), buf_q.pin("vbn")])]

        self.upper = (y_buf + max(buf_height, ref_height), buf_i, buf_q)
        self.build_divider()
        self.supplies()

    def decision_wire(self, start, end, y_turn):
        """Short Metal4 from a converter's decision port over to its tie."""
        x, y, _ = start
        x_end, y_end, _ = end
        self.top.via(x, y, "Metal3", "Metal4")
        self.top.wire("Metal4", [(x, y), (x, y_turn), (x_end, y_turn), (x_end, y_end)], DROP_WIDTH)
        self.top.via(x_end, y_end, "Metal3", "Metal4")

    def pulse_wire(self, start, end):
        x, y, _ = start
        x_end, y_end, _ = end
        if abs(abs(x - x_end) - CELL_GAP / 2) > 1e-6:
            raise ValueError(f"pulse wire jog of {x - x_end:.3f} um")
        middle = (y + y_end) / 2
        self.top.via(x, y, "Metal3", "Metal4")
        self.top.wire("Metal4", [(x, y), (x, middle), (x_end, middle), (x_end, y_end)], DROP_WIDTH)
        self.top.via(x_end, y_end, "Metal3", "Metal4")

    def build_divider(self):
        y_top3, buf_i, buf_q = self.upper
        half_gap = GAP / 2

        # Latches turned over, so data faces the buffers and clocks face lo_buf
        y_data = y_top3
        data_tracks, data_span, y_latch = self.channel(y_data, [
            "shield", "i_p", "shield", "i_n", "shield", "q_p", "shield", "q_n", "shield"], pitch=2.0)
        master, slave = self.pair("cml_latch", half_gap, y_latch, flip_y=True)
        _, latch_height = self.size("cml_latch")
        self.row(y_latch, [master, slave])

        # Master drives i, slave drives q and feeds the master crossed
        self.matched([(data_tracks[0], [master.pin("q_p"), slave.pin("d_p"), buf_i.pin("in_p")]),
                      (data_tracks[1], [master.pin("q_n"), slave.pin("d_n"), buf_i.pin("in_n")]),
                      (data_tracks[2], [slave.pin("q_p"), master.pin("d_n"), buf_q.pin("in_p")]),
                      (data_tracks[3], [slave.pin("q_n"), master.pin("d_p"), buf_q.pin("in_n")])], data_span)

        # lo_buf on top, turned over so its outputs face the latches
        buf_width, buf_height = self.size("lo_buf")
        y_clock = y_latch + latch_height
        clock_tracks, clock_span, y_lo = self.channel(y_clock, [
            "shield", "clk_p", "shield", "clk_n", "shield", "vbn"], pitch=2.0)
        lo = self.place("lo_buf", -buf_width / 2, y_lo, flip_y=True)
        self.row(y_lo, [lo])
        self.matched([(clock_tracks[0], [lo.pin("out_p"), master.pin("clk_p"), slave.pin("clk_n")]),
                      (clock_tracks[1], [lo.pin("out_n"), master.pin("clk_n"), slave.pin("clk_p")])], clock_span)
        self.vbn_taps.append((clock_tracks[2], [master.pin("vbn"), slave.pin("vbn")]))

        # Input ports above lo_buf, vbn brought round the left side
        self.height = y_lo + buf_height + 2.5
        vbn_track = y_lo + buf_height + 1.2
        for port, name in (("in_p", "lo2x_p"), ("in_n", "lo2x_n"), ("vcm", "vcm")):
            x, y, _ = lo.pin(port)
            # the input pads already reach Metal4 through the caps' stacks
            self.drop(lo.pin(port), self.height - 0.3, via=(port == "vcm"))
            self.top.pin(name, "Metal4", x - 0.15, self.height - 0.6, x + 0.15, self.height)
        self.vbn_taps.append((vbn_track, [lo.pin("vbn")]))
        x_vbn = self.left - 1.5
        for track_y, pin_list in self.vbn_taps:
            self.net(track_y, pin_list, extra_x=[x_vbn])
            self.top.via(x_vbn, track_y, "Metal3", "Metal4")
        ys = [track_y for track_y, _ in self.vbn_taps]
        self.top.wire("Metal4", [(x_vbn, min(ys)), (x_vbn, self.height - 0.3)], DROP_WIDTH)
        self.top.pin("vbn", "Metal4", x_vbn - 0.15, self.height - 0.6, x_vbn + 0.15, self.height)

    def supplies(self):
        """Rails of every row out to a vss and a vdd_lo trunk on each side."""
        inner = self.left - 3.0
        outer = inner - TRUNK_WIDTH - 1.0
        trunks = {"vss": (inner - TRUNK_WIDTH, inner), "vdd_lo": (outer - TRUNK_WIDTH, outer)}
        for y, members in self.rows:
            height = max(member.height for member in members)
            for side, rail_y in (("bottom", y), ("top", y + height - RAIL)):
                net = members[0].bottom_rail() if side == "bottom" else \
                    ("vss" if members[0].flip_y else "vdd_lo")
                owners = [m for m in members if net in m.pins]
                if not owners:
                    continue
                left, right = trunks[net]
                self.top.box("Metal2", left, rail_y, -left, rail_y + RAIL)
                for x in (left + TRUNK_WIDTH / 2, -left - TRUNK_WIDTH / 2):
                    self.top.via(x, rail_y + RAIL / 2, "Metal2", "Metal4", columns=3, rows=1)
                # Join a shorter cell's own top rail to the row's
                if side == "top":
                    for member in owners:
                        own = member.y + member.height - RAIL
                        if abs(own - rail_y) < 1e-6:
                            continue
                        low, high = sorted((own, rail_y))
                        for x in (member.x + 0.5, member.x + member.width - 0.5):
                            self.top.box("Metal2", x - 0.5, low, x + 0.5, high + RAIL)
        # Shields between matched tracks, tied to both vss trunks
        left, right = trunks["vss"]
        middle = (left + right) / 2
        for shield_y in self.shields:
            self.top.wire("Metal3", [(middle, shield_y), (-middle, shield_y)], TRACK_WIDTH)
            for x in (middle, -middle):
                self.top.via(x, shield_y, "Metal3", "Metal4", columns=3)
        for net, (left, right) in trunks.items():
            for x1, x2 in ((left, right), (-right, -left)):
                self.top.box("Metal4", x1, 0.0, x2, self.height)
            self.top.pin(net, "Metal4", left, self.height - 1.0, right, self.height)
        self.width = -2 * (outer - TRUNK_WIDTH)


if __name__ == "__main__" or "out" in globals():
    main()
