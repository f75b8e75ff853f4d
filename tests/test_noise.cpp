// es_noise tests

#include "check.hpp"
#include "noise.hpp"

#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <random>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace {

using namespace checks;
using noise::Error;
using noise::pi;

std::string cases_folder;

struct Run {
    int code;
    std::string out;
    std::string err;
};

Run run(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    Run result;
    result.code = noise::run_command(args, out, err);
    result.out = out.str();
    result.err = err.str();
    return result;
}

void expect_failure(const std::vector<std::string>& args, const std::string& reason)
{
    Run result = run(args);
    expect(result.code != 0, args.front() + " should fail (" + reason + ") but exited 0");
    expect(result.err.find("error: ") != std::string::npos, "no 'error: ' line for " + reason);
    expect(result.out.empty(), "figures printed although " + reason + ":\n" + result.out);
}

std::string case_file(const std::string& name)
{
    return cases_folder + "/" + name;
}

// A sinusoidal oscillator with charge kicks into a0p: the differential a0p - a0n is A sin(theta), and a charge
// q moves a0p by q / C. With the amplitude held, the state (A sin theta + q / C, A cos theta) gives the new
// phase, theta advances by (q / C A) cos theta, and the edges move by -(q / C A) cos theta / (2 pi f0).
// Measured from the differential's peak, x = theta - pi / 2, that is Hajimiri's Gamma(x) = -sin(x) with
// q_max = C A: h(phase) = -cos(2 pi phase) / (2 pi f0 C A), phase from the rising zero crossing.
struct Sinusoid {
    double f0 = 5e9;
    double amplitude = 0.5;  // differential, V
    double capacitance = 50e-15;
    double common = 0.35;
};

double sinusoid_h(const Sinusoid& ring, double phase)
{
    return -std::cos(2 * pi * phase) / (2 * pi * ring.f0 * ring.capacitance * ring.amplitude);
}

std::string write_sinusoid(const std::string& name, const Sinusoid& ring, const std::vector<noise::Kick>& kicks,
                           double stop)
{
    std::string path = scratch_folder + "/" + name;
    std::ofstream file(path);
    file << "time";
    for (const std::string& node : noise::ring_nodes)
        file << " v(" << node << ")";
    file << " v(" << noise::bias_node << ")\n";

    // steps of 1.4 to 2.6 ps, as a variable-step run takes
    std::mt19937_64 generator(7);
    double time = 0.0, excess = 0.0;
    size_t next = 0;
    char line[512];
    while (time <= stop) {
        while (next < kicks.size() && kicks[next].time <= time) {
            double theta = 2 * pi * ring.f0 * kicks[next].time + excess;
            double push = kicks[next].charge / ring.capacitance;
            excess += std::atan2(ring.amplitude * std::sin(theta) + push, ring.amplitude * std::cos(theta)) -
                      std::atan2(std::sin(theta), std::cos(theta));
            ++next;
        }
        double theta = 2 * pi * ring.f0 * time + excess;
        double pairs[3];
        for (int pair = 0; pair < 3; ++pair)
            pairs[pair] = 0.5 * ring.amplitude * std::sin(theta - 2 * pi * pair / 6.0);
        std::snprintf(line, sizeof line, "%.15e %.12e %.12e %.12e %.12e %.12e %.12e %.12e\n", time,
                      ring.common + pairs[0], ring.common - pairs[0], ring.common + pairs[1], ring.common - pairs[1],
                      ring.common + pairs[2], ring.common - pairs[2], 0.18);
        file << line;
        time += 2e-12 * (0.7 + 0.6 * (static_cast<double>(generator() >> 11) * 0x1.0p-53));
    }
    if (!file)
        throw Failure("cannot write " + path);
    return path;
}

// tests

