"""settle run: the loop's transistor bias, pfd, cp, lf and dtc around a behavioural oscillator and divider.

The architecture's first run of the loop in sign-off (DR-12, DR-17). At the corner that signoff gives
($SIGNOFF_HEADER, $SIGNOFF_NETLIST): the transistor blocks bias, pfd, cp, lf and dtc as blocks/mango.sp wires
them (with its wire loads), the accumulator (rtl/mango_dsm.sv) in d_cosim, and behavioural stand-ins of the
oscillator and the divider chain fitted to the corner's characterisation folder:
  oscillator  XSPICE d_osc on vtune, its table the natural cubic spline through the channel's band in vco.csv
              (so its slope is the band's Kvco at lock), every 5 mV; the varactors' load at vtune as
              vco_cvar_f (blocks/lf.sp's C3 leaves them out);
  divider     bench Verilog (benches/behav/settle_top.sv) in the accumulator's d_cosim top: counts 16 + p
              oscillator periods with the chain's carry latency, div_rt one oscillator period wide at the
              measured div_delay_s, and ck_vco at ckvco_delay_s (d_buffers and dac_bridges at the measured
              edges) only in a window from PRE periods before the divider edge (two before div_rt rises) to
              the first ck_vco rise after the comparator's decision (fb caught and retimed T_DEC after an
              oscillator edge, as the cosim's inputs must be: docs/notes/84), half a period to one and a half
              after fb; between conversions nothing switches at the VCO rate (DR-17) and the solver takes its
              TMAX steps (docs/notes/157).
Start near lock as benches/loop.py does: vtune from the curve; a start-up run with the pump held off finds the
DTC's fb edges, and the reference's first edge is laid one period after the last of them, the PFD released
1 ns before it. Two runs then go side by side, alike up to the step: both hold the lock window (the microsecond
before the step); one steps the reference 50 ps late at its end and records the response, the other runs on
plain, and the response is read on their difference (docs/notes/85).
Figures: freq_error_khz (mean oscillator frequency over the window, from its edges, against the FCW's exact
frequency), step_peak_ps, step_peak_ns, step_settle_ns (10 % settling of the divider's output phase, read on
the oscillator's phase against the window's mean frequency, less the plain run's: docs/notes/82, 85); the
window's end state (vtune, vctrl, the filter's inner nodes, fb and div_rt against ref) for the ten-cycle runs. Each run checks its
digital record for lost edges (docs/notes/84) and fails on one.

Entry point for benches/loop.py: run(e, char_dir, channel_mhz) -> dict. Alone (a temporary test bench):
    python3 benches/settle.py [--char DIR] [--check [--check-only]] [--dsm-latency N] [--channel MHZ]
makes its own characterisation folder (benches/behav/settle_char.py) unless given one, checks the behavioural
divider against the arithmetic with --check, builds the accumulator with CARRY_LATENCY N if given (else
rtl/mango_dsm.sv's default; docs/notes/80), and prints the figures and writes settle-lock.png in its folder.
"""
import bisect
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402
import dsm_cosim  # noqa: E402
import stepfit  # noqa: E402
from loopdeck import fcw, bits, ref_pwl, rises  # noqa: E402   (deck pieces the loop's benches share)

ROOT = spicelib.ROOT
BEHAV = os.path.join(ROOT, "benches", "behav")
F_REF = 100e6
STEP_PS = 200.0        # the reference step: one run with a step large enough that the DTC's residual wander of the
                       # oscillator's phase stays under 2 % of the overshoot (WANDER_MAX), and within the +-200 ps
                       # over which pfdcp holds the pump's charge slope linear (DR-19, DR-25; docs/notes/85, 140)
START_OFFSET_HZ = 200e3  # the oscillator starts this far above the channel (vtune from the fitted curve), so that
                       # a loop that does not pull in reads about +200 kHz in the window (DR-24)
WANDER_MAX = 0.02      # the window's wander against the step's overshoot, above which the single run can't serve
T_REL = 25e-9          # divider released (the DTC enabled at 2 ns, bias settled), as benches/loop.py
T_STARTUP = 200e-9     # start-up run after the release: the DTC's delay settles (D0 falls ~370 ps at ss over the
                       # first ~200 ns after it is enabled, time constant ~30 ns; within ~6 ps by 200 ns at ss:
                       # docs/notes/123), so the loop starts without a phase ramp to take up
T_ACQUIRE = 0.3e-6     # reference start to the lock window's opening: with the DTC settled before the
                       # reference starts (T_STARTUP), the 100 ns bins of the tt, ss, ff runs stay within
                       # -62..+53 kHz from 0.3 us on, and a window opening there reads 7.6, 1.1, 3.6 kHz
                       # (docs/notes/123; 0.5 us before it, docs/notes/81)
WINDOW = 1.0e-6        # the lock window: the microsecond before the step (DR-9)
RESPONSE = 1.0e-6      # after the step: the response to 10 % settling and the proof that it stays there
PRE = 1                # ck_vco's window opens this many oscillator periods before the divider edge: its first fall
                       # two periods before div_rt rises, whose arm the DTC's start latch takes in a later high half
                       # (3 until 2026-12-23, the window then closing on the accumulator's clock ~1.1-1.5 ns after
                       # fb; the deck now takes 23 % fewer time points at tt, 17 % at ss: docs/notes/157)
T_DEC = 100e-12        # the decision's retiming flop (clk_dec, which closes the ck_vco window alone): on the
                       # oscillator's rising edges, its output 101 ps after one (1 ps rise and fall), midway to the
                       # falling edge at which the window closes
T_CK_BUF = 20e-12      # ck_vco's buffer delay; div_rt's is set from it to the measured offset
T_COSIM = 20e-12       # d_cosim's output delay: 1 ps lost input events that came within it (docs/notes/84)
T_ADC = 5e-12          # fb, resets -> their retiming flops
T_RETIME = 100e-12     # retiming flops on the oscillator's rising edges: the cosim's inputs stay 100 ps
                       # from its oscillator edges. The flops' rise and fall delays are left at XSPICE's 1 ns
                       # default, so each input moves 1.1 ns after its oscillator edge (read in a check run's
                       # record, 2026-12-21): fb reaches the dsm 1.1-1.5 ns late, e 1.4-1.8 ns after fb, still
                       # ~6 ns before the next divider edge
T_E = 0.3e-9           # the dsm's fb-to-output delay (as benches/dsm_cosim.py)
TMAX = 200e-12         # step cap: about the oscillator's half period; the DTC's edges set the steps where it
                       # switches (docs/notes/81). d_osc's own edges are events, not time points: with ck_vco's
                       # window closed the solver steps at this cap (docs/notes/157)
MODES = dsm_cosim.MODES
P_NODES = ["s_p3", "s_p2", "s_p1", "s_p0"]
E_NODES = [f"s_e{i}" for i in range(7, -1, -1)]
VCD_NODES = ["s_osc", "s_div", "s_ckx", "s_clk", *P_NODES, *E_NODES]


# ---------------------------------------------------------------------------------------------------------
# Characterisation folder
# ---------------------------------------------------------------------------------------------------------

