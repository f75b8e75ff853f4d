// Model bench: cold-start sweep, linear view, spread and the review's cases

#include "bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ostream>
#include <stdexcept>
#include <set>

#include "commands.hpp"
#include "es_regs.h"

namespace es {

SweepResult cold_start_sweep(const Params& params, double from, double to, double step, std::ostream& log)
{
    SweepResult result;
    double first_failure = 0.0;
    int points = static_cast<int>(std::lround((to - from) / step)) + 1;
    for (double spread : {0.0, 0.5}) {
        for (int i = 0; i < points; ++i) {
            double ratio = from + i * step;
            Model model(params);
            Calibration cal = model.cold_start(ratio, spread, cold_start_timeout_us);
            if (!cal.locked && result.runs == result.locked)
                first_failure = ratio;
            result.add(ratio, cal);
            if (cal.cal_range)
                log << "bench: CAL_RANGE at N = " << ratio << ", spread " << spread << " %\n";
            else if (!cal.locked)
                log << "bench: no lock at N = " << ratio << ", spread " << spread << " %, state " << cal.state
                    << (cal.cal_lock ? ", CAL_LOCK" : "") << "\n";
            if (i % 20 == 0)
                log << "bench: cold start N = " << ratio << ", spread " << spread << " %: "
                    << (cal.locked ? "lock in " + std::to_string(cal.lock_time_us) + " us" : "no lock") << ", band "
                    << cal.band << ", trim " << cal.trim << "\n";
        }
    }

    // A start that does not lock counts as the time-out, so the lock time fails with it
    int failures = result.runs - result.locked;
    if (failures > 0) {
        log << "bench: " << failures << " of " << result.runs << " cold starts did not lock (" << result.cal_range
            << " CAL_RANGE, " << result.other_failures << " other), the first at N = " << first_failure
            << ": lock time is the " << cold_start_timeout_us << " us time-out";
        if (result.locked > 0)
            log << " (worst of those that locked: " << result.worst_lock_us << " us at N = " << result.worst_ratio
                << ")";
        log << "\n";
        result.worst_lock_us = cold_start_timeout_us;
        result.worst_ratio = first_failure;
    }
    return result;
}

std::vector<LinearPoint> linear_sweep(const Params& params, const std::vector<double>& ratios, std::ostream& log,
                                      int* unlocked)
{
    std::vector<LinearPoint> points;
    int failures = 0;
    int uncounted = 0;
    for (double ratio : ratios) {
        // The band and code that the logic picks from a cold start
        Model model(params);
        Calibration cal = model.cold_start(ratio, 0.0, cold_start_timeout_us);

        // No lock, no loop: zero bandwidth and margin, so the rows that judge them fail
        if (!cal.locked) {
            LinearPoint point;
            point.ratio = ratio;
            point.band = cal.band;
            point.code = cal.trim;
            log << "bench: N = " << ratio << ": no lock for the linear view (state " << cal.state
                << (cal.cal_range ? ", CAL_RANGE" : "") << (cal.cal_lock ? ", CAL_LOCK" : "") << ", band "
                << cal.band << ", trim " << cal.trim << "): bw 0 MHz, pm 0 deg, no gain ratio\n";
            points.push_back(point);
            ++failures;
            continue;
        }
        LinearPoint point = linear_point(params, cal.band, cal.trim, ratio);
        log << "bench: N = " << ratio << ": band " << point.band << ", code " << point.code << ", vctrl "
            << point.vctrl_lock << " V, Kvco " << point.kvco_hz_per_v / 1e9 << " GHz/V, Icp " << point.icp_a * 1e6
            << " uA, crossover " << point.crossover_hz / 1e6 << " MHz, bw " << point.bandwidth_hz / 1e6
            << " MHz, pm " << point.phase_margin_deg << " deg\n";

        // Divide the local gain by the counted gain, S read from the logic's COUNT of this calibration
        try {
            add_counted_gain(params, point, cal.c_lo, cal.c_hi);
            char line[200];
            std::snprintf(line, sizeof line,
                          ": band %d, code %d, vctrl %.4f V, c_lo %d, c_hi %d, local %.3f GHz/V, counted %.3f GHz/V, "
                          "ratio %.3f\n",
                          point.band, point.code, point.vctrl_lock, point.c_lo, point.c_hi,
                          point.kvco_hz_per_v / 1e9, point.counted_hz_per_v / 1e9, point.gain_ratio);
            log << "bench: N = " << ratio << line;
        } catch (const std::runtime_error& error) {
            log << "bench: N = " << ratio << ": no counted gain (" << error.what() << "), no gain ratio\n";
            ++uncounted;
        }
        points.push_back(point);
    }
    if (failures > 0)
        log << "bench: " << failures << " of " << ratios.size()
            << " ratios did not lock for the linear view: least bandwidth and margin read 0\n";
    if (failures + uncounted > 0)
        log << "bench: " << failures + uncounted << " of " << ratios.size()
            << " ratios give no gain ratio: gain_ratio_min reads 0 and gain_ratio_max inf, so both fail\n";
    if (unlocked)
        *unlocked = failures;
    return points;
}

SpreadResult spread_run(const Params& params, double ratio, double spread_pct, std::ostream& log)
{
    SpreadResult result;
    Model model(params);
    Calibration cal = model.cold_start(ratio, spread_pct);
    if (!cal.locked) {
        log << "bench: spread run did not lock\n";
        return result;
    }
    result.locked = true;
    size_t changes_at_lock = model.changes().size();

    // Record the ring's cycles at each reference edge over three triangle periods
    Loop& loop = model.loop();
    std::vector<double> cycles_at_edge;
    loop.on_ref_rise = [&cycles_at_edge, &loop](double) { cycles_at_edge.push_back(loop.ring_cycles()); };
    double period = loop.ref_period();
    loop.run_for(3.3 * 8192 * period);
    loop.on_ref_rise = nullptr;
    for (size_t i = changes_at_lock; i < model.changes().size(); ++i)
        if (model.changes()[i].previous.lock && !model.changes()[i].present.lock)
            ++result.unlocks;

    std::vector<double> freq;
    for (size_t i = 1; i < cycles_at_edge.size(); ++i)
        freq.push_back((cycles_at_edge[i] - cycles_at_edge[i - 1]) / period);
    std::vector<Apex> apexes = triangle_apexes(freq, 16);
    result.apexes = static_cast<int>(apexes.size());
    for (const Apex& apex : apexes)
        log << "bench: spread " << (apex.top ? "top" : "bottom") << " at cycle " << apex.cycle << ": "
            << apex.freq_hz / 1e9 << " GHz\n";
    SpreadFigures figures = spread_figures(apexes);
    result.peak_pct = figures.peak_pct;
    result.period_cycles = figures.period_cycles;
    return result;
}

}  // namespace es
