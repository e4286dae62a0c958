// RTL closed around the model
#include "logic_loop.hpp"

#include <cstdio>
#include <sstream>
#include <stdexcept>

#include <verilated.h>

#include "Vrx_logic.h"
#include "Vrx_logic___024root.h"

namespace logic_bench {

using namespace seaglass;

namespace {

constexpr int z_bits = 16;
constexpr int reset_ticks = 40;
constexpr int align_words = 12;
constexpr long silent_ticks_limit = 1024;

// Stop the build if the RTL's z changes width, because the fields below would slip
static_assert(sizeof(Vrx_logic___024root::rx_logic__DOT__debug_z) * 8 == word_symbols * z_bits,
              "debug_z is not 16 fields of z_bits");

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

}  // namespace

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

LogicLoop::LogicLoop(const Params& params, const std::string& noise_seed, int prbs_seed, const std::string& label)
    : label_(label) {
    context_ = std::make_unique<VerilatedContext>();
    top_ = std::make_unique<Vrx_logic>(context_.get(), "rx_logic");
    rx_ = std::make_unique<Receiver>(params, noise_seed, prbs_seed);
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
    for (int i = 0; i < reset_ticks; ++i) advance();
    top_->reset_n = 1;
}

LogicLoop::~LogicLoop() = default;

// Phases, comparator outputs, then evaluate
bool LogicLoop::advance() {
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

    new_word_ = false;
    top_->eval();
    int clock = top_->word_clock;
    if (word_clock_ && !clock) word_edge();
    word_clock_ = clock;

    // end a run whose RTL has stopped giving words, rather than loop for ever
    if (new_word_) last_word_tick_ = t;
    if (t - last_word_tick_ > silent_ticks_limit) {
        throw std::runtime_error("the RTL gave no word in " + std::to_string(silent_ticks_limit) + " ticks");
    }
    return new_word_;
}

// Falling edge of the word clock: record the word in flight, then drive the bus and the analog
void LogicLoop::word_edge() {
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
            if (first_write_word_ < 0) first_write_word_ = write.before_word;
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

void LogicLoop::record_word() {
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
void LogicLoop::follow_symbols(const Record& record) {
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
        std::printf("%s: word %ld holds symbols %ld to %ld, %zu symbols sampled by now\n", label_.c_str(),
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
void LogicLoop::replay(const Record& record) {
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

void LogicLoop::apply_codes() {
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

void LogicLoop::write(int address, int value) { to_issue_.push_back({0, address, value}); }

int LogicLoop::read(int address) {
    top_->bus_addr = address;
    top_->eval();
    return top_->bus_rdata;
}

int LogicLoop::peak() const { return top_->peak; }

void LogicLoop::finish() { top_->final(); }

}  // namespace logic_bench
