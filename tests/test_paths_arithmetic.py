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
