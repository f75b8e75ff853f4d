// es_tune_noise tests

#include "check.hpp"
#include "tune_noise.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iterator>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using namespace checks;
using namespace tune_noise;

const double pi = 3.14159265358979323846;
std::string cases_folder = "tests/cases/tune";

int run(const std::vector<std::string>& args, std::string* out = nullptr)
{
    return run_tool(run_command, args, out);
}

// S = white + flicker / f on a log grid
Spectrum synthetic(double white, double flicker, double f_low, double f_high, int per_decade)
{
    Spectrum spectrum;
    int count = static_cast<int>(std::lround(std::log10(f_high / f_low) * per_decade));
    for (int k = 0; k <= count; ++k) {
        double f = f_low * std::pow(10.0, static_cast<double>(k) / per_decade);
        spectrum.freq_hz.push_back(f);
        spectrum.psd.push_back(white + flicker / f);
    }
    return spectrum;
}

// The record's value under a name
double record_value(const std::string& text, const std::string& name)
{
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string key;
        double value;
        if (fields >> key && key == name && fields >> value)
            return value;
    }
    throw Failure("no " + name + " in the record");
}

void test_fit()
{
    // white and flicker each recovered, in both proportions
    FlickerFit fit = fit_white_flicker(synthetic(9e-16, 4e-10, 1e3, 1e8, 10), 1e3, 1e8);
    expect_near(fit.white / 9e-16, 1.0, 1e-9, "white part");
    expect_near(fit.flicker / 4e-10, 1.0, 1e-9, "flicker part");
    expect(fit.points == 51, "51 points in 1 kHz to 100 MHz at 10 a decade");
    expect_near(fit.worst_ratio, 1.0, 1e-9, "exact fit");
    fit = fit_white_flicker(synthetic(4e-10 / 1e6, 9e-16 * 1e6, 1e3, 1e8, 10), 1e3, 1e8);
    expect_near(fit.white / 4e-16, 1.0, 1e-9, "white part, swapped proportions");
    expect_near(fit.flicker / 9e-10, 1.0, 1e-9, "flicker part, swapped proportions");

    // one part alone leaves the other at zero
    fit = fit_white_flicker(synthetic(2.5e-15, 0.0, 1e3, 1e8, 10), 1e3, 1e8);
    expect_near(fit.white / 2.5e-15, 1.0, 1e-9, "white alone");
    expect(fit.flicker == 0.0, "no flicker in white noise");
    fit = fit_white_flicker(synthetic(0.0, 3e-9, 1e3, 1e8, 10), 1e3, 1e8);
    expect(fit.white == 0.0, "no white in flicker noise");
    expect_near(fit.flicker / 3e-9, 1.0, 1e-9, "flicker alone");

    // a spectrum that falls as 1 / f^2 fits with a positive ratio and a worst ratio above 1
    Spectrum steep = synthetic(0.0, 0.0, 1e3, 1e8, 10);
    for (size_t i = 0; i < steep.psd.size(); ++i)
        steep.psd[i] = 1e-15 + 1e-4 / (steep.freq_hz[i] * steep.freq_hz[i]);
    fit = fit_white_flicker(steep, 1e3, 1e8);
    expect(fit.worst_ratio > 1.5, "a bad fit is reported: worst ratio " + text_of(fit.worst_ratio));

    // only the band is fitted: a spur outside it changes nothing
    Spectrum spur = synthetic(1e-15, 1e-9, 1e2, 1e9, 10);
    spur.psd.front() *= 100.0;
    spur.psd.back() *= 100.0;
    fit = fit_white_flicker(spur, 1e3, 1e8);
    expect_near(fit.white / 1e-15, 1.0, 1e-9, "points outside the band left out");

    // too few points, a band that the spectrum does not cover, a negative or missing value
    expect_throws<Error>([] { fit_white_flicker(synthetic(1e-15, 1e-9, 1e3, 1e8, 1), 1e3, 1e8); }, "six points");
    expect_throws<Error>([] { fit_white_flicker(synthetic(1e-15, 1e-9, 1e4, 1e8, 10), 1e3, 1e8); }, "band not covered");
    expect_throws<Error>([] { fit_white_flicker(synthetic(1e-15, 1e-9, 1e3, 1e8, 10), 1e8, 1e3); }, "band reversed");
    Spectrum bad = synthetic(1e-15, 1e-9, 1e3, 1e8, 10);
    bad.psd[20] = -1e-16;
    expect_throws<Error>([&] { fit_white_flicker(bad, 1e3, 1e8); }, "negative noise");
    bad.psd[20] = std::nan("");
    expect_throws<Error>([&] { fit_white_flicker(bad, 1e3, 1e8); }, "missing noise");
}

