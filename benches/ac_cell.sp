ac_cell -- small-signal check of the four delay cells, each loaded as in the ring
* The ring (code, default 16) runs with its buffers, prescaler and phase dummies, so each cell sees
* its load in the macro, at its balanced DC point (en high; the DC loop gain of the ring is negative,
* so that point is the operating point). Each cell's gain is its own differential output over its own
* differential input. A differential AC current is injected at one pair of ring nodes; a cell whose
* output is not the injected pair then shows exactly its own transfer function, whatever the rest of
* the loop does. Run A injects at p1/n1 (for c3), run B at p3/n3 (for c1, c2 and c4).
* The same netlist then runs as a closed ring in a transient, kicked by an initial condition, for the
* transient frequency: 40 ns, so that the eleventh rising crossing after 12 ns falls inside it down to about 0.4 GHz;
* a 5 ps step, as the band sweep's (f within 0.07% of 2 ps there; this row is a stretch row).
* Prints: dc_gain (least of the four, at 1 MHz), gain_at_45 (least of the four |G| where each cell's
* phase reaches -45 degrees), f45_ghz (their mean), f_tran_ghz, f45_over_ftran.
.param code=16 vsg=0.8
.option method=gear reltol=1e-4
.include benches/ring_loads.inc
* en high through two kit inverters: the hold-down is off.
ven enx 0 {vdd}
xen1 enb enx vdd 0 sg13g2_inv_1
xen2 en enb vdd 0 sg13g2_inv_1
* Differential AC injection (no DC): into p1 and out of n1, or into p3 and out of n3.
iap 0 p1 dc 0 ac 1u
ian n1 0 dc 0 ac 1u
ibp 0 p3 dc 0 ac 0
ibn n3 0 dc 0 ac 0
.ic v(p1)={vdd-0.05} v(n1)={vdd-0.45}

.control
save p1 n1 p2 n2 p3 n3 p4 n4
ac dec 100 1e6 2e10
let g3 = (v(p3)-v(n3))/(v(p2)-v(n2))
let ph3 = 180/pi*cph(g3)
let m3 = mag(g3)
meas ac a0_3 find m3 at=1e6
meas ac f45_3 when ph3=-45
meas ac a45_3 find m3 when ph3=-45
alter iap acmag=0
alter ian acmag=0
alter ibp acmag=1u
alter ibn acmag=1u
ac dec 100 1e6 2e10
let g1 = (v(p1)-v(n1))/(v(n4)-v(p4))
let g2 = (v(p2)-v(n2))/(v(p1)-v(n1))
let g4 = (v(p4)-v(n4))/(v(p3)-v(n3))
let ph1 = 180/pi*cph(g1)
let ph2 = 180/pi*cph(g2)
let ph4 = 180/pi*cph(g4)
let m1 = mag(g1)
let m2 = mag(g2)
let m4 = mag(g4)
meas ac a0_1 find m1 at=1e6
meas ac a0_2 find m2 at=1e6
meas ac a0_4 find m4 at=1e6
meas ac f45_1 when ph1=-45
meas ac f45_2 when ph2=-45
meas ac f45_4 when ph4=-45
meas ac a45_1 find m1 when ph1=-45
meas ac a45_2 find m2 when ph2=-45
meas ac a45_4 find m4 when ph4=-45
let dcg = a0_1
if a0_2 < dcg
  let dcg = a0_2
end
if ac1.a0_3 < dcg
  let dcg = ac1.a0_3
end
if a0_4 < dcg
  let dcg = a0_4
end
let g45 = a45_1
if a45_2 < g45
  let g45 = a45_2
end
if ac1.a45_3 < g45
  let g45 = ac1.a45_3
end
if a45_4 < g45
  let g45 = a45_4
end
let f45 = (f45_1 + f45_2 + ac1.f45_3 + f45_4)/4
echo "dc_gain = $&dcg"
echo "gain_at_45 = $&g45"
let f45g = f45/1e9
echo "f45_ghz = $&f45g"
tran 5p 40n
let d4 = v(p4) - v(n4)
* A ring whose cells lack the gain does not oscillate: the two crossings are then not found (the bench's
* may_fail), the transient frequency has no value and the AC figures above still stand.
let tr1 = -1
let tr2 = -1
meas tran tr1 when d4=0 rise=3 td=12n
meas tran tr2 when d4=0 rise=11 td=12n
if tr1 > 0 & tr2 > tr1
  let ftran = 8/(tr2 - tr1)
  let ftrang = ftran/1e9
  echo "f_tran_ghz = $&ftrang"
  let ratio = ac2.f45/ftran
  echo "f45_over_ftran = $&ratio"
else
  echo "f_tran_ghz: no value (the ring did not oscillate)"
end
.endc
.end
