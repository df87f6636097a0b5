#!/usr/bin/env python3
"""Block benches at the crossings"""
import argparse
import dataclasses
import json
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scripts.stress import LIMIT_HV  # noqa: E402
from scripts.unit_sim import CROSSINGS  # noqa: E402

DOC = ROOT / "doc/crossings.rst"
CONFIG = ROOT / "signoff/raven_gauge.toml"
LIMITS = ROOT / "signoff/raven_gauge.limits.toml"
WALL = ROOT / "build/unit/crossings.json"

FIGURE = re.compile(r"^\s*([a-z_][\w().]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:\s|$)", re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*\bfailed!", re.IGNORECASE)
STOPS = ("timestep too small", "singular matrix", "gmin stepping failed", "source stepping failed")


@dataclasses.dataclass
class Check:
    text: str
    source: str
    test: object


@dataclasses.dataclass
class Bench:
    name: str
    deck: str
    blocks: str
    serves: str
    checks: object
    signoff: bool = False
    params: tuple = ()
    post: str = ""
    crossings: tuple = tuple(CROSSINGS)
    may_fail: tuple = ()


@dataclasses.dataclass
class Result:
    figures: dict
    failures: list
    checks: list

    @property
    def passed(self):
        return not self.failures and bool(self.checks) and all(ok for ok, _ in self.checks)


# read rows and bench settings
def limits():
    specs = tomllib.loads(LIMITS.read_text())["spec"] + tomllib.loads(CONFIG.read_text()).get("spec", [])
    return {spec["name"]: spec for spec in specs}


def signoff_options():
    return tomllib.loads(CONFIG.read_text())["spice"]["options"].split()


def signoff_may_fail(name):
    for bench in tomllib.loads(CONFIG.read_text())["bench"]:
        if bench["name"] == name:
            return tuple(bench.get("may_fail", ()))
    return ()


def figure(figures, name):
    if name.lower() not in figures:
        raise KeyError(name)
    return figures[name.lower()]


# build checks
def row(name, figure_name):
    spec = limits()[name]
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{figure_name} within {low:g} to {high:g} {spec['unit']}"
    elif low is not None:
        text = f"{figure_name} at least {low:g} {spec['unit']}"
    else:
        text = f"{figure_name} at most {high:g} {spec['unit']}"

    def test(figures, corner):
        value = figure(figures, figure_name)
        return (low is None or value >= low) and (high is None or value <= high)
    return Check(text, f"row {name}", test)


def at_most(figure_name, high, unit, source):
    return Check(f"{figure_name} at most {high:g} {unit}", source,
                 lambda figures, corner: figure(figures, figure_name) <= high)


def at_least(figure_name, low, unit, source):
    return Check(f"{figure_name} at least {low:g} {unit}", source,
                 lambda figures, corner: figure(figures, figure_name) >= low)


def fraction_of_rail(figure_name, rail, low, high, source):
    if low:
        text = f"{figure_name} at least {low:g} of {rail}"
        return Check(text, source, lambda figures, corner: figure(figures, figure_name) >= low * corner[rail])
    text = f"{figure_name} at most {high:g} of {rail}"
    return Check(text, source, lambda figures, corner: figure(figures, figure_name) <= high * corner[rail])


def stress_checks(source):
    return [at_most(name, LIMIT_HV, "V", source) for name in ("vgs_max", "vgd_max", "vds_max")]


# cell budgets and sources
CLOCK_BURST_NS = 4.0
CLOCK_GAP_NS = 1.0
DECISION_NS = 40.0
SHIFTER_NS = 10.0
RAMP_SPREAD_MV = 1.5
RAMP_TOP_V = 2.3
BUDGET = "architecture, Blocks"
RATIO = "design notes, Second revision of the clock and decision path"
STRESS = "design notes, Overstress in the revised comparator"
BLOCKS = "block reference"


def clock_gaps():
    checks = []
    for gap, opening in (("gap_p1d_p2_ns", ("fall_time_p1_ns", "fall_time_p1d_ns")),
                         ("gap_p2d_p1_ns", ("fall_time_p2_ns", "fall_time_p2d_ns"))):
        text = f"{gap} at least {CLOCK_GAP_NS:g} ns and above {' and '.join(opening)}"

        def test(figures, corner, gap=gap, opening=opening):
            value = figure(figures, gap)
            return value >= CLOCK_GAP_NS and all(value > figure(figures, name) for name in opening)
        checks.append(Check(text, BUDGET, test))
    return checks


def clock_burst():
    text = f"every rise_*_ns and fall_*_ns at most {CLOCK_BURST_NS:g} ns"

    def test(figures, corner):
        edges = [value for name, value in figures.items()
                 if re.fullmatch(r"(rise|fall)_\w+_ns", name) and not name.startswith("fall_time")]
        if len(edges) < 16:
            raise KeyError("rise_*_ns, fall_*_ns")
        return max(edges) <= CLOCK_BURST_NS
    return Check(text, BUDGET, test)


def shifter_delays():
    text = f"every shifter delay (*_rise, *_fall) at most {SHIFTER_NS:g} ns"

    def test(figures, corner):
        delays = [value for name, value in figures.items() if re.fullmatch(r"[a-z0-9]+_(rise|fall)", name)]
        if len(delays) < 22:
            raise KeyError("*_rise, *_fall")
        return all(0 < value <= SHIFTER_NS * 1e-9 for value in delays)
    return Check(text, BUDGET, test)


def present(*names):
    text = f"{', '.join(names)} measured"
    return Check(text, BLOCKS + ", rg_lslv", lambda figures, corner: all(figure(figures, name) > 0 for name in names))


def benches():
    return [
        Bench("hold", "benches/hold.sp", "rg_core, rg_caparray, rg_comp, rg_clkgen, rg_lshv",
              "hold_droop_hot", lambda: [row("hold_droop_hot", "droop_mV")],
              signoff=True, crossings=("ff_hot_low",), may_fail=signoff_may_fail("hold")),
        Bench("accuracy", "benches/accuracy.sp", "rg_core, rg_caparray, rg_ota",
              "accuracy_mismatch", lambda: [row("accuracy_mismatch", "cx_error_fF")],
              signoff=True, post="benches/accuracy_post.py"),
        Bench("comp_offset", "benches/comp_offset.sp", "rg_comp",
              "comp_offset_change and the budget of rg_comp", lambda: [
                  row("comp_offset_change", "change_mV"),
                  at_most("delay_0p40_ns", DECISION_NS, "ns", BUDGET),
                  at_most("delay_2p30_ns", DECISION_NS, "ns", BUDGET),
                  at_least("capture_0p40_ns", 0, "ns", BUDGET),
                  at_least("capture_2p30_ns", 0, "ns", BUDGET)],
              signoff=True),
        Bench("stab_ctov", "benches/stab_ctov.sp", "rg_ota (C-to-V), rg_core, rg_bias",
              "phase_margin_ctov", lambda: [row("phase_margin_ctov", "pm_deg")], signoff=True),
        Bench("stab_gain", "benches/stab_gain.sp", "rg_ota (gain), rg_core, rg_bias",
              "phase_margin_gain", lambda: [row("phase_margin_gain", "pm_deg")], signoff=True),
        Bench("stab_ramp", "benches/stab_ramp.sp", "rg_ota (ramp), rg_ramp, rg_bias",
              "phase_margin_ramp", lambda: [row("phase_margin_ramp", "pm_deg")], signoff=True),
        Bench("startup", "benches/startup.sp", "rg_bias",
              "bias_startup", lambda: [row("bias_startup", "ibias_pct")], signoff=True, params=("tramp=1e-3",)),
        Bench("ramp_fast", "benches/unit/ramp_fast.sp", "rg_ramp",
              "budget of rg_ramp", lambda: [
                  at_most("residual_spread_mv", RAMP_SPREAD_MV, "mV", RATIO),
                  at_least("last_decision", RAMP_TOP_V, "V", "the testbench's title")]),
        Bench("clkgen_phases", "benches/unit/clkgen_phases.sp", "rg_clkgen",
              "budget of rg_clkgen", lambda: clock_gaps() + [
                  clock_burst(),
                  at_least("gap_p1_p1d_ns", 0, "ns", BLOCKS + ", rg_clkgen"),
                  at_least("gap_p2_p2d_ns", 0, "ns", BLOCKS + ", rg_clkgen"),
                  fraction_of_rail("stop_p1_min", "vdd", 0.9, None, BLOCKS + ", rg_clkgen"),
                  fraction_of_rail("stop_p1d_min", "vdd", 0.9, None, BLOCKS + ", rg_clkgen"),
                  fraction_of_rail("stop_p2_max", "vdd", None, 0.1, BLOCKS + ", rg_clkgen"),
                  fraction_of_rail("stop_lat_max", "vdd", None, 0.1, BLOCKS + ", rg_clkgen")]),
        Bench("decision_path", "benches/unit/decision_path.sp", "rg_comp, rg_clkgen",
              "budget of rg_comp", lambda: [
                  at_most("wrong", 0, "decisions", BUDGET),
                  at_most("decision_0p5mv_ns", DECISION_NS, "ns", BUDGET),
                  at_least("capture_margin_5mv_ns", 0, "ns", BUDGET),
                  at_least("capture_margin_0p5mv_ns", 0, "ns", BUDGET)]
              + stress_checks(STRESS)),
        Bench("lshv_loads", "benches/unit/lshv_loads.sp", "rg_lshv",
              "budget of rg_lshv", lambda: [
                  shifter_delays(),
                  fraction_of_rail("clk_absent", "vdd", None, 0.1, BLOCKS + ", rg_lshv"),
                  fraction_of_rail("drv_absent", "vdd", None, 0.1, BLOCKS + ", rg_lshv"),
                  fraction_of_rail("drvb_absent", "vdd", 0.9, None, BLOCKS + ", rg_lshv")]
              + stress_checks(STRESS)),
        Bench("lslv_switch", "benches/unit/lslv_switch.sp", "rg_lslv",
              "budget of rg_lslv", lambda: [
                  present("tpd_rise", "tpd_fall"),
                  fraction_of_rail("out_high", "vddd", 0.9, None, BLOCKS + ", rg_lslv"),
                  fraction_of_rail("out_low", "vddd", None, 0.1, BLOCKS + ", rg_lslv")]),
    ]


# place and command a case
def run_folder(bench, crossing):
    return ROOT / "build/unit" / pathlib.Path(bench.deck).stem / crossing


def command(bench, crossing):
    words = ["python3", "scripts/unit_sim.py", bench.deck, "--corner", crossing]
    for param in bench.params:
        words += ["--param", param]
    if bench.signoff:
        for option in signoff_options():
            words += ["--option", option]
    return words


def corner_values(crossing):
    values = dict(CROSSINGS[crossing])
    values.update(values.pop("params"))
    return values


# read one run
def parse_log(text, may_fail=()):
    figures, failures = {}, []
    for line in text.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed:
            name = failed.group(1).lower()
            figures.pop(name, None)
            if name not in may_fail:
                failures.append(f"measure {name} failed")
            continue
        lowered = line.lower()
        for stop in STOPS:
            if stop in lowered:
                failures.append(f"stopped: {line.strip()}")
        if lowered.lstrip().startswith("error") and "measure" not in lowered:
            failures.append(line.strip())
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))

    # drop voltages, lengths and memory
    for name in [name for name in figures if name.startswith(("length(", "v(")) or name == "stack"]:
        del figures[name]
    return figures, list(dict.fromkeys(failures))


