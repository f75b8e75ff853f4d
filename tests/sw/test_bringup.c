/* Bring-up tests on a register file */

#include "es_bringup.h"
#include "es_regs.h"

#include <math.h>
#include <stdio.h>
#include <string.h>

#define REGISTER_COUNT 7
#define LOG_LENGTH 64

/* register file */

typedef struct fake_chip {
    uint32_t reg[REGISTER_COUNT];
    uint32_t calibrating;      /* STATUS from START until the outcome */
    uint32_t outcome;          /* STATUS once outcome_us have passed since START */
    uint32_t outcome_us;
    uint32_t busy_reads;       /* reads showing APPLY_BUSY after each CTRL write */
    uint32_t busy_left;
    uint32_t always;           /* STATUS bits shown whatever the state */
    int recalibrates;          /* a CTRL write while started runs the script again */
    uint32_t next_outcome;     /* outcome from the next CTRL write on, when not 0 */
    int started;
    uint32_t start_us;
    uint32_t now_us;
    uint32_t waits;
    uint32_t lol_cleared;
    int write_count;
    uint32_t write_offset[LOG_LENGTH];
    uint32_t write_value[LOG_LENGTH];
} fake_chip;

static uint32_t fake_read(void *ctx, uint32_t offset)
{
    fake_chip *chip = ctx;
    uint32_t word;

    if (offset != ES_STATUS_OFFSET)
        return chip->reg[offset / 4];

    /* STATUS follows the script */
    word = ES_FIELD_SET(STATUS, STATE, ES_STATE_RESET);
    if (chip->started)
        word = chip->now_us - chip->start_us >= chip->outcome_us ? chip->outcome : chip->calibrating;
    if (chip->busy_left > 0) {
        chip->busy_left--;
        word |= ES_STATUS_APPLY_BUSY_MASK;
    }
    return word | chip->always;
}

static void fake_write(void *ctx, uint32_t offset, uint32_t value)
{
    fake_chip *chip = ctx;

    if (chip->write_count < LOG_LENGTH) {
        chip->write_offset[chip->write_count] = offset;
        chip->write_value[chip->write_count] = value;
    }
    chip->write_count++;

    /* STATUS is write-1-to-clear */
    if (offset == ES_STATUS_OFFSET) {
        if (value & ES_STATUS_LOL_MASK)
            chip->lol_cleared++;
        return;
    }
    chip->reg[offset / 4] = value;

    /* CTRL applies the configuration */
    if (offset == ES_CTRL_OFFSET) {
        int start = (int)ES_FIELD_GET(CTRL, START, value);
        if (start && (!chip->started || chip->recalibrates))
            chip->start_us = chip->now_us;
        if (chip->next_outcome != 0)
            chip->outcome = chip->next_outcome;
        chip->started = start;
        chip->busy_left = chip->busy_reads;
    }
}

static void fake_wait(void *ctx, uint32_t us)
{
    fake_chip *chip = ctx;
    chip->now_us += us;
    chip->waits++;
}

static es_hw attach(fake_chip *chip)
{
    es_hw hw;
    hw.ctx = chip;
    hw.read32 = fake_read;
    hw.write32 = fake_write;
    hw.wait_us = fake_wait;
    return hw;
}

static void power_up(fake_chip *chip)
{
    memset(chip, 0, sizeof *chip);
    chip->reg[ES_CTRL_OFFSET / 4] = ES_CTRL_RESET;
    chip->reg[ES_NINT_OFFSET / 4] = ES_NINT_RESET;
    chip->reg[ES_CAL_OFFSET / 4] = ES_CAL_RESET;
    chip->calibrating = ES_FIELD_SET(STATUS, STATE, ES_STATE_SEARCH);
    chip->outcome = ES_FIELD_SET(STATUS, STATE, ES_STATE_LOCKED) | ES_STATUS_LOCK_MASK |
                    ES_FIELD_SET(STATUS, BAND, 9) | ES_FIELD_SET(STATUS, TRIM, 3);
    chip->outcome_us = 12;
    chip->busy_reads = 2;
}

/* Index of the last write to offset, or -1 */
static int last_write(const fake_chip *chip, uint32_t offset)
{
    int i;
    for (i = chip->write_count - 1; i >= 0; i--)
        if (i < LOG_LENGTH && chip->write_offset[i] == offset)
            return i;
    return -1;
}

