"""Edge, error, spur, lock and power measurements on ngspice waveforms."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def _table(path):
    """Header names, lowered, and the rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data")

    header = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}") from None
    table = np.array(rows)

    if np.isnan(table).any():
        raise MeasurementError(f"{path}: NaN in the data")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return header, table


def read_waveforms(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array} with "time"."""
    header, table = _table(path)
    waves = {"time": table[:, 0]}
    for name in names:
        if name.lower() not in header[1:]:
            raise MeasurementError(f"{path}: no vector {name} (has {' '.join(header[1:])})")
        waves[name] = table[:, header.index(name.lower())]
    return waves


def final_values(path):
    """Every vector of a wrdata file at its last time point, as {name: value}, time columns left out."""
    header, table = _table(path)
    values = {name: value for name, value in zip(header, table[-1].tolist()) if name != "time"}
    if len(values) != len(header) - header.count("time"):
        raise MeasurementError(f"{path}: a vector appears twice")
    return values


def crossings(time, wave, level, edge):
    """Times at which wave crosses level on a "rise" or "fall" edge, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    high = wave >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise MeasurementError(f"unknown edge {edge!r}, expected rise or fall")
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def injected_errors(ref_edges, fb_edges, period):
    """fb minus ref for the fb edge nearest each reference edge within half a period, NaN where none."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    errors = np.full(len(ref_edges), np.nan)
    if len(fb_edges) == 0:
        return errors
    for cycle, ref in enumerate(ref_edges):
        after = np.searchsorted(fb_edges, ref)
        candidates = fb_edges[max(after - 1, 0):after + 1] - ref
        nearest = candidates[np.argmin(np.abs(candidates))]
        if abs(nearest) < period / 2:
            errors[cycle] = nearest
    return errors


def cycles_per_reference(ref_edges, out_edges, offset):
    """Output edges counted in each window [ref_k + offset, ref_k+1 + offset)."""
    bounds = np.asarray(ref_edges, dtype=float) + offset
    counts = np.searchsorted(np.sort(np.asarray(out_edges, dtype=float)), bounds, side="left")
    return np.diff(counts)


def static_error(errors, last=8):
    """Mean of the last errors."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < last:
        raise MeasurementError(f"static error needs {last} cycles, got {len(errors)}")
    tail = errors[len(errors) - last:]
    if np.isnan(tail).any():
        raise MeasurementError(f"a cycle of the last {last} has no fb edge")
    return float(tail.mean())


