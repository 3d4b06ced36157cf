* d2s -- differential-to-CMOS buffer for one ring node pair (fifth-cut starting point A0; schematic)
*
* Ports: vdd vss en inp inn out outb
*   inp, inn  one ring node pair: near-sine, about 0.71 V differential peak-to-peak at typ code 0, common
*             mode about VDD - 0.2 V, 0.55 to 2.2 GHz over the corners and the tuning range
*   en        the macro's enable (high: run); the self-biases are released a few ns after en rises
*   out       rail to rail, high while inp > inn (path A); held high while en is low
*   outb      rail to rail, high while inn > inp (path B); held high while en is low
* Each path: a kit MIM couples one ring node into a CMOS inverter self-biased at its own threshold by a
* kit rhigh feedback resistor, so the node's mean sits at that inverter's trip point whatever its
* threshold offset; a second stage the same way; then a NAND with the release signal, which forces
* the output while the self-biases are held. Path A reads inn (three inversions), path B reads inp.
* biasn: the macro's tail bias, not read by this candidate
.subckt d2s vdd vss en biasn inp inn out outb

* ---- release: en delayed by an rhigh-MIM RC (about 160 kOhm x 25 fF, 4 ns) and squared by two inverters;
* enbd high (rel low) shorts every self-bias and holds the outputs high
xrr en enr vss rhigh w=0.5u l=60u
xcr enr vss cap_cmim w=4u l=4u
xmr1 enbd enr vss vss sg13_lv_nmos w=0.3u l=0.13u
xmr2 enbd enr vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmr3 rel enbd vss vss sg13_lv_nmos w=0.6u l=0.13u
xmr4 rel enbd vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* ---- path A: out high while inp > inn (reads inn) ----
xcca1 inn xa1 cap_cmim w=3.6u l=3.6u
xma1n ya1 xa1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xma1p ya1 xa1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xrfa1 ya1 xa1 vss rhigh w=0.5u l=30u
xsa1n ya1 enbd xa1 vss sg13_lv_nmos w=0.3u l=0.13u
xsa1p ya1 rel xa1 vdd sg13_lv_pmos w=0.3u l=0.13u
xcca2 ya1 xa2 cap_cmim w=2.6u l=2.6u
xma2n ya2 xa2 vss vss sg13_lv_nmos w=1u l=0.13u
xma2p ya2 xa2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xrfa2 ya2 xa2 vss rhigh w=0.5u l=30u
xsa2n ya2 enbd xa2 vss sg13_lv_nmos w=0.3u l=0.13u
xsa2p ya2 rel xa2 vdd sg13_lv_pmos w=0.3u l=0.13u
* output NAND(ya2, rel): drives 50 fF, the 2 fF wire and one gate
xma3p out ya2 vdd vdd sg13_lv_pmos w=5u l=0.13u
xma3r out rel vdd vdd sg13_lv_pmos w=1u l=0.13u
xma3n out ya2 ma3 vss sg13_lv_nmos w=4u l=0.13u
xma3m ma3 rel vss vss sg13_lv_nmos w=4u l=0.13u

* ---- path B: outb high while inn > inp (reads inp); path A's devices, separate instances ----
xccb1 inp xb1 cap_cmim w=3.6u l=3.6u
xmb1n yb1 xb1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmb1p yb1 xb1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xrfb1 yb1 xb1 vss rhigh w=0.5u l=30u
xsb1n yb1 enbd xb1 vss sg13_lv_nmos w=0.3u l=0.13u
xsb1p yb1 rel xb1 vdd sg13_lv_pmos w=0.3u l=0.13u
xccb2 yb1 xb2 cap_cmim w=2.6u l=2.6u
xmb2n yb2 xb2 vss vss sg13_lv_nmos w=1u l=0.13u
xmb2p yb2 xb2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xrfb2 yb2 xb2 vss rhigh w=0.5u l=30u
xsb2n yb2 enbd xb2 vss sg13_lv_nmos w=0.3u l=0.13u
xsb2p yb2 rel xb2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmb3p outb yb2 vdd vdd sg13_lv_pmos w=5u l=0.13u
xmb3r outb rel vdd vdd sg13_lv_pmos w=1u l=0.13u
xmb3n outb yb2 mb3 vss sg13_lv_nmos w=4u l=0.13u
xmb3m mb3 rel vss vss sg13_lv_nmos w=4u l=0.13u

* ---- estimated wire loads (kit cparasitic; d2s stays schematic in this release, design review RV-3) ----
* inputs: about 25 um of Metal2 from the ring's node pins: 3 fF each; inner nets 1 fF; outputs 2 fF
xwi1 inp vss cparasitic c=3f
xwi2 inn vss cparasitic c=3f
xwa1 xa1 vss cparasitic c=1f
xwa2 ya1 vss cparasitic c=1f
xwa3 xa2 vss cparasitic c=1f
xwa4 ya2 vss cparasitic c=1f
xwb1 xb1 vss cparasitic c=1f
xwb2 yb1 vss cparasitic c=1f
xwb3 xb2 vss cparasitic c=1f
xwb4 yb2 vss cparasitic c=1f
xwo1 out vss cparasitic c=2f
xwo2 outb vss cparasitic c=2f

.ends d2s
