// es_char commands

#include "char.hpp"
#include "command.hpp"
#include "pump.hpp"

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

namespace characterisation {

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
        const std::string& value = text(name);
        errno = 0;
        char* end = nullptr;
        double parsed = std::strtod(value.c_str(), &end);
        if (value.empty() || end != value.c_str() + value.size() || errno == ERANGE || !std::isfinite(parsed))
            throw Error(command + ": --" + name + " '" + value + "' is not a number");
        return parsed;
    }

    double number(const std::string& name, double fallback) const { return has(name) ? number(name) : fallback; }

    const std::string& file() const
    {
        if (positional.empty())
            throw Error(command + ": no input file given");
        return positional.front();
    }
};

Arguments parse_arguments(const std::vector<std::string>& args, const std::set<std::string>& valued)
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
            arguments.options[name] = args[++index];
        } else {
            arguments.positional.push_back(word);
        }
    }
    return arguments;
}

std::string text_of(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

std::string ratio_text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.4f", value);
    return buffer;
}

void print_figures(std::ostream& out, const Figures& figures)
{
    for (const auto& [name, value] : figures.list)
        out << name << " = " << text_of(value) << "\n";
}

std::vector<Record> read_all(const Arguments& arguments)
{
    if (arguments.positional.empty())
        throw Error(arguments.command + ": no record files given");
    std::vector<Record> records;
    for (const std::string& path : arguments.positional) {
        std::vector<Record> more = read_records(path);
        records.insert(records.end(), more.begin(), more.end());
    }
    return records;
}

double level_from(const std::string& path, int wanted)
{
    for (const Record& record : read_records(path))
        if (record.key == "level" && record.values.size() == 3 && record.values[0] == wanted)
            return record.values[1];
    throw Error(path + ": no precharge level " + std::to_string(wanted));
}

// ac data: 'frequency zr zi' with a header row
void read_impedance(const std::string& path, std::vector<double>& freq, std::vector<std::complex<double>>& impedance)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open " + path);
    std::string line;
    int line_number = 0;
    bool header = false;
    while (std::getline(file, line)) {
        ++line_number;
        std::istringstream stream(line);
        std::vector<std::string> fields;
        std::string field;
        while (stream >> field)
            fields.push_back(field);
        if (fields.empty())
            continue;
        std::string where = path + " line " + std::to_string(line_number);
        if (!header) {
            if (fields.size() != 3 || fields[0] != "frequency")
                throw Error(where + ": expected the header 'frequency zr zi'");
            header = true;
            continue;
        }
        if (fields.size() != 3)
            throw Error(where + ": expected 3 values");
        double values[3];
        for (int column = 0; column < 3; ++column) {
            errno = 0;
            char* end = nullptr;
            values[column] = std::strtod(fields[column].c_str(), &end);
            if (end != fields[column].c_str() + fields[column].size() || errno == ERANGE ||
                !std::isfinite(values[column]))
                throw Error(where + ": '" + fields[column] + "' is not a number");
        }
        freq.push_back(values[0]);
        impedance.push_back({values[1], values[2]});
    }
    if (!header)
        throw Error(path + ": empty file");
}

// fdiv rising edges at half the supply
std::vector<double> fdiv_rises(const measure::Waveform& waveform, double vdd)
{
    return measure::find_crossings(waveform.time(), waveform.signal("v(fdiv)"), measure::threshold_at(0.5 * vdd),
                                   measure::Edge::rising);
}

void command_staircase(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(
        args, {"vdd", "levels", "pwl", "schedule", "first-settle", "settle", "window", "edge", "points"});
    const std::string& levels = arguments.text("levels");
    double vdd = arguments.number("vdd");
    double v_lo = level_from(levels, 0);
    double v_mid = level_from(levels, 1);
    double v_hi = level_from(levels, 2);
    std::string which = arguments.has("points") ? arguments.text("points") : "bench";
    if (which != "bench" && which != "read")
        throw Error("staircase: --points must be bench or read, not '" + which + "'");
    std::vector<double> points =
        which == "read" ? read_points(vdd, v_lo, v_mid, v_hi) : staircase_points(vdd, v_lo, v_mid, v_hi);
    // Settle each level 0.5 ns: the tuning amplifier takes some 0.4 ns to leave saturation after the rail-side
    // level at ss. The bench's four levels settle 1.0 ns, since most of their steps are longer and a ring that dies
    // after one must have lost enough swing by the window for the decay check to see it. The 0.75 ns window holds
    // two periods of the slowest band at ss, -40 C.
    double settle = which == "bench" ? 1.0e-9 : 0.5e-9;
    Staircase staircase = make_staircase(points, arguments.number("first-settle", 0.6e-9),
                                         arguments.number("settle", settle), arguments.number("window", 0.75e-9),
                                         arguments.number("edge", 20e-12));

    std::ofstream pwl(arguments.text("pwl"));
    pwl << "* vctrl staircase, written by es_char\nVc vcs 0 " << staircase.pwl << "\n";
    std::ofstream schedule(arguments.text("schedule"));
    schedule << "# vctrl_v from_s to_s\n";
    for (const Level& level : staircase.levels)
        schedule << "level " << text_of(level.vctrl) << " " << text_of(level.from) << " " << text_of(level.to) << "\n";
    if (!pwl || !schedule)
        throw Error("staircase: cannot write " + arguments.text("pwl") + " or " + arguments.text("schedule"));
    err << "es_char: staircase of " << staircase.levels.size() << " levels, " << text_of(staircase.stop * 1e9)
        << " ns\n";
    out << "stop_s = " << text_of(staircase.stop) << "\n";
}

