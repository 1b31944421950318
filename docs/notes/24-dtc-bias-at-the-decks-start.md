# 24 - The DTC's first conversion in the whole deck took 36 ns: its bias started at vdd

**Seen.** Whole transistor deck at tt with benches/loop.py's sequence (DTC enabled at 2 ns, divider released
at 25 ns; scratch runs of 2026-12-20 for docs/notes/23, pump held off): no fb edge from the enable until
38.1 ns, the first fb 6.56 ns after the first div_rt edge, and the next conversions late by 1.37, 0.56, 0.27,
0.14, 0.07, 0.05 ns against the line through the later ones, about halving each divider cycle: some 100 ns
before the DTC's delay holds to a picosecond. Released at 8 ns instead, the divider's edges at 14.8, 24.6 and
34.4 ns got no conversion at all (one conversion ran from 2.1 to 38.1 ns), so the dsm, clocked by fb, saw
three edges fewer than the divider made. docs/notes/05 put this on the comparator and the cells' bias.

**Cause.** The bias node vbp: dtc_en low in the operating point pulls it to vdd (cells off). Enabled, it
slews down with the mirror's 80 uA into the 2.4 pF MIM and about 7 pF of cell gates: 1.19 V at 2.5 ns,
1.04 V at 12 ns, 0.87 V at 25 ns, 0.78 V at 38 ns, 0.72 V at 50 ns, against 0.648 V settled. Until then
the cells carry little current, the ramp does not reach the threshold, and the later conversions follow
vbp's tail.

**Fix (in the ten-cycle deck).** The DTC is enabled from t = 0, as in a chip where the sequencer has waited
its microsecond of bias settling before the loop runs; an .ic clears its arm latch, as en low would. vbp
starts at 0.648 V. Same deck, released at 25 ns (scratch, 90 ns): the six conversions after the release, the
first included, lie within 7 ps of one straight line in E (42 to 255; the DTC's own INL), so
benches/tencycle.py lays the first reference edge on the third divider edge, 28 ns after a release at 10 ns
(benches/loop.py waits 80 ns). benches/loop.py (the lead's) keeps dtc_en at 2 ns: the same change would
shorten its lock runs.

**Open.** While mmd_rst holds the divider, div_rt is held high (the retime latch is flushed to modout = 1),
so the DTC converts again and again, about every 2.45 ns at tt, and fb clocks the dsm and whatever counts
fb edges at about 400 MHz for the whole reset; its last conversion ends up to 2.5 ns after the release.
benches/tencycle.py releases the dsm's reset 5 ns after mmd_rst for that. A chain whose reset state holds
modout low (cell 4's modin driven by NOT rst instead of vdd) would keep div_rt low and the DTC idle through
every restart; it moves the first edge after a release, which the band search's race counts, so it waits
for the logic part's word.
