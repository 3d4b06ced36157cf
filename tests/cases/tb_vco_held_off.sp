tb_vco_held_off -- the whole macro as in tb_vco, with en held low throughout (design review DR-4)
* While en is low the hold-down steers c2..c4 fully, so c4 shows a full static differential level. The
* start-up measurement must give no value here: a criterion such as "first reaches 90% of the settled
* swing" would pass on it. Run by tests/held_off.sh.
.param code=16 vsg=0.8
.param tstop=40n tmax=2p
.csparam tstop={tstop}
.csparam tmax={tmax}
.option method=gear reltol=1e-4

* Enable held low: the bench's inverter pair from a low level.
ven enx 0 0
xen1 enb enx vdd 0 sg13g2_inv_1
xen2 en enb vdd 0 sg13g2_inv_1
.include benches/macro_bench.inc

.include benches/tb_vco.ctl
.end
