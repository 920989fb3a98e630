* yl_gcnt: edge counter of the gated ring's turns: 6-bit ripple count of tap, toggle bit h of tapb, both latched by st.
* Ports: tap, tapb (from yl_gro: n0 buffered and inverted), st (from yl_pfd: latch on its rising edge), rst (from the
*   logic: 1 clears count, h and the latched outputs), c0..c5, h (to the logic: each loaded by a
*   sky130_fd_sc_hd__buf_1); vddd vss.
* Meets: review R5 (a held mid-rail tap counts once; the ripple settles before st, <= 1.2 ns at ss against st's
*   >= 2.5 ns) with docs/blocks.md's turn decode; proven by benches/tdc.sp (torn = 0, reset_errors = 0).
* Each tap passes a Schmitt trigger (the regenerating stage): a tap held anywhere between its thresholds leaves the
*   counter's clock where it was, so a ring stopped mid-swing of n0 is counted once, when it resumes.

* Schmitt inverter: out = not in, thresholds about 0.6 and 1.2 V at tt (hysteresis from the feedback devices).
.subckt yl_gcnt_st in out vdd vss
XM1 pa in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; pull-up stack: 2x the nfets for equal edges
XM2 out in pa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ;   at the 2.5 GHz turn rate of ff
XM3 out in na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; pull-down stack
XM4 na in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; partner of the device above: same W
XM5 na out vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; feedback: raises the rising threshold (hysteresis)
XM6 pa out vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; feedback: lowers the falling threshold
C1 pa vss 2f                                                    ; wire load, estimated: 3 um
C2 na vss 2f                                                    ; wire load, estimated: 3 um
.ends yl_gcnt_st

* Toggle flip-flop, rising edge of ck (ckb its complement): q toggles; s = not q feeds the next bit's clock.
*   rst forces q = 0 (output NOR) and the master to the state that keeps it there (NAND), at any clock level.
*   The toggle input is d = not q, two gates after s: while ck and ckb overlap (one gate, as ckb comes from ck
*   through a gate) both pass gates conduct, and the loop must be slower than the overlap or the bit toggles twice
*   (it did with d = s at ff: see docs/design-notes.md).
.subckt yl_gcnt_tff ck ckb rst rstb q s vdd vss
XM1 d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master pass gate (d = not q: toggle), open while ck = 0
XM2 d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ;   minimum: one gate load behind it
XM3 mb m ma vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; mb = NAND (m, rstb): n 2x for the stack
XM4 ma rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; partner of the device above: same W
XM5 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; pull-up, equal edges with the n stack
XM6 mb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; reset: mb = 1
XM7 fa mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master keeper, on while ck = 1: minimum (weak)
XM8 m ckb fa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM9 m ck fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM10 fb mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM11 mb ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slave pass gate, open while ck = 1
XM12 mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM13 q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; q = NOR (s, rst): drives the output latch and the
XM14 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ;   next bit's clock (about 6 fF)
XM15 qa rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; series pull-up, 4x: the rising q clocks the next bit
XM16 q s qa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; partner of the device above: same W
XM17 ga q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slave keeper, on while ck = 0: minimum (weak)
XM18 s ck ga vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM19 s ckb gb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM20 gb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM21 d q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; d = not q: minimum, it only slows the toggle loop
XM22 d q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
C5 d vss 2f                                                     ; wire load, estimated: 5 um
C1 m vss 2f                                                     ; wire load, estimated: 6 um
C2 mb vss 2f                                                    ; wire load, estimated: 6 um
C3 s vss 3f                                                     ; wire load, estimated: 12 um, to the next bit
C4 q vss 3f                                                     ; wire load, estimated: 12 um, to the next bit and latch
.ends yl_gcnt_tff

