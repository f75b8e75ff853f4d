// Numeric steps of the loop bench

#include "steps.hpp"

#include "command.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <ostream>
#include <set>
#include <sstream>

namespace steps {

using measure::parse_double;
using measure::split_fields;

namespace {

const double pi = 3.14159265358979323846;

std::string format_number(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    return buffer;
}

// Rows of numbers, '#' comments and blank lines skipped; each row must have exactly `width` numbers
std::vector<std::vector<double>> read_rows(const std::string& path, size_t width, const std::string& layout)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open " + path);
    std::vector<std::vector<double>> rows;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::vector<std::string> fields = split_fields(line);
        if (fields.empty() || fields.front().front() == '#')
            continue;
        std::string where = path + " line " + std::to_string(line_number);
        if (fields.size() != width)
            throw Error(where + ": " + std::to_string(fields.size()) + " fields, expected " + layout);
        std::vector<double> row(width);
        for (size_t field = 0; field < width; ++field)
            if (!parse_double(fields[field], row[field]))
                throw Error(where + ": '" + fields[field] + "' is not a number");
        rows.push_back(row);
    }
    if (rows.empty())
        throw Error(path + ": no data");
    return rows;
}

double wrap_degrees(double degrees)
{
    double wrapped = std::fmod(degrees, 360.0);
    if (wrapped < 0.0)
        wrapped += 360.0;
    if (wrapped >= 360.0)
        wrapped -= 360.0;
    return wrapped;
}

// Reference source start: the PULSE delay whose edge at the PFD comes `step` ahead of the fdiv edge,
// brought into the first period after half a nanosecond
double reference_start_for(double fdiv_edge, double step, double buffer_delay, double period, double rise)
{
    double source_edge = fdiv_edge - step - buffer_delay - 0.5 * rise;
    double earliest = 0.5e-9;
    return source_edge - period * std::floor((source_edge - earliest) / period);
}

}  // namespace

// Band choice

BandChoice choose_band(const std::map<int, double>& measured, double target_hz)
{
    if (!(target_hz > 0.0))
        throw Error("band: the target must be positive");
    for (const auto& [band, freq] : measured) {
        if (band < 0 || band >= band_count)
            throw Error("band: band " + std::to_string(band) + " is outside 0 to 15");
        if (!(freq >= 0.0))
            throw Error("band: band " + std::to_string(band) + " has a negative frequency");
    }

    // replay the binary search over what has been measured
    int band = 0;
    for (int bit = band_count / 2; bit >= 1; bit /= 2) {
        int trial = band | bit;
        auto found = measured.find(trial);
        if (found == measured.end())
            return {false, -1, trial, 0.0};
        if (found->second <= target_hz)
            band = trial;
    }
    if (!measured.count(band))
        return {false, -1, band, 0.0};

    // take the next band where it lies nearer in ratio; a band that does not oscillate is never nearer
    double freq = measured.at(band);
    if (band + 1 < band_count) {
        auto next = measured.find(band + 1);
        if (next == measured.end())
            return {false, -1, band + 1, 0.0};
        auto distance = [target_hz](double f) {
            return f > 0.0 ? std::fabs(std::log(f / target_hz)) : std::numeric_limits<double>::infinity();
        };
        if (distance(next->second) < distance(freq)) {
            band = band + 1;
            freq = next->second;
        }
    }
    if (!(freq > 0.0))
        throw Error("band: no band oscillates near the target");
    return {true, band, -1, freq};
}

// Secant preset

