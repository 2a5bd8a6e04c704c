from pathlib import Path

import numpy as np
import pytest

from belpae import raw

CASES = Path(__file__).parent / "cases"


def test_binary_and_ascii_agree(runs):
    binary = raw.read(runs / "rc_binary.raw")
    ascii = raw.read(runs / "rc_ascii.raw")
    assert list(binary) == ["time", "v(out)", "v(vin)", "i(vpa)"]
    assert binary.plot == "Transient Analysis"
    for name in binary:
        assert np.allclose(binary[name], ascii[name], rtol=1e-12, atol=1e-24)


def test_rc_charges_through_1k_into_1p(runs):
    vectors = raw.read(runs / "rc_binary.raw")
    time, out = vectors["time"], vectors["v(out)"]
    high = (time > 1.5e-9) & (time < 6e-9)
    assert np.allclose(out[high], 1 - np.exp(-(time[high] - 1.05e-9) / 1e-9), atol=0.03)


def test_source_current_flows_into_plus_terminal(runs):
    vectors = raw.read(runs / "rc_binary.raw")
    into_rc = (vectors["v(vin)"] - vectors["v(out)"]) / 1e3
    assert np.allclose(vectors["i(vpa)"], -into_rc, atol=1e-9)
    assert vectors["i(vpa)"][np.searchsorted(vectors["time"], 2e-9)] < -1e-4


def test_two_plots_give_the_transient(runs):
    assert [vectors.plot for vectors in raw.plots(runs / "rc_two_plots.raw")] == ["Operating Point", "Transient Analysis"]
    vectors = raw.read(runs / "rc_two_plots.raw")
    assert len(vectors["time"]) == len(raw.read(runs / "rc_binary.raw")["time"])


def test_names_are_case_insensitive_and_missing_names_fail(runs):
    vectors = raw.read(runs / "rc_binary.raw")
    assert vectors["V(OUT)"] is vectors["v(out)"]
    with pytest.raises(raw.RawError, match="no vector v\\(nowhere\\)"):
        vectors["v(nowhere)"]


def test_write_then_read(tmp_path):
    written = {"time": [0, 1e-9, 3e-9], "v(xdut.d)": [0.0, 1.25, -2.5], "i(vpa)": [0, -1e-3, 2e-3]}
    raw.write(tmp_path / "a.raw", written)
    vectors = raw.read(tmp_path / "a.raw")
    assert list(vectors) == list(written)
    for name in written:
        assert np.array_equal(vectors[name], written[name])


def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError, match="cannot read"):
        raw.read(tmp_path / "none.raw")


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_truncated_file(runs, tmp_path, name):
    data = (runs / name).read_bytes()
    (tmp_path / name).write_bytes(data[:-100])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(tmp_path / name)


@pytest.mark.parametrize("text", ["", "hello world\n", "Title: x\nColour: red\n",
                                  "Title: x\nPlotname: Transient Analysis\nFlags: complex\nNo. Variables: 1\n"
                                  "No. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t0.0,0.0\n"])
def test_garbled_header(tmp_path, text):
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "bad.raw")


def test_no_points(tmp_path):
    (tmp_path / "empty.raw").write_text("Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 1\n"
                                        "No. Points: 0\nVariables:\n\t0\ttime\ttime\nValues:\n")
    with pytest.raises(raw.RawError, match="0 points"):
        raw.read(tmp_path / "empty.raw")


def test_garbled_ascii_value(tmp_path):
    raw.write(tmp_path / "a.raw", {"time": [0, 1], "v(a)": [1, 2]})
    text = (tmp_path / "a.raw").read_text().replace("2.000000000000000e+00", "2.0x0")
    (tmp_path / "a.raw").write_text(text)
    with pytest.raises(raw.RawError, match="garbled"):
        raw.read(tmp_path / "a.raw")


def test_trailing_garbage_after_binary(runs, tmp_path):
    (tmp_path / "b.raw").write_bytes((runs / "rc_binary.raw").read_bytes() + b"junk\n")
    with pytest.raises(raw.RawError, match="unknown header"):
        raw.read(tmp_path / "b.raw")
