// -----------------------------------------------------------------------------------------------------------------
// tdc_check.cpp   the model's TDC read through the Verilated decode
// -----------------------------------------------------------------------------------------------------------------
// yl_tdc_check: the model's PFD and gated ring read through the Verilated decode (rtl/yl_tdc_decode.sv).
//
//   yl_tdc_check --params FILE --interval T [--readings 16]
// A constant interval T = t_div - t_ref (negative: the divider first) every reference cycle. The logic samples the
// pins at clk rising, half a reference cycle after the reference edge; st latches them st_delay after en falls, so
// a strobe later than the sample is read a cycle late (late=1). The first sample after reset only primes the
// decode; each later one prints the pins it saw (ph, c, h, sign), the model's pulse length D = (P[k] - P[k-1]) mod
// 896 of the phases sampled and the decode's d_o, e_o and valid_o. Prints the mean of the model's D and the
// expected mean reading as figures: (|T| + stretch) / LSB, or the measured transfer D(|T|).
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <stdexcept>
#include <string>

#include "Vyl_tdc_decode.h"
#include "blocks.h"
#include "verilated.h"

int main(int argc, char** argv) {
  try {
    std::string params;
    double interval = NAN;
    int readings = 16;
    for (int i = 1; i + 1 < argc; i += 2) {
      const std::string k = argv[i];
      if (k == "--params") params = argv[i + 1];
      else if (k == "--interval") interval = std::strtod(argv[i + 1], nullptr);
      else if (k == "--readings") readings = std::atoi(argv[i + 1]);
      else throw std::runtime_error("unknown option " + k);
    }
    if (params.empty() || !std::isfinite(interval) || readings < 1)
      throw std::runtime_error("usage: yl_tdc_check --params FILE --interval SECONDS [--readings N]");
    const Params p = read_params(params);
    Noise noise;
    Pfd pfd(p);
    Tdc tdc(p, noise);
    auto ctx = std::make_unique<VerilatedContext>();
    auto dec = std::make_unique<Vyl_tdc_decode>(ctx.get());
    dec->clk_i = 0;
    dec->phoff_i = p.phoff;
    dec->restart_i = 0;
    for (int rst : {1, 0, 1}) {  // a reset pulse: the registers reset on rst_ni falling
      dec->rst_ni = rst;
      dec->eval();
    }
    pfd.reset(false);
    tdc.reset(false);
    const double T = p.t_ref();
    int p_prev = ring_phase(tdc.x);
    double x_latched = tdc.x;  // the ring's phase at the last strobe
    double sum = 0;
    for (int k = 0; k <= readings; ++k) {
      const double t_ref = 1e-9 + k * T, t_div = t_ref + interval;
      if (interval >= 0) {
        pfd.edge(t_ref, true);
        pfd.edge(t_div, false);
      } else {
        pfd.edge(t_div, false);
        pfd.edge(t_ref, true);
      }
      tdc.pulse(pfd.t_en, pfd.t_fall, pfd.ref_first);
      pfd.clear();
      const bool late = tdc.t_st > t_ref + 0.5 * T;  // st after clk rising: the sample sees the last latch
      if (!late) {
        tdc.strobe();
        x_latched = tdc.x;
      }
      const TdcReading r = tdc.latched;
      const double x_sampled = x_latched;
      if (late) {
        tdc.strobe();
        x_latched = tdc.x;
      }
      dec->ph_i = r.ph;
      dec->c_i = r.c;
      dec->h_i = r.h;
      dec->sign_i = r.sign;
      dec->eval();
      const int d_rtl = dec->d_o, e_rtl = static_cast<int8_t>(dec->e_o), valid = dec->valid_o;
      dec->clk_i = 1;  // the sample (clk rising) registers this reading as P[k-1] of the next
      dec->eval();
      dec->clk_i = 0;
      dec->eval();
      const int pk = ring_phase(x_sampled);
      const int d_model = ((pk - p_prev) % 896 + 896) % 896;
      p_prev = pk;
      if (k == 0) continue;  // primes the decode
      sum += d_model;
      std::printf("tdc k=%d ph=%d c=%d h=%d sign=%d d_model=%d d_rtl=%d e_rtl=%d valid=%d late=%d\n", k, r.ph, r.c,
                  r.h, r.sign, d_model, d_rtl, e_rtl, valid, late ? 1 : 0);
    }
    const double expected = p.tdc_table.on ? p.tdc_table.reading(interval)
                                           : (std::fabs(interval) + p.pfd_stretch_s()) / p.tdc_lsb_s;
    std::printf("tdc.mean_d = %.9f\ntdc.expected_d = %.9f\n", sum / readings, expected);
    dec->final();
    return 0;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "yl_tdc_check: %s\n", e.what());
    return 1;
  }
}
