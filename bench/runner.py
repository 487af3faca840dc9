# ------------------------------------------------------------------------------------------------
# runner.py: signoff environment and ngspice runs
# ------------------------------------------------------------------------------------------------
from __future__ import annotations

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.waves import MeasureError  # noqa: E402

BAD_LINES = ("timestep too small", "simulation(s) aborted")


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set (the bench runs under signoff)")
    return value


def progress(line: str) -> None:
    """One progress line on stderr, and appended to the file that $BENCH_PROGRESS names, if any."""
    print(line, file=sys.stderr, flush=True)
    path = os.environ.get("BENCH_PROGRESS")
    if path:
        with open(path, "a") as out:
            out.write(line + "\n")


def ngspice(deck: Path, work: Path, name: str | None = None) -> tuple[str, float]:
    """Run one deck in work; return its log and wall time. Any ngspice error is a MeasureError.
    With a name, a progress line follows the run: name, wall and CPU seconds."""
    log = deck.with_suffix(".log")
    start = time.monotonic()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=out,
                              stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if name:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_s = used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime
        corner = os.environ.get("SIGNOFF_CORNER", "")
        progress(f"{name} ({corner}): {deck.name} ended after {seconds:.1f} s wall, {cpu_s:.1f} s CPU"
                 f"{'' if done.returncode == 0 else f', exit {done.returncode}'}")
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or any(b in line.lower() for b in BAD_LINES)]
    if done.returncode != 0 or bad:
        raise MeasureError(f"{deck.name} failed (exit {done.returncode}): "
                           f"{' | '.join(bad[:3]) or 'see ' + str(log)}")
    return text, seconds


def run_main(bench: str, main) -> None:
    """main(), with any MeasureError printed under the bench's name and a non-zero exit."""
    try:
        main()
    except MeasureError as err:
        print(f"{bench}: {err}", file=sys.stderr)
        sys.exit(1)
