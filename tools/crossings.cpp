// Record of the crossing runs

#include "crossings.hpp"
#include "text.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;

namespace crossings {

namespace {

using text::starts_with;
using text::trim;

double number_of(const std::string& word, const std::string& what, const std::string& path)
{
    const auto value = text::number(word);
    if (!value)
        throw Error(path + ": " + what + " '" + word + "' is not a number");
    return *value;
}

std::vector<std::string> cells_of(const std::string& line)
{
    // Split a table line "| a | b |" into its cells
    std::vector<std::string> cells;
    std::string cell;
    for (std::size_t i = 1; i < line.size(); ++i) {
        if (line[i] == '|') {
            cells.push_back(trim(cell));
            cell.clear();
        } else {
            cell += line[i];
        }
    }
    if (trim(cell) != "")
        cells.clear();
    return cells;
}

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ','))
        if (trim(item) != "")
            items.push_back(trim(item));
    return items;
}

std::string header_of(const std::string& root, const std::string& corner, const std::vector<std::string>& benches)
{
    // Take the corner's header from the first bench that wrote one
    for (const auto& bench : benches) {
        const fs::path runs = fs::path(root) / corner / bench / "run" / "spec" / bench;
        if (!fs::is_directory(runs))
            continue;
        std::vector<fs::path> folders;
        for (const auto& entry : fs::directory_iterator(runs))
            if (fs::is_regular_file(entry.path() / "header.spice"))
                folders.push_back(entry.path());
        std::sort(folders.begin(), folders.end());
        if (!folders.empty())
            return (folders.front() / "header.spice").string();
    }
    return "";
}

std::string format_number(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

}  // namespace

Corner read_header(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot read the corner's header");
    Corner corner;
    bool have_temp = false, have_vdd = false, have_rfac = false, have_cfac = false;
    const std::regex model(R"(7nm_(TT|SS|FF)\.pm)");
    const std::regex param(R"(^\.param +(\w+) *= *(\S+))");
    std::string line;
    while (std::getline(in, line)) {
        std::smatch match;
        if (starts_with(line, ".include") && std::regex_search(line, match, model)) {
            corner.process = match[1].str();
            std::transform(corner.process.begin(), corner.process.end(), corner.process.begin(), ::tolower);
        } else if (starts_with(line, ".temp ")) {
            corner.temp = number_of(trim(line.substr(6)), "temperature", path);
            have_temp = true;
        } else if (std::regex_search(line, match, param)) {
            const double value = number_of(match[2].str(), match[1].str(), path);
            if (match[1] == "vdd") {
                corner.vdd = value;
                have_vdd = true;
            } else if (match[1] == "rfac") {
                corner.rfac = value;
                have_rfac = true;
            } else if (match[1] == "cfac") {
                corner.cfac = value;
                have_cfac = true;
            }
        }
    }
    if (corner.process.empty() || !have_temp || !have_vdd || !have_rfac || !have_cfac)
        throw Error(path + ": the header names no model file, temperature, vdd, rfac or cfac");
    return corner;
}

std::vector<Row> read_table(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot read the table");
    const std::vector<std::string> heads = {"Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"};
    std::string line;
    if (!std::getline(in, line) || cells_of(line) != heads)
        throw Error(path + ": the table's first line is not the sign-off's header");
    if (!std::getline(in, line) || !starts_with(line, "|---"))
        throw Error(path + ": the table has no separator line");
    std::vector<Row> rows;
    while (std::getline(in, line)) {
        if (trim(line) == "")
            continue;
        const auto cells = cells_of(line);
        if (cells.size() != heads.size())
            throw Error(path + ": a line with " + std::to_string(cells.size()) + " cells: " + line);
        Row row{cells[0], cells[1], cells[2], cells[3], cells[4], cells[7]};
        if (!starts_with(row.status, "met") && !starts_with(row.status, "missed") &&
            !starts_with(row.status, "measured") && !starts_with(row.status, "not measured"))
            throw Error(path + ": unknown status '" + row.status + "'");
        rows.push_back(row);
    }
    return rows;
}

Run read_run(const std::string& root, const std::string& corner, const std::string& bench)
{
    const fs::path dir = fs::path(root) / corner / bench;
    Run run;
    run.corner = corner;
    run.bench = bench;
    std::ifstream exit_file(dir / "exit"), seconds_file(dir / "seconds");
    if (!(exit_file >> run.exit_code) || !(seconds_file >> run.seconds))
        throw Error((dir / "exit").string() + ": the run was not made, or left no exit code and time");
    const fs::path table = dir / "run" / "spec" / "table.md";
    if (fs::exists(table))
        run.rows = read_table(table.string());
    else if (run.exit_code == 0)
        throw Error(table.string() + ": the run exited 0 and left no table");
    // Keep the sim log's lines that say why a run gave no value
    std::ifstream log(dir / "sim.log");
    if (!log)
        throw Error((dir / "sim.log").string() + ": no log of the run");
    std::string line;
    while (std::getline(log, line))
        if ((line.find("exited with") != std::string::npos || line.find("not measured") != std::string::npos ||
             starts_with(line, "error")) &&
            run.errors.size() < 3)
            run.errors.push_back(trim(line));
    return run;
}

