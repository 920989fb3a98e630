// -----------------------------------------------------------------------------------------------------------------
// main.cpp   yl_model: the model's command line
// -----------------------------------------------------------------------------------------------------------------
// yl_model: the yerlock loop's event-driven model around the Verilated logic.
//
//   yl_model sim --params FILE [--n 20] [--phase-step 300p] [--alpha 0.128] [--rho alpha^2/5] [--no-bw] [--no-cold]
//       a cold start through the whole sequencer (model.lock_us; its GAIN state's Kp and Ki, the logic's own gain
//       trim, become the gains below; --no-cold keeps Kp = alpha/G, Ki = rho/G from the parameters' G); then a MANUAL
//       start from the preset codes, run to lock (the logic's lock detector), HOLD cycles more, a reference phase
//       step, the step response; then the closed-loop transfer from a swept phase modulation of the reference.
//       Noiseless.
//   yl_model jitter --params FILE [--n 20] [--alpha A] [--rho R] [--seed S] [--cycles 262144]
//       the same start with the noise sources on (class Noise), to lock, 1000 cycles, and a long locked run whose
//       divider edges give the integrated jitter 10 kHz to 25 MHz (model.jitter_ps, an estimate)
//   yl_model pn --params FILE [--cycles 1048576] [--seed S] [--m 10]
//       the DCO and divider alone, free-running at f0 (fine0, or the measured table's code for f0) with the DCO's
//       noise: integrated jitter and L(1 MHz) from the divider edges (the known-answer check of the noise and of the
//       jitter measurement)
//   yl_model bw --params FILE [--n 20] [--alpha A] [--rho R] [--pm-amp-lsb 1]
//       the bandwidth and peaking only
//   yl_model dco --params FILE --fine F [--m 10] [--edges 4] [--fine2 F2 --t-change T] [--lag-hz D]
//       the DCO and divider alone: the DCO edges that make divider edges, for a constant code, one change, or a
//       DAC lag D at t = 0 that decays with the DAC's settling
//   yl_model table --params FILE [--trk T]
//       the DCO's frequency at every range, band and fine code (tracking code T, 4), the tracking ratios, and the
//       TDC's mean reading every picosecond of interval from 0 to 6 ns, as the model interpolates its tables
//
// With the measured DCO table (model/src/params.h) `sim` runs the cold start first and presets the MANUAL loop in
// the range, band and tracking code that the calibration chose, at the table's fine code for N f_ref; without it, in
// the parameters' locked band at the first cut's law.
// Figures print as "name = value"; anything that fails exits non-zero with a message and prints no figure.
#include <array>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "bw.h"
#include "loop.h"
#include "verilated.h"

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr long kMaxLockCycles = 3000;  // a start that has not locked by then fails
constexpr long kHold = 160;            // cycles from lock to the step: the integral's tail (alpha / rho = 39 cycles) settled
constexpr long kOffsetCycles = 40;     // the locked place of the divider edge: mean over the last 40 of them
constexpr long kAfter = 80;            // cycles of step response printed (the integral's tail, alpha / rho = 39 cycles)
constexpr size_t kPsdSegment = 65536;  // jitter: Welch segment, samples (763 Hz bins at 50 MHz)
constexpr long kJitterSettle = 1000;   // jitter: cycles after the lock detector rises before the record (20 us; the
                                       // loop's slowest pole, about 2 MHz / (2 zeta^2) ... a few us)
constexpr double kJitterF1 = 10e3, kJitterF2 = 25e6;  // the specification's band
constexpr double kAlpha = 0.128, kRhoDiv = 5;          // alpha and rho = alpha^2 / 5, as rtl/yl_seq.sv's NUM_KP, NUM_KI

// The gains as rtl/yl_pi.sv applies them. Ki: the nearest 2^a + 2^b, 2^(a+1) - 2^b or 2^a (a the highest bit of x;
// each remainder to its nearest power of two, a tie down; between the two forms, a tie takes the sum). Kp: that,
// plus what it leaves rounded to the nearest power of two (a tie down).
int pow2_near(int r) {  // r >= 1
  int p = 0;
  while (r >> (p + 1)) ++p;
  return (2 << p) - r < r - (1 << p) ? p + 1 : p;
}

int two_terms(int x) {
  if (x <= 0) return 0;
  int a = 0;
  while (x >> (a + 1)) ++a;
  const int ra = x - (1 << a), sb = (2 << a) - x;
  if (ra == 0) return x;
  const int qa = pow2_near(ra), qb = pow2_near(sb);
  return std::abs((1 << qa) - ra) <= std::abs((1 << qb) - sb) ? (1 << a) + (1 << qa) : (2 << a) - (1 << qb);
}

int three_terms(int x) {
  const int y = two_terms(x), r = x - y;
  return r == 0 ? y : r > 0 ? y + (1 << pow2_near(r)) : y - (1 << pow2_near(-r));
}

