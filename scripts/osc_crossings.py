import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from stage_ratio import model_lines  # noqa: E402

CONFIG = ROOT / "signoff/daltwin.toml"
LIMITS = ROOT / "signoff/daltwin.limits.toml"
OUTPUT = ROOT / "build/osc_crossings"
BENCH = "osc"

PROCESSES = ("ss", "ff")
SUPPLIES = (1.71, 1.89)
PASSIVES = (("high", "high"), ("low", "low"), ("high", "low"), ("low", "high"))
TEMPERATURES = (-40, 125)

FIGURES = ("drift_reach_pct", "overlap_min_pct", "fmin_ghz", "fmax_ghz", "kv_cold_mhz_per_v", "kv_hot_mhz_per_v")
COLUMNS = {"drift_reach_pct": "drift", "overlap_min_pct": "overlap", "fmin_ghz": "fmin", "fmax_ghz": "fmax",
           "kv_cold_mhz_per_v": "kv_cold", "kv_hot_mhz_per_v": "kv_hot"}
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.M)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


@dataclass(frozen=True)
class Crossing:
    process: str
    vdd: float
    res: str
    cap: str
    temp: int

    @property
    def name(self):
        supply = f"{self.vdd:.2f}".replace(".", "v")
        temp = f"m{-self.temp}" if self.temp < 0 else str(self.temp)
        return f"{self.process}_{supply}_res_{self.res}_cap_{self.cap}_{temp}c"


def crossings():
    return [Crossing(process, vdd, res, cap, temp)
            for process in PROCESSES for vdd in SUPPLIES for res, cap in PASSIVES for temp in TEMPERATURES]


def corner_params(limits, process):
    """Parameters of the limits file's corner of this process, such as ref_duty."""
    for corner in limits.get("corner", []):
        if corner.get("name") == process:
            return dict(corner.get("params", {}))
    raise RuntimeError(f"{LIMITS.name} has no corner {process}")


def limit_rows(limits):
    """The rows judged on the bench's figures: name, figure, min, max."""
    rows = []
    for spec in limits.get("spec", []):
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench == BENCH:
            rows.append((spec["name"], figure, spec.get("min"), spec.get("max")))
    if not rows:
        raise RuntimeError(f"{LIMITS.name} holds no row on the {BENCH} bench")
    return rows


