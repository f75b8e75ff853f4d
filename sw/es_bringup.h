/* Clock generator bring-up */

#ifndef ES_BRINGUP_H
#define ES_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

typedef struct es_hw {
    void *ctx;
    uint32_t (*read32)(void *ctx, uint32_t offset);
    void (*write32)(void *ctx, uint32_t offset, uint32_t value);
    void (*wait_us)(void *ctx, uint32_t us);   /* advances model time, or busy-waits on a chip */
} es_hw;

typedef enum {
    ES_OK = 0,
    ES_ERR_RANGE,
    ES_ERR_LOCK,
    ES_ERR_REF,
    ES_ERR_TIMEOUT
} es_status;

/* reference and legal range */
#define ES_FREF_HZ        250.0e6
#define ES_TARGET_MIN_HZ  4.4e9
#define ES_TARGET_MAX_HZ  5.5e9
#define ES_SPREAD_MAX_PCT 0.5

/* Lock is due within 25 us, and the slowest failing path (two WAIT_LOCK time-outs, each after a
   search and a gain count with a neighbour retry) ends near 40 us, so 200 polls of 1 us leave
   a factor of five over both. */
#define ES_POLL_US    1u
#define ES_POLL_LIMIT 200u

/* register words for one ratio */
typedef struct es_ratio {
    uint32_t nint;
    uint32_t nfrac;      /* 24 bits */
    uint32_t ssc_step;   /* triangle step at the requested spread */
} es_ratio;

/* STATUS, decoded */
typedef struct es_report {
    uint32_t state;
    int lock;
    int lol;
    int ref_lost;
    int osc_stopped;
    int cal_range;
    int cal_lock;
    int holdover;
    int apply_busy;
    uint32_t band;
    uint32_t trim;
} es_report;

es_status es_ratio_words(double target_hz, double spread_pct, es_ratio *ratio);
es_status es_bringup(const es_hw *hw, double target_hz, double spread_pct);

/* Spread on (spread_pct > 0) or off while locked. The new depth is taken when spread turns on, so
   turn it off before changing the depth. */
es_status es_spread(const es_hw *hw, double spread_pct);

/* New target while locked, with the spread as in es_bringup. The logic keeps band, trim and lock
   when the new target lies inside the band's window, and otherwise closes the output gate and
   recalibrates from SEARCH; either way STATUS is polled as in es_bringup. Unless the loop is
   locked, nothing is written and es_check's status is returned. */
es_status es_retarget(const es_hw *hw, double target_hz, double spread_pct);

/* ES_OK while locked; ES_ERR_LOCK also while calibration is still under way */
es_status es_check(const es_hw *hw);
void es_read_status(const es_hw *hw, es_report *report);
const char *es_status_name(es_status status);

#ifdef __cplusplus
}
#endif

#endif
