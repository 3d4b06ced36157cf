* phases_block.inc -- the eight-path bench's circuit (benches/phases.py writes the deck around it): the
* phases block (cells/phases.spice: four d2s buffers and their two averaging rings) fed the ring's eight
* nodes, loaded as in the macro, on the bias block.
* The deck gives the rest: .param vdd, the eight sources src_p1 ... src_n4 (a recorded ring period
* replayed, or synthetic sines) and the phases instance xph (supply vddp, with the ring settings of the
* comparison where one is run).
*
* Each ring node reaches its buffer through a kit rppd of about 600 Ohm (w 1 um, l 2 um): the ring's
* output resistance at vsg 0.8 V (its load, an rppd in parallel with the triode PMOS, 0.5 to 0.6 kOhm,
* architecture, "How the ring works"), as the d2s block bench feeds one buffer. The recorded voltage
* already holds the buffer's own load on the ring, so this resistor adds a delay that is common to all
* eight paths (about 7 ps into some 12 fF) and turns an input's capacitance mismatch into time as the
* ring would.
xsp1 src_p1 p1 0 rppd w=1u l=2u
xsn1 src_n1 n1 0 rppd w=1u l=2u
xsp2 src_p2 p2 0 rppd w=1u l=2u
xsn2 src_n2 n2 0 rppd w=1u l=2u
xsp3 src_p3 p3 0 rppd w=1u l=2u
xsn3 src_n3 n3 0 rppd w=1u l=2u
xsp4 src_p4 p4 0 rppd w=1u l=2u
xsn4 src_n4 n4 0 rppd w=1u l=2u

* Supply; the phases block draws through vidd, so idd counts it alone.
vdd vdd 0 {vdd}
vidd vdd vddp 0
* en: low until 1.5 ns, then a 100 ps edge through two kit inverters, as the macro's benches drive it.
ven enx 0 pwl 0 0 1.5n 0 1.6n {vdd}
xen1 enb enx vdd 0 sg13g2_inv_1
xen2 en enb vdd 0 sg13g2_inv_1
* biasn from the bias block on the user's 50 uA, as in the macro (its draw is not in idd).
iref vdd iref 50u
xbias vdd 0 iref biasn bias

* Loads as in the macro (cells/vco.spice's vco_outputs): the user's 50 fF on every phase
* (benches/phase_loads.inc), a kit inverter's input on ph1 ... ph7 (the phase dummies) and on ph0 as
* the prescaler's clock pin, as benches/core_bench.inc stands it in: the prescaler's three flip-flops
* would double the bench's devices and load no node but ph0's, where their clock pin is the same small gate.
.include benches/phase_loads.inc
xdm0 dm0 ph0 vdd 0 sg13g2_inv_1
xdm vdd 0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phase_dummies
