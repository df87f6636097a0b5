#!/usr/bin/env python3
"""Accuracy from held values"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from rgauge import measure, rawfile  # noqa: E402

TCLK = 125e-9
HOLD_DELAY = 6 * TCLK


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = measure.parse_figures((run / "run.log").read_text())
    for name in ("cr_pf", "coff_pf"):
        if name not in figures:
            sys.exit(f"accuracy_post: {name} missing from run.log")
    cx = float(os.environ.get("SIGNOFF_CX", "6e-12"))

    # find the hold edges and the held values
    wave = rawfile.read(run / "accuracy.raw")
    time, smp, vhold = wave["time"], wave["v(xtop.smp_h)"], wave["v(xtop.vhold)"]
    edges = measure.crossings(time, smp, float(os.environ.get("SIGNOFF_VDD", "3.3")) / 2, "fall")
    print(f"accuracy_post: {len(edges)} hold edges at " + " ".join(f"{edge * 1e6:.3f}" for edge in edges) + " us")
    if len(edges) != 4:
        sys.exit(f"accuracy_post: expected 4 hold edges (settling, Z, R, X), found {len(edges)}")
    held = measure.held_values(time, vhold, edges[1:], HOLD_DELAY)

    # form Cx as the host does
    cr, coff = figures["cr_pf"] * 1e-12, figures["coff_pf"] * 1e-12
    result = measure.ratio_cx(*held, cr, coff)
    print(f"vhold_z = {held[0]:.6f}")
    print(f"vhold_r = {held[1]:.6f}")
    print(f"vhold_x = {held[2]:.6f}")
    print(f"cx_pf = {result * 1e12:.5f}")
    print(f"cx_error_fF = {(result - cx) * 1e15:.3f}")


if __name__ == "__main__":
    main()
