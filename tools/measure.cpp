// Waveform measurements for the benches

#include "measure.hpp"

#include "command.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <map>
#include <ostream>
#include <set>
#include <sstream>

namespace measure {

namespace {

const double infinity = std::numeric_limits<double>::infinity();

std::string lower_case(std::string text)
{
    for (char& character : text)
        character = static_cast<char>(std::tolower(static_cast<unsigned char>(character)));
    return text;
}

// option values take SPICE scale suffixes (160n, 5meg)
bool parse_option_number(const std::string& text, double& value)
{
    static const std::vector<std::pair<std::string, double>> suffixes = {
        {"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3},  {"k", 1e3},   {"g", 1e9},   {"t", 1e12}};
    if (parse_double(text, value))
        return true;
    std::string lowered = lower_case(text);
    for (const auto& [suffix, scale] : suffixes) {
        if (lowered.size() > suffix.size() &&
            lowered.compare(lowered.size() - suffix.size(), suffix.size(), suffix) == 0 &&
            parse_double(lowered.substr(0, lowered.size() - suffix.size()), value)) {
            value *= scale;
            return true;
        }
    }
    return false;
}

std::string format_number(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    return buffer;
}

std::string format_ps(double seconds)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.3f ps", seconds * 1e12);
    return buffer;
}

}  // namespace

std::vector<std::string> split_fields(const std::string& line)
{
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

bool parse_double(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || errno == ERANGE)
        return false;
    return std::isfinite(value);
}

// Waveform file

const std::vector<double>& Waveform::signal(const std::string& name) const
{
    std::string wanted = lower_case(name);
    for (size_t column = 1; column < names.size(); ++column)
        if (lower_case(names[column]) == wanted)
            return columns[column];

    // accept a bare node name for its voltage vector
    if (wanted.find('(') == std::string::npos) {
        std::string voltage = "v(" + wanted + ")";
        for (size_t column = 1; column < names.size(); ++column)
            if (lower_case(names[column]) == voltage)
                return columns[column];
    }

    std::string available;
    for (size_t column = 1; column < names.size(); ++column)
        available += (column > 1 ? " " : "") + names[column];
    throw Error(path + ": no signal '" + name + "' (columns: " + available + ")");
}

Waveform read_wrdata(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open " + path);

    Waveform waveform;
    waveform.path = path;
    std::string line;
    int line_number = 0;

    // read the vector names
    while (std::getline(file, line)) {
        ++line_number;
        waveform.names = split_fields(line);
        if (!waveform.names.empty())
            break;
    }
    if (waveform.names.empty())
        throw Error(path + ": empty file");
    double number;
    if (parse_double(waveform.names.front(), number))
        throw Error(path + ": first line holds numbers, not vector names (write it with wr_vecnames set)");
    if (lower_case(waveform.names.front()) != "time")
        throw Error(path + ": first column is '" + waveform.names.front() + "', not time");
    if (waveform.names.size() < 2)
        throw Error(path + ": no signal columns after time");
    std::set<std::string> seen;
    for (const std::string& name : waveform.names)
        if (!seen.insert(lower_case(name)).second)
            throw Error(path + ": column '" + name + "' appears twice (write it with wr_singlescale set)");

    // read the numeric rows
    waveform.columns.assign(waveform.names.size(), {});
    while (std::getline(file, line)) {
        ++line_number;
        std::vector<std::string> fields = split_fields(line);
        if (fields.empty())
            continue;
        std::string where = path + " line " + std::to_string(line_number);
        if (fields.size() != waveform.names.size())
            throw Error(where + ": " + std::to_string(fields.size()) + " values, expected " +
                        std::to_string(waveform.names.size()));
        std::vector<double> row(fields.size());
        for (size_t column = 0; column < fields.size(); ++column)
            if (!parse_double(fields[column], row[column]))
                throw Error(where + ": '" + fields[column] + "' is not a number");
        const std::vector<double>& time = waveform.columns.front();
        // ngspice writes a breakpoint's time twice: keep the first row
        if (!time.empty() && row.front() == time.back())
            continue;
        if (!time.empty() && row.front() < time.back())
            throw Error(where + ": time " + format_number(row.front()) + " does not increase (previous " +
                        format_number(time.back()) + ")");
        for (size_t column = 0; column < row.size(); ++column)
            waveform.columns[column].push_back(row[column]);
    }
    if (waveform.columns.front().size() < 2)
        throw Error(path + ": fewer than 2 rows of data");
    return waveform;
}

// Edge crossings

Threshold threshold_at(double level)
{
    return {level, 0.1 * std::fabs(level)};
}

Threshold midpoint_threshold(const std::vector<double>& values)
{
    auto [low, high] = std::minmax_element(values.begin(), values.end());
    return threshold_at(0.5 * (*low + *high));
}

// A crossing counts only after the signal has been beyond the level by the
// hysteresis on the other side, so ringing at an edge makes one edge.
std::vector<double> find_crossings(const std::vector<double>& time, const std::vector<double>& values,
                                   const Threshold& threshold, Edge edge)
{
    double sign = edge == Edge::rising ? 1.0 : -1.0;
    double level = sign * threshold.level;
    double arm_below = level - std::fabs(threshold.hysteresis);

    std::vector<double> crossings;
    bool armed = !values.empty() && sign * values[0] < arm_below;
    for (size_t sample = 1; sample < values.size(); ++sample) {
        double previous = sign * values[sample - 1];
        double present = sign * values[sample];
        if (armed && present >= level) {
            double fraction = (level - previous) / (present - previous);
            crossings.push_back(time[sample - 1] + fraction * (time[sample] - time[sample - 1]));
            armed = false;
        }
        if (present < arm_below)
            armed = true;
    }
    return crossings;
}

// Frequency

Frequency measure_frequency(const std::vector<double>& edges, double from, double to)
{
    std::vector<double> window;
    for (double edge : edges)
        if (edge >= from && edge <= to)
            window.push_back(edge);
    if (window.size() < 3)
        throw Error(std::to_string(window.size()) + " rising edges in the window, need at least 3");
    int cycles = static_cast<int>(window.size()) - 1;
    return {cycles / (window.back() - window.front()), cycles};
}

// Phase error per reference cycle

Phase measure_phase(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                    double record_start, double record_end, double from, int skip, int last)
{
    if (last < 1)
        throw Error("--last must be at least 1");
    if (ref_edges.size() < 2)
        throw Error("fewer than 2 ref edges in the record");
    double period = (ref_edges.back() - ref_edges.front()) / static_cast<double>(ref_edges.size() - 1);
    double half_period = 0.5 * period;

    // An fb edge up to half a period from a ref edge may lie outside the
    // record, so ref edges that close to either end are not paired.
    std::vector<double> judged;
    for (double ref : ref_edges)
        if (ref >= from && ref - half_period >= record_start && ref + half_period <= record_end)
            judged.push_back(ref);
    if (skip < 0 || static_cast<size_t>(skip) >= judged.size())
        throw Error("no ref edges left after skipping " + std::to_string(skip));
    judged.erase(judged.begin(), judged.begin() + skip);

    Phase phase;
    for (double ref : judged) {
        auto next = std::lower_bound(fb_edges.begin(), fb_edges.end(), ref);
        double nearest = infinity;
        if (next != fb_edges.end())
            nearest = *next;
        if (next != fb_edges.begin() && std::fabs(*(next - 1) - ref) < std::fabs(nearest - ref))
            nearest = *(next - 1);
        if (!(std::fabs(nearest - ref) <= half_period))
            throw Error("lost cycle: the ref edge at " + format_number(ref) +
                        " s has no fb edge within half a period (" + format_ps(half_period) + ")");
        int index = static_cast<int>(phase.cycles.size()) + 1;
        phase.cycles.push_back({index, ref, (nearest - ref) * 1e12});
    }
    if (phase.cycles.size() < static_cast<size_t>(last) + 1)
        throw Error(std::to_string(phase.cycles.size()) + " cycles paired, need at least " +
                    std::to_string(last + 1));

    phase.start_error_ps = std::fabs(phase.cycles.front().error_ps);
    phase.end_error_ps = 0.0;
    for (size_t cycle = phase.cycles.size() - last; cycle < phase.cycles.size(); ++cycle)
        phase.end_error_ps = std::max(phase.end_error_ps, std::fabs(phase.cycles[cycle].error_ps));
    if (phase.start_error_ps == 0.0)
        throw Error("start error is zero, correction is undefined");
    phase.correction_pct = 100.0 * (1.0 - phase.end_error_ps / phase.start_error_ps);
    return phase;
}

// Oscillator cycles between reference edges

Count measure_count(const std::vector<double>& ref_edges, const std::vector<double>& osc_edges,
                    double ratio, int last)
{
    if (last < 1)
        throw Error("--last must be at least 1");
    if (osc_edges.size() < 2)
        throw Error("fewer than 2 oscillator edges in the record");

    // The oscillator phase is known only between its first and last edge,
    // so the window ends on the last ref edge with an oscillator edge after it.
    std::vector<double> bracketed;
    for (double ref : ref_edges)
        if (ref >= osc_edges.front() && ref < osc_edges.back())
            bracketed.push_back(ref);
    if (bracketed.size() < static_cast<size_t>(last) + 1)
        throw Error(std::to_string(bracketed.size()) + " ref edges inside the oscillator record, need " +
                    std::to_string(last + 1));

    auto oscillator_phase = [&osc_edges](double time) {
        size_t index = std::upper_bound(osc_edges.begin(), osc_edges.end(), time) - osc_edges.begin() - 1;
        double period = osc_edges[index + 1] - osc_edges[index];
        return static_cast<double>(index) + (time - osc_edges[index]) / period;
    };

    Count count;
    count.end_time = bracketed.back();
    count.start_time = bracketed[bracketed.size() - 1 - last];
    count.cycles = oscillator_phase(count.end_time) - oscillator_phase(count.start_time);
    count.expected_cycles = last * ratio;
    count.count_error = std::labs(std::lround(count.cycles - count.expected_cycles));
    count.fout_ghz = count.cycles / (count.end_time - count.start_time) / 1e9;
    return count;
}

// Supply power

// Value of a sampled signal at an instant, linear between samples
double value_at(const std::vector<double>& time, const std::vector<double>& values, double instant)
{
    if (instant < time.front() || instant > time.back())
        throw Error("time " + format_number(instant) + " s is outside the record (" + format_number(time.front()) +
                    " to " + format_number(time.back()) + " s)");
    size_t index = std::upper_bound(time.begin(), time.end(), instant) - time.begin();
    if (index == time.size())
        return values.back();
    double fraction = (instant - time[index - 1]) / (time[index] - time[index - 1]);
    return values[index - 1] + fraction * (values[index] - values[index - 1]);
}

// Time-weighted mean over a window, by trapezoids with the window ends interpolated
double time_mean(const std::vector<double>& time, const std::vector<double>& values, double from, double to)
{
    if (from < time.front() || to > time.back())
        throw Error("window " + format_number(from) + " to " + format_number(to) + " s is outside the record (" +
                    format_number(time.front()) + " to " + format_number(time.back()) + " s)");
    if (!(to > from))
        throw Error("empty window " + format_number(from) + " to " + format_number(to) + " s");

    double area = 0.0;
    double previous_time = from;
    double previous_value = value_at(time, values, from);
    for (size_t sample = 0; sample < time.size(); ++sample) {
        if (time[sample] <= from)
            continue;
        if (time[sample] >= to)
            break;
        area += 0.5 * (previous_value + values[sample]) * (time[sample] - previous_time);
        previous_time = time[sample];
        previous_value = values[sample];
    }
    area += 0.5 * (previous_value + value_at(time, values, to)) * (to - previous_time);
    return area / (to - from);
}

double mean_power_mw(const std::vector<double>& time, const std::vector<double>& voltage,
                     const std::vector<double>& current, double from, double to)
{
    std::vector<double> power(time.size());
    for (size_t sample = 0; sample < time.size(); ++sample)
        power[sample] = -voltage[sample] * current[sample];
    return time_mean(time, power, from, to) * 1e3;
}

// Oscillator band table

std::vector<VcoPoint> read_vco_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open " + path);

