#!/usr/bin/env python3
"""Take varve_ctrl through the stock OpenROAD flow for sky130hd and report the routed result."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
SLOW_LIB = KIT / "lib/sky130_fd_sc_hd__ss_n40C_1v40.lib"
FAST_LIB = KIT / "lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"
TT_LIB = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KEPT = {"delay_line*": 36, "aim_line*": 3, "trim_buffer*": 6}


def run(command, log, cwd, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = Path(log).read_text().splitlines()[-20:]
        raise RuntimeError(f"{command[0]} failed, see {log}:\n" + "\n".join(tail))


def drc_items(report):
    """Markers in a KLayout report database."""
    text = Path(report).read_text()
    if "<report-database>" not in text:
        raise RuntimeError(f"{report} is no KLayout report")
    return text.count("<item>")


def route_markers(report):
    return sum(1 for line in Path(report).read_text().splitlines() if line.startswith("violation type"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    args = parser.parse_args(argv)

    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for old in ("results", "reports", "logs", "objects", "varve_ctrl.spice"):
        subprocess.run(["rm", "-rf", str(work / old)], check=True)
    results = work / "results/sky130hd/varve_ctrl/base"

    # The platform's DRC deck asks for four threads, so a run-time copy asks for one.
    deck = (FLOW_HOME / "platforms/sky130hd/drc/sky130hd.lydrc").read_text()
    deck, count = re.subn(r"^threads\(\d+\)", "threads(1)", deck, flags=re.M)
    if count != 1:
        raise RuntimeError("the platform's DRC deck sets its threads in an unexpected way")
    (work / "sky130hd.lydrc").write_text(deck)

    flow = [
        "make", "-f", str(FLOW_HOME / "Makefile"),
        f"DESIGN_CONFIG={ROOT / 'scripts/flow/config.mk'}",
        f"VARVE_ROOT={ROOT}",
        "NUM_CORES=2",
        f"KLAYOUT_DRC_FILE={work / 'sky130hd.lydrc'}",
    ]
    run(flow + ["finish"], work / "flow.log", work)
    run(flow + ["drc"], work / "drc.log", work)

    env = dict(os.environ, FLOW_RESULTS=str(results), SLOW_LIB=str(SLOW_LIB), FAST_LIB=str(FAST_LIB),
               FLOW_DRC_REPORT=str(work / "final_drc.rpt"))
    run(["openroad", "-no_init", "-exit", str(ROOT / "scripts/flow/report.tcl")], work / "report.log", work, env)
    report = (work / "report.log").read_text()

    slacks = re.findall(r"^slack (\w+) (max|min) (-?[0-9.]+) (\S+)$", report, re.M)
    if len(slacks) != 4:
        raise RuntimeError(f"expected four slacks in {work / 'report.log'}")
    for corner, delay, slack, endpoint in slacks:
        check = "setup" if delay == "max" else "hold"
        print(f"{corner} {check} slack {slack} ns at {endpoint}")

    for pattern, wanted in KEPT.items():
        found = re.search(rf"^kept {re.escape(pattern)} (\d+)$", report, re.M)
        kept = int(found.group(1)) if found else 0
        print(f"{pattern}: {kept} of {wanted} cells kept")
        if kept != wanted:
            raise RuntimeError(f"the flow took out cells of {pattern}")

    counts = {
        "detailed-route DRC markers": route_markers(work / "final_drc.rpt"),
        "KLayout DRC markers": drc_items(work / "reports/sky130hd/varve_ctrl/base/6_drc.lyrdb"),
    }
    for name in ("antenna_nets", "unrouted_nets"):
        found = re.search(rf"^{name} (\d+)$", report, re.M)
        if not found:
            raise RuntimeError(f"no {name} in {work / 'report.log'}")
        counts[name.replace("_", " ")] = int(found.group(1))
    for name, count in counts.items():
        print(f"{name}: {count}")

    # routed gate netlist with its wire capacitance, for the order bench
    run(["yosys", "-q", "-p", f"read_liberty -lib {TT_LIB}; read_verilog {results / '6_final.v'}; "
         f"hierarchy -top varve_ctrl; write_json {work / 'varve_ctrl_routed.json'}"],
        work / "routed_json.log", work, dict(os.environ, TMPDIR="/tmp"))
    run([sys.executable, str(ROOT / "scripts/ctrl_spice.py"), str(work / "varve_ctrl_routed.json"),
         str(KIT / "spice/sky130_fd_sc_hd.spice"), str(work / "varve_ctrl.spice"),
         "--ports-like", str(ROOT / "build/logic/varve_ctrl.json"), "--spef", str(results / "6_final.spef")],
        work / "routed_spice.log", ROOT)

    print(f"slack_ns = {min(float(slack) for _, _, slack, _ in slacks):.3f}")
    print(f"violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        print(error)
        sys.exit(1)
