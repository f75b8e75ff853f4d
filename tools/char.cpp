// Block characterisation for the loop model and the oscillator bench

#include "char.hpp"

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

namespace characterisation {

using measure::parse_double;
using measure::split_fields;

namespace {

const double pi = 3.14159265358979323846;
const int band_count = 16;
const int code_count = 8;
const std::vector<double> pump_points = {0.15, 0.25, 0.35, 0.45, 0.55};
const double same_voltage = 1e-6;

std::string number_text(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

std::string voltage_text(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.6f", value);
    return buffer;
}

double median(std::vector<double> values)
{
    if (values.empty())
        throw Error("median of no values");
    std::sort(values.begin(), values.end());
    size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

std::vector<double> in_window(const std::vector<double>& edges, double from, double to)
{
    std::vector<double> window;
    for (double edge : edges)
        if (edge >= from && edge <= to)
            window.push_back(edge);
    return window;
}

// time-weighted mean of a sampled signal over [from, to]
double window_mean(const std::vector<double>& time, const std::vector<double>& values, double from, double to)
{
    double area = 0.0;
    for (size_t sample = 1; sample < time.size(); ++sample) {
        double start = std::max(from, time[sample - 1]);
        double end = std::min(to, time[sample]);
        if (end <= start)
            continue;
        double span = time[sample] - time[sample - 1];
        auto at = [&](double instant) {
            return values[sample - 1] + (values[sample] - values[sample - 1]) * (instant - time[sample - 1]) / span;
        };
        area += 0.5 * (at(start) + at(end)) * (end - start);
    }
    if (!(to > from) || time.front() > from || time.back() < to)
        throw Error("mean over " + number_text(from) + " to " + number_text(to) + " s lies outside the run");
    return area / (to - from);
}

}  // namespace

// Staircase

namespace {

const double near_mid = 0.03;

void check_levels(double vdd, double v_lo, double v_mid, double v_hi)
{
    if (!(vdd > 0.0 && v_lo > 0.0 && v_mid - v_lo > 2 * near_mid && v_hi - v_mid > 2 * near_mid && v_hi < vdd))
        throw Error("levels " + number_text(v_lo) + ", " + number_text(v_mid) + ", " + number_text(v_hi) +
                    " V do not lie in order inside 0 to " + number_text(vdd) + " V with room around V_mid");
}

}  // namespace

std::vector<double> read_points(double vdd, double v_lo, double v_mid, double v_hi)
{
    check_levels(vdd, v_lo, v_mid, v_hi);
    return {0.0, v_lo, v_mid - near_mid, v_mid, v_mid + near_mid, v_hi, vdd};
}

std::vector<double> staircase_points(double vdd, double v_lo, double v_mid, double v_hi)
{
    check_levels(vdd, v_lo, v_mid, v_hi);
    // The oscillator bench's four: its rows read only the rails and the window's ends. A ring that dies after a
    // long step still swings for a while, so the band run reads a falling swing as a stop (measure_band).
    return {0.0, v_lo, v_hi, vdd};
}

Staircase make_staircase(const std::vector<double>& points, double first_settle, double settle, double window,
                         double edge)
{
    if (points.empty())
        throw Error("staircase without points");
    if (!(first_settle > 0 && settle > 0 && window > 0 && edge > 0))
        throw Error("staircase times must be positive");

    Staircase staircase;
    std::ostringstream pwl;
    double start = 0.0;
    pwl << "PWL(0 " << voltage_text(points.front());
    for (size_t index = 0; index < points.size(); ++index) {
        double hold = index == 0 ? first_settle : settle;
        Level level{points[index], start + hold, start + hold + window};
        staircase.levels.push_back(level);
        if (index > 0)
            pwl << " " << number_text(start) << " " << voltage_text(points[index]);
        pwl << " " << number_text(level.to) << " " << voltage_text(points[index]);
        start = level.to + edge;
    }
    pwl << ")";
    staircase.stop = staircase.levels.back().to;
    staircase.pwl = pwl.str();
    return staircase;
}

std::vector<Level> read_schedule(const std::string& path)
{
    std::vector<Level> levels;
    for (const Record& record : read_records(path)) {
        if (record.key != "level" || record.values.size() != 3)
            throw Error(record.where + ": expected 'level VCTRL FROM TO'");
        levels.push_back({record.values[0], record.values[1], record.values[2]});
    }
    if (levels.empty())
        throw Error(path + ": no levels");
    return levels;
}

// One band's run

// A level whose swing over the second half of its window is under 0.95 of the first half's is read as a dying
// ring. Steady rings moved by at most 0.4 % between the halves in single band runs of the schematic (tt, 25 C band 8
// at every level; ff, -40 C band 15 at vctrl = 0; ss, -40 C band 0 at V_hi and vdd; 3 to 5 ps steps), while a swing
// that falls 30 % across the window gives about 0.84.
const double decay_ratio = 0.95;

namespace {

// peak-to-peak of a sampled signal over [from, to]
double window_swing(const std::vector<double>& time, const std::vector<double>& values, double from, double to)
{
    double low = std::numeric_limits<double>::infinity();
    double high = -low;
    for (size_t sample = 0; sample < time.size(); ++sample)
        if (time[sample] >= from && time[sample] <= to) {
            low = std::min(low, values[sample]);
            high = std::max(high, values[sample]);
        }
    if (!(high >= low))
        throw Error("no sample between " + number_text(from) + " and " + number_text(to) + " s");
    return high - low;
}

}  // namespace

BandRun measure_band(const Waveform& waveform, const std::vector<Level>& levels, double vdd, double divider_from)
{
    const std::vector<double>& time = waveform.time();
    const std::vector<double>& out = waveform.signal("v(ck_out)");
    const std::vector<double>& ck = waveform.signal("v(ck_div)");
    const std::vector<double>& fdiv = waveform.signal("v(fdiv)");
    const std::vector<double>& supply = waveform.signal("i(vosc)");
    const std::vector<double>& ckp = waveform.signal("v(ckp)");
    const std::vector<double>& ckn = waveform.signal("v(ckn)");
    if (time.back() < levels.back().to)
        throw Error(waveform.path + ": run ends at " + number_text(time.back()) + " s, before its last level at " +
                    number_text(levels.back().to) + " s");

    measure::Threshold half = measure::threshold_at(0.5 * vdd);
    std::vector<double> rises = measure::find_crossings(time, out, half, measure::Edge::rising);
    std::vector<double> falls = measure::find_crossings(time, out, half, measure::Edge::falling);
    std::vector<double> differential(time.size());
    for (size_t sample = 0; sample < time.size(); ++sample)
        differential[sample] = ckp[sample] - ckn[sample];

    BandRun run;
    for (const Level& level : levels) {
        BandLevel result{level.vctrl, 0.0, -window_mean(time, supply, level.from, level.to), 0.0, 0.0, 0.0, 0.0,
                         false};
        std::vector<double> up = in_window(rises, level.from, level.to);
        std::vector<double> down = in_window(falls, level.from, level.to);

        // Count both edge directions, so a window of two periods holds enough edges
        if (up.size() >= 2 && down.size() >= 2) {
            double cycles = static_cast<double>(up.size() - 1 + down.size() - 1);
            result.freq_hz = cycles / ((up.back() - up.front()) + (down.back() - down.front()));
            std::vector<double> duty;
            for (size_t index = 0; index + 1 < up.size(); ++index) {
                auto fall = std::upper_bound(down.begin(), down.end(), up[index]);
                if (fall != down.end() && *fall < up[index + 1])
                    duty.push_back(100.0 * (*fall - up[index]) / (up[index + 1] - up[index]));
            }
            if (!duty.empty())
                result.duty_pct = median(duty);
        }

        // Compare the ring's swing over the two halves of the window; a falling one is a dying ring
        double middle = 0.5 * (level.from + level.to);
        result.swing_first_v = window_swing(time, differential, level.from, middle);
        result.swing_second_v = window_swing(time, differential, middle, level.to);
        if (result.swing_first_v > 0.0)
            result.swing_ratio = result.swing_second_v / result.swing_first_v;
        if (result.freq_hz > 0.0 && !(result.swing_ratio >= decay_ratio)) {
            result.decaying = true;
            result.freq_hz = 0.0;
            result.duty_pct = 0.0;
        }
        run.levels.push_back(result);
    }

    // Time each fdiv rise from the last ck rise before it, and its high time in ck periods
    std::vector<double> ck_rises = measure::find_crossings(time, ck, half, measure::Edge::rising);
    std::vector<double> fdiv_rises = measure::find_crossings(time, fdiv, half, measure::Edge::rising);
    std::vector<double> fdiv_falls = measure::find_crossings(time, fdiv, half, measure::Edge::falling);
    for (double rise : fdiv_rises) {
        if (rise < divider_from)
            continue;
        auto after = std::upper_bound(ck_rises.begin(), ck_rises.end(), rise);
        if (after == ck_rises.begin() || after == ck_rises.end() || after - ck_rises.begin() < 2)
            continue;
        double last = *(after - 1);
        double period = *after - last;
        double previous_period = last - *(after - 2);
        // skip an edge where the ring has stopped or is changing its rate
        if (period > 1e-9 || std::fabs(period - previous_period) > 0.05 * period)
            continue;
        auto fall = std::upper_bound(fdiv_falls.begin(), fdiv_falls.end(), rise);
        if (fall == fdiv_falls.end())
            continue;
        run.divider.push_back({rise - last, (*fall - rise) / period});
    }
    return run;
}

// Filter fit

FilterFit fit_filter(const std::vector<double>& freq_hz, const std::vector<std::complex<double>>& impedance)
{
    const std::complex<double> j(0.0, 1.0);
    if (freq_hz.size() != impedance.size() || freq_hz.size() < 4)
        throw Error("filter fit needs at least 4 frequencies, got " + std::to_string(freq_hz.size()));
    for (size_t point = 0; point < freq_hz.size(); ++point) {
        if (!(freq_hz[point] > 0.0) || (point > 0 && !(freq_hz[point] > freq_hz[point - 1])))
            throw Error("filter fit: frequencies must be positive and rising");
        if (!(std::abs(impedance[point]) > 0.0))
            throw Error("filter fit: zero impedance at " + number_text(freq_hz[point]) + " Hz");
    }

    size_t low = 0;
    size_t high = freq_hz.size() - 1;
    auto omega = [&](size_t point) { return 2 * pi * freq_hz[point]; };

    // C2 at the highest frequency; R from the real part; C1 from the low-frequency total
    double c2 = std::imag(1.0 / impedance[high]) / omega(high);
    double r = 0.0;
    double c1 = 0.0;
    for (int round = 0; round < 50; ++round) {
        std::vector<double> resistances;
        for (size_t point = 0; point < freq_hz.size(); ++point) {
            std::complex<double> series = 1.0 / (1.0 / impedance[point] - j * omega(point) * c2);
            resistances.push_back(std::real(series));
        }
        r = median(resistances);
        std::complex<double> series_low = 1.0 / (1.0 / impedance[low] - j * omega(low) * c2);
        c1 = -1.0 / (omega(low) * std::imag(series_low));
        std::complex<double> branch = 1.0 / (r + 1.0 / (j * omega(high) * c1));
        c2 = (std::imag(1.0 / impedance[high]) - std::imag(branch)) / omega(high);
    }
    if (!(r > 0.0 && c1 > 0.0 && c2 > 0.0))
        throw Error("filter fit gives R " + number_text(r) + " ohm, C1 " + number_text(c1) + " F, C2 " +
                    number_text(c2) + " F: not a series R-C1 with C2");

    FilterFit fit{r, c1, c2, 0.0};
    for (size_t point = 0; point < freq_hz.size(); ++point) {
        std::complex<double> model = 1.0 / (j * omega(point) * c2 + 1.0 / (r + 1.0 / (j * omega(point) * c1)));
        fit.worst_error_pct =
            std::max(fit.worst_error_pct, 100.0 * std::abs(model - impedance[point]) / std::abs(impedance[point]));
    }
    return fit;
}

// Precharge settling

Settling measure_settling(const std::vector<double>& time, const std::vector<double>& values, double from,
                          double final_v, double fraction)
{
    if (!(fraction > 0.0 && fraction < 0.5))
        throw Error("settling fraction must lie between 0 and 0.5");
    if (time.front() > from || time.back() <= from)
        throw Error("settling start " + number_text(from) + " s lies outside the run");
    auto start = std::lower_bound(time.begin(), time.end(), from);
    double initial = values[start - time.begin()];
    double step = final_v - initial;
    if (std::fabs(step) < 0.01)
        throw Error("settling step of " + number_text(step) + " V is too small to time");

    // the last sample outside the band, then the crossing into it
    double band = fraction * std::fabs(step);
    size_t last_outside = 0;
    for (size_t sample = start - time.begin(); sample < time.size(); ++sample)
        if (std::fabs(values[sample] - final_v) > band)
            last_outside = sample;
    if (last_outside + 1 >= time.size())
        throw Error("signal is still " + number_text(std::fabs(values.back() - final_v)) +
                    " V from its final value at the end of the run");
    double outside = std::fabs(values[last_outside] - final_v);
    double inside = std::fabs(values[last_outside + 1] - final_v);
    double share = outside > inside ? (outside - band) / (outside - inside) : 0.0;
    double settled = time[last_outside] + share * (time[last_outside + 1] - time[last_outside]);
    return {(settled - from) / std::log(1.0 / fraction), step};
}

// PFD

PfdTiming measure_pfd(const Waveform& waveform, const std::string& ref, const std::string& fb,
                      const std::string& up, const std::string& dn, double vdd, int skip)
{
    const std::vector<double>& time = waveform.time();
    measure::Threshold half = measure::threshold_at(0.5 * vdd);
    auto edges = [&](const std::string& name, measure::Edge edge) {
        return measure::find_crossings(time, waveform.signal(name), half, edge);
    };
    std::vector<double> ref_rises = edges(ref, measure::Edge::rising);
    std::vector<double> fb_rises = edges(fb, measure::Edge::rising);
    std::vector<double> up_rises = edges(up, measure::Edge::rising);
    std::vector<double> up_falls = edges(up, measure::Edge::falling);
    std::vector<double> dn_rises = edges(dn, measure::Edge::rising);
    std::vector<double> dn_falls = edges(dn, measure::Edge::falling);

    // the first output edge after t within a nanosecond
    auto next = [](const std::vector<double>& list, double t, const std::string& what) {
        auto found = std::upper_bound(list.begin(), list.end(), t);
        if (found == list.end() || *found > t + 1e-9)
            throw Error("no " + what + " within 1 ns after " + number_text(t) + " s");
        return *found;
    };

    std::vector<double> resets;
    std::vector<double> delays;
    for (size_t cycle = skip; cycle < ref_rises.size(); ++cycle) {
        double ref_edge = ref_rises[cycle];
        auto fb_found = std::lower_bound(fb_rises.begin(), fb_rises.end(), ref_edge - 0.5e-9);
        if (fb_found == fb_rises.end() || std::fabs(*fb_found - ref_edge) > 0.5e-9)
            throw Error("no fb edge near the ref edge at " + number_text(ref_edge) + " s");
        double up_on = next(up_rises, ref_edge, "up rise");
        double dn_on = next(dn_rises, *fb_found, "dn rise");
        double up_off = next(up_falls, up_on, "up fall");
        double dn_off = next(dn_falls, dn_on, "dn fall");
        resets.push_back(std::min(up_off, dn_off) - std::max(up_on, dn_on));
        delays.push_back(0.5 * ((up_on - ref_edge) + (dn_on - *fb_found)));
    }
    if (resets.size() < 2)
        throw Error(std::to_string(resets.size()) + " PFD cycles after the first " + std::to_string(skip) +
                    ", need at least 2");
    double reset = 0.0;
    double delay = 0.0;
    for (size_t cycle = 0; cycle < resets.size(); ++cycle) {
        reset += resets[cycle] / resets.size();
        delay += delays[cycle] / delays.size();
    }
    if (!(reset > 0.0))
        throw Error("up and dn are never on together (both-on width " + number_text(reset) + " s)");
    return {reset, delay, static_cast<int>(resets.size())};
}

// Records

std::vector<Record> read_records(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open " + path);
    std::vector<Record> records;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::string::size_type hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::vector<std::string> fields = split_fields(line);
        if (fields.empty())
            continue;
        Record record{fields.front(), {}, path + " line " + std::to_string(line_number)};
        double value;
        if (parse_double(record.key, value))
            throw Error(record.where + ": starts with a number, not a key");
        for (size_t field = 1; field < fields.size(); ++field) {
            if (!parse_double(fields[field], value))
                throw Error(record.where + ": '" + fields[field] + "' is not a number");
            record.values.push_back(value);
        }
        if (record.values.empty())
            throw Error(record.where + ": '" + record.key + "' has no value");
        records.push_back(record);
    }
    return records;
}

namespace {

struct Collected {
    std::map<std::string, std::vector<const Record*>> by_key;

