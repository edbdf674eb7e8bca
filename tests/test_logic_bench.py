#------------------------------------------------------------------------------
# test_logic_bench.py  log parsing of the logic testbench script
#------------------------------------------------------------------------------
import importlib.util
import os

import pytest

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "logic_bench.py")

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


#---------------------------------------------------------------- known counts
def test_testbench_log_with_failures():
    assert logic_bench.parse_log(read_case("logic_tb_failures.log")) == 5


def test_reset_log_with_unknown_outputs():
    text = read_case("logic_reset_unknown.log")
    assert logic_bench.parse_log(text, ["power_up_clock_held"]) == 3


#---------------------------------------------------------------- broken logs
@pytest.mark.parametrize("name", ["logic_tb_truncated.log", "logic_tb_garbled.log",
                                  "logic_tb_bad_total.log"])
def test_broken_log_fails(name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_log(read_case(name))


def test_empty_log_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_log("")


def test_reset_log_of_another_case_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_log(read_case("logic_reset_unknown.log"), ["en_low"])


def test_fatal_after_end_fails():
    text = read_case("logic_tb_failures.log") + "FATAL: benches/tune_ctrl_tb.sv:1: late\n"
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_log(text)


def test_reported_mismatch_in_a_clean_case_fails():
    text = read_case("logic_tb_failures.log").replace("3 failures", "0 failures")
    text = text.replace("19233 checks, 5 failures", "19233 checks, 2 failures")
    with pytest.raises(logic_bench.BenchError, match="counts none"):
        logic_bench.parse_log(text)
