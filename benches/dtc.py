"""dtc bench: delay of the DTC for all 256 codes, its linearity, memory, window error and DR-1 margin.

Stimulus (CMOS levels from {vdd}; the DTC's iref from the bias block, as in the loop):
  div_rt   one VCO period wide, TOFF after a ck_vco rising edge, every NDIV VCO periods (the retime pulse).
  ck_vco   gated as the settle run's behavioural oscillator gives it (DR-17): edges start with the rising edge
           at the divider edge and stop at the first low half after fb has risen plus MARGIN; between
           conversions ck_vco stays low. A latch of ideal switches does the gating (set before each divider
           edge, cleared by fb delayed MARGIN); its clock source has edges only in each conversion's window of
           NDIV - 2 periods, so no free-running source sets the time step between conversions.
  e7..e0   sampled E_AFTER after fb rises (the accumulator is clocked by fb) from the next code, held to the
           next fb: E changes while the block clears and is used only by the next conversion.
Delay of a conversion = fb rising (vdd/2) minus the ck_vco falling edge that starts phase 1. The block arms on
div_rt, its sync latch S0 takes the first falling edge (t0), and phase 1 runs from the second falling edge
after div_rt (t1) to the third (t2): with div_rt inside a high half that is td + 1.5 T.

Decks. The 256 codes run in two decks, even and odd codes, each in its own fixed shuffled order, after WARM
conversions. Each deck starts with a memory block, every REF code converted right after 255 and right after 0,
and ends with the REF codes once more. The REF codes align the odd deck to the even one (both passes
averaged); their change from the first pass to the last is the drift of the block's bias through the deck
(stderr). Two short decks at 2.39 and 2.49 GHz convert codes 0 and 255 in turn and time each bit's lines.
At most three ngspice runs at once: the two code decks, and the window decks one after the other.

Figures:
  inl_lsb, dnl_lsb   largest |delay - best line| and |step/LSB - 1| over the 256 codes, in measured LSB
  lsb_ps             slope of the best line (sign removed);  t_over_256_ps  T/256 of the clock used
  gain_error_pct     lsb_ps / (T/256) - 1, in %
  d0_ns              delay at E = 0
  margin_255_mv      comparator threshold minus the ramp at the end of phase 1 for E = 255. The threshold is
                     the ramp voltage where the first comparator stage (c1 out) falls through vdd/2; the end of
                     phase 1 is where the extra LSB cell's two steering lines cross at t2. Smallest over every
                     conversion of code 255.
  power_mw           mean supply power of the block (its vdd and the 20 uA it draws through iref)
  memory_lsb         memory of the previous code: largest |D(c after 255) - D(c after 0)| over the REF codes
                     and both decks, or the decks' disagreement on a REF code after alignment if larger; in
                     LSB of T/256
  window_error_239_ps, window_error_249_ps
                     t2 - t1 - T at 2.39 and 2.49 GHz: for each bit, t1 and t2 are the times where its two
                     steering lines (gr falling, gd rising) cross each other, which is where the cell pair hands
                     its current over from the dump to the ramp; t1 from conversions of code 255 (the bit turns
                     on at t1), t2 from conversions of code 0 (at t2), both measured from the conversion's first
                     phase-1 edge. The figure is the bit with the largest |error|, signed; every bit goes to stderr.
curve(e, folder, f_vco) gives the 256 delays at another VCO frequency with the same decks and definition.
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
NDIV = 14          # VCO periods between divider edges: D0 + reset settle inside them at ss
TOFF = 60e-12      # div_rt after its ck_vco rising edge
TEDGE = 30e-12     # 10-90 % edges of the stimulus
MARGIN = 0.5e-9    # ck_vco keeps running this long after fb
E_AFTER = 0.3e-9   # E changes this long after fb
WARM = 16          # conversions before the first measured one (the bias settles in ~50 ns)
REF = [0, 85, 170, 255]
DECK_TOL = 2.0     # LSB of memory beyond which stderr says so
TMAX = "10p"       # largest time step: the comparator's slope needs it for 0.1 LSB repeatability
WIN_CODES = [0, 255] * 3
BITS = list(range(8)) + ["x"]


def codes_order():
    """Even and odd codes, each shuffled with a fixed seed."""
    decks = []
    for g in (0, 1):
        codes = list(range(g, 256, 2))
        random.Random(20261220 + g).shuffle(codes)
        decks.append(codes)
    return decks


def sequence(codes):
    """Warm-up; the memory block (each REF code after 255 and after 0); the codes; the REF codes again."""
    mem, mroles = [], []
    for c in REF:
        mem += [255, c, 0, c]
        mroles += ["pre", ("hi", c), "pre", ("lo", c)]
    seq = [REF[0]] * WARM + mem + list(codes) + REF
    roles = ["warm"] * WARM + mroles + ["code"] * len(codes) + ["ref1"] * len(REF)
    return seq, roles


def deck(e, seq, name, f_vco, lines=False, margin255=False):
    """One deck converting the codes of seq in turn at VCO frequency f_vco."""
    T = 1.0 / f_vco
    P = NDIV * T
    t0 = 4 * T
    n = len(seq)
    K = NDIV - 2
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
        td = t0 + k * P
        pts += [f"{td + TOFF - TEDGE / 2:.6e} 0", f"{td + TOFF + TEDGE / 2:.6e} {{vdd}}",
                f"{td + TOFF + T - TEDGE / 2:.6e} {{vdd}}", f"{td + TOFF + T + TEDGE / 2:.6e} 0"]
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
    A("Cfb fb 0 5f  $ PFD input and wire")
    A(".ic v(cr)=0 v(crd)=0 v(cre)=0 v(g)=0")
    tstart = t0 + WARM * P if not lines else t0
    tstop = t0 + n * P
    A(".control")
    A("option method=trap reltol=1e-3")
    A(f"tran 2p {tstop:.6e} 0 {TMAX}")
    for j in range(n):
        td = t0 + j * P
        a = td + 1.5 * T
        A(f"meas tran tfb{j} when v(fb)='vdd/2' rise=1 from={td:.6e} to={td + P - T:.6e}")
        A(f"echo \"ta{j} = {a:.9e}\"")
        if lines:
            for b in BITS:
                A(f"meas tran th{b}_{j} when v(xd.gr{b})=v(xd.gd{b}) cross=1 from={td:.6e} to={td + P - T:.6e}")
        if margin255 and seq[j] == 255:
            A(f"meas tran te{j} when v(xd.grx)=v(xd.gdx) cross=1 from={a + T / 2:.6e} to={a + 2 * T:.6e}")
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
    p = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=envv)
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


def read_delays(m, name, seq, roles):
    out = {"code": {}, "ref1": {}, "hi": {}, "lo": {}, "margin": []}
    for j in range(WARM, len(seq)):
        if f"tfb{j}" not in m or f"ta{j}" not in m:
            raise spicelib.BenchError(f"{name}: no fb edge for code {seq[j]} (conversion {j})")
        d = m[f"tfb{j}"] - m[f"ta{j}"]
        if isinstance(roles[j], tuple):
            out[roles[j][0]][seq[j]] = d
        elif roles[j] in ("code", "ref1"):
            out[roles[j]][seq[j]] = d
        if seq[j] == 255:
            if f"vb{j}" not in m or f"vth{j}" not in m:
                raise spicelib.BenchError(f"{name}: no DR-1 margin for code 255 (conversion {j})")
            out["margin"].append(m[f"vth{j}"] - m[f"vb{j}"])
    return out


def run_curve(e, folder, f_vco, extra=()):
    """Run the two code decks (and any extra decks, in parallel); return the per-deck results and extras."""
    groups = codes_order()
    jobs = []
    for g, codes in enumerate(groups):
        seq, roles = sequence(codes)
        name = f"dtc_{g}_{f_vco / 1e6:.0f}"
        jobs.append((start(e, folder, name, deck(e, seq, name, f_vco, margin255=True)), seq, roles))
    extras = []
    for name, text in extra:          # one after another in a third slot: three ngspice runs at most
        extras.append(finish(folder, start(e, folder, name, text)))
    res = []
    for job, seq, roles in jobs:
        m = finish(folder, job)
        r = read_delays(m, job[0], seq, roles)
        idd, iin = spicelib.need(m, "idd", "iin")
        r["power"] = e["vdd"] * (-idd + iin)
        res.append(r)
    return res, extras


def align(res, T):
    """Delays of all 256 codes with the odd deck aligned to the even one on the REF codes.
    memory (LSB): a REF code after 255 against after 0 (adjacent conversions), and the decks' disagreement on
    the REF codes after alignment. drift: a REF code's change from the memory block to the end of its deck."""
    early = [{c: (r["hi"][c] + r["lo"][c]) / 2 for c in REF} for r in res]
    refd = {c: [(early[g][c] + res[g]["ref1"][c]) / 2 for g in (0, 1)] for c in REF}
    offset = sum(refd[c][1] - refd[c][0] for c in REF) / len(REF)
    spread = max(abs(refd[c][1] - refd[c][0] - offset) for c in REF)
    prev = max(abs(r["hi"][c] - r["lo"][c]) for r in res for c in REF)
    drift = [max(abs(r["ref1"][c] - early[g][c]) for c in REF) for g, r in enumerate(res)]
    delay = dict(res[0]["code"])
    delay.update({c: v - offset for c, v in res[1]["code"].items()})
    return [delay[c] for c in range(256)], max(prev, spread) / (T / 256), offset, drift, spread, prev


