// ---------------------------------------------------------------------------------------------------------------
// yl_logic_bench.cpp   the logic's cases around the model
// ---------------------------------------------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "bw.h"
#include "loop.h"

namespace {

constexpr int kLocked = 10, kFail = 12;
constexpr uint8_t kDivn = 0x04, kStatus = 0x08, kCodes = 0x0C, kLockcfg = 0x18, kGmeas = 0x30;
constexpr int kTrack = 9, kLost = 11, kRange = 4;
constexpr uint32_t kLockcfgDefault = 4u | 32u << 8 | 40u << 16 | 4u << 24;   // reset values
constexpr uint32_t kLockcfgNever = 0u | 127u << 8 | 40u << 16 | 4u << 24;    // |e| <= 0 for 127 readings
constexpr long kMaxCycles = 4000;
constexpr long kBwSettle = 200;                  // tdc_step: lock to sweep, cycles
constexpr double kBwMin = 1.5, kBwMax = 2.5;     // tdc_step: bandwidth limits, MHz

struct Outcome {
  bool ok = true;
  std::string detail;
  void need(bool cond, const std::string& what) {
    if (!cond) {
      ok = false;
      detail += (detail.empty() ? "" : "; ") + what;
    }
  }
};

// law scale for the target at N f_ref (main.cpp's rule)
double law_scale(const Params& p, int n) {
  const double ft = n * p.f_ref_hz;
  const double fine_x = p.dco_fine0 + (ft - p.dco_f0_hz) / p.kdco_hz;
  return (fine_x >= 8 && fine_x <= 119) ? 1.0 : ft / p.dco_f0_hz;
}

struct Run {
  long lock = -1;      // lock pin's cycle
  int state = 0;       // final state
};

// run to lock, FAIL or the cycle limit
Run run_to_lock(Loop& loop, long k0, long max_cycles = kMaxCycles) {
  Run r;
  for (long k = k0; k < k0 + max_cycles; ++k) {
    loop.run_to(k);
    const auto& c = loop.log()[k];
    if (c.lock) {
      r.lock = k;
      break;
    }
    if (loop.state() == kFail) break;
  }
  r.state = loop.state();
  return r;
}

double meas_g(Loop& loop) { return (loop.read(kGmeas) & 0xFFF) / 256.0; }

// cold start that must lock
using Extra = std::function<void(Loop&, Outcome&)>;
Outcome cold(const Params& p, int n, double scale, double theta0, std::string* info, const Extra& extra = nullptr) {
  ColdStart cs;
  cs.on = true;
  const Preset pre{0, 0, 0, 0, 0, 1, 0, 0, p.phoff, n / 2};
  Loop loop(p, pre, theta0, scale, cs);
  Outcome o;
  const Run r = run_to_lock(loop, 0);
  o.need(r.lock >= 0, "no lock (state " + std::to_string(r.state) + ")");
  if (r.lock < 0) return o;
  const double us = r.lock * p.t_ref() * 1e6;
  o.need(us <= 20.0, "lock after " + std::to_string(us) + " us");
  loop.run_to(r.lock + 2);
  const uint32_t st = loop.read(kStatus);
  o.need((st & 2) && !(st & 4), "cal_done without cal_fail");
  bool lol_seen = false;
  for (long k = 0; k <= r.lock; ++k) lol_seen |= loop.log()[k].lol;
  o.need(!lol_seen, "lol during acquisition");
  const double gm = meas_g(loop), gt = loop.table_g(n);
  o.need(std::fabs(gm / gt - 1) <= 0.08, "G " + std::to_string(gm) + " against the table's " + std::to_string(gt));
  const uint32_t codes = loop.read(kCodes);
  char buf[160];
  std::snprintf(buf, sizeof buf, "lock %.2f us, range %u band %u fine %u, G %.4f (table %.4f, %+.1f %%)", us,
                (codes >> 12) & 3, (codes >> 8) & 15, codes & 127, gm, gt, 100 * (gm / gt - 1));
  *info = buf;
  if (extra) extra(loop, o);
  return o;
}

// ---- the case files -------------------------------------------------------------------------------------------

struct CaseSpec {
  std::string plant, name, kind, where, miss;
  std::map<std::string, double> v;   // the numeric keys
  double get(const std::string& k, double dflt) const {
    const auto it = v.find(k);
    return it == v.end() ? dflt : it->second;
  }
};

struct Plant {
  std::string tag;
  Params p;
};

[[noreturn]] void bad(const std::string& where, const std::string& what) {
  throw std::runtime_error(where + ": " + what);
}

bool number(const std::string& s, double* d) {
  char* end = nullptr;
  *d = std::strtod(s.c_str(), &end);
  return !s.empty() && end == s.c_str() + s.size() && std::isfinite(*d);
}

// keys of each kind
const std::map<std::string, std::pair<std::set<std::string>, std::set<std::string>>>& kinds() {
  static const std::map<std::string, std::pair<std::set<std::string>, std::set<std::string>>> k = {
      {"cold", {{"n"}, {"kdco", "theta0", "band_q", "table"}}},
      {"no_band", {{"n", "table"}, {}}},
      {"relock", {{"n", "jump"}, {"new_range"}}},
      {"drift", {{"n", "total", "cycles"}, {"trk_lsb", "reset_trkstep"}}},
      {"fstep", {{"n", "lsb"}, {"hold"}}},
      {"retry", {{"n"}, {}}},
      {"relock_trk", {{"n", "jump", "total", "cycles"}, {}}},
      {"divn_enabled", {{"n", "write"}, {}}},
      {"tdc_step", {{"n", "step"}, {}}},
      {"temp_ramp",
       {{"n", "from", "to", "cycles", "cal", "f_m40", "f_125", "kdco_mhz", "fine", "trk_up", "trk_dn", "trk_top",
         "trk_bot"},
        {"f_27", "hold"}}},
  };
  return k;
}

// one plant file
void read_plant(const std::string& root, const std::string& path, std::vector<std::unique_ptr<Plant>>* plants,
                std::vector<CaseSpec>* specs) {
  std::ifstream in(path);
  if (!in) bad(path, "the case file cannot be read");
  std::string raw;
  int line = 0, found = 0;
  Plant* plant = nullptr;
  while (std::getline(in, raw)) {
    ++line;
    const std::string where = path + ":" + std::to_string(line);
    std::istringstream ls(raw.substr(0, raw.find('#')));
    std::string word;
    if (!(ls >> word)) continue;
    if (word == "plant") {
      if (plant) bad(where, "a second plant line");
      std::string tag, kv;
      if (!(ls >> tag >> kv) || kv.rfind("params=", 0) != 0 || kv.size() == 7)
        bad(where, "expected 'plant TAG params=PATH'");
      if (ls >> word) bad(where, "'" + word + "' after the plant's parameter file");
      auto pl = std::make_unique<Plant>();
      pl->tag = tag;
      try {
        pl->p = read_params(root + "/" + kv.substr(7));
      } catch (const std::exception& e) {
        bad(where, e.what());
      }
      plant = pl.get();
      plants->push_back(std::move(pl));
      continue;
    }
    if (word != "case") bad(where, "expected 'plant ...' or 'case ...', found '" + word + "'");
    if (!plant) bad(where, "a case before the plant line");
    CaseSpec c;
    c.plant = plant->tag;
    c.where = where;
    if (!(ls >> c.name >> c.kind) || c.name.find('=') != std::string::npos) bad(where, "expected 'case NAME KIND ...'");
    const auto k = kinds().find(c.kind);
    if (k == kinds().end()) bad(where, "unknown kind '" + c.kind + "'");
    while (ls >> word) {
      const auto eq = word.find('=');
      if (eq == std::string::npos || eq == 0 || eq + 1 == word.size()) bad(where, "'" + word + "' is not key=value");
      const std::string key = word.substr(0, eq), val = word.substr(eq + 1);
      if (key == "miss") {
        if (!c.miss.empty()) bad(where, "key 'miss' repeated");
        c.miss = val;
        continue;
      }
      if (!k->second.first.count(key) && !k->second.second.count(key))
        bad(where, "key '" + key + "' is not one of kind " + c.kind + "'s");
      if (c.v.count(key)) bad(where, "key '" + key + "' repeated");
      double d;
      if (!number(val, &d)) bad(where, "bad value '" + val + "' for '" + key + "'");
      c.v[key] = d;
    }
    for (const auto& req : k->second.first)
      if (!c.v.count(req)) bad(where, "case " + c.name + " needs '" + req + "'");
    const double n = c.v["n"];
    if (n != std::floor(n) || n < 12 || n > 20 || static_cast<int>(n) % 2) bad(where, "n must be even, 12..20");
    for (const char* pos : {"kdco", "table", "jump", "total", "cycles", "trk_lsb", "hold", "step", "f_m40", "f_27",
                            "f_125", "kdco_mhz", "trk_up", "trk_dn", "trk_top", "trk_bot"})
      if (c.v.count(pos) && !(c.v[pos] > 0)) bad(where, std::string(pos) + " must be positive");
    if (c.kind == "temp_ramp") {
      for (const char* t : {"from", "to"})
        if (c.v[t] < -40 || c.v[t] > 125) bad(where, std::string(t) + " must lie in -40..125 C");
      if (c.v["from"] == c.v["to"]) bad(where, "from and to must differ");
      const double cal = c.v["cal"];
      if (cal != -40 && cal != 125 && !(cal == 27 && c.v.count("f_27")))
        bad(where, "cal must be -40, 125 or 27 (with f_27): a temperature whose frequency the case gives");
      const double fine = c.v["fine"];
      if (fine != std::floor(fine) || fine < 0 || fine > 127) bad(where, "fine must be a code, 0..127");
      if (!(c.v["trk_top"] > c.v["trk_up"]) || !(c.v["trk_bot"] > c.v["trk_dn"]))
        bad(where, "trk_top must exceed trk_up, and trk_bot trk_dn");
    }
    specs->push_back(c);
    ++found;
  }
  if (!plant) bad(path, "no plant line");
  if (!found) bad(path, "no case");
}

// ---- the cases ------------------------------------------------------------------------------------------------

// ---- temperature ramp (temp_ramp) -----------------------------------------------------------------------------
constexpr uint8_t kIntegRd = 0x38;
constexpr long kRampHold = 1000;  // cycles at the end temperature
constexpr int kFineLow = 32, kFineHigh = 95;  // fine's middle half, yl_seq's tracking thresholds

int trk_code(Loop& loop) { return (loop.read(kCodes) >> 16) & 7; }
int integ_fine(Loop& loop) { return (loop.read(kIntegRd) >> 16) & 127; }  // the fine code the tracking compares

Outcome temp_ramp(const Params& p, const CaseSpec& c, int n, std::string* info) {
  const double from = c.get("from", 0), to = c.get("to", 0), cal = c.get("cal", 27);
  const double f_m40 = c.get("f_m40", 0) * 1e6, f_125 = c.get("f_125", 0) * 1e6, f_27 = c.get("f_27", 0) * 1e6;
  const bool has27 = c.v.count("f_27") != 0;
  const auto f_of = [&](double temp) {  // the code's frequency at temp (C), piecewise linear
    if (!has27) return f_m40 + (f_125 - f_m40) * (temp + 40) / 165;
    return temp <= 27 ? f_m40 + (f_27 - f_m40) * (temp + 40) / 67 : f_27 + (f_125 - f_27) * (temp - 27) / 98;
  };
  // plant: the code's local law
  Params q = p;
  q.kdco_hz = c.get("kdco_mhz", 1) * 1e6;
  q.dco_fine0 = c.get("fine", 64) + (q.dco_f0_hz - f_of(cal)) / q.kdco_hz;
  const double k_rel = q.kdco_hz / q.dco_f0_hz;  // a fine LSB, relative
  // tracking law, fine LSB from code 4
  const double up = c.get("trk_up", 1), dn = c.get("trk_dn", 1), top = c.get("trk_top", 2), bot = c.get("trk_bot", 2);
  const double track_lsb[8] = {-bot, -bot + (bot - dn) / 3, -bot + 2 * (bot - dn) / 3, -dn,
                               0,    up,                     (up + top) / 2,             top};
  ColdStart cd;
  cd.on = true;
  cd.kt = up * k_rel;
  cd.trkstep_reset = true;
  // The model's tracking law is a straight line (ColdStart::kt): bend it to the measured one by a jump of the whole
  // table at each change of the code.
  const auto bend = [&](int t) { return (1 + track_lsb[t] * k_rel) / (1 + cd.kt * (t - 4)); };
  const Preset pre{0, 0, 0, 0, 0, 1, 0, 0, q.phoff, n / 2};
  Loop loop(q, pre, 0.5, law_scale(q, n), cd);
  Outcome o;
  const Run r = run_to_lock(loop, 0);
  o.need(r.lock >= 0, "no lock (state " + std::to_string(r.state) + ")");
  if (r.lock < 0) return o;
  loop.run_to(r.lock + 100);
  o.need(trk_code(loop) == 4, "the tracking code left 4 before the ramp");

  // ramp and hold

  const long k0 = loop.cycle(), cycles = std::lround(c.get("cycles", 1)), hold = std::lround(c.get("hold", kRampHold));
  const int t_start = trk_code(loop), fi_start = integ_fine(loop);
  const double f_target = n * q.f_ref_hz;
  int t_now = t_start, sign = 0, against = 0, downs = 0, ups = 0, e_max = 0;
  int fi_min = fi_start, fi_max = fi_start, code_min = 127, code_max = 0;
  double f_prev = f_of(from), alone_min = fi_start, alone_max = fi_start;
  long lol_at = -1;
  std::vector<std::pair<long, int>> outside;  // readings with fine outside its middle half
  std::vector<long> step_at;                  // edges at which the tracking code moved
  std::string path = std::to_string(t_start), temps;  // the codes, and the temperatures of their steps
  for (long k = k0 + 1; k <= k0 + cycles + hold; ++k) {
    const double temp = k <= k0 + cycles ? from + (to - from) * static_cast<double>(k - k0) / cycles : to;
    const double f = f_of(temp);
    if (f != f_prev) {
      loop.jump(f / f_prev);
      sign = f > f_prev ? 1 : -1;  // +1: the table runs faster
      f_prev = f;
    }
    // fine without tracking
    const double alone = fi_start - (f / f_of(from) - 1) * f_target / q.kdco_hz;
    alone_min = std::min(alone_min, alone);
    alone_max = std::max(alone_max, alone);
    loop.run_to(k);
    const auto& cy = loop.log()[k];
    if (cy.lol && lol_at < 0) lol_at = k - k0;
    if (cy.valid) e_max = std::max(e_max, std::abs(cy.e));
    code_min = std::min(code_min, cy.fine);
    code_max = std::max(code_max, cy.fine);
    const int t = trk_code(loop);
    if (t != t_now) {  // tracking step
      loop.jump(bend(t) / bend(t_now));
      (t > t_now ? ups : downs) += 1;
      if ((t > t_now ? -1 : 1) != sign) ++against;  // a faster table needs a lower code
      step_at.push_back(k);
      path += " -> " + std::to_string(t);
      char tb[24];
      std::snprintf(tb, sizeof tb, "%s%.0f", temps.empty() ? "" : ", ", temp);
      temps += tb;
      t_now = t;
    }
    const int fi = integ_fine(loop);
    fi_min = std::min(fi_min, fi);
    fi_max = std::max(fi_max, fi);
    if (fi < kFineLow || fi > kFineHigh) outside.emplace_back(k, fi);
  }
  // Allow a reading outside the middle half when a step ends it within two readings: yl_seq decides at one edge and
  // steps at the next, so the trigger itself reads outside twice.
  int unended = 0;
  long first_unended = -1;
  for (const auto& [k, fi] : outside) {
    bool ended = false;
    for (const long ks : step_at)
      if (ks > k && ks <= k + 2) ended = true;
    if (!ended && unended++ == 0) first_unended = k;
  }
  o.need(lol_at < 0, "lol " + std::to_string(lol_at) + " cycles into the ramp");
  o.need(loop.log()[k0 + cycles + hold].lock && loop.state() == kLocked, "not locked at the end");
  const auto temp_at = [&](long k) {
    return std::to_string(std::lround(from + (to - from) * std::min(1.0, static_cast<double>(k - k0) / cycles)));
  };
  o.need(unended == 0, "the integrator's fine outside 32..95 at " + std::to_string(unended) +
                           " readings that no tracking step ended (the first " + std::to_string(first_unended - k0) +
                           " cycles into the ramp, at " + (unended ? temp_at(first_unended) : "") + " C)");
  o.need(against == 0, std::to_string(against) + " tracking steps against the drift");
  if (alone_min < kFineLow) o.need(downs > 0, "no tracking step down, while the drift takes fine below 32");
  if (alone_max > kFineHigh) o.need(ups > 0, "no tracking step up, while the drift takes fine above 95");
  path += temps.empty() ? ", no step" : " (steps at " + temps + " C)";
  const bool limit = (loop.read(kStatus) >> 4) & 1;  // trk_limit
  const double rate = std::fabs(to - from) / (cycles * q.t_ref() * 1e6);
  char buf[512];
  std::snprintf(buf, sizeof buf,
                "%+.0f -> %+.0f C in %ld cycles (%.2f C/us), table x%.4f; fine %d at lock, %.1f to %.1f by the drift "
                "alone; tracking code %s; integrator fine %d..%d (%zu readings outside 32..95, %d not ended by a "
                "step), code fine %d..%d, max |e| %d%s",
                from, to, cycles, rate, f_of(to) / f_of(from), fi_start, alone_min, alone_max, path.c_str(), fi_min,
                fi_max, outside.size(), unended, code_min, code_max, e_max, limit ? ", trk_limit at the end" : "");
  *info = buf;
  return o;
}


Outcome run_case(const Params& p, const CaseSpec& c, std::string* info) {
  const int n = static_cast<int>(c.get("n", 20));
  const double sn = law_scale(p, n);
  ColdStart cs;
  cs.on = true;
  const Preset pre{0, 0, 0, 0, 0, 1, 0, 0, p.phoff, n / 2};

  if (c.kind == "cold") {
    Params q = p;  // K_DCO scaled, f0 kept
    q.kdco_hz *= c.get("kdco", 1.0);
    const double theta0 = c.get("theta0", 0.5);
    if (c.v.count("band_q") && c.v.count("table")) bad(c.where, "band_q and table exclude each other");
    if (c.v.count("table")) return cold(q, n, c.get("table", 1.0), theta0, info);
    if (!c.v.count("band_q")) return cold(q, n, law_scale(q, n), theta0, info);
    // target at band b0 + q, fine 64; the nearer bracketing band must be kept
    const double bq = c.get("band_q", 0.5), kb = ColdStart{}.kb;
    const double f_law64 = q.dco_f0_hz + q.kdco_hz * (64 - q.dco_fine0);
    const double s = n * q.f_ref_hz / (f_law64 * (1 + kb * q.dco_band) / (1 + kb * (q.dco_band + bq)));
    return cold(q, n, s, theta0, info, [&](Loop& loop, Outcome& o) {
      const uint32_t codes = loop.read(kCodes);
      const int rr = (codes >> 12) & 3, bb = (codes >> 8) & 15;
      const double ft = n * q.f_ref_hz, fb = loop.table(rr, bb, 4, 64);
      const int other = fb > ft ? bb + 1 : bb - 1;  // other bracketing band
      if (other >= 0 && other <= 15)
        o.need(std::fabs(fb - ft) <= std::fabs(loop.table(rr, other, 4, 64) - ft),
               "band " + std::to_string(bb) + " kept, band " + std::to_string(other) + " is nearer");
    });
  }

  if (c.kind == "temp_ramp") return temp_ramp(p, c, n, info);

  if (c.kind == "tdc_step") {  // G and bandwidth, TDC step scaled beyond 1.2 ns
    Params q = p;
    const double lsb = p.tdc_lsb_s, s = p.pfd_stretch_s(), d12 = (1.2e-9 + s) / lsb;
    q.tdc_table.on = true;
    q.tdc_table.interval_s = {0.0, 1.2e-9, 4.5e-9};
    q.tdc_table.d = {s / lsb, d12, d12 + 3.3e-9 / (c.get("step", 1.0) * lsb)};
    return cold(q, n, sn, 0.5, info, [&](Loop& loop, Outcome& o) {
      loop.run_to(loop.cycle() + kBwSettle);
      Bw bw{};
      try {
        bw = sweep(loop, lsb, false);
      } catch (const std::exception& e) {
        o.need(false, std::string("bandwidth: ") + e.what());
        return;
      }
      o.need(bw.min_interval_ps > 0, "the PFD's interval changed sign under the modulation: bandwidth void");
      o.need(bw.bw_mhz >= kBwMin && bw.bw_mhz <= kBwMax, "bandwidth " + std::to_string(bw.bw_mhz) + " MHz");
      char buf[120];
      std::snprintf(buf, sizeof buf, "; TDC rows %.3f %.3f %.3f; bw %.3f MHz, peaking %.2f dB", q.tdc_table.d[0],
                    q.tdc_table.d[1], q.tdc_table.d[2], bw.bw_mhz, bw.peaking_db);
      *info += buf;
    });
  }

  if (c.kind == "no_band") {
    Loop loop(p, pre, 0.5, c.get("table", 1.0) * sn, cs);
    Outcome o;
    const Run r = run_to_lock(loop, 0);
    const uint32_t st = loop.read(kStatus);
    o.need(r.lock < 0 && r.state == kFail, "state " + std::to_string(r.state) + ", lock at " + std::to_string(r.lock));
    o.need((st & 4) && !(st & 1), "cal_fail without lock");
    *info = "FAIL after " + std::to_string(loop.cycle()) + " cycles";
    return o;
  }

  if (c.kind == "relock") {  // jump from lock
    const double f = c.get("jump", 1.0);
    Loop loop(p, pre, 0.5, sn, cs);
    Outcome o;
    Run r = run_to_lock(loop, 0);
    o.need(r.lock >= 0, "no first lock");
    if (r.lock < 0) return o;
    loop.run_to(r.lock + 100);
    const uint32_t c0 = loop.read(kCodes);
    const long kj = loop.cycle();
    loop.jump(f);
    long k = kj + 1;
    for (; k < kj + 200; ++k) {  // lol
      loop.run_to(k);
      if (loop.log()[k].lol) break;
    }
    o.need(loop.log()[std::min(k, kj + 199)].lol, "no lol after the jump");
    const Run r2 = run_to_lock(loop, k + 1);
    o.need(r2.lock >= 0, "no relock (state " + std::to_string(r2.state) + ")");
    if (r2.lock < 0) return o;
    const double us = (r2.lock - kj) * p.t_ref() * 1e6;
    o.need(us <= 20.0, "relock after " + std::to_string(us) + " us");
    o.need(loop.log()[r2.lock].lol, "lol not sticky");
    const uint32_t c1 = loop.read(kCodes);
    if (c.get("new_range", 0) != 0)
      o.need(((c1 >> 12) & 3) != ((c0 >> 12) & 3), "the same range after the jump");
    char buf[120];
    std::snprintf(buf, sizeof buf, "relock %.2f us, range %u band %u -> range %u band %u", us, (c0 >> 12) & 3,
                  (c0 >> 8) & 15, (c1 >> 12) & 3, (c1 >> 8) & 15);
    *info = buf;
    return o;
  }

  if (c.kind == "drift") {  // drift from lock
    ColdStart cd = cs;
    if (c.v.count("trk_lsb")) cd.kt = c.get("trk_lsb", 11) * p.kdco_hz / p.dco_f0_hz;
    cd.trkstep_reset = c.get("reset_trkstep", 0) != 0;
    Loop loop(p, pre, 0.5, sn, cd);
    Outcome o;
    const Run r = run_to_lock(loop, 0);
    o.need(r.lock >= 0, "no lock");
    if (r.lock < 0) return o;
    loop.run_to(r.lock + 100);
    const int t0 = (loop.read(kCodes) >> 16) & 7;
    const long k0 = loop.cycle(), cycles = std::lround(c.get("cycles", 1));
    const double total = c.get("total", 1.0), step = std::pow(total, 1.0 / cycles);
    bool lol = false;
    int e_max = 0;
    for (long k = k0 + 1; k <= k0 + cycles; ++k) {
      loop.jump(step);
      loop.run_to(k);
      lol |= loop.log()[k].lol;
      if (loop.log()[k].valid) e_max = std::max(e_max, std::abs(loop.log()[k].e));
    }
    const int t1 = (loop.read(kCodes) >> 16) & 7;
    // slower table: code steps up
    o.need(total < 1 ? t1 > t0 : t1 < t0, "the tracking code did not step toward the drift");
    o.need(!lol, "lol while drifting");
    char buf[200];
    std::snprintf(buf, sizeof buf, "step %.1f LSB, TRKSTEP %.1f LSB: tracking code %d -> %d, max |e| %d, fine at the end %u",
                  cd.kt * p.dco_f0_hz / p.kdco_hz, (loop.read(0x28) & 0xFFFF) / 256.0, t0, t1, e_max,
                  loop.read(kCodes) & 127);
    *info = buf;
    return o;
  }

  if (c.kind == "fstep") {  // frequency step from lock
    Loop loop(p, pre, 0.5, sn, cs);
    Outcome o;
    const Run r = run_to_lock(loop, 0);
    o.need(r.lock >= 0, "no lock");
    if (r.lock < 0) return o;
    loop.run_to(r.lock + 200);
    const uint32_t codes = loop.read(kCodes);
    const int rr = (codes >> 12) & 3, bb = (codes >> 8) & 15, tt = (codes >> 16) & 7, ff = codes & 127;
    const double f_now = loop.table(rr, bb, tt, ff), k_lsb = loop.table(rr, bb, tt, ff + 1) - f_now;
    const double lsb = c.get("lsb", 0);
    const long k0 = loop.cycle(), hold = std::lround(c.get("hold", 1000));
    loop.jump(1 + lsb * k_lsb / f_now);
    bool lol = false;
    int e_min = 0, e_max = 0, jump = 0;
    for (long k = k0 + 1; k <= k0 + hold; ++k) {
      loop.run_to(k);
      const auto& now = loop.log()[k];
      const auto& before = loop.log()[k - 1];
      lol |= now.lol;
      if (now.valid) {
        e_min = std::min(e_min, now.e);
        e_max = std::max(e_max, now.e);
        if (before.valid) jump = std::max(jump, std::abs(now.e - before.e));
      }
    }
    o.need(!lol, "lol after the step");
    o.need(jump <= 10, "e jumped by " + std::to_string(jump) + " TDC LSB between two readings");
    o.need(loop.log()[k0 + hold].lock && loop.state() == kLocked, "not locked at the end");
    char buf[160];
    std::snprintf(buf, sizeof buf, "%+.0f fine LSB at fine %d: e from %d to %d over %ld cycles, largest step %d", lsb,
                  ff, e_min, e_max, hold, jump);
    *info = buf;
    return o;
  }

  if (c.kind == "retry") {  // TRACK timeouts
    Loop loop(p, pre, 0.5, sn, cs);
    Outcome o;
    // Step the reference's phase as well as tightening LOCKCFG: a noiseless loop settles to e = 0 exactly (the tt
    // plant's relock does) and would lock even at tolerance 0.
    const double lsb = p.tdc_lsb_s;
    bool held = false, tracking = false;
    loop.phi = [&held, &tracking, lsb](long k) { return (held && tracking && (k / 50) % 2) ? lsb : 0.0; };
    const auto hold_off = [&](bool on) {
      loop.bus_write(kLockcfg, on ? kLockcfgNever : kLockcfgDefault);
      held = on;
    };
    hold_off(true);  // from BIAS on
    int timeouts = 0, locks = 0, prev = loop.state();
    bool failed = false, jumped = false;
    long k_end = -1;
    for (long k = loop.cycle() + 1; k < 12000 && k_end < 0; ++k) {
      loop.run_to(k);
      const int st = loop.state();
      tracking = st == kTrack;
      if (prev == kTrack && st == kLost) {  // timeout
        ++timeouts;
        hold_off(false);
      }
      if (prev != kLocked && st == kLocked) {
        ++locks;
        if (locks == 1) {  // hold off again and jump
          hold_off(true);
          loop.jump(1.04);
          jumped = true;
        } else {
          k_end = loop.cycle() + 100;
        }
      }
      failed |= st == kFail;
      if (failed) break;
      prev = loop.state();
    }
    if (k_end > 0) loop.run_to(k_end);
    o.need(jumped, "the first calibration did not lock");
    o.need(timeouts == 2, std::to_string(timeouts) + " TRACK timeouts seen, not 2");
    o.need(!failed, "FAIL after a TRACK timeout");
    o.need(locks == 2 && loop.state() == kLocked, "not locked again after the second timeout");
    *info = std::to_string(timeouts) + " TRACK timeouts, " + std::to_string(locks) + " locks, state " +
            std::to_string(loop.state());
    return o;
  }

  if (c.kind == "relock_trk") {  // RANGE from t = 4
    Loop loop(p, pre, 0.5, sn, cs);
    Outcome o;
    const Run r = run_to_lock(loop, 0);
    o.need(r.lock >= 0, "no lock");
    if (r.lock < 0) return o;
    loop.run_to(r.lock + 100);
    const long k0 = loop.cycle(), cycles = std::lround(c.get("cycles", 1));
    const double step = std::pow(c.get("total", 1.0), 1.0 / cycles);
    for (long k = k0 + 1; k <= k0 + cycles; ++k) {
      loop.jump(step);
      loop.run_to(k);
    }
    const int t_before = (loop.read(kCodes) >> 16) & 7;
    o.need(t_before != 4, "the drift left the tracking code at 4");
    const long kj = loop.cycle();
    loop.jump(c.get("jump", 1.0));
    int t_range = -1;
    long k_lock = -1;
    for (long k = kj + 1; k < kj + 3000 && k_lock < 0; ++k) {
      loop.run_to(k);
      const int st = loop.state();
      if (st == kRange && t_range < 0) t_range = (loop.read(kCodes) >> 16) & 7;
      if (st == kLocked && t_range >= 0) k_lock = k;
      if (st == kFail) break;
    }
    o.need(t_range >= 0, "the relock did not go through RANGE");
    o.need(t_range == 4, "RANGE started at tracking code " + std::to_string(t_range) + ", not 4");
    o.need(k_lock > 0 && (k_lock - kj) * p.t_ref() * 1e6 <= 20.0, "no relock within 20 us");
    char buf[160];
    std::snprintf(buf, sizeof buf, "tracking code %d before the jump, %d when RANGE starts; relock %.2f us", t_before,
                  t_range, k_lock > 0 ? (k_lock - kj) * p.t_ref() * 1e6 : -1.0);
    *info = buf;
    return o;
  }

  // divn_enabled
  Loop loop(p, pre, 0.5, sn, cs);
  Outcome o;
  const int w = static_cast<int>(c.get("write", 0));
  o.need(loop.try_write(kDivn, w), "DIVN written while enabled was taken");
  o.need(static_cast<int>(loop.read(kDivn) & 31) == n, "DIVN changed");
  *info = "pslverr, DIVN stays " + std::to_string(n);
  return o;
}

}  // namespace

