// -----------------------------------------------------------------------------------------------------------------
// bw.h   closed-loop bandwidth and peaking
// -----------------------------------------------------------------------------------------------------------------
// bw: the loop's closed-loop bandwidth and peaking, divider phase over reference phase, from a swept sinusoidal phase
// modulation of the reference (amplitude amp, s) on a loop that runs locked: the gain at each point of a grid 4 %
// apart from 0.1 to 7 MHz (a DFT over kPmWindow cycles after kPmSettle cycles, on its nearest bin), the peak and
// the -3 dB point from parabolas fitted near them. `yl_model sim` and `bw` report it (model.bw_mhz,
// model.peaking_db), and the logic bench measures the loop after the logic's own gain trim with it.
#pragma once
#include "loop.h"

constexpr long kPmWindow = 2000;  // swept modulation: DFT window, cycles (25 kHz bins at 50 MHz)
constexpr long kPmSettle = 200;   // cycles before each window (the integral's tail, about 25 cycles)

struct Bw {
  double bw_mhz, peaking_db, peak_mhz;
  int min_interval_ps;            // the smallest t_div - t_ref under the modulation (<= 0: the PFD's sign flipped)
};

// the sweep from the loop's next cycle on (its phi is replaced); print: each point as `pm f_mhz=... gain_db=...`
Bw sweep(Loop& loop, double amp, bool print);
