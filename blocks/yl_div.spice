* ------------------------------------------------------------------------------------------------------------------
* yl_div.spice   feedback divider level, N = 2 M
* ------------------------------------------------------------------------------------------------------------------
* Release rst 0.2 ns (tt) or more before a clk rising edge for it to count as the first; otherwise the count starts
* from the next one, and within a few ps of that point it may start either way (yl_div2).
.subckt yl_div vddd vss clk m0 m1 m2 m3 rst out outl

* ---- leaves: yl_div2 then yl_divn, one rst -----------------------------------------------------------------------
Xd2 vddd vss clk rst q yl_div2
Xdn vddd vss q m0 m1 m2 m3 rst out outl yl_divn

* ---- wire loads, estimated ---------------------------------------------------------------------------------------
Cw_q q vss 2f     ; q: 10 um from yl_div2 to yl_divn
Cw_rst rst vss 4f ; rst: 40 um from the IP's edge (the logic's kit cell) to both cells
Cw_m0 m0 vss 4f   ; m0: 40 um from the IP's edge to yl_divn
Cw_m1 m1 vss 4f   ; m1: 40 um
Cw_m2 m2 vss 4f   ; m2: 40 um
Cw_m3 m3 vss 4f   ; m3: 40 um
Cw_outl outl vss 4f ; outl: 40 um from yl_divn to the IP's edge (the logic's kit cell)

.ends yl_div
