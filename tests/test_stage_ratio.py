import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import stage_ratio  # noqa: E402


def stage_text(stage=1, drop=None, replace=None):
    """A vco subcircuit holding one stage's devices, nets named as in the ring's stage 1."""
    lines = [
        f"XMsp{stage} sp1 pfix vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.3 nf=10",
        f"XMsc{stage} sp1 pctl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=30 L=0.6 nf=6",
        f"XMip{stage} n1 n3 sp1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=4",
        f"XMin{stage} n1 n3 sn1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 nf=2",
        f"XMsn{stage} sn1 nfix vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.3 nf=10",
        f"XMnc{stage} sn1 nctl vss vss sky130_fd_pr__nfet_01v8 W=9 L=0.6 nf=3",
        f"XMkp{stage} n1 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1",
        f"XMkn{stage} n1 vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1",
        f"XMtn{stage} ck_out n1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.7 L=0.15 nf=1",
        f"XMtp{stage} ck_out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.85 L=0.35 nf=1",
    ]
    for bit in range(5):
        lines.append(f"XCb{stage}_{bit} n1 b1_{bit} sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={1 << max(bit - 1, 0)}")
        lines.append(f"XMsw{stage}_{bit} b1_{bit} band{bit} vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1")
        lines.append(f"XMpl{stage}_{bit} b1_{bit} band{bit} n1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1")
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    if replace:
        lines = [replace[1] if line.startswith(replace[0] + " ") else line for line in lines]
    body = "\n".join(lines)
    return f"* ring\n.subckt vco vdd vss n3 n1 band4 band3 band2 band1 band0 en\n* wire\n{body}\nCw_n1 n1 vss 4f\n.ends\n"


def stage_lines(**changes):
    return stage_ratio.subckt_lines(stage_text(**changes), "vco")


def subckt_line(text, name):
    return next(line.split() for line in text.splitlines() if line.split() and line.split()[0] == name)


# netlist reading

def test_element_reads_terminals_and_model():
    words = stage_ratio.element(stage_lines(), "xmip1")
    assert words[1:5] == ["n1", "n3", "sp1", "vdd"]
    assert words[5] == "sky130_fd_pr__pfet_01v8_lvt"


def test_missing_stage_line_fails():
    with pytest.raises(RuntimeError, match="0 lines for XMsw1_3"):
        stage_ratio.stage_devices(stage_lines(drop="XMsw1_3"), 1)


def test_line_without_model_fails():
    with pytest.raises(RuntimeError, match="names no model"):
        stage_ratio.stage_devices(stage_lines(replace=("XMsn1", "XMsn1 sn1 nfix vss vss W=20 L=0.3")), 1)


def test_line_with_a_terminal_short_fails():
    with pytest.raises(RuntimeError, match="3 terminals"):
        stage_ratio.stage_devices(
            stage_lines(replace=("XMtn1", "XMtn1 ck_out n1 vss sky130_fd_pr__nfet_01v8_lvt W=0.7 L=0.15")), 1)


def test_missing_subckt_fails():
    with pytest.raises(RuntimeError, match="no subcircuit vco"):
        stage_ratio.subckt_lines("* nothing here\n", "vco")


def test_continuation_lines_are_joined():
    text = ".subckt vco a b\nXMsp1 sp1 pctl vdd vdd sky130_fd_pr__pfet_01v8\n+ W=40 L=0.3 nf=10\n.ends\n"
    assert stage_ratio.element(stage_ratio.subckt_lines(text, "vco"), "XMsp1")[-1] == "nf=10"


# schematic stage

def test_stage_nets_follow_the_device_terminals():
    nets = stage_ratio.stage_nets(stage_ratio.stage_devices(stage_lines(), 1))
    assert nets["in"] == "n3" and nets["out"] == "n1"
    assert nets["sp"] == "sp1" and nets["sn"] == "sn1"
    assert nets["tap"] == "ck_out" and nets["b3"] == "b1_3" and nets["band3"] == "band3"
    assert nets["en"] == "en" and nets["en_b"] == "vss"
    assert nets["pfix"] == "pfix" and nets["nfix"] == "nfix"
    assert nets["pctl"] == "pctl" and nets["nctl"] == "nctl"


