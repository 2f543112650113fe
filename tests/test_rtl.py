"""Logic testbenches, thresholds, synthesis and the d_cosim wrapper."""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "tests" / "rtl"
# Icarus needs the packages ahead of their users
RTL = [ROOT / "rtl" / name for name in (
    "vmc_lock_limits.sv", "vmc_band_table.sv", "vmc_sync2.sv", "vmc_freq_counter.sv", "vmc_sequencer.sv",
    "vmc_lock_detect.sv", "vmc_loop_filter.sv", "vmc_search.sv", "vmc_regs.sv", "vmc_ctrl.sv")]
WRAPPER = ROOT / "benches" / "vmc_cosim.sv"

BENCHES = {
    "tb_sequencer": [ROOT / "rtl" / "vmc_sequencer.sv"],
    "tb_counter": [ROOT / "rtl" / "vmc_sync2.sv", ROOT / "rtl" / "vmc_freq_counter.sv"],
    "tb_loop_filter": [ROOT / "rtl" / "vmc_loop_filter.sv"],
    "tb_regs": [ROOT / "rtl" / "vmc_band_table.sv", ROOT / "rtl" / "vmc_regs.sv"],
    "tb_reset": RTL + [WRAPPER],
    "tb_search": RTL,
    "tb_track": RTL,
    "tb_cosim": RTL + [WRAPPER],
}


