* yl_gro: 7-stage gated ring oscillator of the TDC, with its 7 phase latches and the count taps.
* Ports: en (from yl_pfd: the ring runs while en = 1), st (from yl_pfd: latches ph on its rising edge),
*   rst (from the logic: 1 holds the ring at state s = 4 and the latches at that reading),
*   ph0..ph6 (latched ring nodes, to the logic: each loaded by a sky130_fd_sc_hd__buf_1),
*   tap (n0 buffered) and tapb (n0 inverted), both to yl_gcnt; vddd vss.
* Meets: TDC LSB (one stage delay) 30 to 60 ps at tt on the schematic, <= 80 ps at ss (architecture.md, leaf table);
*   the held phase between pulses gives first-order shaping; proven by benches/tdc.sp.
* States (docs/blocks.md): stage k drives n(k) from n(k-1), stage 0 drives n0 from n6; every stage inverts.
* Each stage is an inverter whose pull-up and pull-down reach the rails through switches (g, gb): with en = 0 the
*   node is cut from both rails and holds its phase on its own capacitance (about 20 fF) for the 20 ns to the next
*   pulse; it shares charge only with its own stage's stack joints.
* Sizes: delay table benches/tables/delay.sp (gated inverter, stacked 2 high): the figures beside the devices.

* Phase latch, reset value 0: positive edge of ck; d is the inverted ring node, q the node itself (q = not d).
* Master: transmission gate open while ck = 0, held by a clocked inverter while ck = 1; slave: the same, opposite phase.
.subckt yl_gro_lat0 d q ck ckb rst vdd vss
XM1 d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master pass gate: minimum, sees only the held ring
XM2 d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master pass gate, p side
XM3 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master inverter, minimum: drives one clocked inverter
XM4 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master inverter, p side
XM5 fa mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master keeper (clocked inverter, on while ck = 1)
XM6 m ckb fa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; keeper clock device
XM7 m ck fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; keeper clock device
XM8 fb mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; keeper
XM9 m ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slave pass gate, open while ck = 1
XM10 m ckb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slave pass gate, p side
XM11 q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; output NOR (s, rst): drives buf_1 (2.5 fF) + 6 fF wire
XM12 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; reset forces q = 0
XM13 qa rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; series pull-up, 2x for the stack: edge < 100 ps
XM14 q s qa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; series pull-up
XM15 ga q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slave keeper (clocked inverter, on while ck = 0)
XM16 s ck ga vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; keeper clock device
XM17 s ckb gb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; keeper clock device
XM18 gb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; keeper
C1 m vss 2f                                                     ; wire load, estimated: 6 um
C2 mb vss 2f                                                    ; wire load, estimated: 6 um
C3 s vss 2f                                                     ; wire load, estimated: 6 um
.ends yl_gro_lat0

* Phase latch, reset value 1: as yl_gro_lat0 with a NAND (s, rstb) at the output.
.subckt yl_gro_lat1 d q ck ckb rstb vdd vss
XM1 d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master pass gate: minimum, sees only the held ring
XM2 d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master pass gate, p side
XM3 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master inverter, minimum: drives one clocked inverter
XM4 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master inverter, p side
XM5 fa mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master keeper (clocked inverter, on while ck = 1)
XM6 m ckb fa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; keeper clock device
XM7 m ck fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; keeper clock device
XM8 fb mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; keeper
XM9 m ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slave pass gate, open while ck = 1
XM10 m ckb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slave pass gate, p side
XM11 qa s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; output NAND (s, rstb): series pull-down, 2x for the stack
XM12 q rstb qa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; series pull-down
XM13 q rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; reset forces q = 1
XM14 q s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; pull-up: drives buf_1 (2.5 fF) + 6 fF wire
XM15 ga q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slave keeper (clocked inverter, on while ck = 0)
XM16 s ck ga vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; keeper clock device
XM17 s ckb gb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; keeper clock device
XM18 gb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; keeper
C1 m vss 2f                                                     ; wire load, estimated: 6 um
C2 mb vss 2f                                                    ; wire load, estimated: 6 um
C3 s vss 2f                                                     ; wire load, estimated: 6 um
.ends yl_gro_lat1

