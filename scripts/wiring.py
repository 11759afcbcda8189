import argparse
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# nets between the leaves: the macro's name, then each leaf's pin on it
NETS = {
    "mux_out": [("runab_mux", "out"), ("runab_opamp", "inp")],
    "out": [("runab_opamp", "out"), ("runab_opamp", "inn"), ("runab_pad", "core")],
    "pbias": [("runab_bias", "pbias"), ("runab_opamp", "pbias")],
    "pd": [("runab_ctrl", "pd"), ("runab_opamp", "pd"), ("runab_bias", "pd")],
    "pdb": [("runab_ctrl", "pdb"), ("runab_opamp", "pdb"), ("runab_bias", "pdb")],
}
NETS.update({f"{kind}{k}": [("runab_ctrl", f"{kind}{k}"), ("runab_mux", f"{kind}{k}")]
             for k in range(4) for kind in ("gn", "gp", "sh")})

# the estimated wire loads that the flat extraction replaced
ESTIMATES = {"mux_out": 40e-15, "out": 60e-15, "pbias": 20e-15}

# benches that cannot instantiate the macro, by the leaves that they simulate extracted; each
# takes on a net the flat macro's wiring less that of those leaves
BENCHES = {
    "loop, offset, thd_buffer and the model bench": ["runab_opamp", "runab_bias", "runab_pad"],
    "mux and mux_thd (runab_mux alone)": ["runab_mux"],
}


def wiring(path):
    # every capacitor of the extraction counted on both of its nets, couplings included
    if not path.is_file():
        sys.exit(f"{path}: no extracted netlist")
    totals = defaultdict(float)
    count = 0
    for line in path.read_text().splitlines():
        if not line.startswith("Cw"):
            continue
        name, first, second, value = line.split()
        totals[first] += float(value)
        totals[second] += float(value)
        count += 1
    if count == 0:
        sys.exit(f"{path}: no wiring capacitors")
    return totals


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--macro", type=Path, default=ROOT / "build/extracted/runab.spice")
    parser.add_argument("--leaves", type=Path, default=ROOT / "build/extracted")
    arguments = parser.parse_args()

    macro = wiring(arguments.macro)
    leaves = {name: wiring(arguments.leaves / f"{name}.spice")
              for name in {leaf for pins in NETS.values() for leaf, _ in pins}}
    print("| net | flat macro (fF) | inside the leaves (fF) | between the leaves (fF) | estimate (fF) |")
    print("|---|---|---|---|---|")
    for net, pins in NETS.items():
        if net not in macro:
            sys.exit(f"{arguments.macro}: no wiring on {net}")
        inside = sum(leaves[leaf][pin] for leaf, pin in pins)
        estimate = f"{ESTIMATES[net] * 1e15:.0f}" if net in ESTIMATES else ""
        print(f"| {net} | {macro[net] * 1e15:.1f} | {inside * 1e15:.1f} | {(macro[net] - inside) * 1e15:.1f} | {estimate} |")

    for benches, extracted in BENCHES.items():
        loads = []
        for net in ESTIMATES:
            inside = sum(leaves[leaf][pin] for leaf, pin in NETS[net] if leaf in extracted)
            loads.append(f"{net} {(macro[net] - inside) * 1e15:.1f} fF")
        print(f"\n{benches}: " + ", ".join(loads))


if __name__ == "__main__":
    main()
