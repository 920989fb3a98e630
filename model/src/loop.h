// -----------------------------------------------------------------------------------------------------------------
// loop.h   the loop around the Verilated logic
// -----------------------------------------------------------------------------------------------------------------
// loop: the PLL's loop around the Verilated logic (rtl/yl_ctrl.sv, the product's top: APB registers over yl_core),
// event by event.
//
// Before the first reference edge the logic is reset and configured over its APB port (clock edges of their own, no
// analog event): MANUAL writes the preset codes, integrator, sigma-delta state, gains and PHOFF (tb/yl_cosim.sv's
// plusargs) and enables, so that the codes are in force from reset; the start's write is the last, so the logic takes
// the start at the first clk rising edge, as tb/yl_cosim.sv's +boot=1. A cold start (ColdStart.on) writes N, PHOFF and
// the sequencer's settings instead and starts the automatic sequence (BIAS, RANGE, BAND, FLL, GAIN, TRACK).
//
// The reference rises at t_k = t0 + k T + phi(k); clk (the logic's clock, the reference inverted) falls there and
// rises at t_k + T/2. At clk rising the logic reads the TDC's latched pins (ph, c, h, sign) and its codes take
// effect on the DCO at that instant (the logic registers the reading and its e first, so a reading's code comes out
// two clk edges later: 2.5 reference cycles after its reference edge); div_rst changes
// at clk falling. Events between: DCO edges that make divider edges (from the DCO's phase), divider output edges
// (div_delay later), the PFD's reset (en falls) and the TDC strobe st.
#pragma once
#include <deque>
#include <functional>
#include <memory>
#include <vector>

#include "blocks.h"

class Vyl_ctrl;
class VerilatedContext;

struct Preset {      // the MANUAL presets as tb/yl_cosim.sv drives them (CODES, INTEG, GAIN, PHOFF, DIVN, CTRL)
  int range, band;
  int fine, frac;    // the integrator, fine with 16 fraction bits
  int sdm, sdm_en;
  int kp, ki;        // 1/256 and 1/65536 fine LSB per TDC LSB (per cycle)
  int phoff, m;
  int trk = 4;       // the tracking code (the sequencer's start)
};

// A cold start through the sequencer. The search needs every range, band and tracking code:
//   - with the measured table (Params::dco_table): f(r, b, t, fine) = DcoTable::f_hz(r, b, fine) F(t) / F(4), the
//     tracking ratio from table dco_track, or (1 + kt (t - 4)) where the table has none;
//   - without it (the nominal plant) the locked band's local law f(fine) (Dco::law) extended by the plan's nominal
//     ratios (a stated table, not a measured one):
//       f(r, b, t, fine) = f_law(fine) RM[r] / RM[r0] (1 + kb b0) / (1 + kb b) (1 + kt (t - 4))
//     with RM = 1, 1.5, 2.25, 3.4 and (r0, b0) the parameter file's locked range and band.
// A range or band step lags as Dco::set_code makes it lag (dac_settle); fine and tracking steps act at once.
struct ColdStart {
  bool on = false;
  double kb = 0.06;   // nominal band step: 6 % at band 0, 3.9 % at band 15 (the plan: at most 7 %)
  double kt = 0.03;   // nominal tracking step, relative (about 30 fine LSB at 0.1 % a LSB)
  int settle = 10;    // SETTLE register, reference cycles
  int fllk = 32;      // CALCFG: 16 / G0
  int trkstep = -1;   // TRKSTEP register (fine LSB x 256); -1: the plant's own step at f0 over K_DCO (kt f0, or
                      // f0 (F(5) / F(4) - 1) with table dco_track)
  bool trkstep_reset = false;  // true: TRKSTEP is not written (its reset value stands)
  bool configure = true;  // false: the logic is left reset and idle, and its bus is driven during the run
                          // (bus_write, bus_read: the bring-up code through model/src/apb_c.h)
};

struct Cycle {       // one reference cycle's record
  double t_ref = 0;
  double t_div = 0;      // the divider edge nearest this reference edge (has_div)
  bool has_div = false;
  int div_edges = 0;     // divider edges assigned to this cycle (1 in lock; 2 or 0 is a slip)
  int e = 0;             // the logic's e at this cycle's clk rising edge
  bool valid = false;
  int fine = 0;
  bool lock = false;
  bool lol = false;      // the logic's loss-of-lock pin after this cycle's clk rising edge
};

