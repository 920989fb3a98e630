* ------------------------------------------------------------------------------------------------------------------
* yl_idac.spice   DCO current DAC: range, fine and tracking
* ------------------------------------------------------------------------------------------------------------------
.subckt yl_idac vdda vss vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 vsn vsp

* ---- bias filter: 100 kohm, 5 pF and the segments' 7 pF of gate, corner 0.13 MHz under the loop's 2 MHz ----------
XRF vbn vbf vss sky130_fd_pr__res_high_po_0p35 l=108 ; 108 x 0.35 um high-po: about 100 kohm at tt; with the gates, tau about 1.2 us (the sequencer waits 1 us)
XCF vbf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50     ; 5.0 pF (2 fF/um2 on 50 x 50 um)

* ---- range decode on vdda: r0t, r0b, r1t, r1b --------------------------------------------------------------------
* Make before break: the drivers rise fast and fall slowly (about 0.4 ns into 40 fF of switch gates), so a segment's
* two steering switches overlap on every range change.
XIA0 r0n r0 vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 ; r0n = not r0: 4x the minimum inverter, for XIC0 and XID0
XIB0 r0n r0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; 4x the minimum
XIC0 r0t r0n vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; r0t = r0: fast rise (about 0.1 ns), 5x the first cut's for the switches' 20 um of gate
XID0 r0t r0n vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.61 as=0.61 pd=5.0 ps=5.0 ; slow fall, about 0.4 ns: make before break (5x in W, as XIC0)
XIE0 r0b r0 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; r0b = not r0: fast rise
XIF0 r0b r0 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.61 as=0.61 pd=5.0 ps=5.0 ; slow fall
XIA1 r1n r1 vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 ; as XIA0
XIB1 r1n r1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   ; as XIB0
XIC1 r1t r1n vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; as XIC0
XID1 r1t r1n vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.61 as=0.61 pd=5.0 ps=5.0     ; as XID0
XIE1 r1b r1 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58    ; as XIE0
XIF1 r1b r1 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.61 as=0.61 pd=5.0 ps=5.0      ; as XIF0

* ---- cascode bias: vcas about 0.83 V at tt -----------------------------------------------------------------------
* Keep the segments' drains (vcas less a cascode's VGS: 0.13 to 0.21 V at range 3, ff to ss) above their 0.1 V
* saturation voltage; the cascodes stay saturated down to vpr = vcas - Vth, about 0.35 V (vpr is 0.58 V at range 2, tt).
XKS kp vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 16 units, 20 uA: 8x the first cut's, for the 8x cascode array (see XKD)
XKP kp kp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; pfet diode of the bias unit, 2.5 uA a unit as before
XKM vcas kp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 copy into the vcas diode
XKD vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 m=8 ad=0.17 as=0.17 pd=1.78 ps=1.78 ; narrow, long diode: VGS about Vth + 0.3 V at 2.5 uA a unit; 8 units hold vcas (5 pF of cascode gates) to a 40 ns recovery after a range step's kick and cut XKS's noise at 1 MHz (ff) by 3.5 dB (an RC on vcas instead left a 0.7 us tail on every range step)

