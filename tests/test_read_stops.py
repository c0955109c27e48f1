import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import benchgen  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


access = load("access")
model = load("model")

VDD = 1.2


def run(tmp_path, netlist, control):
    deck = tmp_path / "toy.sp"
    deck.write_text("* toy\n" + "\n".join(netlist + [".control"] + control + [".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, env={**os.environ, "HOME": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr
    return access.standby.figures(result.stdout)


def ramp(node, at):
    """A node that moves to the supply over 0.2 ns from at (ns), or never when at is None."""
    if at is None:
        return [f"V{node} {node} 0 0"]
    return [f"V{node} {node} 0 pwl(0 0 {at}n 0 {at + 0.2}n {VDD})"]


def read(tmp_path, rises):
    """The access bench's transient on toy Q outputs that rise at the given times."""
    assert all(access.expected())
    netlist = ["VCLK clk 0 pwl(0 0 10n 0 10.1n 1.2)"]
    for bit, at in enumerate(rises):
        netlist += ramp(f"q{bit}", at)
    control = ["save v(clk) v(q0) v(q1) v(q2) v(q3)"]
    control += access.until_settled(benchgen.transient(access.STOP, [benchgen.edge_time(0)]), VDD)
    control.append("let end_ns = time[length(time) - 1] * 1e9")
    control += [f"meas tran q{bit}_edge when v(q{bit})={VDD / 2:g} rise=1" for bit in range(len(rises))]
    control.append("print short end_ns")
    return run(tmp_path, netlist, control)


def test_read_ends_once_every_q_has_settled(tmp_path):
    found = read(tmp_path, [13.0, 13.5, 13.2, 14.0])
    assert found["short"] == 0
    assert 14.1 < found["end_ns"] < 14.3
    assert found["q3_edge"] == pytest.approx(14.1e-9, abs=2e-12)


def test_late_read_runs_past_the_window_and_is_timed(tmp_path):
    found = read(tmp_path, [13.0, 13.0, 13.0, 17.0])
    assert found["short"] == 0
    assert 17.1 < found["end_ns"] < 17.3
    assert found["q3_edge"] == pytest.approx(17.1e-9, abs=2e-12)


def test_missing_bit_runs_to_the_stop(tmp_path):
    found = read(tmp_path, [13.0, 13.0, 13.0, None])
    assert found["short"] == 0
    assert found["end_ns"] == pytest.approx(access.STOP)
    assert "q3_edge" not in found


def events(tmp_path, times, stop=20.0):
    """in_turn on toy nodes a, b and c, each event waiting for the node that follows."""
    netlist = []
    for node, at in zip("abc", times):
        netlist += ramp(node, at)
    turns = [([], [f"v({node}) gt {VDD / 2:g}"]) for node in "abc"]
    control = ["save v(a) v(b) v(c)"]
    control += model.in_turn(f"tran 10p {stop:g}n 0 50p", stop, turns)
    control += ["let end_ns = time[length(time) - 1] * 1e9", "print end_ns"]
    return run(tmp_path, netlist, control)


def test_events_in_turn_end_at_the_last(tmp_path):
    assert 8.1 < events(tmp_path, [2.0, 5.0, 8.0])["end_ns"] < 8.2


def test_event_before_its_turn_still_counts(tmp_path):
    assert 8.1 < events(tmp_path, [5.0, 2.0, 8.0])["end_ns"] < 8.2


def test_missing_event_runs_to_the_stop(tmp_path):
    assert events(tmp_path, [2.0, None, 8.0])["end_ns"] == pytest.approx(20.0)


def test_read_deck_settles_only_when_given_the_supply(monkeypatch):
    # the waveform plot takes the read deck without a supply and needs the whole read
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    full = access.read_deck([], {})
    settling = access.read_deck([], {}, vdd=VDD)
    assert not any(line.startswith("stop when v(q") for line in full)
    assert sum(line.strip().startswith("stop when v(q") for line in settling) == 2
    assert "let end_ns = time[length(time) - 1] * 1e9" in full
