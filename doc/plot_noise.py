# ------------------------------------------------------------------------------------------------
# plot_noise.py: phase noise by source, from a model bench run
# ------------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("noise_json", help="noise_CORNER.json written by bench/model.py in its run folder")
    parser.add_argument("png")
    parser.add_argument("--run", required=True, help="the run that made the file, for the title")
    args = parser.parse_args()

    data = json.loads(Path(args.noise_json).read_text())
    f = np.asarray(data["frequency_hz"])
    if f.size < 2 or not data["sources"]:
        sys.exit("plot_noise: no spectrum in the file")

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    total = np.zeros_like(f)
    for name, s in data["sources"].items():
        s = np.asarray(s)
        total += s
        ax.semilogx(f, 10 * np.log10(s / 2), label=name)
    ax.semilogx(f, 10 * np.log10(total / 2), "k", linewidth=2, label="total")
    lo, hi = data["band_hz"]
    ax.axvspan(lo, hi, color="0.92", zorder=0)
    ax.set_xlabel("offset from 800 MHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(max(-200, math.floor(np.min(10 * np.log10(total / 2)) / 10) * 10 - 20),
                math.ceil(np.max(10 * np.log10(total / 2)) / 10) * 10 + 10)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=8, loc="lower left")
    ax.set_title(f"Phase noise by source at 800 MHz, {data['corner']} {data['temp_c']:g} C, an estimate: "
                 f"{data['rj_rms_ps']:.2f} ps rms from 10 kHz to 12.5 MHz\n"
                 f"model fitted to the extracted ring core and the other blocks' schematics\n{args.run}",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(args.png)


if __name__ == "__main__":
    main()