double parse_si(const std::string& s) {
  static const std::map<char, double> suf = {{'f', 1e-15}, {'p', 1e-12}, {'n', 1e-9}, {'u', 1e-6},
                                             {'m', 1e-3}, {'k', 1e3}, {'M', 1e6}, {'G', 1e9}};
  char* end = nullptr;
  double v = std::strtod(s.c_str(), &end);
  if (end == s.c_str()) throw std::runtime_error("not a number: \"" + s + "\"");
  std::string rest(end);
  if (!rest.empty() && suf.count(rest[0])) {
    v *= suf.at(rest[0]);
    rest = rest.substr(1);
  }
  if (rest == "s") rest.clear();
  if (!rest.empty() || !std::isfinite(v)) throw std::runtime_error("not a number: \"" + s + "\"");
  return v;
}

struct Args {
  std::map<std::string, std::string> kv;
  bool has(const std::string& k) const { return kv.count(k) > 0; }
  double num(const std::string& k, double dflt) const { return has(k) ? parse_si(kv.at(k)) : dflt; }
  std::string str(const std::string& k) const {
    if (!has(k)) throw std::runtime_error("--" + k + " is needed");
    return kv.at(k);
  }
};

Args parse_args(int argc, char** argv) {
  Args a;
  for (int i = 2; i < argc; ++i) {
    std::string k = argv[i];
    if (k.rfind("--", 0) != 0) throw std::runtime_error("unexpected argument \"" + k + "\"");
    k = k.substr(2);
    if (k == "no-bw" || k == "no-cold") {
      a.kv[k] = "1";
      continue;
    }
    if (i + 1 >= argc) throw std::runtime_error("--" + k + " needs a value");
    a.kv[k] = argv[++i];
  }
  return a;
}

// The loop's set-up at N: codes for N f_ref, gains for alpha and rho (benches/loop.py's rule)
struct Setup {
  Preset pre;
  double f_target, fine_x, g, alpha, rho;
  bool scaled;     // the table holds no band for the target: the locked band's law scaled to it
  bool k_scaled;   // measured table, a band other than the parameters' locked one: G's K_DCO scaled by f / f0
  bool from_cold;  // measured table: the preset is in the cold start's range, band and tracking code
  double g_table;  // measured table: the table's G at the preset (its fine step there, the TDC's locked step)
};

// The loop's set-up with the measured DCO table: the preset in the cold start's range, band and tracking code, or
// without one the parameters' locked band, or else the band whose code for the target lies nearest mid code
void setup_table(const Params& p, int n, const ColdResult* cold, Setup& s) {
  const DcoTable& d = p.dco_table;
  int r = p.dco_range, b = p.dco_band, t = 4;
  if (cold) {
    r = cold->range;
    b = cold->band;
    t = cold->trk;
  }
  auto ratio = [&](int trk) { return d.has_track() ? d.track_ratio(trk) : 1 + ColdStart{}.kt * (trk - 4); };
  double x = d.solve(r, b, ratio(t), s.f_target, cold ? cold->fine : p.dco_fine0);
  if (!cold && !(x >= 8 && x <= 119)) {
    x = NAN;
    for (int rr = 0; rr < 4; ++rr)
      for (int bb = 0; bb < 16; ++bb) {
        const double xx = d.solve(rr, bb, 1.0, s.f_target, 64);
        if (xx >= 8 && xx <= 119 && !(std::fabs(xx - 64) >= std::fabs(x - 64))) {
          x = xx;
          r = rr;
          b = bb;
        }
      }
  }
  if (!(x >= 8 && x <= 119))
    throw std::runtime_error("the measured DCO table holds no fine code 8..119 for " +
                             std::to_string(s.f_target / 1e6) + " MHz in range " + std::to_string(r) + " band " +
                             std::to_string(b));
  s.fine_x = x;
  s.scaled = false;
  s.from_cold = cold != nullptr;
  s.k_scaled = r != p.dco_range || b != p.dco_band;
  s.pre.range = r;
  s.pre.band = b;
  s.pre.trk = t;
  const int f = std::min(126, static_cast<int>(std::floor(x)));
  const double k_table = (d.f_hz(r, b, f + 1) - d.f_hz(r, b, f)) * ratio(t);
  s.g_table = p.t_ref() * (k_table / s.f_target) / p.tdc_lsb_locked_s();
}

