# PLL deck writer

import dataclasses
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model.ring import FINE_K_CELL

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "benches" / "vmc_cosim.sv"
GROUPS = 63
REFERENCE_PERIOD = 20e-9
EDGE = 50e-12
SWITCHING_WINDOW = 200e-12
REFERENCE_CORNERS = 10e-12
BAND_TABLE = ROOT / "rtl" / "vmc_band_table.sv"

# d_cosim drives every output low from its start until the logic's first values arrive one delay later. With
# 300 ps the enables and every high control line fell for that long, and the bias and the header gate took tens
# of nanoseconds to recover. A 1 ps delay and 10 ps bridge edges keep the gap to a few picoseconds. The
# clock-to-output time that the delay stood for moves the time error by under a femtosecond.
LOGIC_DELAY = 1e-12
BRIDGE_EDGE = 10e-12

# d_cosim's outputs read 0 in the operating point and until its first values arrive, so a latch on each output
# holds the preset level until then. The latches open a few logic delays after the start.
HOLD_RELEASE = 10e-12

# Stand-in for the logic's output cell in front of each line driver's input
LOGIC_OUTPUT_RESISTANCE = 2000

# Logic modes of the wrapper
COLD, TRACK, HOLD = 0, 1, 2


@dataclasses.dataclass(frozen=True)
class Code:
    band: int
    x: int = 5
    y: int = 6
    fine_i: int = 2048
    fine_p: int = 64
    fine_k: int = 1
    n: int = 10

    def __post_init__(self):
        limits = {"band": 15, "x": 5, "y": 8, "fine_i": 8191, "fine_p": 127, "fine_k": 1, "n": 15}
        for name, top in limits.items():
            value = getattr(self, name)
            if not isinstance(value, int) or not 0 <= value <= top:
                raise ValueError(f"{name} = {value!r} is outside 0..{top}")

    @property
    def fine_units(self):
        return self.fine_i + self.fine_p + FINE_K_CELL * self.fine_k


def levels(code):
    """The level (0 or 1) of every control port of vmc_pll for one code."""
    found = {f"band{bit}": (code.band >> bit) & 1 for bit in range(4)}
    found |= {f"x{index}": int(index < code.x) for index in range(5)}
    found |= {f"y{index}": int(index < code.y) for index in range(8)}
    found |= {f"fib{bit}": (code.fine_i >> bit) & 1 for bit in range(7)}
    found |= {f"fit{group}": int(group < code.fine_i >> 7) for group in range(GROUPS)}
    found |= {f"fp{bit}": (code.fine_p >> bit) & 1 for bit in range(7)}
    found |= {"fk": code.fine_k}
    found |= {f"n{bit}": (code.n >> bit) & 1 for bit in range(4)}
    return found


def pll_ports():
    text = (ROOT / "spice" / "vmc_pll.spice").read_text()
    match = re.search(r"(?m)^\.subckt vmc_pll (.*)$", text)
    if not match:
        raise RuntimeError("spice/vmc_pll.spice has no .subckt vmc_pll line")
    return match[1].split()


def control_ports():
    fixed = ["ref", "early", "div", "clk_out", "vdd", "vss", "en_bias", "en_ring"]
    ports = pll_ports()
    if ports[:len(fixed)] != fixed:
        raise RuntimeError(f"vmc_pll ports begin {ports[:len(fixed)]}, expected {fixed}")
    return ports[len(fixed):]


def includes(header, netlist):
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / "spice" / name}.spice"' for name in ("vmc_dco", "vmc_bbpd", "vmc_pll")]
    return lines


def reference_source(delay, resistance=100, corners=None):
    """A 50 MHz reference through a source resistance and a kit buffer, as the pin would see it.

    With corners (a spacing, s), the rising edge is written as a piecewise-linear source with a corner at every
    spacing from the edge's start to the end of the switching window, which keeps the time step that fine
    there in a run that otherwise takes long steps.
    """
    high = REFERENCE_PERIOD / 2 - EDGE
    if corners is None:
        source = f"vref ref_source 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {REFERENCE_PERIOD:.6e})"
    else:
        times = np.arange(0, SWITCHING_WINDOW + corners / 2, corners)
        points = [f"{time:.4e} {{vdd*{min(1.0, time / EDGE):.3f}}}" for time in times]
        points += [f"{REFERENCE_PERIOD / 2:.6e} {{vdd}}", f"{REFERENCE_PERIOD / 2 + EDGE:.6e} 0", f"{REFERENCE_PERIOD:.6e} 0"]
        source = f"vref ref_source 0 pwl({' '.join(points)} r=0 td={delay:.6e})"
    return [source, f"rref ref_source ref_in {resistance}", "xrefbuf ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2"]


@dataclasses.dataclass
class Run:
    log: str
    cpu_seconds: float
    timepoints: int | None
    analysis_seconds: float | None


