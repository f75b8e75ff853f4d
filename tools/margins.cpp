// Margins at two wire loads

#include "margins.hpp"
#include "text.hpp"

#include "command.hpp"
#include "json.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;

namespace margins {

namespace {

using text::starts_with;
using text::trim;

std::string text_of(double value, int digits = 5)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
    return buffer;
}

std::string signed_text(double value, int digits = 5)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%+.*g", digits, value);
    return buffer;
}

// A whole number, or an Error that says what and where
double number_of(const std::string& word, const std::string& what)
{
    const auto value = text::number(word);
    if (!value)
        throw Error(what + ": '" + word + "' is not a finite number");
    return *value;
}

bool close(double a, double b, double relative)
{
    return std::fabs(a - b) <= relative * std::max(std::fabs(a), std::fabs(b));
}

std::string cell(const std::string& text)
{
    // Keep a table cell on its line and its bars out of the table's
    std::string out;
    for (char c : text) {
        if (c == '|')
            out += "\\|";
        else if (c == '\n' || c == '\r')
            out += ' ';
        else
            out += c;
    }
    return out;
}

// Configuration

struct Statement {
    std::string text;
    int line;
};

// Split TOML text into statements: comments dropped, an array or inline table joined over its lines
std::vector<Statement> statements_of(const std::string& text, const std::string& path)
{
    std::vector<Statement> found;
    std::string current;
    int line = 1, start = 1, depth = 0;
    char quote = 0;
    for (std::size_t i = 0; i < text.size(); ++i) {
        const char c = text[i];
        if (quote) {
            if (c == '\n')
                throw Error(path + ":" + std::to_string(line) + ": a string runs past the end of its line");
            current += c;
            if (c == '\\' && quote == '"' && i + 1 < text.size())
                current += text[++i];
            else if (c == quote)
                quote = 0;
            continue;
        }
        if (c == '"' || c == '\'') {
            if (text.compare(i, 3, std::string(3, c)) == 0)
                throw Error(path + ":" + std::to_string(line) + ": multi-line strings are not read here");
            quote = c;
            current += c;
        } else if (c == '#') {
            while (i + 1 < text.size() && text[i + 1] != '\n')
                ++i;
        } else if (c == '\n') {
            ++line;
            if (depth == 0) {
                if (trim(current) != "")
                    found.push_back({trim(current), start});
                current.clear();
                start = line;
            } else {
                current += ' ';
            }
        } else {
            if (c == '[' || c == '{')
                ++depth;
            if (c == ']' || c == '}')
                --depth;
            if (depth < 0)
                throw Error(path + ":" + std::to_string(line) + ": a closing bracket without its opening one");
            current += c;
        }
    }
    if (quote || depth != 0)
        throw Error(path + ": the file ends inside a string or a bracket");
    if (trim(current) != "")
        found.push_back({trim(current), start});
    return found;
}

// A TOML string, basic or literal, that fills the whole text
std::string toml_string(const std::string& text, const std::string& where)
{
    if (text.size() < 2 || (text.front() != '"' && text.front() != '\'') || text.back() != text.front())
        throw Error(where + ": " + text + " is not a string");
    const std::string body = text.substr(1, text.size() - 2);
    if (text.front() == '\'') {
        if (body.find('\'') != std::string::npos)
            throw Error(where + ": " + text + " is not one string");
        return body;
    }
    std::string out;
    for (std::size_t i = 0; i < body.size(); ++i) {
        if (body[i] == '"')
            throw Error(where + ": " + text + " is not one string");
        if (body[i] != '\\') {
            out += body[i];
            continue;
        }
        if (++i >= body.size())
            throw Error(where + ": " + text + " ends in a lone backslash");
        switch (body[i]) {
        case '"': out += '"'; break;
        case '\\': out += '\\'; break;
        case 'n': out += '\n'; break;
        case 't': out += '\t'; break;
        case 'r': out += '\r'; break;
        case 'b': out += '\b'; break;
        case 'f': out += '\f'; break;
        case 'u': {
            // Write a \uXXXX escape as UTF-8; the rows' words hold no other
            const std::string hex = body.substr(i + 1, 4);
            if (hex.size() != 4 || hex.find_first_not_of("0123456789abcdefABCDEF") != std::string::npos)
                throw Error(where + ": a garbled \\u escape in " + text);
            const unsigned code = static_cast<unsigned>(std::stoul(hex, nullptr, 16));
            i += 4;
            if (code < 0x80) {
                out += static_cast<char>(code);
            } else if (code < 0x800) {
                out += static_cast<char>(0xc0 | (code >> 6));
                out += static_cast<char>(0x80 | (code & 0x3f));
            } else {
                out += static_cast<char>(0xe0 | (code >> 12));
                out += static_cast<char>(0x80 | ((code >> 6) & 0x3f));
                out += static_cast<char>(0x80 | (code & 0x3f));
            }
            break;
        }
        default: throw Error(where + ": an escape that is not read here in " + text);
        }
    }
    return out;
}