Setup setup(const Params& p, Dco& dco, int n, double alpha, double rho, const ColdResult* cold = nullptr) {
  if (n % 2 || n < 12 || n > 20) throw std::runtime_error("N = " + std::to_string(n) + ": even, 12..20");
  Setup s{};
  s.f_target = n * p.f_ref_hz;
  s.alpha = alpha;
  s.rho = rho;
  s.pre.range = p.dco_range;
  s.pre.band = p.dco_band;
  s.pre.trk = 4;
  double k_eff;
  if (p.dco_table.on) {
    setup_table(p, n, cold, s);
    k_eff = p.kdco_hz * (s.k_scaled ? s.f_target / p.dco_f0_hz : 1.0);  // K / f kept in another band
  } else {
    s.fine_x = p.dco_fine0 + (s.f_target - p.dco_f0_hz) / p.kdco_hz;
    s.scaled = !(s.fine_x >= 8 && s.fine_x <= 119);  // loop.py's bound on the locked code
    if (s.scaled) {
      dco.scale = s.f_target / p.dco_f0_hz;  // K / f kept (K ~ f across bands, as loop.py scales it)
      s.fine_x = p.dco_fine0;
    }
    k_eff = dco.scale * p.kdco_hz;
  }
  // the parameters' G (K_DCO and the TDC's LSB near the locked interval, as the loop bench computes its gains)
  s.g = p.t_ref() * (k_eff / s.f_target) / p.tdc_lsb_s;  // TDC LSB of drift per cycle per fine LSB
  const int fine = static_cast<int>(std::floor(s.fine_x));
  const int frac = std::min(65535, static_cast<int>(std::lround((s.fine_x - fine) * 65536)));
  const int kp = static_cast<int>(std::lround(alpha / s.g * 256));
  const int ki = static_cast<int>(std::lround(rho / s.g * 65536));
  if (kp < 0 || kp > 4095 || ki < 0 || ki > 65535)
    throw std::runtime_error("Kp " + std::to_string(kp) + " or Ki " + std::to_string(ki) + " outside the ports");
  s.pre = Preset{s.pre.range, s.pre.band, fine, frac, 0, 1, kp, ki, p.phoff, n / 2, s.pre.trk};
  return s;
}

void describe(const Params& p, const Setup& s, int n) {
  std::printf("# yerlock model, first cut: event-driven, noiseless; parameters %s\n", p.path.c_str());
  std::printf("# N = %d, f = %.1f MHz; preset range %d band %d fine %d + %d/65536 (the integrator), sdm 0\n", n,
              s.f_target / 1e6, s.pre.range, s.pre.band, s.pre.fine, s.pre.frac);
  if (p.dco_table.on)
    std::printf("# DCO: the measured table (every range at bands 0 and 15, range %d's bands, the fine curve of band "
                "%d at %zu codes, %s); the preset in %s, tracking code %d; the table's G there %.4f; G below is the "
                "parameters' (K_DCO %.4g MHz%s and tdc_lsb_ps)\n",
                p.dco_range, p.dco_band, p.dco_table.law_fine.size() - 2,
                p.dco_table.has_track() ? "the tracking code's table" : "the tracking step nominal",
                s.from_cold ? "the band that the cold start chose" : "the parameters' band", s.pre.trk, s.g_table,
                p.kdco_hz / 1e6, s.k_scaled ? " times f / f0" : "");
  else
    std::printf("# DCO: no measured table: the locked band's law (kdco_mhz about dco_fine0); the cold start's other "
                "ranges, bands and tracking codes from the plan's nominal ratios\n");
  if (p.tdc_table.on)
    std::printf("# TDC: the measured transfer (%zu intervals, %.3f to %.3f ns): the locked interval on it %.1f ps, "
                "its step there %.2f ps\n",
                p.tdc_table.d.size(), p.tdc_table.interval_s.front() * 1e9, p.tdc_table.interval_s.back() * 1e9,
                p.tdc_table.locked_interval(p.phoff) * 1e12, p.tdc_lsb_locked_s() * 1e12);
  else
    std::printf("# TDC: no measured transfer: one step for every pulse length (tdc_lsb_ps %.2f)\n",
                p.tdc_lsb_s * 1e12);
  if (s.scaled)
    std::printf("# DCO: the first cut's table (range %d band %d near %.0f MHz) holds no band for %.0f MHz: the "
                "locked band's law is scaled to it (K/f kept); not a measured band\n",
                p.dco_range, p.dco_band, p.dco_f0_hz / 1e6, s.f_target / 1e6);
  std::printf("# G = %.4f TDC LSB/cycle/fine LSB; alpha %.4g rho %.4g: Kp %d/256, Ki %d/65536; PHOFF %d; "
              "PFD stretch %.1f ps (PHOFF x LSB - lock offset)\n",
              s.g, s.alpha, s.rho, s.pre.kp, s.pre.ki, s.pre.phoff, p.pfd_stretch_s() * 1e12);
}

// Run from the MANUAL start until the lock detector rises; the cycle, or -1
long run_to_lock(Loop& loop) {
  for (long k = 0; k < kMaxLockCycles; ++k) {
    loop.run_to(k);
    if (loop.log()[k].lock) return k;
  }
  return -1;
}

