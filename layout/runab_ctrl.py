from contextlib import contextmanager

import gdstk

import draw
from draw import CONT, M1, M2, M3, M4, NWELL, POLY, TGO, VIA1, VIA2, VIA3, cuts, label, pcell, place, rect

# row geometry, local to a row: vss rail at 0, top of the nmos, bottom of the pmos, vdd rail
LOGIC = dict(nmos=5.0, pmos=7.4, height=12.6)
DELAY = dict(nmos=9.0, pmos=11.4, height=15.4)

PIN = 0.95  # pin pads above the nmos
JOG = 1.45  # gate and output lines step from nmos to pmos pitch here
NMOS_JOIN = 1.0  # parallel nmos outputs, under the row
PMOS_JOIN = 1.3  # parallel pmos outputs, below the vdd rail
GAP = 0.7  # between gates in a row
TRACK = 0.5
COLUMN = 0.7
LEFT = -1.0  # rails start here, their straps further out


@contextmanager
def into(cell):
    outer = draw.top
    draw.top = cell
    try:
        yield
    finally:
        draw.top = outer


def device(kind, w, l, ng=1):
    fingers = f"{ng}x" if ng > 1 else ""
    name = f"{kind[0]}_{fingers}{round(w / ng * 1000)}_{round(l * 1000)}"
    cell = pcell(name, f"{kind}HV", w=f"{w:.2f}u", l=f"{l:.2f}u", ng=str(ng))
    return dict(cell=cell, w=w / ng, l=l, ng=ng)


def strips(x, dev):
    return [x + 0.15 + k * (dev["l"] + draw.SD) for k in range(dev["ng"] + 1)]


def gates(x, dev):
    return [x + 0.34 + k * (dev["l"] + draw.SD) + dev["l"] / 2 for k in range(dev["ng"])]


def nmos(dev, x, top):
    place(dev["cell"], x, top - dev["w"])
    return strips(x, dev), gates(x, dev)


def pmos(dev, x, bottom):
    place(dev["cell"], x, bottom)
    return strips(x, dev), gates(x, dev)


def head(x, edge, side, length):
    # poly head and contact beyond the channel; side +1 above an nmos, -1 below a pmos
    half = min(length, 0.5) / 2
    near, far = edge + side * 0.14, edge + side * 0.60
    rect(POLY, x - half, min(near, far), x + half, max(near, far))
    middle = edge + side * 0.37
    rect(CONT, x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    rect(M1, x - 0.08, middle - 0.13, x + 0.08, middle + 0.13)
    return middle


def vline(x, y0, y1):
    rect(M1, x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))


def hline(x0, x1, y):
    rect(M1, min(x0, x1) - 0.08, y - 0.08, max(x0, x1) + 0.08, y + 0.08)


def column(x_low, y_low, x_high, y_high, y_jog):
    # a line from the nmos side to the pmos side, stepping at y_jog
    vline(x_low, y_low, y_jog)
    hline(x_low, x_high, y_jog)
    vline(x_high, y_jog, y_high)


def via1_pad(x, y):
    rect(M1, x - 0.11, y - 0.15, x + 0.11, y + 0.15)
    cuts(VIA1, x, y)
    rect(M2, x - 0.1, y - 0.15, x + 0.1, y + 0.15)


def pin(pins, net, x, y):
    via1_pad(x, y)
    pins.append((net, x, y))


def new_cell(name):
    cell = gdstk.Cell(f"runab_ctrl_{name}")
    draw.library.add(cell)
    return cell


# static gates: one nmos chain and one pmos chain, inputs in the same finger order

