#!/usr/bin/env python3
"""Retention bench: write a checkerboard through the ports, stand by, read it back.

Run by signoff once per corner and point, from the project's root.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import standby  # noqa: E402
from benchgen import edge_time, idle, includes, macro, read, read_checks, sources, write  # noqa: E402
from standby import COLUMNS, ROWS, rail  # noqa: E402

WORDS = 64
CORE = "xm.xcore"

# At reltol 1e-3 both transients stopped with 'timestep too small' (node xbclk.net1) about
# 1.8 ns after a clock edge, as the wordline rises, so they run at 1e-4.
TRANSIENT_TOLERANCE = "option reltol=1e-4"

# the supply returns from standby over this window, well before the first read edge
RAMP_START = 2.0
RAMP_END = 4.0


def pattern_word(address, pattern):
    row, column = divmod(address, 4)
    return 0b1111 if (row + column + pattern) % 2 else 0b0000


def holds_one(row, column, pattern, words=WORDS):
    """The level a cell holds after the write; words left unwritten keep the inverse."""
    one = (row + column + pattern) % 2 == 1
    return one if 4 * row + column % 4 < words else not one


def write_circuit(pattern, words):
    cycles = [idle(rst_n=0)] + [write(address, pattern_word(address, pattern))
                                for address in range(words)]
    return includes() + macro() + ["VDD vdd 0 {vdd}"] + sources(cycles), len(cycles)


def read_circuit(vdd, vstandby, words):
    cycles = [read(address) for address in range(words)]
    if vstandby is None:
        supply = "VDD vdd 0 {vdd}"
    else:
        supply = f"VDD vdd 0 pwl(0 {vstandby} {RAMP_START}n {vstandby} {RAMP_END}n {vdd})"
    return includes() + macro() + [supply] + sources(cycles), len(cycles)


def write_pattern(circuit, cycles, relaxed):
    """The write transient from the standby point of the inverse; returns every node at its end.

    An operating point of the whole macro from scratch needs gmin stepping, and a
    transient from initial conditions starts the periphery's stacks off their rails,
    so the transient starts from the relaxed standby point by plain Newton.
    """
    stop = edge_time(cycles - 1) + 15.0
    lines = ["* retention: pattern written through the ports"] + standby.header(klu=False) + circuit
    lines += standby.nodesets(relaxed) + [standby.TOLERANCES]
    lines += [".control", "set num_threads=1", standby.PLAIN_NEWTON, "save v(vbench)",
              TRANSIENT_TOLERANCE, f"tran 1n {stop:g}n", "wrnodev write.txt", "rusage totiter traniter",
              ".endc", ".end"]
    standby.run("write", lines)
    return standby.read_levels("write.txt")


def scaled(levels, factor):
    """The macro's own nodes scaled to the standby supply; bench buffers stay on vbench."""
    result = dict(levels)
    for node, value in levels.items():
        if node.startswith("xm.") or node in ("q0", "q1", "q2", "q3"):
            result[node] = value * factor
    return result


def standby_read(circuit, cycles, relaxed, written, pattern, words):
    """True operating point from the relaxed rails, cell checks, then every word read."""
    stop = edge_time(cycles - 1) + 20.0
    lines = ["* retention: standby operating point and read through the ports"] + standby.header(klu=False) + circuit
    lines += standby.nodesets(relaxed) + [standby.TOLERANCES]
    lines += [".control", "set num_threads=1", standby.PLAIN_NEWTON, "op"]
    lines += standby.hold_checks(CORE, written)
    lines += ["let op_weak_cells = weak_cells", "let op_cell_supply = cell_supply",
              "print op_weak_cells op_cell_supply"]
    rails = [rail(CORE, kind, row) for row in range(ROWS) for kind in ("vpwr", "vgnd")]
    for index, node in enumerate(rails):
        lines += [f"let op_rail{index} = v({node})", f"print op_rail{index}"]

    # the transient solves its own operating point, so its first point is held against the op
    lines += ["save v(vbench) v(q0) v(q1) v(q2) v(q3) " + " ".join(f"v({node})" for node in rails),
              TRANSIENT_TOLERANCE, f"tran 1n {stop:g}n"]
    for index, node in enumerate(rails):
        lines += [f"let start_rail{index} = v({node})[0]", f"print start_rail{index}"]
    reads = [(index, pattern_word(address, pattern), ["bit_errors"])
             for index, address in enumerate(range(words))]
    lines += read_checks(reads, ["bit_errors"])
    lines += ["print bit_errors", "rusage totiter traniter", ".endc", ".end"]
    found = standby.figures(standby.run("standby", lines))

    names = (["op_weak_cells", "op_cell_supply", "bit_errors"]
             + [f"{kind}_rail{index}" for index in range(len(rails)) for kind in ("op", "start")])
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit(f"standby: {', '.join(missing[:4])} not measured")
    if found["op_weak_cells"]:
        sys.exit(f"standby: {found['op_weak_cells']:g} cells below half their cell supply "
                 "or of the wrong sign")
    moved = max(abs(found[f"op_rail{index}"] - found[f"start_rail{index}"])
                for index in range(len(rails)))
    if moved > 1e-3:
        sys.exit(f"standby: the read transient started {1e3 * moved:.1f} mV away from the operating point")
    return found


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", os.getcwd()))
    pattern = int(float(os.environ.get("SIGNOFF_PATTERN", "0")))
    vdd = float(os.environ["SIGNOFF_VDD"])
    standby_level = os.environ.get("SIGNOFF_VSTANDBY")
    vstandby = float(standby_level) if standby_level not in (None, "") else None
    words = WORDS

    def written(row, column):
        return holds_one(row, column, pattern, words)

    def inverse(row, column):
        return (row + column + pattern) % 2 == 0

    # write from the inverse, so that every written cell flips
    circuit, write_cycles = write_circuit(pattern, words)
    start = standby.cell_levels(CORE, inverse, vdd, 0.0)
    settled = standby.settle("settle", circuit, standby.rail_ties(CORE, "vdd", "0"), start)
    before = standby.relax("relax_write", circuit, standby.rail_ties(CORE, "vdd", "0"), settled)
    levels = write_pattern(circuit, write_cycles, before)

    # standby point of the written cells, at the standby supply
    circuit, read_cycles = read_circuit(vdd, vstandby, words)
    if vstandby is not None:
        levels = scaled(levels, vstandby / vdd)
    relaxed = standby.relax("relax", circuit, standby.rail_ties(CORE, "vdd", "0"), levels)
    found = standby_read(circuit, read_cycles, relaxed, written, pattern, words)

    cpu = standby.child_cpu_seconds()
    print(f"standby_cell_supply_v = {found['op_cell_supply']:.4f}")
    print(f"cpu_s_per_cycle = {cpu / (write_cycles + read_cycles):.2f}")
    print(f"bit_errors = {found['bit_errors']:g}")


if __name__ == "__main__":
    main()
