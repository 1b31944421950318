"""The dsm (rtl/mango_dsm.sv) inside an ngspice deck, as an XSPICE d_cosim (Verilator or Icarus).

build(folder, carry_latency, backend) compiles rtl/mango_dsm_cosim.sv, the dsm with one input bus
and one output bus, into FOLDER with one command (nothing is written into the source tree):
Verilator through ngspice's vlnggen script (the default, cheap in a long run) or Icarus (ivlng).
deck_lines(...) gives the lines that put the dsm into a deck:
  fb (analog)  -> adc_bridge, threshold vdd/2, 1 ps  -> clk_fb
  FCW, mode, dither_en, restart: constants from d_pullup / d_pulldown (or a node through the bridge)
  p[3:0], e[7:0] -> dac_bridge, 0/vdd, 30 ps edges  -> analog nodes of the divider and the DTC
The deck's time step sets the bridge's sampling: adc_bridge reports fb's crossing at the first
time point after it (up to one step late); the dsm has nearly a divider cycle of slack, so this
moves nothing that the loop sees. Any XSPICE device makes ngspice lower trtol to 1 for the whole
deck: keep the deck's maximum time step (50 a VCO cycle), under which that costs nothing (note 52).

    python3 benches/dsm_cosim.py DIR [--cycles N]

proves it on ideal sources in DIR: the carries over N reference cycles against the exact count,
p toggling 8/9 at 2441.7 MHz, e = ~acc[15:8] with CARRY_LATENCY 1 and 2, the bridges' levels and
edges, for both backends; search mode with a restart from an analog node; and ngspice's time per
100 MHz cycle with and without the dsm. It prints failures = N and BENCH PASS or BENCH FAIL.
"""
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = [os.path.join(ROOT, "rtl", f) for f in ("mango_dsm_pkg.sv", "mango_dsm_cosim.sv", "mango_dsm.sv")]
MODES = {"normal": 0, "dtc_off": 1, "search": 2, "integer": 3}   # mango_dsm_pkg::dsm_mode_e
F_REF_HZ = 100e6


def fcw_for(f_out_hz, f_ref_hz=F_REF_HZ):
    """Register formula: Nint = floor(N), frac = round((N - Nint)*2^16 - 1/2), halves rounded up.
    The dither's mean 1/2 LSB brings the mean back to N within half an LSB (763 Hz)."""
    n = f_out_hz / f_ref_hz
    nint = math.floor(n)
    frac = math.floor((n - nint) * 65536 - 0.5 + 0.5)    # round(x) = floor(x + 1/2)
    return nint, min(max(frac, 0), 65535)


def model_name(carry_latency, backend="verilator"):
    return f"mango_dsm_cosim_l{carry_latency}" + (".so" if backend == "verilator" else ".vvp")


def build(folder, carry_latency=2, backend="verilator"):
    """Compile the dsm for d_cosim into FOLDER; return the model's path (what the deck loads).

    verilator: ngspice's vlnggen script (Verilator, then g++ into a shared library), about 15 s;
               the model runs in ngspice's own thread.
    icarus:    iverilog into a .vvp that d_cosim's ivlng runs; 0.1 s to build, but ivlng hands
               every accepted time step to the vvp thread, which costs far more in a long run.
    """
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    name = model_name(carry_latency, backend)
    out = os.path.join(folder, name)
    if backend == "icarus":
        cmd = ["iverilog", "-g2012", "-s", "mango_dsm_cosim",
               f"-Pmango_dsm_cosim.CARRY_LATENCY={carry_latency}", "-o", out, *RTL]
        cwd = folder
    elif backend == "verilator":
        # vlnggen names the library after the first .v file and works in the current folder:
        # give it a folder of its own with the wrapper copied there as NAME.v.
        cwd = os.path.join(folder, name[:-3] + "_build")
        os.makedirs(cwd, exist_ok=True)
        wrapper = os.path.join(cwd, name[:-3] + ".v")
        with open(RTL[1]) as src, open(wrapper, "w") as dst:
            dst.write(src.read())
        cmd = ["ngspice", "vlnggen", "--", "--timescale", "1ps/1ps", "--top-module", "mango_dsm_cosim",
               f"-GCARRY_LATENCY={carry_latency}", RTL[0], wrapper, RTL[2]]
    else:
        raise ValueError(f"backend {backend}: verilator or icarus")
    if os.path.exists(out):
        os.remove(out)
    run = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    if backend == "verilator" and os.path.exists(os.path.join(cwd, name)):
        os.replace(os.path.join(cwd, name), out)
    if run.returncode != 0 or not os.path.exists(out):   # vlnggen exits 0 even when Verilator fails
        with open(os.path.join(folder, name + ".log"), "w") as f:
            f.write(run.stdout + run.stderr)
        raise RuntimeError(f"{backend} build of {name} failed: see {folder}/{name}.log")
    return out


