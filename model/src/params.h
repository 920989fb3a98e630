// -----------------------------------------------------------------------------------------------------------------
// params.h   a corner's model parameters
// -----------------------------------------------------------------------------------------------------------------
// params: a corner's model parameters from a plain text file, one "key = value" a line, '#' starts a comment.
// Every key the model needs must be there exactly once, with a number; an unknown key, a repeated key, a line
// without '=' or a value that is not a number fails with a message that names the file and line.
//
// The measured tables (optional, each at most once) follow the keys as blocks:
//   table NAME COLUMN ...        the table's name and its columns, exactly as listed below
//   number number ...            one row a line, one number a column
//   end
// A row with the wrong count of numbers, a number out of its column's range, a repeated row, an unknown table, a
// table given twice or one without its end fails, as does a set of tables that lacks what the cold start reads:
//   dco_coarse   range band fine f_mhz   f at fine 0 and 127: every range at bands 0 and 15, the locked range
//                                        (dco_range) at every band; more bands of other ranges may be given
//   dco_fine     fine f_mhz              the locked band's fine curve about the code for dco_f0_mhz (codes 1..126,
//                                        rising, two of them bracketing dco_f0_mhz); needs dco_coarse and is
//                                        needed by it
//   dco_track    trk f_mhz               the tracking code's frequency in the locked band (codes rising, 4 among
//                                        them); optional: without it the tracking step is the cold start's nominal
//   tdc_transfer interval_ns d_lsb       the mean reading D against the PFD's interval |t_div - t_ref| (rising in
//                                        both, from at most lock_offset_ps to at least 4.5 ns)
// The DCO tables are at tracking code 4 (the sequencer's start) but dco_track.
#pragma once
#include <cmath>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

struct ParamError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Piecewise-linear interpolation through (x, y), x rising; beyond the ends the end segment's line
double interp(const std::vector<double>& x, const std::vector<double>& y, double at);

// The measured DCO (tables dco_coarse, dco_fine, dco_track). f(range, band, tracking, fine):
//   locked band (r0, b0):  L(fine), linear in the fine code between the measured codes (0, the curve, 127)
//   any other band:        f(r, b, 0) + (f(r, b, 127) - f(r, b, 0)) S(fine),  S = (L - L(0)) / (L(127) - L(0))
//   a band not measured:   1/f linear in the locked range's 1/f between the measured bands that bracket it
//                          (1/f is near linear in the band's capacitance; every band of range r0 is measured)
//   tracking t:            times F(t) / F(4), F linear between the measured codes, the end segment's line beyond
struct DcoTable {
  DcoTable() { for (auto& r : edge_hz) for (auto& b : r) b[0] = b[1] = NAN; }
  bool on = false;
  int r0 = -1, b0 = -1;                  // the locked range and band
  double edge_hz[4][16][2];              // f at fine 0 and 127, NAN where not measured
  std::vector<double> law_fine, law_hz;  // the locked band's law: fine 0, the curve, 127
  std::vector<double> trk_code, trk_hz;  // the tracking codes measured (empty: none)

  double locked(double fine) const;                 // L(fine), Hz
  double shape(double fine) const;                  // S(fine): 0 at fine 0, 1 at fine 127
  double edge(int r, int b, int x) const;           // f at fine 0 (x = 0) or 127 (x = 1), measured or interpolated
  bool measured(int r, int b) const { return !std::isnan(edge_hz[r][b][0]); }
  double f_hz(int r, int b, double fine) const;     // at tracking code 4
  bool has_track() const { return !trk_code.empty(); }
  double track_ratio(int t) const;                  // F(t) / F(4)
  // the fine code (with fraction) for f_target in (r, b) with the tracking code's ratio: the crossing nearest hint
  // (the measured law need not be monotonic), or NAN
  double solve(int r, int b, double ratio, double f_target, double hint) const;
};

// The TDC's measured transfer (table tdc_transfer): the mean reading D (ring states) against the PFD's interval
// |t_div - t_ref|, linear between the measured intervals and on the end segments' lines beyond them (the ring sees
// the pulse alone, so the two signs share it).
struct TdcTable {
  bool on = false;
  std::vector<double> interval_s, d;
  double reading(double interval) const { return interp(interval_s, d, std::fabs(interval)); }
  double locked_interval(int phoff) const;           // the interval >= 0 at which D = phoff, NAN if none
  double step_s(double interval) const;              // the local step (s a state) of the segment that holds it
};

struct Params {
  std::string path;
  // reference
  double f_ref_hz;        // the crystal
  // DCO: the first cut's table is the locked band's local linear law f = f0 + K (fine - fine0)
  int dco_range;          // coarse range of the locked band
  int dco_band;           // capacitor band of the locked band
  double dco_fine0;       // fine code (with fraction) at f0
  double dco_f0_hz;       // f0
  double kdco_hz;         // K_DCO, Hz per fine LSB, at f0
  double dac_settle_s;    // the DAC's settling to 0.1 % after a range or band step (first-order lag)
  // divider, PFD and TDC
  double div_delay_s;     // DCO edge to divider output edge
  double tdc_lsb_s;       // gated ring's state delay
  double lock_offset_s;   // locked interval t_div - t_ref at which the mean reading D equals PHOFF
  int phoff;              // PHOFF register, TDC LSB
  double st_delay_s;      // en falling to the latch strobe st
  // noise (estimates; model/params/*.txt names each one's source run)
  double dco_pn_white_dbc_1mhz;     // free-running DCO: L(1 MHz) of the white (1/f^2) part, dBc/Hz
  double dco_pn_flicker_corner_hz;  // free-running DCO: the 1/f^3 corner (flicker equals white), 0 for none
  double ref_jitter_s;              // reference edge jitter, rms, white
  long noise_seed;                  // the noise generators' seed
  bool noise_on = true;             // false: a noiseless set (key noise = 0), which jitter and pn refuse
  // measured tables (optional; absent, the DCO is the first cut's law and the TDC has one step, tdc_lsb_ps)
  DcoTable dco_table;
  TdcTable tdc_table;

  // derived: the PFD's stretch, so that the locked interval plus the stretch is PHOFF LSB
  double pfd_stretch_s() const { return phoff * tdc_lsb_s - lock_offset_s; }
  double t_ref() const { return 1.0 / f_ref_hz; }
  // the TDC's step at the locked interval: the table's where it has one, else tdc_lsb_s
  double tdc_lsb_locked_s() const {
    return tdc_table.on ? tdc_table.step_s(tdc_table.locked_interval(phoff)) : tdc_lsb_s;
  }
};

Params read_params(const std::string& path);
