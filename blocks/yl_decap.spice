* yl_decap: on-chip MIM decoupling between a supply and ground, damped.
* Ports: vdd vss. Parameter c_pf: the capacitance in pF (default 80 pF; yl_analog gives 80 pF to vdda and to vddd).
* Meets: >= 10 pF on vdda and >= 5 pF on vddd, and with the package's 1 nH + 1 ohm on each pin (vdda or vddd, and the
*        shared vss) no supply resonance with Q > 2 in 0.5-1.2 GHz (architecture.md, R13; benches/supply.sp).
* Why so large: with 2 nH in the loop (supply pin + vss pin) the resonance sits below 0.5 GHz only with C > 50 pF;
*        80 pF puts it at 331-349 MHz over the corners (MIM -12% at ff), Q 0.52-0.85. The first cut (10 pF, bare)
*        resonated at 884 MHz and 1.52 GHz with Q 4.9 and 7.4, |Z| 24 ohm at 1.0 GHz (docs/design-notes.md).
* Why damped: three quarters of the units carry a res_high_po in series (each unit 1.265 pF with 142 ohm, tau 180 ps),
*        3 ohm for the 60 pF bank, about sqrt(2 nH / 80 pF) = 5 ohm at the resonance: Q 0.5-0.85. The bare quarter
*        holds the impedance low above 1 GHz (ring and divider edges), where the damped units' resistance shows.
* Units: 25 x 25 um cap_mim_m3_1 (2 fF/um2 on (w + 0.15)^2 = 1.265 pF); 80 pF is 63 units (16 bare, 47 damped),
*        about 8 x 8 units at 27 um pitch: 215 x 215 um of metal 3 and 4 a supply, over the logic or beside the IP.
* The damping resistor is the base res_high_po at w = 5.73 um with m: the fixed-width wrapper (res_high_po_5p73)
*        drops m in ngspice's ac analysis (it reads 142 ohm where the operating point reads 3 ohm).
.subckt yl_decap vdd vss c_pf=80
.param nu = {max(4, floor(c_pf/1.265 + 0.5))}
.param nb = {floor(nu/4 + 0.5)}
.param nd = {nu - nb}
XCB vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m={nb} ; bare quarter: 16 x 1.265 pF for 80 pF; low |Z| above 1 GHz
XCD nd vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m={nd} ; damped units, top plate to the resistor, bottom plate (met3) on vdd: its substrate parasitic adds to the decoupling
XRD nd vss vss sky130_fd_pr__res_high_po w=5.73 l=1.22 m={nd} ; one 5.73 x 1.22 um res_high_po a unit: 59 ohm head + 83 ohm body = 142 ohm, x 1.265 pF = 180 ps; 3.0 ohm for 47 units
Cw_nd nd vss {2e-15*nd} ; wire: 5 um from each damped unit to its resistor, estimated
.ends yl_decap
