import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from retention import latch_start, plan_faults, read_plan  # noqa: E402


@pytest.mark.parametrize("pattern", [0, 1])
def test_plan_holds(pattern):
    plan = read_plan(pattern)
    assert plan_faults(plan, latch_start(plan)) == []


@pytest.mark.parametrize("pattern", [0, 1])
def test_each_row_once_and_every_select(pattern):
    plan = read_plan(pattern)
    assert sorted(address // 4 for address, _ in plan) == list(range(16))
    assert {address % 4 for address, _ in plan} == {0, 1, 2, 3}


@pytest.mark.parametrize("pattern", [0, 1])
def test_each_word_unlike_the_one_before(pattern):
    words = [word for _, word in read_plan(pattern)]
    assert all(first != second for first, second in zip(words, words[1:]))


@pytest.mark.parametrize("pattern", [0, 1])
def test_latches_start_opposite_to_the_first_word(pattern):
    plan = read_plan(pattern)
    assert latch_start(plan) ^ plan[0][1] == 0b1111


def test_words_follow_the_checkerboard():
    # bit b of the word at (row, select) is the cell in column 4b + select
    for pattern in (0, 1):
        for address, word in read_plan(pattern):
            row, select = divmod(address, 4)
            bits = [(row + 4 * bit + select + pattern) % 2 for bit in range(4)]
            assert word == sum(bit << index for index, bit in enumerate(bits))


def test_patterns_are_inverse():
    assert [word ^ 0b1111 for _, word in read_plan(0)] == [word for _, word in read_plan(1)]


def test_repeated_word_is_caught():
    # address order: row 0 select 1, then row 1 select 0 expect the same word
    plan = read_plan(0)
    bad = [plan[0], (1, 0b1111), (4, 0b1111)] + plan[3:]
    faults = plan_faults(bad, latch_start(bad))
    assert any("word of the read before" in fault for fault in faults)


def test_latches_on_the_first_word_are_caught():
    plan = read_plan(0)
    assert plan_faults(plan, plan[0][1])


def test_missing_row_is_caught():
    plan = read_plan(1)[:-1]
    assert plan_faults(plan, latch_start(plan))
