# 98 - The loop closed with fb 2.3 ns late and ran vtune to 1.03 V

**Seen.** The model's first lock_time runs (model/tests/standin, mango_ctrl at commit 2102c01, before the
first-cycle trim): when mango_seq went from Align to Acq the first fb edge came about 2.5 ns after its reference
edge, vtune rose to 1.03 V, past the 0.85 VDD (1.02 V) end of the characterised window, and the lock took about
1.5 us longer. Rerun here with the trim taken out (`make -C tb logic-bench BUILD=/tmp/lbench/bs0
CTRL_VFLAGS=-GRACE_SKEW_T=0`, 2026-12-20, stand-in folder): over the bench's 17 closings of the loop the first fb
edge came +1.67 to +2.48 ns after its reference edge and vtune peaked at 1.021-1.042 V in 7 of them; 24 checks
failed. `mango_model --char model/tests/standin lock_time` of the same build: worst 10.575 us (2420 MHz), and
each channel 0.3-1.9 us later than with the trim (mean 0.87 us).

**Cause.** Acquisition starts like a race: the divider is held in Align and released on a reference edge k0,
through mango_release on ck_vco. Its side starts late by the race's skew x (docs/notes/90): the wait for
ck_vco's falling edge and the release flop, the chain's first edge, and the DTC's delay on fb at the code that
search mode froze (1.5-1.9 ns in the stand-in). The PFD, enabled at k0, compares reference edge k0 + 1 with an fb
edge x late: the first up pulse puts Icp x / C2 = 296 uA x 2.3 ns / 3.32 pF = 0.2 V on vctrl, and the loop then
has to gain x / T = 5.6 VCO periods of phase, which it does by running the oscillator fast: vtune overshoots the
lock point by about 0.3 V.

**Fix.** Already in the logic since commit d4581b8: the first divider cycle after every restart counts
RACE_SKEW_T = 5 VCO periods fewer (mango_ctrl, first_q), and Acq's release is a restart like a race's; no further
change to rtl/. The logic bench now checks every closing of the loop: first fb edge within 1.25 ns (3 VCO periods)
of its reference edge, vtune inside 0.15-0.85 VDD until lock. Rerun (`make -C tb logic-bench`, stand-in folder):
first fb edge -0.44 to +0.43 ns from its reference edge, vtune at most 0.776 V, failures = 0; lock_time worst
10.19 us (2430 MHz). Rerun on tests/cases/tt (the tt run of characterise.py, commit 929f590): with the trim, 18
closings -0.06 to +0.61 ns, vtune at most 0.800 V, failures = 0, lock_time worst 10.25 us (2410 MHz); without
it (CTRL_VFLAGS=-GRACE_SKEW_T=0) +2.01 to +2.76 ns, vtune to 1.066 V (8 closings past 1.02 V), failures = 26,
lock_time worst 10.66 us, each channel 0.25-1.68 us later. The trim is a fixed count of VCO periods and x moves
with D0 over the corners (1.3-2.1 ns measured): the model's lock_time at ss and ff shows the other corners.
