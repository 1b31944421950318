# Committed characterisations

Each folder is one corner's characterisation as `benches/characterise.py` writes it (`characterise.full`): the
oscillator's 16 bands over the tuning window (vco.csv), the pump at its 32 codes (cp.csv), the hold taps
(cp_hold.csv), the DTC's 256 delays at 2441.7 MHz (dtc.csv) and the scalars (filter, PFD, divider path, carry
latency). They are generated files: the first line of each names the command, the commit and the date of the
run that wrote it; the generator is benches/characterise.py.

- `tt/`, `ss/` and `ff/`: the tt, ss and ff runs of the model bench (`signoff sim signoff/mango.toml model --corner C
  --samples 0 --out /tmp/scr/model-C`, characterise.full) of 2026-12-23 01:10 UTC on the DTC's fifth cut (docs/notes/154,
  155: the start latch L, b1 and c stopped after t2, a clock NOR a slave; the fit's code 223 replaced by 239),
  copied from those runs' char/ folders. They ran in the working tree on 2196179 before the commit that adds the
  fifth cut, so their first lines name 2196179 and its uncommitted files; blocks/dtc.sp is the one committed with
  them (blocks.sha256 names its content). Against the folders of 6fb2399 only the DTC's curve moved: D0 2.1861 /
  2.6997 / 1.7811 ns at tt / ss / ff against 2.1798 / 2.6929 / 1.7772, dtc_inl_lsb 0.1933 / 0.1254 / 0.2602
  against 0.2939 / 0.4393 / 0.1208; the divider path's delays (and so the loop's div_rt phase that the dtc and
  dtcphase benches read), the pump, the filter, the PFD and the oscillator's curves are unchanged. `tt/` is read by
  the logic bench (tb/), `make model`, the lfpm bench and the loop bench (the filter replaced by its measured
  elements); `ss/` by the model bench's seeded runs (the row frac_spur_mismatch at ss), which re-measure the DTC's
  curve at 2400.39 MHz and the pump at the logic's code with the sample's mismatch and take the rest from here
  (benches/characterise.py, for_spur_sample). With them the loop bench takes the DTC's curve at 2441.7 MHz for the
  model's step (characterise.dtc_from_case). Against the folders of commits 34bd024 (tt, ss) and 9d89180 (ff) the
  pump's currents moved (code 5 at 0.5 VDD: 299.0 / 252.1 / 359.2 uA against 296.2 / 249.9 / 356.0: the steering
  switches drawn as four units); the PFD's reset widths moved by 0.2-3.5 ps (its load, the pump's switch gates); the
  DTC's delays by 1 fs or less (the same deck, its steps moved with the cells beside it; dtc_inl_lsb 0.2924 to
  0.2939 at tt, 0.4357 to 0.4393 at ss); the oscillator's curves not at all.
- The pump table model/icp_table.txt stays the one generated from the tt folder of commit c6860e7: on the new
  folder the generator (`mango_model --char tests/cases/tt icp_table`) moves bands 6-8 by one code and the
  channel slope from 21 to 22, because the search's lock points at the bands' edges moved with the divider's
  delay; mango_ctrl's reset values come from the table, and the bandwidth and phase-margin rows are met with it
  (the model bench runs that wrote these folders: bw 1.804-2.178 / 1.879-2.254 / 1.732-2.153 MHz, PM 59.64 /
  57.92 / 60.05 deg at tt / ss / ff). On this tt folder the generator moves bands 6-8 by one code as on the
  folder before it, and keeps the channel slope at 21 (22 on the folder before; the pump's step at code 5 moved).
- blocks.sha256 in each folder names the block files it was measured on (sha256sum's form, written by
  benches/characterise.py); a run that reads the folder on other block files fails (characterise.check_blocks:
  the seeded model runs, the lfpm bench, the logic bench, `make model`).

A change to a block that these folders describe makes them stale: regenerate them from a run of the new
blocks (`signoff sim signoff/mango.toml model --corner ss --samples 0` writes the ss folder into its run's
char/).
