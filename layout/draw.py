import atexit
import json
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELL_SCRIPT = Path(__file__).resolve().parent / "pcell.py"
GDS = ROOT / "build" / "gds"
PCELLS = GDS / "pcells"

POLY, CONT = (5, 0), (6, 0)
NWELL, TGO = (31, 0), (44, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
METALS = [M1, M2, M3, M4, M5, TM1]
CUTS = [VIA1, VIA2, VIA3, VIA4, TV1]
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25)}

GRID = 0.005
SD = 0.38  # gate to gate across a contact row, as the kit's transistors draw it
PAD = (0.155, 0.25, 0.25, 0.25, 0.5, 1.0)  # half pads, Metal1 up to TopMetal1

library = None
top = None
made = {}
server = None


def begin(name):
    global library, top
    library = gdstk.Library(name)
    top = gdstk.Cell(name)
    library.add(top)
    made.clear()
    return top


def write():
    path = GDS / f"{top.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{top.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {path.relative_to(ROOT)}", file=sys.stderr)
    return path


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def label(layer, text, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def pcell_server():
    # one klayout for every PCell of a leaf: starting it and loading the kit's library takes most
    # of the time of a PCell. The library writes a preprocessed module under a fixed name in the
    # temporary directory and removes it after loading; a private TMPDIR keeps layouts drawn side
    # by side apart
    global server
    if server is None:
        private = tempfile.TemporaryDirectory(prefix="runab_pcell_")
        env = dict(os.environ, TMPDIR=private.name,
                   KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
        server = subprocess.Popen(["klayout", "-zz", "-r", str(PCELL_SCRIPT)], env=env, text=True,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE)

        def stop():
            server.stdin.close()
            server.wait()
            private.cleanup()

        atexit.register(stop)
    return server


def pcell(name, kind, **params):
    # cells are named after their block, so that leaves read into one macro never share a name
    name = f"{top.name}_{name}"
    if name in made:
        return made[name]
    PCELLS.mkdir(parents=True, exist_ok=True)
    path = PCELLS / f"{name}.gds"
    klayout = pcell_server()
    klayout.stdin.write(json.dumps(dict(kind=kind, name=name, params=params, out=str(path))) + "\n")
    klayout.stdin.flush()
    while True:
        answer = klayout.stdout.readline()
        if not answer:
            raise RuntimeError(f"klayout stopped before writing PCell {name} ({kind})")
        if answer.strip() == f"pcell written {name}":
            break
        print(answer, end="", file=sys.stderr)
    cell = gdstk.read_gds(str(path)).cells[0]
    library.add(cell)
    made[name] = cell
    return cell


def place(cell, x, y, rotation=0, x_reflection=False):
    top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection))


# vias and stacks

def cuts(layer, x, y, rows=1):
    size = 0.42 if layer == TV1 else 0.19
    for row in range(rows):
        cy = y + (row - (rows - 1) / 2) * 0.41
        rect(layer, x - size / 2, cy - size / 2, x + size / 2, cy + size / 2)


def stack(x, y, low, high):
    for level in range(low, high):
        cuts(CUTS[level], x, y)
    for level in range(low, high + 1):
        rect(METALS[level], x - PAD[level], y - PAD[level], x + PAD[level], y + PAD[level])


# transistor rows

def strips(x, length, fingers):
    return [x + 0.15 + k * (length + SD) for k in range(fingers + 1)]


def gate_contacts(x, length, fingers, edge, side):
    # side -1 puts the poly bar below the channel, +1 above
    first, last = x + 0.34, x + 0.34 + (fingers - 1) * (length + SD) + length
    near, far = edge + side * 0.14, edge + side * 0.60
    rect(POLY, first, min(near, far), last, max(near, far))
    middle = edge + side * 0.37
    for k in range(fingers):
        cx = x + 0.34 + k * (length + SD) + length / 2
        rect(CONT, cx - 0.08, middle - 0.08, cx + 0.08, middle + 0.08)
    return first, last, middle


def gate_bar(x, length, fingers, edge, side):
    first, last, middle = gate_contacts(x, length, fingers, edge, side)
    rect(M1, first, middle - 0.13, last, middle + 0.13)
    return first, last, middle


