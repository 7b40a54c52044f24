#!/usr/bin/env python3
"""Type out the tester files of the trim procedure's tests (run from this folder)."""
import math

CTAT_SLOPE = -1270e-6
TRIM_SLOPE = 96e-6


def levels(zero_code, temp, code):
    """VCTAT, VPTAT1 and VREF of a part whose VREF slope crosses zero at `zero_code`."""
    ptat_slope0 = -TRIM_SLOPE * math.log((8 + zero_code) / 8) - CTAT_SLOPE
    vctat = 0.36 + CTAT_SLOPE * (temp - 27)
    vptat1 = vctat + 0.18 + 0.6 * ptat_slope0 * (temp - 27)
    step = TRIM_SLOPE * (temp + 273.15) * math.log((8 + code) / 8)
    vref = vctat + 0.33 + ptat_slope0 * (temp - 27) + step
    return vctat, vptat1, vref


def rows(zero_code, codes, temps, vptat1=False):
    lines = ["temp_c,code,vref,vctat" + (",vptat1" if vptat1 else "")]
    for temp in temps:
        for code in codes:
            vctat, middle, vref = levels(zero_code, temp, code)
            line = f"{temp:.2f},{code},{vref:.7f},{vctat:.7f}"
            lines.append(line + (f",{middle:.7f}" if vptat1 else ""))
    return lines


def write(name, lines):
    with open(name, "w") as handle:
        handle.write("\n".join(lines) + "\n")


good = rows(16, (0, 63), (0.5, 69.8))
write("part_code16.csv", good)
write("part_code40_vptat1.csv", rows(40, (63, 8, 0), (70.0, 2.0, 35.0), vptat1=True))
write("part_past_63.csv", rows(90, (0, 63), (0.5, 69.8)))

write("garbled_value.csv", good[:2] + [good[2].replace(",0.7", ",O.7")] + good[3:])
write("missing_value.csv", good[:3] + [good[3].rsplit(",", 1)[0] + ","] + good[4:])
write("missing_column.csv", [",".join(line.split(",")[:3]) for line in good])
swapped = [good[0]] + [",".join(line.split(",")[:2] + line.split(",")[:1:-1]) for line in good[1:]]
write("swapped_probes.csv", swapped)
write("duplicate_row.csv", good + [good[2]])
write("one_temperature.csv", rows(16, (0, 63), (27.0,)))
write("extra_field.csv", good[:2] + [good[2] + ",0.5"] + good[3:])
write("unknown_column.csv", [good[0] + ",volts"] + [line + ",0.1" for line in good[1:]])
write("empty.csv", [])
write("header_only.csv", good[:1])
