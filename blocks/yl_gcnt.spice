* ------------------------------------------------------------------------------------------------------------------
* yl_gcnt.spice   turn counter of the gated ring, latched
* ------------------------------------------------------------------------------------------------------------------

* ---- Schmitt inverter: thresholds about 0.6 and 1.2 V at tt ------------------------------------------------------
.subckt yl_gcnt_st in out vdd vss
XM1 pa in vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78      ; pull-up stack, 2.5x the nfets: into one inverter
XM2 out in pa vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78      ;   and 2 fF each phase of a 540 ps turn within 26 ps
XM3 out in na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ;   of the input's at ss and ff, where 2x lost 49 ps
XM4 na in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ;   at ss, -40 C; 5.9 um of gate on yl_gro's tap
XM5 na out vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback: raises the rising threshold (hysteresis)
XM6 pa out vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback: lowers the falling threshold
C1 pa vss 2f                                                                                 ; stack joint, about 3 um
C2 na vss 2f                                                                                 ; stack joint, about 3 um

.ends yl_gcnt_st

* ---- count bit: static master-slave toggle on the falling edge of cd, cleared in both loops ---------------------
* Master, open while cd = 1: m = z through a pass gate, mb = nor (m, rst), and m = not mb through a clocked inverter
* while cd = 0. Slave, open while cd = 0: y = mb through a pass gate, zb = nand (y, rstb), and y = not zb through a
* clocked inverter while cd = 1; z = not zb. As cd falls the slave takes mb = not z, so z toggles.
* rst = 1 forces mb = 0 and zb = 1 in the loops' own gates, so z = 0 at once at either clock level and nothing
* fights; rst falling leaves z at 0, and the first falling cd after it sets z = 1.
* cb = not cd changes one inverter before cd; meanwhile both pass gates conduct a little, where a change must pass
* the nand, the z inverter, the nor and both pass gates to run through both latches.
.subckt yl_gcnt_tff cd cb rst rstb z zb vdd vss
* master
XM1 m cd z vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1        ; pass gate, open on cd = 1: 3x minimum into m's
XM2 m cb z vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1        ;   6 fF, and its pfet, open on cb = 0
XM3 pn rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; nor (m, rst): mb drives y through the slave's
XM4 mb m pn vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94      ;   pass gate (about 8 fF); 2-stack pfets 2x the
XM5 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ;   nfet, kept small: m's load sets the capture
XM6 mb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; rst: static, minimum
XM7 pf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; clocked inverter, holds m while cd = 0: minimum
XM8 m cd pf vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      ;   2-stack, clock devices at m
XM9 m cb nf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; minimum
XM10 nf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
* slave
XM11 y cb mb vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       ; pass gate, open on cb = 1: as the master's
XM12 y cd mb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       ;   and its pfet, open on cd = 0
XM13 zb y nz vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       ; nand (y, rstb): zb into the z inverter, y's
XM14 nz rstb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1    ;   clocked inverter and the next bit's cb (about
XM15 zb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       ;   10 fF): 3x minimum, the static rstb at the rail
XM16 zb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; rstb: static, minimum
XM17 pg zb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; clocked inverter, holds y while cd = 1: minimum
XM18 y cb pg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ;   2-stack, clock devices at y
XM19 y cd ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum
XM20 ng zb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
XM21 z zb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      ; z: the latch, the master's pass gate and the
XM22 z zb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62    ;   next bit's cd (about 10 fF): 3x, pfet 2x
C1 m vss 2f   ; wire, about 5 um
C2 pn vss 2f  ; stack joint, about 2 um
C3 mb vss 2f  ; wire, about 6 um
C4 pf vss 2f  ; stack joint, about 2 um
C5 nf vss 2f  ; stack joint, about 2 um
C6 y vss 2f   ; wire, about 5 um
C7 nz vss 2f  ; stack joint, about 2 um
C8 pg vss 2f  ; stack joint, about 2 um
C9 ng vss 2f  ; stack joint, about 2 um
C10 z vss 3f  ; wire, about 12 um to the next bit and the latch
C11 zb vss 3f ; wire, about 12 um to the next bit

