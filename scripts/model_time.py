"""CPU time of the model's work on parameter files, for this tree and for an earlier commit.

A benchmark, not a test: it gates nothing. For every file it runs, in a child process of its own,
the work that the model bench does on one parameter file (small signal, settled spur, lock time,
enable sweep and, in dual mode, the mode switch), once per repeat, in the tree under test and, with
--against, in a worktree of the given commit. It keeps the lower CPU time of each part and checks
that every figure, down to the sweep's per-phase states, is the same in both trees.

    python3 scripts/model_time.py FILE... [--against COMMIT] [--repeats 2]

It exits 1 if a figure differs between the trees, and 2 if a file or the commit cannot be read.
"""
import argparse
import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# run in the child with the tree under test first on sys.path; prints one JSON line. Its calls are
# those of run_model in benches/model.py, made one at a time so that each part is timed alone and
# its whole result, not the few figures that run_model keeps, is compared between the trees.
CHILD = r"""
import json, sys, time
from daltwin.model import enable_sweep, load_params, lock_time, mode_switch, settled, small_signal

def plain(value):
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, (str, int, bool)) or value is None:
        return value
    try:
        return repr(float(value))
    except (TypeError, ValueError):
        return repr(value)

params = load_params(sys.argv[1])
mode = params.mode
work = [("small_signal", lambda: small_signal(params, mode)),
        ("settled", lambda: settled(params, mode)),
        ("lock_time", lambda: lock_time(params, mode)),
        ("enable_sweep", lambda: enable_sweep(params, mode))]
if mode == "dual":
    work.append(("mode_switch", lambda: mode_switch(params)))
times, found = {}, {}
for name, call in work:
    start = time.process_time()
    value = call()
    times[name] = time.process_time() - start
    found[name] = plain(value)
print(json.dumps({"times": times, "figures": found}))
"""


def run_file(tree, path):
    """Times and figures of one file in one tree, from a child process."""
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(tree), "OMP_NUM_THREADS": "1",
           "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}
    done = subprocess.run([sys.executable, "-c", CHILD, str(path)], cwd=tree, env=env,
                          capture_output=True, text=True)
    if done.returncode != 0:
        last = done.stderr.strip().splitlines()[-1:] or [f"exit {done.returncode}, nothing on stderr"]
        raise RuntimeError(f"{path} in {tree}: {last[0]}")
    return json.loads(done.stdout.strip().splitlines()[-1])


def lowest(runs):
    """Per part, the lowest CPU time over the repeats; the figures of the first repeat."""
    times = {part: min(run["times"][part] for run in runs) for part in runs[0]["times"]}
    return times, runs[0]["figures"]


def worktree(commit):
    """A worktree of commit under build/model_time; made once and reused."""
    resolved = subprocess.run(["git", "rev-parse", "--verify", f"{commit}^{{commit}}"], cwd=ROOT,
                              capture_output=True, text=True)
    if resolved.returncode != 0:
        raise RuntimeError(f"commit {commit} is not in this repository")
    sha = resolved.stdout.strip()
    tree = ROOT / "build" / "model_time" / sha[:12]
    if not (tree / "daltwin" / "model").is_dir():
        tree.parent.mkdir(parents=True, exist_ok=True)
        subprocess.run(["git", "worktree", "add", "--force", "--detach", str(tree), sha], cwd=ROOT,
                       check=True, capture_output=True)
    return tree, sha[:7]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("files", nargs="+", type=pathlib.Path)
    parser.add_argument("--against", help="an earlier commit to time in turn with this tree")
    parser.add_argument("--repeats", type=int, default=2)
    args = parser.parse_args(argv)
    if args.repeats < 1:
        parser.error("--repeats must be at least 1")

    try:
        for path in args.files:
            if not path.is_file():
                raise RuntimeError(f"{path} is not a file")
        trees = [(ROOT, "this tree")]
        if args.against:
            tree, sha = worktree(args.against)
            trees.insert(0, (tree, sha))

        differ = []
        print("file | " + " | ".join(f"{label} total s | {label} sweep s" for _, label in trees))
        for path in args.files:
            path = path.resolve()
            found = [[] for _ in trees]
            # the trees take turns within each repeat, so a change of load falls on both
            for _ in range(args.repeats):
                for index, (tree, _) in enumerate(trees):
                    found[index].append(run_file(tree, path))
            cells, figures = [], []
            for runs in found:
                times, figs = lowest(runs)
                cells += [f"{sum(times.values()):.1f}", f"{times['enable_sweep']:.1f}"]
                figures.append(figs)
            print(f"{path.name} | " + " | ".join(cells))
            if any(figs != figures[0] for figs in figures[1:]):
                differ.append(path.name)
    except (RuntimeError, subprocess.CalledProcessError, json.JSONDecodeError) as error:
        print(f"model_time: {error}", file=sys.stderr)
        return 2

    if len(trees) > 1:
        if differ:
            print(f"model_time: figures differ between the trees on {', '.join(differ)}", file=sys.stderr)
            return 1
        print("figures: the same in both trees on every file")
    return 0


if __name__ == "__main__":
    sys.exit(main())
