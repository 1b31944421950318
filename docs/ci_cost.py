"""Write docs/ci-cost.md from sign-off run folders (make ci-cost NAME="<the run>" RUN="<folder> [<folder> ...]").

Each bench run under signoff leaves spec/<bench>/<where>/command.log, whose last figure is cpu_min
(benches/spicelib.py, benches/cpu.py: the run's own and its children's user and system time). The first folder
is the CI run's (its configurations' folders joined by '+': build/signoff/mango+build/signoff/window); a bench
or a corner that run did not finish is taken from the later folders (runs of
`signoff sim ... --out FOLDER`), and the table says which. For every row's bench the runs CI makes are counted
(RUNS: corners, samples, crossings and the faults' reruns), a run missing everywhere is estimated from the
bench's other runs and marked so. Its wall time is read from the folder's files: header.spice (written when
the run starts) to command.log (written to its end). The table gives, a bench: runs, CPU minutes, the largest
run, processes at once, share; the sum over 8 cores is set beside the CI run's own span.
The file it writes says that it is generated, by this script, from which runs.
"""
import glob
import os
import re
import sys

# ngspice (or model) processes each bench starts at once, from the bench scripts (one slot each in signoff)
PROCESSES = {
    "loop": "3 (settle run, forked in two 1 ns before the step; the ten-cycle pair forked, one branch at a time; "
            "a probe first)",
    "model": "2 (characterisation); 1 a sample (its DTC deck paced)",
    "dtc": "1 (paced)",
    "vco": "2", "mmd": "2", "pfdcp": "2", "cpslope": "2", "lfpm": "1", "logic": "1 (no ngspice)", "lockdisc": "2",
    "cpmatch": "2", "dtcphase": "2 (the sweep's halves; a deck a bracket)", "window": "2",
}
# the runs that `signoff run signoff/mango.toml` and `signoff run signoff/window.toml` make of each bench (rows'
# corners, samples, crossings, faults)
RUNS = {
    "vco": ["tt", "ss", "ff"],
    "model": ["tt", "ss", "ff", "ss_temp_-40"] + [f"ss_sample_{k}" for k in range(1, 11)],
    "pfdcp": ["tt", "ss", "ff"],
    "dtc": ["tt", "ss", "ff"] + [f"ss_sample_{k}" for k in range(1, 25)],
    "loop": ["tt", "ss", "ff"],
    "logic": ["tt", "fault logic_band_err_on_fallback"],
    "mmd": ["tt", "ss", "ff", "ff_temp_125_vdd_1.14"],
    "lfpm": ["tt", "fault lf_c1_quarter"],
    "lockdisc": ["tt", "ss", "ff"],
    "cpslope": ["tt", "ss", "ff"],
    "cpmatch": ["ss_temp_-40", "fault cp_sink_switches_quarter"],
    "dtcphase": ["tt", "ss", "ff", "fault dtc_latch_clock_inverted"],
    "window": ["tt", "ss", "ff", "ss_cold", "ff_hot_lv", "ff_pwcs", "ss_pbcs", "ss_pbcs_cold", "ff_pwcs_hot"],
}
CORES = 8


def read(folder):
    out = {}
    for log in glob.glob(os.path.join(folder, "spec", "*", "**", "command.log"), recursive=True):
        d = os.path.dirname(log)
        rel = os.path.relpath(d, os.path.join(folder, "spec")).split(os.sep)
        m = re.findall(r"^cpu_min = (\S+)$", open(log, errors="replace").read(), re.M)
        if not m:
            continue
        hdr = os.path.join(d, "header.spice")
        start = os.path.getmtime(hdr) if os.path.exists(hdr) else os.path.getmtime(log)
        out[(rel[0], "/".join(rel[1:]))] = dict(cpu=float(m[-1]), start=start, end=os.path.getmtime(log),
                                                src=folder)
    # the faults' reruns: faults/NAME/run/spec/BENCH/CORNER/command.log, counted as "fault NAME"
    for log in glob.glob(os.path.join(folder, "faults", "*", "run", "spec", "*", "*", "command.log")):
        parts = os.path.relpath(log, os.path.join(folder, "faults")).split(os.sep)
        m = re.findall(r"^cpu_min = (\S+)$", open(log, errors="replace").read(), re.M)
        if m:   # a fault whose row has several corners reruns each: their CPU minutes summed
            k = (parts[3], f"fault {parts[0]}")
            prev = out.get(k, dict(cpu=0.0))
            out[k] = dict(cpu=prev["cpu"] + float(m[-1]), start=os.path.getmtime(log), end=os.path.getmtime(log),
                          src=folder)
    return out


