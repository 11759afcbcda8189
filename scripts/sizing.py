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
TAIL_UNITS = 12
SOURCE_UNITS = 30
TAIL = TAIL_UNITS * UNIT
SECOND = SOURCE_UNITS * UNIT

# load seen at the op amp output: pad, clamps and wire
PAD_LOAD = 7.5e-12
PAD_STAGE = 0.08e-12
WIRE_OUT = 0.06e-12

# tt target, leaves room for ff_cold
PHASE_MARGIN = 65.0
FINGER_MAX = 10.0
PAIR_UNITS = 2
PAIR_FINGERS = 5
PAIR_FINGER = 9.35
MIRROR_UNITS = 4
MIRROR_UNIT = 10.75
SECOND_UNITS = 15
SECOND_UNIT = 21.6

# threshold mismatch of one device in V um, the kit's sg13g2_hv_nmos_delvto_mm and sg13g2_hv_pmos_delvto_mm
AVT_N = 7e-3
AVT_P = 4.5e-3

# found on the loop bench at tt and ff_cold: cap_cmim 29 x 29 um, about 1.26 pF at typical
CC_SPICE = 1.26e-12


# the pair's network: rin = rf, 1 pF across each, the averager ten times r with 0.5 pF across
NETWORK_R = 20e3
NETWORK_C = 1.0e-12
NETWORK_PARASITIC = 0.03e-12
AVERAGER_R = 200e3
AVERAGER_C = 0.5e-12

# input follower of the pair: its load is rin, so a small second stage
FOLLOWER_TAIL_UNITS = 6
FOLLOWER_TAIL = FOLLOWER_TAIL_UNITS * UNIT
FOLLOWER_SECOND_UNITS_P = 6
FOLLOWER_SECOND = FOLLOWER_SECOND_UNITS_P * UNIT
FOLLOWER_PAIR_UNITS = 4
FOLLOWER_SECOND_UNITS = 8
# the string from 0.3 V to a pad at 2.2 V
STRING_PEAK = 1.9 / (2 * NETWORK_R)
# loop bench at tt: cap_cmim 31.6 x 31.6 um
FOLLOWER_CC_SPICE = 1.5e-12

# fda and its common-mode amplifier
FDA_TAIL_UNITS = 8
FDA_TAIL = FDA_TAIL_UNITS * UNIT
FDA_PAIR_UNITS = 4
FDA_LOAD_UNITS = 4
FDA_LOAD_UNIT = 10.0
FDA_SECOND_UNITS = 8
FDA_SOURCE_UNITS = 15
FDA_SECOND = FDA_SOURCE_UNITS * UNIT
CMFB_TAIL_UNITS = 8
CMFB_TAIL = CMFB_TAIL_UNITS * UNIT
CMFB_PAIR_UNITS = 4
# loop bench at tt: cap_cmim 36.5 x 36.5 um
FDA_CC_SPICE = 2.0e-12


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
    def __init__(self, name, kind, length, current, gm_id=None, width=None, ng=None):
        self.name, self.kind, self.length, self.current = name, kind, length, current
        self.rows = NMOS if kind == "nmos" else PMOS
        if width is None:
            point = lookup(self.rows, length, gm_id)
            self.ng, finger = fingers(current / point["id_w_ua_um"] * 1e6)
            self.width = self.ng * finger
        else:
            self.ng = ng or fingers(width)[0]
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


def indirect_cc(gm1, gm5, c1, cl, margin):
    # cc returned through the cascode: p2 = gm5 Cc / (C1 CL) must sit tan(PM) above gm1/Cc
    return math.sqrt(math.tan(math.radians(margin)) * gm1 * c1 * cl / gm5)


def indirect_pole(gm5, cc, c1, cl):
    return gm5 * cc / (c1 * cl)


def miller_pole(gm5, cc, c1, cl):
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


