# mango-synth loop model (C++17)

An event-driven model of the whole synthesizer around the Verilated logic, in the manner of CppSim: one small
class a block, named as in blocks/, each update the equation it implements. It reads one characterisation
folder (the format of the coordination sheet: scalars.txt, vco.csv, cp.csv, cp_hold.csv, dtc.csv), never a
schematic's numbers, and prints `name = value` lines of what it computed, nothing else.

```
 Ref ──► Pfd ──up/dn──► Cp ──i──► Lf ──vtune──► Vco (phase = ∫ f_b(vtune) dt)
          ▲ fb                                    │ crossings
         Dtc ◄── E (latched at div_rt) ◄── Ctrl   ├─► Mmd: 16 + p crossings, div_delay_s ─► div_rt
          ▲ t1, t2: ck_vco falls (crossing + ckvco_delay_s)                      ▲ p (carry latency)
 Ctrl: the Verilated mango_ctrl (or the stand-in: mango_dsm alone) on clk_ref, clk_fb, ck_vco
```

## Blocks and their equations (src/)
| class | file | what it does |
|---|---|---|
| Ref | ref.hpp | rising edge k at t0 + k/f_ref, late by step_s from edge k_step on |
| Pfd | pfd.hpp | ref sets up, fb sets dn; both set at t: up ends at t + pfd_reset_up_s, dn at t + pfd_reset_dn_s; edges lost until both end; rstb low holds both off |
| Cp | cp.hpp | i = up·i_up(code, vctrl) − dn·i_dn(code, vctrl) from cp.csv (monotone cubic in vctrl), taken at the event; hold h: vctrl pulled to v_tap through r_out (cp_hold.csv) |
| Lf | lf.hpp/.cpp | C2 ‖ (R1 + C1) at vctrl, R3 to vtune, C3 + vco_cvar_f at vtune; C x' = −G x + e0 u, advanced exactly mode by mode (symmetric eigen-decomposition of C^-½ G C^-½): z(t) = e^(−λt) z(0) + b u (1 − e^(−λt))/λ |
| Vco | vco.hpp | f_b(vtune) from vco.csv (monotone cubic); phase(t) = phase(0) + ∫ f_b(vtune(τ)) dτ by 4-point Gauss-Legendre on ≤ 2 ns pieces; crossings found by Newton on that integral |
| Mmd | mmd.hpp | a divider cycle counts 16 + p crossings; with carry latency L = 1 the running cycle takes p late (the carry computed on fb just after edge k lengthens the cycle ending at k + 1), with L ≥ 2 the p seen at edge k − (L − 2); mmd_rst holds it; its release is divider edge 0 (the crossing before the release, + mmd_restart_cycles if scalars.txt has it; div_rt and the DTC's conversion as for any edge, not before the release) and cycle 1 counts 16 + p with the p at the release (blocks/div23.sp, retime.sp; docs/notes/26) |
| Dtc | dtc.hpp | fb = t2 + (D(0) − T0) − (D(0) − D(E))·(t2 − t1)/T0: phase 1 is the period actually made (t2 − t1), the code's share of it scales with it, ramp and comparator are fixed; D(E) from dtc.csv at T0 = dtc_t_s |
| Ctrl | ctrl.hpp, ctrl_mango.cpp, ctrl_dsm.cpp | mango_ctrl's ports; MangoCtrl (Verilated rtl/mango_ctrl.sv) or DsmCtrl (Verilated rtl/mango_dsm.sv with fixed registers: the stand-in) |
| Loop | loop.hpp/.cpp | the events: each reference edge (rise: PFD, clk_ref; fall: clk_ref), each divider crossing and its div_rt, the two ck_vco falls of the DTC's phase 1, each fb edge (PFD, clk_fb), each PFD reset end; between events the pump current is constant |
| LinearLoop | linear.hpp/.cpp | the sampled loop about a lock point (loopgain) |

Timing choices that are the model's, not measured: the release of mmd_rst at ck_vco's fall itself (mango_release's
clock-to-Q left out: the mmd bench releases 0.25 T after a crossing and measures edge 0's div_rt 0.45 T and edge 1's
24.52 T after it at tt, where the model gives 0.50 T and 24.50 T; a clock-to-Q over 0.27 T would start the silicon's
chain one VCO period later, which mmd_restart_cycles = 1 would carry); the first ck_vco fall after div_rt starts phase 1
(n1 crossings after the count, n1 T > div_delay_s − ckvco_delay_s, as blocks/dtc.sp's gated clock does); the
logic's outputs change at the clock edge (no clock-to-Q; the events are nanoseconds apart); fb (clk_fb) stays
high 1 ns; ck_vco reaches the logic only while mmd_rst is high, for 8 VCO periods after each reference edge
(mango_release, its only user, releases on the first falling edge); outside the characterised window
(0.15-0.85 VDD) a pump current runs linearly to zero at the rail it pushes toward and a tuning curve goes on
along its end slope. No noise: the jitter estimate is not this model's.

## Build, test, cost
    make -C model            # build/mango_model (Verilator and g++ of the machine; -O2, no -march=native)
    make -C model test       # build/model_test: the unit tests, "MODEL TEST PASS" last
    make -C model icp-table CHAR=../tests/cases/tt    # regenerate icp_table.txt (see below)

mango_ctrl is Verilated when rtl/mango_ctrl.sv is in the tree, else the stand-in; each for CARRY_LATENCY 1 and
2 (the folder's carry_latency_cycles picks one; `LATENCIES=1` builds one only, as the logic bench does).
`make -C model lib` builds what a program on the model links (tb/logic_bench: the objects but main.o, and the
archives); `CTRL_VFLAGS=-GRACE_SKEW_T=0` (in a build folder of its own, `B=...`) Verilates mango_ctrl with other
parameters for a scratch run. mango_ctrl.vlt makes a few flops readable (public_flat_rd): the sequencer's state
and the FCW and mode that the dsm holds, which `Ctrl::probe()` returns (CtrlProbe; -1 with the stand-in).
Build on one core from clean: 40 s with the stand-in, 56 s with mango_ctrl (scratch build against the logic
branch, commit 2eb1191); `make -C model test` from clean with mango_ctrl, both latencies, 71 s (2026-12-20). Run on
one core with mango_ctrl: lock_time 1.6 s on the stand-in folder, 1.7 s on tests/cases/tt (21 channels x 2
seeds), loopgain 0.3 s, step 0.1 s, run 0.1 s; spur (2^17 reference cycles, DR-21) 2.4-3.2 s of CPU each on
tests/cases/ss (2400.39 and 2441.7 MHz, DTC on and off, two runs of each, 2026-12-21; 13 s at 2400.0 MHz, where
the record grows to 2^19); the tests 16 s (three records of 2^17 cycles).

## Command line
`build/mango_model --char DIR <task> [--channel MHZ] [--dtc on|off] [--band B] [--icp C] [--icp-table PATH]`

| task | prints | how |
|---|---|---|
| lock_time | lock_time_us, lock_time_channel_mhz | every channel of 2390-2490 MHz (1 MHz grid), 2 seeds each (the VCO's and the reference's phase at power-up, fixed seeds), from power-on reset: reset released at 50 ns, 4 clk_ref cycles, the APB writes (ICP_TABLE, 0x50, FCW, CTRL = en, dtc_en, dither_en, auto_relock, start), read back; the filter starts discharged. Lock time: from the reset's release to the end of the first 1 µs window from which every 1 µs mean frequency is within 100 kHz of the channel (held ≥ 5 µs; a run is 40 µs). Worst over all runs; a run that does not lock fails the task. Needs mango_ctrl |
| loopgain | bw_min_mhz, bw_max_mhz, pm_min_deg | each band at each lock point the search gives it on the 1 MHz grid (every channel the search can be given; mango_ctrl's search from reset; with the stand-in the rule of plan.hpp on the tuning table), a band with none at 0.5 VDD; the sampled loop at the pump code of the table, Icp = (i_up + i_dn)/2 and Kvco = df_b/dv at the lock vtune, N, delays counted |
| spur | frac_spur_dbc, frac_spur_khz, frac_spur_carrier_db | default 2400.39 MHz, DTC on (`--dtc off`: E frozen). The VCO phase at 2^17 reference edges (1.31 ms; longer, to 2^20, when the fractional offset min(frac, 1 − frac) f_ref would lie within 4 bins of the carrier) from 10 µs after locked_o rose; its phasor under a periodic 3-term Blackman window, one FFT (spectrum.hpp). The reference samples the output, so every line at any offset is in the record, folded into 0..f_ref/2. A line is its peak bin ±2 (a tone between bins puts 99.99 % there); the carrier is bins −2..2 (all of a pure carrier under this window) and is left out. frac_spur_dbc: the largest line, against the carrier's five bins with the DTC on, against the TOTAL power with the DTC off (the sawtooth pulls the carrier down by up to 22 dB: frac_spur_carrier_db says by how much; stderr says which); frac_spur_khz: its frequency (the five bins' centroid). The six largest lines go to stderr. Next to the carrier's bins the dither's random walk, a 1/f² continuum, reads about −58 dBc in five bins of 2^17 cycles (3 dB more for each doubling; docs/notes/131): a channel without a larger fractional line reports it there. A record with no line (nothing above −200 dBc outside the carrier's bins), a NaN, or a loop whose lock detector let go fails with a non-zero exit |
| step | step_peak_ps, step_peak_ns, step_settle_ns, phase_offset_ps, diff_drop_ps | default 2441.7 MHz, DTC on, `--band`, `--icp` as the settle run's. 6 µs after lock a 50 ps reference step; r = 50 + (fb − ref) − mean(fb − ref over the 100 ns before): peak, its time, the last time \|r − 50\| > 5 ps within 0.6 µs (benches/loop.py's figures). Ten-cycle case: two runs alike to the first counted edge, the second with the reference 100 ps late from it on; planted error d_k = (fb − ref)_plain − (fb − ref)_late, diff_drop_ps = d_1 − d_10 |
| run | lock_detector_us_*, settle_100khz_us_*, freq_error_khz_*, pfd_error_rms_ps_*, phase_offset_ps_*, vtune_v_* (suffix _dtc_on, _dtc_off), band, icp_code | one channel, DTC on and off (or `--dtc`). lock_detector_us: when the lock detector raised locked_o; settle_100khz_us: lock_time's settling (the end of the first 1 µs window from which every 1 µs mean frequency is within 100 kHz, held to the run's end; not printed when it is not); both from the reset's release (the stand-in: from its near-lock start, and no lock detector). The other figures over the microsecond ending 20 µs after locked_o rose; `--trace FILE` writes the transient (plot_lock.py draws it) |
| icp_table | the pump table | see below |

With the stand-in logic (no sequencer), spur, step and run start near lock: the band of the search rule, the
pump code of the table, the filter at the lock vtune, the PFD enabled 1 ns before a reference edge laid one
period after the last fb edge before 100 ns (as benches/loop.py starts the transistor deck).

## The pump table (DR-6) and its generator
`icp_table.txt` is generated (`make -C model icp-table CHAR=<tt folder>`, task icp_table) and committed; the model
loads no other, at any corner. mango_ctrl applies it as `icp = clamp(ICP_TABLE[band] + round(slope·(N0 − N)),
0, 31)` (mango_ctrl_pkg::icp_code: slope Q3.4 and N0 Q5.8 in register 0x50, N = FCW[20:8]). The generator takes
each lock point of the 5 MHz grid (the search's band; a band with none at 0.5 VDD), finds by bisection the pump current
that gives the sampled loop a 2.0 MHz closed-loop bandwidth there with the measured Kvco, sets the channel term to
Icp ∝ 1/N² about N0 = the grid's mean N (slope = 16·2·Icp0/(N0·the pump's step at Icp0)), and gives each band the
entry with the least worst |ln(Icp/Icp_wanted)| over its points. The logic's reset values and the logic bench's
APB writes take the file's numbers; the model writes them through APB in every run from reset. The rows check the
table on the 1 MHz grid, every channel the search can be given (lock_time, loopgain; docs/notes/161); fitted on that
grid it would move bands 6, 7 and 8 by one code (worst 14.8 % against 13.0 %), which the rows do not ask for.

## Harness for a logic bench (loop.hpp)
```cpp
#include "bench.hpp"                     // Loop, Ctrl, read_char, reg:: addresses
Char c = read_char("tests/cases/tt");
auto ctrl = make_mango_ctrl(int(c.need("carry_latency_cycles")));
Loop loop(c, *ctrl);
loop.reset(true); loop.run_for(50e-9); loop.reset(false); loop.run_ref_edges(4);
loop.apb_write(reg::kFcw, fcw_for(2441.7e6, 100e6));      // APB3: setup edge, access edge(s) until pready
loop.apb_write(reg::kCtrl, reg::kEn | reg::kDtcEn | reg::kDitherEn | reg::kAutoRelock | reg::kStart);
uint32_t status = loop.apb_read(reg::kStatus);
loop.run_until(20e-6);                                      // seconds of simulated time
double f = loop.vco_f_hz();  bool ok = loop.pins().locked;  // also lol, band_err, cfg_err, band, icp, hold ...
```
`from_reset(c, fcw, ResetStart{...})` (bench.hpp) does the power-on and the writes. The logic bench
(tb/logic_bench.cpp, `make -C tb logic-bench`) is built on this harness. Observers `on_ref_edge`,
`on_fb_edge`, `on_div_edge` see each edge with its time; `attach(loop, edges)` records them, and
`phase_errors`, `mean_f_hz` read fb − ref and the mean frequency. Link with build/obj/*.o (not main.o) and the
archives in build/vl/.

## Tests (make -C model test)
1. Lf: a current step from rest against its Laplace solution (the quadratic's two poles, closed form) for vtune
   and vctrl over 0.1 ns-1.4 µs (relative error < 1e-6); advance equals look-ahead; a hold settles every node to
   the tap; charge is conserved.
2. Vco: the phase integral of a 0.2 V/µs vtune ramp on a straight tuning line against (f0 + K k) t + K r t²/2
   (< 1e-7 cycles); Newton's inverse; a falling ramp gives fewer cycles (the sign of Kvco).
3. The type-II third-order loop (third pole far out, fast sampler, no delay): crossover, phase margin and
   closed-loop −3 dB against their closed forms (the two cubics in ω², Cardano); the sampled loop gain with delay
   against the Poisson sum of the continuous one; the sampled PM against the continuous one with the same delay.
4. The spur measure on made records: a 0.3 rad sinusoidal PM between bins against J1/J0 (and its frequency);
   one at 0.7 f_s folded to 0.3 f_s; 2 rad against the total power as J1(2)² (the carrier J0(2)²); a carrier
   alone and a NaN fail.
5. A known DTC error gives a known spur (2400.1 MHz, in band, 2^14 cycles): a 10 ps sinusoid over the 256 codes
   against 20 log(J1(β)/J0(β)), β = 2π f_vco A |H_s(f_frac)|; a 2 % gain error against 20 log(g |H_s|); an exact
   DTC far below. H_s = L′/(1 + L): L the sampled loop with loopgain's delay, L′ with the delay from the
   reference edge, where the VCO phase is read, to the charge (half the PFD pulse).
5b. Records of 2^17 cycles (DR-21), each against its closed form: a fraction of 0.7 (2470 MHz) with a 50 ps DTC
   sinusoid, the line at 70 MHz folded to 29.9995 MHz (|H_s| = 0.0048: −54.5 against −54.6 dBc); 2437 MHz DTC off,
   the accumulator sawtooth's 27th harmonic folded to 992.6 kHz (β = 2|H_s|/27, against the total power: −27.8
   against −28.0 dB); the truncation of acc[7:0] at 2400.39 MHz, a random walk of u = acc[7:0] (step −1 + d) whose
   first harmonic is a line of (2π|c₁||H_s|/2^16)², |c₁| = 1/(2 sin(π/256)), −48.2 dBc at |H_s| = 1, spread to a
   Lorentzian of 1.2 kHz half-width: the largest line within 2 bins of 195.3 kHz and within 3 dB of its five
   bins' expectation (−48.6 against −49.5 dBc), its 65 bins within 1 dB (−47.64 against −47.59 dBc).
6. The loop: an exact DTC leaves fb − ref within a DTC LSB rms at 2441.7 MHz, DTC off gives T/√12, the mean
   frequency meets the channel; an E of reversed weight is caught; E one divider edge late (dsm latency 2 on a
   chain of latency 1, DR-13's signature) is caught.
7. A missing or garbled input (each file, the header, a short row, a missing scalar, a missing code, a band short
   of points, a bad pump table) fails naming the file and the line; the command line exits non-zero with no figure.

## Inputs
The characterisation folder is read whole and checked: every file's first line, the column headers, each row's
fields and numbers; bands and codes each cover 0.15-0.85 VDD with at least 7 points; hold codes 1-4; DTC codes
0-255. Optional scalars: mmd_restart_cycles. model/tests/standin/ is a STAND-IN folder made by
make_standin.py from the README's figures (tt), not a simulation; it serves the unit tests. tests/cases/tt/ (a
tt run of benches/characterise.py, named in its files' first lines) is the folder of the pump table and of the
logic bench.
