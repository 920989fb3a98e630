#include "loop.h"

#include <cmath>
#include <stdexcept>

#include "Vyl_ctrl.h"
#include "verilated.h"

Loop::Loop(const Params& pp, const Preset& pre, double theta0, double dco_scale)
    : p(pp), dco(pp), div(pp), pfd(pp), tdc(pp, noise), ctx_(new VerilatedContext), top_(new Vyl_ctrl(ctx_.get())) {
  auto& v = *top_;
  v.clk_i = 1;  // the reference is low before its first edge
  v.en_i = 1;
  v.start_i = 1;  // until the first clk rising edge after reset (tb/yl_cosim.sv, +boot=1)
  v.lol_clr_i = 0;
  v.manual_i = 1;
  v.range_i = pre.range;
  v.band_i = pre.band;
  v.integ_i = (static_cast<uint32_t>(pre.fine) << 16) | static_cast<uint32_t>(pre.frac);
  v.sdm_acc_i = pre.sdm;
  v.sdm_en_i = pre.sdm_en;
  v.kp_i = pre.kp;
  v.ki_i = pre.ki;
  v.phoff_i = pre.phoff;
  v.m_i = pre.m;
  v.ph_i = tdc.latched.ph;
  v.c_i = tdc.latched.c;
  v.h_i = tdc.latched.h;
  v.sign_i = tdc.latched.sign;
  v.rst_ni = 1;  // a reset pulse: the logic's registers reset on rst_ni falling (asynchronous reset)
  v.eval();
  v.rst_ni = 0;
  v.eval();
  v.rst_ni = 1;
  v.eval();
  dco.theta0 = theta0;
  dco.scale = dco_scale;
  apply_codes(0.0);  // MANUAL, IDLE: the preset codes are in force from reset on
}

Loop::~Loop() { top_->final(); }

Cycle& Loop::at(long k) {
  if (k < 0) throw std::runtime_error("loop: an edge before the first reference cycle");
  if (static_cast<size_t>(k) >= log_.size()) log_.resize(k + 1);
  return log_[k];
}

void Loop::apply_codes(double t) {
  const auto& v = *top_;
  dco.set_code(t, v.r_o, v.b_o, v.f_o);
  if (div.held) div.m = v.m_o;
  const bool rst = v.tdc_rst_o;  // PFD, ring and counter
  if (rst != tdc.rst) {
    pfd.reset(rst);
    tdc.reset(rst);
  }
}

// reference rising: clk falls (div_rst is retimed there), the PFD sees the reference edge
void Loop::on_ref(double t, long k) {
  at(k).t_ref = t;
  auto& v = *top_;
  v.clk_i = 0;
  v.eval();
  if (div.held && !v.div_rst_o) {
    dco.advance(t);
    div.release(dco.phase(t));
  } else if (!div.held && v.div_rst_o) {
    div.hold();
  }
  pfd.edge(t, true);
}

// clk rising: the logic reads the TDC's pins; its new codes act from here
void Loop::on_clk(double t, long k) {
  auto& v = *top_;
  v.ph_i = tdc.latched.ph;
  v.c_i = tdc.latched.c;
  v.h_i = tdc.latched.h;
  v.sign_i = tdc.latched.sign;
  v.eval();
  v.clk_i = 1;
  v.eval();
  if (!started_) {
    started_ = true;
    v.start_i = 0;
    v.eval();
  }
  Cycle& c = at(k);
  c.e = static_cast<int8_t>(v.e_o);
  c.valid = v.e_valid_o;
  c.fine = v.f_o;
  c.lock = v.lock_o;
  apply_codes(t);
}

// divider output rising: the PFD sees it; it is logged against the nearest reference edge of the grid
void Loop::on_div(double t) {
  pfd.edge(t, false);
  const long k = std::lround((t - t0_) / p.t_ref());
  Cycle& c = at(k);
  if (!c.has_div) {
    c.t_div = t;
    c.has_div = true;
  }
  ++c.div_edges;
}

void Loop::run_to(long k_end) {
  while (kc_ <= k_end) {
    const double t_ref = ref_time(kr_);
    const double t_clk = ref_time(kc_) + 0.5 * p.t_ref();
    const double t_dco = div.held ? kNever : dco.time_of_phase(div.next_theta);
    const double t_out = div_out_.empty() ? kNever : div_out_.front();
    const double t_fall = pfd.t_fall;
    const double t_st = tdc.t_st;
    const double t = std::min({t_ref, t_clk, t_dco, t_out, t_fall, t_st});
    if (t == t_dco) {              // the DCO edge that makes a divider edge
      dco.advance(t);
      dco.theta0 += noise.dco_phase(t - t_dco_last_);  // the ring's phase noise since its last such edge (0 now)
      t_dco_last_ = t;
      div_out_.push_back(t + div.fire());
    } else if (t == t_out) {
      div_out_.pop_front();
      on_div(t);
    } else if (t == t_fall) {      // en falls: the ring has turned for this pulse
      tdc.pulse(pfd.t_en, pfd.t_fall, pfd.ref_first);
      pfd.clear();
    } else if (t == t_st) {
      tdc.strobe();
    } else if (t == t_ref) {
      on_ref(t, kr_++);
    } else {
      dco.advance(t);
      on_clk(t, kc_++);
    }
  }
}
