"""ten-cycle runs: the whole transistor synthesizer, started in lock, ten reference cycles, twice from one start.

The loop in sign-off (architecture.md, DR-12 to DR-16). The deck is blocks/mango.sp with blocks/mmd.sp, the
kit's standard cells and the accumulator (rtl/mango_dsm.sv) in d_cosim on fb, as benches/loop.py builds it;
the logic's other outputs are DC and PWL sources: in lock the logic (rtl/mango_ctrl.sv) acts only through its
accumulator, which is in the deck, and its register outputs hold still (the deck's comment says which values).
Two runs from one start, one thread each:
  plain  the reference's first edge laid on the divider's (fb's), 100 MHz;
  late   the same, every reference edge 100 ps later from the first (a planted phase error).
Before the first reference edge the two are the same simulation: the oscillator starts (about 3 ns), the
divider is released at 10 ns, the pump is held off (rstb low) until 1 ns before that edge, about 28 ns after
the release, on the third divider edge. The DTC is enabled from the start (note 24). So they are one run
forked 2 ns before that edge (benches/forkrun.py; the deck holds both references, picked by its source sel).

Entry: run(e, start) -> dict of figures (benches/loop.py calls it); e is spicelib.env(). start holds
  band, icp (pump code), nint, frac (the FCW), vtune_v, vctrl_v, lf ({inner node of blocks/lf.sp: V});
  optional: phase_offset_s (fb - ref in lock; 0 if absent: the loop bench starts the pair from the
  characterisation, beside the settle run, and the pair's difference cancels the offset), carry_latency (the mmd
  bench's carry_latency_cycles; CARRY_LATENCY if absent).
Start-up runs (the same deck, pump off, to where the first reference edge will be: at the start's vtune, and
30 mV below where the start gives no Kvco) give the deck's own frequency (and Kvco) after the release: vtune,
vctrl and the filter's nodes move to the FCW's frequency (the same tank runs MHz apart in a quiet and a busy
deck, docs/notes/04 and 07), and the first reference edge is laid on the last fb edge, moved as that changes it.
Figures (architecture.md, "The loop in sign-off"):
  count_errors     divider periods (div_rt to div_rt, counted in tank periods) other than 16 + p, p set by the
                   dsm on the fb edge of divider edge k and due in the period that ends at edge k + latency;
                   a p whose carry (16 + p - Nint, Nint the FCW's) is not 0 or 1; a divider edge after the first
                   without its fb edge, or an fb edge without its divider edge: over both runs from the release
                   (0 when right; DR-24);
  correction_pct   100 (1 - mean P[8..10] / mean P[1..3]), P[k] the planted error left at reference edge k:
                   plain minus late of fb - ref, so that the start's frequency offset cancels (DR-14);
  diff_drop_ps     P[1] - P[10], for the model's comparison (DR-15);
  dtc_residual_ps  rms of the plain run's fb - ref at edges 1..10 about a quadratic fit in time (DR-16);
  power_mw         the deck's supply over the last five reference cycles of the plain run, output buffer loaded
                   with 100 fF a side (the dsm in d_cosim, outside the transistors, is not in it).
Also start_error_ps (fb - ref at edge 1, plain), ten_cycle_freq_error_khz (plain run's mean oscillator
frequency over the ten cycles against the FCW's), sim_rate_ns_min (the pair's simulated nanoseconds, the
shared part once, a wall minute) and wall_s.
Alone (no characterisation folder), start_from_characterisation(e) makes a start as
benches/loop.py does: band and vtune from the oscillator's characterisation in a quiet deck.

    signoff sim signoff/mango.toml tencycle --corner tt     (with a temporary [[bench]] in a work tree)
"""
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402
import dsm_cosim  # noqa: E402
import loopdeck  # noqa: E402   (deck pieces shared by the loop's benches)

F_REF = 100e6
CHANNEL_MHZ = 2441.7
CYCLES = 10            # reference edges 1..10 after the start; edge 1 is the first, where the error is planted
LATE_PS = 100.0        # the late run's reference delay
CARRY_LATENCY = 2      # divider edges from a carry (fb after edge k) to the edge that ends the longer period
                       # (k + 2): the mmd bench's carry_latency_cycles, rtl/mango_dsm.sv's default (note 23)
