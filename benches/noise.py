# Noise estimate bench

import dataclasses
import json
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import plldeck  # noqa: E402
from model import noise, waveform  # noqa: E402

ROOT = plldeck.ROOT
RING_NODES = ["ring", "xdco.n1", "xdco.n2", "xdco.n3", "xdco.n4"]
KICKED_STAGE = 2
KICKED_NODE = "xdco.n3"
STEP = 20e-12
WARM_UP = 14e-9
PRE_RUN_CYCLES = 4
FIRST_KICK = 1
RING_PHASES = 20
PHASE_STRIDE = 17
SUPPLY_PHASES = 4
SUPPLY_EVERY = 5
RING_CHARGE = 20e-15
SUPPLY_CHARGE = 100e-15
KICK_EDGE = 10e-12
RING_PAIR = 2
RING_GAP = 1.5
SUPPLY_PAIR = 3
SUPPLY_GAP = 3.0
RING_SETTLE = 1.0
SUPPLY_SETTLE = 2.5
EVEN_LIMIT = 0.1

# The fit's residual is the solver's own timing noise on the edges, which grows as the edges get faster, so it is
# bounded against the largest shift that it must resolve
RESIDUAL_SHARE = 0.01
BIAS_POINTS = 24
NOISE_SWEEP = "dec 5 1e3 1e10"
AC_PROBE = 1e8
VBP_TOLERANCE = 0.02
DETECTOR_STEP = 10e-12
DETECTOR_STOP = 26e-9
PROBE_RESISTANCE = 1e12
KIT_RESISTOR = "sky130_fd_pr__res_"
RESISTOR_NOTE = ("kit resistors: ngspice's .noise gives the body of a kit poly resistor no noise, so the rest of 4kT/R "
                 "of each one in the header and bias is added beside it as a noise current")
BODY_DRIVE = 1e-3
BODY_SWEEP = "dec 1 1e3 1e6"
BODY_FLATNESS = 0.01

# The estimate reads the stage's noise at offsets up to 1 GHz and at the carrier, so a substitute's share is
# judged up to there
SHARE_TOP = 1e9


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    return plldeck.run_ngspice(folder / "deck.sp", folder / "run.log").log


# Ring netlist pieces

def dco_ports():
    text = (ROOT / "spice" / "vmc_dco.spice").read_text()
    words = next(line for line in text.splitlines() if line.startswith(".subckt vmc_dco ")).split()
    if words[2:6] != ["vring", "vdd", "vss", "out"]:
        raise RuntimeError(f"vmc_dco ports begin {words[2:6]}")
    return words[6:]


def stage_nets(index):
    """The nets of stage index inside vmc_dco, input and output first."""
    text = (ROOT / "spice" / "vmc_dco.spice").read_text()
    match = re.search(rf"(?m)^X{index} (.*) vmc_stage$", text)
    if not match:
        raise RuntimeError(f"vmc_dco has no stage X{index}")
    return match[1].split()


def control_level(net, code):
    """The rail that a control net of vmc_dco sits at for one code: 'hi', '0', or the net itself for supplies."""
    if net in ("vring", "vdd"):
        return net
    if net == "vss":
        return "0"
    return "hi" if plldeck.levels(code)[net] else "0"


