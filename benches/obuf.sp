obuf: yl_obuf into 50 fF at 1 GHz from the ring's output stage, and yl_refbuf at 50 MHz from a 1 ns edge
* ------------------------------------------------------------------------------------------------------------------
* obuf.sp   yl_obuf at 1 GHz and yl_refbuf at 50 MHz
* ------------------------------------------------------------------------------------------------------------------
.include $ROOT/blocks/yl_div.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- supplies: ideal sources behind the package (1 nH, 1 ohm a pin), the IP's decoupling (80 pF) -----------------
vsupa vsa 0 {vdd}
lsupa vsa vla 1n
rsupa vla vdda 1
Xdeca vdda vss yl_decap c_pf=80
vsupd vsd 0 {vdd}
lsupd vsd vld 1n
rsupd vld vddd 1
Xdecd vddd vss yl_decap c_pf=80
lsups 0 vsl 1n
rsups vsl vss 1
vmo vddd vddd_o 0 ; meter for yl_obuf's supply current
vmr vddd vddd_r 0 ; meter for yl_refbuf's supply current

* ---- the ring's out: 1 GHz, 80 ps edges, from 50 ohm into a copy of yl_ring's output stage on vdda ---------------
vring rs 0 pulse(0 {vdd} 0.3n 80p 80p 420p 1n)
rring rs rg 50
crg rg vss 6f                                                                               ; the ring node's wire (yl_ring Cy2)
XBP0 o1 rg vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; yl_ring's first buffer
XBN0 o1 rg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 ; yl_ring's first buffer
co1 o1 vss 2f                                                                               ; yl_ring Co1
XBP1 ring o1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; yl_ring's out driver
XBN1 ring o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; yl_ring's out driver
cring ring vss 8f                                                                           ; out: 15 um in yl_ring (3 fF), 40 um to yl_div and yl_obuf (yl_analog, 5 fF)

* ---- yl_div on the ring's out, running at M = 10; m static from the logic's buf_2 cells --------------------------
vlo los 0 0
vhi his 0 {vdd}
rlo los lo 50
rhi his hi 50
xblo lo vss vss vddd vddd dlo sky130_fd_sc_hd__buf_2
xbhi hi vss vss vddd vddd dhi sky130_fd_sc_hd__buf_2
* Hold the divider's rst high through the operating point and release it at 0.2 ns, before the ring's first edge: a
* running TSPC divider has no DC state, and its operating point fell back to a transient one that cost two thirds of
* the run.
vrst rsts 0 pwl(0 {vdd} 0.15n {vdd} 0.2n 0)
rrst rsts rsti 50
xbrst rsti vss vss vddd vddd drst sky130_fd_sc_hd__buf_2
xdiv vddd vss ring dlo dhi dlo dhi drst dout doutl yl_div
cdout dout vss 5f ; wire: 50 um to the PFD (yl_analog's Cw_div)
xdlog doutl vss vss vddd vddd doutl_k sky130_fd_sc_hd__buf_1 ; the logic's div_i pin (doutl's wire is in yl_div)

* ---- the block and its load, clk_out's pad wire ------------------------------------------------------------------
xob vddd_o vss ring clk_out yl_obuf
cload clk_out 0 50f ; clk_out's pad wire

* ---- reference: 50 MHz, 1 ns edges, from 50 ohm into yl_refbuf ---------------------------------------------------
vref rfs 0 pulse(0 {vdd} 5n 1n 1n 9n 20n)
rref rfs refin 50
xrb vddd_r vss refin ref yl_refbuf
* its loads: yl_pfd's ref (the PFD held in reset, div low) with 60 um of wire, and the logic's clock inverter
cref ref vss 6f ; wire: 60 um to the PFD and the clock inverter (yl_analog's Cw_ref)
xpfd vddd vss ref dlo pen pst psign dhi yl_pfd
xclkinv ref 0 0 vddd vddd lclk sky130_fd_sc_hd__inv_2
clclk lclk 0 5f ; the logic's clock net

* ---- run: trap; the maximum step is set in the .control block ----------------------------------------------------
.option method=trap
.control
set num_threads=1
* 10 ps maximum step: 100 points a 1 GHz cycle, 6 to 9 on a 10-90% edge (against 5 ps at tt 27 C and ff -40 C: duty
* within 0.02 points, edges up to 1 ps slower, powers within 0.2%); 26 ns: to the end of the reference's first cycle
tran 1p 26n 0 10p
let vh = v(vsd)[0]/2
let vlo = 0.2*vh
let vhi = 1.8*vh
* yl_obuf, cycle 11
meas tran or1 when v(clk_out)=$&vh rise=11
meas tran of1 when v(clk_out)=$&vh fall=1 td=$&or1
meas tran or2 when v(clk_out)=$&vh rise=1 td=$&of1
meas tran ir1 when v(ring)=$&vh rise=11
meas tran if1 when v(ring)=$&vh fall=1 td=$&ir1
meas tran ir2 when v(ring)=$&vh rise=1 td=$&if1
meas tran r10 when v(clk_out)=$&vlo rise=1 td=$&of1
meas tran r90 when v(clk_out)=$&vhi rise=1 td=$&r10
meas tran f90 when v(clk_out)=$&vhi fall=1 td=$&or2
meas tran f10 when v(clk_out)=$&vlo fall=1 td=$&f90
let oend = or1 + 10n
meas tran io avg i(vmo) from=$&or1 to=$&oend
meas tran oin find v(clk_out) at=$&oend
let duty_pct = 100*(of1 - or1)/(or2 - or1)
let in_duty_pct = 100*(if1 - ir1)/(ir2 - ir1)
let rise_ps = (r90 - r10)*1e12
let fall_ps = (f10 - f90)*1e12
let power_mw = 2*vh*io*1e3 + 0*oin
* yl_refbuf, first reference cycle (rising at 5 ns, falling at 15 ns)
meas tran tir when v(refin)=$&vh rise=1
meas tran tor when v(ref)=$&vh rise=1 td=$&tir
meas tran tif when v(refin)=$&vh fall=1 td=$&tir
meas tran tof when v(ref)=$&vh fall=1 td=$&tif
meas tran b10 when v(ref)=$&vlo rise=1 td=$&tir
meas tran b90 when v(ref)=$&vhi rise=1 td=$&b10
meas tran c90 when v(ref)=$&vhi fall=1 td=$&tif
meas tran c10 when v(ref)=$&vlo fall=1 td=$&c90
let refbuf_delay_ns = max(tor - tir, tof - tif)*1e9
let refbuf_rise_ps = (b90 - b10)*1e12
let refbuf_fall_ps = (c10 - c90)*1e12
let refbuf_duty_pct = 100*(tof - tor)/20n
let rend = tir + 20n
meas tran ir avg i(vmr) from=$&tir to=$&rend
meas tran rin find v(ref) at=$&rend
let refbuf_power_uw = 2*vh*ir*1e6 + 0*rin
echo "duty_pct = $&duty_pct"
echo "in_duty_pct = $&in_duty_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "power_mw = $&power_mw"
echo "refbuf_delay_ns = $&refbuf_delay_ns"
echo "refbuf_rise_ps = $&refbuf_rise_ps"
echo "refbuf_fall_ps = $&refbuf_fall_ps"
echo "refbuf_duty_pct = $&refbuf_duty_pct"
echo "refbuf_power_uw = $&refbuf_power_uw"
.endc
.end