// A TOML number: underscores between digits are dropped, inf and nan are no limit
double toml_number(const std::string& text, const std::string& where)
{
    std::string digits;
    for (std::size_t i = 0; i < text.size(); ++i)
        if (text[i] != '_')
            digits += text[i];
    if (digits.find_first_of("xob") != std::string::npos)
        throw Error(where + ": " + text + " is not a decimal number");
    return number_of(digits, where);
}

bool toml_bool(const std::string& text, const std::string& where)
{
    if (text == "true")
        return true;
    if (text == "false")
        return false;
    throw Error(where + ": " + text + " is not true or false");
}

// The strings of an include: one string or an array of them
std::vector<std::string> toml_strings(const std::string& text, const std::string& where)
{
    if (text.empty() || text.front() != '[')
        return {toml_string(text, where)};
    if (text.back() != ']')
        throw Error(where + ": " + text + " is not an array of strings");
    std::vector<std::string> out;
    std::string body = trim(text.substr(1, text.size() - 2)), part;
    char quote = 0;
    for (std::size_t i = 0; i <= body.size(); ++i) {
        const char c = i < body.size() ? body[i] : ',';
        if (quote) {
            part += c;
            if (c == '\\' && quote == '"' && i + 1 < body.size())
                part += body[++i];
            else if (c == quote)
                quote = 0;
        } else if (c == ',') {
            if (trim(part) != "")
                out.push_back(toml_string(trim(part), where));
            else if (i < body.size())
                throw Error(where + ": an empty entry in " + text);
            part.clear();
        } else {
            if (c == '"' || c == '\'')
                quote = c;
            part += c;
        }
    }
    return out;
}

void read_config(const fs::path& path, std::vector<fs::path>& open, std::vector<fs::path>& read,
                 std::vector<Row>& rows)
{
    const fs::path whole = fs::absolute(path).lexically_normal();
    if (std::find(open.begin(), open.end(), whole) != open.end())
        throw Error(path.string() + " includes itself");
    if (std::find(read.begin(), read.end(), whole) != read.end())
        return;
    read.push_back(whole);
    std::ifstream in(path);
    if (!in)
        throw Error(path.string() + ": cannot read the configuration");
    std::ostringstream text;
    text << in.rdbuf();

    std::vector<std::string> includes;
    std::vector<Row> own;
    std::string table;
    bool any_header = false;
    for (const auto& statement : statements_of(text.str(), path.string())) {
        const std::string where = path.string() + ":" + std::to_string(statement.line);
        const std::string& line = statement.text;
        // Open a table or an array of tables
        if (line.front() == '[') {
            const bool array = starts_with(line, "[[");
            const std::size_t width = array ? 2 : 1;
            if (line.size() < 2 * width + 1 || line.compare(line.size() - width, width, std::string(width, ']')) != 0)
                throw Error(where + ": a garbled table header " + line);
            table = trim(line.substr(width, line.size() - 2 * width));
            any_header = true;
            if (array && table == "spec")
                own.emplace_back();
            else if (table == "spec")
                throw Error(where + ": [spec] must be an array of tables, [[spec]]");
            continue;
        }
        // Read a key and its value
        std::size_t equals = line.find('=');
        if (equals == std::string::npos)
            throw Error(where + ": no '=' in " + line);
        std::string key = trim(line.substr(0, equals));
        const std::string value = trim(line.substr(equals + 1));
        if (key.size() >= 2 && (key.front() == '"' || key.front() == '\''))
            key = toml_string(key, where);
        if (!any_header && key == "include") {
            for (const auto& name : toml_strings(value, where)) {
                if (name.find('$') != std::string::npos)
                    throw Error(where + ": an include with a variable is not read here: " + name);
                includes.push_back(name);
            }
        } else if (!any_header && starts_with(key, "spec")) {
            throw Error(where + ": rows are read only as [[spec]] tables");
        } else if (table == "spec") {
            Row& row = own.back();
            if (key == "name")
                row.name = toml_string(value, where);
            else if (key == "unit")
                row.unit = toml_string(value, where);
            else if (key == "about")
                row.about = toml_string(value, where);
            else if (key == "min")
                row.min = toml_number(value, where), row.has_min = true;
            else if (key == "max")
                row.max = toml_number(value, where), row.has_max = true;
            else if (key == "stretch")
                row.stretch = toml_bool(value, where);
        }
    }

    // Take the included rows first, as sign-off does
    open.push_back(whole);
    for (const auto& name : includes)
        read_config(name, open, read, rows);
    open.pop_back();
    for (const auto& row : own) {
        const std::string where = path.string() + ": the [[spec]] row '" + row.name + "'";
        if (row.name.empty())
            throw Error(path.string() + ": a [[spec]] row without a name");
        if (!has_limit(row) && !row.stretch)
            throw Error(where + " has no min or max and is not a stretch row");
        if (row.has_min && row.has_max && row.min > row.max)
            throw Error(where + " has its min above its max");
        for (const auto& other : rows)
            if (other.name == row.name)
                throw Error(where + " is named twice");
        rows.push_back(row);
    }
}

