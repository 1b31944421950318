"""dtc bench: delay of the DTC for all 256 codes, its linearity, memory, window error, DR-1 margin, fb's edge.

Stimulus (CMOS levels from {vdd}; the DTC's iref from the bias block, as in the loop):
  div_rt   one VCO period wide, every NDIV VCO periods (the retime pulse), at the loop's own phase against
           ck_vco (DR-28): div_delay_s - ckvco_delay_s from the ck_vco falling edge, as the corner's committed
           characterisation measured the divider path (tests/cases/CORNER, loop_phase: 14 ps before the fall at
           ss), half a period after the burst's first rising edge.
  ck_vco   gated as the settle run's behavioural oscillator gives it (DR-17): edges start with the rising edge
           at the divider edge and stop at the first low half after fb has risen plus MARGIN; between
           conversions ck_vco stays low. A latch of ideal switches does the gating (set before each divider
           edge, cleared by fb delayed MARGIN); its clock source has edges only in the first KWIN periods of
           each conversion (fb + MARGIN comes within 10 at ss), so no idle source edge sets the time step.
  e7..e0   sampled E_AFTER after fb rises (the accumulator is clocked by fb) from the next code, held to the
           next fb: E changes while the block clears and is used only by the next conversion.
  fb load  what fb drives in blocks/mango.sp: the pfd's fb flop (the kit's sg13g2_dfrbp_1, its clock pin) and
           10 fF of wire.
Delay of a conversion = fb rising (vdd/2) minus the ck_vco falling edge that starts phase 1. The block arms on
div_rt; its start latch L takes arm in the next high half, S0 fires at the fall that ends it (t0), and phase 1
runs from the next fall (t1) to the one after (t2). At the loop's phase div_rt rises just before a ck_vco fall
and arm reaches L within the period after that fall, so t1 is START_PERIODS periods after it; each conversion checks it (S0's q0 rises within the
period after t0 = t1 - T, else the bench fails).

Conversion rate. In the loop the DTC converts once a reference period: N = 24.4 VCO periods at 2441.7 MHz
(16-31 over the channels, 23.9 at the lowest channel). NDIV = 24 is that rate. Memory of the previous code is
a matter of what has settled by the next conversion, so it is measured at the loop's own rate: at 14 periods
the ss corner showed 0.46 ps of "memory" that was the cascode nodes still recovering (docs/notes/72), gone at
24. A shorter NDIV would judge a block the loop never runs.

Decks. The 256 codes run in NDECK decks (codes c with c % NDECK == g), each in its own fixed shuffled order,
NPAR ngspice runs at once (the two window decks follow the code decks). A deck: WARM conversions of code 0;
a memory block, its REF code right after 255 and right after 0 (MEMREP times); the REF codes; the deck's
codes; the REF codes again. The REF codes (both passes averaged) align decks 1.. onto deck 0; their change
from the first pass to the last is the drift of the block's bias (stderr). Two short decks at 2.39 and
2.49 GHz convert codes 0 and 255 in turn, then each bit firing alone (2^n at t1, 255 - 2^n at t2; DR-23), and
time each bit's lines.

The fitted curve (FIT_CODES in one deck at the finer step TMAX_FIT): the block's delay as D0 less each set
bit's weight plus a smooth bow, D(c) = D0 + sum_n w_n b_n(c) + a2 x(1 - x) + a3 x(1 - x)(x - 1/2), x = c/255,
fitted by least squares to FIT_CODES (0, every single bit, 255 and codes of many bits that carry the bow).
The block is a charge-ratio DAC: mismatch moves the bit weights, which superpose; what does not superpose is
the ramp's bow, smooth in the code. A whole 256-code run costs about 46 core-minutes at ss (docs/notes/73),
the fit about 5; a DTC_WHOLE run makes both and prints their INL side by side (inl_lsb, inl_fit_lsb), with the
fit's rms residual.

Held-out codes (DR-22): every run converts HELD_CODES after the fit codes, in the same deck, each after a code
with its own bit-7 state, and never fits them. Their residuals against the fitted curve are fit_check_lsb (the
largest) and fit_check_rms_lsb; where they exceed 0.25 LSB or 0.1 LSB rms the fitted curve does not stand for
the 256 codes, and the run gives no INL: inl_lsb is not printed (stderr says why), so the row dtc_inl fails
for that run; the figures that do not rest on the fit are printed as ever.

The 256-code decks run only with DTC_WHOLE=1 (make dtc-whole CORNER=ss, outside CI); a CI run measures the fitted
curve with its memory blocks and held-out codes, the window decks, the DR-1 margin and fb's edge.

A sample run (SIGNOFF_SEED set: the dtc_inl row's 24 mismatch seeds) measures the fitted curve and the held-out
codes and prints inl_lsb, dnl_lsb, lsb_ps, gain_error_pct, inl_fit_lsb, inl_codes_lsb, fit_rms_lsb and the fit
check; delay.csv holds the fitted curve's 256 delays.

Figures:
  inl_lsb, dnl_lsb   largest |delay - best line| and |step/LSB - 1| over the 256 codes, in measured LSB; in a
                     run without the 256-code decks inl_lsb is the larger of the fitted curve's (inl_fit_lsb) and
                     every measured code's own distance from that curve's best line (inl_codes_lsb; DR-22)
  lsb_ps             slope of the best line (sign removed);  t_over_256_ps  T/256 of the clock used
  gain_error_pct     lsb_ps / (T/256) - 1, in %
  d0_ns              delay at E = 0 (the output buffer's delay is part of it)
  margin_255_mv      comparator threshold minus the ramp at the end of phase 1 for E = 255. The threshold is
                     the ramp voltage where the first comparator stage (c1 out) falls through vdd/2; the end of
                     phase 1 is where the extra LSB cell's two steering lines cross at t2. Smallest over every
                     conversion of code 255.
  power_mw           mean supply power of the block (its vdd and the current it draws through iref)
  memory_lsb         memory of the previous code: largest |D(c after 255) - D(c after 0)| over the fit deck's
                     codes 85 and 170 (and the decks' REF codes), and where bit 7 changes state, 128 after 64 and
                     192 after 63 against each after 255 (DR-23); or the decks' disagreement on a REF code after
                     alignment if larger; in LSB of T/256
  fb_rise_ps         fb's 20-80 % rise time with the load above, the largest over the measured conversions
  window_error_239_ps, window_error_249_ps
                     t2 - t1 - T at 2.39 and 2.49 GHz: for each bit, t1 and t2 are the times where its two
                     steering lines (gr falling, gd rising) cross each other, which is where the cell pair hands
                     its current over from the dump to the ramp; t1 from conversions of code 255 (the bit turns
                     on at t1), t2 from conversions of code 0 (at t2), both measured from the conversion's first
                     phase-1 edge; and again with the bit firing alone (t1 in code 2^n, t2 in code 255 - 2^n).
                     The figure is the largest |error| of both, signed; every bit goes to stderr.
  window_b7_mean_239_ps, window_b7_mean_249_ps
                     bit 7's window error less the eight bits' mean, the worse of with all and alone
  fit_check_lsb, fit_check_rms_lsb, inl_codes_lsb  the held-out codes' residuals (above)
  inl_fit_lsb, fit_rms_lsb
                     INL of the fitted curve; rms of the fit's residual over FIT_CODES (LSB)
curve(e, folder, f_vco) gives the 256 delays of the fitted curve at another VCO frequency (one ngspice run):
what the loop's characterisation reads.
"""
import math
import os
import random
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib

