# Raven-Gauge logic flow

import hashlib
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

PROJECT_DIR = Path(__file__).resolve().parent.parent
BUILD_DIR = PROJECT_DIR / "build" / "flow"
CONFIG = PROJECT_DIR / "flow" / "config.mk"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DRC_SCRIPT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
FINAL_GDS = BUILD_DIR / "results" / "6_final.gds"
DRC_DIR = BUILD_DIR / "drc"
FLOW_DIRS = ["results", "logs", "reports", "objects", "drc"]
INPUTS = [CONFIG, *[PROJECT_DIR / "flow" / name for name in
                    ("constraint.sdc", "make_tracks.tcl", "fastroute.tcl")],
          *[PROJECT_DIR / "rtl" / name for name in
            ("rg_logic.sv", "rg_sequencer.sv", "rg_counter.sv", "rg_results.sv",
             "rg_clock_gate.sv")]]


def flow_environment():
    environment = dict(os.environ)
    environment["FLOW_HOME"] = str(FLOW_HOME)
    environment["NUM_CORES"] = os.environ.get("NUM_CORES", "2")
    # Yosys's abc hangs with a long TMPDIR, so keep temporary files short-named.
    environment["TMPDIR"] = "/tmp"
    return environment


def make_arguments():
    return [
        "make", "-f", str(FLOW_HOME / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={BUILD_DIR}",
        f"RESULTS_DIR={BUILD_DIR / 'results'}",
        f"LOG_DIR={BUILD_DIR / 'logs'}",
        f"REPORTS_DIR={BUILD_DIR / 'reports'}",
        f"OBJECTS_DIR={BUILD_DIR / 'objects'}",
    ]


def run_logged(command, log_path, environment, accept=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=BUILD_DIR, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 and not (accept and accept in log_path.read_text(errors="replace")):
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail))
        raise SystemExit(f"flow: {command[0]} failed ({result.returncode}), see {log_path}")


def run_stage(stage, environment):
    print(f"flow: {stage}", flush=True)
    run_logged(make_arguments() + [stage], BUILD_DIR / f"make_{stage}.log", environment)


def inputs_digest():
    digest = hashlib.sha256()
    for path in INPUTS:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def clear_results():
    print("flow: clearing earlier results")
    for name in FLOW_DIRS:
        shutil.rmtree(BUILD_DIR / name, ignore_errors=True)


def run_drc(environment):
    print("flow: klayout drc", flush=True)
    if not DRC_SCRIPT.exists():
        raise SystemExit(f"flow: no DRC deck at {DRC_SCRIPT}")
    shutil.rmtree(DRC_DIR, ignore_errors=True)
    DRC_DIR.mkdir(parents=True)
    # Leave out the global density rules: they hold for the whole die inside its
    # seal ring, where the kit's filler runs, and a lone block cannot meet them.
    command = [sys.executable, str(DRC_SCRIPT), f"--path={FINAL_GDS}",
               f"--run_dir={DRC_DIR}", "--topcell=rg_logic", "--no_density",
               "--antenna", f"--mp={environment['NUM_CORES']}"]

    # The deck exits 1 when it finds violations; counting them is left to the bench.
    run_logged(command, BUILD_DIR / "drc.log", environment,
               accept="Violations were detected")
    if not list(DRC_DIR.glob("*.lyrdb")):
        raise SystemExit(f"flow: the DRC deck wrote no results in {DRC_DIR}")


def main():
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise SystemExit(f"flow: {tool} not found")
    if not (FLOW_HOME / "Makefile").exists():
        raise SystemExit(f"flow: no flow at {FLOW_HOME}")
    BUILD_DIR.mkdir(parents=True, exist_ok=True)
    environment = flow_environment()
    start = time.monotonic()

    # Reuse a finished run of the same inputs. The flow's make rules see neither
    # a changed setting nor a finished layout (its GDS merge always reruns), so
    # anything else starts from scratch.
    stamp = BUILD_DIR / "inputs.sha256"
    digest = inputs_digest()
    finished = FINAL_GDS.exists() and any(DRC_DIR.glob("*_full.lyrdb"))
    if stamp.exists() and stamp.read_text().strip() == digest and finished:
        print(f"flow: up to date; results in {BUILD_DIR}")
        return
    stamp.unlink(missing_ok=True)
    clear_results()

    # run the stages
    for stage in STAGES:
        run_stage(stage, environment)
    if not FINAL_GDS.exists():
        raise SystemExit(f"flow: no layout at {FINAL_GDS}")

    # check the layout
    run_drc(environment)

    stamp.write_text(digest + "\n")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: done in {time.monotonic() - start:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU; results in {BUILD_DIR}")


if __name__ == "__main__":
    main()
