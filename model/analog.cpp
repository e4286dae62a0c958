// Analog receiver chain
#include "analog.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

#include "logic.hpp"
#include "measure.hpp"

namespace seaglass {

std::vector<int> prbs7_symbols(int seed) {
    if (seed < 1 || seed > 127) {
        throw std::invalid_argument("PRBS7 seed must be 1 to 127");
    }

    // shift x^7 + x^6 + 1, new bit at the bottom
    int state = seed;
    std::vector<int> bits;
    for (int i = 0; i < 2 * prbs7_period; ++i) {
        int bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | bit) & 0x7f;
        bits.push_back(bit);
    }

    // map bit pairs MSB first (00 0, 01 1, 11 2, 10 3)
    static const int gray[4] = {0, 1, 3, 2};
    std::vector<int> symbols;
    for (int i = 0; i < 2 * prbs7_period; i += 2) {
        symbols.push_back(gray[bits[i] * 2 + bits[i + 1]]);
    }
    return symbols;
}

uint64_t named_seed(const std::string& name) {
    uint64_t hash = 14695981039346656037ULL;
    for (unsigned char c : name) {
        hash ^= c;
        hash *= 1099511628211ULL;
    }
    return hash;
}

double record_at(const std::vector<double>& record, double step, double time) {
    double position = time / step;
    if (position < 0 || position > record.size() - 1) {
        return 0.0;
    }
    size_t index = static_cast<size_t>(position);
    if (index >= record.size() - 1) {
        return record.back();
    }
    double fraction = position - index;
    return record[index] + (record[index + 1] - record[index]) * fraction;
}

Cursors cursors_at(const Params& params, int code, double time) {
    const auto& record = params.pulse[code];
    double length = (record.size() - 1) * params.pulse_step;
    Cursors cursors;
    cursors.first = static_cast<int>(std::ceil(-time / params.ui - 1e-9));
    int last = static_cast<int>(std::floor((length - time) / params.ui + 1e-9));
    double scale = 1.0 / params.levels[3];
    double half = 0.5 * params.pulse_step;
    for (int k = cursors.first; k <= last; ++k) {
        double t = time + k * params.ui;
        cursors.value.push_back(scale * record_at(record, params.pulse_step, t));
        double before = record_at(record, params.pulse_step, std::max(0.0, t - half));
        double after = record_at(record, params.pulse_step, std::min(length, t + half));
        cursors.slope.push_back(scale * (after - before) / params.pulse_step);
    }
    return cursors;
}

Params scale_front_end(Params params, double factor) {
    for (auto& record : params.pulse) {
        for (double& value : record) value *= factor;
    }
    return params;
}

double transfer(const Params& params, double u) {
    const auto& us = params.transfer_u;
    const auto& ys = params.transfer_y;
    if (u <= us.front()) return ys.front();
    if (u >= us.back()) return ys.back();
    size_t high = std::upper_bound(us.begin(), us.end(), u) - us.begin();
    size_t low = high - 1;
    return ys[low] + (ys[high] - ys[low]) * (u - us[low]) / (us[high] - us[low]);
}

double clocked_input(const ClockedTerms& terms, double u, double step, double earlier3, double earlier4) {
    return terms.gain * u + terms.slew * step * std::abs(step) + terms.offset + terms.memory3 * earlier3 +
           terms.memory4 * earlier4;
}

double held_value(const Params& params, const ClockedTerms& terms, double u, double step, double earlier3,
                  double earlier4) {
    return transfer(params, clocked_input(terms, u, step, earlier3, earlier4));
}

double level_step(const Params& params, int from, int to) {
    return (params.levels[to] - params.levels[from]) / params.levels[3];
}

std::vector<double> clocked_held(const Params& params, const std::vector<int>& symbols, int code,
                                 const Cursors& cursors) {
    const auto& terms = params.clocked[code];
    long period = static_cast<long>(symbols.size());
    auto wrap = [period](long n) { return ((n % period) + period) % period; };

    // summed pulses and the step into each symbol
    std::vector<double> u(period, 0.0), step(period, 0.0);
    for (long n = 0; n < period; ++n) {
        for (size_t i = 0; i < cursors.value.size(); ++i) {
            u[n] += params.levels[symbols[wrap(n - cursors.first - static_cast<long>(i))]] * cursors.value[i];
        }
        step[n] = level_step(params, symbols[wrap(n - 1)], symbols[n]);
    }

    // Iterate the memory terms around the period. The reader holds their sum under 0.5, so
    // twelve passes leave an error below 0.5^12 of the first.
    std::vector<double> held(period, 0.0), next(period);
    for (int pass = 0; pass < 12; ++pass) {
        for (long n = 0; n < period; ++n) {
            next[n] = held_value(params, terms, u[n], step[n], held[wrap(n - 3)], held[wrap(n - 4)]);
        }
        held.swap(next);
    }
    return held;
}

int quantise(const Thresholds& thresholds, double input) {
    int code = 0;
    for (double threshold : thresholds) {
        code += input > threshold;
    }
    return code;
}

Receiver::Receiver(const Params& params, const std::string& noise_seed, int prbs_seed)
    : params_(params), symbols_(prbs7_symbols(prbs_seed)), random_(named_seed(noise_seed)) {
    for (int k = 0; k < sub_adcs; ++k) {
        error_gain_[k] = 1.0;
        set_trims(k, 0, 64);
    }
    for (int code = 0; code < peak_codes; ++code) {
        best_time_[code] = best_sampling_time(params_, symbols_, code);
    }
    update_cursors();
}

void Receiver::set_peak(int code) {
    peak_ = code & 3;
    update_cursors();
}

