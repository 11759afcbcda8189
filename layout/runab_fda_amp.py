import math

import gdstk

import draw
from draw import (M1, M2, M3, M4, M5, NWELL, TGO, TM1, VIA1, bus, cuts, gate_bar, gate_contacts, label, pcell,
                  place, rail, rect, row_width, snap, stack, strip_vias, strips, stub, tie_dummy, to_rail)

# rows, bottom up
PD_LOW, VSS_A = -4.2, 1.0
DRAIN_BUS = {"p": 3.0, "n": 4.0, "c": 5.0, "r": 6.0}
CASCODE_Y, VCN_BAR = 7.0, 12.745
CMR_LINE, CMC_LINE = 13.6, 14.4
LOAD_Y = 15.3
X_BUS = {"p": 16.0, "n": 17.1, "c": 18.2, "r": 19.3}
VSS_B = 22.2
WELL_LOW = 23.4
INP_LINE, INN_LINE, VDD_LOW = 24.1, 24.9, 24.9
PAIR_Y, FIRSTP_Y, FIRSTN_Y, TAIL_RAIL = 26.5, 28.6, 33.6, 37.5
PAIR_WELL_TOP, CMFB_WELL_LOW = 38.7, 40.55
CTAIL_RAIL, CMFB_Y, CMC_Y, CMR_Y = 41.9, 43.5, 46.0, 50.0
CM_LINE, VOCM_LINE, CMFB_WELL_TOP = 54.1, 54.9, 53.5
M6_Y, PBIAS6_LINE, TIE_TOP = 26.5, 55.22, 56.5
STRIP_WELL_LOW, M7_Y, TAIL_BUS, VDD_TOP, VDD_WELL_TOP = 55.3, 57.7, 62.4, 69.2, 70.4
PD_HIGH, PDB_LINE, SWITCH_Y, CM_LINK, AVG_LINK, VSS_TOP = 71.2, 72.0, 73.5, 74.5, 76.0, 78.3
SENSE_LINE, RES_LOW = 91.5, 92.5

# columns
EDGE = 78.3
PAIR_PITCH, PAIR_X0 = 7.2, -35.5
COLUMN_PITCH = 5.96
COLUMN_X0 = -(18 * COLUMN_PITCH - 0.9) / 2
M6_IN, M6_OUT = 40.3, 76.3
TIE_IN, TIE_OUT = 38.7, 77.9
WELL_SIDE, PAIR_WELL_SIDE = 37.97, 36.15
M7_IN = 10.18
FIRST_RISER, X_RISER = 35.76, -(COLUMN_X0 + 5.06 + 0.45)
CMC_RISER, CMR_RISER = -5.96, 5.96
CM_RISER, TAIL_RISERS, CTAIL_RISERS = -7.0, (-30.0, -20.0), (30.0, 20.0)
VSS_STRAP, VDD_STRAP, PD_STRAP = 80.5, 79.5, 81.5

# the matched rows, read left to right: p and n are mirror images about the axis
PAIR_ORDER = "-BAABABBA-"  # A m1p on inp, B m1n on inn, - dummy on the tail
CMFB_ORDER = "-SRRSSRRS-"  # S on the sensed common mode, R on vocm
MATRIX_ORDER = "-pncrnprccrnprcpn-"  # loads p, n, the diode c and the reference r, each with its cascode


def span(side, near, far):
    # x interval between distances near and far from the axis, on side -1 (west, p) or +1 (east, n)
    return min(side * near, side * far), max(side * near, side * far)


def at(side, near, width):
    # lower-left x of a cell whose inner edge lies at distance near from the axis
    return side * near if side > 0 else -near - width


def hrect(layer, side, near, y0, far, y1):
    x0, x1 = span(side, near, far)
    rect(layer, x0, y0, x1, y1)


