# ------------------------------------------------------------------------------------------------
# plots.py: the datasheet's tuning and lock plots
# ------------------------------------------------------------------------------------------------
from __future__ import annotations

import sys
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.loop import phase_errors  # noqa: E402
from measure.waves import edges, read_wrdata  # noqa: E402
from model.budget import Loop  # noqa: E402
from model.step import step_response  # noqa: E402


USAGE = "python3 doc/plots.py tuning|lock RUN_DIR  (the folder of a signoff sim run of bench tuning or loop)"


def run_date(run: Path) -> str:
    """The day a run's command.log was last written, UTC."""
    log = run / "command.log"
    if not log.exists():
        sys.exit(f"{log} is missing")
    return datetime.fromtimestamp(log.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")


def tuning(run: Path) -> None:
    data = np.genfromtxt(run / "tuning.csv", delimiter=",", names=True)
    fig, ax = plt.subplots(figsize=(7, 4), dpi=100)
    for band in range(8):
        sel = data["band"] == band
        ax.plot(data["vctrl_v"][sel], data["f_mhz"][sel], marker="o", ms=3, label=f"band {band}")
    ax.axhspan(400, 800, color="0.92", zorder=0)
    ax.axvspan(0.50, 0.95, color="0.96", zorder=0)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("ring frequency at d2s's ck (MHz)")
    ax.set_title("Ring tuning at tt, 27 C, fine 3 (extracted ring core, other blocks schematic)\n"
                 f"signoff sim bench/dev/plots.toml tuning --corner tt, {run_date(run)}", fontsize=9)
    ax.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/tuning_tt.png")


def printed(run: Path, names: list[str]) -> dict[str, float]:
    """Figures a bench printed as 'name = value' in its command.log."""
    found = {}
    for line in (run / "command.log").read_text().splitlines():
        key, eq, value = line.partition(" = ")
        if eq and key.strip() in names:
            found[key.strip()] = float(value)
    missing = [n for n in names if n not in found]
    if missing:
        sys.exit(f"{run}/command.log lacks {', '.join(missing)}")
    return found


def lock(run: Path) -> None:
    t, w = read_wrdata(run / "settle.txt", ["v(ref)", "v(fb)", "v(vctrl)"])
    level = 0.9
    ref = edges(t, w["v(ref)"], level)
    fb = edges(t, w["v(fb)"], level)
    t_ref, err, _ = phase_errors(ref, fb)
    f = printed(run, ["loop_vpre_v", "loop_kvco_mhz_per_v", "model_icp_ua", "model_lpf_r_kohm",
                      "model_lpf_c1_pf", "model_lpf_c2_pf", "settle_step_mismatch_pct"])
    loop = Loop(icp=f["model_icp_ua"] * 1e-6, r=f["model_lpf_r_kohm"] * 1e3, c1=f["model_lpf_c1_pf"] * 1e-12,
                c2=f["model_lpf_c2_pf"] * 1e-12, kvco=f["loop_kvco_mhz_per_v"] * 1e6, n=32)
    ref_m, fb_m = step_response(loop, ref, float(fb[0]), 800e6, f["loop_vpre_v"], float(t[-1]))
    t_m, err_m, _ = phase_errors(ref_m, fb_m)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    a1.plot(t * 1e6, w["v(vctrl)"], lw=0.6)
    a1.set_ylabel("vctrl (V)")
    a1.set_title("Phase step at tt, N = 32, reference 1 ns late (loop bench, settling run:\n"
                 "regulator, pfd, pump, filter and vwin schematic; ring behavioural, fitted to the\n"
                 f"extracted core); signoff sim signoff/chargetileclock.toml loop --corner tt, {run_date(run)}",
                 fontsize=8)
    a1.grid(alpha=0.3)
    a2.plot(t_ref * 1e6, err * 1e12, marker=".", lw=0.8, label="settling run")
    a2.plot(t_m * 1e6, err_m * 1e12, lw=0.8, ls="--", label=f"model (step mismatch {f['settle_step_mismatch_pct']:.1f} %)")
    a2.axhspan(-100, 100, color="0.9", zorder=0)
    a2.set_ylabel("t_fb - t_ref at the PFD (ps)")
    a2.set_xlabel("time (us)")
    a2.legend(fontsize=8)
    a2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/lock_tt.png")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("tuning", "lock"):
        sys.exit(USAGE)
    {"tuning": tuning, "lock": lock}[sys.argv[1]](Path(sys.argv[2]))
