#!/usr/bin/env python3
"""Standby operating points of the checkerboard, with the rails started high and low.

Run by signoff once per corner and point, from the project's root.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import standby  # noqa: E402
from standby import ROWS, rail  # noqa: E402

# the low start puts every row's cells on 0.3 V centred at mid-supply, below any
# settled cell supply, with the cells at full levels of those rails
LOW_START = 0.15

# the tied settle is quiet after its first few hundred picoseconds, so its step is capped at 60 ps
SETTLE_STEP = "60p"


def circuit():
    lines = standby.includes() + standby.idle_macro()
    lines += ["VSTART_PWR start_pwr 0 {vdd / 2 + %g}" % LOW_START,
              "VSTART_GND start_gnd 0 {vdd / 2 - %g}" % LOW_START]
    standby.SOURCE_NODES.update({"start_pwr", "start_gnd"})
    return lines


def ties(power, ground):
    pairs = []
    for row in range(ROWS):
        pairs += [(rail("xm", "vpwr", row), power), (rail("xm", "vgnd", row), ground)]
    return pairs


def operating_point(name, levels):
    lines = [f"* {name}: standby operating point"] + standby.header() + circuit()
    lines += standby.nodesets(levels) + [standby.TOLERANCES]
    # only the nodes checked are saved, since each check's lookup in a plot of every node is slow
    storage = "save " + " ".join(f"v({node})" for node in standby.storage_nodes("xm"))
    lines += [".control", "set num_threads=1", standby.PLAIN_NEWTON, storage, "op"]
    lines += standby.hold_checks("xm", standby.checkerboard)
    lines.append("print weak_cells cell_supply")
    for row in range(ROWS):
        for kind in ("vpwr", "vgnd"):
            lines += [f"let {kind}{row} = v({rail('xm', kind, row)})", f"print {kind}{row}"]
    lines += [".endc", ".end"]
    names = ["weak_cells", "cell_supply"] + [f"{kind}{row}" for row in range(ROWS)
                                             for kind in ("vpwr", "vgnd")]
    return standby.measure(name, lines, names)


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", os.getcwd()))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # periphery settled once, rails tied to the supplies
    start = standby.cell_levels("xm", standby.checkerboard, vdd, 0.0)
    settled = standby.settle("settle", circuit(), ties("vdda", "0"), start, step=SETTLE_STEP)

    high = standby.relax("relax_high", circuit(), ties("vdda", "0"), settled)
    high_point = operating_point("op_high", high)

    low_start = dict(settled)
    low_start.update(standby.cell_levels("xm", standby.checkerboard,
                                         vdd / 2 + LOW_START, vdd / 2 - LOW_START))
    low = standby.relax("relax_low", circuit(), ties("start_pwr", "start_gnd"), low_start)
    low_point = operating_point("op_low", low)

    delta = max(abs(high_point[f"{kind}{row}"] - low_point[f"{kind}{row}"])
                for row in range(ROWS) for kind in ("vpwr", "vgnd"))
    supply = min(high_point["cell_supply"], low_point["cell_supply"])
    weak = high_point["weak_cells"] + low_point["weak_cells"]
    print(f"cells_not_held = {weak:g}")
    print(f"cell_supply_mv = {1e3 * supply:.2f}")
    print(f"rail_delta_mv = {1e3 * delta:.4f}")
    print(f"cpu_s = {standby.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