// Reports

// Split one CSV record as Python's csv module writes it
std::vector<std::string> csv_fields(const std::string& line, const std::string& where)
{
    std::vector<std::string> fields(1);
    bool quoted = false;
    for (std::size_t i = 0; i < line.size(); ++i) {
        const char c = line[i];
        if (quoted) {
            if (c == '"' && i + 1 < line.size() && line[i + 1] == '"')
                fields.back() += '"', ++i;
            else if (c == '"')
                quoted = false;
            else
                fields.back() += c;
        } else if (c == '"' && fields.back().empty()) {
            quoted = true;
        } else if (c == ',') {
            fields.emplace_back();
        } else if (c != '\r') {
            fields.back() += c;
        }
    }
    if (quoted)
        throw Error(where + ": a quoted field that is never closed");
    return fields;
}

const Row* row_named(const std::vector<Row>& rows, const std::string& name)
{
    for (const auto& row : rows)
        if (row.name == name)
            return &row;
    return nullptr;
}

void read_values(const std::string& path, const std::vector<Row>& rows, Run& run)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot read the run's values");
    std::string line;
    if (!std::getline(in, line) || csv_fields(line, path) != std::vector<std::string>{"row", "where", "value", "unit", "netlist"})
        throw Error(path + ": the first line is not sign-off's header row,where,value,unit,netlist");
    int number = 1;
    while (std::getline(in, line)) {
        const std::string where = path + ":" + std::to_string(++number);
        if (trim(line) == "")
            continue;
        const auto fields = csv_fields(line, where);
        if (fields.size() != 5)
            throw Error(where + ": " + std::to_string(fields.size()) + " fields where there are 5");
        const Row* row = row_named(rows, fields[0]);
        if (!row)
            throw Error(where + ": the row '" + fields[0] + "' is not in the configuration");
        if (fields[3] != row->unit)
            throw Error(where + ": the row " + row->name + " in '" + fields[3] + "', the configuration's unit is '" +
                        row->unit + "'");
        if (fields[4] != "schematic" && fields[4] != "configured" && fields[4] != "layout")
            throw Error(where + ": an unknown netlist '" + fields[4] + "'");
        if (trim(fields[1]) == "")
            throw Error(where + ": a value without its corner");
        const double value = number_of(fields[2], where + ": " + row->name);
        run.netlists[row->name].insert(fields[4]);
        auto& points = run.values[row->name];
        auto point = std::find_if(points.begin(), points.end(), [&](const Point& p) { return p.where == fields[1]; });
        if (point == points.end())
            points.push_back({fields[1], {value}});
        else
            point->figures.push_back(value);
    }
}

// A stretch row's note: "stretch row NAME, STATUS: TEXT"
bool stretch_note(const std::string& note, std::string& name, Item& item)
{
    static const std::regex form(R"(^stretch row ([\w][\w.+-]*), ([^:]+): ([\s\S]*)$)");
    std::smatch match;
    if (!std::regex_match(note, match, form))
        return false;
    name = match[1].str();
    std::string status = match[2].str();
    const std::string schematic = " on the schematic";
    if (status.size() > schematic.size() && status.compare(status.size() - schematic.size(), schematic.size(), schematic) == 0)
        status.resize(status.size() - schematic.size());
    item.present = true;
    item.status = status;
    item.text = match[3].str();
    return true;
}

// The value form of a judged row's text: "V UNIT (LIMITS) at WHERE"
struct ValueForm {
    bool found = false;
    double value = 0;
    std::string limits;
};

ValueForm value_form(const std::string& text)
{
    static const std::regex form(
        R"(^(\S+)(?: [^()]*?)? \((at least \S+, at most \S+|at least \S+|at most \S+|no limit)\) at [\s\S]+$)");
    std::smatch match;
    ValueForm found;
    if (!std::regex_match(text, match, form))
        return found;
    try {
        found.value = number_of(match[1].str(), "");
    } catch (const Error&) {
        return found;
    }
    found.found = true;
    found.limits = match[2].str();
    return found;
}

