// Ring noise by impulse sensitivity

#include "noise.hpp"

#include "command.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <map>
#include <ostream>
#include <random>
#include <set>
#include <sstream>

namespace noise {

const std::vector<std::string> ring_nodes = {"xvco.a0p", "xvco.a0n", "xvco.a1p", "xvco.a1n", "ckp", "ckn"};
const char* const bias_node = "xvco.vbp";

namespace {

const double not_a_number = std::numeric_limits<double>::quiet_NaN();

std::string number_text(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    return buffer;
}

std::string time_text(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.15g", value);
    return buffer;
}

// Fraction of a cycle in [0, 1)
double wrap(double phase)
{
    phase -= std::floor(phase);
    return phase >= 1.0 ? 0.0 : phase;
}

// Signed distance of two phases, in [-0.5, 0.5)
double phase_distance(double a, double b)
{
    return wrap(a - b + 0.5) - 0.5;
}

// Least squares by the normal equations, Gaussian elimination with partial pivoting
std::vector<double> least_squares(const std::vector<std::vector<double>>& rows, const std::vector<double>& target)
{
    size_t size = rows.front().size();
    std::vector<std::vector<double>> normal(size, std::vector<double>(size + 1, 0.0));
    for (size_t row = 0; row < rows.size(); ++row)
        for (size_t i = 0; i < size; ++i) {
            if (rows[row][i] == 0.0)
                continue;
            for (size_t j = 0; j < size; ++j)
                normal[i][j] += rows[row][i] * rows[row][j];
            normal[i][size] += rows[row][i] * target[row];
        }
    for (size_t column = 0; column < size; ++column) {
        size_t pivot = column;
        for (size_t row = column + 1; row < size; ++row)
            if (std::fabs(normal[row][column]) > std::fabs(normal[pivot][column]))
                pivot = row;
        if (!(std::fabs(normal[pivot][column]) > 1e-12 * (1.0 + std::fabs(normal[column][column]))))
            throw Error("least squares: the unknowns are not determined (singular normal equations)");
        std::swap(normal[column], normal[pivot]);
        for (size_t row = 0; row < size; ++row) {
            if (row == column)
                continue;
            double factor = normal[row][column] / normal[column][column];
            for (size_t j = column; j <= size; ++j)
                normal[row][j] -= factor * normal[column][j];
        }
    }
    std::vector<double> solution(size);
    for (size_t i = 0; i < size; ++i)
        solution[i] = normal[i][size] / normal[i][i];
    return solution;
}

// Lines of a text file without comments and blank lines, with their line numbers
std::vector<std::pair<int, std::vector<std::string>>> data_lines(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open " + path);
    std::vector<std::pair<int, std::vector<std::string>>> lines;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::vector<std::string> fields = measure::split_fields(line);
        if (!fields.empty())
            lines.emplace_back(number, fields);
    }
    return lines;
}

double field_number(const std::string& path, int line, const std::string& text)
{
    double value;
    if (!measure::parse_double(text, value))
        throw Error(path + " line " + std::to_string(line) + ": '" + text + "' is not a number");
    return value;
}

std::string short_name(const std::string& node)
{
    size_t dot = node.rfind('.');
    return dot == std::string::npos ? node : node.substr(dot + 1);
}

// Nominal phase of a ring node's waveform after a0p's, from the ring's order (a sixth of a cycle a stage)
double node_offset(const std::string& node)
{
    static const std::map<std::string, double> offsets = {{"a0p", 0.0},     {"a1p", 1.0 / 6}, {"ckp", 2.0 / 6},
                                                          {"a0n", 3.0 / 6}, {"a1n", 4.0 / 6}, {"ckn", 5.0 / 6}};
    auto found = offsets.find(short_name(node));
    if (found == offsets.end())
        throw Error("'" + node + "' is not a ring node");
    return found->second;
}

double sinc(double x)
{
    if (std::fabs(x) < 1e-12)
        return 1.0;
    return std::sin(pi * x) / (pi * x);
}

}  // namespace

// Crossings

std::vector<double> zero_crossings(const std::vector<double>& time, const std::vector<double>& values, bool rising,
                                   double hysteresis)
{
    double sign = rising ? 1.0 : -1.0;
    std::vector<double> crossings;
    bool armed = !values.empty() && sign * values[0] < -hysteresis;
    for (size_t k = 1; k < values.size(); ++k) {
        double previous = sign * values[k - 1];
        double present = sign * values[k];
        if (armed && previous < 0.0 && present >= 0.0) {
            double crossing = time[k - 1] - previous * (time[k] - time[k - 1]) / (present - previous);
            // four points around the crossing, rising monotonically: inverse cubic through them
            if (k >= 2 && k + 1 < values.size()) {
                double x[4], t[4];
                bool monotonic = true;
                for (int i = 0; i < 4; ++i) {
                    x[i] = sign * values[k - 2 + i];
                    t[i] = time[k - 2 + i];
                    if (i > 0 && !(x[i] > x[i - 1]))
                        monotonic = false;
                }
                if (monotonic) {
                    double cubic = 0.0;
                    for (int i = 0; i < 4; ++i) {
                        double weight = 1.0;
                        for (int j = 0; j < 4; ++j)
                            if (j != i)
                                weight *= (0.0 - x[j]) / (x[i] - x[j]);
                        cubic += weight * t[i];
                    }
                    if (cubic >= time[k - 1] && cubic <= time[k])
                        crossing = cubic;
                }
            }
            crossings.push_back(crossing);
            armed = false;
        }
        if (present < -hysteresis)
            armed = true;
    }
    return crossings;
}

std::vector<Crossing> ring_crossings(const std::vector<double>& time, const std::vector<std::vector<double>>& nodes)
{
    if (nodes.size() != static_cast<size_t>(node_count))
        throw Error("ring crossings need the six ring nodes");
    std::vector<Crossing> crossings;
    for (int pair = 0; pair < 3; ++pair) {
        std::vector<double> difference(time.size());
        double low = 0.0, high = 0.0;
        for (size_t k = 0; k < time.size(); ++k) {
            difference[k] = nodes[2 * pair][k] - nodes[2 * pair + 1][k];
            low = std::min(low, difference[k]);
            high = std::max(high, difference[k]);
        }
        // a tenth of the swing either side, so that a kick's ripple makes no second crossing
        double hysteresis = 0.1 * std::min(high, -low);
        if (!(hysteresis > 1e-3))
            throw Error("pair " + ring_nodes[2 * pair] + " - " + ring_nodes[2 * pair + 1] +
                        " does not swing (peak " + number_text(std::min(high, -low)) + " V): the ring is not running");
        for (int rising = 1; rising >= 0; --rising)
            for (double crossing : zero_crossings(time, difference, rising == 1, hysteresis))
                crossings.push_back({crossing, pair + (rising ? 0 : 3)});
    }
    std::sort(crossings.begin(), crossings.end(),
              [](const Crossing& a, const Crossing& b) { return a.time < b.time; });
    return crossings;
}

double nominal_offset(int kind)
{
    // rising: a0, a1, ck at 0, 1/6, 2/6; falling half a cycle later
    return (kind % 3) / 6.0 + (kind >= 3 ? 0.5 : 0.0);
}

// Grid

