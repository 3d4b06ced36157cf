* buffers_freq.inc -- a candidate, not taken: the four buffers as the frequency benches (band, model, kvco)
* would have run them, each d2s path's pair with its mirror load, tail, first inverter and enable clamp, and
* both averaging rings, without each path's output inverter and what it drives (the 2 fF output wire, the
* user's 50 fF and the kit inverter's input on every phase). Design review RV-30 allowed the trim where it
* gives the same f to six digits at codes 0, 16 and 31; it does not (docs/failures.md F31): on the extracted
* core at typical it moved f by +167 ppm (code 31) to +822 ppm (code 0), every code and both tuning runs
* differing in the fourth to fifth digit, for 23% of the band bench's time. The path was not measured;
* the likely one: the output inverters' gates load each first-inverter output (about 1.1 um2 of gate),
* which sits on the second averaging ring, and that reaches the ring nodes back through the first
* inverter's and the pair's gate-drain capacitance.
* Kept as the record of the runs in F31. The bench that ran was benches/core_bench.inc with this file
* included after cells/phases.spice (for avg_link), its vco_core without ports ph0 ... ph7, its phases
* instance written
*   xph vdd vss en biasn p1 n1 p2 n2 p3 n3 p4 n4 phases_freq
* and no clock-pin stand-in, phase dummies or benches/phase_loads.inc.
*
* Device for device cells/d2s.spice of the seventh cut (1.6 um clamps) less xm8a/xm9a/xm8b/xm9b and
* xwo1/xwo2; cells/d2s.spice gives each size's reason.
* Ports: vdd vss en biasn inp inn ya1 ya2 yb1 yb2 (d2s's without out and outb)
.subckt d2s_freq vdd vss en biasn inp inn ya1 ya2 yb1 yb2
* ---- path A (cells/d2s.spice for each size's reason) ----
* pair
xm1a da inp sa vss sg13_lv_nmos w=3.1u l=0.14u ng=4
xm2a ya1 inn sa vss sg13_lv_nmos w=3.1u l=0.14u ng=4
* mirror
xm3a da da vdd vdd sg13_lv_pmos w=2.94u l=0.24u ng=2
xm4a ya1 da vdd vdd sg13_lv_pmos w=3.48u l=0.24u ng=2
* tail
xm5a sa biasn vss vss sg13_lv_nmos w=14.2u l=1.6u ng=4
* first inverter: ya2 drives the second averaging ring and, in the product, the output inverter
xm6a ya2 ya1 vss vss sg13_lv_nmos w=1.7u l=0.35u ng=2
xm7a ya2 ya1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
* enable clamp
xm10a ya1 en vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2

* ---- path B (path A with inputs swapped) ----
xm1b db inn sb vss sg13_lv_nmos w=3.1u l=0.14u ng=4
xm2b yb1 inp sb vss sg13_lv_nmos w=3.1u l=0.14u ng=4
xm3b db db vdd vdd sg13_lv_pmos w=2.94u l=0.24u ng=2
xm4b yb1 db vdd vdd sg13_lv_pmos w=3.48u l=0.24u ng=2
xm5b sb biasn vss vss sg13_lv_nmos w=14.2u l=1.6u ng=4
xm6b yb2 yb1 vss vss sg13_lv_nmos w=1.7u l=0.35u ng=2
xm7b yb2 yb1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
xm10b yb1 en vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2

* ---- the product's estimated wire loads on the nets kept (cells/d2s.spice) ----
xwi1 inp vss cparasitic c=3f
xwi2 inn vss cparasitic c=3f
xwa1 da vss cparasitic c=1f
xwa2 ya1 vss cparasitic c=1f
xwa3 sa vss cparasitic c=1f
xwa4 ya2 vss cparasitic c=1f
xwb1 db vss cparasitic c=1f
xwb2 yb1 vss cparasitic c=1f
xwb3 sb vss cparasitic c=1f
xwb4 yb2 vss cparasitic c=1f
.ends d2s_freq

* phases_freq -- cells/phases.spice's block on d2s_freq: the same four buffers on the same ring nodes and
* the same two averaging rings (avg_link, from cells/phases.spice), with no phase outputs. The rings'
* lengths default to the product's (l1, l2 as in cells/phases.spice).
* Ports: vdd vss en biasn p1 n1 p2 n2 p3 n3 p4 n4
.subckt phases_freq vdd vss en biasn p1 n1 p2 n2 p3 n3 p4 n4 l1=20u l2=20u
xd1 vdd vss en biasn p1 n1 s1_0 s2_0 s1_4 s2_4 d2s_freq
xd2 vdd vss en biasn p2 n2 s1_1 s2_1 s1_5 s2_5 d2s_freq
xd3 vdd vss en biasn p3 n3 s1_2 s2_2 s1_6 s2_6 d2s_freq
xd4 vdd vss en biasn p4 n4 s1_3 s2_3 s1_7 s2_7 d2s_freq
* first-stage ring
xa0 s1_0 s1_1 vss avg_link l={l1}
xa1 s1_1 s1_2 vss avg_link l={l1}
xa2 s1_2 s1_3 vss avg_link l={l1}
xa3 s1_3 s1_4 vss avg_link l={l1}
xa4 s1_4 s1_5 vss avg_link l={l1}
xa5 s1_5 s1_6 vss avg_link l={l1}
xa6 s1_6 s1_7 vss avg_link l={l1}
xa7 s1_7 s1_0 vss avg_link l={l1}
* first-inverter ring
xb0 s2_0 s2_1 vss avg_link l={l2}
xb1 s2_1 s2_2 vss avg_link l={l2}
xb2 s2_2 s2_3 vss avg_link l={l2}
xb3 s2_3 s2_4 vss avg_link l={l2}
xb4 s2_4 s2_5 vss avg_link l={l2}
xb5 s2_5 s2_6 vss avg_link l={l2}
xb6 s2_6 s2_7 vss avg_link l={l2}
xb7 s2_7 s2_0 vss avg_link l={l2}
.ends phases_freq