.ends yl_gcnt_tff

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
C1 rst vss 6f  ; wire, about 30 um along the 7 flip-flops and the latch clock
C2 tap vss 2f  ; wire, about 5 um inside the cell
C3 tapb vss 2f ; wire, about 5 um inside the cell

* ---- regenerating stages: k0 falls as tap rises, kh as tapb rises; each then buffered to cb and cd --------------
XS1 tap k0 vddd vss yl_gcnt_st
XS2 tapb kh vddd vss yl_gcnt_st
XM1 k0b k0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; cb of bit 0, the Schmitt stage's only load:
XM2 k0b k0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ;   4 gates and k0d (about 8 fF)
XM3 k0d k0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; cd of bit 0: 4 gates (about 6 fF)
XM4 k0d k0b vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x for equal edges
XM5 khb kh vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; cb of h: as bit 0's
XM6 khb kh vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x for equal edges
XM7 khd khb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; cd of h: as bit 0's
XM8 khd khb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x for equal edges
C4 k0 vss 2f  ; wire, about 5 um
C5 kh vss 2f  ; wire, about 5 um
C6 k0b vss 2f ; wire, about 6 um
C7 khb vss 2f ; wire, about 6 um
C8 k0d vss 2f ; wire, about 6 um
C9 khd vss 2f ; wire, about 6 um

* ---- reset: rstb = not rst for the 7 slaves' nands ---------------------------------------------------------------
XM9 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; rst is static: about 200 ps into 7 x 1.7 um of
XM10 rstb rst vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ;   gate and the wire (about 20 fF)
C10 rstb vss 5f ; wire, about 25 um along the 7 flip-flops

* ---- ripple count: bit k toggles as bit k-1 falls, clocked by its z and zb ---------------------------------------
XB0 k0d k0b rst rstb z0 zb0 vddd vss yl_gcnt_tff ; bit 0: tap's Schmitt stage, buffered
XB1 z0 zb0 rst rstb z1 zb1 vddd vss yl_gcnt_tff
XB2 z1 zb1 rst rstb z2 zb2 vddd vss yl_gcnt_tff
XB3 z2 zb2 rst rstb z3 zb3 vddd vss yl_gcnt_tff
XB4 z3 zb3 rst rstb z4 zb4 vddd vss yl_gcnt_tff
XB5 z4 zb4 rst rstb z5 zb5 vddd vss yl_gcnt_tff
XBH khd khb rst rstb zh zbh vddd vss yl_gcnt_tff ; h: tapb's Schmitt stage, buffered

* ---- latch clock: lk = st or rst, lkb its complement -------------------------------------------------------------
XM11 lkb st vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; nor (st, rst) into 7 pfet clocks (6 um) and the inverter: edges of about 80 ps, plenty in the 1.6 ns pulse
XM12 lkb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; rst is static: minimum
XM13 lp rst vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; series pull-up, 2x the nfet: as XM11
XM14 lkb st lp vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    ; partner: same W
XM15 lk lkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; drives 7 nfet clocks (3 um) + 15 fF
XM16 lk lkb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; 2x for equal edges
C11 st vss 3f   ; wire, about 10 um inside the cell
C12 lkb vss 15f ; wire, about 70 um along the latches
C13 lk vss 15f  ; wire, about 70 um along the latches
C14 lp vss 2f   ; stack joint, about 2 um

* ---- output latches ----------------------------------------------------------------------------------------------
XL0 z0 c0 lk lkb vddd vss yl_gcnt_lat
XL1 z1 c1 lk lkb vddd vss yl_gcnt_lat
XL2 z2 c2 lk lkb vddd vss yl_gcnt_lat
XL3 z3 c3 lk lkb vddd vss yl_gcnt_lat
XL4 z4 c4 lk lkb vddd vss yl_gcnt_lat
XL5 z5 c5 lk lkb vddd vss yl_gcnt_lat
XLH zh h lk lkb vddd vss yl_gcnt_lat
C15 c0 vss 6f ; wire, about 30 um to the logic's input cell
C16 c1 vss 6f ; wire, about 30 um
C17 c2 vss 6f ; wire, about 30 um
C18 c3 vss 6f ; wire, about 30 um
C19 c4 vss 6f ; wire, about 30 um
C20 c5 vss 6f ; wire, about 30 um
C21 h vss 6f  ; wire, about 30 um

.ends yl_gcnt
