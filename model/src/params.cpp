// -----------------------------------------------------------------------------------------------------------------
// params.cpp   a corner's model parameters, read and checked
// -----------------------------------------------------------------------------------------------------------------
#include "params.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace {

constexpr double kGainReachS = 4.5e-9;  // the TDC table reaches this interval: GAIN's +-16-code windows see -4.2 to
                                        // +3.1 ns at tt

std::string trim(const std::string& s) {
  const auto a = s.find_first_not_of(" \t\r");
  if (a == std::string::npos) return "";
  const auto b = s.find_last_not_of(" \t\r");
  return s.substr(a, b - a + 1);
}

[[noreturn]] void fail(const std::string& path, int line, const std::string& what) {
  std::ostringstream m;
  m << "parameter file " << path;
  if (line > 0) m << ", line " << line;
  m << ": " << what;
  throw ParamError(m.str());
}

// ---- the measured tables ---------------------------------------------------------------------------------------
struct RawTable {
  std::string name;
  int line = 0;                           // the table's header
  std::vector<std::vector<double>> rows;
  std::vector<int> row_line;
};

const std::map<std::string, std::vector<std::string>>& table_columns() {
  static const std::map<std::string, std::vector<std::string>> c = {
      {"dco_coarse",   {"range", "band", "fine", "f_mhz"}},
      {"dco_fine",     {"fine", "f_mhz"}},
      {"dco_track",    {"trk", "f_mhz"}},
      {"tdc_transfer", {"interval_ns", "d_lsb"}},
  };
  return c;
}

std::vector<std::string> words(const std::string& s) {
  std::istringstream in(s);
  std::vector<std::string> w;
  for (std::string x; in >> x;) w.push_back(x);
  return w;
}

std::string joined(const std::vector<std::string>& w, size_t from = 0) {
  std::string s;
  for (size_t i = from; i < w.size(); ++i) s += (i > from ? " " : "") + w[i];
  return s;
}

// an integer code of a table's column, lo..hi
int code_of(const std::string& path, const RawTable& t, size_t row, size_t col, int lo, int hi) {
  const double v = t.rows[row][col];
  const std::string name = table_columns().at(t.name)[col];
  if (v != std::floor(v) || v < lo || v > hi)
    fail(path, t.row_line[row], "table " + t.name + ": " + name + " must be an integer " + std::to_string(lo) +
                                    ".." + std::to_string(hi));
  return static_cast<int>(v);
}

double positive_hz(const std::string& path, const RawTable& t, size_t row) {
  const double f = t.rows[row].back();
  if (!(f > 0)) fail(path, t.row_line[row], "table " + t.name + ": f_mhz must be positive");
  return f * 1e6;
}

