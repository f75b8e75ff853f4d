// Checks shared by the unit tests

#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>

namespace check {

class Failure : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

inline std::string text_of(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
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
        throw Failure(what + ": got " + text_of(value) + ", expected " + text_of(expected) + " +- " +
                      text_of(tolerance));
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

// Run each named test, print its result, and return the count of failures
struct Test {
    const char* name;
    std::function<void()> body;
};

template <class Tests>
int run_all(const Tests& tests, const char* program)
{
    int failed = 0;
    for (const auto& test : tests) {
        try {
            test.body();
            std::printf("%s: %s passed\n", program, test.name);
        } catch (const std::exception& error) {
            std::printf("%s: %s FAILED: %s\n", program, test.name, error.what());
            ++failed;
        }
    }
    std::printf("%s: %d of %zu tests failed\n", program, failed, tests.size());
    return failed;
}

}  // namespace check
