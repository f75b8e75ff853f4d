// Model bench: cold-start sweep, linear view, spread and the review's cases

#pragma once

#include <iosfwd>
#include <vector>

#include "linear.hpp"
#include "model.hpp"
#include "params.hpp"
#include "spread.hpp"

namespace es {

// Time-out of each cold start; a start that does not lock within it reads as this lock time
constexpr double cold_start_timeout_us = 60.0;

// Cold starts over the ratios, spread off and on; worst_lock_us is the time-out when any start fails
SweepResult cold_start_sweep(const Params& params, double from, double to, double step, std::ostream& log);

// Linear view at the ratios, with the local gain over the gain that the trim counted; a ratio that does not
// lock reads zero bandwidth and margin and no gain ratio, counted in unlocked
std::vector<LinearPoint> linear_sweep(const Params& params, const std::vector<double>& ratios, std::ostream& log,
                                      int* unlocked = nullptr);

struct SpreadResult {
    bool locked = false;
    double peak_pct = 0.0;
    double period_cycles = 0.0;
    int unlocks = 0;
    int apexes = 0;
};

SpreadResult spread_run(const Params& params, double ratio, double spread_pct, std::ostream& log);

}  // namespace es

namespace es {

// DR-2: a cold start from the fast rail, then the filter thrown to the fast rail while locked
struct FastRailResult {
    bool locked = false;
    int band = -1;
    double lock_us = -1.0;
    double relock_us = -1.0;
    bool lost_lock = false;
    double dropped_cycles = 0.0;
    double top_freq_hz = 0.0;
};
FastRailResult fast_rail_case(const Params& params, double ratio, std::ostream& log);

// DR-3: the gain count's start phase swept by moving the reference against the ring
struct CountPhaseResult {
    double ratio = 0.0;
    int runs = 0;
    int s_min = 0;
    int s_max = 0;
    int codes = 0;
    int code_min = 0;
    int code_max = 0;
};
CountPhaseResult count_phase_case(const Params& params, double ratio, int phases, std::ostream& log);

// DR-6: the reference removed and restored while locked
struct ReferenceLossResult {
    bool locked = false;
    bool codes_held = false;
    double gate_delay_ns = -1.0;  // from the first missing reference edge
    double pump_off_ns = -1.0;
    double freq_deviation_pct = 100.0;  // while held: from 20 ns after the pump is off
    double freq_peak_pct = 100.0;       // the whole outage, the pulse before the pump is off included
    double relock_us = -1.0;
    bool gate_reopened = false;
    bool passed = false;
};
ReferenceLossResult reference_loss_case(const Params& params, double ratio, bool stop_high, std::ostream& log);

}  // namespace es
