import numpy as np
import pytest

from belpae.loop import loop_gain, phase_margin, ratios, read_run, with_probe

FREQUENCY = np.logspace(3, 11, 801)


def two_pole(gain, first, second):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def injections(amplifier, output_resistance, load):
    """Both ratios of an inverting amplifier with output resistance driving a load, and its true loop gain."""
    voltage_ratio = amplifier + output_resistance / load
    current_ratio = (1 + amplifier) * load / output_resistance
    return voltage_ratio, current_ratio, amplifier * load / (load + output_resistance)


def test_double_injection_recovers_loop_gain_with_a_stiff_driver():
    load = 1e5 / (1 + 2j * np.pi * FREQUENCY * 1e5 * 100e-15)
    voltage_ratio, current_ratio, true = injections(20.0, 1e3, load)
    assert np.allclose(loop_gain(voltage_ratio, current_ratio), true, rtol=1e-9)


def test_double_injection_holds_where_voltage_injection_alone_is_wrong():
    voltage_ratio, current_ratio, true = injections(10.0, 5e4, 5e4)
    assert voltage_ratio == pytest.approx(11.0)
    assert loop_gain(voltage_ratio, current_ratio) == pytest.approx(true)
    assert true == pytest.approx(5.0)


def test_phase_margin_of_two_poles():
    gain = two_pole(100.0, 1e6, 1e9)
    margin, crossing = phase_margin(FREQUENCY, gain)
    fine = np.logspace(7, 9, 200001)
    expected_crossing = fine[np.argmin(np.abs(np.abs(100 / ((1 + 1j * fine / 1e6) * (1 + 1j * fine / 1e9))) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 1e6) + np.arctan(crossing / 1e9))
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert 80 < margin < 86


def test_phase_margin_falls_as_the_poles_close():
    wide, _ = phase_margin(FREQUENCY, two_pole(100.0, 1e6, 1e9))
    close, _ = phase_margin(FREQUENCY, two_pole(100.0, 1e6, 1e8))
    assert close < wide - 20
    assert close == pytest.approx(180 - 90 - np.degrees(np.arctan(78.6e6 / 1e8)), abs=1.5)


def test_phase_margin_needs_a_crossing():
    with pytest.raises(ValueError):
        phase_margin(FREQUENCY, np.full(FREQUENCY.shape, 0.5 + 0j))
    with pytest.raises(ValueError):
        phase_margin(FREQUENCY, np.full(FREQUENCY.shape, 5.0 + 0j))


NETLIST = """** sch_path: rf_input.sch
.subckt rf_input IN OUT EN ENB VDDD VSS
XC1 IN GATE cap_cmim w=9.2e-6 l=9.2e-6 m=1
XR1 OUT GATE VSS rhigh w=0.5e-6 l=33.7e-6 m=1 b=0
XR3 RAIL GATE VSS rhigh w=0.5e-6 l=304e-6 m=1 b=0
XM2 OUT GATE VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1
.ends
"""


def test_probe_moves_only_the_feedback_end():
    probed = with_probe(NETLIST)
    assert probed.startswith(".subckt rf_input_probe IN OUT EN ENB VDDD VSS PROBE\n")
    assert "XR1 PROBE GATE VSS rhigh" in probed
    assert "XR3 RAIL GATE VSS rhigh" in probed
    assert "XM2 OUT GATE VSS VSS" in probed
    assert probed.rstrip().endswith(".ends")


def test_probe_needs_exactly_one_feedback_resistor():
    with pytest.raises(ValueError):
        with_probe(NETLIST.replace("XR1 OUT GATE", "XR1 OUT NODE"))
    with pytest.raises(ValueError):
        with_probe(NETLIST.replace("XR3 RAIL GATE", "XR3 GATE OUT"))
    with pytest.raises(ValueError):
        with_probe(NETLIST.replace("rf_input", "other"))


def test_ratios_from_both_runs(tmp_path):
    frequency = np.array([1e4, 1e5])
    out, probe = np.array([-0.9, -0.9]), np.array([0.1, 0.1])
    current = np.array([-0.25, -0.25])
    voltage_run = (frequency, out + 0j, probe + 0j, current + 0j)
    current_run = (frequency, out + 0j, out + 0j, current + 0j)
    voltage_ratio, current_ratio = ratios(voltage_run, current_run)
    assert voltage_ratio == pytest.approx([9.0, 9.0])
    assert current_ratio == pytest.approx([3.0, 3.0])


def test_read_run_rejects_garbled_data(tmp_path):
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([np.logspace(3, 6, 12)] + [np.ones(12)] * 6))
    frequency, out, probe, current = read_run(good)
    assert len(frequency) == 12 and out[0] == 1 + 1j
    short = tmp_path / "short.txt"
    np.savetxt(short, np.ones((12, 5)))
    with pytest.raises(ValueError):
        read_run(short)
    with pytest.raises(OSError):
        read_run(tmp_path / "missing.txt")
