"""Waveform measurement tests"""

import math
import shutil
import subprocess

import numpy as np
import pytest

from model.waveform import (
    WaveformError,
    average,
    average_power,
    crossings,
    dj_pp,
    frequency,
    phase_edges,
    read_wrdata,
    settled,
    spurs_dbc,
    tie,
    time_error,
)

PERIOD = 2e-9
REF_PERIOD = 20e-9
PS = 1e-12

SINGLE_SCALE = """\
 time            v(clk)          i(vdd)         
 0.00000000e+00  0.00000000e+00 -1.00000000e-03 
 1.00000000e-10  9.00000000e-01 -2.00000000e-03 
 2.00000000e-10  1.80000000e+00 -3.00000000e-03 
"""

PAIRED = """\
 time            v(clk)          time            v(div)         
 0.00000000e+00  0.00000000e+00  0.00000000e+00  1.80000000e+00 
 1.00000000e-10  9.00000000e-01  1.00000000e-10  0.00000000e+00 
"""


def clock_edges(count, tie_seconds=0.0, offset=3e-9):
    return offset + PERIOD * np.arange(count) + tie_seconds


def phase_tone(count, peak_rad, offset_hz):
    k = np.arange(count)
    return peak_rad * np.sin(2 * np.pi * offset_hz * PERIOD * k + 0.3) * PERIOD / (2 * np.pi)


# Reading

def test_read_single_scale(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(SINGLE_SCALE)
    waves = read_wrdata(path, names=["v(clk)", "i(vdd)"])
    assert sorted(waves) == ["i(vdd)", "time", "v(clk)"]
    np.testing.assert_allclose(waves["time"], [0, 1e-10, 2e-10])
    np.testing.assert_allclose(waves["i(vdd)"], [-1e-3, -2e-3, -3e-3])


def test_read_paired_scales(tmp_path):
    path = tmp_path / "paired.txt"
    path.write_text(PAIRED)
    waves = read_wrdata(path)
    assert sorted(waves) == ["time", "v(clk)", "v(div)"]
    np.testing.assert_allclose(waves["v(div)"], [1.8, 0.0])


def test_read_ngspice_output(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"

    # Simulate a 10 MHz sine and a resistor on a 1.8 V supply
    output = tmp_path / "rc.txt"
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "* wrdata reader check\n"
        "VSIG sig 0 sin(0 1 10meg)\n"
        "RSIG sig 0 1k\n"
        "VDD vdd 0 1.8\n"
        "RLOAD vdd 0 1k\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "tran 1n 1u\n"
        f"wrdata {output} v(sig) i(vdd)\n"
        ".endc\n"
        ".end\n"
    )
    subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)

    waves = read_wrdata(output, names=["v(sig)", "i(vdd)"])
    edges = crossings(waves["time"], waves["v(sig)"], 0.0)
    assert frequency(edges) == pytest.approx(10e6, rel=1e-4)
    assert average_power(waves["time"], waves["i(vdd)"], 1.8, 0.1e-6, 0.9e-6) == pytest.approx(3.24e-3, rel=1e-6)


