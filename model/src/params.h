// params: a corner's model parameters from a plain text file, one "key = value" a line, '#' starts a comment.
// Every key the model needs must be there exactly once, with a number; an unknown key, a repeated key, a line
// without '=' or a value that is not a number fails with a message that names the file and line.
#pragma once
#include <map>
#include <stdexcept>
#include <string>

struct ParamError : std::runtime_error {
  using std::runtime_error::runtime_error;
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

  // derived: the PFD's stretch, so that the locked interval plus the stretch is PHOFF LSB
  double pfd_stretch_s() const { return phoff * tdc_lsb_s - lock_offset_s; }
  double t_ref() const { return 1.0 / f_ref_hz; }
};

Params read_params(const std::string& path);
