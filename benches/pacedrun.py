"""pacedrun: one ngspice deck whose largest time step is finer inside given windows than between them.

    python3 benches/pacedrun.py DECK.sp         (run in the deck's folder; its output is the run's log)

ngspice takes one largest time step a transient. A DTC deck needs 5 ps while a conversion runs (a code's own
truncation error within 0.1 LSB: docs/notes/75) but nothing switches in the idle half of each reference period
between conversions, where that step only costs time (docs/notes/147, 148). This runs the deck in libngspice
with its synchronisation callback (ngSpice_Init_Sync's GetSyncData), which ngspice calls before every time
step with the step it chose (its truncation-error control, its largest step and its breakpoints already
applied): inside a window the step is cut to the deck's fine step; a step that would pass a window's start
is cut to end there. The callback only ever shortens a step, so between the windows the solver keeps its own
error control under the deck's coarse largest step.

The deck names its windows in comment lines, and sets its coarse step where the variable `paced` is set:

    * pacedrun fine 5e-12
    * pacedrun window 1.2e-09 6.9e-09          (one line a window, in seconds, in time order)
    .control
    if $?paced
      tran 2p 2.57e-07 0 50p
    else
      tran 2p 2.57e-07 0 5p                   (`ngspice -b DECK.sp` runs the fine step throughout)
    end

A deck without these lines is refused (spicelib.argv runs it with `ngspice -b`). One thread: libngspice runs the
transient in this process's own thread. The exit code is non-zero where a command of ngspice failed or it quit
(its own error text is in the output; spicelib.check_log reads the log's error lines) or the deck names no
windows.
"""
import bisect
import ctypes
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngshared  # noqa: E402


def windows_of(text):
    """(fine step, [(start, end), ...]) from the deck's pacedrun comment lines."""
    fine = re.search(r"(?m)^\*\s*pacedrun fine\s+(\S+)", text)
    wins = [(float(a), float(b)) for a, b in re.findall(r"(?m)^\*\s*pacedrun window\s+(\S+)\s+(\S+)", text)]
    if not fine or not wins:
        raise ValueError("the deck names no '* pacedrun fine' step or no '* pacedrun window'")
    if any(b <= a for a, b in wins) or any(wins[i + 1][0] < wins[i][1] for i in range(len(wins) - 1)):
        raise ValueError("pacedrun windows must be (start < end) and in time order, not overlapping")
    return float(fine.group(1)), wins


def main():
    deck = sys.argv[1]
    try:
        fine, wins = windows_of(open(deck).read())
    except (OSError, ValueError) as why:
        print(f"pacedrun: error: {deck}: {why}")
        sys.exit(2)
    starts = [a for a, _ in wins]
    lib = ctypes.CDLL(ngshared.LIB)
    quit = []
    cut = [0]

    def on_print(s, ident, user):
        sys.stdout.write(ngshared.line_of(s) + "\n")
        sys.stdout.flush()
        return 0

    def on_exit(code, unload, quit_, ident, user):
        quit.append(code)
        return 0

    def on_sync(t, delta, olddelta, redo, ident, loc, user):
        """Shorten the step ngspice chose from time t: to the fine step inside a window, to a window's start
        before it. Never lengthen it; never ask for a step to be redone (return 0)."""
        d = delta[0]
        i = bisect.bisect_right(starts, t) - 1           # the last window that starts at or before t
        if i >= 0 and t < wins[i][1]:
            limit = fine
        elif i + 1 < len(wins):
            gap = starts[i + 1] - t
            limit = gap if gap > fine else fine
        else:
            return 0
        if d > limit:
            delta[0] = limit
            cut[0] += 1
        return 0

    callbacks = [ngshared.SendChar(on_print), ngshared.SendStat(lambda s, i, u: 0), ngshared.ControlledExit(on_exit),
                 ngshared.BGThreadRunning(lambda r, i, u: 0), ngshared.GetSyncData(on_sync)]
    lib.ngSpice_Init(callbacks[0], callbacks[1], callbacks[2], None, None, callbacks[3], None)
    ident = ctypes.c_int(0)
    lib.ngSpice_Init_Sync(None, None, callbacks[4], ctypes.byref(ident), None)

    for c in ("set paced", f"source {deck}"):
        if quit:
            break
        if lib.ngSpice_Command(c.encode()) != 0:
            print(f"pacedrun: error: the command '{c}' failed")
            quit.append(1)
    print(f"pacedrun: {len(wins)} windows at {fine:g} s; {cut[0]} steps shortened by them")
    sys.stdout.flush()
    sys.exit(1 if quit and quit[0] != 0 else 0)


if __name__ == "__main__":
    main()
