yerlock idac bench: settling of the DCO frequency after fine, tracking, range and band steps, the DAC loaded by the ring
* ------------------------------------------------------------------------------------------------------------------
* idac.sp   DCO settling after fine, tracking, range and band steps
* ------------------------------------------------------------------------------------------------------------------
.include $ROOT/blocks/yl_dco.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- supplies: ideal sources behind the package (1 nH + 1 ohm a pin), yl_analog's decoupling ---------------------
Vsupa sa 0 {vdd}
Lsupa sa sa1 1n
Rsupa sa1 vdda 1
Vsupd sd 0 {vdd}
Lsupd sd sd1 1n
Rsupd sd1 vddd 1
Lsups 0 ss1 1n
Rsups ss1 vss 1
Xdeca vdda vss yl_decap c_pf=80
Xdecd vddd vss yl_decap c_pf=80

* ---- bias, powered up --------------------------------------------------------------------------------------------
Vpd pds 0 0
Rpd pds pdi 50
Xbpd pdi vss vss vddd vddd pd sky130_fd_sc_hd__buf_2
Xbias vdda vss pd vbn yl_bias

* ---- code bits: PWL from 'before' (fa, ra, ba, ta) to 'after' (fb, rz, bz, tz) at tsw, 50 ps edges ---------------
* Each source drives a kit buf_2 on vddd through 50 ohm; the levels are set between runs.
.param tsw=15n
.param ra0=0 ra1=1 rz0=0 rz1=1
.param ba0=0 ba1=1 ba2=0 ba3=0 bz0=0 bz1=1 bz2=0 bz3=0
.param fa0=1 fa1=1 fa2=1 fa3=1 fa4=1 fa5=1 fa6=0
.param fb0=0 fb1=0 fb2=0 fb3=0 fb4=0 fb5=0 fb6=1
.param ta0=0 ta1=0 ta2=1 tz0=0 tz1=0 tz2=1
Vr0 r0s 0 pwl(0 {vdd*ra0} {tsw} {vdd*ra0} {tsw+50p} {vdd*rz0})
Vr1 r1s 0 pwl(0 {vdd*ra1} {tsw} {vdd*ra1} {tsw+50p} {vdd*rz1})
Vb0 b0s 0 pwl(0 {vdd*ba0} {tsw} {vdd*ba0} {tsw+50p} {vdd*bz0})
Vb1 b1s 0 pwl(0 {vdd*ba1} {tsw} {vdd*ba1} {tsw+50p} {vdd*bz1})
Vb2 b2s 0 pwl(0 {vdd*ba2} {tsw} {vdd*ba2} {tsw+50p} {vdd*bz2})
Vb3 b3s 0 pwl(0 {vdd*ba3} {tsw} {vdd*ba3} {tsw+50p} {vdd*bz3})
Rr0 r0s r0i 50
Rr1 r1s r1i 50
Rb0 b0s b0i 50
Rb1 b1s b1i 50
Rb2 b2s b2i 50
Rb3 b3s b3i 50
Xdr0 r0i vss vss vddd vddd r0 sky130_fd_sc_hd__buf_2
Xdr1 r1i vss vss vddd vddd r1 sky130_fd_sc_hd__buf_2
Xdb0 b0i vss vss vddd vddd b0 sky130_fd_sc_hd__buf_2
Xdb1 b1i vss vss vddd vddd b1 sky130_fd_sc_hd__buf_2
Xdb2 b2i vss vss vddd vddd b2 sky130_fd_sc_hd__buf_2
Xdb3 b3i vss vss vddd vddd b3 sky130_fd_sc_hd__buf_2
Vf0 f0s 0 pwl(0 {vdd*fa0} {tsw} {vdd*fa0} {tsw+50p} {vdd*fb0})
Vf1 f1s 0 pwl(0 {vdd*fa1} {tsw} {vdd*fa1} {tsw+50p} {vdd*fb1})
Vf2 f2s 0 pwl(0 {vdd*fa2} {tsw} {vdd*fa2} {tsw+50p} {vdd*fb2})
Vf3 f3s 0 pwl(0 {vdd*fa3} {tsw} {vdd*fa3} {tsw+50p} {vdd*fb3})
Vf4 f4s 0 pwl(0 {vdd*fa4} {tsw} {vdd*fa4} {tsw+50p} {vdd*fb4})
Vf5 f5s 0 pwl(0 {vdd*fa5} {tsw} {vdd*fa5} {tsw+50p} {vdd*fb5})
Vf6 f6s 0 pwl(0 {vdd*fa6} {tsw} {vdd*fa6} {tsw+50p} {vdd*fb6})
Rf0 f0s f0i 50
Rf1 f1s f1i 50
Rf2 f2s f2i 50
Rf3 f3s f3i 50
Rf4 f4s f4i 50
Rf5 f5s f5i 50
Rf6 f6s f6i 50
Xdf0 f0i vss vss vddd vddd f0 sky130_fd_sc_hd__buf_2
Xdf1 f1i vss vss vddd vddd f1 sky130_fd_sc_hd__buf_2
Xdf2 f2i vss vss vddd vddd f2 sky130_fd_sc_hd__buf_2
Xdf3 f3i vss vss vddd vddd f3 sky130_fd_sc_hd__buf_2
Xdf4 f4i vss vss vddd vddd f4 sky130_fd_sc_hd__buf_2
Xdf5 f5i vss vss vddd vddd f5 sky130_fd_sc_hd__buf_2
Xdf6 f6i vss vss vddd vddd f6 sky130_fd_sc_hd__buf_2
Vt0 t0s 0 pwl(0 {vdd*ta0} {tsw} {vdd*ta0} {tsw+50p} {vdd*tz0})
Vt1 t1s 0 pwl(0 {vdd*ta1} {tsw} {vdd*ta1} {tsw+50p} {vdd*tz1})
Vt2 t2s 0 pwl(0 {vdd*ta2} {tsw} {vdd*ta2} {tsw+50p} {vdd*tz2})
Rt0 t0s t0i 50
Rt1 t1s t1i 50
Rt2 t2s t2i 50
Xdt0 t0i vss vss vddd vddd t0 sky130_fd_sc_hd__buf_2
Xdt1 t1i vss vss vddd vddd t1 sky130_fd_sc_hd__buf_2
Xdt2 t2i vss vss vddd vddd t2 sky130_fd_sc_hd__buf_2
Ven ens 0 pwl(0 0 0.2n 0 0.25n {vdd})
Ren ens eni 50
Xden eni vss vss vddd vddd en sky130_fd_sc_hd__buf_2
Cw_r0 r0 vss 2f ; each code net: 10 um from its driver to the DCO, estimated
Cw_r1 r1 vss 2f
Cw_f0 f0 vss 2f
Cw_f1 f1 vss 2f
Cw_f2 f2 vss 2f
Cw_f3 f3 vss 2f
Cw_f4 f4 vss 2f
Cw_f5 f5 vss 2f
Cw_f6 f6 vss 2f
Cw_t0 t0 vss 2f
Cw_t1 t1 vss 2f
Cw_t2 t2 vss 2f
Cw_b0 b0 vss 2f
Cw_b1 b1 vss 2f
Cw_b2 b2 vss 2f
Cw_b3 b3 vss 2f
Cw_en en vss 2f
Cw_pd pd vss 2f
Cw_vbn vbn vss 5f ; vbn from yl_bias to the DAC: 40 um, estimated

