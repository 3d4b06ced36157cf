* core_bench.inc -- the macro's oscillator as the frequency benches run it (band, model, kvco): bias, the
* ring with its banks, the four buffers, and on every phase the 50 fF load and one kit inverter's input.
* On ph0 that inverter stands for the prescaler's clock pin, which the macro's phase dummies already
* match on the other seven phases (cells/vco.spice); the prescaler itself is left out, since it only
* divides ph0 and, behind the buffer, loads no ring node. The whole macro (benches/macro_bench.inc) and
* this bench gave the same frequency to six digits at codes 0, 16 and 31 (typical, extracted core) and
* this one runs in 0.6 of the time (docs/failures.md F18; runs of an earlier cut's netlists, not repeated
* with the sixth cut's averaging rings, which both benches carry alike).
* The buffers with their averaging rings (cells/phases.spice) and the seven phase dummies are the
* macro's own subcircuits (cells/vco.spice); ph0 adds the clock-pin stand-in.
* The buffers' output inverters and the phase loads stay (design review RV-30): without the output
* inverters and their loads f moved by +167 to +822 ppm at codes 31 to 0, and without the loads alone by
* -29 to +25 ppm (typical, extracted core; docs/failures.md F31, tests/cases/buffers_freq.inc).
* Parameters: code (band code), vsg (tuning drive), vdd (corner). The deck adds en.
.include benches/supplies.inc
.include benches/code_bits.inc
.include cells/vco.spice
.subckt vco_core vdd vss iref vctl en b0 b1 b2 b3 b4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
xbias vdd vss iref biasn bias
xring vdd vss vctl biasn en b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 p4 n4 ring
xph vdd vss en biasn p1 n1 p2 n2 p3 n3 p4 n4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phases
* The prescaler's clock pin on ph0 (a kit inverter's input) and the seven phase dummies.
xdm0 dm0 ph0 vdd vss sg13g2_inv_1
xdm vdd vss ph1 ph2 ph3 ph4 ph5 ph6 ph7 phase_dummies
.ends vco_core
xvco vdd 0 iref vctl en b0 b1 b2 b3 b4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vco_core
.include benches/phase_loads.inc
