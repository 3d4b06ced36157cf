* d2s -- differential-to-CMOS buffer for one ring node pair (third cut; schematic)
*
* Ports: vdd vss inp inn biasn out outb
*   inp, inn  one ring node pair: near-sine, about 0.75 V differential peak-to-peak (0.65 V fast, 0.8 V
*             slow), common mode about VDD - 0.2 V, 0.55 to 1.95 GHz over the corners and the tuning range
*   biasn     the ring's tail bias (bias block: diode NMOS W=3.2u L=0.5u at 50 uA)
*   out       rail to rail, high while inp > inn (path A)
*   outb      rail to rail, high while inn > inp (path B)
* Two identical paths with the inputs swapped, so out and outb have the same delay and their rising edges
* sit 180 degrees apart. Each path: NMOS pair with a PMOS mirror load (tail on biasn), then two CMOS
* inverters. Each input sees one diode-side and one output-side pair gate, so inp and inn load the ring
* equally.
*
* What sets the sizes: the phase row reads rising edges only, and out rises when oa rises, the edge the
* mirror drives. A device's offset becomes time through the slope of the node it drives, so each delay
* term is (offset or current spread) times (time spent slewing). The pair's threshold spread over the
* input slope (about 3.2 V/ns at the zero crossing, 0.3 ps per mV) is the floor, and its area is what
* about 12 fF an input allows. The rest is bought with length where the kit's 2 nm length spread is
* steep (0.13u PMOS: 2 % current per 2 nm, 0.18u: 1 %), and with a first-inverter threshold near the
* middle of oa's swing. A slow falling edge of oa (the mirror turning off) costs twice: it left
* residue on the next rising edge and lost full swing at 2 GHz in the search, so the mirror stays
* small and the first inverter's PMOS strong.
*
* Figures (third cut; schematic; block-level design runs whose decks and logs are not kept in the
* project; the whole-macro figures of the sign-off run are in the README):
*   whole macro, signoff sim of tb_vco at typ, 10 mismatch samples at code 0
*   (log signoff_v6.out): phase_err_deg of the 10 mismatch samples 2.20 .. 4.66 (limit 6, target 3),
*   nominal 0.67; f 1.367 GHz, idd 4.242 mA at code 0; path delay sigma over the 10 samples 2.99 ps
*   (macro_split.py; first cut 5.9 ps)
*   whole macro, own decks from that bench at code 0, vsg 1.0 V (macro_v6_fast*_vsg1): fast 1.90 GHz
*   and fast_hot 1.77 GHz, phases 0.013 .. 1.345 V and 0.044 .. 1.336 V, prescaler divides by 8
*   one buffer, bench.py decks (600 Ohm sources, 50 fF + kit inverter on each output), typ 1.40 GHz,
*   0.75 V pk-pk: 454 uA (load CV^2f included), input capacitance 11.0 fF (14.4 fF at 0.55 GHz; the
*   first cut gives 8.0 and 9.5 fF on the same bench), delay 289 ps rising, 331 ps falling, duty 56 %
*   full swing (within 10 % of the rails) at out and outb, 0.6 V pk-pk input (corners.py,
*   corners_v6_0.6.txt): typ 0.55 - 2.2 GHz, fast 0.55 - 2.0 GHz, slow 0.55 - 1.5 GHz, slow_cold and
*   fast_hot 0.55 - 1.7 GHz. Least margin slow 1.5 GHz (high level 0.997 V against 0.972 V) and fast
*   2.0 GHz (low 0.063 V against 0.132 V). Not full at 2.2 GHz fast, 1.7 GHz slow, 1.85 GHz fast_hot.
*   mismatch, one buffer, mos_tt_mismatch seeds 1 - 60, typ 1.38 GHz (mc.py): path delay sigma 3.2 ps
.subckt d2s vdd vss inp inn biasn out outb

* ---- path A: out high while inp > inn ----
* pair: 0.43 um2 a device (5.9 mV threshold sigma) is what 12 fF an input allows. Near-minimum length:
* its high threshold (reverse short-channel effect) keeps sa low, so the diode side stays out of triode
* and the pair switches sharply; 4 fingers gave less input capacitance than 2 at the same area.
xm1a da inp sa vss sg13_lv_nmos w=3.1u l=0.14u ng=4
xm2a oa inn sa vss sg13_lv_nmos w=3.1u l=0.14u ng=4
* mirror: L=0.31u, where the length spread costs little; output side 1.16x the diode side, so oa's
* rising edge (the one the phase row reads) is pulled harder. A wider mirror (5u/5.8u) turned the
* diode node off too slowly and lost full swing at 2 GHz typ and fast; a longer one (0.4u) lost it at
* 1.5 GHz slow.
xm3a da da vdd vdd sg13_lv_pmos w=3.8u l=0.31u ng=2
xm4a oa da vdd vdd sg13_lv_pmos w=4.4u l=0.31u ng=2
* tail: 19 um2 of gate for a small current spread; about 90 uA typ (85 slow, 103 slow_cold, 94 fast,
* 79 fast_hot: its length differs from the bias diode's, so the ratio moves with corner).
xm5a sa biasn vss vss sg13_lv_nmos w=11.8u l=1.6u ng=4
* first inverter: threshold near the middle of oa's swing at every corner (0.62 V typ, 0.70 V fast,
* 0.52 V slow_cold). The NMOS pulls ya down on the critical edge: long, for a small and L-insensitive
* threshold spread. The strong PMOS gives the fast ya rise that keeps full swing at 2 GHz fast (2.9u
* lost it at typ and fast; 3.9u left no margin in the macro at fast_hot, 1.77 GHz); 5u lost it at
* 1.5 GHz slow.
xm6a ya oa vss vss sg13_lv_nmos w=1.2u l=0.35u ng=2
xm7a ya oa vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
* output inverter: drives 50 fF plus one gate. The PMOS makes the rising edge the phase row reads:
* L=0.18u halves its sensitivity to the length spread against 0.13u; the NMOS only has to finish the
* falling edge.
xm8a out ya vss vss sg13_lv_nmos w=1.7u l=0.13u ng=2
xm9a out ya vdd vdd sg13_lv_pmos w=4.3u l=0.18u ng=2

* ---- path B: outb high while inn > inp (path A with inputs swapped) ----
xm1b db inn sb vss sg13_lv_nmos w=3.1u l=0.14u ng=4
xm2b ob inp sb vss sg13_lv_nmos w=3.1u l=0.14u ng=4
xm3b db db vdd vdd sg13_lv_pmos w=3.8u l=0.31u ng=2
xm4b ob db vdd vdd sg13_lv_pmos w=4.4u l=0.31u ng=2
xm5b sb biasn vss vss sg13_lv_nmos w=11.8u l=1.6u ng=4
xm6b yb ob vss vss sg13_lv_nmos w=1.2u l=0.35u ng=2
xm7b yb ob vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
xm8b outb yb vss vss sg13_lv_nmos w=1.7u l=0.13u ng=2
xm9b outb yb vdd vdd sg13_lv_pmos w=4.3u l=0.18u ng=2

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