    std::vector<VcoPoint> points;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::vector<std::string> fields = split_fields(line);
        if (fields.empty() || fields.front().front() == '#')
            continue;
        std::string where = path + " line " + std::to_string(line_number);
        if (fields.size() != 3)
            throw Error(where + ": " + std::to_string(fields.size()) + " fields, expected band vctrl freq_hz");
        double values[3];
        for (int field = 0; field < 3; ++field)
            if (!parse_double(fields[field], values[field]))
                throw Error(where + ": '" + fields[field] + "' is not a number");
        if (values[0] != std::floor(values[0]) || values[0] < 0 || values[0] >= band_count)
            throw Error(where + ": band '" + fields[0] + "' is not an integer from 0 to " +
                        std::to_string(band_count - 1));
        points.push_back({static_cast<int>(values[0]), values[1], values[2]});
    }
    if (points.empty())
        throw Error(path + ": no table rows");
    return points;
}

VcoRange measure_vco(const std::vector<VcoPoint>& points, double v_lo, double v_hi)
{
    if (!(v_lo < v_hi))
        throw Error("--vlo must be below --vhi");

    std::map<int, std::vector<std::pair<double, double>>> curves;
    VcoRange range;
    range.osc_top_ghz = 0.0;
    for (const VcoPoint& point : points) {
        if (!(point.freq_hz > 0.0))
            throw Error("band " + std::to_string(point.band) + " does not oscillate at vctrl = " +
                        format_number(point.vctrl) + " V (f = " + format_number(point.freq_hz) + " Hz)");
        curves[point.band].push_back({point.vctrl, point.freq_hz});
        range.osc_top_ghz = std::max(range.osc_top_ghz, point.freq_hz / 1e9);
    }

    auto frequency_at = [](int band, const std::vector<std::pair<double, double>>& curve, double vctrl) {
        const double tolerance = 1e-9;
        if (vctrl < curve.front().first - tolerance || vctrl > curve.back().first + tolerance)
            throw Error("band " + std::to_string(band) + ": vctrl " + format_number(vctrl) +
                        " V is outside its table (" + format_number(curve.front().first) + " to " +
                        format_number(curve.back().first) + " V)");
        for (const auto& [point_vctrl, point_freq] : curve)
            if (std::fabs(point_vctrl - vctrl) <= tolerance)
                return point_freq;
        auto above = std::upper_bound(curve.begin(), curve.end(), std::make_pair(vctrl, -infinity));
        auto below = above - 1;
        double fraction = (vctrl - below->first) / (above->first - below->first);
        return below->second + fraction * (above->second - below->second);
    };

    // find the band edges over the lock window
    for (int band = 0; band < band_count; ++band) {
        auto found = curves.find(band);
        if (found == curves.end())
            throw Error("band " + std::to_string(band) + " is missing from the table");
        std::vector<std::pair<double, double>>& curve = found->second;
        std::sort(curve.begin(), curve.end());
        if (curve.size() < 2)
            throw Error("band " + std::to_string(band) + " has fewer than 2 points");
        for (size_t point = 1; point < curve.size(); ++point)
            if (curve[point].first == curve[point - 1].first)
                throw Error("band " + std::to_string(band) + " lists vctrl " + format_number(curve[point].first) +
                            " V twice");
        double at_lo = frequency_at(band, curve, v_lo);
        double at_hi = frequency_at(band, curve, v_hi);
        if (at_lo == at_hi)
            throw Error("band " + std::to_string(band) + " has the same frequency at --vlo and --vhi");
        range.bands.push_back({std::min(at_lo, at_hi), std::max(at_lo, at_hi)});
    }

    range.fmin_ghz = infinity;
    range.fmax_ghz = 0.0;
    for (const BandRange& band : range.bands) {
        range.fmin_ghz = std::min(range.fmin_ghz, band.low_hz / 1e9);
        range.fmax_ghz = std::max(range.fmax_ghz, band.high_hz / 1e9);
    }

    // compare each band with the next faster one
    range.overlap_pct = infinity;
    range.overlap_band = -1;
    for (int band = 0; band + 1 < band_count; ++band) {
        const BandRange& slow = range.bands[band];
        const BandRange& fast = range.bands[band + 1];
        double width = std::min(slow.high_hz - slow.low_hz, fast.high_hz - fast.low_hz);
        double overlap = 100.0 * (slow.high_hz - fast.low_hz) / width;

        // An out-of-order pair has no overlap: its centres' drop, as a share of the width, read negative
        double drop = (slow.low_hz + slow.high_hz - fast.low_hz - fast.high_hz) / 2.0;
        if (drop >= 0.0) {
            range.out_of_order.push_back(band);
            overlap = -100.0 * drop / width;
        }
        if (overlap < range.overlap_pct) {
            range.overlap_pct = overlap;
            range.overlap_band = band;
        }
    }
    return range;
}

