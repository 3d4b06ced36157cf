* cap_bank -- 5-bit binary-weighted coarse band capacitor on one ring node (first cut; schematic).
*
* Bit k is 2^k identical units; a unit is one cap_cmim from the node to an NMOS switch to vss, gate high =
* capacitor on. Whole units in every bit make the off-switch parasitics scale with the weight, so the MSB
* step equals the others (architecture, "The band budget binds"). A fixed cap_cmim carries part of C0, so
* the ratio dC/C0 tracks the kit's cap corner. Units are written with m = 2^k: one mismatch draw a bit,
* which the bank affords; the layout draws them as separate units and LVS merges them.
*
* Ports: node vss b0 b1 b2 b3 b4
.subckt cap_bank node vss b0 b1 b2 b3 b4
* Unit capacitor: 2 um x 2 um of MIM, about 6.3 fF; the off switch's drain (about 0.5 fF) in series
* leaves about 0.45 fF in C0, so the unit adds about 5.8 fF when on. MIM.a width >= 1.14 um and MIM.f
* area >= 1.3 um2 hold. Switch: W = 0.5 um, L = 0.13 um, about 2.8 kOhm on at 1.2 V, R_on*C about 18 ps
* (0.09 rad at 0.8 GHz, near the band's bottom, where most switches are on). The 1 um switch of the first
* cut left twice the off capacitance in C0: halving it raised the band's top by 7.4% at slow (band bench,
* docs/failures.md F32), the margin the drawn wiring had taken (design review RV-12).
xc0 node m0 cap_cmim w=2u l=2u m=1
xs0 m0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1
xc1 node m1 cap_cmim w=2u l=2u m=2
xs1 m1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u m=2
xc2 node m2 cap_cmim w=2u l=2u m=4
xs2 m2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4
xc3 node m3 cap_cmim w=2u l=2u m=8
xs3 m3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=8
xc4 node m4 cap_cmim w=2u l=2u m=16
xs4 m4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16
* Fixed share of C0: the first cut's 3.6 x 3.6 um (about 20 fF) was the room that the drawn wiring
* spends (design review RV-7). The extracted core carries about 31 fF of wiring a node where the schematic
* estimated 10 fF, so the fixed MIM is trimmed to the smallest the bank's drawing keeps (1.6 x 1.6 um,
* about 4 fF); C0 still ends above its schematic value (docs/failures.md F16). Being MIM, it moves with
* the unit over the cap corners.
xcf node vss cap_cmim w=1.6u l=1.6u
.ends cap_bank
