import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402

NODES = ("va", "vb", "vi")
ENDS = {"low": 0.45, "high": 1.35}
# the gates are read at 10 Hz, where the filter's capacitors carry nothing
FREQUENCY = 10


def deck_lines(env, cells):
    vdd = env["vdd"]
    mid = vdd / 2
    lines = [
        "preset gates and taps",
        f".include {env['header']}",
        f".include {cells}",
        f"Vdd vdd 0 {vdd}",
        "Xbias vdd 0 vdd 0 tap1 tap0 pfix nfix icp_ref vpre_bias bias",
        "Cw_pfix pfix 0 20f", "Cw_nfix nfix 0 20f", "Cicp icp_ref 0 20f",
        "Itap 0 vpre_bias dc 0 ac 1",
        f"Vpreset preset_src 0 {vdd}", "Rpreset preset_src preset 1k",
        f"Vvpre vpre 0 {mid} ac 1",
        "Xlf vdd 0 va vb vi preset vpre lf",
    ]
    lines += [f"V{node} {node} 0 {mid}" for node in NODES]
    lines += blocks.sources("tap", 2, 0, vdd)
    lines += [".control", "set numdgt=12"]

    # every node and vpre at the tap, vpre driven: each node's source takes its own gate's current
    for tap, code in blocks.TAPS.items():
        lines += blocks.alters("tap", 2, code, vdd) + ["op", "let tap = v(vpre_bias)",
                                                        f"echo \"tap_{tap} = $&tap\"",
                                                        f"set tap_{tap} = \"$&tap\""]
        lines += [f"alter v{node} dc=$tap_{tap}" for node in NODES + ("vpre",)]
        lines += [f"ac lin 1 {FREQUENCY} {FREQUENCY}", "let z = real(v(vpre_bias))",
                  f"echo \"z_tap_{tap} = $&z\""]
        for node in NODES:
            lines += [f"let y = real(i(v{node}))", f"echo \"y_{node}_{tap} = $&y\""]

    # preset off, vpre on the mid tap, the nodes at each end of the control range
    lines += ["alter vpreset dc=0", "alter vvpre dc=$tap_mid"]
    for end, volts in ENDS.items():
        lines += [f"alter v{node} dc={volts}" for node in NODES] + ["op"]
        for node in NODES:
            lines += [f"let leak = i(v{node})", f"echo \"leak_{node}_{end} = $&leak\""]
    return lines + ["quit", ".endc", ".end"]


def values(log, keys):
    found = {}
    for key in keys:
        lines = re.findall(rf"^{key} = (\S+)\s*$", log, re.M)
        if len(lines) != 1:
            raise ValueError(f"the gate deck printed {len(lines)} values for {key}")
        try:
            found[key] = float(lines[0])
        except ValueError:
            raise ValueError(f"{key} reads {lines[0]!r}") from None
        if not math.isfinite(found[key]):
            raise ValueError(f"{key} reads {lines[0]!r}")
    return found


def figures(log):
    """Gate resistance of each node at each tap, the taps' own resistance, and the off-state leakage."""
    keys = [f"y_{node}_{tap}" for tap in blocks.TAPS for node in NODES]
    keys += [f"z_tap_{tap}" for tap in blocks.TAPS]
    keys += [f"leak_{node}_{end}" for end in ENDS for node in NODES]
    found = values(log, keys)
    result = {}

    # vpre drives +1, so a conducting gate's current enters its node's source at the positive end
    for tap in blocks.TAPS:
        for node in NODES:
            admittance = found[f"y_{node}_{tap}"]
            if admittance <= 0:
                raise ValueError(f"the {node} gate at the {tap} tap reads {admittance:.4g} S")
            result[f"gate_{node}_{tap}_kohm"] = 1e-3 / admittance
        impedance = found[f"z_tap_{tap}"]
        if impedance <= 0:
            raise ValueError(f"the {tap} tap reads {impedance:.4g} Ohm")
        result[f"tap_{tap}_kohm"] = 1e-3 * impedance
    result["gate_worst_kohm"] = max(result[f"gate_{node}_{tap}_kohm"] for tap in blocks.TAPS for node in NODES)

    # the three nodes share the filter, so their leakage adds
    for end in ENDS:
        result[f"leak_{end}_pa"] = 1e12 * abs(sum(found[f"leak_{node}_{end}"] for node in NODES))
    result["leak_worst_pa"] = max(result[f"leak_{end}_pa"] for end in ENDS)
    return result


def main():
    env = blocks.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    if not env["netlist"].is_file():
        blocks.fail(f"netlist {env['netlist']} is missing")
    deck = env["dir"] / "preset_gates.sp"
    deck.write_text("\n".join(deck_lines(env, env["netlist"])) + "\n")
    log = blocks.run_ngspice(deck)
    try:
        found = figures(log)
        taps = blocks.parse_taps(log, env["vdd"])
    except ValueError as error:
        blocks.fail(f"preset gates: {error}")
    for tap, volts in taps.items():
        print(f"tap_{tap}_v = {volts:.5f}")
    for key, value in found.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
