# 113 - pfdcp: the pump-match decks stop on a singular matrix at ff with passives wcs

**Seen.** `signoff sim /tmp/xcorner/mango-x.toml pfdcp --corner ff_pwcs --samples 0 --out
build/signoff/x-pfdcp-ff-pwcs` (ff devices, 1.26 V, -40 C, passives wcs; the scratch configuration is in
docs/corners.md), 2026-12-20: "bench error: ngspice cp_75: exit 0; Warning: singular matrix: check node
n.xb.xm2.nsg13_lv_nmos#GP". No figure; ref_spur and cp_match not measured.

**Cause.** Note 47's: the operating point's first Newton step from zero hits the bias block's OTA input pair.
Note 47 started the bias loop near its point (`BIAS_NODESET`, v(xb.r) = v(xb.vref) = 0.4 VDD) in the icp and
hold decks only; cp_deck (the two match decks, run by `.tran`) has no nodeset, and at this crossing it is their
turn to meet the singular step.

**Fix (proposed; benches/pfdcp.py is the pump branch's).** cp_deck adds `BIAS_NODESET` before its `.tran`, as
icp_deck and hold_deck do. A scratch copy of the bench with that one line (/tmp/xcorner/root/benches/pfdcp.py,
run with the same header and cells as the signoff run) ran clean at this crossing: cp_mismatch_pct 2.527
(missed, note 111), ref_spur_dbc -74.37, kvco_mhz_v 79.96, icp_r1_v 2.539. The spur deck starts from `.ic`
and met no singular step here.
