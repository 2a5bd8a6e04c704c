from pathlib import Path

import pytest
from conftest import bench_control, ngspice_figures

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches/bursts.sp"
GUARD = Path(__file__).parent / "cases/bursts_guard.sp"
DEFAULTS = ".param first_v = 0 first_at = 410n second_v = 0 second_at = 430n"



def figures(folder, first_v=0.0, first_at=410, second_v=0.0, second_at=430, circuit=None):
    circuit = GUARD.read_text() if circuit is None else circuit
    circuit = circuit.replace(DEFAULTS, f".param first_v = {first_v} first_at = {first_at}n "
                                        f"second_v = {second_v} second_at = {second_at}n")
    return ngspice_figures(folder, circuit + bench_control(BENCH) + "\n.end\n")


def test_release_and_peaks_over_the_whole_run(tmp_path):
    found = figures(tmp_path, first_v=0.03)
    assert found["holdb_max_v"] == pytest.approx(1.2, abs=1e-3)
    assert found["vg2_max_v"] == pytest.approx(0.7, abs=1e-3)
    assert found["x_max_v"] == pytest.approx(0.09, abs=1e-3)


def test_the_hold_is_read_after_the_last_burst_only(tmp_path):
    # the release for the first burst is outside the window; a mark before 400 ns is too
    assert figures(tmp_path, first_v=0.5, first_at=395, second_v=0.04)["holdb_end_v"] == pytest.approx(0.04, abs=1e-3)


@pytest.mark.parametrize("first, second, expected", [(0.02, 0.05, 0.05), (0.05, 0.02, 0.05),
                                                      (-0.05, 0.02, 0.05), (0.02, -0.05, 0.05)])
def test_the_larger_mark_of_either_sign_is_read(tmp_path, first, second, expected):
    found = figures(tmp_path, first_v=first, second_v=second)
    assert found["holdb_end_v"] == pytest.approx(expected, abs=1e-3)


def test_a_missing_holdb_prints_no_figure(tmp_path):
    circuit = GUARD.read_text().replace("vholdb xdut.holdb 0", "vholdb other 0")
    assert "holdb_end_v" not in figures(tmp_path, circuit=circuit)
