* ------------------------------------------------------------------------------------------------------------------
* yl_bias.spice   20 uA beta-multiplier reference, temperature-flattened
* ------------------------------------------------------------------------------------------------------------------
.subckt yl_bias vdda vss pd vbn

* ---- core: beta multiplier, I_p ----------------------------------------------------------------------------------
XMN1 vbi vbi vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 32/1 um: moderate inversion at 20 uA (table gmid nfet_01v8 L=1); L = 1 um for matching and flicker
XMN2 vpb vbi ns vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=64 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; K = 4 x MN1: dVGS = n UT ln 4 plus a strong-inversion part, across RS
XRS ns vss vss sky130_fd_pr__res_high_po_1p41 l=10                                         ; high-po 1.41 x 10 um, about 2.5 kohm: I_p = 20 uA at tt, 27 C; wide for matching and low 1/f
XMP3 vpb vpb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode 16/1 um at 20 uA: strong inversion (table gmid pfet_01v8 L=1), good mirror matching
XMP4 vbi vpb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror of MP3 into MN1: equal branch currents

* ---- start-up ----------------------------------------------------------------------------------------------------
XMPS1 st pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; W/L 0.02: well under 1 uA, so MNS2 (W/L 4) wins once running; off when pd = 1
XMNS2 st vbi vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 1/8 of MN1: pulls st to about 0 V once the reference runs
XMNS3 vpb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; start-up kick: tens of uA while st is high, off in operation

* ---- VGS / R branch: I_c = VGS_A / RC, falling as I_p rises with temperature -------------------------------------
XMP6 dd vpb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; copy of I_p / 2 (10 uA) into MNA
XMNA dd gg vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=64 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 128/1 um lvt at 10 uA: weak inversion, VGS about 0.43 V, -0.7 mV/K; low for MNB's headroom at ss, -40 C
XMNB vpc dd gg vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; loop device: I_c into RC at a VGS of about 0.55 V, dd near 1.2 V
XRC gg vss vss sky130_fd_pr__res_high_po_0p35 l=46                                          ; high-po 0.35 x 46 um, about 43 kohm: I_c = 10 uA at tt, 27 C
XMP7 vpc vpc vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode for I_c, 64/1 um: |VGS| under 1 V at 10 uA at ss, -40 C (table gmid pfet_01v8 L=1), vpc above gg + MNB's VDSsat

* ---- output: I_p / 2 + I_c into the 20 uA diode ------------------------------------------------------------------
XMP5 vbn vpb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; half of MP3: I_p / 2
XMP8 vbn vpc vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as MP7: I_c
XMNO vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 20 uA output diode: the unit the DAC mirrors

* ---- power-down: pd = 1 pulls vbn, vbi, st to 0 V and vpb, vpc to vdda -------------------------------------------
XMPD1 vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; minimum: only leakage to hold once MP5 and MP8 are off
XMPD2 st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; keeps the start-up kick off
XMPD3 vpb pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; turns MP3 to MP6 off
XMPD4 vpc pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; turns MP7 and MP8 off
XMPD5 vbi pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; holds the core at zero
XMPI pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   ; pdb inverter on vdda: 2x the nfet, speed not needed
XMNI pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; pdb inverter: minimum

* ---- wire loads, estimated ---------------------------------------------------------------------------------------
C_vbn vbn vss 3f ; 20 um inside the cell
C_vbi vbi vss 3f ; 20 um across the core
C_vpb vpb vss 3f ; 20 um across the pfet row
C_vpc vpc vss 2f ; 10 um
C_dd dd vss 2f   ; 10 um
C_gg gg vss 2f   ; 10 um, MNA to RC
C_ns ns vss 2f   ; 10 um, MN2 to RS
C_st st vss 2f   ; 10 um, start-up branch
C_pdb pdb vss 2f ; 10 um
C_pd pd vss 2f   ; 10 um inside the cell

.ends yl_bias