Grid fit_grid(const std::vector<Crossing>& crossings, const std::vector<double>& kicks, double from, double settle)
{
    if (!std::is_sorted(kicks.begin(), kicks.end()))
        throw Error("kick times are not in order");

    // Estimate the period from the kind-0 crossings after the start
    std::vector<double> zero_kind;
    for (const Crossing& crossing : crossings)
        if (crossing.kind == 0 && crossing.time >= from)
            zero_kind.push_back(crossing.time);
    if (zero_kind.size() < 4)
        throw Error(std::to_string(zero_kind.size()) + " rising crossings of a0p - a0n after " + number_text(from) +
                    " s, need at least 4");
    std::vector<double> periods;
    for (size_t k = 1; k < zero_kind.size(); ++k)
        periods.push_back(zero_kind[k] - zero_kind[k - 1]);
    std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
    double period = periods[periods.size() / 2];
    double reference = zero_kind.front();
    size_t windows = kicks.size() + 1;

    // Keep the crossings of each window that lie after its kick's settling and before the next kick
    struct Used {
        double time;
        int kind;
        size_t window;
        long cycle;
    };
    std::vector<Used> used;
    double guard = 0.02 * period;
    for (const Crossing& crossing : crossings) {
        if (crossing.time < from)
            continue;
        size_t window = std::upper_bound(kicks.begin(), kicks.end(), crossing.time) - kicks.begin();
        if (window > 0 && crossing.time < kicks[window - 1] + settle * period)
            continue;
        if (window < kicks.size() && crossing.time > kicks[window] - guard)
            continue;
        used.push_back({crossing.time, crossing.kind, window, 0});
    }
    std::vector<int> per_window(windows, 0);
    std::vector<int> per_kind(node_count, 0);
    for (const Used& crossing : used) {
        ++per_window[crossing.window];
        ++per_kind[crossing.kind];
    }
    for (size_t window = 0; window < windows; ++window)
        if (per_window[window] < 3)
            throw Error("window " + std::to_string(window) + " (after kick " + std::to_string(window) + ") holds " +
                        std::to_string(per_window[window]) +
                        " settled crossings, need at least 3: the kicks are too close or the record too short");
    for (int kind = 0; kind < node_count; ++kind)
        if (per_kind[kind] == 0)
            throw Error("no crossing of kind " + std::to_string(kind) + " in the record");

    // Fit, then number the cycles again from the fitted offsets until the numbering stands
    std::vector<double> offset(node_count);
    for (int kind = 0; kind < node_count; ++kind)
        offset[kind] = nominal_offset(kind) * period;
    std::vector<double> intercept(windows, 0.0);
    std::vector<double> solution;
    size_t unknowns = 1 + (node_count - 1) + windows;
    for (int pass = 0; pass < 4; ++pass) {
        bool renumbered = false;
        for (Used& crossing : used) {
            long cycle = std::lround((crossing.time - reference - intercept[crossing.window] - offset[crossing.kind]) /
                                     period);
            renumbered |= pass == 0 || cycle != crossing.cycle;
            crossing.cycle = cycle;
        }
        if (!renumbered)
            break;
        // unknowns in units of the present period estimate: period, offsets of kinds 1..5, window intercepts
        std::vector<std::vector<double>> rows;
        std::vector<double> target;
        double unit = period;
        for (const Used& crossing : used) {
            std::vector<double> row(unknowns, 0.0);
            row[0] = static_cast<double>(crossing.cycle);
            if (crossing.kind > 0)
                row[crossing.kind] = 1.0;
            row[node_count + crossing.window] = 1.0;
            rows.push_back(row);
            target.push_back((crossing.time - reference) / unit);
        }
        solution = least_squares(rows, target);
        period = solution[0] * unit;
        offset[0] = 0.0;
        for (int kind = 1; kind < node_count; ++kind)
            offset[kind] = solution[kind] * unit;
        for (size_t window = 0; window < windows; ++window)
            intercept[window] = solution[node_count + window] * unit;
    }

    // Residuals, and the drift inside each window that an unsettled kick would leave
    Grid grid;
    grid.period = period;
    grid.offset = offset;
    grid.used = per_window;
    grid.crossings = static_cast<int>(used.size());
    std::vector<std::vector<std::pair<double, double>>> residuals(windows);
    double square_sum = 0.0;
    for (const Used& crossing : used) {
        double model = reference + intercept[crossing.window] + offset[crossing.kind] + crossing.cycle * period;
        double residual = crossing.time - model;
        square_sum += residual * residual;
        residuals[crossing.window].emplace_back(crossing.time, residual);
    }
    grid.residual_rms = std::sqrt(square_sum / static_cast<double>(used.size()));
    if (!(grid.residual_rms < 0.01 * period))
        throw Error("the crossings do not fit one period and fixed phase steps (residual " +
                    number_text(grid.residual_rms) + " s rms against a period of " + number_text(period) + " s)");
    for (size_t window = 0; window < windows; ++window) {
        grid.intercept.push_back(reference + intercept[window]);
        const auto& list = residuals[window];
        size_t half = list.size() / 2;
        double first = 0.0, second = 0.0;
        for (size_t k = 0; k < half; ++k)
            first += list[k].second;
        for (size_t k = list.size() - half; k < list.size(); ++k)
            second += list[k].second;
        grid.drift.push_back(half > 0 ? (second - first) / static_cast<double>(half) : 0.0);
    }
    return grid;
}

// Kicks

std::vector<Kick> plan_kicks(const KickPlan& plan)
{
    if (!(plan.period > 0.0))
        throw Error("kick plan: the period must be positive");
    if (plan.pairs < 1)
        throw Error("kick plan: at least one pair of kicks");
    if (plan.cycles < 2)
        throw Error("kick plan: at least 2 cycles between kicks, so that each settles before the next");
    if (!(plan.charge > 0.0))
        throw Error("kick plan: the charge must be positive");
    long first = static_cast<long>(std::ceil((plan.start - plan.origin) / plan.period));
    std::vector<Kick> kicks;
    for (int pair = 0; pair < plan.pairs; ++pair) {
        double phase = (pair + 0.5) / plan.pairs;
        double time = plan.origin + (first + 2.0 * pair * plan.cycles + phase) * plan.period;
        kicks.push_back({time, plan.charge, phase});
        kicks.push_back({time + plan.cycles * plan.period, -plan.charge, phase});
    }
    return kicks;
}

void write_kick_source(std::ostream& out, const std::vector<Kick>& kicks, double before, double after, double stop)
{
    const double fine = 1e-12;
    out << "* charge kicks into the ring, triangles of 2 ps base\n";
    out << "Ikick 0 xvco.a0p pwl(0 0\n";
    double last = 0.0;
    for (const Kick& kick : kicks) {
        double peak = kick.charge / fine;
        long low = -static_cast<long>(std::ceil(before / fine));
        long high = static_cast<long>(std::ceil(after / fine));
        for (long step = low; step <= high; ++step) {
            double time = kick.time + step * fine;
            if (!(time > last + 0.5 * fine))
                throw Error("kicks at " + number_text(kick.time) + " s and before overlap or start too early");
            out << "+ " << time_text(time) << " " << (step == 0 ? number_text(peak) : "0") << "\n";
            last = time;
        }
    }
    if (!(stop > last))
        throw Error("the run stops at " + number_text(stop) + " s, before the last kick's points");
    // The last point lies past the run's stop: a breakpoint a rounding error away from the stop collapses the step.
    out << "+ " << time_text(stop + 100 * fine) << " 0)\n";
    if (!out)
        throw Error("cannot write the kick source");
}

void write_kicks(std::ostream& out, const std::vector<Kick>& kicks)
{
    out << "# time_s charge_c phase\n";
    for (const Kick& kick : kicks)
        out << time_text(kick.time) << " " << number_text(kick.charge) << " " << number_text(kick.phase) << "\n";
}

std::vector<Kick> read_kicks(const std::string& path)
{
    std::vector<Kick> kicks;
    for (const auto& [line, fields] : data_lines(path)) {
        if (fields.size() != 3)
            throw Error(path + " line " + std::to_string(line) + ": expected 'time charge phase'");
        Kick kick{field_number(path, line, fields[0]), field_number(path, line, fields[1]),
                  field_number(path, line, fields[2])};
        if (!kicks.empty() && !(kick.time > kicks.back().time))
            throw Error(path + " line " + std::to_string(line) + ": kick times must increase");
        if (kick.charge == 0.0)
            throw Error(path + " line " + std::to_string(line) + ": a kick of zero charge");
        kicks.push_back(kick);
    }
    if (kicks.empty())
        throw Error(path + ": no kicks");
    return kicks;
}