F_VCO = 2441.7e6
NDIV = 24          # VCO periods between divider edges: the loop's own conversion rate (N = 24.4 at 2441.7 MHz)
START_PERIODS = 2  # t1 after the first ck_vco fall that follows div_rt, at the loop's phase (blocks/dtc.sp: L
                   # takes arm in the high half after that fall, S0 fires at the next fall, t1 one period later)
TEDGE = 30e-12     # 10-90 % edges of the stimulus
MARGIN = 0.5e-9    # ck_vco keeps running this long after fb
E_AFTER = 0.3e-9   # E changes this long after fb
WARM = 6           # conversions before the memory block (the bias settles with ~45 ns at ss; codes start
                   # after 14 conversions, 140 ns)
WARM_SAMPLE = 10   # a sample run has no memory block: the same 10 conversions before the first REF pass
MEMREP = 1         # pairs (after 255, after 0) of the deck's REF code in its memory block
REF = [0, 85, 170, 255]
NDECK = 4          # code decks, codes c with c % NDECK == g in deck g
NPAR = 4           # ngspice runs at once (make dtc-whole, outside CI)
NPAR_CI = 1        # a CI run's three decks one after the other (about 20 minutes at ss): signoff counts a run as one
                   # core, and three at once slowed every run beside it while the loop runs (DR-25)
DECK_TOL = 2.0     # LSB of memory beyond which stderr says so
TMAX = "10p"       # largest time step: repeats of a code agree within 0.1 LSB, but a code's own truncation
                   # error reaches ~0.5 LSB at ff (gone at 5 ps, which costs 1.5x: docs/notes/75)
TRTOL = 7          # ngspice's truncation-error factor (its default)
KWIN = 13          # ck_vco periods of the clock source a conversion: fb + MARGIN falls inside 11 at ss
WIN_CODES = [0, 255] * 3
# each bit firing alone (DR-23): at t1 in code 2^n, at t2 in code 255 - 2^n (the extra cell fires at t2 always)
WIN_ALONE = [c for n in range(8) for c in (1 << n, 255 - (1 << n))]
FIT_CODES = [0, 1, 2, 4, 8, 16, 32, 64, 128, 255, 127, 63, 191, 85, 170, 31, 239, 96, 160, 0]
                   # 239 in the place of 223, which is held out (DR-22)
# Held-out codes (DR-22): converted in every run after the fit codes, never fitted; the fit stands for the 256
# codes only while their residuals are within FIT_CHECK_RMS and FIT_CHECK_MAX, else the run gives no INL. Each comes
# after a code with its own bit-7 state (bit 7's memory is read apart, FIT_MEM7): codes under 128 first (the fit
# codes end at 0), then a code 255 not read, then those of 128 and over. HELD_WORST is the worst code of the
# last 256-code run (make dtc-whole CORNER=ss of 2026-12-23 on the fifth cut, build/signoff/dtc-whole-ss: code 5
# at -0.205 LSB from the 256 codes' best line, 224 next at -0.191); 192, 223 and 224 the codes the fit missed by
# 0.3-0.46 LSB at ss and ff on the fourth cut (DR-22); 37, 101 and 150 a fixed spread.
HELD_WORST = 5
HELD_CODES = sorted({37, 101, 150, 192, 223, 224, HELD_WORST}, key=lambda c: (c >= 128, c))
FIT_CHECK_RMS = 0.1   # LSB
FIT_CHECK_MAX = 0.25  # LSB
WARM_FIT = 6       # conversions of code 0 before FIT_CODES (the bias settles in ~45 ns at ss)
TMAX_FIT = "5p"    # the fit deck's largest step: a code's own truncation error within ~0.1 LSB (docs/notes/75)
TMAX_IDLE = "100p" # largest step outside the conversions that a deck measures (benches/pacedrun.py): from one
                   # ck_vco period before a conversion's clock burst to its end the deck's own step holds; between
                   # them the DTC idles and the solver's error control sets the step (the fit deck's codes within
                   # 0.006 LSB of the 5 ps step's throughout, at 0.58 of its CPU time: docs/notes/148)
