import numpy as np
import pytest

from tisane import snm_post
from tisane.snm import CurveError, lobes, squares

SUPPLY = 1.0
SWEEP = np.linspace(0.0, SUPPLY, 1001)


def step(threshold):
    return lambda x: np.where(x < threshold, SUPPLY, 0.0)


def ramp(threshold, gain):
    return lambda x: np.clip(SUPPLY / 2 - gain * (x - threshold), 0.0, SUPPLY)


def butterfly(first, second, sweep=SWEEP):
    # first maps Q to QB, second maps QB to Q
    return (sweep, first(sweep)), (sweep, second(sweep))


def brute_force(first, second, grid=np.linspace(0.0, SUPPLY, 251)):
    """Largest square per lobe by trying every lower-left corner."""
    a, b = np.meshgrid(grid, grid, indexing="ij")
    sizes = np.linspace(0.0, SUPPLY, 1001)
    best = []
    for lobe in ("hold0", "hold1"):
        found = np.zeros_like(a)
        for s in sizes:
            if lobe == "hold0":
                fits = (a >= second(b)) & (b + s <= first(a + s))
            else:
                fits = (b >= first(a)) & (a + s <= second(b + s))
            fits &= (a + s <= SUPPLY) & (b + s <= SUPPLY)
            found = np.where(fits, s, found)
        best.append(found.max())
    return best


def test_step_inverters_unequal_lobes():
    result = lobes(*butterfly(step(0.3), step(0.6)))
    assert result.hold0 == pytest.approx(0.3, abs=3e-3)
    assert result.hold1 == pytest.approx(0.6, abs=3e-3)


def test_curves_given_in_the_other_order_swap_the_lobes():
    curve_q, curve_qb = butterfly(step(0.3), step(0.6))
    result = lobes(curve_qb, curve_q)
    assert result.hold0 == pytest.approx(0.6, abs=3e-3)
    assert result.hold1 == pytest.approx(0.3, abs=3e-3)


def test_descending_sweeps_give_the_same_lobes():
    (q1, qb1), (qb2, q2) = butterfly(step(0.3), step(0.6))
    result = lobes((q1[::-1], qb1[::-1]), (qb2[::-1], q2[::-1]))
    assert result.hold0 == pytest.approx(0.3, abs=3e-3)
    assert result.hold1 == pytest.approx(0.6, abs=3e-3)
    mixed = lobes((q1, qb1), (qb2[::-1], q2[::-1]))
    assert mixed == pytest.approx(result, abs=1e-9)


def test_step_lobe_limited_by_the_supply_side():
    # with thresholds 0.7 and 0.2 the hold0 lobe is a 0.7 by 0.8 box
    result = lobes(*butterfly(step(0.7), step(0.2)))
    assert result.hold0 == pytest.approx(0.7, abs=3e-3)
    assert result.hold1 == pytest.approx(0.2, abs=3e-3)


@pytest.mark.parametrize("thresholds, gains", [((0.45, 0.55), (4.0, 6.0)), ((0.35, 0.6), (3.0, 10.0))])
def test_piecewise_linear_inverters_match_brute_force(thresholds, gains):
    first = ramp(thresholds[0], gains[0])
    second = ramp(thresholds[1], gains[1])
    expected = brute_force(first, second)
    assert expected[0] != pytest.approx(expected[1], abs=0.02)
    result = lobes(*butterfly(first, second))
    assert result.hold0 == pytest.approx(expected[0], abs=4e-3)
    assert result.hold1 == pytest.approx(expected[1], abs=4e-3)


def test_piecewise_linear_inverter_known_square():
    # two gain-2 inverters switching at mid-supply: the square runs from
    # (0, 0.75) on one ramp's foot to (0.25, 1) on the other's, a quarter of the supply
    result = lobes(*butterfly(ramp(0.5, 2.0), ramp(0.5, 2.0)))
    assert result.hold0 == pytest.approx(0.25, abs=2e-3)
    assert result.hold1 == pytest.approx(0.25, abs=2e-3)


