/* Clock generator bring-up */

#include "es_bringup.h"
#include "es_regs.h"

#include <math.h>

/* polls of APPLY_BUSY; the crossing takes a few reference cycles */
#define APPLY_POLL_LIMIT 50u

static const double nfrac_scale = (double)(1ul << ES_NFRAC_BITS);

/* STATUS decode */

void es_read_status(const es_hw *hw, es_report *report)
{
    uint32_t word = hw->read32(hw->ctx, ES_STATUS_OFFSET);

    report->state = ES_FIELD_GET(STATUS, STATE, word);
    report->lock = (int)ES_FIELD_GET(STATUS, LOCK, word);
    report->lol = (int)ES_FIELD_GET(STATUS, LOL, word);
    report->ref_lost = (int)ES_FIELD_GET(STATUS, REF_LOST, word);
    report->osc_stopped = (int)ES_FIELD_GET(STATUS, OSC_STOPPED, word);
    report->cal_range = (int)ES_FIELD_GET(STATUS, CAL_RANGE, word);
    report->cal_lock = (int)ES_FIELD_GET(STATUS, CAL_LOCK, word);
    report->holdover = (int)ES_FIELD_GET(STATUS, HOLDOVER, word);
    report->apply_busy = (int)ES_FIELD_GET(STATUS, APPLY_BUSY, word);
    report->band = ES_FIELD_GET(STATUS, BAND, word);
    report->trim = ES_FIELD_GET(STATUS, TRIM, word);
}

/* Map one STATUS reading; *final is 0 while calibration is still under way */
static es_status classify(const es_report *report, int *final)
{
    *final = 1;

    /* The reference first: without it every other flag is stale. */
    if (report->ref_lost || report->holdover || report->state == ES_STATE_HOLDOVER)
        return ES_ERR_REF;
    if (report->cal_range)
        return ES_ERR_RANGE;
    if (report->cal_lock || report->state == ES_STATE_ERROR)
        return ES_ERR_LOCK;
    if (report->lock && report->state == ES_STATE_LOCKED)
        return ES_OK;

    *final = 0;
    return ES_ERR_LOCK;
}

es_status es_check(const es_hw *hw)
{
    es_report report;
    int final;

    es_read_status(hw, &report);
    return classify(&report, &final);
}

const char *es_status_name(es_status status)
{
    switch (status) {
    case ES_OK:
        return "ES_OK";
    case ES_ERR_RANGE:
        return "ES_ERR_RANGE";
    case ES_ERR_LOCK:
        return "ES_ERR_LOCK";
    case ES_ERR_REF:
        return "ES_ERR_REF";
    case ES_ERR_TIMEOUT:
        return "ES_ERR_TIMEOUT";
    }
    return "unknown";
}

/* ratio words */

static uint32_t spread_step(double ratio, double spread_pct)
{
    /* Peak offset 4096 steps up: 4096 x step / 2^24 = spread_pct / 100 x N */
    double step = spread_pct / 100.0 * ratio * nfrac_scale / (double)ES_TRIANGLE_HALF;
    return (uint32_t)floor(step + 0.5);
}

es_status es_ratio_words(double target_hz, double spread_pct, es_ratio *ratio)
{
    double n, whole, fraction;

    /* Reject out-of-range and NaN in one comparison each */
    if (!(target_hz >= ES_TARGET_MIN_HZ && target_hz <= ES_TARGET_MAX_HZ))
        return ES_ERR_RANGE;
    if (!(spread_pct >= 0.0 && spread_pct <= ES_SPREAD_MAX_PCT))
        return ES_ERR_RANGE;

    /* Split N into its integer part and 24 fraction bits */
    n = target_hz / ES_FREF_HZ;
    whole = floor(n);
    fraction = floor((n - whole) * nfrac_scale + 0.5);
    if (fraction >= nfrac_scale) {
        whole += 1.0;
        fraction = 0.0;
    }

    ratio->nint = (uint32_t)whole;
    ratio->nfrac = (uint32_t)fraction;
    ratio->ssc_step = spread_step(n, spread_pct);
    if (ratio->nint > ES_FIELD_GET(NINT, NINT, ES_NINT_NINT_MASK) ||
        ratio->ssc_step > ES_FIELD_GET(SSC_STEP, STEP, ES_SSC_STEP_STEP_MASK))
        return ES_ERR_RANGE;
    return ES_OK;
}

/* configuration apply */

/* Wait until the ref and fdiv domains have taken the last CTRL write */
static es_status wait_apply(const es_hw *hw)
{
    es_report report;
    uint32_t poll;

    for (poll = 0; poll < APPLY_POLL_LIMIT; poll++) {
        es_read_status(hw, &report);
        if (!report.apply_busy)
            return ES_OK;
        hw->wait_us(hw->ctx, ES_POLL_US);
    }

    /* A silent reference never takes the configuration */
    return report.ref_lost ? ES_ERR_REF : ES_ERR_TIMEOUT;
}

static uint32_t ctrl_word(int start, int auto_relock, int spread_on)
{
    return ES_FIELD_SET(CTRL, START, start) | ES_FIELD_SET(CTRL, AUTO_RELOCK, auto_relock) |
           ES_FIELD_SET(CTRL, SSC_EN, spread_on);
}

