"""pfdcp bench: PFD, charge pump, loop filter and bias, with the oscillator gain measured from the vco block.

Decks (at most two ngspice runs at once, one thread each):
  kvco_bB  vco + coil (ct at vdd), bands 7 and 8: vtune held at 0.45 then 0.55 VDD, frequency from the rising
           zero crossings of v(ta)-v(tb); Kvco = df / (0.1 VDD) of the band whose centre lies nearest 2441.7 MHz.
  cvar     AC at vtune (0.5 VDD) of that band: the varactor capacitance that C3 counts, put at vtune below.
  icp      bias + cp (icp = 5) at DC, up steered to vctrl (held at 0.25, 0.5, 0.75 VDD by a source): the up
           current, which the servo does not touch; and the filter's R1 (its own rppd, parameters read from
           the lf cell) at 0.5 VDD. icp_r1_v = I_up(0.5 VDD) * R1: the loop gain's pump term (DR-6).
  cp_lo/hi bias + cp (icp = 5), vctrl held at 0.25 / 0.75 VDD by a source: up and down pulsed together, as in
           lock, for 0.5 and 1.5 ns after the servo has settled; I_up - I_dn = (Q(1.5 ns) - Q(0.5 ns)) / 1 ns
           takes out the edge charges. Lone pulses are not used: a lone pulse leaves dmy with one source
           only and moves it 0.2 V, and its slow return (buffer tail 10 uA, servo) lands in the window (note 45).
  hold     bias + cp (icp = 5), up and dn idle (the PFD held in reset, as in a race): DC at each hold code
           1-4 (hold[2:0] = 1, 2, 3, 4: the taps 0.3, 0.5, 0.7 and 0.62 VDD), vctrl open, then with 10 uA
           into vctrl: the tap's voltage and its source resistance.
  spur     bias + pfd + cp + lf + the varactor capacitance: ref and fb at the same phase, 100 MHz, the filter
           started at 0.5 VDD (.ic); rstb released at 20 ns; 60 periods; V100 is the 100 MHz Fourier amplitude
           of vtune over the last 30 periods after a straight-line detrend (the drift of the net mismatch charge).
           spur = 20 log10(Kvco V100 / (2 fref)) (narrowband FM). reset_ps is the width of up there,
           reset_dn_ps that of dn.
Figures: kvco_mhz_v, i_up_lo_ua, i_dn_lo_ua, i_up_hi_ua, i_dn_hi_ua (= I_up - (I_up - I_dn)), cp_mismatch_pct,
icp_ua, r1_kohm, icp_r1_v, reset_ps, reset_dn_ps, ref_spur_dbc, power_mw (pfd + cp + bias, in the spur run's
last 30 periods), hold_tap1_v .. hold_tap4_v (the voltage each hold code forces; ratio to VDD and source
resistance on stderr).
The deck functions hold_taps, cvar_deck, spur_deck and BIAS_NODESET are shared with benches/characterise.py.
"""
import concurrent.futures as cf
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402

FREF = 100e6
ICP_CODE = 5                  # 300 uA: the code the filter is designed for (blocks/lf.sp)
F_CH = 2441.7e6               # the channel the loop is started at
BANDS = (7, 8)                # bands near the middle of the range
VCO_STEP = 7.5e-12            # 50 steps a cycle at 2.67 GHz
PERIODS, MEAS = 60, 30        # spur run: periods of ref, and the last ones measured


def has_devices(netlist, cell):
    text = open(netlist).read()
    m = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text)
    if not m:
        return False
    return any(ln.strip() and ln.strip()[0] not in "*+." for ln in m.group(1).splitlines())


def bits(code, n, name):
    return "".join(f"V{name}{i} {name}{i} 0 {{vdd*{(code >> i) & 1}}}\n" for i in range(n))


def kvco_deck(e, band):
    v1, v2 = 0.45 * e["vdd"], 0.55 * e["vdd"]
    return (f"* pfdcp: vco gain, band {band}\n" + spicelib.header_lines(e) +
            "Vdd vdd 0 {vdd}\nXcoil ta tb vdd coil\nXvco vtune b3 b2 b1 b0 ta tb vdd 0 vco\n" +
            bits(band, 4, "b") +
            "Cla ta 0 60f\nClb tb 0 60f\n"
            f"Vt vtune 0 PWL(0 {v1} 12n {v1} 12.5n {v2})\n"
            "Ik ta tb PULSE(0 1m 0.1n 50p 50p 100p 1)\n"
            ".options method=trap\n"
            f".tran {VCO_STEP} 20n 0 {VCO_STEP}\n"
            ".control\nrun\nwrdata tank.dat v(ta)-v(tb)\n.endc\n.end\n")


