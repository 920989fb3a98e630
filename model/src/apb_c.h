// -----------------------------------------------------------------------------------------------------------------
// apb_c.h   the model's C interface for the bring-up code
// -----------------------------------------------------------------------------------------------------------------
/* apb_c: the model as the bring-up code's SoC (C ABI). It gives sw/yl_hal.h's three functions, yl_apb_write,
 * yl_apb_read and yl_wait_cycles, on the Verilated yl_ctrl in the event-driven loop (model/src/loop.h: each APB
 * transfer takes two of the loop's clk rising edges, setup and access), and the plant's controls that a bench needs
 * (the DCO table, a forced jump of the DCO's frequency). One model at a time.
 *
 * The plant is the cold start's table (loop.h, ColdStart): the parameter file's locked band's law extended over every
 * range, band and tracking code by the plan's nominal ratios, times table_scale; K_DCO times kdco_scale; a tracking
 * step of trk_lsb fine LSB at the law's f0 (the table's own ratio when trk_lsb <= 0). The logic starts reset and
 * idle, its registers at their reset values: the bring-up code does all the rest.
 */
#ifndef YL_APB_C_H
#define YL_APB_C_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* A new model (the last one closed): 0, or -1 with yl_model_error() set. */
int yl_model_open(const char* params_path, double table_scale, double kdco_scale, double theta0, double trk_lsb);
void yl_model_close(void);

/* NULL while all is well; else what went wrong (a parameter file, the model, more than YL_MODEL_MAX_CYCLES). After an
 * error the bus reads 0, refuses writes and the waits return at once. */
const char* yl_model_error(void);
#define YL_MODEL_MAX_CYCLES 200000L   /* 4 ms of reference cycles: a bound on one model's run */

/* The loop's clk rising edges processed so far (reference cycles from the first, 0, on). */
long yl_model_cycle(void);

/* The DCO's whole table times factor from the last clk edge on (a step of temperature or supply): a forced loss of
 * lock when the step is larger than the loop can follow. */
void yl_model_jump(double factor);

/* The DCO's frequency at its present codes, Hz, and the reference's. */
double yl_model_f_dco(void);
double yl_model_f_ref(void);

/* The part's trims as its characterisation gives them: PHOFF (the parameter file's) and the tracking step TRKSTEP
 * (the plant's tracking step at the law's f0, fine LSB x 256). */
unsigned yl_model_phoff(void);
unsigned yl_model_trkstep(void);

/* Refused APB transfers so far (writes and reads). */
long yl_model_pslverr_count(void);

#ifdef __cplusplus
}
#endif

#endif /* YL_APB_C_H */
