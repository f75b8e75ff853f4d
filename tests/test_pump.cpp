// Pump bench measurement tests

#include "check.hpp"
#include "pump.hpp"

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

double figure(const Figures& figures, const std::string& name)
{
    for (const auto& [key, value] : figures.list)
        if (key == name)
            return value;
    throw Failure("figure " + name + " missing");
}

int run(const std::vector<std::string>& args, std::string* out = nullptr)
{
    return run_tool(run_command, args, out);
}

// delvtrand values of a netlist's device lines, in order
std::vector<double> offsets_of(const std::string& text)
{
    std::vector<double> offsets;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::string::size_type found = line.find("delvtrand=");
        if (found != std::string::npos && line[found + 10] != '{')
            offsets.push_back(std::strtod(line.c_str() + found + 10, nullptr));
    }
    return offsets;
}

// Tests

void test_normal_source()
{
    // Fixed answers: a change of generator or of its arithmetic moves every seeded netlist
    NormalSource first(1);
    double a = first.next();
    double b = first.next();
    double c = first.next();
    NormalSource again(1);
    expect(again.next() == a && again.next() == b && again.next() == c, "same seed, same draws");
    NormalSource other(2);
    expect(other.next() != a, "another seed, other draws");
    expect_near(a, 0.429452205, 1e-9, "first draw of seed 1");
    expect_near(b, 1.58577253, 1e-8, "second draw of seed 1");
    expect_near(c, 0.456455208, 1e-9, "third draw of seed 1");

    // Mean 0 and sigma 1 over many draws
    NormalSource source(7);
    const int count = 40000;
    double sum = 0.0;
    double squares = 0.0;
    int beyond_two = 0;
    for (int draw = 0; draw < count; ++draw) {
        double value = source.next();
        sum += value;
        squares += value * value;
        beyond_two += std::fabs(value) > 2.0;
    }
    double mean = sum / count;
    expect_near(mean, 0.0, 0.02, "mean of the draws");
    expect_near(std::sqrt(squares / count - mean * mean), 1.0, 0.02, "sigma of the draws");
    expect_near(static_cast<double>(beyond_two) / count, 0.0455, 0.005, "share beyond two sigma");
}

