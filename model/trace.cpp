// Cold-start trace: reset, calibration, lock and spread, one line a reference cycle

#include "trace.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <deque>
#include <fstream>
#include <ostream>
#include <stdexcept>

#include "commands.hpp"
#include "es_bringup.h"
#include "es_regs.h"
#include "model.hpp"

namespace es {

const char* state_name(int code)
{
    switch (code) {
    case ES_STATE_RESET:
        return "RESET";
    case ES_STATE_BIAS:
        return "BIAS";
    case ES_STATE_SEARCH:
        return "SEARCH";
    case ES_STATE_GAIN:
        return "GAIN";
    case ES_STATE_CHECK:
        return "CHECK";
    case ES_STATE_CLOSE:
        return "CLOSE";
    case ES_STATE_WAIT_LOCK:
        return "WAIT_LOCK";
    case ES_STATE_LOCKED:
        return "LOCKED";
    case ES_STATE_HOLDOVER:
        return "HOLDOVER";
    case ES_STATE_ERROR:
        return "ERROR";
    default:
        return "UNKNOWN";
    }
}

namespace {

// The bus as the bring-up code sees it; every STATUS read updates the state that the trace shows
class TraceBus {
public:
    TraceBus(Model& model, std::ostream& log) : model_(model), log_(log) {}

    std::uint32_t read32(std::uint32_t offset)
    {
        std::uint32_t value = model_.read32(offset);
        if (offset == ES_STATUS_OFFSET) {
            int state = static_cast<int>(ES_FIELD_GET(STATUS, STATE, value));
            if (state != state_)
                log_ << "trace: " << state_name(state) << " read at " << now_us() << " us\n";
            state_ = state;
            status_ = value;
        }
        return value;
    }
    void write32(std::uint32_t offset, std::uint32_t value) { model_.write32(offset, value); }

    // Read STATUS back to back until the time; one read takes about three pclk periods
    void poll_until(double time)
    {
        while (model_.time() < time)
            read32(ES_STATUS_OFFSET);
    }

    es_hw hw() { return es_hw{this, hw_read, hw_write, hw_wait}; }
    int state() const { return state_; }
    std::uint32_t status() const { return status_; }

private:
    double now_us() const { return (model_.time() - model_.reset_release()) * 1e6; }

    static std::uint32_t hw_read(void* context, std::uint32_t offset)
    {
        return static_cast<TraceBus*>(context)->read32(offset);
    }
    static void hw_write(void* context, std::uint32_t offset, std::uint32_t value)
    {
        static_cast<TraceBus*>(context)->write32(offset, value);
    }
    static void hw_wait(void* context, std::uint32_t us)
    {
        TraceBus* bus = static_cast<TraceBus*>(context);
        bus->poll_until(bus->model_.time() + us * 1e-6);
    }