bool row_missed(const Row& row)
{
    if (row.status.find("(stretch)") != std::string::npos)
        return false;
    return starts_with(row.status, "missed") || starts_with(row.status, "not measured");
}

int misses(const Run& run)
{
    int count = 0;
    for (const auto& row : run.rows)
        count += row_missed(row);
    if (run.exit_code != 0 && count == 0)
        count = 1;
    return count;
}

void write_record(std::ostream& out, const std::string& root, const std::vector<std::string>& corners,
                  const std::vector<std::string>& benches, const std::string& made_from)
{
    std::vector<std::vector<Run>> runs;
    for (const auto& corner : corners) {
        runs.emplace_back();
        for (const auto& bench : benches)
            runs.back().push_back(read_run(root, corner, bench));
    }

    out << "# Crossings\n\n"
        << "Generated by `make crossings`: benches/crossings/run.sh runs the benches and tools/crossings.cpp writes "
           "this page from their tables. Do not edit it by hand. The runs were made from "
        << made_from << ".\n\n"
        << "Each block's shortest bench ran once on the schematic at four corners that the specification's ranges "
           "allow beyond its own three (benches/crossings/crossings.toml): slow devices cold, fast devices hot at "
           "the low supply, and the resistors' and capacitors' spread against the devices'. The rows are the "
           "sign-off's, judged by `signoff sim` at each crossing. A missed row is either mended and kept as a row "
           "or listed in the open items; a bench that failed is a result too and is listed here.\n\n"
        << "| Crossing | Devices | Supply | Temperature | R and C | Benches run | Rows missed or without a value |\n"
        << "|---|---|---|---|---|---|---|\n";
    for (std::size_t i = 0; i < corners.size(); ++i) {
        const std::string header = header_of(root, corners[i], benches);
        int missed = 0;
        for (const auto& run : runs[i])
            missed += misses(run);
        out << "| " << corners[i] << " | ";
        if (header.empty()) {
            out << "no run wrote its header | | | ";
        } else {
            const Corner corner = read_header(header);
            out << corner.process << " | " << format_number(corner.vdd) << " V | " << format_number(corner.temp)
                << " C | R x " << format_number(corner.rfac) << ", C x " << format_number(corner.cfac) << " | ";
        }
        out << runs[i].size() << " | " << missed << " |\n";
    }
    for (std::size_t i = 0; i < corners.size(); ++i) {
        out << "\n## " << corners[i] << "\n\n"
            << "| Bench | Row | Limit | Figure | Unit | Status |\n|---|---|---|---|---|---|\n";
        for (const auto& run : runs[i]) {
            for (const auto& row : run.rows)
                out << "| " << run.bench << " | " << row.about << " | " << row.limit << " | " << row.worst << " | "
                    << row.unit << " | " << row.status << " |\n";
            if (run.rows.empty())
                out << "| " << run.bench << " | (no row) | | | | the bench failed, exit " << run.exit_code << " |\n";
        }
        out << "\n";
        for (const auto& run : runs[i]) {
            out << "- " << run.bench << ": " << run.seconds << " s of wall time, exit " << run.exit_code;
            for (const auto& error : run.errors)
                out << "; " << error;
            out << "\n";
        }
    }
}

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    const std::string usage = "usage: es_crossings ROOT --corners A,B,... --benches X,Y,... --made-from TEXT (writes the "
                              "record of ROOT/CORNER/BENCH runs on stdout; TEXT names the commit they ran on)";
    try {
        std::string root, made_from;
        std::vector<std::string> corners, benches;
        for (std::size_t i = 0; i < args.size(); ++i) {
            if (args[i] == "--made-from" && i + 1 < args.size()) {
                made_from = args[++i];
            } else if ((args[i] == "--corners" || args[i] == "--benches") && i + 1 < args.size()) {
                (args[i] == "--corners" ? corners : benches) = split_list(args[i + 1]);
                ++i;
            } else if (root.empty() && !starts_with(args[i], "--")) {
                root = args[i];
            } else {
                throw Error(usage);
            }
        }
        if (root.empty() || corners.empty() || benches.empty() || made_from.empty())
            throw Error(usage);
        write_record(out, root, corners, benches, made_from);
        int missed = 0;
        for (const auto& corner : corners)
            for (const auto& bench : benches)
                missed += misses(read_run(root, corner, bench));
        err << "crossings: " << corners.size() * benches.size() << " runs, " << missed
            << " rows missed or without a value\n";
        return 0;
    } catch (const Error& error) {
        err << "error: " << error.what() << "\n";
        return 1;
    }
}

}  // namespace crossings
