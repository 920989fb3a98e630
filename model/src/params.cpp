#include "params.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace {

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

}  // namespace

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
  std::string raw;
  int n = 0;
  while (std::getline(in, raw)) {
    ++n;
    const std::string line = trim(raw.substr(0, raw.find('#')));
    if (line.empty()) continue;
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
  return p;
}
