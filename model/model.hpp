// Model: the loop around the Verilated logic, driven through its registers

#pragma once

#include <cstdint>
#include <memory>
#include <vector>

#include "es_bringup.h"
#include "calibration.hpp"
#include "es_ctrl_logic.hpp"
#include "loop.hpp"
#include "params.hpp"

namespace es {

struct ModelStart {
    double vctrl = 0.0;  // filter discharged: the ring's fast rail
    double vc1 = 0.0;
    double first_ref_s = 1.0e-9;
    double pclk_offset_s = 1.3e-9;
};

struct ControlChange {
    double time;
    LogicOutputs previous;
    LogicOutputs present;
};

class Model {
public:
    explicit Model(const Params& params, const ModelStart& start = ModelStart{});

    Loop& loop() { return *loop_; }
    const Params& params() const { return params_; }
    double time() const { return loop_->time(); }

    // Bus and time, as the bring-up code sees them
    void reset();
    std::uint32_t read32(std::uint32_t offset) { return loop_->apb_read(offset); }
    void write32(std::uint32_t offset, std::uint32_t value) { loop_->apb_write(offset, value); }
    void wait_us(double us) { loop_->run_for(us * 1e-6); }
    es_hw hw();

    // Reference removed and restored
    void stop_reference() { loop_->stop_reference(); }
    void restore_reference(double delay_s = 1e-9) { loop_->start_reference(loop_->time() + delay_s); }

    // Reset, registers for the ratio, start; run until the lock flag, an error status or the time-out
    Calibration cold_start(double ratio, double spread_pct, double timeout_us = 60.0);
    Calibration read_calibration();

    // Changes of every control but p, and the release of the reset
    const std::vector<ControlChange>& changes() const { return changes_; }
    double reset_release() const { return reset_release_; }
    double first_lock() const { return first_lock_; }

private:
    Params params_;
    EsCtrl logic_;
    std::unique_ptr<Loop> loop_;
    std::vector<ControlChange> changes_;
    double reset_release_ = 0.0;
    double first_lock_ = -1.0;
};

}  // namespace es
