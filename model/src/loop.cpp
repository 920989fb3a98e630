// -----------------------------------------------------------------------------------------------------------------
// loop.cpp   the loop around the Verilated logic
// -----------------------------------------------------------------------------------------------------------------
#include "loop.h"

#include <cmath>
#include <stdexcept>

#include "Vyl_ctrl.h"
#include "verilated.h"

namespace {
// register map (rtl/yl_regs.sv, docs/blocks.md)
constexpr uint8_t kCtrl = 0x00, kDivn = 0x04, kStatus = 0x08, kCodes = 0x0C, kGain = 0x10, kPhoff = 0x14,
                  kInteg = 0x20, kSettle = 0x24, kTrkstep = 0x28, kCalcfg = 0x2C, kGmeas = 0x30, kObs = 0x34;
constexpr uint32_t kEnable = 1u << 0, kStart = 1u << 1, kManual = 1u << 2, kSdmEn = 1u << 3, kRelock = 1u << 4;
constexpr double kRangeMul[4] = {1.0, 1.5, 2.25, 3.4};
constexpr int kFail = 12;  // the sequencer's FAIL state (STATUS[11:8])
}  // namespace

Loop::Loop(const Params& pp, const Preset& pre, double theta0, double dco_scale, const ColdStart& cold)
    : p(pp), dco(pp), div(pp), pfd(pp), tdc(pp, noise), ctx_(new VerilatedContext), top_(new Vyl_ctrl(ctx_.get())),
      cold_(cold) {
  auto& v = *top_;
  v.clk_i = 1;  // the reference is low before its first edge
  v.psel_i = 0;
  v.penable_i = 0;
  v.pwrite_i = 0;
  v.paddr_i = 0;
  v.pwdata_i = 0;
  v.div_i = 0;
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
  tick();  // the reset synchroniser's two edges
  tick();
  dco.theta0 = theta0;
  dco.scale = dco_scale;
  const uint32_t sdm = pre.sdm_en ? kSdmEn : 0;
  if (cold_.configure) {
    write(kDivn, 2 * pre.m);
    write(kPhoff, pre.phoff);
  }
  if (!cold_.on) {
    write(kCtrl, kManual | sdm);
    write(kCodes, pre.fine | pre.band << 8 | pre.range << 12 | pre.trk << 16);  // tracking code: 4, its mid code
    write(kInteg, pre.frac | pre.sdm << 16);
    write(kGain, pre.kp | pre.ki << 16);
    write(kCtrl, kEnable | kManual | sdm);
    write(kCtrl, kEnable | kManual | sdm | kStart);  // taken at the first clk rising edge
  } else if (cold_.configure) {
    const double step = p.dco_table.on && p.dco_table.has_track() ? p.dco_table.track_ratio(5) - 1 : cold_.kt;
    const int trk = cold_.trkstep >= 0 ? cold_.trkstep
                                       : static_cast<int>(std::lround(step * p.dco_f0_hz / p.kdco_hz * 256));
    write(kSettle, cold_.settle);
    if (!cold_.trkstep_reset) write(kTrkstep, trk);
    write(kCalcfg, cold_.fllk);
    write(kCtrl, kRelock | sdm);
    write(kCtrl, kEnable | kRelock | sdm | kStart);
  }
  apply_codes(0.0);  // MANUAL, IDLE: the preset codes are in force from reset on
}

void Loop::tick() {
  auto& v = *top_;
  v.clk_i = 0;
  v.eval();
  v.clk_i = 1;
  v.eval();
}

bool Loop::try_write(uint8_t addr, uint32_t data) {
  auto& v = *top_;
  v.psel_i = 1;
  v.penable_i = 0;
  v.pwrite_i = 1;
  v.paddr_i = addr;
  v.pwdata_i = data;
  tick();  // setup
  v.penable_i = 1;
  v.eval();
  const bool refused = v.pslverr_o;
  tick();  // access: the write takes effect here unless refused
  v.psel_i = 0;
  v.penable_i = 0;
  v.pwrite_i = 0;
  v.eval();
  return refused;
}

