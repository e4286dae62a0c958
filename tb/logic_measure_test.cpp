// Logic bench figure tests
#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>
#include <utility>

#include "logic_measure.hpp"

using namespace seaglass;
using namespace logic_bench;

namespace {

int passed = 0;
int failed = 0;

void check(const std::string& name, bool ok) {
    std::printf("%s  %s\n", ok ? "pass" : "FAIL", name.c_str());
    ++(ok ? passed : failed);
}

bool near(double value, double target, double tolerance) { return std::abs(value - target) <= tolerance; }

// true when reading the list throws
bool refused(const std::string& path, const std::string& text) {
    std::ofstream(path) << text;
    try {
        read_cases(path);
    } catch (const std::runtime_error&) {
        return true;
    }
    return false;
}

// true when reading a stored list throws, with the message naming the setting
bool refused_file(const std::string& path, const std::string& named) {
    try {
        read_cases(path);
    } catch (const std::runtime_error& error) {
        return std::string(error.what()).find(named) != std::string::npos;
    }
    return false;
}

// receiver with every sub-ADC's own offset and gain taken out by the error terms
Receiver centred(const Params& params) {
    Receiver rx(params, "test", 1);
    Fit own = threshold_fit(rx);
    for (int k = 0; k < 4; ++k) rx.set_error(k, 0.0, 1.0 / own.gain[k]);
    Fit scaled = threshold_fit(rx);
    for (int k = 0; k < 4; ++k) rx.set_error(k, -scaled.offset_mv[k] * 1e-3 * rx.error_gain(k), rx.error_gain(k));
    return rx;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: %s PARAMS SCRATCH\n", argv[0]);
        return 2;
    }
    Params params = read_params(argv[1]);
    std::string scratch = argv[2];
    std::string params_path = argv[1];
    std::string cases = params_path.substr(0, params_path.find_last_of('/') + 1);

    // move thresholds by a known amount, both signs
    {
        Params moved = params;
        for (int j = 1; j <= comparators; ++j) {
            moved.thresholds[1][j - 1] = ((j - 8) * 0.020 + 0.005) * moved.adc_gain[1];
            moved.thresholds[2][j - 1] = ((j - 8) * 0.020 - 0.007) * moved.adc_gain[2];
        }
        for (auto& weights : moved.element[1]) weights.fill(0.0);
        for (auto& weights : moved.element[2]) weights.fill(0.0);
        check("thresholds 5 mV high give an own offset of -5 mV", near(own_offset_mv(moved, 1), -5.0, 1e-6));
        check("thresholds 7 mV low give an own offset of +7 mV", near(own_offset_mv(moved, 2), 7.0, 1e-6));
    }

    // follow an offset error through the threshold fit
    {
        Receiver rx(params, "test", 1);
        Fit before = threshold_fit(rx);
        rx.set_error(3, 0.010, 1.0);
        Fit after = threshold_fit(rx);
        check("threshold fit moves by +10 mV with a +10 mV error",
              near(after.offset_mv[3] - before.offset_mv[3], 10.0, 1e-6));
    }

    // follow offset errors of either sign through the level fit
    {
        Receiver base = centred(params);
        Fit before = level_fit(base);
        check("centred sub-ADCs leave under 2 mV of offset residual", before.offset_residual_mv < 2.0);
        check("centred sub-ADCs leave under 1.5 % of gain mismatch", before.gain_mismatch_pct < 1.5);

        Receiver up = centred(params);
        up.set_error(1, up.error_offset(1) + 0.010, up.error_gain(1));
        check("level fit moves by +10 mV with a +10 mV error",
              near(level_fit(up).offset_mv[1] - before.offset_mv[1], 10.0, 1.5));
        Receiver down = centred(params);
        down.set_error(2, down.error_offset(2) - 0.010, down.error_gain(2));
        check("level fit moves by -10 mV with a -10 mV error",
              near(level_fit(down).offset_mv[2] - before.offset_mv[2], -10.0, 1.5));

        // find the worst sub-ADC wherever it sits. The 4-bit codes make a level fit read a 10 %
        // gain error as about 12 %.
        for (int k : {0, 3}) {
            Receiver one = centred(params);
            one.set_error(k, one.error_offset(k) + 0.020, one.error_gain(k));
            check("offset residual near 15 mV with sub-ADC " + std::to_string(k) + " 20 mV off",
                  near(level_fit(one).offset_residual_mv, 15.0, 2.0));
            Receiver wide = centred(params);
            wide.set_error(k, wide.error_offset(k), wide.error_gain(k) * 1.1);
            Fit fit = level_fit(wide);
            check("gain of sub-ADC " + std::to_string(k) + " up by 10 % with a gain of 1.1",
                  near(fit.gain[k] / before.gain[k], 1.1, 0.035));
            check("gain mismatch near 8.5 % with sub-ADC " + std::to_string(k) + " 10 % high",
                  near(fit.gain_mismatch_pct, 8.5, 2.5));
        }
    }