std::vector<KickResult> read_shifts(const Grid& grid, const std::vector<Kick>& kicks)
{
    if (grid.intercept.size() != kicks.size() + 1)
        throw Error("the grid has " + std::to_string(grid.intercept.size()) + " windows for " +
                    std::to_string(kicks.size()) + " kicks");
    std::vector<KickResult> results;
    for (size_t k = 0; k < kicks.size(); ++k) {
        double phase = wrap((kicks[k].time - grid.intercept[k]) / grid.period);
        results.push_back({phase, kicks[k].charge, grid.intercept[k + 1] - grid.intercept[k]});
    }
    return results;
}

std::vector<IsfPoint> pair_kicks(const std::vector<KickResult>& results)
{
    if (results.size() < 2 || results.size() % 2 != 0)
        throw Error(std::to_string(results.size()) + " kicks: they must come in +q, -q pairs");
    std::vector<IsfPoint> points;
    for (size_t k = 0; k < results.size(); k += 2) {
        const KickResult& plus = results[k];
        const KickResult& minus = results[k + 1];
        if (!(plus.charge > 0.0) || std::fabs(plus.charge + minus.charge) > 1e-6 * plus.charge)
            throw Error("kicks " + std::to_string(k) + " and " + std::to_string(k + 1) +
                        " are not a +q, -q pair (charges " + number_text(plus.charge) + ", " +
                        number_text(minus.charge) + " C)");
        double apart = phase_distance(minus.phase, plus.phase);
        if (std::fabs(apart) > 0.05)
            throw Error("kicks " + std::to_string(k) + " and " + std::to_string(k + 1) + " lie " +
                        number_text(apart) + " cycles apart in phase, not at one phase");
        double q = plus.charge;
        points.push_back({wrap(plus.phase + 0.5 * apart), (plus.shift - minus.shift) / (2.0 * q),
                          (plus.shift + minus.shift) / (2.0 * q)});
    }
    return points;
}

// ISF

double Isf::at(double phase) const
{
    double value = a.front();
    for (size_t n = 1; n < a.size(); ++n)
        value += a[n] * std::cos(2.0 * pi * n * phase) + b[n] * std::sin(2.0 * pi * n * phase);
    return value;
}

double Isf::rms() const
{
    double square = a.front() * a.front();
    for (size_t n = 1; n < a.size(); ++n)
        square += 0.5 * (a[n] * a[n] + b[n] * b[n]);
    return std::sqrt(square);
}

Isf fit_isf(const std::vector<IsfPoint>& points, int order)
{
    if (order < 1)
        throw Error("ISF fit: the order must be at least 1");
    if (points.size() < static_cast<size_t>(2 * order + 2))
        throw Error("ISF fit: " + std::to_string(points.size()) + " points for order " + std::to_string(order) +
                    ", need at least " + std::to_string(2 * order + 2));
    std::vector<std::vector<double>> rows;
    std::vector<double> target;
    for (const IsfPoint& point : points) {
        std::vector<double> row{1.0};
        for (int n = 1; n <= order; ++n) {
            row.push_back(std::cos(2.0 * pi * n * point.phase));
            row.push_back(std::sin(2.0 * pi * n * point.phase));
        }
        rows.push_back(row);
        target.push_back(point.h);
    }
    std::vector<double> solution = least_squares(rows, target);
    Isf isf;
    isf.a.push_back(solution[0]);
    isf.b.push_back(0.0);
    for (int n = 1; n <= order; ++n) {
        isf.a.push_back(solution[2 * n - 1]);
        isf.b.push_back(solution[2 * n]);
    }
    double square = 0.0;
    for (const IsfPoint& point : points) {
        double residual = point.h - isf.at(point.phase);
        square += residual * residual;
    }
    isf.fit_rms = std::sqrt(square / static_cast<double>(points.size()));
    return isf;
}

void write_isf(std::ostream& out, const std::vector<IsfPoint>& points)
{
    out << "# phase h_s_per_c even_s_per_c\n";
    for (const IsfPoint& point : points)
        out << number_text(point.phase) << " " << number_text(point.h) << " " << number_text(point.even) << "\n";
}

std::vector<IsfPoint> read_isf(const std::string& path)
{
    std::vector<IsfPoint> points;
    for (const auto& [line, fields] : data_lines(path)) {
        if (fields.size() != 3)
            throw Error(path + " line " + std::to_string(line) + ": expected 'phase h even'");
        IsfPoint point{field_number(path, line, fields[0]), field_number(path, line, fields[1]),
                       field_number(path, line, fields[2])};
        if (point.phase < 0.0 || point.phase >= 1.0)
            throw Error(path + " line " + std::to_string(line) + ": phase " + fields[0] + " is not in [0, 1)");
        points.push_back(point);
    }
    if (points.empty())
        throw Error(path + ": no ISF points");
    return points;
}

// Bias points

BiasCycle bias_cycle(const std::vector<double>& time, const std::vector<std::vector<double>>& nodes,
                     const std::vector<double>& bias, double from, int points)
{
    if (points < 1)
        throw Error("bias cycle: at least one point");
    std::vector<Crossing> crossings = ring_crossings(time, nodes);
    std::vector<double> zero_kind;
    for (const Crossing& crossing : crossings)
        if (crossing.kind == 0 && crossing.time >= from)
            zero_kind.push_back(crossing.time);
    if (zero_kind.size() < 3)
        throw Error(std::to_string(zero_kind.size()) + " rising crossings of a0p - a0n after " + number_text(from) +
                    " s, need at least 3 for a settled cycle");

    // Fit the period over the settled crossings; take the last cycle that the record holds whole
    double count = static_cast<double>(zero_kind.size());
    double mean_index = 0.5 * (count - 1.0), mean_time = 0.0;
    for (double crossing : zero_kind)
        mean_time += crossing / count;
    double covariance = 0.0, variance = 0.0;
    for (size_t k = 0; k < zero_kind.size(); ++k) {
        covariance += (k - mean_index) * (zero_kind[k] - mean_time);
        variance += (k - mean_index) * (k - mean_index);
    }
    BiasCycle cycle;
    cycle.period = covariance / variance;
    cycle.origin = zero_kind.back();
    if (cycle.origin + cycle.period > time.back())
        cycle.origin = zero_kind[zero_kind.size() - 2];

    std::vector<const std::vector<double>*> held;
    for (const auto& node : nodes)
        held.push_back(&node);
    held.push_back(&bias);
    for (int point = 0; point < points; ++point) {
        double phase = static_cast<double>(point) / points;
        std::vector<double> volts;
        for (const auto* node : held)
            volts.push_back(measure::value_at(time, *node, cycle.origin + phase * cycle.period));
        cycle.phase.push_back(phase);
        cycle.volts.push_back(volts);
    }
    return cycle;
}

void write_bias(std::ostream& out, const BiasCycle& cycle)
{
    out << "# bias points of one unkicked cycle: point phase";
    for (const std::string& node : ring_nodes)
        out << " v(" << node << ")";
    out << " v(" << bias_node << ")\n";
    out << "period " << time_text(cycle.period) << "\n";
    out << "origin " << time_text(cycle.origin) << "\n";
    for (size_t point = 0; point < cycle.phase.size(); ++point) {
        out << "point " << point << " " << number_text(cycle.phase[point]);
        for (double volts : cycle.volts[point])
            out << " " << number_text(volts);
        out << "\n";
    }
}

