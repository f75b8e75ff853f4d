// Per-cycle phase error files and their agreement

#include "phase_file.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

namespace es {

std::vector<PhaseCycle> read_phase_file(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw PhaseError(path + ": cannot open");
    std::vector<PhaseCycle> cycles;
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        std::istringstream words(text);
        std::string key;
        if (!(words >> key))
            continue;
        if (key == "cycle") {
            PhaseCycle cycle;
            std::string rest;
            if (!(words >> cycle.index >> cycle.ref_time >> cycle.error_ps) || (words >> rest) ||
                !std::isfinite(cycle.error_ps))
                throw PhaseError(path + ":" + std::to_string(number) + ": garbled cycle line");
            if (!cycles.empty() && cycle.index <= cycles.back().index)
                throw PhaseError(path + ":" + std::to_string(number) + ": cycle index out of order");
            cycles.push_back(cycle);
            continue;
        }
        std::string equals;
        double value;
        if (!(words >> equals >> value) || equals != "=")
            throw PhaseError(path + ":" + std::to_string(number) + ": garbled line");
    }
    if (cycles.empty())
        throw PhaseError(path + ": no cycle lines");
    return cycles;
}

void write_phase_cycles(std::ostream& out, const std::vector<PhaseCycle>& cycles)
{
    char buffer[96];
    for (const PhaseCycle& cycle : cycles) {
        std::snprintf(buffer, sizeof buffer, "cycle %d %.12e %.4f", cycle.index, cycle.ref_time, cycle.error_ps);
        out << buffer << "\n";
    }
}

Agreement agreement(const std::vector<PhaseCycle>& model, const std::vector<PhaseCycle>& transistor)
{
    std::map<int, double> by_index;
    for (const PhaseCycle& cycle : model)
        by_index[cycle.index] = cycle.error_ps;
    double sum_transistor = 0.0, sum_difference = 0.0;
    int count = 0;
    for (const PhaseCycle& cycle : transistor) {
        auto found = by_index.find(cycle.index);
        if (found == by_index.end())
            continue;
        sum_transistor += cycle.error_ps * cycle.error_ps;
        double difference = cycle.error_ps - found->second;
        sum_difference += difference * difference;
        ++count;
    }
    if (count < 5)
        throw PhaseError("only " + std::to_string(count) + " cycles in common, need at least 5");
    Agreement result;
    result.cycles = count;
    result.rms_transistor_ps = std::sqrt(sum_transistor / count);
    result.rms_difference_ps = std::sqrt(sum_difference / count);
    if (!(result.rms_transistor_ps > 0.0))
        throw PhaseError("the transistor phase error is zero in every common cycle");
    result.agreement_pct = 100.0 * result.rms_difference_ps / result.rms_transistor_ps;
    return result;
}

double correction_ratio(const std::vector<PhaseCycle>& model, const std::vector<PhaseCycle>& transistor, int first,
                        int last)
{
    auto error_at = [](const std::vector<PhaseCycle>& cycles, int index, const char* run) {
        for (const PhaseCycle& cycle : cycles)
            if (cycle.index == index)
                return cycle.error_ps;
        throw PhaseError(std::string(run) + " has no cycle " + std::to_string(index));
    };
    if (!(last > first))
        throw PhaseError("the correction needs a last cycle after the first");
    double model_correction = error_at(model, first, "the model") - error_at(model, last, "the model");
    double transistor_correction =
        error_at(transistor, first, "the transistor run") - error_at(transistor, last, "the transistor run");
    if (model_correction == 0.0)
        throw PhaseError("the model corrects no phase from cycle " + std::to_string(first) + " to " +
                         std::to_string(last));
    return transistor_correction / model_correction;
}

}  // namespace es