void command_band(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"schedule", "band", "vdd", "divider-from"});
    double band = arguments.number("band");
    if (band != std::floor(band) || band < 0 || band > 15)
        throw Error("band: --band must be a whole number from 0 to 15");
    BandRun run = measure_band(measure::read_wrdata(arguments.file()), read_schedule(arguments.text("schedule")),
                               arguments.number("vdd"), arguments.number("divider-from", 1e-9));
    int b = static_cast<int>(band);
    for (const BandLevel& level : run.levels) {
        out << "vco " << b << " " << text_of(level.vctrl) << " " << text_of(level.freq_hz) << "\n";
        out << "vco_supply " << b << " " << text_of(level.vctrl) << " " << text_of(level.supply_a) << "\n";
        out << "vco_duty " << b << " " << text_of(level.vctrl) << " " << text_of(level.duty_pct) << "\n";
        out << "vco_swing " << b << " " << text_of(level.vctrl) << " " << text_of(level.swing_ratio) << "\n";
        char first[32];
        char second[32];
        std::snprintf(first, sizeof first, "%.1f", 1e3 * level.swing_first_v);
        std::snprintf(second, sizeof second, "%.1f", 1e3 * level.swing_second_v);
        err << "es_char: band " << b << " at " << text_of(level.vctrl) << " V: ";
        if (level.decaying)
            err << "not oscillating, the swing falls from " << first << " to " << second << " mV across the window (ratio "
                << ratio_text(level.swing_ratio) << ", below " << ratio_text(decay_ratio) << ")\n";
        else
            err << text_of(level.freq_hz / 1e9) << " GHz, swing " << first << " then " << second << " mV (ratio "
                << ratio_text(level.swing_ratio) << ")\n";
    }
    for (const DividerEdge& edge : run.divider)
        out << "div_edge " << b << " " << text_of(edge.delay_s) << " " << text_of(edge.high_periods) << "\n";
}

void command_filter(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {});
    std::vector<double> freq;
    std::vector<std::complex<double>> impedance;
    read_impedance(arguments.file(), freq, impedance);
    FilterFit fit = fit_filter(freq, impedance);
    err << "es_char: filter fit over " << freq.size() << " frequencies, worst error " << text_of(fit.worst_error_pct)
        << " %\n";
    if (fit.worst_error_pct > 2.0)
        throw Error("filter: the R-C1-C2 fit misses the impedance by " + text_of(fit.worst_error_pct) + " %");
    out << "lf_r_ohm " << text_of(fit.r_ohm) << "\n";
    out << "lf_c1_f " << text_of(fit.c1_f) << "\n";
    out << "lf_c2_f " << text_of(fit.c2_f) << "\n";
    out << "lf_fit_error_pct " << text_of(fit.worst_error_pct) << "\n";
}

void command_settle(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"sig", "from", "levels", "level", "fraction"});
    measure::Waveform waveform = measure::read_wrdata(arguments.file());
    double level = arguments.number("level");
    if (level != 0 && level != 1 && level != 2)
        throw Error("settle: --level must be 0, 1 or 2");
    double final_v = level_from(arguments.text("levels"), static_cast<int>(level));
    Settling settling = measure_settling(waveform.time(), waveform.signal(arguments.text("sig")),
                                         arguments.number("from"), final_v, arguments.number("fraction", 0.01));
    err << "es_char: precharge step of " << text_of(settling.step_v) << " V, equivalent time constant "
        << text_of(settling.tau_s * 1e9) << " ns\n";
    out << "pre_tau_s " << text_of(settling.tau_s) << "\n";
}

