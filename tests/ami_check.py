#!/usr/bin/env python3
"""AMI library and AMI load checks with known answers, one line each."""

import subprocess
import sys
from ctypes import c_double
from pathlib import Path

import numpy as np
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBRARY = Path(sys.argv[1])
SCRATCH = Path(sys.argv[2])
PYTHON = sys.executable
UI = 125e-12
DT = UI / 50
FAILED = 0


def check(name, condition):
    global FAILED
    print(f"{'pass' if condition else 'FAIL'}  {name}", flush=True)
    if not condition:
        FAILED += 1


# Test inputs
def write_pads(path, delay=20e-12, gain=0.5, seed="tiny", cut=False):
    """Step of 0.1 V with a 5 ps ramp at 400 ps; the T/H is the pad delayed and scaled."""
    step = 1e-12
    times = np.arange(0, 2201) * step

    def pad_at(t):
        return 0.1 * np.clip((t - 400e-12) / 5e-12 + 0.5, 0.0, 1.0)

    pad = pad_at(times)
    hold = gain * pad_at(times - delay)
    lines = ["seaglass-rx pad records 1", "corner tt", f"seed {seed}", f"record_step {step:.6e}", "edge 4.000000e-10"]
    for code in range(4):
        lines.append(f"pad {code} {len(pad)} " + " ".join(f"{v:.6e}" for v in pad))
        lines.append(f"hold {code} {len(hold)} " + " ".join(f"{v:.6e}" for v in hold))
    text = "\n".join(lines) + ("" if cut else "\n")
    path.write_text(text)


def write_params(path, clocked):
    """The tiny parameter file with the clocked terms of every code replaced."""
    lines = (CASES / "model_params_tiny.txt").read_text().splitlines()
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "clocked":
            line = f"clocked {fields[1]} " + " ".join(f"{v:.6e}" for v in clocked)
        out.append(line)
    path.write_text("\n".join(out) + "\n")


def delta(at, length=800):
    impulse = np.zeros(length)
    impulse[int(round(at / DT))] = 1.0 / DT
    return impulse


CONFIGURATOR = AMIParamConfigurator((ROOT / "model" / "ami" / "seaglass_rx_ami.ami").read_text())


def load(params, pads, impulse, output="held", codes=None):
    model = AMIModel(str(LIBRARY))
    parameters = dict(CONFIGURATOR.input_ami_params)
    parameters.update({"parameter_file": str(params), "codes_file": str(codes or CASES / "model_codes_tiny.txt"),
                       "pad_file": str(pads), "output": output})
    model.initialize(CONFIGURATOR.get_init(UI, DT, impulse, parameters))
    message = (model.msg or b"").decode()
    return model, message


def sampling_time(model):
    fields = model.ami_params_out.replace("(", " ").replace(")", " ").split()
    return float(fields[fields.index("sampling_time") + 1])


def held_after(output, time):
    return output[int(round(time / DT)) + 1]


pads = SCRATCH / "pads.txt"
write_pads(pads)
plain = SCRATCH / "params_plain.txt"
write_params(plain, [0, 1, 0, 0, 0, 0])

# Init: the front end's gain and delay on a known impulse
print("ami_check: AMI_Init on a delta at 2.5 ps", flush=True)
model, message = load(plain, pads, delta(2.5e-12))
check("AMI_Init reports ready", message.startswith("seaglass_rx_ami: ready"))
returned = np.array(model.initOut)
check("returned impulse peaks 20 ps after the channel's", int(np.argmax(returned)) == 9)
area = np.sum(returned) * DT
check(f"returned impulse has the front end's gain of 0.5 ({area:.4f})", abs(area - 0.5) < 0.005)
time = sampling_time(model)
check(f"sampling time 0.1 UI inside the flat pulse from 22.5 to 145 ps ({time * 1e12:.1f} ps)",
      35e-12 - 1e-15 <= time <= 132.5e-12 + 1e-15)

# The receiver follows the channel that it is given.
late, _ = load(plain, pads, delta(102.5e-12))
moved = sampling_time(late) - time
check(f"a channel 100 ps longer moves the sampling time by 100 ps ({moved * 1e12:.1f} ps)", abs(moved - 100e-12) < 2.6e-12)

# GetWave: held values of a known step, both signs
print("ami_check: AMI_GetWave on steps", flush=True)
wave = np.full(50 * 20, 0.2)
output, clocks, _ = model.getWave(wave, bits_per_call=20)
instants = [time + m * UI for m in range(19)]
values = [held_after(output, t) for t in instants]
check(f"a 0.2 V step holds 0.1 V at every instant ({min(values):.5f} to {max(values):.5f})",
      all(abs(v - 0.1) < 0.5e-3 for v in values))