BITS = list(range(8)) + ["x"]


def codes_order():
    """NDECK groups of codes (c % NDECK), each shuffled with a fixed seed."""
    decks = []
    for g in range(NDECK):
        codes = list(range(g, 256, NDECK))
        random.Random(20261220 + g).shuffle(codes)
        decks.append(codes)
    return decks


def sequence(codes, g, sample=False):
    """Warm-up; the memory block (deck g's REF code after 255 and after 0, MEMREP times; none in a sample
    run); the REF codes; the deck's codes; the REF codes again."""
    mem, mroles = [], []
    if not sample:
        c = REF[g % len(REF)]
        for _ in range(MEMREP):
            mem += [255, c, 0, c]
            mroles += ["pre", "hi", "pre", "lo"]
    warm = WARM_SAMPLE if sample else WARM
    seq = [REF[0]] * warm + mem + REF + list(codes) + REF
    roles = ["warm"] * warm + mroles + ["ref0"] * len(REF) + ["code"] * len(codes) + ["ref1"] * len(REF)
    return seq, roles


def loop_phase(e):
    """div_rt's rising edge against the ck_vco falling edge it precedes (s, negative: before the fall), as the
    corner's committed characterisation measured the divider path (tests/cases/CORNER: div_delay_s -
    ckvco_delay_s). The folder must have been measured on the divider path's block files as blocks/ holds them
    (the DTC, pump, PFD and filter do not move it: the characterisation loads ck_vco and div_rt with the DTC's
    input capacitance)."""
    import characterise   # noqa: E402  (it imports this module)
    case = os.path.join(spicelib.ROOT, "tests", "cases", e["corner"])
    if not os.path.isdir(case):
        raise spicelib.BenchError(f"no committed characterisation for corner {e['corner']} (tests/cases/): the "
                                  "loop's div_rt phase is not known there")
    characterise.check_blocks(case, remeasured=("pfd", "cp", "lf", "dtc"))
    sc = {}
    for line in open(os.path.join(case, "scalars.txt")):
        m = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            sc[m.group(1)] = float(m.group(2))
    if "div_delay_s" not in sc or "ckvco_delay_s" not in sc:
        raise spicelib.BenchError(f"{case}/scalars.txt has no div_delay_s or ckvco_delay_s")
    return sc["div_delay_s"] - sc["ckvco_delay_s"]


def loop_toff(dph, f_vco):
    """div_rt's time after a burst's first rising edge for the phase dph against the following fall."""
    T = 1.0 / f_vco
    return (T / 2 + dph) % T


