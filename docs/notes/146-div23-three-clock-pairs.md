# 146 - div23 with three clock pairs (L1 with L2, L3, L4): the chain counts right at ff 125 C 1.14 V

**Seen.** 2026-12-21, blocks/div23.sp of this change (note 145's split with L1 and L2 back on one pair),
benches/mmd.py with note 143's `.ic`. First in scratch (the PWL decks at the crossing, /tmp/divider/pwl_r4_b, 5.8
min): moduli 16, switched right, restart spread 1.23 ps; the hold held its state (probe of the restart deck: in
the hold, cells 2-4 at Q1 -0.54 to -0.56, Q2 +0.62 to +0.67, Q3 +0.37 to +0.54 V, tail node 0.21-0.30 V). Then
`signoff sim signoff/mango.toml mmd --corner C --samples 0 --out build/signoff/divider-mmd-C`, and at the crossing
`--corner ff --at temp=125 --at vdd=1.14 --out build/signoff/divider-mmd-ffhot`:

| corner | moduli_ok | switched_ok | carry_latency_cycles | restart_skew_ps | reset_div_rt_v | power_mw | edge 0 / edge 1 after release | bench wall |
|---|---|---|---|---|---|---|---|---|
| tt, 2.44 GHz | 16 | 1 | 2 | 1.15 (was 3.22) | 0.000 | 14.58 (was 14.65) | 0.446-0.448 T / 24.481-24.483 T (was 0.447-0.455 / 24.514-24.520) | 13.4 min |
| ss, 2.49 GHz | 16 | 1 | 2 | 1.88 (was 6.32) | 0.000 | 12.64 (was 12.73) | 0.523-0.524 T / 24.547-24.552 T (was 0.524-0.528 / 24.598-24.613) | 15.1 min |
| ff, 2.39 GHz (run with `--at temp=-40 --at vdd=1.26`, the corner's own values) | 16 | 1 | 2 | 0.88 (was 2.47) | 0.000 | 16.30 (was 16.37) | 0.383-0.384 T / 24.424-24.426 T (was 0.386-0.392 / 24.450-24.455) | 12.9 min |
| ff 125 C 1.14 V, 2.39 GHz | 16 | 1 | 2 | 1.23 | 0.000 | 14.11 | 0.376-0.377 T / 24.396-24.399 T | 13.7 min |

("was": note 27's table, the first cut without the `.ic`. Bench wall times with the machine shared by five
workers; the same bench took 4.0-5.5 min in note 27.) At the crossing before the change the bench gave no figure
(note 143: no latency fits; periods 16 and 47 for p 7/8).

**Cause** (note 144). A shared clock node joins the latches of one cell through devices whose gates are high
in the phase that is off; at ff 125 C these paths carried tens of uA and cell 4's L3 lost its held 1. With
every latch on its own pair (note 145) the reset, which pulls on to about 0.1 V, dragged L2's node and the tail
down and the hold lost cells 3-4's states.

**Fix.** blocks/div23.sp: three clock pairs from the one tail: XMCA/XMCB for L1 and L2 (24 um, two of a phase's
four branches), XMCA3/XMCB3 for L3 and XMCA4/XMCB4 for L4 (12 um each, one branch): the old pair's 48 um and
current density, so the tail node and the load on the previous cell's outputs are unchanged; four devices and
four 1 fF wire estimates more a cell (53 instances). L3, whose hold failed, and L4 meet no other latch on their
clock nodes. L1 and L2 still share one: the node that the reset drags keeps L1's sample devices feeding it, which
keeps the tail node at 0.2-0.3 V in the hold, as in the first cut. Current and swing unchanged.
Delays at tt (characterise.divider_delays, scratch driver /tmp/divider/divdelay.py: tt, 2441.7 MHz, 0.4 V a side,
N 24, bias block; cells before and after this change): div_delay_s 305.65 -> 290.78 ps (-14.9 ps, -4.9 %),
div_rt's width (the retime pulse) 402.52 -> 418.35 ps (+15.8 ps), ck_vco's delay 305.73 -> 306.88 ps, div_rt's
20-80 % rise 45.2 -> 43.9 ps, fall 41.0 -> 40.8 ps. div_rt now rises 16 ps before ck_vco where the two were
equal: cell 1's modout, no longer sharing its node, reaches the retime latch with more swing, which switches
sooner after the same clock edge (reasoned from the figures, not probed). At ss the bench's edge 1 came 0.05 T
(20 ps) earlier in the same way.

**Open.** L1 and L2 still share a node: in phase b with Q2 = 0 a path joins L1's held high side (through y1)
to op; it passed at every corner run here, and was not probed. The crossings (c) ff with wcs passives and the
clock at 2.49 GHz on hot ff devices were not run. The committed characterisations (tests/cases/tt, ss) name
the old div23.sp (blocks.sha256) and hold its div_delay_s: they need a new run. The row mmd_moduli_ff_hot
(signoff/mango.toml) makes every run of the mmd bench at ff a second run at the crossing, started beside the
first (`signoff sim ... mmd --corner ff` ran four ngspice at once): about 24 CPU-minutes more in CI (cpu_min 23.74
at the crossing here), for docs/ci-cost.md.
