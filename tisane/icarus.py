"""Compile and run an Icarus Verilog bench, and read the one figure that it prints."""

import pathlib
import re
import shutil
import subprocess


class SimulationError(RuntimeError):
    pass


def simulate(sources, top, folder, timeout=600):
    """Compile sources with iverilog -g2012 and run them in vvp; returns vvp's output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"missing tool: {tool}")
    for source in sources:
        if not pathlib.Path(source).is_file():
            raise SimulationError(f"missing source: {source}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image)]
    command += [str(source) for source in sources]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"iverilog ran over {timeout} s") from None
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog exited {compiled.returncode}:\n{compiled.stderr}")

    try:
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=timeout, cwd=folder)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"vvp ran over {timeout} s") from None
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise SimulationError(f"vvp exited {ran.returncode}:\n{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout


def figure(output, name):
    """The value of the one line 'name = N' in a bench's output, as a count."""
    found = re.findall(rf"^{re.escape(name)} = (.*?)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"{len(found)} lines of {name}, expected one")
    if not re.fullmatch(r"[0-9]+", found[0]):
        raise SimulationError(f"{name} reads {found[0]!r}, not a count")
    return int(found[0])
