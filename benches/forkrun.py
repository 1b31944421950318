"""forkrun: one ngspice transient that splits into two at a given time (the settle run and its plain twin).

    python3 benches/forkrun.py SPEC.json        (run in the decks' folder; SPEC: see below)

The two runs of a pair are the same simulation up to the time where they differ (the settle run's reference
step): this runs the deck once to that time in libngspice, then forks the process, and each copy goes on with
its own value of the deck's external source `sel` (0 in the first branch, 1 in the second; the deck selects its
stimulus with it) and writes its own output. Before the fork the two are one computation, so the pair costs the
first part once (DR-25); after it each branch is an ordinary continuation of the same transient (the same
integration history, time step and breakpoints), as the run that `ngspice -b` makes of the whole deck would be.

SPEC (JSON): {"deck": "pair.sp" (the circuit with its .tran line and no .control),
              "fork_at": seconds, "before": [commands before the run],
              "branches": [{"log": "a.log", "after": [commands]}, {"log": "b.log", "after": [commands]}],
              "one_at_a_time": false (true: the first branch waits until the second has run to its end, so that
              one ngspice runs at a time; the same two continuations)}
Each branch's log holds all that ngspice printed before the fork and then its own part as it comes, as `ngspice -b`
writes a log; before the fork it goes to this script's output. The exit code is non-zero where a branch could not run to its end (ngspice's own error text is in its log).
One thread a run: libngspice runs the transient in this process's own thread (no background thread).
"""
import ctypes
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngshared  # noqa: E402


def main():
    spec = json.load(open(sys.argv[1]))
    lib = ctypes.CDLL(ngshared.LIB)
    text = []                       # what ngspice printed before the fork (each branch's log starts with it)
    sink = [sys.stdout]             # where it goes as it comes: this process's output, then the branch's log
    sel = [0.0]
    quit = []
    forked = []

    def on_print(s, ident, user):
        line = ngshared.line_of(s)
        if not forked:
            text.append(line + "\n")
        sink[0].write(line + "\n")
        sink[0].flush()             # the log grows as the run goes (benches/progress.py reads it)
        return 0

    def on_exit(code, unload, quit_, ident, user):
        quit.append(code)
        return 0

    def on_vsrc(value, t, node, ident, user):
        value[0] = sel[0]
        return 0

    callbacks = [ngshared.SendChar(on_print), ngshared.SendStat(lambda s, i, u: 0), ngshared.ControlledExit(on_exit),
                 ngshared.BGThreadRunning(lambda r, i, u: 0), ngshared.GetVSRCData(on_vsrc)]
    lib.ngSpice_Init(callbacks[0], callbacks[1], callbacks[2], None, None, callbacks[3], None)
    ident = ctypes.c_int(0)
    lib.ngSpice_Init_Sync(callbacks[4], None, None, ctypes.byref(ident), None)

    def command(c):
        if quit:
            return
        if lib.ngSpice_Command(c.encode()) != 0:
            sink[0].write(f"forkrun: error: the command '{c}' failed\n")
            quit.append(1)

    command(f"source {spec['deck']}")
    for c in spec.get("before", []):
        command(c)
    command(f"stop when time > {spec['fork_at']:.9e}")
    command("run")
    command("delete all")              # the stop is met from here on: without this the resume stops at once
    sys.stdout.flush()
    branch = 0
    pid = os.fork()
    if pid == 0:
        branch, sel[0] = 1, 1.0
    forked.append(branch)
    log = open(spec["branches"][branch]["log"], "w")
    log.write("".join(text) + f"forkrun: the two branches share the run to {spec['fork_at']:.6e} s; this is branch "
              f"{branch} (sel = {sel[0]:g})\n")
    sink[0] = log
    child_rc = None                 # the second branch's exit code, once the first has waited for it
    if pid != 0 and spec.get("one_at_a_time"):
        child_rc = os.waitstatus_to_exitcode(os.waitpid(pid, 0)[1])
    command("resume")
    for c in spec["branches"][branch].get("after", []):
        command(c)
    log.close()
    failed = bool(quit)
    if pid == 0:
        os._exit(1 if failed else 0)
    if child_rc is None:
        child_rc = os.waitstatus_to_exitcode(os.waitpid(pid, 0)[1])
    sys.exit(1 if failed or child_rc != 0 else 0)


if __name__ == "__main__":
    main()
