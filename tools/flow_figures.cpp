// Figures of the logic layout and its power

#include "flow_figures.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>

namespace flow_figures {

namespace {

// A slack this large means that no path was timed (OpenSTA's infinity is 1e30 s)
constexpr double no_path_ps = 1e9;

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> words;
    std::string word;
    while (in >> word)
        words.push_back(word);
    return words;
}

double number_of(const std::string& word, const std::string& where)
{
    const auto value = text::number(word);
    if (!value)
        throw Error(where + ": '" + word + "' is not a number");
    return *value;
}

long count_of(const std::string& text, const std::string& where)
{
    if (text.empty() || text.find_first_not_of("0123456789") != std::string::npos || text.size() > 9)
        throw Error(where + ": '" + text + "' is not a count");
    return std::stol(text);
}

double slack_of(const std::string& text, const std::string& where)
{
    double value = number_of(text, where);
    if (std::fabs(value) >= no_path_ps)
        throw Error(where + ": slack " + text + " ps, no path was timed");
    return value;
}

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::string item;
    std::istringstream in(text);
    while (std::getline(in, item, ','))
        if (!item.empty())
            items.push_back(item);
    return items;
}

std::string text_of(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

}  // namespace

Timing read_timing(const std::string& path, const std::vector<std::string>& corners, Stage stage)
{
    std::vector<std::string> known = {"constraint_problems", "cells", "cell_area_um2"};
    if (stage == Stage::layout)
        known.push_back("core_area_um2");
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": no timing read-out");
    Timing timing;
    std::map<std::string, CornerSlack> found;
    std::map<std::string, int> keys;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number);
        const auto words = words_of(line);
        if (words.empty())
            continue;
        const std::string& key = words[0];
        if (key == "corner") {
            // Read "corner NAME setup_ps X hold_ps Y"
            if (words.size() != 6 || words[2] != "setup_ps" || words[4] != "hold_ps")
                throw Error(where + ": not 'corner NAME setup_ps X hold_ps Y': " + line);
            if (found.count(words[1]))
                throw Error(where + ": corner " + words[1] + " twice");
            found[words[1]] = {words[1], slack_of(words[3], where), slack_of(words[5], where)};
            continue;
        }
        if (words.size() != 2)
            throw Error(where + ": not 'KEY VALUE': " + line);
        if (std::find(known.begin(), known.end(), key) == known.end())
            throw Error(where + ": unknown key " + key);
        if (++keys[key] > 1)
            throw Error(where + ": " + key + " twice");
        if (key == "constraint_problems")
            timing.constraint_problems = static_cast<int>(count_of(words[1], where));
        else if (key == "cells")
            timing.cells = count_of(words[1], where);
        else if (key == "cell_area_um2")
            timing.cell_area_um2 = number_of(words[1], where);
        else
            timing.core_area_um2 = number_of(words[1], where);
    }
    for (const auto& key : known)
        if (!keys.count(key))
            throw Error(path + ": no " + key);
    if (timing.cells <= 0 || timing.cell_area_um2 <= 0 ||
        (stage == Stage::layout && timing.core_area_um2 < timing.cell_area_um2))
        throw Error(path + ": cells, cell area and core area do not fit together");
    if (corners.empty())
        throw Error("no corners named");
    for (const auto& corner : corners) {
        if (!found.count(corner))
            throw Error(path + ": no corner " + corner);
        timing.corners.push_back(found[corner]);
    }
    if (found.size() != corners.size())
        throw Error(path + ": a corner that was not named");
    return timing;
}

Worst worst_of(const Timing& timing)
{
    if (timing.corners.empty())
        throw Error("no corners to judge");
    Worst worst;
    bool first = true;
    for (const auto& corner : timing.corners) {
        if (first || corner.setup_ps < worst.setup_ps) {
            worst.setup_ps = corner.setup_ps;
            worst.setup_corner = corner.corner;
        }
        if (first || corner.hold_ps < worst.hold_ps) {
            worst.hold_ps = corner.hold_ps;
            worst.hold_corner = corner.corner;
        }
        first = false;
    }
    return worst;
}

