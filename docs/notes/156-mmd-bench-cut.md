# 156 - The mmd bench cut to about a third of its CPU time; fb late at 4.0 ns

**Seen.** docs/ci-cost.md (the clean-clone CI run of 6fb2399): the mmd bench took 66 CPU minutes over its 4 runs,
about 20 a corner (largest 21.8); the issue (part "CI") asks for about 8, with every figure and row the same.
On this machine (`signoff sim signoff/mango.toml mmd --corner C -j 1`, 2026-12-23, before the cut):
9.593 CPU minutes at tt (/tmp/mmd/r-base-tt), 8.351 at ff (/tmp/mmd/r-base-ff), the crossing ff 125 C 1.14 V
1.349. The DTC now puts fb up to about 3.6 ns after div_rt at ss (its start latch adds a period), past the
bench's FB_LATE of 3.0 ns.

**Where the time went** (r-base-tt; each deck one core, wall seconds from its files; time points from its log):

| deck | seconds | time points | span |
|---|---|---|---|
| dsm23/24 early/late (4) | 79-89 each | 25.1-25.6 k | 152-155 ns |
| switched | 67 | 19.1 k | 157 ns |
| restart | 60 | 17.1 k | 136 ns |
| high, low | 53, 45 | 16.3 k, 11.8 k | 142, 103 ns |

- The largest step, 8 ps, held most of every deck. Scratch decks (/tmp/mmd/scr-tmax, the tt decks of r-base-tt
  with only tmax changed, CPU seconds by /usr/bin/time):

| tmax | dsm23_late s | restart s | div_rt edges against 8 ps | modout edges | ck_vco 20-80 % rise / fall |
|---|---|---|---|---|---|
| 8 ps | 84 (in the bench) | 60 (in the bench) | - | - | 42.7 / 32.9 ps |
| 12 ps | 60.5 | 37.3 | 0.23 / 0.22 ps | 0.20 / 0.53 ps | 43.2 / 33.3 |
| 16 ps | 56.4 | 31.1 | 0.35 / 0.52 ps | 0.40 / 0.71 ps | 43.7 / 35.1 |
| 20 ps | 49.9 | 28.5 | 0.53 / 0.88 ps | 0.66 / 1.24 ps | 43.3 / 37.2 |

  (edges: largest difference over every edge of the deck, dsm23_late / restart; ck_vco from dsm23_late.)
