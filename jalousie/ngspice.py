"""Decks, corner headers and ngspice runs shared by the benches."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mdll.limits.toml"
NETLISTS = ROOT / "build" / "netlist"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters", re.M)


class SimulationError(RuntimeError):
    pass


def corner(name):
    """The corner of the locked limits file, as a dict with process, vdd, temp and params."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    for entry in table["corner"]:
        if entry["name"] == name:
            return entry
    raise SimulationError(f"no corner {name} in {LIMITS.name}")


def header(name=None, temp=None, vdd=None):
    """Models, temperature and corner parameters. Under signoff, its own header is used."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and name is None:
        text = Path(given).read_text()
    else:
        entry = corner(name or "tt")
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines = [f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
                 f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
        lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
        text = "\n".join(lines) + "\n"
    if temp is not None:
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
    if vdd is not None:
        text, found = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={float(vdd):g}", text)
        if found != 1:
            raise SimulationError("the header must set vdd once")
    return wire_scaled(text, os.environ.get("JALOUSIE_WIRE", "1"))


def wire_scaled(text, factor):
    """The header with its estimated wire load multiplied by factor, the stand-in for layout."""
    try:
        factor = float(factor)
    except ValueError:
        raise SimulationError(f"wire load factor {factor!r} is not a number") from None
    if not factor > 0:
        raise SimulationError(f"wire load factor {factor} must be positive")
    found = re.findall(r"(?m)^\.param cwire=(\d+(?:\.\d*)?)f\s*$", text)
    if len(found) != 1:
        raise SimulationError("the header must set cwire once, in fF")
    if factor == 1:
        return text
    return re.sub(r"(?m)^\.param cwire=.*$", f".param cwire={float(found[0]) * factor:g}f", text)


def vdd(text):
    return float(re.search(r"(?m)^\.param vdd=(\S+)", text)[1])


def netlist():
    """The leaf cells: signoff's copy under signoff, else the ones built by make."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    files = sorted(NETLISTS.glob("*.spice"))
    if not files:
        raise SimulationError(f"no netlists in {NETLISTS}; run make netlist")
    return "\n".join(path.read_text() for path in files)


def spiceinit(folder):
    """ngspice reads .spiceinit from the run folder where signoff has not set its own."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (Path(folder) / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def run(deck, folder, name, stop=None):
    """Run a deck in folder and return its log. A run that errs, or stops short of stop seconds, raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise SimulationError(f"{name}: ngspice failed ({found[0] if found else f'exit {done.returncode}'}); see {folder / (name + '.log')}")
    if stop is not None:
        reached = [float(value) for value in re.findall(r"(?m)^reached\s*=\s*(\S+)", log)]
        if not reached or reached[-1] < stop * 0.999:
            raise SimulationError(f"{name}: the transient stopped short of {stop:g} s; see {folder / (name + '.log')}")
    return log