def test_stage_nets_take_each_gate_from_its_own_device():
    lines = stage_lines(replace=("XMsc1", "XMsc1 sp1 gate_c vdd vdd sky130_fd_pr__pfet_01v8_lvt W=30 L=0.6 nf=6"))
    nets = stage_ratio.stage_nets(stage_ratio.stage_devices(lines, 1))
    assert nets["pctl"] == "gate_c" and nets["pfix"] == "pfix"
    lines = stage_lines(replace=("XMsn1", "XMsn1 sn1 gate_f vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.3 nf=10"))
    nets = stage_ratio.stage_nets(stage_ratio.stage_devices(lines, 1))
    assert nets["nfix"] == "gate_f" and nets["nctl"] == "nctl"


def test_schematic_stage_maps_nets_to_cell_ports():
    text = stage_ratio.schematic_stage(stage_lines(), 1, "cell")
    assert text.splitlines()[0] == ".subckt cell " + " ".join(stage_ratio.PORTS)
    assert subckt_line(text, "XMip1")[1:5] == ["out", "in", "sp", "vdd"]
    assert subckt_line(text, "XMpl1_2")[1:5] == ["b2", "band2", "out", "vdd"]
    assert subckt_line(text, "XMtp1")[1:5] == ["tap", "out", "vdd", "vdd"]
    assert subckt_line(text, "XMsp1")[1:5] == ["sp", "pfix", "vdd", "vdd"]
    assert subckt_line(text, "XMsc1")[1:5] == ["sp", "pctl", "vdd", "vdd"]
    assert subckt_line(text, "XMsn1")[1:5] == ["sn", "nfix", "vss", "vss"]
    assert subckt_line(text, "XMnc1")[1:5] == ["sn", "nctl", "vss", "vss"]
    assert "W=40" in subckt_line(text, "XMsp1") and "W=30" in subckt_line(text, "XMsc1")
    assert "Cw_n1" not in text


def test_parking_gates_become_ports_but_their_other_terminals_keep_ground():
    text = stage_ratio.schematic_stage(stage_lines(), 1, "cell")
    assert subckt_line(text, "XMkn1")[1:5] == ["out", "en_b", "vss", "vss"]
    assert subckt_line(text, "XMkp1")[1:5] == ["out", "en", "vdd", "vdd"]


def test_stray_net_in_a_stage_fails():
    lines = stage_lines(replace=("XMpl1_2", "XMpl1_2 b9 band2 n1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1"))
    with pytest.raises(RuntimeError, match="net b9"):
        stage_ratio.schematic_stage(lines, 1, "cell")


def test_control_and_fixed_gates_on_one_net_fail():
    lines = stage_lines(replace=("XMnc1", "XMnc1 sn1 nfix vss vss sky130_fd_pr__nfet_01v8 W=9 L=0.6 nf=3"))
    with pytest.raises(RuntimeError, match="one net nfix"):
        stage_ratio.schematic_stage(lines, 1, "cell")


def test_two_ports_on_one_net_fail():
    lines = stage_lines(replace=("XMsw1_1", "XMsw1_1 b1_1 band0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1"))
    with pytest.raises(RuntimeError, match="one net band0"):
        stage_ratio.schematic_stage(lines, 1, "cell")


def test_subckt_ports_in_any_order():
    order = list(reversed(stage_ratio.PORTS))
    assert stage_ratio.subckt_ports(f".subckt vco_stage {' '.join(order)}\n.ends\n", "vco_stage") == order


def test_subckt_with_a_port_missing_fails():
    ports = " ".join(stage_ratio.PORTS[:-1])
    with pytest.raises(RuntimeError, match="has ports"):
        stage_ratio.subckt_ports(f".subckt vco_stage {ports}\n.ends\n", "vco_stage")


# ratio

def test_ratio_is_extracted_over_schematic():
    found = stage_ratio.ratios({0: 1.0e9, 8: 0.9e9}, {0: 1.6e9, 8: 1.2e9})
    assert found == pytest.approx({0: 0.625, 8: 0.75})


def test_worst_is_the_lowest_ratio_in_either_order():
    assert stage_ratio.worst({0: 0.62, 8: 0.75, 31: 0.85}) == (0, 0.62)
    assert stage_ratio.worst({0: 0.85, 8: 0.75, 31: 0.62}) == (31, 0.62)


