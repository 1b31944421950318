# mango-synth logic: the controller

SystemVerilog after the lowRISC style guide, one module a file in rtl/, under one top, `mango_ctrl`
(ports: the lead's interface sheet; blocks/mango.sp names the analog side). Two clocks and one flop on a third:
clk_ref (100 MHz reference) runs the registers, the sequencer, the search and the lock detector; clk_fb
(the DTC output, one edge a divider cycle) runs the accumulator (dsm) and the divider's side of each race;
ck_vco clocks only the flop that releases the divider's reset.

| module | what it is |
|---|---|
| mango_ctrl | the top: the blocks below, the dsm on clk_fb, the restart's skew trim of p and the PFD's arming |
| mango_ctrl_pkg | register addresses, bit positions, reset values, hold codes, sequencer states, the pump-code formula |
| mango_regs | APB3 slave: CTRL, FCW, BAND_OVR, STATUS, ICP_TABLE[16], CHAN; the pump code |
| mango_seq | start-up sequencer; drives every output to the analog part from flops |
| mango_search | binary search, nearer-band race, window test |
| mango_race | one race: 64 reference edges against 64 divider edges |
| mango_lockdet | fb edges per 32 reference cycles: locked, lost |
| mango_dsm (+ _pkg) | the accumulator (its own header; DR-3, DR-4, DR-8) |
| mango_sync, mango_rst_sync, mango_cdc_toggle, mango_cdc_gray, mango_arbiter, mango_release | the crossings (below) |
| mango_ctrl_cosim | d_cosim wrapper: one input bus of 47 bits, one output bus of 66, bit order in its header |

Tests (`make -C tb`, Icarus; `make -C tb lint`, Verilator -Wall, mango_ctrl at CARRY_LATENCY 2, 1 and 3):
tb_mango_dsm (the accumulator), tb_mango_ctrl_reset (no x or z on any output from reset on; every register's
reset value; pslverr), tb_mango_ctrl_seq (the sequencing against an ideal oscillator and divider that restarts
as the chain does: race threshold, lock, the review cases), run at CARRY_LATENCY 2 and, as tb_mango_ctrl_seq_l1,
at 1. The logic bench (row logic_bench, `make -s -C tb logic-bench`) closes the loop around the C++ model
instead (tb/logic_bench.cpp) on tests/cases/tt at its carry latency.

## Registers (APB3, 32 bits, byte addresses)

Zero wait states (pready = 1). pslverr on an address outside the map, a misaligned address, or a write to
STATUS; prdata is 0 outside a read's access phase. Unlisted bits read 0 and are ignored on write.

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x00 | CTRL | [0] en | 0 | master enable: 0 stops everything at once (Idle: bias, DTC, PFD off, divider held) |
| | | [1] dtc_en | 1 | the DTC corrects: 0 runs the dsm in DTC-off mode in Acq and Track (E frozen, carry live: DR-3). The DTC block itself (dtc_en_o) stays on whenever the divider runs, since fb is its output |
| | | [2] dither_en | 1 | LFSR dither of the dsm (off in search mode whatever this bit) |
| | | [3] int_mode | 0 | integer-N: carry held at 0 in the races and in lock; taken at each entry to Cfg (it moves the channel) |
| | | [4] auto_relock | 1 | on loss of lock (or no lock within 10 us), search again |
| | | [5] start | - | write 1 (with en = 1): from Idle, start (bias settle first); otherwise a new search for the FCW register. Reads 0 |
| 0x04 | FCW | [20:16] Nint, [15:0] frac | 24.0 | channel: N = Nint + (frac + 1/2)/2^16 with dither; frac = round((N - Nint)·2^16 - 1/2). A write with Nint outside 16..30 or any of bits 31:21 set (N outside 16.0-30.99) sets cfg_err and is not applied: the register keeps the last good FCW and nothing restarts. A good write clears cfg_err and, after start, restarts the search (rule 1) |
| 0x08 | BAND_OVR | [3:0] band, [4] enable | 0 | enable: the next lock (start, FCW write, relock) uses this band with no search and no window test |
| 0x0C | STATUS (RO) | [0] locked | 0 | the sequencer is in Track |
| | | [1] lol | 0 | lock was lost (Track) or not found within ACQ_TIMEOUT_CYC (Acq); cleared by the next lock, a start or an FCW write |
| | | [2] band_err | 0 | no band passed the window test, or the divider gave no clock in Cfg; cleared by an FCW write or start |
| | | [3] cfg_err | 0 | the last FCW write was refused |
| | | [7:4] band | 0 | band_o |
| | | [11:8] state | 0 | sequencer state: 0 Idle, 1 Bias, 2 Cfg, 3 Search, 4 Align, 5 Acq, 6 Track, 7 Park |
| | | [20:16] icp | 5 | icp_o |
| 0x10 + 4b | ICP_TABLE[b], b = 0..15 | [4:0] | 5 | band b's pump code (Icp = 20 uA·(code + 10); 5 is the filter's design code, 300 uA) |
| 0x50 | CHAN | [7:0] slope, [28:16] N0 | 0x14, 24.398 | channel term of the pump code: slope signed Q3.4 codes per unit of N (0x14 = +1.25), N0 unsigned Q5.8 (0x1866) |