def run_ngspice(deck_path, log_path):
    """Run one deck in batch mode with one thread; a non-zero exit or an error line raises."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    init = Path(deck_path).parent / ".spiceinit"
    init.write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    # Reap this child alone, so two runs side by side each get their own CPU time
    with open(log_path, "w") as log:
        child = subprocess.Popen(["ngspice", "-b", Path(deck_path).name], cwd=Path(deck_path).parent, stdout=log,
                                 stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime

    text = Path(log_path).read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "aborted" in line]
    if child.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck_path}: {(errors or ['exit code %d' % child.returncode])[0]}")
    points = re.search(r"Transient timepoints = *([0-9]+)", text)
    analysis = re.search(r"Total analysis time \(seconds\) = *([0-9.]+)", text)
    return Run(text, cpu, int(points[1]) if points else None, float(analysis[1]) if analysis else None)


# Logic in the loop

OUTPUT_BITS = 102


def output_names():
    """dout bit positions of the logic wrapper, as control port names."""
    names = [f"band{bit}" for bit in range(4)] + [f"x{index}" for index in range(5)] + [f"y{index}" for index in range(8)]
    names += [f"fib{bit}" for bit in range(7)] + [f"fit{group}" for group in range(GROUPS)] + [f"fp{bit}" for bit in range(7)]
    names += ["fk", "locked"] + [f"n{bit}" for bit in range(4)] + ["en_bias", "en_ring"]
    if len(names) != OUTPUT_BITS:
        raise RuntimeError(f"the output map has {len(names)} bits, not {OUTPUT_BITS}")
    return names


def wrapper_interface():
    """Number of d_cosim inputs of the wrapper (3 without clk_div, 4 with it) and whether it takes MODE."""
    text = WRAPPER.read_text()
    match = re.search(r"input\s+logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*din\b", text)
    if not match or int(match[1]) + 1 not in (3, 4):
        raise RuntimeError(f"{WRAPPER.name}: no din[2:0] or din[3:0] input")
    mode = re.search(r"parameter\b[^;,)]*\bMODE\b", text) is not None
    return int(match[1]) + 1, mode


def logic_sources():
    """The RTL files in an order Icarus accepts: packages first, then the modules, then the wrapper."""
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise RuntimeError("no SystemVerilog files in rtl/")
    packages = [path for path in files if re.search(r"(?m)^\s*package\b", path.read_text())]
    return packages + [path for path in files if path not in packages] + [WRAPPER]


def compile_logic(folder, code, gear=3, mode=TRACK):
    """Build the logic with the preset codes as its reset values."""
    inputs, has_mode = wrapper_interface()
    thermometer = lambda count, width: format((1 << count) - 1, f"0{width}b")
    parameters = {"PRESET_BAND": code.band, "PRESET_X": f"5'b{thermometer(code.x, 5)}", "PRESET_Y": f"8'b{thermometer(code.y, 8)}",
                  "PRESET_FINE_I": code.fine_i, "PRESET_GEAR": gear, "PRESET_N": code.n}
    if has_mode:
        parameters["MODE"] = mode
    elif mode == COLD:
        raise RuntimeError(f"{WRAPPER.name} has no MODE parameter, so it cannot start cold")
    else:
        parameters["HOLD"] = int(mode == HOLD)
    command = ["iverilog", "-g2012", "-o", "logic.vvp", "-s", "vmc_cosim"]
    command += [f"-Pvmc_cosim.{name}={value}" for name, value in parameters.items()]
    done = subprocess.run(command + [str(path) for path in logic_sources()], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not (Path(folder) / "logic.vvp").exists():
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return "logic.vvp"


def band_scale(band):
    """The band's entry of the logic's reset band scale table (fine units per 1/1024 of the period)."""
    match = re.search(r"BAND_SCALE\s*=\s*\{([^}]*)\}", BAND_TABLE.read_text())
    values = re.findall(r"8'd(\d+)", match[1]) if match else []
    if len(values) != 16:
        raise RuntimeError(f"{BAND_TABLE.name}: no BAND_SCALE of 16 entries")
    return int(values[15 - band])


def preset_levels(code):
    """Level of every dout bit while the logic holds its preset, enables on."""
    return levels(code) | {"locked": 0, "en_bias": 1, "en_ring": 1}


def logic_lines(vvp, code, reset_release, divider="div"):
    """The logic through d_cosim, its inputs through bridges, its outputs as logic-level nets a0 to a101.

    Each output passes a latch whose initial state is its preset level, so the line drivers see the preset
    in the operating point. An unknown output bit shows its preset level rather than half supply, so two bridge
    models are used and no switch is added. With four inputs the divider reaches the logic's clk_div through
    its own bridge.
    """
    names = output_names()
    preset = preset_levels(code)
    inputs, _ = wrapper_interface()
    sources = ["early", "rst_source", "ref"] if inputs == 3 else [divider, "early", "rst_source", "ref"]
    ports = " ".join(f"din{bit}" for bit in reversed(range(inputs)))
    outputs = " ".join(f"d{bit}" for bit in reversed(range(OUTPUT_BITS)))
    edges = f"t_rise={BRIDGE_EDGE:.3e} t_fall={BRIDGE_EDGE:.3e}"
    lines = [f"vrst rst_source 0 pwl(0 0 {reset_release:.6e} 0 {reset_release + EDGE:.6e} {{vdd}})",
             ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
             f".model from_logic_low dac_bridge out_low=0 out_high={{vdd}} out_undef=0 input_load=1f {edges}",
             f".model from_logic_high dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd}} input_load=1f {edges}",
             f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={LOGIC_DELAY:.3e}',
             f"ainputs [{' '.join(sources)}] [{ports}] to_logic",
             f"alogic [{ports}] [{outputs}] logic"]

    # Hold each output at its preset level until the logic's first values
    delays = " ".join(f"{name}={LOGIC_DELAY:.3e}" for name in ("data_delay", "enable_delay", "set_delay", "reset_delay",
                                                             "rise_delay", "fall_delay"))
    lines += [f"vhold hold_source 0 pwl(0 0 {HOLD_RELEASE:.3e} 0 {HOLD_RELEASE + BRIDGE_EDGE:.3e} {{vdd}})",
              "ahold [hold_source] [hold_open] to_logic",
              f".model preset_low d_dlatch ({delays} ic=0)",
              f".model preset_high d_dlatch ({delays} ic=1)"]
    for bit, name in enumerate(names):
        lines.append(f"alatch{bit} d{bit} hold_open NULL NULL q{bit} NULL preset_{'high' if preset[name] else 'low'}")

    # Bridge each output at its preset level
    for level, suffix in ((0, "low"), (1, "high")):
        bits = [bit for bit, name in enumerate(names) if preset[name] == level]
        digital = " ".join(f"q{bit}" for bit in bits)
        analog = " ".join(f"a{bit}" for bit in bits)
        lines.append(f"aoutputs_{suffix} [{digital}] [{analog}] from_logic_{suffix}")
    return lines


def behavioural_deck(header, netlist, vvp, code, fit, reference_delay, div_delay, stop, wrdata, max_step, options=""):
    """The settling run: the ring and divider follow the law fitted at this corner, the detector and logic are real.

    fit holds period (the ring period at the preset code), unit (the period's share per fine unit) and units (the
    preset's fine units). The ring's phase is the reference count plus an integrated deviation, so ngspice never
    integrates a large phase with its relative tolerance. The output clock is not simulated: its edges are the
    whole cycles of the phase, which is linear between code changes.
    """
    names = output_names()
    hold = reference_delay - 1e-9
    weights = {f"fib{bit}": 2 ** bit for bit in range(7)} | {f"fit{group}": 128 for group in range(GROUPS)}
    weights |= {f"fp{bit}": 2 ** bit for bit in range(7)} | {"fk": FINE_K_CELL}
    units = " + ".join(f"{weight}*v(a{names.index(name)})" for name, weight in weights.items())
    nominal = 1 / fit["period"]
    lines = ["settling run, behavioural ring and divider", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT / "spice" / "vmc_bbpd.spice"}"', "vdd vdd 0 {vdd}",
             *reference_source(reference_delay, corners=REFERENCE_CORNERS),
             *logic_lines(vvp, code, reference_delay - 2e-9),
             f".param nominal={nominal:.12e} unit={fit['unit']:.9e} preset={fit['units']:.6f} ratio={code.n}",
             f"bunits units 0 v = ({units}) / {{vdd}}",
             "* Integrate the frequency deviation in cycles",
             "* Hold the integrator until the logic's outputs have left their power-up state",
             f"bdeviation 0 deviation i = time > {hold:.3e} ? nominal / (1 + unit * (v(units) - preset)) - nominal : 0",
             "cdeviation deviation 0 1",
             "rdeviation deviation 0 1e12",
             f"bphase phase 0 v = nominal * (time - {div_delay:.9e}) + v(deviation)",
             "* Shape the divider with edges like the TSPC divider's",
             "bdivider div_source 0 v = {vdd} / 2 * (1 + tanh(150 * sin(2 * pi * v(phase) / ratio)))",
             "rdivider div_source div 100",
             "xdetector ref div early vdd 0 vmc_bbpd",
             "cearly early 0 5f",
             ".ic v(deviation)=0",
             *([f".options {options}"] if options else []),
             f".tran 10p {stop:.6e} 0 {max_step:.3e}",
             ".control", "run", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {wrdata} v(div) v(ref) v(deviation) v(a{names.index('locked')}) v(early)",
             "rusage all",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_start(vring=None, gate=None):
    """One edge in flight on the ring, its high nodes at the running vring when it is known.

    With every ring node set the ring runs at its own frequency within a cycle. High nodes at vdd sit above
    the running vring and draw on the header's decoupling at the start. The header's filtered gate settles
    over about 20 us, so it starts at its running level when a run at this code has measured it.
    """
    high = f"{vring:.4f}" if vring else "{vdd}"
    supply = f"v(xpll.vring)={high} " if vring else ""
    if gate:
        supply += f"v(xpll.xheader.gate)={gate:.6f} "
    return f"{supply}v(xpll.ring)=0 v(xpll.xdco.n1)={high} v(xpll.xdco.n2)=0 v(xpll.xdco.n3)={high} v(xpll.xdco.n4)=0"


def driver_start(levels, prefix="xpll"):
    """Initial conditions on each of the core's line drivers, consistent with its line's level.

    d_cosim's outputs read 0 in the operating point, so without these the drivers of high lines start from
    an inner node that turns their lines low, and the enable lines dip for tens of picoseconds. The header
    gate then takes about 20 ns to recover.
    """
    path = f"{prefix}." if prefix else ""
    state = []
    for name, level in levels.items():
        state.append(f"v({path}xlines.x{name}.mid)={'0' if level else '{vdd}'} v({path}{name}_line)={'{vdd}' if level else 0}")
    return " ".join(state)


def divider_start(prefix="xpll.xdivider"):
    """A consistent state of the divider's flops with its clock high, as the ring start leaves it.

    Each TSPC flop holds y and q with keepers, so with the clock still the operating point has two solutions
    a flop and gmin stepping wanders between them. The flops clocked by the input hold x high, y low and q low;
    the half-step flop, clocked by the inverted input, is transparent with y precharged.
    """
    state = []
    for flop, q in (("xcount0", "c0"), ("xcount1", "c1"), ("xcount2", "c2"), ("xretime", "r"), ("xterminal", "tc")):
        state.append(f"v({prefix}.{flop}.x)={{vdd}} v({prefix}.{flop}.y)=0 v({prefix}.{q})=0")
    state.append(f"v({prefix}.xhalf.x)={{vdd}} v({prefix}.xhalf.y)={{vdd}} v({prefix}.f)=0")
    return " ".join(state)


def transistor_deck(header, netlist, vvp, code, reference_delay, reset_release, stop, wrdata, vring, step=10e-12,
                    options="", gate=None):
    """Every analog block as transistors, every control line through the core's own driver.

    With vvp, the logic drives every driver's input through d_cosim and a resistor for its output cell, the
    enables included; with vvp None, each input is tied to its preset level through the same resistor, which
    holds the code for an open-loop run without the logic.
    The operating point starts from the preset code on every control line and with both enables high, so the
    bias and the header gate begin settled rather than from power-up.
    """
    names = output_names()
    nets = {name: f"c_{name}" for name in names if name != "locked"}
    preset = preset_levels(code)
    start = " ".join(f"v({nets[name]})={{{'vdd' if preset[name] else 0}}}" for name in nets)
    if vvp:
        logic = logic_lines(vvp, code, reset_release)
        inputs = {name: f"a{bit}" for bit, name in enumerate(names)}
        probes = f"v(a{names.index('locked')})"
    else:
        logic = []
        inputs = {name: "high" if preset[name] else "0" for name in nets}
        probes = ""
    outputs = [f"r_{name} {inputs[name]} {nets[name]} {LOGIC_OUTPUT_RESISTANCE:g}" for name in names if name in nets]
    ports = ["ref", "early", "div", "clk_out", "vdd", "0", nets["en_bias"], nets["en_ring"]] + [nets[port] for port in control_ports()]
    lines = ["transistor loop" if vvp else "transistor ring, codes held", *includes(header, netlist), "vdd vdd 0 {vdd}", "vhigh high 0 {vdd}",
             *reference_source(reference_delay), *logic, *outputs,
             "xpll " + " ".join(ports) + " vmc_pll", "cload clk_out 0 100f", "cearly early 0 5f",
             "* Load div with the logic's clock pin", "xclock_pin div 0 0 vdd vdd clk_logic sky130_fd_sc_hd__clkbuf_1",
             *([f".options {options}"] if options else []),
             f".ic {ring_start(vring, gate)} {start}", f".ic {divider_start()}",
             f".ic {driver_start({name: preset[name] for name in nets})}", f".tran {step:.3e} {stop:.6e}",
             ".control", "run", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {wrdata} v(clk_out) v(div) v(ref) v(early) i(vdd) v(xpll.vring) v(xpll.xheader.gate) {probes}",
             "rusage all",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"
