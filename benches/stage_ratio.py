import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc  # noqa: E402
from daltwin import calibration, spice  # noqa: E402
from daltwin.measure import crossings, frequency, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "analog/vco.spice"
BIAS = ROOT / "analog/bias.spice"
LAYOUT = ROOT / "build/layout"
LIMITS = ROOT / "signoff/daltwin.limits.toml"
OUTPUT = ROOT / "build/stage_ratio"

PORTS = ["vdd", "vss", "in", "out", "pfix", "nfix", "pctl", "nctl", "en", "en_b",
         "band0", "band1", "band2", "band3", "band4", "tap"]
BANDS = (0, 8, 16, 31)
PROCESSES = 2

# The stage ring's gates come from copies of the ring's own diodes: the bias block's fixed pfet
# diode with its mirror into the nfet diode, and the vco's control diode with its copy to the nfet
# side. Each diode takes the current it carries in the schematic vco at tt with both controls at
# the mid tap (75.2 and 44.4 uA), where the schematic stage ring runs band 8 at 1.24 GHz. Band 8
# cannot be brought to 1.0 GHz by the control current, because with 0.5 uA it still runs at 1.06 GHz.
FIXED_DIODES = ("XMfd_p", "XMfd_m", "XMfd_n")
CONTROL_DIODES = ("XMvi_d", "XMvi_m", "XMvi_n")
FIXED_NETS = {"pfix_d": "pfix", "nfix_d": "nfix", "vdd": "vdd", "vss": "vss"}
FIXED_CURRENT = 75.2e-6
CONTROL_CURRENT = 44.4e-6

# Every run is 6400 steps of 5 ps, because the schematic ring passes 2 GHz at band 0 at tt and
# 10 ps would leave fewer than 50 samples a cycle. 3 cycles are skipped and an even count is measured.
STEP = 5e-12
STOP = 32e-9
SKIP = 3
CYCLES = 4
SAMPLES_PER_CYCLE = 50


def subckt_lines(text, name):
    """The element lines of one subcircuit, continuations joined and comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{name}\s.*?$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise RuntimeError(f"no subcircuit {name}")
    lines = []
    for line in found.group(1).splitlines():
        line = line.strip()
        if line and not line.startswith("*"):
            lines.append(line)
    return lines


def element(lines, name):
    """The words of the one element line called name (any case); its terminals come before the model."""
    found = [line.split() for line in lines if line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise RuntimeError(f"{len(found)} lines for {name}, not one")
    words = found[0]
    models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise RuntimeError(f"{name} names no model: {' '.join(words)}")
    terminals = words[1:models[0]]
    expected = 2 if "cap_mim" in words[models[0]] else 4
    if len(terminals) != expected:
        raise RuntimeError(f"{name} has {len(terminals)} terminals, not {expected}")
    return words


def stage_names(stage):
    names = {role: f"XM{role}{stage}" for role in ("sp", "sc", "ip", "in", "sn", "nc", "kp", "kn", "tp", "tn")}
    for bit in range(5):
        names[f"cb{bit}"] = f"XCb{stage}_{bit}"
        names[f"sw{bit}"] = f"XMsw{stage}_{bit}"
        names[f"pl{bit}"] = f"XMpl{stage}_{bit}"
    return names


def stage_devices(lines, stage):
    return {role: element(lines, name) for role, name in stage_names(stage).items()}


def stage_nets(devices):
    """Schematic net of each stage port, from the devices' own terminals (drain, gate, source, body)."""
    def terminal(role, index):
        return devices[role][1 + index]

    nets = {
        "vdd": terminal("sp", 2), "vss": terminal("sn", 2), "pfix": terminal("sp", 1),
        "nfix": terminal("sn", 1), "pctl": terminal("sc", 1), "nctl": terminal("nc", 1),
        "in": terminal("ip", 1), "out": terminal("ip", 0),
        "sp": terminal("sp", 0), "sn": terminal("sn", 0), "tap": terminal("tn", 0),
        "en": terminal("kp", 1), "en_b": terminal("kn", 1),
    }
    for bit in range(5):
        nets[f"band{bit}"] = terminal(f"sw{bit}", 1)
        nets[f"b{bit}"] = terminal(f"sw{bit}", 0)
    return nets


