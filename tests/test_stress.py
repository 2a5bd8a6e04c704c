from pathlib import Path

import numpy as np
import pytest

from belpae import raw, stress

CASES = Path(__file__).parent / "cases"
FLAT_NODES = ["d1", "g1", "d2", "g2", "s2", "b2", "dh", "gh", "a", "b", "xcell.inner"]


def write_flat_raw(path, peaks={}, early={}):
    """Node voltages of the flat case: zero, a peak at 2 ns, and an early spike at 0.5 ns."""
    time = np.array([0.0, 0.5e-9, 1e-9, 2e-9, 3e-9])
    vectors = {"time": time}
    for node in FLAT_NODES:
        vectors[f"v({node})"] = np.array([0.0, early.get(node, 0.0), 0.1, peaks.get(node, 0.0), 0.0])
    raw.write(path, vectors)
    return path


def run(capsys, netlist, rawfile, *options):
    code = stress.main([str(netlist), str(rawfile), *options])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def test_flat_devices_and_their_nodes():
    found = {device.name: device for device in stress.devices(CASES / "stress_flat.sp")}
    assert list(found) == ["xm1", "xm2", "xh1", "xcell.xma", "xcell.xmb"]
    assert found["xm1"].nodes == {"d": "d1", "g": "g1", "s": "0", "b": "0"}
    assert found["xm2"].nodes == {"d": "d2", "g": "g2", "s": "s2", "b": "b2"}
    assert found["xh1"].nodes == {"d": "dh", "g": "gh", "s": "0", "b": "0"}
    assert found["xcell.xma"].nodes == {"d": "a", "g": "b", "s": "0", "b": "0"}
    assert found["xcell.xmb"].nodes == {"d": "b", "g": "xcell.inner", "s": "0", "b": "0"}
    assert [found[name].kind for name in found] == ["lv", "lv", "hv", "hv", "lv"]
    assert [found[name].cell for name in found] == ["top level"] * 3 + ["pair"] * 2


@pytest.mark.parametrize("first, second", [(1.3, 1.1), (1.1, 1.3)])
def test_worst_device_in_either_order(tmp_path, capsys, first, second):
    path = write_flat_raw(tmp_path / "flat.raw", {"d1": first, "d2": second, "dh": 2.0, "a": 2.5})
    code, lines, _ = run(capsys, CASES / "stress_flat.sp", path)
    assert code == 0
    worst = "xm1" if first > second else "xm2"
    assert lines[0] == "lv_max_v = 1.3000"
    assert lines[1] == "hv_max_v = 2.5000"
    assert lines[2].startswith(f"# lv worst: {worst} in top level, ")
    assert lines[3].startswith("# hv worst: xcell.xma in pair, ")
    assert f"# cell top level lv: {worst} in top level, " in "\n".join(lines)


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_worst_hv_device_and_cell_in_either_order(tmp_path, capsys, first, second):
    path = write_flat_raw(tmp_path / "flat.raw", {"dh": first, "a": second, "d1": 0.5, "b": 0.7})
    code, lines, _ = run(capsys, CASES / "stress_flat.sp", path)
    assert code == 0
    worst = "xh1 in top level" if first > second else "xcell.xma in pair"
    assert lines[1] == "hv_max_v = 3.0000"
    assert lines[3].startswith(f"# hv worst: {worst}, ")
    cells = [line for line in lines if line.startswith("# cell")]
    assert cells[0].startswith(f"# cell {'top level' if first > second else 'pair'} hv: ")
    assert len(cells) == 4


@pytest.mark.parametrize("voltages, pair, volts", [({"d2": 1.0, "g2": -1.0}, "dg", 2.0),
                                                   ({"s2": 1.0, "b2": -1.0}, "sb", 2.0),
                                                   ({"g2": 0.6, "b2": -0.9, "d2": 0.2}, "gb", 1.5)])