def deck(e, seq, name, f_vco, toff, lines=False, margin255=False, rise=False, tmax=TMAX, warm=WARM, kwin=KWIN,
         start=START_PERIODS):
    """One deck converting the codes of seq in turn at VCO frequency f_vco, div_rt toff after each burst's first
    rising edge (a number, or one a conversion). t1 (ta, printed) is start periods after the first fall that
    follows div_rt; start None: no t1 check (a deck timed on the clock's grid: ta is then the burst's first
    rising edge)."""
    T = 1.0 / f_vco
    P = NDIV * T
    t0 = 4 * T
    n = len(seq)
    K = min(NDIV - 2, kwin)
    toffs = list(toff) if isinstance(toff, (list, tuple)) else [toff] * n
    L = [f"* dtc bench deck {name}: {n} conversions at {f_vco / 1e6:.2f} MHz", spicelib.header_lines(e).rstrip()]
    A = L.append
    A("Vdd vdd 0 {vdd}")
    A("Vb vb 0 {vdd}")
    A("Xbias vb icp irb icml ibuf vb 0 bias")
    A("Vir irb iref 0  $ measures the 20 uA the block draws through iref")
    A("Rcp icp 0 10k  $ the pump's reference output, unused here")
    # clock source with edges only in each window; gate latch g; ck_vco = ckw * g
    cp, gs = ["0 0"], ["0 0"]
    for k in range(n):
        td = t0 + k * P
        for i in range(K):
            tr = td + i * T
            cp += [f"{tr - TEDGE / 2:.6e} 0", f"{tr + TEDGE / 2:.6e} {{vdd}}",
                   f"{tr + T / 2 - TEDGE / 2:.6e} {{vdd}}", f"{tr + T / 2 + TEDGE / 2:.6e} 0"]
        ts = td - T / 4
        gs += [f"{ts - T / 16:.6e} 0", f"{ts - T / 16 + 5e-12:.6e} {{vdd}}",
               f"{ts + T / 16:.6e} {{vdd}}", f"{ts + T / 16 + 5e-12:.6e} 0"]
    A("Vckw ckw 0 PWL(" + " ".join(cp) + ")")
    A("Vgset gset 0 PWL(" + " ".join(gs) + ")")
    pts = ["0 0"]
    for k in range(n):
        td = t0 + k * P + toffs[k]
        pts += [f"{td - TEDGE / 2:.6e} 0", f"{td + TEDGE / 2:.6e} {{vdd}}",
                f"{td + T - TEDGE / 2:.6e} {{vdd}}", f"{td + T + TEDGE / 2:.6e} 0"]
    A("Vdiv div 0 PWL(" + " ".join(pts) + ")")
    A(".model swm sw vt={vdd/2} vh=0.05 ron=100 roff=1e10")
    # cr: set by fb (not while gset), cleared by gset; crb its buffered copy; crd, cre delayed copies
    A("Bfbs fbs 0 V = v(fb)*({vdd}-v(gset))/{vdd}")
    A("Scr1 cr vdd fbs 0 swm")
    A("Scr0 cr 0 gset 0 swm")
    A("Ccr cr 0 10f")
    A("Ecrb crb 0 cr 0 1")
    A(f"Rcrd crb crd 10k")
    A(f"Ccrd crd 0 {MARGIN / math.log(2) / 10e3:.4e}")
    A(f"Rcre crb cre 10k")
    A(f"Ccre cre 0 {E_AFTER / math.log(2) / 10e3:.4e}")
    A("Bclr clrg 0 V = v(cr)*v(crd)*({vdd}-v(ckw))/({vdd}*{vdd})")
    A("Sg1 g vdd gset 0 swm")
    A("Sg0 g 0 clrg 0 swm")
    A("Cg g 0 10f")
    A("Bck ck 0 V = v(ckw)*v(g)/{vdd}")
    A("Veinit einit 0 PWL(0 {vdd} 100p {vdd} 110p 0)")
    A("Bes es 0 V = max(v(cr)*v(cre)/{vdd}, v(einit))")
    for b in range(8):
        pts = []
        for k, c in enumerate(seq):
            v = (c >> b) & 1
            if k == 0:
                pts.append(f"0 {'{vdd}' if v else 0}")
            else:
                tc = t0 + (k - 1) * P + 2 * T   # the next code waits behind the sample switch
                pv = (seq[k - 1] >> b) & 1
                pts += [f"{tc:.6e} {'{vdd}' if pv else 0}", f"{tc + 20e-12:.6e} {'{vdd}' if v else 0}"]
        A(f"Ven{b} en{b} 0 PWL(" + " ".join(pts) + ")")
        A(f"Se{b} eh{b} en{b} es 0 swm")
        A(f"Ceh{b} eh{b} 0 100f")
        A(f"Ee{b} e{b} 0 eh{b} 0 1")
    A("Ven en 0 {vdd}")
    A("Xd ck div e7 e6 e5 e4 e3 e2 e1 e0 en iref fb vdd 0 dtc")
    A(f".include {spicelib.STDCELL}")
    A("Cfb fb 0 10f  $ wire to the pfd")
    A("Xpfdff fbq fbqn fb vdd vdd vdd 0 sg13g2_dfrbp_1  $ the pfd's fb flop (blocks/pfd.sp), its clock pin")
    A(".ic v(cr)=0 v(crd)=0 v(cre)=0 v(g)=0")
    tstart = t0 + warm * P if not lines else t0
    tstop = t0 + n * P
    # the deck's step (tmax) while the clock bursts of the conversions it measures run, from one period before;
    # TMAX_IDLE between them and through all but the last warm-up conversion (benches/pacedrun.py reads these
    # lines; `ngspice -b` runs the deck at tmax throughout: its codes within 0.006 LSB of these, docs/notes/148)
    L.insert(1, f"* pacedrun fine {spicelib.seconds(tmax):.3e}")
    for j in range(n):
        if lines or j >= warm - 1:
            td = t0 + j * P
            A(f"* pacedrun window {td - T:.6e} {td + K * T:.6e}")
    A(".control")
    A(f"option method=trap reltol=1e-3 trtol={TRTOL}")
    A("if $?paced")
    A(f"tran 2p {tstop:.6e} 0 {TMAX_IDLE}")
    A("else")
    A(f"tran 2p {tstop:.6e} 0 {tmax}")
    A("end")
    for j in range(n):
        td = t0 + j * P
        if start is None:
            a = td
        else:
            a = td + T / 2 + math.ceil((toffs[j] - T / 2) / T) * T + start * T
            A(f"meas tran tq{j} when v(xd.q0)='vdd/2' rise=1 from={td:.6e} to={td + P - T:.6e}")
        # each time measure printed again at 11 digits: meas prints 7, 0.1 ps (0.06 LSB) at 100 ns
        A(f"meas tran tfb{j} when v(fb)='vdd/2' rise=1 from={td:.6e} to={td + P - T:.6e}")
        A(f"print tfb{j}")
        A(f"echo \"ta{j} = {a:.9e}\"")
        if rise:
            A(f"meas tran tr{j} trig v(fb) val={0.2 * e['vdd']:.4f} rise=1 from={td:.6e} to={td + P - T:.6e} "
              f"targ v(fb) val={0.8 * e['vdd']:.4f} rise=1 from={td:.6e} to={td + P - T:.6e}")
        if lines:
            for b in BITS:
                A(f"meas tran th{b}_{j} when v(xd.gr{b})=v(xd.gd{b}) cross=1 from={td:.6e} to={td + P - T:.6e}")
                A(f"print th{b}_{j}")
        if margin255 and seq[j] == 255:
            # the extra cell's lines cross once a conversion, ~1 period after t2 at ss (its slave's clock one stage
            # after c, three line stages): the window reaches two periods past t2
            A(f"meas tran te{j} when v(xd.grx)=v(xd.gdx) cross=1 from={a + T / 2:.6e} to={a + 3 * T:.6e}")
            A(f"meas tran vb{j} find v(xd.r) at=te{j}")
            A(f"meas tran tth{j} when v(xd.ca)='vdd/2' fall=1 from={a:.6e} to={td + P - T:.6e}")
            A(f"meas tran vth{j} find v(xd.r) at=tth{j}")
    A(f"meas tran idd avg i(Vdd) from={tstart:.6e} to={tstop:.6e}")
    A(f"meas tran iin avg i(Vir) from={tstart:.6e} to={tstop:.6e}")
    A(".endc")
    A(".end")
    return "\n".join(L) + "\n"


def start(e, folder, name, text):
    spicelib.spiceinit(folder)
    with open(os.path.join(folder, name + ".sp"), "w") as f:
        f.write(text)
    log = open(os.path.join(folder, name + ".log"), "w")
    envv = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.Popen(spicelib.argv(name + ".sp", text), cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                         env=envv)
    return name, log, p


