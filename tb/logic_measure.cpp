// Logic bench cases and figures
#include "logic_measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "logic.hpp"
#include "measure.hpp"

namespace logic_bench {

using namespace seaglass;

namespace {

constexpr double half_lsb_mv = 10.0;

// A case must stay within what a sub-ADC can carry: an offset inside the 160 mV full scale at
// the T/H output, beyond which every code clips, and a gain factor within 2 either way. A
// setting outside these is refused before any case runs, because its figures mean nothing.
constexpr double offset_limit_mv = 160.0;
constexpr double factor_low = 0.5;
constexpr double factor_high = 2.0;

std::vector<std::string> split(const std::string& text) {
    std::istringstream stream(text);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

double number(const std::string& text, const std::string& what) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value)) {
        throw std::runtime_error(what + " '" + text + "' is not a number");
    }
    return value;
}

long whole(const std::string& text, const std::string& what) {
    double value = number(text, what);
    if (value != std::floor(value)) throw std::runtime_error(what + " '" + text + "' is not a whole number");
    return static_cast<long>(value);
}

std::pair<int, double> indexed(const std::string& text, const std::string& what) {
    auto colon = text.find(':');
    if (colon == std::string::npos) throw std::runtime_error(what + " '" + text + "' is not K:VALUE");
    long k = whole(text.substr(0, colon), what);
    if (k < 0 || k > 3) throw std::runtime_error(what + " '" + text + "' names no sub-ADC");
    return {static_cast<int>(k), number(text.substr(colon + 1), what)};
}

std::pair<int, int> kicked(const std::string& text, const std::string& what) {
    auto [k, codes] = indexed(text, what);
    if (codes != std::floor(codes) || codes == 0 || std::abs(codes) > 8) {
        throw std::runtime_error(what + " '" + text + "' is not a whole number of codes from -8 to 8, other than 0");
    }
    return {k, static_cast<int>(codes)};
}

Fit summarise(const std::array<Line, 4>& lines) {
    Fit fit;
    double mean_offset = 0, mean_gain = 0;
    for (int k = 0; k < 4; ++k) {
        fit.gain[k] = lines[k].slope;
        fit.offset_mv[k] = lines[k].intercept / lines[k].slope;
        mean_offset += fit.offset_mv[k] / 4;
        mean_gain += fit.gain[k] / 4;
    }
    for (int k = 0; k < 4; ++k) {
        fit.offset_residual_mv = std::max(fit.offset_residual_mv, std::abs(fit.offset_mv[k] - mean_offset));
        fit.gain_mismatch_pct = std::max(fit.gain_mismatch_pct, 100 * std::abs(fit.gain[k] / mean_gain - 1));
    }
    return fit;
}

}  // namespace

