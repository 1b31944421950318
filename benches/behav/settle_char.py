"""The settle run's own characterisation folder, until benches/characterise.py lands.

Writes a folder in the format of the coordination sheet (scalars.txt, vco.csv), holding only what the settle
run reads, from runs of the corner's transistor blocks:
  vco.csv      the channel's band only (not the 16 bands of the full format): the band whose mid-window
               frequency is nearest the channel (a bisection over the bands: the bank is binary and the
               frequency rises with the band code), then its curve at 9 vtune points over 0.15-0.85 VDD,
               on benches/loop.py's oscillator deck (oscillator, coil, two cmlbuf loads, the tank's wire
               loads; loop.vco_freqs), one run a level held 96 ns (a staircase reads low: docs/notes/83);
  scalars.txt  f_ref_hz, icp_code, band, vco_cvar_f (the varactors' charge per volt at vtune, averaged over
               the oscillation, from a 40 mV vtune step around the channel's vtune, less the same run
               unstepped), and from one run of the
               divider path as in the loop (ideal tank sine at the channel, cmlbuf, mmd, retime, two
               cml2cmos, p stepped at the dsm's timing): div_delay_s, ckvco_delay_s, carry_latency_cycles,
               and ck_vco's and div_rt's edges, ck_vco's duty and div_rt's width.
    python3 benches/behav/settle_char.py DIR [--channel MHZ]     (under signoff's environment)
"""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
import spicelib  # noqa: E402
import loop  # noqa: E402   (read only: its oscillator deck is the loop bench's characterisation)
import mmd  # noqa: E402    (read only: its zero-delay chain model places the p changes)

F_REF = 100e6
ICP_CODE = 5          # the filter's design code (blocks/lf.sp)
LEVELS = [0.15, 0.25, 0.35, 0.45, 0.5, 0.55, 0.65, 0.75, 0.85]
HOLD_LEVELS = 4       # loop.vco_deck's levels at one vtune: 30 ns, then 3 x 22 ns; the last is read
AMP = 0.4             # tank swing a side in the divider-path run, as the mmd bench
T_P = 2.4e-9          # div_rt edge -> p change: DTC delay (1.9-2.1 ns) + the dsm's 0.3 ns


def header(e, what):
    return (f"# mango-synth characterisation, corner {e['corner']}, benches/behav/settle_char.py "
            f"(the settle run's own folder until benches/characterise.py lands): {what}\n")


def pick_band(e, target_hz):
    """Band whose mid-window (0.5 VDD) frequency is nearest the target: bisection, then the two neighbours."""
    mids = {}

    def mid(b):
        if b not in mids:
            mids[b] = loop.vco_freqs(e, b, [0.5])[0]
        return mids[b]

    lo, hi = 0, 15
    while hi - lo > 1:
        m = (lo + hi) // 2
        if mid(m) < target_hz:
            lo = m
        else:
            hi = m
    band = min((lo, hi), key=lambda b: abs(mid(b) - target_hz))
    return band, mids


def cvar_deck(e, band, v0, dv):
    """Oscillator as in loop.vco_deck, vtune from a source at v0 - dv/2, stepped by dv over 1 ns at 30 ns
    (dv = 0: the same deck unstepped). q = charge into the vtune pin, averaged over 18-28 ns (qa) and over
    110-130 ns (qb, four time constants of varactor group B's gate feed after the step)."""
    vdd = e["vdd"]
    b = loop.bits(band, 4)
    va, vb = v0 - dv / 2, v0 + dv / 2
    return f"""* settle char: varactor charge per volt at vtune, band {band}, {v0:.4f} V, step {dv * 1e3:.0f} mV
{spicelib.header_lines(e)}vdd vdd 0 {{vdd}}
vb3 b3 0 {b[0] * vdd}
vb2 b2 0 {b[1] * vdd}
vb1 b1 0 {b[2] * vdd}
vb0 b0 0 {b[3] * vdd}
vtune vtune 0 pwl(0 {va:.5f} 30n {va:.5f} 31n {vb:.5f})
iref vdd icml 50u
xmref icml icml 0 0 sg13_lv_nmos w=2u l=0.5u
xvco vtune b3 b2 b1 b0 ta tb vdd 0 vco
xcoil ta tb vdd coil
xb1 ta tb icml o1 o2 vdd 0 cmlbuf
xb2 ta tb icml o3 o4 vdd 0 cmlbuf
cw_ta ta 0 10f
cw_tb tb 0 10f
Ik ta tb PULSE(0 1m 0.1n 50p 50p 100p 1)
.tran 1p 130n 0 8p
.control
run
let q = -integ(i(vtune))
meas tran qa avg q from=18n to=28n
meas tran qb avg q from=110n to=130n
.endc
.end
"""


