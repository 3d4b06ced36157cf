tb_vco -- the whole Jinvo macro with its loads, started from its DC operating point
* The macro (cells/vco.spice: bias, ring with banks, four d2s buffers, prescaler, phase dummies) runs
* from the DC point with no initial condition; en rises at 2 ns with 100 ps edges. The run lasts
* en + 20 ns + max(12 periods, 2 div8 periods) at the slowest frequency expected at this point, with
* fslow a deliberately low bound (1.0 GHz at code 0 falling as 1/(1 + 0.035 code), 0.8x at vsg 0.6 V).
* reclen = 2 runs twice that record after en (design review RV-1: start-up must not move with the record).
* tmax is the largest time step, 2 ps; the project's rows tune_function_mc and tune_phases_mc, which read
* the rails and the division only, run half the record with 5 ps (f 0.04% and the swing 0.014% off 2 ps's
* at slow_cold_bcs, code 12, vsg 1.0 V, in 36 s of run against 81; 2026-12-27).
* benches/tb_vco_post.py reads tb_vco.dat and prints swing, phase error, start-up, current and div_ratio,
* and as records the eight buffer path delays, when the phases are valid and the current with en low.
.param code=16 vsg=0.8 reclen=1 tmax=2p
.param fslow={1.0e9/(1 + 0.035*code)*(vsg < 0.7 ? 0.8 : 1.0)}
.param nrec={reclen}
.param tstop={2.1e-9 + nrec*(20e-9 + 16/fslow)}
.csparam tstop={tstop}
.csparam tmax={tmax}
.option method=gear reltol=1e-4

* Enable: 100 ps edge at 2 ns, through two kit inverters.
ven enx 0 pwl 0 0 2n 0 2.1n {vdd}
xen1 enb enx vdd 0 sg13g2_inv_1
xen2 en enb vdd 0 sg13g2_inv_1
.include benches/macro_bench.inc

.include benches/tb_vco.ctl
.end
