# Logic flow bench

import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

PROJECT_DIR = Path(__file__).resolve().parent.parent
BUILD_DIR = PROJECT_DIR / "build" / "flow"
RESULTS_DIR = BUILD_DIR / "results"
SDC_FILE = PROJECT_DIR / "flow" / "constraint.sdc"
LIB_DIR = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lib"
CORNER_LIBS = {
    "slow": LIB_DIR / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIB_DIR / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DONE_MARK = "timing report complete"

STA_SCRIPT = """\
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "{done}"
"""


class ReportError(Exception):
    pass


def parse_worst_slack(text, kind):
    # Take the single 'worst slack max|min X' line of one corner's report.
    if DONE_MARK not in text:
        raise ReportError("the timing report is incomplete")
    values = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    try:
        slack = float(values[0])
    except ValueError:
        raise ReportError(f"unreadable worst slack {kind}: {values[0]!r}") from None
    # OpenSTA gives a huge value when no path is constrained.
    if not math.isfinite(slack) or abs(slack) > 1e6:
        raise ReportError(f"no constrained {kind} path (worst slack {values[0]})")
    return slack


def parse_check_setup(text):
    match = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text,
                      re.MULTILINE | re.DOTALL)
    if match is None:
        raise ReportError("no check_setup section in the timing report")
    if match.group(1).strip():
        raise ReportError("check_setup found problems:\n" + match.group(1).strip())


def worst_over_corners(reports, kind):
    if not reports:
        raise ReportError("no corner reports")
    return min(parse_worst_slack(text, kind) for text in reports.values())


def parse_router_violations(log_text, report_text):
    # The log's last count belongs to the last pass of the router; the report
    # lists each violation that remains.
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise ReportError("the detailed-route log has no violation count")
    listed = report_text.count("violation type:")
    return max(int(counts[-1]), listed)


def count_klayout_violations(lyrdb_text):
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise ReportError(f"unreadable DRC results: {error}") from None
    if root.tag != "report-database":
        raise ReportError("DRC results are not a KLayout report database")
    return sum(1 for _ in root.iter("item"))


def run_flow():
    print("flow bench: running the flow", flush=True)
    result = subprocess.run([sys.executable, str(PROJECT_DIR / "flow" / "run.py")],
                            cwd=PROJECT_DIR)
    if result.returncode != 0:
        raise SystemExit(f"flow bench: the flow failed ({result.returncode})")


def count_violations():
    print("flow bench: counting violations", flush=True)
    log_path = BUILD_DIR / "logs" / "5_2_route.log"
    report_path = BUILD_DIR / "reports" / "5_route_drc.rpt"
    for path in (log_path, report_path):
        if not path.exists():
            raise SystemExit(f"flow bench: missing {path}")
    router = parse_router_violations(log_path.read_text(errors="replace"),
                                     report_path.read_text(errors="replace"))

    # count the kit deck's results
    databases = sorted((BUILD_DIR / "drc").glob("*_full.lyrdb"))
    if len(databases) != 1:
        raise SystemExit(f"flow bench: expected one full DRC result in {BUILD_DIR / 'drc'}, "
                         f"found {len(databases)}")
    klayout = count_klayout_violations(databases[0].read_text(errors="replace"))
    print(f"flow bench: {router} from the router, {klayout} from the kit's DRC deck "
          "(global density rules left to the die)")
    return router + klayout


def corner_report(corner, scratch):
    print(f"flow bench: timing at {corner}", flush=True)
    script = scratch / f"sta_{corner}.tcl"
    report = scratch / f"timing_{corner}.rpt"
    script.write_text(STA_SCRIPT.format(lib=CORNER_LIBS[corner], odb=RESULTS_DIR / "6_final.odb",
                                        sdc=SDC_FILE, spef=RESULTS_DIR / "6_final.spef",
                                        done=DONE_MARK))
    with open(report, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                stdout=output, stderr=subprocess.STDOUT, cwd=scratch)
    text = report.read_text(errors="replace")
    if result.returncode != 0:
        print(text[-3000:])
        raise SystemExit(f"flow bench: openroad failed at {corner} ({result.returncode})")
    parse_check_setup(text)
    return text


def main():
    if shutil.which("openroad") is None:
        raise SystemExit("flow bench: openroad not found")
    scratch = Path(os.environ.get("SIGNOFF_DIR", BUILD_DIR / "bench"))
    scratch.mkdir(parents=True, exist_ok=True)

    run_flow()
    for path in [RESULTS_DIR / "6_final.odb", RESULTS_DIR / "6_final.spef", SDC_FILE,
                 *CORNER_LIBS.values()]:
        if not path.exists():
            raise SystemExit(f"flow bench: missing {path}")

    try:
        violations = count_violations()

        # time each corner alone
        reports = {corner: corner_report(corner, scratch) for corner in CORNER_LIBS}
        setup = worst_over_corners(reports, "max")
        hold = worst_over_corners(reports, "min")
    except ReportError as error:
        raise SystemExit(f"flow bench: {error}")

    print(f"flow bench: timing reports in {scratch}")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