* One gated ring stage: out = not in while g = 1 (gb = 0); out is cut from both rails while g = 0. The switches sit at
*   the rails, the input devices at the output: a switch next to the output loads it with its junction and Miller
*   charge, and the ring ran at 93 ps a stage (scratch run, tt); at the rails it runs at 46 ps (tt), 60 ps (ss),
*   35 ps (ff) with the loads below. A held node shares its charge only with its own stage's joints (2 fF each).
*   The switches are standard Vt (an lvt switch let a held node drift at ss, 125 C: see docs/design-notes.md).
.subckt yl_gro_stage in out g gb vdd vss
XM1 out in xp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; input pull-up: 2x the nfet for equal rise and fall
XM2 xp gb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; rail switch: 2x the input device, so the stack costs
*                                                                 about a quarter of the delay, not a half
XM3 xn g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; rail switch: 2x the input device; standard Vt, so a held node leaks little at 125 C
XM4 out in xn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; input pull-down: lvt; W = 2 sets the LSB at 46 ps (tt)
*                                                                 against the fixed 5 fF wire + 4 fF of sampler and reset
*                                                                 (delay table, gro rows: W = 2 um into 15 fF, 43 ps)
C1 xp vss 2f                                                   ; wire load, estimated: stack joint, 3 um
C2 xn vss 2f                                                   ; wire load, estimated: stack joint, 3 um
.ends yl_gro_stage

