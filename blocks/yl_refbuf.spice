* yl_refbuf: squares the 50 MHz reference: two inverters, non-inverting.
* Ports: vddd vss, in (50 MHz, 1 ns edges, from 50 ohm off chip), out (yl_pfd's ref and the logic's clock inverter,
* a kit sky130_fd_sc_hd__inv_2: about 20 fF with wire).
* Meets: a clean rail-to-rail edge of about 60 ps from a 1 ns input edge (gain: each stage sharpens the edge about
* 4x), benches/obuf.sp refbuf_rise_ps, refbuf_fall_ps, refbuf_delay_ns. Its added jitter (< 1 ps rms, budget) is not
* simulated: devices are silent in transient.
.subckt yl_refbuf vddd vss in out
XM1N mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; 2x unit: drives stage 2 (about 8 fF) with a 100 ps edge
XM1P mid in vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; 2x the nfet: threshold near mid-rail
XM2N out mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    ; 4x unit: 20 fF with a 60 ps edge
XM2P out mid vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3    ; 2x the nfet: equal edges
C1 in vss 3f                                                                                      ; 15 um from the pad
C2 mid vss 2f                                                                                     ; 5 um between the stages
C3 out vss 2f                                                                                     ; 5 um inside the cell
.ends yl_refbuf
