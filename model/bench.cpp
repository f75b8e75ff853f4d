// Model bench: cold-start sweep, linear view, spread and the review's cases

#include "bench.hpp"

#include <algorithm>
#include <cmath>
#include <ostream>
#include <set>
#include <stdexcept>

#include "commands.hpp"
#include "es_regs.h"

namespace es {

SweepResult cold_start_sweep(const Params& params, double from, double to, double step, std::ostream& log)
{
    SweepResult result;
    int points = static_cast<int>(std::lround((to - from) / step)) + 1;
    for (double spread : {0.0, 0.5}) {
        for (int i = 0; i < points; ++i) {
            double ratio = from + i * step;
            Model model(params);
            Calibration cal = model.cold_start(ratio, spread);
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
    return result;
}

std::vector<LinearPoint> linear_sweep(const Params& params, const std::vector<double>& ratios, std::ostream& log)
{
    std::vector<LinearPoint> points;
    for (double ratio : ratios) {
        // The band and code that the logic picks from a cold start
        Model model(params);
        Calibration cal = model.cold_start(ratio, 0.0);
        if (!cal.locked)
            throw std::runtime_error("no lock at N = " + std::to_string(ratio) + " for the linear view");
        LinearPoint point = linear_point(params, cal.band, cal.trim, ratio);
        log << "bench: N = " << ratio << ": band " << point.band << ", code " << point.code << ", vctrl "
            << point.vctrl_lock << " V, Kvco " << point.kvco_hz_per_v / 1e9 << " GHz/V, Icp " << point.icp_a * 1e6
            << " uA, crossover " << point.crossover_hz / 1e6 << " MHz, bw " << point.bandwidth_hz / 1e6
            << " MHz, pm " << point.phase_margin_deg << " deg\n";
        points.push_back(point);
    }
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
