// es_steps tests

#include "check.hpp"
#include "steps.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace {

using namespace checks;
using steps::Error;

const double pi = 3.14159265358979323846;

// command runs

struct Run {
    int code;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;
};

Run run(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    Run result;
    result.code = steps::run_command(args, out, err);
    result.out = out.str();
    result.err = err.str();

    // collect name = number figures
    std::istringstream stream(result.out);
    std::string line;
    while (std::getline(stream, line)) {
        size_t equals = line.find(" = ");
        if (equals != std::string::npos)
            result.figures[line.substr(0, equals)] = std::stod(line.substr(equals + 3));
    }
    return result;
}

double figure(const Run& result, const std::string& name)
{
    auto found = result.figures.find(name);
    if (found == result.figures.end())
        throw Failure("no figure " + name + " in output (exit " + std::to_string(result.code) + "):\n" +
                      result.out + result.err);
    return found->second;
}

void expect_failure(const std::vector<std::string>& args, const std::string& reason)
{
    Run result = run(args);
    expect(result.code != 0, args.front() + " should fail (" + reason + ") but exited 0");
    expect(result.err.find("error: ") != std::string::npos, "no 'error: ' line for " + reason);
    expect(result.out.empty(), "figures printed although " + reason + ":\n" + result.out);
}

// A ring that slows by 2.6 GHz/V through 5 GHz at 0.3 V
double ring_hz(double vctrl)
{
    return 5e9 - 2.6e9 * (vctrl - 0.3);
}

// tests

void test_band_search()
{
    // bands 100 MHz apart from 4.0 GHz: band 10 sits on the target
    std::map<int, double> measured;
    int runs = 0;
    for (;;) {
        steps::BandChoice choice = steps::choose_band(measured, 5e9);
        if (choice.done) {
            expect(choice.band == 10, "band for 5 GHz: got " + std::to_string(choice.band));
            expect_near(choice.freq_hz, 5e9, 1, "frequency of the chosen band");
            break;
        }
        expect(!measured.count(choice.next), "band " + std::to_string(choice.next) + " asked for twice");
        measured[choice.next] = 4.0e9 + 1e8 * choice.next;
        expect(++runs <= 6, "more than 6 runs for the band");
    }
    expect(runs == 4, "runs for the band: " + std::to_string(runs));

    // twice the target: the top band
    std::map<int, double> all;
    for (int band = 0; band < 16; ++band)
        all[band] = 4.0e9 + 1e8 * band;
    expect(steps::choose_band(all, 10e9).band == 15, "band for 10 GHz is the top one");
    expect(steps::choose_band(all, 2.5e9).band == 0, "band for 2.5 GHz is the bottom one");
}

void test_band_nearer()
{
    // the next band wins when it is nearer, in either order of closeness
    std::map<int, double> bands;
    for (int band = 0; band < 16; ++band)
        bands[band] = 4.0e9 + 1e8 * band;
    bands[10] = 4.90e9;
    bands[11] = 5.05e9;
    expect(steps::choose_band(bands, 5e9).band == 11, "5.05 GHz is nearer than 4.90 GHz");
    bands[10] = 4.98e9;
    bands[11] = 5.10e9;
    expect(steps::choose_band(bands, 5e9).band == 10, "4.98 GHz is nearer than 5.10 GHz");

    // a band that does not oscillate is never chosen
    bands[10] = 0.0;
    bands[11] = 5.3e9;
    expect(steps::choose_band(bands, 5e9).band == 11, "a stopped band is passed over");
}

void test_band_command()
{
    Run next = run({"band", write_file("bands_a.txt", "8 4.8e9\n"), "--target", "5e9"});
    expect(next.code == 0, "band with one point: " + next.err);
    expect_near(figure(next, "next"), 12, 0, "band after 8 below the target");
    expect(next.figures.count("band") == 0, "no band before the search ends");
    expect_failure({"band", write_file("bands_b.txt", "8 4.8e9 extra\n"), "--target", "5e9"}, "three fields");
    expect_failure({"band", write_file("bands_c.txt", "8 fast\n"), "--target", "5e9"}, "a word for a number");
    expect_failure({"band", write_file("bands_d.txt", "16 5e9\n"), "--target", "5e9"}, "band 16");
    expect_failure({"band", write_file("bands_e.txt", "8 5e9\n8 5.1e9\n"), "--target", "5e9"}, "band twice");
    expect_failure({"band", scratch_folder + "/none.txt", "--target", "5e9"}, "a missing file");
    expect_failure({"band", write_file("bands_f.txt", "# nothing\n"), "--target", "5e9"}, "an empty file");
}