// The report's limits in the configuration's: the same bounds to the seven digits that sign-off prints
bool same_limits(const Row& row, const std::string& limits)
{
    static const std::regex bound(R"(at (least|most) (\S+?)(,|$))");
    bool has_min = false, has_max = false;
    double min = 0, max = 0;
    for (std::sregex_iterator it(limits.begin(), limits.end(), bound), end; it != end; ++it) {
        const double value = number_of((*it)[2].str(), "a limit");
        if ((*it)[1] == "least")
            has_min = true, min = value;
        else
            has_max = true, max = value;
    }
    return has_min == row.has_min && has_max == row.has_max && (!has_min || close(min, row.min, 1e-6)) &&
           (!has_max || close(max, row.max, 1e-6));
}

std::vector<double> all_figures(const std::vector<Point>& points)
{
    std::vector<double> figures;
    for (const auto& point : points)
        figures.insert(figures.end(), point.figures.begin(), point.figures.end());
    return figures;
}

std::string factor_text(double wires)
{
    return text_of(wires, 4) + "x";
}

// One point's figure, margin and share in a run, as table cells
struct Cells {
    std::string figure = "no value", margin, share;
    bool valued = false;
    double worst = 0, margin_value = 0;
};

Cells cells_of(const Row& row, const std::vector<double>& figures)
{
    Cells cells;
    if (figures.empty())
        return cells;
    cells.valued = true;
    cells.worst = figures[worst(row, figures)];
    cells.figure = text_of(cells.worst);
    if (figures.size() > 1) {
        const auto range = std::minmax_element(figures.begin(), figures.end());
        cells.figure += has_limit(row) ? " (worst of " + std::to_string(figures.size()) + ")"
                                       : " (" + text_of(*range.first) + " to " + text_of(*range.second) + ")";
    }
    if (!has_limit(row)) {
        cells.margin = "no limit";
        return cells;
    }
    cells.margin_value = margin(row, cells.worst);
    cells.margin = cells.margin_value == 0 ? "0" : signed_text(cells.margin_value);
    const double limit = bound(row, cells.worst);
    if (share_means(row, limit))
        cells.share = signed_text(100 * cells.margin_value / std::fabs(limit), 3) + " %";
    if (cells.margin_value < 0)
        cells.margin += " **missed**";
    return cells;
}

std::string moved_text(const Row& row, const Cells& first, const Cells& second, const std::string& one,
                       const std::string& two)
{
    if (!first.valued && !second.valued)
        return "no value in either run";
    if (!second.valued)
        return "**value at " + one + " only**";
    if (!first.valued)
        return "**value at " + two + " only**";
    if (!has_limit(row))
        return "no limit";
    const double move = second.margin_value - first.margin_value;
    std::string text = move == 0 ? "0" : signed_text(move, 3);
    if (first.margin_value >= 0 && second.margin_value < 0)
        text += " (now missed)";
    if (first.margin_value < 0 && second.margin_value >= 0)
        text += " (now met)";
    return text;
}

std::string state_text(const Judged& judged)
{
    std::string text;
    switch (judged.state) {
    case State::met: text = "met"; break;
    case State::missed: text = "**missed**"; break;
    case State::measured: text = "measured"; break;
    case State::no_value: text = "**no value**"; break;
    case State::not_in_report: text = "**not in the report**"; break;
    }
    return text + (judged.open ? ", open item" : "");
}

bool row_missed(const Row& row, const Judged& judged)
{
    return !row.stretch && judged.state != State::met;
}

// The netlist words of a row's values in both runs
std::string netlist_text(const Row& row, const Run& first, const Run& second)
{
    std::set<std::string> words;
    for (const Run* run : {&first, &second})
        if (run->netlists.count(row.name))
            words.insert(run->netlists.at(row.name).begin(), run->netlists.at(row.name).end());
    std::string text;
    for (const auto& word : words)
        text += (text.empty() ? "" : ", ") + word;
    return text.empty() ? "none" : text;
}

// The run's worst point of a row: its figure, margin and where
struct Worst {
    Cells cells;
    std::string where;
};

Worst worst_point(const Row& row, const Run& run)
{
    Worst found;
    const auto points = run.values.find(row.name);
    if (points == run.values.end())
        return found;
    std::vector<double> figures;
    std::vector<std::string> wheres;
    for (const auto& point : points->second)
        for (double figure : point.figures)
            figures.push_back(figure), wheres.push_back(point.where);
    if (figures.empty())
        return found;
    found.cells = cells_of(row, {figures[worst(row, figures)]});
    found.where = wheres[worst(row, figures)];
    return found;
}

Run read_report(const std::string& folder, const std::vector<Row>& rows);

void command_write(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

const char* usage =
    "usage: es_margins COMMAND ...\n"
    "  write RUN1 RUN2 --config CONFIG --out FILE\n"
    "        margins of every [[spec]] row of CONFIG at every corner and condition in two sign-off runs\n"
    "        (RUN: a run's folder, with report.json and spec/values.csv), the second with the larger wire load;\n"
    "        writes the Markdown report to FILE\n";

}  // namespace

