# Logic bench cases

import functools
import json
import math
import os
import traceback
from pathlib import Path

import cocotb

from closed_loop import (BAND, CAL_FAIL, CODE, LOCKED, PULL_IN, REF_PERIOD, REGISTERS, STATE_NAMES, ClosedLoop, cold_start,
                         unsigned)
from model.coldstart import headroom_pct, lock_cycle, read_laws, slowed_to_top, summarise
from model.logic import FINE_K_UNITS
from model.ring import Code

LAWS, LAW_SOURCE = read_laws()
SCALE_TABLE = LAWS["tt"].band_scale()
CORNERS = ("tt", "ss_hot", "ff_cold")
RATIOS = range(6, 13)

LOCK_LIMIT_US = 15.0
HEADROOM_PCT = 8.0
COLD_CYCLES = 2000
SETTLED_CYCLES = 100
SETTLED_PS = 20.0
SMALL_STEP = 0.001
LARGE_STEP = 0.02
STEP_CYCLES = 2000
RESIDUE_KICKS = 4
X_FULL = 0b11111
COUNT_WINDOW = 128

# The ring is slowed until its fastest code runs at this frequency, so N = 12 (600 MHz) is out of reach
UNREACHABLE_HZ = 550e6

# The fitted ss_hot law runs about 3 % fast at the fastest code, where the top of the range sets the margin
# toward faster codes at N = 12. The top cases slow it until band 0, x = 5, y = 8, fine_i = 0 runs at the top
# of the ring on transistors at ss_hot: 653.2 MHz on the osc bench and 656.1 MHz on the stage bench in the
# timed CI run of commit d85c20c, taken here from 652 to 656 MHz.
TRANSISTOR_TOPS_MHZ = (652.0, 653.2, 656.0)
TOP_PHASES = 8

# Floors of the two start-up waits, from the schematic: the slowest bias start (ss, 1.71 V, -40 C) and the top
# of the header's one-shot range
BIAS_START_US = 0.043
HEADER_SHOT_US = 0.8
# Most cycles from the reset release to the fine preset on the ring, less the two waits: 3 to start, four band
# windows and three code windows each at its longest handshake of 8 cycles (the start is retimed with the
# codes), three code decisions and one edge through the output flops
SEARCH_CYCLES = 3 + 4 * (32 + 8) + 3 * (64 + 8) + 3 + 1

RESET_WORDS = {"CTRL": 0x0000, "N": 10, "PRESET_BAND": 8, "PRESET_X": 0x1F, "PRESET_Y": 0x3F,
               "PRESET_FINE_I": 4096, "PRESET_GEAR": 0}
GEAR_KICKS = (512, 64, 8, 1)
RATIO_MAX = 32


class Case:
    """Failed checks of one case, reported as the case runs."""

    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.failures = 0
        self.figures = []

    def check(self, condition, text):
        self.checks += 1
        if not condition:
            self.failures += 1
            print(f"logic_bench:   FAIL {self.name}: {text}", flush=True)
        return bool(condition)

    def figure(self, text):
        self.figures.append(text)
        print(f"logic_bench:   {self.name}: {text}", flush=True)

    def save(self, crashed=None):
        path = Path(os.environ["LOGIC_RESULTS"])
        results = json.loads(path.read_text()) if path.exists() else {"law": LAW_SOURCE, "cases": []}
        results["cases"].append({"name": self.name, "checks": self.checks, "failures": self.failures,
                                 "figures": self.figures, "crashed": crashed})
        path.write_text(json.dumps(results, indent=1))


