# 112 - The divider chain miscounts with ff devices at 125 C 1.14 V and with wcs passives; its bench gives no figure there

**Seen.** 2026-12-20, main's blocks (2278265).
- `signoff sim signoff/mango.toml mmd --corner ff --at temp=125 --at vdd=1.14 --samples 0 --out
  build/signoff/x-mmd-ff-125-1v14`, and the same bench at ff devices with wcs passives (1.26 V, -40 C;
  /tmp/xcorner/mango-xp.toml, docs/corners.md): "ngspice dsm23_late: exit 1; Error: Transient op failed,
  timestep too small", every node NaN from ib on. No figure, no row judged.
- Scratch, (b): the bench's own PWL decks (switched, low, high, restart; the four dsm decks left out, the
  periods checked at L = 2; /tmp/xcorner/root/benches/mmd_pwl.py) on that run's header and cells: the chain
  counts wrong. Moduli right only for N 19-23 (5 of 16): N 16 -> 24.05, 18 -> 11.01, 24 -> 32.01, 25-31 -> 17-22
  VCO periods; the switched run's periods 16.05 17.01 19.01 19.00 17.01 23.00 72.00 ... for p 9 7 9 7 8 8 9 ...;
  each restart's first cycle 16.05-16.29 for 24. The same script at the ff corner (1.26 V, -40 C, bcs): moduli 16,
  switched 1, restart spread 2.47 ps, as the signoff run of branch restart.
- Scratch, (c): the same script with ib from the bias block (i_cml, as in the loop) in place of the ideal 50 uA
  (mmd_pwl_bias.py): moduli 13 (N 29-31 count 21-23), restart spread 15.9 ns (first cycles after a release 16.07
  or 23.00 for 24), the switched run right after its first period (16.07 for 25).
- Scratch cross-checks (mmd_pwl with the nodeset above): ff devices at 27 C, 1.14 V, bcs: moduli 16, switched 1,
  restart spread 2.80 ps (right); ff at 125 C, 1.26 V, and (c) with the ideal reference: the operating point
  failed in the low deck, no figure.
- Probe (/tmp/xcorner/probe: the (b) restart deck with cell 4's nodes written): after the first release the
  captured p3 is right (plp - pln = +0.42 V, holding, p3 = 1), yet that cycle counts 16.05 for 24; cell 4's
  modout and Q4 swing 0.4-0.5 V differential and settle slowly in each phase (modout falls from 0.43 to 0.20 V
  over a 1.3 ns sampling phase at 5.9-7.1 ns).

**Cause.** Two, one of the bench and one of the chain.
- The bench: the transient's operating point, from zero, fails at these crossings (gmin stepping and source
  stepping both fail). The divider path's own `op` converges at (b) without the dsm and its bridges, and with
  them after `.nodeset v(ib)=0.52 v(xb.tail)=0.41`; in the transient's operating point the same nodeset was not
  enough (scratch mmd.py with it: the same failure), nor in the PWL decks at (c) (low and switched). A convergence
  failure, not a circuit's: it says nothing of the chain.
- The chain: where the decks do run, the moduli that need p3 (and at (b) some others) come out wrong, and the
  first cycle after a release does not count the p that the reset forced into the capture latches (note 26).
  At (b) cell 4's captured p3 is right in that cycle and its 8 periods are still not swallowed. The probe at
  27 C against 125 C (the same (b) deck, /tmp/xcorner/probe/x27.sp, x125.sp) shows where: in the first phase b
  after the release, cell 4's L3 must hold modout = 1 while L4 samples it; at 27 C it holds (+0.23 to +0.27 V
  through 4.3-5.5 ns), at 125 C it decays and flips (+0.17, +0.08, -0.10, -0.36 V), so L4 samples 0 and the
  cycle is not lengthened. In that phase L3's sample input (modin & Q2) is 0, and the side that samples it hangs
  on xa, whose clock device XMCA should be off: its gate sits at the clock's low level, 0.74 V, its source (the
  tail) at 0.44-0.46 V, Vgs 0.28-0.30 V at both temperatures. That it conducts at ff 125 C (lowest Vth) and not
  at 27 C is the likely cause, note 21's failure from the other side; its current was not probed.

**Fix (proposed to the lead, who owns div23.sp, mmd.sp and benches/mmd.py; not edited here).**
- Bench: a reset state for the operating point that does not depend on Newton from zero: `.ic` of the chain's
  reset state (every cell's Q2 = 1, modout high, capture latches at p) with the transient's operating point
  taken from it, or `.options` that ngspice's manual gives for hard operating points (gminsteps, srcsteps)
  tried per deck; and F_VCO keyed by SIGNOFF_PROCESS (the device corner), not the corner's name, with 2.49 GHz
  also run on ff devices when hot (at 125 C the fast devices are not the fastest).
- Chain: cell 4's clock device must be off by a margin at ff 125 C: a larger clock swing into cell 4 (X3's
  sw, now 0.5 V, towards 0.6 V, if cell 3's own stacks keep their headroom at ss) or a higher tail node in cell 4
  (a wider clock pair there, which note 21 found helps at ss too). Not simulated here; first confirm with the
  clock device's current in the probe deck.
- Either way the chain then needs the mmd bench at (b), (c) and the spec's corners, and the crossings kept as
  rows (docs/corners.md).
