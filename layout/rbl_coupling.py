#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# rbl_coupling.py    RBL-to-RBL capacitance of two drawn columns
# ------------------------------------------------------------------------------------------
# Reads the extraction that layout/rbl_coupling.tcl writes.
import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


def farads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]?)[a-zA-Z]*", text)
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def main():
    coupling = 0.0
    total = {"RBL_L": 0.0, "RBL_R": 0.0}
    with open(sys.argv[1]) as netlist:
        for line in netlist:
            if not line.startswith("C"):
                continue
            _, a, b, value = line.split()[:4]
            c = farads(value)
            if {a, b} == {"RBL_L", "RBL_R"}:
                coupling += c
            for net in (a, b):
                if net in total:
                    total[net] += c
    if total["RBL_L"] == 0.0 or total["RBL_R"] == 0.0:
        sys.exit("rbl_coupling: the two RBL nets were not found")
    print(f"rbl_coupling_ff = {coupling * 1e15:.3f}")
    print(f"rbl_total_ff = {max(total.values()) * 1e15:.2f}")


if __name__ == "__main__":
    main()
