"""characterise: the corner's blocks measured for the C++ loop model and the loop's settle run.

Writes a folder of plain text files in the format of the coordination sheet ("Characterisation files"): each
starts with `# mango-synth characterisation, corner C, <run>`. Three entry points, all under signoff's corner
($SIGNOFF_HEADER, $SIGNOFF_NETLIST), at most PARALLEL ngspice runs at once, one thread each:

  full(e, folder)                   everything the model reads (vco.csv 16 bands, cp.csv 32 codes, cp_hold.csv,
                                    dtc.csv, scalars.txt); budget 12 minutes a corner
  for_settle(e, folder, channel)    the channel's band and its tuning curve, Kvco there, the divider path's
                                    delays and edges, the carry latency (vco.csv of one band, scalars.txt);
                                    a few minutes
  for_spur(e, folder)               what a seeded frac_spur run reads: dtc.csv under the sample's mismatch, the band
                                    at 2400.39 MHz, the pump at its code, the filter; about 5 minutes

The runs (decks of the block benches where those exist, imported; the rest written here):
  vco_bB_x oscillator, coil, both cmlbuf loads (benches/vco.py's common/loads/bits and its vtune network) and
           the tank's two 10 fF wire loads of blocks/mango.sp, one run for each band and level of VT_LEVELS,
           held from the DC point (a staircase lags by up to 2 MHz: docs/notes/48); f from the rising zero
           crossings of ta-tb over 7.5-12 ns (vco.crossings), the swing from their peaks.
  bandmid  the same run at 0.5 VDD: a bisection over the binary bank finds the band whose mid-window
           frequency is nearest the channel (for_settle, for_spur).
  cvar     benches/pfdcp.py's AC deck (1 MHz, tank at rest) at five levels over the tuning window 0.25-0.75
           VDD on the channel's band: vco_cvar_f is their mean.
  cp       bias + cp, DC, vctrl held by a source, every code: i_up with up steered to vctrl (the servo does
           not set the up source); i_dn in the idle state, where the servo has trimmed the sink and the
           buffer holds dmy at vctrl, read as the dummy down switch's drain current. The servo's
           balance is thus in i_dn; the switching charge is not (pfdcp's cp_mismatch_pct measures that).
  hold     benches/pfdcp.py's hold deck: each hold code's tap and source resistance.
  lf       each element of the lf cell as the netlist has it, alone at the corner: rppd by 20 mV DC across it,
           cap_cmim by AC at 1 MHz (0.5 VDD bias).
  pfd      benches/pfdcp.py's spur deck, shortened to PFD_PERIODS: up and dn widths with ref and fb together.
  divpath  the divider path of blocks/mango.sp: bias block, an ideal tank sine at the channel with the measured
           swing, cmlbuf, mmd (p held at Nint - 16), retime, the two cml2cmos, mango.sp's wire loads and the
           DTC's input gates as capacitors. div_rt and ck_vco both follow the FALLING zero crossing of ta-tb
           (the retime latch is transparent while ckn is high; cml2cmos is non-inverting): each delay is
           taken from the falling crossing before the edge and written from the rising crossing half a
           period before that one (the sheet's reference), so div_delay_s = T/2 + d.
  mmd      carry latency: benches/mmd.py's switched deck (its chain model and deck), the first long cycle.
  dtc      benches/dtc.py's curve(e, folder, f_vco): the fitted curve (bit weights and the ramp's bow fitted to
           20 codes at a 5 ps step, one run; the dtc bench compares it with all 256 codes at every corner).
Costs measured at tt on two processes (signoff sim of a temporary bench, 2026-12-20): full 333 s (ss 288 s,
ff 360 s), for_settle 81 s, for_spur 190 s (ss with a sample's mismatch: 235 s, scratch driver).
Standalone (a temporary [[bench]] under signoff): python3 benches/characterise.py full|settle|spur
[--channel MHZ] [--parallel N] writes $SIGNOFF_DIR/char and prints a few figures and the elapsed time.
"""
import concurrent.futures as cf
import datetime
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402
import vco  # noqa: E402
import pfdcp  # noqa: E402
import mmd  # noqa: E402
import dtc  # noqa: E402

PARALLEL = 2                   # ngspice processes at once (the model bench's share)
F_REF = 100e6
ICP_CODE = 5                   # the pump code of the filter's design (blocks/lf.sp)
VT_LEVELS = [0.15, 0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85]   # x VDD, vco.csv
WINDOW = (0.25, 0.75)          # the tuning window, x VDD (vco_cvar_f is its mean)
CP_LEVELS = [0.15 + 0.05 * k for k in range(15)]             # x VDD, cp.csv
CH_FULL_MHZ = 2441.7           # full(): the divider path is measured at the loop's channel
CH_SPUR_MHZ = 2400.39          # frac_spur's channel
PFD_PERIODS = 12               # reference periods of the PFD run (the pulse is read on the tenth)
T_LEVEL, T_MEAS0 = 12e-9, 7.5e-9    # one vtune level: start-up, then 7.5-12 ns measured (vco.py's first level)
TSTEP = vco.TSTEP
CW = 10e-15                    # wire load between blocks, as blocks/mango.sp
C_DTC_CK = 12e-15              # DTC gates on ck_vco: XMg2 6 um + XMg3 2 um at 0.13 um, about 1.5 fF/um
C_DTC_DIV = 4e-15              # DTC gates on div_rt: XMa1 0.5 um + XMa3 2 um
DIV_EDGES = 5                  # divider edges measured in the divpath run


# ---------------------------------------------------------------- plumbing

def run_line(e, what):
    """The first line of every file: corner, command, commit, date (and the sample's seed)."""
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spicelib.ROOT, capture_output=True,
                             text=True).stdout.strip() or "unknown"
        dirty = [ln[3:] for ln in subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                                 cwd=spicelib.ROOT, capture_output=True, text=True).stdout.splitlines()]
    except OSError:
        rev, dirty = "unknown", []
    local = f" (uncommitted changes to {' '.join(dirty)})" if dirty else ""
    seed = f", seed {e['seed']}" if e.get("seed") else ""
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return (f"# mango-synth characterisation, corner {e['corner']}, python3 {' '.join(sys.argv)} "
            f"(characterise.{what}), commit {rev}{local}, {when}{seed}\n")


