// Text helpers shared by the report readers

#pragma once

#include <cmath>
#include <optional>
#include <stdexcept>
#include <string>

namespace text {

inline std::string trim(const std::string& line)
{
    const auto first = line.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    return line.substr(first, line.find_last_not_of(" \t\r\n") - first + 1);
}

inline bool starts_with(const std::string& line, const std::string& head)
{
    return line.compare(0, head.size(), head) == 0;
}

// The whole text as a finite number, or nothing
inline std::optional<double> number(const std::string& word)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        return std::nullopt;
    }
    if (used == 0 || used != word.size() || !std::isfinite(value))
        return std::nullopt;
    return value;
}

}  // namespace text
