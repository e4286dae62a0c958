// Receiver model command line
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "analog.hpp"
#include "logic.hpp"
#include "measure.hpp"
#include "params.hpp"

using namespace seaglass;

namespace {

constexpr double half_lsb = 0.010;
constexpr long default_symbols = 262144;

// Usage or input fault, reported with exit status 2
class InputError : public std::runtime_error {
public:
    explicit InputError(const std::string& message) : std::runtime_error(message) {}
};

class UsageError : public InputError {
public:
    explicit UsageError(const std::string& message) : InputError(message) {}
};

// Training that never locked, reported with exit status 3
constexpr int status_no_lock = 3;

void usage() {
    std::cerr << "usage: rx_model train PARAMS [--symbols N] [--seed NAME] [--prbs-seed S] [--trace FILE]\n"
                 "                      [--front-gain F] [--error K:OFFSET_MV:GAIN]... [--hold N] [--errors FILE]\n"
                 "       rx_model phase PARAMS\n"
                 "       rx_model margin PARAMS --codes FILE --offset UI --adc K [--q Q] [--span N] [--terms]\n"
                 "       rx_model compare PARAMS --codes FILE --held FILE [--prbs-seed S]\n"
                 "       rx_model pulse PARAMS --codes FILE\n";
}

struct Options {
    std::string command;
    std::string params;
    std::map<std::string, std::string> values;
    std::vector<std::string> errors;
};

Options parse_options(int argc, char** argv) {
    if (argc < 3) {
        throw UsageError("a command and a parameter file are needed");
    }
    Options options;
    options.command = argv[1];
    options.params = argv[2];
    static const std::vector<std::string> known = {"--symbols", "--seed", "--prbs-seed", "--trace",
                                                   "--front-gain", "--error", "--codes", "--offset",
                                                   "--adc", "--q", "--span", "--held", "--hold",
                                                   "--errors"};
    for (int i = 3; i < argc; ++i) {
        std::string name = argv[i];
        bool found = false;
        for (const auto& option : known) found = found || option == name;
        if (name == "--terms") {
            options.values[name] = "yes";
            continue;
        }
        if (!found) {
            throw UsageError("unknown option '" + name + "'");
        }
        if (i + 1 >= argc) {
            throw UsageError("option " + name + " needs a value");
        }
        if (name == "--error") {
            options.errors.push_back(argv[++i]);
        } else {
            options.values[name] = argv[++i];
        }
    }
    return options;
}

double number_of(const std::string& text, const std::string& what) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value)) {
        throw InputError(what + " '" + text + "' is not a number");
    }
    return value;
}

long integer_of(const std::string& text, const std::string& what) {
    double value = number_of(text, what);
    if (value != std::floor(value)) {
        throw InputError(what + " '" + text + "' is not a whole number");
    }
    return static_cast<long>(value);
}

std::string option(const Options& options, const std::string& name, const std::string& fallback = "") {
    auto found = options.values.find(name);
    if (found != options.values.end()) return found->second;
    if (fallback.empty()) throw UsageError("option " + name + " is required");
    return fallback;
}

void print_figure(const std::string& name, double value) {
    std::printf("%s = %.4g\n", name.c_str(), value);
}

void print_code(const std::string& name, long value) {
    std::printf("%s = %ld\n", name.c_str(), value);
}

// Codes as train prints them, one name = value a line
struct Codes {
    int peak = 0;
    Trims trims;
    Taps C;
    double phase = 0;
};