def main():
    name, folders = sys.argv[1], sys.argv[2:]
    ci_folders = folders[0].split("+")
    ci = {}
    for f in ci_folders:
        ci.update(read(f))
    rest = {}
    for f in folders[1:]:
        for k, v in read(f).items():
            rest.setdefault(k, v)
    if not ci:
        sys.exit(f"ci_cost: no run in {' '.join(ci_folders)} printed cpu_min")
    t0, t1 = min(r["start"] for r in ci.values()), max(r["end"] for r in ci.values())
    rows, total, estimated = [], 0.0, []
    for bench, wheres in RUNS.items():
        got, sources, est = [], set(), 0
        for w in wheres:
            base = w.split(" ")[0] if not w.startswith("fault") else "tt"
            # a corner run with its own values given as --at (ff at -40 C, 1.26 V) is that corner's run
            own = {"ff": "ff_temp_-40.0_vdd_1.26", "ss": "ss_temp_125.0_vdd_1.14", "tt": "tt_temp_27.0_vdd_1.2"}
            r = (ci.get((bench, w)) or rest.get((bench, w)) or rest.get((bench, own.get(w, "")))
                 or (rest.get((bench, base)) if w.startswith("fault") else None))
            if r:
                got.append(r["cpu"])
                sources.add("CI" if r["src"] in ci_folders else os.path.basename(r["src"].rstrip("/")))
            else:
                est += 1
        if not got:
            rows.append((bench, len(wheres), None, None, "not run"))
            continue
        mean = sum(got) / len(got)
        cpu = sum(got) + est * mean
        if est:
            estimated.append(f"{bench} ({est} of {len(wheres)} runs at the mean of the others)")
        total += cpu
        rows.append((bench, len(wheres), cpu, max(got), ", ".join(sorted(sources)) + (f"; {est} estimated" if est else "")))
    lines = ["# CI's cost by bench",
             "",
             f"Generated by `make ci-cost` (docs/ci_cost.py) from {name}; do not edit.",
             "",
             "| bench | runs in CI | CPU minutes | largest run | processes at once | share | from |",
             "|---|---|---|---|---|---|---|"]
    for bench, n, cpu, big, src in sorted(rows, key=lambda r: -(r[2] or 0)):
        if cpu is None:
            lines.append(f"| {bench} | {n} | - | - | {PROCESSES.get(bench, '?')} | - | {src} |")
        else:
            lines.append(f"| {bench} | {n} | {cpu:.0f} | {big:.1f} | {PROCESSES.get(bench, '?')} | "
                         f"{100 * cpu / total:.1f} % | {src} |")
    done = sum(r["cpu"] for r in ci.values())
    lines += ["",
              f"Sum: {total:.0f} CPU minutes, over {CORES} cores {total / CORES:.0f} minutes of the machine's time. "
              f"The CI run's own part: {done:.0f} CPU minutes in {len(ci)} finished runs over its first "
              f"{(t1 - t0) / 60:.1f} minutes ({done / ((t1 - t0) / 60):.1f} CPU minutes a minute on {CORES} cores).",
              ""]
    if estimated:
        lines += ["Estimated (no finished run): " + "; ".join(estimated) + ".", ""]
    sys.stdout.write("\n".join(lines))


if __name__ == "__main__":
    main()
