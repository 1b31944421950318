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
  gain     bias + pfd + cp, vctrl held at 0.5 VDD by a source, the deck's loads (10 fF on fb, up, upb, dn, dnb,
           vctrl, as blocks/mango.sp has them); ref with 30 ps edges, fb with 40 ps edges (the DTC's output
           inverter); fb - ref stepped over -200..+200 ps by 25 ps, three cycles a step: the net charge into
           vctrl over the third cycle of each step. pump_gain_ratio = the least-squares slope of that charge
           against fb - ref, divided by icp_ua (the loop gain's pump term against Icp times the phase, which
           the model uses; 1.0 is ideal); pump_offset_ps = the fb - ref at which the net charge is zero
           (interpolated between steps). Charge, widths and slope by step on stderr.
  match    (bench cpmatch: python3 benches/pfdcp.py match) the icp and cp_lo/hi decks alone: cp_mismatch_pct and the
           four currents, for the corner-crossing row cp_match_ss_cold (ss devices at -40 C).
  slope_25/50/75  (bench cpslope: python3 benches/pfdcp.py slope) each side's charge slope in pulses (DR-20): the gain deck's circuit and loads with vctrl held at
           0.25, 0.5 and 0.75 VDD, fb - ref stepped by 25 ps in the order 0, +25, -25, ..., +150, -150 (the error's
           mean near zero as in lock, so neither dmy nor the servo drifts one way; note 125), two cycles a step,
           the net charge into vctrl over the second, chgtol 0.1 fC. The up side is the least-squares slope of
           that charge over 0..+150 ps (ref leads), the down side over -150..0 ps (fb leads); each divided by
           icp_ua (the DC up current at 0.5 VDD, code 5: the current the filter is designed for).