def _bits(nodes, width, what):
    """Node names of a bus, index = bit: a list, or a prefix string giving prefix0..prefixN."""
    if isinstance(nodes, str):
        nodes = [f"{nodes}{i}" for i in range(width)]
    if len(nodes) != width:
        raise ValueError(f"{what} needs {width} nodes, bit 0 first")
    return list(nodes)


def deck_lines(fb, p, e, vdd, fcw, mode="normal", dither=True, carry_latency=2, model=None,
               rst=None, t_release=1e-9, restart=None, cfg_err=None, name="dsm",
               t_clk_q=0.3e-9, t_edge=30e-12):
    """Deck lines of the dsm between analog nodes.

    fb: the DTC output node (clk_fb). p, e: node lists, bit 0 first (or prefixes 'p' -> p0..p3).
    fcw: (Nint, frac) or the 21-bit word. mode: normal, dtc_off, search or integer.
    model: the path that build() returned for this carry_latency.
    rst: an analog node for rst_ni (active low), which must fall after t = 0; None gives the dsm
    its own reset pulse, released at t_release.
    restart: an analog node for the divider restart (mmd_rst), None ties it low.
    cfg_err: a name for the digital cfg_err node (left unbridged), None gives {name}_cfg_err.
    t_clk_q: the dsm's clk_fb-to-output delay, an estimate for a sg13g2 flop and the p incrementer
    at tt until the logic is synthesised (d_cosim's default is 1 ns).
    """
    backend = "verilator" if str(model).endswith(".so") else "icarus"
    if model is None or os.path.basename(model) != model_name(carry_latency, backend):
        raise ValueError(f"model {model} is not the build for CARRY_LATENCY={carry_latency}")
    if isinstance(fcw, tuple):
        nint, frac = fcw
        fcw = (nint << 16) | frac
    if not 0 <= fcw < 1 << 21:
        raise ValueError(f"FCW {fcw:#x} is not 21 bits")
    p = _bits(p, 4, "p")
    e = _bits(e, 8, "e")
    n = name
    one, zero = f"{n}_one", f"{n}_zero"
    lvl = lambda b: one if b else zero
    cfg = cfg_err or f"{n}_cfg_err"
    lines = [f"* {n}: mango_dsm (rtl/mango_dsm.sv) in XSPICE d_cosim ({backend}), CARRY_LATENCY={carry_latency},",
             f"* FCW {fcw >> 16}.{fcw & 0xFFFF:05d}/65536, mode {mode}, dither {'on' if dither else 'off'}"]
    # Bridges in: fb (and rst, restart when given or made) at vdd/2; 1 ps so the bridge adds
    # nothing but its sampling (XSPICE's default is 1 ns).
    ain, din = [fb], [f"{n}_clk"]
    if rst is None:
        # A reset pulse, not a level held low from t = 0: a two-state simulator (Verilator) starts
        # rst_ni at 0 and sees no falling edge, so the flops would start at 0 unreset (note 50).
        rst = f"{n}_rst"
        t_fall = min(0.1e-9, t_release / 4)
        lines.append(f"v{n}_rst {rst} 0 pwl(0 {vdd} {t_fall:.4g} {vdd} {t_fall + t_edge:.4g} 0 "
                     f"{t_release:.4g} 0 {t_release + t_edge:.4g} {vdd})")
    ain.append(rst)
    din.append(f"{n}_rstn")
    if restart is not None:
        ain.append(restart)
        din.append(f"{n}_restart")
    lines += [f"a{n}_in [{' '.join(ain)}] [{' '.join(din)}] {n}_adc",
              f".model {n}_adc adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} "
              f"rise_delay=1e-12 fall_delay=1e-12)",
              f"a{n}_one {one} {n}_pu",
              f".model {n}_pu d_pullup(load=0)",
              f"a{n}_zero {zero} {n}_pd",
              f".model {n}_pd d_pulldown(load=0)"]
    # The input bus, MSB first (d_cosim's first node is the bus's MSB):
    # {clk_fb, rst_ni, restart, dither_en, mode[1:0], fcw[20:0]}.
    m = MODES[mode]
    bus_in = [f"{n}_clk", f"{n}_rstn", f"{n}_restart" if restart is not None else zero, lvl(dither),
              lvl(m >> 1 & 1), lvl(m & 1), *(lvl(fcw >> i & 1) for i in range(20, -1, -1))]
    dig_e = [f"{n}_e{i}" for i in range(7, -1, -1)]
    dig_p = [f"{n}_p{i}" for i in range(3, -1, -1)]
    lines += [f"a{n} [{' '.join(bus_in)}] [{cfg} {' '.join(dig_e + dig_p)}] {n}_cosim",
              f".model {n}_cosim d_cosim(" + (f'simulation="{model}"' if backend == "verilator" else
                                              f'simulation="ivlng" sim_args=["{model}"]') + f" delay={t_clk_q:.4g})",
              # Bridges out: CMOS levels with 30 ps edges, like the sg13g2 buffers they stand for.
              f"a{n}_out [{' '.join(dig_e + dig_p)}] [{' '.join(e[::-1] + p[::-1])}] {n}_dac",
              f".model {n}_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4g} "
              f"input_load=1e-15 t_rise={t_edge:.4g} t_fall={t_edge:.4g})"]
    return lines


