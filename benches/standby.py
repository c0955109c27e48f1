"""Standby operating points of the macro by continuation from tied rails.

A row has two DC solutions on its clamps: the held one, and a collapsed one in
which the 16 cells sit mid-rail and their crowbar current holds VPWR and VGND
together. Newton from nodesets alone often lands on the collapsed one, so the
rails are first tied to bench targets and the ties are opened a decade at a
time in a DC sweep, each point starting from the one before. The last point
then seeds a true .op with plain Newton and no fallback.
"""

import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from benchgen import (COLUMNS, DATA_BITS, INPUTS, ROWS, cell_node, hold_checks,  # noqa: E402,F401
                      includes, macro, rail, storage_nodes)

# the ties start at 1 S and end at 1e-20 S, far below the cells' leakage
DECADES = 20
DECADE_STEP = 0.5

# gmin and abstol stay far below the femtoampere currents at -40 C
TOLERANCES = ".option gmin=1e-21 abstol=1e-21"

PLAIN_NEWTON = "optran 1 0 0 0 1n 0"

# at -40 C the first point of the sweep does not converge at reltol 1e-4 (the bench
# default); the continuation runs at 1e-3 and the true .op that follows at 1e-4
RELAX_TOLERANCES = TOLERANCES + " reltol=1e-3 itl2=500"

FAILURES = re.compile(r"^\s*Error|simulation\(s\) aborted|Transient op started|"
                      r"gmin stepping|source stepping|iteration limit|Timestep too small|"
                      r"singular matrix|no convergence", re.MULTILINE | re.IGNORECASE)


