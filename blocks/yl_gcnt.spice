* yl_gcnt: edge counter of the gated ring's turns: 6-bit ripple count of tap, toggle bit h of tapb, both latched.
* Ports: tap, tapb (from yl_gro: n0 buffered and inverted), st (from yl_pfd: the latches take the count on its
*   pulse), rst (from the logic: 1 clears count and h and opens the latches, so c and h read 0), c0..c5, h (to the
*   logic: each loaded by a sky130_fd_sc_hd__buf_1); vddd vss.
* Meets: review R5 (a held mid-rail tap counts once; the ripple settles in well under 1 ns at ss, before st) and
*   R11 (no count bit above bit 0 holds on a dynamic node; each regenerates its ripple clock) with docs/blocks.md's
*   turn decode; proven by the tdc bench (torn = 0, reset_errors = 0 at ss and ff, and in the mismatch samples).
* MOSFETs: 176 (Schmitt stages 2 x 6, bit 0 11, bits 1 to 5 5 x 19, h 10, latches 7 x 6, latch clock 6).
* Each tap passes a Schmitt trigger (the regenerating stage): a tap held anywhere between its thresholds leaves the
*   flip-flop's clock where it was, so a ring stopped mid-swing of n0 is counted once, when it resumes (yl_gro
*   freezes tap and tapb while the ring is held, so the held level does not creep across a threshold).
* Bit 0 and h are falling-edge TSPC toggle flip-flops (z is the bit), clocked by the Schmitt outputs: bit 0 by that
*   of tap (falls as tap rises), h by that of tapb (falls as tapb rises). Their clocks toggle every ring turn, and
*   their dynamic nodes hold for at most the 20 ns between two pulses. Bits 1 to 5 are static master-slave toggles
*   (yl_gcnt_sbit), bit k clocked by z of bit k-1 through its own two-inverter clock buffer (toggles as that bit
*   goes 1 to 0): bit 5 may hold for 32 turns, about 1 us in lock, which no dynamic node would survive at 125 C.
* Reset: in the reset state (s = 4: n0 = 1, tap = 1, tapb = 0) bit 0's clock sits low: there it is cleared by x = 0
*   alone (x low makes y high, which pulls z low): an nfet on x and a pfet that cuts x's pull-up (no fight). h's
*   clock sits high in reset: there an nfet on z alone clears it. Bits 1 to 5: an nfet on the master's node (see
*   yl_gcnt_sbit); their clocks fall as the bits below clear.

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

* Falling-edge TSPC toggle flip-flop with reset (count bit 0): while ck = 1, x = not z and y = 0; on ck falling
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

* Static count bit (bits 1 to 5): a master-slave toggle flip-flop of two static latches on a buffered clock (19 devices).
*   cb = not a, cd = not cb: the ripple clock regenerated in the bit, full-swing edges whatever drives a.
*   Master, transparent while a = 1: m = d through a pass gate, mb = not m, a weak inverter from mb keeps m.
*   Slave, transparent while a = 0: s = mb through a pass gate, z = not s, a weak inverter from z keeps s.
*   d = not z (= s): as a falls the slave takes mb = not s, so z toggles; as a rises the master takes d.
*   Races: at each clock edge the two pass gates are both partly on for one inverter's delay (cb moves before cd),
*   the rising edge through their pfets only. Through the slave and back to the master's gate the loop takes two
*   inverters (z, d); through the master on to the slave's gate it takes the mb inverter, and the slave's pfet passes
*   a falling mb only down to its threshold: neither loop runs round (scratch unit runs, three bits counting 0 to 8
*   on 80 ps clock edges: right at tt, ss and ff).
*   Every node is driven or kept at all times, so a bit holds for any time (no dynamic node, review R11).
*   Reset: rst = 1 holds m at 0, against m's keeper only: in reset the lower bits are cleared, so a = 0 and the
*   master is opaque; the slave follows mb = 1, so s = 1 and z = 0. Nothing races the clear: it is static.
.subckt yl_gcnt_sbit a rst z vdd vss
XM1 cb a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; clock buffer: drives 2 pass-gate gates and
XM2 cb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ;   the second inverter (about 5 fF): minimum
XM3 cd cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; second clock phase: the same load
XM4 cd cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; 2x for equal edges
XM5 d cd m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; master pass gate (a = 1): minimum nfet,
XM6 d cb m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ;   2x pfet: either way 3x or more m's keeper
XM7 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; mb = not m: drives the slave gate and m's
XM8 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ;   keeper (about 4 fF): minimum, 2x pfet
XM9 m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; m's keeper: L = 1, a seventh of a minimum
XM10 m mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ;   device, so the pass gate and the reset win
XM11 mb cb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; slave pass gate (a = 0): as the master's
XM12 mb cd s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; partner: 2x
XM13 z s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; z: drives the next bit's clock buffer, the latch,
XM14 z s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94     ;   d and s's keeper (about 9 fF): 2x minimum
XM15 s z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; s's keeper: L = 1, as m's
XM16 s z vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; partner: same size
XM17 d z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; d = not z: the master's input, minimum
XM18 d z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; 2x for equal edges
XM19 m rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; reset: m = 0, against the keeper only: minimum
C1 cb vss 2f                                                    ; wire load, estimated: 5 um
C2 cd vss 2f                                                    ; wire load, estimated: 5 um
C3 m vss 2f                                                     ; wire load, estimated: 4 um
C4 mb vss 2f                                                    ; wire load, estimated: 4 um
C5 s vss 2f                                                     ; wire load, estimated: 4 um
C6 d vss 2f                                                     ; wire load, estimated: 4 um
C7 z vss 3f                                                     ; wire load, estimated: 12 um to the next bit and the latch
.ends yl_gcnt_sbit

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
XB1 z0 rst z1 vddd vss yl_gcnt_sbit                 ; bits 1 to 5: static, each on its own clock buffer (R11)
XB2 z1 rst z2 vddd vss yl_gcnt_sbit
XB3 z2 rst z3 vddd vss yl_gcnt_sbit
XB4 z3 rst z4 vddd vss yl_gcnt_sbit
XB5 z4 rst z5 vddd vss yl_gcnt_sbit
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
