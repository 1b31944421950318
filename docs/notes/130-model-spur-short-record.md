# 130 - The model's spur task read one short record and a list of harmonics (DR-21)

**Seen.** The spur task of 47bdc2c (built against its own rtl, 2026-12-21), on tests/cases/tt:
- 2400.39 MHz, DTC on: -57.03 dBc at 779.7 kHz, from 4105 reference cycles (16 periods of 389.9 kHz);
- 2441.7 MHz, DTC on: -108.5 dBc at 41.7 MHz;
- 2470.0 MHz (frac 0.70001), DTC on: `frac_spur_dbc = -1e+99`, exit 0;
- 2437.0 MHz, DTC off: -51.1 dBc at 37.0 MHz.
DR-21 adds that 31 records of that length span -74.6 to -47.0 dBc at 2400.39 MHz.

**Cause.** The task took 16 periods of the fractional offset f_frac = (frac + 1/2)/2^16 f_ref from one
start and evaluated the lines h f_frac with h f_frac < f_ref/2 only:
- a line spread by the dither (the truncation of acc[7:0], note 132) has a level that moves by several dB from
  one short record to the next, and 16 periods resolve nothing of its shape;
- with frac above 1/2 no h passes the test, the maximum stayed at its initial -1e99 and was printed;
- a harmonic above f_ref/2 is sampled by the reference and lands at |h frac - round(h frac)| f_ref: at
  2437 MHz h = 27 lands at 992.6 kHz, inside the loop, and was never evaluated;
- the truncation line at f_ref/512 = 195.3 kHz is no harmonic of f_frac and was never evaluated.

**Fix.** model/src/spectrum.hpp and the spur task (tasks.cpp): the VCO phase at 2^17 reference edges
(1.31 ms, 10 us after locked_o rose; longer to 2^20 when the fractional offset would lie within 4 bins of the
carrier), its phasor under a periodic 3-term Blackman window, one FFT. The reference samples the output, so
every line at any offset lands in 0..f_ref/2 by itself. A line is its peak bin +-2; the carrier is bins -2..2
(the whole of a pure carrier under this window) and is left out. The largest line is printed with its frequency
(frac_spur_dbc, frac_spur_khz); DTC off, it is stated against the total power and frac_spur_carrier_db gives
the carrier's share. A record with nothing above -200 dBc outside the carrier's bins, a NaN, or a lock
detector that let go fails with a non-zero exit. The same folders with the new task (one core, 2026-12-21):

| folder | channel (MHz) | DTC | largest line | at | carrier of total | CPU |
|---|---|---|---|---|---|---|
| tt | 2400.39 | on | -48.63 dBc | 195.12 kHz | -0.0004 dB | 2.6 s |
| tt | 2400.39 | off | -1.07 dB of total | 389.86 kHz | -20.52 dB | 3.0 s |
| tt | 2441.7 | on | -57.66 dBc | 3.24 kHz (note 131) | 0.0000 dB | 3.1 s |
| tt | 2441.7 | off | -19.62 dB of total | 399.78 kHz (h = 12) | -0.12 dB | 2.8 s |
| tt | 2470.0 | on | -57.62 dBc | 3.27 kHz (note 131) | 0.0000 dB | 3.2 s wall |
| tt | 2437.0 | off | -27.82 dB of total | 992.60 kHz (h = 27) | -0.04 dB | 3.1 s wall |
| ss | 2400.39 | on | -48.18 dBc | 389.96 kHz | -0.0005 dB | 2.6 s |
| ss | 2400.39 | off | -1.05 dB of total | 389.86 kHz | -22.35 dB | 2.9 s |
| ss | 2441.7 | on | -57.66 dBc | 3.24 kHz (note 131) | 0.0000 dB | 2.6 s |
| ss | 2441.7 | off | -19.89 dB of total | 399.78 kHz (h = 12) | -0.12 dB | 3.2 s |

`make -C model test` holds the measure to closed forms: made records (J1/J0 between bins, a line at 0.7 f_s
folded, 2 rad against the total power, a bare carrier and a NaN fail), and records of 2^17 cycles of the loop
on the stand-in folder: frac 0.7 with a 50 ps DTC sinusoid (-54.54 against -54.63 dBc at 29.9995 MHz), 2437 MHz
DTC off (-27.79 against -28.04 dB at 992.6 kHz), the truncation line at 2400.39 MHz (note 132).
