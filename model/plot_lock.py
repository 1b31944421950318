"""Lock transient of the C++ model: vtune, the VCO frequency (mean over each reference period) and fb - ref
against time, from the CSV that `mango_model ... run --channel F --trace FILE` writes.

    python3 model/plot_lock.py TRACE.csv OUT.png "title"

Time counts from the reset's release (Verilated mango_ctrl) or from the near-lock start (stand-in logic).
"""
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    path, out = sys.argv[1], sys.argv[2]
    title = sys.argv[3] if len(sys.argv) > 3 else path
    runs = {}
    with open(path) as f:
        for row in csv.DictReader(f):
            runs.setdefault(row["dtc"], []).append(row)
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    for dtc, rows in sorted(runs.items(), reverse=True):
        lab = "DTC on" if dtc == "1" else "DTC off"
        t = [float(r["t_us"]) for r in rows]
        ax[0].plot(t, [float(r["vtune_v"]) for r in rows], lw=0.8, label=lab)
        ax[1].plot(t, [float(r["f_mhz"]) for r in rows], lw=0.6, label=lab)
        pe = [(x, float(r["pfd_error_ps"])) for x, r in zip(t, rows) if r["pfd_error_ps"] != "nan"]
        ax[2].plot([x for x, _ in pe], [y for _, y in pe], ".", ms=1.5, label=lab)
    ax[0].set_ylabel("vtune (V)")
    ax[1].set_ylabel("f (MHz)")
    ax[2].set_ylabel("fb - ref (ps)")
    ax[2].set_ylim(-400, 400)
    ax[2].set_xlabel("time (us)")
    ax[0].legend(fontsize=7)
    ax[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