void test_mismatch()
{
    std::string netlist =
        "* cells\n"
        ".subckt inv a y vdd vss\n"
        "Nn y a vss vss nmos_lvt nfin=1 l=20n $ comment nfin=9\n"
        "Np y a vdd vdd pmos_lvt nfin=4 l=20n\n"
        "Cw y vss 0.15f\n"
        ".ends inv\n"
        ".subckt buf A Y\n"
        "NM0 VSS N_M0_g N_M0_s VSS nmos_lvt L=2e-08 nfin=2 $X=0.071 $Y=0.027\n"
        "x_PM a b PM_buf\n"
        ".ends\n"
        ".subckt div a\n"
        ".param nf=2\n"
        "Nd a a 0 0 nmos_lvt nfin={nf} l=20n\n"
        ".ends div\n";
    MismatchOptions options;
    options.seeded = true;
    options.seed = 3;
    options.sigma_v = 0.015;
    MismatchSummary summary;
    std::string result = apply_mismatch(netlist, "test", options, summary);
    expect(summary.devices == 4 && summary.expressions == 1, "four devices, one with a parameter fin count");

    // Draws in file order, sigma / sqrt(nfin); the parameter's device as an expression
    NormalSource draws(3);
    double first = draws.next();
    double second = draws.next();
    double third = draws.next();
    double fourth = draws.next();
    std::vector<double> offsets = offsets_of(result);
    expect(offsets.size() == 3, "three numeric offsets");
    expect_near(offsets[0], 0.015 * first, 1e-9, "one fin: the whole sigma");
    expect_near(offsets[1], 0.015 / 2.0 * second, 1e-9, "four fins: half the sigma");
    expect_near(offsets[2], 0.015 / std::sqrt(2.0) * third, 1e-9, "two fins, after the kit's $X comment");
    char expression[64];
    std::snprintf(expression, sizeof expression, "delvtrand={%.6e/sqrt(nf)}", 0.015 * fourth);
    expect(result.find(expression) != std::string::npos, "parameter fin count as an expression");
    expect(result.find("nmos_lvt delvtrand=") != std::string::npos, "offset right after the model name");
    expect(result.find("$X=0.071 $Y=0.027") != std::string::npos, "comment kept");

    // Lines other than devices untouched
    std::istringstream before(netlist);
    std::istringstream after(result);
    std::string line_before;
    std::string line_after;
    int lines = 0;
    while (std::getline(before, line_before) && std::getline(after, line_after)) {
        ++lines;
        bool device = line_before[0] == 'N';
        expect(device ? line_after != line_before : line_after == line_before,
               "line " + std::to_string(lines) + (device ? " changed" : " untouched"));
    }
    expect(lines == 14, "every line kept");

    // Same seed, same netlist; another seed, other offsets
    MismatchSummary again;
    expect(apply_mismatch(netlist, "test", options, again) == result, "same seed, same netlist");
    options.seed = 4;
    expect(offsets_of(apply_mismatch(netlist, "test", options, again))[0] != offsets[0], "another seed");

    // Sigma over many one-fin and four-fin devices
    std::string many;
    for (int device = 0; device < 5000; ++device)
        many += "Na" + std::to_string(device) + " d g s b nmos_lvt nfin=1 l=20n\nNb" + std::to_string(device) +
                " d g s b pmos_lvt nfin=4 l=20n\n";
    options.seed = 11;
    std::vector<double> values = offsets_of(apply_mismatch(many, "many", options, again));
    double one = 0.0;
    double four = 0.0;
    for (size_t index = 0; index < values.size(); index += 2) {
        one += values[index] * values[index];
        four += values[index + 1] * values[index + 1];
    }
    expect_near(std::sqrt(one / 5000), 0.015, 0.015 * 0.03, "sigma at one fin within 3 %");
    expect_near(std::sqrt(four / 5000), 0.0075, 0.0075 * 0.03, "sigma at four fins within 3 %");

    // Unseeded: copies only; the copy's devices get draws of their own when seeded
    MismatchOptions copy;
    copy.copies.push_back({"inv", "inv_copy"});
    std::string copied = apply_mismatch(netlist, "test", copy, again);
    expect(copied.find(".subckt inv_copy a y vdd vss\n") != std::string::npos, "copy made");
    expect(copied.find(".ends inv_copy\n") != std::string::npos, "copy closed");
    expect(offsets_of(copied).empty(), "no offsets unseeded");
    copy.seeded = true;
    copy.seed = 3;
    std::vector<double> with_copy = offsets_of(apply_mismatch(netlist, "test", copy, again));
    expect(with_copy.size() == 5 && with_copy[2] != with_copy[0], "the copy draws its own offsets");

    // Garbled input fails
    auto fails = [&](const std::string& text, const std::string& what) {
        expect_throws<Error>([&] { apply_mismatch(text, "garbled", options, again); }, what);
    };
    fails("Nn y a vss vss nmos_lvt l=20n\n", "device without nfin");
    fails("Nn y a vss vss nmos_lvt nfin=2.5 l=20n\n", "fractional nfin");
    fails("Nn y a vss vss nmos_lvt nfin=x l=20n\n", "nfin not a number");
    fails("Nn y a vss vss nmos_lvt nfin=2 nfin=3\n", "nfin twice");
    fails("Nn y a vss nfin=2\n", "device line too short");
    fails("Nn y a vss vss nmos_lvt nfin=2 delvtrand=1m\n", "offset given already");
    fails("Mn y a vss vss nmos_lvt nfin=2\n", "MOSFET line");
    fails("* nothing\nR1 a b 1k\n", "no devices");
    fails("", "empty netlist");
    MismatchOptions missing;
    missing.copies.push_back({"none", "none_copy"});
    expect_throws<Error>([&] { apply_mismatch(netlist, "test", missing, again); }, "copy of a missing subcircuit");
    MismatchOptions clash;
    clash.copies.push_back({"inv", "buf"});
    expect_throws<Error>([&] { apply_mismatch(netlist, "test", clash, again); }, "copy onto an existing name");

    // Command: the netlist written, an unreadable one fails
    std::string path = write_file("cells.sp", netlist);
    std::string out;
    expect(run({"mismatch", path, "--seed", "3", "--sigma-mv", "15", "--out", scratch_folder + "/seeded.sp"}, &out) == 0,
           "mismatch command");
    std::ifstream written(scratch_folder + "/seeded.sp");
    std::stringstream text;
    text << written.rdbuf();
    options.seed = 3;
    expect(text.str() == result, "command writes the same netlist");
    expect(run({"mismatch", scratch_folder + "/none.sp", "--out", scratch_folder + "/x.sp"}) == 1, "missing netlist");
    expect(run({"mismatch", path, "--sigma-mv", "15", "--out", scratch_folder + "/x.sp"}) == 1, "sigma without seed");
}

