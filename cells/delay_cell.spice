* delay_cell -- one stage of the Jinvo four-stage differential ring (first cut; schematic).
*
* NMOS input pair over an NMOS tail on biasn; each load is a kit rppd in parallel with a triode PMOS
* whose gate is vctl. vctl = VDD - vsg is made from VDD, so vsg (the tuning drive) does not move with
* supply. The rppd carries about half of the load current at vsg 0.8 V, so the load keeps carrying the
* tail current when the PMOS saturates at vsg 0.6 V (design review DR-1), and R moves only about
* +40/-22% over vsg 0.6-1.0 V, so the DC gain stays above sqrt(2) at the top (DR-2).
* Figures: the datasheet (docs/datasheet.md), each with the run that made it.
*
* Ports: vdd vss inp inn outp outn vctl biasn. outp rises when inp rises (inverting pair, outputs crossed).
.subckt delay_cell vdd vss inp inn outp outn vctl biasn
* Input pair: 6 uA/um keeps it near weak inversion (gm/Id about 13) for a DC gain of at least 2 at
* vsg 1.0 V at the fast corner (10 um gave 1.3 at typical: failures.md); minimum L for the least gate
* capacitance per gm; 8 fingers of 5 um.
xm1 outn inp tail vss sg13_lv_nmos w=40u l=0.13u ng=8
xm2 outp inn tail vss sg13_lv_nmos w=40u l=0.13u ng=8
* Tail: eleven times the bias diode (22 fingers of 1.6 um x 0.5 um), about 0.52 mA from 50 uA; L = 0.5 um
* for output resistance and matching; the width (twice the first sketch's) keeps Vds - Vdsat at 65 mV at
* slow_cold, vsg 0.8 V (tb_vco's running margin; failures.md F4).
xm3 tail biasn vss vss sg13_lv_nmos w=35.2u l=0.5u ng=22
* Tuning loads: W/L = 20 carries about half of the load current at vsg 0.8 V (partly saturated at the
* 0.2-0.3 V drop), so R moves about +40/-22% over vsg 0.6-1.0 V for a tuning range near +-12% (a third
* gave only -7% at code 0: failures.md); L = 0.5 um keeps its threshold and mismatch steady.
xp1 outn vctl vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xp2 outp vctl vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
* Fixed loads: 10 um x 2 um of rppd, about 1.34 kOhm with its heads: it always carries the tail current
* when the PMOS saturates at vsg 0.6 V (DR-1), and holds the DC gain above sqrt(2) at vsg 1.0 V (DR-2);
* 2 um wide for matching.
xr1 vdd outn vss rppd w=2u l=10u
xr2 vdd outp vss rppd w=2u l=10u
.ends delay_cell
