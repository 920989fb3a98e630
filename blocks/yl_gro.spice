* ---------------------------------------------------------------------------------------------------------------
* yl_gro.spice   TDC gated ring, phase latches and count taps
* ---------------------------------------------------------------------------------------------------------------
* Drawn by layout/yl_gro.py and signed off on its extraction (signoff/gro.toml). Junctions are the drawn ones, summed
* over a device's fingers as Magic extracts them; the wiring is only in the extracted netlist. Benches read the
* extraction: with no wiring this file runs too fast a ring for its gating, and at ss the tdc bench tears readings.
* Ports, states, reset and drawing: docs/blocks.md, sections 4 and 9.12.

* One gated stage: out = not in while g = 1 (gb = 0); out cut from both rails while g = 0. Switches at the rails.
.subckt yl_gro_stage in out g gb vdd vss
XM1 out in xp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.5 pd=4.58 ps=9  ; input pull-up: 2x the nfet for equal rise and fall
XM2 xp gb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.5 as=2.32 pd=9 ps=17.16  ; rail switch, 2x the input device: the stack
*                                                                 costs about a quarter of the delay, not a half
XM3 xn g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.75 as=1.16 pd=5 ps=9.16  ; rail switch, 2x; standard Vt: a held node leaks little at 125 C
XM4 out in xn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.75 pd=2.58 ps=5  ; input pull-down: lvt, W = 2 sets the LSB
*                                                                 (delay table, gro rows: W = 2 um into 15 fF, 43 ps)
.ends yl_gro_stage

* Phase latch: m = not d while ck = 1 (ckb = 0), held while ck = 0; q = not m. 6 devices.
.subckt yl_gro_lat d q ck ckb vdd vss
XM1 pa d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26  ; data pull-up at the rail: the ring node sees
XM2 m ckb pa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14  ;   only gates (about 2 fF); 2-stack, 2x the nfets
XM3 m ck na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.72   ; clock devices at m: minimum
XM4 na d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.72 ps=1.42  ; data pull-down: minimum, equal load on each node
XM5 q m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; output: buf_1 (2.5 fF) + the wire to the logic, about 60 ps
XM6 q m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; 2x for equal edges
.ends yl_gro_lat

.subckt yl_gro vddd vss en st rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 tap tapb
* gating: g = en and not rst, gb its complement. ga = nand (en, rstb), gc = not (not ga): gc drives the g inverter
*   and, through an always-on pass gate of about one inverter's delay, gb, so g and gb switch together
XM1 ga en na vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=3.3        ; nand: series pull-downs 2x (as one 1.5 um nfet);
XM2 na rstb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.87 pd=3.3 ps=6.58     ;   en sees 5 um of gate (yl_pfd drives it)
XM3 ga rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.3025 pd=1.42 ps=2.5 ; rstb is static: minimum
XM4 ga en vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.3025 pd=4.58 ps=2.5     ; ga rises about as fast as it falls, so a short
*                                                                 en is not eaten
XM40 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; rstb = not rst: static, drives the nand and three
XM41 rstb rst vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ;   reset pfets (3 um of gate): minimum
XM5 gd ga vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; taper of 3 a stage (delay table: 25 ps a stage)
XM6 gd ga vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; 2x for equal edges
XM7 gc gd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16      ; gc drives the g inverter and, through the pass
XM8 gc gd vddd vddd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74    ;   gate, the 130 fF of gb: edges of about 40 ps
XM9 g gc vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16      ; g: 7 switches of 4 um + about 10 fF of drawn wire
XM10 g gc vddd vddd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.48 pd=17.16 ps=25.74  ; 2x for equal edges
XM11 gb vddd gc vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16    ; gb = gc through an always-on pass gate: the same
XM12 gb vss gc vddd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=2.03 pd=29.16 ps=14.58  ;   depth as g, so a stage's two switches act together
* reset: each ring node to its value in s = 4 through one minimum device (held off while rst = 0: 0.1 fF of junction
*   on a 20 fF node, alike at every node)
XQ0 n0 rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; n0 = 1: only leakage to fight, minimum
XQ1 n1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; n1 = 0
XQ2 n2 rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; n2 = 1
XQ3 n3 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; n3 = 0
XQ4 n4 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; n4 = 0: stage 4's rise is the pending one
XQ5 n5 rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; n5 = 1
XQ6 n6 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; n6 = 0
* the ring: stage k drives n(k) from n(k-1); the drawn ring is folded (S0 S6 S1 S5 S2 S4 S3), so that no node
*   spans more than two stages
XS0 n6 n0 g gb vddd vss yl_gro_stage
XS1 n0 n1 g gb vddd vss yl_gro_stage
XS2 n1 n2 g gb vddd vss yl_gro_stage
XS3 n2 n3 g gb vddd vss yl_gro_stage
XS4 n3 n4 g gb vddd vss yl_gro_stage
XS5 n4 n5 g gb vddd vss yl_gro_stage
XS6 n5 n6 g gb vddd vss yl_gro_stage
* latch clock: lkb = not st, lk = not lkb, for the 7 latches (14 minimum gates, about 12 fF of drawn wire each)
XM20 lkb st vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; drives 7 pfet clocks (6 um) and the inverter:
XM21 lkb st vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ;   edges of about 60 ps, within the 1.6 ns pulse
XM24 lk lkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; drives 7 nfet clocks (3 um) + its wire
XM25 lk lkb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x for equal edges
* phase latches on the ring nodes: each node carries one latch input (equal loads)
XL0 n0 ph0 lk lkb vddd vss yl_gro_lat
XL1 n1 ph1 lk lkb vddd vss yl_gro_lat
XL2 n2 ph2 lk lkb vddd vss yl_gro_lat
XL3 n3 ph3 lk lkb vddd vss yl_gro_lat
XL4 n4 ph4 lk lkb vddd vss yl_gro_lat
XL5 n5 ph5 lk lkb vddd vss yl_gro_lat
XL6 n6 ph6 lk lkb vddd vss yl_gro_lat
* taps: xs = not n0 through a minimum Schmitt inverter, tap = not xs, tapb = not tap. The ring can stop with n0
*   anywhere in its swing; a plain inverter on a held mid-rail n0 sat at its own threshold, and its output crept for
*   several ns until the counter's Schmitt stage took it, so the count rippled while st was open (a torn reading,
*   mismatch sample 4 at tt, docs/design-notes.md). The Schmitt stage on n0 itself decides at once and holds its
*   decision while n0 is held anywhere between its thresholds (about 0.6 and 1.2 V at tt, as yl_gcnt's), so tap and
*   tapb are always at a rail. It drives only the tap inverter (about 6 fF), so it follows a 245 ps half-turn (ff).
XT1 pt n0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26  ; pull-up stack, 2x the nfets: 2.5 um of gate
XT2 xs n0 pt vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13    ;   on n0 (about 3 fF of its 20)
XT5 xs n0 nt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71     ; pull-down stack: minimum
XT6 nt n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42    ; partner: same W
XT7 nt xs vddd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; feedback, L = 0.3: half a stack nfet, a quarter
XT8 pt xs vss vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ;   of a stack pfet, the ratios of yl_gcnt's stage
XT3 tap xs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; tap drives yl_gcnt's Schmitt stage, the tapb
XT4 tap xs vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ;   inverter and 7 fF at 2 GHz (ff): fan-out 4
XT9 tapb tap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; tapb drives yl_gcnt's other Schmitt stage
XT10 tapb tap vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ;   and 7 fF: fan-out 3
.ends yl_gro
