// -----------------------------------------------------------------------------------------------------------------
// blocks.cpp   the loop's analog blocks, event by event
// -----------------------------------------------------------------------------------------------------------------
#include "blocks.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace {
constexpr double kPi = 3.14159265358979323846;

// splitmix64: a counter-based generator, so that reference edge k has one jitter value however often it is read
uint64_t splitmix64(uint64_t x) {
  x += 0x9E3779B97F4A7C15ULL;
  x = (x ^ (x >> 30)) * 0xBF58476D1CE4E5B9ULL;
  x = (x ^ (x >> 27)) * 0x94D049BB133111EBULL;
  return x ^ (x >> 31);
}

double unit(uint64_t x) { return (static_cast<double>(x >> 11) + 0.5) * (1.0 / 9007199254740992.0); }  // (0, 1)
}  // namespace

// ---------------------------------------------------------------------------------------------------------- DCO
Dco::Dco(const Params& pp) : p(pp), tau(pp.dac_settle_s / std::log(1000.0)) {}

double Dco::law(int r, int b, double fine_code) const {
  if (p.dco_table.on) return scale * p.dco_table.f_hz(r, b, fine_code);
  if (r != p.dco_range || b != p.dco_band)
    throw std::runtime_error("DCO: range " + std::to_string(r) + " band " + std::to_string(b) +
                             " is not in the first cut's table (only range " + std::to_string(p.dco_range) +
                             " band " + std::to_string(p.dco_band) + ")");
  return scale * (p.dco_f0_hz + p.kdco_hz * (fine_code - p.dco_fine0));
}

void Dco::set_code(double t, int r, int b, double fine_code) {
  advance(t);
  const bool first = range < 0;
  const bool coarse = !first && (r != range || b != band);
  const double f_new = law(r, b, fine_code);
  // the coarse part of a step lags (the old code's f minus the new band's f at the old fine); the fine part acts
  // at once
  if (coarse) d0 += f_code - law(r, b, fine);
  f_code = f_new;
  range = r;
  band = b;
  fine = fine_code;
}

void Dco::set_f(double t, double f_hz, double lag_hz) {
  advance(t);
  d0 += lag_hz;
  f_code = f_hz;
}

double Dco::phase(double t) const {
  const double dt = t - t0;
  return theta0 + f_code * dt + (d0 != 0 ? d0 * tau * (1 - std::exp(-dt / tau)) : 0.0);
}

double Dco::freq(double t) const { return f_code + (d0 != 0 ? d0 * std::exp(-(t - t0) / tau) : 0.0); }

double Dco::time_of_phase(double theta) const {
  double t = t0 + (theta - theta0) / f_code;
  if (d0 == 0) return t;
  for (int i = 0; i < 50; ++i) {  // Newton: phase is monotonic (f > 0)
    const double dt = (theta - phase(t)) / freq(t);
    t += dt;
    if (std::fabs(dt) < 1e-18) return t;
  }
  throw std::runtime_error("DCO: the edge time did not converge");
}

void Dco::advance(double t) {
  const double th = phase(t);
  if (d0 != 0) {
    d0 *= std::exp(-(t - t0) / tau);
    if (std::fabs(d0) < 1e-9 * f_code) d0 = 0;  // below 1 ppb: settled
  }
  theta0 = th;
  t0 = t;
}

// ------------------------------------------------------------------------------------------------------ divider
void Divider::release(double theta_now) {
  held = false;
  next_theta = std::floor(theta_now) + 1 + (2 * m - 2);
}

double Divider::fire() {
  next_theta += 2 * m;
  return p.div_delay_s;
}

// ------------------------------------------------------------------------------------------------ PFD and TDC
int ring_phase(double x) {
  const long pi = static_cast<long>(std::floor(x));
  const long s = (pi - 1) % 14 + 1;
  const long c = (pi - 1) / 14;
  return static_cast<int>((14 * (c % 64) + s) % 896);
}

TdcReading ring_encode(double x, bool sign) {
  // docs/blocks.md: s in 1..14, the count c steps where s goes 14 -> 1, h toggles where s goes 7 -> 8;
  // q(k) = 1 for k < s (s <= 7), q(k) = 1 for k >= s - 7 (s >= 8); ph(k) = q(k) xor (k odd)
  const long pi = static_cast<long>(std::floor(x));
  const long s = (pi - 1) % 14 + 1;
  const long c = (pi - 1) / 14;  // the true count since reset
  TdcReading r;
  for (int k = 0; k < 7; ++k) {
    const bool q = s <= 7 ? k < s : k >= s - 7;
    r.ph |= static_cast<uint8_t>((q ^ (k & 1)) << k);
  }
  r.c = static_cast<uint8_t>(c & 63);
  r.h = static_cast<uint8_t>((c & 1) ^ (s >= 8 ? 1 : 0));
  r.sign = sign;
  return r;
}

