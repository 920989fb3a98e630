yerlock dco bench: every range and band at fine 0 and 127, fine curves of two bands, power at the 1 GHz code
* The DCO (yl_dco = yl_idac + yl_ring) biased by yl_bias, vdda through 1 nH + 1 ohm with its yl_decap, code bits
* through kit buf_2 cells on vddd (the logic's drivers), out loaded as yl_div2's clk and yl_obuf's in.
* Prints: f_min_mhz f_max_mhz overlap_min_pct (with its range and band) range_gap_pct fine_span_pct (with its range
*         and band) kdco_lsb_pct f_1g_range f_1g_band f_1g_fine f_1g_mhz kdco_1g_mhz power_mw, and the fine code's
*         linear range about the 1 GHz code: f_1g_margin_codes (codes to the nearer end), kdco_m16_pct and
*         kdco_p16_pct (slope of the 8-code curve segment 16 codes below and above, against the segment that holds
*         the 1 GHz code, in %).
* Frequency of out from rising crossings of vdd/2: 3 cycles after 1 ns and 1.5 cycles of settling in the sweep,
* 12 cycles around mid-scale and at the 1 GHz code; trap with the maximum step 1/50 of the expected period.
* The fine curves: the band that holds 1.0 GHz with most margin, and the band with the widest fine span (codes
* 0, 8, ..., 120, 127 and 62 to 65). Power: supply current of vdda (bias, DAC, ring and its buffer) x vdd.
* A ring that does not oscillate leaves a measure failed: the run is void and prints no figure.
.include $ROOT/blocks/yl_dco.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --- supplies: ideal sources behind the package (1 nH + 1 ohm), on-chip decoupling on each
Vsupa sa 0 {vdd}
Lsupa sa sa1 1n
Rsupa sa1 vdda 1
Xdeca vdda 0 yl_decap c_pf=80
Vsupd sd 0 {vdd}
Lsupd sd sd1 1n
Rsupd sd1 vddd 1
Xdecd vddd 0 yl_decap c_pf=80

* --- bias: yl_bias on vdda, powered up (pd low through its buf_2)
Vpd pds 0 0
Rpd pds pdi 50
Xbpd pdi 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2
Xbias vdda 0 pd vbn yl_bias

* --- code bits: sources (altered between runs) through 50 ohm into kit buf_2 cells on vddd
Vr0 r0s 0 0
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
Rr0 r0s r0i 50
Rr1 r1s r1i 50
Rf0 f0s f0i 50
Rf1 f1s f1i 50
Rf2 f2s f2i 50
Rf3 f3s f3i 50
Rf4 f4s f4i 50
Rf5 f5s f5i 50
Rf6 f6s f6i 50
Rb0 b0s b0i 50
Rb1 b1s b1i 50
Rb2 b2s b2i 50
Rb3 b3s b3i 50
Xdr0 r0i 0 0 vddd vddd r0 sky130_fd_sc_hd__buf_2
Xdr1 r1i 0 0 vddd vddd r1 sky130_fd_sc_hd__buf_2
Xdf0 f0i 0 0 vddd vddd f0 sky130_fd_sc_hd__buf_2
Xdf1 f1i 0 0 vddd vddd f1 sky130_fd_sc_hd__buf_2
Xdf2 f2i 0 0 vddd vddd f2 sky130_fd_sc_hd__buf_2
Xdf3 f3i 0 0 vddd vddd f3 sky130_fd_sc_hd__buf_2
Xdf4 f4i 0 0 vddd vddd f4 sky130_fd_sc_hd__buf_2
Xdf5 f5i 0 0 vddd vddd f5 sky130_fd_sc_hd__buf_2
Xdf6 f6i 0 0 vddd vddd f6 sky130_fd_sc_hd__buf_2
Xdb0 b0i 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
Xdb1 b1i 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
Xdb2 b2i 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
Xdb3 b3i 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2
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
Cw_en en 0 2f
Cw_pd pd 0 2f
Cw_vbn vbn 0 5f ; vbn from yl_bias to the DAC: 40 um, estimated

* --- the DCO
Xdco vdda 0 vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 b0 b1 b2 b3 en out yl_dco

* --- load on out: yl_div2's TSPC clock input (about 6 fF) and yl_obuf's first inverter (1 um / 2 um), 5 fF wire
Cl_tspc out 0 6f
Cl_wire out 0 5f
XLn lo out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp lo out vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cl_lo lo 0 3f

.control
set num_threads=1
let vsup = @vsupa[dc]
let vmid = vsup/2
setplot const
* job list: range, band, fine, periods measured, period estimate; 128 sweep jobs, then 2 x 21 curve jobs and 1
let nj = 171
let jr = vector(171)*0
let jb = vector(171)*0
let jf = vector(171)*0
let jn = vector(171)*0 + 3
let jp = vector(171)*0
let jfr = vector(171)*0
let jpw = vector(171)*0
let fz = vector(64)*0
let ft = vector(64)*0
let j = 0
let rc = 0
while rc < 4
  let bc = 0
  while bc < 16
    let jr[j] = rc
    let jb[j] = bc
    let jf[j] = 0
    let jr[j+1] = rc
    let jb[j+1] = bc
    let jf[j+1] = 127
    let j = j + 2
    let bc = bc + 1
  end
  let rc = rc + 1
end
* fine-curve codes: every 8th, 127, and each code around mid-scale (measured over 12 periods)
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
let bad = 0
let nrun = 128
let j = 0
while j < nrun
  let rc = jr[j]
  let bc = jb[j]
  let fc = jf[j]
* period estimate: the same fine code one band faster (bands step <= 7%), else range 0 from 300 MHz
  if j < 128
    if bc > 0
      let jp[j] = 1.1/jfr[j-2]
    else
      if rc > 0
        let jp[j] = 1.1/jfr[j-32]
      else
        let jp[j] = 1/300e6
      end
    end
  end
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
* settle 1 ns + 1.5 periods, then n periods; 50 points a period of the estimate
  let pe = jp[j]
  let nper = jn[j]
* (ngspice interpolates a crossing just after td from the sample before td: the first crossing after td is
*  skipped, so td lies at least a cycle before the crossings used)
  let tm = 1e-9 + 0.5*pe
  let tstop = tm + (nper + 2.2)*pe
  let tstep = pe/50
  let rlast = nper + 2
  tran $&tstep $&tstop 0 $&tstep
  let ta = -1
  let tb = -1
  let ia = 0
  meas tran ta when v(out)=$&vmid rise=2 td=$&tm
  meas tran tb when v(out)=$&vmid rise=$&rlast td=$&tm
  meas tran ia avg i(vsupa) from=$&ta to=$&tb
  set thisplot = $curplot
  setplot const
  let ta = {$thisplot}.ta
  let tb = {$thisplot}.tb
  let ia = {$thisplot}.ia
  destroy $thisplot
  if ta < 0
    let bad = bad + 1
  end
  if tb > ta
    let jfr[j] = nper/(tb - ta)
  else
    let jfr[j] = 1e9
    let bad = bad + 1
  end
  let jpw[j] = -ia*vsup
  if j < 128
    let ri = rc*16 + bc
    if fc = 0
      let fz[ri] = jfr[j]
    else
      let ft[ri] = jfr[j]
    end
  end
* after the sweep: choose the two bands for the fine curves and queue their jobs
  if j = 127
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
    let q = 0
    while q < 2
      let i = ibest
      if q = 1
        let i = iwide
      end
      let n = 0
      while n < ncc
        let jj = 128 + q*ncc + n
        let jr[jj] = floor(i/16)
        let jb[jj] = i - 16*floor(i/16)
        let jf[jj] = cc[n]
        let jp[jj] = 1.1/(fz[i] + (ft[i] - fz[i])*cc[n]/127)
        if cc[n] > 61
          if cc[n] < 66
            let jn[jj] = 12
          end
        end
        let n = n + 1
      end
      let q = q + 1
    end
    let nrun = 128 + 2*ncc
  end
* after the 1 GHz band's curve: queue the code nearest 1.0 GHz (linear between curve points) for power
  if j = 127 + ncc
    let n = 0
    let c1g = 0
    while n < ncc - 1
      let fa = jfr[128 + n]
      let fb = jfr[129 + n]
      if fa <= 1e9
        if fb > 1e9
          let c1g = cc[n] + floor((cc[n+1] - cc[n])*(1e9 - fa)/(fb - fa) + 0.5)
        end
      end
      let n = n + 1
    end
    if jfr[128] > 1e9
      let c1g = 0
    end
    if jfr[127 + ncc] <= 1e9
      let c1g = 127
    end
    let jj = 128 + 2*ncc
    let jr[jj] = jr[128]
    let jb[jj] = jb[128]
    let jf[jj] = c1g
    let jp[jj] = 1.1e-9
    let jn[jj] = 12
  end
  if j = 127 + 2*ncc
    let nrun = nrun + 1
  end
  let j = j + 1
end

* ---- figures
let fmin = vecmin(fz)
let fmax = vecmax(ft)
let ovl = 1e9
let iovl = 0
let ispan = 0
let span = 1e9
let gap = 1e9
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
* fine LSB in % of f, largest step over both curves (each step divided by its number of codes)
let lsb = 0
let q = 0
while q < 2
  let n = 0
  while n < ncc - 1
    let ja = 128 + q*ncc + n
    let l = (jfr[ja+1] - jfr[ja])/(jf[ja+1] - jf[ja])/jfr[ja]
    if l > lsb
      let lsb = l
    end
    let n = n + 1
  end
  let q = q + 1
end
* K_DCO at the 1 GHz code: slope of the curve across the 8-code step that holds it
let j1 = 128 + 2*ncc
let kd = 0
let n = 0
while n < ncc - 1
  if jf[128 + n] <= jf[j1]
    if jf[129 + n] > jf[j1]
      let kd = (jfr[129 + n] - jfr[128 + n])/(jf[129 + n] - jf[128 + n])
    end
  end
  let n = n + 1
end
if jf[j1] = 127
  let kd = (jfr[127 + ncc] - jfr[126 + ncc])/(jf[127 + ncc] - jf[126 + ncc])
end
* linear range around the 1 GHz code: the slopes of the curve's 8-code segments (its codes 0, 8, ..., 120, 127;
* the codes 62, 63 and 65 are skipped: one code is too short a base for a slope to 1%) that hold the code 16 below
* it, the code itself and the code 16 above it (printed when 16 <= code <= 111)
let c1 = jf[j1]
let km16 = 0
let kc16 = 0
let kp16 = 0
let lin_ok = 0
if c1 >= 16
  if c1 <= 111
    let lin_ok = 1
  end
end
let n = 0
let na = 0
while n < ncc - 1
  let n = n + 1
  let cn = jf[128 + n]
  if cn - 8*floor(cn/8) = 0 | cn = 127
    let ca = jf[128 + na]
    let ks = (jfr[128 + n] - jfr[128 + na])/(cn - ca)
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
* the sweep itself, in MHz, for the datasheet's tuning curves (not figures: no '=')
let fzm = fz/1e6
let ftm = ft/1e6
echo "sweep fine 0, range 0..3 x band 0..15, MHz:"
print fzm
echo "sweep fine 127, MHz:"
print ftm
if bad > 0
  echo "dco: $&bad measurements failed (a ring that did not oscillate): no figures"
else
  let out_fmin = fmin/1e6
  let out_fmax = fmax/1e6
  let out_ovl = 100*ovl
  let out_gap = 100*gap
  let out_span = 100*span
  let out_lsb = 100*lsb
  let out_r = jr[j1]
  let out_b = jb[j1]
  let out_f = jf[j1]
  let out_f1g = jfr[j1]/1e6
  let out_kd = kd/1e6
  let out_pw = jpw[j1]*1e3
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
end
.endc
.end
