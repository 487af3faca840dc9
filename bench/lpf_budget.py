# ------------------------------------------------------------------------------------------------
# lpf_budget.py: the built filter in the typical corner's loop cases
# ------------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

from measure.waves import MeasureError  # noqa: E402
from model import budget, fit  # noqa: E402
import runner  # noqa: E402

CASES = ROOT / "tests/cases/model/loop_cases_tt.json"
NETLIST = ROOT / "build/xschem/lpf.spice"
LIMITS = ROOT / "signoff/chargetileclock.limits.toml"
LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
F_LOW, F_HIGH = 1e3, 1e7          # far below the zero; well above the pole
SELF_TOL_DB, SELF_TOL = 0.01, 1e-3   # the file's own filter must give back its own figures
KEYS = ("n", "temp", "vc", "band", "kvco", "icp", "r", "c1", "c2", "c2_ring", "bw", "peaking")


# ---- inputs -------------------------------------------------------------------------------------
def read_cases(path: Path) -> tuple[dict, list[dict]]:
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file")
    except json.JSONDecodeError as err:
        raise MeasureError(f"{path}: not JSON ({err})")
    cases = data.get("cases") if isinstance(data, dict) else None
    if not cases or "tau_ctrl_s" not in data:
        raise MeasureError(f"{path}: no cases or no tau_ctrl_s")
    if data.get("open_cases") or data.get("missing"):
        raise MeasureError(f"{path}: the run left cases open or unjudged")
    for c in cases:
        gone = [k for k in KEYS if not isinstance(c.get(k), (int, float))]
        if gone:
            raise MeasureError(f"{path}: a case without {', '.join(gone)}")
    return data, cases


def read_limits(path: Path) -> dict[str, tuple[str, float]]:
    rows = {r["name"]: r for r in tomllib.loads(path.read_text()).get("spec", [])}
    out = {}
    for name, bound in (("bandwidth_low", "min"), ("bandwidth_high", "max"), ("peaking", "max")):
        if name not in rows or bound not in rows[name]:
            raise MeasureError(f"{path}: no {bound} in row {name}")
        out[name] = (bound, float(rows[name][bound]))
    return out


# ---- the filter at a temperature ----------------------------------------------------------------
def subcircuit(netlist: Path) -> str:
    """xschem's netlist of the cell as a subcircuit."""
    if not netlist.exists():
        raise MeasureError(f"{netlist}: not built (make netlists)")
    lines = []
    for line in netlist.read_text().splitlines():
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
        if line.strip().lower() == ".end":
            continue
        lines.append(line)
    text = "\n".join(lines)
    if ".subckt lpf " not in text or ".ends" not in text:
        raise MeasureError(f"{netlist}: no subcircuit lpf")
    return text


def filter_at(netlist: Path, temp: float, work: Path) -> tuple[float, float, float]:
    """R, C1, C2 from the filter's impedance at F_LOW and F_HIGH, kit models at tt."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    tag = f"{temp:g}".replace("-", "m")
    deck = work / f"lpf_budget_{tag}.spice"
    deck.write_text("\n".join([
        f"* lpf_budget at {temp:g} C",
        f".lib {Path(pdk) / LIB} tt",
        subcircuit(netlist),
        f".temp {temp:g}",
        "xf vz c1z 0 lpf",
        "iz 0 vz dc 0 ac 1",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {F_LOW:g} {F_LOW:g}",
        "let zr = real(v(vz))", "let zi = imag(v(vz))",
        'echo "lpf_zlow = $&zr $&zi"',
        f"ac lin 1 {F_HIGH:g} {F_HIGH:g}",
        "let zr = real(v(vz))", "let zi = imag(v(vz))",
        'echo "lpf_zhigh = $&zr $&zi"',
        ".endc", ".end", ""]))
    log, _ = runner.ngspice(deck, work)
    z_low = complex(*fit.echo_values(log, "lpf_zlow", 2))
    z_high = complex(*fit.echo_values(log, "lpf_zhigh", 2))
    return fit.lpf_from_impedance(z_low, F_LOW, z_high, F_HIGH)


# ---- judge --------------------------------------------------------------------------------------
def judge(cases: list[dict], tau_ctrl: float, filters: dict[float, tuple[float, float, float]]) -> list[dict]:
    """Each case's sampled bandwidth and peaking with the filter of its temperature."""
    out = []
    for c in cases:
        if c["temp"] not in filters:
            raise MeasureError(f"no filter at {c['temp']:g} C")
        r, c1, c2 = filters[c["temp"]]
        loop = budget.Loop(icp=c["icp"], r=r, c1=c1, c2=c2 + c["c2_ring"], kvco=c["kvco"], n=int(c["n"]),
                           tau_ctrl=tau_ctrl)
        out.append(dict(c, bw=budget.sampled_bandwidth(loop), peaking=budget.sampled_peaking_db(loop)))
    return out


