yerlock dco bench: every range and band at fine 0 and 127, fine curves of two bands, the 1 GHz code's power, drift and tracking
* ------------------------------------------------------------------------------------------------------------------
* dco.sp   DCO sweep, fine curves, 1 GHz code's jobs
* ------------------------------------------------------------------------------------------------------------------
* The DCO (yl_dco = yl_idac + yl_ring) biased by yl_bias, vdda through 1 nH + 1 ohm with its yl_decap, en through a
* kit buf_2 on vddd, code bits and pd from ideal sources through 1 kohm (about the output resistance of the logic's
* buf_2 drivers; with the kit cells in their place f differed by under 1e-5, scratch A/B runs at two codes), out
* loaded as yl_div2's clk and yl_obuf's in.
* Prints: f_min_mhz f_max_mhz overlap_min_pct (with its range and band) range_gap_pct fine_span_pct (with its range
*         and band) band_step_min_pct (the smallest step from a band to the next, 100 (f_b / f_b+1 - 1) at fine 0
*         and at fine 127, with the lower band and its range: negative when the band law is not monotonic)
*         kdco_lsb_pct f_1g_range f_1g_band f_1g_fine f_1g_mhz kdco_1g_mhz power_mw, and the fine code's
*         linear range about the 1 GHz code: f_1g_margin_codes (codes to the nearer end), kdco_m16_pct and
*         kdco_p16_pct (slope of the 8-code curve segment 16 codes below and above, against the segment that holds
*         the 1 GHz code, in %), that code's drift over temperature: f_1g_m40_mhz f_1g_125_mhz drift_m40_pct
*         drift_125_pct drift_m40_codes drift_125_codes drift_span_codes, and the tracking current at it:
*         tstep_codes tstep_down_codes tstep_pct track_up_codes track_down_codes track_span_codes
*         track_cover_codes. A mismatch run (judged on the band overlap) runs the sweep alone and prints the
*         sweep's figures only (f_min_mhz to band_step_min_band).
* Every code at the tracking code t = 4 (the logic's start) but the tracking jobs'.
* Sweep: per range a probe of its fastest code, then a transient for each four bands stepping the code in it (fine
*   127 on the four bands, then fine 0 back): each code read over 1 period once it has settled (from its second
*   crossing), trap with the maximum step 1/40 (1/32 in a mismatch run) of the period of the transient's fastest
*   code. (Against 2 periods a code: ss 125 C, every code within -0.13 to +0.18 % and the figures within 0.02
*   points, scratch A/B of the sweep, docs/design-notes.md.)
* Fine curves: the band that holds 1.0 GHz with most margin, and the band with the widest fine span, codes 0, 8,
*   ..., 120, 127 and 62 to 65 (the widest band's: 0 to 24, 62 to 65, 120 and 127), each curve one transient
*   stepping up through its codes: the first read from 10 ns (the ring's start-up), each next from 2 ns after its
*   step, over 3 cycles (4 at 62 to 65), maximum step 1/50 of 1.1 x the period expected at code 0. A transient of its own from the operating point for each code
*   (the first bench) read its first cycles, up to 0.7 % fast and not alike to 0.1 % from code to code: an 8-code
*   segment is about 1 % of f, so its slope read 10 to 25 % off (scratch A/B at ss and tt 27 C, docs/design-notes).
* The 1 GHz code and power: a transient of its own from the operating point, 2 cycles from the second rising
*   crossing after 8 ns (the ring's start-up: at range 2, tt, within 0.05 % after 6 ns; its first 12 cycles read
*   0.1 % fast), maximum step 1/50 of 1.1 ns; power: supply current of vdda (bias, DAC, ring and its buffer) x vdd
*   over that window. The tracking current: t = 4 is that job, then 5, 3, 0 and 7, each a transient of its own from
*   its operating point, read the same way: a step within a running transient settles through vpr's mirror (tt,
*   scratch: 4 -> 5 within 20 ns, 1014.8 MHz, where its operating point reads 1014.83 from 8 ns; 3 -> 0 read 940
*   MHz 20 ns after the step and 934.4 after 78 ns, still falling, where its operating point reads 932.9).
*   tstep_codes = (f_5 - f_4) / kdco_1g,
*   tstep_down_codes = (f_4 - f_3) / kdco_1g (3 -> 4: all three bits switch), tstep_pct = 100 (f_5 / f_4 - 1),
*   track_up_codes = (f_7 - f_4) / kdco_1g, track_down_codes = (f_4 - f_0) / kdco_1g, track_span_codes their sum.
* Drift: the 1 GHz code (its range, band and fine) run again with the circuit at -40 C and at 125 C ('option temp'
*   before the transient; the log's "Doing analysis at TEMP" line shows each), each a transient of its own from the
*   operating point at that temperature, read as the 1 GHz code's own (2 cycles, the same step and window), then
*   the run's own temperature set back. drift_T_pct = 100 (f_T / f_1g - 1); drift_T_codes = (f_T - f_1g) / kdco_1g,
*   the same change in fine LSB as sized at the run's temperature: what the tracking current has to span from this
*   temperature. At the run's own temperature the job is not run again: the 1 GHz code's own reading stands for it,
*   its drift 0 by construction (a -40 C run reads 0 at -40 C). drift_span_codes: the largest less the smallest of
*   0 and the two drifts; track_cover_codes = track_span_codes - drift_span_codes (the tracking steps span the drift
*   when >= 0).
* Frequency of out from rising crossings of vdd/2 (each timed by the cubic through the samples either side).
* The step reads f low by about 4.8 (step / period)^2: 0.3 % at 1/40, 0.47 % at 1/32 (scratch runs at tt).
* A ring that does not oscillate (at any code or temperature) leaves its code unread: the run prints no figure.
.include $ROOT/blocks/yl_dco.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* KLU: the same figures as Sparse in a scratch A/B run, 10 % less CPU
.option klu

* --- supplies: ideal sources behind the package (1 nH + 1 ohm), on-chip decoupling on each
Vsupa sa 0 {vdd}
Lsupa sa sa1 1n
Rsupa sa1 vdda 1
Xdeca vdda 0 yl_decap c_pf=80
Vsupd sd 0 {vdd}
Lsupd sd sd1 1n
Rsupd sd1 vddd 1
Xdecd vddd 0 yl_decap c_pf=80

* --- bias: yl_bias on vdda, powered up (pd held low, through 1 kohm as the code bits below)
Vpd pds 0 0
Rpd pds pd 1k
Xbias vdda 0 pd vbn yl_bias

* --- code bits: sources (altered between measurements) through 1 kohm, a kit buf_2's output resistance (0.73 kohm
* low, 2.1 kohm high at tt): the logic's drivers hold each code static while it is measured. Vr0's AC magnitude
* carries signoff's mismatch switch into the .control block (no AC analysis runs here).
Vr0 r0s 0 dc 0 ac {MC_MM_SWITCH}
Vr1 r1s 0 0
Vf0 f0s 0 0
Vf1 f1s 0 0
Vf2 f2s 0 0
Vf3 f3s 0 0
Vf4 f4s 0 0
Vf5 f5s 0 0
Vf6 f6s 0 0
Vb0 b0s 0 0
Vb1 b1s 0 0
Vb2 b2s 0 0
Vb3 b3s 0 0
Vt0 t0s 0 0
Vt1 t1s 0 0
Vt2 t2s 0 {vdd}
Rr0 r0s r0 1k
Rr1 r1s r1 1k
Rf0 f0s f0 1k
Rf1 f1s f1 1k
Rf2 f2s f2 1k
Rf3 f3s f3 1k
Rf4 f4s f4 1k
Rf5 f5s f5 1k
Rf6 f6s f6 1k
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
* en rises at 0.2 ns with a 50 ps edge: the ring starts from its held state (y0 high)
Ven ens 0 pwl(0 0 0.2n 0 0.25n {vdd})
Ren ens eni 50
Xden eni 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Cw_r0 r0 0 2f ; each code net: 10 um from its driver to the DCO, estimated (the DCO adds its own inside)
Cw_r1 r1 0 2f
Cw_f0 f0 0 2f
Cw_f1 f1 0 2f
Cw_f2 f2 0 2f
Cw_f3 f3 0 2f
Cw_f4 f4 0 2f
Cw_f5 f5 0 2f
Cw_f6 f6 0 2f
Cw_b0 b0 0 2f
Cw_b1 b1 0 2f
Cw_b2 b2 0 2f
Cw_b3 b3 0 2f
Cw_t0 t0 0 2f
Cw_t1 t1 0 2f
Cw_t2 t2 0 2f
Cw_en en 0 2f
Cw_pd pd 0 2f
Cw_vbn vbn 0 5f ; vbn from yl_bias to the DAC: 40 um, estimated

* --- the DCO
Xdco vdda 0 vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 b0 b1 b2 b3 t0 t1 t2 en out yl_dco

* --- load on out: yl_div2's TSPC clock input (about 6 fF) and yl_obuf's first inverter (1 um / 2 um), 5 fF wire
Cl_tspc out 0 6f
Cl_wire out 0 5f
XLn lo out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp lo out vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cl_lo lo 0 3f

.control
set num_threads=1
save v(out) i(vsupa)
let vsup = @vsupa[dc]
let vmid = vsup/2
* a mismatch run (MC_MM_SWITCH = 1 in signoff's header, carried as Vr0's AC magnitude) is judged on the band
* overlap only: it runs the sweep alone (steps of 1/32 of a period) and prints the sweep's figures
let mmrun = @vr0[acmag]
* the run's own temperature (the header's .temp; ngspice's 27 C without one), set back after each drift job
let trun = 27
if $?temp
  let trun = $temp
end
let tdrift = vector(2)
let tdrift[0] = -40
let tdrift[1] = 125
setplot const
* the sweep's transients: nstep steps a period of the transient's fastest code; a transient's first code read from
* at least tst + 1 period after its start (en at 0.2 ns), a code after a fine step from tset + 1 period after the
* step, after a band step from 1 period after it (scratch runs at tt and ss 125 C, range 0: within 0.09 % of the
* settled frequency, 0.02 % after the fine step)
let nstep = 40 - 8*mmrun
let tst = 6e-9
* a fine curve's first code is read from 10 ns (the ring's start-up: within 0.06 % after about 8 ns at range 0)
let tcu = 10e-9
* a curve's next code from 2 ns after its step, read over 3 cycles (4 at 62 to 65) at 1/50 of a period: 1 ns and
* 2 cycles read kdco_m16_pct 11.0, 2 ns and 2 cycles at 1/40 7.2 and kdco_p16_pct -12.2, where a run of 12 cycles
* a code at 10 ps steps gives 8.7 and -8.2 (tt 27 C, scratch)
let tsc = 2e-9
* the 1 GHz code's jobs (power, tracking, drift): each a transient of its own from its operating point, read from
* 8 ns (the ring's start-up; a tracking step within a running transient settles through vpr's mirror over 20 ns
* (4 -> 5) to more than 80 ns (3 -> 0): read 20 ns after it, track_down_codes was 3.3 to 5.1 codes short)
let t1g = 8e-9
* ... and read over 2 cycles (tt 27 C, range 2: its period still grows by 0.1 ps, 1e-4, over the 4 cycles after the
* second crossing; 2 cycles read 2e-5 of f, 0.02 fine LSB, above 4, scratch)
let n1g = 2
let tset = 1e-9
let tsb = 0
* fine-curve codes: every 8th, 127, and each code around mid-scale (measured over 4 periods, the others over 3)
let cc = vector(20)*0
let cc[1] = 8
let cc[2] = 16
let cc[3] = 24
let cc[4] = 32
let cc[5] = 40
let cc[6] = 48
let cc[7] = 56
let cc[8] = 62
let cc[9] = 63
let cc[10] = 64
let cc[11] = 65
let cc[12] = 72
let cc[13] = 80
let cc[14] = 88
let cc[15] = 96
let cc[16] = 104
let cc[17] = 112
let cc[18] = 120
let cc[19] = 127
let ncc = length(cc)
* the queue, in the order run: kind (0 probe, 1 sweep, 2 curve of the 1 GHz band, 3 the 1 GHz code at t = 4 and
* its power, 7 the 1 GHz code at the other tracking codes, 4 curve of the widest band, 5 and 6 the 1 GHz code at
* -40 and 125 C), range, band, fine, periods measured (the sweep's: 1 once settled), tracking code, index in its
* curve or tracking list, and its transient
let qk = vector(190)*0
let qr = vector(190)*0
let qb = vector(190)*0
let qf = vector(190)*0
let qn = vector(190)*0 + 1
let qt = vector(190)*0 + 4
let qi = vector(190)*0
let qg = vector(190)*0
let fz = vector(64)*0
let ft = vector(64)*0
let fp = vector(4)*0
let tf = vector(2)*0
let trf = vector(5)*0
let trc = vector(5)*0
let trc[0] = 4
let trc[1] = 5
let trc[2] = 3
let trc[3] = 0
let trc[4] = 7
let c1f = vector(20)*0
let c2f = vector(20)*0
let c1g = 0
let pwf = 0
let pw = 0
* per range: a probe of its fastest code (the step of its first transient), then a transient for each four bands
* b..b+3 through their eight codes: fine 127 on b, b+1, b+2, b+3, then fine 0 on b+3, b+2, b+1, b
let j = 0
let tg = 0
let rc = 0
while rc < 4
  let qr[j] = rc
  let qf[j] = 127
  let qg[j] = tg
  let tg = tg + 1
  let j = j + 1
  let g = 0
  while g < 4
    let k = 0
    while k < 8
      let qk[j] = 1
      let qr[j] = rc
      let qb[j] = 4*g + k
      let qf[j] = 127
      if k > 3
        let qb[j] = 4*g + 7 - k
        let qf[j] = 0
      end
      let qg[j] = tg
      let j = j + 1
      let k = k + 1
    end
    let tg = tg + 1
    let g = g + 1
  end
  let rc = rc + 1
end
let nrun = j
let nsweep = j
let bad = 0
let gcur = -1
let fprev = 1e9
let haveplot = 0
let tnow = 0
let j = 0
while j < nrun
  let kind = qk[j]
  let rc = qr[j]
  let bc = qb[j]
  let fc = qf[j]
  let nper = qn[j]
  let ri = rc*16 + bc
* frequency estimate fe: in the sweep the previous code's, scaled by the step (fine 0 <-> 127 about 16 %, a band
* about 6 %), or at a transient's first code its probe or the band one faster; a curve code: the line between its
* band's fine 0 and 127 over 1.1 (a period estimate 1.1 x the expected, as the first bench used)
  let fe = 1e9
  if kind = 1
    if qg[j] = gcur
      let fe = fprev/1.06
      if fc = 0
        let fe = fprev*1.06
      end
      if qb[j] = qb[j-1]
        let fe = fprev/1.16
      end
    else
      if bc = 0
        let fe = fp[rc]
      else
        let fe = ft[ri - 1]
      end
    end
  end
  if kind = 2 | kind = 4
    let fe = (fz[ri] + (ft[ri] - fz[ri])*fc/127)/1.1
  end
  if kind = 3 | kind > 4
    let fe = 1/1.1e-9
  end
  let te = 1/fe
* the code
  let v0 = vsup*(rc - 2*floor(rc/2))
  let v1 = vsup*floor(rc/2)
  alter vr0 dc = $&v0
  alter vr1 dc = $&v1
  let x = bc
  let v0 = vsup*(x - 2*floor(x/2))
  let x = floor(x/2)
  let v1 = vsup*(x - 2*floor(x/2))
  let x = floor(x/2)
  let v2 = vsup*(x - 2*floor(x/2))
  let x = floor(x/2)
  let v3 = vsup*(x - 2*floor(x/2))
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vb3 dc = $&v3
  let x = fc
  let v0 = vsup*(x - 2*floor(x/2))
  let x = floor(x/2)
  let v1 = vsup*(x - 2*floor(x/2))
  let x = floor(x/2)
  let v2 = vsup*(x - 2*floor(x/2))
  let x = floor(x/2)
  let v3 = vsup*(x - 2*floor(x/2))
  let x = floor(x/2)
  let v4 = vsup*(x - 2*floor(x/2))
  let x = floor(x/2)
  let v5 = vsup*(x - 2*floor(x/2))
  let x = floor(x/2)
  let v6 = vsup*(x - 2*floor(x/2))
  alter vf0 dc = $&v0
  alter vf1 dc = $&v1
  alter vf2 dc = $&v2
  alter vf3 dc = $&v3
  alter vf4 dc = $&v4
  alter vf5 dc = $&v5
  alter vf6 dc = $&v6
  let x = qt[j]
  let v0 = vsup*(x - 2*floor(x/2))
  let x = floor(x/2)
  let v1 = vsup*(x - 2*floor(x/2))
  let x = floor(x/2)
  let v2 = vsup*(x - 2*floor(x/2))
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
* the next code in the running transient, or a new transient from the operating point (en rises at 0.2 ns); the
* probe: 25 ps steps, from 1 ns; a curve: steps of 1/50 of the estimate, from tcu; the 1 GHz code's power, tracking
* and drift jobs: a transient each, steps of 1/50 of the estimate, from t1g; a drift job's with the circuit at its
* temperature
  let running = 0
  let istart = 0
  if qg[j] = gcur
    let running = 1
    let istart = nlast - 2
    let tdd = tnow + tsb
    if qf[j] <> qf[j-1] | qt[j] <> qt[j-1]
      let tdd = tnow + tset
      if kind = 2 | kind = 4
        let tdd = tnow + tsc
      end
    end
  else
    if haveplot = 1
      destroy $tplot
      let haveplot = 0
    end
    let hs = te/nstep
    let tdd = tst
    if kind = 0
      let hs = 25e-12
      let tdd = 1e-9
    end
    if kind > 1
      let hs = te/50
      let tdd = t1g
    end
    if kind = 2 | kind = 4
      let tdd = tcu
    end
    if kind = 5 | kind = 6
      let tj = tdrift[kind-5]
      echo "dco: the 1 GHz code at $&tj C"
      option temp=$&tj
    end
    let gcur = qg[j]
  end
* run on until nper + 2 rising crossings of vdd/2 lie after tdd (both samples of each after it); the window runs
* from the second to the last (the first, and tdd before it, leave the ring time to settle); a ring that does
* not run leaves the job failed. Each crossing's time: the cubic through the two samples either side of it (on a
* tanh-shaped edge at 40 steps a period a straight line reads up to 2e-4 of a period off, the cubic 5e-5)
  let need = nper + 2
  let tnext = tdd + (nper + 1.6)*te
  if running = 1
