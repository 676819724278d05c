import argparse
import ast
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"

# top level and cocotb module of each suite
SUITES = [
    ("daltwin_logic", "test_loop"),
    ("trim_divider", "test_trim"),
    ("band_choice", "test_band_choice"),
]
SEED = 1


class BenchError(Exception):
    pass


def rtl_sources(root=ROOT):
    sources = sorted((root / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError(f"no RTL in {root / 'rtl'}")
    return sources


def expected_cases(path):
    """Names of the cocotb tests in a module, from its source."""
    try:
        tree = ast.parse(Path(path).read_text(), filename=str(path))
    except (OSError, SyntaxError) as error:
        raise BenchError(f"cannot read the cases of {path}: {error}") from None
    names = []
    for node in tree.body:
        if not isinstance(node, ast.AsyncFunctionDef):
            continue
        for decorator in node.decorator_list:
            target = decorator.func if isinstance(decorator, ast.Call) else decorator
            if ast.unparse(target) in ("cocotb.test", "test"):
                names.append(node.name)
    if not names:
        raise BenchError(f"{path} holds no cocotb test")
    return names


def read_results(path):
    """Outcome of each test in a cocotb results file: name -> failure text, or None on a pass."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no results, the simulation did not finish")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: unreadable results: {error}") from None
    outcomes = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a test case without a name")
        if name in outcomes:
            raise BenchError(f"{path}: {name} reported twice")
        if case.find("skipped") is not None:
            outcomes[name] = "skipped"
            continue
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        if failure is None:
            outcomes[name] = None
        else:
            text = (failure.get("message") or failure.text or "failed").strip()
            outcomes[name] = text.splitlines()[0] if text else "failed"
    return outcomes


def read_misses(path, known):
    """Listed misses: case name -> reason. Every name must be a case and every line give a reason."""
    path = Path(path)
    if not path.exists():
        return {}
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split(None, 1)
        if len(fields) < 2:
            raise BenchError(f"{path}:{number}: a miss needs a case name and a reason")
        name, reason = fields
        if name not in known:
            raise BenchError(f"{path}:{number}: {name} is not a case of the bench")
        if name in misses:
            raise BenchError(f"{path}:{number}: {name} listed twice")
        misses[name] = reason
    return misses


def tally(outcomes, expected, misses):
    """(unlisted failures, cases, lines to print) from the outcome of every expected case."""
    missing = [name for name in expected if name not in outcomes]
    if missing:
        raise BenchError(f"cases that never ran: {', '.join(missing)}")
    extra = [name for name in outcomes if name not in expected]
    if extra:
        raise BenchError(f"results for unknown cases: {', '.join(extra)}")
    unlisted = 0
    lines = []
    for name in expected:
        outcome = outcomes[name]
        if outcome is not None:
            # keep failure text from reading as a figure
            outcome = outcome.replace("=", ":")
        if outcome is None:
            note = "  (listed miss, now passes)" if name in misses else ""
            lines.append(f"case {name}: passed{note}")
        elif name in misses:
            lines.append(f"case {name}: failed, listed miss ({misses[name]}): {outcome}")
        else:
            unlisted += 1
            lines.append(f"case {name}: FAILED: {outcome}")
    return unlisted, len(expected), lines


def read_reset(text):
    found = re.findall(r"^reset_unknown_outputs = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} results, expected one")
    return int(found[0])


def run_reset(folder, root=ROOT):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    sources = [str(path) for path in rtl_sources(root)] + [str(root / "benches/logic/reset_tb.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"the reset test stopped with code {ran.returncode}")
    return read_reset(ran.stdout)


def run_suite(toplevel, module, folder, root=ROOT):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not on PATH")
    for path in (str(root), str(root / "benches/logic")):
        if path not in sys.path:
            sys.path.insert(0, path)

    build = folder / toplevel
    if build.exists():
        shutil.rmtree(build)
    results = build / "results.xml"
    runner = get_runner("icarus")
    try:
        runner.build(sources=rtl_sources(root), hdl_toplevel=toplevel, build_dir=build,
                     timescale=("1ps", "1ps"), always=True, log_file=build.parent / f"{toplevel}_build.log")
        runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=build, test_dir=build,
                    results_xml=str(results), seed=SEED, log_file=folder / f"{toplevel}.log")
    except (RuntimeError, SystemExit, OSError) as error:
        # a failing case may end the simulator with a code; only missing results are fatal
        if not results.is_file():
            raise BenchError(f"{toplevel}: the simulation did not run: {error}") from None
    return read_results(results)


def main(argv=None):
    parser = argparse.ArgumentParser(description="cocotb bench of the control logic and its reset test")
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args(argv)
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    wall = time.monotonic()
    cpu = time.process_time()
    try:
        expected = []
        outcomes = {}
        for toplevel, module in SUITES:
            names = expected_cases(BENCH / f"{module}.py")
            expected += names
            found = run_suite(toplevel, module, folder)
            if set(found) & set(outcomes):
                raise BenchError(f"{module} repeats a case name of another suite")
            outcomes.update(found)
        misses = read_misses(MISSES, expected)
        unlisted, cases, lines = tally(outcomes, expected, misses)
        unknown = run_reset(folder / "reset")
    except BenchError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    children = os.times()
    for line in lines:
        print(line)
    print(f"run time: {time.monotonic() - wall:.0f} s wall, "
          f"{time.process_time() - cpu + children.children_user + children.children_system:.0f} s CPU")
    print(f"unlisted_failures = {unlisted}")
    print(f"cases = {cases}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
