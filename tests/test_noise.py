# Noise estimate tests

import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import noise
from model.noise import NoiseError

F0 = 500e6
PERIOD = 1 / F0
F_REF = 50e6
GRID = np.logspace(3, 10, 71)
PHASES = np.arange(24) / 24


def approx(expected, rel=1e-9, abs=0.0):
    """pytest.approx without its default absolute tolerance, which would pass any two values in seconds or A^2/Hz."""
    return pytest.approx(expected, rel=rel, abs=abs)


def flat_isf(value, count=24):
    return noise.ISF(np.arange(count) / count, np.full(count, value))


def rows(psd_of_phase, spectrum=None):
    """PSD rows over GRID for each of PHASES: the phase's level times a spectrum (flat if none)."""
    shape = np.ones_like(GRID) if spectrum is None else spectrum
    return np.array([psd_of_phase(phase) * shape for phase in PHASES])


def ring(isf, white, flicker, stages=5):
    return noise.Ring(isf, PHASES, white, flicker, GRID, PERIOD, stages)


# Conversions

def test_white_period_jitter_gives_known_phase_noise():
    sigma = 100e-15
    expected = F0 ** 3 * sigma ** 2 / 1e12
    assert noise.white_phase_noise(1e6, sigma, F0)[0] == approx(expected, rel=1e-12)
    assert noise.white_period_jitter(1e6, expected, F0) == approx(sigma, rel=1e-12)
    assert noise.white_phase_noise(2e6, sigma, F0)[0] == approx(expected / 4, rel=1e-12)


def test_time_and_phase_noise_convert_both_ways():
    level = 1e-12
    times = noise.time_psd(level, F0)
    assert times == approx(2 * level / (2 * math.pi * F0) ** 2, rel=1e-12)
    assert noise.phase_noise(times, F0) == approx(level, rel=1e-12)


def test_reference_profile_floor():
    expected = 2 * 10 ** -15.5 / (2 * math.pi * F_REF) ** 2
    assert noise.reference_time_psd([1e6], F_REF)[0] == approx(expected, rel=1e-9)
    assert noise.reference_time_psd([1e3], F_REF)[0] == approx(expected * 10 ** 3, rel=1e-9)


def test_reference_profile_must_cover_the_offsets():
    with pytest.raises(NoiseError):
        noise.reference_time_psd([10.0], F_REF)
    with pytest.raises(NoiseError):
        noise.reference_time_psd([1e6], F_REF, ((1e3, -120.0),))


# Integration

def test_flat_spectrum_gives_known_rms():
    level = 1e-30
    f = np.logspace(3, 9, 61)
    assert noise.band_rms(f, np.full_like(f, level)) == approx(math.sqrt(level * (25e6 - 10e3)), rel=1e-12)


def test_power_law_spectrum_gives_known_rms():
    f = np.logspace(3, 9, 7)
    a = 1e-18
    expected = math.sqrt(a * (1 / 10e3 - 1 / 25e6))
    assert noise.band_rms(f, a / f ** 2) == approx(expected, rel=1e-9)


@pytest.mark.parametrize("f, psd", [(np.logspace(5, 9, 5), np.ones(5)), (np.logspace(3, 7, 5), np.ones(5)),
                                    (np.logspace(3, 9, 7), np.ones(6)), (np.logspace(3, 9, 7), -np.ones(7)),
                                    (np.logspace(3, 9, 7), np.full(7, np.nan)), (np.logspace(9, 3, 7), np.ones(7))])
def test_band_rms_refuses_bad_spectra(f, psd):
    with pytest.raises(NoiseError):
        noise.band_rms(f, psd)


# ISF

def test_isf_dc_rms_peak_and_sign():
    phases = np.arange(40) / 40
    values = 1e2 * np.cos(2 * np.pi * phases) + 20
    isf = noise.ISF(phases, values)
    assert isf.dc == approx(20, rel=1e-9)
    assert isf.rms == approx(math.sqrt(1e4 / 2 + 400), rel=2e-3)
    assert isf.peak == approx(120)
    gamma = isf.normalized(PERIOD, 1e-12)
    assert gamma[0] == approx(-2 * math.pi * 120 * 1e-12 / PERIOD)
    assert isf.at([0.25, 1.25]) == approx([20, 20], abs=1e-9)


@pytest.mark.parametrize("phases, values", [([0, 0.25, 0.5], [1, 2, 3]), ([0, 0.25, 0.5, 1.0], [1, 2, 3, 4]),
                                            ([0, 0.1, 0.2, 0.3], [1, 2, 3, 4]), ([0, 0.25, 0.5, 0.75], [1, np.nan, 3, 4]),
                                            ([0, 0.25, 0.25, 0.75], [1, 2, 3, 4]), ([0, 0.25, 0.5], [1, 2])])
