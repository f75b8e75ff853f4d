// Phase-step response with the codes forced

#include "step_response.hpp"

#include <algorithm>
#include <cmath>
#include <ostream>
#include <stdexcept>

#include "logic.hpp"
#include "loop.hpp"

namespace es {

std::vector<PhaseCycle> pair_edges(const std::vector<double>& ref_edges, const std::vector<double>& fdiv_edges,
                                   double from, double period)
{
    std::vector<PhaseCycle> cycles;
    for (double ref : ref_edges) {
        if (ref < from)
            continue;
        auto next = std::lower_bound(fdiv_edges.begin(), fdiv_edges.end(), ref);
        double nearest = next != fdiv_edges.end() ? *next : HUGE_VAL;
        if (next != fdiv_edges.begin() && std::fabs(*(next - 1) - ref) < std::fabs(nearest - ref))
            nearest = *(next - 1);
        if (!(std::fabs(nearest - ref) <= 0.5 * period))
            throw std::runtime_error("lost cycle: no fdiv edge within half a period of the ref edge at " +
                                     std::to_string(ref) + " s");
        cycles.push_back({static_cast<int>(cycles.size()) + 1, ref, (nearest - ref) * 1e12});
    }
    return cycles;
}

std::vector<PhaseCycle> step_response(const Params& params, const StepSetup& setup, std::ostream& log)
{
    double period = 1.0 / params.fref_hz;
    double first_ref = setup.first_ref_s;

    // Release half a period before an open-loop fdiv edge, the first at or after the asked release plus half a
    // period, and put the reference edge the step ahead of it, as the transistor bench does
    double release = setup.release_s;
    if (first_ref < 0.0) {
        ForcedCodes codes(setup.band, setup.trim, setup.ratio);
        codes.hold_pfd(true);
        Loop open(params, codes);
        open.set_filter(setup.vctrl, setup.vc1);
        double edge = -1.0, after = setup.release_s + 0.5 * period;
        open.on_fdiv_rise = [&edge, after](double t) {
            if (edge < 0.0 && t >= after)
                edge = t;
        };
        open.run_until(after + 3.0 * period);
        if (edge < 0.0)
            throw std::runtime_error("no fdiv edge in the open-loop run: the ring does not run at this vctrl");
        release = edge - 0.5 * period;
        first_ref = edge - setup.step_ps * 1e-12;
        log << "step: open-loop fdiv edge at " << edge * 1e9 << " ns, release at " << release * 1e9
            << " ns, reference edge at " << first_ref * 1e9 << " ns\n";
    }
    first_ref -= period * std::floor(first_ref / period);

    // Run the closed loop from the same state, the PFD released at the release time
    ForcedCodes codes(setup.band, setup.trim, setup.ratio);
    codes.hold_pfd(true);
    Loop loop(params, codes);
    loop.set_filter(setup.vctrl, setup.vc1);
    loop.start_reference(first_ref);
    std::vector<double> ref_edges, fdiv_edges;
    loop.on_ref_rise = [&ref_edges](double t) { ref_edges.push_back(t); };
    loop.on_fdiv_rise = [&fdiv_edges](double t) { fdiv_edges.push_back(t); };
    loop.run_until(release);
    codes.hold_pfd(false);
    loop.refresh_logic();
    double stop = release + (setup.cycles + 0.6) * period;
    loop.run_until(stop);
    log << "step: ran to " << stop * 1e9 << " ns, vctrl " << loop.filter.vctrl() << " V at the end\n";

    // Pair ref edges from the release on, keeping edges whose pair lies inside the run
    std::vector<double> judged;
    for (double t : ref_edges)
        if (t + 0.5 * period <= stop)
            judged.push_back(t);
    std::vector<PhaseCycle> cycles = pair_edges(judged, fdiv_edges, release, period);
    if (static_cast<int>(cycles.size()) > setup.cycles)
        cycles.resize(setup.cycles);
    return cycles;
}

}  // namespace es
