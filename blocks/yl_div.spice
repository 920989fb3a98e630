* yl_div: the feedback divider, N = 2 M. Level: connects yl_div2 then yl_divn, the same rst to both.
* Ports: vddd vss, clk (yl_ring's out), m0..m3 (M = 6..10, from kit buf_2 cells), rst (kit buf_2, 1 holds both),
* out (to yl_pfd's div).
* After rst falls, q's first rising edge comes on the first clk rising edge and out's first rising edge on yl_divn's
* M-th, i.e. on clk rising edge 2 M - 1; then one out rising edge every 2 M clk rising edges, high for 4 clk cycles.
* rst must fall at least 0.2 ns (tt) before a clk rising edge for it to count as the first; otherwise the count
* starts from the next one (clk edge 2 M), and within a few ps of that point it may start either way.
* clk rising to out rising: 0.38 ns at tt with this level's wire loads, clk from the ring's output stage and out
* into yl_pfd (benches/div.sp delay_ns, 0.375 ns at tt, the same for every M within 0.1 ps); from the runs before those
* loads: 0.47 ns at ss, 0.29 ns at ff (0.36 to 0.38 ns at tt from -40 to 125 C, 0.47 at ss -40 C, 0.31 at ff 125 C).
.subckt yl_div vddd vss clk m0 m1 m2 m3 rst out
Xd2 vddd vss clk rst q yl_div2
Xdn vddd vss q m0 m1 m2 m3 rst out yl_divn
Cw_q q vss 2f     ; q: 10 um from yl_div2 to yl_divn, estimated
Cw_rst rst vss 4f ; rst: 40 um from the IP's edge (the logic's kit cell) to both cells, estimated
Cw_m0 m0 vss 4f   ; m0..m3: 40 um from the IP's edge to yl_divn, estimated
Cw_m1 m1 vss 4f
Cw_m2 m2 vss 4f
Cw_m3 m3 vss 4f
.ends yl_div
