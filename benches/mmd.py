"""mmd bench: the divider path as in the loop, tank -> cmlbuf -> mmd (4 x div23) -> retime -> cml2cmos.

Clock: an ideal differential sine of the tank's swing (0.4 V a side, 0.8 V differential peak, common mode
vdd) at the corner's hardest frequency: 2.49 GHz at ss, 2.39 GHz at ff, 2.44 GHz at tt, chosen by the devices'
corner (SIGNOFF_PROCESS), so a crossing runs too. mmd_rst is a CMOS PWL source from {vdd}, high from t = 0; every
deck starts from .ic of the reset state that it holds (reset_ic, docs/notes/143).

Carry latency L, as rtl/mango_dsm.sv's CARRY_LATENCY counts it: the p that the dsm sets on the fb edge made by
divider edge k first counts in the period that ends at divider edge k + L; the dsm delays E by L - 1 more
registers than the carry, so that E meets the edge that the carry moved (docs/notes/23).

p as in the loop: in the runs that measure L, p comes from the dsm itself (rtl/mango_dsm.sv in d_cosim,
through benches/dsm_cosim.py's bridges, 0.3 ns clock to output), clocked on fb. fb is div_rt delayed by an ideal
delay (dsm_lines: two XSPICE bridges, within one time step of the delay; an ideal line until docs/notes/156): the
DTC's delay, not the DTC block. Why an ideal delay: the latency depends only on when p changes after the
divider edge; the DTC is being redesigned (D0 from about 1.0 to 2.1 ns), and a delay lets every corner run both
ends of the range instead of the one D0 of today's cut, without the DTC's 120 instances in each deck. The DTC
puts fb at D0 + (div_rt to its first ck_vco falling edge, about 0.2 ns) - (E/256) T after div_rt, and its start
latch adds a period: up to about 3.6 ns after div_rt at ss. The runs take 0.5 ns (FB_EARLY) and 4.0 ns (FB_LATE)
to hold that with margin; the window printed on stderr says how far it holds (to about 8.0 ns at tt, docs/notes/23).
Decks, at most two ngspice runs at once:
  restart   mmd_rst asserted at 5 chain states (power-up included), each after a run at another p, p set to 8
            in the hold, released 0.25 T after a rising zero crossing of the clock (as a reference edge
            retimed to ck_vco releases it). The release is divider edge 0 (the reset state is a cycle's
            end with div_rt held low, docs/notes/26): edges 0, 1 and 2 after each release against the
            counts of the p that stood at the release (24) and of the next run's p (stderr);
            restart_skew_ps = the largest spread of any of the three over the restarts; reset_div_rt_v =
            div_rt's highest level while mmd_rst holds the chain (from 1 ns after each assertion: the
            DTC must not convert then, note 24).                                             (DR-5)
  dsm24_early, dsm24_late  the dsm at the loop's FCW (2441.7 MHz: Nint 24, dither on, p 8/9), fb 0.5 / 4.0 ns
            after div_rt: L found as the one latency at which every period equals 16 + p (DR-4, DR-13).
  dsm23_early, dsm23_late  the dsm at Nint 23, frac 1/2 (p 7/8: every bit of p toggles), the same.
            Each runs N_DSM = 8 divider cycles from the release. What a period can show is the change of p
            before it at the run's fb timing: 8->8, 8->9 and 9->8 at Nint 24 (frac 0.42: never two carries in
            a row), 7->8 and 8->7 at Nint 23; the dsm is the same from its reset in every run, so the first 8
            cycles hold each change at least twice (p 8 8 9 8 9 8 8 9 and 7 8 7 8 ... at tt), and L = 1 and L = 3 fail
            within the first four periods of both FCWs. 14 cycles (until docs/notes/156) repeated these.
  switched  p from a PWL through SWITCHED (from 8 in the reset: 8 8 7 7 9 9 8 9 7 8), each of the 9 changes
            among 7/8/9 once (the 13 random values before docs/notes/156 held 7 of them), changed
            FB_LATE + 0.33 ns after each div_rt edge (the latest the loop changes it): every period checked
            against 16 + p at L.
  moduli    p stepped through 0-15 by PWL, one cycle each (one run since docs/notes/156, two before, 0-7 and
            8-15): each modulus's period (stderr), moduli_ok.
The PWL edge times come from a zero-delay model of the chain's logic (`chain_model`); periods are measured on
the transistors in VCO periods. Largest time step TMAX = 16 ps (25 points a period at 2.49 GHz; 8 ps until
docs/notes/156): the clock is an ideal source, so the step cannot pull its frequency as it would a deck's own
oscillator (note 52); against the 8 ps decks every div_rt and modout edge moved by under 1 ps, every period by
at most 0.003 T, and every count is the same (note 156). ck_vco's 20-80 % edges, 26-56 ps read on a few
points, read 1-2 ps long at 16 ps: the restart deck, which measures them, runs at TMAX_CK = 8 ps from 59 to
61 T (benches/pacedrun.py).
At a corner crossing (another temperature and supply on a corner's devices) only the moduli deck runs, held to
the design's L = 2, and only moduli_ok is printed: the one row there is mmd_moduli_ff_hot.
Figures: moduli_ok, switched_ok (every period of the dsm runs and the switched run right at L),
carry_latency_cycles (L), restart_skew_ps, reset_div_rt_v, power_mw (divider path: cmlbuf, mmd, retime, both
cml2cmos; the ideal ib reference excluded). On stderr also: the window after the div_rt edge in which p may change
(from each cell's modout rises: its p-capture latch closes there, docs/notes/22) and the fb timing it allows,
ck_vco's duty and edges, and how long after each divider edge cell 4 still reads p3.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402
import dsm_cosim  # noqa: E402

F_VCO = {"tt": 2.44e9, "ss": 2.49e9, "ff": 2.39e9}
CORNER_TV = {"tt": (27, 1.2), "ss": (125, 1.14), "ff": (-40, 1.26)}   # the specification's corners (C, V): a
                                                                      # run at another point is a crossing
AMP = 0.4           # V a side: tank 0.8 V differential peak, the middle of 0.6-1 V
D_PATH = 0.15e-9    # s, nominal ck edge -> div_rt edge (retime latch + cml2cmos) for placing p changes
FB_EARLY = 0.5e-9   # s, div_rt -> fb: the DTC's earliest (D0 1.0 ns, code 255) with 0.1 ns margin
FB_LATE = 4.0e-9    # s, div_rt -> fb: the DTC's latest (about 3.6 ns at ss: its start latch adds a period)
                    # with 0.4 ns margin
T_DSM = 0.33e-9     # s, fb -> p at vdd/2: the dsm's 0.3 ns and half the bridge's 30 ps edge (dsm_cosim.py)
T_P = 2.5e-9        # s, div_rt edge -> p change in the moduli runs (the loop's typical, fb ~1.9 ns + T_DSM)
HOLD_RST = 3e-9     # s, mmd_rst high before each release
P_REL = 8           # p at each release of the restart run (N = 24)
P_RUN = [9, 15, 0, 7]   # p of the run before each later restart (each differs from P_REL)
P_AFTER = 8         # p after the last restart
N_DSM = 8           # divider cycles in each dsm run: every change of p that its FCW makes, twice (docstring)
SWITCHED = [8, 8, 7, 7, 9, 9, 8, 9, 7, 8]   # p of the switched run: each of the 9 changes among 7/8/9 once
TMAX = 16e-12       # s, largest time step: 25 a period at 2.49 GHz; the clock is a source, not the deck's
                    # oscillator: div_rt and modout edges within 1 ps of the 8 ps step (docs/notes/156)
TMAX_CK = 8e-12     # s, largest time step over the ck_vco edges that the restart deck measures (59-61 T): a
                    # 20-80 % edge of 26-56 ps read on a few points reads 1-2 ps long at 16 ps
CARRY_LATENCY = 2   # the build of the dsm for d_cosim; E is not used here, p does not depend on it


def chain_model(p_pre, p_seq, rel_step, n_edges, period, t_p=T_P):
    """Zero-delay latch model of the chain (div23 logic, p-capture latches, retime latch in phase b), in
    half periods. Step s is phase a (ckp high) for even s. mmd_rst holds Q2 = 1 in every cell, holds the
    capture latches transparent and the retime latch at 0 until rel_step; the first phase b after it makes
    divider edge 0 (the reset state is a cycle's end). p takes p_seq[k] t_p after div_rt edge k (edge 0
    first); cell i reads its captured bit pc[i], which follows p while its modout (Q3) is low or the reset
    holds, and holds while Q3 is high (note 22). Returns the edge times (s) and the p changes [(t, p)]."""
    half = period / 2
    st = [[0, 1, 1, 0] for _ in range(4)]  # Q1..Q4 as reset leaves them
    rt = 0                                 # retime output, held at 0 in reset
    p, pend, edges, changes = p_pre, [], [], []
    pc = [(p_pre >> i) & 1 for i in range(4)]
    s = 0
    while len(edges) < n_edges:
        if pend and pend[0][0] <= (s + 1) * half:
            p = pend.pop(0)[1]
        held = s < rel_step
        pc = [(p >> i) & 1 if (held or not st[i][2]) else pc[i] for i in range(4)]
        ck = 1 - s % 2
        for _ in range(60):
            changed, clk = False, ck
            for i in range(4):
                q = st[i]
                modin = 1 if i == 3 else st[i + 1][2]
                new = list(q)
                if clk:
                    new[0] = (1 - q[1]) & (1 - q[3])
                    new[2] = modin & q[1]
                else:
                    new[1] = q[0]
                    new[3] = q[2] & pc[i]
                if held:
                    new[1] = 1
                if new != q:
                    st[i], changed = new, True
                clk = st[i][1]
            if not changed:
                break
        if not ck and not held:  # retime latch transparent in phase b, held at 0 in reset
            if st[0][2] and not rt:
                t_edge = s * half + D_PATH
                k = len(edges)
                edges.append(t_edge)
                if k < len(p_seq):
                    pend.append((t_edge + t_p, p_seq[k]))
                    changes.append((t_edge + t_p, p_seq[k]))
            rt = st[0][2]
        s += 1
    return edges, changes


def pwl(points, vdd_expr="{vdd}"):
    """PWL text of a CMOS level from [(t, level 0/1)], 20 ps edges."""
    txt, last = ["0 0" if points[0][1] == 0 else f"0 {vdd_expr}"], points[0][1]
    for t, v in points[1:]:
        if v != last:
            a, b = ("0", vdd_expr) if v else (vdd_expr, "0")
            txt.append(f"{t:.5e} {a} {t + 20e-12:.5e} {b}")
            last = v
    return "pwl(" + " ".join(txt) + ")"


def p_sources(p_pre, changes):
    lines = []
    for i in range(4):
        pts = [(0.0, (p_pre >> i) & 1)] + [(t, (v >> i) & 1) for t, v in changes]
        lines.append(f"Vp{i} p{i} 0 {pwl(pts)}")
    return lines


def dsm_lines(e, fcw, fb_delay, model, t_rel):
    """p from the dsm clocked on fb, fb = div_rt delayed by fb_delay (an ideal delay of two XSPICE bridges)."""
    vdd = e["vdd"]
    d = fb_delay - 15e-12     # the dac bridge's 30 ps edge crosses vdd/2 halfway
    lines = [f"* fb: the DTC's output, modelled as div_rt delayed {fb_delay * 1e9:.2f} ns: div_rt's crossing of vdd/2",
             "* (seen at the first time point after it, up to one step late) delayed as an event and turned back",
             "* into a 30 ps edge; a transport delay, so each div_rt pulse (one VCO period) passes. Until note 156",
             "* an ideal transmission line, whose breakpoints took a third of the deck's time points.",
             "afbd [div_rt] [fbd] fbd_adc",
             f".model fbd_adc adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay={d:.4e} "
             f"fall_delay={d:.4e})",
             "afbo [fbd] [fb] fbd_dac",
             f".model fbd_dac dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} input_load=1e-15 "
             "t_rise=3e-11 t_fall=3e-11)",
             "* the dsm's reset: a pulse, released with mmd_rst (as in the loop deck)",
             f"Vdsmr dsm_rst 0 pwl(0 {vdd} 1e-10 {vdd} 1.3e-10 0 {t_rel:.5e} 0 {t_rel + 30e-12:.5e} {vdd})"]
    lines += dsm_cosim.deck_lines("fb", "p", "e", vdd, fcw, mode="normal", dither=True,
                                  carry_latency=CARRY_LATENCY, model=model, rst="dsm_rst")
    lines += [f"Ce{i} e{i} 0 1f" for i in range(8)]
    return lines


def reset_ic(vdd):
    """.ic of the chain's reset state, which mmd_rst (high from t = 0 in every deck) holds: in each cell Q2 = 1,
    Q3 = modout = 1, Q1 = Q4 = 0 (div23.sp), and the retime latch at 0; high = vdd, low = vdd - 0.5 V (the
    cells' swing). ngspice holds these nodes while it finds the transient's operating point and lets them go at
    t = 0. Newton from zero, with the clock pairs balanced (the tank's sine starts at its common mode), has
    every latch half sampling and half holding: at ff 125 C 1.14 V its gmin, source and transient stepping
    all failed (docs/notes/112, 143). The capture latches are left free: the reset forces them to p."""
    hi, lo = f"{vdd:.4f}", f"{vdd - 0.5:.4f}"
    cells = [("xm.c2p", "xm.c2n", "dp", "dn"), ("xm.c3p", "xm.c3n", "xm.m2p", "xm.m2n"),
             ("xm.c4p", "xm.c4n", "xm.m3p", "xm.m3n"), ("xm.o4p", "xm.o4n", "xm.m4p", "xm.m4n")]
    ic = []
    for k, (q2p, q2n, q3p, q3n) in enumerate(cells, 1):
        x = f"xm.x{k}"
        ic += [f"v({q2p})={hi} v({q2n})={lo} v({q3p})={hi} v({q3n})={lo}",
               f"v({x}.q1p)={lo} v({x}.q1n)={hi} v({x}.q4p)={lo} v({x}.q4n)={hi}"]
    ic.append(f"v(qp)={lo} v(qn)={hi}")
    return "\n".join(".ic " + x for x in ic)


def deck(e, name, f, rst_pts, p_lines, t_stop, ck_paced=False):
    """ck_paced: the deck whose ck_vco measures are read runs at TMAX_CK over their edges (59-61 T) and TMAX
    elsewhere, through benches/pacedrun.py (spicelib.run sees the pacedrun lines); `ngspice -b` runs it at
    TMAX_CK throughout."""
    mmd_sp = os.path.join(spicelib.ROOT, "blocks", "mmd.sp")
    p_text = "\n".join(p_lines)
    if ck_paced:
        paced = f"* pacedrun fine {TMAX_CK:.3e}\n* pacedrun window {59 / f:.6e} {61 / f:.6e}\n"
        tran, run = "", (f"if $?paced\n  tran 8p {t_stop:.5e} 0 {TMAX:.3e}\nelse\n  tran 8p {t_stop:.5e} 0 "
                         f"{TMAX_CK:.3e}\nend")
    else:
        paced, tran, run = "", f".tran 8p {t_stop:.5e} 0 {TMAX:.3e}\n", "run"
    return f"""* mmd bench: {name}
{paced}{spicelib.header_lines(e)}.include {mmd_sp}
.param fvco={f:.6g} amp={AMP}
* Divider path supply (measured) and the bench's own reference supply (not counted).
Vdd vdd 0 {{vdd}}
Vdr vdr 0 {{vdd}}
* ib: 50 uA into the reference diode, as the bias block's i_cml output.
Iref vdr ib 50u
XMref ib ib 0 0 sg13_lv_nmos w=2u l=0.5u
* Tank: ideal differential sine, common mode vdd (the coil's centre tap).
Vtp ta 0 sin({{vdd}} {{amp}} {{fvco}})
Vtn tb 0 sin({{vdd}} {{-amp}} {{fvco}})
XB ta tb ib ckp ckn vdd 0 cmlbuf
Vrst rst 0 {pwl(rst_pts)}
{p_text}
XM ckp ckn p3 p2 p1 p0 rst ib dp dn vdd 0 mmd
XR dp dn ckp ckn rst ib qp qn vdd 0 retime
XC1 ckp ckn ib ck_vco vdd 0 cml2cmos
XC2 qp qn ib div_rt vdd 0 cml2cmos
* Wire loads between blocks (10 fF each); ck_vco and div_rt also drive the DTC's flops (~10 fF).
Ccw_ckp ckp 0 10f
Ccw_ckn ckn 0 10f
Ccw_dp dp 0 10f
Ccw_dn dn 0 10f
Ccw_qp qp 0 10f
Ccw_qn qn 0 10f
Cl_ck ck_vco 0 20f
Cl_div div_rt 0 20f
* the transient's operating point from the reset state, not from zero (reset_ic)
{reset_ic(e["vdd"])}
{tran}.control
* an XSPICE device (the dsm's bridges) lowers trtol for the whole deck; 7 restores it (docs/notes/52)
set xtrtol=7
{run}
let c4 = v(xm.c4p) - v(xm.c4n)
let mo1 = v(dp) - v(dn)
let mo2 = v(xm.m2p) - v(xm.m2n)
let mo3 = v(xm.m3p) - v(xm.m3n)
let mo4 = v(xm.m4p) - v(xm.m4n)
wrdata {name}.dat v(div_rt) v(rst) c4 v(p3) v(p2) v(p1) v(p0) mo1 mo2 mo3 mo4
meas tran iavg avg i(vdd) from=5n to={t_stop:.5e}
meas tran ckavg avg v(ck_vco) from=20n to=40n
meas tran ckrise trig v(ck_vco) val={0.2 * e["vdd"]:.4f} rise=60 targ v(ck_vco) val={0.8 * e["vdd"]:.4f} rise=60
meas tran ckfall trig v(ck_vco) val={0.8 * e["vdd"]:.4f} fall=60 targ v(ck_vco) val={0.2 * e["vdd"]:.4f} fall=60
.endc
.end
"""


def rising(t, v, level):
    return [t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
            for i in range(1, len(t)) if v[i - 1] < level <= v[i]]


def read_window(edges, c4_up):
    """Per divider edge, the time until cell 4's clock returns to phase a: cell 4's L4 (Q3 & p3) closes
    then, the last read of p in the cycle; the p-capture latches hold p meanwhile (note 22)."""
    out = []
    for ed in edges:
        nxt = [t for t in c4_up if t > ed]
        if nxt:
            out.append(nxt[0] - ed)
    return out


def p_window(edges, mo_up):
    """Window after divider edge k in which p may change and count first in the period that ends at edge
    k + 2: after the last capture (a modout rise, any cell) before edge k, before the first one before
    edge k + 1. Returns (latest capture before an edge, earliest capture before the next), both measured
    from the edge, over all edges."""
    lo, hi = [], []
    for k in range(len(edges) - 1):
        before = [t for ups in mo_up for t in ups if edges[k] - 8e-9 < t <= edges[k]]
        nxt = [t for ups in mo_up for t in ups if edges[k] < t <= edges[k + 1]]
        if before and nxt:
            lo.append(max(before) - edges[k])
            hi.append(min(nxt) - edges[k])
    return (max(lo), min(hi)) if lo else (None, None)


WAVES = ["div", "rst", "c4", "p3", "p2", "p1", "p0", "mo1", "mo2", "mo3", "mo4"]   # the decks' wrdata columns


def read_waves(e, name):
    """The columns that deck() writes, by name."""
    cols = spicelib.read_wrdata(os.path.join(e["dir"], name + ".dat"))
    return cols[0], {n: cols[2 * i + 1] for i, n in enumerate(WAVES)}


def dsm_periods(e, name, t, w, t_rel, fb_delay, T):
    """A dsm run's divider periods (in VCO periods) and the p that the dsm set after each divider edge k
    (read 1 ns after its fb)."""
    vdd = e["vdd"]
    ed = [x for x in rising(t, w["div"], vdd / 2) if x > t_rel]
    per = [(ed[k + 1] - ed[k]) / T for k in range(len(ed) - 1)]
    ps = []
    for x in ed:
        at = x + fb_delay + 1e-9
        i = next((j for j in range(len(t)) if t[j] >= at), None)
        if i is None:
            break
        ps.append(sum((1 << b) for b in range(4) if w[f"p{b}"][i] > vdd / 2))
    return per, ps


def latency_check(per, ps, lat):
    """(expected, measured, right) for each period that ends at edge k + lat (p set after edge k)."""
    res = []
    for k, p in enumerate(ps):
        m = k + lat - 1
        if m < len(per):
            res.append((16 + p, per[m], abs(per[m] - 16 - p) < 0.1))
    return res


def grid_release(t, period):
    """First release time after t: 0.25 T after a rising zero crossing of the clock."""
    m = int(t / period) + 1
    return m * period + 0.25 * period, 2 * m


def main():
    e = spicelib.env()
    f = F_VCO[os.environ.get("SIGNOFF_PROCESS", e["corner"])]   # by the devices' corner: crossings too
    T = 1 / f
    vdd = e["vdd"]
    decks = {}
    # A corner crossing (signoff's `at`: the devices' corner at another temperature and supply) holds one row,
    # mmd_moduli_ff_hot: only the moduli deck runs there, its periods held to the design's carry latency (the
    # chain's own is measured at tt, ss and ff: mmd_carry_latency), so a chain slower by a cycle reads wrong.
    nominal = CORNER_TV.get(e["corner"])
    crossing = nominal is not None and (abs(e["temp"] - nominal[0]) > 0.01 or abs(e["vdd"] - nominal[1]) > 1e-4)
    try:
        model = None if crossing else dsm_cosim.build(e["dir"], CARRY_LATENCY)
    except RuntimeError as err:
        spicelib.fail(str(err))

    # Restarts: assert at 5 chain states (power-up, then 4 offsets into cycle 3), each after a run at
    # another p (P_RUN); p goes to P_REL (N = 24) T_DSM after each assertion, as the logic's p does, and
    # to the next run's p T_DSM after edge 0's fb (FB_LATE): cycle 1 must count P_REL, not the run's p.
    offsets = [2.3, 9.7, 15.1, 21.6]
    rel, step = grid_release(HOLD_RST, T)
    rst_pts, releases, asserts, p_pts = [(0.0, 1), (rel, 0)], [rel], [0.0], [(0.0, P_REL)]
    for x, p_run in zip(offsets, P_RUN):
        e0 = rel + 0.25 * T + D_PATH                     # edge 0: the first phase b, 0.25 T after the release
        p_pts.append((e0 + FB_LATE + T_DSM, p_run))
        a = e0 + (16 + P_REL + 16 + p_run + x) * T    # x into cycle 3: cycles 1 and 2 are checked
        p_pts.append((a + T_DSM, P_REL))
        rel, step = grid_release(a + HOLD_RST, T)
        rst_pts += [(a, 1), (rel, 0)]
        releases.append(rel)
        asserts.append(a)
    p_pts.append((rel + 0.25 * T + D_PATH + FB_LATE + T_DSM, P_AFTER))
    decks["restart"] = (deck(e, "restart", f, rst_pts, p_sources(P_REL, p_pts[1:]), rel + 50 * T, ck_paced=True),
                         None)

    # p from the dsm on a delayed div_rt: the loop's FCW and one where every bit of p toggles.
    fcws = {"dsm24": dsm_cosim.fcw_for(2441.7e6), "dsm23": (23, 1 << 15)}
    rel, step = grid_release(HOLD_RST, T)
    for name, fcw in ({} if crossing else fcws).items():
        for when, dly in (("early", FB_EARLY), ("late", FB_LATE)):
            t_stop = rel + 25 * T + N_DSM * 24 * T + dly + 1e-9
            decks[f"{name}_{when}"] = (deck(e, f"{name}_{when}", f, [(0.0, 1), (rel, 0)],
                                            dsm_lines(e, fcw, dly, model, rel), t_stop), ("dsm", rel, dly))

    # PWL runs: p switched among 7/8/9 at the latest p change of the loop; the moduli 16-31 in one run at the
    # typical one (3 edges after the last p: room for a latency of 3).
    seq = SWITCHED
    for name, p_pre, pseq, t_p in (("switched", 8, seq, FB_LATE + T_DSM),
                                   ("moduli", 0, list(range(16)), T_P)):
        rel, step = grid_release(HOLD_RST, T)
        edges, changes = chain_model(p_pre, pseq, step, len(pseq) + 3, T, t_p)
        decks[name] = (deck(e, name, f, [(0.0, 1), (rel, 0)], p_sources(p_pre, changes), edges[-1] + 1e-9),
                       ("pwl", rel, p_pre, pseq))

    def run(name):
        found = spicelib.measures(spicelib.run(e["dir"], name, decks[name][0]))
        return (name, found, *read_waves(e, name))

    order = ["moduli", "dsm23_late", "dsm24_late", "dsm23_early", "dsm24_early", "switched", "restart"]
    if crossing:
        order = ["moduli"]
        decks = {n: decks[n] for n in order}
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = {n: (fd, t, w) for n, fd, t, w in pool.map(run, order)}
    except spicelib.BenchError as err:
        spicelib.fail(str(err))

    def edges_of(name):
        _, t, w = results[name]
        return [x for x in rising(t, w["div"], vdd / 2) if x > decks[name][1][1]]

    def periods(name):
        ed = edges_of(name)
        return [(ed[k + 1] - ed[k]) / T for k in range(len(ed) - 1)]

    def p_set(name):
        """p set after each divider edge k: from the dsm (read 1 ns after fb) or the PWL sequence."""
        kind = decks[name][1]
        if kind[0] == "pwl":
            return kind[3]
        _, t, w = results[name]
        dly = kind[2]
        out = []
        for ed in edges_of(name):
            at = ed + dly + 1e-9
            i = next((j for j in range(len(t)) if t[j] >= at), None)
            if i is None:
                break
            out.append(sum((1 << b) for b in range(4) if w[f"p{b}"][i] > vdd / 2))
        return out

    def check(name, lat):
        return latency_check(periods(name), p_set(name), lat)

    def moduli(lat):
        """Moduli 16-31 each counted right in the moduli deck at carry latency lat (their count)."""
        right = {}
        for exp, meas, good in check("moduli", lat):
            right.setdefault(exp, []).append((meas, good))
        count = 0
        for n in range(16, 32):
            got = right.get(n, [])
            good = bool(got) and all(g for _, g in got)
            count += good
            print(f"N {n}: measured {' '.join(f'{m:.3f}' for m, _ in got) or 'none'} VCO periods"
                  f"{'' if good else '  <- WRONG'}", file=sys.stderr)
        return count

    if crossing:
        moduli_ok = moduli(CARRY_LATENCY)
        print(f"corner crossing ({e['corner']} devices at {e['temp']:g} C, {e['vdd']:g} V): the moduli deck "
              f"alone, counted at the design's carry latency L = {CARRY_LATENCY}; the switched, carry-latency and "
              f"restart decks are not run here (no row reads them at a crossing)", file=sys.stderr)
        spicelib.figure("moduli_ok", moduli_ok, "{:d}")
        return

    # Carry latency: the one L at which every period of every dsm run is right.
    dsm_runs = [n for n in decks if decks[n][1] and decks[n][1][0] == "dsm"]
    fits = []
    for lat in (1, 2, 3):
        res = [check(n, lat) for n in dsm_runs]
        if all(len(r) >= N_DSM - 3 and all(g for _, _, g in r) for r in res):
            fits.append(lat)
    for n in dsm_runs + ["switched"]:
        print(f"{n}: periods {' '.join(f'{x:.2f}' for x in periods(n))}; p set "
              f"{' '.join(str(p) for p in p_set(n))}", file=sys.stderr)
    if len(fits) != 1:
        spicelib.fail(f"carry latency: {'no' if not fits else 'more than one'} latency fits every dsm run {fits}")
    lat = fits[0]
    sw = check("switched", lat)
    switched_ok = 1 if len(sw) >= len(seq) - lat and all(g for _, _, g in sw) else 0
    moduli_ok = moduli(lat)

    # Restarts: edges 0, 1, 2 after each release against the counts that the p at the release and the next
    # run's p ask; restart_skew_ps is the largest spread of any of the three over the restarts. div_rt must
    # stay low while mmd_rst holds the chain (from 1 ns after each assertion to the release).
    _, t, w = results["restart"]
    ed = rising(t, w["div"], vdd / 2)
    nxt_p = P_RUN + [P_AFTER]
    errs = [[], [], []]
    for i, r in enumerate(releases):
        after = [x for x in ed if x > r][:3]
        if len(after) < 3:
            spicelib.fail(f"restart at {r * 1e9:.3f} ns: {len(after)} div_rt edges after it, 3 needed")
        want = [0, 16 + P_REL, 16 + P_REL + 16 + nxt_p[i]]
        for k in range(3):
            errs[k].append(after[k] - r - want[k] * T)
        c1, c2 = (after[1] - after[0]) / T, (after[2] - after[1]) / T
        print(f"restart {i}: release at {r * 1e9:.3f} ns (p {P_REL}, the run before it p "
              f"{P_RUN[i - 1] if i else '-'}): edge 0 {(after[0] - r) / T:.3f} T later, edge 1 "
              f"{(after[1] - r) / T:.3f} T; cycles {c1:.2f} (want {16 + P_REL}) and {c2:.2f} (want "
              f"{16 + nxt_p[i]})", file=sys.stderr)
    spreads = [max(x) - min(x) for x in errs]
    print(f"restart spreads over {len(releases)} restarts: edge 0 {spreads[0] * 1e12:.2f} ps, edge 1 "
          f"{spreads[1] * 1e12:.2f} ps, edge 2 {spreads[2] * 1e12:.2f} ps", file=sys.stderr)
    held = []
    for a, r in zip(asserts, releases):
        vals = [v for tt, v in zip(t, w["div"]) if a + 1e-9 <= tt <= r]
        if not vals:
            spicelib.fail(f"hold from {a * 1e9:.2f} ns to {r * 1e9:.2f} ns: no sample")
        held.append(max(vals))
    print(f"div_rt while mmd_rst holds the chain (from 1 ns after each assertion): at most "
          f"{max(held):.3f} V", file=sys.stderr)
    lo_all, hi_all = [], []
    for name in ("moduli", "switched", *dsm_runs):
        _, t, w = results[name]
        ed = edges_of(name)
        rd = read_window(ed, rising(t, w["c4"], 0.0))
        lo, hi = p_window(ed, [rising(t, w[f"mo{i}"], 0.0) for i in (1, 2, 3, 4)])
        if lo is not None and name != "moduli":     # the loop's moduli, 23-25
            lo_all.append(lo)
            hi_all.append(hi)
        if rd and name in ("moduli", "switched"):
            print(f"{name}: cell 4 reads its captured p3 until {min(rd) * 1e9:.2f} to {max(rd) * 1e9:.2f} ns "
                  f"after the div_rt edge", file=sys.stderr)
    if lo_all:
        lo, hi = max(lo_all), min(hi_all)
        print(f"p may change from {lo * 1e9:.2f} to {hi * 1e9:.2f} ns after a div_rt edge (last capture before "
              f"it, first before the next, moduli 23-25 at {f / 1e9:.2f} GHz): fb from {(lo - T_DSM) * 1e9:.2f} to "
              f"{(hi - T_DSM) * 1e9:.2f} ns after div_rt, less the capture latch's setup; the dsm runs held "
              f"L = {lat} at {FB_EARLY * 1e9:.1f} and {FB_LATE * 1e9:.1f} ns", file=sys.stderr)

    ckavg, ckr, ckf = spicelib.need(results["restart"][0], "ckavg", "ckrise", "ckfall")
    print(f"ck_vco: duty {100 * ckavg / vdd:.1f} % (mean over 20-40 ns), 20-80 % rise {ckr * 1e12:.1f} ps, "
          f"fall {ckf * 1e12:.1f} ps", file=sys.stderr)
    iavg = spicelib.need(results["switched"][0], "iavg")[0]
    spicelib.figure("moduli_ok", moduli_ok, "{:d}")
    spicelib.figure("switched_ok", switched_ok, "{:d}")
    spicelib.figure("carry_latency_cycles", lat, "{:d}")
    spicelib.figure("restart_skew_ps", max(spreads) * 1e12, "{:.2f}")
    spicelib.figure("reset_div_rt_v", max(held), "{:.3f}")
    spicelib.figure("power_mw", -iavg * vdd * 1e3, "{:.2f}")


if __name__ == "__main__":
    main()
