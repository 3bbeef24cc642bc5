# Finger merging of the extracted core

import subprocess
import sys

import pytest

sys.path.insert(0, "tools")
import merge_fingers  # noqa: E402

HEADER = ".subckt cell a b g vss vdd\n"
FOOTER = "C0 a vss 1.5e-15\n.ends cell\n"


def mos_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(fields):
    return dict(field.split("=", 1) for field in fields[6:])


def test_swapped_fingers_merge_with_areas_on_their_sides():
    text = HEADER + (
        "X1 a g b vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=3u l=1u pre_layout=0\n"
        "X2 b g a vss sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=3u l=1u pre_layout=0\n"
    ) + FOOTER
    merged, fingers, devices, dummies = merge_fingers.merge(text)
    print(merged)
    (fields,) = mos_lines(merged)
    values = params(fields)
    assert (fingers, devices, dummies) == (2, 1, 0)
    assert fields[1:6] == ["a", "g", "b", "vss", "sg13_hv_nmos"]
    assert values["w"] == "6u" and values["ng"] == "2" and values["l"] == "1u"
    # drain a: 1p from X1's drain and 7p from X2's source; source b: 3p and 5p
    assert values["ad"] == "8p" and values["as"] == "8p"
    assert values["pd"] == "10u" and values["ps"] == "10u"
    assert values["pre_layout"] == "0"
    assert "C0 a vss 1.5e-15" in merged


def test_unequal_areas_in_both_orders():
    first = "X1 a g b vss sg13_hv_nmos ad=1p pd=1u as=9p ps=9u w=1u l=1u\n"
    second = "X2 a g b vss sg13_hv_nmos ad=2p pd=2u as=4p ps=4u w=2u l=1u\n"
    for body in (first + second, second + first):
        merged, *_ = merge_fingers.merge(HEADER + body + FOOTER)
        (fields,) = mos_lines(merged)
        values = params(fields)
        assert values["ad"] == "3p" and values["as"] == "13p" and values["w"] == "3u"


def test_dummies_dropped_and_other_devices_kept_apart():
    text = HEADER + (
        "X1 vss vss vss vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n"
        "X2 a g b vss sg13_hv_nmos w=1u l=1u\n"
        "X3 a b b vss sg13_hv_nmos w=1u l=1u\n"
        "X4 a g b vss sg13_hv_nmos w=1u l=2u\n"
        "X5 a g b vdd sg13_hv_pmos w=1u l=1u\n"
        "X6 a b rppd l=3.5u w=1u\n"
    ) + FOOTER
    merged, fingers, devices, dummies = merge_fingers.merge(text)
    assert (fingers, devices, dummies) == (5, 4, 1)
    assert "X6 a b rppd l=3.5u w=1u" in merged
    assert not any(fields[1:5] == ["vss"] * 4 for fields in mos_lines(merged))


def test_continuation_lines_are_joined():
    text = HEADER + "X1 a g b vss sg13_hv_nmos\n+ w=2u l=1u\nX2 a g b vss sg13_hv_nmos w=2u\n+ l=1u\n" + FOOTER
    merged, fingers, devices, _ = merge_fingers.merge(text)
    assert (fingers, devices) == (2, 1)
    assert params(mos_lines(merged)[0])["w"] == "4u"


@pytest.mark.parametrize("text, message", [
    ("X1 a g b vss sg13_hv_nmos w=1u l=1u\n.ends\n", "no .subckt"),
    (HEADER + "X1 a g b vss sg13_hv_nmos w=1u l=1u\n", "no .ends"),
    (HEADER + "X1 a g b vss sg13_hv_nmos w=abc l=1u\n.ends\n", "not a number"),
    (HEADER + "X1 a g b vss sg13_hv_nmos l=1u\n.ends\n", "has no w"),
    (HEADER + "X1 a g b vss sg13_hv_nmos w=1u l=1u junk\n.ends\n", "not key=value"),
    ("+ w=1u\n" + HEADER, "continuation"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merge_fingers.merge(text)


def test_command_fails_on_missing_file_and_on_no_mos(tmp_path):
    missing = subprocess.run([sys.executable, "tools/merge_fingers.py", str(tmp_path / "none.spice"),
                              "--out", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert missing.returncode != 0 and "can't read" in missing.stderr
    empty = tmp_path / "empty.spice"
    empty.write_text(HEADER + FOOTER)
    result = subprocess.run([sys.executable, "tools/merge_fingers.py", str(empty), "--out",
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and "no MOS" in result.stderr
    assert not (tmp_path / "out.spice").exists()
