// Logic bench: es_ctrl with its loops closed around the model

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <exception>
#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "bringup_cases.hpp"
#include "es_bringup.h"
#include "es_regs.h"
#include "logic_checks.hpp"
#include "model.hpp"
#include "params.hpp"
#include "vco.hpp"

namespace {

using namespace es;

const double ratio = 20.0;
const double lock_limit_us = 25.0;
const double poll_s = 50e-9;

int failures = 0;

std::string text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.4g", value);
    return buffer;
}

// checks

class Case {
public:
    explicit Case(std::string name) : name_(std::move(name)) { std::cerr << "logic: case " << name_ << "\n"; }

    bool check(bool condition, const std::string& what)
    {
        std::cerr << "logic:   " << (condition ? "ok   " : "FAIL ") << what << "\n";
        if (!condition) {
            ++failures;
            passed_ = false;
        }
        return condition;
    }

    void crash(const std::string& what)
    {
        std::cerr << "logic:   FAIL crashed: " << what << "\n";
        ++failures;
        passed_ = false;
    }

    bool passed() const { return passed_; }
    const std::string& name() const { return name_; }

private:
    std::string name_;
    bool passed_ = true;
};

// STATUS, read at a fixed interval

struct Watch {
    std::vector<std::pair<double, int>> entered;  // time and state of each change
    bool lol = false;
    bool ref_lost = false;
    bool holdover = false;
    std::uint32_t last = 0;

    int state() const { return static_cast<int>(ES_FIELD_GET(STATUS, STATE, last)); }
    bool flag(std::uint32_t mask) const { return (last & mask) != 0; }
    bool locked() const { return state() == ES_STATE_LOCKED && flag(ES_STATUS_LOCK_MASK); }

    int entries(int state, double after = -1.0) const
    {
        int count = 0;
        for (const auto& [time, code] : entered)
            count += code == state && time > after;
        return count;
    }

    double first(int state, double after = -1.0) const
    {
        for (const auto& [time, code] : entered)
            if (code == state && time > after)
                return time;
        return -1.0;
    }

    // First state entered after `after` other than `other`
    int next_state(double after, int other) const
    {
        for (const auto& [time, code] : entered)
            if (time > after && code != other)
                return code;
        return -1;
    }
};

void read_status(Model& model, Watch& watch)
{
    std::uint32_t word = model.read32(ES_STATUS_OFFSET);
    int state = static_cast<int>(ES_FIELD_GET(STATUS, STATE, word));
    if (watch.entered.empty() || watch.entered.back().second != state)
        watch.entered.push_back({model.time(), state});
    watch.lol |= (word & ES_STATUS_LOL_MASK) != 0;
    watch.ref_lost |= (word & ES_STATUS_REF_LOST_MASK) != 0;
    watch.holdover |= (word & ES_STATUS_HOLDOVER_MASK) != 0 || state == ES_STATE_HOLDOVER;
    watch.last = word;
}

void watch_for(Model& model, Watch& watch, double duration, const std::function<bool(const Watch&)>& done = {})
{
    double stop = model.time() + duration;
    while (model.time() < stop) {
        model.loop().run_for(poll_s);
        read_status(model, watch);
        if (done && done(watch))
            return;
    }
}

bool is_locked(const Watch& watch) { return watch.locked(); }
bool is_error(const Watch& watch) { return watch.state() == ES_STATE_ERROR; }

// control changes

// Time of the first change after `since` that matches, or -1
double first_change(const Model& model, double since,
                    const std::function<bool(const LogicOutputs&, const LogicOutputs&)>& match)
{
    for (const ControlChange& change : model.changes())
        if (change.time > since && match(change.previous, change.present))
            return change.time;
    return -1.0;
}

bool gate_rises(const LogicOutputs& before, const LogicOutputs& after) { return !before.gate_en && after.gate_en; }
bool gate_falls(const LogicOutputs& before, const LogicOutputs& after) { return before.gate_en && !after.gate_en; }
bool lock_rises(const LogicOutputs& before, const LogicOutputs& after) { return !before.lock && after.lock; }
bool lock_falls(const LogicOutputs& before, const LogicOutputs& after) { return before.lock && !after.lock; }
bool pump_on(const LogicOutputs&, const LogicOutputs& after) { return after.en; }
bool pump_off(const LogicOutputs& before, const LogicOutputs& after) { return before.en && !after.en; }
bool band_moves(const LogicOutputs& before, const LogicOutputs& after) { return before.band != after.band; }
bool pfd_held(const LogicOutputs& before, const LogicOutputs& after) { return !before.pfd_rst && after.pfd_rst; }

// start and parameters

// Register words for ratio n; a ratio outside the bring-up range throws
es_ratio ratio_words(const Model& model, double n, double spread_pct)
{
    es_ratio words;
    if (es_ratio_words(n * model.params().fref_hz, spread_pct, &words) != ES_OK)
        throw std::runtime_error("ratio " + text(n) + " outside the bring-up range");
    return words;
}

