// Pump bench measurements

#include "pump.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <complex>
#include <cstdio>
#include <limits>
#include <map>
#include <set>
#include <sstream>

namespace characterisation {

using measure::parse_double;
using measure::split_fields;

namespace {

const double pi = 3.14159265358979323846;
const int code_count = 8;
const double same_voltage = 1e-6;

std::string number_text(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// fields of a netlist line before its '$' comment
std::vector<std::string> netlist_fields(const std::string& line)
{
    std::vector<std::string> fields;
    for (const std::string& field : split_fields(line)) {
        if (field[0] == '$')
            break;
        fields.push_back(field);
    }
    return fields;
}

}  // namespace

// Mismatch

NormalSource::NormalSource(std::uint64_t seed) : state_(seed) {}

double NormalSource::uniform()
{
    // splitmix64
    state_ += 0x9e3779b97f4a7c15ULL;
    std::uint64_t z = state_;
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    z ^= z >> 31;
    return (static_cast<double>(z >> 11) + 0.5) * (1.0 / 9007199254740992.0);
}

double NormalSource::next()
{
    if (has_spare_) {
        has_spare_ = false;
        return spare_;
    }
    double u;
    double v;
    double s;
    do {
        u = 2.0 * uniform() - 1.0;
        v = 2.0 * uniform() - 1.0;
        s = u * u + v * v;
    } while (s >= 1.0 || s == 0.0);
    double factor = std::sqrt(-2.0 * std::log(s) / s);
    spare_ = v * factor;
    has_spare_ = true;
    return u * factor;
}

namespace {

struct TextLine {
    std::string text;
    std::string ending;
};

std::vector<TextLine> split_lines(const std::string& text)
{
    std::vector<TextLine> lines;
    std::string::size_type start = 0;
    while (start < text.size()) {
        std::string::size_type end = text.find('\n', start);
        if (end == std::string::npos) {
            lines.push_back({text.substr(start), ""});
            break;
        }
        lines.push_back({text.substr(start, end - start), "\n"});
        start = end + 1;
    }
    return lines;
}

// index of the first line of '.subckt NAME' and of its '.ends', or -1
std::pair<int, int> find_subckt(const std::vector<TextLine>& lines, const std::string& name, const std::string& where)
{
    for (size_t index = 0; index < lines.size(); ++index) {
        std::vector<std::string> fields = netlist_fields(lines[index].text);
        if (fields.size() >= 2 && lower(fields[0]) == ".subckt" && lower(fields[1]) == lower(name)) {
            for (size_t end = index + 1; end < lines.size(); ++end) {
                std::vector<std::string> inner = netlist_fields(lines[end].text);
                if (inner.empty())
                    continue;
                if (lower(inner[0]) == ".subckt")
                    throw Error(where + " line " + std::to_string(end + 1) + ": .subckt inside " + name);
                if (lower(inner[0]) == ".ends")
                    return {static_cast<int>(index), static_cast<int>(end)};
            }
            throw Error(where + ": subcircuit " + name + " has no .ends");
        }
    }
    return {-1, -1};
}

// the fin count of a device that starts at line 'index', from its own line and its '+' continuations: a whole
// number, or a braced expression of the subcircuit's parameters, which ngspice evaluates
struct Fins {
    double count;            // 0 for an expression
    std::string expression;  // without its braces
};

Fins device_fins(const std::vector<TextLine>& lines, size_t index, const std::string& where)
{
    bool found = false;
    Fins fins{0.0, ""};
    std::string at = where + " line " + std::to_string(index + 1);
    for (size_t line = index; line < lines.size(); ++line) {
        std::vector<std::string> fields = netlist_fields(lines[line].text);
        if (line > index && (fields.empty() || fields[0][0] != '+'))
            break;
        for (size_t field = 0; field < fields.size(); ++field) {
            std::string name = lower(fields[field]);
            if (name.compare(0, 9, "delvtrand") == 0)
                throw Error(at + ": the device has a delvtrand already");
            std::string value;
            if (name.compare(0, 5, "nfin=") == 0 && name.size() > 5)
                value = fields[field].substr(5);
            else if (name == "nfin" && field + 2 < fields.size() && fields[field + 1] == "=")
                value = fields[field + 2];
            else if (name == "nfin=" && field + 1 < fields.size())
                value = fields[field + 1];
            else
                continue;
            if (found)
                throw Error(at + ": nfin given twice");
            found = true;
            double parsed;
            if (value.size() > 2 && value.front() == '{' && value.back() == '}' &&
                value.find_first_of("{}", 1) == value.size() - 1)
                fins.expression = value.substr(1, value.size() - 2);
            else if (parse_double(value, parsed) && parsed >= 1.0 && parsed == std::floor(parsed))
                fins.count = parsed;
            else
                throw Error(at + ": nfin '" + value + "' is neither a whole number of fins nor a {parameter}");
        }
    }
    if (!found)
        throw Error(at + ": device without nfin");
    return fins;
}

}  // namespace

std::string apply_mismatch(const std::string& text, const std::string& where, const MismatchOptions& options,
                           MismatchSummary& summary)
{
    if (!(options.sigma_v >= 0.0 && options.sigma_v < 0.1))
        throw Error("mismatch: sigma " + number_text(options.sigma_v) + " V is not a threshold offset");
    std::vector<TextLine> lines = split_lines(text);
    if (lines.empty())
        throw Error(where + ": empty netlist");

    // Copy each named subcircuit under its new name, after its .ends
    for (const auto& [name, copy] : options.copies) {
        if (find_subckt(lines, copy, where).first >= 0)
            throw Error(where + ": a subcircuit " + copy + " exists already");
        auto [first, last] = find_subckt(lines, name, where);
        if (first < 0)
            throw Error(where + ": no subcircuit " + name + " to copy");
        std::vector<TextLine> block(lines.begin() + first, lines.begin() + last + 1);
        std::vector<std::string> header = split_fields(block.front().text);
        std::string renamed = header[0] + " " + copy;
        for (size_t field = 2; field < header.size(); ++field)
            renamed += " " + header[field];
        block.front().text = renamed;
        block.back().text = ".ends " + copy;
        block.back().ending = "\n";
        if (lines[last].ending.empty())
            lines[last].ending = "\n";
        lines.insert(lines.begin() + last + 1, block.begin(), block.end());
    }

    // Draw each device's offset, in file order
    NormalSource normal(options.seed);
    summary = MismatchSummary{};
    std::string result;
    for (size_t index = 0; index < lines.size(); ++index) {
        std::string line = lines[index].text;
        std::vector<std::string> fields = netlist_fields(line);
        char first = fields.empty() ? ' ' : static_cast<char>(std::tolower(static_cast<unsigned char>(fields[0][0])));
        if (first == 'm')
            throw Error(where + " line " + std::to_string(index + 1) +
                        ": a MOSFET line; the kit's devices are OSDI instances, named N...");
        if (first == 'n') {
            if (fields.size() < 6)
                throw Error(where + " line " + std::to_string(index + 1) + ": device line with " +
                            std::to_string(fields.size()) + " fields, expected drain gate source bulk model");
            Fins fins = device_fins(lines, index, where);
            ++summary.devices;
            if (options.seeded) {
                double draw = normal.next();
                char number[32];
                std::string value;
                if (fins.expression.empty()) {
                    double offset = options.sigma_v / std::sqrt(fins.count) * draw;
                    summary.largest_v = std::max(summary.largest_v, std::fabs(offset));
                    std::snprintf(number, sizeof number, "%.6e", offset);
                    value = std::string(" delvtrand=") + number;
                } else {
                    ++summary.expressions;
                    std::snprintf(number, sizeof number, "%.6e", options.sigma_v * draw);
                    value = std::string(" delvtrand={") + number + "/sqrt(" + fins.expression + ")}";
                }
                // after the sixth field, the model name
                std::string::size_type position = 0;
                for (int field = 0; field < 6; ++field) {
                    position = line.find_first_not_of(" \t", position);
                    position = line.find_first_of(" \t", position);
                    if (position == std::string::npos)
                        position = line.size();
                }
                line.insert(position, value);
            }
        }
        result += line + lines[index].ending;
    }
    if (summary.devices == 0)
        throw Error(where + ": no device lines");
    return result;
}

// Clocks

namespace {

struct SourceEdge {
    double time;
    bool rising;
};

std::string pwl_source(const std::string& name, const std::string& node, double initial,
                       const std::vector<SourceEdge>& edges, double vdd, double edge)
{
    std::vector<std::pair<double, double>> points = {{0.0, initial}};
    double level = initial;
    for (const SourceEdge& step : edges) {
        double target = step.rising ? vdd : 0.0;
        if (step.time <= points.back().first)
            throw Error(name + ": edge at " + number_text(step.time) + " s does not follow the last point at " +
                        number_text(points.back().first) + " s");
        points.push_back({step.time, level});
        points.push_back({step.time + edge, target});
        level = target;
    }
    std::ostringstream text;
    text << name << " " << node << " 0 pwl(";
    char pair[64];
    for (size_t point = 0; point < points.size(); ++point) {
        if (point > 0 && point % 6 == 0)
            text << "\n+";
        std::snprintf(pair, sizeof pair, "%s%.9e %.6g", point == 0 ? "" : " ", points[point].first,
                      points[point].second);
        text << pair;
    }
    text << ")\n";
    return text.str();
}

void check_plan(const ClockPlan& plan)
{
    if (!(plan.vdd > 0.0 && plan.period > 0.0 && plan.edge > 0.0 && plan.release > 0.0 && plan.first > 0.0))
        throw Error("clocks: supply, period, edge, release and first edge must be positive");
    if (plan.offsets.empty())
        throw Error("clocks: no cycles");
    if (!plan.second.empty() && plan.second.size() != plan.offsets.size())
        throw Error("clocks: the second fb source has " + std::to_string(plan.second.size()) + " cycles, the first " +
                    std::to_string(plan.offsets.size()));
}

std::vector<SourceEdge> clock_edges(const ClockPlan& plan, const std::vector<double>& offsets)
{
    std::vector<SourceEdge> edges;
    for (size_t cycle = 0; cycle < plan.offsets.size(); ++cycle) {
        double rise = plan.first + cycle * plan.period + (offsets.empty() ? 0.0 : offsets[cycle]);
        edges.push_back({rise, true});
        edges.push_back({rise + 0.25 * plan.period, false});
    }
    // Each edge must end before the next, and the first come after the release's
    double spacing = 2.0 * plan.edge;
    if (edges.front().time < plan.release + spacing)
        throw Error("clocks: the first edge at " + number_text(edges.front().time) + " s comes within " +
                    number_text(spacing) + " s of the release");
    for (size_t edge = 1; edge < edges.size(); ++edge)
        if (edges[edge].time - edges[edge - 1].time < spacing)
            throw Error("clocks: edges at " + number_text(edges[edge - 1].time) + " and " +
                        number_text(edges[edge].time) + " s are closer than " + number_text(spacing) + " s");
    return edges;
}

}  // namespace

std::string clock_sources(const ClockPlan& plan)
{
    check_plan(plan);
    std::string text;
    text += pwl_source("vref", "refi", 0.0, clock_edges(plan, {}), plan.vdd, plan.edge);
    text += pwl_source("vfb", "fbi", 0.0, clock_edges(plan, plan.offsets), plan.vdd, plan.edge);
    if (!plan.second.empty())
        text += pwl_source("vfb2", "fbi2", 0.0, clock_edges(plan, plan.second), plan.vdd, plan.edge);
    text += pwl_source("vrst", "rsti", plan.vdd, {{plan.release, false}}, plan.vdd, plan.edge);
    return text;
}

std::string clock_schedule(const ClockPlan& plan)
{
    check_plan(plan);
    std::string text = "# cycle index, ref source edge, fb offset [second fb offset]\n";
    char line[160];
    for (size_t cycle = 0; cycle < plan.offsets.size(); ++cycle) {
        std::snprintf(line, sizeof line, "cycle %zu %.9e %.9e", cycle, plan.first + cycle * plan.period,
                      plan.offsets[cycle]);
        text += line;
        if (!plan.second.empty()) {
            std::snprintf(line, sizeof line, " %.9e", plan.second[cycle]);
            text += line;
        }
        text += "\n";
    }
    return text;
}

std::vector<ScheduledCycle> read_cycle_schedule(const std::string& path, int column)
{
    if (column != 1 && column != 2)
        throw Error("schedule column must be 1 or 2");
    std::vector<ScheduledCycle> schedule;
    for (const Record& record : read_records(path)) {
        if (record.key != "cycle" || record.values.size() < 3 || record.values.size() > 4)
            throw Error(record.where + ": expected 'cycle INDEX REF_S OFFSET_S [SECOND_S]'");
        if (static_cast<int>(record.values.size()) < 2 + column)
            throw Error(record.where + ": no offset in column " + std::to_string(column));
        double index = record.values[0];
        if (index != static_cast<double>(schedule.size()))
            throw Error(record.where + ": cycle " + number_text(index) + " out of order");
        schedule.push_back({static_cast<int>(index), record.values[1], record.values[1 + column]});
    }
    if (schedule.empty())
        throw Error(path + ": no cycles");
    return schedule;
}

// Cycles

namespace {

size_t nearest_sample(const std::vector<double>& time, double instant)
{
    auto found = std::lower_bound(time.begin(), time.end(), instant);
    if (found == time.end())
        return time.size() - 1;
    size_t index = found - time.begin();
    if (index > 0 && instant - time[index - 1] < time[index] - instant)
        --index;
    return index;
}

double first_between(const std::vector<double>& edges, double from, double to)
{
    auto found = std::lower_bound(edges.begin(), edges.end(), from);
    if (found == edges.end() || *found > to)
        return std::numeric_limits<double>::quiet_NaN();
    return *found;
}

// high time of the first pulse that rises inside [from, to] and falls before to
double pulse_width(const std::vector<double>& rises, const std::vector<double>& falls, double from, double to,
                   const std::string& what, int cycle)
{
    double rise = first_between(rises, from, to);
    if (std::isnan(rise))
        throw Error("cycle " + std::to_string(cycle) + ": no " + what + " pulse");
    double fall = first_between(falls, rise, to);
    if (std::isnan(fall))
        throw Error("cycle " + std::to_string(cycle) + ": the " + what + " pulse does not end inside the cycle");
    return fall - rise;
}

}  // namespace

std::vector<Cycle> measure_cycles(const Waveform& waveform, const std::vector<ScheduledCycle>& schedule,
                                  const CycleNames& names, double vdd, double period,
                                  std::vector<CycleExtras>* extras)
{
    if (!(vdd > 0.0 && period > 0.0))
        throw Error("cycles: supply and period must be positive");
    const std::vector<double>& time = waveform.time();
    measure::Threshold half = measure::threshold_at(0.5 * vdd);
    std::vector<double> ref_rises =
        measure::find_crossings(time, waveform.signal(names.ref), half, measure::Edge::rising);
    std::vector<double> fb_rises =
        measure::find_crossings(time, waveform.signal(names.fb), half, measure::Edge::rising);
    const std::vector<double>& current = waveform.signal(names.current);
    bool pair = !names.first.empty() || !names.second.empty();
    bool widths = !names.up.empty() || !names.dn.empty();
    if (pair && (names.first.empty() || names.second.empty()))
        throw Error("cycles: the difference needs two signals");
    if (widths && (names.up.empty() || names.dn.empty()))
        throw Error("cycles: pulse widths need both up and dn");
    std::vector<double> up_rises, up_falls, dn_rises, dn_falls;
    if (widths) {
        up_rises = measure::find_crossings(time, waveform.signal(names.up), half, measure::Edge::rising);
        up_falls = measure::find_crossings(time, waveform.signal(names.up), half, measure::Edge::falling);
        dn_rises = measure::find_crossings(time, waveform.signal(names.dn), half, measure::Edge::rising);
        dn_falls = measure::find_crossings(time, waveform.signal(names.dn), half, measure::Edge::falling);
    }

    std::vector<Cycle> cycles;
    if (extras)
        extras->clear();
    for (const ScheduledCycle& planned : schedule) {
        // Find the buffered edges within a quarter period after their sources
        double ref = first_between(ref_rises, planned.ref_s, planned.ref_s + 0.25 * period);
        double fb_source = planned.ref_s + planned.offset_s;
        double fb = first_between(fb_rises, fb_source, fb_source + 0.25 * period);
        if (std::isnan(ref) || std::isnan(fb))
            throw Error(waveform.path + ": cycle " + std::to_string(planned.index) + ": no " +
                        (std::isnan(ref) ? "ref" : "fb") + " edge within a quarter period of its source");

        // Integrate the current over the cycle between samples, where the pump is idle
        double from = ref - 0.5 * period;
        double to = ref + 0.5 * period;
        if (from < time.front() || to > time.back())
            throw Error(waveform.path + ": cycle " + std::to_string(planned.index) + " (" + number_text(from) +
                        " to " + number_text(to) + " s) lies outside the run (to " + number_text(time.back()) +
                        " s)");
        size_t first = nearest_sample(time, from);
        size_t last = nearest_sample(time, to);
        double charge = 0.0;
        for (size_t sample = first + 1; sample <= last; ++sample)
            charge += 0.5 * (current[sample] + current[sample - 1]) * (time[sample] - time[sample - 1]);
        cycles.push_back({planned.index, ref, fb - ref, charge, planned.offset_s});

        if (extras) {
            CycleExtras extra;
            if (pair) {
                const std::vector<double>& a = waveform.signal(names.first);
                const std::vector<double>& b = waveform.signal(names.second);
                extra.start_difference_v = a[first] - b[first];
                for (size_t sample = first; sample <= last; ++sample)
                    extra.largest_difference_v = std::max(extra.largest_difference_v, std::fabs(a[sample] - b[sample]));
            }
            if (widths) {
                extra.up_width_s = pulse_width(up_rises, up_falls, from, to, "up", planned.index);
                extra.dn_width_s = pulse_width(dn_rises, dn_falls, from, to, "dn", planned.index);
            }
            extras->push_back(extra);
        }
    }
    return cycles;
}

std::vector<Cycle> cycles_from_records(const std::vector<Record>& records)
{
    std::vector<Cycle> cycles;
    std::set<int> seen;
    for (const Record& record : records) {
        if (record.key != "cycle")
            continue;
        if (record.values.size() != 5)
            throw Error(record.where + ": expected 'cycle INDEX REF_S PHASE_S CHARGE_C OFFSET_S'");
        double index = record.values[0];
        if (index != std::floor(index) || index < 0 || !seen.insert(static_cast<int>(index)).second)
            throw Error(record.where + ": cycle index " + number_text(index) + " is not a new whole number");
        cycles.push_back({static_cast<int>(index), record.values[1], record.values[2], record.values[3],
                          record.values[4]});
    }
    if (cycles.empty())
        throw Error("no 'cycle' records");
    return cycles;
}

// Zero-charge offset

Zero zero_charge(const std::vector<Cycle>& cycles)
{
    if (cycles.size() < 2)
        throw Error("zero: " + std::to_string(cycles.size()) + " cycle(s), need 2 or a slope");
    std::vector<Cycle> sorted = cycles;
    std::sort(sorted.begin(), sorted.end(), [](const Cycle& a, const Cycle& b) { return a.phase_s < b.phase_s; });
    auto through = [](const Cycle& a, const Cycle& b, bool bracketed) {
        if (!(std::fabs(b.phase_s - a.phase_s) > 1e-15))
            throw Error("zero: two cycles at the same phase, " + number_text(a.phase_s) + " s");
        double slope = (b.charge_c - a.charge_c) / (b.phase_s - a.phase_s);
        if (!(slope != 0.0) || !std::isfinite(slope))
            throw Error("zero: the charge does not change with phase");
        double share = a.charge_c / (a.charge_c - b.charge_c);
        return Zero{a.phase_s + share * (b.phase_s - a.phase_s), a.offset_s + share * (b.offset_s - a.offset_s),
                    slope, bracketed};
    };

    // Interpolate in the narrowest pair that brackets zero
    size_t best = sorted.size();
    for (size_t index = 0; index + 1 < sorted.size(); ++index) {
        const Cycle& a = sorted[index];
        const Cycle& b = sorted[index + 1];
        bool brackets = (a.charge_c >= 0.0) != (b.charge_c >= 0.0) || a.charge_c == 0.0;
        if (brackets && (best == sorted.size() || b.phase_s - a.phase_s <
                                                      sorted[best + 1].phase_s - sorted[best].phase_s))
            best = index;
    }
    if (best < sorted.size())
        return through(sorted[best], sorted[best + 1], true);

    // Otherwise extrapolate through the two cycles of least charge
    std::sort(sorted.begin(), sorted.end(),
              [](const Cycle& a, const Cycle& b) { return std::fabs(a.charge_c) < std::fabs(b.charge_c); });
    return through(sorted[0], sorted[1], false);
}

Zero zero_charge(const Cycle& cycle, double slope_c_per_s)
{
    if (!(slope_c_per_s != 0.0) || !std::isfinite(slope_c_per_s))
        throw Error("zero: the slope must be a non-zero number");
    double step = cycle.charge_c / slope_c_per_s;
    return {cycle.phase_s - step, cycle.offset_s - step, slope_c_per_s, false};
}

// Dynamic gain

Line fit_line(const std::vector<double>& x, const std::vector<double>& y)
{
    if (x.size() != y.size() || x.size() < 2)
        throw Error("line fit needs at least 2 points, got " + std::to_string(x.size()));
    double n = static_cast<double>(x.size());
    double mean_x = 0.0;
    double mean_y = 0.0;
    for (size_t point = 0; point < x.size(); ++point) {
        mean_x += x[point] / n;
        mean_y += y[point] / n;
    }
    double sxx = 0.0;
    double sxy = 0.0;
    for (size_t point = 0; point < x.size(); ++point) {
        sxx += (x[point] - mean_x) * (x[point] - mean_x);
        sxy += (x[point] - mean_x) * (y[point] - mean_y);
    }
    if (!(sxx > 0.0))
        throw Error("line fit: every point at the same x");
    Line line{sxy / sxx, 0.0, 0.0, static_cast<int>(x.size())};
    line.intercept = mean_y - line.slope * mean_x;
    for (size_t point = 0; point < x.size(); ++point)
        line.worst_residual =
            std::max(line.worst_residual, std::fabs(y[point] - line.intercept - line.slope * x[point]));
    return line;
}

Gain dynamic_gain(const std::vector<Cycle>& cycles, double icp_up_a, double icp_dn_a, double from_s, double to_s,
                  double zero_s)
{
    if (!(icp_up_a > 0.0 && icp_dn_a > 0.0))
        throw Error("gain: Icp up and down must be positive");
    if (!(from_s > 0.0 && to_s > from_s))
        throw Error("gain: the phase range must be positive and rising");
    std::vector<double> up_x, up_y, dn_x, dn_y;
    for (const Cycle& cycle : cycles) {
        double error = cycle.phase_s - zero_s;
        if (std::fabs(error) < from_s || std::fabs(error) > to_s)
            continue;
        if (error < 0.0) {
            up_x.push_back(error);
            up_y.push_back(cycle.charge_c);
        } else {
            dn_x.push_back(error);
            dn_y.push_back(cycle.charge_c);
        }
    }
    if (up_x.size() < 2 || dn_x.size() < 2)
        throw Error("gain: " + std::to_string(up_x.size()) + " UP and " + std::to_string(dn_x.size()) +
                    " DN cycles between " + number_text(from_s) + " and " + number_text(to_s) + " s, need 2 each");
    Gain gain;
    gain.up = fit_line(up_x, up_y);
    gain.dn = fit_line(dn_x, dn_y);
    gain.gain_up = -gain.up.slope / icp_up_a;
    gain.gain_dn = -gain.dn.slope / icp_dn_a;
    return gain;
}

// Ripple

namespace {

// integrals over [t0, t1] of a straight piece from v0 to v1, times 1, (t - centre) and exp(-j w t)
struct Piece {
    double t0, t1, v0, v1;
};

std::vector<Piece> pieces_between(const std::vector<double>& time, const std::vector<double>& values, double from,
                                  double to)
{
    if (time.size() != values.size() || time.size() < 2)
        throw Error("ripple: fewer than 2 samples");
    if (from < time.front() || to > time.back())
        throw Error("ripple: the window " + number_text(from) + " to " + number_text(to) + " s lies outside the run");
    std::vector<Piece> pieces;
    for (size_t sample = 1; sample < time.size(); ++sample) {
        double a = std::max(from, time[sample - 1]);
        double b = std::min(to, time[sample]);
        if (b <= a)
            continue;
        double span = time[sample] - time[sample - 1];
        auto at = [&](double t) {
            return values[sample - 1] + (values[sample] - values[sample - 1]) * (t - time[sample - 1]) / span;
        };
        pieces.push_back({a, b, at(a), at(b)});
    }
    return pieces;
}

std::complex<double> fourier_of_piece(const Piece& piece, double omega)
{
    const std::complex<double> j(0.0, 1.0);
    double h = piece.t1 - piece.t0;
    double slope = (piece.v1 - piece.v0) / h;
    auto primitive = [&](double t) {
        std::complex<double> e = std::exp(-j * omega * t);
        // of (v0 + slope (t - t0)) exp(-j w t)
        return e * (piece.v0 / (-j * omega) + slope * ((t - piece.t0) / (-j * omega) + 1.0 / (omega * omega)));
    };
    return primitive(piece.t1) - primitive(piece.t0);
}

}  // namespace

Ripple fourier_component(const std::vector<double>& time, const std::vector<double>& values, double freq,
                         double from, int cycles)
{
    if (!(freq > 0.0) || cycles < 1)
        throw Error("ripple: the frequency must be positive and the window at least one cycle");
    double width = cycles / freq;
    double to = from + width;
    std::vector<Piece> pieces = pieces_between(time, values, from, to);
    double centre = 0.5 * (from + to);
    double omega = 2.0 * pi * freq;

    // Projections of the signal on 1, t - centre, cos(w t) and sin(w t) over the window
    double area = 0.0;
    double moment = 0.0;
    std::complex<double> projection = 0.0;  // of v on cos, less j times of v on sin
    for (const Piece& piece : pieces) {
        double h = piece.t1 - piece.t0;
        double a0 = piece.t0 - centre;
        double a1 = piece.t1 - centre;
        area += 0.5 * (piece.v0 + piece.v1) * h;
        moment += h / 6.0 * (piece.v0 * (2.0 * a0 + a1) + piece.v1 * (a0 + 2.0 * a1));
        projection += fourier_of_piece(piece, omega);
    }

    // Fit level, trend and the sinusoid together: over whole cycles the sinusoid is orthogonal to the level but
    // not to the trend. ramp = (A_c, A_s), the trend's projections on cos and sin.
    std::complex<double> ramp_projection = fourier_of_piece({from, to, from - centre, to - centre}, omega);
    double ramp_cos = ramp_projection.real();
    double ramp_sin = -ramp_projection.imag();
    double v_cos = projection.real();
    double v_sin = -projection.imag();
    double ramp_norm = width * width * width / 12.0;
    double half = 0.5 * width;
    // [ramp_norm ramp_cos ramp_sin; ramp_cos half 0; ramp_sin 0 half] (drift, c, s) = (moment, v_cos, v_sin)
    double determinant = ramp_norm - (ramp_cos * ramp_cos + ramp_sin * ramp_sin) / half;
    double drift = (moment - (ramp_cos * v_cos + ramp_sin * v_sin) / half) / determinant;
    double c = (v_cos - ramp_cos * drift) / half;
    double s = (v_sin - ramp_sin * drift) / half;
    return {std::hypot(c, s), area / width, drift};
}

double spur_dbc(double kvco_hz_per_v, double ripple_v, double fref_hz)
{
    if (!(std::fabs(kvco_hz_per_v) > 0.0 && ripple_v > 0.0 && fref_hz > 0.0))
        throw Error("spur: gain, ripple and reference frequency must be positive");
    return 20.0 * std::log10(std::fabs(kvco_hz_per_v) * ripple_v / (2.0 * fref_hz));
}

// Pump table

PumpTable read_pump_table(const std::vector<Record>& records)
{
    PumpTable table;
    table.codes.assign(code_count, {});
    for (const Record& record : records) {
        if (record.key != "point")
            continue;
        if (record.values.size() != 4)
            throw Error(record.where + ": expected 'point CODE VCTRL IUP IDN'");
        double code = record.values[0];
        if (code != std::floor(code) || code < 0 || code >= code_count)
            throw Error(record.where + ": code must be a whole number from 0 to 7");
        double up = record.values[2];
        double down = -record.values[3];
        if (!(up > 0.0 && down > 0.0))
            throw Error(record.where + ": up must flow into vctrl and down out of it");
        table.codes[static_cast<int>(code)].push_back({record.values[1], {up, down}});
    }
    for (int code = 0; code < code_count; ++code) {
        auto& points = table.codes[code];
        std::sort(points.begin(), points.end(),
                  [](const auto& a, const auto& b) { return a.first < b.first; });
        if (points.size() < 2)
            throw Error("pump code " + std::to_string(code) + " has " + std::to_string(points.size()) +
                        " points, need at least 2");
        for (size_t point = 1; point < points.size(); ++point)
            if (points[point].first - points[point - 1].first < same_voltage)
                throw Error("pump code " + std::to_string(code) + " lists vctrl " +
                            number_text(points[point].first) + " V twice");
    }
    return table;
}

std::pair<double, double> pump_current(const PumpTable& table, int code, double vctrl)
{
    if (code < 0 || code >= static_cast<int>(table.codes.size()))
        throw Error("pump code " + std::to_string(code) + " is not in the table");
    const auto& points = table.codes[code];
    if (vctrl < points.front().first - same_voltage || vctrl > points.back().first + same_voltage)
        throw Error("vctrl " + number_text(vctrl) + " V lies outside the pump table (" +
                    number_text(points.front().first) + " to " + number_text(points.back().first) + " V)");
    size_t upper = 1;
    while (upper + 1 < points.size() && points[upper].first < vctrl)
        ++upper;
    const auto& a = points[upper - 1];
    const auto& b = points[upper];
    double share = (vctrl - a.first) / (b.first - a.first);
    return {a.second.first + share * (b.second.first - a.second.first),
            a.second.second + share * (b.second.second - a.second.second)};
}

Figures pump_table_figures(const PumpTable& table, double v_mid)
{
    double least = std::numeric_limits<double>::infinity();
    double most = 0.0;
    double worst = 0.0;
    int worst_code = -1;
    double worst_vctrl = 0.0;
    for (int code = 0; code < static_cast<int>(table.codes.size()); ++code) {
        auto [up, down] = pump_current(table, code, v_mid);
        double mean = 0.5 * (up + down);
        least = std::min(least, mean);
        most = std::max(most, mean);
        for (const auto& [vctrl, currents] : table.codes[code]) {
            double mismatch = 100.0 * std::fabs(currents.first - currents.second) /
                              (0.5 * (currents.first + currents.second));
            if (mismatch > worst) {
                worst = mismatch;
                worst_code = code;
                worst_vctrl = vctrl;
            }
        }
    }
    Figures figures;
    figures.add("icp_min_ua", 1e6 * least);
    figures.add("icp_max_ua", 1e6 * most);
    figures.add("icp_span", most / least);
    figures.add("icp_mismatch_pct", worst);
    figures.add("icp_mismatch_code", worst_code);
    figures.add("icp_mismatch_vctrl_v", worst_vctrl);
    return figures;
}

// Idle pump

Figures idle_figures(const std::vector<Record>& records)
{
    struct Largest {
        int points = 0;
        double magnitude = -1.0;
        double signed_value = 0.0;
        double vctrl = 0.0;
        std::vector<double> seen;
    };
    Largest idle;
    Largest leak;
    for (const Record& record : records) {
        if (record.key != "idle" && record.key != "leak")
            continue;
        if (record.values.size() != 2)
            throw Error(record.where + ": expected '" + record.key + " VCTRL I'");
        Largest& largest = record.key == "idle" ? idle : leak;
        double vctrl = record.values[0];
        double current = record.values[1];
        if (!(vctrl > 0.0 && vctrl < 2.0) || !std::isfinite(current))
            throw Error(record.where + ": vctrl " + number_text(vctrl) + " V or current " + number_text(current) +
                        " A is not a point of the compliance range");
        for (double other : largest.seen)
            if (std::fabs(other - vctrl) < same_voltage)
                throw Error(record.where + ": " + record.key + " lists vctrl " + number_text(vctrl) + " V twice");
        largest.seen.push_back(vctrl);
        ++largest.points;
        if (std::fabs(current) > largest.magnitude) {
            largest.magnitude = std::fabs(current);
            largest.signed_value = current;
            largest.vctrl = vctrl;
        }
    }
    if (idle.points < 2 || leak.points < 2)
        throw Error("idle pump: need at least 2 'idle' and 2 'leak' points, have " + std::to_string(idle.points) +
                    " and " + std::to_string(leak.points));
    Figures figures;
    figures.add("cp_idle_na", 1e9 * idle.magnitude);
    figures.add("cp_idle_signed_na", 1e9 * idle.signed_value);
    figures.add("cp_idle_vctrl_v", idle.vctrl);
    figures.add("cp_idle_points", idle.points);
    figures.add("cp_leak_na", 1e9 * leak.magnitude);
    figures.add("cp_leak_vctrl_v", leak.vctrl);
    return figures;
}

// Worst over seeds

Figures worst_phase_error(const std::vector<Record>& records)
{
    struct Worst {
        double value = 0.0;
        int seed = -1;
        double sum = 0.0;
        double sum_squares = 0.0;
        std::set<int> seeds;
    };
    std::map<std::string, Worst> kinds = {{"spe_reset", {}}, {"spe_trim", {}}};
    double dum_largest = -1.0;
    int dum_seed = -1;
    for (const Record& record : records) {
        if (record.key == "dum_reset" || record.key == "dum_trim") {
            if (record.values.size() != 2)
                throw Error(record.where + ": '" + record.key + "' takes a seed and a value");
            if (std::fabs(record.values[1]) > dum_largest) {
                dum_largest = std::fabs(record.values[1]);
                dum_seed = static_cast<int>(record.values[0]);
            }
            continue;
        }
        auto found = kinds.find(record.key);
        if (found == kinds.end())
            throw Error(record.where + ": expected 'spe_reset SEED VALUE_S' or 'spe_trim SEED VALUE_S'");
        if (record.values.size() != 2)
            throw Error(record.where + ": '" + record.key + "' takes a seed and a value");
        double seed = record.values[0];
        if (seed != std::floor(seed) || seed < 0 || !found->second.seeds.insert(static_cast<int>(seed)).second)
            throw Error(record.where + ": seed " + number_text(seed) + " is not a new whole number");
        Worst& worst = found->second;
        double value = record.values[1];
        if (worst.seed < 0 || std::fabs(value) > std::fabs(worst.value)) {
            worst.value = value;
            worst.seed = static_cast<int>(seed);
        }
        worst.sum += value;
        worst.sum_squares += value * value;
    }
    Figures figures;
    for (const auto& [kind, worst] : kinds) {
        size_t n = worst.seeds.size();
        if (n < 2)
            throw Error(std::to_string(n) + " seed(s) under '" + kind + "', need at least 2");
        double mean = worst.sum / n;
        double sigma = std::sqrt(std::max(0.0, (worst.sum_squares - n * mean * mean) / (n - 1)));
        figures.add(kind + "_ps", 1e12 * worst.value);
        figures.add(kind + "_seed", worst.seed);
        figures.add(kind + "_mean_ps", 1e12 * mean);
        figures.add(kind + "_sigma_ps", 1e12 * sigma);
    }
    const Worst& reset = kinds.at("spe_reset");
    const Worst& trim = kinds.at("spe_trim");
    bool trim_worse = std::fabs(trim.value) > std::fabs(reset.value);
    figures.add("spe_ps", 1e12 * std::max(std::fabs(reset.value), std::fabs(trim.value)));
    figures.add("spe_seed", trim_worse ? trim.seed : reset.seed);
    figures.add("spe_at_trim", trim_worse ? 1 : 0);
    figures.add("spe_seeds", std::min(reset.seeds.size(), trim.seeds.size()));
    if (dum_seed >= 0) {
        figures.add("spe_dum_offset_mv", 1e3 * dum_largest);
        figures.add("spe_dum_offset_seed", dum_seed);
    }
    return figures;
}

// Long pulse

Figures pulse_figures(const std::vector<Record>& records, double icp_up_a, double icp_dn_a, int base, int up_cycle,
                      int dn_cycle, int after)
{
    if (!(icp_up_a > 0.0 && icp_dn_a > 0.0))
        throw Error("pulse: Icp up and down must be positive");
    if (after < 0)
        throw Error("pulse: the cycles after a pulse must be 0 or more");
    std::map<int, Cycle> cycles;
    for (const Cycle& cycle : cycles_from_records(records))
        cycles[cycle.index] = cycle;
    std::map<int, double> difference;
    std::map<int, std::pair<double, double>> width;
    for (const Record& record : records) {
        if (record.key == "pair") {
            if (record.values.size() != 3)
                throw Error(record.where + ": expected 'pair INDEX LARGEST_V START_V'");
            difference[static_cast<int>(record.values[0])] = record.values[1];
        } else if (record.key == "width") {
            if (record.values.size() != 3)
                throw Error(record.where + ": expected 'width INDEX UP_S DN_S'");
            width[static_cast<int>(record.values[0])] = {record.values[1], record.values[2]};
        }
    }
    auto need = [&](int index) {
        if (!cycles.count(index) || !difference.count(index) || !width.count(index))
            throw Error("pulse: cycle " + std::to_string(index) + " lacks its cycle, pair or width record");
    };
    need(base);

    Figures figures;
    double largest = 0.0;
    for (const auto& [name, start] : {std::pair<std::string, int>{"up", up_cycle}, {"dn", dn_cycle}}) {
        double worst = 0.0;
        double excess = 0.0;
        for (int index = start; index <= start + after; ++index) {
            need(index);
            worst = std::max(worst, difference[index]);
            double expected = icp_up_a * (width[index].first - width[base].first) -
                              icp_dn_a * (width[index].second - width[base].second);
            excess += cycles[index].charge_c - cycles[base].charge_c - expected;
        }
        // The pulse's charge at Icp x the widths it adds to the base cycle's; positive excess is more than that,
        // in the pulse's own direction
        double added_up = width[start].first - width[base].first;
        double added_dn = width[start].second - width[base].second;
        double nominal = icp_up_a * added_up - icp_dn_a * added_dn;
        if (!(std::fabs(nominal) > 0.0))
            throw Error("pulse: cycle " + std::to_string(start) + " adds no charge to the base cycle");
        largest = std::max(largest, worst);
        figures.add("dum_pulse_" + name + "_mv", 1e3 * worst);
        figures.add("pulse_" + name + "_width_ps", 1e12 * (added_up - added_dn));
        figures.add("pulse_" + name + "_charge_fc", 1e15 * nominal);
        figures.add("pulse_excess_" + name + "_fc", 1e15 * excess);
        figures.add("pulse_excess_" + name + "_pct", 100.0 * excess / nominal);
    }
    figures.add("dum_pulse_mv", 1e3 * largest);
    return figures;
}

// delvtrand check

Figures delvtrand_figures(const std::map<std::string, double>& measures)
{
    auto m = [&](const std::string& name) {
        auto found = measures.find(name);
        if (found == measures.end())
            throw Error("delvtrand: '" + name + "' missing from the log");
        return found->second;
    };
    double offset = m("dvt_offset");
    if (!(offset > 0.0))
        throw Error("delvtrand: the offset must be positive");
    Figures figures;
    for (const std::string type : {"n", "p"}) {
        double plain = std::fabs(m(type + "_plain"));
        double shifted = std::fabs(m(type + "_delvtrand"));
        double gate = std::fabs(m(type + "_gate"));
        if (!(plain > 0.0 && gate != plain))
            throw Error("delvtrand: the " + type + " device's current does not move with its gate");
        double ratio = (shifted - plain) / (gate - plain);
        // A parameter that the model ignored leaves the current where it was
        if (!(std::fabs(std::fabs(ratio) - 1.0) <= 0.05))
            throw Error("delvtrand: on the " + type + " device it moves the current by " + number_text(ratio) +
                        " of a gate shift of " + number_text(1e3 * offset) + " mV, not by one");
        std::string device = type == "n" ? "nmos" : "pmos";
        figures.add("delvtrand_" + device + "_shift_pct", 100.0 * (shifted - plain) / plain);
        figures.add("delvtrand_" + device + "_gate_ratio", ratio);
    }
    return figures;
}

}  // namespace characterisation
