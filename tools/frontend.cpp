// Front-end noise records from .noise spectra and edge waveforms

#include "frontend.hpp"

#include "command.hpp"

#include <algorithm>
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

namespace frontend {

namespace {

const double pi = 3.14159265358979323846;

std::string text_of(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

std::string lower_case(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

const std::string device_prefix = "onoise_";

}  // namespace

const std::vector<double>& Spectra::column(const std::string& name) const
{
    for (size_t i = 0; i < names.size(); ++i)
        if (lower_case(names[i]) == lower_case(name))
            return columns[i];
    throw Error(path + ": no column '" + name + "'");
}

// A column is a device's part when its name less a '_' suffix names another column
std::vector<std::string> Spectra::devices() const
{
    std::set<std::string> all;
    for (const std::string& name : names)
        all.insert(lower_case(name));
    std::vector<std::string> found;
    for (const std::string& name : names) {
        std::string lower = lower_case(name);
        if (lower.compare(0, device_prefix.size(), device_prefix) != 0 || lower == "onoise_spectrum")
            continue;
        size_t cut = lower.rfind('_');
        bool part = cut != std::string::npos && cut >= device_prefix.size() && all.count(lower.substr(0, cut));
        if (!part && std::find(found.begin(), found.end(), lower) == found.end())
            found.push_back(lower);
    }
    return found;
}

Spectra read_spectra(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open " + path);
    Spectra spectra;
    spectra.path = path;

    // Read the vector names; the scale may stand twice, once as scale and once as vector
    std::string line;
    int number = 0;
    while (spectra.names.empty() && std::getline(file, line)) {
        ++number;
        spectra.names = measure::split_fields(line);
    }
    if (spectra.names.empty())
        throw Error(path + ": empty file");
    if (lower_case(spectra.names.front()) != "frequency")
        throw Error(path + ": first column is '" + spectra.names.front() + "', not frequency");
    if (spectra.names.size() < 2)
        throw Error(path + ": no spectrum after the frequency");
    spectra.columns.assign(spectra.names.size(), {});

    // Read the rows
    while (std::getline(file, line)) {
        ++number;
        std::vector<std::string> fields = measure::split_fields(line);
        if (fields.empty())
            continue;
        if (fields.size() != spectra.names.size())
            throw Error(path + " line " + std::to_string(number) + ": " + std::to_string(fields.size()) +
                        " values for " + std::to_string(spectra.names.size()) + " columns");
        for (size_t i = 0; i < fields.size(); ++i) {
            double value;
            if (!measure::parse_double(fields[i], value))
                throw Error(path + " line " + std::to_string(number) + ": '" + fields[i] + "' is not a number");
            spectra.columns[i].push_back(value);
        }
    }
    spectra.freq = spectra.columns.front();
    if (spectra.freq.size() < 2)
        throw Error(path + ": fewer than two frequencies");
    for (size_t i = 0; i < spectra.freq.size(); ++i)
        if (!(spectra.freq[i] > 0.0) || (i > 0 && !(spectra.freq[i] > spectra.freq[i - 1])))
            throw Error(path + ": frequencies are not positive and rising");
    return spectra;
}

std::vector<double> total_power(const Spectra& spectra)
{
    std::vector<double> power;
    for (double density : spectra.column("onoise_spectrum"))
        power.push_back(density * density);
    return power;
}

std::vector<double> device_power(const Spectra& spectra, const std::function<bool(const std::string&)>& pick)
{
    std::vector<double> power(spectra.freq.size(), 0.0);
    for (const std::string& device : spectra.devices()) {
        if (!pick(device))
            continue;
        const std::vector<double>& density = spectra.column(device);
        for (size_t i = 0; i < power.size(); ++i)
            power[i] += density[i] * density[i];
    }
    return power;
}

void check_device_sum(const Spectra& spectra, double tolerance)
{
    if (spectra.devices().empty())
        throw Error(spectra.path + ": no device shares (run the noise analysis with pts_per_summary 1)");
    std::vector<double> whole = total_power(spectra);
    std::vector<double> sum = device_power(spectra, [](const std::string&) { return true; });
    for (size_t i = 0; i < whole.size(); ++i)
        if (!(std::fabs(sum[i] - whole[i]) <= tolerance * whole[i]))
            throw Error(spectra.path + ": the device shares add up to " + text_of(sum[i]) + " V^2/Hz at " +
                        text_of(spectra.freq[i]) + " Hz, the whole output noise is " + text_of(whole[i]));
}

WhiteFlicker fit_white_flicker(const std::vector<double>& freq, const std::vector<double>& power, double from,
                               double to)
{
    // Pick the points in the range
    std::vector<double> f, s;
    for (size_t i = 0; i < freq.size(); ++i)
        if (freq[i] >= from * (1.0 - 1e-9) && freq[i] <= to * (1.0 + 1e-9)) {
            if (!(power[i] > 0.0))
                throw Error("noise power " + text_of(power[i]) + " at " + text_of(freq[i]) + " Hz is not positive");
            f.push_back(freq[i]);
            s.push_back(power[i]);
        }
    if (f.size() < 3)
        throw Error("fewer than three points between " + text_of(from) + " and " + text_of(to) + " Hz");

    // Solve the normal equations of sum (W / S + F / (f S) - 1)^2
    double a11 = 0.0, a12 = 0.0, a22 = 0.0, b1 = 0.0, b2 = 0.0;
    for (size_t i = 0; i < f.size(); ++i) {
        double x1 = 1.0 / s[i], x2 = 1.0 / (f[i] * s[i]);
        a11 += x1 * x1;
        a12 += x1 * x2;
        a22 += x2 * x2;
        b1 += x1;
        b2 += x2;
    }
    double det = a11 * a22 - a12 * a12;
    double white = (b1 * a22 - b2 * a12) / det;
    double flicker = (a11 * b2 - a12 * b1) / det;
    if (flicker < 0.0) {
        flicker = 0.0;
        white = b1 / a11;
    } else if (white < 0.0) {
        white = 0.0;
        flicker = b2 / a22;
    }

    // Raise each term where it leads until the form bounds the spectrum: the white term over the points where
    // it is at least the flicker term, the flicker term over the others
    WhiteFlicker fit{white, flicker, 0.0, 0.0, static_cast<int>(f.size())};
    for (size_t i = 0; i < f.size(); ++i) {
        if (white >= flicker / f[i])
            fit.white = std::max(fit.white, s[i] - flicker / f[i]);
        else
            fit.flicker = std::max(fit.flicker, (s[i] - white) * f[i]);
    }
    fit.raised = white > 0.0 ? fit.white / white - 1.0 : 0.0;
    for (size_t i = 0; i < f.size(); ++i)
        fit.worst_pct = std::max(fit.worst_pct, 100.0 * ((fit.white + fit.flicker / f[i]) / s[i] - 1.0));
    return fit;
}

double plateau(const std::vector<double>& freq, const std::vector<double>& power, double tolerance)
{
    if (power.empty() || power.size() != freq.size())
        throw Error("no points for a plateau");
    auto range = std::minmax_element(power.begin(), power.end());
    if (!(*range.first > 0.0) || *range.second > *range.first * (1.0 + tolerance))
        throw Error("noise from " + text_of(*range.first) + " to " + text_of(*range.second) +
                    " V^2/Hz over the sweep is no plateau");
    double sum = 0.0;
    for (double value : power)
        sum += value;
    return sum / power.size();
}

// Power-law pieces: S = S1 (f / f1)^b between neighbouring points
double integrate_power(const std::vector<double>& freq, const std::vector<double>& power, double from, double to)
{
    if (freq.size() != power.size() || freq.size() < 2)
        throw Error("no spectrum to integrate");
    if (!(from >= freq.front() * (1.0 - 1e-9) && to <= freq.back() * (1.0 + 1e-9) && from < to))
        throw Error("integration from " + text_of(from) + " to " + text_of(to) + " Hz leaves the sweep " +
                    text_of(freq.front()) + " to " + text_of(freq.back()) + " Hz");
    double sum = 0.0;
    for (size_t i = 1; i < freq.size(); ++i) {
        double f1 = std::max(freq[i - 1], from), f2 = std::min(freq[i], to);
        if (!(f2 > f1))
            continue;
        if (!(power[i - 1] > 0.0 && power[i] > 0.0))
            throw Error("noise power is not positive near " + text_of(freq[i]) + " Hz");
        double b = std::log(power[i] / power[i - 1]) / std::log(freq[i] / freq[i - 1]);
        double s1 = power[i - 1] * std::pow(f1 / freq[i - 1], b);
        if (std::fabs(b + 1.0) < 1e-9)
            sum += s1 * f1 * std::log(f2 / f1);
        else
            sum += s1 * f1 / (b + 1.0) * (std::pow(f2 / f1, b + 1.0) - 1.0);
    }
    return sum;
}

EdgeShape measure_edge(const std::vector<double>& time, const std::vector<double>& values, double vdd,
                       measure::Edge edge, double after)
{
    bool rising = edge == measure::Edge::rising;
    auto crossing = [&](size_t i, double level) {
        return time[i - 1] + (level - values[i - 1]) * (time[i] - time[i - 1]) / (values[i] - values[i - 1]);
    };
    auto passes = [&](size_t i, double level) {
        return rising ? values[i - 1] < level && values[i] >= level : values[i - 1] > level && values[i] <= level;
    };

    // Find the last mid-supply crossing of this direction after the start
    double middle = 0.5 * vdd;
    size_t at = 0;
    for (size_t i = 1; i < values.size(); ++i)
        if (time[i - 1] >= after && passes(i, middle))
            at = i;
    if (at == 0)
        throw Error(std::string("no ") + (rising ? "rising" : "falling") + " edge after " + text_of(after) + " s");
    EdgeShape shape;
    shape.time = crossing(at, middle);
    shape.slope = std::fabs((values[at] - values[at - 1]) / (time[at] - time[at - 1]));

    // Walk out to the 10 and 90 % crossings on either side
    double start_level = rising ? 0.1 * vdd : 0.9 * vdd, end_level = rising ? 0.9 * vdd : 0.1 * vdd;
    size_t first = at, last = at;
    while (first > 1 && !passes(first, start_level))
        --first;
    while (last + 1 < values.size() && !passes(last, end_level))
        ++last;
    if (!passes(first, start_level) || !passes(last, end_level))
        throw Error("the edge at " + text_of(shape.time) + " s does not span 10 to 90 % of the supply");
    shape.rise_time = crossing(last, end_level) - crossing(first, start_level);
    return shape;
}

StageJitter stage_jitter(const std::vector<double>& freq, const std::vector<double>& power, const EdgeShape& edge)
{
    if (!(edge.slope > 0.0 && edge.rise_time > 0.0))
        throw Error("edge without slope or transition time");
    StageJitter stage;
    stage.low_hz = 1.0 / (2.0 * pi * edge.rise_time);
    stage.sigma_v = std::sqrt(integrate_power(freq, power, stage.low_hz, freq.back()));
    stage.jitter_s = stage.sigma_v / edge.slope;
    return stage;
}

std::vector<Hold> read_holds(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open " + path);
    std::vector<Hold> holds;
    std::string line;
    while (std::getline(file, line)) {
        std::vector<std::string> fields = measure::split_fields(line);
        if (fields.empty() || fields[0] != "threshold")
            continue;
        Hold hold;
        if (fields.size() != 3 || !measure::parse_double(fields[2], hold.value))
            throw Error(path + ": garbled line '" + line + "'");
        hold.name = fields[1];
        holds.push_back(hold);
    }
    if (holds.empty())
        throw Error(path + ": no 'threshold' lines");
    return holds;
}

namespace {

struct Arguments {
    std::string command;
    std::vector<std::string> positional;
    std::multimap<std::string, std::string> options;

    bool has(const std::string& name) const { return options.count(name) > 0; }

    const std::string& text(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            throw Error(command + ": --" + name + " is required");
        return found->second;
    }

    std::vector<std::string> all(const std::string& name) const
    {
        std::vector<std::string> values;
        for (auto range = options.equal_range(name); range.first != range.second; ++range.first)
            values.push_back(range.first->second);
        return values;
    }

    double number(const std::string& name) const
    {
        double value;
        if (!measure::parse_double(text(name), value))
            throw Error(command + ": --" + name + " '" + text(name) + "' is not a number");
        return value;
    }
};

Arguments parse_arguments(const std::vector<std::string>& args, const std::set<std::string>& valued,
                          const std::set<std::string>& repeated = {})
{
    Arguments arguments;
    arguments.command = args.front();
    for (size_t index = 1; index < args.size(); ++index) {
        const std::string& word = args[index];
        if (word.size() > 2 && word.compare(0, 2, "--") == 0) {
            std::string name = word.substr(2);
            if (!valued.count(name))
                throw Error(arguments.command + ": unknown option --" + name);
            if (index + 1 >= args.size())
                throw Error(arguments.command + ": --" + name + " needs a value");
            if (arguments.has(name) && !repeated.count(name))
                throw Error(arguments.command + ": --" + name + " given twice");
            arguments.options.emplace(name, args[++index]);
        } else {
            arguments.positional.push_back(word);
        }
    }
    return arguments;
}

void print_record(std::ostream& out, const std::string& name, double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    out << name << " " << buffer << "\n";
}

// pump SPECTRA --from F --to F --group TEXT: the group's devices are the bias, the rest the pump
void command_pump(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"from", "to", "group"});
    if (arguments.positional.size() != 1)
        throw Error("pump: give one spectra file");
    Spectra spectra = read_spectra(arguments.positional[0]);
    check_device_sum(spectra, 1e-3);
    std::string group = lower_case(arguments.text("group"));
    auto in_group = [&group](const std::string& device) { return device.find(group) != std::string::npos; };
    std::vector<double> bias = device_power(spectra, in_group);
    std::vector<double> pump = device_power(spectra, [&](const std::string& device) { return !in_group(device); });
    int members = 0;
    for (const std::string& device : spectra.devices())
        members += in_group(device);
    if (members == 0)
        throw Error("pump: no device of the group '" + group + "' in " + spectra.path);

    double from = arguments.number("from"), to = arguments.number("to");
    for (const auto& [name, power] : {std::make_pair(std::string("pump"), pump), std::make_pair(std::string("bias"), bias)}) {
        WhiteFlicker fit = fit_white_flicker(spectra.freq, power, from, to);
        err << "frontend: " << name << ": white " << text_of(fit.white) << " A^2/Hz (raised " << text_of(100 * fit.raised)
            << " % to bound the spectrum), flicker " << text_of(fit.flicker) << " A^2, at most " << text_of(fit.worst_pct)
            << " % above the spectrum over " << fit.points << " points\n";
        print_record(out, name + "_white_a2hz", fit.white);
        print_record(out, name + "_flicker_a2", fit.flicker);
    }
}

// resistor SPECTRA --device NAME: the device's own share, a plateau below the filter's corner
void command_resistor(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"device"});
    if (arguments.positional.size() != 1)
        throw Error("resistor: give one spectra file");
    Spectra spectra = read_spectra(arguments.positional[0]);
    check_device_sum(spectra, 1e-3);
    std::string device = device_prefix + lower_case(arguments.text("device"));
    std::vector<double> power = device_power(spectra, [&device](const std::string& name) { return name == device; });
    double level = plateau(spectra.freq, power, 0.01);
    std::vector<double> whole = total_power(spectra);
    err << "frontend: " << device << ": " << text_of(level) << " V^2/Hz, " << text_of(100.0 * level / whole.front())
        << " % of the node's noise at " << text_of(spectra.freq.front()) << " Hz\n";
    print_record(out, "resistor_v2hz", level);
}

