import gdstk

import draw
from draw import (M1, M2, M3, M4, M5, NWELL, POLY, TGO, TM1, VIA1, bus, cuts, gate_contacts, label, pcell, place,
                  rail, rect, row_width, stack, strip_vias, strips, to_rail)


def build():
    pair = pcell("pair", "pmosHV", w="46.75u", l="0.8u", ng="5")
    m7 = pcell("m7", "pmosHV", w="113.4u", l="2u", ng="12")
    m6 = pcell("m6", "pmosHV", w="283.5u", l="2u", ng="30")
    mirror = pcell("mirror", "nmosHV", w="10.75u", l="1u", ng="2")
    m5a = pcell("m5a", "nmosHV", w="326.8u", l="1u", ng="38")
    m5b = pcell("m5b", "nmosHV", w="318.2u", l="1u", ng="37")
    mpd = pcell("mpd", "nmosHV", w="1u", l="0.45u", ng="1")
    mpdin = pcell("mpdin", "nmosHV", w="0.3u", l="0.45u", ng="1")
    cc = pcell("cc", "cmim", w="36u", l="36u")
    rz = pcell("rz", "rppd", w="2u", l="8u", b="0")

    # rows, bottom up
    vss_low, nmos_a, nmos_b, vss_high = 1.0, 2.6, 13.2, 23.4
    vdd_low, pair_low, m6_low, vdd_mid = 26.6, 28.2, 29.4, 40.45
    pair_high, m6_mid, pmos_top, vdd_top = 42.15, 42.05, 53.5, 64.55
    left, right = 0.0, 44.2
    centre = 21.1
    edge_left, edge_right = -1.0, 116.5

    # rails and well ties
    rail("ptap1", edge_left, edge_right, vss_low)
    rail("ptap1", edge_left, edge_right, vss_high)
    rail("ntap1", edge_left, edge_right, vdd_low)
    rail("ntap1", 44.5, edge_right, vdd_mid)
    rail("ntap1", edge_left, edge_right, vdd_top)
    # the wells do not join the rails for lvs: straps at both ends do
    rect(M2, -1.6, vss_low - 1.0, -0.6, vss_high + 1.0)
    rect(M2, 116.6, vss_low - 1.0, 117.6, vss_high + 1.0)
    rect(M2, -1.6, vdd_low - 1.0, -0.6, vdd_top + 1.0)
    rect(M2, 116.6, vdd_low - 1.0, 117.6, vdd_top + 1.0)
    label(M1, "vss", 10.0, vss_low)
    label(M1, "vdd", 10.0, vdd_top)

    # input pair, common centroid: a row above and a row below the gate lines
    pair_h = 9.35
    order = {pair_high: "DABBAD", pair_low: "DBAABD"}
    buses = {pair_high: (1.2, 4.675, 8.15), pair_low: (8.15, 4.675, 1.2)}
    line_inn, line_inp = 39.2, 40.5
    for row_y, units in order.items():
        tail_y, mirror_y, first_y = (row_y + offset for offset in buses[row_y])
        side = -1 if row_y == pair_high else 1
        edge = row_y if side < 0 else row_y + pair_h
        for column, unit in enumerate(units):
            x = left + 7.2 * column
            place(pair, x, row_y)
            sx = strips(x, 0.8, 5)
            first, last, middle = gate_contacts(x, 0.8, 5, edge, side)
            rect(M1, first, middle - 0.13, last, middle + 0.13)
            if unit == "D":
                # dummy: gate and every strip on vdd
                rect(M1, sx[0] - 0.08, middle - 0.13, first, middle + 0.13)
                rect(M1, sx[0] - 0.08, min(middle, edge - side * 0.1), sx[0] + 0.08, max(middle, edge - side * 0.1))
                if side < 0:
                    to_rail(sx, row_y + pair_h - 0.1, vdd_top - 0.9)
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
            bus(M2, left, left + 42.2, y)
    bus(M2, -0.2, left + 42.2, line_inn, 0.6)
    bus(M2, -0.2, left + 42.2, line_inp, 0.6)
    label(M2, "inn", 0.3, line_inn)
    label(M2, "inp", 5.5, line_inp)

    # tail source m7 above the pair
    m7_x = centre - row_width(2, 12) / 2
    place(m7, m7_x, pmos_top)
    sx = strips(m7_x, 2, 12)
    to_rail(sx[0::2], pmos_top + 9.35, vdd_top - 0.9)
    tail_m7 = pmos_top + 4.725
    strip_vias(sx[1::2], tail_m7)
    bus(M2, m7_x, m7_x + row_width(2, 12), tail_m7)
    first, last, middle = gate_contacts(m7_x, 2, 12, pmos_top, -1)
    rect(M1, first, 52.4, last, middle + 0.13)

    # output source m6: three rows, the upper two sharing their gate bar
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
    rect(M1, 42.6, m6_mid + 9.45 + 0.24, m6_end, pmos_top - 0.24)
    rect(M1, 42.6, 28.0, m6_end, m6_low - 0.24)
    # pbias link, clear of the strips of the pair's right dummies
    rect(M1, 42.6, 28.0, 43.4, pmos_top - 0.24)

    # pbias across to m7
    bus(M2, 7.5, 44.0, 52.8, 0.7)
    cuts(VIA1, 10.0, 52.8)
    cuts(VIA1, 32.2, 52.8)
    cuts(VIA1, 43.0, 52.8)
    label(M2, "pbias", 40.0, 52.8)

    # mirror load, common centroid between dummies
    pitch, height = 3.86, 5.375
    mirror_x = centre - (9 * pitch + row_width(1, 2)) / 2
    mirror_bus, first_bus = nmos_b + 1.5, nmos_b + 3.9
    for column, unit in enumerate("DABBAABBAD"):
        x = mirror_x + pitch * column
        place(mirror, x, nmos_b)
        sx = strips(x, 1, 2)
        first, last, middle = gate_contacts(x, 1, 2, nmos_b, -1)
        to_rail(sx[0::2], nmos_b + height - 0.1, vss_high - 0.9)
        if unit == "D":
            rect(M1, sx[0] - 0.08, middle - 0.13, last, middle + 0.13)
            rect(M1, sx[0] - 0.08, middle - 0.13, sx[0] + 0.08, nmos_b + 0.1)
            to_rail(sx[1:2], nmos_b + height - 0.1, vss_high - 0.9)
        else:
            strip_vias(sx[1:2], mirror_bus if unit == "A" else first_bus)
    end = mirror_x + 9 * pitch + row_width(1, 2)
    bus(M2, mirror_x, end, mirror_bus)
    bus(M2, mirror_x, end, first_bus)
    rect(M1, mirror_x + pitch + 0.34, 12.1, mirror_x + 8 * pitch + 0.34 + 1.38 + 1.0, nmos_b - 0.24)

    # second stage m5, 38 + 37 fingers in two rows around a shared gate bar
    place(m5a, right, nmos_a)
    sx = strips(right, 1, 38)
    to_rail(sx[0::2], nmos_a + 0.1, vss_low + 0.9)
    m5_bus = [nmos_a + 4.3, nmos_b + 4.3]
    strip_vias(sx[1::2], m5_bus[0])
    bus(M2, right, right + row_width(1, 38), m5_bus[0])
    gate_contacts(right, 1, 38, nmos_a + 8.6, 1)
    place(m5b, right, nmos_b)
    sx = strips(right, 1, 37)
    to_rail(sx[0::2], nmos_b + 8.5, vss_high - 0.9)
    strip_vias(sx[1::2], m5_bus[1])
    bus(M2, right, right + row_width(1, 37), m5_bus[1])
    first, _, _ = gate_contacts(right, 1, 37, nmos_b, -1)
    rect(M1, first, nmos_a + 8.6 + 0.24, right + row_width(1, 38) - 0.34, nmos_b - 0.24)

    # power-down switches: input, tail and m5 gate
    pd_y = 7.37
    for cell, x, w in ((mpdin, 2.0, 0.3), (mpdin, centre - 0.98, 0.3), (mpd, 27.32, 1.0)):
        place(cell, x, 7.0 - w)
        sx = strips(x, 0.45, 1)
        gate_contacts(x, 0.45, 1, 7.0, 1)
        to_rail(sx[:1], 7.0 - w + 0.1, vss_low + 0.9)
        rect(M1, sx[1] - 0.08, 4.9 - 0.155, sx[1] + 0.08, 7.0 - w + 0.1)
        stack(sx[1], 4.9, 0, 2)
    rect(M1, -1.0, pd_y - 0.13, 28.015, pd_y + 0.13)
    label(M1, "pd", -0.5, pd_y)

    # compensation: rz beside m5, cc at the right
    rz_x, rz_y = 104.0, 3.9
    place(rz, rz_x, rz_y)
    stack(rz_x + 1.0, rz_y + 8.28, 0, 3)
    stack(rz_x + 1.0, rz_y - 0.28, 0, 4)
    rect(M5, rz_x + 0.5, rz_y - 0.7, 118.5, rz_y - 0.7 + 1.0)
    place(cc, 118.6, 0.6)

    # first stage output to m5 and rz
    rect(M4, 28.0, 11.6, rz_x + 1.5, 12.8)
    for x in (56.0, 68.0, 80.0, 92.0):
        stack(x, 12.2, 0, 3)

    # vertical nets in metal3
    def vertical(x, y0, y1, taps):
        rect(M3, x - 0.3, y0, x + 0.3, y1)
        for y in taps:
            stack(x, y, 1, 2)

    pair_tail = [pair_high + 1.2, pair_low + 8.15]
    pair_mirror = [pair_high + 4.675, pair_low + 4.675]
    pair_first = [pair_high + 8.15, pair_low + 1.2]
    vertical(centre, 4.6, tail_m7 + 0.6, pair_tail + [tail_m7])
    vertical(13.9, 12.2, pair_mirror[0] + 0.6, pair_mirror + [mirror_bus])
    stack(13.9, 12.5, 0, 2)
    vertical(28.3, 4.6, pair_first[0] + 0.6, pair_first + [first_bus])
    stack(28.3, 12.2, 2, 3)
    vertical(2.98, 4.6, line_inp + 0.3, [line_inp])
    for x in (50.0, 62.0, 74.0, 86.0):
        vertical(x, m5_bus[0] - 0.6, m6_bus[0] + 0.6, m5_bus + m6_bus)
    vertical(115.3, m6_bus[2] - 0.6, m6_bus[0] + 0.6, m6_bus)
    label(M2, "out", 80.0, m6_bus[0])

    # out up to the top plate of cc
    stack(115.3, m6_bus[2], 2, 5)
    rect(TM1, 114.3, m6_bus[2] - 1.0, 119.5, m6_bus[2] + 1.0)

    # wells; rz sits in a hole of the thick oxide that covers every transistor and tie
    rect(NWELL, -2.0, 25.0, 117.5, 66.2)
    tgo = gdstk.boolean(gdstk.rectangle((-2.5, -0.5), (117.8, 66.7)),
                        gdstk.rectangle((rz_x - 1.2, 2.6), (rz_x + 3.2, 13.6)), "not", layer=TGO[0], datatype=TGO[1])
    draw.top.add(*tgo)


def main():
    draw.begin("runab_opamp")
    build()
    draw.write()


if __name__ == "__main__":
    main()