def ring_deck(settings, code, stop, kicks=()):
    """Bias, header, ring and output buffer, every control line from its rail through 100 ohm, as the osc bench."""
    ports = dco_ports()
    levels = plldeck.levels(code)
    lines = ["ring with charge kicks", f'.include "{settings["header"]}"', f'.include "{settings["netlist"]}"',
             f'.include "{ROOT / "spice" / "vmc_dco.spice"}"',
             "vdd vdd 0 {vdd}", "ven en_source 0 {vdd}", "ren en_source en 1k",
             "xbias vdd 0 en vbp vmc_bias", "xheader vdd 0 vbp en vring vmc_header",
             f"xdco vring vdd 0 ring {' '.join(ports)} vmc_dco",
             "xbuffer ring clk vdd 0 vmc_outbuf", "cload clk 0 120f"]
    for port in ports:
        lines += [f"v_{port} s_{port} 0 {'{vdd}' if levels[port] else 0}", f"r_{port} s_{port} {port} 100"]

    # Inject each kick as a triangle of current into its node
    for name, node in (("iring", KICKED_NODE), ("isupply", "vring")):
        chosen = [(time, charge) for time, charge, target in kicks if target == node]
        if chosen:
            points = ["0 0"]
            for time, charge in chosen:
                peak = charge / KICK_EDGE
                points += [f"{time:.6e} 0", f"{time + KICK_EDGE:.6e} {peak:.6e}", f"{time + 2 * KICK_EDGE:.6e} 0"]
            lines.append(f"{name} 0 {node} pwl({' '.join(points)})")

    saved = " ".join(f"v({node})" for node in RING_NODES + ["vring", "vbp"])
    lines += ["* Start the ring with one edge in flight",
              ".ic v(ring)=0 v(xdco.n1)={vdd} v(xdco.n2)=0 v(xdco.n3)={vdd} v(xdco.n4)=0",
              f".save {saved}", f".tran {STEP:.3e} {stop:.6e}", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata wave.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lanes(wave, start, levels):
    """Rising and falling edges of every ring node after start, at each node's own mid level."""
    found = {}
    for node in RING_NODES:
        for edge in ("rise", "fall"):
            times = noise.edge_times(wave["time"], wave[f"v({node})"], levels[node], edge)
            found[(node, edge)] = times[times > start]
    return found


# Impulse sensitivity

def schedule(reference, period):
    """Kick times, charges and nodes, each phase kicked once with each sign.

    Both kicks of a pair are whole cycles apart, so they share a phase, and the pairs step round the cycle by
    PHASE_STRIDE of RING_PHASES so that the gap to the next pair stays short. vring is kicked between them.
    """
    plan = []
    for index in range(RING_PHASES):
        plan.append((index * PHASE_STRIDE % RING_PHASES / RING_PHASES, RING_CHARGE, KICKED_NODE))
        if index % SUPPLY_EVERY == SUPPLY_EVERY - 1:
            plan.append(((index // SUPPLY_EVERY + 0.5) / SUPPLY_PHASES, SUPPLY_CHARGE, "vring"))

    # Place each pair at its phase after the gap, its opposite kick whole cycles later
    kicks, earliest = [], reference + FIRST_KICK * period
    for phase, charge, node in plan:
        pair, gap = (SUPPLY_PAIR, SUPPLY_GAP) if node == "vring" else (RING_PAIR, RING_GAP)
        time = reference + (math.ceil((earliest - reference) / period - phase) + phase) * period
        kicks += [(time, charge, node), (time + pair * period, -charge, node)]
        earliest = time + (pair + gap) * period
    return kicks


def isf_run(settings, code, folder):
    """Measure the kicked node's and vring's sensitivity in one transient, after a short run that finds the period."""

    # Find the period and the phase of the unkicked ring
    pre = folder / "isf_pre"
    run(pre, ring_deck(settings, code, WARM_UP + PRE_RUN_CYCLES * 2.4e-9))
    wave = waveform.read_wrdata(pre / "wave.txt", [f"v({node})" for node in RING_NODES])
    tail = wave["time"] > WARM_UP / 2
    level = 0.5 * (wave[f"v({KICKED_NODE})"][tail].max() + wave[f"v({KICKED_NODE})"][tail].min())
    rising = noise.edge_times(wave["time"], wave[f"v({KICKED_NODE})"], level, "rise")
    rising = rising[rising > WARM_UP - 4e-9]
    period = float(np.median(np.diff(rising)))
    reference = float(rising[-1])
    print(f"noise: ring at band {code.band} x {code.x} y {code.y} fine_i {code.fine_i} runs at {1e-6 / period:.2f} MHz "
          f"({period * 1e12:.1f} ps)", flush=True)

    # Kick it
    kicks = schedule(reference, period)
    stop = kicks[-1][0] + (SUPPLY_SETTLE + 1) * period
    ring_count = sum(node == KICKED_NODE for _, _, node in kicks)
    print(f"noise: {len(kicks)} kicks in one transient of {stop * 1e9:.0f} ns: {ring_count} of +-{RING_CHARGE * 1e15:.0f} fC "
          f"into the node driven by stage {KICKED_STAGE}, {len(kicks) - ring_count} of +-{SUPPLY_CHARGE * 1e15:.0f} fC into vring",
          flush=True)
    main = folder / "isf"
    run(main, ring_deck(settings, code, stop, kicks))
    wave = waveform.read_wrdata(main / "wave.txt", [f"v({node})" for node in RING_NODES + ["vring", "vbp"]])

    # Fit the shift each kick leaves
    times = np.array([time for time, _, _ in kicks])
    calm = (wave["time"] > WARM_UP / 2) & (wave["time"] < times[0])
    levels = {node: 0.5 * (wave[f"v({node})"][calm].max() + wave[f"v({node})"][calm].min()) for node in RING_NODES}
    edges = lanes(wave, WARM_UP - 2 * period, levels)
    settle = np.array([(SUPPLY_SETTLE if node == "vring" else RING_SETTLE) * period for _, _, node in kicks])
    shifts, residual = noise.kick_shifts(list(edges.values()), times, settle)
    phases = noise.kick_phases(edges[(KICKED_NODE, "rise")], times)

    # Keep the odd part of each pair
    # A kick's breakpoints shift the integration grid, which moves the ring by up to 0.1 ps whatever the kick's
    # sign at a 20 ps step. The odd part of a pair cancels that, and the even part bounds it with any nonlinearity.
    first = np.arange(0, len(kicks), 2)
    charges = np.array([charge for _, charge, _ in kicks])
    odd = (shifts[first] - shifts[first + 1]) / 2
    even = (shifts[first] + shifts[first + 1]) / 2
    sensitivity = odd / charges[first]
    apart = np.mod(phases[first + 1] - phases[first] + 0.5, 1) - 0.5
    pair_phases = np.mod(phases[first] + apart / 2, 1)
    on_ring = np.array([kicks[index][2] == KICKED_NODE for index in first])
    ring_isf = noise.ISF(pair_phases[on_ring], sensitivity[on_ring])
    supply_isf = noise.ISF(pair_phases[~on_ring], sensitivity[~on_ring], max_gap=0.3)
    spread = float(np.max(np.abs(apart)))
    largest = float(np.max(np.abs(odd[on_ring])))
    even_share = float(np.max(np.abs(even[on_ring]))) / largest
    print(f"noise: kick fit residual {residual * 1e15:.1f} fs rms, {residual / largest * 100:.2f} % of the largest shift "
          f"({largest * 1e12:.3f} ps); the kicks of a pair differ by at most {spread:.4f} cycle; "
          f"the even part of a ring pair is at most {even_share * 100:.1f} % of the largest shift", flush=True)
    if residual > RESIDUAL_SHARE * largest:
        raise RuntimeError(f"the kick fit leaves {residual * 1e15:.1f} fs rms, more than {RESIDUAL_SHARE * 100:g} % of the "
                           f"largest shift ({largest * 1e12:.3f} ps)")
    if even_share > EVEN_LIMIT:
        raise RuntimeError(f"the kicks' even part reaches {even_share * 100:.1f} % of the largest shift, so the kicks are "
                           "not small or the time step is too coarse")

    # Take the bias points over one unkicked cycle
    last = rising_before(edges[(KICKED_NODE, "rise")], times[0])
    bias_phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    bias_times = last - period + bias_phases * period
    bias = {node: np.interp(bias_times, wave["time"], wave[f"v({node})"]) for node in ("xdco.n2", "xdco.n3", "xdco.n4", "vring")}
    swing = float(wave[f"v({KICKED_NODE})"][calm].max() - wave[f"v({KICKED_NODE})"][calm].min())
    return {"period": period, "ring_isf": ring_isf, "supply_isf": supply_isf, "even_share": even_share,
            "residual": residual, "bias_phases": bias_phases, "bias": bias, "swing": swing,
            "vring": float(np.mean(wave["v(vring)"][calm])), "vbp": float(np.mean(wave["v(vbp)"][calm])),
            "kicks": [{"time_s": float(time), "charge_c": float(charge), "node": node, "phase": float(phase),
                       "shift_s": float(shift)} for (time, charge, node), phase, shift in zip(kicks, phases, shifts)]}


def rising_before(edges, time):
    earlier = edges[edges < time]
    if earlier.size < 2:
        raise RuntimeError("no whole unkicked cycle before the first kick")
    return float(earlier[-1])


# Device noise

def noise_deck(settings, title, lines, runs, extra=(), netlist=None):
    """A deck that runs .noise once for each setting of its sources and writes each spectrum as a binary raw file.

    The sparse solver is chosen because KLU breaks .noise.
    """
    netlist = netlist or settings["netlist"]
    body = [title, f'.include "{settings["header"]}"', f'.include "{netlist}"', *extra, ".option sparse",
            *lines, ".control", "set filetype=binary"]
    for index, (alters, command, after) in enumerate(runs):
        body += [f"alter {name} dc = {value:.6f}" for name, value in alters.items()]
        body += [command, "setplot previous", f"write noise{index}.raw", *after]
    body += [".endc", ".end"]
    return "\n".join(body) + "\n"


def read_parts(folder, index):
    path = folder / f"noise{index}.raw"
    vectors = noise.read_raw(path)
    parts = noise.noise_parts(vectors, str(path))
    path.unlink()
    return vectors, parts


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist, in lower case."""
    found, current = {}, None
    for line in text.lower().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[:1] == [".ends"]:
            current = None
        elif current and words:
            found[current][1].append(line)
    return found


# Resistor body noise

@dataclasses.dataclass(frozen=True)
class Resistor:
    """A kit resistor placed in a subcircuit."""
    cell: str
    name: str
    nodes: tuple
    model: str
    parameters: str

    @property
    def kind(self):
        return self.model, self.parameters


def statements(text):
    """(first line index, statement) of a netlist, continuation lines joined, comments and inline comments dropped."""
    found = []
    for index, line in enumerate(text.splitlines()):
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise RuntimeError(f"netlist line {index + 1} continues nothing")
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:].strip())
        else:
            found.append((index, line))
    return found


def kit_resistors(text):
    """Every kit resistor instance in the subcircuits of a netlist, with the line it starts on."""
    found, cell = [], None
    for index, line in statements(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            cell = words[1]
        elif words[0] == ".ends":
            cell = None
        elif words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if positional and positional[-1].startswith(KIT_RESISTOR):
                if cell is None or len(positional) != 4:
                    raise RuntimeError(f"netlist line {index + 1}: a kit resistor needs three nodes inside a subcircuit")
                parameters = " ".join(sorted(word for word in words[1:] if "=" in word))
                found.append((index, Resistor(cell, words[0], tuple(positional[:3]), positional[-1], parameters)))
    return found


def placed_cells(top_lines, text):
    """The subcircuits that the top-level lines place, directly or below."""
    cells = subcircuits("\n".join(line for _, line in statements(text)))
    placed, waiting = set(), [line.lower() for line in top_lines]
    while waiting:
        words = [word for word in waiting.pop().split() if "=" not in word]
        if words and words[0].startswith("x") and words[-1] in cells and words[-1] not in placed:
            placed.add(words[-1])
            waiting += cells[words[-1]][1]
    return placed


def refuse_resistors(top_lines, text, deck):
    """Raise if a deck places a kit resistor, whose body noise .noise would leave out."""
    placed = placed_cells(top_lines, text)
    inside = [resistor.name for _, resistor in kit_resistors(text) if resistor.cell in placed]
    if inside:
        raise RuntimeError(f"the {deck} deck places kit resistors ({', '.join(inside)}) without their body noise")


def body_noise(settings, resistors, folder):
    """Resistance, the kit's share of 4kT/R and the missing conductance of every kind of kit resistor, by kind.

    Each kind is placed alone, at BODY_DRIVE across it and its substrate at ground, and its short-circuit noise
    current is read through a zero-volt source.
    """
    kinds = sorted({resistor.kind for resistor in resistors})
    lines, runs = [], []
    for index, (model, parameters) in enumerate(kinds):
        lines += [f"vdrive{index} a{index} 0 dc {BODY_DRIVE:g} ac 1", f"xbody{index} a{index} b{index} 0 {model} {parameters}",
                  f"vshort{index} b{index} 0 0", f"hsense{index} s{index} 0 vshort{index} 1"]
        runs.append(({}, f"noise v(s{index}) vdrive{index} {BODY_SWEEP} 1", []))
    currents = ["op"] + [f"let current{index} = i(vshort{index})" for index in range(len(kinds))]
    currents += [f"echo current_{index} = $&current{index}" for index in range(len(kinds))]
    runs[-1] = (runs[-1][0], runs[-1][1], currents)
    log = run(folder, noise_deck(settings, "kit resistors alone", lines, runs))

    # Take the temperature that ngspice used
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if len(temperatures) != 1:
        raise RuntimeError(f"the resistor deck ran at temperatures {sorted(temperatures)}, not at one")
    celsius = temperatures.pop()

    # Compare each kind's noise with 4kT/R
    found = {}
    for index, kind in enumerate(kinds):
        match = re.search(rf"(?m)^current_{index} = (\S+)", log)
        if not match or not float(match[1]) > 0:
            raise RuntimeError(f"no current through {' '.join(kind)} at {BODY_DRIVE:g} V")
        resistance = BODY_DRIVE / float(match[1])
        vectors, _ = read_parts(folder, index)
        psd = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
        if psd.max() > psd.min() * (1 + BODY_FLATNESS):
            raise RuntimeError(f"the noise of {' '.join(kind)} is not white: {psd.min():.4g} to {psd.max():.4g} A^2/Hz")
        conductance, share = noise.missing_thermal_noise(resistance, float(np.mean(psd)), celsius)
        found[kind] = {"model": kind[0], "parameters": kind[1], "resistance_ohm": resistance, "kit_share": share,
                       "missing_siemens": conductance, "celsius": celsius}
    return found


def with_body_noise(text, resistors, kinds):
    """The netlist with a noise current beside every kit resistor whose kit model leaves part of its noise out.

    The current is the thermal noise of a resistor held across a zero-volt source and copied by a CCCS of gain 1,
    so it carries no DC and loads nothing.
    """
    lines = text.splitlines()
    for index, resistor in sorted(resistors, key=lambda item: -item[0]):
        conductance = kinds[resistor.kind]["missing_siemens"]
        if conductance <= 0:
            continue
        first, second = resistor.nodes[:2]
        tag = resistor.name[1:]
        if re.search(rf"(?i)\bbody_{tag}\b", text):
            raise RuntimeError(f"the netlist already uses the name body_{tag}")
        lines[index:index] = [f"* body noise of {resistor.name}, left out by the kit's .noise",
                              f"vbody_{tag} body_{tag} {first} 0", f"rbody_{tag} body_{tag} {first} {1 / conductance:.6e}",
                              f"fbody_{tag} {first} {second} vbody_{tag} 1"]
    return "\n".join(lines) + "\n"


def device_terminals(device, top_lines, netlist):
    """Drain and source nets, as the top level names them, of a kit MOS device named by its .noise path.

    The path is m.<instance>...<instance>.<model>, each instance a line of the level above, the last one a
    kit device whose first and third nodes are its drain and source. An inner net is named by its instances.
    """
    path = device.lower().split(".")
    if len(path) < 3 or path[0] != "m":
        raise noise.NoiseError(f"{device} is not a MOS device inside a subcircuit")
    cells = subcircuits(netlist)
    lines, nets, prefix = [line.lower() for line in top_lines], {}, ""
    for depth, instance in enumerate(path[1:-1]):
        line = next((line for line in lines if line.split()[:1] == [instance]), None)
        if line is None:
            raise noise.NoiseError(f"no instance {instance} on the way to {device}")
        words = [word for word in line.split()[1:] if "=" not in word]
        model, nodes = words[-1], [nets.get(node, node if node == "0" else prefix + node) for node in words[:-1]]
        if model not in cells:
            if depth != len(path) - 3 or len(nodes) != 4:
                raise noise.NoiseError(f"{instance} on the way to {device} is neither a subcircuit of ours nor a MOS device")
            return nodes[0], nodes[2]
        ports, lines = cells[model]
        nets, prefix = dict(zip(ports, nodes)), prefix + instance + "."
    raise noise.NoiseError(f"{device} does not end in a kit device")


def substitutes_for(settings, lines, runs, failing, folder):
    """Channel noise substitutes at the failing bias points: {index: ({device: PSD}, {device: (gds, vds)})}.

    Each failing point runs again with a probe resistor across each failing device, whose thermal noise carries the
    transfer of a current across the device, and each device's gds and V_ds are read from that point's operating point.
    """
    devices = sorted({device for bad in failing.values() for device in bad})
    netlist = Path(settings["netlist"]).read_text()
    probes = [f"rprobe{index} {' '.join(device_terminals(device, lines, netlist))} {PROBE_RESISTANCE:g}"
              for index, device in enumerate(devices)]
    rerun, points = [], sorted(failing)
    for point in points:
        after = []
        for index, device in enumerate(devices):
            if device in failing[point]:
                after += [f"let gds{index} = @{device}[gds]", f"echo gds_{point}_{index} = $&gds{index}",
                          f"let vds{index} = @{device}[vds]", f"echo vds_{point}_{index} = $&vds{index}"]
        rerun.append((runs[point][0], runs[point][1], after))
    log = run(folder, noise_deck(settings, "stage noise with probes across the failing devices", lines + probes, rerun))

    # Take each probe's thermal noise and each device's operating point
    found = {}
    for order, point in enumerate(points):
        path = folder / f"noise{order}.raw"
        vectors = noise.read_raw(path)
        path.unlink()
        psds, bias = {}, {}
        for index, device in enumerate(devices):
            if device not in failing[point]:
                continue
            values = [re.search(rf"(?m)^{name}_{point}_{index} = (\S+)", log) for name in ("gds", "vds")]
            if not all(values):
                raise RuntimeError(f"no operating point printed for {device} at bias point {point}")
            gds, vds = (float(value[1]) for value in values)
            probe = vectors.get(f"onoise_rprobe{index}_thermal")
            if probe is None:
                raise RuntimeError(f"no thermal noise of the probe across {device} at bias point {point}")
            psds[device] = noise.thermal_substitute(np.asarray(probe) ** 2, PROBE_RESISTANCE, gds)
            bias[device] = (gds, vds)
        found[point] = (psds, bias)
    return found


def stage_noise(settings, code, bias, folder):
    """The noise current that stage KICKED_STAGE's own devices put into its output, at each bias point.

    The stage's input and output, the next stage's output and vring are held at the transient's voltages; the output
    is held through a zero-volt source whose current a noiseless CCVS turns into the noise output. The next stage
    loads the node as in the ring. A device whose channel noise the kit gives as negative or not a number gets
    4kT gds from its own operating point instead, and its share of the node's noise must stay within
    noise.SUBSTITUTE_LIMIT.
    """
    nets = stage_nets(KICKED_STAGE)
    load = stage_nets(KICKED_STAGE + 1)
    controls = lambda row: " ".join(control_level(net, code) for net in row[2:])
    lines = ["vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", f"vring vring 0 dc {bias['vring'][0]:.6f}",
             f"vin in 0 dc {bias['xdco.n2'][0]:.6f} ac 1", f"vhold hold 0 dc {bias['xdco.n3'][0]:.6f}",
             "vsense hold out 0", "hsense sense 0 vsense 1", f"vnext next 0 dc {bias['xdco.n4'][0]:.6f}",
             f"xstage in out {controls(nets)} vmc_stage", f"xload out next {controls(load)} vmc_stage"]
    refuse_resistors(lines, Path(settings["netlist"]).read_text(), "stage noise")
    runs = []
    for index in range(len(bias["vring"])):
        alters = {"vring": bias["vring"][index], "vin": bias["xdco.n2"][index], "vhold": bias["xdco.n3"][index],
                  "vnext": bias["xdco.n4"][index]}
        probe = ["alter vin ac = 0", "alter vhold ac = 1", f"ac lin 1 {AC_PROBE:g} {AC_PROBE:g}",
                 f"let cnode = abs(imag(i(vsense))) / (2 * pi * {AC_PROBE:g})", f"echo cnode_{index} = $&cnode",
                 "alter vin ac = 1", "alter vhold ac = 0"]
        runs.append((alters, f"noise v(sense) vin {NOISE_SWEEP} 1", probe))
    log = run(folder, noise_deck(settings, "stage noise at the cycle's bias points", lines, runs))

    # Read every bias point, keeping those with a channel noise that is not a number
    spectra, failing, capacitance = {}, {}, []
    describe = lambda index: ", ".join(f"{name} {value:.3f} V" for name, value in runs[index][0].items())
    for index in range(len(runs)):
        path = folder / f"noise{index}.raw"
        vectors = noise.read_raw(path)
        bad = noise.bad_generators(vectors)
        if bad:
            failing[index] = bad
            spectra[index] = vectors
        else:
            try:
                spectra[index] = noise.noise_parts(vectors, str(path))
            except noise.NoiseError as error:
                raise noise.NoiseError(f"bias point {index} ({describe(index)}): {error}") from None
        path.unlink()
        match = re.search(rf"(?m)^cnode_{index} = (\S+)", log)
        if not match:
            raise RuntimeError(f"no node capacitance printed at bias point {index}")
        capacitance.append(float(match[1]))

    # Put 4kT gds in place of each channel noise that is not a number
    substitutions = []
    if failing:
        found = substitutes_for(settings, lines, runs, failing, folder / "substitute")
        for index, (psds, operating) in found.items():
            point = describe(index)
            try:
                spectra[index] = noise.noise_parts(spectra[index], f"bias point {index}", psds)
            except noise.NoiseError as error:
                raise noise.NoiseError(f"bias point {index} ({point}): {error}") from None
            frequency, white, flicker = spectra[index]
            for device, (share, at) in noise.substitute_shares(frequency, white, flicker, psds, SHARE_TOP).items():
                gds, vds = operating[device]
                print(f"noise: bias point {index} ({point}): the kit gives {device} a channel noise that is negative or "
                      f"not a number; 4kT gds with gds {gds * 1e3:.3f} mS at V_ds {vds * 1e3:.3f} mV stands in, "
                      f"at most {share * 100:.3f} % of the node's noise (at {at:.3g} Hz)", flush=True)
                substitutions.append({"bias_point": index, "device": device, "gds_s": gds, "vds_v": vds,
                                      "largest_share": share, "at_hz": at})
                if share > noise.SUBSTITUTE_LIMIT:
                    raise noise.NoiseError(f"the substitute for {device} at bias point {index} is {share * 100:.1f} % of the "
                                           f"node's noise, more than {noise.SUBSTITUTE_LIMIT * 100:.0f} %")

    # Collect each device's white and flicker parts over the cycle
    white, flicker = {}, {}
    for index in range(len(runs)):
        frequency, part_white, part_flicker = spectra[index]
        for stacked, part in ((white, part_white), (flicker, part_flicker)):
            for device, psd in part.items():
                stacked.setdefault(device, []).append(psd)
    if any(len(rows) != len(runs) for kind in (white, flicker) for rows in kind.values()):
        raise RuntimeError("the stage's devices differ from one bias point to the next")
    stack = lambda parts: {device: np.array(rows) for device, rows in parts.items()}
    return frequency, stack(white), stack(flicker), np.array(capacitance), substitutions


def supply_noise(settings, vring, vbp, folder):
    """The bias and header's noise current into vring, held at its mean voltage in the ring, and the kit resistors.

    ngspice gives no noise to the body of a kit resistor, so a source of the missing part of 4kT/R is placed beside
    every one of them.
    """
    lines = ["vdd vdd 0 {vdd}", "ven en 0 {vdd}", "xbias vdd 0 en vbp vmc_bias", "xheader vdd 0 vbp en out vmc_header",
             f"vhold hold 0 dc {vring:.6f} ac 1", "vsense hold out 0", "hsense sense 0 vsense 1"]
    runs = [({}, f"noise v(sense) vhold {NOISE_SWEEP} 1", ["op", "echo vbp_op = $&v(vbp)"])]

    # Add the body noise of the kit resistors
    text = Path(settings["netlist"]).read_text()
    placed = placed_cells(lines, text)
    resistors = [(index, resistor) for index, resistor in kit_resistors(text) if resistor.cell in placed]
    if not resistors:
        raise RuntimeError("the header and bias hold no kit resistor, so the resistor check does not apply")
    kinds = body_noise(settings, [resistor for _, resistor in resistors], folder / "resistors")
    netlist = folder / "cells_with_body_noise.spice"
    netlist.write_text(with_body_noise(text, resistors, kinds))
    record = {"resistors": [], "body_share": {}}
    for _, resistor in resistors:
        kind = kinds[resistor.kind]
        print(f"noise: {resistor.name.upper()} of {resistor.cell} ({resistor.model} {resistor.parameters}) is "
              f"{kind['resistance_ohm'] / 1e3:.4g} kohm at {kind['celsius']:g} C; the kit's .noise gives it "
              f"{kind['kit_share'] * 100:.2f} % of 4kT/R, and the rest is added beside it", flush=True)
        record["resistors"].append({"cell": resistor.cell, "instance": resistor.name} | kind)

    log = run(folder, noise_deck(settings, "header and bias noise into vring", lines, runs, netlist=netlist))

    # Check that the bias sits where it sat in the ring run
    match = re.search(r"(?m)^vbp_op = (\S+)", log)
    if not match:
        raise RuntimeError("the supply deck printed no vbp")
    if abs(float(match[1]) - vbp) > VBP_TOLERANCE:
        raise RuntimeError(f"vbp is {float(match[1]):.3f} V in the noise deck and {vbp:.3f} V in the ring run")
    _, (frequency, white, flicker) = read_parts(folder, 0)
    total = sum(white.values()) + sum(flicker.values())

    # Show the resistors' share
    added = sum((psd for device, psd in white.items() if ".rbody_" in device), np.zeros_like(frequency))
    for offset in (1e4, 1e6):
        share = float(np.interp(np.log(offset), np.log(frequency), added / total))
        print(f"noise: the kit resistors' body noise is {share * 100:.1f} % of the header and bias noise at {offset:.0e} Hz",
              flush=True)
        record["body_share"][f"{offset:.0e}"] = share
    return frequency, total, record


def detector_noise(settings, folder):
    """The pin edges at the detector, and the input-referred noise of its input chain at the switching point."""
    vdd = float(settings["vdd"])
    ratio = plldeck.levels(plldeck.Code(band=0, n=10))
    divider = " ".join("hi" if ratio[f"n{bit}"] else "0" for bit in range(4))

    # Edges: ref from its pin driver, div from the divider clocked by the output buffer
    lines = ["detector pin edges", f'.include "{settings["header"]}"', f'.include "{settings["netlist"]}"',
             f'.include "{ROOT / "spice" / "vmc_bbpd.spice"}"', "vdd vdd 0 {vdd}", "vhi hi 0 {vdd}",
             *plldeck.reference_source(2e-9),
             "vclock clock_source 0 pulse(0 {vdd} 0.5n 100p 100p 0.9n 2n)", "rclock clock_source clock 100",
             "xbuffer clock clk vdd 0 vmc_outbuf", "cload clk 0 100f",
             f"xdivider clk {divider} div vdd 0 vmc_div", "cwire div 0 15f",
             "xdetector ref div early vdd 0 vmc_bbpd", "cearly early 0 5f",
             f".ic {plldeck.divider_start('xdivider')}", f".tran {DETECTOR_STEP:.3e} {DETECTOR_STOP:.6e}",
             ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata wave.txt v(ref) v(div)", ".endc", ".end"]
    run(folder / "edges", "\n".join(lines) + "\n")
    wave = waveform.read_wrdata(folder / "edges" / "wave.txt", ["v(ref)", "v(div)"])

    # Switching point and noise of the first inverter
    chain = ["vdd vdd 0 {vdd}", "vpin pin 0 dc {vdd/2} ac 1", "xchain pin clk data vdd 0 vmc_bbpd_chain"]
    sweep = [f"dc vpin 0 {vdd} 1m", "let gap = v(xchain.a) - v(pin)", "meas dc trip when gap=0", "echo trip = $&trip"]
    log = run(folder / "trip", "\n".join(["detector switching point", f'.include "{settings["header"]}"',
                                            f'.include "{settings["netlist"]}"', f'.include "{ROOT / "spice" / "vmc_bbpd.spice"}"',
                                            *chain, ".control", *sweep, ".endc", ".end"]) + "\n")
    match = re.search(r"(?m)^trip = (\S+)", log)
    if not match or not 0 < float(match[1]) < vdd:
        raise RuntimeError("the detector's switching point was not found")
    trip = float(match[1])
    cells = Path(settings["netlist"]).read_text() + (ROOT / "spice" / "vmc_bbpd.spice").read_text()
    refuse_resistors(chain, cells, "detector noise")
    runs = [({"vpin": trip}, f"noise v(xchain.a) vpin {NOISE_SWEEP} 1", [])]
    log = run(folder / "noise", noise_deck(settings, "detector input noise at its switching point", chain, runs,
                                           [f'.include "{ROOT / "spice" / "vmc_bbpd.spice"}"']))
    vectors, (frequency, white, flicker) = read_parts(folder / "noise", 0)
    white, flicker = sum(white.values()), sum(flicker.values())

    # Refer the output noise to the pin by the low-frequency gain, keeping the inverter's own bandwidth
    gain = float(vectors["onoise_spectrum"][0] / vectors["inoise_spectrum"][0])
    variance = noise.band_rms(frequency, white, frequency[0], frequency[-1]) ** 2 / gain ** 2
    slopes = [pin_slope(wave, name, trip) for name in ("v(ref)", "v(div)")]
    print(f"noise: detector switching point {trip:.3f} V, gain {gain:.1f}, white {math.sqrt(variance) * 1e6:.1f} uV rms "
          f"at the pin, ref slope {slopes[0] * 1e-9:.1f} V/ns, div slope {slopes[1] * 1e-9:.1f} V/ns", flush=True)
    return noise.Detector(variance, flicker / gain ** 2, frequency, tuple(slopes)), trip


def pin_slope(wave, name, level):
    """Mean slope (V/s) of a pin's rising edges where they cross level, from a cubic through four samples."""
    t, v = wave["time"], wave[name]
    index = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    index = index[(t[index] > 5e-9) & (index >= 1) & (index + 2 < t.size)]
    if index.size < 1:
        raise RuntimeError(f"{name} has no rising edge through {level:.3f} V")
    slopes = []
    for i in index:
        cubic = np.polynomial.Polynomial.fit(t[i - 1:i + 3], v[i - 1:i + 3], 3)
        crossing = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        slopes.append(cubic.deriv()(crossing))
    return float(np.mean(slopes))


# Whole estimate

@dataclasses.dataclass
class Measured:
    """What the simulations of the estimate give at one code, before the loop is closed."""
    code: plldeck.Code
    ring: noise.Ring
    supply: noise.Supply
    detector: noise.Detector
    trip: float
    isf: dict
    capacitance: np.ndarray
    substitutions: list
    isf_seconds: float
    resistors: dict


def simulate(settings, code, detector=None):
    """Run the kick runs and every .noise of the estimate at code, the 500 MHz code at this corner.

    detector is the (Detector, switching point) of detector_noise when it has been run already.
    """
    folder = Path(settings["dir"]) / "noise"
    started = cpu_seconds()

    # Sensitivities and bias points
    isf = isf_run(settings, code, folder)
    isf_seconds = cpu_seconds() - started

    # Device noise
    frequency, white, flicker, capacitance, substitutions = stage_noise(settings, code, isf["bias"], folder / "stage")
    supply_frequency, supply_psd, resistors = supply_noise(settings, isf["vring"], isf["vbp"], folder / "supply")
    detector, trip = detector if detector is not None else detector_noise(settings, folder / "detector")

    ring = noise.Ring(isf["ring_isf"], isf["bias_phases"], white, flicker, frequency, isf["period"])
    supply = noise.Supply(isf["supply_isf"], supply_psd, supply_frequency)
    return Measured(code, ring, supply, detector, trip, isf, capacitance, substitutions, isf_seconds, resistors)


def finish(settings, measured, parts, low_pass, high_pass, beta, f_out, loop_note):
    """The estimate through the loop's transfers, with the ISF and PSD records, also written as phase_noise.json.

    parts are the sources of measured (noise.sources), low_pass and high_pass the loop's transfers (functions of
    the offset in Hz) from the reference's time noise and from the free ring's, and beta the fitted matrix ratio.
    """
    code, ring, isf = measured.code, measured.ring, measured.isf
    period, ring_isf, supply_isf = isf["period"], isf["ring_isf"], isf["supply_isf"]
    result = noise.close(parts, f_out, low_pass, high_pass)
    result["assumptions"].append(RESISTOR_NOTE)
    q_max = float(np.mean(measured.capacitance)) * isf["swing"]
    gamma = noise.ISF(ring_isf.phases, ring_isf.normalized(period, q_max))
    result["figures"] |= {"sigma_tp_fs": noise.fit_sigma_tp(ring.period_jitter(), code.x, code.y, beta) * 1e15,
                          "isf_peak_ps_per_fc": ring_isf.peak * 1e-3, "isf_rms_ps_per_fc": ring_isf.rms * 1e-3,
                          "isf_dc_ps_per_fc": ring_isf.dc * 1e-3, "gamma_peak": gamma.peak, "gamma_rms": gamma.rms,
                          "gamma_dc": gamma.dc, "vring_isf_rms_ps_per_fc": supply_isf.rms * 1e-3,
                          "vring_isf_dc_ps_per_fc": supply_isf.dc * 1e-3, "even_pct": isf["even_share"] * 100,
                          "kick_fit_residual_fs": isf["residual"] * 1e15,
                          "node_capacitance_ff": float(np.mean(measured.capacitance)) * 1e15, "swing_v": isf["swing"],
                          "isf_cpu_min": measured.isf_seconds / 60}

    # Record the PSDs at a few points
    at = lambda grid, values, offset: float(np.exp(np.interp(np.log(offset), np.log(grid), np.log(values))))
    frequency, detector, supply = ring.noise_frequency, measured.detector, measured.supply
    stage_white, stage_flicker = sum(ring.white.values()), sum(ring.flicker.values())
    psd = {"bias_phase": isf["bias_phases"].tolist(),
           "stage_white_carrier_a2_hz": [at(frequency, row, 1 / period) for row in stage_white],
           "stage_flicker_1mhz_a2_hz": [at(frequency, row, 1e6) for row in stage_flicker],
           "supply_1mhz_a2_hz": at(supply.noise_frequency, supply.psd, 1e6),
           "supply_carrier_a2_hz": at(supply.noise_frequency, supply.psd, 1 / period),
           "detector_white_rms_v": math.sqrt(detector.white_variance),
           "detector_flicker_1mhz_v2_hz": at(detector.noise_frequency, detector.flicker, 1e6),
           "detector_slopes_v_per_s": list(detector.slopes), "detector_trip_v": measured.trip}
    result |= {"corner": settings["corner"], "code": {"band": code.band, "x": code.x, "y": code.y, "fine_i": code.fine_i},
               "loop": loop_note, "beta": beta, "psd": psd, "substitutions": measured.substitutions,
               "kit_resistors": measured.resistors,
               "isf": {"phase": ring_isf.phases.tolist(), "ps_per_fc": (ring_isf.values * 1e-3).tolist(),
                       "gamma": gamma.values.tolist(), "vring_phase": supply_isf.phases.tolist(),
                       "vring_ps_per_fc": (supply_isf.values * 1e-3).tolist()},
               "kicks": isf["kicks"]}
    (Path(settings["dir"]) / "phase_noise.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def report(result):
    figures, psd = result["figures"], result["psd"]
    print(f"noise: {result['note']}", flush=True)
    for line in result["assumptions"]:
        print(f"noise: {line}", flush=True)
    print(f"noise: loop {result['loop']}", flush=True)
    print(f"noise: ISF of the kicked node: peak {figures['isf_peak_ps_per_fc']:.4f}, rms {figures['isf_rms_ps_per_fc']:.4f}, "
          f"DC {figures['isf_dc_ps_per_fc']:+.4f} ps/fC; Gamma peak {figures['gamma_peak']:.3f}, rms {figures['gamma_rms']:.3f}, "
          f"DC {figures['gamma_dc']:+.4f} with q_max {figures['node_capacitance_ff']:.0f} fF x {figures['swing_v']:.3f} V", flush=True)
    table = ", ".join(f"{phase:.3f} {value:+.4f}" for phase, value in zip(result["isf"]["phase"], result["isf"]["ps_per_fc"]))
    print(f"noise: ISF by phase (cycles after the node's rising edge, ps/fC): {table}", flush=True)
    print(f"noise: vring ISF rms {figures['vring_isf_rms_ps_per_fc']:.5f}, DC {figures['vring_isf_dc_ps_per_fc']:+.5f} ps/fC; "
          f"even part of the pairs within {figures['even_pct']:.2f} % of the largest shift; fit residual {figures['kick_fit_residual_fs']:.1f} fs",
          flush=True)
    white = np.array(psd["stage_white_carrier_a2_hz"])
    flicker = np.array(psd["stage_flicker_1mhz_a2_hz"])
    print(f"noise: stage noise into its node over the cycle, white {white.min():.3g} to {white.max():.3g} A^2/Hz "
          f"at the carrier, flicker {flicker.min():.3g} to {flicker.max():.3g} A^2/Hz at 1 MHz", flush=True)
    print(f"noise: header and bias into vring {psd['supply_1mhz_a2_hz']:.3g} A^2/Hz at 1 MHz, "
          f"{psd['supply_carrier_a2_hz']:.3g} A^2/Hz at the carrier; detector {figures['detector_rms_fs']:.2f} fs rms a decision",
          flush=True)
    print(f"noise: free-running ring at {figures['ring_frequency_mhz']:.1f} MHz: {figures['free_running_1mhz_dbc_hz']:.1f} dBc/Hz "
          f"at 1 MHz, {figures['free_running_10mhz_dbc_hz']:.1f} dBc/Hz at 10 MHz, white period jitter "
          f"{figures['period_jitter_white_fs']:.1f} fs, sigma_TP {figures['sigma_tp_fs']:.1f} fs", flush=True)
    print(f"noise: {len(result['substitutions'])} channel noise substitutes in the stage", flush=True)