BiasCycle read_bias(const std::string& path)
{
    BiasCycle cycle;
    cycle.period = not_a_number;
    cycle.origin = not_a_number;
    for (const auto& [line, fields] : data_lines(path)) {
        std::string where = path + " line " + std::to_string(line);
        if (fields[0] == "period" && fields.size() == 2) {
            cycle.period = field_number(path, line, fields[1]);
        } else if (fields[0] == "origin" && fields.size() == 2) {
            cycle.origin = field_number(path, line, fields[1]);
        } else if (fields[0] == "point" && fields.size() == static_cast<size_t>(3 + node_count + 1)) {
            if (field_number(path, line, fields[1]) != static_cast<double>(cycle.phase.size()))
                throw Error(where + ": points out of order");
            cycle.phase.push_back(field_number(path, line, fields[2]));
            std::vector<double> volts;
            for (size_t k = 3; k < fields.size(); ++k)
                volts.push_back(field_number(path, line, fields[k]));
            cycle.volts.push_back(volts);
        } else {
            throw Error(where + ": expected 'period T', 'origin T' or 'point N phase' and seven voltages");
        }
    }
    if (!(cycle.period > 0.0) || std::isnan(cycle.origin))
        throw Error(path + ": no period or origin");
    if (cycle.phase.empty())
        throw Error(path + ": no bias points");
    return cycle;
}

void write_holds(std::ostream& out, const BiasCycle& cycle, const std::vector<std::string>& sensed,
                 const NoiseSweep& sweep, const std::string& folder)
{
    if (sensed.empty())
        throw Error("holds: no node to sense");
    std::vector<std::string> held = ring_nodes;
    held.push_back(bias_node);
    for (const std::string& node : sensed)
        if (std::find(ring_nodes.begin(), ring_nodes.end(), node) == ring_nodes.end())
            throw Error("holds: '" + node + "' is not a ring node");

    out << "* ring nodes and the loads' bias held at one point of the cycle\n";
    for (size_t k = 0; k < held.size(); ++k)
        out << "Vhold_" << short_name(held[k]) << " " << held[k] << " 0 dc " << number_text(cycle.volts[0][k])
            << "\n";
    out << "* 1 ohm senses of the holding sources' current\n";
    for (const std::string& node : sensed)
        out << "Hsense_" << short_name(node) << " sense_" << short_name(node) << " 0 Vhold_" << short_name(node)
            << " 1\n";
    out << "* calibration: 1 kOhm into a held node\n";
    out << "Vcal cal 0 dc 0\nRcal cal 0 1k\nHsense_cal sense_cal 0 Vcal 1\n";
    out << "* input of the noise runs, which read the output only\n";
    out << "Vnoise_in noise_in 0 dc 0 ac 1\n";

    int plot = 1;
    out << ".control\nset wr_singlescale\nset wr_vecnames\n";
    out << "noise v(sense_cal) vnoise_in dec 1 1e6 1e7\n";
    out << "wrdata " << folder << "/calibration.txt noise" << plot << ".onoise_spectrum\n";
    plot += 2;
    char range[128];
    std::snprintf(range, sizeof range, "dec %d %.6g %.6g", sweep.per_decade, sweep.fstart, sweep.fstop);
    for (size_t point = 0; point < cycle.phase.size(); ++point) {
        for (size_t k = 0; k < held.size(); ++k)
            out << "alter vhold_" << short_name(held[k]) << " dc = " << number_text(cycle.volts[point][k]) << "\n";
        for (const std::string& node : sensed) {
            out << "noise v(sense_" << short_name(node) << ") vnoise_in " << range << "\n";
            char name[64];
            std::snprintf(name, sizeof name, "noise_%02zu_%s.txt", point, short_name(node).c_str());
            out << "wrdata " << folder << "/" << name << " noise" << plot << ".onoise_spectrum\n";
            plot += 2;
        }
    }
    out << "echo noise_done\nquit\n.endc\n";
    if (!out)
        throw Error("cannot write the holding sources");
}

// Spectra

Spectrum read_spectrum(const std::string& path)
{
    auto lines = data_lines(path);
    if (lines.empty())
        throw Error(path + ": empty file");
    const auto& header = lines.front().second;
    if (header.size() != 2 || header[0] != "frequency")
        throw Error(path + ": first line is not 'frequency' and one noise vector (write it with wr_vecnames set)");
    Spectrum spectrum;
    for (size_t k = 1; k < lines.size(); ++k) {
        const auto& [line, fields] = lines[k];
        if (fields.size() != 2)
            throw Error(path + " line " + std::to_string(line) + ": expected 'frequency density'");
        double freq = field_number(path, line, fields[0]);
        double root = field_number(path, line, fields[1]);
        if (!(freq > 0.0) || (!spectrum.freq.empty() && !(freq > spectrum.freq.back())))
            throw Error(path + " line " + std::to_string(line) + ": frequencies must be positive and increase");
        if (root < 0.0)
            throw Error(path + " line " + std::to_string(line) + ": negative noise density");
        spectrum.freq.push_back(freq);
        spectrum.density.push_back(root * root);
    }
    if (spectrum.freq.empty())
        throw Error(path + ": no rows");
    return spectrum;
}

WhiteFlicker fit_white_flicker(const Spectrum& spectrum, double fmin, double fmax)
{
    std::vector<std::vector<double>> rows;
    std::vector<double> target;
    std::vector<size_t> chosen;
    for (size_t k = 0; k < spectrum.freq.size(); ++k) {
        double freq = spectrum.freq[k];
        if (freq < fmin * (1 - 1e-9) || freq > fmax * (1 + 1e-9))
            continue;
        double density = spectrum.density[k];
        if (!(density > 0.0))
            throw Error("a zero noise density at " + number_text(freq) + " Hz");
        rows.push_back({1.0 / density, 1.0 / (freq * density)});
        target.push_back(1.0);
        chosen.push_back(k);
    }
    if (rows.size() < 4)
        throw Error(std::to_string(rows.size()) + " frequencies between " + number_text(fmin) + " and " +
                    number_text(fmax) + " Hz, need at least 4 for W + K / f");
    std::vector<double> solution = least_squares(rows, target);
    WhiteFlicker fit{solution[0], solution[1], 0.0};
    if (!(fit.white > 0.0))
        throw Error("the white part of the fit is not positive (" + number_text(fit.white) + " A^2/Hz)");
    if (fit.flicker < 0.0)
        throw Error("the flicker part of the fit is negative (" + number_text(fit.flicker) + " A^2)");
    for (size_t k : chosen) {
        double model = fit.white + fit.flicker / spectrum.freq[k];
        fit.worst_misfit = std::max(fit.worst_misfit, std::fabs(model / spectrum.density[k] - 1.0));
    }
    if (fit.worst_misfit > 0.25)
        throw Error("W + K / f misses the spectrum by " + number_text(100 * fit.worst_misfit) + " %");
    return fit;
}

double calibration_error(const Spectrum& spectrum, double ohms, double celsius)
{
    double expected = 4.0 * boltzmann * (celsius + 273.15) / ohms;
    double worst = 0.0;
    for (double density : spectrum.density) {
        double error = density / expected - 1.0;
        if (std::fabs(error) > std::fabs(worst))
            worst = error;
    }
    return worst;
}

void write_sources(std::ostream& out, const std::vector<Source>& sources)
{
    out << "# point phase node white_a2hz flicker_a2 misfit\n";
    for (const Source& source : sources)
        out << source.point << " " << number_text(source.phase) << " " << source.node << " "
            << number_text(source.fit.white) << " " << number_text(source.fit.flicker) << " "
            << number_text(source.fit.worst_misfit) << "\n";
}