void write_nint_nfrac(Model& model, const es_ratio& words)
{
    model.write32(ES_NINT_OFFSET, ES_FIELD_SET(NINT, NINT, words.nint));
    model.write32(ES_NFRAC_OFFSET, ES_FIELD_SET(NFRAC, NFRAC, words.nfrac));
}

// Reset, the data registers for the ratio, CTRL last
void start(Model& model, double n, double spread_pct)
{
    es_ratio words = ratio_words(model, n, spread_pct);
    model.reset();
    write_nint_nfrac(model, words);
    model.write32(ES_SSC_STEP_OFFSET, ES_FIELD_SET(SSC_STEP, STEP, words.ssc_step));
    model.write32(ES_CAL_OFFSET, ES_CAL_RESET);
    model.write32(ES_CTRL_OFFSET, ES_CTRL_START_MASK | ES_CTRL_AUTO_RELOCK_MASK |
                                      ES_FIELD_SET(CTRL, SSC_EN, words.ssc_step != 0));
}

// A pump whose output is open: currents at a millionth, a leak that walks vctrl off
Params pump_open(const Params& params, double leak_a)
{
    Params open = params;
    for (auto& points : open.icp)
        for (PumpPoint& point : points) {
            point.up_a *= 1e-6;
            point.down_a *= 1e-6;
        }
    open.pump_leak_a = leak_a;
    return open;
}

// Every band clipped below a ceiling: a ring that has drifted past the slow end of its band
Params ring_clipped(const Params& params, double ceiling_hz)
{
    Params clipped = params;
    for (auto& points : clipped.vco)
        for (VcoPoint& point : points)
            point.freq_hz = std::min(point.freq_hz, ceiling_hz);
    return clipped;
}

// Every band raised above a floor: a ring that has drifted past the fast end of its band
Params ring_floored(const Params& params, double floor_hz)
{
    Params floored = params;
    for (auto& points : floored.vco)
        for (VcoPoint& point : points)
            point.freq_hz = std::max(point.freq_hz, floor_hz);
    return floored;
}

// Bands whose lock window holds the target and 0.995 of it, with the count's error of 0.3 %
std::vector<int> bands_holding(const Params& params, double target_hz)
{
    Vco vco(params);
    std::vector<int> bands;
    for (int band = 0; band < band_count; ++band) {
        double fast = vco.frequency(band, params.pre_level[0]);
        double slow = vco.frequency(band, params.pre_level[2]);
        if (slow <= 0.995 * target_hz * 1.003 && fast >= target_hz * 0.997)
            bands.push_back(band);
    }
    return bands;
}

// Ring frequency over a span
double ring_frequency(Model& model, double span)
{
    double cycles = model.loop().ring_cycles(), time = model.time();
    model.loop().run_for(span);
    return (model.loop().ring_cycles() - cycles) / (model.time() - time);
}

// Cold start to lock; false when the lock flag never comes
bool lock_from_reset(Model& model, Case& test, Watch& watch)
{
    start(model, ratio, 0.0);
    watch_for(model, watch, 60e-6, is_locked);
    return test.check(watch.locked(), "cold start locks (state " + std::to_string(watch.state()) + ")");
}

// cases

struct Figures {
    double lock_us = -1.0;
    int band = -1;
    int trim = -1;
    int slope = -1;
    double gate_ns = -1.0;
    double gate_high_ns = -1.0;
    double gate_low_ns = -1.0;
    double held_pct = -1.0;
    double relock_us = -1.0;
    double peak_pct = -1.0;
    double spread_step = -1.0;
    double retarget_us = -1.0;
};

