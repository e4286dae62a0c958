# Held-level tables

import sys
from pathlib import Path

import numpy as np

STAGES = ("buffer", "tracked", "held", "after")


def read_run(folder):
    rows = np.loadtxt(folder / "samples.txt", comments="#", ndmin=2)
    words = (folder / "stimulus.txt").read_text().split()
    return rows, words[0], [float(word) for word in words[1:]]


def stage_columns(rows):
    return {stage: rows[:, 2 + 2 * index] for index, stage in enumerate(STAGES)}


def level_table(folder, rows, numbers):
    start, dwell, levels = numbers[0], numbers[1], numbers[2:]
    times = rows[:, 1] * 1e-9
    index = np.floor((times - start) / dwell).astype(int)
    settled = (times - start - index * dwell) > 0.4 * dwell
    columns = stage_columns(rows)
    print(f"{folder.name}: mean over the settled samples of all slices, mV")
    print("pad level | " + " | ".join(STAGES) + " | slice 0 held | slice 0 after")
    for number, level in enumerate(levels):
        chosen = settled & (index == number)
        whole = chosen & (rows[:, 0] == 0)
        if not chosen.any():
            continue
        cells = [f"{columns[stage][chosen].mean():8.2f}" for stage in STAGES]
        cells.append(f"{columns['held'][whole].mean():8.2f}" if whole.any() else "")
        cells.append(f"{columns['after'][whole].mean():8.2f}" if whole.any() else "")
        print(f"{level * 1e3:7.1f} | " + " | ".join(cells))


def pattern_table(folder, rows, numbers):
    stream_start, ui = numbers[0], numbers[1]
    stream = np.array(numbers[2:], dtype=int)
    times = rows[:, 1] * 1e-9
    slots = np.rint((times - stream_start) / ui).astype(int)
    columns = stage_columns(rows)

    # latency: the whole-UI delay that best lines the held values up with the symbols
    best = None
    for lag in range(0, 6):
        symbols = stream[np.clip(slots - lag, 0, len(stream) - 1)]
        score = np.corrcoef(symbols, columns["held"])[0, 1]
        if best is None or score > best[1]:
            best = (lag, score)
    lag = best[0]
    symbols = stream[np.clip(slots - lag, 0, len(stream) - 1)]
    print(f"{folder.name}: {len(rows)} samples, latency {lag} UI")
    print("stage | mean level 0..3 (mV) | outer/inner | eyes (mV) | smallest eye, slice 0 alone (mV)")
    for stage in STAGES:
        values = columns[stage]
        means = [values[symbols == level].mean() for level in range(4)]
        ratio = (means[3] - means[0]) / (means[2] - means[1])
        eyes = [values[symbols == level + 1].min() - values[symbols == level].max() for level in range(3)]
        whole = rows[:, 0] == 0
        alone = [values[whole & (symbols == level + 1)].min() - values[whole & (symbols == level)].max()
                 for level in range(3)]
        print(f"{stage} | " + " ".join(f"{m:7.2f}" for m in means) + f" | {ratio:5.3f} | "
              + " ".join(f"{e:6.2f}" for e in eyes) + f" | {min(alone):6.2f}")

    # linear fit on the symbol levels, one pre-cursor and six post-cursors
    levels = np.array([-1.0, -0.3733, 0.3733, 1.0])
    print("stage | cursor (mV) | sum |h/h0| | residual rms, largest (mV) | residual against the cursor's sign (mV)")
    for stage in STAGES:
        values = columns[stage]
        taps = range(-1, 7)
        basis = [levels[stream[np.clip(slots - lag - tap, 0, len(stream) - 1)]] for tap in taps]
        basis.append(np.ones_like(values))
        matrix = np.array(basis).T
        weights, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        residual = values - matrix @ weights
        cursor = weights[1]
        isi = sum(abs(w) for w in weights[:-1]) / abs(cursor) - 1.0
        outer = np.abs(levels[symbols]) > 0.5
        bend = np.mean(residual[outer] * np.sign(levels[symbols][outer]))
        print(f"{stage} | {cursor:7.2f} | {isi:5.3f} | {np.sqrt(np.mean(residual ** 2)):5.2f} "
              f"{np.max(np.abs(residual)):5.2f} | outer {bend:6.2f}")


def main():
    for name in sys.argv[1:]:
        folder = Path(name)
        rows, kind, numbers = read_run(folder)
        if kind == "levels":
            level_table(folder, rows, numbers)
        else:
            pattern_table(folder, rows, numbers)
        print()


if __name__ == "__main__":
    main()
