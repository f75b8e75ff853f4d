// es_crossings tests

#include "check.hpp"
#include "crossings.hpp"

#include <sstream>
#include <string>
#include <vector>

namespace {

using namespace checks;
using crossings::Error;

std::string cases = "tests/cases/crossings";

std::string record(const std::vector<std::string>& corners)
{
    std::ostringstream out;
    crossings::write_record(out, cases + "/root", corners, {"b1", "b2"}, "commit 0000000");
    return out.str();
}

const std::vector<Test> tests = {
    {"header of a slow cold corner, rfac and cfac apart",
     [] {
         const auto corner = crossings::read_header(cases + "/root/c1/b1/run/spec/b1/c1/header.spice");
         expect(corner.process == "ss", "process " + corner.process);
         expect_near(corner.temp, -40, 1e-12, "temperature");
         expect_near(corner.vdd, 0.665, 1e-12, "vdd");
         expect_near(corner.rfac, 1.2, 1e-12, "rfac");
         expect_near(corner.cfac, 0.8, 1e-12, "cfac");
     }},
    {"a header without a temperature or with a garbled vdd fails",
     [] {
         expect_throws<Error>([] { crossings::read_header(cases + "/header_no_temp.spice"); }, "no temperature");
         expect_throws<Error>([] { crossings::read_header(cases + "/header_bad_vdd.spice"); }, "vdd 0.7x");
         expect_throws<Error>([] { crossings::read_header(cases + "/no_such_header.spice"); }, "missing header");
     }},
    {"a met run counts no miss",
     [] {
         const auto run = crossings::read_run(cases + "/root", "c1", "b1");
         expect(run.rows.size() == 2, "two rows");
         expect(run.rows[1].worst == "3" && run.rows[1].unit == "V", "second row's figure and unit");
         expect(crossings::misses(run) == 0, "no miss");
     }},
    {"a failed run without a table counts one miss and keeps its reason",
     [] {
         const auto run = crossings::read_run(cases + "/root", "c1", "b2");
         expect(run.exit_code == 1 && run.rows.empty(), "exit 1, no rows");
         expect(crossings::misses(run) == 1, "one miss");
         expect(run.errors.size() == 1 && run.errors[0].find("no operating point") != std::string::npos,
                "the reason from the log");
     }},
    {"a missed stretch row is no miss, a missed binding row is",
     [] {
         const auto run = crossings::read_run(cases + "/root", "c2", "b1");
         expect(crossings::misses(run) == 1, "one miss of two missed rows");
         expect(crossings::row_missed(run.rows[0]) && !crossings::row_missed(run.rows[1]), "which one");
     }},
    {"a garbled table fails",
     [] {
         expect_throws<Error>([] { crossings::read_table(cases + "/table_seven_cells.md"); }, "seven cells");
         expect_throws<Error>([] { crossings::read_table(cases + "/table_unknown_status.md"); }, "unknown status");
         expect_throws<Error>([] { crossings::read_table(cases + "/table_wrong_header.md"); }, "wrong header");
     }},
    {"a run that was not made fails",
     [] { expect_throws<Error>([] { crossings::read_run(cases + "/root", "c3", "b1"); }, "no run folder"); }},
    {"the record lists each crossing in the order given, with its misses",
     [] {
         for (const auto& order : {std::vector<std::string>{"c1", "c2"}, std::vector<std::string>{"c2", "c1"}}) {
             const std::string text = record(order);
             expect(text.find("| c1 | ss | 0.665 V | -40 C | R x 1.2, C x 0.8 | 2 | 1 |") != std::string::npos,
                    "c1's summary line");
             expect(text.find("| c2 | ff | 0.665 V | 125 C | R x 0.8, C x 1.2 | 2 | 1 |") != std::string::npos,
                    "c2's summary line");
             expect(text.find("## " + order[0]) < text.find("## " + order[1]), "sections in the order given");
             expect(text.find("| b2 | (no row) | | | | the bench failed, exit 1 |") != std::string::npos,
                    "the failed bench's line");
         }
     }},
    {"the command needs its root, corners and benches",
     [] {
         std::ostringstream out, err;
         expect(crossings::run_command({cases + "/root", "--corners", "c1"}, out, err) == 1, "no benches");
         expect(crossings::run_command({cases + "/root", "--corners", "c1,c3", "--benches", "b1"}, out, err) == 1,
                "a corner not run");
         expect(crossings::run_command({cases + "/root", "--corners", "c1,c2", "--benches", "b1,b2"}, out, err) == 1,
                "no commit named");
         expect(crossings::run_command({cases + "/root", "--corners", "c1,c2", "--benches", "b1,b2", "--made-from",
                                        "commit 0000000"},
                                       out, err) == 0,
                "all runs present");
     }},
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 1)
        cases = argv[1];
    return run_all(tests, "test_crossings") == 0 ? 0 : 1;
}
