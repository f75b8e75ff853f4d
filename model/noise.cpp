// Noise view: random jitter by source at the lock point

#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdint>
#include <fstream>
#include <map>
#include <sstream>

#include "es_regs.h"
#include "mash.hpp"

namespace es {

namespace {

const double pi = 3.14159265358979323846;

// Each record: its place in NoiseRecords, whole or not, and its allowed range
struct RecordRule {
    const char* name;
    bool whole;
    double low;
    double high;
    bool low_open;  // value must exceed low
};

const RecordRule rules[] = {
    {"ring_band", true, 0, band_count - 1, false},
    {"ring_vctrl_v", false, 0, 2, false},
    {"ring_f0_hz", false, 0, 1e12, true},
    {"ring_white_rad2hz", false, 0, 1e12, true},
    {"ring_flicker_rad2hz2", false, 0, 1e20, false},
    {"ring_kicks", true, 1, 1e6, false},
    {"ring_bias_points", true, 1, 1e6, false},
    {"tune_vctrl_v", false, 0, 2, false},
    {"tune_white_v2hz", false, 0, 1, true},
    {"tune_flicker_v2", false, 0, 1, false},
    {"pump_vctrl_v", false, 0, 2, false},
    {"pump_trim", true, 0, trim_count - 1, false},
    {"pump_white_a2hz", false, 0, 1, true},
    {"pump_flicker_a2", false, 0, 1, false},
    {"bias_white_a2hz", false, 0, 1, false},
    {"bias_flicker_a2", false, 0, 1, false},
    {"resistor_v2hz", false, 0, 1, true},
    {"pfd_jitter_s", false, 0, 1e-9, true},
    {"divider_jitter_s", false, 0, 1e-9, true},
    {"reference_floor_dbc_hz", false, -250, 0, true},
};

std::string text_of(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

// In-place radix-2 FFT
void fft(std::vector<std::complex<double>>& data)
{
    const size_t n = data.size();
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (size_t length = 2; length <= n; length <<= 1) {
        std::complex<double> step = std::polar(1.0, -2.0 * pi / static_cast<double>(length));
        for (size_t start = 0; start < n; start += length) {
            std::complex<double> turn = 1.0;
            for (size_t k = 0; k < length / 2; ++k) {
                std::complex<double> a = data[start + k], b = data[start + k + length / 2] * turn;
                data[start + k] = a + b;
                data[start + k + length / 2] = a - b;
                turn *= step;
            }
        }
    }
}

}  // namespace

NoiseRecords parse_noise(std::istream& in, const std::string& name)
{
    std::map<std::string, double> values;
    std::map<std::string, int> line_of;
    std::map<std::string, const RecordRule*> rule_of;
    for (const RecordRule& rule : rules)
        rule_of[rule.name] = &rule;

    // Read each line: one name and one value, comments removed
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        std::string where = name + ":" + std::to_string(number);
        size_t hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        std::istringstream words(text);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;
        auto rule = rule_of.find(fields[0]);
        if (rule == rule_of.end())
            throw NoiseError(where + ": unknown record '" + fields[0] + "'");
        if (fields.size() != 2)
            throw NoiseError(where + ": record '" + fields[0] + "' needs one value, has " +
                             std::to_string(fields.size() - 1));
        if (values.count(fields[0]))
            throw NoiseError(where + ": duplicate record '" + fields[0] + "' (first at line " +
                             std::to_string(line_of[fields[0]]) + ")");

        // Check the value against its rule
        size_t used = 0;
        double value = 0.0;
        try {
            value = std::stod(fields[1], &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != fields[1].size() || !std::isfinite(value))
            throw NoiseError(where + ": '" + fields[1] + "' is not a number");
        const RecordRule& limits = *rule->second;
        bool below = limits.low_open ? !(value > limits.low) : value < limits.low;
        if (below || value > limits.high || (limits.whole && value != std::floor(value)))
            throw NoiseError(where + ": " + fields[0] + " " + fields[1] + " is not " +
                             (limits.whole ? "a whole number " : "") + (limits.low_open ? "above " : "from ") +
                             text_of(limits.low) + (limits.low_open ? " up to " : " to ") + text_of(limits.high));
        values[fields[0]] = value;
        line_of[fields[0]] = number;
    }

    // Check that every record is there
    for (const RecordRule& rule : rules)
        if (!values.count(rule.name))
            throw NoiseError(name + ": missing record '" + rule.name + "'");
    NoiseRecords records;
    records.ring_band = static_cast<int>(values["ring_band"]);
    records.ring_vctrl_v = values["ring_vctrl_v"];
    records.ring_f0_hz = values["ring_f0_hz"];
    records.ring_white_rad2hz = values["ring_white_rad2hz"];
    records.ring_flicker_rad2hz2 = values["ring_flicker_rad2hz2"];
    records.ring_kicks = static_cast<int>(values["ring_kicks"]);
    records.ring_bias_points = static_cast<int>(values["ring_bias_points"]);
    records.tune_vctrl_v = values["tune_vctrl_v"];
    records.tune_white_v2hz = values["tune_white_v2hz"];
    records.tune_flicker_v2 = values["tune_flicker_v2"];
    records.pump_vctrl_v = values["pump_vctrl_v"];
    records.pump_trim = static_cast<int>(values["pump_trim"]);
    records.pump_white_a2hz = values["pump_white_a2hz"];
    records.pump_flicker_a2 = values["pump_flicker_a2"];
    records.bias_white_a2hz = values["bias_white_a2hz"];
    records.bias_flicker_a2 = values["bias_flicker_a2"];
    records.resistor_v2hz = values["resistor_v2hz"];
    records.pfd_jitter_s = values["pfd_jitter_s"];
    records.divider_jitter_s = values["divider_jitter_s"];
    records.reference_floor_dbc_hz = values["reference_floor_dbc_hz"];
    return records;
}

NoiseRecords read_noise(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw NoiseError(path + ": cannot open");
    return parse_noise(in, path);
}

const std::array<NoiseSource, noise_source_count>& noise_sources()
{
    static const std::array<NoiseSource, noise_source_count> all = {
        NoiseSource::ring, NoiseSource::tune, NoiseSource::pump, NoiseSource::bias,
        NoiseSource::resistor, NoiseSource::edges, NoiseSource::reference};
    return all;
}

const char* noise_source_name(NoiseSource source)
{
    switch (source) {
    case NoiseSource::ring: return "ring";
    case NoiseSource::tune: return "tune";
    case NoiseSource::pump: return "pump";
    case NoiseSource::bias: return "bias";
    case NoiseSource::resistor: return "resistor";
    case NoiseSource::edges: return "edges";
    case NoiseSource::reference: return "reference";
    }
    return "?";
}

NoiseLoop noise_loop(const LinearLoop& loop, double fref_hz, double pfd_reset_s)
{
    NoiseLoop noise;
    noise.closed_loop = [loop](double f) { return loop.closed_loop(f); };
    noise.resistor_to_vctrl = [loop](double f) { return loop.resistor_transfer(f); };
    noise.kvco_hz_per_v = loop.kvco_hz_per_v();
    noise.ratio = loop.ratio();
    noise.fref_hz = fref_hz;
    noise.icp_a = loop.icp_a();
    noise.on_fraction = pfd_reset_s * fref_hz;
    return noise;
}

NoiseView::NoiseView(const NoiseRecords& records, const NoiseLoop& loop, double ring_scale)
    : records_(records), loop_(loop), ring_scale_(ring_scale)
{
    if (!(loop.kvco_hz_per_v > 0.0 && loop.ratio > 0.0 && loop.fref_hz > 0.0 && loop.icp_a > 0.0 &&
          loop.on_fraction > 0.0 && loop.on_fraction < 1.0 && ring_scale > 0.0))
        throw NoiseError("noise view: the loop needs a positive gain, ratio, reference, pump current and scale, and "
                         "an on-time under one reference period");
}

double NoiseView::output_psd(NoiseSource source, double f) const
{
    std::complex<double> h = loop_.closed_loop(f);
    double low_pass = loop_.ratio * loop_.ratio * std::norm(h);
    double high_pass = std::norm(1.0 - h);
    double kvco2 = loop_.kvco_hz_per_v * loop_.kvco_hz_per_v;
    double pump_gain = std::pow(2.0 * pi / loop_.icp_a, 2) * loop_.on_fraction;
    switch (source) {
    case NoiseSource::ring:
        return ring_scale_ * (records_.ring_white_rad2hz / (f * f) + records_.ring_flicker_rad2hz2 / (f * f * f)) *
               high_pass;
    case NoiseSource::tune:
        return kvco2 * (records_.tune_white_v2hz + records_.tune_flicker_v2 / f) / (f * f) * high_pass;
    case NoiseSource::resistor:
        return kvco2 * std::norm(loop_.resistor_to_vctrl(f)) * records_.resistor_v2hz / (f * f) * high_pass;
    case NoiseSource::pump:
        return pump_gain * (records_.pump_white_a2hz + records_.pump_flicker_a2 / f) * low_pass;
    case NoiseSource::bias:
        return pump_gain * (records_.bias_white_a2hz + records_.bias_flicker_a2 / f) * low_pass;
    case NoiseSource::edges: {
        double variance = records_.pfd_jitter_s * records_.pfd_jitter_s +
                          records_.divider_jitter_s * records_.divider_jitter_s;
        return std::pow(2.0 * pi * loop_.fref_hz, 2) * 2.0 * variance / loop_.fref_hz * low_pass;
    }
    case NoiseSource::reference:
        return 2.0 * std::pow(10.0, records_.reference_floor_dbc_hz / 10.0) * low_pass;
    }
    return 0.0;
}

double NoiseView::total_psd(double f) const
{
    double sum = 0.0;
    for (NoiseSource source : noise_sources())
        sum += output_psd(source, f);
    return sum;
}

double NoiseView::jitter_s(NoiseSource source, double f1, double f2, int per_decade) const
{
    double variance = integrate_log([this, source](double f) { return output_psd(source, f); }, f1, f2, per_decade);
    return std::sqrt(variance) / (2.0 * pi * output_hz());
}

double NoiseView::total_jitter_s(double f1, double f2, int per_decade) const
{
    double variance = integrate_log([this](double f) { return total_psd(f); }, f1, f2, per_decade);
    return std::sqrt(variance) / (2.0 * pi * output_hz());
}

double integrate_log(const std::function<double(double)>& psd, double from, double to, int per_decade)
{
    if (!(from > 0.0 && to > from && per_decade > 0))
        throw NoiseError("integration needs 0 < from < to and points a decade");
    int intervals = std::max(1, static_cast<int>(std::ceil(std::log10(to / from) * per_decade - 1e-9)));
    double step = std::log(to / from) / intervals;
    double sum = 0.0, previous = from * psd(from);
    for (int i = 1; i <= intervals; ++i) {
        double f = i == intervals ? to : from * std::exp(step * i);
        double present = f * psd(f);
        sum += 0.5 * (previous + present) * step;
        previous = present;
    }
    return sum;
}

// A source that is silent reads -300 dBc/Hz, so that a plot still draws it
double dbc_per_hz(double s_phi)
{
    return s_phi > 0.0 ? std::max(-300.0, 10.0 * std::log10(0.5 * s_phi)) : -300.0;
}

// The triangle and the effective ratio step on each fdiv edge as es_triangle and es_ctrl do; the modulator
// takes the registered effective ratio
std::vector<double> mash_phase_error(double ratio, double spread_pct, int cycles, int skip)
{
    const double scale = static_cast<double>(1u << ES_NFRAC_NFRAC_WIDTH);
    const std::int64_t mask = (std::int64_t(1) << ES_NFRAC_NFRAC_WIDTH) - 1;
    double whole = std::floor(ratio);
    double fraction = std::floor((ratio - whole) * scale + 0.5);
    if (fraction >= scale) {
        whole += 1.0;
        fraction = 0.0;
    }
    std::int64_t setting = static_cast<std::int64_t>(whole) * (mask + 1) + static_cast<std::int64_t>(fraction);
    std::int64_t step = static_cast<std::int64_t>(
        std::floor(spread_pct / 100.0 * ratio * scale / static_cast<double>(ES_TRIANGLE_HALF) + 0.5));
    bool spread = step != 0;

    Mash mash(static_cast<int>(whole));
    std::int64_t offset = 0, step_run = 0, effective = setting;
    std::int64_t earlier[2] = {setting, setting};
    int phase = 0;
    const int period = 2 * static_cast<int>(ES_TRIANGLE_HALF);
    double sum = 0.0;
    std::vector<double> error;
    error.reserve(cycles);
    for (int cycle = 0; cycle < skip + cycles; ++cycle) {
        // Clock the modulator on the registered ratio, then compare its modulus with the ratio of two cycles
        // before: the fraction reaches the output after two cycles, a delay of the spread and no error, while
        // the integer part, which takes no such delay, makes a real error where it changes
        mash.clock(static_cast<int>(effective >> ES_NFRAC_NFRAC_WIDTH), static_cast<std::uint32_t>(effective & mask));
        double intended = static_cast<double>(earlier[1]) / scale;
        earlier[1] = earlier[0];
        earlier[0] = effective;
        if (cycle >= skip) {
            sum += mash.p() - intended;
            error.push_back(2.0 * pi * sum);
        }

        // Register the ratio and step the triangle
        effective = setting - offset;
        if (phase == 0) {
            step_run = step;
            if (spread) {
                phase = 1;
                offset = step;
            } else {
                offset = 0;
            }
        } else {
            offset += (phase & static_cast<int>(ES_TRIANGLE_HALF)) ? -step_run : step_run;
            phase = (phase + 1) % period;
        }
    }
    return error;
}

std::vector<double> welch_psd(const std::vector<double>& samples, int segment, double fs)
{
    if (segment < 8 || (segment & (segment - 1)) != 0)
        throw NoiseError("Welch segment " + std::to_string(segment) + " is not a power of two of at least 8");
    if (static_cast<int>(samples.size()) < segment)
        throw NoiseError("fewer samples than one Welch segment");
    std::vector<double> window(segment);
    double power = 0.0;
    for (int n = 0; n < segment; ++n) {
        window[n] = 0.5 - 0.5 * std::cos(2.0 * pi * n / segment);
        power += window[n] * window[n];
    }
    std::vector<double> psd(segment / 2 + 1, 0.0);
    int count = 0;
    for (size_t start = 0; start + segment <= samples.size(); start += segment / 2) {
        double mean = 0.0;
        for (int n = 0; n < segment; ++n)
            mean += samples[start + n];
        mean /= segment;
        std::vector<std::complex<double>> data(segment);
        for (int n = 0; n < segment; ++n)
            data[n] = window[n] * (samples[start + n] - mean);
        fft(data);
        for (int k = 0; k <= segment / 2; ++k)
            psd[k] += (k == 0 || k == segment / 2 ? 1.0 : 2.0) * std::norm(data[k]) / (fs * power);
        ++count;
    }
    for (double& value : psd)
        value /= count;
    return psd;
}

// Sixteen triangle periods after one to settle, in segments of one period
MashJitter mash_jitter(const NoiseLoop& loop, double spread_pct, double f1, double f2)
{
    const int segment = 2 * static_cast<int>(ES_TRIANGLE_HALF);
    MashJitter result;
    result.cycles = 16 * segment;
    std::vector<double> error = mash_phase_error(loop.ratio, spread_pct, result.cycles, segment);
    std::vector<double> psd = welch_psd(error, segment, loop.fref_hz);
    double bin = loop.fref_hz / segment, variance = 0.0;
    for (size_t k = 1; k < psd.size(); ++k) {
        double f = k * bin;
        if (f >= f1 && f <= f2)
            variance += psd[k] * std::norm(loop.closed_loop(f)) * bin;
    }
    double output_hz = loop.ratio * loop.fref_hz;
    result.simulated_s = std::sqrt(variance) / (2.0 * pi * output_hz);
    double textbook = integrate_log(
        [&loop](double f) {
            double shaping = std::pow(2.0 * std::sin(pi * f / loop.fref_hz), 4);
            return 2.0 * std::pow(2.0 * pi, 2) / (12.0 * loop.fref_hz) * shaping * std::norm(loop.closed_loop(f));
        },
        f1, f2, 50);
    result.textbook_s = std::sqrt(textbook) / (2.0 * pi * output_hz);
    return result;
}

NoiseView noise_view(const Params& params, const LinearPoint& point, const NoiseRecords& records, std::ostream& log,
                     double* ring_scale)
{
    // Check that the records belong to this lock point
    if (records.ring_band != point.band)
        throw NoiseError("noise records: ring band " + std::to_string(records.ring_band) + ", the lock point's is " +
                         std::to_string(point.band));
    if (records.pump_trim != point.code)
        throw NoiseError("noise records: pump trim " + std::to_string(records.pump_trim) +
                         ", the lock point's is " + std::to_string(point.code));
    const double tolerance_v = 0.010;
    for (const auto& [name, vctrl] : {std::make_pair("ring_vctrl_v", records.ring_vctrl_v),
                                      std::make_pair("tune_vctrl_v", records.tune_vctrl_v),
                                      std::make_pair("pump_vctrl_v", records.pump_vctrl_v)})
        if (!(std::fabs(vctrl - point.vctrl_lock) <= tolerance_v))
            throw NoiseError(std::string("noise records: ") + name + " " + text_of(vctrl) +
                             " V, more than 10 mV from the lock point's " + text_of(point.vctrl_lock) + " V");
    double output_hz = point.ratio * params.fref_hz;
    double ratio = records.ring_f0_hz / output_hz;
    if (!(ratio > 0.9 && ratio < 1.1))
        throw NoiseError("noise records: the kick run's free-running " + text_of(records.ring_f0_hz / 1e9) +
                         " GHz is more than 10 % from the output's " + text_of(output_hz / 1e9) + " GHz");

    // Scale the ring's record to the output frequency: the same jitter a cycle
    double scale = 1.0 / (ratio * ratio);
    log << "noise: band " << point.band << ", trim " << point.code << ", vctrl " << point.vctrl_lock << " V, Kvco "
        << point.kvco_hz_per_v / 1e9 << " GHz/V, Icp " << point.icp_a * 1e6 << " uA, on-time "
        << params.pfd_reset_s * 1e12 << " ps; the ring's record scaled by " << scale << " from "
        << records.ring_f0_hz / 1e9 << " GHz\n";
    if (ring_scale)
        *ring_scale = scale;
    LinearLoop loop(point.icp_a, point.kvco_hz_per_v, point.ratio, params.lf_r_ohm, params.lf_c1_f, params.lf_c2_f,
                    1.0 / params.fref_hz);
    return NoiseView(records, noise_loop(loop, params.fref_hz, params.pfd_reset_s), scale);
}

NoiseFigures noise_figures(const Params& params, const LinearPoint& point, const NoiseRecords& records,
                           std::ostream& log, std::ostream* spectra)
{
    NoiseFigures figures;
    log << "noise: a model estimate from the block runs' .noise and impulse sensitivity on the schematic, with the "
           "BSIM-CMG default noise parameters\n";
    NoiseView view = noise_view(params, point, records, log, &figures.ring_scale);
    if (spectra)
        write_noise_spectra(*spectra, view);
    for (NoiseSource source : noise_sources())
        figures.source_s[static_cast<int>(source)] =
            view.jitter_s(source, noise_from_hz, noise_to_hz, noise_per_decade);
    figures.total_s = view.total_jitter_s(noise_from_hz, noise_to_hz, noise_per_decade);

    // Add the modulator's quantisation with spread on, through the same loop
    LinearLoop loop(point.icp_a, point.kvco_hz_per_v, point.ratio, params.lf_r_ohm, params.lf_c1_f, params.lf_c2_f,
                    1.0 / params.fref_hz);
    figures.mash = mash_jitter(noise_loop(loop, params.fref_hz, params.pfd_reset_s), noise_spread_pct, noise_from_hz,
                               noise_to_hz);
    figures.spread_s = std::hypot(figures.total_s, figures.mash.simulated_s);
    log << "noise: modulator with " << noise_spread_pct << " % spread over " << figures.mash.cycles
        << " cycles: " << figures.mash.simulated_s * 1e12 << " ps (white uniform error would give "
        << figures.mash.textbook_s * 1e12 << " ps)\n";
    return figures;
}

void write_noise_spectra(std::ostream& out, const NoiseView& view)
{
    out << "# Phase noise at the output by source, L(f) in dBc/Hz, model estimate from schematic block noise\n";
    out << "# f_hz";
    for (NoiseSource source : noise_sources())
        out << " " << noise_source_name(source);
    out << " total\n";
    int intervals = static_cast<int>(std::ceil(std::log10(noise_to_hz / noise_from_hz) * noise_per_decade - 1e-9));
    for (int i = 0; i <= intervals; ++i) {
        double f = noise_from_hz * std::pow(noise_to_hz / noise_from_hz, static_cast<double>(i) / intervals);
        char line[64];
        std::snprintf(line, sizeof line, "%.6g", f);
        out << line;
        for (NoiseSource source : noise_sources()) {
            std::snprintf(line, sizeof line, " %.3f", dbc_per_hz(view.output_psd(source, f)));
            out << line;
        }
        std::snprintf(line, sizeof line, " %.3f\n", dbc_per_hz(view.total_psd(f)));
        out << line;
    }
}

}  // namespace es
