// -----------------------------------------------------------------------------------------------------------------
// apb_c.cpp   the model as the bring-up code's SoC
// -----------------------------------------------------------------------------------------------------------------
// apb_c: the model as the bring-up code's SoC (apb_c.h). No C++ exception leaves these functions: an error is kept
// in yl_model_error() and the model stops stepping.
#include "apb_c.h"

#include <cmath>
#include <exception>
#include <memory>
#include <string>

#include "loop.h"
#include "yl_hal.h"

namespace {

struct Model {
  Params p;
  std::unique_ptr<Loop> loop;
  unsigned trkstep = 0;
};

std::unique_ptr<Model> g_model;
std::string g_error;
long g_pslverr = 0;

bool ready() { return g_model && g_model->loop && g_error.empty(); }

void fail(const std::string& what) {
  if (g_error.empty()) g_error = what;
}

// runs f on the loop, with the cycle bound and no exception out
template <class F>
void guarded(const char* who, F f) {
  if (!ready()) return;
  try {
    f(*g_model->loop);
    if (g_model->loop->cycle() > YL_MODEL_MAX_CYCLES)
      fail(std::string(who) + ": the run passed " + std::to_string(YL_MODEL_MAX_CYCLES) + " cycles");
  } catch (const std::exception& e) {
    fail(std::string(who) + ": " + e.what());
  }
}

}  // namespace

extern "C" {

int yl_model_open(const char* params_path, double table_scale, double kdco_scale, double theta0, double trk_lsb) {
  yl_model_close();
  g_error.clear();
  g_pslverr = 0;
  try {
    auto m = std::make_unique<Model>();
    m->p = read_params(params_path);
    m->p.kdco_hz *= kdco_scale;
    ColdStart cs;
    cs.on = true;
    cs.configure = false;
    if (trk_lsb > 0) cs.kt = trk_lsb * m->p.kdco_hz / m->p.dco_f0_hz;
    m->trkstep = static_cast<unsigned>(std::lround(cs.kt * m->p.dco_f0_hz / m->p.kdco_hz * 256));
    const Preset pre{0, 0, 0, 0, 0, 1, 0, 0, m->p.phoff, 10};  // not written: the logic keeps its reset values
    m->loop = std::make_unique<Loop>(m->p, pre, theta0, table_scale, cs);
    g_model = std::move(m);
    return 0;
  } catch (const std::exception& e) {
    g_model.reset();
    fail(std::string("yl_model_open: ") + e.what());
    return -1;
  }
}

void yl_model_close(void) { g_model.reset(); }

const char* yl_model_error(void) { return g_error.empty() ? nullptr : g_error.c_str(); }

long yl_model_cycle(void) { return ready() ? g_model->loop->cycle() : -1; }

void yl_model_jump(double factor) {
  guarded("yl_model_jump", [&](Loop& l) { l.jump(factor); });
}

double yl_model_f_dco(void) { return ready() ? g_model->loop->dco.f_code : 0.0; }
double yl_model_f_ref(void) { return ready() ? g_model->p.f_ref_hz : 0.0; }
unsigned yl_model_phoff(void) { return ready() ? static_cast<unsigned>(g_model->p.phoff) : 0u; }
unsigned yl_model_trkstep(void) { return ready() ? g_model->trkstep : 0u; }
long yl_model_pslverr_count(void) { return g_pslverr; }

// sw/yl_hal.h
int yl_apb_write(uint32_t addr, uint32_t data) {
  int refused = 1;
  if (addr > 0xFF) {  // outside the block's 8-bit address space: no transfer reaches it
    ++g_pslverr;
    return 1;
  }
  guarded("yl_apb_write", [&](Loop& l) { refused = l.bus_write(static_cast<uint8_t>(addr), data) ? 1 : 0; });
  if (refused) ++g_pslverr;
  return refused;
}

uint32_t yl_apb_read(uint32_t addr) {
  uint32_t d = 0;
  bool refused = true;
  if (addr <= 0xFF) guarded("yl_apb_read", [&](Loop& l) { refused = l.bus_read(static_cast<uint8_t>(addr), &d); });
  if (refused) ++g_pslverr;
  return d;
}

void yl_wait_cycles(uint32_t n) {
  guarded("yl_wait_cycles", [&](Loop& l) { l.wait(n); });
}

}  // extern "C"