def divpath_deck(e, f, rst_pts, p_pre, changes, t_stop):
    """The divider path as in blocks/mango.sp, clocked by an ideal tank sine at f (common mode vdd)."""
    bits = []
    for i in range(4):
        pts = [(0.0, (p_pre >> i) & 1)] + [(t, (v >> i) & 1) for t, v in changes]
        bits.append(mmd.pwl(pts))
    return f"""* settle char: divider path at {f / 1e6:.3f} MHz
{spicelib.header_lines(e)}.include {spicelib.ROOT}/blocks/mmd.sp
vdd vdd 0 {{vdd}}
vdr vdr 0 {{vdd}}
iref vdr ib 50u
xmref ib ib 0 0 sg13_lv_nmos w=2u l=0.5u
vtp ta 0 sin({{vdd}} {AMP} {f:.9e})
vtn tb 0 sin({{vdd}} {-AMP} {f:.9e})
xbufd ta tb ib ckp ckn vdd 0 cmlbuf
vrst rst 0 {mmd.pwl(rst_pts)}
vp0 p0 0 {bits[0]}
vp1 p1 0 {bits[1]}
vp2 p2 0 {bits[2]}
vp3 p3 0 {bits[3]}
xmmd ckp ckn p3 p2 p1 p0 rst ib mdp mdn vdd 0 mmd
xrt mdp mdn ckp ckn rst ib qp qn vdd 0 retime
xc2cv ckp ckn ib ck_vco vdd 0 cml2cmos
xc2cd qp qn ib div_rt vdd 0 cml2cmos
* wire loads as in blocks/mango.sp; the DTC's inputs on ck_vco and div_rt (~10 fF each, as the mmd bench)
cw_ckp ckp 0 10f
cw_ckn ckn 0 10f
cw_mdp mdp 0 10f
cw_mdn mdn 0 10f
cw_qp qp 0 10f
cw_qn qn 0 10f
cw_ckvco ck_vco 0 20f
cw_divrt div_rt 0 20f
.tran 2p {t_stop:.5e} 0 4p
.control
run
wrdata divpath.dat v(ck_vco) v(div_rt)
.endc
.end
"""


def crossings(t, y, level, rising=True):
    out = []
    for i in range(1, len(t)):
        a, b = (y[i - 1], y[i]) if rising else (-y[i - 1], -y[i])
        lv = level if rising else -level
        if a < lv <= b:
            out.append(t[i - 1] + (lv - a) / (b - a) * (t[i] - t[i - 1]))
    return out


def divider_path(e, f):
    """Delays, edges and the chain's latency of the divider path at the VCO frequency f."""
    vdd = e["vdd"]
    T = 1 / f
    # p = 8 (N 24), one cycle of 9 set T_P after edge 3, then 8: the longer period shows the latency
    seq = [8, 8, 8, 9, 8, 8, 8, 8]
    rel, step = mmd.grid_release(3e-9, T)
    edges, changes = mmd.chain_model(8, seq, step, len(seq) + 1, T)
    changes = [(t - mmd.T_P + T_P, v) for t, v in changes]
    spicelib.run(e["dir"], "divpath", divpath_deck(e, f, [(0.0, 1), (rel, 0)], 8, changes, edges[-1] + 2e-9))
    cols = spicelib.read_wrdata(os.path.join(e["dir"], "divpath.dat"))
    t, ck, dv = cols[0], cols[1], cols[3]
    div_up = [x for x in crossings(t, dv, vdd / 2) if x > rel]
    div_dn = [x for x in crossings(t, dv, vdd / 2, False) if x > rel]
    ck_dn = crossings(t, ck, vdd / 2, False)
    ck_up = crossings(t, ck, vdd / 2)
    if len(div_up) < len(seq):
        raise spicelib.BenchError(f"divider path: {len(div_up)} div_rt edges, {len(seq)} expected")
    per = [(b - a) / T for a, b in zip(div_up, div_up[1:])]
    # the edge after which p became 9: the last div_rt edge before the change
    t9 = changes[3][0]
    k9 = max(i for i, x in enumerate(div_up) if x < t9)
    longs = [i for i, x in enumerate(per) if abs(x - 25) < 0.1]
    if len(longs) != 1 or any(abs(x - 24) > 0.1 for i, x in enumerate(per) if i not in longs):
        raise spicelib.BenchError("divider path: periods " + " ".join(f"{x:.3f}" for x in per))
    latency = longs[0] - k9           # p set after edge k lengthens the period from edge k + latency
    # delays from the tank's rising zero crossing (ta - tb = 2 AMP sin(2 pi f t): at k/f) that precedes div_rt
    d_div, d_ck = [], []
    for x in div_up:
        t0 = math.floor(x * f) / f
        d_div.append(x - t0)
        d_ck.append(min(c for c in ck_dn if c > t0) - t0)
    width = [min(d for d in div_dn if d > x) - x for x in div_up if any(d > x for d in div_dn)]
    highs = [min(d for d in ck_dn if d > u) - u for u in ck_up if u > rel and any(d > u for d in ck_dn)]

    def edge(y, rising):
        """20-80 % time of the edges of y after rel, as a mean."""
        lo = crossings(t, y, 0.2 * vdd, rising)
        hi = crossings(t, y, 0.8 * vdd, rising)
        first, second = (lo, hi) if rising else (hi, lo)
        out = []
        for x in first:
            if x > rel:
                nxt = [z for z in second if z > x]
                if nxt and nxt[0] - x < T / 2:
                    out.append(nxt[0] - x)
        return sum(out) / len(out)

    mean = lambda v: sum(v) / len(v)
    return dict(div_delay_s=mean(d_div), div_delay_spread_s=max(d_div) - min(d_div), ckvco_delay_s=mean(d_ck),
                carry_latency_cycles=latency, divrt_width_s=mean(width), ckvco_duty=mean(highs) / T,
                ckvco_rise_2080_s=edge(ck, True), ckvco_fall_2080_s=edge(ck, False),
                divrt_rise_2080_s=edge(dv, True), divrt_fall_2080_s=edge(dv, False),
                divpath_f_hz=f), per


