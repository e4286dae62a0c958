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
    const ClockedTerms* terms;
    const Taps* C;
    MarginSettings settings;
    double tail;
    double unit;
    std::array<double, 2> earlier;           // range of the held values 3 and 4 UI back
    int position_low;                        // offset of the first enumerated symbol from n
    int count_positions = 0;
    int cursor_low, cursor_high;
    std::vector<double> value, slope;        // by cursor - cursor_low
    std::array<Thresholds, 3> thresholds;    // samples n-1, n, n+1
    std::array<double, 3> adc_gain;
    std::array<int, 20> symbol{};
    std::array<double, 4> low, high;         // equalised z by level of symbol n
    std::array<double, 4> sum{};
    std::array<long, 4> count{};
    double sigma_low, sigma_high, sigma_jitter;
    long patterns = 0;
};

double x_of(const Enumeration& run, int sample, double held) {
    if (!run.settings.quantise) return held / run.unit;
    return 2 * quantise(run.thresholds[sample], run.adc_gain[sample] * held) - 15;
}

void leaf(Enumeration& run, const std::array<double, 3>& u, const std::array<double, 3>& slope) {
    const Params& params = *run.params;
    const ClockedTerms& terms = *run.terms;
    const double Q = run.settings.Q;
    const double tail = run.settings.tail ? run.tail : 0.0;

    // earlier held values at the ends of their range that lower or raise this one
    double low3 = terms.memory3 >= 0 ? run.earlier[0] : run.earlier[1];
    double high3 = terms.memory3 >= 0 ? run.earlier[1] : run.earlier[0];
    double low4 = terms.memory4 >= 0 ? run.earlier[0] : run.earlier[1];
    double high4 = terms.memory4 >= 0 ? run.earlier[1] : run.earlier[0];
    double middle = 0.5 * (run.earlier[0] + run.earlier[1]);

    std::array<double, 3> x_low{}, x_high{};
    HeldPattern watched;
    for (int sample = 0; sample < 3; ++sample) {
        int a = run.symbol[sample - 1 - run.position_low];
        int before = run.symbol[sample - 2 - run.position_low];
        double step = level_step(params, before, a);
        double y_low = held_value(params, terms, u[sample] - tail, step, low3, low4);
        double y_high = held_value(params, terms, u[sample] + tail, step, high3, high4);

        // jitter moves the summed pulses along their slope ahead of the clocked terms
        double shift = params.jitter * slope[sample];
        double jitter = 0.5 * std::abs(held_value(params, terms, u[sample] + shift, step, middle, middle) -
                                       held_value(params, terms, u[sample] - shift, step, middle, middle));
        double comparator = params.noise_comparator / run.adc_gain[sample];
        double sigma = std::sqrt(params.noise_front * params.noise_front + comparator * comparator + jitter * jitter);
        run.sigma_low = std::min(run.sigma_low, sigma);
        run.sigma_high = std::max(run.sigma_high, sigma);
        run.sigma_jitter = std::max(run.sigma_jitter, jitter);
        watched.low[sample] = std::min(y_low, y_high);
        watched.high[sample] = std::max(y_low, y_high);
        x_low[sample] = x_of(run, sample, std::min(y_low, y_high) - Q * sigma);
        x_high[sample] = x_of(run, sample, std::max(y_low, y_high) + Q * sigma);
    }

    if (run.settings.watch) {
        watched.first = run.position_low;
        watched.symbols.assign(run.symbol.begin(), run.symbol.begin() + run.count_positions);
        run.settings.watch(watched);
    }

    // pull each sample the way that closes the eye
    const Taps& C = *run.C;
    int previous = run.symbol[-1 - run.position_low];
    int current = run.symbol[-run.position_low];
    double feedback = C.dc - C.h * level_value(previous);
    double z_low = C.post * (C.post >= 0 ? x_low[0] : x_high[0]) + C.main * x_low[1] +
                   C.pre * (C.pre >= 0 ? x_low[2] : x_high[2]) + feedback;
    double z_high = C.post * (C.post >= 0 ? x_high[0] : x_low[0]) + C.main * x_high[1] +
                    C.pre * (C.pre >= 0 ? x_high[2] : x_low[2]) + feedback;
    run.low[current] = std::min(run.low[current], z_low);
    run.high[current] = std::max(run.high[current], z_high);
    run.sum[current] += 0.5 * (z_low + z_high);
    ++run.count[current];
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

Cursors cursors_checked(const Params& params, int code, double time) {
    if (code < 0 || code >= peak_codes) {
        throw std::runtime_error("peaking code " + std::to_string(code) + " is not 0 to 3");
    }
    Cursors cursors = cursors_at(params, code, time + params.clocked[code].shift);
    int last = cursors.first + static_cast<int>(cursors.value.size()) - 1;
    if (cursors.first > 0 || last < 0) {
        throw std::runtime_error("sampling time lies outside the pulse record");
    }
    return cursors;
}

}  // namespace

