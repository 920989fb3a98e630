* ------------------------------------------------------------------------------------------------------------------
* yl_divn.spice   static divide by M = 6 to 10, TSPC ripple counter
* ------------------------------------------------------------------------------------------------------------------
* Keep M within 6..10: M = 2 and 0 hold out high (scratch, tt); M = 3 and 15 divide by M.
.subckt yl_divn vddd vss clk m0 m1 m2 m3 rst out outl

* ---- ripple bit: TSPC toggle (d = z), forced to z = 1 while crb = 0 ----------------------------------------------
* Force x high as well as z: the forced state then holds through a clock edge (y = !x = 0 keeps z = 1), so an edge
* that rises while crb = 0 is lost whatever the release time after it, and nothing fights the forcing devices.
.subckt yl_divn_tff ck z crb vdd vss
XM1D s z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; 2-stack pull-up of x: 2x unit, x rises within clk low
XM1C x ck s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; clock pfet, the data pfet's partner
XM1N x z n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; x falls in clk high, has until the next edge: minimum
XM1R n1 crb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset cut-off, the same as its partner
XM1S x crb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; reset pull-up of x: static, minimum
XM2P y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; precharge of y (3 fF) in half a cycle: minimum
XM2X y x n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; y falls on the clock edge: the ripple path, 2-stack at 2x unit
XM2C n2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; clock foot, the same as its partner
XM3P z y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       ; z rises into about 15 fF: the ripple path, 1.8x unit
XM3C z ck n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; 2-stack pull-down of z: 2x unit
XM3Y n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; 2-stack pull-down of z: 2x unit
XM3S z crb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; reset pull-up of z: static, minimum
C1 s vss 2f                                                                                   ; series node, 2 um
C2 x vss 2f                                                                                   ; 4 um
C3 n1 vss 2f                                                                                  ; series node, 2 um
C4 y vss 2f                                                                                   ; 4 um
C5 n2 vss 2f                                                                                  ; series node, 2 um
C6 n3 vss 2f                                                                                  ; series node, 2 um

.ends yl_divn_tff

* ---- counter: z0 = !u0, z1 = u1, z2 = !u2, z3 = !u3; forced z = 1111 is u = 2 ------------------------------------
Xb0 clk z0 crb vddd vss yl_divn_tff                                                             ; u0 toggles on clk rising
Xb1 z0 z1 crb vddd vss yl_divn_tff                                                              ; u1 toggles when u0 falls (z0 rises)
XMW1N w1 z1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; w1 = !u1 into about 12 fF, on the ripple path: 2x unit
XMW1P w1 z1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x the nfet: equal edges
Xb2 w1 z2 crb vddd vss yl_divn_tff                                                              ; u2 toggles when u1 falls (w1 rises)
Xb3 z2 z3 crb vddd vss yl_divn_tff                                                              ; u3 toggles when u2 falls (z2 rises)

* ---- terminal flag: D = h0 h1, 1 when u holds every 1 of m -------------------------------------------------------
* h0 = nor(z0 m0, w1 m1), h1 = nor(z2 m2, z3 m3). Split the flag into two AOI22 and the nand in flop cr's stage 1: one
* AOI2222 (a 4-stack of pfets) rose in 0.5 ns at tt, too slow behind the ripple at 1 GHz (docs/design-notes.md). The
* latest input of each pair sits next to h.
XMHA1 h0 z0 ha vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; 2-stack: 2x unit
XMHA2 ha m0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; 2-stack: 2x unit
XMHB1 h0 w1 hb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; 2-stack: 2x unit
XMHB2 hb m1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; 2-stack: 2x unit
XMHC1 hp0 z0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2-stack of parallel pairs: 2x unit
XMHC2 hp0 m0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2-stack of parallel pairs: 2x unit
XMHD1 h0 w1 hp0 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; bit 1, the later, next to h0
XMHD2 h0 m1 hp0 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; 2-stack of parallel pairs: 2x unit
XMHE1 h1 z2 he vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; 2-stack: 2x unit
XMHE2 he m2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; 2-stack: 2x unit
XMHF1 h1 z3 hf vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; 2-stack: 2x unit
XMHF2 hf m3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; 2-stack: 2x unit
XMHG1 hp1 z2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2-stack of parallel pairs: 2x unit
XMHG2 hp1 m2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2-stack of parallel pairs: 2x unit
XMHH1 h1 z3 hp1 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; bit 3, the last of the ripple, next to h1
XMHH2 h1 m3 hp1 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; 2-stack of parallel pairs: 2x unit

