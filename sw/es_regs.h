/* Euphony-Spread registers */
/* Generated from rtl/es_regs.map by tools/es_regmap (make regs); do not edit. */

#ifndef ES_REGS_H
#define ES_REGS_H

#include <stdint.h>

/* CTRL */
#define ES_CTRL_OFFSET 0x00u
#define ES_CTRL_RESET 0x00000000u
#define ES_CTRL_START_SHIFT 0u  /* rw: Calibrate and lock while 1; 0 returns the sequencer to RESET */
#define ES_CTRL_START_WIDTH 1u
#define ES_CTRL_START_MASK 0x00000001u
#define ES_CTRL_START_RESET 0u
#define ES_CTRL_AUTO_RELOCK_SHIFT 1u  /* rw: Recalibrate after a loss of lock */
#define ES_CTRL_AUTO_RELOCK_WIDTH 1u
#define ES_CTRL_AUTO_RELOCK_MASK 0x00000002u
#define ES_CTRL_AUTO_RELOCK_RESET 0u
#define ES_CTRL_SSC_EN_SHIFT 2u  /* rw: Down-spread on (takes effect at the triangle's zero) */
#define ES_CTRL_SSC_EN_WIDTH 1u
#define ES_CTRL_SSC_EN_MASK 0x00000004u
#define ES_CTRL_SSC_EN_RESET 0u

/* NINT */
#define ES_NINT_OFFSET 0x04u
#define ES_NINT_RESET 0x00000014u
#define ES_NINT_NINT_SHIFT 0u  /* rw: Integer part of N (14 to 28 with the modulator) */
#define ES_NINT_NINT_WIDTH 5u
#define ES_NINT_NINT_MASK 0x0000001Fu
#define ES_NINT_NINT_RESET 20u

/* NFRAC */
#define ES_NFRAC_OFFSET 0x08u
#define ES_NFRAC_RESET 0x00000000u
#define ES_NFRAC_NFRAC_SHIFT 0u  /* rw: Fractional part of N in units of 2^-24 */
#define ES_NFRAC_NFRAC_WIDTH 24u
#define ES_NFRAC_NFRAC_MASK 0x00FFFFFFu
#define ES_NFRAC_NFRAC_RESET 0u

/* SSC_STEP */
#define ES_SSC_STEP_OFFSET 0x0Cu
#define ES_SSC_STEP_RESET 0x00000000u
#define ES_SSC_STEP_STEP_SHIFT 0u  /* rw: Triangle step a cycle in units of 2^-24 (0.005 N 2^24 / 4096 for 0.5 %) */
#define ES_SSC_STEP_STEP_WIDTH 16u
#define ES_SSC_STEP_STEP_MASK 0x0000FFFFu
#define ES_SSC_STEP_STEP_RESET 0u

/* CAL */
#define ES_CAL_OFFSET 0x10u
#define ES_CAL_RESET 0x00000174u
#define ES_CAL_G_SHIFT 0u  /* rw: Gain target G in 8.2 fixed point (93.0) */
#define ES_CAL_G_WIDTH 10u
#define ES_CAL_G_MASK 0x000003FFu
#define ES_CAL_G_RESET 372u

/* STATUS */
#define ES_STATUS_OFFSET 0x14u
#define ES_STATUS_RESET 0x00008000u
#define ES_STATUS_STATE_SHIFT 0u  /* ro: Sequencer state (state codes below) */
#define ES_STATUS_STATE_WIDTH 4u
#define ES_STATUS_STATE_MASK 0x0000000Fu
#define ES_STATUS_STATE_RESET 0u
#define ES_STATUS_LOCK_SHIFT 4u  /* ro: Lock flag */
#define ES_STATUS_LOCK_WIDTH 1u
#define ES_STATUS_LOCK_MASK 0x00000010u
#define ES_STATUS_LOCK_RESET 0u
#define ES_STATUS_LOL_SHIFT 5u  /* w1c: Loss of lock seen since last cleared */
#define ES_STATUS_LOL_WIDTH 1u
#define ES_STATUS_LOL_MASK 0x00000020u
#define ES_STATUS_LOL_RESET 0u
#define ES_STATUS_REF_LOST_SHIFT 6u  /* ro: Reference stopped (pclk monitor, live) */
#define ES_STATUS_REF_LOST_WIDTH 1u
#define ES_STATUS_REF_LOST_MASK 0x00000040u
#define ES_STATUS_REF_LOST_RESET 0u
#define ES_STATUS_OSC_STOPPED_SHIFT 7u  /* ro: Divider output stopped (pclk monitor, live) */
#define ES_STATUS_OSC_STOPPED_WIDTH 1u
#define ES_STATUS_OSC_STOPPED_MASK 0x00000080u
#define ES_STATUS_OSC_STOPPED_RESET 0u
#define ES_STATUS_CAL_RANGE_SHIFT 8u  /* ro: Calibration error: no band holds the target */
#define ES_STATUS_CAL_RANGE_WIDTH 1u
#define ES_STATUS_CAL_RANGE_MASK 0x00000100u
#define ES_STATUS_CAL_RANGE_RESET 0u
#define ES_STATUS_CAL_LOCK_SHIFT 9u  /* ro: Calibration error: no lock after two tries */
#define ES_STATUS_CAL_LOCK_WIDTH 1u
#define ES_STATUS_CAL_LOCK_MASK 0x00000200u
#define ES_STATUS_CAL_LOCK_RESET 0u
#define ES_STATUS_HOLDOVER_SHIFT 10u  /* ro: Reference missing, codes frozen */
#define ES_STATUS_HOLDOVER_WIDTH 1u
#define ES_STATUS_HOLDOVER_MASK 0x00000400u
#define ES_STATUS_HOLDOVER_RESET 0u
#define ES_STATUS_APPLY_BUSY_SHIFT 11u  /* ro: Configuration not yet taken by the ref and fdiv domains */
#define ES_STATUS_APPLY_BUSY_WIDTH 1u
#define ES_STATUS_APPLY_BUSY_MASK 0x00000800u
#define ES_STATUS_APPLY_BUSY_RESET 0u
#define ES_STATUS_BAND_SHIFT 12u  /* ro: Oscillator band code (mid-range until the search) */
#define ES_STATUS_BAND_WIDTH 4u
#define ES_STATUS_BAND_MASK 0x0000F000u
#define ES_STATUS_BAND_RESET 8u
#define ES_STATUS_TRIM_SHIFT 16u  /* ro: Pump trim code k */
#define ES_STATUS_TRIM_WIDTH 3u
#define ES_STATUS_TRIM_MASK 0x00070000u
#define ES_STATUS_TRIM_RESET 0u

