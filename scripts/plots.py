#!/usr/bin/env python3
"""Plots of the datasheet in doc/, from signoff sim runs under build/plots."""

import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
CONFIG = "signoff/tisane.toml"

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [-40, 27, 125]
SUPPLY = 1.08
HOLD_CORNER, HOLD_TEMPERATURE = "ss", -40
ACCESS_CORNER = "ss"

LEAKAGE_RUN = ["leakage", "--corner", ",".join(CORNERS),
               "--at", "temp=" + ",".join(str(t) for t in TEMPERATURES),
               "--at", f"vdd={SUPPLY:g}", "--samples", "0", "-j", "2"]
HOLD_RUN = ["hold_snm", "--corner", HOLD_CORNER, "--at", f"temp={HOLD_TEMPERATURE}",
            "--at", f"vdd={SUPPLY:g}", "--samples", "0", "-j", "1"]
ACCESS_RUN = ["access", "--corner", ACCESS_CORNER, "--at", f"vdd={SUPPLY:g}", "-j", "1"]

# every plot names the run that made it
RUN_KIND = "extracted row (capacitance only), schematic periphery"


class RunError(RuntimeError):
    pass


def signoff(name, arguments):
    out = RUNS / name
    command = ["signoff", "sim", CONFIG] + arguments + ["--out", str(out.relative_to(ROOT))]
    print(" ".join(command), flush=True)
    return subprocess.Popen(command, cwd=ROOT, stdout=open(RUNS / f"{name}.log", "w"),
                            stderr=subprocess.STDOUT)


def wait(name, process):
    """signoff sim exits 1 when a row is missed, which a plot shows rather than hides; the
    figures of every run are checked where they are read."""
    if process.wait() not in (0, 1):
        raise RunError(f"signoff sim {name} exited {process.returncode}, see {RUNS / name}.log")
    for line in (RUNS / f"{name}.log").read_text().splitlines():
        if "missed" in line or "fail" in line.lower():
            print(f"{name}: {line}")


def run_folder(name, bench):
    folders = sorted((RUNS / name / "spec" / bench).iterdir())
    if len(folders) != 1:
        raise RunError(f"{RUNS / name}: {len(folders)} runs of {bench}, expected one")
    return folders[0]


# access waveform

WAVE_NODES = {
    "clk": "v(clk)",
    "acc": "v(xm.xcore.acc)",
    "preb": "v(xm.xcore.preb)",
    "sel": "v(xm.xcore.sel{row})",
    "wl": "v(xm.xcore.xarray.wl{row})",
    "vpwr": "v(xm.xcore.xarray.vpwr{row})",
    "vgnd": "v(xm.xcore.xarray.vgnd{row})",
    "sae": "v(xm.xcore.sae)",
}


def wave_deck(access, benchgen, relaxed):
    """The access bench's read deck with the waveforms written out by wrdata."""
    circuit = (benchgen.includes() + benchgen.macro() + ["VDD vdd 0 {vdd}"]
               + benchgen.sources([benchgen.read(benchgen.word(access.ROW, access.SELECT))]))
    lines = access.read_deck(circuit, relaxed)

    names = []
    for name, node in WAVE_NODES.items():
        names.append((name, node.format(row=access.ROW)))
    for bit in range(benchgen.DATA_BITS):
        high, low = access.data_lines(bit)
        names += [(f"dl{bit}", high), (f"dlb{bit}", low), (f"q{bit}", f"v(q{bit})")]

    save = next(index for index, line in enumerate(lines) if line.startswith("save v(vbench)"))
    lines[save] += " " + " ".join(node for _, node in names if node not in lines[save])
    end = lines.index(".endc")
    lines[end:end] = (["set wr_singlescale", "set wr_vecnames"]
                      + [f"let w_{name} = {node}" for name, node in names]
                      + ["wrdata wave.txt " + " ".join(f"w_{name}" for name, _ in names)])
    return lines


def simulate_wave():
    """Rerun the access bench's read from the signoff run's own operating point, header and
    netlist, with the extra nodes saved."""
    source = run_folder("access", "access")
    folder = RUNS / "wave"
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.update(SIGNOFF_HEADER=str(source / "header.spice"),
                      SIGNOFF_NETLIST=str(source / "cells.spice"),
                      SIGNOFF_VDD=f"{SUPPLY:g}",
                      SPICE_USERINIT_DIR=str(RUNS / "access" / "spice"))
    import access
    import benchgen
    import standby

    os.chdir(folder)
    relaxed = standby.read_levels(source / "relax.txt")
    found = standby.measure("wave", wave_deck(access, benchgen, relaxed),
                            ["t_access_ns", "short", "op_weak_cells", "start_weak_cells"])
    if found["short"] or found["op_weak_cells"] or found["start_weak_cells"]:
        raise RunError(f"{folder}/wave.log: the read stopped early or a cell was not held")
    print(f"wave: t_access_ns = {found['t_access_ns']:.4f}")


