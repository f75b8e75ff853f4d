// Block characterisation for the loop model and the oscillator bench

#pragma once

#include "measure.hpp"

#include <complex>
#include <iosfwd>
#include <map>
#include <string>
#include <vector>

namespace characterisation {

using measure::Error;
using measure::Waveform;

// vctrl staircase of one oscillator run
struct Level {
    double vctrl;
    double from;  // measurement window
    double to;
};

struct Staircase {
    std::vector<Level> levels;
    double stop;
    std::string pwl;  // source text, "PWL(t v t v ...)"
};

// The oscillator bench's five points: both rails and the three levels
std::vector<double> staircase_points(double vdd, double v_lo, double v_mid, double v_hi);
// The seven points that the logic's search and gain count and the gain at V_mid read (both rails, the three
// levels, V_mid +- 30 mV): the characterisation for the model
std::vector<double> read_points(double vdd, double v_lo, double v_mid, double v_hi);
Staircase make_staircase(const std::vector<double>& points, double first_settle, double settle, double window,
                         double edge);
std::vector<Level> read_schedule(const std::string& path);

// one band's run: frequency, supply current, duty cycle and the ring's swing at each level; divider delay and
// high time
struct BandLevel {
    double vctrl;
    double freq_hz;  // 0 where the ring does not oscillate
    double supply_a;
    double duty_pct;
    double swing_first_v;   // peak-to-peak v(ckp) - v(ckn), first half of the window
    double swing_second_v;  // second half
    double swing_ratio;     // second over first, 0 without a first swing
    bool decaying;          // edges in the window, but a swing that falls: read as not oscillating
};

// A level whose swing ratio lies below this is read as not oscillating
extern const double decay_ratio;

struct DividerEdge {
    double delay_s;
    double high_periods;
};

struct BandRun {
    std::vector<BandLevel> levels;
    std::vector<DividerEdge> divider;
};

BandRun measure_band(const Waveform& waveform, const std::vector<Level>& levels, double vdd, double divider_from);

// Divider's half-cycle tap, one division cycle from an fdiv rise to the next. The tap rises once a cycle from
// modulus 12 on and stays low below. clean: as many rises at 0.1, 0.5 and 0.9 of the supply as expected, each
// counted after the tap has been 0.05 of the supply on the other side, so that a dip or a runt pulse shows.
struct TapCycle {
    int modulus;
    double start_s;
    double length_s;
    int rises;         // at half the supply
    bool clean;
    double fraction;   // first rise at half the supply after the cycle's start, over the cycle; -1 without one
};

int tap_rises_expected(int modulus);
std::vector<TapCycle> tap_cycles(const std::vector<double>& time, const std::vector<double>& tap, double vdd,
                                 const std::vector<double>& fdiv_rises, const std::vector<int>& moduli);

struct TapFigures {
    int cycles;
    int glitches;         // cycles that are not clean
    double min_fraction;  // over the cycles with a rise that expect one
    double max_fraction;
};

TapFigures tap_figures(const std::vector<TapCycle>& cycles);

// The tap run's modulus sequence. The p bits change a set time after each planned fdiv rise, where the logic
// writes them, and the run before the first change is that of a run at the first modulus alone, whose fdiv
// rises are given (the third is the first planned one). Moduli 14 to 31 only: p then may change up to 7 input
// periods after fdiv.
struct TapPlan {
    double first_rise_s;
    std::vector<int> moduli;
    double stop_s;
    std::string sources;  // Vp0..Vp4 from nodes pg0..pg4, PWL
};

TapPlan plan_tap_run(const std::vector<double>& fdiv_rises, const std::vector<int>& moduli, double fin_hz,
                     double vdd);

// filter impedance at vctrl: Z = 1 / (j w C2 + 1 / (R + 1 / (j w C1)))
struct FilterFit {
    double r_ohm;
    double c1_f;
    double c2_f;
    double worst_error_pct;
};

FilterFit fit_filter(const std::vector<double>& freq_hz, const std::vector<std::complex<double>>& impedance);

// precharge settling: equivalent time constant t(fraction) / ln(1 / fraction)
struct Settling {
    double tau_s;
    double step_v;
};

Settling measure_settling(const std::vector<double>& time, const std::vector<double>& values, double from,
                          double final_v, double fraction);

// PFD at zero phase error
struct PfdTiming {
    double reset_s;  // both-on width
    double delay_s;  // input edge to output rising, mean of both sides
    int cycles;
};

PfdTiming measure_pfd(const Waveform& waveform, const std::string& ref, const std::string& fb,
                      const std::string& up, const std::string& dn, double vdd, int skip);

// records: 'key value...' lines, '#' comments
struct Record {
    std::string key;
    std::vector<double> values;
    std::string where;
};

std::vector<Record> read_records(const std::string& path);

// the model's parameter file, checked
struct Conditions {
    std::string corner;
    double vdd;
    double temp;
    double rfac;
    double cfac;
    double fref_hz;
};

struct Figures {
    std::vector<std::pair<std::string, double>> list;
    void add(const std::string& name, double value) { list.push_back({name, value}); }
};

// partial: bands without records are named unmeasured in the file, for a bench that characterises only the bands
// that its calibration reads
Figures assemble_parameters(const std::vector<Record>& records, const Conditions& conditions, bool partial,
                            std::ostream& params, std::ostream& log);

// oscillator bench figures over the measured precharge window
Figures oscillator_window(const std::vector<Record>& records, double vdd, double divider_fmax_ghz,
                          std::ostream& log);

// single-deck benches: figures from the .meas results ('name = value' lines) or printed records of a log
std::map<std::string, double> read_measures(const std::string& path);
Figures lf_figures(const std::map<std::string, double>& measures, double vdd);
// Held frequency error from the settled vctrl, with the oscillator's local gain (signed, Hz/V) at fout
Figures refstop_figures(const std::map<std::string, double>& measures, double kvco_hz_per_v, double fout_hz);

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace characterisation
