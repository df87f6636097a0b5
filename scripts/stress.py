#!/usr/bin/env python3
"""Largest gate and drain voltages of every MOS device"""
import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMIT_HV = 3.7
sys.path.insert(0, str(ROOT))
from rgauge import rawfile  # noqa: E402

DEVICE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+\.nsg13_(hv|lv)_[np]mos)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", re.IGNORECASE)


def devices(listing):
    """MOS devices of an expanded listing as name -> (kind, drain, gate, source)."""
    found = {}
    for line in listing.splitlines():
        match = DEVICE.match(line)
        if match:
            name, kind, drain, gate, source, _ = match.groups()
            found[name.lower()] = (kind.lower(), drain.lower(), gate.lower(), source.lower())
    return found


def node(wave, name):
    """Voltage of a node, ground included."""
    if name in ("0", "gnd"):
        return 0.0
    key = f"v({name})"
    if key in wave:
        return wave[key]
    if name in wave:
        return wave[name]
    raise KeyError(f"node {name} is not in the raw file")


def worst(wave, table):
    """Largest |VGS|, |VGD| and |VDS| of each device kind, with the device that sets it."""
    result = {}
    for name, (kind, drain, gate, source) in table.items():
        vd, vg, vs = node(wave, drain), node(wave, gate), node(wave, source)
        for label, value in (("vgs", vg - vs), ("vgd", vg - vd), ("vds", vd - vs)):
            peak = float(np.max(np.abs(value)))
            key = (kind, label)
            if key not in result or peak > result[key][0]:
                result[key] = (peak, name)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ff_hot")
    args = parser.parse_args()

    # run the four-phase deck with every node saved
    deck = ROOT / "benches/unit/stress.sp"
    print(f"stress: running {deck.name} at {args.corner}", flush=True)
    subprocess.run([sys.executable, str(ROOT / "scripts/unit_sim.py"), str(deck), "--corner", args.corner],
                   check=True, stdout=subprocess.DEVNULL)
    run = ROOT / "build/unit/stress" / args.corner

    # read the devices and the waveforms
    table = devices((run / "run.log").read_text())
    if not table:
        sys.exit("stress: no MOS devices in the expanded listing")
    wave = rawfile.read(run / "stress.raw")
    print(f"stress: {len(table)} MOS devices, {len(wave['time'])} time points", flush=True)

    # report the largest of each
    for (kind, label), (peak, name) in sorted(worst(wave, table).items()):
        print(f"{kind}_{label}_max = {peak:.3f}  ({name})")

    # list every device above the thick-oxide limit
    over = []
    for name, (kind, drain, gate, source) in table.items():
        vd, vg, vs = node(wave, drain), node(wave, gate), node(wave, source)
        for label, value in (("vgs", vg - vs), ("vgd", vg - vd), ("vds", vd - vs)):
            peak = float(np.max(np.abs(value)))
            if kind == "hv" and peak > LIMIT_HV:
                over.append((peak, label, name))
    print(f"over_{LIMIT_HV}_V = {len(over)}")
    for peak, label, name in sorted(over, reverse=True):
        print(f"  {peak:.3f} {label} {name}")


if __name__ == "__main__":
    main()