void Pfd::reset(bool on) {
  rst = on;
  if (on) clear();
}

void Pfd::edge(double t, bool is_ref) {
  if (rst || t_fall != kNever) return;  // held, or inside the reset: the edge is lost
  if (!up && !dn) {
    t_en = t;
    ref_first = is_ref;
  }
  (is_ref ? up : dn) = true;
  if (up && dn) t_fall = t + p.pfd_stretch_s();
}

void Tdc::reset(bool on) {
  rst = on;
  if (on) {
    x = 4.5;
    t_st = kNever;
    latched = ring_encode(x, false);
  }
}

void Tdc::pulse(double t_en, double t_fall, bool ref_first) {
  if (rst) return;
  double states;
  if (p.tdc_table.on) {
    const double interval = t_fall - t_en - p.pfd_stretch_s();
    states = p.tdc_table.reading(interval);
    if (interval > p.tdc_table.interval_s.back()) ++beyond;
  } else {
    states = (t_fall - t_en) / p.tdc_lsb_s;
  }
  ++pulses;
  x += states + noise.tdc_pulse();
  if (x > 896 + 14) x -= 896;  // P modulo 896 with the count's parity kept (896 = 14 x 64)
  sign = ref_first;
  t_st = t_fall + p.st_delay_s;
}

void Tdc::strobe() {
  latched = ring_encode(x, sign);
  t_st = kNever;
}

// -------------------------------------------------------------------------------------------------------- noise
void Noise::configure(const Params& p, uint64_t seed_) {
  on = true;
  seed = seed_;
  rng.seed(seed_);
  const double fm = 1e6;  // L_w is given at 1 MHz
  const double l_w = std::pow(10.0, p.dco_pn_white_dbc_1mhz / 10);
  white_cyc2_per_s = l_w * fm * fm;
  ref_sigma_s = p.ref_jitter_s;
  pole_hz.clear();
  flick_y.clear();
  flick_sd.clear();
  if (p.dco_pn_flicker_corner_hz > 0) {
    const double r = std::sqrt(10.0);  // two poles a decade
    const double s_w = 2 * l_w * fm * fm;                                     // white FM PSD, Hz^2/Hz
    const double c = s_w * p.dco_pn_flicker_corner_hz * 2 * std::log(r) / kPi;  // sum of c/p_i/(1+(f/p_i)^2) = S_w f_c / f
    // the 1/f law holds from 1 kHz to p_hi: ten times the corner (the flicker FM is a tenth of the white there), at
    // least 1 MHz, at most 5 MHz (the trapezoid's integral of a pole stays good for 2 pi p dt < 0.7 at 20 ns a step)
    const double p_hi = std::min(std::max(10 * p.dco_pn_flicker_corner_hz, 1e6), 5e6);
    for (double pk = 1e3; pk <= p_hi * 1.0001; pk *= r) {
      pole_hz.push_back(pk);
      flick_sd.push_back(std::sqrt(c * kPi / 2));  // stationary variance of one: A p pi / 2 with A = c / p
      flick_y.push_back(0);
    }
    for (size_t i = 0; i < flick_y.size(); ++i) flick_y[i] = flick_sd[i] * gauss();  // start stationary
  }
}

double Noise::gauss() {
  const double u1 = unit(rng()), u2 = unit(rng());
  return std::sqrt(-2 * std::log(u1)) * std::cos(2 * kPi * u2);
}

double Noise::dco_phase(double dt) {
  if (!on || dt <= 0) return 0.0;
  double dtheta = std::sqrt(white_cyc2_per_s * dt) * gauss();  // white FM: a random walk of the phase
  for (size_t i = 0; i < pole_hz.size(); ++i) {                 // flicker FM: the Ornstein-Uhlenbeck sum
    const double a = std::exp(-2 * kPi * pole_hz[i] * dt);
    const double y_new = a * flick_y[i] + flick_sd[i] * std::sqrt(1 - a * a) * gauss();
    dtheta += 0.5 * (flick_y[i] + y_new) * dt;
    flick_y[i] = y_new;
  }
  return dtheta;
}

double Noise::ref_edge(long k) {
  if (!on || ref_sigma_s == 0) return 0.0;
  const uint64_t h = splitmix64(seed ^ splitmix64(static_cast<uint64_t>(k) + 0x5DEECE66DULL));
  const double u1 = unit(h), u2 = unit(splitmix64(h));
  return ref_sigma_s * std::sqrt(-2 * std::log(u1)) * std::cos(2 * kPi * u2);
}