void Receiver::set_trims(int k, int offset, int gain) {
    offset_[k] = std::clamp(offset, -32, 31);
    gain_[k] = std::clamp(gain, 0, 127);
    thresholds_[k] = trimmed_thresholds(params_, k, offset_[k], gain_[k]);
}

bool Receiver::set_lines(int k, const std::array<uint8_t, trim_lines>& lines) {
    std::array<bool, trim_elements> state;
    bool paired = line_states(lines, state);
    thresholds_[k] = element_thresholds(params_, k, state);
    return paired;
}

void Receiver::set_error(int k, double offset_volts, double gain_factor) {
    error_offset_[k] = offset_volts;
    error_gain_[k] = gain_factor;
}

void Receiver::set_phase(double time) {
    auto_phase_ = false;
    fixed_time_ = time;
    update_cursors();
}

void Receiver::set_auto_phase() {
    auto_phase_ = true;
    update_cursors();
}

double Receiver::sampling_time() const {
    return auto_phase_ ? best_time_[peak_] : fixed_time_;
}

void Receiver::update_cursors() {
    cursors_ = cursors_at(params_, peak_, sampling_time() + params_.clocked[peak_].shift);
    period_held_ = clocked_held(params_, symbols_, peak_, cursors_);
}

int Receiver::symbol(long n) const {
    long index = n % prbs7_period;
    if (index < 0) index += prbs7_period;
    return symbols_[index];
}

double Receiver::held(long n) const {
    long index = n % prbs7_period;
    return period_held_[index < 0 ? index + prbs7_period : index];
}

double Receiver::held_at(long n, double time) const {
    auto held = clocked_held(params_, symbols_, peak_, cursors_at(params_, peak_, time + params_.clocked[peak_].shift));
    long index = n % prbs7_period;
    return held[index < 0 ? index + prbs7_period : index];
}

double Receiver::comparator_input(int k, double held) const {
    return params_.adc_gain[k] * (error_gain_[k] * held + error_offset_[k]);
}

const Receiver::Sampled& Receiver::sampled(long n) const {
    const Sampled& record = recent_[n & 63];
    if (record.n != n) {
        throw std::runtime_error("symbol " + std::to_string(n) + " is not among the last 64 sampled");
    }
    return record;
}

double Receiver::gaussian() {
    // Use Box-Muller on 53-bit uniforms, so the draws do not depend on the C++ library.
    constexpr double scale = 1.0 / 9007199254740992.0;
    double u1 = ((random_() >> 11) + 1.0) * scale;
    double u2 = (random_() >> 11) * scale;
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * M_PI * u2);
}

uint16_t Receiver::sample(long n) {
    int k = static_cast<int>(((n % 4) + 4) % 4);

    // sum pulses and slope at the sampling time
    double u = 0, slope = 0;
    for (size_t i = 0; i < cursors_.value.size(); ++i) {
        double level = params_.levels[symbol(n - cursors_.first - static_cast<long>(i))];
        u += level * cursors_.value[i];
        slope += level * cursors_.slope[i];
    }

    // add jitter, the clocked terms, transfer and front-end noise
    if (noise_) {
        u += slope * params_.jitter * gaussian();
    }
    double step = level_step(params_, symbol(n - 1), symbol(n));
    double held = held_value(params_, params_.clocked[peak_], u, step, this->held(n - 3), this->held(n - 4));
    if (noise_) {
        held += params_.noise_front * gaussian();
    }

    // compare, each with its own noise
    double input = comparator_input(k, held);
    recent_[n & 63] = {n, held, input};
    uint16_t therm = 0;
    for (int j = 0; j < comparators; ++j) {
        double noise = noise_ ? params_.noise_comparator * gaussian() : 0.0;
        if (input + noise > thresholds_[k][j]) {
            therm |= 1u << j;
        }
    }
    return therm;
}

void Receiver::next_word(uint16_t therm[16]) {
    for (int i = 0; i < 16; ++i) {
        therm[i] = sample(next_symbol_++);
    }
}

void Receiver::next_word_x(int x[16]) {
    uint16_t therm[16];
    next_word(therm);
    for (int i = 0; i < 16; ++i) {
        x[i] = capture(therm[i]);
    }
}

double raw_eye(const Params& params, const std::vector<int>& symbols, int code, double time) {
    auto held = clocked_held(params, symbols, code, cursors_at(params, code, time + params.clocked[code].shift));
    std::vector<std::pair<int, double>> samples;
    for (size_t n = 0; n < symbols.size(); ++n) {
        samples.emplace_back(symbols[n], held[n]);
    }
    auto openings = eye_openings(samples);
    return *std::min_element(openings.begin(), openings.end());
}

double best_sampling_time(const Params& params, const std::vector<int>& symbols, int code) {
    const auto& record = params.pulse[code];
    size_t peak = std::max_element(record.begin(), record.end()) - record.begin();
    double length = (record.size() - 1) * params.pulse_step;
    int reach = static_cast<int>(std::round(0.5 * params.ui / params.pulse_step));

    // scan half a UI each side of the peak
    double best_time = peak * params.pulse_step;
    double best_eye = -std::numeric_limits<double>::infinity();
    for (int step = -reach; step <= reach; ++step) {
        double time = (static_cast<long>(peak) + step) * params.pulse_step;
        if (time < 0 || time > length) {
            continue;
        }
        // Score a time by its worst eye within 0.1 UI either side, as the margin is judged, so
        // the phase never sits on the steep side of the cursor where a few ps close the eye.
        double eye = raw_eye(params, symbols, code, time);
        for (double skew : {-0.1 * params.ui, 0.1 * params.ui}) {
            eye = std::min(eye, raw_eye(params, symbols, code, time + skew));
        }
        if (eye > best_eye + 1e-12) {
            best_eye = eye;
            best_time = time;
        }
    }
    return best_time;
}

}  // namespace seaglass
