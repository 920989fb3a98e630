* ------------------------------------------------------------------------------------------------------------------
* yl_pfd.spice   TDC phase detector: en, strobe and sign
* ------------------------------------------------------------------------------------------------------------------
* The dynamic nodes (X, Y, the sign stages) hold for at most one reference period (20 ns): leakage at 125 C moves a
* 5 fF node by a few mV in that time.
* Delays beside the devices: benches/tables/delay.sp, inverter rows, tt.

* ---- flip-flop: rising-edge TSPC, D = 1, with reset --------------------------------------------------------------
.subckt yl_pfd_ff ck rp q y vdd vss
XM1 a rp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; precharge cut while rp = 1: no fight with XM3
XM2 x ck a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; X precharge within the 10 ns low half: 2-stack, 1 um
XM3 x rp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; reset: X falls in about 20 ps (5 fF, delay table)
XM4 y x vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; reset: Y rises (q falls) in about 30 ps into 8 fF
XM5 y ck b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; clock at the output: Y falls at once on ck rising
XM6 b x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 2-stack pull-down, 1.5 um: about 25 ps into 8 fF
XM7 q y vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; q into the en nor, the reset nand and the sign flip-flop (about 15 fF)
XM8 q y vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     ; 3 um, 2x the nfet: up near the rail when dn rises 60 ps later (ss)
C1 a vss 2f                                                                            ; stack joint, about 2 um
C2 x vss 2f                                                                            ; wire, about 5 um
C3 y vss 3f                                                                            ; wire, about 12 um to q's inverter
C4 b vss 2f                                                                            ; stack joint, about 2 um
C5 q vss 3f                                                                            ; wire, about 12 um

.ends yl_pfd_ff

* ---- top: two flip-flops on ref and div --------------------------------------------------------------------------
.subckt yl_pfd vddd vss ref div en st sign rst
XFU ref rp up yu vddd vss yl_pfd_ff
XFD div rp dn yd vddd vss yl_pfd_ff
C1 ref vss 3f ; wire, about 12 um inside the cell
C2 div vss 3f ; wire, about 12 um inside the cell
C3 rp vss 4f  ; wire, about 20 um to both flip-flops and the one-shot

* ---- en = UP or DN: nor, then a strong inverter into yl_gro's gating ---------------------------------------------
* Keep the stretch (the reset time: 350 ps at ss, 213 ps at ff, en_stretch_ps) independent of the interval (it moved
* 17 ps from 60 to 180 ps at ss): each stack holds its joint at its rail from up's edge on (ref comes first in lock),
* and enb falls before a dn 60 ps later can speed it up (docs/design-notes.md).
XM1 enb up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; nor, 2 um: enb falls 55 ps after up (ss), before a dn 60 ps later adds its drive (1 um: 107 ps, en 29 ps early at 60 ps)
XM2 enb dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; partner: same W
XM5 xc dn vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; series pull-up, 4 um: dn (the later edge in lock) at the rail
XM7 enb up xc vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; up at the output: cuts xc off enb, so xc stays at vddd whatever the interval
XM34 en enb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; en driver: 9.5 um of gate + 8 fF (about 25 fF)
XM35 en enb vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3/3 um: the fast enb fall would add 35 ps to the stretch; the low threshold takes it back (lock point kept)
C4 en vss 8f                                                                             ; wire, about 40 um to yl_gro
C22 enb vss 2f                                                                           ; wire, about 5 um
C7 xc vss 2f                                                                             ; stack joint, about 2 um

* ---- delayed reset: rp = up and dn, two gates after both q reach the rails, about 60 ps (tt) ---------------------
XM9 rpb dn na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; nand, 2-stack: dn at the output, up at the rail
XM10 na up vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; na at 0 from up's edge on, whatever the interval; 3 um: a rising up counts little
XM11 rpb up pr vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parallel pull-ups: 1 um (rpb rising ends rp)
XM12 rpb dn pr vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; partner: same W

