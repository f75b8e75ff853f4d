// Cold-start trace tests, through the Verilated logic

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "commands.hpp"
#include "es_regs.h"
#include "model.hpp"
#include "params.hpp"
#include "trace.hpp"

using namespace es;

namespace {

using namespace checks;

std::string cases;
const std::string work = "build/model/test/trace";

struct Run {
    int status = -1;
    std::map<std::string, double> figures;
    std::string errors;
};

// Run es_model's command line in process; figures read back from its output
Run run(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    Run result;
    result.status = run_command(args, out, err);
    result.errors = err.str();
    std::istringstream lines(out.str());
    std::string name, equals;
    double value;
    while (lines >> name >> equals >> value)
        result.figures[name] = value;
    return result;
}

double figure(const Run& result, const std::string& name)
{
    auto found = result.figures.find(name);
    if (found == result.figures.end()) {
        check(false, "figure " + name + " printed");
        return -1e99;
    }
    return found->second;
}

struct Line {
    double time_us;
    int state;
    std::string name;
    int band, trim, pre, s, en, gate_en, lock;
    double vctrl, freq_ghz, mean_ghz;
};

// Read a trace file; an unparsed line is a failure
std::vector<Line> read_trace(const std::string& path)
{
    std::vector<Line> lines;
    std::ifstream in(path);
    std::string text;
    int bad = 0;
    while (std::getline(in, text)) {
        if (text.empty() || text[0] == '#')
            continue;
        std::istringstream fields(text);
        Line line;
        std::string extra;
        if (!(fields >> line.time_us >> line.state >> line.name >> line.band >> line.trim >> line.pre >> line.s >>
              line.en >> line.gate_en >> line.lock >> line.vctrl >> line.freq_ghz >> line.mean_ghz) ||
            (fields >> extra))
            ++bad;
        else
            lines.push_back(line);
    }
    check(in.eof() && bad == 0 && !lines.empty(), path + " parses (" + std::to_string(lines.size()) + " lines, " +
                                                      std::to_string(bad) + " unparsed)");
    return lines;
}

void test_cold_start()
{
    std::cout << "trace: cold start at N = 20, test parameters\n";
    std::string params_path = cases + "/linear.params";
    std::string path = work + "/n20.txt";
    Run result = run({"trace", params_path, "--ratio", "20", "--out", path});
    check(result.status == 0, "trace runs" + (result.status ? ": " + result.errors : std::string()));
    std::vector<Line> lines = read_trace(path);
    if (lines.size() < 1000)
        return;

    // Lock time and codes as the model's own cold start gives them
    Model model(read_params(params_path));
    Calibration cal = model.cold_start(20.0, 0.0);
    double lock = figure(result, "lock_time_us");
    check_near(lock, cal.lock_time_us, 1e-6, "lock time as Model::cold_start");
    check(figure(result, "band") == cal.band && figure(result, "trim") == cal.trim,
          "band " + std::to_string(cal.band) + ", trim " + std::to_string(cal.trim) + " as Model::cold_start");
    check_near(figure(result, "spread_at_us"), lock + 5.0, 1e-9, "spread requested 5 us after the lock");
    check_near(figure(result, "stop_us"), lock + 5.0 + 2 * 8192 * 4e-3, 1e-6, "stop two triangle periods later");

    // One line a 4 ns reference cycle, from the reset to the stop
    double worst_step = 0.0;
    for (size_t i = 1; i < lines.size(); ++i)
        worst_step = std::max(worst_step, std::fabs(lines[i].time_us - lines[i - 1].time_us - 4e-3));
    check(worst_step < 2e-4, "lines 4 ns apart");
    check(lines.front().time_us < 0.0 && lines.front().state == ES_STATE_RESET, "first line in reset");
    check_near(lines.back().time_us, figure(result, "stop_us"), 4e-2, "last line at the stop time");

    // Flags: lock and gate low before the lock time, lock high from it to the end
    bool early = true, late = true, names = true, ordered = true;
    int highest = 0;
    for (const Line& line : lines) {
        if (line.time_us < lock - 1e-3 && (line.lock || line.gate_en))
            early = false;
        if (line.time_us > lock + 5e-3 && !line.lock)
            late = false;
        if (line.name != state_name(line.state))
            names = false;
        if (line.state < highest)
            ordered = false;
        highest = std::max(highest, line.state);
    }
    check(early, "lock and gate_en low before the lock time");
    check(late, "lock high from the lock time to the end");
    check(names, "state names match their codes");
    check(ordered && lines.back().state == ES_STATE_LOCKED, "states rise from RESET to LOCKED");
    auto seen = [&lines](int state) {
        return std::any_of(lines.begin(), lines.end(), [state](const Line& line) { return line.state == state; });
    };
    check(seen(ES_STATE_SEARCH) && seen(ES_STATE_GAIN) && seen(ES_STATE_WAIT_LOCK), "SEARCH, GAIN, WAIT_LOCK seen");
    check(lines.back().band == cal.band && lines.back().trim == cal.trim && lines.back().en && !lines.back().pre,
          "codes held, pump on, precharge off at the end");

    // Ring frequency: N fref before the spread, 0.5 % below it at the triangle's foot
    double sum = 0.0;
    int count = 0;
    for (const Line& line : lines)
        if (line.time_us > lock + 4.0 && line.time_us < lock + 5.0) {
            sum += line.freq_ghz;
            ++count;
        }
    check_near(count ? sum / count : 0.0, 5.0, 1e-3, "ring at 5 GHz before the spread");
    check_near(figure(result, "locked_freq_ghz"), 5.0, 1e-3, "locked_freq_ghz figure");
    check_near(figure(result, "spread_low_ghz"), 4.975, 2e-3, "triangle foot at 0.995 target");
    check_near(figure(result, "spread_high_ghz"), 5.0, 2e-3, "triangle top at the target");
    check_near(figure(result, "spread_floor_ghz"), 4.975, 1e-9, "spread_floor_ghz figure");
}

// Calibration on a partial characterisation: each run names the next band its search reads, until it locks
void test_partial_calibration()
{
    std::cout << "calibrate: bands added one by one as the search reads them\n";
    std::string params_path = cases + "/linear.params";
    std::string whole;
    {
        std::ifstream in(params_path);
        std::ostringstream text;
        text << in.rdbuf();
        whole = text.str();
    }
    Run full = run({"calibrate", params_path, "--ratio", "20"});
    std::vector<int> kept;
    Run partial;
    for (int round = 0; round < 17; ++round) {
        std::ostringstream text;
        std::istringstream lines(whole);
        for (std::string line; std::getline(lines, line);) {
            std::istringstream words(line);
            std::string key;
            int band = -1;
            words >> key >> band;
            if (key != "vco" || std::find(kept.begin(), kept.end(), band) != kept.end())
                text << line << "\n";
        }
        for (int band = 0; band < 16; ++band)
            if (std::find(kept.begin(), kept.end(), band) == kept.end())
                text << "unmeasured " << band << "\n";
        std::string path = work + "/partial.params";
        std::ofstream(path) << text.str();
        partial = run({"calibrate", path, "--ratio", "20"});
        if (partial.status != 0 || !partial.figures.count("need_band"))
            break;
        int next = static_cast<int>(partial.figures["need_band"]);
        if (std::find(kept.begin(), kept.end(), next) != kept.end()) {
            check(false, "band " + std::to_string(next) + " asked for twice");
            return;
        }
        kept.push_back(next);
    }
    check(partial.status == 0 && !partial.figures.count("need_band"), "the partial calibration ends in a lock");
    check(kept.size() >= 4 && kept.size() <= 6 && kept[0] == 0 && kept[1] == 8,
          std::to_string(kept.size()) + " bands read: band 0 in reset, then the search from band 8");
    check(figure(partial, "band") == figure(full, "band") && figure(partial, "trim") == figure(full, "trim"),
          "the same band and trim as with every band");
    check_near(figure(partial, "vctrl_lock_v"), figure(full, "vctrl_lock_v"), 1e-9, "the same lock vctrl");
}

void test_times()
{
    std::cout << "trace: spread and stop times given\n";
    std::string path = work + "/times.txt";
    Run result = run({"trace", cases + "/linear.params", "--ratio", "18.3", "--spread-at-us", "12", "--stop-us", "14",
                      "--out", path});
    check(result.status == 0, "trace runs" + (result.status ? ": " + result.errors : std::string()));
    std::vector<Line> lines = read_trace(path);
    if (lines.empty())
        return;
    check_near(figure(result, "spread_at_us"), 12.0, 1e-9, "spread at 12 us");
    check_near(lines.back().time_us, 14.0, 4e-2, "last line at 14 us");
    check_near(figure(result, "locked_freq_ghz"), 4.575, 1e-3, "ring at 4.575 GHz for N = 18.3");
}

void test_failures()
{
    std::cout << "trace: bad inputs fail\n";
    std::string params_path = cases + "/linear.params";
    std::string path = work + "/failed.txt";

    // Write a copy of the test parameters with one number garbled
    std::ifstream in(params_path);
    std::ostringstream text;
    text << in.rdbuf();
    std::string garbled = text.str();
    size_t at = garbled.find("vco 1 0.1 ");
    check(at != std::string::npos, "test parameters hold 'vco 1 0.1'");
    if (at != std::string::npos)
        garbled.replace(at, 10, "vco 1 0.1x ");
    std::ofstream(work + "/garbled.params") << garbled;

    struct Case {
        std::vector<std::string> args;
        std::string what;
    };
    std::vector<Case> bad = {
        {{"trace", work + "/missing.params", "--ratio", "20", "--out", path}, "a missing parameter file"},
        {{"trace", work + "/garbled.params", "--ratio", "20", "--out", path}, "a garbled parameter file"},
        {{"trace", params_path, "--ratio", "20"}, "no --out"},
        {{"trace", params_path, "--out", path}, "no --ratio"},
        {{"trace", params_path, "--ratio", "10", "--out", path}, "a ratio below the range"},
        {{"trace", params_path, "--ratio", "20", "--spread-at-us", "5", "--out", path}, "spread before the lock"},
        {{"trace", params_path, "--ratio", "20", "--spread-at-us", "20", "--stop-us", "19", "--out", path},
         "stop before the spread"},
        {{"trace", params_path, "--ratio", "20", "--spread", "0.8", "--stop-us", "17", "--out", path},
         "spread beyond 0.5 %"},
        {{"trace", params_path, "--ratio", "20", "--cycles", "9", "--out", path}, "an unknown option"},
    };
    for (const Case& item : bad) {
        std::filesystem::remove(path);
        Run result = run(item.args);
        check(result.status != 0 && !std::filesystem::exists(path), item.what + " fails, no trace written");
    }
}

void test_no_lock()
{
    std::cout << "trace: no band holds the target\n";

    // Write a copy of the test parameters with every ring at half its frequency
    std::ifstream in(cases + "/linear.params");
    std::ofstream slow(work + "/slow.params");
    std::string text;
    while (std::getline(in, text)) {
        std::istringstream fields(text);
        std::string record;
        int band;
        double vctrl, freq;
        if (fields >> record >> band >> vctrl >> freq && record == "vco")
            slow << "vco " << band << " " << vctrl << " " << freq / 2 << "\n";
        else
            slow << text << "\n";
    }
    slow.close();

    std::string path = work + "/no_lock.txt";
    std::filesystem::remove(path);
    Run result = run({"trace", work + "/slow.params", "--ratio", "20", "--out", path});
    check(result.status != 0 && result.errors.find("no lock") != std::string::npos, "the trace fails with 'no lock'");
    check(std::filesystem::exists(path), "the cycles up to the failure are written");
    std::vector<Line> lines = read_trace(path);
    bool locked = std::any_of(lines.begin(), lines.end(), [](const Line& line) { return line.lock || line.gate_en; });
    check(!locked && lines.back().band == 15, "never locked, search ends at the fastest band");
}

// Lock flag fell after `since`
bool lock_fell(const Model& model, double since)
{
    for (const ControlChange& change : model.changes())
        if (change.time > since && change.previous.lock && !change.present.lock)
            return true;
    return false;
}

void test_retarget()
{
    std::cout << "trace: new targets through the bring-up code, tt parameters\n";
    Model model(read_params(cases + "/tt.params"));
    model.reset();
    es_hw hw = model.hw();
    check(es_bringup(&hw, 5.0e9, 0.0) == ES_OK, "locked at 5 GHz");
    int band = model.loop().controls().band;
    int trim = model.loop().controls().trim;

    // Step 1e-4 inside the band's window: band, trim and lock kept
    double since = model.time();
    es_status kept = es_retarget(&hw, 5.0005e9, 0.0);
    double kept_us = (model.time() - since) * 1e6;
    char text[160];
    std::snprintf(text, sizeof text, "5.0005 GHz: %s after %.2f us, band %d, trim %d", es_status_name(kept), kept_us,
                  model.loop().controls().band, model.loop().controls().trim);
    check(kept == ES_OK && kept_us < 3.0 && !lock_fell(model, since) && model.loop().controls().band == band &&
              model.loop().controls().trim == trim,
          std::string(text) + ": at the first poll, lock held, band and trim kept");

    // Step 10 % out of the window: the gate closes and the logic recalibrates
    since = model.time();
    es_status moved = es_retarget(&hw, 5.499e9, 0.0);
    double moved_us = (model.time() - since) * 1e6;
    std::snprintf(text, sizeof text, "5.499 GHz: %s after %.2f us, band %d to %d", es_status_name(moved), moved_us,
                  band, model.loop().controls().band);
    check(moved == ES_OK && moved_us > 5.0 && moved_us < 25.0 && lock_fell(model, since) &&
              model.loop().controls().band > band,
          std::string(text) + ": lock fell, faster band, lock again within 25 us");

    // Measure the ring at the new target
    double cycles = model.loop().ring_cycles(), start = model.time();
    model.loop().run_for(4e-6);
    double freq = (model.loop().ring_cycles() - cycles) / (model.time() - start);
    check_near(freq / 5.499e9 - 1.0, 0.0, 1e-4, "ring at 5.499 GHz within 100 ppm");
}

}  // namespace

int main(int argc, char** argv)
{
    cases = argc > 1 ? argv[1] : "tests/cases/model";
    std::filesystem::create_directories(work);
    test_cold_start();
    test_partial_calibration();
    test_times();
    test_failures();
    test_no_lock();
    test_retarget();
    return report();
}
