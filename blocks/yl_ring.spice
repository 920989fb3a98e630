* ---------------------------------------------------------------------------------------------------------------
* yl_ring.spice   three-stage current-starved ring with band banks
* ---------------------------------------------------------------------------------------------------------------
* Starving devices at L = 0.35 um set the current and most of the flicker; inverter and en devices stay at
* 0.15 um, since at 0.35 um the ring did not reach 1 GHz even unstarved (docs/blocks.md, section 9.11).
.subckt yl_ring vdda vss vsn vsp b0 b1 b2 b3 en out
* ---- stage 0: y2 -> y0, NAND with en --------------------------------------------------------------------------
XSP0 p0 vsp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; starving pfet, 4x the DAC's vsp diode; 8 um, not wider: its drain node charges to vdda and dumps onto y0 (design notes), not narrower: range 3 reaches 1050 MHz at ss, -40 C
XP0 y0 y2 p0 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; inverter pfet, 2x the nfet (mobility); unstarved the ring runs near 2.2 GHz at tt, band 0
XN0 y0 y2 n0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; inverter nfet: 4 um so that it never limits the starving current
XE0 n0 en m0 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; en switch, wide so it drops little
XSN0 m0 vsn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; starving nfet, 4x the DAC's vsn diode: 160 uA at range 0, fine 0 (table gmid nfet_01v8_lvt L=0.35)
XH0 y0 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; en = 0 holds y0 high: minimum size, off when running
* ---- stage 1: y0 -> y1, en devices tied for equal loads -------------------------------------------------------
XSP1 p1 vsp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XSP0
XP1 y1 y0 p1 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XP0
XN1 y1 y0 n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as XN0
XE1 n1 vdda m1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; dummy of XE0, on
XSN1 m1 vsn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as XSN0
XH1 y1 vdda vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; dummy of XH0, off
* ---- stage 2: y1 -> y2 ----------------------------------------------------------------------------------------
XSP2 p2 vsp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XSP0
XP2 y2 y1 p2 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XP0
XN2 y2 y1 n2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as XN0
XE2 n2 vdda m2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; dummy of XE0, on
XSN2 m2 vsn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as XSN0
XH2 y2 vdda vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; dummy of XH0, off
* ---- band bank on each node: a fixed MIM plus 1, 2, 4, 8 switched units on lvt switches -----------------------
*      Tie each switch node to vss (XTkb): an off node left floating swung 1.4 V through its MIM, its junction
*      rectified the peaks, and f crept up 0.19 % over 0.9 us. The tie sinks a quarter of the vt branch above about
*      0.1 V and clamps the node near -0.1 V below vss; on, the node sits at 0 V and the tie carries nothing.
XCF0 y0 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 ; fixed 5.4 fF: with devices (about 30 fF) and wire, about 45 fF on the node
XC00 y0 c00 sky130_fd_pr__cap_mim_m3_1 w=1.18 l=1.18 m=1 ; b0: one 3.5 fF unit, larger than b3's 2.65 fF: its 2 fF switch node and 0.5 fF of switch junction leave 2.1 fF of step
XS00 c00 b0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42 um per unit: R_on C about 4 ps
Cc00 c00 vss 2f ; switch node: 5 um, estimated
XT00 c00 vt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off-state tie (see the bank's notes): minimum W, least junction on the switch node; L = 0.5 um, a quarter of XTD: about 0.55 uA at tt, 0.4 uA at ss
XC01 y0 c01 sky130_fd_pr__cap_mim_m3_1 w=1.09 l=1.09 m=2 ; b1: two 3.1 fF units: 4.1 fF of step past its 3 fF off-state node
XS01 c01 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42 um per unit: R_on C about 4 ps
Cc01 c01 vss 2f ; switch node: 10 um, estimated
XT01 c01 vt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off-state tie (see the bank's notes): minimum W, least junction on the switch node; L = 0.5 um, a quarter of XTD: about 0.55 uA at tt, 0.4 uA at ss
XC02 y0 c02 sky130_fd_pr__cap_mim_m3_1 w=1.034 l=1.034 m=4 ; b2: four 2.8 fF units: 8.3 fF of step
XS02 c02 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42 um per unit: R_on C about 4 ps
Cc02 c02 vss 2f ; switch node: 15 um, estimated
XT02 c02 vt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off-state tie (see the bank's notes): minimum W, least junction on the switch node; L = 0.5 um, a quarter of XTD: about 0.55 uA at tt, 0.4 uA at ss
XC03 y0 c03 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 ; b3: eight 2.65 fF units (1 x 1 um): 16.5 fF of step
XS03 c03 b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42 um per unit: R_on C about 4 ps
Cc03 c03 vss 2f ; switch node: 20 um, estimated
XT03 c03 vt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off-state tie (see the bank's notes): minimum W, least junction on the switch node; L = 0.5 um, a quarter of XTD: about 0.55 uA at tt, 0.4 uA at ss
XCF1 y1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 ; fixed 5.4 fF: with devices (about 30 fF) and wire, about 45 fF on the node
XC10 y1 c10 sky130_fd_pr__cap_mim_m3_1 w=1.18 l=1.18 m=1 ; b0: one 3.5 fF unit, larger than b3's 2.65 fF: its 2 fF switch node and 0.5 fF of switch junction leave 2.1 fF of step
XS10 c10 b0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42 um per unit: R_on C about 4 ps
Cc10 c10 vss 2f ; switch node: 5 um, estimated
XT10 c10 vt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off-state tie (see the bank's notes): minimum W, least junction on the switch node; L = 0.5 um, a quarter of XTD: about 0.55 uA at tt, 0.4 uA at ss
XC11 y1 c11 sky130_fd_pr__cap_mim_m3_1 w=1.09 l=1.09 m=2 ; b1: two 3.1 fF units: 4.1 fF of step past its 3 fF off-state node
XS11 c11 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42 um per unit: R_on C about 4 ps
Cc11 c11 vss 2f ; switch node: 10 um, estimated
XT11 c11 vt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off-state tie (see the bank's notes): minimum W, least junction on the switch node; L = 0.5 um, a quarter of XTD: about 0.55 uA at tt, 0.4 uA at ss
XC12 y1 c12 sky130_fd_pr__cap_mim_m3_1 w=1.034 l=1.034 m=4 ; b2: four 2.8 fF units: 8.3 fF of step
XS12 c12 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42 um per unit: R_on C about 4 ps
Cc12 c12 vss 2f ; switch node: 15 um, estimated
XT12 c12 vt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off-state tie (see the bank's notes): minimum W, least junction on the switch node; L = 0.5 um, a quarter of XTD: about 0.55 uA at tt, 0.4 uA at ss
XC13 y1 c13 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 ; b3: eight 2.65 fF units (1 x 1 um): 16.5 fF of step
XS13 c13 b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42 um per unit: R_on C about 4 ps
Cc13 c13 vss 2f ; switch node: 20 um, estimated
XT13 c13 vt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off-state tie (see the bank's notes): minimum W, least junction on the switch node; L = 0.5 um, a quarter of XTD: about 0.55 uA at tt, 0.4 uA at ss
XCF2 y2 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 ; fixed 5.4 fF: with devices (about 30 fF) and wire, about 45 fF on the node
XC20 y2 c20 sky130_fd_pr__cap_mim_m3_1 w=1.18 l=1.18 m=1 ; b0: one 3.5 fF unit, larger than b3's 2.65 fF: its 2 fF switch node and 0.5 fF of switch junction leave 2.1 fF of step
XS20 c20 b0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42 um per unit: R_on C about 4 ps
Cc20 c20 vss 2f ; switch node: 5 um, estimated
XT20 c20 vt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off-state tie (see the bank's notes): minimum W, least junction on the switch node; L = 0.5 um, a quarter of XTD: about 0.55 uA at tt, 0.4 uA at ss
XC21 y2 c21 sky130_fd_pr__cap_mim_m3_1 w=1.09 l=1.09 m=2 ; b1: two 3.1 fF units: 4.1 fF of step past its 3 fF off-state node
XS21 c21 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42 um per unit: R_on C about 4 ps
Cc21 c21 vss 2f ; switch node: 10 um, estimated
XT21 c21 vt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off-state tie (see the bank's notes): minimum W, least junction on the switch node; L = 0.5 um, a quarter of XTD: about 0.55 uA at tt, 0.4 uA at ss
XC22 y2 c22 sky130_fd_pr__cap_mim_m3_1 w=1.034 l=1.034 m=4 ; b2: four 2.8 fF units: 8.3 fF of step
XS22 c22 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42 um per unit: R_on C about 4 ps
Cc22 c22 vss 2f ; switch node: 15 um, estimated
XT22 c22 vt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off-state tie (see the bank's notes): minimum W, least junction on the switch node; L = 0.5 um, a quarter of XTD: about 0.55 uA at tt, 0.4 uA at ss
XC23 y2 c23 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 ; b3: eight 2.65 fF units (1 x 1 um): 16.5 fF of step
XS23 c23 b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42 um per unit: R_on C about 4 ps
Cc23 c23 vss 2f ; switch node: 20 um, estimated
XT23 c23 vt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off-state tie (see the bank's notes): minimum W, least junction on the switch node; L = 0.5 um, a quarter of XTD: about 0.55 uA at tt, 0.4 uA at ss
XTP vt vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; tie bias: a long pfet held on, 2.3 uA at tt, 1.7 uA at ss (scratch op); gate on vss, not on the DAC's vsp, so the DAC's fine steps see no added load
XTD vt vt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; tie diode: four units of the tie device, so each tie carries 1/4 of XTP's current
Cvt vt vss 5f  ; vt to the twelve ties along the three banks: 40 um, estimated
Cb0 b0 vss 5f  ; b0 to the three banks: 40 um, estimated
Cb1 b1 vss 5f  ; b1: 40 um
Cb2 b2 vss 5f  ; b2: 40 um
Cb3 b3 vss 5f  ; b3: 40 um

* ---- output: y2 through two inverters; dummies on y0 and y1 ---------------------------------------------------
XBP0 o1 y2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 ; first buffer, small: light load on the ring node
XBN0 o1 y2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 ; first buffer nfet
XBP1 out o1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives about 20 fF (TSPC clk, obuf in, wire) with 40 ps edges
XBN1 out o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second buffer nfet
XDP0 d0 y0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 ; dummy load on y0
XDN0 d0 y0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 ; dummy load on y0
XDP1 d1 y1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 ; dummy load on y1
XDN1 d1 y1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 ; dummy load on y1
* ---- estimated wire loads -------------------------------------------------------------------------------------
Cy0 y0 vss 6f  ; ring node: 30 um of routing, estimated
Cy1 y1 vss 6f  ; ring node: 30 um, estimated
Cy2 y2 vss 6f  ; ring node: 30 um, estimated
Cp0 p0 vss 2f  ; stack node: 5 um, estimated
Cp1 p1 vss 2f  ; stack node: 5 um
Cp2 p2 vss 2f  ; stack node: 5 um
Cn0 n0 vss 2f  ; stack node: 5 um
Cn1 n1 vss 2f  ; stack node: 5 um
Cn2 n2 vss 2f  ; stack node: 5 um
Cm0 m0 vss 2f  ; stack node: 5 um
Cm1 m1 vss 2f  ; stack node: 5 um
Cm2 m2 vss 2f  ; stack node: 5 um
Co1 o1 vss 2f  ; buffer node: 5 um
Cd0 d0 vss 2f  ; dummy output: 5 um
Cd1 d1 vss 2f  ; dummy output: 5 um
Cout out vss 3f  ; out inside the cell: 15 um
Cvsn vsn vss 5f  ; vsn: 40 um along the three stages
Cvsp vsp vss 5f  ; vsp: 40 um along the three stages
Cen en vss 3f  ; en: 20 um
.ends yl_ring