def test_known_square_corners():
    result = squares(*butterfly(ramp(0.5, 2.0), ramp(0.5, 2.0)))
    assert (result.hold0.q, result.hold0.qb) == pytest.approx((0.0, 0.75), abs=2e-3)
    assert (result.hold1.q, result.hold1.qb) == pytest.approx((0.75, 0.0), abs=2e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_squares_touch_both_curves(swap):
    # each square's corner nearest the origin lies on one curve and the far corner on the other
    first, second = ramp(0.45, 4.0), ramp(0.55, 6.0)
    if swap:
        first, second = second, first
    result = squares(*butterfly(first, second))
    assert result.hold0.side == pytest.approx(lobes(*butterfly(first, second)).hold0, abs=1e-12)
    zero, one = result.hold0, result.hold1
    assert zero.side != pytest.approx(one.side, abs=0.02)
    assert zero.q == pytest.approx(float(second(zero.qb)), abs=3e-3)
    assert zero.qb + zero.side == pytest.approx(float(first(zero.q + zero.side)), abs=3e-3)
    assert one.qb == pytest.approx(float(first(one.q)), abs=3e-3)
    assert one.q + one.side == pytest.approx(float(second(one.qb + one.side)), abs=3e-3)


def test_pair_below_unity_loop_gain_is_refused():
    with pytest.raises(CurveError, match="metastable"):
        lobes(*butterfly(ramp(0.5, 0.5), ramp(0.5, 0.5)))


@pytest.mark.parametrize("swap", [False, True])
def test_skewed_pair_with_one_state_is_refused(swap):
    # only Q low survives: the curves cross once, far from mid-supply
    curve_q, curve_qb = butterfly(ramp(0.85, 3.0), ramp(0.15, 3.0))
    if swap:
        curve_q, curve_qb = curve_qb, curve_q
    with pytest.raises(CurveError, match="metastable"):
        lobes(curve_q, curve_qb)


def test_curve_with_nan_is_refused():
    (q1, qb1), curve_qb = butterfly(step(0.3), step(0.6))
    qb1 = qb1.copy()
    qb1[500] = np.nan
    with pytest.raises(CurveError):
        lobes((q1, qb1), curve_qb)


def test_sweep_that_is_not_monotonic_is_refused():
    (q1, qb1), curve_qb = butterfly(step(0.3), step(0.6))
    with pytest.raises(CurveError):
        lobes((np.concatenate([q1[:600], q1[:300]]), np.concatenate([qb1[:600], qb1[:300]])), curve_qb)


def write_run(directory, first, second, low=0.2, high=0.8, points=601, held=(0.2, 0.8), mode="hold"):
    sweep = np.linspace(low, high, points)
    def curve(forced, response):
        return np.column_stack([sweep, forced, response])
    q_forced = curve(sweep, low + (high - low) * first((sweep - low) / (high - low)))
    qb_forced_response = low + (high - low) * second((sweep - low) / (high - low))
    qb_forced = np.column_stack([sweep, qb_forced_response, sweep])
    header = " v-sweep q qb\n"
    for name, table in ((f"{mode}_q.txt", q_forced), (f"{mode}_qb.txt", qb_forced)):
        body = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in table)
        (directory / name).write_text(header + body + "\n")
    (directory / f"{mode}_op.txt").write_text(
        " q qb vlo vhi\n" + f" {held[0]:.10e} {held[1]:.10e} {low:.10e} {high:.10e}\n")


def test_post_reports_the_lobe_of_the_held_state(tmp_path):
    # scaled to a 0.6 V cell supply: lobes 0.18 V (Q low) and 0.36 V (Q high)
    write_run(tmp_path, step(0.3), step(0.6), held=(0.2, 0.8))
    assert snm_post.margins(tmp_path, "hold") == pytest.approx((0.18, 0.36), abs=3e-3)
    write_run(tmp_path, step(0.3), step(0.6), held=(0.8, 0.2))
    assert snm_post.margins(tmp_path, "hold") == pytest.approx((0.36, 0.18), abs=3e-3)


def test_post_prints_both_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, step(0.3), step(0.6), mode="read")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm_post.main(["snm_post", "read"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed] == ["snm_mv", "snm_other_mv"]
    assert float(printed[0].split(" = ")[1]) == pytest.approx(180.0, abs=3.0)
    assert float(printed[1].split(" = ")[1]) == pytest.approx(360.0, abs=3.0)


def test_post_fails_on_a_missing_file(tmp_path, monkeypatch):
    write_run(tmp_path, step(0.3), step(0.6))
    (tmp_path / "hold_qb.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm_post.main(["snm_post", "hold"]) != 0
    with pytest.raises(snm_post.DataError):
        snm_post.margins(tmp_path, "hold")


def test_post_fails_on_a_truncated_file(tmp_path):
    write_run(tmp_path, step(0.3), step(0.6))
    path = tmp_path / "hold_q.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:80]) + "\n")
    with pytest.raises(snm_post.DataError):
        snm_post.margins(tmp_path, "hold")
    path.write_text("\n".join(lines[:80]) + "\n" + lines[80][:20] + "\n")
    with pytest.raises(snm_post.DataError):
        snm_post.margins(tmp_path, "hold")


def test_post_fails_on_a_garbled_file(tmp_path):
    write_run(tmp_path, step(0.3), step(0.6))
    path = tmp_path / "hold_qb.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(snm_post.DataError):
        snm_post.margins(tmp_path, "hold")


def test_post_fails_on_an_empty_or_headless_file(tmp_path):
    write_run(tmp_path, step(0.3), step(0.6))
    (tmp_path / "hold_op.txt").write_text("")
    with pytest.raises(snm_post.DataError):
        snm_post.margins(tmp_path, "hold")
    write_run(tmp_path, step(0.3), step(0.6))
    path = tmp_path / "hold_q.txt"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(snm_post.DataError):
        snm_post.margins(tmp_path, "hold")


def test_post_fails_on_a_cell_with_one_state(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, ramp(0.85, 3.0), ramp(0.15, 3.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm_post.main(["snm_post", "hold"]) != 0
    assert "snm_mv" not in capsys.readouterr().out


def reverse_rows(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[1:][::-1]) + "\n")


def test_post_takes_sweeps_run_from_the_top_rail_down(tmp_path):
    write_run(tmp_path, step(0.3), step(0.6), held=(0.2, 0.8))
    rising = snm_post.margins(tmp_path, "hold")
    for name in ("hold_q.txt", "hold_qb.txt"):
        reverse_rows(tmp_path / name)
    assert snm_post.margins(tmp_path, "hold") == pytest.approx(rising, abs=1e-9)


def test_post_fails_on_a_falling_sweep_cut_short(tmp_path):
    write_run(tmp_path, step(0.3), step(0.6))
    path = tmp_path / "hold_qb.txt"
    reverse_rows(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:300]) + "\n")
    with pytest.raises(snm_post.DataError):
        snm_post.margins(tmp_path, "hold")
