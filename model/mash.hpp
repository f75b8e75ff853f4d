// MASH 1-1-1 modulator, as es_mash

#pragma once

#include <cstdint>

namespace es {

class Mash {
public:
    explicit Mash(int p_reset = 20) { reset(p_reset); }

    void reset(int p_reset)
    {
        acc1_ = acc2_ = acc3_ = 0;
        carry1_d1_ = carry1_d2_ = carry2_d1_ = carry2_d2_ = carry3_d1_ = carry3_d2_ = 0;
        y_ = 0;
        p_ = p_reset;
    }

    // one fdiv rising edge
    void clock(int nint, std::uint32_t nfrac)
    {
        const std::uint32_t mask = (1u << 24) - 1;
        std::uint32_t sum1 = acc1_ + (nfrac & mask), sum2 = acc2_ + acc1_, sum3 = acc3_ + acc2_;
        int carry1 = sum1 >> 24, carry2 = sum2 >> 24, carry3 = sum3 >> 24;
        int y = carry1_d2_ + carry2_d1_ - carry2_d2_ + carry3 - 2 * carry3_d1_ + carry3_d2_;
        acc1_ = sum1 & mask;
        acc2_ = sum2 & mask;
        acc3_ = sum3 & mask;
        carry1_d2_ = carry1_d1_;
        carry1_d1_ = carry1;
        carry2_d2_ = carry2_d1_;
        carry2_d1_ = carry2;
        carry3_d2_ = carry3_d1_;
        carry3_d1_ = carry3;
        y_ = y;
        p_ = (nint + y) & 31;
    }

    int p() const { return p_; }
    int y() const { return y_; }

private:
    std::uint32_t acc1_, acc2_, acc3_;
    int carry1_d1_, carry1_d2_, carry2_d1_, carry2_d2_, carry3_d1_, carry3_d2_;
    int y_;
    int p_;
};

}  // namespace es
