# mango-synth review table

Each finding of the design review of the plan (DR-1 to DR-10), of its second round after the first transistor
loop (DR-11 to DR-18), the second review's cases (R2-1 to R2-3) and the third review (DR-19 to DR-27) and the fourth (DR-28 to DR-32), with the test or run that shows it handled,
or the part still to come, and its status. A run is named by its command; "CI" is the clean-clone run that the
README's table names, whose figures the table gives. "Shown" means the named run was made and printed the
figure; "pending" means it is not met or not built yet (signoff/pending lists it with its reason).

| id | finding (short) | fix carried | test or run that shows it | status |
|---|---|---|---|---|
| DR-1 | DTC ramp too short: codes above ~80 trip the comparator inside phase 1 | full-current ramp past a period at ff; D0 about 2 ns with the per-bit control's two periods | dtc bench margin_255_mv at every corner, own row dtc_threshold_margin (min 0 mV); dtc_inl | shown: margin_255_mv 292.6 / 304.9 / 267.9 mV at tt / ss / ff (CI); dtc_inl met, 0.318 to 0.973 (24 of 24 seeds) LSB at ss (CI, fitted curve) |
| DR-2 | bandwidth taken as open-loop crossover; PM short | filter designed for a closed-loop 2 MHz (blocks/lf.sp, benches/lfdesign.py); the model's BW and PM are those of the sampled loop with its delays | model unit tests (`make -C model test`: crossover, PM and -3 dB of the third-order loop against closed forms); model bench bw_min/max_mhz, pm_min_deg at tt, ss, ff; step_agreement | shown: model bw 1.833-2.157 / 1.866-2.236 / 1.722-2.134 MHz, PM 59.7 / 58.02 / 60.08 deg at tt / ss / ff (CI); the model's unit tests pass; step_agreement 9.756 / 26.63 / 26.67 % |
| DR-3 | search and DTC-off aimed at the integer frequency | dsm modes normal, DTC off, search, integer (rtl/mango_dsm.sv) | make -C tb (each mode's carries and E); logic bench cases 2391, 2441.7, 2489 MHz; `make model CHANNEL=2441.7` DTC off | shown: logic bench failures = 0 (CI); the model's DTC-off run locks at the channel (`make model CHANNEL=2441.7`, README) |
| DR-4 | carry latency of the 2/3 chain | mmd bench measures it as the dsm counts it; the dsm delays E by CARRY_LATENCY = 2 | mmd bench carry_latency_cycles, own row mmd_carry_latency (= 2) | shown: 2 at tt, ss, ff (CI); see DR-13 |
| DR-5 | band-search resolution: MMD had no reset | mmd_rst on every div23 (level-sensitive, R2-1) and retime, released on divider edge 0; race trim exact at latency 2 (docs/notes/26-28, 120-121) | mmd bench restart_skew_ps (own row mmd_restart, max 250 ps); logic bench race and window cases; model lock_time | shown: restart_skew_ps 3.22 / 6.32 / 2.47, lock_time 10.42 / 10.83 / 9.808 us (CI); logic bench failures = 0 |
| DR-6 | pump table indexed by band | pump code = band entry + channel term, one table for all corners (model/icp_table.txt, generated from the tt characterisation; the logic's reset values); the loop decks take the code from it | model bw_min/max and pm_min over the 5 MHz grid at tt, ss, ff with the one table | shown: one table (model/icp_table.txt, from the tt characterisation of commit c6860e7), bw and PM above within limits at all three corners (CI) |
| DR-7 | phase-1 window error | t1 and t2 from the block's own flops on consecutive ck_vco edges | dtc bench gain_error_pct and window errors at 2.39 and 2.49 GHz, every corner; own row dtc_gain | shown: gain_error_pct 0.08578 / -0.1649 / 0.02759 % (row dtc_gain, CI); frac_spur -57.03 / -50.61 / -52.73 dBc |
| DR-8 | dither at the ends of the fraction | d in {0,1} at the LSB, its mean taken out of the FCW | make -C tb cases frac 0 and 0xFFFF; logic bench cases frac 0 and 0xFFFF with dither; model frac_jitter_delta_db | shown: tb and logic bench (CI); frac_jitter_delta_db comes with the jitter budget (pending) |
| DR-9 | simulation budget; lock window overlapping the step | lock window ends before the step; superseded by DR-12's two-run form | signoff's per-bench times; CI time in the closing note | superseded by DR-12: the lock window ends before the step in the settle run; CI time in the closing note (past the issue's 60 minutes: signoff/pending ci-time) |
| DR-10 | pump compliance at ss | tuning window 0.25-0.75 VDD in the vco bench and the pump's match | pfdcp bench cp_mismatch_pct (own row cp_match, max 2 %) | shown: cp_mismatch_pct 0.8759 / 0.9159 / 0.9002 % (CI); at the corner crossings ss -40 C, ff 125 C 1.14 V and ff with wcs passives it read 47.9 / 4.95 / 2.53 % (docs/corners.md): mended on branch cpx, not merged (pending: crossings) |
| DR-11 | DTC gain short: shared l1/l2 handover | per-bit control (calibration-free DTC paper, section 3.3): each bit's own master and slave, every cell dumped during reset, bit n on at t1 or t2 = t1 + T (docs/notes/64-79) | dtc bench gain_error_pct (own row dtc_gain, within 1 %), inl_lsb, memory_lsb at tt, ss, ff; dtc_inl; loop_dtc_residual | shown: gain 0.1483 / -0.03685 / 0.07076 %, INL 0.1934 / 0.2128 / 0.3281 LSB (the larger of the fit's and the measured codes'; the target 0.4 met at every corner on the fifth cut), memory 0.02169 / 0.02169 / 0.04082 LSB (CI of c7a6b64); dtc_inl 0.170 to 0.425 LSB on the 20 seeds whose held-out check holds (pending dtc_inl); loop_dtc_residual 0.5008 / 0.4703 / 0.6728 ps |
| DR-12 | the loop could not be signed off inside CI | the specification's two-run form: settle run (behavioural oscillator and divider fitted at the corner) and two ten-cycle runs on the whole transistor deck; `make loop-transistor` outside CI | loop bench in CI at tt, ss, ff; `make loop-transistor CORNER=tt` recorded in the README | shown: the loop bench in CI at tt, ss, ff (band, pump code, settle deck's rate in ns a minute, settle run's minutes: 8, 5, 67.13, 42.1 / 12, 6, 66.54, 42.73 / 5, 6, 66.3, 43.74); `make loop-transistor CORNER=tt` recorded in the README (87.6 kHz); the loop bench's time is past the 45 minutes planned (pending: loop-budget); lock at ss and ff came with two mends of the settle run (fb's edge lost at ff, the DTC's start-up at ss: docs/notes/122, 123), lock 7.646 / 1.055 / 3.644 kHz (CI) |
| DR-13 | E meets the wrong divider edge | carry latency counted from the divider edge everywhere (CARRY_LATENCY 2; docs/notes/23); the mmd bench applies p from the dsm on fb as the loop does | loop_count (count_errors), loop_dtc_residual; mmd_carry_latency | shown: count_errors 0 / 0 / 0, dtc_residual_ps 0.6984 / 0.4574 / 0.6827 (CI); mmd carry latency 2 at every corner |
| DR-14 | loop_correction read the start's frequency offset | two ten-cycle runs from one start, plain and 100 ps late; the row reads their difference | loop_correction at tt, ss, ff | shown: correction_pct 30.8 / 26.9 / 37.44 % at tt / ss / ff (CI) |
| DR-15 | step_agreement compared the model with itself | step_error_pct also holds the model to the ten-cycle difference's drop by cycle 10 (whole transistor deck) | step_agreement at tt, ss, ff | shown in part: step_error_pct 9.756 / 26.63 / 26.67 % (CI; limit 20: ss and ff pending; at ss the whole loop's gain reads about 20 % under the model's, at ff the miss is the time of a flat peak: docs/notes/124); the pfd's second cut brought the transistor loop's gain to the model's at tt (notes 25, 100-101) |
| DR-16 | loop_dtc_residual at 20 ps passed broken DTC paths | residual about a quadratic fit in time, limit 3 ps | loop_dtc_residual at tt, ss, ff | shown: dtc_residual_ps 0.6984 / 0.4574 / 0.6827 at tt / ss / ff (CI) |
| DR-17 | the settle run could not fit its budget | ck_vco edges only from 3 periods before the divider edge to the comparator's decision; rate measured first (docs/notes/81) | the settle run's rate and time (loop bench figures settle_rate_ns_min, settle_settle_run_min) | shown in part: the settle deck's rate 67.13 / 66.54 / 66.3 ns a minute, the settle run 42.1 / 42.73 / 43.74 minutes (CI, under CI's load); past the 15 planned where it reads over 15 (pending: loop-budget) |
| DR-18 | t1-to-t2 timing and load in the per-bit control | the block's own flops timed for 402 ps at ss; q1 and q2 loaded alike | dtc bench window errors t2 - t1 - T at 2.39 and 2.49 GHz, every corner | shown: window errors at 2.39 / 2.49 GHz 0.8043 / 0.7578 ps (tt), -0.319 / -0.6622 (ss), 0.4243 / 0.4345 (ff) (CI) |
| R2-1 | synchronous reset cannot restart cells 2-4 of the chain | level-sensitive reset in every div23, release on divider edge 0 | mmd bench restarts from several chain states (restart_skew_ps); docs/notes/20, 26-28 | shown: restart skew in the README (CI) |
| R2-2 | a channel written before lock or after band_err gets no search | every accepted FCW write restarts the search (rtl/mango_seq.sv, docs/logic.md) | logic bench cases: write during acquisition, during a search, after band_err | shown: logic bench failures = 0 (CI) |
| R2-3 | search keeps a band near its tuning edge | a race at the fourth hold tap (about 0.62 VDD, blocks/cp.sp hold code 4) picks the nearer of b and b+1 (rtl/mango_search.sv) | logic bench case 19 MHz above a band's centre; pfdcp's hold_tap4_v | shown: logic bench failures = 0 (CI); hold_tap4_v 0.744 / 0.7035 / 0.7862 V (CI) |
| DR-19 | the step comparison was lenient and ill-conditioned | the overshoot above the step, the first time at the step and the 10 % settling, each on a least-squares fit to the reference instants of the microsecond after the step (benches/stepfit.py), and the ten-cycle drop; error max(a/b, b/a) - 1; one settle run with a 200 ps step (docs/notes/140) | step_agreement at tt, ss, ff (loop bench); the model against one transistor record at 0.7, 0.9, 1.0, 1.4 times its loop gain; two tt runs with the step 0.2 us apart | shown at tt and ff: step_error_pct 9.756 / 12.05 % on the replica-servo pump (loop runs of 2026-12-22, docs/notes/153); at ss not read (single-cycle fb outliers of 60-285 ps in the ss settle run: the DTC's delay, the divider's edge on time; not the pump); DR-19's two checks made: the model at 0.7 / 0.9 / 1.0 / 1.4 times its loop gain against the tt record reads 34.6 / 9.7 / 9.8 / 59.8 % (benches/stepgain.py, note 153) and the step 0.2 us later moves every figure by 0.2-1.3 % (note 149) |
| DR-20 | the pump's charge in pulses is not its DC current | pfdcp's slope decks as the short bench cpslope: each side's charge slope at 0.25, 0.5, 0.75 VDD, own row cp_pulse_slope (within 5 % of Icp) | cpslope at tt, ss, ff; docs/notes/125-128 | partly: the pump's servo moved to a replica that never pulses (docs/notes/152, 153), so the loop's own charge no longer trims the sink: step_agreement met at tt and ff; cp_pulse_slope 7.46 / 6.11 / 10.58 % at tt / ss / ff (cpslope runs of 2026-12-22), unmet after three attempts (best 5.745 % at ss, note 151); the model keeps its static pump (model-pulse: not needed for the repair); the pump fault is caught by the new crossing row cp_match_ss_cold (22.57 %), since cp_pulse_slope misses on the clean pump (signoff/pending cp_pulse_slope, cp-fault) |
| DR-21 | the model's fractional spur is one short record | the largest line of a 2^17-cycle record, the band folded, the carrier's bins out, with its frequency; a run with no line fails; DTC-off lines against the total power (model/src/spectrum.hpp, tasks.cpp) | model unit tests (`make -C model test`: a DTC error at fraction 0.7, an aliased line, the truncation line of acc[7:0]); frac_spur, frac_spur_mismatch | shown: the model's unit tests pass (`make -C model test`); frac_spur -48.64 / -48.18 / -48.66 dBc at 195 / 390 / 195 kHz (tt / ss / ff), frac_spur_mismatch -48.57 to -44.43 dBc over the 10 seeds (CI of 9d89180, part); the stretch row's -50 missed (docs/notes/132) |
| DR-22 | the DTC's INL stood on a fit that misses codes | held-out codes 5 (the worst of make dtc-whole at ss), 37, 101, 150, 192, 223, 224 in every run (nominal and seeded), each after a code of its own bit-7 state; fit_check_lsb and its rms, a run giving no INL above 0.25 / 0.1 LSB; INL reported as the larger of the fit's and every measured code's own; 223 out of the fit, 239 in (benches/dtc.py, docs/notes/155) | dtc bench at tt, ss, ff and the 24 seeds at ss (fit_check_lsb); a scratch delay switched by e7·e6 (run /tmp/scr/e76-tt); make dtc-whole at ss | shown on the schematic: fit_check_lsb 0.132 / 0.166 / 0.083 LSB (rms 0.058 / 0.081 / 0.049) at tt / ss / ff, INL 0.193 / 0.202 / 0.328 (runs /tmp/scr/dtc3-C, 2026-12-23); the e7·e6 scratch fails the check (1.012 LSB, rms 0.521); make dtc-whole at ff and on the worst seed not run (pending: dtc-whole) |
| DR-23 | clock-locked errors in the DTC | b1 = NOR(ck_vco, stp) and c stop after t2 (stp, up after the extra cell fires); a clock NOR a slave in place of the shared ckb, so each bit's timing edge sees its own slave firing at t1 and t2 alike (the dummy slave's effect for 4 devices a bit; blocks/dtc.sp, docs/notes/155); the bench times each bit's window firing alone and with all the others at 2.39 and 2.49 GHz, and reads memory at bit-7 changes | dtc bench at tt, ss, ff: window figures, memory_lsb, the held-out codes 192 and 224 | shown on the schematic: bit 7 within 0.085-0.224 ps of the bits' mean, memory 0.022 / 0.022 / 0.041 LSB, 128 and 192 after a bit-7 change within 0.065 ps; held-out 192 / 224 at -0.083 / -0.166 LSB at ss, against -0.367 / -0.529 at tt on the shared ckb (runs /tmp/scr/dtc3-C, dtc2-tt); the coupling of c to the comparator's input is the layout's (next issue) |
| DR-24 | loop checks that could not fail | the settle run starts 200 kHz above the channel and prints freq_error_khz first, within +-100 kHz (the limits' new lower bound); count_errors checks Nint and counts a divider edge without fb (docs/notes/140, 141) | lock at tt, ss, ff; scratch settle runs with the pump's current off and its up source off (note 140) | shown: lock -14.29 / 15.56 / -9.486 kHz at tt / ss / ff (CI of dd80df6; ss re-read with the mended lost-edge check); the scratch runs read -4823 kHz (pump current off) and -23031 kHz (up source off), both failing the row (docs/notes/140); count_errors 0 at tt, ss and ff |
| DR-25 | CI past its hour | the ten-cycle pair from the characterisation beside the settle run (one start-up probe; its two runs one after the other); the settle run and its plain twin one run forked 1 ns before the step (benches/forkrun.py); the loop's DTC curve for the model's step from tests/cases; the pump's slope decks in a short bench of their own; the mmd crossing's run only its moduli decks; the dtc bench's nominal decks one at a time; every bench prints cpu_min; docs/ci-cost.md (make ci-cost); the start-up run's merge not made (docs/notes/142); the solver attempts on the DTC's fit deck (docs/notes/147); every DTC deck at its fine step only while its conversions run (benches/pacedrun.py, libngspice's step callback), the carry latency measured once (the mmd bench), the ten-cycle pair one run forked before its first reference edge (docs/notes/148); the settle deck's ck_vco window only around each conversion (docs/notes/157) and the mmd bench's decks cut (docs/notes/156) | docs/ci-cost.md from the README's CI run; CI's time | shown: the clean-clone CI of c7a6b64 ran 84 minutes for 453 CPU minutes (docs/ci-cost.md), within the 90 asked before and the 100 and 720 of the DTC's repairs issue, after the settle deck's ck_vco window was cut to the conversion (docs/notes/157: the loop bench 41-43 CPU minutes a corner, 85-94 before) and the mmd bench to a third (docs/notes/156) |
| DR-26 | the lock detector says locked off frequency | a width discriminator at the PFD (blocks/lockdisc.sp, wired in blocks/mango.sp) flags up XOR dn wider than its threshold; synchronised into clk_ref; 32 such cycles raise lol; the counting test stays for slips (docs/notes/135) | lockdisc bench, own row lockdisc_threshold (260-600 ps); logic bench cases 0.5, 5, 20 MHz above and below, lock held 100 us with the DTC on and off at 185 and 360 ps reset widths; the model's DTC-off runs | shown: lockdisc threshold 375 / 505 / 285 ps at tt / ss / ff; logic bench failures = 0 with the new cases (lol 5.3-5.9 us from start 0.5-20 MHz off, 0.4-3.1 us from lock; lock held 100 us DTC on and off at 185 and 360 ps); the model's DTC-off run locks (`make model CHANNEL=2441.7`); workers' runs of 2026-12-21 |
| DR-27 | the logic is not ready for its flow | keep on the twin flops' own always_ff blocks (docs/notes/136); the channel term once a write (note 137); docs/logic.md's register map generated (rtl/regmap.py); Verilator lint in make test | Yosys read_slang (scratch): both flops kept before and after mapping; make lint; the logic bench | shown in part: both flops kept, mango_regs 17,968 um2 (was 19,680), make lint clean under -Wall (2026-12-21 runs of the logic's changes); the flow's netlist check comes with the flow (pending: flow) |
| DR-28 | the DTC's start latch races ck_vco at the loop's divider phase | a latch L transparent while ck_vco is high ahead of S0, both static (blocks/dtc.sp fifth cut; latency D0 + T where arm rises in a low half); the dtc bench converts at the loop's div_rt phase from tests/cases and checks each conversion's start (docs/notes/154; the model keeps its t1 at the first fall: pending model-dtc-start) | dtcphase bench and row dtc_phase_margin_ps (at least 50 ps at tt, ss, ff) with its fault dtc_latch_clock_inverted; a scratch deck of 104 E-sequence conversions at ss on the old and new DTC; step_agreement at ss | shown on the schematic: margin 172.8 / 64.79 / 182.4 ps at tt / ss / ff (runs /tmp/scr/ph-tt, ph3-ss, ph-ff), the fault 5.599 ps (run /tmp/scr/fault2-ss); the old DTC erred in all 104 conversions at the loop's phase (+4.5 to +10.8 ps), the new in 1 (+1.0 ps; runs /tmp/scr/race-ss-old, race-ss-new); step_agreement read at ss in the CI of c7a6b64: 30.18 %, missed (pending step_agreement); dtc_phase_margin_ps 172.8 / 64.79 / 181.6 ps there and its fault caught |
| DR-29 | the pump's servo starts from nothing | the pump's start-up issue | - | pending: signoff/pending DR-29 |
| DR-30 | the model's spur away from 2400.39 MHz is the dither's walk | that issue | - | pending: signoff/pending DR-30 |
| DR-31 | the PFD's up - dn width gain is not one for one | that issue | - | pending: signoff/pending DR-31 |
| DR-32 | the logic's flow: the release flop, its SDC | the flow's issue | - | pending: signoff/pending DR-32, flow |
| I29 | channel plan's ends outside the search's window at passive crossings | bank 16.5 % larger, fixed MIM 27.78 um (docs/notes/158) | signoff/window.toml rows at tt, ss, ff and six crossings | shown: margins 8.7 MHz or more (runs /tmp/m1, CI of ecaeabf) |
| I30 | bandwidth under 1.6 MHz at ss -40 C between the 5 MHz channels | rows read a 1 MHz grid; rows at ss -40 C (docs/notes/161) | bandwidth_low_ss_cold | shown: 1.578 on 8b46d48, 1.648 now (runs /tmp/i30old, /tmp/i30new) |
