"""Tests of the lausc measurement code on records with known answers."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lausc import (
    analysis_seconds,
    newton_per_cycle,
    offset_mv,
    read_trim_table,
    read_wrdata,
    sample_per_cycle,
    step_response,
    thd_dbc,
    trim_figures,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import generate  # noqa: E402

# Known answers, typed in from the filter's design equations
POLE = 1 / 1.06
TAU_CYCLES = 1 / math.log(1.06)  # 17.1617
CORNER_KHZ = 9.27378  # ln(1.06) * 1 MHz / (2 pi)
THD_HD2_HD3_DBC = 10 * math.log10(10 ** -7 + 10 ** -7.5)  # -68.807


def lausc(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "lausc", *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def tone(length=256, harmonics=(), amplitude=1.5):
    phase = 2 * math.pi * np.arange(length) / length
    signal = amplitude * np.sin(phase + 0.3) + 0.01
    for order, level_dbc in harmonics:
        signal += amplitude * 10 ** (level_dbc / 20) * np.sin(order * phase + 0.7 * order)
    return signal


def exponential(count, step_index, pole, before, final):
    samples = np.full(count, float(before))
    for index in range(step_index, count):
        samples[index] = pole * samples[index - 1] + (1 - pole) * final
    return samples


# Generated records

def test_generated_cases_are_current(tmp_path):
    generate.write_all(tmp_path)
    for made in sorted(tmp_path.iterdir()):
        assert made.read_bytes() == (CASES / made.name).read_bytes(), f"{made.name} differs: run tests/cases/generate.py"


# read_wrdata

def test_read_pairs_of_columns(tmp_path):
    path = tmp_path / "pairs.txt"
    time = np.linspace(0, 1e-6, 11)
    generate.wrdata(path, time, time * 2, -time)
    read_time, columns = read_wrdata(path, ["double", "negative"])
    assert np.allclose(read_time, time)
    assert np.allclose(columns["double"], 2 * time)
    assert np.allclose(columns["negative"], -time)


def test_read_single_scale_with_header(tmp_path):
    path = tmp_path / "single.txt"
    time = np.linspace(0, 1e-6, 11)
    generate.wrdata(path, time, time * 2, -time, single=True, header=["time", "v(a)", "v(b)"])
    _, columns = read_wrdata(path, ["a", "b"])
    assert np.allclose(columns["a"], 2 * time)
    assert np.allclose(columns["b"], -time)


def test_read_rejects_wrong_column_count(tmp_path):
    path = tmp_path / "three.txt"
    time = np.linspace(0, 1e-6, 11)
    generate.wrdata(path, time, time, time, time, time, single=True)
    with pytest.raises(ValueError, match="5 columns"):
        read_wrdata(path, ["a", "b"])


def test_read_rejects_mismatched_scales(tmp_path):
    path = tmp_path / "scales.txt"
    time = np.linspace(0, 1e-6, 11)
    generate.wrdata(path, time, time, time)
    lines = path.read_text().splitlines()
    words = lines[5].split()
    words[2] = "9.99999999e-01"
    lines[5] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="scale column 3 differs"):
        read_wrdata(path, ["a", "b"])


def test_read_rejects_backward_time(tmp_path):
    path = tmp_path / "backwards.txt"
    time = np.linspace(0, 1e-6, 11)
    time[6] = 0
    generate.wrdata(path, time, time)
    with pytest.raises(ValueError, match="backwards at line 7"):
        read_wrdata(path, ["a"])


@pytest.mark.parametrize("name, message", [
    ("broken_truncated.txt", "last line, 101, has no line end"),
    ("broken_ragged.txt", "line 81 has 1 columns"),
    ("broken_garbled.txt", "line 61 is not numeric"),
    ("broken_nan.txt", "line 71 holds a value that is not finite"),
    ("broken_empty.txt", "empty"),
    ("missing.txt", "cannot read"),
])
def test_read_rejects_broken_records(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name, ["out"])


# sample_per_cycle

def test_samples_come_from_the_second_phase():
    time, values = generate.offset_case()
    samples = sample_per_cycle(time, values, 0.75e-6, 1e-6, 40)
    assert np.allclose(samples[:10], -3.5e-4 + 1e-5 * np.sin(2 * math.pi * np.arange(10) / 10), atol=1e-12)
    early = sample_per_cycle(time, values, 0.25e-6, 1e-6, 40)
    assert np.allclose(early, 5e-3)


def test_samples_interpolate_between_points():
    samples = sample_per_cycle([0.0, 1.0, 3.0], [0.0, 2.0, -2.0], 0.5, 1.0, 3)
    assert samples.tolist() == [1.0, 1.0, -1.0]


def test_samples_fail_past_the_record():
    time, values = read_wrdata(CASES / "broken_short.txt", ["out"])
    with pytest.raises(ValueError, match="before the last sample"):
        sample_per_cycle(time, values["out"], 0.75e-6, 1e-6, 40)
    with pytest.raises(ValueError, match="before the record"):
        sample_per_cycle(time, values["out"], -1e-6, 1e-6, 4)


def test_samples_reject_bad_arguments():
    with pytest.raises(ValueError, match="period"):
        sample_per_cycle([0, 1], [0, 1], 0, 0.0, 1)
    with pytest.raises(ValueError, match="count"):
        sample_per_cycle([0, 1], [0, 1], 0, 0.5, 0)
    with pytest.raises(ValueError, match="not finite"):
        sample_per_cycle([0, 1], [0, float("nan")], 0, 0.5, 2)
    with pytest.raises(ValueError, match="2 points, the waveform 3"):
        sample_per_cycle([0, 1], [0, 1, 2], 0, 0.5, 2)


# thd_dbc

def test_thd_of_two_harmonics():
    assert thd_dbc(tone(harmonics=[(2, -70), (3, -75)])) == pytest.approx(THD_HD2_HD3_DBC, abs=0.005)


@pytest.mark.parametrize("order, level", [(2, -70), (3, -75), (50, -80), (127, -66)])
def test_thd_of_one_harmonic(order, level):
    assert thd_dbc(tone(harmonics=[(order, level)])) == pytest.approx(level, abs=0.005)


def test_thd_counts_the_nyquist_bin_at_its_power():
    signal = tone()
    signal += 1.5 * 10 ** (-70 / 20) / math.sqrt(2) * np.cos(math.pi * np.arange(256))
    assert thd_dbc(signal) == pytest.approx(-70, abs=0.005)


def test_thd_counts_a_folded_alias_once():
    signal = tone(harmonics=[(2, -70)])
    assert thd_dbc(signal, harmonics=[2, 254, 258]) == pytest.approx(-70, abs=0.005)
    assert thd_dbc(signal, harmonics=[3]) < -150


def test_thd_with_the_tone_in_another_bin():
    phase = 2 * math.pi * 3 * np.arange(512) / 512
    signal = np.sin(phase) + 10 ** (-72 / 20) * np.sin(2 * phase) + 10 ** (-90 / 20) * np.sin(85 * phase)
    assert thd_dbc(signal, length=512, tone_bin=3) == pytest.approx(10 * math.log10(10 ** -7.2 + 10 ** -9), abs=0.005)


def test_thd_rejects_a_wrong_length():
    with pytest.raises(ValueError, match="255 samples, not 256"):
        thd_dbc(tone(length=256)[:255])


def test_thd_rejects_a_tone_outside_its_bin():
    phase = 2 * math.pi * np.arange(256) / 256
    with pytest.raises(ValueError, match="largest non-DC bin is 2"):
        thd_dbc(0.1 * np.sin(phase) + np.sin(2 * phase))
    with pytest.raises(ValueError, match="largest non-DC bin is 3"):
        thd_dbc(np.sin(2 * math.pi * 3.4 * np.arange(256) / 256 + 0.2))


def test_thd_rejects_nan_and_empty():
    signal = tone()
    signal[17] = float("nan")
    with pytest.raises(ValueError, match="not finite at index 17"):
        thd_dbc(signal)
    with pytest.raises(ValueError, match="0 values"):
        thd_dbc([])


# step_response

def test_step_of_the_filter_pole():
    samples = exponential(200, 40, POLE, 2e-4, 1.0002)
    result = step_response(samples, 40, 1.0)
    assert result["tau_cycles"] == pytest.approx(TAU_CYCLES, rel=1e-6)
    assert result["corner_khz"] == pytest.approx(CORNER_KHZ, rel=1e-5)
    assert result["dc_gain"] == pytest.approx(1.0, abs=1e-6)


def test_step_with_gain_and_a_slower_pole():
    pole = math.exp(-1 / 34.0)
    samples = exponential(400, 10, pole, -0.1, -0.1 + 0.5 * 0.98)
    result = step_response(samples, 10, 0.5, clock_hz=2e6)
    assert result["tau_cycles"] == pytest.approx(34.0, rel=1e-6)
    assert result["corner_khz"] == pytest.approx(2e6 / (2 * math.pi * 34.0) / 1e3, rel=1e-6)
    assert result["dc_gain"] == pytest.approx(0.98, abs=1e-6)


def test_step_with_swapped_polarity():
    samples = exponential(200, 40, POLE, 2e-4, 2e-4 - 1.0)
    result = step_response(samples, 40, 1.0)
    assert result["dc_gain"] == pytest.approx(-1.0, abs=1e-6)
    assert result["corner_khz"] == pytest.approx(CORNER_KHZ, rel=1e-5)
    assert step_response(samples, 40, -1.0)["dc_gain"] == pytest.approx(1.0, abs=1e-6)


def test_step_needs_the_sample_before_the_step():
    samples = exponential(200, 40, POLE, 0.0, 1.0)
    late = step_response(samples, 41, 1.0)
    assert late["dc_gain"] < 0.95


@pytest.mark.parametrize("samples, index, amplitude, message", [
    (np.ones(50), 10, 1.0, "does not move"),
    (exponential(50, 10, POLE, 0, 1), 0, 1.0, "too few samples"),
    (exponential(50, 10, POLE, 0, 1), 47, 1.0, "too few samples"),
    (exponential(50, 10, POLE, 0, 1), 10, 0.0, "non-zero"),
    (exponential(50, 10, 1.05, 0, 1), 10, 1.0, "not a decaying exponential"),
    (np.array([0, 0, 1.0, float("nan"), 1, 1]), 2, 1.0, "not finite"),
    ([], 2, 1.0, "0 values"),
])
def test_step_rejects_bad_records(samples, index, amplitude, message):
    with pytest.raises(ValueError, match=message):
        step_response(samples, index, amplitude)


# offset_mv

def test_offset_is_signed_and_divided_by_the_gain():
    assert offset_mv([-3.5e-4, -3.4e-4, -3.6e-4], 1.0) == pytest.approx(-0.35, abs=1e-9)
    assert offset_mv([-3.5e-4], 2.0) == pytest.approx(-0.175, abs=1e-9)
    assert offset_mv([-3.5e-4], -1.0) == pytest.approx(0.35, abs=1e-9)


def test_offset_rejects_bad_input():
    with pytest.raises(ValueError, match="gain"):
        offset_mv([1e-3], 0.0)
    with pytest.raises(ValueError, match="not finite"):
        offset_mv([1e-3, float("inf")], 1.0)
    with pytest.raises(ValueError, match="0 values"):
        offset_mv([], 1.0)


# trim_figures

def ramp(step_mv=0.18):
    return [(code - 128) * step_mv for code in range(256)]


def test_trim_of_a_uniform_ramp():
    step, reach = trim_figures(ramp())
    assert step == pytest.approx(0.18)
    assert reach == pytest.approx(127 * 0.18)


@pytest.mark.parametrize("wide, narrow", [(0, "high"), (2, "high"), (127, "high"), (252, "low"), (254, "low")])
def test_trim_finds_the_worst_at_either_end(wide, narrow):
    _, offsets = generate.trim_case(wide, narrow)
    offsets = offsets * 1e3
    step, reach = trim_figures(offsets)
    assert step == pytest.approx(0.30)
    low = abs(offsets[0] - offsets[128])
    high = abs(offsets[255] - offsets[128])
    assert reach == pytest.approx(min(low, high))
    assert reach == pytest.approx(low if narrow == "low" else high)


def test_trim_range_on_a_falling_table():
    step, reach = trim_figures([-value for value in ramp()])
    assert (step, reach) == pytest.approx((0.18, 127 * 0.18))


def test_trim_rejects_missing_and_extra_codes():
    table = dict(enumerate(ramp()))
    del table[77]
    with pytest.raises(ValueError, match=r"misses 1 codes, the first \[77\]"):
        trim_figures(table)
    table[77] = 0.0
    table[256] = 0.0
    with pytest.raises(ValueError, match="outside"):
        trim_figures(table)
    with pytest.raises(ValueError, match="255 codes, not 256"):
        trim_figures(ramp()[:255])
    with pytest.raises(ValueError, match="not finite"):
        trim_figures(ramp()[:200] + [float("nan")] * 56)


def test_trim_table_rejects_repeated_codes(tmp_path):
    path = tmp_path / "trim.txt"
    codes = np.arange(256.0)
    codes[10] = 9
    generate.wrdata(path, codes, codes * 1e-4)
    with pytest.raises(ValueError, match="code 9 appears twice"):
        read_trim_table(path)


# Command line

def test_cli_thd():
    result = figures(lausc("thd", CASES / "thd_tone.txt", "--first", generate.THD_FIRST))
    assert result["thd_dbc"] == pytest.approx(THD_HD2_HD3_DBC, abs=0.01)


def test_cli_thd_in_the_wrong_phase_is_far_off():
    result = figures(lausc("thd", CASES / "thd_tone.txt", "--first", generate.THD_FIRST - 0.5e-6))
    assert result["thd_dbc"] > -40


def test_cli_step_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "step_rise.txt", tmp_path / "step.txt")
    result = figures(lausc("step", "--first", generate.STEP_FIRST, "--step-time", generate.STEP_TIME, folder=tmp_path))
    assert result["corner_khz"] == pytest.approx(CORNER_KHZ, abs=2e-4)
    assert result["tau_cycles"] == pytest.approx(TAU_CYCLES, abs=2e-3)
    assert result["dc_gain"] == pytest.approx(1.0, abs=1e-4)


def test_cli_step_with_swapped_polarity():
    result = figures(lausc("step", CASES / "step_swapped.txt", "--first", generate.STEP_FIRST,
                           "--step-time", generate.STEP_TIME))
    assert result["dc_gain"] == pytest.approx(-1.0, abs=1e-4)
    assert result["corner_khz"] == pytest.approx(CORNER_KHZ, abs=2e-4)


def test_cli_offset_with_swapped_polarity():
    result = figures(lausc("offset", CASES / "offset_swapped.txt", "--first", 0.75e-6, "--count", 30))
    assert result == {"offset_mv": pytest.approx(-0.35, abs=1e-4)}
    result = figures(lausc("offset", CASES / "offset_swapped.txt", "--first", 10.75e-6, "--count", 20,
                           "--gain", 2, "--name", "untrimmed_offset_mv"))
    assert result == {"untrimmed_offset_mv": pytest.approx(-0.175, abs=1e-4)}


@pytest.mark.parametrize("name, step, reach", [
    ("trim_low_step.txt", 0.30, 18.264),
    ("trim_high_step.txt", 0.30, 18.432),
])
def test_cli_trim(name, step, reach):
    result = figures(lausc("trim", CASES / name))
    assert result["step_mv"] == pytest.approx(step, abs=1e-4)
    assert result["range_mv"] == pytest.approx(reach, abs=1e-3)


@pytest.mark.parametrize("arguments, message", [
    (["offset", CASES / "broken_truncated.txt", "--first", 0.75e-6], "truncated"),
    (["offset", CASES / "broken_ragged.txt", "--first", 0.75e-6], "ragged"),
    (["offset", CASES / "broken_garbled.txt", "--first", 0.75e-6], "line 61 is not numeric"),
    (["offset", CASES / "broken_nan.txt", "--first", 0.75e-6], "not finite"),
    (["offset", CASES / "broken_empty.txt", "--first", 0.75e-6], "empty"),
    (["offset", CASES / "broken_short.txt", "--first", 0.75e-6, "--count", 40], "truncated"),
    (["thd", CASES / "step_rise.txt", "--first", 0.75e-6], "truncated"),
    (["trim", CASES / "offset_swapped.txt"], "not an integer"),
    (["trim"], "SIGNOFF_DIR"),
])
def test_cli_fails_with_a_message(arguments, message):
    result = lausc(*arguments)
    assert result.returncode == 1
    assert message in result.stderr
    assert " = " not in result.stdout


def test_cli_fails_on_a_missing_default_record(tmp_path):
    result = lausc("thd", "--first", 1e-6, folder=tmp_path)
    assert result.returncode == 1
    assert "thd.txt" in result.stderr


# Iteration count

def test_newton_per_cycle_of_a_log():
    text = (CASES / "newton_log.txt").read_text()
    assert newton_per_cycle(text, 270e-6) == pytest.approx(1100.0)
    assert newton_per_cycle(text, 270e-6, period=2e-6) == pytest.approx(2200.0)


@pytest.mark.parametrize("text, simulated, message", [
    ("Transient iterations = 1000\nTransient iterations = 2000\n", 1e-6, "2 'Transient iterations' lines"),
    ("Transient iterations = 0\n", 1e-6, "no transient iterations"),
    ("ready_cycles = 74\n", 1e-6, "no 'Transient iterations' line"),
    ("Transient iterations = 1000\n", 0.0, "must be positive"),
    ("Transient iterations = 1000\n", float("nan"), "must be positive"),
])
def test_newton_per_cycle_rejects_bad_input(text, simulated, message):
    with pytest.raises(ValueError, match=message):
        newton_per_cycle(text, simulated)


def test_cli_newton_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "newton_log.txt", tmp_path / "run.log")
    assert figures(lausc("newton", "--time", 270e-6, folder=tmp_path)) == {
        "newton_per_cycle": 1100.0, "analysis_s_per_cycle": pytest.approx(3.008, abs=1e-3)}


def test_cli_newton_refuses_a_zero_period():
    result = lausc("newton", CASES / "newton_log.txt", "--time", 270e-6, "--period", 0)
    assert result.returncode == 1
    assert "clock period must be positive" in result.stderr
    assert " = " not in result.stdout


def test_analysis_seconds_of_a_log():
    assert analysis_seconds((CASES / "newton_log.txt").read_text()) == pytest.approx(812.3)


def test_analysis_seconds_refuses_a_stopped_run():
    with pytest.raises(ValueError, match="says that the transient stopped"):
        analysis_seconds((CASES / "broken_log_aborted.txt").read_text())


@pytest.mark.parametrize("text, message", [
    ("Total analysis time (seconds) = 8.1\nTotal analysis time (seconds) = 9.2\n", "2 'Total analysis time' lines"),
    ("Total analysis time (seconds) = 8.1s\n", "does not end in a time"),
    ("Total analysis time (seconds) = 0\n", "not a positive time"),
    ("Total analysis time (seconds) = nan\n", "not a positive time"),
    ("Transient iterations = 1000\n", "no 'Total analysis time' line"),
])
def test_analysis_seconds_rejects_bad_input(text, message):
    with pytest.raises(ValueError, match=message):
        analysis_seconds(text)


@pytest.mark.parametrize("name, message", [
    ("broken_log_stopped.txt", "says that the transient stopped"),
    ("broken_log_aborted.txt", "says that the transient stopped"),
    ("broken_log_garbled.txt", "does not end in a count"),
    ("broken_log_untimed.txt", "no 'Total analysis time' line"),
    ("no_such_log.txt", "cannot read the log"),
])
def test_cli_newton_fails_with_a_message(name, message):
    result = lausc("newton", CASES / name, "--time", 270e-6)
    assert result.returncode == 1
    assert message in result.stderr
    assert " = " not in result.stdout


# Records of runs that stopped

def test_samples_refuse_a_padded_record():
    time, values = generate.offset_case()
    values = values.copy()
    values[time >= 24e-6] = 0.0
    with pytest.raises(ValueError, match="exactly zero from"):
        sample_per_cycle(time, values, 0.75e-6, 1e-6, 30)
    # The samples before the padding are still read
    assert sample_per_cycle(time, values, 0.75e-6, 1e-6, 20) == pytest.approx(np.full(20, -3.5e-4), abs=2e-5)


def test_cli_offset_refuses_a_padded_record():
    result = lausc("offset", CASES / "broken_padded.txt", "--first", 0.75e-6, "--count", 30)
    assert result.returncode == 1
    assert "exactly zero" in result.stderr
