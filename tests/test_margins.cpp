// es_margins tests

#include "check.hpp"
#include "json.hpp"
#include "margins.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <sstream>
#include <string>
#include <vector>

namespace {

using namespace checks;
using margins::Error;
using margins::State;

std::string cases = "tests/cases/margins";
std::string fixtures = "tests/fixtures/margins";

std::vector<margins::Row> rows()
{
    return margins::read_rows(cases + "/config.toml");
}

const margins::Row& row(const std::vector<margins::Row>& all, const std::string& name)
{
    for (const auto& one : all)
        if (one.name == name)
            return one;
    throw Failure("no row " + name);
}

// A run folder in the scratch folder from a report's and a values table's text
std::string make_run(const std::string& name, const std::string& report, const std::string& values)
{
    std::filesystem::create_directories(scratch_folder + "/" + name + "/spec");
    if (!report.empty())
        write_file(name + "/report.json", report);
    if (!values.empty())
        write_file(name + "/spec/values.csv", values);
    return scratch_folder + "/" + name;
}

// The text with its first `from` replaced by `to`; the test fails when from is not there
std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    const auto at = text.find(from);
    if (at == std::string::npos)
        throw Failure("no '" + from + "' to replace");
    return text.replace(at, from.size(), to);
}

std::string first_report()
{
    return read_text(cases + "/wires1/report.json");
}

std::string first_values()
{
    return read_text(cases + "/wires1/spec/values.csv");
}

std::string second_report()
{
    return read_text(cases + "/wires2/report.json");
}

std::string second_values()
{
    return read_text(cases + "/wires2/spec/values.csv");
}

// The first run with its report or values changed must fail to read or to judge
void expect_refused(const std::string& name, const std::string& report, const std::string& values,
                    const std::string& what)
{
    const auto all = rows();
    const std::string folder = make_run(name, report, values);
    expect_throws<Error>(
        [&] {
            const auto run = margins::read_run(folder, all);
            for (const auto& one : all)
                margins::judge(one, run);
        },
        what);
}

bool holds(const std::string& text, const std::string& line)
{
    return text.find(line) != std::string::npos;
}

