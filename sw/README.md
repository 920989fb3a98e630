# sw: yerlock's bring-up code

C99 for the SoC's first boot of the PLL, run here against the event-driven model (`make bringup`).

| file | what |
|---|---|
| `yl_regs.h` | the register map: addresses, fields (`_SHIFT`, `_MASK`), writable masks, the sequencer's state codes. `tests/test_bringup.py` checks it against `rtl/yl_regs.sv` and `rtl/yl_seq.sv`. |
| `yl_hal.h` | the three functions the SoC gives the code: `yl_apb_write`, `yl_apb_read`, `yl_wait_cycles` (cycles of the 50 MHz reference). |
| `yl_bringup.h`, `yl_bringup.c` | the bring-up code: configure, calibrate, watch the lock. No library calls, no allocation. |
| `yl_bringup_bench.c` | the bench: runs the code against the model on the cases of `tests/cases/bringup_cases.txt`. |
| `bringup.sh` | builds the bench (`make -C model bringup`) and runs it; signoff's command bench `bringup`. |

The model's side of the port is `model/src/apb_c.{h,cpp}`: each APB transfer there takes two clock edges of the
Verilated `yl_ctrl` (setup, access) inside the running loop, so polls cost the time that they cost on silicon.

## The sequence

```c
yl_config_t cfg = yl_default_config(20);   /* N = 20: 1.0 GHz */
cfg.phoff = ...;                           /* the part's PHOFF trim (10 at reset) */
yl_report_t rep;
if (yl_pll_configure(&cfg, &rep) != YL_OK) ...   /* ID, stop, DIVN, PHOFF, SETTLE, TRKSTEP, CALCFG */
if (yl_pll_calibrate(&rep) != YL_OK) ...         /* YL_E_CAL_FAIL: no band reaches the target */
for (;;) yl_pll_watch(&rep, 1000);               /* housekeeping: loss of lock is counted, cleared, relocked */
```

1. **Configure.** The ID must read yerlock 1.x. The block is stopped (enable cleared, then manual, since CTRL refuses
   a change of manual while enabled), so that DIVN takes the new N (DIVN refuses a write while enabled, or an odd N,
   or one outside 12..20; the code checks N itself first and returns `YL_E_ARG`).
2. **Calibrate.** One CTRL write (enable, start, auto_relock, sdm_en) starts the logic's own sequence: BIAS, RANGE,
   BAND (binary search, 64-cycle counts), FLL, GAIN, TRACK. The code polls STATUS every 8 cycles: locked is
   `YL_OK`; cal_fail or the FAIL state is `YL_E_CAL_FAIL`, reported with the codes where the search stopped; no lock
   in 2000 cycles (40 us, twice the specification's 20 us) is `YL_E_TIMEOUT`.
3. **Watch.** STATUS.lol is sticky. On lol the code counts it, writes 1 to clear it, and waits for the logic's own
   relock (LOST, CHECK, FLL or RANGE, GAIN, TRACK). If that relock does not come within 2000 cycles or ends in FAIL,
   the code stops the block and calibrates once more.

## Figures (the model, `sh sw/bringup.sh`)

Cases of `tests/cases/bringup_cases.txt`, run against the model's cold-start DCO table (a stated table: the parameter
file's locked band's law extended by the plan's range, band and tracking ratios, `model/src/loop.h`):

| case | result |
|---|---|
| N = 12, 16, 20 at tt | lock read after 12.28, 12.88, 12.48 us (range 2 band 11, range 2 band 4, range 3 band 8) |
| N = 20 at ss, N = 12 at ff | 14.48 us, 11.68 us |
| N = 20, then N = 16 in lock | 12.48 us, then 12.68 us after the code stopped the block and wrote DIVN |
| table 1.10x from lock | one lol, cleared, relock by the logic after 12.68 us (band 8 to band 10) |
| table 1.9x from lock | one lol, cleared, relock after 12.08 us in another range (range 3 to range 1) |
| table 0.3x (no band) | `YL_E_CAL_FAIL` reported after 11.08 us, stopped at range 3 band 0 |
| table 0.3x from lock | one lol, cleared; the logic's relock ends in FAIL, one restart, `YL_E_CAL_FAIL` reported |

Not run: a restart that succeeds (a relock by the logic that fails while a new calibration locks); no case of the
model's table makes it.
