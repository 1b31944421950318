# 136 - keep on the twin variables did not keep the twin flops (DR-27)

**Seen.** `yosys -p "read_slang <rtl/ package and modules> --top mango_ctrl; synth -top mango_ctrl -flatten;
write_json"` (Yosys 0.69, read_slang built in; scratch under /tmp, 2026-12-21) with `(* keep = 1 *)` on the
declarations of mmd_hold_q and mmd_hold_ref_q in rtl/mango_seq.sv, both still assigned in the one always_ff
of the sequencer's output flops: the netlist kept both names, and both nets (with mmd_hold and mmd_hold_ref)
hung on one `$_DFF_PP1_` cell. Without the attribute the netlist was the same but for the names.

**Cause.** keep on a variable reaches Yosys as an attribute of the wire: opt_clean keeps the wire, but
opt_merge merges the two flops (same type, same D, clock and reset) and drives both kept wires from the one
that is left. The release's twin (docs/notes/92) is gone although its nets are there, so a check of the names
alone would pass.

**Fix.** Each twin in its own always_ff with `(* keep = 1 *)` on the process: read_slang puts a process's
attribute on the flop it makes (a two-flop test module: both `$_DFF_PN1_` cells carry keep and survive), and
opt_merge leaves a cell with keep alone. The same synthesis then gives two `$_DFF_PP1_` cells (mmd_hold_q and
mmd_hold_ref_q each on its own), and after dfflibmap/abc on the kit's typical liberty two flops, each behind
its own output inverter. keep on the variables stays, for their names in the flow's netlist. The flow's own
check of its netlist (both flops by name, distinct drivers) belongs to the flow script.
