/* ---------------------------------------------------------------------------------------------------------------
 * yl_bringup.c   bring-up code
 * --------------------------------------------------------------------------------------------------------------- */
#include "yl_bringup.h"

#include "yl_hal.h"
#include "yl_regs.h"

/* An APB transfer takes two cycles of the block's clock (setup, access): the polls count them with their waits. */
#define YL_BUS_CYCLES 2u

static yl_config_t g_cfg;      /* the configuration that yl_pll_configure last wrote */
static int g_configured = 0;

static yl_err_t finish(yl_report_t* rep, yl_err_t err) {
  rep->err = err;
  return err;
}

static uint32_t rd(uint32_t addr, uint32_t* elapsed) {
  *elapsed += YL_BUS_CYCLES;
  return yl_apb_read(addr);
}

static int wr(yl_report_t* rep, uint32_t addr, uint32_t data) {
  if (yl_apb_write(addr, data) != 0) {
    ++rep->bus_errors;
    return 1;
  }
  return 0;
}

static uint32_t ctrl_run(void) {
  return YL_CTRL_ENABLE_MASK | YL_CTRL_AUTO_RELOCK_MASK | (g_cfg.sdm_en ? YL_CTRL_SDM_EN_MASK : 0u);
}

/* poll STATUS to lock, FAIL or timeout */
static yl_err_t wait_lock(yl_report_t* rep, uint32_t timeout, uint32_t* elapsed) {
  for (;;) {
    rep->status = rd(YL_STATUS, elapsed);
    if (rep->status & YL_STATUS_LOCKED_MASK) {
      rep->codes = yl_apb_read(YL_CODES);
      rep->gmeas = yl_apb_read(YL_GMEAS);
      return YL_OK;
    }
    if ((rep->status & YL_STATUS_CAL_FAIL_MASK) || YL_GET(STATUS, STATE, rep->status) == YL_STATE_FAIL) {
      rep->codes = yl_apb_read(YL_CODES);
      return YL_E_CAL_FAIL;
    }
    if (*elapsed >= timeout) {
      rep->codes = yl_apb_read(YL_CODES);
      return YL_E_TIMEOUT;
    }
    yl_wait_cycles(YL_POLL_CYCLES);
    *elapsed += YL_POLL_CYCLES;
  }
}

yl_config_t yl_default_config(unsigned n) {
  yl_config_t c;
  c.n = n;
  c.phoff = 10u;
  c.settle = 10u;
  c.trkstep = 0x0B00u;  /* 11.0 fine LSB: the DAC's measured tracking step */
  c.fllk = 32u;
  c.sdm_en = 1;
  return c;
}

yl_err_t yl_pll_stop(yl_report_t* rep) {
  /* CTRL refuses a change of manual while enabled: drop enable first with manual as it is, then manual */
  const uint32_t ctrl = yl_apb_read(YL_CTRL);
  if (wr(rep, YL_CTRL, ctrl & (YL_CTRL_MANUAL_MASK | YL_CTRL_SDM_EN_MASK | YL_CTRL_AUTO_RELOCK_MASK)))
    return finish(rep, YL_E_BUS);
  if (wr(rep, YL_CTRL, ctrl & (YL_CTRL_SDM_EN_MASK | YL_CTRL_AUTO_RELOCK_MASK))) return finish(rep, YL_E_BUS);
  return finish(rep, YL_OK);
}

