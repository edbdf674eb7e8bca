#------------------------------------------------------------------------------
# run_flow.py  stock OpenROAD flow of tune_ctrl and its figures
#------------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.cpu_time import own_seconds, report  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "tune_ctrl.sdc"
TIMER = ROOT / "flow" / "time_corner.tcl"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
SETTINGS = ("CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")


class FlowError(Exception):
    pass


def run_folder():
    if len(sys.argv) > 1:
        return Path(sys.argv[1]).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "flow"


def make_command(folder, *targets):
    return ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", *targets]


def flow_settings(folder, environment, names):
    targets = [f"print-{name}" for name in names]
    result = subprocess.run(make_command(folder, "-s", *targets), cwd=folder, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make print failed: {result.stderr.strip()}")
    settings = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            settings[name] = value.split()
    missing = [name for name in names if not settings.get(name)]
    if missing:
        raise FlowError(f"the flow gives no value for {', '.join(missing)}")
    return settings


def last_count(path, pattern):
    counts = re.findall(pattern, path.read_text(), re.MULTILINE)
    if not counts:
        raise FlowError(f"{path.name} has no line matching {pattern!r}")
    return int(counts[-1])


def slack(text, name, corner):
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{name} is printed {len(values)} times at the {corner} corner")
    value = float(values[0])
    # an unconstrained design reports an infinite slack
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{name} of {value} at the {corner} corner is not a timed slack")
    return value


#---------------------------------------------------------------- flow
def run_flow(folder, environment):
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    log = folder / "flow.log"
    with open(log, "w") as handle:
        result = subprocess.run(make_command(folder), cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError("the flow failed, last lines of flow.log:\n" + "\n".join(tail))


#---------------------------------------------------------------- timing
def time_corners(folder, environment, settings):
    results = Path(settings["RESULTS_DIR"][0])
    corners = settings["CORNERS"]
    libraries = flow_settings(folder, environment, [f"{corner.upper()}_LIB_FILES" for corner in corners])
    setup, hold = [], []
    for corner in corners:
        corner_environment = dict(environment,
                                  LIBERTY=" ".join(libraries[f"{corner.upper()}_LIB_FILES"]),
                                  ODB=str(results / "6_final.odb"),
                                  SPEF=str(results / "6_final.spef"),
                                  SDC=str(SDC))
        result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "2",
                                 str(TIMER)],
                                cwd=folder, env=corner_environment, capture_output=True, text=True)
        (folder / f"timing_{corner}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise FlowError(f"timing at the {corner} corner failed: {result.stderr.strip()}")
        setup.append(slack(result.stdout, "setup_slack_ns", corner))
        hold.append(slack(result.stdout, "hold_slack_ns", corner))
    return min(setup), min(hold)


#---------------------------------------------------------------- violations
def count_violations(settings):
    route_log = Path(settings["LOG_DIR"][0]) / "5_2_route.log"
    route_report = Path(settings["REPORTS_DIR"][0]) / "5_route_drc.rpt"
    for path in (route_log, route_report):
        if not path.is_file():
            raise FlowError(f"{path.name} is missing")

    # The router leaves its report empty when it ends clean, so the count in the
    # report is checked against the last iteration in the log.
    drc = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
    reported = len(re.findall(r"^\s*violation type:", route_report.read_text(), re.MULTILINE))
    if reported != drc:
        raise FlowError(f"5_route_drc.rpt lists {reported} violations, the route log {drc}")

    antenna = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.")
    return drc + antenna


#---------------------------------------------------------------- main
def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)

    # Yosys's abc can hang under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")

    run_flow(folder, environment)
    settings = flow_settings(folder, environment, SETTINGS)
    setup, hold = time_corners(folder, environment, settings)
    violations = count_violations(settings)

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        report(own_seconds())
