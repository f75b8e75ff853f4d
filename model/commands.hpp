// es_model commands

#pragma once

#include <iosfwd>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace es {

// Positional values and --name value options of one command
struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;

    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    int whole(const std::string& name) const;
    int whole(const std::string& name, int fallback) const;
    bool has(const std::string& name) const { return options.count(name) > 0; }
};

Arguments parse_arguments(const std::vector<std::string>& args, const std::set<std::string>& known);

void print_figure(std::ostream& out, const std::string& name, double value);

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

// Commands that need the Verilated logic; defined with it
int command_calibrate(const Arguments& arguments, std::ostream& out, std::ostream& err);
int command_bench(const Arguments& arguments, std::ostream& out, std::ostream& err);

}  // namespace es
