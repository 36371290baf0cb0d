import json
import os
import random
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from jalousie.plant import Parameters
from logic_world import MULT_CODE, MULT_N, PERIOD, World, WorldError

RESULTS = os.environ.get("LOGIC_RESULTS", "logic_results.jsonl")
PARAMETERS = os.environ.get("LOGIC_PARAMETERS", "")
CORNERS = Path(__file__).resolve().parent.parent / "tests" / "cases"
COLD_PARAMETERS = os.environ.get("LOGIC_COLD_PARAMETERS", "")
COLD_MULT = int(os.environ.get("LOGIC_COLD_MULT", "18"))
COLD_BAND = os.environ.get("LOGIC_COLD_BAND", "")

LOCK_LIMIT = 4_000_000
LOST_LIMIT = 16_000
QUIET_LIMIT = 16 * PERIOD
CAPTURE = 0.01
CLEAN_CYCLES = 32
PHASE_STEP = 20
MONITOR_OFFSETS = (0.01, -0.01, 0.0025, -0.0025)
HOT_LEAKAGE = (-5e-9, -20e-9)
PLAN_LEAKAGE = 5e-9
SLOW_LEAKAGE = -20e-9
SEARCH_ERRORS = (0.013, -0.013, 0.02, -0.02)
GAIN_RANGE = (0.182, 0.30)
STATE_PRESET, STATE_HANDOVER = 1, 4
OUTPUTS = ("reg_rdata", "bias_en", "preset", "acq_up", "acq_dn", "inj_en", "free_run", "pfd_en", "band", "icp_trim", "mult",
           "lock",
           "cal_fail", "mon_err")


class Tally:
    def __init__(self, case):
        self.case = case
        self.checks = []
        self.figures = {}

    def check(self, name, passed, detail=""):
        self.checks.append({"name": name, "passed": bool(passed), "detail": str(detail)})
        if not passed:
            cocotb.log.error("%s: %s failed %s", self.case, name, detail)
        return passed

    def write(self):
        with open(RESULTS, "a") as stream:
            stream.write(json.dumps({"case": self.case, "checks": self.checks, "figures": self.figures}) + "\n")

    @property
    def failed(self):
        return [check for check in self.checks if not check["passed"]]


def tt_parameters(leakage=None):
    if not PARAMETERS:
        raise WorldError("LOGIC_PARAMETERS names no band table")
    parameters = Parameters.load(PARAMETERS)
    if leakage is not None:
        parameters.leakage = leakage
    return parameters


def corner_parameters(corner, leakage=None):
    parameters = Parameters.load(CORNERS / f"plant_{corner}.json")
    if leakage is not None:
        parameters.leakage = leakage
    return parameters


def ctrl_word(mult, relock=True, band_override=False, monitor_enable=True):
    return MULT_CODE[mult] | relock << 2 | band_override << 3 | monitor_enable << 4


def target(parameters, mult):
    return mult * parameters.f_ref


def nearest_band(parameters, mult):
    goal = target(parameters, mult)
    errors = [abs(parameters.ring_frequency(band, parameters.vpre) / goal - 1) for band in range(16)]
    return errors.index(min(errors))


def scaled(parameters, factor, leakage=None):
    table = Parameters(**{**parameters.__dict__})
    table.frequency = [[value * factor for value in row] for row in parameters.frequency]
    if leakage is not None:
        table.leakage = leakage
    return table


def unreachable(parameters, mult, fast):
    """Every band 10 % fast (or slow) at every vctrl, the bands kept apart by 1 % and a gentle slope."""
    goal = target(parameters, mult)
    low, high = parameters.vctrl[0], parameters.vctrl[-1]
    if fast:
        rows = [[1.10 * goal * 1.01 ** (15 - band) * (1 + 0.2 * (v - low)) for v in parameters.vctrl]
                for band in range(16)]
    else:
        rows = [[0.90 * goal * 0.99 ** band * (1 - 0.2 * (high - v)) for v in parameters.vctrl] for band in range(16)]
    table = Parameters(**{**parameters.__dict__})
    table.frequency = rows
    return table


