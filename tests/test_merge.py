import pytest

from belpae import merge

HEADER = ".subckt core D X VSS G\n"
FINGER = "X{n} {a} G {b} VSS sg13_lv_nmos ad={ad} as={source} l=0.13u pd={pd} ps={ps} w=5u\n"


def finger(n, a, b, ad="1p", source="2p", pd="1u", ps="2u"):
    return FINGER.format(n=n, a=a, b=b, ad=ad, source=source, pd=pd, ps=ps)


def test_parallel_fingers_become_one_device():
    lines = [HEADER] + [finger(k, "X", "VSS") for k in range(5)] + ["Cw0 X VSS 1e-15\n", ".ends\n"]
    merged, fingers, devices = merge.merge(lines)
    assert (fingers, devices) == (5, 1)
    # written with VSS as its drain, so the areas and perimeters follow
    assert [line for line in merged if line.startswith("X")] == [
        "X0 VSS G X VSS sg13_lv_nmos ad=2p as=1p l=0.13u pd=2u ps=1u w=5u m=5"]
    assert "Cw0 X VSS 1e-15" in merged


def test_drain_and_source_swapped_still_merge_with_their_areas():
    # the second finger is the first turned round: its drain is VSS, with the source's area
    lines = [HEADER, finger(0, "X", "VSS"), finger(1, "VSS", "X", ad="2p", source="1p", pd="2u", ps="1u"), ".ends\n"]
    _, fingers, devices = merge.merge(lines)
    assert (fingers, devices) == (2, 1)
    # turned round without its areas, it is another device
    lines = [HEADER, finger(0, "X", "VSS"), finger(1, "VSS", "X"), ".ends\n"]
    assert merge.merge(lines)[1:] == (2, 2)


def test_unequal_fingers_stay_apart():
    lines = [HEADER, finger(0, "X", "VSS"), finger(1, "X", "VSS", ad="3p"), finger(2, "D", "VSS"), ".ends\n"]
    merged, fingers, devices = merge.merge(lines)
    assert (fingers, devices) == (3, 3)
    assert sum(line.endswith("m=1") for line in merged) == 3


@pytest.mark.parametrize("line, message", [
    ("+ w=1u\n", "continuation"),
    ("X0 X G VSS VSS sg13_lv_nmos w=5u m=2\n", "already carries m"),
    ("X0 X G VSS VSS sg13_lv_nmos w5u\n", "cannot parse"),
])
def test_garbled_lines_fail(line, message):
    with pytest.raises(merge.MergeError, match=message):
        merge.merge([HEADER, line, ".ends\n"])


def test_missing_and_empty_netlists_fail(tmp_path, capsys):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert merge.main([str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
