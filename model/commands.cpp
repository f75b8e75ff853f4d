// es_model commands

#include "commands.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "linear.hpp"
#include "params.hpp"
#include "phase_file.hpp"
#include "step_response.hpp"
#include "trace.hpp"
#include "vco.hpp"

namespace es {

namespace {

double parse_number(const std::string& name, const std::string& text)
{
    size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value))
        throw std::runtime_error("--" + name + ": '" + text + "' is not a number");
    return value;
}

const char* usage =
    "usage: es_model COMMAND ...\n"
    "  calibrate PARAMS --ratio N [--spread PCT]\n"
    "  step PARAMS --band B --trim K --ratio N --vctrl V --vc1 V (--step-ps X | --tref S) --cycles C\n"
    "       [--release S] [--preset V] [--out FILE]\n"
    "  agree [PARAMS] MODEL_PHASE TRANSISTOR_PHASE\n"
    "  linear PARAMS --band B --trim K --ratio N\n"
    "  bench PARAMS [--sweep-step DN] [--noise RECORDS [--noise-out SPECTRA]]\n"
    "  trace PARAMS --ratio N [--spread PCT] [--spread-at-us T] [--stop-us T] --out FILE\n"
    "  bands PARAMS --from A --to B\n"
    "Phase files hold 'cycle INDEX REF_TIME_S ERROR_PS' lines (fdiv edge minus ref edge), as es_measure phase\n"
    "writes them. Figures are printed as 'name = number', progress goes to stderr.\n";

int command_step(const Arguments& arguments, std::ostream& out, std::ostream& err)
{
    if (arguments.positional.size() != 1)
        throw std::runtime_error("step: give one parameter file");
    Params params = read_params(arguments.positional[0]);
    StepSetup setup;
    setup.band = arguments.whole("band");
    setup.trim = arguments.whole("trim");
    setup.ratio = arguments.number("ratio");
    setup.vctrl = arguments.number("vctrl");
    setup.vc1 = arguments.number("vc1");
    setup.cycles = arguments.whole("cycles");
    setup.release_s = arguments.number("release", setup.release_s);
    if (arguments.has("tref"))
        setup.first_ref_s = arguments.number("tref");
    else
        setup.step_ps = arguments.number("step-ps");
    if (setup.band < 0 || setup.band >= band_count || setup.trim < 0 || setup.trim >= trim_count)
        throw std::runtime_error("step: band or trim out of range");

    // Move the start by the model's lock point against the transistor run's preset, so that both start at
    // their own lock frequency
    if (arguments.has("preset")) {
        double lock = lock_vctrl(params, setup.band, setup.ratio * params.fref_hz);
        double shift = lock - arguments.number("preset");
        setup.vctrl += shift;
        setup.vc1 += shift;
        err << "step: model lock point " << lock << " V, preset " << arguments.number("preset") << " V: start moved by "
            << shift * 1e3 << " mV\n";
    }
    if (setup.cycles < 5)
        throw std::runtime_error("step: --cycles must be at least 5");
    err << "step: band " << setup.band << ", trim " << setup.trim << ", N " << setup.ratio << ", vctrl "
        << setup.vctrl << " V, C1 node " << setup.vc1 << " V\n";
    std::vector<PhaseCycle> cycles = step_response(params, setup, err);

    std::ostringstream text;
    write_phase_cycles(text, cycles);
    double start = std::fabs(cycles.front().error_ps), end = 0.0;
    for (size_t i = cycles.size() >= 5 ? cycles.size() - 5 : 0; i < cycles.size(); ++i)
        end = std::max(end, std::fabs(cycles[i].error_ps));
    print_figure(text, "start_error_ps", start);
    print_figure(text, "end_error_ps", end);
    print_figure(text, "correction_pct", start > 0.0 ? 100.0 * (1.0 - end / start) : 0.0);
    print_figure(text, "cycles", static_cast<double>(cycles.size()));
    if (arguments.has("out")) {
        std::ofstream file(arguments.options.at("out"));
        file << text.str();
        if (!file)
            throw std::runtime_error("step: cannot write " + arguments.options.at("out"));
    } else {
        out << text.str();
    }
    return 0;
}

int command_agree(const Arguments& arguments, std::ostream& out, std::ostream& err)
{
    size_t count = arguments.positional.size();
    if (count != 2 && count != 3)
        throw std::runtime_error("agree: give the model's and the transistor run's phase files");
    if (count == 3)
        read_params(arguments.positional[0]);
    std::vector<PhaseCycle> model = read_phase_file(arguments.positional[count - 2]);
    std::vector<PhaseCycle> transistor = read_phase_file(arguments.positional[count - 1]);
    Agreement result = agreement(model, transistor);
    err << "agree: " << result.cycles << " common cycles\n";
    print_figure(out, "agreement_pct", result.agreement_pct);
    print_figure(out, "agree_cycles", result.cycles);
    print_figure(out, "rms_transistor_ps", result.rms_transistor_ps);
    print_figure(out, "rms_difference_ps", result.rms_difference_ps);
    print_figure(out, "correction_ratio", correction_ratio(model, transistor, 2, 8));
    return 0;
}