std::vector<Row> read_rows(const std::string& config)
{
    std::vector<fs::path> open, read;
    std::vector<Row> rows;
    read_config(config, open, read, rows);
    if (rows.empty())
        throw Error(config + ": the configuration holds no [[spec]] row");
    return rows;
}

bool has_limit(const Row& row)
{
    return row.has_min || row.has_max;
}

double margin(const Row& row, double figure)
{
    if (!has_limit(row))
        throw Error("the row " + row.name + " has no limit, so no margin");
    if (row.has_min && row.has_max)
        return std::min(figure - row.min, row.max - figure);
    return row.has_min ? figure - row.min : row.max - figure;
}

double bound(const Row& row, double figure)
{
    if (!has_limit(row))
        throw Error("the row " + row.name + " has no limit");
    if (row.has_min && row.has_max)
        return figure - row.min <= row.max - figure ? row.min : row.max;
    return row.has_min ? row.min : row.max;
}

std::string limit_text(const Row& row)
{
    if (row.has_min && row.has_max)
        return text_of(row.min, 7) + " to " + text_of(row.max, 7);
    if (row.has_min)
        return "at least " + text_of(row.min, 7);
    if (row.has_max)
        return "at most " + text_of(row.max, 7);
    return "no limit";
}

bool share_means(const Row& row, double limit)
{
    std::string unit = row.unit;
    std::transform(unit.begin(), unit.end(), unit.begin(), ::tolower);
    return limit != 0 && !starts_with(unit, "db");
}

std::size_t worst(const Row& row, const std::vector<double>& figures)
{
    if (figures.empty())
        throw Error("the row " + row.name + " has no figure to pick its worst from");
    std::size_t found = 0;
    if (!has_limit(row))
        return found;
    for (std::size_t i = 1; i < figures.size(); ++i)
        if (margin(row, figures[i]) < margin(row, figures[found]))
            found = i;
    return found;
}

Run read_run(const std::string& folder, const std::vector<Row>& rows)
{
    const std::string path = (fs::path(folder) / "report.json").string();
    try {
        return read_report(folder, rows);
    } catch (const json::Error& error) {
        // Name the file once: the reader names it where it could not read or parse it
        const std::string what = error.what();
        throw Error(starts_with(what, path) ? what : path + ": " + what);
    }
}

namespace {

Run read_report(const std::string& folder, const std::vector<Row>& rows)
{
    const std::string path = (fs::path(folder) / "report.json").string();
    const json::Value report = json::read_file(path);
    Run run;
    run.folder = folder;
    run.name = report.at("name").as_string("the run's name");
    run.verdict = report.at("verdict").as_string("the verdict");
    run.version = report.at("version").as_string("the version");
    if (report.has("early"))
        throw Error(path + ": an early run judges no rows");

    // Read the wire factor from the name that the configuration gives each run
    static const std::regex factor(R"(wires([0-9]+(\.[0-9]+)?)$)");
    std::smatch match;
    if (!std::regex_search(run.name, match, factor))
        throw Error(path + ": the run's name '" + run.name + "' does not end in its wire factor (wiresN)");
    run.wires = std::stod(match[1].str());

    // Refuse a run that left the rows out or could not judge them
    for (const auto& entry : report.at("not_run").as_array("not_run")) {
        const std::string name = entry.as_string("a name in not_run");
        if (name == "spec")
            throw Error(path + ": the run left the spec check out (--only)");
        run.not_run.push_back(name);
    }
    const json::Value& checks = report.at("checks");
    if (!checks.has("spec"))
        throw Error(path + ": the report holds no spec check");
    const json::Value& spec = checks.at("spec");
    if (spec.at("status").as_string("the spec check's status") == "n/a")
        throw Error(path + ": the spec check judged nothing");

    // Take each binding row's item
    for (const auto& entry : spec.at("items").as_array("the spec check's items")) {
        const std::string name = entry.at("name").as_string("an item's name");
        Item item;
        item.present = true;
        item.status = entry.at("status").as_string("the status of item " + name);
        item.text = entry.at("text").as_string("the text of item " + name);
        if (entry.has("pending"))
            item.pending = entry.at("pending").as_string("the open item of " + name);
        if (item.status != "pass" && item.status != "fail" && item.status != "error")
            throw Error(path + ": item " + name + " has an unknown status '" + item.status + "'");
        if (name == "run")
            throw Error(path + ": the spec check could not run: " + item.text);
        if (starts_with(name, "pending/") || name == "corners")
            continue;
        const Row* row = row_named(rows, name);
        if (!row)
            throw Error(path + ": the item '" + name + "' is no row of the configuration");
        if (row->stretch)
            throw Error(path + ": the stretch row " + name + " was judged as binding");
        if (run.items.count(name))
            throw Error(path + ": the row " + name + " was judged twice");
        run.items[name] = item;
    }

    // Take each stretch row's note
    for (const auto& note : spec.at("notes").as_array("the spec check's notes")) {
        std::string name;
        Item item;
        if (!stretch_note(note.as_string("a note"), name, item))
            continue;
        const Row* row = row_named(rows, name);
        if (!row)
            throw Error(path + ": the stretch row '" + name + "' is no row of the configuration");
        if (!row->stretch)
            throw Error(path + ": the binding row " + name + " is noted as a stretch row");
        if (run.items.count(name))
            throw Error(path + ": the stretch row " + name + " is noted twice");
        if (item.status != "met" && item.status != "missed" && item.status != "measured" &&
            item.status != "not measured")
            throw Error(path + ": the stretch row " + name + " has an unknown status '" + item.status + "'");
        run.items[name] = item;
    }

    // Keep the inputs, to compare the two runs, and check the wire file against the name
    static const std::regex wire_file(R"((^|/)wires_x([0-9]+(\.[0-9]+)?)\.sp$)");
    if (report.has("inputs"))
        for (const auto& member : report.at("inputs").members) {
            run.inputs[member.first] = member.second.as_string("the hash of input " + member.first);
            if (std::regex_search(member.first, match, wire_file) && std::stod(match[2].str()) != run.wires)
                throw Error(path + ": the run " + run.name + " was simulated with " + member.first);
        }

    read_values((fs::path(folder) / "spec" / "values.csv").string(), rows, run);
    return run;
}

}  // namespace

