# 72 DTC fourth cut: memory of the previous code at ss and ff (attempts 1-3)

The target is memory_lsb <= 0.2 and inl_lsb <= 0.4 at tt, ss and ff (nominal devices). Each attempt is a
`signoff sim signoff/mango.toml dtc --corner C --samples 0 -j 1` run of the whole bench (about 9-10 minutes a
corner).

**Attempt 1** (commit 458f17d with the clock fixes of note 68). tt: inl 0.39, memory 0.27; ss: inl 0.51,
memory 0.46; ff: inl 0.74, dnl 1.02, memory 0.25. The ss and ff "memory" was the start-up drift of note 71,
not memory of codes.

**Attempt 2** (vbp at 200 uA, 16 warm-up conversions, memory measured as a REF code after 255 against after
0; the slaves' clock stop taken from the extra cell's dump line gdx instead of px). tt: inl 0.36, memory
0.075 (0.12 ps). ss: inl 0.46, memory 0.51 (a code after 255 is 0.52-0.82 ps slower than after 0); ff: inl
0.83, memory 0.74 (code 0 after 255 is 1.18 ps faster, code 85 0.68, code 170 0.28, code 255 0.12 slower:
linear in the code, so the previous code reaches the timing of the lines that switch at t2). Moving the
clock stop to gdx did not change the window error at tt (+0.68 ps at 2.39 GHz), so that was not its cause.
A scratch window deck at tt (/tmp/dtc, 2026-12-20) traced the +0.7 ps to the slaves: the slave's inner node
(between data and clock devices) is charged through the data device, in its subthreshold tail, from the
time the master's output rises; a bit's slave at t2 starts 0.66 ps later than at t1. Precharging that node
(PMOS from vdd, gated by ckb and by the bit's own line so that a fired slave is not recharged) made the
spread 1.5 ps at tt and stopped the slaves at ss (the precharge fought the clock edge); it was dropped.

**Attempt 3.** Three floating nodes traced by comparing every inner node at the start of a conversion
after 255 and after 0 (scratch decks /tmp/dtc/mem, 2026-12-20, codes 0 and 255 interleaved, 14 and 24 VCO
periods a conversion):
- the masters' clock c was low while idle (ck_vco still), so each master's inner nodes floated. c is now
  NAND(b1, arm): high while idle, every master's clock device holds its inner node at 0.
- the node between a master's q0 and E devices sat at -0.19 V after E fell at ff (no leakage at -40 C) and
  +0.03 V otherwise; the master's output then rose later, and the bits of t2 fired later. The two branch
  nodes are now held at 0 while idle (0.3u NMOS, gate azb). A static transmission-gate mux in front of a
  one-branch master also removed it (ff: 0.07 ps), but at ss, 2.49 GHz the mux's delay (0.5u gates) made the
  bits of t2 miss their edge (inl 68 LSB, window error +366 ps in `signoff sim ... --corner ss`), and wider
  gates with a stronger q0 made q0 too slow for M1; it was dropped.
- each slave's inner node kept a level set by when the last clear caught its master's output: now held at
  0 while idle (0.3u NMOS, gate azb).
Scratch memory (a code 0 after 255 against after 0, 14 periods): ff 0.001 ps, tt 0.03 ps; ss 0.50 ps. At
ss the rest is settling time: with 24 periods a conversion (as in the loop, N = 24) it was 0.003 ps before
these fixes, against 0.46 ps at 14. The cascode nodes (the sources' drains) recover in ~2 ns at ss; after a 255 the last decision came T
earlier, so the next conversion starts from a node that has rested T longer.

**Attempt 3, whole bench** (commit e3455ee: attempt 3 with the fb buffer of note 74's run, bench at NDIV = 24,
memory as a REF code after 255 against after 0 in adjacent conversions; `signoff sim signoff/mango.toml dtc
--corner C --samples 0 --out build/signoff/dtc-C-b4`, 2026-12-20): memory_lsb 0.023 at ss (987 s wall), 0.023
at tt (788 s), 0.047 at ff (711 s): the memory target (0.2) is met at every corner. The first attempt-3 run at
ss (build/signoff/dtc-ss-a3, two decks of 164 conversions at NDIV = 24) gave no figures: signoff stopped it
at its 20 minutes (note 73).
