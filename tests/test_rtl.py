import re
import shutil
import subprocess
from pathlib import Path

import pytest

import logic
from daltwin import calibration

ROOT = Path(__file__).resolve().parent.parent
TOP = "daltwin_logic"

LATCH = """
module leaky (input logic enable, input logic data, output logic held);
  always_comb begin
    if (enable) held = data;
  end
endmodule
"""


def sources():
    found = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    assert found, "no RTL"
    return found


def synthesise(files, top):
    # read_slang can leave a latch as a mux that feeds itself, so loops fail as well
    script = (f"read_slang {' '.join(files)}; synth -top {top}; check -assert; "
              "select -assert-none t:$dlatch t:$_DLATCH_*")
    return subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)


def test_icarus_compiles(tmp_path):
    ran = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "logic.vvp"), *sources()],
                         capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr


def test_verilator_lint():
    ran = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", TOP, *sources()],
                         capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr


def test_yosys_synthesis_without_latches():
    ran = synthesise(sources(), TOP)
    assert ran.returncode == 0, ran.stdout + ran.stderr


def test_latch_check_catches_a_latch(tmp_path):
    path = tmp_path / "leaky.sv"
    path.write_text(LATCH)
    assert synthesise([str(path)], "leaky").returncode != 0


@pytest.mark.parametrize("top", ["trim_divider", "band_choice"])
def test_bench_tops_elaborate(top):
    ran = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", top, *sources()],
                         capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr


def test_trim_constant_matches_calibration():
    # k lives once in the RTL, as the trim divider's default, and no instance overrides it
    texts = {path.name: path.read_text() for path in (ROOT / "rtl").glob("*.sv")}
    found = [(name, value) for name, text in texts.items()
             for value in re.findall(r"\bparameter\s+int\s+K\s*=\s*(\d+)", text)]
    assert found == [("trim_divider.sv", str(calibration.TRIM_K))]
    assert not any(re.search(r"\.K\s*\(", text) for text in texts.values())


def test_reset_test_sees_bypass(tmp_path):
    # without its reset value bypass is unknown in reset, and known again once power-up starts
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "benches" / "logic", copy / "benches" / "logic",
                    ignore=shutil.ignore_patterns("__pycache__"))
    sequencer = copy / "rtl" / "sequencer.sv"
    line = "      bypass         <= 1'b0;\n"
    text = sequencer.read_text()
    assert text.count(line) == 1
    sequencer.write_text(text.replace(line, ""))
    assert logic.run_reset(tmp_path / "run", root=copy) == 1
