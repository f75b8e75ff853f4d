// Loop model unit tests

#include <cmath>
#include <algorithm>
#include <array>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "calibration.hpp"
#include "charge_pump.hpp"
#include "check.hpp"
#include "linear.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "mash.hpp"
#include "params.hpp"
#include "phase_file.hpp"
#include "spread.hpp"
#include "step_response.hpp"
#include "vco.hpp"

using namespace es;

namespace {

using namespace checks;

std::string cases;

Params parse_text(const std::string& text)
{
    std::istringstream in(text);
    return parse_params(in, "text");
}

Params test_params()
{
    return read_params(cases + "/linear.params");
}

// Node equations of R-C1-C2 with the buffer's conductances, integrated by RK4 in 0.1 ps steps
void integrate_nodes(double r, double c1, double c2, double current, double level, double tau, double t,
                     double& v1, double& v2)
{
    double g1 = tau > 0.0 ? c1 / tau : 0.0, g2 = tau > 0.0 ? c2 / tau : 0.0;
    auto slope = [&](double a1, double a2, double& d1, double& d2) {
        double through = (a2 - a1) / r;
        d1 = (through - g1 * (a1 - level)) / c1;
        d2 = (current - through - g2 * (a2 - level)) / c2;
    };
    const double h = 0.1e-12;
    long steps = std::lround(t / h);
    for (long i = 0; i < steps; ++i) {
        double k1a, k1b, k2a, k2b, k3a, k3b, k4a, k4b;
        slope(v1, v2, k1a, k1b);
        slope(v1 + 0.5 * h * k1a, v2 + 0.5 * h * k1b, k2a, k2b);
        slope(v1 + 0.5 * h * k2a, v2 + 0.5 * h * k2b, k3a, k3b);
        slope(v1 + h * k3a, v2 + h * k3b, k4a, k4b);
        v1 += h / 6.0 * (k1a + 2 * k2a + 2 * k3a + k4a);
        v2 += h / 6.0 * (k1b + 2 * k2b + 2 * k3b + k4b);
    }
}

void test_filter()
{
    std::cout << "filter: closed-form step\n";
    Params params = test_params();
    params.lf_r_ohm = 10e3;
    params.lf_c1_f = 20e-12;
    params.lf_c2_f = 1e-12;
    Precharge off(params);
    LoopFilter filter(params);

    // Check the first picosecond: the current lands on C2 alone
    filter.set(0.3, 0.3);
    filter.advance(1e-12, 10e-6, off);
    check_near(filter.vctrl() - 0.3, 10e-6 * 1e-12 / 1e-12, 0.05e-6, "vctrl slope I / C2 at the start");

    // Check the settled difference I R C1 / (C1 + C2) = 95.238 mV and the ramp I / (C1 + C2)
    filter.set(0.0, 0.0);
    filter.advance(400e-9, 10e-6, off);
    check_near(filter.vctrl() - filter.vc1(), 10e-6 * 10e3 * 20.0 / 21.0, 1e-6, "settled R drop 95.24 mV");
    double mean = (20e-12 * filter.vc1() + 1e-12 * filter.vctrl()) / 21e-12;
    check_near(mean, 10e-6 * 400e-9 / 21e-12, 1e-9, "charge conservation I t / (C1 + C2)");

    // Compare with the node equations at 3 ns and 25 ns
    for (double t : {3e-9, 25e-9}) {
        filter.set(0.35, 0.30);
        filter.advance(t, -20e-6, off);
        double v1 = 0.30, v2 = 0.35;
        integrate_nodes(10e3, 20e-12, 1e-12, -20e-6, 0.0, 0.0, t, v1, v2);
        check_near(filter.vctrl(), v2, 1e-7, "vctrl against the node equations at " + std::to_string(t * 1e9) + " ns");
        check_near(filter.vc1(), v1, 1e-7, "C1 node against the node equations");
    }

    // Check the trajectory against the state it advances to, and its integral
    filter.set(0.35, 0.30);
    Trajectory path = filter.trajectory(-20e-6, off);
    filter.advance(3e-9, -20e-6, off);
    check_near(path.value(3e-9), filter.vctrl(), 1e-12, "trajectory end equals the advanced state");
    double sum = 0.0;
    for (int i = 0; i < 3000; ++i)
        sum += path.value((i + 0.5) * 1e-12) * 1e-12;
    check_near(path.integral(3e-9), sum, 1e-18, "trajectory integral against a midpoint sum");

    // Precharge: both nodes toward the level with tau
    Precharge pre(params);
    pre.set(true, 1);
    filter.set(0.0, 0.0);
    filter.advance(10e-9, 0.0, pre);
    double expected = params.pre_level[1] * (1.0 - std::exp(-1.0));
    check_near(filter.vctrl(), expected, 1e-9, "precharge vctrl at one tau");
    check_near(filter.vc1(), expected, 1e-9, "precharge C1 node at one tau");
    filter.set(0.5, 0.2);
    filter.advance(4e-9, 15e-6, pre);
    double v1 = 0.2, v2 = 0.5;
    integrate_nodes(10e3, 20e-12, 1e-12, 15e-6, params.pre_level[1], params.pre_tau_s, 4e-9, v1, v2);
    check_near(filter.vctrl(), v2, 1e-7, "precharge with pump current against the node equations");
    check_near(filter.vc1(), v1, 1e-7, "precharge C1 node against the node equations");
}

void test_vco()
{
    std::cout << "vco: phase integral on the linear table\n";
    Params params = test_params();
    Vco vco(params);
    vco.set_band(0);

    // f = 4 GHz (1 - 0.3 v / 0.7) on a ramp v = 0.05 + 0.1 V/ns t over 5 ns: crosses eight knots
    Trajectory ramp;
    ramp.a = 0.05;
    ramp.b = 0.1e9;
    double t = 5e-9;
    double exact = 4e9 * (t - 0.3 / 0.7 * (0.05 * t + 0.5 * 0.1e9 * t * t));
    Vco::Cycles cycles = vco.integrate(ramp, t);
    check_near(cycles.ring, exact, 1e-6, "cycles over the ramp (17.4286)");
    check_near(cycles.counted, exact, 1e-6, "every cycle counted under the divider's limit");

    // Check a filter trajectory against a fine midpoint sum
    LoopFilter filter(params);
    Precharge off(params);
    filter.set(0.2, 0.45);
    Trajectory path = filter.trajectory(60e-6, off);
    double sum = 0.0;
    for (int i = 0; i < 40000; ++i)
        sum += vco.frequency(path.value((i + 0.5) * 0.1e-12)) * 0.1e-12;
    check_near(vco.integrate(path, 4e-9).ring, sum, 1e-6, "cycles along a filter trajectory");

    // Above the divider's limit the divider counts nothing
    params.div_fmax_hz = 3.7e9;
    Vco limited(params);
    limited.set_band(0);
    Trajectory flat;
    flat.a = 0.1;  // 3.829 GHz
    check_near(limited.integrate(flat, 1e-9).counted, 0.0, 1e-12, "no count above div_fmax_hz");
    flat.a = 0.35;  // 3.4 GHz
    check_near(limited.integrate(flat, 1e-9).counted, 3.4, 1e-9, "full count below div_fmax_hz");
}

void test_divider_timing()
{
    std::cout << "divider: fdiv edges at a constant frequency\n";
    Params params = test_params();
    int band = 7;
    double top = 4e9 * std::pow(1.05, band);
    double vctrl = (1.0 - 5e9 / top) * 0.7 / 0.3;  // 5 GHz
    ForcedCodes codes(band, 3, 20.0);
    codes.hold_pfd(true);
    Loop loop(params, codes);
    loop.set_filter(vctrl, vctrl);
    std::vector<double> edges;
    loop.on_fdiv_rise = [&edges](double time) { edges.push_back(time); };
    loop.run_until(13e-9);
    check(edges.size() == 3, "three fdiv edges in 13 ns");
    for (size_t k = 0; k < edges.size(); ++k)
        check_near(edges[k], (k + 1) * 4e-9 + params.div_delay_s, 1e-15,
                   "fdiv edge " + std::to_string(k + 1) + " at 4 ns k + div_delay");

    // A modulus written after an fdiv edge sets the cycle after the next one
    Divider divider(params);
    divider.start(0.0, 20);
    check(divider.reach_target() == Divider::Edge::fdiv_fall, "the high time ends first");
    divider.set_modulus_input(26);
    check_near(divider.next_target(), 11.0, 0.0, "the tap rises 9 cycles before the end of a cycle of 20");
    check(divider.reach_target() == Divider::Edge::half_rise, "then the tap");
    check_near(divider.next_target(), 20.0, 0.0, "the running cycle keeps its modulus");
    check(divider.reach_target() == Divider::Edge::fdiv_rise, "then the boundary");
    divider.set_modulus_input(8);
    divider.reach_target();
    check_near(divider.next_target(), 31.0, 0.0, "the tap of a cycle of 26 rises 15 cycles before its end");
    divider.reach_target();
    check_near(divider.next_target(), 46.0, 0.0, "the next cycle takes the new modulus");
    check(divider.reach_target() == Divider::Edge::fdiv_rise, "then the boundary");
    divider.reach_target();
    check_near(divider.next_target(), 54.0, 0.0, "a cycle of 8 has no tap edge");
    check(divider.reach_target() == Divider::Edge::fdiv_rise, "only the boundary");
    check(Divider::tap_periods(23) == 14 && Divider::tap_periods(24) == 9 && Divider::tap_periods(12) == 3 &&
              Divider::has_tap(12) && !Divider::has_tap(11),
          "the tap's cycles at the cells' range changes");

    // The tap 11 of 20 cycles after each fdiv edge, the fall between them
    ForcedCodes tapped(band, 3, 20.0);
    tapped.hold_pfd(true);
    Loop tap_loop(params, tapped);
    tap_loop.set_filter(vctrl, vctrl);
    std::vector<double> rises, halves, falls;
    tap_loop.on_fdiv_rise = [&rises](double time) { rises.push_back(time); };
    tap_loop.on_half_rise = [&halves](double time) { halves.push_back(time); };
    tap_loop.on_fdiv_fall = [&falls](double time) { falls.push_back(time); };
    tap_loop.run_until(12.2e-9);
    check(rises.size() == 3 && halves.size() == 3 && falls.size() == 3, "three of each edge in 12.2 ns");
    for (size_t k = 0; k < halves.size() && k < falls.size(); ++k) {
        check_near(halves[k], (k + 11.0 / 20.0) * 4e-9 + params.div_delay_s, 1e-15,
                   "tap edge " + std::to_string(k + 1) + " at 4 ns (k + 11/20) + div_delay");
        check_near(falls[k], k * 4e-9 + params.div_high_periods * 0.2e-9 + params.div_delay_s, 1e-15,
                   "fdiv fall " + std::to_string(k + 1) + " after the high time");
    }
}

void test_pfd_sign()
{
    std::cout << "pfd: sign of the correction\n";
    Params params = test_params();
    int band = 7;
    double top = 4e9 * std::pow(1.05, band);
    double vctrl = (1.0 - 5e9 / top) * 0.7 / 0.3;
    for (double step_ps : {50.0, -50.0}) {
        StepSetup setup;
        setup.band = band;
        setup.trim = 3;
        setup.vctrl = setup.vc1 = vctrl;
        setup.step_ps = step_ps;
        setup.cycles = 6;
        std::ostringstream log;
        std::vector<PhaseCycle> cycles = step_response(params, setup, log);
        check_near(cycles.front().error_ps, step_ps, 0.5, "first error is the step (fdiv minus ref)");
        check(std::fabs(cycles.back().error_ps) < std::fabs(step_ps), "the error shrinks");
    }

    // Ref ahead: lead, the sink, vctrl falls
    ForcedCodes codes(band, 3, 20.0);
    Loop loop(params, codes);
    loop.set_filter(vctrl, vctrl);
    loop.start_reference(4e-9 - 100e-12);
    loop.run_until(4e-9 + 20e-12);
    check(loop.pfd.lead() && !loop.pfd.lag(), "ref ahead sets lead alone");
    check(loop.filter.vctrl() < vctrl - 1e-3, "ref ahead lowers vctrl");
    loop.run_until(4e-9 + 200e-12);
    check(!loop.pfd.lead() && !loop.pfd.lag(), "both clear after the reset delay");
}

void test_linear()
{
    std::cout << "linear: crossover and phase margin\n";
    // By hand: |G| = Icp Kvco / (N (C1 + C2) w^2) sqrt(1 + (w R C1)^2) / sqrt(1 + (w R C1 C2 / (C1 + C2))^2) = 1
    // gives 6.7107 MHz; PM = atan(w R C1) - atan(w R C1 C2 / (C1 + C2)) - w Tref / 2 = 60.21 deg
    LinearLoop loop(50e-6, -2.5e9, 20.0, 7.2e3, 18e-12, 0.9e-12, 4e-9);
    check_near(loop.crossover_hz(), 6.7107e6, 0.002e6, "crossover 6.711 MHz");
    check_near(loop.phase_margin_deg(), 60.212, 0.01, "phase margin 60.21 deg");
    double bandwidth = loop.bandwidth_hz();
    check(bandwidth > loop.crossover_hz() && bandwidth < 3.0 * loop.crossover_hz(), "bandwidth above the crossover");
    check_near(std::abs(loop.closed_loop(bandwidth)), 1.0 / std::sqrt(2.0), 1e-6, "|H| = -3 dB at the bandwidth");
    LinearLoop twice(100e-6, 2.5e9, 20.0, 7.2e3, 18e-12, 0.9e-12, 4e-9);
    check(twice.crossover_hz() > 1.5 * loop.crossover_hz(), "twice the current moves the crossover up");
}

// Table of one band from knots (vctrl, GHz) joined by lines, over the test table's vctrl points
std::vector<VcoPoint> bent_band(double f_mid_ghz, double slope_low, double slope_high)
{
    std::vector<VcoPoint> points;
    for (double v : {0.0, 0.1, 0.225, 0.3, 0.35, 0.4, 0.475, 0.55, 0.6, 0.65, 0.7}) {
        double slope = v < 0.35 ? slope_low : slope_high;
        points.push_back({v, (f_mid_ghz + slope * (v - 0.35)) * 1e9});
    }
    return points;
}

void test_counted_gain()
{
    std::cout << "gain: local gain over the counted gain\n";
    Params params = test_params();

    // By hand: 8 x 250 MHz x (1216 - 1344) / (512 x (0.475 - 0.225) V) = -2.000 GHz/V
    check_near(counted_gain(params, 1344, 1216), -2.0e9, 1e3, "counts 1344 at V_lo, 1216 at V_hi: -2.000 GHz/V");
    check_near(counted_gain(params, 1216, 1344), 2.0e9, 1e3, "counts the other way round: +2.000 GHz/V");
    Params narrow = params;
    narrow.pre_level[2] = 0.35;
    check_near(counted_gain(narrow, 1344, 1216), -4.0e9, 1e3, "half the window: twice the gain");

    // Linear band: 5 GHz at 0.35 V, -2 GHz/V; 5.25 GHz at V_lo counts 1344, 4.75 GHz at V_hi 1216
    params.vco[3] = bent_band(5.0, -2.0, -2.0);
    LinearPoint line = linear_point(params, 3, 0, 20.0);
    add_counted_gain(params, line, 1344, 1216);
    check_near(line.vctrl_lock, 0.35, 1e-9, "linear band: lock at 0.35 V");
    check_near(line.kvco_hz_per_v, -2.0e9, 1e3, "linear band: local gain -2 GHz/V");
    check_near(line.gain_ratio, 1.0, 1e-3, "linear band: ratio 1.000");
    check(line.counted && line.c_lo == 1344 && line.c_hi == 1216, "linear band: counts kept");

    // Slope doubles across the window: -2 GHz/V below 0.35 V, -4 above; chord from 1344 to 1152 is -3 GHz/V
    params.vco[3] = bent_band(5.0, -2.0, -4.0);
    LinearPoint low = linear_point(params, 3, 0, 20.4);
    LinearPoint high = linear_point(params, 3, 0, 19.2);
    add_counted_gain(params, low, 1344, 1152);
    add_counted_gain(params, high, 1344, 1152);
    check_near(low.counted_hz_per_v, -3.0e9, 1e3, "bent band: counted gain -3 GHz/V");
    check_near(low.vctrl_lock, 0.3, 1e-9, "bent band: 5.1 GHz locks at 0.3 V");
    check_near(low.kvco_hz_per_v, -2.0e9, 1e3, "bent band: local gain -2 GHz/V at 0.3 V");
    check_near(low.gain_ratio, 2.0 / 3.0, 1e-3, "bent band: ratio 0.667 on the shallow side");
    check_near(high.vctrl_lock, 0.4, 1e-9, "bent band: 4.8 GHz locks at 0.4 V");
    check_near(high.kvco_hz_per_v, -4.0e9, 1e3, "bent band: local gain -4 GHz/V at 0.4 V");
    check_near(high.gain_ratio, 4.0 / 3.0, 1e-3, "bent band: ratio 1.333 on the steep side");

    // Missing or garbled counts and window
    check_throws<std::runtime_error>([&] { counted_gain(params, -1, 1216); }, "missing c_lo fails");
    check_throws<std::runtime_error>([&] { counted_gain(params, 1344, -1); }, "missing c_hi fails");
    check_throws<std::runtime_error>([&] { counted_gain(params, 2047, 1216); }, "saturated c_lo fails");
    check_throws<std::runtime_error>([&] { counted_gain(params, 1344, 4000); }, "c_hi past 11 bits fails");
    check_throws<std::runtime_error>([&] { counted_gain(params, 1300, 1300); }, "equal counts fail");
    Params swapped = params;
    std::swap(swapped.pre_level[0], swapped.pre_level[2]);
    check_throws<std::runtime_error>([&] { counted_gain(swapped, 1344, 1216); }, "V_hi below V_lo fails");
    LinearPoint kept = line;
    kept.counted = false;
    check_throws<std::runtime_error>([&] { add_counted_gain(params, kept, 1344, 1344); }, "a point with no slope fails");
    check(!kept.counted, "a point that failed its count stays uncounted");
}

void test_params_reader()
{
    std::cout << "params: reader\n";
    std::string text = read_text(cases + "/linear.params");
    Params params = parse_text(text);
    check(params.vco[15].size() == 11 && params.icp[7].size() == 5, "the test file parses");
    check_near(params.pre_tau_s, 10e-9, 0.0, "pre_tau_s read");

    auto without = [&text](const std::string& line) {
        std::string copy = text;
        size_t at = copy.find(line + "\n");
        if (at == std::string::npos)
            throw std::logic_error("test file has no line '" + line + "'");
        copy.erase(at, line.size() + 1);
        return copy;
    };
    check_throws<ParamsError>([&] { parse_text(without("lf_c2_f 0.9e-12")); }, "a missing lf_c2_f fails");
    check_throws<ParamsError>([&] { parse_text(without("pre_level 2 0.475")); }, "a missing pre_level fails");
    check_throws<ParamsError>([&] { parse_text(without("vco 3 0.7 3.241350e+09")); },
                              "a band without its vdd point fails");
    // seven points a band are enough (the characterisation's coarse set), six are not
    auto drop = [](std::string from, const std::string& line) {
        size_t at = from.find(line + "\n");
        if (at == std::string::npos)
            throw std::logic_error("test file has no line '" + line + "'");
        return from.erase(at, line.size() + 1);
    };
    std::string seven = text;
    for (const char* line : {"vco 15 0.1 7.959325e+09", "vco 15 0.55 6.355580e+09", "vco 15 0.6 6.177387e+09",
                             "vco 15 0.65 5.999193e+09"})
        seven = drop(seven, line);
    check(parse_text(seven).vco[15].size() == 7, "a band of seven points parses");
    std::string six = drop(seven, "vco 15 0.3 7.246550e+09");
    check_throws<ParamsError>([&] { parse_text(six); }, "a band of six points fails");
    check_throws<ParamsError>([&] { parse_text(without("lf_r_ohm 7.2e3") + "lf_r_ohm 7.2e3x\n"); },
                              "a garbled number fails");
    check_throws<ParamsError>([&] { parse_text(text + "icp 2 0.3\n"); }, "a short line fails");
    check_throws<ParamsError>([&] { parse_text(text + "vcoo 1 0.3 5e9\n"); }, "an unknown record fails");
    check_throws<ParamsError>([&] { parse_text(text + "div_delay_s 60e-12\n"); }, "a duplicate scalar fails");
    check_throws<ParamsError>([&] { parse_text(text + "vco 4 0.35 5e9\n"); }, "a duplicate vco point fails");
    check_throws<ParamsError>([] { read_params("/nonexistent/params.txt"); }, "a missing file fails");

    // a band named unmeasured has no points, and reading it names it
    std::string partial;
    {
        std::istringstream lines(text);
        for (std::string line; std::getline(lines, line);)
            if (line.rfind("vco 3 ", 0) != 0)
                partial += line + "\n";
    }
    check_throws<ParamsError>([&] { parse_text(partial); }, "a band with no points and no 'unmeasured' fails");
    Params some = parse_text(partial + "unmeasured 3\n");
    check(!some.measured[3] && some.measured[2] && some.measured[4], "only the band named is unmeasured");
    check_throws<ParamsError>([&] { parse_text(text + "unmeasured 3\n"); }, "an unmeasured band with points fails");
    check_throws<ParamsError>([&] { parse_text(partial + "unmeasured 3\nunmeasured 3\n"); },
                              "a band named unmeasured twice fails");
    Vco vco(some);
    check_near(vco.frequency(4, 0.35), Vco(parse_text(text)).frequency(4, 0.35), 1e-3,
               "a measured band reads as in the whole file");
    bool named = false;
    try {
        vco.frequency(3, 0.35);
    } catch (const UnmeasuredBand& missing) {
        named = missing.band == 3;
    }
    check(named, "reading the unmeasured band throws with its number");
    vco.set_band(3);
    Trajectory flat;
    flat.a = 0.35;
    check_throws<UnmeasuredBand>([&] { vco.integrate(flat, 1e-9); }, "integrating in the unmeasured band throws");

    // a partial file may leave the divider's limit unmeasured, a whole file may not
    std::string fmax_line = text.substr(text.find("div_fmax_hz "));
    fmax_line = fmax_line.substr(0, fmax_line.find('\n') + 1);
    auto with_divider = [&](const std::string& body, const std::string& value) {
        std::string edited = body;
        edited.replace(edited.find(fmax_line), fmax_line.size(), "div_fmax_hz " + value + "\n");
        return edited;
    };
    auto unlimited = [&](const std::string& body) { return with_divider(body, "unmeasured"); };
    Params open_divider = parse_text(unlimited(partial) + "unmeasured 3\n");
    check(std::isinf(open_divider.div_fmax_hz), "an unmeasured divider limit reads as no limit");
    Vco open_vco(open_divider);
    open_vco.set_band(15);
    check_near(open_vco.counted_frequency(0.0), open_vco.frequency(15, 0.0), 1e-3,
               "the ring's fastest point counts with no limit");
    Vco limited_vco(parse_text(with_divider(partial, "8e9") + "unmeasured 3\n"));
    limited_vco.set_band(15);
    check_near(limited_vco.counted_frequency(0.0), 0.0, 1e-3, "the same point under an 8 GHz limit counts nothing");
    check_throws<ParamsError>([&] { parse_text(unlimited(text)); }, "a whole file without the divider's limit fails");
    check_throws<ParamsError>([&] { parse_text(unlimited(partial) + "unmeasured 3\n" + "div_fmax_hz 1e10\n"); },
                              "an unmeasured limit given again fails");
}

void test_agreement()
{
    std::cout << "agree: per-cycle agreement\n";
    std::vector<PhaseCycle> transistor, model, larger;
    for (int i = 1; i <= 10; ++i) {
        double sign = i % 2 ? 1.0 : -1.0;
        transistor.push_back({i, i * 4e-9, 10.0 * sign});
        model.push_back({i, i * 4e-9, 9.0 * sign});
    }
    check_near(agreement(transistor, transistor).agreement_pct, 0.0, 0.0, "equal traces give 0");
    check_near(agreement(model, transistor).agreement_pct, 10.0, 1e-9, "model 9 against transistor 10: 10 %");
    check_near(agreement(transistor, model).agreement_pct, 100.0 / 9.0, 1e-9,
               "transistor 10 against model 9: 11.1 %");
    std::vector<PhaseCycle> short_model(model.begin(), model.begin() + 4);
    check_throws<PhaseError>([&] { agreement(short_model, transistor); }, "4 common cycles fail");

    // Correction from cycle 2 to 8: the transistor run's 60 -> 30 ps against the model's 60 -> 40 ps
    std::vector<PhaseCycle> fast, slow;
    for (int i = 1; i <= 10; ++i) {
        fast.push_back({i, i * 4e-9, 60.0 - 5.0 * (i - 2)});
        slow.push_back({i, i * 4e-9, 60.0 - 10.0 / 3.0 * (i - 2)});
    }
    check_near(correction_ratio(slow, fast, 2, 8), 1.5, 1e-12, "transistors correct 30 ps, model 20 ps: 1.5");
    check_near(correction_ratio(fast, slow, 2, 8), 2.0 / 3.0, 1e-12, "the runs swapped: 0.667");
    check_throws<PhaseError>([&] { correction_ratio(short_model, transistor, 2, 8); }, "a missing cycle 8 fails");
    check_throws<PhaseError>([&] { correction_ratio(transistor, transistor, 2, 2); }, "an empty span fails");

    // Files: written, read back, garbled, missing
    std::string directory = "build/model/test";
    std::string good = directory + "/good.txt", garbled = directory + "/garbled.txt";
    {
        std::ofstream out(good);
        write_phase_cycles(out, model);
        out << "start_error_ps = 9\n";
    }
    {
        std::ofstream out(garbled);
        out << "cycle 1 4e-09 9.0\ncycle 2 8e-09 nine\n";
    }
    std::vector<PhaseCycle> back = read_phase_file(good);
    check(back.size() == 10 && std::fabs(back[3].error_ps + 9.0) < 1e-9, "a written file reads back");
    check_throws<PhaseError>([&] { read_phase_file(garbled); }, "a garbled file fails");
    check_throws<PhaseError>([&] { read_phase_file(directory + "/missing.txt"); }, "a missing file fails");
}

void test_mash()
{
    std::cout << "mash: mean modulus and range\n";
    Mash mash(20);
    long sum = 0;
    int low = 99, high = -99;
    for (int cycle = 0; cycle < 4096 + 3; ++cycle) {
        mash.clock(20, 1u << 22);  // 20.25
        if (cycle >= 3) {
            sum += mash.p();
            low = std::min(low, mash.y());
            high = std::max(high, mash.y());
        }
    }
    check_near(sum / 4096.0, 20.25, 1e-9, "mean modulus 20.25");
    check(low >= -3 && high <= 4, "output within -3..+4");
}

// Triangle of the given peak and period from cycle `phase` on, with a fixed pseudo-random ripple of +-0.05 %
std::vector<double> triangle(double peak_pct, double period, double phase, int cycles)
{
    std::vector<double> freq;
    unsigned state = 12345;
    for (int k = 0; k < cycles; ++k) {
        double x = std::fmod(k + phase, period) / period;
        double offset = x < 0.5 ? 2.0 * x : 2.0 - 2.0 * x;
        state = state * 1103515245u + 12345u;
        double ripple = 0.0005 * (static_cast<double>(state >> 8) / (1u << 24) - 0.5) * 2.0;
        freq.push_back(5e9 * (1.0 - peak_pct / 100.0 * offset) * (1.0 + ripple));
    }
    return freq;
}

void test_spread()
{
    std::cout << "spread: triangle peak and period\n";
    SpreadFigures figures = spread_figures(triangle_apexes(triangle(0.5, 8192.0, 1000.0, 27000), 16));
    check_near(figures.peak_pct, 0.5, 0.005, "peak 0.5 %");
    check_near(figures.period_cycles, 8192.0, 16.0, "period 8192 cycles");
    figures = spread_figures(triangle_apexes(triangle(0.25, 8192.0, 5000.0, 27000), 16));
    check_near(figures.peak_pct, 0.25, 0.005, "peak 0.25 %, phase moved");
    figures = spread_figures(triangle_apexes(triangle(0.5, 8400.0, 0.0, 27000), 16));
    check_near(figures.period_cycles, 8400.0, 16.0, "period 8400 cycles");
    check_throws<std::runtime_error>(
        [] { spread_figures(triangle_apexes(std::vector<double>(27000, 5e9), 16)); }, "a flat record fails");
    check_throws<std::runtime_error>(
        [] { spread_figures(triangle_apexes(triangle(0.5, 8192.0, 0.0, 9000), 16)); },
        "a record of one period fails");
}

void test_worst()
{
    std::cout << "worst: extremes in both orders\n";
    LinearPoint a, b;
    a.bandwidth_hz = 6.5e6;
    a.phase_margin_deg = 58.0;
    b.bandwidth_hz = 11.0e6;
    b.phase_margin_deg = 62.0;
    for (const auto& points : {std::vector<LinearPoint>{a, b}, std::vector<LinearPoint>{b, a}}) {
        LinearSummary summary = summarise(points);
        check(summary.bw_min_hz == 6.5e6 && summary.bw_max_hz == 11.0e6 && summary.pm_min_deg == 58.0,
              "bandwidth 6.5 and 11 MHz, margin 58 deg");
    }
    Calibration fast, slow, range;
    fast.locked = slow.locked = true;
    fast.lock_time_us = 11.0;
    slow.lock_time_us = 15.5;
    range.cal_range = true;
    SweepResult forward, backward;
    forward.add(18.0, fast);
    forward.add(21.0, slow);
    forward.add(22.0, range);
    backward.add(22.0, range);
    backward.add(21.0, slow);
    backward.add(18.0, fast);
    for (const SweepResult& sweep : {forward, backward})
        check(sweep.worst_lock_us == 15.5 && sweep.worst_ratio == 21.0 && sweep.cal_range == 1 && sweep.locked == 2,
              "worst lock 15.5 us at N = 21, one CAL_RANGE");
    check_throws<std::runtime_error>([] { summarise({}); }, "an empty linear view fails");

    // Gain ratios 0.9 and 1.2 in both orders; a point without a count fails both ends
    LinearPoint shallow, steep, unlocked;
    shallow.counted = steep.counted = true;
    shallow.gain_ratio = 0.9;
    steep.gain_ratio = 1.2;
    for (const auto& points : {std::vector<LinearPoint>{shallow, steep}, std::vector<LinearPoint>{steep, shallow}}) {
        LinearSummary summary = summarise(points);
        check(summary.gain_ratio_min == 0.9 && summary.gain_ratio_max == 1.2, "gain ratio 0.9 to 1.2");
    }
    for (const auto& points : {std::vector<LinearPoint>{shallow, unlocked}, std::vector<LinearPoint>{unlocked, steep}}) {
        LinearSummary summary = summarise(points);
        check(summary.gain_ratio_min == 0.0 && std::isinf(summary.gain_ratio_max) && summary.gain_ratio_max > 0.0,
              "a ratio without a count: least reads 0, greatest infinity");
    }
}

// Band 8 of the band step's test file made band 7 times (1 + step / 100) at V_lo, V_mid and V_hi, knots at the levels
std::vector<VcoPoint> stepped_band(const Params& params, const std::array<double, 3>& step_pct)
{
    Vco vco(params);
    std::vector<VcoPoint> points;
    for (double v : {0.0, params.pre_level[0], params.pre_level[1], params.pre_level[2], 0.6, 0.65, 0.7}) {
        int level = v <= params.pre_level[0] ? 0 : v <= params.pre_level[1] ? 1 : 2;
        points.push_back({v, vco.frequency(7, v) * (1.0 + step_pct[level] / 100.0)});
    }
    return points;
}

void test_band_step()
{
    std::cout << "bands: step from band 7 to band 8 at the three levels\n";
    std::string text = read_text(cases + "/bands.params");
    Params params = parse_text(text);

    // By hand: band 7 is 5.55, 5.30 and 5.05 GHz at V_lo, V_mid and V_hi between its knots, band 8 is 1.05, 1.04
    // and 1.03 times that
    BandStep step = band_step(params, 7, 8);
    check_near(step.from_hz[0], 5.55e9, 1.0, "band 7 at V_lo 0.225 V: 5.55 GHz between the knots 0.2 and 0.3 V");
    check_near(step.step_pct[0], 5.0, 1e-9, "step at V_lo 5 %");
    check_near(step.step_pct[1], 4.0, 1e-9, "step at V_mid 4 %");
    check_near(step.step_pct[2], 3.0, 1e-9, "step at V_hi 3 %");
    check_near(step.least_pct, 3.0, 1e-9, "least step 3 %, at V_hi");

    // Swapped: 100 (1 / 1.05 - 1) = -4.762 % is the least of -4.762, -3.846 and -2.913 %
    BandStep back = band_step(params, 8, 7);
    check_near(back.step_pct[0], -4.7619048, 1e-6, "band 8 to 7 at V_lo: -4.762 %");
    check_near(back.step_pct[2], -2.9126214, 1e-6, "band 8 to 7 at V_hi: -2.913 %");
    check_near(back.least_pct, -4.7619048, 1e-6, "band 8 to 7: least -4.762 %, at V_lo");

    // The least at each level in turn: 3, 4, 5 % and 4, 2, 5 %
    Params rising = params;
    rising.vco[8] = stepped_band(params, {3.0, 4.0, 5.0});
    check_near(band_step(rising, 7, 8).least_pct, 3.0, 1e-9, "steps 3, 4, 5 %: least 3 %, at V_lo");
    check_near(band_step(rising, 7, 8).step_pct[2], 5.0, 1e-9, "steps 3, 4, 5 %: 5 % at V_hi");
    Params dip = params;
    dip.vco[8] = stepped_band(params, {4.0, 2.0, 5.0});
    check_near(band_step(dip, 7, 8).least_pct, 2.0, 1e-9, "steps 4, 2, 5 %: least 2 %, at V_mid");

    // Missing, garbled or out of range
    std::string without_8;
    {
        std::istringstream lines(text);
        for (std::string line; std::getline(lines, line);)
            if (line.rfind("vco 8 ", 0) != 0)
                without_8 += line + "\n";
    }
    Params missing = parse_text(without_8 + "unmeasured 8\n");
    check_throws<UnmeasuredBand>([&] { band_step(missing, 7, 8); }, "band 8 unmeasured fails", "band 8");
    check_throws<UnmeasuredBand>([&] { band_step(missing, 8, 7); }, "band 8 unmeasured fails either way", "band 8");
    check_throws<std::runtime_error>([&] { band_step(params, 7, 7); }, "a band to itself fails");
    check_throws<std::runtime_error>([&] { band_step(params, 7, 16); }, "band 16 fails");
    Params silent = params;
    for (VcoPoint& point : silent.vco[7])
        point.freq_hz = 0.0;
    check_throws<std::runtime_error>([&] { band_step(silent, 7, 8); }, "a band 7 that does not oscillate fails",
                                     "does not oscillate");

    // The command: figures on the known answer; a missing band, a garbled or missing file give no figures
    if (!std::ifstream("build/bin/es_model").good()) {
        check(false, "build/bin/es_model is missing (make model)");
        return;
    }
    std::string log;
    auto bands = [&](const std::string& name, const std::string& body, const std::string& order) {
        std::string base = "build/model/test/" + name;
        std::ofstream(base + ".params") << body;
        return run_program("build/bin/es_model bands " + base + ".params " + order, base, log);
    };
    std::map<std::string, double> known = bands("bands_known", text, "--from 7 --to 8");
    check(known["exit"] == 0 && known.size() == 5, "es_model bands: four figures");
    check(known["band_step_vlo_pct"] == 5 && known["band_step_vmid_pct"] == 4 && known["band_step_vhi_pct"] == 3 &&
              known["band_step_pct"] == 3,
          "es_model bands: 5, 4 and 3 %, least 3 %");
    check(log.find("band 7 to 8 at V_lo 0.2250 V: 5.5500 to 5.8275 GHz, +5.000 %") != std::string::npos,
          "es_model bands: stderr gives each level's frequencies");
    std::map<std::string, double> swapped = bands("bands_swapped", text, "--from 8 --to 7");
    check(swapped["exit"] == 0 && std::fabs(swapped["band_step_pct"] + 4.7619) < 1e-4,
          "es_model bands 8 to 7: least -4.762 %");
    std::map<std::string, double> absent = bands("bands_missing", without_8 + "unmeasured 8\n", "--from 7 --to 8");
    check(absent["exit"] == 1 && absent.size() == 1 && log.find("band 8 is not characterised") != std::string::npos,
          "es_model bands: band 8 unmeasured fails with no figure");
    std::string garbled = text;
    garbled.replace(garbled.find("vco 8 0.35 5.512000e+09"), 23, "vco 8 0.35 5.512000e+0x");
    std::map<std::string, double> bad = bands("bands_garbled", garbled, "--from 7 --to 8");
    check(bad["exit"] == 1 && bad.size() == 1 && log.find("is not a number") != std::string::npos,
          "es_model bands: a garbled number fails with no figure");
    std::map<std::string, double> none =
        run_program("build/bin/es_model bands build/model/test/none.params --from 7 --to 8",
                    "build/model/test/bands_none", log);
    check(none["exit"] == 1 && none.size() == 1 && log.find("cannot open") != std::string::npos,
          "es_model bands: a missing file fails with no figure");
    std::map<std::string, double> one = bands("bands_one", text, "--from 7");
    check(one["exit"] == 1 && one.size() == 1, "es_model bands: no --to fails");
}

// Figures of an es_model bench run on a parameter text; exit code in "exit"
std::map<std::string, double> run_bench(const std::string& name, const std::string& text, std::string& log)
{
    std::string base = "build/model/test/" + name;
    std::ofstream(base + ".params") << text;
    return run_program("build/bin/es_model bench " + base + ".params --sweep-step 0.2", base, log);
}

// Parameter text with each vco record's band changed by a map
std::string remap_bands(const std::string& text, const std::function<int(int)>& band_of)
{
    std::istringstream lines(text);
    std::ostringstream out;
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string record, rest;
        int band;
        if (fields >> record >> band && record == "vco") {
            std::getline(fields, rest);
            out << "vco " << band_of(band) << rest << "\n";
        } else {
            out << line << "\n";
        }
    }
    return out.str();
}

