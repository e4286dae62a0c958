// Model parameters
#pragma once

#include <array>
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace seaglass {

constexpr int sub_adcs = 4;
constexpr int comparators = 15;
constexpr int peak_codes = 4;
constexpr int trim_elements = 28;
constexpr int trim_lines = 38;

// Fault in the parameter file, which ends the program with status 2
class ParamError : public std::runtime_error {
public:
    explicit ParamError(const std::string& message) : std::runtime_error(message) {}
};

using Thresholds = std::array<double, comparators>;

// Terms of the clocked front end at one peaking code, fitted to the held values of four
// switching T/Hs: y(n) = T(gain u(n) + slew d(n)|d(n)| + offset + memory3 y(n-3) + memory4 y(n-4))
struct ClockedTerms {
    double shift = 0;      // where the lane samples, placed by clock_delay, less the model's time, s
    double gain = 1;
    double memory3 = 0;    // charge a reconnecting T/H leaves on the buffer
    double memory4 = 0;    // the T/H's own sample four UI back
    double slew = 0;       // full-swing steps, d the step into the symbol over the outer level
    double offset = 0;     // V
};

struct Params {
    std::string corner;
    std::string process;
    std::string seed;
    double vdd = 0, temp = 0, rfac = 0, cfac = 0, wire = 0;
    double ui = 0;
    std::array<double, 4> levels{};
    double pulse_step = 0;
    double pulse_start = 0;
    double clock_delay = 0;
    std::array<std::vector<double>, peak_codes> pulse;
    std::vector<double> transfer_u, transfer_y;
    std::array<ClockedTerms, peak_codes> clocked{};
    double noise_front = 0;
    double noise_comparator = 0;
    double jitter = 0;
    std::array<double, sub_adcs> adc_gain{};
    std::array<Thresholds, sub_adcs> thresholds{};
    std::array<std::array<Thresholds, trim_elements>, sub_adcs> element{};
};

// Element names in weight-table order
const std::array<std::string, trim_elements>& element_names();

Params read_params(const std::string& path);

// Element states of a trim code, in element_names() order
std::array<bool, trim_elements> element_states(int offset, int gain);

// Thresholds of sub-ADC k at the hold node for the given trim codes
Thresholds trimmed_thresholds(const Params& params, int k, int offset, int gain);

// Element states from a sub-ADC's 38 ladder lines in the ladder's port order. An offset element
// takes the state of its true line, and false is returned when a line equals its complement.
bool line_states(const std::array<uint8_t, trim_lines>& lines, std::array<bool, trim_elements>& state);

// Thresholds of sub-ADC k at the hold node for the given element states
Thresholds element_thresholds(const Params& params, int k, const std::array<bool, trim_elements>& state);

}  // namespace seaglass