void command_pfd(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"vdd", "skip", "ref", "fb", "up", "dn"});
    double skip = arguments.number("skip", 2);
    if (skip != std::floor(skip) || skip < 0)
        throw Error("pfd: --skip must be a whole number");
    PfdTiming timing = measure_pfd(measure::read_wrdata(arguments.file()), arguments.text("ref"),
                                   arguments.text("fb"), arguments.text("up"), arguments.text("dn"),
                                   arguments.number("vdd"), static_cast<int>(skip));
    err << "es_char: PFD over " << timing.cycles << " cycles\n";
    out << "pfd_reset_s " << text_of(timing.reset_s) << "\n";
    out << "pfd_delay_s " << text_of(timing.delay_s) << "\n";
}

void command_assemble(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"corner", "vdd", "temp", "rfac", "cfac", "fref", "out", "bands"});
    Conditions conditions{arguments.text("corner"), arguments.number("vdd"),  arguments.number("temp"),
                          arguments.number("rfac"),   arguments.number("cfac"), arguments.number("fref")};
    std::string bands = arguments.has("bands") ? arguments.text("bands") : "all";
    if (bands != "all" && bands != "measured")
        throw Error("assemble: --bands must be all or measured, not '" + bands + "'");
    std::ostringstream params;
    Figures figures = assemble_parameters(read_all(arguments), conditions, bands == "measured", params, err);

    // write the file only once every check has passed
    std::ofstream file(arguments.text("out"));
    file << params.str();
    if (!file)
        throw Error("assemble: cannot write " + arguments.text("out"));
    err << "es_char: wrote " << arguments.text("out") << "\n";
    print_figures(out, figures);
}

void command_window(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"vdd", "div-fmax-ghz"});
    print_figures(out, oscillator_window(read_all(arguments), arguments.number("vdd"),
                                         arguments.number("div-fmax-ghz"), err));
}

// divider verdict: from the third fdiv edge on, every period is the modulus within a quarter of a ck period, and
// the half-cycle tap fdivh is clean in each
void command_divider(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"modulus", "fin", "vdd"});
    double modulus = arguments.number("modulus");
    double fin = arguments.number("fin");
    double vdd = arguments.number("vdd");
    if (modulus != std::floor(modulus) || modulus < 2 || modulus > 31 || !(fin > 0.0) || !(vdd > 0.0))
        throw Error("divider: --modulus must be a whole number of 2 to 31, --fin and --vdd positive");
    measure::Waveform waveform = measure::read_wrdata(arguments.file());
    std::vector<double> edges = fdiv_rises(waveform, vdd);
    const std::vector<double>& tap = waveform.signal("v(fdivh)");
    int periods = 0;
    int wrong = 0;
    for (size_t edge = 3; edge < edges.size(); ++edge) {
        double length = (edges[edge] - edges[edge - 1]) * fin;
        ++periods;
        if (std::fabs(length - modulus) > 0.25)
            ++wrong;
    }
    int glitches = 0;
    if (periods > 0) {
        std::vector<double> bounds(edges.begin() + 2, edges.end());
        std::vector<int> moduli(bounds.size() - 1, static_cast<int>(modulus));
        for (const TapCycle& cycle : tap_cycles(waveform.time(), tap, vdd, bounds, moduli))
            glitches += cycle.clean ? 0 : 1;
    }
    err << "es_char: divider " << periods << " periods, " << wrong << " wrong, " << glitches << " tap glitches\n";
    out << "div_periods = " << periods << "\n";
    out << "div_wrong = " << wrong << "\n";
    out << "div_tap_glitches = " << glitches << "\n";
    out << "div_pass = " << (periods >= 3 && wrong == 0 && glitches == 0 ? 1 : 0) << "\n";
}

// one divider run: input period, stop time of 5.2 moduli and 24 periods, time step; and the frequency ladder
void command_divider_plan(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"start-ghz", "ratio", "rung", "modulus", "steps-per-cycle"});
    double start = arguments.number("start-ghz");
    double ratio = arguments.number("ratio");
    double rung = arguments.number("rung");
    double modulus = arguments.number("modulus");
    double steps = arguments.number("steps-per-cycle");
    if (!(start > 0.0 && ratio >= 1.0 && rung == std::floor(rung) && std::fabs(rung) <= 50 && modulus >= 2 &&
          modulus == std::floor(modulus) && steps >= 10))
        throw Error("divider-plan: needs a positive start, a ratio of at least 1, a whole rung, a whole modulus of at "
                    "least 2 and at least 10 steps a cycle");
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.3f", start * std::pow(ratio, rung));
    double fghz = std::strtod(buffer, nullptr);
    double period = 1e-9 / fghz;
    err << "es_char: divider run at " << buffer << " GHz, modulus " << modulus << "\n";
    out << "fghz = " << buffer << "\n";
    out << "tin_s = " << text_of(period) << "\n";
    out << "stop_s = " << text_of(period * (5.2 * modulus + 24)) << "\n";
    out << "step_s = " << text_of(period / steps) << "\n";
}

