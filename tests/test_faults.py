import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    assert len(PATCHES) >= 5


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_says_it_is_a_test_bug_and_applies(patch):
    assert patch.read_text().startswith("This patch is a deliberate test bug")
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr


def test_bit4_gate_fault_moves_the_bit4_gates_only():
    text = (ROOT / "tests" / "faults" / "cp_trim_bit4_gate.patch").read_text()
    added = [line for line in text.splitlines() if line.startswith("+XM")]
    assert len(added) == 6
    assert all(line.startswith("+XMt4") and " trim4 " not in line and " trimb4 " not in line
               for line in added)