void test_clocks()
{
    ClockPlan plan;
    plan.vdd = 0.7;
    plan.offsets = {-10e-12, 20e-12};
    plan.second = {5e-12, 0.0};
    std::string sources = clock_sources(plan);
    for (std::string::size_type found; (found = sources.find("\n+")) != std::string::npos;)
        sources.erase(found, 2);
    expect(sources.find("vref refi 0 pwl(0.000000000e+00 0 2.500000000e-09 0 2.520000000e-09 0.7") == 0,
           "ref rises at the first edge");
    expect(sources.find("3.500000000e-09 0.7 3.520000000e-09 0") != std::string::npos, "ref high a quarter period");
    expect(sources.find("vfb fbi 0 pwl(0.000000000e+00 0 2.490000000e-09 0 2.510000000e-09 0.7") !=
               std::string::npos,
           "fb 10 ps ahead in the first cycle");
    expect(sources.find("6.520000000e-09 0 6.540000000e-09 0.7") != std::string::npos, "fb 20 ps behind in the second");
    expect(sources.find("vfb2 fbi2 0 pwl(0.000000000e+00 0 2.505000000e-09 0") != std::string::npos, "second fb");
    expect(sources.find("vrst rsti 0 pwl(0.000000000e+00 0.7 3.000000000e-10 0.7 3.200000000e-10 0)") !=
               std::string::npos,
           "reset released");

    std::string schedule = write_file("schedule.txt", clock_schedule(plan));
    std::vector<ScheduledCycle> first = read_cycle_schedule(schedule, 1);
    std::vector<ScheduledCycle> second = read_cycle_schedule(schedule, 2);
    expect(first.size() == 2 && second.size() == 2, "two cycles");
    expect_near(first[1].ref_s, 6.5e-9, 1e-18, "second ref edge");
    expect_near(first[1].offset_s, 20e-12, 1e-20, "first source's offset");
    expect_near(second[0].offset_s, 5e-12, 1e-20, "second source's offset");

    ClockPlan bad = plan;
    bad.second = {0.0};
    expect_throws<Error>([&] { clock_sources(bad); }, "second source with another cycle count");
    bad = plan;
    bad.offsets = {-2.3e-9, 0.0};
    expect_throws<Error>([&] { clock_sources(bad); }, "edge before the release");
    bad = plan;
    bad.offsets = {0.0, -2.99e-9};
    expect_throws<Error>([&] { clock_sources(bad); }, "edges out of order");
    bad.offsets.clear();
    expect_throws<Error>([&] { clock_sources(bad); }, "no cycles");
    expect_throws<Error>([&] { read_cycle_schedule(write_file("bad_schedule.txt", "cycle 1 2.5e-9 0\n"), 1); },
                         "schedule out of order");
    expect_throws<Error>([&] { read_cycle_schedule(schedule, 3); }, "schedule column 3");
}

// A run of cycles: ref edges at the schedule plus 20 ps, fb edges offset, and the pump's current as an up pulse
// of current_up for the fb-early part plus both-on overlap, and a down pulse likewise; dum follows vctrl with a step
struct Synthetic {
    std::vector<ScheduledCycle> schedule;
    double up = 40e-6;
    double down = 38e-6;
    double overlap = 50e-12;
};

Waveform synthetic_run(const Synthetic& plan, double period, double stop)
{
    Waveform waveform;
    waveform.path = "synthetic pump run";
    waveform.names = {"time", "v(ref)", "v(fb)", "i(probe)", "v(dum)", "v(vc)", "v(up)", "v(dn)"};
    waveform.columns.assign(waveform.names.size(), {});
    const double vdd = 0.7;
    const double edge = 10e-12;
    auto pulse = [&](double t, double on, double off) {
        if (t < on || t > off + edge)
            return 0.0;
        if (t < on + edge)
            return vdd * (t - on) / edge;
        if (t > off)
            return vdd * (1.0 - (t - off) / edge);
        return vdd;
    };
    for (double t = 0.0; t <= stop + 1e-16; t += 1e-12) {
        double ref = 0.0, fb = 0.0, current = 0.0, up = 0.0, dn = 0.0;
        for (const ScheduledCycle& cycle : plan.schedule) {
            double r = cycle.ref_s + 20e-12;
            double f = r + cycle.offset_s;
            ref += pulse(t, r, r + 0.25 * period);
            fb += pulse(t, f, f + 0.25 * period);
            // the pump's up input follows fb (fb early: long up), dn follows ref
            double up_on = f;
            double dn_on = r;
            double off = std::max(r, f) + plan.overlap;
            up += pulse(t, up_on, off);
            dn += pulse(t, dn_on, off);
            if (t >= up_on && t < off)
                current += plan.up;
            if (t >= dn_on && t < off)
                current -= plan.down;
        }
        double dum = 0.3 - 0.002 + (up > 0.35 ? 0.010 : 0.0);
        std::vector<double> row = {t, ref, fb, current, dum, 0.3, up, dn};
        for (size_t column = 0; column < row.size(); ++column)
            waveform.columns[column].push_back(row[column]);
    }
    return waveform;
}

