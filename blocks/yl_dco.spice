* yl_dco: the DCO level: yl_idac drives the starving gates of yl_ring. Connects leaves only.
* Ports: vdda vss, vbn (from yl_bias), r0 r1 (coarse range), f0..f6 (fine), b0..b3 (band), en, out (to yl_div2
*        clk and yl_obuf in). Code inputs come from kit buf_2 cells on vddd.
.subckt yl_dco vdda vss vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 b0 b1 b2 b3 en out
Xdac vdda vss vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 vsn vsp yl_idac
Xring vdda vss vsn vsp b0 b1 b2 b3 en out yl_ring
Cvsn vsn vss 5f  ; vsn from the DAC to the ring: 40 um, estimated
Cvsp vsp vss 5f  ; vsp from the DAC to the ring: 40 um, estimated
.ends yl_dco