void test_kick_charge()
{
    // The PWL's triangles carry exactly the planned charge, in both signs, and a 1 ps grid around each kick
    noise::KickPlan plan{200e-12, 1.0e-9, 2.0e-9, 3, 3, 0.5e-15};
    std::vector<noise::Kick> kicks = noise::plan_kicks(plan);
    expect(kicks.size() == 6, "three pairs make six kicks");
    std::ostringstream source;
    noise::write_kick_source(source, kicks, 5e-12, 35e-12, kicks.back().time + 600e-12);
    std::istringstream lines(source.str());
    std::string line;
    std::vector<std::pair<double, double>> points;
    while (std::getline(lines, line)) {
        if (line.rfind("+ ", 0) != 0)
            continue;
        double time, current;
        expect(std::sscanf(line.c_str(), "+ %lf %lf", &time, &current) == 2, "PWL point '" + line + "'");
        points.emplace_back(time, current);
    }
    for (size_t k = 0; k < kicks.size(); ++k) {
        double charge = 0.0;
        for (size_t p = 1; p < points.size(); ++p)
            if (std::fabs(points[p].first - kicks[k].time) < 50e-12)
                charge += 0.5 * (points[p].second + points[p - 1].second) * (points[p].first - points[p - 1].first);
        expect_near(charge, kicks[k].charge, 1e-6 * plan.charge, "charge of kick " + std::to_string(k));
        expect(k % 2 == 0 ? kicks[k].charge > 0 : kicks[k].charge < 0, "kicks alternate +q and -q");
    }
    for (size_t p = 1; p < points.size(); ++p)
        if (points[p].first < kicks.back().time + 35e-12 && points[p].first > kicks.front().time - 5e-12 &&
            std::fabs(points[p].first - points[p - 1].first) < 2e-12)
            expect_near(points[p].first - points[p - 1].first, 1e-12, 1e-18, "1 ps points near the kicks");
    expect(kicks.front().time >= plan.start, "no kick before the start");
    expect_throws<Error>([&] { noise::plan_kicks({200e-12, 1e-9, 2e-9, 3, 1, 0.5e-15}); }, "kicks a cycle apart");
}

