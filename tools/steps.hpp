// Numeric steps of the loop bench

#pragma once

#include <iosfwd>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace steps {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Band: binary search for the highest band not above the target, then the nearer of it and the next
struct BandChoice {
    bool done;
    int band;
    int next;
    double freq_hz;
};

constexpr int band_count = 16;

BandChoice choose_band(const std::map<int, double>& measured, double target_hz);

// Preset: vctrl of the target by the secant through the point nearest it and the next nearest at least
// `spacing` away in vctrl
struct Point {
    double vctrl;
    double freq_hz;
};

struct Preset {
    double vctrl;
    double slope_hz_per_v;
    double last_error_mv;
};

Preset secant_preset(const std::vector<Point>& points, double target_hz, double spacing);

// Fitted oscillator table for the settling run, frequencies divided by the ratio
struct OscillatorTable {
    std::vector<double> vctrl;
    std::vector<double> freq_hz;
};

OscillatorTable fit_oscillator(const std::vector<Point>& points, double ratio, double vdd, double spacing);

// Trim: the pump code nearest Icp R = 2 pi N fc / |Kvco|
struct PumpCurrent {
    int code;
    double vctrl;
    double up_a;
    double down_a;
};

struct Trim {
    int code;
    double icp_a;
    double wanted_a;
};

Trim choose_trim(const std::vector<PumpCurrent>& table, double vctrl, double kvco_hz_per_v, double ratio,
                 double crossover_hz, double r_ohm);

// Phase step: release between two fdiv edges, reference edge at the PFD leading the second by the step
struct StepTiming {
    double fdiv_edge;
    double buffer_delay;
    double release;
    double reference_start;
    double stop;
};

double buffer_delay(const std::vector<double>& source_edges, const std::vector<double>& reference_edges,
                    double before, double period);

StepTiming step_timing(const std::vector<double>& fdiv_edges, const std::vector<double>& source_edges,
                       const std::vector<double>& reference_edges, double earliest_release, double step,
                       double period, double rise, int cycles);

// Settling run: the behavioural oscillator's start phase for a rising edge at a given time
struct SettleTiming {
    double osc_hz;
    double osc_phase_deg;
    double fdiv_edge;
    double reference_start;
    double stop;
};

SettleTiming settle_timing(double release, double freq_at_preset_hz, double slope_hz_per_v, double vctrl_preset,
                           double vctrl_start, double ratio, double buffer_delay, double step, double period,
                           double rise, int cycles);

// Start set: operating-point node voltages for both lock runs
using NodeVoltages = std::map<std::string, double>;

NodeVoltages read_operating_point(const std::string& path);

struct StartSet {
    std::vector<std::pair<std::string, double>> pll;
    std::vector<std::pair<std::string, double>> settle;
    double pbu_v;
    double dum_offset_v;
};

StartSet start_set(const NodeVoltages& nodes);

// Start state at the release: pump dummy against vctrl, replica gate against its operating point
struct StartState {
    double dum_mv;
    double pbu_mv;
    bool held;
};

StartState start_state(double dum_v, double vctrl_v, double pbu_v, double pbu_dc_v, double limit_mv);

// Readers
std::vector<Point> read_points(const std::string& path);
std::vector<double> read_edges(const std::string& path);
std::map<int, double> read_bands(const std::string& path);
std::vector<PumpCurrent> read_pump_currents(const std::string& path);

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace steps
