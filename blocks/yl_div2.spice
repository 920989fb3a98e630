* ------------------------------------------------------------------------------------------------------------------
* yl_div2.spice   TSPC divide by 2 (Yuan-Svensson)
* ------------------------------------------------------------------------------------------------------------------
* Release rst 0.2 ns (tt) or more before a clk rising edge for that edge to take q high: within a few ps of that
* point q's first high lasts two clk cycles and yl_div's first out edge moves a cycle later (docs/design-notes.md).
* The logic releases rst from a reference edge, so only the start-up phase is at stake.
.subckt yl_div2 vddd vss clk rst q

* ---- reset path: three minimum inverters, 20 ps each at tt -------------------------------------------------------
* Release rstb after yl_divn's flops, with margin: the counter must be out of reset before q's first rising edge.
XMR1N r1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum: delay only
XMR1P r1 rst vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2x the nfet: equal edges
XMR2N r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum: delay only
XMR2P r2 r1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; 2x the nfet: equal edges
XMR3N rstb r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; drives 3 gates (2 pfet, 1 nfet)
XMR3P rstb r2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x the nfet: equal edges

* ---- stage 1: x = !z while clk is low; reset holds x high --------------------------------------------------------
XM1PD s1 z vddd vddd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38      ; pull-up of x within half a 2 GHz cycle at ss
XM1PC x clk s1 vddd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38       ; in series with the one above, same width
XM1ND x z n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; 2-stack pull-down, as fast as the 2-stack pull-up
XM1NR n1 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; reset cut-off, same width as its partner
XM1PR x rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset pull-up: static hold only, minimum load on x

* ---- stage 2: y precharged while clk is low, y = !x on clk rising ------------------------------------------------
XM2PC y clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; precharge of y within half a cycle at ss
XM2NX y x n2 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38      ; evaluate: the toggle-rate path (z rising)
XM2NC n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38  ; clock foot, as its partner; clocked devices 0.9 um hold clk near the 6 fF yl_ring's out drives

* ---- stage 3: z = !y on clk rising; reset holds z high -----------------------------------------------------------
XM3PY z y vddd vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98       ; z rising: drives x's gates, q's inverter and its own wire
XM3NC z clk n3 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38        ; clock at the output: the edge follows clk at once
XM3NY n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38        ; 2-stack pull-down, a match for the pull-up
XM3PR z rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset pull-up: static hold only, minimum load on z

* ---- output inverter: isolates z from yl_divn's clock wire -------------------------------------------------------
XM4N q z vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; drives about 19 fF (yl_divn's clocked gates and wire): 0.12 ns rise at tt
XM4P q z vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x the nfet: equal edges

* ---- wire loads, estimated ---------------------------------------------------------------------------------------
C1 clk vss 3f  ; 15 um: clk to 5 gates
C2 rst vss 2f  ; 5 um
C3 r1 vss 2f   ; 3 um
C4 r2 vss 2f   ; 3 um
C5 rstb vss 2f ; 8 um: to 3 gates
C6 x vss 2f    ; 5 um
C7 y vss 2f    ; 5 um
C8 z vss 2f    ; 8 um: to 3 gates
C9 s1 vss 2f   ; 2 um, series node
C10 n1 vss 2f  ; 2 um, series node
C11 n2 vss 2f  ; 2 um, series node
C12 n3 vss 2f  ; 2 um, series node
C13 q vss 2f   ; 5 um, inside the cell

.ends yl_div2
