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
| en | vco, band_search | input | high: the ring runs; low: the ring is held (n1 pulled down), the prescaler reset, the search held in reset |
| b0 ... b4 | vco | input | band code, b0 the LSB: more code, more capacitance, lower frequency; CMOS levels (the benches drive each through a kit inverter) |
| ph0 ... ph7 | vco | output | eight CMOS phases, 45 degrees apart in order (ph k rises an eighth of a period after ph k-1); each drives 50 fF and one small gate |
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
| corners signed off | typ (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 85 C, wcs), slow_cold (ss, 1.08 V, -20 C, wcs), fast (ff, 1.32 V, -20 C, bcs), fast_hot (ff, 1.32 V, 85 C, bcs; the project's own corner, where the cells' gain is least) |
| reference current | 50 uA |
| tuning drive vsg | 0.6 to 1.0 V |
| load | 50 fF and one small gate on each phase |
| reference clock | 25 MHz; target 160 |

## Start-up and calibration

When en rises (with rst_n released), the ring starts from its held state within 0.9 to 3.2 ns at every
corner (row startup, extracted core) and band_search runs: a successive approximation from the MSB over
windows of 32 clk_ref periods (set the bit, wait 2 cycles, count; a count above target keeps it), then the
two codes c and c+1 that bracket the target are each counted over 64 windows and the nearer kept. done rises
about 172 us after en (4300 clk_ref cycles; 2246 when c = 31), and the code holds. A window that counts
under target/4 raises fail and restarts the search; the first live window after a dead one is counted
again before it decides anything (docs/failures.md F20). en low holds everything in reset: code 16, done 0,
fail 0.

`make cal CORNER=...` runs the whole start-up in Icarus around that corner's model and prints the code,
the model's frequency there and the time to done.

## Specification

RESULTS_TABLE

## Curves

CURVES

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

MODEL_TABLE

## Known limits

LIMITS

## Design runs behind the sizes

Figures of design runs that set the blocks' sizes. These runs' decks and scripts were scratch and are not
kept in the project; the run names are those runs' folders. They are schematic figures from before the
core was drawn, unless a line says otherwise.

**delay_cell** (schematic, first cut, from signoff run signoff/jinvo.toml of the first cut, benches
ac_cell and tb_vco): DC gain 2.84 at vsg 0.8 V typical and 1.98 at vsg 1.0 V fast (1.92 at fast_hot); gain
at the 45-degree point at least 1.29 (fast_hot, vsg 1.0 V); ring common mode 0.97 V while running at
typical (tb_vco, code 0). These were taken with the first-cut buffers and bias; the results table above
holds the present figures.

**d2s** (the fourth-cut buffer, schematic, with its estimated wire loads):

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
```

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
