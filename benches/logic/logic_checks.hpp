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

}  // namespace es
