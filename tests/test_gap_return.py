import math
from pathlib import Path

import pytest
from conftest import bench_control, ngspice_figures

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches/gap_return.sp"
OUTPUT = Path(__file__).parent / "cases/gap_return_output.sp"



def figures(folder, circuit):
    """Figures that the bench's control section prints over a circuit of known signals."""
    return ngspice_figures(folder, circuit + bench_control(BENCH) + "\n.end\n")


def output(after, ramp):
    return OUTPUT.read_text().replace(".param after = 1 ramp = 40n", f".param after = {after} ramp = {ramp}")


@pytest.mark.parametrize("ramp_ns", [40, 10])
def test_full_return_is_timed_from_the_carrier_back(tmp_path, ramp_ns):
    found = figures(tmp_path, output(1, f"{ramp_ns}n"))
    # the envelope passes 1 dB below the level before the gap at 0.8913 of the ramp,
    # and the first sample above it comes at the next carrier peak
    expected = 0.8913 * ramp_ns
    assert expected < found["recover_ns"] < expected + 0.45
    assert abs(found["return_db"]) < 0.01


def test_half_return_reads_six_db_down_and_never_back(tmp_path):
    found = figures(tmp_path, output(0.5, "40n"))
    assert found["return_db"] == pytest.approx(20 * math.log10(0.5), abs=0.02)
    assert found["recover_ns"] > 1e6


def test_a_missing_output_prints_no_figure(tmp_path):
    circuit = output(1, "40n").replace("rrf rfout", "rrf unused").replace("brf rfout", "brf unused")
    found = figures(tmp_path, circuit)
    assert "return_db" not in found and "recover_ns" not in found
