# Committed characterisations

Each folder is one corner's characterisation as `benches/characterise.py` writes it (`characterise.full`): the
oscillator's 16 bands over the tuning window (vco.csv), the pump at its 32 codes (cp.csv), the hold taps
(cp_hold.csv), the DTC's 256 delays at 2441.7 MHz (dtc.csv) and the scalars (filter, PFD, divider path, carry
latency). They are generated files: the first line of each names the command, the commit and the date of the
run that wrote it; the generator is benches/characterise.py.

- `tt/` and `ss/`: the tt and ss runs of the model bench (`signoff sim signoff/mango.toml model --corner C
  --samples 0`, characterise.full) on commit 34bd024 (2026-12-21, the divider's mended cell), copied from those
  runs' char/ folders. `tt/` is read by the logic bench (tb/), `make model`, the lfpm bench and the loop bench (the filter
  replaced by its measured elements); `ss/` by the model bench's seeded runs (the row frac_spur_mismatch at ss),
  which re-measure the DTC's curve at 2400.39 MHz and the pump at the logic's code with the sample's mismatch
  and take the rest from here (benches/characterise.py, for_spur_sample). Against the folders of commits
  c6860e7 (tt) and 637bd20 (ss) only the divider path's scalars moved (div_delay_s -12.9 / -32.1 ps, the
  retime pulse +13.4 / +40.4 ps at tt / ss).
- `ff/`: the ff run of the model bench in the clean-clone CI run of 9d89180 (2026-12-21, characterise.full, its
  char/ folder copied; its blocks.sha256 matches blocks/ of this commit). With `tt/` and `ss/` it gives the loop
  bench the DTC's curve at 2441.7 MHz for the model's step (characterise.dtc_from_case), which the loop bench
  re-measured until this commit (about 11 CPU minutes a corner, DR-25): the same deck at the same corner as the
  model bench's characterisation.
- The pump table model/icp_table.txt stays the one generated from the tt folder of commit c6860e7: on the new
  folder the generator (`mango_model --char tests/cases/tt icp_table`) moves bands 6-8 by one code and the
  channel slope from 21 to 22, because the search's lock points at the bands' edges moved with the divider's
  delay; mango_ctrl's reset values come from the table, and the bandwidth and phase-margin rows are met with it
  (model bench at tt and ss on these folders: bw 1.793-2.157 / 1.866-2.236 MHz, PM 59.7 / 58.02 deg).
- blocks.sha256 in each folder names the block files it was measured on (sha256sum's form, written by
  benches/characterise.py); a run that reads the folder on other block files fails (characterise.check_blocks:
  the seeded model runs, the lfpm bench, the logic bench, `make model`).

A change to a block that these folders describe makes them stale: regenerate them from a run of the new
blocks (`signoff sim signoff/mango.toml model --corner ss --samples 0` writes the ss folder into its run's
char/).