def schematic_stage(lines, stage, name):
    """Stage devices of the schematic as a subcircuit with the layout cell's ports, wire estimates left out.
    The parking gates become the ports en and en_b whatever the stage ties them to."""
    devices = stage_devices(lines, stage)
    nets = stage_nets(devices)
    rename = {}
    for port in ("vdd", "vss", "pfix", "nfix", "pctl", "nctl", "in", "out", "sp", "sn", "tap") + tuple(
            f"{kind}{bit}" for kind in ("band", "b") for bit in range(5)):
        net = nets[port]
        if net in rename and rename[net] != port:
            raise RuntimeError(f"stage {stage} ties {rename[net]} and {port} to one net {net}")
        rename[net] = port
    body = [f".subckt {name} {' '.join(PORTS)}"]
    for role, words in devices.items():
        model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        terminals = words[1:model]
        mapped = []
        for index, net in enumerate(terminals):
            if role in ("kp", "kn") and index == 1:
                mapped.append("en" if role == "kp" else "en_b")
            elif net in rename:
                mapped.append(rename[net])
            else:
                raise RuntimeError(f"{words[0]} reaches net {net}, which is no port of the stage")
        body.append(" ".join([words[0], *mapped, *words[model:]]))
    body.append(".ends")
    return "\n".join(body) + "\n"


