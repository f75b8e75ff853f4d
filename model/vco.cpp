// Ring oscillator: frequency by band and vctrl, phase as its integral

#include "vco.hpp"

#include <algorithm>
#include <cmath>

namespace es {

Vco::Vco(const Params& params) : measured_(params.measured), fmax_(params.div_fmax_hz)
{
    for (int b = 0; b < band_count; ++b) {
        Band& band = bands_[b];
        const auto& points = params.vco[b];
        for (size_t i = 0; i < points.size(); ++i) {
            // insert a knot where the line crosses the divider's limit
            if (i > 0) {
                double f0 = points[i - 1].freq_hz, f1 = points[i].freq_hz;
                if ((f0 - fmax_) * (f1 - fmax_) < 0.0) {
                    double v0 = points[i - 1].vctrl, v1 = points[i].vctrl;
                    band.vctrl.push_back(v0 + (fmax_ - f0) * (v1 - v0) / (f1 - f0));
                    band.freq.push_back(fmax_);
                }
            }
            band.vctrl.push_back(points[i].vctrl);
            band.freq.push_back(points[i].freq_hz);
        }
    }
}

const Vco::Band& Vco::table(int band) const
{
    if (!measured_[band])
        throw UnmeasuredBand(band);
    return bands_[band];
}

// Piece k: 0 below the first knot, n above the last (both flat), else between knots k-1 and k
int Vco::piece(const Band& band, double vctrl) const
{
    return static_cast<int>(std::upper_bound(band.vctrl.begin(), band.vctrl.end(), vctrl) - band.vctrl.begin());
}

double Vco::piece_frequency(const Band& band, int k, double vctrl) const
{
    int n = static_cast<int>(band.vctrl.size());
    if (k <= 0)
        return band.freq.front();
    if (k >= n)
        return band.freq.back();
    double slope = (band.freq[k] - band.freq[k - 1]) / (band.vctrl[k] - band.vctrl[k - 1]);
    return band.freq[k - 1] + slope * (vctrl - band.vctrl[k - 1]);
}

bool Vco::piece_counted(const Band& band, int k) const
{
    int n = static_cast<int>(band.vctrl.size());
    double middle = k <= 0 ? band.freq.front() : k >= n ? band.freq.back() : 0.5 * (band.freq[k - 1] + band.freq[k]);
    return middle <= fmax_;
}

double Vco::frequency(int band, double vctrl) const
{
    const Band& points = table(band);
    return piece_frequency(points, piece(points, vctrl), vctrl);
}

// Above its measured limit the divider counts nothing (see Divider)
double Vco::counted_frequency(double vctrl) const
{
    double f = frequency(vctrl);
    return f <= fmax_ ? f : 0.0;
}

// Centred slope over 10 mV, so that a knot gives the mean of its two pieces
double Vco::gain(int band, double vctrl) const
{
    const double half = 5e-3;
    return (frequency(band, vctrl + half) - frequency(band, vctrl - half)) / (2.0 * half);
}

// phase = integral of f(vctrl(t)) dt; on one piece f = f_k + s_k (vctrl - v_k), so the integral is exact
Vco::Cycles Vco::integrate_span(const Trajectory& path, double t0, double t1, int k0, int k1, int depth) const
{
    const Band& table = bands_[band_];  // integrate() checked that the band is measured
    double span = t1 - t0;
    Cycles cycles;
    if (span <= 0.0)
        return cycles;
    bool one_piece = k0 == k1;
    double middle = 0.5 * (t0 + t1);
    int km = piece(table, path.value(middle));
    if (one_piece && span > 20e-12)
        one_piece = km == k0;
    if (one_piece || depth > 60 || span < 1e-16) {
        int n = static_cast<int>(table.vctrl.size());
        if (k0 <= 0 || k0 >= n) {
            cycles.ring = piece_frequency(table, k0, 0.0) * span;
        } else {
            double slope = (table.freq[k0] - table.freq[k0 - 1]) / (table.vctrl[k0] - table.vctrl[k0 - 1]);
            double offset = table.freq[k0 - 1] - slope * table.vctrl[k0 - 1];
            cycles.ring = offset * span + slope * (path.integral(t1) - path.integral(t0));
        }
        if (piece_counted(table, k0))
            cycles.counted = cycles.ring;
        return cycles;
    }
    Cycles first = integrate_span(path, t0, middle, k0, km, depth + 1);
    Cycles second = integrate_span(path, middle, t1, km, k1, depth + 1);
    cycles.ring = first.ring + second.ring;
    cycles.counted = first.counted + second.counted;
    return cycles;
}

Vco::Cycles Vco::integrate(const Trajectory& path, double t) const
{
    const Band& table = this->table(band_);
    return integrate_span(path, 0.0, t, piece(table, path.value(0.0)), piece(table, path.value(t)), 0);
}

// A band that does not oscillate at a level has no step from it; a band left unmeasured throws UnmeasuredBand
BandStep band_step(const Params& params, int from, int to)
{
    if (from < 0 || from >= band_count || to < 0 || to >= band_count || from == to)
        throw std::runtime_error("band step: bands " + std::to_string(from) + " and " + std::to_string(to) +
                                 " must be two different bands of 0 to " + std::to_string(band_count - 1));
    Vco vco(params);
    BandStep step;
    for (int level = 0; level < 3; ++level) {
        double v = params.pre_level[level];
        step.from_hz[level] = vco.frequency(from, v);
        step.to_hz[level] = vco.frequency(to, v);
        if (!(step.from_hz[level] > 0.0))
            throw std::runtime_error("band step: band " + std::to_string(from) + " does not oscillate at pre_level " +
                                     std::to_string(level));
        step.step_pct[level] = 100.0 * (step.to_hz[level] / step.from_hz[level] - 1.0);
    }
    step.least_pct = *std::min_element(step.step_pct.begin(), step.step_pct.end());
    return step;
}

}  // namespace es
