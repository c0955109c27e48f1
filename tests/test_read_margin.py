import importlib.util
import pathlib
import re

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


def test_clock_stays_low_for_the_standby_point():
    quiet = [line for line in bench.circuit(clock=False) if line.startswith("VCLK")]
    assert quiet == ["VCLK in_clk 0 0"]
    running = [line for line in bench.circuit() if line.startswith("VCLK")]
    assert "pwl(" in running[0]


def test_forcing_is_open_during_the_read_and_firm_in_the_search():
    read = "\n".join(bench.circuit())
    search = "\n".join(bench.circuit(search=True))
    assert re.search(r"^RFDL fdl xcolumn\.dl0 1e17$", read, re.MULTILINE)
    assert re.search(r"^RFDLB fdlb xcolumn\.dlb0 1e17$", read, re.MULTILINE)
    assert re.search(r"^RFDL fdl xcolumn\.dl0 1$", search, re.MULTILINE)
    assert re.search(r"^RFDLB fdlb xcolumn\.dlb0 1$", search, re.MULTILINE)
