# mango-synth

mango-synth is a fractional-N frequency synthesizer IP for the 2.4 GHz front end of a Wi-Fi transceiver, on IHP
SG13G2 1.2 V CMOS (lv MOS, rsil, rppd, cap_cmim). It locks a switched-bank LC oscillator at 2.39-2.49 GHz to a
100 MHz reference. Between the multi-modulus divider and the phase-frequency detector, a charge-ratio
digital-to-time converter (DTC) takes out the divider's fractional phase error: each bit's cells are dumped
until the divider edge, turn onto the ramp capacitor at t1 (E[n] = 1) or one oscillator period later at t2
(E[n] = 0), and all stay on until the comparator fires, so the delay shortens by E/256 of the period whatever
the capacitance and the unit current (per-bit control after the calibration-free DTC paper, section 3.3).
Every analog block is hand-written SPICE on the kit's transistors; the logic (registers, sequencer, band
search, lock detector and the accumulator) is synthesisable SystemVerilog, co-simulated inside the transistor
loop and Verilated inside the C++ loop model.

```
 ref 100 MHz ─► pfd ─up/dn─► cp ─vctrl─► lf ─vtune─► vco (coil pi model, 4-bit MIM bank, MOS varactors)
                 ▲ fb            ▲ icp[4:0], hold[2:0]     │ ta/tb
                dtc ◄── e[7:0] ──┤                          ├─► cmlbuf ─► outbuf ─► lo_p, lo_n (100 fF each)
                 ▲ div_rt   ▲ ck_vco (cml2cmos)             └─► cmlbuf ─► mmd: 4 x div23 (16-31) ─► retime ─► cml2cmos
                 └──────────┴── p[3:0], mmd_rst ◄── mango_ctrl (APB: regs, seq, search, lockdet, dsm; clk_ref, clk_fb)
 bias: I = alpha·VDD/R (rppd like R1) ──► cp, dtc (20 uA), CML tails and buffers (50 uA reference)
```

## Results

The last clean-clone CI run is that of **6fadaf9** (2026-12-24, empty HOME, `.ci/run`, 01:25 to 02:42 UTC): it ran 77 minutes for 547 CPU minutes (docs/ci-cost.md) and ended **SIGNOFF PASS** for signoff/window.toml and **SIGNOFF OPEN** for signoff/mango.toml: every miss on signoff/pending, its four faults caught. That of ecaeabf before it (78 minutes) read the same figures but for the model's rows, which it read on a 5 MHz grid. The submission before it (555499c, 2a890c9) stopped at CI's 7200 s; on that afternoon's host the same work took 2.0-2.3 times its CPU time (docs/notes/160; signoff/pending ci-time). Each figure below names its run: **CI** is that run; a named folder is a `signoff sim signoff/mango.toml BENCH --corner C --samples 0` run in the working tree. Corners are the specification's: tt (1.2 V, 27 C), ss (1.14 V, 125 C, wcs), ff (1.26 V, -40 C, bcs). Every figure is from the
schematics (nothing is drawn yet). Rows not met or not built are listed, with their reasons, in
[signoff/pending](signoff/pending), which `.ci/run` prints.

