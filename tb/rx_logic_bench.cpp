// Logic bench around the receiver model
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "analog.hpp"
#include "logic.hpp"
#include "logic_loop.hpp"
#include "logic_measure.hpp"
#include "measure.hpp"
#include "params.hpp"

using namespace seaglass;
using namespace logic_bench;

namespace {

constexpr int words_after_check = 16;
constexpr int words_after_check_hunt = 160;
constexpr long gear_words = 64 * 16;
constexpr double offset_limit_mv = 4.0;
constexpr double gain_limit_pct = 2.0;

class Bench {
public:
    explicit Bench(const std::string& root) : root_(root) {}

    // Run one case and return its count of failed checks
    int run(const Case& item);

private:
    void check(bool ok, const std::string& what);

    std::string root_;
    std::string name_;
    int failures_ = 0;
};

void Bench::check(bool ok, const std::string& what) {
    std::printf("logic: %s: %s: %s\n", name_.c_str(), what.c_str(), ok ? "pass" : "FAIL");
    if (!ok) ++failures_;
}

// Trims after lock, for the drift check
struct Watch {
    long lock_word = -1;
    long check_word = -1;
    Trims at_lock;
    long end_codes = 0;
    double offset_drift = 0, gain_drift = 0;
    std::array<int, 4> offset_low{}, offset_high{}, gain_low{}, gain_high{};
    std::vector<Trims> slow_gear;
    long kick_word = -1;
    Trims before_kick;
    std::array<long, 4> offset_back{-1, -1, -1, -1}, gain_back{-1, -1, -1, -1};
    std::array<bool, 4> offset_moved{}, gain_moved{};

    void start(const Record& record) {
        lock_word = record.index;
        at_lock = record.trims;
        offset_low = offset_high = at_lock.offset;
        gain_low = gain_high = at_lock.gain;
    }

    void follow(const Trims& trims) {
        double offset_change = 0, gain_change = 0;
        for (int k = 0; k < 4; ++k) {
            int offset = trims.offset[k], gain = trims.gain[k];
            end_codes += offset == -32 || offset == 31 || gain == 0 || gain == 127;
            offset_low[k] = std::min(offset_low[k], offset);
            offset_high[k] = std::max(offset_high[k], offset);
            gain_low[k] = std::min(gain_low[k], gain);
            gain_high[k] = std::max(gain_high[k], gain);
            offset_change += (offset - at_lock.offset[k]) / 4.0;
            gain_change += (gain - at_lock.gain[k]) / 4.0;
        }
        offset_drift = std::max(offset_drift, std::abs(offset_change));
        gain_drift = std::max(gain_drift, std::abs(gain_change));
    }

    // keep the trims in the slow gear ahead of any kick, and see each kicked trim come back
    void follow_gear(const Record& record) {
        if (record.index >= lock_word + gear_words && kick_word < 0) slow_gear.push_back(record.trims);
        if (kick_word < 0 || record.index <= kick_word) return;
        for (int k = 0; k < 4; ++k) {
            bool offset_near = std::abs(record.trims.offset[k] - before_kick.offset[k]) <= 1;
            bool gain_near = std::abs(record.trims.gain[k] - before_kick.gain[k]) <= 1;
            offset_moved[k] = offset_moved[k] || !offset_near;
            gain_moved[k] = gain_moved[k] || !gain_near;
            if (offset_back[k] < 0 && offset_moved[k] && offset_near) offset_back[k] = record.index;
            if (gain_back[k] < 0 && gain_moved[k] && gain_near) gain_back[k] = record.index;
        }
    }

