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
* Figures (schematic; block-level design runs, decks not kept in the project: clk from a pulse with 30 ps edges through a kit
* sg13g2_inv_2 with 50 fF on clk, en through two kit inverters from a 100 ps edge, div8 loaded by a kit
* inv_1 and 5 fF; 8 clk rises counted between every pair of div8 rises over 21 div8 periods; 2 ps max step):
*   typ 2.0 GHz, fast 2.6 GHz, slow 1.6 GHz, slow_cold 1.6 GHz: divides by exactly 8.
*   highest clock that still divides by 8 (25 MHz steps), and margin over the requirement:
*     typ        2.775 GHz (fails at 2.800)   +39% over 2.0 GHz
*     fast       4.500 GHz (fails at 4.525)   +73% over 2.6 GHz
*     slow       1.675 GHz (fails at 1.700)   +4.7% over 1.6 GHz
*     slow_cold  1.625 GHz (fails at 1.650)   +1.6% over 1.6 GHz
*   At slow and slow_cold the first stage stops toggling on every clk edge; the limit is the clk edge that
*   an inv_2 makes into 50 fF: the same prescaler passes 1.75 GHz at slow_cold with an inv_8 clock driver.
*   en low: div8 stays at 0 V over 20 running clk periods (all corners). After en rises, the first div8 rise
*   follows the 4th clk rise (all corners); clk to div8 ripple delay 0.38 ns fast, 0.58 ns typ, 0.95-0.97 ns
*   slow / slow_cold. Supply current 77 uA at 1.0 GHz and 153 uA at 2.0 GHz (typ), 228 uA at 2.6 GHz (fast).
*
.subckt prescaler vdd vss en clk div8
* stage 1: the kit's smallest reset flop, fast enough for the band search at vsg 0.8 V (limits above);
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