Pump code (DR-6): icp = clamp(ICP_TABLE[band] + round(slope·(N0 - N)), 0, 31), N the FCW in force (frac
truncated to 8 bits), recomputed every cycle from the band in force and registered. Loop gain goes as
Icp·Kvco/N with Kvco at lock ∝ f³ (architecture.md, Spread), so Icp ∝ 1/N² holds it: d(code)/dN =
-2·(code + 10)/N = -1.23 at code 5, N 24.4, hence the reset slope 1.25 about N0 = 24.4. One table for every
corner; the model fills it from the Kvco measured at each lock point (architecture.md). Over 23.9-24.9 the
term is 0 or ±1 code; its rounding leaves ±3.3 % (half a 6.7 % code step at code 5) where no term leaves ±4 %.

## Sequencer (mango_seq)

```
Idle --start, en--> Bias --1 us--> Cfg --dsm synced--> Search --band--> Align --0.15 us--> Acq --locked--> Track
                                    |  \--override or fallback: no search----^            |  ^               |
                                    |                                                      |  +--lost, no auto_relock
                                    +<---------- lost / acquisition time-out, auto_relock --+-----------------+
Search --band_err--> Cfg (the last good lock's FCW and band, no search) or Park (none yet)
any state --FCW write or start--> Cfg (Idle: the FCW is only stored; Bias: it waits)     any state --en = 0--> Idle
```

| state | en | dtc_en | rstb | hold | divider (mmd_rst) | dsm mode | leaves |
|---|---|---|---|---|---|---|---|
| Idle | 0 | 0 | 0 | 0 | held | search | start with en |
| Bias | 1 | 0 | 0 | 2 (0.5 VDD) | held | search | after BIAS_SETTLE_CYC = 100 (1 us) |
| Cfg | 1 | 1 | 0 | 2 | running: fb clocks the handshake | search | the dsm holds FCW and mode (synced); after CFG_TIMEOUT_CYC = 64 without it: band_err |
| Search | 1 | 1 | 0 | the step's | the step's | search | done or band_err |
| Align | 1 | 1 | 0 | 2 | held | search | after HOLD_SETTLE_CYC = 15 (0.15 us) |
| Acq | 1 | 1 | 1 from fb(L - 1) | 0 | released on a ref edge, running | running mode | locked; ACQ_TIMEOUT_CYC = 1000 (10 us): lol |
| Track | 1 | 1 | 1 | 0 | running | running mode | lost |
| Park | 1 | 1 | 0 | 2 | held | search | an FCW write or start |

"search" mode is DsmInteger when int_mode; the running mode is normal, DTC-off (CTRL.dtc_en = 0) or integer.
Every output to the analog part is a flop, but p_o and rstb_o (the restart, below); mmd_hold drives only
mango_release's asynchronous set, and a twin flop with the same input tells the race when the divider runs (a
net used both as an asynchronous set and as data: docs/notes/92). Align parks vtune at mid-window with the
divider held, so the loop closes from 0.5 VDD; the PFD is armed at fb(L - 1) after the release, so its first
pair is the first that the restart's trim has aligned (below).