def drawn_vco(text, name, cell, ports):
    """The schematic vco with each stage's devices and node wire estimate replaced by an instance of
    cell, whose ports come in the given order; everything else is kept as drawn in the schematic."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(r"^\.subckt\s+vco\s+(.*?)$", joined, re.M | re.I)
    if not found:
        raise RuntimeError("no subcircuit vco")
    lines = subckt_lines(text, "vco")
    removed, internal, instances = set(), set(), []
    for stage in (1, 2, 3):
        devices = stage_devices(lines, stage)
        nets = stage_nets(devices)
        nets["en"], nets["en_b"] = devices["kp"][2], devices["kn"][2]
        wire = [line for line in lines if line.split()[0].lower() == f"cw_n{stage}"]
        if len(wire) != 1:
            raise RuntimeError(f"{len(wire)} lines for Cw_n{stage}, not one")
        removed |= {words[0].lower() for words in devices.values()} | {f"cw_n{stage}"}
        internal |= {nets[port] for port in ("sp", "sn", "b0", "b1", "b2", "b3", "b4")}
        instances.append(f"Xs{stage} {' '.join(nets[port] for port in ports)} {cell}")
    kept = [line for line in lines if line.split()[0].lower() not in removed]
    for line in kept:
        stray = internal & set(line.split()[1:])
        if stray:
            raise RuntimeError(f"{line.split()[0]} reaches the stage net {sorted(stray)[0]}")
    return "\n".join([f".subckt {name} {found.group(1).strip()}", *kept, *instances, ".ends"]) + "\n"


def net_capacitance(text, net, exclude=()):
    """Sum of the extracted parasitic capacitors on one net in fF, leaving out those whose other
    end is in exclude; RuntimeError on a value that is not a number in fF or on a net with none."""
    total, count = 0.0, 0
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or not re.fullmatch(r"C\d+", words[0]):
            continue
        if len(words) != 4:
            raise RuntimeError(f"capacitor line {line!r} is not C name net net value")
        if net not in words[1:3]:
            continue
        other = words[2] if words[1] == net else words[1]
        value = words[3]
        if value == "0":
            continue
        if not re.fullmatch(r"[0-9.]+(e[-+]?\d+)?f", value):
            raise RuntimeError(f"capacitor {words[0]} reads {value}, not a value in fF")
        count += 1
        if other not in exclude:
            total += float(value[:-1])
    if count == 0:
        raise RuntimeError(f"no extracted capacitor on net {net}")
    return total


def subckt_ports(text, name):
    found = re.search(rf"^\.subckt\s+{name}\s+(.*?)$", re.sub(r"\n\+", " ", text), re.M | re.I)
    if not found:
        raise RuntimeError(f"no subcircuit {name}")
    ports = found.group(1).split()
    if sorted(ports) != sorted(PORTS):
        raise RuntimeError(f"{name} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return ports


def corner(name, limits=LIMITS):
    for entry in tomllib.loads(Path(limits).read_text()).get("corner", []):
        if entry.get("name") == name:
            return entry
    raise RuntimeError(f"{limits} has no corner {name}")


def model_lines(library, section):
    """Cards of one section of a model library, with whole paths and called sections written out."""
    library = Path(library)
    found = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise RuntimeError(f"{library} has no section {section}")
    lines = []
    for line in found.group(1).splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += model_lines(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            lines.append(f'.include "{library.parent / words[1]}"')
        elif line.startswith("."):
            lines.append(line.strip())
    return lines


def header(entry, library):
    """Model, temperature and supply lines of a corner, as signoff writes them for the kit."""
    lines = model_lines(library, entry["process"])
    res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
    if (res == "typ") != (cap == "typ"):
        raise RuntimeError(f"corner {entry['name']} moves only one of res and cap")
    if res != "typ":
        # the kit pairs its passive corners with typical transistors only, so they are swapped in here
        text = "\n".join(lines)
        if "res_nom" not in text or "cap_nom" not in text:
            raise RuntimeError(f"section {entry['process']} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
        lines = text.split("\n")
    return lines + [".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]


def fixed_diodes(lines):
    """The bias block's fixed diodes and their mirror, on the nets pfix and nfix that they drive
    through the filter."""
    found = []
    for name in FIXED_DIODES:
        words = element(lines, name)
        model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        terminals = []
        for net in words[1:model]:
            if net not in FIXED_NETS:
                raise RuntimeError(f"{name} reaches net {net}, not a fixed diode net")
            terminals.append(FIXED_NETS[net])
        found.append(" ".join([name, *terminals, *words[model:]]))
    return found


def ring_deck(title, models, stage_file, cell, ports, bias, loads, parking, currents, vdd, folder):
    fixed, control = currents
    lines = [title, *models, f'.include "{stage_file}"', "", *bias, "",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Ven en 0 {vdd}", "Ven_b en_b 0 0",
             f"Ifix pfix 0 {fixed:.6g}", f"Ictl pctl 0 {control:.6g}"]
    lines += [f"Vband{bit} band{bit} 0 0" for bit in range(5)]
    lines.append("")
    for stage in (1, 2, 3):
        nets = {port: port for port in PORTS}
        nets.update({"in": f"n{(stage + 1) % 3 + 1}", "out": f"n{stage}", "tap": f"t{stage}"})
        nets["en"], nets["en_b"] = parking[stage]
        lines.append(f"Xs{stage} {' '.join(nets[port] for port in ports)} {cell}")
        lines.append(f"Cw_t{stage} t{stage} vss 2f")
        lines += [load.replace("{tap}", f"t{stage}").replace("{load}", f"l{stage}").replace("{n}", str(stage))
                  for load in loads]
    lines += [
        "",
        "* the first stage starts low, away from the balanced operating point",
        ".ic v(n1)=0",
    ]
    return "\n".join(lines + band_runs("n1", vdd, folder)) + "\n"


def band_runs(node, vdd, folder):
    """Control lines that time every band of BANDS in turn and write node's wave for each."""
    lines = [".options method=trap klu", ".control", "optran 1 1 1 1p 10p 0", "set wr_singlescale",
             "set wr_vecnames", f"save v({node})"]
    for band in BANDS:
        for bit in range(5):
            lines.append(f"alter vband{bit} dc={vdd if band >> bit & 1 else 0}")
        lines += [f"tran {STEP:.4g} {STOP:.4g} 0 {STEP:.4g}",
                  f"wrdata {Path(folder) / f'band{band}.txt'} v({node})", "destroy all"]
    return lines + [".endc", ".end"]


def ring_frequency(t, v, level, skip=SKIP, cycles=CYCLES):
    """Frequency over an even count of cycles after the skipped ones; fails on too few edges or samples."""
    if cycles < 2 or cycles % 2:
        raise ValueError(f"cycles must be even and 2 or more, not {cycles}")
    edges = crossings(t, v, level, "rise")
    if edges.size < skip + cycles + 1:
        raise RuntimeError(f"{edges.size} rising edges, {skip + cycles + 1} needed")
    edges = edges[skip:skip + cycles + 1]
    inside = np.count_nonzero((np.asarray(t) >= edges[0]) & (np.asarray(t) <= edges[-1]))
    if inside < SAMPLES_PER_CYCLE * cycles:
        raise RuntimeError(f"{inside} samples over {cycles} cycles, {SAMPLES_PER_CYCLE} a cycle needed")
    return frequency(edges)


