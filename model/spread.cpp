// Triangle measurement of the spread frequency record

#include "spread.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace es {

// Turning points from a coarse moving average; a line fitted to each ramp's middle; adjacent lines intersected
std::vector<Apex> triangle_apexes(const std::vector<double>& freq_hz, int block)
{
    // Average over blocks
    std::vector<double> mean;
    for (size_t i = 0; i + block <= freq_hz.size(); i += block) {
        double sum = 0.0;
        for (int k = 0; k < block; ++k)
            sum += freq_hz[i + k];
        mean.push_back(sum / block);
    }
    int n = static_cast<int>(mean.size());
    int half = std::max(2, 256 / block);

    // Find turning points of a wider average
    std::vector<double> smooth(n, 0.0);
    for (int i = 0; i < n; ++i) {
        int a = std::max(0, i - half), b = std::min(n - 1, i + half);
        double sum = 0.0;
        for (int k = a; k <= b; ++k)
            sum += mean[k];
        smooth[i] = sum / (b - a + 1);
    }
    std::vector<int> turns;
    int reach = std::max(4, 1024 / block);
    for (int i = reach; i < n - reach; ++i) {
        bool top = true, bottom = true;
        for (int k = i - reach; k <= i + reach; ++k) {
            if (smooth[k] > smooth[i])
                top = false;
            if (smooth[k] < smooth[i])
                bottom = false;
        }
        double low = *std::min_element(smooth.begin() + (i - reach), smooth.begin() + (i + reach + 1));
        double high = *std::max_element(smooth.begin() + (i - reach), smooth.begin() + (i + reach + 1));
        bool turning = high - low > 1e-5 * std::fabs(smooth[i]);  // a flat record has no apex
        if (turning && (top || bottom) && (turns.empty() || i - turns.back() > 2 * reach))
            turns.push_back(i);
    }

    // Fit each ramp between turning points, away from both ends
    struct Line {
        double slope, offset;
    };
    std::vector<Line> lines;
    for (size_t t = 0; t + 1 < turns.size(); ++t) {
        int a = turns[t] + reach / 2, b = turns[t + 1] - reach / 2;
        double sx = 0, sy = 0, sxx = 0, sxy = 0;
        int m = 0;
        for (int i = a; i <= b; ++i, ++m) {
            double x = (i + 0.5) * block;
            sx += x;
            sy += mean[i];
            sxx += x * x;
            sxy += x * mean[i];
        }
        double slope = (m * sxy - sx * sy) / (m * sxx - sx * sx);
        lines.push_back({slope, (sy - slope * sx) / m});
    }
    std::vector<Apex> apexes;
    for (size_t t = 0; t + 1 < lines.size(); ++t) {
        double x = (lines[t + 1].offset - lines[t].offset) / (lines[t].slope - lines[t + 1].slope);
        apexes.push_back({x, lines[t].offset + lines[t].slope * x, lines[t].slope > 0.0});
    }
    return apexes;
}

SpreadFigures spread_figures(const std::vector<Apex>& apexes)
{
    double peak_sum = 0.0, period_sum = 0.0;
    int peaks = 0, periods = 0;
    for (size_t i = 0; i + 1 < apexes.size(); ++i) {
        if (apexes[i].top == apexes[i + 1].top)
            throw std::runtime_error("spread: two apexes of one kind in a row");
        const Apex& top = apexes[i].top ? apexes[i] : apexes[i + 1];
        const Apex& bottom = apexes[i].top ? apexes[i + 1] : apexes[i];
        peak_sum += 100.0 * (top.freq_hz - bottom.freq_hz) / top.freq_hz;
        ++peaks;
    }
    for (size_t i = 0; i + 2 < apexes.size(); ++i) {
        period_sum += apexes[i + 2].cycle - apexes[i].cycle;
        ++periods;
    }
    if (peaks == 0 || periods == 0)
        throw std::runtime_error("spread: fewer than three triangle apexes in the frequency record");
    return {peak_sum / peaks, period_sum / periods};
}

}  // namespace es