def read_char(folder):
    """scalars.txt as a dict (numbers as float) and vco.csv as {band: [(vtune_v, f_hz)]}."""
    sc = {}
    for line in open(os.path.join(folder, "scalars.txt")):
        m = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if m and not line.lstrip().startswith("#"):
            try:
                sc[m.group(1)] = float(m.group(2))
            except ValueError:
                sc[m.group(1)] = m.group(2)
    curves = {}
    for line in open(os.path.join(folder, "vco.csv")):
        f = line.strip().split(",")
        if len(f) == 3 and not line.startswith("#") and f[0] != "band":
            curves.setdefault(int(f[0]), []).append((float(f[1]), float(f[2])))
    for b in curves:
        curves[b].sort()
    return sc, curves


def spline(pts):
    """Natural cubic spline through pts [(x, y)]: returns f(x) and f'(x) (linear beyond the ends)."""
    x = [p[0] for p in pts]
    y = [p[1] for p in pts]
    n = len(x)
    h = [x[i + 1] - x[i] for i in range(n - 1)]
    # second derivatives m: tridiagonal system, m[0] = m[n-1] = 0
    a, b, c, d = [0.0] * n, [1.0] * n, [0.0] * n, [0.0] * n
    for i in range(1, n - 1):
        a[i], b[i], c[i] = h[i - 1], 2 * (h[i - 1] + h[i]), h[i]
        d[i] = 6 * ((y[i + 1] - y[i]) / h[i] - (y[i] - y[i - 1]) / h[i - 1])
    for i in range(1, n):
        w = a[i] / b[i - 1]
        b[i] -= w * c[i - 1]
        d[i] -= w * d[i - 1]
    m = [0.0] * n
    m[-1] = d[-1] / b[-1]
    for i in range(n - 2, -1, -1):
        m[i] = (d[i] - c[i] * m[i + 1]) / b[i]

    def seg(v):
        i = min(max(0, next((k for k in range(n - 1) if v < x[k + 1]), n - 2)), n - 2)
        return i, h[i], (x[i + 1] - v) / h[i], (v - x[i]) / h[i]

    def f(v):
        if v < x[0] or v > x[-1]:
            e = 0 if v < x[0] else n - 1
            return y[e] + df(x[e]) * (v - x[e])
        i, hi, A, B = seg(v)
        return A * y[i] + B * y[i + 1] + ((A ** 3 - A) * m[i] + (B ** 3 - B) * m[i + 1]) * hi * hi / 6

    def df(v):
        v = min(max(v, x[0]), x[-1])
        i, hi, A, B = seg(v)
        return ((y[i + 1] - y[i]) / hi - (3 * A * A - 1) / 6 * hi * m[i] + (3 * B * B - 1) / 6 * hi * m[i + 1])

    return f, df


def invert(f, target, lo, hi):
    """v in [lo, hi] with f(v) = target (f rising), by bisection."""
    if not f(lo) <= target <= f(hi):
        return None
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if f(mid) < target else (lo, mid)
    return (lo + hi) / 2


class Fit:
    """The behavioural oscillator and divider path at one corner, from a characterisation folder."""

    def __init__(self, char_dir, channel_mhz, vdd):
        sc, curves = read_char(char_dir)
        self.sc = sc
        self.nint, self.frac, self.target = fcw(channel_mhz)
        self.band = int(sc["band"]) if "band" in sc else self.pick_band(curves, vdd, self.target)
        pts = curves[self.band]
        self.f, self.df = spline(pts)
        self.v0 = invert(self.f, self.target, pts[0][0], pts[-1][0])
        if self.v0 is None:
            raise spicelib.BenchError(f"band {self.band} does not reach {self.target / 1e6:.3f} MHz")
        self.kvco = self.df(self.v0)
        i = max(k for k in range(len(pts) - 1) if pts[k][0] <= self.v0)
        self.kvco_chord = (pts[i + 1][1] - pts[i][1]) / (pts[i + 1][0] - pts[i][0])
        # d_osc table: the spline every 5 mV over the curve's span
        n = int(round((pts[-1][0] - pts[0][0]) / 5e-3))
        self.table = [(pts[0][0] + k * (pts[-1][0] - pts[0][0]) / n,) for k in range(n + 1)]
        self.table = [(v, self.f(v)) for (v,) in self.table]
        self.cvar = sc["vco_cvar_f"]
        self.icp = int(sc.get("icp_code", 5))
        # carry_latency_cycles counts as the dsm does (a p set on fb after divider edge k first counts in the
        # period ending at edge k + L; docs/notes/23); the bench top's LAT counts the period that starts at
        # edge k + LAT (benches/behav/settle_top.sv): LAT = L - 1
        self.chain_latency = int(sc["carry_latency_cycles"])
        if not 1 <= self.chain_latency <= 3:
            raise spicelib.BenchError(f"carry_latency_cycles {self.chain_latency}: 1 to 3 expected")
        self.latency = self.chain_latency - 1
        self.T = 1 / self.target
        # ck_vco and div_rt edges: a dac_bridge ramps linearly over t_rise, 20-80 % is 0.6 of it
        self.t_ck_rise = sc.get("ckvco_rise_2080_s", 30e-12 * 0.6) / 0.6
        self.t_ck_fall = sc.get("ckvco_fall_2080_s", 30e-12 * 0.6) / 0.6
        self.t_div_rise = sc.get("divrt_rise_2080_s", 30e-12 * 0.6) / 0.6
        self.t_div_fall = sc.get("divrt_fall_2080_s", 30e-12 * 0.6) / 0.6
        # div_rt rises b after a ck_vco falling edge (both at vdd/2), 0 <= b < T: from the two delays, which
        # the folder gives from the same tank crossing
        self.b = (sc["div_delay_s"] - sc["ckvco_delay_s"]) % self.T
        self.t_div_buf = T_CK_BUF + self.t_ck_fall / 2 - self.t_div_rise / 2 + self.b
        if not 0 < self.t_div_buf < self.T:
            self.t_div_buf += self.T if self.t_div_buf <= 0 else -self.T

    @staticmethod
    def pick_band(curves, vdd, target):
        """As benches/loop.py: the band whose mid-window (0.5 VDD) frequency is nearest the channel."""
        return min(curves, key=lambda b: abs(spline(curves[b])[0](0.5 * vdd) - target))

    def describe(self):
        return (f"band {self.band}, vtune {self.v0:.4f} V for {self.target / 1e6:.4f} MHz, Kvco "
                f"{self.kvco / 1e6:.2f} MHz/V (spline; chord of its segment {self.kvco_chord / 1e6:.2f}), "
                f"Cvar {self.cvar * 1e15:.0f} fF, chain latency {self.chain_latency} (the top's LAT {self.latency}), div_rt {self.b * 1e12:.1f} ps after "
                f"a ck_vco fall, pump code {self.icp}")


# ---------------------------------------------------------------------------------------------------------
# The co-simulated top and the deck
# ---------------------------------------------------------------------------------------------------------