def acquisition_step(parameters):
    return parameters.icp / 128 / parameters.f_ref / parameters.c_int


def level_at(changes, time):
    level = None
    for when, value in changes:
        if when > time:
            break
        level = value
    return level


async def powered(dut, parameters, mult, seed, writes=()):
    """Reset, release, then the register writes that choose mult and the band."""
    world = World(dut, parameters, seed=seed)
    await world.start()
    world.release_reset()
    await world.advance(3)
    if mult != 16:
        world.write(0, ctrl_word(mult))
    for address, data in writes:
        world.write(address, data)
    return world


async def until_lock(world, limit_cycles):
    return await world.advance(limit_cycles, until=lambda w: w.periods[-1].controls["lock"] == 1
                               or w.periods[-1].controls["cal_fail"] == 1)


def injecting(period):
    """The search and the acquisition run with inj_en and free_run both high; injection needs free_run low."""
    return period.controls["inj_en"] and not period.controls["free_run"]


def first_after(times, moment):
    later = [time for time in times if time >= moment]
    return later[0] if later else None


def check_sequence(tally, world, label, since=0):
    """Hand-over and enable rules over the periods from the time given on."""
    parameters = world.parameters
    periods = [period for period in world.periods if period.time >= since]
    falls = set(world.falls)

    alone = [period.time for period in periods if period.controls["pfd_en"] and not period.controls["inj_en"]]
    tally.check(f"{label}: pfd_en only with inj_en", not alone, f"at {alone[:3]} ps")

    for previous, period in zip(periods, periods[1:]):
        if injecting(period) and not injecting(previous):
            tally.check(f"{label}: inj_en rises inside capture", abs(period.free_error) <= CAPTURE,
                        f"free-running error {period.free_error:+.3%} at {period.time} ps")
            moved = abs(period.cycle.vctrl - period.vctrl_start)
            allowed = acquisition_step(parameters) + abs(parameters.leakage) / parameters.f_ref / parameters.c_int
            tally.check(f"{label}: vctrl steady across the hand-over (R2)", moved <= allowed * 1.001,
                        f"{moved * 1e3:.3f} mV against {allowed * 1e3:.3f} mV")

    pulses = [time for name in ("preset", "acq_up", "acq_dn") for time, value in world.changes[name] if value == 0]
    for rise in world.change_times("pfd_en", 1):
        if rise < since:
            continue
        before = [time for time in pulses if time <= rise]
        quiet = rise - max(before) if before else None
        tally.check(f"{label}: pfd_en 16 cycles after preset or acq (R16)", quiet is not None and quiet >= QUIET_LIMIT,
                    f"{quiet} ps at {rise} ps")

    for name in ("inj_en", "free_run", "pfd_en"):
        stray = [time for time, _ in world.changes[name]
                 if time >= since and time not in falls and not world.ref_lost_at(time)]
        tally.check(f"{label}: {name} changes on falling ref edges", not stray, f"at {stray[:3]} ps")

    # lock only after 32 compared cycles without a flag
    for lock in world.lock_times():
        if lock < since:
            continue
        before = [period for period in world.periods if period.time < lock][-CLEAN_CYCLES:]
        clean = len(before) == CLEAN_CYCLES and all(
            period.controls["pfd_en"] and period.edge and not (period.cycle.early or period.cycle.late)
            for period in before)
        tally.check(f"{label}: lock after {CLEAN_CYCLES} clean compared cycles", clean, f"lock at {lock} ps")

    for time, state, count in world.states:
        if time >= since and state == STATE_HANDOVER:
            mult = MULT_N[world.periods[-1].controls["mult"]]
            error = count - 16 * mult
            tally.check(f"{label}: acquisition exits inside one count", abs(error) <= 1,
                        f"final window error {error} counts at {time} ps")


