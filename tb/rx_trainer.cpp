// RTL trainer on the receiver model
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "analog.hpp"
#include "logic.hpp"
#include "logic_loop.hpp"
#include "logic_measure.hpp"
#include "params.hpp"

using namespace seaglass;
using namespace logic_bench;

namespace {

constexpr long default_symbols = 262144;

// Usage or input fault, reported with exit status 2
class InputError : public std::runtime_error {
public:
    explicit InputError(const std::string& message) : std::runtime_error(message) {}
};

struct Options {
    std::string params;
    long symbols = default_symbols;
    std::string seed = "noise";
    int prbs_seed = 1;
    std::string trace;
};

long whole_number(const std::string& text, const std::string& what) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value) || value != std::floor(value)) {
        throw InputError(what + " '" + text + "' is not a whole number");
    }
    return static_cast<long>(value);
}

Options parse_options(int argc, char** argv) {
    if (argc < 2) throw InputError("a parameter file is needed");
    Options options;
    options.params = argv[1];
    for (int i = 2; i < argc; ++i) {
        std::string name = argv[i];
        if (name != "--symbols" && name != "--seed" && name != "--prbs-seed" && name != "--trace") {
            throw InputError("unknown option '" + name + "'");
        }
        if (i + 1 >= argc) throw InputError("option " + name + " needs a value");
        std::string value = argv[++i];
        if (name == "--symbols") options.symbols = whole_number(value, name);
        else if (name == "--seed") options.seed = value;
        else if (name == "--prbs-seed") options.prbs_seed = static_cast<int>(whole_number(value, name));
        else options.trace = value;
    }
    if (options.symbols < 16) throw InputError("--symbols must be 16 or more");
    if (options.prbs_seed < 1 || options.prbs_seed > 127) throw InputError("--prbs-seed must be 1 to 127");
    if (options.seed.empty()) throw InputError("--seed needs a name");
    return options;
}

void print_code(const std::string& name, long value) { std::printf("%s = %ld\n", name.c_str(), value); }

void print_figure(const std::string& name, double value) { std::printf("%s = %.4g\n", name.c_str(), value); }

bool same_codes(const Record& record, const Logic& replica) {
    const Taps& r = record.C;
    const Taps& m = replica.taps();
    return record.peak == replica.peak() && record.trims.offset == replica.trims().offset &&
           record.trims.gain == replica.trims().gain && r.pre == m.pre && r.main == m.main && r.post == m.post &&
           r.dc == m.dc && r.h == m.h;
}