def gate(name, geometry, n_dev, n_nets, p_dev, p_nets, p_shift):
    cell = new_cell(name)
    pins = []
    top, bottom, height = geometry["nmos"], geometry["pmos"], geometry["height"]
    with into(cell):
        n_strips, n_gates = nmos(n_dev, 0.0, top)
        p_strips, p_gates = pmos(p_dev, p_shift, bottom)
        n_low, p_high = top - n_dev["w"], bottom + p_dev["w"]
        n_strip_nets, n_gate_nets = n_nets[0::2], n_nets[1::2]
        p_strip_nets, p_gate_nets = p_nets[0::2], p_nets[1::2]

        # inputs: nmos gate up to pmos gate
        for xn, xp, net, other in zip(n_gates, p_gates, n_gate_nets, p_gate_nets):
            assert net == other
            low = head(xn, top, 1, n_dev["l"])
            high = head(xp, bottom, -1, p_dev["l"])
            column(xn, low, xp, high, top + JOG)
            pin(pins, net, xn, top + PIN)

        # output: the last strips, which both chains end on
        output = n_strip_nets[-1]
        assert p_strip_nets[-1] == output
        column(n_strips[-1], n_low + 0.1, p_strips[-1], p_high - 0.1, top + JOG)
        pin(pins, output, n_strips[-1], top + PIN)

        # parallel outputs joined under the nmos, vss hopping over in metal2
        joined = [x for x, net in zip(n_strips, n_strip_nets) if net == output]
        span = (joined[0], joined[-1])
        for x, net in zip(n_strips, n_strip_nets):
            if net == output and len(joined) > 1:
                vline(x, n_low + 0.1, NMOS_JOIN)
            elif net == "vss" and len(joined) > 1 and span[0] < x < span[1]:
                vline(x, n_low + 0.1, NMOS_JOIN + 0.5)
                via1_pad(x, NMOS_JOIN + 0.5)
                rect(M2, x - 0.1, 0.0, x + 0.1, NMOS_JOIN + 0.5)
                via1_pad(x, 0.0)
            elif net == "vss":
                vline(x, n_low + 0.1, 0.0)
        if len(joined) > 1:
            hline(span[0], span[1], NMOS_JOIN)

        # parallel pmos outputs joined in metal2 below the vdd rail
        joined = [x for x, net in zip(p_strips, p_strip_nets) if net == output]
        level = height - PMOS_JOIN
        for x, net in zip(p_strips, p_strip_nets):
            if net == "vdd":
                vline(x, p_high - 0.1, height)
            elif net == output and len(joined) > 1:
                vline(x, p_high - 0.1, level)
                via1_pad(x, level)
        if len(joined) > 1:
            rect(M2, joined[0] - 0.1, level - 0.15, joined[-1] + 0.1, level + 0.15)
    width = max(n_strips[-1], p_strips[-1]) + 0.15
    return dict(cell=cell, pins=pins, width=width)


def standard_gates(devices):
    logic = LOGIC
    return {
        "inverter": gate("inverter", logic, devices["n_inv"], ["vss", "a", "y"], devices["p_inv"], ["vdd", "a", "y"], 0.025),
        "driver": gate("driver", logic, devices["n_drv"], ["vss", "a", "y"], devices["p_drv"], ["vdd", "a", "y"], 0.025),
        "nand2": gate("nand2", logic, devices["n_nand2"], ["vss", "b", "mid", "a", "y"],
                      devices["p_nand2"], ["y", "b", "vdd", "a", "y"], 0.05),
        "nand3": gate("nand3", logic, devices["n_nand3"], ["vss", "c", "mid2", "b", "mid1", "a", "y"],
                      devices["p_nand3"], ["vdd", "c", "y", "b", "vdd", "a", "y"], 0.075),
        "nor3": gate("nor3", logic, devices["n_nor3"], ["vss", "c", "y", "b", "vss", "a", "y"],
                     devices["p_nor3"], ["vdd", "c", "mid2", "b", "mid1", "a", "y"], 0.075),
    }


# slow-rise delay: gate capacitor at the left; output stage and switch above the two long current limiters

