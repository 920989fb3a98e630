yerlock idac bench: settling of the DCO frequency after the largest fine steps, the DAC loaded by the ring
* yl_bias -> yl_dco (yl_idac driving yl_ring) at range 2, band 2 (near 1 GHz at tt), code bits through kit buf_2
* cells on vddd, vdda and vddd through 1 nH + 1 ohm, out loaded as in the dco bench. Two runs: fine 63 -> 64
* (every bit switches) and 0 -> 127, the code changing at 15 ns. The frequency of each ring cycle comes from the
* rising crossings of out at vdd/2 (30 crossings from 5 ns; trap, 5 ps maximum step: 200 points a cycle at 1 GHz). The step time t0 is
* the crossing of the switching buf_2 output (f6 for 63 -> 64, f0 for 0 -> 127). Settled: every later cycle's
* period within 1% of the 0 -> 127 step (about 1.3 fine LSB) of the final period (mean of the last 5 cycles);
* the time is from t0 to the end of the last cycle outside that band.
* Prints settle_mid_ns, settle_full_ns and settle_ns (the worst), step_full_pct (the 0 -> 127 step in % of f).
.include $ROOT/blocks/yl_dco.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vsupa sa 0 {vdd}
Lsupa sa sa1 1n
Rsupa sa1 vdda 1
Xdeca vdda 0 yl_decap c_pf=10
Vsupd sd 0 {vdd}
Lsupd sd sd1 1n
Rsupd sd1 vddd 1
Xdecd vddd 0 yl_decap c_pf=5

Vpd pds 0 0
Rpd pds pdi 50
Xbpd pdi 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2
Xbias vdda 0 pd vbn yl_bias

* range 2 (r1 = 1), band 2 (b1 = 1): static levels through buf_2
Vhi hs 0 {vdd}
Vlo ls 0 0
Rhi hs hi 50
Rlo ls lo 50
Xdr0 lo 0 0 vddd vddd r0 sky130_fd_sc_hd__buf_2
Xdr1 hi 0 0 vddd vddd r1 sky130_fd_sc_hd__buf_2
Xdb0 lo 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
Xdb1 hi 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
Xdb2 lo 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
Xdb3 lo 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2
* fine bits: each a PWL from its 'before' to its 'after' level at 15 ns with a 50 ps edge (set between runs)
.param fa0=1 fa1=1 fa2=1 fa3=1 fa4=1 fa5=1 fa6=0
.param fb0=0 fb1=0 fb2=0 fb3=0 fb4=0 fb5=0 fb6=1
Vf0 f0s 0 pwl(0 {vdd*fa0} 15n {vdd*fa0} 15.05n {vdd*fb0})
Vf1 f1s 0 pwl(0 {vdd*fa1} 15n {vdd*fa1} 15.05n {vdd*fb1})
Vf2 f2s 0 pwl(0 {vdd*fa2} 15n {vdd*fa2} 15.05n {vdd*fb2})
Vf3 f3s 0 pwl(0 {vdd*fa3} 15n {vdd*fa3} 15.05n {vdd*fb3})
Vf4 f4s 0 pwl(0 {vdd*fa4} 15n {vdd*fa4} 15.05n {vdd*fb4})
Vf5 f5s 0 pwl(0 {vdd*fa5} 15n {vdd*fa5} 15.05n {vdd*fb5})
Vf6 f6s 0 pwl(0 {vdd*fa6} 15n {vdd*fa6} 15.05n {vdd*fb6})
Rf0 f0s f0i 50
Rf1 f1s f1i 50
Rf2 f2s f2i 50
Rf3 f3s f3i 50
Rf4 f4s f4i 50
Rf5 f5s f5i 50
Rf6 f6s f6i 50
Xdf0 f0i 0 0 vddd vddd f0 sky130_fd_sc_hd__buf_2
Xdf1 f1i 0 0 vddd vddd f1 sky130_fd_sc_hd__buf_2
Xdf2 f2i 0 0 vddd vddd f2 sky130_fd_sc_hd__buf_2
Xdf3 f3i 0 0 vddd vddd f3 sky130_fd_sc_hd__buf_2
Xdf4 f4i 0 0 vddd vddd f4 sky130_fd_sc_hd__buf_2
Xdf5 f5i 0 0 vddd vddd f5 sky130_fd_sc_hd__buf_2
Xdf6 f6i 0 0 vddd vddd f6 sky130_fd_sc_hd__buf_2
Ven ens 0 pwl(0 0 0.2n 0 0.25n {vdd})
Ren ens eni 50
Xden eni 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Cw_r0 r0 0 2f ; each code net: 10 um from its driver to the DCO, estimated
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

Xdco vdda 0 vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 b0 b1 b2 b3 en out yl_dco

Cl_tspc out 0 6f
Cl_wire out 0 5f
XLn lo2 out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp lo2 out vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cl_lo lo2 0 3f

.control
set num_threads=1
let vsup = @vsupd[dc]
let vmid = vsup/2
setplot const
let nc = 30
let stl = vector(2)*0
let band = 0
let bad = 0
let step_full_pct = 0
* run 0: fine 0 -> 127 (sets the band); run 1: 63 -> 64
let q = 0
while q < 2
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
  reset
  tran 5p 50n 0 5p
  let t0 = -1
  if q = 0
    meas tran t0 when v(f0)=$&vmid rise=1 td=14n
  else
    meas tran t0 when v(f6)=$&vmid rise=1 td=14n
  end
* rising crossings of out from 5 ns on
  let tc = vector(30)*0 - 1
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
  destroy $thisplot
  if t0 < 0
    let bad = bad + 1
  end
  if vecmin(tc) < 0
    let bad = bad + 1
  end
* periods; final = mean of the last 5; initial = mean of the cycles that end in the 6 ns before t0
  let pk = vector(29)*0
  let k = 0
  while k < nc - 1
    let pk[k] = tc[k+1] - tc[k]
    let k = k + 1
  end
  let pf = (pk[24] + pk[25] + pk[26] + pk[27] + pk[28])/5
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
  if tlast > tc[23]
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
  let settle_ns = vecmax(stl)*1e9
  echo "settle_mid_ns = $&settle_mid_ns"
  echo "settle_full_ns = $&settle_full_ns"
  echo "settle_ns = $&settle_ns"
  echo "step_full_pct = $&step_full_pct"
end
.endc
.end