void test_sinusoid_isf()
{
    // Recover h = -cos / (2 pi f0 C A) from the crossings of a kicked sinusoid; the tolerance is 1 % of its peak,
    // far inside a factor of 2 or a sign
    Sinusoid ring;
    double period = 1.0 / ring.f0;
    noise::KickPlan plan{period, 0.0, 1.0e-9, 12, 3, 0.2e-15};
    std::vector<noise::Kick> kicks = noise::plan_kicks(plan);
    std::string wave = write_sinusoid("sinusoid.txt", ring, kicks, kicks.back().time + 3.2 * period);
    std::string list = scratch_folder + "/sinusoid_kicks.txt";
    {
        std::ofstream file(list);
        noise::write_kicks(file, kicks);
    }
    std::string isf_path = scratch_folder + "/sinusoid_isf.txt";
    Run result = run({"isf", wave, "--kicks", list, "--from", "0.2e-9", "--settle", "1", "--isf", isf_path,
                      "--order", "3"});
    expect(result.code == 0, "isf on the sinusoid failed:\n" + result.err);
    double peak = 1.0 / (2 * pi * ring.f0 * ring.capacitance * ring.amplitude);
    std::vector<noise::IsfPoint> points = noise::read_isf(isf_path);
    expect(points.size() == 12, "twelve pairs read");
    for (size_t k = 0; k < points.size(); ++k) {
        expect_near(points[k].phase, (k + 0.5) / 12.0, 2e-3, "phase of pair " + std::to_string(k));
        expect_near(points[k].h, sinusoid_h(ring, points[k].phase), 0.01 * peak, "h of pair " + std::to_string(k));
        expect_near(points[k].even, 0.0, 0.01 * peak, "even part of pair " + std::to_string(k));
    }
    noise::Isf isf = noise::fit_isf(points, 3);
    expect_near(isf.rms(), peak / std::sqrt(2.0), 0.01 * peak, "rms of h");
    expect_near(isf.mean(), 0.0, 0.01 * peak, "mean of h");
    // Hajimiri's Gamma = -omega q_max h is -sin of the phase from the peak
    for (double x : {0.3, 1.2, 2.5, 4.0}) {
        double phase = (x + pi / 2) / (2 * pi);
        expect_near(-2 * pi * ring.f0 * ring.capacitance * ring.amplitude * isf.at(phase), -std::sin(x), 0.01,
                    "Gamma at " + text_of(x, 12));
    }
    expect(result.out.find("ring_kicks = 24") != std::string::npos, "24 kicks reported:\n" + result.out);

    // The same run read with a kick list of twice the charge, or the opposite signs, misses the known h
    std::vector<noise::Kick> doubled = kicks, swapped = kicks;
    for (auto& kick : doubled)
        kick.charge *= 2;
    for (size_t k = 0; k + 1 < swapped.size(); k += 2)
        std::swap(swapped[k].charge, swapped[k + 1].charge);
    for (const auto& [name, list_kicks] : {std::make_pair(std::string("doubled"), doubled),
                                           std::make_pair(std::string("swapped"), swapped)}) {
        std::string path = scratch_folder + "/sinusoid_" + name + ".txt";
        std::ofstream file(path);
        noise::write_kicks(file, list_kicks);
        file.close();
        std::string out_path = scratch_folder + "/sinusoid_isf_" + name + ".txt";
        if (name == "swapped") {
            expect_failure({"isf", wave, "--kicks", path, "--from", "0.2e-9", "--settle", "1", "--isf", out_path},
                           "a -q kick listed first");
            continue;
        }
        Run wrong = run({"isf", wave, "--kicks", path, "--from", "0.2e-9", "--settle", "1", "--isf", out_path,
                         "--order", "3"});
        expect(wrong.code == 0, "isf with doubled charges ran");
        double worst = 0.0;
        for (const noise::IsfPoint& point : noise::read_isf(out_path))
            worst = std::max(worst, std::fabs(point.h - sinusoid_h(ring, point.phase)));
        expect(worst > 0.3 * peak, "a doubled charge must miss the known h (worst " + text_of(worst, 12) + ")");
    }
}

void test_bias_cycle()
{
    // The bias points of an unkicked sinusoid: the period, and a0p at the common level at phase 0
    Sinusoid ring;
    std::string wave = write_sinusoid("free.txt", ring, {}, 3e-9);
    std::string bias = scratch_folder + "/bias.txt";
    Run result = run({"cycle", wave, "--from", "1e-9", "--points", "12", "--bias", bias});
    expect(result.code == 0, "cycle failed:\n" + result.err);
    noise::BiasCycle cycle = noise::read_bias(bias);
    expect_near(cycle.period, 1.0 / ring.f0, 1e-17, "period of the free run");
    expect(cycle.phase.size() == 12, "twelve points");
    expect_near(cycle.volts[0][0], ring.common, 1e-4, "a0p at phase 0");
    // linear between samples 2 ps apart, a peak reads up to 4e-4 V low
    expect_near(cycle.volts[3][0], ring.common + 0.5 * ring.amplitude, 5e-4, "a0p at its peak, phase 1/4");
    expect_near(cycle.volts[2][2], ring.common, 1e-4, "a1p at phase 1/6");
    expect_near(cycle.volts[4][4], ring.common, 1e-4, "ckp at phase 1/3");
    expect_near(cycle.volts[5][6], 0.18, 1e-9, "vbp held");

    // Holding sources and their noise runs: each point alters the seven sources, each sensed node reads its own plot
    std::ostringstream holds;
    noise::write_holds(holds, cycle, {"xvco.a0p", "ckp"}, {1e3, 1e9, 3}, "out");
    std::string text = holds.str();
    expect(text.find("Hsense_a0p sense_a0p 0 Vhold_a0p 1") != std::string::npos, "1 ohm sense on a0p");
    expect(text.find("Vhold_vbp xvco.vbp 0 dc 0.18") != std::string::npos, "vbp held");
    expect(text.find("wrdata out/noise_11_ckp.txt noise49.onoise_spectrum") != std::string::npos,
           "the last run reads plot noise49:\n" + text.substr(text.size() - 300));
    expect(text.find(".option klu") == std::string::npos && text.find(" klu") == std::string::npos, "no KLU");
    expect_throws<Error>([&] { noise::write_holds(holds, cycle, {"xvco.vbp"}, {1e3, 1e9, 3}, "out"); }, "vbp sensed");

    noise::BiasCycle read = noise::read_bias(case_file("bias_good.txt"));
    expect(read.phase.size() == 2 && read.volts[1][2] == 0.613512, "bias file read");
    expect_throws<Error>([] { noise::read_bias(case_file("bias_no_origin.txt")); }, "bias file without an origin");
    expect_throws<Error>([] { noise::read_bias(case_file("bias_short_row.txt")); }, "bias row of six voltages");
    expect_throws<Error>([] { noise::read_bias(case_file("no_such_bias.txt")); }, "missing bias file");
    expect_failure({"cycle", scratch_folder + "/none.txt", "--from", "1e-9", "--points", "12", "--bias", bias},
                   "a missing waveform");
}

