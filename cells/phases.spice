* phases -- the eight phases: four d2s buffers and two closed rings of kit resistors that average their
* inner nodes (sixth cut; schematic). A parent of d2s: the decks .include it through cells/vco.spice,
* signoff lists d2s, never this block.
*
* Ports: vdd vss en biasn p1 n1 p2 n2 p3 n3 p4 n4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
*   p1 n1 ... p4 n4   the ring's eight nodes; buffer k reads cell k's pair
*   ph0 ... ph7       the eight phases, 45 degrees apart in order: buffer k's path A drives ph(k-1), its
*                     path B ph(k+3)
* Parameters (the rings' resistor lengths, rppd 0.5 um wide): l1 for the first-stage ring, l2 for the
*   first-inverter ring; the defaults are the product's values (below), the eight-path bench sets others
*   for the comparison of ring settings (README, "The phases: averaging rings").
*
* Why the rings (architecture, "Phase accuracy"; design review RV-21, RV-22): a spacing error is the
* difference of two paths' delays, and the buffers' own mismatch is most of it (pairs about half, the
* later stages the rest). The eight paths carry the same waveform 45 degrees apart, so a resistor from
* each inner node to its neighbours' pulls it toward their mean: errors that alternate from phase to
* phase shrink, while the wanted 45-degree pattern, which each node shares with its neighbours' mean
* but for cos(45 deg), keeps most of its amplitude (the analysis of resistor-based phase-error averaging
* for multiphase generation, IEICE Transactions on Electronics E93-C(12), 2010). Each ring joins its
* eight nodes in phase order, ph0's node to ph1's ... ph7's and back to ph0's: a closed ring, so no
* node is an end. Not at the outputs: with 30 to 50 ps edges into 50 fF the drivers would fight on
* every edge (RV-17).
*
* Ring nets: s1_k is the first-stage output (d2s's ya1 or yb1) of the path that drives phase k, s2_k
* its first-inverter output (ya2 or yb2).
.subckt phases vdd vss en biasn p1 n1 p2 n2 p3 n3 p4 n4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 l1=20u l2=20u
xd1 vdd vss en biasn p1 n1 ph0 ph4 s1_0 s2_0 s1_4 s2_4 d2s
xd2 vdd vss en biasn p2 n2 ph1 ph5 s1_1 s2_1 s1_5 s2_5 d2s
xd3 vdd vss en biasn p3 n3 ph2 ph6 s1_2 s2_2 s1_6 s2_6 d2s
xd4 vdd vss en biasn p4 n4 ph3 ph7 s1_3 s2_3 s1_7 s2_7 d2s

* The rings' resistors (make phases_compare: 24 fixed-seed samples at typical, slow_cold and fast_hot, each
* at code 0, the calibrated code and code 31, README "The phases: averaging rings"): rppd, whose +-10%
* over its corners and 170 ppm/K (+-1% over -20 to 85 C) move only the averaging's strength, not the
* nodes' levels (the links carry no DC but what the mismatch puts between neighbours: every node of a
* ring sits at the same level); its parasitic to the substrate, about 1 fF at each end of a 20 um link
* (the kit model's area and perimeter terms), is in the model. 20 um (about 10.4 kOhm at typical) on
* both rings: against each first-stage output's own impedance (about 7 kOhm of its roughly 18 fF at
* 1.24 GHz, beside the mirror's tens of kOhm) it pulls each node well toward its neighbours; against a
* first-inverter output (an inverter's 1 to 2 kOhm in its transition) it is a lighter touch. Above the
* band it costs swing (docs/failures.md F29). The spacing's sigma against no rings: 1.62 against 2.15
* degrees at typical, code 0, and 2.27 against 3.38 at fast_hot, code 0 (the same seeds, which draw the
* same buffer devices). Stronger settings average more at typical (10/10 um: 1.49, 1.35 and 1.32
* degrees at codes 0, 8 and 31 against 1.62, 1.48 and 1.48) but take the first-stage outputs' swing
* where it is smallest: at fast_hot, code 0, 10/10 um lost full swing (a phase's low level at 0.59 V in
* one sample), 10/20 um too (0.34 V), 5/10 um gave no output edge there and lost the high level at
* slow_cold (0.58 V); 20/20 um kept every phase within 10% of the rails in every sample at all nine
* points of the comparison (worst low level 0.107 V at fast_hot); over 100 samples at fast_hot, code 0,
* one reached 0.145 V against 0.132 (make phases).
* First-stage ring: the mirror outputs, slow near-sines at code 0.
xa0 s1_0 s1_1 vss avg_link l={l1}
xa1 s1_1 s1_2 vss avg_link l={l1}
xa2 s1_2 s1_3 vss avg_link l={l1}
xa3 s1_3 s1_4 vss avg_link l={l1}
xa4 s1_4 s1_5 vss avg_link l={l1}
xa5 s1_5 s1_6 vss avg_link l={l1}
xa6 s1_6 s1_7 vss avg_link l={l1}
xa7 s1_7 s1_0 vss avg_link l={l1}

* First-inverter ring: 60 to 80 ps edges at code 0.
xb0 s2_0 s2_1 vss avg_link l={l2}
xb1 s2_1 s2_2 vss avg_link l={l2}
xb2 s2_2 s2_3 vss avg_link l={l2}
xb3 s2_3 s2_4 vss avg_link l={l2}
xb4 s2_4 s2_5 vss avg_link l={l2}
xb5 s2_5 s2_6 vss avg_link l={l2}
xb6 s2_6 s2_7 vss avg_link l={l2}
xb7 s2_7 s2_0 vss avg_link l={l2}
.ends phases

* avg_link -- one link of an averaging ring: a kit rppd between two neighbours' nodes and its wire.
* Wire (design review RV-27): the four buffers are placed as a closed loop, a 2 x 2 block in which each
* ring's visits 1-2-3-4-1-2-3-4 step between adjacent buffers, so every link, the two wraps (ph3 to ph4
* and ph7 to ph0) included, spans one buffer pitch, about 20 um: the resistor and about 10 um of Metal2
* beside it (0.12 fF/um with its neighbours), 1.2 fF, half at each end (the 20 um resistor folded once
* within the pitch). Every one of the sixteen links carries
* this same load. The rppd's own capacitance to the substrate is in the kit's model.
* Width 0.5 um (the kit model's default): for a given value the rppd's area, and so its capacitance to
* the substrate, grows with the square of its width, so a narrow one keeps a 10 kOhm link within one
* buffer pitch (about 20 um) at about 1 fF an end.
.subckt avg_link a b vss l=10u
xr a b vss rppd w=0.5u l={l}
xwa a vss cparasitic c=0.6f
xwb b vss cparasitic c=0.6f
.ends avg_link
