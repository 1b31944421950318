# 102 - Pump at ss: the current in a pulse is 6-12 % below the DC current (open)

**Seen.** Scratch decks of note 100 with the pfd's second cut (2026-12-20, vctrl held, 40 ps fb edge), charge
slope over +-200 ps against the DC up/down mean of `signoff sim signoff/mango.toml pfdcp --corner C`:
ss 0.911 / 0.972 / 0.928 at vctrl 0.25 / 0.5 / 0.75 VDD (/tmp/pump/q_ss_{25,50,75}_40_n3c); tt 0.960 / 1.048 /
1.028; ff 1.011 / 1.061 / 1.054. The same pump driven by ideal pulses (350 ps on-time, 40 ps edges, pairs
crossing together) at ss: 220.5 uA against 251.8 uA DC at 0.25 VDD (0.876) and 234.0 against 249.9 uA at
0.5 VDD (0.936) (/tmp/pump/qi_ss_{25,50}_40_i). So at ss the pump itself gives less charge per ps of pulse
than its DC current; the pfd adds 2-4 % (its up - dn moves 1.02-1.03 ps a ps near balance).

**Cause (not yet found).** Not the pfd. Suspects: the steering switches' low overdrive at ss, 125 C and the
window's low end (the 10 um NMOS pair with its source near 0.28 V), so the sink's drain node settles within
the pulse; the servo (CE) trimming the sink with the phase held three cycles.

**Fix (open).** The slope stays within the +-10 % target at every corner and window point measured, at ss
0.25 VDD by 1 %. To look at next: the sink's nd and the source's pu during a 350 ps pulse at ss, and wider
switches or a shorter pulse-to-DC gap there.