| row (limit) | figure | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| band_bottom (at most 2.39 GHz) | vco.f_bottom_ghz | 2.266 | 2.209 | 2.325 | CI | met |
| band_top (at least 2.49 GHz) | vco.f_top_ghz | 2.609 | 2.558 | 2.657 | CI | met |
| band_overlap (at least 1 MHz) | vco.overlap_min_mhz | 26.09 | 23.24 | 29.07 | CI | met |
| search_bottom, search_top (at least 4 MHz), search_overlap (at least 8 MHz): signoff/window.toml, the bands at the pump's hold 1 and hold 3 taps (docs/notes/158) | window.bottom_margin_mhz, top_margin_mhz, overlap_min_mhz | 120.6, 111.1, 16.43 | 178.7, 60.77, 13.89 | 61.72, 159.2, 19.26 | CI | met; at the crossings (same run) the least: 11.25 bottom at ss_pbcs_cold, 8.65 top at ff_pwcs_hot, 13.24 overlap at ss_cold |
| (oscillator core power, mW; start-up gm ratio) | vco.power_mw, startup_gm_ratio | 7.960, 4.149 | 6.517, 3.139 | 9.574, 5.333 | CI | - |
| ref_spur (at most -45 dBc) | pfdcp.ref_spur_dbc | -90.12 | -90.26 | -86.03 | CI | met |
| cp_match, DR-10 (at most 2 %) | pfdcp.cp_mismatch_pct | 1.245 | 1.201 | 1.282 | CI | met |
| cp_match_ss_cold (at most 2 %; ss devices at -40 C, the crossing where the first pump died) | cpmatch.cp_mismatch_pct | | 0.9696 | | CI | met; its fault 22.57 % |
| (pump charge slope over Icp, monotonic +-200 ps sweep; static phase offset, ps) | pfdcp.pump_gain_ratio, pump_offset_ps | 0.9673, -9.215 | 0.9567, -5.222 | 0.9699, -7.542 | CI | - |
| (pump current at code 5, uA; PFD reset pulse, ps; fourth hold tap, V) | pfdcp.icp_ua, reset_ps, hold_tap4_v | 299, 260.6, 0.744 | 252.1, 359.8, 0.7035 | 359.2, 183.6, 0.7862 | CI | - |
| cp_pulse_slope, DR-20 (each side within 5 % of Icp) | cpslope.pump_slope_error_pct | 7.46 | 6.11 | 10.58 | CI | pending (three attempts; best 5.745 % at ss, docs/notes/151) |
| (each side's slope over Icp, up / dn at 0.25, 0.5, 0.75 VDD) | cpslope.pump_slope_* | 0.980 / 1.015, 1.019 / 1.025, 0.952 / 0.925 | 1.004 / 1.056, 1.046 / 1.061, 1.004 / 0.993 | 0.972 / 1.000, 1.006 / 1.001, 0.928 / 0.894 | CI | - |
| mmd_moduli (16 of 16); mmd_switched; mmd_carry_latency (= 2) | mmd.moduli_ok, switched_ok, carry_latency_cycles | 16, 1, 2 | 16, 1, 2 | 16, 1, 2 | CI | met |
| mmd_restart, DR-5 (at most 250 ps) | mmd.restart_skew_ps | 1.13 | 1.89 | 0.93 | CI | met |
| mmd_moduli_ff_hot (16 of 16 at ff devices, 125 C, 1.14 V) | mmd.moduli_ok | | | 16 (the moduli deck alone at the design's latency 2; 0.69 CPU minutes) | CI | met |
| dtc_gain, DR-7/11/18 (within 1 %) | dtc.gain_error_pct | 0.1483 | -0.03685 | 0.07076 | CI | met |
| dtc_threshold_margin, DR-1 (at least 0 mV) | dtc.margin_255_mv | 291.7 | 304.1 | 267.1 | CI | met |
| (DTC INL, the larger of the fit's and the measured codes', LSB; target 0.4; held-out check fit_check_lsb / rms; memory, LSB; bit 7's window less the bits' mean at 2.39 / 2.49 GHz, ps) | dtc.inl_lsb, fit_check_*, memory_lsb, window_b7_mean_* | 0.1934; 0.1209 / 0.0625; 0.0217; -0.085 / -0.224 | 0.2128; 0.1772 / 0.0821; 0.0217; -0.129 / -0.183 | 0.3281; 0.0836 / 0.0460; 0.0408; -0.106 / -0.165 | CI | met (DR-22, DR-23; docs/notes/155) |
| dtc_inl (at most 1 LSB; ss, 24 mismatch seeds) | dtc.inl_lsb | | 0.170 to 0.425 on the 20 seeds whose held-out codes hold; seeds 6, 12, 15, 21 fail the check (0.102-0.119 LSB rms) and give no INL | | CI | pending (the fit's check, docs/notes/155) |
| dtc_phase_margin_ps, DR-28 (at least 50 ps) | dtcphase.phase_margin_ps | 174.4 | 64.47 | 182.0 | CI | met; its fault caught (1.896 / 5.688 / 18.96 ps, same run; docs/notes/154, 160) |
| lockdisc_threshold, DR-26 (260-600 ps) | lockdisc.threshold_ps | 375 | 505 | 285 | CI | met |
| lock_typical, lock (within +-100 kHz; settle run started 200 kHz above the channel) | loop.freq_error_khz | -16.9 | -14.57 | -32.76 | CI | met (bands 8 / 11 / 5, the search's: docs/notes/159) |
| loop_count (0; ten-cycle runs, Nint checked, divider edges without fb counted) | loop.count_errors | 0 | 0 | 0 | CI | met |
| loop_correction (at least 10 %; ten-cycle difference) | loop.correction_pct | 27.59 | 27.07 | 29.65 | CI | met |
| loop_dtc_residual (at most 3 ps; plain ten-cycle run) | loop.dtc_residual_ps | 0.5337 | 0.4714 | 0.6203 | CI | met |
| step_agreement (at most 20 %; model against the settle pair's fitted step and the ten-cycle drop) | loop.step_error_pct | 12.94 | 28.84 | 12.37 | CI | met at tt and ff; missed at ss, read there since the DTC's start latch (the ss settle run's PFD error 3.27 ps rms, 45.8 before; docs/notes/154): pending |
| (step on the fit, the pair's difference, 200 ps: overshoot ps, first at the step ns, 10 % settling ns; model) | loop.step_*, model_step_* | 38.11, 258.8, 830.6; model 33.74, 239.4, 810.5 | 34.62, 246, 840.7; model 31.6, 218.6, 652.5 | 39.81, 249.8, 827.9; model 38.09, 236, 817.5 | CI | - |
| (ten-cycle drop, ps; model) | loop.diff_drop_ps, model_diff_drop_ps | 33.69; 37.92 | 32.96; 38.69 | 36.07; 40.53 | CI | - |
| power (at most 90 mW at tt; plain ten-cycle run) | loop.power_mw | 30.26 | 23.85 | 37.9 | CI | met |
| (loop bench: settle run ns a minute, CPU minutes of the bench) | loop.settle_rate_ns_min, cpu_min | 112.5, 49.22 | 110.7, 48.54 | 117.5, 50.27 | CI | - (the settle deck's ck_vco window cut, docs/notes/157) |
| lock_time (at most 20 us, from reset, search included; every channel on a 1 MHz grid, two seeds) | model.lock_time_us | 10.39 | 10.86 | 9.936 | CI | met |
| bandwidth_low, bandwidth_high (1.6-2.4 MHz; every lock point the search gives a channel of a 1 MHz grid) | model.bw_min_mhz, bw_max_mhz | 1.761-2.309 | 1.797-2.292 | 1.68-2.249 | CI | met |
| phase_margin (at least 55 deg) | model.pm_min_deg | 59.19 | 57.72 | 59.9 | CI | met |
| bandwidth_low_ss_cold, bandwidth_high_ss_cold, phase_margin_ss_cold (as above, ss devices at -40 C) | model.bw_min_mhz, bw_max_mhz, pm_min_deg | | 1.648-2.141, 59.05 (lock_time 11.01 us) | | CI | met (docs/notes/161; 1.578 MHz on the first oscillator, run /tmp/i30old/run) |
| lf_phase_margin (at least 55 deg, the filter as drawn at tt) | lfpm.pm_min_deg | 59.19 | | | CI | met; its fault 34.06 deg |
| frac_spur (at most -40 dBc at 2400.39 MHz, DTC on; largest line of a 2^17-cycle record) | model.frac_spur_dbc, frac_spur_khz | -48.62 (195.1 kHz) | -48.63 (195.1) | -48.69 (195.1) | CI | met |
| frac_spur_mismatch (at most -40 dBc; ss, 10 seeds); stretch -50 | model.frac_spur_dbc | | -48.66 to -48.62 (the 10 seeds) | | CI | met; stretch missed |
| (DTC off: the largest line against the total power, dB) | model.frac_spur_dtc_off_db_total | -1.174 | -1.02 | -1.243 | CI | - |
| jitter (at most 1.5 ps at ss) | model.jitter_ps | | - | | | pending: the jitter budget (later issue) |
| logic_bench (0 failures) | logic.failures | 0 | | | CI | met; its fault 3 failures |
| flow_setup, flow_hold, flow_drc, flow_lvs | flow.* | | | | | pending: the flow (later issue) |

How the loop rows are made (the specification's two-run form, DR-12), the settle pair and the ten-cycle runs side
by side a corner after the channel's characterisation: the *settle run* has the corner's transistor bias, pfd, cp, lf and dtc, the
accumulator in d_cosim, and the oscillator and divider behavioural, fitted to the bench's own characterisation
of that corner (the divider's carry latency the design's 2, which the mmd bench measures and its row holds). It starts with the oscillator 200 kHz above the channel (DR-24), so a loop that does not pull in
reads about +200 kHz; a start-up run with the pump held off lets the DTC's delay settle (200 ns: docs/notes/123)
and lays the reference's first edge one period after its last fb edge; the main run opens the lock window 0.3 us
later, prints freq_error_khz over that microsecond (either sign, within +-100 kHz) before anything else, then
steps the reference 200 ps and reads the response on a least-squares fit (benches/stepfit.py, DR-19: the
overshoot, the first time at the step, the 10 % settling; docs/notes/140), less its plain twin's, which cancels the
pull-in's tail from the 200 kHz start: the two are one run forked 1 ns before the step (benches/forkrun.py, in
libngspice; docs/notes/147). fb reaches the co-simulated
accumulator through a flop that catches its edge (docs/notes/122). The *ten-cycle runs* are the whole
transistor deck (blocks/mango.sp) started from the characterisation's vtune for the channel (one start-up probe
finds the busy deck's frequency; the pair's difference cancels what is left), plain and with the reference
100 ps late, one run forked 2 ns before the first reference edge, one branch after the other (docs/notes/148): count_errors (periods against Nint + c, the carry held to the FCW's Nint, a
divider edge without its fb edge an error: DR-24, docs/notes/141), correction_pct, dtc_residual_ps and power_mw.
The DTC's curve that the model's step reads is the corner's committed one (tests/cases/CORNER, the model bench's
characterisation of the same blocks). step_error_pct holds the C++ model, run with the same step
and read on the same fit, to both: the largest of max(a/b, b/a) - 1 over the three step figures and the ten-cycle
drop. The decks' pump code is the one the logic drives in lock (ICP_TABLE[band] + the channel term).

**The seeded model runs** (frac_spur_mismatch, 10 seeds at ss) re-measure, with each sample's mismatch, the two
blocks whose mismatch moves the fractional spur, the DTC's 256 delays at 2400.39 MHz and the pump at the code
the logic drives there; the oscillator, divider path, filter, PFD and hold taps come from the ss corner's
committed nominal characterisation (tests/cases/ss, the model bench's ss run on these blocks: tests/cases/README.md;
a run on other block files fails). The spur is the largest line of
a 2^17-cycle record, the whole band folded (DR-21, docs/notes/130-132): at 2400.39 MHz the truncation of
acc[7:0] alone gives a line at 195 kHz near -48 dBc, which the seeds' DTC mismatch joins at 390 and 780 kHz.

**The DTC's INL** in CI is the larger of its fitted curve's and every measured code's own (DR-22): the bit weights
and the ramp's bow fitted to 20 codes converted at a 5 ps step (docs/notes/76), held only while a conversion's clock
runs (benches/pacedrun.py; docs/notes/148). Every run, nominal and seeded, also converts seven held-out codes (5,
37, 101, 150, 192, 223, 224; 5 the worst of the last 256-code run), each after a code of its own bit-7 state; where their residuals against the fit
pass 0.25 LSB or 0.1 LSB rms (fit_check_lsb) the run gives no INL and the row dtc_inl fails for it (docs/notes/155). All 256 codes one by one cost 41 core-minutes a
run at ss (build/signoff/dtc-whole-ss of 2026-12-23: 0.206 LSB on the 256 codes, 0.202 reported) and run outside CI (`make dtc-whole CORNER=ss`). On the fifth cut (docs/notes/154, 155; runs
/tmp/scr/dtc3-C of 2026-12-23, nominal devices): INL 0.193 / 0.202 / 0.328 LSB at tt / ss / ff, fit_check_lsb
0.132 / 0.166 / 0.083, memory 0.022 / 0.022 / 0.041 LSB: the issue's target of 0.4 LSB is met at every corner
(the fourth cut missed it at ss, 0.44 LSB on its fit). The DTC takes div_rt at any phase against ck_vco (its start
latch, DR-28); the dtcphase bench sweeps div_rt over a period around the loop's own phase (row
dtc_phase_margin_ps: 174.4 / 64.47 / 182.0 ps at tt / ss / ff in the CI run of 6fadaf9).

**The whole transistor loop to lock** (`make loop-transistor CORNER=tt`, the first form, outside CI): run once after the repairs, on commit d9ae05c
(the fourth-cut DTC, the pfd's second cut), 2026-12-20 21:53 to 00:03 UTC (130 minutes on one core beside other
runs): mean frequency error 87.6 kHz over the microsecond lock window (within 100 kHz: lock_typical's limit
met in the first form), power 30.2 mW, band 9, pump code 5, PFD edge error 31 ps rms in the window, the 50 ps
step's response read as fb - ref (the first form's reading, the DTC's residual in it): peak 129.8 ps at 287 ns,
10 % settling 587 ns. signoff's verdict on that run lists the ten-cycle rows as not measured (the first form
does not make them), so the make target exits 1; its figures are in
build/signoff/loop-transistor-tt/ of that run (not committed).

**Corner crossings** (docs/corners.md; the six of signoff/crossed.toml: ss at -40 C, ff at 125 C and 1.14 V, and
the passives crossed with the devices at both temperatures): the divider, which miscounted at ff 125 C 1.14 V, is
mended and holds an own row there (mmd_moduli_ff_hot); the pump's match at ss -40 C is the row cp_match_ss_cold.
The oscillator's range is read where the band search reads it, the 16 bands at the pump's hold 1 and hold 3 taps,
at tt, ss, ff and all six crossings (signoff/window.toml, its own configuration so that only this short bench
runs at the crossings; rows search_bottom, search_top, search_overlap): on the first oscillator no band passed
the window test at 2390 or 2490 MHz at the four passive crossings, and the wider, re-centred bank of docs/notes/158
leaves 8.7 MHz or more at every one. The model at those four crossings (outside CI) locks every channel from
reset and leaves the bandwidth rows there (signoff/pending, crossings-loop). At (a), ss devices at -40 C, the model's
bandwidth and phase margin are rows of their own (bandwidth_low_ss_cold and its pair, docs/notes/161); at (b) they
hold in a run outside CI (1.779-2.322 MHz, 59.47 deg).

The loop filter (blocks/lf.sp) was designed by benches/lfdesign.py from the measured Kvco (80 MHz/V at the
first vco bench run, tt; 77-93 MHz/V over the 16 bands) and the pump current of code 5 (300 uA nominal, 296 uA
measured by the pfdcp bench at tt): R1 7.99 kOhm, C1 79.7 pF, C2 3.32 pF, R3 5.75 kOhm, C3 0.36 pF plus the
varactors; closed-loop bandwidth 2 MHz by design (open-loop crossover 1.25 MHz, zero at fc/5, pole at 5 fc,
R3-C3 at 20 fc). The pump table (model/icp_table.txt, generated from tests/cases/tt, the tt characterisation of
docs/notes/158's oscillator) sets each band's code from its measured Kvco, with a channel term Icp ~ 1/N^2 (DR-6).

## Commands

    make setup              # installs what the project uses where missing (.ci/run calls it); checks the EDA tools and the kit
    make loop CORNER=tt     # the loop bench at one corner: settle run, ten-cycle runs, the model's step (progress every 30 s)
    make test               # sign-off of signoff/window.toml then signoff/mango.toml, with the lint, the Icarus benches and the model's unit tests beside it

Their time on this machine's 8 cores: `make setup` seconds where everything is installed; `make loop CORNER=tt`
about 26 minutes of the CI run of 6fadaf9 (the loop bench at tt, 49.22 CPU minutes beside the other runs; alone it
is shorter); `make test` 77 minutes (the CI run of 6fadaf9 above, 547 CPU minutes; the same work has taken up to
twice as long on a slower host: docs/notes/160).

Also: `make bench BLOCK=dtc CORNER=ss` (benches vco, mmd, dtc, pfdcp, loop, model, lfpm, logic; SAMPLES=24 for
the mismatch rows), `make loop-transistor CORNER=tt` and `make dtc-whole CORNER=ss` (outside CI, with
signoff/outside-ci.toml), `make model CHANNEL=2441.7` (the C++ model on tests/cases/tt, DTC on and off),
`make model-test`, `make logic`, `make dsm`. The corner crossings: `signoff sim signoff/crossings.toml BENCH
--corner ss_cold` (ff_hot_lv, ff_pwcs, ss_pbcs).

## Tools it needs

- **signoff**, the project's sign-off command (`signoff help`). `make test` runs `signoff run
  signoff/window.toml` and `signoff run signoff/mango.toml`; the last line of each decides, and only `SIGNOFF PASS`
  of both is signed off. `SIGNOFF OPEN` means every
  miss is on signoff/pending (CI passes then, and the IP is not signed off); `SIGNOFF FAIL` fails CI.
- ngspice 45 with the kit's OSDI models and XSPICE d_cosim; Verilator (through ngspice's vlnggen, and for the
  C++ model) and Icarus Verilog; g++; Python 3 with matplotlib (installed by .ci/run); the IHP SG13G2 kit under
  $PDK_ROOT.

## Where things are

blocks/ one subcircuit a file (mango.sp is the whole synthesizer, mmd.sp the divider chain: parents, not
cells) · benches/ the bench scripts (spicelib.py their plumbing; characterise.py the corner's characterisation;
settle.py and tencycle.py the loop's two runs; behav/ the settle run's behavioural oscillator and divider) ·
rtl/ the logic (mango_ctrl and its parts, the accumulator) · tb/ its Icarus benches and the logic bench · model/
the C++ loop model · tests/ the committed tt and ss characterisations (tests/cases/README.md) and the faults · signoff/ the configurations, the
locked limits' copy and the pending list · docs/ the review table (review.md), corner crossings (corners.md),
the logic's rules (logic.md), design notes (notes/), plots.