* ---- the DCO -----------------------------------------------------------------------------------------------------
Xdco vdda vss vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 b0 b1 b2 b3 t0 t1 t2 en out yl_dco

* ---- out's load, as in the dco bench: yl_div2's TSPC clock, 5 fF of wire, yl_obuf's first inverter ---------------
Cl_tspc out vss 6f
Cl_wire out vss 5f
XLn lo2 out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp lo2 out vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cl_lo lo2 vss 3f

* ---- runs: in the .control block, which sets each maximum step ---------------------------------------------------
.control
set num_threads=1
let vsup = @vsupd[dc]
let vmid = vsup/2
setplot const
let nc = 24
let stl = vector(3)*0
let track_step_pct = 0
let track_step_codes = 0
let track_vbf_uv = 0
let band = 0
let bad = 0
let step_full_pct = 0
* run 0: fine 0 -> 127 (sets the band); run 1: 63 -> 64; run 2: the tracking current 3 -> 4 at fine 64 (all three
* t bits switch; t = 4, the start code, in runs 0 and 1)
let q = 0
while q < 3
  if q = 0
    alterparam fa0 = 0
    alterparam fa1 = 0
    alterparam fa2 = 0
    alterparam fa3 = 0
    alterparam fa4 = 0
    alterparam fa5 = 0
    alterparam fa6 = 0
    alterparam fb0 = 1
    alterparam fb1 = 1
    alterparam fb2 = 1
    alterparam fb3 = 1
    alterparam fb4 = 1
    alterparam fb5 = 1
    alterparam fb6 = 1
  else
    alterparam fa0 = 1
    alterparam fa1 = 1
    alterparam fa2 = 1
    alterparam fa3 = 1
    alterparam fa4 = 1
    alterparam fa5 = 1
    alterparam fa6 = 0
    alterparam fb0 = 0
    alterparam fb1 = 0
    alterparam fb2 = 0
    alterparam fb3 = 0
    alterparam fb4 = 0
    alterparam fb5 = 0
    alterparam fb6 = 1
  end
  if q = 2
    alterparam fa0 = 0
    alterparam fa1 = 0
    alterparam fa2 = 0
    alterparam fa3 = 0
    alterparam fa4 = 0
    alterparam fa5 = 0
    alterparam fa6 = 1
    alterparam ta0 = 1
    alterparam ta1 = 1
    alterparam ta2 = 0
  end
  reset
