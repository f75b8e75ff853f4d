// Cold-start outcomes and their sweep

#include "calibration.hpp"

namespace es {

void SweepResult::add(double ratio, const Calibration& cal)
{
    ++runs;
    if (cal.locked) {
        ++locked;
        if (locked == 1 || cal.lock_time_us > worst_lock_us) {
            worst_lock_us = cal.lock_time_us;
            worst_ratio = ratio;
        }
    } else if (cal.cal_range) {
        ++cal_range;
    } else {
        ++other_failures;
    }
}

}  // namespace es