Preset secant_preset(const std::vector<Point>& points, double target_hz, double spacing)
{
    if (points.size() < 2)
        throw Error("preset: " + std::to_string(points.size()) + " points, need at least 2");
    for (const Point& point : points)
        if (!(point.freq_hz > 0.0))
            throw Error("preset: the ring does not oscillate at vctrl " + format_number(point.vctrl) + " V");

    // the point nearest the target in frequency, and the next nearest at least `spacing` from it in vctrl, since
    // two close points give the slope no better than their frequency error allows
    auto distance = [target_hz](const Point& point) { return std::fabs(point.freq_hz - target_hz); };
    size_t nearest = 0;
    for (size_t index = 1; index < points.size(); ++index)
        if (distance(points[index]) < distance(points[nearest]))
            nearest = index;
    const Point& a = points[nearest];
    size_t second = points.size();
    for (size_t index = 0; index < points.size(); ++index)
        if (std::fabs(points[index].vctrl - a.vctrl) >= spacing && points[index].vctrl != a.vctrl &&
            (second == points.size() || distance(points[index]) < distance(points[second])))
            second = index;
    if (second == points.size())
        throw Error("preset: no point at least " + format_number(spacing) + " V from the nearest one (" +
                    format_number(a.vctrl) + " V)");
    const Point& b = points[second];
    if (a.freq_hz == b.freq_hz)
        throw Error("preset: the points at " + format_number(a.vctrl) + " V and " + format_number(b.vctrl) +
                    " V give no slope");
    double slope = (b.freq_hz - a.freq_hz) / (b.vctrl - a.vctrl);
    if (!(slope < 0.0))
        throw Error("preset: the ring does not slow as vctrl rises (slope " + format_number(slope) + " Hz/V)");
    Preset preset;
    preset.slope_hz_per_v = slope;
    preset.vctrl = a.vctrl + (target_hz - a.freq_hz) / slope;
    preset.last_error_mv = (points.back().freq_hz - target_hz) / slope * 1e3;

    // Where points lie on both sides of the target, the preset lies between the closest two of them. A secant
    // from a flat stretch of the tuning can throw it outside, onto a point already run, and would then propose
    // the same step again; unless the secant lands in the middle 90 % of the bracket, the straight line between
    // the bracketing points takes its place. A bracket narrower than the spacing (a run repeated at the same
    // vctrl, say) is left alone: the secant is then within the spacing of both its ends anyway.
    const Point* fast = nullptr;  // the slowest point above the target
    const Point* slow = nullptr;  // the fastest point below it
    for (const Point& point : points) {
        if (point.freq_hz > target_hz && (!fast || point.freq_hz < fast->freq_hz))
            fast = &point;
        if (point.freq_hz < target_hz && (!slow || point.freq_hz > slow->freq_hz))
            slow = &point;
    }
    bool bracket = fast && slow && std::fabs(fast->vctrl - slow->vctrl) >= spacing;
    double margin = bracket ? 0.05 * std::fabs(fast->vctrl - slow->vctrl) : 0.0;
    if (bracket && !(preset.vctrl > std::min(fast->vctrl, slow->vctrl) + margin &&
                          preset.vctrl < std::max(fast->vctrl, slow->vctrl) - margin)) {
        double bracket_slope = (slow->freq_hz - fast->freq_hz) / (slow->vctrl - fast->vctrl);
        if (!(bracket_slope < 0.0))
            throw Error("preset: the ring is faster at " + format_number(slow->vctrl) + " V than at " +
                        format_number(fast->vctrl) + " V, against the slope of the others");
        preset.slope_hz_per_v = bracket_slope;
        preset.vctrl = fast->vctrl + (target_hz - fast->freq_hz) / bracket_slope;
        preset.last_error_mv = (points.back().freq_hz - target_hz) / bracket_slope * 1e3;
    }
    return preset;
}

// Fitted oscillator table