Codes read_codes(const std::string& path) {
    std::ifstream file(path);
    if (!file) {
        throw InputError(path + ": cannot open the codes file");
    }
    std::map<std::string, std::string> values;
    std::string line;
    while (std::getline(file, line)) {
        auto equals = line.find(" = ");
        if (line.empty() || line[0] == '#' || equals == std::string::npos) continue;
        values[line.substr(0, equals)] = line.substr(equals + 3);
    }
    auto get = [&](const std::string& name) {
        auto found = values.find(name);
        if (found == values.end()) throw InputError(path + ": no " + name);
        return found->second;
    };
    Codes codes;
    codes.peak = static_cast<int>(integer_of(get("code_peak"), "code_peak"));
    for (int k = 0; k < 4; ++k) {
        std::string offset = "code_offset_" + std::to_string(k);
        std::string gain = "code_gain_" + std::to_string(k);
        codes.trims.offset[k] = static_cast<int>(integer_of(get(offset), offset));
        codes.trims.gain[k] = static_cast<int>(integer_of(get(gain), gain));
        if (codes.trims.offset[k] < -32 || codes.trims.offset[k] > 31 || codes.trims.gain[k] < 0 ||
            codes.trims.gain[k] > 127) {
            throw InputError(path + ": trim code of sub-ADC " + std::to_string(k) + " out of range");
        }
    }
    // taps within their register ranges
    auto tap = [&](const std::string& name, const std::string& text, long low, long high) {
        long value = integer_of(text, name);
        if (value < low || value > high) {
            throw InputError(path + ": " + name + " = " + text + " is outside its register range " +
                             std::to_string(low) + " to " + std::to_string(high));
        }
        return static_cast<int>(value);
    };
    codes.C.pre = tap("code_c_pre", get("code_c_pre"), -256, 255);
    codes.C.main = tap("code_c_main", get("code_c_main"), 0, 511);
    codes.C.post = tap("code_c_post", get("code_c_post"), -256, 255);
    codes.C.h = tap("code_h", get("code_h"), -2047, 2047);
    if (values.count("code_c_dc")) {
        codes.C.dc = tap("code_c_dc", values["code_c_dc"], -8192, 8191);
    }
    codes.phase = number_of(get("code_phase_ps"), "code_phase_ps") * 1e-12;
    if (codes.peak < 0 || codes.peak > 3) {
        throw InputError(path + ": code_peak out of range");
    }
    return codes;
}

// Sub-ADC offset and gain, fitted through its mean outputs at the four levels
struct Fit {
    std::array<double, 4> offset_mv{}, gain{};
    double offset_residual_mv = 0, gain_mismatch_pct = 0;
};

Fit summarise(std::array<Line, 4> lines) {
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
            sum_out[a] += x * half_lsb * 1e3;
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
            double at_output = (at_hold - rx.error_offset(k)) / rx.error_gain(k);
            inputs.push_back(at_output * 1e3);
            outputs.push_back((j - 8) * 2 * half_lsb * 1e3);
        }
        lines[k] = line_fit(inputs, outputs);
    }
    return summarise(lines);
}

