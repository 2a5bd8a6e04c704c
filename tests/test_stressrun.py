from pathlib import Path

import pytest

from belpae import stress, stressrun

CASES = Path(__file__).parent / "cases"
DECK = """bench
.include netlist/belpae.spice
vdd vdd 0 1.2
.save v(out)
.control
tran 1p 1n
write bench.raw
.endc
.end
"""


def test_composed_puts_signoff_files_in_place_of_the_top_level():
    text = stressrun.composed(DECK, "/run/header.spice", "/run/cells.spice", "/project/netlist/belpae.spice")
    assert ".include netlist/belpae.spice" not in text
    includes = [line for line in text.split("\n") if line.startswith(".include")]
    assert includes == ['.include "/run/header.spice"', '.include "/run/cells.spice"',
                        '.include "/project/netlist/belpae.spice"']


@pytest.mark.parametrize("text, message", [
    (DECK.replace(".include netlist/belpae.spice\n", ""), "once, found 0"),
    (DECK.replace("vdd vdd", ".include netlist/belpae.spice\nvdd vdd"), "once, found 2"),
    (DECK.replace(".save v(out)", ".save all"), "saves all"),
    (DECK.replace(".save v(out)", ".SAVE v(out) all"), "saves all")])
def test_composed_refuses_a_deck_it_cannot_run_lean(text, message):
    with pytest.raises(stress.StressError, match=message):
        stressrun.composed(text, "h", "c", "t")


def test_save_cards_hold_every_terminal_node_but_ground():
    cards = stressrun.save_cards(CASES / "stress_hier.sp")
    assert all(card.startswith(".save ") for card in cards)
    saved = [word for card in cards for word in card.split()[1:]]
    assert sorted(saved) == sorted(f"v({node})" for node in
                                   ["in", "out", "vdd", "vbat", "xdut.n1", "xdut.casc", "xdut.xb.mid"])
    assert all(len(card.split()) - 1 <= stressrun.CARD_NODES for card in cards)


def test_save_cards_of_a_deck_without_kit_devices_fail(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("plain\nr1 a 0 1k\n.end\n")
    with pytest.raises(stress.StressError, match="no kit MOS"):
        stressrun.save_cards(deck)


def test_cards_go_ahead_of_the_control_section():
    text = stressrun.with_saves(DECK, [".save v(a)", ".save v(b)"])
    lines = text.split("\n")
    assert lines.index(".save v(b)") == lines.index(".control") - 1
    assert lines.index(".save v(a)") > lines.index(".save v(out)")
    with pytest.raises(stress.StressError, match="no .control"):
        stressrun.with_saves("bench\n.end\n", [".save v(a)"])


def test_figures_keep_measures_and_echoes_only():
    log = "\n".join(["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
                     "cb_at_1ns_v         =  3.250000e-01 at=  4.110000e-07",
                     "vg2_settle_mv = 1.4",
                     "No. of Data Rows : 59"])
    assert stressrun.figures(log) == ["cb_at_1ns_v = 3.250000e-01", "vg2_settle_mv = 1.4"]
