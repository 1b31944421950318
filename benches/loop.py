"""loop and model benches: the loop's sign-off runs, the corner's characterisation and the C++ model.

    python3 benches/loop.py model     bench model: characterise every block at the corner (benches/characterise.py,
                                      into $SIGNOFF_DIR/char), build the C++ model (model/) into the run folder
                                      and run it: lock_time_us, bw_min_mhz, bw_max_mhz, pm_min_deg,
                                      frac_spur_dbc. A sample run (SIGNOFF_SEED set: frac_spur_mismatch at ss)
                                      measures only what frac_spur needs and prints frac_spur_dbc.
    python3 benches/loop.py loop      bench loop, the specification's two-run form (DR-12); see loop_bench()
    LOOP_FORM=transistor ...  loop    the first form: the whole transistor deck run to lock (about 75 minutes
                                      a corner, outside CI: `make loop-transistor CORNER=tt`); see
                                      transistor_loop()

The first form, kept as it was built:
loop bench: the corner's whole transistor synthesizer, started near lock at 2441.7 MHz.

Steps, all at the corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST):
 1. characterise the oscillator: every band at mid-window, then the chosen band at three vtune points, to find
    the band and vtune of the channel (the search logic that will do this comes in a later issue);
 2. build the accumulator (rtl/mango_dsm.sv) for d_cosim into the run folder;
 3. a short start-up run of the whole deck with the pump held off: the oscillator's frequency there corrects
    vtune, and the reference's first edge is laid one period after its last fb edge (a start near lock in
    phase as well as in frequency);
 4. the main runs, two in parallel and alike up to their steps: "lock" holds the lock window and ends at a
    50 ps reference phase step (DR-9: the window ends before it), "step" records the response to it;
 5. figures: freq_error_khz (mean VCO frequency over the microsecond before the step, against the FCW's exact
    frequency), power_mw (all supplies over that microsecond, output buffer loaded with 100 fF a side), the
    step's phase-error response (peak, its time, 10 % settling), vtune and the band used; at tt it writes
    docs/lock-transient.png.
In the two-run form the step response and the lock figure come from the settle run, power from the ten-cycle run.
"""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402
import dsm_cosim  # noqa: E402
import loopdeck  # noqa: E402
from loopdeck import (fcw, bits, characterise_vco, cells, lf_inner_nodes, ref_pwl, rises, falls,  # noqa: E402
                      phase_errors)

F_REF = 100e6
CHANNEL_MHZ = 2441.7
T_SETTLE = 0.25e-6     # start of the lock window (divider released at 25 ns, the pump at ~110 ns: docs/notes/05)
STEP_PS = 50.0
WINDOW = 1.0e-6        # the lock window: the microsecond before the step (DR-9)
RESPONSE = 0.6e-6      # step response recorded after the step
# Two runs of the same deck go in parallel, one thread each: "lock" steps the reference at the end of its
# lock window (T_SETTLE + WINDOW) and stops; "step" steps it at T_SETTLE and records the response. Up to
# their steps they are the same simulation.
CARRY_LATENCY = 2      # divider edges from a carry to the edge that ends the longer period: the mmd bench's (note 23)
ICP_CODE = 5           # pump code of the filter's design (blocks/lf.sp): Icp = 20 uA (5 + 10) = 300 uA; one
                       # table for every corner (DR-6), so no corner's measured Kvco changes it
ICP_FIXED = None       # bring-up only (--icp CODE)
MODE = "normal"        # bring-up only (--integer): the dsm in integer mode
# bring-up only (--window S): a shorter lock window, to see the loop lock sooner; sign-off uses 1 us


