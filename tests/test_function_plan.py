import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import gen_function  # noqa: E402
from benchgen import COLUMNS, ROWS, word  # noqa: E402


def test_checkerboard_is_physical():
    # bit b of word 4 * row + select lives in column 4b + select
    for address, data in gen_function.checkerboard():
        row, select = divmod(address, 4)
        for bit in range(4):
            assert (data >> bit) & 1 == (row + 4 * bit + select) % 2


def test_checkerboard_writes_every_word_once_with_opposite_data():
    writes = gen_function.checkerboard()
    assert sorted(address for address, _ in writes) == list(range(4 * ROWS))
    assert all(first ^ second == 0b1111 for (_, first), (_, second) in zip(writes, writes[1:]))


@pytest.mark.parametrize("full", [False, True])
def test_plan_holds(full):
    cycles, reads, _, memory = gen_function.plan(full)
    gen_function.check_plan(cycles, reads, memory, full)


@pytest.mark.parametrize("full", [False, True])
def test_every_write_reaches_the_memory_model(full):
    cycles, _, _, memory = gen_function.plan(full)
    last = dict(gen_function.checkerboard())
    for cycle in cycles:
        if cycle.ce and cycle.we and cycle.rst_n:
            last[cycle.address] = cycle.data
    assert last == memory


def test_short_plan_writes_every_row_select_and_corner_but_not_every_word():
    cycles, _, _, _ = gen_function.plan()
    written = {c.address for c in cycles if c.ce and c.we and c.rst_n}
    assert {address // 4 for address in written} == set(range(ROWS))
    assert {address % 4 for address in written} == set(range(4))
    assert {word(row, select) for row in (0, ROWS - 1) for select in (0, 3)} <= written
    assert len(written) < 4 * ROWS and len(cycles) < 60


def test_full_plan_writes_every_word_first():
    short, _, _, _ = gen_function.plan()
    full, _, _, _ = gen_function.plan(full=True)
    board = full[1:1 + 4 * ROWS]
    assert sorted(c.address for c in board) == list(range(4 * ROWS))
    assert len(full) == len(short) + 4 * ROWS


def test_unwritten_cells_start_and_end_at_the_checkerboard():
    cycles, _, _, memory = gen_function.plan()
    written = {c.address for c in cycles if c.ce and c.we}
    start = gen_function.opposite_to_first_writes(cycles)
    for row in range(ROWS):
        for column in range(COLUMNS):
            if word(row, column % 4) not in written:
                assert start(row, column) == ((row + column) % 2 == 1)
                assert gen_function.written(memory)(row, column) == start(row, column)


def test_reads_follow_the_last_write():
    cycles, reads, _, memory = gen_function.plan()
    for index, expected, _ in reads:
        assert not cycles[index].we and memory[cycles[index].address] == expected


def test_reads_alternate_but_once():
    _, reads, _, _ = gen_function.plan()
    words = [expected for _, expected, _ in reads]
    unlike = [index for index, (first, second) in enumerate(zip(words, words[1:]))
              if first ^ second != 0b1111]
    assert len(unlike) == 1


def test_reset_row_counts_only_row_zero():
    _, reads, _, _ = gen_function.plan()
    cycles = gen_function.plan()[0]
    for index, _, counters in reads:
        assert ("reset_bit_errors" in counters) == (cycles[index].address // 4 == 0)


def test_written_cells_follow_the_last_word():
    _, _, _, memory = gen_function.plan()
    holds_one = gen_function.written(memory)
    for row in range(ROWS):
        for column in range(COLUMNS):
            data = memory[word(row, column % 4)]
            assert holds_one(row, column) == bool((data >> (column // 4)) & 1)
