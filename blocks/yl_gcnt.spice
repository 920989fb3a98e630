* yl_gcnt: edge counter of the gated ring's turns: 6-bit ripple count of tap, toggle bit h of tapb, both latched.
* Ports: tap, tapb (from yl_gro: n0 buffered and inverted), st (from yl_pfd: the latches take the count on its
*   pulse), rst (from the logic: 1 clears count and h and opens the latches, so c and h read 0), c0..c5, h (to the
*   logic: each loaded by a sky130_fd_sc_hd__buf_1); vddd vss.
* Meets: review R5 (a held mid-rail tap counts once; the ripple settles in well under 1 ns at ss, before st) with
*   docs/blocks.md's turn decode; proven by the tdc bench (torn = 0, reset_errors = 0).
* MOSFETs: 136 (Schmitt stages 2 x 6, count bits 6 x 11, h 10, latches 7 x 6, latch clock 6).
* Each tap passes a Schmitt trigger (the regenerating stage): a tap held anywhere between its thresholds leaves the
*   flip-flop's clock where it was, so a ring stopped mid-swing of n0 is counted once, when it resumes.
* The bits are falling-edge TSPC toggle flip-flops (9 devices; z is the bit): bit 0 is clocked by the Schmitt output
*   of tap (falls as tap rises), bit k by z of bit k-1 (falls as that bit goes 1 to 0), h by the Schmitt output of
*   tapb (falls as tapb rises). Their dynamic nodes hold for less than a ring turn while the ring runs and stay put
*   when it stops (a held node only moves at the next pulse, within 20 ns).
* Reset: in the reset state (s = 4: n0 = 1, tap = 1, tapb = 0) the count bits' clocks sit low: there a bit is cleared
*   by x = 0 alone (x low makes y high, which pulls z low), so each count bit has 2 reset devices: an nfet on x and
*   a pfet that cuts x's pull-up (no fight). h's clock sits high in reset: there an nfet on z alone clears it.

* Schmitt inverter: out = not in, thresholds about 0.6 and 1.2 V at tt (hysteresis from the feedback devices).
.subckt yl_gcnt_st in out vdd vss
XM1 pa in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; pull-up stack: 2x the nfets for equal edges
XM2 out in pa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ;   at the 2 GHz turn rate of ff
XM3 out in na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; pull-down stack: drives a flip-flop's 4 clock
XM4 na in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ;   gates (3 um) + 3 fF
XM5 na out vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; feedback: raises the rising threshold (hysteresis)
XM6 pa out vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; feedback: lowers the falling threshold
C1 pa vss 2f                                                    ; wire load, estimated: stack joint, 3 um
C2 na vss 2f                                                    ; wire load, estimated: stack joint, 3 um
.ends yl_gcnt_st

