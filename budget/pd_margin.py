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
    """Smallest margin of (margin, label) pairs; the first one wins a tie."""
    if not results:
        raise BudgetError("no margin to take the worst of")
    best = results[0]
    for entry in results[1:]:
        if entry[0] < best[0]:
            best = entry
    return best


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


def main(argv):
    parser = argparse.ArgumentParser(description="Peak-distortion margin of the worst eye after FFE and DFE")
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--codes", help="codes from rx_model train (trained here when left out)")
    parser.add_argument("--model", default=os.path.join(ROOT, "model", "rx_model"))
    parser.add_argument("--q", type=float, default=4.75)
    parser.add_argument("--span", type=int, default=10, help="symbols enumerated around each decision")
    parser.add_argument("--offsets", default="-0.1,0.1", help="sampling offsets in UI")
    arguments = parser.parse_args(argv)

    try:
        offsets = [float(text) for text in arguments.offsets.split(",")]
    except ValueError:
        raise BudgetError("--offsets '%s' is not a list of numbers" % arguments.offsets)
    if not os.path.isfile(arguments.params):
        raise BudgetError("no parameter file %s" % arguments.params)
    noise = read_noise(arguments.params)

    # train on the model when no codes are given
    codes = arguments.codes
    scratch = None
    if codes is None:
        progress("training on the model")
        text = run_model(arguments.model, ["train", arguments.params])
        scratch = tempfile.NamedTemporaryFile("w", suffix=".codes", delete=False)
        scratch.write(text)
        scratch.close()
        codes = scratch.name
    elif not os.path.isfile(codes):
        raise BudgetError("no codes file %s" % codes)

    # run every sub-ADC at every offset
    results = []
    sigma_low = math.inf
    sigma_high = 0.0
    try:
        for offset in offsets:
            for adc in range(4):
                command = ["margin", arguments.params, "--codes", codes, "--offset", repr(offset),
                           "--adc", str(adc), "--q", repr(arguments.q), "--span", str(arguments.span)]
                figures = parse_figures(run_model(arguments.model, command))
                margin = required(figures, "margin_mv", "rx_model margin")
                sigma_low = min(sigma_low, required(figures, "sigma_min_mv", "rx_model margin"))
                sigma_high = max(sigma_high, required(figures, "sigma_max_mv", "rx_model margin"))
                tail = required(figures, "tail_mv", "rx_model margin")
                progress("sub-ADC %d at %+.2f UI: %.2f mV (tail bound %.2f mV)" % (adc, offset, margin, tail))
                results.append((margin, "sub-ADC %d at %+.2f UI" % (adc, offset)))
    finally:
        if scratch is not None:
            os.unlink(scratch.name)

    # state the noise assumed
    margin, where = worst(results)
    estimate = 0.5 * math.erfc(arguments.q / math.sqrt(2.0))
    progress("noise %.2f mV rms at the T/H output, comparator %.2f mV rms, jitter %.2f ps rms"
             % (noise["noise_front"] * 1e3, noise["noise_comparator"] * 1e3, noise["jitter"] * 1e12))
    progress("sigma %.2f to %.2f mV with the jitter on each pattern's slope, every sample moved by %.2f sigma"
             % (sigma_low, sigma_high, arguments.q))
    progress("error ratio estimate %.1e at each eye edge, Gaussian noise assumed" % estimate)
    progress("worst eye: %s" % where)
    print("pd_margin_mv = %.2f" % margin)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BudgetError as error:
        print("pd_margin: %s" % error, file=sys.stderr)
        sys.exit(2)