// Gated clock

namespace {

struct Crossing {
    double time;
    bool rising;
};

// Every crossing of the level either way, with no hysteresis, so that a glitch through the level is two
std::vector<Crossing> level_crossings(const std::vector<double>& time, const std::vector<double>& values,
                                      double level, size_t first)
{
    std::vector<Crossing> crossings;
    bool above = values[first] >= level;
    for (size_t sample = first + 1; sample < values.size(); ++sample) {
        bool now = values[sample] >= level;
        if (now == above)
            continue;
        double fraction = (level - values[sample - 1]) / (values[sample] - values[sample - 1]);
        crossings.push_back({time[sample - 1] + fraction * (time[sample] - time[sample - 1]), now});
        above = now;
    }
    return crossings;
}

// Runts: from a rail zone (a fifth of the swing), into the middle and back to the same rail without crossing the level
std::vector<double> find_runts(const std::vector<double>& time, const std::vector<double>& values, double level,
                               size_t first)
{
    auto [low, high] = std::minmax_element(values.begin() + first, values.end());
    double low_rail = *low + 0.2 * (*high - *low);
    double high_rail = *low + 0.8 * (*high - *low);
    enum Zone { low_zone, middle, high_zone };
    auto zone_of = [&](double value) { return value < low_rail ? low_zone : value > high_rail ? high_zone : middle; };

    std::vector<double> runts;
    Zone rail = values[first] >= level ? high_zone : low_zone;
    bool away = zone_of(values[first]) == middle;
    bool crossed = false;
    double peak_time = time[first];
    double peak_distance = 0.0;
    for (size_t sample = first; sample < values.size(); ++sample) {
        double value = values[sample];
        if ((value >= level) != (rail == high_zone))
            crossed = true;
        Zone zone = zone_of(value);
        if (zone == middle) {
            away = true;
            double distance = std::fabs(value - (rail == high_zone ? *high : *low));
            if (distance > peak_distance) {
                peak_distance = distance;
                peak_time = time[sample];
            }
            continue;
        }
        if (zone == rail && away && !crossed)
            runts.push_back(peak_time);
        rail = zone;
        away = false;
        crossed = false;
        peak_distance = 0.0;
    }
    return runts;
}

double clock_phase_deg(const std::vector<double>& clock_edges, double instant)
{
    auto next = std::upper_bound(clock_edges.begin(), clock_edges.end(), instant);
    if (next == clock_edges.begin() || next == clock_edges.end())
        throw Error("the enable edge at " + format_number(instant) + " s has no rising clock edge on both sides");
    double previous = *(next - 1);
    return 360.0 * (instant - previous) / (*next - previous);
}

// widest gap between phases around the circle
double widest_gap_deg(std::vector<double> phases)
{
    if (phases.empty())
        throw Error("gate: no clock phases");
    std::sort(phases.begin(), phases.end());
    double widest = 360.0 - phases.back() + phases.front();
    for (size_t index = 1; index < phases.size(); ++index)
        widest = std::max(widest, phases[index] - phases[index - 1]);
    return widest;
}

}  // namespace