def test_isf_refuses_bad_samples(phases, values):
    with pytest.raises(NoiseError):
        noise.ISF(phases, values)


def test_cycle_mean_weights_uneven_phases():
    phases = np.array([0.0, 0.1, 0.5])
    assert noise.cycle_mean(phases, np.array([1.0, 1.0, 1.0])) == approx(1.0)
    assert noise.cycle_mean(phases, np.array([0.0, 0.0, 1.0])) == approx(0.45)


# Ring by source

def test_known_isf_and_white_current_give_known_jitter():
    h, level = 50.0, 1e-22
    model = ring(flat_isf(h), {"m1": rows(lambda phase: level)}, {"m1": rows(lambda phase: 0.0)})
    sigma = math.sqrt(5 * PERIOD * h * h * level / 2)
    assert model.period_jitter() == approx(sigma, rel=1e-9)
    assert model.white_phase_noise([1e6])[0] == approx(F0 ** 3 * sigma ** 2 / 1e12, rel=1e-6)
    single = ring(flat_isf(h), {"m1": rows(lambda phase: level)}, {"m1": rows(lambda phase: 0.0)}, stages=1)
    assert model.period_jitter() ** 2 == approx(5 * single.period_jitter() ** 2, rel=1e-9)


def test_white_jitter_uses_the_isf_rms():
    h = 80.0
    isf = noise.ISF(PHASES, h * np.cos(2 * np.pi * PHASES))
    model = ring(isf, {"m1": rows(lambda phase: 1e-22)}, {"m1": rows(lambda phase: 0.0)})
    assert model.period_jitter() ** 2 == approx(5 * PERIOD * h * h / 2 * 1e-22 / 2, rel=1e-9)
    assert isf.rms ** 2 == approx(h * h / 2, rel=2e-2)


def test_flicker_goes_through_the_isf_dc():
    h, k = 40.0, 1e-14
    flicker = {"m1": rows(lambda phase: 1.0, k / GRID)}
    model = ring(flat_isf(h), {"m1": rows(lambda phase: 0.0)}, flicker)
    f = np.array([1e4, 1e6])
    assert model.flicker_phase_noise(f) == approx(5 * F0 ** 2 * h * h * k / (2 * f ** 3), rel=1e-6)

    # A symmetric ISF leaves only the flicker near the carrier, through the ISF's power
    isf = noise.ISF(PHASES, h * np.cos(2 * np.pi * PHASES))
    symmetric = ring(isf, {"m1": rows(lambda phase: 0.0)}, flicker).flicker_phase_noise(f)
    assert symmetric == approx(5 * F0 ** 2 * (h * h / 2) * (k / F0) / (2 * f ** 2), rel=1e-6)


def test_flicker_of_two_devices_adds_in_power():
    # One device in each half cycle, the ISF of opposite sign in each: the halves must not cancel
    h, k = 40.0, 1e-14
    isf = noise.ISF(PHASES, np.where(PHASES < 0.5, h, -h))
    first = rows(lambda phase: 1.0 if phase < 0.5 else 0.0, k / GRID)
    second = rows(lambda phase: 0.0 if phase < 0.5 else 1.0, k / GRID)
    zero = rows(lambda phase: 0.0)
    split = ring(isf, {"m1": zero}, {"m1": first, "m2": second}).flicker_phase_noise([1e5])[0]
    merged = ring(isf, {"m1": zero}, {"m1": first + second}).flicker_phase_noise([1e5])[0]
    assert merged < 0.05 * split
    mean = noise.cycle_mean(PHASES, np.where(PHASES < 0.5, h, 0.0))
    carrier = 2 * (h * h / 2 - mean ** 2) * k / F0
    assert mean == approx(h / 2)
    assert split == approx(5 * F0 ** 2 * (2 * mean ** 2 * k / 1e5 + carrier) / (2 * 1e10), rel=1e-6)


def test_supply_with_flat_isf():
    h, level = -36.0, 2e-18
    supply = noise.Supply(noise.ISF(np.arange(8) / 8 + 0.01, np.full(8, h)), np.full(GRID.size, level), GRID)
    assert supply.phase_noise([1e6], F0)[0] == approx(F0 ** 2 * h * h * level / 2e12, rel=1e-9)


