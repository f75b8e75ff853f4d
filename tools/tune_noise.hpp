// Tuning stage noise: the ring's mean level, the stage's noise referred to vctrl, and its fit

#pragma once

#include "measure.hpp"

#include <iosfwd>
#include <string>
#include <vector>

namespace tune_noise {

using measure::Error;

// ngspice noise1 plot written by wrdata (wr_singlescale, wr_vecnames): frequency, inoise_spectrum,
// onoise_spectrum and one onoise_ column for every device and for every noise source of a device
struct NoiseTable {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> rows;  // one a frequency, in the order of names
};

NoiseTable read_noise_table(const std::string& path);

// One device's share of the input-referred noise at one frequency
struct Contribution {
    std::string device;  // as ngspice names it, such as n.xv2i.nsa
    double psd;          // V^2/Hz at the input
};

// Noise of the devices inside one instance, referred to the input source
struct Spectrum {
    std::vector<double> freq_hz;
    std::vector<double> psd;   // V^2/Hz
    std::vector<double> gain;  // output over input, onoise / inoise
    std::vector<std::vector<Contribution>> devices;  // at each frequency, largest first
};

// The device totals are the onoise_ columns whose name begins another column's name followed by '_' (the
// device's sources); they must add up to onoise_spectrum in power within 1 %
Spectrum referred_spectrum(const NoiseTable& table, const std::string& instance);

// S(f) = white + flicker / f, least squares on S_fit / S - 1 over [f_low, f_high]; neither part negative
struct FlickerFit {
    double white;        // V^2/Hz
    double flicker;      // V^2
    double worst_ratio;  // largest of S_fit / S and S / S_fit over the points
    int points;
};

FlickerFit fit_white_flicker(const Spectrum& spectrum, double f_low, double f_high);

// Mean of (p + n) / 2 over whole cycles of p - n from a time on
struct RingLevel {
    double mean_v;
    double freq_hz;
    int cycles;
};

RingLevel ring_level(const measure::Waveform& waveform, const std::string& positive, const std::string& negative,
                     double from);

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace tune_noise
