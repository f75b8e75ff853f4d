// Loop filter: R in series with C1, C2 across, precharge buffer

#pragma once

#include "params.hpp"

namespace es {

// vctrl(t) = a + b t + c exp(-t / tau_c) + e exp(-t / tau_e), t from the start of a segment
struct Trajectory {
    double a = 0.0;
    double b = 0.0;
    double c = 0.0;
    double tau_c = 1.0;
    double e = 0.0;
    double tau_e = 1.0;

    double value(double t) const;
    double integral(double t) const;
};

class Precharge {
public:
    explicit Precharge(const Params& params);

    // s = s1 s0: 0 V_lo, 1 V_mid, 2 V_hi, 3 off
    void set(bool pre, int s);
    bool driving() const { return pre_ && s_ < 3; }
    double level() const { return levels_[s_ < 3 ? s_ : 1]; }
    double tau() const { return tau_; }

private:
    std::array<double, 3> levels_;
    double tau_;
    bool pre_ = false;
    int s_ = 3;
};

class LoopFilter {
public:
    explicit LoopFilter(const Params& params);

    void set(double vctrl, double vc1);
    double vctrl() const { return v2_; }
    double vc1() const { return v1_; }

    // vctrl over a segment with a constant pump current into vctrl
    Trajectory trajectory(double current, const Precharge& precharge) const;
    void advance(double dt, double current, const Precharge& precharge);

    double r() const { return r_; }
    double c1() const { return c1_; }
    double c2() const { return c2_; }

private:
    struct Modes {
        double mean_final, mean_tau;  // mean_tau <= 0: the mean ramps at mean_final V/s
        double diff_final, diff_tau;
    };
    Modes modes(double current, const Precharge& precharge) const;

    double r_, c1_, c2_;
    double v1_ = 0.0;  // C1 node
    double v2_ = 0.0;  // vctrl, across C2
};

}  // namespace es
