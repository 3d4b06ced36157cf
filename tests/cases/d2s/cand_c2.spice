* d2s -- differential-to-CMOS buffer for one ring node pair (fifth cut, candidate C2; schematic)
*
* Ports: vdd vss en biasn inp inn out outb
*   inp, inn  one ring node pair: near-sine, about 0.71 V differential peak-to-peak at typ code 0, common
*             mode 0.86 to 1.11 V over the corners, 1.08 to 1.44 GHz at code 0, up to 2.2 GHz
*   biasn     the ring's tail bias (bias block); every tail here mirrors it
*   en        the macro's enable: low holds out and outb high (a NAND in place of the output inverter)
*   out       rail to rail, high while inp > inn (path A)
*   outb      rail to rail, high while inn > inp (path B)
* Stage outputs as the block bench reads them: ya1/yb1 the comparator mirrors' outputs, ya2/yb2 the first
* inverters' outputs.
*
* How it works: a pre-amp (NMOS pair on a biasn tail, kit rppd loads) reads the ring nodes directly and
* is shared by both paths. Its outputs are AC-coupled by kit MIMs into the fourth cut's comparator (per path
* an NMOS pair with a PMOS mirror load on a biasn tail, then an inverter and the output NAND), whose gates
* sit at vb = 0.82 VDD (rhigh divider, about the ring's common mode at every corner) through equal rhigh
* resistors. The coupling takes away the pre-amp's DC output offset; the comparator's own offset is divided
* by the pre-amp's gain at the ring's frequency.
*
* Status: FAILED its target (block bench, typ: path sigma 5.5 ps at 60 samples, against 2 ps wanted
* and the fourth cut's 3.1 ps; 548 uA against 500; full swing lost at typ 2.2 GHz, low level 0.27 V).
* Within about 100 uA the pre-amp gives only 1.8x from inp to op and 1.44x to the comparator's gates
* at 1.24 GHz (its loads' RC with the couplings and gates), and it clips over the ring's 0.71 V swing,
* so the AC coupling cancels only part of its own offset (a clipping stage moves its mean by less than
* its offset). A linear (source-degenerated) pre-amp cancels more but gains
* less, and the comparator's later stages then cost up to 7 ps. See docs/failures.md (F23).
.subckt d2s vdd vss en biasn inp inn out outb

* ---- gate bias of the comparators: vb = 0.82 VDD from an rhigh divider, about 6 uA (0.98 V typ, 0.89 V
* at slow_cold's 1.08 V, 1.08 V at fast's 1.32 V: where the ring's common mode sits, which the fourth
* cut's comparator was sized for); only DC flows, so its spread moves both gates alike
xrb1 vdd vb vss rhigh w=0.5u l=13.2u
xrb2 vb vss vss rhigh w=0.5u l=60u

* ---- pre-amp, shared by both paths: DC-coupled to the ring (an input MIM halved the signal at the gate:
* 0.18 V of 0.35 V pk-pk in a scratch run) ----
* pair 3u/0.13u: gm at about 50 uA a side for the most gain the loads' RC allows; about 3.7 fF of
* gate an input (10.4 fF a node with the wire estimate, against the fourth cut's 14.6 fF)
xpp on inp vs vss sg13_lv_nmos w=3u l=0.13u ng=2
xpn op inn vs vss sg13_lv_nmos w=3u l=0.13u ng=2
* tail: the bias diode's density at L=0.5u (150 uA over 9.6u), so about 100 uA; a tail on biasn
* tracks the corners as the ring's own tails do
xpt vs biasn vss vss sg13_lv_nmos w=6.4u l=0.5u ng=4
* loads about 10.4 kOhm (40 squares of rppd): 1.8x from inp to op at 1.24 GHz typ (12.5u gave 1.5x);
* their RC is most of the pre-amp's lag and matches as kit resistors do
xrlp vdd on vss rppd w=0.5u l=20u
xrln vdd op vss rppd w=0.5u l=20u

* ---- couplings into the comparator gates: 31 fF MIMs over about 9 fF of gate (0.78 of the swing
* reaches the gates); rhigh 68 kOhm to vb: 2.7 ns, far below the band ----
xccp op cp cap_cmim w=4.5u l=4.5u
xccn on cn cap_cmim w=4.5u l=4.5u
xrcp vb cp vss rhigh w=0.5u l=25u
xrcn vb cn vss rhigh w=0.5u l=25u

* ---- path A: out high while inp > inn (cp rises with inp) ----
* comparator pair halved from the fourth cut (1.6u against 3.1u: less load on the pre-amp; the full
* pair gave 4.8 ps at 10 samples, no better)
xm1a da cp sa vss sg13_lv_nmos w=1.6u l=0.14u ng=2
xm2a ya1 cn sa vss sg13_lv_nmos w=1.6u l=0.14u ng=2
* mirror, tail, first inverter: the fourth cut's sizes and reasons (mirror ratio 1.12 for ya1's level
* against the first inverter's threshold; tail 11.8u/1.6u, about 90 uA; first-inverter NMOS long for a
* small threshold spread, PMOS strong for the fast ya2 rise)
xm3a da da vdd vdd sg13_lv_pmos w=3.8u l=0.31u ng=2
xm4a ya1 da vdd vdd sg13_lv_pmos w=4.24u l=0.31u ng=2
xm5a sa biasn vss vss sg13_lv_nmos w=11.8u l=1.6u ng=4
xm6a ya2 ya1 vss vss sg13_lv_nmos w=1.54u l=0.35u ng=2
xm7a ya2 ya1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
* output NAND(ya2, en): its ya2 PMOS is the fourth cut's output PMOS (5.2u/0.18u, the rising edge the
* phase row reads); the NMOS stack 3u each for the falling edge into 50 fF; the en PMOS 1u holds out
* high while en is low
xm8a out ya2 na vss sg13_lv_nmos w=3u l=0.13u ng=2
xm8ae na en vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xm9a out ya2 vdd vdd sg13_lv_pmos w=5.2u l=0.18u ng=2
xm9ae out en vdd vdd sg13_lv_pmos w=1u l=0.13u

* ---- path B: outb high while inn > inp (path A with cp and cn swapped; separate instances) ----
xm1b db cn sb vss sg13_lv_nmos w=1.6u l=0.14u ng=2
xm2b yb1 cp sb vss sg13_lv_nmos w=1.6u l=0.14u ng=2
xm3b db db vdd vdd sg13_lv_pmos w=3.8u l=0.31u ng=2
xm4b yb1 db vdd vdd sg13_lv_pmos w=4.24u l=0.31u ng=2
xm5b sb biasn vss vss sg13_lv_nmos w=11.8u l=1.6u ng=4
xm6b yb2 yb1 vss vss sg13_lv_nmos w=1.54u l=0.35u ng=2
xm7b yb2 yb1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
xm8b outb yb2 nb vss sg13_lv_nmos w=3u l=0.13u ng=2
xm8be nb en vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xm9b outb yb2 vdd vdd sg13_lv_pmos w=5.2u l=0.18u ng=2
xm9be outb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* ---- estimated wire loads (kit cparasitic; d2s stays schematic in this release, design review RV-3) ----
* inputs: about 25 um of Metal2 from the ring's node pins: 3 fF each; inner nets 1 fF; outputs 2 fF
xwi1 inp vss cparasitic c=3f
xwi2 inn vss cparasitic c=3f
xwp1 on vss cparasitic c=1f
xwp2 op vss cparasitic c=1f
xwc1 cp vss cparasitic c=1f
xwc2 cn vss cparasitic c=1f
xwv1 vs vss cparasitic c=1f
xwa1 da vss cparasitic c=1f
xwa2 ya1 vss cparasitic c=1f
xwa3 sa vss cparasitic c=1f
xwa4 ya2 vss cparasitic c=1f
xwa5 na vss cparasitic c=1f
xwb1 db vss cparasitic c=1f
xwb2 yb1 vss cparasitic c=1f
xwb3 sb vss cparasitic c=1f
xwb4 yb2 vss cparasitic c=1f
xwb5 nb vss cparasitic c=1f
xwo1 out vss cparasitic c=2f
xwo2 outb vss cparasitic c=2f

.ends d2s