def simulate():
    RUNS.mkdir(parents=True, exist_ok=True)
    wait("leakage", signoff("leakage", LEAKAGE_RUN))
    leakage_points()
    hold = signoff("hold", HOLD_RUN)
    access = signoff("access", ACCESS_RUN)
    wait("hold", hold)
    wait("access", access)
    butterfly()
    simulate_wave()


# figures from the runs

def printed(folder):
    """Every 'name = number' line of a command bench's log."""
    found = {}
    for line in (folder / "command.log").read_text().splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            found[name.strip()] = float(number)
    return found


def leakage_points():
    points = {}
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            folder = RUNS / "leakage" / "spec" / "leakage" / f"{corner}_temp_{float(temperature)}_vdd_{SUPPLY:g}"
            if not folder.is_dir():
                raise RunError(f"{folder}: missing")
            figures = printed(folder)
            for key in ("ratio", "cell_supply_mv", "cells_not_held"):
                if key not in figures:
                    raise RunError(f"{folder}/command.log: no {key}")
            if figures["cells_not_held"]:
                raise RunError(f"{folder}: cells not held")
            points[corner, temperature] = figures
    return points


def draw_leakage(plt):
    points = leakage_points()
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner in CORNERS:
        ratio = [points[corner, t]["ratio"] for t in TEMPERATURES]
        supply = [points[corner, t]["cell_supply_mv"] for t in TEMPERATURES]
        left.plot(TEMPERATURES, ratio, marker="o", label=corner)
        right.plot(TEMPERATURES, supply, marker="o", label=corner)
    left.axhline(3, color="black", linestyle="--", linewidth=0.8)
    left.text(TEMPERATURES[0], 3.05, "limit 3", fontsize=8, va="bottom")
    left.set_ylim(bottom=0)
    left.set_ylabel("leakage ratio, shorted over warm", fontsize=9)
    right.set_ylabel("settled VPWR - VGND (mV)", fontsize=9)
    right.set_ylim(bottom=0)
    for axes in (left, right):
        axes.set_xlabel("temperature (C)")
        axes.set_xticks(TEMPERATURES)
        axes.grid(alpha=0.3)
    right.legend(fontsize=8, title="corner", title_fontsize=8)
    figure.suptitle(f"Standby array at {SUPPLY:g} V, leakage bench", fontsize=10)
    figure.text(0.5, 0.01, f"make plots: signoff sim leakage, {', '.join(CORNERS)}, {RUN_KIND}",
                ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "leakage.png")

    for corner in CORNERS:
        print(f"leakage {corner}: " + ", ".join(
            f"{t} C ratio {points[corner, t]['ratio']:.2f} supply {points[corner, t]['cell_supply_mv']:.0f} mV"
            for t in TEMPERATURES))


def butterfly():
    from tisane import snm, snm_post

    folder = run_folder("hold", "hold_snm")
    point = snm_post.read_table(folder / "hold_op.txt", ["q", "qb", "vlo", "vhi"])
    forced_q = snm_post.read_table(folder / "hold_q.txt", ["q", "qb"])
    forced_qb = snm_post.read_table(folder / "hold_qb.txt", ["q", "qb"])
    found = snm.squares((forced_q["q"], forced_q["qb"]), (forced_qb["qb"], forced_qb["q"]))
    return point, forced_q, forced_qb, found


def draw_butterfly(plt):
    point, forced_q, forced_qb, found = butterfly()
    held = found.hold1 if point["q"][0] > point["qb"][0] else found.hold0
    low, high = point["vlo"][0], point["vhi"][0]

    figure, axes = plt.subplots(figsize=(4.6, 4.6))
    axes.plot(forced_q["q"], forced_q["qb"], label="Q forced")
    axes.plot(forced_qb["q"], forced_qb["qb"], label="QB forced")
    for lobe, colour, state in ((found.hold0, "tab:green", "Q low"), (found.hold1, "tab:red", "Q high")):
        label = f"{state}, {1e3 * lobe.side:.1f} mV" + (", held" if lobe is held else "")
        axes.add_patch(plt.Rectangle((lobe.q, lobe.qb), lobe.side, lobe.side, fill=False,
                                     edgecolor=colour, linewidth=1.5, label=label))
    axes.set_xlim(low, high)
    axes.set_ylim(low, high)
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    axes.set_title(f"Hold butterfly of a standby cell, {HOLD_CORNER}, {HOLD_TEMPERATURE} C, {SUPPLY:g} V\n"
                   f"rails held at VGND {1e3 * low:.0f} mV and VPWR {1e3 * high:.0f} mV, no mismatch",
                   fontsize=9)
    figure.text(0.5, 0.01, f"make plots: signoff sim hold_snm, {HOLD_CORNER}, extracted row (capacitance only)",
                ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "hold_butterfly.png")
    print(f"hold butterfly: VGND {1e3 * low:.1f} mV, VPWR {1e3 * high:.1f} mV, "
          f"squares {1e3 * found.hold0.side:.1f} mV (Q low) and {1e3 * found.hold1.side:.1f} mV (Q high)")


