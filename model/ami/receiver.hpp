// IBIS-AMI receiver
#pragma once

#include <array>
#include <memory>
#include <string>
#include <vector>

#include "../analog.hpp"
#include "../params.hpp"
#include "front.hpp"

namespace seaglass::ami {

struct Settings {
    std::string params_path;
    std::string codes_path;
    std::string front_path;
    bool quantised = false;   // sub-ADC output in place of the held value
};

// Codes the receiver takes from the logic's codes file
struct ReceiverCodes {
    int peak = 0;
    std::array<int, sub_adcs> offset{}, gain{};
};

ReceiverCodes read_receiver_codes(const std::string& path);

class AmiReceiver {
public:
    AmiReceiver(const Settings& settings, double sample_interval, double bit_time);

    // Filter each row of the impulse matrix (V/s) with the front end and the clocked gain, and
    // choose the sampling time from the first row
    void init(double* impulse, long row_size, int aggressors);

    // Held value (or the sub-ADC's output) from each sampling instant to the next, in place;
    // fills clock_times with the instants less half a UI, ended by -1
    void get_wave(double* wave, long size, double* clock_times);

    double sampling_time() const { return sampling_time_; }
    double cursor() const { return cursor_; }
    int peak() const { return codes_.peak; }
    long instants() const { return next_instant_; }

private:
    double decide_level(double u) const;

    Settings settings_;
    Params params_;
    ReceiverCodes codes_;
    std::unique_ptr<Receiver> adcs_;
    double dt_ = 0;
    double ui_ = 0;
    std::vector<double> taps_;
    double sampling_time_ = 0;
    double cursor_ = 0;

    // stream state carried between calls
    std::vector<double> history_;   // last inputs, newest last
    long samples_ = 0;
    double last_filtered_ = 0;
    long next_instant_ = 0;
    double previous_level_ = 0;
    std::vector<double> held_;      // every held value so far, for the memory terms
    double output_ = 0;
};

}  // namespace seaglass::ami
