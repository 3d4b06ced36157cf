* supplies.inc -- supply, tuning drive and reference current as a user's chip feeds the macro.
* Parameters: vsg (tuning drive), vdd (corner).
* Supply at the corner's voltage.
vdd vdd 0 {vdd}
* Tuning: vsg from a source on vdd through 1 kOhm (kit rppd), so vctl = vdd - vsg.
vsg vdd vsgx {vsg}
xrsg vsgx vctl 0 rppd w=1u l=3.58u
* Bias: the reference current from a current source.
iref vdd iref 50u
