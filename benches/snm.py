"""Read static noise margin from the butterfly that benches/snm.sp writes.

The file has three columns: the swept node voltage, qb with q forced (curve A, qb = f(q)) and
q with qb forced (curve B, q = g(qb)). Both curves are placed in the (q, qb) plane and turned by
45 degrees (Seevinck's rotated axes): u = (q - qb)/sqrt2 along the lobes, v = (q + qb)/sqrt2
across them. On a line of constant u the square between the curves has its diagonal from one
curve to the other, so its side is |vA - vB|/sqrt2. A lobe is a stretch between two crossings of
the curves; the read SNM is the smaller of the two lobes' largest squares.
"""
import math
import os
import sys

FILE = "snm_curves.txt"
ROOT2 = math.sqrt(2.0)


class SnmError(Exception):
    pass


def read_curves(path):
    """Return (sweep, qb_a, q_b) as lists, or raise SnmError."""
    try:
        with open(path) as f:
            lines = [ln.strip() for ln in f if ln.strip()]
    except OSError as e:
        raise SnmError(f"cannot read {path}: {e}")
    if not lines:
        raise SnmError(f"{path} is empty")
    head = lines[0].split()
    if len(head) != 3 or head[0] != "v-sweep":
        raise SnmError(f"{path}: header is not 'v-sweep qb q': {lines[0]!r}")
    cols = ([], [], [])
    for n, ln in enumerate(lines[1:], 2):
        parts = ln.split()
        if len(parts) != 3:
            raise SnmError(f"{path}:{n}: expected 3 numbers: {ln!r}")
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise SnmError(f"{path}:{n}: not a number: {ln!r}")
        if not all(math.isfinite(v) for v in vals):
            raise SnmError(f"{path}:{n}: not finite: {ln!r}")
        for c, v in zip(cols, vals):
            c.append(v)
    if len(cols[0]) < 10:
        raise SnmError(f"{path}: {len(cols[0])} points, too few for a transfer curve")
    s = cols[0]
    if any(b <= a for a, b in zip(s, s[1:])):
        raise SnmError(f"{path}: sweep is not strictly increasing")
    return cols


def _rotated(xs, ys):
    """Points (u, v) of a curve, in increasing u; the curve must fall monotonically."""
    u = [(x - y) / ROOT2 for x, y in zip(xs, ys)]
    v = [(x + y) / ROOT2 for x, y in zip(xs, ys)]
    if u[-1] < u[0]:
        u.reverse()
        v.reverse()
    if any(b <= a for a, b in zip(u, u[1:])):
        raise SnmError("a transfer curve does not fall monotonically")
    return u, v


def _interp(u, v, x):
    lo, hi = 0, len(u) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if u[mid] <= x:
            lo = mid
        else:
            hi = mid
    t = (x - u[lo]) / (u[hi] - u[lo])
    return v[lo] + t * (v[hi] - v[lo])


def lobes(a_q, a_qb, b_q, b_qb):
    """Largest squares of the two lobes, (lobe where A lies above B, the other), in volts.

    Curve A is the points (a_q, a_qb), curve B the points (b_q, b_qb), both in the (q, qb) plane.
    Raises SnmError unless the curves close a lobe on each side.
    """
    ua, va = _rotated(a_q, a_qb)
    ub, vb = _rotated(b_q, b_qb)
    lo, hi = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if hi <= lo:
        raise SnmError("the curves share no range")
    # the gap is piecewise linear: its extremes and sign changes lie at the knots of either curve
    us = sorted({lo, hi, *[x for x in ua + ub if lo < x < hi]})
    d = [_interp(ua, va, x) - _interp(ub, vb, x) for x in us]
    tol = 1e-9
    # crossings: a zero, or a sign change between neighbouring knots
    cross = [i for i, g in enumerate(d) if abs(g) <= tol]
    cross += [i for i in range(len(d) - 1)
              if abs(d[i]) > tol and abs(d[i + 1]) > tol and (d[i] > 0) != (d[i + 1] > 0)]
    cross = sorted(set(cross))
    best = {1: 0.0, -1: 0.0}
    for i0, i1 in zip(cross, cross[1:]):
        seg = d[i0 + 1:i1 + 1]
        if not seg:
            continue
        top, low = max(seg), min(seg)
        if top > tol and low < -tol:
            raise SnmError("a lobe holds both signs")
        if top > tol:
            best[1] = max(best[1], top / ROOT2)
        elif low < -tol:
            best[-1] = max(best[-1], -low / ROOT2)
    if best[1] <= 0 or best[-1] <= 0:
        raise SnmError("the curves do not close two lobes (the cell is not bistable)")
    return best[1], best[-1]


def rsnm(path):
    sweep, qb_a, q_b = read_curves(path)
    return min(lobes(sweep, qb_a, q_b, sweep))


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        print("snm.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        snm = rsnm(os.path.join(run, FILE))
    except SnmError as e:
        print(f"snm.py: {e}", file=sys.stderr)
        return 1
    print(f"rsnm_mv = {snm * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
