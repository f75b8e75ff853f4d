// Checks shared by the unit tests

#pragma once

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <type_traits>
#include <vector>

#include <sys/wait.h>

namespace checks {

// Checks that stop a test at its first failure

class Failure : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

inline std::string text_of(double value, int digits = 9)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
    return buffer;
}

inline void expect(bool condition, const std::string& what)
{
    if (!condition)
        throw Failure(what);
}

inline void expect_near(double value, double expected, double tolerance, const std::string& what)
{
    if (!(std::fabs(value - expected) <= tolerance))
        throw Failure(what + ": got " + text_of(value, 12) + ", expected " + text_of(expected, 12) + " +- " +
                      text_of(tolerance, 12));
}

// The action must raise the program's own error type
template <class Error>
void expect_throws(const std::function<void()>& action, const std::string& what)
{
    try {
        action();
    } catch (const Error&) {
        return;
    }
    throw Failure(what + ": no error raised");
}

// Named tests
struct Test {
    const char* name;
    std::function<void()> body;
};

// Run each test and print its result, "program: name passed" or, without a program, "pass  name";
// return the count of failures
template <class Tests>
int run_all(const Tests& tests, const std::string& program = "")
{
    const std::string prefix = program.empty() ? "" : program + ": ";
    int failures = 0;
    for (const auto& test : tests) {
        try {
            test.body();
            if (program.empty())
                std::cout << "pass  " << test.name << std::endl;
            else
                std::cout << prefix << test.name << " passed" << std::endl;
        } catch (const std::exception& error) {
            ++failures;
            if (program.empty())
                std::cout << "FAIL  " << test.name << ": " << error.what() << std::endl;
            else
                std::cout << prefix << test.name << " FAILED: " << error.what() << std::endl;
        }
    }
    size_t count = tests.size();
    if (program.empty())
        std::cout << count - failures << " passed, " << failures << " failed" << std::endl;
    else
        std::cout << prefix << count - failures << " of " << count << " passed" << std::endl;
    return failures;
}

// Files and runs

// The run's scratch folder, made by a Scratch
inline std::string scratch_folder;

// A new scratch folder under the system's temporary folder, removed with the object; the name ends in XXXXXX
class Scratch {
public:
    explicit Scratch(const std::string& name)
    {
        std::string pattern = (std::filesystem::temp_directory_path() / name).string();
        std::vector<char> buffer(pattern.begin(), pattern.end());
        buffer.push_back('\0');
        if (!mkdtemp(buffer.data())) {
            std::cerr << "error: cannot make a scratch folder from " << pattern << "\n";
            std::exit(1);
        }
        scratch_folder = buffer.data();
    }
    ~Scratch() { std::filesystem::remove_all(scratch_folder); }
    Scratch(const Scratch&) = delete;
    Scratch& operator=(const Scratch&) = delete;
};

// Write a file into the scratch folder and give its path
inline std::string write_file(const std::string& name, const std::string& text)
{
    std::string path = scratch_folder + "/" + name;
    std::ofstream file(path);
    file << text;
    if (!file)
        throw Failure("cannot write " + path);
    return path;
}

// A file's whole text, empty when it can't be read
inline std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// Run a program through the shell with its output in base.out and base.err; give its name = number figures with
// its exit status as "exit", and its error output in log
inline std::map<std::string, double> run_program(const std::string& command, const std::string& base, std::string& log)
{
    int status = std::system((command + " > " + base + ".out 2> " + base + ".err").c_str());
    std::map<std::string, double> figures;
    figures["exit"] = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::istringstream lines(read_text(base + ".out"));
    std::string line, figure, equals;
    double value;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        if (fields >> figure >> equals >> value && equals == "=")
            figures[figure] = value;
    }
    log = read_text(base + ".err");
    return figures;
}

// Run a tool's command in process and give its exit code; its figures into out when asked
template <class Command>
int run_tool(Command command, const std::vector<std::string>& args, std::string* out = nullptr)
{
    std::ostringstream output;
    std::ostringstream errors;
    int code = command(args, output, errors);
    if (out)
        *out = output.str();
    return code;
}

// Checks that print and count each result and let the test go on

inline int passed = 0;
inline int failed = 0;

inline void check(bool ok, const std::string& what)
{
    std::cout << (ok ? "  pass: " : "  FAIL: ") << what << "\n";
    (ok ? passed : failed)++;
}

inline void check_near(double value, double expected, double tolerance, const std::string& what)
{
    char text[160];
    std::snprintf(text, sizeof text, " (%.9g, expected %.9g +- %.3g)", value, expected, tolerance);
    check(std::fabs(value - expected) <= tolerance, what + text);
}

inline void check_relative(double value, double expected, double fraction, const std::string& what)
{
    char text[160];
    std::snprintf(text, sizeof text, " (%.9g, expected %.9g within %.2g)", value, expected, fraction);
    check(std::fabs(value - expected) <= std::fabs(expected) * fraction, what + text);
}

// The action must raise the given error type, whose text holds says when says is given
template <class Error>
void check_throws(const std::function<void()>& action, const std::string& what, const std::string& says = "")
{
    try {
        action();
    } catch (const std::exception& error) {
        if constexpr (!std::is_same_v<Error, std::exception>) {
            if (!dynamic_cast<const Error*>(&error)) {
                check(false, what + ": wrong error: " + error.what());
                return;
            }
        }
        bool right = says.empty() || std::string(error.what()).find(says) != std::string::npos;
        check(right, what + " (" + error.what() + ")");
        return;
    }
    check(false, what + ": no error");
}

// Print the counts and give the exit status
inline int report()
{
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

}  // namespace checks
