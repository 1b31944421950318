# 159 - The loop bench ran 2441.7 MHz on a band that the search does not give it

**Seen.** The clean-clone CI of 555499c (2026-12-23, the oscillator of note 158; /tmp/ci): step_agreement
26.22 / 28.84 / 17.97 % at tt / ss / ff, where the CI of c7a6b64 had 14.57 / 30.18 / 10.79 %. At tt the loop
bench ran band 9 at vtune 0.488 V (0.41 VDD, Kvco 89.85 MHz/V); the model's step on it rose in 205.4 ns and
dropped 44.66 ps by cycle 10 against the transistors' 254.5 ns and 35.39 ps. The logic's search, in the model on
tests/cases/tt, puts 2441.7 MHz on band 8 at 0.724 V (0.60 VDD, Kvco 76.3); at ff on band 5 where the bench ran
band 6; at ss both give band 11.

**Cause.** benches/characterise.py's for_spur, which the loop bench characterises the channel with, takes the
band whose mid-window frequency is nearest the channel. With the first oscillator that band was also the
search's at 2441.7 MHz at tt; the wider band step of note 158 moved the channel across band 8's mid-point, so
the bench read the loop at a lock point where the IP never sits for that channel (0.41 VDD on the steep part of
band 9's curve), and the model and the transistors part there further than at the search's lock point.

**Fix.** The loop bench asks the search for the band (benches/loop.py search_band: the model's run task, from
reset with mango_ctrl and a fixed seed, on the corner's committed characterisation tests/cases/CORNER of these
blocks) and characterises that band (for_spur's band_for). The seeded frac_spur runs keep the mid-window rule:
at 2400.39 MHz it gives the search's band at tt, ss and ff (6, 9, 3; `mango_model --char tests/cases/C run
--channel 2400.39`).

**Run.** `signoff sim signoff/mango.toml loop --corner tt --samples 0 --out /tmp/lp/loop-tt` (working tree):
band 8 at 0.7243 V, Kvco 76.34 MHz/V, pump
code 5; step_error_pct 12.94 % (overshoot 38.11 against the model's 33.74 ps, rise 258.8 against 239.4 ns, 10 %
settling 830.6 against 810.5 ns, ten-cycle drop 33.69 against 37.92 ps), freq_error_khz -16.9, count_errors 0,
correction_pct 27.59, dtc_residual_ps 0.5337, power_mw 30.26; the bench's CPU time 81.08 minutes (with the CI
run's last benches beside it). ff moves to band 5 alike; ss keeps band 11.
