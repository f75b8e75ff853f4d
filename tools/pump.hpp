// Pump bench measurements

#pragma once

#include "char.hpp"

#include <cstdint>
#include <string>
#include <utility>
#include <vector>

namespace characterisation {

// Mismatch

// Normal draws from a seed, the same on every compiler: splitmix64 uniforms and Marsaglia's polar method
class NormalSource {
public:
    explicit NormalSource(std::uint64_t seed);
    double next();
    double uniform();  // in (0, 1)

private:
    std::uint64_t state_;
    bool has_spare_ = false;
    double spare_ = 0.0;
};

struct MismatchOptions {
    bool seeded = false;
    std::uint64_t seed = 0;
    double sigma_v = 0.015;  // threshold offset at one fin
    std::vector<std::pair<std::string, std::string>> copies;  // subcircuit, name of its copy
};

struct MismatchSummary {
    int devices = 0;
    double largest_v = 0.0;  // largest |delvtrand| written as a number
    int expressions = 0;     // devices whose nfin is a parameter, written as {sigma x draw / sqrt(nfin)}
};

// The netlist with delvtrand = sigma / sqrt(nfin) x a normal draw on every device line (N...), in file order, and
// each listed subcircuit copied under its new name right after its .ends. The copies' devices draw their own values,
// while every instance of one subcircuit shares its devices' draws. Unseeded, it only makes the copies.
std::string apply_mismatch(const std::string& text, const std::string& where, const MismatchOptions& options,
                           MismatchSummary& summary);

// Clocks

struct ClockPlan {
    double vdd = 0.7;
    double period = 4e-9;
    double first = 2.5e-9;    // first ref edge at the source
    double release = 0.3e-9;  // rst falls
    double edge = 20e-12;
    std::vector<double> offsets;  // fb behind ref at the source, one a cycle
    std::vector<double> second;   // a second fb source, empty for none
};

// Deck lines of the sources (vref at refi, vfb at fbi, vfb2 at fbi2, vrst at rsti), each high for a quarter
// period from its rising edge, so that a cycle's window from half a period before its ref edge to half a period
// after holds all four edges away from its ends; and the schedule ('cycle K REF_S OFFSET_S [SECOND_S]')
std::string clock_sources(const ClockPlan& plan);
std::string clock_schedule(const ClockPlan& plan);

// Cycles

struct ScheduledCycle {
    int index;
    double ref_s;     // source edge
    double offset_s;  // of the fb source that the measured front end sees
};

std::vector<ScheduledCycle> read_cycle_schedule(const std::string& path, int column);

struct Cycle {
    int index;
    double ref_s;     // ref rising edge at the PFD
    double phase_s;   // fb edge minus ref edge at the PFD
    double charge_c;  // into vctrl over the cycle, ref edge - T/2 to ref edge + T/2
    double offset_s;  // at the source
};

struct CycleNames {
    std::string ref, fb, current;
    std::string first, second;  // optional: first - second at the start and its largest magnitude over each cycle
    std::string up, dn;         // optional: the pump's up and dn inputs, high time in each cycle
};

struct CycleExtras {
    double largest_difference_v = 0.0;
    double start_difference_v = 0.0;  // first - second at the window's start, where the pump is idle
    double up_width_s = 0.0;
    double dn_width_s = 0.0;
};

std::vector<Cycle> measure_cycles(const Waveform& waveform, const std::vector<ScheduledCycle>& schedule,
                                  const CycleNames& names, double vdd, double period,
                                  std::vector<CycleExtras>* extras);

// Zero-charge offset: between the pair of cycles that brackets zero charge, else by the secant through the two
// cycles of least charge, or from one cycle and a given slope (charge over phase)
struct Zero {
    double phase_s;
    double offset_s;
    double slope_c_per_s;
    bool bracketed;
};

Zero zero_charge(const std::vector<Cycle>& cycles);
Zero zero_charge(const Cycle& cycle, double slope_c_per_s);

// Dynamic gain: straight lines of charge against phase error on each side, the error counted from the zero-charge
// phase and its size within [from, to]; UP is fb ahead (negative error), where the pump's up source charges vctrl
struct Line {
    double slope;
    double intercept;
    double worst_residual;
    int points;
};

Line fit_line(const std::vector<double>& x, const std::vector<double>& y);

struct Gain {
    Line up;  // charge against the error from the zero-charge phase
    Line dn;
    double gain_up;  // -slope / Icp up
    double gain_dn;  // -slope / Icp down
};

Gain dynamic_gain(const std::vector<Cycle>& cycles, double icp_up_a, double icp_dn_a, double from_s, double to_s,
                  double zero_s);

// Ripple: the amplitude at freq of a signal over whole cycles from 'from', fitted together with a level and a
// straight-line trend
struct Ripple {
    double amplitude;
    double mean;
    double drift_per_s;
};

Ripple fourier_component(const std::vector<double>& time, const std::vector<double>& values, double freq,
                         double from, int cycles);

// Reference spur of narrowband FM: vctrl = V1 cos(w t) gives a peak phase deviation beta = Kvco V1 / fref and
// sidebands of beta / 2 against the carrier
double spur_dbc(double kvco_hz_per_v, double ripple_v, double fref_hz);

// Pump table: 'point CODE VCTRL IUP IDN' records, currents out of the pump into vctrl
struct PumpTable {
    std::vector<std::vector<std::pair<double, std::pair<double, double>>>> codes;  // vctrl, (up, down) by code
};

PumpTable read_pump_table(const std::vector<Record>& records);
std::pair<double, double> pump_current(const PumpTable& table, int code, double vctrl);  // up, down (both > 0)
Figures pump_table_figures(const PumpTable& table, double v_mid);

// Idle pump: 'idle VCTRL I' (enabled, no pulse) and 'leak VCTRL I' (disabled) records, each current out of the pump
// into vctrl; the largest magnitude of each, in nA, and where the idle one lies
Figures idle_figures(const std::vector<Record>& records);

// Worst static phase error over seeds: 'spe_reset SEED VALUE_S' and 'spe_trim SEED VALUE_S' records, and the largest
// idle offset of the dummy node from 'dum_reset SEED VALUE_V' and 'dum_trim SEED VALUE_V' records where given
Figures worst_phase_error(const std::vector<Record>& records);

// Dummy node and charge through a long pulse: from the cycles of a run with a base cycle, an UP pulse and a DN pulse,
// each followed by 'after' cycles at the base offset
Figures pulse_figures(const std::vector<Record>& records, double icp_up_a, double icp_dn_a, int base, int up_cycle,
                      int dn_cycle, int after);

// delvtrand check: drain currents with delvtrand = d against the same devices with the gate moved by d
Figures delvtrand_figures(const std::map<std::string, double>& measures);

// Records of measure_cycles, for the commands that read them back
std::vector<Cycle> cycles_from_records(const std::vector<Record>& records);

}  // namespace characterisation
