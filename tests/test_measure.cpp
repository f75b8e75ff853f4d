// es_measure tests

#include "check.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <iterator>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace {

using namespace checks;

const double pi = 3.14159265358979323846;
const double vdd = 0.7;
std::string cases_folder = "tests/cases/measure";

// command runs

struct Run {
    int code;
    std::string out;
    std::string err;
    std::vector<std::string> lines;
    std::map<std::string, double> figures;
};

Run run(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    Run result;
    result.code = measure::run_command(args, out, err);
    result.out = out.str();
    result.err = err.str();

    // collect output lines and name = number figures
    std::istringstream stream(result.out);
    std::string line;
    while (std::getline(stream, line)) {
        result.lines.push_back(line);
        size_t equals = line.find(" = ");
        if (equals != std::string::npos)
            result.figures[line.substr(0, equals)] = std::stod(line.substr(equals + 3));
    }
    return result;
}

std::string command_line(const std::vector<std::string>& args)
{
    std::string joined;
    for (const std::string& arg : args)
        joined += (joined.empty() ? "" : " ") + arg;
    return joined;
}

Run run_ok(const std::vector<std::string>& args)
{
    Run result = run(args);
    if (result.code != 0)
        throw Failure("'" + command_line(args) + "' exited " + std::to_string(result.code) + ": " + result.err);
    return result;
}

double figure(const Run& result, const std::string& name)
{
    auto found = result.figures.find(name);
    if (found == result.figures.end())
        throw Failure("no figure " + name + " in output:\n" + result.out);
    return found->second;
}

void expect_failure(const std::vector<std::string>& args, const std::string& reason)
{
    Run result = run(args);
    expect(result.code != 0, "'" + command_line(args) + "' should fail (" + reason + ") but exited 0");
    expect(result.err.find("error: ") != std::string::npos, "no 'error: ' line for " + reason);
    expect(result.out.empty(), "figures printed although " + reason + ":\n" + result.out);
}

// input files

std::string scratch_path(const std::string& name)
{
    return scratch_folder + "/" + name;
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
    if (!file)
        throw Failure("cannot write " + path);
}

// Same layout as ngspice wrdata with wr_singlescale and wr_vecnames.
void write_wrdata(const std::string& path, const std::vector<std::string>& names,
                  const std::vector<std::vector<double>>& columns)
{
    std::ofstream file(path);
    for (const std::string& name : names) {
        char buffer[64];
        std::snprintf(buffer, sizeof buffer, " %-15s", name.c_str());
        file << buffer;
    }
    file << "\n";
    for (size_t row = 0; row < columns.front().size(); ++row) {
        for (const std::vector<double>& column : columns) {
            char buffer[64];
            std::snprintf(buffer, sizeof buffer, " %.8e ", column[row]);
            file << buffer;
        }
        file << "\n";
    }
    if (!file)
        throw Failure("cannot write " + path);
}

std::vector<double> sample_times(double stop, double step)
{
    std::vector<double> times;
    long count = std::lround(stop / step);
    for (long index = 0; index <= count; ++index)
        times.push_back(static_cast<double>(index) * step);
    return times;
}

std::vector<double> sine(const std::vector<double>& times, double frequency, double phase)
{
    std::vector<double> values;
    for (double time : times)
        values.push_back(0.5 * vdd + 0.5 * vdd * std::sin(2 * pi * frequency * time + phase));
    return values;
}

// Piecewise-linear signal through the given corners, held flat outside them.
std::vector<double> piecewise_linear(const std::vector<double>& times,
                                     const std::vector<std::pair<double, double>>& corners)
{
    std::vector<double> values;
    for (double time : times) {
        auto after = std::upper_bound(corners.begin(), corners.end(), time,
                                      [](double instant, const std::pair<double, double>& corner) {
                                          return instant < corner.first;
                                      });
        if (after == corners.begin())
            values.push_back(corners.front().second);
        else if (after == corners.end())
            values.push_back(corners.back().second);
        else {
            auto before = after - 1;
            double fraction = (time - before->first) / (after->first - before->first);
            values.push_back(before->second + fraction * (after->second - before->second));
        }
    }
    return values;
}

// Pulses from 0 to vdd with 20 ps edges whose rising midpoints are at the given times.
const double transition = 20e-12;

std::vector<std::pair<double, double>> pulse_corners(const std::vector<double>& rising_midpoints, double high_time)
{
    std::vector<std::pair<double, double>> corners;
    for (double midpoint : rising_midpoints) {
        double start = midpoint - 0.5 * transition;
        corners.push_back({start, 0.0});
        corners.push_back({start + transition, vdd});
        corners.push_back({start + transition + high_time, vdd});
        corners.push_back({start + 2 * transition + high_time, 0.0});
    }
    return corners;
}

std::vector<double> periodic_times(double first, double period, int count)
{
    std::vector<double> times;
    for (int index = 0; index < count; ++index)
        times.push_back(first + index * period);
    return times;
}

// reference at 250 MHz: rising midpoints at 3 ns + k 4 ns, k = 0 to 11, record 0 to 50 ns
const double ref_period = 4e-9;
const double ref_first = 3e-9;
const int ref_edges = 12;
const double ref_record = 50e-9;

std::string write_phase_case(const std::string& name, const std::vector<double>& errors_ps)
{
    std::vector<double> times = sample_times(ref_record, 1e-12);
    std::vector<double> ref_midpoints = periodic_times(ref_first, ref_period, ref_edges);
    std::vector<double> fb_midpoints;
    for (size_t cycle = 0; cycle < ref_midpoints.size(); ++cycle)
        if (cycle < errors_ps.size() && std::isfinite(errors_ps[cycle]))
            fb_midpoints.push_back(ref_midpoints[cycle] + errors_ps[cycle] * 1e-12);
    std::string path = scratch_path(name);
    write_wrdata(path, {"time", "v(ref)", "v(fdiv)"},
                 {times, piecewise_linear(times, pulse_corners(ref_midpoints, 1e-9)),
                  piecewise_linear(times, pulse_corners(fb_midpoints, 1e-9))});
    return path;
}

std::string write_count_case(const std::string& name, double osc_frequency, int edges)
{
    std::vector<double> times = sample_times(ref_record, 1e-12);
    std::string path = scratch_path(name);
    write_wrdata(path, {"time", "v(ref)", "v(ckp)"},
                 {times, piecewise_linear(times, pulse_corners(periodic_times(ref_first, ref_period, edges), 1.98e-9)),
                  sine(times, osc_frequency, 0.3)});
    return path;
}

