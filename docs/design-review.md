# Design review table

The project's own record of the findings against the plan: the first review's DR-1 to DR-10 (the
design review of the plan) and the cases of the second review (issue "Cases from a second review of the
plan"), each with the run that shows it handled and its status. Every figure is a schematic simulation
(no block is drawn yet) from the run named; "signoff run" is `signoff run signoff/jinvo.toml` as CI
runs it, and its figures are in build/signoff/jinvo/report.json after the run.

| finding | what was done | run that shows it | status |
|---|---|---|---|
| DR-1: a bare triode PMOS load cannot carry the tail current at vsg 0.6 V; the ring latches | Each load is a kit rppd (10 x 2 um) in parallel with the triode PMOS (W/L = 20); the rppd carries the tail current when the PMOS saturates. | band's tune_down runs from the DC point with en rising at every corner; function_typ at vsg 0.6 V (tb_vco, typical); tb_vco prints the DC point (dc_biasn_v, dc_held_ring_cm_v, tail margins held and running). | handled on the schematic; see the results table in the README |
| DR-2: with a fixed tail, tuning to vsg 1.0 V removes the loop gain | The rppd holds R within about +40/-22% over 0.6-1.0 V; pair W = 40 um for a DC gain of at least 2 at vsg 1.0 V at the fast corner. | ac_cell at vsg 0.6, 0.8 and 1.0 V at every corner: rows cell_dc_gain and cell_gain_45. | handled on the schematic |
| DR-3: the band budget was worked at typical capacitors only | Unit of 2 x 2 um MIM with a W = 1 um switch, a fixed 3.6 x 3.6 um MIM on each node (tracks the cap corner); span about 2.1 at typical; the band's ends at slow and fast each clear 1.00 GHz by about 17%. | band at every corner prints span, max_step_pct (with the code where it falls) and code_1ghz; rows band_step, band_low, band_high. | handled on the schematic; the extracted rows wait for the layout |
| DR-4: the start-up row could not fail | Start-up ends where every later cycle holds its period within 2% and its swing within 10% of the last 10 cycles; no value under 300 mV or with fewer than 10 settled cycles (benches/wave.py). | tests/held_off.sh: the whole macro with en held low (tests/cases/tb_vco_held_off.sp) gives no start-up value; make test. | handled |
| DR-5: the search ignored en and a dead ring | band_search synchronises en, holds in reset while it is low and restarts on each rise; a window under target/4 raises fail and restarts. | tests/band_pick.sh: +dead (fail, no done), +live_at=500, +en_drop at cycles 100 and 3000; make test. The no-clk_ref case belongs to the logic bench around the model, not built yet. | handled for en and a dead ring; no-clk_ref case pending (logic bench) |
| DR-6: the final compare could keep the farther code | The two bracketing codes are counted over 64 windows (15-bit counter). | tests/band_pick.sh: tables with 1.00 GHz half way between two codes within +-0.1%; band runs the search on the measured table at every corner (row search uses the model, not built yet). The sweep of the wrong-pick zone's width is part of the logic bench, not built yet. | handled in the RTL; the width sweep pending (logic bench) |
| DR-7: two unrelated clocks, and the flow would time one | RTL: resets synchronised into each domain, the window enable through two flops, the count read as a Gray-coded bus only while it stands still. | The flow bench (SDC with clk_ref 40 ns, div8 3.0 ns, asynchronous groups) is not built yet. | pending (flow) |
| DR-8: CI would not fit in 30 minutes | Bank bits written with m = 2^k; phase dummies are kit inverter inputs; band sweep in two ngspice processes a corner at 5 ps steps; mismatch only at code 0. | The README's table of runs and seconds, measured in signoff run. | handled; see the README |
| DR-9: the buffers were budgeted at 1.6 GHz | Buffers rail to rail up to 2.2 GHz (their own bench); the macro's current is counted at code 0, typical. | Row function at fast, code 0 (1.6 GHz) and function_typ at typical, code 0, vsg 1.0 V (1.68 GHz); row current at code 0. | handled on the schematic |
| DR-10: a dead ring could pass the tuning rows | Every frequency comes from wave.settle: at least 10 settled cycles, or no value and the run fails. | band prints settled_codeNN for each sweep point and settled_vsg0p6 / settled_vsg1p0 for the tuning runs. | handled |
| Second review, case 1: no corner pairs low load resistance with heat, where the ring's gain is least | The case held for the plan (a DC gain of 1.5 at fast, cold, falling about 11% with heat, would end under sqrt(2)). In this design the cell's DC gain at vsg 1.0 V is 1.98 at fast (-20 C) and 1.92 at ff, 1.32 V, 85 C, bcs; its gain at the 45-degree point 1.33 and 1.29: the rppd holds R, and the weakly inverted pair loses little gm with heat. The case stays as the project's own corner fast_hot in signoff/jinvo.toml, where every row runs. | CI run of 2026-12-25 (clean clone) at fast_hot: ac_cell (cell_dc_gain 1.92, cell_gain_45 1.29 at vsg 1.0 V), tb_vco (swing at least 700 mV, start-up at most 7.4 ns, divides by 8), band (0.996 GHz calibrated at code 18, band 0.79-1.53 GHz, steps at most 2.9%, tuning -15% / +19%). | handled |
