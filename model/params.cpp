// Parameter file reader
#include "params.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <map>
#include <sstream>

namespace seaglass {

namespace {

const char* const title = "seaglass-rx model parameters 1";

std::vector<std::string> split_fields(const std::string& line) {
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (stream >> field) {
        fields.push_back(field);
    }
    return fields;
}

class Reader {
public:
    Reader(const std::string& path) : path_(path) {}

    [[noreturn]] void fail(const std::string& message) const {
        std::ostringstream text;
        text << path_ << ":" << line_number_ << ": " << message;
        throw ParamError(text.str());
    }

    double number(const std::string& field) const {
        const char* start = field.c_str();
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(start, &end);
        if (end == start || *end != '\0' || errno == ERANGE || !std::isfinite(value)) {
            fail("'" + field + "' is not a number");
        }
        return value;
    }

    int integer(const std::string& field, int low, int high, const std::string& what) const {
        double value = number(field);
        if (value != std::floor(value) || value < low || value > high) {
            fail(what + " '" + field + "' is not a whole number from " + std::to_string(low) +
                 " to " + std::to_string(high));
        }
        return static_cast<int>(value);
    }

    void expect_count(const std::vector<std::string>& fields, size_t count, const std::string& record) const {
        if (fields.size() != count) {
            fail("record '" + record + "' has " + std::to_string(fields.size() - 1) + " fields, not " +
                 std::to_string(count - 1));
        }
    }

    void mark(const std::string& key) {
        auto found = seen_.find(key);
        if (found != seen_.end()) {
            fail("record '" + key + "' repeated (first on line " + std::to_string(found->second) + ")");
        }
        seen_[key] = line_number_;
    }

    bool seen(const std::string& key) const { return seen_.count(key) > 0; }

    void set_line(int number) { line_number_ = number; }

private:
    std::string path_;
    int line_number_ = 0;
    std::map<std::string, int> seen_;
};

int element_index(const std::string& name) {
    const auto& names = element_names();
    for (int i = 0; i < trim_elements; ++i) {
        if (names[i] == name) {
            return i;
        }
    }
    return -1;
}

}  // namespace

const std::array<std::string, trim_elements>& element_names() {
    static const std::array<std::string, trim_elements> names = [] {
        std::array<std::string, trim_elements> list;
        int i = 0;
        for (int j = 1; j <= 15; ++j) list[i++] = "gain_unit" + std::to_string(j);
        for (int b = 0; b < 3; ++b) list[i++] = "gain_bit" + std::to_string(b);
        for (int j = 1; j <= 7; ++j) list[i++] = "offset_unit" + std::to_string(j);
        for (int b = 0; b < 3; ++b) list[i++] = "offset_bit" + std::to_string(b);
        return list;
    }();
    return names;
}

Params read_params(const std::string& path) {
    Reader reader(path);
    std::ifstream stored(path, std::ios::binary);
    if (!stored) {
        throw ParamError(path + ": cannot open the parameter file");
    }
    std::string text((std::istreambuf_iterator<char>(stored)), std::istreambuf_iterator<char>());
    if (stored.bad()) {
        throw ParamError(path + ": read error");
    }

    // The writer ends every line with a newline, so a last line without one was cut short,
    // possibly inside a number that still reads as one.
    if (!text.empty() && text.back() != '\n') {
        reader.set_line(static_cast<int>(std::count(text.begin(), text.end(), '\n')) + 1);
        reader.fail("last line has no newline, so the file was cut short");
    }
    std::istringstream file(text);

    Params params;
    std::string line;
    int line_number = 0;

    // check the title line
    if (!std::getline(file, line)) {
        throw ParamError(path + ": empty parameter file");
    }
    ++line_number;
    reader.set_line(line_number);
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line != title) {
        reader.fail("first line must read '" + std::string(title) + "'");
    }

    std::map<std::string, double*> scalars = {
        {"vdd", &params.vdd},
        {"temp", &params.temp},
        {"rfac", &params.rfac},
        {"cfac", &params.cfac},
        {"wire", &params.wire},
        {"ui", &params.ui},
        {"pulse_step", &params.pulse_step},
        {"pulse_start", &params.pulse_start},
        {"clock_delay", &params.clock_delay},
        {"noise_front", &params.noise_front},
        {"noise_comparator", &params.noise_comparator},
        {"jitter", &params.jitter},
    };