def self_check(cases: list[dict], tau_ctrl: float) -> None:
    """The file's own filter gives back the file's own figures, or the file is not what it says."""
    for c in cases:
        filt = {c["temp"]: (c["r"], c["c1"], c["c2"] - c["c2_ring"])}
        got = judge([c], tau_ctrl, filt)[0]
        if abs(got["peaking"] - c["peaking"]) > SELF_TOL_DB or abs(got["bw"] / c["bw"] - 1) > SELF_TOL:
            raise MeasureError(f"a case of N = {c['n']} at {c['temp']:g} C, {c['vc']:.3f} V does not give back its "
                               f"own figures ({got['bw'] / 1e6:.4f} MHz, {got['peaking']:.3f} dB against "
                               f"{c['bw'] / 1e6:.4f} MHz, {c['peaking']:.3f} dB)")


def verdict(worst: dict[str, dict], limits: dict[str, tuple[str, float]]) -> list[str]:
    figures = {"bandwidth_low": worst["bw_min"]["bw"] / 1e6, "bandwidth_high": worst["bw_max"]["bw"] / 1e6,
               "peaking": worst["peaking"]["peaking"]}
    failed = []
    for name, (bound, value) in limits.items():
        got = figures[name]
        if (bound == "min" and not got >= value) or (bound == "max" and not got <= value):
            failed.append(f"{name} {got:.3f} against {bound} {value:g}")
    return failed


def take(run: Path, out: Path, date: str) -> None:
    """A model run's loop_cases.json as the committed cases."""
    data, _ = read_cases(run)
    about = ("generated: bench/model.py writes it (loop_cases.json) in `signoff sim "
             "signoff/chargetileclock.toml model --corner tt` on the extracted ring core; `make lpf-cases` "
             f"remakes it. This copy: run of {date}")
    out.write_text(json.dumps({"about": about, **data}, indent=1) + "\n")


def main() -> None:
    ap = argparse.ArgumentParser(description="the built filter in the typical corner's loop cases")
    ap.add_argument("--cases", type=Path, default=CASES)
    ap.add_argument("--netlist", type=Path, default=NETLIST)
    ap.add_argument("--work", type=Path, default=ROOT / "build/lpf_budget")
    ap.add_argument("--take", type=Path, help="a model run's loop_cases.json, copied to --cases")
    ap.add_argument("--date", default="")
    args = ap.parse_args()
    if args.take:
        take(args.take, args.cases, args.date)
        return
    data, cases = read_cases(args.cases)
    tau = float(data["tau_ctrl_s"])
    self_check(cases, tau)
    limits = read_limits(LIMITS)
    args.work.mkdir(parents=True, exist_ok=True)
    filters = {}
    for temp in sorted({c["temp"] for c in cases}):
        filters[temp] = filter_at(args.netlist, temp, args.work)
        r, c1, c2 = filters[temp]
        print(f"lpf_budget_t{temp:g}: R {r / 1e3:.2f} kOhm  C1 {c1 * 1e12:.2f} pF  C2 {c2 * 1e12:.3f} pF")
    worst = budget.worst_cases(judge(cases, tau, filters))
    print(f"lpf_budget_cases = {len(cases)}")
    print(f"lpf_budget_bw_min_mhz = {worst['bw_min']['bw'] / 1e6:.4f}")
    print(f"lpf_budget_bw_max_mhz = {worst['bw_max']['bw'] / 1e6:.4f}")
    print(f"lpf_budget_peaking_db = {worst['peaking']['peaking']:.3f}")
    failed = verdict(worst, limits)
    if failed:
        print("lpf_budget failed: " + "; ".join(failed))
        sys.exit(1)
    print("lpf_budget: met")


if __name__ == "__main__":
    runner.run_main("lpf_budget", main)
