from pathlib import Path

import pytest
from conftest import bench_control, ngspice_figures

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches/gaps.sp"
OUTPUT = Path(__file__).parent / "cases/gaps_output.sp"
DEFAULTS = ".param long_after = 1 long_ramp = 40n enable_after = 1 enable_ramp = 40n"



def figures(folder, long_after=1, long_ramp=40, enable_after=1, enable_ramp=40):
    """Figures that the bench's control section prints over the known signals."""
    circuit = OUTPUT.read_text().replace(
        DEFAULTS, f".param long_after = {long_after} long_ramp = {long_ramp}n enable_after = {enable_after} "
                  f"enable_ramp = {enable_ramp}n")
    # In the bench the carrier's edges hold the step near 4 ps while the carrier runs, under its cap.
    # The known signals set no step, so the test caps it there, where a sampled sine's peak is true.
    control = bench_control(BENCH)
    if "\ntran 5p 1830n 0 20p\n" not in control:
        pytest.fail("the bench's tran line is not the one that this test caps")
    control = control.replace("\ntran 5p 1830n 0 20p\n", "\ntran 5p 1830n 0 4p\n")
    return ngspice_figures(folder, circuit + control + "\n.end\n")


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return figures(tmp_path_factory.mktemp("gaps"), long_ramp=20, enable_ramp=60)


def test_cb_is_read_as_each_carrier_returns(known):
    assert [known[name] for name in ("cb_at_1ns_v", "cb_at_5ns_v", "cb_at_500ns_v", "cb_at_50ns_v",
                                     "cb_at_en_rise_v")] == pytest.approx([0.211, 0.416, 1.13, 1.38, 1.73], abs=1e-4)


def test_x_peaks_come_from_the_60_ns_after_each_return(known):
    assert [known[name] for name in ("x_after_1ns_v", "x_after_5ns_v", "x_after_500ns_v", "x_after_50ns_v",
                                     "x_after_en_rise_v")] == pytest.approx([0.5, 0.6, 0.7, 0.8, 0.9], abs=1e-3)


def test_vg2_settling_is_the_largest_change_of_each_sequence(known):
    assert known["vg2_settle_mv"] == pytest.approx(3, abs=0.05)
    assert known["long_vg2_settle_mv"] == pytest.approx(4, abs=0.05)
    assert known["enable_vg2_settle_mv"] == pytest.approx(5, abs=0.05)


def test_each_return_is_timed_from_its_own_event(known):
    # the envelope passes 1 dB below the level before the gap at 0.8913 of its ramp,
    # and the first sample above it comes at the next carrier peak
    assert 0.8913 * 20 < known["long_recover_ns"] < 0.8913 * 20 + 0.45
    assert 0.8913 * 60 < known["enable_recover_ns"] < 0.8913 * 60 + 0.45
    assert known["long_final_v"] == pytest.approx(1, abs=0.003)
    assert known["enable_final_v"] == pytest.approx(1, abs=0.003)


def test_an_output_that_stays_low_never_returns(tmp_path):
    # The long sequence's output comes back 6 dB down and so never returns. The enable sequence
    # measures its own level before its gaps, the same 0.5 V, and returns within its ramp.
    found = figures(tmp_path, long_after=0.5, enable_after=0.5)
    assert found["long_recover_ns"] > 1e6
    assert found["enable_final_v"] == pytest.approx(0.5, abs=0.002)
    assert 0.8913 * 40 < found["enable_recover_ns"] < 0.8913 * 40 + 0.45