void command_lf(const std::vector<std::string>& args, std::ostream& out, std::ostream&)
{
    Arguments arguments = parse_arguments(args, {"vdd"});
    print_figures(out, lf_figures(read_measures(arguments.file()), arguments.number("vdd")));
}

void command_refstop(const std::vector<std::string>& args, std::ostream& out, std::ostream&)
{
    Arguments arguments = parse_arguments(args, {"kvco", "fout"});
    print_figures(out, refstop_figures(read_measures(arguments.file()), arguments.number("kvco"),
                                       arguments.number("fout")));
}

// a transient that ngspice cut short still exits 0 on ASAP7
void command_reached(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"stop"});
    double stop = arguments.number("stop");
    measure::Waveform waveform = measure::read_wrdata(arguments.file());
    double last = waveform.time().back();
    if (!(last >= stop * (1.0 - 1e-6)))
        throw Error(arguments.file() + ": run ends at " + text_of(last) + " s, before its stop time " +
                    text_of(stop) + " s");
    err << "es_char: " << arguments.file() << " reaches " << text_of(last) << " s\n";
    out << "reached_s = " << text_of(last) << "\n";
}

// Pump bench

// comma-separated numbers
std::vector<double> number_list(const std::string& command, const std::string& name, const std::string& text)
{
    std::vector<double> values;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ',')) {
        double value;
        if (!measure::parse_double(item, value))
            throw Error(command + ": --" + name + " item '" + item + "' is not a number");
        values.push_back(value);
    }
    if (values.empty())
        throw Error(command + ": --" + name + " is empty");
    return values;
}

int whole_number(const Arguments& arguments, const std::string& name)
{
    double value = arguments.number(name);
    if (value != std::floor(value) || std::fabs(value) > 1e9)
        throw Error(arguments.command + ": --" + name + " must be a whole number");
    return static_cast<int>(value);
}

void write_text(const std::string& path, const std::string& text, const std::string& command)
{
    std::ofstream file(path);
    file << text;
    if (!file)
        throw Error(command + ": cannot write " + path);
}

// Divider's half-cycle tap

// the tap run's p sources and plan, from a run at the first modulus alone
void command_tap_plan(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"moduli", "fin", "vdd", "sources", "plan"});
    std::vector<int> moduli;
    for (double value : number_list("tap-plan", "moduli", arguments.text("moduli"))) {
        if (value != std::floor(value))
            throw Error("tap-plan: modulus " + text_of(value) + " is not whole");
        moduli.push_back(static_cast<int>(value));
    }
    double vdd = arguments.number("vdd");
    measure::Waveform waveform = measure::read_wrdata(arguments.file());
    TapPlan plan = plan_tap_run(fdiv_rises(waveform, vdd), moduli, arguments.number("fin"), vdd);
    write_text(arguments.text("sources"), "* p bits of the tap run, written by es_char\n" + plan.sources, "tap-plan");
    std::string list;
    for (int modulus : plan.moduli)
        list += " " + std::to_string(modulus);
    write_text(arguments.text("plan"), "tap_first_rise_s " + text_of(plan.first_rise_s) + "\ntap_moduli" + list + "\n",
               "tap-plan");
    err << "es_char: tap run of " << plan.moduli.size() << " cycles:" << list << "\n";
    out << "stop_s = " << text_of(plan.stop_s) << "\n";
}

