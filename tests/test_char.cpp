// es_char tests

#include "check.hpp"
#include "char.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using namespace checks;
using namespace characterisation;

const double pi = 3.14159265358979323846;
const double vdd = 0.7;
std::string cases_folder = "tests/cases/char";

int run(const std::vector<std::string>& args, std::string* out = nullptr)
{
    return run_tool(run_command, args, out);
}

// Synthetic signals

// piecewise-linear signal
struct Pwl {
    std::vector<std::pair<double, double>> points;

    double at(double time) const
    {
        if (points.empty() || time <= points.front().first)
            return points.empty() ? 0.0 : points.front().second;
        for (size_t k = 1; k < points.size(); ++k)
            if (time <= points[k].first) {
                const auto& [t0, v0] = points[k - 1];
                const auto& [t1, v1] = points[k];
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0);
            }
        return points.back().second;
    }
};

// a pulse from 0 to the peak with 2 ps edges; pulses are added in time order
void add_pulse(Pwl& signal, double rise, double fall, double peak)
{
    for (auto point : std::vector<std::pair<double, double>>{
             {rise - 1e-12, 0.0}, {rise + 1e-12, peak}, {fall - 1e-12, peak}, {fall + 1e-12, 0.0}})
        signal.points.push_back(point);
}

// fdiv high for one input period from each start
Pwl fdiv_pwl(const std::vector<double>& starts, double period)
{
    Pwl fdiv;
    for (double start : starts)
        add_pulse(fdiv, start, start + period, vdd);
    return fdiv;
}

// wrdata text with v(fdiv) and v(fdivh), a row at every corner of either
std::string divider_text(const Pwl& fdiv, const Pwl& tap)
{
    std::vector<double> times = {0.0};
    for (const Pwl* signal : {&fdiv, &tap})
        for (const auto& point : signal->points)
            times.push_back(point.first);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());
    std::string text = "time v(fdiv) v(fdivh)\n";
    for (double time : times)
        text += text_of(time) + " " + text_of(fdiv.at(time)) + " " + text_of(tap.at(time)) + "\n";
    return text;
}

// a clock of the given frequency per window, rail to rail with 10 ps edges and the given duty cycle
struct ClockPlan {
    std::vector<double> until;  // end of each stretch
    std::vector<double> freq;   // 0 holds the clock low
};

double clock_value(double phase, double duty, double edge_share)
{
    double p = phase - std::floor(phase);
    if (p < edge_share)
        return vdd * p / edge_share;
    if (p < duty)
        return vdd;
    if (p < duty + edge_share)
        return vdd * (1.0 - (p - duty) / edge_share);
    return 0.0;
}

Waveform band_waveform(const ClockPlan& plan, double duty, double stop, double divider_delay)
{
    Waveform waveform;
    waveform.path = "synthetic band run";
    waveform.names = {"time", "v(ck_out)", "v(ck_div)", "v(fdiv)", "i(vosc)", "v(ckp)", "v(ckn)"};
    waveform.columns.assign(7, {});
    const double step = 1e-12;
    double phase = 0.0;
    size_t stretch = 0;
    std::vector<double> ck_rises;
    double previous_ck = 0.0;
    for (double t = 0.0; t <= stop + 0.5 * step; t += step) {
        while (stretch + 1 < plan.until.size() && t > plan.until[stretch])
            ++stretch;
        double freq = plan.freq[stretch];
        double out = 0.0;
        if (freq > 0.0) {
            phase += freq * step;
            out = clock_value(phase, duty, 10e-12 * freq);
        }
        if (previous_ck < 0.5 * vdd && out >= 0.5 * vdd)
            ck_rises.push_back(t);
        previous_ck = out;
        waveform.columns[0].push_back(t);
        waveform.columns[1].push_back(out);
        waveform.columns[2].push_back(out);
        waveform.columns[4].push_back(-1e-3);
        waveform.columns[5].push_back(out);
        waveform.columns[6].push_back(vdd - out);
    }

    // fdiv: high for one ck period, every fifth ck rise, after the delay
    std::vector<double>& fdiv = waveform.columns[3];
    fdiv.assign(waveform.columns[0].size(), 0.0);
    for (size_t rise = 4; rise + 1 < ck_rises.size(); rise += 5) {
        double on = ck_rises[rise] + divider_delay;
        double off = ck_rises[rise + 1] + divider_delay;
        for (size_t sample = 0; sample < fdiv.size(); ++sample) {
            double t = waveform.columns[0][sample];
            if (t >= on + 5e-12 && t <= off)
                fdiv[sample] = vdd;
            else if (t > on - 5e-12 && t < on + 5e-12)
                fdiv[sample] = vdd * (t - on + 5e-12) / 10e-12;
            else if (t > off && t < off + 10e-12)
                fdiv[sample] = vdd * (1.0 - (t - off) / 10e-12);
        }
    }
    return waveform;
}

// a ring of the given frequency whose differential swing (peak to peak) follows swing(t)
Waveform ring_waveform(double freq, const std::function<double(double)>& swing, double stop)
{
    Waveform waveform;
    waveform.path = "synthetic ring";
    waveform.names = {"time", "v(ck_out)", "v(ck_div)", "v(fdiv)", "i(vosc)", "v(ckp)", "v(ckn)"};
    waveform.columns.assign(7, {});
    for (double t = 0.0; t <= stop + 0.5e-12; t += 1e-12) {
        double wave = std::sin(2 * pi * freq * t);
        double differential = 0.5 * swing(t) * wave;
        double out = 0.5 * vdd * (1.0 + std::max(-1.0, std::min(1.0, 5.0 * wave)));
        std::vector<double> row = {t, out, out, 0.0, -1e-3, 0.5 * vdd + 0.5 * differential,
                                   0.5 * vdd - 0.5 * differential};
        for (size_t column = 0; column < row.size(); ++column)
            waveform.columns[column].push_back(row[column]);
    }
    return waveform;
}

std::string wave_text(const Waveform& waveform, const std::string& left_out)
{
    std::string text;
    std::vector<size_t> kept;
    for (size_t column = 0; column < waveform.names.size(); ++column)
        if (waveform.names[column] != left_out) {
            kept.push_back(column);
            text += (text.empty() ? "" : " ") + waveform.names[column];
        }
    text += "\n";
    for (size_t sample = 0; sample < waveform.columns[0].size(); sample += 2) {
        for (size_t column : kept)
            text += text_of(waveform.columns[column][sample]) + " ";
        text += "\n";
    }
    return text;
}

// Tests

