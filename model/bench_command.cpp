// es_model calibrate and bench

#include <algorithm>
#include <cmath>
#include <ctime>
#include <fstream>
#include <ostream>
#include <stdexcept>

#include "bench.hpp"
#include "bringup_cases.hpp"
#include "commands.hpp"
#include "noise.hpp"
#include "vco.hpp"

namespace es {

int command_calibrate(const Arguments& arguments, std::ostream& out, std::ostream& err)
{
    if (arguments.positional.size() != 1)
        throw std::runtime_error("calibrate: give one parameter file");
    Params params = read_params(arguments.positional[0]);
    double ratio = arguments.number("ratio");
    double spread = arguments.number("spread", 0.0);
    err << "calibrate: corner " << params.corner << ", N " << ratio << ", spread " << spread << " %\n";
    Model model(params);
    Calibration cal;
    try {
        cal = model.cold_start(ratio, spread);
    } catch (const UnmeasuredBand& missing) {
        // Name the band that a partial characterisation must add before the calibration can run whole
        err << "calibrate: the search reads band " << missing.band << ", which is not characterised\n";
        print_figure(out, "need_band", missing.band);
        return 0;
    }

    // Mean vctrl at the reference edges over the microsecond after the lock flag
    double vctrl = cal.vctrl_lock_v;
    if (cal.locked) {
        Loop& loop = model.loop();
        double sum = 0.0;
        int count = 0;
        loop.on_ref_rise = [&sum, &count, &loop](double) {
            sum += loop.filter.vctrl();
            ++count;
        };
        loop.run_for(1e-6);
        loop.on_ref_rise = nullptr;
        vctrl = sum / std::max(count, 1);
    }
    err << "calibrate: " << (cal.locked ? "locked" : "no lock") << ", state " << cal.state
        << (cal.cal_range ? ", CAL_RANGE" : "") << (cal.cal_lock ? ", CAL_LOCK" : "") << "\n";
    print_figure(out, "band", cal.band);
    print_figure(out, "trim", cal.trim);
    print_figure(out, "c_lo", cal.c_lo);
    print_figure(out, "c_hi", cal.c_hi);
    print_figure(out, "vctrl_lock_v", vctrl);
    print_figure(out, "lock_time_us", cal.lock_time_us);
    print_figure(out, "cal_range", cal.cal_range);
    if (!cal.locked)
        throw std::runtime_error("calibration did not lock (state " + std::to_string(cal.state) + ")");
    return 0;
}

int command_bench(const Arguments& arguments, std::ostream& out, std::ostream& err)
{
    if (arguments.positional.size() != 1)
        throw std::runtime_error("bench: give one parameter file");
    Params params = read_params(arguments.positional[0]);
    double step = arguments.number("sweep-step", 0.02);
    if (!(step > 0.0 && step <= 4.4))
        throw std::runtime_error("bench: --sweep-step must lie in (0, 4.4]");
    std::clock_t begin = std::clock();
    auto seconds = [begin] { return static_cast<double>(std::clock() - begin) / CLOCKS_PER_SEC; };
    err << "bench: corner " << params.corner << "\n";

    // Read the noise records first, so that a bad file fails before the long runs
    bool noise = arguments.has("noise");
    NoiseRecords records;
    if (noise)
        records = read_noise(arguments.options.at("noise"));
    else
        err << "bench: no --noise records: no random jitter figures\n";
    if (arguments.has("noise-out") && !noise)
        throw std::runtime_error("bench: --noise-out needs --noise");

    // Lock time over the cold-start sweep, spread off and on (DR-1)
    SweepResult sweep = cold_start_sweep(params, 17.6, 22.0, step, err);
    err << "bench: sweep of " << sweep.runs << " cold starts, " << sweep.locked << " locked, worst at N = "
        << sweep.worst_ratio << " (" << seconds() << " s CPU)\n";

    // Linear view at the six ratios
    int linear_unlocked = 0;
    std::vector<LinearPoint> points =
        linear_sweep(params, {17.6, 17.95, 18.95, 20.0, 21.95, 22.0}, err, &linear_unlocked);
    LinearSummary summary = summarise(points);

    // Lock points near both ends of each chosen band's window (DR-9): ratios that put them there, each
    // through its own cold start
    std::vector<double> edge_ratios;
    for (const LinearPoint& point : points)
        for (double vctrl : {params.pre_level[0] + 0.01, params.pre_level[2] - 0.01}) {
            double ratio = std::round(Vco(params).frequency(point.band, vctrl) / params.fref_hz * 1e4) / 1e4;
            bool known = std::find(edge_ratios.begin(), edge_ratios.end(), ratio) != edge_ratios.end();
            if (ratio >= 17.6 && ratio <= 22.0 && !known)
                edge_ratios.push_back(ratio);
        }
    std::vector<LinearPoint> edges = linear_sweep(params, edge_ratios, err);
    if (edges.empty())
        err << "bench: no window edge inside N = 17.6 to 22: the dr9 figures read 0\n";
    LinearSummary edge_summary = edges.empty() ? LinearSummary{} : summarise(edges);

    // Spread at N = 20
    SpreadResult spread = spread_run(params, 20.0, 0.5, err);
    err << "bench: spread run done (" << seconds() << " s CPU)\n";

    // The review's cases
    FastRailResult fast = fast_rail_case(params, 22.0, err);
    std::vector<CountPhaseResult> phases;
    for (double ratio : {17.6, 20.0, 22.0})
        phases.push_back(count_phase_case(params, ratio, 8, err));
    ReferenceLossResult loss = reference_loss_case(params, 20.0, false, err);
    ReferenceLossResult loss_high = reference_loss_case(params, 20.0, true, err);
    loss.passed = loss.passed && loss_high.passed;
    loss.gate_delay_ns = std::max(loss.gate_delay_ns, loss_high.gate_delay_ns);
    loss.pump_off_ns = std::max(loss.pump_off_ns, loss_high.pump_off_ns);
    loss.freq_deviation_pct = std::max(loss.freq_deviation_pct, loss_high.freq_deviation_pct);
    loss.freq_peak_pct = std::max(loss.freq_peak_pct, loss_high.freq_peak_pct);
    loss.relock_us = loss.relock_us < 0.0 || loss_high.relock_us < 0.0 ? -1.0
                                                                       : std::max(loss.relock_us, loss_high.relock_us);
    err << "bench: review cases done (" << seconds() << " s CPU)\n";

    // Bring-up cases through the C code
    int bringup = run_bringup_cases(params, err);
    err << "bench: bring-up cases done (" << seconds() << " s CPU)\n";

    // Figures
    print_figure(out, "lock_time_us", sweep.worst_lock_us);
    print_figure(out, "lock_failures", sweep.runs - sweep.locked);
    print_figure(out, "bw_min_mhz", summary.bw_min_hz / 1e6);
    print_figure(out, "bw_max_mhz", summary.bw_max_hz / 1e6);
    print_figure(out, "pm_min_deg", summary.pm_min_deg);
    print_figure(out, "linear_unlocked", linear_unlocked);
    print_figure(out, "gain_ratio_min", summary.gain_ratio_min);
    print_figure(out, "gain_ratio_max", summary.gain_ratio_max);
    print_figure(out, "spread_peak_pct", spread.peak_pct);
    print_figure(out, "spread_period_cycles", spread.period_cycles);
    print_figure(out, "spread_unlocks", spread.locked ? spread.unlocks : 1);
    print_figure(out, "bringup_passed", bringup);
    print_figure(out, "dr1_cal_range", sweep.cal_range);
    print_figure(out, "dr1_no_lock", sweep.other_failures);
    print_figure(out, "dr1_cold_starts", sweep.runs);
    print_figure(out, "dr2_lock_us", fast.lock_us);
    print_figure(out, "dr2_relock_us", fast.relock_us);
    print_figure(out, "dr2_band", fast.band);
    int s_spread = 0, code_changes = 0;
    for (const CountPhaseResult& phase : phases) {
        s_spread = std::max(s_spread, phase.s_max - phase.s_min);
        code_changes = std::max(code_changes, phase.codes - 1);
    }
    print_figure(out, "dr3_s_spread", s_spread);
    print_figure(out, "dr3_code_changes", code_changes);
    print_figure(out, "dr9_bw_min_mhz", edge_summary.bw_min_hz / 1e6);
    print_figure(out, "dr9_bw_max_mhz", edge_summary.bw_max_hz / 1e6);
    print_figure(out, "dr9_pm_min_deg", edge_summary.pm_min_deg);
    print_figure(out, "dr9_ratios", static_cast<double>(edges.size()));
    print_figure(out, "dr6_passed", loss.passed);
    print_figure(out, "dr6_gate_delay_ns", loss.gate_delay_ns);
    print_figure(out, "dr6_pump_off_ns", loss.pump_off_ns);
    print_figure(out, "dr6_freq_deviation_pct", loss.freq_deviation_pct);
    print_figure(out, "dr6_freq_peak_pct", loss.freq_peak_pct);
    print_figure(out, "dr6_relock_us", loss.relock_us);
    for (const LinearPoint& point : points) {
        char name[32];
        std::snprintf(name, sizeof name, "n%.2f", point.ratio);
        std::string prefix = name;
        prefix.replace(prefix.find('.'), 1, "_");
        print_figure(out, prefix + "_band", point.band);
        print_figure(out, prefix + "_code", point.code);
        print_figure(out, prefix + "_kvco_ghz_per_v", point.kvco_hz_per_v / 1e9);
        print_figure(out, prefix + "_icp_ua", point.icp_a * 1e6);
        print_figure(out, prefix + "_bw_mhz", point.bandwidth_hz / 1e6);
        print_figure(out, prefix + "_pm_deg", point.phase_margin_deg);
    }
    print_figure(out, "model_cpu_s", seconds());

    // Random jitter by source at the N = 20 lock point, a model estimate from the block runs' noise
    if (!noise)
        return 0;
    auto at_20 = std::find_if(points.begin(), points.end(), [](const LinearPoint& point) { return point.ratio == 20.0; });
    if (at_20 == points.end() || at_20->bandwidth_hz <= 0.0) {
        err << "bench: N = 20 did not lock for the linear view: no random jitter figures\n";
        return 0;
    }
    std::ofstream spectra;
    if (arguments.has("noise-out")) {
        spectra.open(arguments.options.at("noise-out"));
        if (!spectra)
            throw std::runtime_error("bench: cannot write " + arguments.options.at("noise-out"));
    }
    NoiseFigures figures = noise_figures(params, *at_20, records, err, spectra.is_open() ? &spectra : nullptr);
    if (spectra.is_open() && !spectra.flush())
        throw std::runtime_error("bench: cannot write " + arguments.options.at("noise-out"));
    print_figure(out, "rj_ps", figures.total_s * 1e12);
    for (NoiseSource source : noise_sources())
        print_figure(out, std::string("rj_") + noise_source_name(source) + "_ps",
                     figures.source_s[static_cast<int>(source)] * 1e12);
    print_figure(out, "tj_spread_ps", figures.spread_s * 1e12);
    print_figure(out, "tj_mash_ps", figures.mash.simulated_s * 1e12);
    return 0;
}

}  // namespace es