// One cold start at ratio n; the figures of the last run are kept
void cold_start_run(const Params& params, Case& test, Figures& figures, double n)
{
    Model model(params);
    Watch watch;
    start(model, n, 0.0);
    watch_for(model, watch, 60e-6, is_locked);
    double target = n * params.fref_hz;

    test.check(watch.locked(), "N = " + text(n) + ": state LOCKED with the lock flag");
    figures.lock_us = model.first_lock() < 0.0 ? -1.0 : (model.first_lock() - model.reset_release()) * 1e6;
    test.check(figures.lock_us > 0.0 && figures.lock_us <= lock_limit_us,
               "lock flag " + text(figures.lock_us) + " us after reset, limit " + text(lock_limit_us));

    // Check the state sequence
    double search = watch.first(ES_STATE_SEARCH), gain = watch.first(ES_STATE_GAIN);
    double close = watch.first(ES_STATE_CLOSE), wait = watch.first(ES_STATE_WAIT_LOCK);
    double locked = watch.first(ES_STATE_LOCKED);
    test.check(search > 0.0 && gain > search && close > gain && wait > close && locked > wait,
               "states in order SEARCH, GAIN, CLOSE, WAIT_LOCK, LOCKED");
    test.check(!watch.holdover && !watch.lol, "no HOLDOVER and no LOL on the way");

    // Check band and trim
    std::uint32_t status = model.read32(ES_STATUS_OFFSET);
    std::uint32_t count = model.read32(ES_COUNT_OFFSET);
    figures.band = model.loop().controls().band;
    figures.trim = model.loop().controls().trim;
    int c_lo = static_cast<int>(ES_FIELD_GET(COUNT, C_LO, count));
    int c_hi = static_cast<int>(ES_FIELD_GET(COUNT, C_HI, count));
    figures.slope = c_lo - c_hi;
    std::vector<int> right = bands_holding(params, target);
    std::string list;
    for (int band : right)
        list += " " + std::to_string(band);
    test.check(std::find(right.begin(), right.end(), figures.band) != right.end(),
               "band " + std::to_string(figures.band) + " holds the target (bands that do:" + list + ")");
    test.check(static_cast<int>(ES_FIELD_GET(STATUS, BAND, status)) == figures.band &&
                   static_cast<int>(ES_FIELD_GET(STATUS, TRIM, status)) == figures.trim,
               "STATUS shows band " + std::to_string(figures.band) + " and trim " + std::to_string(figures.trim));
    test.check(c_lo > c_hi && c_hi > 0, "count at V_lo " + std::to_string(c_lo) + " above the count at V_hi " +
                                            std::to_string(c_hi));

    // Check that the gate stays shut until lock
    double gate = first_change(model, 0.0, gate_rises);
    test.check(gate > 0.0 && gate >= model.first_lock() - 1e-12, "output gate opens with the lock flag, not before");

    // Measure the frequency in lock, the modulator's fraction included
    double freq = ring_frequency(model, 4e-6);
    double error_ppm = (freq / target - 1.0) * 1e6;
    test.check(std::fabs(error_ppm) < 100.0,
               "ring at " + text(freq / 1e9) + " GHz in lock, " + text(error_ppm) + " ppm from N fref, limit 100");
}

// An integer ratio, then a fractional one through the modulator
void cold_start(const Params& params, Case& test, Figures& figures)
{
    Figures fractional;
    cold_start_run(params, test, fractional, 19.55);
    cold_start_run(params, test, figures, ratio);
}

void calibration_range(const Params& params, Case& test)
{
    // Ask for 5.5 GHz with every band ending 10 % short of it
    Model model(bands_stop_short(params, 0.9 * ES_TARGET_MAX_HZ));
    Watch watch;
    start(model, ES_TARGET_MAX_HZ / params.fref_hz, 0.0);
    watch_for(model, watch, 60e-6, is_error);

    test.check(watch.state() == ES_STATE_ERROR, "ends in ERROR (state " + std::to_string(watch.state()) + ")");
    test.check(watch.flag(ES_STATUS_CAL_RANGE_MASK), "CAL_RANGE set");
    test.check(!watch.flag(ES_STATUS_CAL_LOCK_MASK), "CAL_LOCK clear");
    test.check(watch.entries(ES_STATE_CLOSE) == 0 && first_change(model, 0.0, pump_on) < 0.0,
               "loop never closed, pump never on");
    test.check(model.first_lock() < 0.0 && first_change(model, 0.0, gate_rises) < 0.0,
               "no lock flag, output gate never opened");
}

// One run with the pump open: a leak walks vctrl off, slow or fast, and the loop never holds lock
void lock_timeout_run(const Params& params, Case& test, double leak_a)
{
    Model model(pump_open(params, leak_a));
    Watch watch;
    start(model, ratio, 0.0);
    watch_for(model, watch, 80e-6, is_error);
    std::string side = leak_a > 0.0 ? "ring drifting slow: " : "ring drifting fast: ";

    int tries = watch.entries(ES_STATE_WAIT_LOCK);
    test.check(watch.state() == ES_STATE_ERROR,
               side + "ends in ERROR (state " + std::to_string(watch.state()) + ")");
    test.check(watch.flag(ES_STATUS_CAL_LOCK_MASK) && !watch.flag(ES_STATUS_CAL_RANGE_MASK),
               side + "CAL_LOCK set, CAL_RANGE clear");
    test.check(tries == 2 && watch.entries(ES_STATE_SEARCH) == 2,
               side + std::to_string(tries) + " tries of WAIT_LOCK, each after a search");

    // Time the first try
    double first_wait = watch.first(ES_STATE_WAIT_LOCK);
    int after = watch.next_state(first_wait, ES_STATE_WAIT_LOCK);
    double left = -1.0;
    for (const auto& [time, code] : watch.entered)
        if (time > first_wait && code != ES_STATE_WAIT_LOCK) {
            left = time;
            break;
        }
    double timeout_us = ES_LOCK_TIMEOUT / params.fref_hz * 1e6;
    double spent_us = (left - first_wait) * 1e6;
    test.check(after == ES_STATE_SEARCH && std::fabs(spent_us - timeout_us) < 0.2,
               side + "first try times out to SEARCH after " + text(spent_us) + " us (" + text(timeout_us) +
                   " due)");
    test.check(!watch.holdover && model.first_lock() < 0.0 && first_change(model, 0.0, gate_rises) < 0.0,
               side + "no HOLDOVER with the reference running, no lock flag, gate never opened");
}