    // move the best peaking code by swapping pulse records
    {
        PeakJudgement judgement = judge_peaking(params);
        check("model prefers peaking code 3 of the tt records", judgement.by_error == 3);
        Params swapped = params;
        std::swap(swapped.pulse[0], swapped.pulse[3]);
        check("model prefers code 0 with the records of 0 and 3 swapped", judge_peaking(swapped).by_error == 0);
        check("normalised errors fall from code 0 to code 2",
              judgement.error[0] > judgement.error[1] && judgement.error[1] > judgement.error[2]);
    }

    // read a good case list, then garbled ones
    {
        std::string path = scratch + "/cases.txt";
        std::ofstream(path) << "# comment\n\nalpha seed=ash offset=2:-30.5 gain=3:0.9 timeout=4 expect=timeout\n"
                               "beta flagged=0010 residual converge=65536 hold=1000 words=900 peak=model\n";
        auto cases = read_cases(path);
        check("two cases read", cases.size() == 2);
        if (cases.size() == 2) {
            const Case& alpha = cases[0];
            const Case& beta = cases[1];
            check("settings of the first case",
                  alpha.name == "alpha" && alpha.seed == "ash" && alpha.offset_mv.at(2) == -30.5 &&
                      alpha.gain_factor.at(3) == 0.9 && alpha.timeout == 4 && alpha.expect == "timeout");
            check("settings of the second case",
                  beta.seed == "beta" && beta.flagged == "0010" && beta.residual && beta.converge == 65536 &&
                      beta.hold_symbols == 1000 && beta.word_limit == 900 && beta.peak_model);
        }
        check("unknown setting refused", refused(path, "alpha colour=blue\n"));
        check("garbled number refused", refused(path, "alpha offset=2:3O\n"));
        check("sub-ADC 4 refused", refused(path, "alpha offset=4:10\n"));
        check("short flag pattern refused", refused(path, "alpha flagged=001\n"));
        check("empty list refused", refused(path, "# nothing\n"));
        bool missing = false;
        try {
            read_cases(scratch + "/no_such_list.txt");
        } catch (const std::runtime_error&) {
            missing = true;
        }
        check("missing list refused", missing);
    }