double locked_offset(const Loop& loop, long k_end) {  // mean t_div - t_ref over kOffsetCycles before k_end
  double sum = 0;
  for (long k = k_end - kOffsetCycles; k < k_end; ++k) {
    const auto& c = loop.log()[k];
    if (!c.has_div || c.div_edges != 1)
      throw std::runtime_error("no single divider edge in cycle " + std::to_string(k));
    sum += c.t_div - c.t_ref;
  }
  return sum / kOffsetCycles;
}

// ---------------------------------------------------------------------------------------------------- jitter
// The integrated jitter of a sampled time error x_k (s; one sample a divider edge, fs = f_ref): its one-sided PSD by
// Welch's method (Hann window, segments of kPsdSegment samples, half overlap) taken on the first difference
// d_k = x_(k+1) - x_k with each segment's mean removed (a free-running phase walks; differencing whitens it), then
//   S_x(f) = S_d(f) / (4 sin^2(pi f / fs))          (exact for sampled data)
// and sigma^2 = integral of S_x from f1 to f2, the trapezoid in log-log between bins (the PSD is a power law
// between them), the ends on the segment that holds them. Sampling at fs folds the DCO's noise above fs / 2 into the
// band: for a loop of 2 MHz bandwidth that reads the integrated jitter about 4 % high (pessimistic).
struct Psd {
  std::vector<double> f, s;  // Hz, s^2/Hz (bins 1 .. L/2)
};

void fft(std::vector<std::complex<double>>& a) {  // in place, radix 2, forward (e^-j)
  const size_t n = a.size();
  for (size_t i = 1, j = 0; i < n; ++i) {
    size_t bit = n >> 1;
    for (; j & bit; bit >>= 1) j ^= bit;
    j ^= bit;
    if (i < j) std::swap(a[i], a[j]);
  }
  for (size_t len = 2; len <= n; len <<= 1) {
    const std::complex<double> wl = std::polar(1.0, -2 * kPi / static_cast<double>(len));
    for (size_t i = 0; i < n; i += len) {
      std::complex<double> w = 1;
      for (size_t k = 0; k < len / 2; ++k) {
        const auto u = a[i + k], v = a[i + k + len / 2] * w;
        a[i + k] = u + v;
        a[i + k + len / 2] = u - v;
        w *= wl;
      }
    }
  }
}

Psd time_error_psd(const std::vector<double>& x, double fs, size_t seg = kPsdSegment) {
  if (x.size() < seg + 1) throw std::runtime_error("jitter: " + std::to_string(x.size()) + " samples, fewer than one "
                                                   "segment of " + std::to_string(seg + 1));
  std::vector<double> d(x.size() - 1);
  for (size_t k = 0; k + 1 < x.size(); ++k) d[k] = x[k + 1] - x[k];
  std::vector<double> w(seg);
  double w2 = 0;
  for (size_t i = 0; i < seg; ++i) {
    w[i] = 0.5 - 0.5 * std::cos(2 * kPi * static_cast<double>(i) / static_cast<double>(seg));  // Hann (periodic)
    w2 += w[i] * w[i];
  }
  std::vector<double> acc(seg / 2 + 1, 0.0);
  int n_seg = 0;
  for (size_t s0 = 0; s0 + seg <= d.size(); s0 += seg / 2, ++n_seg) {
    double mean = 0;
    for (size_t i = 0; i < seg; ++i) mean += d[s0 + i];
    mean /= static_cast<double>(seg);
    std::vector<std::complex<double>> a(seg);
    for (size_t i = 0; i < seg; ++i) a[i] = (d[s0 + i] - mean) * w[i];
    fft(a);
    for (size_t k = 0; k <= seg / 2; ++k) acc[k] += std::norm(a[k]);
  }
  Psd p;
  for (size_t k = 1; k <= seg / 2; ++k) {
    const double f = fs * static_cast<double>(k) / static_cast<double>(seg);
    const double sd = (k == seg / 2 ? 1.0 : 2.0) * acc[k] / n_seg / (fs * w2);  // one-sided PSD of d
    const double sn = std::sin(kPi * f / fs);
    p.f.push_back(f);
    p.s.push_back(sd / (4 * sn * sn));
  }
  return p;
}

double integrate_psd(const Psd& p, double f1, double f2) {  // log-log trapezoid from f1 to f2
  if (f1 < p.f.front() || f2 > p.f.back() * (1 + 1e-12))
    throw std::runtime_error("jitter: the band is not inside the PSD's bins");
  double sum = 0;
  for (size_t i = 0; i + 1 < p.f.size(); ++i) {
    const double fa = p.f[i], fb = p.f[i + 1];
    const double lo = std::max(fa, f1), hi = std::min(fb, f2);
    if (hi <= lo) continue;
    if (p.s[i] <= 0 || p.s[i + 1] <= 0) throw std::runtime_error("jitter: a PSD bin is not positive");
    const double b = std::log(p.s[i + 1] / p.s[i]) / std::log(fb / fa);  // S = s_a (f / f_a)^b on this segment
    const double u = hi / fa, v = lo / fa;                                  // ratios near 1: no overflow
    sum += std::fabs(b + 1) < 1e-9 ? p.s[i] * fa * std::log(u / v)
                                   : p.s[i] * fa / (b + 1) * (std::pow(u, b + 1) - std::pow(v, b + 1));
  }
  if (!std::isfinite(sum) || sum <= 0) throw std::runtime_error("jitter: the integral is not a positive number");
  return sum;
}

