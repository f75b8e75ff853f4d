// Linear view: open-loop gain, bandwidth and phase margin

#include "linear.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

#include "charge_pump.hpp"
#include "es_regs.h"
#include "vco.hpp"

namespace es {

namespace {
const double pi = 3.14159265358979323846;
}

LinearLoop::LinearLoop(double icp_a, double kvco_hz_per_v, double ratio, double r_ohm, double c1_f, double c2_f,
                       double tref_s)
    : icp_(icp_a), kvco_(std::fabs(kvco_hz_per_v)), ratio_(ratio), r_(r_ohm), c1_(c1_f), c2_(c2_f), tref_(tref_s)
{
}

std::complex<double> LinearLoop::open_loop(double f_hz) const
{
    const std::complex<double> s(0.0, 2.0 * pi * f_hz);
    std::complex<double> z = (1.0 + s * r_ * c1_) / (s * (c1_ + c2_) * (1.0 + s * r_ * c1_ * c2_ / (c1_ + c2_)));
    return icp_ / (2.0 * pi) * z * (2.0 * pi * kvco_) / (s * ratio_) * std::exp(-s * tref_ / 2.0);
}

std::complex<double> LinearLoop::closed_loop(double f_hz) const
{
    std::complex<double> g = open_loop(f_hz);
    return g / (1.0 + g);
}

std::complex<double> LinearLoop::error_transfer(double f_hz) const
{
    return 1.0 / (1.0 + open_loop(f_hz));
}

std::complex<double> LinearLoop::resistor_transfer(double f_hz) const
{
    const std::complex<double> s(0.0, 2.0 * pi * f_hz);
    return c1_ / (c1_ + c2_) / (1.0 + s * r_ * c1_ * c2_ / (c1_ + c2_));
}

// |G| falls monotonically: bisect on log f
double LinearLoop::crossover_hz() const
{
    double low = 1e3, high = 1e10;
    if (std::abs(open_loop(low)) < 1.0 || std::abs(open_loop(high)) > 1.0)
        throw std::runtime_error("no gain crossover between 1 kHz and 10 GHz");
    for (int step = 0; step < 200; ++step) {
        double middle = std::sqrt(low * high);
        (std::abs(open_loop(middle)) > 1.0 ? low : high) = middle;
    }
    return std::sqrt(low * high);
}

double LinearLoop::phase_margin_deg() const
{
    return 180.0 + std::arg(open_loop(crossover_hz())) * 180.0 / pi;
}

// The highest frequency where |H| is still at least 1/sqrt(2): scan down from far above the crossover,
// then bisect the last crossing
double LinearLoop::bandwidth_hz() const
{
    const double level = 1.0 / std::sqrt(2.0);
    double fc = crossover_hz();
    double high = 100.0 * fc;
    if (std::abs(closed_loop(high)) >= level)
        throw std::runtime_error("closed loop still above -3 dB at 100 x the crossover");
    double low = high;
    while (std::abs(closed_loop(low)) < level) {
        high = low;
        low /= 1.02;
        if (low < fc / 100.0)
            throw std::runtime_error("closed loop never reaches -3 dB");
    }
    for (int step = 0; step < 100; ++step) {
        double middle = std::sqrt(low * high);
        (std::abs(closed_loop(middle)) >= level ? low : high) = middle;
    }
    return std::sqrt(low * high);
}

LinearSummary summarise(const std::vector<LinearPoint>& points)
{
    if (points.empty())
        throw std::runtime_error("no points in the linear view");
    const double infinity = std::numeric_limits<double>::infinity();
    LinearSummary summary{points.front().bandwidth_hz, points.front().bandwidth_hz, points.front().phase_margin_deg,
                          infinity, -infinity};
    for (const LinearPoint& point : points) {
        summary.bw_min_hz = std::min(summary.bw_min_hz, point.bandwidth_hz);
        summary.bw_max_hz = std::max(summary.bw_max_hz, point.bandwidth_hz);
        summary.pm_min_deg = std::min(summary.pm_min_deg, point.phase_margin_deg);
        summary.gain_ratio_min = std::min(summary.gain_ratio_min, point.counted ? point.gain_ratio : 0.0);
        summary.gain_ratio_max = std::max(summary.gain_ratio_max, point.counted ? point.gain_ratio : infinity);
    }
    return summary;
}

double lock_vctrl(const Params& params, int band, double target_hz)
{
    // Scan the table for the piece that holds the target, then interpolate
    if (!params.measured[band])
        throw UnmeasuredBand(band);
    const auto& points = params.vco[band];
    for (size_t i = 1; i < points.size(); ++i) {
        double f0 = points[i - 1].freq_hz, f1 = points[i].freq_hz;
        if ((f0 - target_hz) * (f1 - target_hz) <= 0.0 && f0 != f1)
            return points[i - 1].vctrl + (target_hz - f0) * (points[i].vctrl - points[i - 1].vctrl) / (f1 - f0);
    }
    throw std::runtime_error("band " + std::to_string(band) + " does not reach " + std::to_string(target_hz / 1e9) +
                             " GHz");
}

LinearPoint linear_point(const Params& params, int band, int code, double ratio)
{
    Vco vco(params);
    ChargePump pump(params);
    LinearPoint point;
    point.ratio = ratio;
    point.band = band;
    point.code = code;
    point.vctrl_lock = lock_vctrl(params, band, ratio * params.fref_hz);
    point.kvco_hz_per_v = vco.gain(band, point.vctrl_lock);
    point.icp_a = pump.mean(code, point.vctrl_lock);
    LinearLoop loop(point.icp_a, point.kvco_hz_per_v, ratio, params.lf_r_ohm, params.lf_c1_f, params.lf_c2_f,
                    1.0 / params.fref_hz);
    point.crossover_hz = loop.crossover_hz();
    point.bandwidth_hz = loop.bandwidth_hz();
    point.phase_margin_deg = loop.phase_margin_deg();
    return point;
}

// K = M fref (c_hi - c_lo) / (W_g (V_hi - V_lo)) = -M fref S / (W_g (V_hi - V_lo)), with the logic's
// S = c_lo - c_hi (es_seq's slope), positive while f falls with vctrl
double counted_gain(const Params& params, int c_lo, int c_hi)
{
    // Check the counts: 11 bits, all ones when saturated
    const int saturated = 0x7ff;
    for (int count : {c_lo, c_hi})
        if (count < 0 || count >= saturated)
            throw std::runtime_error("gain count " + std::to_string(count) + " is missing or saturated");
    if (c_lo == c_hi)
        throw std::runtime_error("gain counts c_lo = c_hi = " + std::to_string(c_lo) + ": no slope");

    // Check the precharge window
    double v_lo = params.pre_level[0], v_hi = params.pre_level[2];
    if (!(v_hi > v_lo))
        throw std::runtime_error("precharge window V_lo " + std::to_string(v_lo) + " V to V_hi " +
                                 std::to_string(v_hi) + " V is not rising");

    // Turn the count difference into Hz/V
    int slope = c_lo - c_hi;
    double hz_per_count = ES_GAIN_MODULUS * params.fref_hz / ES_GAIN_WINDOW;
    return -hz_per_count * slope / (v_hi - v_lo);
}

void add_counted_gain(const Params& params, LinearPoint& point, int c_lo, int c_hi)
{
    point.c_lo = c_lo;
    point.c_hi = c_hi;
    point.counted_hz_per_v = counted_gain(params, c_lo, c_hi);
    point.gain_ratio = point.kvco_hz_per_v / point.counted_hz_per_v;
    point.counted = true;
}

}  // namespace es
