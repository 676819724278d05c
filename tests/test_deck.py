import pytest

import deck


def test_deck_text_swaps_cell_includes(tmp_path):
    source = tmp_path / "x.sp"
    source.write_text("block x\n.include analog/bias.spice\n.include benches/serializer_load.spice\nVdd vdd 0 {vdd}\n")
    text = deck.deck_text(source, "/run/header_card.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[:3] == ["block x", '.include "/run/header_card.spice"', '.include "/run/cells.spice"']
    assert "analog/bias.spice" not in text
    assert f'.include "{deck.ROOT / "benches/serializer_load.spice"}"' in lines
    assert lines[-1] == "Vdd vdd 0 {vdd}"


def test_empty_deck_fails(tmp_path):
    source = tmp_path / "x.sp"
    source.write_text("")
    with pytest.raises(RuntimeError):
        deck.deck_text(source, "h", "n")


def test_figures_known_answers():
    log = ("Circuit: bias\nnbias_ua = 16.497\nq_start             =  1.25e-09 at=  2.1e-08\n"
           "Note: no compatibility mode\nbad = high\nnbias_ua = 16.5\n  idd_off_ua = -3.8e-2\n")
    assert deck.figures(log) == {"nbias_ua": "16.5", "q_start": "1.25e-09", "idd_off_ua": "-3.8e-2"}


def test_figures_garbled_reads_nothing():
    assert deck.figures("nbias_ua = 1.2.3x\nicp = \n") == {}