// frequency

void test_freq_sine()
{
    std::vector<double> times = sample_times(10e-9, 1e-12);
    std::string path = scratch_path("sine.txt");
    write_wrdata(path, {"time", "v(ckp)", "i(vdd)"}, {times, sine(times, 5e9, 1.0), std::vector<double>(times.size(), -1e-3)});

    // rising midpoints at (k - 1/(2 pi)) 200 ps, k = 1 to 50
    Run whole = run_ok({"freq", path, "--sig", "v(ckp)"});
    expect_near(figure(whole, "freq_hz"), 5e9, 5e9 * 1e-6, "freq_hz of a 5 GHz sine");
    expect_near(figure(whole, "cycles"), 49, 0, "cycles of a 5 GHz sine over 10 ns");

    Run window = run_ok({"freq", path, "--sig", "ckp", "--from", "2n", "--to", "8e-9"});
    expect_near(figure(window, "freq_hz"), 5e9, 5e9 * 1e-6, "freq_hz in a window");
    expect_near(figure(window, "cycles"), 29, 0, "cycles from 2 to 8 ns");
}

void test_freq_ringing()
{
    // each rising edge overshoots, then rings back 20 mV under the level
    std::vector<std::pair<double, double>> corners;
    for (int cycle = 0; cycle < 6; ++cycle) {
        double start = 0.2e-9 + cycle * 1e-9;
        corners.push_back({start, 0.0});
        corners.push_back({start + 10e-12, 0.5});
        corners.push_back({start + 20e-12, 0.33});
        corners.push_back({start + 30e-12, vdd});
        corners.push_back({start + 500e-12, vdd});
        corners.push_back({start + 520e-12, 0.0});
    }
    std::vector<double> times = sample_times(6.5e-9, 1e-12);
    std::string path = scratch_path("ringing.txt");
    write_wrdata(path, {"time", "v(ckp)"}, {times, piecewise_linear(times, corners)});

    Run hysteresis = run_ok({"freq", path, "--sig", "v(ckp)"});
    expect_near(figure(hysteresis, "freq_hz"), 1e9, 1e9 * 1e-6, "freq_hz with ringing");
    expect_near(figure(hysteresis, "cycles"), 5, 0, "cycles with ringing");

    // without hysteresis the ringing doubles the edges
    Run bare = run_ok({"freq", path, "--sig", "v(ckp)", "--hyst", "0"});
    expect_near(figure(bare, "cycles"), 11, 0, "cycles with ringing and no hysteresis");
}

// edges

void test_edges_rising_and_falling()
{
    std::vector<double> times = sample_times(4e-9, 1e-12);
    std::string path = scratch_path("pulses.txt");
    std::vector<double> midpoints = {0.11e-9, 1.11e-9, 2.11e-9};
    write_wrdata(path, {"time", "v(ref)"}, {times, piecewise_linear(times, pulse_corners(midpoints, 0.48e-9))});

    Run rising = run_ok({"edges", path, "--sig", "v(ref)"});
    expect(rising.lines.size() == 3, "3 rising edges, got " + std::to_string(rising.lines.size()));
    for (size_t edge = 0; edge < 3; ++edge)
        expect_near(std::stod(rising.lines[edge]), midpoints[edge], 1e-14, "rising edge " + std::to_string(edge));

    // falling midpoint: 0.48 ns high plus one transition after the rising one
    Run falling = run_ok({"edges", path, "--sig", "v(ref)", "--fall"});
    expect(falling.lines.size() == 3, "3 falling edges, got " + std::to_string(falling.lines.size()));
    for (size_t edge = 0; edge < 3; ++edge)
        expect_near(std::stod(falling.lines[edge]), midpoints[edge] + 0.5e-9, 1e-14,
                    "falling edge " + std::to_string(edge));

    // level 0.1 V is 1/7 of the way up the 20 ps ramp
    Run low = run_ok({"edges", path, "--sig", "v(ref)", "--level", "0.1"});
    expect_near(std::stod(low.lines.front()), 0.11e-9 - 10e-12 + 20e-12 / 7, 1e-14, "rising edge at 0.1 V");
}

// phase

void test_phase_lag_and_lead()
{
    std::string lag = write_phase_case("lag.txt", std::vector<double>(ref_edges, 37.0));
    Run lagging = run_ok({"phase", lag, "--ref", "v(ref)", "--fb", "v(fdiv)"});
    expect_near(figure(lagging, "cycles"), ref_edges, 0, "cycles paired");
    expect_near(figure(lagging, "start_error_ps"), 37.0, 0.01, "start_error_ps, fb lagging");
    expect_near(figure(lagging, "end_error_ps"), 37.0, 0.01, "end_error_ps, fb lagging");
    expect_near(figure(lagging, "correction_pct"), 0.0, 0.05, "correction_pct of a constant error");
    int cycle_lines = 0;
    for (const std::string& line : lagging.lines) {
        if (line.compare(0, 6, "cycle ") != 0)
            continue;
        std::istringstream fields(line.substr(6));
        int index;
        double ref_time, error_ps;
        fields >> index >> ref_time >> error_ps;
        expect_near(ref_time, ref_first + cycle_lines * ref_period, 1e-14, "t_ref of cycle " + std::to_string(index));
        expect_near(error_ps, 37.0, 0.01, "e_ps of cycle " + std::to_string(index) + ", fb lagging");
        ++cycle_lines;
    }
    expect(cycle_lines == ref_edges, "one cycle line a ref edge");

    std::string lead = write_phase_case("lead.txt", std::vector<double>(ref_edges, -37.0));
    Run leading = run_ok({"phase", lead, "--ref", "v(ref)", "--fb", "v(fdiv)"});
    expect(leading.lines.front().find(" -37.0000") != std::string::npos,
           "fb leading reads -37 ps: " + leading.lines.front());
    expect_near(figure(leading, "start_error_ps"), 37.0, 0.01, "start_error_ps, fb leading");
}

