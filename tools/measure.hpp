// Waveform measurements for the benches

#pragma once

#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

// Whitespace-separated fields of a line, and a whole-string finite number
std::vector<std::string> split_fields(const std::string& line);
bool parse_double(const std::string& text, double& value);

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// ngspice wrdata file (wr_singlescale, wr_vecnames): column 0 is time
struct Waveform {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    const std::vector<double>& signal(const std::string& name) const;
};

Waveform read_wrdata(const std::string& path);

enum class Edge { rising, falling };

struct Threshold {
    double level;
    double hysteresis;
};

Threshold threshold_at(double level);
Threshold midpoint_threshold(const std::vector<double>& values);

std::vector<double> find_crossings(const std::vector<double>& time, const std::vector<double>& values,
                                   const Threshold& threshold, Edge edge);

struct Frequency {
    double freq_hz;
    int cycles;
};

Frequency measure_frequency(const std::vector<double>& edges, double from, double to);

struct PhaseCycle {
    int index;
    double ref_time;
    double error_ps;
};

struct Phase {
    std::vector<PhaseCycle> cycles;
    double start_error_ps;
    double end_error_ps;
    double correction_pct;
};

Phase measure_phase(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                    double record_start, double record_end, double from, int skip, int last);

struct Count {
    double cycles;
    double expected_cycles;
    long count_error;
    double fout_ghz;
    double start_time;
    double end_time;
};

Count measure_count(const std::vector<double>& ref_edges, const std::vector<double>& osc_edges,
                    double ratio, int last);

// Value of a sampled signal at an instant, linear between samples
double value_at(const std::vector<double>& time, const std::vector<double>& values, double instant);

double mean_power_mw(const std::vector<double>& time, const std::vector<double>& voltage,
                     const std::vector<double>& current, double from, double to);

struct VcoPoint {
    int band;
    double vctrl;
    double freq_hz;
};

std::vector<VcoPoint> read_vco_table(const std::string& path);

struct BandRange {
    double low_hz;
    double high_hz;
};

struct VcoRange {
    std::vector<BandRange> bands;
    double fmin_ghz;
    double fmax_ghz;
    double overlap_pct;  // least over the pairs; an out-of-order pair reads <= 0
    int overlap_band;
    double osc_top_ghz;
    std::vector<int> out_of_order;  // bands whose next band is not faster
};

constexpr int band_count = 16;

VcoRange measure_vco(const std::vector<VcoPoint>& points, double v_lo, double v_hi);

// Gated clock: every output phase through a train of gate enables and disables
struct GateToggle {
    int index;             // 1 to the number of toggles
    bool enable;           // false: disable
    double time;           // enable crossing its level
    double phase_deg;      // after the last rising clock edge, in degrees of that clock period
    double shortest;       // shortest output phase that starts in this toggle's window, infinity if none
    int pulses;            // output high phases that start in the window
    int glitches;
};

struct Gate {
    std::vector<GateToggle> toggles;  // enable 1, disable 1, enable 2, ...
    double min_high;
    double min_low;
    double min_phase;  // zero where a runt was seen
    int worst;         // toggle of the shortest phase
    int pulses;
    int glitches;      // phases under a quarter period, and runts
    int runts;         // swings past a fifth of the swing from a rail that turn back before the level
    double clock_hz;
    double enable_gap_deg;   // widest gap between the enables' clock phases, around the period
    double disable_gap_deg;
};

struct GateSignals {
    const std::vector<double>& time;
    const std::vector<double>& clock;
    const std::vector<double>& enable;
    const std::vector<double>& out;
};

Gate measure_gate(const GateSignals& signals, double level, double from, int toggles);

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace measure