std::vector<Source> read_sources(const std::string& path)
{
    std::vector<Source> sources;
    for (const auto& [line, fields] : data_lines(path)) {
        if (fields.size() != 6)
            throw Error(path + " line " + std::to_string(line) + ": expected 'point phase node white flicker misfit'");
        Source source;
        double point = field_number(path, line, fields[0]);
        if (point < 0 || point != std::floor(point))
            throw Error(path + " line " + std::to_string(line) + ": point '" + fields[0] + "' is not a whole number");
        source.point = static_cast<int>(point);
        source.phase = field_number(path, line, fields[1]);
        source.node = fields[2];
        source.fit = {field_number(path, line, fields[3]), field_number(path, line, fields[4]),
                      field_number(path, line, fields[5])};
        if (!(source.fit.white > 0.0) || source.fit.flicker < 0.0)
            throw Error(path + " line " + std::to_string(line) + ": W must be positive and K not negative");
        sources.push_back(source);
    }
    if (sources.empty())
        throw Error(path + ": no sources");
    return sources;
}

// Combination

RingNoise ring_noise(const Isf& isf, const std::vector<Source>& sources, double f0)
{
    if (!(f0 > 0.0))
        throw Error("the ring's frequency must be positive");

    // Gather each node's points in order; every node needs the same points at equal spacing
    std::map<std::string, std::vector<const Source*>> by_node;
    for (const Source& source : sources)
        by_node[short_name(source.node)].push_back(&source);
    std::string kicked = short_name(ring_nodes.front());
    if (!by_node.count(kicked))
        throw Error("no sources of the kicked node " + ring_nodes.front());
    size_t points = by_node[kicked].size();
    for (auto& [node, list] : by_node) {
        node_offset(node);  // throws for a node outside the ring
        std::sort(list.begin(), list.end(), [](const Source* a, const Source* b) { return a->point < b->point; });
        if (list.size() != points)
            throw Error("node " + node + " has " + std::to_string(list.size()) + " bias points, the kicked node " +
                        std::to_string(points));
        for (size_t k = 0; k < points; ++k) {
            if (list[k]->point != static_cast<int>(k))
                throw Error("node " + node + ": bias point " + std::to_string(k) + " is missing or repeated");
            if (std::fabs(phase_distance(list[k]->phase, static_cast<double>(k) / points)) > 1e-6)
                throw Error("node " + node + ": bias point " + std::to_string(k) + " is not at phase " +
                            number_text(static_cast<double>(k) / points));
        }
    }

    // Sum over the kicked node's cycle, six nodes alike
    RingNoise ring{};
    const auto& own = by_node[kicked];
    double square_mean = 0.0, root_mean = 0.0;
    ring.white_min = ring.flicker_min = std::numeric_limits<double>::infinity();
    ring.white_max = ring.flicker_max = 0.0;
    for (size_t k = 0; k < points; ++k) {
        double h = isf.at(own[k]->phase);
        square_mean += h * h * own[k]->fit.white / points;
        root_mean += h * std::sqrt(own[k]->fit.flicker) / points;
        ring.white_min = std::min(ring.white_min, own[k]->fit.white);
        ring.white_max = std::max(ring.white_max, own[k]->fit.white);
        ring.flicker_min = std::min(ring.flicker_min, own[k]->fit.flicker);
        ring.flicker_max = std::max(ring.flicker_max, own[k]->fit.flicker);
    }
    ring.white = node_count * f0 * f0 * square_mean;
    ring.flicker = node_count * f0 * f0 * root_mean * root_mean;
    ring.h_rms = isf.rms();
    ring.h_mean = isf.mean();

    // Another sensed node: its h is the kicked node's shifted by its place in the ring, and its W should be too
    ring.loaded_ratio = not_a_number;
    ring.symmetry_rms = not_a_number;
    for (const auto& [node, list] : by_node) {
        if (node == kicked)
            continue;
        double shift = node_offset(node) * points;
        long steps = std::lround(shift);
        if (std::fabs(shift - steps) > 1e-9)
            throw Error("node " + node + " lies " + number_text(node_offset(node)) +
                        " cycles after a0p, not on a bias point: use a multiple of 6 points");
        double other = 0.0, mismatch = 0.0;
        for (size_t k = 0; k < points; ++k) {
            double h = isf.at(wrap(list[k]->phase - node_offset(node)));
            other += h * h * list[k]->fit.white / points;
            const Source* same = own[(k + points - static_cast<size_t>(steps) % points) % points];
            double relative = list[k]->fit.white / same->fit.white - 1.0;
            mismatch += relative * relative / points;
        }
        ring.loaded_ratio = other / square_mean;
        ring.symmetry_rms = std::sqrt(mismatch);
    }
    return ring;
}

double phase_noise_dbc(double white, double flicker, double offset_hz)
{
    double s_phi = white / (offset_hz * offset_hz) + flicker / (offset_hz * offset_hz * offset_hz);
    return 10.0 * std::log10(0.5 * s_phi);
}

// Diffusion check

std::vector<double> injection_samples(const Injection& injection)
{
    if (!(injection.density > 0.0) || !(injection.step > 0.0) || !(injection.stop > injection.from))
        throw Error("injection: density and step must be positive and the stop after the start");
    size_t count = static_cast<size_t>(std::floor((injection.stop - injection.from) / injection.step)) + 1;
    std::vector<double> samples(count, 0.0);
    if (injection.zero)
        return samples;
    // Box-Muller on the 64-bit Mersenne twister, whose sequence the standard fixes for a seed
    std::mt19937_64 generator(injection.seed);
    auto uniform = [&generator]() { return (static_cast<double>(generator() >> 11) + 0.5) * 0x1.0p-53; };
    double sigma = std::sqrt(injection.density / (2.0 * injection.step));
    for (size_t k = 1; k < count; k += 2) {
        double radius = std::sqrt(-2.0 * std::log(uniform()));
        double angle = 2.0 * pi * uniform();
        samples[k] = sigma * radius * std::cos(angle);
        if (k + 1 < count)
            samples[k + 1] = sigma * radius * std::sin(angle);
    }
    // start from zero current
    samples[0] = 0.0;
    return samples;
}

void write_injection(std::ostream& out, const Injection& injection, const std::vector<double>& samples)
{
    out << "* seeded white current into the ring, seed " << injection.seed << ", "
        << number_text(injection.density) << " A^2/Hz one-sided, a sample every " << number_text(injection.step)
        << " s" << (injection.zero ? ", all zero" : "") << "\n";
    out << "Inoise 0 xvco.a0p pwl(0 0\n";
    for (size_t k = 0; k < samples.size(); ++k)
        out << "+ " << time_text(injection.from + k * injection.step) << " " << number_text(samples[k]) << "\n";
    out << "+ " << time_text(injection.from + samples.size() * injection.step) << " 0)\n";
    if (!out)
        throw Error("cannot write the injected source");
}

Diffusion timing_diffusion(const std::vector<double>& excess, double period, int max_lag)
{
    if (max_lag < 2)
        throw Error("diffusion: at least two lags");
    if (excess.size() < static_cast<size_t>(8 * max_lag))
        throw Error("diffusion: " + std::to_string(excess.size()) + " cycles for lags up to " +
                    std::to_string(max_lag) + ", need at least " + std::to_string(8 * max_lag));

    // Variance of the lag-m increments, less their mean (the numerical frequency offset), fitted against m T
    auto rate_of = [&](size_t begin, size_t end, double& intercept) {
        std::vector<std::vector<double>> rows;
        std::vector<double> target;
        for (int lag = 1; lag <= max_lag; ++lag) {
            double sum = 0.0, square = 0.0;
            size_t count = 0;
            for (size_t n = begin; n + lag < end; ++n) {
                double increment = excess[n + lag] - excess[n];
                sum += increment;
                square += increment * increment;
                ++count;
            }
            double mean = sum / count;
            rows.push_back({lag * period, 1.0});
            target.push_back(square / count - mean * mean);
        }
        std::vector<double> solution = least_squares(rows, target);
        intercept = solution[1];
        return solution[0];
    };
    Diffusion diffusion;
    diffusion.cycles = static_cast<int>(excess.size());
    diffusion.rate = rate_of(0, excess.size(), diffusion.intercept);
    double quarters[4], mean = 0.0, ignored;
    for (int q = 0; q < 4; ++q) {
        quarters[q] = rate_of(q * excess.size() / 4, (q + 1) * excess.size() / 4, ignored);
        mean += quarters[q] / 4;
    }
    double square = 0.0;
    for (double rate : quarters)
        square += (rate - mean) * (rate - mean) / 3.0;
    diffusion.spread = std::sqrt(square) / 2.0;
    return diffusion;
}