Gate measure_gate(const GateSignals& signals, double level, double from, int toggles)
{
    const std::vector<double>& time = signals.time;
    if (toggles < 1)
        throw Error("gate: --toggles must be at least 1");
    if (!(from >= time.front() && from < time.back()))
        throw Error("gate: --from " + format_number(from) + " s is outside the record (" +
                    format_number(time.front()) + " to " + format_number(time.back()) + " s)");
    size_t first = std::lower_bound(time.begin(), time.end(), from) - time.begin();

    // enable edges: exactly the toggles, rising and falling in turn, from a low start
    if (value_at(time, signals.enable, from) >= level)
        throw Error("gate: the enable is high at --from " + format_number(from) + " s");
    std::vector<double> rises, falls;
    for (double edge : find_crossings(time, signals.enable, threshold_at(level), Edge::rising))
        if (edge >= from)
            rises.push_back(edge);
    for (double edge : find_crossings(time, signals.enable, threshold_at(level), Edge::falling))
        if (edge >= from)
            falls.push_back(edge);
    if (rises.size() != static_cast<size_t>(toggles) || falls.size() != static_cast<size_t>(toggles))
        throw Error("gate: " + std::to_string(rises.size()) + " enables and " + std::to_string(falls.size()) +
                    " disables after --from, expected " + std::to_string(toggles) + " of each");
    std::vector<double> edges;
    for (int toggle = 0; toggle < toggles; ++toggle) {
        if (!(rises[toggle] < falls[toggle]) || (toggle > 0 && !(falls[toggle - 1] < rises[toggle])))
            throw Error("gate: enables and disables do not alternate at " + format_number(rises[toggle]) + " s");
        edges.push_back(rises[toggle]);
        edges.push_back(falls[toggle]);
    }

    // clock: its frequency after --from, and the phase of each enable edge within its cycle
    std::vector<double> clock_edges = find_crossings(time, signals.clock, threshold_at(level), Edge::rising);
    auto counted = std::lower_bound(clock_edges.begin(), clock_edges.end(), from);
    if (clock_edges.end() - counted < 3)
        throw Error("gate: " + std::to_string(clock_edges.end() - counted) +
                    " rising clock edges after --from, need 3");
    Gate gate;
    gate.clock_hz = static_cast<double>(clock_edges.end() - counted - 1) / (clock_edges.back() - *counted);
    double period = 1.0 / gate.clock_hz;
    if (time.back() - edges.back() < 2.0 * period)
        throw Error("gate: the record ends " + format_ps(time.back() - edges.back()) +
                    " after the last disable, under two clock periods");

    // windows: each toggle holds the output phases that start between its edge and the next
    for (size_t edge = 0; edge < edges.size(); ++edge) {
        bool enable = edge % 2 == 0;
        gate.toggles.push_back({static_cast<int>(edge / 2) + 1, enable, edges[edge],
                                clock_phase_deg(clock_edges, edges[edge]), infinity, 0, 0});
    }
    auto window_of = [&edges](double instant) {
        return static_cast<size_t>(std::upper_bound(edges.begin(), edges.end(), instant) - edges.begin()) - 1;
    };

    // output phases between successive crossings
    if (signals.out[first] >= level)
        throw Error("gate: the output is high at --from " + format_number(from) + " s, with the gate closed");
    std::vector<Crossing> crossings = level_crossings(time, signals.out, level, first);
    if (!crossings.empty() && crossings.front().time < edges.front())
        throw Error("gate: the output crosses the level at " + format_number(crossings.front().time) +
                    " s, before the first enable");
    gate.min_high = infinity;
    gate.min_low = infinity;
    gate.pulses = 0;
    gate.glitches = 0;
    size_t worst_window = 0;
    double shortest = infinity;
    for (size_t index = 1; index < crossings.size(); ++index) {
        double width = crossings[index].time - crossings[index - 1].time;
        bool high = crossings[index - 1].rising;
        GateToggle& toggle = gate.toggles[window_of(crossings[index - 1].time)];
        if (high) {
            gate.min_high = std::min(gate.min_high, width);
            ++toggle.pulses;
            ++gate.pulses;
        } else {
            gate.min_low = std::min(gate.min_low, width);
        }
        if (width < 0.25 * period) {
            ++toggle.glitches;
            ++gate.glitches;
        }
        toggle.shortest = std::min(toggle.shortest, width);
        if (width < shortest) {
            shortest = width;
            worst_window = window_of(crossings[index - 1].time);
        }
    }
    if (!(gate.min_high < infinity) || !(gate.min_low < infinity))
        throw Error("gate: the output has no whole high and low phase");
    gate.min_phase = std::min(gate.min_high, gate.min_low);
    gate.worst = static_cast<int>(worst_window);

    // A runt that turns back before the level reads as a phase of zero width: a receiver with another threshold
    // takes it for a pulse
    std::vector<double> runts = find_runts(time, signals.out, level, first);
    gate.runts = static_cast<int>(runts.size());
    for (double runt : runts) {
        if (runt < edges.front())
            throw Error("gate: the output has a runt at " + format_number(runt) + " s, before the first enable");
        GateToggle& toggle = gate.toggles[window_of(runt)];
        ++toggle.glitches;
        ++gate.glitches;
        if (gate.min_phase > 0.0) {
            gate.min_phase = 0.0;
            gate.worst = static_cast<int>(window_of(runt));
        }
        toggle.shortest = 0.0;
    }

    // each enable opens the gate, and each disable has closed it by the next enable or the record's end
    for (size_t window = 0; window < gate.toggles.size(); ++window) {
        const GateToggle& toggle = gate.toggles[window];
        if (toggle.enable && toggle.pulses == 0)
            throw Error("gate: enable " + std::to_string(toggle.index) + " at " + format_number(toggle.time) +
                        " s passes no pulse before the disable");
        if (!toggle.enable) {
            double end = window + 1 < edges.size() ? edges[window + 1] : time.back();
            if (value_at(time, signals.out, end) >= level)
                throw Error("gate: the output is high at " + format_number(end) + " s, after disable " +
                            std::to_string(toggle.index));
        }
    }

    std::vector<double> enable_phases, disable_phases;
    for (const GateToggle& toggle : gate.toggles)
        (toggle.enable ? enable_phases : disable_phases).push_back(toggle.phase_deg);
    gate.enable_gap_deg = widest_gap_deg(enable_phases);
    gate.disable_gap_deg = widest_gap_deg(disable_phases);
    return gate;
}

