"""Stand-in characterisation folder for the C++ model, made from the figures in the project README (tt).

    python3 model/tests/standin/make_standin.py [DIR]     (default: the folder of this script)

It is NOT a simulation: until benches/characterise.py writes a tt folder into tests/cases/tt/, the model is
brought up and tested on these numbers. Every value below names the README figure or block comment it stands
for. Files and headers follow /work/plan/interfaces.md ("Characterisation files").
"""
import math
import os
import subprocess
import sys
import datetime

VDD = 1.2
F_REF = 100e6


def header():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                cwd=os.path.dirname(os.path.abspath(__file__))).stdout.strip() or "unknown"
    except OSError:
        commit = "unknown"
    return (f"# mango-synth characterisation, corner tt, stand-in written by "
            f"`python3 model/tests/standin/make_standin.py` from the README's figures (not a simulation), "
            f"commit {commit}, {datetime.date.today().isoformat()}\n")


def vco_f_hz(band, v):
    """f = 1/(2 pi sqrt(L C)), L = 2 nH; C from the README's tuning curves (tt): band 0 2.286 GHz at 0.3 V and
    2.330 GHz at 0.9 V, band 15 2.535 GHz at 0.3 V; a bank step of about 30 fF (blocks/vco.sp: ~31 fF); the
    varactor swing shrinks 15 % toward band 15 (its coupling share) and its C-V is an S (tanh) about 0.6 V,
    8 % steeper at mid-window than on average (Kvco 77-91 MHz/V mid-window)."""
    l_h = 2e-9
    c0 = 2.42346e-12                     # band 0 at 0.3 V
    dcb = 0.030185e-12                   # bank step
    dcv = 0.0906e-12 * (1 - 0.15 * band / 15)
    s = 0.5 + 0.5 * math.tanh((v - 0.6) / 0.6) / math.tanh(0.5)
    c = c0 - band * dcb - dcv * s
    return 1 / (2 * math.pi * math.sqrt(l_h * c))


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    os.makedirs(out, exist_ok=True)
    h = header()
    vpts = [VDD * (0.15 + 0.7 * k / 6) for k in range(7)]          # 0.15-0.85 VDD, 7 points
    with open(os.path.join(out, "vco.csv"), "w") as f:
        f.write(h + "band,vtune_v,f_hz\n")
        for b in range(16):
            for v in vpts:
                f.write(f"{b},{v:.4f},{vco_f_hz(b, v):.1f}\n")
    # pump: Icp = 20 uA (code + 10), 296 uA measured at code 5 (README, pfdcp icp_ua, tt): scale 0.9867;
    # up falls 1 % and down rises 0.5 % per 0.3 V above mid-window, up-down mismatch under 1 % (cp_mismatch 0.88 %)
    with open(os.path.join(out, "cp.csv"), "w") as f:
        f.write(h + "code,vctrl_v,i_up_a,i_dn_a\n")
        for code in range(32):
            i0 = 20e-6 * (code + 10) * 296 / 300
            for v in vpts:
                x = (v - 0.6) / 0.3
                f.write(f"{code},{v:.4f},{i0 * (1 - 0.010 * x):.6e},{i0 * (1.004 + 0.005 * x):.6e}\n")
    # hold taps (blocks/cp.sp: 0.3, 0.5, 0.7 VDD and the fourth tap ~0.62 VDD, through 0.5-1.2 kOhm)
    with open(os.path.join(out, "cp_hold.csv"), "w") as f:
        f.write(h + "hold,v_tap_v,r_out_ohm\n")
        for hold, frac, r in ((1, 0.3, 800.0), (2, 0.5, 1200.0), (3, 0.7, 800.0), (4, 0.62, 1000.0)):
            f.write(f"{hold},{frac * VDD:.4f},{r:.1f}\n")
    # DTC: D0 1.87 ns, end-point LSB 1.487 ps (gain -7 %), compression toward code 255 with an end-point INL of
    # 8.87 LSB (README: dtc tt d0_ns, lsb_ps, gain_error_pct, inl_lsb); per-code step a - b E (ps)
    t0 = 1 / 2441.7e6
    b = 8.87 * 1.487 * 8 / 255 ** 2
    a = 1.487 + b * 255 / 2
    with open(os.path.join(out, "dtc.csv"), "w") as f:
        f.write(h + "code,delay_s\n")
        for e in range(256):
            f.write(f"{e},{1.87e-9 - (a * e - b * e * e / 2) * 1e-12:.6e}\n")
    # loop filter as drawn in blocks/lf.sp: rppd 260 ohm/sq w 2u + 35 ohm heads; MIM 1.5 fF/um2 + 40 aF/um
    r = lambda l: 260 * l / 2 + 35
    c = lambda s: (1.5e-15 * s * s + 40e-18 * 4 * s)
    scal = dict(corner="tt", vdd_v=VDD, temp_c=27, f_ref_hz=F_REF,
                pfd_reset_up_s=219e-12, pfd_reset_dn_s=238e-12,        # README: pfdcp reset_ps, reset_dn_ps (tt)
                carry_latency_cycles=1,                                 # README: mmd carry_latency_cycles
                lf_r1_ohm=r(61.15), lf_c1_f=c(230.5), lf_c2_f=c(47.0), lf_r3_ohm=r(43.95), lf_c3_f=c(15.37),
                vco_cvar_f=0.75e-12,                                    # blocks/lf.sp: varactors at vtune
                div_delay_s=250e-12,      # estimate: retime latch and cml2cmos (no figure yet)
                ckvco_delay_s=150e-12,    # estimate: cml2cmos (no figure yet)
                dtc_t_s=t0, icp_code=5)
    with open(os.path.join(out, "scalars.txt"), "w") as f:
        f.write(h)
        for k, v in scal.items():
            f.write(f"{k} = {v}\n")


if __name__ == "__main__":
    main()