def test_ring_refuses_bad_inputs():
    good = rows(lambda phase: 1e-22)
    with pytest.raises(NoiseError):
        ring(flat_isf(1.0), {"m1": good[:, :10]}, {"m1": good})
    with pytest.raises(NoiseError):
        ring(flat_isf(1.0), {"m1": -good}, {"m1": good})
    with pytest.raises(NoiseError):
        ring(flat_isf(1.0), {}, {"m1": good})
    with pytest.raises(NoiseError):
        noise.Ring(flat_isf(1.0), PHASES, {"m1": good}, {"m1": good}, GRID, -PERIOD)
    with pytest.raises(NoiseError):
        ring(flat_isf(1.0), {"m1": good}, {"m1": good}).white_phase_noise([1e11])


# Detector and loop

def test_detector_time_noise():
    variance, slopes = (300e-6) ** 2, (60e9, 15e9)
    detector = noise.Detector(variance, np.zeros(GRID.size), GRID, slopes)
    assert detector.rms() == approx(math.sqrt(variance * (1 / 60e9 ** 2 + 1 / 15e9 ** 2)))
    expected = 2 * variance / F_REF * (1 / 60e9 ** 2 + 1 / 15e9 ** 2)
    assert detector.time_psd([1e6], F_REF)[0] == approx(expected, rel=1e-9)
    swapped = noise.Detector(variance, np.zeros(GRID.size), GRID, slopes[::-1])
    assert swapped.rms() == approx(detector.rms())
    with pytest.raises(NoiseError):
        noise.Detector(variance, np.zeros(GRID.size), GRID, (60e9, 0.0))
    with pytest.raises(NoiseError):
        noise.Detector(variance, np.zeros(GRID.size - 1), GRID, slopes)


def test_stand_in_loop_and_closed_loop():
    low, high = noise.stand_in_loop(3e6)
    assert abs(low(3e6)) ** 2 == approx(0.5)
    assert abs(high(3e6)) ** 2 == approx(0.5)
    f = np.array([1e3, 3e6, 1e9])
    out = noise.closed_loop(f, np.full(3, 2.0), np.full(3, 1.0), low, high)
    assert out[1] == approx(1.5)
    assert out[0] == approx(1.0, rel=1e-3)
    assert out[2] == approx(2.0, rel=1e-3)


def test_swapped_loop_transfers_fail():
    low, high = noise.stand_in_loop(3e6)
    with pytest.raises(NoiseError):
        noise.closed_loop(np.array([1e3, 1e6]), np.ones(2), np.ones(2), high, low)


# Kicks

def synthetic_lanes(shifts, kicks, period=2e-9, count=60, drift=3e-13):
    lanes = []
    for offset in (0.0, 0.3, 0.55):
        n = np.arange(count)
        t = 10e-9 + offset * period + n * period + drift * (n / count) ** 2
        lanes.append(t + sum(shift * (t > kick) for shift, kick in zip(shifts, kicks)))
    return lanes


def test_kick_shifts_recovers_known_shifts():
    kicks = np.array([20.3e-9, 30.7e-9, 41.1e-9, 55.9e-9])
    shifts = np.array([1.2e-12, -0.5e-12, 0.2e-12, -2.0e-12])
    found, residual = noise.kick_shifts(synthetic_lanes(shifts, kicks), kicks, 2e-9, degree=4)
    assert found == approx(shifts, rel=0, abs=1e-15)
    assert residual < 1e-15


def test_kick_phases_are_measured_from_the_reference_edge():
    edges = 1e-9 + 2e-9 * np.arange(10)
    assert noise.kick_phases(edges, [5.5e-9, 8.9e-9]) == approx([0.25, 0.95])
    with pytest.raises(NoiseError):
        noise.kick_phases(edges, [1.5e-9])


@pytest.mark.parametrize("kicks, settle", [([20e-9, 10e-9], 1e-9), ([20e-9, 21e-9], 2e-9), ([20e-9, 20.5e-9], 0.1e-9)])
def test_kick_shifts_refuses_bad_schedules(kicks, settle):
    with pytest.raises(NoiseError):
        noise.kick_shifts(synthetic_lanes([0, 0], [20e-9, 30e-9]), kicks, settle)


def test_kick_shifts_refuses_a_missing_edge():
    lanes = synthetic_lanes([1e-12], [30e-9])
    lanes[1] = np.delete(lanes[1], 20)
    with pytest.raises(NoiseError):
        noise.kick_shifts(lanes, [30e-9], 2e-9)


