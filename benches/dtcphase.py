"""dtcphase bench: the DTC's margin against div_rt's phase (DR-28, the row dtc_phase_margin_ps).

div_rt comes from the retime flop on ck_vco, so where it falls against ck_vco is set by circuit delays and moves
with corner and temperature: the loop's phase is the corner's committed characterisation's (div_delay_s -
ckvco_delay_s before the ck_vco fall; benches/dtc.py loop_phase). A start path that samples div_rt on ck_vco has
one boundary a period where its start moves by a whole period; a start path with a dynamic node that a clock edge
cuts off half-way errs over a band of phases around it (blocks/dtc.sp before its fifth cut: up to +-165 ps at
ss, docs/notes/154). This bench finds how far the loop's phase lies from the nearest such place.

Stimulus: benches/dtc.py's deck (the bias block, the pfd's fb flop as fb's load, E sampled after fb), ck_vco
running from LEAD periods before div_rt's loop position through the conversion, on one fixed grid: every burst
starts with a rising edge NDIV periods after the last. div_rt is shifted by s against the loop's phase; a
conversion's error is its fb against the burst's grid less the same code's fb at s = 0, so a clean start one
period later reads +T.
  sweep   codes 0, 127, 128 and 255 at s = -T/2, -3T/8, ..., +3T/8 (8 phases, s = 0 the loop's), in two decks
          run at once (the phases below 0, and 0 with those above it).
  bisect  every pair of neighbouring phases (the pair +3T/8, +T/2 included: s + T is s's conversion one period
          later, so its error is s's plus T) of which one errs and the other does not is narrowed, BISECT_POINTS
          phases a round on the four codes, one deck a bracket (at most NPAR at once), until the bracket is at
          most RESOLUTION wide: 51.2 ps, 17.1, 5.7, 1.9 (three rounds).
A phase errs where any of the four codes errs by more than 0.5 LSB (T/256). The boundary is the bracket's erring
end; the figure is the distance from s = 0 to the nearest boundary or its image one period away.

Figures: phase_margin_ps (the row's), boundary_ps (the nearest boundary's s, signed, before its image is
considered), loop_phase_ps (div_rt against the ck_vco fall at the loop), worst_error_ps (the largest |error| of
the phases measured nearer the loop's than the nearest boundary, where nothing may err: a check of the sweep
itself).
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402
import dtc  # noqa: E402

F_VCO = dtc.F_VCO       # the loop's channel, 2441.7 MHz
CODES = [0, 127, 128, 255]
NPHASE = 8
LEAD = 2                # ck_vco periods of the burst before div_rt's loop position (the loop's clock runs)
KWIN = 15               # burst length in periods: fb + MARGIN falls inside 14 from the burst's start at ss
WARM = 4                # conversions of code 0 at the loop's phase before a deck's first measured one
BISECT_POINTS = 2       # phases a bracket a round: a round narrows it three times
NPAR = 2                # decks at once: the sweep's two halves, or one bracket's round each (the planted latch
                        # fault has two brackets, either side of the loop's phase; the clean DTC one)
RESOLUTION = 2e-12      # the bracket's width at which bisection stops (the row's 2 ps)
TMAX = "10p"            # a code's repeats agree within 0.1 LSB at 10 ps (benches/dtc.py TMAX)


def run_decks(e, jobs, dph):
    """jobs: (name, [(s, code), ...]) decks, NPAR at once. Each deck converts its pairs in turn after WARM
    conversions at the loop's phase; return every pair's fb against its burst's first rising edge (s), the
    decks' pairs in the order given."""
    T = 1.0 / F_VCO
    base = LEAD * T + dtc.loop_toff(dph, F_VCO)
    texts = []
    for name, shifts_codes in jobs:
        seq = [0] * WARM + [c for _, c in shifts_codes]
        toffs = [base] * WARM + [base + s for s, _ in shifts_codes]
        texts.append((name, dtc.deck(e, seq, name, F_VCO, toffs, tmax=TMAX, warm=WARM, kwin=KWIN, start=None)))
    ms = dtc.run_decks(e["dir"], texts, NPAR)
    out = []
    for name, shifts_codes in jobs:
        m = ms[name]
        for k, (s, c) in enumerate(shifts_codes):
            j = WARM + k
            if f"tfb{j}" not in m or f"ta{j}" not in m:
                raise spicelib.BenchError(f"{name}: no fb edge for code {c} at s = {s * 1e12:+.1f} ps "
                                          f"(conversion {j})")
            out.append(m[f"tfb{j}"] - m[f"ta{j}"])
    return out