void Loop::write(uint8_t addr, uint32_t data) {
  if (try_write(addr, data))
    throw std::runtime_error("loop: the logic refused a write of " + std::to_string(data) + " to register " +
                             std::to_string(addr));
}

uint32_t Loop::read(uint8_t addr) {
  auto& v = *top_;
  const uint8_t psel = v.psel_i, penable = v.penable_i, pwrite = v.pwrite_i, paddr = v.paddr_i;
  v.psel_i = 1;
  v.penable_i = 1;
  v.pwrite_i = 0;
  v.paddr_i = addr;
  v.eval();
  const uint32_t d = v.prdata_o;
  v.psel_i = psel;  // the bus as it was (a transfer of bus_write or bus_read may be in its setup phase)
  v.penable_i = penable;
  v.pwrite_i = pwrite;
  v.paddr_i = paddr;
  v.eval();
  return d;
}

bool Loop::bus_write(uint8_t addr, uint32_t data) {
  auto& v = *top_;
  v.psel_i = 1;
  v.penable_i = 0;
  v.pwrite_i = 1;
  v.paddr_i = addr;
  v.pwdata_i = data;
  v.eval();
  run_to(cycle() + 1);  // setup
  v.penable_i = 1;
  v.eval();
  const bool refused = v.pslverr_o;
  run_to(cycle() + 1);  // access: the write takes effect here unless refused
  v.psel_i = 0;
  v.penable_i = 0;
  v.pwrite_i = 0;
  v.eval();
  return refused;
}

bool Loop::bus_read(uint8_t addr, uint32_t* data) {
  auto& v = *top_;
  v.psel_i = 1;
  v.penable_i = 0;
  v.pwrite_i = 0;
  v.paddr_i = addr;
  v.eval();
  run_to(cycle() + 1);  // setup
  v.penable_i = 1;
  v.eval();
  *data = v.prdata_o;
  const bool refused = v.pslverr_o;
  run_to(cycle() + 1);  // access
  v.psel_i = 0;
  v.penable_i = 0;
  v.eval();
  return refused;
}

int Loop::state() { return static_cast<int>((read(kStatus) >> 8) & 0xF); }

double Loop::table(int r, int b, int t, int f) const {
  if (p.dco_table.on) {
    const double trk = p.dco_table.has_track() ? p.dco_table.track_ratio(t) : 1 + cold_.kt * (t - 4);
    return dco.scale * p.dco_table.f_hz(r, b, f) * trk;
  }
  const int r0 = p.dco_range, b0 = p.dco_band;
  return dco.law(r0, b0, f) * kRangeMul[r] / kRangeMul[r0] * (1 + cold_.kb * b0) / (1 + cold_.kb * b) *
         (1 + cold_.kt * (t - 4));
}

double Loop::table_g(int n) {
  const uint32_t codes = read(kCodes);
  const int r = (codes >> 12) & 3, b = (codes >> 8) & 15, t = (codes >> 16) & 7;
  int f = codes & 127;
  if (p.dco_table.on && f == 127) f = 126;  // the measured table ends at 127
  return p.t_ref() * (table(r, b, t, f + 1) - table(r, b, t, f)) / (n * p.f_ref_hz) / p.tdc_lsb_locked_s();
}

Loop::~Loop() { top_->final(); }

Cycle& Loop::at(long k) {
  if (k < 0) throw std::runtime_error("loop: an edge before the first reference cycle");
  if (static_cast<size_t>(k) >= log_.size()) log_.resize(k + 1);
  return log_[k];
}