def test_edge_times_beat_linear_interpolation():
    t = np.arange(0, 20e-9, 20e-12)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * t / 2e-9 + 0.3)
    rising = noise.edge_times(t, v, 0.9, "rise")
    falling = noise.edge_times(t, v, 0.9, "fall")
    exact_rise = (np.arange(1, 11) - 0.3 / (2 * np.pi)) * 2e-9
    assert rising == approx(exact_rise[:rising.size], abs=1e-16)
    assert rising - falling[:rising.size] == approx(np.full(rising.size, 1e-9), abs=1e-16)
    with pytest.raises(NoiseError):
        noise.edge_times(t, v, 0.9, "up")


# Noise plots

def plot(extra=None):
    frequency = np.logspace(3, 6, 4)
    white, flicker = np.full(4, 2e-11), 1e-8 / np.sqrt(frequency)
    vectors = {"frequency": frequency, "inoise_spectrum": np.ones(4),
               "onoise.m.x1.mn.msky130": np.sqrt(white ** 2 + flicker ** 2),
               "onoise.m.x1.mn.msky130.id": white, "onoise.m.x1.mn.msky130.1overf": flicker,
               "onoise_r.x1.r1": np.full(4, 1e-11), "onoise_r.x1.r1_thermal": np.full(4, 1e-11),
               "onoise_r.x1.r1_1overf": np.zeros(4)}
    vectors["onoise_spectrum"] = np.sqrt(white ** 2 + flicker ** 2 + 1e-22)
    vectors |= extra or {}
    return vectors


def test_noise_parts_split_white_and_flicker():
    frequency, white, flicker = noise.noise_parts(plot())
    assert sorted(white) == ["m.x1.mn.msky130", "r.x1.r1"]
    assert white["m.x1.mn.msky130"] == approx(np.full(4, 4e-22))
    assert flicker["m.x1.mn.msky130"] == approx(1e-16 / frequency)
    assert flicker["r.x1.r1"] == approx(np.zeros(4))


@pytest.mark.parametrize("extra", [{"onoise.m.x1.mn.msky130.id": np.full(4, np.nan)},
                                   {"onoise_r.x1.r1_thermal": np.full(4, -1e-11)},
                                   {"onoise_spectrum": np.ones(4)},
                                   {"onoise.m.x1.mn.msky130.1overf": np.ones(3)}])
def test_noise_parts_refuses_bad_densities(extra):
    with pytest.raises(NoiseError):
        noise.noise_parts(plot(extra))


def test_noise_parts_needs_the_spectrum():
    vectors = plot()
    del vectors["onoise_spectrum"]
    with pytest.raises(NoiseError):
        noise.noise_parts(vectors)


# Substitute for a channel noise that the kit gives as not a number

BOLTZMANN = 1.380649e-23


def nan_plot(missing=-1e-30):
    """plot() with the MOS channel noise not a number, and a total that holds its negative value."""
    vectors = plot({"onoise.m.x1.mn.msky130.id": np.full(4, np.nan)})
    flicker = 1e-8 / np.sqrt(vectors["frequency"])
    vectors["onoise_spectrum"] = np.sqrt(flicker ** 2 + 1e-22 + missing)
    return vectors


def test_thermal_substitute_known():
    print("checking 4kT gds carried by the probe's own transfer")
    temperature, resistance, gds, transfer = 233.15, 1e12, 0.03, np.array([2.5, 1.0, 0.1])
    probe = 4 * BOLTZMANN * temperature / resistance * transfer
    expected = 4 * BOLTZMANN * temperature * gds * transfer
    assert noise.thermal_substitute(probe, resistance, gds) == approx(expected, rel=1e-12)


@pytest.mark.parametrize("probe, resistance, gds", [([1e-30, np.nan], 1e12, 0.03), ([1e-30, 1e-30], 1e12, -0.03),
                                                    ([1e-30, 1e-30], 0.0, 0.03), ([1e-30, -1e-30], 1e12, 0.03),
                                                    ([1e-30], 1e12, 0.03), ([1e-30, 1e-30], 1e12, float("nan"))])
def test_thermal_substitute_refuses_bad_inputs(probe, resistance, gds):
    with pytest.raises(NoiseError):
        noise.thermal_substitute(probe, resistance, gds)


def test_noise_parts_take_a_substitute():
    print("checking that a substitute takes the place of a channel noise that is not a number")
    vectors = nan_plot()
    assert noise.bad_generators(vectors) == {"m.x1.mn.msky130": ["id"]}
    substitute = np.full(4, 3e-22)
    frequency, white, flicker = noise.noise_parts(vectors, substitutes={"m.x1.mn.msky130": substitute})
    assert white["m.x1.mn.msky130"] == approx(substitute)
    assert white["r.x1.r1"] == approx(np.full(4, 1e-22))
    assert flicker["m.x1.mn.msky130"] == approx(1e-16 / frequency)


