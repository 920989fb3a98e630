* yl_pfd: phase-frequency detector of the TDC: two true single-phase-clock (TSPC) flip-flops with a delayed reset,
*   en = UP or DN, the strobe st (an RC one-shot on kit resistors and MIM) and the sign (a TSPC flip-flop).
* Ports: ref (from yl_refbuf), div (from yl_divn), en (to yl_gro: the ring runs while en = 1), st (to yl_gro and
*   yl_gcnt: a pulse of 1.4 to 1.6 ns rising 5.26 ns after en falls at ss, 2.56 at ff, -40 C), sign (to the
*   logic: 1 when ref came first, valid when st rises; loaded by a sky130_fd_sc_hd__buf_1), rst (from the logic,
*   with the ring's reset: 1 holds both flip-flops cleared and en low); vddd vss.
* Meets: no dead zone (the reset waits for UP and DN at the rails), the 4-LSB lock pulse passed to the ring, st after
*   the counter's ripple (review R5); proven by the tdc bench (docs/design-notes.md names the runs).
* MOSFETs: 49 (flip-flops 2 x 8, en 6, reset 8, sign 11, st 8). The dynamic nodes (X, Y, the sign stages) hold
*   for at most one reference period (20 ns): leakage at 125 C moves a 5 fF node by a few mV in that time.
* Sizes: delay table benches/tables/delay.sp (inverter rows, tt): the figures beside the devices.

* Rising-edge TSPC flip-flop with D = 1 and a reset (8 devices): X precharges high while ck = 0 (cut by rp);
*   ck rising discharges Y (q = not Y rises); rp discharges X, which raises Y (q falls) and holds it until ck falls.
.subckt yl_pfd_ff ck rp q y vdd vss
XM1 a rp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; precharge cut while rp = 1: no fight with XM3
XM2 x ck a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; X precharge within the 10 ns low half: 2-stack, 1 um
XM3 x rp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; reset: X falls in about 20 ps (5 fF, delay table)
XM4 y x vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; reset: Y rises (q falls) in about 30 ps into 8 fF
XM5 y ck b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58    ; clock at the output: Y falls at once on ck rising
XM6 b x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; 2-stack pull-down, 1.5 um: about 25 ps into 8 fF
XM7 q y vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; q drives the en nor, the reset nand and the sign
XM8 q y vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58       ;   flip-flop (about 15 fF); 3 um: up is near the rail
*                                                                 when dn rises 60 ps later (ss); 2x the nfet for equal edges
C1 a vss 2f                                                     ; wire load, estimated: stack joint, 2 um
C2 x vss 2f                                                     ; wire load, estimated: 5 um
C3 y vss 3f                                                     ; wire load, estimated: 12 um to q's inverter
C4 b vss 2f                                                     ; wire load, estimated: stack joint, 2 um
C5 q vss 3f                                                     ; wire load, estimated: 12 um
.ends yl_pfd_ff

.subckt yl_pfd vddd vss ref div en st sign rst
XFU ref rp up yu vddd vss yl_pfd_ff
XFD div rp dn yd vddd vss yl_pfd_ff
C1 ref vss 3f                                                   ; wire load, estimated: 12 um inside the cell
C2 div vss 3f                                                   ; wire load, estimated: 12 um inside the cell
C3 rp vss 4f                                                    ; wire load, estimated: 20 um to both flip-flops and the one-shot
* en = UP or DN: enb = nor (up, dn), then a strong inverter into yl_gro's gating nor (9.5 um) and 8 fF of wire.
*   en rises with the first q and falls when both q have been reset: the interval plus the reset (rp and the
*   flip-flops: 350 ps at ss, 213 ps at ff, the tdc bench's en_stretch_ps), a fixed stretch of 6.5 to 6.8
*   states (offset_states, ss and ff) that the decode's PHOFF must exceed. The stretch keeps every pulse,
*   down to a zero interval, wider than the shortest that the ring's gating passes (no dead zone in the ring), where
*   UP xor DN ends at the later edge and a 110 ps interval never reached the ring at ss (docs/design-notes.md).
*   The stretch must not depend on the interval (it did by 17 ps from 60 to 180 ps at ss): each stack is ordered
*   so that its joint sits at its rail from up's edge on (ref comes first in lock), so no joint's charge depends on
*   the interval, and enb has fallen before a dn 60 ps later can speed it up (docs/design-notes.md).
XM1 enb up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; nor, 2 um: enb falls 55 ps after up (ss), before a
*                                                                 dn 60 ps later can add its drive (1 um: 107 ps, en 29 ps early at 60 ps)
XM2 enb dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; partner: same W
XM5 xc dn vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; series pull-ups, 4 um: dn (the later edge in lock)
XM7 enb up xc vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        ;   at the rail, up at the output: up cuts xc off enb,
*                                                                 so xc stays at vddd and no charge depends on the interval
XM34 en enb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58       ; en driver: 9.5 um of gate + 8 fF (about 25 fF),
XM35 en enb vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     ;   3/3 um: the fast enb fall would add 35 ps to the
*                                                                 stretch; the low threshold takes it back (lock point kept)
C4 en vss 8f                                                    ; wire load, estimated: 40 um to yl_gro
C22 enb vss 2f                                                  ; wire load, estimated: 5 um
C7 xc vss 2f                                                    ; wire load, estimated: stack joint, 2 um
* delayed reset: rp = up and dn (nand, inverter): two gates after both q are at the rails, about 60 ps (tt), so the
*   shortest UP or DN pulse is a full-swing pulse of about 120 ps (no dead zone)
XM9 rpb dn na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; nand, 2-stack: dn at the output, up at the rail:
XM10 na up vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     ;   na sits at 0 from up's edge on (was charged from
*                                                                 rpb for a time set by the interval); 3 um: a rising up counts little
XM11 rpb up pr vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; parallel pull-ups: 1 um (rpb rising ends rp)
XM12 rpb dn pr vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; partner: same W
* rst (from the logic, with the ring's reset) holds rp high: both flip-flops cleared, en low, so that the first edges
*   after the release are read in their true order (the dividers restart while rst is high; docs/design-notes.md)
XM36 pr rst vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; series pull-up: 2x the pair, so rpb rises as before
XM37 rpb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; rst pulls rpb down: static, minimum
C23 pr vss 2f                                                   ; wire load, estimated: stack joint, 2 um
XM13 rp rpb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; rp drives 4 um of flip-flop gates, the one-shot's
XM14 rp rpb vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ;   3 um nfet and 4 fF: about 30 ps
C8 rpb vss 2f                                                   ; wire load, estimated: 5 um
C9 na vss 2f                                                    ; wire load, estimated: stack joint, 2 um
* sign: rising-edge TSPC flip-flop clocked by dn with D = up: o = not up at dn rising, sign = not o. The D devices
*   carry about the gate area that the clock puts on dn, so the two q switch alike.
XM15 sa up vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; stage 1: sx = not up while dn = 0
XM16 sx dn sa vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ;   clocked pfet: minimum for a 2-stack
XM17 sx up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; long channel: when up rises just after dn
*                                                                 (div first by 50 ps), sx falls only after sy has
XM18 sy dn vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; stage 2: precharge, minimum (10 ns to do it)
XM19 sy sx sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             ;   fallen (hold time); evaluate: 1 um, sy falls
XM20 sb dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            ;   in about 25 ps (ss: 40 ps)
XM21 so sy vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; stage 3: minimum, drives one inverter
XM22 so dn sc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; clocked nfet at the output
XM23 sc sy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; partner: same W
XM24 sign so vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; static output into buf_1 (2.5 fF) + 6 fF:
XM25 sign so vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ;   about 60 ps, minimum
C10 sa vss 2f                                                   ; wire load, estimated: stack joint, 2 um
C11 sx vss 2f                                                   ; wire load, estimated: 4 um
C12 sy vss 2f                                                   ; wire load, estimated: 4 um
C13 sb vss 2f                                                   ; wire load, estimated: stack joint, 2 um
C14 so vss 2f                                                   ; wire load, estimated: 4 um
C15 sc vss 2f                                                   ; wire load, estimated: stack joint, 2 um
C16 sign vss 6f                                                 ; wire load, estimated: 30 um to the logic's input cell
* st one-shot: rp discharges A (MIM) at once; A recharges through about 110 kohm of res_high_po, so ab = not A
*   stays high until st (0.59 R C to the inverter's 0.8 V threshold: RC sets it, +-25 % over the corners, not
*   the MOSFETs). While ab is high E is held at 0; after ab falls E recharges through the second resistor. st = nor (ab, E)
*   is the window between: it rises as ab falls and falls as E reaches the nor's threshold, about 1.6 ns later.
XM26 sta rp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     ; empties 55 fF within the 120 ps rp pulse (ss)
XRA vddd sta vss sky130_fd_pr__res_high_po_0p35 l=70                  ; 0.35 x 70 um: sets the st delay (R C); 64 um gave
*                                                                 2.37 ns at ff, -40 C (at least 2.5 ns); 70 um: 2.56 ns
XCA sta vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85                 ; 50 fF (2 fF/um2 on 5 x 5 um)
XM27 stab sta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; threshold inverter, minimum: light load on A
XM28 stab sta vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x: threshold near vddd / 2
XM29 ste stab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds E at 0 while ab = 1 (3 ns to empty 30 fF)
XRE vddd ste vss sky130_fd_pr__res_high_po_0p35 l=70                  ; 0.35 x 70 um: sets the st width (R C)
XCE ste vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7                   ; 30 fF (2 fF/um2 on 3.85 x 3.85 um)
XM30 st stab vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; st = nor (ab, E): drives two cells' st inputs
XM31 st ste vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     ;   (4 um of gate) and 10 fF of wire
XM32 sd stab vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; series pull-ups, 2x: st rises in about 60 ps
XM33 st ste sd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; partner: same W
C17 sta vss 3f                                                  ; wire load, estimated: 10 um
C18 stab vss 3f                                                 ; wire load, estimated: 10 um
C19 ste vss 3f                                                  ; wire load, estimated: 10 um
C20 st vss 10f                                                  ; wire load, estimated: 50 um to yl_gro and yl_gcnt
C21 sd vss 2f                                                   ; wire load, estimated: stack joint, 2 um
.ends yl_pfd