void test_staircase()
{
    std::vector<double> points = staircase_points(vdd, 0.227, 0.349, 0.471);
    std::vector<double> four = {0.0, 0.227, 0.471, vdd};
    expect(points.size() == four.size(), "the oscillator bench's four points (" + text_of(points.size()) + ")");
    for (size_t index = 0; index < std::min(points.size(), four.size()); ++index)
        expect_near(points[index], four[index], 1e-12, "bench point " + text_of(index));
    expect_throws<Error>([] { staircase_points(vdd, 0.471, 0.349, 0.227); }, "levels swapped");
    expect_throws<Error>([] { staircase_points(vdd, 0.227, 0.349, 0.75); }, "V_hi above the supply");

    // The loop bench's coarse characterisation: the seven points that the logic and the gain at V_mid read
    std::vector<double> read = read_points(vdd, 0.227, 0.349, 0.471);
    std::vector<double> seven = {0.0, 0.227, 0.319, 0.349, 0.379, 0.471, vdd};
    expect(read.size() == seven.size(), "seven read points (" + text_of(read.size()) + ")");
    for (size_t index = 0; index < std::min(read.size(), seven.size()); ++index)
        expect_near(read[index], seven[index], 1e-12, "read point " + text_of(index));
    expect_throws<Error>([] { read_points(vdd, 0.471, 0.349, 0.227); }, "read points of swapped levels");
    expect_throws<Error>([] { read_points(vdd, 0.227, 0.34, 0.36); }, "read points without room around V_mid");

    Staircase staircase = make_staircase({0.0, 0.35, 0.7}, 0.6e-9, 0.3e-9, 0.75e-9, 20e-12);
    expect_near(staircase.levels[0].from, 0.6e-9, 1e-15, "first window opens after its settling");
    expect_near(staircase.levels[1].from, 1.35e-9 + 20e-12 + 0.3e-9, 1e-15, "second window");
    expect_near(staircase.stop, staircase.levels[2].to, 1e-15, "stop at the last window's end");
    expect(staircase.pwl.find("0.350000") != std::string::npos, "PWL holds the level");
}

void test_band()
{
    // 5 GHz then 4 GHz then stopped, 30 % duty, 20 ps divider delay
    ClockPlan plan{{2e-9, 4e-9, 6e-9}, {5e9, 4e9, 0.0}};
    Waveform waveform = band_waveform(plan, 0.3, 6e-9, 20e-12);
    std::vector<Level> levels = {{0.1, 0.8e-9, 1.9e-9}, {0.2, 2.5e-9, 3.9e-9}, {0.3, 4.5e-9, 5.9e-9}};
    BandRun run = measure_band(waveform, levels, vdd, 0.2e-9);
    expect_near(run.levels[0].freq_hz, 5e9, 5e6, "5 GHz level");
    expect_near(run.levels[1].freq_hz, 4e9, 4e6, "4 GHz level");
    expect(run.levels[2].freq_hz == 0.0, "a stopped ring reads 0");
    expect_near(run.levels[0].swing_first_v, 2 * vdd, 1e-9, "rail-to-rail swing of ckp - ckn");
    expect_near(run.levels[1].swing_ratio, 1.0, 1e-9, "steady clock's swing ratio");
    expect(!run.levels[1].decaying && !run.levels[2].decaying, "neither a steady nor a stopped ring is decaying");
    expect_near(run.levels[0].duty_pct, 30.0, 1.0, "duty cycle");
    expect_near(run.levels[0].supply_a, 1e-3, 1e-9, "supply current, drawn from the supply");
    expect(!run.divider.empty(), "divider edges found");
    for (const DividerEdge& edge : run.divider) {
        expect_near(edge.delay_s, 20e-12, 1.5e-12, "divider delay from the last ck rise");
        expect_near(edge.high_periods, 1.0, 0.03, "fdiv high for one ck period");
    }

    // a run that stops before its last level fails
    std::vector<Level> late = {{0.1, 0.8e-9, 1.9e-9}, {0.2, 6.5e-9, 7e-9}};
    expect_throws<Error>([&] { measure_band(waveform, late, vdd, 0.2e-9); }, "run shorter than the staircase");
}

void test_decay()
{
    // one level, 1.0 to 1.75 ns, of a 4 GHz ring: 1.5 periods in each half of the window
    std::vector<Level> level = {{0.35, 1.0e-9, 1.75e-9}};
    auto across = [](double t) { return std::max(0.0, std::min(1.0, (t - 1.0e-9) / 0.75e-9)); };

    BandLevel steady = measure_band(ring_waveform(4e9, [](double) { return 0.8; }, 2e-9), level, vdd, 0.2e-9).levels[0];
    expect_near(steady.freq_hz, 4e9, 4e6, "steady ring's frequency");
    expect_near(steady.swing_first_v, 0.8, 1e-3, "steady swing");
    expect_near(steady.swing_ratio, 1.0, 1e-3, "steady swing ratio");
    expect(!steady.decaying, "steady ring reads as running");

    // 30 % down over the window: the halves' peaks give 0.76 and 0.64 V
    auto falling = [&](double t) { return 0.8 * (1.0 - 0.3 * across(t)); };
    BandLevel dying = measure_band(ring_waveform(4e9, falling, 2e-9), level, vdd, 0.2e-9).levels[0];
    expect(dying.freq_hz == 0.0 && dying.duty_pct == 0.0, "a swing falling 30 % reads as not oscillating");
    expect(dying.decaying, "the falling swing is marked as decaying");
    expect_near(dying.swing_first_v, 0.76, 2e-3, "first half of the falling swing");
    expect_near(dying.swing_second_v, 0.64, 2e-3, "second half of the falling swing");
    expect_near(dying.swing_ratio, 0.842, 5e-3, "falling swing ratio");

    // 30 % up over the window: running, with the ratio above 1
    auto growing = [&](double t) { return 0.8 * (1.0 + 0.3 * across(t)); };
    BandLevel starting = measure_band(ring_waveform(4e9, growing, 2e-9), level, vdd, 0.2e-9).levels[0];
    expect_near(starting.freq_hz, 4e9, 4e6, "growing ring's frequency");
    expect(!starting.decaying && starting.swing_ratio > 1.1, "growing ring reads as running, ratio " +
                                                                 text_of(starting.swing_ratio));

    // the command logs a decaying level with both swings, and writes its ratio
    std::string schedule = write_file("decay_schedule.txt", "level 0.35 1e-9 1.75e-9\n");
    std::string dying_wave = write_file("dying.txt", wave_text(ring_waveform(4e9, falling, 2e-9), ""));
    std::ostringstream out;
    std::ostringstream log;
    expect(run_command({"band", dying_wave, "--schedule", schedule, "--band", "4", "--vdd", "0.7"}, out, log) == 0,
           "band command on a dying ring");
    expect(log.str().find("band 4 at 0.35 V: not oscillating, the swing falls from 760.") != std::string::npos &&
               log.str().find(" to 640.") != std::string::npos,
           "log line of the dying ring:\n" + log.str());
    expect(out.str().find("vco 4 0.35 0\n") != std::string::npos && out.str().find("vco_swing 4 0.35 0.84") != std::string::npos,
           "records of the dying ring:\n" + out.str());

    // a wave without either ring output fails
    for (const char* missing : {"v(ckp)", "v(ckn)"}) {
        std::string cut = write_file("without.txt", wave_text(ring_waveform(4e9, falling, 2e-9), missing));
        expect(run({"band", cut, "--schedule", schedule, "--band", "4", "--vdd", "0.7"}) == 1,
               std::string("band run without ") + missing);
    }
}

std::vector<std::complex<double>> filter_impedance(const std::vector<double>& freq, double r, double c1, double c2)
{
    const std::complex<double> j(0.0, 1.0);
    std::vector<std::complex<double>> impedance;
    for (double f : freq) {
        double w = 2 * pi * f;
        impedance.push_back(1.0 / (j * w * c2 + 1.0 / (r + 1.0 / (j * w * c1))));
    }
    return impedance;
}