double predicted_diffusion(const Isf& isf, double density, double step, double f0)
{
    // two-sided density of the linearly interpolated samples: (D / 2) sinc^4(f step)
    auto two_sided = [&](double freq) { return 0.5 * density * std::pow(sinc(freq * step), 4); };
    double rate = isf.a.front() * isf.a.front() * two_sided(0.0);
    for (size_t n = 1; n < isf.a.size(); ++n)
        rate += 0.5 * (isf.a[n] * isf.a[n] + isf.b[n] * isf.b[n]) * two_sided(n * f0);
    return rate;
}

std::vector<double> isf_excess(const Isf& isf, const std::vector<double>& crossings, double from, double step,
                               const std::vector<double>& samples)
{
    if (crossings.size() < 2)
        throw Error("ISF excess: fewer than 2 crossings");
    auto current = [&](double time) {
        double position = (time - from) / step;
        if (position <= 0.0 || position >= static_cast<double>(samples.size() - 1))
            return 0.0;
        size_t k = static_cast<size_t>(position);
        double fraction = position - k;
        return samples[k] + fraction * (samples[k + 1] - samples[k]);
    };
    // midpoint rule at an eighth of the sample step, phase linear between the ring's own crossings
    std::vector<double> excess{0.0};
    double delta = step / 8.0;
    for (size_t n = 0; n + 1 < crossings.size(); ++n) {
        double start = crossings[n], end = crossings[n + 1];
        int pieces = std::max(1, static_cast<int>(std::ceil((end - start) / delta)));
        double width = (end - start) / pieces, sum = 0.0;
        for (int piece = 0; piece < pieces; ++piece) {
            double time = start + (piece + 0.5) * width;
            sum += isf.at((time - start) / (end - start)) * current(time) * width;
        }
        excess.push_back(excess.back() + sum);
    }
    return excess;
}

}  // namespace noise

// Commands

namespace noise {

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
        if (!measure::parse_double(text(name), value))
            throw Error(command + ": --" + name + " '" + text(name) + "' is not a number");
        return value;
    }

    int whole(const std::string& name) const
    {
        double value = number(name);
        if (value != std::floor(value) || value < 0 || value > 1e9)
            throw Error(command + ": --" + name + " '" + text(name) + "' is not a whole number");
        return static_cast<int>(value);
    }
};

Arguments parse_arguments(const std::vector<std::string>& args, const std::set<std::string>& valued,
                          size_t files, const std::set<std::string>& flags = {})
{
    Arguments arguments;
    arguments.command = args.front();
    for (size_t index = 1; index < args.size(); ++index) {
        const std::string& word = args[index];
        if (word.size() > 2 && word.compare(0, 2, "--") == 0) {
            std::string name = word.substr(2);
            if (flags.count(name)) {
                arguments.flags.insert(name);
                continue;
            }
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
    out << name << " = " << number_text(value) << "\n";
}

template <typename Writer>
void write_file(const std::string& path, Writer writer)
{
    std::ofstream file(path);
    if (!file)
        throw Error("cannot write " + path);
    writer(file);
    file.close();
    if (!file)
        throw Error("cannot write " + path);
}

std::vector<std::string> node_list(const std::string& text)
{
    std::vector<std::string> nodes;
    std::stringstream stream(text);
    std::string name;
    while (std::getline(stream, name, ',')) {
        std::string full;
        for (const std::string& node : ring_nodes)
            if (short_name(node) == name || node == name)
                full = node;
        if (full.empty())
            throw Error("'" + name + "' is not a ring node (a0p a0n a1p a1n ckp ckn)");
        nodes.push_back(full);
    }
    if (nodes.empty())
        throw Error("no ring node given");
    return nodes;
}

// Ring nodes of a run's waveform file, with the loads' bias when asked
struct RingRecord {
    measure::Waveform waveform;
    std::vector<std::vector<double>> nodes;
};

RingRecord read_ring(const std::string& path)
{
    RingRecord record;
    try {
        record.waveform = measure::read_wrdata(path);
        for (const std::string& node : ring_nodes)
            record.nodes.push_back(record.waveform.signal("v(" + node + ")"));
    } catch (const measure::Error& error) {
        throw Error(error.what());
    }
    return record;
}

std::vector<double> kind_times(const std::vector<Crossing>& crossings, int kind, double from)
{
    std::vector<double> times;
    for (const Crossing& crossing : crossings)
        if (crossing.kind == kind && crossing.time >= from)
            times.push_back(crossing.time);
    return times;
}

// cycle WAVE --from T --points P --bias FILE
void command_cycle(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"from", "points", "bias"}, 1);
    RingRecord record = read_ring(arguments.positional[0]);
    const std::vector<double>* bias;
    try {
        bias = &record.waveform.signal(std::string("v(") + bias_node + ")");
    } catch (const measure::Error& error) {
        throw Error(error.what());
    }
    BiasCycle cycle = bias_cycle(record.waveform.time(), record.nodes, *bias, arguments.number("from"),
                                 arguments.whole("points"));
    write_file(arguments.text("bias"), [&](std::ostream& file) { write_bias(file, cycle); });
    err << "noise: unkicked cycle of " << number_text(cycle.period * 1e12) << " ps from "
        << number_text(cycle.origin * 1e9) << " ns, " << cycle.phase.size() << " bias points\n";
    print_figure(out, "free_f0_hz", 1.0 / cycle.period);
    print_figure(out, "free_origin_s", cycle.origin);
}

// kicks --bias FILE --start T --pairs N --cycles M --charge Q --list FILE --source FILE
void command_kicks(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments =
        parse_arguments(args, {"bias", "start", "pairs", "cycles", "charge", "list", "source"}, 0);
    BiasCycle cycle = read_bias(arguments.text("bias"));
    KickPlan plan{cycle.period, cycle.origin, arguments.number("start"), arguments.whole("pairs"),
                  arguments.whole("cycles"), arguments.number("charge")};
    std::vector<Kick> kicks = plan_kicks(plan);
    // 1 ps points from 5 ps ahead of a kick to a stage delay past it; the run stops a whole spacing after the last
    double stop = kicks.back().time + plan.cycles * plan.period;
    write_file(arguments.text("source"),
               [&](std::ostream& file) { write_kick_source(file, kicks, 5e-12, 35e-12, stop); });
    write_file(arguments.text("list"), [&](std::ostream& file) { write_kicks(file, kicks); });
    err << "noise: " << kicks.size() << " kicks of +-" << number_text(plan.charge * 1e15) << " fC from "
        << number_text(kicks.front().time * 1e9) << " ns, " << plan.cycles << " cycles apart\n";
    print_figure(out, "kicks", static_cast<double>(kicks.size()));
    out << "stop_s = " << time_text(stop) << "\n";
}