int train(const Options& options) {
    Params params = read_params(options.params);
    long symbols = integer_of(option(options, "--symbols", std::to_string(default_symbols)), "--symbols");
    if (symbols < 16) throw InputError("--symbols must be 16 or more");
    long hold = integer_of(option(options, "--hold", "0"), "--hold");
    if (hold != 0 && hold < word_symbols) throw InputError("--hold must be 0 or 16 symbols or more");
    std::string seed = option(options, "--seed", "noise");
    int prbs_seed = static_cast<int>(integer_of(option(options, "--prbs-seed", "1"), "--prbs-seed"));
    if (prbs_seed < 1 || prbs_seed > 127) throw InputError("--prbs-seed must be 1 to 127");
    double front_gain = number_of(option(options, "--front-gain", "1"), "--front-gain");
    if (front_gain != 1.0) params = scale_front_end(params, front_gain);

    Receiver rx(params, seed, prbs_seed);
    for (const auto& text : options.errors) {
        int k;
        double offset_mv, gain;
        char tail;
        if (std::sscanf(text.c_str(), "%d:%lf:%lf%c", &k, &offset_mv, &gain, &tail) != 3 || k < 0 || k > 3) {
            throw InputError("--error '" + text + "' is not K:OFFSET_MV:GAIN");
        }
        rx.set_error(k, offset_mv * 1e-3, gain);
        std::printf("rx_model: sub-ADC %d given %+.1f mV and gain %.3f\n", k, offset_mv, gain);
    }

    std::ofstream trace;
    if (options.values.count("--trace")) {
        trace.open(options.values.at("--trace"));
        if (!trace) throw InputError("cannot write " + options.values.at("--trace"));
        trace << "symbols state peak offset0 offset1 offset2 offset3 gain0 gain1 gain2 gain3 c_pre c_main c_post h\n";
    }

    // wrong decisions in CHECK, and the codes that each sent level reads there
    std::ofstream wrong;
    std::array<std::array<std::map<int, long>, 4>, 4> readings;
    if (options.values.count("--errors")) {
        wrong.open(options.values.at("--errors"));
        if (!wrong) throw InputError("cannot write " + options.values.at("--errors"));
        wrong << "symbol word adc sent decided x_before x x_after z c_main c_pre c_post h c_dc held_mv held_noiseless_mv "
                 "input_mv threshold_below_mv threshold_above_mv errors_after\n";
    }

    // Sample each word with the codes in force. It is processed when the next word arrives.
    Logic logic;
    logic.write(address::control, control::start);
    auto note_decisions = [&](const Word& word) {
        if (word.state != state_check) return;
        for (int i = 0; i < word_symbols; ++i) {
            long n = word.index * word_symbols + i;
            int k = i % 4;
            int sent = rx.symbol(n);
            int decided = logic.inverted() ? 3 - word.a[i] : word.a[i];
            ++readings[k][sent][word.x[i]];
            if (decided == sent) continue;
            const auto& sampled = rx.sampled(n);
            const auto& thresholds = rx.thresholds(k);
            int code = quantise(thresholds, sampled.input);
            double below = code > 0 ? thresholds[code - 1] : -INFINITY;
            double above = code < comparators ? thresholds[code] : INFINITY;
            // neighbours in other words are not kept
            std::string before = i == 0 ? "-" : std::to_string(word.x[i - 1]);
            std::string after = i == word_symbols - 1 ? "-" : std::to_string(word.x[i + 1]);
            wrong << n << " " << word.index << " " << k << " " << sent << " " << decided << " " << before << " "
                  << word.x[i] << " " << after << " " << word.z[i] << " " << word.C.main << " " << word.C.pre << " "
                  << word.C.post << " " << word.C.h << " " << word.C.dc << " " << sampled.held * 1e3 << " "
                  << rx.held(n) * 1e3 << " " << sampled.input * 1e3 << " " << below * 1e3 << " " << above * 1e3
                  << " " << word.errors << "\n";
        }
    };
    long lock_words = -1;
    int last_state = -1;
    auto next_word = [&]() {
        rx.set_peak(logic.peak());
        for (int k = 0; k < 4; ++k) rx.set_trims(k, logic.trims().offset[k], logic.trims().gain[k]);
        uint16_t therm[word_symbols];
        int x[word_symbols];
        rx.next_word(therm);
        for (int i = 0; i < word_symbols; ++i) x[i] = capture(therm[i]);
        Word word;
        if (!logic.push_word(x, word)) return false;
        if (wrong) note_decisions(word);

        if (logic.state() != last_state) {
            last_state = logic.state();
            std::printf("rx_model: word %ld, state %d, peak %d\n", logic.words(), last_state, logic.peak());
        }
        if (lock_words < 0 && logic.state() >= state_lock) {
            lock_words = logic.lock_words();
        }
        if (trace && logic.words() % 16 == 0) {
            const auto& t = logic.trims();
            const auto& C = logic.taps();
            trace << logic.words() * word_symbols << " " << logic.state() << " " << logic.peak();
            for (int k = 0; k < 4; ++k) trace << " " << t.offset[k];
            for (int k = 0; k < 4; ++k) trace << " " << t.gain[k];
            trace << " " << C.pre << " " << C.main << " " << C.post << " " << C.h << "\n";
        }
        return true;
    };
    long words = symbols / word_symbols;
    std::printf("rx_model: %s, %ld symbols, noise seed %s, PRBS7 seed %d\n", params.corner.c_str(),
                words * word_symbols, seed.c_str(), prbs_seed);
    for (long w = 0; w <= words; ++w) next_word();

    // print the codes found
    rx.set_peak(logic.peak());
    for (int k = 0; k < 4; ++k) rx.set_trims(k, logic.trims().offset[k], logic.trims().gain[k]);
    print_code("code_peak", logic.peak());
    for (int k = 0; k < 4; ++k) print_code("code_offset_" + std::to_string(k), logic.trims().offset[k]);
    for (int k = 0; k < 4; ++k) print_code("code_gain_" + std::to_string(k), logic.trims().gain[k]);
    print_code("code_c_pre", logic.taps().pre);
    print_code("code_c_main", logic.taps().main);
    print_code("code_c_post", logic.taps().post);
    print_code("code_c_dc", logic.taps().dc);
    print_code("code_h", logic.taps().h);
    std::printf("code_phase_ps = %.1f\n", rx.sampling_time() * 1e12);

    // print flags and checker counts
    const Flags& flags = logic.flags();
    for (int k = 0; k < 4; ++k) print_code("flag_out_of_range_" + std::to_string(k), flags.out_of_range[k]);
    print_code("flag_timeout", flags.timeout);
    print_code("flag_occupancy", flags.occupancy);
    print_code("prbs_sync", flags.prbs_sync);
    print_code("flag_sync_timeout", flags.sync_timeout);
    print_code("polarity_inverted", logic.inverted());
    print_code("check_errors", logic.errors());
    print_code("check_bits", logic.bits());
    if (wrong) {
        for (int k = 0; k < 4; ++k) {
            for (int a = 0; a < 4; ++a) {
                std::string counts;
                for (const auto& [x, count] : readings[k][a]) {
                    counts += " x " + std::to_string(x) + ": " + std::to_string(count) + ",";
                }
                if (!counts.empty()) counts.pop_back();
                std::printf("rx_model: in CHECK, sub-ADC %d, level %d read%s\n", k, a, counts.c_str());
            }
        }
    }

    // A training that never locked, or whose checker never synchronised, has no lock time.
    // Its offsets and gains are still fitted with the trims in force at the end, so a failed
    // correction shows in them.
    long run_symbols = logic.words() * word_symbols;
    bool decoded = flags.prbs_sync && !flags.sync_timeout;
    bool locked = lock_words >= 0 && !flags.timeout && decoded;
    if (locked) print_code("lock_symbols", lock_words * word_symbols);

    // fit offsets and gains with the final trims
    Fit levels = level_fit(rx);
    Fit thresholds = threshold_fit(rx);
    for (int k = 0; k < 4; ++k) {
        std::printf("rx_model: sub-ADC %d offset %+.2f mV gain %.4f (levels), %+.2f mV %.4f (thresholds)\n", k,
                    levels.offset_mv[k], levels.gain[k], thresholds.offset_mv[k], thresholds.gain[k]);
    }
    print_figure("offset_residual_mv", levels.offset_residual_mv);
    print_figure("gain_mismatch_pct", levels.gain_mismatch_pct);
    print_figure("threshold_offset_residual_mv", thresholds.offset_residual_mv);
    print_figure("threshold_gain_mismatch_pct", thresholds.gain_mismatch_pct);
    if (!locked) {
        std::fflush(stdout);
        std::string what = lock_words < 0   ? "never reached LOCK"
                           : flags.timeout ? "set its time-out flag"
                                           : "never synchronised its PRBS checker in either polarity";
        std::cerr << "rx_model: the logic " << what << " within " << run_symbols
                  << " symbols, so there is no lock_symbols\n";
        return status_no_lock;
    }
    if (hold == 0) return 0;

    // run on after the training, watching every trim once a word
    std::array<TrimWander, 8> wander;
    long hold_words = hold / word_symbols;
    long left_lock = 0;
    for (long w = 0; w < hold_words; ++w) {
        next_word();
        if (logic.state() < state_lock) ++left_lock;
        for (int k = 0; k < 4; ++k) {
            wander[k].add(logic.trims().offset[k]);
            wander[4 + k].add(logic.trims().gain[k]);
        }
    }
    double largest = 0;
    for (int k = 0; k < 4; ++k) {
        std::printf("rx_model: hold, sub-ADC %d offset %d to %d about %.3f, gain %d to %d about %.3f\n", k,
                    wander[k].low(), wander[k].high(), wander[k].mean(), wander[4 + k].low(), wander[4 + k].high(),
                    wander[4 + k].mean());
        largest = std::max({largest, wander[k].distance(), wander[4 + k].distance()});
    }
    std::printf("rx_model: hold of %ld symbols, %ld words outside LOCK and CHECK, flags out of range %d%d%d%d, "
                "time-out %d, occupancy %d\n",
                hold_words * word_symbols, left_lock, flags.out_of_range[0], flags.out_of_range[1],
                flags.out_of_range[2], flags.out_of_range[3], flags.timeout, flags.occupancy);
    print_figure("trim_wander_codes", largest);
    return 0;
}