OscillatorTable fit_oscillator(const std::vector<Point>& points, double ratio, double vdd, double spacing)
{
    if (!(ratio > 0.0) || !(vdd > 0.0) || !(spacing >= 0.0))
        throw Error("fit: ratio and vdd must be positive, spacing not negative");

    // keep the points in the order given, each at least `spacing` from every point kept
    std::vector<Point> kept;
    for (const Point& point : points) {
        if (!(point.vctrl > 0.0 && point.vctrl < vdd))
            throw Error("fit: vctrl " + format_number(point.vctrl) + " V is outside 0 to vdd");
        if (!(point.freq_hz > 0.0))
            throw Error("fit: no frequency at vctrl " + format_number(point.vctrl) + " V");
        bool apart = true;
        for (const Point& other : kept)
            if (std::fabs(point.vctrl - other.vctrl) < spacing || point.vctrl == other.vctrl)
                apart = false;
        if (apart)
            kept.push_back(point);
    }
    if (kept.size() < 2)
        throw Error("fit: " + std::to_string(kept.size()) + " points far enough apart, need at least 2");
    std::sort(kept.begin(), kept.end(), [](const Point& x, const Point& y) { return x.vctrl < y.vctrl; });

    // extend both end segments to 0 and vdd
    const Point& first = kept[0];
    const Point& second = kept[1];
    const Point& last = kept[kept.size() - 1];
    const Point& before_last = kept[kept.size() - 2];
    double low = first.freq_hz - (second.freq_hz - first.freq_hz) / (second.vctrl - first.vctrl) * first.vctrl;
    double high = last.freq_hz +
                  (last.freq_hz - before_last.freq_hz) / (last.vctrl - before_last.vctrl) * (vdd - last.vctrl);

    OscillatorTable table;
    table.vctrl.push_back(0.0);
    table.freq_hz.push_back(low / ratio);
    for (const Point& point : kept) {
        table.vctrl.push_back(point.vctrl);
        table.freq_hz.push_back(point.freq_hz / ratio);
    }
    table.vctrl.push_back(vdd);
    table.freq_hz.push_back(high / ratio);
    for (size_t index = 0; index < table.freq_hz.size(); ++index)
        if (!(table.freq_hz[index] > 0.0))
            throw Error("fit: the table's frequency at vctrl " + format_number(table.vctrl[index]) +
                        " V is not positive (" + format_number(table.freq_hz[index]) + " Hz)");
    return table;
}

// Trim

Trim choose_trim(const std::vector<PumpCurrent>& table, double vctrl, double kvco_hz_per_v, double ratio,
                 double crossover_hz, double r_ohm)
{
    if (!(kvco_hz_per_v != 0.0) || !(ratio > 0.0) || !(crossover_hz > 0.0) || !(r_ohm > 0.0))
        throw Error("trim: Kvco must be nonzero, ratio, crossover and R positive");
    double wanted = 2.0 * pi * ratio * crossover_hz / (std::fabs(kvco_hz_per_v) * r_ohm);

    Trim trim{-1, 0.0, wanted};
    double best = std::numeric_limits<double>::infinity();
    for (int code = 0; code < 8; ++code) {
        // the pump current of this code at vctrl, linear between measured points
        std::vector<std::pair<double, double>> curve;
        for (const PumpCurrent& point : table)
            if (point.code == code) {
                if (!(point.up_a > 0.0 && point.down_a > 0.0))
                    throw Error("trim: code " + std::to_string(code) + " has a current that is not positive");
                curve.push_back({point.vctrl, 0.5 * (point.up_a + point.down_a)});
            }
        if (curve.empty())
            throw Error("trim: code " + std::to_string(code) + " is missing from the pump table");
        std::sort(curve.begin(), curve.end());
        double icp;
        if (curve.size() == 1 || vctrl <= curve.front().first || vctrl >= curve.back().first) {
            if (vctrl < curve.front().first - 0.05 || vctrl > curve.back().first + 0.05)
                throw Error("trim: vctrl " + format_number(vctrl) + " V is outside the pump table of code " +
                            std::to_string(code));
            icp = vctrl <= curve.front().first ? curve.front().second : curve.back().second;
        } else {
            auto above = std::upper_bound(curve.begin(), curve.end(), std::make_pair(vctrl, -1.0));
            auto below = above - 1;
            double fraction = (vctrl - below->first) / (above->first - below->first);
            icp = below->second + fraction * (above->second - below->second);
        }
        double error = std::fabs(std::log(icp / wanted));
        if (error < best) {
            best = error;
            trim.code = code;
            trim.icp_a = icp;
        }
    }
    return trim;
}

// Phase-step timing

// Reference buffer: the last source edge before `before` and the buffer's output edge after it
double buffer_delay(const std::vector<double>& source_edges, const std::vector<double>& reference_edges,
                    double before, double period)
{
    double delay = 0.0;
    bool paired = false;
    for (double source : source_edges) {
        if (source >= before)
            break;
        auto output = std::upper_bound(reference_edges.begin(), reference_edges.end(), source);
        if (output != reference_edges.end() && *output - source < 0.25 * period) {
            delay = *output - source;
            paired = true;
        }
    }
    if (!paired)
        throw Error("timing: no reference edge follows a source edge before " + format_number(before) + " s");
    return delay;
}

