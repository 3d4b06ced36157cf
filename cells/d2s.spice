* d2s -- differential-to-CMOS buffer for one ring node pair (second cut; schematic)
*
* Ports: vdd vss inp inn biasn out outb
*   inp, inn  one ring node pair: near-sine, about 0.75 V differential peak-to-peak, common mode about
*             VDD - 0.2 V, 0.55 to 1.95 GHz over the corners and the tuning range
*   biasn     the ring's tail bias (bias block: diode NMOS W=3.2u L=0.5u at 50 uA, 15.6 uA per um at L=0.5u)
*   out       rail to rail, high while inp > inn (path A)
*   outb      rail to rail, high while inn > inp (path B)
* Two identical paths with the inputs swapped, so out and outb have the same delay and their rising edges
* sit 180 degrees apart. Each path: NMOS pair with a PMOS mirror load (tail on biasn), then two CMOS
* inverters. Each input sees one diode-side and one output-side pair gate, so inp and inn load the ring
* equally.
*
* Why these sizes: a spacing of two phases is the difference of two buffers' delays, and every device's
* offset turns into time through the slope of the node it drives (the first cut's delay sigma was about
* 8 ps: failures.md F5). This cut spends more area where the offset meets a slow edge (longer pair, mirror
* and first-inverter NMOS) and more tail current for a faster mirror-node edge, within about 12 fF per
* input and about 0.45 mA a buffer. The sizes come from a sensitivity-guided search over fixed-seed
* mismatch samples of the whole macro at typical, code 0.
* Figures (schematic, whole macro, signoff run signoff/jinvo.toml): see the README's results table (rows
* phase, current, function, swing); the search's own runs are not kept in the project.
.subckt d2s vdd vss inp inn biasn out outb

* ---- path A: out high while inp > inn ----
* pair: L = 0.25 um (not minimum) for a smaller threshold spread at a modest gate area (0.44 um2 a
* device); the threshold at this length also keeps the tail node low enough for the mirror's diode side.
xm1a da inp sa vss sg13_lv_nmos w=1.76u l=0.25u ng=2
xm2a oa inn sa vss sg13_lv_nmos w=1.76u l=0.25u ng=2
* mirror: L = 0.3 um for matching; the output side 11% wider than the diode side, which moves the output
* node's mid-swing onto the first inverter's threshold, where the edge is fastest.
xm3a da da vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2
xm4a oa da vdd vdd sg13_lv_pmos w=4.44u l=0.3u ng=2
* tail: L = 0.5 um as the bias diode; 5.9 um carries about 92 uA, for a fast mirror-node edge.
xm5a sa biasn vss vss sg13_lv_nmos w=5.9u l=0.5u ng=2
* first inverter: its input edge is the slowest in the path, so its NMOS is long (0.23 um) for a smaller
* threshold spread; the PMOS at minimum length sets the threshold high, where the mirror node swings.
xm6a ya oa vss vss sg13_lv_nmos w=1.8u l=0.23u ng=2
xm7a ya oa vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=2
* output inverter: drives 50 fF plus one kit gate rail to rail up to about 2 GHz.
xm8a out ya vss vss sg13_lv_nmos w=1.9u l=0.13u ng=2
xm9a out ya vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2

* ---- path B: outb high while inn > inp (path A with the inputs swapped) ----
xm1b db inn sb vss sg13_lv_nmos w=1.76u l=0.25u ng=2
xm2b ob inp sb vss sg13_lv_nmos w=1.76u l=0.25u ng=2
xm3b db db vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2
xm4b ob db vdd vdd sg13_lv_pmos w=4.44u l=0.3u ng=2
xm5b sb biasn vss vss sg13_lv_nmos w=5.9u l=0.5u ng=2
xm6b yb ob vss vss sg13_lv_nmos w=1.8u l=0.23u ng=2
xm7b yb ob vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=2
xm8b outb yb vss vss sg13_lv_nmos w=1.9u l=0.13u ng=2
xm9b outb yb vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2

.ends d2s