void test_phase_worst_end_error()
{
    std::vector<double> settling = {40, 32, 25, 19, 14, 10, 7};
    std::vector<std::pair<std::string, std::vector<double>>> tails = {
        {"worst early", {6, 2, -1, 1, 0.5}},
        {"worst late", {0.5, 1, -1, 2, 6}},
        {"worst negative", {1, -6, 2, 0.5, 1}},
    };
    int case_number = 0;
    for (const auto& [label, tail] : tails) {
        std::vector<double> errors = settling;
        errors.insert(errors.end(), tail.begin(), tail.end());
        std::string path = write_phase_case("settle" + std::to_string(case_number++) + ".txt", errors);
        Run result = run_ok({"phase", path, "--ref", "v(ref)", "--fb", "v(fdiv)"});
        expect_near(figure(result, "start_error_ps"), 40.0, 0.01, "start_error_ps, " + label);
        expect_near(figure(result, "end_error_ps"), 6.0, 0.01, "end_error_ps, " + label);
        expect_near(figure(result, "correction_pct"), 85.0, 0.05, "correction_pct, " + label);
    }

    // the error before the last 5 cycles is not the end error
    std::vector<double> late_peak = settling;
    late_peak.insert(late_peak.end(), {1, 1, 1, 1, 1});
    std::string path = write_phase_case("settle_peak.txt", late_peak);
    Run last_five = run_ok({"phase", path, "--ref", "v(ref)", "--fb", "v(fdiv)"});
    expect_near(figure(last_five, "end_error_ps"), 1.0, 0.01, "end_error_ps over the last 5");
    Run last_six = run_ok({"phase", path, "--ref", "v(ref)", "--fb", "v(fdiv)", "--last", "6"});
    expect_near(figure(last_six, "end_error_ps"), 7.0, 0.01, "end_error_ps over the last 6");

    // start after --from and --skip
    Run skipped = run_ok({"phase", path, "--ref", "v(ref)", "--fb", "v(fdiv)", "--from", "5n", "--skip", "1"});
    expect_near(figure(skipped, "start_error_ps"), 25.0, 0.01, "start_error_ps after --from 5n --skip 1");
    expect_near(figure(skipped, "cycles"), ref_edges - 2, 0, "cycles after --from 5n --skip 1");
}

void test_phase_failures()
{
    std::vector<double> missing(ref_edges, 20.0);
    missing[6] = NAN;
    std::string lost = write_phase_case("lost.txt", missing);
    expect_failure({"phase", lost, "--ref", "v(ref)", "--fb", "v(fdiv)"}, "a lost fb cycle");

    std::vector<double> slipped(ref_edges, 20.0);
    slipped[4] = 2100.0;
    std::string slip = write_phase_case("slip.txt", slipped);
    expect_failure({"phase", slip, "--ref", "v(ref)", "--fb", "v(fdiv)"}, "an fb edge over half a period late");

    // 6 cycles are the fewest for --last 5
    std::string enough = write_phase_case("enough.txt", std::vector<double>(ref_edges, 20.0));
    Run six = run_ok({"phase", enough, "--ref", "v(ref)", "--fb", "v(fdiv)", "--from", "24n"});
    expect_near(figure(six, "cycles"), 6, 0, "cycles after 24 ns");
    expect_failure({"phase", enough, "--ref", "v(ref)", "--fb", "v(fdiv)", "--from", "28n"}, "5 cycles for --last 5");

    std::string zero = write_phase_case("zero.txt", std::vector<double>(ref_edges, 0.0));
    expect_failure({"phase", zero, "--ref", "v(ref)", "--fb", "v(fdiv)"}, "a zero start error");
}

// count

void test_count()
{
    struct Case {
        double osc_frequency;
        double ratio;
        double cycles;
        double count_error;
    };
    std::vector<Case> cases = {
        {5.0e9, 20.0, 200.0, 0},
        {5.05e9, 20.0, 202.0, 2},
        {4.95e9, 20.0, 198.0, 2},
        {4.4e9, 17.6, 176.0, 0},
        {5.0075e9, 20.0, 200.3, 0},
        {5.02e9, 20.0, 200.8, 1},
    };
    for (const Case& known : cases) {
        std::string label = text_of(known.osc_frequency / 1e9, 12) + " GHz";
        std::string path = write_count_case("count.txt", known.osc_frequency, ref_edges);
        Run result = run_ok({"count", path, "--ref", "v(ref)", "--osc", "v(ckp)", "--ratio", text_of(known.ratio, 12)});
        expect_near(figure(result, "cycles"), known.cycles, 0.01, "cycles at " + label);
        expect_near(figure(result, "count_error"), known.count_error, 0, "count_error at " + label);
        expect_near(figure(result, "fout_ghz"), known.osc_frequency / 1e9, 1e-5, "fout_ghz at " + label);
    }

    std::string path = write_count_case("count_last.txt", 5e9, ref_edges);
    Run five = run_ok({"count", path, "--ref", "v(ref)", "--osc", "v(ckp)", "--ratio", "20", "--last", "5"});
    expect_near(figure(five, "cycles"), 100.0, 0.01, "cycles over the last 5 ref cycles");

    std::string short_path = write_count_case("count_short.txt", 5e9, 10);
    expect_failure({"count", short_path, "--ref", "v(ref)", "--osc", "v(ckp)", "--ratio", "20"},
                   "10 ref edges for 10 cycles");
    expect_failure({"count", path, "--ref", "v(ref)", "--osc", "v(ckp)", "--ratio", "0"}, "a zero ratio");
}

// power

void test_level()
{
    // a ramp of 1 V a ns, sampled unevenly: 10 samples in the first ns, 1000 in the second
    std::vector<double> times, ramp;
    for (int sample = 0; sample < 10; ++sample)
        times.push_back(sample * 0.1e-9);
    for (int sample = 0; sample <= 1000; ++sample)
        times.push_back(1e-9 + sample * 1e-12);
    for (double time : times)
        ramp.push_back(time * 1e9);
    std::string path = scratch_path("level_ramp.txt");
    write_wrdata(path, {"time", "v(vctrl)"}, {times, ramp});
    Run at = run_ok({"level", path, "--sig", "v(vctrl)", "--at", "0.55n"});
    expect_near(figure(at, "value_v"), 0.55, 1e-9, "ramp value at 0.55 ns");
    Run whole = run_ok({"level", path, "--sig", "vctrl"});
    expect_near(figure(whole, "mean_v"), 1.0, 1e-9, "time-weighted mean of the ramp over 2 ns");
    Run late = run_ok({"level", path, "--sig", "vctrl", "--from", "1.5n", "--to", "2n"});
    expect_near(figure(late, "mean_v"), 1.75, 1e-9, "mean of the ramp from 1.5 to 2 ns");
    expect_failure({"level", path, "--sig", "vctrl", "--at", "3n"}, "an instant after the record");
    expect_failure({"level", path, "--sig", "vctrl", "--from", "1.5n", "--to", "1n"}, "a window that ends before it starts");
    expect_failure({"level", path, "--sig", "v(ckp)", "--at", "1n"}, "a missing signal");
}