/* Read STATUS every ES_POLL_US until a final state, at most ES_POLL_LIMIT times */
static es_status poll_final(const es_hw *hw)
{
    es_report report;
    es_status status;
    uint32_t poll;
    int final;

    for (poll = 0; poll < ES_POLL_LIMIT; poll++) {
        hw->wait_us(hw->ctx, ES_POLL_US);
        es_read_status(hw, &report);
        status = classify(&report, &final);
        if (final)
            return status;
    }
    return ES_ERR_TIMEOUT;
}

/* Write the ratio and spread step of one target */
static void write_ratio(const es_hw *hw, const es_ratio *ratio)
{
    hw->write32(hw->ctx, ES_NINT_OFFSET, ES_FIELD_SET(NINT, NINT, ratio->nint));
    hw->write32(hw->ctx, ES_NFRAC_OFFSET, ES_FIELD_SET(NFRAC, NFRAC, ratio->nfrac));
    hw->write32(hw->ctx, ES_SSC_STEP_OFFSET, ES_FIELD_SET(SSC_STEP, STEP, ratio->ssc_step));
}

/* bring-up */

es_status es_bringup(const es_hw *hw, double target_hz, double spread_pct)
{
    es_ratio ratio;
    es_status status;

    status = es_ratio_words(target_hz, spread_pct, &ratio);
    if (status != ES_OK)
        return status;

    /* Let any earlier CTRL write land */
    status = wait_apply(hw);
    if (status != ES_OK)
        return status;

    /* Write the data registers, then stop the sequencer so that it restarts from RESET */
    write_ratio(hw, &ratio);
    hw->write32(hw->ctx, ES_CAL_OFFSET, ES_FIELD_SET(CAL, G, ES_CAL_G_RESET));
    hw->write32(hw->ctx, ES_CTRL_OFFSET, ctrl_word(0, 0, 0));
    status = wait_apply(hw);
    if (status != ES_OK)
        return status;

    /* Clear a stale loss of lock, then start */
    hw->write32(hw->ctx, ES_STATUS_OFFSET, ES_FIELD_SET(STATUS, LOL, 1));
    hw->write32(hw->ctx, ES_CTRL_OFFSET, ctrl_word(1, 1, ratio.ssc_step != 0));
    return poll_final(hw);
}

/* new target while locked */

es_status es_retarget(const es_hw *hw, double target_hz, double spread_pct)
{
    es_ratio ratio;
    es_status status;
    uint32_t ctrl;

    status = es_ratio_words(target_hz, spread_pct, &ratio);
    if (status != ES_OK)
        return status;

    /* Only a locked loop is retargeted; es_bringup starts the others */
    status = es_check(hw);
    if (status != ES_OK)
        return status;
    status = wait_apply(hw);
    if (status != ES_OK)
        return status;

    /* Rewrite CTRL with START kept, so that the logic applies its ratio rule */
    write_ratio(hw, &ratio);
    ctrl = hw->read32(hw->ctx, ES_CTRL_OFFSET);
    ctrl &= ~ES_FIELD_SET(CTRL, SSC_EN, 1);
    ctrl |= ES_FIELD_SET(CTRL, SSC_EN, ratio.ssc_step != 0);
    hw->write32(hw->ctx, ES_CTRL_OFFSET, ctrl);

    /* APPLY_BUSY clears once the sequencer has taken the ratio; the first poll comes 1 us later */
    status = wait_apply(hw);
    if (status != ES_OK)
        return status;
    return poll_final(hw);
}

/* spread while locked */

es_status es_spread(const es_hw *hw, double spread_pct)
{
    uint32_t nint, nfrac, ctrl, step;
    double n;
    es_status status;

    if (!(spread_pct >= 0.0 && spread_pct <= ES_SPREAD_MAX_PCT))
        return ES_ERR_RANGE;

    status = es_check(hw);
    if (status != ES_OK)
        return status;

    /* Size the step from the ratio in the registers */
    nint = ES_FIELD_GET(NINT, NINT, hw->read32(hw->ctx, ES_NINT_OFFSET));
    nfrac = ES_FIELD_GET(NFRAC, NFRAC, hw->read32(hw->ctx, ES_NFRAC_OFFSET));
    n = (double)nint + (double)nfrac / nfrac_scale;
    step = spread_step(n, spread_pct);
    if (step > ES_FIELD_GET(SSC_STEP, STEP, ES_SSC_STEP_STEP_MASK))
        return ES_ERR_RANGE;

    status = wait_apply(hw);
    if (status != ES_OK)
        return status;

    /* The logic switches at the triangle's zero, so no step reaches the output. */
    ctrl = hw->read32(hw->ctx, ES_CTRL_OFFSET);
    if (step != 0)
        hw->write32(hw->ctx, ES_SSC_STEP_OFFSET, ES_FIELD_SET(SSC_STEP, STEP, step));
    ctrl &= ~ES_FIELD_SET(CTRL, SSC_EN, 1);
    ctrl |= ES_FIELD_SET(CTRL, SSC_EN, step != 0);
    hw->write32(hw->ctx, ES_CTRL_OFFSET, ctrl);

    return wait_apply(hw);
}