def judge(figures, failures, checks, corner):
    results = []
    for check in checks:
        try:
            ok = bool(check.test(figures, corner))
            results.append((ok, f"{check.text} ({check.source})"))
        except KeyError as missing:
            results.append((False, f"{check.text} ({check.source}): {missing.args[0]} not printed"))
    if not figures:
        failures = failures + ["the run printed no figures"]
    return Result(figures, failures, results)


def read_run(bench, crossing):
    folder = run_folder(bench, crossing)
    record_path = folder / "crossings.json"
    if not record_path.exists():
        return None, Result({}, ["not run"], [])
    record = json.loads(record_path.read_text())
    log = folder / "run.log"
    text = log.read_text() if log.exists() else ""
    if bench.post:
        post = folder / "post.log"
        text += "\n" + (post.read_text() if post.exists() else "")
    figures, failures = parse_log(text, bench.may_fail)
    if record["exit"] != 0:
        failures.insert(0, f"exit status {record['exit']}")
    if bench.post and record.get("post_exit", 1) != 0:
        failures.append(f"{bench.post} exit status {record.get('post_exit')}")
    return record, judge(figures, failures, bench.checks(), corner_values(crossing))


# run the cases
def start(bench, crossing):
    folder = run_folder(bench, crossing)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "crossings.json").unlink(missing_ok=True)
    output = open(folder / "unit_sim.out", "w")
    process = subprocess.Popen(command(bench, crossing), cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    return process, output, time.time()


def finish(bench, crossing, process, started):
    folder = run_folder(bench, crossing)
    record = {"command": " ".join(command(bench, crossing)), "exit": process.returncode}

    # form Cx after the accuracy run
    if bench.post:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(CROSSINGS[crossing]["vdd"]))
        post = subprocess.run(["python3", bench.post], cwd=ROOT, env=environment, capture_output=True, text=True)
        (folder / "post.log").write_text(post.stdout + post.stderr)
        record["post"] = f"SIGNOFF_DIR={folder.relative_to(ROOT)} SIGNOFF_VDD={CROSSINGS[crossing]['vdd']} python3 {bench.post}"
        record["post_exit"] = post.returncode
    record["wall_s"] = round(time.time() - started, 1)
    (folder / "crossings.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def run_all(cases, jobs):
    waiting = list(cases)
    running = []
    total = len(cases)
    done = 0
    while waiting or running:
        while waiting and len(running) < jobs:
            bench, crossing = waiting.pop(0)
            process, output, started = start(bench, crossing)
            running.append((bench, crossing, process, output, started))
            print(f"crossings: started {bench.name} at {crossing}", flush=True)
        time.sleep(1)
        for item in list(running):
            bench, crossing, process, output, started = item
            if process.poll() is None:
                continue
            running.remove(item)
            output.close()
            record = finish(bench, crossing, process, started)
            done += 1

            # Report, but keep the runs going if the report itself fails: the
            # page is written again at the end, where such a fault shows.
            try:
                _, result = read_run(bench, crossing)
                verdict = "pass" if result.passed else "FAIL"
                print(f"crossings: {done} of {total}, {bench.name} at {crossing}, {record['wall_s']} s, {verdict}",
                      flush=True)
                for failure in result.failures:
                    print(f"crossings:   {failure}", flush=True)
                for ok, text in result.checks:
                    if not ok:
                        print(f"crossings:   missed {text}", flush=True)
                write_doc()
            except Exception as error:
                print(f"crossings: {done} of {total}, {bench.name} at {crossing}, report failed: {error!r}", flush=True)


# write the page
def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in rows]
    return lines + [rule, ""]


