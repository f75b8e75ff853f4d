// Bring-up cases through the model

#pragma once

#include <iosfwd>

#include "params.hpp"

namespace es {

// The bring-up code's four cases (cold start, spread toggled while locked, reference removed and
// restored, a target outside every band); returns the number that passed
int run_bringup_cases(const Params& params, std::ostream& log);

// The corner's table with every band scaled so that the fastest band's lock window ends at top_hz
Params bands_stop_short(const Params& params, double top_hz);

}  // namespace es