@pytest.mark.parametrize("change", ["other device", "flicker", "positive missing", "length"])
def test_noise_parts_refuse_a_wrong_substitute(change):
    vectors, substitutes = nan_plot(), {"m.x1.mn.msky130": np.full(4, 3e-22)}
    if change == "other device":
        substitutes = {"r.x1.r1": np.full(4, 3e-22)}
    elif change == "flicker":
        vectors["onoise.m.x1.mn.msky130.1overf"] = np.full(4, np.nan)
    elif change == "positive missing":
        vectors = nan_plot(missing=1e-24)
    else:
        substitutes = {"m.x1.mn.msky130": np.full(3, 3e-22)}
    with pytest.raises(NoiseError):
        noise.noise_parts(vectors, substitutes=substitutes)


def test_substitute_shares_known():
    print("checking the substitute's largest share of the node's noise, and its frequency")
    frequency = np.array([1e3, 1e6, 1e9, 1e10])
    substitute = np.array([1e-24, 1e-23, 3e-22, 9e-22])
    white = {"a": np.full(4, 1e-22), "b": substitute}
    flicker = {"a": np.array([1e-18, 1e-21, 0.0, 0.0])}
    shares = noise.substitute_shares(frequency, white, flicker, {"b": substitute}, 1e9)
    assert shares["b"][0] == approx(0.75)
    assert shares["b"][1] == 1e9
    assert noise.substitute_shares(frequency, white, flicker, {"b": substitute}, 2e10)["b"][0] == approx(0.9)
    with pytest.raises(NoiseError):
        noise.substitute_shares(frequency, white, flicker, {"b": substitute}, 10.0)
    with pytest.raises(NoiseError):
        noise.substitute_shares(frequency, {"a": np.full(4, 1e-22)}, flicker, {"b": substitute}, 1e9)


def write_raw(path, names, values, flags="real"):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())


def test_raw_file_reads_back(tmp_path):
    values = np.array([[1e3, 1e-9], [1e4, 2e-9], [1e5, 3e-9]])
    write_raw(tmp_path / "a.raw", ["frequency", "onoise_spectrum"], values)
    vectors = noise.read_raw(tmp_path / "a.raw")
    assert vectors["onoise_spectrum"] == approx([1e-9, 2e-9, 3e-9])


def test_raw_file_garbled_fails(tmp_path):
    values = np.array([[1e3, 1e-9], [1e4, 2e-9], [1e5, 3e-9]])
    write_raw(tmp_path / "short.raw", ["frequency", "onoise_spectrum"], values[:, :1].repeat(2, axis=1)[:2])
    text = (tmp_path / "short.raw").read_bytes().replace(b"No. Points: 2", b"No. Points: 3")
    (tmp_path / "short.raw").write_bytes(text)
    (tmp_path / "text.raw").write_text("Title: x\nNo. Variables: 2\nValues:\n")
    write_raw(tmp_path / "complex.raw", ["frequency", "onoise_spectrum"], values, flags="complex")
    for name in ("short.raw", "text.raw", "complex.raw"):
        with pytest.raises(NoiseError):
            noise.read_raw(tmp_path / name)
    with pytest.raises(FileNotFoundError):
        noise.read_raw(tmp_path / "missing.raw")


# Jitter law

def test_sigma_tp_from_the_jitter_law():
    beta, sigma = 0.08, 100e-15
    factor = (1 + 8 * beta) * (1 - (1 - 1 / (1 + 6 * beta) ** 2))
    assert noise.jitter_law_factor(5, 6, beta) == approx(factor)
    assert noise.fit_sigma_tp(sigma, 5, 6, beta) == approx(sigma / math.sqrt(factor))
    assert noise.jitter_law_factor(0, 0, beta) == approx(1 + 8 * beta)
    assert noise.jitter_law_factor(3, 6, beta) > noise.jitter_law_factor(5, 6, beta)


@pytest.mark.parametrize("args", [(100e-15, 6, 6, 0.08), (100e-15, 5, 9, 0.08), (100e-15, 5, 6, 0.0),
                                  (0.0, 5, 6, 0.08), (float("nan"), 5, 6, 0.08), (100e-15, 5.0, 6, 0.08)])
def test_sigma_tp_refuses_bad_inputs(args):
    with pytest.raises(NoiseError):
        noise.fit_sigma_tp(*args)


# Whole estimate