/* checks */

static int passed;
static int failed;

static void check(int condition, const char *test, const char *what)
{
    if (condition) {
        passed++;
        return;
    }
    failed++;
    printf("FAIL %s: %s\n", test, what);
}

static void check_word(uint32_t got, uint32_t expected, const char *test, const char *what)
{
    char text[160];
    snprintf(text, sizeof text, "%s: got %lu, expected %lu", what, (unsigned long)got, (unsigned long)expected);
    check(got == expected, test, text);
}

static void check_status(es_status got, es_status expected, const char *test)
{
    char text[160];
    snprintf(text, sizeof text, "returned %s, expected %s", es_status_name(got), es_status_name(expected));
    check(got == expected, test, text);
}

/* tests */

static void test_range(void)
{
    static const double bad_targets[] = {4.399e9, 5.501e9, 0.0, -5.0e9, 2.5e9, 11.0e9};
    static const double bad_spreads[] = {-0.01, 0.51, 1.0};
    fake_chip chip;
    es_hw hw;
    size_t i;

    printf("test: targets and spreads outside the legal range\n");
    for (i = 0; i < sizeof bad_targets / sizeof bad_targets[0]; i++) {
        power_up(&chip);
        hw = attach(&chip);
        check_status(es_bringup(&hw, bad_targets[i], 0.5), ES_ERR_RANGE, "range target");
        check(chip.write_count == 0 && chip.waits == 0, "range target", "registers touched before the range check");
    }
    for (i = 0; i < sizeof bad_spreads / sizeof bad_spreads[0]; i++) {
        power_up(&chip);
        hw = attach(&chip);
        check_status(es_bringup(&hw, 5.0e9, bad_spreads[i]), ES_ERR_RANGE, "range spread");
        check(chip.write_count == 0, "range spread", "registers touched before the range check");
    }

    /* Reject NaN in both arguments */
    power_up(&chip);
    hw = attach(&chip);
    check_status(es_bringup(&hw, nan(""), 0.5), ES_ERR_RANGE, "range NaN target");
    check_status(es_bringup(&hw, 5.0e9, nan("")), ES_ERR_RANGE, "range NaN spread");
    check(chip.write_count == 0, "range NaN", "registers touched");
}

static void test_ratio_words(void)
{
    es_ratio ratio;

    printf("test: ratio words\n");

    /* 4.9 GHz: N = 19.6, 0.6 x 2^24 = 10066329.6, 0.005 x 19.6 x 2^24 / 4096 = 401.41 */
    check_status(es_ratio_words(4.9e9, 0.5, &ratio), ES_OK, "words 4.9 GHz");
    check_word(ratio.nint, 19, "words 4.9 GHz", "NINT");
    check_word(ratio.nfrac, 10066330, "words 4.9 GHz", "NFRAC");
    check_word(ratio.ssc_step, 401, "words 4.9 GHz", "SSC_STEP");

    /* 5.125 GHz: N = 20.5, half of 2^24 */
    check_status(es_ratio_words(5.125e9, 0.25, &ratio), ES_OK, "words 5.125 GHz");
    check_word(ratio.nint, 20, "words 5.125 GHz", "NINT");
    check_word(ratio.nfrac, 8388608, "words 5.125 GHz", "NFRAC");
    check_word(ratio.ssc_step, 210, "words 5.125 GHz", "SSC_STEP at 0.25 %");

    /* Both ends of the range */
    check_status(es_ratio_words(4.4e9, 0.5, &ratio), ES_OK, "words 4.4 GHz");
    check_word(ratio.nint, 17, "words 4.4 GHz", "NINT");
    check_word(ratio.nfrac, 10066330, "words 4.4 GHz", "NFRAC");
    check_word(ratio.ssc_step, 360, "words 4.4 GHz", "SSC_STEP");
    check_status(es_ratio_words(5.5e9, 0.0, &ratio), ES_OK, "words 5.5 GHz");
    check_word(ratio.nint, 22, "words 5.5 GHz", "NINT");
    check_word(ratio.nfrac, 0, "words 5.5 GHz", "NFRAC");
    check_word(ratio.ssc_step, 0, "words 5.5 GHz", "SSC_STEP with spread off");

    /* Carry a fraction that rounds up to one */
    check_status(es_ratio_words(250.0e6 * (20.0 - 1.0e-9), 0.0, &ratio), ES_OK, "words carry");
    check_word(ratio.nint, 20, "words carry", "NINT");
    check_word(ratio.nfrac, 0, "words carry", "NFRAC");
}