// isf WAVE --kicks FILE --from T --settle CYCLES --isf FILE [--order N]
void command_isf(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"kicks", "from", "settle", "isf", "order"}, 1);
    RingRecord record = read_ring(arguments.positional[0]);
    std::vector<Kick> kicks = read_kicks(arguments.text("kicks"));
    if (kicks.back().time > record.waveform.time().back())
        throw Error(arguments.positional[0] + ": the run stopped at " + number_text(record.waveform.time().back()) +
                    " s, before the last kick");
    std::vector<double> kick_times;
    for (const Kick& kick : kicks)
        kick_times.push_back(kick.time);
    std::vector<Crossing> crossings = ring_crossings(record.waveform.time(), record.nodes);
    Grid grid = fit_grid(crossings, kick_times, arguments.number("from"), arguments.number("settle"));
    std::vector<KickResult> results = read_shifts(grid, kicks);
    std::vector<IsfPoint> points = pair_kicks(results);
    int order = arguments.has("order") ? arguments.whole("order") : 6;
    Isf isf = fit_isf(points, order);
    write_file(arguments.text("isf"), [&](std::ostream& file) { write_isf(file, points); });

    // Linearity: the part of the shifts even in q. Each window of 1 ps steps delays the ring by up to some 25 fs,
    // alike for +q and -q (read with empty kicks at ff, -40 C), so the even part's mean is that step effect and
    // its spread over the cycle is what a kick too large would add.
    double charge = std::fabs(results.front().charge);
    double even_mean = 0.0, even_square = 0.0, worst_drift = 0.0, shift_square = 0.0;
    for (const IsfPoint& point : points)
        even_mean += point.even * charge / points.size();
    for (const IsfPoint& point : points)
        even_square += std::pow(point.even * charge - even_mean, 2) / points.size();
    for (const KickResult& result : results)
        shift_square += result.shift * result.shift / results.size();
    for (size_t window = 1; window < grid.drift.size(); ++window)
        worst_drift = std::max(worst_drift, std::fabs(grid.drift[window]));
    double stage_error = 0.0;
    for (int kind = 1; kind < node_count; ++kind)
        stage_error = std::max(stage_error, std::fabs(grid.offset[kind] / grid.period - nominal_offset(kind)));
    double even_ratio = std::sqrt(even_square / shift_square);
    err << "noise: " << results.size() << " kicks read on " << grid.crossings << " crossings, residual "
        << number_text(grid.residual_rms * 1e15) << " fs rms, shifts " << number_text(std::sqrt(shift_square) * 1e15)
        << " fs rms\n";
    for (const IsfPoint& point : points)
        err << "noise: phase " << number_text(point.phase) << ": h " << number_text(point.h) << " s/C, even "
            << number_text(point.even) << " s/C\n";
    print_figure(out, "ring_f0_hz", 1.0 / grid.period);
    print_figure(out, "ring_kicks", static_cast<double>(results.size()));
    print_figure(out, "isf_h_rms_s_per_c", isf.rms());
    print_figure(out, "isf_h_mean_s_per_c", isf.mean());
    print_figure(out, "isf_fit_rms_s_per_c", isf.fit_rms);
    print_figure(out, "isf_even_mean_s", even_mean);
    print_figure(out, "isf_even_ratio", even_ratio);
    print_figure(out, "isf_shift_rms_s", std::sqrt(shift_square));
    print_figure(out, "isf_drift_max_s", worst_drift);
    print_figure(out, "isf_residual_rms_s", grid.residual_rms);
    print_figure(out, "ring_stage_error_cycles", stage_error);
    // Kicks this small and this well settled are the ISF's conditions; the limits are a tenth of the shifts
    if (even_ratio > 0.1)
        throw Error("the part of the shifts even in q spreads by " + number_text(100 * even_ratio) +
                    " % of the shifts over the cycle: the kicks are not small enough to be linear");
    if (worst_drift > 0.1 * std::sqrt(shift_square))
        throw Error("a window's phase still moves by " + number_text(worst_drift * 1e15) +
                    " fs after its kick: the kicks have not settled");
}

// holds BIAS --sense a0p,ckp --folder DIR --out FILE [--fstart F --fstop F --per-decade N]
void command_holds(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments =
        parse_arguments(args, {"sense", "folder", "out", "fstart", "fstop", "per-decade"}, 1);
    BiasCycle cycle = read_bias(arguments.positional[0]);
    NoiseSweep sweep{arguments.has("fstart") ? arguments.number("fstart") : 1e3,
                     arguments.has("fstop") ? arguments.number("fstop") : 1e9,
                     arguments.has("per-decade") ? arguments.whole("per-decade") : 3};
    std::vector<std::string> sensed = node_list(arguments.text("sense"));
    write_file(arguments.text("out"), [&](std::ostream& file) {
        write_holds(file, cycle, sensed, sweep, arguments.text("folder"));
    });
    err << "noise: " << cycle.phase.size() << " bias points, " << sensed.size() << " sensed node(s)\n";
    print_figure(out, "bias_points", static_cast<double>(cycle.phase.size()));
}

// sources DIR --bias FILE --sense a0p,ckp --temp C --out FILE [--fmin F --fmax F]
void command_sources(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"bias", "sense", "temp", "out", "fmin", "fmax"}, 1);
    const std::string& folder = arguments.positional[0];
    BiasCycle cycle = read_bias(arguments.text("bias"));
    std::vector<std::string> sensed = node_list(arguments.text("sense"));
    double fmin = arguments.has("fmin") ? arguments.number("fmin") : 1e3;
    double fmax = arguments.has("fmax") ? arguments.number("fmax") : 1e9;

    // Check the sense chain on the resistor first: units and the one-sided convention
    double error = calibration_error(read_spectrum(folder + "/calibration.txt"), 1e3, arguments.number("temp"));
    print_figure(out, "noise_calibration_error", error);
    if (std::fabs(error) > 0.01)
        throw Error("the 1 kOhm calibration reads " + number_text(100 * error) +
                    " % from 4 k T / R: the sense chain or its units are wrong");

    std::vector<Source> sources;
    for (size_t point = 0; point < cycle.phase.size(); ++point)
        for (const std::string& node : sensed) {
            char name[64];
            std::snprintf(name, sizeof name, "/noise_%02zu_%s.txt", point, short_name(node).c_str());
            Spectrum spectrum = read_spectrum(folder + name);
            WhiteFlicker fit;
            try {
                fit = fit_white_flicker(spectrum, fmin, fmax);
            } catch (const Error& failure) {
                throw Error(folder + name + ": " + failure.what());
            }
            sources.push_back({static_cast<int>(point), cycle.phase[point], short_name(node), fit});
            err << "noise: point " << point << " " << short_name(node) << ": W " << number_text(fit.white)
                << " A^2/Hz, K " << number_text(fit.flicker) << " A^2, misfit " << number_text(100 * fit.worst_misfit)
                << " %\n";
        }
    write_file(arguments.text("out"), [&](std::ostream& file) { write_sources(file, sources); });
    double worst = 0.0;
    for (const Source& source : sources)
        worst = std::max(worst, source.fit.worst_misfit);
    print_figure(out, "noise_fit_misfit", worst);
}