Judged judge(const Row& row, const Run& run)
{
    const std::string where = run.name + ", row " + row.name;
    const auto found = run.items.find(row.name);
    const auto points = run.values.find(row.name);
    const bool valued = points != run.values.end() && !points->second.empty();
    if (found == run.items.end()) {
        if (valued)
            throw Error(where + ": values.csv holds values that the report never judged");
        return {State::not_in_report, "the report has no item for this row", false};
    }
    const Item& item = found->second;
    Judged judged{State::no_value, item.text, !item.pending.empty()};
    const ValueForm form = value_form(item.text);

    if (!valued) {
        if (form.found)
            throw Error(where + ": the report gives it a value, and values.csv holds none");
        if (item.status == "pass" || (row.stretch && item.status != "not measured"))
            throw Error(where + ": the report says " + item.status + " with no value");
        return judged;
    }

    // Check the report's worst figure, limits and verdict against values.csv and the configuration
    const auto figures = all_figures(points->second);
    const double worst_figure = figures[worst(row, figures)];
    if (!form.found) {
        if (row.stretch || item.status == "pass")
            throw Error(where + ": the report's words hold no value, and values.csv holds " +
                        std::to_string(figures.size()));
        judged.state = State::missed;
        return judged;
    }
    if (!close(form.value, worst_figure, 1e-6))
        throw Error(where + ": the report's worst is " + text_of(form.value, 7) + ", values.csv's is " +
                    text_of(worst_figure, 7));
    if (!same_limits(row, form.limits))
        throw Error(where + ": the run judged it against " + form.limits + ", the configuration says " +
                    limit_text(row));
    judged.reason.clear();
    if (!has_limit(row)) {
        if (item.status != "measured")
            throw Error(where + ": a row without limit is " + item.status);
        judged.state = State::measured;
        return judged;
    }
    const bool met = margin(row, worst_figure) >= 0;
    const bool said_met = item.status == "pass" || item.status == "met";
    if (met != said_met)
        throw Error(where + ": the report says " + item.status + ", and the worst margin of values.csv is " +
                    signed_text(margin(row, worst_figure)));
    judged.state = met ? State::met : State::missed;
    return judged;
}

