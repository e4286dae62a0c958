// RTL closed around the model
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <memory>
#include <string>
#include <vector>

#include "analog.hpp"
#include "logic.hpp"
#include "params.hpp"

class VerilatedContext;
class Vrx_logic;

namespace logic_bench {

// What the RTL showed for one processed word
struct Record {
    long index = 0;
    int state = 0;
    int peak = 0;
    std::array<int, seaglass::word_symbols> x{}, z{}, a{};
    seaglass::Taps C;
    seaglass::Trims trims;
};

std::string flag_text(const std::array<bool, 4>& flags);
std::string tap_text(const seaglass::Taps& C);
std::string trim_text(const seaglass::Trims& trims);

// Difference between the RTL's word and the bit-true copy's, empty when equal
std::string compare(const Record& rtl, const seaglass::Word& model);

// The RTL driven by the model's comparator codes, its peaking code and ladder lines fed back
// to the model, and every word replayed through the bit-true copy
class LogicLoop {
public:
    // Start the model and hold the RTL in reset with the clocks running, then release it
    LogicLoop(const seaglass::Params& params, const std::string& noise_seed, int prbs_seed,
              const std::string& label);
    ~LogicLoop();

    // Advance 125 ps, true when a word was recorded
    bool advance();

    // Queue a register write, issued on the next word edge
    void write(int address, int value);

    // Combinational read of the register bus
    int read(int address);

    // Take the peaking code and ladder lines from the RTL into the model
    void apply_codes();

    void finish();

    seaglass::Receiver& receiver() { return *rx_; }
    const seaglass::Logic& replica() const { return replica_; }
    const Record& last() const { return last_; }
    long words() const { return words_; }
    int peak() const;
    bool aligned() const { return aligned_; }
    long first_write_word() const { return first_write_word_; }
    long compared() const { return compared_; }
    long mismatched() const { return mismatched_; }
    const std::string& first_mismatch() const { return first_mismatch_; }
    long order_checked() const { return order_checked_; }
    long order_wrong() const { return order_wrong_; }
    const std::string& first_order() const { return first_order_; }
    long unpaired() const { return unpaired_; }

private:
    struct Write {
        long before_word;
        int address;
        int value;
    };

    void word_edge();
    void record_word();
    void replay(const Record& record);
    void follow_symbols(const Record& record);

    std::string label_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrx_logic> top_;
    std::unique_ptr<seaglass::Receiver> rx_;
    seaglass::Logic replica_;

    // clocks and stimulus
    long tick_ = 0;
    long last_word_tick_ = 0;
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
    long first_write_word_ = -1;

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
    std::array<std::array<uint8_t, seaglass::trim_lines>, 4> lines_{};
    int peak_applied_ = -1;
    long unpaired_ = 0;
};

}  // namespace logic_bench
