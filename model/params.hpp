// Model parameters of one corner

#pragma once

#include <array>
#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

namespace es {

class ParamsError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

constexpr int band_count = 16;
constexpr int trim_count = 8;

struct VcoPoint {
    double vctrl;
    double freq_hz;
};

struct PumpPoint {
    double vctrl;
    double up_a;
    double down_a;
};

struct Params {
    std::string corner;
    double vdd = 0.0;
    double temp = 0.0;
    double rfac = 0.0;
    double cfac = 0.0;
    double fref_hz = 0.0;
    std::array<std::vector<VcoPoint>, band_count> vco;
    std::array<bool, band_count> measured{};  // false only for a band that an 'unmeasured' record names
    std::array<std::vector<PumpPoint>, trim_count> icp;
    double pump_leak_a = 0.0;
    double pfd_reset_s = 0.0;
    double pfd_delay_s = 0.0;
    double div_delay_s = 0.0;
    double div_fmax_hz = 0.0;  // infinite when a partial file leaves it unmeasured
    int div_high_periods = 0;
    double lf_r_ohm = 0.0;
    double lf_c1_f = 0.0;
    double lf_c2_f = 0.0;
    std::array<double, 3> pre_level{};
    double pre_tau_s = 0.0;
};

Params parse_params(std::istream& in, const std::string& name);
Params read_params(const std::string& path);

}  // namespace es
