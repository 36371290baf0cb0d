"""Phase-domain plant of the ring, pump and PFD, one reference cycle at a time."""

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

SUPPLY = 0.7

# Icp of the main pump is icp (3 + code) / 4, so code 1 is the pump as measured; the acquisition
# current stays icp / 128 at every code. A PFD pulse carries icp_pulsed, the pump's charge per
# second of pulse width, which is measured apart from the DC current icp
TRIM_BASE = 3
TRIM_MEASURED = 1

# fields that a plant file may leave out
OPTIONAL = {"icp_pulsed"}

# a measured plant file names the command that wrote it under this key
GENERATOR = "generator"


def trim_scale(code):
    if code not in range(16):
        raise ValueError(f"no pump code {code}")
    return (TRIM_BASE + code) / (TRIM_BASE + TRIM_MEASURED)


def nearest_code(gain, target=0.234):
    """Pump code whose G lies nearest the target, from G at code 1."""
    if not gain > 0:
        raise ValueError(f"G must be positive, not {gain}")
    return min(range(16), key=lambda code: abs(gain * trim_scale(code) - target))


class ParameterError(ValueError):
    pass


@dataclass
class Parameters:
    vctrl: list[float]
    frequency: list[list[float]]
    icp: float
    c_int: float
    vpre: float
    leakage: float = 0.0
    f_ref: float = 250e6
    window: float = 15e-12
    capture: float = 40e-12
    preset_tau: float = 6e-9
    icp_pulsed: float | None = None

    def __post_init__(self):
        try:
            self.vctrl = [float(v) for v in self.vctrl]
            self.frequency = [[float(f) for f in row] for row in self.frequency]
            if self.icp_pulsed is None:
                self.icp_pulsed = self.icp
            for field in fields(self)[2:]:
                setattr(self, field.name, float(getattr(self, field.name)))
        except (TypeError, ValueError) as error:
            raise ParameterError(f"not a number: {error}") from None

        grid = np.array(self.vctrl)
        if len(grid) < 2 or np.any(np.diff(grid) <= 0):
            raise ParameterError("vctrl must hold at least two ascending levels")
        if not self.frequency or any(len(row) != len(grid) for row in self.frequency):
            raise ParameterError(f"every band needs {len(grid)} frequencies, one for each vctrl level")
        values = [self.icp, self.icp_pulsed, self.c_int, self.f_ref, self.capture, self.preset_tau]
        if min(min(row) for row in self.frequency) <= 0 or min(values) <= 0 or self.window < 0:
            raise ParameterError("frequencies, icp, icp_pulsed, c_int, f_ref, capture and preset_tau must be positive")
        if not all(math.isfinite(v) for v in [*self.vctrl, *sum(self.frequency, []), *values]):
            raise ParameterError("not finite")

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            table = json.loads(path.read_text())
        except OSError as error:
            raise ParameterError(f"{path}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: not JSON: {error}") from None
        if not isinstance(table, dict):
            raise ParameterError(f"{path}: expected an object")
        if not isinstance(table.pop(GENERATOR, ""), str):
            raise ParameterError(f"{path}: {GENERATOR} must be text")
        # a plant measured before the pump's pulsed case has no icp_pulsed and takes the DC current
        names = {field.name for field in fields(cls)}
        missing, unknown = sorted(names - set(table) - OPTIONAL), sorted(set(table) - names)
        if missing or unknown:
            raise ParameterError(f"{path}: missing {missing}, unknown {unknown}")
        return cls(**table)

    def dump(self, path, generator=None):
        table = ({GENERATOR: generator} if generator else {}) | asdict(self)
        Path(path).write_text(json.dumps(table, indent=1) + "\n")

    def _band(self, band):
        if band not in range(len(self.frequency)):
            raise ParameterError(f"no band {band}, the table has {len(self.frequency)}")
        return np.array(self.frequency[band])

    def _curve(self, band):
        # not-a-knot spline: a parabola through three levels, so the slope at the lock point follows
        # the curvature that a straight segment would hide
        row = self._band(band)
        if len(row) == 2:
            return lambda v, nu=0: (row[0] + (row[1] - row[0]) * (v - self.vctrl[0]) / (self.vctrl[1] - self.vctrl[0])
                                    if nu == 0 else (row[1] - row[0]) / (self.vctrl[1] - self.vctrl[0]))
        return CubicSpline(self.vctrl, row, bc_type="not-a-knot")

    def ring_frequency(self, band, vctrl):
        """Free-running frequency on the smooth curve through the table, vctrl held to the table's span."""
        held = min(max(vctrl, self.vctrl[0]), self.vctrl[-1])
        return float(self._curve(band)(held))

    def kd(self, band, vctrl):
        """Slope of the ring period against vctrl, s/V, on the same curve (its end slope outside)."""
        held = min(max(vctrl, self.vctrl[0]), self.vctrl[-1])
        curve = self._curve(band)
        return float(-curve(held, 1) / curve(held) ** 2)

    def gain(self, n, band, vctrl, code=TRIM_MEASURED):
        return n * abs(self.kd(band, vctrl)) * self.icp_pulsed * trim_scale(code) / self.c_int


