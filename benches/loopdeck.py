"""Deck pieces shared by the loop's benches (benches/loop.py, benches/tencycle.py, benches/settle.py): the FCW,
bit sources, the oscillator's quick characterisation, the cells with optional behavioural stand-ins, the loop
filter's inner nodes, the reference source and edge reading. Nothing here runs on its own.
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402
import dsm_cosim  # noqa: E402

F_REF = 100e6
PARALLEL = 2           # ngspice processes at once in characterise_vco
BEHAVIOURAL = set()    # bring-up only (benches/loop.py --behavioural NAMES): blocks from benches/behav/blocks.sp


def fcw(channel_mhz):
    """The register formula (dsm_cosim.fcw_for) and the FCW's exact frequency, N = Nint + (frac + 1/2)/2^16."""
    nint, frac = dsm_cosim.fcw_for(channel_mhz * 1e6, F_REF)
    return nint, frac, F_REF * (nint + (frac + 0.5) / 65536)


def bits(value, width):
    return [(value >> i) & 1 for i in reversed(range(width))]


def vco_deck(e, band, levels, name):
    """Oscillator with its coil and both cmlbuf loads, vtune as a staircase; frequency at each level."""
    vdd = e["vdd"]
    # level 0 holds 30 ns (start-up, then 40 cycles), later levels 22 ns (3 ns to settle, then 40 cycles)
    starts = [0.0]
    for i in range(1, len(levels) + 1):
        starts.append(starts[-1] + (30e-9 if i == 1 else 22e-9))
    pwl = []
    for i, lv in enumerate(levels):
        pwl += [f"{starts[i] + (1e-12 if i else 0):.4e} {lv * vdd:.5f}", f"{starts[i + 1]:.4e} {lv * vdd:.5f}"]
    b = bits(band, 4)
    meas = []
    for i in range(len(levels)):
        t_a = starts[i] + (6e-9 if i == 0 else 3e-9)
        meas.append(f"meas tran c{i}a when vd=0 rise=1 from={t_a:.4e}")
        meas.append(f"meas tran c{i}b when vd=0 rise=41 from={t_a:.4e}")
    return f"""* loop bench: oscillator band {band}
{cells(e)}
vdd vdd 0 {{vdd}}
vb3 b3 0 {b[0] * vdd}
vb2 b2 0 {b[1] * vdd}
vb1 b1 0 {b[2] * vdd}
vb0 b0 0 {b[3] * vdd}
vtune vtune 0 pwl({' '.join(pwl)})
iref vdd icml 50u
xmref icml icml 0 0 sg13_lv_nmos w=2u l=0.5u
xvco vtune b3 b2 b1 b0 ta tb vdd 0 vco
xcoil ta tb vdd coil
xb1 ta tb icml o1 o2 vdd 0 cmlbuf
xb2 ta tb icml o3 o4 vdd 0 cmlbuf
* the tank's wire loads as in blocks/mango.sp
cw_ta ta 0 10f
cw_tb tb 0 10f
* start-up kick as in the vco bench: 1 mA for 100 ps across the tank (an .ic of 50 mV stalled at ff)
Ik ta tb PULSE(0 1m 0.1n 50p 50p 100p 1)
.tran 1p {starts[-1]:.4e} 0 8p
.control
run
let vd = v(ta) - v(tb)
{chr(10).join(meas)}
.endc
.end
"""


def vco_freqs(e, band, levels):
    name = f"vco_b{band}_{len(levels)}"
    out = spicelib.run(e["dir"], name, vco_deck(e, band, levels, name))
    m = spicelib.measures(out)
    freqs = []
    for i in range(len(levels)):
        ta, tb = spicelib.need(m, f"c{i}a", f"c{i}b")
        freqs.append(40.0 / (tb - ta))
    return freqs


