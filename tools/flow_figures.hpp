// Figures of the logic layout and its power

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

// The timing read-out of the final layout, or of the synthesised netlist (no core area)
struct Timing {
    std::vector<CornerSlack> corners;  // in the order given
    int constraint_problems = 0;       // OpenSTA's check_setup: unclocked or unconstrained points, loops
    long cells = 0;                    // logic and tie cells, without taps, fillers and decaps
    double cell_area_um2 = 0;
    double core_area_um2 = 0;
};

// Which read-out: the routed layout's (flow/flow.sh) or the synthesised netlist's (flow/synth_timing.tcl)
enum class Stage { layout, synth };

// The worst of the corners, and where
struct Worst {
    double setup_ps = 0;
    double hold_ps = 0;
    std::string setup_corner, hold_corner;
};

// Each corner in corners must appear once and no other; every key of the stage once, and no other
Timing read_timing(const std::string& path, const std::vector<std::string>& corners, Stage stage = Stage::layout);
Worst worst_of(const Timing& timing);

// Entries of the detailed router's report, checked against the last count in its log
int read_route_violations(const std::string& report_path, const std::string& log_path);

// The logic's power from OpenSTA: the total of report_power in W, the cell count, and pins with activity
struct Power {
    double total_w = 0;
    long cells = 0;
    long vcd_pins = 0;          // pins annotated from the simulation
    long unannotated_pins = 0;  // pins with no activity, which must be none
};

// The report_power table (one Total row) and the log of that run (report_activity_annotation, logic_cells,
// no Error line); a pin without activity is a failure
Power read_power(const std::string& report_path, const std::string& log_path);

// The clock period in whole ps for a rate in Hz, rounded; the rate must be positive and give 1 ps or more
long period_ps_of(const std::string& rate_hz);

// An input toggle rate must be a number from 0 to 1
double activity_of(const std::string& activity);

// es_flow_figures [layout] --timing FILE --corners A,B --drc REPORT --route-log LOG
// es_flow_figures synth --timing FILE --corners A,B
// es_flow_figures power --report FILE --log FILE --name NAME [--cells-name NAME]
// es_flow_figures clock --hz RATE --activity A
int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace flow_figures
