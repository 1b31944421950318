# 143 - The mmd bench's transient operating point failed at ff 125 C 1.14 V: taken from the reset state

**Seen.** 2026-12-21, main at 422758d. `signoff sim signoff/mango.toml mmd --corner ff --at temp=125 --at vdd=1.14
--samples 0 --out build/signoff/divider-mmd-ffhot-before`: "ngspice dsm23_late: exit 1; Error: Transient op
failed, timestep too small" after dynamic gmin, true gmin and source stepping had each failed (as note 112). No
figure, no row judged.

**Cause.** Newton from zero with the clock balanced. Every deck starts the tank's sine at its common mode, so at
t = 0 ckp = ckn and each of the 16 latches has its sample and hold pairs half on at once: a circuit with many
solutions, which ngspice's stepping did not find at the corner with the lowest thresholds. Note 112 found that
a `.nodeset` of ib and the tail was not enough inside `.tran`.

**Fix.** benches/mmd.py (`reset_ic`): every deck carries `.ic` of the chain's reset state, the state that
mmd_rst (high from t = 0 in every deck) holds: in each cell Q2 = 1 (op high, on low), Q3 = modout = 1, Q1 = Q4 = 0,
and the retime latch at 0; high = vdd, low = vdd - 0.5 V. Without `uic`, ngspice holds those nodes while it
solves the transient's operating point and lets them go at t = 0; the reset then holds the same state by itself.
The capture latches are left free (the reset forces them to p). Scratch check (/tmp/divider/op, the failed
dsm23_late deck with the `.ic` lines, 6 ns): the operating point converged at once (7.6 s). The same bench with
the `.ic` (`--out build/signoff/divider-mmd-ffhot-ic0`, 12.0 min with the machine shared) ran all eight decks at
the crossing and stopped on the chain, not the solver: "carry latency: no latency fits every dsm run" (periods
16.07 47.02 15.99 47.01 ... for p 7/8; switched 16.06 17.01 19.00 19.00 17.00 23.00 72.00 ... for p 9 7 9 7 8 8 9).
The clock is also keyed by SIGNOFF_PROCESS (the devices' corner) rather than the corner's name, so a corner of
signoff/crossings.toml (ff_hot_lv, ff_pwcs, ...) runs instead of stopping on `KeyError`; tt, ss and ff are
unchanged. The spec corners were run with the `.ic` only together with note 146's cell (its table: every
figure as before or better; the `.ic` alone was not run there).