void test_power()
{
    std::vector<double> times = sample_times(2e-9, 10e-12);
    std::string path = scratch_path("power_constant.txt");
    write_wrdata(path, {"time", "v(vdd)", "i(vdd)", "i(vsink)"},
                 {times, std::vector<double>(times.size(), 0.7), std::vector<double>(times.size(), -10e-3),
                  std::vector<double>(times.size(), 10e-3)});
    Run delivered = run_ok({"power", path, "--v", "v(vdd)", "--i", "i(vdd)"});
    expect_near(figure(delivered, "power_mw"), 7.0, 1e-9, "power_mw of 0.7 V and -10 mA");
    Run absorbed = run_ok({"power", path, "--v", "vdd", "--i", "i(vsink)"});
    expect_near(figure(absorbed, "power_mw"), -7.0, 1e-9, "power_mw of 0.7 V and +10 mA");

    // 10 mA for 1 ns in 10 samples, then 20 mA for 1 ns in 1000 samples
    std::vector<double> step_times, step_current;
    for (int sample = 0; sample <= 10; ++sample) {
        step_times.push_back(sample * 0.1e-9);
        step_current.push_back(-10e-3);
    }
    for (int sample = 0; sample <= 1000; ++sample) {
        step_times.push_back(1e-9 + 1e-16 + sample * 1e-12);
        step_current.push_back(-20e-3);
    }
    std::string step = scratch_path("power_step.txt");
    write_wrdata(step, {"time", "v(vdd)", "i(vdd)"}, {step_times, std::vector<double>(step_times.size(), 0.7), step_current});
    Run whole = run_ok({"power", step, "--v", "v(vdd)", "--i", "i(vdd)"});
    expect_near(figure(whole, "power_mw"), 10.5, 1e-3, "time-weighted power_mw over 2 ns");
    Run centre = run_ok({"power", step, "--v", "v(vdd)", "--i", "i(vdd)", "--from", "0.5n", "--to", "1.5n"});
    expect_near(figure(centre, "power_mw"), 10.5, 1e-3, "power_mw from 0.5 to 1.5 ns");
    Run early = run_ok({"power", step, "--v", "v(vdd)", "--i", "i(vdd)", "--to", "0.55n"});
    expect_near(figure(early, "power_mw"), 7.0, 1e-9, "power_mw to 0.55 ns");

    expect_failure({"power", step, "--v", "v(vdd)", "--i", "i(vdd)", "--from", "1n", "--to", "1n"}, "an empty window");
    expect_failure({"power", step, "--v", "v(vdd)", "--i", "i(vdd)", "--from", "3n"}, "a window after the record");
    expect_failure({"power", step, "--v", "v(vdd)", "--i", "i(vdd)", "--to", "5n"}, "a window past the record");
}

// oscillator bands

// f_k(v) = 4.2 GHz 1.05^k (1 + 0.3 (0.35 - v)) from 0 to 0.7 V in 50 mV steps,
// scaled by a band factor; with gain_sign -1 f rises with vctrl.
std::string write_vco_table(const std::string& name, const std::vector<double>& band_scale, double gain_sign = 1.0,
                            int skip_band = -1)
{
    std::ostringstream table;
    table << "# band vctrl freq_hz\n";
    for (int band = measure::band_count - 1; band >= 0; --band) {
        if (band == skip_band)
            continue;
        for (int step = 0; step <= 14; ++step) {
            double vctrl = step * 0.05;
            double frequency =
                4.2e9 * std::pow(1.05, band) * band_scale[band] * (1 + gain_sign * 0.3 * (0.35 - vctrl));
            char line[96];
            std::snprintf(line, sizeof line, "%d %.4f %.9e\n", band, vctrl, frequency);
            table << line;
        }
    }
    std::string path = scratch_path(name);
    write_text(path, table.str());
    return path;
}

void test_vco()
{
    // each band spans 0.9625 to 1.0375 of its centre over 0.225 to 0.475 V
    const double plain_overlap = 100 * (1.0375 - 1.05 * 0.9625) / 0.075;
    const double band15_top = 4.2 * std::pow(1.05, 15) * (1 + 0.3 * 0.35);
    std::vector<double> unit(measure::band_count, 1.0);

    for (double gain_sign : {1.0, -1.0}) {
        std::string label = gain_sign > 0 ? "f falling with vctrl" : "f rising with vctrl";
        std::string path = write_vco_table("vco_plain.txt", unit, gain_sign);
        Run result = run_ok({"vco", path, "--vlo", "0.225", "--vhi", "0.475", "--div-fmax-ghz", "7"});
        expect_near(figure(result, "fmin_ghz"), 4.2 * 0.9625, 1e-6, "fmin_ghz, " + label);
        expect_near(figure(result, "fmax_ghz"), 4.2 * std::pow(1.05, 15) * 1.0375, 1e-6, "fmax_ghz, " + label);
        expect_near(figure(result, "overlap_pct"), plain_overlap, 1e-4, "overlap_pct, " + label);
        expect_near(figure(result, "osc_top_ghz"), band15_top, 1e-6, "osc_top_ghz, " + label);
        expect_near(figure(result, "div_margin"), 7 / band15_top, 1e-6, "div_margin, " + label);
    }

    // a 2 % wider step after band 0, then before band 15
    const double narrow_overlap = 100 * (1.0375 - 1.02 * 1.05 * 0.9625) / 0.075;
    std::vector<double> worst_first(measure::band_count, 1.02);
    worst_first[0] = 1.0;
    Run first = run_ok({"vco", write_vco_table("vco_first.txt", worst_first), "--vlo", "0.225", "--vhi", "0.475"});
    expect_near(figure(first, "overlap_pct"), narrow_overlap, 1e-4, "overlap_pct, worst pair first");
    expect(first.figures.count("div_margin") == 0, "div_margin only with --div-fmax-ghz");

    std::vector<double> worst_last = unit;
    worst_last[15] = 1.02;
    Run last = run_ok({"vco", write_vco_table("vco_last.txt", worst_last), "--vlo", "0.225", "--vhi", "0.475"});
    expect_near(figure(last, "overlap_pct"), narrow_overlap, 1e-4, "overlap_pct, worst pair last");

    // a gap reads negative
    std::vector<double> gap = unit;
    gap[8] = gap[9] = gap[10] = gap[11] = gap[12] = gap[13] = gap[14] = gap[15] = 1.05;
    Run gapped = run_ok({"vco", write_vco_table("vco_gap.txt", gap), "--vlo", "0.225", "--vhi", "0.475"});
    expect_near(figure(gapped, "overlap_pct"), 100 * (1.0375 - 1.05 * 1.05 * 0.9625) / 0.075, 1e-4,
                "overlap_pct with a gap");
    expect(figure(gapped, "overlap_pct") < 0, "a gap reads negative");
}