def curve(e, folder, f_vco):
    """The 256 delays (s) of the block at VCO frequency f_vco: ck_vco falling edge that starts phase 1 to fb
    rising at vdd/2. e is spicelib.env() of the caller's run; decks go into folder."""
    os.makedirs(folder, exist_ok=True)
    res, _ = run_curve(e, folder, f_vco)
    return align(res, 1.0 / f_vco)[0]


def window_deck(e, f_vco):
    seq = [0] * 3 + WIN_CODES
    return deck(e, seq, f"win_{f_vco / 1e6:.0f}", f_vco, lines=True), seq


def window_error(m, seq, f_vco):
    """Per bit t2 - t1 - T (s), t1 from code 255, t2 from code 0, after the 3 warm-up conversions."""
    T = 1.0 / f_vco
    err = {}
    for b in BITS[:8]:
        t1 = [m[f"th{b}_{j}"] - m[f"ta{j}"] for j in range(3, len(seq)) if seq[j] == 255 and f"th{b}_{j}" in m]
        t2 = [m[f"th{b}_{j}"] - m[f"ta{j}"] for j in range(3, len(seq)) if seq[j] == 0 and f"th{b}_{j}" in m]
        if len(t1) != seq[3:].count(255) or len(t2) != seq[3:].count(0):
            raise spicelib.BenchError(f"window deck {f_vco / 1e6:.0f} MHz: bit {b} line crossing missing")
        err[b] = sum(t2) / len(t2) - sum(t1) / len(t1) - T
    return err