# The block files a characterisation is measured on: every folder names their content (BLOCKS_FILE), and a run
# that reads a committed folder (tests/cases/) on other blocks fails (check_blocks).
CHAR_BLOCKS = ("bias", "pfd", "cp", "lf", "vco", "coil", "cmlbuf", "div23", "retime", "cml2cmos", "mmd", "dtc")
BLOCKS_FILE = "blocks.sha256"


def block_hashes():
    return {b: hashlib.sha256(open(os.path.join(spicelib.ROOT, "blocks", f"{b}.sp"), "rb").read()).hexdigest()
            for b in CHAR_BLOCKS}


def write_blocks(folder, first):
    """BLOCKS_FILE: the sha256 of each block file the folder was measured on (sha256sum's form)."""
    with open(os.path.join(folder, BLOCKS_FILE), "w") as f:
        f.write(first + "".join(f"{h}  blocks/{b}.sp\n" for b, h in block_hashes().items()))


def check_blocks(folder, remeasured=()):
    """Fail where the folder was measured on block files other than blocks/ holds now (the blocks a run
    re-measures itself excepted)."""
    path = os.path.join(folder, BLOCKS_FILE)
    if not os.path.isfile(path):
        raise spicelib.BenchError(f"{path} is missing: the characterisation does not name the blocks it was "
                                  "measured on")
    had = {}
    for line in open(path):
        m = re.match(r"([0-9a-f]{64})  blocks/(\w+)\.sp$", line.strip())
        if m:
            had[m.group(2)] = m.group(1)
    now = block_hashes()
    stale = [b for b in CHAR_BLOCKS if b not in remeasured and had.get(b) != now[b]]
    if stale:
        raise spicelib.BenchError(f"{folder} was measured on other block files than blocks/ holds now ("
                                  + ", ".join(f"{b}.sp" for b in stale) + "): regenerate it (tests/cases/README.md)")


def write(folder, name, first, header, rows):
    with open(os.path.join(folder, name), "w") as f:
        f.write(first + (header + "\n" if header else "") + "".join(r + "\n" for r in rows))


def run_in(e, folder, name, deck):
    sub = os.path.join(folder, "runs", name)
    os.makedirs(sub, exist_ok=True)
    return sub, spicelib.run(sub, name, deck)


def sub_env(e, folder, name):
    """e with its own run folder, for the benches' functions that write into e['dir']."""
    d = os.path.join(folder, "runs", name)
    os.makedirs(d, exist_ok=True)
    return dict(e, dir=d)


def bits_sources(value, width, name, vdd_expr="{vdd}"):
    return "".join(f"V{name}{i} {name}{i} 0 {vdd_expr if (value >> i) & 1 else 0}\n" for i in range(width))


# ---------------------------------------------------------------- oscillator

def vco_deck(e, band, x):
    """benches/vco.py's oscillator deck (common, loads, bits, vtune network, kick, step) at one vtune level
    held from the DC point, with the tank's wire loads of blocks/mango.sp."""
    drawn = vco.cmlbuf_drawn(e["netlist"])
    return (f"* characterise: vco band {band}, vtune {x:g} VDD\n" + vco.common(e, drawn) +
            "Xcoil ta tb vdd coil\nXvco vtune b3 b2 b1 b0 ta tb vdd 0 vco\n" + vco.loads(drawn) +
            f"* the tank's wire loads as in blocks/mango.sp\ncw_ta ta 0 {CW:g}\ncw_tb tb 0 {CW:g}\n"
            f"Vtune vt0 0 {{{x:g}*vdd}}\nRvt vt0 vtune 100\nCvt vtune 0 2p\n" + vco.bits(band) +
            "Ik ta tb PULSE(0 1m 0.1n 50p 50p 100p 1)\n"
            ".options method=trap\n"
            f".tran {TSTEP:.4g} {T_LEVEL:.6g} 0 {TSTEP:.4g}\n"
            ".control\nrun\nwrdata tank.dat v(ta)-v(tb)\n.endc\n.end\n")


def vco_point(e, folder, band, x):
    """(vtune V, f Hz, swing a side V) of one band at one level: a run of its own that starts from the DC
    point. A staircase of 6 ns levels lags the static curve by up to 2 MHz (the second varactor pair's gates
    settle through about 36 ns after a vtune step: docs/notes/48)."""
    sub, _ = run_in(e, folder, f"vco_b{band:02d}_{round(100 * x):02d}", vco_deck(e, band, x))
    t, vd = spicelib.read_wrdata(os.path.join(sub, "tank.dat"))
    xs = vco.crossings(t, vd, T_MEAS0, T_LEVEL)
    if len(xs) < 6:
        raise spicelib.BenchError(f"band {band} at {x} VDD: {len(xs)} crossings, no steady oscillation")
    seg = [j for j in range(len(t)) if T_MEAS0 <= t[j]]
    amp = (max(vd[j] for j in seg) - min(vd[j] for j in seg)) / 4        # a side: half of ta-tb's peak
    return x * e["vdd"], (len(xs) - 1) / (xs[-1] - xs[0]), amp


def vco_curve(e, folder, band, pool=None):
    """The band's points at VT_LEVELS, [(vtune V, f Hz, swing V)], over the pool's slots if one is given."""
    if pool is None:
        return [vco_point(e, folder, band, x) for x in VT_LEVELS]
    return [f.result() for f in [pool.submit(vco_point, e, folder, band, x) for x in VT_LEVELS]]


def cvar_window(e, folder, band):
    """Varactor capacitance at vtune (F), mean of pfdcp's AC deck (1 MHz, tank at rest) over the window."""
    fracs = [WINDOW[0] + k * (WINDOW[1] - WINDOW[0]) / 4 for k in range(5)]
    _, out = run_in(e, folder, "cvar", pfdcp.cvar_deck(e, band, fracs))
    vals = spicelib.need(spicelib.measures(out), *[f"cvar{i}" for i in range(len(fracs))])
    return sum(vals) / len(vals)