// the tap's place in each planned cycle and its glitches; a cycle of another length than planned fails
void command_tap(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"plan", "fin", "vdd"});
    double fin = arguments.number("fin");
    double vdd = arguments.number("vdd");
    if (!(fin > 0.0) || !(vdd > 0.0))
        throw Error("tap: --fin and --vdd must be positive");
    double first = -1.0;
    std::vector<int> moduli;
    for (const Record& record : read_records(arguments.text("plan"))) {
        if (record.key == "tap_first_rise_s" && record.values.size() == 1)
            first = record.values[0];
        else if (record.key == "tap_moduli" && !record.values.empty())
            for (double value : record.values) {
                if (value != std::floor(value) || value < 2 || value > 31)
                    throw Error(record.where + ": modulus " + text_of(value) + " is not a whole 2 to 31");
                moduli.push_back(static_cast<int>(value));
            }
        else
            throw Error(record.where + ": expected 'tap_first_rise_s T' or 'tap_moduli N...'");
    }
    if (first < 0.0 || moduli.empty())
        throw Error("tap: " + arguments.text("plan") + " lacks tap_first_rise_s or tap_moduli");

    measure::Waveform waveform = measure::read_wrdata(arguments.file());
    std::vector<double> edges = fdiv_rises(waveform, vdd);
    auto start = std::find_if(edges.begin(), edges.end(), [&](double edge) { return edge > first - 0.5 / fin; });
    if (start == edges.end() || std::fabs(*start - first) > 0.5 / fin)
        throw Error("tap: no fdiv rise within half an input period of the planned " + text_of(first) + " s");
    if (edges.end() - start < static_cast<long>(moduli.size()) + 1)
        throw Error("tap: the run ends after " + std::to_string(edges.end() - start - 1) + " of " +
                    std::to_string(moduli.size()) + " planned cycles");
    std::vector<double> bounds(start, start + moduli.size() + 1);
    for (size_t cycle = 0; cycle < moduli.size(); ++cycle) {
        double length = (bounds[cycle + 1] - bounds[cycle]) * fin;
        if (std::fabs(length - moduli[cycle]) > 0.25)
            throw Error("tap: planned cycle " + std::to_string(cycle) + " is " + text_of(length) +
                        " input periods, not " + std::to_string(moduli[cycle]) + ": the divider missed its modulus");
    }

    std::vector<TapCycle> cycles = tap_cycles(waveform.time(), waveform.signal("v(fdivh)"), vdd, bounds, moduli);
    std::map<int, std::pair<double, double>> by_modulus;
    for (const TapCycle& cycle : cycles) {
        if (cycle.fraction < 0.0)
            continue;
        auto place = by_modulus.insert({cycle.modulus, {cycle.fraction, cycle.fraction}}).first;
        place->second.first = std::min(place->second.first, cycle.fraction);
        place->second.second = std::max(place->second.second, cycle.fraction);
    }
    for (const auto& [modulus, range] : by_modulus)
        err << "es_char: tap at modulus " << modulus << ": " << ratio_text(range.first) << " to "
            << ratio_text(range.second) << " of the cycle\n";
    TapFigures figures = tap_figures(cycles);
    out << "div_tap_cycles = " << figures.cycles << "\n";
    out << "div_tap_min_frac = " << ratio_text(figures.min_fraction) << "\n";
    out << "div_tap_max_frac = " << ratio_text(figures.max_fraction) << "\n";
    out << "div_tap_glitches = " << figures.glitches << "\n";
}

void command_mismatch(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"out", "seed", "sigma-mv", "copy"});
    MismatchOptions options;
    if (arguments.has("seed")) {
        int seed = whole_number(arguments, "seed");
        if (seed < 0)
            throw Error("mismatch: --seed must not be negative");
        options.seeded = true;
        options.seed = static_cast<std::uint64_t>(seed);
        options.sigma_v = 1e-3 * arguments.number("sigma-mv");
    } else if (arguments.has("sigma-mv")) {
        throw Error("mismatch: --sigma-mv without --seed");
    }
    if (arguments.has("copy")) {
        std::stringstream stream(arguments.text("copy"));
        std::string item;
        while (std::getline(stream, item, ',')) {
            std::string::size_type equals = item.find('=');
            if (equals == std::string::npos || equals == 0 || equals + 1 == item.size())
                throw Error("mismatch: --copy takes CELL=NEW, not '" + item + "'");
            options.copies.push_back({item.substr(0, equals), item.substr(equals + 1)});
        }
    }
    std::ifstream file(arguments.file());
    if (!file)
        throw Error("mismatch: cannot open " + arguments.file());
    std::stringstream text;
    text << file.rdbuf();
    MismatchSummary summary;
    std::string result = apply_mismatch(text.str(), arguments.file(), options, summary);
    write_text(arguments.text("out"), result, "mismatch");
    if (options.seeded)
        err << "es_char: seed " << options.seed << ": " << summary.devices << " devices, sigma "
            << text_of(1e3 * options.sigma_v) << " mV / sqrt(nfin), largest " << text_of(1e3 * summary.largest_v)
            << " mV\n";
    else
        err << "es_char: " << summary.devices << " devices, no mismatch\n";
    out << "mismatch_devices = " << summary.devices << "\n";
}

void command_clocks(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments =
        parse_arguments(args, {"vdd", "period", "first", "release", "edge", "offsets", "second", "out", "schedule"});
    ClockPlan plan;
    plan.vdd = arguments.number("vdd");
    plan.period = arguments.number("period");
    plan.first = arguments.number("first", plan.first);
    plan.release = arguments.number("release", plan.release);
    plan.edge = arguments.number("edge", plan.edge);
    plan.offsets = number_list("clocks", "offsets", arguments.text("offsets"));
    if (arguments.has("second"))
        plan.second = number_list("clocks", "second", arguments.text("second"));
    write_text(arguments.text("out"), clock_sources(plan), "clocks");
    write_text(arguments.text("schedule"), clock_schedule(plan), "clocks");
    // Stop once the last cycle's window has closed
    double stop = plan.first + plan.offsets.size() * plan.period - 0.5 * plan.period + 0.1 * plan.period;
    err << "es_char: " << plan.offsets.size() << " cycles" << (plan.second.empty() ? "" : " on two fb sources")
        << ", stop at " << text_of(stop * 1e9) << " ns\n";
    out << "stop_s = " << text_of(stop) << "\n";
}