void test_filter()
{
    std::vector<double> freq;
    for (double f = 1e4; f < 1.01e10; f *= std::sqrt(std::sqrt(10.0)))
        freq.push_back(f);

    FilterFit fit = fit_filter(freq, filter_impedance(freq, 7.2e3, 18e-12, 0.9e-12));
    expect_near(fit.r_ohm, 7.2e3, 7.2, "R");
    expect_near(fit.c1_f, 18e-12, 18e-15, "C1");
    expect_near(fit.c2_f, 0.9e-12, 0.9e-15, "C2");
    expect(fit.worst_error_pct < 0.01, "exact data fits exactly");

    FilterFit other = fit_filter(freq, filter_impedance(freq, 12e3, 8e-12, 2e-12));
    expect_near(other.r_ohm, 12e3, 12, "R, second filter");
    expect_near(other.c1_f, 8e-12, 8e-15, "C1, second filter");
    expect_near(other.c2_f, 2e-12, 2e-15, "C2, second filter");

    // a leak of 8 MOhm across the filter, as at 125 C, barely moves the fit above 300 kHz
    std::vector<double> upper;
    for (double f : freq)
        if (f >= 3e5)
            upper.push_back(f);
    std::vector<std::complex<double>> leaky = filter_impedance(upper, 7.2e3, 18e-12, 0.9e-12);
    for (std::complex<double>& z : leaky)
        z = 1.0 / (1.0 / z + 1.0 / 8e6);
    FilterFit leaky_fit = fit_filter(upper, leaky);
    expect_near(leaky_fit.r_ohm, 7.2e3, 72, "R beside a leak");
    expect_near(leaky_fit.c1_f, 18e-12, 0.18e-12, "C1 beside a leak");
    expect_near(leaky_fit.c2_f, 0.9e-12, 0.009e-12, "C2 beside a leak");
    expect(leaky_fit.worst_error_pct < 2.0, "a leak above 300 kHz stays within the fit's 2 %");

    // a plain resistor is no R-C1-C2
    std::vector<std::complex<double>> resistor(freq.size(), {1e3, 0.0});
    expect_throws<Error>([&] { fit_filter(freq, resistor); }, "plain resistor");
    expect_throws<Error>([&] { fit_filter({1e4, 1e5}, filter_impedance({1e4, 1e5}, 7.2e3, 18e-12, 0.9e-12)); },
                         "too few frequencies");

    // the filter's own .ac at tt
    std::string out;
    expect(run({"filter", cases_folder + "/levels_ac.txt"}, &out) == 0, "filter command on the tt case");
    std::istringstream lines(out);
    std::string key;
    double value;
    while (lines >> key >> value) {
        if (key == "lf_r_ohm")
            expect_near(value, 7.2e3, 72, "tt R within 1 % of 7.2 k");
        if (key == "lf_c1_f")
            expect_near(value, 18e-12, 0.18e-12, "tt C1 within 1 % of 18 pF");
        if (key == "lf_c2_f")
            expect_near(value, 0.9e-12, 0.009e-12, "tt C2 within 1 % of 0.9 pF");
    }
    expect(run({"filter", cases_folder + "/garbled_ac.txt"}) == 1, "garbled .ac data fails");
    expect(run({"filter", scratch_folder + "/no_such_file.txt"}) == 1, "missing .ac data fails");
}

void test_settling()
{
    for (double sign : {1.0, -1.0}) {
        std::vector<double> time;
        std::vector<double> values;
        double initial = 0.35;
        double final_v = 0.35 + sign * 0.12;
        for (double t = 0.0; t <= 200e-9; t += 0.1e-9) {
            time.push_back(t);
            values.push_back(t < 2e-9 ? initial : final_v + (initial - final_v) * std::exp(-(t - 2e-9) / 15e-9));
        }
        Settling settling = measure_settling(time, values, 2e-9, final_v, 0.01);
        expect_near(settling.tau_s, 15e-9, 0.1e-9, "time constant, step sign " + text_of(sign));
        expect_near(settling.step_v, sign * 0.12, 1e-6, "step, sign " + text_of(sign));
        expect_throws<Error>([&] { measure_settling(time, values, 2e-9, final_v + 0.05, 0.01); }, "never settles");
    }
}

Waveform pfd_waveform(double up_delay, double dn_delay, double off_delay, bool with_dn)
{
    Waveform waveform;
    waveform.path = "synthetic PFD run";
    waveform.names = {"time", "v(ref)", "v(fb)", "v(up)", "v(dn)"};
    waveform.columns.assign(5, {});
    auto ramp = [](double t, double on, double off) {
        auto rise = [](double x) { return std::min(1.0, std::max(0.0, x / 10e-12 + 0.5)); };
        return vdd * std::min(rise(t - on), 1.0 - rise(t - off));
    };
    for (double t = 0.0; t <= 20e-9; t += 1e-12) {
        double value_ref = 0.0;
        double value_up = 0.0;
        double value_dn = 0.0;
        for (int cycle = 0; cycle < 5; ++cycle) {
            double edge = 1e-9 + 4e-9 * cycle;
            value_ref += ramp(t, edge, edge + 2e-9);
            double off = edge + std::max(up_delay, dn_delay) + off_delay;
            value_up += ramp(t, edge + up_delay, off);
            if (with_dn)
                value_dn += ramp(t, edge + dn_delay, off);
        }
        waveform.columns[0].push_back(t);
        waveform.columns[1].push_back(value_ref);
        waveform.columns[2].push_back(value_ref);
        waveform.columns[3].push_back(value_up);
        waveform.columns[4].push_back(value_dn);
    }
    return waveform;
}

void test_pfd()
{
    PfdTiming timing = measure_pfd(pfd_waveform(25e-12, 30e-12, 50e-12, true), "v(ref)", "v(fb)", "v(up)", "v(dn)",
                                   vdd, 2);
    expect_near(timing.reset_s, 50e-12, 1e-12, "both-on width");
    expect_near(timing.delay_s, 27.5e-12, 1e-12, "input to output delay");
    expect(timing.cycles == 3, "three cycles after two skipped");
    PfdTiming swapped = measure_pfd(pfd_waveform(30e-12, 25e-12, 50e-12, true), "v(ref)", "v(fb)", "v(up)",
                                    "v(dn)", vdd, 2);
    expect_near(swapped.reset_s, 50e-12, 1e-12, "both-on width, sides swapped");
    expect_throws<Error>([] { measure_pfd(pfd_waveform(25e-12, 30e-12, 50e-12, false), "v(ref)", "v(fb)", "v(up)",
                                          "v(dn)", vdd, 2); },
                         "dn never rises");
}

// A record set that passes: f = f0 (1.049^band) (1 - 0.9 vctrl), Icp = 36 uA x 1.17^code
// on the characterisation's seven points unless given others
std::string record_text(const std::function<std::string(const std::string&)>& edit,
                        const std::vector<double>& points = read_points(vdd, 0.226806, 0.349049, 0.470763))
{
    std::ostringstream text;
    text << "level 0 0.226806 0.226806\nlevel 1 0.349049 0.34905\nlevel 2 0.470763 0.470765\n";
    for (int band = 0; band < 16; ++band)
        for (double v : points) {
            double f = 3.4e9 * std::pow(1.049, band) * (1.0 - 0.9 * v);
            text << "vco " << band << " " << text_of(v) << " " << text_of(f) << "\n";
            text << "vco_supply " << band << " " << text_of(v) << " 1e-3\n";
            text << "vco_duty " << band << " " << text_of(v) << " 50\n";
            text << "vco_swing " << band << " " << text_of(v) << " 1\n";
        }
    for (int band = 0; band < 16; ++band)
        text << "div_edge " << band << " 2.5e-11 1.02\n";
    for (int code = 0; code < 8; ++code)
        for (double v : {0.15, 0.25, 0.35, 0.45, 0.55}) {
            double i = 36e-6 * std::pow(1.17, code);
            text << "point " << code << " " << v << " " << text_of(i) << " " << text_of(-i * (code == 3 && v == 0.55 ? 0.98 : 1.0)) << "\n";
        }
    text << "leak 0.15 2e-11\nleak 0.35 -1e-11\nleak 0.55 -7e-11\n";
    text << "pfd_reset_s 5e-11\npfd_delay_s 2.6e-11\ndiv_fmax_ghz 17.5\n";
    text << "lf_r_ohm 7200\nlf_c1_f 1.8e-11\nlf_c2_f 9e-13\nlf_fit_error_pct 0.9\npre_tau_s 2e-8\n";
    std::string all = text.str();
    return edit ? edit(all) : all;
}