def check_lock(tally, world, label, since, limit=LOCK_LIMIT):
    locks = [time for time in world.lock_times() if time >= since]
    if locks:
        tally.figures[f"{label} lock_us"] = round((locks[0] - since) / 1e6, 3)
    tally.check(f"{label}: lock within {limit / 1e6:g} us", locks and locks[0] - since <= limit,
                f"lock at {(locks[0] - since) / 1e6:.3f} us" if locks else "no lock")
    return locks[0] if locks else None


def check_no_fail(tally, world, label, since=0):
    fails = [time for time in world.change_times("cal_fail", 1) if time >= since]
    tally.check(f"{label}: no cal_fail", not fails, f"cal_fail at {fails[:1]} ps")


async def run_case(dut, case, body):
    tally = Tally(case)
    world = None
    try:
        world = await body(tally)
    except Exception as error:
        tally.check(f"{case}: ran to the end", False, repr(error))
    finally:
        if world is not None:
            world.stop()
        tally.write()
    assert not tally.failed, f"{len(tally.failed)} failed checks"


# reset
@cocotb.test()
async def reset_outputs(dut):
    tally = Tally("reset")
    try:
        inputs = [dut.rst_n, dut.mon_clk, dut.ref_lost, dut.early, dut.late, dut.reg_wr, dut.reg_addr, dut.reg_wdata]
        ref = dut.ref
        for level in ("x", "z"):
            for handle in [ref, *inputs]:
                handle.value = cocotb.types.LogicArray(level * len(handle))
            await Timer(20, "ns")

        before = sum(bit in "xz" for name in OUTPUTS for bit in str(getattr(dut, name).value).lower())

        # reset asserted with the data inputs still unknown, clocks running
        dut.rst_n.value = 0
        clocks = [cocotb.start_soon(clock(ref, 2000)), cocotb.start_soon(clock(dut.mon_clk, 700))]
        await Timer(40, "ns")
        for handle in (dut.ref_lost, dut.early, dut.late, dut.reg_wr, dut.reg_addr, dut.reg_wdata):
            handle.value = 0
        await Timer(20, "ns")
        dut.rst_n.value = 1
        await Timer(40, "ns")

        unknown = 0
        for address in range(4):
            dut.reg_addr.value = address
            await Timer(1, "ns")
            for name in OUTPUTS if address == 0 else ("reg_rdata",):
                value = str(getattr(dut, name).value).lower()
                bad = sum(bit in "xz" for bit in value)
                if bad:
                    cocotb.log.error("reset: %s = %s with reg_addr %d", name, value, address)
                unknown += bad
        tally.check("reset: unknown outputs seen before reset", before > 0, "the count saw no unknown bit")
        tally.figures["unknown_outputs"] = unknown
        for task in clocks:
            task.cancel()
        tally.check("reset: outputs known", unknown == 0, f"{unknown} unknown bits")
    except Exception as error:
        tally.check("reset: ran to the end", False, repr(error))
    finally:
        tally.write()
    assert not tally.failed


async def clock(handle, half_ps):
    level = 0
    while True:
        handle.value = level
        await Timer(half_ps, "ps")
        level ^= 1


