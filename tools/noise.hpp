// Ring noise by impulse sensitivity

#pragma once

#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

namespace noise {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Units: h in s/C is the delay of the ring's edges per charge into the kicked node (positive: later edges).
// Phase is the fraction of a cycle after the rising zero crossing of a0p - a0n. Current densities W and K are
// one-sided (A^2/Hz and A^2); the oscillator's phase noise S_phi is one-sided (rad^2/Hz) and L = S_phi / 2.

constexpr double boltzmann = 1.380649e-23;
constexpr double pi = 3.14159265358979323846;

// The ring's six nodes, as three differential pairs in the order of the ring, and the loads' bias
extern const std::vector<std::string> ring_nodes;
extern const char* const bias_node;
constexpr int node_count = 6;

// Zero crossings of a differential signal, four-point inverse interpolation
std::vector<double> zero_crossings(const std::vector<double>& time, const std::vector<double>& values, bool rising,
                                   double hysteresis);

// Crossing of one of the six kinds: pair 0..2 rising, then pair 0..2 falling; kind 0 defines phase 0
struct Crossing {
    double time;
    int kind;
};

std::vector<Crossing> ring_crossings(const std::vector<double>& time, const std::vector<std::vector<double>>& nodes);

// Nominal offset of a crossing kind in cycles: each of the three stages delays by a sixth of a cycle
double nominal_offset(int kind);

// Common grid of a run split by kicks: crossing = intercept[window] + offset[kind] + n * period, windows
// separated by the kicks, crossings within `settle` cycles after a kick left out
struct Grid {
    double period;
    std::vector<double> offset;     // per kind, seconds, offset[0] = 0
    std::vector<double> intercept;  // per window, seconds
    std::vector<int> used;          // crossings used per window
    std::vector<double> drift;      // per window: mean residual of its second half less its first, seconds
    double residual_rms;
    int crossings;
};

Grid fit_grid(const std::vector<Crossing>& crossings, const std::vector<double>& kicks, double from, double settle);

// Kicks: pairs of +q and -q at the same phase, `cycles` apart
struct Kick {
    double time;
    double charge;
    double phase;  // nominal
};

struct KickPlan {
    double period;
    double origin;  // a kind-0 crossing of the unkicked run
    double start;   // no kick before this
    int pairs;
    int cycles;     // between kicks
    double charge;
};

std::vector<Kick> plan_kicks(const KickPlan& plan);

// PWL current source into the kicked node: triangles of 2 ps base, with 1 ps points from `before` ahead of
// each kick to `after` past it, so that the run's step is 1 ps or less there
void write_kick_source(std::ostream& out, const std::vector<Kick>& kicks, double before, double after,
                       double stop);

std::vector<Kick> read_kicks(const std::string& path);
void write_kicks(std::ostream& out, const std::vector<Kick>& kicks);

// Phase shift of each kick, read from the grid of the kicked run
struct KickResult {
    double phase;  // measured, fraction of a cycle
    double charge;
    double shift;  // seconds
};

std::vector<KickResult> read_shifts(const Grid& grid, const std::vector<Kick>& kicks);

// ISF points from +q/-q pairs: h = (shift+ - shift-) / 2q; even = (shift+ + shift-) / 2q is what is not linear
struct IsfPoint {
    double phase;
    double h;
    double even;
};

std::vector<IsfPoint> pair_kicks(const std::vector<KickResult>& results);

// Fourier series of h over the cycle: h = a[0] + sum a[n] cos(2 pi n phase) + b[n] sin(2 pi n phase)
struct Isf {
    std::vector<double> a;
    std::vector<double> b;
    double fit_rms;  // rms of the points' residuals

