/* ---------------------------------------------------------------------------------------------------------------
 * yl_bringup.h   bring-up code: configure, calibrate, watch the lock
 * --------------------------------------------------------------------------------------------------------------- */
#ifndef YL_BRINGUP_H
#define YL_BRINGUP_H

#include <stdint.h>

typedef enum {
  YL_OK = 0,
  YL_E_ID,        /* the ID register is not yerlock 1.x: no block at this base */
  YL_E_ARG,       /* a configuration field out of its range (N odd or outside 12..20, a field too wide) */
  YL_E_BUS,       /* a write was refused (pslverr) */
  YL_E_CAL_FAIL,  /* the band search found no band that reaches the target (STATUS.cal_fail) */
  YL_E_TIMEOUT    /* no lock within the time allowed */
} yl_err_t;

typedef struct {
  unsigned n;          /* feedback division, even, 12..20: f_out = n x 50 MHz */
  unsigned phoff;      /* PHOFF, TDC LSB: the locked PFD pulse (the part's trim; 10 at reset) */
  unsigned settle;     /* SETTLE, reference cycles after a range or band step (10 = 200 ns at reset) */
  unsigned trkstep;    /* TRKSTEP, fine LSB x 256 that one tracking step adds (0x0B00 = 11.0 at reset) */
  unsigned fllk;       /* CALCFG.FLLK = 16 / G0, 4 fraction bits (32 at reset: G0 = 0.5) */
  int sdm_en;          /* the fine code's sigma-delta (1 at reset) */
} yl_config_t;

typedef struct {
  yl_err_t err;            /* the last call's result */
  uint32_t status, codes;  /* STATUS and CODES as last read */
  uint32_t gmeas;          /* GMEAS after the last lock */
  uint32_t lock_cycles;    /* cycles from the last start to the poll that read lock (polls and their reads counted) */
  unsigned lol_events;     /* losses of lock seen and cleared */
  unsigned relocks;        /* locks regained by the logic's own relock */
  unsigned restarts;       /* calibrations restarted after a relock failed */
  unsigned bus_errors;     /* writes refused */
} yl_report_t;

/* Poll and time out in reference cycles (20 ns): the timeout is twice the 20 us lock time. */
#define YL_POLL_CYCLES    8u
#define YL_LOCK_TIMEOUT   2000u

/* The reset values of the block, with N. */
yl_config_t yl_default_config(unsigned n);

/* Checks the ID, disables the block (IDLE) and writes DIVN, PHOFF, SETTLE, TRKSTEP and CALCFG. Clears rep. */
yl_err_t yl_pll_configure(const yl_config_t* cfg, yl_report_t* rep);

/* Starts the automatic sequence and polls until lock (YL_OK), FAIL (YL_E_CAL_FAIL) or the timeout. */
yl_err_t yl_pll_calibrate(yl_report_t* rep);

/* Watches the lock for about `cycles` reference cycles: each loss of lock is counted, cleared and waited out (the
 * logic's relock, then one full restart). YL_OK when locked at the end. */
yl_err_t yl_pll_watch(yl_report_t* rep, uint32_t cycles);

/* Disables the block (IDLE: the DCO held, the status cleared at the next start). */
yl_err_t yl_pll_stop(yl_report_t* rep);

/* A short English name of an error. */
const char* yl_err_name(yl_err_t err);

#endif /* YL_BRINGUP_H */