// jitter NAME --vdd V --after T --stage NOISE:WAVE:SIGNAL:rise|fall:COUNT ...
void command_jitter(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"vdd", "after", "stage"}, {"stage"});
    if (arguments.positional.size() != 1)
        throw Error("jitter: give the record's name");
    double vdd = arguments.number("vdd"), after = arguments.number("after");
    std::vector<std::string> stages = arguments.all("stage");
    if (stages.empty())
        throw Error("jitter: give at least one --stage");
    double sum = 0.0;
    for (const std::string& stage : stages) {
        std::vector<std::string> parts;
        std::stringstream text(stage);
        for (std::string part; std::getline(text, part, ':');)
            parts.push_back(part);
        double count;
        if (parts.size() != 5 || (parts[3] != "rise" && parts[3] != "fall") || !measure::parse_double(parts[4], count) ||
            count < 1 || count != std::floor(count))
            throw Error("jitter: stage '" + stage + "' is not NOISE:WAVE:SIGNAL:rise|fall:COUNT");
        Spectra spectra = read_spectra(parts[0]);
        measure::Waveform wave = measure::read_wrdata(parts[1]);
        EdgeShape edge = measure_edge(wave.time(), wave.signal(parts[2]), vdd,
                                      parts[3] == "rise" ? measure::Edge::rising : measure::Edge::falling, after);
        StageJitter jitter = stage_jitter(spectra.freq, total_power(spectra), edge);
        err << "frontend: " << parts[2] << " " << parts[3] << ": slope " << text_of(edge.slope * 1e-9)
            << " mV/ps, 10-90 % " << text_of(edge.rise_time * 1e12) << " ps, held noise from "
            << text_of(jitter.low_hz / 1e9) << " GHz " << text_of(jitter.sigma_v * 1e3) << " mV rms: "
            << text_of(jitter.jitter_s * 1e15) << " fs" << (count > 1 ? " x " + text_of(count) + " matched" : "")
            << "\n";
        sum += count * jitter.jitter_s * jitter.jitter_s;
    }
    print_record(out, arguments.positional[0], std::sqrt(sum));
}