void test_preset()
{
    // two points either side: the secant is exact on a straight line
    std::vector<steps::Point> points = {{0.28, ring_hz(0.28)}, {0.32, ring_hz(0.32)}};
    steps::Preset preset = steps::secant_preset(points, 5e9, 0.005);
    expect_near(preset.vctrl, 0.3, 1e-9, "preset on a straight line");
    expect_near(preset.slope_hz_per_v, -2.6e9, 1, "slope");

    // a far point stays out of the secant; the last point's error keeps its sign
    points = {{0.10, ring_hz(0.10) + 3e8}, {0.28, ring_hz(0.28)}, {0.32, ring_hz(0.32)}, {0.3002, ring_hz(0.3002)}};
    preset = steps::secant_preset(points, 5e9, 0.005);
    expect_near(preset.vctrl, 0.3, 1e-9, "preset with a far point");
    expect_near(preset.last_error_mv, 0.2, 1e-6, "error of a point 0.2 mV high");
    points.back() = {0.2998, ring_hz(0.2998)};
    expect_near(steps::secant_preset(points, 5e9, 0.005).last_error_mv, -0.2, 1e-6, "error of a point 0.2 mV low");

    // a ring that speeds up as vctrl rises is refused
    expect_throws<Error>([] { steps::secant_preset({{0.28, 4.9e9}, {0.32, 5.1e9}}, 5e9, 0.005); }, "rising slope");
    expect_throws<Error>([] { steps::secant_preset({{0.28, 4.9e9}}, 5e9, 0.005); }, "one point");
    expect_throws<Error>([] { steps::secant_preset({{0.28, 4.9e9}, {0.28, 5.1e9}}, 5e9, 0.005); }, "same vctrl twice");

    // a point 0.1 mV from the nearest, with 100 kHz of error, stays out of the slope
    points = {{0.28, ring_hz(0.28)}, {0.3001, ring_hz(0.3001)}, {0.3002, ring_hz(0.3002) + 1e5}};
    preset = steps::secant_preset(points, 5e9, 0.005);
    expect_near(preset.slope_hz_per_v, -2.6e9, 1, "slope from points 20 mV apart");
    expect_near(preset.last_error_mv, (ring_hz(0.3002) + 1e5 - 5e9) / -2.6e6, 1e-9, "error on the far slope");

    // the loop bench at ff, -40 C: four points on a flat stretch below the target and a first step past it; the
    // secant from the flat stretch would propose that step again, so the bracket takes over
    points = {{0.302516, 4959370225}, {0.310516, 4952089191}, {0.318516, 4946114773}, {0.326516, 4940679370},
              {0.2578742362, 5082060000}};
    preset = steps::secant_preset(points, 5e9, 0.005);
    double bracket_slope = (4959370225.0 - 5082060000.0) / (0.302516 - 0.2578742362);
    expect_near(preset.vctrl, 0.2578742362 + (5e9 - 5082060000.0) / bracket_slope, 1e-9, "preset inside the bracket");
    expect(preset.vctrl > 0.2578742362 && preset.vctrl < 0.302516, "preset between the points either side");
    expect_near(preset.slope_hz_per_v, bracket_slope, 1, "slope of the bracket");
    expect_near(preset.last_error_mv, 82.06e6 / bracket_slope * 1e3, 1e-6, "last point's error on the bracket's slope");
    // the same points in the other order give the same preset
    std::reverse(points.begin(), points.end());
    expect_near(steps::secant_preset(points, 5e9, 0.005).vctrl, 0.2578742362 + (5e9 - 5082060000.0) / bracket_slope,
                1e-9, "bracket with the points reversed");
    // a secant that lands well inside the bracket stands: 0.3033 V from the two points above the target, where
    // the bracket's line would give 0.3027 V
    preset = steps::secant_preset({{0.30, 5.01e9}, {0.29, 5.04e9}, {0.33, 4.90e9}}, 5e9, 0.005);
    expect_near(preset.vctrl, 0.30 + 0.01 / 3.0, 1e-9, "secant inside the bracket");
    expect_near(preset.slope_hz_per_v, -3e9, 1, "secant's slope inside the bracket");
    // the loop bench at ff, -40 C after its long run: the same vctrl run twice, once either side of the target;
    // the secant from points 8 mV apart stands, with a finite slope
    points = {{0.270768, 5028022070}, {0.278768, 5002461880}, {0.286768, 4983348245}, {0.294768, 4969658065},
              {0.2797984183, 4999752406}, {0.2797984183, 5000177041}};
    preset = steps::secant_preset(points, 5e9, 0.005);
    expect(std::isfinite(preset.slope_hz_per_v) && preset.slope_hz_per_v < -1e9 && preset.slope_hz_per_v > -4e9,
           "finite slope with a repeated vctrl (" + std::to_string(preset.slope_hz_per_v) + " Hz/V)");
    expect_near(preset.vctrl, 0.2797984183, 0.2e-3, "preset at the repeated vctrl");
    // a bracket whose slow point is faster than its fast point's vctrl allows is refused
    expect_throws<Error>([] { steps::secant_preset({{0.30, 4.95e9}, {0.31, 4.94e9}, {0.29, 4.96e9}, {0.32, 5.08e9}},
                                                   5e9, 0.005); },
                         "bracket against the slope");

    Run done = run({"preset", write_file("points_a.txt", "0.28 5.052e9\n0.32 4.948e9\n0.30015 4.99961e9\n"),
                    "--target", "5e9", "--tolerance-mv", "0.2", "--spacing", "0.005"});
    expect_near(figure(done, "done"), 1, 0, "0.15 mV is within 0.2 mV");
    Run again = run({"preset", write_file("points_b.txt", "0.28 5.052e9\n0.32 4.948e9\n0.3003 4.99922e9\n"),
                     "--target", "5e9", "--tolerance-mv", "0.2", "--spacing", "0.005"});
    expect_near(figure(again, "done"), 0, 0, "0.3 mV is outside 0.2 mV");
    expect_failure({"preset", write_file("points_c.txt", "0.28 5.052e9\n0.32\n"), "--target", "5e9",
                    "--tolerance-mv", "0.2", "--spacing", "0.005"},
                   "a short row");
}

