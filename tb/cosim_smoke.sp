yl_cosim smoke: yl_core in d_cosim (Icarus), a held TDC reading and one 14-state step, the codes change
* ---------------------------------------------------------------------------------------------------------------
* cosim_smoke.sp   d_cosim smoke deck, no transistors
* ---------------------------------------------------------------------------------------------------------------
* Run from the project root after `make -C tb cosim`; expected codes in docs/blocks.md, section 5.6.

.options method=trap

* clk: reference inverted, rising at 10 ns
vclk clks 0 PULSE(0 1.8 10n 100p 100p 9.9n 20n)
rclk clks clka 50
cclk clka 0 5f
* c0 steps at 300 ns, between the reference edge and the sampling edge
vc0 c0s 0 PWL(0 0 300n 0 300.1n 1.8)
rc0 c0s c0a 50
cc0 c0a 0 5f
* div: the divided clock, rising 0.3 ns after each reference edge (clk falling)
vdiv divs 0 PULSE(0 1.8 20.3n 100p 100p 3.9n 20n)
rdiv divs diva 50
cdiv diva 0 5f

.model adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
aclk [clka c0a diva] [clk c0 div] adc

* held TDC bits: s = 4, c5..c1 = 0, h = 0, sign = 1
.model lo d_pulldown
.model hi d_pullup
alo1 ph6 lo
ahi1 ph5 hi
alo2 ph4 lo
alo3 ph3 lo
ahi2 ph2 hi
alo4 ph1 lo
ahi3 ph0 hi
alo5 c5 lo
alo6 c4 lo
alo7 c3 lo
alo8 c2 lo
alo9 c1 lo
alo10 h lo
ahi4 sign hi

* logic: outputs 400 ps after the clk edge, a flip-flop's clock to output
alogic [clk div ph6 ph5 ph4 ph3 ph2 ph1 ph0 c5 c4 c3 c2 c1 c0 h sign]
+ [r1 r0 b3 b2 b1 b0 f6 f5 f4 f3 f2 f1 f0 m3 m2 m1 m0 pd ring_en tdc_rst div_rst lock lol e_valid
+  e7 e6 e5 e4 e3 e2 e1 e0] yl_logic
.model yl_logic d_cosim simulation="ivlng" delay=400p
+ sim_args=["build/rtl/yl_cosim.vvp" "+range=2" "+band=5" "+fine=64" "+frac=0" "+sdm=0" "+sdm_en=1"
+           "+kp=256" "+ki=16384" "+phoff=4" "+m=10" "+boot=1"]

* to analog: 20 ps edges, a kit input's load each
.model dac dac_bridge out_low=0 out_high=1.8 t_rise=20p t_fall=20p
adac [f6 f5 f4 f3 f2 f1 f0 e7 e6 e5 e4 e3 e2 e1 e0 tdc_rst div_rst pd ring_en r1 r0 b3 b2 b1 b0 m3 m2 m1 m0]
+ [f6a f5a f4a f3a f2a f1a f0a e7a e6a e5a e4a e3a e2a e1a e0a tdc_rsta div_rsta pda ring_ena r1a r0a
+  b3a b2a b1a b0a m3a m2a m1a m0a] dac
cf6 f6a 0 2f
cf5 f5a 0 2f
cf4 f4a 0 2f
cf3 f3a 0 2f
cf2 f2a 0 2f
cf1 f1a 0 2f
cf0 f0a 0 2f
ctr tdc_rsta 0 2f
cdr div_rsta 0 2f

* Hold the maximum step at 20 ps: the adc_bridge adds up to one step to an edge, so delays read within 20 ps.
.tran 10p 400n 0 20p

.control
set num_threads=1
run
* fine code and e from the analog copies
define fcode(t) ( (v(f6a)*64 + v(f5a)*32 + v(f4a)*16 + v(f3a)*8 + v(f2a)*4 + v(f1a)*2 + v(f0a)) / 1.8 )
let fvec = (v(f6a)*64 + v(f5a)*32 + v(f4a)*16 + v(f3a)*8 + v(f2a)*4 + v(f1a)*2 + v(f0a)) / 1.8
let evec = (-v(e7a)*128 + v(e6a)*64 + v(e5a)*32 + v(e4a)*16 + v(e3a)*8 + v(e2a)*4 + v(e1a)*2 + v(e0a)) / 1.8
let rvec = (v(r1a)*2 + v(r0a)) / 1.8
let bvec = (v(b3a)*8 + v(b2a)*4 + v(b1a)*2 + v(b0a)) / 1.8
let mvec = (v(m3a)*8 + v(m2a)*4 + v(m1a)*2 + v(m0a)) / 1.8
meas tran fine_180ns find fvec at=180n
meas tran fine_200ns find fvec at=200n
meas tran fine_340ns find fvec at=340n
meas tran fine_360ns find fvec at=360n
meas tran fine_380ns find fvec at=380n
meas tran e_180ns find evec at=180n
meas tran e_340ns find evec at=340n
meas tran range_code find rvec at=395n
meas tran band_code find bvec at=395n
meas tran m_code find mvec at=395n
meas tran pd_end find v(pda) at=395n
meas tran ring_en_end find v(ring_ena) at=395n
meas tran t_tdc_rst_fall when v(tdc_rsta)=0.9 fall=1
meas tran t_div_rst_fall when v(div_rsta)=0.9 fall=1
meas tran t_f_first when v(f6a)=0.9 fall=1
let tdc_rst_fall_ns = t_tdc_rst_fall * 1e9
let div_rst_fall_ns = t_div_rst_fall * 1e9
let clk_to_out_ps = (t_tdc_rst_fall - 70n - 50p) * 1e12
let clkn_to_div_rst_ps = (t_div_rst_fall - 60n - 50p) * 1e12
let clk_to_fine_ps = (t_f_first - 190n - 50p) * 1e12
echo "smoke figures (tb/cosim_smoke.sp, d_cosim with Icarus, no transistors):"
print fine_180ns fine_200ns fine_340ns fine_360ns fine_380ns e_180ns e_340ns
print range_code band_code m_code pd_end ring_en_end
print tdc_rst_fall_ns div_rst_fall_ns clk_to_out_ps clkn_to_div_rst_ps clk_to_fine_ps
.endc
.end
