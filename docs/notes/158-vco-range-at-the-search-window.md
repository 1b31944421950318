# 158 - The channel plan's ends lie outside the band search's window where passives cross devices

**Seen.** The band search keeps band c only if the race finds it slow at the pump's hold 1 tap and fast at
hold 3 (f_c(tap 1) < target < f_c(tap 3), rtl/mango_search.sv). The new window bench (benches/window.py,
signoff/window.toml) reads the 16 bands at those taps as the pump holds them at each corner, on the deck whose
curves the model reads. On the oscillator of 8b46d48 (runs of 2026-12-23, `signoff sim signoff/window.toml
window --corner C --samples 0 --out /tmp/w0/C`), in MHz:

| corner | tap 1 / tap 3, x VDD | band 0 at tap 1 | band 15 at tap 3 | bottom margin | top margin | least overlap |
|---|---|---|---|---|---|---|
| tt | 0.312 / 0.690 | 2289.5 | 2579.8 | 100.5 | 89.9 | 19.3 |
| ss | 0.312 / 0.688 | 2231.7 | 2528.3 | 158.3 | 38.3 | 16.8 |
| ff | 0.316 / 0.693 | 2348.0 | 2629.5 | 42.0 | 139.5 | 22.1 |
| (a) ss -40 C | 0.308 / 0.688 | 2239.2 | 2537.1 | 150.8 | 47.1 | 16.2 |
| (b) ff 125 C 1.14 V | 0.324 / 0.694 | 2351.8 | 2632.6 | 38.2 | 142.6 | 21.0 |
| (c) ff, wcs (ff_pwcs) | 0.314 / 0.695 | 2194.5 | **2484.7** | 195.5 | **-5.3** | 20.6 |
| (d) ss, bcs (ss_pbcs) | 0.314 / 0.686 | **2392.5** | 2681.0 | **-2.5** | 191.0 | 18.2 |
| (e) ss, bcs, -40 C (ss_pbcs_cold) | 0.310 / 0.686 | **2399.4** | 2688.9 | **-9.4** | 198.9 | 17.6 |
| (f) ff, wcs, 125 C (ff_pwcs_hot) | 0.319 / 0.695 | 2189.5 | **2477.0** | 200.5 | **-13.0** | 19.4 |

At (c)-(f) no band passes the window test at one end of the plan, so the search sets band_err: the issue's
model runs at (c) (lock_time stopped with band_err at 2485 and 2490 MHz) and (d) (Park at 2390 MHz) are this.

**Cause.** The 16 bands were centred on the specification's corners (note 11), where slow devices come with wcs
passives and fast with bcs, so that the device and MIM corners partly cancel. Crossed, they add: the whole
curve moves some 210 MHz between (e) and (f), and the bank's 15 steps (about 300 MHz of bands at one corner)
left 45.6 MHz each side at the specification's corners, which the crossings use up (note 110). The band rows
read 0.25-0.75 VDD, about 5 MHz wider at each end than the search's taps, so (c) and (d) passed them by 0.7-1.4
MHz; no row ran at a passive crossing, and note 110's mend was never applied.

**Fix.** The bank wider and re-centred with the fixed MIM (blocks/vco.sp): the unit 7.5 um square (6.95 before,
16.5 % more area), every bit's sides x 1.079 (the trims of bits 2 and 3 kept), each switch scaled with its
capacitor (28 um a unit, 24 before: branch Q and Con/Coff kept), the fixed MIM 27.78 um square (28.31 before).
Attempts (scratch trees /tmp/vx/v1, v2 with the sizes scaled by a script; the window bench at (e) and (f)):

| attempt | bank area, switch width | fixed MIM | (e) bottom margin | (f) top margin | least overlap in the window |
|---|---|---|---|---|---|
| v1 | x 1.15, x 1.15 | 27.78 um | 7.6 | 9.44 | 13.55 (ss -40 C) |
| v2 | x 1.16, x 1.16 | 27.78 um | 10.11 | 8.95 | 13.35 (ss -40 C); start-up 3.142 at ss |
| committed | x 1.165, x 1.167 | 27.78 um | 11.25 | 8.65 | 13.24 (ss -40 C) |

The committed oscillator (runs of 2026-12-23 on the working tree, `signoff sim signoff/window.toml window
--corner C --samples 0 --out /tmp/m1/window-C` and `signoff sim signoff/crossings.toml vco --corner C --samples 0
--out /tmp/m1/vco-C`; MHz unless named):

