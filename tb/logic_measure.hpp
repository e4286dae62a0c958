// Logic bench cases and figures
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include "analog.hpp"
#include "logic.hpp"
#include "params.hpp"

namespace logic_bench {

// One line of the case list
struct Case {
    std::string name;
    std::string params = "tests/cases/model_params_tt.txt";
    std::string seed;
    double front_gain = 1.0;
    std::map<int, double> offset_mv;     // sub-ADC's whole offset at the T/H output
    std::map<int, double> gain_factor;
    std::string swap;                    // sub-ADCs whose input pair is swapped, as digits
    int threshold = -1;
    int timeout = -1;
    long word_limit = 8192;
    long hold_symbols = 0;
    long after_symbols = 0;              // symbols run after lock before the fit, without the hold checks
    std::map<int, int> kick_offset;      // codes added to sub-ADC's offset in the slow gear
    std::map<int, int> kick_gain;
    std::string expect = "lock";
    std::string decode;                  // normal, inverted or flag; normal for expect=lock
    std::string flagged;
    bool residual = false;
    long converge = 0;
    bool peak_model = false;
    bool miss = false;                  // kept as a listed miss, its failures counted apart
};

// Symbols after lock at which a case's kicks are written, well into the trims' slow gear
constexpr long kick_symbols = 262144;

// Symbols from the start bit over which a case's convergence is taken
constexpr long training_symbols = 262144;

// Trims read at a count of symbols from the start bit
struct TrimSample {
    long symbols = 0;
    seaglass::Trims trims;
};

// Convergence of the trims over a run of the given symbols: the symbol count of the first
// sample from which every trim stays within its steady band, the range that it covers over the
// run's second half widened by one code each way. Samples must rise in symbols and reach the
// run's end; anything else throws.
long trim_convergence(const std::vector<TrimSample>& samples, long run);

// Cases from a list file; any fault in it throws
std::vector<Case> read_cases(const std::string& path);

// Sub-ADC offsets (mV at the T/H output) and gains, with the worst spread of each
struct Fit {
    std::array<double, 4> offset_mv{}, gain{};
    double offset_residual_mv = 0, gain_mismatch_pct = 0;
};

// Line through each sub-ADC's mean outputs at the four levels, noiseless, over one PRBS7 period
Fit level_fit(const seaglass::Receiver& rx);

// Line through each sub-ADC's 15 thresholds referred to the T/H output
Fit threshold_fit(const seaglass::Receiver& rx);

// Own offset of sub-ADC k at the T/H output from its thresholds at nominal codes
double own_offset_mv(const seaglass::Params& params, int k);

// The model's own choice of peaking code from its noiseless, unquantised signal
struct PeakJudgement {
    std::array<double, seaglass::peak_codes> error{}, eye{};
    int by_error = 0, by_eye = 0;
};

PeakJudgement judge_peaking(const seaglass::Params& params);

}  // namespace logic_bench
