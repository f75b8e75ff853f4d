// Parameter file reader

#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <sstream>

namespace es {

namespace {

struct Line {
    std::string name;
    int number;
    std::vector<std::string> fields;
};

[[noreturn]] void fail(const std::string& where, const std::string& what)
{
    throw ParamsError(where + ": " + what);
}

std::string where(const std::string& name, int number)
{
    return name + ":" + std::to_string(number);
}

double to_number(const Line& line, size_t field)
{
    const std::string& text = line.fields.at(field);
    size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value))
        fail(where(line.name, line.number), "'" + text + "' is not a number");
    return value;
}

int to_whole(const Line& line, size_t field, int low, int high)
{
    double value = to_number(line, field);
    if (value != std::floor(value) || value < low || value > high)
        fail(where(line.name, line.number),
             "'" + line.fields[field] + "' is not a whole number in " + std::to_string(low) + ".." +
                 std::to_string(high));
    return static_cast<int>(value);
}

void expect_fields(const Line& line, size_t count)
{
    if (line.fields.size() != count)
        fail(where(line.name, line.number), "record '" + line.fields[0] + "' needs " + std::to_string(count - 1) +
                                                " values, has " + std::to_string(line.fields.size() - 1));
}

}  // namespace

Params parse_params(std::istream& in, const std::string& name)
{
    Params params;
    std::map<std::string, double> scalars;
    std::map<std::string, int> scalar_line;
    std::set<std::pair<int, double>> vco_seen;
    std::set<std::pair<int, double>> icp_seen;
    std::array<bool, 3> level_seen{};
    std::array<bool, band_count> unmeasured{};
    const std::set<std::string> scalar_names = {
        "vdd", "temp", "rfac", "cfac", "fref_hz", "pump_leak_a", "pfd_reset_s", "pfd_delay_s", "div_delay_s",
        "div_fmax_hz", "div_high_periods", "lf_r_ohm", "lf_c1_f", "lf_c2_f", "pre_rout_ohm", "pre_tau_s"};

    // Split each line into fields, comments removed
    std::string text;
    int number = 0;
    bool corner_seen = false;
    while (std::getline(in, text)) {
        ++number;
        size_t hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        Line line{name, number, {}};
        std::istringstream words(text);
        for (std::string word; words >> word;)
            line.fields.push_back(word);
        if (line.fields.empty())
            continue;
        const std::string& key = line.fields[0];

        if (key == "corner") {
            expect_fields(line, 2);
            if (corner_seen)
                fail(where(name, number), "duplicate record 'corner'");
            corner_seen = true;
            params.corner = line.fields[1];
        } else if (key == "vco") {
            expect_fields(line, 4);
            int band = to_whole(line, 1, 0, band_count - 1);
            double vctrl = to_number(line, 2);
            double freq = to_number(line, 3);
            if (freq < 0.0)
                fail(where(name, number), "negative frequency");
            if (!vco_seen.insert({band, vctrl}).second)
                fail(where(name, number), "duplicate vco point, band " + std::to_string(band));
            params.vco[band].push_back({vctrl, freq});
        } else if (key == "unmeasured") {
            expect_fields(line, 2);
            int band = to_whole(line, 1, 0, band_count - 1);
            if (unmeasured[band])
                fail(where(name, number), "duplicate unmeasured band " + std::to_string(band));
            unmeasured[band] = true;
        } else if (key == "icp") {
            expect_fields(line, 5);
            int code = to_whole(line, 1, 0, trim_count - 1);
            double vctrl = to_number(line, 2);
            double up = to_number(line, 3);
            double down = to_number(line, 4);
            if (!(up > 0.0 && down > 0.0))
                fail(where(name, number), "pump currents must be positive magnitudes");
            if (!icp_seen.insert({code, vctrl}).second)
                fail(where(name, number), "duplicate icp point, code " + std::to_string(code));
            params.icp[code].push_back({vctrl, up, down});
        } else if (key == "pre_level") {
            expect_fields(line, 3);
            int level = to_whole(line, 1, 0, 2);
            if (level_seen[level])
                fail(where(name, number), "duplicate pre_level " + std::to_string(level));
            level_seen[level] = true;
            params.pre_level[level] = to_number(line, 2);
        } else if (scalar_names.count(key)) {
            expect_fields(line, 2);
            if (scalars.count(key))
                fail(where(name, number),
                     "duplicate record '" + key + "' (first at line " + std::to_string(scalar_line[key]) + ")");
            // a partial file may leave the divider's limit unmeasured: the divider then counts at every frequency
            bool unlimited = key == "div_fmax_hz" && line.fields[1] == "unmeasured";
            scalars[key] = unlimited ? std::numeric_limits<double>::infinity() : to_number(line, 1);
            scalar_line[key] = number;
        } else {
            fail(where(name, number), "unknown record '" + key + "'");
        }
    }

    // Check that every required record is there
    if (!corner_seen)
        fail(name, "missing record 'corner'");
    auto scalar = [&](const std::string& key) {
        auto found = scalars.find(key);
        if (found == scalars.end())
            fail(name, "missing record '" + key + "'");
        return found->second;
    };
    params.vdd = scalar("vdd");
    params.temp = scalar("temp");
    params.rfac = scalar("rfac");
    params.cfac = scalar("cfac");
    params.fref_hz = scalar("fref_hz");
    params.pump_leak_a = scalar("pump_leak_a");
    params.pfd_reset_s = scalar("pfd_reset_s");
    params.pfd_delay_s = scalar("pfd_delay_s");
    params.div_delay_s = scalar("div_delay_s");
    params.div_fmax_hz = scalar("div_fmax_hz");
    params.lf_r_ohm = scalar("lf_r_ohm");
    params.lf_c1_f = scalar("lf_c1_f");
    params.lf_c2_f = scalar("lf_c2_f");
    double high = scalar("div_high_periods");
    if (high != std::floor(high) || high < 1)
        fail(name, "div_high_periods must be a whole number of at least 1");
    params.div_high_periods = static_cast<int>(high);
    if (scalars.count("pre_tau_s"))
        params.pre_tau_s = scalars["pre_tau_s"];
    else if (scalars.count("pre_rout_ohm"))
        params.pre_tau_s = scalars["pre_rout_ohm"] * (params.lf_c1_f + params.lf_c2_f);
    else
        fail(name, "missing record 'pre_tau_s' (or 'pre_rout_ohm')");

    // Check the values
    for (double positive : {params.vdd, params.fref_hz, params.lf_r_ohm, params.lf_c1_f, params.lf_c2_f,
                            params.pre_tau_s, params.div_fmax_hz, params.pfd_reset_s})
        if (!(positive > 0.0))
            fail(name, "a resistor, capacitor, time or frequency record is not positive");
    if (params.pfd_delay_s < 0.0 || params.div_delay_s < 0.0)
        fail(name, "negative delay");
    for (int level = 0; level < 3; ++level)
        if (!level_seen[level])
            fail(name, "missing record 'pre_level " + std::to_string(level) + "'");
    if (std::isinf(params.div_fmax_hz) && std::none_of(unmeasured.begin(), unmeasured.end(), [](bool u) { return u; }))
        fail(name, "a whole file (no band unmeasured) must give the divider's limit, not 'div_fmax_hz unmeasured'");

    // Sort the tables and check their spans
    auto by_vctrl = [](const auto& a, const auto& b) { return a.vctrl < b.vctrl; };
    for (int band = 0; band < band_count; ++band) {
        auto& points = params.vco[band];
        // a band left out of a partial characterisation has no points; reading it is an error (see Vco)
        params.measured[band] = !unmeasured[band];
        if (unmeasured[band]) {
            if (!points.empty())
                fail(name, "band " + std::to_string(band) + " is named unmeasured but has vco points");
            continue;
        }
        // at least the characterisation's seven: both rails, the three levels and V_mid +- 30 mV
        if (points.size() < 7)
            fail(name, "band " + std::to_string(band) + " has " + std::to_string(points.size()) +
                           " vco points, needs at least 7");
        std::sort(points.begin(), points.end(), by_vctrl);
        if (std::fabs(points.front().vctrl) > 1e-6 || std::fabs(points.back().vctrl - params.vdd) > 1e-6)
            fail(name, "band " + std::to_string(band) + " does not span vctrl 0 to vdd");
    }
    for (int code = 0; code < trim_count; ++code) {
        auto& points = params.icp[code];
        if (points.size() < 2)
            fail(name, "code " + std::to_string(code) + " has " + std::to_string(points.size()) +
                           " icp points, needs at least 2");
        std::sort(points.begin(), points.end(), by_vctrl);
    }
    return params;
}

Params read_params(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw ParamsError(path + ": cannot open");
    return parse_params(in, path);
}

}  // namespace es