def bench_case(name):
    """Run a case body with its own Case, count a crash as a failed check, and save the counts."""
    def decorate(body):
        @functools.wraps(body)
        async def run(dut, **options):
            case = Case(name.format(**options))
            case.dut = dut
            print(f"logic_bench: {case.name}", flush=True)
            crashed = None
            try:
                await body(dut, case, **options)
            except Exception as error:
                crashed = f"{type(error).__name__}: {error}"
                case.failures += 1
                print(f"logic_bench:   FAIL {case.name}: crashed, {crashed}", flush=True)
                for frame in traceback.extract_tb(error.__traceback__):
                    print(f"logic_bench:     at {Path(frame.filename).name}:{frame.lineno} in {frame.name}", flush=True)
            case.save(crashed)
            verdict = "pass" if case.failures == 0 else "FAIL"
            print(f"logic_bench: {case.name}: {verdict}, {case.failures} of {case.checks} checks failed", flush=True)
            assert case.failures == 0, f"{case.failures} failed checks"
        return run
    return decorate


# Checks of a lock

def us(cycles):
    return cycles * REF_PERIOD * 1e6


def stated_reserve_pct(dut):
    """The reserve that the search keeps toward slower codes, its RESERVE in 1/1024 of the period."""
    return 100 * unsigned(dut.search.RESERVE) / 1024


def lock_run(case, loop, records, ratio, label="lock", limit_us=LOCK_LIMIT_US):
    """Check a lock held to the end of records and the locked code; return the lock edge or None."""
    law = loop.ring.law
    reserve = stated_reserve_pct(loop.dut)
    start = records[0].edge
    final = records[-1]
    result = summarise(law, ratio, 0.0, [record.locked for record in records], 0, final.codes(), final.status())
    first = next((index for index, record in enumerate(records) if record.locked), None)
    last = lock_cycle([record.locked for record in records])
    lock_edge = records[last].edge if last is not None else None

    case.check(not any(record.cal_fail for record in records), "no calibration failure")
    if not case.check(lock_edge is not None, "locked at the end of the run"):
        return None
    lock_us = (lock_edge - start + 0.5) * REF_PERIOD * 1e6
    case.check(lock_us <= limit_us, f"lock within {limit_us:g} us (took {lock_us:.2f} us)")
    case.check(first == last, "locked held from its first setting to the end")
    case.check(final.n == ratio, f"n = {ratio} on the output (reads {final.n})")
    case.check(final.x_code == X_FULL, f"x = 5 in the filled corner (x code {final.x_code:05b})")
    case.check(final.y_code == (1 << final.y) - 1 and 4 <= final.y <= 8, f"y in 4..8 as a thermometer (y code {final.y_code:08b})")
    case.check(result.headroom_pct >= HEADROOM_PCT, f"at least {HEADROOM_PCT:g} % in hand toward faster codes ({result.headroom_pct:.2f} %)")
    case.check(result.reserve_pct >= reserve, f"at least {reserve:.2f} % reserve toward slower codes ({result.reserve_pct:.2f} %)")

    # Check the final gear's kick
    tail = records[-SETTLED_CYCLES:]
    case.check(all(record.gear == 3 for record in tail), "final gear over the last cycles")
    case.check(all(record.fine_p == 64 for record in tail) and {record.fine_k for record in tail} == {0, 1},
               "final gear holds fine_p at 64 and kicks with fine_k")
    peak = max(abs(record.time_error) for record in tail) * 1e12
    case.check(peak <= SETTLED_PS, f"time error within {SETTLED_PS:g} ps over the last {SETTLED_CYCLES} cycles ({peak:.1f} ps)")
    case.figure(f"{label} {lock_us:.2f} us at N = {ratio}, band {final.band} x {final.x} y {final.y} "
                f"fine_i {final.fine_i}, headroom {result.headroom_pct:.2f} %, reserve {result.reserve_pct:.2f} %, "
                f"settled time error {peak:.1f} ps")
    return lock_edge