* ---- reset from the logic: rst holds rp high ---------------------------------------------------------------------
* Hold both flip-flops cleared and en low while the dividers restart, so that the first edges after the release are
* read in their true order (docs/design-notes.md).
XM36 pr rst vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; series pull-up: 2x the pair, so rpb rises as before
XM37 rpb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; rst pulls rpb down: static, minimum
C23 pr vss 2f                                                                                  ; stack joint, about 2 um
XM13 rp rpb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58     ; rp into 4 um of flip-flop gates, the one-shot's 3 um nfet and 4 fF: about 30 ps
XM14 rp rpb vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58       ; 2x the nfet: equal edges
C8 rpb vss 2f                                                                                  ; wire, about 5 um
C9 na vss 2f                                                                                   ; stack joint, about 2 um

* ---- sign: TSPC flip-flop clocked by dn, D = up; sign = 1 when ref came first ------------------------------------
* Give the D devices about the gate area that the clock puts on dn, so that the two q switch alike.
XM15 sa up vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; stage 1: sx = not up while dn = 0
XM16 sx dn sa vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; clocked pfet: minimum for a 2-stack
XM17 sx up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; long channel: when up rises just after dn (div first by 50 ps), sx falls only after sy has fallen (hold time)
XM18 sy dn vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; stage 2: precharge, minimum (10 ns to do it)
XM19 sy sx sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; evaluate, 1 um: sy falls in about 25 ps (ss: 40 ps)
XM20 sb dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; partner: same W
XM21 so sy vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; stage 3: minimum, drives one inverter
XM22 so dn sc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; clocked nfet at the output
XM23 sc sy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; partner: same W
XM24 sign so vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static output into buf_1 (2.5 fF) + 6 fF: about 60 ps, minimum
XM25 sign so vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x the nfet: equal edges
C10 sa vss 2f                                                                                    ; stack joint, about 2 um
C11 sx vss 2f                                                                                    ; wire, about 4 um
C12 sy vss 2f                                                                                    ; wire, about 4 um
C13 sb vss 2f                                                                                    ; stack joint, about 2 um
C14 so vss 2f                                                                                    ; wire, about 4 um
C15 sc vss 2f                                                                                    ; stack joint, about 2 um
C16 sign vss 6f                                                                                  ; wire, about 30 um to the logic's input cell

* ---- st one-shot: an RC delay, then an RC window -----------------------------------------------------------------
* Let R C set the delay, not the MOSFETs: ab stays high for 0.59 R C to the inverter's 0.8 V threshold, +-25 % over
* the corners.
XM26 sta rp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58            ; empties 55 fF within the 120 ps rp pulse (ss)
XRA vddd sta vss sky130_fd_pr__res_high_po_0p35 l=70                                              ; 0.35 x 70 um: sets the st delay (R C); 64 um gave 2.37 ns at ff, -40 C (at least 2.5 ns), 70 um 2.56 ns
XCA sta vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85                                              ; 50 fF (2 fF/um2 on 5 x 5 um)
XM27 stab sta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; threshold inverter, minimum: light load on A
XM28 stab sta vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x: threshold near vddd / 2
XM29 ste stab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; holds E at 0 while ab = 1 (3 ns to empty 30 fF)
XRE vddd ste vss sky130_fd_pr__res_high_po_0p35 l=70                                              ; 0.35 x 70 um: sets the st width (R C)
XCE ste vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7                                                ; 30 fF (2 fF/um2 on 3.85 x 3.85 um)
XM30 st stab vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; st = nor (ab, E): two cells' st inputs (4 um of gate) and 10 fF of wire
XM31 st ste vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; partner: same W
XM32 sd stab vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; series pull-ups, 2x: st rises in about 60 ps
XM33 st ste sd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; partner: same W
C17 sta vss 3f                                                                                    ; wire, about 10 um
C18 stab vss 3f                                                                                   ; wire, about 10 um
C19 ste vss 3f                                                                                    ; wire, about 10 um
C20 st vss 10f                                                                                    ; wire, about 50 um to yl_gro and yl_gcnt
C21 sd vss 2f                                                                                     ; stack joint, about 2 um

.ends yl_pfd
