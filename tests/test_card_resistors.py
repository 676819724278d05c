import os
import re
from pathlib import Path

import pytest

import stage_ratio
from daltwin import spice

# no kit is no pass: a missing library fails the test
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"
# the kit's sheet resistance of xhigh_po at each passive corner, in Ohm per square
SHEET = {"low": 1700.0, "typ": 2000.0, "high": 2300.0}
TEMPS = (-40, 27, 125)


def card_ratio(sheet, temp):
    """The foundry card's value at temp over its value at 25 C."""
    tc1 = -1.47e-3 - 5e-7 * (sheet - 2000.0)
    return 1 + tc1 * (temp - 25) + 2.7e-6 * (temp - 25) ** 2


def resistances(folder, passives, temp):
    """Generic cell and 0.69 um width cell, both 50 um long, from one operating point at 10 mV."""
    entry = {"name": passives, "process": "tt", "vdd": 1.8, "temp": temp, "res": passives, "cap": passives}
    header = folder / f"header_{passives}_{temp}.spice"
    header.write_text("\n".join(stage_ratio.header(entry, LIBRARY)) + "\n")
    card = spice.card_header(header, folder)
    deck = folder / f"r_{passives}_{temp}.sp"
    deck.write_text("\n".join([
        "xhigh_po over temperature", f'.include "{card}"',
        "Va a 0 0.01", "Xa a 0 0 sky130_fd_pr__res_xhigh_po w=1 l=50",
        "Vb b 0 0.01", "Xb b 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=50",
        ".control", "op", "print 0.01/abs(i(va)) 0.01/abs(i(vb))", ".endc", ".end", ""]))
    text = spice.run(deck)
    found = re.findall(r"^0\.01/abs\(i\(v([ab])\)\)\s*=\s*(\S+)", text, re.M)
    if len(found) != 2:
        raise RuntimeError(f"{deck}: {len(found)} resistances read, not two")
    return {name: float(value) for name, value in found}


@pytest.mark.parametrize("passives", ["low", "typ", "high"])
def test_simulated_ratio_follows_the_card(tmp_path, passives):
    values = {temp: resistances(tmp_path, passives, temp) for temp in TEMPS + (25,)}
    for temp in TEMPS:
        expected = card_ratio(SHEET[passives], temp)
        for cell in ("a", "b"):
            # the heads, about 0.2% of 50 um, keep their own coefficient
            assert values[temp][cell] / values[25][cell] == pytest.approx(expected, rel=2e-3), (cell, temp)


def test_card_ratio_known_answers():
    # tt: 1.107 at -40 C and 0.880 at 125 C; the high sheet moves further
    assert card_ratio(2000, -40) == pytest.approx(1.1070, abs=5e-4)
    assert card_ratio(2000, 125) == pytest.approx(0.8800, abs=5e-4)
    assert card_ratio(2300, 125) == pytest.approx(0.8650, abs=5e-4)
    assert card_ratio(1700, -40) == pytest.approx(1.0972, abs=5e-4)


MODELS = """* resistors
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  rbody = {2000*l/w}
rbody t1 t2 resbody r = {rbody*(1+abs(v(t1,t2)))}
.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
"""


def test_card_scales_the_body_and_zeroes_the_model():
    text = spice.card_resistors(MODELS)
    assert "r = {(1+xhigh_tc1*(temper-25)+xhigh_tc2*(temper-25)**2)*rbody*(1+abs(v(t1,t2)))}" in text
    assert "xhigh_tc1 = {-1.47e-3-5e-7*(sw_sky130_fd_pr__res_xhigh_po_rs-2000)}" in text
    assert ".model resbody r tc1 = 0 tc2 = 0 tnom = 25" in text
    assert text.index(".param xhigh_tc1") < text.index("rbody t1 t2")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("rbody t1 t2 resbody r = {", "rbody t1 t2 resbody {"),
    lambda text: text.replace("tnom = 25", "tnom = 27"),
    lambda text: text.replace("res_xhigh_po r0", "res_high_po r0"),
    lambda text: text + text,
])
def test_garbled_models_fail(garble):
    with pytest.raises(RuntimeError):
        spice.card_resistors(garble(MODELS))


def test_header_include_swapped_and_missing_fails(tmp_path):
    models = tmp_path / "kit/combined/continuous/models_resistors.spice"
    models.parent.mkdir(parents=True)
    models.write_text(MODELS)
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {models}\n.temp 27\n")
    card = spice.card_header(header, tmp_path / "run")
    text = card.read_text()
    assert f'.include "{(tmp_path / "run" / spice.CARD_NAME).resolve()}"' in text
    assert str(models) not in text
    assert spice.card_header(card, tmp_path / "run") == card
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(RuntimeError):
        spice.card_header(header, tmp_path / "run2")
    header.write_text(f"* tt\n.include {models}\n.include {models}\n.temp 27\n")
    with pytest.raises(RuntimeError):
        spice.card_header(header, tmp_path / "run3")


def test_run_refuses_the_kits_resistor_models(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /kit/combined/continuous/models_resistors.spice\n.temp 27\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.include {header}\n.end\n")
    with pytest.raises(RuntimeError, match="temperature coefficient"):
        spice.run(deck)
    deck.write_text("title\n.include \"/kit/combined/continuous/models_resistors.spice\"\n.end\n")
    with pytest.raises(RuntimeError, match="temperature coefficient"):
        spice.run(deck)


def test_printed_voltages_keeps_only_accepted_nodes():
    text = "xdiv.c0 = 1.710225e+00\nfb = 9.70506e-04\nv#branch = 3.2e-03\n"
    state = spice.printed_voltages(text, lambda node: "#" not in node)
    assert state == {"xdiv.c0": pytest.approx(1.710225), "fb": pytest.approx(9.70506e-4)}
    assert spice.printed_voltages(text, lambda node: node == "fb") == {"fb": pytest.approx(9.70506e-4)}


@pytest.mark.parametrize("value", ["1.71.0225", "nan", "inf"])
def test_printed_voltages_garbled_fails(value):
    with pytest.raises(ValueError, match="xdiv.c0"):
        spice.printed_voltages(f"fb = 0.1\nxdiv.c0 = {value}\n", lambda node: True)
    # a garbled node that is not kept is not read
    assert spice.printed_voltages(f"fb = 0.1\nxdiv.c0 = {value}\n", lambda node: node == "fb") == {"fb": 0.1}