Timings are parameters of mango_ctrl with the architecture's values as defaults (reference cycles of 10 ns):
BIAS_SETTLE_CYC 100, HOLD_SETTLE_CYC 15, RACE_EDGES 64, RACE_TIMEOUT_CYC 8, RACE_SKEW_T 5 (VCO periods),
CARRY_LATENCY 2 (the mmd bench's carry_latency_cycles),
LOCK_WINDOW_CYC 32, LOCK_WINDOWS 4, CFG_TIMEOUT_CYC 64, ACQ_TIMEOUT_CYC 1000 (not in the architecture: twice
its 5.3 us of acquisition and detection).

Lock-time budget against the architecture's (Lock time; 20 us row):

| step | architecture | this logic (reference cycles) |
|---|---|---|
| bias | 1 us | 1.00 us (100) |
| dsm takes the FCW | - | about 0.08 us (divider release, 2 + 1 fb edges, 2 ref edges) |
| binary search | 4 × (0.15 + 0.64) = 3.16 us | 4 × 0.85 us: 15 settle + 1 output flop + 64 race + 4-5 for the decision to cross (races 0.84-0.86 us apart in tb_mango_ctrl_seq's trace) |
| nearer band (case 3) | 0.79 us | 0.85 us |
| window test | 2 × 0.79 = 1.58 us | 2 × 0.85 us (each move to a neighbour adds 1.7 us) |
| align | - | 0.15 us |
| acquisition + detection | ≤ 4 + 1.28 us | the model's; detection 4 × 0.32 us at the least |
| total | 11 us (+0.79) | 8.5 us + acquisition (12.5 us with the architecture's 4 us) |

On tb_mango_ctrl_seq's ideal loop (a first-order frequency lag of 0.4 us): locked 8.81 us after the start write
at 2441.7 MHz, 7.75-7.82 us after an FCW write (`make -C tb`, CARRY_LATENCY 2 and 1 alike; commit of
docs/notes/120). On the C++ model with tests/cases/tt (`mango_model --char tests/cases/tt lock_time`): 10.38 us
at worst (2425 MHz), every 1 us mean within 100 kHz from then on; locked_o 9.13-9.22 us from reset.

## Band search (mango_search, mango_race)

Every step: hold the divider (mmd_rst), set band and pump tap, wait HOLD_SETTLE_CYC, release the divider on a
reference edge k0 (retimed to ck_vco), race 64 reference periods against 64 divider cycles, read the arbiter.
The dsm is in search mode: carry live (DR-3), dither off, E frozen, accumulator cleared by each restart, so
every race of one channel counts the same carry pattern.

1. Binary search at hold 2 (0.5 VDD): bits 3 to 0; a bit stays set when its band is slow. Ends on b with
   f_b(0.5) < target <= f_b+1(0.5) (band 0 is the lowest; b = 15 or 0 at the ends).
2. Nearer band (second review case 3): b at hold 4 (the fourth tap, about 0.62 VDD: half a band step above
   the centre); slow means the target lies past the half-way point to b + 1: take b + 1. Skipped at b = 15.
3. Window test of the chosen band c: slow at hold 1 (0.3 VDD) and fast at hold 3 (0.7 VDD), i.e.
   f_c(0.3) < target < f_c(0.7): kept. Too fast at 0.3: c - 1 is tried; too slow at 0.7: c + 1; a turn back
   (the target in a gap between bands) or no band beyond raises band_err.
   Seven races in all when the first band passes (six at b = 15).

**The restart.** mmd_rst holds the chain at a cycle's end with div_rt low and its p-capture latches open
(blocks/div23.sp, retime.sp; docs/notes/26, 27): no DTC conversion and no fb edge while it holds, and the
release is an ordinary divider edge, edge 0, in the first phase b after it (mmd bench, tt: div_rt 0.45 T after a
release 0.25 T after a rising crossing; edge 1 24.52 T after it at p = 8). Cycle 1 counts the p standing at the
release, whole; from edge 0 on the p set on the fb edge after divider edge k counts in the cycle that ends at
edge k + L (L = CARRY_LATENCY), so cycles 1 .. L - 1 count the release's p. The dsm's first clock is fb0.

**The race.** Reference side (clk_ref): a counter from k0 sets ref_done at edge k0 + 64. Divider side
(clk_fb): a counter cleared by mmd_rst; at fb edge 64 counted from fb0 (the 65th fb edge: fb0 .. fb64 span 64
divider cycles) the arbiter flop samples ref_done: 1 means the reference's 64th edge came first, so 64 divider
cycles took longer than 640 ns: the oscillator is slow. The
decision waits one more fb edge (its flop's resolution time), then its flag crosses through a two-flop
synchroniser and the decision bit, stable by then, is read: no count is synchronised or compared. Without a
decision by k0 + 72 the race ends slow (the divider 12 % slow or not running).

**Race arithmetic.** An oscillator off by d moves the 64th divider edge by 640 ns·d: 0.1 % is 0.64 ns, 1.6 VCO
periods at 2.44 GHz (T = 0.41 ns); the arbiter's aperture (ps) is nothing beside it. What moves the decision:
- start skew x, ref edge k0 to fb0: the release waits for ck_vco's falling edge (0 to T), the release flop's
  clock-to-Q (~0.2 ns), edge 0 comes in the chain's first phase b (mmd bench: div_rt 0.45 T after a release in
  phase a), and fb is the DTC's output, D0 = 1.3-2.1 ns after the divider edge (architecture, Measured
  spread): x = 1.9-2.7 ns. Untrimmed, a band up to x/640 ns = 0.3-0.4 % (7-10 MHz) above the target reads
  slow (architecture: "resolution ≈ restart skew / 640 ns ≈ 0.3 %"). That offset is one-signed: it moves every
  decision the same way, the window test by more than its 0.05 VDD (4.8 MHz) margin to the tuning window and
  the nearer-band choice by a third of a band step (docs/notes/90).
- the trim: the p set on fb0 counts in exactly one cycle, cycle L, whatever L is; mango_ctrl gives that p
  RACE_SKEW_T = 5 less (p_o = p - 5 from fb0 to fb1, trim_q), so one cycle of each run counts 5 VCO periods
  fewer (docs/notes/120; the trim at the release, as before, lasted L cycles). Left: x - 5T within about ±1 T
  over the corners and the frozen DTC code (±0.06 %), the ck_vco wait ±T/2 (±0.03 %). fb0 .. fb(L-1) come x
  late; from fb(L) on fb meets its reference edge, so the PFD is armed at fb(L - 1) (rstb_o = the sequencer's
  rstb and armed_q: glitch-free, the two never move in opposite directions at once).
- carry quantisation: the race's 64 cycles hold one step each of the accumulator cleared at the release (fb0
  takes steps 1 and 2 at L = 2; step 1's carry, 0, is the release's p: docs/notes/121), floor(64·frac/2^16)
  carries, up to one short of the mean: the threshold sits 0-0.064 % below the target (-0.044 % at frac
  0.417). Presetting the accumulator to 0x8000 at a restart would centre it (±0.032 %): not done.
- Together the decision threshold lies within about ±0.1 % (±2.4 MHz) of the target. tb_mango_ctrl_seq
  measures it on its ideal divider (x = 5.1 T, 2441.7 MHz, 0.01 % steps): slow up to -0.03 %, fast from
  -0.04 % at CARRY_LATENCY 2 and 1; with RACE_SKEW_T = 0 (before the edge-0 restart), +0.29 %/+0.28 %.
The model carries x (ckvco_delay_s, div_delay_s, dtc.csv; edge 0 at the crossing before the release, as the
mmd bench measures it, mmd_restart_cycles 0) for its lock_time runs to check RACE_SKEW_T at each corner; it
leaves out the release flop's clock-to-Q (the flow's), which at over 0.27 T moves the chain's start by one VCO
period. A register field in place of the parameter would let software set it from the characterisation (an
interface change: the lead's).

## Lock detector (mango_lockdet)

fb edges per window of LOCK_WINDOW_CYC = 32 reference cycles, from a Gray count of fb edges read on clk_ref.
In lock fb and ref edges fall together, so a sample may or may not hold the latest fb edge: a window reads
32 ± 1 and the running sum of the windows' errors stays within ±1. Locked: LOCK_WINDOWS = 4 windows in a row
each within ±1 with the running sum within ±1 (1.28 us). Lost (once locked): a window off by 2 or more, or the
running sum off by 2 or more (a slip: one whole fb cycle gained or lost). The detector runs in Acq and Track
and restarts when the loop opens. It sees frequency to 1/32 in one window and 2/128 over four, far coarser
than the 100 kHz of the lock-time row: the model judges that row, the detector only sequences.

## Crossings

Every crossing is a named module used the same way each time, with what it protects in its header.

| crossing | module | from, to | what it protects |
|---|---|---|---|
| reset release | mango_rst_sync | rst_ni to clk_ref | every clk_ref flop's recovery; clk_fb flops share the released reset, as the divider is held (fb still) until the sequencer releases it; its flops hold the reset active high, so the reset falls with rst_ni in a two-state simulator too (docs/notes/93) |
| FCW, mode, dither (24 bits) | mango_cdc_toggle | clk_ref to clk_fb | a whole word: held at the source, req toggled, taken after a two-flop synchroniser, acknowledged one fb edge after the dsm's registers have it; the sequencer waits for that acknowledgement before a search |
| fb edge count (8 bits) | mango_cdc_gray | clk_fb to clk_ref | a running count: one bit changes an edge, so a sample is the old or the new count |
| race decision | mango_arbiter (in mango_race), then mango_sync | clk_ref level, clk_fb edge, back to clk_ref | which 64th edge came first: an arbiter flop, one fb period to resolve, a synchronised flag, the decision read once stable |
| divider release | mango_release | clk_ref to ck_vco | mmd_rst set asynchronously, released on ck_vco's falling edge (the rising zero crossing of ta - tb, plus its clock-to-Q), away from the end of the chain's phase b (docs/notes/20) |
| restart counters | mango_ctrl (rel_cnt_q, trim_q, armed_q) | mmd_rst to clk_fb | cleared asynchronously while the divider is held (fb is still then: div_rt low, docs/notes/27), counting from fb0 |
| levels | mango_sync | any | a single level, or a Gray-coded bus |

## Rules and their review cases

1. **Retune on every accepted channel write (second review case 2).** Every FCW write that the registers
   accept after start, in any state (Search, Acq, Track, band_err fallback, Park), aborts the step, clears
   band_err and lol and enters Cfg; the search starts once the dsm has acknowledged the new FCW through the
   toggle handshake, so a search never mixes races against two targets. An FCW outside N 16.0-30.99 sets
   cfg_err and is not applied (no restart, nothing lost). Shown by tb_mango_ctrl_seq: writes during
   acquisition (2400 then 2480 MHz), during a search (2400 then 2441.7 MHz: 7 clean races after the write),
   after band_err; every one of 161 races ran against the FCW in force in search mode. The logic bench repeats
   them on the model.
2. **Nearer band, not merely a passing band (second review case 3).** After the binary search, one race of b at
   the fourth tap (hold 4, about 0.62 VDD) picks b + 1 when the target lies above b's half-way point; then the
   window test runs on the chosen band. tb_mango_ctrl_seq: 19 MHz above band 7's centre (band step 23 MHz,
   window ±21.6 MHz) locks on band 8, 4 MHz from its centre. The cp's fourth tap is the char branch's.
