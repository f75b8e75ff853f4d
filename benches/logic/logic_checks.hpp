// Logic bench: figures from the modulus record

#pragma once

#include <stdexcept>
#include <utility>
#include <vector>

namespace es {

class RecordError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Divider edge time and the modulus there
using ModulusRecord = std::vector<std::pair<double, int>>;

struct SpreadFigures {
    double before_on = -1.0;     // mean of the last block before spread on
    double first_on = -1.0;      // mean of the first block after it
    double first_off = -1.0;     // mean of the first block after spread off
    double back_s = -1.0;        // spread off to the first block back within 0.01 of N; -1 if never
    double largest_step = 0.0;   // largest change between neighbouring block means
    double peak_pct = -1.0;      // twice the mean offset over one triangle from spread on
    double tail = -1.0;          // mean of the last four blocks
};

// Means of `block` moduli; spread on at `on`, off at `off`, one triangle of `triangle` cycles
SpreadFigures spread_figures(const ModulusRecord& moduli, double on, double off, double ratio, size_t block,
                             size_t triangle);

// Divider edge time, the modulus there and the ring's cycles so far
struct DividerEdge {
    double time;
    int p;
    double ring_cycles;
};

using DividerRecord = std::vector<DividerEdge>;

// Time of the first edge after `after` whose modulus is not `modulus`; -1 if there is none
double first_modulus_off(const DividerRecord& edges, double after, int modulus);

// Largest |f / target - 1| of the ring over the divider periods that start after `after` and end by `until`
double worst_drift(const DividerRecord& edges, double after, double until, double target_hz);

}  // namespace es
