// IBIS-AMI receiver
#include "receiver.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

namespace seaglass::ami {

ReceiverCodes read_receiver_codes(const std::string& path) {
    std::ifstream file(path);
    if (!file) {
        throw ParamError(path + ": cannot open the codes file");
    }
    std::map<std::string, std::string> values;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream stream(line);
        std::string name, equals, value;
        if (stream >> name >> equals >> value && equals == "=") {
            values[name] = value;
        }
    }
    auto integer = [&](const std::string& name, int low, int high) {
        auto found = values.find(name);
        if (found == values.end()) {
            throw ParamError(path + ": no " + name);
        }
        char* end = nullptr;
        long value = std::strtol(found->second.c_str(), &end, 10);
        if (end == found->second.c_str() || *end != '\0' || value < low || value > high) {
            throw ParamError(path + ": " + name + " '" + found->second + "' is not a whole number from " +
                             std::to_string(low) + " to " + std::to_string(high));
        }
        return static_cast<int>(value);
    };
    ReceiverCodes codes;
    codes.peak = integer("code_peak", 0, 3);
    for (int k = 0; k < sub_adcs; ++k) {
        codes.offset[k] = integer("code_offset_" + std::to_string(k), -32, 31);
        codes.gain[k] = integer("code_gain_" + std::to_string(k), 0, 127);
    }
    return codes;
}

AmiReceiver::AmiReceiver(const Settings& settings, double sample_interval, double bit_time)
    : settings_(settings), params_(read_params(settings.params_path)),
      codes_(read_receiver_codes(settings.codes_path)), dt_(sample_interval), ui_(bit_time) {
    if (!(dt_ > 0) || !(ui_ > 0)) {
        throw ParamError("the sample interval and bit time must be positive");
    }
    if (std::abs(ui_ - params_.ui) > 1e-3 * params_.ui) {
        throw ParamError("bit time " + std::to_string(ui_) + " s differs from the parameter file's UI");
    }
    FrontRecords records = read_front(settings.front_path);
    if (records.corner != params_.corner || records.seed != params_.seed) {
        throw ParamError(settings.front_path + ": pad records of " + records.corner + " seed " + records.seed +
                         " against parameters of " + params_.corner + " seed " + params_.seed);
    }
    taps_ = front_taps(records, codes_.peak, dt_);
    history_.assign(taps_.size(), 0.0);
    adcs_ = std::make_unique<Receiver>(params_);
    for (int k = 0; k < sub_adcs; ++k) {
        adcs_->set_trims(k, codes_.offset[k], codes_.gain[k]);
    }
}

void AmiReceiver::init(double* impulse, long row_size, int aggressors) {
    if (row_size < 2 || aggressors < 0) {
        throw ParamError("the impulse matrix is empty");
    }
    const ClockedTerms& terms = params_.clocked[codes_.peak];

    // front end applied to every row
    std::vector<double> first_row;
    for (int row = 0; row <= aggressors; ++row) {
        double* h = impulse + static_cast<long>(row) * row_size;
        std::vector<double> filtered(row_size, 0.0);
        for (long n = 0; n < row_size; ++n) {
            double sum = 0;
            long reach = std::min<long>(n + 1, static_cast<long>(taps_.size()));
            for (long k = 0; k < reach; ++k) sum += taps_[k] * h[n - k];
            filtered[n] = sum;
        }
        if (row == 0) first_row = filtered;
        for (long n = 0; n < row_size; ++n) h[n] = terms.gain * filtered[n];
    }

    // the T/H pulse of one outer symbol, with its edge at time 0, as the model's pulse record
    long per_ui = std::lround(ui_ / dt_);
    Params pulse = params_;
    std::vector<double> record(row_size, 0.0);
    for (long n = 0; n < row_size; ++n) {
        double sum = 0;
        for (long m = std::max(0L, n - per_ui + 1); m <= n; ++m) sum += first_row[m];
        record[n] = params_.levels[3] * sum * dt_;
    }
    pulse.pulse[codes_.peak] = record;
    pulse.pulse_step = dt_;
    pulse.pulse_start = 0;
    if (*std::max_element(record.begin(), record.end()) <= 0) {
        throw ParamError("the channel gives the T/H no positive pulse");
    }

    // sampling time by the model's own search, where the lane samples with the clocked shift
    double best = best_sampling_time(pulse, prbs7_symbols(1), codes_.peak);
    sampling_time_ = best + terms.shift;
    cursor_ = sample_at(record, dt_, sampling_time_);
    if (cursor_ <= 0) {
        throw ParamError("the pulse at the sampling time is not positive");
    }
}

// Level sent, from the summed pulses against thresholds midway between the levels
double AmiReceiver::decide_level(double u) const {
    const auto& levels = params_.levels;
    double scale = cursor_ / levels[3];
    int symbol = 0;
    for (int s = 1; s < 4; ++s) {
        if (u > 0.5 * (levels[s - 1] + levels[s]) * scale) symbol = s;
    }
    return levels[symbol];
}

void AmiReceiver::get_wave(double* wave, long size, double* clock_times) {
    const ClockedTerms& terms = params_.clocked[codes_.peak];
    long ticks = 0;
    long taps = static_cast<long>(taps_.size());
    for (long i = 0; i < size; ++i) {
        // filter with the front end
        std::rotate(history_.begin(), history_.begin() + 1, history_.end());
        history_.back() = wave[i];
        double filtered = 0;
        for (long k = 0; k < taps; ++k) filtered += taps_[k] * history_[taps - 1 - k];
        long index = samples_ + i;

        // every instant that this sample completes, by linear interpolation
        while (true) {
            double t = sampling_time_ + next_instant_ * ui_;
            double position = t / dt_;
            // An instant on a sample, to rounding, is taken at that sample.
            if (position > index + 1e-6) break;
            double fraction = std::min(1.0, position - (index - 1));
            double u = index == 0 ? filtered : last_filtered_ + (filtered - last_filtered_) * fraction;
            double level = decide_level(u);
            double step = (level - previous_level_) / params_.levels[3];
            previous_level_ = level;
            long n = next_instant_;
            double earlier3 = n >= 3 ? held_[n - 3] : 0.0;
            double earlier4 = n >= 4 ? held_[n - 4] : 0.0;
            double y = transfer(params_, clocked_input(terms, u, step, earlier3, earlier4));
            held_.push_back(y);
            if (settings_.quantised) {
                int k = static_cast<int>(n % sub_adcs);
                int code = quantise(adcs_->thresholds(k), adcs_->comparator_input(k, y));
                output_ = (2 * code - 15) * 10e-3;
            } else {
                output_ = y;
            }
            clock_times[ticks++] = t - 0.5 * ui_;
            ++next_instant_;
        }
        last_filtered_ = filtered;
        wave[i] = output_;
    }
    clock_times[ticks] = -1;
    samples_ += size;
}

}  // namespace seaglass::ami
