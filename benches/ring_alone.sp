ring_alone -- the drawn ring alone, with the schematic bias and its buffers as load (signoff/ring.toml)
* The core as drawn and extracted (signoff supplies ring), its bias (cells/bias.spice) and the four
* buffers on its eight nodes (cells/d2s.spice), each phase loaded as in the macro (50 fF and a kit
* inverter); no prescaler. From the DC point with no initial condition, en rising at 2 ns through two kit
* inverters; the run lasts en + 20 ns + 16 periods of a deliberately low frequency bound, as in tb_vco.
* benches/ring_alone_post.py prints swing_min_mv (the least differential peak-to-peak of the four ring
* outputs over their last 10 settled cycles), start_ns and f_ghz.
.param code=16 vsg=0.8
.param fslow={1.0e9/(1 + 0.035*code)}
.param tstop={2.1e-9 + 20e-9 + 16/fslow}
.csparam tstop={tstop}
.option method=gear reltol=1e-4
.include cells/bias.spice
.include cells/d2s.spice
.include benches/supplies.inc
.include benches/code_bits.inc
ven enx 0 pwl 0 0 2n 0 2.1n {vdd}
xen1 enb enx vdd 0 sg13g2_inv_1
xen2 en enb vdd 0 sg13g2_inv_1
xbias vdd 0 iref biasn bias
xring vdd 0 vctl biasn en b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 p4 n4 ring
xd1 vdd 0 p1 n1 biasn ph0 ph4 d2s
xd2 vdd 0 p2 n2 biasn ph1 ph5 d2s
xd3 vdd 0 p3 n3 biasn ph2 ph6 d2s
xd4 vdd 0 p4 n4 biasn ph3 ph7 d2s
.include benches/phase_loads.inc
xdm0 dm0 ph0 vdd 0 sg13g2_inv_1
xdm1 dm1 ph1 vdd 0 sg13g2_inv_1
xdm2 dm2 ph2 vdd 0 sg13g2_inv_1
xdm3 dm3 ph3 vdd 0 sg13g2_inv_1
xdm4 dm4 ph4 vdd 0 sg13g2_inv_1
xdm5 dm5 ph5 vdd 0 sg13g2_inv_1
xdm6 dm6 ph6 vdd 0 sg13g2_inv_1
xdm7 dm7 ph7 vdd 0 sg13g2_inv_1
.control
set wr_singlescale
set wr_vecnames
save v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4) v(en)
tran 2p $&tstop
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
let d4 = v(p4) - v(n4)
wrdata ring_alone.dat d1 d2 d3 d4 v(en)
.endc
.end
