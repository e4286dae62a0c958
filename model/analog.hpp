// Analog receiver chain
#pragma once

#include <array>
#include <cstdint>
#include <random>
#include <string>
#include <vector>

#include "params.hpp"

namespace seaglass {

constexpr int prbs7_period = 127;

// Gray-coded PRBS7 symbols, one period, as the lane's stimulus makes them
std::vector<int> prbs7_symbols(int seed);

// 64-bit seed from a seed name (FNV-1a)
uint64_t named_seed(const std::string& name);

// Pulse record sampled once a UI around one sampling time
struct Cursors {
    int first = 0;                 // cursor of value[0], symbol n - k reaching time t + k UI
    std::vector<double> value;     // pulse over the outer level, V per unit level
    std::vector<double> slope;     // its time derivative, V/s per unit level
};

// Linear interpolation of a record, zero outside it
double record_at(const std::vector<double>& record, double step, double time);

Cursors cursors_at(const Params& params, int code, double time);

// Front end with every pulse record scaled, for a high-gain or low-gain corner
Params scale_front_end(Params params, double factor);

// Large-signal transfer y(u), held at the end values outside the table
double transfer(const Params& params, double u);

// Transfer input of the clocked front end for one sample: u the summed pulses, step the
// step into the symbol over the outer level, earlier3 and earlier4 the held values 3 and 4 UI back
double clocked_input(const ClockedTerms& terms, double u, double step, double earlier3, double earlier4);

// Held value of one sample, T of the clocked input. The simulation and the peak-distortion
// budget both take their held values from here.
double held_value(const Params& params, const ClockedTerms& terms, double u, double step, double earlier3,
                  double earlier4);

// Step from one symbol to the next over the outer level, d(n) of the clocked front end
double level_step(const Params& params, int from, int to);

// Noiseless held values over one period of a repeating symbol sequence, with the clocked terms
std::vector<double> clocked_held(const Params& params, const std::vector<int>& symbols, int code,
                                 const Cursors& cursors);

// Count of thresholds below a comparator input, the noiseless code
int quantise(const Thresholds& thresholds, double input);

class Receiver {
public:
    Receiver(const Params& params, const std::string& noise_seed = "model", int prbs_seed = 1);

    // codes and faults
    void set_peak(int code);
    void set_trims(int k, int offset, int gain);
    bool set_lines(int k, const std::array<uint8_t, trim_lines>& lines);
    void set_error(int k, double offset_volts, double gain_factor);
    void set_phase(double time);
    void set_auto_phase();
    void set_noise(bool on) { noise_ = on; }

    // next word of 16 symbols: thermometer codes (bit j-1 is comparator j) or x values
    void next_word(uint16_t therm[16]);
    void next_word_x(int x[16]);

    // stream and signal
    void restart(long symbol = 0) { next_symbol_ = symbol; }
    long next_symbol() const { return next_symbol_; }
    int symbol(long n) const;
    double held(long n) const;
    double held_at(long n, double time) const;
    uint16_t sample(long n);

    int peak() const { return peak_; }
    double sampling_time() const;
    double best_time(int code) const { return best_time_[code]; }
    const Thresholds& thresholds(int k) const { return thresholds_[k]; }
    int offset(int k) const { return offset_[k]; }
    int gain(int k) const { return gain_[k]; }
    double error_offset(int k) const { return error_offset_[k]; }
    double error_gain(int k) const { return error_gain_[k]; }
    const Params& params() const { return params_; }

    // held value of sub-ADC k at its T/H output mapped to the comparator input
    double comparator_input(int k, double held) const;

    // noisy held value and comparator input of one of the last 64 symbols sampled
    struct Sampled {
        long n = -1;
        double held = 0;
        double input = 0;
    };
    const Sampled& sampled(long n) const;

private:
    double gaussian();
    void update_cursors();

    Params params_;
    std::vector<int> symbols_;
    std::mt19937_64 random_;
    bool noise_ = true;
    bool auto_phase_ = true;
    double fixed_time_ = 0;
    std::array<double, peak_codes> best_time_{};
    int peak_ = 0;
    Cursors cursors_;
    std::vector<double> period_held_;
    std::array<int, sub_adcs> offset_{}, gain_{};
    std::array<Thresholds, sub_adcs> thresholds_{};
    std::array<double, sub_adcs> error_offset_{}, error_gain_{};
    long next_symbol_ = 0;
    std::array<Sampled, 64> recent_{};
};

// Smallest raw eye at the T/H output over one PRBS7 period, noiseless
double raw_eye(const Params& params, const std::vector<int>& symbols, int code, double time);

// Sampling time in the record with the best raw eye, searched around the pulse peak
double best_sampling_time(const Params& params, const std::vector<int>& symbols, int code);

}  // namespace seaglass