void test_cycles()
{
    Synthetic plan;
    const double period = 4e-9;
    std::vector<double> offsets = {0.0, -30e-12, 45e-12};
    for (size_t cycle = 0; cycle < offsets.size(); ++cycle)
        plan.schedule.push_back({static_cast<int>(cycle), 2.5e-9 + cycle * period, offsets[cycle]});
    Waveform waveform = synthetic_run(plan, period, 13e-9);
    CycleNames names{"v(ref)", "v(fb)", "i(probe)", "v(dum)", "v(vc)", "v(up)", "v(dn)"};
    std::vector<CycleExtras> extras;
    std::vector<Cycle> cycles = measure_cycles(waveform, plan.schedule, names, 0.7, period, &extras);
    expect(cycles.size() == 3 && extras.size() == 3, "three cycles");
    for (size_t index = 0; index < cycles.size(); ++index) {
        double phase = offsets[index];
        double up_time = plan.overlap + std::max(0.0, -phase);
        double down_time = plan.overlap + std::max(0.0, phase);
        std::string which = "cycle " + std::to_string(index);
        expect_near(cycles[index].phase_s, phase, 0.05e-12, which + " phase, fb minus ref");
        expect_near(cycles[index].charge_c, plan.up * up_time - plan.down * down_time, 0.002e-15,
                    which + " charge, up in and down out");
        expect_near(cycles[index].offset_s, phase, 1e-20, which + " source offset");
        expect_near(extras[index].up_width_s, up_time, 0.2e-12, which + " up width");
        expect_near(extras[index].dn_width_s, down_time, 0.2e-12, which + " dn width");
        expect_near(extras[index].largest_difference_v, 0.008, 1e-9, which + " largest dum offset");
        expect_near(extras[index].start_difference_v, -0.002, 1e-9, which + " idle dum offset, signed");
    }

    // A schedule beyond the run, a missing edge and a missing signal fail
    std::vector<ScheduledCycle> longer = plan.schedule;
    longer.push_back({3, 2.5e-9 + 3 * period, 0.0});
    expect_throws<Error>([&] { measure_cycles(waveform, longer, names, 0.7, period, nullptr); },
                         "cycle beyond the run");
    std::vector<ScheduledCycle> shifted = plan.schedule;
    shifted[1].ref_s += 1.5e-9;
    expect_throws<Error>([&] { measure_cycles(waveform, shifted, names, 0.7, period, nullptr); }, "ref edge not found");
    CycleNames wrong = names;
    wrong.current = "i(none)";
    expect_throws<Error>([&] { measure_cycles(waveform, plan.schedule, wrong, 0.7, period, nullptr); },
                         "missing signal");

    // Records round trip; garbled records fail
    std::string records = "cycle 0 2.52e-9 -1e-12 4e-17 0\ncycle 1 6.52e-9 1e-12 -4e-17 0\n";
    std::vector<Cycle> read = cycles_from_records(read_records(write_file("cycles.rec", records)));
    expect(read.size() == 2 && read[1].charge_c == -4e-17, "records read back");
    expect_throws<Error>([&] { cycles_from_records(read_records(write_file("c1.rec", "cycle 0 1 2 3\n"))); },
                         "short record");
    expect_throws<Error>([&] { cycles_from_records(read_records(write_file("c2.rec",
                                                                           records + "cycle 1 1 2 3 4\n"))); },
                         "repeated index");
    expect_throws<Error>([&] { read_records(write_file("c3.rec", "cycle 0 2.5e-9 x 1 0\n")); }, "garbled number");
    expect_throws<Error>([&] { cycles_from_records(read_records(write_file("c4.rec", "width 0 1 2\n"))); },
                         "no cycles");

    // Commands on a missing or garbled waveform fail
    std::string garbled = write_file("garbled.txt", "time v(ref)\n0 0\n1e-9 x\n");
    std::string schedule = write_file("one.txt", "cycle 0 2.5e-9 0\n");
    expect(run({"cycles", scratch_folder + "/none.txt", "--schedule", schedule, "--ref", "v(ref)", "--fb", "v(fb)",
                "--current", "i(probe)", "--vdd", "0.7", "--period", "4e-9"}) == 1,
           "cycles of a missing waveform");
    expect(run({"cycles", garbled, "--schedule", schedule, "--ref", "v(ref)", "--fb", "v(fb)", "--current",
                "i(probe)", "--vdd", "0.7", "--period", "4e-9"}) == 1,
           "cycles of a garbled waveform");
    expect(run({"ripple", garbled, "--sig", "v(ref)", "--freq", "250e6", "--from", "0", "--cycles", "1"}) == 1,
           "ripple of a garbled waveform");
}

std::vector<Cycle> linear_cycles(const std::vector<double>& phases, double zero, double slope, double skew)
{
    std::vector<Cycle> cycles;
    for (size_t index = 0; index < phases.size(); ++index)
        cycles.push_back({static_cast<int>(index), 0.0, phases[index], slope * (phases[index] - zero),
                          phases[index] - skew});
    return cycles;
}

