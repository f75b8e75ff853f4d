// es_flow_figures tests

#include "check.hpp"
#include "flow_figures.hpp"

#include <sstream>
#include <string>
#include <vector>

namespace {

using namespace checks;
using flow_figures::Error;

std::string cases = "tests/cases/flow";
const std::vector<std::string> slow_fast = {"slow", "fast"};

// Run the command on a timing read-out and a router report and log; give its output
int command(const std::string& timing, const std::string& drc, const std::string& log, std::string& out)
{
    std::ostringstream output, errors;
    int code = flow_figures::run_command({"--timing", cases + "/" + timing, "--corners", "slow,fast", "--drc",
                                          cases + "/" + drc, "--route-log", cases + "/" + log},
                                         output, errors);
    out = output.str();
    return code;
}

// Run the synth command on a read-out with the corners named; give its output
int synth_command(const std::string& timing, const std::string& corners, std::string& out)
{
    std::ostringstream output, errors;
    int code = flow_figures::run_command({"synth", "--timing", cases + "/" + timing, "--corners", corners}, output,
                                         errors);
    out = output.str();
    return code;
}

const std::vector<Test> tests = {
    {"a read-out keeps each corner's slacks in ps, in the order named",
     [] {
         const auto timing = flow_figures::read_timing(cases + "/timing_met.txt", {"fast", "slow"});
         expect(timing.corners.size() == 2 && timing.corners[0].corner == "fast", "fast first");
         expect_near(timing.corners[0].setup_ps, 740.333, 1e-9, "fast setup");
         expect_near(timing.corners[0].hold_ps, 15.6053, 1e-9, "fast hold");
         expect_near(timing.corners[1].setup_ps, 84.8328, 1e-9, "slow setup");
         expect_near(timing.corners[1].hold_ps, 30.3004, 1e-9, "slow hold");
         expect(timing.cells == 8823 && timing.constraint_problems == 0, "cells and problems");
         expect_near(timing.core_area_um2, 2186.87, 1e-9, "core area");
     }},
    {"the worst is the least slack of either corner, setup and hold apart, in both orders",
     [] {
         const auto met = flow_figures::worst_of(flow_figures::read_timing(cases + "/timing_met.txt", slow_fast));
         expect_near(met.setup_ps, 84.8328, 1e-9, "setup from slow");
         expect(met.setup_corner == "slow" && met.hold_corner == "fast", "corners " + met.setup_corner + ", " +
                                                                         met.hold_corner);
         expect_near(met.hold_ps, 15.6053, 1e-9, "hold from fast");
         const auto swapped =
             flow_figures::worst_of(flow_figures::read_timing(cases + "/timing_swapped.txt", slow_fast));
         expect_near(swapped.setup_ps, -37.5, 1e-9, "negative setup from fast");
         expect_near(swapped.hold_ps, 4.25, 1e-9, "hold from slow");
         expect(swapped.setup_corner == "fast" && swapped.hold_corner == "slow", "swapped corners");
         const auto reversed =
             flow_figures::worst_of(flow_figures::read_timing(cases + "/timing_swapped.txt", {"fast", "slow"}));
         expect_near(reversed.setup_ps, -37.5, 1e-9, "same worst with the corners named the other way");
         expect_near(reversed.hold_ps, 4.25, 1e-9, "same hold with the corners named the other way");
     }},
    {"a missing, garbled or incomplete read-out fails",
     [] {
         expect_throws<Error>([] { flow_figures::read_timing(cases + "/no_such_file.txt", slow_fast); }, "missing");
         expect_throws<Error>([] { flow_figures::read_timing(cases + "/timing_one_corner.txt", slow_fast); },
                              "fast corner missing");
         expect_throws<Error>([] { flow_figures::read_timing(cases + "/timing_met.txt", {"slow"}); },
                              "a corner not named");
         expect_throws<Error>([] { flow_figures::read_timing(cases + "/timing_met.txt", {"slow", "typical"}); },
                              "a named corner not there");
         expect_throws<Error>([] { flow_figures::read_timing(cases + "/timing_garbled_slack.txt", slow_fast); },
                              "slack 84.8x");
         expect_throws<Error>([] { flow_figures::read_timing(cases + "/timing_unknown_key.txt", slow_fast); },
                              "unknown key");
         expect_throws<Error>([] { flow_figures::read_timing(cases + "/timing_no_path.txt", slow_fast); },
                              "infinite slack");
         expect_throws<Error>([] { flow_figures::read_timing(cases + "/timing_no_area.txt", slow_fast); },
                              "no core area");
     }},
    {"route violations count the report's entries and agree with the router's last count",
     [] {
         expect(flow_figures::read_route_violations(cases + "/drc_clean.rpt", cases + "/route_clean.log") == 0,
                "clean after 1655 in the first iteration");
         expect(flow_figures::read_route_violations(cases + "/drc_two.rpt", cases + "/route_two.log") == 2,
                "two entries");
     }},
    {"a missing or garbled router report or log fails",
     [] {
         expect_throws<Error>(
             [] { flow_figures::read_route_violations(cases + "/no_such.rpt", cases + "/route_clean.log"); },
             "missing report");
         expect_throws<Error>(
             [] { flow_figures::read_route_violations(cases + "/drc_garbled.rpt", cases + "/route_two.log"); },
             "garbled report");
         expect_throws<Error>(
             [] { flow_figures::read_route_violations(cases + "/drc_clean.rpt", cases + "/route_unfinished.log"); },
             "no count in the log");
         expect_throws<Error>(
             [] { flow_figures::read_route_violations(cases + "/drc_two.rpt", cases + "/route_clean.log"); },
             "report and log disagree");
         expect_throws<Error>(
             [] { flow_figures::read_route_violations(cases + "/drc_clean.rpt", cases + "/no_such.log"); },
             "missing log");
     }},
    {"the command prints the worst slacks in ns, each corner's and the route count",
     [] {
         std::string out;
         expect(command("timing_met.txt", "drc_clean.rpt", "route_clean.log", out) == 0, "exit 0");
         expect(out.find("setup_slack_ns = 0.0848328\n") != std::string::npos, "setup in ns: " + out);
         expect(out.find("hold_slack_ns = 0.0156053\n") != std::string::npos, "hold in ns");
         expect(out.find("setup_slack_fast_ns = 0.740333\n") != std::string::npos, "fast setup");
         expect(out.find("hold_slack_slow_ns = 0.0303004\n") != std::string::npos, "slow hold");
         expect(out.find("route_violations = 0\n") != std::string::npos, "no violations");
         expect(out.find("cells = 8823\n") != std::string::npos, "cells");
         expect(command("timing_swapped.txt", "drc_two.rpt", "route_two.log", out) == 0, "exit 0 with misses");
         expect(out.find("setup_slack_ns = -0.0375\n") != std::string::npos, "negative setup kept: " + out);
         expect(out.find("route_violations = 2\n") != std::string::npos, "two violations");
     }},
    {"the command fails without a figure on constraint problems or a bad input",
     [] {
         std::string out;
         expect(command("timing_problems.txt", "drc_clean.rpt", "route_clean.log", out) == 1 && out.empty(),
                "constraint problems");
         expect(command("timing_met.txt", "drc_garbled.rpt", "route_two.log", out) == 1 && out.empty(),
                "garbled report");
         std::ostringstream output, errors;
         expect(flow_figures::run_command({"--timing", cases + "/timing_met.txt", "--corners", "slow,fast"}, output,
                                          errors) == 1,
                "no router files");
         expect(flow_figures::run_command({"--timing", cases + "/timing_met.txt", "--timing", cases +
                                           "/timing_met.txt", "--drc", "x", "--route-log", "y"},
                                          output, errors) == 1,
                "an option twice");
     }},
    {"a synthesis read-out gives each corner's slacks, the cells and their area, with no core area",
     [] {
         const auto timing =
             flow_figures::read_timing(cases + "/synth_met.txt", slow_fast, flow_figures::Stage::synth);
         expect(timing.corners.size() == 2 && timing.corners[0].corner == "slow", "slow first");
         expect_near(timing.corners[0].setup_ps, 214.52317785729556, 1e-9, "slow setup");
         expect_near(timing.corners[1].hold_ps, 13.701555569915211, 1e-9, "fast hold");
         expect(timing.cells == 6579 && timing.constraint_problems == 0, "cells and problems");
         expect_near(timing.cell_area_um2, 985.7683800000644, 1e-9, "cell area");
         std::string out;
         expect(synth_command("synth_met.txt", "slow,fast", out) == 0, "exit 0");
         expect(out == "synth_setup_slack_ns = 0.214523\nsynth_hold_slack_ns = 0.0137016\n"
                       "synth_setup_slack_slow_ns = 0.214523\nsynth_hold_slack_slow_ns = 0.0332063\n"
                       "synth_setup_slack_fast_ns = 0.794473\nsynth_hold_slack_fast_ns = 0.0137016\n"
                       "synth_cells = 6579\nsynth_cell_area_um2 = 985.768\n",
                "known answer: " + out);
     }},
    {"the synthesis figures take the worst of either corner, a negative sign kept, in both orders",
     [] {
         // fast has the negative setup, slow the negative hold: the opposite of the met read-out
         for (const std::string corners : {"slow,fast", "fast,slow"}) {
             std::string out;
             expect(synth_command("synth_swapped.txt", corners, out) == 0, "exit 0 with misses, " + corners);
             expect(out.find("synth_setup_slack_ns = -0.0375\n") != std::string::npos, "setup from fast: " + out);
             expect(out.find("synth_hold_slack_ns = -0.00425\n") != std::string::npos, "hold from slow: " + out);
             expect(out.find("synth_setup_slack_slow_ns = 0.5125\n") != std::string::npos, "slow setup kept");
         }
         const auto worst = flow_figures::worst_of(
             flow_figures::read_timing(cases + "/synth_swapped.txt", {"fast", "slow"}, flow_figures::Stage::synth));
         expect(worst.setup_corner == "fast" && worst.hold_corner == "slow", "corners of the worst");
     }},
    {"a missing, garbled or incomplete synthesis read-out, or one of the other stage, fails without a figure",
     [] {
         const auto synth = flow_figures::Stage::synth;
         expect_throws<Error>([&] { flow_figures::read_timing(cases + "/no_such.txt", slow_fast, synth); },
                              "missing");
         expect_throws<Error>([&] { flow_figures::read_timing(cases + "/synth_garbled.txt", slow_fast, synth); },
                              "hold 33.2O");
         expect_throws<Error>([&] { flow_figures::read_timing(cases + "/synth_one_corner.txt", slow_fast, synth); },
                              "fast corner missing");
         expect_throws<Error>([&] { flow_figures::read_timing(cases + "/synth_no_cells.txt", slow_fast, synth); },
                              "no cell count");
         expect_throws<Error>([&] { flow_figures::read_timing(cases + "/synth_no_path.txt", slow_fast, synth); },
                              "no path timed");
         expect_throws<Error>([&] { flow_figures::read_timing(cases + "/timing_met.txt", slow_fast, synth); },
                              "a layout read-out with its core area");
         expect_throws<Error>([&] { flow_figures::read_timing(cases + "/synth_met.txt", slow_fast); },
                              "a synthesis read-out taken as the layout's");
         std::string out;
         expect(synth_command("synth_problems.txt", "slow,fast", out) == 1 && out.empty(), "constraint problems");
         expect(synth_command("synth_garbled.txt", "slow,fast", out) == 1 && out.empty(), "garbled");
         expect(synth_command("synth_met.txt", "slow", out) == 1 && out.empty(), "a corner left out");
         expect(synth_command("synth_met.txt", "Slow,fast", out) == 1 && out.empty(), "a corner's name");
         std::ostringstream output, errors;
         expect(flow_figures::run_command({"synth", "--timing", cases + "/synth_met.txt"}, output, errors) == 1 &&
                    output.str().empty(),
                "no corners named");
     }},
    {"the power is the report's total in W, with the log's counts",
     [] {
         const auto power = flow_figures::read_power(cases + "/power_routed.txt", cases + "/power_routed.log");
         expect_near(power.total_w, 5.381754e-4, 1e-12, "total from the Total row, not the clock row");
         expect(power.cells == 8674 && power.vcd_pins == 27522 && power.unannotated_pins == 0, "counts");
         std::ostringstream output, errors;
         expect(flow_figures::run_command({"power", "--report", cases + "/power_routed.txt", "--log",
                                           cases + "/power_routed.log", "--name", "logic_power_routed_mw",
                                           "--cells-name", "logic_cells"},
                                          output, errors) == 0,
                "exit 0");
         expect(output.str() == "logic_power_routed_mw = 0.538175\nlogic_cells = 8674\n", "in mW: " + output.str());
     }},
    {"a missing, garbled or unbalanced power report, or a log with a pin left out or an error, fails",
     [] {
         const std::string log = cases + "/power_routed.log";
         expect_throws<Error>([&] { flow_figures::read_power(cases + "/no_such.txt", log); }, "missing report");
         expect_throws<Error>([&] { flow_figures::read_power(cases + "/power_garbled.txt", log); }, "5.38l754");
         expect_throws<Error>([&] { flow_figures::read_power(cases + "/power_parts.txt", log); },
                              "parts that do not add up");
         expect_throws<Error>([&] { flow_figures::read_power(cases + "/power_no_total.txt", log); }, "no Total row");
         const std::string report = cases + "/power_routed.txt";
         expect_throws<Error>([&] { flow_figures::read_power(report, cases + "/no_such.log"); }, "missing log");
         expect_throws<Error>([&] { flow_figures::read_power(report, cases + "/power_unannotated.log"); },
                              "three pins without activity");
         expect_throws<Error>([&] { flow_figures::read_power(report, cases + "/power_no_count.log"); },
                              "no unannotated count");
         expect_throws<Error>([&] { flow_figures::read_power(report, cases + "/power_error.log"); }, "an Error line");
         std::ostringstream output, errors;
         expect(flow_figures::run_command({"power", "--report", report, "--log", cases + "/power_unannotated.log",
                                           "--name", "logic_power_mw"},
                                          output, errors) == 1 && output.str().empty(),
                "no figure on a failure");
         expect(flow_figures::run_command({"power", "--report", report, "--log", log, "--name", "Power mW"}, output,
                                          errors) == 1,
                "a figure name with a space");
     }},
    {"the clock period is whole ps of the rate, and a bad rate or activity fails",
     [] {
         expect(flow_figures::period_ps_of("250e6") == 4000, "250 MHz");
         expect(flow_figures::period_ps_of("100e6") == 10000, "100 MHz");
         expect(flow_figures::period_ps_of("3e9") == 333, "3 GHz rounds to 333 ps");
         expect_throws<Error>([] { flow_figures::period_ps_of("25Oe6"); }, "garbled rate");
         expect_throws<Error>([] { flow_figures::period_ps_of("0"); }, "no rate");
         expect_throws<Error>([] { flow_figures::period_ps_of("-250e6"); }, "negative rate");
         expect_throws<Error>([] { flow_figures::period_ps_of("2e13"); }, "period under 1 ps");
         expect_near(flow_figures::activity_of("0.25"), 0.25, 0, "activity");
         expect_throws<Error>([] { flow_figures::activity_of("1.5"); }, "activity above 1");
         expect_throws<Error>([] { flow_figures::activity_of(""); }, "no activity");
         std::ostringstream output, errors;
         expect(flow_figures::run_command({"clock", "--hz", "250e6", "--activity", "0"}, output, errors) == 0 &&
                    output.str() == "period_ps = 4000\n",
                "clock command: " + output.str());
         expect(flow_figures::run_command({"clock", "--hz", "250e6"}, output, errors) == 1, "no activity given");
         expect(flow_figures::run_command({"clocks", "--hz", "250e6", "--activity", "0"}, output, errors) == 1,
                "unknown command");
     }},
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 1)
        cases = argv[1];
    return run_all(tests, "test_flow_figures") == 0 ? 0 : 1;
}
