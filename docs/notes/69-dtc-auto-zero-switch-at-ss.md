# 69 DTC fourth cut: the comparator's auto-zero switch did not close at mid-rail at ss

**Seen.** Scratch decks at ss (/tmp/dtc, 2026-12-20; 20 codes, 10 VCO periods a conversion): a code 0 repeated
through the deck came out 2.4 LSB apart; at the start of each conversion the comparator's input ci and the
inverter's output differed by 14 mV although the auto-zero switch was on.

**Cause.** The switch was a transmission gate of 2u devices at the inverter's trip, ~0.57 V: at 1.14 V and
125 C both devices had Vgs within ~0.1 V of threshold, ~100 kOhm, and the loop had not settled when the next
conversion started, by an amount that depended on when the last one ended (its code).

**Fix.** The first inverter is skewed (NMOS 3u, PMOS 2u) so that its trip, where ci is held, sits near
0.45 V; a single NMOS switch (2u, gate at vdd while not armed) then has Vgs ~0.7 V at ss. Same deck: a repeated
code within 0.4 LSB at 12 periods, and the remaining spread followed the bench's time step (note 70).
