rail_currents -- the ring's supply and branch currents, running and held, for sizing the drawn paths (design record)
* The ring (schematic: run with --schematic, so the devices keep their schematic names) with its bias at
* code 0 and the corner's vsg, solved at its DC point twice: en low (held: the hold-down on n1 sinks n1's
* load current) and en high (the balanced point; each tail then carries its full current, the running
* mean of a cell's supply current). Voltage sources of 0 V on the ring's vdd and vss give the row totals.
* benches/rail_currents_post.py prints them in mA. layout/ring.py's rails are sized from the fast corner.
* Held, it also gives c1's branch currents (its pair's two sides, its two PMOS loads; each rppd carries the
* rest of its side) and the held state: n1 and p1, and each later stage's differential output, the state
* the ring starts from when en rises.
.param code=0 vsg=0.8 enlv=0
.include benches/supplies.inc
.include benches/code_bits.inc
xbias vdd 0 iref biasn bias
vdr vdd vddr 0
vsr vssr 0 0
ven en 0 {enlv*vdd}
xring vddr vssr vctl biasn en b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 p4 n4 ring
.control
op
let held_ring_ma = i(vdr) * 1e3
let held_hold_ma = @n.xring.xcore.xh1n.nsg13_lv_nmos[ids] * 1e3
let held_tails_ma = (@n.xring.xcore.xc1.xm3.nsg13_lv_nmos[ids] + @n.xring.xcore.xc2.xm3.nsg13_lv_nmos[ids] + @n.xring.xcore.xc3.xm3.nsg13_lv_nmos[ids] + @n.xring.xcore.xc4.xm3.nsg13_lv_nmos[ids]) * 1e3
let held_c1_vdd_ma = (i(vdr) - @n.xring.xcore.xc2.xm3.nsg13_lv_nmos[ids] - @n.xring.xcore.xc3.xm3.nsg13_lv_nmos[ids] - @n.xring.xcore.xc4.xm3.nsg13_lv_nmos[ids]) * 1e3
let held_c1_pair_n_ma = abs(@n.xring.xcore.xc1.xm1.nsg13_lv_nmos[ids]) * 1e3
let held_c1_pair_p_ma = abs(@n.xring.xcore.xc1.xm2.nsg13_lv_nmos[ids]) * 1e3
let held_c1_pmos_n_ma = abs(@n.xring.xcore.xc1.xp1.nsg13_lv_pmos[ids]) * 1e3
let held_c1_pmos_p_ma = abs(@n.xring.xcore.xc1.xp2.nsg13_lv_pmos[ids]) * 1e3
let held_n1_v = v(n1)
let held_p1_v = v(p1)
let held_d2_v = v(p2) - v(n2)
let held_d3_v = v(p3) - v(n3)
let held_d4_v = v(p4) - v(n4)
alterparam enlv=1
reset
op
let run_ring_ma = i(vdr) * 1e3
let run_cell_ma = @n.xring.xcore.xc1.xm3.nsg13_lv_nmos[ids] * 1e3
wrdata rails.dat op1.held_ring_ma op1.held_hold_ma op1.held_tails_ma op1.held_c1_vdd_ma run_ring_ma run_cell_ma op1.held_c1_pair_n_ma op1.held_c1_pair_p_ma op1.held_c1_pmos_n_ma op1.held_c1_pmos_p_ma op1.held_n1_v op1.held_p1_v op1.held_d2_v op1.held_d3_v op1.held_d4_v
.endc
.end
