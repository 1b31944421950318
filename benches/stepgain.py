"""stepgain: DR-19's check of step_error_pct's reading, outside CI: the model's step at 0.7, 0.9, 1.0 and 1.4 times
its loop gain against one transistor record.

    python3 benches/stepgain.py LOOP_RUN OUT      (LOOP_RUN: a loop bench's run folder, e.g.
                                                   build/signoff/loop-tt/spec/loop/tt; OUT: a scratch folder)

The loop gain is scaled by the pump: a copy of the run's characterisation with every current of cp.csv times k.
Each model step is read on the fit the loop bench uses (benches/stepfit.py) and held, figure by figure, against
the transistor figures that the run's log printed ("step agreement: NAME transistors V, ..."), with the same
max(a/b, b/a) - 1. A model response still outside 10 % of the step at the end of its 1 us record has its settling
read on its fit extrapolated to 2.9 us (said so in the line). No row reads this; docs/notes/149 records a run.
"""
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicelib  # noqa: E402
import stepfit  # noqa: E402

GAINS = (0.7, 0.9, 1.0, 1.4)
FIGS = ("step_overshoot_ps", "step_rise_ns", "step_settle_ns", "diff_drop_ps")


def scaled_char(src, dst, k):
    """A copy of the characterisation folder src in dst with the pump's currents times k."""
    shutil.rmtree(dst, ignore_errors=True)
    shutil.copytree(src, dst)
    path = os.path.join(dst, "cp.csv")
    out = []
    for line in open(path).read().splitlines():
        f = line.split(",")
        if len(f) == 4 and not line.startswith("#") and f[0] != "code":
            f[2], f[3] = f"{float(f[2]) * k:.6e}", f"{float(f[3]) * k:.6e}"
        out.append(",".join(f))
    with open(path, "w") as fh:
        fh.write("\n".join(out) + "\n")


def main():
    run, out = sys.argv[1], sys.argv[2]
    os.makedirs(out, exist_ok=True)
    log = open(os.path.join(run, "command.log")).read()
    trans = {m.group(1): float(m.group(2)) for m in
             re.finditer(r"(?m)^step agreement: (\w+) transistors ([-+0-9.eE]+),", log)}
    if set(trans) != set(FIGS):
        spicelib.fail(f"{run}/command.log: the transistor figures {sorted(trans)}, {list(FIGS)} expected")
    cmd0 = open(os.path.join(run, "model_step.log")).readline().split()     # the loop bench's model step command
    step_ps = float(cmd0[cmd0.index("--step-ps") + 1])
    print("transistors: " + ", ".join(f"{n} {trans[n]:.4g}" for n in FIGS))
    for k in GAINS:
        char = os.path.join(out, f"char_x{k}")
        scaled_char(os.path.join(run, "char"), char, k)
        cmd = list(cmd0)
        cmd[cmd.index("--char") + 1] = char
        trace = os.path.join(out, f"step_x{k}.csv")
        cmd[cmd.index("--trace") + 1] = trace
        r = subprocess.run(cmd, capture_output=True, text=True)
        if r.returncode != 0:
            spicelib.fail(f"model step at x{k}: exit {r.returncode}: {r.stderr.strip()[-300:]}")
        note = ""
        try:
            mf = stepfit.fit(*stepfit.read_trace(trace), step_ps)
        except ValueError as err:
            mf = stepfit.fit(*stepfit.read_trace(trace), step_ps, span_ns=2900.0)
            note = f" ({err}; its settling read on the fit extrapolated to 2.9 us)"
        model = dict(step_overshoot_ps=mf["overshoot_ps"], step_rise_ns=mf["rise_ns"], step_settle_ns=mf["settle_ns"],
                     diff_drop_ps=spicelib.need(spicelib.measures(r.stdout), "diff_drop_ps")[0])
        errs = {n: 100 * stepfit.error(trans[n], model[n]) for n in FIGS}
        print(f"loop gain x{k}: " + ", ".join(f"{n} {model[n]:.4g} ({errs[n]:.1f} %)" for n in FIGS)
              + f"; step_error_pct {max(errs.values()):.1f} %{note}")


if __name__ == "__main__":
    main()