void test_vco_order()
{
    // two swapped neighbours: 100 x 0.05 / 0.075 = 66.7 % drop; one band two steps up: 100 x 0.1025 / 0.075
    const double swap_overlap = -100 * 0.05 / 0.075;
    const double skip_overlap = -100 * 0.1025 / 0.075;
    for (int big : {2, 12}) {
        int small = big == 2 ? 12 : 2;
        std::vector<double> scale(measure::band_count, 1.0);
        scale[big] = 1.05 * 1.05;
        scale[big + 1] = 1 / 1.05;
        scale[small] = 1.05;
        scale[small + 1] = 1 / 1.05;
        std::string label = "larger drop at band " + std::to_string(big);
        std::cout << "  out-of-order bands, " << label << "\n";
        Run result = run_ok({"vco", write_vco_table("vco_order.txt", scale), "--vlo", "0.225", "--vhi", "0.475"});
        expect_near(figure(result, "overlap_pct"), skip_overlap, 1e-4, "overlap_pct, " + label);
        expect(figure(result, "overlap_pct") < swap_overlap, "the larger drop is the worst, " + label);
        for (int band : {big, small}) {
            std::string pair = "band " + std::to_string(band + 1) + " is not faster than band " + std::to_string(band);
            expect(result.err.find(pair) != std::string::npos, "stderr names " + pair + ", " + label);
        }
        std::string worst = "least overlap between bands " + std::to_string(big) + " and " + std::to_string(big + 1);
        expect(result.err.find(worst) != std::string::npos, "stderr names the worst pair, " + label);
    }

    // one swapped pair alone reads its own drop
    std::vector<double> swapped(measure::band_count, 1.0);
    swapped[8] = 1.05;
    swapped[9] = 1 / 1.05;
    Run single = run_ok({"vco", write_vco_table("vco_swap.txt", swapped), "--vlo", "0.225", "--vhi", "0.475"});
    expect_near(figure(single, "overlap_pct"), swap_overlap, 1e-4, "overlap_pct, bands 8 and 9 swapped");

    // equal neighbours are out of order too, with zero overlap
    std::vector<double> equal(measure::band_count, 1.0);
    for (int band = 9; band < measure::band_count; ++band)
        equal[band] = 1 / 1.05;
    Run flat = run_ok({"vco", write_vco_table("vco_equal.txt", equal), "--vlo", "0.225", "--vhi", "0.475"});
    expect_near(figure(flat, "overlap_pct"), 0.0, 1e-4, "overlap_pct, band 9 equal to band 8");
    expect(flat.err.find("band 9 is not faster than band 8") != std::string::npos, "stderr names bands 8 and 9");
}

void test_vco_failures()
{
    std::vector<double> unit(measure::band_count, 1.0);
    std::string missing = write_vco_table("vco_missing.txt", unit, 1.0, 7);
    expect_failure({"vco", missing, "--vlo", "0.225", "--vhi", "0.475"}, "a missing band");

    std::string plain = write_vco_table("vco_base.txt", unit);
    std::ifstream source(plain);
    std::stringstream content;
    content << source.rdbuf();
    std::string text = content.str();

    // band 3 cut down to its 0.3 V point
    std::string single;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line))
        if (line.compare(0, 2, "3 ") != 0 || line.compare(0, 8, "3 0.3000") == 0)
            single += line + "\n";
    write_text(scratch_path("vco_single.txt"), single);
    expect_failure({"vco", scratch_path("vco_single.txt"), "--vlo", "0.225", "--vhi", "0.475"}, "a band with 1 point");

    write_text(scratch_path("vco_garbled.txt"), text + "5 0.35 4.8e9x\n");
    expect_failure({"vco", scratch_path("vco_garbled.txt"), "--vlo", "0.225", "--vhi", "0.475"}, "a non-numeric line");

    write_text(scratch_path("vco_stopped.txt"), text + "0 0.7001 0\n");
    expect_failure({"vco", scratch_path("vco_stopped.txt"), "--vlo", "0.225", "--vhi", "0.475"},
                   "a band that does not oscillate");

    expect_failure({"vco", plain, "--vlo", "0.225", "--vhi", "0.8"}, "--vhi outside the table");
    expect_failure({"vco", plain, "--vlo", "0.475", "--vhi", "0.225"}, "--vlo above --vhi");
}

// gated clock

// A 5.5 GHz clock, high 95 ps and low 86.82 ps at the level, and sixteen enables 6 1/16 periods apart, high for
// 3 periods. The gate passes clock cycle n, 30 ps late, where the enable was high at the rising edge of cycle n - 1.
// Enable k (and disable k, three periods later) lands (0.3 + (k - 1) / 16) of a period after a rising clock edge.
struct GateCase {
    double period = 1.0 / 5.5e9;
    double high = 95e-12;
    double clock_first = 0.1e-9;
    double enable_first = 0.1e-9 + 5.3 / 5.5e9;
    double enable_period = (6.0 + 1.0 / 16.0) / 5.5e9;
    int toggles = 16;
    double delay = 30e-12;
    double stop = 0.0;
    std::vector<std::pair<double, double>> pulses;  // output high intervals at the level
    std::vector<std::pair<double, double>> runts;   // time and peak of a triangle of 40 ps base

    bool disables_still = false;  // every disable at the clock phase of the first

    double rise(int toggle) const { return enable_first + (toggle - 1) * enable_period; }
    double fall(int toggle) const
    {
        return disables_still ? enable_first + (3.0 + 6.0 * (toggle - 1)) * period : rise(toggle) + 3.0 * period;
    }

