* yl_idac: the DCO's current DAC: 2-bit coarse range (base plus tracking at its mid code: x1, x1.50, x2.23, x3.30)
* times a base current, a 7-bit binary fine DAC and a 3-bit tracking current; it sets the ring's starving gates.
* Ports: vdda vss, vbn (from yl_bias: gate of its 20 uA diode, 2 um x 16 / 1 um nfet_01v8), r0 r1 (range), f0..f6
*        (fine, f0 the LSB; more code = more current = higher frequency), t0 t1 t2 (tracking, t0 the LSB, 12 fine
*        LSB a step; the logic starts it at 4 and steps it in lock: the architecture's C2), all from kit buf_2 cells
*        on vddd; vsn, vsp (to yl_ring: gates of its starving nfets and pfets, never filtered).
* Meets: fine span >= 12.5% at the most compressed points, vsn/vsp settling within 2 ns of a fine-code change, the
*        frequency within 0.1% of final within 200 ns of a range step (benches/idac.sp); coarse ranges that cover
*        the nine process x temperature points (benches/dco.sp); a tracking step of 12 fine LSB that settles within
*        a reference cycle and leaves vbf still (benches/idac.sp), and 7 steps that span the 1 GHz code's drift from
*        -40 to 125 C (benches/dco.sp).
* Path: vbn -> RC filter (res_high_po, MIM) -> vbf -> range segments (nfet, cascoded, steered) -> vpr (pfet diode,
*       I_r = 14.5, 21.5, 29.5, 37 units of 1.25 uA) -> base pfet (28/8 of vpr's current) into vsn; vbf -> the fine reference's own
*       range segments (I_q = 6, 11, 29, 75 units) -> vpf (diode of 61 fine units) -> fine pfets (2^k units,
*       steered to vsn or to the dump diode vsd) into vsn; vsn (nfet_01v8_lvt diode, 1/2 of the ring's starving
*       nfet) -> vsp (pfet diode fed by a copy of vsn, 1/2 of the ring's starving pfet). Fine LSB = I_q / 61
*       into the 1:2 diode, the same share of the ring's current as I_q / 122 into the former 1:4 diode. The
*       tracking current: 2, 4, 8 fine units on vpf steered into an nfet diode whose 12:7 mirror sinks from vpr:
*       12 fine units of base a step; 48 at t = 4, which I_r gives up (16, 24, 36, 54 before the tracking current).
* The fine share of the base current grows with the range (0.22, 0.27, 0.48, 0.83 of the base at full scale)
* because the ring's f(I) compresses at high current (f ~ I^0.7 in range 0, I^0.4 in range 3): it holds the fine
* span near 12.5% of f where the ring is most compressed (ss, 125 C) and lets it grow where it is linear.
.subckt yl_idac vdda vss vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 vsn vsp

* --- bias filter: 100 kohm and 5 pF, corner 0.32 MHz, below the loop's 2 MHz bandwidth; no DC current flows
XRF vbn vbf vss sky130_fd_pr__res_high_po_0p35 l=108 ; 108 um x 0.35 um high-po: about 100 kohm at tt
XCF vbf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5.0 pF (2 fF/um2 on 50 x 50 um)
* --- range decode on vdda: r0t/r0b and r1t/r1b, complementary, both from vdda (r0 and r1 arrive from vddd).
*     Make-before-break: the four driving inverters rise fast (1 um pfet) and fall slowly (0.42 um / 1 um nfet, about
*     0.4 ns into their 8 fF of switch gates), so a segment's two steering switches overlap on every change
XIA0 r0n r0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; r0n = not r0: minimum inverter, 2x the nfet
XIB0 r0n r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XIC0 r0t r0n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; r0t = r0: fast rise (about 0.1 ns)
XID0 r0t r0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; slow fall (about 0.4 ns): make before break
XIE0 r0b r0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; r0b = not r0: fast rise
XIF0 r0b r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; slow fall
XIA1 r1n r1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as XIA0
XIB1 r1n r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XIB0
XIC1 r1t r1n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XIC0
XID1 r1t r1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XID0
XIE1 r1b r1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XIE0
XIF1 r1b r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XIF0
* --- cascode bias: 2 units of 1.25 uA from vbf into a pfet diode, mirrored 1:1 into a long nfet diode: vcas about
*     0.83 V at tt. The segments' drains sit at vcas minus a cascode's VGS: 0.13 to 0.21 V at range 3 over ff, tt,
*     ss (operating point), above their 0.1 V saturation voltage in weak inversion; the cascodes stay saturated down
*     to vpr = vcas - Vth (about 0.35 V; vpr is 0.49 V at range 3, tt and ss)
XKS kp vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 units: 2.5 uA
XKP kp kp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pfet diode of the bias unit
XKM vcas kp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 copy into the vcas diode
XKD vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.17 as=0.17 pd=1.78 ps=1.78 ; narrow, long diode: VGS about Vth + 0.3 V at 2.5 uA
* --- coarse range: 2 um / 1 um nfet_01v8 units, the bias diode's unit (1.25 uA each at the bias's 20 uA). Every
*     segment conducts whatever the code and sits under a cascode (gate vcas, same units at L = 0.5 um) whose
*     drain a make-before-break pair steers into the diode vpr or into vdda. The segments' drains, the only nodes
*     that reach vbf through Cgd, then hold still when the range changes and when vpr moves with it (R9: switched
*     segments that left triode, and vpr's 0.1 V steps on the always-on segment's drain, kicked vbf)
XNR sr vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 14 units and XNRh's half, always on: I_r = 14.5, 21.5, 29.5, 37 units for r = 0..3, the former 16, 24, 36, 54 less the tracking current's share at t = 4 (13.7 fine units x I_q / 61 into vpr: 14.65, 21.53, 29.48, 37.14 wanted)
XCR vpr vcas sr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; its cascode: weak inversion, VGS about 0.5 V
XNRh sr vbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half a unit (same L, half W), always on: with whole units range 0 and 2 ran 2.4 and 1.4 % over their former base
XCRh vpr vcas sr vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; its cascode's half
XNA sa vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 7 units with r0
XCA ra vcas sa vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode
XSA vpr r0t ra vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; range switch: drops < 50 mV at 10 uA
XSAd vdda r0b ra vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; its pair: into vdda when r0 = 0
XNB sb vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 15 units with r1
XCB rb vcas sb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode
XSB vpr r1t rb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; range switch, 19 uA
XSBd vdda r1b rb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; its pair: into vdda when r1 = 0
XNC sc vbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half a unit with r0 and r1 (range 3: 14.5 + 7 + 15 + 0.5 = 37)
XCC rc vcas sc vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode
XSC1 vpr r0t rc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; r0 and r1 in series: an AND (0.6 uA: minimum)
XSC2 rc1 r1t rc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; second of the pair
XSC3 vdda r0b rc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; into vdda when r0 = 0 (or r1 = 0: XSC4)
XSC4 vdda r1b rc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; in parallel with XSC3: the OR of the complements
XPR vpr vpr vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode for I_r plus the tracking mirror, 20..68 uA at t = 4: 8 units
* --- base: 28 units of the diode's 8 = 3.5 x (I_r + tracking) into vsn (strong inversion, table gmid pfet_01v8 L=1)
XPB vsn vpr vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 28 units: 3.5 x the vpr diode's current (70 uA in range 0 at t = 4) into the 1:2 vsn diode, i.e. 1.75 I_r a ring-quarter as before: range 0, band 0 near 690 MHz at tt and f_max >= 1050 MHz at ss, -40 C
* --- fine reference: its own range segments on vbf (1.25 uA units) into vpf, a diode of mf fine units. The ring's
*     f(I) compresses at high current (f ~ I^0.7 at range 0, ~I^0.4 at range 3), so the fine share of the base
*     current grows with the range to hold the fine span in % of f: I_q = 6, 11, 29, 75 units for r = 0..3.
XQ0 sq0 vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always on: 6 units (5 gave an 11.8% span at range 0, ss, 125 C)
XKQ0 vpf vcas sq0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode, as XCR
XQ1 sq1 vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; with r0
XKQ1 qa vcas sq1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode
XQ2 sq2 vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=23 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; with r1: 23 units (18 gave 11.1%, 21 gave 12.4% at range 2, band 0, ss, 125 C)
XKQ2 qb vcas sq2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=23 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode
XQ3 sq3 vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=41 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; with r0 and r1: 41 units, range 3 at 75 (66 gave 11.6% at range 3, ss, 125 C)
XKQ3 qc vcas sq3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=41 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode
XSQ1 vpf r0t qa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; range switch: drops < 20 mV at 10 uA
XSQ1d vdda r0b qa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; its pair: into vdda when r0 = 0
XSQ2 vpf r1t qb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; range switch
XSQ2d vdda r1b qb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; its pair: into vdda when r1 = 0
XSQ3 vpf r0t qc1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; r0 and r1 in series: an AND
XSQ4 qc1 r1t qc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second of the pair
XSQ5 vdda r0b qc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into vdda when r0 = 0 (or r1 = 0: XSQ6)
XSQ6 vdda r1b qc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; in parallel with XSQ5
XPF vpf vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=61 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 61 fine units of 1 um / 2 um: a unit carries I_q / 61 (2 LSB' worth of the former 1 / 4 um units in the same W/L and half the area): vpf's gate area, which set its settling after a range step, is a quarter of 122 + 254 units of 1 / 4 um
* --- fine bits: 2^k units of 1 um / 2 um pfet each (LSB = I_q / 61 into the 1:2 vsn diode: the same share of the
*     ring's current as the old I_q / 122 into its 1:4 diode), at the reference's current density, steered to vsn
*     (f = 1) or to vsd (f = 0). L = 2 um: 2 um2 a LSB (4 um2 before the 1:2 diode, 8 um2 in the first cut of it)
XF0 d0 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit 0: 1 unit
XF1 d1 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit 1: 2 units
XF2 d2 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit 2: 4 units
XF3 d3 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit 3: 8 units
XF4 d4 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit 4: 16 units
XF5 d5 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit 5: 32 units
XF6 d6 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit 6: 64 units
* --- steering (R14): each bit's pair sized for its current at range 3 (2^k x 1.35 uA at tt, 86 uA for bit 6): at most
*     13 uA a um in every bit (minimum size for bits 0 to 2), 67 mV across bit 6's on switch at range 3, fine 127, ss
*     (operating point; 0.13 V at twice the density), so the sources keep saturation there (V_SD 0.345 V against
*     V_dsat 0.290 V). The off side dumps into vsd, a copy of the vsn diode that also carries a copy of the base
*     current: vsd at code c equals vsn at code 127 - c, so a bit's drain (and its source's operating point) stays
*     put when the code crosses mid-scale or steps 0 -> 127, and moves by tens of mV on small steps elsewhere; a
*     dump to vss moved it by 0.2 V (the step's slow tail)
XT0 d0 gt0 vsn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to vsn when f0 = 1: 1.4 uA at range 3, tt, minimum: 3 uA a um
XT1 d1 gt1 vsn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to vsn when f1 = 1: 2.7 uA at range 3, tt, minimum: 6 uA a um
XT2 d2 gt2 vsn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to vsn when f2 = 1: 5.4 uA at range 3, tt, minimum: 13 uA a um
XT3 d3 gt3 vsn vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; to vsn when f3 = 1: 10.8 uA at range 3, tt: 13 uA a um
XT4 d4 gt4 vsn vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; to vsn when f4 = 1: 21.6 uA at range 3, tt: 13 uA a um
XT5 d5 gt5 vsn vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 ; to vsn when f5 = 1: 43.2 uA at range 3, tt: 13 uA a um
XT6 d6 gt6 vsn vdda sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 ; to vsn when f6 = 1: 86.4 uA at range 3, tt: 13 uA a um
XU0 d0 gu0 vsd vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to vsd when f0 = 0: as XT0
XU1 d1 gu1 vsd vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to vsd when f1 = 0: as XT1
XU2 d2 gu2 vsd vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to vsd when f2 = 0: as XT2
XU3 d3 gu3 vsd vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; to vsd when f3 = 0: as XT3
XU4 d4 gu4 vsd vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; to vsd when f4 = 0: as XT4
XU5 d5 gu5 vsd vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 ; to vsd when f5 = 0: as XT5
XU6 d6 gu6 vsd vdda sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 ; to vsd when f6 = 0: as XT6
* --- tracking current (the architecture's C2): 2, 4 and 8 fine units on vpf (t0, t1, t2; code t, 0..7, mid 4 at
*     start), steered by make-before-break pairs into the nfet diode vtn or its dump copy vtd; vtn's mirror (12:7)
*     sinks from vpr, so the base (3.5 x the vpr diode's current, on vsn and on vsd alike) grows by
*     3.5 x 12/7 x 2 = 12 fine units a step at every range, corner and temperature (ratios of like devices). Nothing
*     is added on vsn or vsd: the arrays steered straight to vsn (first cut) put their drains on it and the fine
*     step's settling at ss went from 1.14 to 2.29 ns. At t = 4 the tracking current is 48 fine units of the base:
*     I_r (14.5, 21.5, 29.5, 37 units) is the former 16, 24, 36, 54 less that share, so the vpr diode carries
*     within 1 % of its former current. 7 steps =
*     84 fine LSB against the 1 GHz code's drift from -40 to 125 C (up to 80 codes at ss, 125 C); a step (12)
*     stays under the quarter span (32) that sets it off. A step moves vtn and vpr (tau about 2 to 3 ns on vpr's
*     48 gate units), not vpf or vbf (R9)
XA0 e0 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; t0: 2 fine units
XA1 e1 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; t1: 4 fine units
XA2 e2 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; t2: 8 fine units
XTA0 e0 gv0 vtn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to vtn when t0 = 1: 2.7 uA at range 3, tt, minimum
XTA1 e1 gv1 vtn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to vtn when t1 = 1: 5.4 uA, minimum: 13 uA a um
XTA2 e2 gv2 vtn vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; to vtn when t2 = 1: 10.8 uA: 13 uA a um
XUA0 e0 gw0 vtd vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to vtd when t0 = 0: as XTA0
XUA1 e1 gw1 vtd vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to vtd when t1 = 0: as XTA1
XUA2 e2 gw2 vtd vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; to vtd when t2 = 0: as XTA2
XTN vtn vtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tracking diode: 7 units of the range segments' 2 / 1 um nfet (0.2 to 3 uA a unit over ranges and corners)
XTM vpr vtn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; its mirror, 12:7, sinks from vpr beside the range segments: drain at vpr (about 0.5 V), saturated
XTD vtd vtd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dump: a copy of XTN, so a t bit's array drain stays put when it switches
XDD vsd vsd vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; dump diode: a copy of XDN
XPD vsd vpr vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a copy of XPB: vsd carries the base current plus the dumped bits, vsn the base plus the steered bits
* --- switch drivers on vdda (one supply for both gates of a pair): a cross-coupled NOR pair per bit, gt = NOR(f, gu)
*     and gu = NOR(nb, gt) with nb = not f. A pfet switch whose source sits near 1 V conducts only while its gate is
*     below about 0.2 V, so skewed inverters still broke before they made (the turning-off gate leaves 0 V at once,
*     the turning-on one reaches it last). Here a gate may rise (switch off) only once the other is low (switch on):
*     the pair makes before it breaks whatever the edge rates, and f from the kit buffers on vddd drives no switch
XBP0 nb0 f0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; nb = not f: minimum inverter, 2x the nfet
XBN0 nb0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XGA0 gt0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR pull-down: f = 1 turns XT0 on
XGB0 gt0 gu0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR pull-down: gu high (XU0 off) holds XT0 on
XGC0 gp0 f0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NOR pull-up, series pair: 2x the nfets
XGD0 gt0 gu0 gp0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; second of the pair: gt rises only once gu is low
XHA0 gu0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XGA0, from nb: f = 0 turns XU0 on
XHB0 gu0 gt0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XGB0
XHC0 hp0 nb0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGC0
XHD0 gu0 gt0 hp0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGD0: gu rises only once gt is low
XBP1 nb1 f1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; nb = not f: minimum inverter, 2x the nfet
XBN1 nb1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XGA1 gt1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR pull-down: f = 1 turns XT1 on
XGB1 gt1 gu1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR pull-down: gu high (XU1 off) holds XT1 on
XGC1 gp1 f1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NOR pull-up, series pair: 2x the nfets
XGD1 gt1 gu1 gp1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; second of the pair: gt rises only once gu is low
XHA1 gu1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XGA1, from nb: f = 0 turns XU1 on
XHB1 gu1 gt1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XGB1
XHC1 hp1 nb1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGC1
XHD1 gu1 gt1 hp1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGD1: gu rises only once gt is low
XBP2 nb2 f2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; nb = not f: minimum inverter, 2x the nfet
XBN2 nb2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XGA2 gt2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR pull-down: f = 1 turns XT2 on
XGB2 gt2 gu2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR pull-down: gu high (XU2 off) holds XT2 on
XGC2 gp2 f2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NOR pull-up, series pair: 2x the nfets
XGD2 gt2 gu2 gp2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; second of the pair: gt rises only once gu is low
XHA2 gu2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XGA2, from nb: f = 0 turns XU2 on
XHB2 gu2 gt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XGB2
XHC2 hp2 nb2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGC2
XHD2 gu2 gt2 hp2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGD2: gu rises only once gt is low
XBP3 nb3 f3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; nb = not f: minimum inverter, 2x the nfet
XBN3 nb3 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XGA3 gt3 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR pull-down: f = 1 turns XT3 on
XGB3 gt3 gu3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR pull-down: gu high (XU3 off) holds XT3 on
XGC3 gp3 f3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NOR pull-up, series pair: 2x the nfets
XGD3 gt3 gu3 gp3 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; second of the pair: gt rises only once gu is low
XHA3 gu3 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XGA3, from nb: f = 0 turns XU3 on
XHB3 gu3 gt3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XGB3
XHC3 hp3 nb3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGC3
XHD3 gu3 gt3 hp3 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGD3: gu rises only once gt is low
XBP4 nb4 f4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; nb = not f: minimum inverter, 2x the nfet
XBN4 nb4 f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XGA4 gt4 f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR pull-down: f = 1 turns XT4 on
XGB4 gt4 gu4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR pull-down: gu high (XU4 off) holds XT4 on
XGC4 gp4 f4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NOR pull-up, series pair: 2x the nfets
XGD4 gt4 gu4 gp4 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; second of the pair: gt rises only once gu is low
XHA4 gu4 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XGA4, from nb: f = 0 turns XU4 on
XHB4 gu4 gt4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XGB4
XHC4 hp4 nb4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGC4
XHD4 gu4 gt4 hp4 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGD4: gu rises only once gt is low
XBP5 nb5 f5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; nb = not f: minimum inverter, 2x the nfet
XBN5 nb5 f5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XGA5 gt5 f5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NOR pull-down: f = 1 turns XT5 on (2x for the wider switch)
XGB5 gt5 gu5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NOR pull-down: gu high (XU5 off) holds XT5 on
XGC5 gp5 f5 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; NOR pull-up, series pair: 2x the nfets
XGD5 gt5 gu5 gp5 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; second of the pair: gt rises only once gu is low
XHA5 gu5 nb5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGA5, from nb: f = 0 turns XU5 on
XHB5 gu5 gt5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGB5
XHC5 hp5 nb5 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; as XGC5
XHD5 gu5 gt5 hp5 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; as XGD5: gu rises only once gt is low
XBP6 nb6 f6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; nb = not f: minimum inverter, 2x the nfet
XBN6 nb6 f6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XGA6 gt6 f6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NOR pull-down: f = 1 turns XT6 on (2x for the wider switch)
XGB6 gt6 gu6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NOR pull-down: gu high (XU6 off) holds XT6 on
XGC6 gp6 f6 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; NOR pull-up, series pair: 2x the nfets
XGD6 gt6 gu6 gp6 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; second of the pair: gt rises only once gu is low
XHA6 gu6 nb6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGA6, from nb: f = 0 turns XU6 on
XHB6 gu6 gt6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGB6
XHC6 hp6 nb6 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; as XGC6
XHD6 gu6 gt6 hp6 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; as XGD6: gu rises only once gt is low
* --- tracking switch drivers: bit 4's cross-coupled NOR pair (minimum) for t0, t1 and t2
XBPT0 nv0 t0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as XBP4 (bit 4's driver)
XBNT0 nv0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XBN4 (bit 4's driver)
XGAT0 gv0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XGA4 (bit 4's driver)
XGBT0 gv0 gw0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XGB4 (bit 4's driver)
XGCT0 gq0 t0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGC4 (bit 4's driver)
XGDT0 gv0 gw0 gq0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGD4 (bit 4's driver)
XHAT0 gw0 nv0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XHA4 (bit 4's driver)
XHBT0 gw0 gv0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XHB4 (bit 4's driver)
XHCT0 hq0 nv0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XHC4 (bit 4's driver)
XHDT0 gw0 gv0 hq0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XHD4 (bit 4's driver)
XBPT1 nv1 t1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as XBP4 (bit 4's driver)
XBNT1 nv1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XBN4 (bit 4's driver)
XGAT1 gv1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XGA4 (bit 4's driver)
XGBT1 gv1 gw1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XGB4 (bit 4's driver)
XGCT1 gq1 t1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGC4 (bit 4's driver)
XGDT1 gv1 gw1 gq1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGD4 (bit 4's driver)
XHAT1 gw1 nv1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XHA4 (bit 4's driver)
XHBT1 gw1 gv1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XHB4 (bit 4's driver)
XHCT1 hq1 nv1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XHC4 (bit 4's driver)
XHDT1 gw1 gv1 hq1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XHD4 (bit 4's driver)
XBPT2 nv2 t2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as XBP4 (bit 4's driver)
XBNT2 nv2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XBN4 (bit 4's driver)
XGAT2 gv2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XGA4 (bit 4's driver)
XGBT2 gv2 gw2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XGB4 (bit 4's driver)
XGCT2 gq2 t2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGC4 (bit 4's driver)
XGDT2 gv2 gw2 gq2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGD4 (bit 4's driver)
XHAT2 gw2 nv2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XHA4 (bit 4's driver)
XHBT2 gw2 gv2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as XHB4 (bit 4's driver)
XHCT2 hq2 nv2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XHC4 (bit 4's driver)
XHDT2 gw2 gv2 hq2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XHD4 (bit 4's driver)
* --- outputs: vsn diode (1/M of a ring starving nfet), and its copy into the vsp diode (1/M of a ring pfet)
XDN vsn vsn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 1/2 of the ring's XSN (6 um): same L and type; twice the gm of the old 1:4 diode (settling of a fine step was 2.3 to 6.4 ns)
XCN vsp vsn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; copy of XDN for vsp
XDP vsp vsp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/2 of the ring's XSP (8 um): same L and type
* --- estimated wire loads
C_vbf vbf vss 2f   ; 10 um inside the filter
C_vpr vpr vss 5f   ; 40 um across the pfet array
C_qa qa vss 2f     ; 5 um
C_qb qb vss 2f     ; 5 um
C_qc qc vss 2f     ; 5 um
C_qc1 qc1 vss 2f   ; 5 um
C_vpf vpf vss 5f   ; 60 um across the fine array
C_vsn vsn vss 3f   ; 20 um inside the DAC
C_vsp vsp vss 3f   ; 20 um inside the DAC
C_ra ra vss 2f     ; 5 um
C_rb rb vss 2f     ; 5 um
C_vcas vcas vss 5f ; 40 um to every cascode gate
C_kp kp vss 2f     ; 5 um
C_sr sr vss 2f     ; 5 um
C_sa sa vss 2f     ; 5 um
C_sb sb vss 2f     ; 5 um
C_sc sc vss 2f     ; 5 um
C_rc rc vss 2f     ; 5 um
C_rc1 rc1 vss 2f   ; 5 um
C_sq0 sq0 vss 2f   ; 5 um
C_sq1 sq1 vss 2f   ; 5 um
C_sq2 sq2 vss 2f   ; 5 um
C_sq3 sq3 vss 2f   ; 5 um
C_r0n r0n vss 2f   ; 5 um
C_r1n r1n vss 2f   ; 5 um
C_r0t r0t vss 5f   ; 40 um to both range arrays
C_r1t r1t vss 5f   ; 40 um
C_r0b r0b vss 5f   ; 40 um
C_r1b r1b vss 5f   ; 40 um
C_d0 d0 vss 2f     ; 5 um
C_d1 d1 vss 2f     ; 5 um
C_d2 d2 vss 2f     ; 5 um
C_d3 d3 vss 2f     ; 10 um
C_d4 d4 vss 2f     ; 15 um
C_d5 d5 vss 3f     ; 20 um
C_d6 d6 vss 4f     ; 30 um
C_gt0 gt0 vss 2f   ; 5 um
C_gu0 gu0 vss 2f   ; 5 um
C_nb0 nb0 vss 2f   ; 5 um
C_gt1 gt1 vss 2f   ; 5 um
C_gu1 gu1 vss 2f   ; 5 um
C_nb1 nb1 vss 2f   ; 5 um
C_gt2 gt2 vss 2f   ; 5 um
C_gu2 gu2 vss 2f   ; 5 um
C_nb2 nb2 vss 2f   ; 5 um
C_gt3 gt3 vss 2f   ; 5 um
C_gu3 gu3 vss 2f   ; 5 um
C_nb3 nb3 vss 2f   ; 5 um
C_gt4 gt4 vss 2f   ; 5 um
C_gu4 gu4 vss 2f   ; 5 um
C_nb4 nb4 vss 2f   ; 5 um
C_gt5 gt5 vss 2f   ; 5 um
C_gu5 gu5 vss 2f   ; 5 um
C_nb5 nb5 vss 2f   ; 5 um
C_gt6 gt6 vss 2f   ; 5 um
C_gu6 gu6 vss 2f   ; 5 um
C_nb6 nb6 vss 2f   ; 5 um
C_gp0 gp0 vss 2f   ; 2 um
C_hp0 hp0 vss 2f   ; 2 um
C_gp1 gp1 vss 2f   ; 2 um
C_hp1 hp1 vss 2f   ; 2 um
C_gp2 gp2 vss 2f   ; 2 um
C_hp2 hp2 vss 2f   ; 2 um
C_gp3 gp3 vss 2f   ; 2 um
C_hp3 hp3 vss 2f   ; 2 um
C_gp4 gp4 vss 2f   ; 2 um
C_hp4 hp4 vss 2f   ; 2 um
C_gp5 gp5 vss 2f   ; 2 um
C_hp5 hp5 vss 2f   ; 2 um
C_gp6 gp6 vss 2f   ; 2 um
C_hp6 hp6 vss 2f   ; 2 um
C_vsd vsd vss 3f   ; 20 um along the switch row
C_e0 e0 vss 2f     ; 5 um
C_e1 e1 vss 2f     ; 5 um
C_e2 e2 vss 2f     ; 10 um
C_vtn vtn vss 3f   ; 20 um from the switches to the tracking diode and its mirror
C_vtd vtd vss 2f   ; 10 um
C_gv0 gv0 vss 2f   ; 5 um
C_gw0 gw0 vss 2f   ; 5 um
C_nv0 nv0 vss 2f   ; 5 um
C_gv1 gv1 vss 2f   ; 5 um
C_gw1 gw1 vss 2f   ; 5 um
C_nv1 nv1 vss 2f   ; 5 um
C_gv2 gv2 vss 2f   ; 5 um
C_gw2 gw2 vss 2f   ; 5 um
C_nv2 nv2 vss 2f   ; 5 um
C_gq0 gq0 vss 2f   ; 2 um
C_hq0 hq0 vss 2f   ; 2 um
C_gq1 gq1 vss 2f   ; 2 um
C_hq1 hq1 vss 2f   ; 2 um
C_gq2 gq2 vss 2f   ; 2 um
C_hq2 hq2 vss 2f   ; 2 um
.ends yl_idac
