import tomllib

import pytest

from belpae import crossings

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
t10                 =  7.037156e-08
rest_out_min_v      =  -2.977926e-03 at=  2.786465e-08
pairs[0] = 1.0595430097e+00
rest_out_min_v = -0.00297793
pout_dbm = 11.4653
# vddpa delivers 26.7521 mW
"""


def test_figures_of_a_log():
    assert crossings.figures(LOG) == {"rest_out_min_v": -0.00297793, "pout_dbm": 11.4653}


def test_garbled_figure_is_an_error():
    with pytest.raises(crossings.CrossingsError, match="pout_dbm"):
        crossings.figures("pout_dbm = 11.46.5\n")
    with pytest.raises(crossings.CrossingsError, match="nan"):
        crossings.figures("de_pct = nan\n")


def test_limits_leave_out_stress_and_typical_rows():
    bounds = crossings.limits()
    assert bounds["pa.pout_dbm"] == (8, None)
    assert bounds["off.current_ua"] == (None, 2)
    assert bounds["loop.phase_margin_deg"] == (60, None)
    assert "enable.lv_max_v" not in bounds and "pa.power_mw" not in bounds


def test_judge_against_bounds():
    assert crossings.judge(7.9, (8, None)) == "fails"
    assert crossings.judge(1.5, (None, 2)) == "meets"
    assert crossings.judge(1.5, None) == ""
    assert crossings.describe((8, None)) == ">= 8"


def test_configuration_holds_the_cases():
    text = crossings.configuration("blocks", {"layout": "a.mag", "extracted": "a.spice"})
    parsed = tomllib.loads(text)
    assert [corner["name"] for corner in parsed["corner"]] == list(crossings.CASES)
    assert parsed["cell"][0]["extracted"] == "a.spice"
    first = parsed["corner"][0]
    assert (first["process"], first["temp"], first["params"]["vbat"], first["res"]) == ("ss", -20, 3.6, "wcs")
    assert "hbt" not in parsed["corner"][2]
