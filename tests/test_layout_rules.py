"""Tests of tools/layout_rules.py on small drawn layouts."""

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "layout_rules.py"

ACTIV, CONT, PSD, NWELL = 1, 6, 14, 31
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = 8, 10, 30, 50, 67, 134
IND = 27


def box(x0, y0, x1, y1, layer):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer)


def tie(x, y):
    return [box(x, y, x + 2, y + 2, ACTIV), box(x - 0.5, y - 0.5, x + 2.5, y + 2.5, PSD),
            box(x + 0.92, y + 0.92, x + 1.08, y + 1.08, CONT)]


def clean_layout(skip=()):
    # Draw one contacted tie with N+ beside it, an n-well and a narrow shape on every metal
    shapes = tie(0, 0) + [box(3, 0, 6, 2, ACTIV), box(100, 100, 110, 110, NWELL)]
    for index, layer in enumerate((METAL1, METAL2, METAL3, METAL4, METAL5)):
        shapes.append(box(200 + 10 * index, 0, 200.3 + 10 * index, 3, layer))
    shapes.append(box(300, 0, 302, 10, TOPMETAL2))
    return [shape for shape in shapes if shape.layer not in skip]


def write(path, shapes, name="top"):
    library = gdstk.Library()
    cell = library.new_cell(name)
    cell.add(*shapes)
    library.write_gds(str(path))
    return path


def run(path, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *extra],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def check(tmp_path, shapes):
    return run(write(tmp_path / "case.gds", clean_layout() + shapes))


def figure(output, label):
    line = next(line for line in output.splitlines() if line.startswith(label))
    return line, float(re.search(r"(?:least|point) (-?[\d.]+) um", line).group(1))


def verdict(result):
    return result.stdout.strip().splitlines()[-1].split(":")[0]


# Clean layout

def test_clean_layout_passes(tmp_path):
    result = check(tmp_path, [])
    assert result.returncode == 0
    assert verdict(result) == "PASS"
    line, distance = figure(result.stdout, "LU.b: farthest")
    assert distance == pytest.approx(4.0, abs=0.003)


# LU.b distance to the far corner of an N+ rectangle (3-4-5 triangles)

@pytest.mark.parametrize("corner, code", [(19.0, 0), (21.0, 1)])
def test_tie_distance_far_corner(tmp_path, corner, code):
    across, up = 0.6 * corner, 0.8 * corner
    result = check(tmp_path, [box(12, 2.5, 2 + across, 2 + up, ACTIV)])
    assert result.returncode == code
    line, distance = figure(result.stdout, "LU.b: farthest")
    assert distance == pytest.approx(corner, abs=0.003)
    assert f"at ({2 + across:.2f}, {2 + up:.2f})" in line


def test_tie_distance_ignores_well_and_uncontacted_ties(tmp_path):
    # Put N+ inside the n-well far away and an uncontacted p+ strip beside the far N+ rectangle
    shapes = [box(101, 101, 109, 109, ACTIV), box(2.5, 2.5, 13.4, 17.2, ACTIV),
              box(14, 10, 16, 20, ACTIV), box(13.6, 9.6, 16.4, 20.4, PSD)]
    result = check(tmp_path, shapes)
    line, distance = figure(result.stdout, "LU.b: farthest")
    assert distance == pytest.approx(19.0, abs=0.003)


def test_tie_distance_inside_guard_ring(tmp_path):
    # Find the farthest point in the middle of the N+ area, not at a corner
    ring = gdstk.boolean(box(970, 970, 1030, 1030, ACTIV), box(972, 972, 1028, 1028, ACTIV), "not",
                         layer=ACTIV)
    implant = gdstk.boolean(box(969.5, 969.5, 1030.5, 1030.5, PSD), box(972.5, 972.5, 1027.5, 1027.5, PSD),
                            "not", layer=PSD)
    shapes = ring + implant + [box(970.92, 970.92, 971.08, 971.08, CONT),
                     box(999, 999, 1001, 1001, ACTIV)]
    result = check(tmp_path, shapes)
    assert result.returncode == 1
    line, distance = figure(result.stdout, "LU.b: farthest")
    assert distance == pytest.approx(28.0, abs=0.003)
    assert "at (1000.00, 1000.00)" in line


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_distance_reports_worse_area(tmp_path, reverse):
    areas = [box(2.5, 2.5, 2 + 9, 2 + 12, ACTIV), box(-2.5, -2.5, -10.8, -14.4, ACTIV)]
    result = check(tmp_path, areas[::-1] if reverse else areas)
    assert result.returncode == 0
    line, distance = figure(result.stdout, "LU.b: farthest")
    assert distance == pytest.approx(18.0, abs=0.003)
    assert "at (-10.80, -14.40)" in line


# Wide-line spacing

@pytest.mark.parametrize("space, code", [(0.20, 1), (0.30, 0)])
def test_wide_metal2_neighbour(tmp_path, space, code):
    shapes = [box(400, 0, 400.6, 5, METAL2), box(400.6 + space, 0, 400.8 + space, 5, METAL2)]
    result = check(tmp_path, shapes)
    assert result.returncode == code
    line, least = figure(result.stdout, "Metal2 wide-line space (M2.e)")
    assert least == pytest.approx(space)
    assert "beside a 0.6 um line over 5 um" in line