* The ring, its gating drivers, the samplers and the taps.
.subckt yl_gro vddd vss en st rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 tap tapb
* reset and gating: g = en and not rst, gb its complement, each switching 7 switch gates
XM1 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; rst is static: minimum
XM2 rstb rst vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; minimum, 2x for equal edges
XM3 e1 en ea vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; e1 = NAND (en, rstb): en sees 3 um of gate, a light
XM4 ea rstb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ;   load on yl_pfd's driver; n 2x for the stack
XM5 e1 en vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; pull-up: equal edges with the stacked nfets
XM6 e1 rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; pull-up on rst: static, minimum
XM7 e2 e1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; taper of 3 to 4 a stage (delay table: 25 ps a stage)
XM8 e2 e1 vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 2x for equal edges
XM9 x e2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; x drives the g inverter and, through the pass gate,
XM10 x e2 vddd vddd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  ;   the 95 fF of gb: edges of about 40 ps
XM11 g x vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; g driver: 7 lvt switches of 4 um + 10 fF wire = 50 fF
XM12 g x vddd vddd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 2x for equal edges
XM13 gb vddd x vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; gb = x through an always-on pass gate: the same depth as g,
XM14 gb vss x vddd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58  ;   so the n and p switches of a stage act together
C1 e1 vss 2f                                                    ; wire load, estimated: 5 um
C2 e2 vss 2f                                                    ; wire load, estimated: 5 um
C3 x vss 4f                                                     ; wire load, estimated: 15 um
C4 g vss 10f                                                    ; wire load, estimated: 50 um along the 7 stages
C5 gb vss 10f                                                   ; wire load, estimated: 50 um along the 7 stages
C6 rstb vss 5f                                                  ; wire load, estimated: 30 um to the 7 reset devices
C7 en vss 3f                                                    ; wire load, estimated: 10 um inside the cell
* the ring: stage k drives n(k) from n(k-1); nodes carry 5 fF of wire each (25 um, the drawn ring's pitch)
XS0 n6 n0 g gb vddd vss yl_gro_stage
XS1 n0 n1 g gb vddd vss yl_gro_stage
XS2 n1 n2 g gb vddd vss yl_gro_stage
XS3 n2 n3 g gb vddd vss yl_gro_stage
XS4 n3 n4 g gb vddd vss yl_gro_stage
XS5 n4 n5 g gb vddd vss yl_gro_stage
XS6 n5 n6 g gb vddd vss yl_gro_stage
C10 n0 vss 5f                                                   ; wire load, estimated: 25 um
C11 n1 vss 5f                                                   ; wire load, estimated: 25 um
C12 n2 vss 5f                                                   ; wire load, estimated: 25 um
C13 n3 vss 5f                                                   ; wire load, estimated: 25 um
C14 n4 vss 5f                                                   ; wire load, estimated: 25 um
C15 n5 vss 5f                                                   ; wire load, estimated: 25 um
C16 n6 vss 5f                                                   ; wire load, estimated: 25 um
* reset to s = 4 (n0 = 1, n1 = 0, n2 = 1, n3 = 0, n4 = 0, n5 = 1, n6 = 0): the ring is gated off while rst = 1, so
*   minimum devices set the nodes with no fight; each node gets one, so the loads stay within a junction of each other
XR0 n0 rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; n0 to 1: minimum
XR1 n1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; n1 to 0: minimum
XR2 n2 rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; n2 to 1: minimum
XR3 n3 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; n3 to 0: minimum
XR4 n4 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; n4 to 0: minimum
XR5 n5 rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; n5 to 1: minimum
XR6 n6 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; n6 to 0: minimum
* samplers: one minimum inverter on every node, so the ring's loads are equal; its output feeds the latch
XA0n ns0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; sampler: minimum load on the ring
XA0p ns0 n0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; sampler, 2x for equal edges
C20 ns0 vss 2f                                                  ; wire load, estimated: 8 um to the latch
XA1n ns1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; sampler: minimum load on the ring
XA1p ns1 n1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; sampler, 2x for equal edges
C21 ns1 vss 2f                                                  ; wire load, estimated: 8 um to the latch
XA2n ns2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; sampler: minimum load on the ring
XA2p ns2 n2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; sampler, 2x for equal edges
C22 ns2 vss 2f                                                  ; wire load, estimated: 8 um to the latch
XA3n ns3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; sampler: minimum load on the ring
XA3p ns3 n3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; sampler, 2x for equal edges
C23 ns3 vss 2f                                                  ; wire load, estimated: 8 um to the latch
XA4n ns4 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; sampler: minimum load on the ring
XA4p ns4 n4 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; sampler, 2x for equal edges
C24 ns4 vss 2f                                                  ; wire load, estimated: 8 um to the latch
XA5n ns5 n5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; sampler: minimum load on the ring
XA5p ns5 n5 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; sampler, 2x for equal edges
C25 ns5 vss 2f                                                  ; wire load, estimated: 8 um to the latch
XA6n ns6 n6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; sampler: minimum load on the ring
XA6p ns6 n6 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; sampler, 2x for equal edges
C26 ns6 vss 2f                                                  ; wire load, estimated: 8 um to the latch
* st buffers: ck and ckb for the 7 latches (28 minimum gates, 15 fF of wire)
XM20 stb st vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; fan-out 4 from the st line
XM21 stb st vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; 2x for equal edges
XM22 sti stb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives 14 gates + 15 fF: edge about 60 ps
XM23 sti stb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 2x for equal edges
C30 st vss 3f                                                   ; wire load, estimated: 10 um inside the cell
C31 stb vss 15f                                                 ; wire load, estimated: 70 um along the latches
C32 sti vss 15f                                                 ; wire load, estimated: 70 um along the latches
* phase latches: ph(k) = n(k) at st rising; the reset values are those of s = 4
XL0 ns0 ph0 sti stb rstb vddd vss yl_gro_lat1
XL1 ns1 ph1 sti stb rst vddd vss yl_gro_lat0
XL2 ns2 ph2 sti stb rstb vddd vss yl_gro_lat1
XL3 ns3 ph3 sti stb rst vddd vss yl_gro_lat0
XL4 ns4 ph4 sti stb rst vddd vss yl_gro_lat0
XL5 ns5 ph5 sti stb rstb vddd vss yl_gro_lat1
XL6 ns6 ph6 sti stb rst vddd vss yl_gro_lat0
C40 ph0 vss 6f                                                  ; wire load, estimated: 30 um to the logic's input cell
C41 ph1 vss 6f                                                  ; wire load, estimated: 30 um
C42 ph2 vss 6f                                                  ; wire load, estimated: 30 um
C43 ph3 vss 6f                                                  ; wire load, estimated: 30 um
C44 ph4 vss 6f                                                  ; wire load, estimated: 30 um
C45 ph5 vss 6f                                                  ; wire load, estimated: 30 um
C46 ph6 vss 6f                                                  ; wire load, estimated: 30 um
* taps: tap = n0, tapb = not n0, taken after n0's sampler so that n0 carries the same load as every other node
XT1 tap ns0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; drives yl_gcnt's Schmitt stage + 5 fF at 2.5 GHz (ff)
XT2 tap ns0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; 2x for equal edges
XT3 tapb tap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; the same drive for tapb
XT4 tapb tap vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; 2x for equal edges
C50 tap vss 5f                                                  ; wire load, estimated: 25 um to yl_gcnt
C51 tapb vss 5f                                                 ; wire load, estimated: 25 um to yl_gcnt
.ends yl_gro