def build(folder, dsm_latency=0):
    """Verilate benches/behav/settle_top.sv with rtl/mango_dsm.sv through ngspice's vlnggen (as
    benches/dsm_cosim.py builds the dsm alone); return the library's path."""
    name = f"settle_top_l{dsm_latency}_pre{PRE}"
    cwd = os.path.join(os.path.abspath(folder), name + "_build")
    os.makedirs(cwd, exist_ok=True)
    shutil.copy(os.path.join(BEHAV, "settle_top.sv"), os.path.join(cwd, name + ".v"))
    out = os.path.join(os.path.abspath(folder), name + ".so")
    if os.path.exists(out):
        os.remove(out)
    cmd = ["ngspice", "vlnggen", "--", "--timescale", "1fs/1fs", "--top-module", "settle_top",
           f"-GDSM_LATENCY={dsm_latency}", f"-GPRE={PRE}", os.path.join(ROOT, "rtl", "mango_dsm_pkg.sv"),
           os.path.join(cwd, name + ".v"), os.path.join(ROOT, "rtl", "mango_dsm.sv")]
    run = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    if os.path.exists(os.path.join(cwd, name + ".so")):
        os.replace(os.path.join(cwd, name + ".so"), out)
    if run.returncode != 0 or not os.path.exists(out):    # vlnggen exits 0 when Verilator fails (note 54)
        with open(os.path.join(folder, name + ".log"), "w") as f:
            f.write(run.stdout + run.stderr)
        raise spicelib.BenchError(f"Verilator build of {name} failed: see {folder}/{name}.log")
    return out


def behavioural_lines(fit, model, vdd, fb="fb", rst="dsm_rst_a", mmd_rst="mmd_rst", mode="normal",
                      dither=True, vtune="vtune"):
    """Oscillator, divider, accumulator and their bridges: ck_vco, div_rt, e7..e0 from vtune and fb."""
    m = MODES[mode]
    word = (fit.nint << 16) | fit.frac
    lvl = lambda b: "s_one" if b else "s_zero"
    bus_in = ["s_clk", "s_osc", "s_rstn", "s_mrst", *(lvl(b) for b in bits(fit.latency, 2)), "s_dec", "s_zero",
              lvl(dither), lvl(m >> 1 & 1), lvl(m & 1),
              *(lvl(b) for b in bits(word, 21))]
    dig_e = [f"s_e{i}" for i in range(7, -1, -1)]
    dig_p = [f"s_p{i}" for i in range(3, -1, -1)]
    cntl = " ".join(f"{v:.5f}" for v, _ in fit.table)
    freq = " ".join(f"{f:.1f}" for _, f in fit.table)
    return [
        f"* oscillator: d_osc on {vtune}, the band {fit.band} spline every 5 mV (benches/settle.py, Fit)",
        f"aosc {vtune} s_osc vco_osc",
        f".model vco_osc d_osc(cntl_array=[{cntl}]",
        f"+ freq_array=[{freq}]",
        "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13)",
        "* fb, the dsm's reset and the divider's restart into the cosim, retimed T_RETIME after an oscillator",
        "* rising edge: d_cosim lost inputs that came within a few ps of another (docs/notes/84)",
        f"as_in [{fb} {rst} {mmd_rst}] [s_fba s_rsta s_mrsta] s_adc",
        f".model s_adc adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay={T_ADC:.4g} "
        f"fall_delay={T_ADC:.4g})",
        "* fb is caught on its rising edge first (s_fbq, cleared once s_clk is up): at ff its pulse (~0.37 ns) is",
        "* shorter than the oscillator's period and a plain sample of fb missed about one edge in ten (docs/notes/122)",
        "as_fbc s_one s_fba NULL s_clk s_fbq NULL s_cap",
        ".model s_cap d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
        "as_rt1 s_fbq s_osc NULL NULL s_clk NULL s_rt",
        "as_rt2 s_rsta s_osc NULL NULL s_rstn NULL s_rt",
        "as_rt3 s_mrsta s_osc NULL NULL s_mrst NULL s_rt",
        f".model s_rt d_dff(clk_delay={T_RETIME:.4g} set_delay=1e-12 reset_delay=1e-12)",
        "* the decision, retimed fast for the ck_vco window's close alone (the accumulator's clock stays s_clk): the",
        "* window follows fb by events, whatever the DTC's latency (docs/notes/157)",
        "as_rt4 s_fbq s_osc NULL NULL s_dec NULL s_rtd",
        f".model s_rtd d_dff(clk_delay={T_DEC:.4g} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 "
        "fall_delay=1e-12)",
        "as_one s_one s_pu", ".model s_pu d_pullup(load=0)",
        "as_zero s_zero s_pd", ".model s_pd d_pulldown(load=0)",
        "* accumulator and divider (benches/behav/settle_top.sv): outputs 1 ps after their inputs",
        f"as_top [{' '.join(bus_in)}] [s_cfg {' '.join(dig_e + dig_p)} s_div s_ckx] s_cosim",
        f".model s_cosim d_cosim(simulation=\"{model}\" delay={T_COSIM:.4g} queue_size=4096)",
        f"* e: the dsm's {T_E * 1e9:.1f} ns after its clock; ck_vco {T_CK_BUF * 1e12:.0f} ps; div_rt to sit "
        f"{fit.b * 1e12:.1f} ps after its ck_vco fall",
        *(f"as_be{i} s_e{i} s_ed{i} s_ebuf" for i in range(8)),
        f".model s_ebuf d_buffer(rise_delay={T_E:.4g} fall_delay={T_E:.4g})",
        "as_bck s_ckx s_ckd s_ckbuf",
        f".model s_ckbuf d_buffer(rise_delay={T_CK_BUF:.4g} fall_delay={T_CK_BUF:.4g})",
        "as_bdv s_div s_divd s_dvbuf",
        f".model s_dvbuf d_buffer(rise_delay={fit.t_div_buf:.5g} fall_delay={fit.t_div_buf:.5g})",
        f"as_de [{' '.join(f's_ed{i}' for i in range(7, -1, -1))}] [e7 e6 e5 e4 e3 e2 e1 e0] s_edac",
        f".model s_edac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4g} input_load=1e-15 "
        "t_rise=30e-12 t_fall=30e-12)",
        "as_dck [s_ckd] [ck_vco] s_ckdac",
        f".model s_ckdac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4g} input_load=1e-15 "
        f"t_rise={fit.t_ck_rise:.4g} t_fall={fit.t_ck_fall:.4g})",
        "as_ddv [s_divd] [div_rt] s_dvdac",
        f".model s_dvdac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4g} input_load=1e-15 "
        f"t_rise={fit.t_div_rise:.4g} t_fall={fit.t_div_fall:.4g})",
    ]


def lf_inner_nodes(netlist):
    """Inner nets of the loop filter's subcircuit in the corner's netlist."""
    text = open(netlist).read()
    sub = re.search(r"(?ims)^\.subckt\s+lf\s+(.*?)$(.*?)^\.ends", text)
    ports = sub.group(1).split()
    nodes = set()
    for line in sub.group(2).splitlines():
        f = line.split()
        if f and f[0][0].lower() in "xrc":
            for n in f[1:3]:
                if n not in ports and not n.startswith("{") and n != "0":
                    nodes.add(n)
    return sorted(nodes)


