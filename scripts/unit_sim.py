#!/usr/bin/env python3
"""Block bench runner

Runs a plain block deck outside sign-off at a named corner, with the kit's
model sections, the corner's parameters and the project's netlists in front.
"""
import argparse
import os
import pathlib
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = MODELS.parent / "osdi"
STDCELL = MODELS.parents[2] / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# crossings of the specification's ranges, run outside sign-off
CROSSINGS = {
    "ss_cold_bcs": dict(process="ss", vdd=2.7, temp=-40, res="bcs", cap="bcs", hbt="wcs", params={"vddd": 1.08}),
    "sf_cold": dict(process="sf", vdd=3.6, temp=-40, res="typ", cap="typ", hbt="typ", params={"vddd": 1.08}),
    "fs_cold": dict(process="fs", vdd=3.6, temp=-40, res="typ", cap="typ", hbt="typ", params={"vddd": 1.08}),
    "ff_hot_low": dict(process="ff", vdd=2.7, temp=125, res="bcs", cap="bcs", hbt="bcs", params={"vddd": 1.32}),
}


def corners():
    limits = tomllib.loads((ROOT / "signoff/raven_gauge.limits.toml").read_text())
    table = {}
    for corner in limits["corner"]:
        table[corner["name"]] = dict(process=corner["process"], vdd=corner["vdd"], temp=corner["temp"],
                                     res=corner.get("res", "typ"), cap=corner.get("cap", "typ"),
                                     hbt=corner.get("hbt", "typ"), params=corner.get("params", {}))
    table.update(CROSSINGS)
    return table


def header(corner, seed=None):
    mos = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}[corner["process"]]
    dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}[corner["process"]]

    # a seed selects the kit's mismatch sections, as sign-off's samples do
    tail = "_mismatch" if seed is not None else ""
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib {mos}{tail}",
        f".lib {MODELS}/cornerMOShv.lib {mos}{tail}",
        f".lib {MODELS}/cornerRES.lib res_{corner['res']}{tail}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner['cap']}{tail}",
        f".lib {MODELS}/cornerHBT.lib hbt_{corner['hbt']}{tail}",
        f".lib {MODELS}/cornerDIO.lib {dio}",
        f".include {STDCELL}",
        f".option seed={1 if seed is None else seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    for netlist in sorted((ROOT / "netlist").glob("*.spice")):
        lines.append(f".include {netlist}")
    return "\n".join(lines) + "\n"


def spiceinit():
    return "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        f"osdi {OSDI}/psp103.osdi",
        f"osdi {OSDI}/psp103_nqs.osdi",
        f"osdi {OSDI}/r3_cmc.osdi",
        f"osdi {OSDI}/mosvar.osdi",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
    ]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, appended as .param")
    parser.add_argument("--option", action="append", default=[], help="NAME=VALUE, appended as .option")
    parser.add_argument("--seed", type=int, help="mismatch sample with this seed")
    args = parser.parse_args()

    table = corners()
    if args.corner not in table:
        sys.exit(f"unit_sim: unknown corner {args.corner}; known: {', '.join(table)}")
    corner = table[args.corner]
    deck = pathlib.Path(args.deck)
    lines = deck.read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])

    run = ROOT / "build/unit" / deck.stem / args.corner
    if args.seed is not None:
        run = run.with_name(f"{args.corner}_seed_{args.seed}")
    run.mkdir(parents=True, exist_ok=True)
    extra = "".join(f".param {item}\n" for item in args.param)
    extra += "".join(f".option {item}\n" for item in args.option)
    (run / "run.sp").write_text(f"{title}\n{header(corner, args.seed)}{extra}{body.replace('$ROOT', str(ROOT))}\n")
    (run / ".spiceinit").write_text(spiceinit())

    # run the deck
    print(f"unit_sim: {deck.name} at {args.corner} in {run}", flush=True)
    start = time.time()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    (run / "run.log").write_text(result.stdout + result.stderr)
    print(result.stdout)
    print(f"unit_sim: wall time {time.time() - start:.1f} s, exit {result.returncode}", flush=True)
    failed = result.returncode != 0 or "error" in (result.stdout + result.stderr).lower().replace("errors = 0", "")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
