# ---------------------------------------------------------------------------
# plot_lock.py: lock transient plot from a settling run
# ---------------------------------------------------------------------------
"""Writes doc/img/lock_transient.png from the folder of a settle run.

    python3 tools/plot_lock.py build/signoff/loft.sim.settle/spec/settle/tt
"""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loopdeck
import loopmeas


def main(folder, output=ROOT / "doc" / "img" / "lock_transient.png"):
    folder = pathlib.Path(folder)
    settle = loopdeck.read_table(folder / "settle" / "loop_settle.txt")
    response = np.loadtxt(folder / "phase_response.txt", ndmin=2)
    time, vdd = settle["time"], 1.2
    ref_edges = loopmeas.crossings(time, settle["v(ref_pfd)"], vdd / 2)
    enabled = time[np.argmax(settle["v(en_pfd)"] > vdd / 2)]
    ref_edges = ref_edges[ref_edges > enabled]
    cycles = (ref_edges[:response.shape[0]] - ref_edges[0]) * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot((time - ref_edges[0]) * 1e6, settle["v(vctrl)"], lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title("Settling run at tt: transistor PFD, pump and filter, behavioural ring and divider",
                  fontsize=8)
    bottom.plot(cycles, response[:, 0] * 1e12, lw=0.8, label="ngspice run")
    bottom.plot(cycles, response[:, 1] * 1e12, lw=0.8, ls="--", label="loop model")
    bottom.set_ylabel("phase error, 16-cycle mean (ps)")
    bottom.set_xlabel("time from PFD enable (us)")
    bottom.legend(fontsize=8)
    top.set_xlim(left=-0.2)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1])