def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n\n",
        " time v(clk)\n",
        " 0.0 1.0\n 1.0 2.0\n",
        " time v(clk)\n 0.0 0.0\n 1e-10 0.9x\n",
        " time v(clk)\n 0.0 0.0\n 1e-10\n",
        " time v(clk)\n 0.0 0.0\n 1e-10 0.9 1.8\n",
        " time v(clk)\n 0.0 0.0\n 1e-10 nan\n",
        " time v(clk)\n 2e-10 0.0\n 1e-10 0.9\n",
        " time v(clk) v(clk)\n 0.0 0.0 0.0\n 1e-10 0.9 0.9\n",
        " time v(clk) time v(div)\n 0.0 0.0 0.0 0.0\n 1e-10 0.9 2e-10 0.9\n",
    ],
    ids=[
        "empty", "blank", "header_only", "no_header", "garbled_number", "short_row",
        "long_row", "nan", "time_backward", "duplicate_name", "unequal_scales",
    ],
)
def test_read_bad_file(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_read_missing_column(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(SINGLE_SCALE)
    with pytest.raises(WaveformError, match="v\\(out\\)"):
        read_wrdata(path, names=["v(clk)", "v(out)"])


# Edges

def test_crossings_interpolate():
    t = np.linspace(0, 10e-9, 1001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * t / PERIOD - 1.0)
    expected = (1.0 / (2 * np.pi) + np.arange(5)) * PERIOD
    np.testing.assert_allclose(crossings(t, v, 0.9, "rise"), expected, atol=1e-14)
    np.testing.assert_allclose(crossings(t, v, 0.9, "fall"), expected + PERIOD / 2, atol=1e-14)


def test_crossings_rise_and_fall_differ():
    # Use a 30 % duty clock so that a swapped edge moves every crossing
    t = np.arange(1000) * 0.013e-9
    v = np.interp(t % PERIOD, [0, 0.1e-9, 0.6e-9, 0.7e-9, PERIOD], [0, 1.8, 1.8, 0, 0])
    rise = crossings(t, v, 0.9, "rise")
    fall = crossings(t, v, 0.9, "fall")
    np.testing.assert_allclose(rise % PERIOD, 0.05e-9, atol=1e-15)
    np.testing.assert_allclose(fall % PERIOD, 0.65e-9, atol=1e-15)


def test_crossings_too_few():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(WaveformError):
        crossings(t, t * 1e9, 0.5)
    with pytest.raises(ValueError):
        crossings(t, np.sin(t * 1e10), 0.0, "both")


# Edges from a phase

def test_phase_edges_of_stepped_frequency():
    # Run 2 ns cycles for 9 ns, then 2.5 ns cycles, with samples only at the ends and the step
    t = np.array([0.0, 9e-9, 24e-9])
    phase = np.array([0.25, 4.75, 10.75])
    expected = np.concatenate((1.5e-9 + PERIOD * np.arange(4), 9e-9 + 0.625e-9 + 2.5e-9 * np.arange(6)))
    np.testing.assert_allclose(phase_edges(t, phase), expected, atol=1e-18)


def test_phase_edges_skips_repeated_samples():
    # Print time to a few femtoseconds, as ngspice does after a breakpoint, so two samples repeat a phase
    t = np.array([0.0, 1e-9, 1e-9, 4e-9])
    phase = np.array([0.25, 0.75, 0.75, 2.25])
    np.testing.assert_allclose(phase_edges(t, phase), [1.5e-9, 3.5e-9], atol=1e-18)


def test_phase_edges_falling_phase_fails():
    with pytest.raises(WaveformError):
        phase_edges([0.0, 1e-9, 2e-9], [3.0, 2.0, 1.0])
    with pytest.raises(WaveformError):
        phase_edges([0.0, 1e-9], [0.2, 0.9])
    with pytest.raises(WaveformError):
        phase_edges([0.0, 1e-9, 2e-9], [0.0, float("nan"), 3.0])


# Frequency

def test_frequency_of_offset_grid():
    assert frequency(clock_edges(40)) == pytest.approx(500e6, rel=1e-9)


def test_frequency_ignores_alternating_jitter():
    jitter = 5 * PS * (-1.0) ** np.arange(200)
    assert frequency(clock_edges(200, jitter)) == pytest.approx(500e6, rel=1e-4)


def test_frequency_needs_two_edges():
    with pytest.raises(WaveformError):
        frequency([1e-9])
    with pytest.raises(WaveformError):
        frequency([2e-9, 1e-9, 3e-9])


# Time error at the detector

def test_time_error_sign():
    ref = 5e-9 + REF_PERIOD * np.arange(20)
    lag = np.linspace(-40, 60, 20) * PS
    np.testing.assert_allclose(time_error(ref + lag, ref), lag, atol=1e-18)
    np.testing.assert_allclose(time_error(ref - 30 * PS, ref), -30 * PS, atol=1e-18)


def test_time_error_pairs_with_trimmed_reference():
    div = 5e-9 + REF_PERIOD * np.arange(30) + 12 * PS
    ref = 5e-9 + REF_PERIOD * np.arange(5, 25)
    np.testing.assert_allclose(time_error(div, ref), 12 * PS, atol=1e-18)


def test_time_error_missing_edge():
    ref = REF_PERIOD * np.arange(20)
    with pytest.raises(WaveformError):
        time_error(np.delete(ref + 10 * PS, 7), ref)


def test_time_error_extra_edge():
    ref = REF_PERIOD * np.arange(20)
    div = np.sort(np.append(ref + 10 * PS, 7.5 * REF_PERIOD))
    with pytest.raises(WaveformError):
        time_error(div, ref)


def test_time_error_divider_record_too_short():
    ref = REF_PERIOD * np.arange(20)
    with pytest.raises(WaveformError):
        time_error(ref[:15] + 10 * PS, ref)


def test_time_error_cycle_slip():
    ref = REF_PERIOD * np.arange(40)
    div = 1.02 * REF_PERIOD * np.arange(40)
    with pytest.raises(WaveformError):
        time_error(div, ref)


# Output jitter

def test_tie_of_clean_grid_is_zero():
    np.testing.assert_allclose(tie(clock_edges(50), PERIOD), 0.0, atol=1e-20)


def test_dj_pp_of_sinusoidal_tie():
    k = np.arange(100)
    edges = clock_edges(100, 10 * PS * np.sin(2 * np.pi * k / 20))
    assert dj_pp(edges, PERIOD) == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("late, early", [(15, 40), (40, 15)])
def test_dj_pp_unequal_excursions(late, early):
    offsets = np.zeros(60)
    offsets[late] = 15 * PS
    offsets[early] = -5 * PS
    assert dj_pp(clock_edges(60, offsets), PERIOD) == pytest.approx(20.0, abs=1e-6)


def test_tie_rejects_wrong_period():
    with pytest.raises(WaveformError):
        tie(clock_edges(50), 2 * PERIOD)
    with pytest.raises(WaveformError):
        dj_pp(np.delete(clock_edges(50), 20), PERIOD)


# Spurs

def test_spur_level_off_bin():
    spur = spurs_dbc(clock_edges(4096, phase_tone(4096, 0.01, 3.3e6)), PERIOD)
    assert spur.level_dbc == pytest.approx(20 * math.log10(0.005), abs=0.5)
    assert spur.offset_hz == pytest.approx(3.3e6, abs=spur.resolution_hz)


@pytest.mark.parametrize("low_rad, high_rad", [(0.02, 0.005), (0.005, 0.02)])
def test_spur_picks_largest_tone(low_rad, high_rad):
    offsets = phase_tone(4096, low_rad, 5e6) + phase_tone(4096, high_rad, 50e6)
    spur = spurs_dbc(clock_edges(4096, offsets), PERIOD)
    expected_offset = 5e6 if low_rad > high_rad else 50e6
    assert spur.level_dbc == pytest.approx(20 * math.log10(0.01), abs=0.5)
    assert spur.offset_hz == pytest.approx(expected_offset, abs=spur.resolution_hz)


def test_spur_whole_reference_cycles():
    # Use 1005 edges so that the last five are cut to leave 100 reference cycles
    spur = spurs_dbc(
        clock_edges(1005, phase_tone(1005, 0.004, 50e6)), PERIOD, reference_period=REF_PERIOD, window="hann"
    )
    assert spur.resolution_hz == pytest.approx(500e3)
    assert spur.offset_hz == pytest.approx(50e6)
    assert spur.level_dbc == pytest.approx(20 * math.log10(0.002), abs=0.05)


def test_spur_from_sampled_clock():
    # Sample a phase-modulated 500 MHz sine at 100 points a cycle and measure it from its crossings
    t = np.arange(2048 * 100) * PERIOD / 100
    v = 0.9 + 0.9 * np.sin(2 * np.pi * t / PERIOD + 0.02 * np.sin(2 * np.pi * 7e6 * t))
    spur = spurs_dbc(crossings(t, v, 0.9), PERIOD)
    assert spur.level_dbc == pytest.approx(20 * math.log10(0.01), abs=0.5)
    assert spur.offset_hz == pytest.approx(7e6, abs=spur.resolution_hz)


def test_spur_bad_inputs():
    with pytest.raises(WaveformError):
        spurs_dbc(clock_edges(1000), PERIOD, reference_period=1.5 * PERIOD)
    with pytest.raises(WaveformError):
        spurs_dbc(clock_edges(12), PERIOD)
    with pytest.raises(WaveformError):
        spurs_dbc(clock_edges(8), PERIOD, reference_period=REF_PERIOD)
    with pytest.raises(ValueError):
        spurs_dbc(clock_edges(1000), PERIOD, window="kaiser")


# Power

def test_average_power_ramp():
    # Ramp the supply current from 1 to 2 mA over 10 ns, so the window mean is exact
    t = np.arange(11) * 1e-9
    i_supply = -(1 + t / 10e-9) * 1e-3
    assert average_power(t, i_supply, 1.8, 2.5e-9, 7.2e-9) == pytest.approx(1.8 * 1.485e-3, rel=1e-12)


def test_average_power_pulse():
    # Add a 4 mA triangle 2 ns wide to 1 mA, which carries 4 pC more over 10 ns
    t = np.arange(11) * 1e-9
    i_supply = np.full(11, -1e-3)
    i_supply[4] = -5e-3
    assert average_power(t, i_supply, np.full(11, 1.71), 0, 10e-9) == pytest.approx(1.71 * 1.4e-3, rel=1e-12)


def test_average_power_sign():
    t = np.arange(11) * 1e-9
    with pytest.raises(WaveformError):
        average_power(t, np.full(11, 1e-3), 1.8, 0, 10e-9)


def test_average_power_window_outside():
    t = np.arange(11) * 1e-9
    with pytest.raises(WaveformError):
        average_power(t, np.full(11, -1e-3), 1.8, 5e-9, 12e-9)


# Average

def test_average_of_ramp_and_step():
    # Average a ramp from 1 to 2 V over its second half, then a window that straddles a step
    t = np.array([0.0, 10e-9, 10e-9, 20e-9])
    v = np.array([1.0, 2.0, 3.0, 3.0])
    assert average(t[:2], v[:2], 5e-9, 10e-9) == pytest.approx(1.75, rel=1e-12)
    assert average(np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 0.0, 4.0]), 0.5e-9, 2e-9) == pytest.approx(4.0 / 3, rel=1e-12)


