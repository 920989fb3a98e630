/* ---------------------------------------------------------------------------------------------------------------
 * yl_regs.h   register map of the APB block
 * --------------------------------------------------------------------------------------------------------------- */
#ifndef YL_REGS_H
#define YL_REGS_H

#define YL_FIELD(reg, fld, val) ((((unsigned long)(val)) << YL_##reg##_##fld##_SHIFT) & YL_##reg##_##fld##_MASK)
#define YL_GET(reg, fld, word)  ((((unsigned long)(word)) & YL_##reg##_##fld##_MASK) >> YL_##reg##_##fld##_SHIFT)

/* addresses */
#define YL_CTRL      0x00u
#define YL_DIVN      0x04u
#define YL_STATUS    0x08u
#define YL_CODES     0x0Cu
#define YL_GAIN      0x10u
#define YL_PHOFF     0x14u
#define YL_LOCKCFG   0x18u
#define YL_ID        0x1Cu
#define YL_INTEG     0x20u
#define YL_SETTLE    0x24u
#define YL_TRKSTEP   0x28u
#define YL_CALCFG    0x2Cu
#define YL_GMEAS     0x30u
#define YL_OBS       0x34u
#define YL_INTEG_RD  0x38u

#define YL_ID_VALUE  0x594C0100u   /* "YL", version 1.0 */
#define YL_ID_MAJOR_MASK 0xFFFFFF00u /* "YL" and the major version: the firmware's compatibility test */

/* CTRL */
#define YL_CTRL_ENABLE_SHIFT       0
#define YL_CTRL_ENABLE_MASK        0x00000001u
#define YL_CTRL_START_SHIFT        1            /* write 1 (with enable) to start in IDLE; reads 0 */
#define YL_CTRL_START_MASK         0x00000002u
#define YL_CTRL_MANUAL_SHIFT       2
#define YL_CTRL_MANUAL_MASK        0x00000004u
#define YL_CTRL_SDM_EN_SHIFT       3
#define YL_CTRL_SDM_EN_MASK        0x00000008u
#define YL_CTRL_AUTO_RELOCK_SHIFT  4
#define YL_CTRL_AUTO_RELOCK_MASK   0x00000010u
#define YL_CTRL_WMASK              0x0000001Fu

/* DIVN */
#define YL_DIVN_N_SHIFT            0            /* even, 12..20 */
#define YL_DIVN_N_MASK             0x0000001Fu
#define YL_DIVN_WMASK              0x0000001Fu
#define YL_DIVN_MIN                12
#define YL_DIVN_MAX                20

/* STATUS (all read-only but lol, write 1 to clear) */
#define YL_STATUS_LOCKED_SHIFT     0
#define YL_STATUS_LOCKED_MASK      0x00000001u
#define YL_STATUS_CAL_DONE_SHIFT   1
#define YL_STATUS_CAL_DONE_MASK    0x00000002u
#define YL_STATUS_CAL_FAIL_SHIFT   2
#define YL_STATUS_CAL_FAIL_MASK    0x00000004u
#define YL_STATUS_LOL_SHIFT        3
#define YL_STATUS_LOL_MASK         0x00000008u
#define YL_STATUS_TRK_LIMIT_SHIFT  4
#define YL_STATUS_TRK_LIMIT_MASK   0x00000010u
#define YL_STATUS_STATE_SHIFT      8
#define YL_STATUS_STATE_MASK       0x00000F00u
#define YL_STATUS_WMASK            0x00000008u

/* STATUS.state: the sequencer's states (rtl/yl_seq.sv) that the firmware reads */
#define YL_STATE_IDLE    0u
#define YL_STATE_LOCKED  10u
#define YL_STATE_LOST    11u
#define YL_STATE_FAIL    12u