def read_wave():
    path = RUNS / "wave" / "wave.txt"
    if not path.is_file():
        raise RunError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RunError(f"{path}: fewer than two points")
    header = [name.lower().removeprefix("w_") for name in lines[0].split()]
    table = np.loadtxt(lines[1:], ndmin=2)
    if table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise RunError(f"{path}: {table.shape[1]} columns for {len(header)} names, or values that are not finite")
    return {name: table[:, index] for index, name in enumerate(header)}


def crossing(time, signal, level, rising, after=0.0):
    """First time after a given time at which signal crosses level in the given direction."""
    above = signal > level
    edges = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))
    if not edges.size:
        raise RunError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")
    k = edges[0]
    return time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def access_events(wave):
    import access

    time = wave["time"]
    half = SUPPLY / 2
    clock = crossing(time, wave["clk"], half, True)
    events = [("CLK rises", clock)]
    for name, label in (("preb", "PREB rises, precharge off"), ("acc", "ACC rises"),
                        ("sel", "SEL rises, rail switches close"), ("wl", "WL rises")):
        events.append((label, crossing(time, wave[name], half, True, clock)))
    events.append(("SAE rises", crossing(time, wave["sae"], half, True, clock)))
    outputs = []
    for bit, one in enumerate(access.expected()):
        outputs.append(crossing(time, wave[f"q{bit}"], half, bool(one), clock))
    events.append(("last Q valid", max(outputs)))
    for name, label in (("acc", "ACC falls"), ("wl", "WL falls"), ("sae", "SAE falls"),
                        ("preb", "PREB falls, precharge on")):
        rise = crossing(time, wave[name], half, True, clock)
        events.append((label, crossing(time, wave[name], half, False, rise)))
    return clock, [(label, 1e9 * (when - clock)) for label, when in events]


def draw_access(plt):
    import access

    wave = read_wave()
    clock, events = access_events(wave)
    time = 1e9 * (wave["time"] - clock)
    shown = (time > -1) & (time < 8)
    time = time[shown]
    wave = {name: values[shown] for name, values in wave.items()}

    splits = []
    for bit, one in enumerate(access.expected()):
        high, low = (wave[f"dl{bit}"], wave[f"dlb{bit}"]) if one else (wave[f"dlb{bit}"], wave[f"dl{bit}"])
        splits.append(1e3 * (high - low))

    figure, panels = plt.subplots(5, 1, figsize=(7.6, 7.2), sharex=True,
                                  gridspec_kw={"height_ratios": [1, 1, 1.2, 1.2, 1]})
    panels[0].plot(time, wave["clk"], label="CLK")
    panels[0].plot(time, wave["preb"], label="PREB")
    panels[0].plot(time, wave["acc"], label="ACC")
    panels[1].plot(time, wave["sel"], label="SEL")
    panels[1].plot(time, wave["wl"], label="WL")
    panels[2].plot(time, wave["vpwr"], label="VPWR")
    panels[2].plot(time, wave["vgnd"], label="VGND")
    for bit, split in enumerate(splits):
        panels[3].plot(time, split, label=f"bit {bit}")
    panels[3].axhline(0, color="black", linewidth=0.5)
    panels[4].plot(time, wave["sae"], color="black", label="SAE")
    for bit in range(len(splits)):
        panels[4].plot(time, wave[f"q{bit}"], label=f"Q{bit}")
    labels = ["clock, pulse (V)", "row (V)", "row rails (V)", "DL split (mV)", "sense (V)"]
    for axes, label in zip(panels, labels):
        axes.set_ylabel(label, fontsize=8)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
        axes.tick_params(labelsize=8)

    marked = {"WL rises": ("WL", "center"), "SAE rises": ("SAE ", "right"), "last Q valid": (" Q", "left")}
    for label, when in events:
        if label in marked:
            for axes in panels:
                axes.axvline(when, color="grey", linewidth=0.6, linestyle=":")
            name, align = marked[label]
            panels[0].text(when, 1.02, name, transform=panels[0].get_xaxis_transform(),
                           fontsize=7, ha=align, va="bottom")
    panels[-1].set_xlabel("time from CLK rise (ns)")
    figure.suptitle(f"First read of a standby row (row {access.ROW}), {ACCESS_CORNER}, {SUPPLY:g} V, -40 C; "
                    "data-line splits toward the value read", fontsize=9)
    figure.text(0.5, 0.005, f"make plots: the access bench's read deck with its waveforms written out, "
                f"{ACCESS_CORNER}, {RUN_KIND}", ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.015, 1, 1))
    save(figure, "access.png")

    print(f"access events at {ACCESS_CORNER}, {SUPPLY:g} V, ns from CLK at half supply:")
    for label, when in events:
        print(f"  {label:32s} {when:6.2f}")


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=90)
    size = path.stat().st_size
    print(f"{path.relative_to(ROOT)}: {size / 1000:.0f} kB")


def draw():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    draw_leakage(plt)
    draw_butterfly(plt)
    draw_access(plt)


def main(argv):
    steps = {"simulate": simulate, "draw": draw}
    if len(argv) != 2 or argv[1] not in steps:
        print("usage: scripts/plots.py simulate|draw", file=sys.stderr)
        return 2
    try:
        steps[argv[1]]()
    except (RunError, OSError, ValueError, StopIteration) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
