// JSON reader

#pragma once

#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace json {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One value; an object keeps its members in the order written
struct Value {
    enum class Kind { null, boolean, number, string, array, object };

    Kind kind = Kind::null;
    bool boolean = false;
    double number = 0;
    std::string text;
    std::vector<Value> items;
    std::vector<std::pair<std::string, Value>> members;

    bool has(const std::string& key) const;
    // The member under key, or an Error that names the key
    const Value& at(const std::string& key) const;
    // The value as a string, a number or an array, or an Error that says what was found
    const std::string& as_string(const std::string& what) const;
    double as_number(const std::string& what) const;
    const std::vector<Value>& as_array(const std::string& what) const;
};

// The whole text as one value: strict JSON, with NaN and Infinity as Python writes them
Value parse(const std::string& text);

// A file's value; a missing or garbled file is an Error that names it
Value read_file(const std::string& path);

}  // namespace json