StepTiming step_timing(const std::vector<double>& fdiv_edges, const std::vector<double>& source_edges,
                       const std::vector<double>& reference_edges, double earliest_release, double step,
                       double period, double rise, int cycles)
{
    if (!(period > 0.0) || cycles < 1 || !(rise >= 0.0))
        throw Error("timing: period and cycles must be positive");

    StepTiming timing{};
    timing.buffer_delay = buffer_delay(source_edges, reference_edges, earliest_release, period);

    // fdiv edge half a period after the earliest release, with a regular edge before it
    auto found = std::lower_bound(fdiv_edges.begin(), fdiv_edges.end(), earliest_release + 0.5 * period);
    if (found == fdiv_edges.end())
        throw Error("timing: no fdiv edge after " + format_number(earliest_release + 0.5 * period) + " s");
    if (found == fdiv_edges.begin())
        throw Error("timing: no fdiv edge before the release");
    double spacing = *found - *(found - 1);
    if (spacing < 0.75 * period || spacing > 1.25 * period)
        throw Error("timing: fdiv edges " + format_number(spacing) + " s apart, the reference period is " +
                    format_number(period) + " s");
    timing.fdiv_edge = *found;
    timing.release = timing.fdiv_edge - 0.5 * period;
    timing.reference_start = reference_start_for(timing.fdiv_edge, step, timing.buffer_delay, period, rise);
    timing.stop = timing.release + cycles * period + 0.25 * period;
    return timing;
}

SettleTiming settle_timing(double release, double freq_at_preset_hz, double slope_hz_per_v, double vctrl_preset,
                           double vctrl_start, double ratio, double buffer_delay, double step, double period,
                           double rise, int cycles)
{
    if (!(freq_at_preset_hz > 0.0) || !(ratio > 0.0) || !(period > 0.0) || cycles < 1)
        throw Error("settle timing: frequency, ratio, period and cycles must be positive");
    SettleTiming timing;
    timing.osc_hz = (freq_at_preset_hz + (vctrl_start - vctrl_preset) * slope_hz_per_v) / ratio;
    if (!(timing.osc_hz > 0.0))
        throw Error("settle timing: the oscillator frequency at the start is not positive");

    // d_osc rises where its phase passes 180 degrees
    timing.fdiv_edge = release + 0.5 * period;
    timing.osc_phase_deg = wrap_degrees(180.0 - 360.0 * timing.osc_hz * timing.fdiv_edge);
    timing.reference_start = reference_start_for(timing.fdiv_edge, step, buffer_delay, period, rise);
    timing.stop = release + cycles * period + 0.25 * period;
    return timing;
}

// Start set

NodeVoltages read_operating_point(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open " + path);
    NodeVoltages nodes;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::vector<std::string> fields = split_fields(line);
        if (fields.empty())
            continue;
        std::string where = path + " line " + std::to_string(line_number);
        double value;
        if (fields.size() != 3 || fields[1] != "=" || !parse_double(fields[2], value))
            throw Error(where + ": expected 'node = value', got '" + line + "'");
        if (!nodes.emplace(fields[0], value).second)
            throw Error(where + ": node " + fields[0] + " appears twice");
    }
    if (nodes.empty())
        throw Error(path + ": no node voltages");
    return nodes;
}

