"""Figures of benches/rail_currents.sp, read from rails.dat in $SIGNOFF_DIR (or the folder given): the
ring's supply and branch currents in mA and its held levels in V, as "name = number":
  held_ring_ma     the ring's whole supply current with en low (vdd row and vss in all)
  held_hold_ma     of it, what the hold-down on n1 sinks (the hold row's rail and the spine)
  held_tails_ma    of it, the four tails (the cell row's vss rail)
  held_c1_vdd_ma   of it, what enters c1's loads (the vdd rail's share at c1: all but c2..c4's tails)
  run_ring_ma      the whole with en high (the balanced point: the running mean)
  run_cell_ma      one cell's tail with en high
  held_c1_pair_n_ma, held_c1_pair_p_ma   c1's pair halves xm1 (on n1) and xm2 (on p1), held
  held_c1_pmos_n_ma, held_c1_pmos_p_ma   c1's PMOS loads xp1 (n1) and xp2 (p1), held
  held_n1_v, held_p1_v                   c1's outputs, held (V)
  held_d2_v, held_d3_v, held_d4_v        p2 - n2, p3 - n3, p4 - n4, held (V): the state the ring starts from
A figure the run cannot give is not printed; the reason is, and the script exits non-zero.
"""
import os
import sys

run_dir = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
names = ["held_ring_ma", "held_hold_ma", "held_tails_ma", "held_c1_vdd_ma", "run_ring_ma", "run_cell_ma",
         "held_c1_pair_n_ma", "held_c1_pair_p_ma", "held_c1_pmos_n_ma", "held_c1_pmos_p_ma",
         "held_n1_v", "held_p1_v", "held_d2_v", "held_d3_v", "held_d4_v"]
try:
    with open(os.path.join(run_dir, "rails.dat")) as f:
        rows = [ln.split() for ln in f if ln.strip()]
    vals = [float(v) for v in rows[-1]]
    if len(vals) != 2 * len(names):      # wrdata writes an index column before each vector
        raise ValueError(f"{len(vals)} columns, expected {2 * len(names)}")
    for k, name in enumerate(names):
        print(f"{name} = {vals[2 * k + 1]:.4g}")
except (OSError, ValueError, IndexError) as e:
    print(f"no value: {type(e).__name__}: {e}")
    sys.exit(1)