Summary write_report(std::ostream& out, const std::vector<Row>& rows, const Run& first, const Run& second,
                     const std::string& config)
{
    const std::string one = factor_text(first.wires), two = factor_text(second.wires);
    Summary summary;
    summary.rows = static_cast<int>(rows.size());
    std::vector<Judged> judged_first, judged_second;
    for (const auto& row : rows) {
        judged_first.push_back(judge(row, first));
        judged_second.push_back(judge(row, second));
    }

    // Compare the runs' inputs
    std::vector<std::string> differ;
    for (const auto& input : first.inputs) {
        const auto other = second.inputs.find(input.first);
        if (other == second.inputs.end())
            differ.push_back(input.first + " (" + one + " only)");
        else if (other->second != input.second)
            differ.push_back(input.first + " (changed)");
    }
    for (const auto& input : second.inputs)
        if (!first.inputs.count(input.first))
            differ.push_back(input.first + " (" + two + " only)");

    out << "# Margins at " << one << " and " << two << " the wire load\n\n"
        << "Generated by `make margins` (build/bin/es_margins, tools/margins.cpp) from the reports of two sign-off "
           "runs of "
        << config << ". Do not edit it by hand.\n\n"
        << "| Run | Wire load | Report | Verdict | Checks not run | signoff |\n|---|---|---|---|---|---|\n";
    for (const Run* run : {&first, &second}) {
        std::string left_out;
        for (const auto& name : run->not_run)
            left_out += (left_out.empty() ? "" : ", ") + name;
        out << "| " << run->name << " | " << factor_text(run->wires) << " | "
            << (fs::path(run->folder) / "report.json").string() << " | " << run->verdict << " | "
            << (left_out.empty() ? "none" : left_out) << " | " << run->version << " |\n";
    }
    out << "\n";
    if (first.inputs.empty() || second.inputs.empty()) {
        out << "A report lists no inputs, so nothing shows that the runs differ only in the wire load.\n\n";
    } else {
        out << "The runs' inputs differ in " << differ.size() << " files";
        for (std::size_t i = 0; i < differ.size(); ++i)
            out << (i ? ", " : ": ") << differ[i];
        out << ".\n\n";
    }
    // Say what each netlist word of the values means
    std::set<std::string> words;
    for (const Run* run : {&first, &second})
        for (const auto& row : run->netlists)
            words.insert(row.second.begin(), row.second.end());
    const std::map<std::string, std::string> meaning = {
        {"schematic", "the hand-written netlists with estimated wire loads, nothing extracted"},
        {"configured", "a bench that simulates none of the listed cells"},
        {"layout", "netlists extracted from a layout"},
    };
    out << "Every figure is the sign-off's, from the run's spec/values.csv. A row's description says whether "
           "the figure is the model's or the transistors', and its netlist is the sign-off's word for what its "
           "bench simulated:\n\n";
    for (const auto& word : words)
        out << "- " << word << ": " << meaning.at(word) << "\n";
    if (words.empty())
        out << "- none: no row has a value in either run\n";
    out << "\nThe margin is the figure less the limit, signed so that a positive margin is met, in the row's "
           "unit. A two-sided row's margin is taken from its nearer bound. The share is the margin over that bound, where the bound is not zero "
           "and the unit is not in dB. Moved is the margin at "
        << two << " less the margin at " << one
        << ", so a negative move is margin that the larger wire load took. Where a bench prints a figure "
           "several times at one point, the worst counts.\n\n";

    // Count what moved
    int binding = 0, stretch = 0;
    std::vector<std::string> flagged;
    for (std::size_t i = 0; i < rows.size(); ++i) {
        const Row& row = rows[i];
        (row.stretch ? stretch : binding)++;
        const bool valued_first = first.values.count(row.name), valued_second = second.values.count(row.name);
        summary.one_run_only += valued_first != valued_second;
        summary.missed_first += row_missed(row, judged_first[i]);
        summary.missed_second += row_missed(row, judged_second[i]);
        if (!row.stretch && valued_first && valued_second &&
            worst_point(row, second).cells.margin_value < worst_point(row, first).cells.margin_value)
            summary.shrank++;
        if (row_missed(row, judged_first[i]) || row_missed(row, judged_second[i]) || valued_first != valued_second)
            flagged.push_back("| " + row.name + " | " + state_text(judged_first[i]) + " | " +
                              state_text(judged_second[i]) + " |");
    }
    for (const auto& row : rows) {
        std::set<std::string> wheres;
        for (const Run* run : {&first, &second})
            if (run->values.count(row.name))
                for (const auto& point : run->values.at(row.name))
                    wheres.insert(point.where);
        summary.points += static_cast<int>(std::max<std::size_t>(wheres.size(), 1));
    }
    out << rows.size() << " rows (" << binding << " binding, " << stretch << " stretch). Binding rows missed or "
        << "without a value: " << summary.missed_first << " at " << one << ", " << summary.missed_second << " at "
        << two << ". Rows with a value in one run only: " << summary.one_run_only
        << ". Binding rows whose worst margin shrank: " << summary.shrank << ".\n\n";

    out << "## Rows missed in either run\n\n";
    if (flagged.empty())
        out << "None.\n";
    else
        out << "| Row | " << one << " | " << two << " |\n|---|---|---|\n";
    for (const auto& line : flagged)
        out << line << "\n";

    // Write each row's worst point
    out << "\n## Each row at its worst point\n\n"
        << "| Row | Limit | Unit | Worst at " << one << " | Margin | Worst at " << two << " | Margin | Moved | "
        << one << " | " << two << " | Netlist | Description |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (std::size_t i = 0; i < rows.size(); ++i) {
        const Row& row = rows[i];
        const Worst worst_first = worst_point(row, first), worst_second = worst_point(row, second);
        const auto figure = [](const Worst& found) {
            return found.cells.valued ? found.cells.figure + " (" + found.where + ")" : std::string("no value");
        };
        out << "| " << row.name << (row.stretch ? " (stretch)" : "") << " | " << limit_text(row) << " | "
            << cell(row.unit) << " | " << cell(figure(worst_first)) << " | " << worst_first.cells.margin << " | "
            << cell(figure(worst_second)) << " | " << worst_second.cells.margin << " | "
            << moved_text(row, worst_first.cells, worst_second.cells, one, two) << " | "
            << state_text(judged_first[i]) << " | " << state_text(judged_second[i]) << " | "
            << netlist_text(row, first, second) << " | " << cell(row.about) << " |\n";
    }

    // Write every point of every row
    out << "\n## Every corner and condition\n\n"
        << "| Row | Where | Limit | Unit | " << one << " | Margin | Share | " << two
        << " | Margin | Share | Moved |\n|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& row : rows) {
        std::vector<std::string> wheres;
        for (const Run* run : {&first, &second})
            if (run->values.count(row.name))
                for (const auto& point : run->values.at(row.name))
                    if (std::find(wheres.begin(), wheres.end(), point.where) == wheres.end())
                        wheres.push_back(point.where);
        const auto figures_at = [&](const Run& run, const std::string& where) {
            if (run.values.count(row.name))
                for (const auto& point : run.values.at(row.name))
                    if (point.where == where)
                        return point.figures;
            return std::vector<double>();
        };
        if (wheres.empty())
            wheres.push_back("");
        for (const auto& where : wheres) {
            const Cells at_first = cells_of(row, figures_at(first, where));
            const Cells at_second = cells_of(row, figures_at(second, where));
            out << "| " << row.name << (row.stretch ? " (stretch)" : "") << " | "
                << (where.empty() ? "none" : cell(where)) << " | " << limit_text(row) << " | " << cell(row.unit)
                << " | " << at_first.figure << " | " << at_first.margin << " | " << at_first.share << " | "
                << at_second.figure << " | " << at_second.margin << " | " << at_second.share << " | "
                << moved_text(row, at_first, at_second, one, two) << " |\n";
        }
    }

    // Say why each row without a value has none
    out << "\n## Reasons the reports give\n\n"
        << "Why a row has no value, or a miss that the report explains in words of its own.\n\n";
    bool any = false;
    for (std::size_t i = 0; i < rows.size(); ++i)
        for (const auto& pair : {std::make_pair(&judged_first[i], one), std::make_pair(&judged_second[i], two)})
            if (pair.first->state == State::no_value || pair.first->state == State::not_in_report ||
                (pair.first->state == State::missed && !pair.first->reason.empty())) {
                out << "- " << rows[i].name << " at " << pair.second << ": " << cell(pair.first->reason) << "\n";
                any = true;
            }
    if (!any)
        out << "None.\n";
    return summary;
}