def make(e, folder, channel_mhz, log=sys.stderr):
    """Write the folder; return the scalars written."""
    os.makedirs(folder, exist_ok=True)
    nint, frac = loop.fcw(channel_mhz)[:2]
    target = loop.fcw(channel_mhz)[2]
    band, mids = pick_band(e, target)
    print("settle char: mid-window frequencies " + ", ".join(f"band {b} {mids[b] / 1e6:.2f} MHz"
                                                              for b in sorted(mids)) + f"; band {band}", file=log)
    # one run a level, the level held 96 ns and read over its last 16 ns: the varactor group B's gate feed
    # (20.6 kOhm, 1.36 pF, ~28 ns) lags a staircase, which read the band ~1.5 MHz low at tt (docs/notes/83)
    freqs = [loop.vco_freqs(e, band, [lv] * HOLD_LEVELS)[-1] for lv in LEVELS]
    vdd = e["vdd"]
    v0 = None
    for (l0, f0), (l1, f1) in zip(zip(LEVELS, freqs), zip(LEVELS[1:], freqs[1:])):
        if f0 <= target <= f1:
            v0 = (l0 + (target - f0) / (f1 - f0) * (l1 - l0)) * vdd
    if v0 is None:
        raise spicelib.BenchError(f"band {band} does not reach {target / 1e6:.3f} MHz over 0.15-0.85 VDD")
    # stepped less unstepped: the oscillation's own settling moves the pin's mean charge too
    dq = []
    for name, dv in (("cvar", 0.04), ("cvar0", 0.0)):
        q = spicelib.measures(spicelib.run(e["dir"], name, cvar_deck(e, band, v0, dv)))
        qa, qb = spicelib.need(q, "qa", "qb")
        dq.append(qb - qa)
    cvar = (dq[0] - dq[1]) / 0.04
    dp, per = divider_path(e, target)
    print("settle char: divider periods " + " ".join(f"{x:.3f}" for x in per), file=log)
    sc = dict(corner=e["corner"], vdd_v=vdd, temp_c=e["temp"], f_ref_hz=F_REF, icp_code=ICP_CODE, band=band,
              vco_cvar_f=cvar, vco_cvar_vtune_v=v0, **dp)
    run_txt = f"runs in {e['dir']}"
    with open(os.path.join(folder, "scalars.txt"), "w") as fo:
        fo.write(header(e, run_txt))
        for k, v in sc.items():
            fo.write(f"{k} = {v:.6g}\n" if isinstance(v, float) else f"{k} = {v}\n")
    with open(os.path.join(folder, "vco.csv"), "w") as fo:
        fo.write(header(e, f"band {band} only; {run_txt}"))
        fo.write("band,vtune_v,f_hz\n")
        for lv, fr in zip(LEVELS, freqs):
            fo.write(f"{band},{lv * vdd:.6f},{fr:.6f}\n")
    return sc


if __name__ == "__main__":
    e = spicelib.env()
    ch = float(sys.argv[sys.argv.index("--channel") + 1]) if "--channel" in sys.argv else 2441.7
    try:
        for k, v in make(e, sys.argv[1], ch).items():
            print(f"{k} = {v}")
    except spicelib.BenchError as err:
        spicelib.fail(str(err))