int phase(const Options& options) {
    Params params = read_params(options.params);
    auto symbols = prbs7_symbols(static_cast<int>(integer_of(option(options, "--prbs-seed", "1"), "--prbs-seed")));
    for (int code = 0; code < peak_codes; ++code) {
        double time = best_sampling_time(params, symbols, code);
        std::printf("phase_ps_%d = %.1f\n", code, time * 1e12);
        std::printf("eye_raw_mv_%d = %.2f\n", code, raw_eye(params, symbols, code, time) * 1e3);
    }
    return 0;
}

// Terms of one eye's opening, printed for the worst eye with --terms
void print_terms(const Params& params, const Codes& codes, double time, int k, int level, double Q, int span,
                 const PeakDistortion& noisy) {
    auto opening = [&](const Params& chosen, MarginSettings settings) {
        return peak_distortion(chosen, codes.C, codes.trims, codes.peak, time, k, settings, span, half_lsb);
    };
    MarginSettings analog;
    analog.Q = 0;
    analog.quantise = false;
    MarginSettings bare = analog;
    bare.tail = false;
    Params no_memory = without_term(params, codes.peak, ClockedTerm::memory);

    // split the opening without noise into centres, cursors, tail, memory and the slicer
    PeakDistortion cursors_only = opening(no_memory, bare);
    PeakDistortion with_tail = opening(no_memory, analog);
    PeakDistortion full = opening(params, analog);
    double centre = cursors_only.centres[level];
    double open_cursors = cursors_only.level_openings[level];
    double open_tail = with_tail.level_openings[level];
    double open_levels = full.level_openings[level];
    double open = full.openings[level];
    MarginSettings noise = analog;
    noise.Q = Q;
    double open_noise = opening(params, noise).openings[level];
    MarginSettings steps;
    steps.Q = 0;
    double quantised = opening(params, steps).openings[level];

    // noise ahead of the quantiser
    double front = params.noise_front;
    double comparator = params.noise_comparator / params.adc_gain[k];

    // the clocked terms at this sampling time
    const ClockedTerms& terms = params.clocked[codes.peak];
    Cursors cursors = cursors_at(params, codes.peak, time + terms.shift);
    double outer_u = params.levels[3] * cursors.value[-cursors.first];
    ClockedTerms gain_only;
    gain_only.gain = terms.gain;
    double gain_outer = held_value(params, gain_only, outer_u, 0, 0, 0) / outer_u;
    double slew_full = terms.slew * 4;
    double memory_bound = std::max(std::abs(terms.memory3 * full.earlier_low), std::abs(terms.memory3 * full.earlier_high)) +
                          std::max(std::abs(terms.memory4 * full.earlier_low), std::abs(terms.memory4 * full.earlier_high));
    const Thresholds thresholds = trimmed_thresholds(params, k, codes.trims.offset[k], codes.trims.gain[k]);
    double threshold_offset = 0;
    for (int j = 1; j <= comparators; ++j) {
        threshold_offset += (thresholds[j - 1] / params.adc_gain[k] - (j - 8) * 2 * half_lsb) / comparators;
    }
    double offset_left = terms.offset - threshold_offset;

    std::printf("rx_model: worst eye between levels %d and %d, held values 3 and 4 UI back bounded to %.2f to %.2f mV\n",
                level, level + 1, full.earlier_low * 1e3, full.earlier_high * 1e3);
    print_code("eye_level", level);
    std::printf("centre_mv = %.3f\n", centre * 1e3);
    std::printf("pd_cursors_mv = %.3f\n", (centre - open_cursors) * 1e3);
    std::printf("pd_tail_mv = %.3f\n", (open_cursors - open_tail) * 1e3);
    std::printf("pd_memory_mv = %.3f\n", (open_tail - open_levels) * 1e3);
    std::printf("pd_slicer_mv = %.3f\n", (open_levels - open) * 1e3);
    std::printf("open_mv = %.3f\n", open * 1e3);
    std::printf("sigma_front_mv = %.4f\n", front * 1e3);
    std::printf("sigma_comparator_mv = %.4f\n", comparator * 1e3);
    std::printf("sigma_jitter_mv = %.4f\n", noisy.sigma_jitter * 1e3);
    std::printf("sigma_mv = %.4f\n", noisy.sigma_high * 1e3);
    std::printf("q_sigma_mv = %.3f\n", Q * noisy.sigma_high * 1e3);
    std::printf("open_noise_mv = %.3f\n", open_noise * 1e3);
    std::printf("quantised_noiseless_mv = %.3f\n", quantised * 1e3);
    std::printf("quantised_mv = %.3f\n", noisy.openings[level] * 1e3);

    // the opening without noise with each clocked term removed in turn
    const std::pair<const char*, ClockedTerm> removed[] = {
        {"gain", ClockedTerm::gain}, {"slew", ClockedTerm::slew}, {"memory", ClockedTerm::memory},
        {"offset", ClockedTerm::offset}};
    for (const auto& [name, term] : removed) {
        double without = term == ClockedTerm::memory
                             ? with_tail.openings[level]
                             : opening(without_term(params, codes.peak, term), analog).openings[level];
        std::printf("open_without_%s_mv = %.3f\n", name, without * 1e3);
    }

    // and quantised with the noise, as the margin is
    MarginSettings margin;
    margin.Q = Q;
    for (const auto& [name, term] : removed) {
        double without = opening(without_term(params, codes.peak, term), margin).openings[level];
        std::printf("quantised_without_%s_mv = %.3f\n", name, without * 1e3);
    }
    std::printf("gain_outer = %.4f\n", gain_outer);
    std::printf("slew_full_mv = %.3f\n", slew_full * 1e3);
    std::printf("memory_bound_mv = %.3f\n", memory_bound * 1e3);
    std::printf("offset_left_mv = %.3f\n", offset_left * 1e3);
}

