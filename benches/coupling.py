#!/usr/bin/env python3
"""Coupling into the summing nodes"""
import os
import pathlib
import re
import sys
from collections import defaultdict

SUMMING = ("sense", "s2")
DRIVES = ("pr", "po", "exc", "rst1", "rst2", "smp", "smpb", "drv", "drvb", "selr", "selrb", "selx", "selxb")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def value(text):
    """A SPICE number with its scale letter, in farads."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def capacitors(text):
    """(net, net, farads) for every two-terminal capacitor card."""
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or not words[0][0] in "cC" or len(words) < 4:
            continue
        size = next((word.split("=", 1)[1] for word in words[3:] if word.lower().startswith("c=")), words[3])
        found.append((words[1].lower(), words[2].lower(), value(size)))
    return found


def pairs(found):
    """Capacitance summed for each drive net and summing node."""
    total = defaultdict(float)
    for first, second, farads in found:
        for node, other in ((first, second), (second, first)):
            if node in SUMMING and other in DRIVES:
                total[(other, node)] += farads
    return total


def worst(total):
    """The largest pair, or None."""
    return max(total.items(), key=lambda item: item[1], default=None)


def main():
    path = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        sys.exit(f"coupling: cannot read the netlist {path!r}: {error}")
    found = capacitors(text)
    print(f"coupling: {len(found)} capacitors in {path}")
    if not found:
        sys.exit("coupling: no capacitor in the netlist")

    # report the worst pair
    total = pairs(found)
    pair = worst(total)
    if pair is None:
        print("coupling: no capacitor joins a drive net to a summing node")
        print("coupling_fF = 0")
        return
    (drive, node), farads = pair
    print(f"coupling: worst pair {drive} to {node}")
    for (other, summing), amount in sorted(total.items(), key=lambda item: -item[1])[:5]:
        print(f"coupling: {other} to {summing} {amount * 1e15:.3f} fF")
    print(f"coupling_fF = {farads * 1e15:.4f}")


if __name__ == "__main__":
    main()
