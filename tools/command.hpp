// Command frame of the tools

#pragma once

#include <exception>
#include <ostream>
#include <sstream>
#include <string>
#include <vector>

namespace command {

// A command's name and its function: figures on out, progress on err, an exception when it fails
struct Entry {
    const char* name;
    void (*run)(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
};

struct Frame {
    const char* usage;
    std::vector<Entry> commands;
    const char* program = nullptr;  // when set, a failure reads "program command: error: ..."
    bool quote_unknown = true;      // an unknown command's name in quotes
};

// Run the command named first in args, and print its figures only once it has succeeded.
// Returns 0 when done or for help, 1 when the command fails, 2 for a missing or unknown command.
inline int run(const Frame& frame, const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty()) {
        err << "error: no command given\n" << frame.usage;
        return 2;
    }
    if (args.front() == "-h" || args.front() == "--help") {
        out << frame.usage;
        return 0;
    }

    // Find the command
    const Entry* entry = nullptr;
    for (const Entry& candidate : frame.commands)
        if (args.front() == candidate.name)
            entry = &candidate;
    if (!entry) {
        const std::string quote = frame.quote_unknown ? "'" : "";
        err << "error: unknown command " << quote << args.front() << quote << "\n" << frame.usage;
        return 2;
    }

    // Hold the figures back until the command has succeeded
    std::ostringstream figures;
    try {
        entry->run(args, figures, err);
    } catch (const std::exception& error) {
        if (frame.program)
            err << frame.program << " " << args.front() << ": ";
        err << "error: " << error.what() << "\n";
        return 1;
    }
    out << figures.str();
    return 0;
}

}  // namespace command
