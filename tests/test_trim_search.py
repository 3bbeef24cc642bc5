"""Trim-search driver and the operating-point log check."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("trim_search", ROOT / "tools" / "trim_search.py")
trim_search = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_search)

GOOD = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
code = 142
sweep_points = 52
step_hot_mv = 0.193
step_cold_mv = 0.185
step_27_mv = 0.187
ota_residual_27_mv = -0.0677
residual_27_mv = -0.1355
residual_cold_mv = -0.2246
residual_hot_mv = 0.2056
"""


def test_reads_a_complete_log():
    figures = trim_search.read_figures(GOOD)
    assert figures["code"] == 142
    assert figures["residual_cold_mv"] == pytest.approx(-0.2246)


@pytest.mark.parametrize("log, reason", [
    (GOOD + "Note: Transient op started\n", "transient one"),
    (GOOD.replace("residual_hot_mv = 0.2056\n", ""), "lacks residual_hot_mv"),
    (GOOD.replace("0.2056", "nan"), "not finite"),
    (GOOD.replace("0.2056", "0.2x"), "cannot read"),
    (GOOD.replace("code = 142", "code = 300"), "outside 0 to 255"),
    (GOOD.replace("sweep_points = 52", "sweep_points = 40"), "hold 40 points"),
    (GOOD.replace("sweep_points = 52\n", ""), "hold no points"),
    (GOOD + "Error: RHS \"x\" invalid\n", "ngspice reported"),
])
def test_refuses_a_bad_log(log, reason):
    with pytest.raises(trim_search.BenchError, match=reason):
        trim_search.read_figures(log)


def test_needs_the_signoff_environment(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "trim_search.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_refuses_a_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(tmp_path / "absent.spice")}
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "trim_search.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "absent.spice: no such file" in result.stderr
    assert header.read_text() == "* header\n"


@pytest.mark.parametrize("log, code", [
    ("Doing analysis at TEMP = 27.000000\nNote: Transient op started\n", 1),
    ("no analysis here\n", 1),
    ("Doing analysis at TEMP = 27.000000\nNote: Dynamic gmin stepping completed\n", 0),
])
def test_converged_check(tmp_path, log, code):
    path = tmp_path / "run.log"
    path.write_text(log)
    result = subprocess.run([sys.executable, "-m", "lausc", "converged", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == code, result.stderr


def test_converged_check_on_a_missing_log(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lausc", "converged", str(tmp_path / "run.log")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read the log" in result.stderr
