# Jinvo

Jinvo is an eight-phase ring VCO hard macro for IHP SG13G2 (sg13_lv devices, VDD 1.08 to 1.32 V, -20 to
85 C). It calibrates itself at start-up: a band search sets a 5-bit capacitor bank so that, at the tuning
mid-point vsg = 0.8 V, the ring runs within 4% of 1.00 GHz at every corner. Its eight phases, 45 degrees
apart, give the column time-to-digital converters of an image sensor 125 ps bins.

The core is a four-stage differential ring. Each delay cell is an NMOS input pair over an NMOS tail on
biasn, with loads of a kit rppd in parallel with a triode PMOS. The tuning input vsg is the PMOS loads'
source-gate drive, taken from VDD (vctl = VDD - vsg, decoupled to VDD inside the ring), so supply moves
neither the loads' drive nor the band. The search ends by comparing the two codes that bracket the target
and keeping the nearer, so the calibrated error is half a band step, not a whole one.

State: the core (the ring with its eight capacitor banks) is drawn in KLayout Python from the kit's
PCells (layout/ring.py), passes the kit's DRC with zero errors and LVS (Magic and netgen), and every
bench simulates its extraction; bias, the buffers (with the two resistor rings that average their eight
paths, the sixth cut, with its stages re-set in the seventh, its mirror widened in the eighth and each
first inverter's NMOS gate AC-coupled and self-biased in the ninth) and the
prescaler stay schematic, with estimated wire loads. The real-number model (model/vco_model.sv) is fitted to the extracted core at every corner; the
band search's logic has its self-checking bench around that model, a reset test and a run through the
kit's stock OpenROAD flow. The datasheet is docs/datasheet.md. What is not met or not built is listed in
`signoff/pending`.

No feedback amplifier and no self-biased bias block is in this release (the buffers' one self-biased
gate a path, the ninth cut, is local: it sets a first inverter at its own switching point). The tuning
drive vsg is taken from VDD and decoupled to it inside the core, and the tails take a supply-independent current mirrored from the
user's 50 uA iref, so supply moves neither the loads' drive nor the band; the rppd loads hold the load
resistance within about +40/-22% over the tuning range; and the band search calibrates the process and
temperature spread at every start-up. A replica-bias loop would add an amplifier whose offset, stability
and start-up must hold at every corner, and a self-biased reference a start-up circuit and a spread of its
own, for a gain that the calibration already gives; both are later work (architecture, "Supply and
tuning").

## Block diagram

```
 iref --> bias --biasn-------------+---------------------------------+
                                   v                                 v
 vctl (= VDD - vsg) --> +------- ring: the core, drawn ---------+  phases: 4 x d2s + two averaging --> ph0 ... ph7
 en ------------------> | c1 -> c2 -> c3 -> c4 -+ crossed back   |  rings of rppd        (CMOS, 50 fF each)
 code[4:0] -----------> | cap_bank on each of the 8 outputs     |      |
                        +-- p1 n1 p2 n2 p3 n3 p4 n4 ------------+      +- ph0 --> prescaler /8 --> div8
                                                                                         |
 clk_ref, rst_n, en, target[9:0] --> band_search (SystemVerilog) <-----------------------+
                                      +--> code[4:0], done, fail
```

| block | file | what it is |
|---|---|---|
| delay_cell | cells/delay_cell.spice | NMOS pair W = 40 um; each load an rppd (10 x 2 um) in parallel with a triode PMOS (10 / 0.5 um) on vctl; tail of 35.2 / 0.5 um on biasn (about 0.52 mA, the first cut's design figure) |
| cap_bank | cells/cap_bank.spice | 5 binary bits of whole units (2 x 2 um cap_cmim + 1 um NMOS switch) and a fixed 1.6 x 1.6 um cap_cmim (trimmed after extraction) |
| ring | cells/ring.spice, layout/ring.py | four cells, c4 crossed back into c1, a bank on each of the eight nodes (0.5 um switches), enable hold-down on n1 (a switch in series with a 2 x 3 um rppd) with seven matching off copies, 1 pF vctl decoupling; drawn in a 2 x 2 block about a channel |
| bias | cells/bias.spice | iref's diode copied 1:1 into a 1:3 PMOS mirror that feeds a 150 uA diode on biasn: a low-impedance bias line: biasn within 1% of its running value 0 to 2.2 ns after en (CI run under Results, tb_vco's biasn_settle_ns) |
| d2s | cells/d2s.spice | two mirror-image NMOS-pair / mirror-load / two-inverter paths: out and outb; each path's first-stage and first-inverter outputs on ports; a PMOS on each first-stage output holds it high while en is low (sixth cut); stages re-set for the averaging rings, tails 1.2 times wider (seventh cut); the mirror twice as wide at a ratio of 0.97 for room at low supply, the first inverter 0.9 times its size (eighth cut); the first inverter's NMOS gate AC-coupled from the first-stage output (30 fF kit MIM) and self-biased from the inverter's output (44 kOhm kit rhigh), held near VDD by a PMOS while en is low, the output NMOS 2.3 um (ninth cut) |
| phases | cells/phases.spice | the four d2s and two closed rings of eight kit rppd in phase order, one across the first-stage outputs and one across the first-inverter outputs, which average the paths' delays; every link one buffer pitch with the same wire; a parent of d2s, .included, never listed |
| prescaler | cells/prescaler.spice | ripple divide-by-eight of three kit sg13g2_dfrbp_1, reset while en is low |
| vco | cells/vco.spice | the analog top: bias, ring, the phases block, prescaler, phase dummies |
| band_search | rtl/band_search.sv | successive approximation over 32-period windows of clk_ref, then the two bracketing codes counted over 64 windows and the nearer kept |

## The drawn core

![The drawn core](docs/ring_layout.png)

layout/ring.py (`make gds`; `make layout` adds LVS and the extraction) draws the four delay cells in a
2 x 2 block about a channel, every link one cell long (design review RV-12): the upper row c1 (turned
over) and c3, the lower row c2 and c4 (both a half turn round), so that every cell turns its node stubs
to the channel and its vdd rail out. The ring runs c1 -> c2 -> c3 -> c4 -> c1, up and down the channel,
so that every node has one stub from each row and its two stubs add up to the channel's height; the eight
node tracks (Metal3, each the same length, 29.3 um, over its own stubs) lie between two vss tracks, no two
complementary nodes side by side; the crossing of c4 back into c1 is only which of c1's gate stubs the p4
and n4 tracks take. Each node's bank lies in a strip of four over the upper row or under the lower,
straight over its driver, reached by a Metal4 stub from the driver's drain strap (the strips: p1 n1 n3 p3
above, p2 n2 p4 n4 below; each bank two units abreast, one bit to a group of rows, a Metal5 vss fence
between banks). The cell (one drawing, placed four times) carries its two holds under its vss rail, one
under each output: c1's outn hold is the hold-down, the other seven are its copies held off. On the left,
down the side: vctl (Metal3), biasn (Metal5), vdd (Metal5, 2 um), vss (Metal1 with Metal4 over it), the
five bit lines (Metal5) between the strips, the enable inverter and vctl's 26 x 26 um MIM. The cells'
drain and gate straps lie 0.675 and 0.5 um apart (0.3 and 0.25 before), so that complementary nodes
couple less. The eight node pins are on the tracks in the channel; routes of equal length to the phases
block are left to that block's drawing (its place beside the channel is not chosen yet). Size 94.5 x
199.7 um from the drawing (signoff's figure ring.area_um2 in the CI run named under Results).

Extracted capacitance on each ring node (the sum of the capacitors on the node in
build/extracted/ring.spice, devices' own capacitance not counted; generated by `python3
tools/node_caps.py` from the netlist that make layout wrote in the CI run named under Results; the rows
under the total split it by the other plate):

| node | p1 | n1 | p2 | n2 | p3 | n3 | p4 | n4 | mean | spread |
|---|---|---|---|---|---|---|---|---|---|---|
| wiring (fF) | 31.24 | 31.19 | 31.54 | 31.44 | 31.22 | 31.29 | 31.38 | 31.29 | 31.32 | 0.35 |
| of it, to the banks' bottom plates | 5.25 | 5.26 | 5.25 | 5.26 | 5.25 | 5.26 | 5.26 | 5.25 | 5.25 | 0.01 |
| of it, to tail nodes | 5.69 | 5.74 | 5.69 | 5.74 | 5.69 | 5.74 | 5.68 | 5.75 | 5.71 | 0.08 |
| of it, to other ring nodes | 3.88 | 4.12 | 3.77 | 4.74 | 3.98 | 3.64 | 3.92 | 4.38 | 4.05 | 1.10 |
| of it, to vss | 13.35 | 13.21 | 13.83 | 12.92 | 13.50 | 13.86 | 13.50 | 13.26 | 13.43 | 0.93 |
| of it, to the rest | 3.08 | 2.87 | 3.01 | 2.78 | 2.81 | 2.79 | 3.03 | 2.64 | 2.87 | 0.44 |

Three placements, each from make layout and tools/node_caps.py (mean, spread; the issue's target: at
most 16 fF, spread at most 1 fF):

| placement | wiring a node, mean and spread | what it was |
|---|---|---|
| row (before) | 32.42 fF, 0.84 | cells c2 c1 c3 c4 in one row, a bus of eight 49.6 um tracks below, holds and banks under it (main at b8a04c9; README of the CI run of cfd45a4) |
| 2 x 2, first drawing | 33.56 fF, 0.61 | this block and channel with the held current's paths drawn wide: a 4 um hold in 12 fingers under each output, PMOS sources and drain on Metal2, the tail strap doubled on Metal2 (work run, about 19:20 UTC, 2026-12-26) |
| 2 x 2, final | 31.32 fF, 0.35 | the same block: the PMOS sources back on Metal1, the tail strap on five Metal1 links, the tracks reordered (no complementary neighbours), the straps spread, the hold behind a resistor |

The target is out of reach of a placement: 10.97 fF of every node is the bank's own bottom plates (5.25
fF, part of its switched capacitance) and the cells' tail nodes (5.71 fF, mostly the pair's drain strips
beside its source strips inside the kit's PCell), and the cell alone with its stubs and one bank alone
carry about 24 fF a node before any wire joins them (Magic on the cell and a bank strip drawn apart,
2026-12-26 19:10 UTC; docs/failures.md F32). What the drawing did give back is the complementary
coupling: about 1.45 fF between p and n of a phase, from 2.7 to 3.1 fF, and that coupling counts twice.
The band's margin came back from the banks' switches (below, "Band: schematic and extracted").

Current paths (design review RV-20). Each path's worst segment, from layout/ring.py's drawing and the
ring's currents (`signoff sim benches/records.toml rails --corner C --schematic` at typ, slow_cold, fast
and fast_hot, 2026-12-26 19:36 UTC, on the schematic ring, whose DC currents the extraction's
capacitances do not change; held is the DC point with en low, running each tail's mean with en high, half
of it on each side). Where two layers run together the current is split by their sheet resistance
(Metal1 110, Metal2 to Metal4 88 mOhm/sq: the kit's Magic extraction rules, typical). Limits: the kit's
process specification, "Maximum Current Densities" (11 years at 105 C): Metal1 1 mA/um, Metal2 to Metal5
2 mA/um, 0.4 mA a via cut. The held current: the hold-down now sinks 0.90 mA at fast (0.86 at fast_hot,
0.71 typ, 0.55 slow_cold), 1.42 mA with the plain 4 um switch.

| path | worst segment | layers and widths | current (mode, corner) | density against the limit |
|---|---|---|---|---|
| vdd, upper row | its left end, into the vdd vertical | Metal1 2.0 um, Metal2 2.0 um over it; 16 cuts of each via to Metal5 | 2.14 mA (held, fast: c1's loads 1.53, c3's tail 0.61) | Metal1 0.48 mA/um (48%), Metal2 0.59 (30%); 0.13 mA a cut (33%) |
| vdd vertical | upper row to the pin | Metal5 2.0 um | 2.14 mA (held, fast) | 1.07 mA/um (54%) |
| vss, upper row | its left end, into the vss vertical | Metal1 1.3 um, Metal4 2.0 um over it; 8 cuts of each via to Metal4 at the vertical, three Metal1-Metal4 stacks before it | 2.11 mA (held, fast: two tails 1.22 and the hold-down 0.90) | Metal1 0.56 mA/um (56%), Metal4 0.69 (35%); 0.26 mA a cut (66%) |
| vss vertical | upper row to the pin | Metal1 2.0 um, Metal4 2.0 um | 2.11 mA (held, fast) | Metal1 0.47 mA/um (47%), Metal4 0.59 (29%) |
| hold-down's switch, sources | an inner source strip (the PCell's Metal1), out at both ends to the rail and to the bar | Metal1 0.16 um; bar 0.3 um, tied to the rail at both ends (0.5 um) | 0.112 mA a strip end; the bar 0.22 mA a side (held, fast) | 0.70 mA/um (70%); bar 0.75 (75%) |
| hold-down's switch, drains | a drain strip and its one Via1 | Metal1 0.16 um, one cut | 0.224 mA (held, fast) | 0.70 mA/um (70%) on either half; 0.22 mA a cut (56%) |
| hold-down's resistor to its switch | the 0.6 um Metal2 leg from the far head to the drain plate (0.9 um) | Metal2 0.6 um; four Via1 on the head | 0.90 mA (held, fast) | 1.49 mA/um (75%); 0.22 mA a cut (56%) |
| n1, load to hold | rppd riser, head pad, the 0.9 um Metal3 stub, the resistor's node head | Metal1 1.96 um; six Via1 and six Via2 at the head; Metal3 0.9 um; eight Via2 and four Via1 at the resistor | 0.90 mA (held, fast; 0.70 of it in the rppd, 0.20 in the PMOS) | Metal3 1.00 mA/um (50%); riser 0.35 (35%); 0.22 mA a cut at most (56%) |
| c1's outn PMOS | its drain strip (both fingers) on a Metal2 strip, a Via1 every micron; each source strip one finger | Metal2 0.3 um; Metal1 0.16 um | 0.20 mA drain, 0.10 a source (held, fast) | Metal2 0.67 mA/um (34%); source 0.63 (63%) |
| a pair, steered side | a drain strip (two fingers, the PCell's Metal1) and a middle source strip; the half's riser and its Via1 | Metal1 0.16 um; riser 0.5 um; one cut | 0.634 mA the side, 0.158 a strip (held, fast_hot; every cell but c1 carries the same steered; c1's other side 0.004 mA) | strips 0.99 mA/um (99%); riser 0.63 (63%); 0.32 mA a cut (79%) |
| tails to the vss rail | one source strip | Metal1 0.16 um (11 a tail) | 0.056 mA (running, fast_hot) | 0.35 mA/um (35%) |

Every held and running path of the core is within the kit's densities at the fast corners (the pairs'
strips at 99% while held, at half that running). The holds' and the loads' rppd carry 0.45 and 0.35 mA a
micron of width while held at fast; no kit figure for the resistor was read here. The pending row
rv20_held_path is gone.

The held state (en low), from the same runs: n1 is held at a ratio of two rppd (the hold's and the
load's) and not pulled to ground, so c1's own pair never conducts back from its tail into n1 (F32):

| corner | n1, p1 (V) | p2 - n2, p3 - n3, p4 - n4 (V) | c1's n1 half of the pair | hold-down |
|---|---|---|---|---|
| typ | 0.461, 0.669 | 0.353, 0.529, 0.531 | 0.0 uA | 0.708 mA |
| slow_cold | 0.457, 0.597 | 0.161, 0.422, 0.478 | 0.0 uA | 0.554 mA |
| fast | 0.492, 0.797 | 0.413, 0.522, 0.522 | 0.7 uA | 0.896 mA |
| fast_hot | 0.509, 0.771 | 0.436, 0.543, 0.544 | 3.7 uA | 0.860 mA |

So the state the ring starts from is known at every corner: n1 below p1 by 0.14 to 0.31 V, every later
stage steered the same way (its differential 0.16 to 0.54 V), c1's n1 half of the pair off. From it the
ring starts within the startup row's limit at every corner (Results; the tb_vco runs behind the band
table below, build/band15/after, give 0.75 to 1.82 ns at codes 0, 16 and 31 over the five corners).

## Results

Generated by `python3 tools/results_table.py` from the `signoff run signoff/jinvo.toml -j 6` inside
the CI run of 2026-12-27, 16:14 to 16:45 UTC (.ci/run on a clean clone of commit 29d9ae0 with an empty HOME,
8 cores) (its build/signoff/jinvo/spec/values.csv and run folders). The netlist column says what each row
judged: **extracted core** is the drawn core as extracted (capacitance; Magic's netlist with parallel
devices merged), with bias, buffers and prescaler as schematics with estimated wire loads (ngspice 45, the
kit's corner models); the script reads it from the cells.spice of every run of the row's bench, since
signoff's values.csv writes "schematic" for a run in which any block is a schematic. The model rows judge
model/vco_model.sv (Icarus) fitted to the extracted core; the logic rows the RTL in Icarus; the flow rows
the routed band_search. Corners: typ (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 85 C, wcs), slow_cold (ss,
1.08 V, -20 C, wcs), fast (ff, 1.32 V, -20 C, bcs), and the project's own fast_hot (ff, 1.32 V, 85 C, bcs)
and slow_cold_bcs (ss, 1.08 V, -20 C, res and cap bcs, hbt wcs: passives crossed against transistors,
where the ring's swing at vsg 1.0 V is least). A range is least..greatest over the row's points (band code
0 and 31, vsg 0.6/0.8/1.0 V, or the ten mismatch samples at typical); "-" marks a row that the limits run
at typical only or once. tune_function and tune_phases are the project's own rows (signoff/jinvo.toml): the
whole macro at the calibrated code at vsg 0.6 and 1.0 V; tune_function_mc and tune_phases_mc the same at
slow_cold_bcs, vsg 1.0 V, over ten fixed-seed samples (half the record, 5 ps largest step; their range is
over the samples), and tune_mc_code holds their code (12) to the search's pick there.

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
degrees (every mismatch sample); startup at most 20 ns; current at most 4.6 mA (typical); cell_gain_45 at
least 1; cell_dc_gain at least 1.4142; function and function_typ 7.99..8.01; search 0 codes; model_vsg
at most 3%; logic_bench and logic_reset 0; flow_setup and flow_hold at least 0 ns; flow_route 0;
f45_vs_tran is a stretch row (printed, no limit). The project's: tune_function and tune_function_mc
7.99..8.01, tune_phases and tune_phases_mc at most 10% (every phase within 10% of the rails), tune_mc_code
12. Every row is met: signoff run signoff/jinvo.toml ends
SIGNOFF PASS. signoff/ring.toml's row ring_swing (the drawn ring alone with its bias and its loads, codes 0
and 31, typ, slow_cold and fast; at least 300 mV): least 647.9 mV (slow_cold, code 0), greatest 723.8 mV,
met on the extracted core (the same CI run's signoff run signoff/ring.toml, which also gave zero DRC
errors, an LVS match and the layout fault caught by LVS: SIGNOFF PASS).

Known limits (docs/failures.md): the row phase is met with the averaging rings and the ninth cut's
buffers, within the design's 4-degree target (3.01 degrees at worst in the CI run above; "The phases:
averaging rings" below), and the same ten samples stay within 3.69 degrees at code 0 at every corner (make
phases_corners); the spacing's sigma misses its 1.0-degree target at every corner (1.29 to 1.36 degrees
over 100 samples on the eight-path bench), and the macro's 4.586 mA at typical, code 0, misses the 4.45 mA
design target (limit 4.6); these stand in signoff/pending (phases_spread). The drawn wiring is about 31 fF a node against the redraw's 16 fF target
(signoff/pending node_wiring, F32); the margin it took came back from the banks' switches at 0.5 um: the
band's top at slow clears 1.00 GHz by 14.5% (band_high 1.145 GHz) and its bottom at fast lies 20.7% below
it (band_low 0.7933 GHz), the largest step 3.48% (slow_cold). At both ends of the tuning range the buffers
of the ninth cut keep full swing and div8 divides by eight at every corner's calibrated code, without
mismatch (rows tune_function and tune_phases) and in each of ten fixed-seed samples (rows tune_function_mc
and tune_phases_mc at slow_cold_bcs, where the ring's swing is least; make tune_mc at every corner; F34,
F35). Outside every row and the search's
use, at code 0 and vsg 1.0 V (tb_vco, `signoff sim signoff/jinvo.toml tb_vco --corner
slow,slow_cold,fast,fast_hot,slow_cold_bcs --samples 0 --at code=0 --at vsg=1.0`, 2026-12-27 16:00 to
16:02 UTC, commit b682ceb): div8 divides and the phases swing within 10% of the rails at slow (1.376 GHz),
slow_cold (1.517 GHz), fast (1.824 GHz) and fast_hot (1.684 GHz); at slow_cold_bcs (1.638 GHz, 0.37 V of
ring swing) the worst phase falls 17.2% short of the rails and div8 divides by 12, not 8 (F33). The prescaler alone divides correctly up to about 1.6 GHz at slow_cold (F6). The tails'
running Vds - Vdsat at vsg 0.6 V is +28 mV (slow) and +44 mV (slow_cold) on the schematic (make margins at
code 16, the runs named in F4), against a 50 mV target (F4; no row). The datasheet (docs/datasheet.md)
gives every figure with its run, the curves and the model's coefficients.

## Band: schematic and extracted

The ninth cut's buffers move the band's ends at vsg 0.8 V by -0.4 to 0.0% against the eighth cut's (the
band bench in the CI runs of 29d9ae0 and 9cce313, clean clones, extracted core): f(0) 1.315 to 1.312 GHz at
typical, 1.147 to 1.145 slow, 1.195 to 1.194 slow_cold, 1.521 to 1.516 fast, 1.460 to 1.454 fast_hot,
1.349 to 1.345 slow_cold_bcs; f(31) within 0.05%. Every corner's calibrated code is unchanged (typical's
10). docs/kvco/ and the datasheet's curves are the eighth cut's records (make kvco, 2026-12-27 10:34 to
11:06 UTC), not rerun with the ninth.

The eighth cut's buffers (issue "phases and div8 stop at the top of the tuning range") move the band a
little up: the band bench's ends at vsg 0.8 V in the CI run of 9cce313 against the CI run of c318420 (the
seventh cut; both clean clones, extracted core): f(0) 1.307 to 1.315 GHz at typical (+0.6%), 1.140 to
1.147 slow (+0.6%), 1.187 to 1.195 slow_cold (+0.7%), 1.511 to 1.521 fast (+0.7%), 1.451 to 1.460
fast_hot (+0.6%); f(31) 0.6459 to 0.6476 (+0.3%), 0.5389 to 0.5402 (+0.2%), 0.5567 to 0.5580 (+0.2%),
0.7914 to 0.7937 (+0.3%), 0.7652 to 0.7674 GHz (+0.3%). The wider mirror holds the pair's diode-side drain
steadier, so its gate loads the ring node a little less (a reading of the two runs, not split by run).
The band's top at slow clears 1.00 GHz by 14.7% and its bottom at fast lies 20.6% below it; typical's
calibrated code is now 10 (0.990 GHz; code 9 before, 1.011 GHz).

The redrawn core (issue "Jinvo's core redrawn for its margins"; "The drawn core" above) against main as
it stood before it (commit b8a04c9, the seventh cut's buffers): f at codes 0, 16 and 31, vsg 0.8 V, the
whole macro from its DC point, extracted core, at every corner (`signoff sim signoff/jinvo.toml tb_vco
--corner typ,slow,slow_cold,fast,fast_hot --samples 0 --at code=0,16,31 --at vsg=0.8 --out
build/band15/after`, 2026-12-26 19:41 to 19:57 UTC, and the same in a work tree of b8a04c9 with --out
build/band15/before; the table is `python3 tools/band_shift.py BEFORE AFTER "before (b8a04c9)" "redrawn
core"`):

| corner | f(0) before (b8a04c9), redrawn core, shift | f(16) before (b8a04c9), redrawn core, shift | f(31) before (b8a04c9), redrawn core, shift |
|---|---|---|---|
| typ | 1.2238, 1.3082 GHz, +6.9% | 0.8326, 0.8603 GHz, +3.3% | 0.6380, 0.6461 GHz, +1.3% |
| slow | 1.0639, 1.1411 GHz, +7.3% | 0.7025, 0.7301 GHz, +3.9% | 0.5297, 0.5390 GHz, +1.8% |
| slow_cold | 1.1080, 1.1882 GHz, +7.2% | 0.7282, 0.7555 GHz, +3.7% | 0.5480, 0.5568 GHz, +1.6% |
| fast | 1.4200, 1.5128 GHz, +6.5% | 1.0026, 1.0331 GHz, +3.0% | 0.7835, 0.7916 GHz, +1.0% |
| fast_hot | 1.3643, 1.4520 GHz, +6.4% | 0.9664, 0.9973 GHz, +3.2% | 0.7560, 0.7654 GHz, +1.2% |

The band's top rose 6.4 to 7.3% and its bottom 1.0 to 1.8%: the banks' switches at 0.5 um left half the
off capacitance in C0 (cells/cap_bank.spice), the complementary coupling fell by half, the hold-down's
resistor added a little (docs/failures.md F32). The fixed MIM stays at its least (1.6 um): the band's top
at slow now clears 1.00 GHz by 14.1% on these runs and its bottom at fast lies 20.8% below it (targets 12%
each); the band bench's band_high and band_low under Results give the rows' own figures. The cost: the
macro draws 4.580 mA at typical, code 0 (4.502 before, limit 4.6), since the buffers switch 6.9% faster
there; 4.177 and 3.990 mA at codes 16 and 31 (these runs).

Before the redraw:

f at codes 0, 16 and 31, vsg 0.8 V, the whole macro from its DC point (tb_vco), on the first cut's
schematic core (estimated 10 fF a node and the 3.6 um fixed MIM: tests/cases/first_cut_core.patch) and on
the drawn core as extracted, with the shift (generated by `make bandshift`, which runs both and
tools/band_shift.py, 2026-12-25, both runs with the fourth-cut buffer, before the rails of RV-20):

| corner | f(0) schematic, extracted, shift | f(16) schematic, extracted, shift | f(31) schematic, extracted, shift |
|---|---|---|---|
| typ | 1.3456, 1.2421 GHz, -7.7% | 0.8733, 0.8383 GHz, -4.0% | 0.6569, 0.6412 GHz, -2.4% |
| slow | 1.1611, 1.0781 GHz, -7.2% | 0.7326, 0.7071 GHz, -3.5% | 0.5425, 0.5320 GHz, -1.9% |
| slow_cold | 1.2006, 1.1230 GHz, -6.5% | 0.7552, 0.7330 GHz, -2.9% | 0.5593, 0.5507 GHz, -1.5% |
| fast | 1.5644, 1.4415 GHz, -7.9% | 1.0573, 1.0102 GHz, -4.5% | 0.8107, 0.7876 GHz, -2.8% |
| fast_hot | 1.5118, 1.3825 GHz, -8.6% | 1.0265, 0.9745 GHz, -5.1% | 0.7858, 0.7599 GHz, -3.3% |

After the rails of RV-20 (design review RV-12: the buffer is the same fourth cut, so its share of C0 is
unchanged; the rails add about 0.56 fF of wiring a node): f at codes 0 and 31, vsg 0.8 V, extracted core,
from the tb_vco runs of the CI run of aa8e514 (the fourth cut), against the extracted column above: code 0 typ
1.2383 GHz (-0.31%), slow 1.0748 (-0.31%), slow_cold 1.1196 (-0.30%), fast 1.4372 (-0.30%), fast_hot
1.3785 (-0.29%); code 31 typ 0.6402 (-0.16%), slow 0.5312 (-0.15%), slow_cold 0.5499 (-0.15%), fast
0.7864 (-0.15%), fast_hot 0.7586 (-0.17%). Code 16 was not run again. Every band row is met at every
corner; the band's top at slow cleared 1.00 GHz by 7.3% then (6.2% with the seventh cut's buffers, band_high
under Results; "The phases: averaging rings" gives f(0) at every corner before and after).

## The buffer: fifth-cut candidates

(Before the sixth cut, below.) The phase row was missed by the buffers' spread (docs/failures.md F17). A fifth cut that cancels its offset
was sought on a block bench for one buffer (benches/d2s_block.sp, `make d2s CORNER=... [SAMPLES=N]
[CELL=tests/cases/d2s/cand_X.spice]`: the ring's code-0 input at the corner from the tb_vco runs named in
benches/d2s_inputs.txt, the macro's loads, the bias block on biasn; tools/d2s_stats.py gives the spread).
"apart" is the sigma of (A - B)/sqrt(2) of the two paths of one buffer, the spread that moves a spacing
once a draw common to the buffer's bias is taken out; "path" is each path about its own mean. All at
typical with the ring's code-0 input unless named; the candidates' netlists are in tests/cases/d2s/; the
runs are make d2s on 2026-12-26 between 01:30 and 03:47 UTC (the candidates' own branches, and this
tree for the fourth cut), schematic buffer. The candidates' netlists keep the fifth cut's port list
(vdd vss en biasn inp inn out outb); the block bench now wires the sixth cut's four inner-node ports too,
so `make d2s CELL=...` runs them as of commit c879795, not on this tree.

| candidate | what it is | delay | path / apart sigma (samples), worst | current | input C | full-swing checks passed (of 6) | other corners |
|---|---|---|---|---|---|---|---|
| fourth cut (kept) | NMOS pair, PMOS mirror, two inverters, tail on biasn | 300 ps | 4.88 / 3.22 ps (100), 13.8 | 443 uA | 14.6 fF | 6 on its own design bench (datasheet, "Design runs behind the sizes"); not rerun on this bench | works at every corner (the macro's rows) |
| A0 | AC-coupled self-biased inverters, two stages, NAND with the release | 329 ps | 5.5 ps (3) | 303 uA | 7.4 fF | not run | not run |
| A1 | A0 with a nearly linear first stage, a clipping second, an inverter, NAND | 279 ps | 3.18 / 3.26 ps (100), 9.0 | 426 uA | 11.1 fF | 4: lost at slow 1.5 GHz and slow_cold 1.7 GHz | slow_cold 14.0 ps (100); fast_hot 1.74 ps (20) |
| B | AC-coupled rppd-loaded NMOS pre-amp, self-biased inverter, skewed inverter, NAND | 308 ps | 2.76 / 2.99 ps (100), 10.5 | 431 uA | 10.0 fF | 2: lost at typ 2.2, slow 1.5, slow_cold and fast_hot 1.7 GHz | slow_cold: no output edge in 17 of 20; fast_hot 3.08 ps (20) |
| C1 | the fourth cut with a duty-cycle loop a path (OTA on biasn steering the mirror) | 330 ps | 4.30 / 3.12 ps (60), 11.7 | 490 uA | 14.3 fF | 3: lost at typ 2.2, slow 1.5, slow_cold 1.7 GHz | slow_cold 2 of 10 never settled; fast_hot 2.98 ps (10) |
| C2 | a biasn pre-amp with rppd loads, AC-coupled into the fourth cut's comparator | 355 ps | 5.48 / 3.20 ps (60), 13.8 | 548 uA | 10.4 fF | 5: lost at typ 2.2 GHz | slow_cold 4.81 ps (20); fast_hot 4.00 ps (20); the macro 4.705 mA (limit 4.6) |

The whole macro with each candidate (tb_vco at typical, code 0, vsg 0.8 V, no mismatch, one core, the
extracted core; signoff sim in a copy of the project): A0 134 s, A1 139 s, B 133 s, C2 129 s a run
(the fourth cut's own runs are in the seconds table under Benches); band at typical: A1 452 s on one core,
B 425 s on three (signoff sim ... band). The phase row itself with a candidate in the macro (tb_vco,
typical, code 0, the ten samples): A1 2.49 to 6.24 degrees (missed), B 1.95 to 4.97 (met on these draws),
C1 3.40 to 6.92 degrees (two samples over 6: missed).

No candidate both lowered the spread that moves a spacing and kept full swing at every corner (F23, F24,
F27): the fourth cut stays, and the phase row stays pending with its best figure. The causes, measured: a
clipping self-biased stage cancels only part of its threshold (delta / (1 + VDD/(pi A))); a stage kept
linear is slow, and a slow stage's delay follows its own current; at slow_cold (1.08 V, -20 C) a
self-biased inverter barely amplifies; a pre-amp linear over the ring's 0.71 V swing with enough gain
needs more current than the 4.6 mA row leaves; a current-steering duty loop runs out of range.

## The phases: averaging rings

The phase spacing's spread is the buffers' mismatch (design review RV-21: with the kit's mismatch off on
every buffer device the row reads at most 1.08 degrees). The sixth cut kept the fourth cut's paths and
joined them: cells/phases.spice holds the four buffers and two closed rings of kit rppd, one across the
eight first-stage outputs (s1, the mirrors' outputs) and one across the eight first-inverter outputs (s2),
each in phase order (ph0's node to ph1's ... ph7's and back), so that each node is pulled toward its
neighbours' mean and the errors that alternate from phase to phase shrink (RV-22). Each link is one buffer
pitch with the same estimated wire (the four buffers placed as a closed loop, RV-27). While en is low a
PMOS in every path holds its first-stage output high, so every phase sits high and no inner node at
mid-rail (RV-28; tb_vco's held_ph0_v .. held_ph7_v).

The seventh cut keeps the pair, the topology and the rings and re-sets the buffer's stages
for the averaging (cells/d2s.spice; docs/failures.md F29): with the sixth cut's sizes the six full-swing
checks passed only at typical 0.55 GHz, because above the band the first-stage output swings too little
about a level that sits off the first inverter's switching point at the fast and slow corners (F28).
Tails 1.2 times wider (14.2 um), the mirror at 0.24 um (ratio 1.184), the first inverter's NMOS at 1.7 um,
the output PMOS at 6.2/0.13 um and the clamps at 1.6 um in two fingers (F30: with 1.0 um a fully steered
pair held its first-stage output 0.107 V from mid-rail at slow_cold); each size's reason is beside it. Two other
seventh-cut candidates, a level-independent comparator in place of the first inverter and a replica loop
that trims every mirror, were run and dropped (F28, fixes 4 and 5).

The seventh cut's six full-swing checks (`make phases_swing`, tools/phases_swing.py; 0.6 V peak-to-peak synthetic
near-sines, nominal, 2026-12-26 16:56 UTC, the clamps at 1.6 um): all six pass, where the sixth cut passed one.

| check | phases' low / high (V) | margin (V) | s1 low .. high (V) | s2 low .. high (V) | block current (uA) | sixth cut's margin (V) |
|---|---|---|---|---|---|---|
| typ 0.55 GHz | -0.008 / 1.213 | 0.128 | 0.257 .. 1.119 | 0.003 .. 1.193 | 1472 | 0.128 |
| typ 2.2 GHz | 0.070 / 1.213 | 0.050 | 0.397 .. 0.851 | 0.111 .. 1.103 | 2670 | -0.427 |
| fast 2 GHz | 0.035 / 1.334 | 0.097 | 0.513 .. 1.059 | 0.000 .. 1.146 | 3046 | -0.531 |
| slow 1.5 GHz | -0.004 / 0.988 | 0.016 | 0.244 .. 0.808 | 0.140 .. 1.054 | 1758 | -0.497 |
| slow_cold 1.7 GHz | 0.012 / 1.035 | 0.063 | 0.194 .. 0.837 | 0.089 .. 1.057 | 2042 | -0.410 |
| fast_hot 1.7 GHz | 0.044 / 1.329 | 0.088 | 0.560 .. 1.057 | 0.018 .. 1.112 | 2771 | -0.378 |

The eighth cut (issue "phases and div8 stop at the top of the tuning range", docs/failures.md
F34) widens the mirror. At ss with bcs passives, 1.08 V and -20 C (the project's corner slow_cold_bcs), at the
code the search picks there and vsg 1.0 V, the ring gives 0.36 V of differential swing about VDD - 0.125 V,
and with the seventh cut every phase stayed under 0.30 V and div8 never rose: the first stage is
over-stacked at 1.08 V, so with the input's common mode that near VDD its diode-side pair ran in triode and
its output swung 0.23 to 0.70 V about a level under the first inverter's threshold. The mirror twice as wide
(5.88 um diode, 5.7 um output, 0.24 um) gives the pair 0.08 V more room (the diode-side pair's drain at
0.40 V against 0.32, one buffer at its DC point with 0.955 V on both inputs, slow_cold, 2026-12-27); the output side at 0.97 of the
diode side pulls the output's level down most at the fast corners, where the output node's impedance is
highest and its level lies above the threshold; the first inverter at 0.9 times its size takes 20 uA less
(the eight-path bench, typical, code 0: 2055 against 2075 uA for the block, work tree, 2026-12-27 09:15 UTC).
The other candidates tried, and why they were not taken, are in F34.

### The ninth cut: the first inverter's NMOS gate AC-coupled

The buffers of this release are the ninth cut (issue "phases and div8 still stop at the top of the tuning
range at slow_cold_bcs in mismatch samples", docs/failures.md F35): the eighth cut with each first
inverter's NMOS gate taken from the first-stage output (ya1) through a 30 fF kit MIM and self-biased by a
44 kOhm kit rhigh from the inverter's own output, a PMOS holding that gate near VDD while en is low, and
the output NMOS at 2.3 um. The first stage's output follows VDD less the mirror diode's drop, under the
first inverter's threshold at the slow corners and above it at the fast ones; with the NMOS gate coupled,
the loop sets that gate's level where the inverter runs near half duty, whatever ya1's level and the
NMOS's threshold, while the PMOS keeps ya1's low level, which it needs at 1.08 V. Each size's reason is
beside it in cells/d2s.spice.

At the top of the tuning range at slow_cold_bcs (code 12, vsg 1.0 V), the eight-path bench with the kit's
mismatch on the buffers, fed the ring's recorded nodes there (tests/cases/phases_in/slow_cold_bcs_code12_vsg1.0.inc),
20 fixed-seed samples (work trees, 2026-12-27 13:31 UTC for the eighth cut, 14:19 UTC for the ninth); "0.85
of its swing" is the same record scaled about each node's mean, a scratch input for the mismatch
samples' smaller ring swing (0.31 to 0.36 V):

| buffers | samples losing full swing, the ring's swing | least margin | the same at 0.85 of its swing | least margin | block current, typical, code 0 |
|---|---|---|---|---|---|
| eighth cut | 7 of 20 | -0.277 V | 20 of 20 | -0.806 V | 2005 uA |
| ninth cut | 0 of 20 | +0.094 V | 0 of 20 | +0.082 V | 2019 uA |

The twelve full-swing checks of the ninth cut (`make phases_swing`, nominal, 2026-12-27 16:01 to 16:02 UTC,
commit b682ceb; the eighth cut's margins from its run of 09:28 UTC, above): all twelve pass, least margin
0.040 V (slow 1.5 GHz):

| check | phases' low / high (V) | margin (V) | s1 low .. high (V) | s2 low .. high (V) | block current (uA) | eighth cut's margin (V) |
|---|---|---|---|---|---|---|
| typ 0.55 GHz | -0.006 / 1.208 | 0.126 | 0.274 .. 1.120 | 0.031 .. 1.177 | 1503 | 0.128 |
| typ 2.2 GHz | 0.034 / 1.183 | 0.086 | 0.396 .. 0.858 | 0.208 .. 1.058 | 2672 | 0.076 |
| fast 2 GHz | -0.007 / 1.333 | 0.139 | 0.506 .. 1.073 | 0.065 .. 1.205 | 2959 | 0.101 |
| slow 1.5 GHz | 0.014 / 1.012 | 0.040 | 0.268 .. 0.817 | 0.160 .. 1.000 | 1806 | 0.051 |
| slow_cold 1.7 GHz | 0.043 / 1.031 | 0.059 | 0.211 .. 0.836 | 0.111 .. 1.020 | 2057 | 0.067 |
| fast_hot 1.7 GHz | -0.003 / 1.327 | 0.135 | 0.564 .. 1.078 | 0.122 .. 1.176 | 2665 | 0.063 |
| typ, code 9, vsg 1.0 V | -0.008 / 1.214 | 0.128 | 0.374 .. 0.987 | 0.057 .. 1.135 | 2034 | 0.129 |
| slow, code 4, vsg 1.0 V | 0.000 / 1.083 | 0.108 | 0.274 .. 0.825 | 0.142 .. 1.000 | 1713 | 0.108 |
| slow_cold, code 5, vsg 1.0 V | -0.005 / 1.094 | 0.113 | 0.229 .. 0.812 | 0.103 .. 1.017 | 1912 | 0.116 |
| fast, code 18, vsg 1.0 V | -0.007 / 1.330 | 0.139 | 0.503 .. 1.146 | 0.031 .. 1.264 | 2316 | 0.139 |
| fast_hot, code 16, vsg 1.0 V | -0.004 / 1.327 | 0.136 | 0.563 .. 1.119 | 0.074 .. 1.226 | 2229 | 0.132 |
| slow_cold_bcs, code 12, vsg 1.0 V | -0.013 / 1.094 | 0.121 | 0.248 .. 0.748 | 0.153 .. 0.992 | 1780 | 0.110 |

The whole macro at both ends of the tuning range over ten fixed-seed samples at every corner's calibrated
code (`make tune_mc`, tools/tune_mc.py; tb_vco from the DC point, half the record and a 5 ps largest step as
the rows tune_function_mc and tune_phases_mc run it, extracted core, 2026-12-27 15:07 to 15:31 UTC, commit
b682ceb): every sample divides by exactly eight and swings every phase within 10% of the rails; the least
ring swing is each point's least swing_min_mv over the samples:

| corner, code, vsg | samples dividing by 8 | worst phase's distance from the rails | least ring swing | f over the samples |
|---|---|---|---|---|
| typ, 10, 0.6 V | 10 of 10 | 0.00% | 845.8 mV | 0.8291 .. 0.8355 GHz |
| typ, 10, 1.0 V | 10 of 10 | 0.00% | 442.0 mV | 1.2170 .. 1.2231 GHz |
| slow, 4, 0.6 V | 10 of 10 | 0.00% | 809.3 mV | 0.8673 .. 0.8739 GHz |
| slow, 4, 1.0 V | 10 of 10 | 3.35% | 446.7 mV | 1.2163 .. 1.2227 GHz |
| slow_cold, 5, 0.6 V | 10 of 10 | 0.00% | 768.9 mV | 0.8380 .. 0.8476 GHz |
| slow_cold, 5, 1.0 V | 10 of 10 | 5.90% | 368.5 mV | 1.3019 .. 1.3124 GHz |
| fast, 18, 0.6 V | 10 of 10 | 0.00% | 870.0 mV | 0.8034 .. 0.8082 GHz |
| fast, 18, 1.0 V | 10 of 10 | 0.00% | 432.2 mV | 1.2290 .. 1.2343 GHz |
| fast_hot, 16, 0.6 V | 10 of 10 | 0.00% | 871.3 mV | 0.8458 .. 0.8506 GHz |
| fast_hot, 16, 1.0 V | 10 of 10 | 0.00% | 481.9 mV | 1.1814 .. 1.1853 GHz |
| slow_cold_bcs, 12, 0.6 V | 10 of 10 | 0.00% | 651.9 mV | 0.8418 .. 0.8528 GHz |
| slow_cold_bcs, 12, 1.0 V | 10 of 10 | 4.49% | 308.6 mV | 1.2452 .. 1.2545 GHz |

At slow_cold_bcs, code 12, vsg 1.0 V, 30 fixed-seed samples (the ten above and twenty more; work tree,
2026-12-27 14:38 to 14:48 UTC) all divide by eight and swing within 4.49% of the rails, the least ring
swing 301.8 mV; with the eighth cut the ten gave two samples in which div8 never rose and two more 31%
short of the rails (F35).

The full-swing checks of the eighth cut (`make phases_swing`, 2026-12-27 09:28 UTC, nominal): the six
synthetic ones above, and the ring's own nodes at vsg 1.0 V at each corner's code as calibrated with the
seventh-cut buffers (typical's is 10 with the eighth cut, 9 then), recorded from tb_vco runs with those buffers (tests/cases/phases_in/CORNER_codeK_vsg1.0.inc, which name their
runs), slow_cold_bcs among them. All twelve pass; the seventh cut lost slow_cold_bcs (phases 0.30 V at
most, margin -0.68 V) and slow_cold (margin -0.11 V) on the recorded nodes (the same bench in a work tree,
2026-12-27 07:22 UTC):

| check | phases' low / high (V) | margin (V) | s1 low .. high (V) | s2 low .. high (V) | block current (uA) | seventh cut's margin (V) |
|---|---|---|---|---|---|---|
| typ 0.55 GHz | -0.008 / 1.212 | 0.128 | 0.253 .. 1.151 | 0.004 .. 1.191 | 1463 | 0.128 |
| typ 2.2 GHz | 0.044 / 1.205 | 0.076 | 0.391 .. 0.855 | 0.150 .. 1.104 | 2653 | 0.050 |
| fast 2 GHz | 0.031 / 1.334 | 0.101 | 0.507 .. 1.064 | 0.003 .. 1.141 | 3008 | 0.097 |
| slow 1.5 GHz | 0.009 / 1.023 | 0.051 | 0.254 .. 0.839 | 0.134 .. 1.042 | 1783 | 0.016 |
| slow_cold 1.7 GHz | 0.041 / 1.053 | 0.067 | 0.200 .. 0.865 | 0.088 .. 1.048 | 2042 | 0.063 |
| fast_hot 1.7 GHz | 0.069 / 1.328 | 0.063 | 0.560 .. 1.076 | 0.019 .. 1.083 | 2703 | 0.088 |
| typ, code 9, vsg 1.0 V (1.249 GHz) | -0.009 / 1.216 | 0.129 | 0.366 .. 1.008 | 0.005 .. 1.140 | 2027 | 0.130 |
| slow, code 4, vsg 1.0 V (1.218 GHz) | -0.000 / 1.094 | 0.108 | 0.263 .. 0.850 | 0.087 .. 1.036 | 1687 | 0.069 |
| slow_cold, code 5, vsg 1.0 V (1.304 GHz) | -0.008 / 1.100 | 0.116 | 0.220 .. 0.840 | 0.074 .. 1.044 | 1886 | -0.107 |
| fast, code 18, vsg 1.0 V (1.233 GHz) | -0.007 / 1.332 | 0.139 | 0.493 .. 1.180 | -0.002 .. 1.219 | 2417 | 0.139 |
| fast_hot, code 16, vsg 1.0 V (1.184 GHz) | -0.000 / 1.327 | 0.132 | 0.547 .. 1.162 | 0.004 .. 1.156 | 2307 | 0.135 |
| slow_cold_bcs, code 12, vsg 1.0 V (1.249 GHz) | -0.018 / 1.082 | 0.110 | 0.235 .. 0.790 | 0.147 .. 1.044 | 1722 | -0.676 |

The margin is a cliff, not a slope: a phase either swings or loses its edge. How much swing each recorded
point can lose, found by scaling the recorded nodes about their means (a scratch option of the bench in work
trees, 2026-12-27 08:09 and 09:17 UTC; the least scale, of 0.7, 0.8, 0.9 and 1.0, from which the point passes):
slow_cold_bcs 1.0 (the seventh cut fails at 1.0); slow_cold 0.9 (fails at 1.0); slow 0.8 (1.0); typical,
code 0, vsg 1.0 V 0.8 (0.7); fast, code 0, vsg 1.0 V 1.0 (0.8). So
the crossing is met without swing to spare, and fast at code 0, vsg 1.0 V (1.82 GHz), outside every row and
the search's use (as F33), has lost its margin; fast_hot there (1.68 GHz) loses full swing on this bench
(the seventh cut: 0.9). The project rows tune_function and tune_phases hold the whole macro to it at the
calibrated code at every corner (Results).

The ninth cut over 100 fixed seeds (`make phases CORNER=... SAMPLES=100`, the code-0 recorded inputs,
2026-12-27 16:02 to 16:11 UTC, commit b682ceb; the eighth cut's figures, below, in brackets): the spacing's
sigma falls by about a quarter at every corner and no sample exceeds 5.01 degrees:

| corner, code | spacing sigma | largest mean of a spacing | worst of 100 | samples over 4 / over 6 deg | path sigma | phases' worst low / high | nearest inner node, en low | block current |
|---|---|---|---|---|---|---|---|---|
| typ, 0 | 1.29 deg (1.75) | 0.38 deg | 4.66 deg (5.35) | 3 / 0 (16 / 0) | 2.03 ps | -0.009 / 1.213 V | 0.502 V | 2015 uA (2000) |
| slow_cold, 0 | 1.32 deg (1.91) | 0.49 deg | 4.90 deg (6.07) | 3 / 0 (27 / 1) | 2.40 ps | -0.015 / 1.104 V | 0.395 V | 1773 uA (1742) |
| fast_hot, 0 | 1.36 deg (1.95) | 0.34 deg | 5.01 deg (6.28) | 3 / 0 (33 / 1) | 1.88 ps | -0.004 / 1.327 V | 0.590 V | 2369 uA (2433) |

The eighth cut over 100 fixed seeds (`make phases CORNER=... SAMPLES=100`, the code-0 recorded inputs,
2026-12-27 09:35 to 09:45 UTC), against the seventh cut's figures below: the spacing's spread is unchanged
within the samples' scatter:

| corner, code | spacing sigma | largest mean of a spacing | worst of 100 | samples over 4 / over 6 deg | path sigma | phases' worst low / high | nearest inner node, en low | block current |
|---|---|---|---|---|---|---|---|---|
| typ, 0 | 1.75 deg (1.78) | 0.40 deg | 5.35 deg (5.60) | 16 / 0 (18 / 0) | 3.20 ps | -0.010 / 1.216 V | 0.494 V | 2000 uA (2012) |
| slow_cold, 0 | 1.91 deg (1.91) | 0.32 deg | 6.07 deg (6.15) | 27 / 1 (20 / 1) | 4.05 ps | -0.010 / 1.106 V | 0.377 V | 1742 uA (1727) |
| fast_hot, 0 | 1.95 deg (1.93) | 0.50 deg | 6.28 deg (6.23) | 33 / 1 (30 / 2) | 3.31 ps | 0.009 / 1.327 V | 0.590 V | 2433 uA (2480) |

The ring settings are compared on the eight-path bench (`make phases`, benches/phases.py): the phases
block on the bias block, loaded as in the macro, fed through 600 Ohm kit rppd one settled period of the
ring's eight nodes replayed, as recorded in the tb_vco runs named in each file of tests/cases/phases_in/
(nominal, vsg 0.8 V, extracted core with the fourth-cut buffers, whose pair the sixth and seventh cuts
keep; the seventh cut loads the ring nodes a little more, so the macro runs 0.3 to 1.0% lower than these
records, below; written by tools/phases_inputs.py). The same seeds draw the same buffer devices in
every setting (each sample's eight spacing errors correlated 0.97 between the 20/20 and 10/10 um
settings and 0.88 between 20/20 um and no rings, sixth cut, typical, code 0), so the settings are
compared on the same draws. `make phases_compare SAMPLES=24 RINGS="20,20 10,10 40,40"` (tools/phases_compare.py;
24 fixed-seed samples a point, 2026-12-26 15:13 to 15:37 UTC, seventh-cut schematic buffers with the 1.0 um
clamps of commit f06cba8, which are off while the ring runs: the 100-sample runs below give the same
running figures within 0.03 degrees with either clamp): the
spacing's sigma / the worst spacing in degrees; then the phases' worst low .. high level over the 24
samples (full swing: within 10% of the rails) and the block's mean current. Settings are the rppd
lengths (0.5 um wide) of the first-stage / first-inverter rings: 10 um is about 5.3 kOhm, 20 um about
10.4 kOhm, 40 um about 21 kOhm.

| corner, code (f) | 20 / 20 um (the product) | 10 / 10 um | 40 / 40 um |
|---|---|---|---|
| typ, 0 (1.24 GHz) | 1.78 / 5.34; -0.011 .. 1.216 V; 2014 uA | 1.61 / 4.74; -0.009 .. 1.214 V; 2066 uA | 2.11 / 6.62; -0.011 .. 1.217 V; 2005 uA |
| typ, 8 (0.99 GHz) | 1.69 / 5.05; -0.010 .. 1.215 V; 1819 uA | 1.50 / 4.42; -0.009 .. 1.212 V; 1885 uA | 2.01 / 6.26; -0.011 .. 1.216 V; 1797 uA |
| typ, 31 (0.64 GHz) | 1.62 / 4.85; -0.008 .. 1.212 V; 1537 uA | 1.46 / 4.13; -0.007 .. 1.209 V; 1625 uA | 1.89 / 5.85; -0.009 .. 1.215 V; 1493 uA |
| slow_cold, 0 (1.12 GHz) | 1.95 / 5.58; -0.016 .. 1.107 V; 1729 uA | 1.79 / 5.51; -0.003 .. 1.102 V; 1752 uA | 2.38 / 7.24; -0.018 .. 1.109 V; 1734 uA |
| slow_cold, 4 (0.99 GHz) | 1.87 / 5.31; -0.017 .. 1.106 V; 1625 uA | 1.70 / 5.30; -0.013 .. 1.102 V; 1660 uA | 2.28 / 7.00; -0.019 .. 1.108 V; 1622 uA |
| slow_cold, 31 (0.55 GHz) | 1.79 / 5.17; -0.014 .. 1.101 V; 1278 uA | 1.54 / 4.88; -0.012 .. 1.095 V; 1344 uA | 2.14 / 6.61; -0.016 .. 1.105 V; 1247 uA |
| fast_hot, 0 (1.38 GHz) | 1.90 / 5.35; 0.001 .. 1.328 V; 2482 uA | 1.76 / 4.79; 0.031 .. 1.327 V; 2566 uA | 2.29 / 6.79; -0.001 .. 1.328 V; 2460 uA |
| fast_hot, 14 (1.01 GHz) | 1.61 / 4.70; -0.004 .. 1.327 V; 2144 uA | 1.49 / 3.89; -0.003 .. 1.325 V; 2260 uA | 1.87 / 5.70; -0.005 .. 1.327 V; 2098 uA |
| fast_hot, 31 (0.76 GHz) | 1.54 / 4.35; -0.004 .. 1.326 V; 1925 uA | 1.42 / 3.85; -0.002 .. 1.324 V; 2061 uA | 1.80 / 5.21; -0.004 .. 1.327 V; 1862 uA |

The frequencies are the recorded inputs' (the fourth cut's ring; the macro with the seventh cut runs about
1% lower, below). **20/20 um stays the product's setting.** With the seventh-cut buffers 10/10 um averages
more (0.12 to 0.25 degrees less sigma at every point) and keeps full swing on the ring's own input at all
nine points, but it loses five of the six full-swing checks (tools/phases_swing.py in a work tree with the
block's rings at 10/10 um, 2026-12-26 15:32 UTC: margins 0.126, -0.003, -0.009, -0.258, -0.182 and -0.035
V in the order of the table above; 10/20 um loses two, slow 1.5 GHz by 0.132 V and slow_cold 1.7 GHz by
0.075 V), and it draws 23 to 136 uA more, which would take the macro's current at typical, code 0, to
about 4.55 mA against the 4.6 mA limit (an estimate from the block's current; not run in the macro).
40/40 um costs 0.26 to 0.43 degrees at every point. The sixth cut's own comparison (four settings, 20/20,
10/10, 10/20 and 5/10 um, 2026-12-26 09:36 to 10:07 UTC; its table is in the README of commit e820109)
chose 20/20 um too: with those buffers it was the only setting that kept every phase within 10% of the
rails at all nine points.

The product over 100 fixed seeds (`make phases CORNER=... [CODE=31] SAMPLES=100`, 2026-12-26 16:57 to 17:10
UTC, the clamps at 1.6 um; the sixth cut's figures, on the same bench and seeds, in brackets; "nearest
inner node" is the least, over the samples, of the inner nodes' distance from mid-rail with en low):

| corner, code | spacing sigma | largest mean of a spacing | worst of 100 | samples over 4 / over 6 deg | path sigma | phases' worst low / high | nearest inner node, en low | block current |
|---|---|---|---|---|---|---|---|---|
| typ, 0 | 1.78 deg (1.61) | 0.41 deg (0.34) | 5.60 deg (5.16) | 18 / 0 (13 / 0) | 3.26 ps (3.11) | -0.011 / 1.216 V | 0.491 V | 2012 uA (1861) |
| slow_cold, 0 | 1.91 deg (1.75) | 0.40 deg (0.29) | 6.15 deg (5.63) | 20 / 1 (16 / 0) | 4.05 ps (3.84) | -0.014 / 1.107 V | 0.372 V | 1727 uA (1594) |
| fast_hot, 0 | 1.93 deg (2.40) | 0.50 deg (0.51) | 6.23 deg (12.3) | 30 / 2 (50 / 9) | 3.22 ps (4.49) | 0.004 / 1.328 V (0.145) | 0.586 V | 2480 uA (2320) |
| slow_cold, 31 | 1.81 deg | 0.36 deg | 6.49 deg | 20 / 1 | 7.40 ps | -0.014 / 1.101 V | 0.322 V | 1276 uA |

With the 1.0 um clamps (commit f06cba8's cells) the same seeds gave the same running figures within 0.03
degrees (typical, slow_cold and fast_hot at code 0: sigma 1.78, 1.91 and 1.92, worst 5.60, 6.14 and 6.20;
2026-12-26 14:48 to 15:13 UTC) and the nearest inner node 0.426, 0.250 and 0.547 V, at slow_cold, code 31,
0.107 V (F30). The calibrated codes and code 31, with the 1.0 um clamps (2026-12-26 16:31 to 16:55 UTC;
the frequency is the recorded input's):

| corner, code (f) | spacing sigma | largest mean of a spacing | worst of 100 | samples over 4 / over 6 deg | path sigma | phases' worst low / high | nearest inner node, en low (1.0 um clamps) | block current |
|---|---|---|---|---|---|---|---|---|
| typ, 8 (1.00 GHz) | 1.69 deg | 0.39 deg | 5.56 deg | 17 / 0 | 3.83 ps | -0.010 / 1.215 V | 0.404 V | 1816 uA |
| typ, 31 (0.64 GHz) | 1.66 deg | 0.37 deg | 5.62 deg | 12 / 0 | 5.74 ps | -0.008 / 1.212 V | 0.360 V | 1534 uA |
| slow_cold, 4 (0.99 GHz) | 1.84 deg | 0.36 deg | 6.11 deg | 18 / 1 | 4.37 ps | -0.017 / 1.106 V | 0.224 V | 1623 uA |
| fast_hot, 14 (1.01 GHz) | 1.64 deg | 0.42 deg | 5.43 deg | 14 / 0 | 3.64 ps | -0.004 / 1.327 V | 0.524 V | 2141 uA |
| fast_hot, 31 (0.76 GHz) | 1.57 deg | 0.37 deg | 5.28 deg | 12 / 0 | 4.60 ps | -0.003 / 1.326 V | 0.507 V | 1923 uA |

The design targets at typical, code 0 (sigma at most 1.0 degree, worst of 100 at most 4) are missed
(signoff/pending, phases_spread): the seventh cut traded 0.17 degrees at typical and 0.16 at slow_cold for
full swing above the band and 0.48 at fast_hot, where the worst of 100 fell from 12.3 to 6.20 degrees.

Why, from each stage's share (tools/phases_shares.py: the kit's mismatch left on one group of devices at a
time, 24 samples, code 0: `python3 tools/phases_shares.py CORNER 0 24 all pair mirror tail inv1 inv2
rings`, as make phases_shares runs it; the product's rings; the spacing's sigma in degrees). The seventh
cut at typical and fast_hot (2026-12-26 15:37 to 15:47 UTC, the 1.0 um clamps); the sixth cut's at every corner (10:38 to
11:10 UTC), the seventh's at slow, slow_cold and fast not run:

| cut, corner | pair | mirror | tail | first inverter | output inverter | rings' resistors | all |
|---|---|---|---|---|---|---|---|
| seventh, typ | 1.158 | 0.634 | 0.102 | 0.669 | 0.988 | 0.175 | 1.785 (24) |
| seventh, fast_hot | 1.278 | 0.641 | 0.104 | 0.725 | 1.032 | 0.151 | 1.900 (24) |
| sixth, typ | 1.057 | 0.499 | 0.190 | 0.747 | 0.764 | 0.188 | 1.61 (100) |
| sixth, slow | 0.997 | 0.499 | 0.142 | 0.857 | 0.999 | 0.214 | - |
| sixth, slow_cold | 1.118 | 0.552 | 0.160 | 0.832 | 0.858 | 0.202 | 1.75 (100) |
| sixth, fast | 1.424 | 0.553 | 0.192 | 0.757 | 0.616 | 0.156 | - |
| sixth, fast_hot | 1.693 | 0.650 | 0.155 | 1.066 | 0.750 | 0.155 | 2.40 (100) |

With the seventh cut the pair's and the first inverter's shares at fast_hot are 1.10 and 1.08 times
typical's (the sixth cut's 1.60 and 1.43): the larger tails widen the first stage's output at the fast
corners, mostly downward (fast_hot 1.7 GHz check: 0.559 .. 1.058 V against 0.611 .. 1.030 V), so the
first inverter's crossing sits less near its trough (F28), though its mid-level is still about 0.81 V.
What the seventh cut lost at typical is mostly the output
inverter's (0.99 against 0.76 degrees: its PMOS at 0.13 um, whose length spread lies after both rings and
is not averaged) and the mirror's (0.63 against 0.50: the shorter mirror). The pair alone keeps about 1.16
degrees at typical, above the 1.0-degree target for the whole: a ring cannot average errors that vary
slowly around it (an analysis, not a run: a delay pattern that follows one turn of the ring moves each
node with its neighbours), and a larger pair loads the ring (cells/d2s.spice's header), so the target is
beyond this topology (pending phases_spread).

With the ninth cut (`make phases_corners`, tools/phases_corners.py; tb_vco, vsg 0.8 V, extracted core,
2026-12-27 15:31 to 15:53 UTC, commit b682ceb, the make target then without its explicit full record; typical's calibrated code 10): the row's
point (typical, code 0) gives 3.01 degrees at worst against 6 (eighth cut 4.28), and every corner's ten
samples stay within 3.69 degrees (slow_cold_bcs), fast_hot 2.76 (eighth cut 6.00). The self-biased
gate sets each first inverter at its own switching point, so that inverter's threshold draw no longer
moves its edge (a reading of the design, not split by run; the stage shares were not rerun). The
phases become valid 1.4 to 5.2 ns after en (0.7 to 1.0 ns with the eighth cut): the coupled gate settles
from its held level near VDD with a time constant of about 1 ns (cells/d2s.spice); the design target is
20 ns:

| corner, point | samples | phase_err_deg worst / mean | over 6 deg | path sigma (ps) | phases_valid_ns | f (GHz) | idd_ma | idd_held_ma | held phases (V) |
|---|---|---|---|---|---|---|---|---|---|
| fast_code_0.0_vsg_0.8 | 10 of 10 | 2.60 / 1.80 | 0 | 1.63 | 1.36 .. 2.03 | 1.5175 | 5.444 | 4.840 | 1.320 .. 1.320 |
| fast_hot_code_0.0_vsg_0.8 | 10 of 10 | 2.76 / 1.99 | 0 | 1.76 | 1.42 .. 1.45 | 1.4548 | 5.362 | 4.710 | 1.320 .. 1.320 |
| slow_code_0.0_vsg_0.8 | 10 of 10 | 3.64 / 2.19 | 0 | 2.62 | 2.74 .. 4.50 | 1.1458 | 3.815 | 3.166 | 1.080 .. 1.080 |
| slow_cold_bcs_code_0.0_vsg_0.8 | 10 of 10 | 3.69 / 2.44 | 0 | 2.69 | 2.43 .. 3.23 | 1.3468 | 3.947 | 3.473 | 1.080 .. 1.080 |
| slow_cold_code_0.0_vsg_0.8 | 10 of 10 | 3.45 / 2.15 | 0 | 2.57 | 3.54 .. 5.22 | 1.1948 | 3.921 | 3.183 | 1.080 .. 1.080 |
| typ_code_0.0_vsg_0.8 | 10 of 10 | 3.01 / 1.98 | 0 | 2.06 | 2.37 .. 3.14 | 1.3137 | 4.586 | 3.986 | 1.200 .. 1.200 |
| typ_code_10.0_vsg_0.8 | 10 of 10 | 2.29 / 1.61 | 0 | 2.20 | 2.01 .. 3.04 | 0.9891 | 4.300 | 3.986 | 1.200 .. 1.200 |

With the eighth cut (`make phases_corners`, tools/phases_corners.py; tb_vco, vsg 0.8 V, extracted core,
2026-12-27 10:18 to 10:33 UTC, the cells of commit 9cce313; typical's calibrated code is now 10): the row's
point (typical, code 0) gives 4.28 degrees at worst against 6 (4.43 with the seventh cut), slow_cold_bcs
5.32; at fast_hot one sample reads 6.001 degrees, over 6 by a thousandth, where the seventh cut's ten gave
5.19 at worst. That corner's spread is the one pending since the sixth cut (phases_spread: on the
eight-path bench 1 of 100 fast_hot samples over 6 with the eighth cut, 2 with the seventh, above); the row
runs at typical. The sample without phases_valid_ns is the same one, whose spacing strays past 6 degrees
in some cycles.

| corner, point | samples | phase_err_deg worst / mean | over 6 deg | path sigma (ps) | phases_valid_ns | f (GHz) | idd_ma | idd_held_ma | held phases (V) |
|---|---|---|---|---|---|---|---|---|---|
| fast_code_0.0_vsg_0.8 | 10 of 10 | 4.88 / 3.79 | 0 | 2.96 | 0.68 .. 0.71 | 1.5227 | 5.528 | 4.592 | 1.320 .. 1.320 |
| fast_hot_code_0.0_vsg_0.8 | 10 of 10 | 6.00 / 4.20 | 1 | 3.64 | 0.72 .. 0.75 (1 none) | 1.4603 | 5.432 | 4.403 | 1.320 .. 1.320 |
| slow_code_0.0_vsg_0.8 | 10 of 10 | 4.67 / 3.76 | 0 | 4.25 | 0.95 .. 1.03 | 1.1479 | 3.789 | 3.018 | 1.080 .. 1.080 |
| slow_cold_bcs_code_0.0_vsg_0.8 | 10 of 10 | 5.32 / 4.55 | 0 | 4.83 | 0.91 .. 0.97 | 1.3501 | 3.921 | 3.282 | 1.080 .. 1.080 |
| slow_cold_code_0.0_vsg_0.8 | 10 of 10 | 5.04 / 3.97 | 0 | 4.31 | 0.93 .. 1.01 | 1.1961 | 3.892 | 3.064 | 1.080 .. 1.080 |
| typ_code_0.0_vsg_0.8 | 10 of 10 | 4.28 / 3.51 | 0 | 3.31 | 0.81 .. 0.86 | 1.3170 | 4.574 | 3.800 | 1.200 .. 1.200 |
| typ_code_10.0_vsg_0.8 | 10 of 10 | 3.88 / 3.21 | 0 | 3.99 | 0.97 .. 1.02 | 0.9903 | 4.282 | 3.800 | 1.200 .. 1.200 |

Before it, on the redrawn core (issue "Jinvo's core redrawn for its margins"; `make phases_corners`,
tools/phases_corners.py; tb_vco, vsg 0.8 V, extracted core, the seventh cut's buffers with the 1.6 um
clamps, 2026-12-26 20:06 to 20:25 UTC; typical's calibrated code is now 9): the row's point (typical,
code 0) gives 4.43 degrees at worst against 6 (4.53 before, on the 1.0 um clamps), and every corner's ten
samples stay within 6, the worst 5.19 at fast_hot; the mean rises with the band's top (f at code 0 6 to 7%
higher, so a path's delay spread is a larger angle):

| corner, point | samples | phase_err_deg worst / mean | over 6 deg | path sigma (ps) | phases_valid_ns | f (GHz) | idd_ma | idd_held_ma | held phases (V) |
|---|---|---|---|---|---|---|---|---|---|
| fast_code_0.0_vsg_0.8 | 10 of 10 | 4.62 / 3.66 | 0 | 2.91 | 0.67 .. 0.70 | 1.5128 | 5.553 | 4.583 | 1.320 .. 1.320 |
| fast_hot_code_0.0_vsg_0.8 | 10 of 10 | 5.19 / 3.90 | 0 | 3.34 | 0.71 .. 0.74 | 1.4520 | 5.471 | 4.396 | 1.320 .. 1.320 |
| slow_code_0.0_vsg_0.8 | 10 of 10 | 4.81 / 3.74 | 0 | 4.29 | 0.95 .. 1.03 | 1.1411 | 3.774 | 2.999 | 1.080 .. 1.080 |
| slow_cold_code_0.0_vsg_0.8 | 10 of 10 | 4.94 / 3.90 | 0 | 4.37 | 0.93 .. 1.01 | 1.1882 | 3.872 | 3.040 | 1.080 .. 1.080 |
| typ_code_0.0_vsg_0.8 | 10 of 10 | 4.43 / 3.52 | 0 | 3.36 | 0.80 .. 0.85 | 1.3082 | 4.580 | 3.791 | 1.200 .. 1.200 |
| typ_code_9.0_vsg_0.8 | 10 of 10 | 4.06 / 3.23 | 0 | 3.98 | 0.95 .. 1.00 | 1.0116 | 4.312 | 3.791 | 1.200 .. 1.200 |

Before the redraw, the macro itself over the phase row's ten fixed-seed samples (`make phases_corners`, tools/phases_corners.py;
tb_vco, vsg 0.8 V, extracted core, schematic buffers with the 1.0 um clamps of commit f06cba8's cells, which
are off while the ring runs (the row with the 1.6 um clamps is under Results), 2026-12-26 14:45 to 15:05 UTC; the last line is the
row's point on twice the record, `signoff sim signoff/jinvo.toml tb_vco --corner typ --samples 10 --at
code=0 --at vsg=0.8 --at reclen=2`, 15:05 to 15:12 UTC). The row (typical, code 0) is met, 4.53 degrees at
worst against 6, over the design's 4-degree target; at typical's calibrated code, 4.41. Every corner's ten
samples are within 6 degrees. "held phases" is the least and greatest of the eight phases' levels with en
low (every phase high at every corner); idd and the held current are the nominal run's:

| corner, point | samples | phase_err_deg worst / mean | over 6 deg | path sigma (ps) | phases_valid_ns | f (GHz) | idd_ma | idd_held_ma | held phases (V) |
|---|---|---|---|---|---|---|---|---|---|
| fast_code_0.0_vsg_0.8 | 10 of 10 | 4.85 / 3.15 | 0 | 2.61 | 0.99 .. 1.12 | 1.4199 | 5.460 | 4.447 | 1.320 .. 1.320 |
| fast_hot_code_0.0_vsg_0.8 | 10 of 10 | 4.90 / 3.24 | 0 | 2.79 | 0.53 .. 1.35 | 1.3642 | 5.383 | 4.452 | 1.320 .. 1.320 |
| slow_code_0.0_vsg_0.8 | 10 of 10 | 4.35 / 2.90 | 0 | 3.55 | 1.03 .. 1.07 | 1.0638 | 3.712 | 3.127 | 1.080 .. 1.080 |
| slow_cold_code_0.0_vsg_0.8 | 10 of 10 | 4.93 / 3.15 | 0 | 3.67 | 0.99 .. 1.05 | 1.1079 | 3.802 | 3.195 | 1.080 .. 1.080 |
| typ_code_0.0_vsg_0.8 | 10 of 10 | 4.53 / 2.85 | 0 | 2.99 | 0.81 .. 0.84 | 1.2237 | 4.502 | 3.905 | 1.200 .. 1.200 |
| typ_code_8.0_vsg_0.8 | 10 of 10 | 4.41 / 2.81 | 0 | 3.52 | 0.93 .. 0.97 | 0.9899 | 4.291 | 3.905 | 1.200 .. 1.200 |
| typ_code_0.0_reclen_2.0_vsg_0.8 | 10 of 10 | 4.52 / 2.85 | 0 | 2.98 | 0.81 .. 0.84 | 1.2238 | 4.502 | 3.905 | 1.200 .. 1.200 |

The sixth cut on the same ten seeds (make phases_corners, 2026-12-26 10:21 to 10:48 UTC): 4.21 degrees at
typical, code 0 (4.20 on twice the record), 3.87 at code 8, 4.57 slow, 4.36 slow_cold, 5.36 fast and 12.29
at fast_hot with two samples over 6; the fourth cut 2.93 to 8.09 at typical (the CI run of aa8e514) and
4.47 to 13.24 at fast_hot (design review RV-31's scratch run). The added and resized devices change the
draws, so the cuts compare as samples, not draw by draw.

The band. The sixth cut's rings and clamps moved it by -0.1 to -0.3% at code 0 and by nothing at codes 16
and 31 (tb_vco without mismatch, vsg 0.8 V, from the DC point: `python3 tools/band_shift.py RUN_A RUN_B
"fourth cut" "sixth cut"` on `signoff sim signoff/jinvo.toml tb_vco --corner typ,slow,slow_cold,fast,fast_hot
--samples 0 --at code=0,16,31 --at vsg=0.8` in this tree and in a work tree of commit 6dce97e, 2026-12-26
10:39 to 11:11 UTC):

| corner | f(0) fourth cut, sixth cut, shift | f(16) fourth cut, sixth cut, shift | f(31) fourth cut, sixth cut, shift |
|---|---|---|---|
| typ | 1.2383, 1.2360 GHz, -0.2% | 0.8365, 0.8372 GHz, +0.1% | 0.6402, 0.6400 GHz, -0.0% |
| slow | 1.0748, 1.0724 GHz, -0.2% | 0.7057, 0.7058 GHz, +0.0% | 0.5312, 0.5311 GHz, -0.0% |
| slow_cold | 1.1196, 1.1187 GHz, -0.1% | 0.7315, 0.7315 GHz, +0.0% | 0.5499, 0.5495 GHz, -0.1% |
| fast | 1.4372, 1.4339 GHz, -0.2% | 1.0080, 1.0089 GHz, +0.1% | 0.7864, 0.7863 GHz, -0.0% |
| fast_hot | 1.3785, 1.3745 GHz, -0.3% | 0.9724, 0.9725 GHz, +0.0% | 0.7586, 0.7589 GHz, +0.0% |

The seventh cut moves the band by -0.8 to -1.0% at code 0, -0.5 to -0.6% at code 16 and -0.3 to -0.4% at
code 31 (the same tb_vco command at commit 3038a3d, whose cells are f06cba8's, with --out build/band_seventh,
against the sixth cut's runs above in build/band_after: `python3 tools/band_shift.py build/band_after
build/band_seventh "sixth cut" "seventh cut"`; the seventh cut's runs 2026-12-26 16:27 to 16:31 UTC). Its larger tails and
shorter mirror change the pairs' operating point and so the load they put on the ring nodes (a reading, not
split by run; the fourth cut's block bench gave 0.5 fF more input capacitance with a 0.24 um mirror,
cells/d2s.spice):

| corner | f(0) sixth cut, seventh cut, shift | f(16) sixth cut, seventh cut, shift | f(31) sixth cut, seventh cut, shift |
|---|---|---|---|
| typ | 1.2360, 1.2237 GHz, -1.0% | 0.8372, 0.8326 GHz, -0.5% | 0.6400, 0.6380 GHz, -0.3% |
| slow | 1.0724, 1.0638 GHz, -0.8% | 0.7058, 0.7024 GHz, -0.5% | 0.5311, 0.5297 GHz, -0.3% |
| slow_cold | 1.1187, 1.1079 GHz, -1.0% | 0.7315, 0.7282 GHz, -0.5% | 0.5495, 0.5480 GHz, -0.3% |
| fast | 1.4339, 1.4199 GHz, -1.0% | 1.0089, 1.0025 GHz, -0.6% | 0.7863, 0.7834 GHz, -0.4% |
| fast_hot | 1.3745, 1.3642 GHz, -0.8% | 0.9725, 0.9663 GHz, -0.6% | 0.7589, 0.7560 GHz, -0.4% |

The band's top at slow (code 0) then cleared 1.00 GHz by 6.4% (7.2% with the sixth cut; band_high 1.062
GHz in the CI run of cfd45a4); the redrawn core gave the margin back ("Band: schematic and extracted").

## Set-up

On a machine with the tools below:

    apt-get install -y make python3-numpy      # or: python3 -m pip install numpy
    export PDK_ROOT=/opt/pdk                     # the kit ihp-sg13g2 0.3.0 lies under it
    export FLOW_HOME=/opt/orfs/flow              # the stock OpenROAD flow (make flow, the flow bench)
    python3 -m pip install matplotlib            # make plots only; CI does not plot

Needed tools: ngspice 45, Icarus Verilog 13, KLayout (with the kit's PCells under
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout), Magic and Netgen (LVS and extraction, through signoff),
OpenROAD and Yosys with OpenROAD-flow-scripts and its ihp-sg13g2 platform, Python 3 with numpy, make, and
`signoff`, the project's sign-off command (`signoff help`). Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Use

    make layout                                         # draw the core, LVS, extraction (before any bench)
    make tb CORNER=slow TEMP=-20 [CODE=16] [VSG=0.8]   # the whole macro: frequency, swing, phase spacing, the netlist that ran
    make ac CORNER=typ                                  # small-signal check of the four cells
    make band CORNER=typ                                # band sweep, band search in Icarus, tuning range
    make model CORNER=typ                               # the model's fit and check; tests/cases/model_typ.txt
    make cal CORNER=typ                                 # the whole start-up search in Icarus around that model
    make flow                                           # band_search through the stock OpenROAD flow (build/flow)
    make kvco CORNER=typ                                # record: f at 32 codes x vsg 0.6..1.0 V, docs/kvco/typ.md
    make plots                                          # docs/plots/*.png (needs matplotlib; see Set-up)
    make bandshift                                      # the band on the first cut's schematic and extracted
    make margins CORNER=slow_cold VSG=0.6               # the tails' Vds - Vdsat (schematic diagnostic)
    make d2s CORNER=typ [SAMPLES=100]                   # record: one buffer on its block bench (the fourth cut's)
    make phases CORNER=typ [CODE=0] [SAMPLES=100] [L1=10 L2=10]  # record: the eight-path bench, the phases block
    make phases_compare [SAMPLES=24] [RINGS="20,20 10,10 10,20 5,10"]  # record: ring settings at three corners and codes
    make phases_swing                                   # record: the full-swing checks on the eight-path bench (six synthetic, six recorded)
    make phases_corners                                 # record: the macro's ten samples at every corner (code 0), typ code 10
    make phases_shares CORNER=fast_hot                  # record: each stage's share of the spacing spread
    signoff sim benches/records.toml rails --corner fast --schematic         # record: the ring's currents and held state (RV-20)
    make test                                           # the project's own tests (CI runs this)
    make signoff                                        # signoff run on every configuration in signoff/

The test command is `make test`: tests/band_pick.sh (band_search on 17 band tables and its dead-ring
and enable cases), tests/held_off.sh (design review DR-4: a ring held off gives no start-up value) and
tests/test_measure.py (design review RV-2: the measurement code on synthetic records with known answers)
and tests/test_phases.py (the eight-path bench's figures and their spread on synthetic records).
CI is `.ci/run`: it draws the core (make layout), then runs `make test` beside `signoff run` on every
configuration in signoff/, the cores shared out between them (ring.toml a quarter of the run slots) (jinvo.toml: every row, the model, logic and flow benches and three planted
faults; ring.toml: the drawn core's DRC, LVS, extraction and its row ring_swing), then prints
signoff/pending. make kvco, make plots, make d2s, the make phases targets and the rails bench are records, not CI: their tables and plots are committed with
the runs that made them named.

## Benches

| bench | kind | what it runs | figures |
|---|---|---|---|
| tb_vco | deck benches/tb_vco.sp, post benches/tb_vco_post.py | the whole macro with its loads from the DC point, en rising at 2 ns; params code, vsg, reclen (record length), tmax (largest time step, 2 ps; the rows tune_function_mc and tune_phases_mc run reclen 0.5 and 5 ps) | start_ns, swing_min_mv, phase_err_deg, phase_gap_pct (the worst phase's distance from the rails over the last 10 settled periods), idd_ma, div_ratio, f_ghz, biasn_settle_ns, swing_drift_pct, DC point; records read by no row (a missing one prints its reason and fails nothing): path_delay_ps_ph0..ph7 with their mean, spread and sample sigma (design review RV-10), phases_valid_ns (RV-15), idd_held_ma (RV-11), held_ph0_v..held_ph7_v (RV-28); tb_vco.dat also holds the eight ring nodes, from which tools/phases_inputs.py takes the eight-path bench's input |
| band | command benches/band.py | 32 codes at vsg 0.8 V (four ngspice processes of kicked runs, benches/kicked.py on benches/core_bench.inc), band_search in Icarus on the table, then the whole macro (benches/macro_bench.inc, prescaler and 50 fF a phase) at vsg 0.6 and 1.0 V at the picked code from the DC point | cal_freq_ghz, max_step_pct, f_min_ghz, f_max_ghz, tune_down_pct, tune_up_pct, f of every code; at each end of the tuning range tune_div_ratio (ph0 over div8) and tune_phase_gap_pct (the worst phase's distance from the rails, percent of VDD), also as tune_down_* and tune_up_* |
| ac_cell | deck benches/ac_cell.sp | the ring at its balanced DC point, each cell loaded as in the macro; per-cell AC gain and a transient | dc_gain, gain_at_45, f45_ghz, f_tran_ghz, f45_over_ftran |
| model | command benches/model.py | 27 kicked runs in three ngspice processes side by side (17 for the fit, codes 4 and 28 at vsg 0.6 to 1.0 V for the check), the fit, model/vco_model.sv in Icarus at every point (benches/model_tb.sv), band_search around the model (benches/cal_tb.sv) | vsg_err_pct, missed_codes, fit_err_pct, the coefficients, cal_code |
| logic | command benches/logic.py (no corners) | benches/logic_tb.sv: band_search around every corner's fitted model (tests/cases/model_*.txt), 14 cases a corner (start-up, en late, en toggled, rst_n mid-search, dead ring, revival, no clk_ref, target outside the band, the DR-6 sweep across a step); benches/reset_tb.sv: every output known after reset with every flop starting unknown | failures, cases, unknown_outputs, wrong_zone_pct |
| flow | command benches/flow.py (no corners) | rtl/band_search.sv through the stock OpenROAD flow (flow/config.mk, flow/constraint.sdc, flow/flow.tcl), timed at the slow and fast Liberty corners with a 5% derate | setup_slack_ns, hold_slack_ns, route_violations, slack per clock and corner |
| ring_alone | deck benches/ring_alone.sp, post benches/ring_alone_post.py (signoff/ring.toml) | the drawn ring alone with its schematic bias and its loads (benches/ring_loads.inc), from the DC point, 5 ps largest step | swing_min_mv, start_ns, f_ghz |
| kvco | command benches/kvco.py (benches/records.toml: a record, not sign-off) | 160 kicked runs, 32 codes x vsg 0.6, 0.7, 0.8, 0.9, 1.0 V, three ngspice processes | f at every point, tuning and kvco at every code |
| tail_margin | deck benches/tail_margin.sp (benches/diag.toml, schematic only, no rows) | the whole macro; each tail's Vds - Vdsat held and running | held and running margins |
| d2s | deck benches/d2s_block.sp, post benches/d2s_post.py (benches/records.toml; make d2s CORNER=... [SAMPLES=N] [FIN= VPP= VCM=] [CELL=]) | one buffer driven as a ring node pair drives it (the code-0 input of benches/d2s_inputs.txt, written by tools/d2s_inputs.py from named tb_vco runs), the macro's loads, the bias block on biasn; tools/d2s_stats.py gives a mismatch run's spread | delay_a/b_ps, duty, stage shares, out_low_v, out_high_v, held_a/b_v, valid_ns, idd_ua, cin_p/n_ff; path_sigma_ps, path_worst_ps, apart_sigma_ps, together_sigma_ps |
| phases | command benches/phases.py (benches/records.toml; make phases CORNER=... [CODE=0] [SAMPLES=N] [L1= L2=] [FIN= VPP= VCM=]; --at vsg=1.0 for the recorded top of the tuning range) | the phases block (four buffers, two averaging rings) on the bias block, loaded as in the macro (50 fF, a kit inverter's input on every phase; on ph0 for the prescaler's clock pin), fed through 600 Ohm kit rppd the ring's eight nodes as recorded in a named tb_vco run at that corner and code (tests/cases/phases_in/CORNER_codeK.inc at vsg 0.8 V, CORNER_codeK_vsg1.0.inc at 1.0 V; written by tools/phases_inputs.py from the runs its headers name), or synthetic near-sines 45 degrees apart (FIN, VPP, VCM); en low for 1.5 ns; benches/phases_post.py over 4 periods from en + 2 ns; tools/phases_stats.py gives a mismatch run's spread, tools/phases_shares.py each stage's share, tools/phases_compare.py the ring settings, tools/phases_swing.py the full-swing checks | path_delay_ps_ph0..7, spacing_deg_0..7, phase_err_deg, out_low_v, out_high_v, s1/s2 levels, held_ph0..7_v, held_inner_mid_v, idd_ua, idd_held_ua; spacing_sigma_deg, spacing_mean_worst_deg, spacing_worst_deg, phase_err_worst_deg |
| rails | deck benches/rail_currents.sp, post benches/rail_currents_post.py (benches/records.toml; --schematic) | the ring and its bias at their DC points with en low and high, for the drawn current paths and the held state (design review RV-20) | held_ring_ma, held_hold_ma, held_tails_ma, held_c1_vdd_ma, run_ring_ma, run_cell_ma, held_c1_pair_n_ma, held_c1_pair_p_ma, held_c1_pmos_n_ma, held_c1_pmos_p_ma, held_n1_v, held_p1_v, held_d2_v, held_d3_v, held_d4_v |

Planted faults (each a patch to a copy, whose first lines say it is a deliberate test bug):
- tests/faults/bias_diode_fingers.patch: the biasn diode with twice its fingers (bias stays schematic);
  row cell_dc_gain, signoff/jinvo.toml;
- tests/faults/bank_bit2_half.patch: bank bit 2 with half its units, one patch to cells/cap_bank.spice
  and layout/ring.py, rebuilt by make layout (LVS still matches); row model_vsg, signoff/jinvo.toml;
- tests/faults/search_farther_code.patch: band_search's bracket compare keeps the farther code; row
  logic_bench, signoff/jinvo.toml;
- tests/faults/ring_crossing_straight.patch: the c4-to-c1 crossing drawn straight in layout/ring.py,
  rebuilt by make gds; LVS, signoff/ring.toml.
Each was caught in the CI run of 2026-12-27, 16:14 to 16:45 UTC (.ci/run on a clean clone of commit 29d9ae0
with an empty HOME, 8 cores): the bias fault by cell_dc_gain (1.20 at slow_cold_bcs, vsg 1.0 V; 6 of its 18
points under 1.4142), the bank fault by model_vsg (7.01% at slow_cold, 5.55 to 7.01% at the six corners),
the logic fault by logic_bench (64 failures), the layout fault by LVS ("the ports n1 and n4 are shorted").

Seconds of each bench's runs in that CI run (generated by `python3 tools/run_seconds.py`; wall-clock
seconds of one run while others shared the 8 cores; band uses four ngspice processes a run for its sweep
and two for its tuning runs, model three, flow two threads; the planted faults' runs, in copies of the
project, below the spec's). signoff/jinvo.toml:

| bench | runs | seconds a run (least..greatest) | run-seconds |
|---|---|---|---|
| ac_cell | 18 | 39..73 | 876 |
| band | 6 | 559..593 | 3409 |
| flow | 1 | 188..188 | 188 |
| logic | 1 | 88..88 | 88 |
| model | 6 | 168..249 | 1205 |
| tb_vco | 36 | 24..143 | 2840 |
| fault bank_bit2_half: model | 6 | 92..137 | 672 |
| fault bias_diode_fingers: ac_cell | 18 | 26..64 | 753 |
| fault search_farther_code: logic | 1 | 122..122 | 122 |
| all | | | 10154 |

signoff/ring.toml (run beside signoff/jinvo.toml, so its runs shared the cores with it):

| bench | runs | seconds a run (least..greatest) | run-seconds |
|---|---|---|---|
| ring_alone | 6 | 106..243 | 1040 |
| all | | | 1040 |

The whole CI run took 31 min 10 s and 11,194 run-seconds (signoff/jinvo.toml's spec 1482 s, its three
planted faults 384 s; signoff/ring.toml beside it: DRC 34 s, LVS 21 s, spec 573 s, its fault 4 s), with
nothing else running on the machine: over the project's 30 minutes and its 10,000 run-seconds (pending
ci_time). Against the clean clone of 9cce313 (26 min 38 s, 9,588 run-seconds, the eighth cut): the rows
tune_function_mc and tune_phases_mc add ten tb_vco runs of 24 to 27 s (256 run-seconds: half the record
and a 5 ps largest step, benches/tb_vco.sp); the ninth cut's extra devices (a MIM, an rhigh and a PMOS
in each of the eight paths) lengthen every run that holds the buffers, the 5 ps kicked runs most: band
3,409 against 2,730 run-seconds, model 1,205 against 955, ac_cell 876 against 726, the old tb_vco runs
2,584 against 2,456 (a reading of the two runs' tables, not split by run); ring_alone, now at a 5 ps
largest step (50 s against 111 s alone), gave 1,040 against 1,169. The earlier clean clones took 28 min 0 s
and 10,259 run-seconds (c318420), 37 min 2 s and 13,534 (92db8dc, the machine then about a third slower) and
28 min 36 s and 10,349 (524e253), 2026-12-26. What brought it down from 36 min 36 s and 13,071 (the clean
clone of cfd45a4, the seventh cut): the model bench in three ngspice processes and the band's sweep in
four, every figure the same (docs/failures.md F31; benches/model.py, benches/band.py); make test beside
signoff run; and the cores shared out between the two configurations (.ci/run: the ring gets a quarter of
the run slots). Its runs' seconds swell with the load, which `python3 tools/ci_load.py build/signoff 120` reads from the run folders. In the run above it reads:

| minute | runs | processes | what ran |
|---|---|---|---|
| 0 | 1 | 4 | band 1 |
| 2 | 8 | 26 | band 6, ring: ring_alone 2 |
| 4 | 8 | 26 | band 6, ring: ring_alone 2 |
| 6 | 8 | 26 | band 6, ring: ring_alone 2 |
| 8 | 8 | 26 | band 6, ring: ring_alone 2 |
| 10 | 6 | 6 | tb_vco 6 |
| 12 | 6 | 6 | tb_vco 6 |
| 14 | 6 | 6 | tb_vco 6 |
| 16 | 6 | 16 | model 5, tb_vco 1 |
| 18 | 6 | 16 | ac_cell 1, model 5 |
| 20 | 6 | 6 | ac_cell 6 |
| 22 | 6 | 7 | flow 1, logic 1, tb_vco 4 |
| 24 | 1 | 2 | flow 1 |
| 26 | 5 | 9 | jinvo fault: ac_cell 2, jinvo fault: logic 1, jinvo fault: model 2 |
| 28 | 4 | 8 | jinvo fault: ac_cell 2, jinvo fault: model 2 |
| 30 | 4 | 8 | jinvo fault: ac_cell 2, jinvo fault: model 2 |

The first ten minutes carry 26 processes: signoff starts the six band runs (four processes each)
together, ahead of the rest, so the seconds of every run that shares those minutes grow with them; once
the ring's runs end, the macro's six run slots leave two cores idle, and the flow bench runs alone for
two minutes before the planted faults start. The frequency benches' trim that
RV-30 allowed was tried and refused (F31). Design review RV-23.

## Documents

- docs/design-review.md: the findings against the plan, the run that shows each handled, its status.
- docs/failures.md: each design failure met, its cause and its fix.
- signoff/pending: every row, cell and fault of the brief not yet met or built, with its reason.
