import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import benchgen  # noqa: E402
import gen_function  # noqa: E402


def pauses(lines):
    compose = [line for line in lines if line.startswith("compose pauses values")]
    assert len(compose) == 1
    return [float(value) * 1e9 for value in compose[0].split()[3:]]


def test_each_opening_gets_a_window():
    edges = [30.0, 50.0, 70.0]
    times = pauses(benchgen.transient(100.0, edges))
    start, end = benchgen.OPENING
    expected = [t for edge in edges for t in (edge + start, edge + end,
                                               edge + benchgen.PERIOD / 2 + benchgen.FALL[0],
                                               edge + benchgen.PERIOD / 2 + benchgen.FALL[1])]
    assert times == pytest.approx(expected)


def test_windows_past_the_stop_are_dropped():
    # 30.3, 35.6, 39.8, 41.0 and 50.3 ns; the rest of the second window lies past 52 ns
    times = pauses(benchgen.transient(52.0, [30.0, 50.0]))
    assert max(times) < 52.0 and len(times) == 5


def test_step_is_limited_only_inside_the_windows():
    lines = benchgen.transient(100.0, [30.0])
    tran = [line for line in lines if line.startswith("tran ")]
    assert tran == [f"tran {benchgen.OPENING_STEP:g}n 100n"]
    assert lines.index("set nostepsizelimit") < lines.index(tran[0])
    loop = lines[lines.index("while pause lt length(pauses)"):]
    assert "    unset nostepsizelimit" in loop and "    set nostepsizelimit" in loop


def test_stops_are_not_equalities():
    # an equality can miss its point by rounding and leave the windows out of phase
    lines = benchgen.transient(100.0, [30.0, 50.0])
    assert all(re.search(r"stop when time ge ", line) for line in lines if "stop when" in line)


def test_openings_are_the_access_cycles():
    cycles = [benchgen.idle(rst_n=0), benchgen.write(1, 15), benchgen.idle(), benchgen.read(1)]
    assert benchgen.openings(cycles) == [benchgen.edge_time(1), benchgen.edge_time(3)]


# ns after the edge, from the cut function and retention decks at ff and ss
PRECHARGE_OFF_FF = 0.52
SENSE_AMPLIFIER_SS = 5.02
WRITE_FLIP_SS = 5.5


def test_opening_covers_the_pulse_up_to_the_sense_amplifier():
    start, end = benchgen.OPENING
    assert start < PRECHARGE_OFF_FF
    assert end > max(SENSE_AMPLIFIER_SS, WRITE_FLIP_SS)


def test_free_steps_between_opening_and_fall():
    times = pauses(benchgen.transient(100.0, [30.0]))
    assert times == pytest.approx([30.3, 35.6, 39.8, 41.0])
    assert benchgen.OPENING[1] < benchgen.PERIOD / 2 + benchgen.FALL[0]


def test_no_fall_window_after_a_parked_edge():
    times = pauses(benchgen.transient(100.0, [30.0, 50.0], parked=50.0))
    assert times == pytest.approx([30.3, 35.6, 39.8, 41.0, 50.3, 55.6])


def test_function_bench_shares_the_windows():
    assert gen_function.FUNCTION_OPENING == benchgen.OPENING


def test_figures_need_every_pause():
    lines = benchgen.figures(100.0, 5, ["bit_errors"])
    assert "short eq 0" in lines[0]