| corner | window: bottom / top margin, least overlap | vco: f_bottom / f_top GHz, overlap | Kvco MHz/V | start-up |
|---|---|---|---|---|
| tt | 120.6 / 111.1, 16.4 | 2.2664 / 2.6089, 26.09 | 76.0-92.7 | 4.149 |
| ss | 178.7 / 60.8, 13.9 | 2.2086 / 2.5583, 23.24 | 77.6-94.5 | 3.139 |
| ff | 61.7 / 159.2, 19.3 | 2.3248 / 2.6570, 29.07 | 73.4-90.5 | 5.333 |
| (a) ss -40 C | 171.3 / 69.8, 13.2 | 2.2154 / 2.5671, 22.72 | 74.4-89.3 | 3.686 |
| (b) ff 125 C 1.14 V | 58.0 / 162.3, 18.3 | 2.3288 / 2.6598, 27.93 | 82.2-101.6 | 4.164 |
| (c) ff, wcs | 215.1 / 16.4, 17.8 | 2.1723 / 2.5132, 26.35 | 74.6-90.0 | 4.224 |
| (d) ss, bcs | 18.1 / 211.4, 15.4 | 2.3688 / 2.7100, 25.97 | 78.5-96.4 | 3.977 |
| (e) ss, bcs, -40 C | 11.3 / 219.4, 14.8 | 2.3756 / 2.7179, 25.11 | 74.3-90.9 | 4.664 |
| (f) ff, wcs, 125 C | 219.9 / 8.7, 16.6 | 2.1683 / 2.5055, 23.96 | 71.5-90.4 | 3.598 |

Every window row (search_bottom and search_top at least 4 MHz, search_overlap at least 8) holds at all nine,
and every band row at tt, ss and ff. What the wider bank costs: the least overlap over 0.25-0.75 VDD falls from
25.98 to 23.24 MHz at ss, the start-up ratio at ss from 3.20 to 3.14 (the architecture asks 3), and the larger
band step spreads each band's lock points further over the varactor's curve, so the pump table's worst error
grows from 8.7 to 13.0 %: with the regenerated table the model's bandwidth reads 1.810-2.272 / 1.797-2.292 /
1.726-2.249 MHz and its phase margin 59.32 / 57.72 / 59.90 deg at tt / ss / ff (`mango_model --char
tests/cases/C loopgain`; against 1.804-2.178 / 1.879-2.254 / 1.732-2.154 MHz on the first oscillator).

**What moved with it.** tests/cases (the model bench at tt, ss, ff on this oscillator; the loop's div_rt phase
moved by 0.04-0.09 ps, so the DTC's curve, measured at the committed phase of the folders before, is the same:
its data lines are unchanged), model/icp_table.txt and the logic's reset table (rtl/mango_ctrl_pkg.sv) from the
new tt folder, docs/tuning-curves.png.

**The model at the crossings.** The model bench at (c)-(f) (`signoff sim signoff/crossings.toml model --corner C
--samples 0 --out /tmp/xm/model-C`, in a scratch copy of the working tree with tests/cases/ff copied to ff_pwcs
and ff_pwcs_hot and tests/cases/ss to ss_pbcs and ss_pbcs_cold, only so that the DTC's deck finds a divider
phase; the crossings have no committed characterisation). Every channel of the 2390-2490 MHz grid locks from
reset on both seeds, 2390 and 2490 MHz among them:

| crossing | lock_time_us | 2390 MHz: band, vtune V | 2490 MHz: band, vtune V | bw MHz | PM deg | frac_spur dBc (DTC INL, LSB) |
|---|---|---|---|---|---|---|
| (c) ff_pwcs | 10.71 | 11, 0.551 | 15, 0.684 | 2.103-**2.645** | 55.87 | -48.73 (0.284) |
| (d) ss_pbcs | 10.08 | 0, 0.581 | 6, 0.524 | **1.461**-1.873 | 60.02 | -48.58 (0.167) |
| (e) ss_pbcs_cold | 10.03 | 0, 0.492 | 5, 0.665 | **1.326**-1.622 | 59.48 | -48.42 (0.156) |
| (f) ff_pwcs_hot | 10.63 | 11, 0.644 | 15, 0.776 | 2.299-**2.730** | **54.60** | **-37.37** (0.670) |

The search's repair holds. What the crossings show besides is not this repair's, and stays listed (signoff/pending,
crossings-loop): the bandwidth leaves 1.6-2.4 MHz at all four and the phase margin 55 deg at (f), because the one
pump table, fitted to tt's lock points, meets at a passive crossing the channels on bands five or six away from tt's,
whose lock points sit elsewhere on the varactor's curve: at 2440 MHz Kvco 91.3 MHz/V on band 13 at (c) against
76.5 on band 5 at ff, with Icp times R1 the same (2.56 against 2.54 V at code 5). At (f) the DTC's INL on its
fitted curve is 0.67 LSB and the fractional spur -37.37 dBc.

**Left.** The window bench loads the tank as the characterisation does (two cmlbuf inputs, mango.sp's wire
loads), not with the running divider, outbuf and level shifters behind the buffers: the issue's top-level deck
put band 15 at (c) 0.6 MHz above the characterisation at 0.75 VDD, against margins of 8.7 MHz and more here.