void test_zero()
{
    const double zero = -3.1e-12;
    const double slope = -40e-6;
    const double skew = -3.6e-12;

    // Between two cycles, in either order, and from cycles far off
    for (const std::vector<double>& phases : {std::vector<double>{-13e-12, 7e-12}, std::vector<double>{7e-12, -13e-12},
                                              std::vector<double>{-40e-12, 0.0, 40e-12}}) {
        Zero found = zero_charge(linear_cycles(phases, zero, slope, skew));
        expect(found.bracketed, "zero between the cycles");
        expect_near(found.phase_s, zero, 1e-18, "zero-charge phase of a line");
        expect_near(found.offset_s, zero - skew, 1e-18, "zero-charge offset at the source");
        expect_near(found.slope_c_per_s, slope, 1e-12, "slope");
    }
    Zero outside = zero_charge(linear_cycles({20e-12, 40e-12, 80e-12}, zero, slope, skew));
    expect(!outside.bracketed, "extrapolated");
    expect_near(outside.phase_s, zero, 1e-18, "zero from cycles all on one side");

    // A bend: the narrowest bracketing pair serves
    std::vector<Cycle> bent = linear_cycles({-60e-12, -10e-12, 10e-12, 60e-12}, 0.0, slope, 0.0);
    bent[0].charge_c *= 0.5;
    bent[3].charge_c *= 0.5;
    expect_near(zero_charge(bent).phase_s, 0.0, 1e-18, "narrowest pair");

    // One cycle and a slope: a Newton step
    Zero step = zero_charge(Cycle{0, 0.0, 5e-12, slope * (5e-12 - zero), 8e-12}, slope);
    expect_near(step.phase_s, zero, 1e-18, "Newton step to the zero");
    expect_near(step.offset_s, zero + 3e-12, 1e-18, "Newton step at the source");

    expect_throws<Error>([&] { zero_charge(linear_cycles({1e-12}, zero, slope, skew)); }, "one cycle without a slope");
    expect_throws<Error>([&] { zero_charge(linear_cycles({1e-12, 1e-12}, zero, slope, skew)); }, "same phase twice");
    std::vector<Cycle> flat = linear_cycles({1e-12, 5e-12}, zero, slope, skew);
    flat[1].charge_c = flat[0].charge_c;
    expect_throws<Error>([&] { zero_charge(flat); }, "flat charge");
    expect_throws<Error>([&] { zero_charge(flat[0], 0.0); }, "zero slope");

    // Command: the step to the zero and the tolerance
    std::string records;
    for (const Cycle& cycle : linear_cycles({-13e-12, 7e-12}, zero, slope, skew))
        records += "cycle " + std::to_string(cycle.index) + " 0 " + text_of(cycle.phase_s) + " " +
                   text_of(cycle.charge_c) + " " + text_of(cycle.offset_s) + "\n";
    std::string path = write_file("zero.rec", records);
    std::string out;
    // 9.9 ps from the cycle of least charge, at -13 ps
    expect(run({"zero", path, "--tolerance", "10e-12"}, &out) == 0, "zero command");
    expect(out.find("zero_within = 1") != std::string::npos, "within 10 ps of a cycle");
    expect(run({"zero", path, "--tolerance", "9e-12"}, &out) == 0 && out.find("zero_within = 0") != std::string::npos,
           "not within 9 ps of a cycle");
    expect(run({"zero", path, "--max-step", "4e-12"}, &out) == 0 && out.find("zero_step_s = 4e-12") != std::string::npos,
           "step cut");
    expect(run({"zero", path, "--range", "2e-13"}, &out) == 0 && out.find("zero_offset_s = 2e-13") != std::string::npos,
           "offset held in range");
    expect(run({"zero", path, "--slope", "-4e-5"}) == 1, "slope with two cycles");
    expect(run({"zero", path, "--cycles", "1", "--slope", "-4e-5"}, &out) == 0, "chosen cycle with a slope");
    expect(run({"zero", path, "--cycles", "5"}) == 1, "missing cycle");
}

void test_gain()
{
    // Known lines on each side; points outside 20 to 150 ps are left out
    Line line = fit_line({1.0, 2.0, 3.0}, {5.0, 7.0, 9.0});
    expect_near(line.slope, 2.0, 1e-12, "slope of a known line");
    expect_near(line.intercept, 3.0, 1e-12, "intercept of a known line");
    expect_near(line.worst_residual, 0.0, 1e-12, "no residual");

    const double up = 41e-6;
    const double down = 40e-6;
    std::vector<Cycle> cycles;
    int index = 0;
    for (double phase : {-200e-12, -148e-12, -103e-12, -53e-12, -28e-12, -5e-12, 22e-12, 47e-12, 97e-12, 142e-12,
                         180e-12}) {
        double charge = phase < 0.0 ? -0.98 * up * phase - 0.12e-15 : -1.02 * down * phase - 0.10e-15;
        if (std::fabs(phase) > 150e-12 || std::fabs(phase) < 20e-12)
            charge += 5e-15;  // off the lines: must be left out
        cycles.push_back({index++, 0.0, phase, charge, phase});
    }
    // The same lines about a zero-charge phase of -900 ps
    std::vector<Cycle> moved = cycles;
    for (Cycle& cycle : moved)
        cycle.phase_s -= 900e-12;
    for (bool reversed : {false, true}) {
        std::vector<Cycle> order = cycles;
        if (reversed)
            std::reverse(order.begin(), order.end());
        Gain gain = dynamic_gain(order, up, down, 20e-12, 150e-12, 0.0);
        Gain about = dynamic_gain(moved, up, down, 20e-12, 150e-12, -900e-12);
        expect_near(about.gain_up, 0.98, 1e-9, "UP gain about the zero-charge phase");
        expect_near(about.dn.intercept, -0.10e-15, 1e-24, "DN intercept at the zero-charge phase");
        expect_near(gain.gain_up, 0.98, 1e-9, "UP gain, fb ahead");
        expect_near(gain.gain_dn, 1.02, 1e-9, "DN gain, fb behind");
        expect_near(gain.up.intercept, -0.12e-15, 1e-24, "UP intercept");
        expect_near(gain.dn.intercept, -0.10e-15, 1e-24, "DN intercept");
        expect(gain.up.points == 4 && gain.dn.points == 4, "four points a side");
    }
    std::vector<Cycle> one_side(cycles.begin(), cycles.begin() + 5);
    expect_throws<Error>([&] { dynamic_gain(one_side, up, down, 20e-12, 150e-12, 0.0); }, "no DN cycles");
    expect_throws<Error>([&] { dynamic_gain(moved, up, down, 20e-12, 150e-12, 0.0); }, "every error beyond 150 ps");
    expect_throws<Error>([&] { dynamic_gain(cycles, 0.0, down, 20e-12, 150e-12, 0.0); }, "zero Icp");
    expect_throws<Error>([&] { fit_line({1.0}, {1.0}); }, "one point");
    expect_throws<Error>([&] { fit_line({1.0, 1.0}, {1.0, 2.0}); }, "one x");
}