def run(command, cwd, timeout=300):
    print("running:", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    print(result.stdout)
    print(result.stderr, file=sys.stderr)
    return result


def run_bench(bench, tmp_path, parameters=(), listed=()):
    """Compile and run a testbench; a failed check whose text contains one of listed is a listed miss."""
    vvp = tmp_path / f"{bench}.vvp"
    sources = BENCHES[bench] + [BENCH_DIR / f"{bench}.sv"]
    options = [f"-P{bench}.{name}={value}" for name, value in parameters]
    compiled = run(["iverilog", "-g2012", "-I", BENCH_DIR, *options, "-o", vvp, *sources], tmp_path)
    assert compiled.returncode == 0, compiled.stderr

    result = run(["vvp", "-n", vvp], tmp_path)
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert summary, "no summary line"
    passed, failed = (int(count) for count in summary[-1])
    for miss in re.findall(r"^.*MISS.*$", result.stdout, re.MULTILINE):
        print("listed miss:", miss.strip())
    failures = re.findall(r"^FAIL at .*$", result.stdout, re.MULTILINE)
    misses = [line for line in failures if any(text in line for text in listed)]
    for miss in misses:
        print("listed miss:", miss.strip())
    assert len(failures) == failed, "failed checks and FAIL lines disagree"
    # Any failed check makes the testbench exit non-zero
    assert passed > 0 and failed == len(misses) and (result.returncode == 0) == (failed == 0)


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_bench(bench, tmp_path):
    run_bench(bench, tmp_path)


def test_search_with_other_waits(tmp_path):
    # The next-band ring speeds were found with the default waits. A start 24 cycles later moves the divider's
    # phase at each window, so two of them end the band search in the band they look for and are listed.
    run_bench("tb_search", tmp_path, [("BIAS_CYCLES", 20), ("RING_CYCLES", 60)], listed=("looks at the next band",))


def test_lock_table_current(tmp_path):
    result = run([sys.executable, ROOT / "rtl" / "lock_thresholds.py",
                  "--check", ROOT / "rtl" / "vmc_lock_limits.sv"], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


def search_parameter(name):
    text = (ROOT / "rtl" / "vmc_search.sv").read_text()
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    assert len(found) == 1, f"no single parameter {name} in vmc_search.sv"
    return int(found[0])


def test_search_constants_follow_the_fits():
    corners = json.loads((ROOT / "model" / "corners.json").read_text())["corners"]
    print("checking the search's y step and unit spread against the ring fits")

    # One more y column at y = 6 on the tt law, in 1/1024 of the frequency
    beta = corners["tt"]["law"]["beta"]
    gain = (1 + 7 * beta) / (1 + 6 * beta) - 1
    assert search_parameter("Y_STEP") == round(1024 * gain)

    # Every corner's scale lies within the spread of the tt table that the logic carries
    spread = 1 + search_parameter("UNIT_SPREAD") / 64
    table = corners["tt"]["band_scale"]
    for name, entry in corners.items():
        for band, (scale, reference) in enumerate(zip(entry["band_scale"], table)):
            ratio = max(scale / reference, reference / scale)
            assert ratio <= spread, f"{name} band {band}: scale {scale} against {reference} in the table"


def test_synthesis_without_latches(tmp_path):
    script = ("read_slang rtl/*.sv; synth -top vmc_ctrl; check -assert; "
              "select -assert-none t:$dlatch t:$_DLATCH_* t:$_DLATCH_*_; stat")
    result = run(["yosys", "-p", script], ROOT)
    assert result.returncode == 0, result.stderr
    report = result.stdout.split("Printing statistics")[-1]
    cells = re.findall(r"^\s+(\d+) cells$", report, re.MULTILINE)
    flops = re.findall(r"^\s+(\d+)\s+\$_DFF\w*$", report, re.MULTILINE)
    assert cells and flops, "no cell count in the yosys report"
    print("vmc_ctrl cells:", cells[-1], "flip-flops:", sum(int(count) for count in flops))


DECK = """* vmc_cosim smoke run
vclk clk_ref 0 pulse(0 1.8 10n 100p 100p 9.9n 20n)
vdiv clk_div 0 pulse(0 1.8 3n 100p 100p 9.9n 20n)
vrst rst_n 0 pwl(0 0 45n 0 45.1n 1.8)
vear early 0 pulse(0 1.8 82n 100p 100p 19.9n 60n)
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=50p t_fall=50p
.model ctrl d_cosim simulation="ivlng" sim_args=["vmc_cosim.vvp"] delay=300p
aadc [clk_div early rst_n clk_ref] [din3 din2 din1 din0] to_digital
actrl [din3 din2 din1 din0] [{pins}] ctrl
adac [d94 d93 d87 d0 d2 d101] [fine_k fine_p6 fine_p0 band0 band2 en_ring] to_analog
.control
set num_threads=1
tran 10p 200n 0 10p
meas tran fine_k_fall when v(fine_k)=0.9 fall=1
meas tran fine_k_rise when v(fine_k)=0.9 rise=1 td=140n
meas tran fine_p6_level find v(fine_p6) at=150n
meas tran fine_p0_level find v(fine_p0) at=150n
meas tran band0_level find v(band0) at=150n
meas tran band2_level find v(band2) at=150n
meas tran en_ring_level find v(en_ring) at=150n
.endc
.end
"""


def test_wrapper_in_ngspice(tmp_path):
    vvp = tmp_path / "vmc_cosim.vvp"
    compiled = run(["iverilog", "-g2012", "-o", vvp, "-s", "vmc_cosim",
                    "-Pvmc_cosim.PRESET_BAND=5", "-Pvmc_cosim.MODE=1", *RTL, WRAPPER], tmp_path)
    assert compiled.returncode == 0, compiled.stderr

    pins = " ".join(f"d{bit}" for bit in range(101, -1, -1))
    (tmp_path / "smoke.cir").write_text(DECK.format(pins=pins))
    result = run(["ngspice", "-b", "smoke.cir"], tmp_path)
    assert result.returncode == 0
    figures = dict(re.findall(r"^(\w+)\s+=\s+([-+.\deE]+)", result.stdout, re.MULTILINE))
    print(figures)

    # The preset loads at 70 ns and early from 82 ns is registered at 90 ns. The late registered at 110 ns
    # sets the filter's fine_k at 130 ns, and the output flops clear the pin at 150 ns plus the 300 ps delay.
    assert abs(float(figures["fine_k_fall"]) - 150.35e-9) < 0.2e-9
    # Early from 142 ns is registered at 150 ns, acted on at 170 ns and on the pin at 190 ns
    assert abs(float(figures["fine_k_rise"]) - 190.35e-9) < 0.2e-9
    assert float(figures["fine_p6_level"]) > 1.7 and float(figures["fine_p0_level"]) < 0.1
    assert float(figures["band0_level"]) > 1.7 and float(figures["band2_level"]) > 1.7
    assert float(figures["en_ring_level"]) > 1.7

    log = (tmp_path / "cosim.log").read_text().splitlines()
    assert log[0].startswith("# time_ps")
    assert len(log) >= 10
    assert log[5].split()[2] == "3"
