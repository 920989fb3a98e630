yerlock ring_noise: the ring's noise currents at the cycle's bias points (.noise), by device
* ------------------------------------------------------------------------------------------------------------------
* ring_noise.sp   the ring's noise by device, at its bias points
* ------------------------------------------------------------------------------------------------------------------
* The DCO as benches/ring_isf.sp runs it (yl_dco on yl_bias at its 1.0 GHz code, package, the product's decoupling,
* code bits from kit buf_2 cells; the divider held in reset here), with the ring held at one bias point of its cycle
* at a time: each stage node y0, y1, y2 forced by a source to the voltage that it has at that point of an unkicked
* cycle of benches/ring_isf.sp (the vectors vy0, vy1, vy2 below; benches/ring_pn.py fills them in, with x, the
* point's place in the cycle from y0's rising crossing). The current a held node takes from its source is, to
* first order, the current that the ring's devices, the DAC and the bias inject there: read through a
* current-controlled source (H, noiseless) as 1 V per A.
* The three stages are alike (stage 0's en high), so the ring a third of a cycle on is the ring turned by one
* stage: node k there is node k + 1 here (ring_pn.py's turn check holds the three nodes' waveforms of the ISF run to
* this within 10 mV). The deck holds the first third of the cycle's points; ring_pn.py turns them for the rest.
* At each held bias point:
*   - three .noise analyses (the output v(nk) = the current into yk, 1 V per A), 10 kHz to 100 MHz, one point a
*     decade, each device's contribution by component (thermal "id" and the rest, flicker "1overf"): written as
*     noise_<point>_<node>.raw;
*   - two ac analyses at 1 kHz, a 1 A ac current into vsn, then into vsp: the held currents' and the lines' responses
*     (ring_pn.py solves them for d i_k / d vsn and d i_k / d vsp at that point, with their signs);
*   - three ac analyses at 100 MHz, 1 V ac on y0's, y1's, then y2's source: each node's small-signal capacitance
*     (q_max = C Vdd, to state Gamma without units; no noise figure depends on it).
* Once, at the first bias point: .noise of v(vsn), v(vsp) and v(vsn, vsp), 1 kHz to 100 MHz, two points a decade:
* the DAC's and bias's noise on the two lines and their correlation (noise_vsn.raw, noise_vsp.raw, noise_vnp.raw).
* Default sparse solver: KLU breaks .noise (notes/signoff-and-ngspice.md). One thread.
* Each .noise and ac analysis solves its own operating point (about 0.6 s at tt), which is most of the deck's CPU.
* ring_pn.py uses 12 bias points over the cycle (24 read the same keys within 0.2 dB at tt), of which this deck
* holds 4: 35 analyses where all 12 held took 75. Runs (schematic, leaves of 8bf7952 plus the working tree, tt's
* 1.0 GHz code from the model bench of 6254e68; /usr/bin/time user + sys, shared machine), on one ISF (the 5 ps,
* 5.04 ns deck of 6254e68): the first 4 points of the 12-point run turned, white -95.34 against -95.33 dBc/Hz held,
* 1/f^3 corner 890 kHz against 891 kHz; each ring device's noise turned within 0.09 dB of its held figure (the output
* buffer, the bank's shared tie and the cells outside the ring do not turn; their groups are 24 dB or more under the
* total at every corner). CPU 32 s against 68 s; with noopiter 21, 23 and 37 s at tt, ss and ff (on each corner's
* 20 ps ISF; 57, 42 and 129 s in the CI run of 6254e68 with all 12 held).
.include $ROOT/blocks/yl_dco.spice
.include $ROOT/blocks/yl_div.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --- the code (filled in by benches/ring_pn.py; tt's 1.0 GHz code here): bit k of v = floor(v/2^k) mod 2
.param rng=3 band=8 fine=61
.param trk=4 ; the tracking code: 4, where the logic starts it and the loop bench characterises
.param bit(v,k) = {floor(v/pow(2,k)) - 2*floor(v/pow(2,k+1))}

* --- supplies: ideal sources behind the package, 1 nH and 1 ohm on each pin; the product's decoupling
Vdda_s vdda_s 0 dc {vdd} ac 1 ; ac 1: the noise analyses' input (no figure reads their input-referred noise)
Lpa vdda_s vdda_p 1n
Rpa vdda_p vdda 1
Vddd_s vddd_s 0 {vdd}
Lpd vddd_s vddd_p 1n
Rpd vddd_p vddd 1
Lps 0 vss_p 1n
Rps vss_p vss 1
Xdeca vdda vss yl_decap c_pf=80
Xdecd vddd vss yl_decap c_pf=80

* --- bias, powered up through a kit buffer
Vpd pdin 0 0
Xpd pdin vss vss vddd vddd pd sky130_fd_sc_hd__buf_2
Xbias vdda vss pd vbn yl_bias
Cw_vbn vbn vss 3f ; vbn to the DAC: 30 um, estimated

* --- code bits and en from kit buf_2 cells on vddd, as the logic drives them
Vr0 r0_d 0 {vdd*bit(rng,0)}
Vr1 r1_d 0 {vdd*bit(rng,1)}
Vf0 f0_d 0 {vdd*bit(fine,0)}
Vf1 f1_d 0 {vdd*bit(fine,1)}
Vf2 f2_d 0 {vdd*bit(fine,2)}
Vf3 f3_d 0 {vdd*bit(fine,3)}
Vf4 f4_d 0 {vdd*bit(fine,4)}
Vf5 f5_d 0 {vdd*bit(fine,5)}
Vf6 f6_d 0 {vdd*bit(fine,6)}
Vb0 b0_d 0 {vdd*bit(band,0)}
Vb1 b1_d 0 {vdd*bit(band,1)}
Vb2 b2_d 0 {vdd*bit(band,2)}
Vb3 b3_d 0 {vdd*bit(band,3)}
Vt0 t0_d 0 {vdd*bit(trk,0)}
Vt1 t1_d 0 {vdd*bit(trk,1)}
Vt2 t2_d 0 {vdd*bit(trk,2)}
Ven en_d 0 {vdd}
Xr0 r0_d vss vss vddd vddd r0 sky130_fd_sc_hd__buf_2
Xr1 r1_d vss vss vddd vddd r1 sky130_fd_sc_hd__buf_2
Xf0 f0_d vss vss vddd vddd f0 sky130_fd_sc_hd__buf_2
Xf1 f1_d vss vss vddd vddd f1 sky130_fd_sc_hd__buf_2
Xf2 f2_d vss vss vddd vddd f2 sky130_fd_sc_hd__buf_2
Xf3 f3_d vss vss vddd vddd f3 sky130_fd_sc_hd__buf_2
Xf4 f4_d vss vss vddd vddd f4 sky130_fd_sc_hd__buf_2
Xf5 f5_d vss vss vddd vddd f5 sky130_fd_sc_hd__buf_2
Xf6 f6_d vss vss vddd vddd f6 sky130_fd_sc_hd__buf_2
Xb0 b0_d vss vss vddd vddd b0 sky130_fd_sc_hd__buf_2
Xb1 b1_d vss vss vddd vddd b1 sky130_fd_sc_hd__buf_2
Xb2 b2_d vss vss vddd vddd b2 sky130_fd_sc_hd__buf_2
Xb3 b3_d vss vss vddd vddd b3 sky130_fd_sc_hd__buf_2
Xt0 t0_d vss vss vddd vddd t0 sky130_fd_sc_hd__buf_2
Xt1 t1_d vss vss vddd vddd t1 sky130_fd_sc_hd__buf_2
Xt2 t2_d vss vss vddd vddd t2 sky130_fd_sc_hd__buf_2
Xen en_d vss vss vddd vddd en sky130_fd_sc_hd__buf_2

* --- the DCO, its output buffer (50 fF) and the divider (M = 10), held in reset: a running TSPC divider has no DC
*     state, and its load on out is the same held or running
Xdco vdda vss vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 b0 b1 b2 b3 t0 t1 t2 en dco yl_dco
Cw_dco dco vss 5f ; dco to the divider and the buffer: 40 um, estimated
Xobuf vddd vss dco clk_out yl_obuf
Cout clk_out vss 50f
Vm0 m0 0 0
Vm1 m1 0 {vdd}
Vm2 m2 0 0
Vm3 m3 0 {vdd}
Vdrst drsts 0 {vdd}
Xdrst drsts vss vss vddd vddd drst sky130_fd_sc_hd__buf_2
Xdiv vddd vss dco m0 m1 m2 m3 drst div divo yl_div
Cw_div div vss 5f ; div to the PFD: 40 um, estimated
Xldiv div vss vss vddd vddd divl sky130_fd_sc_hd__inv_1
Xldivo divo vss vss vddd vddd divol sky130_fd_sc_hd__inv_1 ; the logic's div_i pin (divo's wire is in yl_div)