// L(f) of the output at f (dBc/Hz) from the time error's PSD: S_phi = (2 pi f0)^2 S_x, L = S_phi / 2; the bins
// within 0.8 f .. 1.25 f, each scaled by (f_k / f)^2 (the free-running slope), averaged
double l_at(const Psd& p, double f, double f0) {
  double sum = 0;
  int n = 0;
  for (size_t k = 0; k < p.f.size(); ++k)
    if (p.f[k] >= 0.8 * f && p.f[k] <= 1.25 * f) {
      sum += p.s[k] * (p.f[k] / f) * (p.f[k] / f);
      ++n;
    }
  if (!n) throw std::runtime_error("jitter: no PSD bin near the offset");
  return 10 * std::log10(0.5 * (2 * kPi * f0) * (2 * kPi * f0) * sum / n);
}

struct Jitter {
  double rms_s;
  long cycles;
  double l_1mhz_dbc;
};

// The locked loop with its noise on: a second MANUAL start (the noiseless figures above are not disturbed), to lock,
// kJitterSettle cycles, then `cycles` reference cycles whose divider edges give x_k = t_div,k - (t0 + k T): the
// output's time error against an ideal reference grid (the reference's own jitter is in it, as the output carries it).
Jitter locked_jitter(const Params& p, const Setup& s, double dco_scale, uint64_t seed, long cycles) {
  Loop loop(p, s.pre, 0.5, dco_scale);
  loop.noise.configure(p, seed);
  const long k_lock = run_to_lock(loop);
  if (k_lock < 0) throw std::runtime_error("jitter run: no lock within " + std::to_string(kMaxLockCycles) + " cycles");
  const long ka = k_lock + kJitterSettle, kb = ka + cycles;
  loop.run_to(kb + 1);
  std::vector<double> x;
  x.reserve(cycles);
  for (long k = ka; k < kb; ++k) {
    const auto& c = loop.log()[k];
    if (!c.has_div || c.div_edges != 1) throw std::runtime_error("jitter run: no single divider edge in cycle " +
                                                                 std::to_string(k) + " (a slip)");
    x.push_back(c.t_div - (loop.t0() + k * p.t_ref()));
  }
  const Psd psd = time_error_psd(x, p.f_ref_hz);
  return Jitter{std::sqrt(integrate_psd(psd, kJitterF1, kJitterF2)), cycles, l_at(psd, 1e6, s.f_target)};
}

