* vco -- the Jinvo macro's analog top: bias, the ring core with its banks, four differential-to-CMOS
* buffers giving eight phases, and the prescaler that feeds the band search (schematic; the ring inside it is drawn).
*
* Buffer k reads cell k's outputs and drives ph(k-1) and ph(k+3), so ph0 ... ph7 are 45 degrees apart in
* order. Every phase carries one small gate besides the user's load: the prescaler's clock pin on ph0,
* a kit inverter's input (a dummy) on each of the others, so the eight phases see the same load.
* The decks .include this file; signoff lists ring, bias and d2s, and supplies them (schematic or
* extracted). The prescaler is made of kit flip-flops and is included here.
*
* Ports: vdd vss iref vctl en b0 b1 b2 b3 b4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div8
.include prescaler.spice
.include phases.spice
.subckt vco vdd vss iref vctl en b0 b1 b2 b3 b4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div8
xbias vdd vss iref biasn bias
xring vdd vss vctl biasn en b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 p4 n4 ring
xout vdd vss biasn en p1 n1 p2 n2 p3 n3 p4 n4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div8 vco_outputs
.ends vco

* vco_outputs: what hangs on the ring's eight nodes -- the phases block (the four buffers and their
* averaging rings, cells/phases.spice), the prescaler on ph0 and the phase dummies. A subcircuit of its
* own so that the small-signal bench loads the ring exactly as here.
.subckt vco_outputs vdd vss biasn en p1 n1 p2 n2 p3 n3 p4 n4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div8
xph vdd vss en biasn p1 n1 p2 n2 p3 n3 p4 n4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phases
xpre vdd vss en ph0 div8 prescaler
xdm vdd vss ph1 ph2 ph3 ph4 ph5 ph6 ph7 phase_dummies
.ends vco_outputs

* phase_dummies: the same small gate as the prescaler's clock pin (a kit inverter's input) on each of
* ph1 ... ph7, so the eight phases see the same load; shared by the benches that load the phases as here.
.subckt phase_dummies vdd vss ph1 ph2 ph3 ph4 ph5 ph6 ph7
xdm1 dm1 ph1 vdd vss sg13g2_inv_1
xdm2 dm2 ph2 vdd vss sg13g2_inv_1
xdm3 dm3 ph3 vdd vss sg13g2_inv_1
xdm4 dm4 ph4 vdd vss sg13g2_inv_1
xdm5 dm5 ph5 vdd vss sg13g2_inv_1
xdm6 dm6 ph6 vdd vss sg13g2_inv_1
xdm7 dm7 ph7 vdd vss sg13g2_inv_1
.ends phase_dummies