def matched_row(cell, xs, order, y, height, fingers, length, side, rail_y, lines, buses, stub_dx):
    # one unit a column, sources to rail_y; gates below (side -1) or above (+1) onto lines[kind],
    # drains onto buses[kind]; a dummy "-" has its gate and every strip on the rail
    edge = y if side < 0 else y + height
    far = y + height - 0.1 if side < 0 else y + 0.1
    for x, kind in zip(xs, order):
        place(cell, x, y)
        sx = strips(x, length, fingers)
        to_rail(sx[0::2], far, rail_y)
        if kind == "-":
            first, last, middle = gate_contacts(x, length, fingers, edge, side)
            tie_dummy(sx, middle, edge - side * 0.1)
            to_rail(sx[1::2], far, rail_y)
        else:
            first, last, middle = gate_bar(x, length, fingers, edge, side)
            stub(x + stub_dx, middle, lines[kind])
            strip_vias(sx[1::2], buses[kind])


def single_via(x, y):
    rect(M1, x - 0.155, y - 0.25, x + 0.155, y + 0.25)
    cuts(VIA1, x, y)


def riser(x, y0, y1, taps, layer=M3, width=0.6):
    # a vertical line with stacks down to metal2 at each tap
    low = draw.METALS.index(layer)
    rect(layer, x - width / 2, min(y0, y1) - 0.3, x + width / 2, max(y0, y1) + 0.3)
    for y in taps:
        stack(x, y, 1, low)


def bent_rppd(name, width, length, bends, space):
    # the model counts a bend as 2/kappa of its effective width plus the space between the stripes,
    # so the stripe is chosen for the schematic's length as simulated, not for its centre line
    kappa, widening = 1.85, 0.006
    stripe = snap((length - bends * (2 / kappa * (width + widening) + space)) / (bends + 1))
    return pcell(name, "rppd", w=f"{width}u", l=f"{stripe:.3f}u", b=str(bends), ps=f"{space}u")


def cell_box(cell, origin, rotation=0, x_reflection=False):
    return gdstk.Reference(cell, origin, rotation=rotation, x_reflection=x_reflection).bounding_box()


