* tb_vco.ctl -- the analyses and records of a whole-macro run (tb_vco and its test cases): the DC
* point, a transient to tstop from that point, and tb_vco.dat for benches/tb_vco_post.py.
* Only nets are probed (design review RV-4): an extracted core renumbers its devices, so the tails'
* Vds - Vdsat is read by the schematic diagnostic benches/tail_margin.sp, not here.
.control
set wr_singlescale
set wr_vecnames
save v(xvco.biasn) v(xvco.p1) v(xvco.n1) v(xvco.p2) v(xvco.n2) v(xvco.p3) v(xvco.n3) v(xvco.p4) v(xvco.n4)
+ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(div8) v(en) i(vdd)
op
* DC point (en low, n1 held down): biasn and the ring's common mode.
let ring_cm = (v(xvco.p1)+v(xvco.n1)+v(xvco.p2)+v(xvco.n2)+v(xvco.p3)+v(xvco.n3)+v(xvco.p4)+v(xvco.n4))/8
let biasn = v(xvco.biasn)
echo "dc_biasn_v = $&biasn"
echo "dc_held_ring_cm_v = $&ring_cm"
tran 2p $&tstop 0 $&tmax
let d1 = v(xvco.p1) - v(xvco.n1)
let d2 = v(xvco.p2) - v(xvco.n2)
let d3 = v(xvco.p3) - v(xvco.n3)
let d4 = v(xvco.p4) - v(xvco.n4)
let idd = -i(vdd)
let cm = (v(xvco.p1)+v(xvco.n1)+v(xvco.p2)+v(xvco.n2)+v(xvco.p3)+v(xvco.n3)+v(xvco.p4)+v(xvco.n4))/8
let biasn = v(xvco.biasn)
* The eight ring nodes single-ended: the eight-path bench's input (tools/phases_inputs.py) is read from them.
wrdata tb_vco.dat d1 d2 d3 d4 v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(div8) v(en) idd cm biasn
+ v(xvco.p1) v(xvco.n1) v(xvco.p2) v(xvco.n2) v(xvco.p3) v(xvco.n3) v(xvco.p4) v(xvco.n4)
.endc