void build_dco(const std::string& path, Params& p, const std::map<std::string, RawTable>& tables) {
  const bool coarse = tables.count("dco_coarse"), curve = tables.count("dco_fine"), trk = tables.count("dco_track");
  if (!coarse && !curve && !trk) return;
  if (!coarse) fail(path, 0, "table dco_coarse is needed with the other DCO tables");
  if (!curve) fail(path, 0, "table dco_fine is needed with table dco_coarse (the fine curve about the locked code)");
  DcoTable& d = p.dco_table;
  d.r0 = p.dco_range;
  d.b0 = p.dco_band;
  // dco_coarse: f at fine 0 and 127
  const RawTable& c = tables.at("dco_coarse");
  for (size_t i = 0; i < c.rows.size(); ++i) {
    const int r = code_of(path, c, i, 0, 0, 3), b = code_of(path, c, i, 1, 0, 15), f = code_of(path, c, i, 2, 0, 127);
    if (f != 0 && f != 127)
      fail(path, c.row_line[i], "table dco_coarse: fine must be 0 or 127 (the curve goes in table dco_fine)");
    double& slot = d.edge_hz[r][b][f == 127];
    if (!std::isnan(slot))
      fail(path, c.row_line[i], "table dco_coarse: range " + std::to_string(r) + " band " + std::to_string(b) +
                                    " fine " + std::to_string(f) + " given twice");
    slot = positive_hz(path, c, i);
  }
  auto name = [](int r, int b) { return "range " + std::to_string(r) + " band " + std::to_string(b); };
  for (int r = 0; r < 4; ++r)
    for (int b = 0; b < 16; ++b) {
      const bool lo = !std::isnan(d.edge_hz[r][b][0]), hi = !std::isnan(d.edge_hz[r][b][1]);
      if (lo != hi) fail(path, 0, "table dco_coarse: " + name(r, b) + " has fine " + (lo ? "0" : "127") +
                                      " but not " + (lo ? "127" : "0"));
      if (!lo && (b == 0 || b == 15))
        fail(path, 0, "table dco_coarse lacks " + name(r, b) + " (every range at bands 0 and 15: the range search)");
      if (!lo && r == d.r0)
        fail(path, 0, "table dco_coarse lacks " + name(r, b) + " (every band of the locked range, dco_range)");
    }
  for (int x = 0; x < 2; ++x)
    if (d.edge_hz[d.r0][0][x] == d.edge_hz[d.r0][15][x])
      fail(path, 0, "table dco_coarse: the locked range's bands 0 and 15 read the same frequency");
  // dco_fine: the locked band's curve, between its fine 0 and 127 from dco_coarse
  const RawTable& k = tables.at("dco_fine");
  if (k.rows.size() < 2) fail(path, k.line, "table dco_fine: at least two rows");
  d.law_fine = {0.0};
  d.law_hz = {d.edge_hz[d.r0][d.b0][0]};
  bool bracket = false;
  for (size_t i = 0; i < k.rows.size(); ++i) {
    const int f = code_of(path, k, i, 0, 1, 126);
    if (f <= d.law_fine.back())
      fail(path, k.row_line[i], "table dco_fine: the fine codes must rise (fine 0 and 127 are in dco_coarse)");
    const double hz = positive_hz(path, k, i);
    if (i > 0 && (d.law_hz.back() - p.dco_f0_hz) * (hz - p.dco_f0_hz) <= 0) bracket = true;
    d.law_fine.push_back(f);
    d.law_hz.push_back(hz);
  }
  if (!bracket) fail(path, k.line, "table dco_fine: no two rows bracket dco_f0_mhz (the curve about the locked code)");
  d.law_fine.push_back(127.0);
  d.law_hz.push_back(d.edge_hz[d.r0][d.b0][1]);
  if (!(d.law_hz.back() > d.law_hz.front()))
    fail(path, 0, "table dco_coarse: the locked band's fine 127 is not above its fine 0");
  // dco_track: the tracking code's frequency
  if (trk) {
    const RawTable& t = tables.at("dco_track");
    if (t.rows.size() < 2) fail(path, t.line, "table dco_track: at least two rows");
    bool four = false;
    for (size_t i = 0; i < t.rows.size(); ++i) {
      const int code = code_of(path, t, i, 0, 0, 7);
      if (!d.trk_code.empty() && code <= d.trk_code.back())
        fail(path, t.row_line[i], "table dco_track: the tracking codes must rise");
      four |= code == 4;
      d.trk_code.push_back(code);
      d.trk_hz.push_back(positive_hz(path, t, i));
    }
    if (!four) fail(path, t.line, "table dco_track: no row at tracking code 4 (where the other tables are)");
  }
  d.on = true;
}

void build_tdc(const std::string& path, Params& p, const std::map<std::string, RawTable>& tables) {
  if (!tables.count("tdc_transfer")) return;
  const RawTable& t = tables.at("tdc_transfer");
  TdcTable& q = p.tdc_table;
  if (t.rows.size() < 2) fail(path, t.line, "table tdc_transfer: at least two rows");
  for (size_t i = 0; i < t.rows.size(); ++i) {
    const double iv = t.rows[i][0] * 1e-9, d = t.rows[i][1];
    if (iv < 0) fail(path, t.row_line[i], "table tdc_transfer: interval_ns must be >= 0 (|t_div - t_ref|)");
    if (!q.interval_s.empty() && iv <= q.interval_s.back())
      fail(path, t.row_line[i], "table tdc_transfer: the intervals must rise");
    if (d <= 0 || (!q.d.empty() && d <= q.d.back()))
      fail(path, t.row_line[i], "table tdc_transfer: d_lsb must be positive and rise with the interval");
    q.interval_s.push_back(iv);
    q.d.push_back(d);
  }
  if (q.interval_s.front() > std::fabs(p.lock_offset_s))
    fail(path, t.line, "table tdc_transfer: its first interval lies above lock_offset_ps (the locked reading)");
  if (q.interval_s.back() < kGainReachS * (1 - 1e-9))
    fail(path, t.line, "table tdc_transfer: its last interval lies below 4.5 ns (GAIN's windows)");
  if (std::isnan(q.locked_interval(p.phoff)))
    fail(path, t.line, "table tdc_transfer: D does not reach PHOFF at an interval >= 0");
  q.on = true;
}

}  // namespace