/* COUNT */
#define ES_COUNT_OFFSET 0x18u
#define ES_COUNT_RESET 0x00000000u
#define ES_COUNT_C_LO_SHIFT 0u  /* ro: Gain count at V_lo, modulus 8, 512 ref (saturates) */
#define ES_COUNT_C_LO_WIDTH 11u
#define ES_COUNT_C_LO_MASK 0x000007FFu
#define ES_COUNT_C_LO_RESET 0u
#define ES_COUNT_C_HI_SHIFT 11u  /* ro: Gain count at V_hi, modulus 8, 512 ref (saturates) */
#define ES_COUNT_C_HI_WIDTH 11u
#define ES_COUNT_C_HI_MASK 0x003FF800u
#define ES_COUNT_C_HI_RESET 0u
#define ES_COUNT_SEARCH_SHIFT 22u  /* ro: Last band-search count at NINT, 256 ref (saturates) */
#define ES_COUNT_SEARCH_WIDTH 10u
#define ES_COUNT_SEARCH_MASK 0xFFC00000u
#define ES_COUNT_SEARCH_RESET 0u

/* STATUS.STATE codes */
#define ES_STATE_RESET 0u  /* Waiting for CTRL.START */
#define ES_STATE_BIAS 1u  /* Bias settling */
#define ES_STATE_SEARCH 2u  /* Binary band search */
#define ES_STATE_GAIN 3u  /* Gain count at V_lo and V_hi */
#define ES_STATE_CHECK 4u  /* Target inside the band's window */
#define ES_STATE_CLOSE 5u  /* Precharge near the lock point, then the loop closes */
#define ES_STATE_WAIT_LOCK 6u  /* Loop closed, waiting for the lock detector */
#define ES_STATE_LOCKED 7u  /* Locked, output gate open */
#define ES_STATE_HOLDOVER 8u  /* Reference missing, codes frozen, pump off */
#define ES_STATE_ERROR 9u  /* Calibration failed (CAL_RANGE or CAL_LOCK) */

/* Fixed numbers of the logic */
#define ES_BIAS_CYCLES 64u  /* Ref cycles of bias settling */
#define ES_SETTLE_CYCLES 32u  /* Ref cycles of precharge settling before each count */
#define ES_SEARCH_WINDOW 256u  /* Ref cycles of each band-search count */
#define ES_GAIN_WINDOW 512u  /* Ref cycles of each gain count */
#define ES_GAIN_MODULUS 8u  /* Divider modulus while counting the gain */
#define ES_LOCK_TIMEOUT 1000u  /* Ref cycles allowed from CLOSE to lock */
#define ES_LOCK_WINDOW 32u  /* Ref cycles of each lock-detector window */
#define ES_LOCK_WINDOWS 8u  /* Windows that must agree within 1 count for lock */
#define ES_REF_RETURN 64u  /* Ref cycles of a returned reference before CLOSE */
#define ES_TRIANGLE_HALF 4096u  /* Triangle steps up, then down */
#define ES_G_FRACTION_BITS 2u  /* Fraction bits of CAL.G */
#define ES_NFRAC_BITS 24u  /* Fraction bits of N */

#define ES_FIELD_GET(reg, field, value) \
    (((value) & ES_##reg##_##field##_MASK) >> ES_##reg##_##field##_SHIFT)
#define ES_FIELD_SET(reg, field, value) \
    (((uint32_t)(value) << ES_##reg##_##field##_SHIFT) & ES_##reg##_##field##_MASK)

#endif