* runs 0 and 1 stop once out has passed the 25th rising crossing from 5 ns (the 24 read and one more), about 30 ns
* at 1 GHz, by a count of points and then in steps of a period; run 2 runs 40 ns (vbf is read over 30 to 40 ns)
  if q = 2
    tran 10p 40n 0 10p
  else
    stop after 2400
    tran 10p 40n 0 10p
    let ncr = 0
    let tnow = 0
    while ncr < 25
      set fplot = $curplot
      let nt = length(time)
      let i1 = nt - 2
      let i2 = nt - 1
      let ya = v(out)[0,$&i1] - vmid
      let yb = v(out)[1,$&i2] - vmid
      let xb = time[1,$&i2]
      let cr = (ya lt 0)*(yb ge 0)*(xb gt 5e-9)
      let ncr = mean(cr)*length(cr)
      let tnow = time[i2]
      let pe = (tnow - 5e-9)/(ncr + 1)
      setplot const
      let ncr = {$fplot}.ncr
      let tnow = {$fplot}.tnow
      let pe = {$fplot}.pe
      setplot $fplot
      if ncr < 25
        if tnow > 39.9e-9
          break
        end
        let tnext = tnow + (25 - ncr + 0.5)*pe
        delete all
        stop when time > $&tnext
        resume
      end
    end
    delete all
  end
  let t0 = -1
  if q = 0
    meas tran t0 when v(f0)=$&vmid rise=1 td=14n
  end
  if q = 1
    meas tran t0 when v(f6)=$&vmid rise=1 td=14n
  end
* the tracking step: timed from t2's driver output; the filtered bias vbf (against the DAC's vss: the package
* bounces vss at each code edge) over 30 to 40 ns less over 9 to 14 ns: what a step leaves on it (R9: vbf relaxes
* over 0.5 us, so a kick stays for many reference cycles)
  let vk0 = 0
  let vkx = 0
  if q = 2
    meas tran t0 when v(t2)=$&vmid rise=1 td=14n
    let vbfs = v(xdco.xdac.vbf) - v(vss)
    meas tran vk0 avg vbfs from=9n to=14n
    meas tran vkx avg vbfs from=30n to=40n
  end
