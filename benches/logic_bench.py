#!/usr/bin/env python3
#------------------------------------------------------------------------------
# logic_bench.py  tune_ctrl testbench and reset test in Icarus
#------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.cpu_time import own_seconds, report  # noqa: E402

RESET_CASES = ["power_up_clock_held", "power_up_clock_running", "power_up_en_low", "en_low"]
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
TIMEOUT_S = 600

CASE_LINE = re.compile(r"case (\w+): (\d+) checks, (\d+) failures")
TOTAL_LINE = re.compile(r"total: (\d+) checks, (\d+) failures")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
REPORT_LINE = re.compile(r"(?:mismatch|unknown) at [\d.]+ ns in (\w+): .+")
END_LINE = "end of run"


class BenchError(Exception):
    pass


#---------------------------------------------------------------- log parsing
# Failures are taken from the case lines. A line out of place, a missing end or a
# total that differs from the cases' sum is an error, never a count.
def parse_log(text, expected_cases=None):
    cases = {}
    reported = set()
    total = None
    ended = False
    finished = False

    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if finished:
            raise BenchError(f"line {number} after the end of the run: {line!r}")
        if not line:
            continue
        if ended:
            if FINISH_LINE.fullmatch(line):
                finished = True
                continue
            raise BenchError(f"line {number} after the end of the run: {line!r}")
        match = REPORT_LINE.fullmatch(line)
        if match:
            reported.add(match.group(1))
            continue
        if line == END_LINE:
            ended = True
            continue

        match = CASE_LINE.fullmatch(line)
        if match:
            name, checks, failures = match.group(1), int(match.group(2)), int(match.group(3))
            if name in cases:
                raise BenchError(f"case {name} reported twice")
            if checks == 0:
                raise BenchError(f"case {name} made no checks")
            cases[name] = (checks, failures)
            continue

        match = TOTAL_LINE.fullmatch(line)
        if match:
            if total is not None:
                raise BenchError("two totals")
            total = (int(match.group(1)), int(match.group(2)))
            continue

        raise BenchError(f"line {number} not understood: {line!r}")

    if not ended:
        raise BenchError("the log stops before the end of the run")
    if not cases:
        raise BenchError("no case reported")
    if expected_cases is not None and sorted(cases) != sorted(expected_cases):
        raise BenchError(f"cases {sorted(cases)} reported, {sorted(expected_cases)} expected")

    for name in reported:
        if cases.get(name, (0, 0))[1] == 0:
            raise BenchError(f"failures reported in {name}, which counts none")

    failures = sum(case[1] for case in cases.values())
    if total is not None:
        checks = sum(case[0] for case in cases.values())
        if total != (checks, failures):
            raise BenchError(f"total {total} differs from the cases' sum {(checks, failures)}")
    return failures


#---------------------------------------------------------------- tools
def run(command, log, cwd, env=None):
    try:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        log.write_text(f"{' '.join(command)}\n{error}\n")
        raise BenchError(f"{command[0]} did not run: {error}")
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log.name}")
    return result.stdout


def compile_bench(output, sources, log, run_dir, defines=()):
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(output)]
    command += [f"-D{define}" for define in defines]
    command += [str(source) for source in sources]
    run(command, log, run_dir)


def simulate(image, log, run_dir, expected_cases=None, arguments=()):
    text = run(["vvp", "-n", str(image), *arguments], log, run_dir)
    return parse_log(text, expected_cases)


#---------------------------------------------------------------- gate netlist
# synth/tune_ctrl.tcl reads rtl/ and writes build/ from its working folder, so it
# runs in a copy of that layout inside the run folder
def synthesise(root, run_dir):
    folder = run_dir / "synth"
    (folder / "rtl").mkdir(parents=True, exist_ok=True)
    (folder / "build").mkdir(exist_ok=True)
    shutil.copy(root / "rtl" / "tune_ctrl.sv", folder / "rtl" / "tune_ctrl.sv")

    netlist = folder / "tune_ctrl_gates.v"
    netlist.unlink(missing_ok=True)
    script = folder / "gates.tcl"
    script.write_text(f"source {root / 'synth' / 'tune_ctrl.tcl'}\n"
                      f"write_verilog -noattr {netlist.name}\n")

    env = dict(os.environ, TMPDIR="/tmp")
    run(["yosys", "-q", "-l", "yosys.log", "-c", script.name], folder / "yosys.out", folder, env)

    if not netlist.is_file():
        raise BenchError("Yosys wrote no gate netlist")
    text = netlist.read_text()
    if "module tune_ctrl(" not in text:
        raise BenchError("the gate netlist holds no module tune_ctrl")
    if re.search(r"^\s*\\?\$_", text, re.MULTILINE):
        raise BenchError("the gate netlist holds unmapped Yosys cells")
    return netlist


#---------------------------------------------------------------- checks
# signoff reads every "name = number" on stdout as a figure, so quoted log lines
# lose their equals signs
def plain(error):
    return str(error).replace("=", ":")


def main():
    root = Path.cwd()
    if "SIGNOFF_DIR" not in os.environ or "PDK_ROOT" not in os.environ:
        print("SIGNOFF_DIR and PDK_ROOT must be set", file=sys.stderr)
        print("failures = 1")
        return 1
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ["PDK_ROOT"]) / CELL_MODELS

    benches = root / "benches"
    design = root / "rtl" / "tune_ctrl.sv"
    failures = 0
    broken = []

    def check(name, action):
        nonlocal failures
        try:
            count = action()
        except BenchError as error:
            broken.append(name)
            print(f"{name}: could not run ({plain(error)})")
            return
        failures += count
        print(f"{name}: {count} failures")

    # RTL against the model
    def rtl_bench():
        image = run_dir / "tune_ctrl_tb.vvp"
        compile_bench(image, [benches / "tune_ctrl_tb.sv", benches / "tune_ctrl_model.sv", design],
                      run_dir / "tune_ctrl_tb.compile.log", run_dir)
        return simulate(image, run_dir / "tune_ctrl_tb.log", run_dir)

    check("rtl testbench", rtl_bench)

    # reset test, RTL and gates
    def reset_test(label, image):
        for case in RESET_CASES:
            check(f"{label} reset {case}",
                  lambda case=case: simulate(image, run_dir / f"reset_{label}_{case}.log", run_dir,
                                             [case], [f"+case={case}"]))

    def compile_rtl_reset():
        image = run_dir / "reset_rtl.vvp"
        compile_bench(image, [benches / "tune_ctrl_reset_tb.sv", design],
                      run_dir / "reset_rtl.compile.log", run_dir)
        return image

    def compile_gate_reset():
        netlist = synthesise(root, run_dir)
        image = run_dir / "reset_gates.vvp"
        compile_bench(image, [benches / "tune_ctrl_reset_tb.sv", netlist,
                              models / "primitives.v", models / "sky130_fd_sc_hd.v"],
                      run_dir / "reset_gates.compile.log", run_dir,
                      defines=["FUNCTIONAL", "UNIT_DELAY=#1"])
        return image

    for label, build in (("rtl", compile_rtl_reset), ("gates", compile_gate_reset)):
        try:
            image = build()
        except BenchError as error:
            broken += [f"{label} reset {case}" for case in RESET_CASES]
            print(f"{label} reset: could not build ({plain(error)})")
            continue
        reset_test(label, image)

    # a check that could not run counts as a failure and fails the script
    print(f"failures = {failures + len(broken)}")
    return 1 if broken else 0


if __name__ == "__main__":
    status = main()
    report(own_seconds())
    sys.exit(status)
