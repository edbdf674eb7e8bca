#------------------------------------------------------------------------------
# test_run_time.py  CPU time of a run and the run table
#------------------------------------------------------------------------------
import os
import sys

import pytest

from measure.cpu_time import StatError, ngspice_seconds, parse_stat

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(__file__)), "doc"))
import run_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def stat(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


#---------------------------------------------------------------- stat lines
def test_stat_known_answer():
    name, parent, ticks = parse_stat(stat("proc_stat_ngspice.txt"))
    assert (name, parent, ticks) == ("ngspice", 20460, 41500)


def test_stat_user_and_system_both_count():
    _, parent, ticks = parse_stat(stat("proc_stat_shell.txt"))
    assert (parent, ticks) == (20461, 3)


def test_stat_name_with_parenthesis():
    line = stat("proc_stat_ngspice.txt").replace("(ngspice)", "(a) b)")
    assert parse_stat(line)[0] == "a) b"


@pytest.mark.parametrize("case", ["proc_stat_truncated.txt", "proc_stat_garbled.txt"])
def test_stat_bad_lines_fail(case):
    with pytest.raises(StatError):
        parse_stat(stat(case))


def test_stat_without_name_fails():
    with pytest.raises(StatError):
        parse_stat("20461 ngspice R 20460")


def test_no_ngspice_above_fails():
    with pytest.raises(StatError):
        ngspice_seconds(start=os.getpid())


#---------------------------------------------------------------- run table
def test_table_sums_every_run():
    runs = run_table.collect(os.path.join(CASES, "run_table", "orgmtune"))
    assert len(runs) == 4
    assert sum(seconds for *_, seconds in runs) == pytest.approx(600.0)
    text = run_table.table(runs, ci_cpu_minutes=12.0)
    assert "filter" in text and "7.5" in text
    assert "simulations" in text and "10.0" in text
    assert "2.0" in text


def test_table_names_fault_runs():
    runs = run_table.collect(os.path.join(CASES, "run_table", "orgmtune"))
    cases = {(testbench, case) for _, testbench, case, _ in runs}
    assert ("model_blocks", "fault csc_row tt") in cases
    assert ("filter", "ss_cold") in cases


@pytest.mark.parametrize("case", ["run_table_missing", "run_table_garbled"])
def test_table_bad_logs_fail(case):
    with pytest.raises(run_table.TableError):
        run_table.collect(os.path.join(CASES, case, "orgmtune"))


def test_table_empty_folder_fails(tmp_path):
    with pytest.raises(run_table.TableError):
        run_table.collect(str(tmp_path))


def test_table_command_fails_on_bad_log(capsys):
    assert run_table.main([os.path.join(CASES, "run_table_missing", "orgmtune")]) == 1
