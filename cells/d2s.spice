* d2s: differential-to-CMOS buffer for one ring node pair (first cut; schematic)
*
* Ports: vdd vss inp inn biasn out outb
*   inp, inn  one ring node pair: sine-like, VDD-0.02 .. VDD-0.32 V each side, 0.7-2.2 GHz
*   biasn     the ring's tail bias (bias block: diode NMOS W=3.2u L=0.5u at 50 uA)
*   out       rail-to-rail, high while inp > inn (path A)
*   outb      rail-to-rail, high while inn > inp (path B)
* Two identical paths with the inputs swapped, so out and outb have the same delay
* and their rising edges sit 180 degrees apart. Each path: NMOS pair with a PMOS
* mirror load (tail on biasn), then two CMOS inverters.
* Each input sees one diode-side and one output-side pair gate (one of each path),
* so inp and inn load the ring equally.
*
* Measured (first cut; schematic, no wire loads). Bench: plain decks in the run
* folder build/h_d2s (tb_<corner>_<f>G.sp), inputs two anti-phase sines through
* 600 Ohm, 0.3 V pk-pk each side at VDD-0.15 V; biasn from a diode NMOS
* W=1.6u L=0.5u fed 50 uA; each output 50 fF plus one kit sg13g2_inv_1 input.
*   full swing (within 10% of the rails) at out and outb:
*     typ, fast: 0.7-2.2 GHz; slow, slow_cold: 0.7-1.6 GHz (least margin: slow
*     1.6 GHz, high level 1.006 V against 0.972 V)
*   delay, input zero crossing to out rising / falling VDD/2:
*     typ 249-303 / 269-316 ps (1.45 GHz: 265 / 287 ps)
*     fast 189-230 / 250-288 ps, slow 366-412 / 313-372 ps,
*     slow_cold 362-408 / 311-363 ps
*   duty cycle: typ 51-54%, fast 54-63%, slow and slow_cold 42-47%
*     (furthest from 50% at the highest frequency); out and outb rising edges 180 degrees
*     apart without mismatch (paths identical)
*   supply current of one buffer, typ 1.45 GHz, load CV^2f included: 374 uA
*   fundamental input capacitance at inp: 8.3 fF (typ 1.45 GHz)
*   mismatch, mos_tt_mismatch, seeds 1-10, typ 1.45 GHz: delay sigma out
*     rising 8.1 ps, falling 7.4 ps; outb rising 3.3 ps, falling 4.8 ps --
*     well above the 2 ps target (pair, first inverter and mirror each give
*     3-6 ps alone)
*   not met: 0.2 V pk-pk each side (0.4 V differential) loses full swing at
*     1.6 GHz slow and slow_cold

.subckt d2s vdd vss inp inn biasn out outb

* ---- path A: out high while inp > inn ----
* pair: L=0.13u gives the highest NMOS threshold (reverse short-channel effect),
* which keeps the source node low enough that the diode side stays out of triode
* with the input common mode at VDD-0.15 V; W=2u keeps each input near 8 fF.
xm1a da inp sa vss sg13_lv_nmos w=2u l=0.13u ng=2
xm2a oa inn sa vss sg13_lv_nmos w=2u l=0.13u ng=2
* mirror: wide (low Vsg) so its diode node sits well above the pair's source;
* L=0.2u: less length mismatch than 0.13u, and the diode node stays fast.
xm3a da da vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
xm4a oa da vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
* tail: L=0.5u as the bias diode (3.2u, 50 uA), so the current scales with W alone
* (15.6 uA/um): 4u gives about 62 uA, which fills the 0.37 mA budget at typ 1.45 GHz.
xm5a sa biasn vss vss sg13_lv_nmos w=4u l=0.5u ng=2
* first inverter: oa swings from about VDD-0.8 V to VDD, so the threshold must
* sit near VDD-|Vtp|: strong PMOS, weak short NMOS (6:1); two 0.2u fingers
* (one 0.4u finger lost the 1.6 GHz swing at slow in the bench).
xm6a ya oa vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2
xm7a ya oa vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
* output inverter: 2u/4u drives 50 fF plus one gate rail to rail at 2.2 GHz.
xm8a out ya vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xm9a out ya vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* ---- path B: outb high while inn > inp (path A with inputs swapped) ----
xm1b db inn sb vss sg13_lv_nmos w=2u l=0.13u ng=2
xm2b ob inp sb vss sg13_lv_nmos w=2u l=0.13u ng=2
xm3b db db vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
xm4b ob db vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
xm5b sb biasn vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xm6b yb ob vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2
xm7b yb ob vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
xm8b outb yb vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xm9b outb yb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

.ends d2s