def deck(e, fit, model, tag, t_stop, t_ref0=1.0, t_rstb=None, t_step=None, vtune0=None, tmax=None, pair=None):
    """The settle deck. Without t_ref0 the reference never comes and the PFD stays reset (start-up run).
    pair: (plain tag, stepped tag): the deck of the forked pair (benches/forkrun.py) with t_step: both references,
    chosen by the external source sel (0 plain, 1 stepped; the two are one edge list up to t_step), and no
    .control section; returns (text, saved vectors, commands before the run, {tag: commands after it})."""
    vdd = e["vdd"]
    vtune0 = fit.v0 if vtune0 is None else vtune0
    t_rstb = t_stop + 1e-9 if t_rstb is None else t_rstb
    inner = lf_inner_nodes(e["netlist"])
    ics = " ".join(f"v(xlf.{n})={vtune0:.5f}" for n in inner)
    ic = bits(fit.icp, 5)
    save = ["v(ref)", "v(fb)", "v(div_rt)", "v(vtune)", "v(vctrl)", *(f"v(xlf.{n})" for n in inner)]
    lines = [
        f"* settle run ({tag}): transistor bias, pfd, cp, lf, dtc; behavioural oscillator and divider",
        spicelib.header_lines(e).rstrip(),
        f".include {spicelib.STDCELL}",
        "vdd vdd 0 {vdd}",
        "* the logic's outputs other than the accumulator's hold still in lock: DC at the values it drives (the",
        "* pump code ICP_TABLE[band] + the channel term, the model's icp_code task; hold 0); the start's pulses PWL",
        f"ven en 0 {vdd}",
        "* the DTC enabled 2 ns after power-up, as the sequencer will (its arm latch starts cleared)",
        f"vdtcen dtc_en 0 pwl(0 0 2e-9 0 2.03e-9 {vdd})",
        *(f"vicp{4 - i} icp{4 - i} 0 {ic[i] * vdd}" for i in range(5)),
        "vhold2 hold2 0 0", "vhold1 hold1 0 0", "vhold0 hold0 0 0",
        f"vrstb rstb 0 pwl(0 0 {t_rstb:.6e} 0 {t_rstb + 30e-12:.6e} {vdd})",
        f"vmrst mmd_rst 0 pwl(0 {vdd} {T_REL:.6e} {vdd} {T_REL + 30e-12:.6e} 0)",
        f"vdsmr dsm_rst_a 0 pwl(0 {vdd} 1e-10 {vdd} 1.3e-10 0 1e-9 0 1.03e-9 {vdd})",
        *([f"vref ref 0 pwl({ref_pwl(t_ref0, t_stop, vdd, t_step, STEP_PS * 1e-12)})"] if pair is None else [
            "* the forked pair: the plain reference and the stepped one, the same edges up to the step; sel (set",
            "* by benches/forkrun.py: 0 in the plain branch, 1 in the stepped one) picks one",
            f"vref_a ref_a 0 pwl({ref_pwl(t_ref0, t_stop, vdd, None, STEP_PS * 1e-12)})",
            f"vref_b ref_b 0 pwl({ref_pwl(t_ref0, t_stop, vdd, t_step, STEP_PS * 1e-12)})",
            "vsel sel 0 dc 0 external",
            "bref ref 0 v = v(sel) > 0.5 ? v(ref_b) : v(ref_a)"]),
        "* the transistor blocks, wired as in blocks/mango.sp",
        "xbias en i_cp i_dtc i_cml i_buf vdd 0 bias",
        "xpfd ref fb rstb up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 i_cp hold2 hold1 hold0 vctrl vdd 0 cp",
        "xlf vctrl vtune 0 lf",
        "xdtc ck_vco div_rt e7 e6 e5 e4 e3 e2 e1 e0 dtc_en i_dtc fb vdd 0 dtc",
        f"* the varactors at vtune (vco_cvar_f, the folder's charge per volt over the oscillation)",
        f"cvar vtune 0 {fit.cvar:.5g}",
        "* wire loads between blocks, as blocks/mango.sp (10 fF a net)",
        *(f"cw_{n} {n} 0 10f" for n in ("up", "dn", "upb", "dnb", "vctrl", "vtune", "ck_vco", "div_rt", "fb")),
        *behavioural_lines(fit, model, vdd),
        f".ic v(vtune)={vtune0:.5f} v(vctrl)={vtune0:.5f} {ics}",
        ".options method=trap reltol=1e-3",
        "* the dtc bench's tolerance; XSPICE lowers trtol to 1 for the whole deck, xtrtol puts back the default",
        "* 7 that the dtc bench runs with (docs/notes/52); the step cap: docs/notes/81",
        f".tran 10p {t_stop:.6e} 0 {TMAX if tmax is None else tmax:.3g}"]
    before = ["set xtrtol=7", f"save {' '.join(save)}"]

    def after(name):
        return ["rusage totiter traniter trantime", f"wrdata {name}.dat {' '.join(save)}",
                f"eprvcd {' '.join(VCD_NODES)} > {name}.vcd"]
    if pair is not None:
        return "\n".join(lines + [".end"]) + "\n", save, before, {name: after(name) for name in pair}
    lines += [".control", *before, "run", *after(tag), ".endc", ".end"]
    return "\n".join(lines) + "\n", save


def read_dat(path, names):
    cols = spicelib.read_wrdata(path)
    if len(cols) < 2 * len(names):
        raise spicelib.BenchError(f"{path}: {len(cols)} columns, {2 * len(names)} expected")
    return cols[0], {n: cols[2 * i + 1] for i, n in enumerate(names)}


def vcd_edges(changes, name, value="1"):
    return [t for t, b in changes.get(name, []) if b == value]


def nearest_pairs(refs, fbs, span=5e-9):
    """(ref edge, fb edge - ref edge in ps) for each reference edge with an fb edge within span."""
    out, j = [], 0
    for r in refs:
        while j + 1 < len(fbs) and abs(fbs[j + 1] - r) < abs(fbs[j] - r):
            j += 1
        if fbs and abs(fbs[j] - r) < span:
            out.append((r, 1e12 * (fbs[j] - r)))
    return out


def spice(e, name, text):
    """One ngspice run; returns (log, wall seconds). d_cosim cannot step back: when ngspice rejects a step
    after the cosim has run to it, it says "XSPICE time is behind vtime" (harmless: no input is lost); an
    input event that fell behind the cosim's time ("simulated event is in the past") fails the run."""
    t0 = time.time()
    log = spicelib.run(e["dir"], name, text)
    cosim_dropped(name, log)
    return log, time.time() - t0


def cosim_dropped(name, log):
    if "simulated event is in the past" in log:
        raise spicelib.BenchError(f"ngspice {name}: d_cosim dropped an input event (see {name}.log)")


def spice_pair(e, name, text, fork_at, before, after):
    """The forked pair (spicelib.run_pair, benches/forkrun.py): NAME.sp run once to fork_at, then as two branches,
    the first with sel = 0 and the second with sel = 1 (after: {tag: commands}, in that order), each writing
    TAG.log, .dat and .vcd, both at once. Returns ((the second's log, the first's), wall seconds); any error or a
    dropped d_cosim event fails the bench."""
    logs, wall = spicelib.run_pair(e["dir"], name, text, fork_at, before, after)
    tags = list(after)
    for tag in tags:
        cosim_dropped(tag, logs[tag])
    return (logs[tags[-1]], logs[tags[0]]), wall