// Figures are collected and printed together at the end, so that a run that fails prints none.
int cmd_sim(const Args& a, bool bw_only) {
  const Params p = read_params(a.str("params"));
  const int n = static_cast<int>(a.num("n", 20));
  const double alpha = a.num("alpha", kAlpha);
  const double rho = a.num("rho", alpha * alpha / kRhoDiv);
  const double step = a.num("phase-step", 300e-12);
  const double amp = a.num("pm-amp-lsb", 1.0) * p.tdc_lsb_s;
  Dco probe(p);
  const bool cold = !a.has("no-cold");
  ColdResult cr;
  if (cold && p.dco_table.on) {  // the measured table: the MANUAL loop is preset where the calibration locked
    cr = cold_start(p, n, 1.0);
    if (cr.lock_cycle < 0)
      throw std::runtime_error("cold start: no lock (sequencer state " + std::to_string(cr.state) + ")");
  }
  Setup s = setup(p, probe, n, alpha, rho, cold && p.dco_table.on ? &cr : nullptr);
  describe(p, s, n);
  std::vector<std::pair<std::string, std::string>> fig;
  auto put = [&](const char* name, double v, const char* fmt = "%.4f") {
    char buf[64];
    std::snprintf(buf, sizeof buf, fmt, v);
    fig.emplace_back(name, buf);
  };

  // cold start: the automatic sequence from the start write (cycle 0) to the logic's lock pin, on the cold start's
  // DCO table (loop.h, ColdStart: the locked band's law extended by the plan's nominal range, band and tracking
  // ratios; a stated table, not a measured one). Its GAIN state's Kp and Ki (the logic's own gain trim) are the
  // gains of the MANUAL loop below, whose step response and bandwidth are then those after the logic's trim.
  if (cold) {
    if (!p.dco_table.on) cr = cold_start(p, n, probe.scale);
    if (cr.lock_cycle < 0)
      throw std::runtime_error("cold start: no lock (sequencer state " + std::to_string(cr.state) + ")");
    std::printf("# cold start: locked at cycle %ld in range %d band %d tracking %d fine %d; G measured %.4f, Kp %d/256, "
                "Ki %d/65536 (the DCO table is %s); the MANUAL loop below takes these gains "
                "in place of alpha/G and rho/G (Kp %d, Ki %d)\n",
                cr.lock_cycle, cr.range, cr.band, cr.trk, cr.fine, cr.g, cr.kp, cr.ki,
                p.dco_table.on ? "the measured one" : "ColdStart's, not measured", s.pre.kp, s.pre.ki);
    if (cr.late_strobes)
      std::printf("# cold start: %ld readings taken a cycle late (st %.2f ns after en falls came after clk rising)\n",
                  cr.late_strobes, p.st_delay_s * 1e9);
    if (p.tdc_table.on)
      std::printf("# cold start: %ld of %ld TDC pulses beyond the measured transfer's last interval (%.3f ns), read "
                  "on its last segment's line\n",
                  cr.tdc_beyond, cr.tdc_pulses, p.tdc_table.interval_s.back() * 1e9);
    put("model.lock_us", cr.lock_cycle * p.t_ref() * 1e6, "%.2f");
    put("model.cold_g", cr.g, "%.4f");              // G that GAIN measured
    put("model.cold_g_table", cr.g_table, "%.4f");  // the table's G at the calibrated code
    put("model.cold_band", cr.band, "%.0f");
    s.pre.kp = cr.kp;
    s.pre.ki = cr.ki;
  }

  Loop loop(p, s.pre, a.num("theta0", 0.5), probe.scale);
  const long k_lock = run_to_lock(loop);
  if (k_lock < 0) throw std::runtime_error("no lock within " + std::to_string(kMaxLockCycles) + " cycles");
  std::printf("lock at cycle %ld (reference cycles from the first, the logic's lock detector)\n", k_lock);
  put("model.lock_cycle", k_lock, "%.0f");
  const long ks = k_lock + kHold;
  loop.run_to(ks - 1);
  const double off = locked_offset(loop, ks);
  put("model.locked_offset_ps", off * 1e12, "%.2f");
  if (!bw_only) {
    loop.phi = [=](long k) { return k >= ks ? step : 0.0; };
    loop.run_to(ks + kAfter);
    std::printf("# step response: reference edges %+.0f ps from cycle %ld on; err = t_div - t_ref - %.1f ps (the "
                "locked place of the divider edge), e = the logic's reading (TDC LSB), fine = the code\n",
                step * 1e12, ks, off * 1e12);
    for (long k = ks; k < ks + kAfter; ++k) {
      const auto& c = loop.log()[k];
      if (!c.has_div || c.div_edges != 1) throw std::runtime_error("no single divider edge after the step");
      std::printf("step k=%ld err_ps=%.2f e=%d fine=%d\n", k - ks, (c.t_div - c.t_ref - off) * 1e12, c.e, c.fine);
    }
  }
  if (a.has("no-bw")) {
    std::printf("# bandwidth not run (--no-bw)\n");
  } else {
    std::printf("# bandwidth: closed-loop -3 dB of divider phase over reference phase, from a swept sinusoidal phase "
                "modulation of the reference (%.1f ps; DFT over %ld cycles at each point, 0.1 to 7 MHz, 4 %% apart; "
                "peak and -3 dB from parabolas fitted near them), not from the step\n", amp * 1e12, kPmWindow);
    const Bw bw = sweep(loop, amp, !bw_only);
    if (bw.min_interval_ps <= 0)  // the PFD's sign flipped: the swept transfer is not the small-signal loop's
      throw std::runtime_error("the PFD's interval changed sign under the modulation: bandwidth and peaking void");
    put("model.bw_mhz", bw.bw_mhz);
    put("model.peaking_db", bw.peaking_db);
    put("model.peak_mhz", bw.peak_mhz);
    put("model.pm_min_interval_ps", bw.min_interval_ps, "%.0f");
  }
  if (p.tdc_table.on)
    std::printf("# MANUAL loop: %ld of %ld TDC pulses beyond the measured transfer's last interval\n", loop.tdc.beyond,
                loop.tdc.pulses);
  if (loop.late_strobes)
    std::printf("# MANUAL loop: %ld readings taken a cycle late (st %.2f ns after en falls came after clk rising)\n",
                loop.late_strobes, p.st_delay_s * 1e9);
  put("model.kp", s.pre.kp, "%.0f");
  put("model.ki", s.pre.ki, "%.0f");
  put("model.kp_applied", three_terms(s.pre.kp), "%.0f");  // as the logic applies them
  put("model.ki_applied", two_terms(s.pre.ki), "%.0f");
  put("model.loop_gain", s.g, "%.5f");
  put("model.dco_scaled", s.scaled ? 1 : 0, "%.0f");
  for (const auto& [name, value] : fig) std::printf("%s = %s\n", name.c_str(), value.c_str());
  std::printf("# no jitter figure here: this run is noiseless; `yl_model jitter` gives model.jitter_ps (an estimate)\n");
  return 0;
}

