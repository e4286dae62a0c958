// Logic bench around the receiver model
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <verilated.h>

#include "Vrx_logic.h"
#include "Vrx_logic___024root.h"
#include "analog.hpp"
#include "logic.hpp"
#include "logic_measure.hpp"
#include "measure.hpp"
#include "params.hpp"

using namespace seaglass;
using namespace logic_bench;

namespace {

constexpr int z_bits = 16;
constexpr int reset_ticks = 40;
constexpr int align_words = 12;
constexpr int words_after_check = 16;
constexpr double offset_limit_mv = 4.0;
constexpr double gain_limit_pct = 2.0;

// Stop the build if the RTL's z changes width, because the fields below would slip
static_assert(sizeof(Vrx_logic___024root::rx_logic__DOT__debug_z) * 8 == word_symbols * z_bits,
              "debug_z is not 16 fields of z_bits");

// What the RTL showed for one processed word
struct Record {
    long index = 0;
    int state = 0;
    int peak = 0;
    std::array<int, word_symbols> x{}, z{}, a{};
    Taps C;
    Trims trims;
};

struct Write {
    long before_word;
    int address;
    int value;
};

int signed_field(uint32_t value, int bits) {
    value &= (1u << bits) - 1;
    return (value & (1u << (bits - 1))) ? static_cast<int>(value) - (1 << bits) : static_cast<int>(value);
}

// bits low .. low + width - 1 of a wide Verilator value
template <typename Wide>
uint32_t field(const Wide& wide, int low, int width) {
    uint32_t value = 0;
    for (int bit = 0; bit < width; ++bit) {
        int position = low + bit;
        value |= ((wide[position / 32] >> (position % 32)) & 1u) << bit;
    }
    return value;
}

std::string flag_text(const std::array<bool, 4>& flags) {
    std::string text;
    for (bool flag : flags) text += flag ? '1' : '0';
    return text;
}

std::string tap_text(const Taps& C) {
    char text[96];
    std::snprintf(text, sizeof text, "pre %d main %d post %d dc %d h %d", C.pre, C.main, C.post, C.dc, C.h);
    return text;
}

std::string trim_text(const Trims& trims) {
    std::string text = "offsets";
    for (int k = 0; k < 4; ++k) text += " " + std::to_string(trims.offset[k]);
    text += " gains";
    for (int k = 0; k < 4; ++k) text += " " + std::to_string(trims.gain[k]);
    return text;
}

// Difference between the RTL's word and the bit-true copy's, empty when equal
std::string compare(const Record& rtl, const Word& model) {
    std::ostringstream text;
    if (rtl.state != model.state) text << " state " << rtl.state << " against " << model.state << ";";
    if (rtl.peak != model.peak) text << " peak " << rtl.peak << " against " << model.peak << ";";
    for (int i = 0; i < word_symbols; ++i) {
        if (rtl.z[i] != model.z[i] || rtl.a[i] != model.a[i]) {
            text << " symbol " << i << " z " << rtl.z[i] << " a " << rtl.a[i] << " against z " << model.z[i]
                 << " a " << model.a[i] << ";";
            break;
        }
    }
    const Taps& r = rtl.C;
    const Taps& m = model.C;
    if (r.pre != m.pre || r.main != m.main || r.post != m.post || r.dc != m.dc || r.h != m.h) {
        text << " taps " << tap_text(r) << " against " << tap_text(m) << ";";
    }
    if (rtl.trims.offset != model.trims.offset || rtl.trims.gain != model.trims.gain) {
        text << " trims " << trim_text(rtl.trims) << " against " << trim_text(model.trims) << ";";
    }
    return text.str();
}

class Bench {
public:
    explicit Bench(const std::string& root) : root_(root) {}

    // Run one case and return its count of failed checks
    int run(const Case& item);

private:
    void start(const Case& item, const Params& params);
    void tick();
    void word_edge();
    void record_word();
    void replay(const Record& record);
    void follow_symbols(const Record& record);
    void apply_codes();
    int read(int address);
    void check(bool ok, const std::string& what);