def verdict_word(record, result):
    if record is None:
        return "no result"
    return "pass" if result.passed else "fail"


def write_doc():
    all_benches = benches()
    lines = [
        ".. Generated by make crossings (scripts/crossings.py). Do not edit.",
        "",
        "Crossings",
        "=========",
        "",
        "Before the corners count as closed, the shortest testbench of each analog",
        "block runs once at each crossing of the specification's ranges, outside",
        "CI. ``make crossings`` runs them through ``scripts/unit_sim.py``, two",
        "ngspice runs at a time, and writes this page. A sign-off deck is given",
        "sign-off's solver options, which its own options then override. Every run",
        "uses nominal devices (no mismatch sample), so comp_offset gives the",
        "comparator's offset change without mismatch, and the ten samples of its",
        "row are not run here.",
        "",
    ]
    lines += table(("Crossing", "Process", "VDDA (V)", "VDDD (V)", "Temp (C)", "Res", "Cap"), [
        (name, corner["process"], corner["vdd"], corner["params"]["vddd"], corner["temp"], corner["res"], corner["cap"])
        for name, corner in CROSSINGS.items()])
    lines += [
        "The hold testbench runs only at ff_hot_low, where the droop has the least",
        "headroom. It is the one long run, so it starts first and holds one of the",
        "two runs for most of the target's time.",
        "",
    ]
    lines += table(("Testbench", "Blocks", "Judged against"),
                   [(bench.name, bench.blocks, bench.serves) for bench in all_benches])
    lines += [
        "A budget is the cell's figure in the Blocks table of the Raven-Gauge",
        "architecture, and each check names its source.",
        "A case passes when its run ends normally and every check is met. A run",
        "that stops, prints nothing or leaves a checked figure unmeasured fails, and",
        "so does a failed measure that sign-off does not allow to fail.",
        "",
        "Results",
        "-------",
        "",
    ]
    rows, details = [], []
    for bench in all_benches:
        cells = [bench.name]
        for crossing in CROSSINGS:
            if crossing not in bench.crossings:
                cells.append("")
                continue
            record, result = read_run(bench, crossing)
            cells.append(verdict_word(record, result))
            details.append((bench, crossing, record, result))
        rows.append(cells)
    lines += table(["Testbench"] + list(CROSSINGS), rows)
    if WALL.exists():
        wall = json.loads(WALL.read_text())
        lines += [f"The last whole run of ``make crossings`` took {wall['wall_s'] / 60:.1f} minutes"
                  f" ({wall['runs']} runs).", ""]

        # name rows from later runs
        later = sorted({bench.name for bench, crossing, record, _ in details if record is not None
                        and (run_folder(bench, crossing) / "crossings.json").stat().st_mtime > WALL.stat().st_mtime})
        if later:
            names = later[0] if len(later) == 1 else f"{', '.join(later[:-1])} and {later[-1]}"
            lines += [f"The rows of {names} come from later runs of"
                      " ``python3 scripts/crossings.py --only NAME``.", ""]

    # add one section a case
    for bench, crossing, record, result in details:
        title = f"{bench.name} at {crossing}"
        lines += [title, "~" * len(title), ""]
        if record is None:
            lines += ["No result: the run has not finished.", ""]
            continue
        lines += ["Command::", "", f"   {record['command']}"]
        if record.get("post"):
            lines.append(f"   {record['post']}")
        lines += ["", f"Wall time {record['wall_s']} s.", ""]
        if result.figures:
            lines += ["Figures::", ""]
            lines += [f"   {name} = {value:.6g}" for name, value in result.figures.items()]
            lines.append("")
        if result.failures:
            lines += ["Failures:", ""] + [f"- {failure}" for failure in result.failures] + [""]
        lines += ["Checks:", ""]
        lines += [f"- {'met' if ok else 'missed'}: {text}" for ok, text in result.checks]
        lines += ["", f"Verdict: {verdict_word(record, result)}.", ""]
    DOC.write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--only", action="append", default=[], help="bench name, repeatable")
    parser.add_argument("--crossing", action="append", default=[], help="crossing name, repeatable")
    parser.add_argument("--report", action="store_true", help="write the document from the run folders, run nothing")
    args = parser.parse_args()

    cases = [(bench, crossing) for bench in benches() for crossing in bench.crossings
             if (not args.only or bench.name in args.only) and (not args.crossing or crossing in args.crossing)]
    started = time.time()
    if not args.report:
        print(f"crossings: {len(cases)} runs, {args.jobs} at a time", flush=True)
        run_all(cases, args.jobs)
        wall_time = time.time() - started
        print(f"crossings: wall time {wall_time / 60:.1f} minutes", flush=True)

        # keep a whole run's wall time
        if not args.only and not args.crossing:
            WALL.write_text(json.dumps({"wall_s": round(wall_time, 1), "runs": len(cases)}) + "\n")
    write_doc()
    failed = [f"{bench.name} at {crossing}" for bench, crossing in cases if not read_run(bench, crossing)[1].passed]
    print(f"crossings: {len(cases) - len(failed)} of {len(cases)} passed, {DOC.relative_to(ROOT)} written", flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
