# 94 - The logic bench hung when two Verilated models were deleted newest last

**Seen.** `make -C tb logic-bench` (2026-12-20, stand-in folder), after the integer-mode run was added beside
the DTC-off run in one case: the bench stopped in the DTC-off case and stayed at 0 % CPU for 10 minutes. A
backtrace (gdb, attached to it): the main thread in `pthread_mutex_lock` under `VerilatedScope::~VerilatedScope`
under `~Vmango_ctrl_l1`, deleting the first of the case's two models; seven more threads idle in a Verilator
thread pool. A scratch program (/tmp/lbench/two.cpp) that makes two MangoCtrl and lets them go out of scope
hangs the same way; deleting the older one first does not. Built without model/mango_ctrl.vlt (commit 6aad711)
it does not hang in either order.

**Cause.** Verilator 5.046 keeps one current context a thread (`Verilated::threadContextp`), set by each
VerilatedContext made and not cleared when a context is deleted. A model's public scopes (mango_ctrl.vlt's
public_flat_rd makes some) insert and erase themselves in that current context, not in their own. With two
models alive the second context is current; deleting the second model and its context leaves the pointer on
freed memory, and the first model's scopes then lock a mutex in it. Each context also starts a pool of
(cores - 1) idle threads with its model, as Verilator's default is the machine's parallelism.

**Fix.** MangoCtrl and DsmCtrl (model/src/ctrl_mango.cpp, ctrl_dsm.cpp) make their context current before
deleting the model, delete model and context, then make the default context current; their contexts are made
with `threads(1)`, so no pool is started. Rerun: the scratch program ends in both orders; `make -C tb
logic-bench` failures = 0 in 41 s with its build; `make -C model test` MODEL TEST PASS; lock_time unchanged
(10.19 us).
