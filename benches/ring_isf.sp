yerlock ring_isf: the DCO's impulse sensitivity function from 24 charge kicks in one transient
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
*   5.04 ns from 18 ns. 5.04 ns holds what each kick's reading needs at 1.0 GHz: its 3 edges before and edges 2
*   to 4 after span 4 cycles past the kick's own cycle, and the next kick's 3 edges before may be this kick's edges
*   2 to 4 (ring_pn.py fails the reading if a baseline reaches back past the previous kick's second edge). The kicks
*   fall where the ring's own phase has come to: at 1.0 GHz each 0.38 cycle (the golden ratio's 0.382) on from the
*   last in the pooled place u = x - o_k, y1 and y2 being 2/3 and 1/3 of a cycle behind y0. The places are
*   sensitive to the period (0.1 % moves the last kick 0.12 cycle): 5.04 ns was chosen among 4.25 to 5.3 ns as
*   the spacing whose pooled places leave no gap wider than 0.13 cycle for a period 0.2 % either side of the three
*   corners' (a model of the places on the 48-kick runs' ISFs, each kick's own phase step included); ring_pn.py
*   fails the reading above 0.15 cycle. Node k's 8 kicks step by about 0.14 cycle, over its whole cycle.
* Read by benches/ring_pn.py: the rising crossings of dco (the ring's out) at vdd/2, interpolated between samples
*   (measure/edges.py); for each kick a line through the 3 edges before it and a line through edges 2 to 4 after
*   it (the first edge after a kick carries the amplitude's recovery); the phase step dphi = -2 pi (t_after -
*   t_before) / T at the kick, and Gamma'(x) = dphi / dq in rad/C at x, the kick's place in the cycle from node
*   y0's last rising crossing.
* trap, maximum step 5 ps: 200 points a cycle at 1 GHz (jitter resolution, notes/signoff-and-ngspice.md); one thread.
* Runs (schematic, scratch headers, leaves of 843a028: yl_idac before its tracking current, the deck then without
*   t0..t2; ngspice alone, /usr/bin/time user + sys, on a shared machine at load 10 on 8 cores): 446 s CPU at tt, 438 s
*   at ss (the two side by side), 366 s at ff (alone); 27954 time points at tt. On the leaves with the tracking
*   current (t = 4): 440 s at tt, 424 s at ss, 462 s at ff. The CPU a time point varies by a quarter with the
*   machine's load: a 122.5 ns cut of this deck took 320 s at tt, the 325 ns 48-kick deck 1065 to 1164 s.
*   Against the 48-kick deck (ring_pn.py, the same leaves): the kicks' dphi/dq on the 48-kick ISF interpolated at
*   the new places within 1.4 % (tt), 1.3 % (ss), 1.8 % (ff) rms of its peak; drift check 0.42, 0.80, 0.11 %;
*   widest gap between places 0.058, 0.073, 0.081 cycle; Gamma_rms pooled 1.926, 1.901, 3.063 (48 kicks: 1.923,
*   1.914, 3.094), Gamma_dc pooled 0.27, 0.25, -0.18 (0.30, 0.30, -0.11).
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
Xdiv vddd vss dco m0 m1 m2 m3 drst div yl_div
Cw_div div vss 5f ; div to the PFD: 40 um, estimated
Xldiv div vss vss vddd vddd divl sky130_fd_sc_hd__inv_1

* --- the kicks: current into the stage nodes (a bench stimulus, not part of the IP); Ist starts the ring
Ist vss xdco.xring.y0 pwl(0 0 0.2n 0 0.205n 0.8m 0.21n 0)
Ik0 vss xdco.xring.y0 pwl(
+ 0 0 18.0000n 0 18.0050n 0.8m 18.0100n 0 33.1200n 0 33.1250n 0.8m 33.1300n 0 48.2400n 0 48.2450n 0.8m 48.2500n 0 63.3600n 0 63.3650n 0.8m 63.3700n 0
+ 78.4800n 0 78.4850n 0.8m 78.4900n 0 93.6000n 0 93.6050n 0.8m 93.6100n 0 108.7200n 0 108.7250n 0.8m 108.7300n 0 123.8400n 0 123.8450n 0.8m 123.8500n 0
+ )
Ik1 vss xdco.xring.y1 pwl(
+ 0 0 23.0400n 0 23.0450n 0.8m 23.0500n 0 38.1600n 0 38.1650n 0.8m 38.1700n 0 53.2800n 0 53.2850n 0.8m 53.2900n 0 68.4000n 0 68.4050n 0.8m 68.4100n 0
+ 83.5200n 0 83.5250n 0.8m 83.5300n 0 98.6400n 0 98.6450n 0.8m 98.6500n 0 113.7600n 0 113.7650n 0.8m 113.7700n 0 128.8800n 0 128.8850n 0.8m 128.8900n 0
+ )
Ik2 vss xdco.xring.y2 pwl(
+ 0 0 28.0800n 0 28.0850n 0.8m 28.0900n 0 43.2000n 0 43.2050n 0.8m 43.2100n 0 58.3200n 0 58.3250n 0.8m 58.3300n 0 73.4400n 0 73.4450n 0.8m 73.4500n 0
+ 88.5600n 0 88.5650n 0.8m 88.5700n 0 103.6800n 0 103.6850n 0.8m 103.6900n 0 118.8000n 0 118.8050n 0.8m 118.8100n 0 133.9200n 0 133.9250n 0.8m 133.9300n 0
+ )

.options method=trap
.control
set num_threads=1
save v(dco) v(xdco.xring.y0) v(xdco.xring.y1) v(xdco.xring.y2) v(vdda) v(vss)
* to the last kick's edge 4 after: 133.9 ns + 4 cycles
tran 5p 138.4n 0 5p
set filetype=binary
write ring_isf.raw
rusage cputime
.endc
.end
