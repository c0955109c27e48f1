import pathlib
import sys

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


def test_plan_holds():
    cycles, reads, _, memory = gen_function.plan()
    gen_function.check_plan(cycles, reads, memory)


def test_every_write_reaches_the_memory_model():
    cycles, _, _, memory = gen_function.plan()
    last = {}
    for cycle in cycles:
        if cycle.ce and cycle.we and cycle.rst_n:
            last[cycle.address] = cycle.data
    assert last == memory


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
