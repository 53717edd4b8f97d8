import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "notalo_cal"
SLACKS = ("setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns")
SIZES = ("die_width_um", "die_height_um", "cell_count")

DRC_LINE = re.compile(r"violation type: \S.*|srcs:.*|bbox = \(.*\) on Layer \S+|comment:.*|"
                      r"congestion information:.*|type: \S.*")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"


# REPORT READERS
def read_drc(report, log):
    """Violations in the detailed router's report, which must agree with the count its log ends on."""
    count = 0
    for line in report.splitlines():
        line = line.strip()
        if not line:
            continue
        if not DRC_LINE.fullmatch(line):
            raise ValueError(f"unparsed line in the DRC report: {line!r}")
        if line.startswith("violation type:"):
            count += 1
    counts = VIOLATIONS_LINE.findall(log)
    if not counts:
        raise ValueError("the route log gives no count of violations")
    if int(counts[-1]) != count:
        raise ValueError(f"the DRC report lists {count} violations and the route log ends on {counts[-1]}")
    return count


def read_slacks(report):
    """Slacks and sizes from the per-corner report that flow/slack.tcl writes."""
    figures = {}
    for line in report.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"(\w+) ({NUMBER})", line.strip())
        if not match or match[1] not in SLACKS + SIZES:
            raise ValueError(f"unparsed line in the slack report: {line!r}")
        if match[1] in figures:
            raise ValueError(f"{match[1]} given twice")
        figures[match[1]] = float(match[2])
    missing = [name for name in SLACKS + SIZES if name not in figures]
    if missing:
        raise ValueError(f"the slack report lacks {', '.join(missing)}")
    # OpenSTA gives an unconstrained corner a slack of about 1e30
    for name in SLACKS:
        if abs(figures[name]) > 1e6:
            raise ValueError(f"{name} is {figures[name]:g}: nothing is timed at that corner")
    return figures


# FLOW
def environment(folder):
    # A calling make's variables (CORNERS among them) would reach the flow's make through MAKEFLAGS
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return env | {
        "FLOW_HOME": env.get("FLOW_HOME", "/opt/orfs/flow"),
        "PDK_ROOT": env.get("PDK_ROOT", "/opt/pdk"),
        "NOTALO_FLOW_DIR": str(folder / "design"),
        "NOTALO_SLACK_REPORT": str(folder / "slack.rpt"),
        "DESIGN_CONFIG": str(folder / "design" / "config.mk"),
        "WORK_HOME": str(folder / "work"),
        "NUM_CORES": "1",
    }


def run(rtl, folder):
    """Copy what the flow needs into folder, run the stock flow to a routed GDS, and time the result."""
    folder = folder.resolve()
    if folder.exists():
        shutil.rmtree(folder)
    design = folder / "design"
    design.mkdir(parents=True)
    shutil.copy(rtl, design / f"{DESIGN}.sv")
    for name in ("config.mk", f"{DESIGN}.sdc", "slack.tcl"):
        shutil.copy(ROOT / "flow" / name, design / name)
    env = environment(folder)
    flow_home = env["FLOW_HOME"]

    start = time.monotonic()
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={env['DESIGN_CONFIG']}", f"WORK_HOME={env['WORK_HOME']}",
            "NUM_CORES=1"]
    with open(folder / "flow.log", "w") as log:
        subprocess.run(make + ["finish"], env=env, stdout=log, stderr=subprocess.STDOUT, check=True)
    minutes = (time.monotonic() - start) / 60

    # Timing at each corner
    with open(folder / "slack.log", "w") as log:
        subprocess.run(make + ["run", f"RUN_SCRIPT={design / 'slack.tcl'}", "RUN_LOG_NAME_STEM=notalo_slack"],
                       env=env, stdout=log, stderr=subprocess.STDOUT, check=True)
    errors = [line for line in (folder / "slack.log").read_text().splitlines() if line.startswith("Error")]
    if errors:
        raise RuntimeError(f"timing at each corner failed: {errors[0]}")
    return minutes


def figures(folder):
    folder = folder.resolve()
    work = folder / "work"
    report = work / "reports" / "sky130hd" / DESIGN / "base" / "5_route_drc.rpt"
    log = work / "logs" / "sky130hd" / DESIGN / "base" / "5_2_route.log"
    for path in (report, log, folder / "slack.rpt"):
        if not path.is_file():
            raise FileNotFoundError(f"the flow left no {path}")
    result = {"drc_violations": read_drc(report.read_text(), log.read_text())}
    return result | read_slacks((folder / "slack.rpt").read_text())


def main(argv):
    rtl = Path(argv[1]) if len(argv) > 1 else ROOT / "rtl" / f"{DESIGN}.sv"
    folder = ROOT / "build" / "flow"
    minutes = run(rtl, folder)
    for name, value in figures(folder).items():
        print(f"{name} = {value:g}")
    print(f"flow run time {minutes:.1f} min on one thread, in {folder}")


if __name__ == "__main__":
    main(sys.argv)
