// -----------------------------------------------------------------------------------------------------------------
// blocks.h   the loop's analog blocks as event equations
// -----------------------------------------------------------------------------------------------------------------
// blocks: the loop's analog blocks as event-driven equations (Brandonisio and Kennedy, ch. 6: edges only).
// One short struct a block; times in s, DCO phase in DCO cycles (a rising DCO edge at every integer phase), TDC
// phase in ring states (TDC LSB).
//
// Noise (struct Noise): the random sources, seeded and fixed, added at the blocks' events. The DCO's phase noise is an
// estimate from the ring's impulse sensitivity function and .noise (benches/ring_pn.py); the reference's jitter is the
// plan's budget; the TDC's quantisation is the event model's own (Tdc below), with no added gating noise.
#pragma once
#include <cstdint>
#include <limits>
#include <random>
#include <vector>

#include "params.h"

constexpr double kNever = std::numeric_limits<double>::infinity();

// Noise hooks. A Noise is silent until configure() (noiseless runs: the bandwidth sweep, the step); configured, it
// adds, from seeded generators (a given seed gives the same run):
//  - DCO phase (free-running, Hajimiri's model as benches/ring_pn.py fits it): L(f) = L_w (f_m / f)^2 (1 + f_c / f),
//    L_w = L(f_m = 1 MHz) of the white part, f_c the 1/f^3 corner. In DCO cycles (Brandonisio and Kennedy, ch. 7):
//      white part: frequency noise of one-sided PSD S_w = 2 L_w f_m^2 (Hz^2/Hz), so the phase walks with
//        var(dtheta) = L_w f_m^2 dt over dt (cycles^2);
//      flicker part: frequency noise of PSD S_w f_c / f, as a sum of first-order (Ornstein-Uhlenbeck) processes y_i
//        with poles p_i two a decade (ratio r) from 1 kHz to min(max(10 f_c, 1 MHz), 5 MHz), each of PSD (c / p_i) / (1 +
//        (f / p_i)^2): their sum is c pi / (2 ln r) / f, so c = S_w f_c 2 ln r / pi; each y_i steps exactly over dt
//        and its integral over dt is taken by the trapezoid: dtheta += (y_old + y_new) / 2 dt.
//  - reference edge k: white jitter of ref_jitter_ps rms, a function of (seed, k) alone (the loop reads an edge's
//    time more than once).
//  - TDC pulse: 0. The gated ring's own jitter over a locked pulse (about 0.5 ns of a 7-stage ring) is not modelled.
// The DCO's noise acts where src/loop.cpp calls dco_phase: at each DCO edge that makes a divider edge (2M DCO cycles
// apart), so the model's DCO phase is sampled at f_ref, as the divider samples the transistors'.
struct Noise {
  bool on = false;
  double white_cyc2_per_s = 0;      // L_w f_m^2: var(dtheta) per second of the white part, cycles^2 / s
  double ref_sigma_s = 0;           // reference edge jitter, rms
  uint64_t seed = 0;
  std::vector<double> pole_hz, flick_y, flick_sd;  // flicker: poles, states (Hz), stationary rms (Hz)
  std::mt19937_64 rng;

  void configure(const Params& p, uint64_t seed_);
  double gauss();                                   // N(0, 1) from rng (Box-Muller)
  double dco_phase(double dt);                      // DCO cycles of random phase over dt
  double ref_edge(long k);                          // s of jitter on reference edge k
  double tdc_pulse() { return 0.0; }                // ring states of gating error on one pulse
};