def finish(folder, job):
    name, log, p = job
    rc = p.wait()
    log.close()
    text = open(os.path.join(folder, name + ".log"), errors="replace").read()
    bad = re.search(r"(?im)^.*(error|fatal|aborted|timestep too small|singular matrix).*$", text)
    if rc != 0 or bad:
        raise spicelib.BenchError(f"ngspice {name}: exit {rc}; {bad.group(0).strip() if bad else 'see ' + name + '.log'}")
    return spicelib.measures(text)


def read_delays(m, name, seq, roles, full):
    """Delays by role; with full, the DR-1 margins of every code-255 conversion and fb's rise times."""
    out = {"code": {}, "ref0": {}, "ref1": {}, "hi": [], "lo": [], "m7x": [], "m7s": [], "margin": [], "rise": []}
    for j, role in enumerate(roles):
        if role == "warm":
            continue
        if f"tfb{j}" not in m or f"ta{j}" not in m:
            raise spicelib.BenchError(f"{name}: no fb edge for code {seq[j]} (conversion {j})")
        check_t1(m, name, j)
        d = m[f"tfb{j}"] - m[f"ta{j}"]
        if role in ("hi", "lo", "m7x", "m7s"):
            out[role].append(d)
        elif role in ("code", "ref0", "ref1"):
            out[role][seq[j]] = d
        if full:
            if f"tr{j}" not in m:
                raise spicelib.BenchError(f"{name}: no fb rise time (conversion {j})")
            out["rise"].append(m[f"tr{j}"])
            if seq[j] == 255:
                if f"vb{j}" not in m or f"vth{j}" not in m:
                    raise spicelib.BenchError(f"{name}: no DR-1 margin for code 255 (conversion {j})")
                out["margin"].append(m[f"vth{j}"] - m[f"vb{j}"])
    return out


def check_t1(m, name, j):
    """S0's q0 rises within the period after t0 = ta - T (t1 = ta less one period), else phase 1 did not start
    where the bench times it from (DR-28: the start latency at the loop's phase). q0 is three stages after t0's
    fall (~200 ps at ss), so a start one period early or late falls outside by ~200 ps."""
    if f"tq{j}" not in m:
        raise spicelib.BenchError(f"{name}: q0 did not rise in conversion {j}")
    T = 1.0 / F_VCO
    late = m[f"tq{j}"] - (m[f"ta{j}"] - T)
    if not 0 < late < T:
        raise spicelib.BenchError(f"{name}: conversion {j}'s start latch fired {late * 1e12:.0f} ps from the fall "
                                  f"t0 one period before where the bench times phase 1 (START_PERIODS = "
                                  f"{START_PERIODS})")
    return late


def run_decks(folder, decks, npar=NPAR):
    """Run (name, text) decks, npar at a time, in the order given; return their measures by name."""
    pending, running, done = list(decks), [], {}
    while pending or running:
        while pending and len(running) < npar:
            name, text = pending.pop(0)
            running.append(start(None, folder, name, text))
        job = running.pop(0)
        done[job[0]] = finish(folder, job)
    return done


def code_decks(e, f_vco, toff, sample):
    """(name, text, seq, roles) of the NDECK code decks at f_vco, div_rt toff after each burst's start."""
    out = []
    for g, codes in enumerate(codes_order()):
        seq, roles = sequence(codes, g, sample)
        name = f"dtc_{g}_{f_vco / 1e6:.0f}"
        out.append((name, deck(e, seq, name, f_vco, toff, margin255=not sample, rise=not sample), seq, roles))
    return out


def run_curve(e, folder, f_vco, toff, extra=(), sample=False):
    """Run the code decks, then any extra decks; return the per-deck results and the extras' measures."""
    cds = code_decks(e, f_vco, toff, sample)
    ms = run_decks(folder, [(n, t) for n, t, _, _ in cds] + list(extra))
    res = []
    for name, _, seq, roles in cds:
        m = ms[name]
        r = read_delays(m, name, seq, roles, full=not sample)
        idd, iin = spicelib.need(m, "idd", "iin")
        r["power"] = e["vdd"] * (-idd + iin)
        res.append(r)
    return res, [ms[n] for n, _ in extra]


def align(res, T):
    """Delays of all 256 codes with decks 1.. aligned to deck 0 on the REF codes (both passes averaged).
    memory (s): a deck's REF code after 255 against after 0 (adjacent conversions, MEMREP pairs averaged),
    the largest over the decks; spread (s): the decks' disagreement on a REF code after alignment;
    drift (s): a REF code's change from the first pass to the last, each deck."""
    refd = [{c: (r["ref0"][c] + r["ref1"][c]) / 2 for c in REF} for r in res]
    offset = [sum(refd[g][c] - refd[0][c] for c in REF) / len(REF) for g in range(len(res))]
    spread = max(abs(refd[g][c] - refd[0][c] - offset[g]) for g in range(len(res)) for c in REF)
    drift = [max(abs(r["ref1"][c] - r["ref0"][c]) for c in REF) for r in res]
    prev = None
    if all(r["hi"] for r in res):
        prev = max(abs(sum(r["hi"]) / len(r["hi"]) - sum(r["lo"]) / len(r["lo"])) for r in res)
    delay = {}
    for g, r in enumerate(res):
        delay.update({c: v - offset[g] for c, v in r["code"].items()})
    return [delay[c] for c in range(256)], offset, drift, spread, prev


FIT_MEM = [255, 85, 0, 85, 255, 170, 0, 170]     # memory block of a nominal fit deck: REF codes after 255, after 0
FIT_MEM_ROLES = ["pre", "hi", "pre", "lo"] * 2
# memory where bit 7 changes state (DR-23): 128 after 64 and after 255, 192 after 63 and after 255
FIT_MEM7 = [64, 128, 255, 128, 63, 192, 255, 192]
FIT_MEM7_ROLES = ["pre", "m7x", "pre", "m7s"] * 2


