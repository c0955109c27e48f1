#!/usr/bin/env python3
"""Flow bench: sram_ctrl through the kit's OpenROAD flow, then the routed design timed at
the slow and the fast corner, each in a session of its own, with a 5% derate.

Run by signoff once, from the project's root. Everything is written under build/.
"""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
PLATFORM = "ihp-sg13g2"
DESIGN = "sram_ctrl"
VARIANT = "base"

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "max_slew_violations",
               "max_capacitance_violations", "max_fanout_violations", "antenna_violations")
COUNTS = STA_FIGURES[2:]


class FlowError(RuntimeError):
    pass


def read_sta(text):
    """The figures that flow/sta.tcl prints, each exactly once."""
    figures = {}
    for name in STA_FIGURES:
        found = re.findall(rf"^{name} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{len(found)} lines of {name} in the timing log, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{name} reads {found[0]!r}") from None
        # OpenSTA prints INF for a slack with no constrained path
        if not math.isfinite(value):
            raise FlowError(f"{name} reads {found[0]!r}, so no path was timed")
        if name in COUNTS and (value < 0 or value != int(value)):
            raise FlowError(f"{name} reads {found[0]!r}, not a count")
        figures[name] = value
    return figures


def route_drc(metrics_path):
    """Routing DRC violations left after the detailed router's last iteration."""
    try:
        metrics = json.loads(pathlib.Path(metrics_path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"no route metrics in {metrics_path}: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"detailedroute__route__drc_errors reads {value!r} in {metrics_path}")
    return value


def summary(drc, corners):
    """violations, setup_slack_ns and hold_slack_ns over both corners."""
    violations = drc + int(max(corner["antenna_violations"] for corner in corners.values()))
    for corner in corners.values():
        violations += int(sum(corner[name] for name in COUNTS if name != "antenna_violations"))
    return {
        "violations": violations,
        "setup_slack_ns": min(corner["setup_slack_ns"] for corner in corners.values()),
        "hold_slack_ns": min(corner["hold_slack_ns"] for corner in corners.values()),
    }


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = pathlib.Path(log).read_text().splitlines()[-30:]
        raise FlowError(f"{command[0]} exited {result.returncode}, see {log}:\n" + "\n".join(tail))
    return pathlib.Path(log).read_text()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

    out = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = out / "work"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT

    # routed and extracted design, stopping short of the GDS, which nothing here reads
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", "NUM_CORES=1",
         str(logs / "6_report.log"), str(results / "6_final.sdc")],
        out / "flow.log")

    drc = route_drc(logs / "5_2_route.json")

    corners = {}
    for corner, liberty in LIBERTY.items():
        env = dict(os.environ, FLOW_RESULTS=str(results),
                   FLOW_LIBERTY=str(pathlib.Path(flow_home, "platforms", PLATFORM, "lib", liberty)))
        text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
                    str(ROOT / "flow" / "sta.tcl")], out / f"sta_{corner}.log", env)
        corners[corner] = read_sta(text)

    figures = summary(drc, corners)
    print(f"routing drc: {drc}")
    for corner, values in corners.items():
        print(f"{corner}: " + ", ".join(f"{name} {values[name]:g}" for name in STA_FIGURES))
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
