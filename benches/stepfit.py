"""The loop's step response read on a least-squares fit (DR-19; the about text of step_agreement).

A reference phase step of S ps moves the divider's output phase r(t) from 0 to S. The loop is a type-II
third-order PLL: its closed-loop response is a damped pair plus a real pole (the filter's zero leaves a slow
tail). So r is fitted, at the reference instants of the microsecond after the step, by

    r(t) = S + exp(-s t) (a cos(w t) + b sin(w t)) + c exp(-g t)

with a, b, c found by linear least squares for each (s, w, g), and (s, w, g) by a log grid refined three times
about its best point. The figures are read on the fitted curve, every 0.1 ns, so that neither the 10 ns grid of
reference instants nor a picosecond of wander moves them by a grid step (at ff a flat top moved the raw peak's
time by 50 ns on 0.6 ps):
    overshoot_ps  the largest excursion above S;
    rise_ns       the first time the response reaches S;
    settle_ns     the last time it is outside S +- 10 %;
    fit_rms_ps    the residual's rms, printed beside them (a fit that does not describe the record fails).
The transistor record (benches/settle.py) and the model's (its step task's --trace) go through the same function.
"""
import math

import numpy as np

RESOLUTION_NS = 0.1


def _design(t, s, w, g):
    return np.stack([np.exp(-s * t) * np.cos(w * t), np.exp(-s * t) * np.sin(w * t), np.exp(-g * t)], axis=1)


def _solve(t, y, s, w, g):
    a = _design(t, s, w, g)
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    res = y - a @ coef
    return float(res @ res), coef


def fit(t_ns, r_ps, step_ps, span_ns=1000.0):
    """Fit the record (ns after the step, ps) over [0, span_ns]; returns a dict of the figures and the fit's
    parameters. Raises ValueError where the record is too short or the fit leaves more than 5 % of the step."""
    t = np.asarray([x for x in t_ns if 0 <= x <= span_ns + 1e-6], dtype=float) * 1e-3   # us
    y = np.asarray([r for x, r in zip(t_ns, r_ps) if 0 <= x <= span_ns + 1e-6], dtype=float) - step_ps
    if len(t) < 50:
        raise ValueError(f"{len(t)} reference instants in the step's record, 50 at least")
    grid = dict(s=np.geomspace(0.3, 30, 24), w=np.geomspace(0.3, 30, 24), g=np.geomspace(0.1, 60, 24))
    best = None
    for _ in range(4):
        for s in grid["s"]:
            for w in grid["w"]:
                for g in grid["g"]:
                    sse, coef = _solve(t, y, s, w, g)
                    if best is None or sse < best[0]:
                        best = (sse, coef, s, w, g)
        _, _, s0, w0, g0 = best
        grid = {k: v0 * np.geomspace(1 / 1.6, 1.6, 11) for k, v0 in (("s", s0), ("w", w0), ("g", g0))}
    sse, coef, s, w, g = best
    rms = math.sqrt(sse / len(t))
    if rms > 0.05 * step_ps:
        raise ValueError(f"the fit leaves {rms:.2f} ps rms on a {step_ps:.0f} ps step")
    tf = np.arange(0, span_ns + RESOLUTION_NS / 2, RESOLUTION_NS) * 1e-3
    rf = step_ps + _design(tf, s, w, g) @ coef
    above = np.nonzero(rf >= step_ps)[0]
    if len(above) == 0:
        raise ValueError("the fitted response never reaches the step")
    out = np.nonzero(np.abs(rf - step_ps) > 0.1 * step_ps)[0]
    settle_ns = float(tf[out[-1]] * 1e3) if len(out) else 0.0
    if settle_ns > span_ns - 100:
        raise ValueError(f"the fitted response is outside 10 % of the step at {settle_ns:.0f} ns")
    return dict(overshoot_ps=float(rf.max() - step_ps), rise_ns=float(tf[above[0]] * 1e3), settle_ns=settle_ns,
                fit_rms_ps=rms, s_per_us=float(s), w_rad_us=float(w), g_per_us=float(g))


def read_trace(path):
    """The model's step trace: (ns, ps) pairs."""
    pts = []
    for line in open(path):
        if line.strip() and not line.startswith("#"):
            a, b = line.split(",")
            pts.append((float(a), float(b)))
    return [a for a, _ in pts], [b for _, b in pts]


def error(a, b):
    """The relative error of the about text: max(a/b, b/a) - 1 (both of one sign)."""
    if a <= 0 or b <= 0:
        return math.inf
    return max(a / b, b / a) - 1


if __name__ == "__main__":
    import sys
    ts, rs = read_trace(sys.argv[1])
    print(fit(ts, rs, float(sys.argv[2])))
