// Receiver model unit tests
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "analog.hpp"
#include "logic.hpp"
#include "measure.hpp"
#include "params.hpp"

using namespace seaglass;

namespace {

int passed = 0;
int failed = 0;

void check(const std::string& name, bool condition) {
    if (condition) {
        ++passed;
        std::printf("pass  %s\n", name.c_str());
    } else {
        ++failed;
        std::printf("FAIL  %s\n", name.c_str());
    }
    std::fflush(stdout);
}

bool throws(const std::function<void()>& body) {
    try {
        body();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

bool near(double a, double b, double tolerance = 1e-12) { return std::abs(a - b) <= tolerance; }

// Ideal sub-ADCs: thresholds at (j - 8) x 20 mV, unit gain, one weight per element
Params ideal_params() {
    Params params;
    params.ui = 125e-12;
    params.levels = {-0.4, -0.15, 0.15, 0.4};
    params.pulse_step = 1e-12;
    for (auto& record : params.pulse) record.assign(400, 0.0);
    params.transfer_u = {-1, 1};
    params.transfer_y = {-1, 1};
    const auto& names = element_names();
    for (int k = 0; k < sub_adcs; ++k) {
        params.adc_gain[k] = 1.0;
        for (int j = 0; j < comparators; ++j) params.thresholds[k][j] = (j + 1 - 8) * 0.020;
        for (int i = 0; i < trim_elements; ++i) {
            // unary units on at the nominal codes switch off, so their change is negative
            double weight = 0;
            if (names[i].rfind("offset_unit", 0) == 0) {
                int j = std::stoi(names[i].substr(11));
                weight = (j <= 4 ? -1 : 1) * 0.010;
            } else if (names[i].rfind("offset_bit", 0) == 0) {
                weight = (1 << std::stoi(names[i].substr(10))) * 0.00125;
            }
            params.element[k][i].fill(weight);
        }
    }
    return params;
}

void test_quantiser() {
    Params params = ideal_params();
    Thresholds nominal = trimmed_thresholds(params, 0, 0, 64);
    check("nominal thresholds", near(nominal[0], -0.140) && near(nominal[7], 0.0) && near(nominal[14], 0.140));
    check("code of 50 mV is 10", quantise(nominal, 0.050) == 10);
    check("code of -150 mV is 0", quantise(nominal, -0.150) == 0);
    check("code of 150 mV is 15", quantise(nominal, 0.150) == 15);
    check("input on a threshold stays below it", quantise(nominal, 0.040 - 1e-15) == 9);

    // offset code +1 sets bit 0, -1 drops unit 4 and sets bits 0 to 2
    Thresholds up = trimmed_thresholds(params, 0, 1, 64);
    Thresholds down = trimmed_thresholds(params, 0, -1, 64);
    check("offset +1 raises every threshold 1.25 mV", near(up[3] - nominal[3], 0.00125, 1e-15));
    check("offset -1 lowers every threshold 1.25 mV", near(down[11] - nominal[11], -0.00125, 1e-15));
    Thresholds top = trimmed_thresholds(params, 0, 31, 64);
    Thresholds bottom = trimmed_thresholds(params, 0, -32, 64);
    check("offset 31 is +38.75 mV", near(top[0] - nominal[0], 0.03875, 1e-15));
    check("offset -32 is -40 mV", near(bottom[0] - nominal[0], -0.040, 1e-15));

    // a gain element moves only the thresholds that it weights, with its sign
    params.element[2][15][2] = 0.0006;
    params.element[2][7][2] = -0.0048;
    Thresholds bit0 = trimmed_thresholds(params, 2, 0, 65);
    Thresholds carry = trimmed_thresholds(params, 2, 0, 63);
    check("gain 65 moves threshold 3 up", near(bit0[2] - nominal[2], 0.0006, 1e-15));
    check("gain 65 leaves threshold 4", near(bit0[3], nominal[3], 1e-15));
    check("gain 63 drops unit 8 and sets bits 0 to 2", near(carry[2] - nominal[2], -0.0048 + 0.0006, 1e-15));
    check("other sub-ADCs untouched", near(trimmed_thresholds(params, 1, 0, 65)[2], nominal[2], 1e-15));

    // decoder states against the ladder's line order
    auto states = element_states(0, 64);
    check("nominal gain units 1 to 8 on", states[7] && !states[8] && !states[15]);
    check("nominal offset units 1 to 4 on", states[18 + 3] && !states[18 + 4] && !states[25]);
}

// Lines of one code as the logic's trim decoder drives them, in the ladder's port order
std::array<uint8_t, trim_lines> decoder_lines(int offset, int gain) {
    std::array<uint8_t, trim_lines> lines{};
    int u = offset + 32;
    for (int j = 1; j <= 15; ++j) lines[j - 1] = !(j <= (gain >> 3));
    for (int b = 0; b < 3; ++b) lines[15 + b] = !((gain >> b) & 1);
    for (int j = 1; j <= 7; ++j) {
        lines[17 + j] = j <= (u >> 3);
        lines[24 + j] = !(j <= (u >> 3));
    }
    for (int b = 0; b < 3; ++b) {
        lines[32 + b] = (u >> b) & 1;
        lines[35 + b] = !((u >> b) & 1);
    }
    return lines;
}

void test_lines() {
    // give every element of sub-ADC 2 its own weight, so a line read as another shows
    Params params = ideal_params();
    for (int i = 0; i < trim_elements; ++i) params.element[2][i].fill((i + 1) * 1e-4);
    Receiver rx(params, "unit", 1);
    bool same = true, paired = true;
    for (int offset : {-32, -17, -1, 0, 1, 9, 31}) {
        for (int gain : {0, 7, 8, 63, 64, 65, 127}) {
            rx.set_trims(2, offset, gain);
            Thresholds by_code = rx.thresholds(2);
            paired = paired && rx.set_lines(2, decoder_lines(offset, gain));
            same = same && rx.thresholds(2) == by_code;
        }
    }
    check("lines of a code give the thresholds of that code", same);
    check("decoded offset lines oppose their complements", paired);

    auto lines = decoder_lines(0, 64);
    lines[25] = lines[18];
    check("an offset line equal to its complement is reported", !rx.set_lines(2, lines));
}

void test_capture() {
    check("capture of three ones is -9", capture(0x0007) == -9);
    check("capture of all ones is 15", capture(0x7fff) == 15);
    check("capture of none is -15", capture(0x0000) == -15);
    check("bubble below a one is filled", capture(0x0017) == 2 * 4 - 15);
    check("lone top one is dropped", capture(0x4003) == 2 * 2 - 15);
}

void test_equaliser() {
    Logic logic;
    logic.write(address::c_pre, -20 & 0x3ff);
    logic.write(address::c_main, 300);
    logic.write(address::c_post, 30);
    logic.write(address::c_dc, 5);
    logic.write(address::h, 100);
    check("taps read back", logic.read(address::c_pre) == (-20 & 0x3ff) && logic.taps().pre == -20 &&
                               logic.taps().h == 100);
    int x[16] = {5, -3, 15, -15, 1, 7, -7, 3, 9, -11, 13, -1, 11, -5, 3, -9};
    Word word = logic.process_word(x, 7);

    // worked by hand: y = -20 x(n+1) + 300 x(n) + 30 x(n-1) + 5, z = y - 100 v(a(n-1))
    check("symbol 0 from x(-1) = 0 and a(-1) = 1", word.y[0] == 1565 && word.z[0] == 1665 && word.a[0] == 2 &&
                                                      word.e[0] == 641);
    check("symbol 1", word.y[1] == -1045 && word.z[1] == -1145 && word.a[1] == 1 && word.e[1] == -121);
    check("symbol 2", word.y[2] == 4715 && word.z[2] == 4815 && word.a[2] == 3 && word.e[2] == 1743);
    check("symbol 15 takes x(n+1) from the next word", word.y[15] == -2745 && word.z[15] == -2845 &&
                                                          word.a[15] == 0 && word.e[15] == 227);
    int second[16] = {1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1};
    Word next = logic.process_word(second, 1);
    check("x(n-1) carried across words", next.y[0] == -20 + 300 + 30 * -9 + 5 && next.z[0] == next.y[0] + 300);
}

// x values that decide to each level with c_main = 256
const int level_x[4] = {-11, -3, 3, 11};

void test_prbs_checker() {
    auto symbols = prbs7_symbols(1);
    auto run = [&](long flip_symbol, int words) {
        Logic logic;
        logic.write(address::control, control::start | control::warm);
        long n = 0;
        for (int w = 0; w < words; ++w) {
            int x[16];
            for (int i = 0; i < 16; ++i, ++n) {
                int a = symbols[n % prbs7_period];
                if (n == flip_symbol) a ^= 1;
                x[i] = level_x[a];
            }
            int after = level_x[symbols[n % prbs7_period]];
            logic.process_word(x, after);
        }
        return logic;
    };
    Logic clean = run(-1, 10);
    check("warm start goes to CHECK", clean.state() == state_check);
    check("checker in sync", clean.flags().prbs_sync);
    check("clean stream has no error", clean.errors() == 0);
    // The checker is held cleared until CHECK, so word 0 counts nothing and the sync takes at
    // least 16 bits of word 1.
    check("every bit after the sync in the first CHECK word counted",
          clean.bits() > 8u * 32 && clean.bits() <= 9u * 32 - 16);
    Logic flipped = run(100, 10);
    check("one flipped bit counted three times by the self-synchronising checker", flipped.errors() == 3);
    Logic early = run(100, 10);
    early.write(address::control, control::start | control::warm | control::clear);
    check("clear zeroes the counters", early.errors() == 0 && early.bits() == 0 &&
                                       (early.read(address::control) & control::clear) == 0);
}

void test_sequencer() {
    // a quiet stream from reset: the counts of every step decide when TRAIN starts
    auto symbols = prbs7_symbols(1);
    Logic logic;
    logic.write(address::control, control::start);
    long n = 0;
    long train_at = -1;
    for (int w = 0; w < 2000 && train_at < 0; ++w) {
        int x[16];
        for (int i = 0; i < 16; ++i, ++n) x[i] = level_x[symbols[n % prbs7_period]];
        logic.process_word(x, level_x[symbols[n % prbs7_period]]);
        if (logic.state() == state_train) train_at = logic.words();
    }
    check("TRAIN after reset, settle, search and acquire words", train_at == 1 + 64 + 4 * 271 + 143);
    check("lock words count from leaving RESET", logic.lock_words() == 64 + 4 * 271 + 143);
    // a PRBS7 period holds 31 zeros and 32 of each other level: sum of x 11, sum of |x| 885
    bool offsets = true, gains = true;
    for (int k = 0; k < 4; ++k) {
        offsets = offsets && logic.trims().offset[k] == 1;
        gains = gains && logic.trims().gain[k] == 64;
    }
    check("offset of the pattern mean, floor((44 x 129 + 4096) / 8192) = 1", offsets);
    check("equal sub-ADCs keep gain 64", gains);
    check("main tap floor((2 x 2048 x 2032 + 14160) / 28320) = 294", logic.taps().main == 294);
}

// Run the search on the PRBS7 levels, with level 3 of each sub-ADC alternating between x = 11
// and 13 at the given peaking code, and return the logic after it with the score words' data
struct SearchRun {
    Logic logic;
    std::vector<int> offsets;            // sub-ADC 0's offset code in each score word of code 0
    std::array<long, 4> repeats{};       // level-3 symbols after the first of their sub-ADC
    std::array<int, 4> main{};           // c_main in the score words of each code
};

SearchRun search_run(int noisy_code) {
    auto symbols = prbs7_symbols(1);
    SearchRun run;
    run.logic.write(address::control, control::start);
    std::array<bool, 4> high{};
    std::array<bool, 4> seen{};
    long n = 0;
    for (int w = 0; w < 2000 && run.logic.state() != state_acquire; ++w) {
        int x[16];
        int peak = run.logic.peak();
        for (int i = 0; i < 16; ++i, ++n) {
            int a = symbols[n % prbs7_period];
            x[i] = level_x[a];
            if (a == 3 && peak == noisy_code) {
                high[i % 4] = !high[i % 4];
                if (high[i % 4]) x[i] = 13;
            }
        }
        Word word = run.logic.process_word(x, level_x[symbols[n % prbs7_period]]);
        long in_step = (word.index - 65) % 271;
        if (word.state == state_search && in_step >= 143) {
            if (word.peak == 0) run.offsets.push_back(word.trims.offset[0]);
            run.main[word.peak] = word.C.main;
            if (in_step == 143) seen = {};
            for (int i = 0; i < 16; ++i) {
                if (word.a[i] != 3) continue;
                if (seen[i % 4]) ++run.repeats[word.peak];
                seen[i % 4] = true;
            }
        }
    }
    return run;
}

void test_peaking_search() {
    // a steady level has a fixed error, which the score ignores
    SearchRun steady = search_run(-1);
    auto scores = steady.logic.scores();
    check("steady levels score 0 at every code", scores[0] == 0 && scores[1] == 0 && scores[2] == 0 &&
                                                    scores[3] == 0);
    check("tie keeps code 0", steady.logic.state() == state_acquire && steady.logic.peak() == 0);

    // offsets swept from the acquired code up 7, down to -8 and up to -1, four words each
    bool swept = steady.offsets.size() == 128;
    std::array<int, 16> held{};
    for (size_t j = 0; swept && j < steady.offsets.size(); ++j) {
        int d = steady.offsets[j] - steady.offsets[0];
        int group = static_cast<int>(j / 4);
        int expected = group < 8 ? group : group < 24 ? 15 - group : group - 32;
        swept = d == expected;
        if (swept) ++held[d + 8];
    }
    bool even = swept;
    for (int words : held) even = even && words == 8;
    check("offsets swept over -8 to +7 around the acquired code", swept);
    check("every swept code held for 8 words", even);

    // level 3 alternating at code 1: each repeat adds the change of its coarse error
    SearchRun noisy = search_run(1);
    int main = noisy.main[1];
    auto coarse = [](int e) { return static_cast<int>(std::floor(e / 64.0)); };
    int step = coarse(13 * main - 3072) - coarse(11 * main - 3072);
    scores = noisy.logic.scores();
    std::printf("unit_test: c_main %d, coarse error step %d, %ld repeats, score %u\n", main, step, noisy.repeats[1],
                scores[1]);
    check("alternating level scores its step at every repeat",
          step > 0 && scores[1] == static_cast<uint32_t>(step * noisy.repeats[1]));
    check("other codes score 0 and code 0 is kept", scores[0] == 0 && scores[2] == 0 && scores[3] == 0 &&
                                                        noisy.logic.peak() == 0);
    SearchRun late = search_run(0);
    check("a noisy code 0 loses to code 1", late.logic.scores()[0] > 0 && late.logic.peak() == 1);
}

void test_eyes() {
    std::vector<std::pair<int, double>> samples = {{0, -0.125}, {0, -0.120}, {1, -0.050}, {1, -0.040},
                                                   {2, 0.040},  {2, 0.052},  {3, 0.120},  {3, 0.125}};
    auto openings = eye_openings(samples);
    check("eye openings", near(openings[0], 0.070, 1e-12) && near(openings[1], 0.080, 1e-12) &&
                              near(openings[2], 0.068, 1e-12));
    std::vector<std::pair<int, double>> reversed(samples.rbegin(), samples.rend());
    check("eye openings in reverse order", eye_openings(reversed) == openings);
    check("missing level refused", throws([] { eye_openings({{0, 0.1}, {1, 0.2}, {3, 0.3}}); }));
    check("closed eye is negative", eye_openings({{0, 0.01}, {1, 0.0}, {2, 0.1}, {3, 0.2}})[0] < 0);

    Line line = line_fit({1, 2, 3, 4}, {3, 5, 7, 9});
    check("line fit", near(line.slope, 2, 1e-12) && near(line.intercept, 1, 1e-12));
    check("line fit needs distinct x", throws([] { line_fit({1, 1}, {2, 3}); }));

    // held values with 10 mV times the previous level value, which h = 256 removes exactly
    auto symbols = prbs7_symbols(1);
    const double level[4] = {-0.150, -0.050, 0.050, 0.150};
    std::vector<double> held;
    std::vector<int> sent;
    for (int n = 0; n < 3 * prbs7_period; ++n) {
        int a = symbols[n % prbs7_period];
        int before = symbols[(n + prbs7_period - 1) % prbs7_period];
        held.push_back(level[a] + 0.010 * level_value(before));
        sent.push_back(a);
    }
    Taps C;
    C.main = 256;
    C.h = 256;
    auto matched = equalised_openings(C, held, sent, 0.010);
    check("DFE of the right sign opens the eye to 100 mV", near(matched[0], 0.100, 1e-9) &&
                                                              near(matched[2], 0.100, 1e-9));
    C.h = 0;
    check("no DFE leaves 40 mV", near(equalised_openings(C, held, sent, 0.010)[1], 0.040, 1e-9));
    C.h = -256;
    check("DFE of the wrong sign closes the eye", near(equalised_openings(C, held, sent, 0.010)[1], -0.020, 1e-9));
    C.main = 128;
    C.h = 128;
    check("margin referred back by the main tap", near(equalised_openings(C, held, sent, 0.010)[1], 0.100, 1e-9));
}

// Set every pulse record to one cursor of the given peak, flat from 150 to 250 ps
void set_single_cursor(Params& params, double peak) {
    for (auto& record : params.pulse) {
        for (int i = 0; i < 400; ++i) {
            double t = i * 1e-12;
            record[i] = t <= 110e-12 || t >= 290e-12 ? 0.0
                        : t < 150e-12                ? peak * (t - 110e-12) / 40e-12
                        : t <= 250e-12               ? peak
                                                     : peak * (290e-12 - t) / 40e-12;
        }
    }
}

void test_receiver() {
    // a single cursor of 130 mV at 200 ps, so held values are the levels scaled
    Params params = ideal_params();
    set_single_cursor(params, 0.13);
    params.levels = {-0.4, -0.4 * 50 / 130, 0.4 * 50 / 130, 0.4};
    Receiver rx(params, "unit", 1);
    rx.set_noise(false);
    rx.set_phase(200e-12);
    bool levels_right = true;
    for (long n = 0; n < 40; ++n) {
        double expected = params.levels[rx.symbol(n)] * 0.13 / 0.4;
        levels_right = levels_right && near(rx.held(n), expected, 1e-12);
    }
    check("held values are the scaled levels", levels_right);
    int x[16];
    rx.next_word_x(x);
    const int expected_x[4] = {-13, -5, 5, 13};
    bool codes_right = true;
    for (int i = 0; i < 16; ++i) codes_right = codes_right && x[i] == expected_x[rx.symbol(i)];
    check("noiseless codes of the levels", codes_right);

    // a 20 mV error on sub-ADC 1 moves its codes by two, and an offset trim of +16 undoes it
    rx.set_error(1, 0.020, 1.0);
    rx.next_word_x(x);
    check("injected offset raises sub-ADC 1 only", x[1] == std::min(15, expected_x[rx.symbol(17)] + 2) &&
                                                       x[0] == expected_x[rx.symbol(16)]);
    rx.set_trims(1, 16, 64);
    rx.next_word_x(x);
    check("offset trim takes it back", x[1] == expected_x[rx.symbol(33)]);

    // Peak distortion: 4.75 sigma of 3.158 mV is 15 mV, so level 3 reads 110 mV and level 2
    // 70 mV. c_main 256 puts the slicer at 80 mV, 20 mV from the eye's edge at 70 mV.
    params.noise_front = 15e-3 / 4.75;
    Taps C;
    Trims trims;
    MarginSettings noisy;
    auto result = peak_distortion(params, C, trims, 0, 200e-12, 0, noisy, 6, 0.010);
    check("peak-distortion openings 40, 60, 40 mV between the levels",
          near(result.level_openings[0], 0.040, 1e-9) && near(result.level_openings[1], 0.060, 1e-9) &&
              near(result.level_openings[2], 0.040, 1e-9));
    check("peak-distortion openings 20, 60, 20 mV about the slicer", near(result.openings[0], 0.020, 1e-9) &&
                                                                        near(result.openings[1], 0.060, 1e-9) &&
                                                                        near(result.openings[2], 0.020, 1e-9));
    check("no tail outside the span", near(result.tail, 0.0, 1e-15));
    MarginSettings noiseless;
    noiseless.Q = 0;
    auto quiet = peak_distortion(params, C, trims, 0, 200e-12, 0, noiseless, 6, 0.010);
    check("noiseless openings 80 and 100 mV between the levels",
          near(quiet.level_openings[1], 0.100, 1e-9) && near(quiet.level_openings[2], 0.080, 1e-9));
    check("noiseless openings 100 and 60 mV about the slicer",
          near(quiet.openings[1], 0.100, 1e-9) && near(quiet.openings[2], 0.060, 1e-9));
}

void test_slicer() {
    // the slicer of each eye, as the logic decides on a word of z set by c_dc alone
    bool decided = true;
    for (int level = 0; level < 3; ++level) {
        for (int side = 0; side < 2; ++side) {
            Logic logic;
            logic.write(address::control, control::override_taps);
            logic.write(address::c_main, 0);
            logic.write(address::c_dc, static_cast<int>(slicer(level)) - 1 + side);
            int x[word_symbols] = {};
            Word word = logic.process_word(x, 0);
            decided = decided && word.a[0] == level + side;
        }
    }
    check("slicers at -2048, 0 and 2048 where the logic decides", decided);

    // Levels at 28 and 64 mV read x = 3 and 7 without noise. 8 mV of noise takes level 3 down
    // to x = 5, which c_main 409 puts 3 below the slicer, so the eye between the levels is
    // 20 mV wide and the one about the slicer is closed.
    Params params = ideal_params();
    set_single_cursor(params, 0.064);
    params.levels = {-0.4, -0.4 * 28 / 64, 0.4 * 28 / 64, 0.4};
    params.noise_front = 8e-3 / 4.75;
    Trims trims;
    Taps C;
    C.main = 409;
    MarginSettings noisy;
    auto below = peak_distortion(params, C, trims, 0, 200e-12, 0, noisy, 6, 0.010);
    check("eye of x = 3 and 5 is 20 mV between the levels", near(below.level_openings[2], 0.020, 1e-9));
    check("x = 5 under the slicer at c_main 409 closes the eye", near(below.openings[2], -2 * 3 * 0.010 / 409, 1e-9));
    C.main = 410;
    auto above = peak_distortion(params, C, trims, 0, 200e-12, 0, noisy, 6, 0.010);
    check("x = 5 over the slicer at c_main 410 leaves 2 above it", near(above.openings[2], 2 * 2 * 0.010 / 410, 1e-9));
    MarginSettings noiseless;
    noiseless.Q = 0;
    C.main = 409;
    auto quiet = peak_distortion(params, C, trims, 0, 200e-12, 0, noiseless, 6, 0.010);
    check("noiseless x = 7 lies 815 over the slicer", near(quiet.openings[2], 2 * 815 * 0.010 / 409, 1e-9));

    // the nearer edge wins whichever side it is on: c_dc of +300 or -300 moves the middle eye
    // (x = -3 and 3, z = -1227 and 1227) 927 from one edge and 1527 from the other
    for (int dc : {300, -300}) {
        C.dc = dc;
        auto moved = peak_distortion(params, C, trims, 0, 200e-12, 0, noiseless, 6, 0.010);
        check("middle eye with c_dc " + std::to_string(dc) + " is twice the nearer edge",
              near(moved.openings[1], 2 * 927 * 0.010 / 409, 1e-9) &&
                  near(moved.level_openings[1], 2 * 1227 * 0.010 / 409, 1e-9));
    }
}

// Triangle of 100 mV at 200 ps, 150 ps to either side, and a transfer that compresses to half
// its slope past 100 mV and holds at -105 and 110 mV
double triangle(double t) {
    double distance = std::abs(t - 200e-12);
    return distance >= 150e-12 ? 0.0 : 0.1 * (1 - distance / 150e-12);
}

double compressed(double input) {
    if (input <= -0.12) return -0.105;
    if (input < -0.1) return -0.1 + 0.25 * (input + 0.1);
    if (input <= 0.1) return input;
    if (input < 0.12) return 0.1 + 0.5 * (input - 0.1);
    return 0.11;
}

Params clocked_params() {
    Params params = ideal_params();
    params.levels = {-0.4, -0.4 / 3, 0.4 / 3, 0.4};
    for (auto& record : params.pulse) {
        for (int i = 0; i < 400; ++i) record[i] = triangle(i * 1e-12);
    }
    params.transfer_u = {-0.12, -0.1, 0.1, 0.12};
    params.transfer_y = {-0.105, -0.1, 0.1, 0.11};
    params.jitter = 1e-12;
    // code 0 without memory, code 1 with it
    params.clocked[0] = {10e-12, 0.9, 0.0, 0.0, 0.003, 0.004};
    params.clocked[1] = {10e-12, 0.9, 0.05, -0.03, 0.003, 0.004};
    return params;
}

// Transfer input of symbol n worked out here from the triangle, sampled 10 ps after 200 ps
double hand_input(const Params& params, const Receiver& rx, long n, double earlier3, double earlier4) {
    const ClockedTerms& terms = params.clocked[rx.peak()];
    double u = 0;
    for (int k = -1; k <= 1; ++k) u += params.levels[rx.symbol(n - k)] / 0.4 * triangle(210e-12 + k * 125e-12);
    double step = (params.levels[rx.symbol(n)] - params.levels[rx.symbol(n - 1)]) / 0.4;
    return 0.9 * u + 0.003 * step * std::abs(step) + 0.004 + terms.memory3 * earlier3 + terms.memory4 * earlier4;
}

void test_clocked_budget() {
    Params params = clocked_params();
    Taps C;
    Trims trims;
    MarginSettings settings;
    settings.Q = 0;
    settings.quantise = false;

    for (int code = 0; code < 2; ++code) {
        std::string name = code == 0 ? "without memory" : "with memory";
        Receiver rx(params, "unit", 1);
        rx.set_noise(false);
        rx.set_phase(200e-12);
        rx.set_peak(code);

        // simulation against the equation worked out by hand
        bool simulated = true;
        for (long n = 0; n < prbs7_period; ++n) {
            double expected = compressed(hand_input(params, rx, n, rx.held(n - 3), rx.held(n - 4)));
            simulated = simulated && near(rx.held(n), expected, 1e-12);
        }
        check("simulated held values follow the clocked equation, " + name, simulated);

        // every pattern that the budget enumerates, by its symbols
        std::map<std::vector<int>, HeldPattern> patterns;
        int first = 0;
        settings.watch = [&](const HeldPattern& pattern) {
            patterns[pattern.symbols] = pattern;
            first = pattern.first;
        };
        auto result = peak_distortion(params, C, trims, code, 200e-12, 0, settings, 5, 0.010);
        settings.watch = nullptr;
        check("budget enumerates n-2 to n+2 with no tail, " + name,
              first == -2 && patterns.size() == 1024 && near(result.tail, 0.0, 1e-15));

        // the budget's held values for each symbol of the PRBS7 period
        bool same = true, inside = true, bounds = true;
        double widest = 0;
        for (long n = 0; n < prbs7_period; ++n) {
            std::vector<int> symbols;
            for (int position = -2; position <= 2; ++position) symbols.push_back(rx.symbol(n + position));
            const HeldPattern& pattern = patterns.at(symbols);
            for (int sample = 0; sample < 3; ++sample) {
                double held = rx.held(n + sample - 1);
                if (code == 0) {
                    same = same && near(pattern.low[sample], held, 1e-12) && near(pattern.high[sample], held, 1e-12);
                } else {
                    inside = inside && pattern.low[sample] <= held + 1e-12 && held <= pattern.high[sample] + 1e-12;
                    widest = std::max(widest, pattern.high[sample] - pattern.low[sample]);
                }
            }
            if (code == 1) {
                // memory3 = 0.05 takes the low end of -105 to 110 mV, memory4 = -0.03 the high end
                double middle = hand_input(params, rx, n, 0, 0);
                bounds = bounds && near(pattern.low[1], compressed(middle - 0.05 * 0.105 - 0.03 * 0.11), 1e-12) &&
                         near(pattern.high[1], compressed(middle + 0.05 * 0.11 + 0.03 * 0.105), 1e-12);
            }
        }
        if (code == 0) {
            check("budget held values equal the simulation's for every pattern of the period", same);

            // a(n-1) = 0, a(n) = 3, a(n+1) = 3: 0.9 x 106.67 mV + 12 mV slew + 4 mV is 112 mV, 106 mV held
            const HeldPattern& rising = patterns.at({1, 0, 3, 3, 2});
            check("budget held value of a rising full-swing step is 106 mV",
                  near(rising.low[1], 0.106, 1e-12) && near(rising.high[1], 0.106, 1e-12));

            // jitter of 1 ps on a slope of 2 V/ns through the gain of 0.9
            check("largest jitter sigma is 1.8 mV at the held value", near(result.sigma_jitter, 0.0018, 1e-12));
        } else {
            check("earlier held values bounded to -105 and 110 mV",
                  near(result.earlier_low, -0.105, 1e-12) && near(result.earlier_high, 0.110, 1e-12));
            check("simulated held values lie within the budget's bounds", inside && widest > 0.005);
            check("memory bounds worked out by hand", bounds);
        }
    }

    // each clocked term removed
    Params none = without_term(without_term(without_term(without_term(params, 1, ClockedTerm::gain), 1,
                                                                      ClockedTerm::slew),
                                                         1, ClockedTerm::memory),
                               1, ClockedTerm::offset);
    const ClockedTerms& left = none.clocked[1];
    check("removed terms leave unit gain and a linear transfer",
          left.gain == 1 && left.slew == 0 && left.memory3 == 0 && left.memory4 == 0 && left.offset == 0 &&
              near(transfer(none, 0.5), 0.5) && near(left.shift, 10e-12) && near(none.clocked[0].gain, 0.9));
}

void test_pulse_figures() {
    // cursor of 100 mV at 300 ps, -5 mV one UI before it and 10 mV two UI after it
    Params params = ideal_params();
    params.pulse_step = 1e-12;
    for (auto& record : params.pulse) record.assign(1900, 0.0);
    params.pulse[0][175] = -0.005;
    params.pulse[0][300] = 0.100;
    params.pulse[0][550] = 0.010;
    params.pulse[1] = params.pulse[0];
    for (double& value : params.pulse[1]) value *= 2;
    params.pulse[2] = params.pulse[0];
    for (double& value : params.pulse[2]) value = -value;
    params.pulse[3] = params.pulse[0];
    params.pulse[3].resize(1500);

    PulseFigures known = pulse_figures(params, 0, 300e-12);
    check("pulse cursor 100 mV", near(known.cursor, 0.100, 1e-12));
    check("pulse ISI sums the magnitudes, 15 mV", near(known.isi, 0.015, 1e-12));
    PulseFigures doubled = pulse_figures(params, 1, 300e-12);
    check("doubled pulse doubles cursor and ISI", near(doubled.cursor, 0.200, 1e-12) && near(doubled.isi, 0.030, 1e-12));
    PulseFigures late = pulse_figures(params, 0, 550e-12);
    check("two UI late takes the post-cursor as h0", near(late.cursor, 0.010, 1e-12) && near(late.isi, 0.100, 1e-12));
    check("negative cursor one UI early refused", throws([&] { pulse_figures(params, 0, 175e-12); }));
    check("inverted pulse refused", throws([&] { pulse_figures(params, 2, 300e-12); }));
    check("record ending before cursor 10 refused", throws([&] { pulse_figures(params, 3, 300e-12); }));
    check("record starting after cursor -2 refused", throws([&] { pulse_figures(params, 0, 200e-12); }));
}

void test_trim_wander() {
    TrimWander rising, falling, empty;
    for (int code : {4, 4, 4, 6}) rising.add(code);
    for (int code : {6, 4, 4, 4}) falling.add(code);
    check("wander above the mean", near(rising.mean(), 4.5) && near(rising.distance(), 1.5));
    check("wander in the other order", near(falling.distance(), 1.5) && falling.low() == 4 && falling.high() == 6);
    TrimWander below;
    for (int code : {-3, 0, 0, 0, 0}) below.add(code);
    check("wander below the mean", near(below.distance(), 2.4));
    TrimWander still;
    for (int i = 0; i < 100; ++i) still.add(-7);
    check("still trim has no wander", near(still.distance(), 0.0));
    check("no codes watched refused", throws([&] { empty.distance(); }));
}

void test_prbs7() {
    auto symbols = prbs7_symbols(1);
    // the lane's stimulus gives 0 0 1 3 0 1 1 0 1 2 from seed 1
    const int expected[10] = {0, 0, 1, 3, 0, 1, 1, 0, 1, 2};
    bool same = true;
    for (int n = 0; n < 10; ++n) same = same && symbols[n] == expected[n];
    check("first symbols of seed 1", same);
    check("bad seed refused", throws([] { prbs7_symbols(0); }));
}

}  // namespace

int main() {
    std::printf("unit_test: quantiser and trims\n");
    test_quantiser();
    test_lines();
    std::printf("unit_test: capture\n");
    test_capture();
    std::printf("unit_test: equaliser\n");
    test_equaliser();
    std::printf("unit_test: PRBS checker\n");
    test_prbs_checker();
    std::printf("unit_test: sequencer\n");
    test_sequencer();
    std::printf("unit_test: peaking search\n");
    test_peaking_search();
    std::printf("unit_test: eyes and margins\n");
    test_eyes();
    std::printf("unit_test: receiver and peak distortion\n");
    test_receiver();
    test_slicer();
    test_prbs7();
    std::printf("unit_test: clocked held values in the budget\n");
    test_clocked_budget();
    std::printf("unit_test: pulse figures and trim wander\n");
    test_pulse_figures();
    test_trim_wander();
    std::printf("unit_test: %d passed, %d failed\n", passed, failed);
    return failed > 0;
}