int main(int argc, char** argv) {
  std::string root;
  std::vector<std::string> files;
  for (int i = 1; i < argc; ++i) {
    if (std::string(argv[i]) == "--root" && i + 1 < argc)
      root = argv[++i];
    else
      files.push_back(argv[i]);
  }
  if (root.empty() || files.empty()) {
    std::fprintf(stderr, "usage: yl_logic --root DIR CASEFILE...\n");
    return 2;
  }
  try {
    std::vector<std::unique_ptr<Plant>> plants;
    std::vector<CaseSpec> specs;
    for (const auto& f : files) read_plant(root, f, &plants, &specs);
    std::map<std::string, const Params*> by_tag;
    for (const auto& pl : plants) {
      if (by_tag.count(pl->tag)) throw std::runtime_error("plant " + pl->tag + " given twice");
      by_tag[pl->tag] = &pl->p;
    }
    std::set<std::string> names;
    for (const auto& c : specs)
      if (!names.insert(c.plant + "." + c.name).second) bad(c.where, "case " + c.name + " repeated");

    int fails = 0, misses = 0;
    for (const auto& c : specs) {
      std::string info;
      Outcome o;
      try {
        o = run_case(*by_tag[c.plant], c, &info);
      } catch (const std::exception& e) {
        o.ok = false;
        o.detail = e.what();
      }
      if (!o.ok) ++(c.miss.empty() ? fails : misses);
      std::printf("logic case %-16s %s  %s%s%s", (c.plant + "." + c.name).c_str(),
                  o.ok ? "ok  " : (c.miss.empty() ? "FAIL" : "MISS"), info.c_str(), o.ok ? "" : "  -- ",
                  o.detail.c_str());
      if (!c.miss.empty()) std::printf("  (listed miss: %s)", c.miss.c_str());
      std::printf("\n");
    }
    std::printf("cases = %zu\n", specs.size());
    std::printf("failures = %d\n", fails);
    std::printf("listed_misses = %d\n", misses);
    return 0;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "yl_logic: %s\n", e.what());
    return 1;
  }
}