check("clock times are the instants less half a UI", abs(clocks[0] - (time - UI / 2)) < 1e-15)
negative, _ = load(plain, pads, delta(2.5e-12))
output, _, _ = negative.getWave(-wave, bits_per_call=20)
check("a -0.2 V step holds -0.1 V", abs(held_after(output, instants[5]) + 0.1) < 0.5e-3)

# the same stream in two calls and in one
split, _ = load(plain, pads, delta(2.5e-12))
stream = 0.2 * np.sin(np.arange(50 * 20) * DT * 2 * np.pi / (3.3 * UI))
whole, _ = load(plain, pads, delta(2.5e-12))
one, _, _ = whole.getWave(stream, bits_per_call=20)
two, _, _ = split.getWave(stream, bits_per_call=7)
check("two calls give the output of one", np.max(np.abs(one - two)) < 1e-12)

# clocked terms: gain, memory at 3 UI and offset, then the slew on the first full step
print("ami_check: clocked terms", flush=True)
clocked = SCRATCH / "params_clocked.txt"
write_params(clocked, [0, 0.9, 0.1, 0, 0, 2e-3])
model, _ = load(clocked, pads, delta(2.5e-12))
output, _, _ = model.getWave(wave, bits_per_call=20)
settled = held_after(output, instants[-1])
check(f"gain 0.9, memory 0.1 and 2 mV offset settle at 102.22 mV ({settled * 1e3:.3f} mV)",
      abs(settled - (0.9 * 0.1 + 2e-3) / 0.9) < 0.2e-3)
slewed = SCRATCH / "params_slew.txt"
write_params(slewed, [0, 1, 0, 0, 0.01, 0])
model, _ = load(slewed, pads, delta(2.5e-12))
output, _, _ = model.getWave(2 * wave, bits_per_call=20)
first, second = held_after(output, instants[0]), held_after(output, instants[1])
check(f"a full-swing step adds the 10 mV slew once ({first * 1e3:.2f}, then {second * 1e3:.2f} mV)",
      abs(first - 0.21) < 1e-3 and abs(second - 0.2) < 1e-3)

# quantised output: 0.1 V lies above 12 of the ideal thresholds, x = 9
model, message = load(plain, pads, delta(2.5e-12), output="quantised")
output, _, _ = model.getWave(wave, bits_per_call=20)
check("the sub-ADC gives 90 mV for a 100 mV held value", abs(held_after(output, instants[4]) - 0.09) < 1e-9)

# refused inputs
print("ami_check: refused inputs", flush=True)
_, message = load(SCRATCH / "no_such_parameters.txt", pads, delta(2.5e-12))
check("a missing parameter file fails AMI_Init", message.startswith("seaglass_rx_ami: error") and "cannot open" in message)
cut = SCRATCH / "pads_cut.txt"
write_pads(cut, cut=True)
_, message = load(plain, cut, delta(2.5e-12))
check("pad records cut short fail AMI_Init", "cut short" in message)
other = SCRATCH / "pads_other.txt"
write_pads(other, seed="alder")
_, message = load(plain, other, delta(2.5e-12))
check("pad records of another seed fail AMI_Init", "seed alder" in message)
_, message = load(plain, pads, np.zeros(800))
check("a channel that passes nothing fails AMI_Init", "no positive pulse" in message)
_, message = load(plain, pads, delta(2.5e-12), output="codes")
check("an unknown output fails AMI_Init", "neither held nor quantised" in message)

# The AMI load: an eye with a known answer on a stream with 1 ps edges, through a channel of
# one sample's delay. Every held value is half its level, so the smallest eye is half of
# 0.4 - 0.153846 V.
print("ami_check: the AMI load", flush=True)
symbols = [int(s) for s in "0123321002130312" * 10]
points = [0.0, 0.0]
levels = [-0.4, -0.153846, 0.153846, 0.4]
level = 0.0
start = 100e-12
for n, s in enumerate(symbols):
    if levels[s] != level:
        points += [start + n * UI - 0.5e-12, level, start + n * UI + 0.5e-12, levels[s]]
        level = levels[s]
stream_path = SCRATCH / "stream.txt"
stream_path.write_text("seaglass-rx lane stream 1\nui 1.25e-10\nstart 1e-10\npwl " +
                       " ".join(f"{v:.6e}" for v in points) + "\nsymbols " + " ".join(map(str, symbols)) + "\n")