def test_ratio_bands_must_match():
    with pytest.raises(RuntimeError, match="bands differ"):
        stage_ratio.ratios({0: 1e9, 8: 1e9}, {0: 1e9})
    with pytest.raises(RuntimeError, match="bands differ"):
        stage_ratio.ratios({}, {})
    with pytest.raises(RuntimeError, match="no ratios"):
        stage_ratio.worst({})


# frequency

def wave(t, period, delay=0.0):
    return 0.9 + 0.9 * np.sin(2 * np.pi * (t - delay) / period)


def test_ring_frequency_of_a_known_wave():
    t = np.arange(0, 24e-9, 10e-12)
    assert stage_ratio.ring_frequency(t, wave(t, 1.0e-9, 0.3e-9), 0.9) == pytest.approx(1.0e9, rel=1e-5)
    assert stage_ratio.ring_frequency(t, wave(t, 2.0e-9, 0.3e-9), 0.9) == pytest.approx(0.5e9, rel=1e-5)


def test_ring_frequency_skips_the_start():
    # three rising edges at 2 GHz first, then the steady period
    t = np.arange(0, 24e-9, 5e-12)
    v = np.where(t < 1.5e-9, wave(t, 0.5e-9), wave(t, 1.25e-9, 1.5e-9))
    assert stage_ratio.ring_frequency(t, v, 0.9) == pytest.approx(0.8e9, rel=1e-5)


def test_ring_frequency_counts_rising_edges():
    # rising edges every 1 ns, falling edges drifting 20 ps later each cycle
    t = np.arange(0, 24e-9, 5e-12)
    cycle = np.floor(t / 1e-9)
    v = np.where(t - cycle * 1e-9 < (0.3 + 0.02 * cycle) * 1e-9, 1.8, 0.0)
    assert stage_ratio.ring_frequency(t, v, 0.9) == pytest.approx(1.0e9, rel=2e-3)


def test_ring_frequency_with_too_few_edges_fails():
    t = np.arange(0, 5e-9, 10e-12)
    with pytest.raises(RuntimeError, match="rising edges"):
        stage_ratio.ring_frequency(t, wave(t, 1.0e-9), 0.9)


def test_ring_frequency_with_coarse_steps_fails():
    t = np.arange(0, 24e-9, 25e-12)
    with pytest.raises(RuntimeError, match="samples over"):
        stage_ratio.ring_frequency(t, wave(t, 1.0e-9), 0.9)


def test_ring_frequency_needs_an_even_count():
    t = np.arange(0, 24e-9, 10e-12)
    with pytest.raises(ValueError, match="even"):
        stage_ratio.ring_frequency(t, wave(t, 1.0e-9), 0.9, cycles=3)


def test_flat_wave_fails():
    t = np.arange(0, 24e-9, 10e-12)
    with pytest.raises(RuntimeError, match="rising edges"):
        stage_ratio.ring_frequency(t, np.full_like(t, 0.9), 0.9)


# corners and model header

def write_library(folder):
    (folder / "models").mkdir()
    (folder / "lib.spice").write_text(
        "* kit\n"
        ".lib tt\n.param corner_factor=1\n.include models/fet_tt.spice\n.include parameters_res_nom.spice\n"
        ".include parameters_cap_nom.spice\n.include rescap/res_typical__cap_typical.spice\n"
        ".lib extra.spice shared\n.endl tt\n"
        ".lib ss\n.include models/fet_ss.spice\n.include parameters_res_nom.spice\n"
        ".include parameters_cap_nom.spice\n.include rescap/res_typical__cap_typical.spice\n.endl ss\n"
        ".lib ff\n.include models/fet_ff.spice\n.endl ff\n")
    (folder / "extra.spice").write_text(".lib shared\n.include models/global.spice\n.endl shared\n")
    return folder / "lib.spice"