def test_estimate_combines_the_sources():
    h = 60.0
    model = ring(flat_isf(h), {"m1": rows(lambda phase: 1e-22)}, {"m1": rows(lambda phase: 1.0, 1e-16 / GRID)})
    supply = noise.Supply(noise.ISF(np.arange(4) / 4, np.full(4, -30.0)), 1e-24 + 1e-14 / GRID, GRID)
    detector = noise.Detector(1e-8, np.zeros(GRID.size), GRID, (60e9, 15e9))
    low, high = noise.stand_in_loop(3e6)
    result = noise.estimate(model, supply, detector, F0, F_REF, low, high)
    assert "estimate" in result["note"]
    curves = {name: np.array(values, dtype=float) for name, values in result["phase_noise_dbc_hz"].items()}
    assert set(curves) == set(noise.SOURCES) | {"total", "closed loop"}
    f = np.array(result["frequency_hz"])
    one = np.argmin(abs(f - 1e6))
    assert 10 ** (curves["total"][one] / 10) == approx(sum(10 ** (curves[name][one] / 10) for name in noise.SOURCES
                                                                  if not math.isnan(curves[name][one])), rel=1e-9)
    output = noise.time_psd(10 ** (curves["closed loop"] / 10), F0)
    assert result["figures"]["rj_ps"] == approx(noise.band_rms(f, output) * 1e12, rel=1e-6)
    assert result["figures"]["ring_only_rj_ps"] <= result["figures"]["rj_ps"]


def test_detector_error_through_the_high_pass():
    print("checking the random time error at the detector: ring and inputs through the high pass, up to f_ref / 2")
    f = np.logspace(3, 9, 121)
    level = 1e-30
    model = ring(flat_isf(60.0), {"m1": rows(lambda phase: 1e-22)}, {"m1": rows(lambda phase: 1.0, 1e-16 / GRID)})
    detector = noise.Detector(1e-8, np.zeros(GRID.size), GRID, (60e9, 15e9))
    parts = noise.Sources(f, {"ring white": noise.phase_noise(np.full(f.size, level), model.frequency)},
                          {"reference": np.zeros(f.size), "detector": np.zeros(f.size)}, model, detector, F_REF)
    assert parts.ring_time == approx(np.full(f.size, level), rel=1e-9)
    flat = noise.detector_error_rms(parts, lambda offsets: np.ones_like(offsets))
    assert flat == approx(math.sqrt(level * (F_REF / 2 - 1e3)), rel=1e-9)

    # Move the noise to the input, which the high pass must take just as the ring's
    moved = noise.Sources(f, {"ring white": np.zeros(f.size)}, {"reference": np.full(f.size, level), "detector": np.zeros(f.size)},
                          model, detector, F_REF)
    low, high = noise.stand_in_loop(3e6)
    expected = noise.band_rms(f, np.abs(high(f)) ** 2 * level, 1e3, F_REF / 2)
    assert noise.detector_error_rms(moved, high) == approx(expected, rel=1e-9)
    assert noise.detector_error_rms(moved, high) > 2 * noise.band_rms(f, np.abs(low(f)) ** 2 * level, 1e3, F_REF / 2)


def test_jitter_by_source_adds_up():
    model = ring(flat_isf(60.0), {"m1": rows(lambda phase: 1e-22)}, {"m1": rows(lambda phase: 1.0, 1e-16 / GRID)})
    supply = noise.Supply(noise.ISF(np.arange(4) / 4, np.full(4, -30.0)), 1e-24 + 1e-14 / GRID, GRID)
    detector = noise.Detector(1e-8, np.zeros(GRID.size), GRID, (60e9, 15e9))
    low, high = noise.stand_in_loop(3e6)
    figures = noise.estimate(model, supply, detector, F0, F_REF, low, high)["figures"]
    parts = [figures[f"rj_{name.replace(' ', '_')}_ps"] for name in noise.SOURCES]
    print(f"rj {figures['rj_ps']:.4f} ps from sources {', '.join(f'{part:.4f}' for part in parts)} ps")
    assert math.sqrt(sum(part ** 2 for part in parts)) == approx(figures["rj_ps"], rel=1e-3)
    assert figures["rj_ring_white_ps"] > 0 and figures["rj_ring_flicker_ps"] > 0


# Probe placement

NETLIST = """* cells
.subckt vmc_stage_tristate in out vring vdd vss x y
XTM out sel nbot vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15
XTN nbot in vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
.ends vmc_stage_tristate
.subckt vmc_stage in out vring vdd vss x y0 band1
XT0 in out vring vdd vss x y0 vmc_stage_tristate
XBS1 out band1 bot1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9
XBC1 vss bot1 vss vss sky130_fd_pr__nfet_01v8 w=36 l=2
XDB4 fb4 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends vmc_stage
"""
TOP = ["vhold hold 0 dc 0.8", "xstage in out vring vdd 0 hi hi 0 vmc_stage"]


