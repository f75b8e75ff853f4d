// Triangle measurement of the spread frequency record

#pragma once

#include <vector>

namespace es {

// Apexes of a triangular frequency record (one value a reference cycle): lines fitted to each ramp's middle,
// adjacent lines intersected
struct Apex {
    double cycle;
    double freq_hz;
    bool top;
};
std::vector<Apex> triangle_apexes(const std::vector<double>& freq_hz, int block);

// Peak down-spread from each top and its neighbouring bottom, period between apexes of one kind
struct SpreadFigures {
    double peak_pct;
    double period_cycles;
};
SpreadFigures spread_figures(const std::vector<Apex>& apexes);

}  // namespace es
