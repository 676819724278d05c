import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_time", ROOT / "scripts" / "model_time.py")
model_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_time)


def run(times, figures=None):
    return {"times": times, "figures": figures or {"small_signal": {"bw_mhz": "2.8"}}}


def test_lowest_keeps_the_lower_time_of_each_part_in_either_order():
    first = run({"settled": 2.0, "enable_sweep": 5.0})
    second = run({"settled": 3.0, "enable_sweep": 4.0})
    for runs in ([first, second], [second, first]):
        times, _ = model_time.lowest(runs)
        assert times == {"settled": 2.0, "enable_sweep": 4.0}


def test_a_missing_file_fails(tmp_path, capsys):
    assert model_time.main([str(tmp_path / "none.toml"), "--repeats", "1"]) == 2
    assert "is not a file" in capsys.readouterr().err


def test_a_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.toml"
    path.write_text("mode = \n[[[")
    assert model_time.main([str(path), "--repeats", "1"]) == 2
    assert "garbled.toml" in capsys.readouterr().err


def test_an_unknown_commit_fails(capsys):
    path = ROOT / "tests" / "cases" / "model_nominal.toml"
    assert model_time.main([str(path), "--against", "nocommit", "--repeats", "1"]) == 2
    assert "nocommit" in capsys.readouterr().err


def test_figures_that_differ_between_the_trees_fail(tmp_path, monkeypatch, capsys):
    old = tmp_path / "old"
    monkeypatch.setattr(model_time, "worktree", lambda commit: (old, "old"))
    path = ROOT / "tests" / "cases" / "model_nominal.toml"

    def same(tree, path):
        return run({"enable_sweep": 1.0})
    monkeypatch.setattr(model_time, "run_file", same)
    assert model_time.main([str(path), "--against", "x", "--repeats", "1"]) == 0
    assert "the same in both trees" in capsys.readouterr().out

    def differ(tree, path):
        return run({"enable_sweep": 1.0}, {"settled": {"spur_dbc": "-51.0" if tree == old else "-51.1"}})
    monkeypatch.setattr(model_time, "run_file", differ)
    assert model_time.main([str(path), "--against", "x", "--repeats", "1"]) == 1
    assert "differ" in capsys.readouterr().err
