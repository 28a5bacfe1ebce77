"""Read static noise margin of carm_cell from the two transfer curves that benches/snm.sp writes."""
import os
import sys

import numpy as np

Q_TO_QB = "snm_q_to_qb.txt"
QB_TO_Q = "snm_qb_to_q.txt"
GRID_POINTS = 4001


def read_curve(path):
    """Return (sweep, response) from a two-column wrdata file with an optional header line."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 0 and not rows:
                    continue
                raise ValueError(f"{path}: line {number + 1} is not numeric")
            if len(values) != 2:
                raise ValueError(f"{path}: line {number + 1} has {len(values)} columns, expected 2")
            rows.append(values)
    if len(rows) < 10:
        raise ValueError(f"{path}: {len(rows)} data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path}: sweep is not increasing")
    return data[:, 0], data[:, 1]


def rotate(x, y):
    """Coordinates along and across the 45-degree diagonal, sorted along it."""
    u = (x - y) / np.sqrt(2.0)
    v = (x + y) / np.sqrt(2.0)
    order = np.argsort(u)
    u, v = u[order], v[order]
    if not np.all(np.diff(u) > 0):
        raise ValueError("a transfer curve folds back in the rotated frame")
    return u, v


def butterfly_snm(q_forced, qb_forced):
    """Side of the largest square in the smaller eye, in the units of the curves.

    q_forced is (q, qb) with q swept, qb_forced is (qb, q) with qb swept. In the
    (q, qb) plane both curves fall monotonically, so the largest square of an eye
    has its diagonal along (1, 1), and its side is the largest separation of the
    curves along that direction divided by sqrt(2).
    """
    u_a, v_a = rotate(q_forced[0], q_forced[1])
    u_b, v_b = rotate(qb_forced[1], qb_forced[0])
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if not high > low:
        raise ValueError("the two curves do not overlap")
    u = np.linspace(low, high, GRID_POINTS)
    separation = np.interp(u, u_b, v_b) - np.interp(u, u_a, v_a)

    # Each stored state keeps its eye up to the nearest metastable point, where the
    # separation rises through zero. Mismatch can fold the curves together near the
    # middle and add a third stable point between two metastable ones, so the eyes
    # of the stored states end at the first and the last metastable point.
    sign = np.sign(separation)
    for i in range(1, len(sign)):
        if sign[i] == 0:
            sign[i] = sign[i - 1]
    crossings = np.nonzero(sign[1:] * sign[:-1] < 0)[0] + 1
    metastable = [crossing for crossing in crossings if sign[crossing] > 0]
    if not metastable:
        raise ValueError(f"no metastable crossing among {len(crossings)}, the butterfly has one eye")
    before = -np.min(separation[:metastable[0]])
    after = np.max(separation[metastable[-1]:])
    best = min(before, after)
    if best <= 0.0:
        raise ValueError("an eye of the butterfly is closed")
    return best / np.sqrt(2.0)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        q_forced = read_curve(os.path.join(folder, Q_TO_QB))
        qb_forced = read_curve(os.path.join(folder, QB_TO_Q))
        snm = butterfly_snm(q_forced, qb_forced)
    except (OSError, ValueError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {snm * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
