import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from retention import latch_start, plan_faults, read_plan  # noqa: E402

RUNS = [(pattern, upper) for pattern in (0, 1) for upper in (False, True)]


@pytest.mark.parametrize("pattern, upper", RUNS)
def test_plan_holds(pattern, upper):
    plan = read_plan(pattern, upper)
    assert plan_faults(plan, latch_start(plan), pattern, upper) == []


@pytest.mark.parametrize("pattern, upper", RUNS)
def test_every_fourth_row_once_and_every_select(pattern, upper):
    plan = read_plan(pattern, upper)
    start = pattern + 2 * upper
    assert sorted(address // 4 for address, _ in plan) == list(range(start, 16, 4))
    assert {address % 4 for address, _ in plan} == {0, 1, 2, 3}


def test_the_four_runs_of_a_corner_read_every_row_once():
    rows = [address // 4 for pattern, upper in RUNS for address, _ in read_plan(pattern, upper)]
    assert sorted(rows) == list(range(16))


def test_top_and_bottom_rows_are_read():
    rows = {address // 4 for pattern, upper in RUNS for address, _ in read_plan(pattern, upper)}
    assert {0, 1, 14, 15} <= rows


@pytest.mark.parametrize("pattern, upper", RUNS)
def test_each_word_unlike_the_one_before(pattern, upper):
    words = [word for _, word in read_plan(pattern, upper)]
    assert all(first != second for first, second in zip(words, words[1:]))


@pytest.mark.parametrize("pattern, upper", RUNS)
def test_latches_start_opposite_to_the_first_word(pattern, upper):
    plan = read_plan(pattern, upper)
    assert latch_start(plan) ^ plan[0][1] == 0b1111


def test_words_follow_the_checkerboard():
    # bit b of the word at (row, select) is the cell in column 4b + select
    for pattern, upper in RUNS:
        for address, word in read_plan(pattern, upper):
            row, select = divmod(address, 4)
            bits = [(row + 4 * bit + select + pattern) % 2 for bit in range(4)]
            assert word == sum(bit << index for index, bit in enumerate(bits))


def test_repeated_word_is_caught():
    # row 3 on select 2 expects 1111, as row 12 on select 1 before it does
    plan = read_plan(0)
    bad = [plan[0], plan[1], (3 * 4 + 2, 0b1111)] + plan[3:]
    faults = plan_faults(bad, latch_start(bad), 0)
    assert any("word of the read before" in fault for fault in faults)


def test_latches_on_the_first_word_are_caught():
    plan = read_plan(0)
    assert plan_faults(plan, plan[0][1], 0)


def test_missing_row_is_caught():
    plan = read_plan(1, True)[:-1]
    assert plan_faults(plan, latch_start(plan), 1, True)


def test_row_of_the_other_pattern_is_caught():
    plan = read_plan(0)
    assert plan_faults(plan, latch_start(plan), 1)


def test_row_of_the_other_supply_end_is_caught():
    plan = read_plan(0, False)
    assert plan_faults(plan, latch_start(plan), 0, True)
