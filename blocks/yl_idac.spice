* yl_idac: the DCO's current DAC: 2-bit coarse range (x1, x1.5, x2.25, x3.375) times a base current, plus a
* 7-bit binary fine DAC; it sets the ring's starving gates.
* Ports: vdda vss, vbn (from yl_bias: gate of its 20 uA diode, 2 um x 16 / 1 um nfet_01v8), r0 r1 (range), f0..f6
*        (fine, f0 the LSB; more code = more current = higher frequency), all from kit buf_2 cells on vddd;
*        vsn, vsp (to yl_ring: gates of its starving nfets and pfets, never filtered).
* Meets: fine span >= 12.5% at the most compressed points, vsn/vsp settling within 2 ns of a fine-code change
*        (benches/idac.sp); coarse ranges that cover the nine process x temperature points (benches/dco.sp).
* Path: vbn -> RC filter (res_high_po, MIM) -> vbf -> range segments (nfet) -> vpr (pfet diode, I_r = 16, 24, 36,
*       54 units of 1.25 uA) -> base pfet (14/8 I_r) into vsn; vbf -> the fine reference's own range segments
*       (I_q = 5, 10, 23, 66 units) -> vpf (diode of 122 fine units) -> fine pfets (2^k units, steered) into vsn;
*       vsn (nfet_01v8_lvt diode, 1/4 of the ring's starving nfet) -> vsp (pfet diode fed by a copy of vsn, 1/4 of
*       the ring's starving pfet). Fine LSB = I_q / 122; full scale 127 I_q / 122.
* The fine share of the base current grows with the range (0.18, 0.24, 0.37, 0.70 of 14/8 I_r at full scale)
* because the ring's f(I) compresses at high current (f ~ I^0.7 in range 0, I^0.4 in range 3): it holds the fine
* span near 12.5% of f where the ring is most compressed (ss, 125 C) and lets it grow where it is linear.
.subckt yl_idac vdda vss vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 vsn vsp

* --- bias filter: 100 kohm and 5 pF, corner 0.32 MHz, below the loop's 2 MHz bandwidth; no DC current flows
XRF vbn vbf vss sky130_fd_pr__res_high_po_0p35 l=108 ; 108 um x 0.35 um high-po: about 100 kohm at tt
XCF vbf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5.0 pF (2 fF/um2 on 50 x 50 um)
* --- coarse range: 2 um / 1 um nfet_01v8 units, the bias diode's unit (1.25 uA each at the bias's 20 uA)
XNR vpr vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 16 units: x1 (20 uA), always on
XNA ra vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 8 units: +0.5 with r0
XNB rb vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 units: +1.25 with r1
XNC rc vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 units: +0.625 with r0 and r1 (total 3.375)
XSA vpr r0 ra vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; range switch: drops < 50 mV at 10 uA
XSB vpr r1 rb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; range switch, 25 uA
XSC1 vpr r0 rc1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; r0 and r1 in series: an AND
XSC2 rc1 r1 rc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second of the pair
XPR vpr vpr vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode for I_r = 20..68 uA: 8 units
* --- base: 14 units of the diode's 8 = 1.75 I_r into vsn (strong inversion, table gmid pfet_01v8 L=1)
XPB vsn vpr vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 14 units: 1.75 I_r (35 uA in range 0): range 0, band 0 near 690 MHz at tt and f_max >= 1050 MHz at ss, -40 C
* --- fine reference: its own range segments on vbf (1.25 uA units) into vpf, a diode of mf fine units. The ring's
*     f(I) compresses at high current (f ~ I^0.7 at range 0, ~I^0.4 at range 3), so the fine share of the base
*     current grows with the range to hold the fine span in % of f: I_q = 5, 10, 23, 66 units for r = 0..3.
XQ0 vpf vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always on
XQ1 qa vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; with r0
XQ2 qb vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=18 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; with r1
XQ3 qc vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=38 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; with r0 and r1
XSQ1 vpf r0 qa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; range switch: drops < 20 mV at 10 uA
XSQ2 vpf r1 qb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; range switch
XSQ3 vpf r0 qc1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; r0 and r1 in series: an AND
XSQ4 qc1 r1 qc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second of the pair
XPF vpf vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 m=122 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 122 fine units: LSB = I_q / 122 (51 nA in range 0); L = 4 um for matching and output resistance
* --- fine bits: 2^k units of 1 um / 4 um pfet each, steered to vsn (f = 1) or to vss (f = 0)
XF0 d0 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit 0: 1 unit
XF1 d1 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit 1: 2 units
XF2 d2 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit 2: 4 units
XF3 d3 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit 3: 8 units
XF4 d4 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit 4: 16 units
XF5 d5 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit 5: 32 units
XF6 d6 vpf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit 6: 64 units
XT0 d0 fb0 vsn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; steer to vsn when f0 = 1; minimum: at most 3 uA
XT1 d1 fb1 vsn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XT0
XT2 d2 fb2 vsn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XT0
XT3 d3 fb3 vsn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XT0
XT4 d4 fb4 vsn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XT0
XT5 d5 fb5 vsn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XT0
XT6 d6 fb6 vsn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XT0
XU0 d0 f0 vss vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; dump to vss when f0 = 0: the source stays on
XU1 d1 f1 vss vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XU0
XU2 d2 f2 vss vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XU0
XU3 d3 f3 vss vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XU0
XU4 d4 f4 vss vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XU0
XU5 d5 f5 vss vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XU0
XU6 d6 f6 vss vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XU0
* inverters for fb (on vdda): minimum size, they only drive one 0.42 um gate
XIP0 fb0 f0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 2x the nfet: equal edges
XIN0 fb0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XIP1 fb1 f1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as XIP0
XIN1 fb1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XIN0
XIP2 fb2 f2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as XIP0
XIN2 fb2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XIN0
XIP3 fb3 f3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as XIP0
XIN3 fb3 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XIN0
XIP4 fb4 f4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as XIP0
XIN4 fb4 f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XIN0
XIP5 fb5 f5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as XIP0
XIN5 fb5 f5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XIN0
XIP6 fb6 f6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as XIP0
XIN6 fb6 f6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as XIN0
* --- outputs: vsn diode (1/M of a ring starving nfet), and its copy into the vsp diode (1/M of a ring pfet)
XDN vsn vsn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1/4 of the ring's XSN (6 um): same L and type; gm about 0.3 mS at 40 uA (table gmid nfet_01v8_lvt L=0.35): settles vsn in well under 2 ns
XCN vsp vsn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; copy of XDN for vsp
XDP vsp vsp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1/4 of the ring's XSP (8 um): same L and type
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
C_rc rc vss 2f     ; 5 um
C_rc1 rc1 vss 2f   ; 5 um
C_d0 d0 vss 2f     ; 5 um
C_d1 d1 vss 2f     ; 5 um
C_d2 d2 vss 2f     ; 5 um
C_d3 d3 vss 2f     ; 10 um
C_d4 d4 vss 2f     ; 15 um
C_d5 d5 vss 3f     ; 20 um
C_d6 d6 vss 4f     ; 30 um
C_fb0 fb0 vss 2f   ; 5 um
C_fb1 fb1 vss 2f   ; 5 um
C_fb2 fb2 vss 2f   ; 5 um
C_fb3 fb3 vss 2f   ; 5 um
C_fb4 fb4 vss 2f   ; 5 um
C_fb5 fb5 vss 2f   ; 5 um
C_fb6 fb6 vss 2f   ; 5 um
.ends yl_idac
