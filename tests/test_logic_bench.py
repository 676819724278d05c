import shutil
from pathlib import Path

import pytest

import logic
from logic import BenchError, expected_cases, read_misses, read_reset, read_results, tally

ROOT = Path(__file__).resolve().parent.parent

MODULE = '''
import cocotb

@cocotb.test()
async def first(dut):
    pass

@cocotb.test
async def second(dut):
    pass

async def helper(dut):
    pass

def third(dut):
    pass
'''

RESULTS = '''<testsuites>
  <testsuite name="all">
    <testcase classname="test_loop" name="passes" time="1.0"/>
    <testcase classname="test_loop" name="fails" time="1.0">
      <failure message="start at 16: 2 failed checks"/>
    </testcase>
    <testcase classname="test_loop" name="errors" time="1.0">
      <error message="plant raised"/>
    </testcase>
    <testcase classname="test_loop" name="skips" time="0.0"><skipped/></testcase>
  </testsuite>
</testsuites>
'''


def test_cases_from_source(tmp_path):
    path = tmp_path / "test_cases.py"
    path.write_text(MODULE)
    assert expected_cases(path) == ["first", "second"]


@pytest.mark.parametrize("text", ["", "def first(dut):\n    pass\n", "async def (:\n"])
def test_cases_garbled_module(tmp_path, text):
    path = tmp_path / "test_cases.py"
    path.write_text(text)
    with pytest.raises(BenchError):
        expected_cases(path)


def test_cases_missing_module(tmp_path):
    with pytest.raises(BenchError):
        expected_cases(tmp_path / "absent.py")


def test_results_outcomes(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert read_results(path) == {
        "passes": None,
        "fails": "start at 16: 2 failed checks",
        "errors": "plant raised",
        "skips": "skipped",
    }


@pytest.mark.parametrize("text", [
    "",
    "<testsuites><testsuite>",
    '<testsuites><testcase name="a"/><testcase name="a"/></testsuites>',
    "<testsuites><testcase/></testsuites>",
])
def test_results_garbled(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_results(path)


def test_results_missing(tmp_path):
    with pytest.raises(BenchError):
        read_results(tmp_path / "results.xml")


def test_misses_read(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# name, reason\n\nfails  a known weakness of the rule\n")
    assert read_misses(path, ["passes", "fails"]) == {"fails": "a known weakness of the rule"}
    assert read_misses(tmp_path / "absent.txt", ["passes"]) == {}


@pytest.mark.parametrize("text", ["fails\n", "unknown  no such case\n", "fails  one\nfails  two\n"])
def test_misses_garbled(tmp_path, text):
    path = tmp_path / "misses.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_misses(path, ["passes", "fails"])


def test_misses_file_names_real_cases():
    cases = []
    for _, module in logic.SUITES:
        cases += expected_cases(logic.BENCH / f"{module}.py")
    assert len(cases) == len(set(cases))
    read_misses(logic.MISSES, cases)


def test_tally_leaves_out_listed_misses():
    outcomes = {"passes": None, "fails": "2 failed checks", "listed": "1 failed check", "skips": "skipped"}
    unlisted, cases, lines = tally(outcomes, list(outcomes), {"listed": "known"})
    assert (unlisted, cases) == (2, 4)
    assert lines[2].startswith("case listed: failed, listed miss (known)")
    unlisted, cases, _ = tally({"passes": None, "listed": None}, ["passes", "listed"], {"listed": "known"})
    assert (unlisted, cases) == (0, 2)


def test_tally_prints_no_figure_from_failure_text():
    _, _, lines = tally({"fails": "assert count = 130"}, ["fails"], {})
    assert "=" not in lines[0]


def test_tally_refuses_missing_or_unknown_cases():
    with pytest.raises(BenchError):
        tally({"passes": None}, ["passes", "never_ran"], {})
    with pytest.raises(BenchError):
        tally({"passes": None, "stray": None}, ["passes"], {})


def test_reset_figure():
    assert read_reset("in reset: 0101\nreset_unknown_outputs = 3\n") == 3
    for text in ["", "reset_unknown_outputs = x\n", "reset_unknown_outputs = 1\nreset_unknown_outputs = 0\n"]:
        with pytest.raises(BenchError):
            read_reset(text)


def test_reset_test_counts_an_unreset_output(tmp_path):
    assert logic.run_reset(tmp_path / "clean") == 0

    # band loses its reset value, so its five bits stay unknown in reset and after release
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "benches" / "logic", copy / "benches" / "logic",
                    ignore=shutil.ignore_patterns("__pycache__"))
    sequencer = copy / "rtl" / "sequencer.sv"
    text = sequencer.read_text()
    assert "      band           <= 5'd16;\n" in text
    sequencer.write_text(text.replace("      band           <= 5'd16;\n", "", 1))
    assert logic.run_reset(tmp_path / "broken", root=copy) == 10


def test_reset_needs_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(BenchError):
        logic.run_reset(tmp_path)