void lock_timeout(const Params& params, Case& test)
{
    lock_timeout_run(params, test, 2e-6);
    lock_timeout_run(params, test, -2e-6);
}

// One slip run: the ring drifts 0.3 % off the target at the end of its band, the reference runs on
void slip_run(const Params& params, Case& test, double drift)
{
    Model model(params);
    Watch watch;
    if (!lock_from_reset(model, test, watch))
        return;
    model.loop().run_for(1e-6);

    double slipped = model.time();
    double target = ratio * params.fref_hz;
    int band = model.loop().controls().band;
    model.loop().vco = Vco(drift < 0.0 ? ring_clipped(params, (1.0 + drift) * target)
                                       : ring_floored(params, (1.0 + drift) * target));
    model.loop().vco.set_band(band);
    Watch after;
    watch_for(model, after, 20e-6, [](const Watch& w) { return w.entries(ES_STATE_SEARCH) > 0; });
    watch_for(model, after, 1e-6);

    std::string side = drift < 0.0 ? "ring slow: " : "ring fast: ";
    test.check(after.lol, side + "LOL set");
    test.check(after.entries(ES_STATE_SEARCH) > 0, side + "loss-of-lock path: SEARCH again with auto-relock");
    test.check(!after.holdover, side + "never HOLDOVER with the reference running");
    test.check(!after.ref_lost, side + "REF_LOST clear");
    test.check(first_change(model, slipped, lock_falls) > 0.0 && first_change(model, slipped, gate_falls) > 0.0,
               side + "lock flag fell and the output gate closed");
}

// A slow ring puts two reference edges between fdiv edges; a fast one leaves an fdiv period without one
void cycle_slip(const Params& params, Case& test)
{
    slip_run(params, test, -0.003);
    slip_run(params, test, 0.003);
}

// Trim and gain count of a plain cold start at N = 20, as cold_start leaves them, for a case run alone
Figures undisturbed_start(const Params& params, Case& test)
{
    Model model(params);
    Watch watch;
    Figures figures;
    if (!lock_from_reset(model, test, watch))
        return figures;
    std::uint32_t count = model.read32(ES_COUNT_OFFSET);
    figures.trim = model.loop().controls().trim;
    figures.slope =
        static_cast<int>(ES_FIELD_GET(COUNT, C_LO, count)) - static_cast<int>(ES_FIELD_GET(COUNT, C_HI, count));
    return figures;
}

void pause_in_gain(const Params& params, Case& test, const Figures& undisturbed)
{
    Model model(params);
    Watch watch;
    start(model, ratio, 0.0);
    watch_for(model, watch, 30e-6, [](const Watch& w) { return w.state() == ES_STATE_GAIN; });
    if (!test.check(watch.state() == ES_STATE_GAIN, "GAIN reached"))
        return;

    // Stop the reference for 1 us inside the first gain window
    watch_for(model, watch, 0.5e-6);
    test.check(watch.state() == ES_STATE_GAIN, "still in GAIN when the reference stops");
    double paused = model.time();
    model.stop_reference();
    watch_for(model, watch, 1e-6);
    model.restore_reference();
    bool lost = watch.ref_lost;
    watch_for(model, watch, 60e-6, is_locked);

    int next = watch.next_state(paused, ES_STATE_GAIN);
    test.check(lost, "REF_LOST seen while the reference is stopped");
    test.check(next == ES_STATE_SEARCH, "counts discarded: SEARCH follows the pause (state " +
                                            std::to_string(next) + ")");
    test.check(watch.locked(), "locks after the new search");

    // Compare the new gain count with the undisturbed one
    std::uint32_t count = model.read32(ES_COUNT_OFFSET);
    int slope = static_cast<int>(ES_FIELD_GET(COUNT, C_LO, count)) - static_cast<int>(ES_FIELD_GET(COUNT, C_HI, count));
    int trim = model.loop().controls().trim;
    test.check(std::abs(slope - undisturbed.slope) <= 4, "gain count " + std::to_string(slope) +
                                                             " against " + std::to_string(undisturbed.slope) +
                                                             " undisturbed (+-4)");
    test.check(std::abs(trim - undisturbed.trim) <= 1,
               "trim " + std::to_string(trim) + " against " + std::to_string(undisturbed.trim) + " undisturbed (+-1)");
}

