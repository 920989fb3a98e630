// -----------------------------------------------------------------------------------------------------------------
// bw.cpp   closed-loop bandwidth and peaking from phase modulation
// -----------------------------------------------------------------------------------------------------------------
// bw: the loop's closed-loop bandwidth and peaking from a swept sinusoidal phase modulation of the reference (bw.h)
#include "bw.h"

#include <array>
#include <cmath>
#include <complex>
#include <cstdio>
#include <map>
#include <stdexcept>
#include <utility>
#include <vector>

namespace {

constexpr double kPi = 3.14159265358979323846;

// Closed-loop transfer H = divider phase / reference phase at fm = j f_ref / kPmWindow, from a sinusoidal phase
// modulation of the reference (amplitude amp), read by a DFT over kPmWindow cycles after kPmSettle cycles.
std::complex<double> pm_point(Loop& loop, long j, double amp, double base, int* min_sign_margin_ps) {
  const double T = loop.p.t_ref();
  const long k0 = loop.cycle() + 1;
  const double w = 2 * kPi * j / kPmWindow;
  loop.phi = [=](long k) { return k < k0 ? base : base + amp * std::sin(w * (k - k0)); };
  const long ka = k0 + kPmSettle, kb = ka + kPmWindow;
  loop.run_to(kb + 1);
  std::complex<double> xd = 0, xr = 0;
  for (long k = ka; k < kb; ++k) {
    const auto& c = loop.log()[k];
    if (!c.has_div || c.div_edges != 1) throw std::runtime_error("cycle slip under phase modulation");
    const std::complex<double> rot = std::polar(1.0, -w * (k - ka));
    xd += (c.t_div - (loop.t0() + k * T)) * rot;
    xr += (c.t_ref - (loop.t0() + k * T)) * rot;
    const int margin = static_cast<int>(std::floor((c.t_div - c.t_ref) * 1e12));
    if (margin < *min_sign_margin_ps) *min_sign_margin_ps = margin;
  }
  return xd / xr;
}

// Least-squares parabola y = c0 + c1 u + c2 u^2 through the points (u, y)
std::array<double, 3> parabola(const std::vector<std::pair<double, double>>& pts) {
  double s[5] = {0, 0, 0, 0, 0}, r[3] = {0, 0, 0};
  for (auto [u, y] : pts) {
    double up = 1;
    for (int i = 0; i < 5; ++i) {
      if (i < 3) r[i] += up * y;
      s[i] += up;
      up *= u;
    }
  }
  // solve the 3 x 3 normal equations by Cramer's rule
  const double a[3][3] = {{s[0], s[1], s[2]}, {s[1], s[2], s[3]}, {s[2], s[3], s[4]}};
  auto det = [](const double m[3][3]) {
    return m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0]) +
           m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]);
  };
  const double d = det(a);
  if (pts.size() < 3 || d == 0) throw std::runtime_error("too few points for a fit");
  std::array<double, 3> c{};
  for (int k = 0; k < 3; ++k) {
    double m[3][3];
    for (int i = 0; i < 3; ++i)
      for (int j = 0; j < 3; ++j) m[i][j] = j == k ? r[i] : a[i][j];
    c[k] = det(m) / d;
  }
  return c;
}

}  // namespace

// The closed-loop gain over a grid 4 % apart from 0.1 to 7 MHz (each on its nearest DFT bin); the peak and the -3 dB
// point each from a parabola fitted (dB against ln f) to the grid points within a factor 1.25 of them, which
// averages the quantisation's residue out of single points.
Bw sweep(Loop& loop, double amp, bool print) {
  const double fbin = loop.p.f_ref_hz / kPmWindow;
  const double base = loop.phi(loop.cycle() + 1);
  std::map<long, double> db;  // bin -> |H| in dB
  int min_iv = 1 << 30;
  for (double f = 0.1e6; f <= 7e6; f *= 1.04) {
    const long j = std::lround(f / fbin);
    if (!db.count(j)) db[j] = 20 * std::log10(std::abs(pm_point(loop, j, amp, base, &min_iv)));
  }
  long pk = db.begin()->first;
  for (auto& [j, g] : db) if (g > db[pk]) pk = j;
  long jc = -1;  // first grid point above the peak below -3 dB
  for (auto& [j, g] : db) if (j > pk && g < -3.0103) { jc = j; break; }
  if (jc < 0) throw std::runtime_error("the closed-loop gain does not fall below -3 dB by 7 MHz");
  auto near = [&](double f0) {
    std::vector<std::pair<double, double>> pts;
    for (auto& [j, g] : db)
      if (j * fbin > f0 / 1.25 && j * fbin < f0 * 1.25) pts.emplace_back(std::log(j * fbin / f0), g);
    return pts;
  };
  // -3 dB: the fitted parabola's root nearest the grid crossing
  const double fc = jc * fbin;
  const auto c = parabola(near(fc));
  const double disc = c[1] * c[1] - 4 * c[2] * (c[0] + 3.0103);
  if (disc < 0) throw std::runtime_error("the fit near -3 dB does not cross it");
  const double u1 = (-c[1] + std::sqrt(disc)) / (2 * c[2]), u2 = (-c[1] - std::sqrt(disc)) / (2 * c[2]);
  const double u = std::fabs(u1) < std::fabs(u2) ? u1 : u2;
  if (std::fabs(u) > std::log(1.25)) throw std::runtime_error("the fit near -3 dB crosses outside its points");
  // peak: the fitted parabola's top
  const double fp = pk * fbin;
  const auto q = parabola(near(fp));
  double peak_db = db[pk], peak_f = fp;
  if (q[2] < 0) {
    const double up = -q[1] / (2 * q[2]);
    if (std::fabs(up) < std::log(1.25)) {
      peak_db = q[0] + q[1] * up + q[2] * up * up;
      peak_f = fp * std::exp(up);
    }
  }
  if (print)
    for (auto& [j, g] : db) std::printf("pm f_mhz=%.3f gain_db=%.3f\n", j * fbin / 1e6, g);
  return Bw{fc * std::exp(u) / 1e6, std::max(0.0, peak_db), peak_f / 1e6, min_iv};
}
