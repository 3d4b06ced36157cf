* d2s -- differential-to-CMOS buffer for one ring node pair, candidate C1 of the fifth cut (schematic):
* the fourth cut's path with a duty-cycle loop a path that cancels the path's offset
*
* Ports: vdd vss en biasn inp inn out outb
*   en        the macro's enable: low holds both outputs low and resets both loops to balance
*   inp, inn  one ring node pair (near-sines, about 0.7 V differential peak-to-peak, common mode 0.86 to
*             1.11 V over the corners, 1.08 to 1.44 GHz at code 0)
*   biasn     the ring's tail bias from the bias block; feeds the path tails, the loop OTAs and the aux pairs
*   out       rail to rail, high while inp > inn (path A); outb: high while inn > inp (path B)
* Stage outputs ya1/yb1 (mirror) and ya2/yb2 (first inverter), as the block bench reads them.
*
* How it works. Each path is the fourth cut's: NMOS pair on a biasn tail with a PMOS mirror load (ya1),
* an inverter (ya2) and the output inverter (out). A threshold anywhere along the path (pair, mirror
* level against the first inverter, the inverters) moves out's rising and falling edges in opposite
* directions, i.e. shows as a duty error. A slow loop per path forces out's duty to 50%:
*   out -> transmission gate -> rhigh 50 kOhm -> lpa: low-pass of out (the OTA's gate is its capacitor);
*   vh: VDD/2 from a rhigh divider (shared by both loops, 1.5 uA);
*   OTA (NMOS pair on biasn, PMOS mirror): integrates lpa - vh onto a kit MIM with a rhigh zero resistor;
*   aux NMOS pair (tail on biasn, about 20 uA): voa against vh steers current out of ya1 (voa up: out's
*   duty down) or out of the mirror diode da (duty up), i.e. an input offset of Icorr/gm of the pair.
* The OTA's offset is what is left: duty error = Vos / (2 VDD). With en low: ya1 is pulled low (out low),
* out is disconnected from the low-pass, lpa and voa are shorted to vh, so the loop starts at balance.
*
* Status (block bench, make d2s CELL=tests/cases/d2s/c1_v34.spice, the same netlist; docs/failures.md F23):
* typ 60 samples: path sigma 4.30 ps, duty sigma 0.0085 (the fourth cut, 10 samples on this bench: 4.48 ps,
* 0.011); 490 uA, 14.3 fF, valid 1.5 ns nominal. Half of the spread is common to both paths and follows
* idd (the bias block's draw). The current-steering correction (about 20 uA) covers the mismatch or the
* corners' systematic duty shift, not both: out misses full swing at typ 2.2 GHz, slow 1.5 GHz and
* slow_cold 1.7 GHz (0.6 V pk-pk), and 2 of 10 slow_cold samples do not settle. Not a product cut.
.subckt d2s vdd vss en biasn inp inn out outb
* ---- path A: out high while inp > inn (the fourth cut's path) ----
* pair: 2.9u (fourth cut 3.1u): its offset is the loop's to cancel, so area buys less; 0.6 fF less an input
xm1a da inp sa vss sg13_lv_nmos w=2.9u l=0.14u ng=4
xm2a ya1 inn sa vss sg13_lv_nmos w=2.9u l=0.14u ng=4
* mirror: L=0.31u as the fourth cut (where the length spread costs little); diode side 3.8u
xm3a da da vdd vdd sg13_lv_pmos w=3.8u l=0.31u ng=2
* mirror output 3.5u (fourth cut 4.24u): natural duty near 50% at typ 1.24 GHz so the aux pair's range is
* left for mismatch (3.0u: in range at typ, no edges at typ 2.2 GHz; 4.24u: aux pair saturated at typ)
xm4a ya1 da vdd vdd sg13_lv_pmos w=3.5u l=0.31u ng=2
* tail: 19 um2 of gate for a small current spread; about 90 uA typ (85 slow, 103 slow_cold, 94 fast,
* 79 fast_hot, with the first-cut bias: its length differs from the bias diode's, so the ratio moves
* with corner).
xm5a sa biasn vss vss sg13_lv_nmos w=11.8u l=1.6u ng=4
* first inverter: threshold near the middle of ya1's swing, where ya1 is steepest. The NMOS pulls ya2
* down on the critical edge: long, for a small and L-insensitive threshold spread; 1.54u (third cut
* 1.2u) for a faster ya2 fall, which brought the slow 1.5 GHz high level back (1.6u lost full swing
* at 2 GHz fast; 2.4u and 1.7u/0.5u, mirror not reset, lost it and gave 4 - 5 ps). The strong PMOS
* gives the fast ya2 rise that keeps full swing at 2 GHz fast (2.9u lost it at typ and fast; 3.9u left
* no margin in the macro at fast_hot); 5u lost it at 1.5 GHz slow, and 6.2u/0.18u (for its length
* spread, mirror not reset) lost it at 1.5 GHz slow and gave 5.3 ps.
xm6a ya2 ya1 vss vss sg13_lv_nmos w=1.54u l=0.35u ng=2
xm7a ya2 ya1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
* output inverter: drives 50 fF, the 2 fF wire and one gate. The PMOS makes the rising edge the phase
* row reads: L=0.18u halves its sensitivity to the length spread against 0.13u (6u/0.25u loaded ya2,
* lost full swing at 2 GHz fast and gave 3.4 ps). Both devices 1.2x the third cut's, for the edges
* the wire load slowed: the slow 1.5 GHz high level rose from 0.90 to 0.95 V on this alone.
xm8a out ya2 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2
xm9a out ya2 vdd vdd sg13_lv_pmos w=5.2u l=0.18u ng=2

* ---- path B: outb high while inn > inp (path A with inputs swapped) ----
* ---- path B: outb high while inn > inp (path A with inputs swapped) ----
xm1b db inn sb vss sg13_lv_nmos w=2.9u l=0.14u ng=4
xm2b yb1 inp sb vss sg13_lv_nmos w=2.9u l=0.14u ng=4
xm3b db db vdd vdd sg13_lv_pmos w=3.8u l=0.31u ng=2
xm4b yb1 db vdd vdd sg13_lv_pmos w=3.5u l=0.31u ng=2
xm5b sb biasn vss vss sg13_lv_nmos w=11.8u l=1.6u ng=4
xm6b yb2 yb1 vss vss sg13_lv_nmos w=1.54u l=0.35u ng=2
xm7b yb2 yb1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
xm8b outb yb2 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2
xm9b outb yb2 vdd vdd sg13_lv_pmos w=5.2u l=0.18u ng=2


* ---- en: one kit inverter gives enb for the hold switches ----
* en inverted once for the hold and reset switches (kit cell)
xeni enb en vdd vss sg13g2_inv_1

* ---- half-supply reference for both loops ----
* VDD/2 reference for both OTAs and both aux pairs: 2 x 400 kOhm (1.5 uA), MIM against the OTAs' kickback
xrh1 vdd vh vss rhigh w=0.5u l=136u
xrh2 vh vss vss rhigh w=0.5u l=136u
xch vh vss cap_cmim w=4u l=4u
xwlh vh vss cparasitic c=1f

* ---- path A duty loop ----
* hold: ya1 pulled low while en is low (out low)
* ---- path A duty loop ----
* hold: ya1 low while en is low, so ya2 high and out low
xh1a ya1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* complement of out
* low-pass of out and of its complement
* out to the low-pass only while en is high (so the held output does not pull lpa off balance)
xt1a out en roa vss sg13_lv_nmos w=0.3u l=0.13u
xt2a out enb roa vdd sg13_lv_pmos w=0.3u l=0.13u
* low-pass: 50 kOhm into the OTA gate (about 20 fF): a 1 ns pole; 3 uA a path of supply
xr1a roa lpa vss rhigh w=0.5u l=17u
* reset: lpa to vh while en is low
xs1a lpa enb vh vss sg13_lv_nmos w=1u l=0.13u
xs3a lpa en vh vdd sg13_lv_pmos w=1u l=0.13u
* OTA: NMOS pair on biasn, PMOS mirror; lpa on the diode side so voa rises with out's duty
* OTA pair 2u/1u: 2 um2 a device (2.8 mV threshold sigma; the loop's residual, Vos T / (4 VDD), about
* 0.5 ps); lpa on the diode side so voa rises with out's duty
xo1a vra lpa ota vss sg13_lv_nmos w=2u l=1u
xo2a voa vh ota vss sg13_lv_nmos w=2u l=1u
* OTA mirror 1u/1u: small, so its pole (vra) sits above the loop's crossover
xo3a vra vra vdd vdd sg13_lv_pmos w=1u l=1u
xo4a voa vra vdd vdd sg13_lv_pmos w=1u l=1u
* OTA tail about 2 uA: a low loop gain; at 4 uA the loop rang or limit-cycled at typ 2.2 GHz, where
* the path's duty is most sensitive to the correction
xo5a ota biasn vss vss sg13_lv_nmos w=0.25u l=1.6u
* integrator: 384 fF MIM with a 17 kOhm zero (rhigh), for phase margin against the low-pass pole
xcia voa za cap_cmim w=16u l=16u
xrza za vss vss rhigh w=0.5u l=6u
* reset: voa to vh while en is low (aux pair balanced)
xs2a voa enb vh vss sg13_lv_nmos w=1u l=0.13u
xs4a voa en vh vdd sg13_lv_pmos w=1u l=0.13u
* aux pair: voa up sinks from ya1 (out's duty down)
* aux pair 1u/0.5u: its offset is divided by the OTA's gain; drains on ya1 and da add about 1 fF each
xx1a ya1 voa xa vss sg13_lv_nmos w=1u l=0.5u
xx2a da vh xa vss sg13_lv_nmos w=1u l=0.5u
* aux tail 2.6u/1.6u, about 20 uA: the correction range (about 20 uA / gm of the pair); at 1.2u the
* duty spread over 20 samples was the fourth cut's (the pair out of range)
xx3a xa biasn vss vss sg13_lv_nmos w=2.6u l=1.6u

* ---- path B duty loop ----
* ---- path B duty loop (as path A) ----
xh1b yb1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xt1b outb en rob vss sg13_lv_nmos w=0.3u l=0.13u
xt2b outb enb rob vdd sg13_lv_pmos w=0.3u l=0.13u
xr1b rob lpb vss rhigh w=0.5u l=17u
xs1b lpb enb vh vss sg13_lv_nmos w=1u l=0.13u
xs3b lpb en vh vdd sg13_lv_pmos w=1u l=0.13u
xo1b vrb lpb otb vss sg13_lv_nmos w=2u l=1u
xo2b vob vh otb vss sg13_lv_nmos w=2u l=1u
xo3b vrb vrb vdd vdd sg13_lv_pmos w=1u l=1u
xo4b vob vrb vdd vdd sg13_lv_pmos w=1u l=1u
xo5b otb biasn vss vss sg13_lv_nmos w=0.25u l=1.6u
xcib vob zb cap_cmim w=16u l=16u
xrzb zb vss vss rhigh w=0.5u l=6u
xs2b vob enb vh vss sg13_lv_nmos w=1u l=0.13u
xs4b vob en vh vdd sg13_lv_pmos w=1u l=0.13u
xx1b yb1 vob xb vss sg13_lv_nmos w=1u l=0.5u
xx2b db vh xb vss sg13_lv_nmos w=1u l=0.5u
xx3b xb biasn vss vss sg13_lv_nmos w=2.6u l=1.6u

* ---- estimated wire loads (kit cparasitic; d2s stays schematic in this release, design review RV-3) ----
* inputs: the route from the ring's node pins to the buffer beside the core, about 25 um of Metal2
* (about 0.12 fF/um with its neighbours): 3 fF each
* ---- estimated wire loads (kit cparasitic): inputs 3 fF, inner nets 1 fF, outputs 2 fF ----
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

* the loop's nets
xwl11 za vss cparasitic c=1f
xwl12 zb vss cparasitic c=1f
xwl1 lpa vss cparasitic c=1f
xwl2 roa vss cparasitic c=1f
xwl7 rob vss cparasitic c=1f
xwl3 voa vss cparasitic c=1f
xwl4 vra vss cparasitic c=1f
xwl6 lpb vss cparasitic c=1f
xwl8 vob vss cparasitic c=1f
xwl9 vrb vss cparasitic c=1f
.ends d2s
