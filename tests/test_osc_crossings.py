import importlib.util
import os
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("osc_crossings", ROOT / "scripts" / "osc_crossings.py")
osc_crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(osc_crossings)

PDK_ROOT = os.environ.get("PDK_ROOT", "/nonexistent")

OUTPUT = """fmin_ghz = 0.4151
fmax_ghz = 1.1143
overlap_min_pct = 8.915
kv_mhz_per_v = 162.3
gain measured on band 2, fastest band 0, slowest band 31
drift_reach_pct = -8.053
band_n16_cold = 4
kv_cold_mhz_per_v = 203.1
mid_tap_cold_v = 0.8551
kv_hot_mhz_per_v = 162.3
drift reach smallest at ratio 16, cold to hot
"""

ROWS = [("range_low", "fmin_ghz", None, 0.8), ("range_high", "fmax_ghz", 1.0, None),
        ("band_overlap", "overlap_min_pct", 3, None), ("temperature_hold", "drift_reach_pct", 0, None)]


def test_every_combination_once():
    crossings = osc_crossings.crossings()
    assert len(crossings) == 32
    assert len({crossing.name for crossing in crossings}) == 32
    combinations = {(crossing.process, crossing.vdd, crossing.res, crossing.cap, crossing.temp) for crossing in crossings}
    assert combinations == {(process, vdd, res, cap, temp)
                            for process in ("ss", "ff") for vdd in (1.71, 1.89)
                            for res in ("high", "low") for cap in ("high", "low") for temp in (-40, 125)}


def test_crossing_name():
    crossing = osc_crossings.Crossing("ss", 1.71, "high", "low", -40)
    assert crossing.name == "ss_1v71_res_high_cap_low_m40c"


def test_header_of_a_mixed_crossing():
    crossing = osc_crossings.Crossing("ff", 1.89, "low", "high", 125)
    text = osc_crossings.header_text(crossing, {"ref_duty": 0.505}, PDK_ROOT)
    combined = f"{PDK_ROOT}/sky130A/libs.tech/combined"
    includes = re.findall(r'^\.include "(.*)"$', text, re.M)
    assert includes == [f"{combined}/{name}" for name in (
        "continuous/parameters_fet_ff.spice", "continuous/parameters_res_low.spice",
        "continuous/parameters_cap_high.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
        "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice", "corners/ff.spice", "corners/ff/specialized_cells.spice",
        "rescap/res_low__cap_high.spice", "rescap/res_low__cap_high__lin.spice")]
    assert text.splitlines()[-4:] == [".option seed=1", ".temp 125", ".param vdd=1.89", ".param ref_duty=0.505"]
    assert "nom" not in text and "typical" not in text


def test_header_of_a_missing_kit_fails(tmp_path):
    crossing = osc_crossings.Crossing("ss", 1.71, "high", "low", 125)
    with pytest.raises((RuntimeError, OSError)):
        osc_crossings.header_text(crossing, {}, tmp_path / "nokit")


