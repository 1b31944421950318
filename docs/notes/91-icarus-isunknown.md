# 91 - The reset test failed every register read: Icarus's $isunknown of a concatenation

**Seen.** First run of tb_mango_ctrl_reset (`make -C tb`): 23 failures, every register read among them,
although each read returned its reset value with pslverr 0 and pready 1 (printed beside the check).

**Cause.** Icarus 13 (v13_0) returned 1 for `$isunknown({rd, err, rdy})`, a concatenation of module variables
each of whose bits was 0 or 1; the same call on a continuous-assigned wire gave the right answer. A bench that
trusts it can pass an x (if it ever returns 0 wrongly) as easily as it fails a good read.

**Fix.** The bench tests every bit with `=== 1'bx` and `=== 1'bz` in its own function `unknown()`; no
$isunknown is left in tb/. Rerun: failures = 0; a mutant with band_o reset to x fails both output checks.
