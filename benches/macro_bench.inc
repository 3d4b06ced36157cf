* macro_bench.inc -- the bench around the whole Jinvo macro, shared by the decks that run it whole.
* Parameters: code (band code), vsg (tuning drive), vdd (corner). The deck adds its own en.
* Every phase carries the 50 fF load, and div8 one kit inverter (the band search's input).
.include cells/vco.spice
.include benches/supplies.inc
.include benches/code_bits.inc
xvco vdd 0 iref vctl en b0 b1 b2 b3 b4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div8 vco
.include benches/phase_loads.inc
xld dl div8 vdd 0 sg13g2_inv_1
