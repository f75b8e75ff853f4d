// Tuning stage noise: the ring's mean level, the stage's noise referred to vctrl, and its fit

#include "tune_noise.hpp"

#include "command.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <ostream>
#include <set>
#include <sstream>

namespace tune_noise {

namespace {

std::string text_of(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

size_t column_of(const NoiseTable& table, const std::string& name)
{
    for (size_t column = 0; column < table.names.size(); ++column)
        if (table.names[column] == name)
            return column;
    throw Error(table.path + ": no column " + name);
}

const std::string prefix = "onoise_";

}  // namespace

// Noise table

NoiseTable read_noise_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open " + path);
    NoiseTable table;
    table.path = path;
    std::string line;
    int line_number = 0;

    // read the vector names
    while (std::getline(file, line)) {
        ++line_number;
        table.names = measure::split_fields(line);
        if (!table.names.empty())
            break;
    }
    if (table.names.empty())
        throw Error(path + ": empty file");
    if (table.names.front() != "frequency")
        throw Error(path + ": first column is '" + table.names.front() + "', not frequency (write it with wr_vecnames)");

    // read the rows; the frequency must rise
    while (std::getline(file, line)) {
        ++line_number;
        std::vector<std::string> fields = measure::split_fields(line);
        if (fields.empty())
            continue;
        std::string where = path + " line " + std::to_string(line_number);
        if (fields.size() != table.names.size())
            throw Error(where + ": " + std::to_string(fields.size()) + " values, expected " +
                        std::to_string(table.names.size()));
        std::vector<double> row(fields.size());
        for (size_t column = 0; column < fields.size(); ++column)
            if (!measure::parse_double(fields[column], row[column]))
                throw Error(where + ": '" + fields[column] + "' is not a number");
        if (!(row.front() > 0.0) || (!table.rows.empty() && !(row.front() > table.rows.back().front())))
            throw Error(where + ": frequency " + fields.front() + " is not positive and rising");
        table.rows.push_back(row);
    }
    if (table.rows.size() < 2)
        throw Error(path + ": fewer than 2 rows of data");
    return table;
}

// Referred spectrum

Spectrum referred_spectrum(const NoiseTable& table, const std::string& instance)
{
    size_t input = column_of(table, "inoise_spectrum");
    size_t output = column_of(table, "onoise_spectrum");

    // Find the device totals: a column whose name, followed by '_', begins another column's name
    std::set<std::string> names;
    for (const std::string& name : table.names)
        if (name.compare(0, prefix.size(), prefix) == 0 && name != "onoise_spectrum")
            names.insert(name);
    std::vector<size_t> totals;
    std::vector<bool> inside;
    const std::string marker = "." + instance + ".";
    for (size_t column = 0; column < table.names.size(); ++column) {
        const std::string& name = table.names[column];
        if (!names.count(name))
            continue;
        auto next = names.upper_bound(name + "_");
        if (next == names.end() || next->compare(0, name.size() + 1, name + "_") != 0)
            continue;
        totals.push_back(column);
        // n.xv2i.nsa: the type letter, then the instance path
        size_t dot = name.find('.', prefix.size());
        inside.push_back(dot != std::string::npos && name.compare(dot, marker.size(), marker) == 0);
    }
    if (totals.empty())
        throw Error(table.path + ": no device noise columns (run .noise with a points-per-summary value)");
    if (std::find(inside.begin(), inside.end(), true) == inside.end())
        throw Error(table.path + ": no device of instance " + instance);

    // Refer each device's output noise to the input: S_in = S_out (inoise / onoise)^2
    Spectrum spectrum;
    for (const std::vector<double>& row : table.rows) {
        double total_out = row[output], total_in = row[input];
        if (!(total_out > 0.0) || !(total_in > 0.0))
            throw Error(table.path + ": no noise at " + text_of(row.front()) + " Hz");
        double sum = 0.0, selected = 0.0;
        double scale = (total_in / total_out) * (total_in / total_out);
        std::vector<Contribution> devices;
        for (size_t index = 0; index < totals.size(); ++index) {
            double power = row[totals[index]] * row[totals[index]];
            sum += power;
            if (inside[index]) {
                selected += power;
                devices.push_back({table.names[totals[index]].substr(prefix.size()), power * scale});
            }
        }
        if (std::fabs(sum / (total_out * total_out) - 1.0) > 0.01)
            throw Error(table.path + ": the device columns give " + text_of(std::sqrt(sum)) + " V/rtHz at " +
                        text_of(row.front()) + " Hz against onoise_spectrum " + text_of(total_out));
        std::sort(devices.begin(), devices.end(),
                  [](const Contribution& a, const Contribution& b) { return a.psd > b.psd; });
        spectrum.freq_hz.push_back(row.front());
        spectrum.psd.push_back(selected * scale);
        spectrum.gain.push_back(total_out / total_in);
        spectrum.devices.push_back(devices);
    }
    return spectrum;
}

// Fit

FlickerFit fit_white_flicker(const Spectrum& spectrum, double f_low, double f_high)
{
    if (!(f_low > 0.0) || !(f_high > f_low))
        throw Error("fit: the band must be 0 < f_low < f_high");

    // Weighted normal equations for W a_i + F b_i = 1, a_i = 1 / S_i, b_i = 1 / (f_i S_i), in units of the
    // first point's S so that the sums stay near 1
    std::vector<double> a, b;
    double unit = 0.0;
    for (size_t i = 0; i < spectrum.freq_hz.size(); ++i) {
        double f = spectrum.freq_hz[i];
        if (f < f_low * (1.0 - 1e-9) || f > f_high * (1.0 + 1e-9))
            continue;
        double s = spectrum.psd[i];
        if (!(s > 0.0) || !std::isfinite(s))
            throw Error("fit: noise " + text_of(s) + " V^2/Hz at " + text_of(f) + " Hz");
        if (unit == 0.0)
            unit = s;
        a.push_back(unit / s);
        b.push_back(unit / (f * s));
    }
    if (a.size() < 10)
        throw Error("fit: " + std::to_string(a.size()) + " points between " + text_of(f_low) + " and " +
                    text_of(f_high) + " Hz, at least 10 needed");
    if (spectrum.freq_hz.front() > f_low * (1.0 + 1e-9) || spectrum.freq_hz.back() < f_high * (1.0 - 1e-9))
        throw Error("fit: the spectrum covers " + text_of(spectrum.freq_hz.front()) + " to " +
                    text_of(spectrum.freq_hz.back()) + " Hz, not " + text_of(f_low) + " to " + text_of(f_high));
    double aa = 0, ab = 0, bb = 0, a1 = 0, b1 = 0;
    for (size_t i = 0; i < a.size(); ++i) {
        aa += a[i] * a[i];
        ab += a[i] * b[i];
        bb += b[i] * b[i];
        a1 += a[i];
        b1 += b[i];
    }
    double det = aa * bb - ab * ab;
    double white = (a1 * bb - b1 * ab) / det;
    double flicker = (aa * b1 - ab * a1) / det;

    // Hold a negative part at zero and refit the other alone
    if (!(det > 0.0) || flicker < 0.0) {
        flicker = 0.0;
        white = a1 / aa;
    } else if (white < 0.0) {
        white = 0.0;
        flicker = b1 / bb;
    }

    FlickerFit fit{white * unit, flicker * unit, 1.0, static_cast<int>(a.size())};
    for (size_t i = 0; i < a.size(); ++i) {
        double ratio = white * a[i] + flicker * b[i];
        fit.worst_ratio = std::max(fit.worst_ratio, std::max(ratio, 1.0 / ratio));
    }
    return fit;
}

// Ring level

RingLevel ring_level(const measure::Waveform& waveform, const std::string& positive, const std::string& negative,
                     double from)
{
    const std::vector<double>& time = waveform.time();
    const std::vector<double>& p = waveform.signal(positive);
    const std::vector<double>& n = waveform.signal(negative);
    std::vector<double> difference(p.size());
    for (size_t i = 0; i < p.size(); ++i)
        difference[i] = p[i] - n[i];

    // Take whole cycles between rising zero crossings of p - n after the start
    std::vector<double> edges;
    for (double edge : measure::find_crossings(time, difference, {0.0, 0.02}, measure::Edge::rising))
        if (edge >= from)
            edges.push_back(edge);
    if (edges.size() < 4)
        throw Error(waveform.path + ": " + std::to_string(edges.size()) + " rising crossings of " + positive + " - " +
                    negative + " after " + text_of(from) + " s, at least 4 needed");
    double start = edges.front(), stop = edges.back();

    // Integrate (p + n) / 2 by trapezoids, the end pieces interpolated
    auto level = [&](size_t i) { return 0.5 * (p[i] + n[i]); };
    auto at = [&](double t) {
        size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
        if (i == 0 || i >= time.size())
            return level(std::min(i, time.size() - 1));
        double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
        return level(i - 1) + fraction * (level(i) - level(i - 1));
    };
    double area = 0.0, previous_t = start, previous_v = at(start);
    for (size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= start || time[i] >= stop)
            continue;
        area += 0.5 * (previous_v + level(i)) * (time[i] - previous_t);
        previous_t = time[i];
        previous_v = level(i);
    }
    area += 0.5 * (previous_v + at(stop)) * (stop - previous_t);