int margin(const Options& options) {
    Params params = read_params(options.params);
    Codes codes = read_codes(option(options, "--codes"));
    double offset_ui = number_of(option(options, "--offset"), "--offset");
    long k = integer_of(option(options, "--adc"), "--adc");
    if (k < 0 || k > 3) throw InputError("--adc must be 0 to 3");
    MarginSettings settings;
    settings.Q = number_of(option(options, "--q", "4.75"), "--q");
    int span = static_cast<int>(integer_of(option(options, "--span", "10"), "--span"));

    // sample where the lane does, the clocked shift after the trained phase
    double time = codes.phase + offset_ui * params.ui;
    PeakDistortion result =
        peak_distortion(params, codes.C, codes.trims, codes.peak, time, static_cast<int>(k), settings, span, half_lsb);
    std::printf("rx_model: sub-ADC %ld at %+.3f UI (%.1f ps and the clocked shift %+.1f ps), cursors %d to %d, "
                "%ld patterns, tail bound %.2f mV\n",
                k, offset_ui, time * 1e12, params.clocked[codes.peak].shift * 1e12, result.cursor_first,
                result.cursor_last, result.patterns, result.tail * 1e3);
    std::printf("rx_model: openings between the levels %.3f, %.3f and %.3f mV, wherever the slicer lies\n",
                result.level_openings[0] * 1e3, result.level_openings[1] * 1e3, result.level_openings[2] * 1e3);
    for (int level = 0; level < 3; ++level) {
        std::printf("opening_%d_mv = %.3f\n", level, result.openings[level] * 1e3);
    }
    std::printf("margin_mv = %.3f\n", *std::min_element(result.openings.begin(), result.openings.end()) * 1e3);
    std::printf("sigma_min_mv = %.4f\n", result.sigma_low * 1e3);
    std::printf("sigma_max_mv = %.4f\n", result.sigma_high * 1e3);
    std::printf("tail_mv = %.4f\n", result.tail * 1e3);
    if (options.values.count("--terms")) {
        // the smallest quantised opening, and of equal ones the smallest ahead of the quantiser
        MarginSettings analog = settings;
        analog.quantise = false;
        auto ahead = peak_distortion(params, codes.C, codes.trims, codes.peak, time, static_cast<int>(k), analog,
                                     span, half_lsb);
        int level = 0;
        for (int other = 1; other < 3; ++other) {
            if (result.openings[other] < result.openings[level] ||
                (result.openings[other] == result.openings[level] && ahead.openings[other] < ahead.openings[level])) {
                level = other;
            }
        }
        print_terms(params, codes, time, static_cast<int>(k), level, settings.Q, span, result);
    }
    return 0;
}

