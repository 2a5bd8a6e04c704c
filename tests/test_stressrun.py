from pathlib import Path

import numpy as np
import pytest

from belpae import raw, stress, stressrun

CASES = Path(__file__).parent / "cases"
FLAT_NODES = ["d1", "g1", "d2", "g2", "s2", "b2", "dh", "gh", "a", "b", "xcell.inner"]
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


def write_windows_raw(path, peaks):
    """Node voltages of the flat case, each peak (node, ns, volts) alone at its time, zero elsewhere."""
    time = np.arange(0, 1001) * 1e-9
    vectors = {"time": time} | {f"v({node})": np.zeros(len(time)) for node in FLAT_NODES}
    for node, moment, volts in peaks:
        vectors[f"v({node})"][moment] = volts
    raw.write(path, vectors)
    return raw.read(path)


def figures_of(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if not line.startswith("#"))}


def test_each_window_reads_its_own_peaks(tmp_path):
    # lv: xm1's drain 1.25 V in the first window, xm2's drain to gate 1.35 V in the second;
    # hv: xh1's drain 2.9 V in the first, xcell.xma's drain 3.1 V in the second
    vectors = write_windows_raw(tmp_path / "flat.raw", [("d1", 100, 1.25), ("dh", 300, 2.9),
                                                        ("d2", 600, 0.8), ("g2", 600, -0.55), ("a", 700, 3.1)])
    spans = stressrun.windows([["first", "0", "500"], ["second", "500", "1000"]])
    lines = stressrun.window_lines(CASES / "stress_flat.sp", vectors, spans)
    assert figures_of(lines) == pytest.approx({"first_lv_max_v": 1.25, "first_hv_max_v": 2.9,
                                               "second_lv_max_v": 1.35, "second_hv_max_v": 3.1}, abs=1e-4)
    assert "# first lv worst: xm1 in top level, dg 1.2500 V at 100.000 ns" in lines
    assert "# second lv worst: xm2 in top level, dg 1.3500 V at 600.000 ns" in lines
    assert "# first hv worst: xh1 in top level, dg 2.9000 V at 300.000 ns" in lines
    assert "# second hv worst: xcell.xma in pair, dg 3.1000 V at 700.000 ns" in lines


@pytest.mark.parametrize("early, late", [(1.3, 1.1), (1.1, 1.3)])
def test_windows_keep_their_worst_in_either_order(tmp_path, early, late):
    vectors = write_windows_raw(tmp_path / "flat.raw", [("d1", 200, early), ("d1", 800, late), ("dh", 200, 3.0),
                                                        ("dh", 800, 2.0)])
    spans = stressrun.windows([["early", "100", "300"], ["late", "700", "900"], ["whole", "0", "1000"]])
    found = figures_of(stressrun.window_lines(CASES / "stress_flat.sp", vectors, spans))
    assert (found["early_lv_max_v"], found["late_lv_max_v"]) == pytest.approx((early, late))
    assert found["whole_lv_max_v"] == pytest.approx(max(early, late))
    assert (found["early_hv_max_v"], found["late_hv_max_v"]) == pytest.approx((3.0, 2.0))


def test_a_window_starts_where_it_says(tmp_path):
    # a peak 1 ns before the window's start is left out, one 1 ns after it is in
    vectors = write_windows_raw(tmp_path / "flat.raw", [("d1", 399, 1.3), ("d2", 401, 1.2), ("dh", 401, 2.0)])
    found = figures_of(stressrun.window_lines(CASES / "stress_flat.sp", vectors,
                                              stressrun.windows([["gap", "400", "500"]])))
    assert found["gap_lv_max_v"] == pytest.approx(1.2)


@pytest.mark.parametrize("spans, message", [
    ([["gap", "400.2", "400.8"]], "no point"),
    ([["late", "900", "1100"]], "reaches past the record"),
    ([["early", "-1", "100"]], "not a span"),
    ([["short", "200", "100"]], "not a span"),
    ([["short", "200", "200"]], "not a span"),
    ([["short", "200", "nan"]], "not a span"),
    ([["short", "200", "inf"]], "not a span"),
    ([["short", "2OOn", "520"]], "not two numbers"),
    ([["Short", "200", "520"]], "lower-case word"),
    ([["short_lv", "200", "520"], ["short_lv", "0", "100"]], "given twice"),
    ([["1st", "0", "100"]], "lower-case word")])
def test_a_window_with_no_points_or_garbled_fails(tmp_path, spans, message):
    vectors = write_windows_raw(tmp_path / "flat.raw", [("d1", 100, 1.2)])
    with pytest.raises(stress.StressError, match=message):
        stressrun.window_lines(CASES / "stress_flat.sp", vectors, stressrun.windows(spans))


@pytest.mark.parametrize("arguments", [["--window", "short", "200"], ["--window"],
                                       ["--window", "short", "200", "520", "extra"]])
def test_a_window_short_of_its_three_words_fails(arguments, capsys):
    with pytest.raises(SystemExit) as stopped:
        stressrun.main(["deck.sp", "deck.raw", *arguments])
    assert stopped.value.code == 2


def test_garbled_windows_fail_before_any_run(monkeypatch, capsys):
    monkeypatch.setattr(stressrun, "bench", lambda *arguments: pytest.fail("the bench ran"))
    assert stressrun.main(["deck.sp", "deck.raw", "--window", "short", "520", "200"]) == 1
    assert "not a span" in capsys.readouterr().err


def test_header_parameters_come_again_ahead_of_the_control_section():
    header = "* tt\n.lib models.lib mos_tt\n.option seed=1\n.param vdd=1.3\n.PARAM carrier_phase=90\n"
    parameters = stressrun.header_parameters(header)
    assert parameters == [".param vdd=1.3", ".PARAM carrier_phase=90"]
    text = stressrun.composed(DECK.replace("vdd vdd 0 1.2", ".param carrier_phase = 180\nvdd vdd 0 1.2"),
                              "h", "c", "t", parameters)
    lines = text.split("\n")
    assert lines.index(".PARAM carrier_phase=90") == lines.index(".control") - 1
    assert lines.index(".param carrier_phase = 180") < lines.index(".param vdd=1.3")