* Falling-edge TSPC toggle flip-flop with reset (count bit): while ck = 1, x = not z and y = 0; on ck falling
*   y = not x and z = not y, so z toggles; z holds while ck = 1. rst = 1: x = 0 (pull-up cut), then y = 1, z = 0.
*   Each dynamic node has its clocked device next to it, so a stack joint (2 fF) cannot share charge with it while
*   it holds. Races on a slow clock edge (a ripple clock is the previous bit's z, about 80 ps): x's pull-down and
*   y's clear are slowed by long channels (lx, ly), so x and y move only after the clock has crossed the other
*   stage's threshold; each still completes within the clock's high time (half a ring turn for bit 0: 245 ps at ff,
*   a whole turn or more for the others).
.subckt yl_gcnt_bit ck rst z vdd vss lx=0.5 ly=1
XM1 pc rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; reset cut of x's pull-up: 2-stack, 1 um
XM2 x z pc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; stage 1 pull-up (x may only rise while ck = 0)
XM3 x ck na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; stage 1 pull-down, clocked, next to x: minimum
XM4 na z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={lx} ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long channel: x falls about 100 ps after ck rises
XM5 x rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; reset: x = 0, static, minimum
XM6 pb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stage 2 evaluate on ck falling: 2-stack,
XM7 y x pb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ;   0.84 um: about 40 ps into 4 fF
XM8 y ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={ly} ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; clear while ck = 1, long channel: y falls slowly,
*                                                                 after stage 3's clocked pfet is off
XM9 pd y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; stage 3: z is the next bit's clock (about 12 fF):
XM10 z ck pd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          ;   2-stack of 2 um, edges of about 80 ps
XM11 z y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; pull-down, half the stacked pfets
C1 pc vss 2f                                                    ; wire load, estimated: stack joint, 2 um
C2 x vss 2f                                                     ; wire load, estimated: 4 um
C3 na vss 2f                                                    ; wire load, estimated: stack joint, 2 um
C4 pb vss 2f                                                    ; wire load, estimated: stack joint, 2 um
C5 y vss 2f                                                     ; wire load, estimated: 4 um
C6 pd vss 2f                                                    ; wire load, estimated: stack joint, 2 um
C7 z vss 3f                                                     ; wire load, estimated: 12 um to the next bit and the latch
.ends yl_gcnt_bit

* The toggle flip-flop of h: as yl_gcnt_bit (clock from a Schmitt stage: fast edges, shorter channels), but its
*   clock sits high in reset, so a reset nfet on z clears it.
.subckt yl_gcnt_hbit ck rst z vdd vss
XM2 x z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; stage 1 pull-up (x may only rise while ck = 0)
XM3 x ck na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; stage 1 pull-down, clocked, next to x: minimum
XM4 na z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; L = 0.3: x falls after ck's edge (see yl_gcnt_bit)
XM6 pb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stage 2, as the count bits
XM7 y x pb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; partner: same W
XM8 y ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; clear, L = 0.5 (see yl_gcnt_bit)
XM9 pd y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; stage 3: z drives its latch and its own
XM10 z ck pd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ;   stage 1 only (about 7 fF): 2-stack, 2x
XM11 z y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; pull-down: minimum
XM12 z rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset: z = 0 (ck = 1: nothing drives z), minimum
C2 x vss 2f                                                     ; wire load, estimated: 4 um
C3 na vss 2f                                                    ; wire load, estimated: stack joint, 2 um
C4 pb vss 2f                                                    ; wire load, estimated: stack joint, 2 um
C5 y vss 2f                                                     ; wire load, estimated: 4 um
C6 pd vss 2f                                                    ; wire load, estimated: stack joint, 2 um
C7 z vss 2f                                                     ; wire load, estimated: 8 um to the latch
.ends yl_gcnt_hbit

* Output latch: m = not d while ck = 1 (ckb = 0), held while ck = 0; q = not m = d. 6 devices.
.subckt yl_gcnt_lat d q ck ckb vdd vss
XM1 pa d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; clocked inverter: 2-stack pfets 2x the nfets
XM2 m ckb pa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; clock device at m
XM3 m ck na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; clock device at m: minimum
XM4 na d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; data device: minimum
XM5 q m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; output: buf_1 (2.5 fF) + 6 fF wire, about 60 ps
XM6 q m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; 2x for equal edges
C1 pa vss 2f                                                    ; wire load, estimated: stack joint, 2 um
C2 na vss 2f                                                    ; wire load, estimated: stack joint, 2 um
C3 m vss 2f                                                     ; wire load, estimated: 5 um
.ends yl_gcnt_lat

.subckt yl_gcnt vddd vss tap tapb st rst c0 c1 c2 c3 c4 c5 h
C1 rst vss 4f                                                   ; wire load, estimated: 20 um along 7 flip-flops
C2 tap vss 2f                                                   ; wire load, estimated: 5 um inside the cell
C3 tapb vss 2f                                                  ; wire load, estimated: 5 um inside the cell
* regenerating stages: k0 falls as tap rises, kh falls as tapb rises
XS1 tap k0 vddd vss yl_gcnt_st
XS2 tapb kh vddd vss yl_gcnt_st
C4 k0 vss 3f                                                    ; wire load, estimated: 12 um
C5 kh vss 3f                                                    ; wire load, estimated: 12 um
* ripple count: bit k toggles as bit k-1 falls
XB0 k0 rst z0 vddd vss yl_gcnt_bit lx=0.3 ly=0.5    ; bit 0: fast Schmitt clock, half-turn high time
XB1 z0 rst z1 vddd vss yl_gcnt_bit
XB2 z1 rst z2 vddd vss yl_gcnt_bit
XB3 z2 rst z3 vddd vss yl_gcnt_bit
XB4 z3 rst z4 vddd vss yl_gcnt_bit
XB5 z4 rst z5 vddd vss yl_gcnt_bit
XBH kh rst zh vddd vss yl_gcnt_hbit
* latch clock: lk = st or rst, lkb its complement, for the 7 latches
XM1 lkb st vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; nor (st, rst): drives 7 pfet clocks (6 um)
XM2 lkb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; rst is static: minimum
XM3 lp rst vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ;   and the inverter: edges of about 80 ps,
XM4 lkb st lp vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ;   plenty within the 1.6 ns pulse
XM5 lk lkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; drives 7 nfet clocks (3 um) + 15 fF
XM6 lk lkb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x for equal edges
C6 st vss 3f                                                    ; wire load, estimated: 10 um inside the cell
C7 lkb vss 15f                                                  ; wire load, estimated: 70 um along the latches
C8 lk vss 15f                                                   ; wire load, estimated: 70 um along the latches
C9 lp vss 2f                                                    ; wire load, estimated: stack joint, 2 um
XL0 z0 c0 lk lkb vddd vss yl_gcnt_lat
XL1 z1 c1 lk lkb vddd vss yl_gcnt_lat
XL2 z2 c2 lk lkb vddd vss yl_gcnt_lat
XL3 z3 c3 lk lkb vddd vss yl_gcnt_lat
XL4 z4 c4 lk lkb vddd vss yl_gcnt_lat
XL5 z5 c5 lk lkb vddd vss yl_gcnt_lat
XLH zh h lk lkb vddd vss yl_gcnt_lat
C10 c0 vss 6f                                                   ; wire load, estimated: 30 um to the logic's input cell
C11 c1 vss 6f                                                   ; wire load, estimated: 30 um
C12 c2 vss 6f                                                   ; wire load, estimated: 30 um
C13 c3 vss 6f                                                   ; wire load, estimated: 30 um
C14 c4 vss 6f                                                   ; wire load, estimated: 30 um
C15 c5 vss 6f                                                   ; wire load, estimated: 30 um
C16 h vss 6f                                                    ; wire load, estimated: 30 um
.ends yl_gcnt