def nearest_band(e, folder, target_hz):
    """Band whose 0.5 VDD frequency is nearest the target: bisection over the binary bank (f rises with the
    code), then the nearer of the two bands around the target. One run at a time (each decides the next)."""
    mids = {}

    def mid(b):
        if b not in mids:
            mids[b] = vco_point(e, folder, b, 0.5)[1]
        return mids[b]
    lo, hi = 0, 15
    if mid(lo) >= target_hz:
        return lo, mids
    if mid(hi) <= target_hz:
        return hi, mids
    while hi - lo > 1:
        m = (lo + hi) // 2
        if mid(m) < target_hz:
            lo = m
        else:
            hi = m
    return min((lo, hi), key=lambda b: abs(mid(b) - target_hz)), mids


def on_curve(pts, f_hz):
    """vtune (V) where the piecewise-linear curve meets f, and the slope there (Hz/V) from a parabola through
    the three points nearest it; None if the curve does not reach f."""
    for (v0, f0, _), (v1, f1, _) in zip(pts, pts[1:]):
        if f0 <= f_hz <= f1:
            v = v0 + (f_hz - f0) * (v1 - v0) / (f1 - f0)
            (xa, ya, _), (xb, yb, _), (xc, yc, _) = sorted(sorted(pts, key=lambda p: abs(p[0] - v))[:3])
            # derivative of the Lagrange parabola at v
            k = (ya * ((v - xb) + (v - xc)) / ((xa - xb) * (xa - xc)) +
                 yb * ((v - xa) + (v - xc)) / ((xb - xa) * (xb - xc)) +
                 yc * ((v - xa) + (v - xb)) / ((xc - xa) * (xc - xb)))
            return v, k
    return None


def vco_rows(curves):
    return [f"{b},{v:.6g},{f:.1f}" for b in sorted(curves) for v, f, _ in curves[b]]


# ---------------------------------------------------------------- pump, hold, filter, PFD

def cp_deck(e, codes):
    """Pump currents at DC over CP_LEVELS: up steered to vctrl; down in the idle state (servo settled)."""
    vdd = e["vdd"]
    lo, hi = CP_LEVELS[0] * vdd, CP_LEVELS[-1] * vdd
    step = (CP_LEVELS[1] - CP_LEVELS[0]) * vdd
    s = ("* characterise: pump currents at DC\n" + spicelib.header_lines(e) +
         "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n"
         "Xb en icp idtc icml ibuf vdd 0 bias\nXld idtc idtc 0 0 sg13_lv_nmos w=2u l=1u m=4\n" +
         bits_sources(0, 5, "icp") + "Vh2 hold2 0 0\nVh1 hold1 0 0\nVh0 hold0 0 0\n"
         "Vup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n"
         f"Vc vctrl 0 {lo:.6g}\n"
         "Xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 icp hold2 hold1 hold0 vctrl vdd 0 cp\n" +
         pfdcp.BIAS_NODESET + ".control\nsave all @n.xcp.xsdd.nsg13_lv_nmos[ids]\n")
    for c in codes:
        for i in range(5):
            s += f"alter vicp{i} dc = {vdd * ((c >> i) & 1)}\n"
        s += (f"alter vup dc = 0\nalter vupb dc = {vdd}\n"
              f"dc Vc {lo:.6g} {hi + step / 2:.6g} {step:.6g}\n"
              "let idn = abs(@n.xcp.xsdd.nsg13_lv_nmos[ids])\nlet dmy = v(xcp.dmy)\n"
              f"wrdata idle_{c}.dat idn dmy\n"
              f"alter vup dc = {vdd}\nalter vupb dc = 0\n"
              f"dc Vc {lo:.6g} {hi + step / 2:.6g} {step:.6g}\n"
              f"let iup = i(Vc)\nwrdata up_{c}.dat iup\n")
    return s + ".endc\n.end\n"


def cp_table(e, folder, codes):
    """{code: [(vctrl V, i_up A, i_dn A)]} and the largest |dmy - vctrl| in the idle runs (servo in range)."""
    sub, _ = run_in(e, folder, "cp", cp_deck(e, codes))
    table, worst = {}, 0.0
    for c in codes:
        v, idn, _, dmy = spicelib.read_wrdata(os.path.join(sub, f"idle_{c}.dat"))
        vu, iup = spicelib.read_wrdata(os.path.join(sub, f"up_{c}.dat"))
        if len(v) != len(CP_LEVELS) or len(vu) != len(CP_LEVELS):
            raise spicelib.BenchError(f"pump code {c}: {len(v)}/{len(vu)} DC points, {len(CP_LEVELS)} expected")
        table[c] = [(v[k], iup[k], idn[k]) for k in range(len(v))]
        worst = max(worst, max(abs(dmy[k] - v[k]) for k in range(len(v)) if WINDOW[0] * e["vdd"] - 1e-6 <= v[k]
                               <= WINDOW[1] * e["vdd"] + 1e-6))
    return table, worst


def lf_elements(netlist):
    """[(name, model, params)] of the lf cell's elements as the netlist has them."""
    text = open(netlist).read()
    m = re.search(r"(?ims)^\.subckt\s+lf\b.*?$(.*?)^\.ends", text)
    if not m:
        raise spicelib.BenchError("no lf cell in the netlist")
    out = []
    for line in m.group(1).splitlines():
        f = line.split()
        if not f or f[0][0] in "*+." or f[0][0].lower() != "x":
            continue
        model = next((x for x in f[1:] if x in ("rppd", "rsil", "rhigh", "cap_cmim")), None)
        if model is None:
            raise spicelib.BenchError(f"lf: element {f[0]} is not an rppd, rsil, rhigh or cap_cmim")
        out.append((f[0][1:].lower(), model, " ".join(f[f.index(model) + 1:])))
    return out


def lf_deck(e, elems):
    s = "* characterise: the loop filter's elements at the corner\n" + spicelib.header_lines(e) + "Vdd vdd 0 {vdd}\n"
    ctl = ".control\nop\n"
    for name, model, par in elems:
        if model == "cap_cmim":
            s += f"V{name} c{name} 0 dc {{0.5*vdd}} ac 1\nX{name} c{name} 0 {model} {par}\n"
        else:
            s += (f"V{name}a {name}a 0 {{0.5*vdd+0.01}}\nV{name}b {name}b 0 {{0.5*vdd-0.01}}\n"
                  f"X{name} {name}a {name}b 0 {model} {par}\n")
            ctl += f"let r_{name} = 0.02/(-i(V{name}a))\necho \"lf_{name} = $&r_{name}\"\n"
    ctl += "ac lin 1 1e6 1e6\n"
    for name, model, _ in elems:
        if model == "cap_cmim":
            ctl += f"let c_{name} = imag(-i(V{name}))/(2*pi*1e6)\necho \"lf_{name} = $&c_{name}\"\n"
    return s + ctl + ".endc\n.end\n"