def tie_dummy(sx, middle, edge):
    # a dummy's gate bar over all its strips, joined to the first one
    rect(M1, sx[0] - 0.08, middle - 0.13, sx[-1] + 0.08, middle + 0.13)
    rect(M1, sx[0] - 0.08, min(middle, edge), sx[0] + 0.08, max(middle, edge))


def stub(x, y_from, y_to):
    # gate stub in metal1 onto a metal2 line
    rect(M1, x - 0.145, min(y_from, y_to) - 0.145, x + 0.145, max(y_from, y_to) + 0.145)
    cuts(VIA1, x, y_to)


def to_rail(xs, y_from, y_to):
    for sx in xs:
        rect(M1, sx - 0.1, min(y_from, y_to), sx + 0.1, max(y_from, y_to))


def strip_vias(xs, y):
    for sx in xs:
        rect(M1, sx - 0.155, y - 0.35, sx + 0.155, y + 0.35)
        cuts(VIA1, sx, y, rows=2)


def bus(layer, x0, x1, y, height=1.2):
    rect(layer, x0, y - height / 2, x1, y + height / 2)


def row_width(length, fingers):
    return fingers * (length + SD) + 0.3


# rails

def rail(tap, x0, x1, y):
    length = x1 - x0
    cell = pcell(f"{tap}_{round(length * 1000)}", tap, w="1u", l=f"{length:.3f}u")
    place(cell, x1, y - 0.5, rotation=math.pi / 2)
    rect(M1, x0 - 0.5, y - 1.0, x1 + 0.5, y + 1.0)
    rect(M2, x0 - 0.5, y - 1.0, x1 + 0.5, y + 1.0)
    count = int((length + 0.5) / 0.48)
    for row in (-0.4, 0.4):
        for k in range(count):
            cuts(VIA1, x0 - 0.25 + 0.24 + k * 0.48, y + row)


def ring(tap, x0, y0, x1, y1, gap=0.0):
    # four bars of the tap, the side bars between the full-width top and bottom bars; a gap keeps
    # the side bars' contacts clear of the end contacts of the top and bottom bars
    width, height = x1 - x0, y1 - y0
    across = pcell(f"{tap}_across", tap, w="1u", l=f"{width:.3f}u")
    side = pcell(f"{tap}_side", tap, w="1u", l=f"{height - 2 - 2 * gap:.3f}u")
    place(across, x1, y0, rotation=math.pi / 2)
    place(across, x1, y1 - 1, rotation=math.pi / 2)
    place(side, x0, y0 + 1 + gap)
    place(side, x1 - 1, y0 + 1 + gap)
    for bar in ((x0, y0, x1, y0 + 1), (x0, y1 - 1, x1, y1), (x0, y0, x0 + 1, y1), (x1 - 1, y0, x1, y1)):
        rect(M1, *bar)


# two-stage core: pmos pair, cascoded nmos mirror, m5 and m6, as runab_opamp draws it