def cvar_deck(e, band, fracs=(0.5,)):
    """AC at vtune (1 MHz) at each level of fracs (x VDD): cvar0, cvar1, ... in F."""
    s = ("* pfdcp: varactor capacitance at vtune\n" + spicelib.header_lines(e) +
         "Vdd vdd 0 {vdd}\nXcoil ta tb vdd coil\nXvco vtune b3 b2 b1 b0 ta tb vdd 0 vco\n" +
         bits(band, 4, "b") + "Vt vtune 0 dc {0.5*vdd} ac 1\n.control\n")
    for i, x in enumerate(fracs):
        s += (f"alter vt dc = {x * e['vdd']:.6g}\nop\nac lin 1 1e6 1e6\n"
              f"let c{i} = imag(-i(Vt))/(2*pi*1e6)\necho \"cvar{i} = $&c{i}\"\n")
    return s + ".endc\n.end\n"


def freq(t, v, t1, t2):
    xs = [t[j - 1] + (t[j] - t[j - 1]) * (-v[j - 1]) / (v[j] - v[j - 1])
          for j in range(1, len(t)) if t1 <= t[j - 1] and t[j] <= t2 and v[j - 1] < 0 <= v[j]]
    if len(xs) < 6:
        raise spicelib.BenchError(f"{len(xs)} crossings in {t1*1e9:.1f}-{t2*1e9:.1f} ns: no steady oscillation")
    return (len(xs) - 1) / (xs[-1] - xs[0])


def kvco_band(e, band):
    folder = os.path.join(e["dir"], f"kvco_b{band}")
    os.makedirs(folder, exist_ok=True)
    spicelib.run(folder, f"kvco_b{band}", kvco_deck(e, band))
    t, v = spicelib.read_wrdata(os.path.join(folder, "tank.dat"))
    f1, f2 = freq(t, v, 7.5e-9, 12e-9), freq(t, v, 15e-9, 20e-9)
    return band, (f1 + f2) / 2, (f2 - f1) / (0.1 * e["vdd"])


def pulses(edges, vdd, inv, tr=30e-12):
    lo, hi = (vdd, 0) if inv else (0, vdd)
    pts = [(0, lo)]
    for t0, w in edges:
        pts += [(t0, lo), (t0 + tr, hi), (t0 + tr + w, hi), (t0 + 2 * tr + w, lo)]
    return "PWL(" + " ".join(f"{t:.6g} {x:.4g}" for t, x in pts) + ")"


T0, W1, W2, GAP = 1.0e-6, 0.5e-9, 1.5e-9, 0.25e-6


def cp_deck(e, frac):
    """Up and down together (the locked state): dmy keeps its two sources off at once and is not disturbed."""
    vdd = e["vdd"]
    both = [(T0, W1), (T0 + GAP, W2)]
    s = (f"* pfdcp: pump up-down mismatch at vctrl = {frac} VDD\n" + spicelib.header_lines(e) +
         "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n"
         "Xb en icp idtc icml ibuf vdd 0 bias\nXld idtc idtc 0 0 sg13_lv_nmos w=2u l=1u m=4\n" +
         bits(ICP_CODE, 5, "icp") + "Vh2 hold2 0 0\nVh1 hold1 0 0\nVh0 hold0 0 0\n"
         f"Vc vctrl 0 {{{frac}*vdd}}\n"
         f"Vup up 0 {pulses(both, vdd, False)}\nVupb upb 0 {pulses(both, vdd, True)}\n"
         f"Vdn dn 0 {pulses(both, vdd, False)}\nVdnb dnb 0 {pulses(both, vdd, True)}\n"
         "Xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 icp hold2 hold1 hold0 vctrl vdd 0 cp\n"
         f".tran 0.5n {T0 + 2 * GAP:.4g} 0 20p\n.control\nrun\n")
    for k, name in enumerate(("q1", "q2")):
        t = T0 + k * GAP
        s += f"meas tran {name} integ i(Vc) from={t - 10e-9:.6g} to={t + 60e-9:.6g}\n"
    s += ".endc\n.end\n"
    return s