def check_cells(expected, cells=("runab_opamp", "runab_bias")):
    found = {}
    for cell in cells:
        found.update(instances(cell))
    errors = []
    for prefix, (device, count) in expected.items():
        names = [name for name in found if name == prefix or name.startswith(prefix + "_")]
        if len(names) != count:
            errors.append(f"{prefix}: {len(names)} instances, sizing gives {count}")
        for name in names:
            kind, width, length, ng = found[name]
            if (kind != f"sg13_hv_{device.kind}" or abs(width - device.width) > 1e-6
                    or abs(length - device.length) > 1e-9 or ng != device.ng):
                errors.append(f"{name}: {kind} w={width}u l={length}u ng={ng}, sizing gives "
                              f"w={device.width:.2f}u l={device.length}u ng={device.ng}")
    return errors


def print_devices(table):
    print("device    type  L/um   I/uA   gm/ID  ID/W(uA/um)  W/um    WL/um2  units x (ng x w/ng)      VGS/V  gm/uS   gds/uS")
    for device, units in table:
        units = units.format(ng=device.ng, finger=device.width / device.ng)
        print(f"{device.name:9} {device.kind:5} {device.length:4.2f} {device.current * 1e6:7.1f} "
              f"{device.point['gm_id']:6.2f}  {device.point['id_w_ua_um']:8.3f}   {device.width:7.2f}  "
              f"{device.width * device.length:6.1f}  {units:24} {device.point['vgs']:5.2f}  {device.gm * 1e6:6.1f}  {device.gds * 1e6:6.2f}")


def first_stage_gain(pair, load, cascode):
    # the pair's gds against the cascoded load
    return pair.gm / (pair.gds + load.gds * cascode.gds / cascode.gm)


def print_cc_table(gm1, gm5, c1, cl, cc_bench):
    # cc that gives the phase margin from the exact pole expression, beside the loop bench's
    exact = indirect_cc(gm1, gm5, c1, cl, PHASE_MARGIN)
    print(f"Cc for {PHASE_MARGIN:.0f} deg      Cc/pF   GBW/MHz  p2/MHz  PM/deg")
    for label, cc in (("returned by cascode", exact), ("loop bench", cc_bench)):
        gbw = gm1 / cc / (2 * math.pi)
        p2 = indirect_pole(gm5, cc, c1, cl) / (2 * math.pi)
        print(f"{label:22} {cc * 1e12:6.2f}   {gbw / 1e6:6.1f}   {p2 / 1e6:6.1f}   {90 - math.degrees(math.atan(gbw / p2)):5.1f}")


def input_offset(pair, load):
    # threshold mismatch of the pair and of its load, referred to the input: a device each, and all four
    pair_vt = AVT_P / math.sqrt(pair.width * pair.length)
    load_vt = AVT_N / math.sqrt(load.width * load.length) * load.gm / pair.gm
    return pair_vt, load_vt, math.sqrt(2 * pair_vt ** 2 + 2 * load_vt ** 2)