static void test_register_writes(void)
{
    fake_chip chip;
    es_hw hw;
    int nint_at, nfrac_at, step_at, cal_at, ctrl_at;
    es_status status;

    printf("test: register writes for 4.9 GHz with 0.5 %% spread\n");
    power_up(&chip);
    hw = attach(&chip);
    status = es_bringup(&hw, 4.9e9, 0.5);
    check_status(status, ES_OK, "writes");

    check_word(chip.reg[ES_NINT_OFFSET / 4], 19, "writes", "NINT");
    check_word(chip.reg[ES_NFRAC_OFFSET / 4], 10066330, "writes", "NFRAC");
    check_word(chip.reg[ES_SSC_STEP_OFFSET / 4], 401, "writes", "SSC_STEP");
    check_word(chip.reg[ES_CAL_OFFSET / 4], ES_CAL_RESET, "writes", "CAL");
    check_word(chip.reg[ES_CTRL_OFFSET / 4], ES_CTRL_START_MASK | ES_CTRL_AUTO_RELOCK_MASK | ES_CTRL_SSC_EN_MASK,
               "writes", "CTRL");

    /* Data registers first, then CTRL */
    nint_at = last_write(&chip, ES_NINT_OFFSET);
    nfrac_at = last_write(&chip, ES_NFRAC_OFFSET);
    step_at = last_write(&chip, ES_SSC_STEP_OFFSET);
    cal_at = last_write(&chip, ES_CAL_OFFSET);
    ctrl_at = last_write(&chip, ES_CTRL_OFFSET);
    check(nint_at >= 0 && nfrac_at >= 0 && step_at >= 0 && cal_at >= 0, "writes", "a data register not written");
    check(ctrl_at > nint_at && ctrl_at > nfrac_at && ctrl_at > step_at && ctrl_at > cal_at, "writes",
          "CTRL written before the data");
    check(chip.lol_cleared == 1, "writes", "LOL not cleared once before the start");

    /* Lock seen at the first poll past 12 us */
    check_word(chip.now_us - chip.start_us, 12, "writes", "microseconds from START to ES_OK");

    printf("test: spread off leaves SSC_EN clear\n");
    power_up(&chip);
    hw = attach(&chip);
    check_status(es_bringup(&hw, 5.0e9, 0.0), ES_OK, "spread off");
    check_word(chip.reg[ES_CTRL_OFFSET / 4], ES_CTRL_START_MASK | ES_CTRL_AUTO_RELOCK_MASK, "spread off", "CTRL");
    check_word(chip.reg[ES_NFRAC_OFFSET / 4], 0, "spread off", "NFRAC");
    check_word(chip.reg[ES_NINT_OFFSET / 4], 20, "spread off", "NINT");
}

static void test_restart(void)
{
    fake_chip chip;
    es_hw hw;
    int i, stops = 0, starts = 0, stop_at = -1, start_at = -1;

    printf("test: a running sequencer is stopped before the start\n");
    power_up(&chip);
    hw = attach(&chip);
    chip.reg[ES_CTRL_OFFSET / 4] = ES_CTRL_START_MASK;
    chip.started = 1;
    check_status(es_bringup(&hw, 5.0e9, 0.5), ES_OK, "restart");

    for (i = 0; i < chip.write_count && i < LOG_LENGTH; i++) {
        if (chip.write_offset[i] != ES_CTRL_OFFSET)
            continue;
        if (chip.write_value[i] & ES_CTRL_START_MASK) {
            starts++;
            start_at = i;
        } else {
            stops++;
            stop_at = i;
        }
    }
    check(stops == 1 && starts == 1 && stop_at < start_at, "restart", "CTRL not written as stop, then start");
}

