// Phase-frequency detector: tri-state, reset delay, hold input

#pragma once

#include "params.hpp"

namespace es {

// lead rises on a ref edge (ref ahead), lag on an fdiv edge; both clear one reset delay after the second.
// The ring slows as vctrl rises, so lead drives the pump's sink and lag its source.
class Pfd {
public:
    explicit Pfd(const Params& params) : delay_(params.pfd_delay_s), reset_delay_(params.pfd_reset_s) {}

    double delay() const { return delay_; }
    double reset_delay() const { return reset_delay_; }

    // returns true when both outputs are now high, so the reset path starts
    bool set_lead() { lead_ = !held_; return lead_ && lag_; }
    bool set_lag() { lag_ = !held_; return lead_ && lag_; }
    void clear() { lead_ = lag_ = false; }
    void hold(bool held) { held_ = held; if (held) clear(); }

    bool lead() const { return lead_; }
    bool lag() const { return lag_; }
    bool held() const { return held_; }

private:
    double delay_;
    double reset_delay_;
    bool lead_ = false;
    bool lag_ = false;
    bool held_ = true;
};

}  // namespace es
