"""Prints the README's table of the extracted capacitance on each ring node (markdown).

Usage: python3 tools/node_caps.py [build/extracted/ring.spice]
Sums, for each of the eight ring nodes, the values of the capacitors (lines starting with C) that touch it
in the extracted netlist (Magic's, before tools/merge_parallel.py), to vss and to every other net alike;
the devices' own capacitance (transistors, MIMs) is not counted.
"""
import sys

NODES = ["p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4"]
path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/ring.spice"
tot = dict.fromkeys(NODES, 0.0)
for line in open(path):
    tok = line.split()
    if len(tok) >= 4 and tok[0].upper().startswith("C"):
        value = float(tok[3].rstrip("F").replace("f", "e-15").replace("p", "e-12"))
        for n in {tok[1], tok[2]} & set(NODES):
            tot[n] += value
if not any(tot.values()):
    sys.exit(f"node_caps: no capacitor on a ring node in {path}")
fF = {n: tot[n] * 1e15 for n in NODES}
print("| node | " + " | ".join(NODES) + " | mean | spread |")
print("|---|" + "---|" * (len(NODES) + 2))
print("| wiring (fF) | " + " | ".join(f"{fF[n]:.2f}" for n in NODES)
      + f" | {sum(fF.values()) / len(NODES):.2f} | {max(fF.values()) - min(fF.values()):.2f} |")