    int cycles = static_cast<int>(edges.size()) - 1;
    return {area / (stop - start), cycles / (stop - start), cycles};
}

// Commands

namespace {

struct Arguments {
    std::string command;
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;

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
};

Arguments parse_arguments(const std::vector<std::string>& args, const std::set<std::string>& valued, size_t files)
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
            if (!arguments.options.emplace(name, args[++index]).second)
                throw Error(arguments.command + ": --" + name + " given twice");
        } else {
            arguments.positional.push_back(word);
        }
    }
    if (arguments.positional.size() != files)
        throw Error(arguments.command + ": expected " + std::to_string(files) + " input file(s), got " +
                    std::to_string(arguments.positional.size()));
    return arguments;
}

// Nearest row to a frequency
size_t row_near(const Spectrum& spectrum, double f)
{
    size_t best = 0;
    for (size_t i = 1; i < spectrum.freq_hz.size(); ++i)
        if (std::fabs(std::log(spectrum.freq_hz[i] / f)) < std::fabs(std::log(spectrum.freq_hz[best] / f)))
            best = i;
    return best;
}

void command_level(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"from", "positive", "negative"}, 1);
    measure::Waveform waveform = measure::read_wrdata(arguments.positional[0]);
    RingLevel level = ring_level(waveform, arguments.text("positive"), arguments.text("negative"),
                                 arguments.number("from"));
    err << "es_tune_noise: ring at " << text_of(level.freq_hz / 1e9) << " GHz over " << level.cycles
        << " cycles, mean level " << text_of(level.mean_v) << " V\n";
    out << "ring_mean_v = " << text_of(level.mean_v) << "\n";
    out << "ring_freq_hz = " << text_of(level.freq_hz) << "\n";
    out << "ring_cycles = " << level.cycles << "\n";
}

