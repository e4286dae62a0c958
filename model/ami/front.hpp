// Front end from the pad
#pragma once

#include <map>
#include <string>
#include <vector>

namespace seaglass::ami {

// Differential pad voltage and tracking T/H output of one step run, on one time step
struct PadRecord {
    std::vector<double> pad;
    std::vector<double> hold;
};

struct FrontRecords {
    std::string corner;
    std::string seed;
    double step = 0;
    double edge = 0;                  // time of the step's mid-point in the records, s
    std::map<int, PadRecord> codes;   // by peaking code
};

// Reads a file in the format "seaglass-rx pad records 1", throws ParamError
FrontRecords read_front(const std::string& path);

// Response of the T/H output to the pad voltage on a grid of interval dt: the output is
// sum over k of taps[k] x[n - k]. Found by least squares on the first differences of the
// step run, with a small ridge against the nulls of the drive's ramp.
std::vector<double> front_taps(const FrontRecords& records, int code, double dt);

// Linear interpolation of a record at time t, held at its ends
double sample_at(const std::vector<double>& record, double step, double t);

}  // namespace seaglass::ami