void test_table()
{
    // noise.txt: gain 2 from the input; xv2i holds a white 4e-16 V^2/Hz and a flicker 1e-10 V^2 / f at the
    // input, xs0 and xv2ix (another instance whose name begins the same) 9e-16 and 1e-16
    NoiseTable table = read_noise_table(cases_folder + "/noise.txt");
    expect(table.rows.size() == 11, "eleven rows");
    Spectrum spectrum = referred_spectrum(table, "xv2i");
    for (size_t i = 0; i < spectrum.freq_hz.size(); ++i) {
        double f = spectrum.freq_hz[i];
        expect_near(spectrum.psd[i] / (4e-16 + 1e-10 / f), 1.0, 1e-6, "referred noise at " + text_of(f) + " Hz");
    }
    expect(spectrum.devices.front().size() == 2, "two devices of xv2i");
    expect(spectrum.devices.front().front().device == "n.xv2i.nb", "flicker device first at 1 kHz");
    expect(spectrum.devices.back().front().device == "r.xv2i.ra", "white device first at 100 MHz");
    Spectrum ring = referred_spectrum(table, "xs0");
    expect_near(ring.psd.front() / 9e-16, 1.0, 1e-6, "the other instance alone");

    // the fit command writes the record and prints its figures
    std::string figures, record_path = scratch_folder + "/tune.rec";
    expect(run({"fit", cases_folder + "/noise.txt", "--instance", "xv2i", "--vctrl", "0.337", "--from", "1e3",
                "--to", "1e8", "--record", record_path}, &figures) == 0, "fit command");
    std::ifstream file(record_path);
    std::string record((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    expect_near(record_value(record, "tune_vctrl_v"), 0.337, 1e-12, "record vctrl");
    expect_near(record_value(record, "tune_white_v2hz") / 4e-16, 1.0, 1e-5, "record white");
    expect_near(record_value(record, "tune_flicker_v2") / 1e-10, 1.0, 1e-5, "record flicker");
    expect(figures.find("tune_white_nv = 20\n") != std::string::npos, "white figure in nV/rtHz: " + figures);
    expect(figures.find("tune_gain_ratio_100mhz = 1\n") != std::string::npos, "flat gain: " + figures);
    expect_near(spectrum.gain.back(), 2.0, 1e-6, "gain from the input to the output");

    // a gain that falls to 0.8 of its low-frequency value at 100 MHz
    std::ostringstream falling_gain;
    falling_gain << "frequency inoise_spectrum onoise_r.xv2i.ra onoise_r.xv2i.ra_thermal onoise_spectrum\n";
    for (int k = 0; k <= 10; ++k) {
        double f = 1e3 * std::pow(10.0, k / 2.0), gain = 2.0 - 0.4 * k / 10.0;
        falling_gain << text_of(f) << " " << text_of(2e-8) << " " << text_of(2e-8 * gain) << " "
                     << text_of(2e-8 * gain) << " " << text_of(2e-8 * gain) << "\n";
    }
    std::string gain_figures;
    expect(run({"fit", write_file("falling_gain.txt", falling_gain.str()), "--instance", "xv2i", "--vctrl", "0.3",
                "--from", "1e3", "--to", "1e8", "--record", scratch_folder + "/gain.rec"}, &gain_figures) == 0,
           "fit with a falling gain");
    expect(gain_figures.find("tune_gain_ratio_100mhz = 0.8\n") != std::string::npos, "gain ratio: " + gain_figures);

    // garbled, unbalanced and missing inputs fail and print nothing
    std::string nothing;
    expect(run({"fit", cases_folder + "/garbled_noise.txt", "--instance", "xv2i", "--vctrl", "0.3", "--from", "1e3",
                "--to", "1e8", "--record", scratch_folder + "/garbled.rec"}, &nothing) == 1 && nothing.empty(), "garbled table fails");
    expect(run({"fit", cases_folder + "/unbalanced_noise.txt", "--instance", "xv2i", "--vctrl", "0.3", "--from",
                "1e3", "--to", "1e8", "--record", scratch_folder + "/x.rec"}, &nothing) == 1 && nothing.empty(), "device columns short of the total fail");
    expect(run({"fit", cases_folder + "/missing.txt", "--instance", "xv2i", "--vctrl", "0.3", "--from", "1e3",
                "--to", "1e8", "--record", scratch_folder + "/x.rec"}, &nothing) == 1 && nothing.empty(), "missing table fails");
    expect(run({"fit", cases_folder + "/noise.txt", "--instance", "xv2j", "--vctrl", "0.3", "--from", "1e3",
                "--to", "1e8", "--record", scratch_folder + "/x.rec"}, &nothing) == 1 && nothing.empty(), "absent instance fails");
    expect(run({"fit", cases_folder + "/noise.txt", "--instance", "xv2i", "--from", "1e3", "--to", "1e8", "--record",
                scratch_folder + "/x.rec"}, &nothing) == 1, "no vctrl fails");
    expect(!std::filesystem::exists(scratch_folder + "/x.rec"), "no record from a failed fit");
    std::string no_input = write_file("no_input.txt", "frequency onoise_spectrum onoise_r.x.r onoise_r.x.r_thermal\n"
                                                      "1e3 1e-8 1e-8 1e-8\n1e4 1e-8 1e-8 1e-8\n");
    expect_throws<Error>([&] { referred_spectrum(read_noise_table(no_input), "x"); }, "no inoise column");
    std::string falling = write_file("falling.txt", "frequency inoise_spectrum onoise_spectrum\n1e4 1 1\n1e3 1 1\n");
    expect_throws<Error>([&] { read_noise_table(falling); }, "frequency not rising");
}

// wrdata waveform: time p n
std::string ring_wave(const std::string& name, double freq, double mean_p, double mean_n, double stop)
{
    std::ostringstream text;
    text << "time p n\n";
    for (double t = 0.0; t <= stop; t += 1e-12) {
        double phase = 2.0 * pi * freq * t;
        // a common-mode second harmonic averages out over whole cycles only
        double common = 0.03 * std::sin(2.0 * phase + 0.4);
        text << text_of(t) << " " << text_of(mean_p + 0.2 * std::sin(phase) + common) << " "
             << text_of(mean_n - 0.2 * std::sin(phase) + common) << "\n";
    }
    return write_file(name, text.str());
}

void test_level()
{
    std::string path = ring_wave("ring.txt", 4.7e9, 0.37, 0.33, 2.2e-9);
    RingLevel level = ring_level(measure::read_wrdata(path), "p", "n", 0.3e-9);
    expect_near(level.mean_v, 0.35, 2e-4, "mean of both outputs over whole cycles");
    expect_near(level.freq_hz / 4.7e9, 1.0, 1e-3, "ring frequency");
    expect(level.cycles >= 7 && level.cycles <= 9, "cycles after the start: " + std::to_string(level.cycles));

    // unequal outputs in either order give the same mean
    RingLevel swapped = ring_level(measure::read_wrdata(ring_wave("swapped.txt", 4.7e9, 0.33, 0.37, 2.2e-9)), "p",
                                   "n", 0.3e-9);
    expect_near(swapped.mean_v, 0.35, 2e-4, "outputs swapped");

    // too few cycles, a missing column or file
    expect_throws<Error>([&] { ring_level(measure::read_wrdata(path), "p", "n", 1.8e-9); }, "two cycles left");
    expect_throws<Error>([&] { ring_level(measure::read_wrdata(path), "p", "q", 0.0); }, "missing column");
    std::string out;
    expect(run({"level", scratch_folder + "/none.txt", "--from", "0", "--positive", "p", "--negative", "n"}, &out) == 1 &&
               out.empty(), "missing waveform fails");
    expect(run({"level", path, "--from", "0.3e-9", "--positive", "p", "--negative", "n"}, &out) == 0, "level command");
    expect(out.find("ring_mean_v = 0.35") == 0, "level figure printed: " + out);
}

const std::vector<Test> tests = {
    {"fit", test_fit},
    {"table", test_table},
    {"level", test_level},
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 1)
        cases_folder = argv[1];
    Scratch scratch("test_tune_noise_XXXXXX");
    return run_all(tests, "test_tune_noise") == 0 ? 0 : 1;
}
