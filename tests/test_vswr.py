import cmath
import math
from pathlib import Path

import pytest
from conftest import ngspice_figures

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches/vswr.sp"
OUTPUT = Path(__file__).parent / "cases/vswr_output.sp"
LOAD = Path(__file__).parent / "cases/vswr_load.sp"
PHASES = [0, 90, 180, 270]
# 24 whole cycles at 2.45 GHz
WINDOW = 24 / 2.45e9


def section(text, start, end):
    """The lines from the first that starts with start to the next that starts with end."""
    first = text.index(start)
    return text[first:text.index(end, first) + len(end)]


def phase_source(text):
    """The bench's vphase source with its continuation lines."""
    lines = text.split("\n")
    first = next(index for index, line in enumerate(lines) if line.startswith("vphase "))
    last = first + 1
    while last < len(lines) and lines[last].startswith("+"):
        last += 1
    return "\n".join(lines[first:last])


def figures(folder, deck):
    return ngspice_figures(folder, deck)


def load_deck(phases):
    """The bench's load driven from 50 ohm at the carrier, with its phase control at each value."""
    bench = BENCH.read_text()
    values = " ".join(f"{value:.6g}" for value in phases)
    return LOAD.read_text().replace("* LOAD", section(bench, ".subckt vswr_load", ".ends")).replace("VALUES", values)


def reflections(folder, phases):
    found = figures(folder, load_deck(phases))
    return [cmath.rect(found[f"magnitude{index}"], math.radians(found[f"degrees{index}"]))
            for index in range(len(phases))]


def test_each_phase_reflects_half_at_its_angle(tmp_path):
    for degrees, reflection in zip(PHASES, reflections(tmp_path, [0, 1, 2, 3])):
        assert abs(reflection) == pytest.approx(0.5, abs=1e-3)
        assert abs(cmath.phase(reflection / cmath.rect(1, math.radians(degrees)))) < math.radians(0.2)


def test_the_changes_between_phases_stay_within_vswr_3(tmp_path):
    steps = [index / 40 for index in range(121)]
    magnitudes = [abs(reflection) for reflection in reflections(tmp_path, steps)]
    assert max(magnitudes) < 0.5 + 1e-4
    # each change passes near 50 ohm on its way, so the path is not stuck at one load
    assert min(magnitudes) < 0.3


def output_deck(current):
    bench = BENCH.read_text()
    return (OUTPUT.read_text().replace("* PHASE", phase_source(bench)).replace("CURRENT", current)
            + section(bench, ".control", ".endc") + "\n.end\n")


# 1 V on the output, a current 60 degrees behind it, so that half its product is real power
LAGGING = "sin(2 * 3.14159265358979 * 2.45e9 * time - 3.14159265358979 / 3)"


@pytest.mark.parametrize("rising", [True, False])
def test_each_window_reads_the_power_of_its_own_phase(tmp_path, rising):
    # 20 mA times 2, 4 or 8 by phase: 5 mW times the same, 6.99 dBm and 3.01 dB a step
    steps = "v(phase)" if rising else "(3 - v(phase))"
    found = figures(tmp_path, output_deck(f"0.02 * pow(2, {steps}) * {LAGGING}"))
    for index, degrees in enumerate(PHASES):
        step = index if rising else 3 - index
        assert found[f"pout_{degrees}_dbm"] == pytest.approx(10 * math.log10(5 * 2 ** step), abs=0.01)
    # With the 8 ps steps of a circuit this plain, each window's average reads within 0.13 percent.
    assert found["pout_settle_db"] < 0.01


@pytest.mark.parametrize("drifts", [("1u", "0.5u"), ("0.5u", "1u")])
def test_settle_reads_the_largest_drift_of_the_four(tmp_path, drifts):
    # A current growing as exp(time / tau) gives the same rise in dB from one window to the next
    # wherever they lie: 10 log10(e) times the window over tau.
    at_90, at_270 = drifts
    drift = (f"((v(phase) > 0.5) && (v(phase) < 1.5) ? exp(time / {at_90}) : "
             f"(v(phase) > 2.5 ? exp(time / {at_270}) : 1))")
    found = figures(tmp_path, output_deck(f"0.02 * {drift} * {LAGGING}"))
    assert found["pout_settle_db"] == pytest.approx(10 * math.log10(math.e) * WINDOW / 0.5e-6, abs=0.01)
    assert found["pout_0_dbm"] == pytest.approx(10 * math.log10(5), abs=0.01)


def test_a_missing_load_current_prints_no_power(tmp_path):
    deck = output_deck(f"0.02 * {LAGGING}").replace("vload rfout antenna 0", "vother rfout antenna 0")
    found = figures(tmp_path, deck)
    assert not any(name.startswith("pout") for name in found)