# cold starts
async def cold_start(dut, tally, parameters, mult, seed, label, band=None):
    writes = () if band is None else ((1, band), (0, ctrl_word(mult, band_override=True)))
    world = await powered(dut, parameters, mult, seed, writes)
    if mult == 16 and band is None:
        ctrl, bands, status = [await world.read(address) for address in range(3)]
        tally.check(f"{label}: registers after reset",
                    ctrl == 0x15 and bands >> 4 & 0xF == 8 and bands >> 8 == 1 and not status & 0x7,
                    f"ctrl {ctrl:#06x}, band {bands:#06x}, status {status:#06x}")
    await until_lock(world, 1250)
    await world.advance(40)
    status = await world.read(2)
    tally.check(f"{label}: status shows lock in track", status & 0x1 and status >> 5 == 5, f"status {status:#06x}")

    # loop gain on the pump code that the acquisition chose
    bands = await world.read(1)
    code, used = bands >> 8 & 0xF, bands & 0xF
    gain = parameters.gain(mult, used, world.plant.vctrl, code)
    tally.figures |= {"icp_trim": code, "band": used, "gain": gain,
                      "gain_untrimmed": parameters.gain(mult, used, world.plant.vctrl),
                      "vctrl_from_vpre_mv": (world.plant.vctrl - parameters.vpre) * 1e3}
    tally.check(f"{label}: loop gain after the pump trim", GAIN_RANGE[0] <= gain <= GAIN_RANGE[1],
                f"G {gain:.3f} at code {code}, band {used}")
    await world.advance(1100)
    count = await world.read(3)
    tally.check(f"{label}: monitor count of a window", count >> 15 and abs((count & 0xFFF) - 128 * mult) <= 1,
                f"mon_count {count:#06x}")
    check_lock(tally, world, label, world.release_time)
    check_no_fail(tally, world, label)
    check_sequence(tally, world, label)
    return world


for mult_value, seed_value in ((14, 11), (16, 12), (18, 13)):
    async def cold(dut, mult=mult_value, seed=seed_value):
        async def body(tally):
            return await cold_start(dut, tally, tt_parameters(), mult, seed, f"cold N={mult}")
        await run_case(dut, f"cold_start_{mult}", body)
    cold.__name__ = cold.__qualname__ = f"cold_start_{mult_value}"
    globals()[cold.__name__] = cocotb.test(skip=bool(COLD_PARAMETERS))(cold)


def plant_cold_start(plant, label, mult, seed):
    """A cold-start case around tests/cases/plant_PLANT.json."""
    name = f"cold_start_{plant}_{mult}"

    async def case(dut):
        async def body(tally):
            return await cold_start(dut, tally, corner_parameters(plant), mult, seed, f"{label} N={mult}")
        await run_case(dut, name, body)
    case.__name__ = case.__qualname__ = name
    globals()[name] = cocotb.test(skip=bool(COLD_PARAMETERS))(case)


# cold starts on the measured slow and fast plants
for corner_value, base_seed in (("ss", 110), ("ff", 120)):
    for mult_value in (14, 16, 18):
        plant_cold_start(corner_value, f"cold {corner_value}", mult_value, base_seed + mult_value)

# cold starts on plants measured at 125 C at both supply ends of every process
HOT_PLANTS = ("tt_0v665", "tt_0v735", "ss_0v665", "ss_0v735", "ff_0v665", "ff_0v735")

for point_index, point_value in enumerate(HOT_PLANTS):
    corner_value, supply_value = point_value.split("_")
    for mult_value in (14, 16, 18):
        plant_cold_start(f"hot_{point_value}", f"cold {corner_value} {supply_value.replace('v', '.')} V 125 C",
                         mult_value, 200 + 10 * point_index + mult_value)


@cocotb.test(skip=not COLD_PARAMETERS)
async def cold_start_single(dut):
    async def body(tally):
        band = int(COLD_BAND) if COLD_BAND else None
        world = await cold_start(dut, tally, Parameters.load(COLD_PARAMETERS), COLD_MULT, 21, f"cold N={COLD_MULT}", band)
        locks = world.lock_times()
        if locks:
            tally.figures["lock_us"] = (locks[0] - world.release_time) / 1e6
        return world
    await run_case(dut, "cold_start_single", body)