std::array<double, 2> held_range(const Params& params, int code, double time) {
    Cursors cursors = cursors_checked(params, code, time);
    const ClockedTerms& terms = params.clocked[code];
    double outer = std::max(std::abs(params.levels[0]), std::abs(params.levels[3]));
    double peak = 0;
    for (double value : cursors.value) peak += outer * std::abs(value);

    // The memory terms sum under 0.5 in magnitude, so the bounds contract onto their fixed point.
    double low = 0, high = 0;
    for (int pass = 0; pass < 60; ++pass) {
        double low3 = terms.memory3 >= 0 ? low : high, high3 = terms.memory3 >= 0 ? high : low;
        double low4 = terms.memory4 >= 0 ? low : high, high4 = terms.memory4 >= 0 ? high : low;
        double next_low = std::numeric_limits<double>::infinity();
        double next_high = -std::numeric_limits<double>::infinity();
        for (int from = 0; from < 4; ++from) {
            for (int to = 0; to < 4; ++to) {
                double step = level_step(params, from, to);
                next_low = std::min(next_low, held_value(params, terms, -peak, step, low3, low4));
                next_high = std::max(next_high, held_value(params, terms, peak, step, high3, high4));
            }
        }
        low = next_low;
        high = next_high;
    }
    return {low, high};
}

Params without_term(Params params, int code, ClockedTerm term) {
    ClockedTerms& terms = params.clocked[code];
    switch (term) {
    case ClockedTerm::gain:
        terms.gain = 1;
        params.transfer_u = {-1e3, 1e3};
        params.transfer_y = {-1e3, 1e3};
        break;
    case ClockedTerm::slew:
        terms.slew = 0;
        break;
    case ClockedTerm::memory:
        terms.memory3 = 0;
        terms.memory4 = 0;
        break;
    case ClockedTerm::offset:
        terms.offset = 0;
        break;
    }
    return params;
}

PeakDistortion peak_distortion(const Params& params, const Taps& C, const Trims& trims, int code,
                               double time, int k, const MarginSettings& settings, int span, double unit) {
    if (C.main <= 0) {
        throw std::runtime_error("main tap must be positive to refer the margin back");
    }
    if (span < 3 || span > 14) {
        throw std::runtime_error("pattern span must be 3 to 14 symbols");
    }
    Cursors cursors = cursors_checked(params, code, time);
    int last = cursors.first + static_cast<int>(cursors.value.size()) - 1;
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
    run.terms = &params.clocked[code];
    run.C = &C;
    run.settings = settings;
    run.tail = tail;
    run.unit = unit;
    run.earlier = held_range(params, code, time);
    run.cursor_low = low;
    run.cursor_high = high;

    // Enumerate n-2 as well, even with no cursor reaching it, for the step into n-1.
    run.position_low = std::min(-1 - high, -2);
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
    run.sigma_jitter = 0;
    run.count_positions = (1 - low) - run.position_low + 1;
    enumerate(run, 0, run.count_positions, {0, 0, 0}, {0, 0, 0});

    PeakDistortion result;
    for (int level = 0; level < 3; ++level) {
        double above = run.low[level + 1] - slicer(level);
        double below = slicer(level) - run.high[level];
        result.openings[level] = 2 * std::min(above, below) * unit / C.main;
        result.level_openings[level] = (above + below) * unit / C.main;
        result.centres[level] =
            (run.sum[level + 1] / run.count[level + 1] - run.sum[level] / run.count[level]) * unit / C.main;
    }
    result.sigma_low = run.sigma_low;
    result.sigma_high = run.sigma_high;
    result.sigma_jitter = run.sigma_jitter;
    result.tail = tail;
    result.earlier_low = run.earlier[0];
    result.earlier_high = run.earlier[1];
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
