d2s_block -- one differential-to-CMOS buffer alone, driven as a ring node pair drives it (design record)
* The buffer (cells/d2s.spice) reads a differential near-sine at the ring's code-0 frequency, swing and
* common mode at the corner (params fin, vpp, vcm; make d2s sets them from a named tb_vco run), through
* 600 Ohm kit rppd sources (about the ring's load resistance); en rises at 2 ns with a 100 ps edge through
* two kit inverters. Each output carries what the macro hangs on a phase: the user's 50 fF (kit MIM) and
* one kit inverter's input. The run lasts until en + tsettle + 30 input periods; benches/d2s_post.py
* reads d2s.dat and prints each path's delay, duty cycle, output levels, stage shares, current and the
* capacitance each input presents at fin.
.param fin=1.24e9 vpp=0.71 vcm=1.0 tsettle=12n
.param tstop={2.1e-9 + tsettle + 30/fin}
.csparam tstop={tstop}
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
* en: 100 ps edge at 2 ns, through two kit inverters
ven enx 0 pwl 0 0 2n 0 2.1n {vdd}
xen1 enb enx vdd 0 sg13g2_inv_1
xen2 en enb vdd 0 sg13g2_inv_1
* the ring's node pair: each node a sine of vpp/4 amplitude about vcm, in antiphase (vpp is the
* differential peak-to-peak), through 600 Ohm
vsp sp 0 sin({vcm} {vpp/4} {fin} 0 0 0)
vsn sn 0 sin({vcm} {vpp/4} {fin} 0 0 180)
xrp sp inp 0 rppd w=1u l=2u
xrn sn inn 0 rppd w=1u l=2u
* the buffer's tail bias, as in the macro: the bias block (cells/bias.spice) on its 50 uA reference,
* fed from vdd so that idd counts the buffer alone
iref vdd iref 50u
xbias vdd 0 iref biasn bias
vidd vdd vddd 0
* the inner nodes on the sixth cut's ports: left without the averaging rings here (one buffer alone;
* the eight-path bench, benches/phases.py, runs the four with their rings)
xdut vddd 0 en biasn inp inn out outb ya1 ya2 yb1 yb2 d2s
* each output: the user's 50 fF (kit MIM, 5.72 um square) and one kit inverter's input
xlo out 0 cap_cmim w=5.72u l=5.72u
xlob outb 0 cap_cmim w=5.72u l=5.72u
xio dlo out vdd 0 sg13g2_inv_1
xiob dlob outb vdd 0 sg13g2_inv_1

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(out) v(outb) v(en) i(vidd) i(vsp) i(vsn) v(ya1) v(ya2) v(yb1) v(yb2)
tran 1p $&tstop
let din = v(inp) - v(inn)
let idd = i(vidd)
wrdata d2s.dat din v(out) v(outb) v(en) idd v(inp) v(inn) i(vsp) i(vsn) v(ya1) v(ya2) v(yb1) v(yb2)
.endc
.end
