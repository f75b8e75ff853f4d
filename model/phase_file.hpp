// Per-cycle phase error files and their agreement

#pragma once

#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

namespace es {

class PhaseError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One line a reference cycle, as es_measure phase writes it: cycle INDEX REF_TIME_S ERROR_PS, where the
// error is the fdiv edge minus the ref edge; lines 'name = number' may follow
struct PhaseCycle {
    int index;
    double ref_time;
    double error_ps;
};

std::vector<PhaseCycle> read_phase_file(const std::string& path);
void write_phase_cycles(std::ostream& out, const std::vector<PhaseCycle>& cycles);

// 100 rms(e_tr - e_model) / rms(e_tr) over the cycle indices both have
struct Agreement {
    int cycles;
    double rms_transistor_ps;
    double rms_difference_ps;
    double agreement_pct;
};

Agreement agreement(const std::vector<PhaseCycle>& model, const std::vector<PhaseCycle>& transistor);

// The transistor run's phase correction from cycle first to cycle last over the model's,
// (e_tr[first] - e_tr[last]) / (e_model[first] - e_model[last]); above 1 where the transistors correct more
double correction_ratio(const std::vector<PhaseCycle>& model, const std::vector<PhaseCycle>& transistor, int first,
                        int last);

}  // namespace es