void test_fit()
{
    // straight line, ends extended to 0 and vdd, divided by the ratio
    std::vector<steps::Point> points = {{0.30, ring_hz(0.30)}, {0.28, ring_hz(0.28)}, {0.32, ring_hz(0.32)}};
    steps::OscillatorTable table = steps::fit_oscillator(points, 20, 0.7, 0.005);
    expect(table.vctrl.size() == 5, "table of 3 points and 2 ends");
    expect_near(table.vctrl.front(), 0.0, 0, "table starts at 0 V");
    expect_near(table.vctrl.back(), 0.7, 0, "table ends at vdd");
    expect_near(table.freq_hz.front(), ring_hz(0.0) / 20, 1, "frequency at 0 V over the ratio");
    expect_near(table.freq_hz.back(), ring_hz(0.7) / 20, 1, "frequency at vdd over the ratio");
    expect(table.vctrl[1] < table.vctrl[2] && table.vctrl[2] < table.vctrl[3], "table sorted by vctrl");

    // a point near one kept earlier is dropped, whichever comes first
    points = {{0.300, 5.0e9}, {0.302, 4.95e9}, {0.28, ring_hz(0.28)}};
    table = steps::fit_oscillator(points, 20, 0.7, 0.005);
    expect(table.vctrl.size() == 4, "the point 2 mV from the first is dropped");
    expect_near(table.freq_hz[2], 5.0e9 / 20, 1, "the first of two near points is kept");
    points = {{0.302, 4.95e9}, {0.300, 5.0e9}, {0.28, ring_hz(0.28)}};
    table = steps::fit_oscillator(points, 20, 0.7, 0.005);
    expect_near(table.freq_hz[2], 4.95e9 / 20, 1, "the first of two near points is kept, other order");

    // a steep line that runs below zero before vdd is refused
    expect_throws<Error>([] { steps::fit_oscillator({{0.3, 5e9}, {0.31, 4e9}}, 20, 0.7, 0.005); }, "negative end");
    expect_throws<Error>([] { steps::fit_oscillator({{0.3, 5e9}, {0.301, 4.99e9}}, 20, 0.7, 0.005); }, "too close");

    Run fit = run({"fit", write_file("fit.txt", "0.28 5.052e9\n0.32 4.948e9\n"), "--ratio", "20", "--vdd", "0.7",
                   "--spacing", "0.005"});
    expect(fit.code == 0 && fit.out.find("cntl_array=[0.000000000e+00 2.8") == 0, "fit line: " + fit.out);
    expect_failure({"fit", write_file("fit_b.txt", "0.28 5.052e9\n0.32 x\n"), "--ratio", "20", "--vdd", "0.7",
                    "--spacing", "0.005"},
                   "a garbled point");
}

