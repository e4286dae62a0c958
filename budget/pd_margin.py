#!/usr/bin/env python3
# Peak-distortion margin budget

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class BudgetError(Exception):
    pass


def progress(text):
    print("pd_margin: " + text, flush=True)


def parse_figures(text):
    """Return the name = number lines of a model run as a dict of floats."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BudgetError("model printed '%s' for %s" % (value, name))
        if not math.isfinite(number):
            raise BudgetError("model printed '%s' for %s" % (value, name))
        figures[name] = number
    return figures


def run_model(model, arguments):
    command = [model] + arguments
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BudgetError("cannot run %s: %s" % (model, error))
    if result.returncode != 0:
        raise BudgetError("%s failed (%d): %s" % (" ".join(command), result.returncode, result.stderr.strip()))
    return result.stdout


def required(figures, name, command):
    if name not in figures:
        raise BudgetError("%s printed no %s" % (command, name))
    return figures[name]


def worst(results):
    """Smallest margin of tuples that begin with the margin; the first one wins a tie."""
    if not results:
        raise BudgetError("no margin to take the worst of")
    best = results[0]
    for entry in results[1:]:
        if entry[0] < best[0]:
            best = entry
    return best


def first_closed(margin_at, low, high, step):
    """Smallest Q within step at which margin_at(Q) is zero or less, given that it is closed at high
    and open at low (low = 0 is checked, since an eye can be shut with no noise at all)."""
    if low == 0.0 and margin_at(0.0) <= 0:
        return 0.0
    while high - low > step:
        middle = 0.5 * (low + high)
        if margin_at(middle) > 0:
            low = middle
        else:
            high = middle
    return high


def close_q(margin_at, cases, start, step=0.01, cap=64.0):
    """Noise factor at which the worst of the cases first closes, within step.

    margin_at(case, q) is one case's opening at noise factor q, and cases come worst first at
    start, so the cases after the first need only one run each unless they close sooner."""
    if not cases:
        raise BudgetError("no eye to close")
    closed = None
    for case in cases:
        if closed is None:
            low, high = 0.0, start
            while margin_at(case, high) > 0:
                if high >= cap:
                    raise BudgetError("%s still open at Q = %g" % (case, cap))
                low, high = high, min(2.0 * high, cap)
        elif margin_at(case, closed) > 0:
            continue
        else:
            low, high = 0.0, closed
        closed = first_closed(lambda q: margin_at(case, q), low, high, step)
    return closed


def read_noise(path):
    """Noise and jitter records of the parameter file, for the statement printed with the margin."""
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2 and fields[0] in ("noise_front", "noise_comparator", "jitter"):
                try:
                    values[fields[0]] = float(fields[1])
                except ValueError:
                    raise BudgetError("%s: %s '%s' is not a number" % (path, fields[0], fields[1]))
    for name in ("noise_front", "noise_comparator", "jitter"):
        if name not in values:
            raise BudgetError("%s has no %s record" % (path, name))
    return values


def margin_command(arguments, codes, offset, adc, q):
    return ["margin", arguments.params, "--codes", codes, "--offset", repr(offset), "--adc", str(adc),
            "--q", repr(q), "--span", str(arguments.span)]


TERMS = ("eye_level", "centre_mv", "pd_cursors_mv", "pd_tail_mv", "pd_memory_mv", "pd_slicer_mv", "open_mv",
         "sigma_front_mv", "sigma_comparator_mv", "sigma_jitter_mv", "sigma_mv", "q_sigma_mv", "open_noise_mv",
         "quantised_noiseless_mv", "quantised_mv", "open_without_gain_mv", "open_without_slew_mv",
         "open_without_memory_mv", "open_without_offset_mv", "quantised_without_gain_mv",
         "quantised_without_slew_mv", "quantised_without_memory_mv", "quantised_without_offset_mv", "gain_outer",
         "slew_full_mv", "memory_bound_mv", "offset_left_mv")


def budget_name(name):
    """Name of a term among the budget's figures."""
    return name if name.startswith("pd_") else "pd_" + name


def terms_lines(terms):
    """Progress lines that state the terms of the worst eye."""
    t = terms
    level = int(t["eye_level"])
    return [
        "worst eye between levels %d and %d: centres %.2f mV apart, less %.2f mV of enumerated cursors, %.2f mV of "
        "tail, %.2f mV of memory and %.2f mV for the slicer off the eye's centre, leave %.2f mV about the slicer "
        "without noise ahead of the quantiser"
        % (level, level + 1, t["centre_mv"], t["pd_cursors_mv"], t["pd_tail_mv"], t["pd_memory_mv"],
           t["pd_slicer_mv"], t["open_mv"]),
        "Q x sigma %.2f mV, sigma %.3f mV from the front end %.3f, the comparators %.3f and jitter on the slope "
        "%.3f mV, leaves %.2f mV ahead of the quantiser"
        % (t["q_sigma_mv"], t["sigma_mv"], t["sigma_front_mv"], t["sigma_comparator_mv"], t["sigma_jitter_mv"],
           t["open_noise_mv"]),
        "quantised opening %.2f mV with the noise and %.2f mV without it"
        % (t["quantised_mv"], t["quantised_noiseless_mv"]),
        "opening without noise with each clocked term removed: gain with compression %.2f, slew %.2f, memory %.2f "
        "and offset %.2f mV"
        % (t["open_without_gain_mv"], t["open_without_slew_mv"], t["open_without_memory_mv"],
           t["open_without_offset_mv"]),
        "quantised opening with the noise with each clocked term removed: gain with compression %.2f, slew %.2f, "
        "memory %.2f and offset %.2f mV"
        % (t["quantised_without_gain_mv"], t["quantised_without_slew_mv"], t["quantised_without_memory_mv"],
           t["quantised_without_offset_mv"]),
        "clocked gain %.4f at the outer level with compression, slew %.2f mV on a rising full-swing step, memory "
        "bound %.2f mV, offset left after the trims %.2f mV"
        % (t["gain_outer"], t["slew_full_mv"], t["memory_bound_mv"], t["offset_left_mv"]),
    ]