void command_cycles(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(
        args, {"schedule", "column", "ref", "fb", "current", "vdd", "period", "pair", "up", "dn", "index-from"});
    CycleNames names{arguments.text("ref"), arguments.text("fb"), arguments.text("current"), "", "", "", ""};
    if (arguments.has("pair")) {
        std::string pair = arguments.text("pair");
        std::string::size_type comma = pair.find(',');
        if (comma == std::string::npos || comma == 0 || comma + 1 == pair.size())
            throw Error("cycles: --pair takes two signal names, A,B");
        names.first = pair.substr(0, comma);
        names.second = pair.substr(comma + 1);
    }
    if (arguments.has("up") || arguments.has("dn")) {
        names.up = arguments.text("up");
        names.dn = arguments.text("dn");
    }
    int column = arguments.has("column") ? whole_number(arguments, "column") : 1;
    std::vector<CycleExtras> extras;
    std::vector<Cycle> cycles =
        measure_cycles(measure::read_wrdata(arguments.file()), read_cycle_schedule(arguments.text("schedule"), column),
                       names, arguments.number("vdd"), arguments.number("period"), &extras);
    // Number the cycles after those of another run, so that both can be read together
    int index_from = arguments.has("index-from") ? whole_number(arguments, "index-from") : 0;
    if (index_from < 0)
        throw Error("cycles: --index-from must not be negative");
    char line[200];
    for (size_t index = 0; index < cycles.size(); ++index) {
        Cycle& cycle = cycles[index];
        cycle.index += index_from;
        std::snprintf(line, sizeof line, "cycle %d %.9e %.6e %.6e %.6e\n", cycle.index, cycle.ref_s, cycle.phase_s,
                      cycle.charge_c, cycle.offset_s);
        out << line;
        if (!names.first.empty()) {
            std::snprintf(line, sizeof line, "pair %d %.6e %.6e\n", cycle.index, extras[index].largest_difference_v,
                          extras[index].start_difference_v);
            out << line;
        }
        if (!names.up.empty()) {
            std::snprintf(line, sizeof line, "width %d %.6e %.6e\n", cycle.index, extras[index].up_width_s,
                          extras[index].dn_width_s);
            out << line;
        }
        err << "es_char: cycle " << cycle.index << ": phase " << text_of(1e12 * cycle.phase_s) << " ps, charge "
            << text_of(1e15 * cycle.charge_c) << " fC\n";
    }
}

void command_zero(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"slope", "cycles", "tolerance", "max-step", "range"});
    std::vector<Cycle> cycles = cycles_from_records(read_all(arguments));
    if (arguments.has("cycles")) {
        std::vector<Cycle> chosen;
        for (double index : number_list("zero", "cycles", arguments.text("cycles"))) {
            auto found = std::find_if(cycles.begin(), cycles.end(),
                                      [&](const Cycle& cycle) { return cycle.index == index; });
            if (found == cycles.end())
                throw Error("zero: no cycle " + text_of(index));
            chosen.push_back(*found);
        }
        cycles = chosen;
    }
    Zero zero{};
    if (arguments.has("slope")) {
        if (cycles.size() != 1)
            throw Error("zero: --slope takes exactly one cycle, got " + std::to_string(cycles.size()));
        zero = zero_charge(cycles.front(), arguments.number("slope"));
    } else {
        zero = zero_charge(cycles);
    }
    // The step from the cycle nearest zero charge, at most --max-step, and whether it lies within the tolerance
    const Cycle* nearest = &cycles.front();
    for (const Cycle& cycle : cycles)
        if (std::fabs(cycle.charge_c) < std::fabs(nearest->charge_c))
            nearest = &cycle;
    double step = zero.phase_s - nearest->phase_s;
    if (arguments.has("max-step")) {
        double limit = arguments.number("max-step");
        if (!(limit > 0.0))
            throw Error("zero: --max-step must be positive");
        if (std::fabs(step) > limit) {
            double cut = std::copysign(limit, step) - step;
            zero.phase_s += cut;
            zero.offset_s += cut;
            step += cut;
            err << "es_char: step cut to " << text_of(1e12 * step) << " ps\n";
        }
    }
    // Keep the next run's source offset inside the clocks' reach
    if (arguments.has("range")) {
        double range = arguments.number("range");
        if (!(range > 0.0))
            throw Error("zero: --range must be positive");
        if (std::fabs(zero.offset_s) > range) {
            double cut = std::copysign(range, zero.offset_s) - zero.offset_s;
            zero.offset_s += cut;
            zero.phase_s += cut;
            step += cut;
            err << "es_char: offset held at " << text_of(1e12 * zero.offset_s) << " ps\n";
        }
    }
    err << "es_char: zero charge at " << text_of(1e12 * zero.phase_s) << " ps ("
        << (zero.bracketed ? "between two cycles" : "extrapolated") << ")\n";
    out << "zero_phase_s = " << text_of(zero.phase_s) << "\n";
    out << "zero_offset_s = " << text_of(zero.offset_s) << "\n";
    out << "zero_slope_c_per_s = " << text_of(zero.slope_c_per_s) << "\n";
    out << "zero_bracketed = " << (zero.bracketed ? 1 : 0) << "\n";
    out << "zero_step_s = " << text_of(step) << "\n";
    if (arguments.has("tolerance"))
        out << "zero_within = " << (std::fabs(step) <= arguments.number("tolerance") ? 1 : 0) << "\n";
}

