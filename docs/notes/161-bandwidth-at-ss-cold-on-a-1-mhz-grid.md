# 161 Loop bandwidth at ss devices, -40 C, read between the 5 MHz channels

**Seen (issue 30).** The model bench at ss devices, -40 C, 1.14 V with wcs passives (crossing (a)), on the first
oscillator (8b46d48), gave bw_min_mhz 1.640 on the 5 MHz channel grid. On a 1 MHz grid it gave 1.578 at 2484 MHz:
band 13 at 0.625 V, Kvco 83.0 MHz/V, pump code 4, 227 uA. The limit is 1.6. At tt, ss and ff the model met the
row on both grids.

**Cause.** There are two. (1) The rows read one lock point every 5 MHz, but the search can be given any channel.
In the 5 MHz run the search put 2485 MHz on band 14, so no grid channel landed high in band 13, where Kvco falls
and the channel term lowers the code to 4. (2) One pump table serves every corner, and at ss -40 C the pump gives
243 uA at code 5 against 299 at tt.

**Fix.**
- The model's rows now read every channel of 2390-2490 MHz on a 1 MHz grid: lock_time from reset on two seeds,
  and loopgain at each lock point the search gives (model/src/plan.hpp kRowGridMhz). The pump table keeps its 5 MHz
  fit points (kTableGridMhz). Refitted on the 1 MHz grid it would move bands 6, 7 and 8 by one code, with the
  worst point 14.8 % off its wanted current against 13.0 %. The rows hold the table as it is, so it stays.
- Three rows at ss devices, -40 C (signoff/mango.toml bandwidth_low_ss_cold, bandwidth_high_ss_cold,
  phase_margin_ss_cold). They come from one run of the model bench at that temperature, with the DTC's div_rt
  phase taken from tests/cases/ss.
- The circuit is not changed for this issue. The oscillator of note 158 (issue 29's wider band step) moved the
  lock points of the channel plan, and band 13 no longer holds channels at the top of its window at (a). The
  rows now hold at every corner, and the one table sits in the middle of the window. Its lowest bandwidth is
  1.648 MHz at (a), 3.0 % above 1.6. Its highest is 2.322 MHz at (b), 3.3 % under 2.4, with tt at 2.309. Shifting
  the table would trade one margin for the other.

**Runs** (`signoff sim signoff/mango.toml model --corner ss --at temp=-40 --samples 0`, 2026-12-24, scratch copies
of the working tree):

| oscillator (run) | bw_min MHz (channel, band, vtune, code) | bw_max MHz | pm_min deg | lock_time us |
|---|---|---|---|---|
| 8b46d48's blocks/vco.sp, tests/cases, pump table and reset table (/tmp/i30old/run) | **1.578** (2484, 13, 0.625 V, 4) | 2.135 | 59.07 | 10.96 |
| this tree (/tmp/i30new/run) | 1.648 (2412, 9, 0.636 V, 5) | 2.141 | 59.05 | 11.01 |

At ff devices, 125 C, 1.14 V (crossing (b); `signoff sim signoff/crossings.toml model --corner ff_hot_lv`, run
/tmp/i30/run-ff_hot_lv with tests/cases/ff copied for the DTC's phase, outside CI): 1.779-2.322 MHz, 59.47 deg,
lock_time 9.985 us. The committed tt, ss and ff characterisations on the 1 MHz grid (`mango_model --char
tests/cases/C loopgain`): 1.761-2.309, 1.797-2.292 and 1.680-2.249 MHz, with phase margins of 59.19, 57.72 and
59.90 deg.

**In CI.** In the clean-clone CI run of 6fadaf9 (2026-12-24, 77 minutes) the new rows read 1.648-2.141 MHz and
59.05 deg, with lock_time 11.01 us: the model run took 10.19 CPU minutes. On the 1 MHz grid the tt, ss and ff rows
read bandwidth 1.761-2.309, 1.797-2.292 and 1.68-2.249 MHz, phase margin 59.19, 57.72 and 59.9 deg, and lock_time
10.39, 10.86 and 9.936 us. lf_phase_margin reads 59.19 deg, and 34.06 with its fault. Every other figure is as in
the run of ecaeabf.

**Left.** The margin at (a) and (b) is about 3 %. A pump current that follows temperature would widen it, but the
issue does not ask for one. Also seen in the run at (b), and not traced: frac_spur -41.53 dBc at 389.8 kHz, and
the DTC's INL on its fitted curve 0.455 LSB. That run used ff's div_rt phase at 125 C.