class Loop {
 public:
  Loop(const Params& p, const Preset& pre, double theta0 = 0.0, double dco_scale = 1.0, const ColdStart& cold = {});
  ~Loop();
  std::function<double(long)> phi = [](long) { return 0.0; };  // reference phase modulation, s, by cycle
  void run_to(long k);             // run until cycle k's clk rising edge is processed
  long cycle() const { return kc_ - 1; }
  const std::vector<Cycle>& log() const { return log_; }
  int state();                     // the sequencer's state (STATUS[11:8]; 10 LOCKED, 12 FAIL)
  uint32_t read(uint8_t addr);     // an APB read between clk edges (no side effect)
  bool try_write(uint8_t addr, uint32_t data);  // an APB write over two clock edges of its own: true when refused
                                                // (pslverr). Before the run, or in a loop that is not run further
  // The bus during the run: an APB transfer takes two clk rising edges of the loop (setup, then access; the write
  // takes effect at the access edge, prdata and pslverr are sampled before it). Each returns true when refused.
  bool bus_write(uint8_t addr, uint32_t data);
  bool bus_read(uint8_t addr, uint32_t* data);
  void wait(long cycles) { run_to(cycle() + cycles); }  // cycles clk rising edges more
  double table(int r, int b, int t, int f) const;  // the DCO's table, Hz (ColdStart's; the measured one in MANUAL too)
  double table_g(int n);           // the loop gain at the logic's codes: T_ref (df / dfine) / (N f_ref) over the TDC's
                                   // step at the locked interval (TDC LSB a cycle a fine LSB)
  void jump(double factor);        // the DCO's whole table times factor from the last clk edge on (a step of
                                   // temperature or supply; the logic bench's relock and drift cases)
  double t0() const { return t0_; }
  long late_strobes = 0;           // clk rising edges that came before a pending strobe: read a cycle late

  const Params& p;
  Noise noise;
  Dco dco;
  Divider div;
  Pfd pfd;
  Tdc tdc;

 private:
  double ref_time(long k) { return t0_ + k * p.t_ref() + phi(k) + noise.ref_edge(k); }
  Cycle& at(long k);
  void on_ref(double t, long k);
  void on_clk(double t, long k);
  void on_div(double t);
  void apply_codes(double t);
  void tick();                                // one clk cycle before the first reference edge (configuration)
  void write(uint8_t addr, uint32_t data);    // an APB write over two configuration cycles; pslverr throws

  std::unique_ptr<VerilatedContext> ctx_;
  std::unique_ptr<Vyl_ctrl> top_;
  double t0_ = 1e-9;               // the first reference edge
  long kr_ = 0, kc_ = 0;           // next reference rise, next clk rise
  ColdStart cold_;
  int r_ = -1, b_ = -1, t_ = -1, f_ = -1;  // the codes last applied (cold start)
  double t_dco_last_ = 0;          // the last DCO edge that made a divider edge
  double t_clk_ = 0;               // the last clk rising edge processed
  std::deque<double> div_out_;     // pending divider output edges
  std::vector<Cycle> log_;
};

// A cold start: the automatic sequence from the start write (taken at the first clk rising edge, cycle 0) until the
// logic's lock pin rises; lock_cycle -1 when it did not lock within max_cycles or the sequencer FAILed. The DCO table
// is ColdStart's (the measured one where the parameters hold it); dco_scale as Loop's.
struct ColdResult {
  long lock_cycle = -1;
  int state = 0;               // the sequencer's state at the end (10 LOCKED, 12 FAIL; 9 TRACK when the pin rose)
  int range = 0, band = 0, trk = 0, fine = 0;
  int kp = 0, ki = 0;
  double g = 0;                // G measured by GAIN, TDC LSB a cycle a fine LSB
  double g_table = 0;          // the table's G at the calibrated code: T_ref (df / dfine) / (N f_ref) / LSB, LSB the
                               // TDC's step at the locked interval
  long tdc_pulses = 0, tdc_beyond = 0;  // TDC pulses, and those beyond the measured transfer's last interval
  long late_strobes = 0;       // readings that the logic took a cycle late (st after clk rising)
};
ColdResult cold_start(const Params& p, int n, double dco_scale, const ColdStart& cs = {}, long max_cycles = 4000);
