"""Print cpu_s_per_cycle and iterations_per_cycle of a macro transient from its ngspice log."""

import os
import pathlib
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)
ITERATIONS = re.compile(r"^Transient iterations = ([0-9]+)\s*$", re.MULTILINE)
CYCLES = re.compile(r"^bench_cycles = ([0-9]+)\s*$", re.MULTILINE)


class LogError(ValueError):
    pass


def one(pattern, log, what):
    found = pattern.findall(log)
    if len(found) != 1:
        raise LogError(f"{len(found)} {what} lines, expected one")
    return found[0]


def cycles(log):
    count = int(one(CYCLES, log, "bench_cycles"))
    if count <= 0:
        raise LogError(f"{count} cycles")
    return count


def cpu_per_cycle(log):
    """CPU seconds of all analyses over the bench's cycle count, from one run's log."""
    seconds = float(one(ANALYSIS, log, "analysis-time"))
    count = cycles(log)
    if seconds < 0:
        raise LogError(f"{seconds} s over {count} cycles")
    return seconds / count


def iterations_per_cycle(log):
    """Newton iterations of the transient over the bench's cycle count."""
    return int(one(ITERATIONS, log, "transient-iteration")) / cycles(log)


def main(argv):
    path = pathlib.Path(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        log = path.read_text()
        seconds, iterations = cpu_per_cycle(log), iterations_per_cycle(log)
    except (OSError, LogError) as error:
        sys.exit(f"cpu_post: {path}: {error}")
    print(f"cpu_s_per_cycle = {seconds:.2f}")
    print(f"iterations_per_cycle = {iterations:.0f}")


if __name__ == "__main__":
    main(sys.argv)