namespace {

void command_write(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    std::vector<std::string> folders;
    std::string config, output;
    for (std::size_t i = 1; i < args.size(); ++i) {
        if (args[i] == "--config" && i + 1 < args.size())
            config = args[++i];
        else if (args[i] == "--out" && i + 1 < args.size())
            output = args[++i];
        else if (!starts_with(args[i], "--"))
            folders.push_back(args[i]);
        else
            throw Error("unknown option " + args[i] + "\n" + usage);
    }
    if (folders.size() != 2 || config.empty() || output.empty())
        throw Error(std::string("write needs two run folders, --config and --out\n") + usage);

    // Read the rows, then both runs
    const std::vector<Row> rows = read_rows(config);
    err << "es_margins: " << rows.size() << " rows in " << config << "\n";
    const Run first = read_run(folders[0], rows);
    const Run second = read_run(folders[1], rows);
    if (!(first.wires < second.wires))
        throw Error("the first run (" + first.name + ") must have the smaller wire load, the second (" +
                    second.name + ") the larger");
    err << "es_margins: " << first.name << " (" << first.verdict << ") and " << second.name << " ("
        << second.verdict << ")\n";

    // Write the report whole, only once every row is read and judged
    std::ostringstream text;
    const Summary summary = write_report(text, rows, first, second, config);
    std::ofstream file(output);
    file << text.str();
    if (!file.flush())
        throw Error("cannot write " + output);
    err << "es_margins: wrote " << output << "\n";

    out << "rows = " << summary.rows << "\n"
        << "points = " << summary.points << "\n"
        << "missed_first = " << summary.missed_first << "\n"
        << "missed_second = " << summary.missed_second << "\n"
        << "one_run_only = " << summary.one_run_only << "\n"
        << "shrank = " << summary.shrank << "\n";
}

}  // namespace

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    static const command::Frame frame = {
        usage,
        {
            {"write", command_write},
        },
        "es_margins",
    };
    return command::run(frame, args, out, err);
}

}  // namespace margins
