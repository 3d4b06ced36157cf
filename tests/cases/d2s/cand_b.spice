* d2s -- differential-to-CMOS buffer for one ring node pair (fifth cut, candidate B; schematic)
*
* Ports: vdd vss en inp inn out outb
*   inp, inn  one ring node pair: near-sine, about 0.71 V differential peak-to-peak at typ code 0, common
*             mode 0.86 to 1.11 V over the corners, 0.55 to 2.2 GHz over the corners and the tuning range
*   en        the macro's enable (high: run); the self-biases are released a few ns after en rises
*   out       rail to rail, high while inp > inn (path A); held high while en is low
*   outb      rail to rail, high while inn > inp (path B); held high while en is low
* How it works: both ring nodes are AC-coupled (kit MIM) into one small NMOS pair with kit rppd loads and
* an rppd tail, its gates biased inside the cell by a replica (a diode copy of a pair device over a copy of
* the tail resistor, fed from vdd by an rhigh), so the ring's common mode never reaches it. The pair's offset
* is only a DC shift of its outputs on and op, which the next couplings remove; its delay is its load
* resistors' RC, which matches far better than a transistor's drive. Each pair output is AC-coupled into a
* CMOS inverter held at its own threshold by a kit rhigh feedback resistor (ya1, yb1): it swings only part
* of the rails, so it cancels most of its own offset. A plain inverter (ya2, yb2) and a NAND with the
* release signal make the edge rail to rail into the load. Only the outputs' rising edges are read, so the
* devices that make them (self-biased PMOS, inverter NMOS, NAND PMOS) are the strong ones.
* Path A reads on (falls while inp rises; three inversions follow), path B reads op.
* The block bench's stage shares: share1 = pre-amp + self-biased inverter, share2 = inverter, share3 = NAND.
* biasn: the macro's tail bias, not read by this candidate
.subckt d2s vdd vss en biasn inp inn out outb

* ---- release: en delayed by an rhigh-MIM RC (about 160 kOhm x 25 fF, 4 ns) and squared by two inverters;
* enbd high (rel low) shorts both self-biases and holds the outputs high
xrr en enr vss rhigh w=0.5u l=60u
xcr enr vss cap_cmim w=4u l=4u
xmr1 enbd enr vss vss sg13_lv_nmos w=0.3u l=0.13u
xmr2 enbd enr vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmr3 rel enbd vss vss sg13_lv_nmos w=0.6u l=0.13u
xmr4 rel enbd vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* ---- pre-amp bias: vg = Vgs of a pair copy at a quarter of a pair device's current + the tail's drop
xbr1 vdd vg vss rhigh w=0.5u l=12u
* about 33 kOhm: some 10 uA into the replica at typ
xbm vg vg vsr vss sg13_lv_nmos w=0.5u l=0.26u
* a quarter of a pair device: the pair's current density at a quarter of one device's current
xbr2 vsr vss vss rppd w=0.5u l=40u
* eight times the tail resistor, so the pair's sources sit where vsr sits

* ---- pre-amp: inputs AC-coupled, so the ring's common mode (0.86 to 1.11 V) does not move the pair ----
xcip inp gp cap_cmim w=3u l=3u
* 14 fF over about 5 fF of gate: the ring sees about 4 fF in series (9.9 fF a node with the wire estimate)
xcin inn gn cap_cmim w=3u l=3u
xrgp vg gp vss rhigh w=0.5u l=75u
* 200 kOhm with 19 fF: 4 ns, far below the band; only DC flows, so its mismatch does not count
xrgn vg gn vss rhigh w=0.5u l=75u
xpp on gp vs vss sg13_lv_nmos w=2u l=0.26u
* 2/0.26: long enough to stay near linear over the 0.7 V pk-pk input (its offset then stays a DC shift)
xpn op gn vs vss sg13_lv_nmos w=2u l=0.26u
xrt vs vss vss rppd w=0.5u l=5u
* tail: about 2.6 kOhm, some 70 uA at typ; a resistor needs no headroom
xrlp vdd on vss rppd w=0.5u l=30u
* loads about 15.6 kOhm: differential gain about 2; their RC is most of the pre-amp's delay
xrln vdd op vss rppd w=0.5u l=30u

