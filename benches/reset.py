#!/usr/bin/env python3
"""Reset test of sram_ctrl in Icarus: the RTL and the Yosys netlist that the macro benches
simulate, each with its inputs unknown, random or floating before and during reset.

Run by signoff once, from the project's root, after make.
"""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT))
from tisane.icarus import SimulationError, figure, simulate  # noqa: E402

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
BENCH = ROOT / "benches" / "reset_tb.sv"

VIEWS = {
    "rtl": [ROOT / "rtl" / "sram_ctrl.sv"],
    "netlist": [ROOT / "build" / "rtl" / "sram_ctrl.v",
                CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"],
}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve()
    total = 0
    for view, sources in VIEWS.items():
        output = simulate([BENCH, *sources], "reset_tb", folder / view)
        if figure(output, "checked") == 0:
            raise SimulationError(f"the {view} bench checked no output")
        count = figure(output, "unknown_outputs")
        print(f"{view}: {count} of {figure(output, 'checked')} output bits unknown after reset")
        total += count
    print(f"unknown_outputs = {total}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
