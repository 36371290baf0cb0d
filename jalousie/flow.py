"""Reports of the OpenROAD flow: slack by library corner, clocking, and routing violations."""

import re

CORNERS = ("slow", "fast")
CHECKS = ("max", "min")

TABLE = re.compile(r"^slack (\S+) (max|min)$")
ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")
UNIT = re.compile(r"^\s*time 1(p|n)s\s*$", re.M)
UNCLOCKED = re.compile(r"There (?:is|are) (\d+) unclocked register/latch pins?")
CHECKED = "clocks checked"
ROUTE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
NET_ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
PIN_ANTENNA = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
NUMBER = r"(-?\d+(?:\.\d+)?(?:e[-+]\d+)?)"
POWER = re.compile(rf"^power fast\n(?:.*\n)*?Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%", re.M)


class ReportError(RuntimeError):
    pass


def time_unit_ns(text):
    units = set(UNIT.findall(text))
    if len(units) != 1:
        raise ReportError("the timing report gives no single time unit")
    return {"p": 1e-3, "n": 1.0}[units.pop()]


def slacks(text):
    """Worst slack in ns of each corner and check, over every path group of sta.tcl's tables."""
    scale = time_unit_ns(text)
    tables = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        head = TABLE.match(line)
        if head:
            current = (head[1], head[2])
            if current in tables:
                raise ReportError(f"slack table {current} is given twice")
            tables[current] = []
            continue
        if current is None:
            continue
        if line.startswith("Group") or (line and set(line) == {"-"}):
            continue
        if not line:
            current = None if tables[current] else current
            continue
        row = ROW.match(line)
        if not row:
            raise ReportError(f"unreadable slack row {line!r}")
        tables[current].append(float(row[2]) * scale)
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            if not tables.get((corner, check)):
                raise ReportError(f"no {check} slack at the {corner} corner")
            worst[corner, check] = min(tables[corner, check])
    return worst


def unclocked(text):
    """Register and latch clock pins that no clock reaches."""
    if CHECKED not in text:
        raise ReportError("the clock check did not run")
    return sum(int(count) for count in UNCLOCKED.findall(text))


def route_violations(log):
    """Violations left by the detailed router and the antenna check at its end."""
    route = ROUTE.findall(log)
    nets = NET_ANTENNA.findall(log)
    pins = PIN_ANTENNA.findall(log)
    if not route:
        raise ReportError("the route log gives no violation count")
    if not nets or not pins:
        raise ReportError("the route log gives no antenna check")
    return int(route[-1]) + int(nets[-1]) + int(pins[-1])


def clock_power_w(text):
    """Total power in W of report_power after the 'power fast' label."""
    found = POWER.search(text)
    if not found:
        raise ReportError("the timing report gives no power")
    internal, switching, leakage, total = (float(value) for value in found.groups())
    if abs(internal + switching + leakage - total) > 0.02 * abs(total) + 1e-12:
        raise ReportError("the power report's total is not the sum of its parts")
    return total