def loop_deck(e, band, vtune0, icp, nint, frac, model, t_stop, t_ref0, t_rstb, t_rel, tag, t_step=None):
    vdd = e["vdd"]
    b = bits(band, 4)
    ic = bits(icp, 5)
    inner = lf_inner_nodes()
    ics = " ".join(f"v(xm.xlf.{n})={vtune0:.5f}" for n in inner)
    ref = ref_pwl(t_ref0, t_stop, vdd, t_step, STEP_PS * 1e-12)
    dsm = dsm_cosim.deck_lines("fb", "p", "e", vdd, (nint, frac), mode=MODE, dither=MODE == "normal",
                               carry_latency=CARRY_LATENCY, model=model, rst="dsm_rst_a")
    src = lambda name, node, v: f"v{name} {node} 0 {v}"
    lines = [f"* loop bench: the whole transistor synthesizer at {CHANNEL_MHZ} MHz ({tag})",
             cells(e).rstrip(),
             f".include {spicelib.STDCELL}",
             *([] if "mmd" in loopdeck.BEHAVIOURAL else [f".include {spicelib.ROOT}/blocks/mmd.sp"]),
             f".include {spicelib.ROOT}/blocks/mango.sp",
             "vdd vdd 0 {vdd}",
             src("en", "en", vdd),
             "* the DTC is enabled 2 ns after power-up, as the sequencer will (its arm latch starts cleared)",
             f"vdtcen dtc_en 0 pwl(0 0 2e-9 0 2.03e-9 {vdd})",
             *(src(f"b{3 - i}", f"b{3 - i}", b[i] * vdd) for i in range(4)),
             *(src(f"icp{4 - i}", f"icp{4 - i}", ic[i] * vdd) for i in range(5)),
             src("hold2", "hold2", 0), src("hold1", "hold1", 0), src("hold0", "hold0", 0),
             f"vrstb rstb 0 pwl(0 0 {t_rstb:.6e} 0 {t_rstb + 30e-12:.6e} {vdd})",
             f"vmrst mmd_rst 0 pwl(0 {vdd} {t_rel:.6e} {vdd} {t_rel + 30e-12:.6e} 0)",
             f"vdsmr dsm_rst_a 0 pwl(0 {vdd} 1e-10 {vdd} 1.3e-10 0 {t_rel:.6e} 0 {t_rel + 30e-12:.6e} {vdd})",
             f"vref ref 0 pwl({ref})",
             "xm ref rstb en dtc_en b3 b2 b1 b0 icp4 icp3 icp2 icp1 icp0 hold2 hold1 hold0 p3 p2 p1 p0 mmd_rst",
             "+ e7 e6 e5 e4 e3 e2 e1 e0 fb pfd_wide lo_p lo_n vdd 0 mango",
             "* the output buffer's specified load",
             "clop lo_p 0 100f", "clon lo_n 0 100f",
             *dsm,
             f".ic v(xm.vtune)={vtune0:.5f} v(xm.vctrl)={vtune0:.5f} {ics} v(xm.ta)={{vdd+0.01}} v(xm.tb)={{vdd-0.01}}",
             ".options method=trap reltol=4e-3",
             "* reltol 4e-3: 1.7x fewer Newton iterations than 1e-3 in profiles of this deck (docs/notes/03); the",
             "* lock figure is a mean over 2400 periods, set by the loop, not by the integration's local error",
             "* XSPICE lowers trtol to 1 for the whole deck; with the 8 ps step cap (50 a VCO period) the",
             "* default 7 keeps the oscillator's period (docs/notes/52) and halves the time points",
             f".tran 1p {t_stop:.6e} 0 8p",
             ".control",
             "set xtrtol=7",
             "save v(xm.ta) v(xm.tb) v(ref) v(fb) v(xm.vtune) i(vdd) v(lo_p)",
             "run",
             f"wrdata {tag}.dat v(xm.ta,xm.tb) v(ref) v(fb) v(xm.vtune) i(vdd) v(lo_p)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_run(path):
    cols = spicelib.read_wrdata(path)
    if len(cols) < 12:
        raise spicelib.BenchError(f"{path}: {len(cols)} columns, 12 expected")
    t = cols[0]
    return t, dict(tank=cols[1], ref=cols[3], fb=cols[5], vtune=cols[7], idd=cols[9], lop=cols[11])


def transistor_loop():
    e = spicelib.env()
    d = e["dir"]
    vdd = e["vdd"]
    nint, frac, target = fcw(CHANNEL_MHZ)
    if MODE == "integer":
        target = nint * F_REF
    try:
        band, vtune0, kvco, mids = characterise_vco(e, target)
        print(f"oscillator: band {band}, vtune {vtune0:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V; mid-window "
              + " ".join(f"{f / 1e6:.1f}" for f in mids), file=sys.stderr)
        icp = ICP_FIXED if ICP_FIXED is not None else ICP_CODE
        model = dsm_cosim.build(d, CARRY_LATENCY)
        # 3. start-up run, the whole deck with the pump held off: the oscillator's frequency at vtune0 with the
        #    deck's own loads and time steps (vtune0 is corrected by it), and the first fb edge after release.
        t_rel = 25e-9
        spicelib.run(d, "start", loop_deck(e, band, vtune0, icp, nint, frac, model, t_rel + 80e-9,
                                           1.0, t_rel + 80e-9, t_rel, "start"))
        t, w = read_run(os.path.join(d, "start.dat"))
        cross = [x for x in rises(t, w["tank"], 0.0) if 10e-9 <= x <= t_rel]
        if len(cross) < 30:
            raise spicelib.BenchError(f"the oscillator made {len(cross)} cycles in the start-up run")
        f_start = (len(cross) - 1) / (cross[-1] - cross[0])
        vtune0 += (target - f_start) / kvco
        print(f"start-up run: {f_start / 1e6:.3f} MHz at the characterised vtune; vtune0 {vtune0:.4f} V",
              file=sys.stderr)
        # The DTC's first conversions after release come early or late by up to ~1 ns (its comparator and
        # bias settle): the reference is laid one period after the LAST fb edge of the start-up run, where
        # the next one is due, and the pump is released 1 ns before that (docs/notes/05).
        fb_edges = [x for x in rises(t, w["fb"], vdd / 2) if x > t_rel]
        if len(fb_edges) < 4:
            raise spicelib.BenchError(f"{len(fb_edges)} fb edges within 80 ns of the divider's release")
        t_fb1 = fb_edges[-1] + 1 / F_REF
        print("start-up run fb edges (ns): " + " ".join(f"{1e9 * x:.3f}" for x in fb_edges), file=sys.stderr)
        # 4. main runs: reference edges laid on the divider's; the PFD released 1 ns before the first of them
        t_lock = T_SETTLE + WINDOW
        runs = [("lock", t_lock + 2e-9, t_lock), ("step", T_SETTLE + RESPONSE, T_SETTLE)]
        with ThreadPoolExecutor(2) as pool:
            list(pool.map(lambda r: spicelib.run(d, r[0], loop_deck(e, band, vtune0, icp, nint, frac, model, r[1],
                                                                    t_fb1, t_fb1 - 1e-9, t_rel, r[0], r[2])),
                          runs))
        t, w = read_run(os.path.join(d, "lock.dat"))
        ts, ws = read_run(os.path.join(d, "step.dat"))
    except spicelib.BenchError as err:
        spicelib.fail(str(err))

    # 5. figures
    t0, t1 = t_lock - WINDOW, t_lock
    cross = [x for x in rises(t, w["tank"], 0.0) if t0 <= x <= t1]
    if len(cross) < 1000:
        spicelib.fail(f"only {len(cross)} oscillator cycles in the lock window")
    f_mean = (len(cross) - 1) / (cross[-1] - cross[0])
    idx = [i for i, x in enumerate(t) if t0 <= x <= t1]
    # time-weighted mean supply current over the window (trapezoids)
    q = sum((t[i + 1] - t[i]) * (w["idd"][i] + w["idd"][i + 1]) / 2 for i in idx[:-1])
    power = -q / (t[idx[-1]] - t[idx[0]]) * vdd
    pe = phase_errors(ts, ws, vdd)
    pe_lock = phase_errors(t, w, vdd)
    before = [p for r, p in pe if T_SETTLE - 100e-9 <= r < T_SETTLE]
    after = [(r - T_SETTLE, p) for r, p in pe if r >= T_SETTLE]
    if len(before) < 10 or len(after) < 50:
        spicelib.fail("the phase-error record is too short")
    base = sum(before) / len(before)
    # The reference moved 50 ps later: the divider's output phase follows it. r(t) is that output phase
    # move, 0 at the step and STEP_PS once settled; its peak (overshoot), the peak's time and the time after
    # which it stays within 10 % of the step are the response's figures.
    resp = [(dt, STEP_PS + p - base) for dt, p in after]
    peak_t, peak = max(resp, key=lambda x: x[1])
    settle = 0.0
    for dt, r in resp:
        if abs(r - STEP_PS) > 0.1 * STEP_PS:
            settle = dt
    lo = [x for x in falls(t, w["lop"], vdd / 2) if t0 <= x <= t1]
    hi = [x for x in rises(t, w["lop"], vdd / 2) if t0 <= x <= t1]
    duty = None
    if len(hi) > 10 and len(lo) > 10:
        period = (hi[-1] - hi[0]) / (len(hi) - 1)
        highs = [next((f for f in lo if f > r), None) for r in hi[:-1]]
        duty = sum(f - r for r, f in zip(hi, highs) if f) / len([f for f in highs if f]) / period
    spicelib.figure("freq_error_khz", (f_mean - target) / 1e3)
    spicelib.figure("power_mw", power * 1e3)
    spicelib.figure("step_peak_ps", peak)
    spicelib.figure("step_peak_ns", peak_t * 1e9)
    spicelib.figure("step_settle_ns", settle * 1e9)
    spicelib.figure("phase_offset_ps", base)
    win = [p for r, p in pe_lock if t0 <= r < t1]
    if len(win) < 50:
        spicelib.fail("too few reference cycles in the lock window")
    mean = sum(win) / len(win)
    # what is left of the divider's fractional phase error at the PFD after the DTC (rms about the mean)
    spicelib.figure("pfd_error_rms_ps", math.sqrt(sum((p - mean) ** 2 for p in win) / len(win)))
    spicelib.figure("vtune_v", sum(w["vtune"][i] for i in idx) / len(idx))
    spicelib.figure("band", band)
    spicelib.figure("icp_code", icp)
    spicelib.figure("kvco_mhz_v", kvco / 1e6)
    if duty is not None:
        spicelib.figure("lo_duty_pct", 100 * duty)
    plot(e, ts, ws, pe, target)


# ------------------------------------------------------------------------------------------------
# bench model: the corner's characterisation and the C++ model
# ------------------------------------------------------------------------------------------------
MODEL_DIR = os.path.join(spicelib.ROOT, "model")
ICP_TABLE = os.path.join(MODEL_DIR, "icp_table.txt")   # the pump table (DR-6): one for every corner


def build_model(e):
    """Build model/ (the Verilated mango_ctrl and the C++ model) into this run's folder: no run shares it."""
    out = os.path.join(e["dir"], "model")
    log = os.path.join(e["dir"], "model_build.log")
    with open(log, "w") as f:
        rc = subprocess.call(["make", "-s", "-C", MODEL_DIR, f"B={out}", out + "/mango_model"],
                             stdout=f, stderr=subprocess.STDOUT)
    exe = os.path.join(out, "mango_model")
    if rc != 0 or not os.path.exists(exe):
        raise spicelib.BenchError(f"the model's build failed (exit {rc}): see {log}")
    return exe


def run_model(e, exe, char_dir, task, *args):
    """One task of the model on a characterisation folder; its name = value lines as a dict."""
    cmd = [exe, "--char", char_dir, "--icp-table", ICP_TABLE, task, *args]
    r = subprocess.run(cmd, capture_output=True, text=True)
    with open(os.path.join(e["dir"], f"model_{task}.log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    if r.returncode != 0:
        raise spicelib.BenchError(f"model {task} exited {r.returncode}: {r.stderr.strip()[-300:]}")
    return spicelib.measures(r.stdout)


def search_band(e, exe, channel_mhz):
    """The band that the logic's search gives the channel from reset: the model's run task (mango_ctrl Verilated,
    seed fixed) on the corner's committed characterisation of these blocks (tests/cases/CORNER), as the model
    bench's lock points are found. The loop is read on that band, where the IP locks, not on the band nearest the
    channel at mid-window: the two differ where a channel lies near a band's edge (2441.7 MHz at tt: band 8 at
    0.60 VDD against band 9 at 0.41 VDD, docs/notes/158)."""
    import characterise
    case = os.path.join(spicelib.ROOT, "tests", "cases", e["corner"])
    characterise.check_blocks(case)
    band = int(spicelib.need(run_model(e, exe, case, "run", "--channel", str(channel_mhz)), "band")[0])
    print(f"band {band}: the search's, at {channel_mhz} MHz on tests/cases/{e['corner']}", file=sys.stderr)
    return band


def logic_icp(e, exe, channel_mhz, band):
    """The pump code that the logic drives in lock at this band and channel: ICP_TABLE[band] + the channel term,
    the model's icp_code task on the pump table that mango_ctrl's reset values come from (DR-6)."""
    cmd = [exe, "--icp-table", ICP_TABLE, "icp_code", "--channel", str(channel_mhz), "--band", str(band)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    with open(os.path.join(e["dir"], "model_icp_code.log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    if r.returncode != 0:
        raise spicelib.BenchError(f"model icp_code exited {r.returncode}: {r.stderr.strip()[-300:]}")
    code = int(spicelib.need(spicelib.measures(r.stdout), "icp_code")[0])
    print(f"pump code {code}: the logic's, for band {band} at {channel_mhz} MHz", file=sys.stderr)
    return code


def model_bench():
    """Characterise the corner, run the model, print its figures (the rows lock_time, bandwidth_low/high,
    phase_margin, frac_spur; a sample run: frac_spur_mismatch)."""
    import characterise
    e = spicelib.env()
    char_dir = os.path.join(e["dir"], "char")
    try:
        with ThreadPoolExecutor(1) as pool:          # the model builds beside the characterisation's 2 runs
            exe = pool.submit(build_model, e)
            if e["seed"]:
                # the corner's committed nominal characterisation, the DTC and the pump re-measured with the
                # sample's mismatch (characterise.for_spur_sample; DR-9: a seeded run measures only what
                # frac_spur needs)
                band, code = characterise.for_spur_sample(
                    e, char_dir, os.path.join(spicelib.ROOT, "tests", "cases", e["corner"]),
                    icp_for=lambda band: logic_icp(e, exe.result(), characterise.CH_SPUR_MHZ, band))
                figs = run_model(e, exe.result(), char_dir, "spur")
                used = re.search(r"band (\d+), pump code (\d+)",
                                 open(os.path.join(e["dir"], "model_spur.log")).read())
                if not used or (int(used.group(1)), int(used.group(2))) != (band, code):
                    raise spicelib.BenchError(
                        f"the model locked at {used.group(0) if used else 'an unread band and code'}; the sample's "
                        f"pump was re-measured at band {band}, code {code}")
                spicelib.figure("frac_spur_dbc", spicelib.need(figs, "frac_spur_dbc")[0])
                spicelib.figure("frac_spur_khz", spicelib.need(figs, "frac_spur_khz")[0])
                return
            char = characterise.full(e, char_dir)
            exe = exe.result()
        lock = run_model(e, exe, char_dir, "lock_time")
        gain = run_model(e, exe, char_dir, "loopgain")
        spur = run_model(e, exe, char_dir, "spur")
        spur_off = run_model(e, exe, char_dir, "spur", "--dtc", "off")
        figs = dict(lock_time_us=spicelib.need(lock, "lock_time_us")[0],
                    bw_min_mhz=spicelib.need(gain, "bw_min_mhz")[0],
                    bw_max_mhz=spicelib.need(gain, "bw_max_mhz")[0],
                    pm_min_deg=spicelib.need(gain, "pm_min_deg")[0],
                    frac_spur_dbc=spicelib.need(spur, "frac_spur_dbc")[0],
                    frac_spur_khz=spicelib.need(spur, "frac_spur_khz")[0],
                    # DTC off: the largest line against the total power, not the carrier (DR-21)
                    frac_spur_dtc_off_db_total=spicelib.need(spur_off, "frac_spur_dbc")[0],
                    frac_spur_dtc_off_khz=spicelib.need(spur_off, "frac_spur_khz")[0])
    except spicelib.BenchError as err:
        spicelib.fail(str(err))
    for name, v in figs.items():
        spicelib.figure(name, v)
    for name in ("kvco_min_mhz_v", "kvco_max_mhz_v", "icp5_ua", "dtc_inl_lsb", "dtc_lsb_ps",
                 "carry_latency_cycles", "elapsed_s"):
        spicelib.figure(f"char_{name}", char[name])


# ------------------------------------------------------------------------------------------------
# bench loop: the specification's two-run form (DR-12)
# ------------------------------------------------------------------------------------------------
STEP_FIGS = ("step_overshoot_ps", "step_rise_ns", "step_settle_ns")   # read on the fit (benches/stepfit.py)


def loop_bench():
    """The two-run form, all at the corner that signoff gives, at 2441.7 MHz:
     1. the channel's characterisation (benches/characterise.py for_spur at the channel: the band the logic's
        search gives it (search_band) and that band's tuning curve, the divider path's delays and latency, the pump at its code, the filter, the PFD), the model built
        beside it; the pump at the code that the logic drives there (ICP_TABLE[band] + the channel term, the
        model's icp_code task);
     2. the runs side by side, one thread each (DR-25):
        - the settle run (benches/settle.py): transistor bias, pfd, cp, lf, dtc, the dsm in d_cosim, the
          oscillator and divider behavioural and fitted to (1), started 200 kHz above the channel (DR-24);
          freq_error_khz over the microsecond before a settle.STEP_PS reference step (printed as soon as it is
          read), and the step's response, less its plain twin's, read on a least-squares fit (DR-19):
          overshoot, first time at the step, 10 % settling;
        - the ten-cycle runs (benches/tencycle.py): the whole transistor deck started from (1) (the channel's
          vtune on the fitted curve; its own start-up runs find the deck's frequency, and the pair's difference
          cancels what is left), plain and with the reference 100 ps late, one after the other (both end before
          the settle run): count_errors, correction_pct, dtc_residual_ps, power_mw, diff_drop_ps;
        - the DTC's 256 delays, which only the model's step reads, from the corner's committed characterisation
          (tests/cases/CORNER, characterise.dtc_from_case: the same deck, its block files checked);
     3. the model's step on (1) (the same band, pump code and step), its response fitted alike: step_error_pct,
        the largest of max(a/b, b/a) - 1 over the overshoot, the first time at the step, the 10 % settling and
        the ten-cycle difference's drop by cycle 10 (DR-15, DR-19)."""
    import characterise
    import settle
    import stepfit
    import tencycle
    e = spicelib.env(critical=True)
    char_dir = os.path.join(e["dir"], "char")
    nint, frac, _ = fcw(CHANNEL_MHZ)
    docs = os.path.join(spicelib.ROOT, "docs")
    here = e["corner"] == "tt" and not e["seed"]
    early = spicelib.figure      # figures printed as soon as their run is read (the lock figure before any step)

    try:
        with ThreadPoolExecutor(1) as pool:
            exe = pool.submit(build_model, e)
            characterise.for_spur(e, char_dir, CHANNEL_MHZ, dtc_curve=False,
                                  icp_for=lambda band: logic_icp(e, exe.result(), CHANNEL_MHZ, band),
                                  band_for=lambda: search_band(e, exe.result(), CHANNEL_MHZ))
            exe = exe.result()
        scalars, _ = settle.read_char(char_dir)
        fit = settle.Fit(char_dir, CHANNEL_MHZ, e["vdd"])
        start = dict(band=fit.band, icp=fit.icp, nint=nint, frac=frac, vtune_v=fit.v0, vctrl_v=fit.v0,
                     lf={n: fit.v0 for n in lf_inner_nodes()}, carry_latency=int(scalars["carry_latency_cycles"]),
                     kvco_hz_v=fit.kvco)
        # the DTC's curve for the model's step: the corner's committed characterisation (the same deck, run by the
        # model bench's characterisation) where its blocks are these; no ngspice run (DR-25). Written into the
        # folder before the runs below read it
        dtc = characterise.dtc_from_case(e, char_dir, CHANNEL_MHZ,
                                         os.path.join(spicelib.ROOT, "tests", "cases", e["corner"]))
        with ThreadPoolExecutor(2) as pool:
            # the plain twin with the stepped run, forked from it 1 ns before the step: the single run's premise
            # (the DTC's wander under 2 % of the overshoot) fails with the start 200 kHz above the channel, whose
            # pull-in tail curves the window (ss: 17.7 ps peak to peak, 35 % of the overshoot; docs/notes/140),
            # so the response is read on the difference, as the architecture says where the single run can't
            # serve; the fork runs the part before the step once (docs/notes/147)
            st_fut = pool.submit(settle.run, e, char_dir, CHANNEL_MHZ, twin=True,
                                 on_lock=lambda khz: early("freq_error_khz", khz))
            tc_fut = pool.submit(tencycle.run, e, start, os.path.join(docs if here else e["dir"], "ten-cycle.png"),
                                 at_once=1)
            tc = tc_fut.result()
            for k in ("count_errors", "correction_pct", "dtc_residual_ps", "power_mw", "diff_drop_ps"):
                early(k, tc[k])
            st = st_fut.result()
        settle.plot(st, os.path.join(docs if here else e["dir"], "settle-lock.png"), e["corner"])
        sf = st["figures"]
        print(f"dtc curve at {CHANNEL_MHZ} MHz for the model's step, from tests/cases/{e['corner']}: D0 "
              f"{dtc['dtc_d0_ns']:.4f} ns, LSB {dtc['dtc_lsb_ps']:.4f} ps, INL {dtc['dtc_inl_lsb']:.3f} LSB",
              file=sys.stderr)
    except (spicelib.BenchError, KeyError) as err:
        spicelib.fail(f"{type(err).__name__}: {err}")
    for k in ("phase_offset_ps", "pfd_error_rms_ps", "vtune_v", "band", "icp_code", "kvco_mhz_v", "rate_ns_min",
              "settle_run_min"):
        spicelib.figure(f"settle_{k}", sf[k])
    for k in ("start_error_ps", "ten_cycle_freq_error_khz", "sim_rate_ns_min", "wall_s"):
        spicelib.figure(f"tencycle_{k}", tc[k])
    # The comparison (step_agreement): where the settle run's step or the model's could not be read, the reason is
    # printed and step_error_pct is left out, so that its row fails for a missing figure and the rows read above
    # stand on their own runs.
    try:
        if "step_read_error" in sf:
            raise spicelib.BenchError(f"the settle run's step: {sf['step_read_error']}")
        trace = os.path.join(e["dir"], "model_step.csv")
        mo = run_model(e, exe, char_dir, "step", "--channel", str(CHANNEL_MHZ), "--band", str(fit.band),
                       "--icp", str(fit.icp), "--step-ps", str(settle.STEP_PS), "--trace", trace)
        try:
            mfit = stepfit.fit(*stepfit.read_trace(trace), settle.STEP_PS)
        except ValueError as err:
            raise spicelib.BenchError(f"the model's step response's fit: {err}")
        model = dict(step_overshoot_ps=mfit["overshoot_ps"], step_rise_ns=mfit["rise_ns"],
                     step_settle_ns=mfit["settle_ns"], diff_drop_ps=spicelib.need(mo, "diff_drop_ps")[0])
        trans = {**{k: sf[k] for k in STEP_FIGS}, "diff_drop_ps": tc["diff_drop_ps"]}
        errs = {k: 100 * stepfit.error(trans[k], model[k]) for k in trans}
        if not all(math.isfinite(v) for v in errs.values()):
            raise spicelib.BenchError(f"a reading of one sign and the other's: transistors {trans}, model {model}")
    except (spicelib.BenchError, KeyError, OSError) as err:
        print(f"step agreement not read: {type(err).__name__}: {err}", file=sys.stderr)
        return
    for k in trans:
        print(f"step agreement: {k} transistors {trans[k]:.4g}, model {model[k]:.4g}: {errs[k]:.1f} %",
              file=sys.stderr)
    for k in STEP_FIGS + ("step_fit_rms_ps", "step_wander_ps", "step_wander_pct", "step_ps", "step_peak_ps",
                          "step_peak_ns"):
        spicelib.figure(k, sf[k])
    spicelib.figure("step_error_pct", max(errs.values()))
    for k, v in model.items():
        spicelib.figure(f"model_{k}", v)
    spicelib.figure("model_step_fit_rms_ps", mfit["fit_rms_ps"])


def lfpm_bench():
    """The filter as drawn, in the model at tt: blocks/lf.sp's elements measured at the corner (characterise's lf
    run, one DC and one AC point), put into a copy of the committed tt characterisation (tests/cases/tt, which
    names its run) in place of its filter, and the model's loopgain task on it: pm_min_deg, bw_min_mhz,
    bw_max_mhz. A short bench for a circuit fault in the filter; the model bench's rows judge the whole loop."""
    import shutil
    import characterise
    e = spicelib.env()
    char_dir = os.path.join(e["dir"], "char")
    try:
        with ThreadPoolExecutor(1) as pool:
            exe = pool.submit(build_model, e)
            base = os.path.join(spicelib.ROOT, "tests", "cases", "tt")
            characterise.check_blocks(base, remeasured=("lf",))     # the filter is measured here
            shutil.copytree(base, char_dir, dirs_exist_ok=True)
            lf = characterise.lf_values(e, char_dir)
            exe = exe.result()
        path = os.path.join(char_dir, "scalars.txt")
        lines = open(path).read().splitlines()
        keys = set(lf)
        lines = [ln for ln in lines if ln.split(" = ")[0].strip() not in keys]
        lines += [f"{k} = {v:.6g}" for k, v in sorted(lf.items())]
        with open(path, "w") as f:
            f.write("\n".join(lines) + "\n")
        print("filter as drawn at " + e["corner"] + ": " + ", ".join(f"{k} {v:.4g}" for k, v in sorted(lf.items())),
              file=sys.stderr)
        gain = run_model(e, exe, char_dir, "loopgain")
    except (spicelib.BenchError, KeyError, OSError) as err:
        spicelib.fail(f"{type(err).__name__}: {err}")
    for name in ("pm_min_deg", "bw_min_mhz", "bw_max_mhz"):
        spicelib.figure(name, spicelib.need(gain, name)[0])


def main():
    what = sys.argv[1] if len(sys.argv) > 1 else ""
    if what == "lfpm":
        lfpm_bench()
    elif what == "model":
        model_bench()
    elif what == "loop" and os.environ.get("LOOP_FORM") == "transistor":
        transistor_loop()
    elif what == "loop":
        loop_bench()
    else:
        spicelib.fail("usage: python3 benches/loop.py model|loop|lfpm (LOOP_FORM=transistor for the first form)")


def plot(e, t, w, pe, target):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        spicelib.fail("matplotlib is missing (.ci/run installs it)")
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    step = max(1, len(t) // 4000)
    ax[0].plot([x * 1e6 for x in t[::step]], w["vtune"][::step], lw=0.8)
    ax[0].set_ylabel("vtune (V)")
    ax[0].set_title(f"mango-synth loop, corner {e['corner']}, {target / 1e6:.3f} MHz")
    ax[1].plot([r * 1e6 for r, _ in pe], [p for _, p in pe], ".", ms=2)
    ax[1].axvline(T_SETTLE * 1e6, color="grey", lw=0.5)
    ax[1].set_ylabel("fb - ref (ps)")
    ax[1].set_xlabel("time (us)")
    fig.tight_layout()
    out = os.path.join(spicelib.ROOT, "docs", "lock-transient.png") if e["corner"] == "tt" \
        else os.path.join(e["dir"], "lock-transient.png")
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if "--behavioural" in sys.argv:
        loopdeck.BEHAVIOURAL |= set(sys.argv[sys.argv.index("--behavioural") + 1].split(","))
    if "--window" in sys.argv:
        WINDOW = float(sys.argv[sys.argv.index("--window") + 1])
    if "--channel" in sys.argv:
        CHANNEL_MHZ = float(sys.argv[sys.argv.index("--channel") + 1])
    if "--integer" in sys.argv:
        MODE = "integer"
    if "--icp" in sys.argv:
        ICP_FIXED = int(sys.argv[sys.argv.index("--icp") + 1])
    main()