# calibration that cannot succeed
for fast_value in (True, False):
    async def unreachable_case(dut, fast=fast_value):
        label = "bands 10 % " + ("fast" if fast else "slow")

        async def body(tally):
            world = await powered(dut, unreachable(tt_parameters(), 16, fast), 16, 31 + fast)
            await until_lock(world, 1250)
            await world.advance(20)
            tally.check(f"{label}: ends in cal_fail", world.change_times("cal_fail", 1), "no cal_fail")
            tally.check(f"{label}: never locks", not world.lock_times(), f"lock at {world.lock_times()[:1]}")
            tally.check(f"{label}: never injects", not world.handovers(), f"hand-over at {world.handovers()[:1]}")
            return world
        await run_case(dut, f"unreachable_{'fast' if fast else 'slow'}", body)
    unreachable_case.__name__ = unreachable_case.__qualname__ = f"unreachable_{'fast' if fast_value else 'slow'}"
    globals()[unreachable_case.__name__] = cocotb.test(skip=bool(COLD_PARAMETERS))(unreachable_case)


# lock never declared: three attempts with relock, one without
@cocotb.test(skip=bool(COLD_PARAMETERS))
async def lock_timeout(dut):
    async def body(tally):
        world = None
        for relock, attempts in ((True, 3), (False, 1)):
            label = f"no lock, relock {int(relock)}"
            parameters = tt_parameters()
            parameters.window = 0.0
            writes = [] if relock else [(0, ctrl_word(16, relock=False))]
            world = await powered(dut, parameters, 16, 91 + relock, writes)
            await world.advance(4000, until=lambda w: w.periods[-1].controls["cal_fail"] == 1)
            await world.advance(20)
            rises = world.handovers()
            fails = world.change_times("cal_fail", 1)
            tally.check(f"{label}: {attempts} attempts", len(rises) == attempts, f"{len(rises)} attempts")
            tally.check(f"{label}: then cal_fail", fails and rises and fails[0] > rises[-1], f"cal_fail at {fails[:1]}")
            tally.check(f"{label}: never locks", not world.lock_times(), "lock")
            tally.check(f"{label}: enables low in cal_fail", not world.periods[-1].controls["inj_en"]
                        and not world.periods[-1].controls["pfd_en"], world.periods[-1].controls)
            world.stop()
        return world
    await run_case(dut, "lock_timeout", body)


# R7: errors left by the search, random window phase, hot drift
@cocotb.test(skip=bool(COLD_PARAMETERS))
async def search_errors(dut):
    async def body(tally):
        base = tt_parameters()
        mult = 18
        band = nearest_band(base, mult)
        draw = random.Random(7)
        world = None
        runs = [(error, leakage, False) for error in SEARCH_ERRORS for leakage in (0.0, HOT_LEAKAGE[0])]
        runs += [(error, 0.0, True) for error in SEARCH_ERRORS]
        for error, leakage, forced in runs:
            label = f"R7 {error:+.1%}{' hot' if leakage else ''}{' forced' if forced else ''}"
            factor = target(base, mult) * (1 + error) / base.ring_frequency(band, base.vpre)
            writes = [(1, band), (0, ctrl_word(mult, band_override=True))] if forced else []
            world = await powered(dut, scaled(base, factor, leakage), mult, draw.randrange(1 << 16), writes)
            await until_lock(world, 1250)
            await world.advance(40)
            check_lock(tally, world, label, world.release_time)
            check_no_fail(tally, world, label)
            check_sequence(tally, world, label)
            world.stop()
        return world
    await run_case(dut, "search_errors", body)


