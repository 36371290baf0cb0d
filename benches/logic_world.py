import math
import random
from dataclasses import dataclass

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer, ValueChange

from jalousie.plant import Cycle, Parameters, Plant

PERIOD = 4000
HALF = PERIOD // 2
FLAG_DELAY = 100
LOST_DELAY = 12000
LOST_RELEASE = 100
TOGGLE_CYCLES = 4
MULT_N = {0: 14, 1: 16, 2: 18, 3: 18}
MULT_CODE = {14: 0, 16: 1, 18: 2}
CONTROLS = ("bias_en", "preset", "acq_up", "acq_dn", "inj_en", "free_run", "pfd_en", "band", "icp_trim", "mult", "lock",
            "cal_fail", "mon_err")
WATCHED = ("inj_en", "free_run", "pfd_en", "lock", "cal_fail", "preset", "acq_up", "acq_dn", "mult", "band", "mon_err")
INPUTS = ("rst_n", "mon_clk", "ref_lost", "early", "late", "reg_wr", "reg_addr", "reg_wdata")


class WorldError(RuntimeError):
    pass


@dataclass
class Period:
    index: int
    time: int
    edge: bool
    controls: dict
    cycle: Cycle
    vctrl_start: float
    free_error: float


def read(handle):
    value = handle.value
    if not value.is_resolvable:
        raise WorldError(f"{handle._name} is {value}")
    return int(value)


def toggles(accumulated, output_cycles):
    """Prescaler toggles as fractions of a period whose output cycles are spread evenly.

    accumulated is the count of output cycles since the last toggle when the period opens. Returns the
    fractions and the count carried into the next period.
    """
    fractions = []
    position = TOGGLE_CYCLES - accumulated
    while position <= output_cycles:
        fractions.append(position / output_cycles)
        position += TOGGLE_CYCLES
    return fractions, output_cycles - (position - TOGGLE_CYCLES)


def synthetic_parameters(leakage=0.0):
    """Stand-in band table at tt: 6.6 % between bands, 1018 ps/V of period at band 8, 4 GHz at vpre."""
    grid = [0.25 + 0.025 * step for step in range(13)]
    slope = 1018e-12 / 250e-12
    rows = [[4.0e9 * 1.066 ** (8 - band) * math.exp(slope * (v - 0.39)) for v in grid] for band in range(16)]
    return Parameters(vctrl=grid, frequency=rows, icp=40e-6, c_int=3e-12, vpre=0.39, leakage=leakage)


