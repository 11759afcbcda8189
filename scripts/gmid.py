#!/usr/bin/env python3
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gmid"
sys.path.insert(0, str(ROOT))

from runab import MeasurementError, rawfile

LENGTHS = {
    "nmos": [0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0],
    "pmos": [0.4, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0],
}
WIDTH = 10.0
VDS = 1.0
TEMP = 27
QUANTITIES = ["ids", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth"]


def deck(kind):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    sign = 1 if kind == "nmos" else -1
    lines = [f"gm/id sweep sg13_hv_{kind}", f".lib {kit}/cornerMOShv.lib mos_tt", f".temp {TEMP}"]
    saves = []
    for index, length in enumerate(LENGTHS[kind]):
        lines.append(f"XM{index} d g 0 0 sg13_hv_{kind} w={WIDTH}u l={length}u ng=1")
        saves += [f"@n.xm{index}.nsg13_hv_{kind}[{q}]" for q in QUANTITIES]
    lines += [
        f"Vd d 0 {sign * VDS}",
        "Vg g 0 0",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        f"dc Vg 0 {sign * 3.0} {sign * 0.01}",
    ]
    names = vector_names(kind)
    lines += [f"let {name} = {save}" for name, save in zip(names, saves)]
    lines.append("settype notype " + " ".join(names))
    lines += [
        f"write {kind}.raw " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def vector_names(kind):
    return [f"m{index}_{q}" for index in range(len(LENGTHS[kind])) for q in QUANTITIES]


def table(kind, data):
    rows = []
    for index, length in enumerate(LENGTHS[kind]):
        def column(q):
            return data[f"m{index}_{q}"]
        ids, gm, gds = column("ids"), column("gm"), column("gds")
        for point in range(len(ids)):
            current = abs(ids[point])
            if current < 1e-12:
                continue
            # the model's cgg, cgs and cdd leave out overlap and junction parts, so add them back
            cgs = column("cgs")[point] + column("cgsol")[point]
            cgg = column("cgg")[point] + column("cgsol")[point] + column("cgdol")[point]
            cgd = column("cgd")[point] + column("cgdol")[point]
            cdd = column("cdd")[point] + column("cgdol")[point] + column("cjd")[point]
            rows.append({
                "l_um": length,
                "vgs": round(0.01 * point, 4),
                "vth": abs(column("vth")[point]),
                "id_w_ua_um": current / WIDTH * 1e6,
                "gm_id": gm[point] / current,
                "gds_id": gds[point] / current,
                "cgg_w_ff_um": cgg / WIDTH * 1e15,
                "cgs_w_ff_um": cgs / WIDTH * 1e15,
                "cgd_w_ff_um": cgd / WIDTH * 1e15,
                "cdd_w_ff_um": cdd / WIDTH * 1e15,
                "ft_ghz": gm[point] / (2 * math.pi * cgg) * 1e-9,
            })
    return rows


def main():
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    OUT.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (OUT / ".spiceinit").write_text(f"osdi '{osdi}/psp103.osdi'\nosdi '{osdi}/psp103_nqs.osdi'\n")
    for kind in LENGTHS:
        raw = OUT / f"{kind}.raw"
        raw.unlink(missing_ok=True)
        (OUT / f"{kind}.sp").write_text(deck(kind))
        result = subprocess.run(["ngspice", "-b", f"{kind}.sp"], cwd=OUT, capture_output=True, text=True)
        if result.returncode or not raw.exists():
            sys.exit(f"ngspice failed on {kind}.sp:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        try:
            sweep = rawfile.read(raw, vector_names(kind), "DC transfer characteristic")
        except MeasurementError as error:
            sys.exit(str(error))
        rows = table(kind, sweep.vectors)
        with open(OUT / f"sg13_hv_{kind}.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            for row in rows:
                writer.writerow({key: f"{value:.6g}" for key, value in row.items()})
        print(f"{OUT / f'sg13_hv_{kind}.csv'}: {len(rows)} rows, L = {LENGTHS[kind]} um, |VDS| = {VDS} V")


if __name__ == "__main__":
    main()