    while (std::getline(file, line)) {
        ++line_number;
        reader.set_line(line_number);
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.empty() || line[0] == '#') {
            continue;
        }
        auto fields = split_fields(line);
        if (fields.empty()) {
            continue;
        }
        const std::string& record = fields[0];

        // read one record
        if (scalars.count(record)) {
            reader.expect_count(fields, 2, record);
            reader.mark(record);
            *scalars[record] = reader.number(fields[1]);
        } else if (record == "corner" || record == "process" || record == "seed") {
            reader.expect_count(fields, 2, record);
            reader.mark(record);
            std::string& target = record == "corner" ? params.corner
                                  : record == "process" ? params.process : params.seed;
            target = fields[1];
            if (record == "process" && target != "tt" && target != "ss" && target != "ff") {
                reader.fail("process '" + target + "' is not tt, ss or ff");
            }
        } else if (record == "levels") {
            reader.expect_count(fields, 5, record);
            reader.mark(record);
            for (int a = 0; a < 4; ++a) {
                params.levels[a] = reader.number(fields[1 + a]);
            }
        } else if (record == "pulse") {
            if (fields.size() < 3) {
                reader.fail("record 'pulse' needs a code, a count and values");
            }
            int code = reader.integer(fields[1], 0, peak_codes - 1, "peaking code");
            int count = reader.integer(fields[2], 2, 10000000, "sample count");
            reader.expect_count(fields, 3 + count, "pulse " + fields[1]);
            reader.mark("pulse " + std::to_string(code));
            auto& values = params.pulse[code];
            values.resize(count);
            for (int i = 0; i < count; ++i) {
                values[i] = reader.number(fields[3 + i]);
            }
        } else if (record == "clocked") {
            if (fields.size() < 2) {
                reader.fail("record 'clocked' needs a peaking code and six terms");
            }
            int code = reader.integer(fields[1], 0, peak_codes - 1, "peaking code");
            std::string key = "clocked " + std::to_string(code);
            reader.expect_count(fields, 8, key);
            reader.mark(key);
            auto& terms = params.clocked[code];
            double* targets[] = {&terms.shift, &terms.gain, &terms.memory3, &terms.memory4, &terms.slew,
                                 &terms.offset};
            for (int i = 0; i < 6; ++i) {
                *targets[i] = reader.number(fields[2 + i]);
            }
        } else if (record == "transfer") {
            if (fields.size() < 2) {
                reader.fail("record 'transfer' needs a count");
            }
            int count = reader.integer(fields[1], 2, 1000000, "point count");
            reader.expect_count(fields, 2 + 2 * count, record);
            reader.mark(record);
            params.transfer_u.resize(count);
            params.transfer_y.resize(count);
            for (int i = 0; i < count; ++i) {
                params.transfer_u[i] = reader.number(fields[2 + 2 * i]);
                params.transfer_y[i] = reader.number(fields[3 + 2 * i]);
                if (i > 0 && params.transfer_u[i] <= params.transfer_u[i - 1]) {
                    reader.fail("transfer u must increase (point " + std::to_string(i + 1) + ")");
                }
            }
        } else if (record == "adc") {
            if (fields.size() < 3) {
                reader.fail("record 'adc' needs a sub-ADC index and a kind");
            }
            int k = reader.integer(fields[1], 0, sub_adcs - 1, "sub-ADC");
            const std::string& kind = fields[2];
            std::string key = "adc " + std::to_string(k) + " " + kind;
            if (kind == "gain") {
                reader.expect_count(fields, 4, key);
                reader.mark(key);
                params.adc_gain[k] = reader.number(fields[3]);
            } else if (kind == "thresholds") {
                reader.expect_count(fields, 3 + comparators, key);
                reader.mark(key);
                for (int j = 0; j < comparators; ++j) {
                    params.thresholds[k][j] = reader.number(fields[3 + j]);
                }
            } else if (kind == "element") {
                if (fields.size() < 4) {
                    reader.fail("record '" + key + "' needs an element name");
                }
                int index = element_index(fields[3]);
                if (index < 0) {
                    reader.fail("unknown trim element '" + fields[3] + "'");
                }
                key += " " + fields[3];
                reader.expect_count(fields, 4 + comparators, key);
                reader.mark(key);
                for (int j = 0; j < comparators; ++j) {
                    params.element[k][index][j] = reader.number(fields[4 + j]);
                }
            } else {
                reader.fail("unknown sub-ADC record kind '" + kind + "'");
            }
        } else {
            reader.fail("unknown record '" + record + "'");
        }
    }
    reader.set_line(line_number);

    // check every record is present
    std::vector<std::string> required = {"corner", "process", "seed", "levels", "transfer"};
    for (const auto& entry : scalars) required.push_back(entry.first);
    for (int code = 0; code < peak_codes; ++code) {
        required.push_back("pulse " + std::to_string(code));
        required.push_back("clocked " + std::to_string(code));
    }
    for (int k = 0; k < sub_adcs; ++k) {
        std::string prefix = "adc " + std::to_string(k) + " ";
        required.push_back(prefix + "gain");
        required.push_back(prefix + "thresholds");
        for (const auto& name : element_names()) required.push_back(prefix + "element " + name);
    }
    for (const auto& key : required) {
        if (!reader.seen(key)) {
            reader.fail("record '" + key + "' missing (file ends at this line)");
        }
    }

    // refuse values the model cannot use
    if (params.ui <= 0 || params.pulse_step <= 0) {
        reader.fail("ui and pulse_step must be positive");
    }
    if (params.noise_front < 0 || params.noise_comparator < 0 || params.jitter < 0) {
        reader.fail("noise and jitter must not be negative");
    }
    for (int a = 1; a < 4; ++a) {
        if (params.levels[a] <= params.levels[a - 1]) {
            reader.fail("levels must increase from symbol 0 to 3");
        }
    }
    if (params.levels[3] <= 0) {
        reader.fail("the outer level must be positive");
    }
    // The memory terms feed back on the held values, so their sum must stay well inside 1
    // for the held values of a period to converge.
    for (int code = 0; code < peak_codes; ++code) {
        const auto& terms = params.clocked[code];
        if (terms.gain <= 0) {
            reader.fail("clocked gain at peaking code " + std::to_string(code) + " must be positive");
        }
        if (std::abs(terms.memory3) + std::abs(terms.memory4) >= 0.5) {
            reader.fail("clocked memory terms at peaking code " + std::to_string(code) + " reach 0.5");
        }
        if (std::abs(terms.shift) >= params.ui) {
            reader.fail("clocked shift at peaking code " + std::to_string(code) + " exceeds a UI");
        }
    }
    for (int k = 0; k < sub_adcs; ++k) {
        if (params.adc_gain[k] <= 0) {
            reader.fail("sub-ADC " + std::to_string(k) + " gain must be positive");
        }
    }
    return params;
}

