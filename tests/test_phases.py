from pathlib import Path

import pytest

from belpae import phases

ROOT = Path(__file__).parent.parent


def test_edges_of_the_enable_bench():
    found = phases.edges((ROOT / "benches/enable.sp").read_text())
    assert [kind for _, kind in found] == ["rise", "fall", "rise"]
    assert [start for start, _ in found] == pytest.approx([10e-9, 230e-9, 310e-9])


def test_edges_start_on_half_carrier_periods():
    for start, _ in phases.edges((ROOT / "benches/enable.sp").read_text()):
        assert (start * 2.45e9) % 1 == pytest.approx(0.5)


def test_windows_end_at_the_next_edge_or_after_settling():
    times = [(30e-9, "rise"), (330e-9, "fall"), (410e-9, "rise")]
    found = phases.windows(times, 560e-9, 150e-9)
    assert [label for label, _, _ in found] == ["steady", "rise", "fall", "rise again"]
    assert [bound for _, start, stop in found for bound in (start, stop)] == pytest.approx(
        [180e-9, 330e-9, 30e-9, 180e-9, 330e-9, 410e-9, 410e-9, 560e-9])
