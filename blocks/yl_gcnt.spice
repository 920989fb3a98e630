* ------------------------------------------------------------------------------------------------------------------
* yl_gcnt.spice   turn counter of the gated ring, latched
* ------------------------------------------------------------------------------------------------------------------

* ---- Schmitt inverter: thresholds about 0.6 and 1.2 V at tt ------------------------------------------------------
.subckt yl_gcnt_st in out vdd vss
XM1 pa in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; pull-up stack, 2x the nfets: equal edges at ff's 2 GHz turn rate
XM2 out in pa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; partner: same W
XM3 out in na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; pull-down stack: a flip-flop's 4 clock gates (3 um) + 3 fF
XM4 na in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; partner: same W
XM5 na out vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback: raises the rising threshold (hysteresis)
XM6 pa out vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback: lowers the falling threshold
C1 pa vss 2f                                                                                 ; stack joint, about 3 um
C2 na vss 2f                                                                                 ; stack joint, about 3 um

.ends yl_gcnt_st

* ---- count bit 0: falling-edge TSPC toggle with reset ------------------------------------------------------------
* Keep each dynamic node's clocked device next to it, so that a stack joint (2 fF) cannot share charge with the node
* while it holds.
* Slow x's pull-down and y's clear with long channels (lx, ly): on a slow clock edge (a ripple clock, about 80 ps)
* x and y then move only after the clock has crossed the other stage's threshold, and each still completes within
* the clock's high time (245 ps at ff for bit 0).
.subckt yl_gcnt_bit ck rst z vdd vss lx=0.5 ly=1
XM1 pc rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; reset cut of x's pull-up: 2-stack, 1 um
XM2 x z pc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; stage 1 pull-up (x may only rise while ck = 0)
XM3 x ck na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; stage 1 pull-down, clocked, next to x: minimum
XM4 na z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={lx} ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long channel: x falls about 100 ps after ck rises
XM5 x rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset: x = 0, static, minimum
XM6 pb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stage 2 evaluate on ck falling: 2-stack of 0.84 um, about 40 ps into 4 fF
XM7 y x pb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; partner: same W
XM8 y ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={ly} ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; clear while ck = 1, long channel: y falls slowly, after stage 3's clocked pfet is off
XM9 pd y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; stage 3: z is the next bit's clock (about 12 fF), 2-stack of 2 um: edges of about 80 ps
XM10 z ck pd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; partner: same W
XM11 z y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; pull-down, half the stacked pfets
C1 pc vss 2f                                                                                ; stack joint, about 2 um
C2 x vss 2f                                                                                 ; wire, about 4 um
C3 na vss 2f                                                                                ; stack joint, about 2 um
C4 pb vss 2f                                                                                ; stack joint, about 2 um
C5 y vss 2f                                                                                 ; wire, about 4 um
C6 pd vss 2f                                                                                ; stack joint, about 2 um
C7 z vss 3f                                                                                 ; wire, about 12 um to the next bit and the latch

.ends yl_gcnt_bit

* ---- count bits 1 to 5: static master-slave toggle on a buffered clock -------------------------------------------
* Every node is driven or kept at all times, so a bit holds for any time (no dynamic node, R11).
.subckt yl_gcnt_sbit a rst z vdd vss
XM1 cb a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; clock buffer into 2 pass-gate gates and the second inverter (about 5 fF): minimum
XM2 cb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; 2x for equal edges
XM3 cd cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; second clock phase: the same load
XM4 cd cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2x for equal edges
XM5 d cd m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; master pass gate (a = 1): minimum nfet, 3x or more m's keeper
XM6 d cb m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; 2x pfet, 3x or more m's keeper
XM7 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; mb = not m into the slave gate and m's keeper (about 4 fF): minimum
XM8 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; 2x pfet
XM9 m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; m's keeper: L = 1, a seventh of a minimum device, so the pass gate and the reset win
XM10 m mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; partner: same size
XM11 mb cb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; slave pass gate (a = 0): as the master's
XM12 mb cd s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; partner: 2x
XM13 z s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; z into the next bit's clock buffer, the latch, d and s's keeper (about 9 fF): 2x minimum
XM14 z s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; 2x for equal edges
XM15 s z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; s's keeper: L = 1, as m's
XM16 s z vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; partner: same size
XM17 d z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; d = not z: the master's input, minimum
XM18 d z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; 2x for equal edges
XM19 m rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset: m = 0, against the keeper only: minimum
C1 cb vss 2f                                                                                 ; wire, about 5 um
C2 cd vss 2f                                                                                 ; wire, about 5 um
C3 m vss 2f                                                                                  ; wire, about 4 um
C4 mb vss 2f                                                                                 ; wire, about 4 um
C5 s vss 2f                                                                                  ; wire, about 4 um
C6 d vss 2f                                                                                  ; wire, about 4 um
C7 z vss 3f                                                                                  ; wire, about 12 um to the next bit and the latch

.ends yl_gcnt_sbit

