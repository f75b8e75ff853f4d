// Cold-start outcomes and their sweep

#pragma once

namespace es {

// Outcome of one cold start
struct Calibration {
    bool locked = false;
    bool cal_range = false;
    bool cal_lock = false;
    double lock_time_us = -1.0;  // reset release to the lock flag
    int band = -1;
    int trim = -1;
    int c_lo = -1;
    int c_hi = -1;
    int search = -1;
    int state = -1;
    double vctrl_lock_v = 0.0;
};

// Cold starts over the ratio sweep: the worst lock time and the failures by kind
struct SweepResult {
    int runs = 0;
    int locked = 0;
    int cal_range = 0;
    int other_failures = 0;
    double worst_lock_us = 0.0;
    double worst_ratio = 0.0;

    void add(double ratio, const Calibration& cal);
};

}  // namespace es
