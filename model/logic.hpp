// Logic seen by the loop: es_ctrl's ports

#pragma once

#include <cstdint>

#include "mash.hpp"

namespace es {

struct LogicInputs {
    bool ref_clk = false;
    bool fdiv = false;
    bool fdiv_half = false;
    bool pclk = false;
    bool presetn = false;
    bool psel = false;
    bool penable = false;
    bool pwrite = false;
    std::uint32_t paddr = 0;
    std::uint32_t pwdata = 0;
};

struct LogicOutputs {
    int band = 0;
    int trim = 0;
    bool pre = false;
    int s = 3;
    bool en = false;
    bool pfd_rst = true;
    bool gate_en = false;
    int p = 20;
    bool lock = false;
    std::uint32_t prdata = 0;
    bool pready = true;
    bool pslverr = false;
};

class Logic {
public:
    virtual ~Logic() = default;
    virtual void evaluate(const LogicInputs& inputs) = 0;
    virtual const LogicOutputs& outputs() const = 0;
};

// Codes forced from outside (logic bypassed): MASH at the ratio, pump on, no precharge
class ForcedCodes : public Logic {
public:
    ForcedCodes(int band, int trim, double ratio);

    void hold_pfd(bool held) { outputs_.pfd_rst = held; }
    void evaluate(const LogicInputs& inputs) override;
    const LogicOutputs& outputs() const override { return outputs_; }

private:
    LogicOutputs outputs_;
    Mash mash_;
    int nint_;
    std::uint32_t nfrac_;
    bool fdiv_ = false;
};

}  // namespace es