channel = SCRATCH / "channel.txt"
channel.write_text("".join(f"{t:.6e} {1.0 if t > 0 else 0.0:.6e}\n" for t in np.arange(-20, 800) * DT))
arguments = ["--library", str(LIBRARY), "--ami", str(ROOT / "model" / "ami" / "seaglass_rx_ami.ami"),
             "--params", str(plain), "--codes", str(CASES / "model_codes_tiny.txt"), "--pads", str(pads),
             "--channel", str(channel), "--stream", str(stream_path), "--judged", "16", "128",
             "--out", str(SCRATCH / "held.txt")]
script = str(ROOT / "model" / "ami" / "ami_eye.py")


def run(extra, replace=None):
    args = list(arguments)
    if replace:
        args[args.index(replace[0]) + 1] = replace[1]
    return subprocess.run([PYTHON, script, "eye"] + args + extra, capture_output=True, text=True)


result = run([])
eye = None
for line in result.stdout.splitlines():
    if line.startswith("eye_ami_mv = "):
        eye = float(line.split("=")[1])
check(f"the AMI load gives the known eye of 123.08 mV ({eye})", eye is not None and abs(eye - 123.077) < 0.5)
held_lines = [l for l in (SCRATCH / "held.txt").read_text().splitlines() if not l.startswith("#")]
check("the held file has one line per judged symbol", len(held_lines) == 128)

# A post-cursor of 0.2 in the channel closes the outer eyes to half of 0.4 - 0.153846 - 0.16 V.
isi_channel = SCRATCH / "channel_isi.txt"
isi_channel.write_text("".join(f"{t:.6e} {(1.0 if t > 0 else 0.0) + (0.2 if t > UI else 0.0):.6e}\n"
                               for t in np.arange(-20, 800) * DT))
result = run([], ("--channel", str(isi_channel)))
eye = None
for line in result.stdout.splitlines():
    if line.startswith("eye_ami_mv = "):
        eye = float(line.split("=")[1])
check(f"a channel with a post-cursor of 0.2 gives the known eye of 43.08 mV ({eye})",
      eye is not None and abs(eye - 43.077) < 0.5)

garbled = SCRATCH / "stream_garbled.txt"
garbled.write_text(stream_path.read_text().replace("symbols 0 1", "symbols 0 x"))
check("a garbled stream fails the load", run([], ("--stream", str(garbled))).returncode == 2)
check("a missing library fails the load", "no AMI library" in run([], ("--library", str(SCRATCH / "none.so"))).stderr)
not_library = SCRATCH / "not_a_library.so"
not_library.write_text("not a library\n")
check("a file that is no library fails the load", "cannot load" in run([], ("--library", str(not_library))).stderr)
check("a missing channel table fails the load", run([], ("--channel", str(SCRATCH / "none.txt"))).returncode == 2)
check("judged symbols past the stream fail the load",
      run([], ("--judged", "150")).returncode == 2)
failed_init = run([], ("--params", str(SCRATCH / "none.txt")))
check("a failed AMI_Init fails the load", failed_init.returncode == 2 and "AMI_Init failed" in failed_init.stderr)

# IBIS pin load
ibis = subprocess.run([PYTHON, script, "ibis", str(CASES / "ami_standin.ibs")], capture_output=True, text=True)
check("the stand-in pin reads 160 fF and 50 ohm",
      "c_comp = 1.600000e-13" in ibis.stdout and "r_term = 5.000000e+01" in ibis.stdout)
slow = subprocess.run([PYTHON, script, "ibis", str(CASES / "ami_standin.ibs"), "--corner", "slow"],
                      capture_output=True, text=True)
check("the slow corner reads the weak clamps with the largest C_comp, 180 fF and 40 ohm",
      "c_comp = 1.800000e-13" in slow.stdout and "r_term = 4.000000e+01" in slow.stdout)
fast = subprocess.run([PYTHON, script, "ibis", str(CASES / "ami_standin.ibs"), "--corner", "fast"],
                      capture_output=True, text=True)
check("the fast corner reads the strong clamps with the smallest C_comp, 140 fF and 62.5 ohm",
      "c_comp = 1.400000e-13" in fast.stdout and "r_term = 6.250000e+01" in fast.stdout)
missing = subprocess.run([PYTHON, script, "ibis", str(SCRATCH / "none.ibs")], capture_output=True, text=True)
check("a missing IBIS file fails", missing.returncode == 2)
wrong = subprocess.run([PYTHON, script, "ibis", str(CASES / "ami_standin.ibs"), "--model", "other"],
                       capture_output=True, text=True)
check("an IBIS file without the model fails", wrong.returncode == 2 and "no model other" in wrong.stderr)

print(f"ami_check: {FAILED} failed")
sys.exit(1 if FAILED else 0)
