"""Testbench pieces shared by the benches: drivers, clock sources and the link load."""

DRIVER = """.subckt drive in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=21n nfin=2
Nn1 mid in vss vss nmos_rvt l=21n nfin=2
Np2 out mid vdd vdd pmos_rvt l=21n nfin=4
Nn2 out mid vss vss nmos_rvt l=21n nfin=4
cmid mid vss {cwire*cscale}
.ends
"""

TIES = """vtie_hi_src tie_hi_src 0 0
Ntie_hi_p tie_hi tie_hi_src vdrv vdrv pmos_rvt l=21n nfin=2
Ntie_hi_n tie_hi tie_hi_src 0 0 nmos_rvt l=21n nfin=2
vtie_lo_src tie_lo_src 0 {vdd}
Ntie_lo_p tie_lo tie_lo_src vdrv vdrv pmos_rvt l=21n nfin=2
Ntie_lo_n tie_lo tie_lo_src 0 0 nmos_rvt l=21n nfin=2
"""

LINK_LOAD = """clink1 {near} 0 {{100f*cscale}}
rlink {near} {far} {{100*rscale}}
clink2 {far} 0 {{100f*cscale}}
"""


def pwl_clock(edges, high, slew=20e-12, start_high=False):
    """A PWL clock that toggles at each edge time, with linear edges of the given 0-100 % time."""
    level = high if start_high else 0.0
    points = [(0.0, level)]
    for time in edges:
        points.append((time - slew / 2, level))
        level = 0.0 if level else high
        points.append((time + slew / 2, level))
    return "pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"


def reference_edges(period, cycles, first, steps=()):
    """Rising and falling reference edge times; from each (cycle, shift) of steps on, the edges move by shift."""
    edges = []
    for cycle in range(cycles):
        shift = sum(amount for start, amount in steps if cycle >= start)
        rise = first + cycle * period + shift
        edges += [rise, rise + period / 2]
    return edges


def stepped(name, time, vdd, rise=True, slew=20e-12):
    """A control input that switches once, through a two-inverter driver."""
    low, high = (0, vdd) if rise else (vdd, 0)
    return (f"v{name}_src {name}_src 0 pwl(0 {low} {time - slew / 2:.6e} {low} {time + slew / 2:.6e} {high})\n"
            f"x{name}_drv {name}_src {name} vdrv 0 drive\n")