def start_up(case, records):
    """Check the start-up waits and the time to the fine preset of a cold start from its release."""
    dut_waits = [unsigned(getattr(case.dut, name)) for name in ("BIAS_CYCLES", "RING_CYCLES")]
    bias = next((index for index, record in enumerate(records) if record.en_bias), None)
    ring = next((index for index, record in enumerate(records) if record.en_ring), None)
    window = next((index for index, record in enumerate(records) if record.state == BAND), None)
    pull_in = next((index for index, record in enumerate(records) if record.state == PULL_IN), None)
    if not case.check(None not in (bias, ring, window, pull_in), "bias, ring, band search and preset all reached"):
        return

    # The preset loads one edge after the search enters pull-in and reaches the ring one edge later, and
    # records[0] is the first edge
    preset_cycle = pull_in + 3
    bound = sum(dut_waits) + SEARCH_CYCLES
    case.check(bias == 0, f"en_bias at the first edge after the release (edge {bias + 1})")
    case.check(us(ring - bias) >= BIAS_START_US,
               f"en_ring at least {1e3 * BIAS_START_US:.0f} ns after en_bias ({1e3 * us(ring - bias):.0f} ns)")
    case.check(us(window - ring) >= HEADER_SHOT_US,
               f"first window at least {HEADER_SHOT_US:g} us after en_ring ({us(window - ring):.2f} us)")
    case.check(preset_cycle <= bound, f"fine preset within {bound} cycles of the release ({preset_cycle})")
    case.figure(f"waits {dut_waits[0]} and {dut_waits[1]} cycles, first window at edge {window + 1}, "
                f"fine preset at edge {preset_cycle}")


async def locked_loop(dut, case, corner, ratio=10, **settings):
    """A loop cold-started to lock, or None after a failed check."""
    loop = ClosedLoop(dut, LAWS[corner], **settings)
    records = await cold_start(loop, ratio, cycles=COLD_CYCLES, scale_table=SCALE_TABLE)
    final = records[-1]
    if not case.check(final.locked and final.state == LOCKED, f"locked before the disturbance ({STATE_NAMES[final.state]})"):
        return None
    return loop


# Cases

@cocotb.test()
@cocotb.parametrize(corner=CORNERS, ratio=RATIOS)
@bench_case("cold start {corner} N = {ratio}")
async def cold_start_case(dut, case, corner, ratio):
    loop = ClosedLoop(dut, LAWS[corner])
    records = await cold_start(loop, ratio, cycles=COLD_CYCLES, scale_table=SCALE_TABLE)
    case.check(not any(record.lost for record in records), "no loss of lock")
    start_up(case, records)
    lock_run(case, loop, records, ratio)


async def top_starts(dut, case, top_mhz, ratios, phases):
    """Cold starts around the ss_hot law slowed to top_mhz, each checked as a lock; print the worst of them."""
    law = LAWS["ss_hot"]
    scale = slowed_to_top(law, top_mhz * 1e6)
    case.figure(f"ss_hot law slowed by {scale:.4f}, fastest code at {top_mhz:g} MHz")
    times, headrooms = [], []
    for ratio in ratios:
        for phase in phases:
            loop = ClosedLoop(dut, law, scale=scale, phase=phase)
            records = await cold_start(loop, ratio, cycles=COLD_CYCLES, scale_table=SCALE_TABLE)
            case.check(not any(record.lost for record in records), f"N = {ratio}, ring phase {phase:.3f}: no loss of lock")
            lock_edge = lock_run(case, loop, records, ratio, f"ring phase {phase:.3f}: lock")
            final = records[-1]
            times.append(math.inf if lock_edge is None else us(lock_edge - records[0].edge + 0.5))
            headrooms.append(headroom_pct(law, final.band, final.x, final.y, final.fine_i))
    case.figure(f"{len(times)} starts, lock at most {max(times):.2f} us, headroom at least {min(headrooms):.2f} %")


@cocotb.test()
@cocotb.parametrize(top=TRANSISTOR_TOPS_MHZ)
@bench_case("cold start ss_hot N = 12 with the fastest code at {top} MHz")
async def transistor_top_case(dut, case, top):
    await top_starts(dut, case, top, [12], [index / TOP_PHASES for index in range(TOP_PHASES)])


