import importlib.util
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("read_margin", ROOT / "benches" / "read_margin.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


@pytest.fixture(autouse=True)
def extracted_row(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "tests" / "cases" / "extracted_row.spice"))


def test_bitline_wire_sums_the_row_capacitors_of_that_bitline_only():
    # 15 aF + 0.25 fF + 500 aF; BLB1, BL0 and the other subcircuit are left out
    assert bench.bitline_wire_ff(1) == pytest.approx(0.765)
    assert bench.bitline_wire_ff(0) == pytest.approx(4.0)


def test_bitline_wire_missing_fails():
    with pytest.raises(SystemExit):
        bench.bitline_wire_ff(7)


def test_address_selects_row_and_column_of_the_read_cell():
    bits = bench.address_bits()
    address = sum(bit << index for index, bit in enumerate(bits))
    assert address // 4 == bench.ROW
    assert address % 4 == bench.SELECT
    assert bench.COLUMN == bench.SELECT


def test_read_cell_holds_one_and_idle_cells_hold_the_opposite():
    assert bench.holds_one(bench.COLUMN)
    pairs = bench.cell_pairs()
    idle = [pair for pair in pairs if pair[0].startswith("xidle")]
    assert len(idle) == bench.OTHER_ROWS
    assert all(high.endswith(".qb") for high, _ in idle)


def test_every_idle_cell_sits_on_the_read_column_with_its_wordline_low():
    lines = [line for line in bench.circuit() if line.startswith("XIDLE")]
    assert len(lines) == bench.OTHER_ROWS
    for line in lines:
        fields = line.split()
        assert fields[1:4] == [f"bl{bench.COLUMN}", f"blb{bench.COLUMN}", "0"]
        assert fields[-1] == "bitcell"


def test_held_check_counts_every_cell_lost_until_it_is_shown_held():
    lines = bench.held_check()
    total = len(bench.cell_pairs())
    assert f"let lost = {total}" in lines
    assert sum(1 for line in lines if re.match(r"let lost = lost - ", line)) == total


def test_clock_stays_low_for_the_standby_point_and_high_for_the_search():
    quiet = [line for line in bench.circuit(clock="low") if line.startswith("VCLK")]
    assert quiet == ["VCLK in_clk 0 0"]
    held = [line for line in bench.circuit(clock="high", search=True) if line.startswith("VCLK")]
    assert held == ["VCLK in_clk 0 {vdd}"]
    running = [line for line in bench.circuit() if line.startswith("VCLK")]
    assert "pwl(" in running[0]


def instances(lines):
    return [line.split()[0] for line in lines if line[:1] in "XMCR"]


def test_search_keeps_the_device_order_and_the_address_of_the_read():
    # ngspice draws mismatch in netlist order, so the same order is the same sample
    read = bench.circuit()
    search = bench.circuit(clock="high", search=True)
    assert instances(read) == instances(search)
    address = [line for line in read if line.startswith("VA")]
    assert address == [line for line in search if line.startswith("VA")]


def test_forcing_is_open_during_the_read_and_firm_in_the_search():
    read = "\n".join(bench.circuit())
    search = "\n".join(bench.circuit(search=True))
    assert re.search(r"^RFDL fdl xcolumn\.dl0 1e17$", read, re.MULTILINE)
    assert re.search(r"^RFDLB fdlb xcolumn\.dlb0 1e17$", read, re.MULTILINE)
    assert re.search(r"^RFDL fdl xcolumn\.dl0 1$", search, re.MULTILINE)
    assert re.search(r"^RFDLB fdlb xcolumn\.dlb0 1$", search, re.MULTILINE)


LEAD = {"xcolumn.dl0": 1.1, "xcolumn.dlb0": 1.1, "xcolumn.xsense0.s": 1.1, "xcolumn.xsense0.sb": 1.1,
        "xcolumn.xsense0.t": 0.9, "xcolumn.xsense0.si": 0.0, "xcolumn.xsense0.sbi": 0.0,
        "xcolumn.xsense0.y": 1.2, "q0": 0.0, "sae": 0.0, "xtiming.spb": 1.0, "vdd": 1.2, "fdl": 1.2}


