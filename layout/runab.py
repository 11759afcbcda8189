import sys

import gdstk

import draw
from draw import GDS, M1, M2, M3, M4, M5, METALS, ROOT, TM1, label, rect, ring, snap

LEF = ROOT / "build" / "lef" / "runab.lef"
LEF_LAYERS = {M1: "Metal1", M2: "Metal2", M3: "Metal3", M4: "Metal4", M5: "Metal5", TM1: "TopMetal1"}
LEVEL = {M1: 0, M2: 1, M3: 2, M4: 3, M5: 4}

# supply ring: vss outside, vdd inside, horizontal sides in metal3 and vertical sides in metal4
RING, RING_GAP = 3.0, 1.5
EDGE = 2 * RING + RING_GAP + 0.5  # depth of the signal pins, across the ring
WIDTH, HEIGHT = 215.5, 238.5

# leaf origins; each leaf keeps its own coordinates
CTRL = (18.5, 13.5)
CHANNEL = 125.0  # lowest track between the decoder and the analog blocks
PITCH = 1.0
ANALOG = CHANNEL + 16.0  # south edge of the mux and the op amp
MUX = (31.5, ANALOG + 2.0)
OPAMP = (52.1, ANALOG + 0.5)
BIAS = (108.6, 89.8)
PAD = (OPAMP[0] + 126.0, OPAMP[1] + 40.0)

SWITCHES = [f"{kind}{k}" for k in range(4) for kind in ("gn", "gp", "sh")]


def at(origin, x, y):
    return origin[0] + x, origin[1] + y


# vias with pads of their own size, cut arrays at the spacing of three or more adjacent cuts

