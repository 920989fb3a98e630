* ------------------------------------------------------------------------------------------------------------------
* yl_obuf.spice   clock output buffer, two inverters into 50 fF
* ------------------------------------------------------------------------------------------------------------------
* The ring's own duty, not this chain, sets the duty margin at clk_out (docs/blocks.md, section 9.4).
.subckt yl_obuf vddd vss in out

* ---- stages: fanout about 3.3 a stage ----------------------------------------------------------------------------
XM1N mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; the 1 um input yl_ring's out is sized for
XM1P mid in vddd vddd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98    ; 2.2x the nfet
XM2N out mid vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18     ; fanout 3.3 into 50 fF
XM2P out mid vddd vddd sky130_fd_pr__pfet_01v8 w=8.6 l=0.15 ad=2.494 as=2.494 pd=17.78 ps=17.78 ; 2.6x: rising and falling delays match (duty)

* ---- wire loads, estimated ---------------------------------------------------------------------------------------
C1 in vss 2f  ; 5 um inside the cell
C2 mid vss 3f ; 10 um between the stages
C3 out vss 2f ; 5 um inside the cell; the pad wire is the 50 fF load

.ends yl_obuf