// Command line

namespace {

struct Arguments {
    std::string command;
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;
    std::set<std::string> flags;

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
        if (!parse_option_number(text(name), value))
            throw Error(command + ": --" + name + " '" + text(name) + "' is not a number");
        return value;
    }

    double number(const std::string& name, double fallback) const { return has(name) ? number(name) : fallback; }

    int whole(const std::string& name, int fallback) const
    {
        if (!has(name))
            return fallback;
        double value = number(name);
        if (value != std::floor(value) || value < 0 || value > 1e9)
            throw Error(command + ": --" + name + " '" + text(name) + "' is not a whole number");
        return static_cast<int>(value);
    }

    const std::string& file() const { return positional.front(); }
};

Arguments parse_arguments(const std::vector<std::string>& args, const std::set<std::string>& valued,
                          const std::set<std::string>& flags)
{
    Arguments arguments;
    arguments.command = args.front();
    for (size_t index = 1; index < args.size(); ++index) {
        const std::string& word = args[index];
        if (word.size() > 2 && word.compare(0, 2, "--") == 0) {
            std::string name = word.substr(2);
            if (flags.count(name)) {
                arguments.flags.insert(name);
            } else if (valued.count(name)) {
                if (index + 1 >= args.size())
                    throw Error(arguments.command + ": " + word + " needs a value");
                if (!arguments.options.emplace(name, args[++index]).second)
                    throw Error(arguments.command + ": " + word + " given twice");
            } else {
                throw Error(arguments.command + ": unknown option " + word);
            }
        } else {
            arguments.positional.push_back(word);
        }
    }
    if (arguments.positional.size() != 1)
        throw Error(arguments.command + ": expected one input file, got " +
                    std::to_string(arguments.positional.size()));
    return arguments;
}

