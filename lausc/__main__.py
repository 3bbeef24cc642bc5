"""Print the figures of a lausc bench from the record that its deck wrote.

Each command reads $SIGNOFF_DIR/<command>.txt unless a file is given:

  thd     wrdata of the differential output v(outp)-v(outn): time, volts
  step    wrdata of the differential output: time, volts
  offset  wrdata of the differential output: time, volts
  trim    wrdata of the OTA input offset in volts on a scale of codes: code, volts
  newton  the ngspice log with the 'Transient iterations' and 'Total analysis
          time' lines of rusage
  converged  the ngspice log of a bench whose figures come from operating points

Either wrdata layout is read (see read_wrdata). Samples are taken once a
clock period from --first on.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .measure import (
    CLOCK_HZ,
    analysis_seconds,
    newton_per_cycle,
    offset_mv,
    operating_point_fallbacks,
    read_trim_table,
    read_wrdata,
    sample_per_cycle,
    simulated_cycles,
    step_response,
    thd_dbc,
    trim_figures,
)


def record(arguments):
    if arguments.file:
        return Path(arguments.file)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError(f"give a file, or set SIGNOFF_DIR to the folder that holds {arguments.command}.txt")
    return Path(folder) / f"{arguments.command}.txt"


def waveform(arguments, count=None):
    time, columns = read_wrdata(record(arguments), ["out"])
    if count is None:
        count = int(math.floor((time[-1] - arguments.first) / arguments.period * (1 + 1e-12))) + 1
        if count < 1:
            raise ValueError(f"the record ends at {time[-1]:.9g} s, before the first sample")
    return sample_per_cycle(time, columns["out"], arguments.first, arguments.period, count)


def run_thd(arguments):
    samples = waveform(arguments, arguments.count)
    print(f"thd_dbc = {thd_dbc(samples, length=arguments.count):.2f}")


def run_step(arguments):
    samples = waveform(arguments, arguments.count)
    times = arguments.first + arguments.period * np.arange(samples.size)
    step_index = int(np.count_nonzero(times < arguments.step_time))
    figures = step_response(samples, step_index, arguments.amplitude, clock_hz=1.0 / arguments.period)
    print(f"tau_cycles = {figures['tau_cycles']:.3f}")
    print(f"corner_khz = {figures['corner_khz']:.4f}")
    print(f"dc_gain = {figures['dc_gain']:.4f}")


def run_offset(arguments):
    samples = waveform(arguments, arguments.count)
    print(f"{arguments.name} = {offset_mv(samples, arguments.gain):.4f}")


def run_trim(arguments):
    table = {code: volts * 1e3 for code, volts in read_trim_table(record(arguments)).items()}
    step, reach = trim_figures(table)
    print(f"step_mv = {step:.4f}")
    print(f"range_mv = {reach:.3f}")


def read_log(arguments):
    path = Path(arguments.file) if arguments.file else None
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("give a log, or set SIGNOFF_DIR to the folder that holds run.log")
        path = Path(folder) / "run.log"
    try:
        return path, path.read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"{path}: cannot read the log ({error.strerror})") from None


def run_newton(arguments):
    path, text = read_log(arguments)
    cycles = simulated_cycles(arguments.time, arguments.period)
    per_cycle = newton_per_cycle(text, arguments.time, arguments.period)
    seconds = analysis_seconds(text)
    print(f"newton_per_cycle = {per_cycle:.1f}")
    # ngspice's analysis time, which depends on the machine and its load: a record, held to no row
    print(f"analysis_s_per_cycle = {seconds / cycles:.3f}")


def run_converged(arguments):
    path, text = read_log(arguments)
    analyses = text.count("Doing analysis at TEMP")
    if analyses == 0:
        raise ValueError(f"{path}: the log shows no analysis")
    fallbacks = operating_point_fallbacks(text)
    if fallbacks:
        raise ValueError(f"{path}: {fallbacks} operating points fell back to a transient op")
    print(f"lausc converged: {analyses} analyses, no operating point fell back to a transient op")


def parser():
    top = argparse.ArgumentParser(prog="python3 -m lausc", description=__doc__,
                                  formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = top.add_subparsers(dest="command", required=True)

    def sampled(name, summary, count, run):
        command = commands.add_parser(name, help=summary)
        command.add_argument("file", nargs="?", help=f"record (default $SIGNOFF_DIR/{name}.txt)")
        command.add_argument("--first", type=float, required=True, help="time of the first sample, s")
        command.add_argument("--period", type=float, default=1.0 / CLOCK_HZ, help="clock period, s")
        command.add_argument("--count", type=int, default=count, help="number of samples")
        command.set_defaults(run=run)
        return command

    sampled("thd", "THD of one coherent period of the output", 256, run_thd)
    step = sampled("step", "corner frequency and DC gain from a step response", None, run_step)
    step.add_argument("--step-time", type=float, required=True, help="time at which the input steps, s")
    step.add_argument("--amplitude", type=float, default=1.0, help="differential input step, V")
    offset = sampled("offset", "input-referred offset from the mean output", 10, run_offset)
    offset.add_argument("--gain", type=float, default=1.0, help="DC gain from the input to the output")
    offset.add_argument("--name", default="offset_mv", help="name of the printed figure")

    newton = commands.add_parser("newton", help="Newton iterations and analysis seconds a simulated clock cycle")
    newton.add_argument("file", nargs="?", help="ngspice log (default $SIGNOFF_DIR/run.log)")
    newton.add_argument("--time", type=float, required=True, help="simulated time of the transient, s")
    newton.add_argument("--period", type=float, default=1.0 / CLOCK_HZ, help="clock period, s")
    newton.set_defaults(run=run_newton)

    converged = commands.add_parser("converged", help="fail if an operating point fell back to a transient op")
    converged.add_argument("file", nargs="?", help="ngspice log (default $SIGNOFF_DIR/run.log)")
    converged.set_defaults(run=run_converged)

    trim = commands.add_parser("trim", help="largest step and range of the trim DAC")
    trim.add_argument("file", nargs="?", help="record (default $SIGNOFF_DIR/trim.txt)")
    trim.set_defaults(run=run_trim)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except ValueError as error:
        print(f"lausc {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