// thresholds LOG... --vdd V --tolerance T: every held node within T of half the supply
void command_thresholds(const std::vector<std::string>& args, std::ostream&, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"vdd", "tolerance"});
    if (arguments.positional.empty())
        throw Error("thresholds: give the hold decks' logs");
    double middle = 0.5 * arguments.number("vdd"), tolerance = arguments.number("tolerance");
    for (const std::string& path : arguments.positional)
        for (const Hold& hold : read_holds(path)) {
            if (!(std::fabs(hold.value - middle) <= tolerance))
                throw Error(path + ": " + hold.name + " held at " + text_of(hold.value) + " V, not within " +
                            text_of(tolerance * 1e3) + " mV of " + text_of(middle) + " V");
            err << "frontend: " << hold.name << " held at " << text_of(hold.value) << " V\n";
        }
}

const char* usage =
    "usage: es_frontend COMMAND ...\n"
    "  pump SPECTRA --from F --to F --group TEXT   (pump and bias records; the group's devices are the bias)\n"
    "  resistor SPECTRA --device NAME              (resistor_v2hz from the device's share)\n"
    "  jitter NAME --vdd V --after T --stage NOISE:WAVE:SIGNAL:rise|fall:COUNT ...\n"
    "  thresholds LOG... --vdd V --tolerance T     (held nodes at half the supply)\n"
    "SPECTRA and NOISE are wrdata of a noise plot, WAVE of a transient (wr_singlescale, wr_vecnames).\n"
    "Records are printed as 'name value' lines, progress goes to stderr.\n";

}  // namespace

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    static const command::Frame frame = {
        usage,
        {
            {"pump", command_pump},
            {"resistor", command_resistor},
            {"jitter", command_jitter},
            {"thresholds", command_thresholds},
        },
        "es_frontend",
    };
    return command::run(frame, args, out, err);
}

}  // namespace frontend