    double at(double phase) const;
    double mean() const { return a.front(); }
    double rms() const;
};

Isf fit_isf(const std::vector<IsfPoint>& points, int order);

void write_isf(std::ostream& out, const std::vector<IsfPoint>& points);
std::vector<IsfPoint> read_isf(const std::string& path);

// Bias points of one unkicked cycle: the seven held nodes at `points` phases
struct BiasCycle {
    double period;
    double origin;  // kind-0 crossing that starts the cycle
    std::vector<double> phase;
    std::vector<std::vector<double>> volts;  // [point][node], ring nodes then the bias node
};

BiasCycle bias_cycle(const std::vector<double>& time, const std::vector<std::vector<double>>& nodes,
                     const std::vector<double>& bias, double from, int points);

void write_bias(std::ostream& out, const BiasCycle& cycle);
BiasCycle read_bias(const std::string& path);

// Holding sources, sense CCVSs and the .control steps of the .noise runs at every bias point
struct NoiseSweep {
    double fstart;
    double fstop;
    int per_decade;
};

void write_holds(std::ostream& out, const BiasCycle& cycle, const std::vector<std::string>& sensed,
                 const NoiseSweep& sweep, const std::string& folder);

// One-sided current density against frequency (onoise_spectrum of a 1 ohm sense, V/sqrt(Hz), squared)
struct Spectrum {
    std::vector<double> freq;
    std::vector<double> density;
};

Spectrum read_spectrum(const std::string& path);

// Fit density = W + K / f with equal relative weight at every frequency
struct WhiteFlicker {
    double white;    // A^2/Hz
    double flicker;  // A^2
    double worst_misfit;
};

WhiteFlicker fit_white_flicker(const Spectrum& spectrum, double fmin, double fmax);

// The sense chain's check: a 1 kOhm resistor into a held node gives 4 k T / R
double calibration_error(const Spectrum& spectrum, double ohms, double celsius);

struct Source {
    int point;
    double phase;
    std::string node;
    WhiteFlicker fit;
};

void write_sources(std::ostream& out, const std::vector<Source>& sources);
std::vector<Source> read_sources(const std::string& path);

// Phase noise of the ring from h and the sources of the kicked node, six nodes alike:
// white S_phi = A / f^2 with A = 6 f0^2 mean(h^2 W); flicker S_phi = C / f^3 with C = 6 f0^2 mean(h sqrt(K))^2
struct RingNoise {
    double white;    // A, rad^2/Hz x Hz^2
    double flicker;  // C, rad^2/Hz x Hz^3
    double h_rms;
    double h_mean;
    double white_min, white_max;
    double flicker_min, flicker_max;
    double loaded_ratio;   // mean(h^2 W) of the converter-loaded node over the kicked node's, if sensed
    double symmetry_rms;   // rms relative difference of W between the loaded node and the kicked one, shifted
};

RingNoise ring_noise(const Isf& isf, const std::vector<Source>& sources, double f0);

// L(f) in dBc/Hz from S_phi = A / f^2 + C / f^3
double phase_noise_dbc(double white, double flicker, double offset_hz);

// Diffusion check: seeded white current of one-sided density D as a PWL of Gaussian samples, linear between
// them, sigma^2 = D / (2 step); zero values give a reference run on the same breakpoints
struct Injection {
    unsigned long long seed;
    double density;
    double step;
    double from;
    double stop;
    bool zero;
};

std::vector<double> injection_samples(const Injection& injection);
void write_injection(std::ostream& out, const Injection& injection, const std::vector<double>& samples);

// Timing diffusion c (s^2/s): var(x(t + m T) - x(t)) = c m T + b, fitted over lags 1..max_lag
struct Diffusion {
    double rate;
    double intercept;
    double spread;  // standard deviation of the rate between quarters of the record, over 2
    int cycles;
};

Diffusion timing_diffusion(const std::vector<double>& excess, double period, int max_lag);

// Diffusion that the ISF predicts for the injected density, with the PWL's sinc^4 shape:
// c = sum_n |H_n|^2 S2(n f0), S2 the two-sided density
double predicted_diffusion(const Isf& isf, double density, double step, double f0);

// Excess time of the ring's edges that the ISF gives for the injected samples, at the given kind-0 crossings
std::vector<double> isf_excess(const Isf& isf, const std::vector<double>& crossings, double from, double step,
                               const std::vector<double>& samples);

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace noise
