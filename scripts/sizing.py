#!/usr/bin/env python3
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"

# currents at tt (A)
REFERENCE = 10e-6
UNIT = 20e-6
TAIL = 80e-6
SECOND = 600e-6

# load seen at the op amp output: pad, clamps and wire
PAD_LOAD = 7.5e-12
PAD_STAGE = 0.08e-12
WIRE_OUT = 0.06e-12

# tt target, leaves room for ff_cold
PHASE_MARGIN = 65.0
FINGER_MAX = 10.0
PAIR_UNITS = 4
PAIR_FINGERS = 5
MIRROR_UNITS = 4

# found on the loop bench at tt and ff_cold: cap_cmim 36 x 36 um with rppd 2 x 8 um gives
# 69.7 deg at 39.5 MHz (tt) and 64.2 deg at 50.6 MHz (ff_cold); values at typical passives
CC_SPICE = 1.95e-12
RZ_SPICE = 1070.0


def load(kind):
    path = TABLES / f"sg13_hv_{kind}.csv"
    if not path.exists():
        sys.exit(f"{path} is missing: run scripts/gmid.py first")
    rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(open(path))]
    return rows


def lookup(rows, length, gm_id):
    curve = [row for row in rows if abs(row["l_um"] - length) < 1e-9]
    if not curve:
        sys.exit(f"no curve at L = {length} um")
    peak = max(range(len(curve)), key=lambda index: curve[index]["gm_id"])
    curve = curve[peak:]
    for low, high in zip(curve, curve[1:]):
        if high["gm_id"] <= gm_id <= low["gm_id"]:
            fraction = (low["gm_id"] - gm_id) / (low["gm_id"] - high["gm_id"])
            return {key: low[key] + fraction * (high[key] - low[key]) for key in low}
    sys.exit(f"gm/ID of {gm_id} is outside the curve at L = {length} um")


def fingers(width):
    count = math.ceil(width / FINGER_MAX - 1e-9)
    finger = round(width / count / 0.05) * 0.05
    return count, finger


class Device:
    def __init__(self, name, kind, length, current, gm_id=None, width=None):
        self.name, self.kind, self.length, self.current = name, kind, length, current
        self.rows = NMOS if kind == "nmos" else PMOS
        if width is None:
            point = lookup(self.rows, length, gm_id)
            self.ng, finger = fingers(current / point["id_w_ua_um"] * 1e6)
            self.width = self.ng * finger
        else:
            self.ng, finger = fingers(width)
            self.width = width
        density = current / self.width * 1e6
        self.point = self.at_density(density)

    def at_density(self, density):
        curve = [row for row in self.rows if abs(row["l_um"] - self.length) < 1e-9]
        for low, high in zip(curve, curve[1:]):
            if low["id_w_ua_um"] <= density <= high["id_w_ua_um"]:
                fraction = (density - low["id_w_ua_um"]) / (high["id_w_ua_um"] - low["id_w_ua_um"])
                return {key: low[key] + fraction * (high[key] - low[key]) for key in low}
        sys.exit(f"{self.name}: current density {density} uA/um is outside the table")

    def __getattr__(self, key):
        if key in ("gm", "gds"):
            return self.point[f"{key}_id"] * self.current
        if key in ("cgs", "cgg", "cgd", "cdd"):
            return self.point[f"{key}_w_ff_um"] * self.width * 1e-15
        raise AttributeError(key)


def exact_cc(gm1, gm5, c1, cl, margin):
    # two-pole loop: p2 = gm5 Cc / (C1 Cc + C1 CL + Cc CL) must sit tan(PM) above gm1/Cc
    k = gm1 * math.tan(math.radians(margin))
    a, b, c = gm5, -k * (c1 + cl), -k * c1 * cl
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def second_pole(gm5, cc, c1, cl):
    return gm5 * cc / (c1 * cc + c1 * cl + cc * cl)


