"""Shared plumbing of the bench scripts: corner from signoff, ngspice runs, figures.

A bench script runs under `signoff sim` or `signoff run` as a command bench. signoff sets
SIGNOFF_HEADER (models, temperature, .param vdd), SIGNOFF_NETLIST (the listed cells) and
SIGNOFF_DIR (this run's own folder). Decks are written there and run one thread each.
"""
import atexit
import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class BenchError(Exception):
    pass


def cpu_minutes():
    """This bench's CPU time so far: its own and its waited children's (every ngspice, the model, the builds)
    user and system time, in minutes."""
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60


def _print_cpu():
    print(f"cpu_min = {cpu_minutes():.4g}", flush=True)


# Every bench prints its CPU time as its last figure, on a failure too (DR-25; docs/ci-cost.md reads it).
atexit.register(_print_cpu)


# CI's critical path is the loop bench's settle run: signoff starts it behind the 46 runs of the rows before it and
# counts every run as one core, so while the loops run, more ngspice than cores share the machine (docs/notes/147).
# Every other bench runs its processes (its children inherit it) this much nicer, so that the loop's get the
# cores first and the rest take what is left; the work done is the same.
NICE_BESIDE_LOOP = 5
_niced = []


def env(critical=False):
    """The corner that signoff gives this run. Benches run only under signoff. critical: the loop bench, which keeps
    the default priority; any other bench lowers its own by NICE_BESIDE_LOOP (once a process)."""
    if not critical and not _niced:
        os.nice(NICE_BESIDE_LOOP)
        _niced.append(NICE_BESIDE_LOOP)
    try:
        e = dict(corner=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                 temp=float(os.environ["SIGNOFF_TEMP"]), header=os.environ["SIGNOFF_HEADER"],
                 netlist=os.environ["SIGNOFF_NETLIST"], dir=os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"{missing} is not set: run the bench through `signoff sim signoff/mango.toml BENCH --corner tt`")
    e["seed"] = os.environ.get("SIGNOFF_SEED", "")
    os.makedirs(e["dir"], exist_ok=True)
    return e


def fail(why):
    """A bench that can't measure exits non-zero; a missing figure is never printed as 0."""
    print(f"bench error: {why}", file=sys.stderr)
    sys.exit(1)


def spiceinit(folder):
    """ngspice start-up file beside the decks: the kit's OSDI models, one thread, kit cells on the path."""
    osdi = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
             *(f"osdi {osdi}/{m}.osdi" for m in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")),
             f"setcs sourcepath = ( $sourcepath {ROOT} {folder} )"]
    text = "\n".join(lines) + "\n"
    path = os.path.join(folder, ".spiceinit")
    if os.path.exists(path) and open(path).read() == text:
        return
    # written aside and renamed, so that a run starting in parallel never reads half a file
    tmp = f"{path}.{os.getpid()}.{threading.get_ident()}"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


PACEDRUN = os.path.join(ROOT, "benches", "pacedrun.py")


def argv(deck_file, text):
    """The command that runs a deck: `ngspice -b`, or benches/pacedrun.py for a deck that names windows of a finer
    largest step ('* pacedrun' lines: the DTC's decks, docs/notes/148)."""
    if re.search(r"(?m)^\*\s*pacedrun fine", text):
        return [sys.executable, PACEDRUN, deck_file]
    return ["ngspice", "-b", deck_file]


def run(folder, name, deck):
    """Write NAME.sp into FOLDER and run it in batch mode; return its output. Any error fails the bench."""
    spiceinit(folder)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    log = os.path.join(folder, name + ".log")
    envv = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        rc = subprocess.call(argv(name + ".sp", deck), cwd=folder, stdout=out,
                             stderr=subprocess.STDOUT, env=envv)
    text = open(log, errors="replace").read()
    check_log(name, text, rc, log)
    return text


def run_pair(folder, name, text, fork_at, before, after, one_at_a_time=False):
    """The forked pair (benches/forkrun.py): NAME.sp (no .control) run once to fork_at with the commands before,
    then as two branches, the first with the deck's external source sel = 0 and the second with sel = 1 (after:
    {tag: commands}, in that order), each writing TAG.log and what its commands write. one_at_a_time: the second
    branch runs to its end before the first goes on (one ngspice at a time). Returns ({tag: log}, wall seconds);
    any error fails the bench, as run()."""
    t0 = time.time()
    spiceinit(folder)
    with open(os.path.join(folder, name + ".sp"), "w") as f:
        f.write(text)
    tags = list(after)
    spec = dict(deck=name + ".sp", fork_at=fork_at, before=before, one_at_a_time=one_at_a_time,
                branches=[dict(log=tag + ".log", after=after[tag]) for tag in tags])
    with open(os.path.join(folder, name + ".json"), "w") as f:
        json.dump(spec, f, indent=1)
    envv = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")   # as run()
    with open(os.path.join(folder, name + ".log"), "w") as out:
        rc = subprocess.call([sys.executable, os.path.join(ROOT, "benches", "forkrun.py"), name + ".json"],
                             cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=envv)
    logs = {}
    for tag in tags:
        path = os.path.join(folder, tag + ".log")
        if not os.path.isfile(path):
            raise BenchError(f"forked run {name}: no {tag}.log (exit {rc}; see {name}.log)")
        logs[tag] = open(path, errors="replace").read()
        check_log(f"{tag} (forked run {name})", logs[tag], 0, path)
    if rc != 0:
        raise BenchError(f"forked run {name}: exit {rc} (see {name}.log and the branches' logs)")
    return logs, time.time() - t0


def check_log(name, text, rc, where):
    """An ngspice run's log: an error line or a non-zero exit fails the bench."""
    bad = re.search(r"(?im)^.*(error|fatal|aborted|timestep too small|singular matrix).*$", text)
    if rc != 0 or bad:
        raise BenchError(f"ngspice {name}: exit {rc}; {bad.group(0).strip() if bad else 'see ' + where}")


def measures(text):
    """name = value lines that .meas and echo print, as floats; a failed measure is absent."""
    found = {}
    for m in re.finditer(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", text):
        try:
            found[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    for m in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*failed", text):
        found.pop(m.group(1).lower(), None)
    return found


def need(found, *names):
    """The named measures, or a bench error naming the first that is missing."""
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise BenchError(f"measure {missing[0]} failed")
    return [found[n.lower()] for n in names]


def figure(name, value, fmt="{:.4g}"):
    """Print one figure for signoff; a value that is not finite fails the bench."""
    if value is None or not math.isfinite(value):
        fail(f"figure {name} is not finite ({value})")
    print(f"{name} = " + fmt.format(value), flush=True)


def seconds(value):
    """A SPICE time ('5p', '10n', 2e-12) in seconds."""
    if isinstance(value, (int, float)):
        return float(value)
    m = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([fpnum]?)s?\s*", str(value))
    if not m:
        raise ValueError(f"not a time: {value!r}")
    return float(m.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[m.group(2)]


def read_wrdata(path):
    """Columns of an ngspice wrdata file (x y pairs per vector) as lists of floats."""
    rows = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if parts:
                rows.append([float(p) for p in parts])
    return [list(c) for c in zip(*rows)] if rows else []


def header_lines(e):
    """The corner's header and the cells, as a deck includes them."""
    return f".include {e['header']}\n.include {e['netlist']}\n"
