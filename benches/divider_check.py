import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from daltwin import spice  # noqa: E402
from daltwin.measure import crossings, read_wrdata  # noqa: E402

# ratio -> (ratio1, ratio0)
RATIO_PINS = {16: (0, 0), 18: (0, 1), 20: (1, 0)}
PFD_LOAD = "5f"
FB_WIRE = "8f"
FB_CLK_LOAD = "10f"
WIN_LOAD = "5f"
CK_WIRE = "5f"
SOURCE_RESISTANCE = "1k"
MEASURED_PERIODS = 3
START_PERIODS = 1


def clock_driver(name, f_ghz):
    # pulse with edges of a fifth of the period into a kit inverter like the ring's tap
    period = 1.0 / f_ghz
    edge = 0.2 * period
    width = 0.5 * period - edge
    return [
        f"Vsrc_{name} src_{name} 0 pulse(0 {{vdd}} {period / 4:.4f}n {edge:.4f}n {edge:.4f}n "
        f"{width:.4f}n {period:.4f}n)",
        f"Rsrc_{name} src_{name} tap_{name} {SOURCE_RESISTANCE}",
        f"Xtapn_{name} ck_{name} tap_{name} 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 "
        "ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"Xtapp_{name} ck_{name} tap_{name} vtap vtap sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 "
        "ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"Cw_ck_{name} ck_{name} 0 {CK_WIRE}",
    ]


def divider_instance(name, ratio):
    ratio1, ratio0 = RATIO_PINS[ratio]
    level = {0: "0", 1: "{vdd}"}
    return [
        f"Vdd_{name} vdd_{name} 0 {{vdd}}",
        f"Vratio1_{name} ratio1_{name} 0 {level[ratio1]}",
        f"Vratio0_{name} ratio0_{name} 0 {level[ratio0]}",
        f"Xdiv_{name} vdd_{name} 0 ck_{name} 0 ratio1_{name} ratio0_{name} fb_{name} fb_b_{name} "
        f"fb_clk_{name} win_{name} good_{name} div",
        f"Cpfd_{name} fb_{name} 0 {PFD_LOAD}",
        f"Cpfd_b_{name} fb_b_{name} 0 {PFD_LOAD}",
        f"Cw_fb_{name} fb_{name} 0 {FB_WIRE}",
        f"Cw_fb_b_{name} fb_b_{name} 0 {FB_WIRE}",
        f"Cfb_clk_{name} fb_clk_{name} 0 {FB_CLK_LOAD}",
        f"Cwin_{name} win_{name} 0 {WIN_LOAD}",
    ]


def write_deck(path, header, netlist, f_ghz, instances, stop_ns, data_name,
               extra_vectors=(), initial=(), steps_per_cycle=50):
    """instances: list of (name, ratio). Returns the vector names written, time excluded."""
    lines = [
        "divider count check",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        ".options method=trap",
        "Vtap vtap 0 {vdd}",
    ]
    vectors = []
    for name, ratio in instances:
        lines += clock_driver(name, f_ghz)
        lines += divider_instance(name, ratio)
        vectors += [f"v(ck_{name})", f"v(fb_{name})", f"v(fb_b_{name})"]
    vectors += list(extra_vectors)
    lines += list(initial)

    step_ns = 1.0 / f_ghz / steps_per_cycle
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"tran {step_ns:.5f}n {stop_ns:.3f}n 0 {step_ns:.5f}n",
        f"wrdata {data_name} " + " ".join(vectors),
        "quit",
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return vectors


def run_ngspice(deck, workdir):
    return spice.run(Path(workdir).resolve() / Path(deck).name)


def count_edges(edges, start, stop):
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def analyse(time, ck, fb, fb_b, vdd, ratio, periods=MEASURED_PERIODS, skip=START_PERIODS):
    """Ring cycles per fb period and in its high phase, and fb against fb_b skew."""
    level = vdd / 2
    ck_rise = crossings(time, ck, level, "rise")
    fb_rise = crossings(time, fb, level, "rise")
    fb_fall = crossings(time, fb, level, "fall")
    fb_b_rise = crossings(time, fb_b, level, "rise")
    fb_b_fall = crossings(time, fb_b, level, "fall")

    # skip the start-up periods, then take whole fb periods
    starts = fb_rise[skip:]
    if starts.size < periods + 1:
        raise RuntimeError(f"ratio {ratio}: only {fb_rise.size} fb rising edges, "
                           f"need {skip + periods + 1}")
    cycles, high = [], []
    for start, stop in zip(starts[:periods], starts[1:periods + 1]):
        cycles.append(count_edges(ck_rise, start, stop))
        falls = fb_fall[(fb_fall > start) & (fb_fall < stop)]
        if falls.size != 1:
            raise RuntimeError(f"ratio {ratio}: {falls.size} fb falling edges in one period")
        high.append(count_edges(ck_rise, start, falls[0]))

    # fb_b edge nearest each fb edge in the measured span, fb_b minus fb
    span = (starts[0], starts[periods])
    skews = []
    for own, other in ((fb_rise, fb_b_fall), (fb_fall, fb_b_rise)):
        for edge in own[(own >= span[0]) & (own <= span[1])]:
            if other.size == 0:
                raise RuntimeError(f"ratio {ratio}: fb_b does not switch")
            skews.append(other[np.argmin(np.abs(other - edge))] - edge)
    skews = np.array(skews)
    return {
        "cycles_each": cycles,
        "high_each": high,
        "skew_ps": float(skews[np.argmax(np.abs(skews))] * 1e12),
        "fb_rise": starts[:periods + 1],
        "fb_fall": fb_fall,
        "ck_rise": ck_rise,
    }


def check_divider(header, netlist, workdir, vdd, f_ghz=1.0):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise RuntimeError(f"divider check: {path} is missing")

    instances = [(f"r{ratio}", ratio) for ratio in RATIO_PINS]
    stop_ns = (START_PERIODS + MEASURED_PERIODS + 1.5) * 20 / f_ghz
    deck = workdir / "divider_check.sp"
    write_deck(deck, header, netlist, f_ghz, instances, stop_ns, "divider_check.dat")
    run_ngspice(deck, workdir)
    try:
        data = read_wrdata(workdir / "divider_check.dat")
    except ValueError as error:
        raise RuntimeError(f"divider check: {error}") from None

    results = {}
    for name, ratio in instances:
        try:
            found = analyse(data["time"], data[f"v(ck_{name})"], data[f"v(fb_{name})"],
                            data[f"v(fb_b_{name})"], vdd, ratio)
        except KeyError as missing:
            raise RuntimeError(f"ratio {ratio}: {missing} is not in the simulation output") from None
        wrong_cycles = [count for count in found["cycles_each"] if count != ratio]
        wrong_high = [count for count in found["high_each"] if count != ratio // 2]
        if wrong_cycles or wrong_high:
            raise RuntimeError(f"ratio {ratio}: {found['cycles_each']} ring cycles per fb period "
                               f"and {found['high_each']} high, expected {ratio} and {ratio // 2}")
        results[ratio] = {"cycles": ratio, "high": ratio // 2, "skew_ps": found["skew_ps"]}
    return results


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"divider_check: {missing} is not set")
    try:
        results = check_divider(header, netlist, workdir, vdd)
    except RuntimeError as error:
        sys.exit(f"divider_check: {error}")
    for ratio, found in results.items():
        print(f"div{ratio}_cycles = {found['cycles']}")
        print(f"div{ratio}_high = {found['high']}")
        print(f"div{ratio}_skew_ps = {found['skew_ps']:.2f}")


if __name__ == "__main__":
    main()
