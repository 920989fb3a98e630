obuf bench, synthetic circuit: ideal sources in place of yl_obuf and yl_refbuf, with known duty, edges and delay
* For tests/test_div_benches.py only: the test appends benches/obuf.sp's .control block and sets the parameters on
* the second .param line. clk_out: 10-90% rise 0.8 tr, fall 0.8 tf, high time pw + (tr + tf)/2 of 1 ns.
* ref: the 50 MHz input delayed by dr (rising) and df (falling). flat = 1 holds clk_out low.
.param vdd=1.8
.param tr=100p tf=60p pw=400p dr=0.25n df=0.3n rtr=120p rtf=80p flat=0
vsupd vsd 0 {vdd}
vring ring 0 pulse(0 {vdd} 0.3n 80p 80p 420p 1n)
vob clk_out 0 pulse(0 {vdd*(1-flat)} 0.4n {tr} {tf} {pw} 1n)
* yl_obuf's supply meter with a 9 kohm load: 0.36 mW at 1.8 V; yl_refbuf's with 18 kohm: 180 uW
vmo vsd vddd_o 0
rlo vddd_o 0 9k
vmr vsd vddd_r 0
rlr vddd_r 0 18k
* reference in: 1 ns edges, rising through vdd/2 at 5.5 ns + 20 ns k, falling at 15.5 ns + 20 ns k
vref refin 0 pulse(0 {vdd} 5n 1n 1n 9n 20n)
vrb ref 0 pulse(0 {vdd} {5.5n+dr-rtr/2} {rtr} {rtf} {10n+df-dr-(rtr+rtf)/2} 20n)
.option method=trap
