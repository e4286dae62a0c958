// Eye, margin and fit measurements
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

#include "analog.hpp"

namespace seaglass {

std::array<double, 3> eye_openings(const std::vector<std::pair<int, double>>& samples) {
    constexpr double none = std::numeric_limits<double>::quiet_NaN();
    std::array<double, 4> low{none, none, none, none}, high{none, none, none, none};
    for (const auto& [symbol, value] : samples) {
        if (symbol < 0 || symbol > 3) {
            throw std::runtime_error("sample of symbol " + std::to_string(symbol));
        }
        if (std::isnan(low[symbol]) || value < low[symbol]) low[symbol] = value;
        if (std::isnan(high[symbol]) || value > high[symbol]) high[symbol] = value;
    }
    std::array<double, 3> openings{};
    for (int level = 0; level < 3; ++level) {
        if (std::isnan(high[level]) || std::isnan(low[level + 1])) {
            throw std::runtime_error("no sample of level " + std::to_string(level) + " or " +
                                     std::to_string(level + 1));
        }
        openings[level] = low[level + 1] - high[level];
    }
    return openings;
}

Line line_fit(const std::vector<double>& xs, const std::vector<double>& ys) {
    size_t n = xs.size();
    if (n < 2 || ys.size() != n) {
        throw std::runtime_error("a line needs two or more points of equal count");
    }
    double sum_x = 0, sum_y = 0, sum_xx = 0, sum_xy = 0;
    for (size_t i = 0; i < n; ++i) {
        sum_x += xs[i];
        sum_y += ys[i];
        sum_xx += xs[i] * xs[i];
        sum_xy += xs[i] * ys[i];
    }
    double denominator = n * sum_xx - sum_x * sum_x;
    if (denominator == 0) {
        throw std::runtime_error("a line needs two or more distinct x values");
    }
    Line line;
    line.slope = (n * sum_xy - sum_x * sum_y) / denominator;
    line.intercept = (sum_y - line.slope * sum_x) / n;
    return line;
}

std::array<double, 3> equalised_openings(const Taps& C, const std::vector<double>& held,
                                         const std::vector<int>& symbols, double unit) {
    if (held.size() != symbols.size() || held.size() < 3) {
        throw std::runtime_error("equalised openings need three or more held values with their symbols");
    }
    if (C.main <= 0) {
        throw std::runtime_error("main tap must be positive to refer the margin back");
    }
    std::vector<std::pair<int, double>> samples;
    for (size_t n = 1; n + 1 < held.size(); ++n) {
        double z = C.pre * held[n + 1] / unit + C.main * held[n] / unit + C.post * held[n - 1] / unit + C.dc -
                   C.h * level_value(symbols[n - 1]);
        samples.emplace_back(symbols[n], z * unit / C.main);
    }
    return eye_openings(samples);
}

namespace {

struct Enumeration {
    const Params* params;
    const Taps* C;
    double Q;
    double tail;
    double unit;
    int position_low;                        // offset of the first enumerated symbol from n
    int cursor_low, cursor_high;
    std::vector<double> value, slope;        // by cursor - cursor_low
    std::array<Thresholds, 3> thresholds;    // samples n-1, n, n+1
    std::array<double, 3> adc_gain;
    std::array<int, 16> symbol{};
    std::array<double, 4> low, high;         // equalised z by level of symbol n
    double sigma_low, sigma_high;
    long patterns = 0;
};

int x_of(const Enumeration& run, int sample, double held) {
    return 2 * quantise(run.thresholds[sample], run.adc_gain[sample] * held) - 15;
}

void leaf(Enumeration& run, const std::array<double, 3>& u, const std::array<double, 3>& slope) {
    const Params& params = *run.params;
    std::array<int, 3> x_low{}, x_high{};
    for (int sample = 0; sample < 3; ++sample) {
        double comparator = params.noise_comparator / run.adc_gain[sample];
        double jitter = params.jitter * slope[sample];
        double sigma = std::sqrt(params.noise_front * params.noise_front + comparator * comparator + jitter * jitter);
        run.sigma_low = std::min(run.sigma_low, sigma);
        run.sigma_high = std::max(run.sigma_high, sigma);
        double spread = run.Q * sigma;
        x_low[sample] = x_of(run, sample, transfer(params, u[sample] - run.tail) - spread);
        x_high[sample] = x_of(run, sample, transfer(params, u[sample] + run.tail) + spread);
    }

    // pull each sample the way that closes the eye
    const Taps& C = *run.C;
    int previous = run.symbol[-1 - run.position_low];
    int current = run.symbol[-run.position_low];
    int feedback = C.dc - C.h * level_value(previous);
    int z_low = C.post * (C.post >= 0 ? x_low[0] : x_high[0]) + C.main * x_low[1] +
                C.pre * (C.pre >= 0 ? x_low[2] : x_high[2]) + feedback;
    int z_high = C.post * (C.post >= 0 ? x_high[0] : x_low[0]) + C.main * x_high[1] +
                 C.pre * (C.pre >= 0 ? x_high[2] : x_low[2]) + feedback;
    run.low[current] = std::min(run.low[current], static_cast<double>(z_low));
    run.high[current] = std::max(run.high[current], static_cast<double>(z_high));
    ++run.patterns;
}

void enumerate(Enumeration& run, int index, int count, std::array<double, 3> u, std::array<double, 3> slope) {
    if (index == count) {
        leaf(run, u, slope);
        return;
    }
    int offset = run.position_low + index;
    for (int a = 0; a < 4; ++a) {
        run.symbol[index] = a;
        double level = run.params->levels[a];
        std::array<double, 3> u_next = u, slope_next = slope;
        for (int sample = 0; sample < 3; ++sample) {
            int cursor = (sample - 1) - offset;
            if (cursor >= run.cursor_low && cursor <= run.cursor_high) {
                u_next[sample] += level * run.value[cursor - run.cursor_low];
                slope_next[sample] += level * run.slope[cursor - run.cursor_low];
            }
        }
        enumerate(run, index + 1, count, u_next, slope_next);
    }
}

}  // namespace

PeakDistortion peak_distortion(const Params& params, const Taps& C, const Trims& trims, int code,
                               double time, int k, double Q, int span, double unit) {
    if (C.main <= 0) {
        throw std::runtime_error("main tap must be positive to refer the margin back");
    }
    if (span < 3 || span > 14) {
        throw std::runtime_error("pattern span must be 3 to 14 symbols");
    }
    Cursors cursors = cursors_at(params, code, time);
    int last = cursors.first + static_cast<int>(cursors.value.size()) - 1;
    if (cursors.first > 0 || last < 0) {
        throw std::runtime_error("sampling time lies outside the pulse record");
    }
    auto value_at = [&](int cursor) { return cursors.value[cursor - cursors.first]; };

    // grow the enumerated cursors towards the larger neighbour
    int low = 0, high = 0;
    while (high - low + 3 < span) {
        bool can_low = low - 1 >= cursors.first;
        bool can_high = high + 1 <= last;
        if (!can_low && !can_high) break;
        if (can_low && (!can_high || std::abs(value_at(low - 1)) > std::abs(value_at(high + 1)))) {
            --low;
        } else {
            ++high;
        }
    }

    // bound the rest as peak distortion
    double outer = std::max(std::abs(params.levels[0]), std::abs(params.levels[3]));
    double tail = 0;
    for (int cursor = cursors.first; cursor <= last; ++cursor) {
        if (cursor < low || cursor > high) tail += outer * std::abs(value_at(cursor));
    }

    Enumeration run;
    run.params = &params;
    run.C = &C;
    run.Q = Q;
    run.tail = tail;
    run.unit = unit;
    run.cursor_low = low;
    run.cursor_high = high;
    run.position_low = -1 - high;
    for (int cursor = low; cursor <= high; ++cursor) {
        run.value.push_back(cursors.value[cursor - cursors.first]);
        run.slope.push_back(cursors.slope[cursor - cursors.first]);
    }
    for (int sample = 0; sample < 3; ++sample) {
        int adc = ((k + sample - 1) % 4 + 4) % 4;
        run.thresholds[sample] = trimmed_thresholds(params, adc, trims.offset[adc], trims.gain[adc]);
        run.adc_gain[sample] = params.adc_gain[adc];
    }
    run.low.fill(std::numeric_limits<double>::infinity());
    run.high.fill(-std::numeric_limits<double>::infinity());
    run.sigma_low = std::numeric_limits<double>::infinity();
    run.sigma_high = 0;
    int count = high - low + 3;
    enumerate(run, 0, count, {0, 0, 0}, {0, 0, 0});

    PeakDistortion result;
    for (int level = 0; level < 3; ++level) {
        result.openings[level] = (run.low[level + 1] - run.high[level]) * unit / C.main;
    }
    result.sigma_low = run.sigma_low;
    result.sigma_high = run.sigma_high;
    result.tail = tail;
    result.cursor_first = low;
    result.cursor_last = high;
    result.patterns = run.patterns;
    return result;
}

PulseFigures pulse_figures(const Params& params, int code, double time, int first, int last) {
    if (code < 0 || code >= peak_codes) {
        throw std::runtime_error("peaking code " + std::to_string(code) + " is not 0 to 3");
    }
    const auto& record = params.pulse[code];
    double length = (record.size() - 1) * params.pulse_step;
    PulseFigures figures;
    for (int k = first; k <= last; ++k) {
        double t = time + k * params.ui;
        if (t < 0 || t > length) {
            throw std::runtime_error("pulse record " + std::to_string(code) + " does not reach cursor " +
                                     std::to_string(k) + " of the sampling time");
        }
        double h = record_at(record, params.pulse_step, t);
        if (k == 0) {
            figures.cursor = h;
        } else {
            figures.isi += std::abs(h);
        }
    }
    if (!(figures.cursor > 0)) {
        throw std::runtime_error("pulse record " + std::to_string(code) + " has no positive cursor at the sampling time");
    }
    return figures;
}

void TrimWander::add(int code) {
    if (count_ == 0 || code < low_) low_ = code;
    if (count_ == 0 || code > high_) high_ = code;
    sum_ += code;
    ++count_;
}

int TrimWander::low() const {
    if (count_ == 0) throw std::runtime_error("no trim code was watched");
    return low_;
}

int TrimWander::high() const {
    if (count_ == 0) throw std::runtime_error("no trim code was watched");
    return high_;
}

double TrimWander::mean() const {
    if (count_ == 0) throw std::runtime_error("no trim code was watched");
    return sum_ / count_;
}

double TrimWander::distance() const {
    return std::max(high() - mean(), mean() - low());
}

}  // namespace seaglass