void Loop::apply_codes(double t) {
  const auto& v = *top_;
  if (p.dco_table.on) {
    // the measured table in MANUAL and in a cold start alike; a range or band step lags by the old code's f less the
    // new band's f at the old fine and tracking codes
    if (v.r_o != r_ || v.b_o != b_ || v.t_o != t_ || v.f_o != f_) {
      const bool coarse = r_ >= 0 && (v.r_o != r_ || v.b_o != b_);
      dco.advance(t);
      const double lag = coarse ? dco.f_code - table(v.r_o, v.b_o, t_, f_) : 0.0;
      dco.set_f(t, table(v.r_o, v.b_o, v.t_o, v.f_o), lag);
      r_ = v.r_o;
      b_ = v.b_o;
      t_ = v.t_o;
      f_ = v.f_o;
    }
  } else if (!cold_.on) {
    dco.set_code(t, v.r_o, v.b_o, v.f_o);
  } else if (v.r_o != r_ || v.b_o != b_ || v.t_o != t_ || v.f_o != f_) {
    // the table's frequency as the law's equivalent fine code; a range or band step lags as Dco::set_code's does
    const double f_new = table(v.r_o, v.b_o, v.t_o, v.f_o);
    if (r_ >= 0 && (v.r_o != r_ || v.b_o != b_)) {
      dco.advance(t);
      dco.d0 += dco.f_code - table(v.r_o, v.b_o, t_, f_);
    }
    dco.set_code(t, p.dco_range, p.dco_band, p.dco_fine0 + (f_new / dco.scale - p.dco_f0_hz) / p.kdco_hz);
    r_ = v.r_o;
    b_ = v.b_o;
    t_ = v.t_o;
    f_ = v.f_o;
  }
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
  if (tdc.t_st != kNever) ++late_strobes;  // st still to come: the logic reads the last latch
  v.ph_i = tdc.latched.ph;
  v.c_i = tdc.latched.c;
  v.h_i = tdc.latched.h;
  v.sign_i = tdc.latched.sign;
  v.eval();
  v.clk_i = 1;
  v.eval();
  Cycle& c = at(k);
  const uint32_t obs = read(kObs);  // e of this edge and its valid bit
  c.e = static_cast<int8_t>(obs & 0xFF);
  c.valid = (obs >> 8) & 1;
  c.fine = v.f_o;
  c.lock = v.lock_o;
  c.lol = v.lol_o;
  t_clk_ = t;
  apply_codes(t);
}

void Loop::jump(double factor) {
  dco.advance(t_clk_);
  dco.scale *= factor;
  dco.f_code *= factor;
  dco.d0 *= factor;
}

// divider output rising: the PFD sees it; it is logged against the nearest reference edge of the grid
void Loop::on_div(double t) {
  auto& v = *top_;
  v.div_i = 1;  // the logic counts divider edges in the divider's own domain (yl_divcnt): a rising edge
  v.eval();
  v.div_i = 0;  // falls before the next event's evaluation (nothing acts on the falling edge)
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

ColdResult cold_start(const Params& p, int n, double dco_scale, const ColdStart& cs, long max_cycles) {
  ColdStart c = cs;
  c.on = true;
  const Preset pre{0, 0, 0, 0, 0, 1, 0, 0, p.phoff, n / 2};
  Loop loop(p, pre, 0.5, dco_scale, c);
  ColdResult r;
  for (long k = 0; k < max_cycles; ++k) {
    loop.run_to(k);
    const int st = loop.state();
    if (loop.log()[k].lock) {
      r.lock_cycle = k;
      break;
    }
    if (st == kFail) break;
  }
  r.state = loop.state();
  const uint32_t codes = loop.read(kCodes), gain = loop.read(kGain);
  r.range = (codes >> 12) & 3;
  r.band = (codes >> 8) & 15;
  r.trk = (codes >> 16) & 7;
  r.fine = codes & 127;
  r.kp = gain & 0xFFF;
  r.ki = gain >> 16;
  r.g = (loop.read(kGmeas) & 0xFFF) / 256.0;
  r.g_table = loop.table_g(n);
  r.tdc_pulses = loop.tdc.pulses;
  r.tdc_beyond = loop.tdc.beyond;
  r.late_strobes = loop.late_strobes;
  return r;
}
