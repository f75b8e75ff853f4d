// Logic bench: figures from the modulus record

#include "logic_checks.hpp"

#include <algorithm>
#include <cmath>

namespace es {

SpreadFigures spread_figures(const ModulusRecord& moduli, double on, double off, double ratio, size_t block,
                             size_t triangle)
{
    // Refuse a record that cannot hold the figures
    if (block == 0 || triangle == 0 || !(on < off))
        throw RecordError("spread record: bad block, triangle or switch times");
    for (size_t i = 1; i < moduli.size(); ++i)
        if (!(moduli[i].first > moduli[i - 1].first))
            throw RecordError("spread record: divider edges out of order");
    size_t begin = 0;
    while (begin < moduli.size() && moduli[begin].first < on)
        ++begin;
    if (begin < block || begin + triangle > moduli.size() || moduli.back().first < off)
        throw RecordError("spread record: too short around spread on and off");

    // Average the moduli in blocks; keep each block's first and last edge
    struct Block {
        double first, last, mean;
    };
    std::vector<Block> means;
    for (size_t i = 0; i + block <= moduli.size(); i += block) {
        double sum = 0.0;
        for (size_t k = i; k < i + block; ++k)
            sum += moduli[k].second;
        means.push_back({moduli[i].first, moduli[i + block - 1].first, sum / static_cast<double>(block)});
    }
    if (means.size() < 4)
        throw RecordError("spread record: fewer than four blocks");

    // Read the blocks wholly before and after both switches
    SpreadFigures figures;
    for (size_t i = 0; i < means.size(); ++i) {
        const Block& here = means[i];
        if (i > 0)
            figures.largest_step = std::max(figures.largest_step, std::fabs(here.mean - means[i - 1].mean));
        if (here.last < on)
            figures.before_on = here.mean;
        if (here.first >= on && figures.first_on < 0.0)
            figures.first_on = here.mean;
        if (here.first >= off && figures.first_off < 0.0)
            figures.first_off = here.mean;
        if (here.first >= off && figures.back_s < 0.0 && std::fabs(here.mean - ratio) < 0.01)
            figures.back_s = here.first - off;
    }

    // Take the peak from the mean over one triangle, which is N less half the peak
    double sum = 0.0;
    for (size_t k = begin; k < begin + triangle; ++k)
        sum += moduli[k].second;
    figures.peak_pct = 200.0 * (ratio - sum / static_cast<double>(triangle)) / ratio;

    figures.tail = 0.0;
    for (size_t i = means.size() - 4; i < means.size(); ++i)
        figures.tail += means[i].mean / 4.0;
    return figures;
}

}  // namespace es