* rising crossings of out from 5 ns on
  let tc = vector(24)*0 - 1
  let k = 1
  while k <= nc
    let tk = -1
    meas tran tk when v(out)=$&vmid rise=$&k td=5n
    let tc[k-1] = tk
    let k = k + 1
  end
  set thisplot = $curplot
  setplot const
  let t0 = {$thisplot}.t0
  let tc = {$thisplot}.tc
  let vk0 = {$thisplot}.vk0
  let vkx = {$thisplot}.vkx
  destroy $thisplot
  if t0 < 0
    let bad = bad + 1
  end
  if vecmin(tc) < 0
    let bad = bad + 1
  end
* periods; final = mean of the last 5; initial = mean of the cycles that end in the 6 ns before t0
  let pk = vector(23)*0
  let k = 0
  while k < nc - 1
    let pk[k] = tc[k+1] - tc[k]
    let k = k + 1
  end
  let pf = (pk[18] + pk[19] + pk[20] + pk[21] + pk[22])/5
  let pa = 0
  let na = 0
  let k = 0
  while k < nc - 1
    if tc[k+1] < t0
      if tc[k+1] > t0 - 6e-9
        let pa = pa + pk[k]
        let na = na + 1
      end
    end
    let k = k + 1
  end
  if na < 3
    let bad = bad + 1
    let na = 1
  end
  let pa = pa/na
  if q = 0
    let band = 0.01*abs(pf - pa)
    let step_full_pct = 100*abs(pf - pa)/pf
    let pstep = pa - pf
  end
  if q = 2
    let track_step_pct = 100*(pa - pf)/pf
    let track_step_codes = 127*(pa - pf)/pstep
    let track_vbf_uv = 1e6*(vkx - vk0)
    if vk0 <= 0
      let bad = bad + 1
    end
  end
* the end of the last cycle after t0 whose period lies outside the band
  let tlast = t0
  let k = 0
  while k < nc - 1
    if tc[k+1] > t0
      if abs(pk[k] - pf) > band
        let tlast = tc[k+1]
      end
    end
    let k = k + 1
  end
  if tlast > tc[17]
    let bad = bad + 1
  end
  let stl[q] = tlast - t0
  let q = q + 1
end
if bad > 0
  echo "idac: $&bad measurements failed or did not settle within the run: no figure"
else
  let settle_full_ns = stl[0]*1e9
  let settle_mid_ns = stl[1]*1e9
  let settle_ns = settle_full_ns
  if settle_mid_ns > settle_full_ns
    let settle_ns = settle_mid_ns
  end
  let track_settle_ns = stl[2]*1e9
  echo "settle_mid_ns = $&settle_mid_ns"
  echo "settle_full_ns = $&settle_full_ns"
  echo "settle_ns = $&settle_ns"
  echo "step_full_pct = $&step_full_pct"
  echo "track_settle_ns = $&track_settle_ns"
  echo "track_step_pct = $&track_step_pct"
  echo "track_step_codes = $&track_step_codes"
  echo "track_vbf_uv = $&track_vbf_uv"