# ------------------------------------------------------------------------------------------------
# Self-check on ideal sources
# ------------------------------------------------------------------------------------------------

class DsmRef:
    """The dsm's equations, written from architecture.md, for the checks (not from the RTL)."""

    def __init__(self, nint, frac, dither=True, carry_latency=1, seed=0x2A5A5A):
        self.nint, self.frac, self.dither, self.lat = nint, frac, dither, carry_latency
        self.acc, self.lfsr = 0, seed
        self.e_pipe = [0xFF] * carry_latency        # ~acc[15:8] of the cleared accumulator
        self.carries = 0

    def edge(self):
        """One clk_fb edge: returns (p, e) as they stand after it."""
        d = (self.lfsr >> 22) & 1 if self.dither else 0
        self.lfsr = ((self.lfsr << 1) | (((self.lfsr >> 22) ^ (self.lfsr >> 17)) & 1)) & 0x7FFFFF
        s = self.acc + self.frac + d
        c, self.acc = s >> 16, s & 0xFFFF
        self.carries += c
        self.e_pipe = [~(self.acc >> 8) & 0xFF] + self.e_pipe[:-1]
        return self.nint - 16 + c, self.e_pipe[-1]


def read_vcd(path):
    """{name: [(t_s, value)]} of a one-bit-per-signal VCD as ngspice's eprvcd writes it."""
    ids, changes, t, scale = {}, {}, 0.0, 1e-15
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w:
                continue
            if w[0] == "$timescale":
                spec = "".join(w[1:]).replace("$end", "")
                scale = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9}[re.sub(r"\d", "", spec)] * int(re.sub(r"\D", "", spec))
            elif w[0] == "$var":
                ids[w[3]] = w[4]
                changes[w[4]] = []
            elif w[0].startswith("#"):
                t = int(w[0][1:]) * scale
            elif w[0][0] in "01xXzZ" and w[0][1:] in ids:
                changes[ids[w[0][1:]]].append((t, w[0][0]))
    return changes


