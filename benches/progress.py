"""Progress of a loop bench run while it runs (make loop): every 30 s, each ngspice run's simulated time against
its total, read from the run folder's decks (.tran's stop time) and logs (ngspice's "Reference value" lines).

    python3 benches/progress.py OUTDIR      (until killed; make loop starts and stops it)
"""
import glob
import os
import re
import sys
import time

WATCH = ("settle", "settle_start", "settle_pair", "settle_plain", "tc_plain", "tc_late", "tc_start_a", "tc_start_b")
PAIR = {"settle": "settle_pair", "settle_plain": "settle_pair"}   # the forked pair's branches: their deck


def tran_stop(deck):
    m = re.search(r"(?m)^\.tran\s+\S+\s+(\S+)", open(deck).read())
    return float(m.group(1)) if m else None


def now(log):
    with open(log, "rb") as f:
        f.seek(max(0, os.path.getsize(log) - 400))
        tail = f.read().decode(errors="replace")
    vals = re.findall(r"Reference value\s*:\s*(\S+)", tail)
    return float(vals[-1]) if vals else None


def main():
    out, t0 = sys.argv[1], time.time()
    while True:
        time.sleep(30)
        parts = []
        for name in WATCH:
            decks = glob.glob(os.path.join(out, "**", f"{name}.sp"), recursive=True)
            if not decks and name in PAIR:       # a branch of the forked pair (benches/forkrun.py)
                decks = [os.path.join(os.path.dirname(d), f"{name}.sp") for d in
                         glob.glob(os.path.join(out, "**", f"{PAIR[name]}.sp"), recursive=True)]
            for deck in decks:
                log = deck[:-3] + ".log"
                if not os.path.exists(deck):
                    deck = os.path.join(os.path.dirname(deck), f"{PAIR[name]}.sp")
                stop = tran_stop(deck)
                t = now(log) if os.path.exists(log) else None
                if stop and t is not None:
                    parts.append(f"{name} {t * 1e6:.3f} of {stop * 1e6:.3f} us ({100 * t / stop:.0f} %)")
        print(f"[{(time.time() - t0) / 60:.1f} min] " + ("; ".join(parts) if parts else "characterising"),
              file=sys.stderr, flush=True)


if __name__ == "__main__":
    main()
