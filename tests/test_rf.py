from pathlib import Path

import numpy as np
import pytest

from belpae import raw, rf

CASES = Path(__file__).parent / "cases"
FREQ = 2.45e9


def uneven_time(cycles=12, freq=FREQ, seed=1):
    """Steps between 1/200 and 1/60 of a cycle, as a simulator takes them."""
    steps = np.random.default_rng(seed).uniform(1 / 200, 1 / 60, int(cycles * 200)) / freq
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= cycles / freq]


def carrier(time, peak=1.0, h2_dbc=None, freq=FREQ):
    phase = 2 * np.pi * freq * time
    second = 0 if h2_dbc is None else peak * 10 ** (h2_dbc / 20) * np.cos(2 * phase + 0.7)
    return peak * np.sin(phase + 0.3) + second


def rails(time, drain_ma=20.0, other_ma=5.0):
    """1.0 V drain rail and 1.2 V logic rail, both delivering; currents with a ripple."""
    ripple = 1 + 0.5 * np.sin(2 * np.pi * FREQ * time)
    return {"vddpa": (np.full(time.size, 1.0), -drain_ma * 1e-3 * ripple),
            "vddd": (1.2, -other_ma / 1.2 * 1e-3 * np.ones(time.size))}


def test_one_volt_peak_is_10_dbm_on_uneven_steps():
    time = uneven_time()
    assert np.ptp(np.diff(time)) > 1e-13
    assert rf.pout_dbm(time, carrier(time), FREQ) == pytest.approx(10.0, abs=0.05)


def test_factor_of_two_in_power_shows():
    time = uneven_time()
    assert rf.pout_dbm(time, carrier(time, np.sqrt(2)), FREQ) == pytest.approx(13.01, abs=0.05)
    assert rf.pout_dbm(time, carrier(time), FREQ, load=25.0) == pytest.approx(13.01, abs=0.05)


def test_second_harmonic_below_carrier_is_negative():
    time = uneven_time()
    figures = rf.measure(time, carrier(time, h2_dbc=-20), FREQ, rails(time))
    assert figures["h2_dbc"] == pytest.approx(-20.0, abs=0.1)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.05)


def test_supply_delivering_10_ma_at_1v2_reads_plus_12_mw():
    time = uneven_time()
    figures = rf.measure(time, carrier(time), FREQ, {"vddpa": (1.2, np.full(time.size, -10e-3))})
    assert figures["rail_mw"]["vddpa"] == pytest.approx(12.0, rel=1e-9)
    assert figures["power_mw"] == pytest.approx(12.0, rel=1e-9)


def test_drain_efficiency_and_pae():
    time = uneven_time()
    figures = rf.measure(time, carrier(time), FREQ, rails(time))
    assert figures["rail_mw"]["vddpa"] == pytest.approx(20.0, rel=1e-3)
    assert figures["rail_mw"]["vddd"] == pytest.approx(5.0, rel=1e-9)
    assert figures["de_pct"] == pytest.approx(50.0, rel=0.01)
    assert figures["pae_pct"] == pytest.approx(100 * 9 / 25, rel=0.01)
    assert figures["power_mw"] == pytest.approx(25.0, rel=1e-3)


def test_power_sign_on_a_real_ngspice_source(runs):
    vectors = raw.read(runs / "rc_binary.raw")
    time, vin, current = vectors["time"], vectors["v(vin)"], vectors["i(vpa)"]
    delivered = rf.rail_power(time, vin, current, 1.5e-9, 6e-9)
    expected = rf.mean(time, vin * (vin - vectors["v(out)"]) / 1e3, 1.5e-9, 6e-9)
    assert delivered > 1e-5
    assert delivered == pytest.approx(expected, rel=1e-3)


def test_drain_rail_with_wrong_sign_fails():
    time = uneven_time()
    with pytest.raises(rf.MeasureError, match="sign"):
        rf.measure(time, carrier(time), FREQ, {"vddpa": (1.2, np.full(time.size, 10e-3))})


def test_record_shorter_than_the_cycles_fails():
    time = uneven_time(cycles=9.5)
    with pytest.raises(rf.MeasureError, match="fewer than 10"):
        rf.pout_dbm(time, carrier(time), FREQ)
    assert rf.pout_dbm(time, carrier(time), FREQ, cycles=9) == pytest.approx(10.0, abs=0.05)


def test_coarse_steps_fail():
    time = np.linspace(0, 12 / FREQ, 12 * 20 + 1)
    with pytest.raises(rf.MeasureError, match="step"):
        rf.pout_dbm(time, carrier(time), FREQ)


def test_nan_fails():
    time = uneven_time()
    output = carrier(time)
    output[-5] = np.nan
    with pytest.raises(rf.MeasureError, match="nan"):
        rf.pout_dbm(time, output, FREQ)
    with pytest.raises(rf.MeasureError, match="nan"):
        rf.measure(time, carrier(time), FREQ, {"vddpa": (1.2, output)})


def test_too_few_points_a_cycle_fails():
    time = uneven_time()
    with pytest.raises(rf.MeasureError, match="256"):
        rf.pout_dbm(time, carrier(time), FREQ, points=128)


@pytest.mark.parametrize("pouts", [[10.5, 10.0, 9.8], [9.8, 10.0, 10.5], [10.0, 9.8, 10.5], [10.5, 9.8]])
def test_flatness_in_any_order(pouts):
    assert rf.flatness(pouts) == pytest.approx(0.7)


