#!/usr/bin/env python3
"""Synthetic bench records with known answers, in ngspice wrdata layouts."""

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PERIOD = 1e-6
EDGE = 1e-9

# Tone for the THD case: 3 Vpp differential, HD2 at -70 dBc, HD3 at -75 dBc
TONE_AMPLITUDE = 1.5
HD2_DBC = -70.0
HD3_DBC = -75.0
THD_FIRST = 5.75e-6

# Step cases: pole 1/1.06 a cycle, step at 20.25 us
POLE = 1.0 / 1.06
STEP_TIME = 20.25e-6
STEP_FIRST = 0.75e-6
OFFSET_BEFORE = 2e-4


def switched_output(phase1, phase2):
    """Time and value of an output that holds phase1[k] in the first half of
    cycle k and phase2[k] in the second, with 1 ns edges."""
    times, values = [], []
    for cycle, (first, second) in enumerate(zip(phase1, phase2)):
        start = cycle * PERIOD
        times += [start, start + EDGE, start + PERIOD / 2, start + PERIOD / 2 + EDGE]
        values += [phase2[cycle - 1] if cycle else first, first, first, second]
    times.append(len(phase1) * PERIOD)
    values.append(phase2[-1])
    return np.array(times), np.array(values)


def wrdata(path, time, *vectors, single=False, header=None):
    """Write columns as ngspice wrdata does, in pairs or with one scale."""
    columns = [time, *vectors] if single else [column for vector in vectors for column in (time, vector)]
    lines = [] if header is None else [" " + " ".join(f"{name:<15}" for name in header)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def tone_case():
    cycles = 262
    phase = 2 * math.pi * np.arange(cycles) / 256
    second = 10 ** (HD2_DBC / 20) * TONE_AMPLITUDE
    third = 10 ** (HD3_DBC / 20) * TONE_AMPLITUDE
    output = (TONE_AMPLITUDE * np.sin(phase + 0.3) + second * np.sin(2 * phase + 1.1)
              + third * np.sin(3 * phase - 0.4) + 1e-3)
    # The first half of each cycle carries a strong HD2, so that sampling
    # in the wrong phase is obvious
    return switched_output(output + 0.05 * output ** 2, output)


def step_case(gain):
    cycles = 160
    output = np.full(cycles, OFFSET_BEFORE)
    first = int(STEP_TIME / PERIOD)
    final = OFFSET_BEFORE + gain * 1.0
    for cycle in range(first, cycles):
        output[cycle] = POLE * output[cycle - 1] + (1 - POLE) * final
    return switched_output(np.zeros(cycles), output)


def offset_case():
    cycles = 40
    ripple = 1e-5 * np.sin(2 * math.pi * np.arange(cycles) / 10)
    return switched_output(np.full(cycles, 5e-3), -3.5e-4 + ripple)


def trim_case(wide_step_code, narrow_end):
    codes = np.arange(256)
    offsets = (codes - 128) * 1.8e-4
    offsets[wide_step_code + 1:] += 1.2e-4
    if narrow_end == "low":
        offsets[:128] *= 0.8
    else:
        offsets[129:] *= 0.8
    return codes.astype(float), offsets


def ngspice_log(iterations):
    """The end of an ngspice batch log after rusage traniter tranpoints time."""
    return ("Note: Simulation executed from .control section\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
            "ready_cycles = 7.400000000e+01\n"
            f"Transient iterations = {iterations}\n"
            "Transient timepoints = 81234\n"
            "Total analysis time (seconds) = 812.3\n")


def write_all(folder=HERE):
    folder = Path(folder)
    wrdata(folder / "thd_tone.txt", *tone_case())
    wrdata(folder / "step_rise.txt", *step_case(1.0), single=True, header=["time", "v(outp)-v(outn)"])
    wrdata(folder / "step_swapped.txt", *step_case(-1.0))
    wrdata(folder / "offset_swapped.txt", *offset_case())
    wrdata(folder / "trim_low_step.txt", *trim_case(2, "high"))
    wrdata(folder / "trim_high_step.txt", *trim_case(252, "low"))

    # Broken records
    time, values = offset_case()
    wrdata(folder / "broken_short.txt", time[:100], values[:100])
    lines = (folder / "offset_swapped.txt").read_text().splitlines()
    (folder / "broken_truncated.txt").write_text("\n".join(lines[:100]) + "\n" + lines[100][:20])
    ragged = list(lines)
    ragged[80] = ragged[80][:16]
    (folder / "broken_ragged.txt").write_text("\n".join(ragged) + "\n")
    lines[60] = " 1.49000000e-05  #@!garbled"
    (folder / "broken_garbled.txt").write_text("\n".join(lines) + "\n")
    values = values.copy()
    values[70] = float("nan")
    wrdata(folder / "broken_nan.txt", time, values)
    (folder / "broken_empty.txt").write_text("")

    # A run that stopped at 24 us, padded with zeros to its end by linearize
    time, values = offset_case()
    values = values.copy()
    values[time >= 24e-6] = 0.0
    wrdata(folder / "broken_padded.txt", time, values)

    # Logs for the iteration count: 270 us at 1,100 iterations a cycle
    (folder / "newton_log.txt").write_text(ngspice_log(297000))
    (folder / "broken_log_stopped.txt").write_text(ngspice_log(297000).split("Transient iterations")[0]
                                                    + "doAnalyses: TRAN:  Timestep too small\n")
    # A run that stopped still prints rusage after its abort message
    (folder / "broken_log_aborted.txt").write_text(
        "doAnalyses: TRAN:  Timestep too small; time = 0.000102019, timestep = 6.25e-20: cause unrecorded.\n"
        "run simulation(s) aborted\n" + ngspice_log(297000))
    (folder / "broken_log_garbled.txt").write_text(ngspice_log(297000).replace("= 297000", "= 29#000"))
    # A deck that ran rusage without its time keyword
    (folder / "broken_log_untimed.txt").write_text(ngspice_log(297000).split("Total analysis")[0])


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    print(f"writing test records to {target}")
    write_all(target)