ICP_CODE = 5           # the filter's design code (blocks/lf.sp), as benches/loop.py
FORK_BEFORE = 2e-9     # the pair forks this long before the first reference edge (the PFD's release is 1 ns before)
T_DTC_EN = 0.0         # the DTC enabled from the start (bias settled, arm latch cleared): note 24
T_REL = 10e-9          # divider released (mmd_rst falls): the tank is at full swing after ~3 ns
T_DSM_REL = 5e-9       # the dsm's reset released this long after the divider's: after the DTC's last
                       # conversion of the reset (div_rt is held high in reset, the DTC runs free at ~2.5 ns)
                       # and before the first divider edge (~6.5 ns after the release)
DV_PROBE = -0.03       # V: the second start-up run's vtune step (the busy deck ran 3-4 MHz above the quiet
                       # characterisation: docs/notes/04, 07)
T_START = 36e-9        # start-up run: from the release, long enough for three fb edges; the first reference edge
                       # is laid on the last of them
TANK_IC = 0.01         # V a side: the tank's start (.ic), as benches/loop.py


def target_hz(start):
    return F_REF * (start["nint"] + (start["frac"] + 0.5) / 65536)


def deck(e, start, model, t_stop, t_ref0, late_s, tag, saves, dv=0.0, carry_latency=CARRY_LATENCY, pair=None):
    """The whole deck. t_ref0: the first reference edge (None: no reference, pump held off); late_s: the
    delay of every reference edge from the first on; dv: the start-up run's correction of vtune and the
    filter's nodes. pair: (plain tag, late tag): the deck of the forked pair (benches/forkrun.py), both
    references in it, the plain one where the external source sel is 0 and the late one where it is 1; then
    returns (text, commands before the run, {tag: commands after it}) and the deck has no .control."""
    vdd = e["vdd"]
    t_dsm = T_REL + T_DSM_REL
    b = loopdeck.bits(start["band"], 4)
    ic = loopdeck.bits(start["icp"], 5)
    src = lambda name, node, v: f"v{name} {node} 0 {v}"
    if t_ref0 is None:
        ref = "0"
        t_rstb = t_stop + 1e-9
    else:
        ref = f"pwl({loopdeck.ref_pwl(t_ref0, t_stop + 6e-9, vdd, t_ref0, late_s)})"
        t_rstb = t_ref0 - 1e-9
    dsm = dsm_cosim.deck_lines("fb", "p", "e", vdd, (start["nint"], start["frac"]), mode="normal", dither=True,
                               carry_latency=carry_latency, model=model, rst="dsm_rst_a")
    nodes = {"xm.vtune": start["vtune_v"], "xm.vctrl": start["vctrl_v"],
             **{f"xm.xlf.{n}": v for n, v in start["lf"].items()}}
    ics = " ".join(f"v({n})={v + dv:.5f}" for n, v in nodes.items())
    lines = [f"* ten-cycle run ({tag}): the whole transistor synthesizer at {target_hz(start) / 1e6:.4f} MHz, "
             f"band {start['band']}, pump code {start['icp']}",
             loopdeck.cells(e).rstrip(),
             f".include {spicelib.STDCELL}",
             f".include {spicelib.ROOT}/blocks/mmd.sp",
             f".include {spicelib.ROOT}/blocks/mango.sp",
             "vdd vdd 0 {vdd}",
             "* The logic's outputs. The run starts in lock, where rtl/mango_ctrl.sv acts only through its accumulator",
             "* (rtl/mango_dsm.sv, the module it instantiates, in d_cosim below); its other outputs hold still in lock",
             "* and stand as DC sources at the values it drives: the band the search aims at (the characterisation's),",
             "* the pump code ICP_TABLE[band] + the channel term (the model's icp_code task), hold 0, en and dtc_en high.",
             "* The start's pulses are PWL: they lay the start that the sequencer's acquisition leaves (the logic bench",
             f"* runs that on the model). mmd_rst falls at {T_REL * 1e9:.0f} ns, the dsm's reset {T_DSM_REL * 1e9:.0f} ns "
             "later (the DTC runs free while",
             "* mmd_rst holds div_rt high: its last conversion must not clock the dsm); the PFD (rstb) is released",
             "* 1 ns before the first reference edge.",
             src("en", "en", vdd),
             *dtc_en_lines(vdd),
             *(src(f"b{3 - i}", f"b{3 - i}", b[i] * vdd) for i in range(4)),
             *(src(f"icp{4 - i}", f"icp{4 - i}", ic[i] * vdd) for i in range(5)),
             src("hold2", "hold2", 0), src("hold1", "hold1", 0), src("hold0", "hold0", 0),
             f"vrstb rstb 0 pwl(0 0 {t_rstb:.6e} 0 {t_rstb + 30e-12:.6e} {vdd})",
             f"vmrst mmd_rst 0 pwl(0 {vdd} {T_REL:.6e} {vdd} {T_REL + 30e-12:.6e} 0)",
             f"vdsmr dsm_rst_a 0 pwl(0 {vdd} 1e-10 {vdd} 1.3e-10 0 {t_dsm:.6e} 0 {t_dsm + 30e-12:.6e} {vdd})",
             *([f"vref ref 0 {ref}"] if pair is None else [
                 "* the forked pair: the plain reference and the late one, the same (none) up to the fork; sel (set",
                 "* by benches/forkrun.py: 0 in the plain branch, 1 in the late one) picks one",
                 f"vref_a ref_a 0 pwl({loopdeck.ref_pwl(t_ref0, t_stop + 6e-9, vdd, t_ref0, 0.0)})",
                 f"vref_b ref_b 0 pwl({loopdeck.ref_pwl(t_ref0, t_stop + 6e-9, vdd, t_ref0, late_s)})",
                 "vsel sel 0 dc 0 external",
                 "bref ref 0 v = v(sel) > 0.5 ? v(ref_b) : v(ref_a)"]),
             "xm ref rstb en dtc_en b3 b2 b1 b0 icp4 icp3 icp2 icp1 icp0 hold2 hold1 hold0 p3 p2 p1 p0 mmd_rst",
             "+ e7 e6 e5 e4 e3 e2 e1 e0 fb pfd_wide lo_p lo_n vdd 0 mango",
             "* the output buffer's specified load",
             "clop lo_p 0 100f", "clon lo_n 0 100f",
             *dsm,
             f".ic {ics} v(xm.ta)={{vdd+{TANK_IC}}} v(xm.tb)={{vdd-{TANK_IC}}}"
             + (" v(xm.xdtc.arm)=0" if T_DTC_EN == 0 else ""),
             "* as benches/loop.py: trap, reltol 4e-3, 8 ps cap (50 steps a VCO period), xtrtol 7 (docs/notes/03)",
             ".options method=trap reltol=4e-3",
             f".tran 1p {t_stop:.6e} 0 8p"]
    before = ["set xtrtol=7", "save " + " ".join(save_nodes(saves))]
    if pair is not None:
        return "\n".join(lines + [".end"]) + "\n", before, {t: [f"wrdata {t}.dat " + " ".join(saves)] for t in pair}
    lines += [".control", *before, "run", f"wrdata {tag}.dat " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dtc_en_lines(vdd):
    if T_DTC_EN == 0:
        return ["* The DTC enabled from the start: the sequencer waits for the bias before the loop runs, so its",
                "* bias (vbp, 2.4 pF) starts settled; its arm latch starts cleared (.ic), as en low would leave it.",
                f"vdtcen dtc_en 0 {vdd}"]
    return [f"vdtcen dtc_en 0 pwl(0 0 {T_DTC_EN:.4e} 0 {T_DTC_EN + 30e-12:.4e} {vdd})"]


# Vectors every run saves, in this order (read_run relies on it).
SAVES = ["v(xm.ta,xm.tb)", "v(ref)", "v(fb)", "v(xm.div_rt)", "v(xm.vtune)", "i(vdd)",
         "v(p3)", "v(p2)", "v(p1)", "v(p0)", "v(e7)", "v(e6)", "v(e5)", "v(e4)", "v(e3)", "v(e2)", "v(e1)",
         "v(e0)"]
NAMES = ["tank", "ref", "fb", "div", "vtune", "idd", "p3", "p2", "p1", "p0",
         "e7", "e6", "e5", "e4", "e3", "e2", "e1", "e0"]


def save_nodes(exprs):
    """The nodes that the wrdata expressions need (a save of v(a,b) is not allowed: save v(a) v(b))."""
    out = []
    for x in exprs:
        m = re.fullmatch(r"v\((.+)\)", x)
        names = [f"v({n.strip()})" for n in m.group(1).split(",")] if m else [x]
        out += [n for n in names if n not in out]
    return out


def read_run(path, names=NAMES):
    cols = spicelib.read_wrdata(path)
    if len(cols) != 2 * len(names):
        raise spicelib.BenchError(f"{path}: {len(cols)} columns, {2 * len(names)} expected")
    return cols[0], {n: cols[2 * i + 1] for i, n in enumerate(names)}


def sample(t, y, at):
    """y at the times AT (sorted), linearly interpolated."""
    out, i = [], 0
    for x in at:
        while i + 1 < len(t) and t[i + 1] < x:
            i += 1
        if i + 1 >= len(t):
            out.append(y[-1])
        else:
            a = (x - t[i]) / (t[i + 1] - t[i]) if t[i + 1] > t[i] else 0.0
            out.append(y[i] + a * (y[i + 1] - y[i]))
    return out


def bus(t, w, prefix, width, at, vdd):
    """The bus PREFIX[width-1:0] (saved as analog nodes) at the times AT."""
    vals = [0] * len(at)
    for i in reversed(range(width)):
        bit = sample(t, w[f"{prefix}{i}"], at)
        vals = [v << 1 | (1 if x > vdd / 2 else 0) for v, x in zip(vals, bit)]
    return vals


def divider_record(t, w, vdd, t_from):
    """Per divider edge after t_from: (div_rt time, the fb edge it starts, tank periods to the next div_rt,
    p after that fb edge, e standing at the div_rt edge)."""
    div = [x for x in loopdeck.rises(t, w["div"], vdd / 2) if x > t_from]
    fb = loopdeck.rises(t, w["fb"], vdd / 2)
    tank = loopdeck.rises(t, w["tank"], 0.0)
    rec = []
    j = 0
    for k, d in enumerate(div):
        while j < len(fb) and fb[j] <= d:
            j += 1
        f = fb[j] if j < len(fb) and (k + 1 == len(div) or fb[j] < div[k + 1]) else None
        n = sum(1 for x in tank if d < x <= div[k + 1]) if k + 1 < len(div) else None
        rec.append(dict(div=d, fb=f, n=n))
    ok = [r for r in rec if r["fb"] is not None]
    ps = bus(t, w, "p", 4, [r["fb"] + 1e-9 for r in ok], vdd)
    es = bus(t, w, "e", 8, [r["div"] + 50e-12 for r in rec], vdd)
    for r, p in zip(ok, ps):
        r["p"] = p
    for r, x in zip(rec, es):
        r["e"] = x
    return rec


def count_errors(rec, nint, latency, t_end, d_max=4e-9):
    """Errors of the divider path (DR-24): a period that differs from Nint + c, c computed at the fb edge after
    divider edge k and due in the period that ends at divider edge k + latency; a p whose carry Nint + c - 16 is
    not 0 or 1 for the FCW's Nint (a wrong Nint reads as an error); and a divider edge after the first without
    its fb edge (except one within d_max of the run's end, whose conversion the run did not reach).
    Returns (errors, periods checked, edges without fb)."""
    bad = checked = 0
    for k, r in enumerate(rec):
        m = k + latency - 1          # the period from edge m to edge m + 1
        if "p" in r:
            bad += r["p"] + 16 - nint not in (0, 1)
        if "p" not in r or m >= len(rec) or rec[m]["n"] is None:
            continue
        checked += 1
        bad += rec[m]["n"] != r["p"] + 16
    lost = sum(1 for r in rec[1:] if r["fb"] is None and r["div"] < t_end - d_max)
    return bad + lost, checked, lost


def quad_residual(x, y):
    """rms of y about its least-squares quadratic in x."""
    n = len(x)
    x0 = sum(x) / n
    u = [(v - x0) / (max(x) - min(x)) for v in x]
    # normal equations of a + b u + c u^2
    s = [sum(v ** k for v in u) for k in range(5)]
    r = [sum(yy * v ** k for v, yy in zip(u, y)) for k in range(3)]
    a = [[s[0], s[1], s[2]], [s[1], s[2], s[3]], [s[2], s[3], s[4]]]
    coef = solve3(a, r)
    res = [yy - (coef[0] + coef[1] * v + coef[2] * v * v) for v, yy in zip(u, y)]
    return math.sqrt(sum(q * q for q in res) / n)


def solve3(a, r):
    m = [row[:] + [rr] for row, rr in zip(a, r)]
    for i in range(3):
        p = max(range(i, 3), key=lambda k: abs(m[k][i]))
        m[i], m[p] = m[p], m[i]
        for k in range(3):
            if k != i:
                f = m[k][i] / m[i][i]
                m[k] = [x - f * y for x, y in zip(m[k], m[i])]
    return [m[i][3] / m[i][i] for i in range(3)]


def start_from_characterisation(e):
    """A start near lock without the settle run: band and vtune from the oscillator's characterisation in a
    quiet deck (benches/loop.py), vctrl and the filter's nodes at that vtune."""
    nint, frac = dsm_cosim.fcw_for(CHANNEL_MHZ * 1e6, F_REF)
    f_t = F_REF * (nint + (frac + 0.5) / 65536)
    band, vtune, kvco, _ = loopdeck.characterise_vco(e, f_t)
    return dict(band=band, icp=ICP_CODE, nint=nint, frac=frac, vtune_v=vtune, vctrl_v=vtune,
                lf={n: vtune for n in loopdeck.lf_inner_nodes()}, carry_latency=CARRY_LATENCY)


def mean_over(t, y, a, b):
    """Time-weighted mean of y over [a, b] (trapezoids)."""
    q = s = 0.0
    for i in range(len(t) - 1):
        if a <= t[i] and t[i + 1] <= b:
            q += (t[i + 1] - t[i]) * (y[i] + y[i + 1]) / 2
            s += t[i + 1] - t[i]
    if s <= 0:
        raise spicelib.BenchError(f"no time points between {a * 1e9:.1f} and {b * 1e9:.1f} ns")
    return q / s


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def run(e, start, plot_path=None, at_once=2):
    """The two ten-cycle runs from START at the corner of E; returns the figures (see the module's text).
    plot_path: where to write a PNG of fb - ref in both runs and the planted error left (None: none).
    at_once: ngspice runs of the pair at once (the loop bench: 1, the pair one after the other beside the settle
    run, which is longer than both; the same decks and figures)."""
    d, vdd = e["dir"], e["vdd"]
    lat = int(start.get("carry_latency", CARRY_LATENCY))          # the measured latency: counts are held to it
    lat_dsm = int(start.get("dsm_carry_latency", lat))             # the dsm's (a bring-up run may set another)
    f_t = target_hz(start)
    model = dsm_cosim.build(d, lat_dsm)
    t0 = time.time()
    # 1. Start-up runs, the same deck with the pump held off, to the third fb edge after the release: at the
    #    start's vtune for the deck's own frequency; where the start gives no Kvco (the characterisation's
    #    fitted curve at the channel), a second at DV_PROBE from it, in parallel, for the deck's Kvco.
    t_su = T_REL + T_START
    t_from = T_REL + T_DSM_REL
    probes = [("tc_start_a", 0.0)] + ([] if "kvco_hz_v" in start else [("tc_start_b", DV_PROBE)])
    with ThreadPoolExecutor(len(probes)) as pool:
        list(pool.map(lambda r: spicelib.run(d, r[0], deck(e, start, model, t_su, None, 0.0, r[0], SAVES,
                                                            dv=r[1], carry_latency=lat_dsm)), probes))
    wall_start = time.time() - t0
    found = []
    for tag, dvp in probes:
        t, w = read_run(os.path.join(d, tag + ".dat"))
        cross = [x for x in loopdeck.rises(t, w["tank"], 0.0) if x >= t_from]
        if len(cross) < 40:
            raise spicelib.BenchError(f"{tag}: {len(cross)} tank periods after the dsm's release")
        rec = divider_record(t, w, vdd, T_REL)
        if len([r for r in rec if r["fb"] is not None]) < 2:
            raise spicelib.BenchError(f"{tag}: fewer than two fb edges after the release")
        stray = [x for x in loopdeck.rises(t, w["fb"], vdd / 2) if t_from < x < rec[0]["div"]]
        if stray:
            raise spicelib.BenchError(f"{tag}: an fb edge at {stray[0] * 1e9:.3f} ns with no divider edge after "
                                      "the dsm's release")
        found.append(dict(dv=dvp, f=(len(cross) - 1) / (cross[-1] - cross[0]), rec=rec))
    # 2. vtune and the filter's nodes move by dv, to the FCW's frequency on the line through the two runs;
    #    the fb edge of the run nearer it moves by its time times -df/f (the tank starts at t = 0 in both),
    #    and the first reference edge is laid there, less the start's phase offset (fb - ref in lock).
    a, b = found[0], found[-1]
    if len(found) == 1:
        # the quiet characterisation's Kvco at the channel: the busy deck's read 3.6 % above it at ss and 1.7 %
        # at ff (two-probe runs of 2026-12-21), a few tens of kHz left after the move, which the pair's
        # difference cancels and dtc_residual's quadratic takes out
        kvco = start["kvco_hz_v"]
    else:
        kvco = (b["f"] - a["f"]) / (b["dv"] - a["dv"])
    if not 20e6 < abs(kvco) < 300e6:
        raise spicelib.BenchError(f"start-up runs: Kvco {kvco / 1e6:.1f} MHz/V from {a['f'] / 1e6:.3f} and "
                                  f"{b['f'] / 1e6:.3f} MHz")
    dv = a["dv"] + (f_t - a["f"]) / kvco
    near = min(found, key=lambda x: abs(x["dv"] - dv))
    f_near = near["f"]
    anchor = [r for r in near["rec"] if r["fb"] is not None][-1]
    f_new = f_near + kvco * (dv - near["dv"])
    t_ref0 = anchor["fb"] - anchor["div"] * (f_new - f_near) / f_near - start.get("phase_offset_s", 0.0)
    fbs = [r["fb"] for r in near["rec"] if r["fb"] is not None]
    log(f"start-up runs ({t_su * 1e9:.0f} ns, {wall_start:.0f} s): {a['f'] / 1e6:.3f} MHz at vtune "
        f"{start['vtune_v']:.4f} V" + (f", {b['f'] / 1e6:.3f} MHz {1e3 * DV_PROBE:+.0f} mV from it" if len(found) > 1
                                        else " (Kvco from the characterisation)") + f" (Kvco "
        f"{kvco / 1e6:.1f} MHz/V), FCW {f_t / 1e6:.4f} MHz: vtune and the filter moved {1e3 * dv:+.1f} mV; "
        f"fb edges (ns) {' '.join(f'{x * 1e9:.3f}' for x in fbs)}; first reference edge at {t_ref0 * 1e9:.3f} ns")
    # 3. The pair: edges 1..CYCLES + 1, so that the last five periods end on edge CYCLES + 1.
    t_stop = t_ref0 + CYCLES / F_REF + 3e-9
    #    One run forked FORK_BEFORE before the first reference edge (benches/forkrun.py): up to there the two are
    #    the same simulation (no reference yet, the pump held off), about a third of each run (DR-25).
    runs = [("tc_plain", 0.0), ("tc_late", LATE_PS * 1e-12)]
    t1 = time.time()
    text, before, after = deck(e, start, model, t_stop, t_ref0, LATE_PS * 1e-12, "tc_pair", SAVES, dv=dv,
                               carry_latency=lat_dsm, pair=[r[0] for r in runs])
    spicelib.run_pair(d, "tc_pair", text, t_ref0 - FORK_BEFORE, before, after, one_at_a_time=at_once == 1)
    wall_pair = time.time() - t1
    rate = (2 * t_stop - (t_ref0 - FORK_BEFORE)) * 1e9 / (wall_pair / 60)    # the pair's simulated ns a minute
    log(f"ten-cycle pair: {t_stop * 1e9:.1f} ns each, one run forked at {(t_ref0 - FORK_BEFORE) * 1e9:.1f} ns "
        f"({'one branch after the other' if at_once == 1 else 'both branches at once'}), {wall_pair:.0f} s wall; "
        f"with the start-up run {time.time() - t0:.0f} s")
    res = {}
    bad = checked = 0
    for tag, _ in runs:
        t, w = read_run(os.path.join(d, tag + ".dat"))
        rec = divider_record(t, w, vdd, T_REL)
        b, c, lost = count_errors(rec, start["nint"], lat, t[-1])
        # every fb edge after the first divider edge past the release belongs to one divider edge (a DTC
        # conversion started before the release may still end after it, the longer D0 at ss: not counted);
        # one more is an error as well
        nfb = len([x for x in loopdeck.rises(t, w["fb"], vdd / 2) if rec and x > rec[0]["div"]])
        nrec = len([r for r in rec if r["fb"] is not None])
        extra = max(0, nfb - nrec)
        bad, checked = bad + b + extra, checked + c
        log(f"{tag}: {len(rec)} divider edges, {c} periods checked against Nint {start['nint']} + c, {b - lost} "
            f"wrong, {lost} divider edges without their fb edge, {extra} fb edges without a divider edge")
        pe = [(r, p) for r, p in loopdeck.phase_errors(t, w, vdd) if r >= t_ref0 - 1e-9]
        if len(pe) < CYCLES + 1:
            raise spicelib.BenchError(f"{tag}: fb found near {len(pe)} of {CYCLES + 1} reference edges")
        res[tag] = dict(t=t, w=w, pe=pe[:CYCLES + 1], rec=rec)
        log(f"{tag}: fb - ref (ps) " + " ".join(f"{p:.1f}" for _, p in pe[:CYCLES + 1]))
    if checked < 2 * (CYCLES - 1):
        raise spicelib.BenchError(f"only {checked} divider periods checked against the carries")
    plain, late = res["tc_plain"], res["tc_late"]
    # planted error left at edge k: plain minus late of fb - ref (the late reference makes fb - ref smaller)
    left = [pp - pl for (_, pp), (_, pl) in zip(plain["pe"], late["pe"])][:CYCLES]
    log("planted error left (ps) " + " ".join(f"{x:.1f}" for x in left))
    first, last = sum(left[0:3]) / 3, sum(left[7:10]) / 3
    xs = [r for r, _ in plain["pe"][:CYCLES]]
    ys = [p for _, p in plain["pe"][:CYCLES]]
    t, w = plain["t"], plain["w"]
    r_edges = [r for r, _ in plain["pe"]]
    p_w = -mean_over(t, w["idd"], r_edges[CYCLES - 5], r_edges[CYCLES]) * vdd
    cross = [x for x in loopdeck.rises(t, w["tank"], 0.0) if r_edges[0] <= x <= r_edges[CYCLES]]
    f_run = (len(cross) - 1) / (cross[-1] - cross[0])
    log(f"plain run: mean oscillator frequency over the ten cycles {f_run / 1e6:.4f} MHz "
        f"({(f_run - f_t) / 1e3:+.0f} kHz from the FCW's); {checked} divider periods checked, {bad} wrong")
    if plot_path:
        plot(plot_path, e["corner"], f_t, plain["pe"], late["pe"], left)
    return {"count_errors": bad,
            "correction_pct": 100.0 * (1.0 - last / first),
            "diff_drop_ps": left[0] - left[CYCLES - 1],
            "dtc_residual_ps": quad_residual(xs, ys),
            "power_mw": 1e3 * p_w,
            "start_error_ps": ys[0],
            "ten_cycle_freq_error_khz": (f_run - f_t) / 1e3,
            "sim_rate_ns_min": rate,
            "wall_s": time.time() - t0}


def plot(path, corner, f_t, pe_plain, pe_late, left):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    k = list(range(1, len(pe_plain) + 1))
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    ax[0].plot(k, [p for _, p in pe_plain], "o-", ms=3, label="plain")
    ax[0].plot(k, [p for _, p in pe_late], "s-", ms=3, label=f"reference {LATE_PS:.0f} ps late")
    ax[0].set_ylabel("fb - ref (ps)")
    ax[0].legend(fontsize=8)
    ax[0].set_title(f"mango-synth ten-cycle runs, corner {corner}, {f_t / 1e6:.3f} MHz", fontsize=10)
    ax[1].plot(k[:len(left)], left, "o-", ms=3)
    ax[1].set_ylabel("planted error left (ps)")
    ax[1].set_xlabel("reference edge")
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def main():
    e = spicelib.env()
    try:
        start = start_from_characterisation(e)
        log(f"start: band {start['band']}, pump code {start['icp']}, FCW {start['nint']}.{start['frac']}/65536, "
            f"vtune {start['vtune_v']:.4f} V (oscillator characterisation, quiet deck)")
        png = os.path.join(spicelib.ROOT, "docs", "ten-cycle.png") if e["corner"] == "tt" \
            else os.path.join(e["dir"], "ten-cycle.png")
        figs = run(e, start, png)
    except (spicelib.BenchError, RuntimeError) as err:
        spicelib.fail(str(err))
    fmt = {"count_errors": "{:d}"}
    for name, value in figs.items():
        spicelib.figure(name, value, fmt.get(name, "{:.4g}"))


if __name__ == "__main__":
    main()