int cmd_dco(const Args& a) {
  const Params p = read_params(a.str("params"));
  Dco dco(p);
  Divider div(p);
  div.m = static_cast<int>(a.num("m", 10));
  const int edges = static_cast<int>(a.num("edges", 4));
  dco.set_code(0.0, p.dco_range, p.dco_band, a.num("fine", p.dco_fine0));
  dco.theta0 = a.num("theta0", 0.0);
  dco.d0 = a.num("lag-hz", 0.0);  // a DAC lag at t = 0, as a range or band step leaves it
  div.release(dco.phase(0.0));
  const bool change = a.has("fine2");
  const double t_change = a.num("t-change", kNever);
  bool changed = false;
  std::printf("dco f_hz=%.9e\n", dco.freq(0.0));
  for (int i = 0; i < edges; ++i) {
    double t = dco.time_of_phase(div.next_theta);
    if (change && !changed && t > t_change) {
      dco.set_code(t_change, p.dco_range, p.dco_band, a.num("fine2", 0));
      changed = true;
      std::printf("dco change t=%.15e theta=%.12f f_hz=%.9e\n", t_change, dco.phase(t_change), dco.freq(t_change));
      t = dco.time_of_phase(div.next_theta);
    }
    std::printf("dco edge i=%d theta=%.1f t=%.15e\n", i, div.next_theta, t);
    div.fire();
  }
  return 0;
}


// yl_model table: the DCO's and the TDC's tables as the model interpolates them (the known-answer tests read them)
int cmd_table(const Args& a) {
  const Params p = read_params(a.str("params"));
  const int trk = static_cast<int>(a.num("trk", 4));
  if (trk < 0 || trk > 7) throw std::runtime_error("--trk must be 0..7");
  const DcoTable& d = p.dco_table;
  std::printf("# the model's tables, parameters %s: f_hz at tracking code %d, d the TDC's mean reading (states)\n",
              p.path.c_str(), trk);
  if (d.on) {
    if (trk != 4 && !d.has_track()) throw std::runtime_error("--trk: the parameters have no dco_track table");
    const double ratio = trk == 4 ? 1.0 : d.track_ratio(trk);
    for (int r = 0; r < 4; ++r)
      for (int b = 0; b < 16; ++b)
        for (int f = 0; f < 128; ++f)
          std::printf("dco range=%d band=%d fine=%d f_hz=%.10e%s\n", r, b, f, d.f_hz(r, b, f) * ratio,
                      d.measured(r, b) ? "" : " interpolated_band");
    if (d.has_track())
      for (int t = 0; t < 8; ++t) std::printf("track trk=%d ratio=%.12f\n", t, d.track_ratio(t));
  } else {
    if (trk != 4) throw std::runtime_error("--trk: the parameters have no measured DCO table");
    std::printf("# DCO: no measured table: the first cut's law in range %d band %d\n", p.dco_range, p.dco_band);
    Dco dco(p);
    for (int f = 0; f < 128; ++f)
      std::printf("dco range=%d band=%d fine=%d f_hz=%.10e\n", p.dco_range, p.dco_band, f,
                  dco.law(p.dco_range, p.dco_band, f));
  }
  for (int i = 0; i <= 6000; ++i) {
    const double iv = i * 1e-12;
    const double dd = p.tdc_table.on ? p.tdc_table.reading(iv) : (iv + p.pfd_stretch_s()) / p.tdc_lsb_s;
    std::printf("tdc interval_ps=%d d=%.9f\n", i, dd);
  }
  std::printf("tdc.locked_interval_ps = %.4f\n",
              (p.tdc_table.on ? p.tdc_table.locked_interval(p.phoff) : p.lock_offset_s) * 1e12);
  std::printf("tdc.locked_lsb_ps = %.4f\n", p.tdc_lsb_locked_s() * 1e12);
  return 0;
}