void test_spectra()
{
    // W + K / f recovered; the 1 kOhm calibration read against 4 k T / R; a spectrum written as a power fails it
    noise::Spectrum spectrum = noise::read_spectrum(case_file("spectrum_wk.txt"));
    noise::WhiteFlicker fit = noise::fit_white_flicker(spectrum, 1e3, 1e9);
    expect_near(fit.white, 3e-23, 3e-29, "white part");
    expect_near(fit.flicker, 1.2e-17, 1.2e-23, "flicker part");
    double error = noise::calibration_error(noise::read_spectrum(case_file("calibration_25c.txt")), 1e3, 25);
    expect_near(error, 0.0, 1e-6, "calibration at 25 C");
    expect(std::fabs(noise::calibration_error(noise::read_spectrum(case_file("calibration_25c.txt")), 1e3, 125)) >
               0.2,
           "the calibration catches a wrong temperature");
    expect(std::fabs(noise::calibration_error(noise::read_spectrum(case_file("calibration_power.txt")), 1e3, 25)) >
               0.9,
           "the calibration catches a density squared twice");
    expect_throws<Error>([] { noise::read_spectrum(case_file("spectrum_garbled.txt")); }, "garbled spectrum");
    expect_throws<Error>([] { noise::read_spectrum(case_file("spectrum_time.txt")); },
                         "a transient file for a spectrum");
    expect_throws<Error>([] { noise::fit_white_flicker(noise::read_spectrum(case_file("spectrum_short.txt")),
                                                       1e3, 1e9); },
                         "three frequencies");
    expect_throws<Error>([] { noise::read_spectrum(case_file("no_such_spectrum.txt")); }, "missing spectrum");
    noise::Spectrum bent = spectrum;
    for (size_t k = 0; k < bent.freq.size(); ++k)
        if (bent.freq[k] > 1e7)
            bent.density[k] *= 3;
    expect_throws<Error>([&] { noise::fit_white_flicker(bent, 1e3, 1e9); }, "a spectrum that W + K / f cannot follow");

    // The command: calibration first, then every point's spectrum
    std::string folder = scratch_folder + "/spectra";
    std::filesystem::create_directories(folder);
    std::filesystem::copy_file(case_file("calibration_25c.txt"), folder + "/calibration.txt");
    for (const char* name : {"noise_00_a0p.txt", "noise_01_a0p.txt"})
        std::filesystem::copy_file(case_file("spectrum_wk.txt"), folder + "/" + name);
    Run result = run({"sources", folder, "--bias", case_file("bias_good.txt"), "--sense", "a0p", "--temp", "25",
                      "--out", scratch_folder + "/sources.txt"});
    expect(result.code == 0, "sources failed:\n" + result.err);
    expect(noise::read_sources(scratch_folder + "/sources.txt").size() == 2, "two sources written");
    expect_failure({"sources", folder, "--bias", case_file("bias_good.txt"), "--sense", "a0p,ckp", "--temp", "25",
                    "--out", scratch_folder + "/sources.txt"},
                   "a sensed node without spectra");
    std::filesystem::copy_file(case_file("calibration_power.txt"), folder + "/calibration.txt",
                               std::filesystem::copy_options::overwrite_existing);
    expect_failure({"sources", folder, "--bias", case_file("bias_good.txt"), "--sense", "a0p", "--temp", "25",
                    "--out", scratch_folder + "/sources.txt"},
                   "a calibration off by its square");
    expect_throws<Error>([] { noise::read_sources(case_file("sources_negative.txt")); }, "a negative W");
}