# ---------------------------------------------------------------------------------------------------------
# The run
# ---------------------------------------------------------------------------------------------------------

def run(e, char_dir, channel_mhz=2441.7, dsm_latency=0, log=sys.stderr, t_acquire=None, on_lock=None, twin=False):
    """The settle run at the corner of e (spicelib.env()) from the characterisation folder char_dir.

    dsm_latency: the accumulator's CARRY_LATENCY (0: rtl/mango_dsm.sv's default).
    on_lock: called with the freq_error_khz figure as soon as it is read, before any check of the step (DR-24).
    twin: run a plain twin with the stepped run (one run forked 1 ns before the step, benches/forkrun.py) and read
    the response on their difference (docs/notes/85);
    without it the run is single and its wander is held against WANDER_MAX of the overshoot.
    Returns a dict: figures (freq_error_khz, step_overshoot_ps, step_rise_ns, step_settle_ns, and more), end
    (the lock window's end state), step (the response record [(ns after the step, ps)]), transient (t_us,
    vtune_v, and the phase record for a plot), fit, times (wall seconds and the deck's rate).
    """
    t_acquire = T_ACQUIRE if t_acquire is None else t_acquire
    d = e["dir"]
    vdd = e["vdd"]
    fit = Fit(char_dir, channel_mhz, vdd)
    print("settle: " + fit.describe(), file=log)
    pts = read_char(char_dir)[1][fit.band]
    v_start = invert(fit.f, fit.target + START_OFFSET_HZ, pts[0][0], pts[-1][0])
    if v_start is None:
        raise spicelib.BenchError(f"band {fit.band} does not reach {(fit.target + START_OFFSET_HZ) / 1e6:.3f} MHz")
    print(f"settle: started {START_OFFSET_HZ / 1e3:.0f} kHz above the channel: vtune {v_start:.5f} V "
          f"(the channel's {fit.v0:.5f} V)", file=log)
    model = build(d, dsm_latency)
    # 1. start-up run, pump held off: the DTC's fb edges after the divider's release
    t_su = T_REL + T_STARTUP
    text, names = deck(e, fit, model, "settle_start", t_su, vtune0=v_start)
    out, wall_su = spice(e, "settle_start", text)
    t, w = read_dat(os.path.join(d, "settle_start.dat"), names)
    fb_edges = [x for x in rises(t, w["v(fb)"], vdd / 2) if x > T_REL]
    if len(fb_edges) < 4:
        raise spicelib.BenchError(f"{len(fb_edges)} fb edges within {T_STARTUP * 1e9:.0f} ns of the release")
    if len(fb_edges) >= 5:
        # fb periods less the reference's over the last conversions: ~0 once the DTC has settled (docs/notes/123)
        dp = [1e12 * (b - a - 1 / F_REF) for a, b in zip(fb_edges[-4:-1], fb_edges[-3:])]
        print("settle: start-up fb periods less 10 ns, last three (ps): " + " ".join(f"{x:.1f}" for x in dp),
              file=log)
    rate_su = t_su * 1e9 / (wall_su / 60)
    print(f"settle: start-up run {t_su * 1e9:.0f} ns in {wall_su:.0f} s ({rate_su:.0f} ns a minute); fb edges "
          + " ".join(f"{x * 1e9:.3f}" for x in fb_edges), file=log)
    # 2. the main run: the reference laid on the next fb edge, the PFD released 1 ns before it
    t_ref0 = fb_edges[-1] + 1 / F_REF
    t_open = t_ref0 + t_acquire
    t_step = t_open + WINDOW
    t_stop = t_step + RESPONSE
    print(f"settle: main run {t_stop * 1e6:.3f} us; at the start-up run's rate {t_stop * 1e9 / rate_su:.1f} minutes "
          f"(the loop running costs about 1.2x more a nanosecond, docs/notes/81)", file=log)
    if twin:
        # the stepped run and its plain twin as one run forked 1 ns before the step (benches/forkrun.py)
        text, names, before, after = deck(e, fit, model, "settle_pair", t_stop, t_ref0, t_ref0 - 1e-9, t_step,
                                          vtune0=v_start, pair=("settle_plain", "settle"))
        decks = {tag: (None, names) for tag in ("settle", "settle_plain")}
        (out, _), wall = spice_pair(e, "settle_pair", text, t_step - 1e-9, before, after)
    else:
        decks = {"settle": deck(e, fit, model, "settle", t_stop, t_ref0, t_ref0 - 1e-9, t_step, vtune0=v_start)}
        out, wall = spice(e, "settle", decks["settle"][0])
    print(f"settle: d_cosim stepped back {out.count('behind vtime')} times (harmless, see spice())", file=log)
    rate = t_stop * 1e9 / (wall / 60)
    print(f"settle: main run {t_stop * 1e6:.3f} us in {wall:.0f} s ({rate:.0f} ns a minute)"
          + (", its plain twin forked from it 1 ns before the step" if twin else ", single"), file=log)
    t, w = read_dat(os.path.join(d, "settle.dat"), decks["settle"][1])
    vcd = dsm_cosim.read_vcd(os.path.join(d, "settle.vcd"))
    plain = plain_run = None
    if twin:
        pvcd = dsm_cosim.read_vcd(os.path.join(d, "settle_plain.vcd"))
        pt, pw = read_dat(os.path.join(d, "settle_plain.dat"), decks["settle_plain"][1])
        plain, plain_run = vcd_edges(pvcd, "s_osc"), (pt, pw, pvcd)
    return measure(e, fit, t, w, vcd, t_ref0, t_open, t_step, t_stop,
                   dict(startup_s=wall_su, main_s=wall, rate_startup_ns_min=rate_su, rate_ns_min=rate), log,
                   plain, plain_run, on_lock)


def vco_phase(osc, times, f_hz):
    """The oscillator's delay against an ideal clock at f_hz, at each of times: (ideal count - count) / f_hz,
    the count interpolated between the oscillator's edges (its phase is linear between them)."""
    out, i = [], 0
    for x in times:
        while i + 2 < len(osc) and osc[i + 1] <= x:
            i += 1
        n = i + (x - osc[i]) / (osc[i + 1] - osc[i])
        out.append(((x - osc[0]) * f_hz - n) / f_hz)
    return out


def lost_fb(vcd, fb_edges, t_from, t_end):
    """fb edges (the analog crossings) after t_from that the retimed clock s_clk did not follow within half a
    reference period: an fb edge the accumulator never saw (docs/notes/122). s_clk comes 1.1-1.5 ns after fb.
    An edge within half a reference period of the record's end t_end is not judged: its s_clk may come after the
    run has stopped (the CI run of dd80df6 at ss: the plain twin's last fb edge 9 ps before the end, read as lost)."""
    clk = vcd_edges(vcd, "s_clk")
    lost = 0
    for x in fb_edges:
        if t_from < x <= t_end - 0.5 / F_REF:
            i = bisect.bisect_left(clk, x)
            lost += not (i < len(clk) and clk[i] - x < 0.5 / F_REF)
    return lost