@cocotb.test()
@bench_case("cold start ss_hot N = 6 to 11 with the fastest code at 653.2 MHz")
async def transistor_top_ratios_case(dut, case):
    await top_starts(dut, case, 653.2, range(6, 12), [0.5])


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
@bench_case("0.1 % step {corner}")
async def small_step_case(dut, case, corner):
    loop = await locked_loop(dut, case, corner)
    if loop is None:
        return
    # Take the settled band before the step, widened by the kicks that a new frequency residue can add
    before = loop.records[-SETTLED_CYCLES:]
    final = before[-1]
    kick = REF_PERIOD * FINE_K_UNITS * loop.ring.law.unit(final.band, final.units)
    band = max(abs(record.time_error) for record in before) + RESIDUE_KICKS * kick

    loop.step_frequency(1 + SMALL_STEP)
    await loop.run(STEP_CYCLES)
    records = loop.records[-STEP_CYCLES:]
    case.check(all(record.locked for record in records), "locked held through the step")
    case.check(all(record.state == LOCKED for record in records), "no search after the step")
    case.check(not any(record.lost for record in records), "no loss of lock")
    case.check(all(record.gear == 3 for record in records[-SETTLED_CYCLES:]), "back in the final gear")

    # Time the recovery into the settled band and the final gear
    peak = max(abs(record.time_error) for record in records)
    outside = [index for index, record in enumerate(records)
               if abs(record.time_error) > band or record.gear != 3]
    recovered = outside[-1] + 1 if outside else 0
    case.check(recovered < len(records) - SETTLED_CYCLES, "recovered before the end of the run")
    gears = sorted({record.gear for record in records})
    case.figure(f"peak time error {peak * 1e12:.1f} ps against a settled band of {band * 1e12:.1f} ps, "
                f"recovery {recovered} cycles ({us(recovered):.2f} us), gears used {gears}")


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
@bench_case("2 % step {corner}")
async def large_step_case(dut, case, corner):
    loop = await locked_loop(dut, case, corner)
    if loop is None:
        return
    step_edge = loop.edge

    loop.step_frequency(1 + LARGE_STEP)
    await loop.run(STEP_CYCLES)
    records = loop.records[-STEP_CYCLES:]
    lost = next((index for index, record in enumerate(records) if record.lost), None)
    if not case.check(lost is not None, "loss of lock declared"):
        return
    before = records[lost - 1] if lost > 0 else loop.records[step_edge - 1]
    case.check(not records[lost].locked, "locked cleared with the loss")
    case.check(not (COUNT_WINDOW - 1 <= before.count <= COUNT_WINDOW + 1) and not before.fine_at_end,
               f"loss declared by the frequency counter (count {before.count}, fine_i at an end {before.fine_at_end})")
    states = {record.state for record in records[lost:]}
    case.check(BAND in states and CODE in states, "search run again")
    case.figure(f"loss declared {lost} cycles ({us(lost):.2f} us) after the step, count {before.count}")

    relock = lock_run(case, loop, records[lost:], 10, "relock")
    case.check(records[-1].lost == 1, "lost still set after the relock")
    if relock is not None:
        case.figure(f"relocked {relock - records[lost].edge} cycles after the loss")


@cocotb.test()
@bench_case("ratio write in lock tt")
async def ratio_write_case(dut, case):
    loop = await locked_loop(dut, case, "tt")
    if loop is None:
        return

    # The write lands on the edge before write_edge, and the search restarts on write_edge
    await loop.write(REGISTERS["N"], 8)
    write_edge = loop.edge
    await loop.run(COLD_CYCLES)
    records = loop.records[write_edge:]
    case.check(not records[0].locked, "locked cleared by the write")
    case.check(BAND in {record.state for record in records}, "search run again")
    case.check(not records[-1].lost, "lost clear after a restart by a write")
    lock_run(case, loop, records, 8)


