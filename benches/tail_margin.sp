tail_margin -- diagnostic: each ring tail's Vds - Vdsat, held (DC point) and running (schematic only)
* The tails' headroom (failures.md F4; design target 50 mV at slow_cold, vsg 0.8 V; no row). It reads the
* tail devices' own vdss, which only the schematic names: run it with
*   signoff sim benches/diag.toml tail_margin --corner slow_cold --schematic [--at vsg=0.6]
* (make margins CORNER=...). The whole macro runs from the DC point with en rising at 2 ns, as in tb_vco,
* for 30 ns; the running margin is the least over the last 8 ns.
.param code=16 vsg=0.8
.option method=gear reltol=1e-4
ven enx 0 pwl 0 0 2n 0 2.1n {vdd}
xen1 enb enx vdd 0 sg13g2_inv_1
xen2 en enb vdd 0 sg13g2_inv_1
.include benches/macro_bench.inc
.control
save v(xvco.p1) v(xvco.n1) v(xvco.p2) v(xvco.n2) v(xvco.p3) v(xvco.n3) v(xvco.p4) v(xvco.n4)
+ v(xvco.xring.xcore.xc1.tail) v(xvco.xring.xcore.xc2.tail) v(xvco.xring.xcore.xc3.tail) v(xvco.xring.xcore.xc4.tail)
+ @n.xvco.xring.xcore.xc1.xm3.nsg13_lv_nmos[vdss] @n.xvco.xring.xcore.xc2.xm3.nsg13_lv_nmos[vdss]
+ @n.xvco.xring.xcore.xc3.xm3.nsg13_lv_nmos[vdss] @n.xvco.xring.xcore.xc4.xm3.nsg13_lv_nmos[vdss]
op
let h1 = v(xvco.xring.xcore.xc1.tail) - @n.xvco.xring.xcore.xc1.xm3.nsg13_lv_nmos[vdss]
let h2 = v(xvco.xring.xcore.xc2.tail) - @n.xvco.xring.xcore.xc2.xm3.nsg13_lv_nmos[vdss]
let h3 = v(xvco.xring.xcore.xc3.tail) - @n.xvco.xring.xcore.xc3.xm3.nsg13_lv_nmos[vdss]
let h4 = v(xvco.xring.xcore.xc4.tail) - @n.xvco.xring.xcore.xc4.xm3.nsg13_lv_nmos[vdss]
echo "held_tail1_margin_v = $&h1"
echo "held_tail2_margin_v = $&h2"
echo "held_tail3_margin_v = $&h3"
echo "held_tail4_margin_v = $&h4"
tran 2p 30n
let m1 = v(xvco.xring.xcore.xc1.tail) - @n.xvco.xring.xcore.xc1.xm3.nsg13_lv_nmos[vdss]
let m2 = v(xvco.xring.xcore.xc2.tail) - @n.xvco.xring.xcore.xc2.xm3.nsg13_lv_nmos[vdss]
let m3 = v(xvco.xring.xcore.xc3.tail) - @n.xvco.xring.xcore.xc3.xm3.nsg13_lv_nmos[vdss]
let m4 = v(xvco.xring.xcore.xc4.tail) - @n.xvco.xring.xcore.xc4.xm3.nsg13_lv_nmos[vdss]
meas tran running_tail1_margin_min_v min m1 from=22n to=30n
meas tran running_tail2_margin_min_v min m2 from=22n to=30n
meas tran running_tail3_margin_min_v min m3 from=22n to=30n
meas tran running_tail4_margin_min_v min m4 from=22n to=30n
.endc
.end