def main():
    # pair, mirror and cascodes in units for their common-centroid rows
    pair_unit = Device("M1 unit", "pmos", 0.8, TAIL / 2 / PAIR_UNITS, width=PAIR_FINGERS * PAIR_FINGER)
    pair = Device("M1, M2", "pmos", 0.8, TAIL / 2, width=PAIR_UNITS * pair_unit.width)
    load_cell = Device("M3 unit", "nmos", 1.0, TAIL / 2 / MIRROR_UNITS, width=MIRROR_UNIT)
    load = Device("M3, M4", "nmos", 1.0, TAIL / 2, width=MIRROR_UNITS * MIRROR_UNIT)
    cascode_cell = Device("M3C unit", "nmos", 0.5, TAIL / 2 / MIRROR_UNITS, width=MIRROR_UNIT)
    cascode = Device("M3C, M4C", "nmos", 0.5, TAIL / 2, width=MIRROR_UNITS * MIRROR_UNIT)

    # second stage and the pbias units
    second_cell = Device("M5 unit", "nmos", 0.5, SECOND / SECOND_UNITS, width=SECOND_UNIT)
    second = Device("M5", "nmos", 0.5, SECOND, width=SECOND_UNITS * SECOND_UNIT)
    source_unit = Device("P unit", "pmos", 2.0, UNIT, gm_id=6)
    source = Device("M6", "pmos", 2.0, SECOND, width=SOURCE_UNITS * source_unit.width)
    tail = Device("M7", "pmos", 2.0, TAIL, width=TAIL_UNITS * source_unit.width)
    cascode_bias = Device("MB1", "nmos", 2.0, UNIT, width=2.0)
    diode = Device("N diode", "nmos", 2.0, REFERENCE, gm_id=8)
    mirror = Device("N mirror", "nmos", 2.0, 2 * REFERENCE, width=2 * diode.width)

    print("op amp core of the port")
    print_devices([
        (pair, f"{PAIR_UNITS} x ({PAIR_FINGERS} x {PAIR_FINGER:.2f})"),
        (load, f"{MIRROR_UNITS} x ({load_cell.ng} x {load_cell.width / load_cell.ng:.3f})"),
        (cascode, f"{MIRROR_UNITS} x ({cascode_cell.ng} x {cascode_cell.width / cascode_cell.ng:.3f})"),
        (second, f"{SECOND_UNITS} x ({second_cell.ng} x {second_cell.width / second_cell.ng:.2f})"),
        (source_unit, "1 x ({ng} x {finger:.2f})"),
        (source, f"{SOURCE_UNITS} x P unit"),
        (tail, f"{TAIL_UNITS} x P unit"),
        (cascode_bias, "1 x ({ng} x {finger:.2f})"),
        (diode, "1 x ({ng} x {finger:.2f})"),
        (mirror, "2 x N diode"),
    ])

    gm1, gm5 = pair.gm, second.gm
    c1 = second.cgs + cascode.cdd + pair.cdd
    cl = PAD_LOAD + PAD_STAGE + WIRE_OUT + second.cdd + source.cdd
    gain1 = first_stage_gain(pair, load, cascode)
    gain2 = gm5 / (second.gds + source.gds + 1 / 100e3)
    print()
    print(f"gm1 = {gm1 * 1e6:.0f} uS, gm5 = {gm5 * 1e3:.2f} mS, gm5/gm1 = {gm5 / gm1:.1f}")
    print(f"C1 = {c1 * 1e12:.3f} pF (Cgs5 {second.cgs * 1e12:.3f}, Cdd4c {cascode.cdd * 1e12:.3f}, "
          f"Cdd2 {pair.cdd * 1e12:.3f}), CL' = {cl * 1e12:.2f} pF")
    print(f"DC gain = {20 * math.log10(gain1):.1f} + {20 * math.log10(gain2):.1f} = "
          f"{20 * math.log10(gain1 * gain2):.1f} dB (100 kOhm load counted, the pair's gds sets the first stage)")

    print()
    print_cc_table(gm1, gm5, c1, cl, CC_SPICE)
    miller = miller_pole(gm5, CC_SPICE, c1, cl) / (2 * math.pi)
    buffer = cascode.gm / (load.cdd + cascode.cgs) / (2 * math.pi)
    mirror_pole = load.gm / (2 * load.cgg + cascode.cdd + pair.cdd) / (2 * math.pi)
    print(f"the same Cc on the first stage's output (Miller) puts p2 at {miller / 1e6:.0f} MHz")
    print(f"mirror pole gm3/(2 Cgg3 + Cdd3c + Cdd1) at {mirror_pole / 1e6:.0f} MHz, "
          f"cascode buffer pole gm4c/(Cdd4 + Cgs4c) at {buffer / 1e6:.0f} MHz")
    print("the mirror's pole and the wiring take the rest of the margin, so the loop bench needs a larger Cc")

    pair_vt, mirror_vt, offset = input_offset(pair, load)
    print(f"offset sigma from threshold mismatch: pair {pair_vt * 1e3:.2f} mV and mirror {mirror_vt * 1e3:.2f} mV "
          f"a device, {offset * 1e3:.2f} mV in all")

    expected = {
        "XM1": (pair_unit, PAIR_UNITS), "XM2": (pair_unit, PAIR_UNITS),
        "XM3": (load_cell, MIRROR_UNITS), "XM4": (load_cell, MIRROR_UNITS),
        "XM3C": (cascode_cell, MIRROR_UNITS), "XM4C": (cascode_cell, MIRROR_UNITS),
        "XM5": (second_cell, SECOND_UNITS), "XM6": (source_unit, SOURCE_UNITS),
        "XM7": (source_unit, TAIL_UNITS), "XMB0": (source_unit, 1), "XMB1": (cascode_bias, 1),
        "XMP": (source_unit, 1), "XMD": (diode, 1), "XMN1": (diode, 1), "XMN2": (diode, 1),
    }
    errors = check_cells(expected)
    errors += follower(source_unit, cascode_bias)
    errors += fda(source_unit, cascode_bias)
    print()
    print("\n".join(errors) if errors else "cells agree with these sizes")
    if errors:
        sys.exit(1)