Figures: kvco_mhz_v, i_up_lo_ua, i_dn_lo_ua, i_up_hi_ua, i_dn_hi_ua (= I_up - (I_up - I_dn)), cp_mismatch_pct,
icp_ua, r1_kohm, icp_r1_v, reset_ps, reset_dn_ps, pump_gain_ratio, pump_offset_ps, pump_slope_up_25 .. pump_slope_dn_75
(each side's slope over icp_ua), pump_slope_error_pct (the largest |slope / icp_ua - 1| of the six, in %), ref_spur_dbc, power_mw (pfd + cp + bias, in the spur run's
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


def match_figures(dlo, dhi, iul, ium, iuh):
    """Print the match figures (pfdcp and cpmatch benches) from I_up - I_dn at 0.25 / 0.75 VDD and the up currents
    at 0.25 / 0.5 / 0.75 VDD: the four currents, cp_mismatch_pct (the larger side, over the two currents' mean)
    and icp_ua."""
    idl, idh = iul - dlo, iuh - dhi
    spicelib.figure("i_up_lo_ua", iul * 1e6)
    spicelib.figure("i_dn_lo_ua", idl * 1e6)
    spicelib.figure("i_up_hi_ua", iuh * 1e6)
    spicelib.figure("i_dn_hi_ua", idh * 1e6)
    spicelib.figure("cp_mismatch_pct", 100 * max(abs(dlo) / ((iul + idl) / 2), abs(dhi) / ((iuh + idh) / 2)))
    spicelib.figure("icp_ua", ium * 1e6)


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


GAIN_STEPS = [25e-12 * k for k in range(-8, 9)]   # fb - ref: -200..+200 ps
GAIN_CYC, GAIN_T0 = 3, 150e-9                        # cycles a step (the last measured); first ref edge
# Each side's charge slope in pulses (DR-20): vctrl held at each of SLOPE_FRACS x VDD, fb - ref over 0..+150 ps
# (ref leads: the up side) and -150..0 ps (fb leads: the down side) by 25 ps, taken in the order 0, +25, -25,
# +50, -50, ... so that the error's mean stays near zero as in lock and the servo (CE) sees no net drift (a
# monotonic sweep drifts the sink through the servo: note 125); two cycles a step, the second measured.
SLOPE_FRACS = (0.25, 0.5, 0.75)
SLOPE_STEPS = [0.0] + [s * 25e-12 * k for k in range(1, 7) for s in (1, -1)]
SLOPE_CYC, SLOPE_T0 = 2, 40e-9
# the charge a cycle to a fraction of a fC: the default chgtol (10 fC) let the step control scatter it by
# 1.4 fC rms, 4 % of a side's slope over 150 ps (note 125); 0.1 fC holds it to 0.3 fC
SLOPE_OPTS = " chgtol=1e-16"


def edges_pwl(times, vdd, tr):
    """A 100 MHz square whose rising edges cross vdd/2 at the given times, edges of tr (0-100 %)."""
    pts = ["0 0"]
    for t in times:
        pts += [f"{t - tr / 2:.6e} 0", f"{t + tr / 2:.6e} {vdd}", f"{t + 5e-9 - tr / 2:.6e} {vdd}",
                f"{t + 5e-9 + tr / 2:.6e} 0"]
    return " ".join(pts)


def phase_deck(e, frac, steps, cyc, t0, opts=""):
    """bias + pfd + cp, vctrl held at frac x VDD, the deck's loads: ref and fb stepped through fb - ref = each of
    steps (after a first step at 0), cyc cycles a step; q<j> the net charge into vctrl over the last cycle of step
    j, wu<j> and wd<j> the up and dn widths there; opts added to the deck's .options."""
    vdd, tper = e["vdd"], 1 / FREF
    refs, fbs, meas = [], [], ""
    k = 0
    for j, phi in enumerate([0.0] + steps):
        for m in range(cyc):
            t = t0 + k * tper
            refs.append(t)
            fbs.append(t + phi)
            if j and m == cyc - 1:
                meas += (f"meas tran q{j - 1} integ i(Vc) from={t - 1e-9:.6e} to={t + tper - 1e-9:.6e}\n"
                         f"meas tran wu{j - 1} trig v(up) val={vdd / 2} rise={k + 1} targ v(up) val={vdd / 2} fall={k + 1}\n"
                         f"meas tran wd{j - 1} trig v(dn) val={vdd / 2} rise={k + 1} targ v(dn) val={vdd / 2} fall={k + 1}\n")
            k += 1
    tend = t0 + k * tper
    title = ("pump charge a cycle against fb - ref, vctrl held at 0.5 VDD" if frac == 0.5 and not opts else
             f"each side's charge slope in pulses, vctrl held at {frac} VDD")
    return (f"* pfdcp: {title}\n" + spicelib.header_lines(e) +
            f".include {spicelib.STDCELL}\n"
            "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n"
            "Xb en icp idtc icml ibuf vdd 0 bias\nXld idtc idtc 0 0 sg13_lv_nmos w=2u l=1u m=4\n" +
            bits(ICP_CODE, 5, "icp") + "Vh2 hold2 0 0\nVh1 hold1 0 0\nVh0 hold0 0 0\n"
            f"Vr ref 0 PWL({edges_pwl(refs, vdd, 30e-12)})\n"
            f"* fb as the DTC's output inverter gives it: 40 ps edges, 10 fF of wire (mango.sp cw_fb)\n"
            f"Vf fb 0 PWL({edges_pwl(fbs, vdd, 40e-12)})\ncw_fb fb 0 10f\n"
            f"Vrs rstb 0 PWL(0 0 {t0 - 20e-9:.4g} 0 {t0 - 19.9e-9:.4g} {{vdd}})\n"
            "Xpfd ref fb rstb up upb dn dnb vdd 0 pfd\n"
            "Xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 icp hold2 hold1 hold0 vctrl vdd 0 cp\n"
            "cw_up up 0 10f\ncw_upb upb 0 10f\ncw_dn dn 0 10f\ncw_dnb dnb 0 10f\ncw_vctrl vctrl 0 10f\n"
            f"Vc vctrl 0 {{{frac}*vdd}}\n" + BIAS_NODESET +
            f".options method=trap{opts}\n"
            f".tran 5p {tend:.6e} {t0 - 20e-9:.6e} 20p\n.control\nrun\n" + meas + ".endc\n.end\n")


def gain_deck(e):
    """Net charge into vctrl (held at 0.5 VDD) a cycle, for each fb - ref of GAIN_STEPS."""
    return phase_deck(e, 0.5, GAIN_STEPS, GAIN_CYC, GAIN_T0)


def phase_charges(e, name, deck, steps):
    """[(fb - ref, net charge into vctrl over a cycle, up width, dn width)] at steps, from deck run as name."""
    folder = os.path.join(e["dir"], name)
    os.makedirs(folder, exist_ok=True)
    found = spicelib.measures(spicelib.run(folder, name, deck))
    return [(phi, *spicelib.need(found, f"q{j}", f"wu{j}", f"wd{j}")) for j, phi in enumerate(steps)]


def pump_gain(e):
    """[(fb - ref, net charge into vctrl over a cycle, up width, dn width)] at GAIN_STEPS."""
    return phase_charges(e, "gain", gain_deck(e), GAIN_STEPS)


def pump_slopes(e, frac):
    """(up slope, down slope) in A: least-squares slope of the charge a cycle against fb - ref over 0..+150 ps
    and over -150..0 ps, vctrl held at frac x VDD; and the points, sorted by phase."""
    name = f"slope_{int(frac * 100)}"
    pts = sorted(phase_charges(e, name, phase_deck(e, frac, SLOPE_STEPS, SLOPE_CYC, SLOPE_T0, SLOPE_OPTS),
                               SLOPE_STEPS))
    up = [(phi, q) for phi, q, wu, wd in pts if phi >= -1e-15]
    dn = [(phi, q) for phi, q, wu, wd in pts if phi <= 1e-15]
    return ls_slope(up), ls_slope(dn), pts


def ls_slope(pts):
    """Least-squares slope of q against phi."""
    n = len(pts)
    mp, mq = sum(p for p, q in pts) / n, sum(q for p, q in pts) / n
    return sum((p - mp) * (q - mq) for p, q in pts) / sum((p - mp) ** 2 for p, q in pts)


def slope_and_zero(pts):
    """Least-squares slope of q against phi, and the phi where q crosses zero (nearest 0 if several)."""
    n = len(pts)
    mp, mq = sum(p for p, q in pts) / n, sum(q for p, q in pts) / n
    k = sum((p - mp) * (q - mq) for p, q in pts) / sum((p - mp) ** 2 for p, q in pts)
    zeros = [p1 - q1 * (p2 - p1) / (q2 - q1) for (p1, q1), (p2, q2) in zip(pts, pts[1:])
             if (q1 <= 0 < q2) or (q1 >= 0 > q2)]
    if not zeros:
        raise spicelib.BenchError(f"the net charge does not cross zero over fb - ref "
                                  f"{pts[0][0] * 1e12:.0f}..{pts[-1][0] * 1e12:.0f} ps")
    return k, min(zeros, key=abs)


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
            # every run goes through the pool of two, so never more than two ngspice at once
            sp = pool.submit(spicelib.run, folder, "spur", deck)
            gn = pool.submit(pump_gain, e)
            ic = pool.submit(icp_r1, e)
            hd = pool.submit(hold_taps, e, os.path.join(e["dir"], "hold"))
            dlo, dhi = lo.result(), hi.result()
            r1, iul, ium, iuh = ic.result()
            taps = hd.result()
            gain = gn.result()
            found = spicelib.measures(sp.result())
        pw, pwd, ipd, icpp, ibs = spicelib.need(found, "pw", "pwd", "ipd", "icpp", "ibs")
        t, v = spicelib.read_wrdata(os.path.join(folder, "vtune.dat"))
        v100, slope = fourier(t, v, tend - MEAS / FREF, tend, FREF)
        print(f"cvar {cvar * 1e12:.3f} pF, vtune drift {slope * 1e-3:.3g} mV/us, V100 {v100 * 1e6:.3g} uV",
              file=sys.stderr)
        for phi, q, wu, wd in gain:
            print(f"gain: fb - ref {phi * 1e12:6.1f} ps  q {q * 1e15:8.2f} fC  up {wu * 1e12:6.1f} ps"
                  f"  dn {wd * 1e12:6.1f} ps", file=sys.stderr)
        kq, phi0 = slope_and_zero([(phi, q) for phi, q, wu, wd in gain])
        print(f"gain: slope {kq * 1e6:.1f} uA against icp {ium * 1e6:.1f} uA", file=sys.stderr)
    except spicelib.BenchError as err:
        spicelib.fail(str(err))
    if v100 <= 0:
        spicelib.fail("no 100 MHz component found")
    spicelib.figure("kvco_mhz_v", abs(kvco) / 1e6)
    match_figures(dlo, dhi, iul, ium, iuh)
    spicelib.figure("r1_kohm", r1 / 1e3)
    spicelib.figure("icp_r1_v", ium * r1)
    spicelib.figure("reset_ps", pw * 1e12)
    spicelib.figure("reset_dn_ps", pwd * 1e12)
    spicelib.figure("pump_gain_ratio", kq / ium)
    spicelib.figure("pump_offset_ps", phi0 * 1e12)
    spicelib.figure("ref_spur_dbc", 20 * math.log10(abs(kvco) * v100 / (2 * FREF)))
    spicelib.figure("power_mw", (ipd + icpp + ibs) * e["vdd"] * 1e3)
    for code, (v, r) in sorted(taps.items()):
        print(f"hold {code}: {v / e['vdd']:.4f} VDD, source {r:.0f} Ohm", file=sys.stderr)
        spicelib.figure(f"hold_tap{code}_v", v)


def slope_main():
    """bench cpslope (python3 benches/pfdcp.py slope): each side's charge slope in pulses at SLOPE_FRACS, against
    icp_ua (the icp deck), two runs at once: the pfdcp bench's slope decks alone, a short bench for the row
    cp_pulse_slope and its planted fault."""
    e = spicelib.env()
    try:
        with cf.ThreadPoolExecutor(max_workers=2) as pool:
            ic = pool.submit(icp_r1, e)
            sl = {frac: pool.submit(pump_slopes, e, frac) for frac in SLOPE_FRACS}
            r1, iul, ium, iuh = ic.result()
            slopes = {frac: f.result() for frac, f in sl.items()}
        for frac, (ku, kd, pts) in slopes.items():
            for phi, q, wu, wd in pts:
                print(f"slope {frac:.2f} VDD: fb - ref {phi * 1e12:6.1f} ps  q {q * 1e15:8.2f} fC  up {wu * 1e12:6.1f} ps"
                      f"  dn {wd * 1e12:6.1f} ps", file=sys.stderr)
            print(f"slope {frac:.2f} VDD: up {ku * 1e6:.1f} uA, dn {kd * 1e6:.1f} uA", file=sys.stderr)
    except spicelib.BenchError as err:
        spicelib.fail(str(err))
    spicelib.figure("icp_ua", ium * 1e6)
    worst = 0.0
    for frac, (ku, kd, pts) in slopes.items():
        for side, k in (("up", ku), ("dn", kd)):
            spicelib.figure(f"pump_slope_{side}_{int(frac * 100)}", k / ium)
            worst = max(worst, abs(k / ium - 1))
    spicelib.figure("pump_slope_error_pct", 100 * worst)


def match_main():
    """bench cpmatch (python3 benches/pfdcp.py match): cp_match's decks alone (the icp deck and the two cp decks),
    two runs at once: the short bench of the corner-crossing row cp_match_ss_cold. Figures as the pfdcp bench's:
    i_up_lo_ua .. i_dn_hi_ua, cp_mismatch_pct, icp_ua."""
    e = spicelib.env()
    for cell in ("cp", "bias", "lf"):
        if not has_devices(e["netlist"], cell):
            spicelib.fail(f"blocks/{cell}.sp has no devices yet: no figure is measured without it")
    try:
        with cf.ThreadPoolExecutor(max_workers=2) as pool:
            lo = pool.submit(cp_mismatch, e, 0.25)
            hi = pool.submit(cp_mismatch, e, 0.75)
            ic = pool.submit(icp_r1, e)
            dlo, dhi = lo.result(), hi.result()
            r1, iul, ium, iuh = ic.result()
    except spicelib.BenchError as err:
        spicelib.fail(str(err))
    match_figures(dlo, dhi, iul, ium, iuh)


if __name__ == "__main__":
    if sys.argv[1:2] == ["slope"]:
        slope_main()
    elif sys.argv[1:2] == ["match"]:
        match_main()
    else:
        main()
