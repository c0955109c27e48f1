import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import standby  # noqa: E402


def judged(log):
    return standby.failed(log, gmin_stepping=True)


def test_gmin_stepping_fails_a_plain_deck():
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert standby.FAILURES.search(log)


def test_an_operating_point_found_by_gmin_stepping_passes_where_allowed():
    log = "x = 1\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\ny = 2\n"
    assert not judged(log)


def test_failed_gmin_stepping_and_every_other_failure_still_fail():
    for line in ("Warning: Dynamic gmin stepping failed",
                 "Note: Starting source stepping",
                 "Error: The operating point could not be simulated successfully.",
                 "doAnalyses: TRAN:  Timestep too small; time = 1e-9, timestep = 1e-21: trouble with node \"x\""):
        assert judged("Note: Starting dynamic gmin stepping\n" + line + "\n")