def lf_values(e, folder):
    elems = lf_elements(e["netlist"])
    _, out = run_in(e, folder, "lf", lf_deck(e, elems))
    found = spicelib.measures(out)
    vals = {}
    for name, model, _ in elems:
        (v,) = spicelib.need(found, f"lf_{name}")
        vals[f"lf_{name}_{'f' if model == 'cap_cmim' else 'ohm'}"] = v
    return vals


def pfd_reset(e, folder, cvar):
    """Up and dn widths (s) with ref and fb together: benches/pfdcp.py's spur deck, PFD_PERIODS long."""
    deck, _ = pfdcp.spur_deck(e, cvar, periods=PFD_PERIODS)
    _, out = run_in(e, folder, "pfd", deck)
    return spicelib.need(spicelib.measures(out), "pw", "pwd")


# ---------------------------------------------------------------- divider path

def divpath_deck(e, f_vco, amp, p, t_rel, t_stop):
    vdd = e["vdd"]
    return f"""* characterise: divider path as in blocks/mango.sp, ideal tank at {f_vco / 1e6:.3f} MHz, p = {p}
{spicelib.header_lines(e)}.include {spicelib.ROOT}/blocks/mmd.sp
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Xb en icp idtc icml ibuf vdd 0 bias
* the bias block's pump and DTC outputs into diodes like their loads
Xlc icp icp 0 0 sg13_lv_nmos w=2u l=1u m=4
Xld idtc idtc 0 0 sg13_lv_nmos w=2u l=1u m=4
* tank: differential sine of the measured swing, common mode vdd (the coil's centre tap)
Vtp ta 0 sin({{vdd}} {amp:.4g} {f_vco:.9g})
Vtn tb 0 sin({{vdd}} {-amp:.4g} {f_vco:.9g})
{bits_sources(p, 4, "p")}Vrst rst 0 pwl(0 {{vdd}} {t_rel:.6e} {{vdd}} {t_rel + 30e-12:.6e} 0)
Xbufd ta tb icml ckp ckn vdd 0 cmlbuf
XM ckp ckn p3 p2 p1 p0 rst icml mdp mdn vdd 0 mmd
XR mdp mdn ckp ckn rst icml qp qn vdd 0 retime
XC1 ckp ckn ibuf ck_vco vdd 0 cml2cmos
XC2 qp qn ibuf div_rt vdd 0 cml2cmos
* wire loads between blocks as blocks/mango.sp (10 fF a net); the DTC's input gates
cw_ckp ckp 0 {CW:g}
cw_ckn ckn 0 {CW:g}
cw_mdp mdp 0 {CW:g}
cw_mdn mdn 0 {CW:g}
cw_qp qp 0 {CW:g}
cw_qn qn 0 {CW:g}
cw_ckvco ck_vco 0 {CW:g}
cw_divrt div_rt 0 {CW:g}
Cdtc_ck ck_vco 0 {C_DTC_CK:g}
Cdtc_div div_rt 0 {C_DTC_DIV:g}
.options method=trap
.tran 1p {t_stop:.6e} 0 8p
.control
run
wrdata divpath.dat v(div_rt) v(ck_vco)
.endc
.end
"""


def crossings(t, y, level, rising=True):
    s = 1 if rising else -1
    return [t[i - 1] + (level - y[i - 1]) / (y[i] - y[i - 1]) * (t[i] - t[i - 1])
            for i in range(1, len(t)) if s * (y[i - 1] - level) < 0 <= s * (y[i] - level)]


def edge_2080(t, y, vdd, rising):
    """Mean 20-80 % time of y's rising (or falling) edges."""
    lo, hi = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    starts, ends = crossings(t, y, lo, rising), crossings(t, y, hi, rising)
    d = [x - max(s0 for s0 in starts if s0 < x) for x in ends if any(s0 < x for s0 in starts)]
    if not d:
        raise spicelib.BenchError("divpath: no complete edge")
    return sum(d) / len(d)


def divider_delays(e, folder, f_vco, amp, nint):
    """From the divpath run: div_delay_s, ckvco_delay_s, div_rt's width and the 20-80 % edges (s)."""
    T = 1 / f_vco
    p = nint - 16
    t_rel = (math.floor(3e-9 / T) + 1.25) * T          # released 0.25 T after a rising crossing
    t_stop = t_rel + (DIV_EDGES + 1.5) * nint * T
    sub, _ = run_in(e, folder, "divpath", divpath_deck(e, f_vco, amp, p, t_rel, t_stop))
    t, vd, _, vc = spicelib.read_wrdata(os.path.join(sub, "divpath.dat"))
    vdd = e["vdd"]
    since_fall = lambda x: (x - 0.5 * T) - math.floor((x - 0.5 * T) / T) * T   # time since ta-tb last fell
    dr = [x for x in crossings(t, vd, vdd / 2) if x > t_rel + nint * T]          # after the first division
    df = [x for x in crossings(t, vd, vdd / 2, rising=False) if x > dr[0]] if dr else []
    ck = [x for x in crossings(t, vc, vdd / 2, rising=False) if x > t_rel]
    if len(dr) < 3 or not df or len(ck) < 20:
        raise spicelib.BenchError(f"divpath: {len(dr)} div_rt edges, {len(ck)} ck_vco falls")
    d_div = [since_fall(x) for x in dr]
    d_ck = [since_fall(x) for x in ck[-20:]]
    for name, d in (("div_rt", d_div), ("ck_vco", d_ck)):
        if max(d) - min(d) > 10e-12:
            raise spicelib.BenchError(f"divpath: {name} delays spread {1e12 * (max(d) - min(d)):.1f} ps")
    widths = [next(f for f in df if f > r) - r for r in dr if any(f > r for f in df)]
    late = [j for j in range(len(t)) if t[j] > t_rel + nint * T]
    tl, vdl, vcl = [t[j] for j in late], [vd[j] for j in late], [vc[j] for j in late]
    return dict(div_delay_s=0.5 * T + sum(d_div) / len(d_div), ckvco_delay_s=0.5 * T + sum(d_ck) / len(d_ck),
                div_rt_width_s=sum(widths) / len(widths),
                ckvco_rise_2080_s=edge_2080(tl, vcl, vdd, True), ckvco_fall_2080_s=edge_2080(tl, vcl, vdd, False),
                divrt_rise_2080_s=edge_2080(tl, vdl, vdd, True), divrt_fall_2080_s=edge_2080(tl, vdl, vdd, False))


