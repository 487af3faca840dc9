"""chargetileclock: the closed-loop bench (signoff bench `loop`, a command run at each corner).

What it runs, in $SIGNOFF_DIR, each deck with the corner's header ($SIGNOFF_HEADER), the cells
($SIGNOFF_NETLIST), the kit's standard cells and spice/chargetileclock.spice:
  1. loop_char.spice: the ring in the whole level with the pump off and vctrl held at vmid
     (0.75 V), fine 3, the band stepped 0..7; the band whose frequency at vmid is nearest
     800 MHz is taken (the band search's choice).
  2. loop_fine.spice: that band at vmid with the fine bank stepped 0..7 legs; the number of legs
     whose frequency is nearest 800 MHz is taken (what drift tracking would settle on).
  3. loop_vctrl.spice: that band and fine code, vctrl stepped 0.55..0.95 V; the control voltage
     for 800 MHz (vpre) is interpolated between the two steps around it, and Kvco there printed.
  4. loop_op.spice: the operating point with the filter held at vpre, written as every node's
     initial condition (loop_op.ic) for the runs that follow.
  5. loop_run.spice, short and with no reference edge: the time of the first feedback edge.
  6. loop_run.spice for tstop (>= 5 us) with the reference's first edge 1 ns after it.
Then measure.loop reads the edges at the PFD's inputs, the spine end and the supply current and
prints lock_error_ps, static_phase_error_ps, ref_spur_dbc and power_mw (architecture, "Figures").
Every figure printed here is from transistors (schematic netlists with wire-load estimates).
A simulation that fails, or a figure that can't be measured, ends the bench non-zero.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.waves import MeasureError, edges, read_wrdata  # noqa: E402

F_TARGET = 800e6      # output frequency at N = 32 and 25 MHz
T_SEG = 30e-9         # one code window of the characterisation decks
SETTLE = 10e-9        # skipped at the start of each window (the ring settles in a few ns)
V0, DV = 0.55, 0.10   # control steps of the search for vpre: 0.55 .. 0.95 V
V_STEPS = [V0 + k * DV for k in range(5)]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
T_STOP = 5.0e-6        # the closed-loop run: at least 5 us (architecture, "Figures", loop)
T_FIRST = 100e-9      # the short run that finds the first feedback edge


def fail(message: str) -> None:
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set (the bench runs under signoff)")
    return value


def resolve_includes(text: str, work: Path) -> str:
    """Make each relative .include absolute: a bench file of the project, else a file of this run."""
    def one(match):
        name = match[1]
        path = ROOT / "bench" / name
        return f".include {path if path.exists() else work / name}"

    return re.sub(r"(?m)^\.include +(?!/)(\S+)", one, text)


def compose(deck: str, params: dict[str, float], work: Path) -> Path:
    """One runnable deck: corner header, cells, kit cells, the level above, parameters, bench."""
    body = resolve_includes((ROOT / "bench" / deck).read_text(), work)
    cells = Path(env("SIGNOFF_NETLIST")).read_text()
    lines = [
        f"* {deck} at corner {env('SIGNOFF_CORNER')}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
    ]
    if ".subckt sky130_fd_sc_hd__inv_2 " not in cells.lower():
        lines.append(f".include {KIT_CELLS}")
    lines.append(f".include {ROOT / 'spice/chargetileclock.spice'}")
    lines.append(".param " + " ".join(f"{k}={v:.6g}" for k, v in params.items()))
    lines.append("\n".join(body.splitlines()[1:]))
    path = work / deck
    path.write_text("\n".join(lines) + "\n")
    return path


def ngspice(deck: Path, work: Path) -> float:
    """Run one deck in work; return its wall time. Any ngspice error ends the bench."""
    log = deck.with_suffix(".log")
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=log.open("w"), stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        fail(f"{deck.name} failed (exit {done.returncode}): {' | '.join(bad[:3]) or 'see ' + str(log)}")
    return seconds


def window_frequencies(path: Path, vector: str, level: float, windows: int) -> list[float]:
    """Mean frequency of the rising edges inside each window [k T_SEG + SETTLE, (k+1) T_SEG]."""
    t, waves = read_wrdata(path, [vector])
    rise = edges(t, waves[vector], level, rising=True)
    result = []
    for k in range(windows):
        inside = rise[(rise >= k * T_SEG + SETTLE) & (rise <= (k + 1) * T_SEG)]
        if inside.size < 5:
            raise MeasureError(f"{path.name}: window {k} holds {inside.size} edges: the ring does not run there")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return result


def nearest_index(values: list[float], target: float) -> int:
    """Index of the value nearest target; on a tie, the lower index (the lower code)."""
    if not values:
        raise MeasureError("no values to choose from")
    return min(range(len(values)), key=lambda k: (abs(values[k] - target), k))


def crossing(xs: list[float], ys: list[float], target: float) -> tuple[float, float]:
    """x where y (rising with x) passes target, by linear interpolation, and the slope dy/dx there."""
    for k in range(len(xs) - 1):
        if ys[k] <= target <= ys[k + 1]:
            slope = (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k])
            return xs[k] + (target - ys[k]) / slope, slope
    raise MeasureError(f"{target / 1e6:.0f} MHz lies outside {ys[0] / 1e6:.0f}..{ys[-1] / 1e6:.0f} MHz")


def main() -> None:
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    level = vdd / 2
    times = {}

    times["char"] = ngspice(compose("loop_char.spice", {"tseg": T_SEG}, work), work)
    bands = window_frequencies(work / "char.txt", "v(clk_out)", level, 8)
    band = nearest_index(bands, F_TARGET)
    for b, f in enumerate(bands):
        print(f"char_band{b}_vmid_mhz = {f / 1e6:.2f}")
    bits = {"b0": band & 1, "b1": (band >> 1) & 1, "b2": (band >> 2) & 1}

    times["fine"] = ngspice(compose("loop_fine.spice", {"tseg": T_SEG, **bits}, work), work)
    fines = window_frequencies(work / "fine.txt", "v(clk_out)", level, 8)
    nfine = nearest_index(fines, F_TARGET)
    for n, f in enumerate(fines):
        print(f"char_fine{n}_vmid_mhz = {f / 1e6:.2f}")
    codes = {**bits, "nfine": nfine}

    times["vctrl"] = ngspice(compose("loop_vctrl.spice", {"tseg": T_SEG, "v0": V0, "dv": DV, **codes}, work), work)
    freqs = window_frequencies(work / "vctrl.txt", "v(clk_out)", level, len(V_STEPS))
    vpre, kvco = crossing(V_STEPS, freqs, F_TARGET)
    print(f"loop_band = {band}")
    print(f"loop_fine = {nfine}")
    print(f"loop_vpre_v = {vpre:.4f}")
    print(f"loop_kvco_mhz_per_v = {kvco / 1e6:.1f}")

    # the first feedback edge, from the same deck with no reference edge before it
    times["op"] = ngspice(compose("loop_op.spice", {**codes, "vpre": vpre, "tref0": 1.0}, work), work)
    first = {**codes, "tref0": 1.0, "tstop": T_FIRST}
    times["first"] = ngspice(compose("loop_run.spice", first, work), work)
    t, waves = read_wrdata(work / "loop.txt", ["v(fb)"])
    # edges after the counter's reset is released (loop_level.spice: 20 ns)
    fb = edges(t, waves["v(fb)"], level, rising=True)
    fb = fb[fb > 20.1e-9]
    if fb.size == 0:
        fail(f"no feedback edge in the first {T_FIRST * 1e9:.0f} ns")
    (work / "loop.txt").rename(work / "first.txt")
    tref0 = fb[0] + 1e-9

    times["loop"] = ngspice(compose("loop_run.spice", {**codes, "tref0": tref0, "tstop": T_STOP}, work), work)
    done = subprocess.run(
        [sys.executable, "-m", "measure.loop", str(work / "loop.txt"), "--ref", "v(ref)", "--fb", "v(fb)",
         "--out", "v(clk_out)", "--isup", "i(vsup)", "--vdd", f"{vdd}", "--vlevel", f"{level}",
         "--fref", "25e6", "--last", "20", f"--settle-from={max(0.0, T_STOP - 1.2e-6)}"],
        cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        fail(f"measure.loop: {done.stderr.strip()}")
    for name, seconds in times.items():
        print(f"loop_wall_{name}_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as err:
        fail(str(err))