Conditions tt_conditions() { return {"tt", vdd, 25, 1.0, 1.0, 250e6}; }

Figures assemble_text(const std::string& text, std::string* params = nullptr)
{
    std::string path = write_file("records.txt", text);
    std::ostringstream file;
    std::ostringstream log;
    Figures figures = assemble_parameters(read_records(path), tt_conditions(), false, file, log);
    if (params)
        *params = file.str();
    return figures;
}

double figure(const Figures& figures, const std::string& name)
{
    for (const auto& [key, value] : figures.list)
        if (key == name)
            return value;
    throw Failure("no figure " + name);
}

std::string replace(std::string text, const std::string& from, const std::string& to)
{
    size_t at = text.find(from);
    if (at == std::string::npos)
        throw Failure("test data lacks '" + from + "'");
    return text.replace(at, from.size(), to);
}

void test_assemble()
{
    std::string params;
    Figures figures = assemble_text(record_text(nullptr), &params);
    expect_near(figure(figures, "char_kvco_vmid_ghz_per_v"),
                0.9 * 3.4 * std::pow(1.049, figure(figures, "char_band_5ghz")), 1e-6, "local gain at V_mid");
    expect_near(figure(figures, "char_icp_k0_ua"), 36.0, 1e-6, "Icp code 0");
    expect_near(figure(figures, "char_icp_k7_ua"), 36.0 * std::pow(1.17, 7), 1e-4, "Icp code 7");
    expect_near(figure(figures, "char_icp_mismatch_pct"), 200.0 * 0.02 / 1.98, 1e-6, "worst up-down mismatch");
    expect_near(figure(figures, "char_pump_leak_na"), 0.07, 1e-9, "largest leakage");
    expect_near(figure(figures, "div_delay_ps"), 25.0, 1e-9, "divider delay");
    expect_near(figure(figures, "lf_c1_pf"), 18.0, 1e-9, "C1 in pF");
    for (const char* line : {"corner tt\n", "pre_level 0 0.226806\n", "pre_level 2 0.470763\n",
                                    "vco 0 0.000000 3.4e+09\n", "pump_leak_a -1e-11\n", "div_fmax_hz 1.75e+10\n",
                                    "pre_rout_ohm 1058.2", "div_high_periods 1\n"})
        expect(params.find(line) != std::string::npos, std::string("parameter file holds '") + line + "'");

    // one band with more points inside the window, the others on the seven points: all kept
    std::string refined;
    Figures refined_figures = assemble_text(record_text([](std::string t) {
        for (double v : {0.257553667, 0.288301333, 0.409620333, 0.440191667})
            t += "vco 8 " + text_of(v) + " " + text_of(3.4e9 * std::pow(1.049, 8) * (1.0 - 0.9 * v)) + "\n";
        return t;
    }), &refined);
    expect(refined.find("vco 8 0.288301 ") != std::string::npos && refined.find("vco 7 0.288301 ") == std::string::npos,
           "the band with more points keeps them");
    expect_near(figure(refined_figures, "char_kvco_vmid_ghz_per_v"), figure(figures, "char_kvco_vmid_ghz_per_v"), 1e-6,
                "same gain at V_mid from more points on a straight line");

    // the band nearest 5 GHz is found with the bands in either order
    std::string reversed;
    {
        std::istringstream lines(record_text(nullptr));
        std::vector<std::string> all;
        for (std::string line; std::getline(lines, line);)
            all.push_back(line);
        for (auto line = all.rbegin(); line != all.rend(); ++line)
            reversed += *line + "\n";
    }
    expect(figure(assemble_text(reversed), "char_band_5ghz") == figure(figures, "char_band_5ghz"),
           "same band from records in reverse order");

    // each broken set must fail
    auto without = [](const std::string& text, const std::string& start) {
        std::string out;
        std::istringstream lines(text);
        for (std::string line; std::getline(lines, line);)
            if (line.rfind(start, 0) != 0)
                out += line + "\n";
        return out;
    };
    std::vector<std::pair<std::string, std::function<std::string(const std::string&)>>> broken = {
        {"band 7 missing", [&](std::string t) { return without(t, "vco 7 "); }},
        {"band 4 without V_mid + 30 mV", [&](std::string t) { return without(t, "vco 4 0.379049 "); }},
        {"stop inside the window", [](std::string t) { return replace(t, "vco 3 0.349049 ", "vco 3 0.349049 0 #"); }},
        {"up current of the wrong sign", [](std::string t) { return replace(t, "point 2 0.35 ", "point 2 0.35 -"); }},
        {"PFD reset given twice", [](std::string t) { return t + "pfd_reset_s 6e-11\n"; }},
        {"no precharge level 1", [](std::string t) { return replace(t, "level 1 ", "# level 1 "); }},
        {"no divider limit", [](std::string t) { return replace(t, "div_fmax_ghz 17.5", "# div_fmax_ghz"); }},
        {"C1 and C2 swapped", [](std::string t) {
             return replace(replace(t, "lf_c1_f 1.8e-11", "lf_c1_f 9e-13"), "lf_c2_f 9e-13", "lf_c2_f 1.8e-11");
         }},
        {"rising tuning curve", [](std::string t) { return replace(t, "vco 5 0.379049 ", "vco 5 0.379049 9e9 #"); }},
        {"garbled value", [](std::string t) { return replace(t, "pfd_delay_s 2.6e-11", "pfd_delay_s 26ps"); }},
    };
    for (const auto& [what, edit] : broken)
        expect_throws<Error>([&] { assemble_text(record_text(edit)); }, what);

    // the command writes no file when a check fails
    std::string good = write_file("good.rec", record_text(nullptr));
    std::string bad = write_file("bad.rec", record_text([](std::string t) {
        return replace(t, "level 1 ", "# level 1 ");
    }));
    std::string out_path = scratch_folder + "/params.txt";
    std::vector<std::string> base = {"--corner", "tt", "--vdd", "0.7", "--temp", "25", "--rfac", "1",
                                     "--cfac", "1", "--fref", "250e6", "--out", out_path};
    std::vector<std::string> command = {"assemble", bad};
    command.insert(command.end(), base.begin(), base.end());
    expect(run(command) == 1 && !std::filesystem::exists(out_path), "failed checks write no file");
    command[1] = good;
    expect(run(command) == 0 && std::filesystem::exists(out_path), "passing checks write the file");
    command[1] = scratch_folder + "/missing.rec";
    expect(run(command) == 1, "missing record file fails");

    // bands 7 and 8 swapped: written as measured, with a warning
    std::string swapped_text;
    {
        std::istringstream lines(record_text(nullptr));
        for (std::string line; std::getline(lines, line);) {
            if (line.rfind("vco 7 ", 0) == 0)
                line[4] = '8';
            else if (line.rfind("vco 8 ", 0) == 0)
                line[4] = '7';
            swapped_text += line + "\n";
        }
    }
    std::ostringstream swapped_file, swapped_log;
    assemble_parameters(read_records(write_file("swapped.rec", swapped_text)), tt_conditions(), false, swapped_file,
                        swapped_log);
    expect(swapped_log.str().find("warning: band 8 is not faster than band 7 at V_mid") != std::string::npos,
           "bands out of order give a warning:\n" + swapped_log.str());
    expect(swapped_log.str().find("band 9 is not faster") == std::string::npos, "no warning for bands 8 and 9");
    double written = 0.0;
    {
        std::istringstream lines(swapped_file.str());
        for (std::string line; std::getline(lines, line);)
            if (line.rfind("vco 7 0.000000 ", 0) == 0)
                written = std::stod(line.substr(15));
    }
    expect_near(written, 3.4e9 * std::pow(1.049, 8), 1e3, "band 7 written with the frequency measured as band 7");
    command[1] = write_file("swapped_command.rec", swapped_text);
    std::filesystem::remove(out_path);
    expect(run(command) == 0 && std::filesystem::exists(out_path), "bands out of order still write the file");

    // bands 0 and 8 alone: a partial file names the other fourteen unmeasured, a whole one fails
    std::string two_bands;
    {
        std::istringstream lines(record_text(nullptr));
        for (std::string line; std::getline(lines, line);)
            if (line.rfind("vco", 0) != 0 || line.rfind("vco 0 ", 0) == 0 || line.rfind("vco 8 ", 0) == 0 ||
                line.rfind("vco_supply", 0) == 0 || line.rfind("vco_duty", 0) == 0)
                two_bands += line + "\n";
    }
    std::ostringstream partial_file, partial_log;
    Figures partial = assemble_parameters(read_records(write_file("two_bands.rec", two_bands)), tt_conditions(), true,
                                          partial_file, partial_log);
    std::string partial_text = partial_file.str();
    expect(partial_text.find("unmeasured 3\n") != std::string::npos &&
               partial_text.find("unmeasured 0\n") == std::string::npos &&
               partial_text.find("unmeasured 8\n") == std::string::npos,
           "a partial file names the missing bands unmeasured, the measured ones not");
    expect(partial_text.find("vco 3 ") == std::string::npos && partial_text.find("vco 8 0.000000 ") != std::string::npos,
           "a partial file holds the measured bands' points only");
    expect(figure(partial, "char_band_5ghz") == 8, "the band nearest 5 GHz among those measured");
    expect_throws<Error>([&] { assemble_text(two_bands); }, "a whole file with bands missing");

    // a partial file may go without the divider's limit and names it unmeasured; a whole file may not
    std::string no_divider = replace(two_bands, "div_fmax_ghz 17.5\n", "");
    std::ostringstream open_file, open_log;
    Figures open_figures = assemble_parameters(read_records(write_file("no_divider.rec", no_divider)), tt_conditions(),
                                               true, open_file, open_log);
    expect(open_file.str().find("div_fmax_hz unmeasured\n") != std::string::npos &&
               std::none_of(open_figures.list.begin(), open_figures.list.end(),
                            [](const auto& item) { return item.first == "div_fmax_ghz"; }),
           "a partial file without the divider's limit names it unmeasured");
    expect(partial_text.find("div_fmax_hz 1.75e+10\n") != std::string::npos, "a partial file with it keeps it");
    expect_throws<Error>([&] { assemble_text(replace(record_text(nullptr), "div_fmax_ghz 17.5\n", "")); },
                         "a whole file without the divider's limit");
    std::string two_path = write_file("two_bands_command.rec", two_bands);
    command[1] = two_path;
    std::filesystem::remove(out_path);
    expect(run(command) == 1 && !std::filesystem::exists(out_path), "the command without --bands needs every band");
    command.insert(command.end(), {"--bands", "measured"});
    expect(run(command) == 0 && std::filesystem::exists(out_path), "--bands measured writes the partial file");
    command.back() = "some";
    expect(run(command) == 1, "--bands takes all or measured only");
}