end
* ---- range and band steps (R9), fine code 64 ---------------------------------------------------------------------
* Read each step against a reference run of its 'after' code from the operating point, over the same times: the
* ring's slow start-up drift (its off band-bit nodes pumped up over microseconds before their ties: yl_ring) is then
* common to both and cancels.
* Jobs 0 and 1 are the references (range 2 and 3 at band 4); jobs 2 to 4 the steps: range 0 -> 2 (reference 0),
* range 2 -> 3 (reference 1), band 8 -> 4 at range 2 (reference 0). Runs of 170, 120 and 80 ns, the code changing at
* tsw = 10 ns; frequencies are means over 8 cycles.
* Keep the maximum step at 1/50 of the 'after' code's period, the same in a step and its reference: the error that
* does not cancel falls fast with the points a cycle (docs/blocks.md, section 10.5; docs/design-notes.md).
let njb = 5
let jra = vector(5)*0
let jrz = vector(5)*0
let jba = vector(5)*0 + 4
let jbz = vector(5)*0 + 4
let jrf = vector(5)*0
let jts = vector(5)*0 + 170e-9
let jra[0] = 2
let jrz[0] = 2
let jra[1] = 3
let jrz[1] = 3
let jts[1] = 120e-9
let jra[2] = 0
let jrz[2] = 2
let jra[3] = 2
let jrz[3] = 3
let jrf[3] = 1
let jts[3] = 120e-9
let jra[4] = 2
let jrz[4] = 2
let jba[4] = 8
let jts[4] = 80e-9
* reference windows: job 0 at 0..63, job 1 at 64..127 (mid-time, mean frequency); their counts
let rfm = vector(128)*0
let rff = vector(128)*0
let rfn = vector(2)*0
let pfin = vector(2)*0 - 1
* maximum steps of the references (s); points a cycle
let jh = vector(2)*0 - 1
let npc = 50
let sstl = vector(5)*0 - 1
let bad2 = 0
let badb = 0
let nw8 = 8
let ts0 = 10e-9 + 25e-12
alterparam fa0 = 0
alterparam fa1 = 0
alterparam fa2 = 0
alterparam fa3 = 0
alterparam fa4 = 0
alterparam fa5 = 0
alterparam fa6 = 1
alterparam fb0 = 0
alterparam fb1 = 0
alterparam fb2 = 0
alterparam fb3 = 0
alterparam fb4 = 0
alterparam fb5 = 0
alterparam fb6 = 1
alterparam ta0 = 0
alterparam ta1 = 0
alterparam ta2 = 1
alterparam tsw = 10n
let j = 0
while j < njb
  let x = jra[j]
  let v0 = x - 2*floor(x/2)
  let v1 = floor(x/2)
  alterparam ra0 = $&v0
  alterparam ra1 = $&v1
  let x = jrz[j]
  let v0 = x - 2*floor(x/2)
  let v1 = floor(x/2)
  alterparam rz0 = $&v0
  alterparam rz1 = $&v1
  let x = jba[j]
  let v0 = x - 2*floor(x/2)
  let x = floor(x/2)
  let v1 = x - 2*floor(x/2)
  let x = floor(x/2)
  let v2 = x - 2*floor(x/2)
  let v3 = floor(x/2)
  alterparam ba0 = $&v0
  alterparam ba1 = $&v1
  alterparam ba2 = $&v2
  alterparam ba3 = $&v3
  let x = jbz[j]
  let v0 = x - 2*floor(x/2)
  let x = floor(x/2)
  let v1 = x - 2*floor(x/2)
  let x = floor(x/2)
  let v2 = x - 2*floor(x/2)
  let v3 = floor(x/2)
  alterparam bz0 = $&v0
  alterparam bz1 = $&v1
  alterparam bz2 = $&v2
  alterparam bz3 = $&v3
  reset
* the maximum step: 1/npc of the 'after' code's period, the same in a step and its reference. A reference takes it
* from a short run of its code (10 ns at 20 ps; 3 periods from the second rising crossing after 3 ns), a step from
* its reference
  let hstep = -1
  if j < 2
    tran 20p 10n 0 20p
    let qa = -1
    let qb = -1
    meas tran qa when v(out)=$&vmid rise=2 td=3n
    meas tran qb when v(out)=$&vmid rise=5 td=3n
    set thisplot = $curplot
    setplot const
    let qa = {$thisplot}.qa
    let qb = {$thisplot}.qb
    destroy $thisplot
    if qa > 0
      if qb > qa
        let jh[j] = (qb - qa)/(3*npc)
      end
    end
    let hstep = jh[j]
  else
    let ir = jrf[j]
    let hstep = jh[ir]
  end
  if hstep <= 0
    let bad2 = bad2 + 1
    let hstep = 20e-12
  end
  let tstop = jts[j]
  tran $&hstep $&tstop 0 $&hstep