def test_header_of_the_typical_corner(tmp_path):
    library = write_library(tmp_path)
    lines = stage_ratio.header({"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}, library)
    assert f'.include "{tmp_path}/models/fet_tt.spice"' in lines
    assert f'.include "{tmp_path}/models/global.spice"' in lines
    assert f'.include "{tmp_path}/parameters_res_nom.spice"' in lines
    assert lines[-3:] == [".option seed=1", ".temp 27", ".param vdd=1.8"]


def test_header_swaps_in_high_passives(tmp_path):
    library = write_library(tmp_path)
    entry = {"name": "ss", "process": "ss", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high"}
    text = "\n".join(stage_ratio.header(entry, library))
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "res_high__cap_high.spice" in text and "_nom" not in text
    assert "models/fet_ss.spice" in text and ".temp 125" in text and ".param vdd=1.71" in text


def test_header_without_passives_to_swap_fails(tmp_path):
    library = write_library(tmp_path)
    entry = {"name": "ff", "process": "ff", "vdd": 1.89, "temp": -40, "res": "low", "cap": "low"}
    with pytest.raises(RuntimeError, match="no passive corner"):
        stage_ratio.header(entry, library)


def test_header_of_an_unknown_section_fails(tmp_path):
    library = write_library(tmp_path)
    with pytest.raises(RuntimeError, match="no section nokit"):
        stage_ratio.header({"name": "x", "process": "nokit", "vdd": 1.8, "temp": 27}, library)


def test_corner_from_the_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n'
                      '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.71\ntemp = 125\nres = "high"\ncap = "high"\n')
    assert stage_ratio.corner("ss", limits)["vdd"] == 1.71
    with pytest.raises(RuntimeError, match="no corner nocorner"):
        stage_ratio.corner("nocorner", limits)


def test_project_corners_are_read():
    assert stage_ratio.corner("tt")["temp"] == 27
    assert stage_ratio.corner("ss")["res"] == "high"


# lvs report

def test_lvs_match_passes():
    stage_ratio.lvs_result("Netlists match uniquely.\n\nFinal result: Circuits match uniquely.\n.\n")


@pytest.mark.parametrize("report", [
    "Netlists match uniquely with property errors.\nFinal result: Circuits match uniquely.\n"
    "Property errors were found.\n",
    "Netlists do not match.\nFinal result: Top level cell failed pin matching.\n",
    "",
])
def test_lvs_mismatch_fails(report):
    with pytest.raises(RuntimeError, match="netgen found"):
        stage_ratio.lvs_result(report)


# layout script

MAGIC_RC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def run_layout(tmp_path, text):
    schematic = tmp_path / "vco.spice"
    schematic.write_text(text)
    environment = dict(os.environ, LAYOUT_SCHEMATIC=str(schematic), LAYOUT_DIR=str(tmp_path / "layout"))
    if shutil.which("magic") is None or not MAGIC_RC.is_file():
        pytest.fail("magic or the kit's magicrc is missing")
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), str(ROOT / "layout/vco.tcl")],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300,
                          stdin=subprocess.DEVNULL)


def test_layout_script_fails_on_a_missing_stage_line(tmp_path):
    done = run_layout(tmp_path, stage_text(drop="XMpl1_3"))
    assert done.returncode != 0
    assert "0 lines for XMpl1_3" in done.stderr + done.stdout


def test_layout_script_fails_on_a_garbled_width(tmp_path):
    done = run_layout(tmp_path, stage_text(
        replace=("XMin1", "XMin1 n1 n3 sn1 vss sky130_fd_pr__nfet_01v8_lvt W=4u0 L=0.3 nf=2")))
    assert done.returncode != 0
    assert "XMin1 w is 4u0" in done.stderr + done.stdout


def test_layout_script_fails_without_a_finger_count(tmp_path):
    done = run_layout(tmp_path, stage_text(
        replace=("XMsp1", "XMsp1 sp1 pctl vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.3")))
    assert done.returncode != 0
    assert "XMsp1 gives no nf" in done.stderr + done.stdout


def test_layout_script_fails_without_the_control_pfet(tmp_path):
    done = run_layout(tmp_path, stage_text(drop="XMsc1"))
    assert done.returncode != 0
    assert "0 lines for XMsc1" in done.stderr + done.stdout


def generated_width(folder, instance):
    """Finger width and count that the kit's generator was given for one device of the stage."""
    uses = re.findall(r"^use (\S+)\s+(\S+)$", (folder / "vco_stage.mag").read_text(), re.M)
    cells = [cell for cell, name in uses if name == instance]
    assert len(cells) == 1
    found = re.search(r"^string parameters w (\S+) l \S+ m \S+ nf (\S+) ",
                      (folder / f"{cells[0]}.mag").read_text(), re.M)
    return float(found.group(1)), int(found.group(2))