    std::string root_;
    std::string name_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrx_logic> top_;
    std::unique_ptr<Receiver> rx_;
    Logic replica_;

    // clocks and stimulus
    long tick_ = 0;
    long symbol_ = 0;
    bool sampling_ = false;
    std::array<uint16_t, 4> next_therm_{};
    std::array<bool, 4> therm_due_{};
    int word_clock_ = 0;
    std::vector<int8_t> sent_x_;

    // bus
    std::deque<Write> to_issue_;
    std::deque<Write> issued_;
    bool bus_busy_ = false;

    // words seen
    long words_ = 0;
    bool new_word_ = false;
    Record last_;
    bool have_previous_ = false;
    Record previous_;
    long compared_ = 0;
    long mismatched_ = 0;
    std::string first_mismatch_;
    long alignment_ = 0;
    bool aligned_ = false;
    long order_checked_ = 0;
    long order_wrong_ = 0;
    std::string first_order_;

    // analog codes
    std::array<std::array<uint8_t, trim_lines>, 4> lines_{};
    int peak_applied_ = -1;
    long unpaired_ = 0;

    int failures_ = 0;
};

void Bench::check(bool ok, const std::string& what) {
    std::printf("logic: %s: %s: %s\n", name_.c_str(), what.c_str(), ok ? "pass" : "FAIL");
    if (!ok) ++failures_;
}

// Advance 125 ps: phases, comparator outputs, then evaluate
void Bench::tick() {
    long t = tick_++;
    int phases = 0;
    for (int k = 0; k < 4; ++k) {
        if (((t - k) % 4 + 4) % 4 < 2) phases |= 1 << k;
    }
    top_->ph = phases;

    // drive each comparator output one step after its sampling edge
    for (int k = 0; k < 4; ++k) {
        if (!therm_due_[k]) continue;
        uint16_t therm = next_therm_[k];
        if (k == 0) top_->therm0 = therm;
        else if (k == 1) top_->therm1 = therm;
        else if (k == 2) top_->therm2 = therm;
        else top_->therm3 = therm;
        therm_due_[k] = false;
    }

    // sample on the falling edge of ph k, so symbol n comes from sub-ADC n mod 4
    int falling = static_cast<int>(((t - 2) % 4 + 4) % 4);
    if (falling == 0) sampling_ = true;
    if (sampling_) {
        if (symbol_ % 4 != falling) throw std::logic_error("symbol order lost its sub-ADC");
        uint16_t therm = rx_->sample(symbol_++);
        next_therm_[falling] = therm;
        therm_due_[falling] = true;
        sent_x_.push_back(static_cast<int8_t>(capture(therm)));
    }

    top_->eval();
    int clock = top_->word_clock;
    if (word_clock_ && !clock) word_edge();
    word_clock_ = clock;
}

// Falling edge of the word clock: record the word in flight, then drive the bus and the analog
void Bench::word_edge() {
    if (bus_busy_) {
        top_->bus_write = 0;
        bus_busy_ = false;
    }
    if (top_->rootp->rx_logic__DOT__debug_valid) {
        record_word();

        // issue the next write, which lands on the edge that ends this word
        if (!to_issue_.empty()) {
            Write write = to_issue_.front();
            to_issue_.pop_front();
            write.before_word = last_.index + 1;
            top_->bus_addr = write.address;
            top_->bus_wdata = write.value;
            top_->bus_write = 1;
            bus_busy_ = true;
            issued_.push_back(write);
        }
    }
    apply_codes();
    top_->eval();
}

void Bench::record_word() {
    auto* root = top_->rootp;
    Record record;
    record.index = root->rx_logic__DOT__debug_word_index;
    record.state = root->rx_logic__DOT__debug_state;
    record.peak = root->rx_logic__DOT__debug_peak;
    const auto& xs = root->rx_logic__DOT__debug_x;
    const auto& zs = root->rx_logic__DOT__debug_z;
    uint32_t decisions = root->rx_logic__DOT__debug_decision;
    for (int i = 0; i < word_symbols; ++i) {
        record.x[i] = signed_field(field(xs, 5 * i, 5), 5);
        record.z[i] = signed_field(field(zs, z_bits * i, z_bits), z_bits);
        record.a[i] = (decisions >> (2 * i)) & 3;
    }
    uint32_t offsets = root->rx_logic__DOT__debug_offset;
    uint32_t gains = root->rx_logic__DOT__debug_gain;
    for (int k = 0; k < 4; ++k) {
        record.trims.offset[k] = signed_field(offsets >> (6 * k), 6);
        record.trims.gain[k] = (gains >> (7 * k)) & 0x7f;
    }
    record.C.pre = signed_field(root->rx_logic__DOT__debug_c_pre, 10);
    record.C.main = root->rx_logic__DOT__debug_c_main;
    record.C.post = signed_field(root->rx_logic__DOT__debug_c_post, 10);
    record.C.dc = signed_field(root->rx_logic__DOT__debug_c_dc, 14);
    record.C.h = signed_field(root->rx_logic__DOT__debug_h, 12);

    if (record.index != words_) {
        throw std::runtime_error("word index " + std::to_string(record.index) + " where " +
                                 std::to_string(words_) + " was due");
    }
    ++words_;
    follow_symbols(record);
    replay(record);
    last_ = record;
    new_word_ = true;
}

// Check that each word holds the next 16 symbols sent, in order
void Bench::follow_symbols(const Record& record) {
    if (!aligned_) {
        if (record.index < align_words) return;

        // find where this word sits in the stream sent, on sub-ADC 0
        for (long start = 0; start + word_symbols <= static_cast<long>(sent_x_.size()); start += 4) {
            bool same = true;
            for (int i = 0; i < word_symbols && same; ++i) same = sent_x_[start + i] == record.x[i];
            if (same) {
                if (aligned_) throw std::runtime_error("word " + std::to_string(record.index) +
                                                       " matches the stream at two places");
                aligned_ = true;
                alignment_ = start - word_symbols * record.index;
            }
        }
        if (!aligned_) {
            throw std::runtime_error("word " + std::to_string(record.index) + " is found nowhere in the stream sent");
        }
        long first = alignment_ + word_symbols * record.index;
        std::printf("logic: %s: word %ld holds symbols %ld to %ld, %zu symbols sampled by now\n", name_.c_str(),
                    record.index, first, first + word_symbols - 1, sent_x_.size());
    }
    long start = alignment_ + word_symbols * record.index;
    ++order_checked_;
    for (int i = 0; i < word_symbols; ++i) {
        if (start + i >= static_cast<long>(sent_x_.size()) || sent_x_[start + i] != record.x[i]) {
            if (order_wrong_++ == 0) {
                first_order_ = "word " + std::to_string(record.index) + " position " + std::to_string(i);
            }
            break;
        }
    }
}

// Replay the word before this one through the bit-true copy and compare
void Bench::replay(const Record& record) {
    if (have_previous_) {
        while (!issued_.empty() && issued_.front().before_word <= previous_.index) {
            replica_.write(issued_.front().address, issued_.front().value);
            issued_.pop_front();
        }
        Word word = replica_.process_word(previous_.x.data(), record.x[0]);
        ++compared_;
        std::string difference = compare(previous_, word);
        if (!difference.empty() && mismatched_++ == 0) {
            first_mismatch_ = "word " + std::to_string(previous_.index) + ":" + difference;
        }
    }
    previous_ = record;
    have_previous_ = true;
}

// Take the peaking code and the ladder lines from the RTL into the model
void Bench::apply_codes() {
    int peak = top_->peak;
    if (peak != peak_applied_) {
        rx_->set_peak(peak);
        peak_applied_ = peak;
    }
    for (int k = 0; k < 4; ++k) {
        std::array<uint8_t, trim_lines> lines;
        for (int i = 0; i < trim_lines; ++i) {
            lines[i] = static_cast<uint8_t>(field(top_->trim_lines, trim_lines * k + i, 1));
        }
        if (lines != lines_[k]) {
            lines_[k] = lines;
            if (!rx_->set_lines(k, lines)) ++unpaired_;
        }
    }
}

// Combinational read of the register bus
int Bench::read(int address) {
    top_->bus_addr = address;
    top_->eval();
    return top_->bus_rdata;
}

void Bench::start(const Case& item, const Params& params) {
    name_ = item.name;
    failures_ = 0;
    top_.reset();
    context_.reset();
    context_ = std::make_unique<VerilatedContext>();
    top_ = std::make_unique<Vrx_logic>(context_.get(), "rx_logic");
    rx_ = std::make_unique<Receiver>(params, item.seed, 1);
    replica_.reset();
    tick_ = 0;
    symbol_ = 0;
    sampling_ = false;
    therm_due_ = {};
    word_clock_ = 0;
    sent_x_.clear();
    to_issue_.clear();
    issued_.clear();
    bus_busy_ = false;
    words_ = 0;
    new_word_ = false;
    have_previous_ = false;
    compared_ = 0;
    mismatched_ = 0;
    first_mismatch_.clear();
    aligned_ = false;
    order_checked_ = 0;
    order_wrong_ = 0;
    first_order_.clear();
    peak_applied_ = -1;
    unpaired_ = 0;
    for (auto& lines : lines_) lines.fill(2);

    // hold reset with the clocks running
    top_->reset_n = 0;
    top_->ph = 0;
    top_->therm0 = top_->therm1 = top_->therm2 = top_->therm3 = 0x7f;
    top_->bus_addr = 0;
    top_->bus_wdata = 0;
    top_->bus_write = 0;
    top_->eval();
    apply_codes();
    for (int i = 0; i < reset_ticks; ++i) tick();
    top_->reset_n = 1;
}

// Trims after lock, for the drift check
struct Watch {
    long lock_word = -1;
    long check_word = -1;
    Trims at_lock;
    long end_codes = 0;
    double offset_drift = 0, gain_drift = 0;
    std::array<int, 4> offset_low{}, offset_high{}, gain_low{}, gain_high{};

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
};

std::string figure_text(const char* format, double value, double limit) {
    char text[128];
    std::snprintf(text, sizeof text, format, value, limit);
    return text;
}

int Bench::run(const Case& item) {
    Params params = read_params(root_ + "/" + item.params);
    if (item.front_gain != 1.0) params = scale_front_end(params, item.front_gain);
    start(item, params);

    // place each listed sub-ADC's whole offset, its own threshold offset included
    std::ostringstream setting;
    setting << params.corner << " parameters, front end x" << item.front_gain << ", noise seed " << item.seed;
    for (const auto& [k, mv] : item.offset_mv) {
        double own = own_offset_mv(params, k);
        rx_->set_error(k, (mv - own) * 1e-3, rx_->error_gain(k));
        setting << ", sub-ADC " << k << " at " << std::showpos << mv << " mV (own " << own << ")" << std::noshowpos;
    }
    for (const auto& [k, factor] : item.gain_factor) {
        rx_->set_error(k, rx_->error_offset(k), factor);
        setting << ", sub-ADC " << k << " gain x" << factor;
    }
    std::printf("logic: case %s: %s\n", item.name.c_str(), setting.str().c_str());

    // run to CHECK, or to the end of the hold after lock
    Watch watch;
    long stop_word = item.word_limit;
    bool started = false;
    while (words_ < stop_word) {
        tick();
        if (!new_word_) continue;
        new_word_ = false;
        const Record& record = last_;

        // write the registers and the start bit once the words are found in the stream
        if (!started && aligned_) {
            if (item.threshold >= 0) to_issue_.push_back({0, address::threshold, item.threshold});
            if (item.timeout >= 0) to_issue_.push_back({0, address::timeout, item.timeout});
            to_issue_.push_back({0, address::control, control::start});
            started = true;
        }

        if (watch.lock_word < 0 && record.state >= state_lock) {
            watch.start(record);
            std::printf("logic: %s: state %d at word %ld, %s, %s\n", name_.c_str(), record.state, record.index,
                        trim_text(record.trims).c_str(), tap_text(record.C).c_str());
            if (item.hold_symbols > 0) {
                stop_word = std::min(stop_word, record.index + item.hold_symbols / word_symbols + 1);
            }
        }
        if (watch.lock_word >= 0) watch.follow(record.trims);
        if (watch.check_word < 0 && record.state == state_check) {
            watch.check_word = record.index;
            if (item.hold_symbols == 0) stop_word = std::min(stop_word, record.index + words_after_check);
        }
    }

    // read the status and fit the sub-ADCs at the final lines
    int status = read(address::status);
    int lock_words = read(address::lock_words);
    int peak = top_->peak;
    std::array<bool, 4> range;
    for (int k = 0; k < 4; ++k) range[k] = (status >> (4 + k)) & 1;
    bool timeout = (status >> 8) & 1;
    bool occupancy = (status >> 9) & 1;
    bool locked = watch.lock_word >= 0;
    long converge_symbols = static_cast<long>(lock_words) * word_symbols;
    Fit fit = level_fit(*rx_);
    Fit by_thresholds = threshold_fit(*rx_);
    std::printf("logic: %s: %ld words, state %d, peak %d, flags %s, timeout %d, occupancy %d, lock words %d\n",
                name_.c_str(), words_, status & 0xf, peak, flag_text(range).c_str(), timeout, occupancy, lock_words);
    std::printf("logic: %s: %s, %s\n", name_.c_str(), trim_text(last_.trims).c_str(), tap_text(last_.C).c_str());
    for (int k = 0; k < 4; ++k) {
        std::printf("logic: %s: sub-ADC %d offset %+.2f mV gain %.4f (levels), %+.2f mV %.4f (thresholds)\n",
                    name_.c_str(), k, fit.offset_mv[k], fit.gain[k], by_thresholds.offset_mv[k],
                    by_thresholds.gain[k]);
    }
    std::printf("logic: %s: offset residual %.3f mV, gain mismatch %.3f %% (thresholds %.3f mV, %.3f %%), "
                "converged in %ld symbols\n", name_.c_str(), fit.offset_residual_mv, fit.gain_mismatch_pct,
                by_thresholds.offset_residual_mv, by_thresholds.gain_mismatch_pct, converge_symbols);

    // compare with the bit-true copy and the stream sent
    std::printf("logic: %s: %ld words compared with the bit-true copy, %ld differ%s%s\n", name_.c_str(), compared_,
                mismatched_, mismatched_ ? ", first at " : "", first_mismatch_.c_str());
    check(compared_ > 0 && mismatched_ == 0, "bit-true z, decisions, state, taps and trims");
    check(status == replica_.status() && lock_words == std::min(replica_.lock_words(), 0xffffL),
          "status " + std::to_string(status) + " and lock words against the bit-true copy's " +
              std::to_string(replica_.status()) + " and " + std::to_string(replica_.lock_words()));
    check(aligned_ && order_wrong_ == 0, std::to_string(order_checked_) + " words of consecutive symbols in order" +
                                             (order_wrong_ ? ", first out at " + first_order_ : ""));
    check(unpaired_ == 0, "offset lines opposite their complements");

    // check the case's own expectations
    if (item.expect == "lock") {
        check(locked && !timeout, "locked without time-out");
        check(!occupancy, "level occupancy flag clear");
    } else if (item.expect == "timeout") {
        check(locked && timeout, "time-out flag set and LOCK entered");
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
        check(locked && !timeout && converge_symbols <= item.converge,
              "converged in " + std::to_string(converge_symbols) + " symbols, " + std::to_string(item.converge) +
                  " allowed");
    }

    // judge the peaking code on the model's own signal
    if (item.peak_model) {
        PeakJudgement judgement = judge_peaking(params);
        auto scores = replica_.scores();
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
        long held = locked ? (last_.index - watch.lock_word) * word_symbols : 0;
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
    }

    top_->final();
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
        int run = 0;
        for (const auto& item : cases) {
            failures += bench.run(item);
            ++run;
            std::fflush(stdout);
        }
        std::printf("logic: %d cases run, %d failed checks\n", run, failures);
        std::printf("cases_run %d\n", run);
        std::printf("failed_checks %d\n", failures);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic: %s\n", error.what());
        return 2;
    }
    return 0;
}
