# 110 - The oscillator's range misses 2.39 / 2.49 GHz where device and passive corners cross

**Seen.** vco bench, 2026-12-20 (commands in docs/corners.md; "scratch" corners from /tmp/xcorner/mango-x.toml):
- ss devices, passives bcs, 1.14 V, 125 C: f_bottom 2.3893 GHz, 0.7 MHz under band_bottom's 2.39.
- the same at -40 C: **f_bottom 2.3963 GHz, band_bottom missed by 6.3 MHz**
  (`signoff sim -j 1 /tmp/xcorner/mango-x.toml vco --corner ss_pbcs --at temp=-40 --at vdd=1.14,1.26 --samples 0`;
  at 1.26 V 2.3844, met).
- ff devices, passives wcs, 1.26 V, -40 C: f_top 2.4914 GHz, 1.4 MHz over band_top's 2.49.
- the same at 125 C: **f_top 2.4837 GHz, band_top missed by 6.3 MHz**
  (`signoff sim -j 1 /tmp/xcorner/mango-x.toml vco --corner ff_pwcs --at temp=125 --at vdd=1.14,1.26 --samples 0`;
  at 1.14 V 2.4919, met by 1.9).

**Cause.** Note 11 centred the 16 bands on the specification's two corners, ss top (wcs MIM, slow devices) and
ff bottom (bcs MIM, fast devices), 45.6 MHz inside each limit. The MIM corner (+-10 % capacitance) moves the
whole curve by about 5 %, 120 MHz, and the devices move it the other way: with wcs MIM the top is 2.536 GHz on
ss devices (125 C, 1.14 V) and 2.491 on ff (-40 C, 1.26 V); with bcs the bottom is 2.389 on ss (125 C) and
2.344 on ff. (Likely through the varactors' C-V and the tank's swing, larger on ff; not separated here.) The spec's corners pair the two so that they
partly cancel; crossed, they add, and temperature adds some 7-8 MHz. The span of one corner's bands (about 300
MHz) is 100 MHz (the range) plus about 210 MHz (the spread of the crossings): 10-15 MHz short.

**Fix (proposed to the vco's owner, blocks/vco.sp not edited here).** Widen the bank, re-centre with the fixed
MIM: bank capacitors 10.4 % larger in area (sides x 1.051: 7.30, 10.30, 14.43, 20.52 um), fixed MIM 28.31 ->
28.03 um (less 1.8 % area: the bottoms fall, the tops rise, by about the same). Scratch runs of benches/vco.py on a copy of the cells with those sides (/tmp/xcorner/vcomend,
headers of the signoff runs above):

| case | cells | f_bottom GHz | f_top GHz | overlap MHz | start-up | run |
|---|---|---|---|---|---|---|
| ss bcs -40 C 1.14 V | main | 2.3963 | 2.6972 | 27.88 | 4.74 | signoff, above |
| | mend | **2.3811** (8.9 MHz inside) | 2.7123 | 25.98 | 4.67 | scratch, header of that run |
| ff wcs 125 C 1.26 V | main | 2.1877 | 2.4837 | 26.64 | 3.66 | signoff, above |
| | mend | 2.1735 | **2.4986** (8.6 MHz inside) | 24.77 | 3.60 | scratch |
| ss (1.14 V 125 C wcs) | main | 2.229 | 2.536 | 25.98 | 3.20 | README (CI) |
| | mend | 2.2141 | 2.5513 | 24.05 | 3.14 | scratch, the (a) header at 125 C |

A first try with the fixed MIM at 27.94 um (/tmp/xcorner/vcomend/run-*) left 5.3 MHz at the bottom and 13.7 at the
top; at ss -40 C it gave overlap 23.73 MHz (least of the cases run) and at the ff corner a bottom of 2.3334 GHz
and overlap 29.93. Kvco moves less than 2 % at each case.

The band step grows with the bank, so the least overlap falls by about 2 MHz (to about 23.7 at ss -40 C, first try), far above
the 1 MHz row but under the plan's 25 MHz design target of note 11; the start-up ratio at ss falls from 3.20 to 3.14 (the architecture asks 3). If the
lead keeps the crossings as rows (band_bottom at ss devices with bcs passives at -40 C, band_top at ff devices
with wcs passives at 125 C 1.26 V), they need two more [[corner]] entries, which signoff/mango.limits.toml
(locked) or signoff/mango.toml must carry; `--at` cannot set passives (docs/corners.md).
