# 27 - div_rt stood high while mmd_rst held the chain, and the DTC converted every 2.45 ns

**Seen.** docs/notes/24 (whole transistor deck, tt): while mmd_rst held the divider the DTC converted about every
2.45 ns, so fb clocked the dsm and the fb-domain logic at about 400 MHz through every restart (each race's hold
and Align's), its last conversion up to 2.5 ns after the release. The mmd bench's restart run with the cells of
commit 90fb30c (scratch, /tmp/restart/scratch_restart.py, tt): div_rt at 1.202 V from 1 ns after each assertion
to the release, in all five holds.

**Cause.** The chain's reset holds a cycle's end (docs/notes/20, 26): every modout high, cell 1's too. The retime
latch, transparent in each phase b, passed that 1, and the DTC restarts a conversion whenever div_rt is high
after the last one ends. blocks/retime.sp had no reset ("flushed to 1 within one VCO period").

**Fix.** blocks/retime.sp: a 4 um NMOS (gate rst) pulls qp to about 0.3 V against its 500 ohm load while mmd_rst
is high; with qn at vdd - 0.4 V in phase b (vdd in phase a) the latch reads 0 and div_rt stays low. Released with
the chain, the latch passes cell 1's standing modout in the first phase b, the one in which cell 1 starts to
count: the release is an ordinary edge, edge 0 (note 26), and the logic counts from its fb edge (docs/notes/120).
Cell 4's modin driven by NOT rst (note 24's idea) was not taken: it holds every modout low, and the release must
then raise four modouts in a ripple from cell 4 to cell 1 inside one phase a (about 200 ps at 2.49 GHz) before
cell 1 starts, or the boundary is lost and cycle 1 runs 16 T long.
The mmd bench after the fix (its restart run: p changed in every hold and after each edge 0, five restarts from
chain states, release 0.25 T after a rising crossing):

| corner | moduli_ok | switched_ok | carry_latency_cycles | restart_skew_ps | edge 0 after release | edge 1 after release (p 8) | reset_div_rt_v | power_mw |
|---|---|---|---|---|---|---|---|---|
| tt, 2.44 GHz | 16 | 1 | 2 | 3.22 | 0.447-0.455 T | 24.514-24.520 T | 0.000 | 14.65 |
| ss, 2.49 GHz | 16 | 1 | 2 | 6.32 | 0.524-0.528 T | 24.598-24.613 T | 0.000 | 12.73 |
| ff, 2.39 GHz | 16 | 1 | 2 | 2.47 | 0.386-0.392 T | 24.450-24.455 T | 0.000 | 16.37 |

(`signoff sim signoff/mango.toml mmd --corner tt`, ss, ff, this commit; 5.3, 4.0 and 5.5 min. restart_skew_ps
is now the largest spread over the restarts of edges 0, 1 and 2 against their counts; the power-up restart is
the odd one out at ss. Before the fix, same rows: 2.50, 3.55 and 1.52 ps, 14.63 mW at tt, with p held at 8.)
Cycle 1 is edge 1 less edge 0: 24.06-24.09 T, the 0.06-0.09 T being edge 0's div_rt coming that much earlier in its
phase b than an ordinary edge's (cell 1's modout has stood high for the whole hold). The model (model/src/mmd.hpp)
takes edge 0 at the crossing before the release and edge 1 16 + p crossings after it, div_rt div_delay_s after
each: 0.50 T and 24.50 T at tt for this release, so mmd_restart_cycles stays 0.