std::vector<noise::Source> flat_sources(const std::string& node, int points, double white, double flicker)
{
    std::vector<noise::Source> sources;
    for (int k = 0; k < points; ++k)
        sources.push_back({k, static_cast<double>(k) / points, node, {white, flicker, 0.0}});
    return sources;
}

void test_known_coefficients()
{
    // h = h0 sin + hdc with flat W and K: A = 6 f0^2 W (hdc^2 + h0^2 / 2), C = 6 f0^2 K hdc^2
    noise::Isf isf;
    double h0 = 1000.0, hdc = -300.0, f0 = 5e9, white = 3e-23, flicker = 1e-17;
    isf.a = {hdc, 0.0};
    isf.b = {0.0, h0};
    isf.fit_rms = 0.0;
    std::vector<noise::Source> sources = flat_sources("a0p", 12, white, flicker);
    noise::RingNoise ring = noise::ring_noise(isf, sources, f0);
    expect_near(ring.white, 6 * f0 * f0 * white * (hdc * hdc + 0.5 * h0 * h0), 1e-9 * ring.white, "white A");
    expect_near(ring.flicker, 6 * f0 * f0 * flicker * hdc * hdc, 1e-9 * ring.flicker, "flicker C");
    expect_near(ring.h_rms, std::sqrt(hdc * hdc + 0.5 * h0 * h0), 1e-9, "rms of h");

    // W at one phase only: the product h^2 W is sampled where h is, not averaged apart
    std::vector<noise::Source> peaked = flat_sources("a0p", 12, 1e-30, 0.0);
    peaked[3].fit.white = 12 * white;  // phase 1/4, where sin is 1
    noise::RingNoise at_peak = noise::ring_noise(isf, peaked, f0);
    expect_near(at_peak.white, 6 * f0 * f0 * white * (hdc + h0) * (hdc + h0), 1e-6 * at_peak.white,
                "W at the ISF's peak");

    // The loaded node sees the kicked node's h a third of a cycle later; a W that follows it is symmetric
    std::vector<noise::Source> both = flat_sources("a0p", 12, white, flicker);
    for (int k = 0; k < 12; ++k)
        both[k].fit.white = white * (1.0 + 0.5 * std::cos(2 * pi * k / 12.0));
    for (int k = 0; k < 12; ++k)
        both.push_back({k, k / 12.0, "ckp", {white * (1.0 + 0.5 * std::cos(2 * pi * (k - 4) / 12.0)), flicker, 0}});
    noise::RingNoise symmetric = noise::ring_noise(isf, both, f0);
    expect_near(symmetric.loaded_ratio, 1.0, 1e-9, "loaded node alike");
    expect_near(symmetric.symmetry_rms, 0.0, 1e-12, "W follows the ring's order");
    both.back().fit.white *= 2;
    expect(noise::ring_noise(isf, both, f0).symmetry_rms > 0.1, "a W out of order is seen");

    // L(f) = S_phi / 2
    expect_near(noise::phase_noise_dbc(2e4, 0.0, 1e6), 10 * std::log10(1e-8), 1e-9, "L from A");
    expect_throws<Error>([&] { noise::ring_noise(isf, flat_sources("a1n", 12, white, flicker), f0); },
                         "no kicked node");
    std::vector<noise::Source> gap = flat_sources("a0p", 12, white, flicker);
    gap.erase(gap.begin() + 5);
    expect_throws<Error>([&] { noise::ring_noise(isf, gap, f0); }, "a bias point missing");
    expect_throws<Error>([] { noise::read_isf(case_file("isf_garbled.txt")); }, "garbled ISF file");
    std::vector<noise::KickResult> unpaired;
    for (const noise::Kick& kick : noise::read_kicks(case_file("kicks_unpaired.txt")))
        unpaired.push_back({kick.phase, kick.charge, 1e-13});
    expect_throws<Error>([&] { noise::pair_kicks(unpaired); }, "two +q kicks");
    expect_throws<Error>([] { noise::pair_kicks({{0.1, 5e-16, 1e-13}, {0.4, -5e-16, -1e-13}}); },
                         "a pair at two phases");
}