# R8: reference held low and high
@cocotb.test(skip=bool(COLD_PARAMETERS))
async def reference_held(dut):
    async def body(tally):
        world = await powered(dut, tt_parameters(), 16, 41)
        await until_lock(world, 1250)
        await world.advance(40)
        for level in (0, 1):
            label = f"R8 ref held {'high' if level else 'low'}"
            if not world.periods[-1].controls["lock"]:
                tally.check(f"{label}: locked before the hold", False)
                return world
            world.hold(level, 500)
            hold_start = world.nominal(world.index)
            await world.advance(500)
            last_edge = max(time for time in world.rises + world.falls if time < hold_start)
            drops = [time for time in world.change_times("lock", 0) if time >= hold_start - 4000]
            tally.check(f"{label}: lock falls within 16 ns", drops and drops[0] - last_edge <= LOST_LIMIT,
                        f"{(drops[0] - last_edge) / 1e3:.1f} ns" if drops else "lock held")
            held = world.periods[-1].controls
            tally.check(f"{label}: preset, enables low", held["preset"] and not held["inj_en"] and not held["pfd_en"],
                        held)
            back = world.nominal(world.index)
            await until_lock(world, 1250)
            await world.advance(40)
            check_lock(tally, world, label, back)
            check_no_fail(tally, world, label, back)
            check_sequence(tally, world, label, back + PERIOD)
        return world
    await run_case(dut, "reference_held", body)


# R9: writes while locked
@cocotb.test(skip=bool(COLD_PARAMETERS))
async def locked_writes(dut):
    async def body(tally):
        world = await powered(dut, tt_parameters(), 16, 51)
        await until_lock(world, 1250)
        await world.advance(40)
        band = await world.read(1) & 0xF
        steps = [("mult 16 to 18", 0, ctrl_word(18)), ("mult 18 to 14", 0, ctrl_word(14)),
                 ("band up by one", 1, band + 1), ("override", 0, ctrl_word(14, band_override=True)),
                 ("band down by one", 1, band)]
        for label, address, data in steps:
            label = f"R9 {label}"
            if not world.periods[-1].controls["lock"]:
                tally.check(f"{label}: locked before the write", False)
                return world
            world.write(address, data)
            await world.advance(2)
            written = world.write_times[-1]
            moment = world.nominal(written[0])
            inj_drop = first_after(world.change_times("inj_en", 0), moment)
            pfd_drop = first_after(world.change_times("pfd_en", 0), moment)
            tally.check(f"{label}: inj_en and pfd_en drop together", inj_drop is not None and inj_drop == pfd_drop
                        and inj_drop - moment <= PERIOD, f"inj_en {inj_drop}, pfd_en {pfd_drop}, write {moment}")
            await until_lock(world, 1250)
            await world.advance(40)
            check_lock(tally, world, label, moment)
            check_no_fail(tally, world, label, moment)
            check_sequence(tally, world, label, moment)
            inj_rise = first_after(world.handovers(), moment)
            pfd_rise = first_after(world.change_times("pfd_en", 1), moment)
            tally.check(f"{label}: no comparison before the new hand-over",
                        inj_rise is not None and pfd_rise is not None and pfd_rise - inj_rise == PERIOD,
                        f"inj_en {inj_rise}, pfd_en {pfd_rise}")
            for time, _ in world.changes["mult"]:
                if time >= moment:
                    tally.check(f"{label}: mult changes with inj_en low", level_at(world.changes["inj_en"], time) == 0,
                                f"at {time} ps")
        return world
    await run_case(dut, "locked_writes", body)


# R11: one missing reference pulse
@cocotb.test(skip=bool(COLD_PARAMETERS))
async def missing_pulse(dut):
    async def body(tally):
        label = "R11 missing pulse"
        world = await powered(dut, tt_parameters(), 16, 61)
        await until_lock(world, 1250)
        await world.advance(40)
        for step in (PHASE_STEP, -PHASE_STEP):
            world.step_phase(step)
            moment = world.nominal(world.index)
            await world.advance(100)
            drops = [time for time in world.change_times("lock", 0) if time >= moment]
            flagged = sum(period.cycle.early or period.cycle.late for period in world.periods if period.time >= moment)
            tally.check(f"reference step of {step} ps: flagged, lock held", flagged and not drops,
                        f"{flagged} flagged cycles, lock fell at {drops[:1]} ps")
        world.hold(0, 1)
        moment = world.nominal(world.index)
        await world.advance(40)
        tally.check(f"{label}: lock lost", [time for time in world.change_times("lock", 0) if time >= moment],
                    "lock held")
        await until_lock(world, 1250)
        await world.advance(40)
        states = [state for time, state, _ in world.states if time >= moment]
        tally.check(f"{label}: relock from the preset", states[:1] == [STATE_PRESET], states[:3])
        status = await world.read(2)
        tally.check(f"{label}: lol set", status & 0x2, f"status {status:#06x}")
        world.write(2, 0x2)
        await world.advance(2)
        status = await world.read(2)
        tally.check(f"{label}: lol cleared by a write of 1", not status & 0x2 and status & 0x1, f"status {status:#06x}")
        check_lock(tally, world, label, moment)
        check_no_fail(tally, world, label, moment)
        check_sequence(tally, world, label, moment + 2 * PERIOD)
        return world
    await run_case(dut, "missing_pulse", body)