* the period near the start (2nd to 10th crossing after t0; the first after td is not read reliably), then the
* window edges: every 8th rising crossing from the second after t0. A reference fills 9/10 of its run with
* windows at its own period, a step 4/5 of it at its reference's period (a step starts slower or faster)
  let ta = -1
  let tb = -1
  meas tran ta when v(out)=$&vmid rise=2 td=$&ts0
  meas tran tb when v(out)=$&vmid rise=10 td=$&ts0
  let nw = 0
  if j < 2
    if tb > ta
      let nw = floor(0.9*(tstop - ts0)/(tb - ta))
    end
  else
    let ir = jrf[j]
    let nw = floor(0.8*(tstop - ts0)/(nw8*pfin[ir]))
  end
  if nw > 63
    let nw = 63
  end
  if nw < 6
    let nw = 6
  end
  let cw = vector(nw + 1)*0 - 1
  let k = 0
  while k <= nw
    let rk = 2 + nw8*k
    let tk = -1
    meas tran tk when v(out)=$&vmid rise=$&rk td=$&ts0
    let cw[k] = tk
    let k = k + 1
  end
  set thisplot = $curplot
  setplot const
  let nw = {$thisplot}.nw
  let cw = {$thisplot}.cw
  let ta = {$thisplot}.ta
  let tb = {$thisplot}.tb
  destroy $thisplot
  if ta < 0
    let bad2 = bad2 + 1
  end
  if tb <= ta
    let bad2 = bad2 + 1
  end
  if vecmin(cw) < 0
    let bad2 = bad2 + 1
  end
  if j < 2
* reference: its windows' mid-times and mean frequencies; its period
    let pfin[j] = (cw[nw] - cw[0])/(nw*nw8)
    let rfn[j] = nw
    let k = 0
    while k < nw
      let rfm[64*j + k] = (cw[k] + cw[k+1])/2
      let rff[64*j + k] = nw8/(cw[k+1] - cw[k])
      let k = k + 1
    end
  else
* step: each window's mean frequency against the reference's, interpolated at the window's mid-time
    let ir = jrf[j]
    let o = 64*ir
    let nr = rfn[ir]
    let tlast = cw[0]
    let k = 0
    while k < nw
      let tm = (cw[k] + cw[k+1])/2
      let fw = nw8/(cw[k+1] - cw[k])
      if tm > rfm[o + nr - 1]
        let bad2 = bad2 + 1
      end
      let fr = rff[o]
      let m = 0
      while m < nr - 1
        if rfm[o + m] <= tm
          if rfm[o + m + 1] > tm
            let fr = rff[o + m] + (rff[o + m + 1] - rff[o + m])*(tm - rfm[o + m])/(rfm[o + m + 1] - rfm[o + m])
          end
        end
        let m = m + 1
      end
      if abs(fw - fr) > 1e-3*fr
        let tlast = cw[k+1]
      end
      let k = k + 1
    end
    if tlast > cw[nw - 4]
      if j = 4
        let badb = badb + 1
      else
        let bad2 = bad2 + 1
      end
    end
    let sstl[j] = tlast - ts0
  end
  let j = j + 1
end
* a step left unmeasured (an arithmetic error leaves its -1) voids the figures too; a failed reference or range
* measurement voids every figure here, a band step that does not settle voids band_settle_ns only
if vecmin(sstl[2,3]) < 0
  let bad2 = bad2 + 1
end
if sstl[4] < 0
  let badb = badb + 1
end
if vecmin(pfin) <= 0
  let bad2 = bad2 + 1
end
if bad2 > 0
  echo "idac: $&bad2 range measurements failed or did not settle within the run: no figure"
else
  let range02_settle_ns = sstl[2]*1e9
  let range23_settle_ns = sstl[3]*1e9
  let range_settle_ns = range02_settle_ns
  if sstl[3] > sstl[2]
    let range_settle_ns = range23_settle_ns
  end
  echo "range02_settle_ns = $&range02_settle_ns"
  echo "range23_settle_ns = $&range23_settle_ns"
  echo "range_settle_ns = $&range_settle_ns"
  if badb > 0
    echo "idac: the band step failed or did not settle within the run: no figure"
  else
    let band_settle_ns = sstl[4]*1e9
    echo "band_settle_ns = $&band_settle_ns"
  end
end
.endc
.end