    void build()
    {
        stop = fall(toggles) + 3.0 * period + 20e-12;
        pulses.clear();
        for (int cycle = 1; clock_first + cycle * period + delay + high + 20e-12 < stop; ++cycle) {
            double sample = clock_first + (cycle - 1) * period;
            bool open = false;
            for (int toggle = 1; toggle <= toggles; ++toggle)
                open = open || (sample > rise(toggle) && sample < fall(toggle));
            double start = clock_first + cycle * period + delay;
            if (open)
                pulses.push_back({start, start + high});
        }
    }

    // the index of the first output pulse that starts after an instant
    size_t pulse_after(double instant) const
    {
        for (size_t index = 0; index < pulses.size(); ++index)
            if (pulses[index].first > instant)
                return index;
        throw Failure("no output pulse after " + text_of(instant));
    }

    std::string write(const std::string& name) const
    {
        std::vector<double> times = sample_times(stop, 1e-12);
        std::vector<double> clock_edges;
        for (double edge = clock_first; edge < stop; edge += period)
            clock_edges.push_back(edge);
        std::vector<std::pair<double, double>> enable_corners = {{0.0, 0.0}};
        for (int toggle = 1; toggle <= toggles; ++toggle) {
            enable_corners.push_back({rise(toggle) - 0.5 * transition, 0.0});
            enable_corners.push_back({rise(toggle) + 0.5 * transition, vdd});
            enable_corners.push_back({fall(toggle) - 0.5 * transition, vdd});
            enable_corners.push_back({fall(toggle) + 0.5 * transition, 0.0});
        }

        // output: 20 ps edges about each interval's ends, runts added on top
        std::vector<std::pair<double, double>> corners = {{0.0, 0.0}};
        for (const auto& [start, end] : pulses) {
            corners.push_back({start - 0.5 * transition, 0.0});
            corners.push_back({start + 0.5 * transition, vdd});
            corners.push_back({end - 0.5 * transition, vdd});
            corners.push_back({end + 0.5 * transition, 0.0});
        }
        std::vector<double> out = piecewise_linear(times, corners);
        for (const auto& [peak_time, peak] : runts) {
            std::vector<double> bump = piecewise_linear(
                times, {{peak_time - 20e-12, 0.0}, {peak_time, peak}, {peak_time + 20e-12, 0.0}});
            for (size_t sample = 0; sample < out.size(); ++sample)
                out[sample] += bump[sample];
        }

        std::string path = scratch_path(name);
        write_wrdata(path, {"time", "v(ck_out)", "v(gate_en)", "v(clk_out)"},
                     {times, piecewise_linear(times, pulse_corners(clock_edges, high - transition)),
                      piecewise_linear(times, enable_corners), out});
        return path;
    }
};

std::vector<std::string> gate_args(const std::string& path)
{
    return {"gate", path, "--ck", "v(ck_out)", "--en", "v(gate_en)", "--out", "v(clk_out)", "--from", "0.9n",
            "--toggles", "16"};
}

std::vector<std::string> with(std::vector<std::string> args, const std::vector<std::string>& more)
{
    args.insert(args.end(), more.begin(), more.end());
    return args;
}

void test_gate_known()
{
    GateCase clean;
    clean.build();
    std::string path = clean.write("gate_clean.txt");
    Run result = run_ok(with(gate_args(path), {"--target-hz", "5.5e9", "--tolerance-pct", "0.01"}));
    expect_near(figure(result, "min_high_ps"), 95.0, 0.05, "min_high_ps of whole pulses");
    expect_near(figure(result, "min_low_ps"), 1e12 / 5.5e9 - 95.0, 0.05, "min_low_ps of whole pulses");
    expect_near(figure(result, "min_phase_ps"), 1e12 / 5.5e9 - 95.0, 0.05, "min_phase_ps, the low phase");
    expect_near(figure(result, "glitches"), 0, 0, "glitches of whole pulses");
    expect_near(figure(result, "runts"), 0, 0, "runts of whole pulses");
    expect_near(figure(result, "pulses"), static_cast<double>(clean.pulses.size()), 0, "pulses");
    expect_near(figure(result, "clock_ghz"), 5.5, 1e-6, "clock_ghz");
    expect_near(figure(result, "enable_gap_deg"), 22.5, 0.05, "enable_gap_deg of sixteen even steps");
    expect_near(figure(result, "disable_gap_deg"), 22.5, 0.05, "disable_gap_deg of sixteen even steps");
}

void test_gate_worst_in_both_orders()
{
    // a high phase cut at disable 5, and a low phase at enable 12 cut by an early rise, each shorter in turn
    struct Order {
        double cut_high;
        double cut_low;
        int toggle;
        int disable;
        double phase_deg;
        double shortest;
    };
    for (const Order& order : {Order{40e-12, 60e-12, 5, 1, 198.0, 40.0}, Order{60e-12, 30e-12, 12, 0, 355.5, 30.0}}) {
        GateCase cut;
        cut.build();
        size_t last = cut.pulse_after(cut.fall(5) + cut.period) - 1;
        cut.pulses[last].second = cut.pulses[last].first + order.cut_high;
        size_t second = cut.pulse_after(cut.rise(12)) + 1;
        cut.pulses[second].first = cut.pulses[second - 1].second + order.cut_low;
        std::string label = text_of(order.shortest) + " ps at toggle " + std::to_string(order.toggle);
        Run result = run_ok(gate_args(cut.write("gate_cut.txt")));
        expect_near(figure(result, "min_phase_ps"), order.shortest, 0.05, "min_phase_ps, " + label);
        expect_near(figure(result, "min_high_ps"), order.cut_high * 1e12, 0.05, "min_high_ps, " + label);
        expect_near(figure(result, "min_low_ps"), order.cut_low * 1e12, 0.05, "min_low_ps, " + label);
        expect_near(figure(result, "worst_toggle"), order.toggle, 0, "worst_toggle, " + label);
        expect_near(figure(result, "worst_disable"), order.disable, 0, "worst_disable, " + label);
        expect_near(figure(result, "worst_phase_deg"), order.phase_deg, 0.1, "worst_phase_deg, " + label);
        // the 30 and 40 ps phases lie under a quarter period, the 60 ps ones above it
        expect_near(figure(result, "glitches"), 1, 0, "glitches, " + label);
    }
}

