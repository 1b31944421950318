# 100 - PFD first cut: the later pulse ended before it had risen; charge 1.7x Icp per ps near balance

**Seen.** Scratch deck /tmp/pump/q_tt_50_40_t20 (2026-12-20: bias + pfd + cp, vctrl held at 0.5 VDD, the deck's
10 fF on fb, up, upb, dn, dnb and vctrl; ref with 30 ps edges, fb with 40 ps edges; fb - ref stepped -300..+300 ps
by 25 ps, three cycles a step, the net charge into vctrl over the third; tt): least-squares slope over +-200 ps
511 uA against the static Icp of 296 uA (1.73x), zero charge at fb - ref = -72 ps; locally 2.7x between -25 and
+25 ps and 1.1x beyond +-100 ps. The same as note 25 found in the whole deck (2.1x, +60 fC a cycle at -10 ps).
The same pump driven by ideal up/dn pulses (200 ps on-time, 40 ps edges, up and upb crossing together;
/tmp/pump/qi_tt_50_40_t20): 313 uA (1.06x), zero at +4 ps. So the pfd, not the pump.

**Cause.** The pulses did not follow the phase. up - dn moved 136 ps for 100 ps of phase near balance, and the
pulse ends, which should be common, moved: the pulse that started first ended 24 ps after the other, whichever
it was (up ends at ref + 471 ps and dn at + 495 ps with fb 150 ps early; up at fb + 508, dn at fb + 483 with fb
150 ps late). The kit flop's QN (1x) drove the output NOR, the both-NOR and wire; the output NORs (1 um NMOS
against 40 fF of switch gate and wire) took 96-124 ps from bothd to the end of the pulse, and the later pulse
was still rising when bothd came (up rises 294 ps after ref, 118 ps after QN), so it ended early. The
both-NOR's series PMOS (qnu outside, qnd inside) added a delay that depended on which input came last.

**Fix.** blocks/pfd.sp second cut: input buffers (both flops see the same sharp clock whatever edge fb has),
each QN into one small inverter, the reset AND as an AOI with both stack orders in parallel, one end signal bn
for both output NANDs, and three-stage drivers (12u/6u last) to the switch gates; up and upb cross together
(note 101). Scratch after (/tmp/pump/q_tt_50_40_n3c, same deck): 310 uA (1.05x), zero at +1.7 ps, up - dn =
phase + 2 ps within 5 ps over +-200 ps. The bench now measures it (pump_gain_ratio, pump_offset_ps):
`signoff sim signoff/mango.toml pfdcp --corner tt|ss|ff` gives 1.036 / 0.982 / 1.057 and +6.4 / +12.5 / -1.7 ps.
The on-time grew (reset_ps 264 / 360 / 185 ps against 219 / 297 / 158), and ref_spur_dbc fell from
-67.8 / -68.9 / -69.3 to -94.6 / -96.7 / -88.9 dBc: up and dn now end together and cross their pairs together.