    explicit Collected(const std::vector<Record>& records)
    {
        for (const Record& record : records)
            by_key[record.key].push_back(&record);
    }

    const std::vector<const Record*>& all(const std::string& key, size_t width) const
    {
        static const std::vector<const Record*> none;
        auto found = by_key.find(key);
        if (found == by_key.end())
            return none;
        for (const Record* record : found->second)
            if (record->values.size() != width)
                throw Error(record->where + ": '" + key + "' takes " + std::to_string(width) + " values");
        return found->second;
    }

    double scalar(const std::string& key) const
    {
        const std::vector<const Record*>& found = all(key, 1);
        if (found.empty())
            throw Error("no '" + key + "' record");
        if (found.size() > 1)
            throw Error(found[1]->where + ": '" + key + "' given twice");
        return found.front()->values.front();
    }
};

struct Window {
    double v_lo;
    double v_mid;
    double v_hi;
};

// precharge levels from 'level S VCTRL C1' records
Window read_window(const Collected& collected, double vdd)
{
    double levels[3];
    bool seen[3] = {false, false, false};
    for (const Record* record : collected.all("level", 3)) {
        double index = record->values[0];
        if (index != 0 && index != 1 && index != 2)
            throw Error(record->where + ": level index must be 0, 1 or 2");
        int s = static_cast<int>(index);
        if (seen[s])
            throw Error(record->where + ": level " + std::to_string(s) + " given twice");
        if (std::fabs(record->values[1] - record->values[2]) > 2e-3)
            throw Error(record->where + ": vctrl and the C1 node differ by " +
                        number_text(record->values[1] - record->values[2]) + " V at the end of the precharge");
        seen[s] = true;
        levels[s] = std::stod(voltage_text(record->values[1]));
    }
    for (int s = 0; s < 3; ++s)
        if (!seen[s])
            throw Error("no precharge level " + std::to_string(s));
    if (!(0.0 < levels[0] && levels[0] < levels[1] && levels[1] < levels[2] && levels[2] < vdd))
        throw Error("precharge levels " + number_text(levels[0]) + ", " + number_text(levels[1]) + ", " +
                    number_text(levels[2]) + " V are not in order inside the supply");
    return {levels[0], levels[1], levels[2]};
}

using Curve = std::vector<std::pair<double, double>>;  // vctrl, freq_hz, sorted

std::map<int, Curve> read_curves(const Collected& collected, const std::string& key)
{
    std::map<int, Curve> curves;
    for (const Record* record : collected.all(key, 3)) {
        double band = record->values[0];
        if (band != std::floor(band) || band < 0 || band >= band_count)
            throw Error(record->where + ": band must be a whole number from 0 to 15");
        curves[static_cast<int>(band)].push_back({record->values[1], record->values[2]});
    }
    for (auto& [band, curve] : curves) {
        std::sort(curve.begin(), curve.end());
        for (size_t point = 1; point < curve.size(); ++point)
            if (curve[point].first - curve[point - 1].first < same_voltage)
                throw Error("band " + std::to_string(band) + " lists vctrl " + number_text(curve[point].first) +
                            " V twice under '" + key + "'");
    }
    return curves;
}

double value_at(const Curve& curve, double vctrl, int band)
{
    for (const auto& [point, value] : curve)
        if (std::fabs(point - vctrl) < same_voltage)
            return value;
    throw Error("band " + std::to_string(band) + " has no point at vctrl " + number_text(vctrl) + " V");
}

// the oscillator table: every band, the same points, rails and levels among them, oscillating in the window
std::map<int, Curve> checked_table(const Collected& collected, const Window& window, double vdd, bool partial,
                                   std::ostream& log)
{
    std::map<int, Curve> curves = read_curves(collected, "vco");
    for (int band = 0; band < band_count; ++band) {
        auto found = curves.find(band);
        if (found == curves.end() && partial)
            continue;
        if (found == curves.end())
            throw Error("band " + std::to_string(band) + " is missing from the oscillator table");
        const Curve& curve = found->second;
        // the points that the search, the gain count and the gain at V_mid read, with both rails
        for (double required : read_points(vdd, window.v_lo, window.v_mid, window.v_hi))
            value_at(curve, required, band);
        for (const auto& [vctrl, freq] : curve)
            if (freq < 0.0)
                throw Error("band " + std::to_string(band) + ": negative frequency at " + number_text(vctrl) + " V");

        // every point of the window oscillates, and the ring slows as vctrl rises
        double previous = 0.0;
        for (const auto& [vctrl, freq] : curve) {
            if (vctrl < window.v_lo - same_voltage || vctrl > window.v_hi + same_voltage)
                continue;
            if (!(freq > 0.0))
                throw Error("band " + std::to_string(band) + " does not oscillate at vctrl " + number_text(vctrl) +
                            " V, inside the window " + number_text(window.v_lo) + " to " +
                            number_text(window.v_hi) + " V");
            if (previous > 0.0 && !(freq < previous))
                throw Error("band " + std::to_string(band) + ": frequency does not fall from " +
                            number_text(previous) + " to the point at " + number_text(vctrl) + " V");
            previous = freq;
        }
        // Bands out of order are a measured result: write them, and let the model's calibration judge them
        if (band > 0 && curves.count(band - 1) &&
            !(value_at(curve, window.v_mid, band) > value_at(curves.at(band - 1), window.v_mid, band - 1)))
            log << "char: warning: band " << band << " is not faster than band " << band - 1 << " at V_mid\n";
    }
    if (curves.empty())
        throw Error("no band in the oscillator table");
    log << "char: " << curves.size() << " bands oscillate over " << number_text(window.v_lo) << " to "
        << number_text(window.v_hi) << " V\n";
    return curves;
}

int band_nearest(const std::map<int, Curve>& curves, double vctrl, double target_hz)
{
    int best = -1;
    double distance = std::numeric_limits<double>::infinity();
    for (const auto& [band, curve] : curves) {
        double freq = value_at(curve, vctrl, band);
        if (freq > 0.0 && std::fabs(std::log(freq / target_hz)) < distance) {
            distance = std::fabs(std::log(freq / target_hz));
            best = band;
        }
    }
    if (best < 0)
        throw Error("no band oscillates at vctrl " + number_text(vctrl) + " V");
    return best;
}

}  // namespace

// Parameter file

Figures assemble_parameters(const std::vector<Record>& records, const Conditions& conditions, bool partial,
                            std::ostream& params, std::ostream& log)
{
    Collected collected(records);
    Window window = read_window(collected, conditions.vdd);
    std::map<int, Curve> curves = checked_table(collected, window, conditions.vdd, partial, log);
    Figures figures;

    // Pump: every code at every point, up into vctrl and down out of it
    std::map<int, std::map<double, std::pair<double, double>>> pump;
    for (const Record* record : collected.all("point", 4)) {
        double code = record->values[0];
        if (code != std::floor(code) || code < 0 || code >= code_count)
            throw Error(record->where + ": code must be a whole number from 0 to 7");
        double up = record->values[2];
        double down = record->values[3];
        if (!(up > 0.0 && down < 0.0))
            throw Error(record->where + ": up must flow into vctrl and down out of it (got " + number_text(up) +
                        " and " + number_text(down) + " A)");
        auto& by_point = pump[static_cast<int>(code)];
        if (!by_point.emplace(record->values[1], std::make_pair(up, -down)).second)
            throw Error(record->where + ": code " + number_text(code) + " at " + number_text(record->values[1]) +
                        " V given twice");
    }
    double worst_mismatch = 0.0;
    for (int code = 0; code < code_count; ++code) {
        for (double point : pump_points) {
            auto found = pump[code].end();
            for (auto entry = pump[code].begin(); entry != pump[code].end(); ++entry)
                if (std::fabs(entry->first - point) < same_voltage)
                    found = entry;
            if (found == pump[code].end())
                throw Error("pump code " + std::to_string(code) + " has no point at " + number_text(point) + " V");
            auto [up, down] = found->second;
            worst_mismatch = std::max(worst_mismatch, 200.0 * std::fabs(up - down) / (up + down));
        }
        if (pump[code].size() != pump_points.size())
            throw Error("pump code " + std::to_string(code) + " has points beyond 0.15 to 0.55 V");
    }
    for (int code = 1; code < code_count; ++code)
        if (!(pump[code][0.35].first > pump[code - 1][0.35].first))
            throw Error("pump code " + std::to_string(code) + " gives no more current than code " +
                        std::to_string(code - 1));
    double leak = 0.0;
    double leak_distance = std::numeric_limits<double>::infinity();
    double worst_leak = 0.0;
    for (const Record* record : collected.all("leak", 2)) {
        worst_leak = std::max(worst_leak, std::fabs(record->values[1]));
        if (std::fabs(record->values[0] - window.v_mid) < leak_distance) {
            leak_distance = std::fabs(record->values[0] - window.v_mid);
            leak = record->values[1];
        }
    }
    if (!std::isfinite(leak_distance))
        throw Error("no 'leak' record");

    // Scalars of the PFD, divider and filter
    double pfd_reset = collected.scalar("pfd_reset_s");
    double pfd_delay = collected.scalar("pfd_delay_s");
    // a partial file may go without the divider's limit (benches/model/characterise.sh gives the reason)
    bool divider_measured = !partial || !collected.all("div_fmax_ghz", 1).empty();
    double fmax_ghz = divider_measured ? collected.scalar("div_fmax_ghz") : 0.0;
    double r = collected.scalar("lf_r_ohm");
    double c1 = collected.scalar("lf_c1_f");
    double c2 = collected.scalar("lf_c2_f");
    double fit_error = collected.scalar("lf_fit_error_pct");
    double tau = collected.scalar("pre_tau_s");
    if (!(pfd_reset > 0.0 && pfd_reset < 1e-9 && pfd_delay > 0.0 && pfd_delay < 1e-9))
        throw Error("PFD reset " + number_text(pfd_reset) + " s or delay " + number_text(pfd_delay) +
                    " s lies outside 0 to 1 ns");
    if (divider_measured && !(fmax_ghz > 0.0))
        throw Error("divider's highest input must be positive");
    if (!(r > 0.0 && c1 > c2 && c2 > 0.0))
        throw Error("filter R " + number_text(r) + " ohm, C1 " + number_text(c1) + " F, C2 " + number_text(c2) +
                    " F: C1 must exceed C2 and both be positive");
    if (!(tau > 0.0 && tau < 1e-6))
        throw Error("precharge time constant " + number_text(tau) + " s lies outside 0 to 1 us");

    // Divider delay and high time, in the band nearest 5 GHz at V_mid, checked against the other bands
    int band_5g = band_nearest(curves, window.v_mid, 5e9);
    std::map<int, std::vector<DividerEdge>> divider;
    for (const Record* record : collected.all("div_edge", 3))
        divider[static_cast<int>(record->values[0])].push_back({record->values[1], record->values[2]});
    int divider_band = -1;
    for (int offset = 0; offset < band_count && divider_band < 0; ++offset)
        for (int band : {band_5g - offset, band_5g + offset})
            if (divider_band < 0 && divider.count(band))
                divider_band = band;
    if (divider_band < 0)
        throw Error("no divider edge in any band's run");
    std::vector<double> delays;
    std::vector<double> highs;
    for (const DividerEdge& edge : divider[divider_band]) {
        delays.push_back(edge.delay_s);
        highs.push_back(edge.high_periods);
    }
    double div_delay = median(delays);
    double div_high = median(highs);
    double delay_spread = 0.0;
    for (const auto& [band, edges] : divider) {
        std::vector<double> band_delays;
        for (const DividerEdge& edge : edges)
            band_delays.push_back(edge.delay_s);
        delay_spread = std::max(delay_spread, std::fabs(median(band_delays) - div_delay));
    }
    if (!(div_delay > 0.0) || delay_spread > 0.5 * div_delay)
        throw Error("divider delay " + number_text(div_delay) + " s differs by " + number_text(delay_spread) +
                    " s between bands: the ck edge that starts fdiv is ambiguous");
    double div_high_whole = std::round(div_high);
    if (!(div_high_whole >= 1 && div_high_whole <= 4 && std::fabs(div_high - div_high_whole) < 0.25))
        throw Error("fdiv high time of " + number_text(div_high) + " ck periods is not a small whole number");

    // Write the file
    params << "# es_model parameters, written by benches/model/characterise.sh at " << conditions.corner
           << " (schematic)\n";
    params << "corner " << conditions.corner << "\n";
    params << "vdd " << number_text(conditions.vdd) << "\n";
    params << "temp " << number_text(conditions.temp) << "\n";
    params << "rfac " << number_text(conditions.rfac) << "\n";
    params << "cfac " << number_text(conditions.cfac) << "\n";
    params << "fref_hz " << number_text(conditions.fref_hz) << "\n";
    params << "# oscillator: band vctrl_v freq_hz, 0 where the ring does not oscillate\n";
    char line[160];
    for (const auto& [band, curve] : curves)
        for (const auto& [vctrl, freq] : curve) {
            std::snprintf(line, sizeof line, "vco %d %s %.9g\n", band, voltage_text(vctrl).c_str(), freq);
            params << line;
        }
    for (int band = 0; band < band_count; ++band)
        if (!curves.count(band))
            params << "unmeasured " << band << "\n";
    params << "# pump: code vctrl_v iup_a idn_a\n";
    for (const auto& [code, by_point] : pump)
        for (const auto& [point, currents] : by_point) {
            std::snprintf(line, sizeof line, "icp %d %.2f %.6g %.6g\n", code, point, currents.first, currents.second);
            params << line;
        }
    params << "pump_leak_a " << number_text(leak) << "\n";
    params << "pfd_reset_s " << number_text(pfd_reset) << "\n";
    params << "pfd_delay_s " << number_text(pfd_delay) << "\n";
    params << "div_delay_s " << number_text(div_delay) << "\n";
    params << "div_fmax_hz " << (divider_measured ? number_text(fmax_ghz * 1e9) : "unmeasured") << "\n";
    params << "div_high_periods " << number_text(div_high_whole) << "\n";
    params << "lf_r_ohm " << number_text(r) << "\n";
    params << "lf_c1_f " << number_text(c1) << "\n";
    params << "lf_c2_f " << number_text(c2) << "\n";
    params << "pre_level 0 " << voltage_text(window.v_lo) << "\n";
    params << "pre_level 1 " << voltage_text(window.v_mid) << "\n";
    params << "pre_level 2 " << voltage_text(window.v_hi) << "\n";
    params << "pre_tau_s " << number_text(tau) << "\n";
    params << "pre_rout_ohm " << number_text(tau / (c1 + c2)) << "\n";

    // Figures for the datasheet
    const Curve& curve = curves.at(band_5g);
    double below = value_at(curve, window.v_mid - 0.03, band_5g);
    double above = value_at(curve, window.v_mid + 0.03, band_5g);
    double kvco_window = std::fabs(value_at(curve, window.v_hi, band_5g) - value_at(curve, window.v_lo, band_5g)) /
                         (window.v_hi - window.v_lo);
    figures.add("char_vlo_v", window.v_lo);
    figures.add("char_vmid_v", window.v_mid);
    figures.add("char_vhi_v", window.v_hi);
    figures.add("char_band_5ghz", band_5g);
    figures.add("char_f_vmid_ghz", value_at(curve, window.v_mid, band_5g) / 1e9);
    figures.add("char_kvco_vmid_ghz_per_v", std::fabs(above - below) / 0.06 / 1e9);
    figures.add("char_kvco_window_ghz_per_v", kvco_window / 1e9);
    figures.add("char_icp_k0_ua", 1e6 * 0.5 * (pump[0][0.35].first + pump[0][0.35].second));
    figures.add("char_icp_k7_ua", 1e6 * 0.5 * (pump[7][0.35].first + pump[7][0.35].second));
    figures.add("char_icp_mismatch_pct", worst_mismatch);
    figures.add("char_pump_leak_na", 1e9 * worst_leak);
    figures.add("pfd_reset_ps", 1e12 * pfd_reset);
    figures.add("pfd_delay_ps", 1e12 * pfd_delay);
    figures.add("div_delay_ps", 1e12 * div_delay);
    figures.add("div_high_periods", div_high);
    if (divider_measured)
        figures.add("div_fmax_ghz", fmax_ghz);
    figures.add("lf_r_kohm", r / 1e3);
    figures.add("lf_c1_pf", c1 * 1e12);
    figures.add("lf_c2_pf", c2 * 1e12);
    figures.add("lf_fit_error_pct", fit_error);
    figures.add("pre_tau_ns", tau * 1e9);
    return figures;
}

// Oscillator bench over the measured window

Figures oscillator_window(const std::vector<Record>& records, double vdd, double divider_fmax_ghz, std::ostream& log)
{
    Collected collected(records);
    Window window = read_window(collected, vdd);
    std::map<int, Curve> table = read_curves(collected, "vco");
    Figures figures;

    // Count the stops at the rails and log any other outside the window; a stop inside it fails
    int rail_stops = 0;
    std::vector<measure::VcoPoint> points;
    for (const auto& [band, curve] : table)
        for (const auto& [vctrl, freq] : curve) {
            if (freq > 0.0) {
                points.push_back({band, vctrl, freq});
                continue;
            }
            bool rail = std::fabs(vctrl) < same_voltage || std::fabs(vctrl - vdd) < same_voltage;
            bool inside = vctrl > window.v_lo - same_voltage && vctrl < window.v_hi + same_voltage;
            if (inside)
                throw Error("band " + std::to_string(band) + " does not oscillate at vctrl " + number_text(vctrl) +
                            " V, inside the window");
            log << "osc: band " << band << " vctrl " << number_text(vctrl) << " V: no oscillation"
                << (rail ? " at the rail\n" : "\n");
            rail_stops += rail;
        }
    for (int band = 0; band < band_count; ++band) {
        if (!table.count(band))
            throw Error("band " + std::to_string(band) + " is missing from the oscillator table");
        for (double required : {window.v_lo, window.v_hi})
            value_at(table[band], required, band);
    }

    // Find the least swing ratio among the running points, as the margin to the decay check
    std::map<int, Curve> swing = read_curves(collected, "vco_swing");
    double least_ratio = std::numeric_limits<double>::infinity();
    const measure::VcoPoint* least = nullptr;
    for (const measure::VcoPoint& point : points) {
        if (!swing.count(point.band))
            throw Error("band " + std::to_string(point.band) + " has no swing record");
        double ratio = value_at(swing[point.band], point.vctrl, point.band);
        if (!(ratio >= decay_ratio))
            throw Error("band " + std::to_string(point.band) + " at vctrl " + number_text(point.vctrl) +
                        " V has a frequency, but a swing ratio of " + number_text(ratio) + ", below the decay check's " +
                        number_text(decay_ratio));
        if (ratio < least_ratio) {
            least_ratio = ratio;
            least = &point;
        }
    }
    if (!least)
        throw Error("no band oscillates at any point");
    log << "osc: least swing ratio " << number_text(least_ratio) << " in band " << least->band << " at vctrl "
        << number_text(least->vctrl) << " V (read as not oscillating below " << number_text(decay_ratio) << ")\n";

    measure::VcoRange range = measure::measure_vco(points, window.v_lo, window.v_hi);
    for (size_t band = 0; band < range.bands.size(); ++band)
        log << "osc: band " << band << " " << number_text(range.bands[band].low_hz / 1e9) << " to "
            << number_text(range.bands[band].high_hz / 1e9) << " GHz\n";
    log << "osc: least overlap between bands " << range.overlap_band << " and " << range.overlap_band + 1 << "\n";
    if (!(divider_fmax_ghz > 0.0))
        throw Error("divider's highest input must be positive");

    figures.add("osc_vlo_v", window.v_lo);
    figures.add("osc_vmid_v", window.v_mid);
    figures.add("osc_vhi_v", window.v_hi);
    figures.add("fmin_ghz", range.fmin_ghz);
    figures.add("fmax_ghz", range.fmax_ghz);
    figures.add("overlap_pct", range.overlap_pct);
    figures.add("osc_top_ghz", range.osc_top_ghz);
    figures.add("div_fmax_ghz", divider_fmax_ghz);
    figures.add("div_margin", divider_fmax_ghz / range.osc_top_ghz);
    figures.add("osc_rail_stops", rail_stops);
    figures.add("osc_swing_ratio_min", least_ratio);

    // Power and duty cycle at V_lo, a measured point, in the band nearest 5 GHz there
    int band = band_nearest(table, window.v_lo, 5e9);
    std::map<int, Curve> supply = read_curves(collected, "vco_supply");
    std::map<int, Curve> duty = read_curves(collected, "vco_duty");
    if (!supply.count(band) || !duty.count(band))
        throw Error("band " + std::to_string(band) + " has no supply or duty record");
    figures.add("osc_power_band", band);
    figures.add("osc_power_freq_ghz", value_at(table[band], window.v_lo, band) / 1e9);
    figures.add("osc_power_mw", 1e3 * vdd * value_at(supply[band], window.v_lo, band));
    figures.add("osc_duty_pct", value_at(duty[band], window.v_lo, band));
    figures.add("osc_band0_vhi_ghz", value_at(table[0], window.v_hi, 0) / 1e9);
    figures.add("osc_band15_vlo_ghz", value_at(table[15], window.v_lo, 15) / 1e9);
    figures.add("osc_band15_v0_ghz", value_at(table[15], 0.0, 15) / 1e9);
    return figures;
}

// Single-deck benches

std::map<std::string, double> read_measures(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open " + path);
    std::map<std::string, double> measures;
    std::string line;
    while (std::getline(file, line)) {
        std::vector<std::string> fields = split_fields(line);
        double value;
        // a later result of the same name replaces an earlier one
        if (fields.size() >= 3 && fields[1] == "=" && parse_double(fields[2], value))
            measures[fields[0]] = value;
    }
    return measures;
}

namespace {

double measured(const std::map<std::string, double>& measures, const std::string& name)
{
    auto found = measures.find(name);
    if (found == measures.end())
        throw Error("measure '" + name + "' missing from the log");
    return found->second;
}

}  // namespace

Figures lf_figures(const std::map<std::string, double>& measures, double vdd)
{
    auto m = [&](const std::string& name) { return measured(measures, name); };
    m("t_end");

    // Settling error of vctrl and the C1 node at the count window, against the end of each precharge
    double worst = 0.0;
    double offset = 0.0;
    for (const std::string level : {"mid", "lo", "hi"}) {
        double final_v = m(level + "_fin");
        worst = std::max(worst, std::fabs(m(level + "_win") - final_v));
        worst = std::max(worst, std::fabs(m(level + "_c1win") - m(level + "_c1fin")));
        double c1_offset = m(level + "_c1fin") - final_v;
        if (std::fabs(c1_offset) > std::fabs(offset))
            offset = c1_offset;
    }
    Figures figures;
    figures.add("lf_settle_mv", 1e3 * worst);
    figures.add("lf_vlo_v", m("lo_fin"));
    figures.add("lf_vmid_v", m("mid_fin"));
    figures.add("lf_vhi_v", m("hi_fin"));
    figures.add("lf_c1_offset_mv", 1e3 * offset);
    figures.add("lf_drift_mv", 1e3 * (m("rel_b") - m("rel_a")));
    figures.add("lf_off_uw", 1e6 * std::fabs(m("off_i")) * vdd);
    figures.add("lf_on_uw", 1e6 * std::fabs(m("on_i")) * vdd);
    return figures;
}

Figures refstop_figures(const std::map<std::string, double>& measures, double kvco_hz_per_v, double fout_hz)
{
    auto m = [&](const std::string& name) { return measured(measures, name); };
    m("t_end");
    if (!(fout_hz > 0.0) || !std::isfinite(kvco_hz_per_v))
        throw Error("refstop: the output frequency must be positive and the oscillator gain a number");
    Figures figures;
    figures.add("pfd_up_width_ps", 1e12 * m("upw"));
    figures.add("pfd_dn_width_ps", 1e12 * m("dnw"));
    figures.add("refstop_vctrl_lock_v", m("vc_lock"));
    figures.add("refstop_c1_mv", 1e3 * std::fabs(m("c1_b") - m("c1_a")));
    figures.add("refstop_vctrl_mv", 1e3 * std::fabs(m("vc_b") - m("vc_a")));
    figures.add("refstop_c1_hold_mv", 1e3 * std::fabs(m("c1_c") - m("c1_b")));

    // Settled hold: C2's charge has moved into C1; the held vctrl against the C1 level before the missing edge
    double held_shift = m("vc_d") - m("c1_a");
    figures.add("refstop_c1_settled_mv", 1e3 * std::fabs(m("c1_d") - m("c1_a")));
    figures.add("refstop_held_shift_mv", 1e3 * held_shift);
    figures.add("refstop_held_freq_pct", 100.0 * kvco_hz_per_v * held_shift / fout_hz);
    figures.add("refstop_rst_up_v", m("up_rst"));
    figures.add("refstop_rst_dn_v", m("dn_rst"));
    return figures;
}

// Divider's half-cycle tap

int tap_rises_expected(int modulus)
{
    return modulus >= 12 ? 1 : 0;
}

std::vector<TapCycle> tap_cycles(const std::vector<double>& time, const std::vector<double>& tap, double vdd,
                                 const std::vector<double>& fdiv_rises, const std::vector<int>& moduli)
{
    if (moduli.empty())
        throw Error("tap: no cycles");
    if (fdiv_rises.size() != moduli.size() + 1)
        throw Error("tap: " + std::to_string(moduli.size()) + " cycles need " + std::to_string(moduli.size() + 1) +
                    " fdiv rises, not " + std::to_string(fdiv_rises.size()));
    if (!(vdd > 0.0))
        throw Error("tap: the supply must be positive");
    std::vector<std::vector<double>> rises;
    for (double share : {0.1, 0.5, 0.9})
        rises.push_back(measure::find_crossings(time, tap, {share * vdd, 0.05 * vdd}, measure::Edge::rising));
    auto count_in = [](const std::vector<double>& edges, double from, double to) {
        return static_cast<int>(std::count_if(edges.begin(), edges.end(),
                                              [&](double edge) { return edge > from && edge <= to; }));
    };

    std::vector<TapCycle> cycles;
    for (size_t index = 0; index < moduli.size(); ++index) {
        double from = fdiv_rises[index];
        double to = fdiv_rises[index + 1];
        if (!(to > from))
            throw Error("tap: fdiv rises out of order at " + number_text(from) + " s");
        TapCycle cycle{moduli[index], from, to - from, count_in(rises[1], from, to), true, -1.0};
        int expected = tap_rises_expected(cycle.modulus);
        for (const std::vector<double>& level : rises)
            if (count_in(level, from, to) != expected)
                cycle.clean = false;
        auto first = std::find_if(rises[1].begin(), rises[1].end(), [&](double edge) { return edge > from; });
        if (first != rises[1].end() && *first <= to)
            cycle.fraction = (*first - from) / (to - from);
        cycles.push_back(cycle);
    }
    return cycles;
}

TapFigures tap_figures(const std::vector<TapCycle>& cycles)
{
    TapFigures figures{static_cast<int>(cycles.size()), 0, std::numeric_limits<double>::infinity(),
                       -std::numeric_limits<double>::infinity()};
    for (const TapCycle& cycle : cycles) {
        if (!cycle.clean)
            ++figures.glitches;
        if (tap_rises_expected(cycle.modulus) == 1 && cycle.fraction >= 0.0) {
            figures.min_fraction = std::min(figures.min_fraction, cycle.fraction);
            figures.max_fraction = std::max(figures.max_fraction, cycle.fraction);
        }
    }
    if (!std::isfinite(figures.min_fraction))
        throw Error("tap: no cycle with a tap edge to place");
    return figures;
}

TapPlan plan_tap_run(const std::vector<double>& fdiv_rises, const std::vector<int>& moduli, double fin_hz,
                     double vdd)
{
    if (moduli.size() < 2)
        throw Error("tap plan: needs at least two moduli");
    for (int modulus : moduli)
        if (modulus < 14 || modulus > 31)
            throw Error("tap plan: modulus " + std::to_string(modulus) + " is outside 14 to 31");
    if (!(fin_hz > 0.0) || !(vdd > 0.0))
        throw Error("tap plan: the input frequency and the supply must be positive");
    double period = 1.0 / fin_hz;
    if (fdiv_rises.size() < 3)
        throw Error("tap plan: the run at the first modulus has " + std::to_string(fdiv_rises.size()) +
                    " fdiv rises, fewer than 3");
    double settled = (fdiv_rises[2] - fdiv_rises[1]) / period;
    if (std::fabs(settled - moduli.front()) > 0.25)
        throw Error("tap plan: the run at modulus " + std::to_string(moduli.front()) + " has a cycle of " +
                    number_text(settled) + " input periods before its third fdiv rise");

    // p changes 3 input periods after each fdiv rise, in a ramp of 20 ps, for the cycle after the next
    const double after = 3.0 * period;
    const double ramp = 20e-12;
    TapPlan plan{fdiv_rises[2], moduli, 0.0, ""};
    std::vector<std::string> points(5);
    auto bit = [&](int modulus, int index) { return voltage_text(((modulus >> index) & 1) ? vdd : 0.0); };
    auto instant = [](double value) {
        char buffer[64];
        std::snprintf(buffer, sizeof buffer, "%.12g", value);
        return std::string(buffer);
    };
    for (int index = 0; index < 5; ++index)
        points[index] = "0 " + bit(moduli.front(), index);
    double rise = plan.first_rise_s;
    for (size_t cycle = 0; cycle + 1 < moduli.size(); ++cycle) {
        for (int index = 0; index < 5; ++index)
            points[index] += " " + instant(rise + after) + " " + bit(moduli[cycle], index) + " " +
                             instant(rise + after + ramp) + " " + bit(moduli[cycle + 1], index);
        rise += moduli[cycle] * period;
    }
    rise += moduli.back() * period;
    plan.stop_s = rise + 2.0 * period;
    for (int index = 0; index < 5; ++index)
        plan.sources += "Vp" + std::to_string(index) + " pg" + std::to_string(index) + " 0 PWL(" + points[index] +
                        ")\n";
    return plan;
}

}  // namespace characterisation
