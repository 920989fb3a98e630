* ------------------------------------------------------------------------------------------------------------------
* yl_decap.spice   damped MIM supply decoupling
* ------------------------------------------------------------------------------------------------------------------
* Keep c_pf at 80 pF: with 2 nH in the supply loop the resonance lies below 0.5 GHz only with C > 50 pF (R13), and
* the first cut (10 pF, bare) resonated in the band (docs/design-notes.md).
* Use the base res_high_po with m, not the fixed-width wrapper res_high_po_5p73: the wrapper drops m in ngspice's ac
* analysis (it reads 142 ohm where the operating point reads 3 ohm).
.subckt yl_decap vdd vss c_pf=80

* ---- units: 25 x 25 um cap_mim_m3_1, 1.265 pF each, a quarter bare -----------------------------------------------
.param nu = {max(4, floor(c_pf/1.265 + 0.5))}
.param nb = {floor(nu/4 + 0.5)}
.param nd = {nu - nb}
XCB vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m={nb}       ; bare quarter: 16 x 1.265 pF for 80 pF; low |Z| above 1 GHz
XCD nd vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m={nd}        ; damped units, top plate to the resistor, bottom plate (met3) on vdd: its substrate parasitic adds to the decoupling
XRD nd vss vss sky130_fd_pr__res_high_po w=5.73 l=1.22 m={nd} ; 5.73 x 1.22 um a unit: 59 ohm head + 83 ohm body = 142 ohm, x 1.265 pF = 180 ps; 3.0 ohm for 47 units
Cw_nd nd vss {2e-15*nd}                                       ; wire, about 5 um from each damped unit to its resistor

.ends yl_decap