def test_average_window_outside():
    with pytest.raises(WaveformError):
        average([0.0, 1e-9], [1.0, 1.0], 0.5e-9, 2e-9)
    with pytest.raises(WaveformError):
        average([0.0, 1e-9], [1.0, 1.0], 0.8e-9, 0.2e-9)


# Limit cycle

def test_settled_window():
    error = [50, -40, 3, -2, 4]
    assert settled(error, 3, 5) == (True, 6.0)
    assert settled(error, 4, 5) == (False, 44.0)


@pytest.mark.parametrize("error", [[1, 2, -9], [-9, 2, 1]])
def test_settled_worst_in_either_order(error):
    assert settled(error, 3, 8) == (False, 11.0)
    assert settled(error, 3, 9) == (True, 11.0)


def test_settled_bad_inputs():
    with pytest.raises(WaveformError):
        settled([1, 2], 3, 5)
    with pytest.raises(WaveformError):
        settled([1, float("nan"), 2], 2, 5)


def test_crossings_minimum_one():
    t = np.linspace(0, 1e-9, 101)
    v = np.where(t > 0.5e-9, 1.0, 0.0)
    assert crossings(t, v, 0.5, "rise", minimum=1).size == 1
    with pytest.raises(WaveformError):
        crossings(t, v, 0.5, "rise")
