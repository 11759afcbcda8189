import draw
from draw import (M1, M2, M3, M4, NWELL, TGO, VIA1, bus, cuts, gate_contacts, label, pcell, place, rail, rect,
                  stack, strip_vias, strips, to_rail)

PITCH = 20.8
CHANNELS = 4


def build():
    series_n = pcell("series_n", "nmosHV", w="32u", l="0.45u", ng="4")
    series_p = pcell("series_p", "pmosHV", w="4u", l="0.4u", ng="1")
    shunt = pcell("shunt", "nmosHV", w="1u", l="0.45u", ng="1")

    # columns, west to east
    west, rail_left, rail_right, east = -15.0, -14.2, 12.0, 13.6
    vdd_strap, vss_strap = -13.2, -11.4
    x_nmos_a, x_shunt, x_nmos_b = 0.0, 4.82, 7.15
    x_pmos_a, x_pmos_b = 1.0, 6.0
    x_mid, x_out = 4.2, 13.3
    top = CHANNELS * PITCH

    # vss rails between the channels
    for k in range(CHANNELS + 1):
        rail("ptap1", rail_left, rail_right, k * PITCH)
    label(M1, "vss", 10.0, 0.0)

    for k in range(CHANNELS):
        y = k * PITCH
        y_nmos, y_pmos = y + 2.0, y + 12.6
        y_well = y_pmos + 5.5
        rail("ntap1", rail_left, rail_right, y_well)
        rect(NWELL, rail_left - 0.62, y_nmos + 9.8, rail_right + 0.62, y_well + 1.2)
        if k == 0:
            label(M1, "vdd", 10.0, y_well)

        # devices
        place(series_n, x_nmos_a, y_nmos)
        place(series_n, x_nmos_b, y_nmos)
        place(shunt, x_shunt, y_nmos)
        place(series_p, x_pmos_a, y_pmos)
        place(series_p, x_pmos_b, y_pmos)
        nmos_a, nmos_b = strips(x_nmos_a, 0.45, 4), strips(x_nmos_b, 0.45, 4)
        pmos_a, pmos_b = strips(x_pmos_a, 0.4, 1), strips(x_pmos_b, 0.4, 1)
        shunt_drain = strips(x_shunt, 0.45, 1)[1]
        shunt_source = strips(x_shunt, 0.45, 1)[0]

        # input
        # out takes the two inner strips of the second switch, because it carries the junctions
        # of all four channels; the input takes the outer and centre strips of the first
        line_in = y_nmos + 4.0
        strip_vias(nmos_a[0::2], line_in)
        bus(M2, west, x_nmos_a + 3.62, line_in, 0.8)
        stack(pmos_a[0], y_pmos + 0.6, 0, 2)
        stack(pmos_a[0], line_in, 1, 2)
        rect(M3, pmos_a[0] - 0.15, line_in, pmos_a[0] + 0.15, y_pmos + 0.6)
        label(M2, f"in{k}", west + 0.2, line_in)

        # mid, kept inside the channel
        mid_n, mid_p = y_nmos + 0.5, y_pmos + 2.6
        strip_vias(nmos_a[1::2] + [shunt_drain] + nmos_b[0::2], mid_n)
        bus(M2, nmos_a[1] - 0.2, nmos_b[4] + 0.2, mid_n, 0.8)
        strip_vias([pmos_a[1], pmos_b[0]], mid_p)
        bus(M2, pmos_a[1] - 0.2, pmos_b[0] + 0.2, mid_p, 0.8)
        stack(x_mid, mid_n, 1, 2)
        stack(x_mid, mid_p, 1, 2)
        rect(M3, x_mid - 0.15, mid_n, x_mid + 0.15, mid_p)

        # output buses east to the out column
        line_out = y_nmos + 4.0
        strip_vias(nmos_b[1::2], line_out)
        bus(M2, nmos_b[1] - 0.2, east, line_out, 0.8)
        strip_vias(pmos_b[1:], mid_p)
        bus(M2, pmos_b[1] - 0.2, east, mid_p, 0.8)
        stack(x_out, line_out, 1, 2)
        stack(x_out, mid_p, 1, 2)

        # shunt source down to the vss rail
        to_rail([shunt_source], y_nmos + 0.1, y + 0.9)

        # gates, each a metal2 line west to the channel's own trunk
        trunk_gn, trunk_sh, trunk_gp = (-1.0 - 2.4 * k - 0.8 * j for j in range(3))
        line_gn, line_sh, line_gp = y_nmos + 8.37, y_nmos + 9.3, y_pmos - 0.37
        for x in (x_nmos_a, x_nmos_b):
            first, last, middle = gate_contacts(x, 0.45, 4, y_nmos + 8.0, 1)
            rect(M1, first, middle - 0.13, last, middle + 0.13)
            cuts(VIA1, x + 1.81, middle)
        bus(M2, trunk_gn - 0.25, x_nmos_b + 2.0, line_gn, 0.3)

        first, last, middle = gate_contacts(x_shunt, 0.45, 1, y_nmos + 1.0, 1)
        rect(M1, first, middle - 0.13, last, middle + 0.13)
        centre = (first + last) / 2
        rect(M1, centre - 0.13, middle - 0.13, centre + 0.13, line_sh + 0.2)
        cuts(VIA1, centre, line_sh)
        bus(M2, trunk_sh - 0.25, centre + 0.2, line_sh, 0.3)

        for x in (x_pmos_a, x_pmos_b):
            first, last, middle = gate_contacts(x, 0.4, 1, y_pmos, -1)
            rect(M1, first, middle - 0.13, last, middle + 0.13)
            cuts(VIA1, (first + last) / 2, middle)
        bus(M2, trunk_gp - 0.25, x_pmos_b + 0.74, line_gp, 0.3)

        # trunks to the south edge; on the way they cross only the inputs of the channels below
        for trunk, line, name in ((trunk_gn, line_gn, "gn"), (trunk_sh, line_sh, "sh"), (trunk_gp, line_gp, "gp")):
            stack(trunk, line, 1, 2)
            rect(M3, trunk - 0.15, -2.0, trunk + 0.15, line)
            label(M3, f"{name}{k}", trunk, -1.8)

        # supply straps
        stack(vdd_strap, y_well, 1, 3)
        stack(vss_strap, y, 1, 3)
    stack(vss_strap, top, 1, 3)

    # out column on the east edge, supply straps on the west
    rect(M3, x_out - 0.3, 5.5, x_out + 0.3, top - 5.5)
    label(M3, "out", x_out, top / 2)
    rect(M4, vdd_strap - 0.6, PITCH - 3.7, vdd_strap + 0.6, top - 1.5)
    rect(M4, vss_strap - 0.6, -1.0, vss_strap + 0.6, top + 1.0)

    # thick oxide over every device and tie
    rect(TGO, west - 0.5, -1.5, east + 0.5, top + 1.5)


def main():
    draw.begin("runab_mux")
    build()
    draw.write()


if __name__ == "__main__":
    main()
