// Phase-step response with the codes forced

#pragma once

#include <iosfwd>
#include <vector>

#include "params.hpp"
#include "phase_file.hpp"

namespace es {

struct StepSetup {
    int band = 0;
    int trim = 0;
    double ratio = 20.0;
    double vctrl = 0.0;
    double vc1 = 0.0;
    double release_s = 8e-9;  // PFD held in reset until then, or (with step_ps) at the earliest
    double step_ps = 0.0;     // ref edge ahead of the open-loop fdiv edge half a period after the release
    double first_ref_s = -1.0;  // or the reference's first rising edge, if not negative
    int cycles = 40;
};

std::vector<PhaseCycle> step_response(const Params& params, const StepSetup& setup, std::ostream& log);

// Pair each ref edge from `from` with its nearest fdiv edge, as es_measure phase does
std::vector<PhaseCycle> pair_edges(const std::vector<double>& ref_edges, const std::vector<double>& fdiv_edges,
                                   double from, double period);

}  // namespace es