def value_at(changes, names, t):
    """The bus of NAMES (MSB first) at time t, or None if a bit is not 0/1."""
    v = 0
    for nm in names:
        bit = "0"
        for tc, b in changes[nm]:
            if tc > t:
                break
            bit = b
        if bit not in "01":
            return None
        v = v << 1 | int(bit)
    return v


def _ngspice(folder, deck_name, text):
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
    path = os.path.join(folder, deck_name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    t0 = time.process_time()
    t0w = time.time()
    run = subprocess.run(["ngspice", "-b", deck_name + ".sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    cpu = None
    m = re.search(r"Total analysis time \(seconds\) =\s*([0-9.eE+-]+)", run.stdout + run.stderr)
    if m:
        cpu = float(m.group(1))
    log = run.stdout + run.stderr
    with open(os.path.join(folder, deck_name + ".log"), "w") as f:
        f.write(log)
    if run.returncode != 0 or re.search(r"(?im)^.*(error|fatal|aborted|timestep too small)", log):
        raise RuntimeError(f"ngspice {deck_name} failed: see {folder}/{deck_name}.log")
    return log, cpu, time.time() - t0w


def ideal_deck(folder, cycles, carry_latency, model, vdd=1.2, f_out=2441.7e6, with_dsm=True, tmax=None,
               mode="normal", t_restart=None):
    """fb: a 100 MHz pulse with 30 ps edges; the dsm's p and e into 1 fF each. With t_restart, a
    3 ns restart pulse from an analog node, placed between fb edges (fb low from 7 to 12 ns)."""
    t_stop = cycles * 10e-9 + 1e-9                       # fb edges at 2 ns + k*10 ns: CYCLES of them
    lines = [f"* dsm cosim self-check: {cycles} cycles of an ideal 100 MHz fb, CARRY_LATENCY={carry_latency}",
             f"vfb fb 0 pulse(0 {vdd} 2n 30p 30p 4.97n 10n)"]
    restart = None
    if t_restart is not None:
        restart = "restart"
        lines.append(f"vrestart restart 0 pwl(0 0 {t_restart:.4g} 0 {t_restart + 30e-12:.4g} {vdd} "
                     f"{t_restart + 3e-9:.4g} {vdd} {t_restart + 3.03e-9:.4g} 0)")
    if with_dsm:
        lines += deck_lines("fb", "p", "e", vdd, fcw_for(f_out), mode, mode != "search", carry_latency, model,
                            t_release=1e-9, restart=restart)
    else:
        lines += [f"r{b} {b} 0 1meg" for b in ("p0", "e0")]
    lines += [f"c{b} {b} 0 1f" for b in [f"p{i}" for i in range(4)] + [f"e{i}" for i in range(8)]]
    probe = " ".join(f"dsm_{x}" for x in ["clk"] + [f"p{i}" for i in range(3, -1, -1)]
                     + [f"e{i}" for i in range(7, -1, -1)])
    # Without tmax the steps are set by the edges (breakpoints) and the events alone.
    step = f"10p {t_stop:.6g} 0 {tmax:.4g}" if tmax else f"1n {t_stop:.6g}"
    ctl = [".control", "save fb p0 e7", f"tran {step}"]
    if with_dsm:
        ctl += [f"eprvcd {probe} > dsm.vcd",
                # bridges: p0's levels and its edge after the 100th fb edge (fb at vdd/2 to p0 at vdd/2)
                f"meas tran p0_hi max v(p0)", f"meas tran p0_lo min v(p0)",
                f"meas tran e7_hi max v(e7)",
                f"meas tran t_p0_rise when v(p0)={vdd / 2} rise=20",
                f"meas tran t_p0_edge trig v(p0) val={0.1 * vdd} rise=20 targ v(p0) val={0.9 * vdd} rise=20"]
    ctl += ["rusage totiter", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def selftest(folder, cycles=2000):
    os.makedirs(folder, exist_ok=True)
    nint, frac = fcw_for(2441.7e6)
    vdd = 1.2
    failures = 0

    def check(ok, what):
        nonlocal failures
        failures += 0 if ok else 1
        print(f"{'ok  ' if ok else 'FAIL'} {what}")

    print(f"FCW for 2441.7 MHz: Nint {nint}, frac {frac} (mean {100 * (nint + (frac + 0.5) / 65536):.6f} MHz)")
    for backend, lat in [(b, l) for b in ("verilator", "icarus") for l in (1, 2)]:
        t0 = time.time()
        model = build(folder, lat, backend)
        print(f"build {backend} CARRY_LATENCY={lat}: {model} in {time.time() - t0:.2f} s")
        log, cpu, wall = _ngspice(folder, f"dsm_l{lat}", ideal_deck(folder, cycles, lat, model, vdd))
        lat_s = f"{backend} L={lat}"
        ch = read_vcd(os.path.join(folder, "dsm.vcd"))
        clk = [t for t, b in ch["dsm_clk"] if b == "1"]
        t_rel = 1e-9 + 30e-12
        edges = [t for t in clk if t > t_rel]
        ref = DsmRef(nint, frac, True, lat)
        pnames = [f"dsm_p{i}" for i in range(3, -1, -1)]
        enames = [f"dsm_e{i}" for i in range(7, -1, -1)]
        bad_p = bad_e = 0
        ps = []
        for k, t in enumerate(edges):
            p_ref, e_ref = ref.edge()
            t_next = edges[k + 1] if k + 1 < len(edges) else t + 10e-9
            t_look = 0.5 * (t + t_next)             # mid-cycle, long after the dsm's 0.3 ns
            p_sim, e_sim = value_at(ch, pnames, t_look), value_at(ch, enames, t_look)
            ps.append(p_sim)
            bad_p += p_sim != p_ref
            bad_e += e_sim != e_ref
        n_edges = len(edges)
        carries = sum(1 for v in ps if v == nint - 15)
        check(n_edges == cycles, f"{lat_s}: {n_edges} fb edges after reset, {cycles} expected")
        check(carries == ref.carries, f"{lat_s}: {carries} carries in {n_edges} cycles, exact count {ref.carries} "
                                      f"(floor((frac*{n_edges} + sum d)/2^16); mean {carries / n_edges:.5f}, "
                                      f"(frac + 1/2)/2^16 = {(frac + 0.5) / 65536:.5f})")
        check(set(ps) == {8, 9}, f"{lat_s}: p takes {sorted(set(v for v in ps if v is not None))} (8/9 expected)")
        check(bad_p == 0, f"{lat_s}: p equals Nint + c - 16 at every edge ({bad_p} mismatches)")
        check(bad_e == 0, f"{lat_s}: e equals ~acc[15:8] delayed {lat - 1} edge(s) after p ({bad_e} mismatches)")
        if lat == 1:
            m = {k: v for k, v in re.findall(r"(?m)^(\w+)\s*=\s*([-0-9.eE+]+)", log)}
            hi, lo, e7 = float(m["p0_hi"]), float(m["p0_lo"]), float(m["e7_hi"])
            check(abs(hi - vdd) < 1e-3 and abs(lo) < 1e-3 and abs(e7 - vdd) < 1e-3,
                  f"{lat_s} bridges: p0 {lo:.3f}..{hi:.3f} V, e7 up to {e7:.3f} V (0/{vdd} V expected)")
            t_rise = float(m["t_p0_rise"])
            fb_before = max(t for t in clk if t < t_rise)
            dly = t_rise - (fb_before - 0.5e-12)
            check(0.25e-9 < dly < 0.40e-9, f"{lat_s} bridges: p0 crosses vdd/2 {dly * 1e12:.0f} ps after fb's edge "
                                           f"(1 ps adc_bridge + 300 ps dsm + 15 ps half edge + sampling)")
            edge = float(m["t_p0_edge"])
            check(15e-12 < edge < 35e-12, f"{lat_s} bridges: p0 10-90 % edge {edge * 1e12:.1f} ps (30 ps ramp, 24 ps 10-90)")
    # Search mode through the deck's constants, and a restart from an analog node between fb edges:
    # the race's 64 edges after it carry floor(64*frac/2^16) times, from acc = 0, without dither.
    model = os.path.join(folder, model_name(1, "verilator"))
    t_restart = 10e-9 * 37 + 8e-9
    _ngspice(folder, "dsm_search", ideal_deck(folder, 120, 1, model, vdd, mode="search", t_restart=t_restart))
    ch = read_vcd(os.path.join(folder, "dsm.vcd"))
    edges = [t for t, b in ch["dsm_clk"] if b == "1" and t > t_restart][:64]
    pnames = [f"dsm_p{i}" for i in range(3, -1, -1)]
    enames = [f"dsm_e{i}" for i in range(7, -1, -1)]
    ref = DsmRef(nint, frac, False, 1)
    p_bad = sum(value_at(ch, pnames, t + 5e-9) != ref.edge()[0] for t in edges)
    e_seen = {value_at(ch, enames, t) for t, _ in ch["dsm_clk"] if t > 2e-9}
    carries = sum(value_at(ch, pnames, t + 5e-9) == nint - 15 for t in edges)
    check(value_at(ch, pnames, t_restart + 2e-9) == nint - 16,
          "verilator search: p = Nint - 16 while the restart holds (carry cleared)")
    check(len(edges) == 64 and p_bad == 0 and carries == (64 * frac) >> 16,
          f"verilator search: {carries} carries in the 64 edges after the restart = floor(64*{frac}/2^16), "
          f"p as from acc = 0 without dither ({p_bad} mismatches)")
    check(e_seen == {0xFF}, f"verilator search: e frozen at its reset code ff ({sorted(e_seen)})")

    # Cost: the same 100 MHz fb at the loop's time step, with and without the dsm.
    tmax = 410e-12 / 50                                  # 50 steps a VCO cycle at 2.44 GHz
    n_cost = 1000
    walls = {}
    for what in ("bare", "verilator", "icarus"):
        model = os.path.join(folder, model_name(1, what if what != "bare" else "verilator"))
        _, _, walls[what] = _ngspice(folder, f"cost_{what}", ideal_deck(folder, n_cost, 1, model, vdd,
                                                                       with_dsm=what != "bare", tmax=tmax))
    per = lambda s: 1e3 * s / n_cost
    print(f"cost, {n_cost} cycles of 100 MHz at {tmax * 1e12:.1f} ps steps ({10e-9 / tmax:.0f} a cycle): "
          f"ngspice {per(walls['bare']):.1f} ms a cycle without the dsm")
    for b in ("verilator", "icarus"):
        print(f"cost, {b}: {per(walls[b]):.1f} ms a cycle, the dsm and its bridges add "
              f"{per(walls[b] - walls['bare']):.1f} ms a cycle")
    print(f"failures = {failures}")
    print("BENCH PASS" if failures == 0 else "BENCH FAIL")
    return failures


if __name__ == "__main__":
    args = sys.argv[1:]
    if not args:
        sys.exit(__doc__)
    n = 2000
    if "--cycles" in args:
        i = args.index("--cycles")
        n = int(args[i + 1])
        del args[i:i + 2]
    sys.exit(1 if selftest(os.path.abspath(args[0]), n) else 0)
