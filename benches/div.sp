div: yl_div (yl_div2 then yl_divn) counting on out and outl, first edge after reset, delay and toggle limit
* ------------------------------------------------------------------------------------------------------------------
* div.sp   yl_div counting, first edge, delay and toggle limit
* ------------------------------------------------------------------------------------------------------------------
.include $ROOT/blocks/yl_div.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- run parameters: fsel picks the fast clock, mb0..mb3 the code M ----------------------------------------------
* Fast clock: 1.2 x the DCO's highest frequency at the corner's process (benches/dco.sp: 1.10 GHz at ss, 1.50 at tt,
* 2.15 at ff), rounded up: 1.7 GHz at the ss supply, 2.6 GHz at the ff supply, 2.0 GHz at tt (R3).
.param fsel=0 mb0=0 mb1=1 mb2=0 mb3=1
.param per = {fsel > 0.5 ? (vdd < 1.75 ? 1/1.7e9 : (vdd > 1.85 ? 1/2.6e9 : 1/2.0e9)) : 1n}
.param trst = {0.5n + 8.5*per - 0.15n}

* ---- supplies: ideal sources behind the package (1 nH + 1 ohm a pin), the IP's decoupling (80 pF) ----------------
vsup vs 0 {vdd}
lsup vs vl 1n
rsup vl vddd 1
Xdec vddd vss yl_decap c_pf=80
vsupa vsa 0 {vdd}
lsupa vsa vla 1n
rsupa vla vdda 1
Xdeca vdda vss yl_decap c_pf=80
lsups 0 vsl 1n
rsups vsl vss 1
vmeter vddd vddd_d 0 ; meter for yl_div's own supply current

* ---- clk, the ring's out: 60 ps edges from 50 ohm into a copy of yl_ring's output stage on vdda ------------------
* Reference the clk source to vss, as the ring node it stands for on the die: from ground its edge current rang the
* three pins' 1 nH against the bench's ground-referenced loads at about 45 GHz, up to 20 mV on every rail after each
* edge, a mode the die does not have, and the run took 2.3 x the CPU time.
vclk cs vss pulse(0 {vdd} 0.5n 60p 60p {per/2-60p} {per})
rclk cs y2 50
cy2 y2 vss 6f                                                                               ; the ring node's wire (yl_ring Cy2)
XBP0 o1 y2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; yl_ring's first buffer
XBN0 o1 y2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 ; yl_ring's first buffer
co1 o1 vss 2f                                                                               ; yl_ring Co1
XBP1 clk o1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; yl_ring's out driver
XBN1 clk o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; yl_ring's out driver
cclk clk vss 8f                                                                             ; out: 15 um in yl_ring (3 fF) and 40 um to the divider and the output buffer (yl_analog, 5 fF)
* clk's other load in the IP: yl_obuf, driving the SoC's 50 fF (to vss, as in the loop bench)
xob vddd vss clk clk_out yl_obuf
cob clk_out vss 50f

* ---- m and rst from the logic: 50 ohm sources into kit buf_2 cells on vddd ---------------------------------------
vm0 am0 0 {mb0*vdd}
vm1 am1 0 {mb1*vdd}
vm2 am2 0 {mb2*vdd}
vm3 am3 0 {mb3*vdd}
rm0 am0 bm0 50
rm1 am1 bm1 50
rm2 am2 bm2 50
rm3 am3 bm3 50
vrs ars 0 pwl(0 {vdd} {trst} {vdd} {trst+100p} 0)
rrs ars brs 50
xbm0 bm0 vss vss vddd vddd m0 sky130_fd_sc_hd__buf_2
xbm1 bm1 vss vss vddd vddd m1 sky130_fd_sc_hd__buf_2
xbm2 bm2 vss vss vddd vddd m2 sky130_fd_sc_hd__buf_2
xbm3 bm3 vss vss vddd vddd m3 sky130_fd_sc_hd__buf_2
xbrs brs vss vss vddd vddd rst sky130_fd_sc_hd__buf_2

* ---- the divider; its level carries the m, rst and q wires -------------------------------------------------------
xdut vddd_d vss clk m0 m1 m2 m3 rst out outl yl_div

* ---- its load: yl_pfd's div (the PFD held in reset, ref low) and 50 um of wire (yl_analog's Cw_div) --------------
cout out vss 5f
vtr trs 0 {vdd}
rtr trs trst 50
vpr prs 0 0
rpr prs pref 50
xpfd vddd vss pref out pen pst psign trst yl_pfd

* ---- outl's load: the logic's kit input cell (its 40 um of wire are in yl_div) -----------------------------------
xlog outl vss vss vddd vddd outl_k sky130_fd_sc_hd__buf_1

