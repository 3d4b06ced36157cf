* ring -- the Jinvo core: four delay cells in a differential ring, a cap_bank on each of the eight
* outputs, the enable hold-down, and vctl decoupled to vdd. Drawn by layout/ring.py (make layout).
*
* Stage k reads stage k-1; stage 4 is crossed back into stage 1 (p4 -> inn of c1, n4 -> inp of c1), the
* inversion that a differential ring of an even number of stages needs. Each stage gives 45 degrees at
* the oscillation frequency, so p1..p4 and n1..n4 are eight phases 45 degrees apart.
* Enable: while en is low an NMOS holds n1 low, so c2..c4 steer fully and the ring starts from a known
* state when en rises. Each of the other seven outputs carries an identical NMOS held off, so all eight
* nodes see the same capacitance.
*
* ring_core is the ring with the first cell's inputs (ip, in) brought out, so that the small-signal
* bench can insert its source between c4 and c1 with every cell loaded exactly as in the ring; ring
* closes it.
*
* Ports of ring: vdd vss vctl biasn en b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 p4 n4
.include delay_cell.spice
.include cap_bank.spice
.subckt ring vdd vss vctl biasn en b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 p4 n4
* c4 crossed back into c1: p4 drives c1's inn, n4 its inp.
xcore vdd vss vctl biasn enb b0 b1 b2 b3 b4 n4 p4 p1 n1 p2 n2 p3 n3 p4 n4 ring_core
* Enable inverter, enb = not en: a 2:1 inverter at minimum length; it drives one small gate.
xie enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xiep enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
* vctl decoupled to vdd: VDD ripple moves vctl with it, so vsg holds; 1 pF against the bench's 1 kOhm
* source and the eight PMOS gates (about 0.2 pF).
xcv vdd vctl cap_cmim w=26u l=26u
.ends ring

.subckt ring_core vdd vss vctl biasn enb b0 b1 b2 b3 b4 ip in p1 n1 p2 n2 p3 n3 p4 n4
xc1 vdd vss ip in p1 n1 vctl biasn delay_cell
xc2 vdd vss p1 n1 p2 n2 vctl biasn delay_cell
xc3 vdd vss p2 n2 p3 n3 vctl biasn delay_cell
xc4 vdd vss p3 n3 p4 n4 vctl biasn delay_cell
xb1p p1 vss b0 b1 b2 b3 b4 cap_bank
xb1n n1 vss b0 b1 b2 b3 b4 cap_bank
xb2p p2 vss b0 b1 b2 b3 b4 cap_bank
xb2n n2 vss b0 b1 b2 b3 b4 cap_bank
xb3p p3 vss b0 b1 b2 b3 b4 cap_bank
xb3n n3 vss b0 b1 b2 b3 b4 cap_bank
xb4p p4 vss b0 b1 b2 b3 b4 cap_bank
xb4n n4 vss b0 b1 b2 b3 b4 cap_bank
* Enable hold-down on n1, gate enb: a switch (4 um at 0.13 um, 8 fingers) in series with a kit rppd
* (2 x 3 um, about 0.4 kOhm), so that n1 is held at a fraction of VDD set by the ratio of two rppd (the
* hold's and the load's): about 0.46 V at typical, 0.46 to 0.51 V over the corners (benches/rail_currents.sp).
* Low enough that c2..c4 steer fully (p2 - n2 at least 0.16 V, p4 - n4 0.48 V, at slow_cold), and high
* enough that c1's own pair never conducts backwards from its tail into n1 (it did at fast with a plain
* 4 um switch, which pulled n1 to 0.27 V: docs/failures.md F32). It sinks 0.9 mA at fast (a plain switch 1.4 to 1.6).
xrh1n n1 hx1n vss rppd w=2u l=3u
xh1n hx1n enb vss vss sg13_lv_nmos w=4u l=0.13u ng=8
* Identical holds, always off, on the other seven outputs: equal node capacitance.
xrh1p p1 hx1p vss rppd w=2u l=3u
xh1p hx1p vss vss vss sg13_lv_nmos w=4u l=0.13u ng=8
xrh2p p2 hx2p vss rppd w=2u l=3u
xh2p hx2p vss vss vss sg13_lv_nmos w=4u l=0.13u ng=8
xrh2n n2 hx2n vss rppd w=2u l=3u
xh2n hx2n vss vss vss sg13_lv_nmos w=4u l=0.13u ng=8
xrh3p p3 hx3p vss rppd w=2u l=3u
xh3p hx3p vss vss vss sg13_lv_nmos w=4u l=0.13u ng=8
xrh3n n3 hx3n vss rppd w=2u l=3u
xh3n hx3n vss vss vss sg13_lv_nmos w=4u l=0.13u ng=8
xrh4p p4 hx4p vss rppd w=2u l=3u
xh4p hx4p vss vss vss sg13_lv_nmos w=4u l=0.13u ng=8
xrh4n n4 hx4n vss rppd w=2u l=3u
xh4n hx4n vss vss vss sg13_lv_nmos w=4u l=0.13u ng=8
* No estimated wire loads: the core is drawn (layout/ring.py) and its wiring comes from the extraction.
.ends ring_core