Threshold threshold_for(const Arguments& arguments, const std::vector<double>& values)
{
    Threshold threshold = arguments.has("level") ? threshold_at(arguments.number("level"))
                                                 : midpoint_threshold(values);
    if (arguments.has("hyst"))
        threshold.hysteresis = arguments.number("hyst");
    return threshold;
}

std::vector<double> rising_edges(const Waveform& waveform, const Arguments& arguments, const std::string& name,
                                 std::ostream& err)
{
    const std::vector<double>& values = waveform.signal(name);
    Threshold threshold = threshold_for(arguments, values);
    std::vector<double> edges = find_crossings(waveform.time(), values, threshold, Edge::rising);
    err << "es_measure: " << name << ": " << edges.size() << " rising edges at " << format_number(threshold.level)
        << " V, hysteresis " << format_number(threshold.hysteresis) << " V\n";
    return edges;
}

void print_figure(std::ostream& out, const std::string& name, double value)
{
    out << name << " = " << format_number(value) << "\n";
}

void command_freq(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"sig", "level", "hyst", "from", "to"}, {});
    Waveform waveform = read_wrdata(arguments.file());
    std::vector<double> edges = rising_edges(waveform, arguments, arguments.text("sig"), err);
    Frequency frequency =
        measure_frequency(edges, arguments.number("from", -infinity), arguments.number("to", infinity));
    print_figure(out, "freq_hz", frequency.freq_hz);
    print_figure(out, "cycles", frequency.cycles);
}