    // largest distance of any trim from its own mean in the slow gear
    double wander() const {
        double largest = 0;
        for (int k = 0; k < 8; ++k) {
            double sum = 0;
            for (const auto& trims : slow_gear) sum += k < 4 ? trims.offset[k] : trims.gain[k - 4];
            double mean = sum / slow_gear.size();
            for (const auto& trims : slow_gear)
                largest = std::max(largest, std::abs((k < 4 ? trims.offset[k] : trims.gain[k - 4]) - mean));
        }
        return largest;
    }
};

std::string figure_text(const char* format, double value, double limit) {
    char text[128];
    std::snprintf(text, sizeof text, format, value, limit);
    return text;
}

int Bench::run(const Case& item) {
    Params params = read_params(root_ + "/" + item.params);
    if (item.front_gain != 1.0) params = scale_front_end(params, item.front_gain);
    name_ = item.name;
    failures_ = 0;
    LogicLoop loop(params, item.seed, 1, "logic: " + item.name);
    Receiver& rx = loop.receiver();

    // place each listed sub-ADC's whole offset, its own threshold offset included
    std::ostringstream setting;
    setting << params.corner << " parameters, front end x" << item.front_gain << ", noise seed " << item.seed;
    for (const auto& [k, mv] : item.offset_mv) {
        double own = own_offset_mv(params, k);
        rx.set_error(k, (mv - own) * 1e-3, rx.error_gain(k));
        setting << ", sub-ADC " << k << " at " << std::showpos << mv << " mV (own " << own << ")" << std::noshowpos;
    }
    for (const auto& [k, factor] : item.gain_factor) {
        rx.set_error(k, rx.error_offset(k), factor);
        setting << ", sub-ADC " << k << " gain x" << factor;
    }
    for (char digit : item.swap) {
        int k = digit - '0';
        rx.set_error(k, rx.error_offset(k), -rx.error_gain(k));
        setting << ", sub-ADC " << k << " input pair swapped";
    }
    std::printf("logic: case %s: %s\n", item.name.c_str(), setting.str().c_str());

    // fit the sub-ADCs untrimmed, then at lock and on entering the slow gear
    auto print_fit = [&](const char* when) {
        Fit fit = level_fit(rx);
        std::printf("logic: %s: %s: offset residual %.3f mV, gain mismatch %.3f %%, gains %.4f %.4f %.4f %.4f\n",
                    name_.c_str(), when, fit.offset_residual_mv, fit.gain_mismatch_pct, fit.gain[0], fit.gain[1],
                    fit.gain[2], fit.gain[3]);
    };
    if (item.residual) print_fit("untrimmed");

    // run to CHECK, to the end of the hold after lock, or to the end of a training for the
    // convergence, reading the trims every 16 words from the start bit
    Watch watch;
    long stop_word = item.word_limit;
    bool started = false;
    std::vector<TrimSample> samples;
    while (loop.words() < stop_word) {
        if (!loop.advance()) continue;
        const Record& record = loop.last();

        // write the registers and the start bit once the words are found in the stream
        if (!started && loop.aligned()) {
            if (item.threshold >= 0) loop.write(address::threshold, item.threshold);
            if (item.timeout >= 0) loop.write(address::timeout, item.timeout);
            loop.write(address::control, control::start);
            started = true;
        }

        long start = loop.first_write_word();
        if (item.converge > 0 && start >= 0 && record.index > start && (record.index - start) % 16 == 0) {
            long symbols = (record.index - start) * word_symbols;
            if (symbols <= training_symbols) samples.push_back({symbols, record.trims});
            if (symbols == training_symbols) stop_word = std::min(stop_word, record.index + 1);
        }

        if (watch.lock_word < 0 && record.state >= state_lock) {
            watch.start(record);
            std::printf("logic: %s: state %d at word %ld, %s, %s\n", name_.c_str(), record.state, record.index,
                        trim_text(record.trims).c_str(), tap_text(record.C).c_str());
            if (item.residual) print_fit("at lock");
            long run_on = std::max(item.hold_symbols, item.after_symbols);
            if (run_on > 0) stop_word = std::min(stop_word, record.index + run_on / word_symbols + 1);
        }
        if (watch.lock_word >= 0) {
            if (watch.kick_word < 0) watch.follow(record.trims);
            watch.follow_gear(record);
            if (item.residual && record.index == watch.lock_word + gear_words) print_fit("entering the slow gear");
        }

        // move the kicked trims by bus writes once the slow gear has run a while
        bool kicking = !item.kick_offset.empty() || !item.kick_gain.empty();
        if (kicking && watch.kick_word < 0 && watch.lock_word >= 0 &&
            record.index >= watch.lock_word + kick_symbols / word_symbols) {
            watch.kick_word = record.index;
            watch.before_kick = record.trims;
            for (const auto& [k, codes] : item.kick_offset) {
                int offset = std::clamp(record.trims.offset[k] + codes, -32, 31);
                loop.write(address::offset0 + k, offset & 0x3f);
                std::printf("logic: %s: offset %d written from %d to %d at word %ld\n", name_.c_str(), k,
                            record.trims.offset[k], offset, record.index);
            }
            for (const auto& [k, codes] : item.kick_gain) {
                int gain = std::clamp(record.trims.gain[k] + codes, 0, 127);
                loop.write(address::gain0 + k, gain);
                std::printf("logic: %s: gain %d written from %d to %d at word %ld\n", name_.c_str(), k,
                            record.trims.gain[k], gain, record.index);
            }
        }
        if (watch.check_word < 0 && record.state == state_check) {
            watch.check_word = record.index;
            bool hunting = item.decode == "inverted" || item.decode == "flag";
            if (item.hold_symbols == 0 && item.after_symbols == 0 && item.converge == 0) {
                stop_word = std::min(stop_word, record.index + (hunting ? words_after_check_hunt : words_after_check));
            }
        }
    }

    // read the status and fit the sub-ADCs at the final lines
    int status = loop.read(address::status);
    int lock_words = loop.read(address::lock_words);
    int peak = loop.peak();
    std::array<bool, 4> range;
    for (int k = 0; k < 4; ++k) range[k] = (status >> (4 + k)) & 1;
    bool timeout = (status >> 8) & 1;
    bool occupancy = (status >> 9) & 1;
    bool synced = (status >> 10) & 1;
    bool sync_flag = (status >> 11) & 1;
    int control_bits = loop.read(address::control);
    bool inverted = (control_bits >> 6) & 1;
    bool locked = watch.lock_word >= 0;
    long lock_symbols = static_cast<long>(lock_words) * word_symbols;
    Fit fit = level_fit(rx);
    Fit by_thresholds = threshold_fit(rx);
    std::printf("logic: %s: %ld words, state %d, peak %d, flags %s, timeout %d, occupancy %d, lock words %d, "
                "PRBS sync %d, sync flag %d, polarity inverted %d\n",
                name_.c_str(), loop.words(), status & 0xf, peak, flag_text(range).c_str(), timeout, occupancy, lock_words,
                synced, sync_flag, inverted);
    std::printf("logic: %s: %s, %s\n", name_.c_str(), trim_text(loop.last().trims).c_str(), tap_text(loop.last().C).c_str());
    for (int k = 0; k < 4; ++k) {
        std::printf("logic: %s: sub-ADC %d offset %+.2f mV gain %.4f (levels), %+.2f mV %.4f (thresholds)\n",
                    name_.c_str(), k, fit.offset_mv[k], fit.gain[k], by_thresholds.offset_mv[k],
                    by_thresholds.gain[k]);
    }
    std::printf("logic: %s: offset residual %.3f mV, gain mismatch %.3f %% (thresholds %.3f mV, %.3f %%), "
                "locked after %ld symbols\n", name_.c_str(), fit.offset_residual_mv, fit.gain_mismatch_pct,
                by_thresholds.offset_residual_mv, by_thresholds.gain_mismatch_pct, lock_symbols);

    // compare with the bit-true copy and the stream sent
    std::printf("logic: %s: %ld words compared with the bit-true copy, %ld differ%s%s\n", name_.c_str(),
                loop.compared(), loop.mismatched(), loop.mismatched() ? ", first at " : "",
                loop.first_mismatch().c_str());
    check(loop.compared() > 0 && loop.mismatched() == 0, "bit-true z, decisions, state, taps and trims");
    const Logic& replica = loop.replica();
    check(status == replica.status() && lock_words == std::min(replica.lock_words(), 0xffffL),
          "status " + std::to_string(status) + " and lock words against the bit-true copy's " +
              std::to_string(replica.status()) + " and " + std::to_string(replica.lock_words()));
    check(control_bits == replica.read(address::control),
          "control " + std::to_string(control_bits) + " against the bit-true copy's " +
              std::to_string(replica.read(address::control)));
    check(loop.aligned() && loop.order_wrong() == 0,
          std::to_string(loop.order_checked()) + " words of consecutive symbols in order" +
              (loop.order_wrong() ? ", first out at " + loop.first_order() : ""));
    check(loop.unpaired() == 0, "offset lines opposite their complements");

    // check the case's own expectations
    if (item.expect == "lock") {
        check(locked && !timeout, "locked without time-out");
        check(!occupancy, "level occupancy flag clear");
    } else if (item.expect == "timeout") {
        check(locked && timeout, "time-out flag set and LOCK entered");
    }
    if (item.decode == "normal") {
        check(locked && synced && !sync_flag && !inverted, "checker synchronised with the polarity as wired");
    } else if (item.decode == "inverted") {
        check(locked && synced && !sync_flag && inverted, "checker synchronised with the polarity inverted");
    } else if (item.decode == "flag") {
        check(locked && !synced && sync_flag, "checker never synchronised and the sync flag raised");
    }
    if (!item.flagged.empty()) {
        check(flag_text(range) == item.flagged,
              "out-of-range flags " + flag_text(range) + ", " + item.flagged + " expected");
    }
    if (item.residual) {
        check(fit.offset_residual_mv <= offset_limit_mv,
              figure_text("offset residual %.2f mV within %.0f mV", fit.offset_residual_mv, offset_limit_mv));
        check(fit.gain_mismatch_pct <= gain_limit_pct,
              figure_text("gain mismatch %.2f %% within %.0f %%", fit.gain_mismatch_pct, gain_limit_pct));
    }
    if (item.converge > 0) {
        bool trained = !samples.empty() && samples.back().symbols == training_symbols;
        long converged = trained ? trim_convergence(samples, training_symbols) : -1;
        std::string text = trained ? "trims converged after " + std::to_string(converged) + " symbols, " +
                                         std::to_string(item.converge) + " allowed, lock after " +
                                         std::to_string(lock_symbols)
                                   : "no whole training of " + std::to_string(training_symbols) +
                                         " symbols to take the trims' convergence over";
        check(locked && !timeout && trained && converged <= item.converge, text);
    }

    // judge the peaking code on the model's own signal
    if (item.peak_model) {
        PeakJudgement judgement = judge_peaking(params);
        auto scores = replica.scores();
        for (int code = 0; code < peak_codes; ++code) {
            std::printf("logic: %s: peaking %d: model error %.4f, normalised eye %.4f, logic score %u\n",
                        name_.c_str(), code, judgement.error[code], judgement.eye[code], scores[code]);
        }
        if (judgement.by_eye != judgement.by_error) {
            std::printf("logic: %s: the widest normalised eye is at code %d, the smallest error at %d\n",
                        name_.c_str(), judgement.by_eye, judgement.by_error);
        }
        check(peak == judgement.by_error, "peaking code " + std::to_string(peak) + ", model's smallest error at " +
                                              std::to_string(judgement.by_error));
    }

    // check the trims held after lock
    if (item.hold_symbols > 0) {
        long held = locked ? (loop.last().index - watch.lock_word) * word_symbols : 0;
        for (int k = 0; k < 4 && locked; ++k) {
            std::printf("logic: %s: sub-ADC %d offset %d to %d, gain %d to %d after lock\n", name_.c_str(), k,
                        watch.offset_low[k], watch.offset_high[k], watch.gain_low[k], watch.gain_high[k]);
        }
        check(locked && held >= item.hold_symbols, std::to_string(held) + " symbols run after lock");
        check(locked && watch.end_codes == 0,
              "no trim at an end code after lock (" + std::to_string(watch.end_codes) + " seen)");
        check(locked && watch.offset_drift <= 1.0,
              figure_text("mean offset code within one step of lock (%.2f, limit %.0f)", watch.offset_drift, 1.0));
        check(locked && watch.gain_drift <= 1.0,
              figure_text("mean gain code within one step of lock (%.2f, limit %.0f)", watch.gain_drift, 1.0));
        double wander = watch.slow_gear.empty() ? 1e9 : watch.wander();
        check(locked && !watch.slow_gear.empty() && wander <= 1.0,
              std::to_string(watch.slow_gear.size()) + " words in the slow gear" +
                  (watch.kick_word >= 0 ? " ahead of the kick" : "") +
                  figure_text(", every trim within one code of its own mean (%.3f, limit %.0f)", wander, 1.0));
    }

    // check each kicked trim came back to within one code of where it was
    auto came_back = [&](const char* what, int k, long back) {
        std::string text = std::string(what) + " " + std::to_string(k) + " back within one code of its value " +
                           "before the kick";
        if (back >= 0) text += " after " + std::to_string((back - watch.kick_word) * word_symbols) + " symbols";
        check(watch.kick_word >= 0 && back >= 0, text);
    };
    for (const auto& [k, codes] : item.kick_offset) came_back("offset", k, watch.offset_back[k]);
    for (const auto& [k, codes] : item.kick_gain) came_back("gain", k, watch.gain_back[k]);

    loop.finish();
    std::printf("logic: case %s %s, %d failed checks\n", item.name.c_str(), failures_ ? "FAIL" : "pass", failures_);
    return failures_;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: %s ROOT CASES\n", argv[0]);
        return 2;
    }
    try {
        auto cases = read_cases(argv[2]);
        Bench bench(argv[1]);
        int failures = 0;
        int misses = 0;
        int run = 0;
        for (const auto& item : cases) {
            int failed = bench.run(item);
            ++run;

            // count a listed miss apart, and say when it passes
            if (item.miss) {
                misses += failed;
                if (failed == 0) {
                    std::printf("logic: case %s passes, so it can leave the listed misses\n", item.name.c_str());
                } else {
                    std::printf("logic: case %s is a listed miss, %d failed checks not counted\n",
                                item.name.c_str(), failed);
                }
            } else {
                failures += failed;
            }
            std::fflush(stdout);
        }
        std::printf("logic: %d cases run, %d failed checks, %d in listed misses\n", run, failures, misses);
        std::printf("cases_run %d\n", run);
        std::printf("failed_checks %d\n", failures);
        std::printf("listed_misses %d\n", misses);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic: %s\n", error.what());
        return 2;
    }
    return 0;
}