static void test_timeout(void)
{
    fake_chip chip;
    es_hw hw;

    printf("test: STATUS never locks\n");
    power_up(&chip);
    hw = attach(&chip);
    chip.outcome = chip.calibrating;
    check_status(es_bringup(&hw, 5.0e9, 0.0), ES_ERR_TIMEOUT, "timeout");
    check_word(chip.now_us - chip.start_us, ES_POLL_LIMIT * ES_POLL_US, "timeout", "microseconds polled");

    /* The lock flag alone, outside LOCKED, is not lock */
    printf("test: lock flag outside LOCKED\n");
    power_up(&chip);
    hw = attach(&chip);
    chip.outcome = ES_FIELD_SET(STATUS, STATE, ES_STATE_WAIT_LOCK) | ES_STATUS_LOCK_MASK;
    check_status(es_bringup(&hw, 5.0e9, 0.0), ES_ERR_TIMEOUT, "lock flag in WAIT_LOCK");

    printf("test: APPLY_BUSY never clears\n");
    power_up(&chip);
    hw = attach(&chip);
    chip.busy_reads = 1000000;
    check_status(es_bringup(&hw, 5.0e9, 0.0), ES_ERR_TIMEOUT, "apply busy");
    check(chip.now_us < 1000, "apply busy", "waited without bound");

    printf("test: APPLY_BUSY never clears with the reference gone\n");
    power_up(&chip);
    hw = attach(&chip);
    chip.busy_reads = 1000000;
    chip.busy_left = 1000000;
    chip.always = ES_STATUS_REF_LOST_MASK;
    check_status(es_bringup(&hw, 5.0e9, 0.0), ES_ERR_REF, "apply busy, reference gone");
    check(chip.write_count == 0, "apply busy, reference gone", "registers written without a reference");
}

static void test_error_map(void)
{
    static const struct {
        const char *name;
        uint32_t outcome;
        es_status expected;
    } cases[] = {
        {"CAL_RANGE", ES_FIELD_SET(STATUS, STATE, ES_STATE_ERROR) | ES_STATUS_CAL_RANGE_MASK, ES_ERR_RANGE},
        {"CAL_LOCK", ES_FIELD_SET(STATUS, STATE, ES_STATE_ERROR) | ES_STATUS_CAL_LOCK_MASK, ES_ERR_LOCK},
        {"REF_LOST", ES_FIELD_SET(STATUS, STATE, ES_STATE_SEARCH) | ES_STATUS_REF_LOST_MASK, ES_ERR_REF},
        {"HOLDOVER", ES_FIELD_SET(STATUS, STATE, ES_STATE_HOLDOVER) | ES_STATUS_HOLDOVER_MASK, ES_ERR_REF},
        {"REF_LOST over a stale lock", ES_FIELD_SET(STATUS, STATE, ES_STATE_LOCKED) | ES_STATUS_LOCK_MASK |
                                           ES_STATUS_REF_LOST_MASK, ES_ERR_REF},
        {"ERROR without a flag", ES_FIELD_SET(STATUS, STATE, ES_STATE_ERROR), ES_ERR_LOCK},
        {"LOCKED", ES_FIELD_SET(STATUS, STATE, ES_STATE_LOCKED) | ES_STATUS_LOCK_MASK, ES_OK},
    };
    fake_chip chip;
    es_hw hw;
    size_t i;

    printf("test: each STATUS outcome mapped\n");
    for (i = 0; i < sizeof cases / sizeof cases[0]; i++) {
        power_up(&chip);
        hw = attach(&chip);
        chip.outcome = cases[i].outcome;
        check_status(es_bringup(&hw, 5.0e9, 0.0), cases[i].expected, cases[i].name);
        check_word(chip.now_us - chip.start_us, chip.outcome_us, cases[i].name, "microseconds to the outcome");
        check_status(es_check(&hw), cases[i].expected, cases[i].name);
    }
}