def search_lines(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    return bench.search_deck(LEAD, 0.6, 1.0, 0.5, 1.2)


def test_search_starts_from_the_lead_with_the_sense_amplifier_free(monkeypatch):
    lines = search_lines(monkeypatch)
    held = {re.match(r"\.ic v\((\S+)\)", line).group(1) for line in lines if line.startswith(".ic")}
    assert held == {"xcolumn.xsense0.y", "q0", "sae", "xtiming.spb"}
    free = {re.match(r"\.nodeset v\((\S+)\)", line).group(1) for line in lines if line.startswith(".nodeset")}
    assert free == bench.FREE_NODES
    assert "set sample_at = 0.5n" in lines


def test_search_starts_on_the_middle_quarter_of_the_bisection_grid():
    width = 2 * bench.RANGE / bench.GRID
    assert width == pytest.approx(0.78125e-3)
    assert -bench.RANGE + bench.START_LOW * width == pytest.approx(-0.025)
    assert -bench.RANGE + bench.START_HIGH * width == pytest.approx(0.025)


# A comparator in place of the column: 0.1 ns into a step, Q0 goes high when DL0 - DLB0
# exceeds the threshold, or to mid-supply inside an optional band. S and SB start high
# and latch to the rails with Q, or sit at mid-supply with it.
TOY = """* toy comparator
VFDL fdl 0 1.2
VFDLB fdlb 0 1.2
RFDL fdl xcolumn.dl0 1
RFDLB fdlb xcolumn.dlb0 1
BQ q0 0 v = (time > 0.1n) ? ({decision}) : 0
RQ q0 0 1k
BS xcolumn.xsense0.s 0 v = (time > 0.1n) ? v(q0) : 1.2
BSB xcolumn.xsense0.sb 0 v = (time > 0.1n) ? 1.2 - v(q0) : 1.2
"""


def run_search(monkeypatch, tmp_path, decision):
    lines = search_lines(monkeypatch)
    control = lines[lines.index(".control"):]
    deck = tmp_path / "search.sp"
    deck.write_text(TOY.format(decision=decision) + "\n".join(control) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, env={**os.environ, "HOME": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr
    return bench.standby.figures(result.stdout)


def threshold(split):
    return f"(v(xcolumn.dl0) - v(xcolumn.dlb0) > {split}) ? 1.2 : 0"


@pytest.mark.parametrize("split, offset_mv", [
    (0.0123, 12.109375),     # inside the first bracket, between grid points 143 and 144
    (-0.04, -40.234375),     # below it, so the bracket widens to the grid's low end
    (0.0999, 99.609375),     # in the last interval, whose end is probed
    (-0.0999, -99.609375),
])
def test_search_brackets_a_known_threshold_as_the_bisection_does(monkeypatch, tmp_path, split, offset_mv):
    found = run_search(monkeypatch, tmp_path, threshold(split))
    assert bench.search_failure(found) is None
    assert found["offset_mv"] == pytest.approx(offset_mv)
    assert found["search_probes"] <= bench.PROBE_LIMIT


@pytest.mark.parametrize("split", [0.15, -0.15])
def test_search_fails_beyond_its_range(monkeypatch, tmp_path, split):
    found = run_search(monkeypatch, tmp_path, threshold(split))
    assert found["search_outside"] == 1
    assert "beyond" in bench.search_failure(found)


def band(low, high):
    split = "(v(xcolumn.dl0) - v(xcolumn.dlb0))"
    return f"({split} > {high}) ? 1.2 : (({split} > {low}) ? 0.6 : 0)"


def test_search_takes_one_probe_at_mid_supply_as_a_zero(monkeypatch, tmp_path):
    # only grid point 144 (12.5 mV) falls in the band
    found = run_search(monkeypatch, tmp_path, band(0.0123, 0.0127))
    assert found["search_undecided"] == 1
    assert bench.search_failure(found) is None
    assert found["offset_mv"] == pytest.approx(12.890625)


def test_search_fails_on_two_steps_that_do_not_decide(monkeypatch, tmp_path):
    found = run_search(monkeypatch, tmp_path, band(0.005, 0.02))
    assert found["search_undecided"] == 2
    assert "third" in bench.search_failure(found)


def test_search_failure_reads_a_bracket_left_open():
    found = {"search_undecided": 1, "search_outside": 0, "search_width": 2,
             "search_bracketed": 1, "search_probes": 16}
    assert "without bracketing" in bench.search_failure(found)
    found.update(search_width=1, search_bracketed=0)
    assert "without bracketing" in bench.search_failure(found)
    found.update(search_bracketed=1)
    assert bench.search_failure(found) is None


def test_search_without_a_lead_state_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    with pytest.raises(SystemExit):
        bench.search_deck({}, 0.6, 1.0, 0.5, 1.2)
    partial = {node: value for node, value in LEAD.items() if node != "xcolumn.xsense0.sb"}
    with pytest.raises(SystemExit):
        bench.search_deck(partial, 0.6, 1.0, 0.5, 1.2)


def test_settled_stops_need_the_latch_and_q_on_the_same_side():
    one, zero = bench.settled_stops(1.2)
    assert one == "stop when v(xcolumn.xsense0.sb) lt 0.06 when v(xcolumn.xsense0.s) gt 1.14 when v(q0) gt 1.14 when time gt 0"
    assert zero == "stop when v(xcolumn.xsense0.s) lt 0.06 when v(xcolumn.xsense0.sb) gt 1.14 when v(q0) lt 0.06 when time gt 0"


def test_probe_stops_leave_the_first_and_last_points_alone(monkeypatch):
    lines = search_lines(monkeypatch)
    stops = [line for line in lines if line.startswith("stop when")]
    assert len(stops) == 2
    assert all(line.endswith(" when time gt 0 when time lt 5e-10") for line in stops)


def test_probes_end_at_the_sampling_time_and_take_q_at_their_last_point(monkeypatch):
    lines = search_lines(monkeypatch)
    assert "    tran 10p $sample_at 0 25p" in lines
    assert "    let q_forced = v(q0)[length(time) - 1]" in lines
    assert not any(line.strip().startswith("meas") for line in lines)


@pytest.mark.parametrize("decision, end_ns", [("1.2", 0.1), ("0", 0.1), ("0.6", 0.5)])
def test_probe_ends_once_settled_or_at_the_sampling_time(monkeypatch, tmp_path, decision, end_ns):
    lines = search_lines(monkeypatch)
    control = lines[lines.index(".control"):]
    control.insert(control.index("    let q_forced = v(q0)[length(time) - 1]") + 1,
                   "    let probe_end_ns = 1e9 * time[length(time) - 1]\n    print probe_end_ns")
    deck = tmp_path / "search.sp"
    deck.write_text(TOY.format(decision=decision) + "\n".join(control) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, env={**os.environ, "HOME": str(tmp_path)})
    ends = [float(value) for value in re.findall(r"^probe_end_ns\s+=\s+(\S+)", result.stdout, re.MULTILINE)]
    assert ends and all(end == pytest.approx(end_ns, abs=0.02) for end in ends)


USAGE_LOG = """Total iterations = 12
Transient timepoints = 0
No. of Data Rows : 74
Total iterations = 285
Transient iterations = 280
Transient timepoints = 74
"""


def test_deck_usage_takes_the_last_report_of_a_deck():
    assert bench.deck_usage(USAGE_LOG) == {"iterations": 285, "points": 74}
    assert bench.deck_usage("no report") == {"iterations": None, "points": None}


def test_every_deck_reports_its_usage(monkeypatch):
    lines = search_lines(monkeypatch)
    assert lines[-3:] == [*bench.USAGE, ".endc", ".end"]
    assert bench.read_deck({}, 1.2)[-3:] == [*bench.USAGE, ".endc", ".end"]


def test_read_ends_at_its_sampling_time_or_once_settled(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    lines = bench.read_deck({}, 1.2)
    last = lines.index("stop when time ge $&read_end")
    assert lines[last + 1:last + 4] == [*bench.settled_stops(1.2), "resume"]
    taken = lines.index("let q_read = v(q0)[length(time) - 1]")
    assert lines[taken + 1:taken + 4] == ["if time[length(time) - 1] ge sample_at",
                                          "  meas tran q_read find v(q0) at=sample_at", "end"]