void test_gate_runt()
{
    // a runt to 0.3 V, under the level, while the gate is closed after disable 8
    GateCase runt;
    runt.build();
    runt.runts.push_back({runt.fall(8) + 2.5 * runt.period, 0.3});
    Run result = run_ok(gate_args(runt.write("gate_runt.txt")));
    expect_near(figure(result, "runts"), 1, 0, "runts");
    expect_near(figure(result, "glitches"), 1, 0, "glitches with a runt");
    expect_near(figure(result, "min_phase_ps"), 0.0, 0, "min_phase_ps with a runt");
    expect_near(figure(result, "worst_toggle"), 8, 0, "worst_toggle of the runt");
    expect_near(figure(result, "worst_disable"), 1, 0, "worst_disable of the runt");
    expect_near(figure(result, "min_low_ps"), 1e12 / 5.5e9 - 95.0, 0.05, "min_low_ps beside the runt");

    // a bump of a tenth of the swing is no runt
    GateCase bump;
    bump.build();
    bump.runts.push_back({bump.fall(8) + 2.5 * bump.period, 0.07});
    Run quiet = run_ok(gate_args(bump.write("gate_bump.txt")));
    expect_near(figure(quiet, "runts"), 0, 0, "runts of a small bump");
    expect_near(figure(quiet, "min_phase_ps"), 1e12 / 5.5e9 - 95.0, 0.05, "min_phase_ps beside a small bump");
}

void test_gate_failures()
{
    GateCase clean;
    clean.build();
    std::string path = clean.write("gate_good.txt");
    run_ok(gate_args(path));

    // a clock at half the target
    GateCase slow;
    slow.period *= 2.0;
    slow.high *= 2.0;
    slow.enable_first = slow.clock_first + 5.3 * slow.period;
    slow.enable_period = (6.0 + 1.0 / 16.0) * slow.period;
    slow.build();
    std::string slow_path = slow.write("gate_slow.txt");
    Run half = run_ok(gate_args(slow_path));
    expect_near(figure(half, "min_low_ps"), 2e12 / 5.5e9 - 190.0, 0.05, "min_low_ps at half the frequency");
    expect_failure(with(gate_args(slow_path), {"--target-hz", "5.5e9"}), "a clock at half the target");

    // every enable at the same phase of the clock
    GateCase still;
    still.enable_period = 6.0 * still.period;
    still.build();
    expect_failure(gate_args(still.write("gate_still.txt")), "enables at one phase");

    // enables spread over the period, but every disable at one phase
    GateCase late;
    late.disables_still = true;
    late.build();
    expect_failure(gate_args(late.write("gate_late.txt")), "disables at one phase");

    // fifteen toggles where sixteen are asked for
    GateCase fifteen;
    fifteen.toggles = 15;
    fifteen.build();
    expect_failure(gate_args(fifteen.write("gate_fifteen.txt")), "15 toggles");

    // an enable that passes nothing, and a disable that leaves the output high
    GateCase shut = clean;
    size_t first = shut.pulse_after(shut.rise(3));
    size_t after = shut.pulse_after(shut.fall(3));
    shut.pulses.erase(shut.pulses.begin() + first, shut.pulses.begin() + after);
    expect_failure(gate_args(shut.write("gate_shut.txt")), "an enable that passes no pulse");

    GateCase stuck = clean;
    size_t stuck_pulse = stuck.pulse_after(stuck.fall(7) + stuck.period) - 1;
    stuck.pulses[stuck_pulse].second = stuck.rise(8) + 0.5 * stuck.period;
    stuck.pulses.erase(stuck.pulses.begin() + stuck_pulse + 1,
                       stuck.pulses.begin() + stuck.pulse_after(stuck.rise(8) + 0.5 * stuck.period));
    expect_failure(gate_args(stuck.write("gate_stuck.txt")), "a disable that leaves the output high");

    // the output high where the gate is closed, or moving before the first enable
    GateCase early = clean;
    early.pulses.insert(early.pulses.begin(), {0.5e-9, 0.6e-9});
    run_ok(gate_args(early.write("gate_early.txt")));
    expect_failure(with(gate_args(scratch_path("gate_early.txt")), {"--from", "0.55n"}), "the output high at --from");
    early.pulses.front() = {0.95e-9, 1.0e-9};
    expect_failure(gate_args(early.write("gate_early2.txt")), "an output pulse before the first enable");

    // a record that ends at the last disable
    GateCase cut_short = clean;
    cut_short.stop = cut_short.fall(16) + 0.5 * cut_short.period;
    expect_failure(gate_args(cut_short.write("gate_short.txt")), "a record that ends at the last disable");

    expect_failure({"gate", scratch_path("gate_absent.txt"), "--ck", "v(ck_out)", "--en", "v(gate_en)", "--out",
                    "v(clk_out)", "--from", "0.9n", "--toggles", "16"},
                   "a missing file");
    expect_failure({"gate", path, "--ck", "v(ck_out)", "--en", "v(en)", "--out", "v(clk_out)", "--from", "0.9n",
                    "--toggles", "16"},
                   "a missing enable column");
    expect_failure({"gate", path, "--ck", "v(ck_out)", "--en", "v(gate_en)", "--out", "v(clk_out)", "--from", "0.9n"},
                   "no --toggles");
    expect_failure({"gate", path, "--ck", "v(ck_out)", "--en", "v(gate_en)", "--out", "v(clk_out)", "--toggles", "16"},
                   "no --from");
    expect_failure(with(gate_args(path), {"--max-gap-deg", "20"}), "a gap of 22.5 deg against 20");

    std::ifstream good(path);
    std::string text((std::istreambuf_iterator<char>(good)), std::istreambuf_iterator<char>());
    size_t row = text.find('\n', text.size() / 2);
    text.replace(row + 1, 3, " 9x");
    write_text(scratch_path("gate_garbled.txt"), text);
    expect_failure(gate_args(scratch_path("gate_garbled.txt")), "a garbled row");
}

// malformed input