void test_ripple()
{
    // A sinusoid of 5 uV on a 0.3 V level with a ramp of 0.2 mV a cycle, sampled unevenly
    const double freq = 250e6;
    const double amplitude = 5e-6;
    auto signal = [&](double t, double f) {
        return 0.3 + 0.2e-3 * freq * t + amplitude * std::cos(2 * pi * f * t + 0.7);
    };
    std::vector<double> time;
    std::vector<double> values;
    for (double t = 0.0; t < 30e-9;) {
        time.push_back(t);
        values.push_back(signal(t, freq));
        t += std::fmod(t * 1e12, 7.0) < 3.5 ? 7e-12 : 43e-12;
    }
    Ripple ripple = fourier_component(time, values, freq, 5.3e-9, 4);
    expect_near(ripple.amplitude, amplitude, 0.001 * amplitude, "sinusoid on a ramp");
    expect_near(ripple.drift_per_s / freq, 0.2e-3, 1e-9, "ramp a cycle");
    expect_near(ripple.mean, signal(5.3e-9 + 8e-9, 0.0) - 0.3 + 0.3, 1e-5, "mean level");
    expect_near(fourier_component(time, values, 2 * freq, 5.3e-9, 8).amplitude, 0.0, 0.02 * amplitude,
                "nothing at twice the frequency");

    // At half the amplitude, half the reading
    std::vector<double> half(values.size());
    for (size_t sample = 0; sample < time.size(); ++sample)
        half[sample] = 0.3 + 0.5 * amplitude * std::cos(2 * pi * freq * time[sample]);
    expect_near(fourier_component(time, half, freq, 5.3e-9, 4).amplitude, 0.5 * amplitude, 0.001 * amplitude,
                "half amplitude");

    expect_throws<Error>([&] { fourier_component(time, values, freq, 20e-9, 4); }, "window beyond the run");
    expect_throws<Error>([&] { fourier_component(time, values, freq, 5e-9, 0); }, "no whole cycle");
    expect_throws<Error>([&] { fourier_component({0.0}, {0.0}, freq, 0.0, 1); }, "one sample");
}

void test_spur()
{
    // Derive the sideband of narrowband FM: phase beta sin(wm t) on a carrier at 20 fm; the line at fc + fm
    // against the carrier, by a Fourier sum over one period of fm
    const double fm = 250e6;
    const double fc = 20 * fm;
    for (double kvco_v : {2.5e9 * 1e-3, 2.5e9 * 10e-3}) {
        double beta = kvco_v / fm;
        const int samples = 20000;
        std::complex<double> carrier = 0.0;
        std::complex<double> side = 0.0;
        for (int n = 0; n < samples; ++n) {
            double t = n / (fm * samples);
            double wave = std::cos(2 * pi * fc * t + beta * std::sin(2 * pi * fm * t));
            carrier += wave * std::exp(std::complex<double>(0.0, -2 * pi * fc * t));
            side += wave * std::exp(std::complex<double>(0.0, -2 * pi * (fc + fm) * t));
        }
        double measured = 20.0 * std::log10(std::abs(side) / std::abs(carrier));
        double formula = spur_dbc(2.5e9, kvco_v / 2.5e9, fm);
        expect_near(formula, measured, 0.02, "spur against the FM sideband at beta " + text_of(beta));
    }
    expect_near(spur_dbc(-2.5e9, 1e-3, 250e6), 20.0 * std::log10(0.005), 1e-9, "gain's sign does not matter");
    expect_throws<Error>([&] { spur_dbc(2.5e9, 0.0, 250e6); }, "no ripple");
    std::string out;
    expect(run({"spur", "--kvco", "2.5e9", "--ripple", "1e-3", "--fref", "250e6"}, &out) == 0 &&
               out == "spur_dbc = -46.0205999\n",
           "spur command");
}

void test_pump_table()
{
    std::string records;
    for (int code = 0; code < 8; ++code)
        for (double v : {0.15, 0.25, 0.35, 0.45, 0.55}) {
            double up = 26e-6 * std::pow(1.16, code) * (1.0 + 0.1 * (v - 0.35));
            double down = up * (code == 2 && v == 0.55 ? 1.04 : 1.0);
            records += "point " + std::to_string(code) + " " + text_of(v) + " " + text_of(up) + " " +
                       text_of(-down) + "\n";
        }
    PumpTable table = read_pump_table(read_records(write_file("pump.rec", records + "leak 0.35 -1e-9\n")));
    auto [up, down] = pump_current(table, 3, 0.30);
    expect_near(up, 26e-6 * std::pow(1.16, 3) * 0.995, 1e-12, "Icp up between points");
    expect_near(down, up, 1e-12, "Icp down between points");
    Figures figures = pump_table_figures(table, 0.35);
    expect_near(figure(figures, "icp_min_ua"), 26.0, 1e-6, "least Icp at V_mid");
    expect_near(figure(figures, "icp_span"), std::pow(1.16, 7), 1e-6, "span");
    expect_near(figure(figures, "icp_mismatch_pct"), 100.0 * 0.04 / 1.02, 1e-6, "worst mismatch");
    expect(figure(figures, "icp_mismatch_code") == 2, "worst mismatch's code");
    expect_throws<Error>([&] { pump_current(table, 3, 0.6); }, "vctrl outside the table");
    expect_throws<Error>([&] { pump_current(table, 8, 0.3); }, "code outside the table");
    expect_throws<Error>([&] { read_pump_table(read_records(write_file("pump_short.rec",
                                                                       "point 0 0.35 1e-5 -1e-5\n"))); },
                         "codes missing");
    expect_throws<Error>([&] { read_pump_table(read_records(write_file("pump_sign.rec",
                                                                       "point 0 0.35 1e-5 1e-5\n"))); },
                         "down current of the wrong sign");
}