std::vector<Case> read_cases(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open the case list");
    std::vector<Case> cases;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        auto words = split(line);
        if (words.empty() || words[0][0] == '#') continue;
        Case item;
        item.name = words[0];
        item.seed = words[0];
        std::string where = path + ":" + std::to_string(line_number);
        for (size_t i = 1; i < words.size(); ++i) {
            auto equals = words[i].find('=');
            bool bare = equals == std::string::npos;
            std::string key = words[i].substr(0, equals);
            std::string value = bare ? "" : words[i].substr(equals + 1);
            if (key == "params" && !value.empty()) item.params = value;
            else if (key == "seed" && !value.empty()) item.seed = value;
            else if (key == "front_gain") item.front_gain = number(value, where + " front_gain");
            else if (key == "offset" && item.offset_mv.insert(indexed(value, where + " offset")).second) continue;
            else if (key == "gain" && item.gain_factor.insert(indexed(value, where + " gain")).second) continue;
            else if (key == "threshold") item.threshold = static_cast<int>(whole(value, where + " threshold"));
            else if (key == "timeout") item.timeout = static_cast<int>(whole(value, where + " timeout"));
            else if (key == "words") item.word_limit = whole(value, where + " words");
            else if (key == "hold") item.hold_symbols = whole(value, where + " hold");
            else if (key == "after") item.after_symbols = whole(value, where + " after");
            else if (key == "kick_offset" && item.kick_offset.insert(kicked(value, where + " kick_offset")).second)
                continue;
            else if (key == "kick_gain" && item.kick_gain.insert(kicked(value, where + " kick_gain")).second)
                continue;
            else if (key == "swap" && !value.empty() && value.size() <= 4 &&
                     value.find_first_not_of("0123") == std::string::npos)
                item.swap = value;
            else if (key == "expect" && (value == "lock" || value == "timeout" || value == "any")) item.expect = value;
            else if (key == "decode" && (value == "normal" || value == "inverted" || value == "flag"))
                item.decode = value;
            else if (key == "flagged" && value.size() == 4 && value.find_first_not_of("01") == std::string::npos)
                item.flagged = value;
            else if (key == "residual" && bare) item.residual = true;
            else if (key == "converge") item.converge = whole(value, where + " converge");
            else if (key == "peak" && value == "model") item.peak_model = true;
            else if (key == "miss" && bare) item.miss = true;
            else throw std::runtime_error(where + ": cannot read '" + words[i] + "'");
        }
        for (const auto& [k, mv] : item.offset_mv) {
            if (std::abs(mv) > offset_limit_mv) {
                throw std::runtime_error(where + ": offset of " + std::to_string(mv) + " mV on sub-ADC " +
                                         std::to_string(k) + " is beyond the full scale of 160 mV");
            }
        }
        for (const auto& [k, factor] : item.gain_factor) {
            if (factor < factor_low || factor > factor_high) {
                throw std::runtime_error(where + ": gain factor " + std::to_string(factor) + " on sub-ADC " +
                                         std::to_string(k) + " is outside 0.5 to 2");
            }
        }
        if (item.front_gain < factor_low || item.front_gain > factor_high) {
            throw std::runtime_error(where + ": front_gain " + std::to_string(item.front_gain) +
                                     " is outside 0.5 to 2");
        }
        if (item.decode.empty() && item.expect == "lock") item.decode = "normal";
        bool kicked_case = !item.kick_offset.empty() || !item.kick_gain.empty();
        if (kicked_case && item.hold_symbols <= kick_symbols) {
            throw std::runtime_error(where + ": a kick needs a hold of more than " + std::to_string(kick_symbols) +
                                     " symbols");
        }
        if (item.hold_symbols > 0 && item.after_symbols > 0) {
            throw std::runtime_error(where + ": a case takes hold or after, not both");
        }
        if (item.word_limit <= 0 || item.hold_symbols < 0 || item.after_symbols < 0 || item.threshold > 255 ||
            item.timeout > 1023) {
            throw std::runtime_error(where + ": a setting is out of its range");
        }
        cases.push_back(item);
    }
    if (cases.empty()) throw std::runtime_error(path + ": no cases");
    return cases;
}

long trim_convergence(const std::vector<TrimSample>& samples, long run) {
    if (run < 2) throw std::runtime_error("a run of " + std::to_string(run) + " symbols has no second half");
    auto code = [](const Trims& trims, int t) { return t < 4 ? trims.offset[t] : trims.gain[t - 4]; };

    // steady bands over the second half
    std::array<int, 8> low{}, high{};
    bool seen = false;
    long last = -1;
    for (const auto& sample : samples) {
        if (sample.symbols <= last) throw std::runtime_error("trim samples out of order");
        last = sample.symbols;
        if (sample.symbols < run / 2 || sample.symbols > run) continue;
        for (int t = 0; t < 8; ++t) {
            low[t] = seen ? std::min(low[t], code(sample.trims, t)) : code(sample.trims, t);
            high[t] = seen ? std::max(high[t], code(sample.trims, t)) : code(sample.trims, t);
        }
        seen = true;
    }
    if (last < run) throw std::runtime_error("the trim samples end before the run's end");
    if (!seen) throw std::runtime_error("no trim sample in the run's second half");

    // first sample after the last one with a trim outside its band
    long converged = samples.front().symbols;
    for (size_t i = 0; i + 1 < samples.size() && samples[i].symbols <= run; ++i) {
        for (int t = 0; t < 8; ++t) {
            int value = code(samples[i].trims, t);
            if (value < low[t] - 1 || value > high[t] + 1) converged = samples[i + 1].symbols;
        }
    }
    return converged;
}

