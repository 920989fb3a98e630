# ------------------------------------------------------------------------------------------------------------------
# constraint.sdc   yl_ctrl's timing constraints
# ------------------------------------------------------------------------------------------------------------------
# yl_ctrl's timing constraints for the stock flow (flow/run.sh). Units: ns, pF (sky130_fd_sc_hd Liberty).
#
# clk is the 50 MHz reference inverted: it rises 10 ns after the reference edge, so the reference edge is clk's
# falling edge. The TDC's bits (ph, c, h, sign) are latched by st after the PFD pulse and are timed from that
# falling edge; the codes to the analog part must be there, with the DAC settled, before the next reference edge.
# Every number below names where it comes from; the flow reads this file once and writes it, as it stands after
# each step, into the next step's SDC (results/.../*.sdc), derates included.

# ---- the ports, by role (each name must exist: a renamed port stops the flow rather than going unconstrained) ----
set clk_port    clk_i
# the divider's output (yl_divn), a clock of its own that yl_divcnt's Gray counter counts
set div_port    div_i
# clk_i passed on to the SoC's bus bridge
set fwd_port    clk50_o
# the TDC's latched reading (yl_gro ph, yl_gcnt c and h, yl_pfd sign)
set tdc_inputs  {ph_i[*] c_i[*] h_i sign_i}
# codes and controls to the analog blocks, registered on clk rising
set ana_outputs {r_o[*] b_o[*] t_o[*] f_o[*] m_o[*] pd_o ring_en_o tdc_rst_o}
# the dividers' reset, registered on clk falling (the reference's rising edge)
set div_outputs {div_rst_o}

proc yl_ports {names} {
  set found {}
  foreach name $names {
    set p [get_ports -quiet $name]
    if {[llength $p] == 0} { error "constraint.sdc: no port matches $name" }
    lappend found {*}$p
  }
  return $found
}

# the ports of a list that are not in another (each port gets one set of delays, from one clock edge)
proc yl_except {ports others} {
  set skip {}
  foreach p $others { lappend skip [get_full_name $p] }
  set kept {}
  foreach p $ports {
    if {[get_full_name $p] ni $skip} { lappend kept $p }
  }
  return $kept
}

# ---- clocks -----------------------------------------------------------------------------------------------------
set clk_period 20.0
create_clock -name clk -period $clk_period -waveform {0 10} [yl_ports $clk_port]
# the reference's jitter is below 1 ps rms (yl_refbuf); 50 ps covers it and the crystal oscillator's edge
set_clock_uncertainty 0.05 [get_clocks clk]

# The divided DCO clock at the highest rate any code reaches: f_max / 12 (N = 12, the fastest band and range at
# ff, 125 C), about 250 MHz (architecture.md, "Sequencer"). Only yl_divcnt's 8-bit Gray counter runs on it.
set div_period 4.0
create_clock -name divclk -period $div_period [yl_ports $div_port]
set_clock_uncertainty 0.05 [get_clocks divclk]

# clk50_o is clk_i itself for the SoC's bus bridge: a clock there, not data (no output delay on it)
create_generated_clock -name clk50 -source [yl_ports $clk_port] -divide_by 1 [yl_ports $fwd_port]

# Crossings. divclk -> clk: the Gray count, sampled by two flip-flops on clk. Its bits must reach the first stage
# within one divider period of each other, so that a sample is the old count or the new one: at most 4 ns from any
# Gray flip-flop to the synchroniser, clock latency left out; no hold check across the crossing.
set_max_delay $div_period -ignore_clock_latency -from [get_clocks divclk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks divclk] -to [get_clocks clk]
# clk -> divclk: only the reset of the Gray counter, which is released while the dividers are held (div_rst_o
# high from reset until the sequencer restarts them), so no divider edge meets its release
set_false_path -from [get_clocks clk] -to [get_clocks divclk]

# ---- on-chip variation: 5 % on every cell and net delay, data and clock paths, early and late ---------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- inputs -----------------------------------------------------------------------------------------------------
# Every input but the clock and the TDC's: driven by registers on clk in the SoC (bus, enables, reset
# synchroniser); 20 % of the period for their clock-to-output and wire, the stock design's (gcd) share. Every
# input, the TDC's too, is driven through a kit buffer (buf_2).
set io_delay [expr {0.2 * $clk_period}]
set other_inputs [yl_except [all_inputs -no_clocks] [yl_ports $tdc_inputs]]
set_input_delay $io_delay -clock clk $other_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# The TDC's bits, from the reference edge (clk falling). Latest, 6.0 ns: at ss the strobe comes 5.26 ns after the
# end of the PFD pulse (tdc bench, own_tdc_st_delay, a bench run of 81a3fcf at ss), the pulse ends about 0.25 ns after the reference
# edge in lock (PHOFF = 4 LSB of 62.5 ps), and the latch and the wire to the logic take about 0.5 ns. Earliest,
# 2.5 ns: the strobe's least delay after the end of the pulse (2.56 ns at ff, -40 C, same runs), the pulse ending
# no earlier than the edge. In acquisition a pulse may outlast the half cycle: the architecture reads such a pulse
# a cycle late, and no constraint covers it.
set_input_delay -max 6.0 -clock clk -clock_fall [yl_ports $tdc_inputs]
set_input_delay -min 2.5 -clock clk -clock_fall [yl_ports $tdc_inputs]

# ---- outputs ----------------------------------------------------------------------------------------------------
# Status, observation and bus outputs go to registers on clk in the SoC: 20 % of the period outside, as the inputs.
set_output_delay $io_delay -clock clk [yl_except [all_outputs] [yl_ports "$ana_outputs $div_outputs $fwd_port"]]
set_load 0.010 [all_outputs]

# Codes and controls to the analog part: at its pins within 6 ns of clk rising, so that the DAC's settling
# (at most 2 ns, own_idac_settle: 1.42 ns at ff) ends 2 ns before the next reference edge, 10 ns after clk rising.
# Nothing there samples them: -min 0 only keeps them from changing before the clk edge that launches them.
set ana_budget 6.0
set_output_delay -max [expr {$clk_period - $ana_budget}] -clock clk [yl_ports $ana_outputs]
set_output_delay -min 0.0 -clock clk [yl_ports $ana_outputs]
# the dividers' reset falls on the reference's rising edge (clk falling) and gets the same budget from it
set_output_delay -max [expr {$clk_period - $ana_budget}] -clock clk -clock_fall [yl_ports $div_outputs]
set_output_delay -min 0.0 -clock clk -clock_fall [yl_ports $div_outputs]