void test_input_failures()
{
    // each bad file differs from this one in a single line
    std::vector<std::string> good = {" time v(ref)"};
    for (int row = 0; row <= 10; ++row)
        good.push_back(" " + std::to_string(row) + "e-9 " + (row % 2 ? "0.7" : "0"));
    auto write_variant = [&good](const std::string& name, size_t line, const std::string& replacement) {
        std::string text;
        for (size_t index = 0; index < good.size(); ++index)
            text += (index == line ? replacement : good[index]) + "\n";
        write_text(scratch_path(name), text);
    };
    write_variant("good.txt", 0, good[0]);
    Run baseline = run_ok({"freq", scratch_path("good.txt"), "--sig", "v(ref)"});
    expect_near(figure(baseline, "cycles"), 4, 0, "cycles of the well-formed file");

    expect_failure({"freq", scratch_path("absent.txt"), "--sig", "v(ref)"}, "a missing file");
    expect_failure({"freq", scratch_path("good.txt"), "--sig", "v(fdiv)"}, "a missing column");

    write_variant("garbled.txt", 3, " 2e-9 0.O");
    expect_failure({"freq", scratch_path("garbled.txt"), "--sig", "v(ref)"}, "a garbled number");

    write_variant("backwards.txt", 4, " 1.5e-9 0.7");
    expect_failure({"freq", scratch_path("backwards.txt"), "--sig", "v(ref)"}, "decreasing time");

    // ngspice writes a breakpoint's time twice: the repeat is skipped and the answer is unchanged
    write_variant("repeated.txt", 4, " 3e-9 0.7\n 3e-9 0.7");
    Run repeated = run_ok({"freq", scratch_path("repeated.txt"), "--sig", "v(ref)"});
    expect_near(figure(repeated, "cycles"), 4, 0, "cycles with a repeated time point");
    expect_near(figure(repeated, "freq_hz"), figure(baseline, "freq_hz"), 1e-6, "frequency with a repeated time point");

    write_variant("short.txt", 3, " 2e-9");
    expect_failure({"freq", scratch_path("short.txt"), "--sig", "v(ref)"}, "a short row");

    write_variant("long.txt", 3, " 2e-9 0 0.7");
    expect_failure({"freq", scratch_path("long.txt"), "--sig", "v(ref)"}, "a long row");

    write_variant("headless.txt", 0, "");
    expect_failure({"freq", scratch_path("headless.txt"), "--sig", "v(ref)"}, "no header line");

    write_text(scratch_path("paired.txt"), " time v(ref) time v(fdiv)\n 0 0 0 0\n 1e-9 0.7 1e-9 0.7\n");
    expect_failure({"freq", scratch_path("paired.txt"), "--sig", "v(ref)"}, "a file without wr_singlescale");

    write_text(scratch_path("empty.txt"), "");
    expect_failure({"freq", scratch_path("empty.txt"), "--sig", "v(ref)"}, "an empty file");

    expect_failure({"freq", scratch_path("good.txt"), "--sig", "v(ref)", "--to", "3.5e-9"}, "2 edges in the window");
    write_text(scratch_path("flat.txt"), " time v(ref)\n 0 0.7\n 1e-9 0.7\n 2e-9 0.7\n");
    expect_failure({"freq", scratch_path("flat.txt"), "--sig", "v(ref)"}, "a flat signal");
    expect_failure({"edges", scratch_path("flat.txt"), "--sig", "v(ref)"}, "no edges");

    expect_failure({"freq", scratch_path("good.txt")}, "no --sig");
    expect_failure({"freq", scratch_path("good.txt"), "--sig", "v(ref)", "--from"}, "--from without a value");
    expect_failure({"freq", scratch_path("good.txt"), "--sig", "v(ref)", "--from", "early"}, "a non-numeric --from");
    expect_failure({"freq", scratch_path("good.txt"), "--sig", "v(ref)", "--window", "1"}, "an unknown option");
    expect_failure({"phase", scratch_path("good.txt"), "--ref", "v(ref)", "--fb", "v(ref)", "--last", "2.5"},
                   "a fractional --last");
    expect_failure({"spur", scratch_path("good.txt")}, "an unknown command");
    expect_failure({}, "no command");
}

// ngspice output

void test_ngspice_file()
{
    // 1 GHz pulse with 20 ps edges into 1k and 20f: the 50 % delay is
    // tau ln(2 (e - 1)) - 10 ps = 14.69 ps
    std::string path = cases_folder + "/pulse_rc.txt";
    std::ifstream probe(path);
    expect(static_cast<bool>(probe), "cannot open " + path);

    Run frequency = run_ok({"freq", path, "--sig", "v(ref)"});
    expect_near(figure(frequency, "freq_hz"), 1e9, 1e3, "freq_hz of the 1 GHz pulse");
    expect_near(figure(frequency, "cycles"), 4, 0, "cycles of the 1 GHz pulse");

    Run phase = run_ok({"phase", path, "--ref", "v(ref)", "--fb", "v(fb)", "--last", "2"});
    const double delay_ps = 20 * std::log(2 * (std::exp(1.0) - 1)) - 10;
    expect_near(figure(phase, "start_error_ps"), delay_ps, 0.5, "RC delay, first cycle");
    expect_near(figure(phase, "end_error_ps"), delay_ps, 0.5, "RC delay, last cycles");
    expect(phase.lines.front().find(" -") == std::string::npos, "RC output lags: " + phase.lines.front());

    Run power = run_ok({"power", path, "--v", "v(vdd)", "--i", "i(vdd)"});
    expect_near(figure(power, "power_mw"), 0.07, 1e-9, "power_mw of 0.7 V into 7k");

    Run falling = run_ok({"edges", path, "--sig", "v(ref)", "--fall"});
    expect_near(std::stod(falling.lines.front()), 0.61e-9, 1e-15, "first falling edge of the pulse");
}

const std::vector<Test> tests = {
    {"freq of a 5 GHz sine", test_freq_sine},
    {"freq through ringing", test_freq_ringing},
    {"edges rising and falling", test_edges_rising_and_falling},
    {"phase of fb lagging and leading by 37 ps", test_phase_lag_and_lead},
    {"phase end error early, late and negative", test_phase_worst_end_error},
    {"phase failures", test_phase_failures},
    {"count of 200 cycles", test_count},
    {"power of known V and I", test_power},
    {"level of a ramp", test_level},
    {"vco band edges and overlap", test_vco},
    {"vco bands out of order", test_vco_order},
    {"vco table failures", test_vco_failures},
    {"gate of whole pulses at 5.5 GHz", test_gate_known},
    {"gate worst phase in both orders", test_gate_worst_in_both_orders},
    {"gate runt", test_gate_runt},
    {"gate failures", test_gate_failures},
    {"malformed input fails", test_input_failures},
    {"ngspice wrdata file", test_ngspice_file},
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 1)
        cases_folder = argv[1];
    Scratch scratch("es_measure_test.XXXXXX");
    return run_all(tests) == 0 ? 0 : 1;
}
