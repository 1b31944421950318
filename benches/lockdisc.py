"""lockdisc bench: the phase-error width discriminator (blocks/lockdisc.sp) behind the PFD (blocks/pfd.sp).

Decks (two ngspice runs at once, one thread each), one for each sign of the phase error:
  ref_leads  ref's edge first, fb |phi| later (up's lone part is the XOR interval);
  fb_leads   fb's edge first, ref |phi| later (dn's).
Each: ref and fb at 100 MHz with 30 and 40 ps edges (as the pfdcp bench's gain deck), the PFD's outputs loaded as
in the loop (10 fF of wire, blocks/mango.sp, and the pump's switch gates, about 30 fF, blocks/pfd.sp), rstb
released 20 ns before the first pair; 6 cycles at phi = 0 (the locked state: the cell's power is read over the
last 4), then |phi| = 150 .. 750 ps by 10 ps, a cycle a step; wide is read 9 ns after the step's reference edge
(each cycle's verdict is its own: x is precharged in every idle time, and the flop takes a new verdict at every
second edge).
The threshold of a side is the midpoint between the widest |phi| read narrow and the narrowest read wide (+-5 ps);
the bench fails unless every step below reads narrow and every step above wide (one clean edge) and the phi = 0
cycles read narrow.
Figures: threshold_ps (the smaller side: the margin to the lock's residual), threshold_max_ps (the larger side),
power_uw (the cell in the locked cycles). Each side's steps on stderr.
"""
import concurrent.futures as cf
import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402

FREF = 100e6
T0 = 60e-9                       # first reference edge; rstb rises at T0 - 20 ns
N_LOCK = 6                       # cycles at phi = 0
STEPS = [150e-12 + 10e-12 * k for k in range(61)]   # |phi| 150 .. 750 ps
CYC = 1                          # cycles a step
READ_AT = 9e-9                   # after the step's reference edge


def has_devices(netlist, cell):
    """The cell is in the run's netlist with at least one device (as the pfdcp bench's test)."""
    text = open(netlist).read()
    m = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text)
    return bool(m) and any(ln.strip() and ln.strip()[0] not in "*+." for ln in m.group(1).splitlines())


def edges_pwl(times, vdd, tr):
    """A 100 MHz square whose rising edges cross vdd/2 at the given times, edges of tr (0-100 %): the pfdcp
    bench's gain-deck stimulus."""
    pts = ["0 0"]
    for t in times:
        pts += [f"{t - tr / 2:.6e} 0", f"{t + tr / 2:.6e} {vdd}", f"{t + 5e-9 - tr / 2:.6e} {vdd}",
                f"{t + 5e-9 + tr / 2:.6e} 0"]
    return " ".join(pts)