// ---- interpolation -----------------------------------------------------------------------------------------------
double interp(const std::vector<double>& x, const std::vector<double>& y, double at) {
  const size_t n = x.size();
  size_t i = static_cast<size_t>(std::upper_bound(x.begin(), x.end(), at) - x.begin());
  i = std::min(std::max<size_t>(i, 1), n - 1);  // the segment x[i - 1] .. x[i]
  return y[i - 1] + (y[i] - y[i - 1]) * (at - x[i - 1]) / (x[i] - x[i - 1]);
}

double DcoTable::locked(double fine) const { return interp(law_fine, law_hz, fine); }

double DcoTable::shape(double fine) const {
  return (locked(fine) - law_hz.front()) / (law_hz.back() - law_hz.front());
}

double DcoTable::edge(int r, int b, int x) const {
  if (measured(r, b)) return edge_hz[r][b][x];
  int b1 = b, b2 = b;  // the measured bands that bracket b (0 and 15 always are)
  while (!measured(r, b1)) --b1;
  while (!measured(r, b2)) ++b2;
  const double u = 1 / edge_hz[r0][b][x], u1 = 1 / edge_hz[r0][b1][x], u2 = 1 / edge_hz[r0][b2][x];
  const double w = u2 != u1 ? (u - u1) / (u2 - u1) : static_cast<double>(b - b1) / (b2 - b1);
  const double v1 = 1 / edge_hz[r][b1][x], v2 = 1 / edge_hz[r][b2][x];
  return 1 / (v1 + w * (v2 - v1));
}

double DcoTable::f_hz(int r, int b, double fine) const {
  if (r < 0 || r > 3 || b < 0 || b > 15 || !(fine >= 0 && fine <= 127))
    throw std::runtime_error("DCO table: range " + std::to_string(r) + " band " + std::to_string(b) + " fine " +
                             std::to_string(fine) + " is outside the codes");
  if (r == r0 && b == b0) return locked(fine);
  const double f0 = edge(r, b, 0), f127 = edge(r, b, 1);
  return f0 + (f127 - f0) * shape(fine);
}

double DcoTable::track_ratio(int t) const {
  if (!has_track()) throw std::runtime_error("DCO table: no dco_track table");
  if (t < 0 || t > 7) throw std::runtime_error("DCO table: tracking code " + std::to_string(t) + " outside 0..7");
  return interp(trk_code, trk_hz, t) / interp(trk_code, trk_hz, 4);
}

double DcoTable::solve(int r, int b, double ratio, double f_target, double hint) const {
  double best = NAN;
  for (size_t i = 0; i + 1 < law_fine.size(); ++i) {
    const double fa = ratio * f_hz(r, b, law_fine[i]), fb = ratio * f_hz(r, b, law_fine[i + 1]);
    if ((fa - f_target) * (fb - f_target) > 0 || fa == fb) continue;
    const double x = law_fine[i] + (f_target - fa) / (fb - fa) * (law_fine[i + 1] - law_fine[i]);
    if (std::isnan(best) || std::fabs(x - hint) < std::fabs(best - hint)) best = x;
  }
  return best;
}

double TdcTable::locked_interval(int phoff) const {
  const size_t n = d.size();
  const double ph = phoff;
  size_t i = static_cast<size_t>(std::upper_bound(d.begin(), d.end(), ph) - d.begin());
  i = std::min(std::max<size_t>(i, 1), n - 1);  // D rises: the segment that holds PHOFF, or an end segment
  const double iv = interval_s[i - 1] + (ph - d[i - 1]) * (interval_s[i] - interval_s[i - 1]) / (d[i] - d[i - 1]);
  return iv >= 0 ? iv : NAN;
}