void command_edges(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"sig", "level", "hyst"}, {"fall"});
    Waveform waveform = read_wrdata(arguments.file());
    const std::vector<double>& values = waveform.signal(arguments.text("sig"));
    Edge edge = arguments.flags.count("fall") ? Edge::falling : Edge::rising;
    std::vector<double> crossings = find_crossings(waveform.time(), values, threshold_for(arguments, values), edge);
    if (crossings.empty())
        throw Error("no " + std::string(edge == Edge::rising ? "rising" : "falling") + " edges on " +
                    arguments.text("sig"));
    err << "es_measure: " << crossings.size() << " edges\n";
    char buffer[64];
    for (double crossing : crossings) {
        std::snprintf(buffer, sizeof buffer, "%.12e", crossing);
        out << buffer << "\n";
    }
}

void command_phase(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"ref", "fb", "level", "hyst", "from", "skip", "last"}, {});
    Waveform waveform = read_wrdata(arguments.file());
    std::vector<double> ref_edges = rising_edges(waveform, arguments, arguments.text("ref"), err);
    std::vector<double> fb_edges = rising_edges(waveform, arguments, arguments.text("fb"), err);
    Phase phase = measure_phase(ref_edges, fb_edges, waveform.time().front(), waveform.time().back(),
                                arguments.number("from", -infinity), arguments.whole("skip", 0),
                                arguments.whole("last", 5));
    char buffer[96];
    for (const PhaseCycle& cycle : phase.cycles) {
        std::snprintf(buffer, sizeof buffer, "cycle %d %.12e %.4f", cycle.index, cycle.ref_time, cycle.error_ps);
        out << buffer << "\n";
    }
    print_figure(out, "start_error_ps", phase.start_error_ps);
    print_figure(out, "end_error_ps", phase.end_error_ps);
    print_figure(out, "correction_pct", phase.correction_pct);
    print_figure(out, "cycles", static_cast<double>(phase.cycles.size()));
}

void command_count(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"ref", "osc", "ratio", "last", "level", "hyst"}, {});
    double ratio = arguments.number("ratio");
    if (!(ratio > 0.0))
        throw Error("count: --ratio must be positive");
    Waveform waveform = read_wrdata(arguments.file());
    std::vector<double> ref_edges = rising_edges(waveform, arguments, arguments.text("ref"), err);
    std::vector<double> osc_edges = rising_edges(waveform, arguments, arguments.text("osc"), err);
    Count count = measure_count(ref_edges, osc_edges, ratio, arguments.whole("last", 10));
    err << "es_measure: counted from " << format_number(count.start_time) << " to "
        << format_number(count.end_time) << " s, expected " << format_number(count.expected_cycles) << "\n";
    print_figure(out, "cycles", count.cycles);
    print_figure(out, "count_error", static_cast<double>(count.count_error));
    print_figure(out, "fout_ghz", count.fout_ghz);
}

void command_power(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"v", "i", "from", "to"}, {});
    Waveform waveform = read_wrdata(arguments.file());
    const std::vector<double>& time = waveform.time();
    double from = arguments.number("from", time.front());
    double to = arguments.number("to", time.back());
    err << "es_measure: power from " << format_number(from) << " to " << format_number(to) << " s\n";
    print_figure(out, "power_mw", mean_power_mw(time, waveform.signal(arguments.text("v")),
                                                waveform.signal(arguments.text("i")), from, to));
}

void command_level(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"sig", "at", "from", "to"}, {});
    Waveform waveform = read_wrdata(arguments.file());
    const std::vector<double>& time = waveform.time();
    const std::vector<double>& values = waveform.signal(arguments.text("sig"));
    if (arguments.has("at")) {
        print_figure(out, "value_v", value_at(time, values, arguments.number("at")));
        return;
    }
    double from = arguments.number("from", time.front());
    double to = arguments.number("to", time.back());
    err << "es_measure: mean from " << format_number(from) << " to " << format_number(to) << " s\n";
    print_figure(out, "mean_v", time_mean(time, values, from, to));
}

void command_vco(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"vlo", "vhi", "div-fmax-ghz"}, {});
    VcoRange range = measure_vco(read_vco_table(arguments.file()), arguments.number("vlo"), arguments.number("vhi"));
    for (size_t band = 0; band < range.bands.size(); ++band)
        err << "es_measure: band " << band << " " << format_number(range.bands[band].low_hz / 1e9) << " to "
            << format_number(range.bands[band].high_hz / 1e9) << " GHz\n";
    for (int band : range.out_of_order)
        err << "es_measure: band " << band + 1 << " is not faster than band " << band
            << ": out of order, no overlap\n";
    err << "es_measure: least overlap between bands " << range.overlap_band << " and " << range.overlap_band + 1
        << "\n";
    print_figure(out, "fmin_ghz", range.fmin_ghz);
    print_figure(out, "fmax_ghz", range.fmax_ghz);
    print_figure(out, "overlap_pct", range.overlap_pct);
    print_figure(out, "osc_top_ghz", range.osc_top_ghz);
    if (arguments.has("div-fmax-ghz")) {
        double divider_fmax = arguments.number("div-fmax-ghz");
        if (!(divider_fmax > 0.0))
            throw Error("vco: --div-fmax-ghz must be positive");
        print_figure(out, "div_margin", divider_fmax / range.osc_top_ghz);
    }
}