def build():
    # rails and straps; the ties do not join the rails for lvs, so metal3 straps at both edges do
    rail("ptap1", -EDGE, EDGE, VSS_A)
    rail("ptap1", -EDGE, EDGE, VSS_B)
    rail("ptap1", -46.8, 46.8, VSS_TOP)
    rail("ntap1", -EDGE, EDGE, VDD_TOP)
    for side in (-1, 1):
        rail("ntap1", *span(side, TIE_IN, TIE_OUT), VDD_LOW)
        for y in (VSS_A, VSS_B):
            hrect(M2, side, EDGE, y - 1.0, VSS_STRAP + 0.4, y + 1.0)
        hrect(M2, side, 46.8, VSS_TOP - 1.0, VSS_STRAP + 0.4, VSS_TOP + 1.0)
        for y in (VDD_LOW, VDD_TOP):
            hrect(M2, side, TIE_OUT, y - 1.0, VDD_STRAP + 0.4, y + 1.0)
        riser(side * VSS_STRAP, VSS_A, VSS_TOP, (VSS_A, VSS_B, VSS_TOP))
        riser(side * VDD_STRAP, VDD_LOW, VDD_TOP, (VDD_LOW, VDD_TOP))
    label(M1, "vss", -60.0, VSS_A)
    label(M1, "vdd", -60.0, VDD_TOP)

    # power-down switches under the lower rail: first stage, compensation plates, cascode bias diode
    mpd = pcell("mpd", "nmosHV", w="1u", l="0.45u", ng="1")
    small = pcell("small", "nmosHV", w="0.3u", l="0.45u", ng="1")
    mb1 = pcell("mb1", "nmosHV", w="2u", l="2u", ng="1")
    for side in (-1, 1):
        for device, riser_x, height in ((mpd, FIRST_RISER, 1.0), (small, X_RISER, 0.3)):
            x = side * riser_x - 0.98
            place(device, x, -0.9 - height)
            sx = strips(x, 0.45, 1)
            first, last, middle = gate_bar(x, 0.45, 1, -0.9 - height, -1)
            stub((first + last) / 2, middle, PD_LOW)
            to_rail(sx[:1], -1.0, VSS_A - 0.9)
            stack(sx[1], -1.0, 0, 2)
    bus(M2, -PD_STRAP - 0.3, X_RISER + 1.5, PD_LOW, 0.5)
    label(M2, "pd", -60.0, PD_LOW)
    mb1_x = -1.34
    place(mb1, mb1_x, -2.9)
    sx = strips(mb1_x, 2, 1)
    first, last, mb1_gate = gate_contacts(mb1_x, 2, 1, -2.9, -1)
    rect(M1, first, mb1_gate - 0.13, sx[1] + 0.08, mb1_gate + 0.13)
    rect(M1, sx[1] - 0.08, mb1_gate, sx[1] + 0.08, -2.8)
    to_rail(sx[:1], -1.0, VSS_A - 0.9)
    stack(0.0, mb1_gate, 0, 2)

    # loads and cascodes: one interdigitated row each, the cascode of a load in its column
    load = pcell("load", "nmosHV", w="10u", l="2u", ng="2")
    cascode = pcell("cascode", "nmosHV", w="10.75u", l="0.5u", ng="2")
    columns = [COLUMN_X0 + COLUMN_PITCH * k for k in range(18)]
    gate_lines = {"p": CMC_LINE, "n": CMC_LINE, "c": CMC_LINE, "r": CMR_LINE}
    matched_row(load, columns, MATRIX_ORDER, LOAD_Y, 5.0, 2, 2, -1, VSS_B - 0.9, gate_lines, X_BUS, 2.53)
    for x, kind in zip(columns, MATRIX_ORDER):
        cx = x + 1.5
        place(cascode, cx, CASCODE_Y)
        sx = strips(cx, 0.5, 2)
        if kind == "-":
            first, last, middle = gate_contacts(cx, 0.5, 2, CASCODE_Y + 5.375, 1)
            tie_dummy(sx, middle, CASCODE_Y + 5.275)
            to_rail(sx, CASCODE_Y + 0.1, VSS_A + 0.9)
        else:
            gate_contacts(cx, 0.5, 2, CASCODE_Y + 5.375, 1)
            to_rail(sx[0::2], CASCODE_Y + 0.1, DRAIN_BUS[kind])
            strip_vias(sx[0::2], DRAIN_BUS[kind])
            stack(sx[1], CASCODE_Y + 2.69, 0, 2)
            riser(sx[1], CASCODE_Y + 2.69, X_BUS[kind], [X_BUS[kind]], width=0.5)
    active = columns[1], columns[16] + 5.06
    cascode_bar = columns[1] + 1.84, columns[16] + 3.22
    rect(M1, cascode_bar[0], VCN_BAR - 0.13, cascode_bar[1], VCN_BAR + 0.13)
    for kind in "pncr":
        xs = [x for x, each in zip(columns, MATRIX_ORDER) if each == kind]
        bus(M2, xs[0] + 1.3, xs[-1] + 3.8, DRAIN_BUS[kind], 0.7)
        bus(M2, xs[0] + 2.0, xs[-1] + 3.1, X_BUS[kind], 0.7)
    bus(M2, active[0] + 2.2, active[1] - 2.2, CMC_LINE, 0.5)
    r_columns = [x for x, each in zip(columns, MATRIX_ORDER) if each == "r"]
    bus(M2, r_columns[0] + 2.2, r_columns[-1] + 2.9, CMR_LINE, 0.5)

    # first stage and compensation plates reach the ends of the matrix
    bus(M2, -M6_OUT + 0.3, columns[1] + 3.8, DRAIN_BUS["p"], 0.7)
    bus(M2, columns[16] + 1.3, M6_OUT - 0.3, DRAIN_BUS["n"], 0.7)
    bus(M2, -X_RISER - 0.4, columns[1] + 2.5, X_BUS["p"], 0.7)
    bus(M2, columns[16] + 2.5, X_RISER + 0.4, X_BUS["n"], 0.7)

    # second stage m5 at each end, its gate bar below over the first-stage bus
    m5 = pcell("m5", "nmosHV", w="172.8u", l="0.5u", ng="24")
    m5_y, out_low = 7.0, 10.6
    for side in (-1, 1):
        x = at(side, 54.88, row_width(0.5, 24))
        place(m5, x, m5_y)
        sx = strips(x, 0.5, 24)
        to_rail(sx[0::2], m5_y + 7.1, VSS_B - 0.9)
        strip_vias(sx[1::2], out_low)
        bus(M2, x, x + row_width(0.5, 24), out_low, 0.8)
        first, last, middle = gate_bar(x, 0.5, 24, m5_y, -1)
        for drop in (first + 2.0, (first + last) / 2, last - 2.0):
            rect(M1, drop - 0.145, DRAIN_BUS["p" if side < 0 else "n"] - 0.145, drop + 0.145, middle)
            cuts(VIA1, drop, DRAIN_BUS["p" if side < 0 else "n"])
    label(M2, "outp", -65.0, out_low)
    label(M2, "outn", 65.0, out_low)

    # input pair: one common-centroid row, gates below on the inp and inn lines, sources up to
    # the tail rail, which ties the pair's own well
    pair = pcell("pair", "pmosHV", w="46.75u", l="0.8u", ng="5")
    pair_columns = [PAIR_X0 + PAIR_PITCH * column for column in range(len(PAIR_ORDER))]
    matched_row(pair, pair_columns, PAIR_ORDER, PAIR_Y, 9.35, 5, 0.8, -1, TAIL_RAIL - 0.9,
                {"A": INP_LINE, "B": INN_LINE}, {"A": FIRSTP_Y, "B": FIRSTN_Y}, 3.1)
    rail("ntap1", -35.5, 35.5, TAIL_RAIL)
    for y in (FIRSTP_Y, FIRSTN_Y):
        bus(M2, -FIRST_RISER - 0.4, FIRST_RISER + 0.4, y, 0.8)
    bus(M2, -35.6, 35.6, INP_LINE, 0.5)
    bus(M2, -35.6, 35.6, INN_LINE, 0.5)
    label(M2, "inp", -20.0, INP_LINE)
    label(M2, "inn", 20.0, INN_LINE)
    riser(-FIRST_RISER, -1.0, FIRSTP_Y, (DRAIN_BUS["p"], FIRSTP_Y))
    riser(FIRST_RISER, -1.0, FIRSTN_Y, (DRAIN_BUS["n"], FIRSTN_Y))
    riser(-X_RISER, -1.0, X_BUS["p"], (X_BUS["p"],))
    riser(X_RISER, -1.0, X_BUS["n"], (X_BUS["n"],))

    # common-mode amplifier: common centroid in its own well, sources down to the ctail rail,
    # gates above on the cm and vocm lines
    matched_row(pair, pair_columns, CMFB_ORDER, CMFB_Y, 9.35, 5, 0.8, 1, CTAIL_RAIL + 0.9,
                {"S": CM_LINE, "R": VOCM_LINE}, {"S": CMC_Y, "R": CMR_Y}, 3.1)
    rail("ntap1", -35.5, 35.5, CTAIL_RAIL)
    bus(M2, -35.6, 35.6, CMC_Y, 0.8)
    bus(M2, -35.6, 35.6, CMR_Y, 0.8)
    bus(M2, -35.6, 35.6, CM_LINE, 0.5)
    bus(M2, -35.6, 35.6, VOCM_LINE, 0.5)
    label(M2, "vocm", 20.0, VOCM_LINE)
    riser(CMC_RISER, DRAIN_BUS["c"], CMC_Y, (DRAIN_BUS["c"], CMC_LINE, CMC_Y))
    riser(CMR_RISER, DRAIN_BUS["r"], CMR_Y, (DRAIN_BUS["r"], CMR_LINE, CMR_Y))

    # output sources m6 beside the pair's wells, with well ties on both sides for latch-up
    m6 = pcell("m6", "pmosHV", w="425.25u", l="2u", ng="15")
    for side in (-1, 1):
        x = at(side, M6_IN, 36.0)
        place(m6, x, M6_Y)
        sx = strips(x, 2, 15)
        to_rail(sx[0::2], M6_Y + 0.1, VDD_LOW + 0.9)
        out_buses = (33.0, 40.7, 48.4)
        for y in out_buses:
            strip_vias(sx[1::2], y)
            bus(M2, x, x + 36.0, y, 0.8)
        gate_bar(x, 2, 15, M6_Y + 28.35, 1)
        stack(side * 41.0, PBIAS6_LINE, 0, 3)
        for near in (TIE_IN + 1.0, TIE_OUT):
            tie = pcell("ntap1_tie", "ntap1", w="1u", l=f"{TIE_TOP - VDD_LOW - 0.5:.3f}u")
            tx = at(side, near - 1.0, 1.0)
            place(tie, tx, VDD_LOW + 0.5)
            rect(M1, tx, VDD_LOW + 0.5, tx + 1.0, TIE_TOP)
        for near in (72.0, 63.0, 57.0):
            riser(side * near, out_low, out_buses[-1], (out_low,) + out_buses)
        # output up to the top plate of cc
        stack(side * 74.0, out_buses[-1], 1, 5)
        hrect(TM1, side, 73.0, out_buses[-1], 75.0, 74.0)
    bus(M4, -41.3, 70.9, PBIAS6_LINE, 0.6)

    # tail sources, cascode bias source and the power-down pull-up of pbias6, gates below on pbias
    m7 = pcell("m7", "pmosHV", w="226.8u", l="2u", ng="24")
    mb0 = pcell("mb0", "pmosHV", w="28.35u", l="2u", ng="3")
    mpu6 = pcell("mpu6", "pmosHV", w="10u", l="0.4u", ng="2")
    for side, risers, rail_y in ((-1, TAIL_RISERS, TAIL_RAIL), (1, CTAIL_RISERS, CTAIL_RAIL)):
        x = at(side, M7_IN, row_width(2, 24))
        place(m7, x, M7_Y)
        sx = strips(x, 2, 24)
        to_rail(sx[0::2], M7_Y + 9.35, VDD_TOP - 0.9)
        strip_vias(sx[1::2], TAIL_BUS)
        bus(M2, x, x + row_width(2, 24), TAIL_BUS, 0.8)
        gate_bar(x, 2, 24, M7_Y, -1)
        for near in risers:
            riser(near, rail_y, TAIL_BUS, (rail_y, TAIL_BUS))
    mb0_x = -3.72
    place(mb0, mb0_x, M7_Y)
    sx = strips(mb0_x, 2, 3)
    to_rail(sx[0::2], M7_Y + 9.35, VDD_TOP - 0.9)
    strip_vias(sx[1::2], TAIL_BUS)
    bus(M2, sx[1] - 0.3, sx[3] + 0.3, TAIL_BUS, 0.8)
    gate_bar(mb0_x, 2, 3, M7_Y, -1)
    bus(M2, -67.6, 67.6, M7_Y - 0.37, 0.5)
    for x in (-60.0, -40.0, -20.0, -2.0, 2.0, 20.0, 40.0, 60.0):
        cuts(VIA1, x, M7_Y - 0.37)
    label(M2, "pbias", -50.0, M7_Y - 0.37)
    riser(0.0, mb1_gate, TAIL_BUS, (VCN_BAR, TAIL_BUS))
    stack(0.0, VCN_BAR, 0, 1)

    mpu6_x = 69.5
    place(mpu6, mpu6_x, M7_Y)
    sx = strips(mpu6_x, 0.4, 2)
    to_rail(sx[0::2], M7_Y + 4.9, VDD_TOP - 0.9)
    first, last, middle = gate_contacts(mpu6_x, 0.4, 2, M7_Y, -1)
    rect(M1, first, middle - 0.13, mpu6_x + 3.2, middle + 0.13)
    stack(sx[1], M7_Y + 2.5, 0, 3)
    rect(M4, sx[1] - 0.3, PBIAS6_LINE - 0.3, sx[1] + 0.3, M7_Y + 2.8)
    stack(mpu6_x + 2.9, middle, 0, 2)
    riser(mpu6_x + 2.9, middle, PDB_LINE, (PDB_LINE,))

    # wells: the pair and the common-mode amplifier each in a well of their own tail
    rect(NWELL, -PAIR_WELL_SIDE, WELL_LOW, PAIR_WELL_SIDE, PAIR_WELL_TOP)
    rect(NWELL, -PAIR_WELL_SIDE, CMFB_WELL_LOW, PAIR_WELL_SIDE, CMFB_WELL_TOP)
    for side in (-1, 1):
        hrect(NWELL, side, WELL_SIDE, WELL_LOW, 78.6, STRIP_WELL_LOW + 1.7)
    rect(NWELL, -79.0, STRIP_WELL_LOW, 79.0, VDD_WELL_TOP)

    # series gates of the averager, its power-down and rg6 above the top rail; the pmos gates sit
    # in pockets of the well
    series_p = pcell("series_p", "pmosHV", w="2u", l="0.4u", ng="1")
    series_n = pcell("series_n", "nmosHV", w="2u", l="0.45u", ng="1")
    for side in (-1, 1):
        devices = [(series_p, 46.0, 0.4, PD_HIGH), (series_n, 43.0, 0.45, PDB_LINE), (small, 36.0, 0.45, PD_HIGH)]
        if side < 0:
            devices.append((small, 39.0, 0.45, PD_HIGH))
        placed = []
        for device, near, length, line in devices:
            width = row_width(length, 1)
            x = at(side, near - width, width)
            place(device, x, SWITCH_Y)
            first, last, middle = gate_bar(x, length, 1, SWITCH_Y, -1)
            stub((first + last) / 2, middle, line)
            placed.append(strips(x, length, 1))
        p_strips, n_strips, tail_strips = placed[:3]
        # avg on the outer strips, cm on the inner ones
        outer_p, inner_p = sorted(p_strips, key=lambda value: -abs(value))
        outer_n, inner_n = sorted(n_strips, key=lambda value: -abs(value))
        for x in (outer_p, outer_n):
            rect(M1, x - 0.08, SWITCH_Y + 1.9, x + 0.08, AVG_LINK)
        rect(M1, min(outer_p, outer_n) - 0.08, AVG_LINK - 0.15, max(outer_p, outer_n) + 0.08, AVG_LINK + 0.15)
        for x in (inner_p, inner_n):
            single_via(x, CM_LINK)
        # tail power-down: drain across to the tail riser, source up to the rail
        outer_t, inner_t = sorted(tail_strips, key=lambda value: -abs(value))
        to_rail([outer_t], SWITCH_Y + 0.2, VSS_TOP - 0.9)
        rect(M1, min(inner_t, side * 30.0) - 0.08, SWITCH_Y + 0.0, max(inner_t, side * 30.0) + 0.08,
             SWITCH_Y + 0.3)
        stack(side * 30.0, SWITCH_Y + 0.15, 0, 2)
        rect(M3, side * 30.0 - 0.3, TAIL_BUS, side * 30.0 + 0.3, SWITCH_Y + 0.45)
        if side < 0:
            outer_c, inner_c = sorted(placed[3], key=lambda value: -abs(value))
            to_rail([outer_c], SWITCH_Y + 0.2, VSS_TOP - 0.9)
            rect(M1, inner_c - 0.08, SWITCH_Y + 0.2, inner_c + 0.08, CM_LINK)
            single_via(inner_c, CM_LINK)
        hrect(NWELL, side, 44.3, VDD_WELL_TOP - 0.4, 46.7, SWITCH_Y + 2.7)
    bus(M2, -46.0, 46.0, CM_LINK, 0.5)
    bus(M2, -PD_STRAP - 0.3, 46.5, PD_HIGH, 0.5)
    bus(M2, -44.0, 72.8, PDB_LINE, 0.5)
    label(M2, "pdb", 0.0, PDB_LINE)
    riser(-PD_STRAP, PD_LOW, PD_HIGH, (PD_LOW, PD_HIGH), layer=M4)
    riser(CM_RISER, CM_LINE, CM_LINK, (CM_LINE, CM_LINK))

    # rg6 in an opening of the thick oxide, from pbias up to the pbias6 line
    rg = pcell("rg", "rhigh", w="0.5u", l="7u", b="0")
    rg_x, rg_y = 24.0, 75.5
    place(rg, rg_x, rg_y, rotation=-math.pi / 2)
    ends = (rg_x - 0.28, rg_x + 7.28)
    for x in ends:
        rect(M1, x - 0.2, rg_y - 0.5, x + 0.2, rg_y - 0.0)
    stack(ends[0], rg_y - 0.25, 0, 2)
    rect(M3, ends[0] - 0.3, M7_Y - 0.37 - 0.3, ends[0] + 0.3, rg_y)
    stack(ends[0], M7_Y - 0.37, 1, 2)
    stack(ends[1], rg_y - 0.25, 0, 3)
    rect(M4, ends[1] - 0.3, PBIAS6_LINE - 0.3, ends[1] + 0.3, rg_y)
    rg_hole = (rg_x - 1.6, rg_y - 2.0, rg_x + 8.9, rg_y + 1.4)

    # sense capacitors between the clusters, their bottom plates on cm
    csense = pcell("csense", "cmim", w="18.3u", l="18.3u")
    for side in (-1, 1):
        x = at(side, 2.7, 18.3)
        place(csense, x, 71.6)
        stack(side * 2.4, CM_LINK, 1, 4)

    # averaging resistors side by side above, each with its ends at its own series gates
    average = bent_rppd("average", 1, 770, 7, 0.7)
    res_box = cell_box(average, (0, 0), rotation=-math.pi / 2)
    res_length = res_box[1][0] - res_box[0][0]
    res_x = -res_length / 2 - res_box[0][0]
    lower_y = RES_LOW - res_box[0][1]
    upper_y = lower_y + (res_box[1][1] - res_box[0][1]) + 1.0
    draw.top.add(gdstk.Reference(average, (snap(res_x), snap(upper_y)), rotation=-math.pi / 2))
    draw.top.add(gdstk.Reference(average, (snap(-res_x), snap(lower_y)), rotation=-math.pi / 2, x_reflection=True))
    for side, origin_y in ((-1, upper_y), (1, lower_y)):
        end_x = side * (0.28 - res_x)
        sense_y, avg_y = origin_y - 0.5, origin_y - 12.4
        for y in (sense_y, avg_y):
            cuts(VIA1, end_x, y)
            rect(M2, end_x - 0.25, y - 0.25, end_x + 0.25, y + 0.25)
        # avg down to the series gates in metal3
        turn = side * 49.3
        rect(M2, min(end_x, turn) - 0.25, avg_y - 0.25, max(end_x, turn) + 0.25, avg_y + 0.25)
        stack(turn, avg_y, 1, 2)
        rect(M3, turn - 0.3, AVG_LINK - 0.3, turn + 0.3, avg_y + 0.3)
        outer = side * 45.85
        rect(M3, min(turn, outer) - 0.3, AVG_LINK - 0.3, max(turn, outer) + 0.3, AVG_LINK + 0.3)
        stack(outer, AVG_LINK, 0, 2)
        # sense end over to the top plate of its capacitor in metal4, clear of the avg route
        wide, plate_x = side * 49.6, side * 11.85
        stack(end_x, sense_y, 1, 3)
        rect(M4, min(end_x, wide) - 0.3, sense_y - 0.3, max(end_x, wide) + 0.3, sense_y + 0.3)
        rect(M4, wide - 0.3, SENSE_LINE - 0.3, wide + 0.3, sense_y + 0.3)
        rect(M4, min(wide, plate_x) - 0.3, SENSE_LINE - 0.3, max(wide, plate_x) + 0.3, SENSE_LINE + 0.3)
        stack(plate_x, SENSE_LINE, 3, 5)
        rect(TM1, plate_x - 1.0, 88.5, plate_x + 1.0, SENSE_LINE)
        label(M4, "sensep" if side < 0 else "sensen", side * 40.0, SENSE_LINE)

    # compensation capacitors at the outer ends, top plates on the outputs
    cc = pcell("cc", "cmim", w="36.5u", l="36.5u")
    for side in (-1, 1):
        x = at(side, 50.5, 36.5)
        place(cc, x, 71.6)
        # the bottom plate from the x bus in metal5
        stack(side * X_RISER, X_BUS["p" if side < 0 else "n"], 2, 4)
        hrect(M5, side, X_RISER - 0.4, X_BUS["p" if side < 0 else "n"], X_RISER + 0.4, 73.0)
        hrect(M5, side, X_RISER - 0.4, 72.2, 50.5, 73.0)

    # thick oxide over every transistor and tie, with an opening for rg6
    tgo = gdstk.boolean(gdstk.rectangle((-80.0, -5.3), (80.0, 80.0)),
                        gdstk.rectangle(rg_hole[:2], rg_hole[2:]), "not", layer=TGO[0], datatype=TGO[1])
    draw.top.add(*tgo)


def main():
    draw.begin("runab_fda_amp")
    build()
    draw.write()


if __name__ == "__main__":
    main()
