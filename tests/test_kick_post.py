"""Kick post-processing tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import kick_post  # noqa: E402

VDD = 1.8
PERIOD = 1.656e-9
UNIT = 0.07e-12
STEP = 5e-12
STOP = 7.5e-9


def ring_wave(period, levels, slip=0.0):
    """Five ring nodes at one period from a common start, and the code lines at fixed levels.

    slip delays the middle node by that fraction of a cycle more on every cycle, as if this run had taken
    time steps of its own.
    """
    time = np.arange(0.0, STOP, STEP)
    phase = time / period + 0.05
    wave = {"time": time}
    for index, name in enumerate(kick_post.NODES):
        shift = 0.4 * index + (slip * phase if index == 2 else 0.0)
        wave[name] = VDD / 2 * (1 + np.tanh(4 * np.sin(2 * np.pi * (phase - shift))))
    for name, level in levels.items():
        wave[name] = np.full_like(time, level)
    return wave


def levels(fine_i, fine_k):
    found = {kick_post.KICK: VDD * fine_k, kick_post.GROUP: VDD * (fine_i >= 128)}
    found |= {name: VDD * (fine_i % 128 == 127) for name in kick_post.BINARY}
    return found


def make_runs(cell=6.2, carry=1.4, group=128.0, slip=0.0):
    """The four runs of the bench, with the kick cell, carry and group given in units."""
    periods = {(128, 1): PERIOD}
    periods[(128, 0)] = PERIOD - cell * UNIT
    periods[(127, 1)] = PERIOD - carry * UNIT
    periods[(0, 0)] = periods[(128, 0)] - group * UNIT
    return {code: ring_wave(period, levels(*code), slip if code == (128, 0) else 0.0)
            for code, period in periods.items()}


def write_runs(folder, waves):
    for code, wave in waves.items():
        names = list(kick_post.COLUMNS)
        data = np.column_stack([wave[name] for name in names])
        np.savetxt(os.path.join(folder, kick_post.RUNS[code]), data, header=" ".join(names), comments=" ")


def test_known_answer():
    print("checking a 3.1-unit kick and a 1.4-unit carry")
    result = kick_post.analyse(make_runs())
    assert abs(result["kick_units"] - 3.1) < 0.02
    assert abs(result["carry_step_units"] - 1.4) < 0.02
    assert abs(result["unit_pct"] - 100 * UNIT / PERIOD) < 1e-4
    assert abs(result["period_ps"] - PERIOD * 1e12) < 0.5


def test_factor_of_two_is_seen():
    print("checking that a cell of twice the size reads twice the kick")
    result = kick_post.analyse(make_runs(cell=12.4))
    assert abs(result["kick_units"] - 6.2) < 0.03


def test_reversed_kick_reads_negative():
    print("checking the sign of a kick that shortens the period")
    result = kick_post.analyse(make_runs(cell=-6.2))
    assert abs(result["kick_units"] + 3.1) < 0.02


def test_reversed_carry_reads_negative():
    print("checking the sign of a carry that reverses")
    result = kick_post.analyse(make_runs(carry=-3.0))
    assert abs(result["carry_step_units"] + 3.0) < 0.03


def test_unit_follows_the_group():
    print("checking that a smaller group makes every step larger in units")
    result = kick_post.analyse(make_runs(cell=6.2, carry=1.4, group=64.0))
    assert abs(result["kick_units"] - 6.2) < 0.04
    assert abs(result["carry_step_units"] - 2.8) < 0.04


def test_swapped_runs_fail():
    print("checking that runs holding the wrong code are refused")
    waves = make_runs()
    waves[(128, 1)], waves[(128, 0)] = waves[(128, 0)], waves[(128, 1)]
    with pytest.raises(kick_post.WaveError, match="holds"):
        kick_post.analyse(waves)


def test_moving_line_fails():
    print("checking that a line that moves during a run is refused")
    waves = make_runs()
    waves[(127, 1)][kick_post.KICK][200:] = 0.0
    with pytest.raises(kick_post.WaveError, match="moves"):
        kick_post.analyse(waves)


def test_split_binary_fails():
    print("checking that binary bits that disagree are refused")
    waves = make_runs()
    waves[(127, 1)][kick_post.BINARY[3]][:] = 0.0
    with pytest.raises(kick_post.WaveError, match="disagree"):
        kick_post.analyse(waves)


def test_reversed_reference_fails():
    print("checking that a reference step that is not positive is refused")
    with pytest.raises(kick_post.WaveError, match="reference"):
        kick_post.analyse(make_runs(group=-128.0))


def test_parted_runs_fail():
    print("checking that nodes that disagree are refused")
    with pytest.raises(kick_post.WaveError, match="disagree"):
        kick_post.analyse(make_runs(slip=0.0002))


def test_node_spread_scales_with_the_kick():
    print("checking that the nodes may spread by 3 % of the kick, and by 0.03 units under one unit")
    assert abs(kick_post.analyse(make_runs(slip=4e-5))["kick_units"] - 3.1) < 0.1
    with pytest.raises(kick_post.WaveError, match="disagree on the kick"):
        kick_post.analyse(make_runs(cell=1.0, slip=4e-5))


def test_files_round_trip(tmp_path, capsys):
    print("checking the figures printed from files")
    write_runs(tmp_path, make_runs())
    assert kick_post.main(["kick_post", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "kick_units = 3.1" in printed
    assert "carry_step_units = 1.4" in printed


def test_missing_run_fails(tmp_path):
    print("checking that a missing run fails")
    waves = make_runs()
    write_runs(tmp_path, waves)
    os.remove(tmp_path / kick_post.RUNS[(0, 0)])
    assert kick_post.main(["kick_post", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    print("checking that a garbled run fails")
    write_runs(tmp_path, make_runs())
    (tmp_path / kick_post.RUNS[(128, 0)]).write_text(" time v(ring)\n0 1\nnot numbers\n")
    assert kick_post.main(["kick_post", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    print("checking that a run without a node fails")
    waves = make_runs()
    write_runs(tmp_path, waves)
    path = tmp_path / kick_post.RUNS[(127, 1)]
    names = [name for name in kick_post.COLUMNS if name != "v(xdco.n3)"]
    data = np.column_stack([waves[(127, 1)][name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments=" ")
    with pytest.raises(kick_post.WaveError, match="missing columns"):
        kick_post.load_wave(str(path))
