// Ring oscillator: frequency by band and vctrl, phase as its integral

#pragma once

#include "loop_filter.hpp"
#include "params.hpp"

#include <stdexcept>
#include <string>

namespace es {

// A band that a partial characterisation left out was read: the caller may measure it and run again
class UnmeasuredBand : public std::runtime_error {
public:
    explicit UnmeasuredBand(int band)
        : std::runtime_error("band " + std::to_string(band) + " is not characterised"), band(band)
    {
    }
    int band;
};

class Vco {
public:
    explicit Vco(const Params& params);

    void set_band(int band) { band_ = band & (band_count - 1); }
    int band() const { return band_; }

    double frequency(double vctrl) const { return frequency(band_, vctrl); }
    double frequency(int band, double vctrl) const;
    double counted_frequency(double vctrl) const;
    double gain(int band, double vctrl) const;

    // Cycles of the ring, and of them the cycles that the divider counts, over [0, t] of a segment
    struct Cycles {
        double ring = 0.0;
        double counted = 0.0;
    };
    Cycles integrate(const Trajectory& path, double t) const;

private:
    // Linear pieces of f(vctrl) in one band; the divider's limit is a knot too, so a piece is either
    // counted or dropped whole
    struct Band {
        std::vector<double> vctrl;
        std::vector<double> freq;
    };
    const Band& table(int band) const;
    int piece(const Band& band, double vctrl) const;
    double piece_frequency(const Band& band, int k, double vctrl) const;
    bool piece_counted(const Band& band, int k) const;
    Cycles integrate_span(const Trajectory& path, double t0, double t1, int k0, int k1, int depth) const;

    std::array<Band, band_count> bands_;
    std::array<bool, band_count> measured_;
    double fmax_;
    int band_ = 0;
};

// Step from one band to another at the lock window's levels V_lo, V_mid and V_hi (pre_level 0 to 2):
// step = 100 (f_to(V) / f_from(V) - 1) percent, and its least over the three levels
struct BandStep {
    std::array<double, 3> from_hz{};
    std::array<double, 3> to_hz{};
    std::array<double, 3> step_pct{};
    double least_pct = 0.0;
};

BandStep band_step(const Params& params, int from, int to);

}  // namespace es