def follower(source_unit, cascode_bias):
    print()
    print("input follower of the pair")
    pair_unit = Device("M1 unit", "pmos", 0.8, FOLLOWER_TAIL / 2 / FOLLOWER_PAIR_UNITS, width=PAIR_FINGERS * PAIR_FINGER)
    pair = Device("M1, M2", "pmos", 0.8, FOLLOWER_TAIL / 2, width=FOLLOWER_PAIR_UNITS * pair_unit.width)
    load_cell = Device("M3 unit", "nmos", 2.0, FOLLOWER_TAIL / 2 / MIRROR_UNITS, width=MIRROR_UNIT)
    load = Device("M3, M4", "nmos", 2.0, FOLLOWER_TAIL / 2, width=MIRROR_UNITS * MIRROR_UNIT)
    cascode_cell = Device("M3C unit", "nmos", 0.5, FOLLOWER_TAIL / 2 / MIRROR_UNITS, width=MIRROR_UNIT)
    cascode = Device("M3C, M4C", "nmos", 0.5, FOLLOWER_TAIL / 2, width=MIRROR_UNITS * MIRROR_UNIT)
    # m5 at its peak: the bias and the string current that it sinks with the input at 0.3 V
    peak = FOLLOWER_SECOND + STRING_PEAK
    second_cell = Device("M5 unit", "nmos", 0.5, FOLLOWER_SECOND / FOLLOWER_SECOND_UNITS, width=SECOND_UNIT)
    second = Device("M5", "nmos", 0.5, FOLLOWER_SECOND, width=FOLLOWER_SECOND_UNITS * SECOND_UNIT)
    second_peak = Device("M5 peak", "nmos", 0.5, peak, width=FOLLOWER_SECOND_UNITS * SECOND_UNIT)
    source = Device("M6", "pmos", 2.0, FOLLOWER_SECOND, width=FOLLOWER_SECOND_UNITS_P * source_unit.width)
    tail = Device("M7", "pmos", 2.0, FOLLOWER_TAIL, width=FOLLOWER_TAIL_UNITS * source_unit.width)
    print_devices([
        (pair, f"{FOLLOWER_PAIR_UNITS} x ({PAIR_FINGERS} x {PAIR_FINGER:.2f})"),
        (load, f"{MIRROR_UNITS} x ({load_cell.ng} x {load_cell.width / load_cell.ng:.3f})"),
        (cascode, f"{MIRROR_UNITS} x ({cascode_cell.ng} x {cascode_cell.width / cascode_cell.ng:.3f})"),
        (second, f"{FOLLOWER_SECOND_UNITS} x ({second_cell.ng} x {second_cell.width / second_cell.ng:.2f})"),
        (second_peak, "the same at its peak"),
        (source, f"{FOLLOWER_SECOND_UNITS_P} x P unit"),
        (tail, f"{FOLLOWER_TAIL_UNITS} x P unit"),
    ])

    # the string: rin to a summing node that moves a quarter as far, so 4R/3 at DC
    load_conductance = 3 / (4 * NETWORK_R)
    gain1 = first_stage_gain(pair, load, cascode)
    gain2 = second.gm / (second.gds + source.gds + load_conductance)
    c1 = second.cgs + cascode.cdd + pair.cdd
    cl = NETWORK_C + NETWORK_PARASITIC + second.cdd + source.cdd
    print(f"I5 R = {FOLLOWER_SECOND * NETWORK_R:.2f} V, string peak {STRING_PEAK * 1e6:.0f} uA, "
          f"M5 at its peak: gm/ID {second_peak.point['gm_id']:.1f}, VDS,sat about {2 / second_peak.point['gm_id']:.2f} V")
    print(f"DC gain = {20 * math.log10(gain1):.1f} + {20 * math.log10(gain2):.1f} = "
          f"{20 * math.log10(gain1 * gain2):.1f} dB into 4R/3 = {4 * NETWORK_R / 3 / 1e3:.1f} kOhm")
    print(f"C1 = {c1 * 1e12:.3f} pF, CL' = {cl * 1e12:.2f} pF")
    print_cc_table(pair.gm, second.gm, c1, cl, FOLLOWER_CC_SPICE)
    mirror_pole = load.gm / (2 * load.cgg + cascode.cdd + pair.cdd) / (2 * math.pi)
    print(f"mirror pole at {mirror_pole / 1e6:.0f} MHz")
    pair_vt, mirror_vt, offset = input_offset(pair, load)
    print(f"offset sigma: pair {pair_vt * 1e3:.2f} mV and mirror {mirror_vt * 1e3:.2f} mV a device, "
          f"{offset * 1e3:.2f} mV in all")
    supply = FOLLOWER_TAIL + FOLLOWER_SECOND + UNIT
    print(f"supply {supply * 1e6:.0f} uA, {FOLLOWER_TAIL_UNITS + FOLLOWER_SECOND_UNITS_P + 1} pbias units")

    expected = {
        "XM1": (pair_unit, FOLLOWER_PAIR_UNITS), "XM2": (pair_unit, FOLLOWER_PAIR_UNITS),
        "XM3": (load_cell, MIRROR_UNITS), "XM4": (load_cell, MIRROR_UNITS),
        "XM3C": (cascode_cell, MIRROR_UNITS), "XM4C": (cascode_cell, MIRROR_UNITS),
        "XM5": (second_cell, FOLLOWER_SECOND_UNITS), "XM6": (source_unit, FOLLOWER_SECOND_UNITS_P),
        "XM7": (source_unit, FOLLOWER_TAIL_UNITS), "XMB0": (source_unit, 1), "XMB1": (cascode_bias, 1),
    }
    return check_cells(expected, ("runab_iq_follower",))


