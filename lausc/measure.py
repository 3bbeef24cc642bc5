"""Measurements on ngspice transient records.

Every function raises ValueError, with a message that names the problem,
when its input is missing, truncated, non-numeric, not finite or of the
wrong size.
"""

import math
from collections.abc import Mapping, Sequence
from pathlib import Path

import numpy as np

CLOCK_HZ = 1e6
TRIM_CODES = 256
MID_CODE = 128


def read_wrdata(path, names):
    """Read an ngspice wrdata file as (time, {name: values}).

    Both layouts are accepted: pairs of scale and value columns
    (time v1 time v2 ...) and one scale column (time v1 v2 ..., written
    under `set wr_singlescale`). A header line from `set wr_vecnames` is
    skipped. The columns are named by `names`, in order.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("read_wrdata needs at least one vector name")
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the record ({error.strerror})") from None

    if text and not text.endswith("\n"):
        raise ValueError(f"{path}: the last line, {len(text.splitlines())}, has no line end (truncated)")
    rows, header = [], None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append((number, [float(word) for word in words]))
        except ValueError:
            # Only the first line may be a header of vector names
            if rows or header is not None:
                raise ValueError(f"{path}: line {number} is not numeric: {line.strip()[:60]!r}") from None
            header = words
    if not rows:
        raise ValueError(f"{path}: the record is empty")

    # Pick the layout from the width of the first row
    width = len(rows[0][1])
    paired, single = 2 * len(names), len(names) + 1
    if width not in (paired, single):
        raise ValueError(f"{path}: {width} columns, but {len(names)} vectors take {single} "
                         f"(wr_singlescale) or {paired} (scale and value pairs)")
    if header is not None and len(header) != width:
        raise ValueError(f"{path}: the header names {len(header)} columns, the data has {width}")
    for number, values in rows:
        if len(values) != width:
            raise ValueError(f"{path}: line {number} has {len(values)} columns, not {width} (ragged or truncated)")

    data = np.array([values for _, values in rows])
    if not np.all(np.isfinite(data)):
        number = rows[int(np.argwhere(~np.isfinite(data))[0][0])][0]
        raise ValueError(f"{path}: line {number} holds a value that is not finite")

    # Check the scale columns
    time = data[:, 0]
    if width == paired and width > 2:
        for column in range(2, width, 2):
            if not np.allclose(data[:, column], time, rtol=1e-9, atol=0.0):
                raise ValueError(f"{path}: scale column {column + 1} differs from the first")
        values = data[:, 1::2]
    else:
        values = data[:, 1:]
    if np.any(np.diff(time) < 0):
        number = rows[int(np.argmax(np.diff(time) < 0)) + 1][0]
        raise ValueError(f"{path}: the scale runs backwards at line {number}")
    return time, {name: values[:, index] for index, name in enumerate(names)}


def _finite(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} holds {array.size} values, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite at index {int(np.argmin(np.isfinite(array)))}")
    return array


def sample_per_cycle(t, v, t_first, period, count):
    """Values of v at t_first + k * period for k < count, linearly interpolated."""
    t = _finite("the time scale", t, 2)
    v = _finite("the waveform", v, 2)
    if t.size != v.size:
        raise ValueError(f"the time scale has {t.size} points, the waveform {v.size}")
    if np.any(np.diff(t) < 0):
        raise ValueError("the time scale runs backwards")
    if not (period > 0 and math.isfinite(period)):
        raise ValueError(f"the sampling period must be positive, not {period}")
    if int(count) != count or count < 1:
        raise ValueError(f"the sample count must be a positive integer, not {count}")
    times = t_first + period * np.arange(int(count))

    # Refuse the zeros that linearize writes after a run that stopped early
    nonzero = np.flatnonzero(v != 0.0)
    tail = nonzero[-1] + 1 if nonzero.size else 0
    if tail < t.size and t[-1] - t[tail] >= period and t[tail] <= times[-1]:
        raise ValueError(f"the waveform is exactly zero from {t[tail]:.9g} s to the end of the record, "
                         f"as after a run that stopped (padded record)")

    if times[0] < t[0]:
        raise ValueError(f"the first sample at {times[0]:.9g} s lies before the record, which starts at {t[0]:.9g} s")
    if times[-1] > t[-1]:
        raise ValueError(f"the record ends at {t[-1]:.9g} s, before the last sample at {times[-1]:.9g} s (truncated?)")
    return np.interp(times, t, v)


def thd_dbc(samples, harmonics=None, length=256, tone_bin=1):
    """THD in dBc of one coherent record: the tone sits in bin tone_bin of
    exactly `length` samples. Harmonics 2 up to Nyquist are summed by
    default; an alias that folds onto a bin already counted, onto DC or onto
    the tone is counted once or not at all.
    """
    samples = _finite("the THD record", samples)
    if samples.size != length:
        raise ValueError(f"the THD record holds {samples.size} samples, not {length}")
    if not 0 < tone_bin < length / 2:
        raise ValueError(f"the tone bin {tone_bin} lies outside 1 .. {length // 2 - 1}")

    spectrum = np.fft.rfft(samples)
    power = np.abs(spectrum) ** 2
    power[1:] *= 2.0
    if length % 2 == 0:
        power[-1] /= 2.0
    largest = 1 + int(np.argmax(power[1:]))
    if largest != tone_bin:
        raise ValueError(f"the largest non-DC bin is {largest}, not the tone bin {tone_bin} (record not coherent?)")

    # Fold every harmonic into the first Nyquist zone
    if harmonics is None:
        harmonics = range(2, length // (2 * tone_bin) + 1)
    bins = set()
    for order in harmonics:
        if int(order) != order or order < 2:
            raise ValueError(f"harmonic orders start at 2, not {order}")
        place = (int(order) * tone_bin) % length
        place = min(place, length - place)
        if place not in (0, tone_bin):
            bins.add(place)
    if not bins:
        raise ValueError("no harmonic falls on a bin of its own")
    distortion = sum(power[place] for place in bins)
    if distortion <= 0:
        raise ValueError("the harmonics hold no power, so THD is not defined")
    return 10.0 * math.log10(distortion / power[tone_bin])


def step_response(samples_per_cycle, step_index, amplitude, clock_hz=CLOCK_HZ):
    """Fit v[n] = v_inf - (v_inf - v0) p^n to the samples from step_index on.

    Returns a dict with tau_cycles (-1 / ln p), corner_khz
    (clock / (2 pi tau)), dc_gain ((v_inf - v_before) / amplitude, signed),
    v_inf and v_before (the sample just before the step).
    """
    samples = _finite("the step record", samples_per_cycle, 5)
    if int(step_index) != step_index or not 1 <= step_index <= samples.size - 4:
        raise ValueError(f"the step index {step_index} leaves too few samples on one side of the step "
                         f"(record of {samples.size})")
    if not (math.isfinite(amplitude) and amplitude != 0):
        raise ValueError(f"the step amplitude must be finite and non-zero, not {amplitude}")
    step_index = int(step_index)

    # First-order recursion v[n] = p v[n-1] + (1 - p) v_inf, by least squares
    before = samples[step_index - 1:-1]
    after = samples[step_index:]
    matrix = np.column_stack([before, np.ones_like(before)])
    if np.ptp(before) == 0:
        raise ValueError("the record does not move after the step")
    (pole, offset), *_ = np.linalg.lstsq(matrix, after, rcond=None)
    if not 0 < pole < 1:
        raise ValueError(f"the fitted pole {pole:.6g} is not a decaying exponential")

    tau = -1.0 / math.log(pole)
    final = offset / (1.0 - pole)
    start = samples[step_index - 1]
    return {
        "tau_cycles": tau,
        "corner_khz": clock_hz / (2.0 * math.pi * tau) / 1e3,
        "dc_gain": (final - start) / amplitude,
        "v_inf": final,
        "v_before": start,
    }


def offset_mv(diff_samples, gain):
    """Input-referred offset in mV: mean differential output in V over gain."""
    samples = _finite("the offset record", diff_samples)
    if not (math.isfinite(gain) and gain != 0):
        raise ValueError(f"the gain must be finite and non-zero, not {gain}")
    return float(np.mean(samples)) / gain * 1e3


def trim_figures(offset_by_code):
    """Largest step between adjacent codes and the smaller end-point range.

    offset_by_code maps every code 0..255 to its offset (a mapping or a
    sequence of 256). Returns (step, range) in the unit of the offsets.
    """
    if isinstance(offset_by_code, Mapping):
        missing = [code for code in range(TRIM_CODES) if code not in offset_by_code]
        extra = [code for code in offset_by_code if code not in range(TRIM_CODES)]
        if missing:
            raise ValueError(f"the trim table misses {len(missing)} codes, the first {missing[:8]}")
        if extra:
            raise ValueError(f"the trim table holds codes outside 0 .. 255: {extra[:8]}")
        values = [offset_by_code[code] for code in range(TRIM_CODES)]
    elif isinstance(offset_by_code, (Sequence, np.ndarray)):
        values = offset_by_code
    else:
        raise ValueError("the trim table must map codes to offsets")
    offsets = _finite("the trim table", values)
    if offsets.size != TRIM_CODES:
        raise ValueError(f"the trim table holds {offsets.size} codes, not {TRIM_CODES}")
    step = float(np.max(np.abs(np.diff(offsets))))
    reach = min(abs(offsets[0] - offsets[MID_CODE]), abs(offsets[-1] - offsets[MID_CODE]))
    return step, float(reach)


def simulated_cycles(simulated_s, period=1.0 / CLOCK_HZ):
    """Clock cycles in a simulated time, both given in seconds."""
    if not (math.isfinite(simulated_s) and simulated_s > 0):
        raise ValueError(f"the simulated time must be positive, not {simulated_s}")
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"the clock period must be positive, not {period}")
    return simulated_s / period


def _rusage_value(log_text, label, verb, missing, parse):
    """The one value of the rusage line that starts with 'label =', read by
    parse(word, number, line); a log with none or several such lines, or one that says the transient
    stopped, is refused."""
    found = []
    for number, line in enumerate(log_text.splitlines(), start=1):
        # A stopped run still prints rusage, but its figures end at the stop, not at the deck's time
        if "Timestep too small" in line:
            raise ValueError(f"line {number} says that the transient stopped: {line.strip()[:60]!r}")
        if line.strip().startswith(label + " ="):
            found.append(parse(line.split("=", 1)[1].strip(), number, line.strip()))
    if not found:
        raise ValueError(missing)
    if len(found) > 1:
        short = label.split(" (")[0]
        raise ValueError(f"the log holds {len(found)} '{short}' lines, so the run it {verb} is unclear")
    return found[0]


def _iteration_count(word, number, line):
    if not word.isdigit():
        raise ValueError(f"line {number} does not end in a count of iterations: {line[:60]!r}")
    return int(word)


def _analysis_time(word, number, line):
    try:
        value = float(word)
    except ValueError:
        raise ValueError(f"line {number} does not end in a time: {line[:60]!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"line {number} gives an analysis time of {word}, not a positive time")
    return value


def newton_per_cycle(log_text, simulated_s, period=1.0 / CLOCK_HZ):
    """Newton iterations a clock cycle, from the 'Transient iterations' line
    that ngspice's rusage prints, over the simulated time in cycles."""
    cycles = simulated_cycles(simulated_s, period)
    count = _rusage_value(
        log_text, "Transient iterations", "counts",
        "the log holds no 'Transient iterations' line (rusage traniter was not run, or the run stopped)",
        _iteration_count)
    if count == 0:
        raise ValueError("the log counts no transient iterations")
    return count / cycles


def analysis_seconds(log_text):
    """ngspice's 'Total analysis time (seconds)' from the rusage time line of a log."""
    return _rusage_value(
        log_text, "Total analysis time (seconds)", "times",
        "the log holds no 'Total analysis time' line (rusage time was not run)",
        _analysis_time)


def operating_point_fallbacks(log_text):
    """Count the operating points that ngspice replaced by a transient op.

    A failed operating point silently becomes a transient one, which leaves slow bias nodes unsettled.
    """
    return log_text.count("Transient op started")


def read_trim_table(path):
    """Read a wrdata file of offsets in V on a scale of codes, as {code: offset}."""
    codes, columns = read_wrdata(path, ["offset"])
    table = {}
    for code, value in zip(codes, columns["offset"]):
        if code != round(code):
            raise ValueError(f"{path}: code {code} is not an integer")
        if int(code) in table:
            raise ValueError(f"{path}: code {int(code)} appears twice")
        table[int(code)] = float(value)
    return table
