"""chargetileclock: tuning curves of the ring in the whole level (signoff bench `tuning`).

A command bench with no row of its own: for each band 0..7 at fine 3 it runs loop_vctrl.spice
(vctrl stepped over the window, 0.50..0.95 V, with the pump off) with the corner's header and cells, and writes
tuning.csv (band, vctrl_v, f_mhz) in $SIGNOFF_DIR, which doc/plots.py draws. It prints, bare,
tune_bBAND_vV_mhz for each point. Transistors (schematic netlists with wire-load estimates).
"""

from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402

V0, DV = 0.50, 0.1125  # the window 0.50 .. 0.95 V in four steps


def main() -> None:
    work = Path(loop.env("SIGNOFF_DIR"))
    level = float(loop.env("SIGNOFF_VDD")) / 2
    rows = ["band,vctrl_v,f_mhz"]
    for band in range(8):
        bits = {"b0": band & 1, "b1": (band >> 1) & 1, "b2": (band >> 2) & 1}
        loop.ngspice(loop.compose("loop_vctrl.spice", {"tstart": loop.T_START, "tseg": loop.T_BAND, "v0": V0, "dv": DV, "nfine": 3, **bits}, work), work)
        freqs = loop.window_frequencies(work / "vctrl.txt", "v(ck)", level, 5, loop.T_BAND)
        for v, f in zip([V0 + k * DV for k in range(5)], freqs):
            rows.append(f"{band},{v:.2f},{f / 1e6:.3f}")
            print(f"tune_b{band}_v{v * 100:03.0f}_mhz = {f / 1e6:.2f}")
    (work / "tuning.csv").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