* ---- flop cr: crb = !D on clk rising, xc = nand(h0, h1) = !D while clk is low; rst = 1: crb = 0 ------------------
* Precharge yc only when xc = 0 or crb = 0: a plain TSPC output that stays 1 dips on every clk edge (to 0.7 V at ff,
* 125 C), and crb = 1 must hold the counter's reset pfets off (docs/design-notes.md).
XMC1A sc h0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2-stack with the clock pfet: 2x unit
XMC1B sc h1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2-stack with the clock pfet: 2x unit
XMC1C xc clk sc vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; clock pfet next to xc: sc can't share charge into it in clk high
XMC1N xc h0 nc1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; xc falls as D rises, on the ripple path: 2-stack, 2x unit
XMC1M nc1 h1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; 2-stack, 2x unit
XMC2P sy clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge of yc, 2-stack: 2x unit
XMC2Q yc xc sy vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; precharge if xc = 0 (crb falls next): 2-stack, 2x unit
XMC2S yc crb sy vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; or if crb = 0: yc static while the counter is forced
XMC2X yc xc nc2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86    ; 2-stack evaluate: 1.5x unit
XMC2C nc2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  ; clock foot, the same as its partner
XMC3P crb yc vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58    ; crb into 15 gates and 30 um (about 20 fF): 1.8x unit
XMC3C crb clk nc3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2-stack pull-down of crb: 2x unit
XMC3Y nc3 yc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; 2-stack pull-down of crb: 2x unit
XMCR crb rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; reset: pulls crb below XMC3P (1.5 um) to 0.6 V, yc precharges, crb = 0

* ---- flop r, the one that times out: r_next = D + r cr = !(xc (rb + crb)); rst = 1: r = 0 ------------------------
* r = 1 dips on its one hold edge a period (to 1.3 V at ff, 125 C); rb and out stay within 40 mV (scratch).
XMR1A pr xc vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1    ; D's path, rises in clk low after D: 2-stack at 1.5x unit
XMR1B pq rb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; hold term, known half a cycle early: 3-stack at 2x unit
XMR1E pr crb pq vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; hold term, known half a cycle early: 3-stack at 2x unit
XMR1K xr clk pr vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1     ; clock pfet next to xr: pr can't share charge into it in clk high
XMR1N xr xc nr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; 2-stack pull-down: 2x unit
XMR1F nr rb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; 2-stack pull-down: 2x unit
XMR1G nr crb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; 2-stack pull-down: 2x unit
XMR2P yr clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge of yr in half a cycle: minimum
XMR2X yr xr nr2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; yr falls on clk: the out delay path, 2x unit
XMR2C nr2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; clock foot, the same as its partner
XMR3P r yr vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1     ; r rises into about 5 fF: the out delay path, 1.5x unit
XMR3C r clk nr3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum: shallow dip of r = 1 on its hold edge, r falls untimed
XMR3Y nr3 yr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, the same as its partner
XMRR r rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; reset: r = 0 (clk is low, nothing fights): minimum

* ---- outputs: out through two inverters, the first also gives rb; outl from rb by an inverter of its own ---------
XMO1N rb r vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18         ; rb into about 12 fF with outl's inverter: 1.9x unit, out's delay as without it
XMO1P rb r vddd vddd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78       ; 2x the nfet: equal edges
XMO2N out rb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; drives yl_pfd's div (about 16 fF with wire): 2.4x unit, 60 ps
XMO2P out rb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; 2x the nfet: equal edges
XMO3N outl rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; the logic's div_i, apart from out: a kit input and 50 um (about 9 fF) in 85 ps, 100 at ss: unit
XMO3P outl rb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x the nfet: equal edges

* ---- wire loads, estimated ---------------------------------------------------------------------------------------
C1 clk vss 3f  ; 15 um from yl_div2 to 3 flops
C2 rst vss 2f  ; 8 um
C3 m0 vss 2f   ; 8 um
C4 m1 vss 2f   ; 8 um
C5 m2 vss 2f   ; 8 um
C6 m3 vss 2f   ; 8 um
C7 z0 vss 2f   ; 8 um: 8 gates
C8 z1 vss 2f   ; 6 um: 4 gates
C9 w1 vss 2f   ; 8 um: 6 gates
C10 z2 vss 2f  ; 8 um: 8 gates
C11 z3 vss 2f  ; 8 um: 4 gates
C12 crb vss 5f ; 30 um: along 4 bits and flop r
C13 h0 vss 2f  ; 6 um
C14 h1 vss 2f  ; 6 um
C15 ha vss 2f  ; series node, 2 um
C16 hb vss 2f  ; series node, 2 um
C17 he vss 2f  ; series node, 2 um
C18 hf vss 2f  ; series node, 2 um
C19 hp0 vss 2f ; series node, 3 um
C20 hp1 vss 2f ; series node, 3 um
C21 sc vss 2f  ; series node, 2 um
C22 xc vss 2f  ; 6 um: to flop r
C23 nc1 vss 2f ; series node, 2 um
C24 sy vss 2f  ; series node, 2 um
C25 yc vss 2f  ; 4 um
C26 nc2 vss 2f ; series node, 2 um
C27 nc3 vss 2f ; series node, 2 um
C28 pr vss 2f  ; series node, 3 um
C29 pq vss 2f  ; series node, 2 um
C30 xr vss 2f  ; 4 um
C31 nr vss 2f  ; series node, 3 um
C32 yr vss 2f  ; 4 um
C33 nr2 vss 2f ; series node, 2 um
C34 nr3 vss 2f ; series node, 2 um
C35 r vss 2f   ; 4 um
C36 rb vss 2f  ; 8 um: 6 gates
C37 out vss 3f ; 10 um inside the cell
C38 outl vss 2f ; 8 um inside the cell

.ends yl_divn