void test_trim()
{
    // Icp = 10 uA (k + 1), flat in vctrl; 2 pi 20 5.5 MHz / (2.6 GHz/V 7.2 kOhm) = 36.9 uA
    std::string table = "# pump\ncorner tt\n";
    for (int code = 0; code < 8; ++code)
        for (double vctrl : {0.15, 0.35, 0.55}) {
            char line[128];
            std::snprintf(line, sizeof line, "icp %d %.2f %.3e %.3e\n", code, vctrl, 10e-6 * (code + 1),
                          10e-6 * (code + 1));
            table += line;
        }
    std::string path = write_file("params.txt", table);
    std::vector<steps::PumpCurrent> currents = steps::read_pump_currents(path);
    steps::Trim trim = steps::choose_trim(currents, 0.3, -2.6e9, 20, 5.5e6, 7.2e3);
    expect_near(trim.wanted_a, 2 * pi * 20 * 5.5e6 / (2.6e9 * 7.2e3), 1e-12, "wanted Icp");
    expect(trim.code == 3, "code for 36.9 uA: " + std::to_string(trim.code));
    expect(steps::choose_trim(currents, 0.3, 2.6e9, 20, 5.5e6, 7.2e3).code == 3, "sign of Kvco does not matter");
    expect(steps::choose_trim(currents, 0.3, -1.3e9, 20, 5.5e6, 7.2e3).code == 6, "half the gain: 73.8 uA");

    // a missing code fails
    std::string partial = table.substr(0, table.find("icp 7"));
    expect_throws<Error>([&] { steps::choose_trim(steps::read_pump_currents(write_file("partial.txt", partial)), 0.3,
                                                  -2.6e9, 20, 5.5e6, 7.2e3); },
                         "missing code 7");
    expect_failure({"trim", write_file("bad_icp.txt", "icp 3 0.35 40e-6\n"), "--vctrl", "0.3", "--kvco",
                    "-2.6e9", "--ratio", "20", "--crossover", "5.5e6", "--r", "7.2e3"},
                   "a short icp record");
    Run command = run({"trim", path, "--vctrl", "0.3", "--kvco", "-2.6e9", "--ratio", "20", "--crossover", "5.5e6",
                       "--r", "7.2e3"});
    expect_near(figure(command, "trim"), 3, 0, "trim command");
}

std::vector<double> edge_train(double first, double period, int count)
{
    std::vector<double> edges;
    for (int index = 0; index < count; ++index)
        edges.push_back(first + index * period);
    return edges;
}

