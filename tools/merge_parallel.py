"""Merge parallel devices in the core's extracted netlist (make layout).

Magic extracts every finger of a multi-finger transistor and every unit of a bank bit as a device of its
own: 417 NMOS and 248 MIMs in the ring, where the schematic writes 60-odd devices with ng and m. The
simulator's time grows with the number of transistor instances (about 2.7 times for the whole macro), so
this script writes the same circuit with parallel devices merged:
- identical transistors (one model, the same four nets, with source and drain in either order, and the
  same w, l, junction areas and perimeters) become one instance with m = their count;
- identical cap_cmim (one size, the same two nets) become one instance with m = their count, as the
  schematic writes a bank bit;
- everything else (rppd, the parasitic capacitors, the floating-net resistors) is copied unchanged.
Only exact copies are merged, with m, which multiplies an instance exactly: the fingers at the ends of a
transistor, whose junctions differ from the inner ones, stay apart. (Adding the widths and junctions into
one device with ng fingers is not the same: the kit's PSP model reads the junctions of a multi-finger
device otherwise, and the drain capacitance of the pair's 8 fingers fell from 26.4 to 18.8 fF in a test.)
Nothing is dropped or scaled: the merged netlist holds every capacitor of Magic's. Mismatch: a merged
device takes one draw for its whole area, as the schematic's devices do.

Usage: python3 tools/merge_parallel.py IN.spice OUT.spice
"""
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def main(src, dst):
    lines = open(src).read().split("\n")
    out, groups, order = [], {}, []
    for ln in lines:
        tok = ln.split()
        if tok and tok[0].startswith("+"):
            raise ValueError(f"a continued line, which this script does not read: {ln}")
        if not tok or not tok[0].upper().startswith("X"):
            out.append(ln)
            continue
        words = [t for t in tok[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
        model = words[-1]
        if model in MOS:
            d, g, s, b = words[:4]
            swap = s < d
            if swap:                                 # one orientation for either order of source/drain
                d, s = s, d
                params["ad"], params["as"] = params["as"], params["ad"]
                params["pd"], params["ps"] = params["ps"], params["pd"]
            if "m" in params:
                raise ValueError(f"an extracted device with m already: {ln}")
            key = (model, d, g, s, b, tuple(sorted(params.items())))
        elif model == "cap_cmim":
            if set(params) != {"w", "l"}:
                raise ValueError(f"a MIM with parameters other than w and l: {ln}")
            key = (model, words[0], words[1], params["w"], params["l"])
        else:
            out.append(ln)
            continue
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)                          # placeholder: the merged device goes here
        groups[key].append(params)
    text = []
    n = 0
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        ps = groups[item]
        n += 1
        m = f" m={len(ps)}" if len(ps) > 1 else ""
        if item[0] in MOS:
            model, d, g, s, b, params = item
            text.append(f"Xm{n} {d} {g} {s} {b} {model} " + " ".join(f"{k}={v}" for k, v in params) + m)
        else:
            model, plus, minus, w, l = item
            text.append(f"Xc{n} {plus} {minus} cap_cmim l={l} w={w}" + m)
    open(dst, "w").write("\n".join(text))
    kept = sum(len(v) for v in groups.values())
    print(f"merge_parallel: {kept} transistors and MIMs in {len(order)} devices; {dst}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
