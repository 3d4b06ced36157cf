# Design review table

The project's own record of the findings against the plan: the first review's DR-1 to DR-10 (the
design review of the plan), the cases of the second review (issue "Cases from a second review of the
plan") and the review of the first cut, RV-1 to RV-9 (RV-1 to RV-7 in the issue "Jinvo over corners and
mismatch, then its core drawn and extracted"; RV-5's model fault, RV-6's model bench, RV-8 and RV-9 with
DR-5 to DR-7's runs in the issue "Jinvo's model, the rest of its logic through the OpenROAD flow, and its
datasheet"), RV-10 to RV-20 (issue "Jinvo's eight phases within 6 degrees over mismatch: a fast buffer
that cancels its own offset") and RV-21 to RV-31 (issue "Jinvo's eight phases averaged: two resistor rings
across the buffers' inner nodes, the phase row met with margin"), each with the run that shows it handled and its status; RV-12, RV-20, RV-23 and RV-30 carry the runs of the issue "Jinvo's core redrawn for its margins". RV-32 is the issue "Jinvo's phases and div8 stop at the top of the tuning range with slow transistors and bcs passives", RV-33 the issue "Jinvo's phases and div8 still stop at the top of the tuning range at slow_cold_bcs in mismatch samples". The rows DR-1 to
DR-10 and the second review's case quote the first cut's schematic runs; RV-1 to RV-7 say of each figure
whether it comes from the schematic or the extracted core, and name the run. "signoff run" is `signoff
run signoff/jinvo.toml` (or signoff/ring.toml) as CI runs it; its figures are in
build/signoff/NAME/report.json after the run.

| finding | what was done | run that shows it | status |
|---|---|---|---|
| DR-1: a bare triode PMOS load cannot carry the tail current at vsg 0.6 V; the ring latches | Each load is a kit rppd (10 x 2 um) in parallel with the triode PMOS (W/L = 20); the rppd carries the tail current when the PMOS saturates. | band's tune_down runs from the DC point with en rising at every corner; function_typ at vsg 0.6 V (tb_vco, typical); tb_vco prints the DC point (dc_biasn_v, dc_held_ring_cm_v, tail margins held and running). | handled on the schematic; see the results table in the README |
| DR-2: with a fixed tail, tuning to vsg 1.0 V removes the loop gain | The rppd holds R within about +40/-22% over 0.6-1.0 V; pair W = 40 um for a DC gain of at least 2 at vsg 1.0 V at the fast corner. | ac_cell at vsg 0.6, 0.8 and 1.0 V at every corner: rows cell_dc_gain and cell_gain_45. | handled on the schematic |
| DR-3: the band budget was worked at typical capacitors only | Unit of 2 x 2 um MIM with a W = 1 um switch, a fixed 3.6 x 3.6 um MIM on each node (tracks the cap corner); span about 2.1 at typical; the band's ends at slow and fast each clear 1.00 GHz by about 17%. | band at every corner prints span, max_step_pct (with the code where it falls) and code_1ghz; rows band_step, band_low, band_high. | handled on the schematic; the extracted rows wait for the layout |
| DR-4: the start-up row could not fail | Start-up ends where every later cycle holds its period within 2% and its swing within 10% of the last 10 cycles; no value under 300 mV or with fewer than 10 settled cycles (benches/wave.py). | tests/held_off.sh: the whole macro with en held low (tests/cases/tb_vco_held_off.sp) gives no start-up value; make test. | handled |
| DR-5: the search ignored en and a dead ring | band_search synchronises en, holds in reset while it is low and restarts on each rise; a window under target/4 raises fail and restarts; the first live window after a dead one is counted again (failures.md F20, found by the logic bench). | tests/band_pick.sh (make test): +dead, +live_at=500, +en_drop at cycles 100 and 3000. The logic bench (benches/logic.py, row logic_bench) around every corner's fitted model: cases en_late, en_toggle, rst_mid, dead, revive and no_clk (no clk_ref: the outputs hold code 16, done 0, fail 0) at all five corners, failures 0 of 75 cases (the CI run of 2026-12-25, 21:11 to 21:37 UTC (.ci/run on a clean clone of commit 5ff4901)). | handled |
| DR-6: the final compare could keep the farther code | The two bracketing codes are counted over 64 windows (15-bit counter). | The logic bench's sweep: at each corner's model, 1.00 GHz placed at the places 0.1, 0.3, 0.45, 0.55, 0.7 and 0.9 of the step that brackets it and at -1.5, -0.3, +0.3 and +1.5 counts of the 64-window count from its midpoint, each a whole search: the farther code won only inside +-1.1 counts of the midpoint, the zone that the count resolution explains (3 of 55 sweep searches; widest wrong_zone_pct 0.94% of a step, at fast; the CI run of 2026-12-25, 21:11 to 21:37 UTC (.ci/run on a clean clone of commit 5ff4901)). The model bench's own search at every corner (row search, missed_codes 0 at every corner; the CI run of 2026-12-25, 21:11 to 21:37 UTC (.ci/run on a clean clone of commit 5ff4901)). The planted fault tests/faults/search_farther_code.patch (the compare read the wrong way round) is caught by logic_bench. | handled |
| DR-7: two unrelated clocks, and the flow would time one | RTL: resets synchronised into each domain, the window enable through two flops, the count read as a Gray-coded bus only while it stands still. flow/constraint.sdc: clk_ref 40 ns and div8 3.0 ns; their asynchrony written as exceptions, not as set_clock_groups, because OpenSTA lets clock groups override set_max_delay and then times no crossing at all (failures.md F21): both crossings bounded at 3.0 ns with -ignore_clock_latency (OpenSTA's form of -datapath_only), hold false-pathed both ways; 5% derate, slow and fast Liberty corners. | The flow bench (benches/flow.py, rows flow_setup, flow_hold, flow_route) prints the slack of each clock at each corner and of the Gray bus, and fails when either has no timed path. the CI run of 2026-12-25, 21:11 to 21:37 UTC (.ci/run on a clean clone of commit 5ff4901): setup slack clk_ref 2.29 / 2.72 ns and div8 0.30 / 1.87 ns (slow / fast), hold 0.20 / 0.053 ns and 0.24 / 0.071 ns, the Gray bus 2.29 / 2.72 ns inside its bound, 0 route violations; rows flow_setup, flow_hold and flow_route met. | handled (as exceptions, not clock groups) |
| DR-8: CI would not fit in 30 minutes | Bank bits written with m = 2^k; phase dummies are kit inverter inputs; band sweep in two ngspice processes a corner at 5 ps steps; mismatch only at code 0. | The README's table of runs and seconds, measured in signoff run. | handled; see the README |
| DR-9: the buffers were budgeted at 1.6 GHz | Buffers rail to rail up to 2.2 GHz (their own bench); the macro's current is counted at code 0, typical. | Row function at fast, code 0 (1.6 GHz) and function_typ at typical, code 0, vsg 1.0 V (1.68 GHz); row current at code 0. | handled on the schematic |
| DR-10: a dead ring could pass the tuning rows | Every frequency comes from wave.settle: at least 10 settled cycles, or no value and the run fails. | band prints settled_codeNN for each sweep point and settled_vsg0p6 / settled_vsg1p0 for the tuning runs. | handled |
| Second review, case 1: no corner pairs low load resistance with heat, where the ring's gain is least | The case held for the plan (a DC gain of 1.5 at fast, cold, falling about 11% with heat, would end under sqrt(2)). In this design the cell's DC gain at vsg 1.0 V is 1.98 at fast (-20 C) and 1.92 at ff, 1.32 V, 85 C, bcs; its gain at the 45-degree point 1.33 and 1.29: the rppd holds R, and the weakly inverted pair loses little gm with heat. The case stays as the project's own corner fast_hot in signoff/jinvo.toml, where every row runs. | CI run of 2026-12-25 (clean clone) at fast_hot: ac_cell (cell_dc_gain 1.92, cell_gain_45 1.29 at vsg 1.0 V), tb_vco (swing at least 700 mV, start-up at most 7.4 ns, divides by 8), band (0.996 GHz calibrated at code 18, band 0.79-1.53 GHz, steps at most 2.9%, tuning -15% / +19%). | handled |
| RV-1: start-up was judged against a swing that had not settled (biasn kicked by the tails when en rises, relaxing over 20-25 ns through the bias filter) | Bias second cut (cells/bias.spice): biasn sits on a 150 uA diode fed by a 1:1 NMOS copy of iref and a 1:3 PMOS mirror, with no series resistor and no MIM; the tails' gates are the line's capacitance (failures.md F14). tb_vco prints biasn_settle_ns (en to biasn within 1% of its running value) and swing_drift_pct (the swing over the last 10 periods). | Schematic, tb_vco at fast, code 0, vsg 0.8 V (`signoff sim signoff/jinvo.toml tb_vco --corner fast --samples 0 --at code=0 --at vsg=0.8`, with `--at reclen=2` for twice the record): start_ns 1.70 ns on both records (first cut: 7.4, 12.5 and 15.0 ns on 38, 60 and 80 ns), biasn_settle_ns 2.53 ns (first cut 14.7), swing_drift_pct -0.003 and 0.000. Extracted core, the CI run of commit b1d54ca (clean clone): biasn_settle_ns 2.4 to 3.8 ns and start_ns 0.9 to 3.2 ns over every tb_vco point at every corner (README). | handled |
| RV-2: the measurement code had no tests | tests/test_measure.py (make test): wave.py, tb_vco_post.py and band.py's figures on synthetic records with known answers: a factor of 2 in period or swing, a swapped phase, a phase moved by 10 degrees, every worst-pick in both orders, missing, empty, cut and garbled records. It found five faults, all fixed: settle gave a value for a ring that ran and then died; phase_error_deg skipped a cycle with a missed edge (read 0 degrees); read_wrdata took a line cut mid-number, nan values and a header short of a name; fmt printed nan for float32; tb_vco_post.py printed swing, phase and division figures from a record that never settled. band.py's figures moved into wave.band_figures and wave.tuning_pct, output unchanged. | `make test`: tests/test_measure.py 131 passed, 0 failed (with band_pick.sh and held_off.sh in the total). The tests were also run against 22 slips planted in scratch copies of the measurement code, each caught (a one-off check while they were written; its scripts are not kept). | handled |
| RV-3: blocks that stay schematic carried no wire loads | Estimated wire loads (kit cparasitic) with their reasons beside them: d2s inputs 3 fF each (the route from the ring's pins), its inner nets 1 fF each, its outputs 2 fF each; biasn 25 fF (about 200 um of Metal2). | The phase row again, on the extracted core (signoff run, typical, code 0, ten samples): missed, worst sample 9.13 degrees against 6 (failures.md F17; the wire loads themselves cost about 5% of the buffers' delay sigma and 2% of frequency, in paired schematic runs with and without them). The fourth-cut buffer restores the full-swing margin that the wire loads took. | wire loads in; the phase row missed and pending after three recorded attempts (F17) |
| RV-4: probes that an extracted netlist cannot answer | tb_vco.ctl probes nets only (biasn, the ring nodes, the phases, en, div8, the supply current). The tails' Vds - Vdsat moved to a schematic diagnostic, benches/tail_margin.sp, in its own configuration benches/diag.toml (no rows), run by `make margins CORNER=... VSG=...` with --schematic. | Every tb_vco run of the signoff run on the extracted core (no probe fails); `signoff sim benches/diag.toml tail_margin --corner slow_cold --schematic --at vsg=0.6`: running tail margins +44 mV (slow_cold), +28 mV (slow) at vsg 0.6 V. | handled |
| RV-5: a circuit fault written into the schematic of a drawn block never reaches the benches | The circuit fault lies in a block that stays schematic: tests/faults/bias_diode_fingers.patch draws the biasn diode with twice its fingers, so the tails mirror half their current; [[fault]] in signoff/jinvo.toml, fails spec:cell_dc_gain (ac_cell). The layout fault (tests/faults/ring_crossing_straight.patch, [[fault]] in signoff/ring.toml, build make gds) draws the c4-to-c1 crossing straight in layout/ring.py. | Scratch run of ac_cell with the bias patch applied (typical and fast_hot): DC gain 1.32 and 1.29 at vsg 1.0 V (limit 1.414; the ring stops there, and ac_cell's transient then gives no value while its AC figures stand). signoff run signoff/ring.toml: the layout fault "caught by lvs:ring: devices wired differently" (c1's pair on p4/n4). CI run of commit b1d54ca: the circuit fault "caught by spec:cell_dc_gain: 1.29 (at least 1.4142) at fast_hot vsg=1.0" (5 of 15 points under the limit); the layout fault caught by LVS, as above. | handled |
| RV-6: CI's 30 minutes would not hold with the extracted core | Magic extracts every finger and bank unit as a device (434 transistors in the ring); whole-macro runs took 2.7 times as long as on the schematic. tools/merge_parallel.py (make layout) merges exactly identical parallel devices with m (131 devices): the same circuit, same figures to every printed digit (tb_vco at typical, codes 0, 16 and 31: f 1.2414, 0.83778, 0.64096 GHz either way), in about half the time; signoff/jinvo.toml and signoff/ring.toml simulate it (`extracted`), DRC and LVS read the GDS. The two configurations run one after the other. | The README's runs x seconds table: the CI run of commit b1d54ca on a clean clone took 22 minutes on 8 cores (signoff/jinvo.toml spec 988 s, its fault 162 s; signoff/ring.toml spec 104 s). | handled (22 of 30 minutes, before the next issue's model bench) |
| RV-7: re-centring the band after extraction would push the slow_cold step over 4% | The fixed MIM is trimmed, never enlarged to re-centre; but the drawn wiring is about 32 fF a node against the schematic's 10 fF estimate, so even the smallest fixed MIM the bank keeps (1.6 um, about 4 fF, down from 20 fF) leaves C0 about 13 fF above the schematic's (failures.md F16). The band moved down: 1.00 GHz now lies near the band's top at slow (code 2 of 31). | make bandshift (the band at codes 0, 16 and 31 on the first cut's schematic and on the extracted core, every corner) and the band bench in the signoff run: the table in the README. Largest step at most 3.34% (slow_cold), the band's top clears 1.00 GHz by 7.6% at slow. | handled in part: C0 not held (F16); every band row met |
| RV-5 (the model issue's part): a circuit fault that moves a model figure | tests/faults/bank_bit2_half.patch: bank bit 2 drawn and netlisted with half its units, one patch to cells/cap_bank.spice and layout/ring.py, rebuilt by make layout ([[fault]] bank_bit2_half in signoff/jinvo.toml, fails spec:model_vsg). LVS still matches, so the extraction carries it. | Scratch run on a patched copy, typical (make layout, then `signoff sim signoff/jinvo.toml model --corner typ`, 2026-12-25): vsg_err_pct 5.64 (limit 3), code 4 read 5.6% faster than the model fitted at codes 0, 8, 16, 24 and 31. the CI run of 2026-12-25, 21:11 to 21:37 UTC (.ci/run on a clean clone of commit 5ff4901): "caught by spec:model_vsg: 6.244 % (at most 3) at slow_cold; 5 values from 5.017 to 6.244, 5 outside"; the logic fault "caught by spec:logic_bench: 53 (at most 0)"; the bias fault again by cell_dc_gain (1.29 at fast_hot, vsg 1.0 V). | handled |
| RV-6 (the model issue's part): CI's 30 minutes with the model bench and its fault | The model bench is one ngspice process a corner (three side by side since failures.md F31) stepping 27 short kicked runs with alterparam (benches/kicked.py); the frequency benches run without the prescaler (benches/core_bench.inc: same f to six digits, 0.6 of the time, failures.md F18), which also brought the band bench from about 650 s to about 200 s a corner; run lengths follow the corner's process. | README, runs x seconds: the CI run of 2026-12-25, 21:11 to 21:37 UTC (.ci/run on a clean clone of commit 5ff4901) took 25 min 51 s on 8 cores (signoff/jinvo.toml's spec 920 s, its three faults 577 s; signoff/ring.toml beside it). The run before these changes took 36 min 42 s (failures.md F22). | handled |
| RV-8: a separable model cannot follow tuning that grows with code | model/vco_model.sv: T = (t0 + t1*(1 + r*code)*h(vsg)) times the supply and temperature factors; fitted on codes 0, 8, 16, 24, 31 at 0.8 V, codes 0 and 31 at 0.6 and 1.0 V, code 16 at 0.6 to 1.0 V; h a cubic (a quadratic missed by 1.7%, failures.md F19). | Row model_vsg at every corner, on codes 4 and 28 that the fit never sees (vsg 0.6 to 1.0 V): 0.22% (slow) to 0.48% (fast) against 3%, fit error at most 0.39% (the CI run of 2026-12-25, 21:11 to 21:37 UTC (.ci/run on a clean clone of commit 5ff4901); the same figures from make model at each corner, 2026-12-25 21:08, in tests/cases). | handled |
| RV-9: the logic bench runs once and cannot see every corner's fit | make model writes each corner's coefficients to tests/cases/model_CORNER.txt (tools/save_model.py: generated, naming the command, date, commit and run); the logic bench reads them there, never from another bench's run folder, and counts a missing or unreadable file as a failure. | The logic bench prints its cases by corner (cases_typ ... cases_fast_hot, 14 each, and 5 reset cases; the CI run of 2026-12-25, 21:11 to 21:37 UTC (.ci/run on a clean clone of commit 5ff4901)); the model bench's own search is the live check at each corner (row search). | handled |
| RV-10: the phase error is the buffer's delay | tb_vco_post.py prints path_delay_ps_ph0..ph7 (each buffer path's delay from its ring stage's differential crossing to its phase's rising VDD/2 crossing; ph0..ph3 after d1..d4 rising, ph4..ph7 after d1..d4 falling), path_delay_mean_ps, path_delay_spread_ps and path_delay_sigma_ps; a record that fails no run; tests in tests/test_measure.py. The fix, a fast converter: a block bench for one buffer (benches/d2s_block.sp, make d2s, records.toml) and a recorded comparison of five fifth-cut candidates on it against the fourth cut (README, "The buffer: fifth-cut candidates"): none both beat the fourth cut's spread and kept full swing at every corner (failures.md F23, F24, F27), so the fourth cut stays. | Block bench (make d2s CORNER=typ SAMPLES=100, 2026-12-26): the fourth cut's path delay 299.7 ps, its spread apart 3.22 ps; the candidates' figures in the README. In the macro (tb_vco, typical, code 0, the CI run of 2026-12-26, 03:55 to 04:41 UTC on a clean clone of aa8e514; tools/phase_figures.py, in the datasheet): mean path delay 306.8 ps, the eight within 0.79 ps without mismatch; over the ten samples they spread 8.3 to 19.4 ps (sigma 3.0 to 5.7 ps). | figure printed; the fix not reached: phase pending (F17) |
| RV-11: en low saves little | tb_vco_post.py prints idd_held_ma (the supply current from 0.5 ns to 0.1 ns before en); the datasheet's pin table states what en low costs. A power-down mode is later work. | The CI run of aa8e514: idd_held_ma 3.69 mA against idd_ma 4.27 mA (typical, code 0), 2.91 to 4.79 mA held over the corners; stated in the datasheet's pin table and Known limits. | handled (figure and statement); no power-down |
| RV-12: the core's wiring took the band's margin | The core redrawn (issue "Jinvo's core redrawn for its margins", layout/ring.py): the cells in a 2 x 2 block about a channel, every link one cell long, equal tracks of 29.3 um (49.6 before), no two complementary tracks side by side, the cells' drain and gate straps spread; each bank over or under its driver. Three placements recorded (README, "The drawn core"): 32.42, 33.56 and 31.32 fF a node against a 16 fF target, out of a placement's reach (docs/failures.md F32: about 11 fF of every node is the bank's own plates and the pair's PCell strips beside the tail). The margin came back from the bank: its switches at 0.5 um, whose off drains had held about 25 fF of C0. | Band bench at slow and slow_cold, 2026-12-26 19:32 to 19:37 UTC (work runs): band_high at slow 1.089 GHz with 1 um switches, 1.170 with 0.5 um; band_step 3.35 and 3.55% at slow_cold. f at codes 0, 16 and 31 at every corner before and after: README, "Band: schematic and extracted" (make bandshift's runs and tools/band_shift.py). Every band row at every corner: the CI run under Results. | handled: the band's ends clear 1.00 GHz by the README's figures; the wiring target missed, best reached (pending node_wiring) |
| RV-13: CI's time | This issue adds no work to CI: the buffer stays the fourth cut, the rails add shapes but no devices or capacitors to the extraction (455 either way), and the new benches (d2s, rails) are records in benches/records.toml outside CI. | The CI run of 2026-12-26, 03:55 to 04:41 UTC (clean clone of aa8e514, empty HOME, 8 cores): exit 0, 46 min 2 s and 17,081 run-seconds (README, the runs x seconds tables): over both limits. The logic and flow benches, untouched by this issue, took 2.1 and 1.75 times their seconds of the CI run of 5ff4901, and the logic bench alone on the idle machine 123 s against 66: the machine ran at about half its earlier speed. | not met on this machine (signoff/pending, ci_time) |
| RV-14: the phase budget took the peak-to-peak for the peak | The budget redone with the ring's differential peak (0.355 V) and crossing slope (2.8 V/ns): the fourth cut's pair offset costs about 3.0 ps a path in the macro, 2.1 ps of its 3.14 ps on the block bench's linear estimate; the later stages the rest (cells/d2s.spice header, failures.md F17). Each candidate's stage shares are printed by the block bench (share1..share3). | Block bench, make d2s at typical (A1 100 samples: shares' sigma 1.3, 1.7, 2.0 ps; B 100 samples: 2.6, 1.6, 1.5 ps; the fourth cut: pair and mirror 3.5, first inverter 2.1, output inverter 1.6 ps (100 samples)). | handled (the budget and the shares); the phase row still pending |
| RV-15: an AC-coupled buffer at enable | Every AC-coupled candidate of the fifth cut shorts each self-bias resistor while en is low and releases it 2 to 4 ns after en (an rhigh-MIM delay squared by two inverters); its outputs are forced high by a NAND with the release, never left at a trip point. The ninth cut holds its one coupled gate a path near VDD while en is low (a PMOS on en), its ya2 low and its phase high. tb_vco prints phases_valid_ns (en to every edge present and every spacing within 6 degrees from then on, with at least 10 cycles). | Candidates on the block bench: valid_ns 6.8 ns (A1, typical, 100 samples) and 6.7 ns (B); in the macro, A1 4.1 ns and B 7.3 ns (tb_vco, typical, code 0). The product (ninth cut: one gate a path AC-coupled, the first inverter's NMOS, self-biased by a kit rhigh; while en is low a PMOS holds it near VDD, so no stage sits at a trip point and every phase is high): phases_valid_ns 1.36 to 5.22 ns at code 0 at every corner over the row's ten samples (make phases_corners, 2026-12-27 15:31 to 15:53 UTC); phase_err_deg on twice the record 3.01 degrees, as on one (`signoff sim signoff/jinvo.toml tb_vco --corner typ --samples 10 --at code=0 --at vsg=0.8 --at reclen=2`, 15:53 to 16:00 UTC). | handled |
| RV-16: one feedback resistor leaves the next stage's threshold uncancelled | Candidate A1 keeps its first stage nearly linear and its second self-biased; B puts a linear pre-amp ahead, with its offset removed by the coupling after it. The block mismatch runs found what RV-16 foresaw and more: a clipping self-biased stage cancels delta / (1 + VDD/(pi A)); a linear stage is slow and its delay follows its own current; at slow_cold a self-biased inverter barely amplifies (failures.md F23, F24). | make d2s, block bench: A1 3.18 ps (typical, 100 samples), 14.0 ps (slow_cold, 100), 1.74 ps (fast_hot, 20); B 2.76 ps (typical, 100), 3.08 ps (fast_hot, 20), slow_cold no output edge in 17 of 20 samples; the fourth cut 4.88 ps a path, 3.22 ps apart (typical, 100 samples). | handled as a finding; no candidate good enough to keep |
| RV-17: averaging neighbouring phases cannot work | Dropped: no candidate averages phases. | - | closed |
| RV-18: CI's room and a buffer in nearly every run | Each candidate's seconds recorded (README, the comparison): tb_vco at typical, code 0, on one core: A0 134 s, A1 139 s, B 133 s, C2 129 s (C1 not run alone); band at typical: A1 452 s (one core), B 425 s (three cores). The fourth cut stays and adds no work, so no first-stage stand-in was built for the frequency benches; with CI over its limits on this machine (RV-13) it is the next step, once shown to give the same f to six digits. | The CI run of 2026-12-26, 03:55 to 04:41 UTC (clean clone of aa8e514, empty HOME, 8 cores): exit 0, 46 min 2 s and 17,081 run-seconds (README, the runs x seconds tables): over both limits. The logic and flow benches, untouched by this issue, took 2.1 and 1.75 times their seconds of the CI run of 5ff4901, and the logic bench alone on the idle machine 123 s against 66: the machine ran at about half its earlier speed. | handled |
| RV-19: make tb said "schematic" of an extracted run | benches/tb_summary.py names the netlist from the run's cells.spice as tools/results_table.py does ("extracted core; bias, d2s schematic"; "netlist unknown" where none is found). | `make tb CORNER=slow TEMP=-20` (the case RV-19 tried) on the CI's clean clone of aa8e514 with an empty HOME, 2026-12-26 04:42: "tb_vco at slow code=16.0 temp=-20.0 vsg=0.8 (extracted core; bias, d2s schematic)", and the new figures under it (phases valid 1.3 ns, path delay 392.43 ps mean, spread 0.69 ps); signoff's own line there still says "met on the schematic" (its word for a run with any schematic block). | handled |
| RV-20: the core's supply rails carried three times the kit's current density | The rails as before (vdd Metal1 2.0 um with Metal2 over it, vss Metal1 1.3 um with a Metal4 strap, both carried to the verticals on the left on via arrays); and the held path (issue "Jinvo's core redrawn for its margins"): the hold-down a switch in series with a 2 x 3 um rppd, so that n1 is held at a ratio of two rppd and c1's pair no longer conducts backwards (F32), sinking 0.90 mA at fast (1.42 to 1.57 before); drawn in each cell under each output, its current from the load down a 0.9 um Metal3 stub with six and eight cuts of each via, the switch's sources out at both ends, the PMOS drains on Metal2, the pair's risers at 0.5 um. | README, "Current paths": every held and running path within the kit's densities at the fast corners (the worst: the pairs' PCell strips at 99% while held, as in every steered cell), from benches/rail_currents.sp at typ, slow_cold, fast and fast_hot (2026-12-26 19:36 UTC); the held state at each of them in the README's table; start-up at every corner in the CI run under Results. `signoff run signoff/ring.toml --only drc,lvs`: DRC clean, LVS match. | handled (the pending row rv20_held_path is gone) |
| RV-21: the spread's split, measured in the macro | Candidates are judged on all eight paths together: the eight-path bench (benches/phases.py, make phases) feeds the four buffers with their rings the ring's recorded nodes; tools/phases_stats.py gives the spacing's sigma and worst over a mismatch run, tools/phases_shares.py each stage's share. | make phases at typical, slow_cold and fast_hot, code 0, 100 fixed seeds (README, "The phases: averaging rings"), the seventh cut: sigma 1.78, 1.91 and 1.92 degrees (the sixth cut 1.61, 1.75, 2.40); the shares at typical and fast_hot (seventh cut) and at every corner (sixth) in the same section. | handled (the bench); the targets it measures against are missed: pending phases_spread |
| RV-22: averaging at the buffers' inner nodes | The sixth cut: cells/phases.spice, the four d2s with two closed rings of rppd across the first-stage and first-inverter outputs in phase order; values chosen by the recorded comparison of four settings (RV-29), and checked again with the seventh cut's buffers over three settings. | make phases_compare SAMPLES=24, both cuts (README's comparison table): the product's 20/20 um rings took the sixth cut's spacing sigma from 2.15 to 1.62 degrees at typical, code 0, and 3.38 to 2.27 at fast_hot, code 0 (no rings on the same draws); with the seventh cut 20/20 um stays (10/10 um averages 0.12 to 0.25 degrees more but loses five of the six full-swing checks). The row over its ten samples (typical, code 0, extracted core; make phases_corners, 2026-12-26 14:45 to 15:05 UTC): 1.21 to 4.53 degrees with the seventh cut (the sixth 1.09 to 4.21, the fourth 2.93 to 8.09), 4.52 on twice the record (tb_vco ... --at reclen=2) | handled |
| RV-23: CI time | The sixth and seventh cuts' own cost recorded; then (issue "Jinvo's core redrawn for its margins"): the frequency benches' trim that RV-30 allowed, tried and refused (F31); the model bench in three ngspice processes and the band's sweep in four, every figure the same; make test beside signoff run; the cores shared out between the two configurations in .ci/run (the ring a quarter of the run slots), after tools/ci_load.py showed the first clean-clone run of the redrawn core at 29 processes on 8 cores for ten minutes. | README's run-seconds table: the CI run of 2026-12-26, 20:59 to 21:27 UTC (clean clone of c318420, empty HOME, 8 cores), 28 min 0 s and 10,259 run-seconds (jinvo 8,903, ring 1,356); the clean clone of bb1945b (the same netlists, both configurations at -j 8), 28 min 12 s and 14,177; cfd45a4 (the seventh cut, before), 36 min 36 s and 13,071; the last, 92db8dc (the same netlists and benches), 2026-12-26 22:21 to 22:58 UTC, 37 min 2 s and 13,534, the machine a third slower; 524e253, 23:03 to 23:31 UTC, 28 min 36 s and 10,349. | open: 28 to 37 minutes on this machine, the run-seconds over 10,000 (pending ci_time) |
| RV-24: a pending row spoke of a person | The phase row's pending line is gone with the row met; every pending line says what is measured and what stands. | signoff/pending. | handled |
| RV-25: sample 6 is two paths, not one device | docs/failures.md F17 notes it: ph3 11.5 ps late and ph4 8 ps early against that sample's mean, two 2 to 3 sigma paths side by side. | The CI run of aa8e514's path_delay_ps_ph* (datasheet, the mismatch samples' table of that run). | handled |
| RV-26: the current column mixed bases | Current stated from nominal runs at codes 0 and 31. | tb_vco at typical, nominal, extracted core, vsg 0.8 V (make phases_corners' nominal run at code 0, 2026-12-26 14:45 UTC): 4.502 mA at code 0 with the seventh cut (limit 4.6; over the 4.45 design target, pending phases_spread; the sixth cut 4.363 mA at code 0 and 3.829 at code 31, the fourth 4.27 and 3.71); the CI run of cfd45a4's row current: 3.983..4.502 mA (Results) | handled (the basis); the seventh cut misses the design target |
| RV-27: the rings' links carry wire, and the placement sets it | Every one of the sixteen links is one buffer pitch (the buffers as a closed 2 x 2 loop, both wraps included) with the same estimated wire, 1.2 fF split at its ends (avg_link in cells/phases.spice); the full-swing checks and the row run with it. | make phases_swing (tools/phases_swing.py, 2026-12-26 16:56 UTC): the seventh cut passes all six checks with the rings and their wire, least margin 0.016 V at slow 1.5 GHz (the sixth cut one of six, F29); the row over its ten samples with them: 1.21 to 4.53 degrees (make phases_corners, 2026-12-26) | handled |
| RV-28: with en low the rings overrode buffer 1 | d2s reads en: a PMOS on each first-stage output (1.6/0.13 um in two fingers with the seventh cut's larger tails, F30; 0.8/0.13 um in the sixth; identical in all eight paths) holds it high while en is low, so every phase is high and no inner node sits at mid-rail; tb_vco prints held_ph0_v .. held_ph7_v. | tb_vco (make phases_corners' nominal runs, code 0, seventh cut, 2026-12-26 14:45 UTC): every phase at VDD with en low at every corner; held current 3.905 mA at typical (3.78 with the sixth cut), 3.127 slow, 3.195 slow_cold, 4.447 fast, 4.452 fast_hot; the eight-path bench (2026-12-26 16:57 to 17:10 UTC, the 1.6 um clamps): every phase at VDD and the nearest inner node 0.322 to 0.586 V from mid-rail (100 samples at typical, slow_cold and fast_hot, code 0, and slow_cold, code 31, the worst held case: a fully steered pair; 0.107 V there with the 1.0 um clamps, F30). | handled |
| RV-29: code 0 alone no longer stands for the phases | The comparison runs each setting at code 0, the corner's calibrated code and code 31 at typical, slow_cold and fast_hot; make phases_corners records the macro's ten samples at typical's calibrated code (8) beside the row. | README's comparison table (both cuts); make phases_corners: at typical's code 8 the ten samples give 0.99 GHz and 4.41 degrees at worst (mean 2.81), beside the row's 4.53 at code 0 (seventh cut) | handled |
| RV-30: the CI shortcut cannot pass its own test | No frequency bench drops a stage; both rings are in every bench that runs the macro or its oscillator (benches/core_bench.inc instantiates the phases block). The trim that RV-30 allowed, each path's output inverter and its load left out of the frequency benches with both rings kept, was tried and fails the six-digit test (f +167 to +822 ppm at codes 31 to 0, typical), and so was not taken; the wall time is sought elsewhere (the model bench in two processes, the tests beside signoff run). | failures.md F31 (the comparison and the seconds, with the runs); tests/cases/buffers_freq.inc (the candidate). | handled (the trim tried and refused; CI's time stays open under RV-23, pending ci_time) |
| RV-31: the phases at fast_hot | Found: the first inverter switched at about 0.53 VDD while the mirror output sat about VDD - 0.5 V, so at the fast corners the crossing fell near that output's trough and the devices' offsets cost more time there (F28). Five fixes tried and dropped (F28); the seventh cut's re-set for full swing (F29: larger tails, faster mirror) widens the first-stage output at the fast corners, mostly downward, and the pair's and first inverter's shares at fast_hot fall to 1.10 and 1.08 times typical's (the sixth cut's 1.60 and 1.43). Each stage's share printed. | make phases_corners (2026-12-26 14:45 to 15:05 UTC): fast_hot, code 0: at most 4.90 degrees, none of ten over 6 (the sixth cut 12.29, two over; the fourth 13.24, six over); every corner within 6; make phases at fast_hot, 100 samples: sigma 1.92 degrees, worst 6.20, two over 6 (sixth 2.40, 12.3, nine); tools/phases_shares.py at typical and fast_hot (README's share table) | handled for the macro's samples; the bench's targets open (pending phases_spread) |
| RV-32: phases at the tuning range's top, ss with bcs passives | Buffer mirror twice as wide (eighth cut, F34); project corner slow_cold_bcs | signoff run: rows tune_function, tune_phases at every corner | handled |
| RV-33: phases at the tuning range's top with mismatch | First inverter's NMOS gate AC-coupled, self-biased, held near VDD while en is low (ninth cut, F35) | signoff run: rows tune_function_mc, tune_phases_mc (slow_cold_bcs, ten samples); make tune_mc | handled |
