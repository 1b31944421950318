# Committed characterisations

Each folder is one corner's characterisation as `benches/characterise.py` writes it (`characterise.full`): the
oscillator's 16 bands over the tuning window (vco.csv), the pump at its 32 codes (cp.csv), the hold taps
(cp_hold.csv), the DTC's 256 delays at 2441.7 MHz (dtc.csv) and the scalars (filter, PFD, divider path, carry
latency). They are generated files: the first line of each names the command, the commit and the date of the
run that wrote it; the generator is benches/characterise.py.

- `tt/`: `python3 benches/characterise.py full` at tt, commit c6860e7 (2026-12-20). Read by the logic bench
  (tb/), `make model`, the lfpm bench (the filter replaced by its measured elements) and the pump table
  (model/icp_table.txt).
- `ss/`: the ss run of the model bench (`python3 benches/loop.py model`, characterise.full) in CI on a clean
  clone of commit 637bd20 (2026-12-20), copied from that run's folder; blocks/ has not changed since that
  commit. Read by the model bench's seeded runs (the row frac_spur_mismatch at ss), which re-measure the DTC's
  curve at 2400.39 MHz and the pump at the logic's code with the sample's mismatch and take the rest from here
  (benches/characterise.py, for_spur_sample).

A change to a block that these folders describe makes them stale: regenerate them from a run of the new
blocks (`signoff sim signoff/mango.toml model --corner ss --samples 0` writes the ss folder into its run's
char/).
