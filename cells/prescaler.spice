* prescaler: ripple divide-by-eight of ph0 for the band search (first cut; schematic)
*
* Ports: vdd vss en clk div8
*   clk   ph0 from buffer 1 (CMOS, 50 fF bench load on it in the macro); this block adds one kit CLK pin
*   en    active high; while en is low all three flops are held reset and div8 stays low
*   div8  clk / 8, the last stage's Q, to band_search
*
* Function: three kit sg13g2_dfrbp_1, each toggling (Q_N to D); stage 1 is clocked by clk, each next stage by
* the previous stage's Q_N, so the Q outputs count up from 000 and div8 first rises on the 4th clk rise after
* en rises, then every 8th. RESET_B is en itself (asynchronous clear, all stages at once).
*
* Figures of the block runs behind it (highest clock that divides by eight at each corner, ripple
* delay, current): the datasheet (docs/datasheet.md, "Design runs behind the sizes").
*
.subckt prescaler vdd vss en clk div8
* stage 1: the kit's smallest reset flop, fast enough for the band search at vsg 0.8 V (limits: the datasheet);
* clocked by clk, toggles on Q_N to D
xf1 q1 q1n clk q1n en vdd vss sg13g2_dfrbp_1
* stage 2: clocked by stage 1's Q_N (rises as Q1 falls), so the three stages count up and div8 starts at 4
xf2 q2 q2n q1n q2n en vdd vss sg13g2_dfrbp_1
* stage 3: clocked by stage 2's Q_N; its Q is div8 (Q drives the output, Q_N stays on the toggle loop)
xf3 div8 q3n q2n q3n en vdd vss sg13g2_dfrbp_1
* estimated wire loads on the stage-to-stage clock nets (kit cparasitic) until the macro is drawn
xw1 q1n vss cparasitic c=2f
xw2 q2n vss cparasitic c=2f
.ends prescaler
