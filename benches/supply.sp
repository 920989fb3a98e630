yerlock supply bench: the impedance of vdda and vddd seen by the blocks, with the package and the IP's own network
* ------------------------------------------------------------------------------------------------------------------
* supply.sp   supply impedance of vdda and vddd with the package
* ------------------------------------------------------------------------------------------------------------------
.include $ROOT/blocks/yl_dco.spice
.include $ROOT/blocks/yl_tdc.spice
.include $ROOT/blocks/yl_div.spice
.include $ROOT/blocks/yl_analog.spice

* ---- supplies: ideal sources behind the package, 1 nH and 1 ohm a pin, as in the loop bench ----------------------
Vdda_s vdda_s 0 {vdd}
Lpa vdda_s vdda_p 1n
Rpa vdda_p vdda 1
Vddd_s vddd_s 0 {vdd}
Lpd vddd_s vddd_p 1n
Rpd vddd_p vddd 1
Lps 0 vss_p 1n
Rps vss_p vss 1

* ---- ac probes: 1 A into a supply and out of vss at the IP's pins, altered between the runs ----------------------
* The ring's and the DAC's supply nets are these nets: the levels carry no grid.
Ia vss vdda dc 0 ac 1
Id vss vddd dc 0 ac 0

* ---- operating point: static logic levels through 50 ohm; codes near 1.0 GHz at tt -------------------------------
* The levels stand in for the kit buf_2 cells on vddd (about 20 cells; their few fF each of supply capacitance is
* left out). Hold ring_en low: a running ring has no operating point, and its node capacitance is then that of a
* stopped ring. Range 2, band 2, fine 64, M = 10; dividers and TDC held in reset, reference low.
Vlo los 0 0
Vhi his 0 {vdd}
Rpd_l los pd 50
Ren_l los ring_en 50
Rr0 los r0 50
Rr1 his r1 50
Rf0 los f0 50
Rf1 los f1 50
Rf2 los f2 50
Rf3 los f3 50
Rf4 los f4 50
Rf5 los f5 50
Rf6 his f6 50
Rb0 los b0 50
Rb1 his b1 50
Rb2 los b2 50
Rb3 los b3 50
Rt0 los t0 50
Rt1 los t1 50
Rt2 his t2 50
Rm0 los m0 50
Rm1 his m1 50
Rm2 los m2 50
Rm3 his m3 50
Rtr his tdc_rst 50
Rdr his div_rst 50
Rref los ref_in 50

* ---- the IP ------------------------------------------------------------------------------------------------------
Xip vdda vddd vss ref_in clk_out refo divo pd ring_en r0 r1 f0 f1 f2 f3 f4 f5 f6 b0 b1 b2 b3 t0 t1 t2 m0 m1 m2 m3 tdc_rst div_rst
+ sign ph0 ph1 ph2 ph3 ph4 ph5 ph6 c0 c1 c2 c3 c4 c5 h yl_analog

* ---- loads: the SoC's 50 fF on clk_out, the logic's kit buf_1 pins (2 fF, estimated) -----------------------------
Cload clk_out 0 50f
Crefo refo 0 2f
Cdivo divo 0 2f
Csign sign 0 2f
Cph0 ph0 0 2f
Cph1 ph1 0 2f
Cph2 ph2 0 2f
Cph3 ph3 0 2f
Cph4 ph4 0 2f
Cph5 ph5 0 2f
Cph6 ph6 0 2f
Cc0 c0 0 2f
Cc1 c1 0 2f
Cc2 c2 0 2f
Cc3 c3 0 2f
Cc4 c4 0 2f
Cc5 c5 0 2f
Ch h 0 2f

* ---- runs: operating point, then four ac sweeps of 200 points a decade -------------------------------------------
.control
set num_threads=1
op
let iop_vdda_ma = -i(vdda_s)*1e3
let iop_vddd_ma = -i(vddd_s)*1e3
echo "operating point: vdda draws $&iop_vdda_ma mA, vddd $&iop_vddd_ma mA"
* 1: 1 A into vdda
ac dec 200 10meg 2g
let za = v(vdda) - v(vss)
* 2: 1 A into vddd
alter ia acmag=0
alter id acmag=1
ac dec 200 10meg 2g
let zd = v(vddd) - v(vss)
let zx = v(vdda) - v(vss)
* 3 and 4: the pins opened for ac (1 H), into vddd, then into vdda
alter lpa=1
alter lpd=1
alter lps=1
ac dec 200 10meg 2g
let zod = v(vddd) - v(vss)
alter ia acmag=1
alter id acmag=0
ac dec 200 10meg 2g
let zoa = v(vdda) - v(vss)
let za = ac1.za
let zd = ac2.zd
let zx = ac2.zx
let zod = ac3.zod
set wr_singlescale
set wr_vecnames
wrdata supply_ac.txt za zd zx zoa zod
.endc
.end
