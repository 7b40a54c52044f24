#!/usr/bin/env python3
"""Run the logic bench and the reset test of varve_ctrl in Icarus Verilog."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_VERILOG = KIT / "verilog/sky130_fd_sc_hd.v"
KIT_PRIMITIVES = KIT / "verilog/primitives.v"
CORNERS = {
    "slow": KIT / "lib/sky130_fd_sc_hd__ss_n40C_1v40.lib",
    "fast": KIT / "lib/sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
BENCH = Path("benches/logic")


def run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True)
    return result.returncode


def cell_names(*sources):
    names = set()
    for source in sources:
        names |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s", Path(source).read_text()))
    return names


def kit_cells(work, names, timing):
    """Preprocess the kit's Verilog and keep only the cells in use.

    The whole file can't be compiled without -DFUNCTIONAL, because the timing view
    of lpflow_bleeder_1 names a port that it does not have.
    """
    view = "timing" if timing else "functional"
    flat = work / f"kit_{view}.v"
    defines = ["-DUNIT_DELAY="] + ([] if timing else ["-DFUNCTIONAL"])
    if run(["iverilog", "-E", *defines, "-o", str(flat), str(KIT_VERILOG)], work / f"kit_{view}.log"):
        raise RuntimeError(f"iverilog could not preprocess {KIT_VERILOG}")
    text = flat.read_text()
    modules = {
        match.group(1): match.group(0)
        for match in re.finditer(r"^module\s+(\S+)\s*\(.*?^endmodule", text, re.M | re.S)
    }
    missing = names - modules.keys()
    if missing:
        raise RuntimeError(f"the kit defines no {', '.join(sorted(missing))}")
    cells = work / f"cells_{view}.v"
    body = ["`timescale 1ns / 1ps"]
    body += [f"`celldefine\n{modules[name]}\n`endcelldefine" for name in sorted(names)]
    cells.write_text("\n".join(body) + "\n")
    return cells


def plain_names(netlist, target):
    """Write the netlist with escaped names made plain, which Icarus's SDF reader needs."""
    text = Path(netlist).read_text()
    text = re.sub(r"\\(\S+)", lambda match: re.sub(r"\W", "_", match.group(1)), text)
    target.write_text(text)
    return target


def write_sdf(work, netlist, corner):
    sdf = work / f"{corner}.sdf"
    script = work / f"sdf_{corner}.tcl"
    script.write_text(
        f"read_liberty {CORNERS[corner]}\n"
        f"read_verilog {netlist}\n"
        "link_design varve_ctrl\n"
        f"write_sdf -divider . -include_typ {sdf}\n"
    )
    if run(["sta", "-no_init", "-exit", str(script)], work / f"sdf_{corner}.log") or not sdf.exists():
        raise RuntimeError(f"sta wrote no SDF for {corner}")

    # Icarus refuses the header's conditions, which give no typical value, and
    # wires from a bus port; those wires have no delay before routing.
    text = re.sub(r"^ *\((VOLTAGE|PROCESS|TEMPERATURE) .*\n", "", sdf.read_text(), flags=re.M)
    text = re.sub(r"^ *\(INTERCONNECT \S+ \S+( \(0\.000:0\.000:0\.000\))+\)\n", "", text, flags=re.M)
    text = re.sub(r"\(CELL\s*\(CELLTYPE \S+\)\s*\(INSTANCE\)\s*\(DELAY\s*\(ABSOLUTE\s*\)\s*\)\s*\)\s*", "", text)
    sdf.write_text(text)
    return sdf


def least_cell_delay(sdf):
    """Shortest typical delay of a kit delay cell in the SDF, in ns."""
    delays = []
    for block in re.split(r"\(CELL\b", sdf.read_text()):
        if "sky130_fd_sc_hd__clkdlybuf4s50_1" in block:
            for triple in re.findall(r"\(([0-9.]+):([0-9.]+):([0-9.]+)\)", block):
                delays.append(float(triple[1]))
    if not delays:
        raise RuntimeError(f"{sdf} holds no delay cell")
    return min(delays)


def simulate(work, name, top, sources, timing, plusargs, figure):
    binary = work / f"{name}.vvp"
    flags = ["-g2012", "-gspecify", "-ginterconnect"] if timing else ["-g2012"]
    if run(["iverilog", *flags, "-s", top, "-o", str(binary), *map(str, sources)], work / f"{name}.compile.log"):
        print(f"{name}: does not compile, see {work / (name + '.compile.log')}")
        return None
    log = work / f"{name}.log"
    code = run(["vvp", "-n", str(binary), *plusargs], log)
    text = log.read_text()
    found = re.findall(rf"^{figure} = (\d+)$", text, re.M)
    if code or len(found) != 1 or "SDF ERROR" in text:
        print(f"{name}: did not finish cleanly, see {log}")
        return None
    for line in text.splitlines():
        if line.startswith(("FAIL", "least", "unknown output")):
            print(f"{name}: {line}")
    print(f"{name}: {figure} {found[0]}")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default="rtl/varve_ctrl.sv")
    parser.add_argument("--netlist", default="build/logic/varve_ctrl.v")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/logic/bench"))
    parser.add_argument("--random-steps", type=int, default=20000)
    args = parser.parse_args(argv)

    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for source in (args.rtl, args.netlist):
        if not Path(source).is_file():
            print(f"missing {source}")
            return 1

    names = cell_names(args.rtl, args.netlist)
    functional = kit_cells(work, names, timing=False)
    timing = kit_cells(work, names, timing=True)
    netlist = plain_names(args.netlist, work / "varve_ctrl.v")
    sdf = {corner: write_sdf(work, netlist, corner) for corner in CORNERS}

    pins = [BENCH / "varve_pins.sv", BENCH / "varve_ctrl_tb.sv"]
    reset = [BENCH / "varve_ctrl_reset.sv"]
    steps = f"+random_steps={args.random_steps}"
    runs = [
        ("bench_rtl", "varve_ctrl_tb", [KIT_PRIMITIVES, functional, args.rtl, *pins], False, [steps]),
        ("bench_netlist", "varve_ctrl_tb", [KIT_PRIMITIVES, functional, netlist, *pins], False, [steps]),
    ]
    for corner, path in sdf.items():
        margin = least_cell_delay(path)
        runs.append((f"bench_netlist_{corner}", "varve_ctrl_tb", [KIT_PRIMITIVES, timing, netlist, *pins], True,
                     [steps, f"+sdf={path}", f"+min_margin_ns={margin:.3f}"]))
    checks = [
        ("reset_rtl", "varve_ctrl_reset", [KIT_PRIMITIVES, functional, args.rtl, *reset], False, []),
        ("reset_netlist", "varve_ctrl_reset", [KIT_PRIMITIVES, functional, netlist, *reset], False, []),
        ("reset_netlist_slow", "varve_ctrl_reset", [KIT_PRIMITIVES, timing, netlist, *reset], True,
         [f"+sdf={sdf['slow']}"]),
    ]

    totals = {"failures": 0, "unknown_outputs": 0}
    broken = 0
    for figure, group in (("failures", runs), ("unknown_outputs", checks)):
        for name, top, sources, timed, plusargs in group:
            result = simulate(work, name, top, sources, timed, plusargs, figure)
            if result is None:
                broken += 1
            else:
                totals[figure] += result

    for figure, total in totals.items():
        print(f"{figure} = {total}")
    if broken:
        print(f"{broken} runs did not finish, so the figures above are incomplete")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