def cp_mismatch(e, frac):
    """I_up - I_dn (A) at vctrl = frac VDD, into vctrl positive."""
    folder = os.path.join(e["dir"], f"cp_{int(frac * 100)}")
    os.makedirs(folder, exist_ok=True)
    found = spicelib.measures(spicelib.run(folder, f"cp_{int(frac * 100)}", cp_deck(e, frac)))
    q1, q2 = spicelib.need(found, "q1", "q2")
    return (q2 - q1) / (W2 - W1)         # pump current into vctrl flows on into Vc's + terminal


def r1_params(netlist):
    """The w= l= of the filter's R1, as the lf cell has it, so the bench follows the filter."""
    text = open(netlist).read()
    m = re.search(r"(?ims)^\.subckt\s+lf\b.*?$(.*?)^\.ends", text)
    r = m and re.search(r"(?im)^\s*XR1\s+\S+\s+\S+\s+\S+\s+rppd\s+(.*)$", m.group(1))
    if not r:
        raise spicelib.BenchError("no rppd XR1 in the lf cell")
    return r.group(1).strip()


# The bias block's OTA loop, started near its point: from zero the first Newton step of the op can hit a singular
# matrix at the OTA's input (ff, after the pump gained the fourth tap's devices: docs/notes/47).
BIAS_NODESET = ".nodeset v(xb.r)={0.4*vdd} v(xb.vref)={0.4*vdd}\n"


def icp_deck(e):
    vdd = e["vdd"]
    return (f"* pfdcp: up current at DC and R1\n" + spicelib.header_lines(e) +
            "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n"
            "Xb en icp idtc icml ibuf vdd 0 bias\nXld idtc idtc 0 0 sg13_lv_nmos w=2u l=1u m=4\n" +
            bits(ICP_CODE, 5, "icp") + "Vh2 hold2 0 0\nVh1 hold1 0 0\nVh0 hold0 0 0\n"
            "Vup up 0 {vdd}\nVupb upb 0 0\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n"
            "Vc vctrl 0 {0.5*vdd}\n"
            "Xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 icp hold2 hold1 hold0 vctrl vdd 0 cp\n"
            "* R1 as the filter has it, 20 mV across it at 0.5 VDD\n"
            "Vra ra 0 {0.5*vdd+0.01}\nVrb rb 0 {0.5*vdd-0.01}\n"
            f"XR1m ra rb 0 rppd {r1_params(e['netlist'])}\n" + BIAS_NODESET +
            ".control\nop\nlet r1 = 0.02/(-i(Vra))\necho \"r1 = $&r1\"\n"
            f"dc Vc {0.25 * vdd:.6g} {0.75 * vdd:.6g} {0.25 * vdd:.6g}\n"
            "let iu0 = i(Vc)[0]\nlet iu1 = i(Vc)[1]\nlet iu2 = i(Vc)[2]\n"
            "echo \"iu_lo = $&iu0\"\necho \"iu_mid = $&iu1\"\necho \"iu_hi = $&iu2\"\n"
            ".endc\n.end\n")


def icp_r1(e):
    folder = os.path.join(e["dir"], "icp")
    os.makedirs(folder, exist_ok=True)
    found = spicelib.measures(spicelib.run(folder, "icp", icp_deck(e)))
    return spicelib.need(found, "r1", "iu_lo", "iu_mid", "iu_hi")


HOLD_CODES = (1, 2, 3, 4)      # hold[2:0]: 0.3, 0.5, 0.7 and 0.62 VDD (the fourth tap, second review case 3)
I_TEST = 10e-6                 # into vctrl, for the tap's source resistance


def hold_deck(e):
    """Each hold code's tap at DC: vctrl open, then with I_TEST into it."""
    s = ("* pfdcp: hold taps at DC, up and dn idle\n" + spicelib.header_lines(e) +
         "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n"
         "Xb en icp idtc icml ibuf vdd 0 bias\nXld idtc idtc 0 0 sg13_lv_nmos w=2u l=1u m=4\n" +
         bits(ICP_CODE, 5, "icp") + "Vh2 hold2 0 0\nVh1 hold1 0 0\nVh0 hold0 0 0\n"
         "Vup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n"
         "It 0 vctrl 0\n"
         "Xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 icp hold2 hold1 hold0 vctrl vdd 0 cp\n" + BIAS_NODESET +
         ".control\n")
    for code in HOLD_CODES:
        for i in range(3):
            s += f"alter vh{i} dc = {e['vdd'] * ((code >> i) & 1)}\n"
        for k, cur in enumerate((0, I_TEST)):
            s += (f"alter it dc = {cur}\nop\nlet vh = v(vctrl)\n"
                  f"echo \"hold{code}_v{k} = $&vh\"\n")
    return s + ".endc\n.end\n"


