import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_CONFIG = ROOT / "flow" / "runab_ctrl" / "config.mk"
SDC = ROOT / "flow" / "runab_ctrl" / "constraint.sdc"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIB_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNER_LIBS = {
    "slow": LIB_DIR / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIB_DIR / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 2

STA_SCRIPT = """
read_db $::env(RUNAB_ODB)
define_corners slow fast
read_liberty -corner slow $::env(RUNAB_SLOW_LIB)
read_liberty -corner fast $::env(RUNAB_FAST_LIB)
read_sdc $::env(RUNAB_SDC)
read_spef -corner slow $::env(RUNAB_SPEF)
read_spef -corner fast $::env(RUNAB_SPEF)

foreach corner {slow fast} {
  puts "figure setup_slack_${corner}_ns [sta::worst_slack -corner $corner -max]"
  puts "figure hold_slack_${corner}_ns [sta::worst_slack -corner $corner -min]"
}

# an unconstrained output reads as infinite slack
set unconstrained 0
foreach port [all_outputs] {
  foreach property {slack_max slack_min} {
    set slack [get_property $port $property]
    if {![string is double -strict $slack] || abs($slack) > 1e3} {
      incr unconstrained
    }
  }
}
puts "figure unconstrained_checks $unconstrained"
puts "figure antenna_violations [check_antennas]"

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![[$inst getMaster] isFiller]} {
    incr cells
  }
}
puts "figure cells $cells"
"""


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)


def tail(path, lines=30):
    text = path.read_text(errors="replace").splitlines() if path.exists() else []
    return "\n".join(text[-lines:])


def run_flow(work, log):
    command = [
        "make", "-C", str(FLOW_HOME),
        f"DESIGN_CONFIG={DESIGN_CONFIG}",
        f"WORK_HOME={work}",
        f"NUM_CORES={CORES}",
    ]
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), FLOW_HOME=str(FLOW_HOME))
    # the stock flow breaks under an outer make's job server, so it runs on its own NUM_CORES
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        fail(f"flow failed with exit {result.returncode}, see {log}\n{tail(log)}")


def count_drc(report, log):
    if not report.is_file():
        fail(f"no detailed-routing DRC report {report}")
    if not log.is_file():
        fail(f"no detailed-routing log {log}")
    listed = sum(1 for line in report.read_text().splitlines()
                 if line.strip().startswith("violation type:"))
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log.read_text())
    if not counts:
        fail(f"no violation count in {log}")
    if int(counts[-1]) != listed:
        fail(f"{report} lists {listed} violations, {log} counts {counts[-1]}")
    return listed


def run_sta(results, out):
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef, *CORNER_LIBS.values()):
        if not path.is_file():
            fail(f"missing {path}")
    script = out / "sta.tcl"
    script.write_text(STA_SCRIPT)
    env = dict(
        os.environ,
        RUNAB_ODB=str(odb),
        RUNAB_SPEF=str(spef),
        RUNAB_SDC=str(SDC),
        RUNAB_SLOW_LIB=str(CORNER_LIBS["slow"]),
        RUNAB_FAST_LIB=str(CORNER_LIBS["fast"]),
    )
    log = out / "sta.log"
    with open(log, "w") as stream:
        result = subprocess.run(
            ["openroad", "-no_init", "-exit", "-threads", str(CORES), str(script)],
            stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=out,
        )
    if result.returncode != 0:
        fail(f"timing session failed with exit {result.returncode}, see {log}\n{tail(log)}")

    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"figure (\w+) (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    wanted = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
              "hold_slack_fast_ns", "unconstrained_checks", "antenna_violations", "cells"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        fail(f"timing session printed no {', '.join(missing)}, see {log}")

    for name in wanted[:4]:
        if not math.isfinite(figures[name]) or abs(figures[name]) > 1e3:
            fail(f"{name} is {figures[name]}: no constrained path, see {log}")
    if figures["unconstrained_checks"] != 0:
        fail(f"{figures['unconstrained_checks']:.0f} output checks unconstrained, see {log}")
    return figures


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    start = time.monotonic()
    run_flow(work, out / "flow.log")
    minutes = (time.monotonic() - start) / 60
    print(f"flow ran in {minutes:.1f} min", file=sys.stderr)

    results = work / "results" / "ihp-sg13g2" / "runab_ctrl" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "runab_ctrl" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "runab_ctrl" / "base"
    drc = count_drc(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    figures = run_sta(results, out)

    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    setup = min(figures["setup_slack_slow_ns"], figures["setup_slack_fast_ns"])
    hold = min(figures["hold_slack_slow_ns"], figures["hold_slack_fast_ns"])
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {drc + int(figures['antenna_violations'])}")
    print(f"cells = {int(figures['cells'])}")


if __name__ == "__main__":
    main()