@pytest.mark.parametrize("device, terminals", [("m.xstage.xbs1.msky130_fd_pr__nfet_01v8", ("out", "xstage.bot1")),
                                               ("m.xstage.xt0.xtn.msky130_fd_pr__nfet_01v8", ("xstage.xt0.nbot", "0")),
                                               ("m.xstage.xt0.xtm.msky130_fd_pr__nfet_01v8", ("out", "xstage.xt0.nbot"))])
def test_device_terminals_follow_the_hierarchy(device, terminals):
    from benches import noise as noise_bench

    print(f"checking the drain and source of {device}")
    assert noise_bench.device_terminals(device, TOP, NETLIST) == terminals


@pytest.mark.parametrize("device", ["m.xstage.xbs9.msky130_fd_pr__nfet_01v8", "m.xstage.xdb4.msky130_fd_pr__cap_mim_m3_1",
                                    "r.xstage.r1", "m.xstage.msky130_fd_pr__nfet_01v8", "m.xnone.xbs1.msky130"])
def test_device_terminals_refuse_other_devices(device):
    from benches import noise as noise_bench

    with pytest.raises(NoiseError):
        noise_bench.device_terminals(device, TOP, NETLIST)


# Resistor body noise

KT = noise.BOLTZMANN * (27 + noise.KELVIN)


def test_missing_thermal_noise_known():
    print("checking the missing conductance of a silent body and of a resistor with noisy heads")
    assert noise.missing_thermal_noise(2.9e6, 0.0, 27.0) == (approx(1 / 2.9e6), 0.0)
    conductance, share = noise.missing_thermal_noise(6.4e3, 0.025 * 4 * KT / 6.4e3, 27.0)
    assert conductance == approx(0.975 / 6.4e3)
    assert share == approx(0.025)
    assert noise.missing_thermal_noise(1e3, 4 * KT / 1e3, 27.0)[0] == approx(0.0, abs=1e-12)


def test_missing_thermal_noise_uses_the_temperature():
    print("checking that a hot resistor reads its kit noise against its own 4kT")
    hot = noise.BOLTZMANN * (125 + noise.KELVIN)
    assert noise.missing_thermal_noise(1e4, 0.5 * 4 * hot / 1e4, 125.0)[1] == approx(0.5)


@pytest.mark.parametrize("resistance, psd, celsius", [(0.0, 0.0, 27.0), (-1e3, 0.0, 27.0), (float("nan"), 0.0, 27.0),
                                                      (1e3, -1e-24, 27.0), (1e3, 2 * 4 * KT / 1e3, 27.0),
                                                      (1e3, 0.0, -300.0), ("1e3", 0.0, 27.0), (1e3, None, 27.0)])
def test_missing_thermal_noise_refuses_bad_inputs(resistance, psd, celsius):
    print(f"checking that R {resistance!r}, PSD {psd!r}, T {celsius!r} raise")
    with pytest.raises(NoiseError):
        noise.missing_thermal_noise(resistance, psd, celsius)


RESISTOR_NETLIST = """* cells
.subckt vmc_filter mid gate vss
XRF mid gate vss sky130_fd_pr__res_xhigh_po w=0.35   $ comment after it
+ l=400
CF gate vss 7.6p
.ends vmc_filter
.subckt vmc_top vbp gate vss
XF vbp gate vss vmc_filter
.ends vmc_top
.subckt vmc_plain in out vss
XM out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends vmc_plain
"""


def test_kit_resistors_are_found_and_placed():
    from benches import noise as noise_bench

    print("checking that a kit resistor over a continuation line is found, and which decks place it")
    found = noise_bench.kit_resistors(RESISTOR_NETLIST)
    assert [(index, resistor.cell, resistor.name, resistor.nodes, resistor.parameters) for index, resistor in found] == \
        [(2, "vmc_filter", "xrf", ("mid", "gate", "vss"), "l=400 w=0.35")]
    assert noise_bench.placed_cells(["xtop a b 0 vmc_top"], RESISTOR_NETLIST) == {"vmc_top", "vmc_filter"}
    assert noise_bench.placed_cells(["xplain a b 0 vmc_plain"], RESISTOR_NETLIST) == {"vmc_plain"}
    noise_bench.refuse_resistors(["xplain a b 0 vmc_plain"], RESISTOR_NETLIST, "plain")
    with pytest.raises(RuntimeError):
        noise_bench.refuse_resistors(["xtop a b 0 vmc_top"], RESISTOR_NETLIST, "top")


