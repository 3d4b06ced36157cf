# Jinvo: eight-phase ring VCO with start-up band calibration (IHP SG13G2)

Jinvo is a hard macro for the column time-to-digital converters of an image sensor: a four-stage
differential ring oscillator whose eight buffered phases, 45 degrees apart at 1.00 GHz, give 125 ps bins.
At start-up a band search in logic sets a 5-bit capacitor bank so that, at the tuning mid-point vsg = 0.8 V,
the ring runs within 4% of 1.00 GHz at every corner; the tuning input vsg then moves it at least 8% down
and up. It is built on the kit's sg13_lv devices, kit rppd resistors and kit MIM capacitors.

Every figure below says what produced it: **extracted core** (the drawn ring with its eight banks,
extracted by Magic with capacitance only, bias, buffers and prescaler as schematics with estimated wire
loads; ngspice 45 with the kit's corner models), **schematic**, **model** (model/vco_model.sv in Icarus,
fitted to the extracted core), **Icarus** (the logic's RTL) or **OpenROAD** (the routed logic), and names
the run that made it.

## Contents

- Pins; operating conditions; start-up and calibration
- Specification: every row at every corner
- Curves: f against code, f against vsg, the eight phases, the drawn core
- The real-number model
- Known limits
- Design runs behind the sizes

## Pins

Analog top: cells/vco.spice (`vco`); logic: rtl/band_search.sv (`band_search`).

| pin | block | direction | what it is |
|---|---|---|---|
| vdd, vss | vco | supply | 1.08 to 1.32 V |
| iref | vco | input | reference current, 50 uA into the pin (a current source from vdd) |
| vctl | vco | input | tuning: vctl = vdd - vsg, vsg 0.6 to 1.0 V (0.8 V mid-point); decoupled to vdd inside the core (1 pF); the benches drive it through 1 kOhm |
| en | vco, band_search | input | high: the ring runs; low: the ring is held (n1 pulled down), every phase held high (each buffer path's first-stage output clamped high and its first inverter's coupled NMOS gate held near VDD, so no inner node sits at mid-rail), the prescaler reset, the search held in reset. Held levels and current (tb_vco at code 0, vsg 0.8 V, the CI run under Specification; held_ph0_v .. held_ph7_v and idd_held_ma): all eight phases at VDD at every corner; 3.99 mA at typical (4.59 running), 3.17 slow, 3.18 slow_cold, 4.84 fast, 4.71 fast_hot, 3.47 slow_cold_bcs. en low saves little: the tails, the buffers and the bias stay on; there is no power-down mode |
| b0 ... b4 | vco | input | band code, b0 the LSB: more code, more capacitance, lower frequency; CMOS levels (the benches drive each through a kit inverter) |
| ph0 ... ph7 | vco | output | eight CMOS phases, 45 degrees apart in order (ph k rises an eighth of a period after ph k-1); each drives 50 fF |
| div8 | vco | output | ph0 divided by eight (ripple of three kit sg13g2_dfrbp_1), to band_search |
| clk_ref | band_search | input | reference clock, 25 MHz (40 ns) |
| rst_n | band_search | input | asynchronous reset, active low; released through two flops in each clock domain |
| target[9:0] | band_search | input | counts expected over 32 clk_ref periods: 160 for 1.00 GHz at 25 MHz |
| code[4:0] | band_search | output | the band code (to b0 ... b4); 16 in reset and while en is low |
| done | band_search | output | high once the code is chosen; the code then holds until en falls |
| fail | band_search | output | high after a window that counts under target/4 (no oscillation); the search starts again; low again at done or when en falls |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| corners signed off | typ (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 85 C, wcs), slow_cold (ss, 1.08 V, -20 C, wcs), fast (ff, 1.32 V, -20 C, bcs), fast_hot (ff, 1.32 V, 85 C, bcs; the project's own corner, where the cells' gain is least), slow_cold_bcs (ss, 1.08 V, -20 C, res and cap bcs, hbt wcs; the project's own corner, where the ring's swing at vsg 1.0 V is least) |
| reference current | 50 uA |
| tuning drive vsg | 0.6 to 1.0 V |
| load | 50 fF on each phase; the macro adds one small gate of its own to every phase (the prescaler's clock pin on ph0, a dummy inverter on the others) |
| reference clock | 25 MHz; target 160 |

## Start-up and calibration

When en rises (with rst_n released), the ring starts from its held state within 0.75 to 1.82 ns at every
corner (row startup, extracted core, the CI run under Specification) and band_search runs: a successive approximation from the MSB over
windows of 32 clk_ref periods (set the bit, wait 2 cycles, count; a count above target keeps it), then the
two codes c and c+1 that bracket the target are each counted over 64 windows and the nearer kept. done rises
about 172 us after en (4300 clk_ref cycles; 2246 when c = 31), and the code holds. A window that counts
under target/4 raises fail and restarts the search; the first live window after a dead one is counted
again before it decides anything (docs/failures.md F20). en low holds everything in reset: code 16, done 0,
fail 0.

`make cal CORNER=...` runs the whole start-up in Icarus around that corner's model and prints the code,
the model's frequency there and the time to done.

## Specification

Generated by `python3 tools/results_table.py` from the CI run of 2026-12-27, 16:14 to 16:45 UTC (.ci/run
on a clean clone of commit 29d9ae0 with an empty HOME, 8 cores): its `signoff run signoff/jinvo.toml`
(build/signoff/jinvo/spec/values.csv and run folders). Every row is the specification's (limits below),
at every corner it names, but tune_function and tune_phases, the project's own: the whole macro at the
calibrated code at vsg 0.6 and 1.0 V, and tune_function_mc, tune_phases_mc and tune_mc_code, also the
project's: the same at slow_cold_bcs, vsg 1.0 V, over ten fixed-seed samples, at the code the search picks
there (12). A range is least..greatest over the row's points (band code 0 and
31, vsg 0.6/0.8/1.0 V, or the ten mismatch samples at typical); "-" marks a row that the limits run at
typical only or once (logic and flow). The netlist column says what each row judged. slow_cold_bcs is the
project's corner of passives crossed against transistors (ss, 1.08 V, -20 C, bcs resistors and capacitors).

| row | unit | typ | slow | slow_cold | fast | fast_hot | slow_cold_bcs | netlist |
|---|---|---|---|---|---|---|---|---|
| cal_freq | GHz | 0.9885 | 1.006 | 1.014 | 0.994 | 0.9996 | 1.004 | extracted core |
| band_step | % | 3.21 | 3.402 | 3.482 | 2.893 | 2.828 | 2.798 | extracted core |
| band_low | GHz | 0.6475 | 0.5402 | 0.5581 | 0.7933 | 0.767 | 0.7112 | extracted core |
| band_high | GHz | 1.312 | 1.145 | 1.194 | 1.516 | 1.454 | 1.345 | extracted core |
| tune_down | % | 15.48 | 13.1 | 16.4 | 18.62 | 14.83 | 15.12 | extracted core |
| tune_up | % | 23.65 | 21.52 | 29.35 | 24.22 | 18.59 | 24.81 | extracted core |
| swing | mV | 707..723.9 | 696.9..706.2 | 647.9..663.7 | 694.8..710.8 | 722..730.4 | 549.4..552.4 | extracted core |
| phase | deg | 1.074..3.014 | - | - | - | - | - | extracted core |
| startup | ns | 0.8619..1.653 | 0.9354..1.808 | 0.9458..1.835 | 0.7568..1.394 | 0.775..1.426 | 0.8925..1.555 | extracted core |
| search | codes | 0 | 0 | 0 | 0 | 0 | 0 | model fitted to the extracted core (Icarus) |
| current | mA | 4.018..4.586 | - | - | - | - | - | extracted core |
| cell_gain_45 |  | 1.379..2.184 | 1.38..2.122 | 1.388..2.391 | 1.375..2.267 | 1.33..1.981 | 1.278..2.098 | extracted core |
| cell_dc_gain |  | 2.09..3.541 | 2.105..3.414 | 2.115..3.929 | 2.076..3.704 | 2.003..3.156 | 1.922..3.388 | extracted core |
| f45_vs_tran |  | 0.909..0.9748 | 0.9144..0.9759 | 0.8784..0.9604 | 0.8847..0.9673 | 0.9295..0.9885 | 0.8767..0.9729 | extracted core |
| function |  | 8 | 8 | 8 | 8 | 8 | 8 | extracted core |
| function_typ |  | 8 | - | - | - | - | - | extracted core |
| model_vsg | % | 0.351 | 0.531 | 0.545 | 0.474 | 0.326 | 0.427 | model against the extracted core |
| logic_bench |  | 0 | - | - | - | - | - | RTL around the model (Icarus) |
| logic_reset |  | 0 | - | - | - | - | - | band_search RTL alone (Icarus) |
| flow_setup | ns | 0.3003 | - | - | - | - | - | routed band_search (OpenROAD) |
| flow_hold | ns | 0.0532 | - | - | - | - | - | routed band_search (OpenROAD) |
| flow_route |  | 0 | - | - | - | - | - | routed band_search (OpenROAD) |
| tune_function |  | 8 | 8 | 8 | 8 | 8 | 8 | extracted core |
| tune_phases | % | 0 | 0..0.2523 | 0 | 0 | 0 | 0 | extracted core |
| tune_function_mc |  | - | - | - | - | - | 8 | extracted core |
| tune_phases_mc | % | - | - | - | - | - | 0..4.489 | extracted core |
| tune_mc_code |  | - | - | - | - | - | 12 | extracted core |
| band code picked (band) | code | 10 | 4 | 5 | 18 | 16 | 12 | extracted core |

Limits (the specification's): cal_freq 0.96..1.04 GHz; band_step at most 4%; band_low at most 1.0 GHz;
band_high at least 1.0 GHz; tune_down and tune_up at least 8%; swing at least 300 mV; phase at most 6
degrees (every mismatch sample); startup at most 20 ns; search 0 codes; current at most 4.6 mA (typical);
cell_gain_45 at least 1; cell_dc_gain at least 1.4142; function and function_typ 7.99..8.01; model_vsg at
most 3%; logic_bench and logic_reset 0; flow_setup and flow_hold at least 0 ns; flow_route 0; f45_vs_tran
is a stretch row (printed, no limit); the project's tune_function and tune_function_mc 7.99..8.01,
tune_phases and tune_phases_mc at most 10%, tune_mc_code 12.
Every row is met: SIGNOFF PASS. The drawn ring alone (signoff/ring.toml, its row ring_swing, at least 300
mV) gave 647.9 mV at least (slow_cold, code 0) in the same CI run, with zero DRC errors and an LVS match.

Beside the rows, the same run printed (extracted core unless named):
- supply current 4.02 mA at code 31 and 4.59 mA at code 0 (typical, vsg 0.8 V, the whole macro), with the
  specification's load, 50 fF on each phase, and the macro's own small gate on each; a further small gate
  of the user's on each phase takes the current at typical, code 0, over the specification's 4.6 mA; with
  en low (the window before en) 3.99 mA at typical, 3.17 to 4.84 mA over the corners (tb_vco's
  idd_held_ma), every phase held high (held_ph0_v .. held_ph7_v at VDD in every run): en low saves
  little, since the tails, buffers and bias stay on;
- biasn within 1% of its running value 0 to 2.2 ns after en (tb_vco's biasn_settle_ns);
- the phases valid (every edge present and every spacing within 6 degrees from then on, with at least 10
  cycles; tb_vco's phases_valid_ns, design target 20 ns, no row) 1.07 to 3.50 ns after en in every run
  without mismatch at every corner, and 2.37 to 3.14 ns in all ten mismatch samples at typical (2.65 to
  3.51 ns in the ten at slow_cold_bcs, code 12, vsg 1.0 V): the first inverter's coupled gate settles from
  its held level near VDD with a time constant of about 1 ns;
- the buffers' path delays (each ring stage's differential crossing to its phase's rising VDD/2 edge,
  tb_vco's path_delay_*; with the averaging rings a path's delay mixes its neighbours'): mean 287.2 ps at
  typical, code 0 (215.2 ps fast, 233.4 fast_hot, 367.4 slow_cold, 398.0 slow, 342.2 slow_cold_bcs), the
  eight within 0.38 ps of each other without mismatch (sigma at most 0.14 ps); over the ten samples at
  typical the mean moves 285.4 to 296.2 ps and the eight spread 4.1 to 7.9 ps (sigma 1.5 to 3.1 ps a
  sample); the table below;
- at the ends of the tuning range (the band bench's tuning runs, the whole macro at the calibrated code):
  div8 divides by 8.000 and every phase reaches both rails (tune_phases 0%) at every corner but slow at
  vsg 1.0 V, where the worst phase falls 0.25% of VDD short; at slow_cold_bcs, vsg 1.0 V, every one of ten
  fixed-seed samples divides by eight and swings within 4.49% of the rails (tune_function_mc,
  tune_phases_mc);
- the model: fit error at most 0.72% over the 17 fitted points (slow_cold), the search's pick the model's
  nearest code at every corner, done 172 us after en;
- the logic bench: 89 cases (14 a corner and 5 of the reset test), 0 failures; the farther code of a step
  was kept in none of the 66 searches;
- the flow: setup slack 2.29 ns (clk_ref) and 0.30 ns (div8) at the slow corner, 2.72 and 1.87 ns at the
  fast; hold slack 0.20 and 0.24 ns at slow, 0.053 and 0.071 ns at fast; the Gray bus 2.29 ns inside its
  3.0 ns bound at slow; no detailed-route violation.

The phase paths, every tb_vco run of that signoff run (generated by `python3 tools/phase_figures.py` from
its build/signoff/jinvo; design review RV-10, RV-11, RV-15; "none": the run's post.log gives the reason):

| run | phases_valid_ns | idd_held_ma | idd_ma | path delay mean (ps) | spread (ps) | sigma (ps) |
|---|---|---|---|---|---|---|
| fast_code_0 | 1.36 | 4.84 | 5.44 | 215.2 | 0.20 | 0.07 |
| fast_code_31 | 1.07 | 4.84 | 4.79 | 199.9 | 0.14 | 0.05 |
| fast_hot_code_0 | 1.42 | 4.71 | 5.36 | 233.4 | 0.25 | 0.07 |
| fast_hot_code_31 | 1.11 | 4.71 | 4.73 | 219.2 | 0.18 | 0.06 |
| slow_code_0 | 2.74 | 3.17 | 3.81 | 398.0 | 0.33 | 0.11 |
| slow_code_31 | 3.37 | 3.17 | 3.32 | 412.9 | 0.23 | 0.09 |
| slow_cold_bcs_code_0 | 2.44 | 3.47 | 3.95 | 342.2 | 0.38 | 0.14 |
| slow_cold_bcs_code_31 | 2.79 | 3.47 | 3.51 | 359.5 | 0.25 | 0.08 |
| slow_cold_code_0 | 3.5 | 3.18 | 3.92 | 367.4 | 0.35 | 0.13 |
| slow_cold_code_31 | 3.33 | 3.18 | 3.38 | 388.2 | 0.29 | 0.10 |
| typ_code_0 | 2.37 | 3.99 | 4.59 | 287.2 | 0.22 | 0.08 |
| typ_code_0_vsg_0.6 | 1.73 | 3.69 | 4.39 | 284.6 | 0.25 | 0.09 |
| typ_code_0_vsg_1.0 | 2.71 | 4.23 | 4.85 | 286.0 | 0.20 | 0.06 |
| typ_code_31 | 1.29 | 3.99 | 4.02 | 278.4 | 0.16 | 0.07 |
| typ_code_31_vsg_0.6 | 1.36 | 3.69 | 3.87 | 263.7 | 0.17 | 0.07 |
| typ_code_31_vsg_1.0 | 2.45 | 4.23 | 4.19 | 300.8 | 0.12 | 0.05 |

| mismatch sample | phase_err_deg | phases_valid_ns | idd_held_ma | path delay mean (ps) | spread (ps) | sigma (ps) |
|---|---|---|---|---|---|---|
| slow_cold_bcs_code_12_reclen_0.5_tmax_5p_vsg_1.0_sample_1 | 3.54 | 3.45 | 3.71 | 362.6 | 11.15 | 4.13 |
| typ_code_0_sample_1 | 1.91 | 3.14 | 3.99 | 286.7 | 5.11 | 1.61 |
| slow_cold_bcs_code_12_reclen_0.5_tmax_5p_vsg_1.0_sample_2 | 1.96 | 2.65 | 3.71 | 365.3 | 12.38 | 3.63 |
| typ_code_0_sample_2 | 1.24 | 2.37 | 3.99 | 287.4 | 4.55 | 1.54 |
| slow_cold_bcs_code_12_reclen_0.5_tmax_5p_vsg_1.0_sample_3 | 3.22 | 3.49 | 3.55 | 380.8 | 12.83 | 3.97 |
| typ_code_0_sample_3 | 2.46 | 2.4 | 3.86 | 296.2 | 6.33 | 2.14 |
| slow_cold_bcs_code_12_reclen_0.5_tmax_5p_vsg_1.0_sample_4 | 3.20 | 3.49 | 3.56 | 377.8 | 8.90 | 2.83 |
| typ_code_0_sample_4 | 2.01 | 2.4 | 3.88 | 294.6 | 4.10 | 1.62 |
| slow_cold_bcs_code_12_reclen_0.5_tmax_5p_vsg_1.0_sample_5 | 2.54 | 3.51 | 3.55 | 379.2 | 8.72 | 2.87 |
| typ_code_0_sample_5 | 1.91 | 2.41 | 3.89 | 294.1 | 6.19 | 1.76 |
| slow_cold_bcs_code_12_reclen_0.5_tmax_5p_vsg_1.0_sample_6 | 3.67 | 3.45 | 3.67 | 364.1 | 19.91 | 7.60 |
| typ_code_0_sample_6 | 2.46 | 2.37 | 3.97 | 287.2 | 7.67 | 3.13 |
| slow_cold_bcs_code_12_reclen_0.5_tmax_5p_vsg_1.0_sample_7 | 3.25 | 2.69 | 3.58 | 374.3 | 6.77 | 2.24 |
| typ_code_0_sample_7 | 1.79 | 2.4 | 3.9 | 292.1 | 5.34 | 1.90 |
| slow_cold_bcs_code_12_reclen_0.5_tmax_5p_vsg_1.0_sample_8 | 2.52 | 2.67 | 3.72 | 361.2 | 9.87 | 3.43 |
| typ_code_0_sample_8 | 1.93 | 2.38 | 3.99 | 285.4 | 5.58 | 1.64 |
| slow_cold_bcs_code_12_reclen_0.5_tmax_5p_vsg_1.0_sample_9 | 4.06 | 3.46 | 3.61 | 367.4 | 13.01 | 4.61 |
| typ_code_0_sample_9 | 3.01 | 2.38 | 3.91 | 290.1 | 7.29 | 2.58 |
| slow_cold_bcs_code_12_reclen_0.5_tmax_5p_vsg_1.0_sample_10 | 2.33 | 2.72 | 3.55 | 372.3 | 17.08 | 6.51 |
| typ_code_0_sample_10 | 1.07 | 2.42 | 3.87 | 291.7 | 7.94 | 2.66 |

Before the redraw (not rerun on the redrawn core), the same ten samples on twice the record (`signoff sim
signoff/jinvo.toml tb_vco --corner typ --samples 10 --at code=0 --at vsg=0.8 --at reclen=2`, 2026-12-26
15:05 to 15:12 UTC, the cells at f06cba8): phase_err_deg 1.21 to 4.52, the same worst sample as the
record's (design review RV-15).

## Curves

All three plots are generated by `make plots` (tools/plots.py); each names its source run in its last line.
They and the tables of docs/kvco/ are the eighth cut's records (not rerun with this release's ninth-cut
buffers, which move f at vsg 0.8 V by -0.4 to 0.0% at the band's ends and leave every calibrated code as it
is: README, "Band: schematic and extracted").

**f against band code** at vsg 0.8 V, every corner (extracted core, the eighth-cut buffers; the 0.8 V
column of the make kvco tables, docs/kvco/CORNER.md, runs of 2026-12-27 10:34 to 11:06 UTC). 1.00 GHz lies
inside the band at every corner; the largest step is 3.50% (slow_cold, codes 1 to 2).

![f against band code](plots/f_vs_code.png)

**f against vsg** at each corner's calibrated code (the code nearest 1.00 GHz at 0.8 V in the same tables;
extracted core). The curve is S-shaped: its slope is about 0.5 to 0.7 GHz/V from 0.6 to 0.7 V and 1.0 to
1.5 GHz/V from 0.8 to 0.9 V (typical, code 10: 0.55, 0.98, 1.22 and 1.13 GHz/V over the four 0.1 V steps),
where the PMOS loads leave threshold; the one kvco figure a corner below is the mean slope over 0.6 to 1.0 V.

| corner | calibrated code | f at 0.8 V (GHz) | 0.6 V against 0.8 V | 1.0 V against 0.8 V | kvco, 0.6 to 1.0 V (GHz/V) |
|---|---|---|---|---|---|
| typ | 10 | 0.9897 | -15.5% | +23.8% | 0.973 |
| slow | 4 | 1.0075 | -13.1% | +21.5% | 0.871 |
| slow_cold | 5 | 1.0143 | -16.4% | +29.4% | 1.161 |
| fast | 18 | 0.9951 | -18.7% | +24.4% | 1.071 |
| fast_hot | 16 | 1.0013 | -14.9% | +18.8% | 0.843 |
| slow_cold_bcs | 12 | 1.0056 | -15.2% | +24.9% | 1.007 |

(From docs/kvco/CORNER.md, last lines; the band bench's search in the CI run picked the same codes.) The
whole tuning plane, 32 codes by five values of vsg at each corner, is in docs/kvco/.

![f against vsg](plots/kvco.png)

**The eight phases** over two periods at typical, code 16, vsg 0.8 V, from the DC point with en rising
(tb_vco, extracted core, the eighth-cut buffers, no mismatch; `signoff sim signoff/jinvo.toml tb_vco --corner
typ --samples 0 --at code=16 --at vsg=0.8`, record of 2026-12-27 11:06 to 11:07 UTC: 0.864 GHz, spacing
error 0.08 degrees, 4.17 mA; make plots).

![the eight phases](plots/phases.png)

**The drawn core** (layout/ring.py, make png; 94.5 x 199.7 um): see the README, "The drawn core".

![the drawn core](ring_layout.png)

## The real-number model

model/vco_model.sv gives ph[0..7] and div8 edges from code, vsg, vdd and temp:

    T = (t0 + t1 * (1 + r*code) * h(vsg)) * (1 + kv*(vdd - vdd_c)) * (1 + kt*(temp - temp_c))
    h(vsg) = 1 + h1*x + h2*x^2 + h3*x^3,   x = vsg - 0.8 V

t0 is the part of the period that neither the loads nor the bank move (the pairs, the buffers' inputs);
t1*(1 + r*code) the part the loads charge, growing with the bank; h(vsg) how the triode loads tune it.
Because t0 is not tuned, the tuning range grows with code, as the transistors' does (design review RV-8).
h is a cubic because the tuning curve is S-shaped (docs/failures.md F19). Each corner's coefficients come
from 17 short kicked runs on the extracted core (`make model CORNER=...`, benches/model.py) and are kept
in tests/cases/model_CORNER.txt, each naming its run; the logic bench reads them there. The model says
nothing of swing, phase error or current.

The coefficients (generated by `python3 tools/model_table.py` from tests/cases/; each column's
run named in its last line; the model bench in the CI run above fitted the same values):

| coefficient | typ | slow | slow_cold | fast | fast_hot | slow_cold_bcs |
|---|---|---|---|---|---|---|
| t0_ps (ps) | 271.7 | 309.8 | 278.6 | 240 | 259.5 | 267.4 |
| t1_ps (ps) | 487.7 | 558.8 | 554.7 | 417.5 | 426 | 472.8 |
| r | 0.05182 | 0.05629 | 0.05545 | 0.04667 | 0.04675 | 0.0454 |
| h1 | -1.572 | -1.456 | -1.93 | -1.676 | -1.294 | -1.632 |
| h2 | -0.04945 | -0.2838 | -0.3355 | 0.5346 | 0.3044 | -0.27 |
| h3 | 7.272 | 6.485 | 11.13 | 7.222 | 4.476 | 8.52 |
| kv (1/V) | 0.02388 | 0.04049 | 0.1118 | 0.02608 | -0.01369 | 0.0172 |
| kt (1/C) | 0.0003065 | 0.0002115 | 0.0005003 | 0.0004566 | 0.0002582 | 0.0004618 |
| vdd_c (V) | 1.2 | 1.08 | 1.08 | 1.32 | 1.32 | 1.08 |
| temp_c (C) | 27 | 85 | -20 | -20 | 85 | -20 |
| fit_err_pct (its run) | 0.567 | 0.715 | 0.723 | 0.487 | 0.479 | 0.636 |
| vsg_err_pct (its run) | 0.351 | 0.531 | 0.545 | 0.474 | 0.326 | 0.427 |
| cal_code (its run) | 10 | 4 | 5 | 18 | 16 | 12 |
| missed_codes (its run) | 0 | 0 | 0 | 0 | 0 | 0 |
| fitted (make model) | 2026-12-27 15:05 UTC, b682ceb | 2026-12-27 15:05 UTC, b682ceb | 2026-12-27 15:05 UTC, b682ceb | 2026-12-27 15:08 UTC, b682ceb | 2026-12-27 15:06 UTC, b682ceb | 2026-12-27 15:06 UTC, b682ceb |

## Known limits

- **Phase spacing.** The row (typical, code 0, ten fixed-seed samples, limit 6 degrees) is met with the
  averaging rings and the ninth cut's buffers, within the design's 4-degree target (3.01 degrees at worst,
  the CI run under Specification). The same ten samples give 3.64 degrees at worst at slow, 3.45 at
  slow_cold, 2.60 at fast, 2.76 at fast_hot, 3.69 at slow_cold_bcs and 2.29 at typical's calibrated code
  (10) (make phases_corners, 2026-12-27 15:31 to 15:53 UTC; extracted ring, schematic buffers; no row runs
  the phase spacing there). On the eight-path bench (100 samples, code 0, the code-0 recorded inputs,
  2026-12-27 16:02 to 16:11 UTC) the spacing's sigma is 1.29 degrees at typical, 1.32 at slow_cold and
  1.36 at fast_hot, against a 1.0-degree design target, and no sample exceeds 5.01 degrees (README, "The
  phases: averaging rings"; signoff/pending phases_spread).
- **Full swing above the band and at the ends of the tuning range**: with 0.6 V peak-to-peak synthetic
  inputs at 0.55 to 2.2 GHz, and with the ring's own recorded nodes at vsg 1.0 V at each corner's
  calibrated code (slow_cold_bcs's 0.36 V about VDD - 0.125 V among them), every phase swings within 10% of
  the rails in all twelve checks, least margin 40 mV (slow, 1.5 GHz; make phases_swing, 2026-12-27 16:02 UTC, the ninth-cut
  buffers; docs/failures.md F29, F34, F35). The whole macro at every corner's calibrated code, vsg 0.6 and
  1.0 V, divides by eight and swings every phase within 10% of the rails without mismatch (rows
  tune_function, tune_phases) and in each of ten fixed-seed samples (rows tune_function_mc and
  tune_phases_mc at slow_cold_bcs; make tune_mc at every corner, the worst phase 5.90% of VDD short at
  slow_cold, vsg 1.0 V; README, "The phases: averaging rings").
- **en low is not a power-down**: the macro draws 3.99 mA held against 4.59 mA running (typical, code 0;
  tb_vco, the CI run under Specification).
- **The held path** (design review RV-20): while en is low the hold-down (a switch in series with a 2 x 3
  um rppd) holds n1 at 0.46 to 0.51 V and sinks 0.90 mA at fast (0.71 mA typical); every held and running
  path of the drawn core is within the kit's current densities, the input pairs' PCell strips at 99% while
  held at fast_hot (README, "Current paths"; benches/rail_currents.sp, 2026-12-26 19:36 UTC).
- **Node wiring** (docs/failures.md F32): 31.3 fF a node extracted against a 16 fF design target, about 11 fF
  of it the banks' own plates and the pairs' strips beside the tail, which no placement moves
  (signoff/pending node_wiring). The band's margin came back from the bank switches (0.5 um).
- **Prescaler and buffers at code 0, vsg 1.0 V** (docs/failures.md F6, F33): the band search counts at vsg
  0.8 V, where the band's top is 1.147 GHz at slow and 1.195 at slow_cold and div8 divides at every corner
  (the function row), and the user tunes at the calibrated code, where the whole macro works at vsg 0.6
  and 1.0 V at every corner (rows tune_function and tune_phases; with mismatch, tune_function_mc and
  tune_phases_mc at slow_cold_bcs and make tune_mc at every corner). At code 0 and vsg 1.0 V, outside all
  of them, div8 divides and the phases swing within 10% of the rails at slow (1.376 GHz), slow_cold
  (1.517 GHz), fast (1.824 GHz), fast_hot (1.684 GHz) and typical (the function_typ row, the CI run); at
  slow_cold_bcs (1.638 GHz) the worst phase falls 17.2% short of the rails and div8 divides by 12, not 8
  (tb_vco without mismatch, 2026-12-27 16:00 to 16:02 UTC, commit b682ceb). The prescaler alone divides by eight
  up to about 1.6 GHz at slow_cold in block runs (under "Design runs behind the sizes").
- **Tail margin** (docs/failures.md F4): the ring tails' running Vds - Vdsat at vsg 0.6 V is +28 mV (slow)
  and +44 mV (slow_cold) on the schematic, against a 50 mV design target (no row).
- **The model** is a frequency model: it gives no swing, phase error or current, and its start-up delay
  is a fixed 3.2 ns (the slowest start_ns seen), not fitted.
- **The flow's hold margin** is small: 0.053 ns at the fast corner on clk_ref (the en synchroniser;
  the CI run under Specification), positive with the 5% derate.

## Design runs behind the sizes

Figures of design runs that set the blocks' sizes. These runs' decks and scripts were scratch and are not
kept in the project; the run names are those runs' folders. They are schematic figures from before the
core was drawn, unless a line says otherwise.

**delay_cell** (schematic, first cut, from signoff run signoff/jinvo.toml of the first cut, benches
ac_cell and tb_vco): DC gain 2.84 at vsg 0.8 V typical and 1.98 at vsg 1.0 V fast (1.92 at fast_hot); gain
at the 45-degree point at least 1.29 (fast_hot, vsg 1.0 V); ring common mode 0.97 V while running at
typical (tb_vco, code 0). These were taken with the first-cut buffers and bias; the results table above
holds the present figures.

**d2s** (the fourth-cut buffer's design runs, schematic, with its estimated wire loads; the sixth cut kept
its sizes, and the seventh cut's re-set and the eighth cut's mirror were run on the eight-path bench, below
under phases, not on these benches):

```
  whole macro, schematic ring with its estimated wire loads (as of the brief), signoff sim of
  tb_vco at typ, 10 mismatch samples at code 0, vsg 0.8 V (run_a):
  phase_err_deg 4.96 5.06 3.25 7.64 4.24 2.85 4.26 6.53 3.75 3.98 (samples 1 - 10; limit 6,
  target 3), nominal 0.50; f 1.346 GHz; idd 4.375 mA at code 0 nominal (third cut 4.312, a
  scratch run); path delay sigma over the 10 samples 3.87 ps with each sample's common
  shift (biasn) removed (third cut on the same draws 3.72 ps)
  same bench, third cut without its wire loads (run_nowl): phase_err_deg 2.97 .. 6.75, path delay
  sigma 3.54 ps, f 1.369 GHz: the wire loads cost about 5 % of sigma and 2 % of frequency
  whole macro with the extracted ring (the drawn core's merged extraction),
  typ, 10 samples, code 0 (run_ax): phase_err_deg 4.42 4.04 4.55 4.40 3.17 9.13 2.90 4.97 3.74
  3.73, nominal 0.38, f 1.242 GHz, idd 4.277 mA, path delay sigma 4.03 ps; the third cut on the
  same draws (run_bx): 4.47 3.97 4.81 4.12 3.16 9.27 2.77 4.95 3.64 3.70, nominal 0.38, idd
  4.219 mA, 4.01 ps
  same, extracted ring, code 0, vsg 1.0 V, no mismatch (run_ax_corners): fast 1.739 GHz, phases
  -0.004 .. 1.344 V; fast_hot 1.603 GHz, 0.012 .. 1.336 V; slow 1.299 GHz, -0.012 .. 1.062 V;
  slow_cold 1.435 GHz, -0.016 .. 1.075 V; prescaler divides by 8 at all four
  schematic ring with its estimated loads (as of the brief), code 0, vsg 1.0 V (run_a_corners): fast
  1.879 GHz, phases 0.022 .. 1.344 V; fast_hot 1.748 GHz, 0.074 .. 1.336 V; slow 1.396 GHz,
  -0.012 .. 0.996 V; slow_cold 1.531 GHz, -0.015 .. 1.021 V; prescaler divides by 8 (8.0000 -
  8.0003) at all four; phase_err_deg 0.51 - 0.81
  one buffer, block bench (600 Ohm sources, own bias block on 50 uA, 50 fF kit MIM + kit inverter
  on each output; the block run had the mirror output at 4.233u, cells/d2s.spice 4.24u), typ 1.35 GHz,
  0.75 V pk-pk: 467 uA (load CV^2f included; third cut 451), input capacitance 13.8 fF with the
  3 fF wire (third cut 13.9), delay 306 ps rising (third cut 314), path delay sigma 3.12 ps
  linear (third cut 3.14; third cut with the kit's mismatch models, 60 copies each on seeds 1
  and 2, spread of (A - B)/sqrt(2), which takes out each copy's own bias: 2.97 and 3.64 ps)
  full swing (within 10 % of the rails, both outputs) at 0.6 V pk-pk input, least margin over
  typ 0.55 and 2.2 GHz, fast 2.0, slow 1.5, slow_cold and fast_hot 1.7 GHz: +9 mV (typ 2.2 GHz
  low 0.066 V, slow 1.5 GHz high 0.981 V); the third cut with its wire loads misses by 72 mV
  (slow 1.5 GHz high 0.900 V against 0.972 V; typ 2.2 GHz low 0.150 V against 0.120 V), and
  without them sits at the limit (0.972 V at slow 1.5 GHz).
  the project's block bench (benches/d2s_block.sp: the ring's code-0 input from the tb_vco runs in
  benches/d2s_inputs.txt, the bias block on biasn, 50 fF kit MIM + kit inverter on each output;
  make d2s CORNER=typ SAMPLES=100, 2026-12-26, the kit's mismatch models, fixed seeds): delay 299.7 ps
  (288.1 .. 311.3), duty 0.573, 443.5 uA, input capacitance 14.6 fF with the 3 fF wire, path sigma 4.88
  ps (worst 13.8) of which the two paths apart, sigma of (A - B)/sqrt(2), 3.22 ps and together 4.31 ps
  (the bench's bias block, which in the macro all eight phases share); stage shares' sigma: pair and
  mirror 3.5 ps, first inverter 2.1, output inverter 1.6. The fifth-cut candidates on the same bench:
  README, "The buffer: fifth-cut candidates".
```

**phases** (cells/phases.spice: the four buffers with their inner nodes on ports and an en clamp in every
path, the sixth cut, their stages re-set in the seventh, their mirror widened in the eighth, each first
inverter's NMOS gate AC-coupled and self-biased in the ninth; two averaging
rings of 20 um rppd): the comparison of ring settings,
the product's figures over 100 samples, each stage's share and the full-swing checks are in the README,
"The phases: averaging rings", with the runs that made them (make phases, make phases_compare, make
phases_swing, tools/phases_shares.py; the eight-path bench, schematic buffers).

**prescaler** (schematic; block runs: clk from a pulse with 30 ps edges through a kit sg13g2_inv_2 with 50 fF on clk, en through two kit inverters from a 100 ps edge, div8 loaded by a kit inv_1 and 5 fF; 8 clk rises counted between every pair of div8 rises over 21 div8 periods; 2 ps max step):

```
typ 2.0 GHz, fast 2.6 GHz, slow 1.6 GHz, slow_cold 1.6 GHz: divides by exactly 8.
highest clock that still divides by 8 (25 MHz steps), and margin over the requirement:
  typ        2.775 GHz (fails at 2.800)   +39% over 2.0 GHz
  fast       4.500 GHz (fails at 4.525)   +73% over 2.6 GHz
  slow       1.675 GHz (fails at 1.700)   +4.7% over 1.6 GHz
  slow_cold  1.625 GHz (fails at 1.650)   +1.6% over 1.6 GHz
At slow and slow_cold the first stage stops toggling on every clk edge; the limit is the clk edge that
an inv_2 makes into 50 fF: the same prescaler passes 1.75 GHz at slow_cold with an inv_8 clock driver.
en low: div8 stays at 0 V over 20 running clk periods (all corners). After en rises, the first div8 rise
follows the 4th clk rise (all corners); clk to div8 ripple delay 0.38 ns fast, 0.58 ns typ, 0.95-0.97 ns
slow / slow_cold. Supply current 77 uA at 1.0 GHz and 153 uA at 2.0 GHz (typ), 228 uA at 2.6 GHz (fast).
```