// The same lines in the reverse order
std::string reversed_lines(const std::string& lines)
{
    std::vector<std::string> split;
    std::istringstream stream(lines);
    std::string line;
    while (std::getline(stream, line))
        split.push_back(line + "\n");
    std::string reversed;
    for (auto it = split.rbegin(); it != split.rend(); ++it)
        reversed += *it;
    return reversed;
}

void test_idle()
{
    // The fault-sized sink at 0.35 V is the largest, whichever order the lines come in
    std::string lines = "idle 0.15 2e-10\nidle 0.35 -1.3e-5\nidle 0.55 -4e-6\nsupply 1e-4\n"
                        "leak 0.15 -3e-10\nleak 0.55 6e-10\n";
    std::string reversed = reversed_lines(lines);
    for (const std::string& text : {lines, reversed}) {
        Figures figures = idle_figures(read_records(write_file("idle.rec", text)));
        expect_near(figure(figures, "cp_idle_na"), 13000.0, 1e-6, "largest idle current in nA");
        expect_near(figure(figures, "cp_idle_signed_na"), -13000.0, 1e-6, "its sign: the pump sinks");
        expect_near(figure(figures, "cp_idle_vctrl_v"), 0.35, 1e-12, "where it lies");
        expect(figure(figures, "cp_idle_points") == 3, "three idle points");
        expect_near(figure(figures, "cp_leak_na"), 0.6, 1e-9, "largest disabled leakage in nA");
        expect_near(figure(figures, "cp_leak_vctrl_v"), 0.55, 1e-12, "where the leakage lies");
    }
    expect_throws<Error>([&] { idle_figures(read_records(write_file("idle_none.rec", "leak 0.15 1e-10\n"
                                                                    "leak 0.55 1e-10\n"))); },
                         "no idle points");
    expect_throws<Error>([&] { idle_figures(read_records(write_file("idle_short.rec", "idle 0.15 1e-10\n"
                                                                    "idle 0.55 1e-10\n"))); },
                         "no leakage points");
    expect_throws<Error>([&] { idle_figures(read_records(write_file("idle_garbled.rec", "idle 0.15\n"
                                                                    "idle 0.55 1e-10\nleak 0.15 1e-10\n"
                                                                    "leak 0.55 1e-10\n"))); },
                         "an idle line without its current");
    expect_throws<Error>([&] { idle_figures(read_records(write_file("idle_twice.rec", "idle 0.35 1e-10\n"
                                                                    "idle 0.35 2e-10\nleak 0.15 1e-10\n"
                                                                    "leak 0.55 1e-10\n"))); },
                         "one vctrl twice");
    std::string out;
    expect(run({"idle", write_file("idle_cmd.rec", lines)}, &out) == 0 &&
               out.find("cp_idle_na = 13000\n") != std::string::npos,
           "idle command");
    expect(run({"idle", write_file("idle_cmd_empty.rec", "")}, &out) != 0, "idle command on an empty file");
}

void test_worst()
{
    std::string lines = "spe_reset 1 4e-12\nspe_trim 1 -3e-12\nspe_reset 2 -31e-12\nspe_trim 2 -24e-12\n"
                        "spe_reset 3 18e-12\nspe_trim 3 26e-12\ndum_reset 2 -0.044\ndum_trim 3 0.01\n";
    // Both orders of the lines give the same worst
    std::string reversed = reversed_lines(lines);
    for (const std::string& text : {lines, reversed}) {
        Figures worst = worst_phase_error(read_records(write_file("spe.rec", text)));
        expect_near(figure(worst, "spe_reset_ps"), -31.0, 1e-9, "worst at reset, with its sign");
        expect(figure(worst, "spe_reset_seed") == 2, "its seed");
        expect_near(figure(worst, "spe_trim_ps"), 26.0, 1e-9, "worst at the trimmed code");
        expect_near(figure(worst, "spe_ps"), 31.0, 1e-9, "worst magnitude over both");
        expect(figure(worst, "spe_seed") == 2 && figure(worst, "spe_at_trim") == 0, "at reset, seed 2");
        expect_near(figure(worst, "spe_dum_offset_mv"), 44.0, 1e-9, "largest dummy offset");
    }
    expect_throws<Error>([&] { worst_phase_error(read_records(write_file("w1.rec",
                                                                         "spe_reset 1 1e-12\nspe_trim 1 1e-12\n"))); },
                         "one seed");
    expect_throws<Error>([&] { worst_phase_error(read_records(write_file("w2.rec", lines + "spe_reset 1 2e-12\n"))); },
                         "seed twice");
    expect_throws<Error>([&] { worst_phase_error(read_records(write_file("w3.rec", lines + "spe_other 4 2e-12\n"))); },
                         "unknown key");
}

