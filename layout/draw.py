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


def pcell(name, kind, **params):
    # cells are named after their block, so that leaves read into one macro never share a name
    name = f"{top.name}_{name}"
    if name in made:
        return made[name]
    PCELLS.mkdir(parents=True, exist_ok=True)
    path = PCELLS / f"{name}.gds"
    # the kit's PCell library writes a preprocessed module under a fixed name in the temporary
    # directory and removes it after loading; a private TMPDIR keeps layouts drawn side by side apart
    with tempfile.TemporaryDirectory(prefix="runab_pcell_") as private:
        env = dict(os.environ, TMPDIR=private,
                   KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
        subprocess.run(["klayout", "-zz", "-r", str(PCELL_SCRIPT), "-rd", f"kind={kind}", "-rd", f"name={name}",
                        "-rd", f"params={json.dumps(params)}", "-rd", f"out={path}"], env=env, check=True)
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
