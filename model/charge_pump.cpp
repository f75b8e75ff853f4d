// Charge pump: source and sink currents by trim code and vctrl

#include "charge_pump.hpp"

#include <algorithm>

namespace es {

ChargePump::ChargePump(const Params& params) : table_(params.icp), leak_(params.pump_leak_a), vdd_(params.vdd) {}

double ChargePump::interpolate(int code, double vctrl, bool up) const
{
    const auto& points = table_[code];
    auto pick = [up](const PumpPoint& point) { return up ? point.up_a : point.down_a; };
    if (vctrl <= points.front().vctrl)
        return pick(points.front());
    if (vctrl >= points.back().vctrl)
        return pick(points.back());
    auto next = std::upper_bound(points.begin(), points.end(), vctrl,
                                 [](double v, const PumpPoint& point) { return v < point.vctrl; });
    auto previous = next - 1;
    double x = (vctrl - previous->vctrl) / (next->vctrl - previous->vctrl);
    return pick(*previous) + x * (pick(*next) - pick(*previous));
}

// Outside the table the current falls linearly to zero at the rail it pushes toward:
// the source's switch leaves saturation near vdd, the sink's near 0 V.
double ChargePump::source(int code, double vctrl) const
{
    double current = interpolate(code, vctrl, true);
    double top = table_[code].back().vctrl;
    if (vctrl > top)
        current *= std::max(0.0, (vdd_ - vctrl) / (vdd_ - top));
    return current;
}

double ChargePump::sink(int code, double vctrl) const
{
    double current = interpolate(code, vctrl, false);
    double bottom = table_[code].front().vctrl;
    if (vctrl < bottom)
        current *= std::max(0.0, vctrl / bottom);
    return current;
}

double ChargePump::current(bool lag, bool lead, double vctrl) const
{
    if (!pumping(lag, lead))
        return leak_;
    double current = 0.0;
    if (lag)
        current += source(code_, vctrl);
    if (lead)
        current -= sink(code_, vctrl);
    return current;
}

}  // namespace es
