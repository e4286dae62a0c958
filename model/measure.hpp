// Eye, margin and fit measurements
#pragma once

#include <array>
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

struct PeakDistortion {
    std::array<double, 3> openings{};   // V at the T/H output
    double sigma_low = 0, sigma_high = 0;
    double tail = 0;                     // bound of the cursors left out of the enumeration, V
    int cursor_first = 0, cursor_last = 0;
    long patterns = 0;
};

// Peak-distortion openings for symbols of sub-ADC k sampled at time (s in the pulse record),
// after FFE and DFE with correct previous decisions, quantised through each sub-ADC's
// realised thresholds, every sample moved by Q sigma and the tail bound towards the eye
PeakDistortion peak_distortion(const Params& params, const Taps& C, const Trims& trims, int code,
                               double time, int k, double Q, int span, double unit);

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