def stress(label, leakage):
    """Cases beyond the plan's hot leakage of 5 nA are stress cases, which the bench lists apart."""
    return f"stress {label}" if abs(leakage) > PLAN_LEAKAGE else label


# R12: hot leakage
@cocotb.test(skip=bool(COLD_PARAMETERS))
async def hot_leakage(dut):
    async def body(tally):
        world = None
        for leakage in HOT_LEAKAGE:
            for mult, seed in ((18, 71), (14, 72)):
                label = stress(f"R12 {leakage * 1e9:+.0f} nA N={mult}", leakage)
                parameters = tt_parameters(leakage)
                world = await powered(dut, parameters, mult, seed)
                await until_lock(world, 1250)
                await world.advance(40)
                winnable = abs(leakage) < parameters.icp / 128
                if winnable:
                    check_no_fail(tally, world, label)
                check_lock(tally, world, label, world.release_time)
                check_sequence(tally, world, label)
                world.stop()
        return world
    await run_case(dut, "hot_leakage", body)


# hot leakage on the slow plant, whose acquisition step is the smallest
@cocotb.test(skip=bool(COLD_PARAMETERS))
async def hot_leakage_ss(dut):
    async def body(tally):
        world = None
        for mult, seed in ((18, 73), (14, 74)):
            label = stress(f"R12 ss {SLOW_LEAKAGE * 1e9:+.0f} nA N={mult}", SLOW_LEAKAGE)
            world = await powered(dut, corner_parameters("ss", SLOW_LEAKAGE), mult, seed)
            await until_lock(world, 1250)
            await world.advance(40)
            check_no_fail(tally, world, label)
            check_lock(tally, world, label, world.release_time)
            check_sequence(tally, world, label)
            world.stop()
        return world
    await run_case(dut, "hot_leakage_ss", body)


# monitor
@cocotb.test(skip=bool(COLD_PARAMETERS))
async def monitor(dut):
    tally = Tally("monitor")
    missed = false = 0
    world = None
    try:
        for mult, seed in ((14, 81), (16, 82), (18, 83)):
            world = await powered(dut, tt_parameters(), mult, seed)
            await until_lock(world, 1250)
            await world.advance(40)
            for offset in MONITOR_OFFSETS:
                label = f"monitor N={mult} {offset:+.2%}"
                world.monitor_offset = offset
                start = world.nominal(world.index)
                await world.advance(2 * 1024 + 8)
                flagged = world.periods[-1].controls["mon_err"] == 1
                held = not [time for time in world.change_times("lock", 0) if time >= start]
                tally.check(f"{label}: lock held", held)
                if abs(offset) >= 0.01:
                    missed += not flagged
                else:
                    false += flagged
                if flagged != (abs(offset) >= 0.01):
                    cocotb.log.error("%s: mon_err %d", label, flagged)
            world.monitor_offset = 0.0
            world.stop()
        tally.figures["monitor_missed"] = missed
        tally.figures["monitor_false"] = false
    except Exception as error:
        tally.check("monitor: ran to the end", False, repr(error))
        if world is not None:
            world.stop()
    finally:
        tally.write()
    assert not tally.failed and not missed and not false
