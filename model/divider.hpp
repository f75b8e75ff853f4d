// Multi-modulus divider: counts p ring cycles a division cycle

#pragma once

#include "params.hpp"

namespace es {

// The count is in ring cycles that the divider counted. A division cycle starts at a boundary and takes the
// modulus present there: the logic writes p just after fdiv rises, so that p sets the length of the cycle that
// starts at the next boundary. fdiv rises one divider delay after a boundary and falls one delay after
// div_high_periods further cycles. The half-cycle tap rises one delay after p - 9 cycles of a cycle of 12 to 23
// and p - 15 of a cycle of 24 to 31, as es_mmd_ext makes it 9 or 15 cycles before the next boundary; a cycle
// under 12 has no tap edge. Here the tap falls as fdiv rises, where the circuit's falls 5 cycles earlier; the
// logic takes its rising edges only. The circuit's tap trails by about a third of a cycle more than fdiv's
// delay, which is left out.
//
// Above div_fmax_hz the divider is taken as stopped: it counts nothing (Vco keeps that part of the phase apart).
// A stop, rather than one period fewer in every k, is the harshest form of the lost edges in the review's case
// (the PFD holds the sink on and vctrl runs to the fast rail), so the WAIT_LOCK time-out and the oscillator
// monitor are checked against it.
class Divider {
public:
    enum class Edge { fdiv_rise, fdiv_fall, half_rise };

    explicit Divider(const Params& params) : delay_(params.div_delay_s), high_periods_(params.div_high_periods) {}

    // cycles from a boundary to the tap's rise, for a cycle with a tap edge
    static bool has_tap(int modulus) { return modulus >= 12; }
    static int tap_periods(int modulus) { return modulus >= 24 ? modulus - 15 : modulus - 9; }

    void set_modulus_input(int p) { p_ = p; }
    void start(double count, int modulus)
    {
        boundary_ = count;
        modulus_ = modulus;
        fall_due_ = true;
        half_due_ = has_tap(modulus);
    }

    double next_target() const
    {
        if (fall_next())
            return boundary_ + high_periods_;
        if (half_due_)
            return boundary_ + tap_periods(modulus_);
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
        fall_due_ = true;
        half_due_ = has_tap(modulus_);
        return Edge::fdiv_rise;
    }

    double delay() const { return delay_; }
    int modulus() const { return modulus_; }

private:
    bool fall_next() const { return fall_due_ && (!half_due_ || high_periods_ <= tap_periods(modulus_)); }

    double delay_;
    int high_periods_;
    double boundary_ = 0.0;
    int modulus_ = 20;
    int p_ = 20;
    bool fall_due_ = true;
    bool half_due_ = true;
};

}  // namespace es