def held_block():
    """(codes, roles) of the held-out block: the codes under 128, a code 255 not read, the rest."""
    lo = [c for c in HELD_CODES if c < 128]
    hi = [c for c in HELD_CODES if c >= 128]
    return lo + ([255] if hi else []) + hi, ["held"] * len(lo) + (["pre"] if hi else []) + ["held"] * len(hi)


def fit_deck(e, f_vco, toff, full=False, held=False):
    """The fit deck: WARM_FIT conversions of code 0, then (full: the memory blocks FIT_MEM and FIT_MEM7, with
    the DR-1 margin and fb's rise measured) FIT_CODES, then (held) the held-out block, at the finer step. Returns
    name, text, seq, roles."""
    mem = FIT_MEM + FIT_MEM7 if full else []
    hseq, hroles = held_block() if held else ([], [])
    seq = [0] * WARM_FIT + mem + FIT_CODES + hseq
    roles = (["warm"] * WARM_FIT + (FIT_MEM_ROLES + FIT_MEM7_ROLES if full else []) + ["fit"] * len(FIT_CODES)
             + hroles)
    name = f"fit_{f_vco / 1e6:.0f}"
    return name, deck(e, seq, name, f_vco, toff, tmax=TMAX_FIT, warm=WARM_FIT, margin255=full, rise=full), seq, roles


def solve(a, b):
    """Least squares a x = b (lists) by the normal equations and Gaussian elimination with pivoting."""
    n = len(a[0])
    m = [[sum(r[i] * r[j] for r in a) for j in range(n)] + [sum(r[i] * y for r, y in zip(a, b))] for i in range(n)]
    for i in range(n):
        k = max(range(i, n), key=lambda r: abs(m[r][i]))
        m[i], m[k] = m[k], m[i]
        if m[i][i] == 0:
            raise spicelib.BenchError("fit: singular normal equations")
        for r in range(n):
            if r != i:
                f = m[r][i] / m[i][i]
                m[r] = [x - f * y for x, y in zip(m[r], m[i])]
    return [m[i][n] / m[i][i] for i in range(n)]


def basis(c):
    x = c / 255
    return [1.0] + [float((c >> n) & 1) for n in range(8)] + [x * (1 - x), x * (1 - x) * (x - 0.5)]


def measured(m, name, seq, roles, role):
    """(code, delay) of the conversions of one role."""
    out = []
    for j in (j for j in range(len(seq)) if roles[j] == role):
        if f"tfb{j}" not in m or f"ta{j}" not in m:
            raise spicelib.BenchError(f"{name}: no fb edge for code {seq[j]} (conversion {j})")
        out.append((seq[j], m[f"tfb{j}"] - m[f"ta{j}"]))
    return out


def fit_curve(m, name, seq, roles):
    """The 256 delays of the fitted model and the fit's rms residual (s), from the fit deck's measures."""
    pts = measured(m, name, seq, roles, "fit")
    x = solve([basis(c) for c, _ in pts], [d for _, d in pts])
    res = [d - sum(p * q for p, q in zip(x, basis(c))) for c, d in pts]
    rms = math.sqrt(sum(r * r for r in res) / len(res))
    return [sum(p * q for p, q in zip(x, basis(c))) for c in range(256)], rms


def fit_check(m, name, seq, roles, d, lsb):
    """The held-out codes' residuals against the fitted curve d (DR-22): (max |r|, rms) in LSB of lsb, and the
    (code, delay) pairs."""
    pts = measured(m, name, seq, roles, "held")
    if not pts:
        raise spicelib.BenchError(f"{name}: no held-out code converted")
    res = [(c, (v - d[c]) / lsb) for c, v in pts]
    print("held-out residuals against the fit (LSB): " + ", ".join(f"{c}: {r:+.3f}" for c, r in res),
          file=sys.stderr)
    return max(abs(r) for _, r in res), math.sqrt(sum(r * r for _, r in res) / len(res)), pts


def inl_measured(d, pts):
    """The largest distance (LSB) of a measured code's own delay from the best straight line of the curve d."""
    line, slope = best_line(d)
    return max(abs(v - line(c)) for c, v in pts) / abs(slope)


def curve(e, folder, f_vco, dph=None):
    """The 256 delays (s) of the block at VCO frequency f_vco, the fitted curve: ck_vco falling edge that starts
    phase 1 to fb rising at vdd/2, div_rt at the phase dph against the ck_vco fall (None: the loop's, from the
    corner's committed characterisation). e is spicelib.env() of the caller's run; the deck goes into folder."""
    os.makedirs(folder, exist_ok=True)
    if dph is None:
        dph = loop_phase(e)
    name, text, seq, roles = fit_deck(e, f_vco, loop_toff(dph, f_vco))
    m = run_decks(folder, [(name, text)])[name]
    d, rms = fit_curve(m, name, seq, roles)
    print(f"dtc curve at {f_vco / 1e6:.1f} MHz: fitted to {len(FIT_CODES)} codes, rms residual "
          f"{rms * 1e12:.3f} ps", file=sys.stderr)
    return d


def window_deck(e, f_vco, dph):
    seq = [0] * 3 + WIN_CODES + WIN_ALONE
    return deck(e, seq, f"win_{f_vco / 1e6:.0f}", f_vco, loop_toff(dph, f_vco), lines=True), seq