def delay(devices):
    cell = new_cell("delay")
    pins = []
    top, bottom, height = DELAY["nmos"], DELAY["pmos"], DELAY["height"]
    slow = top + 1.6
    with into(cell):
        # gate capacitor
        (left, right), (gate_c,) = nmos(devices["n_cap"], 0.0, top)
        vline(left, top - 0.2, 0.0)
        vline(right, top - 0.2, 0.0)
        vline(gate_c, head(gate_c, top, 1, 6.0), slow)
        via1_pad(gate_c, slow)

        # output stage
        x = 7.4
        (y_n, vss_n), (slow_n,) = nmos(devices["n_out"], x, top)
        (y_p, vdd_p), (slow_p,) = pmos(devices["p_drv"], x, bottom)
        vline(y_n, top - 0.2, bottom + 0.2)
        pin(pins, "y", y_n, top + PIN)
        vline(vss_n, top - 0.2, 0.0)
        vline(vdd_p, bottom + 2.3, height)
        vline(slow_n, head(slow_n, top, 1, 2.0), slow)
        vline(slow_p, head(slow_p, bottom, -1, 0.4), slow)
        via1_pad(slow_n, slow)
        via1_pad(slow_p, slow)

        # switch and its pull-up, gates aligned
        (slow_s, tail), (a_n,) = nmos(devices["n_switch"], x + 3.38, top)
        (slow_u, vdd_u), (a_p,) = pmos(devices["p_inv"], x + 3.405, bottom)
        vline(slow_s, top - 0.2, slow)
        vline(slow_u, slow, bottom + 0.2)
        via1_pad(slow_s, slow)
        column(a_n, head(a_n, top, 1, 0.45), a_p, head(a_p, bottom, -1, 0.4), top + JOG)
        pin(pins, "a", a_n, top + PIN)
        vline(vdd_u, bottom + 1.1, height)

        # slow node in metal2, clear of the pins below it
        rect(M2, gate_c - 0.1, slow - 0.15, slow_s + 0.1, slow + 0.15)

        # current limiters under the switch: upper from the tail, lower to vss, both gates on vdd
        upper, lower = top - 1.3, top - 2.9
        (limit_u, tail_l), _ = nmos(devices["n_limit"], x, upper)
        (limit_l, vss_l), _ = nmos(devices["n_limit"], x, lower)
        vline(tail, top - 0.2, top - 0.8)
        hline(tail, tail_l, top - 0.8)
        vline(tail_l, top - 0.8, upper - 0.2)
        vline(limit_u, upper - 0.2, lower - 0.1)
        vline(vss_l, lower - 0.2, 0.0)
        bias = x + 2.955
        head(bias, upper, 1, 10.0)
        vline(bias, head(bias, lower, 1, 10.0), height)
    return dict(cell=cell, pins=pins, width=x + 10.68)


# en pull-down: ten long nmos in series, folded into two chains of five

def pulldown(devices):
    cell = new_cell("pulldown")
    pins = []
    top, height = LOGIC["nmos"], LOGIC["height"]
    lower = top - 1.6
    chain = devices["n_pull"]
    with into(cell):
        upper_strips, upper_gates = nmos(chain, 0.0, top)
        lower_strips, lower_gates = nmos(chain, 0.0, lower)
        vline(upper_strips[0], top - 0.2, top + PIN)
        pin(pins, "en", upper_strips[0], top + PIN)
        # chains joined at the right end, vss at the lower one's left end
        vline(upper_strips[-1], top - 0.2, lower - 0.1)
        vline(lower_strips[0], lower - 0.2, 0.0)
        # inner strips carry no wire, but need the area
        for x in upper_strips[1:-1]:
            vline(x, top - 0.6, top)
        for x in lower_strips[1:-1]:
            vline(x, lower - 0.6, lower)
        for x in upper_gates:
            vline(x, head(x, top, 1, 10.0), height)
        for x in lower_gates:
            vline(x - 3.0, head(x - 3.0, lower, 1, 10.0), top + JOG)
        hline(lower_gates[0] - 3.0, upper_gates[-1], top + JOG)
    return dict(cell=cell, pins=pins, width=upper_strips[-1] + 0.15)


# rows: gate type and pin nets in the subcircuit's order

def row_table():
    low = [("pulldown", "XMPD", {"en": "en"}),
           ("inverter", "Xenb", {"a": "en", "y": "enb"}),
           ("driver", "Xpdb", {"a": "enb", "y": "pdb"}),
           ("driver", "Xpd", {"a": "pdb", "y": "pd"}),
           ("nand2", "Xs0b", {"a": "sel0", "b": "pdb", "y": "sel0b"}),
           ("nand2", "Xs1b", {"a": "sel1", "b": "pdb", "y": "sel1b"}),
           ("inverter", "Xs0t", {"a": "sel0b", "y": "sel0t"}),
           ("inverter", "Xs1t", {"a": "sel1b", "y": "sel1t"})]
    sel = [("sel1b", "sel0b"), ("sel1b", "sel0t"), ("sel1t", "sel0b"), ("sel1t", "sel0t")]
    logic = []
    for k in range(4):
        others = [f"gp{j}" for j in range(4) if j != k]
        logic += [("nand3", f"Xreq{k}", {"a": "pdb", "b": sel[k][0], "c": sel[k][1], "y": f"request{k}b"}),
                  ("nand3", f"Xbusy{k}", {"a": others[0], "b": others[1], "c": others[2], "y": f"busy{k}"}),
                  ("nor3", f"Xgo{k}", {"a": f"request{k}b", "b": f"busy{k}", "c": f"sh{k}", "y": f"go{k}"}),
                  ("driver", f"Xgp{k}", {"a": f"gn{k}", "y": f"gp{k}"}),
                  ("nand2", f"Xshn{k}", {"a": f"request{k}b", "b": f"gp{k}", "y": f"shunt{k}b"}),
                  ("inverter", f"Xshi{k}", {"a": f"shunt{k}b", "y": f"shunt{k}"})]
    series = [("delay", f"Xgn{k}", {"a": f"go{k}", "y": f"gn{k}"}) for k in range(4)]
    shunts = [("delay", f"Xsh{k}", {"a": f"shunt{k}", "y": f"sh{k}"}) for k in range(4)]
    return low, logic, series, shunts


