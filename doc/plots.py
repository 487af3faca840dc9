"""Draw the datasheet's plots from the runs that made them (generator of doc/*.png).

    python3 doc/plots.py tuning RUN_DIR   -> doc/tuning_tt.png from RUN_DIR/tuning.csv
    python3 doc/plots.py lock RUN_DIR     -> doc/lock_tt.png from RUN_DIR/loop.txt

RUN_DIR is the folder of a `signoff sim` run (make plots names them). The PNGs are generated files,
committed with this generator; each plot's title names its run and says schematic (transistors).
"""

from __future__ import annotations

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.loop import phase_errors  # noqa: E402
from measure.waves import edges, read_wrdata  # noqa: E402


def tuning(run: Path) -> None:
    data = np.genfromtxt(run / "tuning.csv", delimiter=",", names=True)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for band in range(8):
        sel = data["band"] == band
        ax.plot(data["vctrl_v"][sel], data["f_mhz"][sel], marker="o", ms=3, label=f"band {band}")
    ax.axhspan(400, 800, color="0.92", zorder=0)
    ax.axvspan(0.40, 1.10, color="0.96", zorder=0)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency at the spine end (MHz)")
    ax.set_title("Ring tuning at tt, 27 C, fine 3 (schematic; bench tuning)", fontsize=9)
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/tuning_tt.png")


def lock(run: Path) -> None:
    names = ["v(ref)", "v(fb)", "v(vctrl)"]
    t, w = read_wrdata(run / "loop.txt", names)
    level = 0.9
    ref = edges(t, w["v(ref)"], level)
    fb = edges(t, w["v(fb)"], level)
    t_ref, err, _ = phase_errors(ref, fb)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    a1.plot(t * 1e6, w["v(vctrl)"], lw=0.6)
    a1.set_ylabel("vctrl (V)")
    a1.set_title("Closed loop at tt, N = 32, reference 1 ns late (schematic; bench loop)", fontsize=9)
    a1.grid(alpha=0.3)
    a2.plot(t_ref * 1e6, err * 1e12, marker=".", lw=0.8)
    a2.axhspan(-100, 100, color="0.9", zorder=0)
    a2.set_ylim(-1500, 2500)
    a2.set_ylabel("t_fb - t_ref at the PFD (ps)")
    a2.set_xlabel("time (us)")
    a2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/lock_tt.png")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("tuning", "lock"):
        sys.exit(__doc__)
    {"tuning": tuning, "lock": lock}[sys.argv[1]](Path(sys.argv[2]))