void test_timing()
{
    // fdiv at 1.3 ns + k 4 ns; the buffer adds 25 ps to the source edges at 0.51 ns + k 4 ns
    std::vector<double> fdiv = edge_train(1.3e-9, 4e-9, 4);
    std::vector<double> source = edge_train(0.51e-9, 4e-9, 4);
    std::vector<double> reference = edge_train(0.535e-9, 4e-9, 4);
    steps::StepTiming timing = steps::step_timing(fdiv, source, reference, 8e-9, 60e-12, 4e-9, 20e-12, 20);
    expect_near(timing.buffer_delay, 25e-12, 1e-16, "buffer delay");
    expect_near(timing.fdiv_edge, 13.3e-9, 1e-16, "fdiv edge 2 ns after the release");
    expect_near(timing.release, 11.3e-9, 1e-16, "release");
    expect_near(timing.reference_start, 13.3e-9 - 60e-12 - 25e-12 - 10e-12 - 12e-9, 1e-16, "pulse delay");
    expect_near(timing.stop, 11.3e-9 + 80e-9 + 1e-9, 1e-16, "stop");

    // a lagging step moves the reference the other way
    steps::StepTiming lag = steps::step_timing(fdiv, source, reference, 8e-9, -60e-12, 4e-9, 20e-12, 20);
    expect_near(lag.reference_start - timing.reference_start, 120e-12, 1e-16, "sign of the step");

    // fdiv at twice the reference rate, or ending early, fails
    expect_throws<Error>([&] { steps::step_timing(edge_train(1.3e-9, 2e-9, 8), source, reference, 8e-9, 60e-12, 4e-9,
                                                  20e-12, 20); },
                         "fdiv at twice the rate");
    expect_throws<Error>([&] { steps::step_timing(edge_train(1.3e-9, 4e-9, 2), source, reference, 8e-9, 60e-12, 4e-9,
                                                  20e-12, 20); },
                         "no fdiv edge after the release");
    expect_throws<Error>([&] { steps::step_timing(fdiv, source, {}, 8e-9, 60e-12, 4e-9, 20e-12, 20); }, "no reference");

    Run buffer = run({"buffer", "--source", write_file("source_b.txt", "0.51e-9\n4.51e-9\n"), "--reference",
                      write_file("reference_b.txt", "0.535e-9\n4.545e-9\n"), "--before", "8e-9", "--period",
                      "4e-9"});
    expect_near(figure(buffer, "buffer_s"), 35e-12, 1e-16, "buffer delay of the last pair");

    Run command = run({"timing", "--fdiv", write_file("fdiv.txt", "1.3e-9\n5.3e-9\n9.3e-9\n13.3e-9\n"),
                       "--source", write_file("source.txt", "0.51e-9\n4.51e-9\n"), "--reference",
                       write_file("reference.txt", "0.535e-9\n4.535e-9\n"), "--release", "8e-9", "--step-ps", "60",
                       "--period", "4e-9", "--rise", "20e-12", "--cycles", "20"});
    expect_near(figure(command, "release_s"), 11.3e-9, 1e-16, "timing command release");
    expect_failure({"timing", "--fdiv", write_file("fdiv_bad.txt", "1.3e-9\n5.3e-9\n4.3e-9\n"), "--source",
                    scratch_folder + "/source.txt", "--reference", scratch_folder + "/reference.txt", "--release",
                    "8e-9", "--step-ps", "60", "--period", "4e-9", "--rise", "20e-12", "--cycles", "20"},
                   "edges out of order");
}

void test_settle_timing()
{
    // preset 1 mV above the 5 GHz point: 249.87 MHz, rising edge (phase 180) at 4 ns
    steps::SettleTiming timing =
        steps::settle_timing(2e-9, 5e9, -2.6e9, 0.300, 0.301, 20, 25e-12, 60e-12, 4e-9, 20e-12, 100);
    expect_near(timing.osc_hz, (5e9 - 2.6e6) / 20, 1e-3, "oscillator frequency at the start");
    expect_near(timing.fdiv_edge, 4e-9, 1e-18, "fdiv edge");
    double phase_at_edge = std::fmod(timing.osc_phase_deg + 360.0 * timing.osc_hz * timing.fdiv_edge, 360.0);
    expect_near(phase_at_edge, 180.0, 1e-6, "phase 180 at the fdiv edge");
    expect(timing.osc_phase_deg >= 0 && timing.osc_phase_deg < 360, "start phase wrapped");
    expect_near(timing.reference_start, 4e-9 - 95e-12, 1e-16, "reference pulse delay");
    expect_near(timing.stop, 2e-9 + 400e-9 + 1e-9, 1e-16, "stop");
}