def test_worst_pair_first_or_last(tmp_path, voltages, pair, volts):
    path = write_flat_raw(tmp_path / "flat.raw", voltages)
    results = stress.stress(stress.devices(CASES / "stress_flat.sp"), raw.read(path))
    worst = stress.worst(results, "lv")
    assert (worst[3].name, worst[1], worst[2]) == ("xm2", pair, 2e-9)
    assert worst[0] == pytest.approx(volts)


def test_window_leaves_out_an_early_spike(tmp_path, capsys):
    path = write_flat_raw(tmp_path / "flat.raw", {"d1": 1.2, "dh": 3.0}, early={"d2": 2.0, "a": 4.0})
    _, lines, _ = run(capsys, CASES / "stress_flat.sp", path)
    assert lines[:2] == ["lv_max_v = 2.0000", "hv_max_v = 4.0000"]
    _, lines, _ = run(capsys, CASES / "stress_flat.sp", path, "--from", "0.8")
    assert lines[:2] == ["lv_max_v = 1.2000", "hv_max_v = 3.0000"]
    _, lines, _ = run(capsys, CASES / "stress_flat.sp", path, "--from", "0.8", "--to", "1.5")
    assert lines[:2] == ["lv_max_v = 0.1000", "hv_max_v = 0.1000"]


def test_hierarchy_against_ngspice_names(runs):
    vectors = raw.read(runs / "stress_hier.raw")
    found = {device.name: device for device in stress.devices(CASES / "stress_hier.sp")}
    assert found["xdut.xb.x1.xmn"].nodes == {"d": "xdut.xb.mid", "g": "in", "s": "0", "b": "0"}
    assert found["xdut.xb.x2.xmp"].nodes == {"d": "xdut.n1", "g": "xdut.xb.mid", "s": "vdd", "b": "vdd"}
    assert found["xdut.x3.xmn"].nodes == {"d": "out", "g": "xdut.n1", "s": "0", "b": "0"}
    assert found["xdut.xmh"].nodes == {"d": "vbat", "g": "xdut.n1", "s": "xdut.casc", "b": "0"}
    assert found["xdut.xmp"].nodes == {"d": "xdut.casc", "g": "out", "s": "vbat", "b": "vbat"}
    assert len(found) == 8
    assert {found[name].cell for name in found} == {"inv", "chain"}

    # by hand from the vectors
    def v(node):
        return 0.0 if node == "0" else vectors[f"v({node})"]

    lv_pairs = [("xdut.xb.mid", "in"), ("xdut.xb.mid", "0"), ("in", "0"), ("xdut.xb.mid", "vdd"), ("in", "vdd"),
                ("xdut.n1", "xdut.xb.mid"), ("xdut.n1", "0"), ("xdut.xb.mid", "0"), ("xdut.n1", "vdd"),
                ("xdut.xb.mid", "vdd"), ("out", "xdut.n1"), ("out", "0"), ("xdut.n1", "0"), ("out", "vdd"),
                ("xdut.n1", "vdd")]
    hv_pairs = [("vbat", "xdut.n1"), ("vbat", "xdut.casc"), ("vbat", "0"), ("xdut.n1", "xdut.casc"), ("xdut.n1", "0"),
                ("xdut.casc", "0"), ("xdut.casc", "out"), ("xdut.casc", "vbat"), ("out", "vbat")]
    lv = max(np.max(np.abs(v(a) - v(b))) for a, b in lv_pairs)
    hv = max(np.max(np.abs(v(a) - v(b))) for a, b in hv_pairs)
    results = stress.stress(list(found.values()), vectors)
    assert stress.worst(results, "lv")[0] == pytest.approx(lv, rel=1e-12)
    assert stress.worst(results, "hv")[0] == pytest.approx(hv, rel=1e-12)
    assert lv > 1.3 and hv > 3.6


def test_missing_node_is_an_error(tmp_path, capsys):
    path = tmp_path / "flat.raw"
    raw.write(path, {"time": [0.0, 1e-9]} | {f"v({node})": [0.0, 1.0] for node in FLAT_NODES if node != "xcell.inner"})
    code, lines, error = run(capsys, CASES / "stress_flat.sp", path)
    assert code == 1 and lines == []
    assert "xcell.xmb terminal g: no vector v(xcell.inner)" in error