int pulse(const Options& options) {
    Params params = read_params(options.params);
    Codes codes = read_codes(option(options, "--codes"));
    PulseFigures figures = pulse_figures(params, codes.peak, codes.phase);
    std::printf("rx_model: pulse record of peaking code %d sampled at %.1f ps, cursors -2 to 10\n", codes.peak,
                codes.phase * 1e12);
    std::printf("cursor_mv = %.3f\n", figures.cursor * 1e3);
    std::printf("isi_sum = %.4f\n", figures.isi / figures.cursor);
    std::printf("peak_mv = %.3f\n", (figures.cursor + figures.isi) * 1e3);
    return 0;
}

// Held values from the lane: time, held differential (V), sent symbol
struct HeldTable {
    std::vector<double> time, held;
    std::vector<int> symbol;
};

HeldTable read_held(const std::string& path, double ui) {
    std::ifstream file(path);
    if (!file) throw InputError(path + ": cannot open the held-value table");
    HeldTable table;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string time, held, symbol, extra;
        if (!(fields >> time >> held >> symbol) || (fields >> extra)) {
            throw InputError(path + ":" + std::to_string(number) + ": expected time, held value and symbol");
        }
        table.time.push_back(number_of(time, "time"));
        table.held.push_back(number_of(held, "held value"));
        long a = integer_of(symbol, "symbol");
        if (a < 0 || a > 3) throw InputError(path + ":" + std::to_string(number) + ": symbol out of range");
        table.symbol.push_back(static_cast<int>(a));
    }
    if (table.time.size() < 16) throw InputError(path + ": fewer than 16 held values");
    for (size_t i = 1; i < table.time.size(); ++i) {
        if (std::abs(table.time[i] - table.time[i - 1] - ui) > 0.01 * ui) {
            throw InputError(path + ": rows " + std::to_string(i) + " and " + std::to_string(i + 1) +
                             " are not one UI apart");
        }
    }
    return table;
}