def window_error(m, seq, f_vco):
    """Per bit t2 - t1 - T (s), after the 3 warm-up conversions: with all the others (t1 from code 255, t2 from
    code 0) and firing alone (t1 from code 2^n, t2 from code 255 - 2^n). Returns (with all, alone)."""
    T = 1.0 / f_vco

    def line(b, code):
        t = [m[f"th{b}_{j}"] - m[f"ta{j}"] for j in range(3, len(seq)) if seq[j] == code and f"th{b}_{j}" in m]
        if len(t) != seq[3:].count(code):
            raise spicelib.BenchError(f"window deck {f_vco / 1e6:.0f} MHz: bit {b} line crossing missing (code "
                                      f"{code})")
        return sum(t) / len(t)

    err, alone = {}, {}
    for b in BITS[:8]:
        err[b] = line(b, 0) - line(b, 255) - T
        alone[b] = line(b, 255 - (1 << b)) - line(b, 1 << b) - T
    return err, alone


def best_line(d):
    """The least-squares straight line through the 256 delays d: (the line as a function of the code, its
    slope)."""
    n = len(d)
    xm = (n - 1) / 2
    ym = sum(d) / n
    slope = sum((c - xm) * (d[c] - ym) for c in range(n)) / sum((c - xm) ** 2 for c in range(n))
    return (lambda c: ym + slope * (c - xm)), slope


def linearity(d):
    """Best straight line through the 256 delays: (inl, dnl, lsb) with inl and dnl in measured LSB."""
    n = 256
    line, slope = best_line(d)
    lsb = abs(slope)
    if lsb == 0:
        spicelib.fail("delay does not depend on the code")
    inl = max(abs(d[c] - line(c)) for c in range(n)) / lsb
    dnl = max(abs(abs(d[c + 1] - d[c]) / lsb - 1) for c in range(n - 1))
    return inl, dnl, lsb


