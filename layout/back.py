# Back cells of qmod_core

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import Block

RAIL = 1.0
PAD = 0.6


# Shared pieces

def cut(b, x, y, lower):
    """One via cut from lower to the metal above, with end enclosure on all sides."""
    upper = {"Metal1": "Metal2", "Metal2": "Metal3"}[lower]
    name = {"Metal1": "Via1", "Metal2": "Via2"}[lower]
    b.box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    b.box(lower, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    b.box(upper, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def stripe_cut(b, x, y):
    """Via1 on a 0.16 um source or drain stripe, widened just enough."""
    b.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    b.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def strap_cut(b, x, y):
    """Via1 onto a 0.26 um gate strap, which already encloses the cut."""
    b.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    b.box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def rails(b, width, height, vdd=True):
    # draw the ground band over its substrate tap
    b.box("Metal1", 0, 0, width, RAIL)
    b.box("Metal2", 0, 0, width, RAIL)
    b.ptap(0.05, 0.06, round(width - 0.1, 3), 0.78)
    b.pin("vss", "Metal2", 0, 0, width, RAIL)
    tops = [height - RAIL] if vdd else []
    if vdd:
        b.box("Metal1", 0, height - RAIL, width, height)
        b.box("Metal2", 0, height - RAIL, width, height)
        b.ntap(0.25, height - 0.85, round(width - 0.5, 3), 0.6)
        b.pin("vdd_lo", "Metal2", 0, height - RAIL, width, height)

    # stitch each band every 2 um or so
    count = max(2, int(width / 2.0) + 1)
    step = (width - 0.8) / (count - 1)
    for i in range(count):
        x = 0.4 + i * step
        b.via(x, RAIL / 2, "Metal1", "Metal2", 1, 2)
        for y in tops:
            b.via(x, y + RAIL / 2, "Metal1", "Metal2", 1, 2)


def port(b, name, x, y1, y2, top_rail):
    """Metal3 pad on a Metal2 line that ends near the pad.

    The Via2 sits at the pad edge away from the rail, so its Metal2 keeps
    the wide-line spacing to the rail band."""
    b.box("Metal3", x - PAD / 2, y1, x + PAD / 2, y2)
    b.pin(name, "Metal3", x - PAD / 2, y1, x + PAD / 2, y2)
    sign = 1 if top_rail else -1
    y = y1 + 0.115 if top_rail else y2 - 0.115
    b.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    b.box("Metal2", x - PAD / 2, y - sign * 0.145, x + PAD / 2, y + sign * 0.1)
    return y - sign * 0.045


def top_port(b, name, x, height):
    return port(b, name, x, height - 1.5, height - 0.9, True)


def bottom_port(b, name, x):
    return port(b, name, x, 0.9, 1.5, False)


# Cross-coupled inverter pairs

def _cross_couple(layout, name, wn, wp):
    b = Block(layout, name)
    left, right = 0.7, 2.0
    width = 3.2
    n_bottom = 1.3
    n_top = n_bottom + wn
    p_bottom = n_top + 0.62
    p_top = p_bottom + wp
    height = round(p_top + 0.22 + RAIL, 3)
    middle = (n_top + p_bottom) / 2

    # place two inverters, gate stub on the left
    drains = []
    for x0 in (left, right):
        b.mos("nmos", wn, 0.13, 1, x0, n_bottom)
        b.mos("pmos", wp, 0.13, 1, x0, p_bottom)
        gate = x0 + 0.405
        b.box("GatPoly", gate - 0.065, n_top, gate + 0.065, p_bottom)
        b.box("GatPoly", x0 - 0.62, middle - 0.15, gate + 0.065, middle + 0.15)
        b.box("Cont", x0 - 0.48, middle - 0.08, x0 - 0.32, middle + 0.08)
        b.box("Metal1", x0 - 0.55, middle - 0.15, x0 - 0.25, middle + 0.15)

        # tie sources to the bands, join drains
        b.box("Metal1", x0 + 0.07, RAIL / 2, x0 + 0.23, n_bottom + 0.2)
        b.box("Metal1", x0 + 0.07, p_top - 0.2, x0 + 0.23, height - RAIL / 2)
        b.box("Metal1", x0 + 0.58, n_top - 0.2, x0 + 0.74, p_bottom + 0.2)
        drains.append(x0 + 0.66)

    # wire b on Metal1
    b.box("Metal1", left + 0.58, middle - 0.15, right - 0.25, middle + 0.15)

    # wire a on Metal2
    cut(b, drains[1], middle, "Metal1")
    cut(b, left - 0.4, middle, "Metal1")
    b.wire("Metal2", [(left - 0.4, middle), (drains[1], middle)], 0.29)

    # bring both nets to the top pads
    y_a = top_port(b, "a", drains[1], height)
    b.wire("Metal2", [(drains[1], middle), (drains[1], y_a)], 0.29)
    tap_b = p_bottom + min(0.5, wp / 2)
    stripe_cut(b, drains[0], tap_b)
    b.box("Metal2", drains[0] - 0.145, tap_b - 0.145, drains[0] + 0.145, tap_b + 0.145)
    y_b = top_port(b, "b", drains[0], height)
    b.wire("Metal2", [(drains[0], tap_b), (drains[0], y_b)], 0.29)

    # add bands, well and implant
    rails(b, width, height)
    b.box("NWell", 0, p_bottom - 0.31, width, height)
    b.box("pSD", left - 0.18, p_bottom - 0.3, right + 0.99, p_top + 0.3)
    return b.cell


def draw_cross_couple(layout):
    return _cross_couple(layout, "cross_couple", 1.0, 2.0)


def draw_cross_couple_weak(layout):
    return _cross_couple(layout, "cross_couple_weak", 0.5, 1.0)


# Switch quad

def bottom_feeder(b, name, x, y_track):
    """Metal1 drop from a Metal2 track to a bottom port pad."""
    cut(b, x, y_track, "Metal1")
    y = bottom_port(b, name, x) - 0.045
    b.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    b.box("Metal1", x - 0.15, y - 0.145, x + 0.15, y_track)


def draw_switch_quad(layout):
    b = Block(layout, "switch_quad")
    finger, fingers, length = 4.0, 8, 0.13
    span = 0.3 + fingers * 0.51
    side, inner, middle = 0.75, 1.0, 1.5
    lefts = [side, side + span + inner]
    lefts += [lefts[1] + span + middle, lefts[1] + 2 * span + middle + inner]
    width = round(lefts[3] + span + side, 3)
    bottom = 1.8
    top = bottom + finger

    # place M1 M2 on the left, M4 M3 mirrored on the right
    switches = [("out_p", "bb_p"), ("out_n", "bb_n"), ("out_p", "bb_n"), ("out_n", "bb_p")]
    tracks = {"bb_p": 2.35, "out_p": 3.25, "out_n": 4.15, "bb_n": 5.05}
    height = round(top + 0.9, 3)
    reach = {net: [] for net in tracks}
    straps = []
    for x0, (drain, source) in zip(lefts, switches):
        stripes, gates, _ = b.mos("nmos", finger * fingers, length, fingers, x0, bottom)
        for i, x in enumerate(stripes):
            net = drain if i % 2 else source
            stripe_cut(b, x, tracks[net])
            reach[net].append(x)
        strap = b.gate_bar(gates, length, top)
        straps.append((gates[0] - 0.13, gates[-1] + 0.13, strap))

    # run drain and source tracks over the fingers
    # Both baseband tracks run the full width, so that each output track has
    # one full-length baseband neighbour.
    ends = {"bb_p": (lefts[0], lefts[3] + span), "bb_n": (lefts[0], lefts[3] + span)}
    for net, y in tracks.items():
        x1, x2 = ends.get(net, (min(reach[net]) - 0.1, max(reach[net]) + 0.1))
        b.wire("Metal2", [(x1, y), (x2, y)], 0.5)

    # widen the gate straps and join them in pairs
    for (x1, _, y), (_, x2, _) in (straps[0:2], straps[2:4]):
        b.box("Metal1", x1, y - 0.13, x2, y + 0.4)

    # stack the gate ports over the gap of each pair
    for name, x in (("on_a", width / 4), ("on_b", 3 * width / 4)):
        y = straps[0][2] + 0.2
        for dx in (-0.41, 0, 0.41):
            b.box("Via1", x + dx - 0.095, y - 0.095, x + dx + 0.095, y + 0.095)
        b.box("Metal2", x - 0.6, y - PAD / 2, x + 0.6, y + PAD / 2)
        # Two Via2 cuts fit the 0.6 um pad only on a diagonal.
        b.box("Via2", x - 0.25, y - 0.295, x - 0.06, y - 0.105)
        b.box("Via2", x + 0.06, y + 0.105, x + 0.25, y + 0.295)
        b.box("Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        b.pin(name, "Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    # drop outputs and baseband through the gaps
    bottom_feeder(b, "out_p", width / 4, tracks["out_p"])
    bottom_feeder(b, "out_n", 3 * width / 4, tracks["out_n"])
    bottom_feeder(b, "bb_p", width / 2 - 0.45, tracks["bb_p"])
    bottom_feeder(b, "bb_n", width / 2 + 0.45, tracks["bb_n"])

    rails(b, width, height, vdd=False)
    return b.cell


# Pulse gate

def column(b, x, y1, y2):
    b.wire("Metal2", [(x, y1), (x, y2)], 0.29)


def channel_bar(b, gates, y, contacts):
    """Poly bar across the fingers in the channel, one contact on each listed finger."""
    b.box("GatPoly", gates[0] - 0.15, y - 0.15, gates[-1] + 0.065, y + 0.15)
    for g in contacts:
        b.box("GatPoly", g - 0.15, y - 0.15, g + 0.15, y + 0.15)
        b.box("Cont", g - 0.08, y - 0.08, g + 0.08, y + 0.08)


def draw_pulse_and(layout):
    b = Block(layout, "pulse_and")
    width = 11.26
    n_top = 3.3
    p_bottom = n_top + 0.62
    channel = (n_top + p_bottom) / 2
    nand_x, inv1_x, inv23_x = 0.35, 2.94, 4.51

    # align the n row below and the p row above the channel
    n_nand, g_nand, _ = b.mos("nmos", 8, 0.13, 4, nand_x, n_top - 2)
    p_nand, _, _ = b.mos("pmos", 16, 0.13, 4, nand_x, p_bottom)
    n_inv1, g_inv1, _ = b.mos("nmos", 3, 0.13, 2, inv1_x, n_top - 1.5)
    p_inv1, _, _ = b.mos("pmos", 6, 0.13, 2, inv1_x, p_bottom)
    n_inv, g_inv, _ = b.mos("nmos", 24, 0.13, 12, inv23_x, n_top - 2)
    p_inv, _, _ = b.mos("pmos", 48, 0.13, 12, inv23_x, p_bottom)
    p_top = p_bottom + 4
    y_strap = p_top + 0.4
    height = round(y_strap + 1.44, 3)

    # run the NAND gates through the channel, contact them on top
    for g in g_nand:
        b.box("GatPoly", g - 0.065, n_top, g + 0.065, p_bottom)
    b.gate_bar(g_nand[0:2], 0.13, p_top)
    b.gate_bar(g_nand[2:4], 0.13, p_top)

    # contact the inverter gates in the channel
    channel_bar(b, g_inv1, channel, g_inv1)
    channel_bar(b, g_inv[0:4], channel, g_inv[0:3])
    channel_bar(b, g_inv[4:], channel, g_inv[4:])
    b.box("Metal1", n_inv1[0] - 0.145, channel - 0.13, g_inv1[-1] + 0.13, channel + 0.13)
    b.box("Metal1", n_inv[0] - 0.145, channel - 0.13, g_inv[2] + 0.13, channel + 0.13)
    b.box("Metal1", n_inv[4] - 0.145, channel - 0.13, g_inv[-1] + 0.13, channel + 0.13)

    # tie sources to the bands
    for x in [n_nand[3]] + n_inv1[0::2] + n_inv[0::2]:
        b.box("Metal1", x - 0.08, RAIL / 2, x + 0.08, 2.5)
    for x in p_inv1[0::2] + p_inv[0::2]:
        b.box("Metal1", x - 0.08, p_bottom + 2.5, x + 0.08, height - RAIL / 2)
    for x in p_nand[0::2]:
        stripe_cut(b, x, p_top - 0.3)
        column(b, x, p_top - 0.3, height - RAIL / 2)

    # join the series node of the NAND pull-down
    for x in n_nand[0::2]:
        stripe_cut(b, x, 1.7)
    b.wire("Metal2", [(n_nand[0], 1.7), (n_nand[4], 1.7)], 0.29)

    # wire nand to the first inverter
    stripe_cut(b, n_nand[1], n_top - 0.3)
    column(b, n_nand[1], n_top - 0.3, channel)
    for x in p_nand[1::2]:
        stripe_cut(b, x, p_bottom + 0.3)
        column(b, x, channel, p_bottom + 0.3)
    b.wire("Metal2", [(n_nand[1], channel), (n_inv1[0], channel)], 0.29)
    strap_cut(b, n_inv1[0], channel)

    # wire s1 and s2 to the next gate
    for n_x, p_x in [(n_inv1[1], p_inv1[1]), (n_inv[1], p_inv[1]), (n_inv[3], p_inv[3])]:
        stripe_cut(b, n_x, n_top - 0.3)
        stripe_cut(b, p_x, p_bottom + 0.3)
        column(b, n_x, n_top - 0.3, p_bottom + 0.3)
    b.wire("Metal2", [(n_inv1[1], channel), (n_inv[0], channel)], 0.29)
    strap_cut(b, n_inv[0], channel)
    b.wire("Metal2", [(n_inv[1], channel), (n_inv[4], channel)], 0.29)
    strap_cut(b, n_inv[4], channel)

    # collect p with a cut every half micron
    x_pad = width / 2
    for x in n_inv[5::2]:
        for i in range(4):
            stripe_cut(b, x, 1.55 + 0.5 * i)
        for i in range(8):
            stripe_cut(b, x, p_bottom + 0.3 + 0.5 * i)
        column(b, x, 1.535, p_bottom + 3.8)
    b.box("Metal2", x_pad - PAD / 2, 1.285, n_inv[11] + 0.145, 1.785)
    bottom_port(b, "p", x_pad)

    # Extend the p pad upwards on Metal3 so that it takes three Via2 cuts,
    # because the band below leaves room for only one under the pad.
    b.box("Metal2", x_pad - PAD / 2, 1.285, x_pad + PAD / 2, 2.45)
    b.box("Metal3", x_pad - PAD / 2, 0.9, x_pad + PAD / 2, 2.45)
    for y in (1.795, 2.205):
        b.box("Via2", x_pad - 0.095, y - 0.095, x_pad + 0.095, y + 0.095)

    # stack the input pads over the NAND gate bars
    for name, x in (("a", p_nand[1]), ("b", p_nand[3])):
        y = y_strap + 0.1
        b.box("Via1", x - 0.095, y_strap - 0.095, x + 0.095, y_strap + 0.095)
        b.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        b.box("Metal2", x - 0.145, y_strap - 0.35, x + 0.145, y + 0.1)
        b.box("Metal3", x - PAD / 2, y_strap - 0.06, x + PAD / 2, y_strap + 0.54)
        b.pin(name, "Metal3", x - PAD / 2, y_strap - 0.06, x + PAD / 2, y_strap + 0.54)

    # add bands, well and implant
    rails(b, width, height)
    b.box("NWell", 0, channel, width, height)
    b.box("pSD", nand_x - 0.18, p_bottom - 0.3, inv23_x + 6.42 + 0.18, p_top + 0.3)
    return b.cell