const char* operating_point =
    "vdd = 7.0000000000e-01\n"
    "vdd#branch = -1.2e-04\n"
    "vctrl = 3.0000000000e-01\n"
    "xlf.c1n = 3.0000000000e-01\n"
    "icp = 3.0276754513e-01\n"
    "t0s = 0.0000000000e+00\n"
    "fdiv = 8.1178158076e-12\n"
    "xcp.pbu = 3.7623208305e-01\n"
    "xcp.dum = 3.0005240338e-01\n"
    "xbuft0.n_y_1 = 6.9997459463e-01\n"
    "n.xcp.ndn#di = 1.0e-03\n";

void test_start_set()
{
    steps::StartSet set = steps::start_set(steps::read_operating_point(write_file("op.txt", operating_point)));
    std::map<std::string, double> pll(set.pll.begin(), set.pll.end());
    std::map<std::string, double> settle(set.settle.begin(), set.settle.end());
    expect_near(set.pbu_v, 0.37623208305, 1e-12, "pbu at the operating point");
    expect_near(set.dum_offset_v, 0.05240338e-3, 1e-12, "dum above vctrl at the operating point");
    expect(pll.count("vdd") && settle.count("vdd"), "vdd in both start sets");
    expect(pll.count("xpll.xcp.pbu") && pll.count("xpll.icp") && pll.count("xpll.xbuft0.n_y_1"),
           "pump, bias and buffer nodes inside es_pll");
    expect(pll.count("t0s") && !pll.count("xpll.t0s"), "source nodes at the top");
    expect(!pll.count("xpll.fdiv") && !pll.count("fdiv"), "the behavioural divider's node stays out of es_pll");
    expect(settle.count("fdiv"), "the settling bench keeps its own fdiv");
    for (const auto& nodes : {pll, settle})
        for (const auto& [name, value] : nodes)
            expect(name.find("vctrl") == std::string::npos && name.find("c1n") == std::string::npos &&
                       name.find('#') == std::string::npos,
                   "node " + name + " should not be in a start set");

    // missing supply, garbled line, twice the same node
    std::string text = operating_point;
    expect_throws<Error>([&] { steps::start_set(steps::read_operating_point(
                                   write_file("op_b.txt", text.substr(text.find("vctrl")))));
                         },
                         "no vdd");
    expect_throws<Error>([&] { steps::read_operating_point(write_file("op_c.txt", text + "xcp.sp 0.3\n")); },
                         "no equals sign");
    expect_throws<Error>([&] { steps::read_operating_point(write_file("op_d.txt", text + "vdd = 0.7\n")); },
                         "vdd twice");
    Run command = run({"start-set", scratch_folder + "/op.txt", "--pll", scratch_folder + "/pll.sp", "--settle",
                       scratch_folder + "/settle.sp"});
    expect_near(figure(command, "pbu_dc_v"), 0.37623208305, 1e-9, "start-set command");
    std::ifstream written(scratch_folder + "/pll.sp");
    std::string contents((std::istreambuf_iterator<char>(written)), std::istreambuf_iterator<char>());
    expect(contents.find(".ic v(xpll.xcp.pbu)=3.7623208305e-01") != std::string::npos, "pll start file");
}