// One outage: the reference stops high or low, a quarter period before its next edge
void reference_outage(const Params& params, Case& test, bool stop_high, Figures& figures)
{
    Model model(params);
    Watch watch;
    if (!lock_from_reset(model, test, watch))
        return;
    Loop& loop = model.loop();
    double period = loop.ref_period();
    double last_rise = 0.0;
    loop.on_ref_rise = [&last_rise](double t) { last_rise = t; };
    loop.run_for(1e-6);
    double locked_freq = ring_frequency(model, 64 * period);

    // Stop the reference; the edge due a quarter period later is the first one missing
    double stop_at = last_rise + (stop_high ? 0.25 : 0.75) * period;
    if (stop_at <= loop.time())
        stop_at += period;
    loop.run_until(stop_at);
    loop.stop_reference();
    double missing = stop_at + 0.25 * period;
    LogicOutputs held = loop.controls();
    std::string level = stop_high ? "stopped high: " : "stopped low: ";

    // Watch the ring in 10 ns windows for 3 us
    std::vector<std::pair<double, double>> windows;
    for (int window = 0; window < 300; ++window) {
        double time = loop.time();
        windows.push_back({time, ring_frequency(model, 10e-9)});
    }
    double gate = first_change(model, stop_at, gate_falls);
    double pump = first_change(model, stop_at, pump_off);
    double pfd = first_change(model, stop_at, pfd_held);
    double gate_ns = gate < 0.0 ? -1.0 : (gate - missing) * 1e9;
    figures.gate_ns = std::max(figures.gate_ns, gate_ns);
    (stop_high ? figures.gate_high_ns : figures.gate_low_ns) = gate_ns;
    test.check(gate > 0.0 && gate - missing <= period, level + "gate closed " + text(gate_ns) +
                                                           " ns after the first missing edge, limit " +
                                                           text(period * 1e9));
    test.check(pump > 0.0 && pump - missing <= period && pfd > 0.0 && pfd - missing <= period,
               level + "pump off " + text((pump - missing) * 1e9) + " ns and PFD reset " +
                   text((pfd - missing) * 1e9) + " ns after it");
    bool frozen = true;
    for (const ControlChange& change : model.changes())
        if (change.time > stop_at && (change.present.band != held.band || change.present.trim != held.trim))
            frozen = false;
    test.check(frozen, level + "band " + std::to_string(held.band) + " and trim " + std::to_string(held.trim) +
                           " frozen");

    double worst = pump < 0.0 ? 1.0 : 0.0;
    for (const auto& [time, freq] : windows)
        if (pump > 0.0 && time >= pump + 20e-9)
            worst = std::max(worst, std::fabs(freq / locked_freq - 1.0));
    figures.held_pct = std::max(figures.held_pct, 100.0 * worst);
    test.check(worst <= 0.01, level + "frequency held within " + text(100.0 * worst) + " %, limit 1 %");

    // The sequencer has no clock without the reference, so STATE keeps its last value; the flags tell
    read_status(model, watch);
    test.check(watch.flag(ES_STATUS_HOLDOVER_MASK) && watch.flag(ES_STATUS_REF_LOST_MASK),
               level + "HOLDOVER and REF_LOST in STATUS (state " + std::to_string(watch.state()) + ", lock flag " +
                   std::to_string(loop.controls().lock) + ")");
    test.check(!watch.flag(ES_STATUS_LOL_MASK) && !loop.controls().gate_en && !loop.controls().en,
               level + "LOL clear, gate closed, pump off");

    // Restore the reference: HOLDOVER, then relock on the held codes
    double restored = model.time();
    model.restore_reference();
    Watch back;
    watch_for(model, back, 20e-6, is_locked);
    double relock = first_change(model, restored, lock_rises);
    double relock_us = relock < 0.0 ? -1.0 : (relock - restored) * 1e6;
    figures.relock_us = std::max(figures.relock_us, relock_us);
    test.check(back.entries(ES_STATE_HOLDOVER) > 0, level + "HOLDOVER state once the reference returns");
    test.check(back.locked() && loop.controls().gate_en,
               level + "locked again " + text(relock_us) + " us after the reference returns, gate open");
    test.check(back.entries(ES_STATE_SEARCH) == 0 && loop.controls().band == held.band,
               level + "no new search, band kept");
}

void reference_lost(const Params& params, Case& test, Figures& figures)
{
    reference_outage(params, test, true, figures);
    reference_outage(params, test, false, figures);
}

