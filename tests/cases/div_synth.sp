div bench, synthetic circuit: ideal sources in place of yl_div, with a known delay, count and first edge
* For tests/test_div_benches.py only: the test appends benches/div.sp's .control block and sets vdd and the
* parameters: dly (clk rising to out rising), extra (added clk periods to each output
* period: 0 divides by 2 M), shift (added clk periods before the first out edge), flat (1: out never rises); outl
* follows out by skewl (50 ps), flatl (1: outl never rises), extral (as extra, for outl alone).
.param vdd=1.8
.param fsel=0 mb0=0 mb1=1 mb2=0 mb3=1
.param per = {fsel > 0.5 ? (vdd < 1.75 ? 1/1.7e9 : 1/2.0e9) : 1n}
.param trst = {0.5n + 8.5*per - 0.15n}
.param mval = {mb0 + 2*mb1 + 4*mb2 + 8*mb3}
.param dly=0.4n extra=0 shift=0 flat=0 skewl=50p flatl=0 extral=0
* rst falls at trst + 0.15 ns = 0.5 ns + 8.5 per; clk rises through vdd/2 at 0.53 ns + j per, so clk rising edge k
* after rst falls is j = 8 + k, and out edge 1 follows edge 2 M - 1 by dly
.param t1 = {0.53n + (8 + 2*mval - 1 + shift)*per + dly}
.param t1l = {t1 + skewl}
vsup vs 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5n 60p 60p {per/2-60p} {per})
vrst rst 0 pwl(0 {vdd} {trst+0.1n} {vdd} {trst+0.2n} 0)
vout out 0 pulse(0 {vdd*(1-flat)} {t1-30p} 60p 60p {4*per-60p} {(2*mval+extra)*per})
voutl outl 0 pulse(0 {vdd*(1-flatl)} {t1l-30p} 60p 60p {4*per-60p} {(2*mval+extra+extral)*per})
* yl_div's supply meter with a 10 kohm load: 0.324 mW at 1.8 V
vmeter vs vddd_d 0
rload vddd_d 0 10k
.option method=trap