// One-sided PSD of a series up to a bin, by Welch's method with a Hann window
std::vector<double> welch(const std::vector<double>& series, size_t length, double rate, size_t bins)
{
    std::vector<double> psd(bins + 1, 0.0);
    std::vector<double> window(length);
    double power = 0.0;
    for (size_t n = 0; n < length; ++n) {
        window[n] = 0.5 - 0.5 * std::cos(2 * pi * n / length);
        power += window[n] * window[n];
    }
    int segments = 0;
    for (size_t start = 0; start + length <= series.size(); start += length / 2, ++segments) {
        double mean = 0.0;
        for (size_t n = 0; n < length; ++n)
            mean += series[start + n] / length;
        for (size_t k = 1; k < psd.size(); ++k) {
            std::complex<double> sum = 0.0;
            for (size_t n = 0; n < length; ++n)
                sum += window[n] * (series[start + n] - mean) * std::polar(1.0, -2 * pi * k * n / length);
            psd[k] += 2.0 * std::norm(sum) / (rate * power);
        }
    }
    for (double& value : psd)
        value /= segments;
    return psd;
}

void test_conventions()
{
    // White current of one-sided density S through h, drawn 32 times a cycle; the edges' excess time x gives the
    // phase phi = 2 pi f0 x. Its one-sided PSD must be A / f^2 with A = f0^2 mean(h^2) S (one node), its diffusion
    // c = mean(h^2) S / 2, and A = 2 f0^2 c.
    noise::Isf isf;
    isf.a = {-300.0, 200.0};
    isf.b = {0.0, 1000.0};
    isf.fit_rms = 0.0;
    double f0 = 5e9, density = 4e-22, period = 1.0 / f0;
    const int draws = 32, cycles = 1 << 17;
    double step = period / draws, sigma = std::sqrt(density / (2 * step));
    std::mt19937_64 generator(11);
    std::normal_distribution<double> normal(0.0, 1.0);
    std::vector<double> excess{0.0}, phase{0.0};
    for (int n = 0; n < cycles; ++n) {
        double sum = 0.0;
        for (int m = 0; m < draws; ++m)
            sum += isf.at((m + 0.5) / draws) * sigma * normal(generator) * step;
        excess.push_back(excess.back() + sum);
        phase.push_back(2 * pi * f0 * excess.back());
    }
    double mean_square = isf.rms() * isf.rms();
    double white = noise::ring_noise(isf, flat_sources("a0p", 12, density, 1e-30), f0).white / noise::node_count;
    expect_near(white, f0 * f0 * mean_square * density, 1e-6 * white, "A of one node");

    std::vector<double> psd = welch(phase, 1024, f0, 64);
    double ratio = 0.0;
    int bins = 0;
    for (size_t k = 8; k <= 64; ++k, ++bins) {
        double freq = k * f0 / 1024;
        ratio += psd[k] * freq * freq / white;
    }
    ratio /= bins;
    expect_near(ratio, 1.0, 0.04, "periodogram of phi over A / f^2");

    noise::Diffusion diffusion = noise::timing_diffusion(excess, period, 8);
    expect_near(diffusion.rate / (0.5 * mean_square * density), 1.0, 0.05, "diffusion over mean(h^2) S / 2");
    expect_near(2 * f0 * f0 * diffusion.rate / white, 1.0, 0.05, "A = 2 f0^2 c");
    expect_near(noise::predicted_diffusion(isf, density, 1e-18, f0), 0.5 * mean_square * density,
                1e-9 * mean_square * density, "prediction for flat noise");
    // The PWL's sinc^4: the first harmonic's share falls at 2 ps a sample
    double shaped = noise::predicted_diffusion(isf, density, 2e-12, f0);
    double sinc = std::sin(pi * f0 * 2e-12) / (pi * f0 * 2e-12);
    expect_near(shaped,
                0.5 * density * (300.0 * 300.0 + 0.5 * (200.0 * 200.0 + 1000.0 * 1000.0) * std::pow(sinc, 4)),
                1e-9 * shaped, "prediction with the PWL's shape");

    // A doubled density doubles the diffusion
    std::vector<double> doubled(excess.size());
    for (size_t n = 0; n < excess.size(); ++n)
        doubled[n] = std::sqrt(2.0) * excess[n];
    expect_near(noise::timing_diffusion(doubled, period, 8).rate / diffusion.rate, 2.0, 1e-9, "doubled density");
    expect_throws<Error>([&] { noise::timing_diffusion(std::vector<double>(20, 0.0), period, 8); },
                         "too short a record");
}