def two_stage(cells, pair, mirror_length, m7, m6, m5, switches):
    # pair: unit orders of the upper and lower pair rows; m7: fingers and their width; m6: rows and
    # fingers a row; m5: fingers; switches: the power-down switch (cell, width) on inp, tail, first
    # and optionally xb
    m7_fingers, m7_h = m7
    m6_count, m6_fingers = m6

    # rows, bottom up
    vss_low, nmos_a, nmos_b, vss_high = 1.0, 5.4, 13.0, 21.8
    vdd_low, pair_low, m6_low, vdd_mid = 25.0, 26.6, 27.8, 38.85
    pair_high, m6_mid, pmos_top = 40.55, 40.45, 51.9
    # the west tie is a whole number of contact pitches long, so that its end contacts keep their
    # space from the rails' contacts
    vdd_top = vdd_low + 1.26 + 0.34 * math.ceil((pmos_top + m7_h + 0.44 - vdd_low) / 0.34 - 1e-6)
    pair_h, pair_x0 = 9.35, 7.2
    pair_end = pair_x0 + 7.2 * (len(pair[0]) - 1) + row_width(0.8, 5)

    # mirror columns, and the second stage east of both the mirror and the pair
    pitch, height = row_width(mirror_length, 2) + 0.8, 5.375
    mirror_x = 2.2
    end = mirror_x + 9 * pitch + row_width(mirror_length, 2)
    centre = (mirror_x + end) / 2
    right = max(pair_end + 13.0, end + 8.0)
    edge_left = -1.0
    edge_right = right + max(row_width(2, m6_fingers), row_width(0.5, m5)) + 0.6

    # rails and well ties
    rail("ptap1", edge_left, edge_right, vss_low)
    rail("ptap1", edge_left, edge_right, vss_high)
    rail("ntap1", edge_left, edge_right, vdd_low)
    rail("ntap1", pair_end + 1.0, edge_right, vdd_mid)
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
    order = {pair_high: pair[0], pair_low: pair[1]}
    buses = {pair_high: (1.2, 4.675, 8.15), pair_low: (8.15, 4.675, 1.2)}
    line_inn, line_inp = 37.6, 38.9
    for row_y, units in order.items():
        tail_y, mirror_y, first_y = (row_y + offset for offset in buses[row_y])
        side = -1 if row_y == pair_high else 1
        edge = row_y if side < 0 else row_y + pair_h
        for column, unit in enumerate(units):
            x = pair_x0 + 7.2 * column
            place(cells["pair"], x, row_y)
            sx = strips(x, 0.8, 5)
            first, last, middle = gate_bar(x, 0.8, 5, edge, side)
            if unit == "D":
                # dummy: gate and every strip on vdd; the upper dummies reach vdd through the lower ones
                tie_dummy(sx, middle, edge - side * 0.1)
                if side < 0:
                    to_rail(sx, row_y + 0.1, pair_low + pair_h - 0.1)
                else:
                    to_rail(sx, row_y + 0.1, vdd_low + 0.9)
                continue
            strip_vias(sx[0::2], tail_y)
            strip_vias(sx[1::2], mirror_y if unit == "A" else first_y)
            # the rows take their stubs at different x, so an inp stub never meets an inn stub
            stub(x + (1.9 if side < 0 else 4.3), middle, line_inn if unit == "A" else line_inp)
        for y in (tail_y, mirror_y, first_y):
            bus(M2, pair_x0, pair_end, y)
    bus(M2, 5.2, pair_end, line_inn, 0.6)
    bus(M2, 5.2, pair_end, line_inp, 0.6)
    label(M2, "inn", 6.0, line_inn)
    label(M2, "inp", 12.0, line_inp)

    # vertical nets in metal3
    def vertical(x, y0, y1, taps):
        rect(M3, x - 0.3, y0, x + 0.3, y1)
        for y in taps:
            stack(x, y, 1, 2)

    # tail source m7 above the pair, its drain bus out to the tail column
    m7_x = 0.53
    place(cells["m7"], m7_x, pmos_top)
    sx = strips(m7_x, 2, m7_fingers)
    to_rail(sx[0::2], pmos_top + m7_h - 0.1, vdd_top - 0.9)
    tail_m7 = pmos_top + m7_h / 2
    strip_vias(sx[1::2], tail_m7)
    tail_x = strips(centre - 0.98, 0.45, 1)[1]
    bus(M2, m7_x, max(m7_x + row_width(2, m7_fingers), tail_x + 0.6), tail_m7)
    first, last, middle = gate_contacts(m7_x, 2, m7_fingers, pmos_top, -1)
    rect(M1, first, pmos_top - 1.1, last, middle + 0.13)
    m7_last = last

    # cascode bias source beside the upper pair row, its gate on pbias
    mb0_x = pair_end + 1.2
    place(cells["mb0"], mb0_x, pair_high)
    sx = strips(mb0_x, 2, 3)
    to_rail(sx[0::2], pair_high + 0.1, vdd_mid + 0.9)
    vcn_y = pair_high + 4.725
    strip_vias(sx[1::2], vcn_y)
    bus(M2, sx[1] - 0.3, right - 1.7, vcn_y, 0.8)
    first, last, middle = gate_contacts(mb0_x, 2, 3, pair_high + 9.45, 1)
    rect(M1, first, middle - 0.13, last, pmos_top - 0.24)

    # pbias along m7's gate bar
    pbias_y = pmos_top - 0.7
    bus(M2, 0.5, right - 2.7, pbias_y, 0.7)
    for x in (10.0, pair_end - 2.8):
        if x < m7_last - 0.2:
            cuts(VIA1, x, pbias_y)
    cuts(VIA1, pair_end + 5.0, pbias_y)
    label(M2, "pbias", 24.0, pbias_y)

    # output source m6: up to three rows, the upper two sharing their gate bar, all on pbias6
    m6_rows = [(pmos_top, -1), (m6_mid, 1), (m6_low, -1)][:m6_count]
    m6_bus = []
    for row_y, side in m6_rows:
        place(cells["m6"], right, row_y)
        sx = strips(right, 2, m6_fingers)
        if row_y == pmos_top:
            to_rail(sx[0::2], row_y + 9.35, vdd_top - 0.9)
        elif row_y == m6_mid:
            to_rail(sx[0::2], row_y + 0.1, vdd_mid + 0.9)
        else:
            to_rail(sx[0::2], row_y + 9.35, vdd_mid - 0.9)
        m6_bus.append(row_y + 4.725)
        strip_vias(sx[1::2], row_y + 4.725)
        bus(M2, right, right + row_width(2, m6_fingers), row_y + 4.725)
        gate_contacts(right, 2, m6_fingers, row_y if side < 0 else row_y + 9.45, side)
    m6_end = right + row_width(2, m6_fingers) - 0.34
    bars = [(m6_mid + 9.45 + 0.24, pmos_top - 0.24)]
    if m6_count > 2:
        bars.append((m6_low - 1.4, m6_low - 0.24))
    for bar in bars:
        rect(M1, right - 1.1, bar[0], m6_end, bar[1])

    # mirror load and its cascodes, common centroid between dummies, one column a unit
    active_from, active_to = mirror_x + pitch, mirror_x + 8 * pitch + row_width(0.5, 2)
    xa_low, xb_low, mirror_bus, first_bus = (nmos_a + offset for offset in (0.9, 2.1, 3.3, 4.5))
    xa_high, xb_high = nmos_b + 1.5, nmos_b + 3.9
    vcn_bar = nmos_a + height + 0.37
    for column, unit in enumerate("DABBAABBAD"):
        x = mirror_x + pitch * column

        place(cells["cascode"], x, nmos_a)
        sx = strips(x, 0.5, 2)
        first, last, middle = gate_contacts(x, 0.5, 2, nmos_a + height, 1)
        if unit == "D":
            rect(M1, sx[0] - 0.08, middle - 0.13, last, middle + 0.13)
            rect(M1, sx[0] - 0.08, nmos_a + height - 0.1, sx[0] + 0.08, middle)
            to_rail(sx, nmos_a + 0.1, vss_low + 0.9)
        else:
            strip_vias(sx[0::2], xa_low if unit == "A" else xb_low)
            strip_vias(sx[1:2], mirror_bus if unit == "A" else first_bus)

        place(cells["mirror"], x, nmos_b)
        sx = strips(x, mirror_length, 2)
        first, last, middle = gate_contacts(x, mirror_length, 2, nmos_b, -1)
        to_rail(sx[0::2], nmos_b + height - 0.1, vss_high - 0.9)
        if unit == "D":
            rect(M1, sx[0] - 0.08, middle - 0.13, last, middle + 0.13)
            rect(M1, sx[0] - 0.08, middle - 0.13, sx[0] + 0.08, nmos_b + 0.1)
            to_rail(sx[1:2], nmos_b + height - 0.1, vss_high - 0.9)
        else:
            strip_vias(sx[1:2], xa_high if unit == "A" else xb_high)
    for y in (xa_low, xb_low, mirror_bus, first_bus):
        bus(M2, active_from, active_to, y, 0.8)
    bus(M2, mirror_x, end, xa_high)
    bus(M2, mirror_x, end, xb_high)
    vcn_end = active_to + 0.46
    rect(M1, active_from + 0.34, vcn_bar - 0.13, vcn_end, vcn_bar + 0.13)
    mirror_bar = (nmos_b - 1.1, nmos_b - 0.24)
    mirror_end = max(vcn_end, mirror_x + 8 * pitch + 0.34 + 1.5 * mirror_length + SD + 0.3)
    rect(M1, active_from + 0.34, mirror_bar[0], mirror_end, mirror_bar[1])

    # cascode bias diode
    mb1_x, mb1_y = right - 3.4, nmos_a
    place(cells["mb1"], mb1_x, mb1_y)
    sx = strips(mb1_x, 2, 1)
    to_rail(sx[:1], mb1_y + 0.1, vss_low + 0.9)
    first, last, mb1_gate = gate_contacts(mb1_x, 2, 1, mb1_y + 2.0, 1)
    rect(M1, first, mb1_gate - 0.13, sx[1] + 0.08, mb1_gate + 0.13)
    rect(M1, sx[1] - 0.08, mb1_y + 1.9, sx[1] + 0.08, mb1_gate + 0.13)

    # second stage m5, one row with its gate bar below
    place(cells["m5"], right, nmos_b)
    sx = strips(right, 0.5, m5)
    to_rail(sx[0::2], nmos_b + 7.2 - 0.1, vss_high - 0.9)
    m5_bus = nmos_b + 3.6
    strip_vias(sx[1::2], m5_bus)
    bus(M2, right, right + row_width(0.5, m5), m5_bus)
    first, last, _ = gate_contacts(right, 0.5, m5, nmos_b, -1)
    rect(M1, first, nmos_b - 1.1, last, nmos_b - 0.24)
    m5_last = last
    first_route = nmos_b - 0.67

    # power-down switches in a row under the cascodes, their drains on metal3 columns
    pd_y = 4.37
    drains = {}
    places = dict(inp=4.5, xb=23.87, first=27.32, tail=centre - 0.98)
    for net, (cell, w) in switches.items():
        x = places[net]
        place(cell, x, 4.0 - w)
        sx = strips(x, 0.45, 1)
        first, last, middle = gate_contacts(x, 0.45, 1, 4.0, 1)
        rect(M1, first - 0.05, pd_y - 0.15, last + 0.05, pd_y + 0.15)
        cuts(VIA1, (first + last) / 2, pd_y)
        to_rail(sx[:1], 4.0 - w + 0.1, vss_low + 0.9)
        rect(M1, sx[1] - 0.08, 2.55 - 0.155, sx[1] + 0.08, 4.0 - w + 0.1)
        stack(sx[1], 2.55, 0, 2)
        drains[net] = sx[1]
    bus(M2, -0.3, max(places[net] for net in switches) + 1.28, pd_y, 0.5)
    label(M2, "pd", 0.0, pd_y)

    # m6 pull-up between the pair and m6, its gate on pdb from the west edge
    pdb_y, mpu6_x, mpu6_y = 3.3, pair_end + 5.46, 27.2
    place(cells["mpu6"], mpu6_x, mpu6_y)
    sx = strips(mpu6_x, 0.4, 1)
    first, last, mpu6_gate = gate_bar(mpu6_x, 0.4, 1, mpu6_y, -1)
    pdb_x = (first + last) / 2
    to_rail(sx[:1], mpu6_y + 9.9, vdd_mid - 0.9)
    pbias6_y = mpu6_y + 5.0
    strip_vias(sx[1:], pbias6_y)
    rect(M2, sx[1] - 0.155, pbias6_y - 0.35, right - 0.5, pbias6_y + 0.35)
    bus(M2, -0.3, pdb_x + 0.3, pdb_y, 0.4)
    label(M2, "pdb", 0.0, pdb_y)

    # rg6 in a hole of the thick oxide, across from the pbias and pbias6 columns
    rg_x, rg_y = right + 11.0, 6.0
    place(cells["rg"], rg_x, rg_y, rotation=math.pi / 2)
    ends = (rg_x - 7.28, rg_x + 0.28)
    for x in ends:
        rect(M1, x - 0.2, rg_y + 0.0, x + 0.2, rg_y + 0.5)
        cuts(VIA1, x, rg_y + 0.25)
    rect(M2, right - 3.25, rg_y + 0.25 - 0.3, ends[0] + 0.3, rg_y + 0.25 + 0.3)
    rect(M2, ends[1] - 0.3, rg_y - 0.05, ends[1] + 0.3, 9.8)
    rect(M2, right - 1.1, 9.2, ends[1] + 0.3, 9.8)

    # compensation: cc from out to xb at the east edge, its top plate level with m6's lowest bus
    (_, cc_low), (_, cc_high) = cells["cc"].bounding_box()
    cc_x, cc_y = edge_right + 2.1, max(5.0, math.ceil(m6_bus[-1] + 1.2 - (cc_high - cc_low - 1.2)))
    place(cells["cc"], cc_x, cc_y)
    rect(M5, 24.2, cc_y, cc_x + 1.0, cc_y + 1.0)

    # first stage output to m5
    rect(M4, 28.0, first_route - 0.6, right + row_width(0.5, m5) - 1.0, first_route + 0.6)
    for x in range(round(right) + 10, round(m5_last), 12):
        stack(x, first_route, 0, 3)

    pair_tail = [pair_high + 1.2, pair_low + 8.15]
    pair_mirror = [pair_high + 4.675, pair_low + 4.675]
    pair_first = [pair_high + 8.15, pair_low + 1.2]
    inp_x, first_x = drains["inp"], drains["first"]
    vertical(inp_x, 2.3, line_inp + 0.3, [line_inp])
    vertical(tail_x, 2.3, tail_m7 + 0.6, pair_tail + [tail_m7])
    vertical(first_x, 2.3, pair_first[0] + 0.6, pair_first + [first_bus])
    stack(first_x, first_route, 2, 3)
    vertical(10.0, mirror_bus - 0.6, pair_mirror[0] + 0.6, pair_mirror + [mirror_bus])
    stack(10.0, sum(mirror_bar) / 2, 0, 2)
    vertical(17.5, xa_low - 0.6, xa_high + 0.6, [xa_low, xa_high])
    vertical(24.7, 2.3 if "xb" in drains else 5.0, xb_high + 0.6, [xb_low, xb_high])
    stack(24.7, cc_y + 0.5, 2, 4)

    # pbias down to rg6, pbias6 up to m6's gate bars, vcn from mb0 to the cascodes and mb1
    vertical(right - 3.0, rg_y - 0.05, pbias_y + 0.35, [rg_y + 0.25, pbias_y])
    vertical(right - 0.8, 9.2, sum(bars[0]) / 2 + 0.3, [9.5, pbias6_y])
    vertical(pdb_x, pdb_y - 0.25, mpu6_gate + 0.25, [pdb_y])
    stack(pdb_x, mpu6_gate, 0, 2)
    for bar in bars:
        stack(right - 0.8, sum(bar) / 2, 0, 2)
    vertical(right - 2.0, mb1_gate - 0.3, vcn_y + 0.4, [vcn_bar, vcn_y])
    stack(right - 2.0, mb1_gate, 0, 2)
    rect(M2, vcn_end - 0.5, vcn_bar - 0.3, right - 1.7, vcn_bar + 0.3)
    cuts(VIA1, vcn_end - 0.25, vcn_bar)

    # out from m5 to m6 and up to the top plate of cc
    columns = [x for x in range(round(right) + 4, round(min(m5_last, m6_end)), 10)]
    for x in columns:
        vertical(x, m5_bus - 0.6, m6_bus[0] + 0.6, [m5_bus] + m6_bus)
    out_x = edge_right - 1.2
    vertical(out_x, m6_bus[-1] - 0.6, m6_bus[0] + 0.6, m6_bus)
    label(M2, "out", min(right + 32.0, m6_end - 1.0), m6_bus[0])
    stack(out_x, m6_bus[-1], 2, 5)
    rect(TM1, out_x - 1.0, m6_bus[-1] - 1.0, cc_x + 1.0, m6_bus[-1] + 1.0)

    # wells; rg6 sits in a hole of the thick oxide that covers every transistor and tie
    rect(NWELL, -2.0, vdd_low - 1.6, edge_right + 1.0, vdd_top + 1.65)
    tgo = gdstk.boolean(gdstk.rectangle((-2.5, -0.5), (edge_right + 1.5, vdd_top + 2.15)),
                        gdstk.rectangle((rg_x - 8.8, rg_y - 1.4), (rg_x + 1.8, rg_y + 1.9)), "not",
                        layer=TGO[0], datatype=TGO[1])
    top.add(*tgo)
