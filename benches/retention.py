#!/usr/bin/env python3
"""Retention bench: write a checkerboard through the ports, stand by, read it back.

Run by signoff once per corner and point, from the project's root.
"""

import os
import re
import subprocess
import sys
import resource
import statistics

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from benchgen import edge_time, idle, includes, macro, read, read_checks, sources, write  # noqa: E402

ROWS = 16
COLUMNS = 16
WORDS = 64
CORE = "xm.xcore"
SOURCE_NODES = {"vdd", "vbench"}

# the supply returns from standby over this window, well before the first read edge
RAMP_START = 2.0
RAMP_END = 4.0


def pattern_word(address, pattern):
    row, column = divmod(address, 4)
    return 0b1111 if (row + column + pattern) % 2 else 0b0000


def cell(row, column, node):
    return f"{CORE}.xarray.xrow{row}.xcell{column}.{node}"


def cells():
    return [(row, column) for row in range(ROWS) for column in range(COLUMNS)]


def header():
    return [f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]


def expand(lines):
    text = "\n".join(lines)
    return text.replace("$ROOT", ROOT).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def run(name, lines):
    deck = f"{name}.sp"
    with open(deck, "w") as handle:
        handle.write(expand(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(f"{name}.log", "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted", log,
                                           re.MULTILINE | re.IGNORECASE):
        sys.exit(f"{name}: simulation failed, see {os.getcwd()}/{name}.log")
    return log


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def values(log):
    found = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def write_deck(pattern):
    cycles = [idle(rst_n=0)] + [write(address, pattern_word(address, pattern))
                                for address in range(WORDS)]
    stop = edge_time(len(cycles) - 1) + 15.0
    lines = ["* retention: pattern written through the ports"] + header()
    lines += includes() + macro() + ["VDD vdd 0 {vdd}"] + sources(cycles)

    # Every node is kept for the last half nanosecond only, to start the standby point from it.
    # The maximum step is given because ngspice would otherwise take it from that short window.
    lines += [".control", "set num_threads=1", "op"]
    for row in range(ROWS):
        lines += [f"let vpwr{row} = v({CORE}.xarray.vpwr{row})", f"let vgnd{row} = v({CORE}.xarray.vgnd{row})",
                  f"echo \"vpwr{row} = $&vpwr{row}\"", f"echo \"vgnd{row} = $&vgnd{row}\""]
    lines += [f"tran 1n {stop:g}n {stop - 0.5:g}n 1n",
              "set filetype=ascii", "write final.raw", "rusage totiter traniter", ".endc", ".end"]
    return lines, len(cycles)


def final_levels(path):
    """Node voltages at the last point of an ASCII rawfile."""
    with open(path) as handle:
        text = handle.read()
    head, values = text.split("Values:\n", 1)
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+$", head.split("Variables:\n", 1)[1], re.MULTILINE)
    numbers = values.split()
    count = len(names)
    # each point is its index followed by one value a variable
    last = numbers[-count:]
    levels = {}
    for name, value in zip(names, last):
        match = re.fullmatch(r"v\((.*)\)", name)
        if match and "#" not in name:
            levels[match.group(1)] = float(value)
    return levels


def standby_deck(pattern, levels, rails, vdd, vstandby):
    cycles = [read(address) for address in range(WORDS)]
    stop = edge_time(len(cycles) - 1) + 20.0
    lines = ["* retention: standby operating point and read through the ports"] + header()
    lines += includes() + macro()
    if vstandby is None:
        lines.append("VDD vdd 0 {vdd}")
    else:
        lines.append(f"VDD vdd 0 pwl(0 {vstandby} {RAMP_START}n {vstandby} {RAMP_END}n {vdd})")
    lines += sources(cycles)

    # the clock idles low until the first edge, so the macro stands by at time 0
    # Every inner node starts where the write left it, except the row rails. A row just
    # written has its rails near the supplies, and Newton from there ends in cells balanced
    # midway, so the rails start from the standby point found before the write.
    starts = dict(levels)
    for row in range(ROWS):
        starts[f"{CORE}.xarray.vpwr{row}"] = rails[0]
        starts[f"{CORE}.xarray.vgnd{row}"] = rails[1]
    for node, value in sorted(starts.items()):
        if node in SOURCE_NODES or node.startswith("in_"):
            continue
        lines.append(f".nodeset v({node})={value:.5f}")
    lines.append(".option gmin=1e-21 abstol=1e-21")

    checks = []
    for row, column in cells():
        q, qb = f"v({cell(row, column, 'q')})", f"v({cell(row, column, 'qb')})"
        rails = f"(v({CORE}.xarray.vpwr{row}) - v({CORE}.xarray.vgnd{row}))"
        checks.append(f"let weak = weak + (abs({q} - {qb}) lt ({rails} / 2))")
        written = levels[cell(row, column, "q")] > levels[cell(row, column, "qb")]
        flipped = f"({q} lt {qb})" if written else f"({q} gt {qb})"
        checks.append(f"let flipped = flipped + {flipped}")

    reads = [(index, pattern_word(address, pattern), ["bit_errors"])
             for index, address in enumerate(range(WORDS))]
    lines += [".control", "set num_threads=1",
              "optran 1 1 1 0 1n 0",
              "op",
              "let weak = 0", "let flipped = 0"] + checks
    for row in range(ROWS):
        lines += [f"let supply{row} = v({CORE}.xarray.vpwr{row}) - v({CORE}.xarray.vgnd{row})",
                  f"echo \"supply{row} = $&supply{row}\""]
    lines += ["echo \"standby_weak_cells = $&weak\"",
              "echo \"standby_flipped_cells = $&flipped\"",
              "save v(vbench) v(q0) v(q1) v(q2) v(q3)",
              f"tran 1n {stop:g}n"]
    lines += read_checks(reads, ["bit_errors"])
    lines += ["echo \"read_bit_errors = $&bit_errors\"", "rusage totiter traniter", ".endc", ".end"]
    return lines, len(cycles)


def main():
    work = os.environ.get("SIGNOFF_DIR", os.getcwd())
    os.chdir(work)
    pattern = int(float(os.environ.get("SIGNOFF_PATTERN", "0")))
    vdd = float(os.environ["SIGNOFF_VDD"])
    standby = os.environ.get("SIGNOFF_VSTANDBY")
    vstandby = float(standby) if standby not in (None, "") else None

    lines, write_cycles = write_deck(pattern)
    found = values(run("write", lines))
    rails = (statistics.median(found[f"vpwr{row}"] for row in range(ROWS)),
             statistics.median(found[f"vgnd{row}"] for row in range(ROWS)))
    levels = final_levels("final.raw")
    missing = [cell(r, c, n) for r, c in cells() for n in ("q", "qb") if cell(r, c, n) not in levels]
    if missing:
        sys.exit(f"write: no level for {len(missing)} storage nodes")

    if vstandby is not None:
        rails = (rails[0] * vstandby / vdd, rails[1] * vstandby / vdd)
    lines, read_cycles = standby_deck(pattern, levels, rails, vdd, vstandby)
    log = run("standby", lines)
    cpu = child_cpu_seconds()
    if "Transient op" in log:
        sys.exit("standby: the operating point fell back to a pseudo-transient one")
    found = values(log)
    for name in ("standby_weak_cells", "standby_flipped_cells", "read_bit_errors"):
        if name not in found:
            sys.exit(f"standby: {name} was not measured")
    if found["standby_weak_cells"] or found["standby_flipped_cells"]:
        sys.exit(f"standby: {found['standby_weak_cells']:g} cells below half the cell supply, "
                 f"{found['standby_flipped_cells']:g} flipped")

    supply = min(found[f"supply{row}"] for row in range(ROWS))
    print(f"standby_cell_supply_v = {supply:.4f}")
    print(f"cpu_s_per_cycle = {cpu / (write_cycles + read_cycles):.2f}")
    print(f"bit_errors = {found['read_bit_errors']:g}")


if __name__ == "__main__":
    main()