def injection_step(ref_edges, out_edges, n, last=8):
    """Static error of the injected edge from the output periods, in s, mean over the last reference cycles.

    The injected edge is the first output edge after each reference edge. A static error moves it
    against where the ring would have put its own edge, so the period that ends on it differs from
    the free-running periods that follow by exactly that error (positive when the injected edge is late).
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    out_edges = np.sort(np.asarray(out_edges, dtype=float))
    if len(ref_edges) < last + 1:
        raise MeasurementError(f"injection step needs {last + 1} reference edges, got {len(ref_edges)}")
    steps = []
    for ref in ref_edges[-last - 1:-1]:
        injected = np.searchsorted(out_edges, ref)
        if injected < 1 or injected + n > len(out_edges):
            raise MeasurementError("the output edges do not cover the reference cycles measured")
        free = np.diff(out_edges[injected:injected + n])
        steps.append(out_edges[injected] - out_edges[injected - 1] - free.mean())
    return float(np.mean(steps))


def spur_dbc(edges, n):
    """Reference spur in dBc from output edge times, over the last whole reference cycles of n edges."""
    edges = np.asarray(edges, dtype=float)
    whole = len(edges) // n
    if whole < 2:
        raise MeasurementError(f"spur needs two reference cycles of {n} edges, got {len(edges)} edges")
    used = edges[len(edges) - whole * n:]

    # the slope comes from edges one reference cycle apart. A least-squares line over a
    # few cycles takes up part of the sawtooth and reads about 0.1 dB low at eight cycles.
    period = np.mean(used[n:] - used[:-n]) / n
    index = np.arange(len(used))
    deviation = used - used[0] - period * index

    fundamental = 2 / len(used) * abs(np.sum(deviation * np.exp(-2j * np.pi * index / n)))
    return 20 * math.log10(math.pi * fundamental / period)


def lock(errors, counts, n, step_cycle=None, window=15e-12, settle=0.5e-12, last=8, start_within=12, step_within=8):
    """Lock from per-cycle errors and output counts, for a run that may take a phase step at step_cycle.

    capture_cycle is the first cycle from which the error stays inside the window (up to the step), and
    recapture_cycles the cycles after the step until it stays inside to the end; None where it never does.
    """
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    end = len(errors) if step_cycle is None else step_cycle
    if not 0 < end <= len(errors) or len(errors) - (0 if step_cycle is None else step_cycle) < last:
        raise MeasurementError(f"{len(errors)} cycles with a step at cycle {step_cycle} leave no {last} settled cycles")

    def capture(segment):
        outside = np.flatnonzero(~(np.abs(segment) <= window))
        first = int(outside[-1]) + 1 if len(outside) else 0
        return first if first < len(segment) else None

    first = capture(errors[:end])
    again = 0 if step_cycle is None else capture(errors[step_cycle:])
    steady = bool(np.all(np.abs(np.diff(errors[-last:])) < settle))
    counted = first is not None and len(counts) > first and bool(np.all(counts[first:] == n))
    locked = int(steady and counted and again is not None and first <= start_within and again <= step_within)
    return {"locked": locked, "capture_cycle": first, "recapture_cycles": again}


def step_model(gain, count, transfer=()):
    """The model's response to a phase step, per unit of the step A, for the count cycles after it.

    The step leaves -A at its own cycle. Each compared error e_k moves vctrl so that the next period
    error falls by G·e_k, and transfer[k - 1], the open-loop error k cycles after a step per unit of the
    error at the step, adds to the k-th cycle (review R40); it holds its last value beyond its end.
    Without transfer the response is G·(1 - G)^(k - 1).
    """
    transfer = [float(value) for value in transfer]
    if not all(math.isfinite(value) for value in transfer):
        raise MeasurementError("the transfer holds a value that is not finite")
    response, drive = [], gain
    for k in range(1, count + 1):
        fed = transfer[min(k, len(transfer)) - 1] if transfer else 0.0
        error = drive - fed
        response.append(error)
        drive -= gain * error
    return np.array(response)


def step_agreement(errors, step_cycle, gain, last=8, transfer=()):
    """Largest gap between a phase-step response and the loop model's, in % of the response's own peak.

    The reference steps at step_cycle. The settled baseline, fitted over the last errors, is removed,
    the model (step_model, with the open-loop transfer where one is given) is driven by the step A that
    the run itself shows at step_cycle, and only the cycles after the first corrected edge count,
    because injection removes the step at once and the bare step would hide the loop gain.
    """
    errors = np.asarray(errors, dtype=float)
    if not 0 < gain < 1:
        raise MeasurementError(f"loop gain {gain} outside 0 to 1")
    if step_cycle < 0 or len(errors) - step_cycle - 1 < last or np.isnan(errors[step_cycle:]).any():
        raise MeasurementError(f"{len(errors)} cycles with a step at cycle {step_cycle} leave no response of {last} cycles")
    # the tail still holds a little of the response, so the baseline is fitted with it, by least squares
    unit = step_model(gain, len(errors) - step_cycle - 1, transfer)
    weight = 1 + unit[-last:]
    baseline = np.sum(weight * (errors[-last:] + unit[-last:] * errors[step_cycle])) / np.sum(weight ** 2)
    step = baseline - errors[step_cycle]
    response = errors[step_cycle + 1:] - baseline
    predicted = step * unit
    peak = np.max(np.abs(response))
    if not peak > 0:
        raise MeasurementError("the step left no response")
    return float(100 * np.max(np.abs(response - predicted)) / peak)


def average_power(time, current, vdd, start, stop):
    """Mean supply power in W over [start, stop] from the ngspice current of the supply source."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"power window {start:g} to {stop:g} s is outside the data "
                               f"({time[0]:g} to {time[-1]:g} s)")

    inner = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inner], [stop]))
    sampled = np.interp(span, time, current)
    charge = np.sum((sampled[1:] + sampled[:-1]) / 2 * np.diff(span))

    # ngspice reports the current into the source's positive node, negative when it delivers
    return float(-vdd * charge / (stop - start))


def pulses_before(time, wave, level, until):
    """Pulses of wave above level that begin before until, one already high at the first sample included."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("pulses need a time and a wave of one equal length")
    if np.isnan(wave).any() or np.isnan(time).any():
        raise MeasurementError("NaN in the wave")
    if not time[0] < until <= time[-1]:
        raise MeasurementError(f"pulse window end {until:g} s is outside the data ({time[0]:g} to {time[-1]:g} s)")
    rises = crossings(time, wave, level, "rise")
    return int(np.count_nonzero(rises < until) + (wave[0] >= level))


def first_correction(errors, step_cycle, last=4):
    """The loop's first correction of a phase step as a share of the step: a measured G.

    The reference steps at step_cycle, and the settled baseline is the mean of the last errors, few
    so that the response's tail biases it little. The step is the baseline less the error at
    step_cycle, and the correction is the error of the next cycle less the baseline.
    """
    errors = np.asarray(errors, dtype=float)
    if step_cycle < 0 or len(errors) - step_cycle - 2 < last or np.isnan(errors[step_cycle:]).any():
        raise MeasurementError(f"{len(errors)} cycles with a step at cycle {step_cycle} leave no response of {last} cycles")
    baseline = float(np.mean(errors[-last:]))
    step = baseline - errors[step_cycle]
    if step == 0:
        raise MeasurementError("the step left no error at its cycle")
    return float((errors[step_cycle + 1] - baseline) / step)


def feedthrough(errors, step_cycle, count=6):
    """The compared error of the count cycles after a reference step, less the error of the cycle
    before it, with the pump idle: what the step leaves in the ring besides the injection.

    The error at step_cycle itself is the step, which injection removes; it is not returned.
    """
    errors = np.asarray(errors, dtype=float)
    if step_cycle < 1 or len(errors) < step_cycle + count + 1:
        raise MeasurementError(f"{len(errors)} cycles leave no {count} cycles after a step at cycle {step_cycle}")
    window = errors[step_cycle - 1:step_cycle + count + 1]
    if not np.all(np.isfinite(window)):
        raise MeasurementError(f"a cycle without a compared error around the step at cycle {step_cycle}")
    return [float(value - window[0]) for value in window[2:]]
