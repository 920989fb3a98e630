* ------------------------------------------------------------------------------------------------------------------
* yl_analog.spice   the whole analog part of yerlock
* ------------------------------------------------------------------------------------------------------------------
* Wire loads: lengths from a floorplan of about 150 x 100 um (bias and DAC beside the ring, dividers and TDC on the
* other side of the ring's output), estimated until the IP is drawn.
.subckt yl_analog vdda vddd vss ref_in clk_out refo divo
+ pd ring_en r0 r1 f0 f1 f2 f3 f4 f5 f6 b0 b1 b2 b3 t0 t1 t2 m0 m1 m2 m3 tdc_rst div_rst
+ sign ph0 ph1 ph2 ph3 ph4 ph5 ph6 c0 c1 c2 c3 c4 c5 h

* ---- reference buffer: to the PFD's ref and the logic's clock inverter -------------------------------------------
Xref vddd vss ref_in refo yl_refbuf
Cw_ref refo vss 6f ; wire: 60 um from the reference pad side to the PFD and the clock inverter

* ---- bias and DCO on vdda ----------------------------------------------------------------------------------------
Xbias vdda vss pd vbn yl_bias
Cw_pd pd vss 3f   ; wire: 30 um from the IP's edge (the logic's kit cell) to the bias
Cw_vbn vbn vss 3f ; wire: 30 um from the bias to the DAC's filter
Xdco vdda vss vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 b0 b1 b2 b3 t0 t1 t2 ring_en dco yl_dco
Cw_dco dco vss 5f ; wire: 40 um from the ring's buffer to the divider and the output buffer

* ---- output buffer and feedback divider on vddd: div to the PFD, divo to the logic's div_i -----------------------
Xobuf vddd vss dco clk_out yl_obuf
Xdiv vddd vss dco m0 m1 m2 m3 div_rst div divo yl_div
Cw_div div vss 5f ; wire: 50 um from the divider's retiming flip-flop to the PFD

* ---- TDC: PFD, gated ring and counter; en and st stay inside -----------------------------------------------------
Xtdc vddd vss refo div tdc_rst en st sign ph0 ph1 ph2 ph3 ph4 ph5 ph6 c0 c1 c2 c3 c4 c5 h yl_tdc
Cw_trst tdc_rst vss 5f ; wire: 50 um from the IP's edge (the logic's kit cell) to the TDC; its outputs carry 30 um each inside the leaves

* ---- decoupling: 80 pF on each supply, three quarters damped (R13) -----------------------------------------------
* Give vddd as much as vdda: with less, its own resonance rises into the band (40 pF: about 780 MHz, a hand estimate
* of the lumped network, not a run) and its bursts reach the ring through the shared vss pin.
* Keep every bench's decoupling equal to these two instances.
Xdeca vdda vss yl_decap c_pf=80
Xdecd vddd vss yl_decap c_pf=80

.ends yl_analog
