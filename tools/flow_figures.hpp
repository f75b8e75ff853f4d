// Figures of the logic layout

#pragma once

#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

namespace flow_figures {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Worst slacks of one corner, in ps
struct CornerSlack {
    std::string corner;
    double setup_ps = 0;
    double hold_ps = 0;
};

// The timing read-out of the final layout
struct Timing {
    std::vector<CornerSlack> corners;  // in the order given
    int constraint_problems = 0;       // OpenSTA's check_setup: unclocked or unconstrained points, loops
    long cells = 0;                    // logic and tie cells, without taps, fillers and decaps
    double cell_area_um2 = 0;
    double core_area_um2 = 0;
};

// The worst of the corners, and where
struct Worst {
    double setup_ps = 0;
    double hold_ps = 0;
    std::string setup_corner, hold_corner;
};

// Each corner in corners must appear once and no other; every key once
Timing read_timing(const std::string& path, const std::vector<std::string>& corners);
Worst worst_of(const Timing& timing);

// Entries of the detailed router's report, checked against the last count in its log
int read_route_violations(const std::string& report_path, const std::string& log_path);

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace flow_figures