StartSet start_set(const NodeVoltages& nodes)
{
    for (const char* required : {"vdd", "vctrl", "icp", "xcp.pbu", "xcp.dum", "xlf.c1n"})
        if (!nodes.count(required))
            throw Error("start set: node " + std::string(required) + " is missing from the operating point");

    // nodes at the top of both benches, and those inside es_pll under the same names
    static const std::set<std::string> top = {"vdd", "vss", "refsrc", "ref_in", "t0s", "t0", "t1s", "t1",
                                              "t2s", "t2", "pres", "pre", "s0s", "s0", "s1s", "s1",
                                              "ens", "en", "rsts", "rst"};
    static const std::set<std::string> inside = {"icp", "ipre", "lead", "leadb", "lag", "lagb", "ref", "t0i",
                                                 "t1i", "t2i", "s0i", "s1i", "prei", "eni", "rsti"};
    static const std::vector<std::string> blocks = {"xbias.", "xcp.", "xlf.", "xpfd.", "xrefbuf.", "xbuf"};

    StartSet set;
    set.pbu_v = nodes.at("xcp.pbu");
    set.dum_offset_v = nodes.at("xcp.dum") - nodes.at("vctrl");
    for (const auto& [name, value] : nodes) {
        // branch currents, device-internal nodes and the preset nodes stay out
        if (name.find('#') != std::string::npos || name == "vctrl" || name == "xlf.c1n")
            continue;
        set.settle.push_back({name, value});
        bool in_block = false;
        for (const std::string& prefix : blocks)
            if (name.compare(0, prefix.size(), prefix) == 0 && name.find('.') != std::string::npos)
                in_block = true;
        if (top.count(name))
            set.pll.push_back({name, value});
        else if (in_block || inside.count(name))
            set.pll.push_back({"xpll." + name, value});
    }
    return set;
}

StartState start_state(double dum_v, double vctrl_v, double pbu_v, double pbu_dc_v, double limit_mv)
{
    StartState state;
    state.dum_mv = (dum_v - vctrl_v) * 1e3;
    state.pbu_mv = (pbu_v - pbu_dc_v) * 1e3;
    state.held = std::fabs(state.dum_mv) <= limit_mv && std::fabs(state.pbu_mv) <= limit_mv;
    return state;
}

// Readers

std::vector<Point> read_points(const std::string& path)
{
    std::vector<Point> points;
    for (const std::vector<double>& row : read_rows(path, 2, "vctrl freq_hz"))
        points.push_back({row[0], row[1]});
    return points;
}

std::vector<double> read_edges(const std::string& path)
{
    std::vector<double> edges;
    for (const std::vector<double>& row : read_rows(path, 1, "one edge time"))
        edges.push_back(row[0]);
    if (!std::is_sorted(edges.begin(), edges.end()))
        throw Error(path + ": edge times do not increase");
    return edges;
}

std::map<int, double> read_bands(const std::string& path)
{
    std::map<int, double> bands;
    for (const std::vector<double>& row : read_rows(path, 2, "band freq_hz")) {
        if (row[0] != std::floor(row[0]))
            throw Error(path + ": band " + format_number(row[0]) + " is not a whole number");
        if (!bands.emplace(static_cast<int>(row[0]), row[1]).second)
            throw Error(path + ": band " + format_number(row[0]) + " appears twice");
    }
    return bands;
}

// "icp CODE VCTRL IUP_A IDN_A" records of the parameter file; other records are skipped
std::vector<PumpCurrent> read_pump_currents(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open " + path);
    std::vector<PumpCurrent> table;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::vector<std::string> fields = split_fields(line.substr(0, line.find('#')));
        if (fields.empty() || fields.front() != "icp")
            continue;
        std::string where = path + " line " + std::to_string(line_number);
        double values[4];
        if (fields.size() != 5)
            throw Error(where + ": expected 'icp CODE VCTRL IUP_A IDN_A'");
        for (int field = 0; field < 4; ++field)
            if (!parse_double(fields[field + 1], values[field]))
                throw Error(where + ": '" + fields[field + 1] + "' is not a number");
        if (values[0] != std::floor(values[0]) || values[0] < 0 || values[0] > 7)
            throw Error(where + ": code " + fields[1] + " is not 0 to 7");
        table.push_back({static_cast<int>(values[0]), values[1], values[2], values[3]});
    }
    if (table.empty())
        throw Error(path + ": no icp records");
    return table;
}

// Command line

namespace {

struct Arguments {
    std::string command;
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;

    bool has(const std::string& name) const { return options.count(name) > 0; }

    const std::string& text(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            throw Error(command + ": --" + name + " is required");
        return found->second;
    }

    double number(const std::string& name) const
    {
        double value;
        if (!parse_double(text(name), value))
            throw Error(command + ": --" + name + " '" + text(name) + "' is not a number");
        return value;
    }

