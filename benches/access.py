#!/usr/bin/env python3
"""Access bench: the first read of a row settled in standby, with the Q latches inverted.

Run by signoff once per corner and point, from the project's root.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import standby  # noqa: E402
from benchgen import (CORE, DATA_BITS, PERIOD, edge_time, includes, macro, read,  # noqa: E402
                      sources, transient, word)
from standby import rail  # noqa: E402

ROW = 5
SELECT = 2

# The read runs at reltol 1e-4. At the project's 1e-3 the access time at ss came out
# 70 ps longer (4.30 against 4.23 ns, signoff sim of this bench, schematic).
READ_TOLERANCE = "option reltol=1e-4"

# the read stops before the clock falls; the specification's limit is 8 ns
STOP = edge_time(0) + 9.0

# The read ends once every Q has come within a tenth of the supply of the bit read, well
# past the half-supply crossing that times it. A late or missing read runs on to STOP
# and is measured, or fails, as before.
SETTLED = 0.9


def expected():
    """The checkerboard's word at ROW and SELECT, one bit a column group."""
    return [standby.checkerboard(ROW, 4 * bit + SELECT) for bit in range(DATA_BITS)]


def latch_start():
    """The Q latches start on the opposite of every bit that the read returns."""
    return sum((not one) << bit for bit, one in enumerate(expected()))


def data_lines(bit):
    return f"v({CORE}.xcolumn.dl{bit})", f"v({CORE}.xcolumn.dlb{bit})"


def settled(vdd, point=None):
    """Conditions that every Q holds the word read: for a stop breakpoint, or with point
    (an index such as "[length(time) - 1]") for a let expression."""
    conditions = []
    for bit, one in enumerate(expected()):
        relation, level = ("gt", SETTLED * vdd) if one else ("lt", (1 - SETTLED) * vdd)
        node = f"v(q{bit})" if point is None else f"v(q{bit}){point}"
        conditions.append(f"{node} {relation} {level:g}")
    return conditions


def until_settled(lines, vdd):
    """The lines of benchgen.transient() with a breakpoint that ends the run once Q has
    settled on the word read. The window loop deletes every breakpoint at each pause, so
    the breakpoint is set again there, and the loop resumes only while Q has not settled.
    short then counts a missed pause or end only for a read that never settled."""
    stop = "stop " + " ".join(f"when {condition}" for condition in settled(vdd))
    done = "let done = " + " and ".join(f"({condition})" for condition in
                                        settled(vdd, "[length(time) - 1]"))
    tran = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(tran) == 1 and lines.count("  resume") == lines.count("  delete all") <= 1

    patched = []
    for index, line in enumerate(lines):
        if index == tran[0]:
            patched.append(stop)
        if line == "  resume":
            patched += ["  " + done, "  if done eq 0", "    resume", "  end"]
            continue
        patched.append(line)
        if line == "  delete all":
            patched.append("  " + stop)
    return patched + [done, "let short = short * (done eq 0)"]


def read_deck(circuit, relaxed, stop=STOP, vdd=None):
    """The read deck; with vdd given, the read ends once Q has settled (see until_settled)."""
    wl = f"v({rail(CORE, 'wl', ROW)})"
    vpwr = f"v({rail(CORE, 'vpwr', ROW)})"
    vgnd = f"v({rail(CORE, 'vgnd', ROW)})"
    sae = f"v({CORE}.sae)"
    outputs = " ".join(f"v(q{bit})" for bit in range(DATA_BITS))
    lines_of_data = " ".join(" ".join(data_lines(bit)) for bit in range(DATA_BITS))

    lines = ["* access: first read of a standby row"] + standby.header() + circuit
    lines += standby.nodesets(relaxed) + [standby.TOLERANCES]
    # The checks look up each node in the plot, which costs seconds when the plot holds
    # every node of the macro, so only the nodes checked are saved.
    storage = "save " + " ".join(f"v({node})" for node in standby.storage_nodes(CORE))
    lines += [".control", "set num_threads=1", standby.PLAIN_NEWTON, storage, "save " + outputs, "op"]
    lines += standby.hold_checks(CORE, standby.checkerboard)
    lines += ["let op_weak_cells = weak_cells", "let op_cell_supply = cell_supply",
              f"let op_vpwr = {vpwr}", f"let op_vgnd = {vgnd}",
              "print op_weak_cells op_cell_supply op_vpwr op_vgnd"]
    for bit in range(DATA_BITS):
        lines += [f"let op_q{bit} = v(q{bit})", f"print op_q{bit}"]

    # the transient solves its own operating point, so its first point is checked again
    lines += ["save v(vbench) v(vdd) v(clk) " + outputs + f" {wl} {sae} " + lines_of_data,
              "save " + " ".join(f"v({node})" for node in standby.storage_nodes(CORE)),
              READ_TOLERANCE]
    run = transient(stop, [edge_time(0)])
    lines += (run if vdd is None else until_settled(run, vdd)) + ["let end_ns = time[length(time) - 1] * 1e9"]
    lines += standby.hold_checks(CORE, standby.checkerboard, "[0]")
    lines += ["let start_weak_cells = weak_cells", f"let start_vpwr = {vpwr}[0]",
              f"let start_vgnd = {vgnd}[0]", "print start_weak_cells start_vpwr start_vgnd",
              "meas tran vbench_level find v(vbench) at=1n",
              "let half = vbench_level / 2",
              "let tenth = vbench_level / 10",
              "meas tran clk_edge when v(clk)=half rise=1"]
    for bit, one in enumerate(expected()):
        direction = "rise" if one else "fall"
        lines.append(f"meas tran q{bit}_edge when v(q{bit})=half {direction}=1")
    lines += [f"meas tran vdda_wl find v(vdd) when {wl}=tenth rise=1",
              f"meas tran vpwr_wl find {vpwr} when {wl}=tenth rise=1",
              f"meas tran vgnd_wl find {vgnd} when {wl}=tenth rise=1",
              f"meas tran vdda_sae find v(vdd) when {sae}=half rise=1",
              f"meas tran vpwr_sae find {vpwr} when {sae}=half rise=1",
              f"meas tran vgnd_sae find {vgnd} when {sae}=half rise=1"]

    # data-line split at SAE toward the value read, the least of the four bits
    for bit, one in enumerate(expected()):
        high, low = data_lines(bit) if one else data_lines(bit)[::-1]
        lines += [f"let split{bit} = {high} - {low}",
                  f"meas tran split{bit}_sae find split{bit} when {sae}=half rise=1"]
    lines.append("let split_sae = split0_sae")
    for bit in range(1, DATA_BITS):
        lines.append(f"let split_sae = (split{bit}_sae lt split_sae) ? split{bit}_sae : split_sae")

    lines += ["let last = q0_edge"]
    for bit in range(1, DATA_BITS):
        lines.append(f"let last = (q{bit}_edge gt last) ? q{bit}_edge : last")
    lines += ["let t_access_ns = (last - clk_edge) * 1e9",
              "let vpwr_at_wl_mv = (vdda_wl - vpwr_wl) * 1e3",
              "let vgnd_at_wl_mv = vgnd_wl * 1e3",
              "let vpwr_at_sae_mv = (vdda_sae - vpwr_sae) * 1e3",
              "let vgnd_at_sae_mv = vgnd_sae * 1e3",
              "let dl_split_at_sae_mv = split_sae * 1e3",
              "print t_access_ns vpwr_at_wl_mv vgnd_at_wl_mv vpwr_at_sae_mv vgnd_at_sae_mv",
              "print dl_split_at_sae_mv short end_ns",
              "rusage totiter", ".endc", ".end"]
    return lines


