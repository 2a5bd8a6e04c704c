from pathlib import Path

import pytest

from belpae import phases

ROOT = Path(__file__).parent.parent


def test_edges_of_the_enable_bench():
    found = phases.edges((ROOT / "benches/enable.sp").read_text())
    assert [kind for _, kind in found] == ["rise", "fall", "rise"]
    assert [start for start, _ in found] == pytest.approx([30e-9, 330e-9, 410e-9])


def test_edges_start_on_half_carrier_periods():
    for start, _ in phases.edges((ROOT / "benches/enable.sp").read_text()):
        assert (start * 2.45e9) % 1 == pytest.approx(0.5)


def test_windows_end_at_the_next_edge_or_after_settling():
    times = [(30e-9, "rise"), (330e-9, "fall"), (410e-9, "rise")]
    found = phases.windows(times, 560e-9, 150e-9)
    assert [label for label, _, _ in found] == ["steady", "rise", "fall", "rise again"]
    assert [bound for _, start, stop in found for bound in (start, stop)] == pytest.approx(
        [180e-9, 330e-9, 30e-9, 180e-9, 330e-9, 410e-9, 410e-9, 560e-9])


def test_header_names_the_corner_sections():
    corners = phases.corners(ROOT / "signoff/corners.limits.toml")
    text = phases.header(corners["ss_cold"], 1.3, "/kit")
    assert "cornerMOSlv.lib mos_ss" in text and "cornerRES.lib res_wcs" in text and "cornerDIO.lib dio_ss" in text
    assert ".temp -20" in text and ".param vdd=1.3" in text and ".param vbat=3.0" in text
    assert "cornerCAP.lib cap_typ" in phases.header(corners["tt"], 1.2, "/kit")


def test_deck_without_a_phase_is_an_error(tmp_path):
    with pytest.raises(phases.PhasesError, match="carrier_phase"):
        phases.prepare(tmp_path, "title\n.include netlist/belpae.spice\n", {"process": "tt", "temp": 27}, 1.2, 0,
                       [], "/kit")
