* ring_loads.inc -- the core with its bias and everything the macro hangs on its eight nodes, as separate
* instances (benches ac_cell and ring_alone): the four buffers, the prescaler on ph0 and the phase dummies
* (cells/vco.spice's vco_outputs), the 50 fF on every phase and one kit inverter on div8. The deck adds en.
* Parameters: code (band code), vsg (tuning drive), vdd (corner).
.include benches/supplies.inc
.include benches/code_bits.inc
.include cells/vco.spice
xbias vdd 0 iref biasn bias
xring vdd 0 vctl biasn en b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 p4 n4 ring
xout vdd 0 biasn en p1 n1 p2 n2 p3 n3 p4 n4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div8 vco_outputs
.include benches/phase_loads.inc
xld dl div8 vdd 0 sg13g2_inv_1