int train(const Options& options) {
    Params params = read_params(options.params);
    std::ofstream trace;
    if (!options.trace.empty()) {
        trace.open(options.trace);
        if (!trace) throw InputError("cannot write " + options.trace);
        trace << "symbols state peak offset0 offset1 offset2 offset3 gain0 gain1 gain2 gain3 c_pre c_main c_post h\n";
    }

    // Start the RTL once its words are found in the stream, then run it for the symbol count
    long words = options.symbols / word_symbols;
    std::printf("rx_trainer: %s, %ld symbols, noise seed %s, PRBS7 seed %d\n", params.corner.c_str(),
                words * word_symbols, options.seed.c_str(), options.prbs_seed);
    LogicLoop loop(params, options.seed, options.prbs_seed, "rx_trainer");
    bool start_queued = false;
    bool locked = false;
    int last_state = -1;
    while (true) {
        if (!loop.advance()) continue;
        const Record& record = loop.last();
        if (!start_queued && loop.aligned()) {
            loop.write(address::control, control::start);
            start_queued = true;
        }
        long start = loop.first_write_word();
        if (start < 0 || record.index < start) continue;

        long run = record.index - start;
        if (record.state != last_state) {
            last_state = record.state;
            std::printf("rx_trainer: word %ld, state %d, peak %d\n", run, record.state, record.peak);
        }
        locked = locked || record.state >= state_lock;
        if (trace.is_open() && run > 0 && run % 16 == 0) {
            trace << run * word_symbols << " " << record.state << " " << record.peak;
            for (int k = 0; k < 4; ++k) trace << " " << record.trims.offset[k];
            for (int k = 0; k < 4; ++k) trace << " " << record.trims.gain[k];
            trace << " " << record.C.pre << " " << record.C.main << " " << record.C.post << " " << record.C.h << "\n";
        }
        if (run >= words) break;
    }

    // read the RTL's status and counters
    const Record& final_word = loop.last();
    const Logic& replica = loop.replica();
    int status = loop.read(address::status);
    long lock_words = loop.read(address::lock_words);
    long errors = loop.read(address::errors_low) | static_cast<long>(loop.read(address::errors_high)) << 16;
    long bits = loop.read(address::bits_low) | static_cast<long>(loop.read(address::bits_high)) << 16;
    bool timeout = (status >> 8) & 1;
    bool synced = (status >> 10) & 1;
    bool sync_flag = (status >> 11) & 1;
    std::vector<std::string> faults;

    // report the lock time
    if (!locked) {
        faults.push_back("no lock within " + std::to_string(words * word_symbols) + " symbols");
    } else if (timeout) {
        faults.push_back("the time-out flag is set, so the lock is not a training's end");
    } else if (!synced || sync_flag) {
        faults.push_back("the PRBS checker never synchronised in either polarity");
    } else if (lock_words >= 0xffff) {
        faults.push_back("the lock word count is at its end value");
    } else {
        print_code("lock_symbols", lock_words * word_symbols);
    }

    // print the codes in force in the last word
    print_code("code_peak", final_word.peak);
    for (int k = 0; k < 4; ++k) print_code("code_offset_" + std::to_string(k), final_word.trims.offset[k]);
    for (int k = 0; k < 4; ++k) print_code("code_gain_" + std::to_string(k), final_word.trims.gain[k]);
    print_code("code_c_pre", final_word.C.pre);
    print_code("code_c_main", final_word.C.main);
    print_code("code_c_post", final_word.C.post);
    print_code("code_c_dc", final_word.C.dc);
    print_code("code_h", final_word.C.h);
    Receiver& rx = loop.receiver();
    std::printf("code_phase_ps = %.1f\n", rx.sampling_time() * 1e12);

    // print flags and checker counts
    for (int k = 0; k < 4; ++k) print_code("flag_out_of_range_" + std::to_string(k), (status >> (4 + k)) & 1);
    print_code("flag_timeout", timeout);
    print_code("flag_occupancy", (status >> 9) & 1);
    print_code("prbs_sync", synced);
    print_code("flag_sync_timeout", sync_flag);
    print_code("polarity_inverted", (loop.read(address::control) >> 6) & 1);
    print_code("check_errors", errors);
    print_code("check_bits", bits);

    // Fit the sub-ADCs on the ladder lines that the RTL drives. The lines must decode to the
    // printed trims, or the fit would describe other codes.
    loop.apply_codes();
    for (int k = 0; k < 4; ++k) {
        if (rx.thresholds(k) != trimmed_thresholds(params, k, final_word.trims.offset[k], final_word.trims.gain[k])) {
            faults.push_back("the ladder lines of sub-ADC " + std::to_string(k) + " are not those of its printed trims");
        }
    }
    Fit levels = level_fit(rx);
    Fit thresholds = threshold_fit(rx);
    for (int k = 0; k < 4; ++k) {
        std::printf("rx_trainer: sub-ADC %d offset %+.2f mV gain %.4f (levels), %+.2f mV %.4f (thresholds)\n", k,
                    levels.offset_mv[k], levels.gain[k], thresholds.offset_mv[k], thresholds.gain[k]);
    }
    print_figure("offset_residual_mv", levels.offset_residual_mv);
    print_figure("gain_mismatch_pct", levels.gain_mismatch_pct);
    print_figure("threshold_offset_residual_mv", thresholds.offset_residual_mv);
    print_figure("threshold_gain_mismatch_pct", thresholds.gain_mismatch_pct);

    // compare with the bit-true copy and the stream sent
    print_code("words_compared", loop.compared());
    print_code("words_differing", loop.mismatched());
    if (loop.compared() == 0) faults.push_back("no word was compared with the bit-true copy");
    if (loop.mismatched() > 0) {
        faults.push_back(std::to_string(loop.mismatched()) + " words differ from the bit-true copy, first at " +
                         loop.first_mismatch());
    }
    if (!same_codes(final_word, replica)) faults.push_back("the last word's codes differ from the bit-true copy's");
    // A run that ends before lock can end with the PRBS sync bit still on its way to the status
    // register, so the status is compared with the bit-true copy's only after lock.
    if (locked && (status != replica.status() || lock_words != std::min(replica.lock_words(), 0xffffL))) {
        faults.push_back("status " + std::to_string(status) + " and lock words " + std::to_string(lock_words) +
                         " against the bit-true copy's " + std::to_string(replica.status()) + " and " +
                         std::to_string(replica.lock_words()));
    }
    if (loop.order_wrong() > 0) faults.push_back("a word holds symbols out of order, first at " + loop.first_order());
    if (loop.unpaired() > 0) faults.push_back("an offset line equals its complement");
    loop.finish();

    std::fflush(stdout);
    for (const auto& fault : faults) std::fprintf(stderr, "rx_trainer: %s\n", fault.c_str());
    return faults.empty() ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return train(parse_options(argc, argv));
    } catch (const InputError& error) {
        std::fprintf(stderr, "rx_trainer: %s\n", error.what());
        std::fprintf(stderr, "usage: rx_trainer PARAMS [--symbols N] [--seed NAME] [--prbs-seed S] [--trace FILE]\n");
        return 2;
    } catch (const ParamError& error) {
        std::fprintf(stderr, "rx_trainer: %s\n", error.what());
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "rx_trainer: %s\n", error.what());
        return 1;
    }
}