def test_no_device_of_a_class_is_an_error(tmp_path, capsys):
    (tmp_path / "lv.sp").write_text("title\nXM1 d1 g1 0 0 sg13_lv_nmos w=1u l=0.13u\n.end\n")
    code, lines, error = run(capsys, tmp_path / "lv.sp", write_flat_raw(tmp_path / "flat.raw"))
    assert code == 1 and lines == []
    assert "no sg13_hv device" in error


def test_nan_is_an_error(tmp_path):
    path = write_flat_raw(tmp_path / "flat.raw", {"g1": np.nan})
    with pytest.raises(stress.StressError, match="nan"):
        stress.stress(stress.devices(CASES / "stress_flat.sp"), raw.read(path))


@pytest.mark.parametrize("text, message", [
    ("XM1 d g s b sg13_lv_nmos w=1u stray\n", "cannot parse"),
    ("XM1 d g s sg13_lv_nmos w=1u\n", "has 3 nodes"),
    ("+ w=1u\nXM1 d g s b sg13_lv_nmos\n", "continuation"),
    (".ends\n", ".ends without"),
    (".subckt cell a\nXM1 a a a a sg13_lv_nmos\n", "has no .ends"),
    ("XM1 d g s b sg13_lv_nmos w={1u\n", "unbalanced"),
    (".include nowhere.spice\n", "cannot read"),
    (".subckt cell a b\n.ends\nx1 n cell\n", "x1 has 1 nodes, cell has 2"),
    (".subckt cell a\n.ends\n.subckt CELL a b\n.ends\n", "defined twice"),
    ("x1\n", "cannot parse"),
])
def test_bad_netlist_lines(tmp_path, text, message):
    (tmp_path / "bad.sp").write_text("title\n" + text)
    with pytest.raises(stress.StressError, match=message):
        stress.devices(tmp_path / "bad.sp")


def test_missing_netlist_and_raw(tmp_path, capsys):
    code, _, error = run(capsys, tmp_path / "none.sp", write_flat_raw(tmp_path / "flat.raw"))
    assert code == 1 and "cannot read" in error
    code, _, error = run(capsys, CASES / "stress_flat.sp", tmp_path / "none.raw")
    assert code == 1 and "cannot read" in error


def test_global_and_ground_nodes_stay_global(tmp_path):
    (tmp_path / "global.sp").write_text("title\n.global VG\n.subckt cell a\nXM1 a vg gnd inner sg13_lv_nmos\n.ends\n"
                                        "x1 n cell\n")
    [device] = stress.devices(tmp_path / "global.sp")
    assert (device.name, device.cell) == ("x1.xm1", "cell")
    assert device.nodes == {"d": "n", "g": "vg", "s": "0", "b": "x1.inner"}


SHARED_CHILD = """shared child
.subckt leg A B
r1 A B 1k
.ends leg
.subckt inv A Y VDD VSS
xr A Y leg
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends inv
.subckt leg A B
r1 A B {body}
.ends leg
.subckt pair A Y VDD VSS
xr A Y leg
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends pair
x1 in mid vdd 0 inv
x2 mid out vdd 0 pair
.end
"""


def test_equal_copies_of_a_shared_child(tmp_path):
    deck = tmp_path / "shared.sp"
    deck.write_text(SHARED_CHILD.format(body="1k"))
    assert [device.name for device in stress.devices(deck)] == ["x1.xmn", "x2.xmp"]


def test_differing_copies_are_an_error(tmp_path):
    deck = tmp_path / "shared.sp"
    deck.write_text(SHARED_CHILD.format(body="1k\nXMX A B B B sg13_lv_nmos w=1u l=0.13u ng=1 m=1"))
    with pytest.raises(stress.StressError, match="leg defined twice, differently"):
        stress.devices(deck)
