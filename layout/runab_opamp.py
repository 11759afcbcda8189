import math

import gdstk

import draw
from draw import (M1, M2, M3, M4, M5, NWELL, TGO, TM1, VIA1, bus, cuts, gate_contacts, label, pcell, place,
                  rail, rect, row_width, stack, strip_vias, strips, to_rail)


def build():
    pair = pcell("pair", "pmosHV", w="46.75u", l="0.8u", ng="5")
    m7 = pcell("m7", "pmosHV", w="340.2u", l="2u", ng="18")
    m6 = pcell("m6", "pmosHV", w="283.5u", l="2u", ng="30")
    mb0 = pcell("mb0", "pmosHV", w="28.35u", l="2u", ng="3")
    mirror = pcell("mirror", "nmosHV", w="10.75u", l="1u", ng="2")
    cascode = pcell("cascode", "nmosHV", w="10.75u", l="0.5u", ng="2")
    m5 = pcell("m5", "nmosHV", w="324u", l="0.5u", ng="45")
    mb1 = pcell("mb1", "nmosHV", w="2u", l="2u", ng="1")
    mpd = pcell("mpd", "nmosHV", w="1u", l="0.45u", ng="1")
    mpdin = pcell("mpdin", "nmosHV", w="0.3u", l="0.45u", ng="1")
    cc = pcell("cc", "cmim", w="29u", l="29u")
    rg = pcell("rg", "rhigh", w="0.5u", l="7u", b="0")

    # rows, bottom up
    vss_low, nmos_a, nmos_b, vss_high = 1.0, 5.4, 13.0, 21.8
    vdd_low, pair_low, m6_low, vdd_mid = 25.0, 26.6, 27.8, 38.85
    pair_high, m6_mid, pmos_top, vdd_top = 40.55, 40.45, 51.9, 72.5
    right = 48.0
    centre = 21.1
    edge_left, edge_right = -1.0, 120.3

    # rails and well ties
    rail("ptap1", edge_left, edge_right, vss_low)
    rail("ptap1", edge_left, edge_right, vss_high)
    rail("ntap1", edge_left, edge_right, vdd_low)
    rail("ntap1", 36.0, edge_right, vdd_mid)
    rail("ntap1", edge_left, edge_right, vdd_top)
    # the wells do not join the rails for lvs: straps at both ends do
    for x in (-1.6, edge_right + 0.1):
        rect(M2, x, vss_low - 1.0, x + 1.0, vss_high + 1.0)
        rect(M2, x, vdd_low - 1.0, x + 1.0, vdd_top + 1.0)
    # the upper pair row and m7 are too far from the rails for latch-up: a tie up the west edge
    tie = pcell("ntap1_tie", "ntap1", w="1u", l=f"{vdd_top - vdd_low - 1.0:.3f}u")
    place(tie, -1.2, vdd_low + 0.5)
    rect(M1, -1.2, vdd_low, -0.2, vdd_top)
    for k in range(int((vdd_top - vdd_low - 2.0) / 0.48)):
        cuts(VIA1, -0.9, vdd_low + 1.2 + k * 0.48)
    label(M1, "vss", 10.0, vss_low)
    label(M1, "vdd", 10.0, vdd_top)

    # input pair, common centroid: a row above and a row below the gate lines
    pair_h, pair_x0, pair_end = 9.35, 7.2, 35.0
    order = {pair_high: "DABD", pair_low: "DBAD"}
    buses = {pair_high: (1.2, 4.675, 8.15), pair_low: (8.15, 4.675, 1.2)}
    line_inn, line_inp = 37.6, 38.9
    for row_y, units in order.items():
        tail_y, mirror_y, first_y = (row_y + offset for offset in buses[row_y])
        side = -1 if row_y == pair_high else 1
        edge = row_y if side < 0 else row_y + pair_h
        for column, unit in enumerate(units):
            x = pair_x0 + 7.2 * column
            place(pair, x, row_y)
            sx = strips(x, 0.8, 5)
            first, last, middle = gate_contacts(x, 0.8, 5, edge, side)
            rect(M1, first, middle - 0.13, last, middle + 0.13)
            if unit == "D":
                # dummy: gate and every strip on vdd; the upper dummies reach vdd through the lower ones
                rect(M1, sx[0] - 0.08, middle - 0.13, sx[-1] + 0.08, middle + 0.13)
                rect(M1, sx[0] - 0.08, min(middle, edge - side * 0.1), sx[0] + 0.08, max(middle, edge - side * 0.1))
                if side < 0:
                    to_rail(sx, row_y + 0.1, pair_low + pair_h - 0.1)
                else:
                    to_rail(sx, row_y + 0.1, vdd_low + 0.9)
                continue
            strip_vias(sx[0::2], tail_y)
            strip_vias(sx[1::2], mirror_y if unit == "A" else first_y)
            # the rows take their stubs at different x, so an inp stub never meets an inn stub
            stub = x + (1.9 if side < 0 else 4.3)
            target = line_inn if unit == "A" else line_inp
            rect(M1, stub - 0.145, min(middle, target) - 0.145, stub + 0.145, max(middle, target) + 0.145)
            cuts(VIA1, stub, target)
        for y in (tail_y, mirror_y, first_y):
            bus(M2, pair_x0, pair_end, y)
    bus(M2, 5.2, pair_end, line_inn, 0.6)
    bus(M2, 5.2, pair_end, line_inp, 0.6)
    label(M2, "inn", 6.0, line_inn)
    label(M2, "inp", 12.0, line_inp)

    # tail source m7 above the pair, in fingers twice the unit's width
    m7_x = 0.53
    m7_h = 18.9
    place(m7, m7_x, pmos_top)
    sx = strips(m7_x, 2, 18)
    to_rail(sx[0::2], pmos_top + m7_h - 0.1, vdd_top - 0.9)
    tail_m7 = pmos_top + m7_h / 2
    strip_vias(sx[1::2], tail_m7)
    bus(M2, m7_x, m7_x + row_width(2, 18), tail_m7)
    first, last, middle = gate_contacts(m7_x, 2, 18, pmos_top, -1)
    rect(M1, first, pmos_top - 1.1, last, middle + 0.13)

    # cascode bias source beside the upper pair row, its gate on m7's
    mb0_x = 36.2
    place(mb0, mb0_x, pair_high)
    sx = strips(mb0_x, 2, 3)
    to_rail(sx[0::2], pair_high + 0.1, vdd_mid + 0.9)
    vcn_y = pair_high + 4.725
    strip_vias(sx[1::2], vcn_y)
    bus(M2, sx[1] - 0.3, 46.3, vcn_y, 0.8)
    first, last, middle = gate_contacts(mb0_x, 2, 3, pair_high + 9.45, 1)
    rect(M1, first, middle - 0.13, last, pmos_top - 1.0)

    # pbias along m7's gate bar
    pbias_y = pmos_top - 0.7
    bus(M2, 0.5, 45.3, pbias_y, 0.7)
    for x in (10.0, 32.2, 40.0):
        cuts(VIA1, x, pbias_y)
    label(M2, "pbias", 24.0, pbias_y)

    # output source m6: three rows, the upper two sharing their gate bar, all on pbias6
    m6_rows = [(pmos_top, -1), (m6_mid, 1), (m6_low, -1)]
    m6_bus = []
    for row_y, side in m6_rows:
        place(m6, right, row_y)
        sx = strips(right, 2, 30)
        if row_y == pmos_top:
            to_rail(sx[0::2], row_y + 9.35, vdd_top - 0.9)
        elif row_y == m6_mid:
            to_rail(sx[0::2], row_y + 0.1, vdd_mid + 0.9)
        else:
            to_rail(sx[0::2], row_y + 9.35, vdd_mid - 0.9)
        m6_bus.append(row_y + 4.725)
        strip_vias(sx[1::2], row_y + 4.725)
        bus(M2, right, right + row_width(2, 30), row_y + 4.725)
        gate_contacts(right, 2, 30, row_y if side < 0 else row_y + 9.45, side)
    m6_end = right + row_width(2, 30) - 0.34
    upper_bar = (m6_mid + 9.45 + 0.24, pmos_top - 0.24)
    lower_bar = (m6_low - 1.4, m6_low - 0.24)
    rect(M1, 46.9, upper_bar[0], m6_end, upper_bar[1])
    rect(M1, 46.9, lower_bar[0], m6_end, lower_bar[1])

    # mirror load and its cascodes, common centroid between dummies, one column a unit
    pitch, height = 3.86, 5.375
    mirror_x = centre - (9 * pitch + row_width(1, 2)) / 2
    active_from, active_to = mirror_x + pitch, mirror_x + 8 * pitch + row_width(0.5, 2)
    xa_low, xb_low, mirror_bus, first_bus = (nmos_a + offset for offset in (0.9, 2.1, 3.3, 4.5))
    xa_high, xb_high = nmos_b + 1.5, nmos_b + 3.9
    vcn_bar = nmos_a + height + 0.37
    for column, unit in enumerate("DABBAABBAD"):
        x = mirror_x + pitch * column

        place(cascode, x, nmos_a)
        sx = strips(x, 0.5, 2)
        first, last, middle = gate_contacts(x, 0.5, 2, nmos_a + height, 1)
        if unit == "D":
            rect(M1, sx[0] - 0.08, middle - 0.13, last, middle + 0.13)
            rect(M1, sx[0] - 0.08, nmos_a + height - 0.1, sx[0] + 0.08, middle)
            to_rail(sx, nmos_a + 0.1, vss_low + 0.9)
        else:
            strip_vias(sx[0::2], xa_low if unit == "A" else xb_low)
            strip_vias(sx[1:2], mirror_bus if unit == "A" else first_bus)

        place(mirror, x, nmos_b)
        sx = strips(x, 1, 2)
        first, last, middle = gate_contacts(x, 1, 2, nmos_b, -1)
        to_rail(sx[0::2], nmos_b + height - 0.1, vss_high - 0.9)
        if unit == "D":
            rect(M1, sx[0] - 0.08, middle - 0.13, last, middle + 0.13)
            rect(M1, sx[0] - 0.08, middle - 0.13, sx[0] + 0.08, nmos_b + 0.1)
            to_rail(sx[1:2], nmos_b + height - 0.1, vss_high - 0.9)
        else:
            strip_vias(sx[1:2], xa_high if unit == "A" else xb_high)
    for y in (xa_low, xb_low, mirror_bus, first_bus):
        bus(M2, active_from, active_to, y, 0.8)
    end = mirror_x + 9 * pitch + row_width(1, 2)
    bus(M2, mirror_x, end, xa_high)
    bus(M2, mirror_x, end, xb_high)
    rect(M1, active_from + 0.34, vcn_bar - 0.13, 35.6, vcn_bar + 0.13)
    mirror_bar = (nmos_b - 1.1, nmos_b - 0.24)
    rect(M1, active_from + 0.34, mirror_bar[0], 35.6, mirror_bar[1])

    # cascode bias diode
    mb1_x, mb1_y = 44.6, nmos_a
    place(mb1, mb1_x, mb1_y)
    sx = strips(mb1_x, 2, 1)
    to_rail(sx[:1], mb1_y + 0.1, vss_low + 0.9)
    first, last, mb1_gate = gate_contacts(mb1_x, 2, 1, mb1_y + 2.0, 1)
    rect(M1, first, mb1_gate - 0.13, sx[1] + 0.08, mb1_gate + 0.13)
    rect(M1, sx[1] - 0.08, mb1_y + 1.9, sx[1] + 0.08, mb1_gate + 0.13)

    # second stage m5, one row with its gate bar below
    place(m5, right, nmos_b)
    sx = strips(right, 0.5, 45)
    to_rail(sx[0::2], nmos_b + 7.2 - 0.1, vss_high - 0.9)
    m5_bus = nmos_b + 3.6
    strip_vias(sx[1::2], m5_bus)
    bus(M2, right, right + row_width(0.5, 45), m5_bus)
    first, last, _ = gate_contacts(right, 0.5, 45, nmos_b, -1)
    rect(M1, first, nmos_b - 1.1, last, nmos_b - 0.24)
    first_route = nmos_b - 0.67

    # power-down switches: input, tail and m5 gate, in a row under the cascodes
    pd_y = 4.37
    drains = []
    for cell, x, w in ((mpdin, 4.5, 0.3), (mpdin, centre - 0.98, 0.3), (mpd, 27.32, 1.0)):
        place(cell, x, 4.0 - w)
        sx = strips(x, 0.45, 1)
        first, last, middle = gate_contacts(x, 0.45, 1, 4.0, 1)
        rect(M1, first - 0.05, pd_y - 0.15, last + 0.05, pd_y + 0.15)
        cuts(VIA1, (first + last) / 2, pd_y)
        to_rail(sx[:1], 4.0 - w + 0.1, vss_low + 0.9)
        rect(M1, sx[1] - 0.08, 2.55 - 0.155, sx[1] + 0.08, 4.0 - w + 0.1)
        stack(sx[1], 2.55, 0, 2)
        drains.append(sx[1])
    bus(M2, -0.3, 28.6, pd_y, 0.5)
    label(M2, "pd", 0.0, pd_y)

    # rg6 in a hole of the thick oxide, across from the pbias and pbias6 columns
    rg_x, rg_y = 59.0, 6.0
    place(rg, rg_x, rg_y, rotation=math.pi / 2)
    ends = (rg_x - 7.28, rg_x + 0.28)
    for x in ends:
        rect(M1, x - 0.2, rg_y + 0.0, x + 0.2, rg_y + 0.5)
        cuts(VIA1, x, rg_y + 0.25)
    rect(M2, 44.75, rg_y + 0.25 - 0.3, ends[0] + 0.3, rg_y + 0.25 + 0.3)
    rect(M2, ends[1] - 0.3, rg_y - 0.05, ends[1] + 0.3, 9.8)
    rect(M2, 46.9, 9.2, ends[1] + 0.3, 9.8)

    # compensation: cc from out to xb at the right
    cc_x, cc_y = 122.4, 5.0
    place(cc, cc_x, cc_y)
    rect(M5, 24.2, 5.0, cc_x + 1.0, 6.0)

    # first stage output to m5
    rect(M4, 28.0, first_route - 0.6, right + row_width(0.5, 45) - 1.0, first_route + 0.6)
    for x in (58.0, 70.0, 82.0):
        stack(x, first_route, 0, 3)

    # vertical nets in metal3
    def vertical(x, y0, y1, taps):
        rect(M3, x - 0.3, y0, x + 0.3, y1)
        for y in taps:
            stack(x, y, 1, 2)

    pair_tail = [pair_high + 1.2, pair_low + 8.15]
    pair_mirror = [pair_high + 4.675, pair_low + 4.675]
    pair_first = [pair_high + 8.15, pair_low + 1.2]
    inp_x, tail_x, first_x = drains
    vertical(inp_x, 2.3, line_inp + 0.3, [line_inp])
    vertical(tail_x, 2.3, tail_m7 + 0.6, pair_tail + [tail_m7])
    vertical(first_x, 2.3, pair_first[0] + 0.6, pair_first + [first_bus])
    stack(first_x, first_route, 2, 3)
    vertical(10.0, mirror_bus - 0.6, pair_mirror[0] + 0.6, pair_mirror + [mirror_bus])
    stack(10.0, sum(mirror_bar) / 2, 0, 2)
    vertical(17.5, xa_low - 0.6, xa_high + 0.6, [xa_low, xa_high])
    vertical(24.7, 5.0, xb_high + 0.6, [xb_low, xb_high])
    stack(24.7, 5.5, 2, 4)

    # pbias down to rg6, pbias6 up to m6's gate bars, vcn from mb0 to the cascodes and mb1
    vertical(45.0, rg_y - 0.05, pbias_y + 0.35, [rg_y + 0.25, pbias_y])
    vertical(47.2, 9.2, sum(upper_bar) / 2 + 0.3, [9.5])
    stack(47.2, sum(upper_bar) / 2, 0, 2)
    stack(47.2, sum(lower_bar) / 2, 0, 2)
    vertical(46.0, mb1_gate - 0.3, vcn_y + 0.4, [vcn_bar, vcn_y])
    stack(46.0, mb1_gate, 0, 2)
    rect(M2, 35.1, vcn_bar - 0.3, 46.3, vcn_bar + 0.3)
    cuts(VIA1, 35.35, vcn_bar)

    # out from m5 to m6 and up to the top plate of cc
    for x in (52.0, 62.0, 72.0, 82.0):
        vertical(x, m5_bus - 0.6, m6_bus[0] + 0.6, [m5_bus] + m6_bus)
    out_x = edge_right - 1.2
    vertical(out_x, m6_bus[2] - 0.6, m6_bus[0] + 0.6, m6_bus)
    label(M2, "out", 80.0, m6_bus[0])
    stack(out_x, m6_bus[2], 2, 5)
    rect(TM1, out_x - 1.0, m6_bus[2] - 1.0, cc_x + 1.0, m6_bus[2] + 1.0)

    # wells; rg6 sits in a hole of the thick oxide that covers every transistor and tie
    rect(NWELL, -2.0, vdd_low - 1.6, edge_right + 1.0, vdd_top + 1.65)
    tgo = gdstk.boolean(gdstk.rectangle((-2.5, -0.5), (edge_right + 1.5, vdd_top + 2.15)),
                        gdstk.rectangle((rg_x - 8.8, rg_y - 1.4), (rg_x + 1.8, rg_y + 1.9)), "not",
                        layer=TGO[0], datatype=TGO[1])
    draw.top.add(*tgo)


def main():
    draw.begin("runab_opamp")
    build()
    draw.write()


if __name__ == "__main__":
    main()