def test_layout_script_draws_the_project_stage_with_its_finger_widths(tmp_path):
    done = run_layout(tmp_path, (ROOT / "analog/vco.spice").read_text())
    assert done.returncode == 0, done.stderr
    assert "drc errors = 0" in done.stdout
    # W=66 over 12 fingers and W=21 over 6 are not whole numbers of microns a finger
    assert generated_width(tmp_path / "layout", "xsc") == (5.5, 12)
    assert generated_width(tmp_path / "layout", "xnc") == (3.5, 6)
    assert generated_width(tmp_path / "layout", "xsp") == (4.0, 22)


# vco of extracted stages

def ring_text(drop=None, extra=()):
    """A vco subcircuit of three stages as the schematic draws them, with its control diode and wires."""
    lines = ["XMvi_d pctl pctl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=22 L=0.6 nf=4"]
    taps = {1: "ck_out", 2: "ck_div", 3: "dummy"}
    parking = {1: ("en", "vss"), 2: ("vdd", "en_b"), 3: ("en", "vss")}
    for stage in (1, 2, 3):
        out, into = f"n{stage}", f"n{(stage + 1) % 3 + 1}"
        lines += [
            f"XMsp{stage} sp{stage} pfix vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.3 nf=10",
            f"XMsc{stage} sp{stage} pctl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=30 L=0.6 nf=6",
            f"XMip{stage} {out} {into} sp{stage} vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=4",
            f"XMin{stage} {out} {into} sn{stage} vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2",
            f"XMsn{stage} sn{stage} nfix vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.3 nf=10",
            f"XMnc{stage} sn{stage} nctl vss vss sky130_fd_pr__nfet_01v8 W=9 L=0.6 nf=3",
            f"XMkp{stage} {out} {parking[stage][0]} vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1",
            f"XMkn{stage} {out} {parking[stage][1]} vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1",
            f"XMtn{stage} {taps[stage]} {out} vss vss sky130_fd_pr__nfet_01v8_lvt W=0.7 L=0.15 nf=1",
            f"XMtp{stage} {taps[stage]} {out} vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.85 L=0.35 nf=1",
        ]
        for bit in range(5):
            lines += [
                f"XCb{stage}_{bit} {out} b{stage}_{bit} sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m={1 << max(bit - 1, 0)}",
                f"XMsw{stage}_{bit} b{stage}_{bit} band{bit} vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1",
                f"XMpl{stage}_{bit} b{stage}_{bit} band{bit} {out} vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1",
            ]
    lines += ["XMdum_n dummy_x dummy vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1"]
    lines += [f"Cw_n{stage} n{stage} vss {{4f*wire}}" for stage in (1, 2, 3)]
    lines += ["Cw_t1 ck_out vss {2f*wire}", *extra]
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    return (".subckt vco vdd vss va vb band4 band3 band2 band1 band0 pfix nfix en ck_out ck_div wire=1\n"
            "* stages\n" + "\n".join(lines) + "\n.ends\n")


def test_drawn_vco_puts_one_cell_in_place_of_each_stage():
    text = stage_ratio.drawn_vco(ring_text(), "vco_drawn", "cell", stage_ratio.PORTS)
    body = text.splitlines()
    assert body[0] == ".subckt vco_drawn vdd vss va vb band4 band3 band2 band1 band0 pfix nfix en ck_out ck_div wire=1"
    assert body[-1] == ".ends"
    ports = dict(zip(stage_ratio.PORTS, subckt_line(text, "Xs2")[1:-1]))
    assert subckt_line(text, "Xs2")[-1] == "cell"
    assert ports["in"] == "n1" and ports["out"] == "n2" and ports["tap"] == "ck_div"
    assert ports["en"] == "vdd" and ports["en_b"] == "en_b"
    assert ports["band3"] == "band3" and ports["pctl"] == "pctl" and ports["nctl"] == "nctl"
    assert ports["pfix"] == "pfix" and ports["nfix"] == "nfix"
    assert dict(zip(stage_ratio.PORTS, subckt_line(text, "Xs1")[1:-1]))["in"] == "n3"
    assert dict(zip(stage_ratio.PORTS, subckt_line(text, "Xs3")[1:-1]))["en_b"] == "vss"