static void test_spread(void)
{
    fake_chip chip;
    es_hw hw;
    int writes;

    printf("test: spread on and off while locked\n");
    power_up(&chip);
    hw = attach(&chip);
    check_status(es_bringup(&hw, 5.0e9, 0.0), ES_OK, "spread lock");

    /* On: 0.005 x 20 x 2^24 / 4096 = 409.6 */
    check_status(es_spread(&hw, 0.5), ES_OK, "spread on");
    check_word(chip.reg[ES_SSC_STEP_OFFSET / 4], 410, "spread on", "SSC_STEP");
    check_word(chip.reg[ES_CTRL_OFFSET / 4], ES_CTRL_START_MASK | ES_CTRL_AUTO_RELOCK_MASK | ES_CTRL_SSC_EN_MASK,
               "spread on", "CTRL");
    check(last_write(&chip, ES_SSC_STEP_OFFSET) < last_write(&chip, ES_CTRL_OFFSET), "spread on",
          "CTRL written before SSC_STEP");

    /* Off: SSC_EN cleared, the rest of CTRL kept */
    writes = chip.write_count;
    check_status(es_spread(&hw, 0.0), ES_OK, "spread off");
    check_word(chip.reg[ES_CTRL_OFFSET / 4], ES_CTRL_START_MASK | ES_CTRL_AUTO_RELOCK_MASK, "spread off", "CTRL");
    check_word((uint32_t)(chip.write_count - writes), 1, "spread off", "writes");

    /* Out of range or unlocked: nothing written */
    writes = chip.write_count;
    check_status(es_spread(&hw, 0.6), ES_ERR_RANGE, "spread range");
    chip.outcome = ES_FIELD_SET(STATUS, STATE, ES_STATE_SEARCH);
    check_status(es_spread(&hw, 0.5), ES_ERR_LOCK, "spread unlocked");
    check_word((uint32_t)(chip.write_count - writes), 0, "spread refused", "writes");

    /* Fractional ratio read back: N = 20.5 gives 419.84 */
    power_up(&chip);
    hw = attach(&chip);
    check_status(es_bringup(&hw, 5.125e9, 0.0), ES_OK, "spread fractional lock");
    check_status(es_spread(&hw, 0.5), ES_OK, "spread fractional");
    check_word(chip.reg[ES_SSC_STEP_OFFSET / 4], 420, "spread fractional", "SSC_STEP");
}

/* Lock at 5 GHz, then the register log cleared */
static void lock_then_log(fake_chip *chip, es_hw *hw, const char *test)
{
    power_up(chip);
    *hw = attach(chip);
    check_status(es_bringup(hw, 5.0e9, 0.0), ES_OK, test);
    chip->write_count = 0;
    chip->lol_cleared = 0;
}

