// es_frontend tests

#include "check.hpp"
#include "frontend.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace {

using namespace checks;
using namespace frontend;

const double pi = 3.14159265358979323846;
std::string cases = "tests/cases/frontend";
const std::string scratch = "build/frontend/test";

// Records of one es_frontend run: exit status and 'name value' lines
struct Run {
    int status;
    std::string out;
    std::string err;
};

Run run(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    int status = run_command(args, out, err);
    return {status, out.str(), err.str()};
}

double record(const std::string& text, const std::string& name)
{
    std::istringstream lines(text);
    std::string key;
    double value;
    while (lines >> key >> value)
        if (key == name)
            return value;
    return std::nan("");
}

// A wrdata transient: a straight edge from 0 to vdd over the given time, starting at the given time
void write_ramp(const std::string& path, double start, double length, bool rising)
{
    std::ofstream file(path);
    file << "time v(node)\n";
    for (int i = 0; i <= 400; ++i) {
        double t = i * 1e-12, share = std::min(1.0, std::max(0.0, (t - start) / length));
        file << t << " " << 0.7 * (rising ? share : 1.0 - share) << "\n";
    }
}

void test_fit()
{
    std::cout << "fit: white plus flicker\n";
    std::vector<double> f, s;
    for (int k = 0; k <= 25; ++k) {
        f.push_back(1e3 * std::pow(10.0, k / 5.0));
        s.push_back(8e-23 + 8e-18 / f.back());
    }
    WhiteFlicker exact = fit_white_flicker(f, s, 1e3, 1e8);
    check_relative(exact.white, 8e-23, 1e-9, "exact form: white 8e-23");
    check_relative(exact.flicker, 8e-18, 1e-9, "exact form: flicker 8e-18");
    check(exact.raised < 1e-9 && exact.worst_pct < 1e-6 && exact.points == 26, "exact form: nothing raised");

    // A bump of 10 % at 10 MHz: the record must bound it
    std::vector<double> bumped = s;
    for (size_t i = 0; i < f.size(); ++i)
        bumped[i] *= 1.0 + 0.1 * std::exp(-std::pow(std::log10(f[i] / 1e7), 2) / 0.02);
    WhiteFlicker bound = fit_white_flicker(f, bumped, 1e3, 1e8);
    bool above = true;
    for (size_t i = 0; i < f.size(); ++i)
        above = above && bound.white + bound.flicker / f[i] >= bumped[i] * (1.0 - 1e-12);
    check(above, "a 10 % bump: the form lies nowhere below the spectrum");
    check(bound.white < 8e-23 * 1.11 && bound.white > 8e-23 * 1.05, "a 10 % bump: white raised by 5 to 11 %");
    check_throws<std::exception>([&] { fit_white_flicker(f, s, 2e8, 1e9); },
                                 "a range with no points", "fewer than three points");
    std::vector<double> negative = s;
    negative[3] = -1e-22;
    check_throws<std::exception>([&] { fit_white_flicker(f, negative, 1e3, 1e8); }, "a negative power", "not positive");
}

void test_integral()
{
    std::cout << "integral: power-law pieces\n";
    std::vector<double> f = {1e6, 1e7, 1e8, 1e9}, flat = {2e-15, 2e-15, 2e-15, 2e-15}, falling;
    for (double x : f)
        falling.push_back(1e-3 / (x * x));
    check_relative(integrate_power(f, flat, 1e6, 1e9), 2e-15 * (1e9 - 1e6), 1e-12, "flat: S (f2 - f1)");
    check_relative(integrate_power(f, flat, 3e6, 5e8), 2e-15 * (5e8 - 3e6), 1e-12, "flat, limits inside pieces");
    check_relative(integrate_power(f, falling, 2e6, 1e9), 1e-3 * (1.0 / 2e6 - 1.0 / 1e9), 1e-9, "1 / f^2: exact");
    check_throws<std::exception>([&] { integrate_power(f, flat, 1e5, 1e9); },
                                 "a limit outside the sweep", "leaves the sweep");
}

void test_edges()
{
    std::cout << "edges: slope, transition time and stage jitter\n";
    write_ramp(scratch + "/rise.txt", 100e-12, 20e-12, true);
    measure::Waveform rise = measure::read_wrdata(scratch + "/rise.txt");
    EdgeShape up = measure_edge(rise.time(), rise.signal("v(node)"), 0.7, measure::Edge::rising, 50e-12);
    check_relative(up.slope, 0.7 / 20e-12, 1e-9, "rising ramp of 20 ps: 35 mV/ps");
    check_relative(up.rise_time, 16e-12, 1e-9, "rising ramp of 20 ps: 16 ps from 10 to 90 %");
    check_relative(up.time, 110e-12, 1e-9, "rising ramp: half the supply at 110 ps");
    check_throws<std::exception>([&] { measure_edge(rise.time(), rise.signal("v(node)"), 0.7, measure::Edge::falling,
                                                    0.0); },
                                 "a rising ramp read for a falling edge", "no falling edge");
    check_throws<std::exception>([&] { measure_edge(rise.time(), rise.signal("v(node)"), 0.7, measure::Edge::rising,
                                                    200e-12); },
                                 "an edge before the start", "no rising edge");

    write_ramp(scratch + "/fall.txt", 150e-12, 40e-12, false);
    measure::Waveform fall = measure::read_wrdata(scratch + "/fall.txt");
    EdgeShape down = measure_edge(fall.time(), fall.signal("v(node)"), 0.7, measure::Edge::falling, 0.0);
    check_relative(down.slope, 0.7 / 40e-12, 1e-9, "falling ramp of 40 ps: 17.5 mV/ps, a magnitude");
    check_relative(down.rise_time, 32e-12, 1e-9, "falling ramp of 40 ps: 32 ps from 90 to 10 %");

    // Flat held noise: sigma^2 = S (f_max - 1 / (2 pi t_r))
    std::vector<double> f = {1e6, 1e9, 1e12}, s = {1e-17, 1e-17, 1e-17};
    StageJitter stage = stage_jitter(f, s, up);
    double low = 1.0 / (2.0 * pi * 16e-12);
    check_relative(stage.low_hz, low, 1e-9, "held noise from 1 / (2 pi t_r) = 9.95 GHz");
    check_relative(stage.jitter_s, std::sqrt(1e-17 * (1e12 - low)) / (0.7 / 20e-12), 1e-9,
                   "stage jitter: sigma_v over the slope");
}