    double number(const std::string& name, double fallback) const { return has(name) ? number(name) : fallback; }

    int whole(const std::string& name) const
    {
        double value = number(name);
        if (value != std::floor(value) || value < 0 || value > 1e6)
            throw Error(command + ": --" + name + " '" + text(name) + "' is not a whole number");
        return static_cast<int>(value);
    }
};

Arguments parse_arguments(const std::vector<std::string>& args, const std::set<std::string>& valued,
                          size_t files)
{
    Arguments arguments;
    arguments.command = args.front();
    for (size_t index = 1; index < args.size(); ++index) {
        const std::string& word = args[index];
        if (word.size() > 2 && word.compare(0, 2, "--") == 0) {
            std::string name = word.substr(2);
            if (!valued.count(name))
                throw Error(arguments.command + ": unknown option " + word);
            if (index + 1 >= args.size())
                throw Error(arguments.command + ": " + word + " needs a value");
            if (!arguments.options.emplace(name, args[++index]).second)
                throw Error(arguments.command + ": " + word + " given twice");
        } else {
            arguments.positional.push_back(word);
        }
    }
    if (arguments.positional.size() != files)
        throw Error(arguments.command + ": expected " + std::to_string(files) + " input file(s), got " +
                    std::to_string(arguments.positional.size()));
    return arguments;
}

void print_figure(std::ostream& out, const std::string& name, double value)
{
    out << name << " = " << format_number(value) << "\n";
}

void write_start_file(const std::string& path, const std::vector<std::pair<std::string, double>>& nodes)
{
    std::ofstream file(path);
    file << "* start set from the operating point\n";
    char buffer[256];
    for (const auto& [name, value] : nodes) {
        std::snprintf(buffer, sizeof buffer, ".ic v(%s)=%.10e\n", name.c_str(), value);
        file << buffer;
    }
    if (!file)
        throw Error("cannot write " + path);
}

std::string join_numbers(const std::vector<double>& values)
{
    std::string joined;
    char buffer[64];
    for (double value : values) {
        std::snprintf(buffer, sizeof buffer, "%.9e", value);
        joined += (joined.empty() ? "" : " ") + std::string(buffer);
    }
    return joined;
}

void command_band(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"target"}, 1);
    std::map<int, double> bands = read_bands(arguments.positional[0]);
    BandChoice choice = choose_band(bands, arguments.number("target"));
    if (!choice.done) {
        err << "es_steps: band " << choice.next << " is needed next\n";
        print_figure(out, "next", choice.next);
        return;
    }
    print_figure(out, "band", choice.band);
    print_figure(out, "freq_hz", choice.freq_hz);
}

void command_preset(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"target", "tolerance-mv", "spacing"}, 1);
    std::vector<Point> points = read_points(arguments.positional[0]);
    Preset preset = secant_preset(points, arguments.number("target"), arguments.number("spacing"));
    double tolerance = arguments.number("tolerance-mv");
    bool done = std::fabs(preset.last_error_mv) < tolerance;
    err << "es_steps: " << points.size() << " points, the last " << format_number(preset.last_error_mv)
        << " mV from the target\n";
    print_figure(out, "vctrl_v", preset.vctrl);
    print_figure(out, "slope_hz_per_v", preset.slope_hz_per_v);
    print_figure(out, "last_error_mv", preset.last_error_mv);
    print_figure(out, "done", done ? 1 : 0);
}

void command_fit(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"ratio", "vdd", "spacing"}, 1);
    OscillatorTable table = fit_oscillator(read_points(arguments.positional[0]), arguments.number("ratio"),
                                           arguments.number("vdd"), arguments.number("spacing"));
    err << "es_steps: fitted table of " << table.vctrl.size() << " points\n";
    out << "cntl_array=[" << join_numbers(table.vctrl) << "] freq_array=[" << join_numbers(table.freq_hz) << "]\n";
}

