#!/usr/bin/env python3
"""AMI eye of the receiver model, loaded by pyibis-ami."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class LoadError(Exception):
    pass


def progress(text):
    print(f"ami_eye: {text}", flush=True)


# Read helpers
def read_numbers(path, what):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LoadError(f"cannot read the {what} {path}: {error}") from error
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise LoadError(f"{path}:{number}: the {what} holds '{line.strip()}'") from error
        if not all(math.isfinite(value) for value in values):
            raise LoadError(f"{path}:{number}: the {what} holds a value that is not finite")
        rows.append(values)
    if not rows:
        raise LoadError(f"the {what} {path} holds no rows")
    return rows


def read_stream(path):
    """Stream file: ui, start, pwl points of the differential TIA source, symbols."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LoadError(f"cannot read the stream {path}: {error}") from error
    if not lines or lines[0] != "seaglass-rx lane stream 1":
        raise LoadError(f"{path} is not a lane stream file")
    records = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] in records:
            raise LoadError(f"{path}:{number}: record {fields[0]} repeated")
        records[fields[0]] = (number, fields[1:])
    stream = {}
    for key in ("ui", "start", "pwl", "symbols"):
        if key not in records:
            raise LoadError(f"{path}: no {key} record")
        number, fields = records[key]
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise LoadError(f"{path}:{number}: the {key} record holds a field that is not a number") from error
        stream[key] = values
    if len(stream["ui"]) != 1 or len(stream["start"]) != 1 or stream["ui"][0] <= 0:
        raise LoadError(f"{path}: ui and start must be one number each")
    pwl = stream["pwl"]
    if len(pwl) < 4 or len(pwl) % 2:
        raise LoadError(f"{path}: the pwl record holds {len(pwl)} numbers, not pairs")
    times = np.array(pwl[0::2])
    if np.any(np.diff(times) < 0):
        raise LoadError(f"{path}: the pwl times fall")
    symbols = stream["symbols"]
    if any(s not in (0, 1, 2, 3) for s in symbols):
        raise LoadError(f"{path}: a symbol is not 0 to 3")
    return {"ui": stream["ui"][0], "start": stream["start"][0], "times": times,
            "values": np.array(pwl[1::2]), "symbols": [int(s) for s in symbols]}


def channel_impulse(path, dt):
    """Impulse response (V/s) of the pad from a step table 'time pad' whose step is at time 0."""
    rows = read_numbers(path, "channel step table")
    if any(len(row) != 2 for row in rows):
        raise LoadError(f"{path}: every row of the channel step table needs time and pad")
    table = np.array(rows)
    times, pad = table[:, 0], table[:, 1]
    if times[0] > 0 or times[-1] < 50 * dt or np.any(np.diff(times) <= 0):
        raise LoadError(f"{path}: the channel step table does not run on from time 0")
    grid = np.arange(0.0, times[-1], dt)
    step = np.interp(grid, times, pad)
    step -= np.interp(0.0, times, pad)
    impulse = np.diff(step, prepend=0.0) / dt
    if np.max(np.abs(step)) <= 0:
        raise LoadError(f"{path}: the channel passes no step")
    return impulse


# IBIS load of the receiver pin
# IBIS orders C_comp by value and the I-V tables by corner, so a slow corner reads the weak
# (min) clamps with the largest (max) C_comp, and a fast corner the other way round.
CORNER_COLUMNS = {"typ": ("typ", 0), "slow": ("min", 2), "fast": ("max", 1)}


def ibis_load(path, model_name, corner):
    from pyibisami.ibis.file import IBISModel

    try:
        ibis = IBISModel(str(path))
    except (OSError, ValueError) as error:
        raise LoadError(f"cannot read the IBIS file {path}: {error}") from error
    models = ibis.model_dict.get("models", {})
    if model_name not in models:
        raise LoadError(f"{path} has no model {model_name}")
    model = models[model_name]
    iv_column, ccomp_index = CORNER_COLUMNS[corner]
    ccomp = model.ccomp
    if ccomp is None or ccomp_index >= len(ccomp) or ccomp[ccomp_index] is None:
        raise LoadError(f"model {model_name} in {path} gives no C_comp for the {corner} corner")
    capacitance = ccomp[ccomp_index]
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise LoadError(f"model {model_name} in {path} has C_comp {capacitance}")

    # clamps in parallel at the pin's rest voltage
    iv_data = model.iv_data
    if iv_data is None or model.zin is None:
        raise LoadError(f"model {model_name} in {path} gives no clamp curves")
    conductance = 0.0
    for keyword in ("gnd_clamp", "power_clamp"):
        if keyword in iv_data.curves:
            try:
                conductance += 1.0 / iv_data.impedance(keyword, model._vin_op, iv_column)
            except (ValueError, ZeroDivisionError) as error:
                raise LoadError(f"model {model_name} in {path}: no {iv_column} {keyword} impedance: {error}") from error
    if conductance <= 0:
        raise LoadError(f"model {model_name} in {path} has no input conductance")
    resistance = 1.0 / conductance
    if not math.isfinite(resistance) or resistance > 1e4:
        raise LoadError(f"model {model_name} in {path} has no finite input impedance ({resistance})")
    try:
        library, ami = model.get_ami_files(is_tx=False)
    except Exception as error:  # pyibis-ami raises several kinds for a model without executables
        raise LoadError(f"model {model_name} in {path} has no usable [Algorithmic Model]: {error}") from error
    return capacitance, resistance, library, ami