void command_gain(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"icp-up", "icp-dn", "from", "to", "zero"});
    Gain gain = dynamic_gain(cycles_from_records(read_all(arguments)), arguments.number("icp-up"),
                             arguments.number("icp-dn"), arguments.number("from", 20e-12),
                             arguments.number("to", 150e-12), arguments.number("zero", 0.0));
    err << "es_char: dynamic gain over " << gain.up.points << " UP and " << gain.dn.points << " DN cycles\n";
    out << "pump_gain_up = " << text_of(gain.gain_up) << "\n";
    out << "pump_gain_dn = " << text_of(gain.gain_dn) << "\n";
    out << "pump_intercept_up_fc = " << text_of(1e15 * gain.up.intercept) << "\n";
    out << "pump_intercept_dn_fc = " << text_of(1e15 * gain.dn.intercept) << "\n";
    out << "pump_gain_fit_fc = " << text_of(1e15 * std::max(gain.up.worst_residual, gain.dn.worst_residual)) << "\n";
}

void command_ripple(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Arguments arguments = parse_arguments(args, {"sig", "freq", "from", "cycles"});
    int cycles = whole_number(arguments, "cycles");
    measure::Waveform waveform = measure::read_wrdata(arguments.file());
    Ripple ripple = fourier_component(waveform.time(), waveform.signal(arguments.text("sig")),
                                      arguments.number("freq"), arguments.number("from"), cycles);
    err << "es_char: " << cycles << " cycles of " << arguments.text("sig") << " from " << arguments.text("from")
        << " s\n";
    out << "ripple_uv = " << text_of(1e6 * ripple.amplitude) << "\n";
    out << "ripple_mean_v = " << text_of(ripple.mean) << "\n";
    out << "ripple_drift_uv_per_cycle = " << text_of(1e6 * ripple.drift_per_s / arguments.number("freq")) << "\n";
}

void command_spur(const std::vector<std::string>& args, std::ostream& out, std::ostream&)
{
    Arguments arguments = parse_arguments(args, {"kvco", "ripple", "fref"});
    out << "spur_dbc = "
        << text_of(spur_dbc(arguments.number("kvco"), arguments.number("ripple"), arguments.number("fref"))) << "\n";
}

void command_icp(const std::vector<std::string>& args, std::ostream& out, std::ostream&)
{
    Arguments arguments = parse_arguments(args, {"vmid", "code", "vctrl"});
    PumpTable table = read_pump_table(read_all(arguments));
    print_figures(out, pump_table_figures(table, arguments.number("vmid")));
    if (arguments.has("code") || arguments.has("vctrl")) {
        auto [up, down] = pump_current(table, whole_number(arguments, "code"), arguments.number("vctrl"));
        out << "icp_up_a = " << text_of(up) << "\n";
        out << "icp_dn_a = " << text_of(down) << "\n";
    }
}

void command_idle(const std::vector<std::string>& args, std::ostream& out, std::ostream&)
{
    Arguments arguments = parse_arguments(args, {});
    print_figures(out, idle_figures(read_all(arguments)));
}

void command_worst(const std::vector<std::string>& args, std::ostream& out, std::ostream&)
{
    Arguments arguments = parse_arguments(args, {});
    print_figures(out, worst_phase_error(read_all(arguments)));
}

void command_pulse(const std::vector<std::string>& args, std::ostream& out, std::ostream&)
{
    Arguments arguments = parse_arguments(args, {"icp-up", "icp-dn", "base", "up-cycle", "dn-cycle", "after"});
    print_figures(out, pulse_figures(read_all(arguments), arguments.number("icp-up"), arguments.number("icp-dn"),
                                     whole_number(arguments, "base"), whole_number(arguments, "up-cycle"),
                                     whole_number(arguments, "dn-cycle"), whole_number(arguments, "after")));
}

