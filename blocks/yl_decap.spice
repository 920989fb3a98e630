* yl_decap: on-chip MIM decoupling between a supply and ground.
* Ports: vdd vss. Parameter c_pf: the capacitance in pF (default 10 pF, the vdda instance; 5 pF for vddd).
* Meets: >= 10 pF on vdda and >= 5 pF on vddd (architecture.md): with the package's 1 nH it holds the ring's
*        supply ripple at the reference rate low (benches/dco.sp, the loop bench).
* Eight square cap_mim_m3_1 units (2 fF/um2 on (w + 0.15)^2 each); 10 pF is eight 25 x 25 um units, about
* 200 x 25 um of metal 3 and 4 beside the DCO.
.subckt yl_decap vdd vss c_pf=10
XC1 vdd vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(c_pf*62.5)-0.15} l={sqrt(c_pf*62.5)-0.15} m=8 ; 8 x c_pf/8: 8 x 1.25 pF for the default 10 pF
.ends yl_decap