int compare(const Options& options) {
    Params params = read_params(options.params);
    Codes codes = read_codes(option(options, "--codes"));
    HeldTable lane = read_held(option(options, "--held"), params.ui);
    int prbs_seed = static_cast<int>(integer_of(option(options, "--prbs-seed", "1"), "--prbs-seed"));

    // find the lane's symbols in the PRBS7 period
    Receiver rx(params, "noise", prbs_seed);
    rx.set_peak(codes.peak);
    rx.set_phase(codes.phase);
    long start = -1;
    for (long candidate = 0; candidate < prbs7_period; ++candidate) {
        bool match = true;
        for (size_t i = 0; i < lane.symbol.size() && match; ++i) {
            match = rx.symbol(candidate + static_cast<long>(i)) == lane.symbol[i];
        }
        if (match) {
            if (start >= 0) throw InputError("the lane's symbols match the PRBS7 period at two places");
            start = candidate;
        }
    }
    if (start < 0) throw InputError("the lane's symbols are not PRBS7 of seed " + std::to_string(prbs_seed));

    // take the model's held values for them
    std::vector<double> model;
    std::vector<std::pair<int, double>> model_samples, lane_samples;
    for (size_t i = 0; i < lane.symbol.size(); ++i) {
        double held = rx.held(start + static_cast<long>(i));
        model.push_back(held);
        model_samples.emplace_back(lane.symbol[i], held);
        lane_samples.emplace_back(lane.symbol[i], lane.held[i]);
    }
    auto eye_model = eye_openings(model_samples);
    auto eye_lane = eye_openings(lane_samples);
    auto margin_model = equalised_openings(codes.C, model, lane.symbol, half_lsb);
    auto margin_lane = equalised_openings(codes.C, lane.held, lane.symbol, half_lsb);
    auto smallest = [](const std::array<double, 3>& values) {
        return *std::min_element(values.begin(), values.end()) * 1e3;
    };
    std::printf("rx_model: %zu symbols from PRBS7 position %ld, sampling at %.1f ps, peaking code %d\n",
                lane.symbol.size(), start, codes.phase * 1e12, codes.peak);
    std::printf("eye_model_mv = %.3f\n", smallest(eye_model));
    std::printf("eye_lane_mv = %.3f\n", smallest(eye_lane));
    std::printf("margin_model_mv = %.3f\n", smallest(margin_model));
    std::printf("margin_lane_mv = %.3f\n", smallest(margin_lane));
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Options options = parse_options(argc, argv);
        if (options.command == "train") return train(options);
        if (options.command == "phase") return phase(options);
        if (options.command == "margin") return margin(options);
        if (options.command == "compare") return compare(options);
        if (options.command == "pulse") return pulse(options);
        throw UsageError("unknown command '" + options.command + "'");
    } catch (const ParamError& error) {
        std::cerr << "rx_model: " << error.what() << "\n";
        return 2;
    } catch (const UsageError& error) {
        std::cerr << "rx_model: " << error.what() << "\n";
        usage();
        return 2;
    } catch (const InputError& error) {
        std::cerr << "rx_model: " << error.what() << "\n";
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "rx_model: " << error.what() << "\n";
        return 1;
    }
}