# ---------------------------------------------------------------- divider latency and DTC (other benches)

def carry_latency(e, folder):
    """The chain's carry latency as the dsm counts it (a carry set on fb after divider edge k lengthens the period
    ending at edge k + L; docs/notes/23): the design's, rtl/mango_dsm.sv's CARRY_LATENCY (benches/mmd.py's). The
    mmd bench measures the chain's own at tt, ss and ff with its four dsm runs, and its row mmd_carry_latency
    holds it to exactly that value, so a chain that counts otherwise fails sign-off there; the characterisations
    no longer measure it again with two more dsm runs (about 4 CPU minutes a corner in the model bench and as
    many in the loop bench's, there on the loop's critical path: docs/notes/148)."""
    return mmd.CARRY_LATENCY


def dtc_decks(e, folder):
    """The current dtc bench's two decks (even and odd codes), as (name, codes, deck)."""
    return [(f"dtc_{g}", codes, dtc.deck(e, codes, f"dtc_{g}")) for g, codes in enumerate(dtc.codes_order())]


def dtc_join(e, res):
    """256 delays from the two decks' results, the odd deck moved onto the even one by their REF codes."""
    r0, r1 = res
    offset = sum((r1["ref0"][c] + r1["ref1"][c]) / 2 - (r0["ref0"][c] + r0["ref1"][c]) / 2
                 for c in dtc.REF) / len(dtc.REF)
    delay = dict(res[0]["code"])
    delay.update({c: v - offset for c, v in res[1]["code"].items()})
    return [delay[c] for c in range(256)]


def dtc_jobs(e, folder, f_vco):
    """Callables that together give the DTC curve, and the function that joins their results into
    (256 delays, the VCO period they were measured at). dtc.curve once it exists (one job)."""
    if hasattr(dtc, "curve"):
        def joined(outs):
            # (delays, period) or the 256 delays alone (then measured at f_vco), as a list or a {code: delay}
            out = outs[0]
            delays, t_s = out if isinstance(out, tuple) and len(out) == 2 else (out, 1 / f_vco)
            delays = [delays[c] for c in range(256)]
            return delays, t_s
        return [lambda: dtc.curve(sub_env(e, folder, "dtc"), os.path.join(folder, "runs", "dtc"), f_vco)], joined
    jobs = []
    for name, codes, deck in dtc_decks(e, folder):
        def job(name=name, codes=codes, deck=deck):
            sub, out = run_in(e, folder, name, deck)
            return dtc.read_deck(e, name, codes, out)
        jobs.append(job)
    return jobs, lambda outs: (dtc_join(e, outs), dtc.T)


def dtc_rows(delays):
    return [f"{c},{d:.6e}" for c, d in enumerate(delays)]


def dtc_scalars(delays, t_dtc):
    """The dtc_* scalars of a 256-delay curve measured at VCO period t_dtc."""
    d0, lsb, inl = dtc_figures(delays)
    return [("dtc_t_s", t_dtc), ("dtc_d0_s", d0), ("dtc_lsb_s", lsb), ("dtc_inl_lsb", inl)]


def dtc_figures(delays):
    """d0 (s), mean step (s) and INL (LSB of the mean step) about the best line."""
    n = len(delays)
    xm, ym = (n - 1) / 2, sum(delays) / n
    slope = sum((c - xm) * (delays[c] - ym) for c in range(n)) / sum((c - xm) ** 2 for c in range(n))
    inl = max(abs(delays[c] - (ym + slope * (c - xm))) for c in range(n)) / abs(slope)
    return delays[0], abs(slope), inl


# ---------------------------------------------------------------- scalars

def common_scalars(e):
    return [("corner", e["corner"]), ("vdd_v", e["vdd"]), ("temp_c", e["temp"]), ("f_ref_hz", F_REF)]


def scalar_rows(items):
    out = []
    for name, v in items:
        if name.startswith("#"):
            out.append(name)
        elif isinstance(v, str):
            out.append(f"{name} = {v}")
        elif isinstance(v, int):
            out.append(f"{name} = {v}")
        else:
            if v is None or not math.isfinite(v):
                raise spicelib.BenchError(f"scalar {name} is not finite ({v})")
            out.append(f"{name} = {v:.6g}")
    return out


