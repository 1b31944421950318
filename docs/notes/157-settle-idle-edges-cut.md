# 157 CI time: the settle deck's ck_vco window cut to the conversion

**Seen.** The loop bench is 269 of CI's 709 CPU minutes (docs/ci-cost.md, the CI run of 6fb2399; 84.8-93.9 a
corner), most of it the settle pair. Note 147 counted 5,692 of the settle deck's 12,975 accepted time points
(44 %) outside the conversions (div_rt less 0.6 ns to fb plus 0.6 ns) and took them for the behavioural
oscillator's edges reaching the solver; notes 81 and 147 both say that XSPICE puts a time point at each event.

**Measured (scratch, /tmp/settle, 2026-12-23).** The settle deck as benches/settle.py writes it, from
tests/cases/CORNER (tt: band 8; ss: band 12; pump code 5), the cells blocks/{bias,pfd,cp,lf,dtc}.sp of 2196179
(the fourth-cut DTC), started as the bench starts it (the 225 ns start-up run, then the main deck with the
reference laid 10 ns after the start-up's last fb edge), run to 400 ns after the reference's first edge;
`ngspice -b`, one thread; folders s-* (start-up) and m-* (main) under /tmp/settle.
- d_osc's edges are events, not time points. Where ck_vco's window is closed the solver steps at TMAX (200 ps)
  and no accepted point lies within 0.1 ps of an oscillator edge. The points outside the conversions were
  ck_vco's window itself: it opened 3 oscillator periods before the divider edge (4 before div_rt) and closed at
  the first ck_vco rise after the accumulator's clock s_clk, which is fb retimed with XSPICE's default 1 ns
  rise delay, 1.1-1.5 ns after fb. Each ck_vco edge costs 9-10 points (the dac_bridge's breakpoint, after which
  the step restarts at ~3 ps, then the DTC's input stage switching): ~58 points a nanosecond in the window,
  6-10 outside it.
- Accepted points a reference cycle, by its span after div_rt's rise (the cycles after 240 ns):

  | deck (folder) | 0 to 3.25 ns (the conversion) | 3.25 to 4.5 ns | 4.5 ns to 1.2 ns before the next div_rt | the 1.2 ns before it | total |
  |---|---|---|---|---|---|
  | tt, 2196179 (m-base-tt) | 191.7 | 59.0 | 39.6 | 65.5 | 355.7 |
  | tt, this cut (m-cut-tt) | 186.3 | 20.6 | 33.8 | 33.8 | 274.5 (-23 %) |
  | tt, ck_vco never gated (m-full-tt) | 191.6 | 72.1 | 228.7 | 65.8 | 558.1 |
  | ss, 2196179 (m-base-ss) | 161.7 | 58.2 | 68.6 | 53.3 | 341.8 |
  | ss, this cut (m-cut-ss) | 162.7 | 35.3 | 40.6 | 44.2 | 282.8 (-17 %) |

  What is left outside the window is not the oscillator's: e's eight bridges 1.4-1.8 ns after fb (~17 points),
  the reference's falling edge 5 ns after its rise (~13) and the TMAX grid. fb comes 2.39 ns after div_rt at tt,
  2.96 at ss, so at ss the conversion runs into the second span.
- The old close had a fault of its own. In the start-up run the first conversions after the release take 5-6 ns
  (the DTC's bias still settling, note 123) while the divider counts 16 (p = 0) until the accumulator runs; a
  decision's late s_clk came after the next window had opened and closed it before its divider edge, so that
  conversion had no ck_vco and no fb: at tt the conversion of the divider edge at 52.3 ns, at ss that of 59.2 ns.
  From there the accumulator of 2196179's deck runs one step apart from the cut's, and the two cannot be compared
  edge by edge (PRE 3 with the new close loses it too: the next window opens before the late decision).

**Fix** (benches/behav/settle_top.sv, benches/settle.py).
- The window closes at the first ck_vco rise after clk_dec, fb's catch flop (s_fbq) retimed 101 ps after an
  oscillator rising edge (as_rt4, 1 ps rise and fall delays; note 84: the cosim's inputs keep clear of the
  oscillator's edges): half a period to one and a half after fb, whatever the DTC's latency. clk_dec serves the
  window alone; the accumulator's clock s_clk is as it was.
- The window opens PRE = 1 period before the divider edge, a build parameter of the top (Verilator -GPRE; the
  cosim's pre[1:0] input bits carry clk_dec now): ck_vco's first fall two periods before div_rt rises. The DTC
  has ck_vco from before div_rt until after fb: div_rt rises 6-15 ps before a ck_vco fall, the start latch
  takes arm in a high half after it, S0 fires at the fall that ends that half, phase 1 runs to the next fall,
  and ck_vco runs on to half a period after fb at least. The 12-period guard is as it was: the decision comes
  6-9 periods after the divider edge; only the first start-up conversions outlast it, as before.

**Shown harmless.** Against the same deck with ck_vco never gated (every oscillator edge into the DTC, as on
the chip; at ss ungated from the PFD's release on, switched at an oscillator fall, so that both runs share the
start-up), both from the same reference start: the divider's edges come from the same p sequence, and the
differences are set against the deck's own spread, the cut against the cut with an isolated pulse source whose
corners are breakpoints and nothing else (another placement of the steps). 40 conversions from 240 ns:

| pair (folders) | fb edges: rms, largest, mean difference (ps) | the DTC's delay fb - div_rt: rms, mean | oscillator edges, largest (ps) | vtune's mean over a reference period, largest difference (mV; its span) | fb - ref, mean / rms (ps) |
|---|---|---|---|---|---|
| tt: cut against ungated (m-cut-tt, m-full-tt) | 2.95, 7.11, -0.21 | 2.94, -0.32 | 0.50 | 0.79 (2.95) | -19.43 / 2.57 against -19.33 / 2.84 |
| tt: the cut's spread (m-cutj-tt, m-cut-tt) | 2.74, 6.37, +0.86 | 2.40, +0.38 | 2.61 | 1.45 (3.05) | -18.57 / 2.74 |
| tt: PRE 0 against ungated (m-cut0-tt) | 3.00, 8.13, -1.11 | 2.68, +0.18 | 2.45 | 0.88 | -20.45 / 2.95 |
| ss, fifth-cut DTC of the main checkout: cut against ungated (m-cutN-ss, m-fullmN-ss) | 3.26, 9.28, +1.43 | 3.21, +1.36 | 0.84 | 0.66 (3.66) | -21.62 / 4.27 against -23.00 / 4.38 |
| ss, fourth-cut DTC (m-cut-ss, m-fullm-ss) | | 32 of 40 within 30 ps: 3.54, +0.89 (largest 10.7) | 18.8 (the two loops part after the outliers) | | -26.87 / 62.3 against -29.60 / 58.1 |

The cut moves fb and vtune no more than another step placement does: the deck's own spread, about 3 ps rms on
single fb edges and ~1 ps on their mean (note 81 saw 1-3 ps between step caps), is the tolerance, and within it
the cut deck is the ungated one. With the fifth-cut DTC (its start latch L, blocks/dtc.sp of the main checkout,
sha256 76e49df0..., uncommitted there) the fitted line of delay on code reads D0 3545.7 / 3545.0 ps and
-1.580 / -1.586 ps a code (cut / ungated), and 3545.4 ps with PRE 3 (m-cutN3-ss, its own start), with no
conversion more than 30 ps off the line in any of them. With the fourth-cut DTC at ss, 8 of 40 conversions
differ by 100-325 ps: its single-cycle outliers (README, step_agreement at ss; arm rising inside a low half),
more than 30 ps off the line in every deck (3 and 4 in the two ungated runs, 6 in the cut's, 2 in 2196179's,
each over 400 ns), the fault the
fifth cut mends, not the window. PRE 0 saves 12-15 points a cycle more (4-5 %), within the spread too, but a
period more of ck_vco before div_rt is the margin for the start latch's input stage: PRE stays at 1.

**Cost** (ngspice's analysis time, one thread, this machine at load 6-8 of 8; the part after 240 ns is the main
run less the start-up run, which is its first 225 ns):

| deck (folders) | start-up run, 225 ns: points / CPU s | main run, to 400 ns past the reference: points / CPU s | after 240 ns: points / CPU s |
|---|---|---|---|
| tt, 2196179 (s-base-tt, m-base-tt) | 8,691 / 90.4 | 27,150 / 246.9 | 18,459 / 156.5 |
| tt, the cut (s-cut-tt, m-cut-tt) | 7,488 / 85.0 | 21,450 / 197.4 | 13,962 / 112.4 (-24 % / -28 %) |
| tt, ungated (s-full-tt, m-full-tt) | 16,273 / 141.4 | 46,317 / 406.3 | 30,044 / 264.9 |
| ss, 2196179 (s-base-ss, m-base-ss) | 7,819 / 84.8 | 25,162 / 279.1 | 17,343 / 194.3 |
| ss, the cut (s-cut-ss, m-cut-ss) | 7,034 / 67.9 | 21,337 / 238.4 | 14,303 / 170.5 (-18 % / -12 %) |
| ss, fifth-cut DTC, the cut (s-cutN-ss, m-cutN-ss) | 7,397 / 70.5 | 22,519 / 291.4 | 15,122 / 220.9 |
| ss, fifth-cut DTC, PRE 3 with the new close (s-cutN3-ss, m-cutN3-ss) | 7,653 / 76.4 | 24,656 / 317.2 | 17,003 / 240.8 |

The host's load moves CPU seconds by up to a third (note 147); the points are the firmer measure.

**In the loop bench** (`signoff sim signoff/mango.toml loop --corner ss -j 3 --out /tmp/settle/r-loop-ss`, this
cut with the main checkout's fifth-cut DTC, its benches/dtc.py, dtcphase.py and tests/cases copied in, not
committed: blocks/dtc.sp sha256 e0aee5c4..., 2026-12-23 02:01-02:31 UTC). A first run (/tmp/settle/r-loop-ss-first)
stopped at the ten-cycle plot: matplotlib was not installed on this machine (make setup installs it); installed,
the run was repeated. Figures: freq_error_khz -16.54 (lock met), count_errors 0, correction_pct 27.51,
dtc_residual_ps 0.4703, power_mw 23.89 (all met); the pair's step: overshoot 30.17 ps, first at the step
253.1 ns, 10 % settling 760.8 ns, fit residual 0.85 ps (no single-cycle outlier: the response 230 ps at 440 ns,
213.9 at 950 ns); settle_pfd_error_rms_ps 3.266, settle_phase_offset_ps -13.96; cosim check 0 / 0 / 0 / 0.
step_agreement is read at ss and misses: 30.18 % (at most 20): overshoot 7.6 %, first time 24.2 %, settling
30.2 %, and the ten-cycle drop 24.7 % (33.57 ps against the model's 41.86), a run that this cut does not touch.
The settle run: 2.529 us in 891 s (170 ns a minute; the start-up 185), 16.06 minutes; the bench 35.37 CPU
minutes (CI's ss, 6fb2399, fourth-cut DTC, beside CI's other runs: 60.37 ns a minute, 84.83 CPU minutes; not a
like-for-like figure: the load and the DTC differ).

**Not done.** The issue aimed at about 80 CPU minutes over the three corners, on the premise that 44 % of the
deck's points were idle oscillator edges. Ungated ck_vco outside the conversion was 26 % of them at tt (3,736 of
14,096 accepted points after 240 ns) and is gone: the deck takes 17-23 % fewer points, which on the settle pair's
~55-60 CPU minutes a corner is some 10-14 minutes a corner, 30-40 over the three, not 80. What is left is the
conversion (about two thirds of the cut deck's points), where the DTC needs ck_vco until fb. There each ck_vco
edge costs 9-10 points, half of them the dac_bridge's breakpoint restarting the step at ~3 ps: a ck_vco source
without breakpoints, or the DTC's own steps (note 147 (b), issue 14), is the next cut. The deck's ~3 ps rms
spread on single fb edges is larger than the DTC's LSB (1.6 ps) and is most of the lock window's
pfd_error_rms; the figures that average many cycles (freq_error_khz, the fitted step) carry it much reduced.
