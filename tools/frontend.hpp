// Front-end noise records from .noise spectra and edge waveforms

#pragma once

#include "measure.hpp"

#include <functional>
#include <iosfwd>
#include <string>
#include <vector>

namespace frontend {

using measure::Error;

// ngspice wrdata of a noise plot (wr_singlescale, wr_vecnames): column 0 is frequency, the others amplitude
// densities in V/rtHz. With pts_per_summary set, onoise_DEVICE holds each device's share and onoise_DEVICE_PART
// its parts; onoise_spectrum is the whole output noise.
struct Spectra {
    std::string path;
    std::vector<double> freq;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;  // same order as names

    const std::vector<double>& column(const std::string& name) const;
    std::vector<std::string> devices() const;  // the onoise_DEVICE columns, parts left out
};

Spectra read_spectra(const std::string& path);

// Output noise power (V^2/Hz) at each frequency: the whole spectrum, or the devices that a test picks
std::vector<double> total_power(const Spectra& spectra);
std::vector<double> device_power(const Spectra& spectra, const std::function<bool(const std::string&)>& pick);

// Throws unless the devices' shares add up to the whole output noise within the relative tolerance
void check_device_sum(const Spectra& spectra, double tolerance);

// S(f) = white + flicker / f over [from, to]: least squares on the relative error, both terms at least zero,
// then each term raised where it leads until the form lies nowhere below the spectrum, so the record bounds it
struct WhiteFlicker {
    double white;
    double flicker;
    double raised;     // relative rise of white over the least-squares value
    double worst_pct;  // largest excess of the form over the spectrum, in percent of the spectrum
    int points;
};

WhiteFlicker fit_white_flicker(const std::vector<double>& freq, const std::vector<double>& power, double from,
                               double to);

// Mean power over the points, which must agree within the relative tolerance (a plateau)
double plateau(const std::vector<double>& freq, const std::vector<double>& power, double tolerance);

// Integral of power over [from, to], log-log straight between points; from and to must lie in the sweep
double integrate_power(const std::vector<double>& freq, const std::vector<double>& power, double from, double to);

// One edge of a waveform: crossing time, slope and 10-90 % transition time, the last such edge after a time
struct EdgeShape {
    double time;
    double slope;      // V/s, magnitude
    double rise_time;  // 10 to 90 % of vdd
};

EdgeShape measure_edge(const std::vector<double>& time, const std::vector<double>& values, double vdd,
                       measure::Edge edge, double after);

// Jitter of one stage held at its threshold: the held output noise from 1 / (2 pi t_r) up, over the edge's slope.
// Below that frequency the held stage's gain never acts during an edge.
struct StageJitter {
    double sigma_v;
    double low_hz;
    double jitter_s;
};

StageJitter stage_jitter(const std::vector<double>& freq, const std::vector<double>& power, const EdgeShape& edge);

// 'threshold NAME VALUE' lines of a hold deck's log; throws when there are none
struct Hold {
    std::string name;
    double value;
};

std::vector<Hold> read_holds(const std::string& path);

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace frontend
