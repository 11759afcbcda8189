import draw
from draw import M1, M2, M3, M4, M5, TM1, VIA1, bus, cuts, label, pcell, place, rect, ring, stack

# each resistor is two 77 um strips in series, the left strip's foot on its first node and the
# right strip's foot on its second; the heads are joined above the array
ENDS = {"rin_p": ("inp", "sump"), "rf_p": ("outn", "sump"), "rf_n": ("outp", "sumn"), "rin_n": ("inn", "sumn")}
ORDER = [None, "rin_p", "rf_p", "rf_n", "rin_n", "rin_n", "rf_n", "rf_p", "rin_p", None]


def drop(x, head, track):
    # metal1 from a strip head to a metal2 track, two cuts side by side
    rect(M1, x - 0.5, min(head, track) - 0.4, x + 0.5, max(head, track) + 0.4)
    for dx in (-0.25, 0.25):
        cuts(VIA1, x + dx, track)


def top_plate(plate_x, y, column_x, track):
    # topmetal1 from a mim's top plate out to a metal3 column, down the column to a metal2 track
    rect(TM1, min(column_x, plate_x) - 1.0, y - 1.0, max(column_x, plate_x) + 1.0, y + 1.0)
    stack(column_x, y, 2, 5)
    rect(M3, column_x - 0.3, min(y, track), column_x + 0.3, max(y, track))
    stack(column_x, track, 1, 2)


def diagonals(cx, cy):
    # joins the bottom plates of a 2 x 2 mim group across its centre (cx, cy), lower left to upper
    # right on metal4 and upper left to lower right on metal3; the plates end 1.4 um from the centre
    for dx, dy in ((-1, -1), (1, 1), (-1, 1), (1, -1)):
        x, y = cx + dx, cy + dy
        rect(M5, min(x, cx + 2 * dx), min(y, cy + 2 * dy), max(x, cx + 2 * dx), max(y, cy + 2 * dy))
        stack(x, y, 3 if dx == dy else 2, 4)
    rect(M4, cx - 1.3, cy - 1.3, cx + 0.3, cy + 0.3)
    rect(M4, cx - 0.3, cy - 0.3, cx + 1.3, cy + 1.3)
    rect(M3, cx - 1.3, cy - 0.3, cx + 0.3, cy + 1.3)
    rect(M3, cx - 0.3, cy - 1.3, cx + 1.3, cy + 0.3)


def build():
    strip = pcell("strip", "rppd", w="2u", l="77u", b="0")
    cap = pcell("cap", "cmim", w="25.8u", l="25.8u")

    pitch, length = 3.0, 77.0
    foot, head = -0.3, length + 0.3
    # each summing track between the two nets that feed it, the sides apart across a vss shield
    tracks = {"inp": -2.0, "sump": -3.6, "outn": -5.2, "vss": -6.8, "outp": -8.4, "sumn": -10.0, "inn": -11.6}
    links = {"rin_n": 79.0, "rf_n": 80.6, "rf_p": 82.2, "rin_p": 83.8}
    ring_low, ring_high, ring_west, ring_east = -14.1, 86.5, -2.5, 31.5

    # resistor array, common centroid between two dummies
    centres, feet = {}, {}
    for column, unit in enumerate(ORDER):
        x = pitch * column
        place(strip, x, 0)
        centres.setdefault(unit, []).append(x + 1.0)
    for x in centres[None]:
        rect(M1, x - 0.5, ring_low + 0.5, x + 0.5, foot)
        rect(M1, x - 0.5, head, x + 0.5, ring_high - 0.5)
    for unit, (left, right) in ENDS.items():
        first, second = centres[unit]
        drop(first, foot, tracks[left])
        drop(second, foot, tracks[right])
        feet.setdefault(left, []).append(first)
        feet.setdefault(right, []).append(second)
        drop(first, head, links[unit])
        drop(second, head, links[unit])
        bus(M2, first - 0.5, second + 0.5, links[unit], 0.8)

    # substrate tie around the array, which the dummies and the shield join
    ring("ptap1", ring_west, ring_low, ring_east, ring_high, gap=0.5)
    label(M1, "vss", ring_west + 0.5, 40.0)

    # capacitors: the left column on the inputs, the right on the outputs, sump on one diagonal
    cap_x, cap_y, cap_pitch, middle = 38.0, 0.0, 29.8, 12.9
    plates = {"inn": (0, 1), "inp": (0, 0), "outn": (1, 1), "outp": (1, 0)}
    columns = {"inn": 33.5, "inp": 35.5, "outp": 96.2, "outn": 98.2}
    for net, (column, row) in plates.items():
        place(cap, cap_x + column * cap_pitch, cap_y + row * cap_pitch)
        plate_x = cap_x + column * cap_pitch + (1.0 if column == 0 else 24.8)
        top_plate(plate_x, cap_y + row * cap_pitch + middle, columns[net], tracks[net])

    # bottom plates: the lower two down to their tracks, the diagonals joined at the centre
    bottoms = {"sump": cap_x + middle, "sumn": cap_x + cap_pitch + middle}
    for net, x in bottoms.items():
        rect(M5, x - 0.5, tracks[net], x + 0.5, cap_y)
        stack(x, tracks[net], 1, 4)
    diagonals(cap_x + cap_pitch - 2.0, cap_y + cap_pitch - 2.0)

    # tracks east from the array, labelled near their east ends
    ends = dict(columns, **bottoms)
    for net, y in tracks.items():
        if net == "vss":
            continue
        west = min(feet[net])
        bus(M2, west - 0.5, ends[net] + 0.5, y, 0.8)
        label(M2, net, ends[net] - 3.0, y)
    shield = tracks["vss"]
    bus(M2, ring_west, columns["outn"] + 1.0, shield, 0.8)
    for x in (ring_west + 0.5, ring_east - 0.5):
        cuts(VIA1, x, shield)


def main():
    draw.begin("runab_fda_network")
    build()
    draw.write()


if __name__ == "__main__":
    main()
