// Closed loop: event-driven simulation of the blocks around the logic

#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace es {

Loop::Loop(const Params& params, Logic& logic, double pclk_offset)
    : pfd(params), pump(params), filter(params), precharge(params), vco(params), divider(params), logic_(logic),
      ref_period_(1.0 / params.fref_hz)
{
    when_.fill(never);
    when_[pclk_edge] = pclk_offset;
    applied_ = logic_.outputs();
    LogicOutputs none;
    none.band = -1;
    apply(none, applied_);
    divider.set_modulus_input(applied_.p);
    divider.start(0.0, applied_.p);
    refresh_current();
}

void Loop::start_reference(double first_rising_edge)
{
    // the reference starts low, rises at the given time and toggles every half period
    ref_start_ = first_rising_edge;
    ref_edges_ = 0;
    reference_running_ = true;
    if (inputs_.ref_clk) {
        inputs_.ref_clk = false;
        evaluate_logic();
    }
    when_[ref_edge] = first_rising_edge;
}

void Loop::stop_reference()
{
    // the reference stays at its present level
    reference_running_ = false;
    when_[ref_edge] = never;
}

void Loop::set_reset(bool asserted)
{
    inputs_.presetn = !asserted;
    evaluate_logic();
}

void Loop::refresh_current()
{
    current_ = pump.current(pfd.lag(), pfd.lead(), filter.vctrl());
    if (pump.pumping(pfd.lag(), pfd.lead())) {
        if (when_[pump_tick] == never)
            when_[pump_tick] = now_ + pump_tick_;
    } else {
        when_[pump_tick] = never;
    }
}

void Loop::advance(double dt, const Vco::Cycles& cycles)
{
    filter.advance(dt, current_, precharge);
    ring_cycles_ += cycles.ring;
    counted_cycles_ += cycles.counted;
    now_ += dt;
}

// Time within [0, limit] at which the divider has counted `need` more cycles: Newton steps on
// phase(t) - need, kept inside a bracket
double Loop::time_to_count(const Trajectory& path, double need, double limit) const
{
    double low = 0.0, high = limit;
    double t = std::min(limit, need / std::max(vco.counted_frequency(path.value(0.0)), 1e6));
    for (int step = 0; step < 60; ++step) {
        double error = vco.integrate(path, t).counted - need;
        if (error < 0.0)
            low = t;
        else
            high = t;
        if (std::fabs(error) < 1e-10)
            return t;
        if (high - low < 1e-17)
            break;
        double rate = vco.counted_frequency(path.value(t));
        double next = rate > 0.0 ? t - error / rate : -1.0;
        t = (next > low && next < high) ? next : 0.5 * (low + high);
    }
    return high;
}

void Loop::run_until(double t_stop)
{
    while (true) {
        int slot = static_cast<int>(std::min_element(when_.begin(), when_.end()) - when_.begin());
        double t_next = when_[slot];
        if (t_next > t_stop) {
            t_next = t_stop;
            slot = -1;
        }
        double span = std::max(0.0, t_next - now_);
        Trajectory path = filter.trajectory(current_, precharge);
        double need = divider.next_target() - counted_cycles_;
        Vco::Cycles cycles = vco.integrate(path, span);
        if (cycles.counted >= need) {
            double dt = time_to_count(path, need, span);
            advance(dt, vco.integrate(path, dt));
            counted_cycles_ = divider.next_target();
            divider_target();
            continue;
        }
        advance(span, cycles);
        now_ = t_next;
        if (slot < 0)
            return;
        when_[slot] = never;
        process(static_cast<Slot>(slot));
    }
}

void Loop::divider_target()
{
    switch (divider.reach_target()) {
    case Divider::Edge::fdiv_rise:
        when_[fdiv_rise] = now_ + divider.delay();
        break;
    case Divider::Edge::fdiv_fall:
        when_[fdiv_fall] = now_ + divider.delay();
        break;
    case Divider::Edge::half_rise:
        when_[half_rise] = now_ + divider.delay();
        break;
    }
}

