// loop: the PLL's loop around the Verilated logic (rtl/yl_ctrl.sv, MANUAL), event by event.
//
// The reference rises at t_k = t0 + k T + phi(k); clk (the logic's clock, the reference inverted) falls there and
// rises at t_k + T/2. At clk rising the logic reads the TDC's latched pins (ph, c, h, sign) and its codes take
// effect on the DCO at that instant (half a cycle of latency, as rtl/yl_ctrl.sv with TDC_PIPE = 0); div_rst changes
// at clk falling. Events between: DCO edges that make divider edges (from the DCO's phase), divider output edges
// (div_delay later), the PFD's reset (en falls) and the TDC strobe st.
#pragma once
#include <deque>
#include <functional>
#include <memory>
#include <vector>

#include "blocks.h"

class Vyl_ctrl;
class VerilatedContext;

struct Preset {      // the MANUAL preset ports as tb/yl_cosim.sv drives them
  int range, band;
  int fine, frac;    // integ_i = {fine, frac}: the integrator, fine with 16 fraction bits
  int sdm, sdm_en;
  int kp, ki;        // 1/256 and 1/65536 fine LSB per TDC LSB (per cycle)
  int phoff, m;
};

struct Cycle {       // one reference cycle's record
  double t_ref = 0;
  double t_div = 0;      // the divider edge nearest this reference edge (has_div)
  bool has_div = false;
  int div_edges = 0;     // divider edges assigned to this cycle (1 in lock; 2 or 0 is a slip)
  int e = 0;             // the logic's e at this cycle's clk rising edge
  bool valid = false;
  int fine = 0;
  bool lock = false;
};

class Loop {
 public:
  Loop(const Params& p, const Preset& pre, double theta0 = 0.0, double dco_scale = 1.0);
  ~Loop();
  std::function<double(long)> phi = [](long) { return 0.0; };  // reference phase modulation, s, by cycle
  void run_to(long k);             // run until cycle k's clk rising edge is processed
  long cycle() const { return kc_ - 1; }
  const std::vector<Cycle>& log() const { return log_; }
  double t0() const { return t0_; }

  const Params& p;
  Noise noise;
  Dco dco;
  Divider div;
  Pfd pfd;
  Tdc tdc;

 private:
  double ref_time(long k) { return t0_ + k * p.t_ref() + phi(k) + noise.ref_edge(k); }
  Cycle& at(long k);
  void on_ref(double t, long k);
  void on_clk(double t, long k);
  void on_div(double t);
  void apply_codes(double t);

  std::unique_ptr<VerilatedContext> ctx_;
  std::unique_ptr<Vyl_ctrl> top_;
  double t0_ = 1e-9;               // the first reference edge
  long kr_ = 0, kc_ = 0;           // next reference rise, next clk rise
  bool started_ = false;
  double t_dco_last_ = 0;          // the last DCO edge that made a divider edge
  std::deque<double> div_out_;     // pending divider output edges
  std::vector<Cycle> log_;
};