* ---- coarse range: 1.25 uA units, cascoded, steered into vpr or vdda ---------------------------------------------
* Keep every segment conducting whatever the code: its drain, the only node that reaches vbf through Cgd, then holds
* still when the range changes (R9: switched segments that left triode, and vpr's steps, kicked vbf).
XNR sr vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=112 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 112 units + XNRh's 4, always on: I_r = 116, 172, 236, 293 units for r = 0..3, 8x the first cut's, whose segments and vpr diode set half the DCO's noise at 1 MHz with the 1 GHz code in range 1 (ff)
XCR vpr vcas sr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=112 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode: weak inversion, VGS about 0.5 V
XNRh sr vbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 ; 4 units as 8 half units (same L, half W), always on: whole units ran ranges 0 and 2 1.4 to 2.4 % high
XCRh vpr vcas sr vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 ; cascode of the half units
XNA sa vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=56 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 56 units with r0
XCA ra vcas sa vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=56 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; cascode
XSA vpr r0t ra vss sky130_fd_pr__nfet_01v8 w=4 m=2 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; range switch: 8 um, 70 uA at range 3, tt, under 10 uA a um: drops < 50 mV
XSAd vdda r0b ra vss sky130_fd_pr__nfet_01v8 w=4 m=2 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; its pair: into vdda when r0 = 0
XNB sb vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=120 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 120 units with r1
XCB rb vcas sb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=120 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; cascode
XSB vpr r1t rb vss sky130_fd_pr__nfet_01v8 w=8 m=2 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; range switch: 16 um, 150 uA at tt
XSBd vdda r1b rb vss sky130_fd_pr__nfet_01v8 w=8 m=2 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; its pair: into vdda when r1 = 0
XNC sc vbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 ; 1 unit as 2 half units, with r0 and r1 (range 3: 116 + 56 + 120 + 1 = 293; 4 units left range 3, band 0 a 12.46 % fine span at ss, 125 C)
XCC rc vcas sc vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 ; cascode
XSC1 vpr r0t rc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; r0 and r1 in series, an AND: 1.3 uA, minimum
XSC2 rc1 r1t rc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; second of the pair
XSC3 vdda r0b rc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; into vdda when r0 = 0 (or r1 = 0: XSC4)
XSC4 vdda r1b rc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; parallel to XSC3: the OR of the complements
XPR vpr vpr vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=64 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode for I_r: 64 units, 145 to 366 uA at tt (2.3 to 5.8 uA a unit, as the first cut's 8 units with the tracking mirror)

* ---- base: 7/16 x I_r into vsn ------------------------------------------------------------------------------------
XPB vsn vpr vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 28 units, 7/16 of the vpr diode: 3.5 first-cut units of I_r, 63 uA at range 0, tt (range 0, band 0 near 690 MHz at tt, f_max >= 1050 MHz at ss, -40 C)

* ---- fine reference: I_q = 24, 44, 116, 320 units for r = 0..3, into vpf --------------------------------------------
* The fine share grows with the range because the ring's f(I) compresses at high current (f ~ I^0.7 at range 0,
* I^0.4 at range 3): it holds the fine span in % of f.
XQ0 sq0 vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always on: 24 units, 4x the first cut's 6 (5 gave an 11.8 % span at range 0, ss, 125 C): a quarter of the fine reference's noise against the fine current
XKQ0 vpf vcas sq0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode, as XCR
XQ1 sq1 vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; with r0: 20 units
XKQ1 qa vcas sq1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; cascode
XQ2 sq2 vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=92 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; with r1: 92 units (18 and 21 of the first cut's 61-unit diode gave 11.1 and 12.4 % at range 2, band 0, ss, 125 C)
XKQ2 qb vcas sq2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=92 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode
XQ3 sq3 vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=184 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; with r0 and r1: 184 units, 320 at range 3 (164 and 174 gave 12.43 and 12.46 % of span at range 3, band 0, ss, 125 C with the tracking current exact; the first cut's 66 of 75 gave 11.6 %)
XKQ3 qc vcas sq3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=184 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode
XSQ1 vpf r0t qa vss sky130_fd_pr__nfet_01v8 m=2 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; range switch: 4 um, 25 uA: drops < 20 mV
XSQ1d vdda r0b qa vss sky130_fd_pr__nfet_01v8 m=2 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; its pair: into vdda when r0 = 0
XSQ2 vpf r1t qb vss sky130_fd_pr__nfet_01v8 m=2 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; range switch
XSQ2d vdda r1b qb vss sky130_fd_pr__nfet_01v8 m=2 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; its pair: into vdda when r1 = 0
XSQ3 vpf r0t qc1 vss sky130_fd_pr__nfet_01v8 m=2 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; r0 and r1 in series: an AND, 8 um for 230 uA at tt
XSQ4 qc1 r1t qc vss sky130_fd_pr__nfet_01v8 m=2 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; second of the pair
XSQ5 vdda r0b qc vss sky130_fd_pr__nfet_01v8 m=2 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; into vdda when r0 = 0 (or r1 = 0: XSQ6)
XSQ6 vdda r1b qc vss sky130_fd_pr__nfet_01v8 m=2 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; in parallel with XSQ5
XPF vpf vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=244 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 244 fine units of 1 / 2 um, a unit I_q / 244 (the first cut's fine unit on 4x I_q); 1 / 2 um units set vpf's settling after a range step

* ---- fine bits: 2^k units of 1 / 2 um pfet, LSB = I_q / 61 into the 1:2 vsn diode --------------------------------
XF0 d0 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; bit 0: 1 unit
XF1 d1 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; bit 1: 2 units
XF2 d2 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; bit 2: 4 units
XF3 d3 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; bit 3: 8 units
XF4 d4 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit 4: 16 units
XF5 d5 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit 5: 32 units
XF6 d6 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit 6: 64 units

* ---- steering (R14): each pair sized for its current at range 3 --------------------------------------------------
* Keep 13 uA a um or less in every switch: bit 6's drops 67 mV at range 3, fine 127, ss, so its source stays
* saturated (V_SD 0.345 V against V_dsat 0.290 V).
* Dump the off side into vsd, a copy of the vsn diode that carries a copy of the base: a bit's drain then stays put
* across mid-scale and 0 -> 127 (a dump to vss moved it by 0.2 V, the step's slow tail).
XT0 d0 gt0 vsn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; to vsn when f0 = 1: 1.4 uA at range 3, tt, minimum: 3 uA a um
XT1 d1 gt1 vsn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; to vsn when f1 = 1: 2.7 uA at range 3, tt, minimum: 6 uA a um
XT2 d2 gt2 vsn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; to vsn when f2 = 1: 5.4 uA at range 3, tt, minimum: 13 uA a um
XT3 d3 gt3 vsn vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; to vsn when f3 = 1: 10.8 uA at range 3, tt: 13 uA a um
XT4 d4 gt4 vsn vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   ; to vsn when f4 = 1: 21.6 uA at range 3, tt: 13 uA a um
XT5 d5 gt5 vsn vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3     ; to vsn when f5 = 1: 43.2 uA at range 3, tt: 13 uA a um
XT6 d6 gt6 vsn vdda sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 ; to vsn when f6 = 1: 86.4 uA at range 3, tt: 13 uA a um
XU0 d0 gu0 vsd vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; to vsd when f0 = 0: as XT0
XU1 d1 gu1 vsd vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; to vsd when f1 = 0: as XT1
XU2 d2 gu2 vsd vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; to vsd when f2 = 0: as XT2
XU3 d3 gu3 vsd vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; to vsd when f3 = 0: as XT3
XU4 d4 gu4 vsd vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   ; to vsd when f4 = 0: as XT4
XU5 d5 gu5 vsd vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3     ; to vsd when f5 = 0: as XT5
XU6 d6 gu6 vsd vdda sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 ; to vsd when f6 = 0: as XT6

* ---- tracking current (C2): 12, 24, 48 fine units steered into vsn or vsd ---------------------------------------
* A step adds 12 fine units, the fine bits' own 1 / 2 um pfet on vpf: the same ratio at every range, corner and
* temperature, and the same path as a fine bit, so a step settles as a fine step does. (A 12:7 nfet mirror into vpr,
* the first cut, took several ns through vtn's and vpr's poles, and its weak-inversion ratio read 9.9 fine LSB a step
* at ss, -40 C, where this path reads 11.1.) The off side dumps into vsd, as the fine bits' does: the arrays' drains stay put.
XA0 e0 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; t0: 12 fine units
XA1 e1 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; t1: 24 fine units
XA2 e2 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 m=48 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; t2: 48 fine units
XTA0 e0 gv0 vsn vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1    ; to vsn when t0 = 1: 16 uA at range 3, tt: 13 uA a um, as the fine switches
XTA1 e1 gv1 vsn vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  ; to vsn when t1 = 1: 32 uA: 13 uA a um
XTA2 e2 gv2 vsn vdda sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 ; to vsn when t2 = 1: 65 uA: 13 uA a um
XUA0 e0 gw0 vsd vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1    ; to vsd when t0 = 0: as XTA0
XUA1 e1 gw1 vsd vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  ; to vsd when t1 = 0: as XTA1
XUA2 e2 gw2 vsd vdda sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 ; to vsd when t2 = 0: as XTA2
XDD vsd vsd vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; dump diode: a copy of XDN
XPD vsd vpr vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; a copy of XPB: vsd carries the base plus the dumped bits, vsn the base plus the steered bits

* ---- switch drivers on vdda: a cross-coupled NOR pair a bit ------------------------------------------------------
* Let a gate rise (switch off) only once the other is low (switch on): a pfet switch with its source near 1 V
* conducts only below about 0.2 V of gate, so skewed inverters still broke before they made.
XBP0 nb0 f0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    ; nb = not f: minimum inverter, 2x the nfet
XBN0 nb0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; minimum
XGA0 gt0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; NOR pull-down: f = 1 turns XT0 on
XGB0 gt0 gu0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; NOR pull-down: gu high (XU0 off) holds XT0 on
XGC0 gp0 f0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; NOR pull-up, series pair: 2x the nfets
XGD0 gt0 gu0 gp0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; second of the pair: gt rises only once gu is low
XHA0 gu0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as XGA0, from nb: f = 0 turns XU0 on
XHB0 gu0 gt0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as XGB0
XHC0 hp0 nb0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGC0
XHD0 gu0 gt0 hp0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; as XGD0: gu rises only once gt is low
XBP1 nb1 f1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    ; nb = not f: minimum inverter, 2x the nfet
XBN1 nb1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; minimum
XGA1 gt1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; NOR pull-down: f = 1 turns XT1 on
XGB1 gt1 gu1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; NOR pull-down: gu high (XU1 off) holds XT1 on
XGC1 gp1 f1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; NOR pull-up, series pair: 2x the nfets
XGD1 gt1 gu1 gp1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; second of the pair: gt rises only once gu is low
XHA1 gu1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as XGA1, from nb: f = 0 turns XU1 on
XHB1 gu1 gt1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as XGB1
XHC1 hp1 nb1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGC1
XHD1 gu1 gt1 hp1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; as XGD1: gu rises only once gt is low
XBP2 nb2 f2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    ; nb = not f: minimum inverter, 2x the nfet
XBN2 nb2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; minimum
XGA2 gt2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; NOR pull-down: f = 1 turns XT2 on
XGB2 gt2 gu2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; NOR pull-down: gu high (XU2 off) holds XT2 on
XGC2 gp2 f2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; NOR pull-up, series pair: 2x the nfets
XGD2 gt2 gu2 gp2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; second of the pair: gt rises only once gu is low
XHA2 gu2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as XGA2, from nb: f = 0 turns XU2 on
XHB2 gu2 gt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as XGB2
XHC2 hp2 nb2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGC2
XHD2 gu2 gt2 hp2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; as XGD2: gu rises only once gt is low
XBP3 nb3 f3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    ; nb = not f: minimum inverter, 2x the nfet
XBN3 nb3 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; minimum
XGA3 gt3 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; NOR pull-down: f = 1 turns XT3 on
XGB3 gt3 gu3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; NOR pull-down: gu high (XU3 off) holds XT3 on
XGC3 gp3 f3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; NOR pull-up, series pair: 2x the nfets
XGD3 gt3 gu3 gp3 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; second of the pair: gt rises only once gu is low
XHA3 gu3 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as XGA3, from nb: f = 0 turns XU3 on
XHB3 gu3 gt3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as XGB3
XHC3 hp3 nb3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGC3
XHD3 gu3 gt3 hp3 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; as XGD3: gu rises only once gt is low
XBP4 nb4 f4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    ; nb = not f: minimum inverter, 2x the nfet
XBN4 nb4 f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; minimum
XGA4 gt4 f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; NOR pull-down: f = 1 turns XT4 on
XGB4 gt4 gu4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; NOR pull-down: gu high (XU4 off) holds XT4 on
XGC4 gp4 f4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; NOR pull-up, series pair: 2x the nfets
XGD4 gt4 gu4 gp4 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; second of the pair: gt rises only once gu is low
XHA4 gu4 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as XGA4, from nb: f = 0 turns XU4 on
XHB4 gu4 gt4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as XGB4
XHC4 hp4 nb4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XGC4
XHD4 gu4 gt4 hp4 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; as XGD4: gu rises only once gt is low
XBP5 nb5 f5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    ; nb = not f: minimum inverter, 2x the nfet
XBN5 nb5 f5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; minimum
XGA5 gt5 f5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; NOR pull-down: f = 1 turns XT5 on (2x for the wider switch)
XGB5 gt5 gu5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; NOR pull-down: gu high (XU5 off) holds XT5 on
XGC5 gp5 f5 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; NOR pull-up, series pair: 2x the nfets
XGD5 gt5 gu5 gp5 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; second of the pair: gt rises only once gu is low
XHA5 gu5 nb5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; as XGA5, from nb: f = 0 turns XU5 on
XHB5 gu5 gt5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; as XGB5
XHC5 hp5 nb5 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; as XGC5
XHD5 gu5 gt5 hp5 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; as XGD5: gu rises only once gt is low
XBP6 nb6 f6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    ; nb = not f: minimum inverter, 2x the nfet
XBN6 nb6 f6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; minimum
XGA6 gt6 f6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; NOR pull-down: f = 1 turns XT6 on (2x for the wider switch)
XGB6 gt6 gu6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; NOR pull-down: gu high (XU6 off) holds XT6 on
XGC6 gp6 f6 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; NOR pull-up, series pair: 2x the nfets
XGD6 gt6 gu6 gp6 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; second of the pair: gt rises only once gu is low
XHA6 gu6 nb6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; as XGA6, from nb: f = 0 turns XU6 on
XHB6 gu6 gt6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; as XGB6
XHC6 hp6 nb6 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; as XGC6
XHD6 gu6 gt6 hp6 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; as XGD6: gu rises only once gt is low

* ---- tracking switch drivers: t0 as bit 4's NOR pair, t1 and t2 as bit 5's (their switches 2.52 and 5.04 um) ----
XBPT0 nv0 t0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    ; as XBP4 (bit 4's driver)
XBNT0 nv0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; as XBN4 (bit 4's driver)
XGAT0 gv0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; as XGA4 (bit 4's driver)
XGBT0 gv0 gw0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as XGB4 (bit 4's driver)
XGCT0 gq0 t0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; as XGC4 (bit 4's driver)
XGDT0 gv0 gw0 gq0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; as XGD4 (bit 4's driver)
XHAT0 gw0 nv0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as XHA4 (bit 4's driver)
XHBT0 gw0 gv0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as XHB4 (bit 4's driver)
XHCT0 hq0 nv0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XHC4 (bit 4's driver)
XHDT0 gw0 gv0 hq0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; as XHD4 (bit 4's driver)
XBPT1 nv1 t1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    ; as XBP5 (bit 5's driver)
XBNT1 nv1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; as XBN5 (bit 5's driver)
XGAT1 gv1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; as XGA5 (bit 5's driver)
XGBT1 gv1 gw1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; as XGB5 (bit 5's driver)
XGCT1 gq1 t1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; as XGC5 (bit 5's driver)
XGDT1 gv1 gw1 gq1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; as XGD5 (bit 5's driver)
XHAT1 gw1 nv1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; as XHA5 (bit 5's driver)
XHBT1 gw1 gv1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; as XHB5 (bit 5's driver)
XHCT1 hq1 nv1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; as XHC5 (bit 5's driver)
XHDT1 gw1 gv1 hq1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; as XHD5 (bit 5's driver)
XBPT2 nv2 t2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    ; as XBP5 (bit 5's driver)
XBNT2 nv2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; as XBN5 (bit 5's driver)
XGAT2 gv2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; as XGA5 (bit 5's driver)
XGBT2 gv2 gw2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; as XGB5 (bit 5's driver)
XGCT2 gq2 t2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; as XGC5 (bit 5's driver)
XGDT2 gv2 gw2 gq2 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; as XGD5 (bit 5's driver)
XHAT2 gw2 nv2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; as XHA5 (bit 5's driver)
XHBT2 gw2 gv2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; as XHB5 (bit 5's driver)
XHCT2 hq2 nv2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; as XHC5 (bit 5's driver)
XHDT2 gw2 gv2 hq2 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; as XHD5 (bit 5's driver)

* ---- outputs: vsn and vsp diodes, 1/2 of the ring's starving devices ---------------------------------------------
XDN vsn vsn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 1/2 of the ring's XSN (6 um), same L and type: twice the old 1:4 diode's gm (fine step was 2.3 to 6.4 ns)
XCN vsp vsn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; copy of XDN for vsp
XDP vsp vsp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 1/2 of the ring's XSP (8 um), same L and type

* ---- wire loads, estimated ---------------------------------------------------------------------------------------
C_vbf vbf vss 10f  ; 100 um from the filter to every segment gate
C_vpr vpr vss 8f   ; 70 um across the pfet array
C_qa qa vss 2f     ; 5 um
C_qb qb vss 2f     ; 5 um
C_qc qc vss 2f     ; 5 um
C_qc1 qc1 vss 2f   ; 5 um
C_vpf vpf vss 8f   ; 80 um across the fine and tracking arrays
C_vsn vsn vss 3f   ; 20 um inside the DAC
C_vsp vsp vss 3f   ; 20 um inside the DAC
C_ra ra vss 2f     ; 5 um
C_rb rb vss 2f     ; 5 um
C_vcas vcas vss 10f ; 100 um to every cascode gate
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
C_r0t r0t vss 8f   ; 80 um to both range arrays (4x the segments)
C_r1t r1t vss 8f   ; 80 um
C_r0b r0b vss 8f   ; 80 um
C_r1b r1b vss 8f   ; 80 um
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
C_e2 e2 vss 3f     ; 20 um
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
