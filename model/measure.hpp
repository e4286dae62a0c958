// Eye, margin and fit measurements
#pragma once

#include <array>
#include <functional>
#include <utility>
#include <vector>

#include "logic.hpp"
#include "params.hpp"

namespace seaglass {

// Vertical openings of the three eyes from {symbol, value} samples, each the lowest value
// of the level above minus the highest value of the level below
std::array<double, 3> eye_openings(const std::vector<std::pair<int, double>>& samples);

struct Line {
    double slope = 0;
    double intercept = 0;
};

// Least-squares line through y against x
Line line_fit(const std::vector<double>& xs, const std::vector<double>& ys);

// Openings after FFE and DFE of unquantised held values (V), referred to the T/H output by the
// main tap. x is the held value over unit (half an LSB), and the DFE takes the sent previous
// symbol. The first and last samples serve only as neighbours.
std::array<double, 3> equalised_openings(const Taps& C, const std::vector<double>& held,
                                         const std::vector<int>& symbols, double unit);

// One enumerated pattern with the held-value bounds of samples n-1, n and n+1 ahead of the noise
struct HeldPattern {
    int first = 0;                 // position of symbols[0] from n
    std::vector<int> symbols;
    std::array<double, 3> low{}, high{};
};

// How the peak-distortion enumeration treats each sample
struct MarginSettings {
    double Q = 4.75;          // noise factor ahead of the quantiser
    bool quantise = true;     // through the realised thresholds, or the held values over unit
    bool tail = true;         // bound of the cursors left out of the enumeration
    std::function<void(const HeldPattern&)> watch;   // sees every pattern when set
};

// The logic's decision threshold on z between level and level + 1
inline double slicer(int level) { return 2048.0 * (level - 1); }

struct PeakDistortion {
    std::array<double, 3> openings{};         // about the logic's slicer, V at the T/H output
    std::array<double, 3> level_openings{};   // between the levels wherever the slicer lies, V
    std::array<double, 3> centres{};    // mean z of the level above less that of the level below, V
    double sigma_low = 0, sigma_high = 0;
    double sigma_jitter = 0;             // largest held-value move of one jitter sigma, V
    double tail = 0;                     // bound of the cursors left out of the enumeration, V
    double earlier_low = 0, earlier_high = 0;   // bound of the held values 3 and 4 UI back, V
    int cursor_first = 0, cursor_last = 0;
    long patterns = 0;
};

// Peak-distortion openings for symbols of sub-ADC k sampled at time (s in the pulse record)
// plus the clocked shift, after FFE and DFE with correct previous decisions. Every sample
// takes its held value from held_value() with the step into it enumerated and the earlier held
// values bounded, moves by the tail bound and Q sigma towards the eye, and is quantised through
// its own sub-ADC's realised thresholds (or taken over unit when settings.quantise is false).
// An opening is twice the distance from the slicer to the nearer of its two levels' worst
// values, so an eye that lies beside the slicer reads closed.
PeakDistortion peak_distortion(const Params& params, const Taps& C, const Trims& trims, int code,
                               double time, int k, const MarginSettings& settings, int span, double unit);

// Range of any held value at this sampling time: every cursor at the outer level, every step
// and the memory terms on that same range
std::array<double, 2> held_range(const Params& params, int code, double time);

// The clocked terms that the budget sets to zero in turn
enum class ClockedTerm { gain, slew, memory, offset };

// Parameters with one clocked term of a peaking code removed. Removing the gain also makes
// the transfer linear, so its compression goes with it.
Params without_term(Params params, int code, ClockedTerm term);

struct PulseFigures {
    double cursor = 0;   // h0, V
    double isi = 0;      // sum of |h_k| over the other cursors, V
};

// Cursor and summed residual ISI of the pulse record of a peaking code, sampled once a UI at
// time (s in the record) plus k UI for k = first..last
PulseFigures pulse_figures(const Params& params, int code, double time, int first = -2, int last = 10);

// Spread of one trim code over a run, against its own mean
class TrimWander {
public:
    void add(int code);
    long count() const { return count_; }
    int low() const;
    int high() const;
    double mean() const;

    // largest distance of a code from the mean, in codes
    double distance() const;

private:
    long count_ = 0;
    double sum_ = 0;
    int low_ = 0, high_ = 0;
};

}  // namespace seaglass
