* tb_vco.ctl -- the analyses and records of a whole-macro run (tb_vco and its test cases): the DC
* point, a transient to tstop from that point, and tb_vco.dat for benches/tb_vco_post.py.
.control
set wr_singlescale
set wr_vecnames
save v(xvco.biasn) v(xvco.p1) v(xvco.n1) v(xvco.p2) v(xvco.n2) v(xvco.p3) v(xvco.n3) v(xvco.p4) v(xvco.n4)
+ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(div8) v(en) i(vdd)
+ v(xvco.xring.xcore.xc1.tail) v(xvco.xring.xcore.xc2.tail) v(xvco.xring.xcore.xc3.tail) v(xvco.xring.xcore.xc4.tail)
+ @n.xvco.xring.xcore.xc1.xm3.nsg13_lv_nmos[vdss] @n.xvco.xring.xcore.xc2.xm3.nsg13_lv_nmos[vdss]
+ @n.xvco.xring.xcore.xc3.xm3.nsg13_lv_nmos[vdss] @n.xvco.xring.xcore.xc4.xm3.nsg13_lv_nmos[vdss]
op
* DC point (en low, n1 held down): ring common mode and each tail's Vds - Vdsat. The post script adds
* the same margins while the ring runs (their least value over the last 10 periods).
let ring_cm = (v(xvco.p1)+v(xvco.n1)+v(xvco.p2)+v(xvco.n2)+v(xvco.p3)+v(xvco.n3)+v(xvco.p4)+v(xvco.n4))/8
let tail1_margin = v(xvco.xring.xcore.xc1.tail) - @n.xvco.xring.xcore.xc1.xm3.nsg13_lv_nmos[vdss]
let tail2_margin = v(xvco.xring.xcore.xc2.tail) - @n.xvco.xring.xcore.xc2.xm3.nsg13_lv_nmos[vdss]
let tail3_margin = v(xvco.xring.xcore.xc3.tail) - @n.xvco.xring.xcore.xc3.xm3.nsg13_lv_nmos[vdss]
let tail4_margin = v(xvco.xring.xcore.xc4.tail) - @n.xvco.xring.xcore.xc4.xm3.nsg13_lv_nmos[vdss]
let biasn = v(xvco.biasn)
echo "dc_biasn_v = $&biasn"
echo "dc_held_ring_cm_v = $&ring_cm"
echo "dc_held_tail1_vds_minus_vdsat_v = $&tail1_margin"
echo "dc_held_tail2_vds_minus_vdsat_v = $&tail2_margin"
echo "dc_held_tail3_vds_minus_vdsat_v = $&tail3_margin"
echo "dc_held_tail4_vds_minus_vdsat_v = $&tail4_margin"
tran 2p $&tstop
let d1 = v(xvco.p1) - v(xvco.n1)
let d2 = v(xvco.p2) - v(xvco.n2)
let d3 = v(xvco.p3) - v(xvco.n3)
let d4 = v(xvco.p4) - v(xvco.n4)
let idd = -i(vdd)
let cm = (v(xvco.p1)+v(xvco.n1)+v(xvco.p2)+v(xvco.n2)+v(xvco.p3)+v(xvco.n3)+v(xvco.p4)+v(xvco.n4))/8
let m1 = v(xvco.xring.xcore.xc1.tail) - @n.xvco.xring.xcore.xc1.xm3.nsg13_lv_nmos[vdss]
let m2 = v(xvco.xring.xcore.xc2.tail) - @n.xvco.xring.xcore.xc2.xm3.nsg13_lv_nmos[vdss]
let m3 = v(xvco.xring.xcore.xc3.tail) - @n.xvco.xring.xcore.xc3.xm3.nsg13_lv_nmos[vdss]
let m4 = v(xvco.xring.xcore.xc4.tail) - @n.xvco.xring.xcore.xc4.xm3.nsg13_lv_nmos[vdss]
wrdata tb_vco.dat d1 d2 d3 d4 v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(div8) v(en) idd cm m1 m2 m3 m4
.endc
