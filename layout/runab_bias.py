import draw
from draw import (M1, M2, M3, NWELL, POLY, TGO, VIA1, bus, cuts, gate_contacts, label, pcell, place, rail, rect,
                  stack, strip_vias, strips, to_rail)


def build():
    unit = pcell("unit", "nmosHV", w="8.2u", l="2u", ng="1")
    switch = pcell("switch", "nmosHV", w="4u", l="0.45u", ng="1")
    discharge = pcell("discharge", "nmosHV", w="1u", l="0.45u", ng="1")
    diode = pcell("pdiode", "pmosHV", w="28.35u", l="2u", ng="3")
    pullup = pcell("pullup", "pmosHV", w="2u", l="0.4u", ng="1")
    release = pcell("release", "pmosHV", w="0.6u", l="0.4u", ng="1")

    # rows, bottom up
    vss_low, nmos_y, vss_high = 1.0, 3.2, 13.0
    well_low, pmos_y, vdd_top = 14.6, 16.0, 27.05
    edge_left, edge_right, east = -1.0, 25.0, 25.5
    diode_line, sink_line, pd_line, pdb_line = 4.0, 6.0, 8.6, 10.2

    # rails and ties; the lower vss rail joins the upper one through a strap
    rail("ptap1", edge_left, edge_right, vss_low)
    rail("ptap1", edge_left, edge_right, vss_high)
    rail("ntap1", edge_left, edge_right, vdd_top)
    rect(M2, -2.1, vss_low - 1.0, -1.1, vss_high + 1.0)
    label(M1, "vss", 2.0, vss_low)
    label(M1, "vdd", 2.0, vdd_top)

    # reference diode and 2:1 mirror between dummies, gate bar below
    pitch = 3.48
    for column, unit_name in enumerate("DAMBD"):
        x = pitch * column
        place(unit, x, nmos_y)
        sx = strips(x, 2, 1)
        first, last, middle = gate_contacts(x, 2, 1, nmos_y, -1)
        to_rail(sx[:1], nmos_y + 8.1, vss_high - 0.9)
        if unit_name == "D":
            rect(M1, sx[0] - 0.08, middle - 0.13, last, middle + 0.13)
            rect(M1, sx[0] - 0.08, middle, sx[0] + 0.08, nmos_y + 0.1)
            to_rail(sx[1:], nmos_y + 8.1, vss_high - 0.9)
        elif unit_name == "M":
            strip_vias(sx[1:], diode_line)
            rect(M1, sx[1] - 0.08, middle, sx[1] + 0.08, nmos_y + 0.1)
        else:
            strip_vias(sx[1:], sink_line)
    rect(M1, pitch + 0.34, nmos_y - 0.5, pitch * 3 + 2.34, nmos_y - 0.24)

    # enable switches and the discharge device, gate bar above
    sw_x, en_x, off_x = 18.0, 20.0, 22.0
    for x, w in ((sw_x, 4.0), (en_x, 4.0), (off_x, 1.0)):
        place(switch if w == 4.0 else discharge, x, nmos_y)
        gate_contacts(x, 0.45, 1, nmos_y + w, 1)
    sw = strips(sw_x, 0.45, 1)
    strip_vias(sw[:1], sink_line)
    stack(sw[1], sink_line, 0, 2)
    en = strips(en_x, 0.45, 1)
    strip_vias(en[:1], diode_line)
    stack(en[1], sink_line, 0, 2)
    off = strips(off_x, 0.45, 1)
    to_rail(off[:1], nmos_y + 0.1, vss_low + 0.9)
    rect(M1, off[1] - 0.155, 3.6, off[1] + 0.155, nmos_y + 0.9)
    cuts(VIA1, off[1], 3.8)

    # gate stubs up to the pd and pdb lines
    for x, top_y, line in ((sw_x, nmos_y + 4.0, pdb_line), (en_x, nmos_y + 4.0, pdb_line),
                           (off_x, nmos_y + 1.0, pd_line)):
        stub = x + 0.565
        rect(M1, stub - 0.145, top_y + 0.24, stub + 0.145, line + 0.145)
        cuts(VIA1, stub, line)

    bus(M2, pitch + 2.53 - 0.3, sw[0] + 0.3, sink_line, 1.0)
    bus(M2, pitch * 2 + 2.53 - 0.3, off[1] + 0.3, diode_line, 1.0)
    bus(M2, off_x + 0.3, east, pd_line, 0.8)
    bus(M2, 17.2, east, pdb_line, 0.8)
    label(M2, "pd", east - 0.5, pd_line)
    label(M2, "pdb", east - 0.5, pdb_line)

    # pbias diode, the unit of m6 and m7 in the same orientation, gate bar below
    diode_x = 4.0
    place(diode, diode_x, pmos_y)
    sx = strips(diode_x, 2, 3)
    to_rail(sx[0::2], pmos_y + 9.35, vdd_top - 0.9)
    pbias_line = pmos_y + 4.725
    strip_vias(sx[1::2], pbias_line)
    first, last, middle = gate_contacts(diode_x, 2, 3, pmos_y, -1)
    rect(M1, first, middle - 0.13, sx[3] + 0.08, middle + 0.13)
    rect(M1, sx[3] - 0.08, middle, sx[3] + 0.08, pmos_y + 0.1)

    # pull-ups on pbias and iref, gate bar below on pdb
    up_x, rel_x = 16.0, 20.05
    place(pullup, up_x, pmos_y)
    place(release, rel_x, pmos_y)
    up = strips(up_x, 0.4, 1)
    rel = strips(rel_x, 0.4, 1)
    for x in (up_x, rel_x):
        gate_contacts(x, 0.4, 1, pmos_y, -1)
    rect(M1, up_x + 0.34, middle - 0.13, rel_x + 0.74, middle + 0.13)
    to_rail(up[:1], pmos_y + 1.9, vdd_top - 0.9)
    to_rail(rel[:1], pmos_y + 0.5, vdd_top - 0.9)
    to_rail(up[1:], pmos_y + 1.9, pbias_line)
    strip_vias(up[1:], pbias_line)
    iref_line = pmos_y + 1.3
    to_rail(rel[1:], pmos_y + 0.5, iref_line)
    stack(rel[1], iref_line, 0, 2)
    bus(M2, sx[1] - 0.3, east, pbias_line)
    bus(M2, rel[1], east, iref_line, 0.6)
    label(M2, "pbias", east - 0.5, pbias_line)
    label(M2, "iref", east - 0.5, iref_line)

    # vertical nets in metal3
    rect(M3, sw[1] - 0.3, sink_line - 0.25, sw[1] + 0.3, pbias_line + 0.25)
    stack(sw[1], pbias_line, 1, 2)
    rect(M3, en[1] - 0.3, sink_line - 0.25, en[1] + 0.3, iref_line + 0.25)
    pdb_x = 17.5
    rect(M3, pdb_x - 0.3, pdb_line - 0.25, pdb_x + 0.3, middle + 0.25)
    stack(pdb_x, pdb_line, 1, 2)
    stack(pdb_x, middle, 0, 2)

    # well and thick oxide
    rect(NWELL, edge_left - 0.8, well_low, edge_right + 0.8, vdd_top + 1.65)
    rect(TGO, -2.6, -0.5, edge_right + 1.3, vdd_top + 2.15)


def main():
    draw.begin("runab_bias")
    build()
    draw.write()


if __name__ == "__main__":
    main()