void test_start_state()
{
    // dum 1.5 mV above vctrl holds; pbu 2.5 mV off fails, either sign
    steps::StartState held = steps::start_state(0.3015, 0.300, 0.3770, 0.3762, 2.0);
    expect_near(held.dum_mv, 1.5, 1e-9, "dum above vctrl");
    expect_near(held.pbu_mv, 0.8, 1e-9, "pbu above its operating point");
    expect(held.held, "1.5 and 0.8 mV hold");
    expect(!steps::start_state(0.300, 0.300, 0.3787, 0.3762, 2.0).held, "pbu 2.5 mV high");
    expect(!steps::start_state(0.300, 0.300, 0.3737, 0.3762, 2.0).held, "pbu 2.5 mV low");
    expect(!steps::start_state(0.2975, 0.300, 0.3762, 0.3762, 2.0).held, "dum 2.5 mV low");
    expect_near(steps::start_state(0.2975, 0.300, 0.3762, 0.3762, 2.0).dum_mv, -2.5, 1e-9, "sign of dum");

    // from a waveform: values at 8 ns, between samples
    std::string wave = " time v(vctrl) v(dum) v(pbu)\n"
                       " 0.0e+00 3.000e-01 3.100e-01 4.000e-01\n"
                       " 6.0e-09 3.000e-01 3.010e-01 3.770e-01\n"
                       " 1.0e-08 3.000e-01 3.000e-01 3.760e-01\n";
    std::string path = write_file("wave.txt", wave);
    Run ok = run({"start", path, "--at", "8e-9", "--vctrl", "v(vctrl)", "--dum", "v(dum)", "--pbu", "v(pbu)",
                  "--pbu-dc", "0.3762", "--limit-mv", "2"});
    expect_near(figure(ok, "start_dum_mv"), 0.5, 1e-6, "dum at 8 ns");
    expect_near(figure(ok, "start_pbu_mv"), 0.3, 1e-6, "pbu at 8 ns");
    expect_near(figure(ok, "start_held"), 1, 0, "start held at 8 ns");
    Run early = run({"start", path, "--at", "1e-9", "--vctrl", "v(vctrl)", "--dum", "v(dum)", "--pbu", "v(pbu)",
                     "--pbu-dc", "0.3762", "--limit-mv", "2"});
    expect_near(figure(early, "start_held"), 0, 0, "start not held at 1 ns");
    expect_near(figure(early, "start_pbu_mv"), (0.4 - 0.023 / 6 - 0.3762) * 1e3, 1e-6, "pbu 20 mV high at 1 ns");
    expect(early.err.find("not held") != std::string::npos, "no message for a start not held");
    expect_failure({"start", path, "--at", "8e-9", "--vctrl", "v(vctrl)", "--dum", "v(dummy)", "--pbu", "v(pbu)",
                    "--pbu-dc", "0.3762", "--limit-mv", "2"},
                   "a missing signal");
    expect_failure({"start", path, "--at", "20e-9", "--vctrl", "v(vctrl)", "--dum", "v(dum)", "--pbu", "v(pbu)",
                    "--pbu-dc", "0.3762", "--limit-mv", "2"},
                   "an instant after the record");
}

void test_push_and_sum()
{
    std::string path = write_file("push.txt", " time v(vctrl)\n 0 0.294\n 2e-11 0.3005\n 4e-11 0.3004\n");
    Run push = run({"push", path, "--sig", "v(vctrl)", "--at", "2e-11", "--initial", "0.294"});
    expect_near(figure(push, "push_v"), 0.0065, 1e-12, "push of vctrl");
    expect_near(figure(run({"reached", path, "--stop", "4e-11"}), "end_s"), 4e-11, 1e-20, "run reached its stop");
    expect_failure({"reached", path, "--stop", "8e-11"}, "a run cut short at half its stop time");
    Run sum = run({"sum", "power_mw", "3.5", "-0.25"});
    expect_near(figure(sum, "power_mw"), 3.25, 1e-12, "sum");
    expect_near(figure(run({"product", "vmid_v", "0.7", "0.5"}), "vmid_v"), 0.35, 1e-12, "product");
    expect_failure({"sum", "power_mw", "3.5", "mW"}, "a word to add");
    expect_failure({"product", "vmid_v", "0.7", "half"}, "a word to multiply");
    expect_failure({"sum", "power_mw"}, "nothing to add");
    expect_failure({"nokit"}, "an unknown command");
}

const std::vector<Test> tests = {
    {"band by binary search", test_band_search},
    {"band nearer of two", test_band_nearer},
    {"band command and bad input", test_band_command},
    {"preset by secant", test_preset},
    {"fitted oscillator table", test_fit},
    {"trim from the pump table", test_trim},
    {"phase-step timing", test_timing},
    {"settling-run timing", test_settle_timing},
    {"start set from an operating point", test_start_set},
    {"start state at the release", test_start_state},
    {"push and sum", test_push_and_sum},
};

}  // namespace

int main()
{
    Scratch scratch("es_steps_test.XXXXXX");
    return run_all(tests) == 0 ? 0 : 1;
}