def characterise_vco(e, target_hz):
    """Band whose mid-window frequency is nearest the channel, then vtune by interpolation of three points."""
    with ThreadPoolExecutor(PARALLEL) as pool:
        mids = list(pool.map(lambda b: vco_freqs(e, b, [0.5])[0], range(16)))
    band = min(range(16), key=lambda b: abs(mids[b] - target_hz))
    levels = [0.3, 0.5, 0.7]
    f3 = vco_freqs(e, band, levels)
    # piecewise-linear inverse over the three points
    v = None
    for (l0, f0), (l1, f1) in zip(zip(levels, f3), zip(levels[1:], f3[1:])):
        if min(f0, f1) <= target_hz <= max(f0, f1):
            v = l0 + (target_hz - f0) / (f1 - f0) * (l1 - l0)
    if v is None:
        raise spicelib.BenchError(f"band {band} does not reach {target_hz / 1e6:.1f} MHz between 0.3 and 0.7 VDD "
                                  f"({f3[0] / 1e6:.1f}-{f3[-1] / 1e6:.1f} MHz)")
    kvco = (f3[2] - f3[0]) / ((levels[2] - levels[0]) * e["vdd"])
    return band, v * e["vdd"], kvco, mids


def cells(e):
    """The corner's header and cells; under --behavioural the named blocks come from benches/behav/."""
    if not BEHAVIOURAL:
        return spicelib.header_lines(e)
    text = open(e["netlist"]).read()
    for name in BEHAVIOURAL:
        text = re.sub(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", "", text)
    behav = open(os.path.join(spicelib.ROOT, "benches", "behav", "blocks.sp")).read()
    for sub in re.finditer(r"(?ims)^\.subckt\s+(\w+)\s.*?^\.ends\b[^\n]*\n", behav):
        if sub.group(1) in BEHAVIOURAL:
            text += sub.group(0)
    path = os.path.join(e["dir"], "cells_behavioural.spice")
    with open(path, "w") as f:
        f.write(text)
    return f".include {e['header']}\n.include {path}\n"


def lf_inner_nodes():
    """Inner nets of the loop filter, set to the start vtune with vctrl and vtune (a start near lock)."""
    text = open(os.path.join(spicelib.ROOT, "blocks", "lf.sp")).read()
    sub = re.search(r"(?ims)^\.subckt\s+lf\s+(.*?)$(.*?)^\.ends", text)
    ports = sub.group(1).split()
    nodes = set()
    for line in sub.group(2).splitlines():
        f = line.split()
        if f and f[0][0].lower() in "xrc" and not line.startswith("*"):
            for n in f[1:3]:
                if n not in ports and not n.startswith("{"):
                    nodes.add(n)
    return sorted(nodes)


def ref_pwl(t_first, t_stop, vdd, t_step=None, step_s=0.0, tr=30e-12):
    """Reference: 100 MHz CMOS square, edges at t_first + k/F_REF, delayed by step_s from t_step on."""
    pts = ["0 0"]
    k = 0
    while True:
        t = t_first + k / F_REF
        if t_step is not None and t >= t_step:
            t += step_s
        if t + 6e-9 > t_stop:
            break
        pts += [f"{t:.6e} 0", f"{t + tr:.6e} {vdd}", f"{t + 5e-9:.6e} {vdd}", f"{t + 5e-9 + tr:.6e} 0"]
        k += 1
    return " ".join(pts)


def rises(t, y, level):
    """Times of rising crossings of level, linearly interpolated."""
    out = []
    for i in range(1, len(t)):
        if y[i - 1] < level <= y[i]:
            out.append(t[i - 1] + (level - y[i - 1]) / (y[i] - y[i - 1]) * (t[i] - t[i - 1]))
    return out


def falls(t, y, level):
    return rises(t, [-v for v in y], -level)


def phase_errors(t, w, vdd):
    """(ref edge time, fb edge minus that ref edge in ps) for each reference cycle with an fb edge near it."""
    refs = rises(t, w["ref"], vdd / 2)
    fbs = rises(t, w["fb"], vdd / 2)
    pe = []
    j = 0
    for r in refs:
        while j + 1 < len(fbs) and abs(fbs[j + 1] - r) < abs(fbs[j] - r):
            j += 1
        if fbs and abs(fbs[j] - r) < 5e-9:
            pe.append((r, 1e12 * (fbs[j] - r)))
    return pe