void test_window()
{
    // the bench's four points; the slowest band stops at the upper rail
    std::vector<double> four = staircase_points(vdd, 0.226806, 0.349049, 0.470763);
    std::string path = write_file("window.rec", record_text([](std::string t) {
        return replace(t, "vco 0 0.7 ", "vco 0 0.7 0 #");
    }, four));
    std::ostringstream log;
    Figures figures = oscillator_window(read_records(path), vdd, 17.5, log);
    expect(figure(figures, "osc_rail_stops") == 1, "one stop at a rail");
    expect_near(figure(figures, "fmin_ghz"), 3.4 * (1 - 0.9 * 0.470763), 1e-6, "band 0 at V_hi");
    expect_near(figure(figures, "fmax_ghz"), 3.4 * std::pow(1.049, 15) * (1 - 0.9 * 0.226806), 1e-6,
                "band 15 at V_lo");
    expect_near(figure(figures, "div_margin"), 17.5 / (3.4 * std::pow(1.049, 15)), 1e-6,
                "divider over band 15 at vctrl 0");
    expect_near(figure(figures, "osc_power_mw"), 0.7, 1e-9, "power at V_lo");
    expect_near(figure(figures, "osc_swing_ratio_min"), 1.0, 1e-12, "steady swings everywhere");

    std::string inside = write_file("inside.rec", record_text([](std::string t) {
        return replace(t, "vco 0 0.470763 ", "vco 0 0.470763 0 #");
    }, four));
    expect_throws<Error>([&] { oscillator_window(read_records(inside), vdd, 17.5, log); }, "stop inside the window");

    // Measure two unequal decays, 3 and 6 % across the window, and give them to two bands in both orders
    std::vector<Level> level = {{0.35, 1.0e-9, 1.75e-9}};
    auto decay = [&](double fall) {
        auto swing = [fall](double t) { return 0.8 * (1.0 - fall * std::max(0.0, std::min(1.0, (t - 1e-9) / 0.75e-9))); };
        return measure_band(ring_waveform(4e9, swing, 2e-9), level, vdd, 0.2e-9).levels[0].swing_ratio;
    };
    double slight = decay(0.03);
    double more = decay(0.06);
    expect(more < slight && more > decay_ratio, "a 6 % fall (" + text_of(more) + ") lies between a 3 % fall (" +
                                                    text_of(slight) + ") and the decay check");
    for (bool swapped : {false, true}) {
        double band3 = swapped ? more : slight;
        double band11 = swapped ? slight : more;
        std::string text = record_text([&](std::string t) {
            t = replace(t, "vco_swing 3 0.470763 1", "vco_swing 3 0.470763 " + text_of(band3));
            return replace(t, "vco_swing 11 0.226806 1", "vco_swing 11 0.226806 " + text_of(band11));
        }, four);
        std::ostringstream worst_log;
        Figures worst = oscillator_window(read_records(write_file("worst.rec", text)), vdd, 17.5, worst_log);
        expect_near(figure(worst, "osc_swing_ratio_min"), more, 1e-9, "least swing ratio, swapped " + text_of(swapped));
        std::string named = swapped ? "in band 3 at vctrl 0.470763 V" : "in band 11 at vctrl 0.226806 V";
        expect(worst_log.str().find(named) != std::string::npos, "log names the least ratio's point:\n" + worst_log.str());
    }

    // a running point below the decay check, or without its swing, fails
    std::string low = write_file("low_swing.rec", record_text([](std::string t) {
        return replace(t, "vco_swing 5 0.470763 1", "vco_swing 5 0.470763 0.9");
    }, four));
    expect_throws<Error>([&] { oscillator_window(read_records(low), vdd, 17.5, log); },
                         "frequency with a falling swing");
    std::string unswung = write_file("no_swing.rec", record_text([](std::string t) {
        return replace(t, "vco_swing 6 0.7 1\n", "");
    }, four));
    expect_throws<Error>([&] { oscillator_window(read_records(unswung), vdd, 17.5, log); }, "point without its swing");
}

