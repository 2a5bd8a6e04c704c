import shutil
import subprocess
from pathlib import Path

import pytest

PATHS = Path(__file__).parent.parent / "layout/paths.tcl"


def tcl(expression):
    """The value of a Tcl expression after layout/paths.tcl is sourced, or the error it raises."""
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not on PATH")
    script = f"source {{{PATHS}}}\nif {{[catch {{puts [{expression}]}} message]}} {{puts stderr $message; exit 3}}\n"
    run = subprocess.run(["tclsh"], input=script, text=True, capture_output=True)
    if run.returncode:
        raise ValueError(run.stderr.strip())
    return float(run.stdout)


def test_lines_fed_from_one_end_and_from_both():
    # a line drained evenly holds a third of its resistance fed from one end, a twelfth from both
    assert tcl("r_lines 12.0 {1.0} 1") == pytest.approx(4.0)
    assert tcl("r_lines 12.0 {1.0} 2") == pytest.approx(1.0)
    # two lines that carry half each count a quarter of their resistance each
    assert tcl("r_lines 12.0 {0.5 0.5} 1") == pytest.approx(2.0)


def test_column_fed_at_its_centre():
    # contacts at one point feed cuts spread from 1 to 4 um: the whole current over 1 um, then a third of 3 um
    expected = 0.110 * (1 + 3 / 3) / 0.26
    assert tcl("r_columns 1e-6 1.0 4.0 1 0.26") == pytest.approx(expected, rel=2e-3)
    # twice the columns in parallel halve it
    assert tcl("r_columns 1e-6 1.0 4.0 2 0.26") == pytest.approx(expected / 2, rel=2e-3)


def test_contacts_of_the_drawn_fingers():
    # the kit's generator puts 14 contacts in a 5 um finger at full cover and 6 at 40 percent
    assert tcl("contact_count 5.0 100") == 14
    assert tcl("contact_count 5.0 40") == 6


def test_activ_beyond_the_contacts():
    # the run beyond the contacts is 1.528 um at each end of a 5 um finger at 40 percent cover
    run = 2.5 - (5.0 - 0.14) * 40 / 200
    expected = 2 * 7.0 * run**3 / (3 * 25.0 * 0.38)
    assert tcl("r_diffusion 5.0 40 0.38 1") == pytest.approx(expected, rel=1e-9)
    assert tcl("r_diffusion 5.0 100 0.38 1") < expected / 1000


@pytest.mark.parametrize("expression", [
    "r_lines 12.0 {} 1",
    "r_lines 12.0 {1.0} 3",
    "r_columns 1.0 4.0 1.0 1 0.26",
    "r_columns 1.0 1.0 4.0 0 0.26",
    "contact_count 0.2 40",
    "r_diffusion 5.0 40 0 1",
    "r_lines 12.0 {1.0 x} 1",
])
def test_missing_or_garbled_inputs_fail(expression):
    with pytest.raises(ValueError):
        tcl(expression)


def test_line_fed_along_its_end():
    # uniform line of 2 S um, fed over 4 to 10 um: the whole current over 4 um and a third of 6 um
    assert tcl("r_fed {{0 10 2.0}} 4 10") == pytest.approx((4 + 6 / 3) / 2, rel=1e-9)


def test_upper_layer_stopping_short_of_the_line_end():
    # Metal2 and Metal3 (0.088 ohm a square, 1 um tall) run the whole 10 um; Metal4 stops at 6 um
    pieces = "[line_pieces {{m2 0 10 1.0} {m3 0 10 1.0} {m4 0 6 1.0}} 0 10]"
    g3 = 3 / 0.088
    g2 = 2 / 0.088
    whole = 4 / g3
    fed_upper = (6**3 - 4**3) / (3 * 36) / g3
    fed_lower = 4**3 / (3 * 36) / g2
    expected = whole + fed_upper + fed_lower
    assert tcl(f"r_fed {pieces} 4 10") == pytest.approx(expected, rel=1e-9)
    # counting Metal4 over the whole length reads 4.7 percent low
    full = tcl("r_fed [line_pieces {{m2 0 10 1.0} {m3 0 10 1.0} {m4 0 10 1.0}} 0 10] 4 10")
    assert full == pytest.approx(6 / g3, rel=1e-9)
    assert full < 0.96 * expected


def test_pieces_between_layer_edges():
    # a line from 2 to 12 um cut where Metal3 ends at 7 um; pieces start at the line's own 0
    assert tcl("llength [line_pieces {{m2 0 20 1.0} {m3 2 7 1.0}} 2 12]") == 2
    assert tcl("lindex [line_pieces {{m2 0 20 1.0} {m3 2 7 1.0}} 2 12] 0 1") == pytest.approx(5.0)
    assert tcl("lindex [line_pieces {{m2 0 20 1.0} {m3 2 7 1.0}} 2 12] 1 2") == pytest.approx(1 / 0.088)


@pytest.mark.parametrize("expression", [
    "r_fed {{0 10 2.0}} 6 4",
    "r_fed {{0 5 2.0}} 4 10",
    "r_fed {{0 5 2.0} {6 10 2.0}} 4 10",
    "r_fed {{0 10 0}} 4 10",
    "line_pieces {{m2 0 5 1.0}} 0 10",
    "line_pieces {{m9 0 10 1.0}} 0 10",
    "line_pieces {{m2 0 10}} 0 10",
])
def test_garbled_lines_fail(expression):
    with pytest.raises(ValueError):
        tcl(expression)


def test_mesh_of_a_chain_and_of_parallel_legs():
    # two tiles in a chain, 1 ohm each: the near one carries the whole current, the far one half
    assert tcl("mesh_mean {{bus a 1.0} {a b 1.0}} {a b} bus") == pytest.approx(1.25, rel=1e-12)
    # the order of the sources does not matter
    assert tcl("mesh_mean {{bus a 1.0} {a b 1.0}} {b a} bus") == pytest.approx(1.25, rel=1e-12)
    # one tile fed through 2 and 3 ohm in parallel
    assert tcl("mesh_mean {{bus a 2.0} {a bus 3.0}} {a} bus") == pytest.approx(1.2, rel=1e-12)
    # a tile between two legs of 1 ohm, one to the bus and one to a dead end, sees 1 ohm
    assert tcl("mesh_mean {{bus a 1.0} {a c 1.0}} {a} bus") == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("expression", [
    "mesh_mean {{bus a 1.0}} {b} bus",
    "mesh_mean {{bus a 0}} {a} bus",
    "mesh_mean {{bus a x}} {a} bus",
    "mesh_mean {{a b 1.0}} {a} bus",
    "mesh_mean {{bus a}} {a} bus",
    "mesh_mean {} {a} bus",
])
def test_garbled_meshes_fail(expression):
    with pytest.raises(ValueError):
        tcl(expression)