def read_standby_row(vdd, stop=STOP):
    """Settle the macro in standby, read ROW until stop (ns), and return the read deck's
    figures and CPU seconds; exits on a read that does not stand."""
    circuit = includes() + macro() + ["VDD vdd 0 {vdd}"] + sources([read(word(ROW, SELECT))])

    # standby point: periphery settled on tied rails, ties opened, then a true op
    start = standby.cell_levels(CORE, standby.checkerboard, vdd, 0.0)
    start.update(standby.latch_levels(CORE, latch_start(), vdd))
    settled = standby.settle("settle", circuit, standby.rail_ties(CORE, "vdd", "0"), start)
    relaxed = standby.relax("relax", circuit, standby.rail_ties(CORE, "vdd", "0"), settled)

    names = ["op_weak_cells", "op_cell_supply", "op_vpwr", "op_vgnd", "start_weak_cells",
             "start_vpwr", "start_vgnd", "t_access_ns", "vpwr_at_wl_mv", "vgnd_at_wl_mv",
             "vpwr_at_sae_mv", "vgnd_at_sae_mv", "dl_split_at_sae_mv", "short", "end_ns"]
    names += [f"op_q{bit}" for bit in range(DATA_BITS)]
    before = standby.child_cpu_seconds()
    found = standby.measure("access", read_deck(circuit, relaxed, stop, vdd), names)
    cpu = standby.child_cpu_seconds() - before
    if found["short"]:
        sys.exit("access: the read stopped before its end with Q unsettled")
    weak = found["op_weak_cells"] + found["start_weak_cells"]
    if weak:
        sys.exit(f"access: {weak:g} cells below half their cell supply or of the wrong sign")
    moved = max(abs(found["op_vpwr"] - found["start_vpwr"]), abs(found["op_vgnd"] - found["start_vgnd"]))
    if moved > 1e-3:
        sys.exit(f"access: the read started {1e3 * moved:.1f} mV away from the operating point")
    unchanged = [bit for bit, one in enumerate(expected())
                 if (found[f"op_q{bit}"] > vdd / 2) == one]
    if unchanged:
        sys.exit(f"access: Q{', Q'.join(map(str, unchanged))} already held the word read")
    return found, cpu


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", os.getcwd()))
    found, cpu = read_standby_row(float(os.environ["SIGNOFF_VDD"]))

    print(f"t_access_ns = {found['t_access_ns']:.4f}")
    print(f"vpwr_at_wl_mv = {found['vpwr_at_wl_mv']:.3f}")
    print(f"vgnd_at_wl_mv = {found['vgnd_at_wl_mv']:.3f}")
    print(f"standby_cell_supply_mv = {1e3 * found['op_cell_supply']:.2f}")
    print(f"vpwr_at_sae_mv = {found['vpwr_at_sae_mv']:.3f}")
    print(f"vgnd_at_sae_mv = {found['vgnd_at_sae_mv']:.3f}")
    print(f"dl_split_at_sae_mv = {found['dl_split_at_sae_mv']:.2f}")

    # CPU of the read deck (its operating point and transient) over the 50 MHz cycles that it spans
    print(f"read_end_ns = {found['end_ns']:.3f}")
    print(f"cpu_s_per_cycle = {cpu / (found['end_ns'] / PERIOD):.2f}")


if __name__ == "__main__":
    main()