void test_pulse()
{
    std::string records =
        "cycle 0 2.5e-9 -3e-12 1e-17 0\npair 0 0.001 -0.0002\nwidth 0 5.2e-11 5.5e-11\n"
        "cycle 1 6.5e-9 -403e-12 2.96e-14 0\npair 1 0.150 -0.0002\nwidth 1 4.52e-10 5.5e-11\n"
        "cycle 2 1.05e-8 -3e-12 -2e-16 0\npair 2 0.020 -0.0002\nwidth 2 5.2e-11 5.5e-11\n"
        "cycle 3 1.45e-8 -3e-12 1e-17 0\npair 3 0.002 -0.0002\nwidth 3 5.2e-11 5.5e-11\n"
        "cycle 4 1.85e-8 397e-12 -2.95e-14 0\npair 4 0.120 -0.0002\nwidth 4 5.2e-11 4.55e-10\n"
        "cycle 5 2.25e-8 -3e-12 3e-16 0\npair 5 0.010 -0.0002\nwidth 5 5.2e-11 5.5e-11\n"
        "cycle 6 2.65e-8 -3e-12 1e-17 0\npair 6 0.001 -0.0002\nwidth 6 5.2e-11 5.5e-11\n";
    std::string path = write_file("pulse.rec", records);
    Figures figures = pulse_figures(read_records(path), 75e-6, 74e-6, 0, 1, 4, 2);
    expect_near(figure(figures, "pulse_up_width_ps"), 400.0, 1e-6, "UP pulse width");
    expect_near(figure(figures, "pulse_dn_width_ps"), -400.0, 1e-6, "DN pulse width, up less down");
    expect_near(figure(figures, "pulse_dn_charge_fc"), -29.6, 1e-6, "DN pulse's charge at Icp x width");
    // UP: 29.6 fC - 0.2 fC after, less 3 x 0.01 fC of base, against 75 uA x 400 ps = 30 fC
    expect_near(figure(figures, "pulse_excess_up_fc"), 29.6 - 0.2 + 0.01 - 3 * 0.01 - 30.0, 1e-9, "UP excess");
    expect_near(figure(figures, "pulse_excess_dn_fc"), -29.5 + 0.3 + 0.01 - 3 * 0.01 + 29.6, 1e-9, "DN excess");
    expect(figure(figures, "pulse_excess_dn_pct") < 0.0, "DN moves less than Icp x width");
    expect_near(figure(figures, "dum_pulse_mv"), 150.0, 1e-9, "largest dummy offset over both");
    expect_near(figure(figures, "dum_pulse_dn_mv"), 120.0, 1e-9, "largest dummy offset after DN");
    expect_throws<Error>([&] { pulse_figures(read_records(path), 75e-6, 74e-6, 0, 1, 4, 3); },
                         "cycles missing after DN");
    expect_throws<Error>([&] { pulse_figures(read_records(path), 75e-6, 74e-6, 0, 3, 4, 2); }, "no pulse in the cycle");
}

void test_delvtrand()
{
    std::map<std::string, double> taken = {{"n_plain", 5.97e-6}, {"n_delvtrand", 7.16e-6}, {"n_gate", 7.16e-6},
                                           {"p_plain", -4.28e-6}, {"p_delvtrand", -5.12e-6}, {"p_gate", -5.12e-6},
                                           {"dvt_offset", 0.015}};
    Figures figures = delvtrand_figures(taken);
    expect_near(figure(figures, "delvtrand_nmos_gate_ratio"), 1.0, 1e-12, "nmos as a gate shift");
    expect_near(figure(figures, "delvtrand_pmos_shift_pct"), 100.0 * 0.84 / 4.28, 1e-9, "pmos current shift");
    std::map<std::string, double> ignored = taken;
    ignored["n_delvtrand"] = taken["n_plain"];
    expect_throws<Error>([&] { delvtrand_figures(ignored); }, "offset ignored by the model");
    std::map<std::string, double> half = taken;
    half["p_delvtrand"] = -4.70e-6;
    expect_throws<Error>([&] { delvtrand_figures(half); }, "half the shift");
    std::map<std::string, double> missing = taken;
    missing.erase("p_gate");
    expect_throws<Error>([&] { delvtrand_figures(missing); }, "missing value");
}

const std::vector<Test> tests = {
    {"normal source", test_normal_source},
    {"mismatch", test_mismatch},
    {"clocks", test_clocks},
    {"cycles", test_cycles},
    {"zero", test_zero},
    {"gain", test_gain},
    {"ripple", test_ripple},
    {"spur", test_spur},
    {"pump table", test_pump_table},
    {"idle", test_idle},
    {"worst", test_worst},
    {"pulse", test_pulse},
    {"delvtrand", test_delvtrand},
};

}  // namespace

int main()
{
    Scratch scratch("test_pump_XXXXXX");
    return run_all(tests, "test_pump") == 0 ? 0 : 1;
}