# Load the receiver and run it on the lane's stream
def run_ami(args):
    from ctypes import c_double

    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel

    library = Path(args.library)
    if not library.is_file():
        raise LoadError(f"no AMI library {library}")
    try:
        ami_text = Path(args.ami).read_text()
    except OSError as error:
        raise LoadError(f"cannot read the AMI file {args.ami}: {error}") from error
    configurator = AMIParamConfigurator(ami_text)
    if configurator.ami_parsing_errors:
        raise LoadError(f"{args.ami}: {'; '.join(configurator.ami_parsing_errors)}")
    stream = read_stream(args.stream)
    ui = stream["ui"]
    dt = ui / args.per_ui
    impulse = channel_impulse(args.channel, dt)
    progress(f"channel impulse of {len(impulse)} samples at {dt * 1e12:.3f} ps, step to {np.sum(impulse) * dt:.4f} V/V")

    try:
        model = AMIModel(str(library))
    except OSError as error:
        raise LoadError(f"cannot load the AMI library {library}: {error}") from error
    parameters = dict(configurator.input_ami_params)
    parameters.update({"parameter_file": str(args.params), "codes_file": str(args.codes),
                       "pad_file": str(args.pads), "output": "held"})
    initializer = configurator.get_init(ui, dt, impulse, parameters)
    model.initialize(initializer)
    message = (model.msg or b"").decode(errors="replace")
    if not message.startswith("seaglass_rx_ami: ready"):
        raise LoadError(f"AMI_Init failed: {message or 'no message'}")
    progress(message)
    out = model.ami_params_out
    fields = out.replace("(", " ").replace(")", " ").split()
    try:
        sampling_time = float(fields[fields.index("sampling_time") + 1])
    except (ValueError, IndexError) as error:
        raise LoadError(f"AMI_Init returned no sampling time: {out}") from error

    # pad wave: the TIA source through the channel, from the first symbol's edge
    end = stream["start"] + (len(stream["symbols"]) + 1) * ui
    grid = np.arange(0.0, end, dt)
    source = np.interp(grid, stream["times"], stream["values"])
    pad = np.convolve(source, impulse)[: len(grid)] * dt
    first = int(round(stream["start"] / dt))
    wave = pad[first:]
    per_call = int(math.ceil(len(wave) / args.per_ui))
    output, clocks, _ = model.getWave(wave, bits_per_call=per_call)
    if len(output) != len(wave):
        raise LoadError("AMI_GetWave returned a wave of another length")

    # held value of stream symbol m at its instant m UI + sampling_time
    held = {}
    for m in range(len(stream["symbols"])):
        t = m * ui + sampling_time
        index = int(round(t / dt)) + 1
        if index < len(output):
            held[m] = output[index]
    return stream, sampling_time, held, clocks


def eye_openings(samples):
    """Lowest value of the level above minus the highest of the level below, the lane's measure."""
    openings = []
    for level in range(3):
        below = [value for symbol, value in samples if symbol == level]
        above = [value for symbol, value in samples if symbol == level + 1]
        if not below or not above:
            raise LoadError(f"no judged symbol at level {level if not below else level + 1}")
        openings.append(min(above) - max(below))
    return openings


def command_eye(args):
    stream, sampling_time, held, clocks = run_ami(args)
    first, count = args.judged
    if count < 16 or first < 0 or first + count > len(stream["symbols"]):
        raise LoadError(f"judged symbols {first} to {first + count - 1} lie outside the stream")
    judged = range(first, first + count)
    missing = [m for m in judged if m not in held]
    if missing:
        raise LoadError(f"the AMI output ends before judged symbol {missing[0]}")
    samples = [(stream["symbols"][m], held[m]) for m in judged]
    openings = eye_openings(samples)
    with open(args.out, "w") as handle:
        handle.write(f"# AMI held values, sampling time {sampling_time:.6e} s after each symbol's edge at the TIA\n")
        for m in judged:
            time = stream["start"] + m * stream["ui"] + sampling_time
            handle.write(f"{time:.6e} {held[m]:.6e} {stream['symbols'][m]}\n")
    progress(f"sampling {sampling_time * 1e12:.1f} ps after the edge, {len(clocks)} clock times")
    progress(f"eyes {', '.join(f'{x * 1e3:.2f}' for x in openings)} mV")
    print(f"eye_ami_mv = {min(openings) * 1e3:.3f}")


def command_ibis(args):
    capacitance, resistance, library, ami = ibis_load(args.ibis, args.model, args.corner)
    print(f"c_comp = {capacitance:.6e}")
    print(f"r_term = {resistance:.6e}")
    print(f"executable = {library}")
    print(f"parameters = {ami}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    eye = commands.add_parser("eye", help="AMI eye on the lane's judged symbols")
    eye.add_argument("--library", required=True)
    eye.add_argument("--ami", required=True)
    eye.add_argument("--params", required=True)
    eye.add_argument("--codes", required=True)
    eye.add_argument("--pads", required=True)
    eye.add_argument("--channel", required=True, help="step table 'time pad' of the channel with the IBIS load")
    eye.add_argument("--stream", required=True)
    eye.add_argument("--judged", required=True, nargs=2, type=int, metavar=("FIRST", "COUNT"))
    eye.add_argument("--per-ui", type=int, default=50)
    eye.add_argument("--out", required=True)
    ibis = commands.add_parser("ibis", help="C_comp and input impedance of the receiver pin")
    ibis.add_argument("ibis")
    ibis.add_argument("--model", default="seaglass_rx_in")
    ibis.add_argument("--corner", choices=tuple(CORNER_COLUMNS), default="typ")
    args = parser.parse_args()
    try:
        {"eye": command_eye, "ibis": command_ibis}[args.command](args)
    except LoadError as error:
        print(f"ami_eye: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
