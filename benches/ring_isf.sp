yerlock ring_isf: the DCO's impulse sensitivity function from 24 charge kicks in one transient
* ------------------------------------------------------------------------------------------------------------------
* ring_isf.sp   the ring's impulse sensitivity from charge kicks
* ------------------------------------------------------------------------------------------------------------------
* The DCO (yl_dco = yl_idac + yl_ring) on yl_bias at its 1.0 GHz code, in loop conditions (benches/loop.py, R12): the
* package (1 nH + 1 ohm on vdda, vddd and vss) and the product's decoupling (yl_analog's Xdeca, Xdecd), code bits and
* en from kit buf_2 cells on vddd, the divider running at M = 10 and the output buffer into 50 fF.
* Code: the parameters rng, band, fine below (benches/ring_pn.py fills them in from the params file: the loop bench's
*   1.0 GHz code, fine rounded); the code is in force from the operating point.
* Start: the ring's operating point is its metastable point, from which only the solver's rounding starts it (5 to
*   6 ns); Ist, one 4 fC kick into y0 at 0.2 ns, starts it at once, and the divider is released at 0.5 ns, before
*   the first edge, so that its load on out is the running one throughout.
* Unkicked cycles, 10.5 to 17.8 ns: the period, the node offsets o_k, the bias points of benches/ring_noise.sp and
*   the drift check (ring_pn.py: a quadratic through out's unkicked edges; the change of the period it reads may move
*   a kick's step by at most 5 % of the kicks' rms step). The lines (vsn, vsp) settle for about 10 ns after the
*   start, slowest at ss (125 C): with the first kick at 12 ns ss read 9.7 %; the first kick is at 18 ns.
* Kicks: 24 triangular current pulses of 10 ps and 4 fC each (0.8 mA peak; about 3 % of a node's charge swing,
*   77 fF x 1.8 V at tt, the noise deck's small-signal C of y0), into y0, y1, y2 in turn, 8 a node, one every
*   4.13 ns from 18 ns. 4.13 ns holds what each kick's reading needs at 1.0 GHz: its 3 edges before and edges 2
*   to 4 after span 4 cycles past the kick's own cycle, and the next kick's 3 edges before may be this kick's edges
*   2 to 4 (ring_pn.py fails the reading if a baseline reaches back past the previous kick's second edge). The kicks
*   fall where the ring's own phase has come to: at 1.0 GHz each 0.13 cycle on from the last, in the pooled place
*   u = x - o_k, y1 and y2 being 2/3 and 1/3 of a cycle behind y0. The places are sensitive to the period (0.1 %
*   moves the last kick 0.1 cycle): 4.13 ns was chosen among 4.06 to 4.6 ns as the spacing whose pooled places
*   leave no gap wider than 0.10 cycle for a period 0.2 % either side of the three corners' (a model of the places
*   on tt's ISF, each kick's own phase step included); ring_pn.py fails the reading above 0.15 cycle.
* Read by benches/ring_pn.py: the rising crossings of dco (the ring's out) at vdd/2, interpolated between samples
*   (measure/edges.py); for each kick a line through the 3 edges before it and a line through edges 2 to 4 after
*   it (the first edge after a kick carries the amplitude's recovery); the phase step dphi = -2 pi (t_after -
*   t_before) / T at the kick, and Gamma'(x) = dphi / dq in rad/C at x, the kick's place in the cycle from node
*   y0's last rising crossing.
* trap, maximum step 20 ps: 50 points a cycle at 1 GHz. A kick's step is read from the edges before and after it
*   at the same step, so the step's offset of the ring's frequency (0.1 %) drops out; checked against 5 ps (200
*   points a cycle) on the same schedule: below. KLU solves the transient (the same points and figures as the
*   default solver; 12 % less CPU at 10 ps, tt); device bypass is left off (it moved the kicks' steps by 3 % rms).
* Runs (ring_pn.py; schematic, leaves of 8bf7952 plus the working tree, each corner's 1.0 GHz code from the model
*   bench of 6254e68; /usr/bin/time user + sys on a shared machine at load 7 on 8 cores): time points, rejected,
*   iterations, CPU; Gamma_rms pooled and the keys (white L(1 MHz), 1/f^3 corner) at 20 ps, then at 5 ps on the same
*   schedule, then the 5.04 ns, 5 ps deck of 6254e68 (its CI run: 383, 375, 361 s CPU):
*     tt  6340, 57, 24259, 102 s; 1.910, -95.41 dBc/Hz, 884 kHz. 5 ps: 23789 points, 225 s; 1.922, -95.41, 891 kHz.
*         6254e68: 27969 points, 17 rejected, 85073 iterations; 1.921, -95.33, 891 kHz.
*     ss  6360, 65, 23844, 102 s; 1.922, -95.58, 538 kHz. 5 ps: 23796 points, 258 s; 1.921, -95.54, 547 kHz.
*         6254e68: 1.903, -95.57, 550 kHz.
*     ff  6449, 139, 26245, 96 s; 3.339, -84.81, 970 kHz. 5 ps: 23780 points, 206 s; 3.310, -84.85, 968 kHz.
*         6254e68: 3.297, -84.92, 966 kHz.
*   Drift check 0.04, 0.67, 0.26 %; widest gap between places 0.065, 0.075, 0.081 cycle. Two thirds of the CPU is
*   device evaluation (2797 equations); 3.8 Newton iterations a point at 20 ps, 3.0 at 5 ps.
.include $ROOT/blocks/yl_dco.spice
.include $ROOT/blocks/yl_div.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --- the code (filled in by benches/ring_pn.py; tt's 1.0 GHz code here): bit k of v = floor(v/2^k) mod 2
.param rng=3 band=8 fine=61
.param trk=4 ; the tracking code: 4, where the logic starts it and the loop bench characterises
.param bit(v,k) = {floor(v/pow(2,k)) - 2*floor(v/pow(2,k+1))}

* --- supplies: ideal sources behind the package, 1 nH and 1 ohm on each pin; the product's decoupling
Vdda_s vdda_s 0 {vdd}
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

* --- the DCO, its output buffer (50 fF) and the divider (M = 10, held through the operating point: a running TSPC
*     divider has no DC state; released at 0.5 ns)
Xdco vdda vss vbn r0 r1 f0 f1 f2 f3 f4 f5 f6 b0 b1 b2 b3 t0 t1 t2 en dco yl_dco
Cw_dco dco vss 5f ; dco to the divider and the buffer: 40 um, estimated
Xobuf vddd vss dco clk_out yl_obuf
Cout clk_out vss 50f
Vm0 m0 0 0
Vm1 m1 0 {vdd}
Vm2 m2 0 0
Vm3 m3 0 {vdd}
Vdrst drsts 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
Xdrst drsts vss vss vddd vddd drst sky130_fd_sc_hd__buf_2
Xdiv vddd vss dco m0 m1 m2 m3 drst div divo yl_div
Cw_div div vss 5f ; div to the PFD: 40 um, estimated
Xldiv div vss vss vddd vddd divl sky130_fd_sc_hd__inv_1
Xldivo divo vss vss vddd vddd divol sky130_fd_sc_hd__inv_1 ; the logic's div_i pin (divo's wire is in yl_div)

* --- the kicks: current into the stage nodes (a bench stimulus, not part of the IP); Ist starts the ring
Ist vss xdco.xring.y0 pwl(0 0 0.2n 0 0.205n 0.8m 0.21n 0)
Ik0 vss xdco.xring.y0 pwl(
+ 0 0 18.0000n 0 18.0050n 0.8m 18.0100n 0 30.3900n 0 30.3950n 0.8m 30.4000n 0 42.7800n 0 42.7850n 0.8m 42.7900n 0 55.1700n 0 55.1750n 0.8m 55.1800n 0
+ 67.5600n 0 67.5650n 0.8m 67.5700n 0 79.9500n 0 79.9550n 0.8m 79.9600n 0 92.3400n 0 92.3450n 0.8m 92.3500n 0 104.7300n 0 104.7350n 0.8m 104.7400n 0
+ )
Ik1 vss xdco.xring.y1 pwl(
+ 0 0 22.1300n 0 22.1350n 0.8m 22.1400n 0 34.5200n 0 34.5250n 0.8m 34.5300n 0 46.9100n 0 46.9150n 0.8m 46.9200n 0 59.3000n 0 59.3050n 0.8m 59.3100n 0
+ 71.6900n 0 71.6950n 0.8m 71.7000n 0 84.0800n 0 84.0850n 0.8m 84.0900n 0 96.4700n 0 96.4750n 0.8m 96.4800n 0 108.8600n 0 108.8650n 0.8m 108.8700n 0
+ )
Ik2 vss xdco.xring.y2 pwl(
+ 0 0 26.2600n 0 26.2650n 0.8m 26.2700n 0 38.6500n 0 38.6550n 0.8m 38.6600n 0 51.0400n 0 51.0450n 0.8m 51.0500n 0 63.4300n 0 63.4350n 0.8m 63.4400n 0
+ 75.8200n 0 75.8250n 0.8m 75.8300n 0 88.2100n 0 88.2150n 0.8m 88.2200n 0 100.6000n 0 100.6050n 0.8m 100.6100n 0 112.9900n 0 112.9950n 0.8m 113.0000n 0
+ )

.options method=trap klu
.control
set num_threads=1
save v(dco) v(xdco.xring.y0) v(xdco.xring.y1) v(xdco.xring.y2) v(vdda) v(vss)
* to the last kick's edge 4 after: 113.0 ns + 4 cycles
tran 20p 117.5n 0 20p
set filetype=binary
write ring_isf.raw
rusage all
.endc
.end