void command_trim(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"vctrl", "kvco", "ratio", "crossover", "r"}, 1);
    Trim trim = choose_trim(read_pump_currents(arguments.positional[0]), arguments.number("vctrl"),
                            arguments.number("kvco"), arguments.number("ratio"), arguments.number("crossover"),
                            arguments.number("r"));
    err << "es_steps: Icp wanted " << format_number(trim.wanted_a * 1e6) << " uA\n";
    print_figure(out, "trim", trim.code);
    print_figure(out, "icp_ua", trim.icp_a * 1e6);
    print_figure(out, "wanted_ua", trim.wanted_a * 1e6);
}

void command_timing(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(
        args, {"fdiv", "source", "reference", "release", "step-ps", "period", "rise", "cycles"}, 0);
    StepTiming timing = step_timing(read_edges(arguments.text("fdiv")), read_edges(arguments.text("source")),
                                    read_edges(arguments.text("reference")), arguments.number("release"),
                                    arguments.number("step-ps") * 1e-12, arguments.number("period"),
                                    arguments.number("rise"), arguments.whole("cycles"));
    err << "es_steps: fdiv edge " << format_number(timing.fdiv_edge) << " s, reference buffer "
        << format_number(timing.buffer_delay) << " s\n";
    print_figure(out, "fdiv_edge_s", timing.fdiv_edge);
    print_figure(out, "buffer_s", timing.buffer_delay);
    print_figure(out, "release_s", timing.release);
    print_figure(out, "reference_start_s", timing.reference_start);
    print_figure(out, "stop_s", timing.stop);
}

void command_buffer(const std::vector<std::string>& args, std::ostream& out, std::ostream&)
{
    Arguments arguments = parse_arguments(args, {"source", "reference", "before", "period"}, 0);
    print_figure(out, "buffer_s",
                 buffer_delay(read_edges(arguments.text("source")), read_edges(arguments.text("reference")),
                              arguments.number("before"), arguments.number("period")));
}

void command_settle_timing(const std::vector<std::string>& args, std::ostream& out, std::ostream&)
{
    Arguments arguments = parse_arguments(args, {"release", "freq", "slope", "vpreset", "vstart", "ratio",
                                                 "buffer", "step-ps", "period", "rise", "cycles"},
                                          0);
    SettleTiming timing = settle_timing(
        arguments.number("release"), arguments.number("freq"), arguments.number("slope"),
        arguments.number("vpreset"), arguments.number("vstart"), arguments.number("ratio"),
        arguments.number("buffer"), arguments.number("step-ps") * 1e-12, arguments.number("period"),
        arguments.number("rise"), arguments.whole("cycles"));
    print_figure(out, "osc_hz", timing.osc_hz);
    print_figure(out, "osc_phase_deg", timing.osc_phase_deg);
    print_figure(out, "fdiv_edge_s", timing.fdiv_edge);
    print_figure(out, "reference_start_s", timing.reference_start);
    print_figure(out, "stop_s", timing.stop);
}

void command_start_set(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"pll", "settle"}, 1);
    StartSet set = start_set(read_operating_point(arguments.positional[0]));
    write_start_file(arguments.text("pll"), set.pll);
    write_start_file(arguments.text("settle"), set.settle);
    err << "es_steps: start set of " << set.pll.size() << " nodes for es_pll, " << set.settle.size()
        << " for the settling bench\n";
    print_figure(out, "pbu_dc_v", set.pbu_v);
    print_figure(out, "dum_offset_mv", set.dum_offset_v * 1e3);
}

void command_start(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments =
        parse_arguments(args, {"at", "vctrl", "dum", "pbu", "pbu-dc", "limit-mv"}, 1);
    measure::Waveform waveform = measure::read_wrdata(arguments.positional[0]);
    double at = arguments.number("at");
    const std::vector<double>& time = waveform.time();
    double vctrl = measure::value_at(time, waveform.signal(arguments.text("vctrl")), at);
    double dum = measure::value_at(time, waveform.signal(arguments.text("dum")), at);
    double pbu = measure::value_at(time, waveform.signal(arguments.text("pbu")), at);
    double limit = arguments.number("limit-mv");
    StartState state = start_state(dum, vctrl, pbu, arguments.number("pbu-dc"), limit);
    err << "es_steps: at " << format_number(at) << " s, vctrl " << format_number(vctrl) << " V, dum "
        << format_number(dum) << " V, pbu " << format_number(pbu) << " V\n";
    if (!state.held)
        err << "es_steps: start state not held: at the release dum is " << format_number(state.dum_mv)
            << " mV from vctrl and pbu " << format_number(state.pbu_mv) << " mV from its operating point, limit "
            << format_number(limit) << " mV\n";
    print_figure(out, "start_dum_mv", state.dum_mv);
    print_figure(out, "start_pbu_mv", state.pbu_mv);
    print_figure(out, "start_held", state.held ? 1 : 0);
}