Fit level_fit(const Receiver& rx) {
    std::array<Line, 4> lines;
    for (int k = 0; k < 4; ++k) {
        std::array<double, 4> sum_in{}, sum_out{};
        std::array<int, 4> count{};
        for (long i = 0; i < prbs7_period; ++i) {
            long n = k + 4 * i;
            int a = rx.symbol(n);
            double held = rx.held(n);
            int x = 2 * quantise(rx.thresholds(k), rx.comparator_input(k, held)) - 15;
            sum_in[a] += held * 1e3;
            sum_out[a] += x * half_lsb_mv;
            ++count[a];
        }
        std::vector<double> inputs, outputs;
        for (int a = 0; a < 4; ++a) {
            if (count[a] == 0) throw std::runtime_error("a level is missing from the stream");
            inputs.push_back(sum_in[a] / count[a]);
            outputs.push_back(sum_out[a] / count[a]);
        }
        lines[k] = line_fit(inputs, outputs);
    }
    return summarise(lines);
}

Fit threshold_fit(const Receiver& rx) {
    std::array<Line, 4> lines;
    for (int k = 0; k < 4; ++k) {
        std::vector<double> inputs, outputs;
        for (int j = 1; j <= comparators; ++j) {
            double at_hold = rx.thresholds(k)[j - 1] / rx.params().adc_gain[k];
            inputs.push_back((at_hold - rx.error_offset(k)) / rx.error_gain(k) * 1e3);
            outputs.push_back((j - 8) * 2 * half_lsb_mv);
        }
        lines[k] = line_fit(inputs, outputs);
    }
    return summarise(lines);
}

double own_offset_mv(const Params& params, int k) {
    Thresholds thresholds = trimmed_thresholds(params, k, 0, 64);
    std::vector<double> inputs, outputs;
    for (int j = 1; j <= comparators; ++j) {
        inputs.push_back(thresholds[j - 1] / params.adc_gain[k] * 1e3);
        outputs.push_back((j - 8) * 2 * half_lsb_mv);
    }
    Line line = line_fit(inputs, outputs);
    return line.intercept / line.slope;
}

PeakJudgement judge_peaking(const Params& params) {
    PeakJudgement judgement;
    auto symbols = prbs7_symbols(1);
    Receiver probe(params, "peak", 1);
    for (int code = 0; code < peak_codes; ++code) {
        probe.set_peak(code);
        std::vector<double> held;
        double mean_abs = 0;
        for (long n = 0; n < prbs7_period; ++n) {
            held.push_back(probe.held(n));
            mean_abs += std::abs(held.back()) / prbs7_period;
        }
        if (mean_abs <= 0) throw std::runtime_error("no signal at peaking code " + std::to_string(code));

        // scale to a mean |y| of 2, as the acquired main tap does, and take the mean error
        double error = 0;
        for (long n = 0; n < prbs7_period; ++n) {
            error += std::abs(2 * held[n] / mean_abs - level_value(probe.symbol(n))) / prbs7_period;
        }
        judgement.error[code] = error;
        judgement.eye[code] = raw_eye(params, symbols, code, probe.best_time(code)) / mean_abs;
        if (error < judgement.error[judgement.by_error]) judgement.by_error = code;
        if (judgement.eye[code] > judgement.eye[judgement.by_eye]) judgement.by_eye = code;
    }
    return judgement;
}

}  // namespace logic_bench
