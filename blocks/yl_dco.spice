* yl_dco: the DCO level: yl_idac drives the starving gates of yl_ring. Connects leaves only.
* Ports: vdda vss, vbn (from yl_bias), r0 r1 (coarse range), f0..f6 (fine), b0..b3 (band), t0 t1 t2 (tracking
*        current, 12 fine LSB a step, 4 at start), en, out (to yl_div2 clk and yl_obuf in). Code inputs come from
*        kit buf_2 cells on vddd.
.subckt yl_dco vdda vss vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 b0 b1 b2 b3 t0 t1 t2 en out
Xdac vdda vss vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 vsn vsp yl_idac
Xring vdda vss vsn vsp b0 b1 b2 b3 en out yl_ring
Cvsn vsn vss 5f  ; vsn from the DAC to the ring: 40 um, estimated
Cvsp vsp vss 5f  ; vsp from the DAC to the ring: 40 um, estimated
* code nets inside the IP (floorplan about 150 x 100 um, yl_analog): from the IP's edge, where the logic's kit
* cells drive them, to the DAC's switches about 50 um (range, fine), to the ring's banks past the DAC about 70 um
* (band, en); about 0.1 fF/um of metal 2, estimated (the ring adds its own 40 um of band wire inside)
Cw_r0 r0 vss 5f  ; range: 50 um to the DAC
Cw_r1 r1 vss 5f  ; range: 50 um
Cw_f0 f0 vss 5f  ; fine: 50 um to the DAC
Cw_f1 f1 vss 5f  ; fine: 50 um
Cw_f2 f2 vss 5f  ; fine: 50 um
Cw_f3 f3 vss 5f  ; fine: 50 um
Cw_f4 f4 vss 5f  ; fine: 50 um
Cw_f5 f5 vss 5f  ; fine: 50 um
Cw_f6 f6 vss 5f  ; fine: 50 um
Cw_b0 b0 vss 7f  ; band: 70 um past the DAC to the ring
Cw_b1 b1 vss 7f  ; band: 70 um
Cw_b2 b2 vss 7f  ; band: 70 um
Cw_b3 b3 vss 7f  ; band: 70 um
Cw_t0 t0 vss 5f  ; tracking: 50 um to the DAC
Cw_t1 t1 vss 5f  ; tracking: 50 um
Cw_t2 t2 vss 5f  ; tracking: 50 um
Cw_en en vss 7f  ; en: 70 um to the ring's stage 0
.ends yl_dco
