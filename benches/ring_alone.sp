ring_alone -- the drawn ring alone, with the schematic bias and its buffers as load (signoff/ring.toml)
* The core as drawn and extracted (signoff supplies ring), its bias (cells/bias.spice) and, on its
* eight nodes, all that the macro hangs there (benches/ring_loads.inc: the four buffers of
* cells/d2s.spice, the prescaler on ph0, the phase dummies and the 50 fF loads). From the DC point with
* no initial condition, en rising at 2 ns through two kit inverters; the run lasts en + 20 ns + 16
* periods of a deliberately low frequency bound, as in tb_vco.
* benches/ring_alone_post.py prints swing_min_mv (the least differential peak-to-peak of the four ring
* outputs over their last 10 settled cycles), start_ns and f_ghz.
.param code=16 vsg=0.8
.param fslow={1.0e9/(1 + 0.035*code)}
.param tstop={2.1e-9 + 20e-9 + 16/fslow}
.csparam tstop={tstop}
.option method=gear reltol=1e-4
* ring.toml lists the ring alone: the deck brings the schematic bias and buffers itself.
.include cells/bias.spice
.include cells/d2s.spice
.include benches/ring_loads.inc
ven enx 0 pwl 0 0 2n 0 2.1n {vdd}
xen1 enb enx vdd 0 sg13g2_inv_1
xen2 en enb vdd 0 sg13g2_inv_1
.control
set wr_singlescale
set wr_vecnames
save v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4) v(en)
* Largest step 5 ps, as the frequency benches' (benches/kicked.py): against 2 ps it moves the swing by
* +0.008% (646.89 against 646.84 mV, slow_cold, code 0, 2026-12-27) in 50 s of run against 111.
tran 2p $&tstop 0 5p
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
let d4 = v(p4) - v(n4)
wrdata ring_alone.dat d1 d2 d3 d4 v(en)
.endc
.end
