// Logic bench figures: tests on records with known answers

#include "logic_checks.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

namespace {

using es::ModulusRecord;
using es::SpreadFigures;

const double period = 4e-9;
const double ratio = 20.0;
const size_t block = 256;
const size_t triangle = 8192;
const double unit = 1.0 / 16777216.0;  // 2^-24

int passed = 0;
int failed = 0;

void check(bool condition, const std::string& test, const std::string& what)
{
    if (condition) {
        ++passed;
        return;
    }
    ++failed;
    std::printf("FAIL %s: %s\n", test.c_str(), what.c_str());
}

void check_near(double value, double expected, double tolerance, const std::string& test, const std::string& what)
{
    char text[160];
    std::snprintf(text, sizeof text, "%s: got %.6g, expected %.6g +- %.3g", what.c_str(), value, expected, tolerance);
    check(std::fabs(value - expected) <= tolerance, test, text);
}

void check_throws(const std::function<void()>& run, const std::string& test)
{
    try {
        run();
    } catch (const es::RecordError&) {
        ++passed;
        return;
    }
    ++failed;
    std::printf("FAIL %s: no error\n", test.c_str());
}

// Triangle offset k cycles after it started, in units of N, for a step of `step` 2^-24 a cycle
double offset_at(size_t k, double step)
{
    size_t phase = k % triangle;
    size_t half = triangle / 2;
    double rise = phase <= half ? static_cast<double>(phase) : static_cast<double>(triangle - phase);
    return rise * step * unit;
}

// Moduli from a first-order modulator on N less the offset
// The triangle runs from cycle `on` (starting `start` cycles into its period) and stops at cycle `off`,
// at once or at its next zero.
ModulusRecord record(size_t cycles, size_t on, size_t off, double step, size_t start, bool stop_at_zero)
{
    ModulusRecord moduli;
    double accumulator = 0.0;
    bool running = false;
    for (size_t i = 0; i < cycles; ++i) {
        if (i == on)
            running = true;
        size_t k = i >= on ? i - on + start : 0;
        if (running && i >= off && (!stop_at_zero || k % triangle == 0))
            running = false;
        double n = ratio - (running ? offset_at(k, step) : 0.0);
        double before = std::floor(accumulator);
        accumulator += n;
        moduli.push_back({static_cast<double>(i) * period, static_cast<int>(std::floor(accumulator) - before)});
    }
    return moduli;
}

double time_of(size_t cycle) { return static_cast<double>(cycle) * period; }

// tests

void test_clean_triangle()
{
    std::printf("test: triangle from its zero, 410 a cycle, off at its peak\n");
    size_t on = 2000, off = on + 12288;
    ModulusRecord moduli = record(off + triangle + 4000, on, off, 410.0, 0, true);
    SpreadFigures figures = es::spread_figures(moduli, time_of(on), time_of(off), ratio, block, triangle);

    // 4096 x 410 / 2^24 = 0.10010 of N = 20: 0.5005 %
    check_near(figures.peak_pct, 0.5005, 0.003, "clean", "peak");
    check_near(figures.before_on, ratio, 1e-9, "clean", "mean before spread on");
    check_near(figures.first_on, ratio, 0.01, "clean", "mean after spread on");
    check(figures.largest_step < 0.02, "clean", "largest step " + std::to_string(figures.largest_step));
    check_near(figures.first_off, ratio - 0.1, 0.01, "clean", "mean after spread off");
    check_near(figures.back_s, 4096 * period, 3 * block * period, "clean", "time back to N");
    check_near(figures.tail, ratio, 0.005, "clean", "tail");
}

void test_double_step()
{
    std::printf("test: a step of 820 reads as a 1 %% peak\n");
    size_t on = 2000, off = on + 12288;
    ModulusRecord moduli = record(off + triangle + 4000, on, off, 820.0, 0, true);
    SpreadFigures figures = es::spread_figures(moduli, time_of(on), time_of(off), ratio, block, triangle);
    check_near(figures.peak_pct, 1.001, 0.005, "double", "peak");
}

void test_start_at_peak()
{
    std::printf("test: spread on in the middle of the triangle\n");
    size_t on = 2048, off = on + 12288;
    ModulusRecord moduli = record(off + triangle + 4000, on, off, 410.0, 4096, true);
    SpreadFigures figures = es::spread_figures(moduli, time_of(on), time_of(off), ratio, block, triangle);
    check(std::fabs(figures.first_on - ratio) > 0.05, "start at peak", "no step seen at spread on");
    check(figures.largest_step > 0.04, "start at peak", "largest step " + std::to_string(figures.largest_step));
}

void test_stop_at_once()
{
    std::printf("test: spread off at once, away from the zero\n");
    size_t on = 2000, off = on + 12288;
    ModulusRecord moduli = record(off + triangle + 4000, on, off, 410.0, 0, false);
    SpreadFigures figures = es::spread_figures(moduli, time_of(on), time_of(off), ratio, block, triangle);
    check(ratio - figures.first_off < 0.01, "stop at once", "mean after spread off " +
                                                                 std::to_string(figures.first_off));
    check(figures.largest_step > 0.04, "stop at once", "largest step " + std::to_string(figures.largest_step));
}

void test_steps_both_orders()
{
    std::printf("test: the larger of two steps, in both orders and signs\n");
    for (int order = 0; order < 2; ++order) {
        ModulusRecord moduli;
        for (size_t i = 0; i < 40 * block; ++i) {
            // Shifts of +1 on 1 in 8 cycles (0.125) and -1 on 1 in 4 (0.25), back to 20 between them
            int modulus = 20;
            size_t b = i / block;
            bool first = b >= 10 && b < 15, second = b >= 20 && b < 25;
            if ((order == 0 && first) || (order == 1 && second))
                modulus += i % 8 == 0 ? 1 : 0;
            if ((order == 0 && second) || (order == 1 && first))
                modulus -= i % 4 == 0 ? 1 : 0;
            moduli.push_back({static_cast<double>(i) * period, modulus});
        }
        SpreadFigures figures =
            es::spread_figures(moduli, time_of(5 * block), time_of(25 * block), ratio, block, 8 * block);
        check_near(figures.largest_step, 0.25, 1e-9, order == 0 ? "steps up then down" : "steps down then up",
                   "largest step");
    }
}

void test_bad_records()
{
    std::printf("test: records that cannot give the figures\n");
    ModulusRecord empty;
    check_throws([&] { es::spread_figures(empty, 1e-6, 2e-6, ratio, block, triangle); }, "empty record");

    ModulusRecord moduli = record(30000, 2000, 14288, 410.0, 0, true);
    check_throws([&] { es::spread_figures(moduli, time_of(14288), time_of(2000), ratio, block, triangle); },
                 "off before on");
    check_throws([&] { es::spread_figures(moduli, time_of(25000), time_of(29000), ratio, block, triangle); },
                 "triangle past the record's end");
    check_throws([&] { es::spread_figures(moduli, time_of(100), time_of(14288), ratio, block, triangle); },
                 "no block before spread on");
    check_throws([&] { es::spread_figures(moduli, time_of(2000), time_of(14288), ratio, 0, triangle); },
                 "zero block");

    ModulusRecord shuffled = moduli;
    std::swap(shuffled[5000], shuffled[5001]);
    check_throws([&] { es::spread_figures(shuffled, time_of(2000), time_of(14288), ratio, block, triangle); },
                 "edges out of order");
}

// Divider edges 4 ns apart with 20 ring cycles each, the ring at 5 GHz
es::DividerRecord steady_edges(size_t count)
{
    es::DividerRecord edges;
    for (size_t i = 0; i < count; ++i)
        edges.push_back({static_cast<double>(i) * period, 20, 20.0 * static_cast<double>(i)});
    return edges;
}

// Edge k and every later one moved so that period k runs at (1 + error) of 5 GHz
void skew_period(es::DividerRecord& edges, size_t k, double error)
{
    double shift = period - period / (1.0 + error);
    for (size_t i = k; i < edges.size(); ++i)
        edges[i].time -= shift;
}

void test_drift()
{
    std::printf("test: ring drift over divider periods\n");
    const double target = 5e9;
    es::DividerRecord edges = steady_edges(40);
    check_near(es::worst_drift(edges, 0.5 * period, 30.5 * period, target), 0.0, 1e-12, "drift steady", "drift");

    // One fast period inside the span, then the same outside it on either side
    es::DividerRecord fast = steady_edges(40);
    skew_period(fast, 10, 0.05);
    check_near(es::worst_drift(fast, 0.5 * period, 30.5 * period, target), 0.05, 1e-9, "drift fast", "drift");
    check_near(es::worst_drift(fast, 10.5 * period, 30.5 * period, target), 0.0, 1e-9, "drift before the span",
               "drift");
    check_near(es::worst_drift(fast, 0.5 * period, 9.5 * period, target), 0.0, 1e-9, "drift after the span",
               "drift");

    // A slow and a fast period, in both orders: the larger error is taken
    for (int order = 0; order < 2; ++order) {
        es::DividerRecord mixed = steady_edges(40);
        skew_period(mixed, 8, order == 0 ? -0.03 : 0.05);
        skew_period(mixed, 20, order == 0 ? 0.05 : -0.03);
        check_near(es::worst_drift(mixed, 0.5 * period, 35.0 * period, target), 0.05, 1e-9,
                   order == 0 ? "drift slow then fast" : "drift fast then slow", "drift");
    }

    // A target twice too high reads as half the ring's frequency
    check_near(es::worst_drift(edges, 0.5 * period, 30.5 * period, 2.0 * target), 0.5, 1e-12, "drift target x2",
               "drift");
}

void test_first_modulus()
{
    std::printf("test: first modulus off the old ratio\n");
    es::DividerRecord edges = steady_edges(40);
    edges[3].p = 22;
    edges[25].p = 18;
    edges[26].p = 22;
    check_near(es::first_modulus_off(edges, 10.5 * period, 20), 25.0 * period, 1e-15, "first modulus", "time");
    check_near(es::first_modulus_off(edges, 26.5 * period, 20), -1.0, 0.0, "first modulus none", "time");
}

void test_bad_divider_records()
{
    std::printf("test: divider records that cannot give the figures\n");
    es::DividerRecord empty;
    check_throws([&] { es::worst_drift(empty, 0.0, 1e-6, 5e9); }, "drift empty record");
    check_throws([&] { es::first_modulus_off(empty, 0.0, 20); }, "modulus empty record");

    es::DividerRecord edges = steady_edges(40);
    check_throws([&] { es::worst_drift(edges, 20.0 * period, 10.0 * period, 5e9); }, "drift span reversed");
    check_throws([&] { es::worst_drift(edges, 0.0, 30.0 * period, 0.0); }, "drift zero target");
    check_throws([&] { es::worst_drift(edges, 10.2 * period, 10.8 * period, 5e9); }, "drift no whole period");
    check_throws([&] { es::first_modulus_off(edges, 50.0 * period, 20); }, "modulus record ends before the change");

    es::DividerRecord shuffled = edges;
    std::swap(shuffled[12], shuffled[13]);
    check_throws([&] { es::worst_drift(shuffled, 0.0, 30.0 * period, 5e9); }, "drift edges out of order");
    check_throws([&] { es::first_modulus_off(shuffled, 0.0, 20); }, "modulus edges out of order");
}

// The bench's --case option, on the bench itself

struct BenchRun {
    int exit = -1;
    std::string out;
    std::string err;
};

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// Run the bench with its arguments, each stream to a file
BenchRun run_bench(const std::string& bench, const std::string& name, const std::string& arguments)
{
    std::string base = "build/logic_bench/test/" + name;
    std::string command = bench + " " + arguments + " > " + base + ".out 2> " + base + ".err";
    int status = std::system(command.c_str());
    BenchRun run;
    run.exit = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    run.out = read_text(base + ".out");
    run.err = read_text(base + ".err");
    return run;
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// Names after "cases:" in the usage text
std::vector<std::string> listed_cases(const std::string& err)
{
    std::vector<std::string> names;
    size_t at = err.find("\ncases:");
    if (at == std::string::npos)
        return names;
    std::istringstream line(err.substr(at + 7, err.find('\n', at + 1) - at - 7));
    std::string name;
    while (line >> name)
        names.push_back(name);
    return names;
}

// Cases whose start line the progress shows
std::vector<std::string> started(const std::string& err, const std::vector<std::string>& names)
{
    std::vector<std::string> seen;
    for (const std::string& name : names)
        if (has(err, "logic: case " + name + "\n"))
            seen.push_back(name);
    return seen;
}

void test_case_option(const std::string& bench, const std::string& params)
{
    std::printf("test: the bench's --case option\n");
    if (!std::ifstream(bench).good() || !std::ifstream(params).good()) {
        check(false, "case option", bench + " or " + params + " is missing (make logic-bench)");
        return;
    }
    std::system("mkdir -p build/logic_bench/test");

    // Refuse an unknown name and list the known ones
    BenchRun unknown = run_bench(bench, "unknown", params + " --case no_such_case");
    std::vector<std::string> names = listed_cases(unknown.err);
    check(unknown.exit == 2, "case unknown", "exit " + std::to_string(unknown.exit) + ", expected 2");
    check(has(unknown.err, "no case named 'no_such_case'"), "case unknown", "no message naming the case");
    check(names.size() == 10 && std::find(names.begin(), names.end(), "cycle_slip") != names.end(),
          "case unknown", std::to_string(names.size()) + " names listed, expected 10 with cycle_slip");
    check(!has(unknown.out, "cases_passed") && !has(unknown.err, "logic: case "), "case unknown", "a case ran");

    // Refuse bad arguments
    for (const auto& [name, arguments] : std::vector<std::pair<std::string, std::string>>{
             {"no_name", params + " --case"},
             {"bad_flag", params + " --cases calibration_range"},
             {"extra", params + " --case calibration_range calibration_range"},
             {"empty_name", params + " --case ''"},
             {"no_params", ""}}) {
        BenchRun bad = run_bench(bench, name, arguments);
        check(bad.exit == 2 && listed_cases(bad.err).size() == names.size() && !has(bad.out, "cases_passed"),
              "case " + name, "exit " + std::to_string(bad.exit) + ", expected 2 with the names listed");
    }

    // Run a known case alone
    BenchRun alone = run_bench(bench, "alone", params + " --case calibration_range");
    std::vector<std::string> ran = started(alone.err, names);
    check(alone.exit == 0, "case alone", "exit " + std::to_string(alone.exit) + ", expected 0");
    check(ran.size() == 1 && ran[0] == "calibration_range" && has(alone.err, "logic: case calibration_range passed"),
          "case alone", std::to_string(ran.size()) + " cases started, expected calibration_range alone");
    check(alone.out == "failures = 0\ncases_passed = 1\ncases_run = 1\n", "case alone", "summary: " + alone.out);

    // Fail a case alone: every band five times too slow, so no cold start locks
    std::ifstream in(params);
    std::ostringstream slow;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::string record;
        double band, vctrl, freq;
        if (fields >> record >> band >> vctrl >> freq && record == "vco")
            slow << "vco " << band << " " << vctrl << " " << freq / 5 << "\n";
        else
            slow << line << "\n";
    }
    std::ofstream("build/logic_bench/test/slow.params") << slow.str();
    BenchRun failed_run = run_bench(bench, "failed", "build/logic_bench/test/slow.params --case cold_start");
    ran = started(failed_run.err, names);
    check(failed_run.exit == 1, "case failed", "exit " + std::to_string(failed_run.exit) + ", expected 1");
    check(ran.size() == 1 && ran[0] == "cold_start" && has(failed_run.err, "logic: case cold_start FAILED"),
          "case failed", std::to_string(ran.size()) + " cases started, expected cold_start alone, failed");
    check(has(failed_run.out, "\ncases_passed = 0\ncases_run = 1\n") && !has(failed_run.out, "failures = 0\n"),
          "case failed", "summary: " + failed_run.out);

    // Run every case without the option, a failed one leaving the exit at 0
    BenchRun every = run_bench(bench, "every", "build/logic_bench/test/slow.params");
    check(every.exit == 0 && started(every.err, names).size() == names.size() &&
              has(every.out, "\ncases_run = 10\n") && !has(every.out, "cases_passed = 10\n") &&
              has(every.out, "\ncold_start_lock_us = "),
          "case none", "exit " + std::to_string(every.exit) + ", every case and its figures expected: " + every.out);
}

}  // namespace

int main(int argc, char** argv)
{
    std::string bench = argc > 1 ? argv[1] : "build/bin/es_logic_bench";
    std::string params = argc > 2 ? argv[2] : "tests/cases/model/tt.params";
    test_clean_triangle();
    test_double_step();
    test_start_at_peak();
    test_stop_at_once();
    test_steps_both_orders();
    test_bad_records();
    test_drift();
    test_first_modulus();
    test_bad_divider_records();
    test_case_option(bench, params);

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
