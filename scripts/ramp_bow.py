"""Ramp bow from a saved conversion waveform"""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from rgauge import rawfile  # noqa: E402

TCLK = 125e-9


def ramps(time, rstr):
    # RAMP runs while the shifted RSTR is low
    low = rstr < rstr.max() / 2
    edges = np.flatnonzero(np.diff(low.astype(int)) != 0)
    for first, last in zip(edges[:-1], edges[1:]):
        if low[first + 1]:
            yield time[first + 1], time[last]

    # a record may end inside its last ramp
    if edges.size and low[-1]:
        yield time[edges[-1] + 1], time[-1]


def staircase(time, vramp, start, stop):
    # sample once a cycle, at the phase where the steps are most even
    cycles = int((stop - start) / TCLK) - 2
    best = None
    for phase in np.linspace(0.05, 0.95, 19):
        samples = np.interp(start + (np.arange(cycles) + phase + 1) * TCLK, time, vramp)
        steps = np.diff(samples)
        spread = np.std(steps) / abs(np.mean(steps))
        if best is None or spread < best[0]:
            best = (spread, samples)
    return best


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", help="wave.raw of a conversion run")
    args = parser.parse_args()

    wave = rawfile.read(args.raw)
    time, vramp, rstr = wave["time"], wave["v(xtop.vramp)"], wave["v(xtop.rstr_h)"]
    found = 0
    for start, stop in ramps(time, rstr):
        if stop - start < 50 * TCLK:
            continue
        found += 1
        spread, samples = staircase(time, vramp, start, stop)

        # bow is the residual from a straight line, in steps
        counts = np.arange(samples.size)
        slope, offset = np.polyfit(counts, samples, 1)
        residual = samples - (slope * counts + offset)
        bow = (residual.max() - residual.min()) / abs(slope)
        print(f"ramp {start * 1e6:.2f} to {stop * 1e6:.2f} us: {samples.size} cycles, "
              f"{samples[0]:.3f} to {samples[-1]:.3f} V, step {slope * 1e3:.4f} mV, "
              f"step spread {spread * 100:.2f} %, bow {bow:.2f} steps")
    if not found:
        sys.exit("no ramp of 50 cycles or more in the record")


if __name__ == "__main__":
    main()