def hold_taps(e, folder):
    """{hold code: (tap voltage V, source resistance Ohm)} at the corner."""
    os.makedirs(folder, exist_ok=True)
    found = spicelib.measures(spicelib.run(folder, "hold", hold_deck(e)))
    out = {}
    for code in HOLD_CODES:
        v0, v1 = spicelib.need(found, f"hold{code}_v0", f"hold{code}_v1")
        out[code] = (v0, (v1 - v0) / I_TEST)
    return out


def spur_deck(e, cvar, periods=PERIODS):
    vdd, tper = e["vdd"], 1 / FREF
    tend = 20e-9 + periods * tper
    return ("* pfdcp: locked-state ripple, ref and fb at the same phase\n" + spicelib.header_lines(e) +
            f".include {spicelib.STDCELL}\n"
            "Vdd vdd 0 {vdd}\nVdp vdd vdp 0\nVdc vdd vdc 0\nVdb vdd vdb 0\nVen en 0 {vdd}\n"
            "Xb en icp idtc icml ibuf vdb 0 bias\nXld idtc idtc 0 0 sg13_lv_nmos w=2u l=1u m=4\n" +
            bits(ICP_CODE, 5, "icp") + "Vh2 hold2 0 0\nVh1 hold1 0 0\nVh0 hold0 0 0\n"
            f"Vr ref 0 PULSE(0 {{vdd}} 25n 30p 30p {tper / 2:.4g} {tper:.4g})\n"
            f"Vf fb 0 PULSE(0 {{vdd}} 25n 30p 30p {tper / 2:.4g} {tper:.4g})\n"
            "Vrs rstb 0 PWL(0 0 20n 0 20.1n {vdd})\n"
            "Xpfd ref fb rstb up upb dn dnb vdp 0 pfd\n"
            "Xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 icp hold2 hold1 hold0 vctrl vdc 0 cp\n"
            "Xlf vctrl vtune 0 lf\n"
            f"* the varactors at vtune (cvar run): {cvar:.4g} F\nCvar vtune 0 {cvar:.4g}\n"
            ".ic v(vctrl)={0.5*vdd} v(vtune)={0.5*vdd} v(xlf.n1)={0.5*vdd}\n"
            ".options method=trap\n"
            f".tran 5p {tend:.6g} 0 100p\n.control\nrun\n"
            f"meas tran pw trig v(up) val={vdd / 2} rise={periods - 2} targ v(up) val={vdd / 2} fall={periods - 2}\n"
            f"meas tran pwd trig v(dn) val={vdd / 2} rise={periods - 2} targ v(dn) val={vdd / 2} fall={periods - 2}\n"
            f"meas tran ipd avg i(Vdp) from={tend - min(MEAS, periods // 2) * tper:.6g} to={tend:.6g}\n"
            f"meas tran icpp avg i(Vdc) from={tend - min(MEAS, periods // 2) * tper:.6g} to={tend:.6g}\n"
            f"meas tran ibs avg i(Vdb) from={tend - min(MEAS, periods // 2) * tper:.6g} to={tend:.6g}\n"
            "wrdata vtune.dat v(vtune)\n.endc\n.end\n"), tend


def fourier(t, v, t1, t2, f):
    """Amplitude at f of v over [t1, t2] (whole periods) after a least-squares straight line is removed."""
    idx = [j for j in range(len(t)) if t1 <= t[j] <= t2]
    ts, vs = [t[j] for j in idx], [v[j] for j in idx]
    n = len(ts)
    if n < 50:
        raise spicelib.BenchError("too few points in the spur window")
    mt, mv = sum(ts) / n, sum(vs) / n
    k = sum((a - mt) * (b - mv) for a, b in zip(ts, vs)) / sum((a - mt) ** 2 for a in ts)
    r = [b - mv - k * (a - mt) for a, b in zip(ts, vs)]
    w = 2 * math.pi * f
    a = b = 0.0
    for j in range(1, n):
        dt = ts[j] - ts[j - 1]
        a += 0.5 * dt * (r[j] * math.cos(w * ts[j]) + r[j - 1] * math.cos(w * ts[j - 1]))
        b += 0.5 * dt * (r[j] * math.sin(w * ts[j]) + r[j - 1] * math.sin(w * ts[j - 1]))
    return 2 / (t2 - t1) * math.hypot(a, b), k


