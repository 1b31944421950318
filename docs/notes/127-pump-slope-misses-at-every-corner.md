# 127 - cp_pulse_slope misses at every corner: the window's ends and the pfd's gain (open)

**Seen.** `signoff sim signoff/mango.toml pfdcp --corner C --samples 0 --out build/signoff/pump-pfdcp-C`
(2026-12-21, blocks as committed in 47bdc2c, the slope decks of note 125), each side's slope over icp_ua:

| corner | icp_ua | up/dn 0.25 VDD | up/dn 0.5 VDD | up/dn 0.75 VDD | pump_slope_error_pct |
|---|---|---|---|---|---|
| tt | 296.2 | 0.9811 / 1.028 | 1.019 / 1.019 | 0.9663 / 0.9349 | 6.507 |
| ss | 249.9 | 0.9957 / 1.067 | 1.063 / 1.062 | 0.9976 / 0.987 | 6.653 |
| ff | 356.0 | 0.966 / 0.9908 | 1.005 / 0.992 | 0.935 / 0.8848 | 11.52 |

Each slope against its own side's DC current at that vctrl (i_up_lo .. i_dn_hi of the same runs):
tt 0.976 / 1.013, 1.019 / 1.020, 1.006 / 0.970; ss 0.991 / 1.055, 1.062 / 1.062, 1.031 / 1.010;
ff 0.958 / 0.992, 1.005 / 0.992, 0.985 / 0.935.

**Cause.** Three parts add up:
1. The DC current falls over the window: the up current at 0.75 VDD is 0.960 (tt), 0.968 (ss), 0.949 (ff) of
   icp_ua, and the servo brings the sink down with it (cp_match reads up against down, 0.88-0.92 %, not against
   Icp). The row holds each side to Icp, so this alone takes 3-5 % at the top of the window.
2. The pump's memory on dmy (notes 125, 126): the side whose switch is in triode at a window end, the up side
   at 0.25 VDD and the down side at 0.75 VDD, reads 4-7 % below the middle's ratio (against its own DC).
3. The pfd's gain: up - dn moves 1.025 (tt) to 1.035 (ss) ps a ps of phase, so the middle reads 1.005-1.063.
The worst figure is 2 + 1 at tt and ff (the down side at 0.75 VDD) and 3 at ss.

**Fix (open).** Not cut: two scratch attempts on part 2 (note 126) did not bring the figure in and moved the ss
reading up. What is needed, part by part: a flatter up source over the window (output resistance of PU and its
switch at 0.75 VDD), a dmy that holds within the pulse (or cascoded sources whose drains do not follow the
switch's far side), and the pfd's up - dn within 1 % of the phase at ss; then cp_match, ref_spur, the hold taps
and pump_gain_ratio rerun at the three corners.