const std::vector<Test> tests = {
    {"the JSON reader: nesting, escapes, Python's NaN",
     [] {
         const auto value = json::parse(
             R"( {"a": [1, -2.5e3, true, false, null], "s": "\u00b5\ud83d\ude00\"\\/\n", "n": NaN, "e": {}} )");
         const auto& a = value.at("a").as_array("a");
         expect(a.size() == 5, "five items");
         expect_near(a[1].as_number("a[1]"), -2500, 0, "a number with an exponent");
         expect(a[2].boolean && !a[3].boolean && a[4].kind == json::Value::Kind::null, "true, false, null");
         expect(value.at("s").as_string("s") == "\xc2\xb5\xf0\x9f\x98\x80\"\\/\n", "escapes to UTF-8");
         expect(std::isnan(value.at("n").as_number("n")), "NaN");
         expect(value.at("e").members.empty() && !value.has("x"), "an empty object, a missing key");
         expect_throws<json::Error>([&] { value.at("x"); }, "a missing key");
         expect_throws<json::Error>([&] { value.at("s").as_number("s"); }, "a string read as a number");
     }},
    {"the JSON reader refuses garbled text",
     [] {
         for (const char* text : {R"({"a": 1,})", R"({"a": "b)", R"({"a": 1} x)", R"(["\ud83d"])", R"([01])",
                                  R"({"a" 1})", R"([1 2])", "", R"(["a\q"])", R"([-])"})
             expect_throws<json::Error>([&] { json::parse(text); }, std::string("garbled: ") + text);
         expect_throws<json::Error>([] { json::read_file(cases + "/no_such.json"); }, "a missing file");
     }},
    {"the rows: the included file's first, with limits, units and stretch",
     [] {
         const auto all = rows();
         expect(all.size() == 9, "nine rows, got " + std::to_string(all.size()));
         expect(all.front().name == "f_low" && all.back().name == "late", "included rows first");
         const auto& f_low = row(all, "f_low");
         expect(f_low.has_max && !f_low.has_min && f_low.max == 4 && f_low.unit == "GHz", "f_low at most 4 GHz");
         const auto& overlap = row(all, "overlap");
         expect(overlap.has_min && !overlap.has_max && overlap.min == 10 && overlap.unit == "%", "overlap");
         const auto& lock = row(all, "f_lock");
         expect(lock.has_min && lock.has_max && lock.min == 4.99 && lock.max == 5.01, "two-sided");
         expect(row(all, "spread").stretch && !margins::has_limit(row(all, "spread")), "stretch without limit");
         expect(!row(all, "f_low").stretch && row(all, "jitter_stretch").stretch, "stretch flags");
         expect(row(all, "late").about == "transistors: latest tap, \"half-cycle\" \xc2\xb5", "escapes in about");
         expect(margins::limit_text(lock) == "4.99 to 5.01" && margins::limit_text(f_low) == "at most 4" &&
                    margins::limit_text(overlap) == "at least 10",
                "limit words");
     }},
    {"a garbled or incomplete configuration fails",
     [] {
         const std::string head = "kind = \"models\"\n";
         const std::vector<std::pair<std::string, std::string>> configs = {
             {"no_name.toml", head + "[[spec]]\nmax = 1\n"},
             {"twice.toml", head + "[[spec]]\nname = \"a\"\nmax = 1\n[[spec]]\nname = \"a\"\nmin = 0\n"},
             {"min_above_max.toml", head + "[[spec]]\nname = \"a\"\nmin = 2\nmax = 1\n"},
             {"no_limit.toml", head + "[[spec]]\nname = \"a\"\nunit = \"V\"\n"},
             {"bad_number.toml", head + "[[spec]]\nname = \"a\"\nmax = 1.2.3\n"},
             {"open_bracket.toml", head + "[[spec]]\nname = \"a\"\nmax = 1\nat = {temp = [-40, 125]\n"},
             {"no_include.toml", "include = \"" + scratch_folder + "/none.toml\"\n" + head},
             {"self.toml", "include = \"" + scratch_folder + "/self.toml\"\n" + head},
             {"no_rows.toml", head},
         };
         for (const auto& config : configs) {
             const std::string path = write_file(config.first, config.second);
             expect_throws<Error>([&] { margins::read_rows(path); }, config.first);
         }
         expect_throws<Error>([] { margins::read_rows(cases + "/none.toml"); }, "a missing configuration");
     }},
    {"margins of a max and a min row, signed so that a met row is positive",
     [] {
         const auto all = rows();
         expect_near(margins::margin(row(all, "f_low"), 3.5), 0.5, 1e-12, "max row, met");
         expect_near(margins::margin(row(all, "f_low"), 4.25), -0.25, 1e-12, "max row, missed");
         expect_near(margins::margin(row(all, "overlap"), 30), 20, 1e-12, "min row, met");
         expect_near(margins::margin(row(all, "overlap"), 8), -2, 1e-12, "min row, missed");
         expect_near(margins::margin(row(all, "f_lock"), 5.0025), 0.0075, 1e-12, "two-sided, near the top");
         expect_near(margins::bound(row(all, "f_lock"), 5.0025), 5.01, 0, "the top binds");
         expect_near(margins::margin(row(all, "f_lock"), 4.995), 0.005, 1e-12, "two-sided, near the bottom");
         expect_near(margins::bound(row(all, "f_lock"), 4.995), 4.99, 0, "the bottom binds");
         expect(margins::share_means(row(all, "f_low"), 4), "a share of 4 GHz");
         expect(!margins::share_means(row(all, "spur"), -32), "no share of a dBc limit");
         expect(!margins::share_means(row(all, "stops"), 0), "no share of a zero limit");
         expect_throws<Error>([&] { margins::margin(row(all, "spread"), 3.9); }, "no margin without a limit");
     }},
    {"the worst of unequal values, in either order",
     [] {
         const auto all = rows();
         expect(margins::worst(row(all, "f_low"), {3.7, 3.6}) == 0, "max row, worst first");
         expect(margins::worst(row(all, "f_low"), {3.6, 3.9}) == 1, "max row, worst last");
         expect(margins::worst(row(all, "overlap"), {40, 30}) == 1, "min row, worst last");
         expect(margins::worst(row(all, "overlap"), {22, 35}) == 0, "min row, worst first");
         expect(margins::worst(row(all, "f_lock"), {5.0, 4.994, 5.005}) == 1, "two-sided, the bottom");
         expect(margins::worst(row(all, "f_lock"), {5.0, 5.006, 4.995}) == 1, "two-sided, the top");
         expect(margins::worst(row(all, "f_low"), {3.6, 3.6}) == 0, "equal values: the first");
         expect_throws<Error>([&] { margins::worst(row(all, "f_low"), {}); }, "no values");
     }},
    {"each run's rows judged: met, missed, open, no value, stretch",
     [] {
         const auto all = rows();
         const auto first = margins::read_run(cases + "/wires1", all);
         const auto second = margins::read_run(cases + "/wires2", all);
         expect(first.name == "fixture-wires1" && first.wires == 1 && second.wires == 2, "names and wire factors");
         expect(first.values.at("f_low").size() == 2 && first.values.at("f_low")[1].figures.size() == 2,
                "two points, two values at the second");
         for (const auto& one : all)
             if (!one.stretch)
                 expect(margins::judge(one, first).state == State::met, one.name + " met at one wire load");
         expect(margins::judge(row(all, "jitter_stretch"), first).state == State::missed, "stretch missed");
         expect(margins::judge(row(all, "spread"), first).state == State::measured, "measured, no limit");
         expect(margins::judge(row(all, "f_low"), second).state == State::met, "f_low met at two");
         expect(margins::judge(row(all, "overlap"), second).state == State::missed, "overlap missed at two");
         const auto stops = margins::judge(row(all, "stops"), second);
         expect(stops.state == State::missed && stops.open, "stops missed, open item");
         const auto gone = margins::judge(row(all, "gone"), second);
         expect(gone.state == State::no_value && holds(gone.reason, "div_margin = number"), "gone: no value, why");
     }},
    {"the report: known margins at every point, misses and a row with a value in one run only",
     [] {
         const auto all = rows();
         const auto first = margins::read_run(cases + "/wires1", all);
         const auto second = margins::read_run(cases + "/wires2", all);
         std::ostringstream out;
         const auto summary = margins::write_report(out, all, first, second, "config.toml");
         const std::string text = out.str();
         expect(summary.rows == 9 && summary.points == 11, "9 rows at 11 points");
         expect(summary.missed_first == 0 && summary.missed_second == 3, "misses: 0 and 3");
         expect(summary.one_run_only == 1 && summary.shrank == 5, "one run only: 1, shrank: 5");
         const std::vector<std::string> lines = {
             "Generated by `make margins`",
             "| fixture-wires1 | 1x | " + cases + "/wires1/report.json | PASS | none | 0.9 |",
             "| fixture-wires2 | 2x | " + cases + "/wires2/report.json | FAIL | faults, goals | 0.9 |",
             "- configured: a bench that simulates none of the listed cells\n"
             "- schematic: the hand-written netlists with estimated wire loads, nothing extracted\n\nThe margin",
             "differ in 2 files: circuits/wires_x1.sp (1x only), circuits/wires_x2.sp (2x only).",
             "| f_low | tt temp=-40 | at most 4 | GHz | 3.5 | +0.5 | +12.5 % | 3.8 | +0.2 | +5 % | -0.3 |",
             "| f_low | tt temp=125 | at most 4 | GHz | 3.7 (worst of 2) | +0.3 | +7.5 % | 3.9 (worst of 2) | +0.1 | "
             "+2.5 % | -0.2 |",
             "| overlap | tt | at least 10 | % | 30 (worst of 2) | +20 | +200 % | 22 (worst of 2) | +12 | +120 % | -8 |",
             "| overlap | ss | at least 10 | % | 25 | +15 | +150 % | 8 | -2 **missed** | -20 % | -17 (now missed) |",
             "| spur | tt | at most -32 | dBc | -90 | +58 |  | -80 | +48 |  | -10 |",
             "| stops | tt | at most 0 | points | 0 | 0 |  | 1 | -1 **missed** |  | -1 (now missed) |",
             "| f_lock | tt | 4.99 to 5.01 | GHz | 5.0025 | +0.0075 | +0.15 % | 4.995 | +0.005 | +0.1 % | -0.0025 |",
             "| gone | tt | at least 1.1 | ratio | 2.2 | +1.1 | +100 % | no value |  |  | **value at 1x only** |",
             "| jitter_stretch (stretch) | tt | at most 4 | ps | 4.5 | -0.5 **missed** | -12.5 % | 4.2 | -0.2 "
             "**missed** | -5 % | +0.3 |",
             "| spread (stretch) | tt | no limit | ps | 3.9 | no limit |  | 3.7 | no limit |  | no limit |",
             "| late | tt | at most 0.7 | cycle | 0.6 | +0.1 | +14.3 % | 0.55 | +0.15 | +21.4 % | +0.05 |",
             "| overlap | met | **missed** |",
             "| stops | met | **missed**, open item |",
             "| gone | met | **no value** |",
             "- gone at 2x: 1 of 1 runs gave no value",
             "| overlap | at least 10 | % | 25 (ss) | +15 | 8 (ss) | -2 **missed** | -17 (now missed) | met | "
             "**missed** | schematic | transistors: least band overlap |",
             "| f_low | at most 4 | GHz | 3.7 (tt temp=125) | +0.3 | 3.9 (tt temp=125) | +0.1 | -0.2 | met | met | "
             "schematic | transistors: lowest frequency, band 0 at V_hi |",
             "| gone | at least 1.1 | ratio | 2.2 (tt) | +1.1 | no value |  | **value at 1x only** | met | **no value** | "
             "configured | model: divider margin |",
             "output frequency \\| locked |",
         };
         for (const auto& line : lines)
             expect(holds(text, line), "the report holds: " + line + "\n--- report ---\n" + text);
         expect(!holds(text, "old_row"), "a stale open item is no row");
     }},
    {"the runs' data swapped: the moves turn over and the value stands at the larger load only",
     [] {
         const auto all = rows();
         const auto first = margins::read_run(
             make_run("swapped1",
                      replaced(replaced(second_report(), "fixture-wires2", "fixture-wires1"), "wires_x2", "wires_x1"),
                      second_values()),
             all);
         const auto second = margins::read_run(
             make_run("swapped2",
                      replaced(replaced(first_report(), "fixture-wires1", "fixture-wires2"), "wires_x1", "wires_x2"),
                      first_values()),
             all);
         std::ostringstream out;
         const auto summary = margins::write_report(out, all, first, second, "config.toml");
         const std::string text = out.str();
         expect(summary.missed_first == 3 && summary.missed_second == 0 && summary.shrank == 1,
                "misses 3 and 0, one margin shrank");
         for (const std::string line : {
                  "| f_low | tt temp=-40 | at most 4 | GHz | 3.8 | +0.2 | +5 % | 3.5 | +0.5 | +12.5 % | +0.3 |",
                  "| overlap | ss | at least 10 | % | 8 | -2 **missed** | -20 % | 25 | +15 | +150 % | +17 (now met) |",
                  "| gone | tt | at least 1.1 | ratio | no value |  |  | 2.2 | +1.1 | +100 % | **value at 2x only** |",
                  "| gone | **no value** | met |",
                  "- gone at 1x: 1 of 1 runs gave no value",
              })
             expect(holds(text, line), "the report holds: " + line + "\n--- report ---\n" + text);
     }},
    {"values as Python's csv module writes them: CRLF line ends, a quoted field",
     [] {
         const auto all = rows();
         std::string values;
         for (char c : replaced(first_values(), "late,tt,", "late,\"tt, \"\"x\"\"\","))
             values += c == '\n' ? std::string("\r\n") : std::string(1, c);
         const auto run = margins::read_run(make_run("crlf", first_report(), values), all);
         expect(run.values.at("late").size() == 1 && run.values.at("late")[0].where == "tt, \"x\"", "quoted where");
         expect_near(run.values.at("late")[0].figures.at(0), 0.6, 0, "late's value");
         expect(run.values.at("f_low")[1].where == "tt temp=125", "no carriage return in a field");
     }},
    {"a whole run's report as sign-off wrote it, against the project's configuration",
     [] {
         // The clean-clone run of commit 2b5e730 at one wire load, its report and values.csv as written
         const auto all = margins::read_rows("signoff/euphony.toml");
         const auto run = margins::read_run(fixtures + "/euphony-wires1", all);
         expect(run.name == "euphony-wires1" && run.wires == 1 && run.verdict == "OPEN", "name, factor, verdict");
         expect(run.values.at("osc_low").size() == 6 && run.values.at("power").size() == 1, "points of two rows");
         // rows that the configuration holds and the fixture's run predates
         const std::vector<std::string> later = {"band_carry", "cp_idle", "synth_setup"};
         int absent = 0;
         for (const auto& one : all) {
             const auto judged = margins::judge(one, run);
             if (std::find(later.begin(), later.end(), one.name) != later.end()) {
                 expect(judged.state == State::not_in_report, one.name + ": added later, not in the report");
                 ++absent;
             } else if (one.name.rfind("flow_", 0) == 0)
                 expect(judged.state == State::no_value && judged.open, one.name + ": no value, open item");
             else if (one.name == "static_phase_error")
                 expect(judged.state == State::missed, "the stretch row of the static phase error missed");
             else if (one.name == "jitter_spread")
                 expect(judged.state == State::measured, "jitter with spread measured, no limit");
             else
                 expect(judged.state == State::met, one.name + " met");
         }
         const auto& osc_low = row(all, "osc_low");
         const auto& figures = run.values.at("osc_low")[5].figures;
         expect(run.values.at("osc_low")[5].where == "ff temp=125", "osc_low's sixth point");
         expect_near(margins::margin(osc_low, figures[0]), 4.37 - 4.25271013, 1e-12, "osc_low's worst margin");
         expect_near(margins::margin(row(all, "lf_low_level"), run.values.at("lf_low_level")[0].figures[0]),
                     0.2264687 - 0.22, 1e-12, "V_lo's worst margin");

         // Compare the run with itself under the doubled wire load's name: nothing moves
         const auto copy = margins::read_run(
             make_run("euphony-wires2",
                      replaced(replaced(read_text(fixtures + "/euphony-wires1/report.json"), "\"euphony-wires1\"",
                                        "\"euphony-wires2\""),
                               "wires_x1.sp", "wires_x2.sp"),
                      read_text(fixtures + "/euphony-wires1/spec/values.csv")),
             all);
         std::ostringstream out;
         const auto summary = margins::write_report(out, all, run, copy, "signoff/euphony.toml");
         expect(summary.missed_first == 3 + absent && summary.missed_second == 3 + absent && summary.shrank == 0 &&
                    summary.one_run_only == 0,
                "the three flow rows and the rows added later missed in both, nothing shrank");
         expect(holds(out.str(), "| osc_low | ff temp=125 | at most 4.37 | GHz | 4.2527 | +0.11729 | +2.68 % | 4.2527 | "
                                 "+0.11729 | +2.68 % | 0 |"),
                "osc_low at ff, 125 C");
     }},
    {"a garbled report, a missing report or values table fail",
     [] {
         const auto all = rows();
         expect_throws<Error>([&] { margins::read_run(cases + "/garbled", all); }, "a cut report");
         expect_throws<Error>([&] { margins::read_run(cases + "/none", all); }, "no run folder");
         expect_refused("no_values", first_report(), "", "no values.csv");
         expect_refused("no_report", "", first_values(), "no report.json");
         expect_refused("bad_value", first_report(), replaced(first_values(), "3.5,GHz", "3.5x,GHz"),
                        "a value that is no number");
         expect_refused("nan_value", first_report(), replaced(first_values(), "3.5,GHz", "nan,GHz"), "a NaN");
         expect_refused("bad_header", first_report(), replaced(first_values(), "row,where", "row,place"),
                        "a wrong header");
         expect_refused("short_line", first_report(), replaced(first_values(), ",schematic\nspur", "\nspur"),
                        "four fields");
         expect_refused("other_unit", first_report(), replaced(first_values(), "3.5,GHz", "3.5,MHz"),
                        "a unit that is not the row's");
         expect_refused("unknown_row", first_report(), first_values() + "other,tt,1.0,V,schematic\n",
                        "a row that the configuration lacks");
         expect_refused("no_spec", replaced(first_report(), "\"spec\": {", "\"spex\": {"), first_values(),
                        "a report without the spec check");
         expect_refused("left_out", replaced(first_report(), "\"not_run\": []", "\"not_run\": [\"spec\"]"),
                        first_values(), "a run that left the rows out");
         expect_refused("check_broke",
                        replaced(first_report(), "{\"name\": \"f_low\", \"status\": \"pass\"",
                                 "{\"name\": \"run\", \"status\": \"error\", \"text\": \"crash\"}, "
                                 "{\"name\": \"f_low\", \"status\": \"pass\""),
                        first_values(), "a spec check that could not run");
         expect_refused("other_wires", replaced(first_report(), "wires_x1.sp", "wires_x2.sp"), first_values(),
                        "a run named for one wire load and simulated with another");
         expect_refused("no_factor", replaced(first_report(), "fixture-wires1", "fixture"), first_values(),
                        "a name without its wire factor");
         expect_refused("status", replaced(first_report(), "\"status\": \"pass\", \"text\": \"-90",
                                           "\"status\": \"maybe\", \"text\": \"-90"),
                        first_values(), "an unknown status");
     }},
    {"a report that disagrees with its values, its limits or itself fails",
     [] {
         const std::string report = first_report(), values = first_values();
         expect_refused("said_missed", replaced(report, "\"status\": \"pass\", \"text\": \"25 %",
                                                "\"status\": \"fail\", \"text\": \"25 %"),
                        values, "a met row said missed");
         expect_refused("sign",
                        replaced(report, "25 % (at least 10) at ss; 3 values from 25 to 40",
                                 "5 % (at least 10) at ss; 3 values from 5 to 40"),
                        replaced(values, "overlap,ss,25.0", "overlap,ss,5.0"),
                        "values past the limit that the report calls met");
         expect_refused("other_worst", replaced(report, "3.7 GHz (at most 4)", "3.6 GHz (at most 4)"), values,
                        "another worst figure");
         expect_refused("other_limit", replaced(report, "3.7 GHz (at most 4)", "3.7 GHz (at most 4.5)"), values,
                        "another limit");
         expect_refused("no_value_passed", report, replaced(values, "gone,tt,2.2,ratio,configured\n", ""),
                        "a passed row without values");
         expect_refused("values_unjudged", replaced(report, "\"name\": \"late\"", "\"name\": \"pending/late\""),
                        values, "values of a row that the report never judged");
         expect_refused("stretch_as_binding", replaced(report, "\"name\": \"late\"", "\"name\": \"spread\""),
                        values, "a stretch row judged as binding");
         expect_refused("stretch_status", replaced(report, "jitter_stretch, missed", "jitter_stretch, met"), values,
                        "a stretch row's status against its values");
     }},
    {"the command: two runs in order, each argument needed",
     [] {
         const std::string one = cases + "/wires1", two = cases + "/wires2", config = cases + "/config.toml";
         const std::string output = scratch_folder + "/margins.md";
         std::string out;
         expect(run_tool(margins::run_command, {"write", two, one, "--config", config, "--out", output}) == 1,
                "runs in the wrong order");
         expect(run_tool(margins::run_command, {"write", one, two, "--config", config}) == 1, "no --out");
         expect(run_tool(margins::run_command, {"write", one, "--config", config, "--out", output}) == 1,
                "one run");
         expect(run_tool(margins::run_command, {"write", one, cases + "/garbled", "--config", config, "--out",
                                                output}) == 1,
                "a garbled run");
         expect(!std::filesystem::exists(output), "nothing written by a failed command");
         expect(run_tool(margins::run_command, {"margins"}) == 2, "an unknown command");
         expect(run_tool(margins::run_command, {"write", one, two, "--config", config, "--out", output}, &out) == 0,
                "both runs");
         expect(holds(out, "missed_second = 3\n") && holds(out, "one_run_only = 1\n") && holds(out, "rows = 9\n"),
                "figures: " + out);
         expect(holds(read_text(output), "## Every corner and condition"), "the report written");
     }},
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 1)
        cases = argv[1];
    if (argc > 2)
        fixtures = argv[2];
    Scratch scratch("test_margins_XXXXXX");
    return run_all(tests, "test_margins") == 0 ? 0 : 1;
}