3. **Unreachable channel: band_err, the last good lock kept.** When no band passes (or the divider gives no
   clock in Cfg), band_err is set; if the loop has locked before, its FCW and band go back to the dsm and the
   loop (Cfg, Align, Acq, no search) and it locks there again with band_err still set; with no lock yet it
   parks open (Park). A failed fallback parks. tb_mango_ctrl_seq: 2700 MHz after 2441.7 MHz.
4. **The dsm's modes (DR-3, DR-8).** Races in search mode (carry live, so the race aims at Nint.frac, not at
   Nint), track in normal or DTC-off mode (carry live), integer mode only when CTRL.int_mode. The dither's mean
   is out of the FCW formula (rtl/mango_dsm.sv). tb_mango_ctrl_seq locks at 2391, 2441.7 and 2489 MHz, at frac
   0 and 0xFFFF with dither, with the DTC off at 2441.7 MHz and in integer mode (at 2400 MHz).
5. **Band search resolution (DR-5).** The divider restarts on mmd_rst released on a reference edge retimed to
   ck_vco; an arbiter flop at the two 64th edges decides; the window test at 0.3 and 0.7 VDD; band_err when no
   band passes. The start skew is trimmed once, in cycle L (RACE_SKEW_T; docs/notes/90, 120).
6. **Pump code (DR-6).** Band entry plus channel term, one table for every corner (above).
