# Corner crossings: the blocks' shortest benches where device, supply, temperature and passive corners cross

Runs of 2026-12-20 on branch xcorner at main's 2278265, outside CI, on the schematics (no block is drawn
yet). The specification's corners pair slow devices with slow passives at the hot end and fast with fast at
the cold end (tt 1.2 V 27 C; ss 1.14 V 125 C, res/cap/hbt wcs; ff 1.26 V -40 C, bcs). Its envelope
(1.2 V +-5 %, -40 to 125 C) also allows the crossings asked for here:

| | devices | supply | temperature | passives (res, cap, hbt) |
|---|---|---|---|---|
| (a) | ss | 1.14 V | -40 C | wcs (the ss corner's) |
| (b) | ff | 1.14 V | 125 C | bcs (the ff corner's) |
| (c) | ff | 1.26 V | -40 C | **wcs** |
| (d) | ss | 1.14 V | 125 C | **bcs** |
| (e) | ss | 1.14 V | -40 C | bcs: (a) and (d) together, added where (d) left the vco 0.7 MHz |
| (f) | ff | 1.26 V | 125 C | wcs: (c) at the hot end, added where (c) left the vco 1.4 MHz |

Benches: vco (vco, coil, cmlbuf), mmd (cmlbuf, div23, retime, cml2cmos; bias in its cell list, its ib an ideal
50 uA), pfdcp (pfd, cp, lf, bias, vco, coil). **pfdcp ran on main's current pfd.sp and cp.sp, which branch pump is
redesigning.** The dtc bench was not run (the lead runs it later). No model, loop or dtc row was run at a
crossing.

## How each crossing is run

(a) and (b) are the project's corners with `--at`, which sets vdd, temp and .params:

    signoff sim signoff/mango.toml BENCH --corner ss --at temp=-40 --samples 0 --out build/signoff/x-BENCH-ss-m40
    signoff sim signoff/mango.toml BENCH --corner ff --at temp=125 --at vdd=1.14 --samples 0 --out build/signoff/x-BENCH-ff-125-1v14

(c) and (d) cannot be said with `--at`: `--at res=wcs` (cap, hbt alike) becomes a `.param res=wcs` line in
the header while the model sections stay the corner's own (`signoff sim signoff/mango.toml pfdcp --corner ff
--at res=wcs --at cap=wcs --at hbt=wcs` wrote `.lib cornerRES.lib res_bcs` and `.param res=wcs`, and ngspice
stopped: "Formula() error"). A row's `at = {...}` is the same mechanism (every combination at each corner), so it
cannot either. **tool: signoff has no way to cross a corner's passives with another's devices short of a
[[corner]] of its own.** What stands in: a scratch configuration (not committed; signoff/* is not edited)
that includes the project's and adds two corners:

    # /tmp/xcorner/mango-x.toml
    include = "signoff/mango.toml"
    [[corner]]
    name = "ff_pwcs"
    process = "ff"
    vdd = 1.26
    temp = -40
    res = "wcs"
    cap = "wcs"
    hbt = "wcs"
    [[corner]]
    name = "ss_pbcs"
    process = "ss"
    vdd = 1.14
    temp = 125
    res = "bcs"
    cap = "bcs"
    hbt = "bcs"

    signoff sim /tmp/xcorner/mango-x.toml BENCH --corner ff_pwcs --samples 0 --out build/signoff/x-BENCH-ff-pwcs
    signoff sim /tmp/xcorner/mango-x.toml BENCH --corner ss_pbcs --samples 0 --out build/signoff/x-BENCH-ss-pbcs

benches/mmd.py picks its clock by the corner's name (`F_VCO[corner]`, tt/ss/ff only) and stops on any other
(`KeyError: 'ff_pwcs'`). For it, a second scratch configuration, /tmp/xcorner/mango-xp.toml, declares the same
two crossings under the device corner's names ("ss" = ss devices with bcs passives at 1.14 V 125 C, "ff" = ff
devices with wcs passives at 1.26 V -40 C), with [library] and the three [[bench]] entries copied from
signoff/mango.toml and no row:

    signoff sim -j 1 /tmp/xcorner/mango-xp.toml mmd --corner ff --samples 0 --out build/signoff/x-mmd-ff-pwcs
    signoff sim -j 1 /tmp/xcorner/mango-xp.toml mmd --corner ss --samples 0 --out build/signoff/x-mmd-ss-pbcs

(e) and (f) are swept on the scratch corners:

    signoff sim -j 1 /tmp/xcorner/mango-x.toml vco --corner ss_pbcs --at temp=-40 --at vdd=1.14,1.26 --samples 0 --out build/signoff/x-vco-ss-pbcs-m40
    signoff sim -j 1 /tmp/xcorner/mango-x.toml vco --corner ff_pwcs --at temp=125 --at vdd=1.14,1.26 --samples 0 --out build/signoff/x-vco-ff-pwcs-125

"Scratch" below means a copy of a bench script in /tmp/xcorner/root/benches with the change named, run by hand
with the SIGNOFF_* variables pointing at the header and cells that signoff wrote for that crossing.

## vco and the band search's window (rows band_bottom, band_top, band_overlap; search_bottom, search_top, search_overlap)

The six crossings are corners of signoff/crossed.toml: signoff/crossings.toml runs any bench at them outside CI,
and signoff/window.toml runs the window bench (benches/window.py: the 16 bands at the pump's hold 1 and hold 3
taps, where the search's window test reads them) at them and at tt, ss and ff in CI. On the first oscillator
the window test missed the channel plan's ends at (c)-(f) (band 0 at tap 1 up to 9.4 MHz above 2390, band 15 at
tap 3 up to 13.0 MHz below 2490), while the band rows, read over 0.25-0.75 VDD, missed only at (e) and (f);
the bank was widened and re-centred (docs/notes/110, 158). Runs of 2026-12-23 on the mended oscillator, outside
CI: `signoff sim signoff/window.toml window --corner C --samples 0 --out /tmp/m1/window-C` and `signoff sim
signoff/crossings.toml vco --corner C --samples 0 --out /tmp/m1/vco-C`; margins in MHz (rows: at least 4 at each
end, at least 8 between bands, the race's resolution, docs/notes/158):

| corner | window: bottom / top margin, least overlap | f_bottom / f_top GHz (0.25 / 0.75 VDD) | overlap MHz | Kvco MHz/V | start-up gm ratio | core mW |
|---|---|---|---|---|---|---|
| tt | 120.6 / 111.1, 16.4 | 2.2664 / 2.6089 | 26.09 | 76.0-92.7 | 4.149 | 7.96 |
| ss | 178.7 / 60.8, 13.9 | 2.2086 / 2.5583 | 23.24 | 77.6-94.5 | 3.139 | 6.52 |
| ff | 61.7 / 159.2, 19.3 | 2.3248 / 2.6570 | 29.07 | 73.4-90.5 | 5.333 | 9.57 |
| (a) ss -40 C | 171.3 / 69.8, 13.2 | 2.2154 / 2.5671 | 22.72 | 74.4-89.3 | 3.686 | 6.39 |
| (b) ff 125 C 1.14 V | 58.0 / 162.3, 18.3 | 2.3288 / 2.6598 | 27.93 | 82.2-101.6 | 4.164 | 7.77 |
| (c) ff, wcs | 215.1 / 16.4, 17.8 | 2.1723 / 2.5132 | 26.35 | 74.6-90.0 | 4.224 | 8.57 |
| (d) ss, bcs | 18.1 / 211.4, 15.4 | 2.3688 / 2.7100 | 25.97 | 78.5-96.4 | 3.977 | 7.31 |
| (e) ss, bcs, -40 C | 11.3 / 219.4, 14.8 | 2.3756 / 2.7179 | 25.11 | 74.3-90.9 | 4.664 | 7.18 |
| (f) ff, wcs, 125 C | 219.9 / 8.7, 16.6 | 2.1683 / 2.5055 | 23.96 | 71.5-90.4 | 3.598 | 8.64 |

Every row holds at every corner and crossing run. The oscillator starts at every one (the least ratio, 3.14, at
ss). Not run: (e) at 1.26 V and (f) at 1.14 V, which note 110 found milder than the supplies above.

## mmd (rows mmd_moduli 16, mmd_switched 1, mmd_carry_latency 2, mmd_restart at most 250 ps)

| crossing | clock | moduli_ok | switched_ok | carry_latency | restart_skew ps | reset div_rt V | path mW | ck_vco duty | rows |
|---|---|---|---|---|---|---|---|---|---|
| spec ff (branch restart's `signoff sim signoff/mango.toml mmd --corner ff`, merged in 98b568a) | 2.39 GHz | 16 | 1 | 2 | 2.47 | 0.000 | 16.37 | 49.7 % | met |
| (a) ss -40 C | 2.49 GHz | 16 | 1 | 2 | 4.72 | 0.000 | 12.67 | 51.4 % | met |
| (b) ff 125 C 1.14 V | 2.39 GHz | signoff: none; scratch: **5** | scratch: **0** | not measured | scratch: none (a restart counted 16.05 for 24) | - | - | - | **the chain miscounts** (note 112) |
| (b) mended (2026-12-21: three clock pairs a cell, the bench's `.ic`; notes 143-146) | 2.39 GHz | 16 | 1 | 2 | 1.23 | 0.000 | 14.11 | 51.2 % | met; own row mmd_moduli_ff_hot |
| (c) ff, wcs | 2.39 GHz | signoff: none; scratch (ib from bias): **13** | scratch: 1 (first period 16.07 for 25 unchecked) | not measured | scratch: **15862** | 0.000 | 15.83 | 49.3 % | **the chain miscounts** (note 112) |
| (d) ss, bcs | 2.49 GHz | 16 | 1 | 2 | 4.75 | 0.001 | 12.96 | 52.9 % | met |

Commands: (a), (b) as above with BENCH = mmd; (c), (d) with /tmp/xcorner/mango-xp.toml. At (b) and (c) signoff's
run gave no figure: the transient's operating point failed ("Transient op failed, timestep too small", every node
NaN from ib on) in the four dsm decks, which run first; the divider path's own `op` (scratch, the dsm and its
bridges left out, p from sources) converges at (b). "Scratch" at (b): benches/mmd.py with the dsm decks left out
(the PWL decks switched, low, high and restart as the bench writes them; periods checked at L = 2), on the
header and cells of the (b) run; the same script at the ff corner (1.26 V, -40 C, bcs) gave moduli 16,
switched 1, restart 2.47 ps, so the script is sound. At (b) the periods were 16.05 17.01 19.01 19.00 17.01
23.00 72.00 ... for p 9 7 9 7 8 8 9 ...: bits 3 and 2 are lost or counted in the wrong cycle. A copy with ib
from the bias block in place of the ideal 50 uA (as in the loop) stopped on the same operating-point failure,
in its low deck. The switched run checks p changed at the latest time the loop changes it; the dsm runs' L was
not measured at (b) or (c).
At (c) the PWL decks with the ideal 50 uA failed their operating point too (switched; low with the nodeset);
the copy with ib from the bias block ran: N 29-31 count 21-23, and the first cycle after a release counts 16.07
or 23.00 for 24. Cross-checks (scratch, the nodeset copy): ff devices at 27 C 1.14 V bcs counted right (moduli
16, switched 1, restart 2.80 ps), so at 1.14 V it is the heat that breaks the chain at ff; ff at 125 C 1.26 V
gave no figure (operating point). A probe of cell 4 at (b) against the same deck at 27 C: the captured p3 is right after the release, but
cell 4's L3 loses its held 1 during phase b at 125 C, so L4 samples 0 and the cycle is not lengthened; the likely
cause is L3's clock device, meant to be off, conducting at ff 125 C (note 112). The (c) failure was not probed.

## pfdcp (rows ref_spur at most -45 dBc, cp_match at most 2 %; hold taps 0.3 / 0.5 / 0.7 / 0.62 VDD)

| crossing | cp_mismatch % | ref_spur dBc | Kvco MHz/V | Icp uA (code 5) | Icp*R1 V | reset up / dn ps | hold taps, x VDD | rows |
|---|---|---|---|---|---|---|---|---|
| spec tt / ff (runs named below) | 0.88 / 0.90 | -67.7 / -69.3 | 82.3 / 78.9 | 296 / 356 | 2.351 / 2.521 | 219 / 238; 158 / 170 | 0.31 0.49 0.69 0.62 | met |
| (a) ss -40 C | **47.85** | -69.81 | 79.37 | 239.1 | 2.067 | 287.6 / 306.9 | 0.308 0.490 0.688 0.618 | **cp_match missed** |
| (b) ff 125 C 1.14 V | **4.95** | -69.68 | 87.91 | 320.3 | 2.335 | 198.6 / 215.1 | 0.324 0.497 0.694 0.623 | **cp_match missed** |
| (c) ff, wcs | bench stopped (note 113); scratch: **2.53** | scratch: -74.37 | 79.96 | 293.6 | 2.539 | 171.6 / 181.5 | 0.314 0.497 0.695 0.627 | **not measured by signoff; cp_match missed in scratch** |
| (d) ss, bcs | 1.31 | -63.80 | 84.48 | 301.9 | 2.201 | 279.5 / 307.6 | 0.314 0.489 0.686 0.612 | met |

Commands: (a)-(d) as above with BENCH = pfdcp; (c) scratch: benches/pfdcp.py with `BIAS_NODESET` added to
cp_deck, on the header and cells of the (c) signoff run. Spec-corner figures: tt from `signoff sim
signoff/mango.toml pfdcp --corner tt` in /work/main/build/signoff/mango.sim.pfdcp, ff from the same bench in
branch char's tree (build/signoff/mango.sim.pfdcp), reset pulses from README's table. ref_spur keeps 18.8 dB or more
everywhere, and the hold taps stay within 0.025 VDD of their targets (tap 1 at (b), 0.324 VDD, the furthest). The match breaks at three crossings: at ss -40 C the dummy buffer's NMOS pair cannot work at
vctrl = 0.25 VDD and the servo falls to its off state; at ff 125 C 1.14 V the servo reaches its rail short of the
trim; at ff with wcs passives 2.5 % remains with the servo mid-range. Cause and proposed mends: note 111. The
reset pulse on dn passes 300 ps at (a) and (d), as it does at ss (README; no row). The loop gain's product
Kvco * Icp * R1, against tt's 193 MHz: (a) 164 (-15 %), (b) 205 (+6 %), (d) 186 (-4 %), (c) 203 (+5 %) (first
oscillator). The model at (a) on that oscillator read 1.578 MHz at 2484 MHz on band 13 (1 MHz grid); on the
oscillator of note 158 it holds 1.6-2.4 MHz there, a row of its own (bandwidth_low_ss_cold, docs/notes/161), and at
(b) outside CI; at (c)-(f) it misses (signoff/pending crossings-loop).

## What stops working, and the proposed mends (blocks/ not edited: the owners and the lead decide)

| what | where | seen | cause (short) | proposed mend | note |
|---|---|---|---|---|---|
| vco range at the search's window | (c)-(f): band 0 at hold 1 above 2390 MHz at (d), (e); band 15 at hold 3 below 2490 MHz at (c), (f) | margins -2.5 to -13.0 MHz | the spec's corners pair device and MIM corners so that they partly cancel; crossed, they add | **mended in main, 2026-12-23**: bank 16.5 % larger, switches with it, fixed MIM 27.78 um; margins 8.7 MHz and more at every corner (section vco above) | 110, 158 |
| pump match, cp_match | (a) ss -40 C | 47.85 % | dummy buffer's NMOS pair dead at vctrl 0.25 VDD; servo falls to off | PMOS (complementary) input for the lower half | 111 |
| pump match, cp_match | (b) ff 125 C 1.14 V | 4.95 % | servo at its rail: N1 in weak inversion, MT too narrow | N1/ND smaller W/L, MT wider | 111 |
| pump match, cp_match | (c) ff, wcs | 2.53 % (scratch) | buffer tail at its floor, dmy 12 mV off; not traced further | to be traced (XMTL wider a guess) | 111 |
| divider counts | (b) ff 125 C 1.14 V; (c) ff, wcs | moduli 5 / 13 of 16, switched 0 / 1, restart none / 15.9 ns (scratch) | cell 4's L3 loses its held 1 in phase b at 125 C: a path through the clock node that all four latches shared (L3's sample device to L2's low output), 35-108 uA (probe, note 144); the clock device's own leak is smaller | **mended in main, 2026-12-21**: three clock pairs a cell (L1 with L2, L3, L4); (b) moduli 16, switched 1, latency 2, restart 1.23 ps; (c) not rerun | 112, 144-146 |
| mmd bench: no figure | (b), (c) | transient op fails in the dsm decks | operating point from zero with the clock balanced; ngspice's gmin and source stepping both fail | **mended in main, 2026-12-21**: every deck has `.ic` of the reset state (benches/mmd.py, reset_ic) | 112, 143 |
| mmd bench: no figure | any corner not named tt/ss/ff | KeyError | the clock is keyed by the corner's name | **mended in main, 2026-12-21**: keyed by SIGNOFF_PROCESS; 2.49 GHz on hot ff devices not run | 112, 143 |
| pfdcp bench: no figure | (c) | singular matrix in cp_75 | note 47's nodeset not in cp_deck | `BIAS_NODESET` in cp_deck | 113 |

None of blocks/ or benches/ is edited on this branch: the blocks' owners (pump: pfd, cp, pfdcp.py; the lead: vco,
div23, mmd.py) and the lead decide. If the crossings are kept as rows, signoff needs them as [[corner]] entries
(tool row above); the rows then hold at those corners like any other. Seen besides: the pfdcp bench runs three
ngspice at once (icp and hold in its main thread while its pool of two runs cp_25, cp_75 and spur), one more than
its docstring says.

## Not run, not shown
- The dtc and loop benches at a crossing; the model's rows at a crossing other than (a) (its runs at (b)-(f) are
  outside CI: docs/notes/158, 161).
- The mmd bench at 2.49 GHz with ff devices at 125 C: the bench picks 2.39 GHz for any corner named ff.
- tt devices at the passive corners; ss at 1.26 V other than (e); mismatch samples at a crossing.

## Mends on branches, not in main yet (lead, 2026-12-20)
The crossings are corners of their own in signoff/crossings.toml (`signoff sim signoff/crossings.toml BENCH
--corner ss_cold|ff_hot_lv|ff_pwcs|ss_pbcs`), so signoff can run every crossing: the 'tool:' remark above is
withdrawn. Two mends were made and measured on their branches, and are not merged into main in this landing:
their blocks were not yet run in the loop and model benches, whose characterisation they change.
- **branch cpx** (blocks/cp.sp, benches/pfdcp.py; notes 103-107): a rail-to-rail dummy buffer (a PMOS pair beside
  the NMOS pair), the servo on half-size copies of the buffer's output devices, MT 8 um, no start-up clamp on
  e. cp_mismatch_pct 0.455 / 0.263 / 0.635 % at tt / ss / ff and 0.252 / 0.215 / 0.757 / 0.092 % at (a) / (b) /
  (c) / (d); pump_gain_ratio 1.006-1.065; hold taps unchanged (`signoff sim signoff/mango.toml pfdcp --corner C`
  and the crossings' configuration, branch cpx, 2026-12-20).
- **branch divx** (blocks/div23.sp, blocks/mmd.sp, benches/mmd.py; notes 114-116): each latch of a 2/3 cell with
  its own tail and clock pair (cell 4's L3 lost its held 1 at (b) on the shared tail); an 8 um PMOS holds op high
  in reset; mmd.py's clock by SIGNOFF_PROCESS and the decks powered up from 0 V. moduli 16, switched 1, carry
  latency 2 and restart skew 4.3-17.2 ps at ss, (a), (b) (at 2.39 and 2.49 GHz), (c), (d); the path's power
  within 1.1 % (`signoff sim ... mmd`, branch divx, 2026-12-20). Its tt and ff runs were stopped before they
  ended: not measured.

## Divider at crossing (b), mended in main (2026-12-21)
blocks/div23.sp with three clock pairs a cell (L1 with L2, L3, L4), benches/mmd.py with `.ic` of the reset state
and its clock keyed by SIGNOFF_PROCESS (notes 143-146). Runs of 2026-12-21 on main's working tree at 422758d,
`signoff sim signoff/mango.toml mmd --corner C --samples 0 --out build/signoff/divider-mmd-C` (the crossing with
`--corner ff --at temp=125 --at vdd=1.14`), with the machine shared by five workers:

| corner | moduli_ok | switched_ok | carry_latency_cycles | restart_skew_ps | reset_div_rt_v | power_mw | wall |
|---|---|---|---|---|---|---|---|
| (b) ff 125 C 1.14 V, before (`.ic` only, divider-mmd-ffhot-ic0) | bench stopped: no latency fits (periods 16 and 47 for p 7/8) | - | - | - | - | - | 12.0 min |
| (b) ff 125 C 1.14 V, mended (divider-mmd-ffhot) | 16 | 1 | 2 | 1.23 | 0.000 | 14.11 | 13.7 min |
| tt (was 16 / 1 / 2 / 3.22 / 0.000 / 14.65) | 16 | 1 | 2 | 1.15 | 0.000 | 14.58 | 13.4 min |
| ss (was 16 / 1 / 2 / 6.32 / 0.000 / 12.73) | 16 | 1 | 2 | 1.88 | 0.000 | 12.64 | 15.1 min |
| ff (was 16 / 1 / 2 / 2.47 / 0.000 / 16.37; run with `--at temp=-40 --at vdd=1.26`, the corner's own values, so that the new row's crossing does not run beside it) | 16 | 1 | 2 | 0.88 | 0.000 | 16.30 | 12.9 min |

The crossing is an own row, mmd_moduli_ff_hot (signoff/mango.toml, `at = { temp = 125, vdd = 1.14 }` on ff).
Not rerun: (c) ff with wcs passives (signoff/crossings.toml ff_pwcs, whose first-cut failure was not probed),
(a) and (d) on the new cell, and the clock at 2.49 GHz on hot ff devices.

## Divider at crossings (a), (c), (d) on the mended cell (2026-12-22)
Runs on main at 818be50 (blocks/div23.sp with three clock pairs a cell), outside CI, one after the other:
`signoff sim signoff/crossings.toml mmd --corner C --samples 0 --out /tmp/xmmd/mmd-C`.

| crossing | clock | moduli_ok | switched_ok | carry_latency_cycles | restart_skew_ps | reset_div_rt_v | power_mw | CPU min |
|---|---|---|---|---|---|---|---|---|
| (c) ff, wcs (ff_pwcs) | 2.39 GHz | 16 | 1 | 2 | 1.45 | 0.000 | 16.12 | 22.3 |
| (a) ss -40 C (ss_cold) | 2.49 GHz | 16 | 1 | 2 | 2.72 | 0.000 | 12.59 | 23.0 |
| (d) ss, bcs (ss_pbcs) | 2.49 GHz | 16 | 1 | 2 | 1.53 | 0.001 | 12.88 | 19.6 |

The divider counts right at every crossing run; (c), which miscounted on the first cell (note 112), now meets
every mmd row. Not run: (e), (f) and the clock at 2.49 GHz on hot ff devices (the bench picks 2.39 GHz for ff
devices). The pump's match at the crossings is mended in a scratch tree (note 150), not in main.

## The pump at crossings (a) and (b) on the replica servo (2026-12-22)
Runs in the working tree of the commit that adds the pump of docs/notes/153 (branch pump4 on 9350060), outside CI:
`signoff sim signoff/mango.toml cpmatch --corner ss --samples 0 --out /tmp/p4/c6-cpmatch-ssm40` (the row
cp_match_ss_cold's own -40 C) and `signoff sim signoff/mango.toml pfdcp --corner ff --at temp=125 --at vdd=1.14
--samples 0 --out /tmp/p4/c6-pfdcp-ff125`.

| crossing | cp_mismatch_pct | up / dn at 0.25 VDD, uA | up / dn at 0.75 VDD, uA | icp_ua | ref_spur_dbc | hold taps, V |
|---|---|---|---|---|---|---|
| (a) ss -40 C (was 47.85 %) | 0.9696 | 244.6 / 242.3 | 232.6 / 233.9 | 243.0 | - (cpmatch has no spur deck) | - |
| (b) ff 125 C 1.14 V (was 4.95 %) | 1.322 | 325.1 / 320.9 | 309.0 / 309.6 | 322.1 | -91.31 | 0.3692 0.5667 0.7913 0.7102 |

The match at (a) is now an own row, cp_match_ss_cold (bench cpmatch: the pfdcp bench's icp and cp decks alone,
about 3 CPU minutes), with the fault tests/faults/cp_sink_switches_quarter.patch (22.57 % there). Not run on this
pump: (c) and (d), whose temperatures a short bench cannot take while its row's `at` sets -40 C on every corner it
runs at (a scratch run at ff_pwcs and ss_pbcs read 1.372 and 0.5837 % on the cut before this one, but at -40 C,
not the crossings' own temperatures).
