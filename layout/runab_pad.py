import math

import draw
from draw import M1, M2, NWELL, TGO, VIA1, cuts, gate_contacts, label, pcell, place, rect, ring, strips


def clamp(cell, x, y, rail_y):
    # gate and sources on the ring's rail below, drains on the pad line
    place(cell, x, y)
    sx = strips(x, 0.6, 4)
    gate_contacts(x, 0.6, 4, y, -1)
    rect(M1, sx[0] - 0.08, rail_y, sx[4] + 0.08, y - 0.24)
    for source in sx[0::2]:
        rect(M1, source - 0.08, y - 0.3, source + 0.08, y + 0.1)
    for drain in sx[1::2]:
        rect(M1, drain - 0.155, y + 0.2, drain + 0.155, y + 4.8)
        for k in range(9):
            cuts(VIA1, drain, y + 0.5 + k * 0.5)


def build():
    rs = pcell("rs", "rppd", w="5u", l="1.7u", b="0")
    nclamp = pcell("nclamp", "nmosHV", w="20u", l="0.6u", ng="4")
    pclamp = pcell("pclamp", "pmosHV", w="20u", l="0.6u", ng="4")

    line_low, line_high = 3.0, 8.0
    west, east = -0.5, 26.5

    # series resistor turned so that its current runs west to east
    rs_x = 3.0
    place(rs, rs_x, line_low, rotation=math.pi / 2)
    for head, outer in ((rs_x - 1.98, rs_x - 2.5), (rs_x + 0.28, rs_x + 0.8)):
        rect(M1, min(head, outer) - 0.15, line_low, max(head, outer) + 0.15, line_high)
        for k in range(10):
            cuts(VIA1, outer, line_low + 0.3 + k * 0.48)
    rect(M2, west, line_low, rs_x - 2.13, line_high)
    label(M2, "core", west + 0.3, (line_low + line_high) / 2)

    # pad line, as wide as the resistor
    rect(M2, rs_x + 0.13, line_low, east, line_high)
    label(M2, "pad", east - 0.5, (line_low + line_high) / 2)

    # nmos clamp in a ptap ring
    n_x = 7.5
    ring("ptap1", n_x - 2.2, 0.6, n_x + 6.42, 10.2)
    clamp(nclamp, n_x, line_low, 1.0)
    label(M1, "vss", n_x - 1.7, 5.5)

    # pmos clamp in an ntap ring, inside its own well
    p_x = 18.4
    ring("ntap1", p_x - 2.2, 0.6, p_x + 6.42, 10.2)
    clamp(pclamp, p_x, line_low, 1.0)
    label(M1, "vdd", p_x + 5.92, 5.5)
    rect(NWELL, p_x - 3.3, -0.5, p_x + 7.52, 11.3)

    # thick oxide over the clamps, clear of the resistor
    rect(TGO, n_x - 2.8, -1.0, p_x + 8.02, 11.8)


def main():
    draw.begin("runab_pad")
    build()
    draw.write()


if __name__ == "__main__":
    main()