void test_bench_failures()
{
    std::cout << "bench: failed cold starts give failing figures, not a crash\n";
    if (!std::ifstream("build/bin/es_model").good()) {
        check(false, "build/bin/es_model is missing (make model)");
        return;
    }
    std::string text = read_text(cases + "/linear.params");
    std::string log;

    // Clean tables lock everywhere
    std::map<std::string, double> clean = run_bench("bench_clean", text, log);
    check(clean.count("lock_time_us") && clean.count("bw_min_mhz") && clean["exit"] == 0, "clean tables: figures");
    check_near(clean["lock_time_us"], 10.77, 0.05, "clean tables: lock time 10.77 us");
    check(clean["bw_min_mhz"] > 7.0 && clean["pm_min_deg"] > 60.0, "clean tables: bandwidth and margin of the loop");
    check(clean["dr1_cal_range"] == 0 && clean["dr1_no_lock"] == 0, "clean tables: no failed cold start");
    check(clean.count("gain_ratio_min") && clean.count("gain_ratio_max"), "clean tables: gain ratio figures");
    check_near(clean["gain_ratio_min"], 1.0, 0.03, "clean tables: least gain ratio 1 within the count's +-2");
    check_near(clean["gain_ratio_max"], 1.0, 0.03, "clean tables: greatest gain ratio 1 within the count's +-2");
    check(clean["gain_ratio_min"] <= clean["gain_ratio_max"], "clean tables: least gain ratio under the greatest");
    check(log.find("bench: N = 20: band 7, code 3, vctrl 0.2605 V, c_lo 1302, c_hi 1148, local -2.412 GHz/V") !=
              std::string::npos,
          "clean tables: stderr gives the band, code, lock point, counts and gains at N = 20");

    // Band bits 2 and 3 swapped: codes 4 to 7 run bands 8 to 11 and the reverse
    std::string swapped = remap_bands(text, [](int band) { return (band & 3) | (band & 4) << 1 | (band & 8) >> 1; });
    std::map<std::string, double> order = run_bench("bench_band_order", swapped, log);
    check(order["exit"] == 0 && order.count("lock_time_us"), "bands out of order: the bench prints its figures");
    check(order["dr1_cal_range"] > 0, "bands out of order: cold starts end in CAL_RANGE");
    check_near(order["lock_time_us"], 60.0, 1e-9, "bands out of order: lock time is the 60 us time-out");
    check(order["bw_min_mhz"] == 0.0 && order["pm_min_deg"] == 0.0, "bands out of order: bw_min and pm_min read 0");
    check(order["bw_max_mhz"] > 7.0, "bands out of order: bw_max from the ratios that lock");
    check(order["n21_95_bw_mhz"] == 0.0 && order["n21_95_pm_deg"] == 0.0 && order["n17_60_bw_mhz"] > 7.0,
          "bands out of order: N = 21.95 reads 0, N = 17.6 its own loop");
    check(log.find("did not lock (") != std::string::npos && log.find("60 us time-out") != std::string::npos,
          "bands out of order: stderr says why the lock time fails");
    check(log.find("ratios did not lock for the linear view") != std::string::npos,
          "bands out of order: stderr says why bandwidth and margin fail");
    check(order["lock_failures"] > 0 && order["lock_failures"] == order["dr1_cal_range"] + order["dr1_no_lock"],
          "bands out of order: lock_failures counts every failed cold start");
    check(order["linear_unlocked"] == 2, "bands out of order: N = 21.95 and 22 unlocked in the linear view");
    std::string order_out = read_text("build/model/test/bench_band_order.out");
    check(order.count("gain_ratio_min") && order["gain_ratio_min"] == 0.0 &&
              order_out.find("\ngain_ratio_max = inf\n") != std::string::npos,
          "bands out of order: gain_ratio_min reads 0 and gain_ratio_max inf");
    check(log.find("ratios give no gain ratio: gain_ratio_min reads 0 and gain_ratio_max inf") != std::string::npos,
          "bands out of order: stderr says why the gain ratios fail");
    check(clean["lock_failures"] == 0 && clean["linear_unlocked"] == 0, "clean tables: no failure counted");

    // Bands 9 to 15 no faster than band 8: the top ratios cannot lock
    std::istringstream lines(text);
    std::ostringstream copy;
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string record;
        int band;
        if (fields >> record >> band && record == "vco" && band > 8)
            continue;
        copy << line << "\n";
        if (record == "vco" && band == 8)
            for (int top = 9; top < 16; ++top)
                copy << "vco " << top << line.substr(line.find(' ', 4)) << "\n";
    }
    std::map<std::string, double> top = run_bench("bench_top_capped", copy.str(), log);
    check(top["exit"] == 0 && top.count("lock_time_us"), "top bands capped: the bench prints its figures");
    check(top["n22_00_bw_mhz"] == 0.0 && top["n17_60_bw_mhz"] > 7.0, "top bands capped: N = 22 reads 0, N = 17.6 locks");
    check_near(top["lock_time_us"], 60.0, 1e-9, "top bands capped: lock time is the 60 us time-out");
    check(top["bw_min_mhz"] == 0.0 && top["pm_min_deg"] == 0.0, "top bands capped: bw_min and pm_min read 0");

    // Every band five times too slow: no cold start locks
    std::istringstream slow_lines(text);
    std::ostringstream slow_text;
    while (std::getline(slow_lines, line)) {
        std::istringstream fields(line);
        std::string record;
        double band, vctrl, freq;
        if (fields >> record >> band >> vctrl >> freq && record == "vco")
            slow_text << "vco " << band << " " << vctrl << " " << freq / 5 << "\n";
        else
            slow_text << line << "\n";
    }
    std::map<std::string, double> slow = run_bench("bench_all_slow", slow_text.str(), log);
    check(slow["exit"] == 0 && slow.count("lock_time_us"), "bands too slow: the bench prints its figures");
    check_near(slow["lock_time_us"], 60.0, 1e-9, "bands too slow: lock time is the 60 us time-out");
    check(slow["lock_failures"] == slow["dr1_cold_starts"] && slow["dr1_cold_starts"] > 0,
          "bands too slow: every cold start counted as failed");
    check(slow["linear_unlocked"] == 6 && slow["bw_min_mhz"] == 0.0 && slow["pm_min_deg"] == 0.0,
          "bands too slow: six ratios unlocked, bw_min and pm_min read 0");
    check(slow["spread_unlocks"] > 0, "bands too slow: the spread run that never locks counts as lost lock");
}

}  // namespace

int main(int argc, char** argv)
{
    cases = argc > 1 ? argv[1] : "tests/cases/model";
    std::system("mkdir -p build/model/test");
    test_filter();
    test_vco();
    test_divider_timing();
    test_pfd_sign();
    test_linear();
    test_counted_gain();
    test_params_reader();
    test_agreement();
    test_mash();
    test_spread();
    test_worst();
    test_band_step();
    test_bench_failures();
    return report();
}
