* d2s -- differential-to-CMOS buffer for one ring node pair (fifth cut, candidate A1; schematic)
*
* Ports: vdd vss en inp inn out outb
*   inp, inn  one ring node pair: near-sine, about 0.71 V differential peak-to-peak at typ code 0, common
*             mode 0.86 to 1.11 V over the corners, 0.55 to 2.2 GHz over the corners and the tuning range
*   en        the macro's enable (high: run); the self-biases are released a few ns after en rises
*   out       rail to rail, high while inp > inn (path A, reads inp); held high while en is low
*   outb      rail to rail, high while inn > inp (path B, reads inn); held high while en is low
* Each path, four inversions: a kit MIM couples one ring node into a CMOS inverter self-biased at its own
* trip point by a kit rhigh feedback resistor and kept nearly linear (output about 0.6 V peak-to-peak), so
* its threshold offset is cancelled; a second MIM-coupled self-biased inverter, which clips (its residual
* offset is its threshold shift over 1 + VDD/(pi A), A its 0.2-0.3 V input amplitude); a DC-coupled
* inverter that steepens the edge; then a NAND with the release signal driving the load (its PMOS gives
* the rising edge the phase row reads). The stage nets are ya1 ya2 (path A) and yb1 yb2 (path B).
* biasn: the macro's tail bias, not read by this candidate
.subckt d2s vdd vss en biasn inp inn out outb

* ---- release: en delayed by an rhigh-MIM RC (about 80 kOhm x 25 fF, 2 ns) and squared by two inverters;
* enbd high (rel low) shorts every self-bias and holds the outputs high
xrr en enr vss rhigh w=0.5u l=30u
xcr enr vss cap_cmim w=4u l=4u
xmr1 enbd enr vss vss sg13_lv_nmos w=0.3u l=0.13u
xmr2 enbd enr vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmr3 rel enbd vss vss sg13_lv_nmos w=0.6u l=0.13u
xmr4 rel enbd vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* ---- path A: out high while inp > inn (reads inp, four inversions) ----
* 3 um MIM (about 14 fF): most of the node's swing reaches xa1; the larger part of the 11 fF input load
xcca1 inp xa1 cap_cmim w=3u l=3u
* first stage: L = 0.2 um keeps the length draw off its gain; 1.5/3 um give about 0.3 V amplitude at ya1
* (0.26 to 0.87 V at typ code 0): nearly linear, so its own threshold offset is cancelled
xma1n ya1 xa1 vss vss sg13_lv_nmos w=1.5u l=0.2u
xma1p ya1 xa1 vdd vdd sg13_lv_pmos w=3u l=0.2u
* 40 um rhigh (about 110 kOhm): its input high-pass (Rf/(1+A) with the MIM) sits near 0.3 GHz, so the
* stage adds little phase lead at 1.24 GHz that the resistor's spread could move
xrfa1 ya1 xa1 vss rhigh w=0.5u l=40u
xsa1n ya1 enbd xa1 vss sg13_lv_nmos w=0.3u l=0.13u
xsa1p ya1 rel xa1 vdd sg13_lv_pmos w=0.3u l=0.13u
* 4 um MIM (about 25 fF), about three times the second stage's gate: little of ya1's swing lost
xcca2 ya1 xa2 cap_cmim w=4u l=4u
* second stage 2/4 um: its threshold sigma (about 4 mV) is what the clipping leaves partly uncancelled
xma2n ya2 xa2 vss vss sg13_lv_nmos w=2u l=0.13u
xma2p ya2 xa2 vdd vdd sg13_lv_pmos w=4u l=0.13u
* 25 um rhigh (about 68 kOhm): settles the clipping stage's bias within the valid time
xrfa2 ya2 xa2 vss rhigh w=0.5u l=25u
xsa2n ya2 enbd xa2 vss sg13_lv_nmos w=0.3u l=0.13u
xsa2p ya2 rel xa2 vdd sg13_lv_pmos w=0.3u l=0.13u
* third stage, DC-coupled: steepens ya2's edge for the NAND (fan-out about 2)
xma4n za ya2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xma4p za ya2 vdd vdd sg13_lv_pmos w=3u l=0.13u
* output NAND(za, rel): drives 50 fF, the 2 fF wire and one gate; 6 um PMOS for the rising edge
xma3p out za vdd vdd sg13_lv_pmos w=6u l=0.13u
xma3r out rel vdd vdd sg13_lv_pmos w=1u l=0.13u
xma3n out za ma3 vss sg13_lv_nmos w=2.5u l=0.13u
xma3m ma3 rel vss vss sg13_lv_nmos w=2.5u l=0.13u

* ---- path B: outb high while inn > inp (reads inn); path A's devices, separate instances ----
xccb1 inn xb1 cap_cmim w=3u l=3u
xmb1n yb1 xb1 vss vss sg13_lv_nmos w=1.5u l=0.2u
xmb1p yb1 xb1 vdd vdd sg13_lv_pmos w=3u l=0.2u
xrfb1 yb1 xb1 vss rhigh w=0.5u l=40u
xsb1n yb1 enbd xb1 vss sg13_lv_nmos w=0.3u l=0.13u
xsb1p yb1 rel xb1 vdd sg13_lv_pmos w=0.3u l=0.13u
xccb2 yb1 xb2 cap_cmim w=4u l=4u
xmb2n yb2 xb2 vss vss sg13_lv_nmos w=2u l=0.13u
xmb2p yb2 xb2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xrfb2 yb2 xb2 vss rhigh w=0.5u l=25u
xsb2n yb2 enbd xb2 vss sg13_lv_nmos w=0.3u l=0.13u
xsb2p yb2 rel xb2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmb4n zb yb2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xmb4p zb yb2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmb3p outb zb vdd vdd sg13_lv_pmos w=6u l=0.13u
xmb3r outb rel vdd vdd sg13_lv_pmos w=1u l=0.13u
xmb3n outb zb mb3 vss sg13_lv_nmos w=2.5u l=0.13u
xmb3m mb3 rel vss vss sg13_lv_nmos w=2.5u l=0.13u

* ---- estimated wire loads (kit cparasitic; d2s stays schematic in this release, design review RV-3) ----
* inputs: about 25 um of Metal2 from the ring's node pins: 3 fF each; inner nets 1 fF; outputs 2 fF
xwi1 inp vss cparasitic c=3f
xwi2 inn vss cparasitic c=3f
xwa1 xa1 vss cparasitic c=1f
xwa2 ya1 vss cparasitic c=1f
xwa3 xa2 vss cparasitic c=1f
xwa4 ya2 vss cparasitic c=1f
xwa5 za vss cparasitic c=1f
xwb1 xb1 vss cparasitic c=1f
xwb2 yb1 vss cparasitic c=1f
xwb3 xb2 vss cparasitic c=1f
xwb4 yb2 vss cparasitic c=1f
xwb5 zb vss cparasitic c=1f
xwo1 out vss cparasitic c=2f
xwo2 outb vss cparasitic c=2f

.ends d2s
