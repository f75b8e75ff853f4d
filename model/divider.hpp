// Multi-modulus divider: counts p ring cycles a division cycle

#pragma once

#include "params.hpp"

namespace es {

// The count is in ring cycles that the divider counted. A division cycle starts at a boundary and takes the
// modulus present there: the logic writes p just after fdiv rises, so that p sets the length of the cycle that
// starts at the next boundary. fdiv rises one divider delay after a boundary and falls one delay after
// div_high_periods further cycles.
//
// Above div_fmax_hz the divider is taken as stopped: it counts nothing (Vco keeps that part of the phase apart).
// A stop, rather than one period fewer in every k, is the harshest form of the lost edges in the review's case
// (the PFD holds the sink on and vctrl runs to the fast rail), so the WAIT_LOCK time-out and the oscillator
// monitor are checked against it.
class Divider {
public:
    explicit Divider(const Params& params) : delay_(params.div_delay_s), high_periods_(params.div_high_periods) {}

    void set_modulus_input(int p) { p_ = p; }
    void start(double count, int modulus) { boundary_ = count; modulus_ = modulus; high_ = true; }

    double next_target() const { return boundary_ + (high_ ? high_periods_ : modulus_); }

    // the count reached the target: true for a boundary (fdiv to rise), false for the end of the high time
    bool reach_target()
    {
        if (high_) {
            high_ = false;
            return false;
        }
        boundary_ += modulus_;
        modulus_ = p_;
        high_ = true;
        return true;
    }

    double delay() const { return delay_; }
    int modulus() const { return modulus_; }

private:
    double delay_;
    int high_periods_;
    double boundary_ = 0.0;
    int modulus_ = 20;
    int p_ = 20;
    bool high_ = true;
};

}  // namespace es