@cocotb.test()
@bench_case("reset during the search tt")
async def reset_case(dut, case):
    loop = ClosedLoop(dut, LAWS["tt"])
    await cold_start(loop, 10, cycles=0, scale_table=SCALE_TABLE)
    await loop.run(COLD_CYCLES, until=lambda record: record.state == CODE)
    if not case.check(loop.last_cycle.state == CODE, "code search reached"):
        return
    await loop.run(20)

    reset_edge = loop.edge
    await loop.reset()
    held = [record for record in loop.records[reset_edge + 1:] if not record.rst_n]
    case.check(len(held) > 0, "reset held over rising edges")
    case.check(all(not (record.en_bias or record.en_ring or record.locked or record.lost or record.cal_fail)
                   for record in held), "enables and flags cleared in reset")
    case.check(all(record.state == 0 and record.band == 8 and record.y == 6 and record.fine_i == 4096
                   and record.n == 10 for record in held), "search and codes at their reset values")

    # Restart from the release
    await loop.write(REGISTERS["N"], 10)
    for word in range(8):
        await loop.write(REGISTERS["SCALE0"] + word, SCALE_TABLE[2 * word] | SCALE_TABLE[2 * word + 1] << 8)
    release = loop.release_edge
    await loop.run(COLD_CYCLES - (loop.edge - release))
    records = loop.records[release:]
    case.check(not records[0].en_ring and any(record.en_ring for record in records), "start-up sequence runs again")
    case.check([STATE_NAMES[state] for state in dict.fromkeys(record.state for record in records)][:3]
               == ["START", "BAND", "CODE"], "search starts again from the band search")
    lock_run(case, loop, records, 10)


@cocotb.test()
@bench_case("unreachable ratio ss_hot N = 12")
async def unreachable_case(dut, case):
    law = LAWS["ss_hot"]
    fastest = law.period(Code(band=0, x=5, y=8, fine_i=0, fine_p=0, fine_k=0))
    scale = 1 / (UNREACHABLE_HZ * fastest)
    loop = ClosedLoop(dut, law, scale=scale)
    case.figure(f"ring slowed by {scale:.3f}, fastest code {UNREACHABLE_HZ / 1e6:.0f} MHz")
    records = await cold_start(loop, 12, cycles=COLD_CYCLES, scale_table=SCALE_TABLE)
    failed = next((index for index, record in enumerate(records) if record.cal_fail), None)
    case.check(not any(record.locked for record in records), "never locked")
    if not case.check(failed is not None, "calibration failure declared"):
        return
    after = records[failed:]
    case.check(all(record.cal_fail and record.state == CAL_FAIL for record in after), "cal_fail held to the end")
    case.check(len({(record.band, record.y, record.fine_i) for record in after}) == 1, "codes frozen, no restart")
    case.figure(f"cal_fail {us(failed):.2f} us after the release, held {len(after)} cycles")

    # Restart it with a ratio write
    await loop.write(REGISTERS["N"], 8)
    write_edge = loop.edge
    await loop.run(COLD_CYCLES)
    records = loop.records[write_edge:]
    case.check(not records[0].cal_fail, "cal_fail cleared by a ratio write")
    lock_run(case, loop, records, 8)


@cocotb.test()
@cocotb.parametrize(value=(0, 1))
@bench_case("detector stuck at {value} tt")
async def stuck_case(dut, case, value):
    loop = ClosedLoop(dut, LAWS["tt"], stuck=value)
    records = await cold_start(loop, 10, cycles=COLD_CYCLES, scale_table=SCALE_TABLE)
    failed = next((index for index, record in enumerate(records) if record.cal_fail), None)
    case.check(not any(record.locked for record in records), "never locked")
    if not case.check(failed is not None, "calibration failure declared"):
        return
    after = records[failed:]
    case.check(all(record.cal_fail and record.state == CAL_FAIL for record in after), "cal_fail held, no restart")
    case.figure(f"cal_fail {us(failed):.2f} us after the release, fine_i {records[-1].fine_i}")