void test_injection()
{
    // The seeded samples: repeatable, of variance D / (2 step); zero when asked; the ISF's excess of a constant
    noise::Injection injection{5, 4e-22, 2e-12, 1e-9, 101e-9, false};
    std::vector<double> samples = noise::injection_samples(injection);
    std::vector<double> again = noise::injection_samples(injection);
    expect(samples == again, "the same seed gives the same samples");
    expect(samples.size() == 50001, "a sample every 2 ps over 100 ns");
    double square = 0.0;
    for (double sample : samples)
        square += sample * sample / samples.size();
    expect_near(square / (4e-22 / (2 * 2e-12)), 1.0, 0.02, "sample variance");
    injection.seed = 6;
    expect(noise::injection_samples(injection) != samples, "another seed gives other samples");
    injection.zero = true;
    for (double sample : noise::injection_samples(injection))
        expect(sample == 0.0, "zero samples");

    noise::Isf flat;
    flat.a = {700.0};
    flat.b = {0.0};
    flat.fit_rms = 0.0;
    std::vector<double> constant(1001, 1e-6);
    std::vector<double> edges;
    for (int n = 0; n <= 5; ++n)
        edges.push_back(1e-10 + n * 2e-10);
    std::vector<double> excess = noise::isf_excess(flat, edges, 0.0, 2e-12, constant);
    expect_near(excess.back() - excess.front(), 700.0 * 1e-6 * 1e-9, 1e-6 * 700.0 * 1e-15, "h i t");
    expect_failure({"inject", "--seed", "5", "--density", "-4e-22", "--step", "2e-12", "--from", "1e-9", "--stop",
                    "2e-9", "--out", scratch_folder + "/inject.sp"},
                   "a negative density");
}

// Figures of a command's output
std::map<std::string, double> figures_of(const std::string& out)
{
    std::map<std::string, double> figures;
    std::istringstream stream(out);
    std::string line;
    while (std::getline(stream, line)) {
        size_t equals = line.find(" = ");
        if (equals != std::string::npos)
            figures[line.substr(0, equals)] = std::stod(line.substr(equals + 3));
    }
    return figures;
}

