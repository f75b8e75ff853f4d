// Closed loop: event-driven simulation of the blocks around the logic

#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <limits>

#include "charge_pump.hpp"
#include "divider.hpp"
#include "logic.hpp"
#include "loop_filter.hpp"
#include "params.hpp"
#include "pfd.hpp"
#include "vco.hpp"

namespace es {

class Loop {
public:
    Loop(const Params& params, Logic& logic, double pclk_offset = 1.3e-9);

    // Start state
    void set_filter(double vctrl, double vc1) { filter.set(vctrl, vc1); refresh_current(); }
    void start_reference(double first_rising_edge);
    void stop_reference();
    bool reference_running() const { return reference_running_; }
    void set_reset(bool asserted);
    void refresh_logic() { evaluate_logic(); }

    // Run
    void run_until(double t);
    void run_for(double dt) { run_until(now_ + dt); }
    double time() const { return now_; }

    // APB transfers on pclk, as a bus requester does
    void apb_write(std::uint32_t address, std::uint32_t data);
    std::uint32_t apb_read(std::uint32_t address);

    // Observers
    double ring_cycles() const { return ring_cycles_; }
    double dropped_cycles() const { return ring_cycles_ - counted_cycles_; }
    const LogicOutputs& controls() const { return logic_.outputs(); }
    std::function<void(double)> on_ref_rise;
    std::function<void(double)> on_fdiv_rise;
    std::function<void(double)> on_fdiv_fall;
    std::function<void(double)> on_half_rise;
    std::function<void(double, const LogicOutputs&, const LogicOutputs&)> on_controls;

    double ref_period() const { return ref_period_; }

    Pfd pfd;
    ChargePump pump;
    LoopFilter filter;
    Precharge precharge;
    Vco vco;
    Divider divider;

private:
    enum Slot {
        ref_edge,
        pclk_edge,
        pfd_lead,
        pfd_lag,
        pfd_clear,
        fdiv_rise,
        fdiv_fall,
        half_rise,
        pump_tick,
        slot_count
    };
    static constexpr double never = std::numeric_limits<double>::infinity();

    void advance(double dt, const Vco::Cycles& cycles);
    double time_to_count(const Trajectory& path, double need, double limit) const;
    void process(Slot slot);
    void divider_target();
    void evaluate_logic();
    void apply(const LogicOutputs& previous, const LogicOutputs& present);
    void refresh_current();
    void wait_pclk(bool rising);

    Logic& logic_;
    LogicInputs inputs_;
    LogicOutputs applied_;
    std::array<double, slot_count> when_;
    double now_ = 0.0;
    double current_ = 0.0;
    double ring_cycles_ = 0.0;
    double counted_cycles_ = 0.0;

    double ref_period_;
    double ref_start_ = 0.0;
    long ref_edges_ = 0;
    bool reference_running_ = false;
    double pclk_half_ = 5e-9;
    double pump_tick_ = 0.25e-9;
};

}  // namespace es