/* CODES (reads the codes in force; writes the MANUAL presets) */
#define YL_CODES_FINE_SHIFT        0
#define YL_CODES_FINE_MASK         0x0000007Fu
#define YL_CODES_BAND_SHIFT        8
#define YL_CODES_BAND_MASK         0x00000F00u
#define YL_CODES_RANGE_SHIFT       12
#define YL_CODES_RANGE_MASK        0x00003000u
#define YL_CODES_TRK_SHIFT         16
#define YL_CODES_TRK_MASK          0x00070000u
#define YL_CODES_WMASK             0x00073F7Fu

/* GAIN: Kp in 1/256, Ki in 1/65536 fine LSB per TDC LSB */
#define YL_GAIN_KP_SHIFT           0
#define YL_GAIN_KP_MASK            0x00000FFFu
#define YL_GAIN_KI_SHIFT           16
#define YL_GAIN_KI_MASK            0xFFFF0000u
#define YL_GAIN_WMASK              0xFFFF0FFFu

/* PHOFF, TDC LSB */
#define YL_PHOFF_PHOFF_SHIFT       0
#define YL_PHOFF_PHOFF_MASK        0x0000003Fu
#define YL_PHOFF_WMASK             0x0000003Fu

/* LOCKCFG */
#define YL_LOCKCFG_LOCK_TOL_SHIFT  0
#define YL_LOCKCFG_LOCK_TOL_MASK   0x0000000Fu
#define YL_LOCKCFG_LOCK_CYC_SHIFT  8
#define YL_LOCKCFG_LOCK_CYC_MASK   0x00007F00u
#define YL_LOCKCFG_LOL_TOL_SHIFT   16
#define YL_LOCKCFG_LOL_TOL_MASK    0x003F0000u
#define YL_LOCKCFG_LOL_CYC_SHIFT   24
#define YL_LOCKCFG_LOL_CYC_MASK    0x0F000000u
#define YL_LOCKCFG_WMASK           0x0F3F7F0Fu

/* ID (read-only) */
#define YL_ID_WMASK                0x00000000u

/* INTEG (MANUAL presets) */
#define YL_INTEG_FRAC_SHIFT        0
#define YL_INTEG_FRAC_MASK         0x0000FFFFu
#define YL_INTEG_SDM_ACC_SHIFT     16
#define YL_INTEG_SDM_ACC_MASK      0x00FF0000u
#define YL_INTEG_WMASK             0x00FFFFFFu

/* SETTLE: the DAC's settling after a range or band step, reference cycles */
#define YL_SETTLE_SETTLE_SHIFT     0
#define YL_SETTLE_SETTLE_MASK      0x000000FFu
#define YL_SETTLE_WMASK            0x000000FFu

/* TRKSTEP: fine LSB that one tracking step adds, 8 fraction bits */
#define YL_TRKSTEP_TRKSTEP_SHIFT   0
#define YL_TRKSTEP_TRKSTEP_MASK    0x0000FFFFu
#define YL_TRKSTEP_WMASK           0x0000FFFFu

/* CALCFG: FLLK = 16 / G0, 4 fraction bits */
#define YL_CALCFG_FLLK_SHIFT       0
#define YL_CALCFG_FLLK_MASK        0x000000FFu
#define YL_CALCFG_WMASK            0x000000FFu

/* GMEAS (read-only): G measured by GAIN, TDC LSB a cycle a fine LSB, 8 fraction bits */
#define YL_GMEAS_G_SHIFT           0
#define YL_GMEAS_G_MASK            0x00000FFFu
#define YL_GMEAS_WMASK             0x00000000u

/* OBS (read-only): e of the last edge, two's complement, and its valid bit */
#define YL_OBS_E_SHIFT             0
#define YL_OBS_E_MASK              0x000000FFu
#define YL_OBS_E_VALID_SHIFT       8
#define YL_OBS_E_VALID_MASK        0x00000100u
#define YL_OBS_WMASK               0x00000000u

/* INTEG_RD (read-only): the integrator, fine with 16 fraction bits */
#define YL_INTEG_RD_INTEG_SHIFT    0
#define YL_INTEG_RD_INTEG_MASK     0x007FFFFFu
#define YL_INTEG_RD_WMASK          0x00000000u

#endif /* YL_REGS_H */