@dataclass
class Cycle:
    output_cycles: float
    early: bool
    late: bool
    error: float | None
    injected: bool
    vctrl: float


class Plant:
    """The ring, pump and PFD seen from the controller, advanced one reference period a call.

    Times are taken from the rising reference edge that opens the call. ref_shift makes that edge
    arrive later than one reference period after the last one, and every later edge keeps the shift,
    so a single call with ref_shift is a reference phase step. A missing edge is taken at its nominal
    time. With inj_en low the counter is held. free_run then lets the ring run free on line; without
    it sel stays high and the ring follows ref, one output cycle a period. free_run high also keeps
    sel low with inj_en high, so nothing is injected. A PFD enabled without injection never sees fb,
    so it holds up on for the whole period. Leakage is charged in every period, pump pulses
    at the edge, and vctrl stays between the rails. The plant draws no random numbers, so seed only
    names the run.
    """

    def __init__(self, parameters, vctrl=None, seed=0):
        self.parameters = parameters
        self.vctrl = parameters.vpre if vctrl is None else float(vctrl)
        self.seed = seed
        self.injecting = False
        self.feedback = 0.0

    def cycle(self, *, n, band, bias_en, preset, acq_up, acq_dn, inj_en, pfd_en, ref_edge=True, ref_shift=0.0,
              free_run=None, icp_trim=TRIM_MEASURED):
        parameters = self.parameters
        period = 1 / parameters.f_ref
        if acq_up and acq_dn:
            raise ValueError("acq_up and acq_dn are both high")
        if n <= 0:
            raise ValueError(f"n must be positive, not {n}")

        measured = parameters.icp if bias_en else 0.0
        icp = measured * trim_scale(icp_trim)
        pulsed = (parameters.icp_pulsed if bias_en else 0.0) * trim_scale(icp_trim)
        vpre = parameters.vpre if bias_en else 0.0
        shift = float(ref_shift) if ref_edge else 0.0
        error, early, late, injected = None, False, False, False
        pulse = 0.0
        current = parameters.leakage + (measured / 128 if acq_up else -measured / 128 if acq_dn else 0.0)
        restart = None

        # free_run holds sel low whatever inj_en does, so nothing is injected; None lets the ring
        # run free exactly while inj_en is low
        if free_run is None:
            free_run = not inj_en
        inj_en = inj_en and not free_run
        held = not inj_en and not free_run

        # edge at the start of the period
        if inj_en and not self.injecting:
            if ref_edge:
                self.injecting, injected, restart = True, True, 0.0
                if pfd_en:
                    error = 0.5 / parameters.ring_frequency(band, self.vctrl)
                    late = error > parameters.window
                    pulse = pulsed * error
        elif inj_en:
            arrival = self.feedback - (period + shift)
            if ref_edge:
                if pfd_en:
                    error = arrival
                    early, late = error < -parameters.window, error > parameters.window
                    pulse = pulsed * error
                injected = abs(arrival) <= parameters.capture
                restart = 0.0 if injected else wrap(arrival, period)
            else:
                if pfd_en:
                    early = True
                    current -= icp * min(max(period - arrival, 0.0), period) / period
                restart = wrap(arrival, period)
        else:
            self.injecting = False
            if pfd_en and ref_edge:
                late = True
                current += icp

        # control node over the period
        start = clamp(self.vctrl + pulse / parameters.c_int)
        end = start + current * period / parameters.c_int
        if preset:
            end = vpre + (end - vpre) * math.exp(-period / parameters.preset_tau)
        end = clamp(end)
        frequency = parameters.ring_frequency(band, (start + end) / 2)

        # ring over the period
        if self.injecting:
            self.feedback = restart + n / frequency
        output_cycles = float(n) if injected else 1.0 if held else frequency * period
        self.vctrl = end
        return Cycle(output_cycles, bool(early), bool(late), error, injected, end)


def wrap(time, period):
    return (time + period / 2) % period - period / 2


def clamp(vctrl):
    return min(max(vctrl, 0.0), SUPPLY)