def cosim_errors(vcd, t_from, latency, frac):
    """Edges that the co-simulated top lost or mishandled, read from the deck's digital nodes after t_from:
    divider periods other than 16 + p oscillator periods (p as the chain's latency picks it), fb edges after
    which the accumulator's e did not move (from the third after t_from, once the reset code has left the
    E pipeline; only where frac moves acc[15:8] every edge: at 0.417, by 106-107), and ck_vco falls that are
    not at an oscillator rising edge."""
    osc = vcd_edges(vcd, "s_osc")
    div = [x for x in vcd_edges(vcd, "s_div") if x > t_from]
    times = {n: [x for x, _ in vcd.get(n, [])] for n in P_NODES + E_NODES + ["s_osc"]}

    def at(names, x):
        """The bus of names (MSB first) at time x (dsm_cosim.value_at, by bisection)."""
        v = 0
        for n in names:
            i = bisect.bisect_right(times[n], x) - 1
            v = v << 1 | (int(vcd[n][i][1]) if i >= 0 else 0)
        return v

    p_at = [at(P_NODES, x + 1e-13) for x in div]      # p standing at each divider edge
    count = 0
    for k in range(2, len(div)):
        a, b = div[k - 1], div[k]
        n = bisect.bisect_left(osc, b - 1e-13) - bisect.bisect_left(osc, a - 1e-13)
        p = at(P_NODES, b - 1e-13) if latency == 0 else p_at[k - latency]
        count += n != 16 + p
    clk = [x for x in vcd_edges(vcd, "s_clk") if x > t_from][3:] if 256 <= frac <= 65024 else []
    still = sum(at(E_NODES, c - 1e-13) == at(E_NODES, c + 1e-9) for c in clk)
    ck = 0
    for x, b in vcd.get("s_ckx", []):
        if x > t_from and b == "0":
            ck += at(["s_osc"], x + 1e-13) != 1
    return dict(count=count, dsm=still, ck=ck)


