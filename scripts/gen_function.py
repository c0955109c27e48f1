#!/usr/bin/env python3
"""Type out benches/function.sp, or with --full benches/function_full.sp."""

import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchgen import (CORE, OPENING, ROWS, SOLVER, edge_time, figures, held_cells,  # noqa: E402
                      hold_checks, idle, includes, macro, openings, opposite_to_first_writes,
                      read, read_checks, sources, storage_nodes, transient, word, write)

ONES, ZEROS, ODD, EVEN = 0b1111, 0b0000, 0b0101, 0b1010

# Rows take the select of their number mod 4, so row 0 writes select 0 and row 15 select 3.
# The first eight writes carry 0000 and 1111, the last eight 0101 and 1010, each the
# complement of the one before. Each select takes all four words, and no two writes in a
# row share a select.
WRITE_ROWS = [3, 12, 5, 10, 8, 15, 2, 13, 6, 11, 0, 9, 7, 14, 1, 4]
COLUMN = {row: row % 4 for row in range(ROWS)}
WRITE_DATA = [ZEROS, ONES] * 4 + [ODD, EVEN] * 4

# the far corners that the row writes miss: row 15 on select 0, then row 0 on select 3,
# the second one the write that the reset interrupts
CORNER = (word(ROWS - 1, 0), ODD)
INTERRUPTED = (word(0, 3), EVEN)

# The reset lands this long (ns) after the edge of the interrupted write. The data phase
# comes later at a lower supply, so the delay follows vdd to stay inside it at every corner.
RESET_DELAY = "2.2 + 4 * (1.32 - vdd)"
SELECT_CHECK = 12.0

FUNCTION_OPENING = OPENING


def checkerboard():
    """(address, word) of the physical checkerboard, in which the cell at row r and column c
    holds (r + c) mod 2, so every bit of a word is alike. Each row runs its selects in an
    order that makes every word the complement of the one before."""
    writes = []
    for row in range(ROWS):
        for select in ((0, 1, 2, 3) if row % 2 == 0 else (1, 0, 3, 2)):
            writes.append((word(row, select), ONES if (row + select) % 2 else ZEROS))
    return writes


def read_order(memory, addresses):
    """The addresses grouped by complementary pairs of words and alternating inside each
    pair, so that each read returns the complement of the one before except where the
    pair changes."""
    pairs = {}
    for address in addresses:
        pairs.setdefault(min(memory[address], memory[address] ^ ONES), []).append(address)
    order = []
    for key in sorted(pairs):
        first = [address for address in pairs[key] if memory[address] == key]
        second = [address for address in pairs[key] if memory[address] != key]
        if len(second) > len(first):
            first, second = second, first
        for index, address in enumerate(first):
            order.append(address)
            if index < len(second):
                order.append(second[index])
    return order