    // refuse settings beyond any physical range before a case runs, and keep the bench's own list
    {
        check("offset of 1e6 mV refused", refused_file(cases + "logic_cases_far_offset.txt", "full scale"));
        check("gain factor of 50 refused", refused_file(cases + "logic_cases_far_gain.txt", "outside 0.5 to 2"));
        check("offset of -161 mV refused", refused_file(cases + "logic_cases_past_offset.txt", "full scale"));
        check("gain factor of 0.49 refused", refused_file(cases + "logic_cases_past_gain.txt", "outside 0.5 to 2"));
        check("front end gain of 2.01 refused",
              refused_file(cases + "logic_cases_past_front.txt", "front_gain 2.010000 is outside"));
        check("second offset on one sub-ADC refused",
              refused_file(cases + "logic_cases_repeated.txt", "cannot read 'offset=2:20'"));
        auto edges = read_cases(cases + "logic_cases_edges.txt");
        check("offsets of -160 and +160 mV and gains of 0.5 and 2 read",
              edges.size() == 2 && edges[0].offset_mv.at(0) == -160 && edges[0].offset_mv.at(1) == 160 &&
                  edges[0].gain_factor.at(2) == 0.5 && edges[0].gain_factor.at(3) == 2 &&
                  edges[1].front_gain == 0.5);
        check("kick within a hold too short refused",
              refused_file(cases + "logic_cases_kick_short.txt", "needs a hold of more than 262144"));
        check("kick of 1.5 codes refused", refused_file(cases + "logic_cases_kick_half.txt", "kick_gain '2:1.5'"));
        auto bench_cases = read_cases(cases + "../../tb/logic_cases.txt");
        check("the logic bench's 17 cases read", bench_cases.size() == 17);
        check("the kick cases read", bench_cases[11].kick_offset.at(1) == 3 && bench_cases[11].kick_offset.at(3) == -3 &&
                                         bench_cases[13].kick_gain.at(1) == 6 && bench_cases[13].kick_gain.at(2) == -6);
        check("the gain kicks are the listed misses, the offset kick is not",
              !bench_cases[11].miss && bench_cases[12].miss && bench_cases[13].miss);
        check("the swapped pair cases read", bench_cases[15].swap == "0123" && bench_cases[15].decode == "inverted" &&
                                                  bench_cases[16].swap == "2" && bench_cases[16].decode == "flag" &&
                                                  bench_cases[0].decode == "normal");
        check("the gain spread case runs on after lock", bench_cases[14].after_symbols == 262144 &&
                                                             bench_cases[14].hold_symbols == 0 && bench_cases[14].residual);
        check("miss with a value refused", refused_file(cases + "logic_cases_miss_value.txt", "cannot read 'miss=yes'"));
    }

    // convergence of the trims on a known trace: sub-ADC 1's offset is -2 up to symbol 20 and 3
    // from symbol 40, and sub-ADC 2's gain dithers between 60 and 61
    {
        auto trace = [](int offset_at_30, int gain_at_30, int gain_at_70) {
            std::vector<TrimSample> samples;
            for (long symbols = 10; symbols <= 100; symbols += 10) {
                TrimSample sample{symbols, Trims()};
                sample.trims.offset[1] = symbols <= 20 ? -2 : symbols == 30 ? offset_at_30 : 3;
                sample.trims.gain[2] = symbols == 30 ? gain_at_30 : symbols == 70 ? gain_at_70 : 60 + symbols % 20 / 10;
                samples.push_back(sample);
            }
            return samples;
        };
        check("an offset outside its band up to symbol 30 converges at 40", trim_convergence(trace(-2, 61, 61), 100) == 40);
        check("one code below the band is within it", trim_convergence(trace(2, 61, 61), 100) == 30);
        check("two codes below the band are not", trim_convergence(trace(1, 61, 61), 100) == 40);
        check("a gain two codes below its band at symbol 30 converges at 40", trim_convergence(trace(2, 57, 61), 100) == 40);
        check("the gain's dither down to 58 in the second half widens its band", trim_convergence(trace(2, 57, 58), 100) == 30);
        std::vector<TrimSample> late = trace(2, 61, 61);
        late[3].trims.gain[3] = 70;
        check("the last trim outside sets the convergence, whichever trim it is", trim_convergence(late, 100) == 50);
        check("samples past the run are left out", [&] {
            std::vector<TrimSample> longer = trace(-2, 61, 61);
            longer.push_back({110, Trims()});
            return trim_convergence(longer, 100) == 40;
        }());
        auto refused_trace = [](const std::vector<TrimSample>& samples, long run) {
            try {
                trim_convergence(samples, run);
            } catch (const std::runtime_error&) {
                return true;
            }
            return false;
        };
        check("a trace that ends before the run is refused", refused_trace(trace(-2, 61, 61), 200));
        std::vector<TrimSample> swapped = trace(-2, 61, 61);
        std::swap(swapped[3], swapped[4]);
        check("samples out of order are refused", refused_trace(swapped, 100));
        check("no samples are refused", refused_trace({}, 100));
    }

    std::printf("logic_measure: %d passed, %d failed\n", passed, failed);
    return failed > 0;
}