def main():
    e = spicelib.env()
    T = 1.0 / F_VCO
    lsb = T / 256
    try:
        dph = dtc.loop_phase(e)
    except spicelib.BenchError as err:
        spicelib.fail(str(err))
    print(f"loop's phase: div_rt {dph * 1e12:+.1f} ps from the ck_vco fall (tests/cases/{e['corner']}); "
          f"T = {T * 1e12:.1f} ps, 0.5 LSB = {0.5 * lsb * 1e12:.3f} ps", file=sys.stderr)
    phases = [(i - NPHASE // 2) * T / NPHASE for i in range(NPHASE)]
    half = NPHASE // 2
    try:
        fb = run_decks(e, [("sweep_lo", [(s, c) for s in phases[:half] for c in CODES]),
                           ("sweep_hi", [(s, c) for s in phases[half:] for c in CODES])], dph)
    except spicelib.BenchError as err:
        spicelib.fail(str(err))
    i0 = phases.index(0.0)
    ref = {c: fb[i0 * len(CODES) + k] for k, c in enumerate(CODES)}

    def errors(s, vals):
        return {c: v - ref[c] for c, v in zip(CODES, vals)}

    err_at = {}
    for i, s in enumerate(phases):
        err_at[s] = errors(s, fb[i * len(CODES):(i + 1) * len(CODES)])
    # the image of the first phase one period on: the same conversion one period later
    err_at[phases[0] + T] = {c: v + T for c, v in err_at[phases[0]].items()}

    def bad(errs):
        return any(abs(v) > 0.5 * lsb for v in errs.values())

    for s in sorted(err_at):
        es = err_at[s]
        print(f"  s {s * 1e12:+8.1f} ps: " + " ".join(f"{c}:{es[c] * 1e12:+9.2f}" for c in CODES)
              + ("  ERR" if bad(es) else ""), file=sys.stderr)
    grid = sorted(err_at)
    brackets = [(a, b) for a, b in zip(grid, grid[1:]) if bad(err_at[a]) != bad(err_at[b])]
    if not brackets:
        spicelib.fail("the sweep found no boundary over one period: every start path that samples div_rt on "
                      "ck_vco has one (a one-period jump), so the sweep is wrong")
    rnd = 0
    while any(abs(b - a) > RESOLUTION for a, b in brackets):
        rnd += 1
        jobs, pts = [], []
        for a, b in brackets:
            if abs(b - a) > RESOLUTION:
                mids = [a + (b - a) * (k + 1) / (BISECT_POINTS + 1) for k in range(BISECT_POINTS)]
                jobs.append((f"bisect{rnd}_{len(jobs)}", [(s, c) for s in mids for c in CODES]))
                pts += mids
        try:
            vals = run_decks(e, jobs, dph)
        except spicelib.BenchError as err:
            spicelib.fail(str(err))
        for k, s in enumerate(pts):
            err_at[s] = errors(s, vals[k * len(CODES):(k + 1) * len(CODES)])
            es = err_at[s]
            print(f"  round {rnd} s {s * 1e12:+8.2f} ps: " + " ".join(f"{c}:{es[c] * 1e12:+9.2f}" for c in CODES)
                  + ("  ERR" if bad(es) else ""), file=sys.stderr)
        new = []
        for a, b in brackets:
            inside = sorted(s for s in err_at if a <= s <= b)
            new += [(x, y) for x, y in zip(inside, inside[1:]) if bad(err_at[x]) != bad(err_at[y])]
        brackets = new
    bounds = [b if bad(err_at[b]) else a for a, b in brackets]
    dist = [(min(abs(x), T - abs(x)), x) for x in bounds]
    margin, nearest = min(dist)
    near = [s for s in err_at if abs(s) <= T / 2 and abs(s) < margin]
    worst = max(abs(v) for s in near for v in err_at[s].values())
    print("boundaries (the erring end of each bracket): " + ", ".join(f"{x * 1e12:+.2f} ps" for x in bounds)
          + f"; {rnd} bisection rounds", file=sys.stderr)
    spicelib.figure("loop_phase_ps", dph * 1e12)
    spicelib.figure("worst_error_ps", worst * 1e12)
    spicelib.figure("boundary_ps", nearest * 1e12)
    spicelib.figure("phase_margin_ps", margin * 1e12)


if __name__ == "__main__":
    main()
