"""Bench clock coverage of the whole-circuit decks."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted(path for path in (ROOT / "tb").glob("*.spice")
               if ".include harness.spice" in path.read_text())
GUARD_START = "* refuse a run that outlasts the bench clock"


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def last_clock_fall():
    text = (ROOT / "tb" / "clock.spice").read_text()
    times = [spice_number(value) for value in re.findall(r"([0-9.]+[fpnum]?) 0\b", text)]
    if not times:
        raise ValueError("tb/clock.spice lists no falling edge")
    return max(times)


def transient_stop(deck):
    text = deck.read_text()
    params = {}
    for line in re.findall(r"^\.param (.*)$", text, re.M):
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            params[name] = value
    match = re.search(r"^\.tran \S+ (\S+)", text, re.M)
    if not match:
        raise ValueError(f"{deck.name}: no .tran line")
    stop = match.group(1)
    if stop.startswith("{"):
        stop = params[stop.strip("{}")]
    return spice_number(stop)


def guard_lines(deck):
    """The deck's clock guard and the measurement that it withholds."""
    lines = deck.read_text().splitlines()
    start = lines.index(next(line for line in lines if line.startswith(GUARD_START)))
    guard = lines[start:lines.index("end", start) + 1]
    withheld = lines.index("if clk_last >= t_end - 1u", start)
    return guard, lines[withheld:lines.index("end", withheld) + 1]


def test_every_harness_deck_is_found():
    assert {deck.stem for deck in DECKS} >= {"calibration", "startup", "step", "thd"}


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.stem)
def test_clock_covers_the_transient(deck):
    assert transient_stop(deck) <= last_clock_fall() - 1e-6


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.stem)
def test_guard_withholds_the_measurement(deck):
    guard, withheld = guard_lines(deck)
    assert "Error" in guard[5]
    assert any(line.strip().startswith(("wrdata", "echo")) for line in withheld[1:-1])


@pytest.mark.parametrize("stop, written", [("3.5u", True), ("8u", False)])
def test_guard_on_a_short_clock(tmp_path, stop, written):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    print(f"running the step deck's guard with a 4-cycle clock and a {stop} transient")
    guard = "\n".join(sum(guard_lines(ROOT / "tb" / "step.spice"), []))
    (tmp_path / "guard.spice").write_text(f"""clock guard
Vclk clk 0 pwl(0 0 500n 0 501n 1.2 1000n 1.2 1001n 0 1500n 0 1501n 1.2 2000n 1.2 2001n 0
+ 2500n 0 2501n 1.2 3000n 1.2 3001n 0 3500n 0 3501n 1.2 4000n 1.2 4001n 0)
Rout outp 0 1k
Iout 0 outp 1m
Rn outn 0 1k
.tran 10n {stop}
.control
run
let out = v(outp) - v(outn)
{guard}
.endc
.end
""")
    result = subprocess.run([ngspice, "-b", "guard.spice"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "step.txt").exists() == written
    assert ("past the end of the bench clock" in result.stdout + result.stderr) != written
