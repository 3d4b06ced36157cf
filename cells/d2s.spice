* d2s -- differential-to-CMOS buffer for one ring node pair (ninth cut: the eighth cut with its first
* inverter's NMOS gate AC-coupled and self-biased; schematic)
*
* Ports: vdd vss en biasn inp inn out outb ya1 ya2 yb1 yb2
*   en        the macro's enable: while it is low a PMOS on each first-stage output holds that output
*             high and one on each coupled node (xa, xb) holds it near VDD, so both paths' outputs are
*             high and no inner node sits mid-rail (design review RV-15, RV-28)
*   inp, inn  one ring node pair: near-sine, 0.30 to 0.96 V differential peak-to-peak, common mode VDD -
*             0.12 V to VDD - 0.29 V, 0.45 to 1.82 GHz over the corners, the codes and the tuning range
*             (least swing and highest common mode at vsg 1.0 V with ss transistors, bcs passives, cold;
*             0.36 V without mismatch, 0.30 V in the least of 30 fixed-seed samples)
*   biasn     the ring's tail bias (bias block: diode NMOS W=9.6u L=0.5u, fed 150 uA by its 1:3 mirror)
*   out       rail to rail, high while inp > inn (path A)
*   outb      rail to rail, high while inn > inp (path B)
*   ya1, yb1  each path's first-stage output (the mirror's output node): cells/phases.spice joins the
*             eight of them in phase order by its first averaging ring
*   ya2, yb2  each path's first-inverter output: joined by the second averaging ring
* Two identical paths with the inputs swapped, so out and outb have the same delay and their rising edges
* sit 180 degrees apart. Each path: NMOS pair with a PMOS mirror load (tail on biasn), then two CMOS
* inverters, the first one's NMOS gate AC-coupled and self-biased (ninth cut, below). Each input sees
* one diode-side and one output-side pair gate, so inp and inn load the ring equally.
*
* What sets the sizes: the phase row reads rising edges only, and out rises when ya1 rises, the edge the
* mirror drives. A device's offset becomes time through the slope of the node it drives. At 1.35 GHz
* ya1 is not a switched node but a lagging near-sine (about 0.32 to 1.12 V typ), so every stage after
* the pair spends about 100 ps in its transition, and each device's threshold, mobility and length
* spread costs time in proportion. Per-device shares of the path delay sigma (one buffer, typ
* 1.35 GHz, kit sigma of threshold, mobility, width and length, linear sensitivities):
*   third cut 3.14 ps: pair 2.11 (diode side 1.77, output side 1.13), first-inverter NMOS 1.29,
*   output PMOS 1.19 (its length spread), mirror output 1.03, first-inverter PMOS 0.73, tail 0.69,
*   mirror diode 0.53, output NMOS 0.15.
* The pair's share is near the input-referred floor: a 5.9 mV threshold sigma over the 3.2 V/ns
* input slope is 1.86 ps, which the diode side shows in full. Its area is what about 11 fF an input
* allows (longer, narrower pairs of the same area, and a 1.4x larger pair, lose full swing at
* 1.5 GHz slow and 2.2 GHz typ even with the mirror ratio reset). The rest cannot
* be bought by size alone within the current: of about 40 variants tried (mirror length 0.24 -
* 0.4u, mirror 1.5 - 2x wider, first-inverter NMOS 1.6 - 2.4u and L 0.27 - 0.5u, first-inverter
* PMOS 0.18u, output PMOS 6u/0.25u, tail 1.16 - 1.28x, pair area split between the diode and
* output sides; most with the mirror ratio reset for swing), those that kept full swing gave
* 3.08 - 3.44 ps, the others up to 5 ps. Making it 2 ps needs steeper internal edges, i.e. more
* current or another topology, not resizing.
* The fourth cut keeps the third cut's sigma and recovers the full-swing margin that the estimated
* wire loads took: a stronger output inverter (the 50 fF + 2 fF load's edges), a stronger first-
* inverter NMOS (the critical ya2 fall), and the mirror ratio set anew for the largest least swing
* margin over six full-swing checks (0.6 V pk-pk input at typ 0.55 and 2.2 GHz, fast 2.0, slow 1.5,
* slow_cold and fast_hot 1.7 GHz; the datasheet gives the runs).
*
* Figures of the design runs behind these sizes (block bench, whole macro, mismatch samples): the
* datasheet (docs/datasheet.md, "Design runs behind the sizes"), with the runs that made them.
*
* The measured split of its spread (design review RV-10, RV-14): in the macro the ring's differential peak
* is 0.355 V and its crossing slope 2.8 V/ns (tb_vco, typical, code 0), so the pair's offset (about 8.3 mV
* sigma, design review RV-14's estimate) costs about 3.0 ps a path; on the block bench (make d2s, typical, 100 samples, the kit's mismatch
* models) the path delay's sigma is 3.22 ps once the bias block's draw, common to both paths there and to
* all eight phases in the macro, is taken out ((A - B)/sqrt(2)); the stages' shares' sigma, with the bias
* block's common draw still in them: pair and mirror 3.5 ps, first inverter 2.1, output inverter 1.6
* (shares overlap: a slow edge moves the next stage's crossing too). The pair is the largest part, the later stages the rest.
* A fifth cut that cancels the offset instead was sought and not found: five candidates on the same block
* bench (AC-coupled self-biased inverters; a resistively loaded pre-amp ahead of self-biased stages; the
* same pre-amp ahead of this cut; this cut with a duty-cycle loop) gave 2.99 to 3.26 ps by the same
* measure and each lost full swing at a slow corner or at 2.2 GHz (README, "The buffer: fifth-cut
* candidates"; docs/failures.md F23, F24, F27), so this cut stays.
* The sixth cut keeps the fourth cut's sizes and adds the ports and the clamp: the eight paths are joined
* by the averaging rings of cells/phases.spice (README, "The phases: averaging rings"), which took the
* phase row from 8.09 to 4.21 degrees over its ten fixed-seed samples (make phases_corners; the added
* devices change the draws, so the two are compared as samples, not draw by draw).
* The seventh cut re-sets the stages for the rings (docs/failures.md F29): with the sixth cut's sizes the
* six full-swing checks passed only at typical 0.55 GHz, because above the band the first-stage output
* swings 0.37 to 0.49 V pk-pk and sits off the first inverter's switching point (about 0.80 V against 0.70
* at fast and fast_hot, 0.51 against 0.56 at slow and slow_cold: F28). A sweep of about 35 sizings on the
* eight-path bench found every level knob (mirror ratio, either first-inverter device, the output PMOS at
* 0.18u) trading fast against slow about 1:1; three did not: more tail current, a faster mirror and an
* output PMOS at 0.13u. With those all six pass (least margin 0.016 V, slow 1.5 GHz, with the 1.6 um clamps below) and the spacing's
* sigma at fast_hot, code 0, falls from 2.27 to 1.90 degrees, at the cost of 0.16 degrees at typical
* (1.62 to 1.78) and about 150 uA (24 fixed-seed samples each; README, "The phases: averaging rings").
* The eighth cut widens the mirror (below) so that the stage keeps its gain with the ring's common mode
* near VDD at slow_cold: at vsg 1.0 V with bcs passives the ring gives 0.36 V about VDD - 0.125 V, and the
* seventh cut's phases stopped there (docs/failures.md F34). The six full-swing checks and the ring's own
* recorded nodes over the tuning range at every corner: README, "The phases: averaging rings".
* The ninth cut makes the first inverter's switching point independent of ya1's DC level, which follows
* VDD less the mirror diode's drop and lies under the inverter's threshold at the slow corners and above it
* at the fast ones. At slow_cold_bcs, vsg 1.0 V (ring 0.31 to 0.36 V about VDD - 0.125 V), ya1 swings only
* 0.24 to 0.78 V, and with the eighth cut the kit's mismatch moved it far enough that some samples lost
* their phases and div8 (docs/failures.md F35). The first inverter's NMOS gate (xa) now takes ya1 through
* a kit MIM capacitor, and a kit rhigh from ya2 sets its DC level: no DC flows in the resistor, so
* mean(xa) = mean(ya2) and the loop puts xa where the NMOS balances the PMOS with ya2 near half duty,
* whatever ya1's level and the NMOS's threshold (xa runs at 0.57 V at slow_cold_bcs to 0.63 V at
* fast_hot). The PMOS stays on ya1: at 1.08 V its drive is weak (|Vth| about 0.55 V), and ya1's low level
* (0.20 to 0.25 V) is what pulls ya2 up at 1.5 to 1.7 GHz; with both gates coupled about the inverter's
* own threshold, ya2 rose only to 0.85 to 0.93 V and three full-swing checks were lost whatever the sizes
* (F35). While en is low a PMOS holds xa near VDD, so no stage sits at its trip point (design review
* RV-15) and xa starts near its running level.
* What it gives (runs in README, "The phases: averaging rings"): on the eight-path bench at slow_cold_bcs,
* code 12, vsg 1.0 V, 20 fixed-seed samples all swing full, least margin 0.094 V, and at 0.85 times the
* ring's swing 0.082 V (eighth cut: 7 and 20 of 20 lost); the twelve full-swing checks pass, least margin
* 0.040 V (slow 1.5 GHz); in the macro the phase row's ten samples give 3.01 degrees (eighth cut 4.28) at
* 4.586 mA (4.574), typical, code 0. The held current is about 26 uA a path more (the rhigh with xa held
* high and ya2 low).
.subckt d2s vdd vss en biasn inp inn out outb ya1 ya2 yb1 yb2

* ---- path A: out high while inp > inn ----
* pair: 0.43 um2 a device (5.9 mV threshold sigma) is what 12 fF an input allows. Near-minimum length:
* its high threshold (reverse short-channel effect) keeps sa low, so the diode side stays out of triode
* and the pair switches sharply; 4 fingers gave less input capacitance than 2 at the same area.
xm1a da inp sa vss sg13_lv_nmos w=3.1u l=0.14u ng=4
xm2a ya1 inn sa vss sg13_lv_nmos w=3.1u l=0.14u ng=4
* mirror (eighth cut): L=0.24u, a fast mirror for the first-stage swing above the band. Its width sets the
* diode's source-gate drop, and with it the room left to the pair: at slow_cold (1.08 V) the tail's
* saturation (about 0.22 V), the pair's overdrive (about 0.19 V) and the diode's drop (0.76 V at the
* seventh cut's 2.94u) exceed the supply, so with the ring's common mode near VDD (0.955 V at vsg 1.0 V,
* ss with bcs passives) the diode-side pair ran in triode and the stage's gain at the crossing fell to
* about 4. Twice the width lowers the drop by 0.08 V (the diode-side drain at 0.40 V against 0.32). The
* output side is 0.97 of the diode side: a ratio under 1 pulls ya1's level down in proportion to the
* output node's impedance, which is highest at the fast corners, where ya1 sits above the first inverter's
* threshold, and least at slow_cold, where it sits below it; 1.0 lost fast at 1.82 GHz (code 0, vsg 1.0
* V), 0.94 left the crossing a 7 mV margin; at 0.97 fast_hot at code 0, vsg 1.0 V (1.68 GHz, outside the
* macro's use) still loses full swing (docs/failures.md F34). The spacing's spread is as with 2.94u
* (README, "The phases: averaging rings").
xm3a da da vdd vdd sg13_lv_pmos w=5.88u l=0.24u ng=2
xm4a ya1 da vdd vdd sg13_lv_pmos w=5.7u l=0.24u ng=2
* tail: 23 um2 of gate for a small current spread. 1.2 times the sixth cut's 11.8u: about 108 uA typ
* (102 slow, 124 slow_cold, 113 fast, 95 fast_hot, by width from the sixth cut's measured 90, 85, 103, 94,
* 79 with the first-cut bias: its length differs from the bias diode's, so the ratio moves with corner).
* The added current swings the first-stage output wider, mostly downward, which brought fast 2 GHz and
* fast_hot 1.7 GHz back (13.2u left both about 0.06 V short); the block draws about 150 uA more at
* typical, code 0 (2011 against 1861 uA, the eight-path bench's nominal run with the 0.8 um clamps;
* the macro: 4.502 against 4.363 mA, make phases_corners' nominal runs).
xm5a sa biasn vss vss sg13_lv_nmos w=14.2u l=1.6u ng=4
* first inverter: threshold near the middle of ya1's swing, where ya1 is steepest. The NMOS pulls ya2
* down on the critical edge: long, for a small and L-insensitive threshold spread; 1.54u (third cut
* 1.2u) for a faster ya2 fall, which brought the slow 1.5 GHz high level back (1.6u lost full swing
* at 2 GHz fast; 2.4u and 1.7u/0.5u, mirror not reset, lost it and gave 4 - 5 ps). The strong PMOS
* gives the fast ya2 rise that keeps full swing at 2 GHz fast (2.9u lost it at typ and fast; 3.9u left
* no margin in the macro at fast_hot); 5u lost it at 1.5 GHz slow, and 6.2u/0.18u (for its length
* spread, mirror not reset) lost it at 1.5 GHz slow and gave 5.3 ps. Seventh cut: NMOS 1.7u, a faster
* ya2 fall at slow (slow 1.5 GHz margin +0.05 V). Eighth cut: both devices 0.9 times the seventh cut's
* at the same ratio, for less gate on ya1 and less current through the inverter in its transition (the
* eight-path bench, typical, code 0: the block 20 uA less, 2026-12-27), with the wider mirror's margins kept.
* Ninth cut: the same devices, the NMOS's gate on the coupled node xa (below), the PMOS's on ya1.
xm6a ya2 xa vss vss sg13_lv_nmos w=1.53u l=0.35u ng=2
xm7a ya2 ya1 vdd vdd sg13_lv_pmos w=4.05u l=0.13u ng=2
* output inverter (the fourth cut's reasons; the seventh cut's PMOS below): drives 50 fF, the 2 fF wire
* and one gate. The PMOS makes the rising edge the phase
* row reads: L=0.18u halves its sensitivity to the length spread against 0.13u (6u/0.25u loaded ya2,
* lost full swing at 2 GHz fast and gave 3.4 ps). Both devices 1.2x the third cut's, for the edges
* the wire load slowed: the slow 1.5 GHz high level rose from 0.90 to 0.95 V on this alone.
* Seventh cut: PMOS 6.2u/0.13u, stronger with less gate on ya2 than 5.2u/0.18u; it was the one knob that
* moved slow without costing fast (slow 1.5 GHz: -0.32 V with 5.2u/0.18u, +0.03 V with 6.2u/0.13u).
* Its length spread lies after both rings, unaveraged: 6.2u/0.15u gave 1.70 against 1.78 degrees at
* typical but lost slow 1.5 GHz by 0.07 V; 7.5u/0.18u 1.67 degrees and lost four checks.
* Ninth cut: NMOS 2.3u (2.0u): with the first inverter's NMOS self-biased, 2.0u left out's low level at
* 0.17 V at slow_cold 1.7 GHz and 0.12 V at typical 2.2 GHz; 2.6u passes too but draws 9 uA more at
* typical, code 0, and leaves slow 1.5 GHz 0.02 V less margin (its high level).
xm8a out ya2 vss vss sg13_lv_nmos w=2.3u l=0.13u ng=2
xm9a out ya2 vdd vdd sg13_lv_pmos w=6.2u l=0.13u ng=2
* enable clamp: on while en is low, it holds ya1 high against the pair's whole tail current (about 95
* to 124 uA over the corners, all through xm2a when inn is held high), so ya2 is low and out high.
* The sixth cut's 0.8/0.13 um was set by estimate (a triode drop of about a tenth of VDD at 105 uA at ss).
* With the seventh cut's larger tail the worst held case is a fully steered pair at slow_cold (the held
* ring leaves buffer 1's pair steered; on the eight-path bench, code 31, whose slow input steers the pairs
* fully within the held window): ya1 then sat 0.164 V from mid-rail with 1.0/0.13 um (nominal; 0.107 V
* over 100 samples), 0.310 V with 1.4 um, 0.389 V with 2.0 um in two fingers, 0.347 V with 1.6 um in two
* fingers. Two fingers share one drain, so the junction on ya1 is about that of one 0.8 um finger: 1.6 um
* in two fingers keeps the six checks' margins within 5 mV of 1.0 um's (slow 1.5 GHz 0.016 V against
* 0.021), where 2.0 um in one finger lost slow 1.5 GHz (-0.014 V) (work-tree runs, 2026-12-26 16:50 to
* 17:00 UTC). Off while running (gate at vdd) it adds its drain junction, under 1 fF, to ya1; every path
* carries the same clamp, so the eight first-stage outputs stay alike. Held levels and the nearest inner
* node: README, "The phases: averaging rings".
xm10a ya1 en vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2
* coupling (ninth cut): 4.5 x 4.5 um MIM, about 30 fF, against about
* 5 fF on xa (the NMOS gate with its overlap, the hold PMOS's drain, the resistor's end): xa swings
* 0.83 to 0.88 of ya1. Top plate on xa, the bottom plate (the larger parasitic) on the driven ya1.
* 6 x 6 um (54 fF) gave the same margins within 0.02 V (with a 30 um rhigh) and more charge to settle.
xc1a xa ya1 cap_cmim w=4.5u l=4.5u
* self-bias: rhigh 15 um (about 44 kOhm typical; 1360 Ohm/sq, 1020 and 1700 at the kit's bcs and wcs
* resistors, so 33 to 55 kOhm; tc -2300 ppm/K, so about 52 kOhm at -20 C and 39 kOhm at 85 C, typical):
* with about 36 fF on xa the corner is 1/(2 pi R C) = 100 MHz, about 240 MHz with the loop's duty gain
* (VDD / (pi x xa's amplitude), about 1.4), under the band's 0.45 GHz. After en rises xa starts high and
* settles with a time constant of about 0.8 to 1 ns (typical, fast, fast_hot, slow, slow_cold_bcs): within
* about 20 mV by 3 ns. 30 um (89 kOhm) settles in about 2 ns, within the
* eight-path bench's window (2 ns after en): phase error worst 5.17 degrees and 2026 uA at typical, code
* 0, against 4.35 and 2019 with 15 um. The resistor's own DC is zero; running, it carries ya2's square
* wave into xa, about 3 uA a path from the supply.
xr1a ya2 xa vss rhigh w=0.5u l=15u
* hold (ninth cut): on while en is low, it holds xa near vdd (0.93 to 0.96 VDD over the corners), so the
* NMOS holds ya2 low as before (out high) and xa sits near the level it will need once ya1 falls to its
* running level (the coupling carries ya1's fall to xa). It carries the rhigh's held current, about
* 26 uA a path at typical. Holding xa at vss instead (an NMOS on an inverted en, no held current) left
* xa at -0.55 V after en rose and 1.5 ns from its level: three checks lost; a transmission gate on en in
* series with the rhigh (held current as the eighth cut's) loaded ya2 and lost slow_cold 1.7 GHz's
* margin (+0.007 V) and 30 uA at typical, code 0.
xm11a xa en vdd vdd sg13_lv_pmos w=1.0u l=0.13u
* the coupling cap's plates (the kit model has none; extraction adds them): bottom plate 1 fF, top 0.3 fF
xwca ya1 vss cparasitic c=1.0f
xwxa xa vss cparasitic c=0.3f

* ---- path B: outb high while inn > inp (path A with inputs swapped) ----
xm1b db inn sb vss sg13_lv_nmos w=3.1u l=0.14u ng=4
xm2b yb1 inp sb vss sg13_lv_nmos w=3.1u l=0.14u ng=4
xm3b db db vdd vdd sg13_lv_pmos w=5.88u l=0.24u ng=2
xm4b yb1 db vdd vdd sg13_lv_pmos w=5.7u l=0.24u ng=2
xm5b sb biasn vss vss sg13_lv_nmos w=14.2u l=1.6u ng=4
xm6b yb2 xb vss vss sg13_lv_nmos w=1.53u l=0.35u ng=2
xm7b yb2 yb1 vdd vdd sg13_lv_pmos w=4.05u l=0.13u ng=2
xm8b outb yb2 vss vss sg13_lv_nmos w=2.3u l=0.13u ng=2
xm9b outb yb2 vdd vdd sg13_lv_pmos w=6.2u l=0.13u ng=2
xm10b yb1 en vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2
xc1b xb yb1 cap_cmim w=4.5u l=4.5u
xr1b yb2 xb vss rhigh w=0.5u l=15u
xm11b xb en vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xwcb yb1 vss cparasitic c=1.0f
xwxb xb vss cparasitic c=0.3f

* ---- estimated wire loads (kit cparasitic; d2s stays schematic in this release, design review RV-3) ----
* inputs: the route from the ring's node pins to the buffer beside the core, about 25 um of Metal2
* (about 0.12 fF/um with its neighbours): 3 fF each
xwi1 inp vss cparasitic c=3f
xwi2 inn vss cparasitic c=3f
* inner nets of a compact buffer (a few um of Metal1 each, plus the gate and contact landings): 1 fF
xwa1 da vss cparasitic c=1f
xwa2 ya1 vss cparasitic c=1f
xwa3 sa vss cparasitic c=1f
xwa4 ya2 vss cparasitic c=1f
xwb1 db vss cparasitic c=1f
xwb2 yb1 vss cparasitic c=1f
xwb3 sb vss cparasitic c=1f
xwb4 yb2 vss cparasitic c=1f
* outputs: the buffer sits at its phase pins; about 15 um of Metal2 to the pin: 2 fF each (the user's
* 50 fF lies beyond the pin)
xwo1 out vss cparasitic c=2f
xwo2 outb vss cparasitic c=2f

.ends d2s
