// Linear view: open-loop gain, bandwidth and phase margin

#pragma once

#include <complex>
#include <vector>

#include "params.hpp"

namespace es {

// G(s) = Icp / (2 pi) Z(s) 2 pi Kvco / (s N) exp(-s Tref / 2),
// Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
class LinearLoop {
public:
    LinearLoop(double icp_a, double kvco_hz_per_v, double ratio, double r_ohm, double c1_f, double c2_f,
               double tref_s);

    std::complex<double> open_loop(double f_hz) const;
    std::complex<double> closed_loop(double f_hz) const;  // phase transfer, 1 at DC
    std::complex<double> error_transfer(double f_hz) const;  // 1 - H, from the oscillator's own phase
    // vctrl over a noise voltage in series with R, the pump's output open: C1 / (C1 + C2) / (1 + s R C1 C2 / (C1 + C2))
    std::complex<double> resistor_transfer(double f_hz) const;
    double crossover_hz() const;
    double phase_margin_deg() const;
    double bandwidth_hz() const;

    double icp_a() const { return icp_; }
    double kvco_hz_per_v() const { return kvco_; }
    double ratio() const { return ratio_; }

private:
    double icp_, kvco_, ratio_, r_, c1_, c2_, tref_;
};

struct LinearPoint {
    double ratio = 0.0;
    int band = 0;
    int code = 0;
    double vctrl_lock = 0.0;
    double kvco_hz_per_v = 0.0;
    double icp_a = 0.0;
    double crossover_hz = 0.0;
    double bandwidth_hz = 0.0;
    double phase_margin_deg = 0.0;
    // Gain that the trim counted and the local gain over it; counted is false without a lock
    bool counted = false;
    int c_lo = -1;
    int c_hi = -1;
    double counted_hz_per_v = 0.0;
    double gain_ratio = 0.0;
};

// Extremes over the ratios; a point without a counted gain reads gain ratio 0 in the least and infinity in
// the greatest, so that both fail
struct LinearSummary {
    double bw_min_hz = 0.0;
    double bw_max_hz = 0.0;
    double pm_min_deg = 0.0;
    double gain_ratio_min = 0.0;
    double gain_ratio_max = 0.0;
};
LinearSummary summarise(const std::vector<LinearPoint>& points);

// Lock point of a band: the vctrl where f(band, vctrl) = N fref; throws when the band cannot reach it
double lock_vctrl(const Params& params, int band, double target_hz);
LinearPoint linear_point(const Params& params, int band, int code, double ratio);

// Gain that the trim counts: the chord of f over the precharge window, from the logic's counts c_lo at V_lo and
// c_hi at V_hi, each at modulus 8 over W_g reference cycles. Throws on a count that is missing, saturated or
// equal to the other, and on a window that is not V_lo < V_hi
double counted_gain(const Params& params, int c_lo, int c_hi);

// Counted gain of a point's calibration, and the local gain at its lock point over it
void add_counted_gain(const Params& params, LinearPoint& point, int c_lo, int c_hi);

}  // namespace es