// DCO: f(range, band, fine). With the measured table (Params::dco_table) f = s DcoTable::f_hz(range, band, fine) at
// the tracking code 4, any range and band; without it, the first cut's table is the locked band's local linear law
//   f = s (f0 + K (fine - fine0))
// with s = 1, or, for a target outside the locked band's span, s = f_target / f0 (K/f kept: stated by the caller).
// Fine steps act at once (the DAC settles within 2 ns); a range or band step leaves a lag d(t) that decays as
//   d(t) = d0 exp(-(t - t0) / tau),  tau = dac_settle / ln(1000)   (0.1 % of the step after dac_settle)
// Phase between events: theta(t) = theta0 + f_code (t - t0) + d0 tau (1 - exp(-(t - t0) / tau)).
struct Dco {
  const Params& p;
  double scale = 1.0;
  int range = -1, band = -1;
  double fine = 0;
  double f_code = 0;   // the code's frequency
  double d0 = 0;       // lag at t0
  double t0 = 0, theta0 = 0;
  double tau;

  explicit Dco(const Params& pp);
  double law(int r, int b, double fine_code) const;  // the table
  void set_code(double t, int r, int b, double fine_code);
  void set_f(double t, double f_hz, double lag_hz);   // the code's frequency from t on; lag_hz adds to the lag
  double phase(double t) const;
  double freq(double t) const;
  double time_of_phase(double theta) const;  // first t >= t0 with phase(t) = theta
  void advance(double t);                    // move t0 to t
};

// Divider N = 2 M (yl_div2 then yl_divn): held while rst; the first output edge after release comes on the
// (2M - 1)-th rising DCO edge, then one every 2M edges; output edge = DCO edge + div_delay.
struct Divider {
  const Params& p;
  int m = 10;
  bool held = true;
  double next_theta = kNever;  // DCO phase of the edge that makes the next output edge
  explicit Divider(const Params& pp) : p(pp) {}
  void hold() { held = true; next_theta = kNever; }
  void release(double theta_now);
  double fire();  // the DCO edge has come: returns the output edge's delay, schedules the next
};

// PFD (yl_pfd): two flip-flops with a delayed reset. en = UP or DN rises at the first edge and falls the stretch
// after the second (the reset); sign = 1 when the reference came first. rst clears both and holds en low; an edge
// that comes while the reset is pending is lost.
struct Pfd {
  const Params& p;
  bool rst = true;
  bool up = false, dn = false;
  bool ref_first = false;
  double t_en = 0;               // en rose
  double t_fall = kNever;        // en falls (the reset)
  explicit Pfd(const Params& pp) : p(pp) {}
  void reset(bool on);
  void edge(double t, bool is_ref);
  void clear() { up = dn = false; t_fall = kNever; }
};

// Gated ring and counter (yl_gro, yl_gcnt): the ring turns while en is high and holds its phase X (ring states)
// between pulses, so each reading carries the last one's fraction (first-order shaping):
//   X += (t_fall - t_en) / LSB = (|t_div - t_ref| + stretch) / LSB      one step for every pulse length, or
//   X += D(|t_div - t_ref|)                                              the measured transfer (Params::tdc_table)
// st, st_delay after en falls, latches s, c, h of floor(X) and the PFD's sign. rst holds the ring at s = 4
// (X = 4.5, the middle of the state), the count and h at 0, and the latches at that state.
struct TdcReading {
  uint8_t ph = 0;    // ph[6:0]
  uint8_t c = 0;     // c[5:0]
  uint8_t h = 0;
  uint8_t sign = 0;
};

TdcReading ring_encode(double x, bool sign);  // ph, c, h of the ring at total phase x (docs/blocks.md)
int ring_phase(double x);                     // P = 14 c + s (0..895) of total phase x

struct Tdc {
  const Params& p;
  Noise& noise;
  bool rst = true;
  double x = 4.5;                // ring's total phase, states
  double t_st = kNever;          // st rises
  bool sign = false;             // the PFD's sign, latched by st
  TdcReading latched;            // ph, c, h, sign at the logic's pins
  long pulses = 0, beyond = 0;   // pulses read, and those beyond the measured transfer's last interval
  Tdc(const Params& pp, Noise& n) : p(pp), noise(n) { reset(true); }
  void reset(bool on);
  void pulse(double t_en, double t_fall, bool ref_first);  // the ring turns over one en pulse
  void strobe();                                            // at t_st
};
