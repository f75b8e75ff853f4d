// Margins at two wire loads

#pragma once

#include <iosfwd>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace margins {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A row of the specification, as the configuration and the files it includes give it
struct Row {
    std::string name, unit, about;
    bool has_min = false, has_max = false;
    double min = 0, max = 0;
    bool stretch = false;
};

// Every [[spec]] row in sign-off's order: the included files' rows first; includes are read from the working folder
std::vector<Row> read_rows(const std::string& config);

// Margin: the figure minus the limit, signed so that a positive margin is met; the nearer bound of a two-sided row
bool has_limit(const Row& row);
double margin(const Row& row, double figure);
double bound(const Row& row, double figure);
std::string limit_text(const Row& row);

// A share of the limit means something unless the limit is zero or the unit is logarithmic (dB, dBc, ...)
bool share_means(const Row& row, double limit);

// Index of the worst of several figures: the least margin, the first of equal ones; a row without limit: the first
std::size_t worst(const Row& row, const std::vector<double>& figures);

// A row's item in a report: a binding row's judgement or a stretch row's note
struct Item {
    bool present = false;
    std::string status;   // pass, fail or error; a stretch row's: met, missed, measured, not measured
    std::string text;     // the value form "V UNIT (LIMITS) at WHERE", or why there is no value
    std::string pending;  // the open item's reason, when one covers the row
};

// The values of one row at one corner and condition, as spec/values.csv holds them
struct Point {
    std::string where;
    std::vector<double> figures;
};

// One sign-off run: its report.json and the spec/values.csv beside it
struct Run {
    std::string folder, name, verdict, version;
    double wires = 0;                                  // the wire factor that the run's name ends in
    std::map<std::string, Item> items;                 // by row
    std::map<std::string, std::vector<Point>> values;  // by row, points in the file's order
    std::map<std::string, std::set<std::string>> netlists;  // by row: schematic, configured or layout
    std::map<std::string, std::string> inputs;         // path and its hash
    std::vector<std::string> not_run;                  // checks that the run left out (--only)
};

Run read_run(const std::string& folder, const std::vector<Row>& rows);

// A row's state in one run
enum class State { met, missed, measured, no_value, not_in_report };

struct Judged {
    State state;
    std::string reason;  // why there is no value, or the report's own words where they add to a miss
    bool open = false;   // an open item covers it
};

// The run's state of a row, after checking that the report and values.csv agree with each other and the limits
Judged judge(const Row& row, const Run& run);

// Counts for the figures on stdout
struct Summary {
    int rows = 0, points = 0;
    int missed_first = 0, missed_second = 0;  // binding rows missed or without a value
    int one_run_only = 0;                     // rows with a value in one run and none in the other
    int shrank = 0;                           // binding rows whose worst margin fell
};

Summary write_report(std::ostream& out, const std::vector<Row>& rows, const Run& first, const Run& second,
                     const std::string& config);

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace margins