void spread_toggle(const Params& params, Case& test, Figures& figures)
{
    Model model(params);
    Watch watch;
    if (!lock_from_reset(model, test, watch))
        return;
    Loop& loop = model.loop();
    double period = loop.ref_period();

    // Record the modulus at each divider edge
    std::vector<std::pair<double, int>> moduli;
    loop.on_fdiv_rise = [&](double t) { moduli.push_back({t, loop.controls().p}); };
    loop.run_for(2e-6);

    // Turn spread on, then off near the triangle's peak, 1.5 periods later
    es_ratio words = ratio_words(model, ratio, 0.5);
    double on = model.time();
    model.write32(ES_SSC_STEP_OFFSET, ES_FIELD_SET(SSC_STEP, STEP, words.ssc_step));
    model.write32(ES_CTRL_OFFSET, ES_CTRL_START_MASK | ES_CTRL_AUTO_RELOCK_MASK | ES_CTRL_SSC_EN_MASK);
    loop.run_for(1.5 * 2 * ES_TRIANGLE_HALF * period);
    double off = model.time();
    model.write32(ES_CTRL_OFFSET, ES_CTRL_START_MASK | ES_CTRL_AUTO_RELOCK_MASK);
    loop.run_for(2 * ES_TRIANGLE_HALF * period + 10e-6);
    loop.on_fdiv_rise = nullptr;
    read_status(model, watch);

    // Read the figures from the record, in blocks of 256 moduli
    SpreadFigures spread = spread_figures(moduli, on, off, ratio, 256, 2 * ES_TRIANGLE_HALF);
    figures.spread_step = spread.largest_step;
    figures.peak_pct = spread.peak_pct;

    test.check(std::fabs(spread.before_on - ratio) < 1e-3 && std::fabs(spread.first_on - ratio) < 0.02,
               "no step at spread on: mean modulus " + text(spread.before_on) + ", then " + text(spread.first_on));
    test.check(spread.largest_step < 0.04,
               "largest change between 256-cycle means " + text(spread.largest_step) + ", limit 0.04");
    test.check(spread.peak_pct >= 0.45 && spread.peak_pct <= 0.55,
               "peak down-spread " + text(spread.peak_pct) + " %, 0.45 to 0.55");
    test.check(ratio - spread.first_off > 0.0025 * ratio && spread.back_s > 0.0 &&
                   spread.back_s <= (2 * ES_TRIANGLE_HALF + 512) * period,
               "spread runs on to the triangle's zero: mean " + text(spread.first_off) + " after the write, back to N " +
                   text(spread.back_s * 1e6) + " us later");
    test.check(std::fabs(spread.tail - ratio) < 0.01, "back to N = " + text(spread.tail) + " after spread off");
    test.check(first_change(model, on, lock_falls) < 0.0 && !watch.flag(ES_STATUS_LOL_MASK) &&
                   watch.state() == ES_STATE_LOCKED,
               "lock held, LOL clear, state LOCKED");
}

// Ratio changes while locked

// Time from `since` to `time` in ns, or "never"
std::string ns_after(double time, double since)
{
    return time < 0.0 ? std::string("never") : text((time - since) * 1e9) + " ns after";
}

// NINT and NFRAC for ratio n, then CTRL rewritten as a configuration is applied
void write_ratio(Model& model, double n)
{
    write_nint_nfrac(model, ratio_words(model, n, 0.0));
    model.write32(ES_CTRL_OFFSET, ES_CTRL_START_MASK | ES_CTRL_AUTO_RELOCK_MASK);
}