* ---- runs: trap, 20 ps maximum step, five runs in the .control block ---------------------------------------------
.option method=trap
.control
set num_threads=1
* runs 1 and 2: fast clock with M = 6 and 10; runs 3, 4, 5: 1 GHz with M = 6, 8 and 10. Each run makes its own
* plot (tran1 .. tran5), so a measure that fails leaves its name undefined there and the figures below can't form.
* Run length (per read from vclk): rst falls at 0.5 ns + 8.5 per, the window ends at the (11 M - 1)-th clk rising
* edge after it, about 0.5 ns + (11 M + 7) per; a divider by 2 M + 2 would give its fifth out edge near
* 0.5 ns + (10 M + 15) per + its delay. Each run stops at 0.5 ns + per times the larger of 11 M + 9 and 10 M + 17, so
* the window lies inside the run and such a miscount reads as count_ok = 0, not as a void run.
* Maximum step 20 ps in every run: 50 points a 1 GHz cycle, the 1 GHz delays within about 2 ps of a 10 ps step (25
* points a cycle at 2 GHz, 19 at 2.6 GHz, for the fast runs' count and first edge).
foreach run 1 2 3 4 5
  if $run = 1
    alterparam fsel=1
    alterparam mb0=0
    alterparam mb1=1
    alterparam mb2=1
    alterparam mb3=0
    set mm = 6
  end
  if $run = 2
    alterparam fsel=1
    alterparam mb0=0
    alterparam mb1=1
    alterparam mb2=0
    alterparam mb3=1
    set mm = 10
  end
  if $run = 3
    alterparam fsel=0
    alterparam mb0=0
    alterparam mb1=1
    alterparam mb2=1
    alterparam mb3=0
    set mm = 6
  end
  if $run = 4
    alterparam fsel=0
    alterparam mb0=0
    alterparam mb1=0
    alterparam mb2=0
    alterparam mb3=1
    set mm = 8
  end
  if $run = 5
    alterparam fsel=0
    alterparam mb0=0
    alterparam mb1=1
    alterparam mb2=0
    alterparam mb3=1
    set mm = 10
  end
  reset
  let pv = @vclk[pulse]
  let tstop = pv[2] + max(11*$mm + 9, 10*$mm + 17)*pv[6]
  tran 1p $&tstop 0 20p
  let vh = v(vs)[0]/2
  let m = $mm
  meas tran trf when v(rst)=$&vh fall=1
  meas tran tca when v(clk)=$&vh rise=1 td=$&trf
  meas tran tcb when v(clk)=$&vh rise=11 td=$&trf
  let t = (tcb - tca)/10
  * clk rising edge numbers (from rst falling) that out edges 1..5 must follow
  let k1 = 2*m - 1
  let k2 = k1 + 2*m
  let k3 = k2 + 2*m
  let k4 = k3 + 2*m
  let k5 = k4 + 2*m
  meas tran tk1 when v(clk)=$&vh rise=$&k1 td=$&trf
  meas tran tk2 when v(clk)=$&vh rise=$&k2 td=$&trf
  meas tran tk3 when v(clk)=$&vh rise=$&k3 td=$&trf
  meas tran tk4 when v(clk)=$&vh rise=$&k4 td=$&trf
  meas tran tk5 when v(clk)=$&vh rise=$&k5 td=$&trf
  meas tran to1 when v(out)=$&vh rise=1
  meas tran to2 when v(out)=$&vh rise=2
  meas tran to3 when v(out)=$&vh rise=3
  meas tran to4 when v(out)=$&vh rise=4
  meas tran to5 when v(out)=$&vh rise=5
  let d1 = to1 - tk1
  let d2 = to2 - tk2
  let d3 = to3 - tk3
  let d4 = to4 - tk4
  let d5 = to5 - tk5
  * out rising edges between rst falling and M clk periods after the fifth
  let tw = tk5 + m*t
  let dout = v(out) gt vh
  let np = length(dout)
  let up = dout[1,np-1] gt dout[0,np-2]
  let tp = time[1,np-1]
  let win = (tp gt trf) and (tp lt tw)
  let nedge = mean(up*win)*length(up)
  let same = (abs(d2-d1) lt t/4) and (abs(d3-d1) lt t/4) and (abs(d4-d1) lt t/4) and (abs(d5-d1) lt t/4)
  * outl, the logic's copy: as many rising edges in the window, its third within a quarter clk period of out's
  meas tran tl3 when v(outl)=$&vh rise=3
  let dl3 = tl3 - tk3
  let doutl = v(outl) gt vh
  let upl = doutl[1,np-1] gt doutl[0,np-2]
  let nedgel = mean(upl*win)*length(upl)
  let okl = (abs(nedgel - 5) lt 0.5) and (abs(dl3 - d3) lt t/4)
  let okc = (abs(nedge - 5) lt 0.5) and same and (tw lt tp[np-2]) and okl
  let okf = (d1 gt 0) and (d1 lt 2*t) and okc
  * yl_div's own supply power over two whole output periods
  meas tran iavg avg i(vmeter) from=$&tk2 to=$&tk4
  let pmw = 2*vh*iavg*1e3
  echo "run $run: M = $&m, T = $&t s, first delay $&d1 s, steady $&d3 s (outl $&dl3 s), edges in window $&nedge (outl $&nedgel), $&pmw mW"
end
* every figure rests on all five runs' out measures: where one failed, allrun can't form, and neither can they
let allrun = 0*(tran1.okf + tran2.okf + tran3.okf + tran4.okf + tran5.okf)
let fmax_ok = (tran1.okf and tran2.okf) + allrun
let f_fast_ghz = 1e-9/tran1.t + allrun
let count_ok = (tran3.okc and tran4.okc and tran5.okc) + allrun
let first_edge_ok = (tran3.okf and tran4.okf and tran5.okf) + allrun
let dmax = max(max(tran3.d3, tran4.d3), tran5.d3)
let dmin = min(min(tran3.d3, tran4.d3), tran5.d3)
let delay_ns = dmax*1e9 + allrun
let delay_spread_ps = (dmax - dmin)*1e12 + allrun
let outl_delay_ns = max(max(tran3.dl3, tran4.dl3), tran5.dl3)*1e9 + allrun
let power_mw = tran5.pmw + allrun
echo "fmax_ok = $&fmax_ok"
echo "f_fast_ghz = $&f_fast_ghz"
echo "count_ok = $&count_ok"
echo "first_edge_ok = $&first_edge_ok"
echo "delay_ns = $&delay_ns"
echo "delay_spread_ps = $&delay_spread_ps"
echo "outl_delay_ns = $&outl_delay_ns"
echo "power_mw = $&power_mw"
.endc
.end