// yl_model jitter: the loop from the MANUAL start with its noise sources on, to lock, kJitterSettle cycles, and a long
// locked run: model.jitter_ps, integrated 10 kHz to 25 MHz (an estimate: the DCO's noise is ring_pn.py's estimate).
int cmd_jitter(const Args& a) {
  const Params p = read_params(a.str("params"));
  if (!p.noise_on) throw std::runtime_error(p.path + ": noise = 0 (a noiseless parameter set): no jitter from it");
  const int n = static_cast<int>(a.num("n", 20));
  const double alpha = a.num("alpha", kAlpha);
  const double rho = a.num("rho", alpha * alpha / kRhoDiv);
  Dco probe(p);
  const Setup s = setup(p, probe, n, alpha, rho);
  describe(p, s, n);
  const long cycles = static_cast<long>(a.num("cycles", 4.0 * kPsdSegment));
  const auto seed = static_cast<uint64_t>(a.num("seed", static_cast<double>(p.noise_seed)));
  const Jitter j = locked_jitter(p, s, probe.scale, seed, cycles);
  std::printf("# jitter (estimate): the noise on (DCO free-running L(1 MHz) %.2f dBc/Hz white, 1/f^3 corner %.0f kHz, "
              "benches/ring_pn.py's estimates; reference %.2f ps rms white, the plan's budget; TDC and sigma-delta "
              "quantisation as the event model makes them), seed %llu; integrated 10 kHz to 25 MHz from the PSD of the "
              "divider edges' time error against an ideal grid over %ld locked cycles after %ld settling ones (Welch, "
              "Hann, %zu-sample segments, half overlap, on the first difference)\n",
              p.dco_pn_white_dbc_1mhz, p.dco_pn_flicker_corner_hz / 1e3, p.ref_jitter_s * 1e12,
              static_cast<unsigned long long>(seed), j.cycles, kJitterSettle, kPsdSegment);
  std::printf("model.jitter_ps = %.4f\n", j.rms_s * 1e12);
  std::printf("model.jitter_l_1mhz_dbc = %.2f\n", j.l_1mhz_dbc);
  return 0;
}

// The DCO and divider alone, free-running at f0 (fine0, or the measured table's code for f0) with the DCO's noise (no reference, no loop): the divider edges'
// time error against the ideal 2M / f0 grid, its PSD, the integrated jitter 10 kHz to 25 MHz and L(1 MHz).
int cmd_pn(const Args& a) {
  const Params p = read_params(a.str("params"));
  if (!p.noise_on) throw std::runtime_error(p.path + ": noise = 0 (a noiseless parameter set): no jitter from it");
  Dco dco(p);
  Divider div(p);
  Noise noise;
  noise.configure(p, static_cast<uint64_t>(a.num("seed", static_cast<double>(p.noise_seed))));
  div.m = static_cast<int>(a.num("m", 10));
  const long cycles = static_cast<long>(a.num("cycles", 16.0 * kPsdSegment));
  // at f0: fine0 on the first cut's law, the table's own code for f0 in the locked band where it has one
  const double fine0 = p.dco_table.on ? p.dco_table.solve(p.dco_range, p.dco_band, 1.0, p.dco_f0_hz, p.dco_fine0)
                                      : p.dco_fine0;
  dco.set_code(0.0, p.dco_range, p.dco_band, fine0);
  div.release(dco.phase(0.0));
  const double period = 2 * div.m / dco.freq(0.0);
  std::vector<double> x;
  x.reserve(cycles);
  double t_last = 0, t_first = 0;
  for (long i = 0; i < cycles; ++i) {
    const double t = dco.time_of_phase(div.next_theta);
    dco.advance(t);
    dco.theta0 += noise.dco_phase(t - t_last);  // as the loop adds it (src/loop.cpp)
    t_last = t;
    if (i == 0) t_first = t;
    x.push_back(t - t_first - i * period);
    div.fire();
  }
  const Psd psd = time_error_psd(x, 1 / period);
  std::printf("# free-running DCO at fine0 (%.6g MHz), divider 2M = %d: noise from %s, seed %llu; %ld divider edges; "
              "PSD of their time error (Welch, Hann, %zu-sample segments, half overlap, first difference)\n",
              dco.freq(0.0) / 1e6, 2 * div.m, p.path.c_str(), static_cast<unsigned long long>(noise.seed), cycles,
              kPsdSegment);
  std::printf("model.free_jitter_ps = %.4f\n", std::sqrt(integrate_psd(psd, kJitterF1, kJitterF2)) * 1e12);
  std::printf("model.free_l_1mhz_dbc = %.3f\n", l_at(psd, 1e6, dco.freq(0.0)));
  std::printf("model.free_l_100khz_dbc = %.3f\n", l_at(psd, 1e5, dco.freq(0.0)));
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::fprintf(stderr, "usage: yl_model sim|bw|dco|jitter|pn|table --params FILE [options] (model/src/main.cpp)\n");
    return 2;
  }
  try {
    const std::string cmd = argv[1];
    const Args a = parse_args(argc, argv);
    if (cmd == "sim") return cmd_sim(a, false);
    if (cmd == "bw") return cmd_sim(a, true);
    if (cmd == "dco") return cmd_dco(a);
    if (cmd == "pn") return cmd_pn(a);
    if (cmd == "jitter") return cmd_jitter(a);
    if (cmd == "table") return cmd_table(a);
    throw std::runtime_error("unknown command \"" + cmd + "\"");
  } catch (const std::exception& e) {
    std::fprintf(stderr, "yl_model: %s\n", e.what());
    return 1;
  }
}
