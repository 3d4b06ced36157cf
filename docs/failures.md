# Design failures

Each failure met while building Jinvo: what failed, its cause, its fix. Figures are schematic simulations
at the corner named, from the runs named.

| # | what failed | cause | fix | status |
|---|---|---|---|---|
| F1 | First ring (input pair W = 10 um) did not oscillate at typical: every node settled at 1.06 V (scratch ring transient, code 16). | The pair's differential gain was 1.3, under sqrt(2): a DC sweep had been read as gain 2.6 because the swept variable was half the differential input. | Measured gain as differential output over differential input; pair widened to 40 um (gm/Id about 13) and the load raised, so the DC gain is 2.5 at typical and at least 2.0 at vsg 1.0 V at the fast corner (cell DC sweeps). | fixed |
| F2 | Tuning range only -7% / +11% at code 0, typical (tb_vco, vsg 0.6 and 1.0 V). | The triode PMOS carried a third of the load conductance; at its 0.2-0.3 V drop it is partly saturated, so R moved less than its small-signal conductance promised. | PMOS W/L 20 and a 10 um rppd: the PMOS carries about half; now -13% / +21% at code 0 and -15% / +24% at the calibrated code (band, typical). | fixed |
| F3 | With the buffers on the ring nodes the band sat low: 1.16 GHz at code 0 (tb_vco, typical), later 1.28 GHz. | The buffers' inputs (about 8-20 fF) and the bank's off-state parasitics (31 switches of W = 2 um) took too much of C0. | Bank switch W = 1 um (off capacitance halved, R_on*C about 7 ps), unit 2 x 2 um, fixed MIM 3.6 x 3.6 um, load current 0.52 mA: code 0 at 1.36 GHz and 1.00 GHz at code 11 at typical; the slow corner's top (1.18 GHz) and the fast corner's bottom (0.82 GHz) clear 1.00 GHz by 18% (band, signoff run). | fixed |
| F4 | Tail Vds - Vdsat fell to 15 mV at slow_cold (vsg 0.8 V, running minimum, tb_vco). | At slow_cold the ring's common mode is low (about 0.85 V) and the L = 0.13 um pair's threshold is high; the tail's Vdsat (about 0.2 V) took the rest. | Tail and bias diode widened twice (same current): 65 mV at slow_cold, 39 mV at slow (vsg 0.8 V). At vsg 0.6 V it is still -6 mV (slow_cold) and -23 mV (slow): the large swing there pushes the tail into triode at the crossings; the ring still oscillates with full swing. | open (design target 50 mV, no row). With the second-cut bias (F14) the schematic diagnostic (benches/tail_margin.sp, `make margins`, code 16, least over the last 8 ns of 30) gives +28 mV at slow and +44 mV at slow_cold at vsg 0.6 V, +115 mV at slow_cold at vsg 0.8 V; while the ring is held, tail 2 sits in triode (-0.13 to -0.21 V), which is the held state, not a running one. |
| F5 | Phase spacing error 5.3 to 9.6 degrees with mismatch (10 samples, typical, code 0; tb_vco); 0.7 degrees without. Row limit 6. | The first-cut buffer's delay sigma is about 8 ps (its pair, first inverter and mirror each give 3-6 ps); a spacing is the difference of two buffers' delays. | Second cut (longer pair, mirror and first-inverter NMOS, 92 uA tail): 3.7 to 5.9 degrees, but its outputs lost full swing at 2 GHz with 0.6 V input (block bench). Third cut (pair 3.1/0.14 um in 4 fingers at about 11 fF an input, mirror 3.8/4.4 um at 0.31 um, tail 11.8/1.6 um, first inverter N 1.2/0.35 um and P 4.5/0.13 um, output PMOS at 0.18 um): 2.2 to 4.7 degrees over the same 10 samples, rail to rail to 2 GHz (CI run on a clean clone, typical, code 0). The 3-degree target needs about twice the pair's area (twice its input capacitance) or a steeper ring swing. | fixed (target 3 degrees not reached) |
| F6 | The prescaler stops dividing by eight at 1.60 GHz at slow_cold (code 0, vsg 1.0 V; div_ratio 12, tb_vco). | The kit's sg13g2_dfrbp_1 first stage misses edges above about 1.63 GHz at slow_cold with ph0's edge (its own bench: limit 1.625 GHz with an inv_2 clock driver, 1.75 GHz with inv_8). | Not needed by the band search, which runs at vsg 0.8 V (at most 1.24 GHz at slow_cold, code 0); stated as a limit in the README. A stronger ph0 driver or a faster first stage would lift it. | open (no row) |
| F7 | The small-signal bench could not open the ring between c4 and c1. | signoff supplies only cells that a deck instantiates by name, so a deck built on an inner subcircuit of the ring gets no ring. | ac_cell keeps the ring closed and injects a differential AC current at one node pair; a cell whose output is not that pair shows exactly its own transfer function, so two AC runs give all four cells. | fixed |
| F8 | tb_vco's post script stopped: numpy has no trapz. | numpy 2 removed trapz. | Trapezoidal mean written out with numpy.diff. | fixed |
| F9 | The swing figure had no value in a ring that ran well ("only 9 cycles in the window"). | The window started at c4's last 10 cycles; c1's last cycle had not closed by the end of the run. | Each output is judged on its own last 10 whole cycles after the ring settled. | fixed |
| F10 | In ac_cell, measures made after the first AC run were not found in the later analyses. | ngspice keeps a measure in the plot where it was made (ac1, ac2). | Later lines name them ac1.NAME and ac2.NAME. | fixed |
| F11 | Scratch decks: parameters named ln and pwr failed to parse; band code bits did not follow the code parameter. | ln and pwr are ngspice functions; a later .param line overrode the code set by the runner. | Parameter names that are no function; a deck's defaults come first and the run's values last (signoff does the same). | fixed |
| F12 | Icarus 13's $isunknown on a concatenation returned 1 with every bit known (band pick harness). | A simulator fault with concatenations. | The harness checks a named vector. | worked round |
| F13 | The band sweep at 2 ps steps took about 35 minutes a corner on one core. | 32 runs of 15-30 ns of the whole macro. | 5 ps steps (f within 0.07% of 2 ps at codes 0, 16 and 31, typical) and two ngspice processes a corner: about 8 minutes. | fixed |
| F14 | start_ns at fast, code 0, vsg 0.8 V moved with the record's length: 7.4 ns on the row's record, 12.5 ns on 60 ns, 15.0 ns on 80 ns (design review RV-1); biasn left 1% of its running value for 14.7 ns after en (tb_vco's biasn_settle_ns, schematic). | When en rises the ring's common mode rises by about 0.12 V; tail 2, in triode while the ring is held (diag tail_margin: -0.13 V held at slow_cold), takes the step through its drain-gate capacitance and kicks biasn up by 16 mV; the first cut's 5 kOhm / 1.5 pF filter from a 50 uA diode relaxed it over 20-25 ns, and the swing drifted with it. | biasn now sits directly on a diode of 150 uA (a 1:1 NMOS copy of iref into a 1:3 PMOS mirror), no series resistor and no MIM: the tails' own gates are the line's capacitance. Scratch runs at fast, code 0: 7.4 ns with the 50 uA diode alone on biasn, 3.8 ns at 100 uA, 2.5 ns at 150 uA; start_ns 1.70 ns on the row's record and on twice its length (tb_vco, --at reclen=2). Cost: about 0.2 mA of bias current (typical, code 0: 4.31 mA, limit 4.6). | fixed |
| F15 | The bank strip's first drawings moved the code steps from 0.63 to 1.40 of their mean (extracted strip alone, small-signal C at 1 GHz). | Metal5 bottom plates of different bits 0.3 um apart coupled side to side (about 3.8 fF between b3 and b4), and neighbouring banks' node sheets coupled 1.6 fF. Grounded TopMetal1 shields between banks fixed the second but added 5.9 fF to vss on every node. | Two units abreast, one bit to a group of rows with 1.5 um between groups, a Metal5 vss fence between banks; the node sheets 8.6 um apart. Steps 0.86 to 1.04 of the mean, the eight nodes within 0.02 fF (extracted strip, typ). | fixed |
| F16 | The drawn core ran 15.5% slow at code 0: 1.136 GHz against 1.345 GHz on the schematic (tb_vco, typical, vsg 0.8 V; the first cut's core with its 10 fF wire estimates and 3.6 um fixed MIM, against the extracted core with the same MIM); 6.9% slow at code 31. From the periods, C0 was about 29 fF a node above the schematic's. | The drawn wiring is about 32 fF a node (sum of the extracted capacitors on each node, spread 0.85 fF): the bank's node sheet and pad stack and its coupling to the units' bottom plates (11 fF), the bus tracks and stubs to vss (7 fF), the pair's drain strips beside their source strips (4.5 fF), the complementary node on the next bus track and the drain straps (4.1 fF, which counts about double as the two swing opposite), the rest to other nets. The bus tracks are 49 um long because two of the four links between cells span two cell widths in a one-row placement. The fingers Magic extracts one by one also carry about 3 fF more drain capacitance on a 40 um pair than the schematic's 8-finger device (a single-device test at typical). | The fixed MIM trimmed to the smallest the bank drawing keeps, 1.6 um (about 4 fF, from 20 fF; cells/cap_bank.spice and layout/ring.py): f at code 0 is 1.241 GHz typical (-7.7%), and every band row is met at every corner on the extracted core (largest step 3.34% at slow_cold, the band's top 1.076 GHz at slow). C0 is not held, as RV-7 asks: a placement of the four cells in a 2 x 2 block (every link one cell apart), a bus ordered by phase (neighbours 45 degrees apart, not 180) and a smaller node sheet would bring it back. | open (C0 about 13 fF above the schematic's; no row missed) |
| F17 | Row phase missed on the extracted core: worst spacing error 9.27 degrees in one of the ten mismatch samples (sample 6; the other nine 2.77 to 4.95), limit 6 (signoff run of signoff/jinvo.toml --only spec, typical, code 0, third-cut buffer). On the schematic core the same buffer had given 2.20 to 4.66 (first cut's draws), then 3.06 to 7.01 once the bias and the buffers' wire loads changed the order of the draws. | The buffer's input-referred offset. In sample 6 the ring's own crossings lie within 0.7 degrees of 45; buffer 4's path A (ph3) has its rising edge about 8 degrees late and its duty 0.519 against 0.55 on the others: an offset of about 38 mV over the 2.7 V/ns input slope. Per-device shares of the path delay sigma (one buffer, block runs, 3.14 ps in all): the pair 2.1 ps (5.9 mV threshold sigma over the input slope: the floor that about 11 fF an input allows), first-inverter NMOS 1.3, output PMOS 1.2, mirror 1.0 and 0.5, first-inverter PMOS 0.7, tail 0.7. A spacing is the difference of two paths (about 2.5 degrees sigma at 1.24 GHz), so the worst of 80 spacings in ten samples lands near 7 degrees: the design has no margin on this row, and each change of the netlist's device order draws new samples. | Three recorded attempts, none enough: (1) the third-cut buffer as it was, on the extracted core: 9.27 degrees (above); (2) a fourth cut resized over about 40 variants (mirror, first inverter, output inverter, tail, pair shapes at equal input capacitance), the best keeping full swing at 3.12 ps against 3.14: 9.13 degrees on the same draws (2.90 to 4.97 on the other nine); it is kept, since it restores the full-swing margin that the wire loads took (slow 1.5 GHz and typical 2.2 GHz at 0.6 V peak-to-peak input); (3) weak and medium cross-coupled inverters between the two paths' first-inverter outputs, which average the paths' offsets: 1.59 to 6.94 and 1.56 to 7.52 degrees on new draws, no gain shown. What is left: the pair's offset at the input capacitance the band allows, and the later stages' shares, which only faster internal edges (more current than the 4.6 mA limit leaves, about 0.3 mA) or another topology would cut. Then the fifth cut's new topology (issue "Jinvo's eight phases within 6 degrees over mismatch"), three recorded attempts on the row itself (tb_vco, typical, code 0, ten fixed-seed samples, the extracted core with its RV-20 rails, each candidate in a copy of the project, 2026-12-26): (4) candidate A1, AC-coupled self-biased inverters: 2.49 to 6.24 degrees, missed; (5) candidate B, an AC-coupled pre-amp ahead of self-biased stages: 1.95 to 4.97, met on these draws, but B gives no output edge at slow_cold in 17 of 20 block samples and loses full swing in four of six checks (F24), so it cannot be the product; (6) candidate C1, the fourth cut with a duty-cycle loop: 3.40 to 6.92 degrees (two samples over 6: missed) (F27). On the block bench the spread that moves a spacing (the two paths apart, sigma of (A - B)/sqrt(2), typical, 60 to 100 samples) was 2.99 to 3.26 ps for every candidate against the fourth cut's 3.22: the measured split puts about 3 ps of it in the pair's offset and the rest in later stages whose slow edges turn each device's current into time, and no candidate within the current removed both. Sample 6's 8.09 degrees in that run is two paths, not one device (design review RV-25): ph3 11.5 ps late and ph4 8 ps early against that sample's mean path delay, two paths at 2 to 3 sigma side by side in a population of 4.1 ps sigma. The fourth cut stays: with the RV-20 rails its row reads 2.93 to 8.09 degrees (sample 6 the worst; the CI run of 2026-12-26, clean clone of aa8e514), and 8.09 again on twice the record. Then the sixth cut (issue "Jinvo's eight phases averaged"): the fourth cut's paths joined by two averaging rings (cells/phases.spice): the row over its ten samples (typical, code 0, extracted core; make phases_corners, 2026-12-26) 1.09 to 4.21 degrees (mean 2.71; the fourth cut 2.93 to 8.09), and 4.20 on twice the record (tb_vco ... --at reclen=2) | fixed by the sixth cut (the row's 4-degree target: 4.21 degrees, over it by 0.21) |
| F18 | The model bench, 27 kicked runs of the whole macro in one ngspice process a corner, would have taken about 1,100 s a corner, and with its planted fault rerunning it at every corner about 11,000 core-seconds of CI (estimate from the band bench's 40 s a point in the CI run of commit b1d54ca). | About two fifths of a point's time went to the prescaler's three kit flip-flops, which only divide ph0 and load no ring node. | The frequency benches (band, model, kvco) run benches/core_bench.inc: bias, ring, the four buffers, the 50 fF loads and a kit inverter's input on every phase, ph0's standing for the prescaler's clock pin (the macro's phase dummies already match it on the other seven). Codes 0, 16 and 31, typical, extracted core, one ngspice process each (scratch runs, `signoff sim` of a scratch configuration, 2026-12-25): the same f to six digits with and without the prescaler (1.23948, 0.837657, 0.641046 GHz), 29.5 s against 48.1 s. Run lengths also follow the corner's process (benches/kicked.py). The whole macro stays in tb_vco, which judges the division. | fixed |
| F19 | The first model fit missed codes 4 and 28 by up to 1.69% at typical (row model_vsg, limit 3; architecture target 2), the error swinging +1.7% at vsg 0.7 V to -1.6% at 0.9 V at both codes; the fit itself missed code 16 by 1.67% (model bench, `signoff sim signoff/jinvo.toml model --corner typ`, 2026-12-25, extracted core). | h(vsg) was a quadratic, but the tuning curve is S-shaped: code 16 rises 7.0%, 11.7%, 13.0% and 10.7% over the four 0.1 V steps from 0.6 to 1.0 V (the PMOS loads near threshold at 0.6 V; at 1.0 V the rppd's share sets R). A quadratic cannot bend both ways. | h(vsg) = 1 + h1*x + h2*x^2 + h3*x^3 (x = vsg - 0.8 V), still with h(0.8 V) = 1 and the same fixed-plus-tuned form: the same run's points refitted gave 0.31% at codes 4 and 28 (0.24% over the fitted points); the model bench then gave vsg_err_pct 0.317 at typical and 0.217 at slow (make model, 2026-12-25). A quartic gained nothing (0.31%). | fixed |
| F20 | band_search kept code 16 where code 24 was nearest, with done high and fail low, at every corner (logic bench, case revive: the ring dead with en high until fail rose, then starting in the middle of a window of the restarted search; first run of benches/logic_tb.sv around the fitted models, 2026-12-25). | The window in which the ring started counted short, above target/4 (so not dead) but below target, and the first trial bit was dropped on it: the search went to the wrong half of the band. | A flop recount (rtl/band_search.sv): after a dead window the next live window is counted again before anything is decided. A normal search is unchanged (4300 clk_ref cycles); a recovery costs one step of 38. The logic bench's revive case passes at every corner; tests/band_pick.sh unchanged (21 of 21). | fixed |
| F21 | The flow's first SDC, with clk_ref and div8 in asynchronous clock groups and the Gray count bus under set_max_delay, left the bus untimed: OpenROAD's timer reported no path between the clocks at all (scratch flow run of the flow bench, 2026-12-25). | OpenSTA ranks clock groups above set_max_delay, so the groups drop the bound; and it has no -datapath_only (its form is -ignore_clock_latency). | The asynchrony is written as exceptions (flow/constraint.sdc): both crossings (the Gray bus div8 -> clk_ref, win clk_ref -> div8) bounded at 3.0 ns with -ignore_clock_latency, hold false-pathed both ways, rst_n into the div8 reset synchroniser false-pathed. The flow bench fails if either clock or the Gray bus has no timed path at a corner (design review DR-7). | fixed (DR-7 written as exceptions, not as clock groups) |
| F22 | CI took 36 min 42 s on 8 cores, over its 30 (.ci/run on a clean clone of ff225a4, 2026-12-25 20:24 to 21:01): signoff/jinvo.toml's spec 1126 s, its three planted faults 892 s, then signoff/ring.toml about 2 minutes. | signoff gives each planted fault a share of the cores (two of eight here): the model fault's five model runs (about 300 s each at a 5 ps step) went in three waves, 15 minutes; the bias fault's 15 ac_cell runs, each a 40 ns transient at 2 ps, took 9; and the configurations ran one after the other. | The model bench steps at 10 ps (f -0.10 to -0.17% against 5 ps at codes 0, 16 and 31, alike at every point; vsg_err_pct 0.322 against 0.317 at typical; 165 s against about 300 s a run: `signoff sim signoff/jinvo.toml model --corner typ`, 2026-12-25 21:01); ac_cell's transient steps at 5 ps (f45_vs_tran 0.9112 against 0.9110 at typical, vsg 0.6 V; the three typical runs 39 s together); .ci/run runs the configurations side by side. The coefficients in tests/cases were fitted again at 10 ps. | fixed (the CI run's time in the README) |
| F23 | Fifth-cut candidate A (AC-coupled self-biased inverter chain; A1 is tests/cases/d2s/cand_a1.spice) missed its targets: path sigma 3.18 ps, worst 8.98 ps, over 100 samples at typical (target 2; the fourth cut about 3.1 on the same bench's linear estimate), 14.0 ps (worst 33.3) over 100 at slow_cold, 1.74 ps over 20 at fast_hot, delay 279 ps (target 120), 426 uA (target 375); at slow 1.5 GHz with a 0.6 V input its outputs stop at 0.24 V low and at slow_cold 1.7 GHz they do not switch (make d2s, block bench, 2026-12-26 01:30 to 02:35). The starting point A0 (tests/cases/d2s/cand_a0.spice) gave 5.5 ps over 3 samples. | (1) A stage that offset cancellation keeps linear is slow: the first stage's 100 ps of lag makes its delay follow its own current, so its NMOS threshold still moves the path (1.7 ps for one sigma; the DC-coupled third inverter's NMOS 1.4 ps; the length draws of the second stage's and the output's PMOS 1.5 and 1.2 ps: one-device shifts, scratch runs). A clipping self-biased stage cancels its threshold only in part: its resistor forces mean(x) = mean(y) = duty x VDD, leaving delta / (1 + VDD / (pi A)). (2) A short feedback resistor hides the lag as phase lead from the coupling high-pass (204 ps, but the output rose before the input crossing at 0.55 GHz), and its spread then moves the delay. (3) At slow_cold (1.08 V, -20 C) an inverter self-biased at VDD/2 has about VDD - Vtn - abs(Vtp) of overdrive: the stages barely amplify (second stage 0.41 to 0.68 V at 1.7 GHz). | Not taken into the macro. A chain of self-biased CMOS inverters cannot serve slow_cold; a stage biased from a tail can. | closed (candidate dropped) |
| F24 | Fifth-cut candidate B (an AC-coupled NMOS pre-amp with rppd loads, a self-biased inverter, an NMOS-strong inverter, a NAND; tests/cases/d2s/cand_b.spice) lost full swing in four of the six 0.6 V pk-pk checks (no output edge at typical 2.2 GHz, slow 1.5 GHz and slow_cold 1.7 GHz; out_low_v 0.32 V at fast_hot 1.7 GHz), and at slow_cold on the ring's own code-0 input 17 of 20 mismatch samples gave no output edge; at typical, 2.76 ps over 100 samples, 308 ps, 431 uA (make d2s, 2026-12-26 01:30 to 02:35). | The self-biased inverter swings only part of the rails at the top of the band (0.36 to 0.68 V at slow_cold 1.7 GHz): the pre-amp's load RC (about 15.6 kOhm) and the inverter's bandwidth cut its input; the DC-coupled skewed inverter after it has its threshold below that swing. Balancing it, or copying the self-biased stage, moved the failure from one output level to the other (scratch runs). The pre-amp itself did what it should: its offset is removed by the coupling after it and its lag is an RC of kit resistors (about 0.9 ps share). | Not taken into the macro; its front end is reused in candidate C2. | closed (candidate dropped) |
| F25 | benches/d2s_post.py gave no value for buffers whose outputs were good ("no edge after ...": a candidate with a 241 ps delay at typical 2.2 GHz; a 264 ps delay with duty 0.67). | The window's last period began one input period before the record's end; with delay plus high time longer than a period, the output's next rise or fall lay past the end of the record. | The record's last three input crossings start no period, so the window ends two periods earlier (found by both candidate runs; candidate A's form kept). | fixed |
| F26 | The first whole-macro run of candidate A0 gave no phase figure: ph0 to ph3 stood at 0.16 V and div8 never rose (tb_vco, typical, code 0, 2026-12-26 01:05). | The buffers' port list had changed to vdd vss en inp inn out outb, but the instance lines in cells/vco.spice and benches/core_bench.inc had en written where biasn had been, after the inputs: path A read en as its input and en read a ring node. | en (and biasn, when the fourth cut came back) written in the port order; the same lines corrected in the candidates' worktrees before their macro runs. | fixed |
| F27 | Fifth-cut candidates C1 and C2, built on the fourth cut, missed too (make d2s, block bench, 2026-12-26 02:45 to 03:47; tests/cases/d2s/cand_c1.spice, cand_c2.spice). C1, the fourth cut with a duty-cycle loop per path (out low-passed against a VDD/2 divider in a small OTA on biasn, its output steering current out of the mirror's nodes through an auxiliary pair): path sigma 4.30 ps over 60 samples at typical, 3.12 ps with the bias block's common draw taken out; full swing lost at typical 2.2 GHz, slow 1.5 GHz and slow_cold 1.7 GHz; 2 of 10 slow_cold samples never settled. C2, a DC-coupled NMOS pre-amp on biasn with rppd loads, AC-coupled into the fourth cut's comparator with its pair halved and a NAND with en at the output: 5.48 ps over 60 samples at typical (3.20 apart), 548 uA, full swing lost at typical 2.2 GHz, and the macro's current 4.705 mA at typical, code 0 (limit 4.6). | C1: a current-steering correction has a range of Icorr / gm: about 20 uA covers the mismatch or the systematic duty shift over corners and frequencies (the fourth cut's own duty is about 0.57 at typical), not both; the duty's sensitivity to the correction grows several-fold where the mirror's output swing is small, so a loop that settles within 15 ns at typical rang at 2.2 GHz. C2: within about 100 uA the pre-amp gives only 1.8 times at 1.24 GHz and clips over the ring's 0.71 V swing, so the coupling after it removes its offset only in part; made linear (source resistors) it lost the gain. On this bench the fourth cut's own spread is 4.88 ps, 3.22 ps apart: every candidate lay within 2.99 to 3.26 ps apart. | Neither taken into the macro; the fourth cut stays (F17). Untested, and the next to try: a voltage correction of the pair's gate biases (AC-coupled gates), which has no current-limited range; a pre-amp with the gain linear over the ring's swing, which needs more current than the 4.6 mA row leaves. | closed (candidates dropped) |
| F28 | The sixth cut's phases at the fast corners: on the eight-path bench at fast_hot, code 0 (make phases, rings of 10/10 um rppd, 24 fixed-seed samples, 2026-12-26 09:20 to 09:25), the spacing's sigma is 3.21 degrees against 1.49 at typical, worst 13.1 degrees, and one sample's highest low level is 0.59 V (full swing lost on the ring's own input). Each stage's share there (tools/phases_shares.py fast_hot 0 24, the kit's mismatch left on one group at a time): pair 2.18, first inverter 1.93, output inverter 1.00, mirror 0.67, tail 0.26 degrees; at typical 0.88, 0.66, 0.80, 0.34, 0.16. | A level, not a device: the first inverter switches at about 0.53 VDD at every corner (read from its output's duty on the nominal bench: 0.64 V typical, 0.70 V fast_hot, 0.56 V slow and slow_cold), while the mirror's output s1 sits about VDD - 0.5 V, where the mirror PMOS's source-gate drive puts it (mid-level 0.68 V typical, 0.83 V fast_hot, 0.82 V fast, 0.56 V slow and slow_cold). At fast and fast_hot the crossing falls near s1's trough, where it is slow: the first inverter's output is high only 33 to 38% of a period and reaches 1.01 of 1.32 V, the phases are high 65 to 70%, and every device's offset costs two to three times the time it costs at typical. That is why the review's scratch rings left samples at 13 degrees there (design review RV-31): the rings divide each error by about the same factor at every corner, and at fast_hot each error starts two to three times larger. | Three fixes tried on the nominal bench at code 0 at five corners (build/var, 2026-12-26 09:22 to 09:29), none kept: (1) the first inverter's NMOS 1.0 um in place of 1.54: fast_hot centred (output duty 0.44), but at slow the phases' high level falls to 0.68 V; (2) the mirror balanced (output side 3.8 um) and each first-stage output tied through a 20 or 40 um rppd to a quarter-size replica of the first inverter, input on its output: the fast corners centred (duty 0.47 to 0.49), but the resistors take s1's swing (0.46 to 0.51 V peak-to-peak at slow) and slow and slow_cold lose their output edges; (3) the buffer tails at the bias diode's length (5.76/0.5 um, about 90 uA at typical), so that their current tracks it: fast_hot duty 0.39 only, and slow_cold's low level rises to 0.15 V. Next to try: a second stage whose switching point does not depend on level, comparing each path's first-stage output with its mirror path's (the two cross at mid-swing at every corner). Two more tried in work trees on the eight-path bench (24 fixed-seed samples, code 0, 2026-12-26 13:45 to 14:40 UTC), neither kept: (4) the level-independent second stage in place of the first inverter, a tail-less comparator of each path's first-stage output against its mirror path's (PMOS inputs, an NMOS mirror, the diode side a 1:2 copy), a small inverter after it and the second ring removed: all six full-swing checks passed and the spread became alike at every corner, but from a higher floor, spacing sigma 2.76 / 3.26 / 3.06 degrees at typical / slow_cold / fast_hot, and 263 uA more at typical (the 1:1 comparator 2.47 degrees at typical for 404 uA more): its devices add more mismatch than the inverter they replace and its diode branch draws current every cycle; (5) a replica loop (a quarter-size first stage and first inverter, the inverter as error amplifier, 0.5 pF kit cmim) trimming every path's mirror through a PMOS into its diode node: a fixed, centred trim (an ideal source, exploration only) took fast_hot's sigma from 2.27 to 1.60 degrees, but the replica's trim is set for code 0's swing, so at the checks' smaller swings it pushed the first-stage outputs under the switching point (three checks without an output edge), and its own offset shifts all eight paths (one sample of 24 lost a phase's edges at slow_cold and at fast_hot). (6) The seventh cut, F29's re-set (more tail current and a faster mirror widen the first-stage output at the fast corners, mostly downward): on 100 fixed-seed samples at fast_hot, code 0 (make phases CORNER=fast_hot SAMPLES=100, 2026-12-26 15:05 to 15:13 UTC), spacing sigma 1.92 degrees (sixth cut 2.40), worst 6.20 (12.3), 2 of 100 over 6 (9); the macro's ten samples at fast_hot, code 0 (make phases_corners, 2026-12-26 14:45 to 15:01 UTC): 4.90 degrees at worst (sixth cut 12.29), none over 6. | open in part: the macro's ten samples are within 6 degrees at every corner and the full swing is back (F29), but the bench's spread at fast_hot is still 1.08 times typical's and 2 of 100 samples exceed 6 degrees there (no row: the phase row runs at typical; pending phases_spread) |
| F29 | The six full-swing checks on the eight-path bench (tools/phases_swing.py, make phases_swing: eight synthetic near-sines at 0.6 V differential peak-to-peak about the ring's common mode, nominal; full swing is every phase within 10% of the rails) fail with the averaging rings: with the product's 20/20 um rings only typical 0.55 GHz passes; typical 2.2 GHz, fast 2.0 GHz and fast_hot 1.7 GHz lose the low level (0.55, 0.66 and 0.51 V), slow 1.5 GHz and slow_cold 1.7 GHz the high level (0.48 and 0.56 V). Without rings the same bench passes four (margins 0.077 to 0.133 V) and misses typical 2.2 GHz by 16 mV and slow 1.5 GHz by 8 mV; with the first ring alone five fail (margins -0.03 to -0.26 V); with weaker rings (40/40 um, about 21 kOhm) five fail as with 20/20 (runs 2026-12-26 10:16 to 10:18, build/phases_swing and build/swing_*). | At 1.5 to 2.2 GHz and 0.6 V input the first-stage outputs swing only about +-0.18 V about the first inverter's switching point (0.46 to 0.82 V at typical 2.2 GHz), so that inverter never turns its NMOS off and its output reaches about 1.05 to 1.10 V, the output inverter's margin the fourth cut's sizes left at 9 mV (F17). Each ring takes part of it: the first ring about 15% of the first-stage swing at these frequencies, and the second ring pulls each first-inverter output's short high pulse (high for 37% of a period at 2.2 GHz) toward its mostly low neighbours, its top from 1.10 to 0.95 V even through 21 kOhm links. At the frequencies the ring itself reaches (its recorded nodes at code 0, 1.07 to 1.44 GHz over the corners, 100 fixed-seed samples each at typical, slow_cold and fast_hot) every phase keeps full swing but one fast_hot sample, whose low level is 0.145 V against 0.132. | The sixth cut's stages re-set for the rings (the seventh cut, cells/d2s.spice): about 35 sizings on the eight-path bench in a work tree (2026-12-26 13:45 to 14:40 UTC) found the rings a minor part (40 um links moved the margins by at most 0.04 V) and every level knob (mirror ratio, either first-inverter device, the output PMOS at 0.18 um) trading fast against slow about 1:1; three did not: tails 1.2 times wider (14.2 um), the mirror at 0.24 um (same W/L, ratio 1.184) and the output PMOS at 6.2/0.13 um, with the first inverter's NMOS at 1.7 um. make phases_swing (2026-12-26 14:45 UTC, 1.0 um clamps): six of six pass, margins 0.128, 0.050, 0.098, 0.021, 0.067 and 0.089 V; with the 1.6 um clamps of F30 (16:56 UTC) 0.128, 0.050, 0.097, 0.016, 0.063 and 0.088 V (typical 0.55 and 2.2, fast 2.0, slow 1.5, slow_cold and fast_hot 1.7 GHz). Cost: about 140 uA (the macro's 4.502 mA at typical, code 0, against 4.363; limit 4.6, design target 4.45) and the spacing's sigma at typical, 1.78 degrees against 1.61 over 100 samples (the output PMOS's length spread, after both rings: 0.15 um gave 1.70 on 24 samples but lost slow 1.5 GHz by 0.07 V). | fixed by the seventh cut (its costs: the current's design target and typical's spread, pending phases_spread) |
| F30 | The seventh cut's en clamp at slow_cold: with en low, the nearest inner node sat 0.107 V from mid-rail over 100 fixed-seed samples on the eight-path bench at slow_cold, code 31 (make phases CORNER=slow_cold CODE=31 SAMPLES=100, 2026-12-26 16:42 to 16:46 UTC; 0.164 V nominal), against 0.25 V and more at code 0; every phase still at VDD. | The clamp holds each first-stage output high against the pair's whole tail current when the pair is fully steered the other way: in the macro the held ring leaves buffer 1's pair steered (design review RV-28), and on the bench the slow code-31 input steers the pairs fully within the held window. The seventh cut's tails carry 1.2 times the current (about 124 uA at slow_cold) through the same 1.0/0.13 um clamp, whose triode drop then brings ya1 near mid-rail; the code-0 runs, whose fast input never steers a pair fully in the window, did not show it. | The clamp at 1.6 um in two fingers (cells/d2s.spice: two fingers share one drain, so ya1's junction stays about one 0.8 um finger's): 0.347 V from mid-rail nominal at slow_cold, code 31 (1.4 um in one finger 0.310 V, 2.0 um in two 0.389 V), the six full-swing checks within 5 mV of the 1.0 um clamp's (slow 1.5 GHz 0.016 V); 2.0 and 3.0 um in one finger lost slow 1.5 GHz (-0.014 and -0.057 V) (work-tree runs, 2026-12-26 16:50 to 17:00 UTC). 100-sample figures with it: README, "The phases: averaging rings". | fixed |
| F31 | CI over its 30 minutes (36 min 36 s on the clean clone of cfd45a4, README's run-seconds table), and the trim that design review RV-30 allowed for it fails its test: the frequency benches with each buffer path's output inverter and its load left out (both averaging rings kept; tests/cases/buffers_freq.inc) moved f at typical, extracted core, vsg 0.8 V, from 1.221296 to 1.222300 GHz at code 0 (+822 ppm), 0.832057 to 0.832303 at code 16 (+295 ppm), 0.637891 to 0.637998 at code 31 (+167 ppm), every one of the 32 codes by +167 to +822 ppm and the tuning runs at the picked code by +286 ppm (0.6 V) and +1038 ppm (1.0 V); cal_freq 0.988788 against 0.989198 GHz. Leaving out only the loads (the user's 50 fF and the kit inverters' inputs, output inverters kept) moved f by +24.9, -29.3 and -27.5 ppm at codes 0, 16 and 31. Neither gives the same f to six digits. The band bench at typical took 261 s (513 CPU-s) whole, 201 s (392) with the trim, the loads alone 37.5 against 41.8 s for three points (band bench and scratch configuration including signoff/jinvo.toml, `signoff sim ... --corner typ`, work tree, 2026-12-26 19:10 to 19:22 UTC, nothing else running). | The ring sees a buffer only through its pair's gates, yet what hangs on the later nets still reaches the ring nodes: the output inverters' gates (about 1.1 um2) load each first-inverter output, which sits on the second averaging ring, and the outputs' edges come back through the output inverters' gate-drain capacitance; at least the loads' effect (25 to 29 ppm) shows the path is real, and the output inverters' ten times larger one that it is not second-order at six digits (the path itself not measured). Where CI's time goes: the spec phase is CPU-bound (about 14,000 run-seconds of runs in 1,275 s on 8 cores); the planted faults' phase is not: signoff gives each of the three faults 8 // 3 = 2 cores, so bank_bit2_half's five model runs (246 to 381 s each, one ngspice process) queue on two slots for most of its 815 s while the other cores idle (F22); and make test (about 90 s on one core) ran ahead of signoff. The band bench's two processes are balanced (even and odd codes, 227 and 230 s of sweep at typical, then 30 s of tuning). KLU in place of Sparse gave the same f to ten digits and saved 4% (48.6 against 50.5 s, typical; the kit's start-up file warns that KLU does not serve every simulation): not taken. | The trim not taken: benches/core_bench.inc keeps the buffers whole with their loads. The model bench steps its 27 points in two ngspice processes side by side (benches/model.py, split by simulated time, 294 and 307 ns at typical): each point runs from its own reset, and every figure it prints and model_coeffs.txt came out byte for byte the same (typical: 250 s whole against 154 s, CPU 249 against 290 s; slow: 248 against 128 s, CPU 246 against 243 s, other work sharing the machine during the slow pair; work tree, 2026-12-26 19:22 to 19:39 UTC), so the fault's five runs take about 0.6 of their time on the same two slots; since then three processes, and the band bench's sweep in four (every fourth code: band_table.txt and every row identical at typical to the two-process run, work tree, 2026-12-26 19:43 to 19:47 UTC). .ci/run runs make test beside signoff run, its log and exit read after, and shares the cores out between the configurations (design review RV-23). No accuracy setting, run length or figure changed. | open: CI's time is judged by a clean-clone run (pending ci_time): c318420 took 28 min 0 s, within 30, and 10,259 run-seconds, 2.6% over 10,000; 92db8dc, the same netlists, 37 min 2 s on a slower hour |
| F32 | The core redrawn for its margins (issue "Jinvo's core redrawn for its margins") missed two of its targets as first planned, and showed a third fault. (1) Node wiring: the 2 x 2 block with every link one cell long left 31.3 to 33.6 fF a node over three placements against a 16 fF target (README, "The drawn core"). (2) With that wiring, C0 could not be given back by the fixed MIM, which was already at its least: the band's top at slow stayed at 1.089 GHz (band bench at slow, 2026-12-26 19:32 UTC, the redrawn core with the first cut's 1 um bank switches), 8.9% above 1.00 GHz against a 12% target. (3) The hold-down pulled n1 to 0.27 V at fast (a plain 4 um switch, benches/rail_currents.sp), below c1's tail node: c1's own pair then conducted backwards from its tail into n1 (0.34 mA) and its other side carried 0.92 mA, so that the pair's PCell strips ran at 1.4 times Metal1's density while en was low; a plain switch sized down to stop that (2.0 um) no longer held the ring at slow_cold (p2 - n2 0.015 V), and no width held at slow_cold without the backward current at fast. | (1) About 11 fF of every node is not wiring a placement can move: 5.25 fF to the bank's own switched bottom plates and 5.71 fF to the cells' tail nodes, mostly the input pair's drain strips beside its source strips inside the kit's PCell; Magic on one cell with its stubs and one bank strip, drawn apart, gave about 24 fF a node before any wire joins them (2026-12-26 19:10 UTC, work run). The bus the issue blamed was about 8 fF of the 32. (2) C0 is about 180 fF a node (f at codes 0 and 31 against the first cut's schematic, F16), of which the 31 off switches' drains in series with their MIMs were about 25 fF. (3) A switch to ground pulls n1 as far as its strength allows, and strength and load move apart over the corners (ss at 1.08 V against ff at 1.32 V). | (1) The complementary coupling halved instead: the cells' drain straps 0.675 um and gate straps 0.5 um apart, no two complementary tracks side by side (about 1.45 fF between p and n of a phase, from 2.7 to 3.1 fF; it counts twice); the best reached, 31.32 fF, stays pending (node_wiring). (2) The bank switches at 0.5 um (cells/cap_bank.spice, layout/ring.py): the band's top at slow 1.170 GHz (+7.4%), at slow_cold 1.218, the largest step 3.55% at slow_cold (3.35% before; band bench in a work tree, the same minutes); the fixed MIM stays at 1.6 um. (3) The hold-down is a switch in series with a kit rppd of 2 x 3 um (cells/ring.spice), so that n1 is held at a ratio of two rppd: 0.46 V at typical, 0.46 to 0.51 over the corners, with c1's backward current 0.001 mA at fast and 0.004 at fast_hot, p2 - n2 0.16 V at slow_cold and 0.35 to 0.44 elsewhere; it sinks 0.90 mA at fast (rails runs, 2026-12-26 19:36 UTC). | fixed (2, 3); (1) the best reached, pending |
| F33 | With the band's top raised (F32), the top of the tuning range at the slow corners outruns the prescaler and the buffers: at code 0 and vsg 1.0 V the ring runs at 1.369 GHz at slow (ring swing 0.50 V) and 1.507 GHz at slow_cold (0.43 V), and there div8 never rises (slow, slow_cold) and the eight phases give only two whole cycles after en (slow_cold) (tb_vco, `signoff sim signoff/jinvo.toml tb_vco --corner slow_cold,fast,slow --samples 0 --at code=0 --at vsg=1.0`, 2026-12-26 19:53 UTC, build/band15/vsg10; fast, 1.9 GHz and more, divides). | The ring's swing falls toward the band's top (0.70 V at vsg 0.8 V, 0.43 to 0.50 V here), and the buffers' first stage and the prescaler's first flip-flop then fall short at the slow process and low supply; before the redraw the ring ran about 7% slower at code 0 (the shift at vsg 0.8 V, README, "Band: schematic and extracted"; the point itself was not rerun on the earlier core). No row reaches it: the rows at the slow corners run at vsg 0.8 V, and the band search counts there (the band's top 1.141 GHz at slow, 1.188 at slow_cold); the search picks codes 4 and 5 at those corners. | None in the design: the datasheet states the envelope ("Known limits"). Within it every point checked works: at the codes the search picks there, vsg 1.0 V gives 1.217 GHz at slow (code 4) and 1.304 GHz at slow_cold (code 5), div8 divides by 8 and the phases are whole (tb_vco, 2026-12-26 20:09 UTC, build/band15/cal_slow and cal_slowcold); typical, code 0, vsg 1.0 V (1.578 GHz) divides and phases (the function_typ row). With the eighth cut (F34) the same point divides and swings within 10% of the rails at slow (1.379 GHz) and slow_cold (1.519 GHz), and at fast (1.830 GHz); at fast_hot (1.690 GHz) div8 divides but the worst phase falls 23.8% short of the rails, and at slow_cold_bcs (1.642 GHz, 0.37 V of ring swing) the phases stop and div8 does not rise (tb_vco, 2026-12-27 10:33 UTC, the cells of 9cce313; the phases' distance from the rails over the last ten settled cycles, as the band bench's tune_phase_gap_pct reads it). The search picks code 12 at slow_cold_bcs, where vsg 1.0 V works (the rows tune_function and tune_phases). With the ninth cut (F35) the point swings full and divides at fast_hot too (1.684 GHz, the worst phase 0.07% short); at slow_cold_bcs (1.638 GHz) the worst phase falls 17.2% short and div8 divides by 12 (tb_vco without mismatch, 2026-12-27 16:00 to 16:02 UTC, commit b682ceb). | open (outside every row and the search's use) |
| F34 | The phases and div8 stopped at the top of the tuning range with slow transistors and bcs passives (issue "phases and div8 stop at the top of the tuning range"): at ss with bcs resistors and capacitors, 1.08 V, -20 C, at the code the search picks there (12) and vsg 1.0 V, the ring ran at 1.249 GHz with 358 mV of differential swing (each node 0.87 to 1.05 V), every phase stayed between 0 and 0.30 V and div8 never rose (tb_vco, extracted core, seventh-cut buffers, `signoff sim signoff/jinvo.toml tb_vco --corner slow_cold_bcs --at code=12 --at vsg=1.0`, 2026-12-27 06:51 UTC); at slow_cold itself, code 5, vsg 1.0 V, the worst phase fell 15.3% short of the rails (the band bench's tuning runs on main's cells, a work tree, 2026-12-27 08:45 to 08:55 UTC). No row ran there: the corners paired ss with wcs passives only, the whole macro ran at vsg 1.0 V at typical only, and the six full-swing checks fed 0.6 V, more than the ring gives at the top of the tuning range. | The buffer's first stage is over-stacked at 1.08 V: the tail's saturation (about 0.22 V), the pair's overdrive (about 0.19 V) and the mirror diode's drop (0.76 V at slow_cold with 2.94 um) exceed the supply. With the ring's common mode at 0.955 V the diode-side pair ran in triode (Vds 0.105 V against Vdsat 0.19 V, one buffer at its DC point, slow_cold), the stage's gain at its balance point was about 4, and its output swung 0.23 to 0.70 V about a level some 0.1 V under the first inverter's threshold, so that inverter's output never fell below 0.36 V. The bcs rppd lowers the ring's load, hence its swing, and raises its common mode. The same 0.36 V input at a common mode of 0.88 V gave full swing (eight-path bench, synthetic near-sines, 1.25 GHz): the room, not the swing, was missing. | On the eight-path bench fed the ring's recorded nodes over the tuning range at every corner (27 points: codes 0 and 31 at 0.8 and 0.6 V, the calibrated code at 0.6 and 1.0 V, code 0 at 1.0 V at typ, fast and fast_hot) and the six checks, all recorded with the seventh-cut buffers, work trees, 2026-12-27 07:20 to 09:17 UTC: (1) the mirror ratio alone (output 3.7, 3.8, 3.9 um): 3.9 um passes the crossing but loses five of the six checks and fast and fast_hot at code 0, vsg 1.0 V (every level knob trades the slow crossing against the fast corners); (2) rppd from vdd to each mirror node (20 to 40 kOhm): 3 to 5 of the 27 points and four or five of the six checks lost; (3) a second stage that tracks the mirror (a PMOS at the mirror's length over an NMOS sink on biasn): 10 to 19 of the 27 points lost; (4) AC-coupled inputs biased at VDD - 0.23 V: the crossing still lost, the coupling taking about a fifth of the swing; (5) the mirror twice as wide (less drop, more room), with the output side at 0.97 of the diode side, which pulls the output's level down in proportion to the node's impedance, most at the fast corners: 26 of 27 points and the six checks pass; tails 1.1 times wider or at 1.2 um pass all 27 but cost 60 to 90 uA against the current row's 20 uA of room. The eighth cut is (5) with the first inverter at 0.9 times its size (20 uA less): cells/d2s.spice. Its cost: fast_hot at code 0, vsg 1.0 V (1.68 GHz, outside every row and the search's use, as F33) no longer swings full on the eight-path bench. Rows and runs: README, "The phases: averaging rings"; the project rows tune_function and tune_phases hold it at every corner. | fixed |
| F35 | The phases and div8 at the top of the tuning range at slow_cold_bcs failed with the kit's mismatch (issue "phases and div8 still stop at the top of the tuning range at slow_cold_bcs in mismatch samples"): at the code the search picks there (12) and vsg 1.0 V, ten fixed-seed samples of the whole macro with the eighth-cut buffers (tb_vco, half record, 5 ps largest step, extracted core, the rows tune_function_mc and tune_phases_mc as they run, a work tree of ad34178 with the new rows, 2026-12-27 13:43 to 13:46 UTC): div8 never rose in samples 5 and 10 (their worst phases 66.6% and 83.5% short of the rails), samples 7 and 9 fell 31.5% and 31.1% short; the eight-path bench with the kit's mismatch on the buffers, fed the ring's recorded nodes there (20 samples): 7 of 20 lost full swing (least margin -0.277 V), and 20 of 20 with the ring's swing scaled to 0.85 (a scratch input; the failing macro samples ran with 0.31 to 0.33 V of ring swing against 0.36 V without mismatch). No row ran mismatch there: tune_function and tune_phases run without it, the phase row's samples at typical, vsg 0.8 V, code 0. | The first stage's output (ya1) swings 0.24 to 0.78 V about a level that follows VDD less the mirror diode's drop; at slow_cold_bcs that level lies under the first inverter's threshold, which the eighth cut cleared without mismatch only. A sample's pair and mirror offsets, and its smaller ring swing, moved a path's ya1 lower still: its top at 0.75 V left the inverter's NMOS (Vth about 0.5 V cold) too little drive, ya2 fell only to 0.21 to 0.25 V and the output inverter gave narrow pulses. | Three directions on the eight-path bench (work trees, 2026-12-27 13:40 to 15:05 UTC; each candidate: 20 mismatch samples at the ring's swing and at 0.85 of it, the twelve full-swing checks, typical code 0 over ten samples, the block's current against 2025 uA, the macro's 26 uA of room): (1) the first stage's room: the pair at 0.13 um, the mirror 1.07 times wider in six fingers and the tail at 14.5 um lose none of 20 at the ring's swing (least +0.050 V) but 16 of 20 at 0.85, the checks' least margin +0.027 V, 2025 uA; an unequal mirror (k = 1.5, 2), longer or shorter mirrors and tails of other lengths lost more; (2) a first inverter whose threshold tracks ya1's level (PMOS at the mirror's 0.24 um, NMOS at 0.13 to 0.8 um, a resistor servo from ya2 to ya1): every size traded slow against fast; a cross-coupled NMOS pull-down between the paths' first-inverter outputs passes both swings and all twelve checks but draws 2069 uA, over the room; (3) AC coupling: both gates of the first inverter coupled and self-biased lose three checks whatever the sizes (the PMOS then lacks the drive that ya1's low level gives it); the NMOS gate alone coupled through a 30 fF kit MIM, self-biased by a 44 kOhm kit rhigh from ya2, held near VDD by a PMOS while en is low, with the output NMOS at 2.3 um, loses none of 20 at either swing (least +0.094 and +0.082 V), passes the twelve checks (least +0.040 V, slow 1.5 GHz) and draws 2019 uA: the ninth cut (cells/d2s.spice). In the macro (work tree, 14:31 to 14:49 UTC): all 30 fixed-seed samples at slow_cold_bcs, code 12, vsg 1.0 V divide by eight and swing within 4.49% of the rails; the phase row's ten samples read 3.01 degrees (eighth cut 4.28) at 4.586 mA (4.574). Its cost: the rhigh carries about 26 uA a path while en is low. Rows and records: tune_function_mc and tune_phases_mc at slow_cold_bcs, make tune_mc at every corner (README, "The phases: averaging rings"). | fixed |