* ---- bit h: as count bit 0, cleared by an nfet on z (its clock sits high in reset) -------------------------------
.subckt yl_gcnt_hbit ck rst z vdd vss
XM2 x z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; stage 1 pull-up (x may only rise while ck = 0)
XM3 x ck na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; stage 1 pull-down, clocked, next to x: minimum
XM4 na z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; L = 0.3: x falls after ck's edge (see yl_gcnt_bit)
XM6 pb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stage 2, as the count bits
XM7 y x pb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; partner: same W
XM8 y ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; clear, L = 0.5 (see yl_gcnt_bit)
XM9 pd y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; stage 3: z into its latch and its own stage 1 only (about 7 fF), 2-stack: 2x
XM10 z ck pd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; partner: same W
XM11 z y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; pull-down: minimum
XM12 z rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset: z = 0 (ck = 1: nothing drives z), minimum
C2 x vss 2f                                                                                  ; wire, about 4 um
C3 na vss 2f                                                                                 ; stack joint, about 2 um
C4 pb vss 2f                                                                                 ; stack joint, about 2 um
C5 y vss 2f                                                                                  ; wire, about 4 um
C6 pd vss 2f                                                                                 ; stack joint, about 2 um
C7 z vss 2f                                                                                  ; wire, about 8 um to the latch

.ends yl_gcnt_hbit

* ---- output latch: q = d while ck = 1, held while ck = 0 ---------------------------------------------------------
.subckt yl_gcnt_lat d q ck ckb vdd vss
XM1 pa d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clocked inverter: 2-stack pfets 2x the nfets
XM2 m ckb pa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clock device at m
XM3 m ck na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; clock device at m: minimum
XM4 na d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data device: minimum
XM5 q m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; output: buf_1 (2.5 fF) + 6 fF wire, about 60 ps
XM6 q m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2x for equal edges
C1 pa vss 2f                                                                               ; stack joint, about 2 um
C2 na vss 2f                                                                               ; stack joint, about 2 um
C3 m vss 2f                                                                                ; wire, about 5 um

.ends yl_gcnt_lat

* ---- top ---------------------------------------------------------------------------------------------------------
.subckt yl_gcnt vddd vss tap tapb st rst c0 c1 c2 c3 c4 c5 h
C1 rst vss 4f  ; wire, about 20 um along 7 flip-flops
C2 tap vss 2f  ; wire, about 5 um inside the cell
C3 tapb vss 2f ; wire, about 5 um inside the cell

* ---- regenerating stages: k0 falls as tap rises, kh as tapb rises ------------------------------------------------
XS1 tap k0 vddd vss yl_gcnt_st
XS2 tapb kh vddd vss yl_gcnt_st
C4 k0 vss 3f ; wire, about 12 um
C5 kh vss 3f ; wire, about 12 um

* ---- ripple count: bit k toggles as bit k-1 falls ----------------------------------------------------------------
XB0 k0 rst z0 vddd vss yl_gcnt_bit lx=0.3 ly=0.5 ; bit 0: fast Schmitt clock, half-turn high time
XB1 z0 rst z1 vddd vss yl_gcnt_sbit              ; bits 1 to 5: static, each on its own clock buffer (R11)
XB2 z1 rst z2 vddd vss yl_gcnt_sbit
XB3 z2 rst z3 vddd vss yl_gcnt_sbit
XB4 z3 rst z4 vddd vss yl_gcnt_sbit
XB5 z4 rst z5 vddd vss yl_gcnt_sbit
XBH kh rst zh vddd vss yl_gcnt_hbit

* ---- latch clock: lk = st or rst, lkb its complement -------------------------------------------------------------
XM1 lkb st vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; nor (st, rst) into 7 pfet clocks (6 um) and the inverter: edges of about 80 ps, plenty in the 1.6 ns pulse
XM2 lkb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; rst is static: minimum
XM3 lp rst vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pull-up, 2x the nfet: as XM1
XM4 lkb st lp vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; partner: same W
XM5 lk lkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; drives 7 nfet clocks (3 um) + 15 fF
XM6 lk lkb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x for equal edges
C6 st vss 3f                                                                                   ; wire, about 10 um inside the cell
C7 lkb vss 15f                                                                                 ; wire, about 70 um along the latches
C8 lk vss 15f                                                                                  ; wire, about 70 um along the latches
C9 lp vss 2f                                                                                   ; stack joint, about 2 um

* ---- output latches ----------------------------------------------------------------------------------------------
XL0 z0 c0 lk lkb vddd vss yl_gcnt_lat
XL1 z1 c1 lk lkb vddd vss yl_gcnt_lat
XL2 z2 c2 lk lkb vddd vss yl_gcnt_lat
XL3 z3 c3 lk lkb vddd vss yl_gcnt_lat
XL4 z4 c4 lk lkb vddd vss yl_gcnt_lat
XL5 z5 c5 lk lkb vddd vss yl_gcnt_lat
XLH zh h lk lkb vddd vss yl_gcnt_lat
C10 c0 vss 6f ; wire, about 30 um to the logic's input cell
C11 c1 vss 6f ; wire, about 30 um
C12 c2 vss 6f ; wire, about 30 um
C13 c3 vss 6f ; wire, about 30 um
C14 c4 vss 6f ; wire, about 30 um
C15 c5 vss 6f ; wire, about 30 um
C16 h vss 6f  ; wire, about 30 um

.ends yl_gcnt
