// Logic bench: figures from the modulus record

#include "logic_checks.hpp"

#include <algorithm>
#include <cmath>
#include <string>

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

namespace {

// Refuse edges that do not rise in time
void check_order(const DividerRecord& edges, const char* what)
{
    for (size_t i = 1; i < edges.size(); ++i)
        if (!(edges[i].time > edges[i - 1].time))
            throw RecordError(std::string(what) + ": divider edges out of order");
}

}  // namespace

double first_modulus_off(const DividerRecord& edges, double after, int modulus)
{
    check_order(edges, "modulus record");
    if (edges.empty() || edges.back().time <= after)
        throw RecordError("modulus record: no edge after the change");
    for (const DividerEdge& edge : edges)
        if (edge.time > after && edge.p != modulus)
            return edge.time;
    return -1.0;
}

double worst_drift(const DividerRecord& edges, double after, double until, double target_hz)
{
    check_order(edges, "drift record");
    if (!(until > after) || !(target_hz > 0.0))
        throw RecordError("drift record: bad span or target");

    // Take the ring's mean frequency over each divider period inside the span
    double worst = 0.0;
    int periods = 0;
    for (size_t k = 1; k < edges.size(); ++k) {
        if (edges[k - 1].time <= after || edges[k].time > until)
            continue;
        double freq = (edges[k].ring_cycles - edges[k - 1].ring_cycles) / (edges[k].time - edges[k - 1].time);
        worst = std::max(worst, std::fabs(freq / target_hz - 1.0));
        ++periods;
    }
    if (periods == 0)
        throw RecordError("drift record: no divider period inside the span");
    return worst;
}

}  // namespace es
