# 126 - Pump slope in pulses at ss: 6-7 % above Icp, and the pump's memory on dmy (open)

**Seen.** `signoff sim signoff/mango.toml pfdcp --corner ss --samples 0 --out build/signoff/pump-pfdcp-ss`
(2026-12-21, blocks/cp.sp and blocks/pfd.sp as committed in 47bdc2c, the slope decks of note 125):
pump_slope_up/dn 0.9957 / 1.067 at 0.25 VDD, 1.063 / 1.062 at 0.5 VDD, 0.9976 / 0.987 at 0.75 VDD against
icp_ua 249.9 uA: pump_slope_error_pct 6.653, over the row's 5 %. The sides do not fall short: they read high,
and each window end loses 6-7 % on one side (the up side at 0.25 VDD, the down side at 0.75 VDD) against the
middle. The same deck at ss, 0.25 VDD, on a scratch cp with dmy driven by an ideal follower of vctrl
(/tmp/pump/h/ss25_edmy_alt): 264.7 / 268.2 uA, 1.059 / 1.073 of Icp, the same in any step order (note 125).

**Cause.** Two parts.
1. The pump's memory on dmy (note 125). A phase error leaves one source on dmy alone for the error's length, so
   dmy moves by Icp x error / CD (12.5 mV for 150 ps at ss) inside the cycle. The switch that sits in triode
   carries that offset on its source's drain node and shares it with vctrl when the late pulse starts: the
   sink's nd at low vctrl (at ss, 0.25 VDD: nd 37 mV under vctrl, while the up switch is saturated with pu at
   0.763 V, 478 mV above), the up source's pu at high vctrl. At 0.5 VDD the switches carry 125 mV (sink) and
   222 mV (up) and neither side reads low. That is the 6-7 % dip at the window's ends. Between cycles dmy returns through the buffer in 14-20 ns, so a
   held error (the loop's transient) loses more: 0.93 / 0.97 of Icp at ss, 0.25 VDD, three cycles a step.
2. Without the memory the pump with its pfd gives 1.06-1.07 x Icp at ss. up - dn moves 1.033-1.036 ps a ps of
   phase there (0..+-150 ps, the widths on the bench's stderr; 1.025 at tt), the DC current at 0.25 VDD is
   0.5-1 % above icp_ua, and the least-squares line over 0..150 ps adds the rest. So the pfd's gain at ss is
   about half of the excess, and it is in blocks/pfd.sp, not in the pump.

**Tried (scratch, at ss, 0.25 VDD; not applied to blocks/cp.sp).**
- Attempt 1: the buffer and its servo copies four times wider (M1, M2 m=4, MTL m=8, M3, M4, MC m=16, MS m=4:
  40 uA of tail, the servo's ratios kept): alternating 248.4 / 271.1 uA, outward held 253.1 / 279.1 uA
  (/tmp/pump/h/ss25_n4_*). The within-cycle step on dmy does not depend on the buffer, so the up side stays low.
- Attempt 2: as 1 with CD four times larger (12 pF, 90 x 90 um): alternating 260.2 / 277.1 uA, held
  251.5 / 263.1 uA (/tmp/pump/h/ss25_n4c4_*): the memory is about a third of what it was, but the alternating
  reading's worst side goes from 1.067 to 1.109 x Icp, because the memory had been hiding part of the excess of
  part 2. The row's figure would be worse, and cp_match was not rerun on it, so neither cut is in the block.

**Next.** Both parts together: the pfd's up - dn to within 1 % of the phase at ss (part 2), then a dmy drive
that answers within the pulse (part 1; a larger CD with a faster buffer, or cascodes so that no source's drain
follows its switch's far side), with cp_match, ref_spur and the hold taps rerun at the three corners.
