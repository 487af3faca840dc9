# ------------------------------------------------------------------------------------------------
# tuning.py: tuning curves of the ring in the whole level
# ------------------------------------------------------------------------------------------------
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402

V0, DV = 0.50, 0.1125  # the window 0.50 .. 0.95 V in four steps
T_READ = 36e-9          # five rising edges down to about 140 MHz
T_SEG = loop.T_CTRL_SETTLE + T_READ


def main() -> None:
    work = Path(loop.env("SIGNOFF_DIR"))
    level = float(loop.env("SIGNOFF_VDD")) / 2
    rows = ["band,vctrl_v,f_mhz"]
    for band in range(8):
        bits = {"b0": band & 1, "b1": (band >> 1) & 1, "b2": (band >> 2) & 1}
        params = {"tstart": loop.T_START, "tseg": T_SEG, "v0": V0, "dv": DV, "nfine": 3, **bits}
        loop.runner.ngspice(loop.compose("loop_vctrl.spice", params, work), work, f"tuning band {band}")
        freqs = loop.window_frequencies(work / "vctrl.txt", "v(ck)", level, 5, T_SEG, settle=loop.T_CTRL_SETTLE)
        for v, f in zip([V0 + k * DV for k in range(5)], freqs):
            rows.append(f"{band},{v:.2f},{f / 1e6:.3f}")
            print(f"tune_b{band}_v{v * 100:03.0f}_mhz = {f / 1e6:.2f}")
    (work / "tuning.csv").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
