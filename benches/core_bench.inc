* core_bench.inc -- the macro's oscillator as the frequency benches run it (band, model, kvco): bias, the
* ring with its banks, the four buffers, and on every phase the 50 fF load and one kit inverter's input.
* On ph0 that inverter stands for the prescaler's clock pin, which the macro's phase dummies already
* match on the other seven phases (cells/vco.spice); the prescaler itself is left out, since it only
* divides ph0 and, behind the buffer, loads no ring node. The whole macro (benches/macro_bench.inc) and
* this bench gave the same frequency to six digits at codes 0, 16 and 31 (typical, extracted core) and
* this one runs in 0.6 of the time (docs/failures.md F18).
* The buffer and dummy lines below repeat cells/vco.spice's vco_outputs. Moving them into a subcircuit
* that both share changed the order of the mismatch draws: the phase row's worst sample read 9.19 degrees
* against 9.13 on the same seeds (tb_vco at typ, code 0, scratch run of 2026-12-25 22:28), so the macro's
* netlist is left as the figures on record were taken.
* Parameters: code (band code), vsg (tuning drive), vdd (corner). The deck adds en.
.include benches/supplies.inc
.include benches/code_bits.inc
.subckt vco_core vdd vss iref vctl en b0 b1 b2 b3 b4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
xbias vdd vss iref biasn bias
xring vdd vss vctl biasn en b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 p4 n4 ring
xd1 vdd vss en biasn p1 n1 ph0 ph4 d2s
xd2 vdd vss en biasn p2 n2 ph1 ph5 d2s
xd3 vdd vss en biasn p3 n3 ph2 ph6 d2s
xd4 vdd vss en biasn p4 n4 ph3 ph7 d2s
* The prescaler's clock pin on ph0 (a kit inverter's input) and the seven phase dummies.
xdm0 dm0 ph0 vdd vss sg13g2_inv_1
xdm1 dm1 ph1 vdd vss sg13g2_inv_1
xdm2 dm2 ph2 vdd vss sg13g2_inv_1
xdm3 dm3 ph3 vdd vss sg13g2_inv_1
xdm4 dm4 ph4 vdd vss sg13g2_inv_1
xdm5 dm5 ph5 vdd vss sg13g2_inv_1
xdm6 dm6 ph6 vdd vss sg13g2_inv_1
xdm7 dm7 ph7 vdd vss sg13g2_inv_1
.ends vco_core
xvco vdd 0 iref vctl en b0 b1 b2 b3 b4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco_core
.include benches/phase_loads.inc