* --- the holds: yk forced through Vhk; Vmkh senses the current that the circuit pushes into yk (positive: into the
*     node, as a kick's charge); Hk reads it as 1 V per A (noiseless)
Vh0 xdco.xring.y0 h0 dc 0 ac 0
Vm0h h0 0 0
H0 n0 0 Vm0h 1
Vh1 xdco.xring.y1 h1 dc 0 ac 0
Vm1h h1 0 0
H1 n1 0 Vm1h 1
Vh2 xdco.xring.y2 h2 dc 0 ac 0
Vm2h h2 0 0
H2 n2 0 Vm2h 1
* --- ac injections into the starving lines (zero except in their ac analyses; 1 A ac, the response is linear)
Iinjn vss xdco.vsn dc 0 ac 0
Iinjp vss xdco.vsp dc 0 ac 0

* --- the operating points go straight to gmin stepping: the direct Newton fails at ff in every analysis and at tt in
*     about half, and its failed tries cost more than the stepping (at ff, 2 held points: 5592 Newton iterations
*     against 7511; the same ac rows to ten digits and each device's noise within 5e-6)
.options noopiter

.control
set num_threads=1
set filetype=binary
* the held bias points, the first third of the cycle's (filled in by benches/ring_pn.py from the ISF run; x in
* cycles from y0's rising crossing; tt here)
compose px values 0.5
compose vy0 values 0.9
compose vy1 values 0.9
compose vy2 values 0.9
* the lines' noise, once (the ring held at the first point; the starving gates draw no current at these frequencies)
alter vh0 dc = vy0[0]
alter vh1 dc = vy1[0]
alter vh2 dc = vy2[0]
noise v(xdco.vsn) vdda_s dec 2 1k 100meg 1
write noise_vsn.raw noise1.all
destroy all
noise v(xdco.vsp) vdda_s dec 2 1k 100meg 1
write noise_vsp.raw noise1.all
destroy all
noise v(xdco.vsn, xdco.vsp) vdda_s dec 2 1k 100meg 1
write noise_vnp.raw noise1.all
destroy all
let j = 0
while j < length(px)
  alter vh0 dc = vy0[j]
  alter vh1 dc = vy1[j]
  alter vh2 dc = vy2[j]
  noise v(n0) vdda_s dec 1 10k 100meg 1
  write noise_{$&j}_0.raw noise1.all
  destroy all
  noise v(n1) vdda_s dec 1 10k 100meg 1
  write noise_{$&j}_1.raw noise1.all
  destroy all
  noise v(n2) vdda_s dec 1 10k 100meg 1
  write noise_{$&j}_2.raw noise1.all
  destroy all
  alter vdda_s acmag = 0
  alter iinjn acmag = 1
  ac lin 1 1k 1k
  let an = real(v(xdco.vsn))
  let ap = real(v(xdco.vsp))
  let a0 = real(i(vm0h))
  let a1 = real(i(vm1h))
  let a2 = real(i(vm2h))
  echo "injn j=$&j vsn=$&an vsp=$&ap i0=$&a0 i1=$&a1 i2=$&a2"
  destroy all
  alter iinjn acmag = 0
  alter iinjp acmag = 1
  ac lin 1 1k 1k
  let an = real(v(xdco.vsn))
  let ap = real(v(xdco.vsp))
  let a0 = real(i(vm0h))
  let a1 = real(i(vm1h))
  let a2 = real(i(vm2h))
  echo "injp j=$&j vsn=$&an vsp=$&ap i0=$&a0 i1=$&a1 i2=$&a2"
  destroy all
  alter iinjp acmag = 0
  alter vh0 acmag = 1
  ac lin 1 100meg 100meg
  let cy = -imag(i(vm0h))/(2*pi*1e8)
  set c0 = "$&cy"
  destroy all
  alter vh0 acmag = 0
  alter vh1 acmag = 1
  ac lin 1 100meg 100meg
  let cy = -imag(i(vm1h))/(2*pi*1e8)
  set c1 = "$&cy"
  destroy all
  alter vh1 acmag = 0
  alter vh2 acmag = 1
  ac lin 1 100meg 100meg
  let cy = -imag(i(vm2h))/(2*pi*1e8)
  set c2 = "$&cy"
  echo "cnode j=$&j c0=$c0 c1=$c1 c2=$c2"
  destroy all
  alter vh2 acmag = 0
  alter vdda_s acmag = 1
  let j = j + 1
end
rusage cputime
.endc
.end
