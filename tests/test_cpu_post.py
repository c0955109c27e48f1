import pytest

from tisane.cpu_post import LogError, cpu_per_cycle

LOG = """No. of Data Rows : 8231
bench_cycles = 41
Total analysis time (seconds) = 820.0
"""


def test_seconds_over_cycles():
    assert cpu_per_cycle(LOG) == pytest.approx(20.0)


def test_order_of_the_lines_does_not_matter():
    first, second, third = LOG.splitlines()
    assert cpu_per_cycle("\n".join([third, second, first])) == pytest.approx(20.0)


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
