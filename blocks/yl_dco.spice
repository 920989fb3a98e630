* ------------------------------------------------------------------------------------------------------------------
* yl_dco.spice   DCO level: yl_idac driving yl_ring
* ------------------------------------------------------------------------------------------------------------------
.subckt yl_dco vdda vss vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 b0 b1 b2 b3 t0 t1 t2 en out

* ---- leaves ------------------------------------------------------------------------------------------------------
Xdac vdda vss vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 vsn vsp yl_idac
Xring vdda vss vsn vsp b0 b1 b2 b3 en out yl_ring
Cvsn vsn vss 5f ; vsn from the DAC to the ring: 40 um, estimated
Cvsp vsp vss 5f ; vsp from the DAC to the ring: 40 um, estimated

* ---- code nets from the IP's edge: about 0.1 fF/um of metal 2, estimated -----------------------------------------
Cw_r0 r0 vss 5f ; range: 50 um to the DAC
Cw_r1 r1 vss 5f ; range: 50 um
Cw_f0 f0 vss 5f ; fine: 50 um to the DAC
Cw_f1 f1 vss 5f ; fine: 50 um
Cw_f2 f2 vss 5f ; fine: 50 um
Cw_f3 f3 vss 5f ; fine: 50 um
Cw_f4 f4 vss 5f ; fine: 50 um
Cw_f5 f5 vss 5f ; fine: 50 um
Cw_f6 f6 vss 5f ; fine: 50 um
Cw_b0 b0 vss 7f ; band: 70 um past the DAC to the ring, which adds its own 40 um inside
Cw_b1 b1 vss 7f ; band: 70 um
Cw_b2 b2 vss 7f ; band: 70 um
Cw_b3 b3 vss 7f ; band: 70 um
Cw_t0 t0 vss 5f ; tracking: 50 um to the DAC
Cw_t1 t1 vss 5f ; tracking: 50 um
Cw_t2 t2 vss 5f ; tracking: 50 um
Cw_en en vss 7f ; en: 70 um to the ring's stage 0

.ends yl_dco