def fda(source_unit, cascode_bias):
    print()
    print("fully differential amplifier of the pair, with its common-mode loop")
    side = FDA_TAIL / 2
    pair_unit = Device("M1 unit", "pmos", 0.8, side / FDA_PAIR_UNITS, width=PAIR_FINGERS * PAIR_FINGER)
    pair = Device("M1P, M1N", "pmos", 0.8, side, width=FDA_PAIR_UNITS * pair_unit.width)
    load_cell = Device("M3 unit", "nmos", 2.0, side / FDA_LOAD_UNITS, width=FDA_LOAD_UNIT, ng=2)
    load = Device("M3P, M3N", "nmos", 2.0, side, width=FDA_LOAD_UNITS * FDA_LOAD_UNIT, ng=2 * FDA_LOAD_UNITS)
    cascode_cell = Device("M3C unit", "nmos", 0.5, side / FDA_LOAD_UNITS, width=MIRROR_UNIT)
    cascode = Device("M3PC, M3NC", "nmos", 0.5, side, width=FDA_LOAD_UNITS * MIRROR_UNIT)
    second_cell = Device("M5 unit", "nmos", 0.5, FDA_SECOND / FDA_SECOND_UNITS, width=SECOND_UNIT)
    second = Device("M5P, M5N", "nmos", 0.5, FDA_SECOND, width=FDA_SECOND_UNITS * SECOND_UNIT)
    source = Device("M6P, M6N", "pmos", 2.0, FDA_SECOND, width=FDA_SOURCE_UNITS * source_unit.width)
    tail = Device("M7", "pmos", 2.0, FDA_TAIL, width=FDA_TAIL_UNITS * source_unit.width)
    sense_unit = Device("M8 unit", "pmos", 0.8, CMFB_TAIL / 2 / CMFB_PAIR_UNITS, width=PAIR_FINGERS * PAIR_FINGER)
    sense = Device("M8S, M8R", "pmos", 0.8, CMFB_TAIL / 2, width=CMFB_PAIR_UNITS * sense_unit.width)
    sense_tail = Device("M9", "pmos", 2.0, CMFB_TAIL, width=CMFB_TAIL_UNITS * source_unit.width)
    diode = Device("MD, MR", "nmos", 2.0, CMFB_TAIL / 2, width=FDA_LOAD_UNITS * FDA_LOAD_UNIT, ng=2 * FDA_LOAD_UNITS)
    print_devices([
        (pair, f"{FDA_PAIR_UNITS} x ({PAIR_FINGERS} x {PAIR_FINGER:.2f})"),
        (load, f"{FDA_LOAD_UNITS} x ({load_cell.ng} x {load_cell.width / load_cell.ng:.3f})"),
        (cascode, f"{FDA_LOAD_UNITS} x ({cascode_cell.ng} x {cascode_cell.width / cascode_cell.ng:.3f})"),
        (second, f"{FDA_SECOND_UNITS} x ({second_cell.ng} x {second_cell.width / second_cell.ng:.2f})"),
        (source, f"{FDA_SOURCE_UNITS} x P unit"),
        (tail, f"{FDA_TAIL_UNITS} x P unit"),
        (sense, f"{CMFB_PAIR_UNITS} x ({PAIR_FINGERS} x {PAIR_FINGER:.2f})"),
        (sense_tail, f"{CMFB_TAIL_UNITS} x P unit"),
        (diode, f"{FDA_LOAD_UNITS} x M3 unit"),
    ])

    # differential loop: rin = rf, so 1/2 at DC and cf/(cf + cin + cx) beyond the crossover
    cx = pair.cgs
    beta_high = NETWORK_C / (2 * NETWORK_C + cx)
    load_conductance = 1 / (2 * NETWORK_R) + 1 / 100e3 + 1 / AVERAGER_R
    gain1 = first_stage_gain(pair, load, cascode)
    gain2 = second.gm / (second.gds + source.gds + load_conductance)
    c1 = second.cgs + cascode.cdd + pair.cdd
    cl = PAD_LOAD + PAD_STAGE + NETWORK_C + AVERAGER_C + second.cdd + source.cdd
    dm = beta_high * pair.gm / FDA_CC_SPICE / (2 * math.pi)
    p2 = indirect_pole(second.gm, FDA_CC_SPICE, c1, cl) / (2 * math.pi)
    print(f"DC gain = {20 * math.log10(gain1):.1f} + {20 * math.log10(gain2):.1f} = "
          f"{20 * math.log10(gain1 * gain2):.1f} dB, differential loop gain 6.0 dB less")
    print(f"Cx = {cx * 1e12:.2f} pF, feedback factor beyond the crossover {beta_high:.2f}; "
          f"C1 = {c1 * 1e12:.3f} pF, CL' = {cl * 1e12:.2f} pF")
    print(f"differential crossover {dm / 1e6:.1f} MHz with Cc = {FDA_CC_SPICE * 1e12:.2f} pF, "
          f"p2 {p2 / 1e6:.0f} MHz, PM {90 - math.degrees(math.atan(dm / p2)):.1f} deg")

    # common-mode loop: the averager's caps against the sense gates, then half the sense gm
    sense_gate = sense.cgg
    divider = 2 * AVERAGER_C / (2 * AVERAGER_C + sense_gate)
    cm_gm = sense.gm / 2
    cm = divider * cm_gm / FDA_CC_SPICE / (2 * math.pi)
    diode_pole = diode.gm / (3 * diode.cgg + sense.cdd) / (2 * math.pi)
    print(f"common-mode gm {cm_gm * 1e6:.0f} uS against half the pair's gm, {pair.gm / 2 * 1e6:.0f} uS "
          f"(at most equal, since its feedback factor is 1 against 1/2)")
    print(f"common-mode crossover {cm / 1e6:.1f} MHz, averager {divider:.2f} beyond its corner, "
          f"diode pole {diode_pole / 1e6:.0f} MHz, PM {90 - math.degrees(math.atan(cm / p2)) - math.degrees(math.atan(cm / diode_pole)):.1f} deg")

    pair_vt, load_vt, offset = input_offset(pair, load)
    print(f"offset sigma: pair {pair_vt * 1e3:.2f} mV and loads {load_vt * 1e3:.2f} mV a device, "
          f"{offset * 1e3:.2f} mV in all, {2 * offset * 1e3:.2f} mV at the outputs with the noise gain of 2")
    # output common mode: the sense pair, and the load current against the diode's, over the sense gm
    sense_vt = AVT_P / math.sqrt(sense.width * sense.length)
    diode_error = AVT_N / math.sqrt(diode.width * diode.length) * diode.point["gm_id"]
    cm_offset = math.sqrt(2 * sense_vt ** 2 + (1.5 * diode_error ** 2) * (2 / sense.point["gm_id"]) ** 2)
    print(f"output common-mode sigma {cm_offset * 1e3:.2f} mV: sense pair {sense_vt * 1e3:.2f} mV a device, "
          f"diode against loads {diode_error * 100:.2f} % a device")
    supply = FDA_TAIL + 2 * FDA_SECOND + CMFB_TAIL + UNIT
    units = FDA_TAIL_UNITS + 2 * FDA_SOURCE_UNITS + CMFB_TAIL_UNITS + 1
    print(f"supply {supply * 1e6:.0f} uA, {units} pbias units")

    expected = {
        "XM1P": (pair_unit, FDA_PAIR_UNITS), "XM1N": (pair_unit, FDA_PAIR_UNITS),
        "XM3P": (load_cell, FDA_LOAD_UNITS), "XM3N": (load_cell, FDA_LOAD_UNITS),
        "XM3PC": (cascode_cell, FDA_LOAD_UNITS), "XM3NC": (cascode_cell, FDA_LOAD_UNITS),
        "XM5P": (second_cell, FDA_SECOND_UNITS), "XM5N": (second_cell, FDA_SECOND_UNITS),
        "XM6P": (source_unit, FDA_SOURCE_UNITS), "XM6N": (source_unit, FDA_SOURCE_UNITS),
        "XM7": (source_unit, FDA_TAIL_UNITS), "XMB0": (source_unit, 1), "XMB1": (cascode_bias, 1),
        "XM8S": (sense_unit, CMFB_PAIR_UNITS), "XM8R": (sense_unit, CMFB_PAIR_UNITS),
        "XM9": (source_unit, CMFB_TAIL_UNITS),
        "XMD": (load_cell, FDA_LOAD_UNITS), "XMR": (load_cell, FDA_LOAD_UNITS),
        "XMDC": (cascode_cell, FDA_LOAD_UNITS), "XMRC": (cascode_cell, FDA_LOAD_UNITS),
    }
    return check_cells(expected, ("runab_fda_amp",))


NMOS = load("nmos")
PMOS = load("pmos")

if __name__ == "__main__":
    main()