def via(x0, y0, x1, y1, low, high):
    for level in range(low, high + 1):
        rect(METALS[level], x0, y0, x1, y1)
    size, margin, pitch = 0.19, 0.1, 0.48
    columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch) + 1)
    rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch) + 1)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    for level in range(low, high):
        for i in range(columns):
            for j in range(rows):
                x = cx + (i - (columns - 1) / 2) * pitch
                y = cy + (j - (rows - 1) / 2) * pitch
                rect(draw.CUTS[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def tap(x, y, low, high, half=0.2):
    via(x - half, y - half, x + half, y + half, low, high)


def vertical(layer, x, y0, y1, width=0.4):
    rect(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def horizontal(layer, x0, x1, y, width=0.4):
    rect(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


# leaves

def read_leaves():
    cells = {}
    names = set()
    for name in ("runab_ctrl", "runab_mux", "runab_opamp", "runab_bias", "runab_pad"):
        leaf = gdstk.read_gds(str(GDS / f"{name}.gds"))
        for cell in leaf.cells:
            if cell.name in names:
                sys.exit(f"{name}: cell {cell.name} is drawn in two leaves")
            names.add(cell.name)
            draw.library.add(cell)
        (top,) = leaf.top_level()
        cells[name] = top
    return cells


def place_leaves(cells):
    for name, origin in (("runab_ctrl", CTRL), ("runab_mux", MUX), ("runab_opamp", OPAMP),
                         ("runab_bias", BIAS), ("runab_pad", PAD)):
        draw.place(cells[name], *origin)


def pin(cell, layer, net):
    for text in cell.labels:
        if text.text == net and (text.layer, text.texttype) == draw.TEXT[layer]:
            return text.origin
    sys.exit(f"{cell.name}: no label {net}")


# supplies

def supply_ring():
    w, h = WIDTH, HEIGHT
    sides = {}
    for net, inset in (("vss", 0.0), ("vdd", RING + RING_GAP)):
        x0, y0, x1, y1 = inset, inset, w - inset, h - inset
        south = (x0, y0, x1, y0 + RING)
        north = (x0, y1 - RING, x1, y1)
        west = (x0, y0, x0 + RING, y1)
        east = (x1 - RING, y0, x1, y1)
        rect(M3, *south)
        rect(M3, *north)
        rect(M4, *west)
        rect(M4, *east)
        for cx, cy in ((x0, y0), (x1 - RING, y0), (x0, y1 - RING), (x1 - RING, y1 - RING)):
            via(cx, cy, cx + RING, cy + RING, 2, 3)
        label(M3, net, w / 2, y0 + RING / 2)
        sides[net] = dict(south=y0 + RING / 2, north=y1 - RING / 2, m3=[south, north], m4=[west, east])
    return sides


def ring_via(sides, net, side, x, width, level):
    # from a metal3 side of the ring to a strap at the given level, across the side's width
    ring_y = sides[net][side]
    via(x - width / 2, ring_y - RING / 2 + 0.3, x + width / 2, ring_y + RING / 2 - 0.3,
        min(level, LEVEL[M3]), max(level, LEVEL[M3]))


def strap(sides, net, side, x, y, low, width=1.0):
    # metal4 from the north or south side of the ring to a leaf's rail at y, then down to its layer
    ring_y = sides[net][side]
    outward = 1 if side == "north" else -1
    vertical(M4, x, ring_y + outward * RING / 2, y - outward * width / 2, width)
    ring_via(sides, net, side, x, width, LEVEL[M4])
    via(x - width / 2, y - width / 2, x + width / 2, y + width / 2, low, 3)


def supplies(sides):
    # decoder: its metal2 straps down to the ring, the vss ones also into the tie ring below it
    tie_y = CTRL[1] - 3.0
    for strap_x, net in ((-2.5, "vss"), (77.92, "vss"), (-4.0, "vdd"), (79.42, "vdd")):
        x, _ = at(CTRL, strap_x, 0)
        top = CTRL[1] + (0.5 if net == "vss" else 20.0)
        rect(M2, x - 0.5, sides[net]["south"] - RING / 2 + 0.3, x + 0.5, top)
        ring_via(sides, net, "south", x, 1.0, LEVEL[M2])
        if net == "vss":
            via(x - 0.5, tie_y - 0.4, x + 0.5, tie_y + 0.4, 0, 1)

    # mux: its metal4 straps up to the north side
    for strap_x, net, top in ((-13.2, "vdd", 81.7), (-11.4, "vss", 84.2)):
        x, y = at(MUX, strap_x, top)
        vertical(M4, x, y - 0.5, sides[net]["north"] + RING / 2, 1.2)
        ring_via(sides, net, "north", x, 1.2, LEVEL[M4])

    # op amp: vdd from the north onto its top rail, vss from the south onto its bottom rail
    for strap_x in (20.0, 60.0, 100.0):
        strap(sides, "vdd", "north", *at(OPAMP, strap_x, 72.5), LEVEL[M2], 1.6)
    for strap_x in (90.0, 110.0):
        strap(sides, "vss", "south", *at(OPAMP, strap_x, 1.0), LEVEL[M2], 1.6)

    # bias from the south
    strap(sides, "vss", "south", *at(BIAS, 2.0, 1.0), LEVEL[M2])
    strap(sides, "vdd", "south", *at(BIAS, 6.0, 27.05), LEVEL[M2])

    # pad stage from the north onto the top bars of its tie rings
    strap(sides, "vss", "north", *at(PAD, 9.6, 9.7), LEVEL[M1], 0.8)
    strap(sides, "vdd", "north", *at(PAD, 20.5, 9.7), LEVEL[M1], 0.8)


def tie_ring():
    # substrate ties between the decoder and the analog blocks
    x0, y0, x1, y1 = CTRL[0] - 8.5, CTRL[1] - 3.5, CTRL[0] + 84.0, CTRL[1] + 110.0
    ring("ptap1", x0, y0, x1, y1, gap=0.5)


# signals

def switch_drives(cells):
    # one metal5 track a drive: metal4 up from the decoder, metal3 down from the mux
    ctrl, mux = cells["runab_ctrl"], cells["runab_mux"]
    track = {net: CHANNEL + PITCH * (3 + k) for k, net in enumerate(SWITCHES)}
    for net in SWITCHES:
        y = track[net]
        x_ctrl, _ = at(CTRL, *pin(ctrl, M4, net))
        x_mux, _ = at(MUX, *pin(mux, M3, net))
        vertical(M4, x_ctrl, at(CTRL, 0, 106.3)[1], y, 0.3)
        tap(x_ctrl, y, LEVEL[M4], LEVEL[M5])
        horizontal(M5, x_mux, x_ctrl, y)
        vertical(M3, x_mux, ANALOG, y, 0.3)
        tap(x_mux, y, LEVEL[M3], LEVEL[M5])


def power_down(cells):
    # pd and pdb on the two lowest tracks, east to the op amp and to the bias pins
    ctrl, bias = cells["runab_ctrl"], cells["runab_bias"]
    bias_edge = at(BIAS, 25.5, 0)[0]
    for k, net in enumerate(("pd", "pdb")):
        track = CHANNEL + PITCH * k
        x_ctrl, _ = at(CTRL, *pin(ctrl, M4, net))
        vertical(M4, x_ctrl, at(CTRL, 0, 106.3)[1], track, 0.3)
        tap(x_ctrl, track, LEVEL[M4], LEVEL[M5])
        x_bias, y_bias = bias_edge + 1.0 + k, at(BIAS, *pin(bias, M2, net))[1]
        horizontal(M5, x_ctrl, x_bias, track)
        tap(x_bias, track, LEVEL[M4], LEVEL[M5])
        vertical(M4, x_bias, y_bias, track)
        tap(x_bias, y_bias, LEVEL[M2], LEVEL[M4], 0.25)
        horizontal(M2, bias_edge - 0.5, x_bias + 0.25, y_bias, 0.8)

    # op amp pd and pdb up from their tracks
    for k, net in enumerate(("pd", "pdb")):
        track = CHANNEL + PITCH * k
        x, y = at(OPAMP, 0.5 + k, pin(cells["runab_opamp"], M2, net)[1])
        tap(x, track, LEVEL[M4], LEVEL[M5])
        vertical(M4, x, track, y)
        tap(x, y, LEVEL[M2], LEVEL[M4])
    return bias_edge


def bias_lines(cells, bias_edge, pins):
    # pbias on the third track, west to the op amp and up to its pbias line
    bias, opamp = cells["runab_bias"], cells["runab_opamp"]
    y_track = CHANNEL + 2 * PITCH
    x_bias = bias_edge + 3.0
    _, y = at(BIAS, *pin(bias, M2, "pbias"))
    horizontal(M2, bias_edge - 0.5, x_bias + 0.3, y, 1.2)
    tap(x_bias, y, LEVEL[M2], LEVEL[M4], 0.3)
    vertical(M4, x_bias, y, y_track)
    tap(x_bias, y_track, LEVEL[M4], LEVEL[M5])
    x_amp, y_amp = at(OPAMP, 14.0, pin(opamp, M2, "pbias")[1])
    horizontal(M5, x_amp, x_bias, y_track)
    tap(x_amp, y_track, LEVEL[M4], LEVEL[M5])
    vertical(M4, x_amp, y_track, y_amp)
    tap(x_amp, y_amp, LEVEL[M2], LEVEL[M4])

    # iref straight down to the south edge
    x_iref = bias_edge + 4.0
    _, y = at(BIAS, *pin(bias, M2, "iref"))
    horizontal(M2, bias_edge - 0.5, x_iref + 0.25, y, 0.6)
    tap(x_iref, y, LEVEL[M2], LEVEL[M4], 0.25)
    vertical(M4, x_iref, 0.0, y)
    label(M4, "iref", x_iref, 0.5)
    pins["iref"] = ("INPUT", M4, (x_iref - 0.2, 0.0, x_iref + 0.2, EDGE))


def signal_lines(cells, pins):
    mux, opamp, pad, ctrl = (cells[name] for name in ("runab_mux", "runab_opamp", "runab_pad", "runab_ctrl"))

    # mux_out: from the mux's output column straight east onto the pair's inp line
    x_mux, _ = at(MUX, *pin(mux, M3, "out"))
    x_inp, y = at(OPAMP, 5.48, pin(opamp, M2, "inp")[1])
    horizontal(M4, x_mux, x_inp, y, 0.5)
    tap(x_mux, y, LEVEL[M3], LEVEL[M4], 0.25)
    tap(x_inp, y, LEVEL[M3], LEVEL[M4], 0.25)

    # follower feedback: out from m5's first drain column onto the inn line
    _, y = at(OPAMP, *pin(opamp, M2, "inn"))
    x_out, x_inn = at(OPAMP, 52.0, 0)[0], at(OPAMP, 33.0, 0)[0]
    horizontal(M4, x_inn, x_out, y, 0.5)
    tap(x_out, y, LEVEL[M3], LEVEL[M4], 0.25)
    tap(x_inn, y, LEVEL[M2], LEVEL[M4], 0.25)

    # out to the pad stage, wide for the slewing current into the pad load
    x_out, y = at(OPAMP, 119.1, 45.5)
    x_core = at(PAD, *pin(pad, M2, "core"))[0] + 0.4
    horizontal(M4, x_out - 0.3, x_core + 0.3, y, 2.0)
    via(x_out - 0.25, y - 1.0, x_out + 0.25, y + 1.0, LEVEL[M3], LEVEL[M4])
    via(x_core - 0.5, y - 1.0, x_core + 0.5, y + 1.0, LEVEL[M2], LEVEL[M4])

    # pad line east through the ring, as wide as the pad stage's
    x_pad, y_pad = at(PAD, *pin(pad, M2, "pad"))
    rect(M2, x_pad, y_pad - 2.5, WIDTH, y_pad + 2.5)
    label(M2, "pad", WIDTH - 0.5, y_pad)
    pins["pad"] = ("OUTPUT", M2, (WIDTH - EDGE, y_pad - 2.5, WIDTH, y_pad + 2.5))

    # inputs west through the ring onto the mux's input lines
    for k in range(4):
        x, y = at(MUX, *pin(mux, M2, f"in{k}"))
        horizontal(M2, 0.0, x + 0.3, y, 0.8)
        label(M2, f"in{k}", 0.5, y)
        pins[f"in{k}"] = ("INPUT", M2, (0.0, y - 0.4, EDGE, y + 0.4))

    # decoder inputs straight down to the south edge
    for net in ("sel1", "sel0", "en"):
        x, _ = at(CTRL, *pin(ctrl, M4, net))
        vertical(M4, x, 0.0, CTRL[1] + 0.1, 0.3)
        label(M4, net, x, 0.5)
        pins[net] = ("INPUT", M4, (x - 0.15, 0.0, x + 0.15, EDGE))


# abstract

def write_lef(sides, pins):
    ports = {net: (direction, "SIGNAL", [(layer, box)]) for net, (direction, layer, box) in pins.items()}
    for net, use in (("vdd", "POWER"), ("vss", "GROUND")):
        ports[net] = ("INOUT", use, [(M3, box) for box in sides[net]["m3"]] + [(M4, box) for box in sides[net]["m4"]])

    # obstructions: the whole block on every metal, less a corridor around each signal pin
    # and, on metal3 and metal4, less the ring, which is the supply pins
    outline = gdstk.rectangle((0, 0), (WIDTH, HEIGHT))
    obstructions = {}
    for layer in LEF_LAYERS:
        holes = []
        for _, use, shapes in ports.values():
            for pin_layer, (x0, y0, x1, y1) in shapes:
                if pin_layer != layer:
                    continue
                # signal pins keep a corridor on their long sides, and meet the obstruction end on
                margin = 0.3 if use == "SIGNAL" else 0.0
                across, along = (margin, 0.0) if x1 - x0 < y1 - y0 else (0.0, margin)
                holes.append(gdstk.rectangle((x0 - across, y0 - along), (x1 + across, y1 + along)))
        obstructions[layer] = rectangles(gdstk.boolean(outline, holes, "not")) if holes else [(0, 0, WIDTH, HEIGHT)]

    lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
             "MACRO runab", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN runab 0 0 ;",
             f"  SIZE {WIDTH:.3f} BY {HEIGHT:.3f} ;", "  SYMMETRY X Y ;"]
    for net, (direction, use, shapes) in ports.items():
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE RING ;")
        lines.append("    PORT")
        for layer, box in shapes:
            lines += [f"      LAYER {LEF_LAYERS[layer]} ;", f"        RECT {fmt(box)} ;"]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for layer, boxes in obstructions.items():
        lines.append(f"    LAYER {LEF_LAYERS[layer]} ;")
        lines += [f"      RECT {fmt(box)} ;" for box in boxes]
    lines += ["  END", "END runab", "", "END LIBRARY", ""]
    LEF.parent.mkdir(parents=True, exist_ok=True)
    LEF.write_text("\n".join(lines))


def fmt(box):
    return " ".join(f"{snap(value):.3f}" for value in box)


def rectangles(polygons):
    # cut each polygon of the obstruction into horizontal slabs between its vertex heights
    boxes = []
    for polygon in polygons:
        heights = sorted({snap(y) for _, y in polygon.points})
        for low, high in zip(heights, heights[1:]):
            band = gdstk.rectangle((-1, low), (WIDTH + 1, high))
            for piece in gdstk.boolean(polygon, band, "and"):
                (x0, y0), (x1, y1) = piece.bounding_box()
                boxes.append((x0, y0, x1, y1))
    return boxes


def main():
    draw.begin("runab")
    cells = read_leaves()
    place_leaves(cells)
    sides = supply_ring()
    tie_ring()
    supplies(sides)
    switch_drives(cells)
    pins = {}
    bias_lines(cells, power_down(cells), pins)
    signal_lines(cells, pins)
    write_lef(sides, pins)
    draw.write()
    (x0, y0), (x1, y1) = draw.top.bounding_box()
    if x0 < -1e-6 or y0 < -1e-6 or x1 > WIDTH + 1e-6 or y1 > HEIGHT + 1e-6:
        sys.exit(f"runab: drawing ({x0:.2f}, {y0:.2f}, {x1:.2f}, {y1:.2f}) leaves its outline")


if __name__ == "__main__":
    main()