def header_text(crossing, params, pdk_root):
    # the kit pairs its passive corners with typical transistors only, so they are swapped in as
    # signoff does, here also where res and cap move apart
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    text = "\n".join(model_lines(library, crossing.process))
    if "res_nom" not in text or "cap_nom" not in text or "res_typical__cap_typical" not in text:
        raise RuntimeError(f"section {crossing.process} of {library} names no passive corner to replace")
    text = text.replace("res_nom", f"res_{crossing.res}").replace("cap_nom", f"cap_{crossing.cap}")
    text = text.replace("res_typical__cap_typical", f"res_{crossing.res}__cap_{crossing.cap}")
    absent = [path for path in INCLUDE.findall(text) if not Path(path).is_file()]
    if absent:
        raise RuntimeError(f"the kit has no {absent[0]}")
    lines = [f"* {crossing.name}", text, ".option seed=1", f".temp {crossing.temp}", f".param vdd={crossing.vdd}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def bench_cells(config):
    for bench in config.get("bench", []):
        if bench.get("name") == BENCH:
            cells = bench.get("cell", [])
            return [cells] if isinstance(cells, str) else list(cells)
    raise RuntimeError(f"{CONFIG.name} has no bench {BENCH}")


DEVICE = re.compile(r"^\s*[mrc]\S*\s.*\bsky130_fd_pr__", re.I | re.M)


def cells_text(config, root=ROOT):
    """The bench's cells from their schematics, as signoff lists them for a command bench."""
    pattern = config["library"]["schematic"]
    parts = [f"* The cells of bench {BENCH}"]
    for cell in bench_cells(config):
        path = Path(root) / pattern.format(cell=cell)
        if not path.is_file():
            raise RuntimeError(f"no schematic {path} for cell {cell}")
        text = path.read_text()

        # signoff makes a kit device that is not a subcircuit call into one; the schematics are
        # expected to be written that way already, so that this copy is the same circuit
        found = DEVICE.search(text)
        if found:
            raise RuntimeError(f"{path} holds a kit device that is not a subcircuit call: {found.group(0).strip()}")
        parts += [f"* {cell}", text.rstrip("\n")]
    return "\n".join(parts) + "\n"


def parse_figures(text, names=FIGURES):
    """The named figures from a bench's output; RuntimeError on a missing, repeated or unreadable one."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise RuntimeError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise RuntimeError(f"{name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise RuntimeError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"no {', '.join(missing)} in the output")
    return found


def misses(figures, rows):
    failed = []
    for name, figure, low, high in rows:
        value = figures[figure]
        if (low is not None and value < low) or (high is not None and value > high):
            failed.append(name)
    return failed


def margin(value, low, high):
    """Distance to the row's nearer bar, negative when the row is missed."""
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return min(margins)


def worst(results, row):
    """The crossing nearest to failing one row, or furthest past it: (name, value)."""
    _, figure, low, high = row
    judged = [(name, figures[figure]) for name, figures in results.items() if figures]
    if not judged:
        raise RuntimeError(f"no crossing has a figure for {row[0]}")
    return min(judged, key=lambda item: margin(item[1], low, high))


@dataclass
class Result:
    crossing: Crossing
    figures: dict
    error: str = ""
    wall_s: float = 0.0
    cpu_s: float = 0.0


def run_crossing(crossing, params, config, folder, pdk_root):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(header_text(crossing, params, pdk_root))
    netlist.write_text(cells_text(config))

    told = {"corner": crossing.name, "process": crossing.process, "vdd": crossing.vdd, "temp": crossing.temp,
            "res": crossing.res, "cap": crossing.cap, "hbt": "typ", "seed": "", "dir": folder,
            "netlist": netlist, "header": header} | params
    environment = os.environ | {f"SIGNOFF_{name.upper()}": str(value) for name, value in told.items()}
    environment |= {"PDK": "sky130A", "OPENBLAS_NUM_THREADS": "1"}

    start = time.monotonic()
    with (folder / "command.log").open("w") as out, (folder / "command.err").open("w") as err:
        process = subprocess.Popen([sys.executable, "benches/osc.py"], cwd=ROOT, env=environment,
                                   stdout=out, stderr=err)
        # reaped here for the CPU time of the bench and its ngspice runs
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    result = Result(crossing, {}, wall_s=time.monotonic() - start, cpu_s=usage.ru_utime + usage.ru_stime)

    code = process.returncode
    if code != 0:
        lines = (folder / "command.err").read_text(errors="replace").strip().splitlines()
        result.error = f"exit {code}" + (f": {lines[-1]}" if lines else "")
        return result
    try:
        result.figures = parse_figures((folder / "command.log").read_text(errors="replace"))
    except RuntimeError as error:
        result.error = str(error)
    return result


def write_summary(path, results, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["crossing", "process", "vdd", "temp", "res", "cap", *FIGURES, "misses", "error",
                         "wall_s", "cpu_s"])
        for result in results:
            crossing = result.crossing
            values = [f"{result.figures[name]:g}" if result.figures else "" for name in FIGURES]
            missed = " ".join(misses(result.figures, rows)) if result.figures else ""
            writer.writerow([crossing.name, crossing.process, crossing.vdd, crossing.temp, crossing.res, crossing.cap,
                             *values, missed, result.error, f"{result.wall_s:.0f}", f"{result.cpu_s:.0f}"])


def table_line(result, rows, width):
    name = result.crossing.name.ljust(width)
    if not result.figures:
        return f"{name}  FAILED  {result.error}"
    values = "  ".join(f"{COLUMNS[figure]} {result.figures[figure]:g}" for figure in FIGURES)
    missed = misses(result.figures, rows)
    verdict = f"misses {', '.join(missed)}" if missed else "holds"
    return f"{name}  {values}  {verdict}  ({result.wall_s:.0f} s, {result.cpu_s:.0f} s CPU)"


def select(everything, only):
    if not only:
        return everything
    names = [name.strip() for name in only.split(",") if name.strip()]
    known = {crossing.name: crossing for crossing in everything}
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise RuntimeError(f"no crossing {', '.join(unknown) or repr(only)}; --list prints them")
    return [known[name] for name in dict.fromkeys(names)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the oscillator bench at every crossing of process, "
                                     "supply, passives and temperature end.")
    parser.add_argument("--workers", type=int, default=3, help="crossings run at a time, each with 2 ngspice runs")
    parser.add_argument("--only", help="comma-separated crossing names")
    parser.add_argument("--list", action="store_true", help="print the crossing names and stop")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")

    everything = crossings()
    if args.list:
        print("\n".join(crossing.name for crossing in everything))
        return 0
    try:
        chosen = select(everything, args.only)
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise RuntimeError("PDK_ROOT is not set")
        if not shutil.which("ngspice"):
            raise RuntimeError("ngspice is not on the path")
        config = tomllib.loads(CONFIG.read_text())
        limits = tomllib.loads(LIMITS.read_text())
        rows = limit_rows(limits)
        params = {process: corner_params(limits, process) for process in PROCESSES}
        for crossing in chosen:
            header_text(crossing, params[crossing.process], pdk_root)
        cells_text(config)
    except (RuntimeError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"osc_crossings: {error}", file=sys.stderr)
        return 2

    args.output.mkdir(parents=True, exist_ok=True)
    width = max(len(crossing.name) for crossing in chosen)
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        jobs = [pool.submit(run_crossing, crossing, params[crossing.process], config,
                            args.output / crossing.name, pdk_root) for crossing in chosen]
        results = []
        for crossing, job in zip(chosen, jobs):
            try:
                result = job.result()
            except (RuntimeError, OSError) as error:
                result = Result(crossing, {}, error=str(error))
            results.append(result)
            print(table_line(result, rows, width), flush=True)

    write_summary(args.output / "summary.csv", results, rows)
    judged = {result.crossing.name: result.figures for result in results}
    if any(judged.values()):
        for row in rows:
            name, value = worst(judged, row)
            print(f"worst {row[0]} ({row[1]}): {value:g} at {name}")

    failed = [result for result in results if not result.figures]
    missed = [result for result in results if result.figures and misses(result.figures, rows)]
    print(f"{len(results)} crossings, {len(failed)} failed to run, {len(missed)} miss a row; "
          f"summary in {args.output / 'summary.csv'}")
    # a missed row is a result of the design and stays in the table; only a run without figures fails
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