static void test_retarget(void)
{
    fake_chip chip;
    es_hw hw;
    int i, nint_at, nfrac_at, step_at, ctrl_at, stops = 0;
    uint32_t applied_us;

    printf("test: retarget while locked, kept in the band\n");
    lock_then_log(&chip, &hw, "retarget kept");
    check_status(es_retarget(&hw, 4.9e9, 0.5), ES_OK, "retarget kept");
    check_word(chip.reg[ES_NINT_OFFSET / 4], 19, "retarget kept", "NINT");
    check_word(chip.reg[ES_NFRAC_OFFSET / 4], 10066330, "retarget kept", "NFRAC");
    check_word(chip.reg[ES_SSC_STEP_OFFSET / 4], 401, "retarget kept", "SSC_STEP");
    check_word(chip.reg[ES_CTRL_OFFSET / 4], ES_CTRL_START_MASK | ES_CTRL_AUTO_RELOCK_MASK | ES_CTRL_SSC_EN_MASK,
               "retarget kept", "CTRL");

    /* Data registers first, then one CTRL write with START kept, no stop and no LOL clear */
    nint_at = last_write(&chip, ES_NINT_OFFSET);
    nfrac_at = last_write(&chip, ES_NFRAC_OFFSET);
    step_at = last_write(&chip, ES_SSC_STEP_OFFSET);
    ctrl_at = last_write(&chip, ES_CTRL_OFFSET);
    for (i = 0; i < chip.write_count && i < LOG_LENGTH; i++)
        stops += chip.write_offset[i] == ES_CTRL_OFFSET && !(chip.write_value[i] & ES_CTRL_START_MASK);
    check(nint_at >= 0 && nfrac_at >= 0 && step_at >= 0 && ctrl_at > nint_at && ctrl_at > nfrac_at &&
              ctrl_at > step_at,
          "retarget kept", "CTRL not written after the data registers");
    check_word((uint32_t)stops, 0, "retarget kept", "CTRL writes without START");
    check_word(chip.lol_cleared, 0, "retarget kept", "LOL clears");
    check_word((uint32_t)last_write(&chip, ES_CAL_OFFSET) + 1u, 0, "retarget kept", "CAL writes");

    printf("test: retarget while locked, recalibrated\n");
    lock_then_log(&chip, &hw, "retarget recalibrated");
    chip.recalibrates = 1;
    applied_us = chip.now_us;
    check_status(es_retarget(&hw, 5.5e9, 0.0), ES_OK, "retarget recalibrated");
    check_word(chip.reg[ES_NINT_OFFSET / 4], 22, "retarget recalibrated", "NINT");
    check_word(chip.reg[ES_CTRL_OFFSET / 4], ES_CTRL_START_MASK | ES_CTRL_AUTO_RELOCK_MASK, "retarget recalibrated",
               "CTRL with spread off");
    check(chip.now_us - chip.start_us == chip.outcome_us && chip.start_us >= applied_us, "retarget recalibrated",
          "not polled until the new lock");

    /* Each outcome of the recalibration maps as in es_bringup */
    printf("test: retarget outcomes\n");
    lock_then_log(&chip, &hw, "retarget range");
    chip.recalibrates = 1;
    chip.next_outcome = ES_FIELD_SET(STATUS, STATE, ES_STATE_ERROR) | ES_STATUS_CAL_RANGE_MASK;
    check_status(es_retarget(&hw, 5.5e9, 0.0), ES_ERR_RANGE, "retarget range");
    check(last_write(&chip, ES_CTRL_OFFSET) >= 0, "retarget range", "CTRL not written");
    lock_then_log(&chip, &hw, "retarget never locks");
    chip.recalibrates = 1;
    chip.next_outcome = chip.calibrating;
    applied_us = chip.now_us;
    check_status(es_retarget(&hw, 4.4e9, 0.0), ES_ERR_TIMEOUT, "retarget never locks");
    check(chip.now_us - applied_us <= ES_POLL_LIMIT * ES_POLL_US + 10u, "retarget never locks",
          "waited without bound");

    /* Refused before any write: out of range, not locked, no reference */
    printf("test: retarget refused\n");
    lock_then_log(&chip, &hw, "retarget refused");
    check_status(es_retarget(&hw, 5.6e9, 0.0), ES_ERR_RANGE, "retarget out of range");
    check_status(es_retarget(&hw, 5.0e9, 0.6), ES_ERR_RANGE, "retarget spread out of range");
    check_status(es_retarget(&hw, nan(""), 0.0), ES_ERR_RANGE, "retarget NaN");
    chip.outcome = ES_FIELD_SET(STATUS, STATE, ES_STATE_SEARCH);
    check_status(es_retarget(&hw, 5.2e9, 0.0), ES_ERR_LOCK, "retarget unlocked");
    chip.outcome = ES_FIELD_SET(STATUS, STATE, ES_STATE_LOCKED) | ES_STATUS_LOCK_MASK;
    chip.always = ES_STATUS_REF_LOST_MASK;
    check_status(es_retarget(&hw, 5.2e9, 0.0), ES_ERR_REF, "retarget without a reference");
    check_word((uint32_t)chip.write_count, 0, "retarget refused", "writes");
}

static void test_report(void)
{
    fake_chip chip;
    es_hw hw;
    es_report report;

    printf("test: STATUS fields decoded\n");
    power_up(&chip);
    hw = attach(&chip);
    chip.started = 1;
    chip.outcome_us = 0;
    chip.busy_reads = 0;
    chip.outcome = ES_FIELD_SET(STATUS, STATE, ES_STATE_HOLDOVER) | ES_STATUS_LOL_MASK | ES_STATUS_HOLDOVER_MASK |
                   ES_FIELD_SET(STATUS, BAND, 11) | ES_FIELD_SET(STATUS, TRIM, 6);
    es_read_status(&hw, &report);
    check_word(report.state, ES_STATE_HOLDOVER, "report", "state");
    check_word(report.band, 11, "report", "band");
    check_word(report.trim, 6, "report", "trim");
    check(report.lol && report.holdover && !report.lock && !report.ref_lost && !report.cal_range &&
              !report.cal_lock && !report.osc_stopped && !report.apply_busy,
          "report", "flags");
}

int main(void)
{
    test_range();
    test_ratio_words();
    test_register_writes();
    test_restart();
    test_timeout();
    test_error_map();
    test_spread();
    test_retarget();
    test_report();

    printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