def deck(e, fb_leads):
    vdd, tper = e["vdd"], 1 / FREF
    refs, fbs, reads = [], [], []
    k = 0
    for j, phi in enumerate([0.0] * N_LOCK + [p for p in STEPS for _ in range(CYC)]):
        t = T0 + k * tper
        refs.append(t)
        fbs.append(t - phi if fb_leads else t + phi)
        k += 1
    # read each lock cycle, then the second cycle of each step
    meas = ""
    for i in range(N_LOCK):
        meas += f"meas tran l{i} find v(wide) at={T0 + i * tper + READ_AT:.6e}\n"
    for j in range(len(STEPS)):
        t = T0 + (N_LOCK + j * CYC + CYC - 1) * tper + READ_AT
        meas += f"meas tran w{j} find v(wide) at={t:.6e}\n"
    t_p0, t_p1 = T0 + 2 * tper, T0 + N_LOCK * tper
    meas += f"meas tran ild avg i(Vdl) from={t_p0:.6e} to={t_p1:.6e}\n"
    tend = T0 + k * tper
    return ("* lockdisc: the width discriminator behind the PFD, " + ("fb" if fb_leads else "ref") + " leads\n" +
            spicelib.header_lines(e) + f".include {spicelib.STDCELL}\n"
            "Vdd vdd 0 {vdd}\nVdl vdd vdl 0\n"
            f"Vr ref 0 PWL({edges_pwl(refs, vdd, 30e-12)})\n"
            f"Vf fb 0 PWL({edges_pwl(fbs, vdd, 40e-12)})\ncw_fb fb 0 10f\n"
            f"Vrs rstb 0 PWL(0 0 {T0 - 20e-9:.4g} 0 {T0 - 19.9e-9:.4g} {{vdd}})\n"
            "Xpfd ref fb rstb up upb dn dnb vdd 0 pfd\n"
            "* the loop's loads: 10 fF of wire (mango.sp) and the pump's switch gates (about 30 fF, pfd.sp)\n"
            "cw_up up 0 40f\ncw_upb upb 0 40f\ncw_dn dn 0 40f\ncw_dnb dnb 0 40f\n"
            "Xld up dn rstb wide vdl 0 lockdisc\n"
            "* the wire to the logic's synchroniser\ncw_wide wide 0 20f\n"
            ".options method=trap\n"
            f".tran 5p {tend:.6e} 0 20p\n.control\nrun\n" + meas + ".endc\n.end\n")


def side(e, fb_leads):
    name = "fb_leads" if fb_leads else "ref_leads"
    folder = os.path.join(e["dir"], name)
    os.makedirs(folder, exist_ok=True)
    t0 = time.time()
    found = spicelib.measures(spicelib.run(folder, name, deck(e, fb_leads)))
    lock = spicelib.need(found, *[f"l{i}" for i in range(N_LOCK)])
    wide = spicelib.need(found, *[f"w{j}" for j in range(len(STEPS))])
    ild, = spicelib.need(found, "ild")
    bits = [v > e["vdd"] / 2 for v in wide]
    print(f"{name}: {time.time() - t0:.0f} s; lock cycles read " + "".join("1" if v > e["vdd"] / 2 else "0"
          for v in lock[2:]), file=sys.stderr)
    print(f"{name}: |phi| 150..750 ps by 10 ps read " + "".join("1" if b else "0" for b in bits), file=sys.stderr)
    if any(v > e["vdd"] / 2 for v in lock[2:]):
        raise spicelib.BenchError(f"{name}: a locked cycle (phi = 0) read wide")
    if True not in bits or not any(not b for b in bits):
        raise spicelib.BenchError(f"{name}: no edge between narrow and wide over 150-750 ps")
    first = bits.index(True)
    if not all(bits[first:]) or any(bits[:first]):
        raise spicelib.BenchError(f"{name}: the verdict flips more than once over the sweep")
    if first == 0:
        raise spicelib.BenchError(f"{name}: wide already at 150 ps")
    return (STEPS[first - 1] + STEPS[first]) / 2, ild


def main():
    e = spicelib.env()
    for cell in ("pfd", "lockdisc"):
        if not has_devices(e["netlist"], cell):
            spicelib.fail(f"blocks/{cell}.sp has no devices in this run's netlist")
    t0 = time.process_time()
    try:
        with cf.ThreadPoolExecutor(max_workers=2) as pool:
            (th_ref, i_ref), (th_fb, i_fb) = pool.map(lambda s: side(e, s), (False, True))
    except spicelib.BenchError as err:
        spicelib.fail(str(err))
    print(f"threshold: ref leads {th_ref * 1e12:.0f} ps, fb leads {th_fb * 1e12:.0f} ps", file=sys.stderr)
    spicelib.figure("threshold_ps", min(th_ref, th_fb) * 1e12, "{:.1f}")
    spicelib.figure("threshold_max_ps", max(th_ref, th_fb) * 1e12, "{:.1f}")
    spicelib.figure("power_uw", 0.5 * (i_ref + i_fb) * e["vdd"] * 1e6, "{:.2f}")
    print(f"cpu of the script: {time.process_time() - t0:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