def test_drawn_vco_keeps_everything_but_the_stages():
    text = stage_ratio.drawn_vco(ring_text(), "vco_drawn", "cell", stage_ratio.PORTS)
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert names == ["XMvi_d", "XMdum_n", "Cw_t1", "Xs1", "Xs2", "Xs3"]
    assert "b2_3" not in text and "sp1" not in text


def test_drawn_vco_follows_the_cell_port_order():
    order = list(reversed(stage_ratio.PORTS))
    text = stage_ratio.drawn_vco(ring_text(), "vco_drawn", "cell", order)
    assert dict(zip(order, subckt_line(text, "Xs1")[1:-1]))["out"] == "n1"
    assert subckt_line(text, "Xs1")[1] == "ck_out"


def test_drawn_vco_without_a_node_wire_fails():
    with pytest.raises(RuntimeError, match="0 lines for Cw_n2"):
        stage_ratio.drawn_vco(ring_text(drop="Cw_n2"), "vco_drawn", "cell", stage_ratio.PORTS)


def test_drawn_vco_without_a_stage_device_fails():
    with pytest.raises(RuntimeError, match="0 lines for XMpl3_0"):
        stage_ratio.drawn_vco(ring_text(drop="XMpl3_0"), "vco_drawn", "cell", stage_ratio.PORTS)


def test_drawn_vco_with_a_stage_net_left_outside_fails():
    text = ring_text(extra=["Cx b2_4 vss 1f"])
    with pytest.raises(RuntimeError, match="stage net b2_4"):
        stage_ratio.drawn_vco(text, "vco_drawn", "cell", stage_ratio.PORTS)


def test_drawn_vco_of_a_file_without_the_ring_fails():
    with pytest.raises(RuntimeError, match="no subcircuit vco"):
        stage_ratio.drawn_vco(".subckt bias a b\n.ends\n", "vco_drawn", "cell", stage_ratio.PORTS)


def test_vco_ring_deck_sets_controls_bands_and_probe(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "rings.spice"))
    deck = stage_ratio.vco_ring_deck("vco drawn", tmp_path / "models.spice", "vco_drawn", 0.8553, 1.71,
                                     tmp_path, ["XMload ck_out load"])
    lines = deck.splitlines()
    assert lines[0] == "vco drawn"
    assert "Vva va 0 0.8553" in lines and "Vvb vb 0 0.8553" in lines
    assert "Xvco vdd 0 va vb band4 band3 band2 band1 band0 pfix nfix en ck_out ck_div vco_drawn wire=1" in lines
    assert "Xbias vdd 0 en 0 tap1 tap0 pfix nfix icp_ref vpre bias" in lines
    # band 8 sets bit 3 alone, band 16 bit 4 alone, band 31 every bit
    start = lines.index(f"wrdata {tmp_path / 'band0.txt'} v(ck_out)")
    assert lines[start + 2:start + 7] == ["alter vband0 dc=0", "alter vband1 dc=0", "alter vband2 dc=0",
                                          "alter vband3 dc=1.71", "alter vband4 dc=0"]
    assert deck.count("dc=1.71") == 1 + 1 + 5
    assert lines[-1] == ".end"


# stage ring

BIAS_TEXT = """.subckt bias vdd vss en bypass tap1 tap0 pfix nfix icp_ref vpre
XMfix pfix_d nbias fix_s vss sky130_fd_pr__nfet_01v8 W=40.3 L=2 nf=11
XMfd_p pfix_d pfix_d vdd vdd sky130_fd_pr__pfet_01v8 W=8.8 L=0.3 nf=2
XMfd_m nfix_d pfix_d vdd vdd sky130_fd_pr__pfet_01v8 W=17.6 L=0.3 nf=4
XMfd_n nfix_d nfix_d vss vss sky130_fd_pr__nfet_01v8 W=8.8 L=0.3 nf=4
XRfp pfix_d pfix vss sky130_fd_pr__res_xhigh_po w=0.35 l={rf}
.ends
"""


def test_fixed_diodes_drive_the_filtered_nets():
    lines = stage_ratio.fixed_diodes(stage_ratio.subckt_lines(BIAS_TEXT, "bias"))
    assert lines == ["XMfd_p pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 W=8.8 L=0.3 nf=2",
                     "XMfd_m nfix pfix vdd vdd sky130_fd_pr__pfet_01v8 W=17.6 L=0.3 nf=4",
                     "XMfd_n nfix nfix vss vss sky130_fd_pr__nfet_01v8 W=8.8 L=0.3 nf=4"]