def main():
    e = spicelib.env()
    for cell in ("vco", "coil", "pfd", "cp", "lf", "bias"):
        if not has_devices(e["netlist"], cell):
            spicelib.fail(f"blocks/{cell}.sp has no devices yet: no {'Kvco' if cell in ('vco', 'coil') else 'figure'}"
                          " is measured without it")
    try:
        with cf.ThreadPoolExecutor(max_workers=2) as pool:
            kv = list(pool.map(lambda b: kvco_band(e, b), BANDS))
            band, fmid, kvco = min(kv, key=lambda x: abs(x[1] - F_CH))
            print(f"bands {[(b, round(f / 1e6, 1), round(k / 1e6, 1)) for b, f, k in kv]}: band {band}",
                  file=sys.stderr)
            os.makedirs(os.path.join(e["dir"], "cvar"), exist_ok=True)
            cvf = pool.submit(lambda: spicelib.measures(spicelib.run(
                os.path.join(e["dir"], "cvar"), "cvar", cvar_deck(e, band))))
            lo = pool.submit(cp_mismatch, e, 0.25)
            cvar = spicelib.need(cvf.result(), "cvar0")[0]
            hi = pool.submit(cp_mismatch, e, 0.75)
            folder = os.path.join(e["dir"], "spur")
            os.makedirs(folder, exist_ok=True)
            deck, tend = spur_deck(e, cvar)
            dlo = lo.result()
            sp = pool.submit(spicelib.run, folder, "spur", deck)
            r1, iul, ium, iuh = icp_r1(e)
            taps = hold_taps(e, os.path.join(e["dir"], "hold"))
            dhi = hi.result()
            found = spicelib.measures(sp.result())
        pw, pwd, ipd, icpp, ibs = spicelib.need(found, "pw", "pwd", "ipd", "icpp", "ibs")
        t, v = spicelib.read_wrdata(os.path.join(folder, "vtune.dat"))
        v100, slope = fourier(t, v, tend - MEAS / FREF, tend, FREF)
        print(f"cvar {cvar * 1e12:.3f} pF, vtune drift {slope * 1e-3:.3g} mV/us, V100 {v100 * 1e6:.3g} uV",
              file=sys.stderr)
    except spicelib.BenchError as err:
        spicelib.fail(str(err))
    if v100 <= 0:
        spicelib.fail("no 100 MHz component found")
    idl, idh = iul - dlo, iuh - dhi
    mis = max(abs(dlo) / ((iul + idl) / 2), abs(dhi) / ((iuh + idh) / 2))
    spicelib.figure("kvco_mhz_v", abs(kvco) / 1e6)
    spicelib.figure("i_up_lo_ua", iul * 1e6)
    spicelib.figure("i_dn_lo_ua", idl * 1e6)
    spicelib.figure("i_up_hi_ua", iuh * 1e6)
    spicelib.figure("i_dn_hi_ua", idh * 1e6)
    spicelib.figure("cp_mismatch_pct", 100 * mis)
    spicelib.figure("icp_ua", ium * 1e6)
    spicelib.figure("r1_kohm", r1 / 1e3)
    spicelib.figure("icp_r1_v", ium * r1)
    spicelib.figure("reset_ps", pw * 1e12)
    spicelib.figure("reset_dn_ps", pwd * 1e12)
    spicelib.figure("ref_spur_dbc", 20 * math.log10(abs(kvco) * v100 / (2 * FREF)))
    spicelib.figure("power_mw", (ipd + icpp + ibs) * e["vdd"] * 1e3)
    for code, (v, r) in sorted(taps.items()):
        print(f"hold {code}: {v / e['vdd']:.4f} VDD, source {r:.0f} Ohm", file=sys.stderr)
        spicelib.figure(f"hold_tap{code}_v", v)


if __name__ == "__main__":
    main()