void test_diffusion_check()
{
    // A sinusoid driven by the injected samples through its known h, against a clean one: the command finds
    // the ISF's own response in the run, and the density's prediction within the record's scatter
    Sinusoid ring;
    noise::Injection injection{3, 4e-22, 2e-12, 1e-9, 81e-9, false};
    std::vector<double> samples = noise::injection_samples(injection);
    auto current = [&](double time) {
        double position = (time - injection.from) / injection.step;
        if (position <= 0.0 || position >= samples.size() - 1.0)
            return 0.0;
        size_t k = static_cast<size_t>(position);
        return samples[k] + (position - k) * (samples[k + 1] - samples[k]);
    };
    std::string paths[2];
    for (int noisy = 0; noisy < 2; ++noisy) {
        paths[noisy] = scratch_folder + (noisy ? "/noisy.txt" : "/clean.txt");
        std::ofstream file(paths[noisy]);
        file << "time";
        for (const std::string& node : noise::ring_nodes)
            file << " v(" << node << ")";
        file << "\n";
        double excess = 0.0, fine = 0.25e-12;
        char line[512];
        for (long k = 0; k * fine <= injection.stop; ++k) {
            double time = k * fine;
            double phase = ring.f0 * (time - excess);
            if (noisy)
                excess += sinusoid_h(ring, phase - std::floor(phase)) * current(time + 0.5 * fine) * fine;
            if (k % 8 != 0)
                continue;
            double theta = 2 * pi * phase;
            double pairs[3];
            for (int pair = 0; pair < 3; ++pair)
                pairs[pair] = 0.5 * ring.amplitude * std::sin(theta - 2 * pi * pair / 6.0);
            std::snprintf(line, sizeof line, "%.15e %.12e %.12e %.12e %.12e %.12e %.12e\n", time,
                          ring.common + pairs[0], ring.common - pairs[0], ring.common + pairs[1],
                          ring.common - pairs[1], ring.common + pairs[2], ring.common - pairs[2]);
            file << line;
        }
    }
    std::string isf_path = scratch_folder + "/known_isf.txt";
    {
        std::vector<noise::IsfPoint> points;
        for (int k = 0; k < 24; ++k)
            points.push_back({k / 24.0, sinusoid_h(ring, k / 24.0), 0.0});
        std::ofstream file(isf_path);
        noise::write_isf(file, points);
    }
    auto check = [&](const std::string& density) {
        Run result = run({"diffusion", paths[1], paths[0], "--isf", isf_path, "--seed", "3", "--density", density,
                          "--step", "2e-12", "--from", "1e-9", "--settle", "2e-9", "--lags", "8"});
        expect(result.code == 0, "diffusion failed:\n" + result.err);
        return figures_of(result.out);
    };
    std::map<std::string, double> figures = check("4e-22");
    expect_near(figures.at("check_ratio_samples"), 1.0, 0.03, "run against the ISF on the same samples");
    expect_near(figures.at("check_increment_slope"), 1.0, 0.03, "increments of the run on the ISF's");
    expect_near(figures.at("check_ratio"), 1.0, 0.2, "run against the density's prediction");
    expect(figures.at("check_cycles") > 390, "some 400 cycles read");
    // The same run claimed at twice the density reads half: a factor of 2 in the density shows
    expect(check("8e-22").at("check_ratio") < 0.7, "a doubled density must read low");
    expect_failure({"diffusion", paths[1], scratch_folder + "/no_clean.txt", "--isf", isf_path, "--seed", "3",
                    "--density", "4e-22", "--step", "2e-12", "--from", "1e-9", "--settle", "2e-9", "--lags", "8"},
                   "a missing clean run");
}

const std::vector<Test> tests = {
    {"kick charge and grid", test_kick_charge},
    {"ISF of a kicked sinusoid", test_sinusoid_isf},
    {"bias points and holding sources", test_bias_cycle},
    {"noise spectra and calibration", test_spectra},
    {"known white and flicker coefficients", test_known_coefficients},
    {"factor-of-2 and 2 pi conventions", test_conventions},
    {"seeded injection", test_injection},
    {"diffusion check on a driven sinusoid", test_diffusion_check},
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: test_noise CASES_FOLDER\n";
        return 2;
    }
    cases_folder = argv[1];
    Scratch scratch("es_noise_test.XXXXXX");
    return run_all(tests) == 0 ? 0 : 1;
}