* Output latch, rising edge of ck: q = d; rst forces q = 0.
.subckt yl_gcnt_lat d q ck ckb rst vdd vss
XM1 d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master pass gate, open while ck = 0: minimum
XM2 d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM3 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master inverter: minimum
XM4 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM5 fa mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master keeper, on while ck = 1
XM6 m ckb fa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM7 m ck fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM8 fb mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM9 mb ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slave pass gate, open while ck = 1
XM10 mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM11 q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; q = NOR (s, rst): drives buf_1 (2.5 fF) + 6 fF wire
XM12 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM13 qa rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; series pull-up, 2x for the stack
XM14 q s qa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; partner of the device above: same W
XM15 ga q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slave keeper, on while ck = 0
XM16 s ck ga vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM17 s ckb gb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM18 gb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
C1 m vss 2f                                                     ; wire load, estimated: 6 um
C2 mb vss 2f                                                    ; wire load, estimated: 6 um
C3 s vss 2f                                                     ; wire load, estimated: 6 um
.ends yl_gcnt_lat

.subckt yl_gcnt vddd vss tap tapb st rst c0 c1 c2 c3 c4 c5 h
XM1 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; rst is static: minimum
XM2 rstb rst vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; p side: 2x the nfet for equal edges
C1 rstb vss 4f                                                  ; wire load, estimated: 20 um
C2 rst vss 4f                                                   ; wire load, estimated: 20 um along 14 flip-flops
* regenerating stages: ck0 = tap after the Schmitt trigger and an inverter, ckb0 its complement
XS1 tap ckb0 vddd vss yl_gcnt_st
XM3 ck0 ckb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; drives bit 0's 4 clock gates + 3 fF: 2.5 GHz at ff
XM4 ck0 ckb0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; 2x for equal edges
XS2 tapb ckbh vddd vss yl_gcnt_st
XM5 ckh ckbh vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; the same for h
XM6 ckh ckbh vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; p side: 2x the nfet for equal edges
C3 ckb0 vss 3f                                                  ; wire load, estimated: 12 um
C4 ck0 vss 3f                                                   ; wire load, estimated: 12 um
C5 ckbh vss 3f                                                  ; wire load, estimated: 12 um
C6 ckh vss 3f                                                   ; wire load, estimated: 12 um
* ripple count: bit k toggles when bit k-1 falls (its s rises)
XB0 ck0 ckb0 rst rstb q0 s0 vddd vss yl_gcnt_tff
XB1 s0 q0 rst rstb q1 s1 vddd vss yl_gcnt_tff
XB2 s1 q1 rst rstb q2 s2 vddd vss yl_gcnt_tff
XB3 s2 q2 rst rstb q3 s3 vddd vss yl_gcnt_tff
XB4 s3 q3 rst rstb q4 s4 vddd vss yl_gcnt_tff
XB5 s4 q4 rst rstb q5 s5 vddd vss yl_gcnt_tff
XBH ckh ckbh rst rstb qh sh vddd vss yl_gcnt_tff
* st buffers: ck and ckb for the 7 output latches
XM7 stb st vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; fan-out 4 from the st line
XM8 stb st vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; p side: 2x the nfet for equal edges
XM9 sti stb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives 14 gates + 15 fF: edge about 60 ps
XM10 sti stb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; p side: 2x the nfet for equal edges
C7 st vss 3f                                                    ; wire load, estimated: 10 um inside the cell
C8 stb vss 15f                                                  ; wire load, estimated: 70 um along the latches
C9 sti vss 15f                                                  ; wire load, estimated: 70 um along the latches
XL0 q0 c0 sti stb rst vddd vss yl_gcnt_lat
XL1 q1 c1 sti stb rst vddd vss yl_gcnt_lat
XL2 q2 c2 sti stb rst vddd vss yl_gcnt_lat
XL3 q3 c3 sti stb rst vddd vss yl_gcnt_lat
XL4 q4 c4 sti stb rst vddd vss yl_gcnt_lat
XL5 q5 c5 sti stb rst vddd vss yl_gcnt_lat
XLH qh h sti stb rst vddd vss yl_gcnt_lat
C10 c0 vss 6f                                                   ; wire load, estimated: 30 um to the logic's input cell
C11 c1 vss 6f                                                   ; wire load, estimated: 30 um
C12 c2 vss 6f                                                   ; wire load, estimated: 30 um
C13 c3 vss 6f                                                   ; wire load, estimated: 30 um
C14 c4 vss 6f                                                   ; wire load, estimated: 30 um
C15 c5 vss 6f                                                   ; wire load, estimated: 30 um
C16 h vss 6f                                                    ; wire load, estimated: 30 um
.ends yl_gcnt