int read_route_violations(const std::string& report_path, const std::string& log_path)
{
    // Count the report's entries: "violation type:", then its "srcs:" and "bbox =" lines
    std::ifstream report(report_path);
    if (!report)
        throw Error(report_path + ": no report of the detailed router");
    static const std::regex entry(R"(^\s*violation type: .+$)");
    static const std::regex detail(R"(^\s*(srcs:.*|bbox = .* on Layer .+)$)");
    int entries = 0;
    std::string line;
    int number = 0;
    while (std::getline(report, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (line.find_first_not_of(" \t") == std::string::npos)
            continue;
        if (std::regex_match(line, entry))
            ++entries;
        else if (!(entries > 0 && std::regex_match(line, detail)))
            throw Error(report_path + ":" + std::to_string(number) + ": not a violation entry: " + line);
    }

    // Take the last count of the router's log, which is that of its last iteration
    std::ifstream log(log_path);
    if (!log)
        throw Error(log_path + ": no log of the detailed router");
    static const std::regex count(R"(Number of violations = (\d+)\.?\s*$)");
    int logged = -1;
    std::smatch match;
    while (std::getline(log, line))
        if (std::regex_search(line, match, count))
            logged = std::stoi(match[1].str());
    if (logged < 0)
        throw Error(log_path + ": the detailed router gave no count of violations");
    if (logged != entries)
        throw Error(report_path + ": " + std::to_string(entries) + " entries, but the router's log counts " +
                    std::to_string(logged));
    return entries;
}

Power read_power(const std::string& report_path, const std::string& log_path)
{
    // Take the one Total row of the table: internal, switching, leakage and total in W, then the share
    std::ifstream report(report_path);
    if (!report)
        throw Error(report_path + ": no power report");
    Power power;
    int totals = 0;
    bool header = false;
    std::string line;
    int number = 0;
    while (std::getline(report, line)) {
        ++number;
        const std::string where = report_path + ":" + std::to_string(number);
        const auto words = words_of(line);
        if (words.empty())
            continue;
        if (words[0] == "Group" && words.size() >= 5 && words[4] == "Total")
            header = true;
        if (words[0] != "Total")
            continue;
        if (!header)
            throw Error(where + ": a Total row before the table's header");
        if (words.size() != 6 || words[5] != "100.0%")
            throw Error(where + ": not 'Total INTERNAL SWITCHING LEAKAGE TOTAL 100.0%': " + line);
        const double internal = number_of(words[1], where);
        const double switching = number_of(words[2], where);
        const double leakage = number_of(words[3], where);
        power.total_w = number_of(words[4], where);
        if (internal < 0 || switching < 0 || leakage < 0 || power.total_w <= 0)
            throw Error(where + ": a negative part or no total power");
        // Check the row against its parts, which the report rounds to 7 digits
        if (std::fabs(internal + switching + leakage - power.total_w) > 1e-5 * power.total_w)
            throw Error(where + ": the parts do not add up to the total");
        ++totals;
    }
    if (totals != 1)
        throw Error(report_path + ": " + std::to_string(totals) + " Total rows, not one");

    // Read the counts of the run's log: "vcd N", "unannotated N", "logic_cells = N"; any Error fails
    std::ifstream log(log_path);
    if (!log)
        throw Error(log_path + ": no log of the power run");
    std::map<std::string, int> keys;
    number = 0;
    while (std::getline(log, line)) {
        ++number;
        const std::string where = log_path + ":" + std::to_string(number);
        if (text::starts_with(line, "Error"))
            throw Error(where + ": " + line);
        const auto words = words_of(line);
        if (words.size() == 2 && (words[0] == "vcd" || words[0] == "unannotated")) {
            if (++keys[words[0]] > 1)
                throw Error(where + ": " + words[0] + " twice");
            (words[0] == "vcd" ? power.vcd_pins : power.unannotated_pins) = count_of(words[1], where);
        } else if (words.size() == 3 && words[0] == "logic_cells" && words[1] == "=") {
            if (++keys[words[0]] > 1)
                throw Error(where + ": logic_cells twice");
            power.cells = count_of(words[2], where);
        }
    }
    for (const char* key : {"vcd", "unannotated", "logic_cells"})
        if (!keys.count(key))
            throw Error(log_path + ": no " + key + " count");
    if (power.vcd_pins <= 0 || power.cells <= 0)
        throw Error(log_path + ": no pin annotated from the simulation, or no cells");
    if (power.unannotated_pins != 0)
        throw Error(log_path + ": " + std::to_string(power.unannotated_pins) + " pins without activity");
    return power;
}

long period_ps_of(const std::string& rate_hz)
{
    const auto rate = text::number(rate_hz);
    if (!rate || *rate <= 0)
        throw Error("clock rate '" + rate_hz + "' is not a positive number of Hz");
    const double period = 1e12 / *rate;
    if (period < 1 || period > 1e9)
        throw Error("clock rate " + rate_hz + " Hz gives a period outside 1 ps to 1 ms");
    return std::lround(period);
}

double activity_of(const std::string& activity)
{
    const auto value = text::number(activity);
    if (!value || *value < 0 || *value > 1)
        throw Error("input activity '" + activity + "' is not a number from 0 to 1");
    return *value;
}

namespace {

// Options --NAME VALUE, each once, from the allowed names; those in required must be there
std::map<std::string, std::string> options_of(const std::vector<std::string>& args, std::size_t first,
                                              const std::vector<std::string>& allowed,
                                              const std::vector<std::string>& required, const std::string& usage)
{
    std::map<std::string, std::string> options;
    for (std::size_t i = first; i < args.size(); i += 2) {
        const std::string& name = args[i];
        if (std::find(allowed.begin(), allowed.end(), name) == allowed.end() || i + 1 >= args.size() ||
            options.count(name))
            throw Error(usage);
        options[name] = args[i + 1];
    }
    for (const auto& name : required)
        if (!options.count(name))
            throw Error(usage);
    return options;
}

bool figure_name(const std::string& name)
{
    return !name.empty() && name.find_first_not_of("abcdefghijklmnopqrstuvwxyz0123456789_") == std::string::npos;
}

}  // namespace

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    const std::string usage =
        "usage: es_flow_figures [layout] --timing FILE --corners A,B --drc REPORT --route-log LOG\n"
        "       es_flow_figures synth --timing FILE --corners A,B\n"
        "       es_flow_figures power --report FILE --log FILE --name NAME [--cells-name NAME]\n"
        "       es_flow_figures clock --hz RATE --activity A";
    try {
        const std::string mode = !args.empty() && args[0].rfind("--", 0) != 0 ? args[0] : "layout";
        const std::size_t first = mode == "layout" && (args.empty() || args[0] != "layout") ? 0 : 1;

        if (mode == "power") {
            auto options = options_of(args, first, {"--report", "--log", "--name", "--cells-name"},
                                      {"--report", "--log", "--name"}, usage);
            if (!figure_name(options["--name"]) || (options.count("--cells-name") &&
                                                    !figure_name(options["--cells-name"])))
                throw Error("a figure name is lower-case letters, digits and _");
            const Power power = read_power(options["--report"], options["--log"]);
            err << "power: " << power.vcd_pins << " pins annotated from the simulation, none without activity\n";
            char buffer[64];
            std::snprintf(buffer, sizeof buffer, "%.6f", power.total_w * 1e3);
            out << options["--name"] << " = " << buffer << "\n";
            if (options.count("--cells-name"))
                out << options["--cells-name"] << " = " << power.cells << "\n";
            return 0;
        }
        if (mode == "clock") {
            auto options = options_of(args, first, {"--hz", "--activity"}, {"--hz", "--activity"}, usage);
            const long period = period_ps_of(options["--hz"]);
            activity_of(options["--activity"]);
            out << "period_ps = " << period << "\n";
            return 0;
        }
        if (mode == "synth") {
            auto options = options_of(args, first, {"--timing", "--corners"}, {"--timing", "--corners"}, usage);
            const auto corners = split_list(options["--corners"]);
            for (const auto& corner : corners)
                if (!figure_name(corner))
                    throw Error("a corner's name is lower-case letters, digits and _: " + corner);
            const Timing timing = read_timing(options["--timing"], corners, Stage::synth);
            if (timing.constraint_problems > 0)
                throw Error(options["--timing"] + ": " + std::to_string(timing.constraint_problems) +
                            " constraint problems (check_setup), so some paths are not timed");
            const Worst worst = worst_of(timing);
            err << "synth: worst setup slack " << text_of(worst.setup_ps) << " ps (" << worst.setup_corner
                << "), worst hold slack " << text_of(worst.hold_ps) << " ps (" << worst.hold_corner << ")\n";
            out << "synth_setup_slack_ns = " << text_of(worst.setup_ps / 1000) << "\n";
            out << "synth_hold_slack_ns = " << text_of(worst.hold_ps / 1000) << "\n";
            for (const auto& corner : timing.corners) {
                out << "synth_setup_slack_" << corner.corner << "_ns = " << text_of(corner.setup_ps / 1000) << "\n";
                out << "synth_hold_slack_" << corner.corner << "_ns = " << text_of(corner.hold_ps / 1000) << "\n";
            }
            out << "synth_cells = " << timing.cells << "\n";
            out << "synth_cell_area_um2 = " << text_of(timing.cell_area_um2) << "\n";
            return 0;
        }
        if (mode != "layout")
            throw Error(usage);

        auto options = options_of(args, first, {"--timing", "--corners", "--drc", "--route-log"},
                                  {"--timing", "--corners", "--drc", "--route-log"}, usage);

        const Timing timing = read_timing(options["--timing"], split_list(options["--corners"]));
        if (timing.constraint_problems > 0)
            throw Error(options["--timing"] + ": " + std::to_string(timing.constraint_problems) +
                        " constraint problems (check_setup), so some paths are not timed");
        const int violations = read_route_violations(options["--drc"], options["--route-log"]);
        const Worst worst = worst_of(timing);

        err << "flow: worst setup slack " << text_of(worst.setup_ps) << " ps (" << worst.setup_corner
            << "), worst hold slack " << text_of(worst.hold_ps) << " ps (" << worst.hold_corner << ")\n";
        out << "setup_slack_ns = " << text_of(worst.setup_ps / 1000) << "\n";
        out << "hold_slack_ns = " << text_of(worst.hold_ps / 1000) << "\n";
        for (const auto& corner : timing.corners) {
            out << "setup_slack_" << corner.corner << "_ns = " << text_of(corner.setup_ps / 1000) << "\n";
            out << "hold_slack_" << corner.corner << "_ns = " << text_of(corner.hold_ps / 1000) << "\n";
        }
        out << "route_violations = " << violations << "\n";
        out << "cells = " << timing.cells << "\n";
        out << "cell_area_um2 = " << text_of(timing.cell_area_um2) << "\n";
        out << "core_area_um2 = " << text_of(timing.core_area_um2) << "\n";
        return 0;
    } catch (const Error& error) {
        err << "error: " << error.what() << "\n";
        return 1;
    }
}

}  // namespace flow_figures
