#!/usr/bin/env python3
"""Copy VREF and VCTAT of every code and temperature out of trim-search run folders into one CSV."""
import argparse
import csv
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", ".."))
from varve.spicerun import read_columns  # noqa: E402
from varve.trim_search import CODES, GROUPS, TEMPS  # noqa: E402


def curves(folder):
    rows = []
    for temp in TEMPS:
        for group in GROUPS:
            for values in read_columns(os.path.join(folder, f"trim_{temp}c_{group}.txt"), 6):
                rows.append((temp, int(round(values[1])), values[3], values[4]))
    codes = sorted((temp, code) for temp, code, _, _ in rows)
    if codes != [(temp, code) for temp in TEMPS for code in range(CODES)]:
        raise SystemExit(f"{folder}: not every code at every temperature")
    return sorted(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("folders", nargs="+", help="NAME=FOLDER of one trim-search run each")
    arguments = parser.parse_args()
    with open(arguments.output, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["run", "temp_c", "code", "vref", "vctat"])
        for item in arguments.folders:
            name, _, folder = item.partition("=")
            for temp, code, vref, vctat in curves(folder):
                writer.writerow([name, temp, code, f"{vref:.8f}", f"{vctat:.8f}"])


if __name__ == "__main__":
    main()