void command_gate(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(
        args, {"ck", "en", "out", "level", "from", "toggles", "max-gap-deg", "target-hz", "tolerance-pct"}, {});
    Waveform waveform = read_wrdata(arguments.file());
    const std::vector<double>& out_values = waveform.signal(arguments.text("out"));
    double level = arguments.has("level") ? arguments.number("level") : midpoint_threshold(out_values).level;
    arguments.text("toggles");
    int toggles = arguments.whole("toggles", 0);
    Gate gate = measure_gate({waveform.time(), waveform.signal(arguments.text("ck")),
                              waveform.signal(arguments.text("en")), out_values},
                             level, arguments.number("from"), toggles);

    for (const GateToggle& toggle : gate.toggles) {
        char line[160];
        std::snprintf(line, sizeof line, "es_measure: %s %2d at %.4f ns, clock phase %5.1f deg: %d pulses, "
                                         "shortest phase %.2f ps, %d glitches\n",
                      toggle.enable ? "enable " : "disable", toggle.index, toggle.time * 1e9, toggle.phase_deg,
                      toggle.pulses, toggle.shortest * 1e12, toggle.glitches);
        err << line;
    }

    // the enables must spread over the clock period, and the clock must run at the target
    double max_gap = arguments.number("max-gap-deg", 45.0);
    if (gate.enable_gap_deg > max_gap || gate.disable_gap_deg > max_gap)
        throw Error("gate: the enables leave " + format_number(gate.enable_gap_deg) + " deg and the disables " +
                    format_number(gate.disable_gap_deg) + " deg of the clock period untried (at most " +
                    format_number(max_gap) + ")");
    if (arguments.has("target-hz")) {
        double target = arguments.number("target-hz");
        double tolerance = arguments.number("tolerance-pct", 0.5);
        double error_pct = 100.0 * (gate.clock_hz / target - 1.0);
        if (!(std::fabs(error_pct) <= tolerance))
            throw Error("gate: the clock runs at " + format_number(gate.clock_hz) + " Hz, " +
                        format_number(error_pct) + " % from the target " + format_number(target) + " Hz");
    }

    const GateToggle& worst = gate.toggles[gate.worst];
    print_figure(out, "min_phase_ps", gate.min_phase * 1e12);
    print_figure(out, "min_high_ps", gate.min_high * 1e12);
    print_figure(out, "min_low_ps", gate.min_low * 1e12);
    print_figure(out, "worst_toggle", worst.index);
    print_figure(out, "worst_disable", worst.enable ? 0 : 1);
    print_figure(out, "worst_phase_deg", worst.phase_deg);
    print_figure(out, "glitches", gate.glitches);
    print_figure(out, "runts", gate.runts);
    print_figure(out, "pulses", gate.pulses);
    print_figure(out, "clock_ghz", gate.clock_hz / 1e9);
    print_figure(out, "enable_gap_deg", gate.enable_gap_deg);
    print_figure(out, "disable_gap_deg", gate.disable_gap_deg);
}

const char* usage =
    "usage: es_measure COMMAND FILE [options]\n"
    "  freq  FILE --sig NAME [--level V] [--from T] [--to T]\n"
    "  edges FILE --sig NAME [--level V] [--fall]\n"
    "  phase FILE --ref NAME --fb NAME [--level V] [--from T] [--skip K] [--last L]\n"
    "  count FILE --ref NAME --osc NAME --ratio N [--last C] [--level V]\n"
    "  power FILE --v NAME --i NAME [--from T] [--to T]\n"
    "  level FILE --sig NAME (--at T | [--from T] [--to T])\n"
    "  vco   TABLE --vlo V --vhi V [--div-fmax-ghz F]\n"
    "  gate  FILE --ck NAME --en NAME --out NAME --from T --toggles N [--level V] [--max-gap-deg D]\n"
    "        [--target-hz F [--tolerance-pct P]]\n"
    "FILE is ngspice wrdata output written with wr_singlescale and wr_vecnames set.\n"
    "The level defaults to the midpoint of each signal's range, the hysteresis (--hyst V)\n"
    "to 10 % of the level; gate takes the midpoint of the output's range for all three signals.\n"
    "TABLE holds lines 'band vctrl freq_hz', bands 0 to 15.\n";

}  // namespace

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    static const command::Frame frame = {
        usage,
        {
            {"freq", command_freq},
            {"edges", command_edges},
            {"phase", command_phase},
            {"count", command_count},
            {"power", command_power},
            {"level", command_level},
            {"vco", command_vco},
            {"gate", command_gate},
        },
    };
    return command::run(frame, args, out, err);
}

}  // namespace measure