def test_metal2_ten_micron_rule(tmp_path):
    shapes = [box(400, 0, 412, 12, METAL2), box(412.5, 0, 412.8, 12, METAL2)]
    result = check(tmp_path, shapes)
    assert result.returncode == 1
    assert "violated: M2.f" in result.stdout
    line, least = figure(result.stdout, "Metal2 wide-line space (M2.f)")
    assert least == pytest.approx(0.5)
    assert "beside a 12 um line over 12 um" in line
    assert "Metal2 wide-line space (M2.e): no metal within 0.48 um" in result.stdout


def test_short_run_not_judged(tmp_path):
    shapes = [box(400, 0, 400.6, 5, METAL2), box(400.82, 2, 401.12, 2.8, METAL2)]
    result = check(tmp_path, shapes)
    assert result.returncode == 0
    assert "Metal2 wide-line space (M2.e): no metal within" in result.stdout


def test_notch_of_wide_shape_counts(tmp_path):
    plate = gdstk.boolean(box(400, 0, 403, 3, METAL3), box(401, 0.5, 401.22, 3, METAL3), "not",
                          layer=METAL3)
    result = check(tmp_path, plate)
    assert result.returncode == 1
    line, least = figure(result.stdout, "Metal3 wide-line space (M3.e)")
    assert least == pytest.approx(0.22)


def test_two_wide_lines(tmp_path):
    shapes = [box(400, 0, 401, 5, METAL5), box(401.23, 0, 402.23, 5, METAL5)]
    result = check(tmp_path, shapes)
    assert result.returncode == 1
    line, least = figure(result.stdout, "Metal5 wide-line space (M5.e)")
    assert least == pytest.approx(0.23)
    assert "beside a 1 um line over 5 um" in line


def test_metal1_threshold(tmp_path):
    shapes = [box(400, 0, 400.4, 5, METAL1), box(400.6, 0, 400.8, 5, METAL1)]
    result = check(tmp_path, shapes)
    assert result.returncode == 1
    line, least = figure(result.stdout, "Metal1 wide-line space (M1.e)")
    assert least == pytest.approx(0.2)


@pytest.mark.parametrize("length, code", [(60, 1), (40, 0)])
def test_topmetal2_long_run(tmp_path, length, code):
    shapes = [box(500, 0, 506, 60, TOPMETAL2), box(510, 0, 512, length, TOPMETAL2)]
    result = check(tmp_path, shapes)
    assert result.returncode == code
    if code:
        line, least = figure(result.stdout, "TopMetal2 wide-line space (TM2.bR)")
        assert least == pytest.approx(4.0)
        assert "beside a 6 um line over 60 um" in line


def test_topmetal2_inside_inductor_not_judged(tmp_path):
    shapes = [box(500, 0, 506, 60, TOPMETAL2), box(510, 0, 512, 60, TOPMETAL2), box(490, -10, 520, 70, IND)]
    assert check(tmp_path, shapes).returncode == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_wide_space_reports_closer_neighbour(tmp_path, reverse):
    neighbours = [box(400.9, 0, 401.1, 5, METAL4), box(399.74, 0, 399.54, 5, METAL4)]
    shapes = [box(400, 0, 400.6, 5, METAL4)] + (neighbours[::-1] if reverse else neighbours)
    result = check(tmp_path, shapes)
    assert result.returncode == 0
    line, least = figure(result.stdout, "Metal4 wide-line space (M4.e)")
    assert least == pytest.approx(0.26)
    assert "at (399.87, 2.50)" in line


# Inputs that must fail

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stdout and verdict(result) == "FAIL"


@pytest.mark.parametrize("content", [b"not a layout\n", bytes(range(256)) * 8])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = run(path)
    assert result.returncode == 2
    assert "cannot read" in result.stdout and "Traceback" not in result.stderr


def test_truncated_file(tmp_path):
    data = write(tmp_path / "whole.gds", clean_layout()).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(data[: len(data) // 2])
    result = run(path)
    assert result.returncode == 2
    assert "cannot read" in result.stdout


@pytest.mark.parametrize("layer, name", [(METAL4, "Metal4"), (TOPMETAL2, "TopMetal2"),
                                         (NWELL, "NWell"), (PSD, "pSD")])
def test_missing_layer(tmp_path, layer, name):
    result = run(write(tmp_path / "case.gds", clean_layout(skip=(layer,))))
    assert result.returncode == 2
    assert f"no shapes on {name}" in result.stdout


def test_uncontacted_tie_is_no_tie(tmp_path):
    shapes = [shape for shape in clean_layout() if shape.layer != CONT]
    shapes.append(box(50, 50, 50.16, 50.16, CONT))
    result = run(write(tmp_path / "case.gds", shapes))
    assert result.returncode == 2
    assert "no substrate tie" in result.stdout


def test_several_top_cells(tmp_path):
    library = gdstk.Library()
    library.new_cell("core").add(*clean_layout())
    library.new_cell("spare").add(*clean_layout())
    library.write_gds(str(tmp_path / "case.gds"))
    result = run(tmp_path / "case.gds")
    assert result.returncode == 2
    assert "several top cells" in result.stdout
    assert run(tmp_path / "case.gds", "--cell", "spare").returncode == 0


def test_cell_choice(tmp_path):
    path = write(tmp_path / "case.gds", clean_layout(), name="core")
    assert run(path, "--cell", "core").returncode == 0
    result = run(path, "--cell", "absent")
    assert result.returncode == 2
    assert "no cell named absent" in result.stdout