def ratios(extracted, schematic):
    """Extracted over schematic frequency for each band; both must hold the same bands."""
    if set(extracted) != set(schematic) or not extracted:
        raise RuntimeError(f"bands differ: {sorted(extracted)} extracted, {sorted(schematic)} schematic")
    return {band: extracted[band] / schematic[band] for band in sorted(extracted)}


def worst(found):
    """Band and value of the lowest ratio."""
    if not found:
        raise RuntimeError("no ratios")
    band = min(found, key=lambda key: found[key])
    return band, found[band]


def vco_ring_deck(title, header, cell, control, vdd, folder, loads):
    """The vco subcircuit cell fed by the bias block at the mid tap, both controls at control volts,
    timed at each band on ck_out."""
    lines = osc.header_lines(title, header) + osc.bias_lines() + [
        "",
        f"Vva va 0 {control:.6g}",
        f"Vvb vb 0 {control:.6g}",
    ]
    lines += [f"Vband{bit} band{bit} 0 0" for bit in range(5)]
    lines += [
        "",
        f"Xvco vdd 0 va vb band4 band3 band2 band1 band0 pfix nfix en ck_out ck_div {cell} wire=1",
        *loads,
        "",
        "* the first stage starts low, away from the balanced operating point",
        ".ic v(xvco.n1)=0",
    ]
    return "\n".join(lines + band_runs("ck_out", vdd, folder)) + "\n"


def lvs_result(report):
    """Pass only on a unique match without property errors."""
    if "Final result: Circuits match uniquely." not in report:
        raise RuntimeError("netgen found the layout and schematic stages different")
    if re.search(r"property errors", report, re.I):
        raise RuntimeError("netgen found property errors between the layout and schematic stages")


def lvs(layout, schematic, folder):
    setup = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    report = folder / "lvs.out"
    report.unlink(missing_ok=True)
    command = ["netgen", "-batch", "lvs", f"{layout} vco_stage", f"{schematic} vco_stage", str(setup), str(report)]
    try:
        with open(folder / "netgen.log", "w") as log:
            subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"netgen did not run: {error}") from None
    if not report.is_file():
        raise RuntimeError(f"netgen wrote no {report}")
    lvs_result(report.read_text())


def simulate(job):
    kind, deck, folder, vdd, probe = job
    path = folder / f"{kind}.sp"
    path.write_text(deck)
    text = osc.ngspice(path)
    if "Transient op" in text:
        raise RuntimeError(f"no operating point in {path}")
    found = {}
    for band in BANDS:
        data = read_wrdata(folder / f"band{band}.txt")
        found[band] = ring_frequency(data["time"], data[probe], vdd / 2)
    return kind, found