@pytest.mark.parametrize("text", ["XR a b 0 sky130_fd_pr__res_xhigh_po w=1 l=3\n",
                                  ".subckt c a b\nXR a b sky130_fd_pr__res_xhigh_po w=1 l=3\n.ends\n",
                                  "+ l=3\n.subckt c a b\n.ends\n"])
def test_kit_resistors_refuse_garbled_netlists(text):
    from benches import noise as noise_bench

    print(f"checking that {text.splitlines()[0]!r} raises")
    with pytest.raises(RuntimeError):
        noise_bench.kit_resistors(text)


def test_body_noise_source_goes_beside_the_resistor():
    from benches import noise as noise_bench

    print("checking the noise source written beside a resistor, and that a silent one gets none")
    found = noise_bench.kit_resistors(RESISTOR_NETLIST)
    kind = found[0][1].kind
    text = noise_bench.with_body_noise(RESISTOR_NETLIST, found, {kind: {"missing_siemens": 1 / 2.9e6}})
    lines = text.splitlines()
    assert lines[2:6] == ["* body noise of xrf, left out by the kit's .noise", "vbody_rf body_rf mid 0",
                          "rbody_rf body_rf mid 2.900000e+06", "fbody_rf mid gate vbody_rf 1"]
    assert lines[6].startswith("XRF mid gate")
    assert noise_bench.with_body_noise(RESISTOR_NETLIST, found, {kind: {"missing_siemens": 0.0}}) == RESISTOR_NETLIST
    with pytest.raises(RuntimeError):
        noise_bench.with_body_noise(RESISTOR_NETLIST.replace("CF gate", "CF body_rf"), found,
                                    {kind: {"missing_siemens": 1e-6}})


def kit_header(folder):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"kit model library not found: {library}"
    assert shutil.which("ngspice"), "ngspice is not on the path"
    header = folder / "header.spice"
    header.write_text(f'* tt\n.lib "{library}" tt\n.temp 27\n')
    return header


def test_header_filter_noise_against_its_closed_form(tmp_path):
    from benches import noise as noise_bench

    print("measuring the kit's 2.9 Mohm poly resistor alone at tt, 27 C")
    cells = tmp_path / "cells.spice"
    cells.write_text(RESISTOR_NETLIST)
    settings = {"header": str(kit_header(tmp_path)), "netlist": str(cells)}
    found = noise_bench.kit_resistors(RESISTOR_NETLIST)
    kinds = noise_bench.body_noise(settings, [resistor for _, resistor in found], tmp_path / "resistors")
    kind = kinds[found[0][1].kind]

    # Add the body from the kit's sheet resistance and width correction to two heads of 112 ohm
    body = 2000 * (400 - 0.0592) / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35))
    resistance = body + 2 * 188.2 / (0.35 - 0.056 - 0.0672 * 0.34 + 1.41)
    print(f"kit resistor {kind['resistance_ohm'] / 1e6:.4f} Mohm against {resistance / 1e6:.4f} Mohm by hand; "
          f"the kit's .noise carries {kind['kit_share'] * 100:.3f} % of 4kT/R")
    assert kind["resistance_ohm"] == approx(resistance, rel=0.01)
    assert kind["kit_share"] < 0.001
    assert kind["celsius"] == 27.0

    # Filter its noise with 7.6 pF, with and without the added source
    patched = tmp_path / "patched.spice"
    patched.write_text(noise_bench.with_body_noise(RESISTOR_NETLIST, found, kinds))
    lines = ["vin mid 0 dc 0.6 ac 1", "xf mid gate 0 vmc_filter"]
    runs = [({}, "noise v(gate) vin dec 2 1e2 1e7 1", [])]
    spectra = {}
    for name, netlist in (("patched", patched), ("kit", cells)):
        folder = tmp_path / name
        noise_bench.run(folder, noise_bench.noise_deck(settings, "filter noise", lines, runs, netlist=netlist))
        vectors, _ = noise_bench.read_parts(folder, 0)
        spectra[name] = vectors["onoise_spectrum"] ** 2
    frequency = vectors["frequency"]
    expected = 4 * KT * resistance / (1 + (2 * math.pi * frequency * resistance * 7.6e-12) ** 2)
    ratio = spectra["patched"] / expected
    print(f"filtered 4kTR: ngspice over closed form {ratio.min():.4f} to {ratio.max():.4f} from "
          f"{frequency[0]:g} to {frequency[-1]:g} Hz; the kit alone gives at most {np.max(spectra['kit'] / expected):.2e} of it")
    assert np.all(np.abs(ratio - 1) < 0.02)
    assert np.all(spectra["kit"] < 0.001 * expected)
