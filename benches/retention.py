#!/usr/bin/env python3
"""Retention bench: the written checkerboard restarted from its standby operating point,
one word of every fourth row read back, then every cell compared with the pattern.

Run by signoff once per corner and point, from the project's root.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import standby  # noqa: E402
from benchgen import (CORE, DATA_BITS, PERIOD, edge_time, includes, macro, openings,  # noqa: E402
                      read, read_checks, sources, transient)
from standby import ROWS, rail  # noqa: E402

SELECTS = 4
ALL_ONES = 0b1111

# the supply returns from standby over this window, well before the first read edge
RAMP_START = 2.0
RAMP_END = 4.0

# the cells are compared once the last access pulse has ended
END_CHECK = 15.0

# the runs at the upper supply end read the other half of the rows
SUPPLY_MIDDLE = 1.2


def pattern_word(address, pattern):
    row, select = divmod(address, SELECTS)
    return ALL_ONES if (row + select + pattern) % 2 else 0


def read_plan(pattern, upper=False):
    """(address, expected word) of each read. The four runs of a corner (two patterns at the
    two supply ends) read every row once between them: the rows of one residue mod 4, the
    top and bottom one first, on selects 0 to 3, so that every word differs from the one
    before."""
    quarter = pattern % 2 + 2 * upper
    rows = [quarter, quarter + 12, quarter + 4, quarter + 8]
    return [(SELECTS * row + select, pattern_word(SELECTS * row + select, pattern))
            for select, row in enumerate(rows)]


def latch_start(plan):
    """The Q latches start on the inverse of the first word read."""
    return ~plan[0][1] & ALL_ONES


def plan_faults(plan, latches, pattern, upper=False):
    """Reasons why a read sequence could pass with a stuck Q latch or skip a row."""
    faults = []
    quarter = pattern % 2 + 2 * upper
    rows = sorted(address // SELECTS for address, _ in plan)
    if rows != list(range(quarter, ROWS, 4)):
        faults.append(f"rows read {rows}, not each row of residue {quarter} mod 4 once")
    selects = {address % SELECTS for address, _ in plan}
    if selects != set(range(SELECTS)):
        faults.append(f"column selects {sorted(selects)} only")
    for index, ((_, before), (address, word)) in enumerate(zip(plan, plan[1:]), start=1):
        if word == before:
            faults.append(f"read {index} (address {address}) expects the word of the read before")
    if plan and (latches ^ plan[0][1]) != ALL_ONES:
        faults.append(f"latches start at {latches:04b}, not the inverse of {plan[0][1]:04b}")
    return faults


def cycles_of(plan):
    return [read(address) for address, _ in plan]


def circuit(plan, supply):
    return includes() + macro() + [supply] + sources(cycles_of(plan))


def read_deck(lines_of_circuit, relaxed, plan, latches, written, stop):
    rails = [rail(CORE, kind, row) for row in range(ROWS) for kind in ("vpwr", "vgnd")]
    outputs = [f"q{bit}" for bit in range(DATA_BITS)]

    lines = ["* retention: standby operating point of the pattern, then reads of four rows"]
    lines += standby.header(klu=True) + lines_of_circuit
    lines += standby.nodesets(relaxed) + [standby.TOLERANCES]
    lines += [".control", "set num_threads=1", standby.PLAIN_NEWTON, "op"]
    lines += standby.hold_checks(CORE, written)
    lines += ["let op_weak_cells = weak_cells", "let op_cell_supply = cell_supply",
              "print op_weak_cells op_cell_supply"]
    for index, node in enumerate(rails):
        lines += [f"let op_rail{index} = v({node})", f"print op_rail{index}"]
    for bit, node in enumerate(outputs):
        lines += [f"let op_q{bit} = v({node})", f"print op_q{bit}"]

    # the transient solves its own operating point, so its first point is checked again
    lines += ["save v(vbench) " + " ".join(f"v({node})" for node in outputs),
              "save " + " ".join(f"v({node})" for node in standby.storage_nodes(CORE))]
    lines += transient(stop, openings(cycles_of(plan)))
    lines += standby.hold_checks(CORE, written, "[0]")
    lines += ["let start_weak_cells = weak_cells", "print start_weak_cells"]
    for index, node in enumerate(rails):
        lines += [f"let start_rail{index} = v({node})[0]", f"print start_rail{index}"]
    for bit, node in enumerate(outputs):
        lines += [f"let start_q{bit} = v({node})[0]", f"print start_q{bit}"]

    # wrong bits read, then every cell against the pattern at the end
    reads = [(index, word, ["read_errors"]) for index, (_, word) in enumerate(plan)]
    lines += read_checks(reads, ["read_errors"])
    lines += ["let final_point = length(v(vbench)) - 1"]
    lines += standby.hold_checks(CORE, written, "[final_point]")
    lines += ["let end_weak_cells = weak_cells", "let bit_errors = read_errors + end_weak_cells",
              "print read_errors end_weak_cells bit_errors short",
              "rusage totiter", ".endc", ".end"]

    names = (["op_weak_cells", "op_cell_supply", "start_weak_cells", "read_errors",
              "end_weak_cells", "bit_errors", "short"]
             + [f"{kind}_rail{index}" for index in range(len(rails)) for kind in ("op", "start")]
             + [f"{kind}_q{bit}" for bit in range(DATA_BITS) for kind in ("op", "start")])
    return lines, names


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", os.getcwd()))
    pattern = int(float(os.environ.get("SIGNOFF_PATTERN", "0")))
    vdd = float(os.environ["SIGNOFF_VDD"])
    given = os.environ.get("SIGNOFF_VSTANDBY")
    vstandby = float(given) if given not in (None, "") else None
    level = vdd if vstandby is None else vstandby

    upper = vdd > SUPPLY_MIDDLE
    plan = read_plan(pattern, upper)
    latches = latch_start(plan)
    faults = plan_faults(plan, latches, pattern, upper)
    if faults:
        sys.exit("retention: " + "; ".join(faults))

    def written(row, column):
        return (row + column + pattern) % 2 == 1

    # standby point of the pattern on the standby supply
    held = circuit(plan, f"VDD vdd 0 {level:g}")
    start = standby.cell_levels(CORE, written, level, 0.0)
    start.update(standby.latch_levels(CORE, latches, level))
    settled = standby.settle("settle", held, standby.rail_ties(CORE, "vdd", "0"), start)
    relaxed = standby.relax("relax", held, standby.rail_ties(CORE, "vdd", "0"), settled)

    # reads on the full supply
    if vstandby is None:
        supply = "VDD vdd 0 {vdd}"
    else:
        supply = f"VDD vdd 0 pwl(0 {vstandby:g} {RAMP_START:g}n {vstandby:g} {RAMP_END:g}n {{vdd}})"
    stop = edge_time(len(plan) - 1) + END_CHECK
    lines, names = read_deck(circuit(plan, supply), relaxed, plan, latches, written, stop)
    before = standby.child_cpu_seconds()
    found = standby.measure("retention", lines, names)
    cpu = standby.child_cpu_seconds() - before

    if found["short"]:
        sys.exit("retention: the reads stopped before their end")
    weak = found["op_weak_cells"] + found["start_weak_cells"]
    if weak:
        sys.exit(f"retention: {weak:g} cells below half their cell supply or of the wrong sign "
                 "at the operating point")
    moved = max(abs(found[f"op_rail{index}"] - found[f"start_rail{index}"])
                for index in range(2 * ROWS))
    if moved > 1e-3:
        sys.exit(f"retention: the reads started {1e3 * moved:.1f} mV away from the operating point")
    first = plan[0][1]
    held_word = [bit for bit in range(DATA_BITS) for kind in ("op", "start")
                 if (found[f"{kind}_q{bit}"] > level / 2) == bool((first >> bit) & 1)]
    if held_word:
        sys.exit(f"retention: Q{', Q'.join(map(str, sorted(set(held_word))))} already held "
                 "the first word read")

    # CPU of the read deck (its operating point and transient) over the 50 MHz cycles that it spans
    print(f"bit_errors = {found['bit_errors']:g}")
    print(f"standby_cell_supply_v = {found['op_cell_supply']:.4f}")
    print(f"cpu_s_per_cycle = {cpu / (stop / PERIOD):.2f}")


if __name__ == "__main__":
    main()
