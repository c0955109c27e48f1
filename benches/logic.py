#!/usr/bin/env python3
"""Self-checking logic bench in Icarus: sram_ctrl inside the macro's real-number model, with
directed cases and a seeded random sequence checked against a reference memory.

Run by signoff once, from the project's root.
"""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT))
from tisane.icarus import SimulationError, figure, simulate  # noqa: E402

SOURCES = [ROOT / "benches" / "logic_tb.sv", ROOT / "model" / "tisane.sv", ROOT / "rtl" / "sram_ctrl.sv"]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    output = simulate(SOURCES, "logic_tb", folder)
    checks = figure(output, "checks")
    if checks == 0:
        raise SimulationError("the bench made no check")
    failures = figure(output, "failures")
    for line in output.splitlines():
        if " ns: " in line:
            print(line)
    print(f"checks made: {checks}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
