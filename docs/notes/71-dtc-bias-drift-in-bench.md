# 71 DTC fourth cut: the delay drifted through a bench deck while the source gates settled

**Seen.** `signoff sim signoff/mango.toml dtc --corner ss --samples 0 -j 1` (block of commit 458f17d with the
fixes of note 68; 8 min 40 s): memory_lsb = 0.46, made of the REF codes' change between the start and the
end of each deck (0.74 ps), the same to 1 fs in both decks although their codes differ; ff gave 0.41 ps.
A scratch deck of 60 conversions of code 0 at ss (/tmp/dtc/drift, 2026-12-20, 3 min 35 s) showed the delay
falling 0.6 ps from conversion 3 to 54 while vbp fell 64 uV and the sources' drains rose 0.07 mV.

**Cause.** Not memory of codes: a start-up transient. In operation the sources' drains (the cascode nodes)
sit ~1.4 mV away from their rest level (they do not fully recover between conversions), which changes the
gate charge of the 256 sources; that charge comes through the vbp diode, 20 uA and ~7 kOhm against ~40 pF,
a time constant near 300 ns, while a deck lasts ~0.9 us. A 0.05 % current change moves a 2.6 ns delay by
0.7 ps. The bench also counted this drift as memory.

**Fix.** vbp from 100 source units at 200 uA (1:10 NMOS mirror from iref): ~0.8 kOhm, ~45 ns, +0.24 mW.
Bench: 16 warm-up conversions; memory_lsb is now what the brief asks, a REF code converted right after 255
against right after 0 (plus the decks' disagreement after alignment); the drift is printed apart.
