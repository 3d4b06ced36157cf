* bias: the tail-current mirror reference of the Jinvo ring VCO (first cut; schematic)
*
* Ports: vdd vss iref biasn
*   iref   the bench reference current, 50 uA into this pin (a current source from vdd)
*   biasn  gate line of every NMOS tail (ring cells, d2s buffers); its DC level is the diode's VGS
*   vdd    not used by a device here; kept so every analog block has the same supply pins
*
* Function: a diode-connected sg13_lv_nmos (W=3.2 um in two 1.6 um fingers, L=0.5 um) takes iref; a ring
* tail of eleven such diodes (W=35.2 um, ng=22) then mirrors about 0.52 mA. biasn is the diode's gate voltage through an
* RC low-pass (kit rppd + kit cap_cmim) so that the tails' gate kick and supply noise do not reach the diode.
* No DC current flows in the filter resistor, so biasn equals the diode's VGS.
*
* Filter: R = 5.0 kOhm (typical; 4.5 to 5.5 kOhm over the res corners), C = 1.5 pF plus the tails' gate
* capacitance. Corner 14 to 19 MHz (AC, biasn over the diode node, gate loads on biasn): five to seven times
* below 100 MHz, 16 dB down at 100 MHz and 42 dB down at 2 GHz (typical). A lower corner was tried
* (10 kOhm: about 9 MHz) and settled too slowly: after a 100 ns supply ramp biasn was within 0.1% only 120 ns
* after the ramp at typical. The start-up time is set by (R + 1/gm of the diode) times C, so C is kept large
* (against the tails' gate kick) and R small.
*
* Figures (schematic):
*   biasn of this version, printed by tb_vco as dc_biasn_v (signoff run signoff/jinvo.toml): 0.506 V typ,
*   0.552 V slow, 0.566 V slow_cold, 0.463 V fast.
*   Block-level design runs (decks not kept in the project), on the first sketch with a one-finger
*   W=1.6 um diode (twice this version's current density): filter corner 14-19 MHz; start-up after a 100 ns
*   supply ramp with iref ramping too, biasn within 0.1% of its final value 49 ns (fast) to 87 ns (slow)
*   after the ramp; with iref switched on only at the ramp's end, within 1% after 62 to 91 ns.
*
.subckt bias vdd vss iref biasn
* reference diode: two fingers of 1.6 um x 0.5 um, the same finger as the tails, so each tail finger
* pair mirrors it 1:1; two fingers (not one) halve the current density, lowering the tails' Vdsat for the
* headroom at slow_cold
* (failures.md); L=0.5 um as in the tails, for output resistance and matching (short L shows reverse
* short-channel Vt)
xm1 iref iref vss vss sg13_lv_nmos w=3.2u l=0.5u ng=2
* filter R: 5 kOhm, carries no DC current; narrow (0.5 um) to stay short; with C sets the 14-19 MHz corner
xr1 iref biasn vss rppd w=0.5u l=9.5u
* filter C: 1.5 pF MIM to vss, about four times the tails' gate capacitance, so one tail's kick divides down;
* top plate on biasn
xc1 biasn vss cap_cmim w=31.6u l=31.6u
.ends bias
