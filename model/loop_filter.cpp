// Loop filter: R in series with C1, C2 across, precharge buffer

#include "loop_filter.hpp"

#include <cmath>

namespace es {

double Trajectory::value(double t) const
{
    return a + b * t + c * std::exp(-t / tau_c) + e * std::exp(-t / tau_e);
}

double Trajectory::integral(double t) const
{
    return a * t + 0.5 * b * t * t - c * tau_c * std::expm1(-t / tau_c) - e * tau_e * std::expm1(-t / tau_e);
}

Precharge::Precharge(const Params& params) : levels_(params.pre_level), tau_(params.pre_tau_s) {}

void Precharge::set(bool pre, int s)
{
    pre_ = pre;
    s_ = s & 3;
}

LoopFilter::LoopFilter(const Params& params) : r_(params.lf_r_ohm), c1_(params.lf_c1_f), c2_(params.lf_c2_f) {}

void LoopFilter::set(double vctrl, double vc1)
{
    v2_ = vctrl;
    v1_ = vc1;
}

// The charge-weighted mean vm = (C1 v1 + C2 v2) / (C1 + C2) and the difference d = v2 - v1 are the two modes:
//   dvm/dt = I / (C1 + C2)                          (buffer off)
//   dd/dt  = I / C2 - d / tau_f,  tau_f = R C1 C2 / (C1 + C2)
// The buffer pulls both nodes to its level with one time constant tau_p (its conductance to each node
// in proportion to that node's capacitance), which adds -(vm - L) / tau_p and -d / tau_p.
LoopFilter::Modes LoopFilter::modes(double current, const Precharge& precharge) const
{
    double total = c1_ + c2_;
    double tau_f = r_ * c1_ * c2_ / total;
    Modes m;
    if (precharge.driving()) {
        double tau_p = precharge.tau();
        m.mean_tau = tau_p;
        m.mean_final = precharge.level() + current * tau_p / total;
        m.diff_tau = 1.0 / (1.0 / tau_f + 1.0 / tau_p);
    } else {
        m.mean_tau = 0.0;
        m.mean_final = current / total;
        m.diff_tau = tau_f;
    }
    m.diff_final = current / c2_ * m.diff_tau;
    return m;
}

Trajectory LoopFilter::trajectory(double current, const Precharge& precharge) const
{
    Modes m = modes(current, precharge);
    double share = c1_ / (c1_ + c2_);  // v2 = vm + share d
    double mean = (c1_ * v1_ + c2_ * v2_) / (c1_ + c2_);
    double diff = v2_ - v1_;
    Trajectory path;
    path.e = share * (diff - m.diff_final);
    path.tau_e = m.diff_tau;
    if (m.mean_tau > 0.0) {
        path.a = m.mean_final + share * m.diff_final;
        path.c = mean - m.mean_final;
        path.tau_c = m.mean_tau;
    } else {
        path.a = mean + share * m.diff_final;
        path.b = m.mean_final;
    }
    return path;
}

void LoopFilter::advance(double dt, double current, const Precharge& precharge)
{
    Modes m = modes(current, precharge);
    double total = c1_ + c2_;
    double mean = (c1_ * v1_ + c2_ * v2_) / total;
    double diff = v2_ - v1_;
    if (m.mean_tau > 0.0)
        mean = m.mean_final + (mean - m.mean_final) * std::exp(-dt / m.mean_tau);
    else
        mean += m.mean_final * dt;
    diff = m.diff_final + (diff - m.diff_final) * std::exp(-dt / m.diff_tau);
    v2_ = mean + c1_ / total * diff;
    v1_ = mean - c2_ / total * diff;
}

}  // namespace es
