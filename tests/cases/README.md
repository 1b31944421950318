# Committed characterisations

Each folder is one corner's characterisation as `benches/characterise.py` writes it (`characterise.full`): the
oscillator's 16 bands over the tuning window (vco.csv), the pump at its 32 codes (cp.csv), the hold taps
(cp_hold.csv), the DTC's 256 delays at 2441.7 MHz (dtc.csv) and the scalars (filter, PFD, divider path, carry
latency). They are generated files: the first line of each names the command, the commit and the date of the
run that wrote it; the generator is benches/characterise.py.

- `tt/`, `ss/` and `ff/`: the tt, ss and ff runs of the model bench (`signoff sim signoff/mango.toml model --corner C
  --samples 0 --out /tmp/mod/model-C`, characterise.full) of 2026-12-23 15:44 UTC on the oscillator of
  docs/notes/158 (the bank 16.5 % larger, the fixed MIM 27.78 um), copied from those runs' char/ folders. They ran
  in a scratch copy of 8b46d48 with that blocks/vco.sp (the one committed with them: blocks.sha256 names its
  content) and the folders before these, whose blocks.sha256 named it, so that the DTC's deck took its divider
  phase from them: their first lines name 8b46d48 and those uncommitted files. The phase the new folders measure
  (div_delay_s - ckvco_delay_s) is within 0.09 ps of the old one at each corner, and every DTC delay, pump current
  and hold tap is as before: only vco.csv and the scalars that follow the oscillator moved (vco_cvar_f, vco_amp_v,
  kvco_*, the divider path's band and delays by under 0.2 ps). `tt/` is read by the logic bench (tb/), `make model`,
  the lfpm bench and the loop bench (the filter replaced by its measured elements); `ss/` by the model bench's
  seeded runs (the row frac_spur_mismatch at ss), which re-measure the DTC's curve at 2400.39 MHz and the pump at
  the logic's code with the sample's mismatch and take the rest from here (benches/characterise.py,
  for_spur_sample). With them the loop bench takes the DTC's curve at 2441.7 MHz for the model's step
  (characterise.dtc_from_case), and the dtc and dtcphase benches the loop's div_rt phase.
- The pump table model/icp_table.txt is generated from this tt folder (`make -C model icp-table
  CHAR=../tests/cases/tt`), and mango_ctrl's reset values (rtl/mango_ctrl_pkg.sv) are its numbers: the wider band
  step moved bands 2, 7, 10, 11 and 12 by one code and band 5 by two; the channel slope stays 21 and N0 24.398.
- blocks.sha256 in each folder names the block files it was measured on (sha256sum's form, written by
  benches/characterise.py); a run that reads the folder on other block files fails (characterise.check_blocks:
  the seeded model runs, the lfpm bench, the logic bench, `make model`).

A change to a block that these folders describe makes them stale: regenerate them from a run of the new
blocks (`signoff sim signoff/mango.toml model --corner ss --samples 0` writes the ss folder into its run's
char/).