std::array<bool, trim_elements> element_states(int offset, int gain) {
    std::array<bool, trim_elements> state{};
    int i = 0;

    // decode gain, unary then binary
    for (int j = 1; j <= 15; ++j) state[i++] = j <= (gain >> 3);
    for (int b = 0; b < 3; ++b) state[i++] = (gain >> b) & 1;

    // decode offset in offset binary
    int u = offset + 32;
    for (int j = 1; j <= 7; ++j) state[i++] = j <= (u >> 3);
    for (int b = 0; b < 3; ++b) state[i++] = (u >> b) & 1;
    return state;
}

Thresholds element_thresholds(const Params& params, int k, const std::array<bool, trim_elements>& state) {
    static const auto nominal = element_states(0, 64);
    Thresholds result = params.thresholds[k];
    for (int i = 0; i < trim_elements; ++i) {
        if (state[i] != nominal[i]) {
            for (int j = 0; j < comparators; ++j) {
                result[j] += params.element[k][i][j];
            }
        }
    }
    return result;
}

Thresholds trimmed_thresholds(const Params& params, int k, int offset, int gain) {
    return element_thresholds(params, k, element_states(offset, gain));
}

bool line_states(const std::array<uint8_t, trim_lines>& lines, std::array<bool, trim_elements>& state) {
    bool paired = true;
    int i = 0;

    // gain units and bits, active low
    for (int j = 0; j < 18; ++j) state[i++] = !lines[j];

    // offset units and bits, each beside its complement
    for (int j = 0; j < 7; ++j) {
        state[i++] = lines[18 + j];
        paired = paired && lines[18 + j] != lines[25 + j];
    }
    for (int b = 0; b < 3; ++b) {
        state[i++] = lines[32 + b];
        paired = paired && lines[32 + b] != lines[35 + b];
    }
    return paired;
}

}  // namespace seaglass
