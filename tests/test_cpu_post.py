import pytest

from tisane.cpu_post import LogError, cpu_per_cycle, iterations_per_cycle

LOG = """No. of Data Rows : 8231
bench_cycles = 41
Total analysis time (seconds) = 820.0
Transient iterations = 24600
Transient iterations for the last time point = 3
"""


def test_seconds_over_cycles():
    assert cpu_per_cycle(LOG) == pytest.approx(20.0)


def test_iterations_over_cycles():
    assert iterations_per_cycle(LOG) == pytest.approx(600.0)


def test_order_of_the_lines_does_not_matter():
    lines = LOG.splitlines()
    assert cpu_per_cycle("\n".join(reversed(lines))) == pytest.approx(20.0)


@pytest.mark.parametrize("log", [
    "",
    "bench_cycles = 41\n",
    "Total analysis time (seconds) = 820.0\n",
    "bench_cycles = 0\nTotal analysis time (seconds) = 820.0\n",
    "bench_cycles = 41\nTotal analysis time (seconds) = lots\n",
    LOG + "Total analysis time (seconds) = 3.0\n",
])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(LogError):
        cpu_per_cycle(log)


@pytest.mark.parametrize("log", [
    "bench_cycles = 41\n",
    LOG + "Transient iterations = 12\n",
    LOG.replace("bench_cycles = 41", "bench_cycles = 0"),
])
def test_missing_or_repeated_iterations_fail(log):
    with pytest.raises(LogError):
        iterations_per_cycle(log)