// ring --isf FILE --sources FILE --f0 F --band B --vctrl V --kicks N --rec FILE
void command_ring(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"isf", "sources", "f0", "band", "vctrl", "kicks", "rec", "order"}, 0);
    int order = arguments.has("order") ? arguments.whole("order") : 6;
    Isf isf = fit_isf(read_isf(arguments.text("isf")), order);
    std::vector<Source> sources = read_sources(arguments.text("sources"));
    double f0 = arguments.number("f0");
    RingNoise ring = ring_noise(isf, sources, f0);
    int points = 0;
    for (const Source& source : sources)
        if (source.node == short_name(ring_nodes.front()))
            ++points;
    double at_1mhz = phase_noise_dbc(ring.white, ring.flicker, 1e6);

    write_file(arguments.text("rec"), [&](std::ostream& file) {
        file << "# ring devices by ISF, schematic; estimate with the BSIM-CMG default noise parameters\n";
        file << "ring_band " << arguments.whole("band") << "\n";
        file << "ring_vctrl_v " << number_text(arguments.number("vctrl")) << "\n";
        file << "ring_f0_hz " << number_text(f0) << "\n";
        file << "ring_white_rad2hz " << number_text(ring.white) << "\n";
        file << "ring_flicker_rad2hz2 " << number_text(ring.flicker) << "\n";
        file << "ring_kicks " << arguments.whole("kicks") << "\n";
        file << "ring_bias_points " << points << "\n";
    });
    err << "noise: ring at " << number_text(f0 * 1e-9) << " GHz: L(1 MHz) " << number_text(at_1mhz)
        << " dBc/Hz free-running (ISF and .noise estimate, schematic)\n";
    print_figure(out, "ring_white_rad2hz", ring.white);
    print_figure(out, "ring_flicker_rad2hz2", ring.flicker);
    print_figure(out, "ring_flicker_corner_hz", ring.flicker / ring.white);
    print_figure(out, "ring_pn_1mhz_dbc_hz", at_1mhz);
    print_figure(out, "ring_h_rms_s_per_c", ring.h_rms);
    print_figure(out, "ring_h_mean_s_per_c", ring.h_mean);
    print_figure(out, "ring_w_min_a2hz", ring.white_min);
    print_figure(out, "ring_w_max_a2hz", ring.white_max);
    print_figure(out, "ring_k_min_a2", ring.flicker_min);
    print_figure(out, "ring_k_max_a2", ring.flicker_max);
    if (!std::isnan(ring.loaded_ratio)) {
        print_figure(out, "ring_loaded_node_ratio", ring.loaded_ratio);
        print_figure(out, "ring_w_symmetry_rms", ring.symmetry_rms);
    }
}

// inject --seed S --density D --step T --from T --stop T --out FILE [--zero]
void command_inject(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"seed", "density", "step", "from", "stop", "out"}, 0, {"zero"});
    Injection injection{static_cast<unsigned long long>(arguments.whole("seed")), arguments.number("density"),
                        arguments.number("step"), arguments.number("from"), arguments.number("stop"),
                        arguments.flags.count("zero") > 0};
    std::vector<double> samples = injection_samples(injection);
    write_file(arguments.text("out"), [&](std::ostream& file) { write_injection(file, injection, samples); });
    err << "noise: " << samples.size() << " injected samples" << (injection.zero ? " (zero)" : "") << "\n";
    print_figure(out, "injected_samples", static_cast<double>(samples.size()));
}

// diffusion NOISY CLEAN --isf FILE --seed S --density D --step T --from T --settle T --lags M
void command_diffusion(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments =
        parse_arguments(args, {"isf", "seed", "density", "step", "from", "settle", "lags", "order"}, 2);
    RingRecord noisy = read_ring(arguments.positional[0]);
    RingRecord clean = read_ring(arguments.positional[1]);
    int order = arguments.has("order") ? arguments.whole("order") : 6;
    Isf isf = fit_isf(read_isf(arguments.text("isf")), order);
    Injection injection{static_cast<unsigned long long>(arguments.whole("seed")), arguments.number("density"),
                        arguments.number("step"), arguments.number("from"),
                        std::min(noisy.waveform.time().back(), clean.waveform.time().back()), false};
    double settle = arguments.number("settle");

    // Excess time of each rising a0p - a0n crossing of the noisy run over the clean run's
    std::vector<double> noisy_edges =
        kind_times(ring_crossings(noisy.waveform.time(), noisy.nodes), 0, settle);
    std::vector<double> clean_edges =
        kind_times(ring_crossings(clean.waveform.time(), clean.nodes), 0, settle);
    size_t count = std::min(noisy_edges.size(), clean_edges.size());
    if (count < 16)
        throw Error(std::to_string(count) + " crossings after " + number_text(settle) + " s, too few");
    double period = (clean_edges[count - 1] - clean_edges[0]) / (count - 1);
    std::vector<double> measured;
    for (size_t n = 0; n < count; ++n) {
        double excess = noisy_edges[n] - clean_edges[n];
        if (std::fabs(excess) > 0.25 * period)
            throw Error("crossing " + std::to_string(n) + " of the noisy run lies " + number_text(excess * 1e12) +
                        " ps from the clean run's: a cycle was gained or lost");
        measured.push_back(excess);
    }

    // The same estimator on the ISF's response to the very samples injected, and the density's prediction
    std::vector<double> samples = injection_samples(injection);
    std::vector<double> edges(noisy_edges.begin(), noisy_edges.begin() + count);
    std::vector<double> predicted = isf_excess(isf, edges, injection.from, injection.step, samples);
    int lags = arguments.whole("lags");
    Diffusion from_run = timing_diffusion(measured, period, lags);
    Diffusion from_samples = timing_diffusion(predicted, period, lags);
    double expected = predicted_diffusion(isf, injection.density, injection.step, 1.0 / period);

    // Slope of the run's increments over the longest lag on the ISF's: over a cycle or two the ring has not
    // settled from the latest samples, which the ISF takes as settled at once
    double product = 0.0, square = 0.0;
    for (size_t n = lags; n < count; n += lags) {
        double run = measured[n] - measured[n - lags], model = predicted[n] - predicted[n - lags];
        product += run * model;
        square += model * model;
    }
    err << "noise: " << count << " cycles, timing diffusion " << number_text(from_run.rate) << " s^2/s in the run, "
        << number_text(expected) << " s^2/s from the ISF and the density\n";
    print_figure(out, "check_cycles", static_cast<double>(count));
    print_figure(out, "check_density_a2hz", injection.density);
    print_figure(out, "check_diffusion_run_s2_per_s", from_run.rate);
    print_figure(out, "check_diffusion_run_spread_s2_per_s", from_run.spread);
    print_figure(out, "check_diffusion_isf_s2_per_s", expected);
    print_figure(out, "check_ratio", from_run.rate / expected);
    print_figure(out, "check_diffusion_samples_s2_per_s", from_samples.rate);
    print_figure(out, "check_ratio_samples", from_run.rate / from_samples.rate);
    print_figure(out, "check_increment_slope", product / square);
    print_figure(out, "check_phase_noise_1mhz_dbc_hz", phase_noise_dbc(2.0 / (period * period) * from_run.rate, 0, 1e6));
}

const char* usage =
    "usage: es_noise COMMAND [FILE] [options]\n"
    "  cycle WAVE --from T --points P --bias FILE       (unkicked run: period and bias points)\n"
    "  kicks --bias FILE --start T --pairs N --cycles M --charge Q --list FILE --source FILE\n"
    "  isf WAVE --kicks FILE --from T --settle CYCLES --isf FILE [--order N]\n"
    "  holds BIAS --sense NODES --folder DIR --out FILE [--fstart F --fstop F --per-decade N]\n"
    "  sources DIR --bias FILE --sense NODES --temp C --out FILE [--fmin F --fmax F]\n"
    "  ring --isf FILE --sources FILE --f0 HZ --band B --vctrl V --kicks N --rec FILE [--order N]\n"
    "  inject --seed S --density A2HZ --step T --from T --stop T --out FILE [--zero]\n"
    "  diffusion NOISY CLEAN --isf FILE --seed S --density A2HZ --step T --from T --settle T --lags M\n";

}  // namespace

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    static const command::Frame frame = {
        usage,
        {
            {"cycle", command_cycle},
            {"kicks", command_kicks},
            {"isf", command_isf},
            {"holds", command_holds},
            {"sources", command_sources},
            {"ring", command_ring},
            {"inject", command_inject},
            {"diffusion", command_diffusion},
        },
    };
    return command::run(frame, args, out, err);
}

}  // namespace noise