* ---- path A: out high while inp > inn (reads on) ----
xcca1 on xa1 cap_cmim w=3.6u l=3.6u
* 19 fF over about 5 fF of inverter gate
xma1n ya1 xa1 vss vss sg13_lv_nmos w=1.4u l=0.18u
* self-biased inverter: area for a small threshold spread, L 0.18 um for gain at about 35 uA
xma1p ya1 xa1 vdd vdd sg13_lv_pmos w=2.8u l=0.18u
* its PMOS makes ya1's rising edge, which becomes out's rising edge: twice the NMOS
xrfa1 ya1 xa1 vss rhigh w=0.5u l=30u
* 82 kOhm feedback: holds mean(xa1) = mean(ya1) at the inverter's own threshold
xsa1n ya1 enbd xa1 vss sg13_lv_nmos w=0.3u l=0.13u
* release switches: short the feedback while en is low
xsa1p ya1 rel xa1 vdd sg13_lv_pmos w=0.3u l=0.13u
xma2n ya2 ya1 vss vss sg13_lv_nmos w=3u l=0.13u
* inverter, NMOS-strong: its NMOS makes the edge that becomes out's rising edge; 3 um for its threshold spread
xma2p ya2 ya1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
* output NAND(ya2, rel): PMOS 5 um makes out's rising edge into 50 fF; the NMOS stack makes the falling
* edge, which the phase row does not read, 3 um for the full-swing checks
xma3p out ya2 vdd vdd sg13_lv_pmos w=5u l=0.13u
xma3r out rel vdd vdd sg13_lv_pmos w=1u l=0.13u
xma3n out ya2 ma3 vss sg13_lv_nmos w=3u l=0.13u
xma3m ma3 rel vss vss sg13_lv_nmos w=3u l=0.13u

* ---- path B: outb high while inn > inp (reads op); path A's devices, separate instances ----
xccb1 op xb1 cap_cmim w=3.6u l=3.6u
xmb1n yb1 xb1 vss vss sg13_lv_nmos w=1.4u l=0.18u
xmb1p yb1 xb1 vdd vdd sg13_lv_pmos w=2.8u l=0.18u
xrfb1 yb1 xb1 vss rhigh w=0.5u l=30u
xsb1n yb1 enbd xb1 vss sg13_lv_nmos w=0.3u l=0.13u
xsb1p yb1 rel xb1 vdd sg13_lv_pmos w=0.3u l=0.13u
xmb2n yb2 yb1 vss vss sg13_lv_nmos w=3u l=0.13u
xmb2p yb2 yb1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmb3p outb yb2 vdd vdd sg13_lv_pmos w=5u l=0.13u
xmb3r outb rel vdd vdd sg13_lv_pmos w=1u l=0.13u
xmb3n outb yb2 mb3 vss sg13_lv_nmos w=3u l=0.13u
xmb3m mb3 rel vss vss sg13_lv_nmos w=3u l=0.13u

* ---- estimated wire loads (kit cparasitic; d2s stays schematic in this release, design review RV-3) ----
* inputs: about 25 um of Metal2 from the ring's node pins: 3 fF each; inner nets 1 fF; outputs 2 fF
xwi1 inp vss cparasitic c=3f
xwi2 inn vss cparasitic c=3f
xwg1 gp vss cparasitic c=1f
xwg2 gn vss cparasitic c=1f
xwp1 on vss cparasitic c=1f
xwp2 op vss cparasitic c=1f
xwa1 xa1 vss cparasitic c=1f
xwa2 ya1 vss cparasitic c=1f
xwa4 ya2 vss cparasitic c=1f
xwb1 xb1 vss cparasitic c=1f
xwb2 yb1 vss cparasitic c=1f
xwb4 yb2 vss cparasitic c=1f
xwo1 out vss cparasitic c=2f
xwo2 outb vss cparasitic c=2f

.ends d2s