- The dsm decks took a third more time points a nanosecond than the PWL decks: the ideal line that made fb
  (Tfb) sets breakpoints a delay after every corner of div_rt's edges. Scratch (/tmp/mmd/scr-diag, the first
  40 ns of dsm23_late at 16 ps): 4091 points, 13.2-14.9 s with the line; 2540 points, 10.1 s with fb tied to
  div_rt; 2565 points, 9.1 s with fb made by two XSPICE bridges (below), fb's edges 3-15 ps after the delay
  asked (the adc bridge sees div_rt's crossing at the first time point after it), p's edges within 20 ps of the
  line's.
- Periods that repeat: the dsm runs at Nint 23 (frac 1/2) alternate 7/8 for all 14 cycles; at Nint 24 (frac
  0.42) p is 8 8 9 8 9 8 8 9 ..., three changes (8->8, 8->9, 9->8; two carries in a row cannot happen below
  frac 1/2), each seen by the sixth period. The switched run's 13 random values held 7 of the 9 changes among
  7/8/9 and missed 7->7 and 9->9. low and high each paid a reset, a release and three cycles after their last p.

**Fix** (benches/mmd.py):
- TMAX = 16 ps. The clock is an ideal source, so the step cannot pull its frequency as in the ring of note 52
  (whose 50 points a cycle were for a deck's own oscillator); what the step can move is the edges, and they
  moved by under 1 ps (table above; the runs below). ck_vco's 20-80 % edges (26-56 ps over the corners, read
  on a few points) read 1-2 ps long at 16 ps, so the restart deck, which measures them, runs through
  benches/pacedrun.py at TMAX_CK = 8 ps from 59 to 61 T (the 60th edges; no restart edge falls there) and at
  16 ps elsewhere.
- fb = div_rt through an adc bridge with the delay as its event delay (less 15 ps, half the dac bridge's
  30 ps edge) and back through a dac bridge: an ideal transport delay (each one-period div_rt pulse passes),
  within one time step of the delay asked, for the ideal line.
- N_DSM 14 -> 8 cycles: every change of p of each FCW at least twice among the periods checked (8->8 and 9->8
  twice, 8->9 three times; 7->8 four times, 8->7 three), at both fb timings; L = 1 and L = 3 fail within the
  first four periods of both FCWs, so L is still the one latency that fits (r-cut2-tt, dsm24: "periods 24.03
  24.00 24.00 25.00 24.00 25.00 24.00 24.00 25.00; p set 8 8 9 8 9 8 8 9 8").
- switched: 10 values, SWITCHED = 8 8 7 7 9 9 8 9 7 8 from 8 in the reset: each of the 9 changes among 7/8/9
  once, at FB_LATE + 0.33 ns as before; switched_ok holds every one of its periods and every dsm period at L.
- low and high are one deck, moduli (p 0-15, one cycle each, three edges after the last for a latency up to
  3); at a crossing it is the only deck. Each modulus is counted once (23 and 31 were counted twice, the
  repeated last p of low and high).
- restart: unchanged but for FB_LATE (p goes to the next run's p 4.33 ns after edge 0): 5 states, power-up
  included, each after a run at another p.
- FB_LATE 3.0 -> 4.0 ns (the DTC's 3.6 ns at ss with 0.4 ns margin); the switched deck's p change follows it
  (4.33 ns). The late runs found L = 2 at every corner and the window on stderr holds 4.0 ns: fb may come from
  -0.48 to 8.05 ns after div_rt at tt, 7.91 at ss, 8.21 at ff.

**Measured after** (`signoff sim signoff/mango.toml mmd --corner C -j 1 --out /tmp/mmd/r-NAME`, 2026-12-23). The
machine was shared with other runs (load 2 to 11 over these runs), and a deck's CPU time moved by up to a fifth
with it (r-cut2-tt and r-final-tt are the same code and the same figures: 3.373 and 4.116 CPU minutes), so the
before and after at tt were run back to back (r-final-tt, then r-base2-tt on 2196179's bench, load 6-7.5), and
the time points, which do not depend on the load, are given too:

| corner | run | moduli_ok | switched_ok | L | restart_skew_ps | reset_div_rt_v | power_mw | fb window ns | ck_vco duty, rise, fall | CPU min | time points |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | r-base2-tt (r-base-tt) | 16 | 1 | 2 | 1.15 | 0.000 | 14.58 | -0.48 to 8.05 | 50.6 %, 42.6, 32.9 ps | 12.30 (9.593) | 165.7 k |
| tt | r-final-tt (r-cut2-tt) | 16 | 1 | 2 | 1.13 | 0.000 | 14.58 | -0.48 to 8.05 | 50.7 %, 42.6, 32.8 ps | **4.116** (3.373) | 52.0 k |
| ss | r-base-ss | 16 | 1 | 2 | 1.88 | 0.000 | 12.64 | -0.47 to 7.91 | 51.4 %, 56.1, 45.4 ps | 8.140 | 155.3 k |
| ss | r-cut-ss | 16 | 1 | 2 | 1.89 | 0.000 | 12.64 | -0.47 to 7.91 | 51.4 %, 56.1, 45.4 ps | **3.755** | 51.0 k |
| ff | r-base-ff | 16 | 1 | 2 | 0.88 | 0.000 | 16.30 | -0.48 to 8.21 | 49.7 %, 33.6, 26.4 ps | 8.351 | 170.2 k |
| ff | r-cut-ff | 16 | 1 | 2 | 0.93 | 0.000 | 16.31 | -0.48 to 8.21 | 49.7 %, 33.6, 26.3 ps | **3.856** | 53.1 k |
| ff 125 C 1.14 V | r-base-ff / r-cut-ff | 16 / 16 | | | | | | | | 1.349 / **0.713** | |

(`signoff sim` at tt and ss also ran the crossing's temperature and supply on those devices: moduli_ok 16 in
every run; at ss, where 125 C 1.14 V is the corner itself, the whole bench ran twice, 7.908 and 3.963 CPU
minutes.) The fb window is where p may change and still count at L = 2, read from the modout rises; the late
runs held L = 2 at 4.0 ns inside it at every corner.

CPU minutes after against before: 0.335 at tt back to back (0.35 in the first pair), 0.46 at ss and ff, not run back
to back (load 9-11 through r-cut-ss and r-cut-ff); time points 0.31 at each corner. One deck head to head at the
same time (/tmp/mmd/scr-acct, ss dsm23_late of r-base-ss and r-cut-ss, two at once): 82.5 against 25.9 CPU seconds
(0.31; its time points 0.26, each point about a fifth dearer at 16 ps). The CI run's 20-21.8 CPU minutes a corner
should come to about 7-8 (up to 10 at the worst ratio here); not yet run in CI. The crossing's 3.9 to about 2.
signoff/mango.toml's time-out for the bench: 30 minutes (was 50), twice what 8 CPU minutes on two processes take at
a third of a core each.

Every count and period is the same (periods within 0.003 T: N 23 reads 22.997 against 23.000 at tt; the dsm and
switched periods to the two decimals printed); the edges of the decks whose inputs changed least (the early dsm
decks: their p within 20 ps of the line's) moved by at most 0.6 ps (div_rt), 0.9 ps (modout) and 0.9 ps (cell 4's
clock) at tt and ff. In the late decks and the restart deck cell 4's clock edge 5.3 ns after div_rt moved by up to
3.1 ps: the p change that FB_LATE moved is 1 ns before it, an input that changed, not the step. r-cut1-tt (before
the ck_vco window) read rise 43.4 ps, fall 35.3 ps and every other figure as r-cut2-tt.

**Not done.** The moduli deck (190 ns, each modulus once) and the restart deck (5 states, 136 ns) are now the
longest; neither was cut further. benches/dsm_cosim.py's docstring still asks for 50 points a VCO cycle in any
deck with the dsm (note 52's rule); the mmd bench departs from it for the reason above (its clock a source), and
the docstring was left as it is (not this bench's file). README's crossing row still names "the moduli decks"
and the CI run's 3.9 CPU minutes, and docs/ci-cost.md the CI run's 66: both wait for the next CI run.
