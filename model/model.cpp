// Model: the loop around the Verilated logic, driven through its registers

#include "model.hpp"

#include <cmath>
#include <stdexcept>

#include "es_regs.h"

namespace es {

Model::Model(const Params& params, const ModelStart& start) : params_(params)
{
    loop_ = std::make_unique<Loop>(params_, logic_, start.pclk_offset_s);
    loop_->set_filter(start.vctrl, start.vc1);
    loop_->start_reference(start.first_ref_s);
    loop_->on_controls = [this](double time, const LogicOutputs& previous, const LogicOutputs& present) {
        LogicOutputs without_p = previous;
        without_p.p = present.p;
        bool only_p = without_p.band == present.band && without_p.trim == present.trim &&
                      without_p.pre == present.pre && without_p.s == present.s && without_p.en == present.en &&
                      without_p.pfd_rst == present.pfd_rst && without_p.gate_en == present.gate_en &&
                      without_p.lock == present.lock;
        if (only_p)
            return;
        changes_.push_back({time, previous, present});
        if (present.lock && !previous.lock && first_lock_ < 0.0)
            first_lock_ = time;
    };
}

void Model::reset()
{
    // Assert for four pclk periods, release between pclk edges
    loop_->set_reset(true);
    loop_->run_for(40e-9);
    loop_->run_for(2.5e-9);
    loop_->set_reset(false);
    reset_release_ = loop_->time();
    first_lock_ = -1.0;

    // Let the reset synchronisers release before the first bus transfer
    loop_->run_for(100e-9);
}

namespace {

std::uint32_t hw_read(void* context, std::uint32_t offset)
{
    return static_cast<Model*>(context)->read32(offset);
}

void hw_write(void* context, std::uint32_t offset, std::uint32_t value)
{
    static_cast<Model*>(context)->write32(offset, value);
}

void hw_wait(void* context, std::uint32_t us)
{
    static_cast<Model*>(context)->wait_us(us);
}

}  // namespace

es_hw Model::hw()
{
    return es_hw{this, hw_read, hw_write, hw_wait};
}

Calibration Model::read_calibration()
{
    Calibration result;
    std::uint32_t status = read32(ES_STATUS_OFFSET);
    std::uint32_t count = read32(ES_COUNT_OFFSET);
    result.state = static_cast<int>(ES_FIELD_GET(STATUS, STATE, status));
    result.locked = ES_FIELD_GET(STATUS, LOCK, status) != 0;
    result.cal_range = ES_FIELD_GET(STATUS, CAL_RANGE, status) != 0;
    result.cal_lock = ES_FIELD_GET(STATUS, CAL_LOCK, status) != 0;
    result.band = static_cast<int>(ES_FIELD_GET(STATUS, BAND, status));
    result.trim = static_cast<int>(ES_FIELD_GET(STATUS, TRIM, status));
    result.c_lo = static_cast<int>(ES_FIELD_GET(COUNT, C_LO, count));
    result.c_hi = static_cast<int>(ES_FIELD_GET(COUNT, C_HI, count));
    result.search = static_cast<int>(ES_FIELD_GET(COUNT, SEARCH, count));
    result.vctrl_lock_v = loop_->filter.vctrl();
    return result;
}

Calibration Model::cold_start(double ratio, double spread_pct, double timeout_us)
{
    // Register words from the bring-up code's own arithmetic
    es_ratio words;
    if (es_ratio_words(ratio * params_.fref_hz, spread_pct, &words) != ES_OK)
        throw std::runtime_error("ratio " + std::to_string(ratio) + " or spread " + std::to_string(spread_pct) +
                                 " % outside the bring-up code's range");

    // Reset, then the data registers, then CTRL
    reset();
    write32(ES_NINT_OFFSET, ES_FIELD_SET(NINT, NINT, words.nint));
    write32(ES_NFRAC_OFFSET, ES_FIELD_SET(NFRAC, NFRAC, words.nfrac));
    write32(ES_SSC_STEP_OFFSET, ES_FIELD_SET(SSC_STEP, STEP, words.ssc_step));
    write32(ES_CTRL_OFFSET, ES_FIELD_SET(CTRL, START, 1) | ES_FIELD_SET(CTRL, AUTO_RELOCK, 1) |
                                ES_FIELD_SET(CTRL, SSC_EN, words.ssc_step != 0));

    // Run in steps of a quarter microsecond; read STATUS every microsecond for an error
    double stop = reset_release_ + timeout_us * 1e-6;
    int step = 0;
    while (loop_->time() < stop) {
        loop_->run_for(0.25e-6);
        if (first_lock_ >= 0.0)
            break;
        if (++step % 4 == 0) {
            std::uint32_t status = read32(ES_STATUS_OFFSET);
            if (ES_FIELD_GET(STATUS, CAL_RANGE, status) || ES_FIELD_GET(STATUS, CAL_LOCK, status) ||
                ES_FIELD_GET(STATUS, STATE, status) == ES_STATE_ERROR)
                break;
        }
    }
    Calibration result = read_calibration();
    if (first_lock_ >= 0.0) {
        result.lock_time_us = (first_lock_ - reset_release_) * 1e6;
        result.locked = true;
    }
    return result;
}

}  // namespace es
