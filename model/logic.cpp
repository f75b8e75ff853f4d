// Logic seen by the loop: es_ctrl's ports

#include "logic.hpp"

#include <cmath>

namespace es {

ForcedCodes::ForcedCodes(int band, int trim, double ratio)
{
    nint_ = static_cast<int>(std::floor(ratio));
    nfrac_ = static_cast<std::uint32_t>(std::lround((ratio - nint_) * (1 << 24)));
    if (nfrac_ >= (1u << 24)) {
        ++nint_;
        nfrac_ = 0;
    }
    mash_.reset(nint_);
    outputs_.band = band;
    outputs_.trim = trim;
    outputs_.pre = false;
    outputs_.s = 3;
    outputs_.en = true;
    outputs_.pfd_rst = false;
    outputs_.gate_en = true;
    outputs_.p = nint_;
}

// The modulus changes just after fdiv rises, as es_mash does
void ForcedCodes::evaluate(const LogicInputs& inputs)
{
    if (inputs.fdiv && !fdiv_) {
        mash_.clock(nint_, nfrac_);
        outputs_.p = mash_.p();
    }
    fdiv_ = inputs.fdiv;
}

}  // namespace es