def main():
    e = spicelib.env()
    folder = e["dir"]
    T = 1.0 / F_VCO
    wins = {f: window_deck(e, f) for f in (2.39e9, 2.49e9)}
    try:
        res, ms = run_curve(e, folder, F_VCO, extra=[(f"win_{f / 1e6:.0f}", wins[f][0]) for f in wins])
        werr = {f: window_error(m, wins[f][1], f) for f, m in zip(wins, ms)}
    except spicelib.BenchError as err:
        spicelib.fail(str(err))
    d, memory, offset, drift, spread, prev = align(res, T)
    with open(os.path.join(folder, "refs.csv"), "w") as f:
        f.write("code," + ",".join(f"deck{g}_{p}_s" for g in (0, 1) for p in ("hi", "lo", "ref1")) + "\n")
        for c in REF:
            f.write(f"{c}," + ",".join(f"{res[g][p][c]:.6e}" for g in (0, 1) for p in ("hi", "lo", "ref1")) + "\n")
    print(f"memory: a REF code after 255 against after 0 up to {prev * 1e12:.3f} ps; deck offset (odd - even) "
          f"{offset * 1e12:.3f} ps, REF spread after alignment {spread * 1e12:.3f} ps; drift through the decks "
          + ", ".join(f"{x * 1e12:.3f} ps" for x in drift), file=sys.stderr)
    if memory > DECK_TOL:
        print(f"the block has memory: {memory:.2f} LSB beyond {DECK_TOL} LSB; see refs.csv", file=sys.stderr)
    for f, w in werr.items():
        print(f"window error at {f / 1e9:.2f} GHz per bit (ps): "
              + " ".join(f"{b}:{w[b] * 1e12:+.2f}" for b in w), file=sys.stderr)
    n = 256
    xm = (n - 1) / 2
    ym = sum(d) / n
    slope = sum((c - xm) * (d[c] - ym) for c in range(n)) / sum((c - xm) ** 2 for c in range(n))
    lsb = abs(slope)
    if lsb == 0:
        spicelib.fail("delay does not depend on the code")
    inl = max(abs(d[c] - (ym + slope * (c - xm))) for c in range(n)) / lsb
    dnl = max(abs(abs(d[c + 1] - d[c]) / lsb - 1) for c in range(n - 1))
    with open(os.path.join(folder, "delay.csv"), "w") as f:
        f.write("code,delay_s\n" + "".join(f"{c},{d[c]:.6e}\n" for c in range(n)))
    margins = res[0]["margin"] + res[1]["margin"]
    if not margins:
        spicelib.fail("no conversion of code 255 gave a DR-1 margin")
    spicelib.figure("inl_lsb", inl)
    spicelib.figure("dnl_lsb", dnl)
    spicelib.figure("lsb_ps", lsb * 1e12)
    spicelib.figure("t_over_256_ps", T / 256 * 1e12)
    spicelib.figure("gain_error_pct", (lsb / (T / 256) - 1) * 100)
    spicelib.figure("d0_ns", d[0] * 1e9)
    spicelib.figure("margin_255_mv", min(margins) * 1e3)
    spicelib.figure("power_mw", sum(r["power"] for r in res) / len(res) * 1e3)
    spicelib.figure("memory_lsb", memory)
    for f in (2.39e9, 2.49e9):
        w = werr[f]
        worst = max(w.values(), key=abs)
        spicelib.figure(f"window_error_{f / 1e7:.0f}_ps", worst * 1e12)


if __name__ == "__main__":
    main()