def main():
    e = spicelib.env()
    folder = e["dir"]
    T = 1.0 / F_VCO
    sample = bool(e["seed"])
    # all 256 codes only with DTC_WHOLE=1 (make dtc-whole, outside CI: about 16 minutes on four runs at once at
    # ss, past the bench's CI budget), the fitted curve checked against them; in CI the fit at its finer step
    # (docs/notes/75, 76)
    whole = not sample and os.environ.get("DTC_WHOLE") == "1"
    try:
        dph = loop_phase(e)
    except spicelib.BenchError as err:
        spicelib.fail(str(err))
    print(f"div_rt at the loop's phase: {dph * 1e12:+.1f} ps from the ck_vco fall (tests/cases/{e['corner']})",
          file=sys.stderr)
    fname, ftext, fseq, froles = fit_deck(e, F_VCO, loop_toff(dph, F_VCO), full=not sample, held=True)
    if sample:
        try:
            m = run_decks(folder, [(fname, ftext)])[fname]
            d, rms = fit_curve(m, fname, fseq, froles)
            read_delays(m, fname, fseq, froles, full=False)   # its start check on every conversion (check_t1)
            inl_c, dnl, lsb = linearity(d)
            fc_max, fc_rms, hpts = fit_check(m, fname, fseq, froles, d, lsb)
            inl_m = inl_measured(d, measured(m, fname, fseq, froles, "fit") + hpts)
        except spicelib.BenchError as err:
            spicelib.fail(str(err))
        write_delays(folder, d)
        if fit_stands(fc_max, fc_rms):
            spicelib.figure("inl_lsb", max(inl_c, inl_m))
        spicelib.figure("dnl_lsb", dnl)
        spicelib.figure("lsb_ps", lsb * 1e12)
        spicelib.figure("gain_error_pct", (lsb / (T / 256) - 1) * 100)
        spicelib.figure("inl_fit_lsb", inl_c)
        spicelib.figure("inl_codes_lsb", inl_m)
        spicelib.figure("fit_rms_lsb", rms / (T / 256))
        spicelib.figure("fit_check_lsb", fc_max)
        spicelib.figure("fit_check_rms_lsb", fc_rms)
        return
    wins = {f: window_deck(e, f, dph) for f in (2.39e9, 2.49e9)}
    extra = [(f"win_{f / 1e6:.0f}", wins[f][0]) for f in wins] + [(fname, ftext)]
    try:
        if whole:
            res, ms = run_curve(e, folder, F_VCO, loop_toff(dph, F_VCO), extra=extra, sample=False)
        else:
            out = run_decks(folder, extra, NPAR_CI)
            res, ms = [], [out[n] for n, _ in extra]
        werr = {f: window_error(m, wins[f][1], f) for f, m in zip(wins, ms)}
        dfit, rms = fit_curve(ms[-1], fname, fseq, froles)
        fr = read_delays(ms[-1], fname, fseq, froles, full=True)
        ifit = linearity(dfit)
        fc_max, fc_rms, hpts = fit_check(ms[-1], fname, fseq, froles, dfit, ifit[2])
        mpts = measured(ms[-1], fname, fseq, froles, "fit") + hpts
        idd, iin = spicelib.need(ms[-1], "idd", "iin")
    except spicelib.BenchError as err:
        spicelib.fail(str(err))
    for f, (w, wa) in werr.items():
        print(f"window error at {f / 1e9:.2f} GHz per bit, with all the others (ps): "
              + " ".join(f"{b}:{w[b] * 1e12:+.2f}" for b in w), file=sys.stderr)
        print(f"window error at {f / 1e9:.2f} GHz per bit, firing alone (ps): "
              + " ".join(f"{b}:{wa[b] * 1e12:+.2f}" for b in wa), file=sys.stderr)
    print(f"fitted curve ({len(FIT_CODES)} codes at {TMAX_FIT}): inl {ifit[0]:.3f} LSB, lsb {ifit[2] * 1e12:.4f} ps, "
          f"rms residual {rms * 1e12:.3f} ps", file=sys.stderr)
    # memory from the fit deck's block: a REF code after 255 against after 0
    fmem = {c: (fr["hi"][k] - fr["lo"][k]) for k, c in enumerate((85, 170))}
    print("memory in the fit deck, a REF code after 255 minus after 0 (ps): "
          + ", ".join(f"{c}: {v * 1e12:+.3f}" for c, v in fmem.items()), file=sys.stderr)
    fmem7 = {c: fr["m7x"][k] - fr["m7s"][k] for k, c in enumerate((128, 192))}
    print("memory where bit 7 changes, 128 after 64 and 192 after 63, minus each after 255 (ps): "
          + ", ".join(f"{c}: {v * 1e12:+.3f}" for c, v in fmem7.items()), file=sys.stderr)
    memory = max(abs(v) for v in list(fmem.values()) + list(fmem7.values()))
    margins, rises, power = list(fr["margin"]), list(fr["rise"]), [e["vdd"] * (-idd + iin)]
    if whole:
        d, offset, drift, spread, prev = align(res, T)
        with open(os.path.join(folder, "refs.csv"), "w") as f:
            f.write("code," + ",".join(f"deck{g}_{p}_s" for g in range(len(res)) for p in ("ref0", "ref1")) + "\n")
            for c in REF:
                f.write(f"{c}," + ",".join(f"{res[g][p][c]:.6e}" for g in range(len(res)) for p in ("ref0", "ref1"))
                        + "\n")
        print("deck offsets to deck 0: " + ", ".join(f"{x * 1e12:.3f}" for x in offset) + " ps; REF spread after "
              f"alignment {spread * 1e12:.3f} ps; drift through the decks " + ", ".join(f"{x * 1e12:.3f}" for x in drift)
              + " ps", file=sys.stderr)
        print("memory, a REF code after 255 minus after 0 (ps): " + ", ".join(
            f"{REF[g]}: {(sum(r['hi']) - sum(r['lo'])) / len(r['hi']) * 1e12:+.3f}" for g, r in enumerate(res)),
            file=sys.stderr)
        memory = max(memory, prev, spread)
        margins += [x for r in res for x in r["margin"]]
        rises += [x for r in res for x in r["rise"]]
        power = [r["power"] for r in res]
        print(f"whole curve less fitted: rms "
              f"{math.sqrt(sum((a - b) ** 2 for a, b in zip(d, dfit)) / 256) / (T / 256):.3f} LSB", file=sys.stderr)
    else:
        d = dfit
        print("INL from the fitted curve (this corner runs no 256-code decks)", file=sys.stderr)
    inl, dnl, lsb = linearity(d)
    inl_m = inl_measured(d, mpts)
    if whole:
        inl_fm = inl_measured(dfit, mpts)
        print(f"INL of the 256 codes {inl:.3f} LSB; of the fitted curve {ifit[0]:.3f}, of its measured codes "
              f"{inl_fm:.3f}: the reported INL in a CI run is the larger {max(ifit[0], inl_fm):.3f}", file=sys.stderr)
    write_delays(folder, d)
    memory /= T / 256
    if memory > DECK_TOL:
        print(f"the block has memory: {memory:.2f} LSB beyond {DECK_TOL} LSB", file=sys.stderr)
    if not margins:
        spicelib.fail("no conversion of code 255 gave a DR-1 margin")
    if whole or fit_stands(fc_max, fc_rms):
        spicelib.figure("inl_lsb", max(inl, inl_m))
    spicelib.figure("dnl_lsb", dnl)
    spicelib.figure("lsb_ps", lsb * 1e12)
    spicelib.figure("gain_error_pct", (lsb / (T / 256) - 1) * 100)
    spicelib.figure("inl_fit_lsb", ifit[0])
    spicelib.figure("inl_codes_lsb", inl_m)
    spicelib.figure("fit_check_lsb", fc_max)
    spicelib.figure("fit_check_rms_lsb", fc_rms)
    spicelib.figure("fit_rms_lsb", rms / (T / 256))
    spicelib.figure("t_over_256_ps", T / 256 * 1e12)
    spicelib.figure("d0_ns", d[0] * 1e9)
    spicelib.figure("margin_255_mv", min(margins) * 1e3)
    spicelib.figure("power_mw", sum(power) / len(power) * 1e3)
    spicelib.figure("memory_lsb", memory)
    spicelib.figure("fb_rise_ps", max(rises) * 1e12)
    for f in (2.39e9, 2.49e9):
        w, wa = werr[f]
        worst = max(list(w.values()) + list(wa.values()), key=abs)
        spicelib.figure(f"window_error_{f / 1e7:.0f}_ps", worst * 1e12)
        # bit 7 against the bits' mean, the worse of with all and alone (the issue's target: within 0.3 ps)
        b7 = max((x[7] - sum(x.values()) / 8 for x in (w, wa)), key=abs)
        spicelib.figure(f"window_b7_mean_{f / 1e7:.0f}_ps", b7 * 1e12)


def fit_stands(fc_max, fc_rms):
    """Whether the fitted curve stands for the 256 codes (DR-22): the held-out codes within FIT_CHECK_RMS and
    FIT_CHECK_MAX. Where it does not, the run gives no INL (inl_lsb is not printed, so the row dtc_inl fails for
    that run, never reads a value from an unchecked fit); its other figures, which do not rest on the fit, stand."""
    if fc_rms > FIT_CHECK_RMS or fc_max > FIT_CHECK_MAX:
        print(f"the held-out codes leave the fitted curve: {fc_rms:.3f} LSB rms (at most {FIT_CHECK_RMS}), "
              f"{fc_max:.3f} LSB at most (at most {FIT_CHECK_MAX}); the fit does not stand for the 256 codes: no "
              "inl_lsb from this run", file=sys.stderr)
        return False
    return True


def write_delays(folder, d):
    with open(os.path.join(folder, "delay.csv"), "w") as f:
        f.write("code,delay_s\n" + "".join(f"{c},{d[c]:.6e}\n" for c in range(256)))


if __name__ == "__main__":
    main()
