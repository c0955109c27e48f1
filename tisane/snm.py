"""Static noise margin from the butterfly of two transfer curves."""

from collections import namedtuple

import numpy as np

Lobes = namedtuple("Lobes", ["hold0", "hold1"])

# side of a lobe's largest square, and its corner nearest the origin (Q, QB)
Square = namedtuple("Square", ["side", "q", "qb"])


class CurveError(ValueError):
    pass


def _check_curve(forced, response, name):
    forced = np.asarray(forced, dtype=float)
    response = np.asarray(response, dtype=float)
    if forced.ndim != 1 or forced.shape != response.shape:
        raise CurveError(f"{name}: forced and response voltages differ in shape")
    if forced.size < 3:
        raise CurveError(f"{name}: fewer than three points")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(response))):
        raise CurveError(f"{name}: values that are not finite")
    steps = np.diff(forced)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise CurveError(f"{name}: the forced voltage is not a monotonic sweep")
    if steps[0] < 0:
        forced, response = forced[::-1], response[::-1]
    return forced, response


def squares(curve_q, curve_qb):
    """The largest square in each lobe, in the units of the curves.

    curve_q is (Q, QB) with Q forced, curve_qb is (QB, Q) with QB forced.
    hold0 is the lobe of the state Q low, hold1 that of Q high. A lobe that
    the curves do not enclose comes out at zero or slightly below. Curves
    that cross only once (a cell with one stable state) raise CurveError,
    because the held lobe has no metastable point to be measured from.
    """
    q1, qb1 = _check_curve(*curve_q, "curve with Q forced")
    qb2, q2 = _check_curve(*curve_qb, "curve with QB forced")

    # along every line QB - Q = c the square's diagonal joins the two curves,
    # and its side is the horizontal distance between them
    c1 = qb1 - q1
    c2 = qb2 - q2
    order1 = np.argsort(c1, kind="stable")
    order2 = np.argsort(c2, kind="stable")
    c1, x1 = c1[order1], q1[order1]
    c2, x2 = c2[order2], q2[order2]

    low = max(c1[0], c2[0])
    high = min(c1[-1], c2[-1])
    if not high > low:
        raise CurveError("the two curves share no diagonal")
    grid = np.unique(np.concatenate([c1, c2, np.linspace(low, high, 2001)]))
    grid = grid[(grid >= low) & (grid <= high)]
    distance = np.interp(grid, c1, x1) - np.interp(grid, c2, x2)

    # positive distance: the Q forced curve lies right of the other, which is
    # the lobe above the metastable crossing (Q low); a few microvolts of
    # solver noise where the curves meet at the corners is not a crossing
    sign = np.sign(np.where(np.abs(distance) < 1e-6, 0.0, distance))
    nonzero = np.flatnonzero(sign)
    rising = [int(nonzero[k + 1]) for k in range(len(nonzero) - 1)
              if sign[nonzero[k]] < 0 < sign[nonzero[k + 1]]]
    if not rising:
        raise CurveError("the curves have no metastable crossing: the cell holds one state only")
    middle = min(rising, key=lambda index: abs(grid[index] - (low + high) / 2))

    # the diagonal at c runs from x2 on the QB forced curve to x1 on the other
    upper = middle + int(np.argmax(distance[middle:]))
    lower = int(np.argmin(distance[:middle + 1]))
    start0 = np.interp(grid[upper], c2, x2)
    start1 = np.interp(grid[lower], c1, x1)
    return Lobes(hold0=Square(float(distance[upper]), float(start0), float(start0 + grid[upper])),
                 hold1=Square(float(-distance[lower]), float(start1), float(start1 + grid[lower])))


def lobes(curve_q, curve_qb):
    """Side of the largest square in each lobe; see squares."""
    found = squares(curve_q, curve_qb)
    return Lobes(hold0=found.hold0.side, hold1=found.hold1.side)
