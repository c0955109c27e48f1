#!/usr/bin/env python3
"""Standby current of the array on its warm rails, and with every row's rails tied.

Run by signoff once per corner and point, from the project's root.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import standby  # noqa: E402
from standby import ROWS, SUPPLIES, rail  # noqa: E402

# currents are averaged over the quiet end of a short transient from the operating point
SETTLE_TIME = "1n"
STOP_TIME = "5n"


def ties():
    pairs = []
    for row in range(ROWS):
        pairs += [(rail("xm", "vpwr", row), "vdda"), (rail("xm", "vgnd", row), "0")]
    return pairs


def baseline_ties():
    lines = []
    for row in range(ROWS):
        lines += [f"VBASEP{row} {rail('xm', 'vpwr', row)} vdda 0",
                  f"VBASEG{row} {rail('xm', 'vgnd', row)} 0 0"]
    return lines


def standby_current(name, circuit, levels):
    """Operating point from the levels, cell checks, then supply currents over a transient.

    KLU stalls at the first time point on the 0 V ties of the baseline ('timestep too
    small' on a tie's branch), and the sparse solver needs reltol 1e-3 for the
    transient's own operating point at -40 C. The cells are checked again at its end.
    """
    lines = [f"* {name}: standby current from the operating point"] + standby.header() + circuit
    lines += standby.nodesets(levels) + [standby.TOLERANCES]
    lines += [".control", "set num_threads=1", standby.PLAIN_NEWTON, "op"]
    lines += standby.hold_checks("xm", standby.checkerboard)
    lines += ["let op_weak_cells = weak_cells", "let op_cell_supply = cell_supply",
              "print op_weak_cells op_cell_supply",
              "save " + " ".join(f"i(v{supply})" for supply in SUPPLIES),
              "save " + " ".join(f"v({node})" for node in standby.storage_nodes("xm")),
              "option sparse reltol=1e-3",
              f"tran 0.1n {STOP_TIME}"]
    for supply in SUPPLIES:
        lines.append(f"meas tran i_{supply} avg i(v{supply}) from={SETTLE_TIME} to={STOP_TIME}")
    lines += standby.hold_checks("xm", standby.checkerboard, "[length(time) - 1]")
    lines += ["let end_weak_cells = weak_cells", "let end_cell_supply = cell_supply",
              "let array_pa = -1e12 * (i_vdda + i_vddb + i_vddw)",
              "let wordline_pa = -1e12 * i_vddw",
              "let periphery_pa = -1e12 * i_vdd",
              "print end_weak_cells end_cell_supply array_pa wordline_pa periphery_pa",
              ".endc", ".end"]
    return standby.measure(name, lines, ("op_weak_cells", "op_cell_supply", "end_weak_cells",
                                         "end_cell_supply", "array_pa", "wordline_pa",
                                         "periphery_pa"))


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", os.getcwd()))
    vdd = float(os.environ["SIGNOFF_VDD"])
    circuit = standby.includes() + standby.idle_macro()

    # warm rails: periphery settled with the rails tied, then the ties opened
    start = standby.cell_levels("xm", standby.checkerboard, vdd, 0.0)
    settled = standby.settle("settle", circuit, ties(), start)
    relaxed = standby.relax("relax", circuit, ties(), settled)
    warm = standby_current("warm", circuit, relaxed)

    # baseline: the same macro with every row's rails on the supplies
    base = standby_current("base", circuit + baseline_ties(), settled)

    weak = sum(point[key] for point in (warm, base) for key in ("op_weak_cells", "end_weak_cells"))
    print(f"cells_not_held = {weak:g}")
    print(f"cell_supply_mv = {1e3 * min(warm['op_cell_supply'], warm['end_cell_supply']):.2f}")
    print(f"array_warm_pa = {warm['array_pa']:.4g}")
    print(f"array_base_pa = {base['array_pa']:.4g}")
    print(f"wordline_warm_pa = {warm['wordline_pa']:.4g}")
    print(f"periphery_pa = {warm['periphery_pa']:.4g}")
    print(f"total_standby_pa = {warm['array_pa'] + warm['periphery_pa']:.4g}")
    print(f"ratio = {base['array_pa'] / warm['array_pa']:.4f}")
    print(f"cpu_s = {standby.child_cpu_seconds():.1f}")
    if weak:
        sys.exit(f"leakage: {weak:g} cells hold less than half their cell supply")


if __name__ == "__main__":
    main()