def instances(cell):
    found = {}
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("XM"):
            continue
        values = dict(field.split("=") for field in fields[5:] if "=" in field)
        found[fields[0]] = (fields[5], float(values["w"].rstrip("u")), float(values["l"].rstrip("u")),
                            int(values.get("ng", 1)))
    return found


def check_cells(expected):
    cells = {**instances("runab_opamp"), **instances("runab_bias")}
    errors = []
    for prefix, (device, count) in expected.items():
        names = [name for name in cells if name == prefix or name.startswith(prefix + "_")]
        if len(names) != count:
            errors.append(f"{prefix}: {len(names)} instances, sizing gives {count}")
        for name in names:
            kind, width, length, ng = cells[name]
            if (kind != f"sg13_hv_{device.kind}" or abs(width - device.width) > 1e-6
                    or abs(length - device.length) > 1e-9 or ng != device.ng):
                errors.append(f"{name}: {kind} w={width}u l={length}u ng={ng}, sizing gives "
                              f"w={device.width:.2f}u l={device.length}u ng={device.ng}")
    return errors


def main():
    # pair and mirror in four units a side for their common-centroid rows
    target = Device("M1, M2", "pmos", 0.8, TAIL / 2, gm_id=14)
    finger = round(target.width / (PAIR_UNITS * PAIR_FINGERS) / 0.05) * 0.05
    pair_unit = Device("M1 unit", "pmos", 0.8, TAIL / 2 / PAIR_UNITS, width=PAIR_FINGERS * finger)
    pair = Device("M1, M2", "pmos", 0.8, TAIL / 2, width=PAIR_UNITS * pair_unit.width)
    load_unit = Device("M3, M4", "nmos", 1.0, TAIL / 2, gm_id=12)
    load_cell = Device("M3 unit", "nmos", 1.0, TAIL / 2 / MIRROR_UNITS, width=load_unit.width / MIRROR_UNITS)

    # systematic offset: I5/I4 = (W/L)5/(W/L)4 at equal L, so M5 copies M4's density
    ratio = SECOND / (TAIL / 2)
    if abs(ratio - round(ratio)) > 1e-9:
        sys.exit(f"I5/I4 = {ratio} is not a whole number of M4 units")
    ratio = round(ratio)
    second = Device("M5", "nmos", load_unit.length, SECOND, width=ratio * load_unit.width)
    if abs((second.width / second.length) / (load_unit.width / load_unit.length) - SECOND / (TAIL / 2)) > 1e-6:
        sys.exit("M5 breaks the systematic-offset condition")
    if abs(second.point["gm_id"] - load_unit.point["gm_id"]) > 1e-3:
        sys.exit("M5 does not run at M4's gm/ID")
    if abs(ratio - 2 * 30 / 4) > 1e-9:
        sys.exit("I5/I4 must be twice I6/I7 (30 and 4 pbias units)")

    source_unit = Device("P unit", "pmos", 2.0, UNIT, gm_id=6)
    source = Device("M6", "pmos", 2.0, 30 * UNIT, width=30 * source_unit.width)
    tail = Device("M7", "pmos", 2.0, 4 * UNIT, width=4 * source_unit.width)
    diode = Device("N diode", "nmos", 2.0, REFERENCE, gm_id=8)
    mirror = Device("N mirror", "nmos", 2.0, 2 * REFERENCE, width=2 * diode.width)

    print("device    type  L/um   I/uA   gm/ID  ID/W(uA/um)  W/um    WL/um2  units x (ng x w/ng)      VGS/V  gm/uS   gds/uS")
    table = [
        (pair, f"{PAIR_UNITS} x ({PAIR_FINGERS} x {pair_unit.width / PAIR_FINGERS:.2f})"),
        (load_unit, f"{MIRROR_UNITS} x ({load_cell.ng} x {load_cell.width / load_cell.ng:.3f})"),
        (second, f"{ratio} x M4 unit"),
        (source_unit, "1 x ({ng} x {finger:.2f})"),
        (source, "30 x P unit"),
        (tail, "4 x P unit"),
        (diode, "1 x ({ng} x {finger:.2f})"),
        (mirror, "2 x N diode"),
    ]
    for device, units in table:
        units = units.format(ng=device.ng, finger=device.width / device.ng)
        print(f"{device.name:9} {device.kind:5} {device.length:4.2f} {device.current * 1e6:7.1f} "
              f"{device.point['gm_id']:6.2f}  {device.point['id_w_ua_um']:8.3f}   {device.width:7.2f}  "
              f"{device.width * device.length:6.1f}  {units:24} {device.point['vgs']:5.2f}  {device.gm * 1e6:6.1f}  {device.gds * 1e6:6.2f}")

    gm1, gm5 = pair.gm, second.gm
    c1 = second.cgs + load_unit.cdd + pair.cdd
    cl = PAD_LOAD + PAD_STAGE + WIRE_OUT + second.cdd + source.cdd
    gain1 = gm1 / (pair.gds + load_unit.gds)
    gain2 = gm5 / (second.gds + source.gds + 1 / 100e3)
    print()
    print(f"gm1 = {gm1 * 1e6:.0f} uS, gm5 = {gm5 * 1e3:.2f} mS, gm5/gm1 = {gm5 / gm1:.1f}")
    print(f"C1 = {c1 * 1e12:.3f} pF (Cgs5 {second.cgs * 1e12:.3f}, Cdd4 {load_unit.cdd * 1e12:.3f}, "
          f"Cdd2 {pair.cdd * 1e12:.3f}), CL' = {cl * 1e12:.2f} pF")
    print(f"DC gain = {20 * math.log10(gain1):.1f} + {20 * math.log10(gain2):.1f} = "
          f"{20 * math.log10(gain1 * gain2):.1f} dB (100 kOhm load counted)")

    hand = cl * gm1 / gm5
    exact = exact_cc(gm1, gm5, c1, cl, PHASE_MARGIN)
    print()
    print(f"Cc for {PHASE_MARGIN:.0f} deg      Cc/pF   GBW/MHz  p2/MHz  PM/deg without Rz")
    rows = [("hand CL'.Gm1/Gm2", hand), ("exact p2, C1 counted", exact), ("loop bench", CC_SPICE)]
    for label, cc in rows:
        gbw = gm1 / cc / (2 * math.pi)
        p2 = second_pole(gm5, cc, c1, cl) / (2 * math.pi)
        print(f"{label:22} {cc * 1e12:6.2f}   {gbw / 1e6:6.1f}   {p2 / 1e6:6.1f}   {90 - math.degrees(math.atan(gbw / p2)):5.1f}")
    print(f"p2 ceiling gm5/(C1 + CL') = {gm5 / (c1 + cl) / (2 * math.pi) / 1e6:.1f} MHz")
    print(f"Rz: 1/gm5 = {1 / gm5:.0f} Ohm, zero on p2 at {(1 + (c1 + cl) / exact) / gm5:.0f} Ohm, "
          f"loop bench {RZ_SPICE:.0f} Ohm")
    zero = 1 / (CC_SPICE * (RZ_SPICE - 1 / gm5)) / (2 * math.pi)
    print(f"loop bench Rz puts a left-half-plane zero at {zero / 1e6:.0f} MHz, near p2, "
          f"so its Cc sits below the exact value")

    expected = {
        "XM1": (pair_unit, PAIR_UNITS), "XM2": (pair_unit, PAIR_UNITS),
        "XM3": (load_cell, MIRROR_UNITS), "XM4": (load_cell, MIRROR_UNITS),
        "XM5": (load_unit, ratio), "XM6": (source_unit, 30), "XM7": (source_unit, 4),
        "XMP": (source_unit, 1), "XMD": (diode, 1), "XMN1": (diode, 1), "XMN2": (diode, 1),
    }
    errors = check_cells(expected)
    print()
    print("\n".join(errors) if errors else "cells agree with these sizes")
    if errors:
        sys.exit(1)


NMOS = load("nmos")
PMOS = load("pmos")

if __name__ == "__main__":
    main()
