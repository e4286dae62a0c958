// Front end from the pad
#include "front.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <set>
#include <sstream>

#include "../params.hpp"

namespace seaglass::ami {

namespace {

const char* const title = "seaglass-rx pad records 1";

[[noreturn]] void fail(const std::string& path, int line, const std::string& message) {
    throw ParamError(path + ":" + std::to_string(line) + ": " + message);
}

double number(const std::string& path, int line, const std::string& field) {
    const char* start = field.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(start, &end);
    if (end == start || *end != '\0' || errno == ERANGE || !std::isfinite(value)) {
        fail(path, line, "'" + field + "' is not a number");
    }
    return value;
}

// Solve a symmetric positive definite system in place by Cholesky
std::vector<double> cholesky_solve(std::vector<double> matrix, std::vector<double> vector, size_t size) {
    for (size_t j = 0; j < size; ++j) {
        double diagonal = matrix[j * size + j];
        for (size_t k = 0; k < j; ++k) {
            diagonal -= matrix[j * size + k] * matrix[j * size + k];
        }
        if (diagonal <= 0) {
            throw ParamError("pad records: the front-end fit is singular");
        }
        diagonal = std::sqrt(diagonal);
        matrix[j * size + j] = diagonal;
        for (size_t i = j + 1; i < size; ++i) {
            double sum = matrix[i * size + j];
            for (size_t k = 0; k < j; ++k) {
                sum -= matrix[i * size + k] * matrix[j * size + k];
            }
            matrix[i * size + j] = sum / diagonal;
        }
    }
    for (size_t i = 0; i < size; ++i) {
        double sum = vector[i];
        for (size_t k = 0; k < i; ++k) sum -= matrix[i * size + k] * vector[k];
        vector[i] = sum / matrix[i * size + i];
    }
    for (size_t i = size; i-- > 0;) {
        double sum = vector[i];
        for (size_t k = i + 1; k < size; ++k) sum -= matrix[k * size + i] * vector[k];
        vector[i] = sum / matrix[i * size + i];
    }
    return vector;
}

}  // namespace

FrontRecords read_front(const std::string& path) {
    std::ifstream file(path);
    if (!file) {
        throw ParamError(path + ": cannot open the pad records");
    }
    std::string text((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    if (text.empty()) {
        throw ParamError(path + ": the pad records are empty");
    }

    // A number cut inside its exponent still reads as a number, so a file must end its last line.
    if (text.back() != '\n') {
        throw ParamError(path + ": the last line has no newline, the file is cut short");
    }

    FrontRecords records;
    std::istringstream lines(text);
    std::string line;
    int line_number = 0;
    std::set<std::string> seen;
    std::map<int, std::vector<double>> pads, holds;
    while (std::getline(lines, line)) {
        ++line_number;
        if (line_number == 1) {
            if (line != title) fail(path, 1, "title is not '" + std::string(title) + "'");
            continue;
        }
        std::istringstream stream(line);
        std::vector<std::string> fields{std::istream_iterator<std::string>(stream), std::istream_iterator<std::string>()};
        if (fields.empty() || fields[0][0] == '#') continue;
        const std::string& key = fields[0];
        if (key == "corner" || key == "seed") {
            if (fields.size() != 2) fail(path, line_number, "record '" + key + "' needs one field");
            if (!seen.insert(key).second) fail(path, line_number, "record '" + key + "' repeated");
            (key == "corner" ? records.corner : records.seed) = fields[1];
        } else if (key == "record_step" || key == "edge") {
            if (fields.size() != 2) fail(path, line_number, "record '" + key + "' needs one field");
            if (!seen.insert(key).second) fail(path, line_number, "record '" + key + "' repeated");
            double value = number(path, line_number, fields[1]);
            (key == "record_step" ? records.step : records.edge) = value;
        } else if (key == "pad" || key == "hold") {
            if (fields.size() < 3) fail(path, line_number, "record '" + key + "' needs a code and a count");
            double code = number(path, line_number, fields[1]);
            double count = number(path, line_number, fields[2]);
            if (code != std::floor(code) || code < 0 || code > 3) {
                fail(path, line_number, "peaking code '" + fields[1] + "' is not 0 to 3");
            }
            if (count != std::floor(count) || count < 2 || fields.size() != static_cast<size_t>(count) + 3) {
                fail(path, line_number, "record '" + key + " " + fields[1] + "' holds " +
                     std::to_string(fields.size() - 3) + " values, not " + fields[2]);
            }
            std::string name = key + " " + fields[1];
            if (!seen.insert(name).second) fail(path, line_number, "record '" + name + "' repeated");
            std::vector<double> values;
            for (size_t i = 3; i < fields.size(); ++i) values.push_back(number(path, line_number, fields[i]));
            (key == "pad" ? pads : holds)[static_cast<int>(code)] = values;
        } else {
            fail(path, line_number, "unknown record '" + key + "'");
        }
    }

    for (const char* key : {"corner", "seed", "record_step", "edge"}) {
        if (!seen.count(key)) throw ParamError(path + ": no '" + key + "' record");
    }
    if (records.step <= 0) throw ParamError(path + ": record_step is not positive");
    if (pads.empty()) throw ParamError(path + ": no pad record");
    for (const auto& [code, pad] : pads) {
        auto hold = holds.find(code);
        if (hold == holds.end()) throw ParamError(path + ": pad record " + std::to_string(code) + " has no hold record");
        if (hold->second.size() != pad.size()) {
            throw ParamError(path + ": pad and hold records of code " + std::to_string(code) + " differ in length");
        }
        if (records.edge <= 0 || records.edge >= records.step * (pad.size() - 1) * 0.5) {
            throw ParamError(path + ": the edge does not lie in the first half of the records");
        }
        records.codes[code] = PadRecord{pad, hold->second};
    }
    for (const auto& [code, hold] : holds) {
        if (!pads.count(code)) throw ParamError(path + ": hold record " + std::to_string(code) + " has no pad record");
    }
    return records;
}

double sample_at(const std::vector<double>& record, double step, double t) {
    double position = t / step;
    if (position <= 0) return record.front();
    if (position >= record.size() - 1) return record.back();
    size_t index = static_cast<size_t>(position);
    double fraction = position - index;
    return record[index] + (record[index + 1] - record[index]) * fraction;
}

std::vector<double> front_taps(const FrontRecords& records, int code, double dt) {
    auto found = records.codes.find(code);
    if (found == records.codes.end()) {
        throw ParamError("pad records: no record for peaking code " + std::to_string(code));
    }
    const PadRecord& record = found->second;
    double length = records.step * (record.pad.size() - 1);
    if (dt <= 0 || dt > 0.1 * length) {
        throw ParamError("pad records: sample interval out of range for the records");
    }

    // first differences of both records on the grid, from a quarter of the way to the edge
    double start = 0.75 * records.edge;
    size_t count = static_cast<size_t>(std::floor((length - start) / dt));
    std::vector<double> pad_step(count, 0.0), hold_step(count, 0.0);
    for (size_t n = 1; n < count; ++n) {
        double t = start + n * dt;
        pad_step[n] = sample_at(record.pad, records.step, t) - sample_at(record.pad, records.step, t - dt);
        hold_step[n] = sample_at(record.hold, records.step, t) - sample_at(record.hold, records.step, t - dt);
    }

    // taps reach to the end of the record less the edge's own lead
    size_t taps = static_cast<size_t>(std::floor((length - records.edge) / dt)) - 2;
    if (taps < 8 || taps >= count) {
        throw ParamError("pad records: too short for the sample interval");
    }

    // normal equations, Toeplitz in the drive's autocorrelation
    std::vector<double> correlation(taps, 0.0), vector(taps, 0.0);
    for (size_t lag = 0; lag < taps; ++lag) {
        for (size_t n = lag; n < count; ++n) {
            correlation[lag] += pad_step[n] * pad_step[n - lag];
            vector[lag] += hold_step[n] * pad_step[n - lag];
        }
    }
    if (correlation[0] <= 0) {
        throw ParamError("pad records: the pad record of code " + std::to_string(code) + " holds no step");
    }
    std::vector<double> matrix(taps * taps);
    for (size_t i = 0; i < taps; ++i) {
        for (size_t j = 0; j < taps; ++j) {
            matrix[i * taps + j] = correlation[i > j ? i - j : j - i];
        }
    }

    // The ramp of the drive has nulls, where the taps are left to the ridge.
    double ridge = 1e-4 * correlation[0];
    for (size_t i = 0; i < taps; ++i) matrix[i * taps + i] += ridge;
    return cholesky_solve(matrix, vector, taps);
}

}  // namespace seaglass::ami