def worst_terms(arguments, codes, offset, adc, margin):
    """Terms of the worst eye from the model, checked against the margin they explain."""
    command = margin_command(arguments, codes, offset, adc, arguments.q) + ["--terms"]
    figures = parse_figures(run_model(arguments.model, command))
    terms = {name: required(figures, name, "rx_model margin --terms") for name in TERMS}
    if abs(terms["quantised_mv"] - margin) > 0.01:
        raise BudgetError("the worst eye's terms give %.3f mV against the margin of %.3f mV"
                          % (terms["quantised_mv"], margin))
    return terms


def main(argv):
    parser = argparse.ArgumentParser(description="Peak-distortion margin of the worst eye after FFE and DFE")
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--codes", action="append",
                        help="codes from rx_model train, repeated for several trainings (trained here when left out)")
    parser.add_argument("--model", default=os.path.join(ROOT, "model", "rx_model"))
    parser.add_argument("--q", type=float, default=4.75)
    parser.add_argument("--span", type=int, default=10, help="symbols enumerated around each decision")
    parser.add_argument("--offsets", default="-0.1,0.1", help="sampling offsets in UI")
    parser.add_argument("--close-q", action="store_true",
                        help="also find the noise factor at which the worst eye closes, at the worst codes")
    arguments = parser.parse_args(argv)

    try:
        offsets = [float(text) for text in arguments.offsets.split(",")]
    except ValueError:
        raise BudgetError("--offsets '%s' is not a list of numbers" % arguments.offsets)
    if not os.path.isfile(arguments.params):
        raise BudgetError("no parameter file %s" % arguments.params)
    noise = read_noise(arguments.params)

    # train on the model when no codes are given
    codes_files = arguments.codes or []
    scratch = None
    if not codes_files:
        progress("training on the model")
        text = run_model(arguments.model, ["train", arguments.params])
        scratch = tempfile.NamedTemporaryFile("w", suffix=".codes", delete=False)
        scratch.write(text)
        scratch.close()
        codes_files = [scratch.name]
    for codes in codes_files:
        if not os.path.isfile(codes):
            raise BudgetError("no codes file %s" % codes)

    # run every sub-ADC at every offset with each set of codes
    results = []
    sigma_low = math.inf
    sigma_high = 0.0
    try:
        for codes in codes_files:
            name = os.path.basename(codes)
            for offset in offsets:
                for adc in range(4):
                    command = margin_command(arguments, codes, offset, adc, arguments.q)
                    figures = parse_figures(run_model(arguments.model, command))
                    margin = required(figures, "margin_mv", "rx_model margin")
                    sigma_low = min(sigma_low, required(figures, "sigma_min_mv", "rx_model margin"))
                    sigma_high = max(sigma_high, required(figures, "sigma_max_mv", "rx_model margin"))
                    tail = required(figures, "tail_mv", "rx_model margin")
                    progress("%s, sub-ADC %d at %+.2f UI: %.2f mV (tail bound %.2f mV)"
                             % (name, adc, offset, margin, tail))
                    results.append((margin, "%s, sub-ADC %d at %+.2f UI" % (name, adc, offset),
                                    (codes, offset, adc)))

        # state the noise assumed
        margin, where, (worst_codes, worst_offset, worst_adc) = worst(results)
        estimate = 0.5 * math.erfc(arguments.q / math.sqrt(2.0))
        progress("noise %.2f mV rms at the T/H output, comparator %.2f mV rms, jitter %.2f ps rms"
                 % (noise["noise_front"] * 1e3, noise["noise_comparator"] * 1e3, noise["jitter"] * 1e12))
        progress("sigma %.2f to %.2f mV with the jitter on each pattern's slope, every sample moved by %.2f sigma"
                 % (sigma_low, sigma_high, arguments.q))
        progress("error ratio estimate %.1e at each eye edge, Gaussian noise assumed" % estimate)
        progress("worst eye: %s" % where)
        print("pd_margin_mv = %.2f" % margin, flush=True)

        # state what makes up the worst eye
        terms = worst_terms(arguments, worst_codes, worst_offset, worst_adc, margin)
        for line in terms_lines(terms):
            progress(line)
        for name in TERMS:
            if name != "quantised_mv":
                print("%s = %.4g" % (budget_name(name), terms[name]), flush=True)

        # raise the noise at the worst codes until an eye closes
        if arguments.close_q:
            cases = sorted([entry for entry in results if entry[2][0] == worst_codes], key=lambda entry: entry[0])
            labels = {entry[2]: entry[1] for entry in cases}

            def margin_at(case, q):
                codes, offset, adc = case
                figures = parse_figures(run_model(arguments.model, margin_command(arguments, codes, offset, adc, q)))
                return required(figures, "margin_mv", "rx_model margin")

            found = close_q(margin_at, [entry[2] for entry in cases], arguments.q)
            progress("at the codes of %s an eye first closes at Q = %.2f, within 0.01"
                     % (os.path.basename(worst_codes), found))
            print("pd_margin_close_q = %.2f" % found)
    finally:
        if scratch is not None:
            os.unlink(scratch.name)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BudgetError as error:
        print("pd_margin: %s" % error, file=sys.stderr)
        sys.exit(2)
