#------------------------------------------------------------------------------
# run_table.py  CPU minutes of every simulation in one CI run
#------------------------------------------------------------------------------
# Reads the folders that CI's signoff runs leave (build/signoff/NAME) and prints
# the run table of the design review as reStructuredText. Every simulation's
# log must carry the line that measure/cpu_time.py prints.
import argparse
import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.cpu_time import LABEL  # noqa: E402


class TableError(ValueError):
    pass


def run_seconds(path):
    """CPU seconds printed in one run.log; a log without them fails."""
    try:
        with open(path, errors="replace") as handle:
            lines = [line[line.index(LABEL):] for line in handle if LABEL in line]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if len(lines) != 1:
        raise TableError(f"{path} holds {len(lines)} lines of CPU time, not one")
    try:
        seconds = float(lines[0][len(LABEL):])
    except ValueError:
        raise TableError(f"{path}: cannot read '{lines[0].strip()}'") from None
    if not seconds >= 0:
        raise TableError(f"{path}: CPU time {seconds} is not a time")
    return seconds


def collect(folder):
    """(configuration, testbench, case, seconds) for every simulation under folder.

    A simulation's log lies in spec/BENCH/CASE, as run.log for a deck and as
    command.log for a command testbench; a fault's runs lie under faults/NAME/run.
    """
    runs = []
    config = os.path.basename(os.path.normpath(folder))
    for root, _, files in os.walk(folder):
        logs = [name for name in ("run.log", "command.log") if name in files]
        parts = os.path.relpath(root, folder).split(os.sep)
        if not logs or "spec" not in parts:
            continue
        at = len(parts) - 1 - parts[::-1].index("spec")
        if len(parts) - at < 3:
            raise TableError(f"{root} is not a testbench's case folder")
        testbench, case = parts[at + 1], "/".join(parts[at + 2:])
        if parts[0] == "faults":
            case = f"fault {parts[1]} {case}"
        for log in logs:
            runs.append((config, testbench, case, run_seconds(os.path.join(root, log))))
    if not runs:
        raise TableError(f"no simulation log under {folder}")
    return sorted(runs)


def table(runs, ci_cpu_minutes=None):
    by_bench = defaultdict(lambda: [0, 0.0])
    for config, testbench, case, seconds in runs:
        if case.startswith("fault "):
            testbench += " under " + case.split()[1]
        by_bench[(config, testbench)][0] += 1
        by_bench[(config, testbench)][1] += seconds / 60

    rows = [(config, testbench, str(count), f"{minutes:.1f}")
            for (config, testbench), (count, minutes) in sorted(by_bench.items())]
    total = sum(seconds for *_, seconds in runs) / 60
    rows.append(("all", "simulations", str(len(runs)), f"{total:.1f}"))
    if ci_cpu_minutes is not None:
        rows.append(("all", "other tools (CI less simulations)", "",
                     f"{ci_cpu_minutes - total:.1f}"))
        rows.append(("all", "CI as .ci/run reports it", "", f"{ci_cpu_minutes:.1f}"))

    heading = ("Configuration", "Testbench", "Runs", "CPU minutes")
    widths = [max(len(row[i]) for row in [heading, *rows]) for i in range(4)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(heading, widths)), rule]
    lines += ["  ".join(cell.ljust(w) for cell, w in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def detail(runs):
    return "\n".join(f"{config:24s} {testbench:16s} {case:32s} {seconds / 60:7.2f}"
                     for config, testbench, case, seconds in runs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU minutes of every simulation in one CI run")
    parser.add_argument("folders", nargs="+", help="signoff output folders, build/signoff/NAME")
    parser.add_argument("--ci-cpu-minutes", type=float, help="the CPU minutes that .ci/run printed")
    parser.add_argument("--runs", action="store_true", help="one line for every run as well")
    options = parser.parse_args(argv)

    try:
        runs = [run for folder in options.folders for run in collect(folder)]
    except TableError as error:
        print(f"run_table: {error}", file=sys.stderr)
        return 1
    print(table(runs, options.ci_cpu_minutes))
    if options.runs:
        print()
        print(detail(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
