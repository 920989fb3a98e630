yerlock bias bench: yl_bias start-up on a 10 us supply ramp, its current, and power-down
* ------------------------------------------------------------------------------------------------------------------
* bias.sp   yl_bias start-up, current and power-down
* ------------------------------------------------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- supplies: 0 to vdd from 1 to 11 us behind the package, the IP's decoupling ----------------------------------
Vsupa sa 0 pwl(0 0 1u 0 11u {vdd})
Lsupa sa sa1 1n
Rsupa sa1 vdda 1
Xdeca vdda vss yl_decap c_pf=80
Vsupd sd 0 pwl(0 0 1u 0 11u {vdd})
Lsupd sd sd1 1n
Rsupd sd1 vddd 1
Xdecd vddd vss yl_decap c_pf=80
Lsups 0 ss1 1n
Rsups ss1 vss 1

* ---- probe: the DAC's input unit, its drain current sensed by a 0 V source ---------------------------------------
Vsense vdda dm 0
XMprobe dm vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the DAC's input unit, 2 um x 16 / 1 um

* ---- pd: low until 30 us, then high, through a kit buf_2 ---------------------------------------------------------
Vpd pds 0 pwl(0 0 30u 0 30.001u {vdd})
Rpd pds pdi 50
Xbpd pdi vss vss vddd vddd pd sky130_fd_sc_hd__buf_2
Cw_pd pd vss 3f ; pd: 30 um from the IP's edge to the bias (yl_analog's Cw_pd)

* ---- the block ---------------------------------------------------------------------------------------------------
Xbias vdda vss pd vbn yl_bias
Cw_vbn vbn vss 3f ; vbn to the DAC: 30 um (yl_analog's Cw_vbn)

* ---- next stage: the DAC, codes at 0, tracking code 4 (t2 at vdda), its outputs into its own diodes --------------
Xdac vdda vss vbn vss vss vss vss vss vss vss vss vss vss vss vdda vsn vsp yl_idac
Cw_vsn vsn vss 5f ; vsn: 40 um, estimated
Cw_vsp vsp vss 5f ; vsp: 40 um, estimated

* ---- run: trap, 20 ns maximum step; start-up and the DAC's filter settle over microseconds -----------------------
.tran 20n 38u 0 20n
.control
set num_threads=1
run
let ib = i(vsense)
meas tran ifin find i(vsense) at=29u
meas tran vpd find v(vbn) at=38u
* last time the current is outside +-5% of its final value, from 90% of the ramp (10 us) to 29 us
let t = time
let n = length(t)
let k = 0
let tlast = 10e-6
while k < n
  if t[k] > 10e-6
    if t[k] < 29e-6
      if abs(ib[k] - ifin) > 0.05*abs(ifin)
        let tlast = t[k]
      end
    end
  end
  let k = k + 1
end
let ibias_ua = ifin*1e6
let start_us = (tlast - 10e-6)*1e6
let vbn_pd_mv = vpd*1e3
if ibias_ua < 5
  echo "bias: the reference did not start (current $&ibias_ua uA at 29 us): no figure"
else
  if tlast > 28e-6
    echo "bias: the current has not settled by 29 us: no figure"
  else
    echo "ibias_ua = $&ibias_ua"
    echo "start_us = $&start_us"
    echo "vbn_pd_mv = $&vbn_pd_mv"
  end
end
.endc
.end