def header(klu=True):
    """Models, temperature and parameters from signoff, then the leaf cells.

    Every macro deck runs with KLU unless klu is False."""
    lines = [f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    return lines + [".option klu"] * klu


def rail_ties(prefix, power, ground):
    """A tie of every row's VPWR to power and VGND to ground, for relax."""
    pairs = []
    for row in range(ROWS):
        pairs += [(rail(prefix, "vpwr", row), power), (rail(prefix, "vgnd", row), ground)]
    return pairs


SUPPLIES = ("vdda", "vddb", "vddw", "vdd")

# nodes that the bench's own sources drive take no nodeset
SOURCE_NODES = {"vbench", "tie_decades", *SUPPLIES} | {f"in_{name.lower()}" for name in INPUTS}


def idle_macro():
    """The macro core XM at rest (clock low, CE low, RST_N high), its own supplies,
    the bench buffers and the flip-flop loads."""
    lines = macro("XM", core=True)
    lines += [f"V{supply.upper()} {supply} 0 {{vdd}}" for supply in SUPPLIES]
    for name in INPUTS:
        level = "{vdd}" if name == "RST_N" else "0"
        lines.append(f"V{name} in_{name.lower()} 0 {level}")
    return lines


def expand(lines):
    text = "\n".join(lines)
    return text.replace("$ROOT", ROOT).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


# the two notes of an operating point that gmin stepping found; a failed stepping still fails
GMIN_STEPPING_FOUND = re.compile(r"^Note: (Starting dynamic gmin stepping|Dynamic gmin stepping completed)$",
                                 re.MULTILINE)


def failed(log, gmin_stepping=False):
    """Whether a log reports a failure; with gmin_stepping, an operating point that gmin stepping found is none."""
    return FAILURES.search(GMIN_STEPPING_FOUND.sub("", log) if gmin_stepping else log) is not None


def run(name, lines, gmin_stepping=False):
    """Run one deck in the current folder; exit when ngspice reports any failure.

    With gmin_stepping set, an operating point found by gmin stepping is no failure."""
    deck = f"{name}.sp"
    with open(deck, "w") as handle:
        handle.write(expand(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(f"{name}.log", "w") as handle:
        handle.write(log)
    if result.returncode != 0 or failed(log, gmin_stepping):
        sys.exit(f"{name}: simulation failed, see {os.getcwd()}/{name}.log")
    return log


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures(log):
    """Every 'name = number' line of a log, by lower-case name."""
    found = {}
    for match in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+|nan|-nan|inf)\s*$", log, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def measure(name, lines, keys, gmin_stepping=False):
    """Run a deck and return its figures, stopping when any of keys was not printed."""
    found = figures(run(name, lines, gmin_stepping))
    missing = [key for key in keys if key not in found]
    if missing:
        sys.exit(f"{name}: {', '.join(missing)} not measured")
    return found


def read_levels(path):
    """Node voltages from a file written by wrnodev."""
    levels = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\.ic\s+v\((\S+)\)\s*=\s*(\S+)", line)
            if match:
                levels[match.group(1)] = float(match.group(2))
    return levels


def tie_lines(ties, strength="pow(10, -v(tie_decades))"):
    """One B-source conductance a rail, from the rail to its target node."""
    lines = []
    for index, (rail, target) in enumerate(ties):
        lines.append(f"BTIE{index} {rail} 0 i = (v({rail}) - v({target})) * {strength}")
    return lines


def nodesets(levels, skip=SOURCE_NODES):
    """A .nodeset for every inner node, leaving out the nodes that sources drive."""
    lines = []
    for node, value in sorted(levels.items()):
        if node in skip or "#" in node:
            continue
        lines.append(f".nodeset v({node})={value:.6g}")
    return lines


def settle(name, circuit, ties, start, time="3n", step="20p", usage=()):
    """A short transient from .ic levels with the rails tied firmly; returns every node.

    step is the transient's print step, which also caps its time step. usage holds
    control lines that end the deck, such as an rusage report."""
    lines = [f"* {name}: periphery settled from initial levels, rails tied"] + header() + circuit
    lines += tie_lines(ties, "1")
    lines += [f".ic v({node})={value}" for node, value in sorted(start.items())]
    lines += [".control", "set num_threads=1", "save v(vdd)",
              f"tran {step} {time} uic", f"wrnodev {name}.txt", *usage, ".endc", ".end"]
    run(name, lines)
    return read_levels(f"{name}.txt")


def relax(name, circuit, ties, levels, skip=SOURCE_NODES, usage=()):
    """Open the rail ties a decade at a time; returns every node at the last point.

    usage holds control lines that end the deck, such as an rusage report."""
    lines = [f"* {name}: rail ties opened from 1 S to 1e-{DECADES} S"] + header() + circuit
    lines.append("VTIE tie_decades 0 0")
    lines += tie_lines(ties)
    lines += nodesets(levels, skip)
    lines.append(RELAX_TOLERANCES)
    first = ties[0][0]
    lines += [".control", "set num_threads=1", PLAIN_NEWTON, f"save v({first})",
              f"dc VTIE 0 {DECADES} {DECADE_STEP}", f"wrnodev {name}.txt",
              f"let rail_start = v({first})[0]", f"let rail_end = v({first})[length(v({first})) - 1]",
              "print rail_start rail_end", *usage, ".endc", ".end"]
    run(name, lines)
    return read_levels(f"{name}.txt")


def checkerboard(row, column):
    return (row + column) % 2 == 1


def cell_levels(prefix, written, high, low):
    """.ic levels for every storage node at full levels of the given rails."""
    levels = {}
    for row in range(ROWS):
        levels[rail(prefix, "vpwr", row)] = high
        levels[rail(prefix, "vgnd", row)] = low
        for column in range(COLUMNS):
            one = written(row, column)
            levels[cell_node(row, column, "q", prefix)] = high if one else low
            levels[cell_node(row, column, "qb", prefix)] = low if one else high
    return levels


def latch_levels(prefix, word, level):
    """Each sense amplifier's SR latch and Q set to the bits of word."""
    levels = {}
    for bit in range(DATA_BITS):
        one = (word >> bit) & 1
        sense = f"{prefix}.xcolumn.xsense{bit}"
        levels[f"{sense}.y"] = 0.0 if one else level
        levels[f"{sense}.x"] = level if one else 0.0
        levels[f"q{bit}"] = level if one else 0.0
    return levels