def test_cells_follow_the_bench_list(tmp_path):
    (tmp_path / "analog").mkdir()
    for cell in ("vco", "obuf"):
        (tmp_path / "analog" / f"{cell}.spice").write_text(f".subckt {cell} a b\nXM1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    config = {"library": {"schematic": "analog/{cell}.spice"}, "bench": [{"name": "osc", "cell": ["vco", "obuf"]}]}
    text = osc_crossings.cells_text(config, tmp_path)
    assert text.startswith("* The cells of bench osc\n* vco\n.subckt vco a b\n")
    assert text.index(".subckt vco") < text.index(".subckt obuf")


def test_cells_with_a_bare_kit_device_fail(tmp_path):
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog" / "vco.spice").write_text(".subckt vco a b\nM1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    config = {"library": {"schematic": "analog/{cell}.spice"}, "bench": [{"name": "osc", "cell": ["vco"]}]}
    with pytest.raises(RuntimeError):
        osc_crossings.cells_text(config, tmp_path)


def test_cells_with_a_missing_schematic_fail(tmp_path):
    config = {"library": {"schematic": "analog/{cell}.spice"}, "bench": [{"name": "osc", "cell": ["vco"]}]}
    with pytest.raises(RuntimeError):
        osc_crossings.cells_text(config, tmp_path)


def test_figures_are_read():
    figures = osc_crossings.parse_figures(OUTPUT)
    assert figures == {"drift_reach_pct": -8.053, "overlap_min_pct": 8.915, "fmin_ghz": 0.4151, "fmax_ghz": 1.1143,
                       "kv_cold_mhz_per_v": 203.1, "kv_hot_mhz_per_v": 162.3}


@pytest.mark.parametrize("name", osc_crossings.FIGURES)
def test_missing_figure_fails(name):
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(RuntimeError, match=name):
        osc_crossings.parse_figures(text)


@pytest.mark.parametrize("value", ["8.9.15", "", "nan", "inf", "8.915%"])
def test_garbled_figure_fails(value):
    with pytest.raises(RuntimeError, match="overlap_min_pct"):
        osc_crossings.parse_figures(OUTPUT.replace("overlap_min_pct = 8.915", f"overlap_min_pct = {value}"))


def test_repeated_figure_fails():
    with pytest.raises(RuntimeError, match="fmin_ghz"):
        osc_crossings.parse_figures(OUTPUT + "fmin_ghz = 0.5\n")


def test_misses_name_the_rows():
    figures = osc_crossings.parse_figures(OUTPUT)
    assert osc_crossings.misses(figures, ROWS) == ["temperature_hold"]
    figures |= {"fmin_ghz": 0.81, "fmax_ghz": 0.99, "overlap_min_pct": 2.9, "drift_reach_pct": 0.0}
    assert osc_crossings.misses(figures, ROWS) == ["range_low", "range_high", "band_overlap"]


def test_limit_rows_come_from_the_limits_file():
    limits = {"spec": [{"name": "range_low", "figure": "osc.fmin_ghz", "max": 0.8},
                       {"name": "spur", "figure": "loop.spur_dbc", "max": -40}]}
    assert osc_crossings.limit_rows(limits) == [("range_low", "fmin_ghz", None, 0.8)]
    with pytest.raises(RuntimeError):
        osc_crossings.limit_rows({"spec": limits["spec"][1:]})


@pytest.mark.parametrize("row, lower, higher, expected", [
    (ROWS[0], 0.62, 0.71, "higher"),
    (ROWS[1], 1.02, 1.11, "lower"),
    (ROWS[3], -1.5, 2.0, "lower"),
])
def test_worst_in_either_order(row, lower, higher, expected):
    figure = row[1]
    for names in (("lower", "higher"), ("higher", "lower")):
        values = {"lower": lower, "higher": higher}
        results = {name: {figure: values[name]} for name in names}
        assert osc_crossings.worst(results, row) == (expected, values[expected])


def test_worst_skips_failed_runs():
    results = {"failed": {}, "ran": {"fmin_ghz": 0.7}}
    assert osc_crossings.worst(results, ROWS[0]) == ("ran", 0.7)
    with pytest.raises(RuntimeError):
        osc_crossings.worst({"failed": {}}, ROWS[0])


def test_only_picks_named_crossings():
    everything = osc_crossings.crossings()
    chosen = osc_crossings.select(everything, "ff_1v89_res_low_cap_high_125c,ss_1v71_res_high_cap_low_m40c")
    assert [crossing.name for crossing in chosen] == ["ff_1v89_res_low_cap_high_125c", "ss_1v71_res_high_cap_low_m40c"]
    assert osc_crossings.select(everything, None) == everything
    for only in ("nokit", ",", "ss_1v71_res_high_cap_low_m40c,nokit"):
        with pytest.raises(RuntimeError):
            osc_crossings.select(everything, only)


def test_unknown_crossing_exits_non_zero(capsys):
    assert osc_crossings.main(["--only", "nokit"]) == 2
    assert "no crossing nokit" in capsys.readouterr().err


def test_failed_bench_fails_the_run(tmp_path, monkeypatch):
    crossing = osc_crossings.Crossing("ss", 1.71, "high", "low", 125)

    def failed(crossing, params, config, folder, pdk_root):
        return osc_crossings.Result(crossing, {}, error="exit 1")

    monkeypatch.setattr(osc_crossings, "run_crossing", failed)
    code = osc_crossings.main(["--only", crossing.name, "--output", str(tmp_path)])
    assert code == 1
    summary = (tmp_path / "summary.csv").read_text().splitlines()
    assert len(summary) == 2 and summary[1].startswith(crossing.name) and "exit 1" in summary[1]


def test_missed_row_is_reported_but_does_not_fail(tmp_path, monkeypatch, capsys):
    crossing = osc_crossings.Crossing("ff", 1.89, "low", "high", -40)

    def missed(crossing, params, config, folder, pdk_root):
        return osc_crossings.Result(crossing, osc_crossings.parse_figures(OUTPUT))

    monkeypatch.setattr(osc_crossings, "run_crossing", missed)
    assert osc_crossings.main(["--only", crossing.name, "--output", str(tmp_path)]) == 0
    assert "misses temperature_hold" in capsys.readouterr().out
    assert "temperature_hold" in (tmp_path / "summary.csv").read_text()


def test_crash_of_one_crossing_fails_the_run(tmp_path, monkeypatch):
    names = ["ss_1v71_res_high_cap_low_125c", "ff_1v89_res_low_cap_high_m40c"]

    def crash(crossing, params, config, folder, pdk_root):
        if crossing.name == names[0]:
            raise OSError("disk full")
        return osc_crossings.Result(crossing, osc_crossings.parse_figures(OUTPUT))

    monkeypatch.setattr(osc_crossings, "run_crossing", crash)
    assert osc_crossings.main(["--only", ",".join(names), "--output", str(tmp_path)]) == 1
    rows = (tmp_path / "summary.csv").read_text().splitlines()[1:]
    assert [row.split(",")[0] for row in rows] == names
    assert "disk full" in rows[0]