* (the first stop: the crossings go on from the previous code's last one at about te apart)
    let tnext = tlast + (floor((tdd - tlast)/te) + need + 0.25)*te
  end
  let cnt = 0
  let dead = 0
  while cnt < need
* (a new transient stops after a count of points: 'stop when time' would check the time of the one before it)
    delete all
    if running = 0
      let npt = floor(tnext/hs)
      stop after $&npt
      tran $&hs 1e-6 0 $&hs
      set tplot = $curplot
      let haveplot = 1
      let running = 1
    else
      stop when time > $&tnext
      setplot $tplot
      resume
    end
    let nt = length(time)
    let i3 = nt - 1
    let i2 = nt - 2
    let i1 = nt - 3
    let i0 = nt - 4
    let ka = istart
    let kb = istart + 1
    let kc = istart + 2
    let kd = istart + 3
    let xa = time[$&ka,$&i0]
    let xb = time[$&kb,$&i1]
    let xc = time[$&kc,$&i2]
    let xd = time[$&kd,$&i3]
    let ya = v(out)[$&ka,$&i0] - vmid
    let yb = v(out)[$&kb,$&i1] - vmid
    let yc = v(out)[$&kc,$&i2] - vmid
    let yd = v(out)[$&kd,$&i3] - vmid
    let ok = (yb lt 0)*(yc ge 0)*(xb gt tdd)
    let sl = (xc - xb)/(abs(yc - yb) + 1e-12)
    let xs = xb - yb*sl
    let it = 0
    while it < 3
      let pa = (xs - xb)*(xs - xc)*(xs - xd)/((xa - xb)*(xa - xc)*(xa - xd))
      let pb = (xs - xa)*(xs - xc)*(xs - xd)/((xb - xa)*(xb - xc)*(xb - xd))
      let pc = (xs - xa)*(xs - xb)*(xs - xd)/((xc - xa)*(xc - xb)*(xc - xd))
      let pd = (xs - xa)*(xs - xb)*(xs - xc)/((xd - xa)*(xd - xb)*(xd - xc))
      let xs = xs - (ya*pa + yb*pb + yc*pc + yd*pd)*sl
      let it = it + 1
    end
    let ccnt = mean(ok)*length(ok)
    let cfirst = vecmin(ok*xs + (1 - ok))
    let ok2 = ok*(xs gt cfirst)
    let csecond = vecmin(ok2*xs + (1 - ok2))
    let clast = vecmax(ok*xs)
    let cnow = time[i3]
    setplot const
    let cnt = {$tplot}.ccnt
    let tlast = {$tplot}.clast
    let tnow = {$tplot}.cnow
    let nlast = {$tplot}.nt
    if cnt < need
      if tnow - tdd > 3*need*te + 5e-9
        let dead = 1
        break
      end
      let tnext = tnow + te
      if cnt > 0
        let tnext = tlast + (need - cnt + 0.3)*te
      end
      if tnext < tnow + 0.3*te
        let tnext = tnow + 0.3*te
      end
    end
  end
  let fm = 0
  if dead = 1
    let bad = bad + 1
  else
    let ta = {$tplot}.csecond
    let tb = tlast
    if tb > ta
      let fm = (cnt - 2)/(tb - ta)
      let fprev = fm
    else
      let bad = bad + 1
    end
    if kind = 3
      setplot $tplot
      meas tran ia avg i(vsupa) from=$&ta to=$&tb
      setplot const
      let ia = {$tplot}.ia
      let pw = -ia*vsup
    end
  end
  if kind = 0
    let fp[rc] = fm
  end
  if kind = 1
    if fc = 0
      let fz[ri] = fm
    else
      let ft[ri] = fm
    end
  end
  let n = qi[j]
  if kind = 2
    let c1f[n] = fm
  end
  if kind = 3
    let pwf = fm
    let trf[0] = fm
  end
  if kind = 4
    let c2f[n] = fm
  end
  if kind = 5 | kind = 6
    let n = kind - 5
    let tf[n] = fm
    option temp=$&trun
  end
  if kind = 7
    let n = qi[j]
    let trf[n] = fm
  end
* after the sweep (not in a mismatch run): the band that holds 1.0 GHz with most margin and the band with the
* widest fine span; queue their curves, the power code after the first
  if j = nsweep - 1
    if mmrun < 0.5
      let best = -1
      let ibest = 0
      let wide = -1
      let iwide = 0
      let i = 0
      while i < 64
        let lo = (1e9 - fz[i])/fz[i]
        let hi = (ft[i] - 1e9)/ft[i]
        let m = lo
        if hi < lo
          let m = hi
        end
        if m > best
          let best = m
          let ibest = i
        end
        let sp = ft[i]/fz[i]
        if sp > wide
          let wide = sp
          let iwide = i
        end
        let i = i + 1
      end
      let jj = nsweep
      let q = 0
      while q < 2
        let i = ibest
        if q = 1
          let i = iwide
        end
        let n = 0
        while n < ncc
          let qk[jj] = 2 + 2*q
          let qr[jj] = floor(i/16)
          let qb[jj] = i - 16*floor(i/16)
          let qf[jj] = cc[n]
          let qi[jj] = n
          let qg[jj] = tg
          let qn[jj] = 3
          if cc[n] > 61
            if cc[n] < 66
              let qn[jj] = 4
            end
          end
          let jj = jj + 1
* the widest band's curve serves the largest step only: it skips 32 to 56 and 72 to 112, where its slope is
* smaller than at its ends (the curve bends down) and no carry of the top bits lies
          if q = 1
* (comparisons inside if only: in a let, ngspice's shell reads < and > as redirections)
            let skip = 0
            if cc[n] > 31
              if cc[n] < 57
                let skip = 1
              end
            end
            if cc[n] > 71
              if cc[n] < 113
                let skip = 1
              end
            end
            if skip > 0
              let jj = jj - 1
            end
          end
          let n = n + 1
        end
        let tg = tg + 1
        if q = 0
          let qk[jj] = 3
          let qr[jj] = floor(i/16)
          let qb[jj] = i - 16*floor(i/16)
          let qg[jj] = tg
          let tg = tg + 1
          let qn[jj] = n1g
          let jp = jj
          let jj = jj + 1
* the tracking current at the 1 GHz code: t = 5, 3, 0, 7 (t = 4 is the power job), each a transient of its own
          let m = 1
          while m < 5
            let qk[jj] = 7
            let qr[jj] = floor(i/16)
            let qb[jj] = i - 16*floor(i/16)
            let qg[jj] = tg
            let tg = tg + 1
            let qt[jj] = trc[m]
            let qi[jj] = m
            let qn[jj] = n1g
            let jj = jj + 1
            let m = m + 1
          end
        end
        let q = q + 1
      end
* then the 1 GHz code at -40 and at 125 C, last (the rest all at the run's temperature); not at the run's own
* temperature, where the 1 GHz code's own reading stands for it
      let jt = jj
      let q = 0
      while q < 2
        if tdrift[q] <> trun
          let qk[jj] = 5 + q
          let qr[jj] = floor(ibest/16)
          let qb[jj] = ibest - 16*floor(ibest/16)
          let qg[jj] = tg
          let tg = tg + 1
          let qn[jj] = n1g
          let jj = jj + 1
        end
        let q = q + 1
      end
      let nrun = jj
    end
  end
* after the 1 GHz band's curve: the code nearest 1.0 GHz (linear between curve points) for power
  if kind = 2
    if qi[j] = ncc - 1
      let n = 0
      let c1g = 0
      while n < ncc - 1
        let fa = c1f[n]
        let fb = c1f[n+1]
        if fa <= 1e9
          if fb > 1e9
            let c1g = cc[n] + floor((cc[n+1] - cc[n])*(1e9 - fa)/(fb - fa) + 0.5)
          end
        end
        let n = n + 1
      end
      if c1f[0] > 1e9
        let c1g = 0
      end
      if c1f[ncc-1] <= 1e9
        let c1g = 127
      end
      let qf[jp] = c1g
      let m = 1
      while m < 5
        let qf[jp+m] = c1g
        let m = m + 1
      end
      let qf[jt] = c1g
      let qf[jt+1] = c1g
    end
  end
  let j = j + 1
end
if haveplot = 1
  destroy $tplot
end
if $?temp
  echo "dco: the circuit's temperature set back to $temp C (the run's)"
end

* ---- figures of the sweep
let fmin = vecmin(fz)
let fmax = vecmax(ft)
let ovl = 1e9
let iovl = 0
let ispan = 0
let span = 1e9
let gap = 1e9
let stp = 1e9
let istp = 0
let rc = 0
while rc < 4
  let bc = 0
  while bc < 16
    let i = rc*16 + bc
    let s = (ft[i] - fz[i])/fz[i]
    if s < span
      let span = s
      let ispan = i
    end
    if bc < 15
      let o = (ft[i+1] - fz[i])/fz[i]
      if o < ovl
        let ovl = o
        let iovl = i
      end
* the band step b -> b+1 (more capacitance, lower f) at fine 0 and at fine 127: the band search needs it > 0
      let st = fz[i]/fz[i+1] - 1
      if st < stp
        let stp = st
        let istp = i
      end
      let st = ft[i]/ft[i+1] - 1
      if st < stp
        let stp = st
        let istp = i
      end
    end
    let bc = bc + 1
  end
  if rc < 3
    let g = (ft[rc*16] - fz[rc*16 + 31])/fz[rc*16 + 31]
    if g < gap
      let gap = g
    end
  end
  let rc = rc + 1
end
* ---- figures of the curves (nominal runs)
let lsb = 0
let kd = 0
let km16 = 0
let kc16 = 0
let kp16 = 0
let lin_ok = 0
let c1 = c1g
if mmrun < 0.5
* fine LSB in % of f, largest step over both curves (each step divided by its number of codes)
  let n = 0
  let na = 0
  while n < ncc - 1
    let l = (c1f[n+1] - c1f[n])/(cc[n+1] - cc[n])/c1f[n]
    if l > lsb
      let lsb = l
    end
* the widest band's curve: from its last code read (na) to the next read (skipped codes stay 0)
    if c2f[n+1] > 0
      let l = (c2f[n+1] - c2f[na])/(cc[n+1] - cc[na])/c2f[na]
      if l > lsb
        let lsb = l
      end
      let na = n + 1
    end
    let n = n + 1
  end
* K_DCO at the 1 GHz code: slope of the curve across the curve step that holds it (below: the 8-code segment's)
  let n = 0
  while n < ncc - 1
    if cc[n] <= c1
      if cc[n+1] > c1
        let kd = (c1f[n+1] - c1f[n])/(cc[n+1] - cc[n])
      end
    end
    let n = n + 1
  end
  if c1 = 127
    let kd = (c1f[ncc-1] - c1f[ncc-2])/(cc[ncc-1] - cc[ncc-2])
  end
* linear range around the 1 GHz code: the slopes of the curve's 8-code segments (its codes 0, 8, ..., 120, 127;
* the codes 62, 63 and 65 are skipped: one code is too short a base for a slope to 1%) that hold the code 16 below
* it, the code itself and the code 16 above it (printed when 16 <= code <= 111)
  if c1 >= 16
    if c1 <= 111
      let lin_ok = 1
    end
  end
  let n = 0
  let na = 0
  while n < ncc - 1
    let n = n + 1
    let cn = cc[n]
    if cn - 8*floor(cn/8) = 0 | cn = 127
      let ca = cc[na]
      let ks = (c1f[n] - c1f[na])/(cn - ca)
      if ca <= c1 - 16
        if cn > c1 - 16
          let km16 = ks
        end
      end
      if ca <= c1
        if cn > c1
          let kc16 = ks
        end
      end
      if ca <= c1 + 16
        if cn > c1 + 16
          let kp16 = ks
        end
      end
      let na = n
    end
  end
* K_DCO at the 1 GHz code from its 8-code segment (the one kdco_m16_pct and kdco_p16_pct compare with): a 1-code
* step at 62 to 65 read from 4 cycles is too short a base
  if kc16 > 0
    let kd = kc16
  end
end
* the sweep itself, in MHz, for the datasheet's tuning curves (not figures: no '=')
let fzm = fz/1e6
let ftm = ft/1e6
echo "sweep fine 0, range 0..3 x band 0..15, MHz:"
print fzm
echo "sweep fine 127, MHz:"
print ftm
if mmrun < 0.5
  let c1m = c1f/1e6
  echo "curve of the 1 GHz band, fine code and MHz:"
  print cc c1m
end
if bad > 0
  echo "dco: $&bad measurements failed (a ring that did not oscillate): no figures"
else
  let out_fmin = fmin/1e6
  let out_fmax = fmax/1e6
  let out_ovl = 100*ovl
  let out_gap = 100*gap
  let out_span = 100*span
  echo "f_min_mhz = $&out_fmin"
  echo "f_max_mhz = $&out_fmax"
  echo "overlap_min_pct = $&out_ovl"
  let out_or = floor(iovl/16)
  let out_ob = iovl - 16*out_or
  echo "overlap_min_range = $&out_or"
  echo "overlap_min_band = $&out_ob"
  echo "range_gap_pct = $&out_gap"
  echo "fine_span_pct = $&out_span"
  let out_sr = floor(ispan/16)
  let out_sb = ispan - 16*out_sr
  echo "fine_span_min_range = $&out_sr"
  echo "fine_span_min_band = $&out_sb"
  let out_stp = 100*stp
  let out_tr = floor(istp/16)
  let out_tb = istp - 16*out_tr
  echo "band_step_min_pct = $&out_stp"
  echo "band_step_min_range = $&out_tr"
  echo "band_step_min_band = $&out_tb"
  if mmrun > 0.5
    echo "dco: mismatch run: the sweep's figures only (no fine curve, no power)"
  else
    let out_lsb = 100*lsb
    let out_r = floor(ibest/16)
    let out_b = ibest - 16*out_r
    let out_f = c1
    let out_f1g = pwf/1e6
    let out_kd = kd/1e6
    let out_pw = pw*1e3
    echo "kdco_lsb_pct = $&out_lsb"
    echo "f_1g_range = $&out_r"
    echo "f_1g_band = $&out_b"
    echo "f_1g_fine = $&out_f"
    echo "f_1g_mhz = $&out_f1g"
    echo "kdco_1g_mhz = $&out_kd"
    echo "power_mw = $&out_pw"
    let out_marg = c1
    if 127 - c1 < c1
      let out_marg = 127 - c1
    end
    echo "f_1g_margin_codes = $&out_marg"
    if lin_ok = 0
      echo "dco: the 1 GHz code lies within 16 codes of an end of the fine range: no kdco_m16_pct, kdco_p16_pct"
    else
      if kc16 <= 0
        echo "dco: no slope at the 1 GHz code: no kdco_m16_pct, kdco_p16_pct"
      else
        let out_km = 100*(km16/kc16 - 1)
        let out_kp = 100*(kp16/kc16 - 1)
        echo "kdco_m16_pct = $&out_km"
        echo "kdco_p16_pct = $&out_kp"
      end
    end
    let q = 0
    while q < 2
      if tdrift[q] = trun
        let tf[q] = pwf
      end
      let q = q + 1
    end
    let out_fm40 = tf[0]/1e6
    let out_f125 = tf[1]/1e6
    let out_dm40 = 100*(tf[0]/pwf - 1)
    let out_d125 = 100*(tf[1]/pwf - 1)
    echo "f_1g_m40_mhz = $&out_fm40"
    echo "f_1g_125_mhz = $&out_f125"
    echo "drift_m40_pct = $&out_dm40"
    echo "drift_125_pct = $&out_d125"
    if kd <= 0
      echo "dco: no slope at the 1 GHz code: no drift_m40_codes, drift_125_codes"
    else
      let out_cm40 = (tf[0] - pwf)/kd
      let out_c125 = (tf[1] - pwf)/kd
      echo "drift_m40_codes = $&out_cm40"
      echo "drift_125_codes = $&out_c125"
* the tracking current at the 1 GHz code: a step (4 -> 5 up, 3 -> 4 the carry of all three bits) and its reach
* from the start code 4, in fine LSB at the 1 GHz code's gain, against the drift span over -40, 27 and 125 C
      let out_ts = (trf[1] - trf[0])/kd
      let out_tsd = (trf[0] - trf[2])/kd
      let out_tsp = 100*(trf[1]/trf[0] - 1)
      let out_tup = (trf[4] - trf[0])/kd
      let out_tdn = (trf[0] - trf[3])/kd
      let out_tsn = (trf[4] - trf[3])/kd
      let dmax = 0
      let dmin = 0
      if out_cm40 > dmax
        let dmax = out_cm40
      end
      if out_c125 > dmax
        let dmax = out_c125
      end
      if out_cm40 < dmin
        let dmin = out_cm40
      end
      if out_c125 < dmin
        let dmin = out_c125
      end
      let out_dsn = dmax - dmin
      let out_tcv = out_tsn - out_dsn
      echo "tstep_codes = $&out_ts"
      echo "tstep_down_codes = $&out_tsd"
      echo "tstep_pct = $&out_tsp"
      echo "track_up_codes = $&out_tup"
      echo "track_down_codes = $&out_tdn"
      echo "track_span_codes = $&out_tsn"
      echo "drift_span_codes = $&out_dsn"
      echo "track_cover_codes = $&out_tcv"
    end
  end
end
.endc
.end
