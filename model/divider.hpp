// Multi-modulus divider: counts p ring cycles a division cycle

#pragma once

#include "params.hpp"

namespace es {

// The count is in ring cycles that the divider counted. A division cycle starts at a boundary and takes the
// modulus present there: the logic writes p just after fdiv rises, so that p sets the length of the cycle that
// starts at the next boundary. fdiv rises one divider delay after a boundary and falls one delay after
// div_high_periods further cycles. The half-cycle tap rises one delay after p / 2 cycles (rounded down) of
// the cycle and falls as fdiv rises.
//
// Above div_fmax_hz the divider is taken as stopped: it counts nothing (Vco keeps that part of the phase apart).
// A stop, rather than one period fewer in every k, is the harshest form of the lost edges in the review's case
// (the PFD holds the sink on and vctrl runs to the fast rail), so the WAIT_LOCK time-out and the oscillator
// monitor are checked against it.
class Divider {
public:
    enum class Edge { fdiv_rise, fdiv_fall, half_rise };

    explicit Divider(const Params& params) : delay_(params.div_delay_s), high_periods_(params.div_high_periods) {}

    void set_modulus_input(int p) { p_ = p; }
    void start(double count, int modulus)
    {
        boundary_ = count;
        modulus_ = modulus;
        fall_due_ = half_due_ = true;
    }

    double next_target() const
    {
        if (fall_next())
            return boundary_ + high_periods_;
        if (half_due_)
            return boundary_ + modulus_ / 2;
        return boundary_ + modulus_;
    }

    // The count reached the target: the edge that it makes
    Edge reach_target()
    {
        if (fall_next()) {
            fall_due_ = false;
            return Edge::fdiv_fall;
        }
        if (half_due_) {
            half_due_ = false;
            return Edge::half_rise;
        }
        boundary_ += modulus_;
        modulus_ = p_;
        fall_due_ = half_due_ = true;
        return Edge::fdiv_rise;
    }

    double delay() const { return delay_; }
    int modulus() const { return modulus_; }

private:
    bool fall_next() const { return fall_due_ && (!half_due_ || high_periods_ <= modulus_ / 2); }

    double delay_;
    int high_periods_;
    double boundary_ = 0.0;
    int modulus_ = 20;
    int p_ = 20;
    bool fall_due_ = true;
    bool half_due_ = true;
};

}  // namespace es
