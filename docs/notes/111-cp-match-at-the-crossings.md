# 111 - The pump's up/down match fails at three of the four corner crossings

**Seen.** main's blocks/cp.sp (2278265; the pump is being redesigned on branch pump, these are the blocks
before it). pfdcp bench, cp_mismatch_pct against cp_match (at most 2 %), 2026-12-20:
- ss devices, 1.14 V, -40 C: **47.9 %** (vctrl 0.25 VDD: up 240.7 uA, down 392.0 uA; 0.75 VDD: 0.9 %).
  `signoff sim signoff/mango.toml pfdcp --corner ss --at temp=-40 --samples 0 --out build/signoff/x-pfdcp-ss-m40`
- ff devices, 1.14 V, 125 C: **4.95 %** (0.75 VDD: up 307.9, down 323.5 uA).
  `signoff sim signoff/mango.toml pfdcp --corner ff --at temp=125 --at vdd=1.14 --samples 0 --out build/signoff/x-pfdcp-ff-125-1v14`
- ff devices, passives wcs (1.26 V, -40 C): **2.53 %** (0.25 VDD: up 295.9, down 288.5 uA), from a scratch copy of
  the bench with the bias nodeset in its cp decks (note 113; the signoff run stopped on a singular matrix).
- ss devices, passives bcs (1.14 V, 125 C): 1.31 %, met.

Scratch decks (/tmp/xcorner/cp{a,b,c,t}: the bench's cp_25 and cp_75 decks of those runs, with `meas ... find
v(xcp.NODE) at=0.99u` added, 10 ns before the first pulse, the servo settled):

| case | vctrl | tl (buffer tail) | dmy | e (servo) | nf |
|---|---|---|---|---|---|
| tt, 0.25 VDD | 0.300 | 0.113 | 0.299 | 0.523 | 0.251 |
| ss -40 C, 0.25 VDD | 0.285 | **0.021** | **0.081** | **0.180** | 0.339 |
| ff 125 C 1.14 V, 0.75 VDD | 0.855 | 0.695 | 0.817 | **1.082** | 0.132 |
| ff wcs, 0.25 VDD | 0.315 | 0.120 | 0.327 | 0.479 | 0.250 |

**Cause.**
- ss, -40 C, bottom of the window: the dummy buffer's NMOS input pair needs a Vgs at 5 uA that vctrl = 0.285 V
  cannot give above the 0.12 V its tail device needs (the comment's own budget, made at ss 125 C, where Vth is
  lower). The tail node falls to 21 mV, the pair's current collapses, M1's copy (MC) falls below MS, and the
  servo integrates e down to 0.18 V, under MT's threshold: no trim at all. Idle, the untrimmed sink (P1 = 1.3 P0)
  pulls dmy to 81 mV, which the buffer cannot source (its 10 uA tail). The pump then runs open, 63 % apart.
- ff, 125 C, 1.14 V, top of the window: the servo is at its rail (e = 1.08 V of 1.14 V) and still short of the
  trim: the down mirror N1 sits at Vgs = 0.13-0.15 V, in weak inversion at 125 C where its Vds (= Vgs) is
  barely 4 kT/q, while ND sits at 0.26-0.55 V, so ND/N1 runs well above 4 and MT (w=4u l=2u) cannot steal
  enough; up at 0.75 VDD is also 3.9 % below its mid-window value (320.3 uA), 0.285 V from the rail.
- ff with passives wcs: the servo is mid-range (e 0.48 V) but the buffer's tail node is at its 0.12 V floor
  and dmy sits 12 mV above vctrl; the residual 7.4 uA was not traced further (not run: a sweep of the tail).

**Fix (proposed to the pump's owner, branch pump; blocks/ not edited here).** The smallest changes that address
each cause, none simulated here: (1) the buffer must work from vctrl = 0.25 VDD at ss -40 C: a PMOS input pair
for the lower half (a complementary pair, or a PMOS-input buffer and the NMOS one switched by the window's
half), since in weak inversion (about 60 mV a decade at -40 C) no practical width brings the NMOS pair's Vgs
0.15 V lower; (2) N1 and ND to a smaller W/L (both, the 4:1 kept) so that N1 leaves weak inversion at ff 125 C,
and MT wider (w=8u) so the servo reaches its trim before e reaches the rail; (3) for the ff-wcs residual, the
buffer's tail XMTL wider at the same current (less than 0.12 V to saturate), a guess until its cause is traced.
Each then needs the pfdcp bench at the four crossings and the spec's corners, and the crossings kept as rows
(docs/corners.md).