void test_spectra()
{
    std::cout << "spectra: devices, groups and bad files\n";
    Spectra spectra = read_spectra(cases + "/pump_noise.txt");
    std::vector<std::string> devices = spectra.devices();
    check(devices.size() == 4, "four devices, their parts left out (" + std::to_string(devices.size()) + ")");
    check_device_sum(spectra, 1e-6);
    check(true, "the devices add up to the whole output noise");
    check_throws<std::exception>([] { read_spectra(cases + "/garbled_spectra.txt"); },
                                 "a garbled value", "line 3: '1.0e-9x'");
    check_throws<std::exception>([] { read_spectra(cases + "/none.txt"); }, "a missing file", "cannot open");
    check_throws<std::exception>([] { read_spectra(cases + "/hold_off.log"); },
                                 "a file without a frequency column", "not frequency");
}

void test_commands()
{
    std::cout << "commands: records and failures\n";
    Run pump = run({"pump", cases + "/pump_noise.txt", "--from", "1e3", "--to", "1e8", "--group", ".xbias."});
    check(pump.status == 0, "pump: runs");
    check_relative(record(pump.out, "pump_white_a2hz"), 6.001e-23, 1e-6, "pump: white of both pump devices and the buffer");
    check_relative(record(pump.out, "pump_flicker_a2"), 6e-18, 1e-6, "pump: flicker of both pump devices");
    check_relative(record(pump.out, "bias_white_a2hz"), 1e-24, 1e-6, "bias: its own device alone");
    check(record(pump.out, "bias_flicker_a2") < 1e-30, "bias: no flicker");
    Run swapped = run({"pump", cases + "/pump_noise.txt", "--from", "1e3", "--to", "1e8", "--group", ".xcp."});
    check_relative(record(swapped.out, "bias_white_a2hz"), 6e-23, 1e-6, "the group picks the devices, not their order");
    Run nobody = run({"pump", cases + "/pump_noise.txt", "--from", "1e3", "--to", "1e8", "--group", ".xnone."});
    check(nobody.status == 1 && nobody.out.empty(), "a group with no device fails with no record");

    Run holds = run({"thresholds", cases + "/hold_off.log", "--vdd", "0.7", "--tolerance", "0.005"});
    check(holds.status == 1 && holds.err.find("up held at 0.3612") != std::string::npos,
          "a node 11 mV off its threshold fails");
    Run loose = run({"thresholds", cases + "/hold_off.log", "--vdd", "0.7", "--tolerance", "0.02"});
    check(loose.status == 0, "within a wider tolerance it passes");
    Run none = run({"thresholds", cases + "/pump_noise.txt", "--vdd", "0.7", "--tolerance", "0.005"});
    check(none.status == 1, "a log with no threshold lines fails");

    // Two matched stages add in power
    {
        std::ofstream flat(scratch + "/flat.txt");
        flat << "frequency onoise_spectrum\n1e6 1e-8\n1e9 1e-8\n1e12 1e-8\n";
    }
    std::string stage = scratch + "/flat.txt:" + scratch + "/rise.txt:v(node):rise:";
    Run one = run({"jitter", "pfd_jitter_s", "--vdd", "0.7", "--after", "0", "--stage", stage + "1"});
    Run two = run({"jitter", "pfd_jitter_s", "--vdd", "0.7", "--after", "0", "--stage", stage + "2"});
    Run both = run({"jitter", "pfd_jitter_s", "--vdd", "0.7", "--after", "0", "--stage", stage + "1", "--stage",
                    stage + "1"});
    check(one.status == 0 && two.status == 0, "jitter: runs");
    check_relative(record(two.out, "pfd_jitter_s"), std::sqrt(2.0) * record(one.out, "pfd_jitter_s"), 1e-5,
                   "a stage counted twice: sqrt 2 times one");
    check_relative(record(both.out, "pfd_jitter_s"), record(two.out, "pfd_jitter_s"), 1e-9,
                   "two equal stages: the same as one counted twice");
    Run bad = run({"jitter", "pfd_jitter_s", "--vdd", "0.7", "--after", "0", "--stage", stage + "0"});
    check(bad.status == 1 && bad.out.empty(), "a stage counted zero times fails");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 1)
        cases = argv[1];
    std::system(("mkdir -p " + scratch).c_str());
    test_fit();
    test_integral();
    test_edges();
    test_spectra();
    test_commands();
    return report();
}
