"""window bench: the oscillator's range as the band search's window test reads it.

The search keeps band c for a channel only if the race finds c slow with vtune held at the pump's hold 1 tap
(about 0.3 VDD) and fast at its hold 3 tap (about 0.7 VDD): f_c(tap 1) < target < f_c(tap 3) (rtl/mango_search.sv).
The band rows (benches/vco.py) read 0.25-0.75 VDD, about 5 MHz wider at each end, so they can pass where no band
passes the window test at the channel plan's ends (docs/notes/158). This bench reads the bands where the search
puts vtune:
  hold     benches/pfdcp.py's hold deck at this corner: the hold 1 and hold 3 taps at DC (vtune follows vctrl
           through R3 and draws no current).
  vco_bB_x benches/characterise.py's oscillator run (the deck whose curves the C++ model reads: both cmlbuf
           loads, the tank's wire loads of blocks/mango.sp, held from the DC point) of each band at each of the
           two taps: 32 runs, two ngspice at once.
Figures (MHz):
  bottom_margin_mhz  2390 MHz less band 0 at tap 1: how far below the plan's lowest channel the lowest band's
                     window opens;
  top_margin_mhz     band 15 at tap 3 less 2490 MHz;
  overlap_min_mhz    the least f_b(tap 3) - f_b+1(tap 1) over the 15 pairs: the channels that two adjacent bands
                     both accept.
The race decides each comparison within about +-0.1 % of the target (docs/logic.md, race arithmetic) and reads
vtune up to 0.06 % inside its tap after the hold's settle (docs/notes/99): 0.16 %, 4 MHz, on each side of a
window. The rows ask that margin at each end and twice it between bands (signoff/window.toml).
Also printed: f_bottom_tap1_ghz, f_top_tap3_ghz, tap1_vdd, tap3_vdd, and each band's two frequencies on stderr.
"""
import concurrent.futures as cf
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402
import characterise  # noqa: E402
import pfdcp  # noqa: E402

F_LOW_MHZ, F_HIGH_MHZ = 2390.0, 2490.0      # the channel plan's ends
TAP_LO, TAP_HI = 1, 3                       # hold codes of the window test (mango_ctrl_pkg HoldLow, HoldHigh)
PARALLEL = 2


def main():
    e = spicelib.env()
    try:
        taps = pfdcp.hold_taps(e, os.path.join(e["dir"], "hold"))
        x_lo, x_hi = taps[TAP_LO][0] / e["vdd"], taps[TAP_HI][0] / e["vdd"]
        with cf.ThreadPoolExecutor(PARALLEL) as pool:
            jobs = {(b, x): pool.submit(characterise.vco_point, e, e["dir"], b, x)
                    for b in range(16) for x in (x_lo, x_hi)}
            f = {k: j.result()[1] / 1e6 for k, j in jobs.items()}
    except spicelib.BenchError as err:
        spicelib.fail(str(err))
    lo = [f[(b, x_lo)] for b in range(16)]
    hi = [f[(b, x_hi)] for b in range(16)]
    for b in range(16):
        print(f"band {b:2d}: {lo[b]:.2f} MHz at tap 1, {hi[b]:.2f} MHz at tap 3", file=sys.stderr)
    spicelib.figure("tap1_vdd", x_lo, "{:.4f}")
    spicelib.figure("tap3_vdd", x_hi, "{:.4f}")
    spicelib.figure("f_bottom_tap1_ghz", lo[0] / 1e3, "{:.5f}")
    spicelib.figure("f_top_tap3_ghz", hi[15] / 1e3, "{:.5f}")
    spicelib.figure("bottom_margin_mhz", F_LOW_MHZ - lo[0], "{:.2f}")
    spicelib.figure("top_margin_mhz", hi[15] - F_HIGH_MHZ, "{:.2f}")
    spicelib.figure("overlap_min_mhz", min(hi[b] - lo[b + 1] for b in range(15)), "{:.2f}")


if __name__ == "__main__":
    main()
