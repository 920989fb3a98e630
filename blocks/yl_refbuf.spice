* ------------------------------------------------------------------------------------------------------------------
* yl_refbuf.spice   50 MHz reference squarer, two inverters
* ------------------------------------------------------------------------------------------------------------------
* Added jitter (under 1 ps rms in the budget) is not simulated: devices are silent in transient.
.subckt yl_refbuf vddd vss in out

* ---- stages ------------------------------------------------------------------------------------------------------
XM1N mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; 2x unit: stage 2 (about 8 fF) with a 100 ps edge
XM1P mid in vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x the nfet: threshold near mid-rail
XM2N out mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; 4x unit: 20 fF with a 60 ps edge
XM2P out mid vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  ; 2x the nfet: equal edges

* ---- wire loads, estimated ---------------------------------------------------------------------------------------
C1 in vss 3f  ; 15 um from the pad
C2 mid vss 2f ; 5 um between the stages
C3 out vss 2f ; 5 um inside the cell

.ends yl_refbuf
