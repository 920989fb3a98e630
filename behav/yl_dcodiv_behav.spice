* yl_dcodiv (behavioural stand-in): the DCO (yl_idac + yl_ring) and the feedback divider (yl_div2 + yl_divn) in one,
* for the specification's fallback settling run only: it never stands in the product. The oscillator is an XSPICE
* controlled oscillator whose frequency follows the codes by a law fitted to the transistor DCO at the corner, and
* the divider is an XSPICE divide-by-N whose first rising output edge after rst falls comes on oscillator edge
* N - 1, then one every N, as the transistor divider does (blocks/yl_div.spice); tdiv is its delay, fitted to the
* transistor divider at the corner. No 1 GHz analog node is left, so the settling run's time step follows the TDC.
*   f = fzero * rmul(r) * (1 + kf * fine) / (1 + kb * band), rmul = 1, rm1, rm2, rm3
* Ports: vdda vss (unused by the law), r0 r1, f0..f6, b0..b3, en (1 runs), rst (1 holds the divider), out (div,
* swinging to vhi, the supply) and outl (its copy for the logic's div_i, as yl_div's).
.subckt yl_dcodiv vdda vss r0 r1 f0 f1 f2 f3 f4 f5 f6 b0 b1 b2 b3 en rst out outl
+ fzero=420e6 kb=0.05 kf=0.0013 rm1=1.3 rm2=1.65 rm3=1.95 ndiv=20 tdiv=0.41n vhi=1.8
* code values from the driven bit voltages (thresholds at 0.9 V)
Br r vss V = (v(r0) > 0.9) + 2 * (v(r1) > 0.9)
Bb b vss V = (v(b0) > 0.9) + 2 * (v(b1) > 0.9) + 4 * (v(b2) > 0.9) + 8 * (v(b3) > 0.9)
Bf fc vss V = (v(f0) > 0.9) + 2 * (v(f1) > 0.9) + 4 * (v(f2) > 0.9) + 8 * (v(f3) > 0.9)
+ + 16 * (v(f4) > 0.9) + 32 * (v(f5) > 0.9) + 64 * (v(f6) > 0.9)
* control voltage in GHz; the oscillator maps 1 V to 1 GHz
Bctl ctl vss V = (v(en) > 0.9) * {fzero} * 1e-9
+ * (v(r) < 0.5 ? 1 : (v(r) < 1.5 ? {rm1} : (v(r) < 2.5 ? {rm2} : {rm3})))
+ * (1 + {kf} * v(fc)) / (1 + {kb} * v(b)) + 1e-9
aosc ctl dq osc
.model osc d_osc(cntl_array=[0 10] freq_array=[1 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
* the divider counts only once rst has fallen (armed: a flip-flop set by rst falling and cleared while rst is high),
* so no oscillator edge before the first restart is counted; i_count = 2 puts its first rising output edge on the
* N-1-th counted edge, as the transistor divider's. (d_fdiv has no reset: a second restart keeps its count.)
ain [rst] [drst] bin
.model bin adc_bridge(in_low=0.85 in_high=0.85 rise_delay=1p fall_delay=1p)
anrst drst nrst inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)
aone one hi
.model hi d_pullup
aarm one nrst null drst armed null arm
.model arm d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
* armed is taken on the oscillator's rising edge: the gate opens with that edge (1 ps late), which is the first one
* counted, as the transistor divider counts the first DCO edge after rst falls
aarm2 armed dq null drst armed2 null arm
agate [dq armed2] gclk and2
.model and2 d_and(rise_delay=1p fall_delay=1p)
adiv gclk dd fdiv
.model fdiv d_fdiv(div_factor={ndiv} high_cycles=4 i_count=2 rise_delay={tdiv} fall_delay={tdiv})
aout [dd dd] [out outl] bout
.model bout dac_bridge(out_low=0 out_high={vhi} t_rise=60p t_fall=60p)
.ends yl_dcodiv