def plan(full=False):
    """The bench's cycles, its reads, the reset pulse and the memory at the end.

    Every cell starts at the checkerboard and every written word at the complement of its
    first write (see held_cells), so the memory starts as the checkerboard. With full,
    the checkerboard is first written through the ports into all 64 words."""
    cycles = [idle(rst_n=0)]
    memory = dict(checkerboard())

    if full:
        for address, data in checkerboard():
            cycles.append(write(address, data))

    selected = set()
    for row, data in zip(WRITE_ROWS, WRITE_DATA):
        address = word(row, COLUMN[row])
        cycles.append(write(address, data))
        memory[address] = data
        selected.add(address)

    address, data = CORNER
    cycles.append(write(address, data))
    memory[address] = data
    selected.add(address)

    # Row 0 then holds four distinct words, two of them written and two the checkerboard's.
    # A write on the reset edge, which must not happen, would turn word 0 into word 3.
    interrupted = len(cycles)
    target, data = INTERRUPTED
    cycles.append(write(target, data))
    memory[target] = data
    selected.add(target)
    cycles.append(write(word(0, 0), memory[word(0, 0)] ^ ONES, rst_n=0))
    assert sorted(memory[word(0, c)] for c in range(4)) == sorted({ZEROS, ONES, ODD, EVEN})
    reset = {"RST_N": [(edge_time(interrupted) + 2.5, 0,
                        f"{edge_time(interrupted):g} + {RESET_DELAY}")]}

    # the reset row counts the reads of row 0, whose words the reset could touch
    reads = []
    for address in read_order(memory, selected):
        counters = ["bit_errors"] + ["reset_bit_errors"] * (address // 4 == 0)
        reads.append((len(cycles), memory[address], counters))
        cycles.append(read(address))
    return cycles, reads, reset, memory


def check_plan(cycles, reads, memory, full=False):
    writes = [c for c in cycles if c.ce and c.we and c.rst_n]
    board = len(checkerboard()) if full else 0
    if full:
        assert sorted(c.address for c in writes[:board]) == list(range(4 * ROWS))
        for first, second in zip(writes, writes[1:board + 1]):
            assert first.data ^ second.data == ONES

    selects = writes[board:board + ROWS]
    for first, second in zip(selects, selects[1:]):
        assert first.address // 4 != second.address // 4 and first.address % 4 != second.address % 4
    assert {c.address // 4 for c in selects} == set(range(ROWS))
    assert {c.address % 4 for c in selects} == set(range(4))
    assert {c.data for c in selects} == {ZEROS, ONES, ODD, EVEN}

    # every corner cell of the array is written through the ports
    corners = {word(row, select) for row in (0, ROWS - 1) for select in (0, 3)}
    assert corners <= {c.address for c in writes[board:]}

    # one read of the previous word's complement short of alternating everywhere
    words = [expected for _, expected, _ in reads]
    unlike = sum(first ^ second != ONES for first, second in zip(words, words[1:]))
    assert unlike <= 1 and len(set(words)) == 4
    assert set(memory) == set(range(4 * ROWS))


def written(memory):
    """holds_one of the last word written into each cell."""
    def holds_one(row, column):
        return bool((memory[word(row, column % 4)] >> (column // 4)) & 1)
    return holds_one


def main():
    full = "--full" in sys.argv[1:]
    cycles, reads, reset, memory = plan(full)
    check_plan(cycles, reads, memory, full)
    last = len(cycles) - 1
    stop = edge_time(last) + SELECT_CHECK + 1.0
    selects = " ".join(f"v({CORE}.sel{row})" for row in range(ROWS))

    out = [f"* function: writes and reads through the ports at 50 MHz, generated by "
           f"scripts/gen_function.py{' --full' * full}"]
    out += includes()
    out.append(SOLVER)
    out += macro()
    out.append("VDD vdd 0 {vdd}")
    out += sources(cycles, park_high=True, extra=reset)
    out += held_cells(opposite_to_first_writes(cycles))
    out += [".control", "set num_threads=1",
            "save v(vbench) v(q0) v(q1) v(q2) v(q3) " + selects,
            "save " + " ".join(f"v({node})" for node in storage_nodes(CORE))]
    out += transient(stop, openings(cycles), FUNCTION_OPENING, parked=edge_time(last))
    out += read_checks(reads, ["bit_errors", "reset_bit_errors"])

    # every cell against the last word written into it
    out += ["let final_point = length(time) - 1"]
    out += hold_checks(CORE, written(memory), "[final_point]")
    out += ["let cell_errors = weak_cells", "let bit_errors = bit_errors + cell_errors"]

    out.append("let rows_selected = 0")
    at = edge_time(last) + SELECT_CHECK
    for row in range(ROWS):
        out.append(f"meas tran sel{row} find v({CORE}.sel{row}) at={at:g}n")
        out.append(f"let rows_selected = rows_selected + (sel{row} gt half)")
    out += figures(stop, len(cycles), ["bit_errors", "cell_errors", "reset_bit_errors",
                                       "rows_selected"])
    out += [".endc", ".end"]
    print("\n".join(out))
    print(f"{len(cycles)} cycles, {len(reads)} reads, {stop:g} ns", file=sys.stderr)


if __name__ == "__main__":
    main()