def main():
    parser = argparse.ArgumentParser(description="extracted-to-schematic speed of a three-stage ring")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--current", type=float, help="control diode current in A")
    parser.add_argument("--layout", type=Path, default=LAYOUT, help="folder of the extracted stage")
    args = parser.parse_args()

    entry = corner(args.corner)
    current = CONTROL_CURRENT if args.current is None else args.current
    if not current > 0:
        sys.exit(f"stage_ratio: the current must be positive, not {current}")
    extracted, lvs_netlist = args.layout / "vco_stage.spice", args.layout / "vco_stage_lvs.spice"
    for path in (extracted, lvs_netlist):
        if not path.is_file():
            sys.exit(f"stage_ratio: no extracted stage {path}; run make stage-ratio")
    if not os.environ.get("PDK_ROOT"):
        sys.exit("stage_ratio: PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"

    lines = subckt_lines(SCHEMATIC.read_text(), "vco")
    bias = fixed_diodes(subckt_lines(BIAS.read_text(), "bias"))
    bias += [" ".join(element(lines, name)) for name in CONTROL_DIODES]
    dummy_n, dummy_p = element(lines, "XMdum_n"), element(lines, "XMdum_p")
    loads = [" ".join(["XMload_n{n}", "{load}", "{tap}", "vss", "vss", *dummy_n[5:]]),
             " ".join(["XMload_p{n}", "{load}", "{tap}", "vdd", "vdd", *dummy_p[5:]])]
    parking = {}
    for stage in (1, 2, 3):
        devices = stage_devices(lines, stage)
        parking[stage] = (devices["kp"][2], devices["kn"][2])

    out = OUTPUT / args.corner
    out.mkdir(parents=True, exist_ok=True)
    # xhigh_po with the foundry card's temperature coefficient, as in every bench
    models = spice.card_lines(header(entry, library), out)
    (out / "vco_stage_lvs_schematic.spice").write_text(schematic_stage(lines, 1, "vco_stage"))
    lvs(lvs_netlist.resolve(), out / "vco_stage_lvs_schematic.spice", out)
    print("lvs: the extracted stage matches the schematic stage, properties included")

    stage_text = extracted.read_text()
    group = ("out", "b0", "b1", "b2", "b3", "b4")
    for net in group:
        print(f"c_{net}_ff = {net_capacitance(stage_text, net, group):.2f}")
    for net in ("sp", "sn"):
        print(f"c_{net}_ff = {net_capacitance(stage_text, net):.2f}")

    jobs = []
    for kind in ("schematic", "extracted"):
        folder = out / kind
        folder.mkdir(parents=True, exist_ok=True)
        if kind == "schematic":
            stage_file = folder / "vco_stage_schematic.spice"
            stage_file.write_text(schematic_stage(lines, 1, "vco_stage_schematic"))
            cell = "vco_stage_schematic"
        else:
            stage_file = extracted.resolve()
            cell = "vco_stage"
        ports = subckt_ports(stage_file.read_text(), cell)
        deck = ring_deck(f"stage ring {kind} at {args.corner}", models, stage_file, cell, ports, bias,
                         loads, parking, (FIXED_CURRENT, current), entry["vdd"], folder)
        jobs.append((kind, deck, folder, float(entry["vdd"]), "v(n1)"))

    # the whole vco, with schematic and with extracted stages, fed by the bias block at the mid tap
    vco_text = SCHEMATIC.read_text()
    ports = subckt_ports(stage_text, "vco_stage")
    netlist = out / "vco_rings.spice"
    netlist.write_text("\n".join([
        "* bias block, schematic vco and vco of extracted stages",
        f'.include "{BIAS}"',
        f'.include "{SCHEMATIC}"',
        f'.include "{extracted.resolve()}"',
        drawn_vco(vco_text, "vco_drawn", "vco_stage", ports),
    ]))
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    model_file = out / "models.spice"
    model_file.write_text("\n".join(models) + "\n")
    taps = osc.ladder_taps(out, float(entry["vdd"]), model_file)
    mid = taps[calibration.TAP_MID]
    # ck_out and ck_div each drive an inverter of the output buffer's input size
    tap_loads = []
    for tap in ("ck_out", "ck_div"):
        tap_loads += [" ".join([f"XMload_n_{tap}", f"load_{tap}", tap, "0", "0", *dummy_n[5:]]),
                      " ".join([f"XMload_p_{tap}", f"load_{tap}", tap, "vdd", "vdd", *dummy_p[5:]])]
    for kind, cell in (("vco_schematic", "vco"), ("vco_drawn", "vco_drawn")):
        folder = out / kind
        folder.mkdir(parents=True, exist_ok=True)
        deck = vco_ring_deck(f"vco {kind} at {args.corner}", model_file, cell, mid, entry["vdd"], folder,
                             tap_loads)
        jobs.append((kind, deck, folder, float(entry["vdd"]), "v(ck_out)"))

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        found = dict(pool.map(simulate, jobs))
    elapsed = time.monotonic() - start

    print(f"corner {args.corner}, fixed diode current {FIXED_CURRENT * 1e6:.1f} uA, "
          f"control diode current {current * 1e6:.1f} uA, {STEP * 1e12:.0f} ps steps")
    for band in BANDS:
        print(f"f_schematic_band{band}_ghz = {found['schematic'][band] / 1e9:.4f}")
        print(f"f_extracted_band{band}_ghz = {found['extracted'][band] / 1e9:.4f}")
    found_ratios = ratios(found["extracted"], found["schematic"])
    for band, ratio in found_ratios.items():
        print(f"ratio_band{band} = {ratio:.4f}")
    worst_band, ratio = worst(found_ratios)
    print(f"ratio_worst = {ratio:.4f}")
    print(f"mid_tap_v = {mid:.4f}")
    for band in BANDS:
        print(f"f_schematic_mid_band{band}_ghz = {found['vco_schematic'][band] / 1e9:.4f}")
        print(f"f_drawn_mid_band{band}_ghz = {found['vco_drawn'][band] / 1e9:.4f}")
    print(f"worst at band {worst_band}; simulation took {elapsed:.1f} s")


if __name__ == "__main__":
    main()
