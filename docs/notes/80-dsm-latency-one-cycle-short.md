# 80 The settle deck's fb - ref on two branches one VCO period apart: the dsm's CARRY_LATENCY is one short

**Seen.** Scratch runs of the settle deck (benches/settle.py's deck, tt, 2441.7 MHz, 2026-12-20: the
transistor bias, pfd, cp, lf and dtc with the behavioural oscillator and divider, the reference started near
the DTC's fb edges, 60 ns with the PFD running). With the accumulator at its default CARRY_LATENCY = 1, fb - ref
read 1234, 821, 1175, 740, 1069, 632 ps on successive cycles: two branches about 400 ps (one VCO period) apart,
the signature of DR-13 in the first transistor loop (docs/notes/07). The same deck with the accumulator built
with CARRY_LATENCY = 2 read 1072, 1046, 1019, 953, 919, 832 ps: one branch, drifting as the PFD pulled it in.
In both runs the DTC's flops fired on the first and second ck_vco falls after div_rt (q2 - q1 = 397-404 ps),
so the DTC's own timing was not the cause.

**Cause.** The two "carry latencies" are counted from different cycles. The divider path as the loop runs it
(benches/behav/settle_char.py: ideal tank sine, cmlbuf, mmd, retime, cml2cmos; p set 2.4 ns after each div_rt
edge, as the dsm clocked by the DTC's output sets it) lengthens the period from divider edge k + 1 to k + 2
when p was set after edge k: the p-capture latches (docs/notes/22) hold the p that stood about 4 T before
edge k + 1 for the whole next cycle. The mmd bench's carry_latency_cycles = 1 counts that the same way. The
dsm's CARRY_LATENCY = L means "a carry computed at the fb edge after divider edge k lengthens the cycle that
ends at edge k + L" (rtl/mango_dsm.sv), and that cycle ends at edge k + 2: L must be 2. With L = 1 the DTC
applies ~acc_k at edge k + 1, whose count still holds the carry of the cycle before, so it corrects that edge
by frac/2^16 T or (frac/2^16 - 1) T too much: +0.42 T and -0.58 T at 2441.7 MHz, as the first loop read.

**Fix.** Not in the settle part's files: the dsm's CARRY_LATENCY (rtl/mango_dsm.sv default, the tencycle
part's) or the mmd bench's count (its figure, then the row mmd_carry_latency) must move by one, and
benches/loop.py builds the dsm with CARRY_LATENCY = 1 explicitly. Reported to the lead. The settle run builds
the accumulator with rtl/mango_dsm.sv's own default (run(..., dsm_latency=0)) and its behavioural divider with
the characterised chain latency, so it shows this fault until the default moves, and follows the fix
without a change.

**Settle runs with the final deck** (2026-12-20, tt, own characterisation, 2.607 us): with the accumulator at
its default (1) the lock window read -3.6 kHz, but the 50 ps step never stayed within 10 % (65.9 ps peak,
then 49-57 ps with the two-branch fb record behind it), so the run fails its step measure; built with
CARRY_LATENCY 2 (`signoff sim signoff/mango.toml settle --corner tt|ss|ff` with the temporary bench's
--dsm-latency 2): -7.1 / -10.5 / -16.1 kHz, one fb branch, the step settled at 370 / 400 / 370 ns.
