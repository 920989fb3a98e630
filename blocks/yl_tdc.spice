* ------------------------------------------------------------------------------------------------------------------
* yl_tdc.spice   TDC level: PFD, gated ring and turn counter
* ------------------------------------------------------------------------------------------------------------------
.subckt yl_tdc vddd vss ref div rst en st sign ph0 ph1 ph2 ph3 ph4 ph5 ph6 c0 c1 c2 c3 c4 c5 h

* ---- leaves ------------------------------------------------------------------------------------------------------
XPFD vddd vss ref div en st sign rst yl_pfd
XGRO vddd vss en st rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 tap tapb yl_gro
XCNT vddd vss tap tapb st rst c0 c1 c2 c3 c4 c5 h yl_gcnt

* ---- wire loads, estimated ---------------------------------------------------------------------------------------
C1 rst vss 6f  ; 30 um between yl_gro and yl_gcnt
C2 tap vss 2f  ; 5 um between yl_gro and yl_gcnt
C3 tapb vss 2f ; 5 um between yl_gro and yl_gcnt

.ends yl_tdc
