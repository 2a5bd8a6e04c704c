import math
import re
from pathlib import Path

import numpy as np
import pytest
from conftest import ngspice_figures

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches/pa.sp"
LOAD = Path(__file__).parent / "cases/vbat_current.sp"
CARRIER = "2 * 3.14159265358979 * 2.45e9 * time"


def measure_lines(text):
    """The bench's transient, its window and its measure of the VBAT pin's carrier current."""
    lines = text.split("\n")
    tran = next(line for line in lines if line.startswith("tran "))
    start = next(line for line in lines if line.startswith("let start "))
    first = lines.index("* carrier current at the VBAT pin")
    last = next(index for index in range(first, len(lines)) if lines[index].startswith('echo "vbat_carrier_ma'))
    return "\n".join([tran, start] + lines[first:last + 1])


def figures(folder, current, source="vbat"):
    circuit = LOAD.read_text().replace("CURRENT", current).replace("vbat vbat 0", f"{source} vbat 0")
    deck = circuit + ".control\n" + measure_lines(BENCH.read_text()) + "\n.endc\n.end\n"
    return ngspice_figures(folder, deck)


def test_a_carrier_ripple_reads_its_peak_in_milliamperes(tmp_path):
    # 0.5 mA peak on 2 mA: peak to peak or the mean left in would read 1 or 2.5 mA
    found = figures(tmp_path, f"2m + 0.5m * sin({CARRIER})")
    assert found["vbat_carrier_ma"] == pytest.approx(0.5, rel=5e-3)


def test_a_large_mean_is_taken_out(tmp_path):
    found = figures(tmp_path, f"5m + 0.1m * sin({CARRIER})")
    assert found["vbat_carrier_ma"] == pytest.approx(0.1, rel=5e-3)


# A ripple whose largest excursion below its mean is 0.6 mA and above it 0.45 mA
def ripple(sign):
    return f"1m {sign} (0.4m * sin({CARRIER}) + 0.2m * cos(2 * {CARRIER}))"


@pytest.mark.parametrize("sign", ["+", "-"])
def test_the_larger_excursion_of_either_sign_is_read(tmp_path, sign):
    phase = np.linspace(0, 2 * math.pi, 100001)
    values = 0.4 * np.sin(phase) + 0.2 * np.cos(2 * phase)
    assert values.max() < 0.5 < 0.55 < -values.min()
    found = figures(tmp_path, ripple(sign))
    assert found["vbat_carrier_ma"] == pytest.approx(-values.min(), rel=5e-3)


def test_a_burst_before_the_last_24_cycles_is_left_out(tmp_path):
    # 3 mA of carrier until 30 ns, 0.2 mA after; the window starts 9.8 ns before the end at 50 ns
    found = figures(tmp_path, f"1m + (time < 30n ? 3m : 0.2m) * sin({CARRIER})")
    assert found["vbat_carrier_ma"] == pytest.approx(0.2, rel=5e-3)
    # moved to 45 ns, the burst's last 12 cycles fall inside and are read
    time = np.linspace(50e-9 - 24 / 2.45e9, 50e-9, 200001)
    values = np.where(time < 45e-9, 3.0, 0.2) * np.sin(2 * math.pi * 2.45e9 * time)
    expected = np.max(np.abs(values - values.mean()))
    found = figures(tmp_path, f"1m + (time < 45n ? 3m : 0.2m) * sin({CARRIER})")
    assert found["vbat_carrier_ma"] == pytest.approx(expected, rel=5e-3)


def test_a_missing_battery_source_prints_no_figure(tmp_path):
    found = figures(tmp_path, f"2m + 0.5m * sin({CARRIER})", source="vother")
    assert "vbat_carrier_ma" not in found


def test_the_window_is_the_last_24_cycles():
    text = measure_lines(BENCH.read_text())
    assert re.search(r"let start = 50e-9 - 24 / 2\.45e9", text)
    assert "from=$&start to=50n" in text