void test_records()
{
    expect_throws<Error>([] { read_records(cases_folder + "/garbled.rec"); }, "garbled records");
    expect_throws<Error>([] { read_records(scratch_folder + "/none.rec"); }, "missing records");
    std::vector<Record> records = read_records(cases_folder + "/levels.rec");
    expect(records.size() == 3 && records[2].values[1] == 0.470763, "tt levels read");
    expect(run({"nonsense"}) == 2, "unknown command");
    expect(run({"band", scratch_folder + "/none.txt", "--schedule", "x", "--band", "3", "--vdd", "0.7"}) == 1,
           "missing wave");
    std::string out;
    expect(run({"divider-plan", "--start-ghz", "17", "--ratio", "1.03", "--rung", "-2", "--modulus", "28",
                "--steps-per-cycle", "40"}, &out) == 0, "divider plan");
    expect(out.find("fghz = 16.024\n") != std::string::npos, "two rungs down from 17 GHz by 3 %");
    expect(out.find("stop_s = 1.0584") != std::string::npos, "stop after 5.2 moduli and 24 periods");
    expect(run({"divider-plan", "--start-ghz", "17", "--ratio", "1.03", "--rung", "0.5", "--modulus", "28",
                "--steps-per-cycle", "40"}) == 1, "half a rung");

    // fdiv every 20 input periods at 10 GHz, then one period of 21; the tap 11 periods into each
    std::vector<double> starts;
    double t = 0.0;
    for (int edge = 0; edge < 8; ++edge) {
        t += (edge == 6 ? 21 : 20) * 0.1e-9;
        starts.push_back(t);
    }
    Pwl tap;
    for (double start : starts)
        add_pulse(tap, start + 1.1e-9, start + 1.5e-9, vdd);
    std::string divider_wave = write_file("divider.txt", divider_text(fdiv_pwl(starts, 0.1e-9), tap));
    expect(run({"divider", divider_wave, "--modulus", "20", "--fin", "10e9", "--vdd", "0.7"}, &out) == 0 &&
               out.find("div_wrong = 1\n") != std::string::npos && out.find("div_pass = 0\n") != std::string::npos &&
               out.find("div_tap_glitches = 0\n") != std::string::npos,
           "one period of 21 fails the divider, and its tap is clean");
    expect(run({"divider", divider_wave, "--modulus", "21", "--fin", "10e9", "--vdd", "0.7"}, &out) == 0 &&
               out.find("div_wrong = 4\n") != std::string::npos, "at modulus 21 the periods of 20 are wrong");
    std::vector<double> even(starts.begin(), starts.begin() + 6);
    std::string even_wave = write_file("divider_even.txt", divider_text(fdiv_pwl(even, 0.1e-9), tap));
    expect(run({"divider", even_wave, "--modulus", "20", "--fin", "10e9", "--vdd", "0.7"}, &out) == 0 &&
               out.find("div_pass = 1\n") != std::string::npos,
           "even periods and a clean tap pass the divider");
    Pwl short_tap;
    for (size_t edge = 0; edge < even.size(); ++edge)
        if (edge != 3)
            add_pulse(short_tap, even[edge] + 1.1e-9, even[edge] + 1.5e-9, vdd);
    std::string missed = write_file("divider_missed.txt", divider_text(fdiv_pwl(even, 0.1e-9), short_tap));
    expect(run({"divider", missed, "--modulus", "20", "--fin", "10e9", "--vdd", "0.7"}, &out) == 0 &&
               out.find("div_tap_glitches = 1\n") != std::string::npos &&
               out.find("div_pass = 0\n") != std::string::npos,
           "a cycle without its tap edge fails the divider");
    expect(run({"divider", missed, "--modulus", "8", "--fin", "10e9", "--vdd", "0.7"}, &out) == 0 &&
               out.find("div_tap_glitches = 2\n") != std::string::npos,
           "at modulus 8 each tap edge is a glitch (2 of the 3 cycles checked have one)");
    std::string untapped = write_file("divider_untapped.txt", "time v(fdiv)\n0 0\n1e-9 0\n");
    expect(run({"divider", untapped, "--modulus", "20", "--fin", "10e9", "--vdd", "0.7"}) == 1,
           "a run without v(fdivh) fails the divider");

    std::string partial = write_file("partial_levels.rec", "level 0 0.226806 0.226806\nlevel 1 0.349049 0.34905\n");
    expect(run({"staircase", "--vdd", "0.7", "--levels", partial, "--pwl", scratch_folder + "/pwl.sp", "--schedule",
                scratch_folder + "/schedule.txt"}) == 1, "staircase without V_hi");
    std::string three = write_file("three_levels.rec",
                                   "level 0 0.226806 0.226806\nlevel 1 0.349049 0.34905\nlevel 2 0.470763 0.47076\n");
    std::string seven_levels;
    expect(run({"staircase", "--vdd", "0.7", "--levels", three, "--pwl", scratch_folder + "/pwl.sp", "--schedule",
                scratch_folder + "/schedule_read.txt", "--points", "read"}, &seven_levels) == 0,
           "staircase on the read points");
    auto levels_in = [](const std::string& path) {
        std::ifstream lines(path);
        int levels = 0;
        for (std::string line; std::getline(lines, line);)
            levels += line.rfind("level ", 0) == 0;
        return levels;
    };
    int read_levels = levels_in(scratch_folder + "/schedule_read.txt");
    expect(read_levels == 7, "seven levels on the read points (" + text_of(read_levels) + ")");
    expect(run({"staircase", "--vdd", "0.7", "--levels", three, "--pwl", scratch_folder + "/pwl.sp", "--schedule",
                scratch_folder + "/schedule_bench.txt"}) == 0, "staircase on the bench's points");
    expect(levels_in(scratch_folder + "/schedule_bench.txt") == 4, "four levels on the bench's points");

    // The bench's levels settle 1.0 ns after the first, the read points 0.5 ns
    auto second_from = [](const std::string& path) {
        std::vector<Level> levels = read_schedule(path);
        return levels.size() > 1 ? levels[1].from : 0.0;
    };
    expect_near(second_from(scratch_folder + "/schedule_bench.txt"), 1.35e-9 + 20e-12 + 1.0e-9, 1e-15,
                "bench's second window");
    expect_near(second_from(scratch_folder + "/schedule_read.txt"), 1.35e-9 + 20e-12 + 0.5e-9, 1e-15,
                "read points' second window");
    expect(run({"staircase", "--vdd", "0.7", "--levels", three, "--pwl", scratch_folder + "/pwl.sp", "--schedule",
                scratch_folder + "/schedule_bad.txt", "--points", "some"}) == 1, "staircase on unknown points");
    expect(run({"staircase", "--vdd", "0.7", "--levels", three, "--pwl", scratch_folder + "/pwl.sp", "--schedule",
                scratch_folder + "/schedule_bad.txt", "--max-step", "0.031"}) == 1,
           "staircase with an unknown option");
    std::string schedule = write_file("schedule.txt", "level 0.35 1e-9 2e-9\n");
    std::string no_supply = write_file("no_supply.txt", "time v(ck_out) v(ck_div) v(fdiv) v(ckp) v(ckn)\n"
                                                         "0 0 0 0 0 0.7\n3e-9 0.7 0.7 0 0.7 0\n");
    expect(run({"band", no_supply, "--schedule", schedule, "--band", "3", "--vdd", "0.7"}) == 1,
           "band run without its supply current");
    std::string garbled = write_file("garbled.txt", "time v(ck_out) v(ck_div) v(fdiv) i(vosc) v(ckp) v(ckn)\n"
                                                     "0 0 0 0 0 0 0.7\n1e-9 0.7 x 0 0 0.7 0\n");
    expect(run({"band", garbled, "--schedule", schedule, "--band", "3", "--vdd", "0.7"}) == 1, "garbled band run");
    expect(run({"band", garbled, "--schedule", schedule, "--band", "16", "--vdd", "0.7"}) == 1, "band 16");

    std::string wave = write_file("short.txt", "time v(fdiv)\n0 0\n1e-9 0.7\n");
    expect(run({"reached", wave, "--stop", "2e-9"}) == 1, "run cut short");
    expect(run({"reached", wave, "--stop", "1e-9"}) == 0, "run complete");
}