int command_linear(const Arguments& arguments, std::ostream& out, std::ostream&)
{
    if (arguments.positional.size() != 1)
        throw std::runtime_error("linear: give one parameter file");
    Params params = read_params(arguments.positional[0]);
    LinearPoint point =
        linear_point(params, arguments.whole("band"), arguments.whole("trim"), arguments.number("ratio"));
    print_figure(out, "vctrl_lock_v", point.vctrl_lock);
    print_figure(out, "kvco_ghz_per_v", point.kvco_hz_per_v / 1e9);
    print_figure(out, "icp_ua", point.icp_a * 1e6);
    print_figure(out, "crossover_mhz", point.crossover_hz / 1e6);
    print_figure(out, "bw_mhz", point.bandwidth_hz / 1e6);
    print_figure(out, "pm_deg", point.phase_margin_deg);
    return 0;
}

// Step from one band to another at V_lo, V_mid and V_hi; a partial parameter file with the two bands serves
int command_bands(const Arguments& arguments, std::ostream& out, std::ostream& err)
{
    if (arguments.positional.size() != 1)
        throw std::runtime_error("bands: give one parameter file");
    Params params = read_params(arguments.positional[0]);
    int from = arguments.whole("from"), to = arguments.whole("to");
    BandStep step = band_step(params, from, to);
    const char* level_name[3] = {"vlo", "vmid", "vhi"};
    const char* level_text[3] = {"V_lo", "V_mid", "V_hi"};
    for (int level = 0; level < 3; ++level) {
        char line[160];
        std::snprintf(line, sizeof line, "bands: band %d to %d at %s %.4f V: %.4f to %.4f GHz, %+.3f %%\n", from, to,
                      level_text[level], params.pre_level[level], step.from_hz[level] / 1e9, step.to_hz[level] / 1e9,
                      step.step_pct[level]);
        err << line;
        print_figure(out, std::string("band_step_") + level_name[level] + "_pct", step.step_pct[level]);
    }
    print_figure(out, "band_step_pct", step.least_pct);
    return 0;
}

}  // namespace

double Arguments::number(const std::string& name) const
{
    auto found = options.find(name);
    if (found == options.end())
        throw std::runtime_error("missing option --" + name);
    return parse_number(name, found->second);
}

double Arguments::number(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

int Arguments::whole(const std::string& name) const
{
    double value = number(name);
    if (value != std::floor(value))
        throw std::runtime_error("--" + name + " must be a whole number");
    return static_cast<int>(value);
}

int Arguments::whole(const std::string& name, int fallback) const
{
    return has(name) ? whole(name) : fallback;
}

Arguments parse_arguments(const std::vector<std::string>& args, const std::set<std::string>& known)
{
    Arguments arguments;
    for (size_t i = 1; i < args.size(); ++i) {
        const std::string& word = args[i];
        if (word.rfind("--", 0) == 0) {
            std::string name = word.substr(2);
            if (!known.count(name))
                throw std::runtime_error("unknown option " + word);
            if (i + 1 >= args.size())
                throw std::runtime_error("option " + word + " needs a value");
            if (arguments.options.count(name))
                throw std::runtime_error("option " + word + " given twice");
            arguments.options[name] = args[++i];
        } else {
            arguments.positional.push_back(word);
        }
    }
    return arguments;
}

void print_figure(std::ostream& out, const std::string& name, double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    out << name << " = " << buffer << "\n";
}

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty()) {
        err << "error: no command given\n" << usage;
        return 2;
    }
    const std::string& command = args.front();
    if (command == "-h" || command == "--help") {
        out << usage;
        return 0;
    }

    // Hold the figures back until the command has succeeded
    std::ostringstream figures;
    try {
        int status;
        if (command == "step")
            status = command_step(parse_arguments(args, {"band", "trim", "ratio", "vctrl", "vc1", "step-ps", "tref",
                                                         "cycles", "release", "preset", "out"}),
                                  figures, err);
        else if (command == "agree")
            status = command_agree(parse_arguments(args, {}), figures, err);
        else if (command == "linear")
            status = command_linear(parse_arguments(args, {"band", "trim", "ratio"}), figures, err);
        else if (command == "calibrate")
            status = command_calibrate(parse_arguments(args, {"ratio", "spread"}), figures, err);
        else if (command == "bench")
            status = command_bench(parse_arguments(args, {"sweep-step", "noise", "noise-out"}), figures, err);
        else if (command == "bands")
            status = command_bands(parse_arguments(args, {"from", "to"}), figures, err);
        else if (command == "trace")
            status = command_trace(parse_arguments(args, {"ratio", "spread", "spread-at-us", "stop-us", "out"}),
                                   figures, err);
        else {
            err << "error: unknown command '" << command << "'\n" << usage;
            return 2;
        }
        out << figures.str();
        return status;
    } catch (const std::exception& error) {
        err << "es_model " << command << ": error: " << error.what() << "\n";
        return 1;
    }
}

}  // namespace es