@cocotb.test()
@bench_case("illegal ratio in lock tt")
async def illegal_ratio_case(dut, case):
    loop = await locked_loop(dut, case, "tt")
    if loop is None:
        return
    start = loop.edge

    for value in (13, 5, 0, 0x1A, 0xFFFF):
        await loop.write(REGISTERS["N"], value)
        status = await loop.read(REGISTERS["STATUS"])
        case.check(status & 0x8, f"N = 0x{value:04x} refused with ERROR (STATUS 0x{status:04x})")
        case.check(await loop.read(REGISTERS["N"]) == 10, f"N = 0x{value:04x} left N at 10")
        await loop.write(REGISTERS["STATUS"], 0x8)
        status = await loop.read(REGISTERS["STATUS"])
        case.check(not status & 0x8 and status & 0x1, f"ERROR cleared by a write of 1, LOCKED still read (0x{status:04x})")
    await loop.run(4 * COUNT_WINDOW)

    records = loop.records[start:]
    case.check(all(record.locked and record.state == LOCKED and record.n == 10 for record in records),
               "loop stayed locked at N = 10 throughout")


@cocotb.test()
@bench_case("register tables tt")
async def register_case(dut, case):
    loop = ClosedLoop(dut, LAWS["tt"])
    await loop.power_up()

    # Read the reset values
    for name, expected in RESET_WORDS.items():
        value = await loop.read(REGISTERS[name])
        case.check(value == expected, f"{name} resets to 0x{expected:04x} (reads 0x{value:04x})")
    for gear, kick in enumerate(GEAR_KICKS):
        value = await loop.read(REGISTERS["GEAR0"] + gear)
        case.check(value & 0x3FF == kick and 0 < value >> 10 <= RATIO_MAX,
                   f"GEAR{gear} resets to a kick of {kick} and an integral ratio of at most 1/8 (0x{value:04x})")
    for word in range(8):
        value = await loop.read(REGISTERS["SCALE0"] + word)
        case.check(value & 0xFF and value >> 8, f"SCALE{word} resets to legal scales (0x{value:04x})")

    # Write and read back the presets and tables
    patterns = {"PRESET_BAND": (0xFFFF, 0x000F), "PRESET_X": (0xFFF5, 0x0015), "PRESET_Y": (0xFF5A, 0x005A),
                "PRESET_FINE_I": (0xFFFF, 0x1FFF), "PRESET_GEAR": (0xFFFE, 0x0002), "CTRL": (0xFFFA, 0x0002)}
    for gear in range(4):
        word = (gear + 17) << 10 | (0x2A5 ^ 0x3F << gear)
        patterns[f"GEAR{gear}"] = (word, word)
        patterns[f"BACKOFF{gear}"] = (0xFF80 | (9 * gear + 20), 9 * gear + 20)
    for word in range(8):
        value = SCALE_TABLE[2 * word] | SCALE_TABLE[2 * word + 1] << 8
        patterns[f"SCALE{word}"] = (value, value)
    addresses = {**REGISTERS, **{f"GEAR{gear}": 0x08 + gear for gear in range(4)},
                 **{f"BACKOFF{gear}": 0x0C + gear for gear in range(4)}, **{f"SCALE{word}": 0x10 + word for word in range(8)}}
    for name, (written, expected) in patterns.items():
        await loop.write(addresses[name], written)
    for name, (written, expected) in patterns.items():
        value = await loop.read(addresses[name])
        case.check(value == expected, f"{name} reads 0x{expected:04x} after a write of 0x{written:04x} (0x{value:04x})")
    status = await loop.read(REGISTERS["STATUS"])
    case.check(not status & 0x8, f"no ERROR after legal writes (STATUS 0x{status:04x})")

    # Write refused table words
    refused = {"GEAR1": (RATIO_MAX + 1) << 10 | 0x010, "SCALE3": 0x1200, "SCALE5": 0x0012}
    for name, value in refused.items():
        await loop.write(addresses[name], value)
        status = await loop.read(REGISTERS["STATUS"])
        kept = await loop.read(addresses[name])
        case.check(status & 0x8 and kept == patterns[name][1], f"{name} = 0x{value:04x} refused with ERROR, word kept")
        await loop.write(REGISTERS["STATUS"], 0x8)

    # Try unlisted addresses
    for address in (0x07, 0x18, 0x26, 0x3F):
        await loop.write(address, 0xFFFF)
        value = await loop.read(address)
        case.check(value == 0, f"address 0x{address:02x} reads 0 after a write (0x{value:04x})")
    await loop.write(REGISTERS["CTRL"], 0)
