"""Raven-Gauge logic testbench in Icarus"""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("rg_logic.sv", "rg_sequencer.sv", "rg_counter.sv", "rg_results.sv")]
BENCH = ROOT / "tests/cases/rg_logic_tb.sv"
BUILD = ROOT / "build/logic"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.fixture(scope="module")
def log():
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "rg_logic_tb.vvp"

    # compile the testbench and the product RTL
    print(f"compiling {BENCH.name} with iverilog", flush=True)
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(BENCH), *map(str, RTL)],
                              capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        pytest.fail(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    # run it
    print("running with vvp", flush=True)
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                            timeout=600, cwd=BUILD)
    (BUILD / "rg_logic_tb.log").write_text(result.stdout + result.stderr)
    print(result.stdout)
    if result.returncode != 0:
        pytest.fail(f"vvp exited with {result.returncode}:\n{result.stderr}")
    return result.stdout


def test_testbench_passes(log):
    tally = re.findall(r"^(\d+) passed, (\d+) failed$", log, re.MULTILINE)
    assert len(tally) == 1, "no single 'N passed, N failed' line in the testbench output"
    passed, failed = map(int, tally[0])
    misses = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert failed == 0 and not misses, "\n".join(misses)
    assert passed == log.count("\nPASS ") + log.startswith("PASS "), "tally does not match the PASS lines"
    assert passed > 0


def test_reset_leaves_no_unknown_output(log):
    counts = re.findall(r"^reset: (\d+) unknown output bits", log, re.MULTILINE)
    assert len(counts) == 2, "reset counts missing from the testbench output"
    assert all(int(count) == 0 for count in counts), f"unknown output bits after reset: {counts}"
