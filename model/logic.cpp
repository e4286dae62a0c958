// Bit-true receiver logic
#include "logic.hpp"

#include <algorithm>
#include <cstdlib>

namespace seaglass {

namespace {

constexpr int settle_words = 64;
constexpr int wait_words = 16;
constexpr int acquisition_words = 127;
constexpr int score_words = 128;
constexpr int step_words = wait_words + acquisition_words + score_words;
constexpr int sweep_words = 4;
constexpr int occupancy_words = 64;
constexpr int occupancy_minimum = 64;
constexpr int hunt_words = 64;
constexpr int window_words = 16;
constexpr int check_windows = 8;
constexpr int trim_check_windows = 16;
constexpr int middle_gear_windows = 64;
constexpr int middle_windows = 16;
constexpr int slow_windows = 64;
constexpr int d_c = 1;
constexpr int d_h = 8;
constexpr int trim_zone = 16;

constexpr int offset_low = -32, offset_high = 31;
constexpr int gain_low = 0, gain_high = 127, gain_nominal = 64;

int sgn(long value) { return (value > 0) - (value < 0); }

long floor_div(long numerator, long denominator) {
    long quotient = numerator / denominator;
    if ((numerator % denominator != 0) && ((numerator < 0) != (denominator < 0))) {
        --quotient;
    }
    return quotient;
}

int sign_extend(int value, int bits) {
    int mask = (1 << bits) - 1;
    value &= mask;
    if (value & (1 << (bits - 1))) {
        value -= 1 << bits;
    }
    return value;
}

int decide(int z) {
    if (z < -2048) return 0;
    if (z < 0) return 1;
    if (z < 2048) return 2;
    return 3;
}

// Offset step after each group of score words: up to +7, down to -8, then up to -1, so every
// code from -8 to +7 is held equally long
int sweep_move(int group) {
    if (group == 7 || group == 23) return 0;
    return (group < 7 || group > 23) ? 1 : -1;
}

}  // namespace

int capture(uint16_t therm) {
    // pad with t[0] = 1 and t[16] = 0
    int t[17];
    t[0] = 1;
    t[16] = 0;
    for (int j = 1; j <= 15; ++j) {
        t[j] = (therm >> (j - 1)) & 1;
    }
    int code = 0;
    for (int j = 1; j <= 15; ++j) {
        code += (t[j - 1] + t[j] + t[j + 1]) >= 2;
    }
    return 2 * code - 15;
}

void Logic::reset() {
    control_ = 0;
    phase_ = 0;
    D_ = 32;
    timeout_windows_ = 224;
    peak_ = 0;
    C_ = Taps();
    trims_ = Trims();
    flags_ = Flags();
    x_previous_ = 0;
    a_previous_ = 1;
    state_ = state_reset;
    state_words_ = 0;
    words_ = 0;
    lock_words_ = 0;
    warm_mode_ = false;
    window_words_ = 0;
    windows_ = 0;
    snapshot_taps_ = Taps();
    snapshot_trims_ = Trims();
    score_ = {};
    search_code_ = 0;
    acquiring_ = false;
    scoring_ = false;
    deltaC_ = Votes();
    correction_windows_ = 0;
    locked_windows_ = 0;
    sum_x_ = {};
    sum_abs_x_ = {};
    score_sum_ = 0;
    score_last_ = {};
    score_seen_ = {};
    occupancy_ = {};
    synced_at_start_ = false;
    hunt_count_ = 0;
    hunt_flipped_ = false;
    shift_ = 0;
    sync_count_ = 0;
    errors_ = 0;
    bits_ = 0;
    pending_ = false;
}

void Logic::write(int addr, int value) {
    value &= 0xffff;
    if (addr == address::control) {
        if (value & control::clear) {
            errors_ = 0;
            bits_ = 0;
            flags_.out_of_range = {};
            flags_.timeout = false;
            flags_.occupancy = false;
            flags_.sync_timeout = false;
            hunt_count_ = 0;
            hunt_flipped_ = false;
        }
        control_ = value & 0x5f;
    } else if (addr == address::peak) {
        peak_ = value & 3;
    } else if (addr == address::phase) {
        phase_ = value & 0x3f;
    } else if (addr >= address::offset0 && addr < address::offset0 + 4) {
        trims_.offset[addr - address::offset0] = sign_extend(value, 6);
    } else if (addr >= address::gain0 && addr < address::gain0 + 4) {
        trims_.gain[addr - address::gain0] = value & 0x7f;
    } else if (addr == address::c_pre) {
        C_.pre = std::clamp(sign_extend(value, 10), -256, 255);
    } else if (addr == address::c_main) {
        C_.main = value & 0x1ff;
    } else if (addr == address::c_post) {
        C_.post = std::clamp(sign_extend(value, 10), -256, 255);
    } else if (addr == address::c_dc) {
        C_.dc = sign_extend(value, 14);
    } else if (addr == address::h) {
        C_.h = std::clamp(sign_extend(value, 12), -2047, 2047);
    } else if (addr == address::threshold) {
        D_ = value & 0xff;
    } else if (addr == address::timeout) {
        timeout_windows_ = value & 0x3ff;
    }
}

int Logic::status() const {
    int value = state_ & 0xf;
    for (int k = 0; k < 4; ++k) {
        value |= flags_.out_of_range[k] << (4 + k);
    }
    value |= flags_.timeout << 8;
    value |= flags_.occupancy << 9;
    value |= flags_.prbs_sync << 10;
    value |= flags_.sync_timeout << 11;
    return value;
}

int Logic::read(int addr) const {
    switch (addr) {
    case address::control: return control_;
    case address::status: return status();
    case address::peak: return peak_;
    case address::phase: return phase_;
    case address::c_pre: return C_.pre & 0x3ff;
    case address::c_main: return C_.main;
    case address::c_post: return C_.post & 0x3ff;
    case address::c_dc: return C_.dc & 0x3fff;
    case address::h: return C_.h & 0xfff;
    case address::threshold: return D_;
    case address::timeout: return timeout_windows_;
    case address::errors_low: return errors_ & 0xffff;
    case address::errors_high: return errors_ >> 16;
    case address::bits_low: return bits_ & 0xffff;
    case address::bits_high: return bits_ >> 16;
    case address::lock_words: return static_cast<int>(std::min(lock_words_, 0xffffL));
    default: break;
    }
    if (addr >= address::offset0 && addr < address::offset0 + 4) {
        return trims_.offset[addr - address::offset0] & 0x3f;
    }
    if (addr >= address::gain0 && addr < address::gain0 + 4) {
        return trims_.gain[addr - address::gain0];
    }
    return 0;
}

Word Logic::process_word(const int x[word_symbols], int x_next) {
    Word word;
    word.index = words_;
    word.state = state_;
    word.peak = peak_;
    word.C = C_;
    word.trims = trims_;

    // choose what this word feeds
    long in_step = state_words_ % step_words;
    bool in_search = state_ == state_search;
    acquiring_ = (in_search && in_step >= wait_words && in_step < wait_words + acquisition_words) ||
                 (state_ == state_acquire && state_words_ >= wait_words);
    scoring_ = in_search && in_step >= wait_words + acquisition_words;
    bool adapting = (state_ == state_train || state_ == state_lock || state_ == state_check) && !warm_mode_;
    bool occupancy = state_ == state_lock;
    bool counting = state_ == state_check;
    synced_at_start_ = flags_.prbs_sync;

    for (int i = 0; i < word_symbols; ++i) {
        int x_before = i == 0 ? x_previous_ : x[i - 1];
        int x_now = x[i];
        int x_after = i == word_symbols - 1 ? x_next : x[i + 1];
        int k = i % 4;

        // equalise, decide, take the error
        int y = C_.pre * x_after + C_.main * x_now + C_.post * x_before + C_.dc;
        int z = y - C_.h * level_value(a_previous_);
        int a = decide(z);
        int e = z - 1024 * level_value(a);

        // sum for acquisition and score
        if (acquiring_) {
            sum_x_[k] += x_now;
            sum_abs_x_[k] += std::abs(x_now);
        }
        if (scoring_) {
            int coarse = static_cast<int>(std::clamp(floor_div(e, 64), -32L, 31L));
            int group = 4 * k + a;
            if (score_seen_[group]) {
                score_sum_ += std::abs(coarse - score_last_[group]);
            }
            score_last_[group] = coarse;
            score_seen_[group] = true;
        }

        // Add the votes to delta C. A trim skips a symbol whose error lies within the zone
        // about its level, because that symbol keeps its code under a trim step and its sign
        // is set by the taps' last one-step dither.
        if (adapting) {
            int s = sgn(e);
            int t = std::abs(e) < trim_zone ? 0 : s;
            deltaC_.pre += s * sgn(x_after);
            deltaC_.main += s * sgn(x_now);
            deltaC_.post += s * sgn(x_before);
            deltaC_.h += s * sgn(level_value(a_previous_));
            deltaC_.offset[k] += t;
            deltaC_.gain[k] += t * sgn(level_value(a));
        }

        if (occupancy) {
            ++occupancy_[a];
        }
        check_bits(inverted() ? 3 - a : a, counting);

        word.x[i] = x_now;
        word.y[i] = y;
        word.z[i] = z;
        word.a[i] = a;
        word.e[i] = e;
        a_previous_ = a;
    }
    x_previous_ = x[word_symbols - 1];

    end_word();
    word.flags = flags_;
    word.status = status();
    word.errors = errors_;
    word.bits = bits_;
    return word;
}

bool Logic::push_word(const int x[word_symbols], Word& processed) {
    bool ready = pending_;
    if (ready) {
        processed = process_word(pending_x_.data(), x[0]);
    }
    std::copy(x, x + word_symbols, pending_x_.begin());
    pending_ = true;
    return ready;
}

void Logic::check_bits(int a, bool counting) {
    // hold the checker cleared outside CHECK
    if (!counting) {
        shift_ = 0;
        sync_count_ = 0;
        flags_.prbs_sync = false;
        return;
    }

    // Predict b(n) = b(n-7) xor b(n-6). Bit 0 of shift_ is the newest bit, bit 6 the oldest.
    int gray = gray_bits(a);
    for (int b = 1; b >= 0; --b) {
        int bit = (gray >> b) & 1;
        int predicted = ((shift_ >> 6) ^ (shift_ >> 5)) & 1;

        // PRBS7 never holds seven zeros in a row, so a dead input that reads all zeros is wrong
        // although each bit matches its prediction.
        bool right = bit == predicted && (((shift_ << 1) | bit) & 0x7f) != 0;
        if (flags_.prbs_sync) {
            ++bits_;
            errors_ += !right;
        } else if (right) {
            if (++sync_count_ >= 16) {
                flags_.prbs_sync = true;
            }
        } else {
            sync_count_ = 0;
        }
        shift_ = ((shift_ << 1) | bit) & 0x7f;
    }
}

void Logic::enter(int state) {
    state_ = state;
    state_words_ = 0;
    window_words_ = 0;
    windows_ = 0;

    // the trims' votes and their count run on from TRAIN through LOCK and CHECK
    auto trim_votes = std::make_pair(deltaC_.offset, deltaC_.gain);
    deltaC_ = Votes();
    if (state != state_lock && state != state_check) {
        locked_windows_ = 0;
    }
    if (state == state_train) {
        correction_windows_ = 0;
    } else {
        deltaC_.offset = trim_votes.first;
        deltaC_.gain = trim_votes.second;
    }
    if (state == state_train) {
        snapshot_taps_ = C_;
        snapshot_trims_ = trims_;
    }
    if (state == state_lock) {
        occupancy_ = {};
    }
}

void Logic::begin_step(int peak) {
    peak_ = peak;
    if (!(control_ & control::override_trims)) {
        trims_ = Trims();
    }
    if (!(control_ & control::override_taps)) {
        C_.pre = 0;
        C_.post = 0;
        C_.h = 0;
    }
    sum_x_ = {};
    sum_abs_x_ = {};
    score_sum_ = 0;
    score_seen_ = {};
}

void Logic::finish_acquisition() {
    long M = 0;
    for (int k = 0; k < 4; ++k) {
        M += sum_abs_x_[k];
    }

    // set coarse offset and gain
    if (!(control_ & control::override_trims)) {
        for (int k = 0; k < 4; ++k) {
            long E = floor_div(static_cast<long>(sum_x_[k]) * 129 + 4096, 8192);
            long offset = trims_.offset[k] + E;
            if (offset < offset_low || offset > offset_high) {
                offset = std::clamp(offset, static_cast<long>(offset_low), static_cast<long>(offset_high));
                flags_.out_of_range[k] = true;
            }
            trims_.offset[k] = static_cast<int>(offset);

            if (M == 0) {
                flags_.out_of_range[k] = true;
                continue;
            }
            long delta = floor_div(2000 * (4L * sum_abs_x_[k] - M) + 3 * M, 6 * M);
            long gain = trims_.gain[k] + delta;
            if (gain < gain_low || gain > gain_high) {
                gain = std::clamp(gain, static_cast<long>(gain_low), static_cast<long>(gain_high));
                flags_.out_of_range[k] = true;
            }
            trims_.gain[k] = static_cast<int>(gain);
        }
    }

    // move the common gain to c_main
    if (!(control_ & control::override_taps)) {
        long main = M == 0 ? 511 : std::min(511L, floor_div(2L * 2048 * 2032 + M, 2 * M));
        C_.main = static_cast<int>(main);
    }
}

void Logic::step_trim(int& code, int step, int low, int high, int k) {
    int next = code + step;
    if (next < low || next > high) {
        flags_.out_of_range[k] = true;
    } else {
        code = next;
    }
}

void Logic::end_window() {
    // step C and h where delta C passes D
    if (!(control_ & control::override_taps)) {
        auto step_tap = [this](int& c, int votes, int low, int high) {
            if (votes > D_) c -= d_c;
            if (votes < -D_) c += d_c;
            c = std::clamp(c, low, high);
        };
        step_tap(C_.pre, deltaC_.pre, -256, 255);
        step_tap(C_.main, deltaC_.main, 0, 511);
        step_tap(C_.post, deltaC_.post, -256, 255);
        if (deltaC_.h > D_) C_.h += d_h;
        if (deltaC_.h < -D_) C_.h -= d_h;
        C_.h = std::clamp(C_.h, -2047, 2047);
    }

    // Shift the trims to the middle gear on lock and to the slow gear 64 windows later.
    bool locked = state_ == state_lock || state_ == state_check;
    bool slow = locked && locked_windows_ >= middle_gear_windows;
    bool middle = locked && !slow;
    locked_windows_ = locked ? std::min(locked_windows_ + 1, middle_gear_windows) : 0;

    // Step the trims every fourth window, every 16th in the middle gear or every 64th in the
    // slow gear. The offsets step past D, 4 D or 16 D, 12.5 % of their samples in each gear.
    // The gains step past an excess over the mean of the four of 2 D, 16 D or 64 D: 6.25 % of
    // the samples in the fast gear, which finds them, and twice that share in the middle and
    // slow gears, which hold a gain where the fast gear left it.
    int count = correction_windows_;
    bool correction_end = slow     ? count == slow_windows - 1
                          : middle ? (count & (middle_windows - 1)) == middle_windows - 1
                                   : (count & 3) == 3;
    correction_windows_ = correction_end ? 0 : count + 1;
    int offset_limit = slow ? 16 * D_ : middle ? 4 * D_ : D_;
    int gain_limit = slow ? 64 * D_ : middle ? 16 * D_ : 2 * D_;
    if (correction_end && !(control_ & control::override_trims)) {
        int S = 0;
        for (int k = 0; k < 4; ++k) {
            S += deltaC_.gain[k];
        }
        for (int k = 0; k < 4; ++k) {
            if (deltaC_.offset[k] > offset_limit) step_trim(trims_.offset[k], +1, offset_low, offset_high, k);
            if (deltaC_.offset[k] < -offset_limit) step_trim(trims_.offset[k], -1, offset_low, offset_high, k);
            int delta = 4 * deltaC_.gain[k] - S;
            if (delta > gain_limit) step_trim(trims_.gain[k], +1, gain_low, gain_high, k);
            if (delta < -gain_limit) step_trim(trims_.gain[k], -1, gain_low, gain_high, k);
        }
    }

    // keep the trims' votes running to the decision
    auto trim_votes = std::make_pair(deltaC_.offset, deltaC_.gain);
    deltaC_ = Votes();
    if (!correction_end) {
        deltaC_.offset = trim_votes.first;
        deltaC_.gain = trim_votes.second;
    }
}

void Logic::end_word() {
    ++words_;
    ++state_words_;
    if (state_ >= state_settle && state_ <= state_train) {
        ++lock_words_;
    }

    // close an adaptation window
    bool window_done = false;
    if ((state_ == state_train || state_ == state_lock || state_ == state_check) && !warm_mode_) {
        if (++window_words_ == window_words) {
            end_window();
            window_words_ = 0;
            ++windows_;
            window_done = true;
        }
    }

    // Hunt for the polarity in CHECK. After 64 words without the checker's sync the polarity
    // is inverted once, and after 64 more the sync flag is raised.
    if (state_ != state_check) {
        hunt_count_ = 0;
        hunt_flipped_ = false;
    } else if (!synced_at_start_ && !flags_.sync_timeout) {
        if (hunt_count_ == hunt_words - 1) {
            if (hunt_flipped_) {
                flags_.sync_timeout = true;
            } else {
                control_ ^= control::invert;
                hunt_flipped_ = true;
            }
        }
        hunt_count_ = (hunt_count_ + 1) % hunt_words;
    }

    switch (state_) {
    case state_reset:
        if (control_ & control::start) {
            warm_mode_ = control_ & control::warm;
            if (warm_mode_) {
                enter(state_check);
            } else {
                enter(state_settle);
            }
        }
        break;

    case state_settle:
        if (state_words_ == settle_words) {
            if (control_ & control::override_peak) {
                enter(state_acquire);
                begin_step(peak_);
            } else {
                enter(state_search);
                search_code_ = 0;
                begin_step(0);
            }
        }
        break;

    case state_search: {
        long in_step = (state_words_ - 1) % step_words;
        long score_word = in_step - wait_words - acquisition_words;
        if (in_step == wait_words + acquisition_words - 1) {
            finish_acquisition();
        } else if (score_word >= 0 && score_word < score_words - 1 && score_word % sweep_words == sweep_words - 1) {
            // sweep the offsets over one LSB, skipping a step that would leave the range
            int move = sweep_move(static_cast<int>(score_word / sweep_words));
            if (!(control_ & control::override_trims)) {
                for (int& offset : trims_.offset) {
                    if (offset + move >= offset_low && offset + move <= offset_high) offset += move;
                }
            }
        } else if (in_step == step_words - 1) {
            score_[search_code_] = score_sum_;
            if (search_code_ < 3) {
                ++search_code_;
                begin_step(search_code_);
            } else {
                int best = 0;
                for (int p = 1; p < 4; ++p) {
                    if (score_[p] < score_[best]) best = p;
                }
                flags_.out_of_range = {};
                enter(state_acquire);
                begin_step(best);
            }
        }
        break;
    }

    case state_acquire:
        if (state_words_ == wait_words + acquisition_words) {
            finish_acquisition();
            enter(state_train);
        }
        break;

    case state_train:
        if (window_done) {
            bool lock = false;
            // The taps are compared with their values 8 windows before and the trims with
            // theirs 16 windows (four trim decisions) before, so a trim still walking fails
            // the rule even when it skips a decision. Lock comes at a multiple of 16 windows.
            if (windows_ % check_windows == 0) {
                bool taps_still = std::abs(C_.pre - snapshot_taps_.pre) <= d_c &&
                                  std::abs(C_.main - snapshot_taps_.main) <= d_c &&
                                  std::abs(C_.post - snapshot_taps_.post) <= d_c &&
                                  std::abs(C_.h - snapshot_taps_.h) <= d_h;
                snapshot_taps_ = C_;
                if (windows_ % trim_check_windows == 0) {
                    lock = taps_still;
                    for (int k = 0; k < 4; ++k) {
                        lock = lock && std::abs(trims_.offset[k] - snapshot_trims_.offset[k]) <= 1;
                        lock = lock && std::abs(trims_.gain[k] - snapshot_trims_.gain[k]) <= 1;
                    }
                    snapshot_trims_ = trims_;
                }
            }
            if (!lock && windows_ >= timeout_windows_) {
                flags_.timeout = true;
                lock = true;
            }
            if (lock) {
                enter(state_lock);
            }
        }
        break;

    case state_lock:
        if (state_words_ == occupancy_words) {
            for (int a = 0; a < 4; ++a) {
                if (occupancy_[a] < occupancy_minimum) flags_.occupancy = true;
            }
            enter(state_check);
        }
        break;

    default:
        break;
    }
}

}  // namespace seaglass