class World:
    """The plant, reference, detector and prescaler around mdll_ctrl, advanced one reference period at a time."""

    def __init__(self, dut, parameters, *, seed=0, vctrl=None):
        self.dut = dut
        self.parameters = parameters
        self.plant = Plant(parameters, vctrl=vctrl, seed=seed)
        self.random = random.Random(seed)
        self.ref = dut.ref
        self.origin = 0
        self.index = 0
        self.now = 0
        self.level = 0
        self.shift = {}
        self.held = {}
        self.monitor_offset = 0.0
        self.accumulated = self.random.uniform(0, TOGGLE_CYCLES)
        self.mon_level = self.random.randrange(2)
        self.last_rise = None
        self.ref_lost = 0
        self.lost_changes = []
        self.release_at = None
        self.release_time = None
        self.writes = []
        self.write_times = []
        self.active_write = None
        self.active_read = False
        self.read_request = None
        self.read_value = None
        self.periods = []
        self.rises = []
        self.falls = []
        self.changes = {name: [] for name in WATCHED}
        self.states = []
        self.tasks = []

    # set-up
    async def start(self, reset_cycles=4):
        dut = self.dut
        for name in INPUTS:
            getattr(dut, name).value = 0
        dut.mon_clk.value = self.mon_level
        self.ref.value = 0
        await Timer(PERIOD, "ps")
        self.origin = int(get_sim_time("ps")) + PERIOD
        self.now = int(get_sim_time("ps"))
        for name in WATCHED:
            self.tasks.append(cocotb.start_soon(self.watch(name, getattr(dut, name))))
        self.tasks.append(cocotb.start_soon(self.watch_state()))
        await self.advance(reset_cycles)

    def stop(self):
        for task in self.tasks:
            task.cancel()

    async def watch(self, name, handle):
        while True:
            await ValueChange(handle)
            value = handle.value
            self.changes[name].append((int(get_sim_time("ps")), int(value) if value.is_resolvable else None))

    async def watch_state(self):
        sequencer = self.dut.sequence_control
        while True:
            await ValueChange(sequencer.state)
            self.states.append((int(get_sim_time("ps")), int(sequencer.state.value),
                                int(sequencer.window_count.value)))

    def release_reset(self, delay=1000):
        self.release_at = self.nominal(self.index) + delay

    # stimulus
    def nominal(self, index):
        return self.origin + index * PERIOD + self.shift_at(index)

    def shift_at(self, index):
        shift = 0
        for start, value in self.shift.items():
            if index >= start:
                shift = value
        return shift

    def step_phase(self, picoseconds, after=0):
        self.shift[self.index + after] = self.shift_at(self.index + after) + picoseconds

    def hold(self, level, cycles, after=0):
        for index in range(self.index + after, self.index + after + cycles):
            self.held[index] = level

    def write(self, address, data):
        self.writes.append((address, data))

    async def read(self, address, limit=8):
        self.read_request, self.read_value = address, None
        await self.advance(limit, until=lambda world: world.read_value is not None)
        if self.read_value is None:
            raise WorldError(f"register {address} was never read")
        return self.read_value

    # time
    async def at(self, time):
        if time < self.now:
            raise WorldError(f"event at {time} ps is behind the world at {self.now} ps")
        if time > self.now:
            await Timer(time - self.now, "ps")
            self.now = time

    def set_ref(self, level, time):
        if level != self.level:
            self.ref.value = level
            self.level = level
            (self.rises if level else self.falls).append(time)

    async def advance(self, cycles, until=None):
        for _ in range(cycles):
            await self.period()
            if until is not None and until(self):
                return True
        return until is None

    async def period(self):
        dut = self.dut
        index = self.index
        start, end = self.nominal(index), self.nominal(index + 1)
        edge = index not in self.held
        first = 1 if edge else self.held[index]
        second = 1 if self.held.get(index + 1) == 1 else 0

        events = []
        if self.release_at is not None and start <= self.release_at < end:
            events.append((self.release_at, 0, "release"))
        if edge:
            events.append((start + LOST_RELEASE, 1, "lost_fall"))
        events.append((start + FLAG_DELAY, 2, "flags"))
        events.append((start + HALF, 3, "half"))
        if not edge and self.last_rise is not None and not self.ref_lost:
            if start <= self.last_rise + LOST_DELAY < end:
                events.append((self.last_rise + LOST_DELAY, 4, "lost_rise"))

        # edge of the period, with the controls as they stood before it
        await self.at(start)
        controls = {name: read(getattr(dut, name)) for name in CONTROLS}
        vctrl_start = self.plant.vctrl
        n = MULT_N[controls["mult"]]
        free_error = self.parameters.ring_frequency(controls["band"], vctrl_start) / (n * self.parameters.f_ref) - 1
        cycle = self.plant.cycle(
            n=n, band=controls["band"], bias_en=controls["bias_en"], preset=controls["preset"],
            acq_up=controls["acq_up"], acq_dn=controls["acq_dn"], inj_en=controls["inj_en"],
            free_run=controls["free_run"], pfd_en=controls["pfd_en"], icp_trim=controls["icp_trim"], ref_edge=edge,
            ref_shift=(self.shift_at(index) - self.shift_at(index - 1)) * 1e-12)
        self.periods.append(Period(index, start, edge, controls, cycle, vctrl_start, free_error))
        if self.read_request is not None and self.read_value is None and self.active_read:
            self.read_value = read(dut.reg_rdata)
            self.read_request = None
        self.set_ref(first, start)
        if edge:
            self.last_rise = start

        # prescaler edges over the period
        fractions, self.accumulated = toggles(self.accumulated, cycle.output_cycles * (1 + self.monitor_offset))
        events += [(start + round(fraction * (end - start)), 5, "toggle") for fraction in fractions]

        for time, _, kind in sorted(events):
            await self.at(time)
            if kind == "release":
                dut.rst_n.value = 1
                self.release_time = time
                self.release_at = None
            elif kind == "lost_fall":
                if self.ref_lost:
                    dut.ref_lost.value = 0
                    self.ref_lost = 0
                    self.lost_changes.append((time, 0))
            elif kind == "flags":
                dut.early.value = int(cycle.early)
                dut.late.value = int(cycle.late)
            elif kind == "half":
                self.set_ref(second, time)
                self.registers()
            elif kind == "lost_rise":
                if not self.ref_lost and self.last_rise is not None and time - self.last_rise >= LOST_DELAY:
                    dut.ref_lost.value = 1
                    self.ref_lost = 1
                    self.lost_changes.append((time, 1))
            elif kind == "toggle":
                self.mon_level ^= 1
                dut.mon_clk.value = self.mon_level
        self.index += 1

    def registers(self):
        dut = self.dut
        self.active_read = False
        if self.active_write is not None:
            dut.reg_wr.value = 0
            self.active_write = None
        if self.writes:
            self.active_write = self.writes.pop(0)
            address, data = self.active_write
            dut.reg_wr.value = 1
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            self.write_times.append((self.index + 1, address, data))
        elif self.read_request is not None:
            dut.reg_addr.value = self.read_request
            self.active_read = True

    # observation
    def lock_times(self):
        return [time for time, value in self.changes["lock"] if value == 1]

    def ref_lost_at(self, time):
        level = 0
        for when, value in self.lost_changes:
            if when > time:
                break
            level = value
        return bool(level)

    def change_times(self, name, value=None):
        return [time for time, level in self.changes[name] if value is None or level == value]

    def handovers(self):
        """Times at which injection starts: inj_en rising while free_run is low."""
        free = self.changes["free_run"]
        return [time for time in self.change_times("inj_en", 1)
                if not [level for when, level in free if when <= time][-1:] == [1]]
