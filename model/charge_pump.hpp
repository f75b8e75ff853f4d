// Charge pump: source and sink currents by trim code and vctrl

#pragma once

#include "params.hpp"

namespace es {

class ChargePump {
public:
    explicit ChargePump(const Params& params);

    void set_code(int code) { code_ = code & (trim_count - 1); }
    void enable(bool on) { enabled_ = on; }
    int code() const { return code_; }
    bool enabled() const { return enabled_; }

    double source(int code, double vctrl) const;  // Iup
    double sink(int code, double vctrl) const;    // Idn
    double mean(int code, double vctrl) const { return 0.5 * (source(code, vctrl) + sink(code, vctrl)); }

    // current into vctrl: source while lag, sink while lead, leakage while neither flows
    double current(bool lag, bool lead, double vctrl) const;
    bool pumping(bool lag, bool lead) const { return enabled_ && (lag || lead); }

private:
    double interpolate(int code, double vctrl, bool up) const;

    std::array<std::vector<PumpPoint>, trim_count> table_;
    double leak_;
    double vdd_;
    int code_ = 0;
    bool enabled_ = false;
};

}  // namespace es
