* yl_obuf: the IP's clock output: two inverters from the ring's out to clk_out, non-inverting.
* Ports: vddd vss, in (yl_ring's out, rail to rail on vdda; the same net clocks yl_div2), out (clk_out, 50 fF).
* Meets: 45 to 55% duty at 1 GHz into 50 fF, at every corner (benches/obuf.sp duty_pct, rise_ps, fall_ps).
* Sizes: a fanout of about 3.3 a stage from the 1 um / 2 um input that yl_ring's out is loaded with (its brief) to
* the 50 fF pad wire: stage 2 carries 15 fF of gate. Stage 2's pfet is 2.6x its nfet, where the pair's rising and
* falling delays match. Driven by yl_ring's own output stage (benches/obuf.sp) at tt the chain adds 0.7 to 0.9
* points to its input's duty: in 50.6 to 51.6 %, out 51.3 to 52.5 % from 125 to -40 C (schematic). Driven by yl_dco
* itself at the 1.0 GHz code (scratch runs, docs/design-notes.md) the ring's out is 45.1 to 46.2 % and clk_out
* 46.1 to 46.9 % at tt, 47.8 to 48.6 % at ff: the ring's own duty, not this chain, sets the margin.
.subckt yl_obuf vddd vss in out
XM1N mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; the 1 um input the ring's out is sized for
XM1P mid in vddd vddd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98      ; 2.2x the nfet
XM2N out mid vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18        ; fanout 3.3 into 50 fF
XM2P out mid vddd vddd sky130_fd_pr__pfet_01v8 w=8.6 l=0.15 ad=2.494 as=2.494 pd=17.78 ps=17.78 ; 2.6x: the pair's rising and falling delays match (duty)
C1 in vss 2f                                                                                       ; 5 um inside the cell
C2 mid vss 3f                                                                                      ; 10 um between the stages
C3 out vss 2f                                                                                      ; 5 um inside the cell (the pad wire is the 50 fF load)
.ends yl_obuf
