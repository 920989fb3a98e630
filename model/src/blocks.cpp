#include "blocks.h"

#include <cmath>
#include <stdexcept>
#include <string>

// ---------------------------------------------------------------------------------------------------------- DCO
Dco::Dco(const Params& pp) : p(pp), tau(pp.dac_settle_s / std::log(1000.0)) {}

double Dco::law(int r, int b, double fine_code) const {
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
  x += (t_fall - t_en) / p.tdc_lsb_s + noise.tdc_pulse();
  if (x > 896 + 14) x -= 896;  // P modulo 896 with the count's parity kept (896 = 14 x 64)
  sign = ref_first;
  t_st = t_fall + p.st_delay_s;
}

void Tdc::strobe() {
  latched = ring_encode(x, sign);
  t_st = kNever;
}