void Loop::process(Slot slot)
{
    switch (slot) {
    case ref_edge:
        inputs_.ref_clk = !inputs_.ref_clk;
        ++ref_edges_;
        if (reference_running_)
            when_[ref_edge] = ref_start_ + 0.5 * ref_period_ * static_cast<double>(ref_edges_);
        if (inputs_.ref_clk) {
            if (!pfd.held())
                when_[pfd_lead] = now_ + pfd.delay();
            if (on_ref_rise)
                on_ref_rise(now_);
        }
        evaluate_logic();
        break;
    case pclk_edge:
        inputs_.pclk = !inputs_.pclk;
        when_[pclk_edge] = now_ + pclk_half_;
        evaluate_logic();
        break;
    case pfd_lead:
        if (pfd.set_lead())
            when_[pfd_clear] = now_ + pfd.reset_delay();
        refresh_current();
        break;
    case pfd_lag:
        if (pfd.set_lag())
            when_[pfd_clear] = now_ + pfd.reset_delay();
        refresh_current();
        break;
    case pfd_clear:
        pfd.clear();
        refresh_current();
        break;
    case fdiv_rise:
        inputs_.fdiv = true;
        inputs_.fdiv_half = false;
        if (!pfd.held())
            when_[pfd_lag] = now_ + pfd.delay();
        if (on_fdiv_rise)
            on_fdiv_rise(now_);
        evaluate_logic();
        break;
    case fdiv_fall:
        inputs_.fdiv = false;
        if (on_fdiv_fall)
            on_fdiv_fall(now_);
        evaluate_logic();
        break;
    case half_rise:
        inputs_.fdiv_half = true;
        if (on_half_rise)
            on_half_rise(now_);
        evaluate_logic();
        break;
    case pump_tick:
        refresh_current();
        break;
    case slot_count:
        break;
    }
}

void Loop::evaluate_logic()
{
    logic_.evaluate(inputs_);
    const LogicOutputs& present = logic_.outputs();
    LogicOutputs previous = applied_;
    applied_ = present;
    apply(previous, present);
}

void Loop::apply(const LogicOutputs& previous, const LogicOutputs& present)
{
    bool changed = previous.band != present.band || previous.trim != present.trim || previous.pre != present.pre ||
                   previous.s != present.s || previous.en != present.en || previous.pfd_rst != present.pfd_rst ||
                   previous.gate_en != present.gate_en || previous.p != present.p || previous.lock != present.lock;
    if (!changed)
        return;
    vco.set_band(present.band);
    pump.set_code(present.trim);
    pump.enable(present.en);
    precharge.set(present.pre, present.s);
    divider.set_modulus_input(present.p);
    if (present.pfd_rst != previous.pfd_rst || previous.band < 0) {
        pfd.hold(present.pfd_rst);
        if (present.pfd_rst)
            when_[pfd_lead] = when_[pfd_lag] = when_[pfd_clear] = never;
    }
    refresh_current();
    if (on_controls && previous.band >= 0)
        on_controls(now_, previous, present);
}

// Run to the next pclk edge of the given direction
void Loop::wait_pclk(bool rising)
{
    double next = when_[pclk_edge];
    if (inputs_.pclk == rising)  // the next edge goes the other way
        next += pclk_half_;
    run_until(next);
}

void Loop::apb_write(std::uint32_t address, std::uint32_t data)
{
    // Setup phase, then access phase until pready
    wait_pclk(false);
    inputs_.psel = true;
    inputs_.penable = false;
    inputs_.pwrite = true;
    inputs_.paddr = address;
    inputs_.pwdata = data;
    evaluate_logic();
    wait_pclk(true);
    wait_pclk(false);
    inputs_.penable = true;
    evaluate_logic();
    for (int cycle = 0;; ++cycle) {
        bool ready = logic_.outputs().pready;
        wait_pclk(true);
        if (ready)
            break;
        if (cycle > 64)
            throw std::runtime_error("APB write: no pready within 64 cycles");
        wait_pclk(false);
    }
    wait_pclk(false);
    inputs_.psel = inputs_.penable = inputs_.pwrite = false;
    evaluate_logic();
}

std::uint32_t Loop::apb_read(std::uint32_t address)
{
    wait_pclk(false);
    inputs_.psel = true;
    inputs_.penable = false;
    inputs_.pwrite = false;
    inputs_.paddr = address;
    evaluate_logic();
    wait_pclk(true);
    wait_pclk(false);
    inputs_.penable = true;
    evaluate_logic();
    std::uint32_t data = 0;
    for (int cycle = 0;; ++cycle) {
        bool ready = logic_.outputs().pready;
        data = logic_.outputs().prdata;
        wait_pclk(true);
        if (ready)
            break;
        if (cycle > 64)
            throw std::runtime_error("APB read: no pready within 64 cycles");
        wait_pclk(false);
    }
    wait_pclk(false);
    inputs_.psel = inputs_.penable = false;
    evaluate_logic();
    return data;
}

}  // namespace es