double TdcTable::step_s(double interval) const {
  const size_t n = interval_s.size();
  const double at = std::fabs(interval);
  size_t i = static_cast<size_t>(std::upper_bound(interval_s.begin(), interval_s.end(), at) - interval_s.begin());
  i = std::min(std::max<size_t>(i, 1), n - 1);
  return (interval_s[i] - interval_s[i - 1]) / (d[i] - d[i - 1]);
}

Params read_params(const std::string& path) {
  // key, unit scale to SI, target
  Params p{};
  p.path = path;
  double dco_range = NAN, dco_band = NAN, phoff = NAN, noise_seed = NAN, noise = 1;
  struct Key { const char* name; double scale; double* dst; bool integer; };
  const Key keys[] = {
      {"f_ref_mhz", 1e6, &p.f_ref_hz, false},
      {"dco_range", 1, &dco_range, true},
      {"dco_band", 1, &dco_band, true},
      {"dco_fine0", 1, &p.dco_fine0, false},
      {"dco_f0_mhz", 1e6, &p.dco_f0_hz, false},
      {"kdco_mhz", 1e6, &p.kdco_hz, false},
      {"dac_settle_ns", 1e-9, &p.dac_settle_s, false},
      {"div_delay_ns", 1e-9, &p.div_delay_s, false},
      {"tdc_lsb_ps", 1e-12, &p.tdc_lsb_s, false},
      {"lock_offset_ps", 1e-12, &p.lock_offset_s, false},
      {"phoff", 1, &phoff, true},
      {"st_delay_ns", 1e-9, &p.st_delay_s, false},
      {"dco_pn_white_dbc_1mhz", 1, &p.dco_pn_white_dbc_1mhz, false},
      {"dco_pn_flicker_corner_hz", 1, &p.dco_pn_flicker_corner_hz, false},
      {"ref_jitter_ps", 1e-12, &p.ref_jitter_s, false},
      {"noise_seed", 1, &noise_seed, true},
      {"noise", 1, &noise, true},  // optional: 0 for a noiseless parameter set (no noise key then; jitter refuses it)
  };
  const std::set<std::string> noise_keys = {"dco_pn_white_dbc_1mhz", "dco_pn_flicker_corner_hz", "ref_jitter_ps",
                                            "noise_seed"};
  std::ifstream in(path);
  if (!in) fail(path, 0, "cannot be read");
  std::set<std::string> seen;
  std::map<std::string, RawTable> tables;
  RawTable* open = nullptr;  // the table whose rows are being read
  std::string raw;
  int n = 0;
  while (std::getline(in, raw)) {
    ++n;
    const std::string line = trim(raw.substr(0, raw.find('#')));
    if (line.empty()) continue;
    const auto w = words(line);
    if (open) {  // a row of numbers, or the table's end
      if (w.size() == 1 && w[0] == "end") {
        open = nullptr;
        continue;
      }
      const auto& cols = table_columns().at(open->name);
      if (w.size() != cols.size())
        fail(path, n, "table " + open->name + ": a row of " + std::to_string(cols.size()) + " numbers (" +
                          joined(cols) + ") expected, found \"" + line + "\"");
      std::vector<double> row;
      for (size_t i = 0; i < w.size(); ++i) {
        char* end = nullptr;
        const double v = std::strtod(w[i].c_str(), &end);
        if (*end != '\0' || !std::isfinite(v))
          fail(path, n, "table " + open->name + ": " + cols[i] + " is not a number: \"" + w[i] + "\"");
        row.push_back(v);
      }
      open->rows.push_back(row);
      open->row_line.push_back(n);
      continue;
    }
    if (w[0] == "table") {
      if (w.size() < 2) fail(path, n, "a table needs its name and columns");
      const auto c = table_columns().find(w[1]);
      if (c == table_columns().end()) fail(path, n, "unknown table \"" + w[1] + "\"");
      if (tables.count(w[1])) fail(path, n, "table \"" + w[1] + "\" given twice");
      if (joined(w, 2) != joined(c->second))
        fail(path, n, "table " + w[1] + ": columns \"" + joined(c->second) + "\" expected, found \"" + joined(w, 2) +
                          "\"");
      open = &tables[w[1]];
      open->name = w[1];
      open->line = n;
      continue;
    }
    if (w.size() == 1 && w[0] == "end") fail(path, n, "'end' outside a table");
    const auto eq = line.find('=');
    if (eq == std::string::npos) fail(path, n, "no '=' in \"" + line + "\"");
    const std::string key = trim(line.substr(0, eq));
    const std::string val = trim(line.substr(eq + 1));
    const Key* k = nullptr;
    for (const auto& c : keys)
      if (key == c.name) k = &c;
    if (!k) fail(path, n, "unknown key \"" + key + "\"");
    if (seen.count(key)) fail(path, n, "key \"" + key + "\" given twice");
    char* end = nullptr;
    const double v = std::strtod(val.c_str(), &end);
    if (val.empty() || *end != '\0' || !std::isfinite(v))
      fail(path, n, "value of \"" + key + "\" is not a number: \"" + val + "\"");
    if (k->integer && v != std::floor(v)) fail(path, n, "value of \"" + key + "\" is not an integer");
    *k->dst = v * k->scale;
    seen.insert(key);
  }
  if (open) fail(path, open->line, "table \"" + open->name + "\" has no 'end'");
  if (noise != 0 && noise != 1) fail(path, 0, "noise must be 0 or 1");
  p.noise_on = noise == 1;
  for (const auto& c : keys) {
    const std::string name = c.name;
    if (name == "noise") continue;
    const bool needed = p.noise_on || !noise_keys.count(name);
    if (needed && !seen.count(name)) fail(path, 0, "missing key \"" + name + "\"");
    if (!needed && seen.count(name)) fail(path, 0, "key \"" + name + "\" given with noise = 0");
  }
  p.dco_range = static_cast<int>(dco_range);
  p.dco_band = static_cast<int>(dco_band);
  p.phoff = static_cast<int>(phoff);
  // plausibility: a figure outside these bounds is a garbled file, not a corner
  auto need = [&](bool ok, const char* what) { if (!ok) fail(path, 0, what); };
  need(p.f_ref_hz > 0, "f_ref_mhz must be positive");
  need(p.dco_range >= 0 && p.dco_range <= 3, "dco_range must be 0..3");
  need(p.dco_band >= 0 && p.dco_band <= 15, "dco_band must be 0..15");
  need(p.dco_fine0 >= 0 && p.dco_fine0 <= 127, "dco_fine0 must be 0..127");
  need(p.dco_f0_hz > 0 && p.kdco_hz > 0, "dco_f0_mhz and kdco_mhz must be positive");
  need(p.dac_settle_s > 0, "dac_settle_ns must be positive");
  need(p.div_delay_s >= 0 && p.st_delay_s > 0, "div_delay_ns must be >= 0, st_delay_ns > 0");
  need(p.tdc_lsb_s > 0, "tdc_lsb_ps must be positive");
  need(p.phoff >= 0 && p.phoff <= 63, "phoff must be 0..63");
  if (p.noise_on) {
    need(p.dco_pn_white_dbc_1mhz > -200 && p.dco_pn_white_dbc_1mhz < -40,
         "dco_pn_white_dbc_1mhz must lie in -200..-40 dBc/Hz");
    need(p.dco_pn_flicker_corner_hz >= 0 && p.dco_pn_flicker_corner_hz < 1e9,
         "dco_pn_flicker_corner_hz must be 0..1e9");
    need(p.ref_jitter_s >= 0 && p.ref_jitter_s < 1e-9, "ref_jitter_ps must be 0..1000");
    need(noise_seed >= 0 && noise_seed < 9.0e15, "noise_seed must be a non-negative integer");
    p.noise_seed = static_cast<long>(noise_seed);
  }
  need(p.pfd_stretch_s() > 0, "phoff x tdc_lsb_ps - lock_offset_ps (the PFD's stretch) must be positive");
  build_dco(path, p, tables);
  build_tdc(path, p, tables);
  return p;
}
