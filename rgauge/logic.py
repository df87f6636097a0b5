"""Logic testbench in Icarus"""
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("rg_logic.sv", "rg_sequencer.sv", "rg_counter.sv", "rg_results.sv", "rg_clock_gate.sv")]
BENCH = ROOT / "tests/cases/rg_logic_tb.sv"
RESET_LINE = re.compile(r"^reset: (.*) unknown output bits (in reset|after release)$", re.MULTILINE)


class TestbenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise TestbenchError(f"{name} is not on PATH")
    return path


def run_testbench(work):
    """Compile the testbench with the RTL in work, run it and return its log."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / "rg_logic_tb.vvp"

    # compile the testbench with the RTL
    print(f"compiling {BENCH.name} with iverilog", flush=True)
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(BENCH), *map(str, RTL)],
                              capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        raise TestbenchError(f"iverilog failed\n{compiled.stdout}{compiled.stderr}")

    # run it
    print("running with vvp", flush=True)
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=600, cwd=work)
    (work / "rg_logic_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TestbenchError(f"vvp exited with {result.returncode}\n{result.stderr}")
    return result.stdout


def reset_unknowns(log):
    """Unknown output bits in reset and after release, added, from the testbench log."""
    counts = {}
    for value, moment in RESET_LINE.findall(log):
        if not value.isdigit():
            raise ValueError(f"garbled reset count: {value!r}")
        if moment in counts:
            raise ValueError(f"two reset counts {moment}")
        counts[moment] = int(value)
    missing = {"in reset", "after release"} - counts.keys()
    if missing:
        raise ValueError("no reset count " + " or ".join(sorted(missing)))
    return sum(counts.values())