def measure(e, fit, t, w, vcd, t_ref0, t_open, t_step, t_stop, times, log, plain=None, plain_run=None,
            on_lock=None):
    vdd = e["vdd"]
    err = cosim_errors(vcd, T_REL, fit.latency, fit.frac)
    err["fb"] = lost_fb(vcd, rises(t, w["v(fb)"], vdd / 2), T_REL, t[-1])
    if plain_run is not None:
        pt, pw, pvcd = plain_run
        perr = cosim_errors(pvcd, T_REL, fit.latency, fit.frac)
        perr["fb"] = lost_fb(pvcd, rises(pt, pw["v(fb)"], vdd / 2), T_REL, pt[-1])
        err = {k: v + perr[k] for k, v in err.items()}
    print(f"settle: cosim check (both runs): {err['count']} divider periods other than 16 + p, {err['dsm']} fb "
          f"edges without an accumulator step, {err['fb']} fb edges that never reached it, {err['ck']} ck_vco "
          f"falls off an oscillator edge", file=log)
    if any(err.values()):
        raise spicelib.BenchError(f"the co-simulated top lost or mishandled edges: {err}")
    osc_all = vcd_edges(vcd, "s_osc")
    osc = [x for x in osc_all if t_open <= x <= t_step]
    if len(osc) < 1000:
        raise spicelib.BenchError(f"only {len(osc)} oscillator periods in the lock window")
    f_mean = (len(osc) - 1) / (osc[-1] - osc[0])
    # the same mean from vtune through the fitted curve (what d_osc integrates), as a check of the edge count
    idx = [i for i, x in enumerate(t) if t_open <= x <= t_step]
    f_int = sum((t[i + 1] - t[i]) * (fit.f(w["v(vtune)"][i]) + fit.f(w["v(vtune)"][i + 1])) / 2
                for i in idx[:-1]) / (t[idx[-1]] - t[idx[0]])
    print(f"settle: freq error {(f_mean - fit.target) / 1e3:.1f} kHz over the window (from vtune through the "
          f"curve {(f_int - fit.target) / 1e3:.1f} kHz)", file=log)
    if on_lock is not None:
        on_lock((f_mean - fit.target) / 1e3)        # printed before any check of the step (DR-24)
    refs = rises(t, w["v(ref)"], vdd / 2)
    fbs = rises(t, w["v(fb)"], vdd / 2)
    divs = rises(t, w["v(div_rt)"], vdd / 2)
    pe = nearest_pairs(refs, fbs)
    win = [p for r, p in pe if t_open <= r < t_step]
    if len(win) < 90:
        raise spicelib.BenchError(f"{len(win)} fb edges near the reference's in the lock window")
    # Step response: the divider's output phase, read as the oscillator's delay against an ideal clock at the
    # lock window's mean frequency, at each reference instant (k/F_REF from the first edge, the step not
    # added). The DTC's residual is in fb but not in the oscillator's phase; the window's own slow drift
    # (what freq_error_khz measures: today's DTC residual wanders a few ps a microsecond) is taken out by the
    # clock's frequency (docs/notes/82). 0 before the step (mean over its last 100 ns), STEP_PS once settled:
    # the figures on the least-squares fit of benches/stepfit.py (DR-19).
    k_step = round((t_step - t_ref0) * F_REF)
    grid = [t_ref0 + k / F_REF for k in range(int((t_stop - t_ref0) * F_REF))]
    grid = [x for x in grid if osc_all[0] < x < osc_all[-1]]
    if len(grid) < k_step + 50:
        raise spicelib.BenchError("the step-response record is too short")
    # the ideal clock runs at the oscillator's mean frequency over the last 300 ns before the step, so that the
    # pull-in's tail (the start 200 kHz above the channel: its mean over the window is the lock figure) leaves
    # the least slope at the step (docs/notes/140)
    last = [x for x in osc_all if t_step - 300e-9 <= x <= t_step]
    f_clk = (len(last) - 1) / (last[-1] - last[0])
    theta = vco_phase(osc_all, grid, f_clk)
    own = theta
    if plain is not None:
        # less the plain run's: the response alone (the same ideal clock in both, so only the counts differ)
        if len(plain) < 1000 or abs(plain[0] - osc_all[0]) > 1e-15:
            raise spicelib.BenchError("the plain run's oscillator record does not match the stepped run's")
        theta = [a - b for a, b in zip(theta, vco_phase(plain, grid, f_clk))]
    before = theta[k_step - 10:k_step]
    base = sum(before) / len(before)
    resp = [(x - grid[k_step], 1e12 * (th - base)) for x, th in zip(grid[k_step:], theta[k_step:])]
    print("settle: step response (ns, ps) " + " ".join(f"{dt * 1e9:.0f}:{r:.1f}" for dt, r in resp[::5]), file=log)
    try:
        step_figs = read_step(resp, grid, own, t_open, t_step, plain is None, log)
    except spicelib.BenchError as err:
        # the lock figure and the end state stand; the step's figures are left out (the row that reads them
        # fails for a missing figure) and the reason is printed
        print(f"settle: the step's response could not be read: {err}", file=log)
        step_figs = dict(step_read_error=str(err))
    mean_w = sum(win) / len(win)
    # end state: means over the last reference period before the step; phases over its last 100 ns
    last = [i for i, x in enumerate(t) if t_step - 1 / F_REF <= x < t_step]
    avg = lambda n: sum(w[n][i] for i in last) / len(last)
    fb_pe = [p for r, p in pe if t_step - 100e-9 <= r < t_step]
    div_pe = nearest_pairs([r for r in refs if t_step - 100e-9 <= r < t_step], divs, 8e-9)
    end = {n[2:-1]: avg(n) for n in w if n.startswith("v(") and n not in ("v(ref)", "v(fb)", "v(div_rt)")}
    end["fb_minus_ref_s"] = sum(fb_pe) / len(fb_pe) * 1e-12
    end["divrt_minus_ref_s"] = sum(p for _, p in div_pe) / len(div_pe) * 1e-12
    end["t_s"] = t_step
    figures = dict(freq_error_khz=(f_mean - fit.target) / 1e3, **step_figs, step_ps=STEP_PS,
                   freq_error_vtune_khz=(f_int - fit.target) / 1e3,
                   pfd_error_rms_ps=math.sqrt(sum((p - mean_w) ** 2 for p in win) / len(win)),
                   phase_offset_ps=end["fb_minus_ref_s"] * 1e12, vtune_v=end["vtune"], band=fit.band,
                   icp_code=fit.icp, kvco_mhz_v=fit.kvco / 1e6, rate_ns_min=times["rate_ns_min"],
                   settle_run_min=(times["startup_s"] + times["main_s"]) / 60)
    step = [(dt * 1e9, r) for dt, r in resp]
    k = max(1, len(t) // 4000)
    transient = dict(t_us=[x * 1e6 for x in t[::k]], vtune_v=w["v(vtune)"][::k],
                     pe=[(r * 1e6, p) for r, p in pe],
                     theta=[(x * 1e6, (th - base) * 1e12) for x, th in zip(grid, theta) if x >= t_open - 200e-9],
                     t_open_us=t_open * 1e6, t_step_us=t_step * 1e6, target_mhz=fit.target / 1e6)
    return dict(figures=figures, end=end, step=step, transient=transient, fit=fit.describe(), times=times,
                windows=dict(t_ref0=t_ref0, t_open=t_open, t_step=t_step, t_stop=t_stop))


def read_step(resp, grid, own, t_open, t_step, single, log):
    """The step's figures from its response resp [(s after the step, ps)]: the least-squares fit's overshoot,
    first time at the step and 10 % settling (benches/stepfit.py, DR-19), the raw peak, and the window's wander
    (own: the stepped run's oscillator delay at grid) against the overshoot (DR-25)."""
    settle_raw = None
    for dt, r in resp:
        if abs(r - STEP_PS) > 0.1 * STEP_PS:
            settle_raw = dt
    if settle_raw is None or settle_raw > resp[-1][0] - 100e-9:
        raise spicelib.BenchError("the step response did not stay within 10 % for the last 100 ns of the run")
    try:
        sf = stepfit.fit([dt * 1e9 for dt, _ in resp], [r for _, r in resp], STEP_PS)
    except ValueError as err:
        raise spicelib.BenchError(f"the step response's fit: {err}")
    if not sf["overshoot_ps"] > 0:
        raise spicelib.BenchError(f"the fitted response has no overshoot ({sf['overshoot_ps']:.3g} ps)")
    # The wander: the oscillator's delay at the reference instants of the window's microsecond, less its
    # least-squares line, peak to peak; in a single run it is in the response too and must stay under
    # WANDER_MAX of the overshoot (DR-25).
    wx = [(x, th) for x, th in zip(grid, own) if t_open <= x < t_step]
    mx, my = sum(x for x, _ in wx) / len(wx), sum(y for _, y in wx) / len(wx)
    slope = sum((x - mx) * (y - my) for x, y in wx) / sum((x - mx) ** 2 for x, _ in wx)
    dev = [1e12 * (y - my - slope * (x - mx)) for x, y in wx]
    wander = max(dev) - min(dev)
    wander_pct = 100 * wander / sf["overshoot_ps"]
    print(f"settle: step {STEP_PS:.0f} ps ({'single run' if single else 'less the plain twin'}): fit "
          f"overshoot {sf['overshoot_ps']:.2f} ps, first at the step {sf['rise_ns']:.1f} ns, 10 % settling "
          f"{sf['settle_ns']:.1f} ns, fit residual {sf['fit_rms_ps']:.2f} ps rms; the window's wander "
          f"{wander:.2f} ps peak to peak, {wander_pct:.2f} % of the overshoot (at most {100 * WANDER_MAX:.0f} % "
          f"where the run is single)", file=log)
    if single and wander_pct > 100 * WANDER_MAX:
        # the response of a single run carries that wander too: its figures are not the loop's (DR-25)
        raise spicelib.BenchError(f"the window's wander is {wander_pct:.2f} % of the overshoot, over "
                                  f"{100 * WANDER_MAX:.0f} %: the single run can't serve")
    peak_t, peak = max(resp, key=lambda x: x[1])
    return dict(step_overshoot_ps=sf["overshoot_ps"], step_rise_ns=sf["rise_ns"], step_settle_ns=sf["settle_ns"],
                step_fit_rms_ps=sf["fit_rms_ps"], step_wander_ps=wander, step_wander_pct=wander_pct,
                step_peak_ps=peak, step_peak_ns=peak_t * 1e9)


def plot(res, path, corner):
    """The lock transient of a run: vtune, and fb - ref with the window and the step marked (small PNG)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    tr = res["transient"]
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    ax[0].plot(tr["t_us"], tr["vtune_v"], lw=0.8)
    ax[0].set_ylabel("vtune (V)")
    ax[0].set_title(f"mango-synth settle run, corner {corner}, {tr['target_mhz']:.3f} MHz")
    ax[1].plot([r for r, _ in tr["pe"]], [p for _, p in tr["pe"]], ".", ms=2)
    ax[1].set_ylabel("fb - ref (ps)")
    ax[2].plot([r for r, _ in tr["theta"]], [p for _, p in tr["theta"]], lw=0.8)
    ax[2].set_ylabel("osc. delay (ps)")
    ax[2].set_xlabel("time (us)")
    for a in ax:
        a.axvspan(tr["t_open_us"], tr["t_step_us"], color="0.92", lw=0)
        a.axvline(tr["t_step_us"], color="grey", lw=0.5)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


# ---------------------------------------------------------------------------------------------------------
# The behavioural divider against the arithmetic (--check)
# ---------------------------------------------------------------------------------------------------------

def check_divider(e, char_dir, channel_mhz=2441.7, t_stop=100e-6, log=sys.stderr):
    """Fixed control at the curve's vtune for the FCW's exact frequency, no transistors: fb is div_rt
    delayed 2 ns. Checks: the oscillator's mean frequency against the curve; every divider period is
    16 + p oscillator periods, p as the accumulator set it (at the chain's latency) and Nint + c with c its
    carry; the divider's mean output frequency against F_REF; div_rt's offset after ck_vco's fall and
    ck_vco's edges only in the windows. Returns the number of failures."""
    d = e["dir"]
    vdd = e["vdd"]
    fit = Fit(char_dir, channel_mhz, vdd)
    model = build(d, 0)
    lines = [f"* settle: behavioural divider against the arithmetic, {channel_mhz} MHz, fixed vtune",
             f"vtune vtune 0 {fit.v0:.7f}",
             f"vmrst mmd_rst 0 pwl(0 {vdd} {T_REL:.6e} {vdd} {T_REL + 30e-12:.6e} 0)",
             f"vdsmr dsm_rst_a 0 pwl(0 {vdd} 1e-10 {vdd} 1.3e-10 0 1e-9 0 1.03e-9 {vdd})",
             *behavioural_lines(fit, model, vdd),
             "* fb: div_rt 2 ns later (an ideal DTC)",
             "ad_fb s_divd s_fbd s_fbbuf", ".model s_fbbuf d_buffer(rise_delay=2e-9 fall_delay=2e-9)",
             "ad_fbdac [s_fbd] [fb] s_ckdac",
             "cl1 ck_vco 0 10f", "cl2 div_rt 0 10f", "cl3 fb 0 10f",
             *(f"rl{i} e{i} 0 1meg" for i in range(8)),
             f".tran 10p {t_stop:.6e} 0 {TMAX:.3g}",
             ".control", "set xtrtol=7", "save v(ck_vco) v(div_rt)", "run",
             "wrdata check.dat v(ck_vco) v(div_rt)",
             f"eprvcd {' '.join(VCD_NODES)} > check.vcd", ".endc", ".end"]
    _, wall = spice(e, "check", "\n".join(lines) + "\n")
    vcd = dsm_cosim.read_vcd(os.path.join(d, "check.vcd"))
    t, w = read_dat(os.path.join(d, "check.dat"), ["ck", "div"])
    failures = 0

    def check(ok, what):
        nonlocal failures
        failures += 0 if ok else 1
        print(f"{'ok  ' if ok else 'FAIL'} {what}", file=log)

    osc = [x for x in vcd_edges(vcd, "s_osc") if x > T_REL]
    f_osc = (len(osc) - 1) / (osc[-1] - osc[0])
    check(abs(f_osc - fit.target) < 1e3, f"oscillator at fixed vtune {fit.v0:.5f} V: {f_osc / 1e6:.6f} MHz, "
                                         f"curve {fit.target / 1e6:.6f} MHz ({(f_osc - fit.target):+.1f} Hz)")
    div = [x for x in vcd_edges(vcd, "s_div") if x > T_REL]
    pnames = ["s_p3", "s_p2", "s_p1", "s_p0"]
    bad_count, bad_time, n_periods, carries = 0, 0, 0, 0
    j = 0
    p_at = [dsm_cosim.value_at(vcd, pnames, x) for x in div]        # p standing at each divider edge
    for k in range(2, len(div) - 1):      # from the second full period after the release
        while osc[j] < div[k - 1] - 1e-13:
            j += 1
        j0 = j
        while osc[j] < div[k] - 1e-13:
            j += 1
        count = j - j0
        pk = p_at[k - 1] if fit.latency == 1 else p_at[k - 2] if fit.latency == 2 and k >= 2 else None
        if pk is None:
            continue
        n_periods += 1
        carries += pk == fit.nint - 15
        bad_count += count != 16 + pk or pk not in (fit.nint - 16, fit.nint - 15)
        bad_time += abs(div[k] - div[k - 1] - count / f_osc) > 0.5e-12
    check(n_periods > 1000 and bad_count == 0,
          f"{n_periods} divider periods: each 16 + p = Nint + c oscillator periods, p standing at the edge "
          f"{fit.latency} before ({bad_count} wrong)")
    check(bad_time == 0, f"each period's length = its count x the oscillator period within 0.5 ps ({bad_time} not)")
    n_mean = fit.nint + carries / n_periods
    n_fcw = fit.nint + (fit.frac + 0.5) / 65536
    f_div = (len(div[1:-1]) - 1) / (div[-2] - div[1])
    k = len(div) - 3
    check(abs(f_div - F_REF) < 1e3,
          f"divider output {f_div / 1e6:.7f} MHz over {k} periods: {f_div - F_REF:+.1f} Hz (the accumulator's "
          f"remainder allows {F_REF / (k * n_fcw):.0f} Hz); mean count {n_mean:.6f}, the FCW's {n_fcw:.6f}")
    # analog: div_rt's offset after the preceding ck_vco fall; ck_vco falls only in windows
    ck_dn = rises(t, [-v for v in w["ck"]], -vdd / 2)
    dv_up = [x for x in rises(t, w["div"], vdd / 2) if x > T_REL]
    offs = [x - max(c for c in ck_dn if c <= x) for x in dv_up[:200]]
    check(all(abs(o - fit.b) < 0.5e-12 for o in offs),
          f"div_rt {min(offs) * 1e12:.2f}-{max(offs) * 1e12:.2f} ps after its ck_vco fall "
          f"(characterised {fit.b * 1e12:.2f} ps)")
    per_cycle = [sum(1 for c in ck_dn if a < c <= b) for a, b in zip(dv_up[:200], dv_up[1:201])]
    check(max(per_cycle) <= PRE + 11,
          f"ck_vco falls {min(per_cycle)}-{max(per_cycle)} times a divider period (window from {PRE} before "
          f"the divider edge to the first rise after the decision, fb 2 ns after div_rt, retimed {T_DEC * 1e12:.0f} "
          f"ps after the next oscillator edge)")
    err = cosim_errors(vcd, T_REL, fit.latency, fit.frac)
    check(not any(err.values()), f"the co-simulated top's record: {err}")
    print(f"settle check: {t_stop * 1e6:.0f} us in {wall:.0f} s", file=log)
    return failures


# ---------------------------------------------------------------------------------------------------------
# Alone: a test bench
# ---------------------------------------------------------------------------------------------------------

def main():
    e = spicelib.env()
    args = sys.argv[1:]
    channel = float(args[args.index("--channel") + 1]) if "--channel" in args else 2441.7
    try:
        if "--char" in args:
            char_dir = os.path.abspath(args[args.index("--char") + 1])
        else:
            sys.path.insert(0, BEHAV)
            import settle_char
            char_dir = os.path.join(e["dir"], "char")
            t0 = time.time()
            settle_char.make(e, char_dir, channel)
            print(f"settle: own characterisation in {time.time() - t0:.0f} s", file=sys.stderr)
        if "--check" in args:
            fails = check_divider(e, char_dir, channel)
            spicelib.figure("divider_check_failures", fails, "{:d}")
            if "--check-only" in args:
                return
        lat = int(args[args.index("--dsm-latency") + 1]) if "--dsm-latency" in args else 0
        res = run(e, char_dir, channel, lat)
    except spicelib.BenchError as err:
        spicelib.fail(str(err))
    for k, v in res["figures"].items():
        spicelib.figure(k, v)
    for k, v in res["end"].items():
        print(f"end {k} = {v:.6g}", file=sys.stderr)
    plot(res, os.path.join(e["dir"], "settle-lock.png"), e["corner"])


if __name__ == "__main__":
    main()