void test_tap()
{
    // cycles of 20 periods at 10 GHz from 1 ns on
    const double period = 0.1e-9;
    std::vector<double> starts;
    for (int edge = 0; edge < 6; ++edge)
        starts.push_back(1e-9 + edge * 20 * period);
    auto cycles_of = [&](const Pwl& tap, const std::vector<int>& moduli) {
        Waveform waveform = measure::read_wrdata(write_file("tap.txt", divider_text(fdiv_pwl(starts, period), tap)));
        std::vector<double> bounds(starts.begin(), starts.begin() + moduli.size() + 1);
        return tap_cycles(waveform.time(), waveform.signal("v(fdivh)"), vdd, bounds, moduli);
    };
    std::vector<int> five(5, 20);

    // the tap 11 periods after each fdiv rise: 0.55 of the cycle, from its rising edge
    Pwl placed;
    for (double start : starts)
        add_pulse(placed, start + 11 * period, start + 15 * period, vdd);
    std::vector<TapCycle> cycles = cycles_of(placed, five);
    expect(cycles.size() == 5, "five cycles");
    for (const TapCycle& cycle : cycles) {
        expect_near(cycle.fraction, 0.55, 1e-9, "tap at 11 of 20 periods");
        expect(cycle.clean && cycle.rises == 1, "one clean rise a cycle");
    }
    TapFigures figures = tap_figures(cycles);
    expect(figures.cycles == 5 && figures.glitches == 0, "five clean cycles");
    expect_near(figures.min_fraction, 0.55, 1e-9, "least place");
    expect_near(figures.max_fraction, 0.55, 1e-9, "greatest place");

    // unequal places in both orders
    for (bool rising : {true, false}) {
        Pwl spread;
        for (size_t edge = 0; edge < 5; ++edge) {
            int periods = (edge % 2 == 0) == rising ? 8 : 12;
            add_pulse(spread, starts[edge] + periods * period, starts[edge] + (periods + 4) * period, vdd);
        }
        TapFigures both = tap_figures(cycles_of(spread, five));
        std::string order = rising ? "low first" : "high first";
        expect_near(both.min_fraction, 0.4, 1e-9, "least of 0.4 and 0.6, " + order);
        expect_near(both.max_fraction, 0.6, 1e-9, "greatest of 0.4 and 0.6, " + order);
    }

    // a double pulse, a missing pulse, a runt to 0.6 of the supply, a dip to 0.6 while high, then a clean cycle
    Pwl flawed;
    add_pulse(flawed, starts[0] + 6 * period, starts[0] + 8 * period, vdd);
    add_pulse(flawed, starts[0] + 11 * period, starts[0] + 15 * period, vdd);
    add_pulse(flawed, starts[2] + 11 * period, starts[2] + 15 * period, 0.6 * vdd);
    add_pulse(flawed, starts[3] + 11 * period, starts[3] + 13 * period, vdd);
    flawed.points.pop_back();
    for (auto point : std::vector<std::pair<double, double>>{{starts[3] + 13 * period + 1e-12, 0.6 * vdd},
                                                             {starts[3] + 14 * period, 0.6 * vdd},
                                                             {starts[3] + 14 * period + 2e-12, vdd},
                                                             {starts[3] + 15 * period, vdd},
                                                             {starts[3] + 15 * period + 2e-12, 0.0}})
        flawed.points.push_back(point);
    add_pulse(flawed, starts[4] + 11 * period, starts[4] + 15 * period, vdd);
    cycles = cycles_of(flawed, five);
    expect(!cycles[0].clean && cycles[0].rises == 2, "a double pulse is a glitch");
    expect_near(cycles[0].fraction, 0.3, 1e-9, "a double pulse is placed at its first rise");
    expect(!cycles[1].clean && cycles[1].fraction < 0.0, "a cycle without a tap edge is a glitch");
    expect(!cycles[2].clean && cycles[2].rises == 1, "a runt that crosses half the supply is a glitch");
    expect(!cycles[3].clean && cycles[3].rises == 1, "a dip that stays above half the supply is a glitch");
    expect(cycles[4].clean, "the clean cycle after them");
    expect(tap_figures(cycles).glitches == 4, "four glitches");

    // modulus 8: no tap edge expected
    std::vector<int> eights(5, 8);
    std::vector<TapCycle> tapped_eights = cycles_of(placed, eights);
    expect(std::none_of(tapped_eights.begin(), tapped_eights.end(), [](const TapCycle& cycle) { return cycle.clean; }),
           "a tap edge at modulus 8 is a glitch");
    std::vector<TapCycle> silent = cycles_of(Pwl{{{0.0, 0.0}}}, eights);
    expect(std::all_of(silent.begin(), silent.end(), [](const TapCycle& cycle) { return cycle.clean; }),
           "no tap edge at modulus 8 is clean");
    expect_throws<Error>([&] { tap_figures(silent); }, "no cycle with a tap edge to place");
    expect_throws<Error>([&] { cycles_of(placed, {}); }, "no cycles");
    Waveform waveform = measure::read_wrdata(write_file("tap.txt", divider_text(fdiv_pwl(starts, period), placed)));
    expect_throws<Error>([&] { tap_cycles(waveform.time(), waveform.signal("v(fdivh)"), vdd, starts, {20, 20, 20, 20}); },
                  "six rises for four cycles, one too many");

    // plan: rises at 1.0, 2.4 and 3.8 ns of a run at 14, then 20 and 16
    TapPlan plan = plan_tap_run({1.0e-9, 2.4e-9, 3.8e-9}, {14, 20, 16}, 10e9, vdd);
    expect_near(plan.first_rise_s, 3.8e-9, 1e-18, "the third rise is the first planned one");
    expect_near(plan.stop_s, 3.8e-9 + 50 * period + 2 * period, 1e-18, "stop two periods after the last cycle");
    expect(plan.sources.find("Vp2 pg2 0 PWL(0 0.700000 4.1e-09 0.700000 4.12e-09 0.700000 5.5e-09 0.700000 "
                             "5.52e-09 0.000000)") != std::string::npos,
           "bit 2 of 14, 20, 16 switched 3 periods after each planned rise:\n" + plan.sources);
    expect(plan.sources.find("Vp4 pg4 0 PWL(0 0.000000 4.1e-09 0.000000 4.12e-09 0.700000 ") != std::string::npos,
           "bit 4 rises for 20");
    expect_throws<Error>([] { plan_tap_run({1.0e-9, 2.4e-9}, {14, 20}, 10e9, vdd); }, "two rises only");
    expect_throws<Error>([] { plan_tap_run({1.0e-9, 2.4e-9, 3.9e-9}, {14, 20}, 10e9, vdd); }, "a run not yet at 14");
    expect_throws<Error>([] { plan_tap_run({1.0e-9, 2.4e-9, 3.8e-9}, {14, 12}, 10e9, vdd); }, "modulus 12 in a plan");
    expect_throws<Error>([] { plan_tap_run({1.0e-9, 2.4e-9, 3.8e-9}, {14}, 10e9, vdd); }, "one modulus");

    // the tap command on a planned run, and its failures
    std::vector<double> run_starts = {0.4e-9, 1.8e-9, 3.2e-9, 5.2e-9, 7.8e-9};
    Pwl run_tap;
    for (size_t edge = 0; edge + 1 < run_starts.size(); ++edge)
        add_pulse(run_tap, run_starts[edge] + 0.5 * (run_starts[edge + 1] - run_starts[edge]),
                  run_starts[edge + 1] - 0.2e-9, vdd);
    std::string wave = write_file("tap_run.txt", divider_text(fdiv_pwl(run_starts, period), run_tap));
    auto tap_with = [&](const std::string& plan_text, std::string* out) {
        return run({"tap", wave, "--plan", write_file("tap_plan.rec", plan_text), "--fin", "10e9", "--vdd", "0.7"},
                   out);
    };
    std::string out;
    expect(tap_with("tap_first_rise_s 1.8e-9\ntap_moduli 14 20 26\n", &out) == 0 &&
               out.find("div_tap_min_frac = 0.5000\n") != std::string::npos &&
               out.find("div_tap_glitches = 0\n") != std::string::npos &&
               out.find("div_tap_cycles = 3\n") != std::string::npos,
           "tap command on three planned cycles:\n" + out);
    expect(tap_with("tap_first_rise_s 1.8e-9\ntap_moduli 14 21 26\n", nullptr) == 1, "a cycle off its plan fails");
    expect(tap_with("tap_first_rise_s 2.5e-9\ntap_moduli 14 20 26\n", nullptr) == 1, "no rise at the planned start");
    expect(tap_with("tap_first_rise_s 1.8e-9\ntap_moduli 14 20 26 20\n", nullptr) == 1, "a run too short for its plan");
    expect(tap_with("tap_first_rise_s 1.8e-9\n", nullptr) == 1, "a plan without moduli");
    expect(tap_with("tap_moduli 14 20\nstart here\n", nullptr) == 1, "a garbled plan");
    expect(tap_with("tap_first_rise_s 1.8e-9\ntap_moduli 14 20.5\n", nullptr) == 1, "a modulus that is not whole");
}