NORTH = [f"gn{k}" for k in range(4)] + [f"gp{k}" for k in range(4)] + [f"sh{k}" for k in range(4)] + ["pd", "pdb"]
SOUTH = ["sel1", "sel0", "en"]
# switch gates, shielded: gn and sh are held low only by the long pull-down of their delay cell,
# and a neighbour's edge would move any of them across a switch threshold
SHIELDED = [f"{kind}{k}" for k in range(4) for kind in ("gn", "gp", "sh")]


def build():
    devices = {
        "n_inv": device("nmos", 0.6, 0.45), "p_inv": device("pmos", 1.2, 0.4),
        "n_drv": device("nmos", 1.2, 0.45), "p_drv": device("pmos", 2.4, 0.4),
        "n_nand2": device("nmos", 2.4, 0.45, 2), "p_nand2": device("pmos", 2.4, 0.4, 2),
        "n_nand3": device("nmos", 5.4, 0.45, 3), "p_nand3": device("pmos", 3.6, 0.4, 3),
        "n_nor3": device("nmos", 1.8, 0.45, 3), "p_nor3": device("pmos", 10.8, 0.4, 3),
        "n_out": device("nmos", 0.3, 2.0), "n_cap": device("nmos", 7.0, 6.0),
        "n_switch": device("nmos", 0.3, 0.45), "n_limit": device("nmos", 0.3, 10.0),
        "n_pull": device("nmos", 1.5, 10.0, 5),
    }
    kinds = standard_gates(devices)
    kinds["delay"] = delay(devices)
    kinds["pulldown"] = pulldown(devices)
    low, logic, series, shunts = row_table()

    # row pairs share the vdd rail; each row takes its pins to the channel on its vss side
    counts = [len(nets_of(row)) for row in (low, logic, series, shunts)]
    bottom_channel = 1.5 + TRACK * counts[0]
    base_low = bottom_channel + 1.0
    base_delay = base_low + 2 * LOGIC["height"] + 3.0 + TRACK * (counts[1] + counts[2])
    top_edge = base_delay + 2 * DELAY["height"] + 2.0 + TRACK * counts[3]
    rows = [(low, LOGIC, base_low, False), (logic, LOGIC, base_low + 2 * LOGIC["height"], True),
            (series, DELAY, base_delay, False), (shunts, DELAY, base_delay + 2 * DELAY["height"], True)]

    groups = []
    right = 0.0
    for gates_of_row, geometry, vss_y, flipped in rows:
        x = 0.0
        pins = []
        for kind, _, nets in gates_of_row:
            shape = kinds[kind]
            if flipped:
                draw.top.add(gdstk.Reference(shape["cell"], (draw.snap(x), draw.snap(vss_y)), x_reflection=True))
            else:
                place(shape["cell"], x, vss_y)
            for name, px, py in shape["pins"]:
                pins.append((nets[name], x + px, vss_y - py if flipped else vss_y + py))
            x += shape["width"] + GAP
        right = max(right, x - GAP)
        groups.append((pins, vss_y, flipped))

    # one metal3 track a net in each row's channel, reached by a metal2 stub from every pin
    tracks = {}
    shields = []
    for index, (pins, vss_y, flipped) in enumerate(groups):
        for k, net in enumerate(track_order(net for net, _, _ in pins)):
            y = vss_y + 1.5 + TRACK * k if flipped else vss_y - 1.5 - TRACK * k
            if net == "shield":
                shields.append(y)
            else:
                tracks.setdefault(net, []).append((index, y))
        for net, px, py in pins:
            y = dict(tracks[net])[index]
            rect(M2, px - 0.1, min(py, y) - 0.15, px + 0.1, max(py, y) + 0.15)
            cuts(VIA2, px, y)

    # one metal4 column a net that spans rows or leaves the block, switch gates between shields
    needed = [net for net, places in tracks.items() if len(places) > 1 or net in NORTH or net in SOUTH]
    order = [net for net in needed if net not in SHIELDED] + track_order(net for net in needed if net in SHIELDED)
    columns = {}
    shield_columns = []
    for k, net in enumerate(order):
        x = 1.0 + COLUMN * k
        if net == "shield":
            shield_columns.append(x)
        else:
            columns[net] = x
    reach = max(shield_columns, default=0.0) + 0.25
    for index, (pins, vss_y, flipped) in enumerate(groups):
        for net in dict.fromkeys(net for net, _, _ in pins):
            y = dict(tracks[net])[index]
            xs = [px for name, px, _ in pins if name == net]
            if net in columns:
                xs.append(columns[net])
                cuts(VIA3, columns[net], y)
            rect(M3, min(xs) - 0.25, y - 0.12, max(xs) + 0.25, y + 0.12)
            if net in SHIELDED:
                reach = max(reach, max(xs) + 0.25)
    south_edge, north_edge = 0.0, top_edge
    extents = {}
    for net, x in columns.items():
        ys = [y for _, y in tracks[net]]
        if net in NORTH:
            ys.append(north_edge)
        if net in SOUTH:
            ys.append(south_edge)
        extents[x] = (min(ys), max(ys))
        rect(M4, x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
        if net in NORTH:
            label(M4, net, x, north_edge - 0.3)
        if net in SOUTH:
            label(M4, net, x, south_edge + 0.3)

    # shields: vss tracks from the left strap, vss columns tied to them at every crossing
    strap = LEFT - 1.5
    for y in shields:
        rect(M3, strap - 0.25, y - 0.12, reach, y + 0.12)
        cuts(VIA2, strap, y)
    for x in shield_columns:
        spans = [extents[other] for other in (x - COLUMN, x + COLUMN) if other in extents]
        low, high = min(a for a, _ in spans), max(b for _, b in spans)
        rect(M4, x - 0.15, low - 0.15, x + 0.15, high + 0.15)
        for y in shields:
            if low - 0.1 <= y <= high + 0.1:
                cuts(VIA3, x, y)

    # rails, their ties and the straps that join them at both ends
    rails = []
    for _, geometry, vss_y, flipped in rows[0::2]:
        height = geometry["height"]
        rails += [("ptap1", vss_y), ("ntap1", vss_y + height), ("ptap1", vss_y + 2 * height)]
    left, end = LEFT, right + 1.0
    for tap, y in rails:
        length = end - left
        cell = pcell(f"{tap}_{round(length * 1000)}", tap, w="1u", l=f"{length:.3f}u")
        place(cell, end, y - 0.5, rotation=3.141592653589793 / 2)
        reach = 3.5 if tap == "ntap1" else 2.0
        rect(M1, left - reach, y - 0.5, end + reach, y + 0.5)
        for x in (left - reach + 0.5, end + reach - 0.5):
            cuts(VIA1, x, y - 0.25)
            cuts(VIA1, x, y + 0.25)
    vss = [y for tap, y in rails if tap == "ptap1"]
    vdd = [y for tap, y in rails if tap == "ntap1"]
    for x, ys in ((left - 1.5, vss + [0.0, top_edge]), (end + 1.5, vss), (left - 3.0, vdd), (end + 3.0, vdd)):
        rect(M2, x - 0.5, min(ys) - 0.5, x + 0.5, max(ys) + 0.5)
    label(M1, "vss", 0.5, vss[0])
    label(M1, "vdd", 0.5, vdd[0])

    # wells over each pair's pmos and vdd rail; thick oxide over everything
    for _, geometry, vss_y, _ in rows[0::2]:
        low_edge = vss_y + geometry["pmos"] - 0.8
        high_edge = vss_y + 2 * geometry["height"] - geometry["pmos"] + 0.8
        rect(NWELL, left - 4.2, low_edge, end + 4.2, high_edge)
    rect(TGO, left - 4.5, base_low - 1.0, end + 4.5, base_delay + 2 * DELAY["height"] + 1.0)
    return right, top_edge


def nets_of(row):
    return track_order(net for _, _, nets in row for net in nets.values())


def track_order(nets):
    # switch gates last, each between two shields
    nets = list(dict.fromkeys(nets))
    shielded = [net for net in SHIELDED if net in nets]
    order = [net for net in nets if net not in SHIELDED]
    for net in shielded:
        order += ["shield", net]
    return order + ["shield"] if shielded else order


def main():
    draw.begin("runab_ctrl")
    build()
    draw.write()


if __name__ == "__main__":
    main()