def test_fixed_diode_on_another_net_fails():
    text = BIAS_TEXT.replace("XMfd_m nfix_d pfix_d", "XMfd_m nfix_d nbias")
    with pytest.raises(RuntimeError, match="XMfd_m reaches net nbias"):
        stage_ratio.fixed_diodes(stage_ratio.subckt_lines(text, "bias"))


def test_missing_fixed_diode_fails():
    text = BIAS_TEXT.replace("XMfd_n nfix_d", "XMfd_x nfix_d")
    with pytest.raises(RuntimeError, match="0 lines for XMfd_n"):
        stage_ratio.fixed_diodes(stage_ratio.subckt_lines(text, "bias"))


def ring_lines(tmp_path, currents):
    parking = {1: ("en", "vss"), 2: ("vdd", "en_b"), 3: ("en", "vss")}
    deck = stage_ratio.ring_deck("stage ring", [".lib models tt"], tmp_path / "stage.spice", "cell",
                                 stage_ratio.PORTS, ["XMvi_d pctl pctl vdd vdd m"], [], parking, currents,
                                 1.8, tmp_path)
    return deck.splitlines()


def test_ring_deck_feeds_each_diode_its_own_current(tmp_path):
    lines = ring_lines(tmp_path, (75e-6, 44e-6))
    assert "Ifix pfix 0 7.5e-05" in lines and "Ictl pctl 0 4.4e-05" in lines
    lines = ring_lines(tmp_path, (44e-6, 75e-6))
    assert "Ifix pfix 0 4.4e-05" in lines and "Ictl pctl 0 7.5e-05" in lines
    assert "XMvi_d pctl pctl vdd vdd m" in lines


def test_ring_deck_chains_three_stages_on_the_shared_gates(tmp_path):
    lines = ring_lines(tmp_path, (75e-6, 44e-6))
    ports = dict(zip(stage_ratio.PORTS, subckt_line("\n".join(lines), "Xs2")[1:-1]))
    assert ports["in"] == "n1" and ports["out"] == "n2" and ports["tap"] == "t2"
    assert [ports[name] for name in ("pfix", "nfix", "pctl", "nctl")] == ["pfix", "nfix", "pctl", "nctl"]
    assert ports["en"] == "vdd" and ports["en_b"] == "en_b"
    assert dict(zip(stage_ratio.PORTS, subckt_line("\n".join(lines), "Xs1")[1:-1]))["in"] == "n3"


# extracted capacitance

EXTRACTED = """* NGSPICE file created from vco_stage.ext
.subckt vco_stage vdd vss out b0
X0 out b0 sky130_fd_pr__cap_mim_m3_1 l=2.4 w=2.4
C0 out vss 4.25f
C1 b0 out 10.5f
C2 vdd out 0.75f
C3 b0 vss 1.5f $ **FLOATING
C4 out vdd 0
C5 b0 vdd 2e-1f
.ends
"""


def test_net_capacitance_sums_both_ends():
    assert stage_ratio.net_capacitance(EXTRACTED, "out") == pytest.approx(15.5)
    assert stage_ratio.net_capacitance(EXTRACTED, "b0") == pytest.approx(12.2)


def test_net_capacitance_leaves_out_the_group():
    group = ("out", "b0")
    assert stage_ratio.net_capacitance(EXTRACTED, "out", group) == pytest.approx(5.0)
    assert stage_ratio.net_capacitance(EXTRACTED, "b0", group) == pytest.approx(1.7)


def test_net_capacitance_of_a_missing_net_fails():
    with pytest.raises(RuntimeError, match="no extracted capacitor on net b4"):
        stage_ratio.net_capacitance(EXTRACTED, "b4")


@pytest.mark.parametrize("line", ["C6 out vss 4.25p", "C6 out vss 4.25", "C6 out vss", "C6 out vss 1f 2f"])
def test_net_capacitance_of_a_garbled_line_fails(line):
    with pytest.raises(RuntimeError, match="capacitor"):
        stage_ratio.net_capacitance(EXTRACTED.replace("C5 b0 vdd 2e-1f", line), "out")