// Lock at N = 20, then a ratio outside the band's window: the gate closes and the logic recalibrates
void ratio_step_run(const Params& params, Case& test, double n_new, Figures& figures)
{
    Model model(params);
    Watch watch;
    if (!lock_from_reset(model, test, watch))
        return;
    Loop& loop = model.loop();
    loop.run_for(1e-6);
    double old_target = ratio * params.fref_hz, new_target = n_new * params.fref_hz;
    LogicOutputs before = loop.controls();
    std::uint32_t count_before = model.read32(ES_COUNT_OFFSET);
    char label[48];
    std::snprintf(label, sizeof label, "N = %.6g to %.6g: ", ratio, n_new);
    std::string side = label;

    // Record the divider edges through the change
    DividerRecord edges;
    loop.on_fdiv_rise = [&](double t) { edges.push_back({t, loop.controls().p, loop.ring_cycles()}); };
    double writes = model.time();
    write_ratio(model, n_new);
    double applied = model.time();
    Watch after;
    watch_for(model, after, 60e-6, [](const Watch& w) { return w.locked() && w.entries(ES_STATE_SEARCH) > 0; });
    loop.on_fdiv_rise = nullptr;

    // Time the gate against the first modulus off the old ratio
    double moved = first_modulus_off(edges, writes, static_cast<int>(ratio));
    double gate_fall = first_change(model, writes, gate_falls);
    double lock_fall = first_change(model, writes, lock_falls);
    double gate_open = first_change(model, writes, gate_rises);
    double relock = first_change(model, writes, lock_rises);
    test.check(gate_fall > 0.0 && moved > 0.0 && gate_fall <= moved,
               side + "gate closed " + ns_after(gate_fall, applied) + " the CTRL write, before the divider's " +
                   "first new modulus (" + ns_after(moved, applied) + ")");
    test.check(lock_fall > 0.0 && lock_fall <= gate_fall, side + "lock flag fell with the gate");
    double band_move = first_change(model, writes, band_moves);
    double pump_stop = first_change(model, writes, pump_off);
    test.check(gate_fall > 0.0 && band_move > gate_fall && pump_stop > gate_fall,
               side + "band and pump change only after the gate closed (band " + ns_after(band_move, gate_fall) +
                   ", pump " + ns_after(pump_stop, gate_fall) + " it)");

    // Check the ring over every divider period that ended with the gate open after the writes
    double open_until = gate_fall < 0.0 ? edges.back().time : gate_fall;
    double worst = worst_drift(edges, writes, open_until, old_target);
    test.check(worst < 0.001, side + "ring within " + text(100.0 * worst) +
                                  " % of the old target while the gate was open, limit 0.1 %");

    // Check the recalibration
    double search = after.first(ES_STATE_SEARCH), gain = after.first(ES_STATE_GAIN, search);
    double wait = after.first(ES_STATE_WAIT_LOCK, gain), locked = after.first(ES_STATE_LOCKED, wait);
    test.check(search > 0.0 && gain > search && wait > gain && locked > wait && after.locked(),
               side + "SEARCH, GAIN, WAIT_LOCK, then LOCKED with the lock flag (state " +
                   std::to_string(after.state()) + ")");
    double relock_us = relock < 0.0 ? -1.0 : (relock - applied) * 1e6;
    figures.retarget_us = std::max(figures.retarget_us, relock_us);
    test.check(relock > 0.0 && relock_us <= lock_limit_us,
               side + "lock flag again " + text(relock_us) + " us after the write, limit " + text(lock_limit_us));
    test.check(gate_open > 0.0 && gate_open >= relock - 1e-12, side + "gate reopens with the lock flag, not before");
    test.check(!after.holdover && !after.ref_lost && !after.lol,
               side + "no HOLDOVER, REF_LOST or LOL with the reference running");

    // Check the new band and code against a cold start at the new ratio
    std::uint32_t status = model.read32(ES_STATUS_OFFSET);
    std::uint32_t count = model.read32(ES_COUNT_OFFSET);
    int band = loop.controls().band, trim = loop.controls().trim;
    std::vector<int> right = bands_holding(params, new_target);
    std::string list;
    for (int holding : right)
        list += " " + std::to_string(holding);
    test.check(band != before.band && std::find(right.begin(), right.end(), band) != right.end(),
               side + "band " + std::to_string(before.band) + " to " + std::to_string(band) +
                   ", which holds the new target (bands that do:" + list + ")");
    test.check(ES_FIELD_GET(COUNT, C_LO, count) != ES_FIELD_GET(COUNT, C_LO, count_before) &&
                   ES_FIELD_GET(COUNT, C_HI, count) != ES_FIELD_GET(COUNT, C_HI, count_before),
               side + "new gain count: c_lo " + std::to_string(ES_FIELD_GET(COUNT, C_LO, count_before)) + " to " +
                   std::to_string(ES_FIELD_GET(COUNT, C_LO, count)) + ", c_hi " +
                   std::to_string(ES_FIELD_GET(COUNT, C_HI, count_before)) + " to " +
                   std::to_string(ES_FIELD_GET(COUNT, C_HI, count)));
    Model fresh(params);
    Calibration cold = fresh.cold_start(n_new, 0.0);
    test.check(cold.locked && band == cold.band && std::abs(trim - cold.trim) <= 1,
               side + "band " + std::to_string(band) + ", trim " + std::to_string(before.trim) + " to " +
                   std::to_string(trim) + ", against band " + std::to_string(cold.band) + ", trim " +
                   std::to_string(cold.trim) + " from a cold start at the new ratio (trim +-1)");
    test.check(static_cast<int>(ES_FIELD_GET(STATUS, BAND, status)) == band &&
                   static_cast<int>(ES_FIELD_GET(STATUS, TRIM, status)) == trim,
               side + "STATUS shows band " + std::to_string(band) + " and trim " + std::to_string(trim));

    // Measure the ring at the new target
    double freq = ring_frequency(model, 4e-6);
    double error_ppm = (freq / new_target - 1.0) * 1e6;
    test.check(std::fabs(error_ppm) < 100.0, side + "ring at " + text(freq / 1e9) + " GHz, " + text(error_ppm) +
                                                 " ppm from the new N fref, limit 100");
}

// Up by 10 %, to 5.499 GHz as in the design review
void ratio_step_up(const Params& params, Case& test, Figures& figures)
{
    ratio_step_run(params, test, 5.499e9 / params.fref_hz, figures);
}

// Down by 10 %, to 4.5 GHz
void ratio_step_down(const Params& params, Case& test, Figures& figures)
{
    ratio_step_run(params, test, 0.9 * ratio, figures);
}

