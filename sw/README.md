# sw: yerlock's bring-up code

C99 for the SoC's first boot of the PLL, run here against the event-driven model (`make bringup`).

| file | what |
|---|---|
| `yl_regs.h` | the register map of docs/blocks.md, section 7: addresses, each field as `YL_<REG>_<FIELD>_SHIFT` and `_MASK` (the mask in place), each register's writable bits as `YL_<REG>_WMASK` (the RTL's `W_<REG>`), and the sequencer's state codes. `tests/test_bringup.py` checks every address, field and writable mask against `rtl/yl_regs.sv` and `rtl/yl_seq.sv`. |
| `yl_hal.h` | the three functions the SoC gives the code: `yl_apb_write` (returns 1 when the block answered pslverr), `yl_apb_read` and `yl_wait_cycles` (cycles of the 50 MHz reference). Addresses are byte offsets in the block; the SoC's port adds the block's base. |
| `yl_bringup.h`, `yl_bringup.c` | the bring-up code: configure, calibrate, watch the lock. No library calls, no allocation. |
| `yl_bringup_bench.c` | the bench: runs the code against the model on the cases of `tests/cases/bringup_cases.txt`. |
| `bringup.sh` | builds the bench (`make -C model bringup`) and runs it; signoff's command bench `bringup`, with no corners, for the rows bringup and bringup_cases. It runs from anywhere, and exits 1 with no figure when the bench could not be built or a case could not run (a missing or garbled case file among them). CPU (user + sys): about 64 s to build the model from clean, shared with the logic bench, then 0.3 s for the 13 cases. |

The model's side of the port is `model/src/apb_c.{h,cpp}`: each APB transfer there takes two clock edges of the
Verilated `yl_ctrl` (setup, access) inside the running loop, so polls cost the time that they cost on silicon.

## The sequence

The code runs the steps below.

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
   in 2000 cycles (40 us, twice the 20 us lock time) is `YL_E_TIMEOUT`.
3. **Watch.** STATUS.lol is sticky. On lol the code counts it, writes 1 to clear it, and waits for the logic's own
   relock (LOST, CHECK, FLL or RANGE, GAIN, TRACK). If that relock does not come within 2000 cycles or ends in FAIL,
   the code stops the block and calibrates once more.

## Figures (the model, `sh sw/bringup.sh`)

Cases of `tests/cases/bringup_cases.txt`, run against the model's cold-start DCO table (a stated table: the parameter
file's locked band's law extended by the nominal range, band and tracking ratios, `model/src/loop.h`):

| case | result |
|---|---|
| N = 12, 16, 20 at tt | lock read after 12.28, 12.88, 12.48 us (range 2 band 11, range 2 band 4, range 3 band 8) |
| N = 20 at ss, N = 12 at ff | 14.48 us, 11.68 us |
| N = 20, then N = 16 in lock | 12.48 us, then 12.68 us after the code stopped the block and wrote DIVN |
| table 1.10x from lock | one lol, cleared, relock by the logic after 12.68 us (band 8 to band 10) |
| table 1.9x from lock | one lol, cleared, relock after 12.08 us in another range (range 3 to range 1) |
| table 0.3x (no band) | `YL_E_CAL_FAIL` reported after 11.08 us, stopped at range 3 band 0 |
| table 0.3x from lock | one lol, cleared; the logic's relock ends in FAIL, one restart, `YL_E_CAL_FAIL` reported |

Every case runs on a DCO that is settled from the start write: the model does not start the bias and the DAC from
power-down, and a cold start from power-down ends in FAIL at N = 12 at tt and at N = 12 and 16 at ff (signoff/pending:
dac-start).

Not run: a restart that succeeds (a relock by the logic that fails while a new calibration locks); no case of the
model's table makes it.

## The bench's cases

`yl_bringup --root DIR CASEFILE...` runs the code against the model; `sw/bringup.sh` runs it on
`tests/cases/bringup_cases.txt`. A case file holds one case a line, `case NAME key=value ...`, and `#` starts a
comment. The keys are in the table below.

| key | meaning | default |
|---|---|---|
| params=PATH | the plant's parameter file, relative to --root | required |
| n=N | the N that the code programs | required |
| expect=E | lock: the code must lock; cal_fail: it must report that no band was found | required |
| table=X | the DCO's whole table times X | 1 |
| kdco=X | K_DCO times X | 1 |
| theta0=X | the DCO's starting phase, cycles | 0.5 |
| jump=X | after lock, the table times X at once: the code must see lol, clear it and relock | |
| after=E | with jump: lock (the code must relock), or cal_fail (the table out of reach: the code must see lol, clear it, restart the calibration once and report that no band was found) | lock |
| then_n=N | after lock and the jump, the code programs N again and recalibrates | |
| config=C | trims: the configuration takes PHOFF and TRKSTEP from the part's characterisation; defaults: `yl_default_config(N)` as it stands | trims |
| trk_lsb=X | the plant's tracking step, fine LSB at the law's f0 | the table's own ratio |
| drift=X | after lock and the jump, the table times X over 3000 cycles while the code watches: no lol, and the tracking code steps toward the drift | |
| miss=ROW | a listed miss: the case runs and prints, and its failure counts in listed_misses (ROW is the signoff/pending row that says why), not in failures | |

An unknown or repeated key, a missing required key, a value that is not a number, a line that is not a case, or a
file that cannot be read or holds no case makes the bench print the file and line and exit 1, with no figure.

In each case the code configures and calibrates. On lock the bench checks the STATUS bits, DIVN, the lock time
(within 20 us plus one poll, 1010 cycles) and the DCO's frequency (within 0.5 % of N f_ref), and then 200 cycles of
watch must see no lol. A jump must give one lol, cleared (STATUS.lol reads 0), one relock by the logic and no
restart. The bench prints a line per case, then `cases = N`, `failures = M` and `listed_misses = L`, which signoff
reads as bringup.cases, bringup.failures and so on. It exits 0 when every case ran, since failures are a figure,
and 1 when one could not run.
