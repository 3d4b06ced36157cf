"""Prints the README's table of the extracted capacitance on each ring node (markdown).

Usage: python3 tools/node_caps.py [build/extracted/ring.spice]
Sums, for each of the eight ring nodes, the values of the capacitors (lines starting with C) that touch it
in the extracted netlist (Magic's, before tools/merge_parallel.py), to vss and to every other net alike;
the devices' own capacitance (transistors, MIMs) is not counted. The rows under the total split it by
what the other plate is: the banks' switched bottom plates (the node's own bank's in practice; part of each bit's capacitance,
between its MIMs and switches), the cells' tail nodes, the other ring nodes, vss, and the rest (vdd,
vctl, biasn, the bit lines and the cells' inner nodes).
"""
import sys

NODES = ["p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4"]
path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/ring.spice"
PARTS = ["the banks' bottom plates", "tail nodes", "other ring nodes", "vss", "the rest"]


def part(other):
    if other.endswith(tuple("_m%d" % k for k in range(5))) and "_xb" in other:
        return PARTS[0]
    if other.endswith("_tail"):
        return PARTS[1]
    if other in NODES:
        return PARTS[2]
    if other == "vss":
        return PARTS[3]
    return PARTS[4]


tot = {n: dict.fromkeys(PARTS, 0.0) for n in NODES}
for line in open(path):
    tok = line.split()
    if len(tok) >= 4 and tok[0].upper().startswith("C"):
        value = float(tok[3].rstrip("F").replace("f", "e-15").replace("p", "e-12"))
        for a, b in ((tok[1], tok[2]), (tok[2], tok[1])):
            if a in NODES:
                tot[a][part(b)] += value
fF = {n: sum(tot[n].values()) * 1e15 for n in NODES}
if not any(fF.values()):
    sys.exit(f"node_caps: no capacitor on a ring node in {path}")
print("| node | " + " | ".join(NODES) + " | mean | spread |")
print("|---|" + "---|" * (len(NODES) + 2))
print("| wiring (fF) | " + " | ".join(f"{fF[n]:.2f}" for n in NODES)
      + f" | {sum(fF.values()) / len(NODES):.2f} | {max(fF.values()) - min(fF.values()):.2f} |")
for p in PARTS:
    v = {n: tot[n][p] * 1e15 for n in NODES}
    print(f"| of it, to {p} | " + " | ".join(f"{v[n]:.2f}" for n in NODES)
          + f" | {sum(v.values()) / len(NODES):.2f} | {max(v.values()) - min(v.values()):.2f} |")
