"""VREF of the core with and without the junction areas of both stages and the trim.

Run at 70 C, the difference at codes 0, 16 and 63 is the share of junction leakage in VREF
at the top of the temperature range, where the kit's junctions leak the most.
"""
import os
import re
import sys

from varve.spicerun import SimulationError, read_columns, run_deck
from varve.trim_search import BITS, check_level

CODES = (0, 16, 63)
LEAKY = ("varve_pstage", "varve_trim", "varve_nstage")
JUNCTION = re.compile(r"\b(ad|as|pd|ps)=[0-9.eE+-]+")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
# In the flat extraction the stages' nets keep their instance as a prefix, and the stages'
# outputs are ports of the core.
STAGE_NET = re.compile(r"(xstage[12]_\S+|vptat1|vref)")


def on_stage(line):
    """A flat device line whose drain or source is a net of either stage."""
    fields = line.split()
    return (len(fields) > 4 and fields[0][0] in "xXmM"
            and any(STAGE_NET.fullmatch(net) for net in (fields[1], fields[3])))


def without_junctions(text, names=LEAKY):
    """The netlist with ad, as, pd and ps set to 0 on both stages and the trim.

    A schematic has them as the named subcircuits. An extraction holds the core flat,
    so there the devices whose drain or source is on a stage net are taken instead.
    """
    hierarchical = any(
        (match := SUBCKT.match(line)) and match.group(1) in names for line in text.splitlines()
    )
    lines = []
    inside = None
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match:
            inside = match.group(1)
        elif ENDS.match(line):
            inside = None
        if (inside in names) if hierarchical else (inside is not None and on_stage(line)):
            line = JUNCTION.sub(lambda found: found.group(1) + "=0", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(header, netlists, vdd, code, data):
    lines = [
        f"* varve_core junction A/B, code {code}",
        f".include {header}",
        *[f".include {netlist}" for netlist in netlists],
        ".option gmin=1e-15 reltol=1e-4 itl1=2000 abstol=1e-15",
        f"vsupply vdd 0 {vdd}",
        "xcore vdd 0 vref vctat vptat1 pg g0 g1 g2 g3 g4 g5 varve_core",
    ]
    # each gate pin behind 10 kOhm, as a logic output would
    for bit in range(BITS):
        lines.append(f"vg{bit} d{bit} 0 {vdd if (code >> bit) & 1 else 0}")
        lines.append(f"rg{bit} d{bit} g{bit} 10k")
    lines += [".control", "set wr_singlescale", "op", f"wrdata {data} v(vref) v(vctat) v(vptat1)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def differences(with_junctions, without):
    """Difference by code in mV, and the one of largest size."""
    if sorted(with_junctions) != sorted(without) or not with_junctions:
        raise SimulationError("both netlists need the same codes")
    diffs = {code: (with_junctions[code] - without[code]) * 1e3 for code in with_junctions}
    worst = max(diffs, key=lambda code: (abs(diffs[code]), code))
    return diffs, diffs[worst]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    sources = [netlist]

    zeroed = []
    for source in sources:
        target = os.path.join(folder, "zeroed_" + os.path.basename(source))
        with open(source) as handle:
            text = without_junctions(handle.read())
        with open(target, "w") as handle:
            handle.write(text)
        zeroed.append(target)

    vref = {}
    for label, netlists in (("junctions", sources), ("zeroed", zeroed)):
        vref[label] = {}
        for code in CODES:
            name = f"ab_{label}_{code}"
            data = f"{name}.txt"
            if os.path.exists(os.path.join(folder, data)):
                os.remove(os.path.join(folder, data))
            run_deck(folder, name, deck(header, netlists, vdd, code, data))
            voltages = tuple(read_columns(os.path.join(folder, data), 4)[0][1:])
            check_level(f"{name}", voltages, vdd)
            vref[label][code] = voltages[0]

    diffs, worst = differences(vref["junctions"], vref["zeroed"])
    for code in CODES:
        print(f"vref_code{code}_v = {vref['junctions'][code]:.6f}")
        print(f"junction_shift_code{code}_mv = {diffs[code]:.4f}")
    print(f"junction_shift_mv = {worst:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"junction A/B failed: {error}", file=sys.stderr)
        sys.exit(1)
