// Noise view: random jitter by source at the lock point

#pragma once

#include <array>
#include <complex>
#include <functional>
#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

#include "linear.hpp"
#include "params.hpp"

namespace es {

class NoiseError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// The block runs' records (one-sided PSDs, SI units), as ring.rec, tune.rec and frontend.rec concatenated
struct NoiseRecords {
    int ring_band = 0;
    double ring_vctrl_v = 0.0;
    double ring_f0_hz = 0.0;
    double ring_white_rad2hz = 0.0;     // S_phi = A / f^2, free-running
    double ring_flicker_rad2hz2 = 0.0;  // S_phi = C / f^3
    int ring_kicks = 0;
    int ring_bias_points = 0;
    double tune_vctrl_v = 0.0;
    double tune_white_v2hz = 0.0;  // S_v = W + F / f at vctrl
    double tune_flicker_v2 = 0.0;
    double pump_vctrl_v = 0.0;
    int pump_trim = 0;
    double pump_white_a2hz = 0.0;  // S_i = W + F / f with UP and DN both on
    double pump_flicker_a2 = 0.0;
    double bias_white_a2hz = 0.0;
    double bias_flicker_a2 = 0.0;
    double resistor_v2hz = 0.0;  // 4 k T R
    double pfd_jitter_s = 0.0;   // rms, per reference edge
    double divider_jitter_s = 0.0;
    double reference_floor_dbc_hz = 0.0;
};

NoiseRecords parse_noise(std::istream& in, const std::string& name);
NoiseRecords read_noise(const std::string& path);

enum class NoiseSource { ring, tune, pump, bias, resistor, edges, reference };
constexpr int noise_source_count = 7;
const std::array<NoiseSource, noise_source_count>& noise_sources();
const char* noise_source_name(NoiseSource source);

// The loop at its lock point as the noise sees it
struct NoiseLoop {
    std::function<std::complex<double>(double)> closed_loop;        // H, 1 at DC
    std::function<std::complex<double>(double)> resistor_to_vctrl;  // loop open at the pump
    double kvco_hz_per_v = 0.0;
    double ratio = 0.0;
    double fref_hz = 0.0;
    double icp_a = 0.0;
    double on_fraction = 0.0;  // share of each reference period with the pump's output connected: the reset overlap
};

NoiseLoop noise_loop(const LinearLoop& loop, double fref_hz, double pfd_reset_s);

// Each source's phase noise at the output, one-sided S_phi(f) in rad^2/Hz:
//   ring            (A / f^2 + C / f^3) |1 - H|^2
//   tuning stage    Kvco^2 (W + F / f) / f^2 |1 - H|^2
//   filter resistor Kvco^2 |T_R|^2 4kTR / f^2 |1 - H|^2
//   pump, bias      (2 pi / Icp)^2 on_fraction (W + F / f) N^2 |H|^2
//   PFD, divider    (2 pi fref)^2 2 (J_pfd^2 + J_div^2) / fref N^2 |H|^2  (white edge jitter, sampled at fref)
//   reference       2 10^(L / 10) N^2 |H|^2
class NoiseView {
public:
    // ring_scale multiplies the ring's record, for a kick run whose free-running frequency was not the output's
    NoiseView(const NoiseRecords& records, const NoiseLoop& loop, double ring_scale = 1.0);

    double output_psd(NoiseSource source, double f_hz) const;
    double total_psd(double f_hz) const;

    // rms jitter in seconds at the output, integrated from f1 to f2
    double jitter_s(NoiseSource source, double f1_hz, double f2_hz, int per_decade) const;
    double total_jitter_s(double f1_hz, double f2_hz, int per_decade) const;
    double output_hz() const { return loop_.ratio * loop_.fref_hz; }

private:
    NoiseRecords records_;
    NoiseLoop loop_;
    double ring_scale_;
};

// Integral of a PSD over [from, to] on a log grid of per_decade points a decade, trapezoids in ln f
double integrate_log(const std::function<double(double)>& psd, double from_hz, double to_hz, int per_decade);

// L(f) in dBc/Hz of a one-sided S_phi
double dbc_per_hz(double s_phi);

// Phase error at the output, in rad, that the modulator's quantisation leaves after each reference cycle: the
// running sum of the chosen modulus less the intended ratio, with the logic's MASH 1-1-1 and triangle, the ratio's
// words made as the bring-up code makes them. The first skip cycles are left out.
std::vector<double> mash_phase_error(double ratio, double spread_pct, int cycles, int skip);

// One-sided PSD (rad^2/Hz) of a sequence sampled at fs, Welch's average of Hann-windowed segments with half
// overlap; bin k of the result lies at k fs / segment
std::vector<double> welch_psd(const std::vector<double>& samples, int segment, double fs_hz);

// rms jitter (s) of the modulator's quantisation at the output through |H|^2 from f1 to f2, and the same from the
// textbook form of a MASH 1-1-1 with white uniform error, (2 pi)^2 / (12 fref) (2 sin(pi f / fref))^4 two-sided
struct MashJitter {
    double simulated_s = 0.0;
    double textbook_s = 0.0;
    int cycles = 0;
};
MashJitter mash_jitter(const NoiseLoop& loop, double spread_pct, double f1_hz, double f2_hz);

// The view at a lock point of the linear view, with its figures
constexpr double noise_from_hz = 10e3;
constexpr double noise_to_hz = 100e6;
constexpr int noise_per_decade = 50;
constexpr double noise_spread_pct = 0.5;

struct NoiseFigures {
    std::array<double, noise_source_count> source_s{};
    double total_s = 0.0;
    MashJitter mash;
    double spread_s = 0.0;  // total with the modulator's quantisation, spread on
    double ring_scale = 1.0;
};

// Throws when the records were made at another band, trim or lock point (10 mV), or by a kick run more than 10 %
// off the output frequency; the ring's record is scaled by (f_out / f0)^2 within that
NoiseView noise_view(const Params& params, const LinearPoint& point, const NoiseRecords& records, std::ostream& log,
                     double* ring_scale = nullptr);
// With spectra given, each source's L(f) is written there too (write_noise_spectra)
NoiseFigures noise_figures(const Params& params, const LinearPoint& point, const NoiseRecords& records,
                           std::ostream& log, std::ostream* spectra = nullptr);

// f and each source's L(f) in dBc/Hz with the total, on the integration grid
void write_noise_spectra(std::ostream& out, const NoiseView& view);

}  // namespace es
