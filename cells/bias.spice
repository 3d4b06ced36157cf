* bias: the tail-current mirror reference of the Jinvo ring VCO (schematic; second cut)
*
* Ports: vdd vss iref biasn
*   iref   the bench reference current, 50 uA into this pin (a current source from vdd)
*   biasn  gate line of every NMOS tail (four ring cells, eight d2s paths); its DC level is the VGS of
*          an NMOS at the tails' current density
*   vdd    supply of the PMOS mirror
*
* Function: iref's diode M1 is mirrored 1:1 by M2 into the PMOS diode P1; P2 (three times P1) drives
* 150 uA into the biasn diode M4, which has the density of the old 50 uA diode and of the ring tails, so
* every tail mirrors it as before (a ring tail, W = 35.2 um, about 0.52 mA).
*
* Why (design review RV-1): when en rises, the hold-down lets go, the ring's common mode rises by about
* 0.12 V, and the tails' drain-gate capacitance kicks biasn by about 16 mV (fast). The first cut filtered
* biasn through 5 kOhm and 1.5 pF from a 50 uA diode, so the kick relaxed over 20-25 ns and the swing and
* start-up figures moved with the record's length. Now biasn sits on a diode of three times the current
* (three times its gm) with no series resistor and no extra capacitance: the tails' own gates (about
* 2.2 pF, an estimate) are the line's capacitance, so the kick decays in about 1 ns (2.2 pF over about
* 2 mS, an estimate). Scratch runs of the whole macro at fast, code 0, vsg 0.8 V (tb_vco, schematic):
* biasn within 1% of its running value 14.7 ns after en in the first cut; 7.4 ns with the 50 uA diode
* alone on biasn; 3.8 ns with a 100 uA diode; 2.5 ns with this cut. On the extracted core at every
* corner: 2.4 to 3.8 ns (docs/design-review.md, RV-1). Cost: 200 uA more supply current.
*
.subckt bias vdd vss iref biasn
* reference diode: two fingers of 1.6 um x 0.5 um (the tails' finger), 15.6 uA/um; L = 0.5 um as in the
* tails, for output resistance and matching
xm1 iref iref vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2
* 1:1 copy of the reference into the PMOS mirror; its drain sits near vdd - 0.6 V, close to M1's VGS, so
* the copy is accurate without a cascode
xm2 pd iref vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2
* PMOS mirror 1:3 (same finger, 2 um x 0.5 um): 50 uA in, 150 uA out; L = 0.5 um for matching and output
* resistance; P2's source-drain (vdd - biasn, 0.5 to 0.85 V) stays well above its Vdsat at 1.08 V
xp1 pd pd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xp2 biasn pd vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6
* biasn diode: six fingers of 1.6 um x 0.5 um at 150 uA, the density of M1 and of the tails; its gm
* (about 2 mS) is the bias line's low impedance
xm4 biasn biasn vss vss sg13_lv_nmos w=9.6u l=0.5u ng=6
* estimated wire load of the biasn line (kit cparasitic; the block stays schematic, design review RV-3):
* about 200 um of Metal2 along the ring's four tails and the four buffers, about 0.12 fF/um
xw1 biasn vss cparasitic c=25f
.ends bias