void command_reached(const std::vector<std::string>& args, std::ostream& out, std::ostream&)
{
    Arguments arguments = parse_arguments(args, {"stop"}, 1);
    measure::Waveform waveform = measure::read_wrdata(arguments.positional[0]);
    double last = waveform.time().back(), stop = arguments.number("stop");
    if (!(last >= stop * (1.0 - 1e-3)))
        throw Error(arguments.positional[0] + " ends at " + format_number(last) + " s, before the stop time " +
                    format_number(stop) + " s");
    print_figure(out, "end_s", last);
}

void command_push(const std::vector<std::string>& args, std::ostream& out, std::ostream&)
{
    Arguments arguments = parse_arguments(args, {"sig", "at", "initial"}, 1);
    measure::Waveform waveform = measure::read_wrdata(arguments.positional[0]);
    double value = measure::value_at(waveform.time(), waveform.signal(arguments.text("sig")),
                                     arguments.number("at"));
    print_figure(out, "push_v", value - arguments.number("initial"));
}

// sum or product of numbers given on the command line
void command_combine(const std::vector<std::string>& args, std::ostream& out, std::ostream&)
{
    bool product = args.front() == "product";
    if (args.size() < 3)
        throw Error(args.front() + ": expected a name and at least one number");
    double total = product ? 1.0 : 0.0;
    for (size_t index = 2; index < args.size(); ++index) {
        double value;
        if (!parse_double(args[index], value))
            throw Error(args.front() + ": '" + args[index] + "' is not a number");
        total = product ? total * value : total + value;
    }
    print_figure(out, args[1], total);
}

const char* usage =
    "usage: es_steps COMMAND [FILE] [options]\n"
    "  band   BANDS --target HZ                     (lines 'band freq_hz'; prints band or next)\n"
    "  preset POINTS --target HZ --tolerance-mv MV --spacing V  (lines 'vctrl freq_hz' in run order)\n"
    "  fit    POINTS --ratio N --vdd V --spacing V  (d_osc table, frequencies over N)\n"
    "  trim   PARAMS --vctrl V --kvco HZ_PER_V --ratio N --crossover HZ --r OHM\n"
    "  timing --fdiv F --source F --reference F --release T --step-ps X --period T --rise T --cycles C\n"
    "  settle-timing --release T --freq HZ --slope HZ_PER_V --vpreset V --vstart V --ratio N\n"
    "                --buffer T --step-ps X --period T --rise T --cycles C\n"
    "  start-set OP --pll FILE --settle FILE        (OP is ngspice 'print all' output)\n"
    "  start  WAVE --at T --vctrl SIG --dum SIG --pbu SIG --pbu-dc V --limit-mv MV  (start_held = 0 or 1)\n"
    "  reached WAVE --stop T                       (fails if the run ended early)\n"
    "  push   WAVE --sig SIG --at T --initial V\n"
    "  buffer --source F --reference F --before T --period T\n"
    "  sum    NAME X [Y ...]\n"
    "  product NAME X [Y ...]\n";

}  // namespace

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    static const command::Frame frame = {
        usage,
        {
            {"band", command_band},
            {"preset", command_preset},
            {"fit", command_fit},
            {"trim", command_trim},
            {"timing", command_timing},
            {"settle-timing", command_settle_timing},
            {"start-set", command_start_set},
            {"start", command_start},
            {"reached", command_reached},
            {"push", command_push},
            {"sum", command_combine},
            {"product", command_combine},
            {"buffer", command_buffer},
        },
    };
    return command::run(frame, args, out, err);
}

}  // namespace steps
