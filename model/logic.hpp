// Bit-true receiver logic
#pragma once

#include <array>
#include <cstdint>

namespace seaglass {

constexpr int word_symbols = 16;

enum State {
    state_reset = 0,
    state_settle = 1,
    state_search = 2,
    state_acquire = 3,
    state_train = 4,
    state_lock = 5,
    state_check = 6,
};

namespace address {
constexpr int control = 0x00;
constexpr int status = 0x01;
constexpr int peak = 0x02;
constexpr int phase = 0x03;
constexpr int offset0 = 0x04;
constexpr int gain0 = 0x08;
constexpr int c_pre = 0x0C;
constexpr int c_main = 0x0D;
constexpr int c_post = 0x0E;
constexpr int c_dc = 0x0F;
constexpr int h = 0x10;
constexpr int threshold = 0x11;
constexpr int timeout = 0x12;
constexpr int errors_low = 0x13;
constexpr int errors_high = 0x14;
constexpr int bits_low = 0x15;
constexpr int bits_high = 0x16;
constexpr int lock_words = 0x17;
}  // namespace address

namespace control {
constexpr int start = 1 << 0;
constexpr int warm = 1 << 1;
constexpr int override_peak = 1 << 2;
constexpr int override_trims = 1 << 3;
constexpr int override_taps = 1 << 4;
constexpr int clear = 1 << 5;
constexpr int invert = 1 << 6;
}  // namespace control

// FFE taps C (Q8) with the DC term, and the DFE tap h (y units)
struct Taps {
    int pre = 0;
    int main = 256;
    int post = 0;
    int dc = 0;
    int h = 0;
};

struct Trims {
    std::array<int, 4> offset{0, 0, 0, 0};
    std::array<int, 4> gain{64, 64, 64, 64};
};

struct Flags {
    std::array<bool, 4> out_of_range{};
    bool timeout = false;
    bool occupancy = false;
    bool prbs_sync = false;
    bool sync_timeout = false;
};

// One processed word: inputs, outputs, and the codes in force while it ran
struct Word {
    long index = 0;
    int state = 0;
    int peak = 0;
    std::array<int, word_symbols> x{}, y{}, z{}, a{}, e{};
    Taps C;
    Trims trims;
    Flags flags;
    int status = 0;
    uint32_t errors = 0;
    uint32_t bits = 0;
};

// Capture: bubble correction of therm (bit j-1 is comparator j), then x = 2 code - 15
int capture(uint16_t therm);

// Level value v(a) = 2a - 3
inline int level_value(int a) { return 2 * a - 3; }

// Gray bits of a level, MSB in bit 1
inline int gray_bits(int a) { return a ^ (a >> 1); }

class Logic {
public:
    Logic() { reset(); }

    void reset();
    void write(int address, int value);
    int read(int address) const;

    // Process a word, with x_next the first symbol of the following word
    Word process_word(const int x[word_symbols], int x_next);

    // Process the previous word once this one arrives (false on the first call)
    bool push_word(const int x[word_symbols], Word& processed);

    int state() const { return state_; }
    int peak() const { return peak_; }
    const Taps& taps() const { return C_; }
    const Trims& trims() const { return trims_; }
    const Flags& flags() const { return flags_; }
    int status() const;
    long words() const { return words_; }
    long lock_words() const { return lock_words_; }
    bool locked() const { return state_ >= state_lock && !warm_mode_; }
    uint32_t errors() const { return errors_; }
    uint32_t bits() const { return bits_; }
    int phase_code() const { return phase_; }
    bool inverted() const { return control_ & control::invert; }
    std::array<uint32_t, 4> scores() const { return score_; }

private:
    int correction_windows_ = 0;
    int locked_windows_ = 0;

    struct Votes {
        int pre = 0, main = 0, post = 0, h = 0;
        std::array<int, 4> offset{}, gain{};
    };

    void enter(int state);
    void begin_step(int peak);
    void finish_acquisition();
    void end_window();
    void step_trim(int& code, int step, int low, int high, int k);
    void check_bits(int a, bool counting);
    void end_word();

    // registers
    int control_ = 0;
    int phase_ = 0;
    int D_ = 32;
    int timeout_windows_ = 224;

    // working codes
    int peak_ = 0;
    Taps C_;
    Trims trims_;
    Flags flags_;

    // equaliser history
    int x_previous_ = 0;
    int a_previous_ = 1;

    // sequencer
    int state_ = state_reset;
    long state_words_ = 0;
    long words_ = 0;
    long lock_words_ = 0;
    bool warm_mode_ = false;
    int window_words_ = 0;
    int windows_ = 0;
    Taps snapshot_taps_;
    Trims snapshot_trims_;
    std::array<uint32_t, 4> score_{};
    int search_code_ = 0;

    // per-word activity, fixed at the start of each word
    bool acquiring_ = false;
    bool scoring_ = false;

    // sums
    Votes deltaC_;
    std::array<int, 4> sum_x_{};
    std::array<int, 4> sum_abs_x_{};
    uint32_t score_sum_ = 0;
    std::array<int, 16> score_last_{};
    std::array<bool, 16> score_seen_{};
    std::array<int, 4> occupancy_{};

    // PRBS checker and polarity hunt
    bool synced_at_start_ = false;
    int hunt_count_ = 0;
    bool hunt_flipped_ = false;
    int shift_ = 0;
    int sync_count_ = 0;
    uint32_t errors_ = 0;
    uint32_t bits_ = 0;

    // pending word for push_word
    bool pending_ = false;
    std::array<int, word_symbols> pending_x_{};
};

}  // namespace seaglass
