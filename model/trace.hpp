// Cold-start trace: reset, calibration, lock and spread, one line a reference cycle

#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "params.hpp"

namespace es {

struct Arguments;

struct TraceSetup {
    double ratio = 20.0;
    double spread_pct = 0.5;
    double spread_at_us = -1.0;  // from the reset release; below 0: 5 us after the lock flag
    double stop_us = -1.0;       // from the reset release; below 0: two triangle periods after the spread request
    double lock_timeout_us = 60.0;
};

// One reference cycle, seen at the reference edge that ends it
struct TraceCycle {
    double time_s = 0.0;  // from the reset release
    int state = 0;        // STATUS.STATE, as last read over APB
    int band = 0;
    int trim = 0;
    bool pre = false;
    int s = 3;
    bool en = false;
    bool gate_en = false;
    bool lock = false;
    double vctrl = 0.0;
    double freq_hz = 0.0;       // ring cycles over the cycle / its length
    double freq_mean_hz = 0.0;  // the same over the last mean_cycles cycles (fewer at the start)
};

constexpr int mean_cycles = 64;

struct Trace {
    std::string corner;
    double ratio = 0.0;
    double target_hz = 0.0;
    double spread_pct = 0.0;
    double lock_us = -1.0;  // reset release to the lock flag
    int lock_band = -1;
    int lock_trim = -1;
    double spread_at_us = -1.0;
    double stop_us = -1.0;
    double triangle_period_us = 0.0;
    std::vector<TraceCycle> cycles;
};

const char* state_name(int code);

// Cold start from reset through lock, spread on at its time, run to the stop time
Trace run_trace(const Params& params, const TraceSetup& setup, std::ostream& log);

void write_trace(std::ostream& out, const Trace& trace, const std::string& params_path);

// Lowest and highest mean frequency from a time to the end
struct FrequencyRange {
    double low_hz = 0.0;
    double high_hz = 0.0;
};
FrequencyRange frequency_range(const Trace& trace, double from_us);

int command_trace(const Arguments& arguments, std::ostream& out, std::ostream& err);

}  // namespace es
