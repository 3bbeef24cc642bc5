#!/usr/bin/env python3
"""Trim search over temperature."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lausc.measure import operating_point_fallbacks  # noqa: E402

DECK = ROOT / "tb" / "trim_search.spice"
FIGURES = ("code", "ota_residual_27_mv", "step_27_mv", "step_cold_mv", "step_hot_mv",
           "residual_27_mv", "residual_cold_mv", "residual_hot_mv")
# four temperature sweeps: 27 to -40 C in 11 points and 27 to 125 C in 15, for the code and the next
SWEEP_POINTS = 52
LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def build_deck(header, netlist, folder):
    # Put the kit and the blocks ahead of the bench's own circuit, whose include is relative to tb/
    try:
        body = DECK.read_text().split("\n", 1)
    except OSError as error:
        raise BenchError(f"{DECK}: cannot read the deck ({error.strerror})") from None
    body[1] = re.sub(r"^\.include (\S+)$", lambda match: f".include {DECK.parent / match.group(1)}",
                     body[1], flags=re.MULTILINE)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path}: no such file")
    deck = folder / "run.sp"
    deck.write_text(f"{body[0]}\n.include {header}\n.include {netlist}\n{body[1]}")
    return deck


def run_ngspice(deck, folder, minutes):
    log = folder / "run.log"
    print(f"trim_search: running ngspice on {deck}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {minutes} minutes") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {log}")
    return text


def read_figures(text):
    if operating_point_fallbacks(text):
        raise BenchError("an operating point fell back to a transient one, so the table cannot be trusted")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise BenchError(f"ngspice reported: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) == "sweep_points":
            figures["sweep_points"] = match.group(2)
        elif match and match.group(1) in FIGURES:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"cannot read the figure in: {line.strip()}") from None
            if not math.isfinite(value):
                raise BenchError(f"the figure is not finite: {line.strip()}")
            figures[match.group(1)] = value
    if figures.get("sweep_points") != f"{SWEEP_POINTS}":
        raise BenchError(f"the temperature sweeps hold {figures.get('sweep_points', 'no')} points, not {SWEEP_POINTS}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the log lacks {', '.join(missing)}")
    code = figures["code"]
    if code != int(code) or not 0 <= code <= 255:
        raise BenchError(f"the search ended on code {code:g}, outside 0 to 255")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the trim code at 27 C and apply it at -40 C and 125 C.")
    parser.add_argument("--minutes", type=float, default=10, help="time limit of the ngspice run")
    arguments = parser.parse_args(argv)
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        if not folder.is_dir():
            raise BenchError(f"{folder}: no such folder")
        deck = build_deck(header, netlist, folder)
        figures = read_figures(run_ngspice(deck, folder, arguments.minutes))
    except BenchError as error:
        print(f"trim_search: error: {error}", file=sys.stderr)
        return 1

    # Report the largest residual at the filter input, with its sign
    residuals = [figures[name] for name in ("residual_27_mv", "residual_cold_mv", "residual_hot_mv")]
    worst = max(residuals, key=abs)
    print(f"code = {int(figures['code'])}")
    for name in FIGURES[1:]:
        print(f"{name} = {figures[name]:.4f}")
    print(f"residual_mv = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