    Model& model_;
    std::ostream& log_;
    int state_ = ES_STATE_RESET;
    std::uint32_t status_ = ES_STATUS_RESET;
};

}  // namespace

Trace run_trace(const Params& params, const TraceSetup& setup, std::ostream& log)
{
    Trace trace;
    trace.corner = params.corner;
    trace.ratio = setup.ratio;
    trace.target_hz = setup.ratio * params.fref_hz;
    trace.spread_pct = setup.spread_pct;
    trace.triangle_period_us = 2.0 * ES_TRIANGLE_HALF / params.fref_hz * 1e6;

    // Register words from the bring-up code's own arithmetic, spread off for the cold start
    es_ratio words;
    if (es_ratio_words(trace.target_hz, 0.0, &words) != ES_OK)
        throw std::runtime_error("ratio " + std::to_string(setup.ratio) + " outside the bring-up code's range");

    Model model(params);
    Loop& loop = model.loop();
    TraceBus bus(model, log);

    // Record each reference cycle at the edge that ends it: outputs and vctrl just before the edge
    std::deque<std::pair<double, double>> edges;  // time, ring cycles
    loop.on_ref_rise = [&](double time) {
        if (!edges.empty()) {
            const LogicOutputs& controls = loop.controls();
            TraceCycle cycle;
            cycle.time_s = time;
            cycle.state = bus.state();
            cycle.band = controls.band;
            cycle.trim = controls.trim;
            cycle.pre = controls.pre;
            cycle.s = controls.s;
            cycle.en = controls.en;
            cycle.gate_en = controls.gate_en;
            cycle.lock = controls.lock;
            cycle.vctrl = loop.filter.vctrl();
            cycle.freq_hz = (loop.ring_cycles() - edges.back().second) / (time - edges.back().first);
            cycle.freq_mean_hz = (loop.ring_cycles() - edges.front().second) / (time - edges.front().first);
            trace.cycles.push_back(cycle);
        }
        edges.emplace_back(time, loop.ring_cycles());
        if (static_cast<int>(edges.size()) > mean_cycles)
            edges.pop_front();
    };

    // Reset, the data registers, then CTRL, as Model::cold_start writes them
    model.reset();
    double release = model.reset_release();
    bus.write32(ES_NINT_OFFSET, ES_FIELD_SET(NINT, NINT, words.nint));
    bus.write32(ES_NFRAC_OFFSET, ES_FIELD_SET(NFRAC, NFRAC, words.nfrac));
    bus.write32(ES_SSC_STEP_OFFSET, ES_FIELD_SET(SSC_STEP, STEP, words.ssc_step));
    bus.write32(ES_CTRL_OFFSET, ES_FIELD_SET(CTRL, START, 1) | ES_FIELD_SET(CTRL, AUTO_RELOCK, 1));
    log << "trace: corner " << params.corner << ", N " << setup.ratio << ", CTRL written\n";

    // Poll STATUS until the lock flag, an error or the time-out
    double timeout = release + setup.lock_timeout_us * 1e-6;
    auto finish = [&] {
        loop.on_ref_rise = nullptr;
        for (TraceCycle& cycle : trace.cycles)
            cycle.time_s -= release;
    };
    while (model.first_lock() < 0.0 && model.time() < timeout) {
        std::uint32_t status = bus.read32(ES_STATUS_OFFSET);
        if (ES_FIELD_GET(STATUS, CAL_RANGE, status) || ES_FIELD_GET(STATUS, CAL_LOCK, status) ||
            ES_FIELD_GET(STATUS, STATE, status) == ES_STATE_ERROR)
            break;
    }
    if (model.first_lock() < 0.0) {
        log << "trace: no lock, STATUS 0x" << std::hex << bus.status() << std::dec << "\n";
        trace.stop_us = (model.time() - release) * 1e6;
        finish();
        return trace;
    }
    trace.lock_us = (model.first_lock() - release) * 1e6;
    for (const ControlChange& change : model.changes())
        if (change.present.lock && !change.previous.lock) {
            trace.lock_band = change.present.band;
            trace.lock_trim = change.present.trim;
            break;
        }
    log << "trace: lock flag at " << trace.lock_us << " us, band " << trace.lock_band << ", trim " << trace.lock_trim
        << "\n";

    // Turn the spread on through the bring-up code at its time
    trace.spread_at_us = setup.spread_at_us >= 0.0 ? setup.spread_at_us : trace.lock_us + 5.0;
    trace.stop_us = setup.stop_us >= 0.0 ? setup.stop_us : trace.spread_at_us + 2.0 * trace.triangle_period_us;
    if (trace.spread_at_us < trace.lock_us)
        throw std::runtime_error("spread time " + std::to_string(trace.spread_at_us) + " us lies before the lock at " +
                                 std::to_string(trace.lock_us) + " us");
    if (trace.stop_us <= trace.spread_at_us)
        throw std::runtime_error("stop time " + std::to_string(trace.stop_us) + " us is not after the spread time");
    bus.poll_until(release + trace.spread_at_us * 1e-6);
    es_hw hw = bus.hw();
    es_status status = es_spread(&hw, setup.spread_pct);
    if (status != ES_OK)
        throw std::runtime_error(std::string("es_spread failed: ") + es_status_name(status));
    log << "trace: spread " << setup.spread_pct << " % requested at " << trace.spread_at_us << " us\n";

    // Run to the stop time
    bus.poll_until(release + trace.stop_us * 1e-6);
    finish();
    log << "trace: " << trace.cycles.size() << " reference cycles to " << trace.stop_us << " us\n";
    return trace;
}

void write_trace(std::ostream& out, const Trace& trace, const std::string& params_path)
{
    char line[200];
    out << "# es_model trace: cold start at N = " << trace.ratio << ", corner " << trace.corner << " (model)\n";
    out << "# parameters " << params_path << "\n";
    if (trace.lock_us >= 0.0) {
        std::snprintf(line, sizeof line, "# target %.6f GHz, lock flag at %.4f us, band %d, trim %d\n",
                      trace.target_hz / 1e9, trace.lock_us, trace.lock_band, trace.lock_trim);
        out << line;
        std::snprintf(line, sizeof line, "# spread %.3g %% requested at %.4f us, stop at %.4f us\n",
                      trace.spread_pct, trace.spread_at_us, trace.stop_us);
    } else {
        std::snprintf(line, sizeof line, "# target %.6f GHz, no lock, stopped at %.4f us\n", trace.target_hz / 1e9,
                      trace.stop_us);
    }
    out << line;
    out << "# One line a reference cycle, at the reference edge that ends it, time from the reset release.\n";
    out << "# state: STATUS.STATE as last read over APB (a read takes about 30 ns, the crossing adds a few pclk).\n";
    out << "# Codes, flags and vctrl just before the edge; freq: ring cycles over the cycle / its length;\n";
    out << "# freq_mean: the same over the last " << mean_cycles << " reference cycles.\n";
    out << "# time_us state_code state band trim pre s en gate_en lock vctrl_v freq_ghz freq_mean_ghz\n";
    for (const TraceCycle& cycle : trace.cycles) {
        std::snprintf(line, sizeof line, "%.4f %d %s %d %d %d %d %d %d %d %.5f %.6f %.6f\n", cycle.time_s * 1e6,
                      cycle.state, state_name(cycle.state), cycle.band, cycle.trim, cycle.pre, cycle.s, cycle.en,
                      cycle.gate_en, cycle.lock, cycle.vctrl, cycle.freq_hz / 1e9, cycle.freq_mean_hz / 1e9);
        out << line;
    }
}

FrequencyRange frequency_range(const Trace& trace, double from_us)
{
    FrequencyRange range;
    bool any = false;
    for (const TraceCycle& cycle : trace.cycles) {
        if (cycle.time_s * 1e6 < from_us)
            continue;
        if (!any || cycle.freq_mean_hz < range.low_hz)
            range.low_hz = cycle.freq_mean_hz;
        if (!any || cycle.freq_mean_hz > range.high_hz)
            range.high_hz = cycle.freq_mean_hz;
        any = true;
    }
    if (!any)
        throw std::runtime_error("no trace cycles after " + std::to_string(from_us) + " us");
    return range;
}

int command_trace(const Arguments& arguments, std::ostream& out, std::ostream& err)
{
    if (arguments.positional.size() != 1)
        throw std::runtime_error("trace: give one parameter file");
    if (!arguments.has("out"))
        throw std::runtime_error("trace: give --out FILE");
    Params params = read_params(arguments.positional[0]);
    TraceSetup setup;
    setup.ratio = arguments.number("ratio");
    setup.spread_pct = arguments.number("spread", setup.spread_pct);
    if (arguments.has("spread-at-us")) {
        setup.spread_at_us = arguments.number("spread-at-us");
        if (setup.spread_at_us < 0.0)
            throw std::runtime_error("trace: --spread-at-us must not be negative");
    }
    if (arguments.has("stop-us")) {
        setup.stop_us = arguments.number("stop-us");
        if (!(setup.stop_us > 0.0) || (setup.spread_at_us >= 0.0 && setup.stop_us <= setup.spread_at_us))
            throw std::runtime_error("trace: --stop-us must lie after the spread time");
    }
    if (!(setup.spread_pct > 0.0))
        throw std::runtime_error("trace: --spread must be above 0 %");
    Trace trace = run_trace(params, setup, err);

    // Write the cycles, even without a lock, so that a failed start can be read
    const std::string& path = arguments.options.at("out");
    std::ofstream file(path);
    write_trace(file, trace, arguments.positional[0]);
    file.close();
    if (!file)
        throw std::runtime_error("trace: cannot write " + path);
    err << "trace: wrote " << path << "\n";
    if (trace.lock_us < 0.0)
        throw std::runtime_error("no lock within " + std::to_string(setup.lock_timeout_us) + " us (trace in " + path +
                                 ")");

    // Figures: lock, codes, the frequency before the spread and over its last triangle period
    double sum = 0.0;
    int count = 0;
    for (const TraceCycle& cycle : trace.cycles)
        if (cycle.time_s * 1e6 >= trace.spread_at_us - 1.0 && cycle.time_s * 1e6 < trace.spread_at_us) {
            sum += cycle.freq_hz;
            ++count;
        }
    FrequencyRange spread =
        frequency_range(trace, std::max(trace.spread_at_us, trace.stop_us - trace.triangle_period_us));
    print_figure(out, "lock_time_us", trace.lock_us);
    print_figure(out, "band", trace.lock_band);
    print_figure(out, "trim", trace.lock_trim);
    print_figure(out, "target_ghz", trace.target_hz / 1e9);
    print_figure(out, "spread_floor_ghz", trace.target_hz * (1.0 - trace.spread_pct / 100.0) / 1e9);
    print_figure(out, "spread_at_us", trace.spread_at_us);
    print_figure(out, "stop_us", trace.stop_us);
    print_figure(out, "locked_freq_ghz", count > 0 ? sum / count / 1e9 : -1.0);
    print_figure(out, "spread_low_ghz", spread.low_hz / 1e9);
    print_figure(out, "spread_high_ghz", spread.high_hz / 1e9);
    print_figure(out, "cycles", static_cast<double>(trace.cycles.size()));
    return 0;
}

}  // namespace es
