* yl_pfd: phase-frequency detector of the TDC: two flip-flops with a delayed reset, en = UP xor DN, the strobe st
*   and the sign.
* Ports: ref (from yl_refbuf), div (from yl_divn), en (to yl_gro: the ring runs while en = 1), st (to yl_gro and
*   yl_gcnt: latches on its rising edge, >= 2.5 ns after en falls, >= 1 ns long), sign (to the logic: 1 when ref
*   came first, valid when st rises; loaded by a sky130_fd_sc_hd__buf_1); vddd vss.
* Meets: no dead zone in the flip-flops (the reset waits until both UP and DN are at the rails), the 4-LSB lock
*   pulse (150 to 250 ps) passed to the ring, st after the counter's ripple (review R5); proven by benches/tdc.sp.
*   The en pulse is the interval plus about 90 ps (tt); the ring turns for intervals from about 70 ps up (en about
*   140 ps; at 60 ps en peaks at 1.5 V and the ring stays put: scratch run, tt). In lock the interval is PHOFF less
*   the gating offset (2.5 states at tt, benches/tdc.sp's offset_states) in LSB: PHOFF = 4 would leave 75 ps, at that
*   edge; PHOFF = 7 gives about 225 ps, the 4-LSB interval that the architecture plans.
* Sizes: delay table benches/tables/delay.sp (inverter rows): the figures beside the devices.

* Rising-edge flip-flop with D = 1 and an asynchronous reset, static (held through a 10 ns clock level at 125 C):
*   m = AOI21 (ck and mb, rst): armed (1) while ck = 0, held while ck = 1, cleared by rst;
*   q = AOI21 (nand (ck, m) and qb, rst): set on ck rising when armed, held, cleared by rst.
.subckt yl_pfd_ff ck rst q qb vdd vss
XM1 m ck ma vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; AOI21 stack (ck, mb): 2x for the stack
XM2 ma mb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; partner of the device above: same W
XM3 m rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; reset arm
XM4 mp rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; pull-up: rst in series with (ck || mb)
XM5 m ck mp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; partner of the device above: same W
XM6 m mb mp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; partner of the device above: same W
XM7 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; mb = not m: minimum, loads only the AOI
XM8 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; p side: 2x the nfet for equal edges
XM9 n ck na vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; n = NAND (ck, m): on the clock-to-q path, 4x:
XM10 na m vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ;   falls in about 25 ps (delay table)
XM11 n ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; partner of the device above: same W
XM12 n m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; sized with the device above for equal edges
XM13 q n qa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; q = AOI21 (n and qb, rst)
XM14 qa qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; partner of the device above: same W
XM15 q rst vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; reset: q falls in about 25 ps
XM16 qp rst vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  ; pull-up through two series pfets: 4x, q rises
XM17 q n qp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  ;   in about 30 ps into the XOR and NOR gates
XM18 q qb qp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; (held state only)
XM19 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; qb: drives the XOR and NOR gates
XM20 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; p side: 2x the nfet for equal edges
C1 m vss 2f                                                     ; wire load, estimated: 5 um
C2 mb vss 2f                                                    ; wire load, estimated: 5 um
C3 n vss 2f                                                     ; wire load, estimated: 5 um
C4 q vss 3f                                                     ; wire load, estimated: 12 um
C5 qb vss 3f                                                    ; wire load, estimated: 12 um
C6 mp vss 2f                                                    ; wire load, estimated: 3 um
C7 qp vss 2f                                                    ; wire load, estimated: 3 um
.ends yl_pfd_ff

* Slow inverter of the st delay line: long channels into a MIM load (about 1.1 ns a stage at tt).
.subckt yl_pfd_slow in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; L = 1: weak, a few tens of uA
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 2.4x for equal edges
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2              ; 4.8 um2 of kit MIM: sets the stage delay
C1 out vss 2f                                                   ; wire load, estimated: 5 um
.ends yl_pfd_slow

.subckt yl_pfd vddd vss ref div en st sign
* the two flip-flops; UP from ref, DN from div
XFU ref rp up upb vddd vss yl_pfd_ff
XFD div rp dn dnb vddd vss yl_pfd_ff
C1 ref vss 3f                                                   ; wire load, estimated: 12 um inside the cell
C2 div vss 3f                                                   ; wire load, estimated: 12 um inside the cell
* en = UP xor DN: enb = AOI22 (up, dnb, upb, dn), then a driver into yl_gro's 3 um input and 8 fF of wire. A rising
*   input only pulls down, so with ref first en's falling edge waits for dnb (one inverter after dn): the pulse
*   comes out about 90 ps longer than the interval, a fixed offset that the decode's PHOFF absorbs. (An OAI22 of upb
*   and dn, balanced on paper, reached only 0.6 V on a 200 ps interval: its rising edge came through upb and three
*   series pfets. One with the flip-flops' early complement n cut the pulse by 75 ps. Scratch runs at tt.)
XM1 enb up xa vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; AOI22 stacks: 2x for the stack
XM2 xa dnb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; partner of the device above: same W
XM3 enb upb xb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; partner of the device above: same W
XM4 xb dn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; partner of the device above: same W
XM5 xc up vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  ; pull-ups: (up || dnb) in series with (upb || dn)
XM6 xc dnb vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  ;   4x: equal edges with the n stacks
XM7 enb upb xc vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  ; partner of the device above: same W
XM8 enb dn xc vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  ; partner of the device above: same W
XM9 en enb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; en driver: yl_gro's input (3 um) + 8 fF wire,
XM10 en enb vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ;   edges of about 30 ps
C3 enb vss 2f                                                   ; wire load, estimated: 5 um
C4 en vss 8f                                                    ; wire load, estimated: 40 um to yl_gro
C5 xa vss 2f                                                    ; wire load, estimated: 3 um
C6 xb vss 2f                                                    ; wire load, estimated: 3 um
C7 xc vss 2f                                                    ; wire load, estimated: 3 um
* delayed reset: both = UP and DN, then 4 inverters: the reset waits about 150 ps more, so both pulses reach the
*   rails first (no dead zone)
XM11 both upb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; both = NOR (upb, dnb)
XM12 both dnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; partner of the device above: same W
XM13 bp upb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; p side: 2x the nfet for equal edges
XM14 both dnb bp vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; partner of the device above: same W
XM15 r1 both vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; reset delay: minimum inverters, about 35 ps each
XM16 r1 both vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; p side: 2x the nfet for equal edges
XM17 r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum: off the timing path
XM18 r2 r1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; p side: 2x the nfet for equal edges
XM19 r3 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum: off the timing path
XM20 r3 r2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; p side: 2x the nfet for equal edges
XM21 rp r3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives both flip-flops' reset gates (about 15 fF)
XM22 rp r3 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; p side: 2x the nfet for equal edges
C8 both vss 3f                                                  ; wire load, estimated: 10 um
C9 r1 vss 2f                                                    ; wire load, estimated: 5 um
C10 r2 vss 2f                                                   ; wire load, estimated: 5 um
C11 r3 vss 2f                                                   ; wire load, estimated: 5 um
C12 rp vss 4f                                                   ; wire load, estimated: 20 um to both flip-flops
C13 bp vss 2f                                                   ; wire load, estimated: 3 um
* sign = UP sampled when DN rises: 1 when ref came first. UP has then been high for the input interval itself,
*   since both flip-flops have the same clock-to-q. Static master-slave flip-flop clocked by dn (dnb its complement)
XM23 ua up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; dummy gates on up and upb: the loads that the sign
XM24 ua up vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ;   flip-flop's clock puts on dn and dnb, so that UP
XM25 ub upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ;   and DN switch alike
XM26 ub upb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM27 up dnb sm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master pass gate, open while dn = 0
XM28 up dn sm vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM29 smb sm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master inverter
XM30 smb sm vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM31 sfa smb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; master keeper, on while dn = 1
XM32 sm dnb sfa vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM33 sm dn sfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM34 sfb smb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM35 smb dn ss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slave pass gate, open while dn = 1
XM36 smb dnb ss vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM37 sign ss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; sign = not ss: drives buf_1 + 6 fF wire
XM38 sign ss vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; p side: 2x the nfet for equal edges
XM39 sga sign vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; slave keeper, on while dn = 0
XM40 ss dn sga vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM41 ss dnb sgb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM42 sgb sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
C14 ua vss 2f                                                   ; wire load, estimated: 3 um (dummy)
C15 ub vss 2f                                                   ; wire load, estimated: 3 um (dummy)
C16 sm vss 2f                                                   ; wire load, estimated: 5 um
C17 smb vss 2f                                                  ; wire load, estimated: 5 um
C18 ss vss 2f                                                   ; wire load, estimated: 5 um
C19 sign vss 6f                                                 ; wire load, estimated: 30 um to the logic's input cell
* st: a one-shot set by both; done holds it; the slow line gives d1 (3 stages: >= 2.5 ns at ff), d2 (2 stages) a further 2 ns; st = d1 and
*   not d2; d2 clears done, and the line runs back down before the next reference cycle
XM43 doneb both vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; doneb = NOR (both, done)
XM44 doneb done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum: off the timing path
XM45 dpa both vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; p side: 2x the nfet for equal edges
XM46 doneb done dpa vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; partner of the device above: same W
XM47 done doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; done = NOR (doneb, d2)
XM48 done d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; partner of the device above: same W
XM49 dpb doneb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; p side: 2x the nfet for equal edges
XM50 done d2 dpb vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; partner of the device above: same W
C20 doneb vss 2f                                                ; wire load, estimated: 5 um
C21 done vss 2f                                                 ; wire load, estimated: 5 um
C22 dpa vss 2f                                                  ; wire load, estimated: 3 um
C23 dpb vss 2f                                                  ; wire load, estimated: 3 um
XD1 done l1 vddd vss yl_pfd_slow
XD2 l1 l2 vddd vss yl_pfd_slow
XD3 l2 l3 vddd vss yl_pfd_slow
XM51 d1 l3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; squares the slow edge: d1 = done, 3 slow stages late
XM52 d1 l3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; p side: 2x the nfet for equal edges
XM53 d1b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; d1b = not d1
XM54 d1b d1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; p side: 2x the nfet for equal edges
C24 d1b vss 2f                                                  ; wire load, estimated: 5 um
C25 d1 vss 2f                                                   ; wire load, estimated: 5 um
XD5 d1 l5 vddd vss yl_pfd_slow
XD6 l5 l6 vddd vss yl_pfd_slow
XM55 d2b l6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; squares the slow edge
XM56 d2b l6 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; p side: 2x the nfet for equal edges
XM57 d2 d2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; d2
XM58 d2 d2b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; p side: 2x the nfet for equal edges
C26 d2b vss 2f                                                  ; wire load, estimated: 5 um
C27 d2 vss 2f                                                   ; wire load, estimated: 5 um
XM59 st d1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; st = NOR (d1b, d2): drives two cells' st inputs
XM60 st d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ;   (4 um of gate) and 10 fF of wire
XM61 sp d1b vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; series pull-up: 3x for the stack
XM62 st d2 sp vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; partner of the device above: same W
C28 st vss 10f                                                  ; wire load, estimated: 50 um to yl_gro and yl_gcnt
C29 sp vss 2f                                                   ; wire load, estimated: 3 um
.ends yl_pfd