void command_fit(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"instance", "vctrl", "from", "to", "record", "spectrum"}, 1);
    NoiseTable table = read_noise_table(arguments.positional[0]);
    Spectrum spectrum = referred_spectrum(table, arguments.text("instance"));
    double f_low = arguments.number("from"), f_high = arguments.number("to"), vctrl = arguments.number("vctrl");
    FlickerFit fit = fit_white_flicker(spectrum, f_low, f_high);

    // Report the largest devices at 1 and 10 MHz
    for (double f : {1e6, 1e7}) {
        size_t row = row_near(spectrum, f);
        err << "es_tune_noise: " << text_of(std::sqrt(spectrum.psd[row]) * 1e9) << " nV/rtHz at "
            << text_of(spectrum.freq_hz[row]) << " Hz, largest (nV/rtHz):";
        for (size_t i = 0; i < std::min<size_t>(6, spectrum.devices[row].size()); ++i)
            err << " " << spectrum.devices[row][i].device << " " << text_of(std::sqrt(spectrum.devices[row][i].psd) * 1e9);
        err << "\n";
    }

    // Write the record
    std::ofstream record(arguments.text("record"));
    record << "# es_vco_v2i noise at the ring's loads, referred to vctrl: S_v(f) = W + F / f. Schematic .noise with\n"
           << "# the BSIM-CMG default noise parameters, fitted from " << text_of(f_low) << " to " << text_of(f_high)
           << " Hz over " << fit.points << " points, worst ratio " << text_of(fit.worst_ratio) << "\n";
    record << "tune_vctrl_v " << text_of(vctrl) << "\n";
    record << "tune_white_v2hz " << text_of(fit.white) << "\n";
    record << "tune_flicker_v2 " << text_of(fit.flicker) << "\n";
    if (!record.flush())
        throw Error("cannot write " + arguments.text("record"));

    // Keep the referred spectrum for plots when asked
    if (arguments.options.count("spectrum")) {
        std::ofstream table(arguments.text("spectrum"));
        table << "frequency psd_v2hz fit_v2hz\n";
        for (size_t i = 0; i < spectrum.freq_hz.size(); ++i)
            table << text_of(spectrum.freq_hz[i]) << " " << text_of(spectrum.psd[i]) << " "
                  << text_of(fit.white + fit.flicker / spectrum.freq_hz[i]) << "\n";
        if (!table.flush())
            throw Error("cannot write " + arguments.text("spectrum"));
    }

    out << "tune_vctrl_v = " << text_of(vctrl) << "\n";
    out << "tune_white_v2hz = " << text_of(fit.white) << "\n";
    out << "tune_flicker_v2 = " << text_of(fit.flicker) << "\n";
    out << "tune_white_nv = " << text_of(std::sqrt(fit.white) * 1e9) << "\n";
    out << "tune_noise_1mhz_nv = " << text_of(std::sqrt(spectrum.psd[row_near(spectrum, 1e6)]) * 1e9) << "\n";
    out << "tune_noise_10mhz_nv = " << text_of(std::sqrt(spectrum.psd[row_near(spectrum, 1e7)]) * 1e9) << "\n";
    out << "tune_fit_worst_ratio = " << text_of(fit.worst_ratio) << "\n";
    out << "tune_gain_ratio_100mhz = "
        << text_of(spectrum.gain[row_near(spectrum, 1e8)] / spectrum.gain[row_near(spectrum, f_low)]) << "\n";
}

const char* usage =
    "usage: es_tune_noise COMMAND ...\n"
    "  level WAVE --from T --positive P --negative N\n"
    "        mean of (P + N) / 2 over whole cycles of P - N after T (wrdata file with time first)\n"
    "  fit NOISE --instance X --vctrl V --from F1 --to F2 --record FILE [--spectrum FILE]\n"
    "        noise of instance X's devices referred to the input, fitted to W + F / f over F1 to F2;\n"
    "        writes the tune record to FILE (NOISE: the noise1 plot by wrdata, with device columns), and the\n"
    "        referred spectrum with its fit to the --spectrum file\n";

}  // namespace

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    static const command::Frame frame = {
        usage,
        {
            {"level", command_level},
            {"fit", command_fit},
        },
        nullptr,
        false,  // an unknown command named without quotes
    };
    return command::run(frame, args, out, err);
}

}  // namespace tune_noise
