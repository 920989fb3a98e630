* yl_tdc: the TDC level: PFD, gated ring with its phase latches, and the turn counter. Connects leaves only.
* Ports: ref, div (in: the reference and the divided clock), rst (in: from the logic, resets PFD, ring, count, latches),
*   en, st (out: the ring's gate and the strobe, ports so that benches and the loop can watch them), sign, ph0..ph6,
*   c0..c5, h (out: to the logic, each loaded by a sky130_fd_sc_hd__buf_1 outside); vddd vss.
* MOSFETs: 328 flattened (yl_pfd 49, yl_gro 103, yl_gcnt 176).
* Decode of ph, c, h and sign: docs/blocks.md, "The gated ring's states and the TDC code"; measure/tdc.py.
.subckt yl_tdc vddd vss ref div rst en st sign ph0 ph1 ph2 ph3 ph4 ph5 ph6 c0 c1 c2 c3 c4 c5 h
XPFD vddd vss ref div en st sign rst yl_pfd
XGRO vddd vss en st rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 tap tapb yl_gro
XCNT vddd vss tap tapb st rst c0 c1 c2 c3 c4 c5 h yl_gcnt
C1 rst vss 6f                                                   ; wire load, estimated: 30 um between yl_gro and yl_gcnt
C2 tap vss 2f                                                   ; wire load, estimated: 5 um between yl_gro and yl_gcnt
C3 tapb vss 2f                                                  ; wire load, estimated: 5 um between yl_gro and yl_gcnt
.ends yl_tdc
