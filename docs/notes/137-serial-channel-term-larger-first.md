# 137 - the serial channel term first made the registers larger (DR-27)

**Seen.** Yosys 0.69 (`read_slang`, `synth -flatten`, `dfflibmap` and `abc` on
sg13g2_stdcell_typ_1p20V_25C.lib, `stat -liberty`; scratch, 2026-12-21), mango_regs alone:
- HEAD (icp_code's 8 x 14 multiply every cycle): 19,680 um²; the same with the multiply taken out: 13,100 um²,
  so the multiply was about 6,600 um² (13 % of mango_ctrl's 49,268 um² in the same run, not half);
- first serial cut (a 22-bit accumulator, a 22-bit addend shifted left each step, an 8-bit slope register, a
  7-bit term register, N's copy): 21,251 um², 1,571 um² more than the multiply it replaced.

**Cause.** 77 flops at about 49 um² each (sg13g2_dfrbpq_1) cost more than the array of adders: a serial
multiplier saves area only when it keeps few bits.

**Fix.** The textbook shift-add in one 23-bit register {A, Q}: Q starts as the slope and its bits are
consumed from the bottom while the product's low bits shift in; N0 - N is formed combinationally each cycle
(its inputs hold while the product runs, and a change restarts it); no term register: icp_q holds while the
product runs (8 cycles) and the term is rounded from the product when it is taken. 41 flops in all (with N's
copy for the change test and the step count): 17,968 um² (1,712 um² below HEAD). mango_ctrl as a whole:
49,653 um² against HEAD's 49,268, the lock detector's qualification (run and settle counters, the window's
flag, the synchroniser) adding about 1,300 um². Checked: 3000 random slope, N0 and N against the formula in an
Icarus scratch bench (0 wrong; reset: icp_o holds IcpReset throughout), and the logic bench's icp check at
every lock (the pump table's code for the band and FCW).
