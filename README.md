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

"CI" below is `.ci/run` on a clean clone of commit f45ffa4 on 2026-12-21 (its `make test` runs `signoff run
signoff/mango.toml`; it ended SIGNOFF OPEN after about 108 minutes, past the issue's 60: signoff/pending ci-time). Corners are the specification's: tt (1.2 V, 27 C), ss (1.14 V,
125 C, wcs), ff (1.26 V, -40 C, bcs). Every figure is from the schematics (nothing is drawn yet). Rows not met or
not built are listed, with their reasons, in [signoff/pending](signoff/pending), which `.ci/run` prints.

| row (limit) | figure | tt | ss | ff | status |
|---|---|---|---|---|---|
| band_bottom (at most 2.39 GHz) | vco.f_bottom_ghz | 2.286 | 2.229 | 2.344 | met |
| band_top (at least 2.49 GHz) | vco.f_top_ghz | 2.588 | 2.536 | 2.637 | met |
| band_overlap (at least 1 MHz) | vco.overlap_min_mhz | 28.75 | 25.98 | 31.81 | met |
| (oscillator core power, mW) | vco.power_mw | 7.949 | 6.508 | 9.563 | - |
| ref_spur (at most -45 dBc) | pfdcp.ref_spur_dbc | -94.56 | -96.72 | -88.88 | met |
| cp_match, DR-10 (at most 2 %) | pfdcp.cp_mismatch_pct | 0.8759 | 0.9159 | 0.9002 | met |
| (pump charge slope over Icp, +-200 ps; static phase offset, ps) | pfdcp.pump_gain_ratio, pump_offset_ps | 1.036, 6.428 | 0.9817, 12.49 | 1.057, -1.672 | - |
| (pump current at code 5, uA; PFD reset pulse, ps) | pfdcp.icp_ua, reset_ps | 296.2, 264 | 249.9, 360.4 | 356, 185.1 | - |
| (fourth hold tap, R2-3, V) | pfdcp.hold_tap4_v | 0.744 | 0.7035 | 0.7862 | - |
| mmd_moduli (16 of 16) | mmd.moduli_ok | 16 | 16 | 16 | met |
| mmd_switched | mmd.switched_ok | 1 | 1 | 1 | met |
| mmd_carry_latency, DR-4 and DR-13 (= 2) | mmd.carry_latency_cycles | 2 | 2 | 2 | met |
| mmd_restart, DR-5 (at most 250 ps) | mmd.restart_skew_ps | 3.22 | 6.32 | 2.47 | met |
| dtc_gain, DR-7/11/18 (within 1 %) | dtc.gain_error_pct | 0.08578 | -0.1649 | 0.02759 | met |
| dtc_threshold_margin, DR-1 (at least 0 mV) | dtc.margin_255_mv | 292.6 | 304.9 | 267.9 | met |
| (DTC INL, fitted curve, LSB; target 0.4) | dtc.inl_lsb | 0.2965 | 0.4388 | 0.1358 | see below |
| dtc_inl (at most 1 LSB; ss, 24 mismatch seeds, fitted curve) | dtc.inl_lsb | | 0.318 to 0.973 (24 of 24 seeds) | | met |
| (DTC memory, LSB; target 0.2) | dtc.memory_lsb | 0.02169 | 0.02169 | 0.04082 | - |
| (DTC window error t2 - t1 - T at 2.39 / 2.49 GHz, ps, DR-18) | dtc.window_error_239/249_ps | 0.8043 / 0.7578 | -0.319 / -0.6622 | 0.4243 / 0.4345 | - |
| (DTC D0, ns; fb 20-80 % rise, ps; power, mW) | dtc.d0_ns, fb_rise_ps, power_mw | 2.18, 18.09, 1.379 | 2.693, 25.27, 1.14 | 1.777, 13.82, 1.712 | - |
| lock_typical, lock (at most 100 kHz; settle run) | loop.freq_error_khz | 7.646 | 1.055 | 3.644 | met |
| loop_count (0; ten-cycle runs) | loop.count_errors | 0 | 0 | 0 | met |
| loop_correction (at least 10 %; ten-cycle difference) | loop.correction_pct | 30.8 | 26.9 | 37.44 | met |
| loop_dtc_residual (at most 3 ps; plain ten-cycle run) | loop.dtc_residual_ps | 0.6984 | 0.4574 | 0.6827 | met |
| step_agreement (at most 20 %; model against settle and ten-cycle runs) | loop.step_error_pct | 9.756 | 26.63 | 26.67 | pending |
| (settle run's step: peak ps at ns, 10 % settling ns; model) | loop.step_*, model_step_* | 59.48 at 410, 730; model 58.42 at 450, 790 | 60.03 at 430, 780; model 58.06 at 350, 580 | 60.47 at 300, 690; model 58.82 at 380, 690 | - |
| power (at most 90 mW at tt; plain ten-cycle run) | loop.power_mw | 30.16 | 23.86 | 37.9 | met |
| (settle run: band, pump code, rate ns a minute, minutes) | loop.settle_* | 8, 5, 67.13, 42.1 | 12, 6, 66.54, 42.73 | 5, 6, 66.3, 43.74 | - |
| lock_time (at most 20 us, from reset, search included) | model.lock_time_us | 10.42 | 10.83 | 9.808 | met |
| bandwidth_low, bandwidth_high (1.6-2.4 MHz) | model.bw_min_mhz, bw_max_mhz | 1.833-2.157 | 1.866-2.236 | 1.722-2.134 | met |
| phase_margin (at least 55 deg) | model.pm_min_deg | 59.7 | 58.02 | 60.08 | met |
| frac_spur (at most -40 dBc at 2400.39 MHz, DTC on) | model.frac_spur_dbc | -57.03 | -50.61 | -52.73 | met |
| frac_spur_mismatch (at most -40 dBc; ss, 10 seeds); stretch -50 | model.frac_spur_dbc | | -50.6 to -44 (10 of 10 seeds) | | met |
| (the same with the DTC off) | model.frac_spur_dtc_off_dbc | 19.44 | 21.3 | 16.98 | - |
| jitter (at most 1.5 ps at ss) | model.jitter_ps | | - | | pending: the jitter budget (later issue) |
| logic_bench (0 failures) | logic.failures | 0 | | | met |
| flow_setup, flow_hold, flow_drc, flow_lvs | flow.* | | | | pending: the flow (later issue) |

How the loop rows are made (the specification's two-run form, DR-12), three runs side by side a corner after the
channel's characterisation: the *settle run* has the corner's transistor bias, pfd, cp, lf and dtc, the
accumulator in d_cosim, and the oscillator and divider behavioural, fitted to the bench's own characterisation
of that corner. It starts with the oscillator 200 kHz above the channel (DR-24), so a loop that does not pull in
reads about +200 kHz; a start-up run with the pump held off lets the DTC's delay settle (200 ns: docs/notes/123)
and lays the reference's first edge one period after its last fb edge; the main run opens the lock window 0.3 us
later, prints freq_error_khz over that microsecond (either sign, within +-100 kHz) before anything else, then
steps the reference 200 ps and reads the response on a least-squares fit (benches/stepfit.py, DR-19: the
overshoot, the first time at the step, the 10 % settling; docs/notes/140). fb reaches the co-simulated
accumulator through a flop that catches its edge (docs/notes/122). The *ten-cycle runs* are the whole
transistor deck (blocks/mango.sp) started from the characterisation's vtune for the channel (one start-up probe
finds the busy deck's frequency; the pair's difference cancels what is left), plain and with the reference
100 ps late: count_errors (periods against Nint + c, the carry held to the FCW's Nint, a divider edge without
its fb edge an error: DR-24, docs/notes/141), correction_pct, dtc_residual_ps and power_mw. The DTC's curve
that the model's step reads is measured beside them. step_error_pct holds the C++ model, run with the same step
and read on the same fit, to both: the largest of max(a/b, b/a) - 1 over the three step figures and the ten-cycle
drop. The decks' pump code is the one the logic drives in lock (ICP_TABLE[band] + the channel term).

**The seeded model runs** (frac_spur_mismatch, 10 seeds at ss) re-measure, with each sample's mismatch, the two
blocks whose mismatch moves the fractional spur, the DTC's 256 delays at 2400.39 MHz and the pump at the code
the logic drives there; the oscillator, divider path, filter, PFD and hold taps come from the ss corner's
committed nominal characterisation (tests/cases/ss, the model bench's ss run of commit 34bd024, whose blocks are
those of this commit; a run on other block files fails: tests/cases/README.md). The spur is the largest line of
a 2^17-cycle record, the whole band folded (DR-21, docs/notes/130-132): at 2400.39 MHz the truncation of
acc[7:0] alone gives a line at 195 kHz near -48 dBc, which the seeds' DTC mismatch joins at 390 and 780 kHz.

**The DTC's INL** in CI is that of its fitted curve: the bit weights and the ramp's bow fitted to 20 codes
converted at a 5 ps step (docs/notes/76); all 256 codes one by one cost about 46 core-minutes a run at ss and
run outside CI (`make dtc-whole CORNER=ss`). On the same netlist at ss (fourth cut, commit e3455ee, the block
unchanged since): 0.413 LSB on the 256 codes against 0.436 on the fit; seed 2, 0.471 against 0.460 (notes 74-76).
The issue's target of 0.4 LSB at every corner is met at tt (0.2965 LSB) and ff (0.1358) and missed at ss (0.4388 on the fit, 0.413 on the
256 codes): signoff/pending dtc-inl-target, attempts in notes 72 and 74 (the MSB's weight and a mid-code bow).

**The whole transistor loop to lock** (`make loop-transistor CORNER=tt`, the first form, outside CI): run once after the repairs, on commit d9ae05c
(the fourth-cut DTC, the pfd's second cut), 2026-12-20 21:53 to 00:03 UTC (130 minutes on one core beside other
runs): mean frequency error 87.6 kHz over the microsecond lock window (within 100 kHz: lock_typical's limit
met in the first form), power 30.2 mW, band 9, pump code 5, PFD edge error 31 ps rms in the window, the 50 ps
step's response read as fb - ref (the first form's reading, the DTC's residual in it): peak 129.8 ps at 287 ns,
10 % settling 587 ns. signoff's verdict on that run lists the ten-cycle rows as not measured (the first form
does not make them), so the make target exits 1; its figures are in
build/signoff/loop-transistor-tt/ of that run (not committed).

**Corner crossings** (docs/corners.md; ss at -40 C, ff at 125 C and 1.14 V, the passives crossed): the divider,
which miscounted at ff 125 C 1.14 V, is mended (div23's L3 and L4 on their own clock pairs: docs/notes/143-146)
and holds an own row there (mmd_moduli_ff_hot); the other crossings are not rerun on the new cell, and the pump's
match at ss -40 C (47.9 % on the first cut) is not mended yet (signoff/pending, crossings).

The loop filter (blocks/lf.sp) was designed by benches/lfdesign.py from the measured Kvco (80 MHz/V at the
first vco bench run, tt; 77-93 MHz/V over the 16 bands) and the pump current of code 5 (300 uA nominal, 296 uA
measured by the pfdcp bench at tt): R1 7.99 kOhm, C1 79.7 pF, C2 3.32 pF, R3 5.75 kOhm, C3 0.36 pF plus the
varactors; closed-loop bandwidth 2 MHz by design (open-loop crossover 1.25 MHz, zero at fc/5, pole at 5 fc,
R3-C3 at 20 fc). The pump table (model/icp_table.txt, generated from tests/cases/tt, the tt characterisation of
commit c6860e7) sets each band's code from its measured Kvco, with a channel term Icp ~ 1/N^2 (DR-6).

## Commands

    make setup              # installs what the project uses where missing (.ci/run calls it); checks the EDA tools and the kit
    make loop CORNER=tt     # the loop bench at one corner: settle run, ten-cycle runs, the model's step (progress every 30 s)
    make test               # lint, the Icarus benches, the model's unit tests, then sign-off of every row at every corner

Also: `make bench BLOCK=dtc CORNER=ss` (benches vco, mmd, dtc, pfdcp, loop, model, lfpm, logic; SAMPLES=24 for
the mismatch rows), `make loop-transistor CORNER=tt` and `make dtc-whole CORNER=ss` (outside CI, with
signoff/outside-ci.toml), `make model CHANNEL=2441.7` (the C++ model on tests/cases/tt, DTC on and off),
`make model-test`, `make logic`, `make dsm`. The corner crossings: `signoff sim signoff/crossings.toml BENCH
--corner ss_cold` (ff_hot_lv, ff_pwcs, ss_pbcs).

## Tools it needs

- **signoff**, the project's sign-off command (`signoff help`). `make test` runs `signoff run
  signoff/mango.toml`; its last line decides, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every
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

