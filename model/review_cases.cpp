// Model bench: the review's cases

#include <algorithm>
#include <cmath>
#include <ostream>
#include <set>
#include <utility>
#include <vector>

#include "bench.hpp"

namespace es {

namespace {

// Run until the lock flag is high after `since`, in quarter-microsecond steps; returns its time or -1
double wait_lock(Model& model, double since, double limit_us)
{
    double stop = model.time() + limit_us * 1e-6;
    while (model.time() < stop) {
        model.loop().run_for(0.25e-6);
        for (const ControlChange& change : model.changes())
            if (change.time > since && change.present.lock && !change.previous.lock)
                return change.time;
    }
    return -1.0;
}

}  // namespace

FastRailResult fast_rail_case(const Params& params, double ratio, std::ostream& log)
{
    FastRailResult result;
    ModelStart start;
    start.vctrl = start.vc1 = 0.0;
    Model model(params, start);
    Calibration cal = model.cold_start(ratio, 0.0);
    result.locked = cal.locked;
    result.band = cal.band;
    result.lock_us = cal.lock_time_us;
    if (!cal.locked)
        return result;

    // Throw both filter nodes to the fast rail, as a full sink pulse after CLOSE would
    Loop& loop = model.loop();
    loop.run_for(1e-6);
    double upset = loop.time();
    double dropped = loop.dropped_cycles();
    result.top_freq_hz = loop.vco.frequency(cal.band, 0.0);
    loop.set_filter(0.0, 0.0);
    double relock = wait_lock(model, upset, 40.0);
    for (const ControlChange& change : model.changes())
        if (change.time > upset && change.previous.lock && !change.present.lock)
            result.lost_lock = true;
    result.relock_us = relock < 0.0 ? -1.0 : (relock - upset) * 1e6;
    result.dropped_cycles = loop.dropped_cycles() - dropped;
    log << "bench: dr2 N = " << ratio << ": band " << cal.band << " (" << result.top_freq_hz / 1e9
        << " GHz at 0 V), cold start from 0 V locks in " << result.lock_us << " us; upset to 0 V: "
        << (result.lost_lock ? "lock lost, " : "lock held, ") << "lock again after " << result.relock_us
        << " us, divider dropped " << std::lround(result.dropped_cycles) << " ring cycles\n";
    return result;
}

CountPhaseResult count_phase_case(const Params& params, double ratio, int phases, std::ostream& log)
{
    CountPhaseResult result;
    result.ratio = ratio;
    result.s_min = 1 << 30;
    result.s_max = -1;
    result.code_min = 99;
    result.code_max = -1;
    std::set<int> codes;
    double period = 1.0 / params.fref_hz;
    for (int k = 0; k < phases; ++k) {
        // Move the reference by a fraction of its period against the ring and pclk
        ModelStart start;
        start.first_ref_s = 1e-9 + period * k / phases;
        Model model(params, start);
        Calibration cal = model.cold_start(ratio, 0.0);
        int s = std::abs(cal.c_lo - cal.c_hi);
        log << "bench: dr3 N = " << ratio << ", reference phase " << k << "/" << phases << ": c_lo " << cal.c_lo
            << ", c_hi " << cal.c_hi << ", S " << s << ", band " << cal.band << ", code " << cal.trim
            << (cal.locked ? "" : ", no lock") << "\n";
        ++result.runs;
        result.s_min = std::min(result.s_min, s);
        result.s_max = std::max(result.s_max, s);
        result.code_min = std::min(result.code_min, cal.trim);
        result.code_max = std::max(result.code_max, cal.trim);
        codes.insert(cal.trim);
    }
    result.codes = static_cast<int>(codes.size());
    return result;
}

ReferenceLossResult reference_loss_case(const Params& params, double ratio, bool stop_high, std::ostream& log)
{
    ReferenceLossResult result;
    Model model(params);
    Calibration cal = model.cold_start(ratio, 0.0);
    result.locked = cal.locked;
    if (!cal.locked)
        return result;
    Loop& loop = model.loop();
    double period = loop.ref_period();

    // Locked frequency over 64 reference cycles
    double last_rise = 0.0;
    loop.on_ref_rise = [&last_rise](double t) { last_rise = t; };
    loop.run_for(1e-6);
    double cycles0 = loop.ring_cycles(), time0 = loop.time();
    loop.run_for(64 * period);
    double locked_freq = (loop.ring_cycles() - cycles0) / (loop.time() - time0);

    // Stop the reference a quarter period before its next edge; that edge is the first one missing
    double stop_at = last_rise + (stop_high ? 0.25 : 0.75) * period;
    if (stop_at <= loop.time())
        stop_at += period;
    loop.run_until(stop_at);
    loop.stop_reference();
    double missing = stop_at + 0.25 * period;
    LogicOutputs held = loop.controls();
    size_t first_change = model.changes().size();

    // Watch the ring in 10 ns windows for 3 us
    std::vector<std::pair<double, double>> windows;
    for (int window = 0; window < 300; ++window) {
        double c = loop.ring_cycles(), t = loop.time();
        loop.run_for(10e-9);
        windows.push_back({t, (loop.ring_cycles() - c) / (loop.time() - t)});
    }
    result.codes_held = true;
    double pump_off = -1.0;
    for (size_t i = first_change; i < model.changes().size(); ++i) {
        const ControlChange& change = model.changes()[i];
        if (change.present.band != held.band || change.present.trim != held.trim)
            result.codes_held = false;
        if (result.gate_delay_ns < 0.0 && change.previous.gate_en && !change.present.gate_en)
            result.gate_delay_ns = (change.time - missing) * 1e9;
        if (pump_off < 0.0 && change.previous.en && !change.present.en)
            pump_off = change.time;
    }

    // The held frequency counts from 20 ns after the pump is off; the peak includes the pulse before it
    double peak = 0.0, worst = pump_off < 0.0 ? 1.0 : 0.0;
    for (const auto& [start, freq] : windows) {
        double deviation = std::fabs(freq / locked_freq - 1.0);
        peak = std::max(peak, deviation);
        if (pump_off >= 0.0 && start >= pump_off + 20e-9)
            worst = std::max(worst, deviation);
    }
    result.freq_deviation_pct = 100.0 * worst;
    result.freq_peak_pct = 100.0 * peak;
    result.pump_off_ns = pump_off < 0.0 ? -1.0 : (pump_off - missing) * 1e9;
    bool gate_closed = !loop.controls().gate_en;

    // Restore the reference; wait for the lock flag and the gate
    double restored = loop.time();
    model.restore_reference();
    double relock = wait_lock(model, restored, 30.0);
    if (relock >= 0.0) {
        result.relock_us = (relock - restored) * 1e6;
        loop.run_for(0.5e-6);
    }
    result.gate_reopened = loop.controls().gate_en;
    result.passed = result.codes_held && gate_closed && result.gate_delay_ns >= 0.0 &&
                    result.gate_delay_ns <= period * 1e9 && result.freq_deviation_pct <= 1.0 && relock >= 0.0 &&
                    result.gate_reopened;
    log << "bench: dr6 N = " << ratio << ", reference stopped " << (stop_high ? "high" : "low") << ": gate closed "
        << result.gate_delay_ns << " ns and the pump off " << result.pump_off_ns
        << " ns after the first missing edge, codes " << (result.codes_held ? "held" : "changed")
        << ", frequency within " << result.freq_deviation_pct << " % while held (" << result.freq_peak_pct
        << " % before the pump was off), lock again " << result.relock_us << " us after the reference returned, gate "
        << (result.gate_reopened ? "open" : "closed") << "\n";
    return result;
}

}  // namespace es