void command_delvtrand(const std::vector<std::string>& args, std::ostream& out, std::ostream&)
{
    Arguments arguments = parse_arguments(args, {});
    print_figures(out, delvtrand_figures(read_measures(arguments.file())));
}

const char* usage =
    "usage: es_char COMMAND [FILES] [options]\n"
    "  staircase --vdd V --levels RECORDS --pwl FILE --schedule FILE [--points bench|read]\n"
    "  band      WAVE --schedule FILE --band B --vdd V [--divider-from T]   (WAVE with v(ckp) and v(ckn))\n"
    "  filter    AC_FILE\n"
    "  settle    WAVE --sig NAME --from T --levels RECORDS --level S [--fraction F]\n"
    "  pfd       WAVE --vdd V --ref NAME --fb NAME --up NAME --dn NAME [--skip K]\n"
    "  assemble  RECORDS... --corner C --vdd V --temp T --rfac R --cfac C --fref F --out PARAMS\n"
    "            [--bands all|measured]   (measured: bands without records are named unmeasured)\n"
    "  window    RECORDS... --vdd V --div-fmax-ghz F\n"
    "  divider   WAVE --modulus N --fin HZ --vdd V   (WAVE with v(fdiv) and v(fdivh))\n"
    "  tap-plan  WAVE --moduli N,... --fin HZ --vdd V --sources FILE --plan FILE   (WAVE: the first modulus alone)\n"
    "  tap       WAVE --plan FILE --fin HZ --vdd V   (WAVE with v(fdiv) and v(fdivh))\n"
    "  reached   WAVE --stop T\n"
    "  lf        LOG --vdd V        (lf bench figures from its .meas results)\n"
    "  refstop   LOG --kvco HZ_PER_V --fout HZ   (refstop bench figures from its .meas results)\n"
    "  divider-plan --start-ghz F --ratio R --rung K --modulus N --steps-per-cycle S\n"
    "pump bench:\n"
    "  mismatch  NETLIST --out FILE [--seed N --sigma-mv S] [--copy CELL=NEW,...]\n"
    "  clocks    --vdd V --period T --offsets S,... [--second S,...] [--first T --release T --edge T]\n"
    "            --out FILE --schedule FILE\n"
    "  cycles    WAVE --schedule FILE [--column 1|2] --ref NAME --fb NAME --current NAME --vdd V --period T\n"
    "            [--pair A,B] [--up NAME --dn NAME] [--index-from K]\n"
    "  zero      RECORDS [--cycles K,...] [--slope C_PER_S] [--tolerance S] [--max-step S] [--range S]\n"
    "  gain      RECORDS --icp-up A --icp-dn A [--from S --to S] [--zero S]   (phase error from S)\n"
    "  ripple    WAVE --sig NAME --freq F --from T --cycles N\n"
    "  spur      --kvco HZ_PER_V --ripple V --fref F\n"
    "  icp       RECORDS --vmid V [--code K --vctrl V]\n"
    "  idle      RECORDS            ('idle VCTRL I' and 'leak VCTRL I' lines)\n"
    "  worst     RECORDS            ('spe_reset SEED S' and 'spe_trim SEED S' lines)\n"
    "  pulse     RECORDS --icp-up A --icp-dn A --base K --up-cycle K --dn-cycle K --after N\n"
    "  delvtrand LOG\n"
    "WAVE is ngspice wrdata output (wr_singlescale, wr_vecnames); RECORDS hold 'key value...' lines.\n";

}  // namespace

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    static const command::Frame frame = {
        usage,
        {
            {"staircase", command_staircase},
            {"band", command_band},
            {"filter", command_filter},
            {"settle", command_settle},
            {"pfd", command_pfd},
            {"assemble", command_assemble},
            {"window", command_window},
            {"divider", command_divider},
            {"tap-plan", command_tap_plan},
            {"tap", command_tap},
            {"divider-plan", command_divider_plan},
            {"lf", command_lf},
            {"refstop", command_refstop},
            {"reached", command_reached},
            {"mismatch", command_mismatch},
            {"clocks", command_clocks},
            {"cycles", command_cycles},
            {"zero", command_zero},
            {"gain", command_gain},
            {"ripple", command_ripple},
            {"spur", command_spur},
            {"icp", command_icp},
            {"idle", command_idle},
            {"worst", command_worst},
            {"pulse", command_pulse},
            {"delvtrand", command_delvtrand},
        },
    };
    return command::run(frame, args, out, err);
}

}  // namespace characterisation