def nint_of(channel_mhz):
    return int(channel_mhz * 1e6 // F_REF)


DELAY_NOTE = ("# div_rt and ck_vco follow the falling zero crossing of ta-tb (retime transparent while ckn is high, "
              "cml2cmos non-inverting); div_delay_s and ckvco_delay_s are counted from the rising crossing half a "
              "period before it")


# ---------------------------------------------------------------- the three entry points

def kvco_mid(pts):
    """Kvco (Hz/V) of a curve between its 0.45 and 0.55 VDD points (mid-window)."""
    (v0, f0, _), (v1, f1, _) = pts[len(pts) // 2 - 1], pts[len(pts) // 2]
    return (f1 - f0) / (v1 - v0)


def channel_band(e, folder, channel_mhz, pool=None, band_for=None):
    """The channel's band, its curve, and vtune and Kvco at the channel. band_for(): the band, where the caller
    knows the one the search gives (the loop bench); without it, the band nearest the channel at mid-window."""
    if band_for is None:
        band, mids = nearest_band(e, folder, channel_mhz * 1e6)
    else:
        band, mids = int(band_for()), {}
    pts = vco_curve(e, folder, band, pool)
    at = on_curve(pts, channel_mhz * 1e6)
    if at is None:
        raise spicelib.BenchError(f"band {band} does not reach {channel_mhz} MHz over {VT_LEVELS[0]}-"
                                  f"{VT_LEVELS[-1]} VDD ({pts[0][1] / 1e6:.1f}-{pts[-1][1] / 1e6:.1f} MHz)")
    return band, mids, pts, at


def swing(pts):
    return sum(a for _, _, a in pts) / len(pts)


def full(e, folder):
    """Everything the model reads at this corner, into folder. Returns a dict of a few figures."""
    t0 = time.time()
    os.makedirs(folder, exist_ok=True)
    first = run_line(e, "full")
    vdd, f_ch = e["vdd"], CH_FULL_MHZ * 1e6
    with cf.ThreadPoolExecutor(PARALLEL) as pool:
        # longest first: the DTC's two decks; then the divider's latency, the 128 oscillator points, the pump
        djobs, djoin = dtc_jobs(e, folder, f_ch)
        dfut = [pool.submit(j) for j in djobs]
        lat = pool.submit(carry_latency, e, folder)
        pts = {(b, x): pool.submit(vco_point, e, folder, b, x) for b in range(16) for x in VT_LEVELS}
        cpf = pool.submit(cp_table, e, folder, list(range(32)))
        hold = pool.submit(pfdcp.hold_taps, e, os.path.join(folder, "runs", "hold"))
        lff = pool.submit(lf_values, e, folder)
        curves = {b: [pts[(b, x)].result() for x in VT_LEVELS] for b in range(16)}
        # the channel's band sets the varactors' bias point and the divider path's tank swing
        band = min(range(16), key=lambda b: abs(curves[b][len(VT_LEVELS) // 2 - 1][1] +
                                                curves[b][len(VT_LEVELS) // 2][1] - 2 * f_ch))
        cvf = pool.submit(cvar_window, e, folder, band)
        div = pool.submit(divider_delays, e, folder, f_ch, swing(curves[band]), nint_of(CH_FULL_MHZ))
        cvar = cvf.result()
        pfd = pool.submit(pfd_reset, e, folder, cvar)
        delays, t_dtc = djoin([f.result() for f in dfut])
        table, dmy_off = cpf.result()
        taps = hold.result()
        lfv = lff.result()
        pw, pwd = pfd.result()
        dp = div.result()
        latency = lat.result()
    write(folder, "vco.csv", first, "band,vtune_v,f_hz", vco_rows(curves))
    write(folder, "cp.csv", first, "code,vctrl_v,i_up_a,i_dn_a",
          [f"{c},{v:.6g},{iu:.6e},{idn:.6e}" for c in range(32) for v, iu, idn in table[c]])
    write(folder, "cp_hold.csv", first, "hold,v_tap_v,r_out_ohm",
          [f"{h},{v:.6g},{r:.6g}" for h, (v, r) in sorted(taps.items())])
    write(folder, "dtc.csv", first, "code,delay_s", dtc_rows(delays))
    d0, lsb, inl = dtc_figures(delays)
    kv = [kvco_mid(curves[b]) for b in range(16)]
    items = common_scalars(e) + [
        ("pfd_reset_up_s", pw), ("pfd_reset_dn_s", pwd), ("carry_latency_cycles", int(latency))] + \
        sorted(lfv.items()) + [
        ("vco_cvar_f", cvar), ("vco_amp_v", swing(curves[band])), ("kvco_min_hz_v", min(kv)),
        ("kvco_max_hz_v", max(kv)),
        (DELAY_NOTE, None)] + list(dp.items()) + [
        ("divpath_f_vco_hz", f_ch), ("divpath_band", band),
        ("dtc_t_s", t_dtc), ("dtc_d0_s", d0), ("dtc_lsb_s", lsb), ("dtc_inl_lsb", inl),
        ("icp_code", ICP_CODE), ("cp_idle_dmy_offset_v", dmy_off), ("elapsed_s", round(time.time() - t0))]
    write(folder, "scalars.txt", first, "", scalar_rows(items))
    write_blocks(folder, first)
    i5 = [iu for v, iu, _ in table[ICP_CODE] if abs(v / vdd - 0.5) < 1e-6][0]
    return dict(kvco_min_mhz_v=min(kv) / 1e6, kvco_max_mhz_v=max(kv) / 1e6, icp5_ua=i5 * 1e6,
                cvar_pf=cvar * 1e12, hold_tap4_v=taps[4][0], dtc_d0_ns=d0 * 1e9, dtc_lsb_ps=lsb * 1e12,
                dtc_inl_lsb=inl, div_delay_ps=dp["div_delay_s"] * 1e12,
                ckvco_delay_ps=dp["ckvco_delay_s"] * 1e12,
                carry_latency_cycles=latency, pfd_reset_up_ps=pw * 1e12, pfd_reset_dn_ps=pwd * 1e12,
                elapsed_s=time.time() - t0)


def for_settle(e, folder, channel_mhz):
    """The settle run's characterisation of the channel: vco.csv (its band), scalars.txt."""
    t0 = time.time()
    os.makedirs(folder, exist_ok=True)
    first = run_line(e, f"for_settle at {channel_mhz} MHz")
    f_ch = channel_mhz * 1e6
    band, mids = nearest_band(e, folder, f_ch)
    with cf.ThreadPoolExecutor(PARALLEL) as pool:
        # the divider path and its latency beside the curve, at the swing of the band's mid-window run
        amp = vco_point(e, folder, band, 0.5)[2]
        div = pool.submit(divider_delays, e, folder, f_ch, amp, nint_of(channel_mhz))
        lat = pool.submit(carry_latency, e, folder)
        cvf = pool.submit(cvar_window, e, folder, band)
        pts = vco_curve(e, folder, band, pool)
        dp = div.result()
        latency = lat.result()
        cvar = cvf.result()
    at = on_curve(pts, f_ch)
    if at is None:
        raise spicelib.BenchError(f"band {band} does not reach {channel_mhz} MHz over {VT_LEVELS[0]}-"
                                  f"{VT_LEVELS[-1]} VDD ({pts[0][1] / 1e6:.1f}-{pts[-1][1] / 1e6:.1f} MHz)")
    vt, kvco = at
    write(folder, "vco.csv", first, "band,vtune_v,f_hz", vco_rows({band: pts}))
    items = common_scalars(e) + [
        ("channel_hz", f_ch), ("band", band), ("vtune_v", vt), ("kvco_hz_v", kvco),
        ("vco_cvar_f", cvar), ("vco_amp_v", swing(pts)), ("divpath_amp_v", amp),
        ("carry_latency_cycles", int(latency)),
        (DELAY_NOTE, None)] + list(dp.items()) + [
        ("icp_code", ICP_CODE)] + [(f"f_mid_b{b}_hz", f) for b, f in sorted(mids.items())] + [
        ("elapsed_s", round(time.time() - t0))]
    write(folder, "scalars.txt", first, "", scalar_rows(items))
    write_blocks(folder, first)
    return dict(band=band, vtune_v=vt, kvco_mhz_v=kvco / 1e6, div_delay_ps=dp["div_delay_s"] * 1e12,
                ckvco_delay_ps=dp["ckvco_delay_s"] * 1e12, carry_latency_cycles=latency,
                elapsed_s=time.time() - t0)


def for_spur(e, folder, channel_mhz=CH_SPUR_MHZ, icp_for=None, dtc_curve=True, band_for=None):
    """What a seeded frac_spur run reads: dtc.csv (the sample's mismatch), vco.csv of the band at 2400.39 MHz,
    cp.csv of the pump's code, cp_hold.csv, scalars.txt (filter, PFD, divider path, latency). At another channel
    it is what the loop bench reads for its settle run and the model's step at that channel.
    icp_for(band): the pump code that the logic drives in lock at this band and channel (the model's icp_code
    task: ICP_TABLE[band] + the channel term); the pump is measured at that code. Without it, ICP_CODE.
    dtc_curve False: no DTC curve (no dtc.csv, no dtc_* scalars); dtc_from_case() adds the committed curve (the
    loop bench: only the model's step reads it; the settle run does not).
    band_for(): the channel's band (channel_band); without it, the band nearest the channel at mid-window."""
    t0 = time.time()
    os.makedirs(folder, exist_ok=True)
    first = run_line(e, f"for_spur at {channel_mhz} MHz")
    f_ch = channel_mhz * 1e6
    with cf.ThreadPoolExecutor(PARALLEL) as pool:
        djobs, djoin = dtc_jobs(e, folder, f_ch) if dtc_curve else ([], None)
        dfut = [pool.submit(j) for j in djobs]
        vb = pool.submit(channel_band, e, folder, channel_mhz, band_for=band_for)   # one run at a time inside
        lat = pool.submit(carry_latency, e, folder)
        hold = pool.submit(pfdcp.hold_taps, e, os.path.join(folder, "runs", "hold"))
        lff = pool.submit(lf_values, e, folder)
        band, mids, pts, (vt, kvco) = vb.result()
        code = ICP_CODE if icp_for is None else int(icp_for(band))
        cpf = pool.submit(cp_table, e, folder, [code])
        cvf = pool.submit(cvar_window, e, folder, band)
        div = pool.submit(divider_delays, e, folder, f_ch, swing(pts), nint_of(channel_mhz))
        cvar = cvf.result()
        pfd = pool.submit(pfd_reset, e, folder, cvar)
        if dtc_curve:
            delays, t_dtc = djoin([f.result() for f in dfut])
        table, dmy_off = cpf.result()
        taps = hold.result()
        lfv = lff.result()
        pw, pwd = pfd.result()
        dp = div.result()
        latency = lat.result()
    write(folder, "vco.csv", first, "band,vtune_v,f_hz", vco_rows({band: pts}))
    write(folder, "cp.csv", first, "code,vctrl_v,i_up_a,i_dn_a",
          [f"{code},{v:.6g},{iu:.6e},{idn:.6e}" for v, iu, idn in table[code]])
    write(folder, "cp_hold.csv", first, "hold,v_tap_v,r_out_ohm",
          [f"{h},{v:.6g},{r:.6g}" for h, (v, r) in sorted(taps.items())])
    dtc_items, figs = [], {}
    if dtc_curve:
        write(folder, "dtc.csv", first, "code,delay_s", dtc_rows(delays))
        dtc_items = dtc_scalars(delays, t_dtc)
        d0, lsb, inl = (v for _, v in dtc_items[1:])
        figs = dict(dtc_d0_ns=d0 * 1e9, dtc_lsb_ps=lsb * 1e12, dtc_inl_lsb=inl)
    items = common_scalars(e) + [
        ("pfd_reset_up_s", pw), ("pfd_reset_dn_s", pwd), ("carry_latency_cycles", int(latency))] + \
        sorted(lfv.items()) + [
        ("vco_cvar_f", cvar), ("channel_hz", f_ch), ("band", band), ("vtune_v", vt), ("kvco_hz_v", kvco),
        ("vco_amp_v", swing(pts)),
        (DELAY_NOTE, None)] + list(dp.items()) + dtc_items + [
        ("icp_code", code), ("cp_idle_dmy_offset_v", dmy_off), ("elapsed_s", round(time.time() - t0))]
    write(folder, "scalars.txt", first, "", scalar_rows(items))
    write_blocks(folder, first)
    return dict(band=band, vtune_v=vt, kvco_mhz_v=kvco / 1e6, **figs, elapsed_s=time.time() - t0)


def dtc_from_case(e, folder, channel_mhz, base):
    """The DTC's 256 delays for a for_spur(dtc_curve=False) folder from the corner's committed characterisation
    (base: tests/cases/CORNER, measured by characterise.full on the same deck, dtc.curve at 2441.7 MHz) where its
    block files are the ones blocks/ holds now: dtc.csv, and the dtc_* scalars appended to scalars.txt. Only the model's step reads them (the loop bench; DR-25: the same nominal deck at the
    same corner ran in the model bench's characterisation, and its rerun cost 11-12 CPU minutes a corner)."""
    if abs(channel_mhz - CH_FULL_MHZ) > 1e-6:
        raise spicelib.BenchError(f"{base}: the committed curve is at {CH_FULL_MHZ} MHz, not {channel_mhz}")
    if not os.path.isfile(os.path.join(base, "dtc.csv")):
        raise spicelib.BenchError(f"no committed characterisation of corner {e['corner']} in {base}")
    check_blocks(base)
    import settle
    sc, _ = settle.read_char(base)
    if sc.get("corner") != e["corner"]:
        raise spicelib.BenchError(f"{base} is corner {sc.get('corner')}, the run is {e['corner']}")
    rows = [ln.split(",") for ln in open(os.path.join(base, "dtc.csv")).read().splitlines()[2:]]
    delays = [float(d) for _, d in rows]
    if [int(c) for c, _ in rows] != list(range(256)):
        raise spicelib.BenchError(f"{base}/dtc.csv: codes 0-255 expected")
    first = open(os.path.join(base, "dtc.csv")).readline().strip()
    where = os.path.relpath(base, spicelib.ROOT)
    write(folder, "dtc.csv", run_line(e, f"dtc_from_case, the curve of {where}: {first[2:]}"), "code,delay_s",
          dtc_rows(delays))
    items = dtc_scalars(delays, float(sc["dtc_t_s"]))
    with open(os.path.join(folder, "scalars.txt"), "a") as f:
        f.write("\n".join(scalar_rows(items)) + "\n")
    d0, lsb, inl = (v for _, v in items[1:])
    return dict(dtc_d0_ns=d0 * 1e9, dtc_lsb_ps=lsb * 1e12, dtc_inl_lsb=inl, elapsed_s=0.0)


def spur_band(curves, f_hz):
    """The band whose mid-window frequency (mean of its 0.45 and 0.55 VDD points) is nearest f_hz, as full()
    picks the channel's band."""
    i = len(VT_LEVELS) // 2
    return min(curves, key=lambda b: abs(curves[b][i - 1][1] + curves[b][i][1] - 2 * f_hz))


def for_spur_sample(e, folder, base, channel_mhz=CH_SPUR_MHZ, icp_for=None):
    """A seeded frac_spur run (the row frac_spur_mismatch): the corner's committed nominal characterisation
    (base: tests/cases/CORNER, whose files name the run that made them) with the two blocks re-measured whose
    mismatch moves the fractional spur: the DTC's 256 delays at the channel (its INL) and the pump at the code
    that the logic drives there (its up/down mismatch). The oscillator, divider path, filter, PFD and hold taps
    stay as the nominal run measured them. Returns (band, pump code) of the re-measured pump."""
    t0 = time.time()
    if not os.path.isfile(os.path.join(base, "scalars.txt")):
        raise spicelib.BenchError(f"no committed characterisation of corner {e['corner']} in {base}: a seeded "
                                  f"model run reads one (a seeded run is held at ss)")
    import settle                        # its read_char reads a characterisation folder
    check_blocks(base, remeasured=("dtc",))
    os.makedirs(folder, exist_ok=True)
    for name in ("scalars.txt", "vco.csv", "cp.csv", "cp_hold.csv", "dtc.csv"):
        shutil.copy(os.path.join(base, name), os.path.join(folder, name))
    text = open(os.path.join(folder, "scalars.txt")).read().splitlines()
    base_first = text[0]
    sc, curves = settle.read_char(folder)
    if sc.get("corner") != e["corner"]:
        raise spicelib.BenchError(f"{base} is corner {sc.get('corner')}, the run is {e['corner']}")
    if sorted(curves) != list(range(16)) or any(len(curves[b]) != len(VT_LEVELS) for b in curves):
        raise spicelib.BenchError(f"{base}/vco.csv is not a full characterisation (16 bands x {len(VT_LEVELS)})")
    f_ch = channel_mhz * 1e6
    band = spur_band(curves, f_ch)
    first = run_line(e, f"for_spur_sample at {channel_mhz} MHz")
    with cf.ThreadPoolExecutor(PARALLEL) as pool:
        djobs, djoin = dtc_jobs(e, folder, f_ch)
        dfut = [pool.submit(j) for j in djobs]
        code = ICP_CODE if icp_for is None else int(icp_for(band))     # (the model's build, beside the DTC)
        cpf = pool.submit(cp_table, e, folder, [code])
        delays, t_dtc = djoin([f.result() for f in dfut])
        table, dmy_off = cpf.result()
    note = f"# the DTC and the pump's code {code} re-measured with this sample's mismatch; the rest from: {base_first[2:]}"
    write(folder, "dtc.csv", first, "code,delay_s", dtc_rows(delays))
    rows = [ln for ln in open(os.path.join(base, "cp.csv")).read().splitlines()[2:]
            if ln and not ln.startswith("#") and not ln.startswith(f"{code},")]
    write(folder, "cp.csv", first, "code,vctrl_v,i_up_a,i_dn_a",
          [note] + sorted(rows + [f"{code},{v:.6g},{iu:.6e},{idn:.6e}" for v, iu, idn in table[code]],
                          key=lambda r: (int(r.split(",")[0]), float(r.split(",")[1]))))
    new = dict(dtc_scalars(delays, t_dtc), cp_idle_dmy_offset_v=dmy_off, elapsed_s=round(time.time() - t0))
    kept = [ln for ln in text[1:] if ln.split("=")[0].strip() not in new]
    with open(os.path.join(folder, "scalars.txt"), "w") as f:
        f.write(first + note + "\n" + "\n".join(kept) + "\n" + "\n".join(scalar_rows(list(new.items()))) + "\n")
    shutil.copy(os.path.join(base, BLOCKS_FILE), os.path.join(folder, BLOCKS_FILE))
    return band, code


def main():
    what = sys.argv[1] if len(sys.argv) > 1 else ""
    if what == "check":
        # python3 benches/characterise.py check DIR: a committed characterisation against blocks/ (make model,
        # the logic bench)
        try:
            check_blocks(sys.argv[2])
        except (spicelib.BenchError, IndexError) as err:
            print(f"characterisation check: {err}", file=sys.stderr)
            sys.exit(1)
        return
    if what not in ("full", "settle", "spur"):
        spicelib.fail("usage: python3 benches/characterise.py full|settle|spur [--channel MHZ] [--parallel N]")
    global PARALLEL
    if "--parallel" in sys.argv:
        PARALLEL = int(sys.argv[sys.argv.index("--parallel") + 1])
    e = spicelib.env()
    folder = os.path.join(e["dir"], "char")
    try:
        if what == "full":
            figs = full(e, folder)
        elif what == "settle":
            ch = float(sys.argv[sys.argv.index("--channel") + 1]) if "--channel" in sys.argv else CH_FULL_MHZ
            figs = for_settle(e, folder, ch)
        else:
            figs = for_spur(e, folder)
    except spicelib.BenchError as err:
        spicelib.fail(str(err))
    for name, v in figs.items():
        spicelib.figure(name, v)


if __name__ == "__main__":
    main()