yl_err_t yl_pll_configure(const yl_config_t* cfg, yl_report_t* rep) {
  const yl_report_t zero = {YL_OK, 0, 0, 0, 0, 0, 0, 0, 0};
  *rep = zero;
  g_configured = 0;
  if ((yl_apb_read(YL_ID) & YL_ID_MAJOR_MASK) != (YL_ID_VALUE & YL_ID_MAJOR_MASK)) return finish(rep, YL_E_ID);
  if (cfg->n < YL_DIVN_MIN || cfg->n > YL_DIVN_MAX || (cfg->n & 1u) || cfg->phoff > 63u || cfg->settle > 255u ||
      cfg->trkstep > 0xFFFFu || cfg->fllk < 1u || cfg->fllk > 255u)
    return finish(rep, YL_E_ARG);
  if (yl_pll_stop(rep) != YL_OK) return rep->err;
  if (wr(rep, YL_DIVN, YL_FIELD(DIVN, N, cfg->n)) || wr(rep, YL_PHOFF, YL_FIELD(PHOFF, PHOFF, cfg->phoff)) ||
      wr(rep, YL_SETTLE, YL_FIELD(SETTLE, SETTLE, cfg->settle)) ||
      wr(rep, YL_TRKSTEP, YL_FIELD(TRKSTEP, TRKSTEP, cfg->trkstep)) ||
      wr(rep, YL_CALCFG, YL_FIELD(CALCFG, FLLK, cfg->fllk)))
    return finish(rep, YL_E_BUS);
  g_cfg = *cfg;
  g_configured = 1;
  return finish(rep, YL_OK);
}

yl_err_t yl_pll_calibrate(yl_report_t* rep) {
  uint32_t elapsed = 0;
  yl_err_t err;
  if (!g_configured) return finish(rep, YL_E_ARG);
  if (wr(rep, YL_CTRL, ctrl_run() | YL_CTRL_START_MASK)) return finish(rep, YL_E_BUS);
  elapsed = YL_BUS_CYCLES;
  err = wait_lock(rep, YL_LOCK_TIMEOUT, &elapsed);
  rep->lock_cycles = elapsed;
  return finish(rep, err);
}

yl_err_t yl_pll_watch(yl_report_t* rep, uint32_t cycles) {
  uint32_t elapsed = 0;
  if (!g_configured) return finish(rep, YL_E_ARG);
  while (elapsed < cycles) {
    rep->status = rd(YL_STATUS, &elapsed);
    if (rep->status & YL_STATUS_LOL_MASK) {
      /* lost: count, clear, wait for the relock */
      uint32_t t = 0;
      yl_err_t err;
      ++rep->lol_events;
      if (wr(rep, YL_STATUS, YL_STATUS_LOL_MASK)) return finish(rep, YL_E_BUS);
      t = YL_BUS_CYCLES;
      err = wait_lock(rep, YL_LOCK_TIMEOUT, &t);
      rep->lock_cycles = t;
      elapsed += t;
      if (err == YL_OK) {
        ++rep->relocks;
      } else {
        ++rep->restarts;
        if (yl_pll_stop(rep) != YL_OK) return rep->err;
        err = yl_pll_calibrate(rep);
        elapsed += rep->lock_cycles;
        if (err != YL_OK) return finish(rep, err);
      }
    } else if (!(rep->status & YL_STATUS_LOCKED_MASK)) {
      /* acquiring or failed */
      uint32_t t = 0;
      const yl_err_t err = wait_lock(rep, YL_LOCK_TIMEOUT, &t);
      elapsed += t;
      if (err != YL_OK) return finish(rep, err);
    } else {
      yl_wait_cycles(YL_POLL_CYCLES);
      elapsed += YL_POLL_CYCLES;
    }
  }
  rep->status = yl_apb_read(YL_STATUS);
  rep->codes = yl_apb_read(YL_CODES);
  if (!(rep->status & YL_STATUS_LOCKED_MASK)) return finish(rep, YL_E_TIMEOUT);
  return finish(rep, YL_OK);
}

const char* yl_err_name(yl_err_t err) {
  switch (err) {
    case YL_OK: return "ok";
    case YL_E_ID: return "no yerlock 1.x at this base (ID)";
    case YL_E_ARG: return "configuration out of range";
    case YL_E_BUS: return "write refused (pslverr)";
    case YL_E_CAL_FAIL: return "calibration failed: no band reaches the target";
    case YL_E_TIMEOUT: return "no lock in time";
  }
  return "unknown error";
}
