"""Print the static noise margin of a hold_snm or read_snm run."""

import os
import pathlib
import sys

import numpy as np

from tisane.snm import CurveError, lobes


class DataError(ValueError):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    for name in names:
        if name not in header:
            raise DataError(f"{path}: no column {name}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DataError(f"{path}: line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path}: line {number} is not numeric") from None
    if not rows:
        raise DataError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: values that are not finite")
    return {name: table[:, header.index(name)] for name in names}


def _spans(forced, low, high, path):
    # a sweep cut short stops before its end value; it may run either way
    step = np.max(np.abs(np.diff(forced))) if forced.size > 1 else high - low
    if forced.size < 10:
        raise DataError(f"{path}: only {forced.size} points")
    ends = sorted((forced[0], forced[-1]))
    if abs(ends[0] - low) > step or abs(ends[1] - high) > step:
        raise DataError(f"{path}: sweep runs {forced[0]:.4g} to {forced[-1]:.4g} V, not {low:.4g} to {high:.4g} V")


def margins(directory, mode):
    directory = pathlib.Path(directory)
    point = read_table(directory / f"{mode}_op.txt", ["q", "qb", "vlo", "vhi"])
    q_held, qb_held = point["q"][0], point["qb"][0]
    low, high = point["vlo"][0], point["vhi"][0]

    forced_q = read_table(directory / f"{mode}_q.txt", ["q", "qb"])
    forced_qb = read_table(directory / f"{mode}_qb.txt", ["q", "qb"])
    _spans(forced_q["q"], low, high, directory / f"{mode}_q.txt")
    _spans(forced_qb["qb"], low, high, directory / f"{mode}_qb.txt")

    result = lobes((forced_q["q"], forced_q["qb"]), (forced_qb["qb"], forced_qb["q"]))
    if q_held > qb_held:
        return result.hold1, result.hold0
    return result.hold0, result.hold1


def main(argv):
    if len(argv) != 2 or argv[1] not in ("hold", "read"):
        print("usage: python3 -m tisane.snm_post hold|read", file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        held, other = margins(directory, argv[1])
    except (DataError, CurveError) as error:
        print(f"snm_post: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {held * 1e3:.2f}")
    print(f"snm_other_mv = {other * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
