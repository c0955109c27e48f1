"""Print cpu_s_per_cycle of a macro transient from its ngspice log."""

import os
import pathlib
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)
CYCLES = re.compile(r"^bench_cycles = ([0-9]+)\s*$", re.MULTILINE)


class LogError(ValueError):
    pass


def cpu_per_cycle(log):
    """CPU seconds of all analyses over the bench's cycle count, from one run's log."""
    times = ANALYSIS.findall(log)
    cycles = CYCLES.findall(log)
    if len(times) != 1:
        raise LogError(f"{len(times)} analysis-time lines, expected one")
    if len(cycles) != 1:
        raise LogError(f"{len(cycles)} bench_cycles lines, expected one")
    seconds, count = float(times[0]), int(cycles[0])
    if count <= 0 or seconds < 0:
        raise LogError(f"{seconds} s over {count} cycles")
    return seconds / count


def main(argv):
    path = pathlib.Path(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        value = cpu_per_cycle(path.read_text())
    except (OSError, LogError) as error:
        sys.exit(f"cpu_post: {path}: {error}")
    print(f"cpu_s_per_cycle = {value:.2f}")


if __name__ == "__main__":
    main(sys.argv)
