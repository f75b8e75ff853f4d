// Noise view tests

#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "linear.hpp"
#include "noise.hpp"
#include "params.hpp"

using namespace es;

namespace {

using namespace checks;

const double pi = 3.14159265358979323846;
std::string cases;
std::string noise_cases;

NoiseRecords parse_text(const std::string& text)
{
    std::istringstream in(text);
    return parse_noise(in, "text");
}

// The three hand-written records at the tt lock point, concatenated
std::string hand_text()
{
    return read_text(noise_cases + "/ring.rec") + read_text(noise_cases + "/tune.rec") +
           read_text(noise_cases + "/frontend.rec");
}

// Every source silent but the ones a test sets
NoiseRecords silent()
{
    NoiseRecords records;
    records.reference_floor_dbc_hz = -400.0;
    return records;
}

// A loop of given H, Kvco 2.4 GHz/V, N = 20, 250 MHz, 40 uA, 50 ps of overlap
NoiseLoop loop_with(const std::function<std::complex<double>(double)>& h)
{
    NoiseLoop loop;
    loop.closed_loop = h;
    loop.resistor_to_vctrl = [](double) { return std::complex<double>(1.0, 0.0); };
    loop.kvco_hz_per_v = 2.4e9;
    loop.ratio = 20.0;
    loop.fref_hz = 250e6;
    loop.icp_a = 40e-6;
    loop.on_fraction = 50e-12 * 250e6;
    return loop;
}

void test_closed_form()
{
    std::cout << "noise: white FM through a first-order loop, closed form\n";
    // |1 - H|^2 = (f / fc)^2 / (1 + (f / fc)^2): the integral of A / f^2 |1 - H|^2 from f1 to f2 is
    // (A / fc) (atan(f2 / fc) - atan(f1 / fc))
    for (double fc : {1e6, 7e6}) {
        NoiseLoop loop = loop_with([fc](double f) { return 1.0 / std::complex<double>(1.0, f / fc); });
        NoiseRecords records = silent();
        records.ring_white_rad2hz = 3000.0;
        NoiseView view(records, loop);
        double variance = 3000.0 / fc * (std::atan(100e6 / fc) - std::atan(10e3 / fc));
        double expected = std::sqrt(variance) / (2.0 * pi * 5e9);
        check_relative(view.jitter_s(NoiseSource::ring, 10e3, 100e6, noise_per_decade), expected, 1e-3,
                       "fc " + std::to_string(fc / 1e6).substr(0, 3) + " MHz: ring jitter within 0.1 % of closed form");
        check_relative(view.total_jitter_s(10e3, 100e6, noise_per_decade), expected, 1e-3,
                       "the total is the ring alone");
    }
}

// G(s) written out again here, apart from LinearLoop
double independent_high_pass(double f, double icp, double kvco, double ratio, double r, double c1, double c2,
                             double tref)
{
    std::complex<double> s(0.0, 2.0 * pi * f);
    std::complex<double> z = (1.0 + s * r * c1) / (s * (c1 + c2)) / (1.0 + s * r * c1 * c2 / (c1 + c2));
    std::complex<double> g = icp * z * kvco / (s * ratio) * std::exp(-s * tref / 2.0) * (2.0 * pi / (2.0 * pi));
    return std::norm(1.0 / (1.0 + g));
}

void test_type_two()
{
    std::cout << "noise: the type-II loop against a fine sum of its own\n";
    Params params = read_params(cases + "/tt.params");
    const double icp = 41.017e-6, kvco = 2.42216e9, ratio = 20.0, tref = 1.0 / params.fref_hz;
    LinearLoop loop(icp, kvco, ratio, params.lf_r_ohm, params.lf_c1_f, params.lf_c2_f, tref);
    NoiseRecords records = silent();
    records.ring_white_rad2hz = 3000.0;
    records.ring_flicker_rad2hz2 = 1e8;
    NoiseView view(records, noise_loop(loop, params.fref_hz, params.pfd_reset_s));

    // Midpoint sum in ln f, 10^6 steps
    const int steps = 1000000;
    double step = std::log(100e6 / 10e3) / steps, variance = 0.0;
    for (int i = 0; i < steps; ++i) {
        double f = 10e3 * std::exp((i + 0.5) * step);
        double psd = (3000.0 / (f * f) + 1e8 / (f * f * f)) *
                     independent_high_pass(f, icp, kvco, ratio, params.lf_r_ohm, params.lf_c1_f, params.lf_c2_f, tref);
        variance += f * psd * step;
    }
    double expected = std::sqrt(variance) / (2.0 * pi * ratio * params.fref_hz);
    check_relative(view.jitter_s(NoiseSource::ring, 10e3, 100e6, noise_per_decade), expected, 0.005,
                   "ring through the type-II loop within 0.5 % of the fine sum");
    check(expected > 0.3e-12 && expected < 3e-12, "the fine sum lies between 0.3 and 3 ps");
}

void test_transfers()
{
    std::cout << "noise: the filter resistor's transfer to vctrl\n";
    LinearLoop loop(41e-6, 2.4e9, 20.0, 7.2e3, 18e-12, 0.9e-12, 4e-9);
    check_near(std::abs(loop.resistor_transfer(1.0)), 18.0 / 18.9, 1e-9, "DC: C1 / (C1 + C2) = 0.95238");
    double f = 1e11;
    std::complex<double> high = loop.resistor_transfer(f);
    check_near(std::abs(high) * 2.0 * pi * f * 7.2e3 * 0.9e-12, 1.0, 1e-3, "high frequency: 1 / (2 pi f R C2)");
    check_near(std::arg(high) * 180.0 / pi, -90.0, 0.1, "high frequency: -90 deg");
    double corner = 1.0 / (2.0 * pi * 7.2e3 * 18e-12 * 0.9e-12 / 18.9e-12);
    check_near(std::abs(loop.resistor_transfer(corner)), 18.0 / 18.9 / std::sqrt(2.0), 1e-9,
               "at 1 / (2 pi R C1 C2 / (C1 + C2)): -3 dB");
    check_near(std::norm(loop.error_transfer(3e6) + loop.closed_loop(3e6) - 1.0), 0.0, 1e-20, "1 - H + H = 1");
}

void test_conventions()
{
    std::cout << "noise: factor-of-2 and 2 pi conventions\n";
    check_near(dbc_per_hz(2e-15), -150.0, 1e-9, "L = S_phi / 2: 2e-15 rad^2/Hz is -150 dBc/Hz");

    // Reference floor in band: -150 dBc/Hz + 20 log10(20) through the type-II loop at 10 kHz
    Params params = read_params(cases + "/tt.params");
    LinearLoop type_two(41.017e-6, 2.42216e9, 20.0, params.lf_r_ohm, params.lf_c1_f, params.lf_c2_f, 4e-9);
    NoiseRecords reference = silent();
    reference.reference_floor_dbc_hz = -150.0;
    NoiseView in_band(reference, noise_loop(type_two, params.fref_hz, params.pfd_reset_s));
    check_near(std::norm(type_two.closed_loop(10e3)), 1.0, 1e-3, "|H|^2 at 10 kHz within 1e-3 of 1");
    check_near(dbc_per_hz(in_band.output_psd(NoiseSource::reference, 10e3)), -150.0 + 20.0 * std::log10(20.0),
               0.01, "reference floor in band: -123.98 dBc/Hz");

    // Edge jitter through an all-pass loop up to fref / 2 returns the edge jitter itself
    NoiseLoop all_pass = loop_with([](double) { return std::complex<double>(1.0, 0.0); });
    NoiseRecords edges = silent();
    edges.pfd_jitter_s = 1e-12;
    NoiseView edge_view(edges, all_pass);
    check_relative(edge_view.jitter_s(NoiseSource::edges, 1e-3, 125e6, 200), 1e-12, 1e-4,
                   "1 ps a reference edge, all-pass to fref / 2: 1 ps at the output");
    edges.divider_jitter_s = 1e-12;
    check_relative(NoiseView(edges, all_pass).jitter_s(NoiseSource::edges, 1e-3, 125e6, 200), std::sqrt(2.0) * 1e-12,
                   1e-4, "PFD and divider 1 ps each add in power: 1.414 ps");

    // Pump: (2 pi / Icp)^2 x on-time x W x N^2 in band
    NoiseRecords pump = silent();
    pump.pump_white_a2hz = 1e-22;
    double expected = std::pow(2.0 * pi / 40e-6, 2) * 0.0125 * 1e-22 * 400.0;
    check_relative(NoiseView(pump, all_pass).output_psd(NoiseSource::pump, 1e6), expected, 1e-12,
                   "pump 1e-22 A^2/Hz at 40 uA, 50 ps of 4 ns, N = 20: 1.234e-11 rad^2/Hz");
    NoiseRecords bias = silent();
    bias.bias_flicker_a2 = 1e-16;
    check_relative(NoiseView(bias, all_pass).output_psd(NoiseSource::bias, 1e6), expected, 1e-12,
                   "bias flicker 1e-16 A^2 at 1 MHz: the same");

    // Free-running terms with the loop open: tuning stage 80 nV/rtHz at 2.42 GHz/V is -77 dBc/Hz at 1 MHz
    // (the design review's DR-16), ring A / f^2
    NoiseLoop open = loop_with([](double) { return std::complex<double>(0.0, 0.0); });
    open.kvco_hz_per_v = 2.42e9;
    NoiseRecords tune = silent();
    tune.tune_white_v2hz = 80e-9 * 80e-9;
    check_near(dbc_per_hz(NoiseView(tune, open).output_psd(NoiseSource::tune, 1e6)),
               10.0 * std::log10(0.5 * 2.42e9 * 2.42e9 * 6.4e-15 / 1e12), 1e-9, "tuning stage: Kvco^2 S_v / f^2");
    check_near(dbc_per_hz(NoiseView(tune, open).output_psd(NoiseSource::tune, 1e6)), -77.3, 0.1,
               "tuning stage: -77.3 dBc/Hz at 1 MHz free-running");
    NoiseRecords ring = silent();
    ring.ring_white_rad2hz = 3000.0;
    check_near(dbc_per_hz(NoiseView(ring, open).output_psd(NoiseSource::ring, 1e6)), 10.0 * std::log10(1.5e-9), 1e-9,
               "ring 3000 / f^2 at 1 MHz: -88.2 dBc/Hz");
    NoiseRecords resistor = silent();
    resistor.resistor_v2hz = 1e-16;
    check_relative(NoiseView(resistor, open).output_psd(NoiseSource::resistor, 1e6), 2.42e9 * 2.42e9 * 1e-16 / 1e12,
                   1e-12, "resistor: Kvco^2 |T_R|^2 S_R / f^2");
}

void test_grid()
{
    std::cout << "noise: the log grid against a fine one\n";
    Params params = read_params(cases + "/tt.params");
    LinearPoint point = linear_point(params, 7, 3, 20.0);
    std::ostringstream log;
    NoiseView view = noise_view(params, point, parse_text(hand_text()), log);
    for (NoiseSource source : noise_sources()) {
        double coarse = view.jitter_s(source, 10e3, 100e6, noise_per_decade);
        double fine = view.jitter_s(source, 10e3, 100e6, 2000);
        check_relative(coarse, fine, 0.005, std::string(noise_source_name(source)) + ": within 0.5 % of 2000 a decade");
    }
    double total = view.total_jitter_s(10e3, 100e6, noise_per_decade), sum = 0.0;
    for (NoiseSource source : noise_sources())
        sum += std::pow(view.jitter_s(source, 10e3, 100e6, noise_per_decade), 2);
    check_relative(total, std::sqrt(sum), 1e-9, "the total is the root sum of squares of the sources");
}

void test_lock_point()
{
    std::cout << "noise: records of another lock point fail\n";
    Params params = read_params(cases + "/tt.params");
    LinearPoint point = linear_point(params, 7, 3, 20.0);
    std::ostringstream log;
    NoiseRecords records = parse_text(hand_text());
    check_throws<NoiseError>([&] { NoiseRecords other = records; other.ring_band = 8; noise_view(params, point, other, log); },
                             "ring band 8 against the lock point's 7", "ring band 8");
    check_throws<NoiseError>([&] { NoiseRecords other = records; other.pump_trim = 4; noise_view(params, point, other, log); },
                             "pump trim 4 against the lock point's 3", "pump trim 4");
    check_throws<NoiseError>([&] { NoiseRecords other = records; other.tune_vctrl_v += 0.02; noise_view(params, point, other, log); },
                             "tuning stage 20 mV off the lock point", "tune_vctrl_v");
    check_throws<NoiseError>([&] { NoiseRecords other = records; other.ring_f0_hz = 5.6e9; noise_view(params, point, other, log); },
                             "kick run at 5.6 GHz", "kick run");
    double scale = 0.0;
    NoiseRecords near = records;
    near.ring_f0_hz = 5.25e9;
    NoiseView view = noise_view(params, point, near, log, &scale);
    check_relative(scale, 1.0 / (1.05 * 1.05), 1e-12, "kick run at 5.25 GHz: the ring's record scaled by 1 / 1.05^2");
    NoiseView plain = noise_view(params, point, records, log);
    check_relative(view.output_psd(NoiseSource::ring, 1e6), plain.output_psd(NoiseSource::ring, 1e6) / 1.1025, 1e-12,
                   "the scaled ring's PSD");
}

void test_parser()
{
    std::cout << "noise: records reader\n";
    NoiseRecords records = parse_text(hand_text());
    check(records.ring_band == 7 && records.pump_trim == 3 && records.ring_kicks == 32, "hand records: whole numbers");
    check_near(records.tune_white_v2hz, 6.4e-15, 1e-30, "hand records: tune_white_v2hz");
    check_near(records.reference_floor_dbc_hz, -150.0, 0.0, "hand records: the reference floor after its comment");
    check_throws<NoiseError>([] { read_noise(noise_cases + "/ring.rec"); }, "ring.rec alone: the others missing",
                             "missing record 'tune_vctrl_v'");
    check_throws<NoiseError>([] { read_noise(noise_cases + "/none.rec"); }, "a missing file", "cannot open");
    check_throws<NoiseError>([] { read_noise(noise_cases + "/unknown_record.txt"); }, "an unknown record, with its line",
                             "unknown_record.txt:9: unknown record 'pump_white_v2hz'");
    check_throws<NoiseError>([] { read_noise(noise_cases + "/garbled_value.txt"); }, "a garbled value, with its line",
                             "garbled_value.txt:12: '8.1e-23x' is not a number");
    check_throws<NoiseError>([] { parse_text(""); }, "an empty file", "missing record 'ring_band'");

    // Each line spoilt in one way
    std::string text = hand_text();
    auto spoil = [&text](const std::string& from, const std::string& to) {
        std::string copy = text;
        copy.replace(copy.find(from), from.size(), to);
        return copy;
    };
    check_throws<NoiseError>([&] { parse_text(spoil("ring_kicks 32", "ring_kicks 32 40")); }, "two values on a line",
                             "text:7: record 'ring_kicks' needs one value, has 2");
    check_throws<NoiseError>([&] { parse_text(text + "pump_trim 3\n"); }, "a duplicate record",
                             "duplicate record 'pump_trim' (first at line");
    check_throws<NoiseError>([&] { parse_text(spoil("pump_white_a2hz 8.0713e-23", "pump_white_a2hz -8.0713e-23")); },
                             "a negative PSD", "pump_white_a2hz -8.0713e-23 is not");
    check_throws<NoiseError>([&] { parse_text(spoil("resistor_v2hz 1.18545e-16", "resistor_v2hz 0")); },
                             "a zero resistor noise", "resistor_v2hz 0 is not above 0");
    check_throws<NoiseError>([&] { parse_text(spoil("pump_trim 3", "pump_trim 8")); }, "trim 8", "pump_trim 8");
    check_throws<NoiseError>([&] { parse_text(spoil("ring_band 7", "ring_band 7.5")); }, "band 7.5", "whole number");
    check_throws<NoiseError>([&] { parse_text(spoil("ring_f0_hz 5.0e9", "ring_f0_hz nan")); }, "a NaN",
                             "'nan' is not a number");
    check_throws<NoiseError>([&] { parse_text(spoil("reference_floor_dbc_hz -150", "reference_floor_dbc_hz 150")); },
                             "a floor above the carrier", "reference_floor_dbc_hz 150");
}

void test_modulator()
{
    std::cout << "noise: the modulator's quantisation\n";
    Params params = read_params(cases + "/tt.params");
    for (double ratio : {20.37, 19.95}) {
        LinearLoop loop(41.017e-6, 2.42216e9, ratio, params.lf_r_ohm, params.lf_c1_f, params.lf_c2_f, 4e-9);
        MashJitter jitter = mash_jitter(noise_loop(loop, params.fref_hz, params.pfd_reset_s), 0.0, 10e3, 100e6);
        check_relative(jitter.simulated_s, jitter.textbook_s, 0.05,
                       "N = " + std::to_string(ratio).substr(0, 5) + ", spread off: the logic's MASH within 5 % of the "
                       "textbook form");
    }
    LinearLoop loop(41.017e-6, 2.42216e9, 20.0, params.lf_r_ohm, params.lf_c1_f, params.lf_c2_f, 4e-9);
    NoiseLoop noise = noise_loop(loop, params.fref_hz, params.pfd_reset_s);
    check(mash_jitter(noise, 0.0, 10e3, 100e6).simulated_s == 0.0, "N = 20, spread off: no quantisation");
    MashJitter spread = mash_jitter(noise, 0.5, 10e3, 100e6);
    check(spread.simulated_s > 0.9 * spread.textbook_s && spread.simulated_s < 1.5 * spread.textbook_s,
          "N = 20, spread 0.5 %: between 0.9 and 1.5 of the textbook form (" + std::to_string(spread.simulated_s * 1e12) +
              " ps)");

    // The phase error stays bounded: the triangle's own delay is no error
    std::vector<double> error = mash_phase_error(20.0, 0.5, 4 * 8192, 8192);
    double largest = 0.0;
    for (double value : error)
        largest = std::max(largest, std::fabs(value));
    check(largest < 4.0 * 2.0 * pi, "spread 0.5 %: the phase error stays within 4 oscillator cycles");

    // Welch: white noise of variance 1 at fs reads 2 / fs one-sided
    std::vector<double> white(1 << 16);
    unsigned state = 12345;
    for (double& value : white) {
        double sum = 0.0;
        for (int i = 0; i < 12; ++i) {
            state = state * 1103515245u + 12345u;
            sum += (state >> 8) / 16777216.0;
        }
        value = sum - 6.0;
    }
    std::vector<double> psd = welch_psd(white, 1024, 1e6);
    double mean = 0.0;
    for (size_t k = 1; k + 1 < psd.size(); ++k)
        mean += psd[k];
    mean /= psd.size() - 2;
    check_relative(mean, 2.0 / 1e6, 0.05, "Welch: white noise of variance 1 at 1 MHz reads 2e-6 /Hz");
    check_throws<NoiseError>([&] { welch_psd(white, 1000, 1e6); }, "Welch: a segment that is no power of two");
}

// Figures of one es_model bench run
std::map<std::string, double> run_bench(const std::string& name, const std::string& options, std::string& log)
{
    return run_program("build/bin/es_model bench " + cases + "/tt.params --sweep-step 0.2 " + options,
                       "build/model/test/" + name, log);
}

void test_bench()
{
    std::cout << "noise: es_model bench with and without the records\n";
    if (!std::ifstream("build/bin/es_model").good()) {
        check(false, "build/bin/es_model is missing (make model)");
        return;
    }
    std::ofstream("build/model/test/noise_hand.txt") << hand_text();
    std::string log;
    std::map<std::string, double> with =
        run_bench("noise_with", "--noise build/model/test/noise_hand.txt --noise-out build/model/test/noise_spectra.txt",
                  log);
    check(with["exit"] == 0 && with.count("lock_time_us") && with.count("model_cpu_s"),
          "with records: the present figures");
    const char* names[] = {"rj_ps", "rj_ring_ps", "rj_tune_ps", "rj_pump_ps", "rj_bias_ps", "rj_resistor_ps",
                           "rj_edges_ps", "rj_reference_ps", "tj_spread_ps"};
    bool all = true;
    for (const char* name : names)
        all = all && with.count(name) && with[name] > 0.0;
    check(all, "with records: rj_ps, a line per source and tj_spread_ps");
    double sum = 0.0;
    for (const char* name : {"rj_ring_ps", "rj_tune_ps", "rj_pump_ps", "rj_bias_ps", "rj_resistor_ps", "rj_edges_ps",
                             "rj_reference_ps"})
        sum += with[name] * with[name];
    check_relative(with["rj_ps"], std::sqrt(sum), 1e-4, "rj_ps is the root sum of squares of the sources");
    check(with["tj_spread_ps"] > with["rj_ps"], "tj_spread_ps above rj_ps");
    check(with["rj_tune_ps"] > 3.5 && with["rj_tune_ps"] < 4.2,
          "80 nV/rtHz of tuning stage: 3.5 to 4.2 ps, as the design review's DR-16 estimate");
    std::string spectra = read_text("build/model/test/noise_spectra.txt");
    int rows = 0;
    std::istringstream lines(spectra);
    for (std::string line; std::getline(lines, line);)
        rows += !line.empty() && line[0] != '#';
    check(rows == 201 && spectra.find("# f_hz ring tune pump bias resistor edges reference total") != std::string::npos,
          "--noise-out: 201 frequencies, a column per source and the total");

    std::map<std::string, double> without = run_bench("noise_without", "", log);
    check(without["exit"] == 0 && without.count("lock_time_us") && !without.count("rj_ps") &&
              !without.count("tj_spread_ps"),
          "without records: the present figures and no rj figures");
    check(log.find("no --noise records") != std::string::npos, "without records: stderr says so");

    std::map<std::string, double> bad =
        run_bench("noise_bad", "--noise " + noise_cases + "/garbled_value.txt", log);
    check(bad["exit"] == 1 && bad.size() == 1, "a garbled record file: exit 1 and no figures");
    check(log.find("garbled_value.txt:12") != std::string::npos, "a garbled record file: stderr gives the line");
    std::map<std::string, double> missing = run_bench("noise_missing", "--noise " + noise_cases + "/none.rec", log);
    check(missing["exit"] == 1 && missing.size() == 1, "a missing record file: exit 1 and no figures");
}

}  // namespace

int main(int argc, char** argv)
{
    cases = argc > 1 ? argv[1] : "tests/cases/model";
    noise_cases = argc > 2 ? argv[2] : "tests/cases/noise";
    std::system("mkdir -p build/model/test");
    test_closed_form();
    test_type_two();
    test_transfers();
    test_conventions();
    test_grid();
    test_lock_point();
    test_parser();
    test_modulator();
    test_bench();
    return report();
}
