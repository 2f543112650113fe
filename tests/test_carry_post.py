"""Dynamic carry post-processing tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import carry_post  # noqa: E402

VDD = 1.8
PERIOD = 1.99e-9
UNIT_STEP = 0.06e-12
STEP = 10e-12
FIRST = 12e-9
SPACE = 3.0625 * PERIOD
BUFFER = 60e-12
LAG = 0.5e-9


def bits_of(code):
    binary = {line: VDD * ((code >> index) & 1) for index, line in enumerate(carry_post.BINARY)}
    groups = {line: VDD * (index < code // 128) for index, line in enumerate(carry_post.GROUPS)}
    return binary | groups


def line_wave(time, levels, edges, rise, fall, delay=50e-12):
    """A line that moves to each level after its edge with its own time constant for each direction."""
    value = np.full_like(time, levels[0])
    for index, edge in enumerate(edges):
        start = edge + delay
        after = time > start
        old = value[np.searchsorted(time, start) - 1]
        new = levels[index + 1]
        tau = rise if new > old else fall
        value[after] = new + (old - new) * np.exp(-(time[after] - start) / tau)
    return value


def input_wave(time, levels, edges):
    value = np.full_like(time, levels[0])
    for index, edge in enumerate(edges):
        value = value + (levels[index + 1] - levels[index]) * 0.5 * (1 + np.tanh((time - edge) / 45e-12))
    return value


def make_run(name, up_shift=(0.0,), down_shift=(0.0,), steps=4, rise=0.2e-9, fall=0.1e-9, stop=None):
    """One run of the bench with known losses.

    After each step the ring runs off its new frequency for LAG, by the share that makes the given time
    shift, in ps, cycling through up_shift for the steps up and down_shift for the steps back.
    """
    _, codes, carry_lines, toggle_lines = carry_post.RUNS[name]
    moments = FIRST + SPACE * np.arange(steps)
    toggles = FIRST + SPACE * np.array([steps, steps + 1]) if toggle_lines else np.array([])
    stop = stop or (moments[-1] + 2 * SPACE if toggle_lines else moments[-1] + SPACE)
    time = np.arange(0.0, stop, STEP)

    # build the ring's phase from its frequency steps
    periods = {codes[0]: PERIOD, codes[1]: PERIOD + UNIT_STEP}
    phase = time / PERIOD
    for index, moment in enumerate(moments):
        old, new = codes[index % 2], codes[(index + 1) % 2]
        change = 1 / periods[new] - 1 / periods[old]
        phase = phase + change * np.clip(time - moment, 0, None)
        shifts = up_shift if index % 2 == 0 else down_shift
        shift = shifts[(index // 2) % len(shifts)] * 1e-12
        offset = -shift / periods[new] / LAG
        phase = phase + offset * np.clip(time - moment, 0, LAG)
    wave = {"time": time}
    wave[carry_post.CLOCK] = VDD / 2 * (1 + np.tanh(6 * np.sin(2 * np.pi * (phase - 0.1))))
    ahead = np.interp(time + BUFFER, time, phase)
    wave[carry_post.RING] = VDD / 2 * (1 - np.tanh(6 * np.sin(2 * np.pi * (ahead - 0.1))))

    # hold every line at its code, and move the stepped ones
    held = [bits_of(codes[index % 2]) for index in range(steps + 1)]
    for line in carry_post.BINARY + carry_post.GROUPS:
        levels = [code[line] for code in held]
        if line in carry_lines:
            wave[f"v({line})"] = line_wave(time, levels, moments, rise, fall)
            wave[f"v(in_{line})"] = input_wave(time, levels, moments)
        else:
            wave[f"v({line})"] = np.full_like(time, levels[0])
    for line in carry_post.PROPORTIONAL + ("fk",):
        start = VDD if line == "fp6" else 0.0
        levels = [start, VDD - start, start]
        if toggle_lines:
            wave[f"v({line})"] = line_wave(time, levels, toggles, rise, fall)
            wave[f"v(in_{line})"] = input_wave(time, levels, toggles)
        else:
            wave[f"v({line})"] = np.full_like(time, start)
            wave[f"v(in_{line})"] = np.full_like(time, start)
    if "v(in_fit31)" not in wave:
        wave["v(in_fit31)"] = np.zeros_like(time)
    return wave


def make_runs(**group):
    return {"group": make_run("group", **group), "major": make_run("major", up_shift=(0.5,), down_shift=(-0.25,))}


def write_runs(folder, waves):
    for name, wave in waves.items():
        names = list(carry_post.COLUMNS)
        data = np.column_stack([wave[column] for column in names])
        np.savetxt(os.path.join(folder, carry_post.RUNS[name][0]), data, header=" ".join(names), comments=" ")


def test_known_losses():
    print("checking a 3 ps gain at the steps up and a 5 ps loss at the steps back")
    figures, _ = carry_post.analyse(make_runs(up_shift=(-3.0,), down_shift=(5.0,)))
    assert abs(figures["loss_group_up_ps"] + 3.0) < 0.05
    assert abs(figures["loss_group_down_ps"] - 5.0) < 0.05
    assert abs(figures["loss_major_up_ps"] - 0.5) < 0.05
    assert abs(figures["loss_major_down_ps"] + 0.25) < 0.05
    assert abs(figures["carry_loss_ps"] - 5.0) < 0.05
    assert abs(figures["carry_step_group_ps"] - UNIT_STEP * 1e12) < 0.005
    assert abs(figures["period_ps"] - PERIOD * 1e12) < 0.01


def test_twice_the_shift_reads_twice_the_loss():
    print("checking that twice the lag reads twice the loss")
    figures, _ = carry_post.analyse(make_runs(up_shift=(-6.0,), down_shift=(10.0,)))
    assert abs(figures["loss_group_up_ps"] + 6.0) < 0.05
    assert abs(figures["loss_group_down_ps"] - 10.0) < 0.05


def test_no_lag_reads_no_loss():
    print("checking that a ring switching at the input edge loses nothing")
    figures, _ = carry_post.analyse(make_runs())
    assert abs(figures["loss_group_up_ps"]) < 0.02
    assert abs(figures["loss_group_down_ps"]) < 0.02


def test_swapped_sign():
    print("checking that a ring running slow reads a positive loss")
    figures, _ = carry_post.analyse(make_runs(up_shift=(3.0,), down_shift=(-5.0,)))
    assert abs(figures["loss_group_up_ps"] - 3.0) < 0.05
    assert abs(figures["loss_group_down_ps"] + 5.0) < 0.05


@pytest.mark.parametrize("shifts", [(-2.0, -4.0), (-4.0, -2.0), (4.0, -2.0), (-2.0, 4.0)])
def test_worst_step_in_both_orders(shifts):
    print(f"checking that the worst of {shifts} is picked with its sign")
    figures, _ = carry_post.analyse(make_runs(up_shift=shifts))
    worst = max(shifts, key=abs)
    assert abs(figures["loss_group_up_ps"] - worst) < 0.05
    assert abs(figures["carry_loss_ps"] - abs(worst)) < 0.05


@pytest.mark.parametrize("larger", ["group", "major"])
def test_worst_run_in_both_orders(larger):
    print(f"checking that carry_loss_ps follows the {larger} run")
    waves = {"group": make_run("group", up_shift=(1.0,)), "major": make_run("major", up_shift=(1.0,))}
    waves[larger] = make_run(larger, down_shift=(-7.0,))
    figures, _ = carry_post.analyse(waves)
    assert abs(figures["carry_loss_ps"] - 7.0) < 0.05
    assert abs(figures[f"loss_{larger}_down_ps"] + 7.0) < 0.05


def test_settling_known_answer():
    print("checking 90 % times of 50 ps plus 2.3 time constants, rising and falling apart")
    figures, _ = carry_post.analyse(make_runs())
    rise = (50e-12 + 0.2e-9 * np.log(10)) * 1e9
    fall = (50e-12 + 0.1e-9 * np.log(10)) * 1e9
    for kind in carry_post.KINDS:
        assert abs(figures[f"settle_{kind}_rise_ns"] - rise) < 0.01
        assert abs(figures[f"settle_{kind}_fall_ns"] - fall) < 0.01
    assert abs(figures["settle_ns"] - rise) < 0.01


def test_slow_fall_is_the_worst():
    print("checking that a slow fall sets settle_ns")
    waves = {"group": make_run("group", rise=0.08e-9, fall=0.2e-9), "major": make_run("major")}
    figures, _ = carry_post.analyse(waves)
    assert abs(figures["settle_ns"] - (50e-12 + 0.2e-9 * np.log(10)) * 1e9) < 0.01
    assert figures["settle_group_fall_ns"] > 2 * figures["settle_group_rise_ns"]


def test_swapped_runs_fail():
    print("checking that a run holding the other carry is refused")
    waves = make_runs()
    waves["group"], waves["major"] = waves["major"], waves["group"]
    with pytest.raises(carry_post.WaveError):
        carry_post.analyse(waves)


def test_too_few_edges_fail():
    print("checking that a run cut short after its last step is refused")
    waves = make_runs()
    waves["major"] = make_run("major", stop=FIRST + 3 * SPACE + 2.5e-9)
    with pytest.raises(carry_post.WaveError, match="edges"):
        carry_post.analyse(waves)


def test_stuck_line_fails():
    print("checking that a line that never moves is refused")
    waves = make_runs()
    waves["major"]["v(fib6)"] = np.full_like(waves["major"]["time"], 0.0)
    with pytest.raises(carry_post.WaveError):
        carry_post.analyse(waves)


def test_missing_file_fails(tmp_path, capsys):
    print("checking that a missing run fails the bench")
    write_runs(tmp_path, {"group": make_run("group")})
    assert carry_post.main(["carry_post", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path, capsys):
    print("checking that a garbled line fails the bench")
    write_runs(tmp_path, make_runs())
    path = tmp_path / carry_post.RUNS["major"][0]
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:40] + " x" + lines[500][40:]
    path.write_text("\n".join(lines) + "\n")
    assert carry_post.main(["carry_post", str(tmp_path)]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    print("checking the printed figures of a written run")
    write_runs(tmp_path, make_runs(up_shift=(-3.0,), down_shift=(5.0,)))
    assert carry_post.main(["carry_post", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "carry_loss_ps = 5.0" in out
    assert "settle_group_rise_ns = " in out