def stepped_carrier(time, first, second, cycles=10):
    """Peak `first` until the last window, `second` in it."""
    last = time >= time[-1] - cycles / FREQ
    return np.where(last, second, first) * np.sin(2 * np.pi * FREQ * time + 0.3)


@pytest.mark.parametrize("first, second", [(1.0, 1.1), (1.1, 1.0)])
def test_pout_change_reads_a_rise_and_a_fall(first, second):
    time = uneven_time(cycles=22)
    change = rf.pout_change_db(time, stepped_carrier(time, first, second), FREQ)
    assert change == pytest.approx(20 * np.log10(second / first), abs=0.02)


def test_pout_change_of_a_steady_carrier_is_zero():
    time = uneven_time(cycles=22)
    assert rf.pout_change_db(time, carrier(time), FREQ) == pytest.approx(0.0, abs=0.01)


def test_pout_change_needs_two_windows():
    time = uneven_time(cycles=15)
    with pytest.raises(rf.MeasureError, match="fewer than 20"):
        rf.pout_change_db(time, carrier(time), FREQ)


def test_flatness_needs_two_finite_runs():
    with pytest.raises(rf.MeasureError):
        rf.flatness([10.0])
    with pytest.raises(rf.MeasureError):
        rf.flatness([10.0, np.nan])


def write_pa(path, peak=1.0, freq=FREQ, names=("v(rfout)", "i(vpa)", "v(vddpa)", "i(vdd)", "v(vddd)", "i(vbat)", "v(vbat)")):
    time = uneven_time(cycles=22, freq=freq)
    signals = {"v(rfout)": carrier(time, peak, -35, freq), "v(vddpa)": np.full(time.size, 1.2),
               "i(vpa)": np.full(time.size, -15e-3), "v(vddd)": np.full(time.size, 1.2),
               "i(vdd)": np.full(time.size, -2.5e-3), "v(vbat)": np.full(time.size, 3.3),
               "i(vbat)": np.full(time.size, -1e-3 / 3.3)}
    raw.write(path, {"time": time} | {name: signals[name] for name in names})
    return path


def printed(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if not line.startswith("#"))}


def test_command_line_prints_every_figure(tmp_path, capsys):
    assert rf.main(["--freq", "2.45e9", str(write_pa(tmp_path / "pa.raw"))]) == 0
    figures = printed(capsys.readouterr().out)
    assert list(figures) == ["pout_dbm", "de_pct", "pae_pct", "power_mw", "h2_dbc", "pout_change_db"]
    assert figures["pout_change_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(22.0, rel=1e-3)
    assert figures["de_pct"] == pytest.approx(100 * 10 / 18, rel=0.01)
    assert figures["pae_pct"] == pytest.approx(100 * 9 / 22, rel=0.01)
    assert figures["h2_dbc"] == pytest.approx(-35.0, abs=0.1)


def test_command_line_rail_options(tmp_path, capsys):
    path = write_pa(tmp_path / "pa.raw", names=("v(rfout)", "i(vpa)"))
    assert rf.main(["--freq", "2.45e9", "--rail", "vddpa=1.2,i(vpa)", "--pin-dbm", "-3", str(path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-3)
    assert figures["pae_pct"] == pytest.approx(100 * (10 - 10 ** -0.3) / 18, rel=0.01)


def test_command_line_missing_vector_fails(tmp_path, capsys):
    path = write_pa(tmp_path / "pa.raw", names=("v(rfout)", "i(vpa)", "v(vddpa)"))
    assert rf.main(["--freq", "2.45e9", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no vector v(vddd)" in captured.err


def test_command_line_missing_file_fails(tmp_path, capsys):
    assert rf.main(["--freq", "2.45e9", str(tmp_path / "none.raw")]) == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("peaks", [(1.1, 1.0, 0.9), (0.9, 1.0, 1.1), (1.0, 1.1, 0.9)])
def test_band_prints_each_pout_and_flatness(tmp_path, capsys, peaks):
    freqs = [2.40e9, 2.44e9, 2.48e9]
    files = [str(write_pa(tmp_path / f"band{index}.raw", peak, freq))
             for index, (peak, freq) in enumerate(zip(peaks, freqs))]
    arguments = []
    for freq in freqs:
        arguments += ["--freq", str(freq)]
    assert rf.main(arguments + files) == 0
    figures = printed(capsys.readouterr().out)
    assert list(figures) == ["pout_2p40_dbm", "pout_change_2p40_db", "pout_2p44_dbm", "pout_change_2p44_db",
                             "pout_2p48_dbm", "pout_change_2p48_db", "flatness_db"]
    pouts = [figures[f"pout_{label}_dbm"] for label in ("2p40", "2p44", "2p48")]
    for pout, peak in zip(pouts, peaks):
        assert pout == pytest.approx(10 + 20 * np.log10(peak), abs=0.05)
    assert figures["flatness_db"] == pytest.approx(20 * np.log10(1.1 / 0.9), abs=0.02)


def test_band_needs_a_frequency_per_file(tmp_path):
    path = str(write_pa(tmp_path / "pa.raw"))
    with pytest.raises(SystemExit):
        rf.main(["--freq", "2.45e9", path, path])
