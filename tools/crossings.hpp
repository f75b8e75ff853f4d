// Record of the crossing runs

#pragma once

#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

namespace crossings {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// The corner that a run simulated, read from the header that sign-off wrote for it
struct Corner {
    std::string process;  // tt, ss or ff, from the model file
    double temp = 0;      // C
    double vdd = 0;       // V
    double rfac = 0;
    double cfac = 0;
};

// One row of a run's table
struct Row {
    std::string about, limit, worst, unit, where, status;
};

// One bench at one crossing
struct Run {
    std::string corner, bench;
    int exit_code = 0;
    int seconds = 0;
    std::vector<Row> rows;
    std::vector<std::string> errors;  // the sim log's lines that say why a run gave no value
};

Corner read_header(const std::string& path);
std::vector<Row> read_table(const std::string& path);
Run read_run(const std::string& root, const std::string& corner, const std::string& bench);

// A row is missed where its status says so, and a run that exited non-zero or gave no row counts as missed
bool row_missed(const Row& row);
int misses(const Run& run);

// made_from names the commit that the runs simulated
void write_record(std::ostream& out, const std::string& root, const std::vector<std::string>& corners,
                  const std::vector<std::string>& benches, const std::string& made_from);

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace crossings
