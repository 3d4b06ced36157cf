* d2s -- differential-to-CMOS buffer for one ring node pair (fourth cut; schematic)
*
* Ports: vdd vss inp inn biasn out outb
*   inp, inn  one ring node pair: near-sine, about 0.75 V differential peak-to-peak (0.65 V fast, 0.8 V
*             slow), common mode about VDD - 0.2 V, 0.55 to 1.95 GHz over the corners and the tuning range
*   biasn     the ring's tail bias (bias block: diode NMOS W=9.6u L=0.5u, fed 150 uA by its 1:3 mirror)
*   out       rail to rail, high while inp > inn (path A)
*   outb      rail to rail, high while inn > inp (path B)
* Two identical paths with the inputs swapped, so out and outb have the same delay and their rising edges
* sit 180 degrees apart. Each path: NMOS pair with a PMOS mirror load (tail on biasn), then two CMOS
* inverters. Each input sees one diode-side and one output-side pair gate, so inp and inn load the ring
* equally.
*
* What sets the sizes: the phase row reads rising edges only, and out rises when oa rises, the edge the
* mirror drives. A device's offset becomes time through the slope of the node it drives. At 1.35 GHz
* oa is not a switched node but a lagging near-sine (about 0.32 to 1.12 V typ), so every stage after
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
* inverter NMOS (the critical ya fall), and the mirror ratio set anew for the largest least swing
* margin over the six checks below.
*
* Figures (fourth cut, schematic, with the wire loads below; design runs whose decks and scripts were
* scratch and are not kept in the project; run names are those runs' folders):
*   whole macro, schematic ring with its estimated wire loads (as of the brief), signoff sim of
*   tb_vco at typ, 10 mismatch samples at code 0, vsg 0.8 V (run_a):
*   phase_err_deg 4.96 5.06 3.25 7.64 4.24 2.85 4.26 6.53 3.75 3.98 (samples 1 - 10; limit 6,
*   target 3), nominal 0.50; f 1.346 GHz; idd 4.375 mA at code 0 nominal (third cut 4.312, a
*   scratch run); path delay sigma over the 10 samples 3.87 ps with each sample's common
*   shift (biasn) removed (third cut on the same draws 3.72 ps)
*   same bench, third cut without its wire loads (run_nowl): phase_err_deg 2.97 .. 6.75, path delay
*   sigma 3.54 ps, f 1.369 GHz: the wire loads cost about 5 % of sigma and 2 % of frequency
*   whole macro with the extracted ring (the drawn core's merged extraction),
*   typ, 10 samples, code 0 (run_ax): phase_err_deg 4.42 4.04 4.55 4.40 3.17 9.13 2.90 4.97 3.74
*   3.73, nominal 0.38, f 1.242 GHz, idd 4.277 mA, path delay sigma 4.03 ps; the third cut on the
*   same draws (run_bx): 4.47 3.97 4.81 4.12 3.16 9.27 2.77 4.95 3.64 3.70, nominal 0.38, idd
*   4.219 mA, 4.01 ps
*   same, extracted ring, code 0, vsg 1.0 V, no mismatch (run_ax_corners): fast 1.739 GHz, phases
*   -0.004 .. 1.344 V; fast_hot 1.603 GHz, 0.012 .. 1.336 V; slow 1.299 GHz, -0.012 .. 1.062 V;
*   slow_cold 1.435 GHz, -0.016 .. 1.075 V; prescaler divides by 8 at all four
*   schematic ring with its estimated loads (as of the brief), code 0, vsg 1.0 V (run_a_corners): fast
*   1.879 GHz, phases 0.022 .. 1.344 V; fast_hot 1.748 GHz, 0.074 .. 1.336 V; slow 1.396 GHz,
*   -0.012 .. 0.996 V; slow_cold 1.531 GHz, -0.015 .. 1.021 V; prescaler divides by 8 (8.0000 -
*   8.0003) at all four; phase_err_deg 0.51 - 0.81
*   one buffer, block bench (600 Ohm sources, own bias block on 50 uA, 50 fF kit MIM + kit inverter
*   on each output; the block run had the mirror output at 4.233u, this file 4.24u), typ 1.35 GHz,
*   0.75 V pk-pk: 467 uA (load CV^2f included; third cut 451), input capacitance 13.8 fF with the
*   3 fF wire (third cut 13.9), delay 306 ps rising (third cut 314), path delay sigma 3.12 ps
*   linear (third cut 3.14; third cut with the kit's mismatch models, 60 copies each on seeds 1
*   and 2, spread of (A - B)/sqrt(2), which takes out each copy's own bias: 2.97 and 3.64 ps)
*   full swing (within 10 % of the rails, both outputs) at 0.6 V pk-pk input, least margin over
*   typ 0.55 and 2.2 GHz, fast 2.0, slow 1.5, slow_cold and fast_hot 1.7 GHz: +9 mV (typ 2.2 GHz
*   low 0.066 V, slow 1.5 GHz high 0.981 V); the third cut with its wire loads misses by 72 mV
*   (slow 1.5 GHz high 0.900 V against 0.972 V; typ 2.2 GHz low 0.150 V against 0.120 V), and
*   without them sits at the limit (0.972 V at slow 1.5 GHz).
.subckt d2s vdd vss inp inn biasn out outb

* ---- path A: out high while inp > inn ----
* pair: 0.43 um2 a device (5.9 mV threshold sigma) is what 12 fF an input allows. Near-minimum length:
* its high threshold (reverse short-channel effect) keeps sa low, so the diode side stays out of triode
* and the pair switches sharply; 4 fingers gave less input capacitance than 2 at the same area.
xm1a da inp sa vss sg13_lv_nmos w=3.1u l=0.14u ng=4
xm2a oa inn sa vss sg13_lv_nmos w=3.1u l=0.14u ng=4
* mirror: L=0.31u, where the length spread costs little. The output side's width (1.12x the diode
* side) sets oa's level against the first inverter's threshold: it is the value of largest least
* swing margin over the six checks (golden search over 3.8 - 4.45u). The margin is narrow at 0.6 V
* pk-pk input: 4.197u misses the slow 1.5 GHz high level by 1 mV, 4.292u the typ 2.2 GHz low level
* by 50 mV. A wider mirror (1.5x, 2x) turned the diode node off too slowly and lost
* full swing at 1.5 GHz slow; a longer one (0.4u) lost it at 1.5 GHz slow; a shorter one (0.24u)
* kept it but raised the sigma to 3.4 ps and the input capacitance by 0.5 fF.
xm3a da da vdd vdd sg13_lv_pmos w=3.8u l=0.31u ng=2
xm4a oa da vdd vdd sg13_lv_pmos w=4.24u l=0.31u ng=2
* tail: 19 um2 of gate for a small current spread; about 90 uA typ (85 slow, 103 slow_cold, 94 fast,
* 79 fast_hot, with the first-cut bias: its length differs from the bias diode's, so the ratio moves
* with corner).
xm5a sa biasn vss vss sg13_lv_nmos w=11.8u l=1.6u ng=4
* first inverter: threshold near the middle of oa's swing, where oa is steepest. The NMOS pulls ya
* down on the critical edge: long, for a small and L-insensitive threshold spread; 1.54u (third cut
* 1.2u) for a faster ya fall, which brought the slow 1.5 GHz high level back (1.6u lost full swing
* at 2 GHz fast; 2.4u and 1.7u/0.5u, mirror not reset, lost it and gave 4 - 5 ps). The strong PMOS
* gives the fast ya rise that keeps full swing at 2 GHz fast (2.9u lost it at typ and fast; 3.9u left
* no margin in the macro at fast_hot); 5u lost it at 1.5 GHz slow, and 6.2u/0.18u (for its length
* spread, mirror not reset) lost it at 1.5 GHz slow and gave 5.3 ps.
xm6a ya oa vss vss sg13_lv_nmos w=1.54u l=0.35u ng=2
xm7a ya oa vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
* output inverter: drives 50 fF, the 2 fF wire and one gate. The PMOS makes the rising edge the phase
* row reads: L=0.18u halves its sensitivity to the length spread against 0.13u (6u/0.25u loaded ya,
* lost full swing at 2 GHz fast and gave 3.4 ps). Both devices 1.2x the third cut's, for the edges
* the wire load slowed: the slow 1.5 GHz high level rose from 0.90 to 0.95 V on this alone.
xm8a out ya vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2
xm9a out ya vdd vdd sg13_lv_pmos w=5.2u l=0.18u ng=2

* ---- path B: outb high while inn > inp (path A with inputs swapped) ----
xm1b db inn sb vss sg13_lv_nmos w=3.1u l=0.14u ng=4
xm2b ob inp sb vss sg13_lv_nmos w=3.1u l=0.14u ng=4
xm3b db db vdd vdd sg13_lv_pmos w=3.8u l=0.31u ng=2
xm4b ob db vdd vdd sg13_lv_pmos w=4.24u l=0.31u ng=2
xm5b sb biasn vss vss sg13_lv_nmos w=11.8u l=1.6u ng=4
xm6b yb ob vss vss sg13_lv_nmos w=1.54u l=0.35u ng=2
xm7b yb ob vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
xm8b outb yb vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2
xm9b outb yb vdd vdd sg13_lv_pmos w=5.2u l=0.18u ng=2

* ---- estimated wire loads (kit cparasitic; d2s stays schematic in this release, design review RV-3) ----
* inputs: the route from the ring's node pins to the buffer beside the core, about 25 um of Metal2
* (about 0.12 fF/um with its neighbours): 3 fF each
xwi1 inp vss cparasitic c=3f
xwi2 inn vss cparasitic c=3f
* inner nets of a compact buffer (a few um of Metal1 each, plus the gate and contact landings): 1 fF
xwa1 da vss cparasitic c=1f
xwa2 oa vss cparasitic c=1f
xwa3 sa vss cparasitic c=1f
xwa4 ya vss cparasitic c=1f
xwb1 db vss cparasitic c=1f
xwb2 ob vss cparasitic c=1f
xwb3 sb vss cparasitic c=1f
xwb4 yb vss cparasitic c=1f
* outputs: the buffer sits at its phase pins; about 15 um of Metal2 to the pin: 2 fF each (the user's
* 50 fF lies beyond the pin)
xwo1 out vss cparasitic c=2f
xwo2 outb vss cparasitic c=2f

.ends d2s