void test_single_decks()
{
    // lf: the worst settling error is taken whichever level and node holds it
    auto lf_log = [](const std::string& worst_name, double worst_value) {
        std::map<std::string, double> m = {
            {"mid_fin", 0.35},      {"mid_win", 0.3501},   {"mid_c1win", 0.3502}, {"mid_c1fin", 0.3502},
            {"lo_fin", 0.227},      {"lo_win", 0.2271},    {"lo_c1win", 0.2273},  {"lo_c1fin", 0.2272},
            {"hi_fin", 0.471},      {"hi_win", 0.4709},    {"hi_c1win", 0.4707},  {"hi_c1fin", 0.4707},
            {"rel_a", 0.3},         {"rel_b", 0.2995},     {"off_i", -1e-9},      {"on_i", -2e-4},
            {"t_end", 1.199e-6}};
        m[worst_name] = worst_value;
        std::string text = "Measurements for Transient Analysis\n\n";
        for (const auto& [name, value] : m)
            text += name + "             =  " + text_of(value) + "\n";
        return write_file("lf.log", text);
    };
    Figures first = lf_figures(read_measures(lf_log("mid_win", 0.3530)), vdd);
    expect_near(figure(first, "lf_settle_mv"), 3.0, 1e-6, "worst settling at V_mid");
    Figures last = lf_figures(read_measures(lf_log("hi_c1win", 0.4667)), vdd);
    expect_near(figure(last, "lf_settle_mv"), 4.0, 1e-6, "worst settling at the C1 node, V_hi");
    expect_near(figure(first, "lf_c1_offset_mv"), -0.3, 1e-6, "largest C1 offset, with its sign");
    expect_near(figure(first, "lf_drift_mv"), -0.5, 1e-6, "drift after release");
    expect_near(figure(first, "lf_on_uw"), 140.0, 1e-6, "power while on");
    expect_near(figure(first, "lf_vlo_v"), 0.227, 1e-12, "V_lo");
    std::string cut = write_file("lf_cut.log", "mid_fin = 0.35\n");
    expect_throws<Error>([&] { lf_figures(read_measures(cut), vdd); }, "lf log without its measures");

    // refstop: movements are magnitudes, the held shift and frequency error keep their signs
    std::string refstop = write_file("refstop.log",
        "upw = 5e-11\ndnw = 5.2e-11\nc1_a = 0.35\nc1_b = 0.3542\nvc_a = 0.35\nvc_b = 0.345\nc1_c = 0.3542\n"
        "c1_d = 0.3412\nvc_d = 0.3410\nvc_lock = 0.349\nup_rst = 0.001\ndn_rst = 0.002\nt_end = 2.29e-7\n");
    Figures stop = refstop_figures(read_measures(refstop), -2.5e9, 5e9);
    expect_near(figure(stop, "refstop_c1_mv"), 4.2, 1e-6, "C1 step");
    expect_near(figure(stop, "refstop_vctrl_mv"), 5.0, 1e-6, "vctrl step, magnitude");
    expect_near(figure(stop, "pfd_dn_width_ps"), 52.0, 1e-6, "dn width");
    expect_near(figure(stop, "refstop_c1_settled_mv"), 8.8, 1e-6, "settled C1 movement, magnitude");
    expect_near(figure(stop, "refstop_held_shift_mv"), -9.0, 1e-6, "held vctrl shift, signed");
    expect_near(figure(stop, "refstop_held_freq_pct"), 0.45, 1e-6, "vctrl down on a falling tuning: frequency up");
    expect_throws<Error>([&] { refstop_figures(read_measures(refstop), -2.5e9, 0.0); },
                         "refstop without an output frequency");
    std::string unsettled = write_file("refstop_unsettled.log",
        "upw = 5e-11\ndnw = 5.2e-11\nc1_a = 0.35\nc1_b = 0.3542\nvc_a = 0.35\nvc_b = 0.345\nc1_c = 0.3542\n"
        "vc_d = 0.3410\nvc_lock = 0.349\nup_rst = 0.001\ndn_rst = 0.002\nt_end = 2.29e-7\n");
    expect_throws<Error>([&] { refstop_figures(read_measures(unsettled), -2.5e9, 5e9); },
                         "refstop without its settled C1");
}

const std::vector<Test> tests = {
    {"staircase", test_staircase},
    {"band", test_band},
    {"decay", test_decay},
    {"filter", test_filter},
    {"settling", test_settling},
    {"pfd", test_pfd},
    {"assemble", test_assemble},
    {"window", test_window},
    {"records", test_records},
    {"single decks", test_single_decks},
    {"tap", test_tap},
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 1)
        cases_folder = argv[1];
    Scratch scratch("test_char_XXXXXX");
    return run_all(tests, "test_char") == 0 ? 0 : 1;
}