// A step of 1e-4 of N inside the band's window: lock, gate, band and code held
void ratio_step_small(const Params& params, Case& test)
{
    Model model(params);
    Watch watch;
    if (!lock_from_reset(model, test, watch))
        return;
    Loop& loop = model.loop();
    loop.run_for(1e-6);
    double n_new = ratio * (1.0 + 1e-4);
    LogicOutputs before = loop.controls();
    std::uint32_t count_before = model.read32(ES_COUNT_OFFSET);

    double writes = model.time();
    write_ratio(model, n_new);
    Watch after;
    watch_for(model, after, 10e-6);

    bool only_locked = !after.entered.empty();
    for (const auto& [time, code] : after.entered)
        only_locked = only_locked && code == ES_STATE_LOCKED;
    test.check(only_locked && after.locked(), "LOCKED with the lock flag at every read for 10 us");
    test.check(first_change(model, writes, lock_falls) < 0.0 && first_change(model, writes, gate_falls) < 0.0,
               "lock flag never fell, gate never closed");
    test.check(!after.lol && !after.holdover, "LOL clear, no HOLDOVER");
    std::uint32_t count = model.read32(ES_COUNT_OFFSET);
    test.check(loop.controls().band == before.band && loop.controls().trim == before.trim && count == count_before,
               "band " + std::to_string(loop.controls().band) + ", trim " + std::to_string(loop.controls().trim) +
                   " and the gain count kept (band " + std::to_string(before.band) + ", trim " +
                   std::to_string(before.trim) + " before)");

    // Measure the ring against both ratios
    double freq = ring_frequency(model, 8e-6);
    double new_ppm = (freq / (n_new * params.fref_hz) - 1.0) * 1e6;
    double old_ppm = (freq / (ratio * params.fref_hz) - 1.0) * 1e6;
    test.check(std::fabs(new_ppm) < 20.0, "ring at " + text(freq / 1e9) + " GHz, " + text(new_ppm) +
                                              " ppm from the new N fref (" + text(old_ppm) +
                                              " ppm from the old), limit 20");
}

}  // namespace

int main(int argc, char** argv)
{
    Params params;
    Figures figures;
    bool single = argc == 4 && std::string(argv[2]) == "--case";
    std::string only = single ? argv[3] : "";
    std::vector<std::pair<std::string, std::function<void(Case&)>>> cases = {
        {"cold_start", [&](Case& test) { cold_start(params, test, figures); }},
        {"calibration_range", [&](Case& test) { calibration_range(params, test); }},
        {"lock_timeout", [&](Case& test) { lock_timeout(params, test); }},
        {"cycle_slip", [&](Case& test) { cycle_slip(params, test); }},
        {"pause_in_gain", [&](Case& test) {
             pause_in_gain(params, test, single ? undisturbed_start(params, test) : figures);
         }},
        {"reference_lost", [&](Case& test) { reference_lost(params, test, figures); }},
        {"spread_toggle", [&](Case& test) { spread_toggle(params, test, figures); }},
        {"ratio_step_up", [&](Case& test) { ratio_step_up(params, test, figures); }},
        {"ratio_step_down", [&](Case& test) { ratio_step_down(params, test, figures); }},
        {"ratio_step_small", [&](Case& test) { ratio_step_small(params, test); }},
    };

    // Check the arguments: a parameter file, then --case NAME or nothing
    bool known = !single;
    for (const auto& entry : cases)
        known = known || entry.first == only;
    if ((argc != 2 && !single) || !known) {
        if (single)
            std::cerr << "logic: no case named '" << only << "'\n";
        std::cerr << "usage: es_logic_bench PARAMS [--case NAME]\ncases:";
        for (const auto& entry : cases)
            std::cerr << " " << entry.first;
        std::cerr << "\n";
        return 2;
    }
    try {
        params = read_params(argv[1]);
    } catch (const std::exception& error) {
        std::cerr << "logic: " << error.what() << "\n";
        return 1;
    }
    std::cerr << "logic: parameters " << argv[1] << " (corner " << params.corner << ")\n";

    // Run every case, or the one named; a failed case stays in the count
    int passed = 0;
    int run_count = 0;
    bool crashed = false;
    for (auto& [name, run] : cases) {
        if (single && name != only)
            continue;
        Case test(name);
        try {
            run(test);
        } catch (const std::exception& error) {
            test.crash(error.what());
            crashed = true;
        }
        std::cerr << "logic: case " << name << (test.passed() ? " passed" : " FAILED") << "\n";
        passed += test.passed();
        ++run_count;
    }

    std::cout << "failures = " << failures << "\n";
    std::cout << "cases_passed = " << passed << "\n";
    std::cout << "cases_run = " << run_count << "\n";

    // Judge a case run alone by itself; its figures stand only in a full run
    if (single)
        return passed == run_count ? 0 : 1;
    std::cout << "cold_start_lock_us = " << figures.lock_us << "\n";
    std::cout << "cold_start_band = " << figures.band << "\n";
    std::cout << "cold_start_trim = " << figures.trim << "\n";
    std::cout << "reference_lost_gate_ns = " << figures.gate_ns << "\n";
    std::cout << "reference_lost_gate_high_ns = " << figures.gate_high_ns << "\n";
    std::cout << "reference_lost_gate_low_ns = " << figures.gate_low_ns << "\n";
    std::cout << "reference_lost_held_pct = " << figures.held_pct << "\n";
    std::cout << "reference_lost_relock_us = " << figures.relock_us << "\n";
    std::cout << "spread_peak_pct = " << figures.peak_pct << "\n";
    std::cout << "spread_largest_step = " << figures.spread_step << "\n";
    std::cout << "ratio_step_relock_us = " << figures.retarget_us << "\n";
    return crashed ? 1 : 0;
}
