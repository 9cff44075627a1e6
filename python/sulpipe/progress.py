"""Progress lines for long make targets.

    python3 -m sulpipe.progress RUN_DIR PID [--every 60]

While process PID runs, prints every `every` seconds the minutes gone and, for each ngspice log
under RUN_DIR written to in the last two minutes, the simulated time it has reached (ngspice's
'Reference value' lines) and the last line of the model bench's own progress ('# hh:mm:ss ...').
It prints only; it judges nothing.
"""
import argparse
import os
import re
import time
from pathlib import Path

REF = re.compile(rb"Reference value\s*:\s*([-+0-9.eE]+)")


def alive(pid):
    try:
        os.kill(pid, 0)
    except OSError:
        return False
    return True


def last_ref(path):
    """The last simulated time in an ngspice log, or None."""
    with open(path, "rb") as f:
        f.seek(max(0, os.path.getsize(path) - 8192))
        found = REF.findall(f.read())
    return float(found[-1]) if found else None


def last_note(path):
    lines = [ln for ln in Path(path).read_text(errors="replace").splitlines() if ln.startswith("# ")]
    return lines[-1][2:] if lines else None


def report(run_dir, t0):
    now = time.time()
    out = [f"  [{(now - t0) / 60:4.1f} min]"]
    logs = [p for p in Path(run_dir).rglob("*.log") if now - p.stat().st_mtime <= 120]
    for p in sorted(q for q in logs if q.name == "command.log"):
        note = last_note(p)
        if note:
            out.append(f"{p.relative_to(run_dir)}: {note}")
    # each run folder's latest ngspice log; a transient's reference value is its simulated time
    latest = {}
    for p in logs:
        if p.name != "command.log" and (p.parent not in latest or p.stat().st_mtime > latest[p.parent].stat().st_mtime):
            latest[p.parent] = p
    for p in sorted(latest.values()):
        ref = last_ref(p)
        if ref is not None and ref < 1e-3:
            out.append(f"{p.relative_to(run_dir)}: {ref * 1e6:.2f} us simulated")
    print(" | ".join(out) if len(out) > 1 else out[0] + " running", flush=True)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("run_dir")
    ap.add_argument("pid", type=int)
    ap.add_argument("--every", type=float, default=60.0)
    a = ap.parse_args()
    t0 = time.time()
    while alive(a.pid):
        for _ in range(int(a.every)):
            time.sleep(1)
            if not alive(a.pid):
                return
        if Path(a.run_dir).exists():
            report(a.run_dir, t0)


if __name__ == "__main__":
    main()
